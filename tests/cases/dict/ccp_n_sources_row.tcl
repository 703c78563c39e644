prim ccpair  name ccp_n_sources_row  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D DA G X S VSS} B {D DB G X S SB}}
