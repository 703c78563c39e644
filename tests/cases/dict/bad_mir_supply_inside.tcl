prim mirror  name bad_mir_supply_inside  dev nlvt_u  w 1.0  l 0.5  fingers 1  ratio {2 2}
pattern {AB.BA}  dummies 2  ring none  inside yes  supply VSS_MIR
nets {A {D GM G GM S VSS_MIR} B {D OUT G GM S VSS_MIR}}
