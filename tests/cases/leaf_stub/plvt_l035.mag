magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string kind pmos
string device sky130_fd_pr__pfet_01v8_lvt
string w 2.0
string l 0.35
<< end >>
