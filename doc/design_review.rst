Design review record
====================

This document holds the project's record of review findings on the notch-tiles transconductor.
Each finding gives the failing case, the rule that the part must keep, and the issue, bench or test
that covers it. The findings of the first review, with their fixes and covering tests, are in
"Design review of the plan".

Findings of the plan's review
-----------------------------

"Design review of the plan" gives 55 findings, and this table holds the first 38. Findings 1 to 9
are in its section "Circuit", 10 to 15 in "Benches and flow", 16 in "Budgets", 17 in "After the
review: a study of finding 6", 18 to 23 in "Second review of the plan, with the foundation's runs",
24 to 28 in "Review of the folded plan", 29 in "After the review: a study of findings 21 and 25",
30 to 33 in "After the library landed: block assembly and a reading of the checks" and 34 to 38 in
"Review of the block's layout plan". The table gives each finding's failing case, its severity, the
fix that the plan now carries and what covers it today. Finding 9 names a part that the review did
not look at, so it has no failing case and no severity.

Most findings wait for the transconductor. Issue 11 builds the folded core (``sizing.tcl``, the
gm_core schematic, gm_thd, gm_integ, gm_op and gm_prog with their self-tests), issue 19 the tuning
cell (gds servo, chopped master, trim and program DACs, bias distribution, gm_supply and gm_loops)
and issue 20 gm_trim, gm_cm, gm_start, gm_pair and the trim calibration. Issues 19 and 20 replace
the earlier issues 12 and 13. The block's layout has no issue filed yet. Where a later finding
changed the fix of an earlier one, the earlier row says so. Findings 39 to 55 concern the tuning
cell and the core's sizes, and they join this table with the issues that build those parts.

