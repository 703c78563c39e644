Design review record
====================

This document holds the project's record of review findings on the notch-tiles transconductor.
Each finding gives the failing case, the rule that the part must keep, and the issue, bench or test
that covers it. The findings of the first review, with their fixes and covering tests, are in
"Design review of the plan".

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
     - Not covered yet: issue 4 (master schematic), issue 6 (gm_trim).
   * - 2
     - Program bits exchanged among bits 0 to 2 pass every row, because gm is checked only at
       P = 0, 7 and 15 (0000, 0111, 1111) and gm_prog prints only the greatest over the least.
     - M
     - Held. With bits 0 and 1 exchanged, P = 0, 7 and 15 and the 8.5:1 range are unchanged,
       while eight codes move by -25 % (P = 2) to +33 % (P = 1), the least of them by 6.2 %.
     - gm_prog compares gm at each of the 16 program codes with (P + 2) / 17 of its value at
       P = 15, prints the greatest magnitude of that error and fails when it exceeds 3 %. A
       self-test with bits 0 and 1 exchanged must fail.
     - Not covered yet: issue 4 (gm_prog).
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
     - Not covered yet: issue 4 (bias distribution, gm_supply).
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
     - Not covered yet: issue 4 (gm sizing and schematic). Study decks ``stack_*.sp``.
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
     - Not covered yet: issue 6 (gm_trim, gm_cm, gm_start).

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
       selftests in ``benches/selftest/run.tcl``.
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
