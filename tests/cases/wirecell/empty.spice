.subckt empty VSS
.ends
