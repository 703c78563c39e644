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
| `mim_u` | sky130_fd_pr__cap_mim_m3_1, met3 bottom plate, capm top plate | W 10, L 10 um | 11.48 x 10.28 |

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

The MIM unit `mim_u` has its met3 bottom plate 0.14 um beyond the capm on every side and a 2 um
square of top-plate contacts (via3 cuts) under a met4 pad at its centre. Its pins are the met4
pad (`T`) and the middle 1 um of the plate's lower edge (`B`), where the array hangs the plate's
tab. The fixed box reaches 0.6 um beyond the plate at the left and right, so that units abut in
x at the 1.2 um plate spacing of capm.2b, and the array sets the spacing of the rows. Magic
extracts the leaf alone as one sky130_fd_pr__cap_mim_m3_1 of W 10 and L 10 um, top plate first
(tests/caparray.test). Magic saves this leaf in lambda (0.01 um), because none of its coordinates
needs the finer grid, and `tiles/grid.tcl` scales its fixed box by the file's `magscale`.

## ccpair: common-centroid pair

Devices A and B are placed in the dict's pattern (rows bottom to top), with the dict's dummy count
at both ends of every row. An empty site (`.`) holds a dummy too. Dummies have gate, source and
drain on the ring's supply. The intended netlist holds one instance a finger, dummies included. A
ccpair has exactly the devices A and B.

The dict refuses a pair that the layout checks could not judge. The checks take a device with its
gate on the supply, or with its drain on its source, for a dummy, and they compare two devices only
through a net that they share, so such pairs are refused, and so are two devices with the same gate
and diffusion nets. A pattern of more than one row needs one source net for A and B, because each
channel between rows carries a single source track for both. Pairs with sources of their own are
drawn in one row. In two rows they failed met1.2 in the channel and the centroid check in a draw of
`make fuzz`, and the drawing does not handle that case yet.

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

## Arrays: how the mirror and the current DAC are drawn

The mirror and the current DAC share one drawing (`tiles/array.tcl`). Their fingers take one gate
net and one source net, and what matters for their accuracy is the voltage that each finger's
source sees. The rows are stacked bottom to top. Row 0 faces down: its fingers take drain and
source to the channel below and gate to the channel above. The next row faces up, and so on, so
that a channel holds either drain and source tracks or gate tracks. Nearest the leaves a row's
drain side has its drains in letter order, then its sources, and its gate side has the rail for the
dummies, then its gates. Dummies take gate, source and drain to the rail.

In a drain channel the two rows share the outermost track, the source, which is two slots wide
(0.78 um of met2 against 0.30 um for the others). In a gate channel a spur of ring side pieces runs
from the ring's left side between the two rows' tracks and ends a whole piece short of the right
side, so the tap stays one polygon with one hole, as the ring rule of `make check` asks. Every row
faces the ring or a spur with its gate side, and no finger lies more than a channel from a tap.
Without the spurs the middle rows of the DAC lay more than 15 um from the ring and failed Magic's
latch-up rule LU.2 in signoff's drc.

