# Unseen points of sky130_fd_sc_hd__clkbuf_8

This page is written by `vorcc unseen --cell sky130_fd_sc_hd__clkbuf_8` on commit 2f54da4, 2026-12-20 06:33 UTC, with the project's model header, the netlist build/extracted/sky130_fd_sc_hd__clkbuf_8.spice and the library build/lib/tt/vorcc_tt_025C_1v80.lib. Each point lies between grid points that the characterisation simulated, at a slew and load that no fit or refinement ever ran. ngspice simulates every side state there, and the slowest is the reference, as for a table entry. NLDM values are bilinear lookups. The CCS figures come from the output_current vectors of the four neighbouring grid points, integrated as OpenSTA 3.1.0 does (trapezoids of current from zero, the last sample set to the rail, times linear in voltage between samples), with the times at each output level weighted bilinearly in slew and load. The bound is 5% or 2 ps, whichever is larger, and every figure is given as a share of it.

## Worst error per arc class

| arc class | model | figure | worst of bound | at |
|---|---|---|---|---|
| combinational | ccs | delay fall | 0.103 | A to X, 1.12 ns, 0.01767 pF |
| combinational | ccs | delay rise | 0.155 | A to X, 1.323 ns, 0.01376 pF |
| combinational | ccs | slew fall | 0.178 | A to X, 1.323 ns, 0.3787 pF |
| combinational | ccs | slew rise | 0.120 | A to X, 1.323 ns, 0.01376 pF |
| combinational | nldm | delay fall | 0.103 | A to X, 1.12 ns, 0.01767 pF |
| combinational | nldm | delay rise | 0.155 | A to X, 1.323 ns, 0.01376 pF |
| combinational | nldm | slew fall | 0.178 | A to X, 1.323 ns, 0.3787 pF |
| combinational | nldm | slew rise | 0.120 | A to X, 1.323 ns, 0.01376 pF |

## Every point

