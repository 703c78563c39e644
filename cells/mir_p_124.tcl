prim mirror  name mir_p_124  dev plvt_u  w 2.0  l 0.5  fingers 2  ratio {1 2 4}
rows 2  dummies 1  ring ntap
nets {A {D G G G S S} B {D DB G G S S} C {D DC G G S S}}
