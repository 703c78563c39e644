prim ccpair  name bad_pfet_l034  dev plvt_u  w 2.0  l 0.34  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ntap
nets {A {D DA G GA S S} B {D DB G GB S S}}
