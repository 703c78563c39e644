prim ccpair  name bad_ccp_gate_vdd  dev plvt_u  w 2.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ntap
nets {A {D DA G VDD S S} B {D DB G GB S S}}
