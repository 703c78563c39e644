prim ccpair  name ccp_n_gate_source  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D DA G S S S} B {D DB G GB S S}}
