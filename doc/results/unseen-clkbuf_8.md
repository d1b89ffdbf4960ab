# Unseen points of sky130_fd_sc_hd__clkbuf_8

This page is written by `vorcc unseen --cell sky130_fd_sc_hd__clkbuf_8` on commit 15c2f25 with uncommitted changes, 2026-12-20 10:03 UTC, with the project's model header, the netlist build/extracted/sky130_fd_sc_hd__clkbuf_8.spice and the library build/lib/tt/vorcc_tt_025C_1v80.lib. Each point lies between grid points that the characterisation simulated, at a slew and load that no fit or refinement ever ran. Every timing group is judged, the default group of each sense and each `when` group. ngspice simulates every side state that the group allows, and the slowest is the reference for a delay, as for a table entry. A slew is judged against the slews of the states whose delays lie within 2.5% or 1 ps of the slowest one, and a slew between them has no error. NLDM values are bilinear lookups. The CCS figures come from the output_current vectors of the four neighbouring grid points, integrated as OpenSTA 3.1.0 does (trapezoids of current from zero, the last sample set to the rail, times linear in voltage between samples), with the times at each output level weighted bilinearly in slew and load. The bound is 5% or 2 ps, whichever is larger, and every figure is given as a share of it.

## Worst error per arc class

| arc class | model | figure | worst of bound | at |
|---|---|---|---|---|
| combinational | ccs | delay fall | 0.138 | A to X, positive_unate, 0.3782 ns, 0.01376 pF |
| combinational | ccs | delay rise | 0.236 | A to X, positive_unate, 1.323 ns, 0.01376 pF |
| combinational | ccs | slew fall | 0.248 | A to X, positive_unate, 1.323 ns, 0.01376 pF |
| combinational | ccs | slew rise | 0.226 | A to X, positive_unate, 1.323 ns, 0.01376 pF |
| combinational | nldm | delay fall | 0.138 | A to X, positive_unate, 0.3782 ns, 0.01376 pF |
| combinational | nldm | delay rise | 0.236 | A to X, positive_unate, 1.323 ns, 0.01376 pF |
| combinational | nldm | slew fall | 0.248 | A to X, positive_unate, 1.323 ns, 0.01376 pF |
| combinational | nldm | slew rise | 0.226 | A to X, positive_unate, 1.323 ns, 0.01376 pF |

## Every point

