# notch-tiles library: datasheet

The library tiles hand-drawn leaf cells on a fixed site grid. Every MOS leaf is one finger with its
source on the left, its drain on the right and its gate contact above the diffusion. Source, gate
and drain run on met1 columns 0.45 um apart over the whole height of the leaf, which reaches 0.5 um
beyond the diffusion at the bottom and at the top, so that both ends of each column are pin boxes.

A pair is wired as two mirror images. A's fingers connect upwards to horizontal met2 tracks in the
channel above their row, and B's fingers connect downwards to tracks in the channel below it, in
the same order away from the leaves: drain, gate, rail, source. A channel between two rows holds
the lower row's A tracks and the upper row's B tracks about one shared source track. Dummies connect
to the rail tracks on both sides. Every track spans the same length, and nets with more than one
track are joined by vertical met3 spines right of the rows, with A's nets on the left, B's on the
right and the source between them. The pins are met2 stubs at the cell's left edge: an A net leaves
from its highest track, a B net from its lowest, and the source from the cell's middle line (the
middle channel's source track for an even row count, otherwise a met3 feed left of the rows). A's
and B's source currents therefore see the same resistance. The guard ring is built from 1.0 um side
pieces and corner pieces around the content, with at least 0.4 um of clearance, and grows to whole
pieces evenly on both sides, so that the content stays at the ring's centre. Every rail track is
tied to the ring by a via1 where it crosses the ring's left side.

## Leaf cells

| leaf | device | unit | site pitch x height (um) |
|---|---|---|---|
| `nlvt_u` | sky130_fd_pr__nfet_01v8_lvt, one finger | W 1.0, L 0.5 um | 1.50 x 2.00 |
| `plvt_u` | sky130_fd_pr__pfet_01v8_lvt, one finger, in n-well | W 2.0, L 0.5 um | 1.50 x 3.00 |
| `nlvt_l4` | sky130_fd_pr__nfet_01v8_lvt, one finger | W 1.0, L 4.0 um | 5.00 x 2.00 |
| `nlvt_w4` | sky130_fd_pr__nfet_01v8_lvt, one finger | W 4.0, L 0.5 um | 1.50 x 5.00 |
| `plvt_w4` | sky130_fd_pr__pfet_01v8_lvt, one finger, in n-well | W 4.0, L 0.5 um | 1.50 x 5.00 |
| `nnvt_u` | sky130_fd_pr__nfet_03v3_nvt, one finger, thick oxide | W 1.0, L 0.5 um | 1.50 x 2.00 |
| `rxh_u` | sky130_fd_pr__res_xhigh_po_0p35, a contact head at each end | W 0.35, L 10 um | 1.00 x 14.76 |
| `ring_p_side`, `ring_p_corner` | p-tap band with li and met1, to VSS | 0.41 um wide | 1.00 and 0.41 long |
| `ring_n_side`, `ring_n_corner` | n-tap band in n-well, with li and met1, to VDD | 0.41 um wide, well 0.84 um | 1.00 and 0.41 long |

Each leaf passes Magic's full DRC on its own over all of its paint, except the latch-up and
well-tap rules, which need the ring of the tiled cell. Box, pitch and pin boxes are Magic
property lines of each leaf, and a MOS leaf has a set of pin boxes at each end of its columns. The
MOS leaf script refuses an L below 0.48 um, where the gate column would come closer than 0.14 um to
the source column. At W 4 a source or drain column holds 11 mcons, 0.20 um or more apart.

`nnvt_u` is drawn in Magic's MV diffusion types with the same columns as `nlvt_u`. Magic's GDS
output adds the thick-oxide marker (HVI) 0.185 um around the diffusion, and the native device's
implants, so the leaf draws no marker of its own. Its diffusion lies 0.31 um from the next leaf's,
above the MV spacing of 0.30 um. The dict's PDK minimum for sky130_fd_pr__nfet_03v3_nvt (W 0.42,
L 0.50 um) is the kit's own.

`rxh_u` runs upwards. Its body is drawn 9.84 um long, because Magic extracts the body plus 0.16 um
as L. Each head is xpc 2.16 um long, the least that holds the kit's 0.19 x 2.0 um contact slot,
with li, six mcons and met1 over it. The met1 reaches 0.3 um beyond the head to the leaf's box, and
that end is the pin box, `M` at the bottom and `P` at the top. Rows of `rxh_u` that abut join their
ends into series strings.

