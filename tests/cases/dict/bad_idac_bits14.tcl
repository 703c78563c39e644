prim idac  name bad_idac_bits14  bits 14  dev nlvt_l4  w 1.0  l 4.0  fingers 2  rows 8
switch nlvt_u  switch_w 1.0  switch_l 0.5  switch_fingers {2 2 4 8 16}  switch_rows 2
dummies 1  ring ptap
