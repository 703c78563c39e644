prim mirror  name mir_gap_p  dev plvt_u  w 2.0  l 0.5  fingers 2  ratio {1 1 2}
pattern {CAB.C C.BAC}  dummies 2  ring ntap
nets {A {D GP G GP S SP} B {D OUT1 G GP S SP} C {D OUT2 G GP S SP}}
