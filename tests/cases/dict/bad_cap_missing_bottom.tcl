prim caparray  name bad_cap_missing_bottom  dev mim_u  w 10  l 10  weights {binary 4}  rows 3  dummies 1
ring ptap  top T
