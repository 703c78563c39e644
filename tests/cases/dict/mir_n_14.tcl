prim mirror  name mir_n_14  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 4}
pattern {BABBB BBBAB}  dummies 1  ring ptap
nets {A {D G G G S S} B {D DB G G S S}}