The reference is diode-connected, and its drain reaches net G on a track of its own in a drain
channel. The G pin lies on the lowest such track, so the reference current flows on drain tracks
and the G spine, and the gate tracks carry no current. Channels equally far from the middle line
get the same height. A pattern whose rows equally far from the middle hold the same count of each
letter, which the dict demands, therefore keeps every device's centroid on the middle line in y,
and rows of different leaves (the DAC's cells and switches) are centred on one vertical axis.

The source tracks are fed at the array's centre. A met3 spine 0.8 um wide at the centre joins them,
with a via2 on each, and a met3 bar 0.8 um wide on the middle line brings the current from the S
pin, a met2 stub 0.78 um wide at the cell's left edge with a via2 of two cuts, to the spine. The bar
crosses no via on its way, so the current enters every source track at its middle, and the drops to
the left and right of the centre are mirror images. A point-symmetric pattern then puts the same
share of each device on both sides of each drop. In both mirror cells and in `idac_n5` every source
track carries the current of the same number of rows, so the via2s at the spine drop alike too.
Other nets with more than one track are joined by met3 spines right of the rows, ports in order
first, then the DAC's inner nets C0 to C4. Each inner net carries a plain met2 label on its lowest
track. The label is no port, so the extraction and `make check` name the net while the pins and the
LEF stay as they were. Pins are met2 stubs at the cell's left edge, on each net's lowest track that
carries drain or source current, else on its lowest track. Rail tracks run out to the ring's left
side, which ties them.

We compared the drawing with the schematic on the rc extraction of the same layouts. The decks
`design/review/arrays_*.sp` feed 5 uA a unit into G, hold S on its supply and run the mirrors and
the DAC at tt and 27 C and at ss and ff at 0, 27 and 70 C. `make review` runs them on the netlists
that `signoff extract` writes, and `arrays_intended.sp` runs the intended netlists at tt and 27 C.
These decks stand apart from the benches `mirror_ratio` and `idac_lin`. The figures below are those
of `make review` at commit 96e43d1, which took 2 min 10 s on one core from a fresh clone.

| cell | what is run | extracted, tt | extracted, worst | intended, tt |
|---|---|---|---|---|
| `mir_n_14` | DB held at V(G), I(DB) / 4 I(G) - 1 | -0.0017 % | -0.0019 % (ff, 0 C) | below 1e-10 % |
| `mir_p_124` | DB and DC held at V(G), I(DB) / 2 I(G) - 1 and I(DC) / 4 I(G) - 1 | -0.0047 % and -0.0078 % | -0.0101 % on DC (ff, 70 C) | below 1e-10 % |
| `idac_n5` | OUT and OUTB at 0.7 V, 32 codes, DNL and INL against (I(31) - I(0)) / 31 | 0.0025 and 0.0023 LSB | 0.0028 and 0.0025 LSB (ss, 0 C) | 0.0018 and 0.0017 LSB |

The wiring adds about 0.0007 LSB to the DAC's DNL at tt, against the limit of 0.1 LSB.

`design/review/sources_tt.sp` runs the extracted DAC at tt and 27 C with all bits on and OUT at
1.0 V, where 159 uA flow through S. We take the mean source voltage of each group of fingers.

| fingers | mean source voltage (uV) |
|---|---|
| reference | 1023 |
| bits 0 to 4 | 994, 1008, 984, 1000 and 998 |
| lowest piece of S | 544 |

The 544 uV of the lowest piece drop across the one resistor of 3.41 Ohm that joins the S pin to the
rest of the net in the extraction, and every finger shares them.
The fingers are found in the extraction by their terminal nets (`design/review/dac_fingers.tcl`),
and `make review` writes the deck's list of source nodes from each new extraction.

## mirror: ratioed current mirror

Device A is the diode-connected reference (D equal to G), and every other device takes its gate
from A's gate and shares A's source. The outputs have drains of their own, and none of these nets
may be the ring's supply. The dict is a ccpair's with any number of devices from two up, and it
takes either `pattern` or `rows`. With `rows` the pattern is made by `tiles/pattern.tcl` for the
ratio times the fingers, or the build stops on the line that none exists. A given pattern must be
centroid-true and hold the same count of each letter in rows equally far from the middle, unless
`centroid no` is given. The intended netlist holds one instance a finger, dummies included.

| port | function |
|---|---|
| `G` | reference current in, the reference's drain and every device's gate |
| `DB`, `DC` | output drains of B and C |
| `S` | common source |
| `VSS` (nfet) or `VDD` (pfet) | ring, bodies and dummies |

| cell | device | ratio | fingers a unit | pattern | dummies | ring | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|
| `mir_n_14` | nlvt_u | 1:4 | 2 | BABBB over BBBAB | 1 a row end | p-tap | 14.82 x 13.82 | 212.0 | 33.5 |
| `mir_p_124` | plvt_u | 1:2:4 | 2 | CBCACBC in both rows, made for `rows 2` | 1 a row end | n-tap | 19.25 x 17.25 | 332.1 | 103.0 |

In `mir_n_14` the two reference fingers sit one site either side of the centre. The drop along a
source track fed at its middle grows with the square of the distance from the centre, and the
reference's mean squared distance of 1 site squared is then nearer the outputs' 2.25 than it would
be with both reference fingers at the centre (0 against 2.5).

## idac: binary current DAC

The reference A is one unit, diode-connected on G, and the cells of bits 0 to n-1 are 1, 2, 4 and
so on units from G and S to the inner nets C0, C1 and so on. Each bit has an on switch from Ck to
OUT with gate Bk and an off switch from Ck to OUTB with gate BNk. Cells and switches lie in rows of
their own, with half the switch rows below the cell rows and half above.

| key | meaning |
|---|---|
| `bits` | number of bits, 1 to 13 |
| `dev`, `w`, `l`, `fingers` | the unit's leaf, its W and L, and its fingers |
| `rows` or `pattern` | cell rows, or the cells' pattern with A the reference and B onwards bits 0 onwards |
| `switch`, `switch_w`, `switch_l` | the switches' leaf, of the unit's kind, and its W and L |
| `switch_fingers` | fingers of each switch, one number a bit |
| `switch_rows` or `switch_pattern` | an even number of switch rows, or their pattern with A and B bit 0 on and off, C and D bit 1 and so on |
| `dummies`, `ring`, `supply`, `inside` | as for a ccpair |

| port | function |
|---|---|
| `G` | reference current in, the reference's drain and every cell's gate |
| `OUT`, `OUTB` | drains of the on and off switches |
| `B0` to `B4` | gates of the on switches of bits 0 to 4 |
| `BN0` to `BN4` | gates of the off switches |
| `S` | common source of the reference and the cells |
| `VSS` | ring, bodies and dummies |

`idac_n5` has a unit of two fingers of `nlvt_l4` (W 1.0, L 4.0 um), 64 cell fingers in 8 rows of 8
and switches of `nlvt_u` with 2, 2, 4, 8 and 16 fingers a side for bits 0 to 4, 64 fingers in one
row below the cells and one above. Both patterns are made by the generator. Every row has one dummy
at each end, and the cell is in a p-tap ring. Its size is 67.82 x 73.82 um, its area 5041.9 um2 and
its wiring 1068.9 fF.

The sizes are the LEF sizes, and the areas and wiring capacitances those of `signoff run
signoff/tiles.toml --only drc,lvs,pex,lef` (signoff 1.6c) on the layouts of commit 2d495f2, where
drc, lvs, pex and lef passed on `mir_n_14`, `mir_p_124` and `idac_n5`. The areas count the tap
implant, as for the pairs.

## caparray: unit-capacitor array

The units of the pattern (rows bottom to top, letter A for the first weight) are placed on the
leaf's pitch inside the dict's number of whole rings of dummy units. Bit k's units are letter k of
the pattern, which is given in the dict or made by the pattern generator for the given number of
rows. The intended netlist holds one capacitor a unit, top plate first, dummies included, and no
m=.

Bottom plates are routed below the plates. Each unit hangs a met3 tab from its plate down into
the channel below its row and drops a via2 there onto its net's met2 track. A channel holds a
track for every net of the row above it, with the supply nearest the plates, and its lowest track
leaves 1.2 um of met3 spacing to the plates below. Met3 spines 1.2 um right of the last column
join a net's tracks across channels. Top plates are joined on met4 alone. A 1 um strap runs
through the pads of each pattern row, and a 1 um spine in the gap left of the pattern (widened by
2 um to 3.2 um) joins the straps and runs down to a via stack onto the top plate's track below the
array. Top-plate metal thus crosses no bottom-plate wire except where the spine crosses the pin
track of each bit, and it covers the same area of every unit's own plate, since each strap
reaches the middle of the gap beyond its row's last unit. The coupling that Magic extracts from
T to each bottom plate therefore grows with the weights. Each dummy has its top plate tied by a
via3 to its own tab, so both plates sit on the supply's track. The p-tap ring lies 0.4 um
outside the content, and every supply track is tied to its left side.

| port | function |
|---|---|
| `T` | common top plate |
| `B0` to `B3` | bottom plates of bits 0 to 3 (1, 2, 4 and 8 units) |
| `VSS` | ring, and both plates of every dummy |

The dict names the top plate with `top`, the bottom plates in weight order with `bottom`, and
gives `weights` as whole numbers (one for each letter) or as `binary N` for 1, 2, 4 and so on up
to 2^(N-1), with N from 2 to 8. It takes either `pattern` or `rows`, and a pattern may not hold an
empty site, which would cut the top-plate strap of its row. The ring is `ptap`, and `supply`
renames VSS as for the ccpair.

| cell | weights | pattern | dummy rings | size (um) | area (um2) |
|---|---|---|---|---|---|
| `cap_b4` | 1, 2, 4, 8 | DCDBD over DCACD over DBDCD, point-symmetric with bit 0 at the centre | 1 | 86.82 x 68.82 | 6013.9 |

The size is the LEF size, and signoff's area counts the tap implant 0.125 um beyond it. The 15
units of the pattern are 1500 um2 of capm, a quarter of the cell; the other 20 units are dummies.
`tests/caparray.test` also builds `cap_b3_row` (binary 3 in one row) and `cap_224_d2` (weights 2,
2 and 4 in two rows with two dummy rings and its own net names) from `tests/cases/caparray` and
runs them through the layout check.

### Hand calculation

signoff simulates the kit's continuous model of cap_mim_m3_1
(`libs.tech/combined/continuous/models_capacitors.spice`), in which a unit is
`sw_cap_mim_ca * wc * lc` with `wc = w + sw_cap_mim_dw` and `lc = l + sw_cap_mim_dw`. The area
density is `sw_cap_mim_ca` and the edge term is `sw_cap_mim_dw`. At tt (`parameters_cap_nom.spice`)
they are 2.0 fF/um2 and 0.15 um, so the drawn 10 x 10 um capm gives 2.0 x 10.15 x 10.15 =
206.05 fF, of which 6.05 fF comes from the edge term. The older model in
`libs.ref/sky130_fd_pr/spice` (`camimc` 2.00 fF/um2 and `cpmimc` 0.19 fF/um at typical) would give
207.6 fF, but it is not the one that signoff simulates. Bits 1 to 3 hold 2, 4 and 8 equal units,
so the drawn areas alone give the exact binary ratios and an err_pct of 0.

`cap_ratio` reads 208.78 fF for C0 at tt, 2.73 fF (1.3 %) more than the hand figure. The difference
is the wiring between T and B0 in the extraction, 2.734 fF. Almost all of it is the met4 pad and
strap over the unit's own met3 plate, which Magic couples to the plate through the capm. A flat
extraction of one leaf gave 0.97 fF for the pad alone and 2.58 fF with a strap across it. The capm
under the met4 carries the top plate's potential and shields the plate, so most of this coupling is
an artefact of the extraction, and the readings err on the high side. Every unit carries 2.68 to
2.73 fF of it, and this spread sets the 0.026 % ratio error. `tests/caparray.test` (caparray-hand)
repeats the comparison in `make test`: each bit's reading must lie within 3 % of its hand figure,
its excess over the hand figure must match the extracted capacitance between T and its bottom plate
within 2 %, and err_pct must match the one computed from the hand figures and the extracted wiring.

| bit | units | by hand (fF) | extracted wiring to T (fF) | cap_ratio at tt (fF) |
|---|---|---|---|---|
| B0 | 1 | 206.05 | 2.73 | 208.78 |
| B1 | 2 | 412.09 | 5.39 | 417.48 |
| B2 | 4 | 824.18 | 10.72 | 834.90 |
| B3 | 8 | 1648.36 | 21.85 | 1670.21 |

## Layout checks

`make check` runs `checks/invariant.tcl` on the GDS of every cell that make built, and the check
never reads the dict. KLayout's Python module (`checks/shapes.py`) reads the GDS. Before it
flattens the cell, it lists every box on the boundary layer 235/4 in the top cell's coordinates.
From the flattened cell it takes the gates (poly over diffusion), the cap units (the merged capm
areas, the MIM top plates), the merged p-tap and n-tap regions with their holes, the port labels (a
text on a metal's label layer over a shape of its pin layer) and the net that joins each ring to
the labels through tap, li and the metals. Magic reads the same GDS and extracts its flattened copy
for each device's model, size and terminal nets. Each MOS device is matched to the one gate that
holds the box that Magic gives for it, and each MIM device to the one capm area that holds it.

We judge rows and centroids within one primitive instance at a time, at any depth of the
hierarchy. Every leaf carries its site box as the FIXED_BBOX property, and `tiles/build.tcl` gives
every cell it builds its bounding box as FIXED_BBOX too. Magic writes each of them into the GDS as
a 235/4 box in that cell, so every placed instance brings its box along. The check sorts the boxes
by what their cell holds:

- A site box belongs to a cell that holds a gate or a capm area of its own, a leaf.
- A scope box belongs to a cell that holds no such shape of its own but has devices below it, an
  instance of a primitive.
- The other boxes, such as those of the ring pieces, are dropped.

Each gate and cap unit belongs to the smallest scope box that holds it, or to the whole cell where
none does. Every other scope box that holds it must hold that smallest box too. Each gate and cap
unit must also lie in exactly one site box, because its row cannot be judged without one. With
these scopes a pair is not matched against the tail mirror that shares its ring and its tail node,
and the tiles of a block are not matched against each other once the block is placed inside a
larger one.

Rows, cap rows and cap columns are split where their sites part. The gap between two neighbours is
measured from the far edge of one site box to the near edge of the next. A gap wider than the
narrower of the two sites splits the line unless it is an empty site, and each part must then
begin and end with a dummy. An empty site is a gap of exactly one site, or a gap with room for one
site but not two where another line of the same instance has a site. We need the second form for
the cap array. Its rows keep strap channels between them (3.49 um in `cap_b4`) and its dummy
columns stand 2.0 um off the pattern, so one missing unit there leaves a gap wider than its site.
The dummies line of a passing cell counts the parts.

| rule | passes when |
|---|---|
| scope | Every gate and cap unit lies in exactly one site box, and the scope boxes that hold it nest. |
| centroid | Active fingers are grouped by model, W, L, gate net and diffusion nets, and active cap units by model, W, L, top-plate net and bottom-plate net. Two groups of one scope inside the same rings that share a net are matched, and their area-weighted centroids coincide. The comparison is done in integers on the 5 nm grid (the sum of area times twice the x of one group times the other group's area), so a single step of one unit fails. A group with no matched group fails, and so does a gate or a cap unit off the 5 nm grid. |
| dummies | A row is the MOS gates of one scope on one y span inside the same rings, sorted by x and split at every gap wider than an empty site. Each part's first and last device is a dummy, a device that cannot conduct between two nets: both diffusions on one net, or the gate on the device's body. Cap units form rows (sorted by x) and columns (sorted by y) in the same way, and each part begins and ends with a dummy, a unit with both plates on one net. |
| ring | Every merged tap region is a closed ring, one polygon with one hole. Each ring's net reaches a port whose name begins with VSS (p-tap) or VDD (n-tap). Every device lies inside the hole of exactly one ring of its type, an n-tap ring for a pfet and a p-tap ring for every other device. |

Each violation is printed as `check CELL: RULE: ...` with its place in um, and the last line is
`check CELL: pass` or `check CELL: fail: N violations`, with the worst centroid offset and its
groups where there is one. A missing GDS, cell, tool or kit, a garbled or truncated line of the
extraction or of the shape listing, or a GDS without the tap layer fails with its reason. A GDS
without the boundary layer fails the dummies rule, because no row can be judged.

`tests/checks.test` runs the check on the built cells, on copies of their GDS edited by the
recipes in `tests/cases/checks/`, and on cells composed by the recipes in `tests/cases/scope/`
from the dicts there, which it builds in a scratch copy of the library. The composed cells are:

- Two `ring none` pairs at one height in one ring, 2 um apart. They pass as two rows, and with the
  right dummy of the left pair deleted they fail on that row's end.
- A pair whose source net T is the output drain of its 1:2 tail mirror, both `nlvt_u` of one
  size, in one ring. It passes. Before the check took scopes it failed here on "the centroids of
  inside_pair_0.DA and inside_tail_0.S lie 6.8659 um apart".
- The same cell with a box of its own around both passes, with the boxes listed in either order.
- That cell placed twice in a top cell passes two levels deep. With one B unit of the pair moved
  by one 5 nm step it fails by 0.0025 um, half a step, in both placements.

Rows of bare leaves in a box of their own hold the limits of the gap rule. A gap of exactly one
site keeps a row whole and one 5 nm step more splits it, in MOS rows and in cap rows and columns.
A gap of 1.505 um between a 1.5 um and a 5.0 um site splits the row in either order. A gap with
room for one site is an empty site when another row's site fits in it, and not when that site
ends 5 nm past the gap or when the gap has room for two. A gate in two scope boxes that do not
nest, a gate with no site box and a GDS without the boundary layer fail.

The recipes for `cap_b4` move the bit-0 unit by one 5 nm step (its centroid then lies 0.0050 um
from those of the other bits), move one of the eight bit-3 units by one step (0.0006 um, an eighth
of a step, which the integer comparison still finds), cut the via3 that ties the top plate of an
edge dummy to its supply (its row or column then ends with an active unit) and place a unit
outside the ring. The units that move leave an empty site in the array, which splits no row or
column.

`tests/layout.test` runs the check on the nineteen test patterns that build. Every pattern passes
but `inside_aabb_n`, which has no ring of its own and is drawn AABB with `centroid no`, and
`mir_inside_n`, which has no ring of its own and fails the ring rule alone. Two more cases ask the
generator for what it cannot make, `mir_refused_n` a mirror of 1:3 with one finger in one row and
`idac_refused_n` a DAC with a unit of one finger in one row (counts 1, 1 and 2), and the build of
each stops on one line.

We compared the check's offset with a hand calculation. The planted fault `abba_to_aabb` draws
`ccp_n_abba` as AABB, so A's fingers sit on sites 1 and 2 and B's on sites 3 and 4 of the 1.50 um
pitch of `nlvt_u`. The centroids are then 2 x 1.50 = 3.00 um apart, and the check reports 3.0000 um
(tests/checks.test, checks-hand-aabb). The fault `mirror_swap` moves one of the two reference
fingers of `mir_n_14` one site to the left and one of its eight output fingers one site to the
right, which parts the centroids by 1.50 / 2 + 1.50 / 8 = 0.9375 um, and the check reports
0.9375 um (checks-hand-mirror-swap).

### Planted faults

Each fault below is a patch in `tests/faults/` that `signoff run signoff/tiles.toml` applies to a
copy of the project. The copy is rebuilt with `make -B build`, and `make check` must fail with the
line given. One more patch there, `dict_no_dummy_rule`, is planted by `tests/fuzz.test` alone: it
takes the dummy rule out of the ccpair dict, and the draw must then report the pairs that it lets
through.

| fault | the patch | `make check` reports |
|---|---|---|
| `abba_to_aabb` | sorts the letters of each validated row in `tiles/place.tcl` | the centroids of DA and DB of `ccp_n_abba` 3.0000 um apart |
| `ring_gap` | leaves out the first piece of the ring's bottom side in `tiles/ring.tcl` | the p-tap region of `ring_box` is not a closed ring |
| `ring_untied` | leaves out the via1 that ties the ring to its supply track | the p-tap ring of `ring_box` reaches no labelled port |
| `no_end_dummy` | drops the dummy at the right end of every row | the row of `ccp_n_abba` ends with an active device |
| `mirror_swap` | exchanges the first reference finger of a mirror's bottom row with the output finger on its left, in `tiles/prim/mirror.tcl` | the centroids of DB and gate G of `mir_n_14` 0.9375 um apart |
| `idac_spur_loose` | draws the middle tap spur of `idac_n5` without the piece that joins it to the ring, in `tiles/ring.tcl` | the p-tap region of `idac_n5` at (-0.3, 35.56) um is not a closed ring |
| `cap_unit_step` | exchanges the bit-1 unit of `cap_b4`'s lowest pattern row with the bit-3 unit on its right, in `tiles/prim/caparray.tcl` | the centroids of B1 and B3 of `cap_b4` 7.1750 um apart |

The loose strip of `idac_spur_loose` still taps the substrate, so signoff's drc and lvs pass it and
only the ring check finds it. A spur left out whole would keep every ring closed and tied, and the
distance from a finger to its tap is judged by signoff's drc (LU.2), which we do not repeat. In
`cap_unit_step` no units overlap and every row and column still ends in dummies, so the centroid
check alone reports it.

### Random dicts

`make fuzz SEED=n COUNT=m` draws m dicts with Tcl's `srand(SEED)` and `rand()`, so that a seed gives
the same dicts on every run of one commit. It writes them to `build/fuzz/cells` and passes each
through the stages below in a copy of the library under `build/fuzz`. Every primitive is drawn, in
the shares 8 ccpair, 5 mirror, 3 idac, 4 caparray and 2 ring. Pairs, mirrors and DACs are drawn in
both polarities with every MOS leaf of each, and rings as p-tap and n-tap.

| primitive | sizes drawn |
|---|---|
| ccpair | 1 to 6 fingers (at most 48 sites), ratio 1:1, 2:2, 1:2, 2:1, 1:3, 3:3, 1:4 or 4:4, 1 to 4 rows, 1 to 3 dummies |
| mirror | 2 to 5 devices, a reference of 1 to 3 units and outputs of 1 to 4, 1 to 3 fingers (at most 40 sites), `rows` or `pattern`, 1 to 3 dummies |
| idac | 1 to 5 bits, 2 or 4 fingers (2 above three bits), 1 to 3 switch fingers a bit (doubled where no switch pattern exists), at most 16 cells or 24 switches a row, `rows` or `pattern` for both, 1 to 3 dummies |
| caparray | `binary` 2 to 5, or 2 to 4 whole weights of 1 to 3, 1 to 3 rows, one ring of dummy units (two around 6 units or fewer) |
| ring | a p-tap or n-tap ring around a box of 0.005 to 60 um on each side |

Where the generator finds no pattern for the drawn rows, the draw tries other row counts and then
more fingers (new weights for a capacitor array). One dict in four renames its supply with the
`supply` key, and one in ten sets `inside yes` or `centroid yes` where the primitive takes them. We
draw no `centroid no`, because the centroid check then fails by design, and `ring none` only where
the dict must be refused, because a cell without its own ring fails the ring check on its own.

The nets are drawn as wirings. A pair is wired plain, with its sources on the supply, one drain on
the supply, a shared gate, a shared drain, one device's drain on the other's gate (one way, or both
ways as a latch), a gate on its source, a gate on a rail that is not its supply, or with separate
sources. Its dict must be refused where a gate is on the supply (also with `ring none`), a drain is
on its own source, the two devices share no net or have the same gate and diffusion nets, or the
sources differ in a pattern of more than one row. A mirror is wired plain or with its gate on a rail
that is not its supply, and must be refused with its gate, source or an output on the supply (also
with `ring none`), an output on the gate, an output on another device's drain, or a device whose
gate is not the reference's. A capacitor array must be refused with its top plate or a bottom plate
on the supply, a bottom plate on the top plate, or two bottom plates on one net. The DAC's nets are
fixed. The summary names every dict that was refused though drawn to be accepted, or accepted though
drawn to be refused.

| stage | passed | failed |
|---|---|---|
| dict rules | the dict is refused in one line, kept in `build/fuzz/refused.txt` | (a refusal is a pass of the generator) |
| build | `tiles/build.tcl` prints "built NAME" and writes every view | an accepted dict that is not built, a survivor |
| make check | `checks/invariant.tcl` passes | it reports violations, a survivor |
| drc | every signoff drc item of the cell passes | an item fails, a survivor |
| lvs | every signoff lvs item passes, or `checks/wirecell.tcl` on a bare ring | an item or the stand-in fails, a survivor |

A survivor is a dict that the rules accept and that is then not built or fails a check, drc or lvs.
Each survivor is listed by name with its stage and the first line of its failure. signoff judges the
built cells in batches of 25 with `--only drc,lvs`, each cell with the port order of its schematic.
The run is a score, so survivors leave the exit status at 0. It exits 1 only where a step could not
run: a missing tool or kit, no signoff report, a report that is no JSON or has no drc or lvs items,
an item that signoff could not judge, a built cell without an item, or a check that ends without a
pass or a count of violations. `tests/fuzz.test` plants each of these with a stand-in signoff on
PATH (`tests/cases/fuzz/signoff`) or a planted fault, among them
`tests/faults/dict_no_dummy_rule.patch`, which serves that test alone.

`make fuzz SEED=7321 COUNT=200` at commit 96dc8ec took 6 min 34 s of wall time on our shared 8-core
machine and gave no survivor. The same draw at commit 96635fe, where the checks take each primitive
instance on its own and the DAC's inner nets are labelled, gave the same counts in 5 min 5 s.

| primitive | drawn | refused | built | make check passed, failed | drc passed, failed | lvs passed, failed | survivors |
|---|---|---|---|---|---|---|---|
| ccpair | 72 | 30 | 42 | 42, 0 | 42, 0 | 42, 0 | 0 |
| mirror | 52 | 19 | 33 | 33, 0 | 33, 0 | 33, 0 | 0 |
| idac | 22 | 0 | 22 | 22, 0 | 22, 0 | 22, 0 | 0 |
| caparray | 36 | 13 | 23 | 23, 0 | 23, 0 | 23, 0 | 0 |
| ring | 18 | 0 | 18 | 18, 0 | 18, 0 | 18, 0 | 0 |
| all | 200 | 62 | 138 | 138, 0 | 138, 0 | 138, 0 | 0 |

Every refusal was of a dict drawn to be refused. The first draw of the new fuzz, at commit 7bb5f9c,
left three survivors, all pairs with separate sources that shared no net. `fuzz7321_47` and
`fuzz7321_136` failed the centroid check ("no matched group to compare"), and `fuzz7321_142`, in two
rows, failed it and drc too (met1.2 at three places in the channel between its rows). In scratch
runs of `signoff run --only drc,lvs`, a pair with a shared gate and separate sources failed drc the
same way in two rows (`bad_ccp_rows_sources`) and passed in one row (`ccp_n_sources_row`). The dict
rules now refuse a pair whose devices share no net, whose devices have the same gate and diffusion
nets, and whose sources differ over more than one row. These dicts and the three survivors are tests
in `tests/dict.test`.

## Figures

The figures below come from `signoff run signoff/tiles.toml` (signoff 1.6c) on the layouts of
commit 8aecd08, unless a row names another run. `pair_offset` and `pair_balance` measure all three
pairs in one run per corner and temperature. The rows of the mirrors and the DAC come from the
same command at commit 19caf85, on the layouts of commit 2d495f2, and `mirror_ratio` measures both
mirrors in one run. The whole run of `.ci/run` on a fresh clone of commit eba0bd0 gave the same
worst figure for every row, each at the corner and temperature named in the table.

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
| cap_ratio, greatest magnitude of C_k / (2^k C_0) - 1 over bits 1 to 3, "rc" extraction (run on commit 3f4e362) | at most 0.25 % | `cap_b4` | 0.029 % | worst of tt, ss, ff (ff) | met |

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
| full scale, I(31) | 153.67 uA | 154.87 uA |
| offset, I(0) | 6.4e-6 LSB | 7.4e-6 LSB |
| LSB against the reference unit | -0.86 % (ss, 0 C) | -0.09 % (ff, 70 C) |
| spread of I(OUT) + I(OUTB) over the codes | 3.8e-5 LSB | 9.0e-5 LSB (ff, 70 C) |

The offset is the leakage of the off switches at 1.0 V. The LSB sits below the reference unit
mainly because most cells' drains stand below the reference's, by up to 0.17 V. We checked the size
of this effect on the kit's model alone with `design/review/finger_tt0.sp` (`make review` at commit
96e43d1). At tt and 0 C a finger diode-connected at 2.5 uA, half the reference unit, sits at a VGS
of 0.747 V, and a second finger on the same gate carries 0.50 % less with its drain at 0.65 V. At
the same corner and commit the LSB of `idac_lin` is 0.55 % below the unit (`signoff sim signoff/tiles.toml
idac_lin --corner tt --samples 0 --at temp=0`).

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

`cap_ratio` drives one bottom plate at a time with 1 V of ac at 1 MHz, holds every other port at
ac ground, and takes each bit's capacitance from the current into T's source, so that only the
coupling of that bit into T counts. `signoff run signoff/tiles.toml` on commit 3f4e362 gave these
capacitances, which are the kit's unit at each corner (the high and low MIM parameters at ss and
ff) plus the wiring to T.

| corner | C0 (fF) | C1 (fF) | C2 (fF) | C3 (fF) | err_pct |
|---|---|---|---|---|---|
| tt | 208.78 | 417.48 | 834.90 | 1670.21 | 0.026 % |
| ss | 236.80 | 473.51 | 946.97 | 1894.34 | 0.023 % |
| ff | 182.70 | 365.32 | 730.58 | 1461.56 | 0.029 % |

drc, lvs, pex and lef pass on every cell but `ring_box` in the whole run of commit eba0bd0. On
`ring_box`, drc, pex and lef pass, and signoff's lvs refuses the cell because its schematic holds no
device. A bare ring is wire only, so that item stays open as a tool row, and `checks/wirecell.tcl`
stands in for it. The stand-in checks Magic's flat extraction for no device and no subcell, the
ports of the intended netlist and no others, each on a net of its own, no net without a port but the
substrate, and the ring's body on the supply net (the substrate and every p-tap for a p-tap ring,
every n-tap and n-well for an n-tap ring). Ring closure is checked by `make check` (below).

