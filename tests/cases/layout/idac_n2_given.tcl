prim idac  name idac_n2_given  bits 2  dev nlvt_l4  w 1.0  l 4.0  fingers 2
pattern {CBAC CABC}
switch nlvt_u  switch_w 1.0  switch_l 0.5  switch_fingers {2 2}
switch_pattern {ACBD DBCA}  dummies 1  ring ptap
