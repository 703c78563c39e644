pair_offset: input-referred offset of the ccpair cells ccp_n_abba, ccp_n_abba2 and ccp_p_abba

* Every pair runs 5 uA a finger. The nfet pairs need up to 0.73 V of VGS there at ss and 0 C, so
* their common mode sits at 0.9 V to leave the tail at least 0.17 V. The pfet pair needs up to
* 0.76 V of VSG at ss and 0 C, so its common mode sits at 0.45 V to leave its tail at least
* 0.19 V. The drains sit at the gate common mode, which keeps every device saturated at any
* threshold.
.param vdrain={vdd-0.5} vcm=0.9 vcm_p=0.45 itail=20u

xccp_n_abba DA_ccp_n_abba DB_ccp_n_abba GA_ccp_n_abba GB_ccp_n_abba S_ccp_n_abba VSS ccp_n_abba
xccp_n_abba2 DA_ccp_n_abba2 DB_ccp_n_abba2 GA_ccp_n_abba2 GB_ccp_n_abba2 S_ccp_n_abba2 VSS ccp_n_abba2
xccp_p_abba DA_ccp_p_abba DB_ccp_p_abba GA_ccp_p_abba GB_ccp_p_abba S_ccp_p_abba VDD ccp_p_abba

* SUPPLIES
VSUB VSS 0 0
VDD VDD 0 {vdd}
VCM CM 0 {vcm}
VCM_P CM_P 0 {vcm_p}

* CCP_N_ABBA
VDA_ccp_n_abba DA_ccp_n_abba 0 {vdrain}
VDB_ccp_n_abba DB_ccp_n_abba 0 {vdrain}
VGA_ccp_n_abba GA_ccp_n_abba CM 0
VGB_ccp_n_abba GB_ccp_n_abba CM 0
ITAIL_ccp_n_abba S_ccp_n_abba VSS {itail}

* CCP_N_ABBA2
VDA_ccp_n_abba2 DA_ccp_n_abba2 0 {vdrain}
VDB_ccp_n_abba2 DB_ccp_n_abba2 0 {vdrain}
VGA_ccp_n_abba2 GA_ccp_n_abba2 CM 0
VGB_ccp_n_abba2 GB_ccp_n_abba2 CM 0
ITAIL_ccp_n_abba2 S_ccp_n_abba2 VSS {2*itail}

* CCP_P_ABBA
VDA_ccp_p_abba DA_ccp_p_abba 0 {vcm_p}
VDB_ccp_p_abba DB_ccp_p_abba 0 {vcm_p}
VGA_ccp_p_abba GA_ccp_p_abba CM_P 0
VGB_ccp_p_abba GB_ccp_p_abba CM_P 0
ITAIL_ccp_p_abba VDD S_ccp_p_abba {itail}

* The signed offset is V(GA) - V(GB) at I(DA) = I(DB), so a positive value means GA must be
* raised above GB. The drain currents are -i(vda) and -i(vdb) in an nfet pair and i(vda) and
* i(vdb) in the pfet pair, so i(vdb) - i(vda) rises with V(GA) - V(GB) in both.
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
foreach cell ccp_n_abba ccp_n_abba2 ccp_p_abba
  let imbalance_$cell = {$sim}.i(vdb_$cell) - {$sim}.i(vda_$cell)
end

* SLOPE FROM A 1 MV STEP
let step = 1m
foreach cell ccp_n_abba ccp_n_abba2 ccp_p_abba
  alter vga_$cell dc = step/2
  alter vgb_$cell dc = -step/2
end
op
set sim = $curplot
setplot const

foreach cell ccp_n_abba ccp_n_abba2 ccp_p_abba
  let gm_$cell = ({$sim}.i(vdb_$cell) - {$sim}.i(vda_$cell) - imbalance_$cell)/step
  if (gm_$cell > 0) & (gm_$cell*0 = 0)
  else
    echo Error: pair_offset: the differential gm of $cell is not positive so GA and GB do not steer DA and DB
    quit 1
  end
  let vid_$cell = -imbalance_$cell/gm_$cell
end

* NEWTON STEP AT THE ESTIMATE
foreach cell ccp_n_abba ccp_n_abba2 ccp_p_abba
  alter vga_$cell dc = vid_$cell/2
  alter vgb_$cell dc = -vid_$cell/2
end
op
set sim = $curplot
setplot const
foreach cell ccp_n_abba ccp_n_abba2 ccp_p_abba
  let offset_$cell = vid_$cell - ({$sim}.i(vdb_$cell) - {$sim}.i(vda_$cell))/gm_$cell
  let vgs_$cell = abs(({$sim}.v(ga_$cell) + {$sim}.v(gb_$cell))/2 - {$sim}.v(s_$cell))
  if (offset_$cell*0 = 0) & (vgs_$cell*0 = 0)
  else
    echo Error: pair_offset: no finite offset for $cell
    quit 1
  end
end

* FIGURES
* The row judges the magnitude, but a sigma of magnitudes reads about 0.60 of the signed sigma, so
* the signed value is printed beside it as vid_uv. pair_sigma takes exactly one value a run, so
* ccp_n_abba's signed offset alone is printed again under its figure name, ahead of the others.
* vgs_v is the magnitude of the gate-source voltage at balance.
let vos_signed_uv = offset_ccp_n_abba*1e6
print vos_signed_uv
foreach cell ccp_n_abba ccp_n_abba2 ccp_p_abba
  echo pair_offset: $cell
  let vos_uv = abs(offset_$cell)*1e6
  let vid_uv = offset_$cell*1e6
  let gm_us = gm_$cell*1e6
  let vgs_v = vgs_$cell
  print vos_uv
  print vid_uv
  print gm_us
  print vgs_v
end
.endc

.end
