prim idac  name bad_idac_switch_w  bits 5  dev nlvt_l4  w 1.0  l 4.0  fingers 2  rows 8
switch nlvt_u  switch_w 2.0  switch_l 0.5  switch_fingers {2 2 4 8 16}  switch_rows 2
dummies 1  ring ptap
