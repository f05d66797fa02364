# Cell study

These notes size the current cell and its bias branch of the mixing DAC on the schematic, before any of it is laid out. Every figure below comes from `make study` on 2026-12-19, which runs the eight testbenches in benches/ at the five corners of the specification (tt at 27 C, ss and ff at -40 and 125 C, VDD 1.8 V, VDDA 3.3 V). Each run has its own folder, build/study/BENCH/CORNER, and doc/cell_study_results.md holds every printed figure of that run. The schematics are described in xschem/README.md.

The cell study benches have no kit resistors or capacitors, so the corners' res and cap settings do not apply here. The extracted block will bring them in.

## The cell

One schematic serves all nineteen cells through its parameters. The MSB cell has units=16, wsw=wlo=16 um and wcas=20 um, and the binary cells scale all four with their weight (units 8, 4, 2, 1).

| Level | Devices | Size (MSB) | Job |
|---|---|---|---|
| Source | MSA, MSB, nfet_g5v0d10v5 | 16 units of two 8/4 um fingers | 250 uA from VBS |
| Source cascode | MSC, nfet_g5v0d10v5 | 40/0.5 um (2.5 um per unit) | isolates node X from the source line |
| Data switches | M2, M3, nfet_01v8 | 16/0.15 um | steer to A or B |
| LO quad | M4 to M7, nfet_01v8 | 16/0.15 um | commutes A and B onto SP and SN |
| Output cascode | M8, M9, nfet_g5v0d10v5 | 20/0.5 um | holds SP and SN, gate VC |
| Bleeds | MBA, MBB, MBP, MBN | one 8/4 um finger each, gate VBS | about 8 uA on A, B, SP and SN |
| Data latch | transmission gates into a weak cross-coupled pair | 0.84 to 1.68 um | transparent while CLK is high |
| Data drivers | two inverters on the latch's q and qb | P 8 um, N 1 um | DP and DN, rising edge strong |
| LO buffers | two inverters, LON to lopi, LOP to loni | P 8 um, N 2 um | quad gates, rising edge strong |

The latch passes D and its complement through equal transmission gates into the pair, so DP and DN switch at the same moment. In the sizing runs a first version, a clocked inverter with one output taken an inverter later, let both data gates fall together on one edge and pulled node X far down, which is why the latch is symmetric now.

## The bias branch

IREF (125 uA) flows into the reference: eight units (MR) under a cascode (MRC) at half the MSB cascode's width. The input node is VBS, about 1.07 V at tt, so the tile's reference source needs little headroom. MRC's gate is VBC, so the reference units see the same drain voltage as the array units.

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

Bench cell_stress starts with VDDA up and both IREF and VDD at 0. IREF rises at 0.2 us, VDD at 1 us, and from 1.2 us the LO runs at 392 MHz with data toggling at 196 MHz. It prints the largest drain-source voltage on each of the six 1.8 V switches (M2 to M7) over the whole transient. The latch, drivers and LO buffers sit between VDD and VSS and cannot see more than VDD. Bench cell_stress_vchigh is the same with the output cascode gate tied to VDDA.

| Corner | Worst, chosen VC (V) | IREF off | VDD off | Running | Worst, VC at VDDA (V) | VDD off | Running |
|---|---|---|---|---|---|---|---|
| tt | 1.589 | 0.407 | 1.589 | 0.833 | 2.682 | 2.159 | 1.349 |
| ss_cold | 1.565 | 0.625 | 1.565 | 0.883 | 2.517 | 2.033 | 1.310 |
| ss_hot | 1.649 | 0.224 | 1.649 | 0.890 | 2.674 | 2.197 | 1.389 |
| ff_cold | 1.541 | 0.590 | 1.541 | 0.780 | 2.629 | 2.152 | 1.337 |
| ff_hot | 1.626 | 0.220 | 1.626 | 0.821 | 2.799 | 2.316 | 1.429 |

With the chosen VC the worst switch stays at or below 1.649 V, so the margin to 1.98 V is at least 0.33 V at every corner. The worst moment is the interval with IREF up and VDD at 0, when every switch gate is low, the bleeds pull A and B to ground, and the LO switches hold the whole cascode source voltage. With VC tied to VDDA the same interval reaches 2.03 to 2.32 V, and the IREF-off interval 2.46 to 2.75 V, both over the limit. In steady running the fault shows only 1.31 to 1.43 V, which is why the bench must start from the sequencing.

While IREF is off, VC stays at 0.16 to 1.06 V and the switches see at most 0.62 V, so the VC branch does what the second review's case 1 asks.

## The latch (finding 3)

Bench cell_latch holds CLK high and takes an operating point with D high and one with D low. It then clocks the latch at 196 MHz with data launched 0.5 ns after each falling edge, and samples DP and DN while CLK is low.

| Corner | DP, D high (V) | DN, D high (V) | DP, D low (V) | DN, D low (V) | Largest difference, clocked (V) |
|---|---|---|---|---|---|
| tt | 1.800 | 0.000 | 0.000 | 1.800 | 5.4e-6 |
| ss_cold | 1.800 | 0.000 | 0.000 | 1.800 | 4.8e-6 |
| ss_hot | 1.800 | 0.000 | 0.000 | 1.800 | 1.8e-5 |
| ff_cold | 1.800 | 0.000 | 0.000 | 1.800 | 1.9e-6 |
| ff_hot | 1.800 | 0.001 | 0.001 | 1.800 | 3.1e-5 |

