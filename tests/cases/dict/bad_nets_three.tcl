prim ccpair  name bad_nets_three  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 1 1}
pattern {ABCCBA}  dummies 1  ring ptap
nets {A {D DA G GA S S} B {D DB G GB S S} C {D DC G GC S S}}