`tests/leaf.test` extracts each MOS and resistor leaf on its own with Magic and requires exactly one
device, of the model and size that the leaf's properties give, to the 5 nm grid. A leaf one step
off in W or L, a wrong model, a second finger, a garbled gate, a missing property and a missing
leaf fail there. `tests/layout.test` tiles `nlvt_l4`, `nlvt_w4`, `plvt_w4` and `nnvt_u` as ABBA
pairs with one dummy at each row end in their rings (`abba_l4_n`, `abba_w4_n`, `abba_w4_p` and
`abba_nvt_n` in `tests/cases/layout/`). At commit dc47fb8, `signoff run --only drc,lvs` (signoff
1.6c) on a scratch configuration of these four cells passed drc and lvs on all four. Two more
scratch runs of signoff's drc at that commit passed on `rxh_u` alone and on an array of three by
two abutting `rxh_u`. No primitive tiles `rxh_u` yet.

## ccpair: common-centroid pair

Devices A and B are placed in the dict's pattern (rows bottom to top), with the dict's dummy count
at both ends of every row. An empty site (`.`) holds a dummy too. Dummies have gate, source and
drain on the ring's supply. The intended netlist holds one instance a finger, dummies included. A
ccpair has exactly the devices A and B.

| port | function |
|---|---|
| `DA`, `DB` | drains of A and B |
| `GA`, `GB` | gates of A and B |
| `S` | common source |
| `VSS` (nfet) or `VDD` (pfet) | ring, bodies and dummies |

The dict's `supply` key renames the supply port. Its name must begin with VSS for a p-tap ring
and with VDD for an n-tap ring, because the layout checks know a supply by its name.

| cell | device | pattern | fingers a side | dummies | ring | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|
| `ccp_n_abba` | nlvt_u | ABBA | 2 | 1 a row end | p-tap | 12.82 x 8.82 | 118.5 | 19.4 |
| `ccp_n_abba2` | nlvt_u | ABBA over BAAB | 4 | 1 a row end | p-tap | 14.82 x 14.82 | 227.1 | 41.8 |
| `ccp_p_abba` | plvt_u | ABBA | 2 | 1 a row end | n-tap | 13.25 x 10.25 | 135.8 | 41.4 |

The size is the LEF size. For the p-tap rings it is the ring's outer edge, and signoff's area also
counts the tap implant 0.125 um beyond it: for `ccp_n_abba`, 13.07 um x 9.07 um gives the 118.5 um2
that signoff reports. For the n-tap ring the well already reaches 0.215 um beyond the taps, and the
area is the LEF size.

## ring: guard ring around a box

| port | function |
|---|---|
| `VSS` (p-tap) or `VDD` (n-tap) | the ring, tied by a via1 to a labelled met2 stub at the left side |

The hole is the dict's box grown to whole 1.0 um pieces, evenly about the box's centre to the
0.005 um grid, and the build prints one line with the size drawn (a box of 7.135 x 3.37 um gets a
hole of 8 x 4 um, 0.43 um more on the left and 0.435 um more on the right). `ring_box` is a p-tap
ring around an empty 20 x 12 um hole. Its size is 20.82 x 12.82 um and its area 275.4 um2.

## Layout checks

