magic
tech sky130A
timestamp 0
<< properties >>
string kind cap
string device sky130_fd_pr__cap_mim_m3_1
string w 10.0
string l 10.0
<< end >>
