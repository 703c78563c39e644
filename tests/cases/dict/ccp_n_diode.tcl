prim ccpair  name ccp_n_diode  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D X G X S S} B {D Y G X S S}}
