# The mixing DAC on the schematic

The block schematic, xschem/mixdac.sch, holds the nineteen current cells, the bias branch and the source array, with the ports of the specification. The four binary cells (1, 2, 4 and 8 units) and the fifteen unary cells (16 units) are instances of the one cell schematic with their own parameters (xschem/README.md, Cell parameters). Nothing ideal sits inside mixdac.

| Port | Direction | Description |
|---|---|---|
| OUTP, OUTN | output | differential current outputs, 50 ohm to VDDA each in the testbenches |
| B[3:0] | input | binary LSB data |
| T[14:0] | input | thermometer MSB data |
| CLK | input | sample clock, the latch is transparent while it is high |
| LOP, LON | input | complementary LO |
| IREF | inout | 125 uA reference current into the block, and the unit gate voltage VBS |
| VDDA, VDD, VSS | supply | 3.3 V, 1.8 V and ground |

## The split between cells and array

The unit sources do not sit in the cells. They sit in one common-centroid array, src_dac, as they will in the layout, and each cell's source cascode takes its current from the array on the cell port CS. The reference units of the bias branch are in the array too (source R), and the bias branch takes them on its port NR. The array schematic, xschem/src_dac.sch, has the same ports and devices as the src_dac layout netlist that gazlay writes (G, DA to DO, DR, DW to DZ, VSS), with each source as one instance whose unit fingers (W 8 um, L 4 um) are its mult, and the 158 dummy fingers, which carry no current, as one more. The kit scales each instance's mismatch by 1/sqrt(l w mult), so a source of 32 fingers draws the spread of 32 fingers in parallel. A scratch deck at tt with mismatch, 40 sources of 32 fingers drawn both ways at 1.0 V gate and 0.4 V drain, gave a spread of 0.199 % for the single instances with mult and 0.211 % for the groups of 32 separate instances, the same within the 11 % that 40 draws allow. Writing the array this way takes the block from 1317 to 811 device instances, and every run of it about 40 % faster (Run times).

| Cell | Data input | Array source | Units |
|---|---|---|---|
| B[0], B[1], B[2], B[3] | B[0] to B[3] | Z, Y, X, W | 1, 2, 4, 8 |
| T[0] to T[14] | T[0] to T[14] | A to O | 16 each |
| bias branch (reference) | | R | 8 |

The array and block schematics and their symbols are written by scripts/block_schematics.tcl from gazlay::daccounts, and a unit test checks that the committed files are what the script writes. The cells sit in a row, each drain wire runs straight down to its array source, and the outputs are combined on two wires above the row.

## The dc testbench

benches/dc.sch holds CLK and LOP high and LON low, so the latch is transparent and every code has exactly one state. A walk block (xschem/walk.sch) drives the nineteen data inputs from one swept selector source through ideal switches, and a single `dc` sweep of the selector takes the block through 21 states. State s turns on the first s cells in the order B[0], B[1], B[2], B[3], T[0] to T[14], so states 0, 11 and 19 are codes 0, 127 and 255, and state 20 is code 128. Every input is held by a closed switch in both states, because the latch's transmission gates would otherwise hold a weakly driven input at its old level. The walk block belongs to the testbench only.

Each step of the walk adds one cell to OUTP, so its change of (I(OUTP) - I(OUTN)) is twice that cell's current. A loop in the control block sums the 19 steps for all 256 codes and measures INL against the line through codes 0 and 255 and DNL between neighbouring codes. Code 128 is also simulated whole, and carry_error_lsb is the difference between its step from code 127 and the step the loop predicts.

| Figure | Meaning |
|---|---|
| ifs_ma | I(OUTP) - I(OUTN) at code 255, in mA |
| inl_lsb, inl_worst, inl_code | largest INL magnitude, its signed value and its code |
| inl_pass | 1 when inl_lsb is 0.5 LSB or less |
| dnl_lsb, dnl_worst, dnl_code | the same for DNL |
| carry_error_lsb | code 128 simulated whole against the loop |
| dp_code0, dn_code0, dp_code255, dn_code255 | data-switch gates of T[7] at codes 0 and 255, which show that the latch took the code |
| op_check_lsb | the states of codes 0 and 255 as plain operating points against the sweep, in LSB |

If the walk gives no positive full scale, the bench prints `invalid` for its figures instead of a number, so no row can pass on it.

### Making a run fast

A run of the bench must be short, because the sign-off runs it 205 times for the rows and 200 more times for the wider-MSB fault, which signoff runs last on a share of the cores. Four things make it so.

- The block is simulated from a flat netlist. ngspice spent 30 s expanding the parameterised hierarchy that xschem writes, and 5 s on the same circuit flattened (both on the block of 1317 devices). scripts/export_schematics.sh netlists xschem/mixdac.sch after the testbenches, and scripts/flatten_netlist.py flattens it, evaluating every parameter. Inner nets and devices keep their hierarchical names (xt7.dp), so probes read the same. A test simulates one cell both ways and gets the same operating point.
- The kit is read with hs behaviour, which makes a `dc` sweep start every point from scratch, at about 230 Newton iterations each. The control block reads a throwaway circuit under plain behaviour and returns to the bench (`set ngbehavior=a`, `circbyline`, `setcirc 2`), after which each point continues from the last one.
- The sign-off's spice options select KLU (`[spice]` in signoff/gazlay.toml). The control block turns on bypass (`option bypass=1`) for the sweep and off again after it, which saves about a third of a tt run. The carried sweep at ff_cold runs without it, because there it let gmin stepping end on states that were not solutions (INL of 40 to 450 LSB in 15 of 23 samples).
- Nodesets on IREF, VBC, VC, OUTP and OUTN let the first point converge without gmin stepping.
- At 27 C, the tt corner, the bench sets gmin to 1e-11 S instead of ngspice's 1e-12 S. The table gives the CPU time of `signoff sim ... --samples 6` (the nominal run and six samples) on commit 43a1b25 with and without it, four such commands side by side on the 8-core machine. Only tt gains, so the other corners keep the default. The nominal tt figures moved by at most 3e-6 LSB (INL) and 1.4e-6 LSB (carry error), and test_sweep_against_operating_points passes with it at every corner.