`make check` runs `checks/invariant.tcl` on the GDS of every cell that make built. The check never
reads the dict. KLayout's Python module (`checks/shapes.py`) reads the flattened GDS for the gates
(poly over diffusion), the merged p-tap and n-tap regions with their holes, the port labels (a
text on a metal's label layer over a shape of its pin layer) and the net that joins each ring to
the labels through tap, li and the metals. Magic reads the same GDS and extracts its flattened
copy for each device's model, size and terminal nets. Each MOS device is matched to the one gate
that holds the box that Magic gives for it.

| rule | passes when |
|---|---|
| centroid | Active fingers are grouped by model, W, L, gate net and diffusion nets. Two groups inside the same rings that share a net are matched, and their area-weighted centroids coincide. The comparison is done in integers on the 5 nm grid (the sum of area times twice the x of one group times the other group's area), so a single step of one unit fails. A group with no matched group fails, and so does a gate off the 5 nm grid. |
| dummies | A row is the MOS gates of one placement row (one y span inside the same rings), sorted by x. Its first and last device are dummies, a device that cannot conduct between two nets: both diffusions on one net, or the gate on the device's body. |
| ring | Every merged tap region is a closed ring, one polygon with one hole. Each ring's net reaches a port whose name begins with VSS (p-tap) or VDD (n-tap). Every device lies inside the hole of exactly one ring of its type, an n-tap ring for a pfet and a p-tap ring for every other device. |

Each violation is printed as `check CELL: RULE: ...` with its place in um, and the last line is
`check CELL: pass` or `check CELL: fail: N violations`, with the worst centroid offset and its
groups where there is one. A missing GDS, cell, tool or kit, a garbled line of the extraction or of
the shape listing, or a GDS without the tap layer fails with its reason. `tests/checks.test` runs
the check on the built cells and on copies of their GDS edited by the recipes in
`tests/cases/checks/`, and `tests/layout.test` runs it on the fourteen test patterns. Every
pattern passes but `inside_aabb_n`, which has no ring of its own and is drawn AABB with `centroid
no`.

The check's offset was compared with a hand calculation. The planted fault `abba_to_aabb` draws
`ccp_n_abba` as AABB, so A's fingers sit on sites 1 and 2 and B's on sites 3 and 4 of the 1.50 um
pitch of `nlvt_u`. The centroids are then 2 x 1.50 = 3.00 um apart, and the check reports 3.0000 um
(tests/checks.test, checks-hand-aabb).

### Planted faults

Each fault is a patch in `tests/faults/` that `signoff run signoff/tiles.toml` applies to a copy of
the project. The copy is rebuilt with `make -B build`, and `make check` must fail with the line
given.

| fault | the patch | `make check` reports |
|---|---|---|
| `abba_to_aabb` | sorts the letters of each validated row in `tiles/place.tcl` | the centroids of DA and DB of `ccp_n_abba` 3.0000 um apart |
| `ring_gap` | leaves out the first piece of the ring's bottom side in `tiles/ring.tcl` | the p-tap region of `ring_box` is not a closed ring |
| `ring_untied` | leaves out the via1 that ties the ring to its supply track | the p-tap ring of `ring_box` reaches no labelled port |
| `no_end_dummy` | drops the dummy at the right end of every row | the row of `ccp_n_abba` ends with an active device |

### Random dicts

`make fuzz SEED=n COUNT=m` draws m random valid dicts from the seed (ccpairs of either polarity
with 1 to 3 rows, 1 to 3 fingers, ratio 1 or 2, 1 or 2 dummies and three kinds of wiring, and bare
rings of random size), builds them in a copy of the library under `build/fuzz`, and runs each
through `make check`'s check and `signoff run --only drc,lvs` on a configuration written for the
draw. A bare ring takes `checks/wirecell.tcl` in place of signoff's lvs. The last line counts the
survivors. It is a score for reviews and not a CI gate. `make fuzz SEED=1 COUNT=20` gave 20
built, 20 passed the check and 20 passed drc and lvs. Where the pattern generator finds no
centroid-true pattern for a draw (one finger of ratio 1, or three), the draw takes one finger more.

## Figures

The figures below come from `signoff run signoff/tiles.toml` (signoff 1.6c) on the layouts of
commit 8aecd08, unless a row names another run. `pair_offset` and `pair_balance` measure all three
pairs in one run per corner and temperature. The rows of the mirrors and the DAC come from the
same command on the layouts of commit 4e82544 and the benches of commit dbeffd9, and
`mirror_ratio` measures both mirrors in one run.

| row | limit | cell | figure | where | status |
|---|---|---|---|---|---|
| pair_offset, systematic input offset, "rc" extraction | at most 100 uV | `ccp_n_abba` | 3.69 uV | worst of tt, ss, ff at 0 and 70 C (ss, 70 C) | met |
| | | `ccp_n_abba2` | 0.071 uV | ff, 70 C | met |
| | | `ccp_p_abba` | 4.01 uV | ff, 70 C | met |
| pair_balance, greater of the DA/DB and GA/GB total-capacitance differences over their mean | at most 2 % | `ccp_n_abba` | 0.25 % | worst of tt, ss, ff (ss) | met |
| | | `ccp_n_abba2` | 0.079 % | ff | met |
| | | `ccp_p_abba` | 0.22 % | ss | met |
| pair_sigma, sigma of the signed offset, 30 samples (stretch) | none | `ccp_n_abba` | 5.45 mV | tt | measured |
| mirror_ratio, greatest ratio error of the outputs at the reference's drain voltage, "rc" extraction | at most 0.2 % | `mir_n_14` | 0.0031 % | worst of tt, ss, ff at 0 and 70 C (ff, 0 C) | met |
| | | `mir_p_124` | 0.015 % | ff, 70 C | met |
| idac_dnl, DNL, "rc" extraction | at most 0.1 LSB | `idac_n5` | 0.0030 LSB | worst of tt, ss, ff at 0 and 70 C (ss, 0 C) | met |
| idac_inl, INL, "rc" extraction | at most 0.1 LSB | `idac_n5` | 0.0024 LSB | ss, 0 C | met |
| idac_dnl_mc, DNL in every one of 30 mismatch samples | at most 0.5 LSB | `idac_n5` | 0.172 LSB | tt, sample 15 | met |

At tt, `ccp_n_abba` reads 5.19 and 5.20 fF on DA and DB, and 10.71 and 10.68 fF on GA and GB. The
gates set the figure. On the layouts before the mirror-image wiring the drains differed by 16 %.

The offset spread is the kit's mismatch. With the nfet_01v8_lvt matching constant of 5.456 mV um,
one finger of 1.0 x 0.5 um has a threshold sigma of 7.7 mV, two fingers a side give 5.5 mV, and the
difference of the two sides 7.7 mV. Thirty samples put the sigma of a true 7.7 mV between 5.7 and
9.7 mV at 95 % (chi-square with 29 degrees of freedom). The 30 samples of the sign-off run gave
5.45 mV, just below that band. `signoff sim signoff/tiles.toml pair_offset --samples 120 --corner
tt` on the same layouts gave 7.24 mV for `ccp_n_abba`, 5.43 mV for `ccp_n_abba2` (hand estimate
5.45 mV) and 9.82 mV for `ccp_p_abba` (hand estimate 10.9 mV from the pfet_01v8_lvt constant of
10.89 mV um), so the low 30-sample figure is a draw of the fixed seeds. The draws change with the
order of the devices in the extracted netlist. The same 30 seeds gave 8.46 mV on the layouts before
the mirror-image wiring. A pair that must match to 1 mV needs about 60 times the gate area of
`ccp_n_abba`.

`mirror_ratio` feeds each reference one unit of 10 uA, 5 uA a finger as in `pair_offset`, and
holds each output at the reference's drain voltage V(G) through a unity-gain copy. The figure is
the greatest magnitude over a cell's outputs of I_out / (ratio x I_ref) - 1. Every output reads low
at every corner: DB of `mir_n_14` by 0.0026 to 0.0031 %, DB of `mir_p_124` by 0.0068 to 0.0080 %
and its DC by 0.011 to 0.015 %. The intended netlists read below 1e-10 % in the same bench, so the
figures are the wiring's.

`idac_lin` feeds G one unit of 5 uA, holds OUT and OUTB at 1.0 V and steps the gate sources through
the 32 codes, one operating point a code. The LSB is (I(31) - I(0)) / 31 of the current into OUT,
the DNL the greatest magnitude of I(k) - I(k-1) - LSB and the INL that of I(k) - I(0) - k LSB, both
in LSB. At every corner and temperature the worst step is bit 4's, from code 15 to code 16, and it
is short by 0.0027 to 0.0030 LSB. The intended netlist gives 0.0021 to 0.0023 LSB there. Bit 0's
switches are twice as wide for their current as the others, so bit 0's cell drain sits higher (by
0.04 V at tt and 0 C) and its cell carries a little more than half of bit 1's. The extracted wiring
adds about 0.0007 LSB. The other figures of the bench over the same six runs are these.

| figure | least | greatest |
|---|---|---|
| LSB | 4.957 uA (ss, 0 C) | 4.996 uA (ff, 70 C) |
| full scale, I(31) | 153.67 uA | 154.86 uA |
| offset, I(0) | 6.4e-6 LSB | 7.4e-6 LSB |
| LSB against the reference unit | -0.86 % (ss, 0 C) | -0.09 % (ff, 70 C) |
| spread of I(OUT) + I(OUTB) over the codes | 3.6e-5 LSB | 4.6e-5 LSB |

The offset is the leakage of the off switches at 1.0 V. The LSB sits below the reference unit
mainly because most cells' drains stand below the reference's, by up to 0.17 V. At tt and 0 C one
cell finger at the reference's VGS of 0.747 V carries 0.5 % less at a VDS of 0.65 V than at 0.747 V
(a scratch run of the kit's model), against an LSB 0.56 % low.

The DAC's sizing was checked against idac_dnl_mc on the intended netlist alone, with `signoff sim
signoff/tiles.toml idac_lin --schematic --corner tt --samples 30`. The worst of the 30 samples was
0.153 LSB, and 120 samples gave a worst of 0.187 LSB, a mean of 0.065 LSB and a standard deviation
of 0.031 LSB. The 30 samples of the extracted layout in the sign-off run gave a worst of 0.172 LSB.
A unit is two fingers of 1.0 x 4.0 um. In the 120 samples the LSB spreads by 1.3 % sigma against
the single reference unit, which is about the sigma of one unit's current. Bit 4's step sets 16
units against 15, so its DNL has a sigma of about sqrt(31) x 1.3 % = 0.07 LSB. The signed worst
DNL of the 120 samples spreads by 0.072 LSB, and the limit of 0.5 LSB lies about seven sigma away.
The planned sizing meets the row with a margin of about 2.7 over the worst sample, and needs no
larger unit.

drc, lvs, pex and lef pass on `ccp_n_abba`, `ccp_n_abba2` and `ccp_p_abba`. On `ring_box`, drc,
pex and lef pass, and signoff's lvs refuses the cell because its schematic holds no device. A bare
ring is wire only, so that item stays open as a tool row, and `checks/wirecell.tcl` stands in for
it. The stand-in checks Magic's flat extraction for no device and no subcell, the ports of the
intended netlist and no others, each on a net of its own, no net without a port but the substrate,
and the ring's body on the supply net (the substrate and every p-tap for a p-tap ring, every
n-tap and n-well for an n-tap ring). Ring closure is checked by `make check` (below).

## Second paths

`tests/crosscheck.test` and `tests/hand.test` run in `make test` and compare three kinds of figure
with a second path at tt.

| figure | bench | second path |
|---|---|---|
| wiring capacitance of DA, DB, GA, GB of `ccp_n_abba` | 3.790, 3.796, 5.092, 5.066 fF (pair_balance on the extracted cell, less the same run with every extracted capacitor removed) | 3.783, 3.789, 5.090, 5.063 fF (sum of the extracted capacitors on the net) |
| gm of `ccp_p_abba` at 27 C | 83.3 uS | 103.3 uS by the square law from the bench's VSG and the kit's threshold of one finger |
| DNL of `idac_n5` at 27 C, OUT and OUTB at 0.1 V | -0.03278 LSB, INL 0.03073 LSB, LSB 2.7339 uA (idac_lin on the intended netlist) | -0.03278 LSB, INL 0.03073 LSB, LSB 2.7339 uA from the bit currents 2.8179, 5.4621, 10.9242, 21.8485 and 43.6970 uA |

The square law reads high in moderate inversion, so the test allows 30 % there. The capacitance
comparison must agree within 2 %.

`tests/hand.test` computes the DAC's DNL from one operating point of the intended netlist with
every bit on, loaded with the kit's models by ngspice itself. Each bit's current is the sum of the
drain currents of its cell fingers, found by their nets (drain Ck, gate G, source S). The step
into a code turns one bit on and the bits below it off, so each bit's DNL is its current less
those of the bits below it, over the LSB, less one, and the INL follows from the sums of the bits
of each code. At 0.1 V every cell is in triode. Bit 0, whose switches are twice as wide for their
current, keeps more of its drain voltage and carries 3 % more than half of bit 1, which makes the
DNL clearly non-zero. The test runs idac_lin through `signoff sim --schematic` at the same point and
requires the DNL, its sign, the INL and the LSB to agree within 2 %.
