prim caparray  name cap_b3_row  dev mim_u  w 10  l 10  weights {binary 3}  rows 1  dummies 1
ring ptap  top T  bottom {B0 B1 B2}
