magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string kind nmos
string device sky130_fd_pr__nfet_01v8_lvt
string w 1.0
string l 4.0
<< end >>
