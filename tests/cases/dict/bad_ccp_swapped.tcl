prim ccpair  name bad_ccp_swapped  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D X G Y S Z} B {D Z G Y S X}}
