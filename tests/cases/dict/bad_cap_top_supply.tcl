prim caparray  name bad_cap_top_supply  dev mim_u  w 10  l 10  weights {binary 4}  rows 3  dummies 1
ring ptap  top VSS  bottom {B0 B1 B2 B3}
