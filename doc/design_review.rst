Design review
=============

This page is the project's record of the findings of the design review of
the plan and of the cases raised after it, each with the test or run that
covers it. The layout generators and the cell study on the schematic exist so
far, and the block and its testbenches are still to be built.

Findings of the first review
----------------------------

The numbers come from "Design review of the first plan", which has one section
per finding. The later work is named after the steps in the plan, section
Order of work.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 1
     - The source stack has no headroom under the two 1.8 V switch levels
     - With 4 um MSB switches, node X is at 0.55 V at ss_hot, but a 4/4 um
       unit needs 0.57 V and its cascode another 0.35 V. An MSB cell then
       gives about 142 uA and full scale drops near 3.2 mA, under the 3.6 mA
       limit.
     - high
     - MSB switches of 8 to 16 um, units at W/L of 3 to 4 with a wide source
       cascode, a cascoded reference, and a margin rule on X
     - Cell study: bench cell_op at five corners (``make study``,
       doc/cell_study.md, Headroom), margin of 0.189 V or more and MSB current
       within 0.43 %. Not built yet: full_scale at ss_hot on the extracted
       block.
   * - 2
     - The VC fault cannot fail switch_vds in steady running
     - With VC tied to 3.3 V the worst LO-switch Vds in steady running is
       only 1.34 to 1.65 V. With VDDA and IREF up and VDD at 0 every LO switch
       holds 2.08 to 2.22 V, above the 1.98 V limit.
     - high
     - The tran testbench starts with VDD off and ramps it, and VC is kept
       low enough to survive that interval
     - Cell study: benches cell_stress and cell_stress_vchigh at five corners
       (doc/cell_study.md, Switch stress), 1.649 V at worst with the chosen VC
       and 2.52 to 2.80 V with VC at VDDA. Not built yet: the block's tran
       bench with and without the VC fault.
   * - 3
     - Operating points cannot set edge-triggered latches
     - With CLK constant, one stage of each flip-flop is holding, so the
       state ngspice finds is arbitrary and can change between codes and
       mismatch seeds.
     - high
     - The data latch is transparent while CLK is high, and the dc testbench
       holds CLK high and prints the data-switch gate voltages
     - Cell study: bench cell_latch at five corners (doc/cell_study.md, The
       latch), gates at the rails for both data values and a clocked
       transient within 31 uV. Not built yet: the gate voltages at codes 0
       and 255 in the block's dc testbench.
   * - 4
     - Sign-off time on 2 cores
     - inl_yield needs 200 dc runs, and the wider-MSB fault repeats all 200
       on a single core. Every run spends about 5.5 s loading the models, so
       the 40 minute budget cannot hold.
     - high
     - A run-count budget with about 15 s per dc run and 5 min per tran run on
       one core, extraction mode chosen to fit
     - Not built yet: timed dc and tran runs on the first extracted block.
   * - 5
     - INL yield at ss_cold
     - An 8/2 um unit has a 1.71 % spread at ss_cold. That gives about 93 %
       yield per sample and only a 0.87 chance that 36 of 40 samples pass.
     - medium
     - Units sized for 1 % or less at ss_cold, about 64 um2 of gate (a 16/4 um
       unit gave 0.88 %)
     - Cell study: bench unit_mm (doc/cell_study.md, Matching), 0.76 %
       spread at ss_cold and 0.62 % at tt from 40 samples with two 8/4 um
       fingers per unit. Not built yet: inl_yield with 40 samples at
       ss_cold on the block.
   * - 6
     - The opened quad switch is caught only narrowly in the edge cells
     - With one switch open, the LO bin reaches -38.5 dBc in T[14] and
       -37.8 dBc in T[0], just 1.5 to 2.2 dB above the -40 dBc limit. In T[7]
       it reaches -29.2 dBc.
     - medium
     - The fault is planted in T[7] and its patch states the expected level
     - Not built yet: the named faults, with the opened switch planted in
       T[7] and a T[14] run kept as a recorded score.
   * - 7
     - IM3 bins are shared with second-order products at 32 samples
     - Tones at bins 2 and 3 put IM3 on bins 1 and 4, which also carry
       f2 - f1 and the second harmonic of the first tone. An ideal quantiser
       already reads -55.4 dBc there.
     - medium
     - A 128-sample two-tone record at tt, first with tones at bins 10 and
       11, now at the coherent bins 9 and 11 with IM3 at 7 and 13 (finding 22)
     - The twotone bench in the sign-off, and tests/test_spectrum.py, which
       feeds the spectrum script synthetic two-tone records with IM3 lines
       of known level beside a second-order line at bin 20 (f1 + f2), and
       the ideal record. The ideal floor at bins 9 and 11 with the bench's
       timing is -66.72 dBc.
   * - 8
     - The quantisation floor takes most of the SFDR margin
     - A bin-2 tone in 32 samples has an ideal floor from -47.8 to -59 dBc
       depending on phase. At phase 0 and full scale it is -52.8 dBc, which
       leaves 7.8 dB for the circuit.
     - medium
     - Amplitude and phase fixed in the code table, ideal floor printed beside
       the measured SFDR
     - The tran bench prints sfdr_ideal_dbc beside sfdr_dbc. Since finding
       22 the table's phase is chosen for the lowest floor with a mean of
       exactly mid-scale: 60.01 dB at bin 3 of 32 with the bench's timing.
   * - 9
     - The quad example call breaks the pattern rule
     - ``-fingers 2 -pattern ABBA`` names two devices for a quad of four, and
       four slots where eight fingers need eight.
     - medium
     - One letter per device and devices times fingers slots, and a bad
       pattern stops with an error and draws nothing
     - Covered now by tests/gazlay.test. The test quad-abba checks that the
       ABBA call on a quad stops with a clear message and leaves no cell, and
       quad-msb-netlist checks that ``-fingers 2 -pattern ABCDDCBA`` draws the
       cell and writes the expected netlist. The case tests/cases/quad_msb.tcl
       is built by CI and signed off in drc, lvs and pex.

