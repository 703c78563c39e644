One cell finger of idac_n5 at the reference's VGS and a lower VDS, tt 0 C
* make review runs a copy of this deck in build/review/arrays. The diode-connected finger carries
* half a unit, as each of the reference's two fingers does, and sets the gate of the other.
.lib sky130.lib.spice tt
.temp 0
.param ifinger=2.5u vcell=0.65

IREF 0 G {ifinger}
XREF G G 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4
XCELL D G 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4
VD D 0 {vcell}

* -i(vd) is the current into the cell finger's drain.
.control
set strict_errorhandling
op
let vgs_mv = v(g)*1000
let vds_mv = v(d)*1000
let id_err_pct = (-i(vd)/@iref[dc] - 1)*100
if (vgs_mv > 0) & (abs(id_err_pct) < 100)
else
  echo Error: finger: no gate voltage or no drain current
  quit 1
end
print vgs_mv
print vds_mv
print id_err_pct
.endc
.end
