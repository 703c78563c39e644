prim caparray  name cap_pattern  dev mim_u  w 10  l 10  weights {1 2 4 8}  pattern {DCDBD DCACD DBDCD}  dummies 1
ring ptap  top T  bottom {B0 B1 B2 B3}
