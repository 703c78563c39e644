prim ccpair  name baab_p  dev plvt_u  w 2.0  l 0.5  fingers 2  ratio {1 1}
pattern {BAAB}  dummies 1  ring ntap
nets {A {D DA G GA S S} B {D DB G GB S S}}