| arc | group | slew (ns) | load (pF) | model | figure | model (ns) | ngspice (ns) | of bound |
|---|---|---|---|---|---|---|---|---|
| A to X | positive_unate | 0.01285 | 0.0007747 | nldm | delay rise | 0.08545 | 0.08546 | 0.001 |
| A to X | positive_unate | 0.01285 | 0.0007747 | nldm | delay fall | 0.10928 | 0.10928 | 0.000 |
| A to X | positive_unate | 0.01285 | 0.0007747 | nldm | slew rise | 0.02304 | 0.02303 | 0.002 |
| A to X | positive_unate | 0.01285 | 0.0007747 | nldm | slew fall | 0.02536 | 0.02536 | 0.002 |
| A to X | positive_unate | 0.01285 | 0.0007747 | ccs | delay rise | 0.08545 | 0.08546 | 0.001 |
| A to X | positive_unate | 0.01285 | 0.0007747 | ccs | delay fall | 0.10928 | 0.10928 | 0.000 |
| A to X | positive_unate | 0.01285 | 0.0007747 | ccs | slew rise | 0.02304 | 0.02303 | 0.002 |
| A to X | positive_unate | 0.01285 | 0.0007747 | ccs | slew fall | 0.02536 | 0.02536 | 0.002 |
| A to X | positive_unate | 0.01794 | 0.0006032 | nldm | delay rise | 0.08694 | 0.08693 | 0.001 |
| A to X | positive_unate | 0.01794 | 0.0006032 | nldm | delay fall | 0.11119 | 0.11118 | 0.002 |
| A to X | positive_unate | 0.01794 | 0.0006032 | nldm | slew rise | 0.02281 | 0.02280 | 0.005 |
| A to X | positive_unate | 0.01794 | 0.0006032 | nldm | slew fall | 0.02518 | 0.02518 | 0.002 |
| A to X | positive_unate | 0.01794 | 0.0006032 | ccs | delay rise | 0.08694 | 0.08693 | 0.001 |
| A to X | positive_unate | 0.01794 | 0.0006032 | ccs | delay fall | 0.11119 | 0.11118 | 0.002 |
| A to X | positive_unate | 0.01794 | 0.0006032 | ccs | slew rise | 0.02281 | 0.02280 | 0.005 |
| A to X | positive_unate | 0.01794 | 0.0006032 | ccs | slew fall | 0.02518 | 0.02518 | 0.002 |
| A to X | positive_unate | 0.01285 | 0.01767 | nldm | delay rise | 0.10916 | 0.10955 | 0.071 |
| A to X | positive_unate | 0.01285 | 0.01767 | nldm | delay fall | 0.13122 | 0.13169 | 0.071 |
| A to X | positive_unate | 0.01285 | 0.01767 | nldm | slew rise | 0.04441 | 0.04443 | 0.010 |
| A to X | positive_unate | 0.01285 | 0.01767 | nldm | slew fall | 0.04017 | 0.04026 | 0.042 |
| A to X | positive_unate | 0.01285 | 0.01767 | ccs | delay rise | 0.10916 | 0.10955 | 0.071 |
| A to X | positive_unate | 0.01285 | 0.01767 | ccs | delay fall | 0.13122 | 0.13169 | 0.071 |
| A to X | positive_unate | 0.01285 | 0.01767 | ccs | slew rise | 0.04441 | 0.04443 | 0.010 |
| A to X | positive_unate | 0.01285 | 0.01767 | ccs | slew fall | 0.04017 | 0.04026 | 0.042 |
| A to X | positive_unate | 0.01794 | 0.01376 | nldm | delay rise | 0.10598 | 0.10658 | 0.114 |
| A to X | positive_unate | 0.01794 | 0.01376 | nldm | delay fall | 0.12891 | 0.12963 | 0.111 |
| A to X | positive_unate | 0.01794 | 0.01376 | nldm | slew rise | 0.03952 | 0.03956 | 0.021 |
| A to X | positive_unate | 0.01794 | 0.01376 | nldm | slew fall | 0.03688 | 0.03702 | 0.067 |
| A to X | positive_unate | 0.01794 | 0.01376 | ccs | delay rise | 0.10598 | 0.10658 | 0.114 |
| A to X | positive_unate | 0.01794 | 0.01376 | ccs | delay fall | 0.12891 | 0.12963 | 0.111 |
| A to X | positive_unate | 0.01794 | 0.01376 | ccs | slew rise | 0.03952 | 0.03956 | 0.021 |
| A to X | positive_unate | 0.01794 | 0.01376 | ccs | slew fall | 0.03688 | 0.03702 | 0.067 |
| A to X | positive_unate | 0.01285 | 0.6247 | nldm | delay rise | 0.68510 | 0.68526 | 0.005 |
| A to X | positive_unate | 0.01285 | 0.6247 | nldm | delay fall | 0.54231 | 0.54245 | 0.005 |
| A to X | positive_unate | 0.01285 | 0.6247 | nldm | slew rise | 0.85418 | 0.85416 | 0.001 |
| A to X | positive_unate | 0.01285 | 0.6247 | nldm | slew fall | 0.55886 | 0.55822 | 0.023 |
| A to X | positive_unate | 0.01285 | 0.6247 | ccs | delay rise | 0.68510 | 0.68526 | 0.005 |
| A to X | positive_unate | 0.01285 | 0.6247 | ccs | delay fall | 0.54231 | 0.54245 | 0.005 |
| A to X | positive_unate | 0.01285 | 0.6247 | ccs | slew rise | 0.85418 | 0.85416 | 0.001 |
| A to X | positive_unate | 0.01285 | 0.6247 | ccs | slew fall | 0.55886 | 0.55822 | 0.023 |
| A to X | positive_unate | 0.01794 | 0.3787 | nldm | delay rise | 0.45644 | 0.45657 | 0.006 |
| A to X | positive_unate | 0.01794 | 0.3787 | nldm | delay fall | 0.38383 | 0.38401 | 0.009 |
| A to X | positive_unate | 0.01794 | 0.3787 | nldm | slew rise | 0.52377 | 0.52371 | 0.002 |
| A to X | positive_unate | 0.01794 | 0.3787 | nldm | slew fall | 0.34508 | 0.34437 | 0.041 |
| A to X | positive_unate | 0.01794 | 0.3787 | ccs | delay rise | 0.45644 | 0.45657 | 0.006 |
| A to X | positive_unate | 0.01794 | 0.3787 | ccs | delay fall | 0.38383 | 0.38401 | 0.009 |
| A to X | positive_unate | 0.01794 | 0.3787 | ccs | slew rise | 0.52377 | 0.52371 | 0.002 |
| A to X | positive_unate | 0.01794 | 0.3787 | ccs | slew fall | 0.34508 | 0.34437 | 0.041 |
| A to X | positive_unate | 0.32 | 0.0007747 | nldm | delay rise | 0.18110 | 0.18204 | 0.103 |
| A to X | positive_unate | 0.32 | 0.0007747 | nldm | delay fall | 0.24644 | 0.24745 | 0.081 |
| A to X | positive_unate | 0.32 | 0.0007747 | nldm | slew rise | 0.03093 | 0.03099 | 0.030 |
| A to X | positive_unate | 0.32 | 0.0007747 | nldm | slew fall | 0.02911 | 0.02918 | 0.035 |
| A to X | positive_unate | 0.32 | 0.0007747 | ccs | delay rise | 0.18110 | 0.18204 | 0.103 |
| A to X | positive_unate | 0.32 | 0.0007747 | ccs | delay fall | 0.24644 | 0.24745 | 0.081 |
| A to X | positive_unate | 0.32 | 0.0007747 | ccs | slew rise | 0.03093 | 0.03099 | 0.030 |
| A to X | positive_unate | 0.32 | 0.0007747 | ccs | slew fall | 0.02911 | 0.02918 | 0.035 |
| A to X | positive_unate | 0.3782 | 0.0006032 | nldm | delay rise | 0.19222 | 0.19322 | 0.104 |
| A to X | positive_unate | 0.3782 | 0.0006032 | nldm | delay fall | 0.26843 | 0.26952 | 0.081 |
| A to X | positive_unate | 0.3782 | 0.0006032 | nldm | slew rise | 0.03295 | 0.03304 | 0.049 |
| A to X | positive_unate | 0.3782 | 0.0006032 | nldm | slew fall | 0.03110 | 0.03118 | 0.042 |
| A to X | positive_unate | 0.3782 | 0.0006032 | ccs | delay rise | 0.19222 | 0.19322 | 0.104 |
| A to X | positive_unate | 0.3782 | 0.0006032 | ccs | delay fall | 0.26843 | 0.26952 | 0.081 |
| A to X | positive_unate | 0.3782 | 0.0006032 | ccs | slew rise | 0.03295 | 0.03304 | 0.049 |
| A to X | positive_unate | 0.3782 | 0.0006032 | ccs | slew fall | 0.03110 | 0.03118 | 0.042 |
| A to X | positive_unate | 0.32 | 0.01767 | nldm | delay rise | 0.20718 | 0.20863 | 0.139 |
| A to X | positive_unate | 0.32 | 0.01767 | nldm | delay fall | 0.26919 | 0.27074 | 0.115 |
| A to X | positive_unate | 0.32 | 0.01767 | nldm | slew rise | 0.04989 | 0.04980 | 0.036 |
| A to X | positive_unate | 0.32 | 0.01767 | nldm | slew fall | 0.04304 | 0.04302 | 0.007 |
| A to X | positive_unate | 0.32 | 0.01767 | ccs | delay rise | 0.20718 | 0.20863 | 0.139 |
| A to X | positive_unate | 0.32 | 0.01767 | ccs | delay fall | 0.26919 | 0.27074 | 0.115 |
| A to X | positive_unate | 0.32 | 0.01767 | ccs | slew rise | 0.04989 | 0.04980 | 0.036 |
| A to X | positive_unate | 0.32 | 0.01767 | ccs | slew fall | 0.04304 | 0.04302 | 0.007 |
| A to X | positive_unate | 0.3782 | 0.01376 | nldm | delay rise | 0.21418 | 0.21611 | 0.178 |
| A to X | positive_unate | 0.3782 | 0.01376 | nldm | delay fall | 0.28762 | 0.28962 | 0.138 |
| A to X | positive_unate | 0.3782 | 0.01376 | nldm | slew rise | 0.04748 | 0.04739 | 0.040 |
| A to X | positive_unate | 0.3782 | 0.01376 | nldm | slew fall | 0.04209 | 0.04224 | 0.071 |
| A to X | positive_unate | 0.3782 | 0.01376 | ccs | delay rise | 0.21418 | 0.21611 | 0.178 |
| A to X | positive_unate | 0.3782 | 0.01376 | ccs | delay fall | 0.28762 | 0.28962 | 0.138 |
| A to X | positive_unate | 0.3782 | 0.01376 | ccs | slew rise | 0.04748 | 0.04739 | 0.040 |
| A to X | positive_unate | 0.3782 | 0.01376 | ccs | slew fall | 0.04209 | 0.04224 | 0.071 |
| A to X | positive_unate | 0.32 | 0.6247 | nldm | delay rise | 0.78471 | 0.78574 | 0.026 |
| A to X | positive_unate | 0.32 | 0.6247 | nldm | delay fall | 0.68162 | 0.68259 | 0.028 |
| A to X | positive_unate | 0.32 | 0.6247 | nldm | slew rise | 0.85427 | 0.85416 | 0.002 |
| A to X | positive_unate | 0.32 | 0.6247 | nldm | slew fall | 0.55897 | 0.55824 | 0.026 |
| A to X | positive_unate | 0.32 | 0.6247 | ccs | delay rise | 0.78471 | 0.78574 | 0.026 |
| A to X | positive_unate | 0.32 | 0.6247 | ccs | delay fall | 0.68162 | 0.68259 | 0.028 |
| A to X | positive_unate | 0.32 | 0.6247 | ccs | slew rise | 0.85427 | 0.85416 | 0.002 |
| A to X | positive_unate | 0.32 | 0.6247 | ccs | slew fall | 0.55897 | 0.55824 | 0.026 |
| A to X | positive_unate | 0.3782 | 0.3787 | nldm | delay rise | 0.56706 | 0.56815 | 0.038 |
| A to X | positive_unate | 0.3782 | 0.3787 | nldm | delay fall | 0.54476 | 0.54584 | 0.040 |
| A to X | positive_unate | 0.3782 | 0.3787 | nldm | slew rise | 0.52406 | 0.52376 | 0.012 |
| A to X | positive_unate | 0.3782 | 0.3787 | nldm | slew fall | 0.34544 | 0.34451 | 0.054 |
| A to X | positive_unate | 0.3782 | 0.3787 | ccs | delay rise | 0.56706 | 0.56815 | 0.038 |
| A to X | positive_unate | 0.3782 | 0.3787 | ccs | delay fall | 0.54476 | 0.54584 | 0.040 |
| A to X | positive_unate | 0.3782 | 0.3787 | ccs | slew rise | 0.52406 | 0.52376 | 0.012 |
| A to X | positive_unate | 0.3782 | 0.3787 | ccs | slew fall | 0.34544 | 0.34451 | 0.054 |
| A to X | positive_unate | 1.12 | 0.0007747 | nldm | delay rise | 0.27337 | 0.27514 | 0.129 |
| A to X | positive_unate | 1.12 | 0.0007747 | nldm | delay fall | 0.47860 | 0.48068 | 0.087 |
| A to X | positive_unate | 1.12 | 0.0007747 | nldm | slew rise | 0.05366 | 0.05391 | 0.093 |
| A to X | positive_unate | 1.12 | 0.0007747 | nldm | slew fall | 0.05251 | 0.05274 | 0.088 |
| A to X | positive_unate | 1.12 | 0.0007747 | ccs | delay rise | 0.27337 | 0.27514 | 0.129 |
| A to X | positive_unate | 1.12 | 0.0007747 | ccs | delay fall | 0.47860 | 0.48068 | 0.087 |
| A to X | positive_unate | 1.12 | 0.0007747 | ccs | slew rise | 0.05366 | 0.05391 | 0.093 |
| A to X | positive_unate | 1.12 | 0.0007747 | ccs | slew fall | 0.05251 | 0.05274 | 0.088 |
| A to X | positive_unate | 1.323 | 0.0006032 | nldm | delay rise | 0.28435 | 0.28627 | 0.134 |
| A to X | positive_unate | 1.323 | 0.0006032 | nldm | delay fall | 0.52327 | 0.52553 | 0.086 |
| A to X | positive_unate | 1.323 | 0.0006032 | nldm | slew rise | 0.05770 | 0.05801 | 0.108 |
| A to X | positive_unate | 1.323 | 0.0006032 | nldm | slew fall | 0.05694 | 0.05714 | 0.069 |
| A to X | positive_unate | 1.323 | 0.0006032 | ccs | delay rise | 0.28435 | 0.28627 | 0.134 |
| A to X | positive_unate | 1.323 | 0.0006032 | ccs | delay fall | 0.52327 | 0.52553 | 0.086 |
| A to X | positive_unate | 1.323 | 0.0006032 | ccs | slew rise | 0.05770 | 0.05801 | 0.108 |
| A to X | positive_unate | 1.323 | 0.0006032 | ccs | slew fall | 0.05694 | 0.05714 | 0.069 |
| A to X | positive_unate | 1.12 | 0.01767 | nldm | delay rise | 0.31089 | 0.31388 | 0.191 |
| A to X | positive_unate | 1.12 | 0.01767 | nldm | delay fall | 0.51134 | 0.51449 | 0.122 |
| A to X | positive_unate | 1.12 | 0.01767 | nldm | slew rise | 0.07378 | 0.07429 | 0.137 |
| A to X | positive_unate | 1.12 | 0.01767 | nldm | slew fall | 0.06893 | 0.06948 | 0.159 |
| A to X | positive_unate | 1.12 | 0.01767 | ccs | delay rise | 0.31089 | 0.31388 | 0.191 |
| A to X | positive_unate | 1.12 | 0.01767 | ccs | delay fall | 0.51134 | 0.51449 | 0.122 |
| A to X | positive_unate | 1.12 | 0.01767 | ccs | slew rise | 0.07378 | 0.07429 | 0.137 |
| A to X | positive_unate | 1.12 | 0.01767 | ccs | slew fall | 0.06893 | 0.06948 | 0.159 |
| A to X | positive_unate | 1.323 | 0.01376 | nldm | delay rise | 0.31667 | 0.32045 | 0.236 |
| A to X | positive_unate | 1.323 | 0.01376 | nldm | delay fall | 0.55131 | 0.55511 | 0.137 |
| A to X | positive_unate | 1.323 | 0.01376 | nldm | slew rise | 0.07471 | 0.07557 | 0.226 |
| A to X | positive_unate | 1.323 | 0.01376 | nldm | slew fall | 0.07083 | 0.07172 | 0.248 |
| A to X | positive_unate | 1.323 | 0.01376 | ccs | delay rise | 0.31666 | 0.32045 | 0.236 |
| A to X | positive_unate | 1.323 | 0.01376 | ccs | delay fall | 0.55131 | 0.55511 | 0.137 |
| A to X | positive_unate | 1.323 | 0.01376 | ccs | slew rise | 0.07471 | 0.07557 | 0.226 |
| A to X | positive_unate | 1.323 | 0.01376 | ccs | slew fall | 0.07083 | 0.07172 | 0.248 |
| A to X | positive_unate | 1.12 | 0.6247 | nldm | delay rise | 0.89845 | 0.90040 | 0.043 |
| A to X | positive_unate | 1.12 | 0.6247 | nldm | delay fall | 0.94086 | 0.94349 | 0.056 |
| A to X | positive_unate | 1.12 | 0.6247 | nldm | slew rise | 0.85600 | 0.85527 | 0.017 |
| A to X | positive_unate | 1.12 | 0.6247 | nldm | slew fall | 0.56310 | 0.56046 | 0.094 |
| A to X | positive_unate | 1.12 | 0.6247 | ccs | delay rise | 0.89845 | 0.90040 | 0.043 |
| A to X | positive_unate | 1.12 | 0.6247 | ccs | delay fall | 0.94086 | 0.94349 | 0.056 |
| A to X | positive_unate | 1.12 | 0.6247 | ccs | slew rise | 0.85600 | 0.85527 | 0.017 |
| A to X | positive_unate | 1.12 | 0.6247 | ccs | slew fall | 0.56310 | 0.56046 | 0.094 |
| A to X | positive_unate | 1.323 | 0.3787 | nldm | delay rise | 0.68472 | 0.68664 | 0.056 |
| A to X | positive_unate | 1.323 | 0.3787 | nldm | delay fall | 0.83164 | 0.83436 | 0.065 |
| A to X | positive_unate | 1.323 | 0.3787 | nldm | slew rise | 0.52731 | 0.52612 | 0.045 |
| A to X | positive_unate | 1.323 | 0.3787 | nldm | slew fall | 0.35398 | 0.35086 | 0.178 |
| A to X | positive_unate | 1.323 | 0.3787 | ccs | delay rise | 0.68472 | 0.68664 | 0.056 |
| A to X | positive_unate | 1.323 | 0.3787 | ccs | delay fall | 0.83164 | 0.83436 | 0.065 |
| A to X | positive_unate | 1.323 | 0.3787 | ccs | slew rise | 0.52731 | 0.52612 | 0.045 |
| A to X | positive_unate | 1.323 | 0.3787 | ccs | slew fall | 0.35398 | 0.35086 | 0.178 |
