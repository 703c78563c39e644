prim caparray  name cap_224_d2  dev mim_u  w 10  l 10  weights {2 2 4}  pattern {CABC CBAC}
dummies 2  ring ptap  supply VSS_CAP  top TOP  bottom {X Y Z}
