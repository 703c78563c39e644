prim ccpair  name rows_aa_bb_n  dev nlvt_u  w 1.0  l 0.5  fingers 4  ratio {1 1}
pattern {AA BB BB AA}  dummies 1  ring ptap
nets {A {D DA G GA S S} B {D DB G GB S S}}
