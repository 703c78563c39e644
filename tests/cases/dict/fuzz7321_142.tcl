prim ccpair  name fuzz7321_142  dev plvt_u  w 2  l 0.5  fingers 3  ratio {2 2}
pattern {ABABAB BABABA}  dummies 2  ring ntap
nets {A {D BIAS1 G OUT3 S TAIL5} B {D BIAS2 G N4 S X6}}