| Corner | gmin 1e-12 S | gmin 1e-11 S |
|---|---|---|
| tt | 80.9 s | 33.6 s |
| ss_cold | 46.8 s | 57.9 s |
| ss_hot | 30.0 s | 29.1 s |
| ff_hot | 25.3 s | 25.8 s |
| ff_cold (nominal and two samples) | 115.9 s | 108.6 s |

- Plain operating points run only where they are needed. At tt and the hot corners the bench runs the sweep alone. Below 0 C one operating point of code 0 reads the process monitor, and after the carried sweep a second one checks it (below). At tt the two had cost 0.39 s of a 2.49 s ngspice run. Instead, tests/test_dc.py (test_sweep_against_operating_points) solves all 21 states as plain operating points at each of the five corners on the block and compares them with the sweep. The sweep lies within 1.1e-4 LSB (tt), 7.6e-4 LSB (ss_cold), 9.2e-4 LSB (ss_hot), 1.5e-6 LSB (ff_cold) and 3.0e-3 LSB (ff_hot) of them, against the test's tolerance of 0.01 LSB.

One corner needs more. At ff and -40 C Newton does not converge on the kit's nfet_01v8 near minimum length when it starts far from the solution. That happens from scratch, and for up to three points after a cell flips, because ngspice predicts each sweep point from the points before it. The walk flips a cell at every point, so a plain sweep falls back to gmin stepping at every point, at 500 to 630 Newton iterations each. A lone nfet_01v8 of W = 2 um and L = 0.15 um, with its gate at 1.8 V and nothing else on its drain, shows it in the kit's ff corner (tests/test_dc.py, test_kit_nfet_at_ff_cold). Its operating point at -40 C falls back to gmin stepping, and so do the first three points of a sweep of an unrelated source, while nothing falls back at 27 C or when it is carried down from 27 C. It appears at ff and sf from -20 C down, not at tt, ss or fs, and not with the drain held by a voltage source. No block node lacks a dc path: 1 GOhm from each of the 76 NAND stack nodes to VSS changed nothing, and the stall stayed with the LO NANDs replaced by ideal sources and went with the latches replaced. There the bench reaches each state at 27 C and carries it down to the corner's temperature in eight steps of a second sweep variable (`dc temp 27 $temp ... vsel 0 20 1`), which converges. The bench tells the corners apart by a process monitor, an nfet_01v8 of 10/0.15 um on 100 uA, which sits at 0.78 V at ff_cold, 0.87 V at ss_cold and 0.82 V at tt and -40 C. Below 0 C the bench solves code 0 as a plain operating point to read it, and below 0.8 V the carried sweep is used. The figure cold_sweep says which one ran. The carried sweep can end on a state that is not a solution, so after it the bench also solves code 255 as a plain operating point and prints op_check_lsb, the larger difference of codes 0 and 255 from the sweep. Above 0.01 LSB the run prints `invalid` for its figures. A middle state that is not a solution is not seen by this check, only by INL and DNL. Both sweeps give the same figures on the stand-in block of the bench's tests.

Only the outputs and a few probes are saved, because the control loop slows down badly on a plot that holds every node.

## Results

All dc rows are met on the schematic at every corner and in every mismatch sample. The figures below come from the `signoff run signoff/gazlay.toml` of a `.ci/run` on a clean clone of commit 6d09e58 (2026-12-20), which ran the dc bench on build/xschem/mixdac.spice, the block with the cascoded drivers (963 devices), at the five corners of the specification, nominal and with 40 mismatch samples each. The sample columns were read from the run folders of that sign-off.

