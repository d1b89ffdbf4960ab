# Unseen points of sky130_fd_sc_hd__clkbuf_8

This page is written by `vorcc unseen --cell sky130_fd_sc_hd__clkbuf_8` on commit c8cee52, 2026-12-19 23:02 UTC, with the project's model header, the netlist build/extracted/sky130_fd_sc_hd__clkbuf_8.spice and the library build/both-cells.lib. Each point lies between grid points that the characterisation simulated, at a slew and load that no fit or refinement ever ran. ngspice simulates every side state there, and the slowest is the reference, as for a table entry. NLDM values are bilinear lookups. The CCS figures come from the output_current vectors of the four neighbouring grid points, integrated into their loads and combined by the time at which each reaches the same share of its swing. The bound is 5% or 2 ps, whichever is larger, and every figure is given as a share of it.

## Worst error per arc class

| arc class | model | figure | worst of bound | at |
|---|---|---|---|---|
| combinational | ccs | delay fall | 0.100 | A to X, 1.12 ns, 0.01767 pF |
| combinational | ccs | delay rise | 0.154 | A to X, 1.323 ns, 0.01376 pF |
| combinational | ccs | slew fall | 0.283 | A to X, 1.323 ns, 0.0006032 pF |
| combinational | ccs | slew rise | 0.170 | A to X, 1.323 ns, 0.01376 pF |
| combinational | nldm | delay fall | 0.101 | A to X, 1.12 ns, 0.01767 pF |
| combinational | nldm | delay rise | 0.157 | A to X, 1.323 ns, 0.01376 pF |
| combinational | nldm | slew fall | 0.169 | A to X, 1.323 ns, 0.3787 pF |
| combinational | nldm | slew rise | 0.111 | A to X, 1.323 ns, 0.01376 pF |

## Every point

