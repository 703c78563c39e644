prim ccpair  name ccp_p_source_vdd  dev plvt_u  w 2.0  l 0.5  fingers 2  ratio {1 1}
pattern {ABBA}  dummies 1  ring ntap
nets {A {D DA G GA S VDD} B {D DB G GB S VDD}}
