prim ccpair  name ccp_n_l015  dev nlvt_l015  w 1.0  l 0.15  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D DA G GA S S} B {D DB G GB S S}}
