prim ccpair  name ccp_n_source_vss  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ptap
nets {A {D DA G GA S VSS} B {D DB G GB S VSS}}
