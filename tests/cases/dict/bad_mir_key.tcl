prim mirror  name bad_mir_key  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 4}
pattern {BABBB BBBAB}  dummies 1  ring ptap  switch nlvt_u
nets {A {D G G G S S} B {D DB G G S S}}
