prim ccpair  name ccp_p_l035  dev plvt_l035  w 2.0  l 0.35  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ntap
nets {A {D DA G GA S S} B {D DB G GB S S}}