| arc | slew (ns) | load (pF) | model | figure | model (ns) | ngspice (ns) | of bound |
|---|---|---|---|---|---|---|---|
| A to X | 0.01285 | 0.0007747 | nldm | delay rise | 0.08332 | 0.08331 | 0.002 |
| A to X | 0.01285 | 0.0007747 | nldm | delay fall | 0.10596 | 0.10595 | 0.003 |
| A to X | 0.01285 | 0.0007747 | nldm | slew rise | 0.02324 | 0.02324 | 0.000 |
| A to X | 0.01285 | 0.0007747 | nldm | slew fall | 0.02419 | 0.02419 | 0.001 |
| A to X | 0.01285 | 0.0007747 | ccs | delay rise | 0.08332 | 0.08331 | 0.002 |
| A to X | 0.01285 | 0.0007747 | ccs | delay fall | 0.10596 | 0.10595 | 0.003 |
| A to X | 0.01285 | 0.0007747 | ccs | slew rise | 0.02323 | 0.02324 | 0.006 |
| A to X | 0.01285 | 0.0007747 | ccs | slew fall | 0.02421 | 0.02419 | 0.008 |
| A to X | 0.01794 | 0.0006032 | nldm | delay rise | 0.08484 | 0.08483 | 0.003 |
| A to X | 0.01794 | 0.0006032 | nldm | delay fall | 0.10792 | 0.10790 | 0.003 |
| A to X | 0.01794 | 0.0006032 | nldm | slew rise | 0.02302 | 0.02301 | 0.005 |
| A to X | 0.01794 | 0.0006032 | nldm | slew fall | 0.02402 | 0.02402 | 0.001 |
| A to X | 0.01794 | 0.0006032 | ccs | delay rise | 0.08484 | 0.08483 | 0.003 |
| A to X | 0.01794 | 0.0006032 | ccs | delay fall | 0.10792 | 0.10790 | 0.004 |
| A to X | 0.01794 | 0.0006032 | ccs | slew rise | 0.02301 | 0.02301 | 0.001 |
| A to X | 0.01794 | 0.0006032 | ccs | slew fall | 0.02404 | 0.02402 | 0.006 |
| A to X | 0.01285 | 0.01767 | nldm | delay rise | 0.10599 | 0.10613 | 0.027 |
| A to X | 0.01285 | 0.01767 | nldm | delay fall | 0.12675 | 0.12693 | 0.028 |
| A to X | 0.01285 | 0.01767 | nldm | slew rise | 0.04458 | 0.04458 | 0.000 |
| A to X | 0.01285 | 0.01767 | nldm | slew fall | 0.03894 | 0.03897 | 0.015 |
| A to X | 0.01285 | 0.01767 | ccs | delay rise | 0.10598 | 0.10613 | 0.029 |
| A to X | 0.01285 | 0.01767 | ccs | delay fall | 0.12675 | 0.12693 | 0.028 |
| A to X | 0.01285 | 0.01767 | ccs | slew rise | 0.04461 | 0.04458 | 0.014 |
| A to X | 0.01285 | 0.01767 | ccs | slew fall | 0.03893 | 0.03897 | 0.019 |
| A to X | 0.01794 | 0.01376 | nldm | delay rise | 0.10320 | 0.10332 | 0.023 |
| A to X | 0.01794 | 0.01376 | nldm | delay fall | 0.12494 | 0.12508 | 0.024 |
| A to X | 0.01794 | 0.01376 | nldm | slew rise | 0.03971 | 0.03971 | 0.002 |
| A to X | 0.01794 | 0.01376 | nldm | slew fall | 0.03570 | 0.03573 | 0.015 |
| A to X | 0.01794 | 0.01376 | ccs | delay rise | 0.10318 | 0.10332 | 0.027 |
| A to X | 0.01794 | 0.01376 | ccs | delay fall | 0.12493 | 0.12508 | 0.024 |
| A to X | 0.01794 | 0.01376 | ccs | slew rise | 0.03974 | 0.03971 | 0.011 |
| A to X | 0.01794 | 0.01376 | ccs | slew fall | 0.03570 | 0.03573 | 0.017 |
| A to X | 0.01285 | 0.6247 | nldm | delay rise | 0.68040 | 0.68052 | 0.004 |
| A to X | 0.01285 | 0.6247 | nldm | delay fall | 0.53579 | 0.53589 | 0.004 |
| A to X | 0.01285 | 0.6247 | nldm | slew rise | 0.85460 | 0.85458 | 0.001 |
| A to X | 0.01285 | 0.6247 | nldm | slew fall | 0.55807 | 0.55749 | 0.021 |
| A to X | 0.01285 | 0.6247 | ccs | delay rise | 0.68041 | 0.68052 | 0.003 |
| A to X | 0.01285 | 0.6247 | ccs | delay fall | 0.53566 | 0.53589 | 0.009 |
| A to X | 0.01285 | 0.6247 | ccs | slew rise | 0.85475 | 0.85458 | 0.004 |
| A to X | 0.01285 | 0.6247 | ccs | slew fall | 0.55806 | 0.55749 | 0.020 |
| A to X | 0.01794 | 0.3787 | nldm | delay rise | 0.45178 | 0.45189 | 0.005 |
| A to X | 0.01794 | 0.3787 | nldm | delay fall | 0.37739 | 0.37752 | 0.007 |
| A to X | 0.01794 | 0.3787 | nldm | slew rise | 0.52416 | 0.52412 | 0.002 |
| A to X | 0.01794 | 0.3787 | nldm | slew fall | 0.34420 | 0.34355 | 0.038 |
| A to X | 0.01794 | 0.3787 | ccs | delay rise | 0.45182 | 0.45189 | 0.003 |
| A to X | 0.01794 | 0.3787 | ccs | delay fall | 0.37734 | 0.37752 | 0.009 |
| A to X | 0.01794 | 0.3787 | ccs | slew rise | 0.52427 | 0.52412 | 0.006 |
| A to X | 0.01794 | 0.3787 | ccs | slew fall | 0.34420 | 0.34355 | 0.038 |
| A to X | 0.32 | 0.0007747 | nldm | delay rise | 0.17762 | 0.17853 | 0.101 |
| A to X | 0.32 | 0.0007747 | nldm | delay fall | 0.24264 | 0.24363 | 0.081 |
| A to X | 0.32 | 0.0007747 | nldm | slew rise | 0.03046 | 0.03052 | 0.028 |
| A to X | 0.32 | 0.0007747 | nldm | slew fall | 0.02791 | 0.02797 | 0.030 |
| A to X | 0.32 | 0.0007747 | ccs | delay rise | 0.17763 | 0.17853 | 0.101 |
| A to X | 0.32 | 0.0007747 | ccs | delay fall | 0.24265 | 0.24363 | 0.080 |
| A to X | 0.32 | 0.0007747 | ccs | slew rise | 0.03043 | 0.03052 | 0.044 |
| A to X | 0.32 | 0.0007747 | ccs | slew fall | 0.02790 | 0.02797 | 0.035 |
| A to X | 0.3782 | 0.0006032 | nldm | delay rise | 0.18842 | 0.18941 | 0.104 |
| A to X | 0.3782 | 0.0006032 | nldm | delay fall | 0.26427 | 0.26535 | 0.081 |
| A to X | 0.3782 | 0.0006032 | nldm | slew rise | 0.03226 | 0.03236 | 0.048 |
| A to X | 0.3782 | 0.0006032 | nldm | slew fall | 0.02967 | 0.02973 | 0.029 |
| A to X | 0.3782 | 0.0006032 | ccs | delay rise | 0.18843 | 0.18941 | 0.103 |
| A to X | 0.3782 | 0.0006032 | ccs | delay fall | 0.26429 | 0.26535 | 0.080 |
| A to X | 0.3782 | 0.0006032 | ccs | slew rise | 0.03222 | 0.03236 | 0.071 |
| A to X | 0.3782 | 0.0006032 | ccs | slew fall | 0.02966 | 0.02973 | 0.034 |
| A to X | 0.32 | 0.01767 | nldm | delay rise | 0.20269 | 0.20379 | 0.108 |
| A to X | 0.32 | 0.01767 | nldm | delay fall | 0.26444 | 0.26566 | 0.091 |
| A to X | 0.32 | 0.01767 | nldm | slew rise | 0.04967 | 0.04963 | 0.018 |
| A to X | 0.32 | 0.01767 | nldm | slew fall | 0.04183 | 0.04183 | 0.000 |
| A to X | 0.32 | 0.01767 | ccs | delay rise | 0.20268 | 0.20379 | 0.110 |
| A to X | 0.32 | 0.01767 | ccs | delay fall | 0.26445 | 0.26566 | 0.091 |
| A to X | 0.32 | 0.01767 | ccs | slew rise | 0.04963 | 0.04963 | 0.001 |
| A to X | 0.32 | 0.01767 | ccs | slew fall | 0.04181 | 0.04183 | 0.013 |
| A to X | 0.3782 | 0.01376 | nldm | delay rise | 0.20980 | 0.21098 | 0.112 |
| A to X | 0.3782 | 0.01376 | nldm | delay fall | 0.28297 | 0.28426 | 0.090 |
| A to X | 0.3782 | 0.01376 | nldm | slew rise | 0.04699 | 0.04698 | 0.008 |
| A to X | 0.3782 | 0.01376 | nldm | slew fall | 0.04074 | 0.04079 | 0.023 |
| A to X | 0.3782 | 0.01376 | ccs | delay rise | 0.20980 | 0.21098 | 0.112 |
| A to X | 0.3782 | 0.01376 | ccs | delay fall | 0.28298 | 0.28426 | 0.090 |
| A to X | 0.3782 | 0.01376 | ccs | slew rise | 0.04698 | 0.04698 | 0.000 |
| A to X | 0.3782 | 0.01376 | ccs | slew fall | 0.04070 | 0.04079 | 0.042 |
| A to X | 0.32 | 0.6247 | nldm | delay rise | 0.77885 | 0.77983 | 0.025 |
| A to X | 0.32 | 0.6247 | nldm | delay fall | 0.67500 | 0.67594 | 0.028 |
| A to X | 0.32 | 0.6247 | nldm | slew rise | 0.85467 | 0.85458 | 0.002 |
| A to X | 0.32 | 0.6247 | nldm | slew fall | 0.55817 | 0.55751 | 0.024 |
| A to X | 0.32 | 0.6247 | ccs | delay rise | 0.77927 | 0.77983 | 0.014 |
| A to X | 0.32 | 0.6247 | ccs | delay fall | 0.67491 | 0.67594 | 0.031 |
| A to X | 0.32 | 0.6247 | ccs | slew rise | 0.85568 | 0.85458 | 0.026 |
| A to X | 0.32 | 0.6247 | ccs | slew fall | 0.55824 | 0.55751 | 0.026 |
| A to X | 0.3782 | 0.3787 | nldm | delay rise | 0.56088 | 0.56192 | 0.037 |
| A to X | 0.3782 | 0.3787 | nldm | delay fall | 0.53787 | 0.53892 | 0.039 |
| A to X | 0.3782 | 0.3787 | nldm | slew rise | 0.52442 | 0.52416 | 0.010 |
| A to X | 0.3782 | 0.3787 | nldm | slew fall | 0.34456 | 0.34368 | 0.051 |
| A to X | 0.3782 | 0.3787 | ccs | delay rise | 0.56106 | 0.56192 | 0.031 |
| A to X | 0.3782 | 0.3787 | ccs | delay fall | 0.53785 | 0.53892 | 0.040 |
| A to X | 0.3782 | 0.3787 | ccs | slew rise | 0.52494 | 0.52416 | 0.030 |
| A to X | 0.3782 | 0.3787 | ccs | slew fall | 0.34459 | 0.34368 | 0.053 |
| A to X | 1.12 | 0.0007747 | nldm | delay rise | 0.26605 | 0.26777 | 0.129 |
| A to X | 1.12 | 0.0007747 | nldm | delay fall | 0.47030 | 0.47234 | 0.086 |
| A to X | 1.12 | 0.0007747 | nldm | slew rise | 0.05127 | 0.05155 | 0.110 |
| A to X | 1.12 | 0.0007747 | nldm | slew fall | 0.04874 | 0.04888 | 0.058 |
| A to X | 1.12 | 0.0007747 | ccs | delay rise | 0.26609 | 0.26777 | 0.125 |
| A to X | 1.12 | 0.0007747 | ccs | delay fall | 0.47036 | 0.47234 | 0.084 |
| A to X | 1.12 | 0.0007747 | ccs | slew rise | 0.05113 | 0.05155 | 0.164 |
| A to X | 1.12 | 0.0007747 | ccs | slew fall | 0.04850 | 0.04888 | 0.153 |
| A to X | 1.323 | 0.0006032 | nldm | delay rise | 0.27623 | 0.27812 | 0.136 |
| A to X | 1.323 | 0.0006032 | nldm | delay fall | 0.51403 | 0.51628 | 0.087 |
| A to X | 1.323 | 0.0006032 | nldm | slew rise | 0.05490 | 0.05515 | 0.091 |
| A to X | 1.323 | 0.0006032 | nldm | slew fall | 0.05257 | 0.05276 | 0.071 |
| A to X | 1.323 | 0.0006032 | ccs | delay rise | 0.27629 | 0.27812 | 0.132 |
| A to X | 1.323 | 0.0006032 | ccs | delay fall | 0.51412 | 0.51628 | 0.083 |
| A to X | 1.323 | 0.0006032 | ccs | slew rise | 0.05474 | 0.05515 | 0.149 |
| A to X | 1.323 | 0.0006032 | ccs | slew fall | 0.05201 | 0.05276 | 0.283 |
| A to X | 1.12 | 0.01767 | nldm | delay rise | 0.30226 | 0.30456 | 0.151 |
| A to X | 1.12 | 0.01767 | nldm | delay fall | 0.50209 | 0.50464 | 0.101 |
| A to X | 1.12 | 0.01767 | nldm | slew rise | 0.07148 | 0.07182 | 0.095 |
| A to X | 1.12 | 0.01767 | nldm | slew fall | 0.06535 | 0.06571 | 0.110 |
| A to X | 1.12 | 0.01767 | ccs | delay rise | 0.30229 | 0.30456 | 0.149 |
| A to X | 1.12 | 0.01767 | ccs | delay fall | 0.50212 | 0.50464 | 0.100 |
| A to X | 1.12 | 0.01767 | ccs | slew rise | 0.07136 | 0.07182 | 0.129 |
| A to X | 1.12 | 0.01767 | ccs | slew fall | 0.06526 | 0.06571 | 0.136 |
| A to X | 1.323 | 0.01376 | nldm | delay rise | 0.30813 | 0.31057 | 0.157 |
| A to X | 1.323 | 0.01376 | nldm | delay fall | 0.54187 | 0.54459 | 0.100 |
| A to X | 1.323 | 0.01376 | nldm | slew rise | 0.07223 | 0.07263 | 0.111 |
| A to X | 1.323 | 0.01376 | nldm | slew fall | 0.06693 | 0.06730 | 0.110 |
| A to X | 1.323 | 0.01376 | ccs | delay rise | 0.30817 | 0.31057 | 0.154 |
| A to X | 1.323 | 0.01376 | ccs | delay fall | 0.54191 | 0.54459 | 0.099 |
| A to X | 1.323 | 0.01376 | ccs | slew rise | 0.07201 | 0.07263 | 0.170 |
| A to X | 1.323 | 0.01376 | ccs | slew fall | 0.06684 | 0.06730 | 0.137 |
| A to X | 1.12 | 0.6247 | nldm | delay rise | 0.88851 | 0.89041 | 0.043 |
| A to X | 1.12 | 0.6247 | nldm | delay fall | 0.92976 | 0.93232 | 0.055 |
| A to X | 1.12 | 0.6247 | nldm | slew rise | 0.85609 | 0.85546 | 0.015 |
| A to X | 1.12 | 0.6247 | nldm | slew fall | 0.56184 | 0.55947 | 0.085 |
| A to X | 1.12 | 0.6247 | ccs | delay rise | 0.88784 | 0.89041 | 0.058 |
| A to X | 1.12 | 0.6247 | ccs | delay fall | 0.92966 | 0.93232 | 0.057 |
| A to X | 1.12 | 0.6247 | ccs | slew rise | 0.85464 | 0.85546 | 0.019 |
| A to X | 1.12 | 0.6247 | ccs | slew fall | 0.56194 | 0.55947 | 0.088 |
| A to X | 1.323 | 0.3787 | nldm | delay rise | 0.67390 | 0.67580 | 0.056 |
| A to X | 1.323 | 0.3787 | nldm | delay fall | 0.81945 | 0.82212 | 0.065 |
| A to X | 1.323 | 0.3787 | nldm | slew rise | 0.52708 | 0.52599 | 0.041 |
| A to X | 1.323 | 0.3787 | nldm | slew fall | 0.35214 | 0.34918 | 0.169 |
| A to X | 1.323 | 0.3787 | ccs | delay rise | 0.67358 | 0.67580 | 0.066 |
| A to X | 1.323 | 0.3787 | ccs | delay fall | 0.81935 | 0.82212 | 0.067 |
| A to X | 1.323 | 0.3787 | ccs | slew rise | 0.52640 | 0.52599 | 0.016 |
| A to X | 1.323 | 0.3787 | ccs | slew fall | 0.35213 | 0.34918 | 0.169 |