### How the benches are written

We write each bench as a plain ngspice deck, which signoff runs with its own models, corners and
start file. Every deck sets `strict_errorhandling`, so that a failed analysis ends ngspice with exit
code 1. A missing vector in ngspice makes every comparison false and leaves the old value of a `let`
in place. Each check in a deck therefore names the good case in its `if` and quits with an error
line in its `else` branch, and no figure is printed after a failed check. The array decks of
`design/review/` follow the same rule.

## Second paths

`tests/crosscheck.test` runs in `make test` and compares two kinds of figure with a second path on
`ccp_n_abba` and `ccp_p_abba` at tt. `tests/caparray.test` does the same for `cap_b4`, and
`tests/idac_cells.test` for the DNL of `idac_n5`.

| figure | bench | second path |
|---|---|---|
| wiring capacitance of DA, DB, GA, GB of `ccp_n_abba` | 3.790, 3.796, 5.092, 5.066 fF (pair_balance on the extracted cell, less the same run with every extracted capacitor removed) | 3.783, 3.789, 5.090, 5.063 fF (sum of the extracted capacitors on the net) |
| gm of `ccp_p_abba` at 27 C | 83.3 uS | 103.3 uS by the square law from the bench's VSG and the kit's threshold of one finger |
| DNL of `idac_n5`, intended netlist, tt, 27 C, OUT and OUTB at 0.1 V | -0.03278 LSB, INL 0.03073 LSB, LSB 2.7339 uA (idac_lin with `--schematic`) | the same from a second simulation of the intended netlist, bit currents 2.8179, 5.4621, 10.9242, 21.8485 and 43.6970 uA |
| DNL of `idac_n5`, rc extraction, ss, 0 C, OUT and OUTB at 1.0 V | -0.002972 LSB, INL 0.002423 LSB, LSB 4.9572 uA (idac_lin) | -0.002976 LSB, INL 0.002415 LSB, LSB 4.9572 uA from the cell fingers' currents 4.9681, 9.9132, 19.8300, 39.6545 and 79.3083 uA in one op of the extraction |
| capacitance of B0 to B3 of `cap_b4` | 208.78, 417.48, 834.90, 1670.21 fF (cap_ratio) | 208.78, 417.48, 834.90, 1670.21 fF (units by hand from the kit's model, plus the extracted capacitors between T and the bit) |

The square law reads high in moderate inversion, so the test allows 30 % there. The capacitance
comparison must agree within 2 %.

`tests/idac_cells.test` finds the DAC's cell fingers in a netlist by their terminal nets. A cell
finger has its gate on G, one diffusion on S and the other on a cell net, which takes its bit from
the on switch (gate Bk) that meets it. No cell net is known by name, and the pieces of a net in an
rc extraction (NET__*) count as the net. The test runs one operating point with every bit on, wired
as in idac_lin, in ngspice with the kit's combined models and signoff's start file, hsa mode
included. Each bit's current is the sum of its cell fingers' drain currents. The step into a code
turns one bit on and the bits below it off, so each bit's DNL is its current less those of the bits
below it, over the LSB, less one. The INL follows from the sums of the bits of each code. Both paths
simulate the same netlist with the same models, so only this arithmetic is independent of the
bench.

We run the comparison at two points.

- resim-2.0 takes the intended netlist at tt and 27 C with OUT at 0.1 V, where every cell is in
  triode. Bit 0, whose switches are twice as wide for their current, keeps more of its drain voltage
  and carries 3 % more than half of bit 1, so the DNL is clearly non-zero. The DNL, its sign, the
  INL and the LSB must agree within 2 %.
- resim-3.0 takes the netlist that `signoff extract` writes, at ss and 0 C with OUT at the bench's
  own 1.0 V, against idac_lin run by `signoff sim` on its extraction. Every cell is saturated there
  and its current does not depend on the code, so one operating point gives every step. The signed
  DNL must agree within 10 %, which a factor of 2 or a swapped sign fails, and the LSB within 1 %.
  The two DNL figures differ by 0.14 %.
