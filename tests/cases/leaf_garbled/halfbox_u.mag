magic
tech sky130A
timestamp 1
<< properties >>
string kind cap
string pitch 11.480 10.280
string FIXED_BBOX -74 -14 1074.5 1014
<< end >>
