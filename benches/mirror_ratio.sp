mirror_ratio: current ratio error of the mirror cells mir_n_14 and mir_p_124

* Each reference carries one unit of 10 uA, 5 uA in each of its two fingers, the density at which
* pair_offset runs the same leaves. The reference's VGS then stays between 0.60 and 0.70 V in the
* nfet mirror and between 0.44 and 0.72 V in the pfet mirror over the three corners at 0 and 70 C,
* which keeps every unit saturated at VDS = VGS and leaves the reference source at least 0.68 V.
* The outputs are held at V(G) by unity-gain copies, so each unit works at the reference's own
* VDS and the error left is that of the layout.
.param iunit=10u

xmir_n_14 G_mir_n_14 DB_mir_n_14 VSS VSS mir_n_14
xmir_p_124 G_mir_p_124 DB_mir_p_124 DC_mir_p_124 VDD VDD mir_p_124

* SUPPLIES
VSUB VSS 0 0
VDD VDD 0 {vdd}

* MIR_N_14
IREF_mir_n_14 VDD GI_mir_n_14 {iunit}
VG_mir_n_14 GI_mir_n_14 G_mir_n_14 0
EDB_mir_n_14 DBE_mir_n_14 0 G_mir_n_14 0 1
VDB_mir_n_14 DBE_mir_n_14 DB_mir_n_14 0

* MIR_P_124
IREF_mir_p_124 GI_mir_p_124 0 {iunit}
VG_mir_p_124 G_mir_p_124 GI_mir_p_124 0
EDB_mir_p_124 DBE_mir_p_124 0 G_mir_p_124 0 1
VDB_mir_p_124 DB_mir_p_124 DBE_mir_p_124 0
EDC_mir_p_124 DCE_mir_p_124 0 G_mir_p_124 0 1
VDC_mir_p_124 DC_mir_p_124 DCE_mir_p_124 0

* Every ammeter is turned so that its current is positive when the mirror works: i(vg_CELL) is the
* reference current and i(vdb_CELL) and i(vdc_CELL) the output currents, into the nfet cell and
* out of the pfet cell.
.control
set num_threads=1

* A failed op otherwise leaves an empty plot and the script goes on. With strict error handling
* ngspice exits with code 1 instead.
set strict_errorhandling

op
set sim = $curplot
setplot const

* REFERENCES
let vgs_mir_n_14 = {$sim}.v(g_mir_n_14) - {$sim}.v(vss)
let vgs_mir_p_124 = {$sim}.v(vdd) - {$sim}.v(g_mir_p_124)
foreach cell mir_n_14 mir_p_124
  let iref_$cell = {$sim}.i(vg_$cell)
  if (iref_$cell > 0) & (iref_$cell*0 = 0)
  else
    echo Error: mirror_ratio: no reference current flows into G of $cell
    quit 1
  end
end

* OUTPUTS
* The name of each output carries its cell's ratio to the reference.
let err_db_mir_n_14 = ({$sim}.i(vdb_mir_n_14)/(4*iref_mir_n_14) - 1)*100
let err_db_mir_p_124 = ({$sim}.i(vdb_mir_p_124)/(2*iref_mir_p_124) - 1)*100
let err_dc_mir_p_124 = ({$sim}.i(vdc_mir_p_124)/(4*iref_mir_p_124) - 1)*100
foreach output db_mir_n_14 db_mir_p_124 dc_mir_p_124
  if (err_$output > -100) & (err_$output*0 = 0)
  else
    echo Error: mirror_ratio: the current of output $output is not finite or flows the wrong way
    quit 1
  end
end

* GREATEST MAGNITUDE
let err_mir_n_14 = abs(err_db_mir_n_14)
let err_mir_p_124 = abs(err_db_mir_p_124)
if abs(err_dc_mir_p_124) > err_mir_p_124
  let err_mir_p_124 = abs(err_dc_mir_p_124)
end

* FIGURES
* err_pct is the judged magnitude. The signed error of each output is printed beside it, and
* vgs_v is the magnitude of the reference's gate-source voltage, the drain voltage of every unit.
echo mirror_ratio: mir_n_14
let err_pct = err_mir_n_14
let err_db_pct = err_db_mir_n_14
let iref_ua = iref_mir_n_14*1e6
let vgs_v = vgs_mir_n_14
print err_pct
print err_db_pct
print iref_ua
print vgs_v

echo mirror_ratio: mir_p_124
let err_pct = err_mir_p_124
let err_db_pct = err_db_mir_p_124
let err_dc_pct = err_dc_mir_p_124
let iref_ua = iref_mir_p_124*1e6
let vgs_v = vgs_mir_p_124
print err_pct
print err_db_pct
print err_dc_pct
print iref_ua
print vgs_v
.endc

.end