The data-switch gates are at the rails for both data values at every corner, and the clocked transient agrees with the operating points to within 31 uV. The issue asked for the clocked run at tt, and it was run at all five corners.

## LO crossing, node A and settling

Bench cell_lo runs the LO at 392 MHz with data held high. Bench cell_data toggles data at 196 MHz with the LO held.

| Corner | LO crossing (V) | Node A mean (V) | Node A dip (V) | Data crossing, rising D (V) | Data crossing, falling D (V) | Lowest X at a data edge (V) | SP settling to 1 % (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1.083 | 0.879 | 0.125 | 1.077 | 1.787 | 0.620 | 0.121 |
| ss_cold | 0.940 | 0.814 | 0.136 | 0.958 | 1.791 | 0.534 | 0.108 |
| ss_hot | 1.225 | 0.875 | 0.105 | 1.086 | 1.785 | 0.606 | 0.152 |
| ff_cold | 0.991 | 0.907 | 0.144 | 1.109 | 1.787 | 0.668 | 0.098 |
| ff_hot | 1.221 | 0.946 | 0.110 | 1.272 | 1.781 | 0.730 | 0.145 |

The LO buffers have a pull-up four times wider than the pull-down, so the rising gate leads and lopi and loni cross above mid-rail (make before break) at every corner. At ss_cold the margin is only 0.04 V above 0.9 V. Node A then dips by at most 0.144 V at an LO transition. The data drivers are skewed the same way (8:1), and both data edges cross above mid-rail too. Node X still dips to 0.53 V at ss_cold while the data switches hand over, which is a transient and recovers within the sample.

Each bleed is one finger of the unit device on VBS, about 8 uA. It keeps the idle side of the data switches (A or B) and the idle cascode source biased instead of floating, so the next data edge starts from a defined voltage. With the bleed, SP settles to within 1 % of its step 0.10 to 0.15 ns after the data gate crosses mid-rail. The bleed also fixes the idle output cascode's Vgs, which sets the LO switch stress above. Four bleeds of 8 uA cost 19 × 32 uA × 3.3 V = 2.0 mW in the block.

## Power estimate

Bench cell_power runs the bias branch, an MSB cell and a one-unit cell together, each cell with its own VDD and load supply, with the LO at 392 MHz and data toggling every sample. At tt it gives 0.723 mW for the bias branch, 0.929 mW from VDDA and 0.111 mW from VDD for the MSB cell, and 0.158 mW and 0.013 mW for the one-unit cell. The block estimate below is worked by hand from those figures.

| Item | Working | Estimate | Plan's figure |
|---|---|---|---|
| Bias branch | from cell_power | 0.72 mW | 0.5 mW |
| MSB cells, VDDA (output current and bleeds, loads included) | 15 × 0.929 mW | 13.94 mW | |
| Binary cells, VDDA | (15 units × 15.6 uA + 4 cells × 32.1 uA) × 3.3 V | 1.20 mW | |
| Output current and bleeds together | | 15.14 mW | 13.2 + 2.5 = 15.7 mW |
| Cells, VDD (latches, drivers, LO buffers) | 15 × 0.111 mW, and at most 3 × 0.111 + 0.013 mW for the binary cells | 2.02 mW at most | 0.5 mW, drivers only |
| LO distribution | not designed yet; 4 pF × (1.8 V)² × 392 MHz | 5.08 mW | 5 mW |
| Total | | 22.96 mW | 21.7 mW |

The binary cells of 8, 4 and 2 units were not simulated, so their VDD power is bounded by the MSB cell's. The estimate stays 2.0 mW under the 25 mW limit. It is 1.3 mW over the plan's total, mostly because the per-cell LO buffers and data drivers draw 1.7 mW at 1.8 V, which the plan's 0.5 mW did not include.

## Targets missed

None of the six results misses its target at any corner. Three are close enough to watch in layout:

- the headroom margin of 0.189 V at ss_hot must cover the source-line drop of the array,
- the LO crossing at ss_cold is 0.04 V above mid-rail,
- the power estimate leaves 2.0 mW, with the LO distribution not yet designed.

## Own measurements and their tests

The benches compute a few figures beyond ngspice's own measures: the headroom need and margin, the worst switch voltage over six switches, the node A dip, the data and LO crossings, the settling time, the spread of 40 currents and the power split. tests/test_study.py runs the real bench decks with the cell replaced by stand-ins whose waveforms give known answers: the worst switch in both orders (M2 first, M6 last), crossings at 1.35 V and 0.9 V, a 0.495 ns settling, a 0.285 V dip, and 40 resistors whose currents have a 1.000 % spread. It also checks that the power parts add up to the VDDA total. The headroom margin is plain subtraction of printed figures and can be checked from the table above (tt: 0.814 − (0.234 + 0.155 + 0.1) = 0.325 V).
