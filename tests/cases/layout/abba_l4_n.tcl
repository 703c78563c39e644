prim ccpair  name abba_l4_n  dev nlvt_l4  w 1.0  l 4.0  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D DA G GA S S} B {D DB G GB S S}}
