prim mirror  name bad_mir_unmirrored  dev nlvt_u  w 1.0  l 0.5  fingers 4  ratio {1 1}
pattern {BA.. AB.. ABBA}  dummies 1  ring ptap
nets {A {D G G G S S} B {D DB G G S S}}
