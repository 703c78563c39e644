prim mirror  name bad_mir_supply_vdd  dev plvt_u  w 2.0  l 0.5  fingers 2  ratio {1 2}
rows 2  dummies 1  ring ntap
nets {A {D VDD G VDD S S} B {D DB G VDD S S}}
