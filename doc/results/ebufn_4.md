# ebufn_4: a three-state buffer

sky130_fd_sc_hd__ebufn_4 drives Z with A while TE_B is low and lets Z float while TE_B is high. vorcc characterises it with one combinational group (A to Z), one three_state_enable group and one three_state_disable group (TE_B to Z). The cell is characterised and committed, but it is left out of the library, because the kit median of its default tables is 14.6% against the bound of 10%. Its committed file lib/cells/tt/sky130_fd_sc_hd__ebufn_4.lib is rebuilt in CI and compared by signoff's `rebuilt` check, and its own unseen-point bench reads it from the library of the cells left out.

The characterisation run is commit 56589fb, 2026-12-20 12:00 UTC, `vorcc characterise --header build/header/tt.json --jobs 8 --out build/cells/tt --results build/results/tt --build build/fresh-eb sky130_fd_sc_hd__ebufn_4`, with an empty cache and 8 parallel ngspice runs. It took 107 s of wall time and 697 s of ngspice CPU time, asked for 3,122 points and simulated 1,874 of them. The committed file holds 178.5 kB.

## Groups and grids

| group | sense | deck | index_1 points | index_2 points | refinement passes | worst midpoint error (share of 2.5% or 1 ps) |
|---|---|---|---|---|---|---|
| A to Z, combinational | positive_unate | cell testbench | 8 | 7 | 1 | 0.98 |
| TE_B to Z, three_state_enable | negative_unate | Z preset to the other rail through a switch | 9 | 7 | 1 | 0.90 |
| TE_B to Z, three_state_disable | positive_unate | pull resistor of 10 kohm | 16 | 12 | 2 | 0.96 |

The enable and combinational groups carry NLDM tables and output_current vectors of at most 20 samples. The disable group carries cell_rise and cell_fall only, with scalar zero slews, because a released output floats and no vector describes its move through the pull resistor.

Every load index of Z's tables holds Z's own capacitance, because OpenSTA adds a three-state driver's pin capacitance to the net it drives. The index runs from 9.38 fF (0.5 fF of ideal load plus 8.88 fF) to 228.6 fF, on the kit's ideal loads of 0.5 to 219.7 fF.

## Pins

| pin | rise capacitance (fF) | fall capacitance (fF) | measured |
|---|---|---|---|
| A | 2.646 | 2.643 | charge over swing, TE_B low |
| TE_B | 7.039 | 7.185 | charge over swing, rise from the disable runs and fall from the enable runs |
| Z | 8.950 | 8.813 | charge over swing with Z driven by a ramp and TE_B high, A low and high |

The unit test ThreeStateCapacitance.SmallSignalMatchesLibrary compares Z's capacitance with an AC analysis over 19 bias points for each level of A. The mean of the small-signal capacitance is 8.552 fF with A low and 9.533 fF with A high, and their mean, 9.042 fF, lies 1.8% above the library's 8.881 fF.

Where TE_B is high, the truth table check pulls Z to either rail through the disable deck's resistor and requires Z to follow within 10% of VDD. The leakage states are 11.25 pW (A and TE_B low), 3.74 pW (A high, TE_B low), 3.09 pW (A low, TE_B high) and 5.47 pW (both high).

## Against the kit

signoff's reference check ran on a library that held ebufn_4 for the purpose, in `signoff run signoff/vorcc.toml` on commit 166e517. The kit median of ebufn_4's default tables is 14.6% over 408 entries.

| table | A to Z, median error | TE_B to Z enable, median error |
|---|---|---|
| cell_rise | −16.5% | −19.5% |
| rise_transition | −30.4% | −25.3% |
| cell_fall | +2.7% | +6.5% |
| fall_transition | −10.5% | −14.5% |

The kit's own load index holds its Z capacitance of 5.20 fF, and vorcc's holds 8.88 fF, so at one index vorcc's run has 3.7 fF less ideal load than the kit's. The rising edges, which depend most on the load at small loads, are the furthest off. signoff does not compare three_state_disable tables with the kit.

## Against ngspice

The unseen-point bench of ebufn_4 judged 52 points between grid points, on every group, in the same signoff run on commit 166e517. Its worst figure is 0.433 of the bound of 5% or 2 ps (CCS delay rise of the enable group at 1.296 ns and 50.9 fF), and the disable group's worst is 0.275. Every written vector, integrated as OpenSTA does, lies within 0.0006 of the bound of 1% or 0.5 ps of its own NLDM entry.

The ctest opensta_three_state_delay puts 20 fF on Z's port and a 0.15 ns edge on A, and compares OpenSTA with ngspice on the same 20 fF. dmp_ceff_elmore and ccs_ceff both give 218.66 ps rise and 235.77 ps fall, against 220.50 ps and 236.86 ps in ngspice, which is 0.17 and 0.09 of the bound. A table indexed by the ideal load alone would have given 256.2 ps and 252.3 ps there (design review T4).

signoff's arcs check loads each run with the whole load index, so it compares these tables with runs that carry 8.8 to 9.0 fF more load than vorcc's. On the library that held ebufn_4, 14 of its 16 delay and slew items failed by 5.1 to 44.8%, and its energy item failed as well (26.5 fJ against 59.9 fJ, because vorcc takes Z's own capacitance out of the internal energy as OpenSTA's switching power counts it). This is why the pending list holds a `tool:` row for three-state load indexes.

## Disable delays

A three_state_disable delay runs from TE_B's 50% crossing to Z moving 10% of VDD (0.18 V) from its level at the start of the edge, toward the rail of the pull resistor. Z's level there is that of the driver against the resistor: 0.145 V with A low and 1.407 V with A high, because ebufn_4's pull-up is about three times weaker than its pull-down. The unit test ThreeStateDisable.TablesMatchHandCalculation compares the tables with the RC decay through the resistor from these levels: at a 10 ps slew the slope over the largest loads is 1155 ohm (rise) and 1374 ohm (fall) against 1152 and 1369 ohm from the RC decay, and a table scaled by 2 or by 0.5 fails.

On slow edges the driver weakens long before TE_B reaches 50%, because TE_B gates the pull-up transistors directly, so Z has moved 0.18 V before the input's threshold. The cell_fall entries fall to −0.613 ns at a 1.5 ns slew. They are what the definition gives, and the unseen bench judges them by the 2 ps floor of its bound.
