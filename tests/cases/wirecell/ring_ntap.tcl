prim ring  name ring_ntap  ring ntap  box {20 12}
