prim ring  name bad_box_zero  ring ptap  box {20 0}
