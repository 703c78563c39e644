prim caparray  name bad_cap_dummies0  dev mim_u  w 10  l 10  weights {binary 4}  rows 3  dummies 0
ring ptap  top T  bottom {B0 B1 B2 B3}
