prim caparray  name bad_cap_weights_empty  dev mim_u  w 10  l 10  weights {}  rows 3  dummies 1
ring ptap  top T  bottom {B0 B1 B2 B3}
