prim caparray  name bad_cap_w_leaf  dev mim_u  w 5  l 10  weights {binary 4}  rows 3  dummies 1
ring ptap  top T  bottom {B0 B1 B2 B3}
