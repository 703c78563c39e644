prim ring  name ring_odd  ring ptap  box {7.135 3.37}
