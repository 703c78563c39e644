prim ring  name ring_two_pairs  ring ptap  box {28 8}
