magic
tech sky130A
magscale 1 2
timestamp 1
<< properties >>
string kind nmos
string FIXED_BBOX 0 -80 300 320
<< end >>
