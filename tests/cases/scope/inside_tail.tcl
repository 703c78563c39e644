prim mirror  name inside_tail  dev nlvt_u  w 1.0  l 0.5  fingers 2  ratio {1 2}
rows 1  dummies 1  ring none  inside yes
nets {A {D G G G S S} B {D T G G S S}}
