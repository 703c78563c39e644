prim caparray  name bad_cap_bottom_supply  dev mim_u  w 10  l 10  weights {binary 4}  rows 3  dummies 1
ring ptap  supply VSS_CAP  top T  bottom {B0 B1 VSS_CAP B3}
