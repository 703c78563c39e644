pair_offset: input-referred offset of the ccp_n_abba common-centroid pair

* The lvt pair needs about 0.67 V of VGS at 10 uA, so the common mode sits at 0.9 V to leave the
* tail at least 0.17 V at ss and 0 C.
.param vdrain={vdd-0.5} vcm=0.9 itail=20u

xdut DA DB GA GB S VSS ccp_n_abba

* BIAS
VSUB VSS 0 0
VDA DA 0 {vdrain}
VDB DB 0 {vdrain}
VCM CM 0 {vcm}
VGA GA CM 0
VGB GB CM 0
ITAIL S VSS {itail}

* The signed offset is V(GA) - V(GB) at I(DA) = I(DB), so a positive value means GA must be
* raised above GB. The drain currents are -i(vda) and -i(vdb).
.control
set num_threads=1

* A failed op otherwise leaves an empty plot and the script goes on. With strict error handling
* ngspice exits with code 1 instead.
set strict_errorhandling

* Every op opens a new plot, so results are kept in the const plot, which later plots can read.
* IMBALANCE AT ZERO INPUT
op
set sim = $curplot
setplot const
let imbalance0 = {$sim}.i(vdb) - {$sim}.i(vda)

* SLOPE FROM A 1 MV STEP
let step = 1m
alter vga dc = step/2
alter vgb dc = -step/2
op
set sim = $curplot
setplot const
let gm_d = ({$sim}.i(vdb) - {$sim}.i(vda) - imbalance0)/step
if not (gm_d > 0)
  echo Error: pair_offset: the differential gm is not positive so GA and GB do not steer DA and DB
  quit 1
end
let vid = -imbalance0/gm_d

* NEWTON STEP AT THE ESTIMATE
alter vga dc = vid/2
alter vgb dc = -vid/2
op
set sim = $curplot
setplot const
let vid = vid - ({$sim}.i(vdb) - {$sim}.i(vda))/gm_d

* FIGURES
* The row judges the magnitude, but a sigma of magnitudes reads about 0.60 of the signed sigma, so
* the signed value is printed beside it.
let vos_uv = abs(vid)*1e6
let vos_signed_uv = vid*1e6
let gm_us = gm_d*1e6
print vos_uv
print vos_signed_uv
print gm_us
.endc

.end
