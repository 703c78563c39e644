prim ring  name bad_ring_prim_none  ring none  box {20 12}
