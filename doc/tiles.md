# notch-tiles library: datasheet

The library tiles hand-drawn leaf cells on a fixed site grid. Every MOS leaf is one finger with its
source on the left, its drain on the right and its gate contact above the diffusion. Source, gate
and drain leave the leaf downwards on met1 columns 0.45 um apart. Under each row of leaves the
library draws one horizontal met2 track for every net that the row uses, and drops a via1 from each
column onto its own net's track. Nets that more than one row uses are joined by vertical met3 spines
at the right of the rows. The lowest track of each net runs out across the ring to the cell's left
edge, where it is labelled as the port. The guard ring is built from 1.0 um side pieces and corner
pieces around the content, with 0.4 um of clearance, and is tied to its supply by a via1 where the
supply track crosses the ring's left side.

## Leaf cells

| leaf | device | unit | site pitch x height (um) |
|---|---|---|---|
| `nlvt_u` | sky130_fd_pr__nfet_01v8_lvt, one finger | W 1.0, L 0.5 um | 1.50 x 2.00 |
| `plvt_u` | sky130_fd_pr__pfet_01v8_lvt, one finger, in n-well | W 2.0, L 0.5 um | 1.50 x 3.00 |
| `ring_p_side`, `ring_p_corner` | p-tap band with li and met1, to VSS | 0.41 um wide | 1.00 and 0.41 long |
| `ring_n_side`, `ring_n_corner` | n-tap band in n-well, with li and met1, to VDD | 0.41 um wide | 1.00 and 0.41 long |

The leaves pass Magic's full DRC on their own, except the latch-up and well-tap rules, which need
the ring of the tiled cell. Box, pitch and pin boxes are Magic property lines of each leaf.

## ccpair: common-centroid pair

Devices A and B are placed in the dict's pattern (rows bottom to top), with the dict's dummy count
at both ends of every row. Dummies have gate, source and drain on the ring's supply. The intended
netlist holds one instance a finger, dummies included.

| port | function |
|---|---|
| `DA`, `DB` | drains of A and B |
| `GA`, `GB` | gates of A and B |
| `S` | common source |
| `VSS` (nfet) or `VDD` (pfet) | ring, bodies and dummies |

| cell | device | pattern | fingers a side | dummies | ring | size (um) | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|
| `ccp_n_abba` | nlvt_u | ABBA | 2 | 1 a row end | p-tap | 10.82 x 6.82 | 78.3 | 14.5 |
| `ccp_n_abba2` | nlvt_u | ABBA over BAAB | 4 | 1 a row end | p-tap | 15.82 x 12.82 | 210.0 | 34.6 |
| `ccp_p_abba` | plvt_u | ABBA | 2 | 1 a row end | n-tap | 11.18 x 8.18 | 91.5 | 30.4 |

The size is the LEF size (the ring's outer edge). The area is signoff's figure, which also counts
the tap implant 0.125 um beyond the ring: for `ccp_n_abba`, 11.07 um x 7.07 um gives the 78.3 um2
that signoff reports.

## ring: guard ring around a box

| port | function |
|---|---|
| `VSS` (p-tap) or `VDD` (n-tap) | the ring, tied by a via1 to a labelled met2 stub at the left side |

`ring_box` is a p-tap ring around an empty 20 x 12 um hole. Its size is 20.82 x 12.82 um and its
area 275.4 um2.

## Figures

The figures below come from `signoff run signoff/tiles.toml` (signoff 1.6c) on the layouts of
commit a19a601, and the mismatch spread from `signoff sim signoff/tiles.toml pair_offset
--samples 30` on the same layouts.

| row | limit | figure | where | status |
|---|---|---|---|---|
| pair_offset, systematic input offset of `ccp_n_abba`, "rc" extraction | at most 100 uV | 3.70 uV | worst of tt, ss, ff at 0 and 70 C (ss, 70 C) | met |
| pair_sigma, offset spread, 30 samples (stretch) | none | 4.69 mV | tt | measured |

drc, lvs, pex and lef pass on `ccp_n_abba`, `ccp_n_abba2` and `ccp_p_abba`. On `ring_box`, drc,
pex and lef pass, and signoff's lvs refuses the cell because its schematic holds no device. A bare
ring is wire only, so that item stays open as a tool row, and `checks/wirecell.tcl` stands in for it
(one extracted net, the port VSS, and no device).

The offset spread is the kit's mismatch. With the nfet_01v8_lvt matching constant of 5.456 mV um,
one finger of 1.0 x 0.5 um has a threshold sigma of 7.7 mV, two fingers a side give 5.5 mV, and the
difference of the two sides 7.7 mV. The 30 samples gave a signed sigma of 8.5 mV, inside the
6.1 to 10.4 mV that 30 samples allow at 95 %. The row judges the magnitude of the offset, whose
sigma is about 0.60 of the signed one, so it reads 4.69 mV. A pair that must match to 1 mV needs
about 60 times the gate area of this one.
