cap_ratio: weight ratios of the binary capacitor array cap_b4

* The plates sit at mid-supply, and every port is held by a source.
.param vmid={vdd/2}

xcap_b4 T B0 B1 B2 B3 VSS cap_b4

* SOURCES
VSUB VSS 0 0
VT T 0 dc {vmid} ac 0
VB0 B0 0 dc {vmid} ac 0
VB1 B1 0 dc {vmid} ac 0
VB2 B2 0 dc {vmid} ac 0
VB3 B3 0 dc {vmid} ac 0

* Bit k's capacitance is Im(i)/(2 pi f) of T's source, with 1 V of ac on Bk and every other port
* at ac ground, so capacitance from Bk to any other net is not counted. i(vt) flows from T into
* the source.
.control
set num_threads=1

* A failed analysis otherwise leaves an empty plot and the script goes on. With strict error
* handling ngspice exits with code 1 instead.
set strict_errorhandling

* ONE AC ANALYSIS A BIT
foreach bit 0 1 2 3
  alter vb$bit acmag = 1
  ac lin 1 1meg 1meg
  set sim = $curplot
  setplot const
  let drive_$bit = {$sim}.v(b$bit)
  let rest_$bit = mag({$sim}.v(t)) + mag({$sim}.v(b0)) + mag({$sim}.v(b1)) + mag({$sim}.v(b2)) + mag({$sim}.v(b3)) + mag({$sim}.v(vss)) - mag(drive_$bit)
  if (mag(drive_$bit - 1) < 1e-6) & (rest_$bit < 1e-6)
  else
    echo Error: cap_ratio: B$bit of cap_b4 is not driven alone
    quit 1
  end
  let c_$bit = imag({$sim}.i(vt))/(2*pi*1e6)
  if (c_$bit > 0) & (c_$bit*0 = 0)
  else
    echo Error: cap_ratio: the capacitance of B$bit to T in cap_b4 is not positive and finite
    quit 1
  end
  alter vb$bit acmag = 0
end

* RATIOS
* err_pct is the greatest magnitude of C_k / (2^k C_0) - 1 over bits 1 to 3.
let err_pct = 0
foreach bit 1 2 3
  let err_$bit = abs(c_$bit/(2^$bit*c_0) - 1)*100
  if err_$bit*0 = 0
  else
    echo Error: cap_ratio: no ratio for B$bit of cap_b4
    quit 1
  end
  if err_$bit > err_pct
    let err_pct = err_$bit
  end
end

* FIGURES
echo cap_ratio: cap_b4
let c0_ff = c_0*1e15
let c1_ff = c_1*1e15
let c2_ff = c_2*1e15
let c3_ff = c_3*1e15
print c0_ff
print c1_ff
print c2_ff
print c3_ff
print err_pct
.endc

.end