Cases from the second review
----------------------------

These cases come from a later reading of the plan. Nothing was simulated for
them, and the numbers are worked from the plan's own figures. None of them is
built yet, and each has a row in the sign-off's pending list under the key
given below.

1. VC at start-up
~~~~~~~~~~~~~~~~~

With VDDA up and IREF still at 0, a VC branch built as an NMOS mirror pulling
VC down from VDDA is off, so VC rises to about 3.3 V. All switch gates are low
and the bleeds are off as well, so each LO switch sees more than the 2.08 to
2.22 V that the plan gives in section Headroom and the 1.8 V switches, against
the 1.98 V limit. The tran testbench as planned always starts with IREF up, so
switch_vds would pass without showing this.

We carry a rule into the cell study. The VC branch must fall, not rise, when
IREF is absent, and the tran testbench starts with VDDA up and both IREF and
VDD at 0, then raises IREF, then VDD.

Status: held for the cell and for the block. The bias branch makes VC from
pfet mirrors fed by a copy of IREF, so VC falls when IREF is absent. Bench
cell_stress starts with IREF and VDD at 0, then raises IREF, then VDD; while
IREF is off VC stays at 0.16 to 1.06 V and the LO switches see at most 0.62 V
at every corner (doc/cell_study.md, Switch stress). The block's tran testbench
uses the same sequence (VDDA, then IREF, then VDD) and its vds_max_v covers
the whole run, power-up included, on every 1.8 V device of the block. The
``.ci/run`` of commit 6d09e58 gave 1.868 to 1.931 V over the five corners,
against 1.98 V (doc/mixdac.md, Transient results).

2. Sign-off run time
~~~~~~~~~~~~~~~~~~~~

With the per-run times in the plan, section CI and budgets (15 s for a dc run
and 5 minutes for a tran run, on 2 cores), the main runs take about 6075
core-seconds, or 51 minutes. The fault runs add another 50 minutes, so
sign-off takes about 100 minutes against a 40 minute budget and a 60 minute CI
limit.

The per-run targets are derived from that sum instead. They come to about 7 s
per dc run, 90 s per tran run and 6 minutes for the two-tone run, and they are
to be checked on the block schematic before layout starts.

Status: measured on the block schematic and not met, pending under
``review:runtime_budget`` (finding 12 below). CI holds the whole sign-off,
with the twotone bench and all three faults, within the hour: a ``.ci/run``
of commit b86df2c took 37 min 57 s on 8 cores, and one of commit db143bf
29.8 minutes with nothing else running, and one of 92a7a8a 39.8 minutes, also
alone (doc/mixdac.md, Run times), so 30 minutes is not reliably met. The per-run
targets and the 2-core budget are still not met. Timed runs on the first
extracted block are still to come.

