prim ccpair  name fuzz7321_47  dev plvt_w4  w 4  l 0.5  fingers 2  ratio {2 2}
pattern {ABABBABA}  dummies 1  ring ntap
nets {A {D TAIL1 G IN3 S X5} B {D N2 G X4 S TAIL6}}
