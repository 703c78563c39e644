prim idac  name idac_refused_n  bits 2  dev nlvt_u  w 1.0  l 0.5  fingers 1  rows 1
switch nlvt_u  switch_w 1.0  switch_l 0.5  switch_fingers {2 2}  switch_rows 2
dummies 1  ring ptap
