# sdfrtp_1: a scan flip-flop with an asynchronous reset

sky130_fd_sc_hd__sdfrtp_1 stores D on the rising edge of CLK while SCE is low, stores SCD while SCE is high, and holds Q at 0 while RESET_B is low. vorcc characterises it with a rising_edge group (CLK to Q), a clear group (RESET_B to Q), and the timing checks of the README's flip-flop section. The cell is in the library. Its committed file lib/cells/tt/sky130_fd_sc_hd__sdfrtp_1.lib holds 132,844 bytes.

The characterisation run is commit 84e3f17, 2026-12-20 19:26 UTC, `make characterise JOBS=8`, which ran `vorcc characterise --corner tt --header build/header/tt.json --jobs 8 --out build/cells/tt --results build/results/tt` on the six cells. It took 3,030 s of wall time and 20,563 s of ngspice CPU time. The cache held the other five cells and the stored-value, leakage and pin runs of sdfrtp_1 from two runs of the same day that were stopped, so the run simulated only sdfrtp_1's points: 33,673 of them, the timing check trials included. The same run published all six cell files, which changed the other five only in the names of their table templates.

## Delay groups

| group | sense | cases | index_1 (slew) points | index_2 (load) points | refinement passes | worst midpoint error (share of 2.5% or 1 ps) |
|---|---|---|---|---|---|---|
| CLK to Q, rising_edge | non_unate | 8 | 7 | 7 | 0 | 0.65 |
| RESET_B to Q, clear | positive_unate | 16 | 9 | 7 | 1 | 0.80 |

Both groups carry output_current vectors of at most 20 samples (98 and 63 vectors). Their times count from an input edge that starts at 0.1 ns, as a combinational cell's do, although the measured edge of a flip-flop deck starts after its preset.

## Timing checks

Each entry is the largest value of the check's cases, in ns. A table that fails is left out of the Liberty and stands in the pending list with its error.

| table | cases | points (related by pin) | passes | worst midpoint error | smallest | largest | status |
|---|---|---|---|---|---|---|---|
| D setup_rising, rise_constraint | 2 | 9 by 7 | 3 | 0.65 | 0.0896 | 0.4163 | written |
| D setup_rising, fall_constraint | 2 | 11 by 4 | 3 | 1.06 | 0.1758 | 0.8581 | left out |
| D hold_rising, rise_constraint | 2 | 16 by 7 | 3 | 0.93 | -0.3144 | -0.0604 | written |
| D hold_rising, fall_constraint | 2 | 10 by 7 | 3 | 0.85 | -0.5978 | -0.0606 | written |
| SCD setup_rising, rise_constraint | 2 | 5 by 4 | 2 | 0.86 | 0.2078 | 0.5168 | written |
| SCD setup_rising, fall_constraint | 2 | 5 by 3 | 2 | 0.96 | 0.2911 | 0.9269 | written |
| SCD hold_rising, rise_constraint | 2 | 5 by 5 | 2 | 0.85 | -0.4135 | -0.1475 | written |
| SCD hold_rising, fall_constraint | 2 | 3 by 4 | 1 | 0.99 | -0.6509 | -0.1635 | written |
| SCE setup_rising, rise_constraint | 2 | 7 by 8 | 3 | 0.94 | 0.2644 | 0.6390 | written |
| SCE setup_rising, fall_constraint | 2 | 7 by 3 | 2 | 0.87 | 0.2000 | 0.7937 | written |
| SCE hold_rising, rise_constraint | 2 | 3 by 3 | 0 | | -0.3240 | -0.1432 | left out |
| SCE hold_rising, fall_constraint | 2 | 5 by 4 | 1 | 0.88 | -0.5641 | -0.0820 | written |
| RESET_B recovery_rising, rise_constraint | 4 | 15 by 6 | 3 | 3.12 | -0.3757 | 0.2721 | left out |
| RESET_B removal_rising, rise_constraint | 4 | 7 by 4 | 3 | 0.89 | 0.2534 | 0.8422 | written |
| CLK min_pulse_width, rise_constraint | 4 | 5 | 1 | 0.71 | 0.1511 | 0.3356 | written |
| CLK min_pulse_width, fall_constraint | 4 | 7 | 3 | 0.89 | 0.2395 | 0.8942 | written |
| RESET_B min_pulse_width, fall_constraint | 2 | 5 | 1 | 0.36 | 0.2899 | 1.0967 | written |