3. RC extraction
~~~~~~~~~~~~~~~~

The capacitance-only fallback in the plan, section CI and budgets, would sign
off dc and tran without the wire resistance that sets part of the INL and the
LO skew between cells. For example, 3 mV of source-line drop at a gm/I of
about 8 per volt lowers an MSB cell by 2.4 %, which is 0.38 LSB.

The dc and tran rows are therefore signed off on the RC netlist. If CI cannot
hold that, the affected rows stay pending until RC runs at all corners and the
mismatch samples meet the same limits.

Status: partly built, pending under ``review:rc_extraction``. Our own RC
netlist exists for the array and every layout cell, and ``make check-rc``
holds it to signoff's full RC netlist on the array (Findings on the RC
netlist). It will be covered by the dc and tran rows run on the RC-extracted
block at every corner once the block is laid out.

4. Latch timing
~~~~~~~~~~~~~~~

The plan, section Ports, says data is latched on the rising edge of CLK. The
latch is in fact transparent for the whole time CLK is high, so any skew in
the front end passes straight to the output. A front end that launches on the
falling edge also races the closing edge of the latch.

The block datasheet must state that data is stable throughout CLK high, with
setup and hold times. The latch is designed for zero or negative hold at the
falling edge, and tran is run with data changing at those limits.

Status: held on the schematic, failing on the laid-out drivers. Bench
cell_timing (``make study`` at commit 1c15c97) finds setup and hold for the
cells of 1, 2, 4, 8 and 16 units at the five corners on the schematic. Setup
is at most 78 ps (ss_cold, 16-unit cell) and hold at most -12 ps (ff_hot,
four-unit cell) (Cell study, Latch timing). The README's port table states
setup 100 ps and hold 0 ps, with data launched on the falling edge. The
laid-out drivers_msb, extracted and loaded by the extracted cell_msb, needs
more than 100 ps of setup and fails it. The block's tran testbench launches
data 150 ps after the falling edge. ``scripts/latch_limits.sh`` runs the
block's record with every data input valid only from 100 ps before the
rising edge to the falling edge and complemented outside, and all 608 bits
of the record were held right at ss_hot, ff_hot, ss_cold and ff_cold (The
mixing DAC on the schematic, Latch timing at the limits). The check sees a
hold violation (all bits wrong with the window 100 ps short at ff_hot) but
cannot see a setup violation, since the open latch takes late data before it
closes, so setup rests on the cell bench.

Findings of the review after the cell study
-------------------------------------------

