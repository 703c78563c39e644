prim ccpair  name bad_nfet_w041  dev nlvt_w041  w 0.41  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D DA G GA S S} B {D DB G GB S S}}
