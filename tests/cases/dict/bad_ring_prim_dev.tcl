prim ring  name bad_ring_prim_dev  ring ptap  box {20 12}  dev nlvt_u
