prim caparray  name bad_cap_weights_one  dev mim_u  w 10  l 10  weights 4  rows 3  dummies 1
ring ptap  top T  bottom {B0 B1 B2 B3}
