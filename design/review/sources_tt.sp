idac_n5 with every bit on, source voltages of its fingers on the rc extraction, tt 27 C
* make review runs a copy of this deck in build/review/arrays, beside the extracted netlist and
* the control block dac_fingers.inc that design/review/dac_fingers.tcl writes from it.
.lib sky130.lib.spice tt
.temp 27
.param vdd=1.4 iunit=5u vout=1.0
.options klu
.include extracted/idac_n5.spice

xidac_n5 G OUT OUTB B0 B1 B2 B3 B4 BN0 BN1 BN2 BN3 BN4 S 0 idac_n5
VS S 0 0
VDD VDD 0 {vdd}
IREF VDD G {iunit}
VOUT OUT 0 {vout}
VOUTB OUTB 0 {vout}

* EVERY BIT ON
VB0 B0 0 {vdd}
VB1 B1 0 {vdd}
VB2 B2 0 {vdd}
VB3 B3 0 {vdd}
VB4 B4 0 {vdd}
VBN0 BN0 0 0
VBN1 BN1 0 0
VBN2 BN2 0 0
VBN3 BN3 0 0
VBN4 BN4 0 0

.control
set strict_errorhandling
op
.endc

* MEAN SOURCE VOLTAGE OF EACH GROUP OF FINGERS, AND THE PIECES OF S
.include dac_fingers.inc

* i(vs) is the current that leaves S for ground. vs_feed is the lowest voltage on any piece of S,
* the drop between the pin and the rest of the net that every finger shares.
.control
let vs_feed = 1
foreach node $source_pieces
  if v($node) < vs_feed
    let vs_feed = v($node)
  end
end
if (i(vs) > 0) & (vs_feed < 1) & (vs_reference > 0) & (vs_bit0 > 0) & (vs_bit1 > 0) & (vs_bit2 > 0) & (vs_bit3 > 0) & (vs_bit4 > 0)
else
  echo Error: sources: no current through S or no source voltage
  quit 1
end

* FIGURES
let is_ua = i(vs)*1e6
let vs_reference_uv = vs_reference*1e6
let vs_bit0_uv = vs_bit0*1e6
let vs_bit1_uv = vs_bit1*1e6
let vs_bit2_uv = vs_bit2*1e6
let vs_bit3_uv = vs_bit3*1e6
let vs_bit4_uv = vs_bit4*1e6
let vs_feed_uv = vs_feed*1e6
print is_ua
print vs_reference_uv
print vs_bit0_uv
print vs_bit1_uv
print vs_bit2_uv
print vs_bit3_uv
print vs_bit4_uv
print vs_feed_uv
.endc
.end
