idac_lin: code linearity of the current DAC idac_n5

* The reference is one unit, 5 uA in two fingers. OUT and OUTB are held at 1.0 V. The switches,
* gated at VDD, then hold every cell's drain between 0.61 and 0.74 V over the three corners at 0
* and 70 C, at least 0.33 V above the cell's VDSAT and at most 0.17 V below the reference's own
* VDS of 0.71 to 0.78 V, and every switch keeps at least 0.14 V above its own VDSAT. Below about
* 0.8 V the switches enter triode and the LSB begins to fall.
.param iunit=5u vout=1.0

* KLU solves the extracted netlist, with its 7,000 resistors, in less than half the time that
* Sparse takes, and the figures agree to six digits.
.options klu

xidac_n5 G OUT OUTB B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 VSS VSS idac_n5

* SUPPLIES
VSUB VSS 0 0
VDD VDD 0 {vdd}

* REFERENCE AND OUTPUTS
IREF VDD GI {iunit}
VG GI G 0
VHOLD HOLD 0 {vout}
VOUT HOLD OUT 0
VOUTB HOLD OUTB 0

* BITS AT CODE 0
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

* i(vg) is the reference current into G, and i(vout) and i(voutb) are the currents that the DAC
* draws from OUT and OUTB, all positive in a working DAC.
.control
set num_threads=1

* A failed op otherwise leaves an empty plot and the script goes on. With strict error handling
* ngspice exits with code 1 instead.
set strict_errorhandling

* ONE OP A CODE
let high = @vdd[dc]
let iout = vector(32)*0
let ioutb = vector(32)*0
let iref = 0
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
  let out = {$sim}.i(vout)
  let outb = {$sim}.i(voutb)
  let iref = {$sim}.i(vg)
  destroy $sim
  if (out*0 = 0) & (outb*0 = 0) & (iref > 0) & (iref*0 = 0)
  else
    echo Error: idac_lin: no finite output current or no reference current at code $&code
    quit 1
  end
  let iout[code] = out
  let ioutb[code] = outb
  let code = code + 1
end

* LSB AND ERRORS
let lsb = (iout[31] - iout[0])/31
if (lsb > 0) & (lsb*0 = 0)
else
  echo Error: idac_lin: the current into OUT does not rise from code 0 to code 31
  quit 1
end
let dnl = (iout[1,31] - iout[0,30])/lsb - 1
let inl = (iout - iout[0] - vector(32)*lsb)/lsb
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let total = iout + ioutb
let total_lsb = (vecmax(total) - vecmin(total))/lsb
if (dnl_lsb*0 = 0) & (inl_lsb*0 = 0) & (total_lsb*0 = 0)
else
  echo Error: idac_lin: no finite DNL or INL
  quit 1
end

* SIGN AND BIT OF THE WORST STEP
* dnl[j] is the step into code j + 1, where the lowest bit that was low in code j turns on and
* those below it turn off. The first step of the greatest magnitude is kept. While no cell's
* current depends on the code, all steps of one bit are equal, so the bit names the worst step
* and the code, which rounding picks among them, does not.
let worst = -1
let code = 31
while code > 0
  if abs(dnl[code - 1]) = dnl_lsb
    let worst = code
  end
  let code = code - 1
end
if worst > 0
else
  echo Error: idac_lin: the worst DNL was not found again
  quit 1
end
let dnl_signed_lsb = dnl[worst - 1]
let below = worst - 1
let dnl_bit = 0
while below % 2 = 1
  let below = floor(below/2)
  let dnl_bit = dnl_bit + 1
end

* FIGURES
* dnl_lsb and inl_lsb are the judged magnitudes, the worst step's signed DNL and bit beside them.
* While no cell's current depends on the code, the INL at code k is minus that at 31 - k, so the
* INL is printed without a sign. unit_err_pct compares the LSB with the reference current of one
* unit, and total_lsb is the spread of I(OUT) + I(OUTB) over the codes.
echo idac_lin: idac_n5
let lsb_ua = lsb*1e6
let fs_ua = iout[31]*1e6
let offset_lsb = iout[0]/lsb
let unit_err_pct = (lsb/iref - 1)*100
print dnl_lsb
print dnl_signed_lsb
print dnl_bit
print inl_lsb
print lsb_ua
print fs_ua
print offset_lsb
print unit_err_pct
print total_lsb
.endc

.end
