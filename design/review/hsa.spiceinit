* ngspice start file of the second paths, with the settings of signoff's own runs
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
