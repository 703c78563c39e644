prim ccpair  name bad_nfet_l014  dev nlvt_l014  w 1.0  l 0.14  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D DA G GA S S} B {D DB G GB S S}}
