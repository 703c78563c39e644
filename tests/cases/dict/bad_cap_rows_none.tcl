prim caparray  name bad_cap_rows_none  dev mim_u  w 10  l 10  weights {binary 4}  rows 2  dummies 1
ring ptap  top T  bottom {B0 B1 B2 B3}
