magic
tech sky130A
timestamp 0
<< properties >>
string kind cap
string w 10.0
string l 10.0
<< end >>
