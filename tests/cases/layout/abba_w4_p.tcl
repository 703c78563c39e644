prim ccpair  name abba_w4_p  dev plvt_w4  w 4.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ntap
nets {A {D DA G GA S S} B {D DB G GB S S}}
