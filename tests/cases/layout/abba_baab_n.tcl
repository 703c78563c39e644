prim ccpair  name abba_baab_n  dev nlvt_u  w 1.0  l 0.5  fingers 4  ratio {1 1}
pattern {ABBA BAAB}  dummies 1  ring ptap
nets {A {D DA G GA S S} B {D DB G GB S S}}
