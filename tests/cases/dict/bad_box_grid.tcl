prim ring  name bad_box_grid  ring ptap  box {20 12.003}
