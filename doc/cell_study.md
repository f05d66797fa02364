# Cell study

These notes size the current cell and its bias branch of the mixing DAC on the schematic, before any of it is laid out. Every figure below comes from `make -j3 study` on branch study2 at commit 1c15c97, run on 2026-12-20 (5.4 minutes, one ngspice thread per run, three runs at a time). That tree holds the cascoded pull-downs of commit e2e0b77 and the data inverter of commit d03b8a1, both described under The cell. The run covers the ten testbenches of the study at the five corners of the specification (tt at 27 C, ss and ff at -40 and 125 C, VDD 1.8 V, VDDA 3.3 V). Each run has its own folder, build/study/BENCH/CORNER, and the Cell study results hold every printed figure of that run. The schematics are described in the Cell schematics notes. Where the text compares with an earlier drawing, it names the run that gave the earlier figure. The run before the cascodes is the `make study` of 2026-12-20 with the bias decoupling, committed in b86df2c, and "before the cascodes" below means that run.

Against that run the cascodes and the resized data inverter left every operating point, the stress bench's worst switch voltages and the matching unchanged. The transient figures moved a little. At a data edge X dips up to 4 mV further in the MSB cell and 4 to 18 mV further in the one-unit cell, and at an LO edge 1 to 5 mV further in both. The LO gate edges are up to 18 ps slower, and the cells draw 31 to 41 % more from VDD. The latch's worst setup time went from 74 ps (ss_hot) to 78 ps (ss_cold, 16 units), still under the 100 ps that the block promises (see Latch timing).

The cell study benches have no kit resistors or capacitors, so the corners' res and cap settings do not apply here. The extracted block will bring them in.

## The cell

One schematic serves all nineteen cells through its parameters. The MSB cell has units=16, wsw=wlo=16 um and wcas=20 um, and the binary cells scale all four with their weight (units 8, 4, 2, 1). The unit sources are not in the cell. They sit in the shared common-centroid source array, and each cell's units drain its port CS, so every testbench draws them on CS as one device of 2 × units fingers.

| Level | Devices | Size (MSB) | Job |
|---|---|---|---|
| Source (in the source array) | nfet_g5v0d10v5 | 16 units of two 8/4 um fingers | 250 uA from VBS, into CS |
| Source cascode | MSC, nfet_g5v0d10v5 | 40/0.5 um (2.5 um per unit) | isolates node X from the source line |
| Data switches | M2, M3, nfet_01v8 | 16/0.15 um | steer to A or B |
| LO quad | M4 to M7, nfet_01v8 | 16/0.15 um | commutes A and B onto SP and SN |
| Output cascode | M8, M9, nfet_g5v0d10v5 | 20/0.5 um | holds SP and SN, gate VC |
| Bleeds | MBA, MBB, MBP, MBN | one 8/4 um finger each, gate VBS | about 8 uA on A, B, SP and SN |
| Data latch | transmission gates into a weak cross-coupled pair with cascoded pull-downs | 0.42 to 1.68 um | transparent while CLK is high |
| Data drivers | cross-coupled NAND pair on the latch's qb and q | P 8 um, N 3 um, three in series | DP and DN, each falls only after the other has risen |
| LO buffers | cross-coupled NAND pair, LON to lopi, LOP to loni | P 12 um, N 6 um, three in series | quad gates, each falls only after the other has risen |

The latch passes D and its complement through equal transmission gates into the pair, so q and qb switch at the same moment, and the NAND pair then holds the falling one of DP and DN until the other has risen. In the sizing runs a first version, a clocked inverter with one output taken an inverter later, let both data gates fall together on one edge and pulled node X far down, which is why the latch is symmetric now.

Every nfet pull-down of the latch, the data drivers and the LO buffers has a cascode, a series nfet with its gate on VDD, between it and the output: NC in each NAND, C in each inverter, and Nc1 and Nc2 above the keepers Nk1 and Nk2. A NAND's output rises above VDD at an input edge, because the rising input couples into it through the pull-up's gate-drain capacitance while the output is held only weakly, and the pull-down's stack node has already been discharged. In the tran testbench runs made for commit e2e0b77, without the cascodes, the upper series nfet of an LO NAND saw 2.0 V at tt in the first LO edges after power-up, and the latch's data inverter 2.015 V at ss_cold. The cascode's source cannot rise above VDD less a threshold, so the devices below it stay clear of the 1.98 V limit. The NAND nfets are 1.5 times their former width, so that three in series pull down about as hard as two did, and the clock inverter's nfets are 0.84 um. The data inverter has 1.26 um for its pfet and both its nfets (commit d03b8a1), so that a rising D still reaches qb in time through the cascoded pull-down (see Latch timing).

## The bias branch