| arc | slew (ns) | load (pF) | model | figure | model (ns) | ngspice (ns) | of bound |
|---|---|---|---|---|---|---|---|
| A to X | 0.01285 | 0.0007747 | nldm | delay rise | 0.08547 | 0.08546 | 0.002 |
| A to X | 0.01285 | 0.0007747 | nldm | delay fall | 0.10930 | 0.10928 | 0.003 |
| A to X | 0.01285 | 0.0007747 | nldm | slew rise | 0.02304 | 0.02303 | 0.003 |
| A to X | 0.01285 | 0.0007747 | nldm | slew fall | 0.02536 | 0.02536 | 0.000 |
| A to X | 0.01285 | 0.0007747 | ccs | delay rise | 0.08547 | 0.08546 | 0.002 |
| A to X | 0.01285 | 0.0007747 | ccs | delay fall | 0.10930 | 0.10928 | 0.003 |
| A to X | 0.01285 | 0.0007747 | ccs | slew rise | 0.02304 | 0.02303 | 0.003 |
| A to X | 0.01285 | 0.0007747 | ccs | slew fall | 0.02536 | 0.02536 | 0.000 |
| A to X | 0.01794 | 0.0006032 | nldm | delay rise | 0.08694 | 0.08693 | 0.003 |
| A to X | 0.01794 | 0.0006032 | nldm | delay fall | 0.11119 | 0.11118 | 0.003 |
| A to X | 0.01794 | 0.0006032 | nldm | slew rise | 0.02281 | 0.02280 | 0.005 |
| A to X | 0.01794 | 0.0006032 | nldm | slew fall | 0.02518 | 0.02518 | 0.001 |
| A to X | 0.01794 | 0.0006032 | ccs | delay rise | 0.08694 | 0.08693 | 0.003 |
| A to X | 0.01794 | 0.0006032 | ccs | delay fall | 0.11120 | 0.11118 | 0.003 |
| A to X | 0.01794 | 0.0006032 | ccs | slew rise | 0.02281 | 0.02280 | 0.005 |
| A to X | 0.01794 | 0.0006032 | ccs | slew fall | 0.02518 | 0.02518 | 0.001 |
| A to X | 0.01285 | 0.01767 | nldm | delay rise | 0.10939 | 0.10955 | 0.031 |
| A to X | 0.01285 | 0.01767 | nldm | delay fall | 0.13148 | 0.13169 | 0.031 |
| A to X | 0.01285 | 0.01767 | nldm | slew rise | 0.04443 | 0.04443 | 0.003 |
| A to X | 0.01285 | 0.01767 | nldm | slew fall | 0.04022 | 0.04026 | 0.017 |
| A to X | 0.01285 | 0.01767 | ccs | delay rise | 0.10939 | 0.10955 | 0.031 |
| A to X | 0.01285 | 0.01767 | ccs | delay fall | 0.13148 | 0.13169 | 0.031 |
| A to X | 0.01285 | 0.01767 | ccs | slew rise | 0.04443 | 0.04443 | 0.003 |
| A to X | 0.01285 | 0.01767 | ccs | slew fall | 0.04022 | 0.04026 | 0.017 |
| A to X | 0.01794 | 0.01376 | nldm | delay rise | 0.10644 | 0.10658 | 0.027 |
| A to X | 0.01794 | 0.01376 | nldm | delay fall | 0.12946 | 0.12963 | 0.026 |
| A to X | 0.01794 | 0.01376 | nldm | slew rise | 0.03955 | 0.03956 | 0.003 |
| A to X | 0.01794 | 0.01376 | nldm | slew fall | 0.03699 | 0.03702 | 0.016 |
| A to X | 0.01794 | 0.01376 | ccs | delay rise | 0.10644 | 0.10658 | 0.027 |
| A to X | 0.01794 | 0.01376 | ccs | delay fall | 0.12946 | 0.12963 | 0.026 |
| A to X | 0.01794 | 0.01376 | ccs | slew rise | 0.03955 | 0.03956 | 0.003 |
| A to X | 0.01794 | 0.01376 | ccs | slew fall | 0.03699 | 0.03702 | 0.016 |
| A to X | 0.01285 | 0.6247 | nldm | delay rise | 0.68510 | 0.68526 | 0.005 |
| A to X | 0.01285 | 0.6247 | nldm | delay fall | 0.54231 | 0.54245 | 0.005 |
| A to X | 0.01285 | 0.6247 | nldm | slew rise | 0.85418 | 0.85416 | 0.001 |
| A to X | 0.01285 | 0.6247 | nldm | slew fall | 0.55886 | 0.55822 | 0.023 |
| A to X | 0.01285 | 0.6247 | ccs | delay rise | 0.68510 | 0.68526 | 0.005 |
| A to X | 0.01285 | 0.6247 | ccs | delay fall | 0.54231 | 0.54245 | 0.005 |
| A to X | 0.01285 | 0.6247 | ccs | slew rise | 0.85418 | 0.85416 | 0.001 |
| A to X | 0.01285 | 0.6247 | ccs | slew fall | 0.55886 | 0.55822 | 0.023 |
| A to X | 0.01794 | 0.3787 | nldm | delay rise | 0.45644 | 0.45657 | 0.006 |
| A to X | 0.01794 | 0.3787 | nldm | delay fall | 0.38383 | 0.38401 | 0.009 |
| A to X | 0.01794 | 0.3787 | nldm | slew rise | 0.52377 | 0.52371 | 0.002 |
| A to X | 0.01794 | 0.3787 | nldm | slew fall | 0.34508 | 0.34437 | 0.041 |
| A to X | 0.01794 | 0.3787 | ccs | delay rise | 0.45644 | 0.45657 | 0.006 |
| A to X | 0.01794 | 0.3787 | ccs | delay fall | 0.38383 | 0.38401 | 0.009 |
| A to X | 0.01794 | 0.3787 | ccs | slew rise | 0.52377 | 0.52371 | 0.002 |
| A to X | 0.01794 | 0.3787 | ccs | slew fall | 0.34508 | 0.34437 | 0.041 |
| A to X | 0.32 | 0.0007747 | nldm | delay rise | 0.18112 | 0.18204 | 0.101 |
| A to X | 0.32 | 0.0007747 | nldm | delay fall | 0.24646 | 0.24745 | 0.080 |
| A to X | 0.32 | 0.0007747 | nldm | slew rise | 0.03093 | 0.03099 | 0.029 |
| A to X | 0.32 | 0.0007747 | nldm | slew fall | 0.02912 | 0.02918 | 0.030 |
| A to X | 0.32 | 0.0007747 | ccs | delay rise | 0.18112 | 0.18204 | 0.101 |
| A to X | 0.32 | 0.0007747 | ccs | delay fall | 0.24646 | 0.24745 | 0.080 |
| A to X | 0.32 | 0.0007747 | ccs | slew rise | 0.03093 | 0.03099 | 0.029 |
| A to X | 0.32 | 0.0007747 | ccs | slew fall | 0.02912 | 0.02918 | 0.030 |
| A to X | 0.3782 | 0.0006032 | nldm | delay rise | 0.19223 | 0.19322 | 0.103 |
| A to X | 0.3782 | 0.0006032 | nldm | delay fall | 0.26843 | 0.26952 | 0.080 |
| A to X | 0.3782 | 0.0006032 | nldm | slew rise | 0.03295 | 0.03304 | 0.048 |
| A to X | 0.3782 | 0.0006032 | nldm | slew fall | 0.03110 | 0.03118 | 0.040 |
| A to X | 0.3782 | 0.0006032 | ccs | delay rise | 0.19223 | 0.19322 | 0.103 |
| A to X | 0.3782 | 0.0006032 | ccs | delay fall | 0.26843 | 0.26952 | 0.080 |
| A to X | 0.3782 | 0.0006032 | ccs | slew rise | 0.03295 | 0.03304 | 0.048 |
| A to X | 0.3782 | 0.0006032 | ccs | slew fall | 0.03110 | 0.03118 | 0.040 |
| A to X | 0.32 | 0.01767 | nldm | delay rise | 0.20749 | 0.20863 | 0.109 |
| A to X | 0.32 | 0.01767 | nldm | delay fall | 0.26948 | 0.27074 | 0.093 |
| A to X | 0.32 | 0.01767 | nldm | slew rise | 0.04986 | 0.04980 | 0.026 |
| A to X | 0.32 | 0.01767 | nldm | slew fall | 0.04308 | 0.04302 | 0.026 |
| A to X | 0.32 | 0.01767 | ccs | delay rise | 0.20749 | 0.20863 | 0.109 |
| A to X | 0.32 | 0.01767 | ccs | delay fall | 0.26948 | 0.27074 | 0.093 |
| A to X | 0.32 | 0.01767 | ccs | slew rise | 0.04986 | 0.04980 | 0.026 |
| A to X | 0.32 | 0.01767 | ccs | slew fall | 0.04308 | 0.04302 | 0.026 |
| A to X | 0.3782 | 0.01376 | nldm | delay rise | 0.21488 | 0.21611 | 0.113 |
| A to X | 0.3782 | 0.01376 | nldm | delay fall | 0.28829 | 0.28962 | 0.092 |
| A to X | 0.3782 | 0.01376 | nldm | slew rise | 0.04743 | 0.04739 | 0.019 |
| A to X | 0.3782 | 0.01376 | nldm | slew fall | 0.04220 | 0.04224 | 0.018 |
| A to X | 0.3782 | 0.01376 | ccs | delay rise | 0.21488 | 0.21611 | 0.113 |
| A to X | 0.3782 | 0.01376 | ccs | delay fall | 0.28829 | 0.28962 | 0.092 |
| A to X | 0.3782 | 0.01376 | ccs | slew rise | 0.04743 | 0.04739 | 0.019 |
| A to X | 0.3782 | 0.01376 | ccs | slew fall | 0.04220 | 0.04224 | 0.018 |
| A to X | 0.32 | 0.6247 | nldm | delay rise | 0.78471 | 0.78574 | 0.026 |
| A to X | 0.32 | 0.6247 | nldm | delay fall | 0.68162 | 0.68259 | 0.028 |
| A to X | 0.32 | 0.6247 | nldm | slew rise | 0.85427 | 0.85416 | 0.002 |
| A to X | 0.32 | 0.6247 | nldm | slew fall | 0.55897 | 0.55824 | 0.026 |
| A to X | 0.32 | 0.6247 | ccs | delay rise | 0.78471 | 0.78574 | 0.026 |
| A to X | 0.32 | 0.6247 | ccs | delay fall | 0.68162 | 0.68259 | 0.028 |
| A to X | 0.32 | 0.6247 | ccs | slew rise | 0.85427 | 0.85416 | 0.002 |
| A to X | 0.32 | 0.6247 | ccs | slew fall | 0.55897 | 0.55824 | 0.026 |
| A to X | 0.3782 | 0.3787 | nldm | delay rise | 0.56706 | 0.56815 | 0.038 |
| A to X | 0.3782 | 0.3787 | nldm | delay fall | 0.54476 | 0.54584 | 0.040 |
| A to X | 0.3782 | 0.3787 | nldm | slew rise | 0.52406 | 0.52376 | 0.012 |
| A to X | 0.3782 | 0.3787 | nldm | slew fall | 0.34544 | 0.34451 | 0.054 |
| A to X | 0.3782 | 0.3787 | ccs | delay rise | 0.56706 | 0.56815 | 0.038 |
| A to X | 0.3782 | 0.3787 | ccs | delay fall | 0.54476 | 0.54584 | 0.040 |
| A to X | 0.3782 | 0.3787 | ccs | slew rise | 0.52406 | 0.52376 | 0.012 |
| A to X | 0.3782 | 0.3787 | ccs | slew fall | 0.34544 | 0.34451 | 0.054 |
| A to X | 1.12 | 0.0007747 | nldm | delay rise | 0.27339 | 0.27514 | 0.127 |
| A to X | 1.12 | 0.0007747 | nldm | delay fall | 0.47862 | 0.48068 | 0.086 |
| A to X | 1.12 | 0.0007747 | nldm | slew rise | 0.05368 | 0.05391 | 0.085 |
| A to X | 1.12 | 0.0007747 | nldm | slew fall | 0.05251 | 0.05274 | 0.086 |
| A to X | 1.12 | 0.0007747 | ccs | delay rise | 0.27339 | 0.27514 | 0.127 |
| A to X | 1.12 | 0.0007747 | ccs | delay fall | 0.47862 | 0.48068 | 0.086 |
| A to X | 1.12 | 0.0007747 | ccs | slew rise | 0.05368 | 0.05391 | 0.085 |
| A to X | 1.12 | 0.0007747 | ccs | slew fall | 0.05251 | 0.05274 | 0.086 |
| A to X | 1.323 | 0.0006032 | nldm | delay rise | 0.28436 | 0.28627 | 0.134 |
| A to X | 1.323 | 0.0006032 | nldm | delay fall | 0.52328 | 0.52553 | 0.086 |
| A to X | 1.323 | 0.0006032 | nldm | slew rise | 0.05770 | 0.05801 | 0.106 |
| A to X | 1.323 | 0.0006032 | nldm | slew fall | 0.05694 | 0.05714 | 0.069 |
| A to X | 1.323 | 0.0006032 | ccs | delay rise | 0.28436 | 0.28627 | 0.134 |
| A to X | 1.323 | 0.0006032 | ccs | delay fall | 0.52328 | 0.52553 | 0.086 |
| A to X | 1.323 | 0.0006032 | ccs | slew rise | 0.05770 | 0.05801 | 0.106 |
| A to X | 1.323 | 0.0006032 | ccs | slew fall | 0.05694 | 0.05714 | 0.068 |
| A to X | 1.12 | 0.01767 | nldm | delay rise | 0.31148 | 0.31388 | 0.153 |
| A to X | 1.12 | 0.01767 | nldm | delay fall | 0.51183 | 0.51449 | 0.103 |
| A to X | 1.12 | 0.01767 | nldm | slew rise | 0.07395 | 0.07429 | 0.092 |
| A to X | 1.12 | 0.01767 | nldm | slew fall | 0.06913 | 0.06948 | 0.101 |
| A to X | 1.12 | 0.01767 | ccs | delay rise | 0.31148 | 0.31388 | 0.153 |
| A to X | 1.12 | 0.01767 | ccs | delay fall | 0.51183 | 0.51449 | 0.103 |
| A to X | 1.12 | 0.01767 | ccs | slew rise | 0.07395 | 0.07429 | 0.092 |
| A to X | 1.12 | 0.01767 | ccs | slew fall | 0.06913 | 0.06948 | 0.101 |
| A to X | 1.323 | 0.01376 | nldm | delay rise | 0.31797 | 0.32045 | 0.155 |
| A to X | 1.323 | 0.01376 | nldm | delay fall | 0.55237 | 0.55511 | 0.099 |
| A to X | 1.323 | 0.01376 | nldm | slew rise | 0.07511 | 0.07557 | 0.120 |
| A to X | 1.323 | 0.01376 | nldm | slew fall | 0.07126 | 0.07172 | 0.128 |
| A to X | 1.323 | 0.01376 | ccs | delay rise | 0.31797 | 0.32045 | 0.155 |
| A to X | 1.323 | 0.01376 | ccs | delay fall | 0.55237 | 0.55511 | 0.099 |
| A to X | 1.323 | 0.01376 | ccs | slew rise | 0.07511 | 0.07557 | 0.120 |
| A to X | 1.323 | 0.01376 | ccs | slew fall | 0.07126 | 0.07172 | 0.128 |
| A to X | 1.12 | 0.6247 | nldm | delay rise | 0.89845 | 0.90040 | 0.043 |
| A to X | 1.12 | 0.6247 | nldm | delay fall | 0.94086 | 0.94349 | 0.056 |
| A to X | 1.12 | 0.6247 | nldm | slew rise | 0.85600 | 0.85527 | 0.017 |
| A to X | 1.12 | 0.6247 | nldm | slew fall | 0.56310 | 0.56046 | 0.094 |
| A to X | 1.12 | 0.6247 | ccs | delay rise | 0.89845 | 0.90040 | 0.043 |
| A to X | 1.12 | 0.6247 | ccs | delay fall | 0.94086 | 0.94349 | 0.056 |
| A to X | 1.12 | 0.6247 | ccs | slew rise | 0.85600 | 0.85527 | 0.017 |
| A to X | 1.12 | 0.6247 | ccs | slew fall | 0.56310 | 0.56046 | 0.094 |
| A to X | 1.323 | 0.3787 | nldm | delay rise | 0.68472 | 0.68664 | 0.056 |
| A to X | 1.323 | 0.3787 | nldm | delay fall | 0.83164 | 0.83436 | 0.065 |
| A to X | 1.323 | 0.3787 | nldm | slew rise | 0.52731 | 0.52612 | 0.045 |
| A to X | 1.323 | 0.3787 | nldm | slew fall | 0.35398 | 0.35086 | 0.178 |
| A to X | 1.323 | 0.3787 | ccs | delay rise | 0.68472 | 0.68664 | 0.056 |
| A to X | 1.323 | 0.3787 | ccs | delay fall | 0.83164 | 0.83436 | 0.065 |
| A to X | 1.323 | 0.3787 | ccs | slew rise | 0.52731 | 0.52612 | 0.045 |
| A to X | 1.323 | 0.3787 | ccs | slew fall | 0.35398 | 0.35086 | 0.178 |