Three tables are left out:

- D's setup fall_constraint still missed one interval midpoint by 1.06 of the half bound after the third pass.
- SCE's hold rise_constraint failed its search at a first-pass midpoint (clock slew 1.5 ns, SCE slew 0.866 ns, D low and SCD high). The search started near the table's value and still passed at -0.4074 ns after its two moves down, so the check's boundary there lies far below the table.
- RESET_B's recovery table missed midpoints by 2 to 3 ps where the recovery time crosses zero (RESET_B slews of 0.7 to 1.14 ns), 3.12 of the half bound at worst after the third pass.

The kit's 3 by 3 tables are coarser than the bound between points needs. On D's setup rise_constraint the first pass found the table 12% above a search at the midpoint of its first clock-slew interval (0.1474 ns against 0.1314 ns), so most tables needed two or three passes.

## Pins, leakage and power

| pin | rise capacitance (fF) | fall capacitance (fF) |
|---|---|---|
| CLK | 2.680 | 2.680 |
| D | 1.574 | 1.582 |
| RESET_B | 3.748 | 3.722 |
| SCD | 1.959 | 1.943 |
| SCE | 4.400 | 4.401 |

Each figure is the mean of charge over swing on a 0.1 ns edge over the states in which the pin's edge moves no output. Leakage lies between 12.73 and 25.50 pW over the 48 states, 19.12 pW on average.

The unit test SequentialReceiver.DMatchesSecondTransient compares D's receiver_capacitance1 at 0.01 ns with a second ngspice run of its definition at a 0.1 ps step, with SCE low and high. The mean of the two states lies 4.9% above the library on the rising edge (1.360 against 1.296 fF) and 5.0% below it on the falling edge (1.229 against 1.294 fF). A small-signal capacitance of D averaged over its bias is not the same figure. It holds the Miller charge of the multiplexer near the inverter threshold (6.7 fF at 0.8 V), which a 10 ps edge does not move, and reads about 1.6 times the transient figure.

## Sign-off

On the signoff run of doc/results/histograms.md (signoff 1.6c on commit 3848504 with these cell files), every one of sdfrtp_1's 41 items of the arcs check passed: 6 delays, 6 slews, 5 setup, 5 hold, 1 removal and 3 pulse width checks, 5 pin capacitances, 4 leakage figures and 6 energies. At each timing check the cell works 5% of the table's value on the safe side of it, and is disturbed 30% short of it. Three leakage states gave 12.73, 25.50 and 22.14 pW against signoff's 12.49, 25.31 and 21.90 pW at a gmin of 1e-15. The reference check puts sdfrtp_1 furthest from the kit of the library's cells, at a median of 7.52% over its delays and slews, and the median of its timing checks against the kit's is 8.62%.

The unseen bench of sdfrtp_1 times 26 points of the two delay groups and one point of each of the 14 written timing check tables.

| figure | worst share of 5% or 2 ps |
|---|---|
| NLDM delay and slew | 0.287 |
| CCS delay and slew, integrated as OpenSTA does | 0.287 |
| timing check against a direct search | 0.463 (SCE hold fall_constraint at a clock slew of 1.021 ns and an SCE slew of 0.155 ns: -0.1380 ns against -0.1349 ns) |
| each written vector against its own NLDM entry (share of 1% or 0.5 ps) | 0.0007 |

## Yosys

The mapping check of synth/ folds the multiplexer in front of each of the four stages of synth/scan_adder.v into sdfrtp_1, and dfflibmap has nothing left to place. ABC does not run on the library, which holds no inverter and no two-input gate, and both kinds stand in the pending list.
