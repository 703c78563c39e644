prim mirror  name mir_refused_n  dev nlvt_u  w 1.0  l 0.5  fingers 1  ratio {1 3}
rows 1  dummies 1  ring ptap
nets {A {D G G G S S} B {D DB G G S S}}
