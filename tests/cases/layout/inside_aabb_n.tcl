prim ccpair  name inside_aabb_n  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 1}
pattern {AABB}  dummies 1  ring none  inside yes  centroid no
nets {A {D DA G GA S S} B {D DB G GB S S}}
