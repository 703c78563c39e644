prim caparray  name bad_cap_weights_zero  dev mim_u  w 10  l 10  weights {1 0 2}  rows 3  dummies 1
ring ptap  top T  bottom {B0 B1 B2 B3}