IREF (125 uA) flows through a cascode (MRC, half the MSB cascode's width) into eight reference units (MR). The reference units sit in the source array with the cell units, and the branch reaches them through its port NR. The input node is VBS, about 1.07 V at tt, so the tile's reference source needs little headroom. MRC's gate is VBC, so the reference units see the same drain voltage as the array units.

VBS also drives a two-unit copy (MN1, 31 uA) into a 5 V pfet diode MP0 at VDDA. Two pfet mirrors from it feed a diode MQ (2.5/1.5 um), which makes VBC and so places the unit drains (node CS) 0.09 to 0.17 V above the unit's Vdsat, and a stack of two diodes (4/1 um each), which makes VC. There is no ideal element in the branch. When IREF is absent, nothing turns on the pfets, so VBC and VC fall rather than float up to VDDA.

| Corner | VBS (V) | VBC (V) | VC (V) |
|---|---|---|---|
| tt | 1.067 | 1.435 | 2.640 |
| ss_cold | 1.131 | 1.442 | 2.760 |
| ss_hot | 1.031 | 1.522 | 2.657 |
| ff_cold | 1.083 | 1.367 | 2.600 |
| ff_hot | 0.982 | 1.440 | 2.497 |

The VC stack tracks the corners in the direction we need. It is highest at ss_cold, where the LO switches need a high SP to stay saturated, and lowest at ff_hot, where a low VC keeps the idle LO switches away from 1.98 V.

## Headroom (finding 1)

Bench cell_op holds LO and CLK high with data high, so the MSB cell's full current flows through M2, M4 and M8. The rule is X ≥ Vdsat(unit) + Vdsat(cascode) + source-line drop + 0.1 V, with the BSIM Vdsat of each device. The schematic has no source line, so the drop is 0 here and the margin below is what the layout may spend on it.

| Corner | X (V) | Unit Vdsat (V) | Cascode Vdsat (V) | Need (V) | Margin (V) | MSB current (uA) | Error |
|---|---|---|---|---|---|---|---|
| tt | 0.814 | 0.234 | 0.155 | 0.489 | 0.325 | 249.4 | -0.26 % |
| ss_cold | 0.756 | 0.192 | 0.124 | 0.416 | 0.341 | 248.9 | -0.43 % |
| ss_hot | 0.800 | 0.297 | 0.214 | 0.611 | 0.189 | 249.4 | -0.25 % |
| ff_cold | 0.850 | 0.190 | 0.115 | 0.405 | 0.446 | 249.4 | -0.24 % |
| ff_hot | 0.869 | 0.293 | 0.202 | 0.595 | 0.274 | 249.7 | -0.14 % |

The rule holds at every corner, with 0.189 V left at ss_hot. The MSB current stays within 0.43 % of 16 units of IREF/8 (250 uA) against the 2 % target. The unit's own drain (node CS) sits 0.088 V (ss_cold) to 0.166 V (ff_hot) above its Vdsat, and the cascode has 0.157 V (ss_hot) to 0.421 V (ff_cold) of Vds above its Vdsat.

Two changes from the first sizing runs got us here. With 8 um switches and a 20 um source cascode the cascode ran into triode at ss_hot, so the switches went to 16 um, which lifts node A, and the source cascode to 40 um.

## Matching (finding 5)

Bench unit_mm mirrors 40 units from one reference unit fed IREF/8, with the kit's mismatch models and seed 1, and prints the spread (standard deviation over mean) of the 40 drain currents at 0.4 V. Each unit is two separate 8/4 um fingers, as the layout draws it, so each finger draws its own mismatch.

| Corner | Mean unit current (uA) | Spread |
|---|---|---|
| tt | 15.14 | 0.62 % |
| ss_cold | 15.16 | 0.76 % |
| ss_hot | 15.04 | 0.49 % |
| ff_cold | 15.17 | 0.76 % |
| ff_hot | 15.06 | 0.49 % |

The unit is two fingers of W 8 um and L 4 um, 64 um2 of gate and a W/L of 4, which meets the aim of 1 % or less at ss_cold. Note that 40 samples give the spread to about ±11 % of its value, so the ss_cold figure is 0.76 ± 0.08 %. The mean is 3 % under IREF/8 because the units sit at 0.4 V and the reference at its own Vgs. The cascoded array does not have that error (see the MSB current above).

A netlist that writes the unit as one instance with m=2 draws a single mismatch for both fingers, which overstates the unit's spread by about the square root of 2. That is why the bench builds each unit from two instances, as the extracted layout will have them.

The plan's rule of thumb, INL spread of about half the square root of 256 times the unit spread, puts the INL spread at 8 × 0.76 % = 0.061 LSB at ss_cold. The 0.5 LSB limit is then 8 times that spread, so we expect all 40 samples to pass at every corner. This is an estimate from the rule, not a simulation. The dc testbench on the block will measure the yield.

## Switch stress (finding 2)

Bench cell_stress starts with VDDA up and both IREF and VDD at 0. IREF rises at 0.2 us, VDD at 1 us, and from 1.2 us the LO runs at 392 MHz with data toggling at 196 MHz. It prints the largest drain-source voltage on each of the six 1.8 V switches (M2 to M7) over the whole transient. The latch, drivers and LO buffers are not probed here. Their outputs overshoot VDD at input edges, so the switch-voltage row of the tran testbench covers them with every other 1.8 V device of the block (The mixing DAC on the schematic, The tran testbench). Bench cell_stress_vchigh is the same with the output cascode gate tied to VDDA.

| Corner | Worst, chosen VC (V) | IREF off | VDD off | Running | Worst, VC at VDDA (V) | VDD off | Running |
|---|---|---|---|---|---|---|---|
| tt | 1.589 | 0.407 | 1.589 | 0.688 | 2.682 | 2.159 | 1.217 |
| ss_cold | 1.565 | 0.625 | 1.565 | 0.725 | 2.517 | 2.033 | 1.170 |
| ss_hot | 1.648 | 0.224 | 1.648 | 0.733 | 2.670 | 2.197 | 1.253 |
| ff_cold | 1.541 | 0.590 | 1.541 | 0.625 | 2.633 | 2.152 | 1.187 |
| ff_hot | 1.626 | 0.220 | 1.626 | 0.680 | 2.797 | 2.316 | 1.299 |

With the chosen VC the worst switch stays at or below 1.648 V, so the margin to 1.98 V is at least 0.33 V at every corner. The worst moment is the interval with IREF up and VDD at 0, when every switch gate is low, the bleeds pull A and B to ground, and the LO switches hold the whole cascode source voltage. With VC tied to VDDA the same interval reaches 2.03 to 2.32 V, and the IREF-off interval 2.46 to 2.75 V, both over the limit. In steady running the fault shows only 1.17 to 1.30 V, which is why the bench must start from the sequencing. The NAND drivers described below pull every switch gate to 0 while VDD is off, as the inverters did, so the VDD-off figures did not move with either change.

While IREF is off, VC stays at 0.16 to 1.06 V and the switches see at most 0.62 V, so the VC branch does what the second review's case 1 asks.

## The latch (finding 3)

Bench cell_latch holds CLK high and takes an operating point with D high and one with D low. It then clocks the latch at 196 MHz with data launched 0.5 ns after each falling edge, and samples DP and DN while CLK is low.

| Corner | DP, D high (V) | DN, D high (V) | DP, D low (V) | DN, D low (V) | Largest difference, clocked (V) |
|---|---|---|---|---|---|
| tt | 1.800 | 0.000 | 0.000 | 1.800 | 1.9e-5 |
| ss_cold | 1.800 | 0.000 | 0.000 | 1.800 | 1.7e-5 |
| ss_hot | 1.800 | 0.000 | 0.000 | 1.800 | 2.7e-5 |
| ff_cold | 1.800 | 0.000 | 0.000 | 1.800 | 1.3e-5 |
| ff_hot | 1.800 | 0.001 | 0.001 | 1.800 | 3.8e-5 |

The data-switch gates are at the rails for both data values at every corner, and the clocked transient agrees with the operating points to within 38 uV. The issue asked for the clocked run at tt, and it was run at all five corners.

## LO crossing, node A and settling

A switch of the quad conducts only while its gate is about a threshold above its source, node A, which sits near 0.9 V. A crossing above mid-rail is therefore not enough for make before break. In the first drawing the LO buffers were inverters with a pull-up four times wider than the pull-down, and lopi and loni crossed at 0.94 to 1.23 V with 100 ps LO edges, only 0.1 to 0.3 V above node A. Both switches were nearly off at every LO edge, and the current through M4 and M5 fell to about 2e-10 A at tt. The data drivers, inverters skewed 8:1, behaved the same way at the rising data edge, where DP and DN crossed at 0.96 to 1.27 V.

The LO buffers and the data drivers are now cross-coupled NAND pairs. The LO pair makes lopi = NAND(LON, loni) and loni = NAND(LOP, lopi), and the data pair makes DP and DN from the latch's qb and q in the same way. Each output falls only after the other has risen past the NAND's threshold, whatever the skew between the two inputs. The output rises through the wide pull-up on the signal input (12 um in the MSB LO pair, 3/4 of wlo). The pull-up on the cross-coupled input is minimum width, since it only holds the output while both inputs are high, so the feedback adds little load to the switch gates. The pull-downs are three in series, the cascode and the two input devices, 6 um each in the MSB LO pair (3 wlo/8) and 3 um in the data pair (3 wsw/16), and at least 0.63 um in any cell. The data pair's pull-up is wsw/2 but at least 1 um, because at the minimum width the one-unit cell's DP rose too slowly behind the NAND input it also drives.

Bench cell_lo runs the LO at 392 MHz with 50 ps edges and data held high. It prints the crossing of lopi and loni at each LO edge, node A at that moment, and the 10 to 90 % times of lopi. Bench cell_data toggles data at 196 MHz with 100 ps edges on D and CLK and the LO held.

| Corner | LO crossing (V) | Node A at the crossing (V) | Gate above node A (V) | lopi rise (ps) | lopi fall (ps) | Node A mean (V) | Node A dip (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.626 | 0.995 | 0.632 | 65 | 71 | 0.896 | 0.047 |
| ss_cold | 1.626 | 0.934 | 0.692 | 72 | 68 | 0.833 | 0.051 |
| ss_hot | 1.651 | 0.985 | 0.666 | 71 | 95 | 0.892 | 0.040 |
| ff_cold | 1.576 | 1.019 | 0.557 | 61 | 49 | 0.923 | 0.062 |
| ff_hot | 1.639 | 1.040 | 0.599 | 64 | 86 | 0.961 | 0.038 |

Both LO edges cross at the same voltage to within 0.15 mV, and at the crossing each gate is 0.56 to 0.69 V above node A, so both switches conduct through the hand-over. The rising gate lifts node A to 0.93 to 1.04 V at the crossing, which is why node A there sits above its mean. The gate edges take 49 to 95 ps for 50 ps LO edges at the input. Before the cascodes they took 46 to 84 ps and crossed 5 to 24 mV higher. Each output now also carries the cascode's drain and the wider B-input nfet of the other NAND.

| Corner | Data crossing, rising D (V) | Data crossing, falling D (V) | Lowest X at a data edge (V) | SP settling to 1 % (ns) |
|---|---|---|---|---|
| tt | 1.628 | 1.754 | 0.767 | 0.177 |
| ss_cold | 1.630 | 1.765 | 0.701 | 0.159 |
| ss_hot | 1.641 | 1.748 | 0.774 | 0.236 |
| ff_cold | 1.616 | 1.758 | 0.786 | 0.131 |
| ff_hot | 1.615 | 1.736 | 0.835 | 0.216 |

The rising data edge now crosses at 1.61 V or more, against 0.96 to 1.27 V with the inverters, and X does not fall below 0.70 V at a data edge (0.53 V at ss_cold with the inverters). SP settles 0.13 to 0.24 ns after DP crosses mid-rail, later than with the inverters, because DN now starts to fall only once DP is high. Against the run before the cascodes the rising data edge crosses 8 to 17 mV higher and the falling one 19 to 35 mV lower, the lowest X is within 4 mV of its former value and SP settles up to 6 ps later.

Each bleed is one finger of the unit device on VBS, about 8 uA. It keeps the idle side of the data switches (A or B) and the idle cascode source biased instead of floating, so the next data edge starts from a defined voltage. The bleed also fixes the idle output cascode's Vgs, which sets the LO switch stress above. Four bleeds of 8 uA cost 19 × 32 uA × 3.3 V = 2.0 mW in the block.

## Headroom over edges

The rule over edges is that node X stays at or above Vdsat(unit) + Vdsat(cascode), and that the source cascode's Vds (X − CS) stays at or above its own Vdsat, through every LO edge and every data edge. Both Vdsat are the BSIM values at the operating point. Bench cell_edges checks it on the MSB cell and on a one-unit cell side by side. It runs the LO at 392 MHz with 50 ps edges and data held high, first with LOP 15 ps late and then with LON 15 ps late, and then toggles data every sample at 196 MHz with 100 ps edges on D and CLK while the LO is held. It prints the lowest X and the lowest X − CS of each run, X and CS at that moment, and the margins. Cascode margin below means the lowest X − CS less the cascode's Vdsat.

MSB cell:

| Corner | Need (V) | Lowest X, LOP late (V) | Lowest X, LON late (V) | Lowest X, data (V) | X margin (V) | Cascode Vdsat (V) | Cascode margin, LOP late (V) | Cascode margin, LON late (V) | Cascode margin, data (V) | Worst cascode margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.389 | 0.792 | 0.792 | 0.767 | 0.377 | 0.155 | 0.279 | 0.279 | 0.254 | 0.254 |
| ss_cold | 0.316 | 0.732 | 0.732 | 0.701 | 0.386 | 0.124 | 0.327 | 0.327 | 0.297 | 0.297 |
| ss_hot | 0.511 | 0.782 | 0.782 | 0.774 | 0.263 | 0.214 | 0.139 | 0.139 | 0.130 | 0.130 |
| ff_cold | 0.304 | 0.819 | 0.819 | 0.786 | 0.481 | 0.115 | 0.390 | 0.390 | 0.357 | 0.357 |
| ff_hot | 0.495 | 0.851 | 0.851 | 0.835 | 0.340 | 0.202 | 0.190 | 0.190 | 0.172 | 0.172 |

One-unit cell:

| Corner | Need (V) | Lowest X, LOP late (V) | Lowest X, LON late (V) | Lowest X, data (V) | X margin (V) | Cascode Vdsat (V) | Cascode margin, LOP late (V) | Cascode margin, LON late (V) | Cascode margin, data (V) | Worst cascode margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.397 | 0.706 | 0.706 | 0.673 | 0.276 | 0.162 | 0.195 | 0.195 | 0.161 | 0.161 |
| ss_cold | 0.321 | 0.645 | 0.645 | 0.611 | 0.290 | 0.129 | 0.247 | 0.247 | 0.213 | 0.213 |
| ss_hot | 0.524 | 0.681 | 0.681 | 0.680 | 0.156 | 0.227 | 0.045 | 0.045 | 0.043 | 0.043 |
| ff_cold | 0.310 | 0.739 | 0.739 | 0.672 | 0.362 | 0.120 | 0.306 | 0.306 | 0.239 | 0.239 |
| ff_hot | 0.505 | 0.762 | 0.762 | 0.731 | 0.227 | 0.212 | 0.096 | 0.096 | 0.065 | 0.065 |

The rule holds for both cells at every corner and in both skew directions. The two directions agree to within 1 uV, because the cross-coupled pair hands over on its own outputs, not on the timing of LOP and LON. The tightest point is the one-unit cell at ss_hot, 0.043 V at a data edge and 0.045 V at an LO edge, where its cascode has only 0.072 V above Vdsat even at the operating point. Against the run before the cascodes the one-unit cell lost 4 to 18 mV of its data-edge margin and the MSB cell at most 4 mV (at ss_hot it gained 2 mV), and every LO-edge margin lost 1 to 5 mV. Before them the one-unit cell kept 0.050 V at ss_hot and the MSB cell 0.128 V. Its 1 um switches have a higher threshold than the MSB cell's 16 um ones, which puts its X 0.09 V lower.

The first drawing failed the same bench. Run by hand on its netlist with the same stimulus, the MSB cell's cascode margin over data edges was -0.026 V at ss_hot, and the one-unit cell's was -0.128 V at ss_hot and -0.077 V at ff_hot. Its LO edges left the MSB cascode 0.077 V at ss_hot and the one-unit cascode -0.022 V.

| Corner | MSB lowest X, LO (V) | MSB lowest X, data (V) | MSB cascode margin, LO (V) | MSB cascode margin, data (V) | One-unit cascode margin, LO (V) | One-unit cascode margin, data (V) |
|---|---|---|---|---|---|---|
| tt | 0.715 | 0.622 | 0.206 | 0.115 | 0.121 | 0.001 |
| ss_cold | 0.647 | 0.537 | 0.246 | 0.139 | 0.163 | 0.034 |
| ss_hot | 0.717 | 0.608 | 0.077 | -0.026 | -0.022 | -0.128 |
| ff_cold | 0.740 | 0.670 | 0.315 | 0.246 | 0.232 | 0.106 |
| ff_hot | 0.780 | 0.732 | 0.123 | 0.076 | 0.029 | -0.077 |

We also considered a MOS or MIM capacitor on X and a lower VBC. The NAND pairs fixed both edge types without them, so neither was added. A lower VBC would take its margin from the unit, which has only 0.088 V above its Vdsat at ss_cold.

As a check by hand at tt, the lowest X − CS over data edges comes at X = 0.76663 V and CS = 0.35786 V, so X − CS = 0.40876 V. Less the cascode's Vdsat of 0.15503 V this leaves 0.25374 V, which is the printed cascode margin (0.253735 V).

## Power estimate

Bench cell_power runs the bias branch, an MSB cell and a one-unit cell together, each cell with its own VDD and load supply, with the LO at 392 MHz and data toggling every sample. At tt it gives 0.723 mW for the bias branch, 0.929 mW from VDDA and 0.219 mW from VDD for the MSB cell, and 0.158 mW and 0.029 mW for the one-unit cell. The NAND pairs raised the cells' VDD power from 0.111 and 0.013 mW with the inverters, and the cascodes with the wider nfets and the resized data inverter raised it again from 0.166 and 0.021 mW before the cascodes. The bench also prints the charge that LOP draws at a rising edge, as an input capacitance of both cells together, 23.2 fF at tt (20.4 fF before the cascodes). The same measurement on the first drawing's netlist, run by hand, gave 13.2 fF. The block estimate below is worked by hand from those figures.

| Item | Working | Estimate | Plan's figure |
|---|---|---|---|
| Bias branch | from cell_power | 0.72 mW | 0.5 mW |
| MSB cells, VDDA (output current and bleeds, loads included) | 15 × 0.929 mW | 13.94 mW | |
| Binary cells, VDDA | (15 units × 15.6 uA + 4 cells × 32.1 uA) × 3.3 V | 1.20 mW | |
| Output current and bleeds together | | 15.14 mW | 13.2 + 2.5 = 15.7 mW |
| Cells, VDD (latches, NAND drivers and LO buffers) | 15 × 0.219 mW, and at most 3 × 0.219 + 0.029 mW for the binary cells | 3.97 mW at most | 0.5 mW, drivers only |
| LO distribution | not designed yet; 4 pF × (1.8 V)² × 392 MHz | 5.08 mW | 5 mW |
| Added LO input load of the NAND buffers | at most 18 × (23.2 − 13.2) fF × 2 phases × (1.8 V)² × 392 MHz | 0.46 mW at most | |
| Total | | 25.37 mW | 21.7 mW |

The binary cells of 8, 4 and 2 units were not simulated, so their VDD power and LO input load are bounded by the MSB cell's. The added LO load counts the 15 MSB cells and the 8, 4 and 2 unit cells at the MSB cell's increase, and the one-unit cell is inside the measured pair. The estimate is now 0.37 mW over the 25 mW limit (it was 24.28 mW before the cascodes), and 3.67 mW over the plan's total, mostly because the latches, data drivers and LO buffers may draw up to 3.97 mW at 1.8 V against the plan's 0.5 mW. It is a bound, not a measurement. It takes the 8, 4 and 2 unit cells at the MSB cell's VDD power and the LO distribution at the plan's 4 pF. The power row itself is measured by the tran testbench, which this study does not run.

## On the drawn cell

The stack of the MSB cell is drawn as cell_msb (doc/cell_layout.md). scripts/extracted_study.sh runs cell_op and cell_lo at tt and ss_hot three times: on the schematic, on signoff's extraction of cell_msb with capacitance only (`signoff extract signoff/gazlay.toml cell_msb`), and on its extraction with wire resistance (`signoff extract signoff/cell_rc.toml cell_msb`). scripts/extracted_deck.sh puts the extracted netlist in place of the stack subcircuit, so the drivers, the bias branch and the source units stay as in the schematic. The extracted source cascode is sixteen fingers of 2.5 um, and the headroom margin reads the Vdsat of the first of them, which carries a sixteenth of the current at the same bias. The figures below are from `scripts/extracted_study.sh build/extracted_study` on commit eefa635 (2026-12-20).

| Bench | Corner | Figure | Schematic | Extracted, C | Extracted, RC |
|---|---|---|---|---|---|
| cell_op | tt | X (V) | 0.8138 | 0.7919 | 0.7824 |
| cell_op | tt | headroom margin (V) | 0.3246 | 0.2975 | 0.2874 |
| cell_op | tt | cascode margin (V) | 0.3018 | 0.2800 | 0.2720 |
| cell_op | tt | MSB current (uA) | 249.36 | 249.05 | 248.92 |
| cell_lo | tt | lowest X (V) | 0.7918 | 0.7603 | 0.7493 |
| cell_lo | tt | node A dip (V) | 0.0472 | 0.0647 | 0.0651 |
| cell_lo | tt | lowest output current share | 0.464 | 0.684 | 0.688 |
| cell_lo | tt | LO crossing over node A, rise and fall (V) | 0.632, 0.632 | 0.602, 0.600 | 0.599, 0.601 |
| cell_op | ss_hot | X (V) | 0.7998 | 0.7702 | 0.7603 |
| cell_op | ss_hot | headroom margin (V) | 0.1888 | 0.1508 | 0.1402 |
| cell_op | ss_hot | cascode margin (V) | 0.1573 | 0.1329 | 0.1248 |
| cell_op | ss_hot | MSB current (uA) | 249.38 | 248.73 | 248.60 |
| cell_lo | ss_hot | lowest X (V) | 0.7824 | 0.7429 | 0.7323 |
| cell_lo | ss_hot | node A dip (V) | 0.0402 | 0.0589 | 0.0589 |
| cell_lo | ss_hot | lowest output current share | 0.485 | 0.658 | 0.663 |
| cell_lo | ss_hot | LO crossing over node A, rise and fall (V) | 0.666, 0.666 | 0.655, 0.655 | 0.654, 0.656 |

The drawn cell loses 22 to 30 mV of X already at the operating point with capacitance only, and 10 mV more with wire resistance. A capacitance-only netlist has the dc circuit of the schematic, so the first part comes from the devices as drawn: the extraction gives every finger its own width (2 um for the switches and the quad, 2.5 um for the cascodes) and its drawn junctions, where the schematic has one device of the total width. We did not separate the two causes. The headroom margin at ss_hot falls from 0.189 V to 0.140 V, which must still cover the source-line drop of the array. The cascode margin stays above 0.12 V. Over the LO edges the lowest X falls by 42 to 50 mV, node A dips 18 mV deeper, and the LO gates cross 10 to 33 mV less far above node A.

The lowest output current share is the lowest sum of the two output currents over the LO edges, divided by its mean. It is taken at the outputs, so it counts the output bleeds and is smoothed by the capacitance on sp, sn and the output cascodes. The drawn cell adds capacitance there, which is why the share rises from 0.46 to 0.68. It is not the current through the quad itself, which only the schematic's device currents give, and the extracted devices carry no schematic names.

The run with wire resistance took 797 s for cell_lo at tt, against 28 s with capacitance only and 21 s on the schematic, on 12,819 resistors, of which 12,300 are on VSS. Own RC netlists (Results) gives the same counts for every layout cell, with the parse and operating-point times on signoff's netlist and on ours, from one later run.

VSS carries nearly all of them in every cell. In cell_msb 7,729 of its VSS resistors are above 1 Mohm, which no wire of the cell has. We take them to be what the elimination of inner nodes leaves between distant pieces of the VSS mesh, as gazlay architecture (CI and budgets) describes for src_dac, but did not trace them. cell_msb, cell_b8 and cell_b4 have the same outline and still differ four to eight times in count, so the count grows with the fingers inside the rings and not with the rings alone. We did not find which shapes make the mesh. A simpler VSS in the cells is still to come. Our own RC netlists of these cells, their reduction and the same operating point on our cell_msb are described in Own RC netlists.

## Targets missed

Two results miss, both since the cascodes:

| Result | Figure | Target |
|---|---|---|
| Code taken with data at both measured limits (code_ok) | 0 in three of the 25 cell and corner pairs (1 and 2 units at ss_hot, 8 units at tt) | 1 everywhere |
| Block power estimate | 25.37 mW at most | 25 mW |

Latch timing below gives the cause of the first. It is a miss of the bench's own check at the measured limits, and with the data held only for the promised 100 ps and 0 ps every cell took the right code. Power estimate explains why the second is a bound. The setup and hold times and the headroom rules over edges hold. Four results are close enough to watch in layout:

- the headroom margin of 0.189 V at ss_hot must cover the source-line drop of the array,
- the one-unit cell keeps only 0.043 V of cascode margin over edges at ss_hot, and the 8, 4 and 2 unit cells were not run over edges,
- the power estimate has no margin left, with the LO distribution not yet designed,
- the extracted layout adds wiring capacitance on the switch gates and on X and lowers X by 31 to 40 mV (On the drawn cell).

## Own measurements and their tests

The benches compute a few figures beyond ngspice's own measures: the headroom need and margin, the worst switch voltage over six switches, the node A dip, the data and LO crossings with node A at the LO crossing, the edge times, the settling time, the lowest X and cascode margin over edges, the spread of 40 currents and the power split. tests/test_study.py runs the real bench decks with the cell replaced by stand-ins whose waveforms give known answers. For the switch voltage these are the worst switch in both orders (M2 first, M6 last). For cell_lo and cell_data they are crossings at 1.35 V as lopi rises and 0.45 V as it falls with node A at 0.9 V, data crossings at 1.35 V and 0.9 V, a 0.495 ns settling and a 0.285 V dip. For unit_mm they are 40 resistors whose currents have a 1.000 % spread.

The headroom and edge stand-in holds X at 0.8 V and CS at 0.35 V and keeps a real source cascode on its own gate voltage. X drops to 0.53 V when LOP is late, to 0.665 V when LON is late and to 0.6 V at a data edge, and the expected Vdsat come from a separate deck with the two devices at the same bias. These tests fail when the need doubles, when a margin changes sign, when LOP and LON change places in the skew or lopi and loni in the crossing, when the skew doubles, or when CS is added instead of subtracted, each tried on the exported decks. A further test runs cell_edges at tt on the real cell and checks that each printed cascode margin is X less CS less the cascode's Vdsat at the worst moment, as worked by hand above. Another test checks that the power parts add up to the VDDA total.

## Latch timing

The latch is transparent while CLK is high and holds while CLK is low. The digital front end launches each code on the falling edge of CLK, so the code reaches DP and DN at the next rising edge and stays there through the low half that follows. Data must therefore be stable from a setup time before the rising edge of CLK until a hold time after the falling edge. A negative hold time means that the data may already change before the falling edge.

Bench cell_timing places the cells of 1, 2, 4, 8 and 16 units side by side on one bias branch, each with its own unit sources, 50 ohm loads and data source, so that DP and DN drive the real data switches. LOP is held high and LON low. CLK runs at 196 MHz with 50 % duty, and CLK and data have 100 ps edges as in the block benches. Times are taken between 50 % points. For every cell, and for a rising and a falling data bit, the control block finds each limit by bisection over a 512 ps range to 1 ps and prints the worse of the two bits.

| Figure | Data edge | The cell passes when |
|---|---|---|
| hold_ps_uN | t_h after CLK falls | DP and DN stay within 10 % of VDD (0.18 V) of the old code until CLK starts to rise, and DP carries the new bit 0.6 ns after that rising edge |
| setup_ps_uN | t_s before CLK rises | DP and DN cross within 2 ps of their crossing with data a half period (2.551 ns) earlier |
| code_ok_uN | new bit from exactly setup before a rising edge until exactly hold after the next falling edge | for both bits, DP and DN cross within 2 ps of that reference, keep the new code within 0.18 V from 1 ns after the rising edge until the next one, and return to the old code after it |
| clk_out_ps_uN | data a half period early | time from the rising edge to the DP and DN crossing, the later of the two bits |

Hold is the smallest t_h that passes and setup the smallest t_s that passes. A corner takes 40 transients, 63 to 81 s in this run.

Setup and hold in ps, as setup / hold, from bench cell_timing at each corner (`scripts/run_bench.sh build/xschem/cell_timing.spice CORNER build/study/cell_timing/CORNER`, as `make study` runs it):

| Corner | 1 unit | 2 units | 4 units | 8 units | 16 units |
|---|---|---|---|---|---|
| tt | 49 / -25 | 49 / -25 | 51 / -29 | 53 / -40 | 56 / -60 |
| ss_cold | 60 / -29 | 53 / -29 | 71 / -34 | 74 / -45 | 78 / -68 |
| ss_hot | 69 / -26 | 69 / -26 | 69 / -29 | 68 / -40 | 65 / -61 |
| ff_cold | 45 / -26 | 42 / -26 | 51 / -30 | 53 / -41 | 61 / -61 |
| ff_hot | 50 / -21 | 50 / -21 | 50 / -12 | 48 / -25 | 49 / -43 |

The worst setup time is 78 ps (ss_cold, 16 units) and the worst hold time is -12 ps (ff_hot, 4 units), so the 100 ps and 0 ps that the block's CLK port promises (gazlay, The block's ports) keep 22 ps and 12 ps in hand. Before the cascodes they were 74 ps (ss_hot) and -13 ps. Hold is negative in every cell at every corner, and closer to zero than before the cascodes by up to 14 ps (2 ps further from it in the 16 unit cell at ff_hot). DP and DN cross 141 ps (ff_cold, 4 units) to 264 ps (ss_hot, 16 units) after CLK rises, between 17 ps earlier and 13 ps later than before the cascodes.

In the run committed in 99ec7e4, with the data inverter's nfets still at 0.42 um, setup reached 144 ps at ss_hot. The inverter then pulled db down through two 0.42 um nfets in series, its own and the cascode, so qb followed a rising D late. Hand runs on that design showed that the data inverter's cascode alone accounted for the change. The inverter now has 1.26 um nfets and a 1.26 um pfet (commit d03b8a1), which gives the setup times above.

With both data edges at the measured limits, three cells did not take the right code (code_ok_uN = 0): the 1 and 2 unit cells at ss_hot and the 8 unit cell at tt. On 2026-12-20 we ran copies of this run's cell_timing decks by hand at tt and ss_hot, with the searches replaced by this run's limits and every term of code_ok printed. In all three cells the crossing passes (at most 1.99 ps from its reference against 2 ps, tt, 8 units). The failing term is the glitch when the new bit is 0 and D returns to 1 at the hold limit, which lifts DP, held low, by 0.295 V and 0.286 V at ss_hot (1 and 2 units) and 0.197 V at tt (8 units), against 0.18 V. The hold search starts from a code held for a long time, while here the latch wrote the opposite code 2.5 ns earlier. We take that to be why the measured hold limit is too early for these cells, but it was not tested on its own. With the promised setup 100 ps and hold 0 ps, the same copies passed every term in every cell at all five corners, with every crossing within 0.83 ps of its reference and glitches of at most 0.137 V (ff_hot, 4 units).

For the front end this means that data launched on the falling edge meets hold with any launch delay, and that it must reach the cell pins within 2.551 - 0.100 = 2.451 ns of that edge to meet the port's setup (the cells need 2.551 - 0.078 = 2.473 ns).

At ff_hot a falling data bit leaves a slowly decaying glitch on DP and DN, and the 0.18 V limit cuts that tail at a point that differs from cell to cell. This is why the 4 unit cell lands at -12 ps while its neighbours are at -21 and -25 ps. A sweep of t_h from -72 to +12 ps at ff_hot, run by hand on the deck before the cascodes, showed the glitch shrinking steadily with t_h in every cell, so the bisection found the only crossing of the limit. The transients step at 5 ps. The same deck with 2.5 ps steps at ss_hot and ff_hot, also run by hand before the cascodes, moved no limit by more than 1 ps and no crossing by more than 0.05 ps. Neither check was repeated on the cascoded latch.

tests/test_timing.py checks the search on stand-in latches built from ideal delay lines, 120.5 ps on the data, 30 ps on the rising and 70 ps on the falling CLK edge. Their output blends from the held bit to the delayed data in proportion to the delayed clock, so the limits follow by hand (setup 134.65 ps, hold -13.75 ps, crossing 30 ps after CLK rises). With the two clock delays swapped they become 94.65 ps, -53.75 ps and 70 ps. The tests also move the data of the last run 3 ps past either limit, which must give code_ok 0, and they run a latch that never closes and a deck without one of its data sources, both of which must fail. Tried by hand on the bench, a glitch limit of 0.36 V, a crossing limit of 4 ps and 50 ps data edges each moved the figures of the first test outside its tolerance, and an inverted clock stopped the run.
