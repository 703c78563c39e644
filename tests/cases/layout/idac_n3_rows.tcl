prim idac  name idac_n3_rows  bits 3  dev nlvt_u  w 1.0  l 0.5  fingers 2  rows 2
switch nlvt_u  switch_w 1.0  switch_l 0.5  switch_fingers {2 2 4}  switch_rows 4
dummies 1  ring ptap