The numbers come from "Design review after the cell study", which has one
section per finding. Only the findings that the cell and the block schematic
can answer are listed here so far.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 10
     - The LO quad does not make before it breaks
     - The LO buffers crossed at 0.94 to 1.23 V, only 0.1 to 0.3 V above
       node A, so the current through M4 and M5 fell to about 2e-10 A at
       every LO edge. Run by hand on the first drawing, bench cell_edges
       left the source cascode below its Vdsat at data edges (MSB at ss_hot,
       -0.026 V) and at LO edges (one-unit cell at ss_hot, -0.022 V).
     - high
     - The LO buffers and the data drivers became cross-coupled NAND pairs,
       so each gate falls only after the other has risen, whatever the skew.
       The LO edges are 50 ps.
     - Bench cell_edges in ``make study`` at five corners, with LOP and LON
       each 15 ps late, on the MSB and the one-unit cell: the lowest
       cascode margin is 0.126 V (MSB) and 0.050 V (one-unit cell), both at
       ss_hot (doc/cell_study.md, Headroom over edges). Its stand-in tests
       are in tests/test_study.py.
   * - 12
     - The dc and tran benches cost too much per run
     - A dc run of 25 states by ``alter`` and ``op`` took 13 s on the block
       schematic, and the faults run last on one core each.
     - high
     - The dc testbench walks the block through 21 states in one ``dc``
       sweep, with the hs behaviour cleared after parsing, KLU, a flattened
       netlist and nodesets, and plain operating points only below 0 C. At
       ff and -40 C the kit's nfet_01v8 stalls Newton between points, so
       there the states are carried down from 27 C (finding 25).
     - Not met. Before the drivers were cascoded a dc run took 2.9 to 4.1 s
       at the warm corners and 16.7 s at ff_cold on the block of 811
       devices. With the cascodes (finding 23) it takes 10.5 s at tt and
       64.6 s at ff_cold, because the node below each cascode is held only
       by leakage while its stack is off, against a target of 4 s. The tran
       bench takes 234 to 261 s at tt and twotone 538 s of CPU, against 90 s
       and 360 s. The ``.ci/run`` of commit d9374c2 took 31.9 minutes on 8
       cores with three jobs per core, against 30 (doc/mixdac.md, Run
       times). Pending under
       ``review:runtime_budget``.
   * - 13
     - VBS is lifted when VDD comes up
     - When VDD rises the units leave triode and their channel charge lifts
       VBS by about 150 mV, which relaxes with a time constant of about
       44 ns, and code-dependent kicks on VBS during the record turn into
       distortion.
     - medium
     - The tran testbench holds everything static for 430 ns after the VDD
       ramp, and then starts the record from the operating point at the held
       levels. The bias branch has decoupling capacitors on VBS (about 9 pF),
       VBC and VC.
     - The tran bench of the ``.ci/run`` of commit 6d09e58: the output
       current drifts by at most 1.4 uA over the record and VBS ripples by
       0.55 to 0.61 mV. The VBS ripple fell from 1.06 mV to 0.71 mV with the
       decoupling in an earlier one-part bench (doc/mixdac.md, Transient
       results). An earlier bench measured the hold's end against the
       record's operating point (0.24 mV on VBS at tt); that figure was
       dropped with finding 24.
   * - 14
     - An LO low level present at power-up would hide the cascode-gate fault
     - An LO gate held near 0.8 V while VDD is off lowers the LO-switch stress
       below 1.98 V even with VC tied to 3.3 V.
     - medium
     - The LO buffers are NAND pairs on VDD with no reduced low level, so the
       LO gates sit at 0 V while VDD is off.
     - The [[fault]] cascode_gate_high of the sign-off reruns the tran bench
       at every corner with tests/faults/cascode_gate_high.patch. In the
       ``.ci/run`` of commit 6d09e58 it gave 2.35 to 2.73 V, all in the
       power-up while VDD is off, against 1.868 to 1.931 V without the
       fault, so switch_vds caught it at every corner.

Findings on the RC netlist
--------------------------

The numbers come from "Design review after the cell study", findings 17 and
19 to 21. Finding 18, the faults planted in the layout of the block, waits
for the block's layout. The figures are from ``make check-rc`` and
``python3 scripts/rc_report.py build/rc_report`` on commit d4e30c0
(2026-12-20), listed in doc/source_array.md and doc/rc_netlist.md.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 17
     - signoff's RC netlist is too large, and the array's VSS is too
       resistive
     - signoff's RC netlist of src_dac had 152,297 resistors and took 15 s
       to parse. The unit sources sat 35.4 to 35.9 mV above the VSS port,
       and an MSB source carried 186.2 uA at a gate of 1.063 V. The common
       offset came from where the port landed once the ring marks went in;
       on the layout before them the sources sat 16.5 to 23.1 mV up, a
       spread of 6.6 mV.
     - High
     - A metal4 VSS grid over the array with a via stack on every source
       rail in every column, and the tap strips and the array's ring
       contacted in groups (gazlay::csarray). VSS is named on the grid.
     - ``make check-rc`` and ``make array-op``: on signoff's full RC netlist
       the unit sources sit 0.171 to 0.295 mV above VSS, a spread of 0.124
       mV against 1 mV, and the netlist has 26,846 resistors. tests/
       test_array.py checks the bench on hand-worked netlists.
   * - 19
     - A netlist pruned of resistors over 1 kOhm still passes signoff's
       conditions but moves the 8-unit cell by 0.11 LSB
     - Dropping resistors by value is not held to any figure of the
       circuit.
     - High
     - Our own netlist (``make rc``) keeps resistance on every net. It is
       reduced by exact steps and by one approximate step, which drops a
       resistor only where a detour of at most four resistors and under a
       hundredth of its resistance joins its ends.
     - ``make check-rc`` compares it with signoff's full RC netlist of
       src_dac: the 20 drain currents within 0.0004 % against 0.1 %, and
       the 526 unit source voltages within 0.00002 mV against 0.3 mV.
       tests/test_rc_reduce.py and tests/test_array_check.py check the
       reduction and the comparison.
   * - 20
     - Capacitance is held to half of Magic's, and a netlist written with
       extresist counts coupling twice
     - Magic's extresist netlist holds 216.6 fF on cell_msb against 142.2
       fF in the capacitance-only pass, and 13,695 fF against 6,965 fF on
       src_dac.
     - High
     - Our netlist takes every capacitor from the capacitance-only pass,
       coupling once, and spreads an eliminated node's capacitance over its
       neighbours.
     - scripts/rc_report.py: our netlist's total equals the
       capacitance-only pass on all twelve cells. tests/test_rc_reduce.py
       checks the totals on hand-made netlists.
   * - 21
     - A hand-made list of nets that keep their resistance would have left
       out VBS, CLK, VBC, VC and the driver rails
     - A list chosen by hand misses nets whose drops matter.
     - Medium
     - No list of nets: every net of every cell keeps its resistance, and
       the reduction treats all nets alike.
     - scripts/rc_report.py compares every port current of our netlist with
       signoff's on each of the twelve cells: within 0.087 uA of 186 uA
       (bias, VDDA) and 0.034 uA of 238 uA (cell_msb, OUTP). The LO and CLK
       arrival at each cell waits for the block.

