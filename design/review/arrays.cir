* MIRRORS AND DAC AT 5 UA A UNIT
* The deck that includes this file supplies the corner, the temperature and the netlists of
* mir_n_14, mir_p_124 and idac_n5. Every reference takes one unit of 5 uA, every source sits on
* its supply, and the mirror outputs are held at V(G) by unity-gain copies.
.param vdd=1.4 iunit=5u vout=0.7
.options klu

xmir_n_14 GN DBN 0 0 mir_n_14
xmir_p_124 GP DBP DCP VDD VDD mir_p_124
xidac_n5 GD OUT OUTB B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 0 0 idac_n5

VDD VDD 0 {vdd}

* MIR_N_14
IREFN VDD GNI {iunit}
VGN GNI GN 0
EDBN DBNE 0 GN 0 1
VDBN DBNE DBN 0

* MIR_P_124
IREFP GPI 0 {iunit}
VGP GP GPI 0
EDBP DBPE 0 GP 0 1
VDBP DBP DBPE 0
EDCP DCPE 0 GP 0 1
VDCP DCP DCPE 0

* IDAC_N5 AT CODE 0
IREFD VDD GD {iunit}
VOUT OUT 0 {vout}
VOUTB OUTB 0 {vout}
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VB3 B3 0 0
VB4 B4 0 0
VBN0 BN0 0 {vdd}
VBN1 BN1 0 {vdd}
VBN2 BN2 0 {vdd}
VBN3 BN3 0 {vdd}
VBN4 BN4 0 {vdd}

* i(vgn) and i(vgp) are the reference currents, i(vdbn), i(vdbp) and i(vdcp) the output currents,
* and -i(vout) the current that the DAC draws from OUT.
.control
set strict_errorhandling
let high = @vdd[dc]

* MIRRORS
op
set sim = $curplot
setplot const
let iref_n = {$sim}.i(vgn)
let iref_p = {$sim}.i(vgp)
let err_db_mir_n_14_pct = ({$sim}.i(vdbn)/(4*iref_n) - 1)*100
let err_db_mir_p_124_pct = ({$sim}.i(vdbp)/(2*iref_p) - 1)*100
let err_dc_mir_p_124_pct = ({$sim}.i(vdcp)/(4*iref_p) - 1)*100
if (iref_n > 0) & (iref_p > 0) & (abs(err_db_mir_n_14_pct) < 100) & (abs(err_db_mir_p_124_pct) < 100) & (abs(err_dc_mir_p_124_pct) < 100)
else
  echo Error: arrays: a mirror carries no reference current or no output current
  quit 1
end
destroy $sim

* DAC, ONE OP A CODE
let iout = vector(32)*0
let code = 0
while code < 32
  foreach k 0 1 2 3 4
    let level = floor(code/2^$k) % 2
    alter vb$k dc = level*high
    alter vbn$k dc = (1 - level)*high
  end
  op
  set sim = $curplot
  setplot const
  let iout[code] = -{$sim}.i(vout)
  destroy $sim
  let code = code + 1
end
let lsb = (iout[31] - iout[0])/31
if lsb > 0
else
  echo Error: arrays: the current into OUT does not rise from code 0 to code 31
  quit 1
end
let dnl = (iout[1,31] - iout[0,30])/lsb - 1
let inl = (iout - iout[0] - vector(32)*lsb)/lsb
let dnl_idac_n5_lsb = vecmax(abs(dnl))
let inl_idac_n5_lsb = vecmax(abs(inl))

* FIGURES
print err_db_mir_n_14_pct
print err_db_mir_p_124_pct
print err_dc_mir_p_124_pct
print dnl_idac_n5_lsb
print inl_idac_n5_lsb
.endc
