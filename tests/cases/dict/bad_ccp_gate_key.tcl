prim ccpair  name bad_ccp_gate_key  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap  supply VSS_PAIR
nets {A {D DA G GA S S} B {D DB G VSS_PAIR S S}}
