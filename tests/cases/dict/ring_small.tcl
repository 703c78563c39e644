prim ring  name ring_small  ring ntap  box {0.005 0.005}