Findings of the review of the block's benches
---------------------------------------------

The numbers come from "Design review after the cell study", findings 22 to
25, and from an independent run of the tran bench that found them. The
figures after the fixes come from the ``signoff run`` of a ``.ci/run`` on a
clean clone of commit 6d09e58 (2026-12-20), listed in doc/mixdac.md,
Transient results.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 8 22 26

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run that covers it
   * - 22
     - The tones sat at bins that share a factor with the record
     - Bin 2 of 32 plays 16 codes twice, and the 256-sample two-tone record
       was the 128-sample record twice. The table's mean of 127.5625 put an
       ideal -59.8 dBc line on the LO bin, and the ideal SFDR (54.2 to
       54.5 dB with the bench's data timing) hid any circuit spur below it.
     - medium
     - Bin 3 of 32, bins 9 and 11 of 128, bin 19 and bins 19 and 21 of 256.
       scripts/record_benches.tcl samples the sines k/64 of a sample late
       and keeps the k with no rounding tie, a mean of exactly 127.5 and the
       lowest spur of the plain DFT. sfdr_ideal_dbc holds each code from
       the CLK rise, as the bench does.
     - tests/test_spectrum.py (synthetic spurs at the new bins, the ideal
       figures against a hand calculation within 0.01 dB, the timing file
       just past its limits, missing and garbled) and
       tests/test_record_benches.py (the offsets against a second search).
       Ideal SFDR 60.01 dB at 32 samples. The tran bench gives SFDR 55.15 to 57.39 dB against an ideal 60.01 dB over the five corners, and the twotone bench im3_dbc -68.73 dBc against an ideal -66.72 dBc (doc/mixdac.md, Transient results).
   * - 23
     - The switch-voltage row read six switches per cell
     - vds_max_v covered M2 to M7, 114 of the block's 646 1.8 V devices. At
       tt the LO NAND outputs overshot to 2.11 V with the bench's ideal
       50 ps LO edges, and the NAND pull-down saw 2.07 V. With real LO and
       CLK buffers the LO NAND's upper pull-down still reached 1.995 V at tt
       in the first LO edges after power-up, and a scratch run found the
       latch's data inverter at 2.015 V at ss_cold on a data edge.
     - high
     - The row covers every nfet_01v8 and pfet_01v8 of the block in both
       parts of the transient, and LO and CLK reach the block through two
       inverters of real devices in the testbench. Each NAND and inverter
       pull-down and each latch keeper has a series nfet with its gate on
       VDD between it and the output (xschem/nand.sch, inv.sch, latch.sch),
       the NAND nfets are 1.5 times wider, and the latch's data inverter is
       1.26/1.26 um. Review of the change below.
     - tests/test_vds.py: the bench's device lists against every 1.8 V
       device of the flat netlist (798), and stand-in runs just past and
       under 1.98 V, the worst of two in both orders, a missing net, and the
       worst in either part. vds_max_v is 1.868 to 1.931 V over the five corners, and the cascode-gate fault gives 2.35 to 2.73 V.
   * - 24
     - The power-up did not start from zero, and no edge after a real
       power-up was simulated
     - Under ``uic`` ngspice took the nodesets as the initial state, so the
       power-up started with VC at 2.64 V and the outputs at 3.3 V while
       VDDA was 0. The record restarted from an operating point 50 to 69 mV
       away from the end of the power-up on the NAND stack nodes.
     - medium
     - The power-up starts from the operating point with every source at
       0 (no ``uic``) and runs through the hold and the first five samples
       of LO, CLK and data, whose edges a pacing source holds to the
       record's step. join_mv was dropped: the record starts from the
       operating point at the held levels with LO and CLK stopped.
     - start_mv, the largest saved node voltage at the start of the
       power-up, is under 1e-4 mV at every corner, and vds_max_v covers the
       first edges. tests/test_vds.py checks start_mv against a stand-in
       node held at -0.25 V.
   * - 25
     - The fast-cold dc stall
     - At ff and -40 C Newton did not converge from one dc point to the
       next, and the corner held 44 % of the sign-off's core-seconds.
     - medium
     - None in the design: the cause is the kit's nfet_01v8 model at ff and
       sf below -20 C, not a node without a dc path (1 GOhm from each of the
       76 NAND stack nodes to VSS changed nothing). The carried sweep stays.
       The plain operating points now run only below 0 C.
     - tests/test_dc.py: test_kit_nfet_at_ff_cold (one nfet that falls back
       to gmin stepping at ff_cold), and the sweep against plain operating
       points at all five corners on the block (within 3.0e-3 LSB). The
       ff_cold run stays about five times a tt run (doc/mixdac.md, Run
       times).

The cascoded pull-downs
~~~~~~~~~~~~~~~~~~~~~~~

Finding 23's fix went to one reviewer with no part in it, who worked on
probe decks cut from the sign-off's run decks of commit 305b08b. The table
gives the reviewer's findings and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - No.
     - Finding
     - Severity
     - Status
   * - 23.1
     - The data inverter's cascode halved its pull-down. Latch setup at
       ss_hot grew from 74 ps to 144 ps, past the port table's 100 ps, and
       clock to output to 400 ps. The same change took the tran bench's LO
       feedthrough at tt from -46.0 to -38.0 dBc, because the qb side of
       the latch became much slower than the q side.
     - high
     - Fixed. Xdb is 1.26/1.26 um. Setup is at most 78 ps (cell_timing in ``make study`` at commit 11619be, ss_cold, 16 units), and the tran
       bench's LO feedthrough is -46.23 dBc at ss_hot, its worst corner, and -50.50 dBc at tt. Variants of 0.84 to 1.68 um were
       compared in cell_timing, cell_edges and the tran bench.
   * - 23.2
     - The power-up's first edges ran at a 1 ns step, which read the
       transmission gate 59 mV high (1.933 V against 1.874 V at 10 ps).
     - medium
     - Fixed. A pacing source in the testbench sets a time point every
       20 ps from the end of the hold.
   * - 23.3
     - The bench launches data at one alignment. With data 100 ps after
       the falling CLK edge (hold 0 ps allows any time after it) a probe put
       1.932 V on the data inverter's pull-up at ss_cold, and data through
       real buffers at the clock edge 1.925 V on the keeper pull-up.
     - medium
     - Open. The bench neither sweeps the data alignment nor buffers the
       data inputs. The margin of about 50 mV rests on probes at one
       corner, and layout coupling onto db and qb will take part of it.
   * - 23.4
     - The make-before-break margin over data edges fell from 0.055 to
       0.034 V in the one-unit cell at ss_hot.
     - medium
     - Recovered with the wider data inverter (cell_edges in ``make
       study``, doc/cell_study.md).
   * - 23.5
     - The cascode's source is not held at VDD less a threshold. Leakage
       lets it settle at 1.34 to 1.53 V, so the pull-down below sees up to
       1.60 V, not about 1.1 V.
     - low
     - The notes in xschem/nand.sch and inv.sch say so. The margin holds.
   * - 23.6
     - Cost: 152 more devices, driver nfet width from 449 to 978 um, LO
       NAND rise 20 to 30 % slower, about 0.6 mW more on VDD.
     - low
     - Accepted. power_mw is 18.86 to 19.06 mW against 25 mW.
   * - 23.7
     - The row reads drain-source only. Gate-drain on the transmission gate
       reaches 1.95 to 1.97 V and the LO NAND outputs still overshoot to
       2.06 to 2.08 V.
     - low
     - Open. The specification's row is on drain-source voltage, and no
       row covers gate oxide.
   * - 23.8
     - The cascode-gate fault stays visible: 2.43 V on the quad at tt
       while VDD is off.
     - none
     - The fault cascode_gate_high is caught in the sign-off's faults check
       (doc/mixdac.md, Run times).


Cases from the generator probes
-------------------------------

These come from 36 random legal generator calls drawn with a fixed seed, a set
of broken layouts fed to the guard ring check, and a reading of the code. Each
failing call and probe was written as a case or a test before the fix. The
nine calls below failed lvs (seven of them drc as well) in a run of
``signoff run signoff/gazlay.toml --only drc,lvs`` on the generators as they
were, and all nine pass drc, lvs and pex after the fix.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Group
     - Failing case
     - Fix in the design
     - Test or run that covers it
   * - Grid centres
     - Nine legal calls with a gate length or array width that is an odd
       number of 5 nm steps. The gate pad centred at L/2 or the drain via row
       at W/2 fell on 2.5 nm, Magic shrank the cut and dropped it, and the
       cells broke li.1, li.6 and lvs (floating gates, an open drain, a lost
       via1).
     - Gate contacts and drain vias are placed from a grid edge, half a step
       left of or below centre for odd sizes, and the drawing layer refuses
       any box edge off the grid.
     - Cases ring_pfet_l235, src_w6005, cmos_l775, quad_l1155,
       row_nfet5v_l1095, quad_l2935, src_l2805, quad_l655 and src_l575,
       signed off in CI. tests/grid.test draws odd sizes with every generator
       and asks Magic's full DRC for zero errors, and its box-off-grid test
       shows the refusal.
   * - pfet well
     - A pfet row drawn with ``-ring none`` had pdiff and p+ implant but no
       n-well, because only the ring painted one.
     - The row paints the device's own well, 0.18 um round the diffusion and
       at least 0.84 um wide, and labels VDD on it when there is no ring.
     - Case row_pfet_bare passes drc and lvs in the sign-off. A ringless
       pfet row first broke Magic's nwell.4 and LU.3 (no tap in its well);
       it now draws an n-tap strip in its own well on the side away from
       the gates, with VDD labelled on the strip's metal1, so the same call
       is clean (``signoff run signoff/gazlay.toml --only drc`` and
       ``--only lvs``, 31 of 31 cells). The tcltest pfet-bare-well asks
       Magic's full rules for zero errors, and grid-ring_odd_p shows that
       the same row in an n-well ring is clean.
   * - Ring check
     - Five broken layouts passed: a cut ring nested inside a closed ring, a
       pfet in an n-well apart from its ring's well, device diffusion under
       both implants, a GDS that references an undefined structure, and a
       shape on an unknown layer. A contact on a tap spur also counted for
       the side it stood beside.
     - Only a plain rectangle of tap counts as a strip inside a closed ring.
       A p+ device must share its merged n-well with its ring's tap.
       Diffusion under both implants is unclassified. A ghost cell or a
       shape on a layer outside the check's table fails the file. A side
       counts only contacts on the band of tap hugging its edge of the hole.
     - tests/test_rings.py, one test per probe (the nested cut ring both
       drawn in klayout.db and built in batch Magic from the ring_segment
       cut), and a spur test.
   * - Cut rings
     - A ring with its top and bottom sides removed, and a ring with all
       four corners cut, each inside a closed ring, passed, because every
       plain tap rectangle inside a closed ring counted as a strip.
     - Every ring that gazlay draws carries its supply name as an li1
       label on each side, and the check refuses a marked tap that is not
       a closed loop. The mark sits on li1 rather than on the tap, because
       Magic reads a tap label back as p+ and the VDD marks of n-well rings
       then broke lvs.
     - tests/test_rings.py: both layouts fail when marked, drawn in
       klayout.db and cut in batch Magic from a generated ring. The same
       layouts drawn by hand without marks still pass, and stay in as two
       expected failures (a listed miss). A cut through the marked middle
       of a side, or an li1 label drawn by hand over a strip, is not
       caught either.
