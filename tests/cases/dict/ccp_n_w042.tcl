prim ccpair  name ccp_n_w042  dev nlvt_w042  w 0.42  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D DA G GA S S} B {D DB G GB S S}}