| Corner | Full scale (mA) | INL, nominal (LSB) | DNL, nominal (LSB) | Worst INL of 40 samples (LSB) | Worst DNL of 40 samples (LSB) | Samples with INL of 0.5 LSB or less | Worst carry error (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 3.973 | 0.0055 | 0.0059 | 0.168 | 0.135 | 40 of 40 | 1.3e-04 |
| ss_cold | 3.967 | 0.0114 | 0.0125 | 0.200 | 0.165 | 40 of 40 | 1.8e-02 |
| ss_hot | 3.974 | 0.0126 | 0.0134 | 0.139 | 0.116 | 40 of 40 | 6.3e-05 |
| ff_cold | 3.974 | 0.0021 | 0.0029 | 0.206 | 0.160 | 40 of 40 | 2.4e-06 |
| ff_hot | 3.978 | 0.0040 | 0.0040 | 0.138 | 0.110 | 40 of 40 | 5.4e-04 |

Full scale stays within 3.949 to 4.008 mA over all samples, against 3.6 to 4.4 mA. The worst INL of any sample is 0.206 LSB (ff_cold, sample 28), so inl_yield is 1 at every corner against 0.9, and DNL stays under the 0.25 LSB stretch limit. The nominal figures are the same as before the drivers were cascoded, since no driver carries output current in a held state, while the samples draw new mismatch because the block has more devices. The carry error is largest at ss_cold (0.018 LSB, against 0.1). Code 128 puts 11.7 mV less on OUTP than state 12 of the walk, and we take the error to be the cells' finite output resistance, though that was not simulated apart. Only the ff_cold runs print op_check_lsb now, at most 1.9e-06 LSB.

The nominal runs also give the data-switch gates of T[7]: DP sits within 1.1 mV of ground at code 0 (the most at ff_hot, from leakage) and within 0.1 mV of 1.8 V at code 255, and DN the other way, at every corner.

## The tran testbench

benches/tran.sch drives the block from plain sources and loads each output with 50 ohm to VDDA. LO and CLK reach the block's pins through buffers of real devices drawn in the testbench, and only the buffers' inputs come from ideal sources. The sources carry placeholder waveforms in the schematic, and the control block writes every waveform with `alter` from a few timing values and the code table, so the power-up sequence, the clocks and the data all follow from one place.

### LO and CLK buffers

Each of LOP, LON and CLK passes through two inverters of nfet_01v8 and pfet_01v8 at L = 0.15 um, standing for the last stage of the tile's LO and clock trees. The LO load is the LO NAND inputs of the nineteen cells, about 290 um of gate (a 16-unit cell takes 12 um of pfet and 6 um of nfet on each LO pin), so the last LO inverter (48/16 um) drives a fan-out of about four and a half and its predriver (12/4 um) one of four. The CLK load is the clock inverter and the two transmission-gate nfets of each latch, about 65 um of gate, driven by 12/6 um after 3/1.5 um. The ideal inputs have 50 ps ramps. The buffers run from VDD through the 0 V source Vbuf, so their current is printed apart (buffer_mw) and stays out of power_mw. At the pins this gives these edges, 20 to 80 %, in the runs of Transient results.

| Corner | LO rise | LO fall | CLK rise | CLK fall |
|---|---|---|---|---|
| tt | 76 ps | 70 ps | 69 ps | 51 ps |
| ss_cold | 80 ps | 66 ps | 73 ps | 49 ps |
| ss_hot | 85 ps | 84 ps | 76 ps | 59 ps |
| ff_cold | 67 ps | 57 ps | 63 ps | 45 ps |
| ff_hot | 77 ps | 77 ps | 68 ps | 57 ps |

The LO pull-ups are three times the pull-downs, which keeps the LO rise and fall within 15 ps of each other. With the pull-ups only twice as wide the rise was 22 ps slower than the fall at tt, and the LO feedthrough was 4.5 dB worse at tt and 3 dB worse at ss_hot (scratch runs of the record at tt and ss_hot, same design).

### Power-up and record

The bench runs in two parts. The first is the power-up. It starts from the operating point with every source at 0, so every node starts at 0, and it runs with a largest step of 1 ns.

| Time | Event |
|---|---|
| 0 to 10 ns | VDDA ramps up, everything else is at 0 |
| 20 to 70 ns | IREF ramps to 125 uA, and VBS charges the source gates and the bias decoupling with nothing switching |
| 1.00 to 1.05 us | VDD ramps up, with the LOP and CLK buffer inputs high, LON's low and the data at the first code |
| 1.05 to 1.48 us | everything static while VBS relaxes after the units leave triode |
| 1.48 to 1.51 us | LO, CLK and the data start, for the first five samples |

The nodesets of the deck only steer the second part's operating point. ngspice takes nodesets as the initial state under `uic`, so the power-up does not use it, and the figure start_mv (the largest saved node voltage at the start of the power-up) shows that it starts from zero. A 1 ns step over the first edges read the switch voltages up to 59 mV high (a probe at ss_cold gave 1.933 V at 1 ns against 1.874 V at 10 ps on the same edge), so the pacing source Vpace puts a time point every 40 ps (`tpace`) from the end of the hold to the end of the part. The pacing adds about 27 s to a run at tt (261 s against 234 s without it, one run each of the exported deck through scripts/run_bench.sh, on a shared machine). Pacing every 20 ps took 283 s and read the power-up figure 4.4 mV lower.

The second part starts again from the operating point with the supplies, IREF and the inputs at their held levels, with LO and CLK stopped (nodesets on IREF, VBC, VC and the outputs), and runs the clocks and the record with a largest step of 20 ps, chosen by the step study below. Sample n starts at (1 + n) Ts, with Ts = 1/196 MHz. The LO and CLK start after one sample, then come two settling samples and the 32-sample record. The CLK buffer input rises Ts/16 after the start of each sample (`clkphase`), and the data for a sample is launched 150 ps after the falling edge of the CLK buffer input before it, with 100 ps ramps, as a front end clocked on the falling edge would do. The CLK buffer delays the falling edge by 104 to 136 ps over the four extreme corners (Latch timing at the limits), so at the pins the data crosses mid-rail 64 to 96 ps after the falling CLK edge, inside the port table's window. The LO edges fall on multiples of Ts/4, LOP rising at each sample start. The two settling samples repeat the last two codes of the record, so the record is periodic.

The record does not start where the power-up ended. Its first state is the operating point at the held levels, where the NAND stack nodes that leakage holds in the power-up settle elsewhere (50 to 69 mV away on the first bench). The first edges after a real power-up are simulated in the first part instead, and the switch-voltage row covers both parts.

### Code table

The code table is a full-scale sine at bin 3 of the 32-sample record (18.375 MHz). Bin 3 has no common factor with 32, so every sample falls on its own phase of the tone (IEEE Std 1241, coherent sampling). The sine is sampled k/64 of a sample late, c[n] = floor(127.5 + 127.5 sin(2 pi 3 (n + k/64) / 32) + 0.5). At phase 0 a sample on a zero crossing sits exactly on 127.5 and rounds up, which put the old table's mean at 127.5625 and an ideal -59.8 dBc line on the LO bin. scripts/record_benches.tcl tries every k from 0 to 63, drops each k that puts a level on a rounding tie or leaves the mean off 127.5, and keeps the one with the lowest largest spur in the table's plain DFT (the lowest IM3 products for two tones). For the tran bench this is k = 28, which gives 160 223 254 242 192 120 50 7 4 43 110 183 238 255 229 169 95 32 1 13 63 135 205 248 251 212 145 72 17 0 26 86. The phase matters as much as the bin: over the 64 offsets the ideal SFDR of bin 3 of 32 spans 52.3 to 60.0 dB.

The control block echoes the table to codes.txt and the CLK phase to timing.txt, linearizes the differential output v(OUTN) - v(OUTP) on a grid of Ts/128 and writes the record to record.txt. cace/scripts/spectrum.py reads the three files after the run (the bench's `post` in signoff/gazlay.toml) and prints the spectral figures. It fails on a missing or garbled file, on a CLK phase outside 0 to 1, and on a tone bin that shares a factor with the record length.

### Figures

| Figure | Meaning |
|---|---|
| sfdr_dbc | upper sideband against the largest other bin within LO plus and minus Fs/2, the LO bin and both tone sidebands left out |
| sfdr_ideal_dbc | the same on the ideal record of the code table with the bench's data timing, the 8-bit floor of this record |
| lo_feedthrough_dbc | the LO bin against the upper sideband |
| vds_max_v | largest absolute drain-source voltage of every nfet_01v8 and pfet_01v8 of the block (42 per cell, 798 in all) over both parts |
| vds_power_v, vds_power_ns | the same over the power-up alone, and its time from the start of the power-up |
| vds_record_v, vds_record_ns | the same over the record part, and its time from the start of that part |
| vds_devices | the number of devices the measurement read in a part |
| start_mv | largest saved node voltage at the start of the power-up |
| power_mw | mean power from VDDA and VDD over the record, loads and IREF included, the LO and CLK buffers left out |
| buffer_mw | mean power of the LO and CLK buffers over the record |
| lo_rise_ps, lo_fall_ps, clk_rise_ps, clk_fall_ps | 20 to 80 % edges at the LOP and CLK pins |
| vbs_ripple_mv | peak-to-peak VBS over the record |
| drift_ua | total output current over the first four samples of the record minus the last four |

The control block lists every 1.8 V device of a cell by its drain and source nets (`pairdevices`, `updevices`, `downdevices`, `datadevices` with their nets), saves every net that the lists name, and takes the largest |Vds| per device and part. The log names the worst device and its time in each part, for example `vds in the record: 1.93106 V on xdut.xb0.xlatch.xnt2 at 18.476 ns` (since the cell was split into stack and drivers, the same device is xdut.xb0.xdrivers.xlatch.xnt2). A device whose net was not saved makes the bench print `vds_max_v = invalid`. tests/test_vds.py checks the lists against every nfet_01v8 and pfet_01v8 of the flat block netlist, so a device added to a cell without a line in the bench fails the tests, and runs the bench on stand-in cells with known voltages: a driver device just past and just under 1.98 V, the worst of two devices in both orders, a missing net, the worst in either part with its time, and start_mv against a node held at -0.25 V.

The spectrum script works on one coherent record with a rectangular window. The LO is bin 64 of the 32-sample record and the upper sideband bin 67. For the ideal record it holds 2c - 255 from each CLK rise to the next and multiplies it by a plus and minus one LO on the same grid, LOP rising at each sample start. Its tests (tests/test_spectrum.py) feed it synthetic records with spurs at known levels and check the ideal figures against a hand calculation from the plain DFT, the hold and the LO harmonics within 0.01 dB: 60.01 dB with the bench's timing, 58.51 dB with the data aligned to the LO edges. The plan's 54.3 dB and 60 dB belong to phase-0 tables with data aligned to the LO edges, whose means are off mid-scale. With the bench's timing those tables give 55.57 dB and 60.33 dB.

benches/twotone.sch is the same bench with a 128-sample record of two tones at -6 dBFS at bins 9 and 11 (k = 15, 63.75 codes each), so the IM3 products fall at bins 7 and 13, clear of the second-order products. It starts at the record (`let firstpart = 1`), because the power-up and its switch voltages belong to the tran bench, and its vds_max_v covers the record alone. The spectrum script run with `--twotone` prints im3_dbc, the larger of the products against the smaller tone, and im3_ideal_dbc. The bench is written from benches/tran.sch by `tclsh scripts/record_benches.tcl benches/twotone.sch 128 9,11`, which changes only the title, the record length, the code table and firstpart, and a unit test checks that the committed file is what the script writes. It is the [[bench]] twotone of signoff/gazlay.toml and runs at tt only, as the im3 row asks. `make records256` uses the same script for its 256-sample records at bin 19 and bins 19 and 21 (doc/records256.md).

## Transient results

These come from the `signoff run signoff/gazlay.toml` of a `.ci/run` on a clean clone of commit 6d09e58 (2026-12-20): the tran bench at the five corners and the twotone bench at tt, on the block with the cascoded drivers, the LO and CLK buffers, the power-up from zero with its first edges paced every 40 ps, and the record at 20 ps. The device and time behind each vds figure were read from the run logs of that sign-off.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| sfdr_dbc | 56.84 dB | 56.63 dB | 55.15 dB | 56.24 dB | 57.39 dB | 45 dB or more |
| lo_feedthrough_dbc | -50.50 dBc | -53.12 dBc | -46.23 dBc | -55.95 dBc | -50.00 dBc | -40 dBc or less |
| vds_max_v | 1.914 V | 1.928 V | 1.931 V | 1.868 V | 1.888 V | 1.98 V or less |
| vds_record_v | 1.914 V | 1.928 V | 1.931 V | 1.867 V | 1.888 V | |
| vds_power_v | 1.904 V | 1.921 V | 1.909 V | 1.868 V | 1.881 V | |
| power_mw | 18.92 mW | 18.88 mW | 19.00 mW | 18.86 mW | 19.06 mW | 25 mW or less |
| buffer_mw | 1.32 mW | 1.25 mW | 1.36 mW | 1.31 mW | 1.43 mW | |
| vbs_ripple_mv | 0.56 mV | 0.57 mV | 0.55 mV | 0.60 mV | 0.61 mV | |
| drift_ua | -1.0 uA | -1.4 uA | -1.0 uA | -0.3 uA | -0.6 uA | |
| start_mv | 6e-40 mV | 5e-75 mV | 5e-15 mV | 2e-64 mV | 1.1e-05 mV | |

The worst device is the second transmission gate of a binary cell's latch (XNt2 and XPt2, between qb and db) at every corner, in the record at 8.3 to 18.5 ns, where a data edge lands on db while the latch holds qb. In the power-up the worst is the same gate at the first data edges after the hold, 1487.8 to 1498.1 ns. The LO NANDs, which reached 2.07 V on the first bench, stay under 1.6 V. The reviewer's probes put the data inverter's pull-up at 1.932 V with data 100 ps after the falling CLK edge and the keeper's pull-up at 1.925 V with buffered data at the clock edge (doc/design_review.rst, finding 23.3), and the bench does not sweep the data alignment, so the margin to 1.98 V is about 50 mV, not the 49 to 112 mV of this table.

The ideal SFDR of the code table with the bench's timing is 60.01 dB at every corner. The measured SFDR is 2.6 to 4.9 dB under it, and the largest spur at tt is a second harmonic of the circuit at LO plus and minus 6 bins. LO feedthrough is worst at ss_hot, 6.2 dB inside the limit. The twotone bench at tt gives im3_dbc = -68.73 dBc against the stretch limit of -55 dBc, with -66.72 dBc for the ideal record, and its vds_max_v over the record is 1.913 V. `make records256` runs the same benches at tt with 256-sample records (doc/records256.md): a tone at bin 19 gives SFDR 61.48 dB against an ideal 64.22 dB and LO feedthrough -52.16 dBc, and two tones at bins 19 and 21 give im3_dbc = -65.76 dBc against an ideal -66.91 dBc.

The old and new code tables side by side, at tt unless named. The old tables' measured figures come from `signoff sim` runs of the previous design (commit 5fd5c42 for tt, b7d8b2d for ss_hot and im3), the new ones from the CI run above, and the ideal figures of the old tables with the bench's timing from the new spectrum script.

| Figure | Old tables (bin 2 of 32, bins 10 and 11 of 128) | New tables (bin 3 of 32, bins 9 and 11 of 128) |
|---|---|---|
| Table mean | 127.5625 and 127.5078 | 127.5 and 127.5 |
| sfdr_ideal_dbc, data aligned to the LO edges | 52.99 dB | 58.51 dB |
| sfdr_ideal_dbc, the bench's timing | 54.86 dB | 60.01 dB |
| sfdr_dbc | 54.64 dB | 56.84 dB |
| lo_feedthrough_dbc | -50.60 dBc | -50.50 dBc |
| sfdr_dbc, ss_hot | 55.13 dB | 55.15 dB |
| lo_feedthrough_dbc, ss_hot | -45.39 dBc | -46.23 dBc |
| im3_ideal_dbc, the bench's timing | -68.49 dBc | -66.72 dBc |
| im3_dbc | -63.30 dBc | -68.73 dBc |

The old table's own LO line (-59.8 dBc) was in antiphase with the circuit's and hid 2.2 dB of it. With the new table and the previous drivers the tran bench read -45.95 dBc at tt and -41.52 dBc at ss_hot (`signoff sim` on commits 4f52419 and 52d3130), and SFDR was set by a second harmonic of the circuit. The LO feedthrough depends on how evenly the latch's two sides switch. With the data inverter's pull-down cascoded at its old width it fell to -38.0 dBc at tt and -34.6 dBc at ss_hot (`signoff sim` on commit 305b08b), and the wider data inverter and balanced LO edges brought it to the figures above.

Power is 18.92 mW at tt. The mean over the record includes IREF and the 50 ohm loads and leaves out the testbench's LO and CLK buffers. As a check on the figure, a plain operating point of the block at tt with the inputs held (code 37, LOP and CLK high), run by hand in ngspice with signoff's model header on the earlier drivers, drew 4.806 mA from VDDA (15.86 mW) and 0.04 uA from VDD. The tran record at tt draws 4.806 mA from VDDA (15.86 mW), since the current from VDDA does not depend on the code, the LO or the drivers, and 2.433 mA from VDD into the block (0.735 mA of it belongs to the buffers and is subtracted), so the block's own switching takes 1.698 mA (3.06 mW), against 1.240 mA with the drivers before the cascodes. The cell study's hand estimate of the block's power, which adds every block's worst case, is 25.37 mW (doc/cell_study.md), over the limit, while the simulated figure stays 6 mW under it.

With the cascode-gate fault (tests/faults/cascode_gate_high.patch, every output cascode gate on VDDA) the sign-off's faults check of the same CI run gave vds_max_v of 2.50 V (tt), 2.35 V (ss_cold), 2.60 V (ss_hot), 2.45 V (ff_cold) and 2.73 V (ff_hot), each on a quad switch of xb0 in the power-up, 214 to 332 ns after the start, while VDD is off. That is more than the 2.06 to 2.32 V of the earlier bench, whose power-up started from the nodesets and not from zero. The LO NANDs sit on VDD with no reduced low level, and their cascodes are off with VDD, so the LO gates stay at 0 V while VDD is off and the fault stays visible.

### Latch timing at the limits

The README's port table asks for data stable from 100 ps before the rising CLK edge to 0 ps after the falling edge, from the cell bench cell_timing (doc/cell_study.md, Latch timing). `scripts/latch_limits.sh FOLDER CORNER...` runs the record part of the tran bench with every data input valid only in that window, measured at the 50 % points of the 100 ps edges, and carrying the complement of its bit outside it. The window is placed on the CLK pin, behind the testbench's CLK buffer, so each corner starts with a three-sample run that measures the buffer's delay at 50 %. The script then reads the data-switch gates DP and DN of all nineteen cells 200 to 240 ps before the next window opens, after the latch has held through CLK low, and counts the bits on the wrong side of 0.9 V. One extra sample after the record lets the last record sample be held too.

| Corner | Wrong bits | Bits checked | Smallest gate margin to 0.9 V | CLK buffer delay, rise / fall | Run time |
|---|---|---|---|---|---|
| ss_hot | 0 | 608 | 0.890 V | 124.2 / 135.5 ps | 228 s |
| ff_hot | 0 | 608 | 0.889 V | 102.7 / 115.8 ps | 219 s |
| ss_cold | 0 | 608 | 0.893 V | 115.6 / 134.0 ps | 233 s |
| ff_cold | 0 | 608 | 0.886 V | 94.3 / 104.1 ps | 242 s |

These runs used the bench and the cascoded drivers of commit 1c15c97, exported to a deck and run through scripts/run_bench.sh on 2026-12-20, up to three at a time beside other runs. With the hold window 100 ps too short (data leaving 100 ps before the falling edge) the same check on an earlier bench at ff_hot found all 608 bits wrong, so it sees a latch that takes the next code. It cannot see a setup violation, because the latch is open for all of CLK high and takes late data before it closes. Setup is therefore defined by the cell bench's crossing time (cell_timing, at most 78 ps with the cascoded drivers), and the block run shows the hold side. The runs with a short window were study runs on an earlier bench and were not repeated on this one.

### Step study

The largest step of the record sets both the spectrum's accuracy and the run's cost. `scripts/tran_steps.sh FOLDER STEP...` runs the exported tran bench at tt with only the record's step changed, through scripts/run_bench.sh, and then the spectrum script. Every run has the same power-up, and the record starts from its own operating point. These runs were made on 2026-12-20 on the bench of commit 6d09e58 (LO and CLK buffers, cascoded drivers, bin 3), all four at once while a CI run and other runs shared the machine, so the run times are only a guide.

| Record step | SFDR | LO feedthrough | SFDR against 2 ps | LO feedthrough against 2 ps | Run time |
|---|---|---|---|---|---|
| 2 ps | 56.93 dB | -50.69 dBc | | | 1662 s |
| 10 ps | 56.89 dB | -50.47 dBc | -0.04 dB | +0.22 dB | 418 s |
| 20 ps | 56.84 dB | -50.50 dBc | -0.09 dB | +0.19 dB | 285 s |
| 40 ps | 57.48 dB | -50.98 dBc | +0.55 dB | -0.29 dB | 278 s |

Only 10 ps and 20 ps keep both figures within 0.3 dB of the 2 ps run, so the bench runs its record at 20 ps (`let tmax = 20p`), as the first study on the bench of commit 2f0311f (bin 2, ideal LO edges) had found: 20 ps was within 0.15 dB and 0.13 dB of its 2 ps run there, and 40 ps 0.32 dB and 0.48 dB off. The 2 ps reference was not checked against a finer step. For the two-tone record a run at 40 ps gave im3_dbc = -67.06 dBc against -68.73 dBc at 20 ps (tt, commit b043e17), so the twotone bench keeps 20 ps too.

## Run times

The sign-off's time is a critical path, not a sum. signoff starts the simulator runs in the order of the specification's rows, not of the benches in signoff/gazlay.toml. A small project of three benches with one row each, run with `signoff run --only spec -j 1`, started its runs in the rows' order whichever order its [[bench]] tables stood in, and a `minutes` setting did not move a bench forward. The rows come from the locked limits file, where im3 stands last, so the twotone run starts only once every dc run of inl_yield is under way and ends the spec check alone. It cannot be put first. The fault check then runs the three faults side by side, and signoff gives each an equal share of its jobs. The guard ring fault ends in seconds and the cascode-gate fault after its five tran runs, while the wider-MSB fault reruns the 200 sample runs of inl_yield on its share.

### Budget of one whole sign-off

The table comes from the `signoff run signoff/gazlay.toml` of a `.ci/run` on a clean clone of commit c371f24 (2026-12-20), on this 8-core machine with 16 jobs, with nothing else running but a few single runs of the dc bench for 15 minutes of the spec check. Each run's time is from its command file to the last line of its log. The machine ran 16 simulations on 8 cores for most of the check, so a run's wall time is about twice its CPU time, and the core-seconds column is half the summed wall time, an estimate.

| Check | Bench | Corner | Samples | Runs | Wall seconds each, median (range) | Core-seconds |
|---|---|---|---|---|---|---|
| spec | dc | tt | nominal and 40 | 41 | 57.0 (19.9 to 86.0) | 1119 |
| spec | dc | ss_cold | nominal and 40 | 41 | 21.0 (12.3 to 32.1) | 441 |
| spec | dc | ss_hot | nominal and 40 | 41 | 8.1 (5.9 to 13.3) | 169 |
| spec | dc | ff_cold | nominal and 40 | 41 | 103.1 (53.0 to 179.1) | 2056 |
| spec | dc | ff_hot | nominal and 40 | 41 | 6.7 (4.7 to 9.7) | 142 |
| spec | tran | each corner | nominal | 5 | 557.3 (549.7 to 634.9) | 1444 |
| spec | twotone | tt | nominal | 1 | 683.9 | 342 |
| fault cascode_gate_high | tran | each corner | nominal | 5 | 426.6 (397.5 to 446.7) | 1069 |
| fault msb_wider | dc | tt | 40 | 40 | 24.9 (13.8 to 38.8) | 491 |
| fault msb_wider | dc | ss_cold | 40 | 40 | 13.1 (8.7 to 23.1) | 282 |
| fault msb_wider | dc | ss_hot | 40 | 40 | 8.3 (6.8 to 16.2) | 175 |
| fault msb_wider | dc | ff_cold | 40 | 40 | 67.3 (34.2 to 89.7) | 1345 |
| fault msb_wider | dc | ff_hot | 40 | 40 | 3.6 (2.9 to 5.4) | 74 |

The spec check took 1353 s and the fault check 957 s, and the whole `.ci/run` 2449 s (40.8 minutes), of which building, exporting and the unit tests took about 4 minutes. That is over the 30 minutes asked of it. The simulations come to about 9150 core-seconds, so a 2-core machine needs at least 4575 s (76 minutes) for them alone, over the 60 minutes that CI allows. The `.ci/run` of commit 6d09e58, with the same benches and design, took 1785 s (29.8 minutes: spec 1048 s, faults 568 s) on the same machine while six other simulations ran beside it for most of its length, so the machine's own speed moved by a third between two runs an hour apart, and neither figure is a firm measure. A third `.ci/run`, on a clean clone of commit 5ad44fd with nothing else running, took 2244 s (37.4 minutes: spec 1252 s, faults 756 s). The Makefile then went from two to three jobs per core (SIGNOFF_JOBS), so that the wider-MSB fault gets eight jobs of its own and the twotone run starts a little earlier. Each simulator process holds about 0.75 GB, and 24 of them used 17 GB of the machine's 23 GB. A `.ci/run` on a clean clone of that commit, d9374c2, with nothing else running took 1913 s (31.9 minutes: spec 1162 s, faults 560 s), still over the 30 minutes. The CI run of commit 43a1b25 at the end of that session, which changed only documents and a pending reason after d9374c2, passed in 1762 s (29.4 minutes), and the gmin setting at tt (Making a run fast) came after it. The `.ci/run` of commit a39edbe, on a clean clone with that setting and with the layout cells of doc/cell_layout.md added to the sign-off's drc, lvs and pex, took 1947 s (32.5 minutes: spec 1177 s, faults 608 s) while one other worker built layouts and ran drc and lvs with two jobs beside it. The `.ci/run` of commit 37d6421, with the array's VSS grid, the own RC netlists and `make check-rc`, took 1941 s (32.4 minutes: spec 1107 s, faults 573 s) while one other worker drew layouts beside it, and its build and unit tests took about 260 s, of which pytest took 174 s. The `.ci/run` of commit db143bf, with the block layout added to the build and nothing else running on the machine, took 1789 s (29.8 minutes: spec 1020 s, faults 506 s), inside the 30 minutes, though by 11 s only. The next `.ci/run`, on a clean clone of 92a7a8a, which changed only a report script, its test and documents, took 2388 s (39.8 minutes: spec 1323 s, faults 822 s) with no other work on the machine, so the machine's own speed still moves the time by a third and the 30 minutes are not reliably met. The gmin setting did not shorten the spec check, whose end is set by the twotone run. All six runs caught all three faults.

Three things make the runs longer than before. The drivers' cascodes (doc/design_review.rst, finding 23) leave a node between each cascode and its pull-down that only leakage holds while both are off, and Newton needs about four times the iterations per state of the dc walk: 2762 against 651 at tt, and 10.3 s against 4.4 s of CPU for a run through `signoff sim`. The tran bench now runs 798 devices of 1.8 V, the LO and CLK buffers, the first five samples of the power-up at a fine step, and saves every net of every 1.8 V device. The twotone bench runs alone at the end of the spec check for about 9 minutes, as above.

| Run | Best single figure with the cascoded drivers | Target |
|---|---|---|
| dc, tt | 4.1 s (`signoff sim`, gmin 1e-11 S, commit 708e7d1, machine nearly idle); 10.5 s before it, beside CI's twotone run | 4 s |
| dc, ff_cold | 41.2 s (`signoff sim`, commit 43a1b25, machine nearly idle); 64.6 s beside CI's twotone run | 4 s |
| tran, tt | 234 s without pacing, 261 s with it (scripts/run_bench.sh, shared machine) | 90 s |
| twotone, tt | 538 s CPU (`signoff sim`, shared machine, commit b043e17) | 360 s |

Three more attempts on the critical path were measured on 2026-12-20 with `signoff sim` on scratch copies of the decks of commit c798aa1, two runs side by side while other work used up to six cores. The twotone run with a largest step of 40 ps instead of 20 ps took 480 s against 592 s, but moved im3_dbc from -68.73 dBc to -67.06 dBc, so the step stays at 20 ps. Without its 475 saved cell nets and the switch-voltage loop, which the im3 row does not need, the twotone run took 785 s against 779 s with them (run through scripts/run_bench.sh), so saving and measuring cost nothing worth removing. At ff_cold the carried sweep in four temperature steps with gmin of 1e-10 S or 1e-9 S took 182.7 s and 186.3 s of CPU for the nominal run and two samples, against 158.9 s for the bench as it is (eight steps, default gmin), and six steps with 1e-11 S failed in ngspice's own range check of the stepped temperature.

Two settings were tried against the slower dc walk on scratch copies of the tt run deck. `rshunt` of 1e12 ohm on every node made it slower (5091 iterations) and 1e10 ohm moved the carry figure by 5e-5 LSB. `gmin` of 1e-10 S cut the tt run to 1028 iterations but made the ff_cold run slower (104.8 s against 64.6 s). Neither is used.

### Earlier measurements

The times below come from single runs of `signoff sim signoff/gazlay.toml BENCH --schematic --corner C --samples 0`, timed with `/usr/bin/time`, on 2026-12-20, before the drivers were cascoded. The column "1317 devices" is the block as first drawn, with every unit finger of the source array an instance of its own. The column "811 devices" is the block with each array source as one instance (The split between cells and array). The machine was shared with other runs unless the table says idle.

| Run | 1317 devices | 811 devices | Target |
|---|---|---|---|
| dc, tt | 10.7 s idle, 16.0 s shared | 6.9 s idle, 3.2 s (three runs, shared, without the warm plain operating points) | 4 s |
| dc, ss_hot | 14.2 s | 8.1 s, 2.9 s (the same) | 4 s |
| dc, ff_hot | 13.5 s | 8.6 s, 3.1 s (the same) | 4 s |
| dc, ss_cold | 18.9 s | 9.2 s, 4.1 s (the same) | 4 s |
| dc, ff_cold (carried sweep) | 73.9 s, 64.0 s idle | 30.8 s, 16.7 s (the same) | 4 s |
| tran, tt, one part at a 200 ps step | 490 s | 195 s | 90 s |
| tran, tt, power-up at 1 ns and record at 40 ps | | 169 s | 90 s |
| tran, tt, power-up at 1 ns and record at 20 ps, ideal LO and CLK | | 132 s idle, 236 s shared | 90 s |
| twotone, tt, record at 20 ps | | 734 s | 360 s |

A `.ci/run` on a clean clone of commit b86df2c (record at 20 ps, 16 jobs) passed in 37 min 57 s on the same 8 cores with nothing else running: the spec check took 1357 s and the fault check 788 s.

### Where a dc run spends its time

We profiled the tt run in ngspice with `rusage` and `perf`.

| Part | Measured at tt |
|---|---|
| Reading the deck (1314 kit device instances of the flat block) | 5.2 s, about 3 ms per instance, mostly in the kit's per-instance parameter and model set-up |
| First plain operating point (code 0) | 67 Newton iterations, 0.5 s |
| Sweep, first point from scratch | 67 iterations |
| Sweep, each further state | about 28 iterations, at 6 to 8 ms each |
| Last plain operating point (code 255) | 42 iterations |

This profile was taken on the block of 1317 devices. The parse alone was over the 4 s target. With the array written as one instance per source the block has 811 devices, about 780 of them in the cells, because the LO buffers and data drivers are cross-coupled NAND pairs, and a tt run takes 6.9 s.

### Attempts at the dc target

1. One `dc` sweep of the walk selector, hs behaviour cleared after parsing, KLU, nodesets (the bench as first built): 13.6 s at tt, 22 s at ss_cold and 61 s at ff_cold with the machine idle.
2. `bypass=1` for the sweep only, with both plain operating points and the carried sweep at ff_cold left without it: 10.7 s at tt with the machine idle, INL moved by 8e-7 LSB. This is the bench as it stands.
3. A study of the sweep itself. Each state costs about 28 Newton iterations whatever the code. With the latch and drivers replaced by linear controlled sources, in a scratch deck only, a state still took 16 to 26 iterations, so the analog nodes of the switched cell set most of it. A state repeated between two sweep points costs 25 iterations too, because ngspice predicts each point from the last two, so the previous cell's flip is extrapolated. At ff_cold every full-swing edge of a 1.8 V nfet into a high-ohmic load (even a single W=2 um device with 30 kOhm) stalls Newton at -40 C on the fast and typical models, and each state falls back to gmin stepping. We tried a plain sweep (134 s), the carried sweep from 27 C in 1, 2 and 4 steps (132 s, 136 s and 54 s, the first two falling back anyway), starting the carry at 0 C or -10 C (284 s and 185 s, the scratch point fails there) and `itl2`, `noopiter` and `gminsteps` settings (104 s to 235 s). The 8-step carry stays, at 61 s idle.

4. The source array as one instance per source, with its unit fingers as mult (The split between cells and array). The block went from 1317 to 811 devices, the parse time and the cost of each Newton iteration fell with it, and every dc run became 35 to 58 % faster: 6.9 s at tt with the machine idle, 8.1 to 9.2 s at the other corners and 30.8 s at ff_cold. At ff_cold we tried the carry again in 3, 4 and 6 steps in scratch copies of the run deck. Three steps fell back to gmin stepping, four took 33.7 s with the same figures as eight, and six ended on a state that is not a solution (a full scale of 0.016 mA, which op_check_lsb shows as 255 LSB). The eight-step carry stays.

5. The fast-cold stall bisected, and the plain operating points dropped where they are not needed (Making a run fast). The stall was bisected on scratch copies of the ff_cold run deck, with sweeps that keep one state. It stayed with the LO NANDs replaced by ideal sources and went away with the latches replaced by ideal sources. One latch (T[7]) brought it back, and so did that latch alone with its inputs and VDD held. One nfet_01v8 of W = 2 um and L = 0.15 um, fully on with 0 to 300 uA on its drain, falls back at ff and sf from -20 C down. No setting changed it (itl1 = 1000, reltol = 1e-2, vntol = 1e-3, abstol = 1e-6, gmin = 1e-8, gshunt = 1e-9, gear, noopiter, Sparse instead of KLU, the bin's body resistance or junction model off), and its gds matches the slope of its current. On the block, 20 points of one state after the operating point took three fallbacks of about 630 iterations each and 19 iterations for the other 17, so an unchanged state does not stall by itself. Lengthening every nfet_01v8 of W of 0.9 um or more to 0.17 um made it worse (22 fallbacks in 21 points), so the carried sweep stays. Every figure of the five nominal runs stayed the same to ten digits. Through `signoff sim`, three runs each on a shared machine, on the block of 811 devices, a run took 3.2 s at tt (3.6 s before), 4.1 s at ss_cold (5.3 s), 2.9 s at ss_hot (3.2 s), 3.1 s at ff_hot (3.6 s) and 16.7 s at ff_cold (18.1 s). The ff_cold run stays about five times a tt run, against the goal of twice.

The cells alone hold about 930 devices since the drivers were cascoded (Transient results), and their parse and a 21-state walk do not fit in 4 s on this machine, so the dc target is out of reach for this block. The best figures stand in signoff/pending under review:runtime_budget.

## The wider-MSB fault

tests/faults/msb_wider.patch makes the 32 unit fingers of source H, which feeds T[7], 9.6 um wide instead of 8 um (the W of the one instance of source H, whose mult is 32). Worked by hand, T[7] then carries 3.2 units too many and the INL reaches 3.2 x 127 / 258.2 = 1.57 LSB at codes 127 and 128. One run of the bench at tt on the patched block gives 1.54 LSB at code 128 and inl_pass 0, and tests/test_dc.py repeats that run. It is the [[fault]] msb_wider of signoff/gazlay.toml, with the build `make schematics`. In the CI run of commit b86df2c (Run times) inl_yield caught it with a yield of 0 at all five corners.
