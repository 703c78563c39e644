prim mirror  name mir_inside_n  dev nlvt_u  w 1.0  l 0.5  fingers 4  ratio {1 1}
pattern {ABBA BAAB}  dummies 1  ring none  inside yes
nets {A {D G G G S S} B {D DB G G S S}}
