prim ccpair  name ccp_n_r12  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 2}
pattern {BABBAB}  dummies 2  ring ptap
nets {A {D DA G GA S S} B {D DB G GB S S}}