.. list-table::
   :header-rows: 1
   :widths: 6 28 5 31 30

   * - Finding
     - Failing case
     - Sev.
     - Fix or reason for none
     - Covered by
   * - 1
     - At P = 0 the output-side steering device carries about 2 uA and sees only the dump
       device's 1/gm at its source, so it does not act as a cascode. Rout was 1.1 to 2.0 MOhm
       against the 4 MOhm needed, a lead of 2.2 to 3.8 degrees.
     - S
     - An nfet lvt cascode sits between each output-side steering drain and OUTP or OUTM. A
       longer steering device was not taken, because it moves the steering-node pole down and
       breaks P = 15.
     - Not covered yet: issue 11 (gm_integ at P = 0 and 15 on the schematic), and after
       extraction the block's layout (no issue filed yet).
   * - 2
     - Each output carries a(P) I_B, from 2 uA at P = 0 to 18 uA at P = 15. A CMFB pair that
       supplies the whole 9:1 span is unbalanced enough to lose about 77 mV of output common mode.
     - S
     - The PMOS loads are biased by feed-forward from a replica steering pair on VTP and VTM fed
       by a copy of I_B, and the CMFB only trims.
     - Not covered yet: issue 19 (bias) and issue 20 (gm_cm at P = 0, 7 and 15).
   * - 3
     - The stage formula G = gds / (1 + 2 gds / gm) leaves out body effect and read 10 to 15 %
       above ac, while G = 1 / (2 / gm + (1 + gmb / gm) / gds) agreed within 1.7 %.
     - S
     - ``sizing.tcl`` and the operating-point check use the form with body effect.
     - Not covered yet: issue 11 (``sizing.tcl``, gm_op, row gm_vs_op).
   * - 4
     - The input device's Vgs at 20 uA is 0.475 to 0.575 V rather than 0.45 V. With VCM at
       0.70 V and the input 100 mV low, the tail keeps 25 to 80 mV at ss 0 C and loses 15 to
       40 % of its current.
     - S
     - The review moved VCM to 0.75 to 0.85 V. Case 4 of the second review then showed that no
       VCM closes the stack, and the folded output branch of finding 18 replaced this fix.
     - The decks ``design/review/stack_*.sp``, run by ``make review`` (case 4 of "Second review
       of the plan (issue 8)" below). Not covered yet for the folded core: issue 11 (headroom
       table of ``sizing.tcl``, rows ocm).
   * - 5
     - The steering node's conductance is about I_B / (n UT), near 0.5 mS at any width, so its
       pole sits near 11 x f_u instead of 30 x. Steering devices of 200/0.5 um lag 5.2 degrees
       at 10 MHz.
     - S
     - Short steering devices (L 0.15 um) in moderate inversion, and a phase budget of lag less
       lead at both extreme codes with extracted capacitance.
     - Not covered yet: issue 11 (phase budget, gm_integ).
   * - 6
     - The steering offset between master and core moves the split by 2.4 % per mV at a = 0.1.
       With the quarter-area master's 1.2 mV of sigma, gm at P = 0 has a sigma of about 2.5 %
       after the trim at P = 15, and ten samples all pass only about 7 % of the time.
     - S
     - Coarse programming switches whole gm tiles with the same code in master and core, and
       one shared analog split near a = 0.85 does only the fine part. The master's steering
       devices have the core's area and sit interleaved with them.
     - Not covered yet: issues 19 and 20 (gm_trim_mc).
   * - 7
     - With IREF 15 % low the trim must add 17.6 %, and its range ended at +18.75 %, which left
       1.1 % of margin.
     - M
     - The trim gain is 1 + (T - 14) x 1.25 %, from -17.5 % to +21.25 %.
     - Not covered yet: issue 20 (gm_trim at iref_tol -0.15 and +0.15).
   * - 8
     - The signal-current rule used the output current. The pair carries 6.3 uA / a, so I_B is
       at least 22 uA, and the supply budget still closes.
     - M
     - The rule takes the pair's current.
     - Not covered yet: issue 19 (gm_supply, row idd).
   * - 9
     - None. The plan showed no topology detail from which a latch state could be found, so
       start-up and loop stability were not reviewed.
     - None
     - A power-up bench gm_start and loop-gain probes of the master loop and the gds servo in
       gm_loops were added, each with a binding row.
     - Not covered yet: issue 19 (gm_loops) and issue 20 (gm_start).
   * - 10
     - gm_cm and gm_integ leave the differential output free. With 2 pF per output, an offset
       near 4 mV times a DC gain of 60 drives one output to a rail in a third of the samples, and
       the CMFB gain collapses.
     - S
     - A DC servo of the differential mode, in the benches only, drives the input difference
       through a low-pass at f_u / 1000 or below and adds under 0.06 degrees at f_u. Its
       correction is printed as the offset.
     - Not covered yet: issue 11 (gm_integ) and issue 20 (gm_cm).
   * - 11
     - Devices are renumbered in the extracted netlist, so the operating-point gm check worked
       only on the schematic. One ngspice error in it would also void range in the same deck.
     - S
     - A separate command bench gm_op finds the fingers of each device in the extracted netlist
       by their terminal nets, sums their small-signal parameters and prints dev_pct.
     - Not covered yet: issue 11 (gm_op and a test of its finger finder).
   * - 12
     - The dict validation rejects AABB, so the planted fault abba_to_aabb stopped make before
       the centroid check ran, and a crash is not a catch. ring_gap had the same flaw.
     - S
     - Both patches change the library after validation. abba_to_aabb makes the placement code
       draw a validated ABBA as AABB, ring_gap makes the ring code leave a piece out, and each
       entry runs ``make check`` and names the message it expects.
     - The planted faults abba_to_aabb and ring_gap in ``signoff/tiles.toml``, with their
       patches in ``tests/faults/``. ``signoff run signoff/tiles.toml`` printed "faults 4 of 4
       items passed". ``tests/checks.test`` checks-hand-aabb, where the patched ccp_n_abba reads
       3.0000 um against the hand figure of 2 x 1.5 um.
   * - 13
     - A pair's end terminal is a signal net, so its dummy cannot share that diffusion, and a row
       taken as one diffusion strip then starts with an active gate. The dummy check failed
       correct pairs.
     - S
     - A row is the gates of one placement row sorted by x. A dummy has both diffusions on one
       net or its gate on its body, and each row needs one at both ends.
     - ``tests/checks.test`` checks-dummies-signal-ends (ccp_n_abba, whose row ends are signal
       nets, passes) and checks-dummies-end (a row without its end dummy fails).
       ``tests/layout.test`` layout-check-mirror_nets_p (sources on the rail VDD, passes).
   * - 14
     - With bit 0 or 1 of the trim DAC stuck, the trim search still found a code within 1.25 %,
       so trim_bit_short escaped. A bench source shorted to a rail crashed on a singular matrix.
     - M
     - The patch ties a switch gate of bit 4 to its on-level rail inside the DAC. That moves gm
       by 20 %, beyond the trim range, and the patch's notes give the arithmetic.
     - Not covered yet: issue 19 (trim DAC), and for the lvs entry the block's layout (no issue
       filed yet).
   * - 15
     - The rule that every device lies inside the hole rejected the block wherever PMOS and NMOS
       have rings of their own.
     - M
     - Every device lies inside the hole of exactly one ring of the matching type, a p-tap ring
       around an nfet and an n-tap ring around a pfet.
     - The rule is in ``checks/invariant.tcl``, with ``tests/checks.test`` checks-ring-wrong-type
       and checks-ring-outside. Not covered yet: ``make check`` on gm_top, with the block's
       layout (no issue filed yet).
   * - 16
     - CI simulation came to about 150 core-minutes against 60. It held 240 ngspice runs on a
       block of about 1,600 MOS, each loading in 6 s plus 12.5 ms per MOS.
     - S
     - Leaves of W 4 to 5 um for the wide devices, the trim code found by bisection, THD records
       of at most 2,048 points and "c" parasitics for the block. Each issue that adds a bench
       records its runs and their time at tt.
     - ``doc/ci-time.md`` and the ``.ci/run`` time of each landing, 2 min 50 s on two cores
       with the layout checks of issue 3.
   * - 17
     - A schematic Monte Carlo at tt showed that a plain DC master's own offset dominates at
       P = 0. After the trim at P = 15, sigma was 6.4 to 7.6 % for all three coarse schemes.
     - S
     - The plan takes switched tiles with one shared split and a chopped master as its
       reference (sigma 0.88 % and worst -1.9 % at P = 0), and requires a master that cancels
       its own offset.
     - Not covered yet: issues 19 and 20 (gm_trim_mc).
   * - 18
     - Input and output common mode are both VCM, so the NMOS stack has Vgs - 0.15 V at any VCM.
       It was 28 to 36 mV short at ff 70 C for VCM 0.75 to 0.85 V, and the tail was short at
       ss 0 C.
     - S
     - The output branch is folded, with an nfet steering pair at the input drain, a pfet fold
       source and cascode, and a cascoded nfet sink. The study kept every device 50 mV above
       vdsat for VCM 0.84 to 0.94 V at the three corners, for 13 to 16 uA more.
     - Not covered yet: issue 11 (headroom table) and issue 19 (gm_supply).
   * - 19
     - The trim corrected I_SET alone. With IREF 15 % high at ff 70 C the block drew about
       161 uA, and with IREF 15 % low the master needed a split of 1.0.
     - S
     - Every bias current is taken from the trim DAC's output.
     - Not covered yet: issue 19 (gm_supply with IREF 15 % low, nominal and 15 % high).
   * - 20
     - With the clock frozen, an operating point sees the master's whole offset (-4.77 % with
       5 mV). A chopper that swaps VREF but not the outputs reads the same in an op, while in a
       transient it runs to a rail.
     - S
     - The master swaps its outputs in step with VREF. gm_trim settles the clocked loop in a
       transient and averages whole chop periods, and it takes the trim code from one settle
       and confirms it with its neighbours to stay near six settles a run.
     - Not covered yet: issue 20 (gm_trim, and its self-test with unswapped outputs, which must
       fail).
   * - 21
     - The folded study measured 0.77 % differential THD at I_B 22 uA and 0.49 % at 30 uA at tt,
       against a row of 0.4 %. The plan had estimated 0.1 to 0.26 %.
     - S
     - The hand analysis splits THD by mechanism and sizes for 0.2 % on the schematic. Where
       I_B cannot rise within 150 uA, the input tile changes.
     - Not covered yet: issue 11 (gm_thd at every corner).
   * - 22
     - A signed error held by a maximum passes a low gm, since 5 % low reads -5 against a
       maximum of 3. The faults master_mr_wide and cmfb_open escape when their error is
       negative.
     - S
     - Every error held by a maximum is the greatest magnitude over the run.
     - Not covered yet: issue 11 (self-tests with a known negative error, and with two unequal
       errors in both orders) and issue 20.
   * - 23
     - With program bits 0 and 1 exchanged, codes 0, 7 and 15 do not change while P = 1 reads
       +33 % and P = 2 -25 %, so every row passes.
     - M
     - gm_prog compares each code with (P + 2) / 17 of its value at P = 15 and prints the
       greatest magnitude.
     - Not covered yet: issue 11 (gm_prog, and a self-test with bits 0 and 1 exchanged).
   * - 24
     - Chopping leaves the gain spread of the master's P + 2 selected tiles. At a quarter of the
       core's gate area, that spread and a small steering pair's offset come to about 4.6 % at
       3 sigma at P = 0.
     - S
     - The master keeps the core's gate area at a quarter of its current (half W, twice L, MR
       at four times L), and the chopped Monte Carlo is rerun at that scale. Finding 48 later
       replaced that master by one drawn from the core's own units, because the scaled one
       drifts by up to 1.4 to 1.8 %.
     - Not covered yet: issue 19 (``sizing.tcl``, chopped Monte Carlo at that scale) and
       issue 20 (gm_trim_mc at P = 0).
   * - 25
     - THD falls about as I_B^-1.46, so 0.4 % needs about 35 uA a side and 0.2 % about 55 uA.
       The servo row was understated, as a quarter-scale stage draws 11 to 15 uA rather than 6,
       and a flipped-voltage-follower tile left at most 11 mV of common-mode window at ss 0 C
       and ff 70 C.
     - S
     - The servo is one input tile of 3 to 4 uA. The hand analysis chooses the linearisation
       with the headroom table and the phase row as constraints.
     - Not covered yet: issue 11.
   * - 26
     - The netlist is about 900 MOS, not 400. A run loads in 17 s, about 140 runs cost
       40 core-minutes before any analysis, and gm_trim as a transient adds about 25 more.
     - S
     - The hand analysis counts the MOS and the budget bench by bench, and the trim DAC's fixed
       part is one leg of wide fingers. Only gm_trim, gm_start and gm_thd run the clocked master
       in a transient. Finding 35 later drew the fixed part from the DAC's own unit leaf, and
       finding 36 starts gm_thd from an operating point with the clock held.
     - Not covered yet: issue 11 (``sizing.tcl``), with its runs recorded in
       ``doc/ci-time.md``.
   * - 27
     - Swapping the outputs loses about 2 tau at each chop edge, a gm error of 4 tau f_c. With
       tau about 2.5 ns at P = 0, 0.5 % remains at 570 kHz and 2.3 % at 2.5 MHz after the trim
       at P = 15.
     - M
     - The error amplifier is blanked after each edge or integrates over whole periods, and f_c
       keeps the residue under 0.3 % at P = 0. Finding 52 later found 7 to 8 % of residue in the
       master's base tile and requires a blanking of at least 100 ns, with no whole-period
       option.
     - Not covered yet: issue 19.
   * - 28
     - With its crossover at f_c / 10 at P = 15, the master loop crosses near 13 kHz at P = 0
       and settles to 1 % in about 56 us, against 30 us in the start-up row.
     - M
     - The error amplifier's gain scales with 17 / (P + 2), and gm_start runs at P = 0 and 15.
     - Not covered yet: issue 19 (gm_loops) and issue 20 (gm_start at P = 0).
   * - 29
     - Making one part linear at a time at tt and 30 uA left 0.135 % with the fold linear and
       0.42 to 0.49 % with any other part linear, from 0.484 % all real. The fold cascode's
       current swings by +-63 % of I_F, and the fold source's output conductance turns that into
       lost current.
     - S
     - I_B of 30 uA, a longer fold source and a wider fold cascode give 0.30 to 0.31 % over tt,
       ss 0 C and ff 70 C with 95 mV of slack. A gain-boosted fold cascode aims at 0.2 %, and an
       ideal booster gave 0.15 to 0.17 %.
     - Not covered yet: issue 11 (THD split, gm_thd at every corner).
   * - 30
     - The kit's tech file has no irouter style for Magic's maze router, and a minimal style of
       our own found no route and crashed Magic. Hand-typed route points shorted two ports in
       the study's compacted variant.
     - M
     - Block wires are route lists generated from the net list and a track assignment, with a
       spacing check before anything is painted.
     - Not covered yet: signoff's lvs and drc of each block cell, with the block's layout (no
       issue filed yet).
   * - 31
     - Two inside pairs at one height in one ring, one inner dummy deleted, passed the dummy
       check, because rows were keyed by ring and y span only.
     - S
     - Rows are taken per primitive instance and split at any gap wider than an empty site.
     - Item 1 of "Review of the library (issue 18)" below, with its tests in
       ``tests/checks.test``. Not covered yet: ``make check`` on the block.
   * - 32
     - A pair and its tail mirror of one model and size share the tail node, and the centroid
       check failed the study's cell on "DA and S lie 14.8 um apart".
     - S
     - Groups are taken within the innermost primitive instance (finding 34 corrects the first
       fix, which took the top cell's instances).
     - Item 2 of "Review of the library (issue 18)" below, with its tests in
       ``tests/checks.test``. Not covered yet: ``make check`` on gm_core with a planted fault.
   * - 33
     - With ``ring none`` an array leaves its spur lane empty, so the DAC's middle rows of a
       tall array in a shared ring lie more than 15 um from a tap.
     - M
     - The block draws spurs or tap rows tied to its own ring.
     - Not covered yet: signoff's drc (LU.2) of gm_tune, with the block's layout (no issue filed
       yet).
   * - 34
     - Inside gm_top a scope of the top cell's instances puts the 17 tiles of gm_core into one
       scope. The M1 fingers of two tiles share leaf and gate INP on sources of their own, so
       they form 136 matched pairs a tile pitch apart.
     - S
     - The build records the box of every primitive instance at any depth (a 235/4 boundary
       from each cell's fixed box), and a gate belongs to the innermost box that holds it.
     - ``tests/checks.test`` checks-scope-twice and checks-scope-twice-moved (a composite placed
       twice, two levels deep). Not covered yet: ``make check`` on gm_top.
   * - 35
     - A fixed leg of 4.0/0.5 fingers held at the VGS of a 1.0/4.0 unit diode drifts against its
       ratio at 27 C by -4.7 % at 0 C and +6.2 % at 70 C at 1 uA a unit, which moves trimmed gm
       by +5.1 % at 70 C.
     - S
     - The trim DAC's fixed part is drawn from the DAC's own unit leaf, about 130 MOS more, and
       the tuning cell's budget runs the same drift between master and core tiles.
     - Not covered yet: issue 19 (gm_tune) and issue 20 (gm_trim at 0 and 70 C).
   * - 36
     - A 2,048-point THD record of a 900 MOS block costs at least 66 s a run, and the locked
       thd and thd_mc rows on schematic and extraction make 24 to 35 core-minutes on top of
       finding 26's 65.
     - S
     - gm_thd starts gm_top from an operating point with the clock held and records 8 periods of
       64 points. The hand analysis counts every transient's points and runs against the
       60 core-minutes.
     - Not covered yet: issue 11 (``sizing.tcl``, gm_thd) and ``doc/ci-time.md`` per landing.
   * - 37
     - A tap row joined to the ring at both ends gives the ring two holes, and one tied through
       metal alone has no hole, so both fail the ring check.
     - M
     - Spurs only, from one side of the ring into lanes that the placer reserves, each ending
       short of the far side.
     - The arrays' spurs in ``tiles/ring.tcl``, with ``make check`` passing ``idac_n5`` and the
       planted fault ``idac_spur_loose`` caught. Not covered yet: ``make check`` and signoff's
       drc of the block.
   * - 38
     - Two antiparallel MR halves with one gate fall into one group once the check sorts
       diffusion nets, and the check finds no matched group.
     - M
     - MR is a ``ccpair`` of two series halves through a middle node, each of twice MR's W/L,
       and gm_op sums the halves.
     - Not covered yet: issue 11 (``sizes.tcl``, the gm_core schematic, gm_op) and ``make check``
       on gm_core.

Second review of the plan (issue 8)
-----------------------------------

Five cases were raised against the plan "notch-tiles architecture" before the transconductor was
built. No schematic, sizing or bench of the transconductor exists yet, so cases 1, 2, 3 and 5 were
worked by arithmetic from the plan, the specification "notch-tiles: specification", the locked
limits "Specification of the tunable transconductor: corners and rows" and the study "Coarse
programming of the tunable transconductor". Two short ngspice decks were run. Case 4 used the
kit's sky130A models on single devices of the stack, and case 1 used a behavioural loop with no
kit devices. Every case below held for the plan, case 4 in part, and each is carried as a pending
row until the part that keeps its rule is built. Severity is S (serious) or M (moderate).

.. list-table::
   :header-rows: 1
   :widths: 5 23 5 25 27 15

   * - Case
     - Failing case
     - Sev.
     - Held for the plan
     - Rule the part must keep
     - Covered by
   * - 1
     - The gm benches take gm from an op or ac, where the chopper clock stands still. The master
       then keeps its full offset, and a chopper that swaps VREF but not the master's outputs
       (whose loop input averages to the offset alone) reads the same as a correct one.
     - S
     - Held. In the behavioural loop with a 5 mV master offset and VREF of 100 mV, the op reads
       -4.77 % for both choppers. Averaged over whole chop periods of a transient, the correct
       chopper reads +0.11 % and the VREF-only chopper runs its control to the rail (+123 %).
       An op bench therefore sees the study's DC-master sigma of 7.6 % at P = 0, and 69 % of
       mismatch samples (two in three) lie outside 3 %.
     - The master has a clock port and swaps its output currents in step with VREF, so that the
       loop settles on half the difference of the two phases. gm_trim settles the clocked loop
       in a transient and takes gm as the mean over whole chop periods. No gm accuracy figure is
       taken from an op of the chopped master. The run count and time of gm_trim at tt are
       recorded against the 60 core-minute simulation budget.
     - Not covered yet: issue 19 (master schematic), issue 20 (gm_trim).
   * - 2
     - Program bits exchanged among bits 0 to 2 pass every row, because gm is checked only at
       P = 0, 7 and 15 (0000, 0111, 1111) and gm_prog prints only the greatest over the least.
     - M
     - Held. With bits 0 and 1 exchanged, P = 0, 7 and 15 and the 8.5:1 range are unchanged,
       while eight codes move by -25 % (P = 2) to +33 % (P = 1), the least of them by 6.2 %.
     - gm_prog compares gm at each of the 16 program codes with (P + 2) / 17 of its value at
       P = 15, prints the greatest magnitude of that error and fails when it exceeds 3 %. A
       self-test with bits 0 and 1 exchanged must fail.
     - Not covered yet: issue 11 (gm_prog).
   * - 3
     - The trim corrects only I_SET. Tails, the gds-servo reference and the bias can follow the
       untrimmed IREF, which the trim is meant to absorb up to 15 % off.
     - S
     - Held. With IREF 15 % high at ff 70 C and P = 15 the block draws 140 uA x 1.15 = 161 uA
       against 150 uA. With IREF 15 % low, G falls 15 % and the master must raise its split
       from 0.85 to 0.85 / 0.85 = 1.0, which leaves no range.
     - Every bias current of the block (tails, gds-servo reference, CMFB, error amplifiers, load
       feed-forward and master) is taken from the trim DAC output, ahead of the program DAC.
       gm_supply runs at P = 15 after trimming with IREF 15 % low, nominal and 15 % high, and
       each stays at most 150 uA.
     - Not covered yet: issue 19 (bias distribution, gm_supply).
   * - 4
     - Input and output common mode are both VCM, so the NMOS stack between the input device's
       source and the output has Vgs - 0.15 V at input common mode +100 mV and output -50 mV,
       whatever VCM is chosen.
     - S
     - Held in part. At ff 70 C the stack is 28 to 36 mV short at every VCM from 0.75 to
       0.85 V, and VCM moves the slack by only 9 mV. The issue's tt figures are wrong: Vgs is
       0.58 to 0.60 V, not 0.48 V, and tt keeps 38 to 46 mV. The tail side adds a second limit
       (see below).
     - The input device, tile switch, steering device and cascode each keep 50 mV above vdsat at
       P = 15 with the input 100 mV high and the output 50 mV low, and the tail does the same
       with the input 100 mV low, at ss 0 C and ff 70 C. The stack is closed by topology or
       sizing (a folded output branch, a device fewer in the stack, or a cascode of lower
       vdsat), never by the choice of VCM. A fold is costed in supply current and phase.
     - Not covered yet: issue 11 (gm sizing and schematic). Study decks ``stack_*.sp``.
   * - 5
     - err_pct and ocm_err_mv are held only by a maximum. If they are signed, a gm that is low
       or an output common mode that is low passes.
     - S
     - Held. gm 5 % low gives err_pct = -5, which passes a maximum of 3. An output common mode
       20 mV low passes a maximum of 10 mV in the same way. The planted faults master_mr_wide
       and cmfb_open escape when their error is negative.
     - Every error figure held by a maximum only is a magnitude. err_pct is the greatest
       absolute error over all codes and temperatures of the run, ocm_err_mv the greatest over
       all input common modes and codes, and settle_err_pct the greatest over its nets.
       Self-tests with a known negative error (gm 3.5 % low, output common mode 12 mV low) must
       fail, and errors of opposite sign and unequal size give the same figure in both orders.
     - Not covered yet: issue 20 (gm_trim, gm_cm, gm_start).

Case 1, behavioural chopped master
----------------------------------

The deck ``design/review/chop_master.sp`` holds three copies of a master loop. Each has an
integrating error amplifier and a gain proportional to its control voltage, clamped at 1.4 V. The
op is the transient's starting point with the clock at its first phase, and the transient runs
200 us with a 1 MHz clock and takes the mean over the last 40 whole periods.

.. list-table::
   :header-rows: 1

   * - Loop
     - gm error from the op
     - gm error over whole periods
   * - VREF and outputs swapped, 5 mV offset
     - -4.77 %
     - +0.11 %
   * - VREF swapped, outputs not, 5 mV offset
     - -4.77 %
     - +123 % (at the rail)
   * - VREF swapped, outputs not, no offset
     - -0.01 %
     - +123 % (at the rail)

The +0.11 % left by the correct chopper comes from the 1 ns clock edges, during which the swapped
current passes through zero.

The transient costs simulation time. At the plan's figure of 18 us per MOS and time point, one
settle of gm_top (about 400 MOS) over 1,000 to 2,000 points takes 7 to 14 s. gm_trim needs 12
settles a run (six for the trim search, six for P = 0, 7 and 15 at 0 and 70 C), and its two rows
take 19 runs (nine corner and IREF runs, ten mismatch samples). That is 27 to 55 core-minutes of
the 60 that both sign-off runs may use together, so the bench must cut the number of settles.

Case 4, NMOS stack headroom
---------------------------

The decks ``design/review/stack_tt.sp`` (tt, 27 C), ``stack_ss0.sp`` (ss, 0 C) and
``stack_ff70.sp`` (ff, 70 C) share the circuit ``stack_headroom.cir``. It holds one side of
gm_core at P = 15 with the sizes of scheme (c) of the study: 17 input fingers of 1.9/0.5 with a
tail current of 24 uA, 17 tile switches of 0.42/0.15 with their gates at 1.4 V, a steering device
of 4 x 5/0.15 and a cascode of 2 x 4/0.5, both at 0.85 x 24 uA, and a tail of 17 x 2.8/4. All are
nfet_01v8_lvt, one instance per finger, body at ground. Each device is set 50 mV above the vdsat
that the op reports, and the stack is built upwards from the input device's source. Room is the
output voltage (VCM - 50 mV) less that source with the input at VCM + 100 mV. The need is the sum
of the four devices' drops. The tail's room is the input device's source with the input at
VCM - 100 mV.

.. list-table:: Stack above the input source (mV)
   :header-rows: 1

   * - Corner
     - VCM (V)
     - Input Vgs
     - Room
     - Need
     - Slack
   * - tt 27 C
     - 0.75 / 0.80 / 0.85
     - 584 / 591 / 597
     - 434 / 441 / 447
     - 397 / 399 / 402
     - +38 / +42 / +46
   * - ss 0 C
     - 0.75 / 0.80 / 0.85
     - 623 / 630 / 636
     - 473 / 480 / 486
     - 382 / 384 / 388
     - +92 / +96 / +98
   * - ff 70 C
     - 0.75 / 0.80 / 0.85
     - 538 / 545 / 551
     - 388 / 395 / 401
     - 425 / 426 / 429
     - -36 / -32 / -28

The need is made up of the input device's vdsat (68 to 82 mV), the switch drop (7 to 15 mV), the
steering device's vdsat (56 to 67 mV), the cascode's vdsat (97 to 117 mV) and three margins of
50 mV. At 50 mV above vdsat the input device and the cascode have 3.3 and 3.7 to 3.9 times the gds
they have 0.25 V higher, and the steering device 1.9 times. The +-50 mV input peak of the THD row
is not in this count and raises the input source by up to about 40 mV more.

.. list-table:: Tail below the input source (mV)
   :header-rows: 1

   * - Corner
     - VCM (V)
     - Room
     - Tail vdsat
     - Slack
   * - tt 27 C
     - 0.75 / 0.80 / 0.85
     - 101 / 144 / 187
     - 123
     - -72 / -29 / +14
   * - ss 0 C
     - 0.75 / 0.80 / 0.85
     - 63 / 105 / 148
     - 114
     - -102 / -59 / -16
   * - ff 70 C
     - 0.75 / 0.80 / 0.85
     - 146 / 189 / 232
     - 137
     - -41 / +2 / +45

The stack wants the greatest input Vgs and the tail wants the least, and VCM helps only the tail.
With the study's tail the tail side fails at ss 0 C at every VCM. A tail of lower vdsat fits there
only near VCM = 0.85 V (148 mV of room), while the stack above still fails at ff 70 C. The input
Vgs is also about 0.1 V above the 0.48 V that the plan's headroom row gives for tt.

Not run: P = 0, mismatch, the input signal swing, an nvt cascode, a folded branch and a resized
tail.

Review of the foundation (issue 10)
-----------------------------------

The foundation was tried as a new user would, on a scratch copy, with dicts and broken inputs of
our own, and its checks were run on broken copies. Nine cases did not hold. Each is fixed at its
cause and kept as a test or a bench row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - Item
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A build that fails still passes. Magic exits 0 after a script error, so an off-grid L in
       ``leaf/draw/nlvt_u.tcl``, a met1 width fault in ``leaf/draw/ring.tcl`` (which also deleted
       the leaves) and an error in ``tiles/netlist.tcl`` all gave make exit 0.
     - Each draw script runs through ``leaf_draw``, which exits 1 on any error. A leaf is drawn
       and checked under ``build/leaf`` and moves into ``leaf/`` only when it is saved and clean.
       ``tiles/build.tcl`` runs every step under a catch, names the library file and line of an
       unexpected error, and requires every view before any is moved. Make requires the end line
       of each step (``leaf NAME``, ``built CELL``) and prints the failure line. The leaf DRC now
       covers all paint and 1 um around it, not the fixed box alone. That found the n-tap ring
       pieces' n-well 0.77 um wide against the 0.84 um of nwell.1, and the pieces now carry
       0.215 um of well around the tap.
     - ``tests/make.test``: the three breakages, an unclosed brace, a script that quits early, a
       LEF writer that writes nothing, each failing with a line that names the cause and keeping
       the committed leaves.
   * - 2
     - The ring's stand-in for lvs passed a ring_box with a floating labelled ``OUT`` wire and
       said "one net", and refused a correct n-tap ring.
     - ``checks/wirecell.tcl`` compares the extracted ports with the ``.subckt`` line of the
       intended netlist, requires each port on a net of its own and no net without a port but the
       substrate, and finds the ring's body on the supply net, the p-taps and substrate for a
       p-tap ring and the n-taps and n-well for an n-tap ring. It learns the tap type from the
       extraction's resistance classes. Its messages name only these checks.
     - ``tests/wirecell.test``, with Magic runs on edited copies of ``mag/ring_box.mag`` and an
       n-tap ring built at test time. The ``.ext`` texts in ``tests/cases/wirecell`` are
       fragments written by hand; the two that were Magic's output are gone.
   * - 3
     - A and B were wired unequally: DB carried about 25 % more wiring capacitance than DA, and
       GA coupled to DB about 12 times as much as GB to DA.
     - A connects upwards and B downwards to tracks in the same order away from the leaves, the
       leaf columns run the whole leaf height with pin boxes at both ends, every track spans the
       same length, and the source pin lies on the middle line. A ccpair has exactly the devices
       A and B. A first try with the source pin on the lowest track met pair_balance but read
       134 uV on pair_offset, because A's source current took the spine and B's did not.
     - ``tests/layout.test``: DA and DB, GA and GB have equal resistance and equal area and
       perimeter on every layer in the flat extraction of nine patterns (one to three rows, empty
       sites, two end dummies, B outermost, rows of one letter, no ring, a pfet pair). Row
       pair_balance on every ccpair cell, 0.25 % at worst. Row pair_offset, 4.0 uV at worst.
   * - 4
     - Pattern ``{ABB.AAB}`` built with nothing in the empty site.
     - An empty site holds a dummy, like a row end, and the intended netlist holds it too.
     - ``tests/layout.test`` (a device on every site of every pattern, and as many dummies in
       the layout as in the intended netlist), ``tests/library.test`` netlist-1.6.
   * - 5
     - A 7.135 x 3.37 um box became an 8 x 4 um hole, with all the growth to the right and top,
       and nothing said so.
     - The hole grows to whole pieces evenly about the box's centre to the grid, and the build
       prints one note line with the size drawn. Make shows such lines on success.
     - ``tests/library.test`` ring-1.0 to ring-1.2, ``tests/layout.test`` layout-ring-note,
       ``tests/make.test`` (a note shown on success).
   * - 6
     - ``.ci/run`` fell back to a fixed kit folder and set a fixed TMPDIR, and the stack decks
       named the kit's model file by its installed path.
     - ``.ci/run`` and make stop on one line when PDK_ROOT is unset or holds no sky130A. The
       decks name ``sky130.lib.spice`` only, and ``make review`` runs them in ``build/review``
       beside a link to the kit's file under PDK_ROOT.
     - ``tests/make.test`` (PDK_ROOT unset, empty, or a folder with no kit, for make and for
       ``.ci/run``). ``make review`` was run once and gave the figures of case 4 above.
   * - 7
     - No bench measured ``ccp_n_abba2`` and ``ccp_p_abba``.
     - ``pair_offset`` and ``pair_balance`` measure all three pairs in one run, the pfet pair at
       its own bias.
     - Rows pair_offset and pair_balance in ``signoff run signoff/tiles.toml``; the bench
       selftests in ``benches/selftest/pairs.tcl``.
   * - 8
     - ``as_printed`` turned off a guard on ``vos_uv``, and the selftest held its own copy of the
       100 uV limit.
     - Both are gone.
     - ``signoff run signoff/tiles.toml`` judges ``vos_uv`` with the guard on.
   * - 9
     - The spread row read the magnitude's sigma, about 0.60 of the signed one, and the datasheet
       gave a wrong band for 30 samples.
     - The locked row reads the sigma of ``vos_signed_uv``, which the bench prints once a run for
       ``ccp_n_abba``. The datasheet gives 5.7 to 9.7 mV around a true 7.7 mV.
     - Row pair_sigma (stretch).

Two weaknesses were found along the way and are not closed here. The leaf DRC of a ring piece
cannot judge the rules that only the tiled ring settles (latch-up distance and well taps), which
signoff's drc judges on each cell. The wiring test holds lengths equal but not neighbours: in
``ccp_n_abba`` each A finger sits beside an end dummy and each B finger beside another finger, so
DA couples 0.61 fF to S and 0.94 fF to VSS while DB couples 0.86 and 0.69 fF (``signoff extract``
of the layout of commit 8aecd08). The totals agree within 0.2 %, which is what pair_balance
judges, and the coupling between A's and B's nets is equal (GA to DB 0.037 fF, GB to DA
0.038 fF).

Review of the library (issue 18)
--------------------------------

The library with its three arrays was tried as a new user would, on scratch copies: held-out
pairs, mirrors, DACs and capacitor arrays of our own dicts, bad dicts, broken scripts, a random
draw of 200 dicts and the layout checks on broken copies. Ten cases did not hold. Each is fixed at
its cause and kept as a test, a planted fault or a named run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - Item
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Two inside pairs (``ring none inside yes``) at one height in one ring, 2 um apart, with
       the right dummy of the left pair deleted, passed as "1 row, a dummy at both ends of
       each". Rows were keyed by ring and y span only.
     - Every built cell carries a fixed box, which Magic writes as a 235/4 boundary, so the
       GDS holds the box of each primitive instance at any depth and the leaves' site boxes.
       A row is taken within the innermost instance and split at any gap wider than an empty
       site. Cap rows and columns are split in the same way.
     - ``tests/checks.test`` checks-scope-two-pairs and checks-scope-two-pairs-end (the row end
       is named), checks-gap-one-site and checks-gap-past-site (an empty site and one 5 nm step
       more), checks-gap_narrow_wide and checks-gap_wide_narrow (both orders), ``checks-grid_*``,
       checks-cap-gap-one-site and checks-cap-gap-past-site.
   * - 2
     - A pair and its 1:2 tail mirror of one model and size in one ring, the pair's source on
       the mirror's output drain, failed with "the centroids of DA and S lie 14.8405 um apart"
       (6.8659 um in the test's own placement).
     - Centroid groups are taken within the innermost primitive instance that holds each gate or
       cap unit, at any depth. A gate in two boxes that do not nest, or in no site box, fails.
     - ``tests/checks.test`` checks-scope-pair-tail, checks-scope-nested and
       checks-scope-nested-order, checks-scope-twice and checks-scope-twice-moved (a composite of
       the pair and the mirror placed twice in a top cell, two levels deep, with a unit moved by
       one step failing by half a step), checks-scope-overlap, checks-scope-no-site and
       checks-scope-no-boundary. Every cell of ``cells/`` and the seven planted faults keep
       their results in ``make check`` and ``signoff run signoff/tiles.toml``.
   * - 3
     - ``prim ccpair name e9 dev nlvt_u ... nets {A {D DA G VSS S S} B {D DB G GB S S}}`` passed
       drc and lvs and failed ``make check`` ("no matched group"), and so did its plvt twin with
       ``G VDD``. The check takes a device gated on its supply, or with its drain on its source,
       for a dummy.
     - The ccpair dict refuses both on one line of key ``nets``, for rings ptap, ntap and none,
       with the supply from the device type or the ``supply`` key. The mirror, the DAC and the
       capacitor array already keep the rule.
     - ``tests/dict.test`` ``dict-dummy-*`` (nine refusals, with mirror and caparray twins) and
       ``dict-active-*`` (the nearest accepted pairs, a source on the supply among them).
   * - 4
     - ``make wirecell`` named VSS for every bare ring. An n-tap ``ring_box`` failed the target
       ("VSS is not a port") while ``checks/wirecell.tcl`` passed it with VDD.
     - The target runs the stand-in on every cell of ``cells/`` whose dict is a bare ring, each
       with the supply of its validated dict (``checks/rings.tcl`` lists them). It checks every
       ring before it fails, and fails on a dict that does not validate or on no bare ring.
     - ``tests/make.test`` make-wirecell-ptap, -ntap, -supply (``supply VSSA``), -each (two
       rings and a pair), -untied, -none, -bad-dict and -garbled-dict.
   * - 5
     - Only ``mirror_swap`` touched the arrays among the planted faults.
     - ``idac_spur_loose`` leaves out the piece that joins the middle tap spur of ``idac_n5`` to
       its ring, a loose tap strip that drc and lvs pass and the ring check names.
       ``cap_unit_step`` exchanges a bit-1 unit of ``cap_b4`` with the bit-3 unit one site to its
       right. A cap_b4 dummy cannot take part, because every dummy stands at a row or column end.
     - ``signoff run signoff/tiles.toml``, faults 7 of 7. ``tests/checks.test``
       checks-hand-cap-step, where the check reads 7.1750 um against the hand figure
       11.48 / 2 + 11.48 / 8 um.
   * - 6
     - ``make fuzz`` drew 170 pairs and 30 rings in three wirings, so the dict of item 3 lay
       outside the draw, and it called dicts that passed "survived".
     - ``checks/fuzz.tcl`` draws every primitive with shared nets, a supply on each terminal and
       a drain on another device's gate, counts refusals, builds and each stage's passes and
       failures per primitive, lists each survivor (a dict accepted and then failed), and exits
       1 only where a step could not run. Its first draw of seed 7321 left three pairs whose
       devices share no net, and the one in two rows failed met1.2 as well. The dict now refuses
       devices that share no net, devices with the same gate and diffusion nets, and separate
       sources over more than one row.
     - ``tests/fuzz.test`` (20 tests: arguments, tools, a seed-549 summary, each stage's failure
       through a stand-in signoff or a planted patch) and ``tests/dict.test`` ``dict-fuzz-*`` (the
       three survivors) and ``dict-pair-*``. ``make fuzz SEED=7321 COUNT=200`` at commit
       96635fe: 200 drawn, 62 refused, 138 built, 138 passed make check, drc and lvs, no
       survivor, 5 min 5 s.
   * - 7
     - The datasheet's drawing section gave ``mir_n_14``, ``mir_p_124`` and ``idac_n5`` figures
       from scratch decks that were not committed, source voltages of 985 to 997 uV and a 0.5 %
       figure from a scratch run of the kit's model.
     - The decks are committed in ``design/review`` and ``make review`` runs every one of them,
       the array decks on the netlists of ``signoff extract`` in ngspice's hsa mode, and
       requires each deck's last figure. The datasheet names the run and takes its numbers:
       bits at 984 to 1008 uV and the reference at 1023 uV.
     - ``make review``, 2 min 12 s on the merged tree, outside CI. ``tests/review.test`` for the
       target's judgement.
   * - 8
     - ``tests/hand.test`` ran the intended netlist again at OUT = 0.1 V, where every cell is in
       triode, and called it a hand calculation. Only the DNL arithmetic was independent.
     - The file is ``tests/idac_cells.test`` and the rerun is named a second simulation. A new
       point takes one all-bits-on operating point of the extracted ``idac_n5`` at the bench's
       1.0 V, ss and 0 C, sums the cell fingers by drain net, and compares the DNL with
       ``idac_lin`` through ``signoff sim`` on the extraction: -0.002976 LSB both ways.
     - ``tests/idac_cells.test`` resim-2.0, resim-3.0, resim-1.0 and resim-1.1 (the tolerance
       just passed both ways, a factor of 2 and a swapped sign), hand-1.3 to hand-1.14.
   * - 9
     - ``benches/selftest/caparray.tcl`` computed its expected err_pct with a copy of the
       bench's formula, so a wrong definition would pass both.
     - The expected figures are constants worked by hand, with the arithmetic of the
       just-past-limit and bit-0 cases beside them.
     - ``benches/selftest/caparray.tcl``, 13 cases. A scratch copy of the bench without its
       abs() failed four of them.
   * - 10
     - Centroid messages on ``idac_n5`` named anonymous nets such as ``a_2000_7546#``.
     - Each inner net of an array (C0 to C4 of the DAC) carries a plain met2 label on its lowest
       track, not a port, so the ports, the LEF and lvs are unchanged.
     - ``tests/checks.test`` checks-idac-named (a bit-0 cell finger moved by one step is named
       by C0).
