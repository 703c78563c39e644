prim ccpair  name abba_w4_n  dev nlvt_w4  w 4.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D DA G GA S S} B {D DB G GB S S}}
