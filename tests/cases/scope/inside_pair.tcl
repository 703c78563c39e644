prim ccpair  name inside_pair  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring none  inside yes
nets {A {D DA G GA S T} B {D DB G GB S T}}
