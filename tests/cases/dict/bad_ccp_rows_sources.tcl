prim ccpair  name bad_ccp_rows_sources  dev nlvt_u  w 1.0  l 0.5  fingers 4  ratio {1 1}
pattern {ABBA BAAB}  dummies 1  ring ptap
nets {A {D DA G X S VSS} B {D DB G X S SB}}
