prim ccpair  name ab_ba_n  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 1}
pattern {AB BA}  dummies 1  ring ptap
nets {A {D DA G GA S S} B {D DB G GB S S}}
