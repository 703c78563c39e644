prim caparray  name bad_cap_pattern_gap  dev mim_u  w 10  l 10  weights {binary 4}  pattern {DCDBD DC.CD DBDCD}  dummies 1
ring ptap  top T  bottom {B0 B1 B2 B3}
