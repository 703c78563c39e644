prim ring  name bad_box_one  ring ptap  box {20}
