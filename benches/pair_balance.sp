pair_balance: A and B port capacitances of the ccpair cells ccp_n_abba, ccp_n_abba2 and ccp_p_abba

* The pairs sit at the operating point of pair_offset with both sides equal. A 1 F capacitor holds
* each common source at ac ground while its tail current still sets the dc level.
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
Vda_ccp_n_abba DA_ccp_n_abba 0 dc {vdrain} ac 0
Vdb_ccp_n_abba DB_ccp_n_abba 0 dc {vdrain} ac 0
Vga_ccp_n_abba GA_ccp_n_abba CM dc 0 ac 0
Vgb_ccp_n_abba GB_ccp_n_abba CM dc 0 ac 0
ITAIL_ccp_n_abba S_ccp_n_abba VSS {itail}
CS_ccp_n_abba S_ccp_n_abba 0 1

* CCP_N_ABBA2
Vda_ccp_n_abba2 DA_ccp_n_abba2 0 dc {vdrain} ac 0
Vdb_ccp_n_abba2 DB_ccp_n_abba2 0 dc {vdrain} ac 0
Vga_ccp_n_abba2 GA_ccp_n_abba2 CM dc 0 ac 0
Vgb_ccp_n_abba2 GB_ccp_n_abba2 CM dc 0 ac 0
ITAIL_ccp_n_abba2 S_ccp_n_abba2 VSS {2*itail}
CS_ccp_n_abba2 S_ccp_n_abba2 0 1

* CCP_P_ABBA
Vda_ccp_p_abba DA_ccp_p_abba 0 dc {vcm_p} ac 0
Vdb_ccp_p_abba DB_ccp_p_abba 0 dc {vcm_p} ac 0
Vga_ccp_p_abba GA_ccp_p_abba CM_P dc 0 ac 0
Vgb_ccp_p_abba GB_ccp_p_abba CM_P dc 0 ac 0
ITAIL_ccp_p_abba VDD S_ccp_p_abba {itail}
CS_ccp_p_abba S_ccp_p_abba 0 1

* A port's total capacitance is -Im(i)/(2 pi f) of its own source, with 1 V of ac on that port
* and every other port at ac ground. Readings at 100 kHz, 1 MHz and 10 MHz agree to 7 digits on
* the extracted cells, so the wiring resistance does not show at 1 MHz.
.control
set num_threads=1

* A failed analysis otherwise leaves an empty plot and the script goes on. With strict error
* handling ngspice exits with code 1 instead.
set strict_errorhandling

* ONE AC ANALYSIS A PORT, ALL CELLS AT ONCE
foreach port da db ga gb
  foreach cell ccp_n_abba ccp_n_abba2 ccp_p_abba
    alter v{$port}_$cell acmag = 1
  end
  ac lin 1 1meg 1meg
  set sim = $curplot
  setplot const
  foreach cell ccp_n_abba ccp_n_abba2 ccp_p_abba
    set key = {$port}_$cell
    let drive_$key = {$sim}.v($key)
    let rest_$key = mag({$sim}.v(da_$cell)) + mag({$sim}.v(db_$cell)) + mag({$sim}.v(ga_$cell)) + mag({$sim}.v(gb_$cell)) + mag({$sim}.v(s_$cell)) - mag(drive_$key)
    if (mag(drive_$key - 1) < 1e-6) & (rest_$key < 1e-6)
    else
      echo Error: pair_balance: $port of $cell is not driven alone
      quit 1
    end
    let c_$key = -imag({$sim}.i(v$key))/(2*pi*1e6)
    if (c_$key > 0) & (c_$key*0 = 0)
    else
      echo Error: pair_balance: the capacitance of $port in $cell is not positive and finite
      quit 1
    end
    alter v$key acmag = 0
  end
end

* IMBALANCE
foreach cell ccp_n_abba ccp_n_abba2 ccp_p_abba
  let drains_$cell = abs(c_da_$cell - c_db_$cell)/((c_da_$cell + c_db_$cell)/2)*100
  let gates_$cell = abs(c_ga_$cell - c_gb_$cell)/((c_ga_$cell + c_gb_$cell)/2)*100
  if drains_$cell > gates_$cell
    let pct_$cell = drains_$cell
  else
    let pct_$cell = gates_$cell
  end
  if pct_$cell*0 = 0
  else
    echo Error: pair_balance: no imbalance for $cell
    quit 1
  end
end

* FIGURES
foreach cell ccp_n_abba ccp_n_abba2 ccp_p_abba
  echo pair_balance: $cell
  let cda_ff = c_da_$cell*1e15
  let cdb_ff = c_db_$cell*1e15
  let cga_ff = c_ga_$cell*1e15
  let cgb_ff = c_gb_$cell*1e15
  let cap_pct = pct_$cell
  print cda_ff
  print cdb_ff
  print cga_ff
  print cgb_ff
  print cap_pct
end
.endc

.end
