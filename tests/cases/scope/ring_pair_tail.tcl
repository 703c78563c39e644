prim ring  name ring_pair_tail  ring ptap  box {16 14}
