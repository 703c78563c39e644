prim mirror  name mir_n_aabb  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 1}
pattern {AABB}  dummies 1  ring ptap  centroid no
nets {A {D G G G S S} B {D DB G G S S}}
