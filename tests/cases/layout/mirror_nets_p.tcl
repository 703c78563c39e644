prim ccpair  name mirror_nets_p  dev plvt_u  w 2.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ntap
nets {A {D X G X S VDD} B {D Y G X S VDD}}
