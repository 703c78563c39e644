prim ring  name ring_box  ring ptap  box {20 12}
