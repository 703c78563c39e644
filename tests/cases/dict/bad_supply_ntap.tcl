prim ring  name bad_supply_ntap  ring ntap  box {20 12}  supply VSS_PAIR
