prim ccpair  name fuzz7321_136  dev nnvt_u  w 1  l 0.5  fingers 1  ratio {2 2}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D IN1 G X3 S X5} B {D N2 G IN4 S BIAS6}}
