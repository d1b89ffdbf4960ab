# Unseen points of sky130_fd_sc_hd__a221oi_1

This page is written by `vorcc unseen --cell sky130_fd_sc_hd__a221oi_1` on commit 15c2f25, 2026-12-20 10:03 UTC, with the project's model header, the netlist build/extracted/sky130_fd_sc_hd__a221oi_1.spice and the library build/lib/tt/vorcc_tt_025C_1v80.lib. Each point lies between grid points that the characterisation simulated, at a slew and load that no fit or refinement ever ran. Every timing group is judged, the default group of each sense and each `when` group. ngspice simulates every side state that the group allows, and the slowest is the reference for a delay, as for a table entry. A slew is judged against the slews of the states whose delays lie within 2.5% or 1 ps of the slowest one, and a slew between them has no error. NLDM values are bilinear lookups. The CCS figures come from the output_current vectors of the four neighbouring grid points, integrated as OpenSTA 3.1.0 does (trapezoids of current from zero, the last sample set to the rail, times linear in voltage between samples), with the times at each output level weighted bilinearly in slew and load. The bound is 5% or 2 ps, whichever is larger, and every figure is given as a share of it.

## Worst error per arc class

| arc class | model | figure | worst of bound | at |
|---|---|---|---|---|
| combinational | ccs | delay fall | 0.437 | B1 to Y, negative_unate when !A1&A2&B2&!C1, 1.323 ns, 0.04177 pF |
| combinational | ccs | delay rise | 0.170 | C1 to Y, negative_unate when !A1&!A2&!B1&!B2, 1.12 ns, 0.006894 pF |
| combinational | ccs | slew fall | 0.319 | C1 to Y, negative_unate when !A1&!A2&B1&!B2, 0.2491 ns, 0.04177 pF |
| combinational | ccs | slew rise | 0.248 | C1 to Y, negative_unate when !A1&!A2&!B1&!B2, 1.323 ns, 0.04177 pF |
| combinational | nldm | delay fall | 0.437 | B1 to Y, negative_unate when !A1&A2&B2&!C1, 1.323 ns, 0.04177 pF |
| combinational | nldm | delay rise | 0.170 | C1 to Y, negative_unate when !A1&!A2&!B1&!B2, 1.12 ns, 0.006894 pF |
| combinational | nldm | slew fall | 0.319 | C1 to Y, negative_unate when !A1&!A2&B1&!B2, 0.2491 ns, 0.04177 pF |
| combinational | nldm | slew rise | 0.248 | C1 to Y, negative_unate when !A1&!A2&!B1&!B2, 1.323 ns, 0.04177 pF |

## Every point

| arc | group | slew (ns) | load (pF) | model | figure | model (ns) | ngspice (ns) | of bound |
|---|---|---|---|---|---|---|---|---|
| A1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | delay rise | 0.21260 | 0.21255 | 0.005 |
| A1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | delay fall | 0.04323 | 0.04322 | 0.004 |
| A1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | slew rise | 0.16550 | 0.16551 | 0.000 |
| A1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | slew fall | 0.04966 | 0.04970 | 0.015 |
| A1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | delay rise | 0.21260 | 0.21255 | 0.005 |
| A1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | delay fall | 0.04323 | 0.04322 | 0.004 |
| A1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | slew rise | 0.16550 | 0.16551 | 0.000 |
| A1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | slew fall | 0.04966 | 0.04970 | 0.015 |
| A1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | delay rise | 0.21166 | 0.21157 | 0.009 |
| A1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | delay fall | 0.04439 | 0.04437 | 0.009 |
| A1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | slew rise | 0.16248 | 0.16248 | 0.000 |
| A1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | slew fall | 0.04859 | 0.04862 | 0.013 |
| A1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | delay rise | 0.21166 | 0.21157 | 0.009 |
| A1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | delay fall | 0.04439 | 0.04437 | 0.009 |
| A1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | slew rise | 0.16248 | 0.16248 | 0.000 |
| A1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | slew fall | 0.04859 | 0.04862 | 0.013 |
| A1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | delay rise | 0.36127 | 0.36144 | 0.009 |
| A1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | delay fall | 0.08390 | 0.08418 | 0.064 |
| A1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | slew rise | 0.36310 | 0.36315 | 0.003 |
| A1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | slew fall | 0.09817 | 0.09835 | 0.038 |
| A1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | delay rise | 0.36127 | 0.36144 | 0.009 |
| A1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | delay fall | 0.08390 | 0.08418 | 0.064 |
| A1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | slew rise | 0.36310 | 0.36315 | 0.003 |
| A1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | slew fall | 0.09817 | 0.09835 | 0.038 |
| A1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | delay rise | 0.33956 | 0.33965 | 0.005 |
| A1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | delay fall | 0.07963 | 0.07976 | 0.033 |
| A1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | slew rise | 0.33151 | 0.33154 | 0.002 |
| A1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | slew fall | 0.09062 | 0.09072 | 0.022 |
| A1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | delay rise | 0.33956 | 0.33965 | 0.005 |
| A1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | delay fall | 0.07963 | 0.07976 | 0.033 |
| A1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | slew rise | 0.33151 | 0.33154 | 0.002 |
| A1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | slew fall | 0.09062 | 0.09072 | 0.022 |
| A1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | delay rise | 1.34072 | 1.34080 | 0.001 |
| A1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | delay fall | 0.32011 | 0.32020 | 0.006 |
| A1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | slew rise | 1.68611 | 1.68611 | 0.000 |
| A1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | slew fall | 0.40172 | 0.40172 | 0.000 |
| A1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | delay rise | 1.34072 | 1.34080 | 0.001 |
| A1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | delay fall | 0.32011 | 0.32020 | 0.006 |
| A1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | slew rise | 1.68611 | 1.68611 | 0.000 |
| A1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | slew fall | 0.40172 | 0.40172 | 0.000 |
| A1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | delay rise | 1.17797 | 1.17806 | 0.001 |
| A1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | delay fall | 0.28279 | 0.28315 | 0.026 |
| A1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | slew rise | 1.46290 | 1.46298 | 0.001 |
| A1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | slew fall | 0.35064 | 0.35064 | 0.000 |
| A1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | delay rise | 1.17797 | 1.17806 | 0.001 |
| A1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | delay fall | 0.28279 | 0.28315 | 0.026 |
| A1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | slew rise | 1.46290 | 1.46298 | 0.001 |
| A1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | slew fall | 0.35064 | 0.35064 | 0.000 |
| A1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | delay rise | 0.28518 | 0.28537 | 0.013 |
| A1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | delay fall | 0.10823 | 0.10889 | 0.121 |
| A1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | slew rise | 0.16603 | 0.16584 | 0.022 |
| A1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | slew fall | 0.07466 | 0.07486 | 0.052 |
| A1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | delay rise | 0.28518 | 0.28537 | 0.013 |
| A1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | delay fall | 0.10823 | 0.10889 | 0.121 |
| A1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | slew rise | 0.16603 | 0.16584 | 0.022 |
| A1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | slew fall | 0.07466 | 0.07486 | 0.052 |
| A1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | delay rise | 0.29654 | 0.29674 | 0.014 |
| A1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | delay fall | 0.11536 | 0.11607 | 0.121 |
| A1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | slew rise | 0.16351 | 0.16321 | 0.037 |
| A1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | slew fall | 0.08037 | 0.08061 | 0.059 |
| A1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | delay rise | 0.29654 | 0.29674 | 0.014 |
| A1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | delay fall | 0.11536 | 0.11607 | 0.121 |
| A1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | slew rise | 0.16351 | 0.16321 | 0.037 |
| A1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | slew fall | 0.08037 | 0.08061 | 0.059 |
| A1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | delay rise | 0.43414 | 0.43438 | 0.011 |
| A1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | delay fall | 0.15448 | 0.15602 | 0.197 |
| A1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | slew rise | 0.36314 | 0.36317 | 0.002 |
| A1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | slew fall | 0.11298 | 0.11298 | 0.000 |
| A1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | delay rise | 0.43414 | 0.43438 | 0.011 |
| A1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | delay fall | 0.15448 | 0.15602 | 0.197 |
| A1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | slew rise | 0.36314 | 0.36317 | 0.002 |
| A1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | slew fall | 0.11298 | 0.11298 | 0.000 |
| A1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | delay rise | 0.42388 | 0.42408 | 0.010 |
| A1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | delay fall | 0.15961 | 0.16092 | 0.164 |
| A1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | slew rise | 0.33160 | 0.33159 | 0.001 |
| A1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | slew fall | 0.11470 | 0.11478 | 0.014 |
| A1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | delay rise | 0.42388 | 0.42408 | 0.010 |
| A1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | delay fall | 0.15961 | 0.16092 | 0.164 |
| A1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | slew rise | 0.33160 | 0.33159 | 0.001 |
| A1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | slew fall | 0.11470 | 0.11478 | 0.014 |
| A1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | delay rise | 1.41949 | 1.41993 | 0.006 |
| A1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | delay fall | 0.38999 | 0.39020 | 0.011 |
| A1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | slew rise | 1.68611 | 1.68611 | 0.000 |
| A1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | slew fall | 0.40174 | 0.40174 | 0.000 |
| A1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | delay rise | 1.41949 | 1.41993 | 0.006 |
| A1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | delay fall | 0.38999 | 0.39020 | 0.011 |
| A1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | slew rise | 1.68611 | 1.68611 | 0.000 |
| A1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | slew fall | 0.40174 | 0.40174 | 0.000 |
| A1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | delay rise | 1.26696 | 1.26755 | 0.009 |
| A1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | delay fall | 0.36473 | 0.36504 | 0.017 |
| A1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | slew rise | 1.46291 | 1.46291 | 0.000 |
| A1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | slew fall | 0.35221 | 0.35221 | 0.000 |
| A1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | delay rise | 1.26696 | 1.26755 | 0.009 |
| A1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | delay fall | 0.36473 | 0.36504 | 0.017 |
| A1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | slew rise | 1.46291 | 1.46291 | 0.000 |
| A1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | slew fall | 0.35221 | 0.35221 | 0.000 |
| A1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | delay rise | 0.53558 | 0.53740 | 0.068 |
| A1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | delay fall | 0.19005 | 0.19173 | 0.176 |
| A1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | slew rise | 0.22704 | 0.22681 | 0.021 |
| A1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | slew fall | 0.18741 | 0.18821 | 0.085 |
| A1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | delay rise | 0.53558 | 0.53740 | 0.068 |
| A1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | delay fall | 0.19005 | 0.19173 | 0.176 |
| A1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | slew rise | 0.22704 | 0.22681 | 0.021 |
| A1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | slew fall | 0.18741 | 0.18821 | 0.085 |
| A1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | delay rise | 0.57586 | 0.57786 | 0.069 |
| A1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | delay fall | 0.19261 | 0.19442 | 0.186 |
| A1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | slew rise | 0.24007 | 0.23983 | 0.019 |
| A1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | slew fall | 0.20549 | 0.20631 | 0.080 |
| A1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | delay rise | 0.57586 | 0.57786 | 0.069 |
| A1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | delay fall | 0.19261 | 0.19442 | 0.186 |
| A1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | slew rise | 0.24007 | 0.23983 | 0.019 |
| A1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | slew fall | 0.20549 | 0.20631 | 0.080 |
| A1 to Y | negative_unate | 1.12 | 0.006894 | nldm | delay rise | 0.71213 | 0.71538 | 0.091 |
| A1 to Y | negative_unate | 1.12 | 0.006894 | nldm | delay fall | 0.29366 | 0.29772 | 0.273 |
| A1 to Y | negative_unate | 1.12 | 0.006894 | nldm | slew rise | 0.41309 | 0.41315 | 0.003 |
| A1 to Y | negative_unate | 1.12 | 0.006894 | nldm | slew fall | 0.26087 | 0.26333 | 0.187 |
| A1 to Y | negative_unate | 1.12 | 0.006894 | ccs | delay rise | 0.71213 | 0.71538 | 0.091 |
| A1 to Y | negative_unate | 1.12 | 0.006894 | ccs | delay fall | 0.29366 | 0.29772 | 0.273 |
| A1 to Y | negative_unate | 1.12 | 0.006894 | ccs | slew rise | 0.41309 | 0.41315 | 0.003 |
| A1 to Y | negative_unate | 1.12 | 0.006894 | ccs | slew fall | 0.26087 | 0.26333 | 0.187 |
| A1 to Y | negative_unate | 1.323 | 0.005895 | nldm | delay rise | 0.73762 | 0.74041 | 0.075 |
| A1 to Y | negative_unate | 1.323 | 0.005895 | nldm | delay fall | 0.29246 | 0.29572 | 0.221 |
| A1 to Y | negative_unate | 1.323 | 0.005895 | nldm | slew rise | 0.40199 | 0.40211 | 0.006 |
| A1 to Y | negative_unate | 1.323 | 0.005895 | nldm | slew fall | 0.27709 | 0.27893 | 0.132 |
| A1 to Y | negative_unate | 1.323 | 0.005895 | ccs | delay rise | 0.73762 | 0.74041 | 0.075 |
| A1 to Y | negative_unate | 1.323 | 0.005895 | ccs | delay fall | 0.29246 | 0.29572 | 0.221 |
| A1 to Y | negative_unate | 1.323 | 0.005895 | ccs | slew rise | 0.40199 | 0.40211 | 0.006 |
| A1 to Y | negative_unate | 1.323 | 0.005895 | ccs | slew fall | 0.27709 | 0.27893 | 0.132 |
| A1 to Y | negative_unate | 1.12 | 0.04885 | nldm | delay rise | 1.71122 | 1.71136 | 0.002 |
| A1 to Y | negative_unate | 1.12 | 0.04885 | nldm | delay fall | 0.68262 | 0.69191 | 0.268 |
| A1 to Y | negative_unate | 1.12 | 0.04885 | nldm | slew rise | 1.68991 | 1.68629 | 0.043 |
| A1 to Y | negative_unate | 1.12 | 0.04885 | nldm | slew fall | 0.53860 | 0.53988 | 0.048 |
| A1 to Y | negative_unate | 1.12 | 0.04885 | ccs | delay rise | 1.71122 | 1.71136 | 0.002 |
| A1 to Y | negative_unate | 1.12 | 0.04885 | ccs | delay fall | 0.68262 | 0.69191 | 0.268 |
| A1 to Y | negative_unate | 1.12 | 0.04885 | ccs | slew rise | 1.68991 | 1.68629 | 0.043 |
| A1 to Y | negative_unate | 1.12 | 0.04885 | ccs | slew fall | 0.53860 | 0.53988 | 0.048 |
| A1 to Y | negative_unate | 1.323 | 0.04177 | nldm | delay rise | 1.60933 | 1.60961 | 0.003 |
| A1 to Y | negative_unate | 1.323 | 0.04177 | nldm | delay fall | 0.67188 | 0.68565 | 0.402 |
| A1 to Y | negative_unate | 1.323 | 0.04177 | nldm | slew rise | 1.47559 | 1.46951 | 0.083 |
| A1 to Y | negative_unate | 1.323 | 0.04177 | nldm | slew fall | 0.54057 | 0.54559 | 0.184 |
| A1 to Y | negative_unate | 1.323 | 0.04177 | ccs | delay rise | 1.60933 | 1.60961 | 0.003 |
| A1 to Y | negative_unate | 1.323 | 0.04177 | ccs | delay fall | 0.67188 | 0.68565 | 0.402 |
| A1 to Y | negative_unate | 1.323 | 0.04177 | ccs | slew rise | 1.47559 | 1.46951 | 0.083 |
| A1 to Y | negative_unate | 1.323 | 0.04177 | ccs | slew fall | 0.54057 | 0.54559 | 0.184 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.16220 | 0.16212 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04323 | 0.04322 | 0.004 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.11873 | 0.11873 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.04966 | 0.04970 | 0.015 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.16220 | 0.16212 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04323 | 0.04322 | 0.004 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.11873 | 0.11873 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.04966 | 0.04970 | 0.015 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.16164 | 0.16151 | 0.016 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.04439 | 0.04437 | 0.009 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.11629 | 0.11629 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.04859 | 0.04862 | 0.013 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.16164 | 0.16151 | 0.016 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.04439 | 0.04437 | 0.009 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.11629 | 0.11629 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.04859 | 0.04862 | 0.013 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.28527 | 0.28542 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.08390 | 0.08418 | 0.064 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.28265 | 0.28267 | 0.002 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.09817 | 0.09835 | 0.038 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.28527 | 0.28542 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.08390 | 0.08418 | 0.064 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.28265 | 0.28267 | 0.002 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.09817 | 0.09835 | 0.038 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.26771 | 0.26779 | 0.006 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.07963 | 0.07976 | 0.033 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.25637 | 0.25638 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.09062 | 0.09072 | 0.022 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.26771 | 0.26779 | 0.006 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.07963 | 0.07976 | 0.033 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.25637 | 0.25638 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.09062 | 0.09072 | 0.022 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.09325 | 1.09320 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.32011 | 0.32020 | 0.006 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.38355 | 1.38357 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.40172 | 0.40163 | 0.005 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.09325 | 1.09320 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.32011 | 0.32020 | 0.006 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.38355 | 1.38357 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.40172 | 0.40163 | 0.005 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 0.95938 | 0.95940 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.28279 | 0.28315 | 0.026 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.19781 | 1.19786 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.35064 | 0.35060 | 0.002 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 0.95938 | 0.95940 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.28279 | 0.28315 | 0.026 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.19781 | 1.19786 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.35064 | 0.35060 | 0.002 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.0006577 | nldm | delay rise | 0.24014 | 0.24039 | 0.020 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.0006577 | nldm | delay fall | 0.10823 | 0.10889 | 0.121 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.0006577 | nldm | slew rise | 0.12071 | 0.12023 | 0.080 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.0006577 | nldm | slew fall | 0.07466 | 0.07486 | 0.052 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.0006577 | ccs | delay rise | 0.24014 | 0.24039 | 0.020 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.0006577 | ccs | delay fall | 0.10823 | 0.10889 | 0.121 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.0006577 | ccs | slew rise | 0.12071 | 0.12023 | 0.080 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.0006577 | ccs | slew fall | 0.07466 | 0.07486 | 0.052 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.0005623 | nldm | delay rise | 0.25301 | 0.25330 | 0.023 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.0005623 | nldm | delay fall | 0.11536 | 0.11607 | 0.121 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.0005623 | nldm | slew rise | 0.11968 | 0.11903 | 0.110 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.0005623 | nldm | slew fall | 0.08037 | 0.08061 | 0.059 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.0005623 | ccs | delay rise | 0.25301 | 0.25330 | 0.023 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.0005623 | ccs | delay fall | 0.11536 | 0.11607 | 0.121 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.0005623 | ccs | slew rise | 0.11968 | 0.11903 | 0.110 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.0005623 | ccs | slew fall | 0.08037 | 0.08061 | 0.059 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.006894 | nldm | delay rise | 0.36318 | 0.36340 | 0.012 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.006894 | nldm | delay fall | 0.15448 | 0.15602 | 0.197 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.006894 | nldm | slew rise | 0.28292 | 0.28282 | 0.007 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.006894 | nldm | slew fall | 0.11298 | 0.11230 | 0.121 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.006894 | ccs | delay rise | 0.36318 | 0.36340 | 0.012 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.006894 | ccs | delay fall | 0.15448 | 0.15602 | 0.197 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.006894 | ccs | slew rise | 0.28292 | 0.28282 | 0.007 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.006894 | ccs | slew fall | 0.11298 | 0.11230 | 0.121 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.005895 | nldm | delay rise | 0.35835 | 0.35855 | 0.012 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.005895 | nldm | delay fall | 0.15961 | 0.16092 | 0.164 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.005895 | nldm | slew rise | 0.25691 | 0.25675 | 0.013 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.005895 | nldm | slew fall | 0.11470 | 0.11478 | 0.014 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.005895 | ccs | delay rise | 0.35835 | 0.35855 | 0.012 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.005895 | ccs | delay fall | 0.15961 | 0.16092 | 0.164 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.005895 | ccs | slew rise | 0.25691 | 0.25675 | 0.013 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.005895 | ccs | slew fall | 0.11470 | 0.11478 | 0.014 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.04885 | nldm | delay rise | 1.17618 | 1.17658 | 0.007 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.04885 | nldm | delay fall | 0.38999 | 0.39020 | 0.011 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.04885 | nldm | slew rise | 1.38355 | 1.38358 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.04885 | nldm | slew fall | 0.40174 | 0.40134 | 0.020 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.04885 | ccs | delay rise | 1.17618 | 1.17658 | 0.007 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.04885 | ccs | delay fall | 0.38999 | 0.39020 | 0.011 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.04885 | ccs | slew rise | 1.38355 | 1.38358 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2108 | 0.04885 | ccs | slew fall | 0.40174 | 0.40134 | 0.020 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.04177 | nldm | delay rise | 1.05390 | 1.05443 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.04177 | nldm | delay fall | 0.36473 | 0.36504 | 0.017 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.04177 | nldm | slew rise | 1.19781 | 1.19785 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.04177 | nldm | slew fall | 0.35221 | 0.34997 | 0.128 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.04177 | ccs | delay rise | 1.05390 | 1.05443 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.04177 | ccs | delay fall | 0.36473 | 0.36504 | 0.017 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.04177 | ccs | slew rise | 1.19781 | 1.19785 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 0.2491 | 0.04177 | ccs | slew fall | 0.35221 | 0.34997 | 0.128 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.49262 | 0.49481 | 0.088 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.19005 | 0.19173 | 0.176 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.19516 | 0.19513 | 0.003 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.18741 | 0.18821 | 0.085 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.49262 | 0.49481 | 0.088 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.19005 | 0.19173 | 0.176 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.19516 | 0.19513 | 0.003 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.18741 | 0.18821 | 0.085 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.53094 | 0.53330 | 0.088 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.19261 | 0.19442 | 0.186 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.21099 | 0.21100 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.20549 | 0.20631 | 0.080 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.53094 | 0.53330 | 0.088 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.19261 | 0.19442 | 0.186 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.21099 | 0.21100 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.20549 | 0.20631 | 0.080 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.65694 | 0.66094 | 0.121 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.29366 | 0.29772 | 0.273 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.34783 | 0.34832 | 0.028 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.26087 | 0.26333 | 0.187 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.65694 | 0.66094 | 0.121 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.29366 | 0.29772 | 0.273 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.34783 | 0.34832 | 0.028 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.26087 | 0.26333 | 0.187 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.68610 | 0.68954 | 0.100 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.29246 | 0.29572 | 0.221 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.34528 | 0.34550 | 0.013 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.27709 | 0.27893 | 0.132 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.68610 | 0.68954 | 0.100 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.29246 | 0.29572 | 0.221 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.34528 | 0.34550 | 0.013 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.27709 | 0.27893 | 0.132 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.49670 | 1.49703 | 0.004 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.68262 | 0.69191 | 0.268 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.39030 | 1.38571 | 0.066 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.53860 | 0.54116 | 0.095 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.49670 | 1.49703 | 0.004 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.68262 | 0.69191 | 0.268 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.39030 | 1.38571 | 0.066 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.53860 | 0.54116 | 0.095 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.42936 | 1.43048 | 0.016 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.67188 | 0.68565 | 0.402 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.21811 | 1.21100 | 0.117 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.54057 | 0.54685 | 0.230 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.42936 | 1.43048 | 0.016 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.67188 | 0.68565 | 0.402 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.21811 | 1.21100 | 0.117 |
| A1 to Y | negative_unate when A2&!B1&!B2&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.54057 | 0.54685 | 0.230 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.18013 | 0.18003 | 0.012 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04190 | 0.04189 | 0.005 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.14138 | 0.14139 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.04620 | 0.04622 | 0.009 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.18013 | 0.18003 | 0.012 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04190 | 0.04189 | 0.005 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.14138 | 0.14139 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.04620 | 0.04622 | 0.009 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.17895 | 0.17878 | 0.018 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.04307 | 0.04305 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.13838 | 0.13839 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.04514 | 0.04516 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.17895 | 0.17878 | 0.018 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.04307 | 0.04305 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.13838 | 0.13839 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.04514 | 0.04516 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.32928 | 0.32945 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.08138 | 0.08160 | 0.056 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.33915 | 0.33919 | 0.002 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.09395 | 0.09409 | 0.030 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.32928 | 0.32945 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.08138 | 0.08160 | 0.056 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.33915 | 0.33919 | 0.002 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.09395 | 0.09409 | 0.030 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.30743 | 0.30751 | 0.005 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.07720 | 0.07730 | 0.027 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.30750 | 0.30752 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.08645 | 0.08654 | 0.020 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.30743 | 0.30751 | 0.005 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.07720 | 0.07730 | 0.027 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.30750 | 0.30752 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.08645 | 0.08654 | 0.020 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.31109 | 1.31115 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.31542 | 0.31541 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.66536 | 1.66540 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.39724 | 0.39725 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.31109 | 1.31115 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.31542 | 0.31541 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.66536 | 1.66540 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.39724 | 0.39725 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 1.14789 | 1.14796 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.27826 | 0.27852 | 0.018 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.44157 | 1.44161 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.34617 | 0.34609 | 0.005 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 1.14789 | 1.14796 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.27826 | 0.27852 | 0.018 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.44157 | 1.44161 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.34617 | 0.34609 | 0.005 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.0006577 | nldm | delay rise | 0.25285 | 0.25307 | 0.017 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.0006577 | nldm | delay fall | 0.10409 | 0.10474 | 0.125 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.0006577 | nldm | slew rise | 0.14264 | 0.14222 | 0.060 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.0006577 | nldm | slew fall | 0.07222 | 0.07242 | 0.054 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.0006577 | ccs | delay rise | 0.25285 | 0.25307 | 0.017 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.0006577 | ccs | delay fall | 0.10409 | 0.10474 | 0.125 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.0006577 | ccs | slew rise | 0.14264 | 0.14222 | 0.060 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.0006577 | ccs | slew fall | 0.07222 | 0.07242 | 0.054 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.0005623 | nldm | delay rise | 0.26424 | 0.26450 | 0.019 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.0005623 | nldm | delay fall | 0.11060 | 0.11128 | 0.121 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.0005623 | nldm | slew rise | 0.14079 | 0.14009 | 0.100 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.0005623 | nldm | slew fall | 0.07787 | 0.07809 | 0.058 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.0005623 | ccs | delay rise | 0.26424 | 0.26450 | 0.019 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.0005623 | ccs | delay fall | 0.11060 | 0.11128 | 0.121 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.0005623 | ccs | slew rise | 0.14079 | 0.14009 | 0.100 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.0005623 | ccs | slew fall | 0.07787 | 0.07809 | 0.058 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.006894 | nldm | delay rise | 0.40178 | 0.40200 | 0.011 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.006894 | nldm | delay fall | 0.15086 | 0.15246 | 0.210 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.006894 | nldm | slew rise | 0.33924 | 0.33922 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.006894 | nldm | slew fall | 0.11037 | 0.10981 | 0.101 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.006894 | ccs | delay rise | 0.40178 | 0.40200 | 0.011 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.006894 | ccs | delay fall | 0.15086 | 0.15246 | 0.210 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.006894 | ccs | slew rise | 0.33924 | 0.33922 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.006894 | ccs | slew fall | 0.11037 | 0.10981 | 0.101 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.005895 | nldm | delay rise | 0.39153 | 0.39173 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.005895 | nldm | delay fall | 0.15550 | 0.15682 | 0.168 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.005895 | nldm | slew rise | 0.30770 | 0.30762 | 0.005 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.005895 | nldm | slew fall | 0.11224 | 0.11255 | 0.055 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.005895 | ccs | delay rise | 0.39153 | 0.39173 | 0.010 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.005895 | ccs | delay fall | 0.15550 | 0.15682 | 0.168 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.005895 | ccs | slew rise | 0.30770 | 0.30762 | 0.005 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.005895 | ccs | slew fall | 0.11224 | 0.11255 | 0.055 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.04885 | nldm | delay rise | 1.38969 | 1.39014 | 0.006 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.04885 | nldm | delay fall | 0.38519 | 0.38534 | 0.008 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.04885 | nldm | slew rise | 1.66536 | 1.66540 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.04885 | nldm | slew fall | 0.39746 | 0.39701 | 0.023 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.04885 | ccs | delay rise | 1.38969 | 1.39014 | 0.006 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.04885 | ccs | delay fall | 0.38519 | 0.38534 | 0.008 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.04885 | ccs | slew rise | 1.66536 | 1.66540 | 0.000 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2108 | 0.04885 | ccs | slew fall | 0.39746 | 0.39701 | 0.023 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.04177 | nldm | delay rise | 1.23668 | 1.23727 | 0.009 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.04177 | nldm | delay fall | 0.36012 | 0.36035 | 0.013 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.04177 | nldm | slew rise | 1.44158 | 1.44161 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.04177 | nldm | slew fall | 0.34820 | 0.34579 | 0.139 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.04177 | ccs | delay rise | 1.23668 | 1.23727 | 0.009 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.04177 | ccs | delay fall | 0.36012 | 0.36035 | 0.013 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.04177 | ccs | slew rise | 1.44158 | 1.44161 | 0.001 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 0.2491 | 0.04177 | ccs | slew fall | 0.34820 | 0.34579 | 0.139 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.49068 | 0.49258 | 0.077 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.17542 | 0.17704 | 0.183 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.20723 | 0.20701 | 0.021 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.18408 | 0.18487 | 0.085 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.49068 | 0.49258 | 0.077 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.17542 | 0.17704 | 0.183 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.20723 | 0.20701 | 0.021 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.18408 | 0.18487 | 0.085 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.52737 | 0.52944 | 0.078 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.17613 | 0.17787 | 0.196 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.22051 | 0.22029 | 0.020 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.20202 | 0.20279 | 0.076 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.52737 | 0.52944 | 0.078 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.17613 | 0.17787 | 0.196 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.22051 | 0.22029 | 0.020 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.20202 | 0.20279 | 0.076 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.67495 | 0.67850 | 0.105 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.28203 | 0.28616 | 0.289 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.39353 | 0.39384 | 0.016 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.25844 | 0.26093 | 0.191 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.67495 | 0.67850 | 0.105 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.28203 | 0.28616 | 0.289 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.39353 | 0.39384 | 0.016 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.25844 | 0.26093 | 0.191 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.69797 | 0.70096 | 0.085 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.27908 | 0.28239 | 0.234 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.38285 | 0.38301 | 0.008 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.27459 | 0.27648 | 0.137 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.69797 | 0.70096 | 0.085 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.27908 | 0.28239 | 0.234 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.38285 | 0.38301 | 0.008 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.27459 | 0.27648 | 0.137 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.68107 | 1.68122 | 0.002 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.67596 | 0.68527 | 0.272 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.66964 | 1.66567 | 0.048 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.53691 | 0.53988 | 0.110 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.68107 | 1.68122 | 0.002 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.67596 | 0.68527 | 0.272 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.66964 | 1.66567 | 0.048 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.53691 | 0.53988 | 0.110 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.57857 | 1.57892 | 0.004 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.66402 | 0.67802 | 0.413 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.45551 | 1.44910 | 0.088 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.53911 | 0.54559 | 0.238 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.57857 | 1.57892 | 0.004 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.66402 | 0.67802 | 0.413 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.45551 | 1.44910 | 0.088 |
| A1 to Y | negative_unate when A2&!B1&B2&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.53911 | 0.54559 | 0.238 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.21260 | 0.21255 | 0.005 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04247 | 0.04246 | 0.005 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.16550 | 0.16551 | 0.000 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.05608 | 0.05610 | 0.006 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.21260 | 0.21255 | 0.005 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04247 | 0.04246 | 0.005 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.16550 | 0.16551 | 0.000 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.05608 | 0.05610 | 0.006 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.21166 | 0.21157 | 0.009 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.04363 | 0.04361 | 0.009 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.16248 | 0.16248 | 0.000 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.05505 | 0.05507 | 0.009 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.21166 | 0.21157 | 0.009 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.04363 | 0.04361 | 0.009 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.16248 | 0.16248 | 0.000 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.05505 | 0.05507 | 0.009 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.36127 | 0.36144 | 0.009 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.08194 | 0.08216 | 0.053 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.36310 | 0.36315 | 0.003 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.10276 | 0.10286 | 0.020 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.36127 | 0.36144 | 0.009 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.08194 | 0.08216 | 0.053 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.36310 | 0.36315 | 0.003 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.10276 | 0.10286 | 0.020 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.33956 | 0.33965 | 0.005 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.07776 | 0.07786 | 0.026 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.33151 | 0.33154 | 0.002 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.09532 | 0.09538 | 0.012 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.33956 | 0.33965 | 0.005 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.07776 | 0.07786 | 0.026 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.33151 | 0.33154 | 0.002 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.09532 | 0.09538 | 0.012 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.34072 | 1.34080 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.31632 | 0.31630 | 0.002 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.68611 | 1.68615 | 0.000 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.40567 | 0.40561 | 0.003 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.34072 | 1.34080 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.31632 | 0.31630 | 0.002 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.68611 | 1.68615 | 0.000 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.40567 | 0.40561 | 0.003 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 1.17797 | 1.17806 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.27910 | 0.27936 | 0.019 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.46290 | 1.46298 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.35456 | 0.35450 | 0.003 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 1.17797 | 1.17806 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.27910 | 0.27936 | 0.019 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.46290 | 1.46298 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.35456 | 0.35450 | 0.003 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.0006577 | nldm | delay rise | 0.28518 | 0.28537 | 0.013 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.0006577 | nldm | delay fall | 0.10496 | 0.10561 | 0.123 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.0006577 | nldm | slew rise | 0.16603 | 0.16584 | 0.022 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.0006577 | nldm | slew fall | 0.08342 | 0.08363 | 0.050 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.0006577 | ccs | delay rise | 0.28518 | 0.28537 | 0.013 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.0006577 | ccs | delay fall | 0.10496 | 0.10561 | 0.123 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.0006577 | ccs | slew rise | 0.16603 | 0.16584 | 0.022 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.0006577 | ccs | slew fall | 0.08342 | 0.08363 | 0.050 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.0005623 | nldm | delay rise | 0.29654 | 0.29674 | 0.014 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.0005623 | nldm | delay fall | 0.11157 | 0.11226 | 0.122 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.0005623 | nldm | slew rise | 0.16351 | 0.16321 | 0.037 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.0005623 | nldm | slew fall | 0.08996 | 0.09018 | 0.050 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.0005623 | ccs | delay rise | 0.29654 | 0.29674 | 0.014 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.0005623 | ccs | delay fall | 0.11157 | 0.11226 | 0.122 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.0005623 | ccs | slew rise | 0.16351 | 0.16321 | 0.037 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.0005623 | ccs | slew fall | 0.08996 | 0.09018 | 0.050 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.006894 | nldm | delay rise | 0.43414 | 0.43438 | 0.011 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.006894 | nldm | delay fall | 0.15149 | 0.15307 | 0.207 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.006894 | nldm | slew rise | 0.36314 | 0.36317 | 0.002 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.006894 | nldm | slew fall | 0.11917 | 0.11840 | 0.131 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.006894 | ccs | delay rise | 0.43414 | 0.43438 | 0.011 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.006894 | ccs | delay fall | 0.15149 | 0.15307 | 0.207 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.006894 | ccs | slew rise | 0.36314 | 0.36317 | 0.002 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.006894 | ccs | slew fall | 0.11917 | 0.11840 | 0.131 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.005895 | nldm | delay rise | 0.42388 | 0.42408 | 0.010 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.005895 | nldm | delay fall | 0.15620 | 0.15752 | 0.167 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.005895 | nldm | slew rise | 0.33160 | 0.33159 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.005895 | nldm | slew fall | 0.12145 | 0.12129 | 0.026 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.005895 | ccs | delay rise | 0.42388 | 0.42408 | 0.010 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.005895 | ccs | delay fall | 0.15620 | 0.15752 | 0.167 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.005895 | ccs | slew rise | 0.33160 | 0.33159 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.005895 | ccs | slew fall | 0.12145 | 0.12129 | 0.026 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.04885 | nldm | delay rise | 1.41949 | 1.41993 | 0.006 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.04885 | nldm | delay fall | 0.38610 | 0.38624 | 0.007 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.04885 | nldm | slew rise | 1.68611 | 1.68617 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.04885 | nldm | slew fall | 0.40587 | 0.40535 | 0.026 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.04885 | ccs | delay rise | 1.41949 | 1.41993 | 0.006 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.04885 | ccs | delay fall | 0.38610 | 0.38624 | 0.007 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.04885 | ccs | slew rise | 1.68611 | 1.68617 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2108 | 0.04885 | ccs | slew fall | 0.40587 | 0.40535 | 0.026 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.04177 | nldm | delay rise | 1.26696 | 1.26755 | 0.009 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.04177 | nldm | delay fall | 0.36096 | 0.36120 | 0.013 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.04177 | nldm | slew rise | 1.46291 | 1.46298 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.04177 | nldm | slew fall | 0.35659 | 0.35414 | 0.138 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.04177 | ccs | delay rise | 1.26696 | 1.26755 | 0.009 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.04177 | ccs | delay fall | 0.36096 | 0.36120 | 0.013 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.04177 | ccs | slew rise | 1.46291 | 1.46298 | 0.001 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 0.2491 | 0.04177 | ccs | slew fall | 0.35659 | 0.35414 | 0.138 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.53558 | 0.53740 | 0.068 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.17825 | 0.17986 | 0.179 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.22704 | 0.22681 | 0.021 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.20996 | 0.21079 | 0.079 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.53558 | 0.53740 | 0.068 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.17825 | 0.17986 | 0.179 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.22704 | 0.22681 | 0.021 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.20996 | 0.21079 | 0.079 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.57586 | 0.57786 | 0.069 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.17942 | 0.18114 | 0.190 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.24007 | 0.23983 | 0.019 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.23071 | 0.23159 | 0.076 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.57586 | 0.57786 | 0.069 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.17942 | 0.18114 | 0.190 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.24007 | 0.23983 | 0.019 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.23071 | 0.23159 | 0.076 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.71213 | 0.71538 | 0.091 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.28409 | 0.28818 | 0.284 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.41309 | 0.41315 | 0.003 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.27610 | 0.27829 | 0.157 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.71213 | 0.71538 | 0.091 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.28409 | 0.28818 | 0.284 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.41309 | 0.41315 | 0.003 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.27610 | 0.27829 | 0.157 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.73762 | 0.74041 | 0.075 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.28152 | 0.28479 | 0.230 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.40199 | 0.40211 | 0.006 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.29465 | 0.29643 | 0.120 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.73762 | 0.74041 | 0.075 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.28152 | 0.28479 | 0.230 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.40199 | 0.40211 | 0.006 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.29465 | 0.29643 | 0.120 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.71122 | 1.71136 | 0.002 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.67733 | 0.68666 | 0.272 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.68991 | 1.68629 | 0.043 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.54613 | 0.54847 | 0.085 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.71122 | 1.71136 | 0.002 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.67733 | 0.68666 | 0.272 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.68991 | 1.68629 | 0.043 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.54613 | 0.54847 | 0.085 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.60933 | 1.60961 | 0.003 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.66564 | 0.67960 | 0.411 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.47559 | 1.46951 | 0.083 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.54944 | 0.55539 | 0.214 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.60933 | 1.60961 | 0.003 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.66564 | 0.67960 | 0.411 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.47559 | 1.46951 | 0.083 |
| A1 to Y | negative_unate when A2&B1&!B2&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.54944 | 0.55539 | 0.214 |
| A2 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | delay rise | 0.24160 | 0.24153 | 0.006 |
| A2 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | delay fall | 0.04909 | 0.04917 | 0.031 |
| A2 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | slew rise | 0.19168 | 0.19168 | 0.000 |
| A2 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | slew fall | 0.05010 | 0.05011 | 0.005 |
| A2 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | delay rise | 0.24160 | 0.24153 | 0.006 |
| A2 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | delay fall | 0.04909 | 0.04917 | 0.031 |
| A2 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | slew rise | 0.19168 | 0.19168 | 0.000 |
| A2 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | slew fall | 0.05010 | 0.05011 | 0.005 |
| A2 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | delay rise | 0.24109 | 0.24100 | 0.008 |
| A2 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | delay fall | 0.05019 | 0.05027 | 0.031 |
| A2 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | slew rise | 0.18864 | 0.18864 | 0.000 |
| A2 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | slew fall | 0.04918 | 0.04918 | 0.002 |
| A2 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | delay rise | 0.24109 | 0.24100 | 0.008 |
| A2 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | delay fall | 0.05019 | 0.05027 | 0.031 |
| A2 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | slew rise | 0.18864 | 0.18864 | 0.000 |
| A2 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | slew fall | 0.04918 | 0.04918 | 0.002 |
| A2 to Y | negative_unate | 0.01285 | 0.006894 | nldm | delay rise | 0.38950 | 0.38958 | 0.004 |
| A2 to Y | negative_unate | 0.01285 | 0.006894 | nldm | delay fall | 0.08953 | 0.08983 | 0.068 |
| A2 to Y | negative_unate | 0.01285 | 0.006894 | nldm | slew rise | 0.38963 | 0.38968 | 0.003 |
| A2 to Y | negative_unate | 0.01285 | 0.006894 | nldm | slew fall | 0.09806 | 0.09821 | 0.029 |
| A2 to Y | negative_unate | 0.01285 | 0.006894 | ccs | delay rise | 0.38950 | 0.38958 | 0.004 |
| A2 to Y | negative_unate | 0.01285 | 0.006894 | ccs | delay fall | 0.08953 | 0.08983 | 0.068 |
| A2 to Y | negative_unate | 0.01285 | 0.006894 | ccs | slew rise | 0.38963 | 0.38968 | 0.003 |
| A2 to Y | negative_unate | 0.01285 | 0.006894 | ccs | slew fall | 0.09806 | 0.09821 | 0.029 |
| A2 to Y | negative_unate | 0.01794 | 0.005895 | nldm | delay rise | 0.36803 | 0.36804 | 0.001 |
| A2 to Y | negative_unate | 0.01794 | 0.005895 | nldm | delay fall | 0.08525 | 0.08548 | 0.053 |
| A2 to Y | negative_unate | 0.01794 | 0.005895 | nldm | slew rise | 0.35800 | 0.35803 | 0.001 |
| A2 to Y | negative_unate | 0.01794 | 0.005895 | nldm | slew fall | 0.09058 | 0.09065 | 0.015 |
| A2 to Y | negative_unate | 0.01794 | 0.005895 | ccs | delay rise | 0.36803 | 0.36804 | 0.001 |
| A2 to Y | negative_unate | 0.01794 | 0.005895 | ccs | delay fall | 0.08525 | 0.08548 | 0.053 |
| A2 to Y | negative_unate | 0.01794 | 0.005895 | ccs | slew rise | 0.35800 | 0.35803 | 0.001 |
| A2 to Y | negative_unate | 0.01794 | 0.005895 | ccs | slew fall | 0.09058 | 0.09065 | 0.015 |
| A2 to Y | negative_unate | 0.01285 | 0.04885 | nldm | delay rise | 1.36912 | 1.36767 | 0.021 |
| A2 to Y | negative_unate | 0.01285 | 0.04885 | nldm | delay fall | 0.32554 | 0.32570 | 0.010 |
| A2 to Y | negative_unate | 0.01285 | 0.04885 | nldm | slew rise | 1.71389 | 1.71389 | 0.000 |
| A2 to Y | negative_unate | 0.01285 | 0.04885 | nldm | slew fall | 0.40167 | 0.40167 | 0.000 |
| A2 to Y | negative_unate | 0.01285 | 0.04885 | ccs | delay rise | 1.36912 | 1.36767 | 0.021 |
| A2 to Y | negative_unate | 0.01285 | 0.04885 | ccs | delay fall | 0.32554 | 0.32570 | 0.010 |
| A2 to Y | negative_unate | 0.01285 | 0.04885 | ccs | slew rise | 1.71389 | 1.71389 | 0.000 |
| A2 to Y | negative_unate | 0.01285 | 0.04885 | ccs | slew fall | 0.40167 | 0.40167 | 0.000 |
| A2 to Y | negative_unate | 0.01794 | 0.04177 | nldm | delay rise | 1.20613 | 1.20601 | 0.002 |
| A2 to Y | negative_unate | 0.01794 | 0.04177 | nldm | delay fall | 0.28825 | 0.28850 | 0.017 |
| A2 to Y | negative_unate | 0.01794 | 0.04177 | nldm | slew rise | 1.49050 | 1.49050 | 0.000 |
| A2 to Y | negative_unate | 0.01794 | 0.04177 | nldm | slew fall | 0.35059 | 0.35059 | 0.000 |
| A2 to Y | negative_unate | 0.01794 | 0.04177 | ccs | delay rise | 1.20613 | 1.20601 | 0.002 |
| A2 to Y | negative_unate | 0.01794 | 0.04177 | ccs | delay fall | 0.28825 | 0.28850 | 0.017 |
| A2 to Y | negative_unate | 0.01794 | 0.04177 | ccs | slew rise | 1.49050 | 1.49050 | 0.000 |
| A2 to Y | negative_unate | 0.01794 | 0.04177 | ccs | slew fall | 0.35059 | 0.35059 | 0.000 |
| A2 to Y | negative_unate | 0.32 | 0.0006577 | nldm | delay rise | 0.35676 | 0.35703 | 0.015 |
| A2 to Y | negative_unate | 0.32 | 0.0006577 | nldm | delay fall | 0.12488 | 0.12562 | 0.119 |
| A2 to Y | negative_unate | 0.32 | 0.0006577 | nldm | slew rise | 0.19370 | 0.19300 | 0.072 |
| A2 to Y | negative_unate | 0.32 | 0.0006577 | nldm | slew fall | 0.07928 | 0.07941 | 0.032 |
| A2 to Y | negative_unate | 0.32 | 0.0006577 | ccs | delay rise | 0.35676 | 0.35703 | 0.015 |
| A2 to Y | negative_unate | 0.32 | 0.0006577 | ccs | delay fall | 0.12488 | 0.12562 | 0.119 |
| A2 to Y | negative_unate | 0.32 | 0.0006577 | ccs | slew rise | 0.19370 | 0.19300 | 0.072 |
| A2 to Y | negative_unate | 0.32 | 0.0006577 | ccs | slew fall | 0.07928 | 0.07941 | 0.032 |
| A2 to Y | negative_unate | 0.3782 | 0.0005623 | nldm | delay rise | 0.37420 | 0.37451 | 0.016 |
| A2 to Y | negative_unate | 0.3782 | 0.0005623 | nldm | delay fall | 0.13269 | 0.13350 | 0.123 |
| A2 to Y | negative_unate | 0.3782 | 0.0005623 | nldm | slew rise | 0.19308 | 0.19255 | 0.055 |
| A2 to Y | negative_unate | 0.3782 | 0.0005623 | nldm | slew fall | 0.08550 | 0.08566 | 0.036 |
| A2 to Y | negative_unate | 0.3782 | 0.0005623 | ccs | delay rise | 0.37420 | 0.37451 | 0.016 |
| A2 to Y | negative_unate | 0.3782 | 0.0005623 | ccs | delay fall | 0.13269 | 0.13350 | 0.123 |
| A2 to Y | negative_unate | 0.3782 | 0.0005623 | ccs | slew rise | 0.19308 | 0.19255 | 0.055 |
| A2 to Y | negative_unate | 0.3782 | 0.0005623 | ccs | slew fall | 0.08550 | 0.08566 | 0.036 |
| A2 to Y | negative_unate | 0.32 | 0.006894 | nldm | delay rise | 0.50508 | 0.50541 | 0.013 |
| A2 to Y | negative_unate | 0.32 | 0.006894 | nldm | delay fall | 0.17539 | 0.17682 | 0.162 |
| A2 to Y | negative_unate | 0.32 | 0.006894 | nldm | slew rise | 0.39000 | 0.38975 | 0.013 |
| A2 to Y | negative_unate | 0.32 | 0.006894 | nldm | slew fall | 0.12054 | 0.12054 | 0.000 |
| A2 to Y | negative_unate | 0.32 | 0.006894 | ccs | delay rise | 0.50508 | 0.50541 | 0.013 |
| A2 to Y | negative_unate | 0.32 | 0.006894 | ccs | delay fall | 0.17539 | 0.17682 | 0.162 |
| A2 to Y | negative_unate | 0.32 | 0.006894 | ccs | slew rise | 0.39000 | 0.38975 | 0.013 |
| A2 to Y | negative_unate | 0.32 | 0.006894 | ccs | slew fall | 0.12054 | 0.12054 | 0.000 |
| A2 to Y | negative_unate | 0.3782 | 0.005895 | nldm | delay rise | 0.50121 | 0.50150 | 0.012 |
| A2 to Y | negative_unate | 0.3782 | 0.005895 | nldm | delay fall | 0.18042 | 0.18166 | 0.137 |
| A2 to Y | negative_unate | 0.3782 | 0.005895 | nldm | slew rise | 0.35904 | 0.35839 | 0.036 |
| A2 to Y | negative_unate | 0.3782 | 0.005895 | nldm | slew fall | 0.12209 | 0.12209 | 0.000 |
| A2 to Y | negative_unate | 0.3782 | 0.005895 | ccs | delay rise | 0.50121 | 0.50150 | 0.012 |
| A2 to Y | negative_unate | 0.3782 | 0.005895 | ccs | delay fall | 0.18042 | 0.18166 | 0.137 |
| A2 to Y | negative_unate | 0.3782 | 0.005895 | ccs | slew rise | 0.35904 | 0.35839 | 0.036 |
| A2 to Y | negative_unate | 0.3782 | 0.005895 | ccs | slew fall | 0.12209 | 0.12209 | 0.000 |
| A2 to Y | negative_unate | 0.32 | 0.04885 | nldm | delay rise | 1.48795 | 1.48833 | 0.005 |
| A2 to Y | negative_unate | 0.32 | 0.04885 | nldm | delay fall | 0.41895 | 0.41928 | 0.016 |
| A2 to Y | negative_unate | 0.32 | 0.04885 | nldm | slew rise | 1.71389 | 1.71389 | 0.000 |
| A2 to Y | negative_unate | 0.32 | 0.04885 | nldm | slew fall | 0.40394 | 0.40394 | 0.000 |
| A2 to Y | negative_unate | 0.32 | 0.04885 | ccs | delay rise | 1.48795 | 1.48833 | 0.005 |
| A2 to Y | negative_unate | 0.32 | 0.04885 | ccs | delay fall | 0.41895 | 0.41928 | 0.016 |
| A2 to Y | negative_unate | 0.32 | 0.04885 | ccs | slew rise | 1.71389 | 1.71389 | 0.000 |
| A2 to Y | negative_unate | 0.32 | 0.04885 | ccs | slew fall | 0.40394 | 0.40394 | 0.000 |
| A2 to Y | negative_unate | 0.3782 | 0.04177 | nldm | delay rise | 1.34197 | 1.34245 | 0.007 |
| A2 to Y | negative_unate | 0.3782 | 0.04177 | nldm | delay fall | 0.39699 | 0.39772 | 0.037 |
| A2 to Y | negative_unate | 0.3782 | 0.04177 | nldm | slew rise | 1.49050 | 1.49050 | 0.000 |
| A2 to Y | negative_unate | 0.3782 | 0.04177 | nldm | slew fall | 0.35774 | 0.35774 | 0.000 |
| A2 to Y | negative_unate | 0.3782 | 0.04177 | ccs | delay rise | 1.34197 | 1.34245 | 0.007 |
| A2 to Y | negative_unate | 0.3782 | 0.04177 | ccs | delay fall | 0.39699 | 0.39772 | 0.037 |
| A2 to Y | negative_unate | 0.3782 | 0.04177 | ccs | slew rise | 1.49050 | 1.49050 | 0.000 |
| A2 to Y | negative_unate | 0.3782 | 0.04177 | ccs | slew fall | 0.35774 | 0.35774 | 0.000 |
| A2 to Y | negative_unate | 1.12 | 0.0006577 | nldm | delay rise | 0.57937 | 0.58114 | 0.061 |
| A2 to Y | negative_unate | 1.12 | 0.0006577 | nldm | delay fall | 0.19053 | 0.19220 | 0.174 |
| A2 to Y | negative_unate | 1.12 | 0.0006577 | nldm | slew rise | 0.24887 | 0.24866 | 0.017 |
| A2 to Y | negative_unate | 1.12 | 0.0006577 | nldm | slew fall | 0.16034 | 0.16087 | 0.065 |
| A2 to Y | negative_unate | 1.12 | 0.0006577 | ccs | delay rise | 0.57937 | 0.58114 | 0.061 |
| A2 to Y | negative_unate | 1.12 | 0.0006577 | ccs | delay fall | 0.19053 | 0.19220 | 0.174 |
| A2 to Y | negative_unate | 1.12 | 0.0006577 | ccs | slew rise | 0.24887 | 0.24866 | 0.017 |
| A2 to Y | negative_unate | 1.12 | 0.0006577 | ccs | slew fall | 0.16034 | 0.16087 | 0.065 |
| A2 to Y | negative_unate | 1.323 | 0.0005623 | nldm | delay rise | 0.62263 | 0.62459 | 0.063 |
| A2 to Y | negative_unate | 1.323 | 0.0005623 | nldm | delay fall | 0.19485 | 0.19662 | 0.180 |
| A2 to Y | negative_unate | 1.323 | 0.0005623 | nldm | slew rise | 0.26168 | 0.26144 | 0.019 |
| A2 to Y | negative_unate | 1.323 | 0.0005623 | nldm | slew fall | 0.17663 | 0.17723 | 0.068 |
| A2 to Y | negative_unate | 1.323 | 0.0005623 | ccs | delay rise | 0.62263 | 0.62459 | 0.063 |
| A2 to Y | negative_unate | 1.323 | 0.0005623 | ccs | delay fall | 0.19485 | 0.19662 | 0.180 |
| A2 to Y | negative_unate | 1.323 | 0.0005623 | ccs | slew rise | 0.26168 | 0.26144 | 0.019 |
| A2 to Y | negative_unate | 1.323 | 0.0005623 | ccs | slew fall | 0.17663 | 0.17723 | 0.068 |
| A2 to Y | negative_unate | 1.12 | 0.006894 | nldm | delay rise | 0.75022 | 0.75325 | 0.080 |
| A2 to Y | negative_unate | 1.12 | 0.006894 | nldm | delay fall | 0.28226 | 0.28604 | 0.265 |
| A2 to Y | negative_unate | 1.12 | 0.006894 | nldm | slew rise | 0.43475 | 0.43432 | 0.020 |
| A2 to Y | negative_unate | 1.12 | 0.006894 | nldm | slew fall | 0.21936 | 0.22097 | 0.146 |
| A2 to Y | negative_unate | 1.12 | 0.006894 | ccs | delay rise | 0.75022 | 0.75325 | 0.080 |
| A2 to Y | negative_unate | 1.12 | 0.006894 | ccs | delay fall | 0.28226 | 0.28604 | 0.265 |
| A2 to Y | negative_unate | 1.12 | 0.006894 | ccs | slew rise | 0.43475 | 0.43432 | 0.020 |
| A2 to Y | negative_unate | 1.12 | 0.006894 | ccs | slew fall | 0.21936 | 0.22097 | 0.146 |
| A2 to Y | negative_unate | 1.323 | 0.005895 | nldm | delay rise | 0.77793 | 0.78059 | 0.068 |
| A2 to Y | negative_unate | 1.323 | 0.005895 | nldm | delay fall | 0.28378 | 0.28687 | 0.215 |
| A2 to Y | negative_unate | 1.323 | 0.005895 | nldm | slew rise | 0.42317 | 0.42332 | 0.007 |
| A2 to Y | negative_unate | 1.323 | 0.005895 | nldm | slew fall | 0.23301 | 0.23430 | 0.110 |
| A2 to Y | negative_unate | 1.323 | 0.005895 | ccs | delay rise | 0.77793 | 0.78059 | 0.068 |
| A2 to Y | negative_unate | 1.323 | 0.005895 | ccs | delay fall | 0.28378 | 0.28687 | 0.215 |
| A2 to Y | negative_unate | 1.323 | 0.005895 | ccs | slew rise | 0.42317 | 0.42332 | 0.007 |
| A2 to Y | negative_unate | 1.323 | 0.005895 | ccs | slew fall | 0.23301 | 0.23430 | 0.110 |
| A2 to Y | negative_unate | 1.12 | 0.04885 | nldm | delay rise | 1.74505 | 1.74525 | 0.002 |
| A2 to Y | negative_unate | 1.12 | 0.04885 | nldm | delay fall | 0.63033 | 0.63651 | 0.194 |
| A2 to Y | negative_unate | 1.12 | 0.04885 | nldm | slew rise | 1.71722 | 1.71400 | 0.038 |
| A2 to Y | negative_unate | 1.12 | 0.04885 | nldm | slew fall | 0.49024 | 0.49024 | 0.000 |
| A2 to Y | negative_unate | 1.12 | 0.04885 | ccs | delay rise | 1.74505 | 1.74525 | 0.002 |
| A2 to Y | negative_unate | 1.12 | 0.04885 | ccs | delay fall | 0.63033 | 0.63651 | 0.194 |
| A2 to Y | negative_unate | 1.12 | 0.04885 | ccs | slew rise | 1.71722 | 1.71400 | 0.038 |
| A2 to Y | negative_unate | 1.12 | 0.04885 | ccs | slew fall | 0.49024 | 0.49024 | 0.000 |
| A2 to Y | negative_unate | 1.323 | 0.04177 | nldm | delay rise | 1.64350 | 1.64382 | 0.004 |
| A2 to Y | negative_unate | 1.323 | 0.04177 | nldm | delay fall | 0.62026 | 0.63055 | 0.327 |
| A2 to Y | negative_unate | 1.323 | 0.04177 | nldm | slew rise | 1.50194 | 1.49624 | 0.076 |
| A2 to Y | negative_unate | 1.323 | 0.04177 | nldm | slew fall | 0.47759 | 0.47770 | 0.005 |
| A2 to Y | negative_unate | 1.323 | 0.04177 | ccs | delay rise | 1.64350 | 1.64382 | 0.004 |
| A2 to Y | negative_unate | 1.323 | 0.04177 | ccs | delay fall | 0.62026 | 0.63055 | 0.327 |
| A2 to Y | negative_unate | 1.323 | 0.04177 | ccs | slew rise | 1.50194 | 1.49624 | 0.076 |
| A2 to Y | negative_unate | 1.323 | 0.04177 | ccs | slew fall | 0.47759 | 0.47770 | 0.005 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.18633 | 0.18627 | 0.007 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04909 | 0.04917 | 0.031 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.14030 | 0.14030 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.05010 | 0.05011 | 0.005 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.18633 | 0.18627 | 0.007 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04909 | 0.04917 | 0.031 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.14030 | 0.14030 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.05010 | 0.05011 | 0.005 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.18625 | 0.18616 | 0.010 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.05019 | 0.05027 | 0.031 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.13781 | 0.13781 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.04918 | 0.04918 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.18625 | 0.18616 | 0.010 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.05019 | 0.05027 | 0.031 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.13781 | 0.13781 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.04918 | 0.04918 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.30855 | 0.30863 | 0.005 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.08953 | 0.08983 | 0.068 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.30458 | 0.30461 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.09806 | 0.09821 | 0.029 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.30855 | 0.30863 | 0.005 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.08953 | 0.08983 | 0.068 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.30458 | 0.30461 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.09806 | 0.09821 | 0.029 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.29124 | 0.29126 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.08525 | 0.08548 | 0.053 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.27828 | 0.27829 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.09058 | 0.09065 | 0.015 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.29124 | 0.29126 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.08525 | 0.08548 | 0.053 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.27828 | 0.27829 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.09058 | 0.09065 | 0.015 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.11675 | 1.11545 | 0.023 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.32554 | 0.32570 | 0.010 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.40654 | 1.40658 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.40167 | 0.40167 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.11675 | 1.11545 | 0.023 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.32554 | 0.32570 | 0.010 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.40654 | 1.40658 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.40167 | 0.40167 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 0.98268 | 0.98254 | 0.003 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.28825 | 0.28850 | 0.017 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.22064 | 1.22070 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.35059 | 0.35054 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 0.98268 | 0.98254 | 0.003 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.28825 | 0.28850 | 0.017 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.22064 | 1.22070 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.35059 | 0.35054 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.0006577 | nldm | delay rise | 0.30889 | 0.30945 | 0.036 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.0006577 | nldm | delay fall | 0.12488 | 0.12562 | 0.119 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.0006577 | nldm | slew rise | 0.14485 | 0.14444 | 0.058 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.0006577 | nldm | slew fall | 0.07928 | 0.07941 | 0.032 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.0006577 | ccs | delay rise | 0.30889 | 0.30945 | 0.036 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.0006577 | ccs | delay fall | 0.12488 | 0.12562 | 0.119 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.0006577 | ccs | slew rise | 0.14485 | 0.14444 | 0.058 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.0006577 | ccs | slew fall | 0.07928 | 0.07941 | 0.032 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.0005623 | nldm | delay rise | 0.32788 | 0.32873 | 0.052 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.0005623 | nldm | delay fall | 0.13269 | 0.13350 | 0.123 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.0005623 | nldm | slew rise | 0.14608 | 0.14560 | 0.066 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.0005623 | nldm | slew fall | 0.08550 | 0.08566 | 0.036 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.0005623 | ccs | delay rise | 0.32788 | 0.32873 | 0.052 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.0005623 | ccs | delay fall | 0.13269 | 0.13350 | 0.123 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.0005623 | ccs | slew rise | 0.14608 | 0.14560 | 0.066 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.0005623 | ccs | slew fall | 0.08550 | 0.08566 | 0.036 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.006894 | nldm | delay rise | 0.43185 | 0.43218 | 0.015 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.006894 | nldm | delay fall | 0.17539 | 0.17682 | 0.162 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.006894 | nldm | slew rise | 0.30573 | 0.30507 | 0.043 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.006894 | nldm | slew fall | 0.12054 | 0.12069 | 0.025 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.006894 | ccs | delay rise | 0.43185 | 0.43218 | 0.015 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.006894 | ccs | delay fall | 0.17539 | 0.17682 | 0.162 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.006894 | ccs | slew rise | 0.30573 | 0.30507 | 0.043 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.006894 | ccs | slew fall | 0.12054 | 0.12069 | 0.025 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.005895 | nldm | delay rise | 0.43389 | 0.43421 | 0.015 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.005895 | nldm | delay fall | 0.18042 | 0.18166 | 0.137 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.005895 | nldm | slew rise | 0.28111 | 0.28015 | 0.068 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.005895 | nldm | slew fall | 0.12209 | 0.12226 | 0.028 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.005895 | ccs | delay rise | 0.43389 | 0.43421 | 0.015 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.005895 | ccs | delay fall | 0.18042 | 0.18166 | 0.137 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.005895 | ccs | slew rise | 0.28111 | 0.28015 | 0.068 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.005895 | ccs | slew fall | 0.12209 | 0.12226 | 0.028 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.04885 | nldm | delay rise | 1.24287 | 1.24323 | 0.006 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.04885 | nldm | delay fall | 0.41895 | 0.41928 | 0.016 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.04885 | nldm | slew rise | 1.40655 | 1.40659 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.04885 | nldm | slew fall | 0.40394 | 0.40251 | 0.071 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.04885 | ccs | delay rise | 1.24287 | 1.24323 | 0.006 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.04885 | ccs | delay fall | 0.41895 | 0.41928 | 0.016 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.04885 | ccs | slew rise | 1.40655 | 1.40659 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.32 | 0.04885 | ccs | slew fall | 0.40394 | 0.40251 | 0.071 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.04177 | nldm | delay rise | 1.12765 | 1.12809 | 0.008 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.04177 | nldm | delay fall | 0.39699 | 0.39772 | 0.037 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.04177 | nldm | slew rise | 1.22065 | 1.22071 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.04177 | nldm | slew fall | 0.35774 | 0.35526 | 0.139 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.04177 | ccs | delay rise | 1.12765 | 1.12809 | 0.008 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.04177 | ccs | delay fall | 0.39699 | 0.39772 | 0.037 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.04177 | ccs | slew rise | 1.22065 | 1.22071 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 0.3782 | 0.04177 | ccs | slew fall | 0.35774 | 0.35526 | 0.139 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.53515 | 0.53729 | 0.080 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.19053 | 0.19220 | 0.174 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.21136 | 0.21126 | 0.010 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.16034 | 0.16087 | 0.065 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.53515 | 0.53729 | 0.080 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.19053 | 0.19220 | 0.174 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.21136 | 0.21126 | 0.010 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.16034 | 0.16087 | 0.065 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.57761 | 0.57997 | 0.081 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.19485 | 0.19662 | 0.180 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.22702 | 0.22698 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.17663 | 0.17723 | 0.068 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.57761 | 0.57997 | 0.081 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.19485 | 0.19662 | 0.180 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.22702 | 0.22698 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.17663 | 0.17723 | 0.068 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.69094 | 0.69459 | 0.105 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.28226 | 0.28604 | 0.265 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.36452 | 0.36477 | 0.013 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.21936 | 0.22097 | 0.146 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.69094 | 0.69459 | 0.105 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.28226 | 0.28604 | 0.265 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.36452 | 0.36477 | 0.013 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.21936 | 0.22097 | 0.146 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.72291 | 0.72612 | 0.088 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.28378 | 0.28687 | 0.215 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.36140 | 0.36155 | 0.008 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.23301 | 0.23430 | 0.110 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.72291 | 0.72612 | 0.088 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.28378 | 0.28687 | 0.215 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.36140 | 0.36155 | 0.008 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.23301 | 0.23430 | 0.110 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.52475 | 1.52507 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.63033 | 0.63651 | 0.194 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.41264 | 1.40822 | 0.063 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.49024 | 0.49059 | 0.014 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.52475 | 1.52507 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.63033 | 0.63651 | 0.194 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.41264 | 1.40822 | 0.063 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.49024 | 0.49059 | 0.014 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.45791 | 1.45878 | 0.012 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.62026 | 0.63055 | 0.327 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.23930 | 1.23256 | 0.109 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.47759 | 0.47958 | 0.083 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.45791 | 1.45878 | 0.012 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.62026 | 0.63055 | 0.327 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.23930 | 1.23256 | 0.109 |
| A2 to Y | negative_unate when A1&!B1&!B2&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.47759 | 0.47958 | 0.083 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.20959 | 0.20951 | 0.008 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04769 | 0.04776 | 0.031 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.16770 | 0.16770 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.04667 | 0.04666 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.20959 | 0.20951 | 0.008 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04769 | 0.04776 | 0.031 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.16770 | 0.16770 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.04667 | 0.04666 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.20897 | 0.20886 | 0.011 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.04879 | 0.04887 | 0.031 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.16468 | 0.16468 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.04575 | 0.04575 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.20897 | 0.20886 | 0.011 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.04879 | 0.04887 | 0.031 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.16468 | 0.16468 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.04575 | 0.04575 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.35770 | 0.35777 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.08699 | 0.08725 | 0.061 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.36570 | 0.36574 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.09391 | 0.09402 | 0.023 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.35770 | 0.35777 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.08699 | 0.08725 | 0.061 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.36570 | 0.36574 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.09391 | 0.09402 | 0.023 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.33616 | 0.33617 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.08281 | 0.08301 | 0.048 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.33402 | 0.33404 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.08647 | 0.08653 | 0.013 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.33616 | 0.33617 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.08281 | 0.08301 | 0.048 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.33402 | 0.33404 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.08647 | 0.08653 | 0.013 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.33959 | 1.33811 | 0.022 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.32085 | 0.32092 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.69317 | 1.69320 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.39727 | 0.39716 | 0.005 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.33959 | 1.33811 | 0.022 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.32085 | 0.32092 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.69317 | 1.69320 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.39727 | 0.39716 | 0.005 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 1.17616 | 1.17602 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.28373 | 0.28387 | 0.010 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.46919 | 1.46925 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.34614 | 0.34610 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 1.17616 | 1.17602 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.28373 | 0.28387 | 0.010 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.46919 | 1.46925 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.34614 | 0.34610 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.0006577 | nldm | delay rise | 0.32446 | 0.32485 | 0.024 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.0006577 | nldm | delay fall | 0.12045 | 0.12118 | 0.122 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.0006577 | nldm | slew rise | 0.17092 | 0.17058 | 0.039 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.0006577 | nldm | slew fall | 0.07658 | 0.07672 | 0.037 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.0006577 | ccs | delay rise | 0.32446 | 0.32485 | 0.024 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.0006577 | ccs | delay fall | 0.12045 | 0.12118 | 0.122 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.0006577 | ccs | slew rise | 0.17092 | 0.17058 | 0.039 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.0006577 | ccs | slew fall | 0.07658 | 0.07672 | 0.037 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.0005623 | nldm | delay rise | 0.34170 | 0.34222 | 0.031 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.0005623 | nldm | delay fall | 0.12757 | 0.12835 | 0.122 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.0005623 | nldm | slew rise | 0.17106 | 0.17070 | 0.043 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.0005623 | nldm | slew fall | 0.08278 | 0.08296 | 0.045 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.0005623 | ccs | delay rise | 0.34170 | 0.34222 | 0.031 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.0005623 | ccs | delay fall | 0.12757 | 0.12835 | 0.122 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.0005623 | ccs | slew rise | 0.17106 | 0.17070 | 0.043 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.0005623 | ccs | slew fall | 0.08278 | 0.08296 | 0.045 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.006894 | nldm | delay rise | 0.47303 | 0.47335 | 0.013 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.006894 | nldm | delay fall | 0.17131 | 0.17278 | 0.171 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.006894 | nldm | slew rise | 0.36635 | 0.36587 | 0.026 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.006894 | nldm | slew fall | 0.11767 | 0.11787 | 0.034 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.006894 | ccs | delay rise | 0.47303 | 0.47335 | 0.013 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.006894 | ccs | delay fall | 0.17131 | 0.17278 | 0.171 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.006894 | ccs | slew rise | 0.36635 | 0.36587 | 0.026 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.006894 | ccs | slew fall | 0.11767 | 0.11787 | 0.034 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.005895 | nldm | delay rise | 0.46913 | 0.46942 | 0.013 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.005895 | nldm | delay fall | 0.17586 | 0.17713 | 0.143 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.005895 | nldm | slew rise | 0.33580 | 0.33479 | 0.061 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.005895 | nldm | slew fall | 0.11934 | 0.11954 | 0.034 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.005895 | ccs | delay rise | 0.46913 | 0.46942 | 0.013 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.005895 | ccs | delay fall | 0.17586 | 0.17713 | 0.143 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.005895 | ccs | slew rise | 0.33580 | 0.33479 | 0.061 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.005895 | ccs | slew fall | 0.11934 | 0.11954 | 0.034 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.04885 | nldm | delay rise | 1.45828 | 1.45866 | 0.005 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.04885 | nldm | delay fall | 0.41411 | 0.41442 | 0.015 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.04885 | nldm | slew rise | 1.69318 | 1.69322 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.04885 | nldm | slew fall | 0.39985 | 0.39831 | 0.077 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.04885 | ccs | delay rise | 1.45828 | 1.45866 | 0.005 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.04885 | ccs | delay fall | 0.41411 | 0.41442 | 0.015 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.04885 | ccs | slew rise | 1.69318 | 1.69322 | 0.000 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.32 | 0.04885 | ccs | slew fall | 0.39985 | 0.39831 | 0.077 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.04177 | nldm | delay rise | 1.31184 | 1.31230 | 0.007 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.04177 | nldm | delay fall | 0.39226 | 0.39300 | 0.038 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.04177 | nldm | slew rise | 1.46919 | 1.46925 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.04177 | nldm | slew fall | 0.35396 | 0.35149 | 0.141 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.04177 | ccs | delay rise | 1.31184 | 1.31230 | 0.007 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.04177 | ccs | delay fall | 0.39226 | 0.39300 | 0.038 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.04177 | ccs | slew rise | 1.46919 | 1.46925 | 0.001 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 0.3782 | 0.04177 | ccs | slew fall | 0.35396 | 0.35149 | 0.141 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.53741 | 0.53921 | 0.067 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.17832 | 0.17993 | 0.179 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.22863 | 0.22843 | 0.018 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.15747 | 0.15807 | 0.076 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.53741 | 0.53921 | 0.067 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.17832 | 0.17993 | 0.179 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.22863 | 0.22843 | 0.018 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.15747 | 0.15807 | 0.076 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.57782 | 0.57982 | 0.069 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.18087 | 0.18258 | 0.187 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.24164 | 0.24138 | 0.022 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.17373 | 0.17436 | 0.072 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.57782 | 0.57982 | 0.069 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.18087 | 0.18258 | 0.187 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.24164 | 0.24138 | 0.022 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.17373 | 0.17436 | 0.072 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.71411 | 0.71736 | 0.091 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.27256 | 0.27640 | 0.278 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.41512 | 0.41505 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.21706 | 0.21867 | 0.147 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.71411 | 0.71736 | 0.091 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.27256 | 0.27640 | 0.278 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.41512 | 0.41505 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.21706 | 0.21867 | 0.147 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.73964 | 0.74244 | 0.075 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.27254 | 0.27564 | 0.225 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.40382 | 0.40390 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.23071 | 0.23203 | 0.114 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.73964 | 0.74244 | 0.075 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.27254 | 0.27564 | 0.225 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.40382 | 0.40390 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.23071 | 0.23203 | 0.114 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.71505 | 1.71525 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.62418 | 0.63051 | 0.201 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.69693 | 1.69336 | 0.042 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.48792 | 0.48854 | 0.025 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.71505 | 1.71525 | 0.002 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.62418 | 0.63051 | 0.201 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.69693 | 1.69336 | 0.042 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.48792 | 0.48854 | 0.025 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.61294 | 1.61327 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.61328 | 0.62386 | 0.339 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.48179 | 1.47576 | 0.082 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.47553 | 0.47770 | 0.091 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.61294 | 1.61327 | 0.004 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.61328 | 0.62386 | 0.339 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.48179 | 1.47576 | 0.082 |
| A2 to Y | negative_unate when A1&!B1&B2&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.47553 | 0.47770 | 0.091 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.24160 | 0.24153 | 0.006 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04827 | 0.04834 | 0.030 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.19168 | 0.19168 | 0.000 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.05647 | 0.05646 | 0.002 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.24160 | 0.24153 | 0.006 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04827 | 0.04834 | 0.030 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.19168 | 0.19168 | 0.000 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.05647 | 0.05646 | 0.002 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.24109 | 0.24100 | 0.008 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.04937 | 0.04945 | 0.031 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.18864 | 0.18864 | 0.000 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.05559 | 0.05558 | 0.003 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.24109 | 0.24100 | 0.008 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.04937 | 0.04945 | 0.031 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.18864 | 0.18864 | 0.000 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.05559 | 0.05558 | 0.003 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.38950 | 0.38958 | 0.004 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.08755 | 0.08781 | 0.059 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.38963 | 0.38968 | 0.003 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.10267 | 0.10274 | 0.014 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.38950 | 0.38958 | 0.004 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.08755 | 0.08781 | 0.059 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.38963 | 0.38968 | 0.003 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.10268 | 0.10274 | 0.014 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.36803 | 0.36804 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.08337 | 0.08356 | 0.047 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.35800 | 0.35803 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.09530 | 0.09532 | 0.006 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.36803 | 0.36804 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.08337 | 0.08356 | 0.047 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.35800 | 0.35803 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.09530 | 0.09532 | 0.006 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.36912 | 1.36767 | 0.021 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.32175 | 0.32182 | 0.005 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.71389 | 1.71395 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.40561 | 0.40560 | 0.000 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.36912 | 1.36767 | 0.021 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.32175 | 0.32182 | 0.005 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.71389 | 1.71395 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.40561 | 0.40560 | 0.000 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 1.20613 | 1.20601 | 0.002 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.28456 | 0.28470 | 0.010 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.49050 | 1.49059 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.35451 | 0.35441 | 0.005 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 1.20613 | 1.20601 | 0.002 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.28456 | 0.28470 | 0.010 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.49050 | 1.49059 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.35451 | 0.35441 | 0.005 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.0006577 | nldm | delay rise | 0.35676 | 0.35703 | 0.015 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.0006577 | nldm | delay fall | 0.12134 | 0.12208 | 0.121 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.0006577 | nldm | slew rise | 0.19370 | 0.19300 | 0.072 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.0006577 | nldm | slew fall | 0.08799 | 0.08812 | 0.029 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.0006577 | ccs | delay rise | 0.35676 | 0.35703 | 0.015 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.0006577 | ccs | delay fall | 0.12134 | 0.12208 | 0.121 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.0006577 | ccs | slew rise | 0.19370 | 0.19300 | 0.072 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.0006577 | ccs | slew fall | 0.08799 | 0.08812 | 0.029 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.0005623 | nldm | delay rise | 0.37420 | 0.37451 | 0.016 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.0005623 | nldm | delay fall | 0.12857 | 0.12936 | 0.122 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.0005623 | nldm | slew rise | 0.19308 | 0.19255 | 0.055 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.0005623 | nldm | slew fall | 0.09494 | 0.09509 | 0.032 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.0005623 | ccs | delay rise | 0.37420 | 0.37451 | 0.016 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.0005623 | ccs | delay fall | 0.12857 | 0.12936 | 0.122 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.0005623 | ccs | slew rise | 0.19308 | 0.19255 | 0.055 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.0005623 | ccs | slew fall | 0.09494 | 0.09509 | 0.032 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.006894 | nldm | delay rise | 0.50508 | 0.50541 | 0.013 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.006894 | nldm | delay fall | 0.17199 | 0.17344 | 0.167 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.006894 | nldm | slew rise | 0.39000 | 0.38975 | 0.013 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.006894 | nldm | slew fall | 0.12687 | 0.12692 | 0.008 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.006894 | ccs | delay rise | 0.50508 | 0.50541 | 0.013 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.006894 | ccs | delay fall | 0.17199 | 0.17344 | 0.167 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.006894 | ccs | slew rise | 0.39000 | 0.38975 | 0.013 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.006894 | ccs | slew fall | 0.12687 | 0.12692 | 0.008 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.005895 | nldm | delay rise | 0.50121 | 0.50150 | 0.012 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.005895 | nldm | delay fall | 0.17662 | 0.17787 | 0.141 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.005895 | nldm | slew rise | 0.35904 | 0.35839 | 0.036 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.005895 | nldm | slew fall | 0.12905 | 0.12917 | 0.019 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.005895 | ccs | delay rise | 0.50121 | 0.50150 | 0.012 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.005895 | ccs | delay fall | 0.17662 | 0.17787 | 0.141 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.005895 | ccs | slew rise | 0.35904 | 0.35839 | 0.036 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.005895 | ccs | slew fall | 0.12905 | 0.12917 | 0.019 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.04885 | nldm | delay rise | 1.48795 | 1.48833 | 0.005 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.04885 | nldm | delay fall | 0.41503 | 0.41533 | 0.015 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.04885 | nldm | slew rise | 1.71389 | 1.71395 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.04885 | nldm | slew fall | 0.40828 | 0.40677 | 0.074 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.04885 | ccs | delay rise | 1.48795 | 1.48833 | 0.005 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.04885 | ccs | delay fall | 0.41503 | 0.41533 | 0.015 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.04885 | ccs | slew rise | 1.71389 | 1.71395 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.32 | 0.04885 | ccs | slew fall | 0.40828 | 0.40677 | 0.074 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.04177 | nldm | delay rise | 1.34197 | 1.34245 | 0.007 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.04177 | nldm | delay fall | 0.39312 | 0.39385 | 0.037 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.04177 | nldm | slew rise | 1.49050 | 1.49060 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.04177 | nldm | slew fall | 0.36238 | 0.35980 | 0.143 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.04177 | ccs | delay rise | 1.34197 | 1.34245 | 0.007 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.04177 | ccs | delay fall | 0.39312 | 0.39385 | 0.037 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.04177 | ccs | slew rise | 1.49050 | 1.49060 | 0.001 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 0.3782 | 0.04177 | ccs | slew fall | 0.36238 | 0.35980 | 0.143 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.57937 | 0.58114 | 0.061 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.18047 | 0.18209 | 0.178 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.24887 | 0.24866 | 0.017 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.17756 | 0.17815 | 0.066 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.57937 | 0.58114 | 0.061 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.18047 | 0.18209 | 0.178 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.24887 | 0.24866 | 0.017 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.17756 | 0.17815 | 0.066 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.62263 | 0.62459 | 0.063 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.18338 | 0.18507 | 0.183 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.26168 | 0.26144 | 0.019 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.19596 | 0.19660 | 0.066 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.62263 | 0.62459 | 0.063 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.18338 | 0.18507 | 0.183 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.26168 | 0.26144 | 0.019 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.19596 | 0.19660 | 0.066 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.75022 | 0.75325 | 0.080 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.27411 | 0.27791 | 0.273 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.43475 | 0.43432 | 0.020 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.23148 | 0.23287 | 0.119 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.75022 | 0.75325 | 0.080 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.27411 | 0.27791 | 0.273 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.43475 | 0.43432 | 0.020 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.23148 | 0.23287 | 0.119 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.77793 | 0.78059 | 0.068 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.27438 | 0.27747 | 0.223 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.42317 | 0.42332 | 0.007 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.24690 | 0.24809 | 0.096 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.77793 | 0.78059 | 0.068 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.27438 | 0.27747 | 0.223 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.42317 | 0.42332 | 0.007 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.24690 | 0.24809 | 0.096 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.74505 | 1.74525 | 0.002 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.62538 | 0.63166 | 0.199 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.71722 | 1.71400 | 0.038 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.49674 | 0.49700 | 0.010 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.74505 | 1.74525 | 0.002 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.62538 | 0.63166 | 0.199 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.71722 | 1.71400 | 0.038 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.49674 | 0.49700 | 0.010 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.64350 | 1.64382 | 0.004 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.61460 | 0.62513 | 0.337 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.50194 | 1.49624 | 0.076 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.48512 | 0.48681 | 0.069 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.64350 | 1.64382 | 0.004 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.61460 | 0.62513 | 0.337 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.50194 | 1.49624 | 0.076 |
| A2 to Y | negative_unate when A1&B1&!B2&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.48512 | 0.48681 | 0.069 |
| B1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | delay rise | 0.19379 | 0.19371 | 0.009 |
| B1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | delay fall | 0.04262 | 0.04263 | 0.002 |
| B1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | slew rise | 0.16764 | 0.16764 | 0.000 |
| B1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | slew fall | 0.04802 | 0.04802 | 0.000 |
| B1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | delay rise | 0.19379 | 0.19371 | 0.009 |
| B1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | delay fall | 0.04262 | 0.04263 | 0.002 |
| B1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | slew rise | 0.16764 | 0.16764 | 0.000 |
| B1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | slew fall | 0.04802 | 0.04802 | 0.000 |
| B1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | delay rise | 0.19254 | 0.19240 | 0.014 |
| B1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | delay fall | 0.04380 | 0.04380 | 0.000 |
| B1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | slew rise | 0.16461 | 0.16461 | 0.000 |
| B1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | slew fall | 0.04724 | 0.04724 | 0.000 |
| B1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | delay rise | 0.19254 | 0.19240 | 0.014 |
| B1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | delay fall | 0.04380 | 0.04380 | 0.000 |
| B1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | slew rise | 0.16461 | 0.16461 | 0.000 |
| B1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | slew fall | 0.04724 | 0.04724 | 0.000 |
| B1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | delay rise | 0.34332 | 0.34347 | 0.009 |
| B1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | delay fall | 0.07866 | 0.07877 | 0.027 |
| B1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | slew rise | 0.36570 | 0.36574 | 0.002 |
| B1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | slew fall | 0.09320 | 0.09320 | 0.000 |
| B1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | delay rise | 0.34332 | 0.34347 | 0.009 |
| B1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | delay fall | 0.07866 | 0.07877 | 0.027 |
| B1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | slew rise | 0.36570 | 0.36574 | 0.002 |
| B1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | slew fall | 0.09320 | 0.09320 | 0.000 |
| B1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | delay rise | 0.32121 | 0.32128 | 0.004 |
| B1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | delay fall | 0.07488 | 0.07494 | 0.015 |
| B1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | slew rise | 0.33401 | 0.33403 | 0.001 |
| B1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | slew fall | 0.08594 | 0.08594 | 0.001 |
| B1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | delay rise | 0.32121 | 0.32128 | 0.004 |
| B1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | delay fall | 0.07488 | 0.07494 | 0.015 |
| B1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | slew rise | 0.33401 | 0.33403 | 0.001 |
| B1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | slew fall | 0.08594 | 0.08594 | 0.001 |
| B1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | delay rise | 1.32620 | 1.32632 | 0.002 |
| B1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | delay fall | 0.30745 | 0.30747 | 0.002 |
| B1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | slew rise | 1.69317 | 1.69321 | 0.000 |
| B1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | slew fall | 0.39734 | 0.39734 | 0.000 |
| B1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | delay rise | 1.32620 | 1.32632 | 0.002 |
| B1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | delay fall | 0.30745 | 0.30747 | 0.002 |
| B1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | slew rise | 1.69317 | 1.69321 | 0.000 |
| B1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | slew fall | 0.39734 | 0.39734 | 0.000 |
| B1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | delay rise | 1.16260 | 1.16264 | 0.001 |
| B1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | delay fall | 0.27078 | 0.27082 | 0.002 |
| B1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | slew rise | 1.46919 | 1.46925 | 0.001 |
| B1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | slew fall | 0.34598 | 0.34598 | 0.000 |
| B1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | delay rise | 1.16260 | 1.16264 | 0.001 |
| B1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | delay fall | 0.27078 | 0.27082 | 0.002 |
| B1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | slew rise | 1.46919 | 1.46925 | 0.001 |
| B1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | slew fall | 0.34598 | 0.34598 | 0.000 |
| B1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | delay rise | 0.26405 | 0.26408 | 0.002 |
| B1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | delay fall | 0.09784 | 0.09845 | 0.123 |
| B1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | slew rise | 0.16889 | 0.16812 | 0.092 |
| B1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | slew fall | 0.07666 | 0.07666 | 0.000 |
| B1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | delay rise | 0.26405 | 0.26408 | 0.002 |
| B1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | delay fall | 0.09784 | 0.09845 | 0.123 |
| B1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | slew rise | 0.16889 | 0.16812 | 0.092 |
| B1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | slew fall | 0.07666 | 0.07666 | 0.000 |
| B1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | delay rise | 0.27600 | 0.27603 | 0.002 |
| B1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | delay fall | 0.10296 | 0.10360 | 0.123 |
| B1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | slew rise | 0.16753 | 0.16671 | 0.098 |
| B1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | slew fall | 0.08310 | 0.08310 | 0.000 |
| B1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | delay rise | 0.27600 | 0.27603 | 0.002 |
| B1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | delay fall | 0.10296 | 0.10360 | 0.123 |
| B1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | slew rise | 0.16753 | 0.16671 | 0.098 |
| B1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | slew fall | 0.08310 | 0.08310 | 0.000 |
| B1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | delay rise | 0.41388 | 0.41397 | 0.004 |
| B1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | delay fall | 0.14540 | 0.14706 | 0.226 |
| B1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | slew rise | 0.36577 | 0.36576 | 0.001 |
| B1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | slew fall | 0.11301 | 0.11244 | 0.101 |
| B1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | delay rise | 0.41388 | 0.41397 | 0.004 |
| B1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | delay fall | 0.14540 | 0.14706 | 0.226 |
| B1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | slew rise | 0.36577 | 0.36576 | 0.001 |
| B1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | slew fall | 0.11301 | 0.11244 | 0.101 |
| B1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | delay rise | 0.40416 | 0.40418 | 0.001 |
| B1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | delay fall | 0.14897 | 0.15028 | 0.175 |
| B1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | slew rise | 0.33417 | 0.33412 | 0.003 |
| B1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | slew fall | 0.11554 | 0.11554 | 0.000 |
| B1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | delay rise | 0.40416 | 0.40418 | 0.001 |
| B1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | delay fall | 0.14897 | 0.15028 | 0.175 |
| B1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | slew rise | 0.33417 | 0.33412 | 0.003 |
| B1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | slew fall | 0.11554 | 0.11554 | 0.000 |
| B1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | delay rise | 1.40273 | 1.40300 | 0.004 |
| B1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | delay fall | 0.37786 | 0.37792 | 0.003 |
| B1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | slew rise | 1.69317 | 1.69321 | 0.000 |
| B1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | slew fall | 0.39799 | 0.39735 | 0.032 |
| B1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | delay rise | 1.40273 | 1.40300 | 0.004 |
| B1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | delay fall | 0.37786 | 0.37792 | 0.003 |
| B1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | slew rise | 1.69317 | 1.69321 | 0.000 |
| B1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | slew fall | 0.39799 | 0.39735 | 0.032 |
| B1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | delay rise | 1.25033 | 1.25074 | 0.007 |
| B1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | delay fall | 0.35310 | 0.35318 | 0.005 |
| B1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | slew rise | 1.46919 | 1.46925 | 0.001 |
| B1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | slew fall | 0.34907 | 0.34638 | 0.155 |
| B1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | delay rise | 1.25033 | 1.25074 | 0.007 |
| B1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | delay fall | 0.35310 | 0.35318 | 0.005 |
| B1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | slew rise | 1.46919 | 1.46925 | 0.001 |
| B1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | slew fall | 0.34907 | 0.34638 | 0.155 |
| B1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | delay rise | 0.53241 | 0.53457 | 0.081 |
| B1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | delay fall | 0.14640 | 0.14782 | 0.192 |
| B1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | slew rise | 0.26669 | 0.26709 | 0.030 |
| B1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | slew fall | 0.20381 | 0.20381 | 0.000 |
| B1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | delay rise | 0.53241 | 0.53457 | 0.081 |
| B1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | delay fall | 0.14640 | 0.14782 | 0.192 |
| B1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | slew rise | 0.26669 | 0.26709 | 0.030 |
| B1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | slew fall | 0.20381 | 0.20381 | 0.000 |
| B1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | delay rise | 0.57453 | 0.57680 | 0.079 |
| B1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | delay fall | 0.14321 | 0.14475 | 0.212 |
| B1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | slew rise | 0.28702 | 0.28756 | 0.037 |
| B1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | slew fall | 0.22475 | 0.22475 | 0.000 |
| B1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | delay rise | 0.57453 | 0.57680 | 0.079 |
| B1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | delay fall | 0.14321 | 0.14475 | 0.212 |
| B1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | slew rise | 0.28702 | 0.28756 | 0.037 |
| B1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | slew fall | 0.22475 | 0.22475 | 0.000 |
| B1 to Y | negative_unate | 1.12 | 0.006894 | nldm | delay rise | 0.72826 | 0.73293 | 0.127 |
| B1 to Y | negative_unate | 1.12 | 0.006894 | nldm | delay fall | 0.25961 | 0.26384 | 0.321 |
| B1 to Y | negative_unate | 1.12 | 0.006894 | nldm | slew rise | 0.44273 | 0.44257 | 0.007 |
| B1 to Y | negative_unate | 1.12 | 0.006894 | nldm | slew fall | 0.27160 | 0.27160 | 0.000 |
| B1 to Y | negative_unate | 1.12 | 0.006894 | ccs | delay rise | 0.72826 | 0.73293 | 0.127 |
| B1 to Y | negative_unate | 1.12 | 0.006894 | ccs | delay fall | 0.25961 | 0.26384 | 0.321 |
| B1 to Y | negative_unate | 1.12 | 0.006894 | ccs | slew rise | 0.44273 | 0.44257 | 0.007 |
| B1 to Y | negative_unate | 1.12 | 0.006894 | ccs | slew fall | 0.27160 | 0.27160 | 0.000 |
| B1 to Y | negative_unate | 1.323 | 0.005895 | nldm | delay rise | 0.75976 | 0.76369 | 0.103 |
| B1 to Y | negative_unate | 1.323 | 0.005895 | nldm | delay fall | 0.25310 | 0.25637 | 0.256 |
| B1 to Y | negative_unate | 1.323 | 0.005895 | nldm | slew rise | 0.44228 | 0.44281 | 0.024 |
| B1 to Y | negative_unate | 1.323 | 0.005895 | nldm | slew fall | 0.29030 | 0.29030 | 0.000 |
| B1 to Y | negative_unate | 1.323 | 0.005895 | ccs | delay rise | 0.75976 | 0.76369 | 0.103 |
| B1 to Y | negative_unate | 1.323 | 0.005895 | ccs | delay fall | 0.25310 | 0.25637 | 0.256 |
| B1 to Y | negative_unate | 1.323 | 0.005895 | ccs | slew rise | 0.44228 | 0.44281 | 0.024 |
| B1 to Y | negative_unate | 1.323 | 0.005895 | ccs | slew fall | 0.29030 | 0.29030 | 0.000 |
| B1 to Y | negative_unate | 1.12 | 0.04885 | nldm | delay rise | 1.73896 | 1.73907 | 0.001 |
| B1 to Y | negative_unate | 1.12 | 0.04885 | nldm | delay fall | 0.66461 | 0.67419 | 0.284 |
| B1 to Y | negative_unate | 1.12 | 0.04885 | nldm | slew rise | 1.69767 | 1.69328 | 0.052 |
| B1 to Y | negative_unate | 1.12 | 0.04885 | nldm | slew fall | 0.54292 | 0.54292 | 0.000 |
| B1 to Y | negative_unate | 1.12 | 0.04885 | ccs | delay rise | 1.73896 | 1.73907 | 0.001 |
| B1 to Y | negative_unate | 1.12 | 0.04885 | ccs | delay fall | 0.66461 | 0.67419 | 0.284 |
| B1 to Y | negative_unate | 1.12 | 0.04885 | ccs | slew rise | 1.69767 | 1.69328 | 0.052 |
| B1 to Y | negative_unate | 1.12 | 0.04885 | ccs | slew fall | 0.54292 | 0.54292 | 0.000 |
| B1 to Y | negative_unate | 1.323 | 0.04177 | nldm | delay rise | 1.64857 | 1.64890 | 0.004 |
| B1 to Y | negative_unate | 1.323 | 0.04177 | nldm | delay fall | 0.65023 | 0.66471 | 0.436 |
| B1 to Y | negative_unate | 1.323 | 0.04177 | nldm | slew rise | 1.48507 | 1.47598 | 0.123 |
| B1 to Y | negative_unate | 1.323 | 0.04177 | nldm | slew fall | 0.54651 | 0.54651 | 0.000 |
| B1 to Y | negative_unate | 1.323 | 0.04177 | ccs | delay rise | 1.64857 | 1.64890 | 0.004 |
| B1 to Y | negative_unate | 1.323 | 0.04177 | ccs | delay fall | 0.65023 | 0.66471 | 0.436 |
| B1 to Y | negative_unate | 1.323 | 0.04177 | ccs | slew rise | 1.48507 | 1.47598 | 0.123 |
| B1 to Y | negative_unate | 1.323 | 0.04177 | ccs | slew fall | 0.54651 | 0.54651 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.13283 | 0.13273 | 0.015 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04210 | 0.04210 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.11479 | 0.11479 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.03952 | 0.03954 | 0.006 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.13283 | 0.13273 | 0.015 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04210 | 0.04210 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.11479 | 0.11479 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.03952 | 0.03954 | 0.006 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.13214 | 0.13198 | 0.023 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.04324 | 0.04323 | 0.002 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.11228 | 0.11229 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.03873 | 0.03875 | 0.006 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.13214 | 0.13198 | 0.023 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.04324 | 0.04323 | 0.002 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.11228 | 0.11229 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.03873 | 0.03875 | 0.006 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.25596 | 0.25607 | 0.009 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.07811 | 0.07821 | 0.027 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.27906 | 0.27908 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.08466 | 0.08466 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.25596 | 0.25607 | 0.009 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.07811 | 0.07821 | 0.027 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.27906 | 0.27908 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.08466 | 0.08466 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.23821 | 0.23826 | 0.004 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.07429 | 0.07434 | 0.014 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.25276 | 0.25277 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.07742 | 0.07742 | 0.002 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.23821 | 0.23826 | 0.004 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.07429 | 0.07434 | 0.014 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.25276 | 0.25277 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.07742 | 0.07742 | 0.002 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.06567 | 1.06562 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.30650 | 0.30647 | 0.002 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.38207 | 1.38206 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.38857 | 0.38855 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.06567 | 1.06562 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.30650 | 0.30647 | 0.002 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.38207 | 1.38206 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.38857 | 0.38855 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 0.93134 | 0.93134 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.26986 | 0.26988 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.19591 | 1.19591 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.33723 | 0.33717 | 0.003 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 0.93134 | 0.93134 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.26986 | 0.26988 | 0.001 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.19591 | 1.19591 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.33723 | 0.33717 | 0.003 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | delay rise | 0.20674 | 0.20703 | 0.028 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | delay fall | 0.09654 | 0.09715 | 0.125 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | slew rise | 0.11900 | 0.11870 | 0.051 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | slew fall | 0.06605 | 0.06625 | 0.060 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | delay rise | 0.20674 | 0.20703 | 0.028 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | delay fall | 0.09654 | 0.09715 | 0.125 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | slew rise | 0.11900 | 0.11870 | 0.051 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | slew fall | 0.06605 | 0.06625 | 0.060 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | delay rise | 0.21890 | 0.21944 | 0.049 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | delay fall | 0.10154 | 0.10218 | 0.124 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | slew rise | 0.12000 | 0.11964 | 0.060 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | slew fall | 0.07151 | 0.07172 | 0.058 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | delay rise | 0.21890 | 0.21944 | 0.049 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | delay fall | 0.10154 | 0.10218 | 0.124 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | slew rise | 0.12000 | 0.11964 | 0.060 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | slew fall | 0.07151 | 0.07172 | 0.058 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.006894 | nldm | delay rise | 0.33002 | 0.33008 | 0.004 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.006894 | nldm | delay fall | 0.14438 | 0.14606 | 0.230 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.006894 | nldm | slew rise | 0.27956 | 0.27916 | 0.028 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.006894 | nldm | slew fall | 0.10454 | 0.10425 | 0.057 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.006894 | ccs | delay rise | 0.33002 | 0.33008 | 0.004 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.006894 | ccs | delay fall | 0.14438 | 0.14606 | 0.230 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.006894 | ccs | slew rise | 0.27956 | 0.27916 | 0.028 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.006894 | ccs | slew fall | 0.10454 | 0.10425 | 0.057 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.005895 | nldm | delay rise | 0.32485 | 0.32488 | 0.002 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.005895 | nldm | delay fall | 0.14784 | 0.14915 | 0.176 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.005895 | nldm | slew rise | 0.25415 | 0.25326 | 0.071 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.005895 | nldm | slew fall | 0.10663 | 0.10707 | 0.082 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.005895 | ccs | delay rise | 0.32485 | 0.32488 | 0.002 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.005895 | ccs | delay fall | 0.14784 | 0.14915 | 0.176 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.005895 | ccs | slew rise | 0.25415 | 0.25326 | 0.071 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.005895 | ccs | slew fall | 0.10663 | 0.10707 | 0.082 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.04885 | nldm | delay rise | 1.14488 | 1.14511 | 0.004 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.04885 | nldm | delay fall | 0.37658 | 0.37663 | 0.002 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.04885 | nldm | slew rise | 1.38207 | 1.38207 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.04885 | nldm | slew fall | 0.38928 | 0.38860 | 0.035 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.04885 | ccs | delay rise | 1.14488 | 1.14511 | 0.004 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.04885 | ccs | delay fall | 0.37658 | 0.37663 | 0.002 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.04885 | ccs | slew rise | 1.38207 | 1.38207 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2108 | 0.04885 | ccs | slew fall | 0.38928 | 0.38860 | 0.035 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.04177 | nldm | delay rise | 1.02204 | 1.02237 | 0.007 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.04177 | nldm | delay fall | 0.35189 | 0.35196 | 0.004 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.04177 | nldm | slew rise | 1.19591 | 1.19594 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.04177 | nldm | slew fall | 0.34038 | 0.33767 | 0.160 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.04177 | ccs | delay rise | 1.02204 | 1.02237 | 0.007 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.04177 | ccs | delay fall | 0.35189 | 0.35196 | 0.004 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.04177 | ccs | slew rise | 1.19591 | 1.19594 | 0.000 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 0.2491 | 0.04177 | ccs | slew fall | 0.34038 | 0.33767 | 0.160 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.44277 | 0.44465 | 0.084 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.14379 | 0.14518 | 0.192 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.22342 | 0.22402 | 0.053 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.17561 | 0.17638 | 0.088 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.44277 | 0.44465 | 0.084 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.14379 | 0.14518 | 0.192 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.22342 | 0.22402 | 0.053 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.17561 | 0.17638 | 0.088 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.47775 | 0.47964 | 0.079 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.14040 | 0.14190 | 0.212 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.24307 | 0.24376 | 0.056 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.19308 | 0.19384 | 0.078 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.47775 | 0.47964 | 0.079 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.14040 | 0.14190 | 0.212 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.24307 | 0.24376 | 0.056 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.19308 | 0.19384 | 0.078 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.63052 | 0.63578 | 0.165 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.25733 | 0.26154 | 0.322 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.37248 | 0.37365 | 0.062 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.25283 | 0.25545 | 0.205 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.63052 | 0.63578 | 0.165 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.25733 | 0.26154 | 0.322 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.37248 | 0.37365 | 0.062 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.25283 | 0.25545 | 0.205 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.65895 | 0.66319 | 0.128 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.25062 | 0.25388 | 0.257 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.37688 | 0.37781 | 0.049 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.26868 | 0.27060 | 0.142 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.65895 | 0.66319 | 0.128 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.25062 | 0.25388 | 0.257 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.37688 | 0.37781 | 0.049 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.26868 | 0.27060 | 0.142 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.48641 | 1.48674 | 0.004 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.66276 | 0.67237 | 0.286 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.39097 | 1.38489 | 0.088 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.53375 | 0.53698 | 0.120 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.48641 | 1.48674 | 0.004 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.66276 | 0.67237 | 0.286 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.39097 | 1.38489 | 0.088 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.53375 | 0.53698 | 0.120 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.42523 | 1.42655 | 0.018 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.64814 | 0.66262 | 0.437 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.22262 | 1.21283 | 0.161 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.53600 | 0.54265 | 0.245 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.42523 | 1.42655 | 0.018 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.64814 | 0.66262 | 0.437 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.22262 | 1.21283 | 0.161 |
| B1 to Y | negative_unate when !A1&!A2&B2&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.53600 | 0.54265 | 0.245 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.15965 | 0.15952 | 0.016 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04223 | 0.04224 | 0.003 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.14128 | 0.14128 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.03948 | 0.03949 | 0.008 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.15965 | 0.15952 | 0.016 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04223 | 0.04224 | 0.003 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.14128 | 0.14128 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.03948 | 0.03949 | 0.008 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.15818 | 0.15799 | 0.024 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.04341 | 0.04341 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.13827 | 0.13827 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.03870 | 0.03871 | 0.005 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.15818 | 0.15799 | 0.024 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.04341 | 0.04341 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.13827 | 0.13827 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.03870 | 0.03871 | 0.005 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.30893 | 0.30907 | 0.009 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.07823 | 0.07833 | 0.027 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.33914 | 0.33918 | 0.002 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.08463 | 0.08463 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.30893 | 0.30907 | 0.009 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.07823 | 0.07833 | 0.027 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.33914 | 0.33918 | 0.002 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.08463 | 0.08463 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.28678 | 0.28684 | 0.004 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.07445 | 0.07451 | 0.015 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.30749 | 0.30751 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.07739 | 0.07738 | 0.002 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.28678 | 0.28684 | 0.004 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.07445 | 0.07451 | 0.015 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.30749 | 0.30751 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.07739 | 0.07738 | 0.002 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.29080 | 1.29089 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.30661 | 0.30662 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.66537 | 1.66538 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.38856 | 0.38854 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.29080 | 1.29089 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.30661 | 0.30662 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.66537 | 1.66538 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.38856 | 0.38854 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 1.12730 | 1.12731 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.27001 | 0.27004 | 0.002 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.44158 | 1.44160 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.33722 | 0.33717 | 0.003 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 1.12730 | 1.12731 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.27001 | 0.27004 | 0.002 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.44158 | 1.44160 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.33722 | 0.33717 | 0.003 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | delay rise | 0.22997 | 0.23007 | 0.009 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | delay fall | 0.09711 | 0.09771 | 0.123 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | slew rise | 0.14393 | 0.14335 | 0.082 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | slew fall | 0.06565 | 0.06583 | 0.056 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | delay rise | 0.22997 | 0.23007 | 0.009 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | delay fall | 0.09711 | 0.09771 | 0.123 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | slew rise | 0.14393 | 0.14335 | 0.082 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | slew fall | 0.06565 | 0.06583 | 0.056 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | delay rise | 0.24186 | 0.24201 | 0.012 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | delay fall | 0.10213 | 0.10276 | 0.123 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | slew rise | 0.14380 | 0.14340 | 0.056 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | slew fall | 0.07107 | 0.07127 | 0.056 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | delay rise | 0.24186 | 0.24201 | 0.012 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | delay fall | 0.10213 | 0.10276 | 0.123 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | slew rise | 0.14380 | 0.14340 | 0.056 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | slew fall | 0.07107 | 0.07127 | 0.056 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.006894 | nldm | delay rise | 0.37913 | 0.37918 | 0.003 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.006894 | nldm | delay fall | 0.14485 | 0.14652 | 0.229 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.006894 | nldm | slew rise | 0.33932 | 0.33923 | 0.005 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.006894 | nldm | slew fall | 0.10423 | 0.10391 | 0.061 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.006894 | ccs | delay rise | 0.37913 | 0.37918 | 0.003 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.006894 | ccs | delay fall | 0.14485 | 0.14652 | 0.229 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.006894 | ccs | slew rise | 0.33932 | 0.33923 | 0.005 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.006894 | ccs | slew fall | 0.10423 | 0.10391 | 0.061 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.005895 | nldm | delay rise | 0.36952 | 0.36953 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.005895 | nldm | delay fall | 0.14834 | 0.14966 | 0.177 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.005895 | nldm | slew rise | 0.30795 | 0.30774 | 0.014 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.005895 | nldm | slew fall | 0.10625 | 0.10667 | 0.078 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.005895 | ccs | delay rise | 0.36952 | 0.36953 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.005895 | ccs | delay fall | 0.14834 | 0.14966 | 0.177 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.005895 | ccs | slew rise | 0.30795 | 0.30774 | 0.014 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.005895 | ccs | slew fall | 0.10625 | 0.10667 | 0.078 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.04885 | nldm | delay rise | 1.36720 | 1.36745 | 0.004 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.04885 | nldm | delay fall | 0.37701 | 0.37706 | 0.003 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.04885 | nldm | slew rise | 1.66538 | 1.66539 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.04885 | nldm | slew fall | 0.38926 | 0.38859 | 0.034 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.04885 | ccs | delay rise | 1.36720 | 1.36745 | 0.004 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.04885 | ccs | delay fall | 0.37701 | 0.37706 | 0.003 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.04885 | ccs | slew rise | 1.66538 | 1.66539 | 0.000 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2108 | 0.04885 | ccs | slew fall | 0.38926 | 0.38859 | 0.034 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.04177 | nldm | delay rise | 1.21487 | 1.21526 | 0.006 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.04177 | nldm | delay fall | 0.35232 | 0.35239 | 0.004 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.04177 | nldm | slew rise | 1.44158 | 1.44162 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.04177 | nldm | slew fall | 0.34031 | 0.33765 | 0.158 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.04177 | ccs | delay rise | 1.21487 | 1.21526 | 0.006 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.04177 | ccs | delay fall | 0.35232 | 0.35239 | 0.004 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.04177 | ccs | slew rise | 1.44158 | 1.44162 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 0.2491 | 0.04177 | ccs | slew fall | 0.34032 | 0.33765 | 0.158 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.47480 | 0.47681 | 0.084 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.14375 | 0.14517 | 0.195 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.24844 | 0.24900 | 0.045 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.17548 | 0.17625 | 0.087 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.47480 | 0.47681 | 0.084 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.14375 | 0.14517 | 0.195 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.24844 | 0.24900 | 0.045 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.17548 | 0.17625 | 0.087 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.51099 | 0.51302 | 0.079 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.14011 | 0.14163 | 0.215 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.26864 | 0.26926 | 0.046 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.19312 | 0.19387 | 0.078 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.51099 | 0.51302 | 0.079 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.14011 | 0.14163 | 0.215 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.26864 | 0.26926 | 0.046 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.19312 | 0.19387 | 0.078 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.68557 | 0.69091 | 0.155 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.25763 | 0.26188 | 0.324 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.42487 | 0.42546 | 0.028 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.25249 | 0.25507 | 0.202 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.68557 | 0.69091 | 0.155 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.25763 | 0.26188 | 0.324 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.42487 | 0.42546 | 0.028 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.25249 | 0.25507 | 0.202 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.71298 | 0.71736 | 0.122 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.25074 | 0.25403 | 0.259 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.42530 | 0.42591 | 0.029 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.26848 | 0.27039 | 0.141 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.71298 | 0.71736 | 0.122 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.25074 | 0.25403 | 0.259 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.42530 | 0.42591 | 0.029 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.26848 | 0.27039 | 0.141 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.70342 | 1.70353 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.66324 | 0.67285 | 0.286 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.67064 | 1.66551 | 0.062 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.53333 | 0.53655 | 0.120 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.70342 | 1.70353 | 0.001 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.66324 | 0.67285 | 0.286 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.67064 | 1.66551 | 0.062 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.53333 | 0.53655 | 0.120 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.61309 | 1.61344 | 0.004 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.64862 | 0.66312 | 0.437 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.45953 | 1.44975 | 0.135 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.53556 | 0.54220 | 0.245 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.61309 | 1.61344 | 0.004 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.64862 | 0.66312 | 0.437 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.45953 | 1.44975 | 0.135 |
| B1 to Y | negative_unate when !A1&A2&B2&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.53556 | 0.54220 | 0.245 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.19379 | 0.19371 | 0.009 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04262 | 0.04263 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.16764 | 0.16764 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.04802 | 0.04803 | 0.003 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.19379 | 0.19371 | 0.009 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04262 | 0.04263 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.16764 | 0.16764 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.04802 | 0.04803 | 0.003 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.19254 | 0.19240 | 0.014 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.04380 | 0.04380 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.16461 | 0.16461 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.04724 | 0.04726 | 0.008 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.19254 | 0.19240 | 0.014 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.04380 | 0.04380 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.16461 | 0.16461 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.04724 | 0.04726 | 0.008 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.34332 | 0.34347 | 0.009 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.07866 | 0.07877 | 0.027 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.36570 | 0.36574 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.09320 | 0.09320 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.34332 | 0.34347 | 0.009 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.07866 | 0.07877 | 0.027 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.36570 | 0.36574 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.09320 | 0.09320 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.32121 | 0.32128 | 0.004 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.07488 | 0.07494 | 0.015 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.33401 | 0.33403 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.08594 | 0.08594 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.32121 | 0.32128 | 0.004 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.07488 | 0.07494 | 0.015 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.33401 | 0.33403 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.08594 | 0.08594 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.32620 | 1.32632 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.30745 | 0.30747 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.69317 | 1.69321 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.39734 | 0.39739 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.32620 | 1.32632 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.30745 | 0.30747 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.69317 | 1.69321 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.39734 | 0.39739 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 1.16260 | 1.16264 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.27078 | 0.27082 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.46919 | 1.46925 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.34598 | 0.34601 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 1.16260 | 1.16264 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.27078 | 0.27082 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.46919 | 1.46925 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.34598 | 0.34601 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | delay rise | 0.26405 | 0.26408 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | delay fall | 0.09784 | 0.09845 | 0.123 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | slew rise | 0.16889 | 0.16812 | 0.092 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | nldm | slew fall | 0.07666 | 0.07683 | 0.044 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | delay rise | 0.26405 | 0.26408 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | delay fall | 0.09784 | 0.09845 | 0.123 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | slew rise | 0.16889 | 0.16812 | 0.092 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.0006577 | ccs | slew fall | 0.07666 | 0.07683 | 0.044 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | delay rise | 0.27600 | 0.27603 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | delay fall | 0.10296 | 0.10360 | 0.123 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | slew rise | 0.16753 | 0.16671 | 0.098 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | nldm | slew fall | 0.08310 | 0.08329 | 0.044 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | delay rise | 0.27600 | 0.27603 | 0.002 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | delay fall | 0.10296 | 0.10360 | 0.123 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | slew rise | 0.16753 | 0.16671 | 0.098 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.0005623 | ccs | slew fall | 0.08310 | 0.08329 | 0.044 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.006894 | nldm | delay rise | 0.41388 | 0.41397 | 0.004 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.006894 | nldm | delay fall | 0.14540 | 0.14706 | 0.226 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.006894 | nldm | slew rise | 0.36577 | 0.36576 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.006894 | nldm | slew fall | 0.11301 | 0.11244 | 0.101 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.006894 | ccs | delay rise | 0.41388 | 0.41397 | 0.004 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.006894 | ccs | delay fall | 0.14540 | 0.14706 | 0.226 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.006894 | ccs | slew rise | 0.36577 | 0.36576 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.006894 | ccs | slew fall | 0.11301 | 0.11244 | 0.101 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.005895 | nldm | delay rise | 0.40416 | 0.40418 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.005895 | nldm | delay fall | 0.14897 | 0.15028 | 0.175 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.005895 | nldm | slew rise | 0.33417 | 0.33412 | 0.003 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.005895 | nldm | slew fall | 0.11554 | 0.11580 | 0.044 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.005895 | ccs | delay rise | 0.40416 | 0.40418 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.005895 | ccs | delay fall | 0.14897 | 0.15028 | 0.175 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.005895 | ccs | slew rise | 0.33417 | 0.33412 | 0.003 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.005895 | ccs | slew fall | 0.11554 | 0.11580 | 0.044 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.04885 | nldm | delay rise | 1.40273 | 1.40300 | 0.004 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.04885 | nldm | delay fall | 0.37786 | 0.37792 | 0.003 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.04885 | nldm | slew rise | 1.69317 | 1.69321 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.04885 | nldm | slew fall | 0.39799 | 0.39735 | 0.032 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.04885 | ccs | delay rise | 1.40273 | 1.40300 | 0.004 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.04885 | ccs | delay fall | 0.37786 | 0.37792 | 0.003 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.04885 | ccs | slew rise | 1.69317 | 1.69321 | 0.000 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2108 | 0.04885 | ccs | slew fall | 0.39799 | 0.39735 | 0.032 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.04177 | nldm | delay rise | 1.25033 | 1.25074 | 0.007 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.04177 | nldm | delay fall | 0.35310 | 0.35318 | 0.005 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.04177 | nldm | slew rise | 1.46919 | 1.46925 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.04177 | nldm | slew fall | 0.34907 | 0.34638 | 0.155 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.04177 | ccs | delay rise | 1.25033 | 1.25074 | 0.007 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.04177 | ccs | delay fall | 0.35310 | 0.35318 | 0.005 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.04177 | ccs | slew rise | 1.46919 | 1.46925 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 0.2491 | 0.04177 | ccs | slew fall | 0.34907 | 0.34638 | 0.155 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.53241 | 0.53457 | 0.081 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.14640 | 0.14782 | 0.192 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.26669 | 0.26709 | 0.030 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.20381 | 0.20466 | 0.083 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.53241 | 0.53457 | 0.081 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.14640 | 0.14782 | 0.192 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.26669 | 0.26709 | 0.030 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.20381 | 0.20466 | 0.083 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.57453 | 0.57680 | 0.079 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.14321 | 0.14475 | 0.212 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.28702 | 0.28756 | 0.037 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.22475 | 0.22563 | 0.078 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.57453 | 0.57680 | 0.079 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.14321 | 0.14475 | 0.212 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.28702 | 0.28756 | 0.037 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.22475 | 0.22563 | 0.078 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.72826 | 0.73293 | 0.127 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.25961 | 0.26384 | 0.321 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.44273 | 0.44257 | 0.007 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.27160 | 0.27385 | 0.164 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.72826 | 0.73293 | 0.127 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.25961 | 0.26384 | 0.321 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.44273 | 0.44257 | 0.007 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.27160 | 0.27385 | 0.164 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.75976 | 0.76369 | 0.103 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.25310 | 0.25637 | 0.256 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.44228 | 0.44281 | 0.024 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.29030 | 0.29206 | 0.121 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.75976 | 0.76369 | 0.103 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.25310 | 0.25637 | 0.256 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.44228 | 0.44281 | 0.024 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.29030 | 0.29206 | 0.121 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.73896 | 1.73907 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.66461 | 0.67419 | 0.284 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.69767 | 1.69328 | 0.052 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.54292 | 0.54583 | 0.106 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.73896 | 1.73907 | 0.001 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.66461 | 0.67419 | 0.284 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.69767 | 1.69328 | 0.052 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.54292 | 0.54583 | 0.106 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.64857 | 1.64890 | 0.004 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.65023 | 0.66471 | 0.436 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.48507 | 1.47598 | 0.123 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.54651 | 0.55264 | 0.222 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.64857 | 1.64890 | 0.004 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.65023 | 0.66471 | 0.436 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.48507 | 1.47598 | 0.123 |
| B1 to Y | negative_unate when A1&!A2&B2&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.54651 | 0.55264 | 0.222 |
| B2 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | delay rise | 0.22057 | 0.22047 | 0.009 |
| B2 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | delay fall | 0.04708 | 0.04717 | 0.035 |
| B2 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | slew rise | 0.19166 | 0.19167 | 0.000 |
| B2 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | slew fall | 0.04808 | 0.04808 | 0.000 |
| B2 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | delay rise | 0.22057 | 0.22047 | 0.009 |
| B2 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | delay fall | 0.04708 | 0.04717 | 0.035 |
| B2 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | slew rise | 0.19166 | 0.19167 | 0.000 |
| B2 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | slew fall | 0.04808 | 0.04808 | 0.000 |
| B2 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | delay rise | 0.21979 | 0.21967 | 0.011 |
| B2 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | delay fall | 0.04825 | 0.04834 | 0.038 |
| B2 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | slew rise | 0.18862 | 0.18862 | 0.000 |
| B2 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | slew fall | 0.04736 | 0.04736 | 0.000 |
| B2 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | delay rise | 0.21979 | 0.21967 | 0.011 |
| B2 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | delay fall | 0.04825 | 0.04834 | 0.038 |
| B2 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | slew rise | 0.18862 | 0.18862 | 0.000 |
| B2 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | slew fall | 0.04736 | 0.04736 | 0.000 |
| B2 to Y | negative_unate | 0.01285 | 0.006894 | nldm | delay rise | 0.36846 | 0.36851 | 0.003 |
| B2 to Y | negative_unate | 0.01285 | 0.006894 | nldm | delay fall | 0.08309 | 0.08325 | 0.038 |
| B2 to Y | negative_unate | 0.01285 | 0.006894 | nldm | slew rise | 0.38963 | 0.38968 | 0.003 |
| B2 to Y | negative_unate | 0.01285 | 0.006894 | nldm | slew fall | 0.09322 | 0.09322 | 0.000 |
| B2 to Y | negative_unate | 0.01285 | 0.006894 | ccs | delay rise | 0.36846 | 0.36851 | 0.003 |
| B2 to Y | negative_unate | 0.01285 | 0.006894 | ccs | delay fall | 0.08309 | 0.08325 | 0.038 |
| B2 to Y | negative_unate | 0.01285 | 0.006894 | ccs | slew rise | 0.38963 | 0.38968 | 0.003 |
| B2 to Y | negative_unate | 0.01285 | 0.006894 | ccs | slew fall | 0.09322 | 0.09322 | 0.000 |
| B2 to Y | negative_unate | 0.01794 | 0.005895 | nldm | delay rise | 0.34671 | 0.34670 | 0.001 |
| B2 to Y | negative_unate | 0.01794 | 0.005895 | nldm | delay fall | 0.07930 | 0.07946 | 0.040 |
| B2 to Y | negative_unate | 0.01794 | 0.005895 | nldm | slew rise | 0.35800 | 0.35802 | 0.001 |
| B2 to Y | negative_unate | 0.01794 | 0.005895 | nldm | slew fall | 0.08597 | 0.08597 | 0.000 |
| B2 to Y | negative_unate | 0.01794 | 0.005895 | ccs | delay rise | 0.34671 | 0.34670 | 0.001 |
| B2 to Y | negative_unate | 0.01794 | 0.005895 | ccs | delay fall | 0.07930 | 0.07946 | 0.040 |
| B2 to Y | negative_unate | 0.01794 | 0.005895 | ccs | slew rise | 0.35800 | 0.35802 | 0.001 |
| B2 to Y | negative_unate | 0.01794 | 0.005895 | ccs | slew fall | 0.08597 | 0.08597 | 0.000 |
| B2 to Y | negative_unate | 0.01285 | 0.04885 | nldm | delay rise | 1.34807 | 1.34663 | 0.021 |
| B2 to Y | negative_unate | 0.01285 | 0.04885 | nldm | delay fall | 0.31180 | 0.31184 | 0.002 |
| B2 to Y | negative_unate | 0.01285 | 0.04885 | nldm | slew rise | 1.71388 | 1.71392 | 0.001 |
| B2 to Y | negative_unate | 0.01285 | 0.04885 | nldm | slew fall | 0.39735 | 0.39735 | 0.000 |
| B2 to Y | negative_unate | 0.01285 | 0.04885 | ccs | delay rise | 1.34807 | 1.34663 | 0.021 |
| B2 to Y | negative_unate | 0.01285 | 0.04885 | ccs | delay fall | 0.31180 | 0.31184 | 0.002 |
| B2 to Y | negative_unate | 0.01285 | 0.04885 | ccs | slew rise | 1.71388 | 1.71392 | 0.001 |
| B2 to Y | negative_unate | 0.01285 | 0.04885 | ccs | slew fall | 0.39735 | 0.39735 | 0.000 |
| B2 to Y | negative_unate | 0.01794 | 0.04177 | nldm | delay rise | 1.18476 | 1.18458 | 0.003 |
| B2 to Y | negative_unate | 0.01794 | 0.04177 | nldm | delay fall | 0.27517 | 0.27505 | 0.009 |
| B2 to Y | negative_unate | 0.01794 | 0.04177 | nldm | slew rise | 1.49049 | 1.49059 | 0.001 |
| B2 to Y | negative_unate | 0.01794 | 0.04177 | nldm | slew fall | 0.34601 | 0.34595 | 0.003 |
| B2 to Y | negative_unate | 0.01794 | 0.04177 | ccs | delay rise | 1.18476 | 1.18458 | 0.003 |
| B2 to Y | negative_unate | 0.01794 | 0.04177 | ccs | delay fall | 0.27517 | 0.27505 | 0.009 |
| B2 to Y | negative_unate | 0.01794 | 0.04177 | ccs | slew rise | 1.49049 | 1.49059 | 0.001 |
| B2 to Y | negative_unate | 0.01794 | 0.04177 | ccs | slew fall | 0.34601 | 0.34595 | 0.003 |
| B2 to Y | negative_unate | 0.32 | 0.0006577 | nldm | delay rise | 0.33620 | 0.33629 | 0.005 |
| B2 to Y | negative_unate | 0.32 | 0.0006577 | nldm | delay fall | 0.11199 | 0.11269 | 0.125 |
| B2 to Y | negative_unate | 0.32 | 0.0006577 | nldm | slew rise | 0.19639 | 0.19592 | 0.048 |
| B2 to Y | negative_unate | 0.32 | 0.0006577 | nldm | slew fall | 0.08100 | 0.08100 | 0.000 |
| B2 to Y | negative_unate | 0.32 | 0.0006577 | ccs | delay rise | 0.33620 | 0.33629 | 0.005 |
| B2 to Y | negative_unate | 0.32 | 0.0006577 | ccs | delay fall | 0.11199 | 0.11269 | 0.125 |
| B2 to Y | negative_unate | 0.32 | 0.0006577 | ccs | slew rise | 0.19639 | 0.19592 | 0.048 |
| B2 to Y | negative_unate | 0.32 | 0.0006577 | ccs | slew fall | 0.08100 | 0.08100 | 0.000 |
| B2 to Y | negative_unate | 0.3782 | 0.0005623 | nldm | delay rise | 0.35554 | 0.35567 | 0.007 |
| B2 to Y | negative_unate | 0.3782 | 0.0005623 | nldm | delay fall | 0.11750 | 0.11825 | 0.126 |
| B2 to Y | negative_unate | 0.3782 | 0.0005623 | nldm | slew rise | 0.19772 | 0.19716 | 0.057 |
| B2 to Y | negative_unate | 0.3782 | 0.0005623 | nldm | slew fall | 0.08800 | 0.08800 | 0.000 |
| B2 to Y | negative_unate | 0.3782 | 0.0005623 | ccs | delay rise | 0.35554 | 0.35567 | 0.007 |
| B2 to Y | negative_unate | 0.3782 | 0.0005623 | ccs | delay fall | 0.11750 | 0.11825 | 0.126 |
| B2 to Y | negative_unate | 0.3782 | 0.0005623 | ccs | slew rise | 0.19772 | 0.19716 | 0.057 |
| B2 to Y | negative_unate | 0.3782 | 0.0005623 | ccs | slew fall | 0.08800 | 0.08800 | 0.000 |
| B2 to Y | negative_unate | 0.32 | 0.006894 | nldm | delay rise | 0.48470 | 0.48481 | 0.004 |
| B2 to Y | negative_unate | 0.32 | 0.006894 | nldm | delay fall | 0.16359 | 0.16511 | 0.184 |
| B2 to Y | negative_unate | 0.32 | 0.006894 | nldm | slew rise | 0.39050 | 0.38982 | 0.034 |
| B2 to Y | negative_unate | 0.32 | 0.006894 | nldm | slew fall | 0.12039 | 0.12039 | 0.000 |
| B2 to Y | negative_unate | 0.32 | 0.006894 | ccs | delay rise | 0.48470 | 0.48481 | 0.004 |
| B2 to Y | negative_unate | 0.32 | 0.006894 | ccs | delay fall | 0.16359 | 0.16511 | 0.184 |
| B2 to Y | negative_unate | 0.32 | 0.006894 | ccs | slew rise | 0.39050 | 0.38982 | 0.034 |
| B2 to Y | negative_unate | 0.32 | 0.006894 | ccs | slew fall | 0.12039 | 0.12039 | 0.000 |
| B2 to Y | negative_unate | 0.3782 | 0.005895 | nldm | delay rise | 0.48286 | 0.48292 | 0.003 |
| B2 to Y | negative_unate | 0.3782 | 0.005895 | nldm | delay fall | 0.16699 | 0.16828 | 0.154 |
| B2 to Y | negative_unate | 0.3782 | 0.005895 | nldm | slew rise | 0.36046 | 0.35916 | 0.073 |
| B2 to Y | negative_unate | 0.3782 | 0.005895 | nldm | slew fall | 0.12277 | 0.12277 | 0.000 |
| B2 to Y | negative_unate | 0.3782 | 0.005895 | ccs | delay rise | 0.48286 | 0.48292 | 0.003 |
| B2 to Y | negative_unate | 0.3782 | 0.005895 | ccs | delay fall | 0.16699 | 0.16828 | 0.154 |
| B2 to Y | negative_unate | 0.3782 | 0.005895 | ccs | slew rise | 0.36046 | 0.35916 | 0.073 |
| B2 to Y | negative_unate | 0.3782 | 0.005895 | ccs | slew fall | 0.12277 | 0.12277 | 0.000 |
| B2 to Y | negative_unate | 0.32 | 0.04885 | nldm | delay rise | 1.46758 | 1.46773 | 0.002 |
| B2 to Y | negative_unate | 0.32 | 0.04885 | nldm | delay fall | 0.40549 | 0.40577 | 0.014 |
| B2 to Y | negative_unate | 0.32 | 0.04885 | nldm | slew rise | 1.71389 | 1.71389 | 0.000 |
| B2 to Y | negative_unate | 0.32 | 0.04885 | nldm | slew fall | 0.40072 | 0.39913 | 0.080 |
| B2 to Y | negative_unate | 0.32 | 0.04885 | ccs | delay rise | 1.46758 | 1.46773 | 0.002 |
| B2 to Y | negative_unate | 0.32 | 0.04885 | ccs | delay fall | 0.40549 | 0.40577 | 0.014 |
| B2 to Y | negative_unate | 0.32 | 0.04885 | ccs | slew rise | 1.71389 | 1.71389 | 0.000 |
| B2 to Y | negative_unate | 0.32 | 0.04885 | ccs | slew fall | 0.40072 | 0.39913 | 0.080 |
| B2 to Y | negative_unate | 0.3782 | 0.04177 | nldm | delay rise | 1.32375 | 1.32398 | 0.003 |
| B2 to Y | negative_unate | 0.3782 | 0.04177 | nldm | delay fall | 0.38372 | 0.38453 | 0.042 |
| B2 to Y | negative_unate | 0.3782 | 0.04177 | nldm | slew rise | 1.49050 | 1.49060 | 0.001 |
| B2 to Y | negative_unate | 0.3782 | 0.04177 | nldm | slew fall | 0.35523 | 0.35260 | 0.149 |
| B2 to Y | negative_unate | 0.3782 | 0.04177 | ccs | delay rise | 1.32375 | 1.32398 | 0.003 |
| B2 to Y | negative_unate | 0.3782 | 0.04177 | ccs | delay fall | 0.38372 | 0.38453 | 0.042 |
| B2 to Y | negative_unate | 0.3782 | 0.04177 | ccs | slew rise | 1.49050 | 1.49060 | 0.001 |
| B2 to Y | negative_unate | 0.3782 | 0.04177 | ccs | slew fall | 0.35523 | 0.35260 | 0.149 |
| B2 to Y | negative_unate | 1.12 | 0.0006577 | nldm | delay rise | 0.58126 | 0.58352 | 0.078 |
| B2 to Y | negative_unate | 1.12 | 0.0006577 | nldm | delay fall | 0.15205 | 0.15352 | 0.192 |
| B2 to Y | negative_unate | 1.12 | 0.0006577 | nldm | slew rise | 0.28367 | 0.28395 | 0.019 |
| B2 to Y | negative_unate | 1.12 | 0.0006577 | nldm | slew fall | 0.17158 | 0.17158 | 0.000 |
| B2 to Y | negative_unate | 1.12 | 0.0006577 | ccs | delay rise | 0.58126 | 0.58352 | 0.078 |
| B2 to Y | negative_unate | 1.12 | 0.0006577 | ccs | delay fall | 0.15205 | 0.15352 | 0.192 |
| B2 to Y | negative_unate | 1.12 | 0.0006577 | ccs | slew rise | 0.28367 | 0.28395 | 0.019 |
| B2 to Y | negative_unate | 1.12 | 0.0006577 | ccs | slew fall | 0.17158 | 0.17158 | 0.000 |
| B2 to Y | negative_unate | 1.323 | 0.0005623 | nldm | delay rise | 0.62808 | 0.63051 | 0.077 |
| B2 to Y | negative_unate | 1.323 | 0.0005623 | nldm | delay fall | 0.15080 | 0.15236 | 0.205 |
| B2 to Y | negative_unate | 1.323 | 0.0005623 | nldm | slew rise | 0.30417 | 0.30461 | 0.029 |
| B2 to Y | negative_unate | 1.323 | 0.0005623 | nldm | slew fall | 0.19019 | 0.19019 | 0.000 |
| B2 to Y | negative_unate | 1.323 | 0.0005623 | ccs | delay rise | 0.62808 | 0.63051 | 0.077 |
| B2 to Y | negative_unate | 1.323 | 0.0005623 | ccs | delay fall | 0.15080 | 0.15236 | 0.205 |
| B2 to Y | negative_unate | 1.323 | 0.0005623 | ccs | slew rise | 0.30417 | 0.30461 | 0.029 |
| B2 to Y | negative_unate | 1.323 | 0.0005623 | ccs | slew fall | 0.19019 | 0.19019 | 0.000 |
| B2 to Y | negative_unate | 1.12 | 0.006894 | nldm | delay rise | 0.76617 | 0.77044 | 0.111 |
| B2 to Y | negative_unate | 1.12 | 0.006894 | nldm | delay fall | 0.25207 | 0.25601 | 0.307 |
| B2 to Y | negative_unate | 1.12 | 0.006894 | nldm | slew rise | 0.45886 | 0.45793 | 0.041 |
| B2 to Y | negative_unate | 1.12 | 0.006894 | nldm | slew fall | 0.22671 | 0.22671 | 0.000 |
| B2 to Y | negative_unate | 1.12 | 0.006894 | ccs | delay rise | 0.76617 | 0.77044 | 0.111 |
| B2 to Y | negative_unate | 1.12 | 0.006894 | ccs | delay fall | 0.25207 | 0.25601 | 0.307 |
| B2 to Y | negative_unate | 1.12 | 0.006894 | ccs | slew rise | 0.45886 | 0.45793 | 0.041 |
| B2 to Y | negative_unate | 1.12 | 0.006894 | ccs | slew fall | 0.22671 | 0.22671 | 0.000 |
| B2 to Y | negative_unate | 1.323 | 0.005895 | nldm | delay rise | 0.80122 | 0.80488 | 0.091 |
| B2 to Y | negative_unate | 1.323 | 0.005895 | nldm | delay fall | 0.24870 | 0.25181 | 0.246 |
| B2 to Y | negative_unate | 1.323 | 0.005895 | nldm | slew rise | 0.45785 | 0.45837 | 0.022 |
| B2 to Y | negative_unate | 1.323 | 0.005895 | nldm | slew fall | 0.24235 | 0.24235 | 0.000 |
| B2 to Y | negative_unate | 1.323 | 0.005895 | ccs | delay rise | 0.80122 | 0.80488 | 0.091 |
| B2 to Y | negative_unate | 1.323 | 0.005895 | ccs | delay fall | 0.24870 | 0.25181 | 0.246 |
| B2 to Y | negative_unate | 1.323 | 0.005895 | ccs | slew rise | 0.45785 | 0.45837 | 0.022 |
| B2 to Y | negative_unate | 1.323 | 0.005895 | ccs | slew fall | 0.24235 | 0.24235 | 0.000 |
| B2 to Y | negative_unate | 1.12 | 0.04885 | nldm | delay rise | 1.76729 | 1.76744 | 0.002 |
| B2 to Y | negative_unate | 1.12 | 0.04885 | nldm | delay fall | 0.61256 | 0.61915 | 0.213 |
| B2 to Y | negative_unate | 1.12 | 0.04885 | nldm | slew rise | 1.71781 | 1.71398 | 0.045 |
| B2 to Y | negative_unate | 1.12 | 0.04885 | nldm | slew fall | 0.49234 | 0.49234 | 0.000 |
| B2 to Y | negative_unate | 1.12 | 0.04885 | ccs | delay rise | 1.76729 | 1.76744 | 0.002 |
| B2 to Y | negative_unate | 1.12 | 0.04885 | ccs | delay fall | 0.61256 | 0.61915 | 0.213 |
| B2 to Y | negative_unate | 1.12 | 0.04885 | ccs | slew rise | 1.71781 | 1.71398 | 0.045 |
| B2 to Y | negative_unate | 1.12 | 0.04885 | ccs | slew fall | 0.49234 | 0.49234 | 0.000 |
| B2 to Y | negative_unate | 1.323 | 0.04177 | nldm | delay rise | 1.67795 | 1.67833 | 0.004 |
| B2 to Y | negative_unate | 1.323 | 0.04177 | nldm | delay fall | 0.59981 | 0.61089 | 0.363 |
| B2 to Y | negative_unate | 1.323 | 0.04177 | nldm | slew rise | 1.50480 | 1.49627 | 0.114 |
| B2 to Y | negative_unate | 1.323 | 0.04177 | nldm | slew fall | 0.48118 | 0.48118 | 0.000 |
| B2 to Y | negative_unate | 1.323 | 0.04177 | ccs | delay rise | 1.67795 | 1.67833 | 0.004 |
| B2 to Y | negative_unate | 1.323 | 0.04177 | ccs | delay fall | 0.59981 | 0.61089 | 0.363 |
| B2 to Y | negative_unate | 1.323 | 0.04177 | ccs | slew rise | 1.50480 | 1.49627 | 0.114 |
| B2 to Y | negative_unate | 1.323 | 0.04177 | ccs | slew fall | 0.48118 | 0.48118 | 0.000 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.15502 | 0.15494 | 0.011 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04655 | 0.04663 | 0.034 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.13467 | 0.13467 | 0.000 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.03960 | 0.03960 | 0.003 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.15502 | 0.15494 | 0.011 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04655 | 0.04663 | 0.034 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.13467 | 0.13467 | 0.000 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.03960 | 0.03960 | 0.003 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.15482 | 0.15471 | 0.014 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.04768 | 0.04776 | 0.036 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.13216 | 0.13216 | 0.000 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.03887 | 0.03887 | 0.000 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.15482 | 0.15471 | 0.014 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.04768 | 0.04776 | 0.036 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.13216 | 0.13216 | 0.000 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.03887 | 0.03887 | 0.000 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.27655 | 0.27659 | 0.002 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.08254 | 0.08269 | 0.037 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.29857 | 0.29859 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.08468 | 0.08468 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.27655 | 0.27659 | 0.002 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.08254 | 0.08269 | 0.037 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.29857 | 0.29859 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.08468 | 0.08468 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.25916 | 0.25915 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.07872 | 0.07887 | 0.039 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.27233 | 0.27235 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.07745 | 0.07746 | 0.002 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.25916 | 0.25915 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.07872 | 0.07887 | 0.039 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.27233 | 0.27235 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.07745 | 0.07746 | 0.002 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.08282 | 1.08151 | 0.024 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.31085 | 0.31084 | 0.000 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.39787 | 1.39791 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.38858 | 0.38853 | 0.002 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.08282 | 1.08151 | 0.024 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.31085 | 0.31084 | 0.000 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.39787 | 1.39791 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.38858 | 0.38853 | 0.002 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 0.94887 | 0.94868 | 0.004 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.27424 | 0.27413 | 0.008 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.21237 | 1.21242 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.33722 | 0.33721 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 0.94887 | 0.94868 | 0.004 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.27424 | 0.27413 | 0.008 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.21237 | 1.21242 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.33722 | 0.33721 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.0006577 | nldm | delay rise | 0.27290 | 0.27393 | 0.075 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.0006577 | nldm | delay fall | 0.11074 | 0.11144 | 0.127 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.0006577 | nldm | slew rise | 0.14547 | 0.14485 | 0.085 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.0006577 | nldm | slew fall | 0.07018 | 0.07034 | 0.047 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.0006577 | ccs | delay rise | 0.27290 | 0.27393 | 0.075 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.0006577 | ccs | delay fall | 0.11074 | 0.11144 | 0.127 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.0006577 | ccs | slew rise | 0.14547 | 0.14485 | 0.085 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.0006577 | ccs | slew fall | 0.07018 | 0.07034 | 0.047 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | delay rise | 0.29094 | 0.29184 | 0.062 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | delay fall | 0.11615 | 0.11690 | 0.127 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | slew rise | 0.14928 | 0.14858 | 0.093 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | slew fall | 0.07629 | 0.07648 | 0.051 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | delay rise | 0.29094 | 0.29184 | 0.062 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | delay fall | 0.11615 | 0.11690 | 0.127 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | slew rise | 0.14928 | 0.14858 | 0.093 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | slew fall | 0.07629 | 0.07648 | 0.051 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.006894 | nldm | delay rise | 0.39626 | 0.39637 | 0.005 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.006894 | nldm | delay fall | 0.16251 | 0.16404 | 0.187 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.006894 | nldm | slew rise | 0.30117 | 0.29994 | 0.083 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.006894 | nldm | slew fall | 0.11138 | 0.11160 | 0.040 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.006894 | ccs | delay rise | 0.39626 | 0.39637 | 0.005 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.006894 | ccs | delay fall | 0.16251 | 0.16404 | 0.187 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.006894 | ccs | slew rise | 0.30117 | 0.29994 | 0.083 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.006894 | ccs | slew fall | 0.11138 | 0.11160 | 0.040 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.005895 | nldm | delay rise | 0.39891 | 0.39900 | 0.004 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.005895 | nldm | delay fall | 0.16584 | 0.16713 | 0.155 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.005895 | nldm | slew rise | 0.27863 | 0.27772 | 0.065 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.005895 | nldm | slew fall | 0.11324 | 0.11344 | 0.035 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.005895 | ccs | delay rise | 0.39891 | 0.39900 | 0.004 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.005895 | ccs | delay fall | 0.16584 | 0.16713 | 0.155 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.005895 | ccs | slew rise | 0.27863 | 0.27772 | 0.065 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.005895 | ccs | slew fall | 0.11324 | 0.11344 | 0.035 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.04885 | nldm | delay rise | 1.20547 | 1.20559 | 0.002 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.04885 | nldm | delay fall | 0.40420 | 0.40447 | 0.013 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.04885 | nldm | slew rise | 1.39787 | 1.39792 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.04885 | nldm | slew fall | 0.39197 | 0.39041 | 0.080 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.04885 | ccs | delay rise | 1.20547 | 1.20559 | 0.002 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.04885 | ccs | delay fall | 0.40420 | 0.40447 | 0.013 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.04885 | ccs | slew rise | 1.39787 | 1.39792 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.32 | 0.04885 | ccs | slew fall | 0.39197 | 0.39041 | 0.080 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.04177 | nldm | delay rise | 1.09123 | 1.09141 | 0.003 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.04177 | nldm | delay fall | 0.38248 | 0.38329 | 0.043 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.04177 | nldm | slew rise | 1.21238 | 1.21241 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.04177 | nldm | slew fall | 0.34659 | 0.34391 | 0.156 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.04177 | ccs | delay rise | 1.09123 | 1.09141 | 0.003 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.04177 | ccs | delay fall | 0.38248 | 0.38329 | 0.043 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.04177 | ccs | slew rise | 1.21238 | 1.21241 | 0.001 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 0.3782 | 0.04177 | ccs | slew fall | 0.34659 | 0.34391 | 0.156 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.49198 | 0.49401 | 0.082 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.14985 | 0.15130 | 0.192 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.23681 | 0.23736 | 0.046 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.15030 | 0.15089 | 0.078 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.49198 | 0.49401 | 0.082 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.14985 | 0.15130 | 0.192 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.23681 | 0.23736 | 0.046 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.15030 | 0.15089 | 0.078 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.53226 | 0.53438 | 0.079 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.14840 | 0.14994 | 0.206 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.25668 | 0.25725 | 0.045 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.16637 | 0.16700 | 0.075 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.53226 | 0.53438 | 0.079 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.14840 | 0.14994 | 0.206 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.25668 | 0.25725 | 0.045 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.16637 | 0.16700 | 0.075 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.66544 | 0.67013 | 0.140 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.25022 | 0.25416 | 0.310 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.38496 | 0.38574 | 0.041 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.21175 | 0.21347 | 0.161 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.66544 | 0.67013 | 0.140 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.25022 | 0.25416 | 0.310 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.38496 | 0.38574 | 0.041 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.21175 | 0.21347 | 0.161 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.69781 | 0.70172 | 0.111 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.24667 | 0.24978 | 0.249 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.38898 | 0.38975 | 0.039 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.22533 | 0.22666 | 0.117 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.69781 | 0.70172 | 0.111 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.24667 | 0.24978 | 0.249 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.38898 | 0.38975 | 0.039 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.22533 | 0.22666 | 0.117 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.50924 | 1.50955 | 0.004 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.61096 | 0.61754 | 0.213 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.40599 | 1.40018 | 0.083 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.48338 | 0.48407 | 0.028 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.50924 | 1.50955 | 0.004 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.61096 | 0.61754 | 0.213 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.40599 | 1.40018 | 0.083 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.48338 | 0.48407 | 0.028 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.44940 | 1.45040 | 0.014 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.59807 | 0.60916 | 0.364 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.23712 | 1.22777 | 0.152 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.47146 | 0.47364 | 0.092 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.44940 | 1.45040 | 0.014 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.59807 | 0.60916 | 0.364 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.23712 | 1.22777 | 0.152 |
| B2 to Y | negative_unate when !A1&!A2&B1&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.47146 | 0.47364 | 0.092 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.18692 | 0.18682 | 0.011 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04666 | 0.04674 | 0.036 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.16549 | 0.16550 | 0.000 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.03958 | 0.03959 | 0.005 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.18692 | 0.18682 | 0.011 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04666 | 0.04674 | 0.036 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.16549 | 0.16550 | 0.000 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.03958 | 0.03959 | 0.005 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.18606 | 0.18593 | 0.014 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.04783 | 0.04792 | 0.038 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.16247 | 0.16247 | 0.000 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.03885 | 0.03885 | 0.000 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.18606 | 0.18593 | 0.014 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.04783 | 0.04792 | 0.038 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.16247 | 0.16247 | 0.000 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.03885 | 0.03885 | 0.000 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.33429 | 0.33432 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.08265 | 0.08281 | 0.038 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.36310 | 0.36315 | 0.003 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.08468 | 0.08468 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.33429 | 0.33432 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.08265 | 0.08281 | 0.038 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.36310 | 0.36315 | 0.003 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.08468 | 0.08468 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.31256 | 0.31254 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.07887 | 0.07903 | 0.040 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.33151 | 0.33154 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.07745 | 0.07746 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.31256 | 0.31254 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.07887 | 0.07903 | 0.040 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.33151 | 0.33154 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.07745 | 0.07746 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.31278 | 1.31133 | 0.022 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.31096 | 0.31099 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.68612 | 1.68615 | 0.000 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.38858 | 0.38853 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.31278 | 1.31133 | 0.022 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.31096 | 0.31099 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.68612 | 1.68615 | 0.000 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.38858 | 0.38853 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 1.14959 | 1.14938 | 0.004 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.27439 | 0.27429 | 0.008 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.46290 | 1.46297 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.33722 | 0.33721 | 0.000 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 1.14959 | 1.14938 | 0.004 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.27439 | 0.27429 | 0.008 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.46290 | 1.46297 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.33722 | 0.33721 | 0.000 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.0006577 | nldm | delay rise | 0.30183 | 0.30238 | 0.036 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.0006577 | nldm | delay fall | 0.11124 | 0.11194 | 0.126 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.0006577 | nldm | slew rise | 0.17341 | 0.17287 | 0.063 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.0006577 | nldm | slew fall | 0.06984 | 0.07000 | 0.047 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.0006577 | ccs | delay rise | 0.30183 | 0.30238 | 0.036 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.0006577 | ccs | delay fall | 0.11124 | 0.11194 | 0.126 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.0006577 | ccs | slew rise | 0.17341 | 0.17287 | 0.063 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.0006577 | ccs | slew fall | 0.06984 | 0.07000 | 0.047 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | delay rise | 0.32024 | 0.32132 | 0.067 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | delay fall | 0.11665 | 0.11739 | 0.126 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | slew rise | 0.17582 | 0.17517 | 0.074 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | slew fall | 0.07594 | 0.07612 | 0.049 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | delay rise | 0.32024 | 0.32132 | 0.067 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | delay fall | 0.11665 | 0.11739 | 0.126 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | slew rise | 0.17582 | 0.17517 | 0.074 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | slew fall | 0.07594 | 0.07612 | 0.049 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.006894 | nldm | delay rise | 0.45031 | 0.45040 | 0.004 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.006894 | nldm | delay fall | 0.16299 | 0.16452 | 0.186 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.006894 | nldm | slew rise | 0.36454 | 0.36349 | 0.058 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.006894 | nldm | slew fall | 0.11108 | 0.11129 | 0.036 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.006894 | ccs | delay rise | 0.45031 | 0.45040 | 0.004 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.006894 | ccs | delay fall | 0.16299 | 0.16452 | 0.186 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.006894 | ccs | slew rise | 0.36454 | 0.36349 | 0.058 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.006894 | ccs | slew fall | 0.11108 | 0.11129 | 0.036 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.005895 | nldm | delay rise | 0.44853 | 0.44859 | 0.003 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.005895 | nldm | delay fall | 0.16633 | 0.16763 | 0.155 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.005895 | nldm | slew rise | 0.33545 | 0.33433 | 0.067 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.005895 | nldm | slew fall | 0.11290 | 0.11308 | 0.031 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.005895 | ccs | delay rise | 0.44853 | 0.44859 | 0.003 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.005895 | ccs | delay fall | 0.16633 | 0.16763 | 0.155 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.005895 | ccs | slew rise | 0.33545 | 0.33433 | 0.067 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.005895 | ccs | slew fall | 0.11290 | 0.11308 | 0.031 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.04885 | nldm | delay rise | 1.43222 | 1.43235 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.04885 | nldm | delay fall | 0.40465 | 0.40491 | 0.013 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.04885 | nldm | slew rise | 1.68612 | 1.68617 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.04885 | nldm | slew fall | 0.39193 | 0.39038 | 0.080 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.04885 | ccs | delay rise | 1.43222 | 1.43235 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.04885 | ccs | delay fall | 0.40465 | 0.40491 | 0.013 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.04885 | ccs | slew rise | 1.68612 | 1.68617 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.32 | 0.04885 | ccs | slew fall | 0.39193 | 0.39038 | 0.080 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.04177 | nldm | delay rise | 1.28849 | 1.28869 | 0.003 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.04177 | nldm | delay fall | 0.38293 | 0.38374 | 0.042 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.04177 | nldm | slew rise | 1.46291 | 1.46298 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.04177 | nldm | slew fall | 0.34650 | 0.34383 | 0.155 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.04177 | ccs | delay rise | 1.28849 | 1.28869 | 0.003 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.04177 | ccs | delay fall | 0.38293 | 0.38374 | 0.042 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.04177 | ccs | slew rise | 1.46291 | 1.46298 | 0.001 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 0.3782 | 0.04177 | ccs | slew fall | 0.34650 | 0.34383 | 0.155 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.52967 | 0.53185 | 0.082 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.15009 | 0.15155 | 0.193 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.26498 | 0.26545 | 0.035 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.15001 | 0.15059 | 0.077 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.52967 | 0.53185 | 0.082 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.15009 | 0.15155 | 0.193 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.26498 | 0.26545 | 0.035 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.15001 | 0.15059 | 0.077 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.57156 | 0.57384 | 0.079 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.14850 | 0.15007 | 0.209 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.28535 | 0.28591 | 0.039 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.16614 | 0.16676 | 0.074 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.57156 | 0.57384 | 0.079 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.14850 | 0.15007 | 0.209 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.28535 | 0.28591 | 0.039 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.16614 | 0.16676 | 0.074 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.72540 | 0.73012 | 0.129 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.25061 | 0.25457 | 0.311 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.44076 | 0.44064 | 0.006 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.21139 | 0.21311 | 0.161 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.72540 | 0.73012 | 0.129 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.25061 | 0.25457 | 0.311 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.44076 | 0.44064 | 0.006 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.21139 | 0.21311 | 0.161 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.75689 | 0.76087 | 0.105 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.24698 | 0.25010 | 0.250 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.44049 | 0.44094 | 0.020 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.22502 | 0.22632 | 0.115 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.75689 | 0.76087 | 0.105 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.24698 | 0.25010 | 0.250 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.44049 | 0.44094 | 0.020 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.22502 | 0.22632 | 0.115 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.73190 | 1.73205 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.61144 | 0.61802 | 0.213 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.69073 | 1.68620 | 0.054 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.48308 | 0.48375 | 0.028 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.73190 | 1.73205 | 0.002 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.61144 | 0.61802 | 0.213 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.69073 | 1.68620 | 0.054 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.48308 | 0.48375 | 0.028 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.64264 | 1.64301 | 0.005 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.59855 | 0.60964 | 0.364 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.47911 | 1.46993 | 0.125 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.47111 | 0.47324 | 0.090 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.64264 | 1.64301 | 0.005 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.59855 | 0.60964 | 0.364 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.47911 | 1.46993 | 0.125 |
| B2 to Y | negative_unate when !A1&A2&B1&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.47111 | 0.47324 | 0.090 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | delay rise | 0.22057 | 0.22047 | 0.009 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | delay fall | 0.04708 | 0.04717 | 0.035 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | slew rise | 0.19166 | 0.19167 | 0.000 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | nldm | slew fall | 0.04808 | 0.04808 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | delay rise | 0.22057 | 0.22047 | 0.009 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | delay fall | 0.04708 | 0.04717 | 0.035 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | slew rise | 0.19166 | 0.19167 | 0.000 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.0006577 | ccs | slew fall | 0.04808 | 0.04808 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | delay rise | 0.21979 | 0.21967 | 0.011 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | delay fall | 0.04825 | 0.04834 | 0.038 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | slew rise | 0.18862 | 0.18862 | 0.000 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | nldm | slew fall | 0.04736 | 0.04737 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | delay rise | 0.21979 | 0.21967 | 0.011 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | delay fall | 0.04825 | 0.04834 | 0.038 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | slew rise | 0.18862 | 0.18862 | 0.000 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.0005623 | ccs | slew fall | 0.04736 | 0.04737 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.006894 | nldm | delay rise | 0.36846 | 0.36851 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.006894 | nldm | delay fall | 0.08309 | 0.08325 | 0.038 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.006894 | nldm | slew rise | 0.38963 | 0.38968 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.006894 | nldm | slew fall | 0.09322 | 0.09322 | 0.002 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.006894 | ccs | delay rise | 0.36846 | 0.36851 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.006894 | ccs | delay fall | 0.08309 | 0.08325 | 0.038 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.006894 | ccs | slew rise | 0.38963 | 0.38968 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.006894 | ccs | slew fall | 0.09322 | 0.09322 | 0.002 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.005895 | nldm | delay rise | 0.34671 | 0.34670 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.005895 | nldm | delay fall | 0.07930 | 0.07946 | 0.040 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.005895 | nldm | slew rise | 0.35800 | 0.35802 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.005895 | nldm | slew fall | 0.08597 | 0.08597 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.005895 | ccs | delay rise | 0.34671 | 0.34670 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.005895 | ccs | delay fall | 0.07930 | 0.07946 | 0.040 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.005895 | ccs | slew rise | 0.35800 | 0.35802 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.005895 | ccs | slew fall | 0.08597 | 0.08597 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.04885 | nldm | delay rise | 1.34807 | 1.34663 | 0.021 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.04885 | nldm | delay fall | 0.31180 | 0.31184 | 0.002 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.04885 | nldm | slew rise | 1.71388 | 1.71392 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.04885 | nldm | slew fall | 0.39735 | 0.39735 | 0.000 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.04885 | ccs | delay rise | 1.34807 | 1.34663 | 0.021 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.04885 | ccs | delay fall | 0.31180 | 0.31184 | 0.002 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.04885 | ccs | slew rise | 1.71388 | 1.71392 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01285 | 0.04885 | ccs | slew fall | 0.39735 | 0.39735 | 0.000 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.04177 | nldm | delay rise | 1.18476 | 1.18458 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.04177 | nldm | delay fall | 0.27517 | 0.27505 | 0.009 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.04177 | nldm | slew rise | 1.49049 | 1.49059 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.04177 | nldm | slew fall | 0.34601 | 0.34595 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.04177 | ccs | delay rise | 1.18476 | 1.18458 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.04177 | ccs | delay fall | 0.27517 | 0.27505 | 0.009 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.04177 | ccs | slew rise | 1.49049 | 1.49059 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.01794 | 0.04177 | ccs | slew fall | 0.34601 | 0.34595 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.0006577 | nldm | delay rise | 0.33620 | 0.33629 | 0.005 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.0006577 | nldm | delay fall | 0.11199 | 0.11269 | 0.125 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.0006577 | nldm | slew rise | 0.19639 | 0.19592 | 0.048 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.0006577 | nldm | slew fall | 0.08100 | 0.08111 | 0.028 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.0006577 | ccs | delay rise | 0.33620 | 0.33629 | 0.005 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.0006577 | ccs | delay fall | 0.11199 | 0.11269 | 0.125 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.0006577 | ccs | slew rise | 0.19639 | 0.19592 | 0.048 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.0006577 | ccs | slew fall | 0.08100 | 0.08111 | 0.028 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | delay rise | 0.35554 | 0.35567 | 0.007 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | delay fall | 0.11750 | 0.11825 | 0.126 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | slew rise | 0.19772 | 0.19716 | 0.057 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | nldm | slew fall | 0.08800 | 0.08812 | 0.028 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | delay rise | 0.35554 | 0.35567 | 0.007 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | delay fall | 0.11750 | 0.11825 | 0.126 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | slew rise | 0.19772 | 0.19716 | 0.057 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.0005623 | ccs | slew fall | 0.08800 | 0.08812 | 0.028 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.006894 | nldm | delay rise | 0.48470 | 0.48481 | 0.004 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.006894 | nldm | delay fall | 0.16359 | 0.16511 | 0.184 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.006894 | nldm | slew rise | 0.39050 | 0.38982 | 0.034 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.006894 | nldm | slew fall | 0.12039 | 0.12050 | 0.018 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.006894 | ccs | delay rise | 0.48470 | 0.48481 | 0.004 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.006894 | ccs | delay fall | 0.16359 | 0.16511 | 0.184 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.006894 | ccs | slew rise | 0.39050 | 0.38982 | 0.034 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.006894 | ccs | slew fall | 0.12039 | 0.12050 | 0.018 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.005895 | nldm | delay rise | 0.48286 | 0.48292 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.005895 | nldm | delay fall | 0.16699 | 0.16828 | 0.154 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.005895 | nldm | slew rise | 0.36046 | 0.35916 | 0.073 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.005895 | nldm | slew fall | 0.12277 | 0.12289 | 0.019 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.005895 | ccs | delay rise | 0.48286 | 0.48292 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.005895 | ccs | delay fall | 0.16699 | 0.16828 | 0.154 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.005895 | ccs | slew rise | 0.36046 | 0.35916 | 0.073 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.005895 | ccs | slew fall | 0.12277 | 0.12289 | 0.019 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.04885 | nldm | delay rise | 1.46758 | 1.46773 | 0.002 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.04885 | nldm | delay fall | 0.40549 | 0.40577 | 0.014 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.04885 | nldm | slew rise | 1.71389 | 1.71395 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.04885 | nldm | slew fall | 0.40072 | 0.39913 | 0.080 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.04885 | ccs | delay rise | 1.46758 | 1.46773 | 0.002 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.04885 | ccs | delay fall | 0.40549 | 0.40577 | 0.014 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.04885 | ccs | slew rise | 1.71389 | 1.71395 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.32 | 0.04885 | ccs | slew fall | 0.40072 | 0.39913 | 0.080 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.04177 | nldm | delay rise | 1.32375 | 1.32398 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.04177 | nldm | delay fall | 0.38372 | 0.38453 | 0.042 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.04177 | nldm | slew rise | 1.49050 | 1.49060 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.04177 | nldm | slew fall | 0.35523 | 0.35260 | 0.149 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.04177 | ccs | delay rise | 1.32375 | 1.32398 | 0.003 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.04177 | ccs | delay fall | 0.38372 | 0.38453 | 0.042 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.04177 | ccs | slew rise | 1.49050 | 1.49060 | 0.001 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 0.3782 | 0.04177 | ccs | slew fall | 0.35523 | 0.35260 | 0.149 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.0006577 | nldm | delay rise | 0.58126 | 0.58352 | 0.078 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.0006577 | nldm | delay fall | 0.15205 | 0.15352 | 0.192 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.0006577 | nldm | slew rise | 0.28367 | 0.28395 | 0.019 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.0006577 | nldm | slew fall | 0.17158 | 0.17222 | 0.074 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.0006577 | ccs | delay rise | 0.58126 | 0.58352 | 0.078 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.0006577 | ccs | delay fall | 0.15205 | 0.15352 | 0.192 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.0006577 | ccs | slew rise | 0.28367 | 0.28395 | 0.019 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.0006577 | ccs | slew fall | 0.17158 | 0.17222 | 0.074 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.0005623 | nldm | delay rise | 0.62808 | 0.63051 | 0.077 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.0005623 | nldm | delay fall | 0.15080 | 0.15236 | 0.205 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.0005623 | nldm | slew rise | 0.30417 | 0.30461 | 0.029 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.0005623 | nldm | slew fall | 0.19019 | 0.19089 | 0.074 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.0005623 | ccs | delay rise | 0.62808 | 0.63051 | 0.077 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.0005623 | ccs | delay fall | 0.15080 | 0.15236 | 0.205 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.0005623 | ccs | slew rise | 0.30417 | 0.30461 | 0.029 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.0005623 | ccs | slew fall | 0.19019 | 0.19089 | 0.074 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.006894 | nldm | delay rise | 0.76617 | 0.77044 | 0.111 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.006894 | nldm | delay fall | 0.25207 | 0.25601 | 0.307 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.006894 | nldm | slew rise | 0.45886 | 0.45793 | 0.041 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.006894 | nldm | slew fall | 0.22671 | 0.22815 | 0.126 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.006894 | ccs | delay rise | 0.76617 | 0.77044 | 0.111 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.006894 | ccs | delay fall | 0.25207 | 0.25601 | 0.307 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.006894 | ccs | slew rise | 0.45886 | 0.45793 | 0.041 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.006894 | ccs | slew fall | 0.22671 | 0.22815 | 0.126 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.005895 | nldm | delay rise | 0.80122 | 0.80488 | 0.091 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.005895 | nldm | delay fall | 0.24870 | 0.25181 | 0.246 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.005895 | nldm | slew rise | 0.45785 | 0.45837 | 0.022 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.005895 | nldm | slew fall | 0.24235 | 0.24359 | 0.102 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.005895 | ccs | delay rise | 0.80122 | 0.80488 | 0.091 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.005895 | ccs | delay fall | 0.24870 | 0.25181 | 0.246 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.005895 | ccs | slew rise | 0.45785 | 0.45837 | 0.022 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.005895 | ccs | slew fall | 0.24235 | 0.24359 | 0.102 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.04885 | nldm | delay rise | 1.76729 | 1.76744 | 0.002 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.04885 | nldm | delay fall | 0.61256 | 0.61915 | 0.213 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.04885 | nldm | slew rise | 1.71781 | 1.71398 | 0.045 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.04885 | nldm | slew fall | 0.49234 | 0.49295 | 0.025 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.04885 | ccs | delay rise | 1.76729 | 1.76744 | 0.002 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.04885 | ccs | delay fall | 0.61256 | 0.61915 | 0.213 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.04885 | ccs | slew rise | 1.71781 | 1.71398 | 0.045 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.12 | 0.04885 | ccs | slew fall | 0.49234 | 0.49295 | 0.025 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.04177 | nldm | delay rise | 1.67795 | 1.67833 | 0.004 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.04177 | nldm | delay fall | 0.59981 | 0.61089 | 0.363 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.04177 | nldm | slew rise | 1.50480 | 1.49627 | 0.114 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.04177 | nldm | slew fall | 0.48118 | 0.48303 | 0.077 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.04177 | ccs | delay rise | 1.67795 | 1.67833 | 0.004 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.04177 | ccs | delay fall | 0.59981 | 0.61089 | 0.363 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.04177 | ccs | slew rise | 1.50480 | 1.49627 | 0.114 |
| B2 to Y | negative_unate when A1&!A2&B1&!C1 | 1.323 | 0.04177 | ccs | slew fall | 0.48118 | 0.48303 | 0.077 |
| C1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | delay rise | 0.17021 | 0.17009 | 0.014 |
| C1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | delay fall | 0.02288 | 0.02289 | 0.001 |
| C1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | slew rise | 0.19129 | 0.19129 | 0.001 |
| C1 to Y | negative_unate | 0.01285 | 0.0006577 | nldm | slew fall | 0.02559 | 0.02557 | 0.011 |
| C1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | delay rise | 0.17021 | 0.17009 | 0.014 |
| C1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | delay fall | 0.02288 | 0.02289 | 0.001 |
| C1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | slew rise | 0.19129 | 0.19129 | 0.001 |
| C1 to Y | negative_unate | 0.01285 | 0.0006577 | ccs | slew fall | 0.02559 | 0.02557 | 0.011 |
| C1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | delay rise | 0.16893 | 0.16877 | 0.019 |
| C1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | delay fall | 0.02446 | 0.02445 | 0.005 |
| C1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | slew rise | 0.18819 | 0.18820 | 0.000 |
| C1 to Y | negative_unate | 0.01794 | 0.0005623 | nldm | slew fall | 0.02521 | 0.02512 | 0.043 |
| C1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | delay rise | 0.16893 | 0.16877 | 0.019 |
| C1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | delay fall | 0.02446 | 0.02445 | 0.005 |
| C1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | slew rise | 0.18819 | 0.18820 | 0.000 |
| C1 to Y | negative_unate | 0.01794 | 0.0005623 | ccs | slew fall | 0.02521 | 0.02512 | 0.043 |
| C1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | delay rise | 0.31923 | 0.31935 | 0.007 |
| C1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | delay fall | 0.04376 | 0.04380 | 0.020 |
| C1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | slew rise | 0.38960 | 0.38966 | 0.003 |
| C1 to Y | negative_unate | 0.01285 | 0.006894 | nldm | slew fall | 0.05363 | 0.05363 | 0.000 |
| C1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | delay rise | 0.31923 | 0.31935 | 0.007 |
| C1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | delay fall | 0.04376 | 0.04380 | 0.020 |
| C1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | slew rise | 0.38960 | 0.38966 | 0.003 |
| C1 to Y | negative_unate | 0.01285 | 0.006894 | ccs | slew fall | 0.05363 | 0.05363 | 0.000 |
| C1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | delay rise | 0.29699 | 0.29701 | 0.001 |
| C1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | delay fall | 0.04243 | 0.04246 | 0.015 |
| C1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | slew rise | 0.35796 | 0.35800 | 0.002 |
| C1 to Y | negative_unate | 0.01794 | 0.005895 | nldm | slew fall | 0.04920 | 0.04920 | 0.000 |
| C1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | delay rise | 0.29699 | 0.29701 | 0.001 |
| C1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | delay fall | 0.04243 | 0.04246 | 0.015 |
| C1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | slew rise | 0.35796 | 0.35800 | 0.002 |
| C1 to Y | negative_unate | 0.01794 | 0.005895 | ccs | slew fall | 0.04920 | 0.04920 | 0.000 |
| C1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | delay rise | 1.29987 | 1.29912 | 0.012 |
| C1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | delay fall | 0.18114 | 0.18118 | 0.004 |
| C1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | slew rise | 1.71387 | 1.71387 | 0.000 |
| C1 to Y | negative_unate | 0.01285 | 0.04885 | nldm | slew fall | 0.23730 | 0.23730 | 0.001 |
| C1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | delay rise | 1.29987 | 1.29912 | 0.012 |
| C1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | delay fall | 0.18114 | 0.18118 | 0.004 |
| C1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | slew rise | 1.71387 | 1.71387 | 0.000 |
| C1 to Y | negative_unate | 0.01285 | 0.04885 | ccs | slew fall | 0.23730 | 0.23730 | 0.001 |
| C1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | delay rise | 1.13636 | 1.13636 | 0.000 |
| C1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | delay fall | 0.15989 | 0.15985 | 0.005 |
| C1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | slew rise | 1.49049 | 1.49059 | 0.001 |
| C1 to Y | negative_unate | 0.01794 | 0.04177 | nldm | slew fall | 0.20640 | 0.20636 | 0.004 |
| C1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | delay rise | 1.13636 | 1.13636 | 0.000 |
| C1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | delay fall | 0.15989 | 0.15985 | 0.005 |
| C1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | slew rise | 1.49049 | 1.49059 | 0.001 |
| C1 to Y | negative_unate | 0.01794 | 0.04177 | ccs | slew fall | 0.20640 | 0.20636 | 0.004 |
| C1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | delay rise | 0.24235 | 0.24224 | 0.009 |
| C1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | delay fall | 0.06164 | 0.06211 | 0.150 |
| C1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | slew rise | 0.18893 | 0.18817 | 0.081 |
| C1 to Y | negative_unate | 0.2108 | 0.0006577 | nldm | slew fall | 0.06733 | 0.06733 | 0.000 |
| C1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | delay rise | 0.24235 | 0.24224 | 0.009 |
| C1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | delay fall | 0.06164 | 0.06211 | 0.150 |
| C1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | slew rise | 0.18893 | 0.18817 | 0.081 |
| C1 to Y | negative_unate | 0.2108 | 0.0006577 | ccs | slew fall | 0.06733 | 0.06733 | 0.000 |
| C1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | delay rise | 0.25564 | 0.25551 | 0.010 |
| C1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | delay fall | 0.06367 | 0.06414 | 0.148 |
| C1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | slew rise | 0.18818 | 0.18737 | 0.086 |
| C1 to Y | negative_unate | 0.2491 | 0.0005623 | nldm | slew fall | 0.07453 | 0.07453 | 0.000 |
| C1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | delay rise | 0.25564 | 0.25551 | 0.010 |
| C1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | delay fall | 0.06367 | 0.06414 | 0.148 |
| C1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | slew rise | 0.18818 | 0.18737 | 0.086 |
| C1 to Y | negative_unate | 0.2491 | 0.0005623 | ccs | slew fall | 0.07453 | 0.07453 | 0.000 |
| C1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | delay rise | 0.39064 | 0.39064 | 0.000 |
| C1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | delay fall | 0.10401 | 0.10561 | 0.301 |
| C1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | slew rise | 0.38875 | 0.38923 | 0.025 |
| C1 to Y | negative_unate | 0.2108 | 0.006894 | nldm | slew fall | 0.08839 | 0.08839 | 0.000 |
| C1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | delay rise | 0.39064 | 0.39064 | 0.000 |
| C1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | delay fall | 0.10401 | 0.10561 | 0.301 |
| C1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | slew rise | 0.38875 | 0.38923 | 0.025 |
| C1 to Y | negative_unate | 0.2108 | 0.006894 | ccs | slew fall | 0.08839 | 0.08839 | 0.000 |
| C1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | delay rise | 0.38220 | 0.38214 | 0.003 |
| C1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | delay fall | 0.10548 | 0.10665 | 0.219 |
| C1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | slew rise | 0.35622 | 0.35630 | 0.004 |
| C1 to Y | negative_unate | 0.2491 | 0.005895 | nldm | slew fall | 0.09395 | 0.09395 | 0.000 |
| C1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | delay rise | 0.38220 | 0.38214 | 0.003 |
| C1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | delay fall | 0.10548 | 0.10665 | 0.219 |
| C1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | slew rise | 0.35622 | 0.35630 | 0.004 |
| C1 to Y | negative_unate | 0.2491 | 0.005895 | ccs | slew fall | 0.09395 | 0.09395 | 0.000 |
| C1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | delay rise | 1.37471 | 1.37485 | 0.002 |
| C1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | delay fall | 0.25740 | 0.25744 | 0.004 |
| C1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | slew rise | 1.71389 | 1.71389 | 0.000 |
| C1 to Y | negative_unate | 0.2108 | 0.04885 | nldm | slew fall | 0.24177 | 0.23958 | 0.183 |
| C1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | delay rise | 1.37471 | 1.37485 | 0.002 |
| C1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | delay fall | 0.25740 | 0.25744 | 0.004 |
| C1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | slew rise | 1.71389 | 1.71389 | 0.000 |
| C1 to Y | negative_unate | 0.2108 | 0.04885 | ccs | slew fall | 0.24177 | 0.23958 | 0.183 |
| C1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | delay rise | 1.22377 | 1.22398 | 0.004 |
| C1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | delay fall | 0.24848 | 0.24907 | 0.047 |
| C1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | slew rise | 1.49050 | 1.49050 | 0.000 |
| C1 to Y | negative_unate | 0.2491 | 0.04177 | nldm | slew fall | 0.21841 | 0.21520 | 0.299 |
| C1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | delay rise | 1.22377 | 1.22398 | 0.004 |
| C1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | delay fall | 0.24848 | 0.24907 | 0.047 |
| C1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | slew rise | 1.49050 | 1.49050 | 0.000 |
| C1 to Y | negative_unate | 0.2491 | 0.04177 | ccs | slew fall | 0.21841 | 0.21520 | 0.299 |
| C1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | delay rise | 0.54989 | 0.55064 | 0.027 |
| C1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | delay fall | 0.06403 | 0.06439 | 0.114 |
| C1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | slew rise | 0.31141 | 0.31178 | 0.023 |
| C1 to Y | negative_unate | 1.12 | 0.0006577 | nldm | slew fall | 0.20285 | 0.20306 | 0.020 |
| C1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | delay rise | 0.54989 | 0.55064 | 0.027 |
| C1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | delay fall | 0.06403 | 0.06439 | 0.114 |
| C1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | slew rise | 0.31141 | 0.31178 | 0.023 |
| C1 to Y | negative_unate | 1.12 | 0.0006577 | ccs | slew fall | 0.20285 | 0.20306 | 0.020 |
| C1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | delay rise | 0.59763 | 0.59838 | 0.025 |
| C1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | delay fall | 0.05360 | 0.05396 | 0.137 |
| C1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | slew rise | 0.33311 | 0.33349 | 0.023 |
| C1 to Y | negative_unate | 1.323 | 0.0005623 | nldm | slew fall | 0.22653 | 0.22674 | 0.019 |
| C1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | delay rise | 0.59763 | 0.59838 | 0.025 |
| C1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | delay fall | 0.05360 | 0.05396 | 0.137 |
| C1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | slew rise | 0.33311 | 0.33349 | 0.023 |
| C1 to Y | negative_unate | 1.323 | 0.0005623 | ccs | slew fall | 0.22653 | 0.22674 | 0.019 |
| C1 to Y | negative_unate | 1.12 | 0.006894 | nldm | delay rise | 0.74531 | 0.74950 | 0.112 |
| C1 to Y | negative_unate | 1.12 | 0.006894 | nldm | delay fall | 0.17264 | 0.17563 | 0.340 |
| C1 to Y | negative_unate | 1.12 | 0.006894 | nldm | slew rise | 0.48963 | 0.49030 | 0.027 |
| C1 to Y | negative_unate | 1.12 | 0.006894 | nldm | slew fall | 0.24493 | 0.24493 | 0.000 |
| C1 to Y | negative_unate | 1.12 | 0.006894 | ccs | delay rise | 0.74531 | 0.74950 | 0.112 |
| C1 to Y | negative_unate | 1.12 | 0.006894 | ccs | delay fall | 0.17264 | 0.17563 | 0.340 |
| C1 to Y | negative_unate | 1.12 | 0.006894 | ccs | slew rise | 0.48963 | 0.49030 | 0.027 |
| C1 to Y | negative_unate | 1.12 | 0.006894 | ccs | slew fall | 0.24493 | 0.24493 | 0.000 |
| C1 to Y | negative_unate | 1.323 | 0.005895 | nldm | delay rise | 0.78401 | 0.78678 | 0.070 |
| C1 to Y | negative_unate | 1.323 | 0.005895 | nldm | delay fall | 0.16074 | 0.16261 | 0.230 |
| C1 to Y | negative_unate | 1.323 | 0.005895 | nldm | slew rise | 0.49746 | 0.49911 | 0.066 |
| C1 to Y | negative_unate | 1.323 | 0.005895 | nldm | slew fall | 0.26622 | 0.26622 | 0.000 |
| C1 to Y | negative_unate | 1.323 | 0.005895 | ccs | delay rise | 0.78401 | 0.78678 | 0.070 |
| C1 to Y | negative_unate | 1.323 | 0.005895 | ccs | delay fall | 0.16074 | 0.16261 | 0.230 |
| C1 to Y | negative_unate | 1.323 | 0.005895 | ccs | slew rise | 0.49746 | 0.49911 | 0.066 |
| C1 to Y | negative_unate | 1.323 | 0.005895 | ccs | slew fall | 0.26622 | 0.26622 | 0.000 |
| C1 to Y | negative_unate | 1.12 | 0.04885 | nldm | delay rise | 1.73584 | 1.73558 | 0.003 |
| C1 to Y | negative_unate | 1.12 | 0.04885 | nldm | delay fall | 0.51409 | 0.52038 | 0.242 |
| C1 to Y | negative_unate | 1.12 | 0.04885 | nldm | slew rise | 1.71792 | 1.71379 | 0.048 |
| C1 to Y | negative_unate | 1.12 | 0.04885 | nldm | slew fall | 0.43053 | 0.43053 | 0.000 |
| C1 to Y | negative_unate | 1.12 | 0.04885 | ccs | delay rise | 1.73584 | 1.73558 | 0.003 |
| C1 to Y | negative_unate | 1.12 | 0.04885 | ccs | delay fall | 0.51409 | 0.52038 | 0.242 |
| C1 to Y | negative_unate | 1.12 | 0.04885 | ccs | slew rise | 1.71792 | 1.71379 | 0.048 |
| C1 to Y | negative_unate | 1.12 | 0.04885 | ccs | slew fall | 0.43053 | 0.43053 | 0.000 |
| C1 to Y | negative_unate | 1.323 | 0.04177 | nldm | delay rise | 1.65400 | 1.65346 | 0.007 |
| C1 to Y | negative_unate | 1.323 | 0.04177 | nldm | delay fall | 0.50018 | 0.51092 | 0.420 |
| C1 to Y | negative_unate | 1.323 | 0.04177 | nldm | slew rise | 1.50848 | 1.49612 | 0.165 |
| C1 to Y | negative_unate | 1.323 | 0.04177 | nldm | slew fall | 0.44417 | 0.44417 | 0.000 |
| C1 to Y | negative_unate | 1.323 | 0.04177 | ccs | delay rise | 1.65400 | 1.65346 | 0.007 |
| C1 to Y | negative_unate | 1.323 | 0.04177 | ccs | delay fall | 0.50018 | 0.51092 | 0.420 |
| C1 to Y | negative_unate | 1.323 | 0.04177 | ccs | slew rise | 1.50848 | 1.49612 | 0.165 |
| C1 to Y | negative_unate | 1.323 | 0.04177 | ccs | slew fall | 0.44417 | 0.44417 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | delay rise | 0.07329 | 0.07316 | 0.036 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | delay fall | 0.02243 | 0.02243 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | slew rise | 0.08840 | 0.08841 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | slew fall | 0.01716 | 0.01713 | 0.016 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | delay rise | 0.07329 | 0.07316 | 0.036 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | delay fall | 0.02243 | 0.02243 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | slew rise | 0.08840 | 0.08841 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | slew fall | 0.01716 | 0.01713 | 0.016 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | delay rise | 0.07318 | 0.07301 | 0.047 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | delay fall | 0.02399 | 0.02398 | 0.004 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | slew rise | 0.08620 | 0.08620 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | slew fall | 0.01681 | 0.01671 | 0.051 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | delay rise | 0.07318 | 0.07301 | 0.047 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | delay fall | 0.02399 | 0.02398 | 0.004 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | slew rise | 0.08620 | 0.08620 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | slew fall | 0.01681 | 0.01671 | 0.051 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | delay rise | 0.16974 | 0.16981 | 0.008 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | delay fall | 0.04322 | 0.04326 | 0.016 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | slew rise | 0.22047 | 0.22055 | 0.008 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | slew fall | 0.04448 | 0.04448 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | delay rise | 0.16974 | 0.16981 | 0.008 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | delay fall | 0.04322 | 0.04326 | 0.016 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | slew rise | 0.22047 | 0.22055 | 0.008 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | slew fall | 0.04448 | 0.04448 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | delay rise | 0.15613 | 0.15613 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | delay fall | 0.04189 | 0.04191 | 0.009 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | slew rise | 0.19950 | 0.19956 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | slew fall | 0.04012 | 0.04012 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | delay rise | 0.15613 | 0.15613 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | delay fall | 0.04189 | 0.04191 | 0.009 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | slew rise | 0.19950 | 0.19956 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | slew fall | 0.04012 | 0.04012 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | delay rise | 0.80481 | 0.80408 | 0.018 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | delay fall | 0.18018 | 0.18020 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | slew rise | 1.09663 | 1.09666 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | slew fall | 0.22730 | 0.22723 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | delay rise | 0.80481 | 0.80408 | 0.018 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | delay fall | 0.18018 | 0.18020 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | slew rise | 1.09664 | 1.09666 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | slew fall | 0.22730 | 0.22723 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | delay rise | 0.69967 | 0.69957 | 0.003 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | delay fall | 0.15899 | 0.15892 | 0.009 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | slew rise | 0.94882 | 0.94883 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | slew fall | 0.19642 | 0.19641 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | delay rise | 0.69967 | 0.69957 | 0.003 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | delay fall | 0.15899 | 0.15892 | 0.009 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | slew rise | 0.94882 | 0.94883 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | slew fall | 0.19642 | 0.19641 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | delay rise | 0.15407 | 0.15479 | 0.092 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | delay fall | 0.05968 | 0.06012 | 0.146 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | slew rise | 0.10375 | 0.10329 | 0.090 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | slew fall | 0.05064 | 0.05085 | 0.083 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | delay rise | 0.15407 | 0.15479 | 0.092 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | delay fall | 0.05968 | 0.06012 | 0.146 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | slew rise | 0.10375 | 0.10329 | 0.090 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | slew fall | 0.05064 | 0.05085 | 0.083 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | delay rise | 0.16651 | 0.16724 | 0.088 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | delay fall | 0.06148 | 0.06193 | 0.145 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | slew rise | 0.10983 | 0.10942 | 0.075 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | slew fall | 0.05577 | 0.05599 | 0.079 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | delay rise | 0.16651 | 0.16724 | 0.088 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | delay fall | 0.06148 | 0.06193 | 0.145 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | slew rise | 0.10983 | 0.10942 | 0.075 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | slew fall | 0.05577 | 0.05599 | 0.079 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | delay rise | 0.24983 | 0.24972 | 0.009 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | delay fall | 0.10261 | 0.10422 | 0.308 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | slew rise | 0.22192 | 0.22024 | 0.152 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | slew fall | 0.07714 | 0.07794 | 0.205 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | delay rise | 0.24983 | 0.24972 | 0.009 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | delay fall | 0.10261 | 0.10422 | 0.308 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | slew rise | 0.22192 | 0.22024 | 0.152 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | slew fall | 0.07714 | 0.07794 | 0.205 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | delay rise | 0.25121 | 0.25105 | 0.013 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | delay fall | 0.10386 | 0.10504 | 0.224 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | slew rise | 0.20475 | 0.20341 | 0.131 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | slew fall | 0.08122 | 0.08180 | 0.141 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | delay rise | 0.25121 | 0.25105 | 0.013 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | delay fall | 0.10386 | 0.10504 | 0.224 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | slew rise | 0.20475 | 0.20341 | 0.131 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | slew fall | 0.08122 | 0.08180 | 0.141 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | delay rise | 0.88692 | 0.88699 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | delay fall | 0.25618 | 0.25626 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | slew rise | 1.09663 | 1.09664 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | slew fall | 0.23170 | 0.22972 | 0.173 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | delay rise | 0.88692 | 0.88699 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | delay fall | 0.25618 | 0.25626 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | slew rise | 1.09663 | 1.09664 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | slew fall | 0.23170 | 0.22972 | 0.173 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | delay rise | 0.79565 | 0.79575 | 0.003 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | delay fall | 0.24728 | 0.24792 | 0.051 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | slew rise | 0.94881 | 0.94882 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | slew fall | 0.20852 | 0.20530 | 0.313 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | delay rise | 0.79565 | 0.79575 | 0.003 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | delay fall | 0.24728 | 0.24792 | 0.051 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | slew rise | 0.94881 | 0.94882 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | slew fall | 0.20852 | 0.20530 | 0.313 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | delay rise | 0.38210 | 0.38265 | 0.029 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | delay fall | 0.05924 | 0.05962 | 0.127 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | slew rise | 0.23340 | 0.23385 | 0.039 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | slew fall | 0.15242 | 0.15266 | 0.031 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | delay rise | 0.38210 | 0.38265 | 0.029 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | delay fall | 0.05924 | 0.05962 | 0.127 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | slew rise | 0.23340 | 0.23385 | 0.039 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | slew fall | 0.15242 | 0.15266 | 0.031 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | delay rise | 0.41631 | 0.41678 | 0.023 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | delay fall | 0.04832 | 0.04867 | 0.146 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | slew rise | 0.25167 | 0.25204 | 0.030 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | slew fall | 0.16946 | 0.16968 | 0.026 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | delay rise | 0.41631 | 0.41678 | 0.023 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | delay fall | 0.04832 | 0.04867 | 0.146 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | slew rise | 0.25167 | 0.25204 | 0.030 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | slew fall | 0.16946 | 0.16968 | 0.026 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.006894 | nldm | delay rise | 0.57114 | 0.57604 | 0.170 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.006894 | nldm | delay fall | 0.16889 | 0.17196 | 0.356 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.006894 | nldm | slew rise | 0.37149 | 0.37442 | 0.157 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.006894 | nldm | slew fall | 0.21377 | 0.21541 | 0.153 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.006894 | ccs | delay rise | 0.57114 | 0.57604 | 0.170 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.006894 | ccs | delay fall | 0.16889 | 0.17196 | 0.356 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.006894 | ccs | slew rise | 0.37149 | 0.37442 | 0.157 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.006894 | ccs | slew fall | 0.21377 | 0.21541 | 0.153 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.005895 | nldm | delay rise | 0.59968 | 0.60269 | 0.100 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.005895 | nldm | delay fall | 0.15661 | 0.15852 | 0.241 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.005895 | nldm | slew rise | 0.38528 | 0.38724 | 0.101 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.005895 | nldm | slew fall | 0.22980 | 0.23086 | 0.092 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.005895 | ccs | delay rise | 0.59968 | 0.60269 | 0.100 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.005895 | ccs | delay fall | 0.15661 | 0.15852 | 0.241 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.005895 | ccs | slew rise | 0.38528 | 0.38724 | 0.101 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.005895 | ccs | slew fall | 0.22980 | 0.23086 | 0.092 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.04885 | nldm | delay rise | 1.27685 | 1.27673 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.04885 | nldm | delay fall | 0.51144 | 0.51773 | 0.243 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.04885 | nldm | slew rise | 1.11670 | 1.10938 | 0.132 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.04885 | nldm | slew fall | 0.41745 | 0.42074 | 0.156 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.04885 | ccs | delay rise | 1.27685 | 1.27673 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.04885 | ccs | delay fall | 0.51144 | 0.51773 | 0.243 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.04885 | ccs | slew rise | 1.11670 | 1.10938 | 0.132 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.12 | 0.04885 | ccs | slew fall | 0.41745 | 0.42074 | 0.156 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.04177 | nldm | delay rise | 1.25680 | 1.25880 | 0.032 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.04177 | nldm | delay fall | 0.49709 | 0.50787 | 0.425 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.04177 | nldm | slew rise | 1.00641 | 0.99406 | 0.248 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.04177 | nldm | slew fall | 0.42851 | 0.43395 | 0.250 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.04177 | ccs | delay rise | 1.25680 | 1.25880 | 0.032 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.04177 | ccs | delay fall | 0.49709 | 0.50787 | 0.425 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.04177 | ccs | slew rise | 1.00641 | 0.99406 | 0.248 |
| C1 to Y | negative_unate when !A1&!A2&!B1&!B2 | 1.323 | 0.04177 | ccs | slew fall | 0.42851 | 0.43395 | 0.250 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.0006577 | nldm | delay rise | 0.09239 | 0.09222 | 0.037 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.0006577 | nldm | delay fall | 0.02253 | 0.02253 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.0006577 | nldm | slew rise | 0.11395 | 0.11396 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.0006577 | nldm | slew fall | 0.01714 | 0.01711 | 0.015 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.0006577 | ccs | delay rise | 0.09239 | 0.09222 | 0.037 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.0006577 | ccs | delay fall | 0.02253 | 0.02253 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.0006577 | ccs | slew rise | 0.11395 | 0.11396 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.0006577 | ccs | slew fall | 0.01714 | 0.01711 | 0.015 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.0005623 | nldm | delay rise | 0.09149 | 0.09127 | 0.049 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.0005623 | nldm | delay fall | 0.02410 | 0.02409 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.0005623 | nldm | slew rise | 0.11129 | 0.11129 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.0005623 | nldm | slew fall | 0.01678 | 0.01669 | 0.044 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.0005623 | ccs | delay rise | 0.09149 | 0.09127 | 0.049 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.0005623 | ccs | delay fall | 0.02410 | 0.02409 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.0005623 | ccs | slew rise | 0.11129 | 0.11129 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.0005623 | ccs | slew fall | 0.01678 | 0.01669 | 0.044 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.006894 | nldm | delay rise | 0.21540 | 0.21547 | 0.007 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.006894 | nldm | delay fall | 0.04331 | 0.04334 | 0.018 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.006894 | nldm | slew rise | 0.27901 | 0.27906 | 0.003 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.006894 | nldm | slew fall | 0.04447 | 0.04447 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.006894 | ccs | delay rise | 0.21540 | 0.21547 | 0.007 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.006894 | ccs | delay fall | 0.04331 | 0.04334 | 0.018 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.006894 | ccs | slew rise | 0.27901 | 0.27906 | 0.003 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.006894 | ccs | slew fall | 0.04447 | 0.04447 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.005895 | nldm | delay rise | 0.19732 | 0.19732 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.005895 | nldm | delay fall | 0.04199 | 0.04201 | 0.012 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.005895 | nldm | slew rise | 0.25269 | 0.25272 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.005895 | nldm | slew fall | 0.04011 | 0.04011 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.005895 | ccs | delay rise | 0.19732 | 0.19732 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.005895 | ccs | delay fall | 0.04199 | 0.04201 | 0.012 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.005895 | ccs | slew rise | 0.25269 | 0.25272 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.005895 | ccs | slew fall | 0.04011 | 0.04011 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.04885 | nldm | delay rise | 1.02523 | 1.02448 | 0.015 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.04885 | nldm | delay fall | 0.18025 | 0.18031 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.04885 | nldm | slew rise | 1.38205 | 1.38206 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.04885 | nldm | slew fall | 0.22730 | 0.22724 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.04885 | ccs | delay rise | 1.02523 | 1.02448 | 0.015 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.04885 | ccs | delay fall | 0.18025 | 0.18031 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.04885 | ccs | slew rise | 1.38206 | 1.38206 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01285 | 0.04885 | ccs | slew fall | 0.22730 | 0.22724 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.04177 | nldm | delay rise | 0.89047 | 0.89040 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.04177 | nldm | delay fall | 0.15909 | 0.15903 | 0.008 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.04177 | nldm | slew rise | 1.19590 | 1.19593 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.04177 | nldm | slew fall | 0.19642 | 0.19641 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.04177 | ccs | delay rise | 0.89047 | 0.89040 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.04177 | ccs | delay fall | 0.15909 | 0.15903 | 0.008 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.04177 | ccs | slew rise | 1.19590 | 1.19593 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.01794 | 0.04177 | ccs | slew fall | 0.19642 | 0.19641 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.0006577 | nldm | delay rise | 0.16921 | 0.17004 | 0.098 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.0006577 | nldm | delay fall | 0.06010 | 0.06055 | 0.149 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.0006577 | nldm | slew rise | 0.12397 | 0.12343 | 0.087 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.0006577 | nldm | slew fall | 0.05023 | 0.05044 | 0.083 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.0006577 | ccs | delay rise | 0.16921 | 0.17004 | 0.098 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.0006577 | ccs | delay fall | 0.06010 | 0.06055 | 0.149 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.0006577 | ccs | slew rise | 0.12397 | 0.12343 | 0.087 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.0006577 | ccs | slew fall | 0.05023 | 0.05044 | 0.083 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.0005623 | nldm | delay rise | 0.18228 | 0.18309 | 0.089 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.0005623 | nldm | delay fall | 0.06191 | 0.06236 | 0.146 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.0005623 | nldm | slew rise | 0.12839 | 0.12786 | 0.082 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.0005623 | nldm | slew fall | 0.05535 | 0.05556 | 0.078 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.0005623 | ccs | delay rise | 0.18228 | 0.18309 | 0.089 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.0005623 | ccs | delay fall | 0.06191 | 0.06236 | 0.146 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.0005623 | ccs | slew rise | 0.12839 | 0.12786 | 0.082 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.0005623 | ccs | slew fall | 0.05535 | 0.05556 | 0.078 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.006894 | nldm | delay rise | 0.29019 | 0.29012 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.006894 | nldm | delay fall | 0.10295 | 0.10456 | 0.307 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.006894 | nldm | slew rise | 0.27890 | 0.27770 | 0.087 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.006894 | nldm | slew fall | 0.07683 | 0.07762 | 0.205 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.006894 | ccs | delay rise | 0.29019 | 0.29012 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.006894 | ccs | delay fall | 0.10295 | 0.10456 | 0.307 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.006894 | ccs | slew rise | 0.27890 | 0.27770 | 0.087 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.006894 | ccs | slew fall | 0.07683 | 0.07762 | 0.205 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.005895 | nldm | delay rise | 0.28659 | 0.28650 | 0.007 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.005895 | nldm | delay fall | 0.10424 | 0.10542 | 0.225 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.005895 | nldm | slew rise | 0.25460 | 0.25325 | 0.106 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.005895 | nldm | slew fall | 0.08087 | 0.08144 | 0.140 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.005895 | ccs | delay rise | 0.28659 | 0.28650 | 0.007 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.005895 | ccs | delay fall | 0.10424 | 0.10542 | 0.225 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.005895 | ccs | slew rise | 0.25460 | 0.25325 | 0.106 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.005895 | ccs | slew fall | 0.08087 | 0.08144 | 0.140 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.04885 | nldm | delay rise | 1.10278 | 1.10286 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.04885 | nldm | delay fall | 0.25637 | 0.25645 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.04885 | nldm | slew rise | 1.38207 | 1.38208 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.04885 | nldm | slew fall | 0.23165 | 0.22967 | 0.172 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.04885 | ccs | delay rise | 1.10278 | 1.10286 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.04885 | ccs | delay fall | 0.25637 | 0.25645 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.04885 | ccs | slew rise | 1.38207 | 1.38208 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2108 | 0.04885 | ccs | slew fall | 0.23165 | 0.22967 | 0.172 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.04177 | nldm | delay rise | 0.98117 | 0.98130 | 0.003 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.04177 | nldm | delay fall | 0.24749 | 0.24812 | 0.050 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.04177 | nldm | slew rise | 1.19591 | 1.19594 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.04177 | nldm | slew fall | 0.20842 | 0.20521 | 0.312 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.04177 | ccs | delay rise | 0.98117 | 0.98130 | 0.003 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.04177 | ccs | delay fall | 0.24749 | 0.24812 | 0.050 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.04177 | ccs | slew rise | 1.19591 | 1.19594 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 0.2491 | 0.04177 | ccs | slew fall | 0.20842 | 0.20521 | 0.312 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.0006577 | nldm | delay rise | 0.41004 | 0.41062 | 0.028 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.0006577 | nldm | delay fall | 0.05888 | 0.05927 | 0.131 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.0006577 | nldm | slew rise | 0.25408 | 0.25452 | 0.034 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.0006577 | nldm | slew fall | 0.15249 | 0.15271 | 0.029 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.0006577 | ccs | delay rise | 0.41004 | 0.41062 | 0.028 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.0006577 | ccs | delay fall | 0.05888 | 0.05927 | 0.131 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.0006577 | ccs | slew rise | 0.25408 | 0.25452 | 0.034 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.0006577 | ccs | slew fall | 0.15249 | 0.15271 | 0.029 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.0005623 | nldm | delay rise | 0.44573 | 0.44624 | 0.023 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.0005623 | nldm | delay fall | 0.04765 | 0.04802 | 0.154 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.0005623 | nldm | slew rise | 0.27263 | 0.27308 | 0.033 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.0005623 | nldm | slew fall | 0.16972 | 0.16991 | 0.023 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.0005623 | ccs | delay rise | 0.44573 | 0.44624 | 0.023 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.0005623 | ccs | delay fall | 0.04765 | 0.04802 | 0.154 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.0005623 | ccs | slew rise | 0.27263 | 0.27308 | 0.033 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.0005623 | ccs | slew fall | 0.16972 | 0.16991 | 0.023 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.006894 | nldm | delay rise | 0.62047 | 0.62572 | 0.168 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.006894 | nldm | delay fall | 0.16902 | 0.17211 | 0.359 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.006894 | nldm | slew rise | 0.41603 | 0.41907 | 0.145 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.006894 | nldm | slew fall | 0.21356 | 0.21519 | 0.152 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.006894 | ccs | delay rise | 0.62047 | 0.62572 | 0.168 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.006894 | ccs | delay fall | 0.16902 | 0.17211 | 0.359 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.006894 | ccs | slew rise | 0.41603 | 0.41907 | 0.145 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.006894 | ccs | slew fall | 0.21356 | 0.21519 | 0.152 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.005895 | nldm | delay rise | 0.64902 | 0.65224 | 0.099 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.005895 | nldm | delay fall | 0.15654 | 0.15847 | 0.244 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.005895 | nldm | slew rise | 0.42700 | 0.42900 | 0.093 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.005895 | nldm | slew fall | 0.22976 | 0.23081 | 0.090 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.005895 | ccs | delay rise | 0.64902 | 0.65224 | 0.099 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.005895 | ccs | delay fall | 0.15654 | 0.15847 | 0.244 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.005895 | ccs | slew rise | 0.42700 | 0.42900 | 0.093 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.005895 | ccs | slew fall | 0.22976 | 0.23081 | 0.090 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.04885 | nldm | delay rise | 1.47685 | 1.47654 | 0.004 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.04885 | nldm | delay fall | 0.51178 | 0.51808 | 0.243 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.04885 | nldm | slew rise | 1.39214 | 1.38443 | 0.111 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.04885 | nldm | slew fall | 0.41711 | 0.42041 | 0.157 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.04885 | ccs | delay rise | 1.47685 | 1.47654 | 0.004 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.04885 | ccs | delay fall | 0.51178 | 0.51808 | 0.243 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.04885 | ccs | slew rise | 1.39214 | 1.38443 | 0.111 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.12 | 0.04885 | ccs | slew fall | 0.41711 | 0.42041 | 0.157 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.04177 | nldm | delay rise | 1.42625 | 1.42591 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.04177 | nldm | delay fall | 0.49743 | 0.50823 | 0.425 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.04177 | nldm | slew rise | 1.23245 | 1.21901 | 0.220 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.04177 | nldm | slew fall | 0.42815 | 0.43358 | 0.250 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.04177 | ccs | delay rise | 1.42625 | 1.42591 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.04177 | ccs | delay fall | 0.49743 | 0.50823 | 0.425 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.04177 | ccs | slew rise | 1.23245 | 1.21901 | 0.220 |
| C1 to Y | negative_unate when !A1&!A2&!B1&B2 | 1.323 | 0.04177 | ccs | slew fall | 0.42815 | 0.43358 | 0.250 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | nldm | delay rise | 0.11875 | 0.11863 | 0.021 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | nldm | delay fall | 0.02270 | 0.02270 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | nldm | slew rise | 0.13433 | 0.13434 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | nldm | slew fall | 0.02113 | 0.02111 | 0.010 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | ccs | delay rise | 0.11875 | 0.11863 | 0.021 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | ccs | delay fall | 0.02270 | 0.02270 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | ccs | slew rise | 0.13433 | 0.13434 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | ccs | slew fall | 0.02113 | 0.02111 | 0.010 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | nldm | delay rise | 0.11800 | 0.11784 | 0.027 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | nldm | delay fall | 0.02427 | 0.02426 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | nldm | slew rise | 0.13176 | 0.13177 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | nldm | slew fall | 0.02075 | 0.02066 | 0.044 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | ccs | delay rise | 0.11800 | 0.11784 | 0.027 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | ccs | delay fall | 0.02427 | 0.02426 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | ccs | slew rise | 0.13176 | 0.13177 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | ccs | slew fall | 0.02075 | 0.02066 | 0.044 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.006894 | nldm | delay rise | 0.24141 | 0.24150 | 0.007 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.006894 | nldm | delay fall | 0.04353 | 0.04357 | 0.019 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.006894 | nldm | slew rise | 0.29854 | 0.29858 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.006894 | nldm | slew fall | 0.04907 | 0.04912 | 0.017 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.006894 | ccs | delay rise | 0.24141 | 0.24150 | 0.007 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.006894 | ccs | delay fall | 0.04353 | 0.04357 | 0.019 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.006894 | ccs | slew rise | 0.29854 | 0.29858 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.006894 | ccs | slew fall | 0.04907 | 0.04912 | 0.017 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.005895 | nldm | delay rise | 0.22346 | 0.22347 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.005895 | nldm | delay fall | 0.04220 | 0.04223 | 0.013 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.005895 | nldm | slew rise | 0.27231 | 0.27233 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.005895 | nldm | slew fall | 0.04468 | 0.04471 | 0.015 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.005895 | ccs | delay rise | 0.22346 | 0.22347 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.005895 | ccs | delay fall | 0.04220 | 0.04223 | 0.013 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.005895 | ccs | slew rise | 0.27231 | 0.27233 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.005895 | ccs | slew fall | 0.04468 | 0.04471 | 0.015 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.04885 | nldm | delay rise | 1.04863 | 1.04790 | 0.014 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.04885 | nldm | delay fall | 0.18072 | 0.18076 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.04885 | nldm | slew rise | 1.39789 | 1.39790 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.04885 | nldm | slew fall | 0.23217 | 0.23226 | 0.008 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.04885 | ccs | delay rise | 1.04863 | 1.04790 | 0.014 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.04885 | ccs | delay fall | 0.18072 | 0.18076 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.04885 | ccs | slew rise | 1.39789 | 1.39790 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01285 | 0.04885 | ccs | slew fall | 0.23217 | 0.23226 | 0.008 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.04177 | nldm | delay rise | 0.91437 | 0.91431 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.04177 | nldm | delay fall | 0.15950 | 0.15945 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.04177 | nldm | slew rise | 1.21238 | 1.21242 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.04177 | nldm | slew fall | 0.20135 | 0.20140 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.04177 | ccs | delay rise | 0.91437 | 0.91431 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.04177 | ccs | delay fall | 0.15950 | 0.15945 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.04177 | ccs | slew rise | 1.21238 | 1.21242 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.01794 | 0.04177 | ccs | slew fall | 0.20135 | 0.20140 | 0.005 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | nldm | delay rise | 0.19489 | 0.19477 | 0.013 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | nldm | delay fall | 0.06071 | 0.06116 | 0.146 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | nldm | slew rise | 0.13883 | 0.13819 | 0.093 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | nldm | slew fall | 0.05936 | 0.05957 | 0.071 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | ccs | delay rise | 0.19489 | 0.19477 | 0.013 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | ccs | delay fall | 0.06071 | 0.06116 | 0.146 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | ccs | slew rise | 0.13883 | 0.13819 | 0.093 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | ccs | slew fall | 0.05936 | 0.05957 | 0.071 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | nldm | delay rise | 0.20938 | 0.20964 | 0.025 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | nldm | delay fall | 0.06261 | 0.06306 | 0.143 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | nldm | slew rise | 0.14152 | 0.14084 | 0.095 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | nldm | slew fall | 0.06560 | 0.06584 | 0.074 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | ccs | delay rise | 0.20938 | 0.20964 | 0.025 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | ccs | delay fall | 0.06261 | 0.06306 | 0.143 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | ccs | slew rise | 0.14152 | 0.14084 | 0.095 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | ccs | slew fall | 0.06560 | 0.06584 | 0.074 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.006894 | nldm | delay rise | 0.31624 | 0.31621 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.006894 | nldm | delay fall | 0.10338 | 0.10497 | 0.304 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.006894 | nldm | slew rise | 0.29816 | 0.29769 | 0.031 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.006894 | nldm | slew fall | 0.08284 | 0.08348 | 0.153 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.006894 | ccs | delay rise | 0.31624 | 0.31621 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.006894 | ccs | delay fall | 0.10338 | 0.10497 | 0.304 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.006894 | ccs | slew rise | 0.29816 | 0.29769 | 0.031 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.006894 | ccs | slew fall | 0.08284 | 0.08348 | 0.153 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.005895 | nldm | delay rise | 0.31259 | 0.31252 | 0.004 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.005895 | nldm | delay fall | 0.10473 | 0.10591 | 0.223 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.005895 | nldm | slew rise | 0.27280 | 0.27156 | 0.091 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.005895 | nldm | slew fall | 0.08768 | 0.08817 | 0.113 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.005895 | ccs | delay rise | 0.31259 | 0.31252 | 0.004 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.005895 | ccs | delay fall | 0.10473 | 0.10591 | 0.223 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.005895 | ccs | slew rise | 0.27280 | 0.27156 | 0.091 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.005895 | ccs | slew fall | 0.08768 | 0.08817 | 0.113 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.04885 | nldm | delay rise | 1.12626 | 1.12636 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.04885 | nldm | delay fall | 0.25685 | 0.25691 | 0.004 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.04885 | nldm | slew rise | 1.39788 | 1.39789 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.04885 | nldm | slew fall | 0.23670 | 0.23455 | 0.183 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.04885 | ccs | delay rise | 1.12626 | 1.12636 | 0.002 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.04885 | ccs | delay fall | 0.25685 | 0.25691 | 0.004 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.04885 | ccs | slew rise | 1.39788 | 1.39789 | 0.000 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2108 | 0.04885 | ccs | slew fall | 0.23670 | 0.23455 | 0.183 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.04177 | nldm | delay rise | 1.00515 | 1.00530 | 0.003 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.04177 | nldm | delay fall | 0.24794 | 0.24855 | 0.049 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.04177 | nldm | slew rise | 1.21237 | 1.21243 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.04177 | nldm | slew fall | 0.21340 | 0.21005 | 0.319 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.04177 | ccs | delay rise | 1.00515 | 1.00530 | 0.003 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.04177 | ccs | delay fall | 0.24794 | 0.24855 | 0.049 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.04177 | ccs | slew rise | 1.21237 | 1.21243 | 0.001 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 0.2491 | 0.04177 | ccs | slew fall | 0.21340 | 0.21005 | 0.319 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.0006577 | nldm | delay rise | 0.46589 | 0.46652 | 0.027 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.0006577 | nldm | delay fall | 0.06155 | 0.06191 | 0.117 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.0006577 | nldm | slew rise | 0.26971 | 0.27006 | 0.027 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.0006577 | nldm | slew fall | 0.17892 | 0.17913 | 0.023 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.0006577 | ccs | delay rise | 0.46589 | 0.46652 | 0.027 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.0006577 | ccs | delay fall | 0.06155 | 0.06191 | 0.117 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.0006577 | ccs | slew rise | 0.26971 | 0.27006 | 0.027 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.0006577 | ccs | slew fall | 0.17892 | 0.17913 | 0.023 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.0005623 | nldm | delay rise | 0.50665 | 0.50723 | 0.023 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.0005623 | nldm | delay fall | 0.05085 | 0.05123 | 0.148 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.0005623 | nldm | slew rise | 0.28982 | 0.29019 | 0.026 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.0005623 | nldm | slew fall | 0.19949 | 0.19969 | 0.021 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.0005623 | ccs | delay rise | 0.50665 | 0.50723 | 0.023 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.0005623 | ccs | delay fall | 0.05085 | 0.05123 | 0.148 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.0005623 | ccs | slew rise | 0.28982 | 0.29019 | 0.026 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.0005623 | ccs | slew fall | 0.19949 | 0.19969 | 0.021 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.006894 | nldm | delay rise | 0.65811 | 0.66267 | 0.138 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.006894 | nldm | delay fall | 0.17074 | 0.17378 | 0.350 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.006894 | nldm | slew rise | 0.42636 | 0.42914 | 0.130 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.006894 | nldm | slew fall | 0.22957 | 0.23081 | 0.107 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.006894 | ccs | delay rise | 0.65811 | 0.66267 | 0.138 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.006894 | ccs | delay fall | 0.17074 | 0.17378 | 0.350 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.006894 | ccs | slew rise | 0.42636 | 0.42914 | 0.130 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.006894 | ccs | slew fall | 0.22957 | 0.23081 | 0.107 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.005895 | nldm | delay rise | 0.69149 | 0.69439 | 0.083 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.005895 | nldm | delay fall | 0.15864 | 0.16053 | 0.236 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.005895 | nldm | slew rise | 0.43812 | 0.43999 | 0.085 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.005895 | nldm | slew fall | 0.24831 | 0.24913 | 0.066 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.005895 | ccs | delay rise | 0.69149 | 0.69439 | 0.083 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.005895 | ccs | delay fall | 0.15864 | 0.16053 | 0.236 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.005895 | ccs | slew rise | 0.43812 | 0.43999 | 0.085 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.005895 | ccs | slew fall | 0.24831 | 0.24913 | 0.066 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.04885 | nldm | delay rise | 1.50008 | 1.49980 | 0.004 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.04885 | nldm | delay fall | 0.51283 | 0.51911 | 0.242 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.04885 | nldm | slew rise | 1.40673 | 1.39953 | 0.103 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.04885 | nldm | slew fall | 0.42387 | 0.42682 | 0.138 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.04885 | ccs | delay rise | 1.50008 | 1.49980 | 0.004 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.04885 | ccs | delay fall | 0.51283 | 0.51911 | 0.242 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.04885 | ccs | slew rise | 1.40673 | 1.39953 | 0.103 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.12 | 0.04885 | ccs | slew fall | 0.42387 | 0.42682 | 0.138 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.04177 | nldm | delay rise | 1.45001 | 1.44955 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.04177 | nldm | delay fall | 0.49868 | 0.50944 | 0.422 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.04177 | nldm | slew rise | 1.24564 | 1.23296 | 0.206 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.04177 | nldm | slew fall | 0.43624 | 0.44136 | 0.232 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.04177 | ccs | delay rise | 1.45001 | 1.44955 | 0.006 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.04177 | ccs | delay fall | 0.49868 | 0.50944 | 0.422 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.04177 | ccs | slew rise | 1.24564 | 1.23296 | 0.206 |
| C1 to Y | negative_unate when !A1&!A2&B1&!B2 | 1.323 | 0.04177 | ccs | slew fall | 0.43624 | 0.44136 | 0.232 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | delay rise | 0.08253 | 0.08235 | 0.042 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | delay fall | 0.02248 | 0.02247 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | slew rise | 0.11230 | 0.11230 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | slew fall | 0.01716 | 0.01713 | 0.016 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | delay rise | 0.08253 | 0.08235 | 0.042 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | delay fall | 0.02248 | 0.02247 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | slew rise | 0.11230 | 0.11230 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | slew fall | 0.01716 | 0.01713 | 0.016 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | delay rise | 0.08182 | 0.08160 | 0.053 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | delay fall | 0.02403 | 0.02403 | 0.005 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | slew rise | 0.10927 | 0.10926 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | slew fall | 0.01680 | 0.01670 | 0.049 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | delay rise | 0.08182 | 0.08160 | 0.053 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | delay fall | 0.02403 | 0.02403 | 0.005 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | slew rise | 0.10927 | 0.10926 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | slew fall | 0.01680 | 0.01670 | 0.049 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | delay rise | 0.20478 | 0.20486 | 0.009 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | delay fall | 0.04324 | 0.04328 | 0.015 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | slew rise | 0.28158 | 0.28187 | 0.020 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | slew fall | 0.04445 | 0.04446 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | delay rise | 0.20478 | 0.20486 | 0.009 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | delay fall | 0.04324 | 0.04328 | 0.015 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | slew rise | 0.28158 | 0.28187 | 0.020 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | slew fall | 0.04445 | 0.04446 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | delay rise | 0.18682 | 0.18682 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | delay fall | 0.04191 | 0.04193 | 0.009 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | slew rise | 0.25504 | 0.25520 | 0.013 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | slew fall | 0.04010 | 0.04010 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | delay rise | 0.18682 | 0.18682 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | delay fall | 0.04191 | 0.04193 | 0.009 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | slew rise | 0.25504 | 0.25520 | 0.013 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | slew fall | 0.04010 | 0.04010 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | delay rise | 1.01293 | 1.01216 | 0.015 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | delay fall | 0.18018 | 0.18021 | 0.003 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | slew rise | 1.38354 | 1.38357 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | slew fall | 0.22729 | 0.22722 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | delay rise | 1.01293 | 1.01216 | 0.015 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | delay fall | 0.18018 | 0.18021 | 0.003 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | slew rise | 1.38354 | 1.38357 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | slew fall | 0.22729 | 0.22722 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | delay rise | 0.87855 | 0.87848 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | delay fall | 0.15900 | 0.15893 | 0.009 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | slew rise | 1.19780 | 1.19786 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | slew fall | 0.19641 | 0.19640 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | delay rise | 0.87855 | 0.87848 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | delay fall | 0.15900 | 0.15893 | 0.009 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | slew rise | 1.19780 | 1.19786 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | slew fall | 0.19641 | 0.19640 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | delay rise | 0.16305 | 0.16386 | 0.099 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | delay fall | 0.06004 | 0.06049 | 0.149 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | slew rise | 0.12138 | 0.12084 | 0.090 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | slew fall | 0.05029 | 0.05049 | 0.081 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | delay rise | 0.16305 | 0.16386 | 0.099 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | delay fall | 0.06004 | 0.06049 | 0.149 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | slew rise | 0.12138 | 0.12084 | 0.090 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | slew fall | 0.05029 | 0.05049 | 0.081 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | delay rise | 0.17629 | 0.17708 | 0.090 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | delay fall | 0.06188 | 0.06233 | 0.147 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | slew rise | 0.12584 | 0.12527 | 0.090 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | slew fall | 0.05538 | 0.05559 | 0.077 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | delay rise | 0.17629 | 0.17708 | 0.090 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | delay fall | 0.06188 | 0.06233 | 0.147 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | slew rise | 0.12584 | 0.12527 | 0.090 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | slew fall | 0.05538 | 0.05559 | 0.077 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | delay rise | 0.28099 | 0.28085 | 0.010 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | delay fall | 0.10288 | 0.10448 | 0.307 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | slew rise | 0.27927 | 0.27797 | 0.094 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | slew fall | 0.07689 | 0.07769 | 0.206 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | delay rise | 0.28099 | 0.28085 | 0.010 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | delay fall | 0.10288 | 0.10448 | 0.307 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | slew rise | 0.27927 | 0.27797 | 0.094 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | slew fall | 0.07689 | 0.07769 | 0.206 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | delay rise | 0.27765 | 0.27746 | 0.014 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | delay fall | 0.10417 | 0.10535 | 0.224 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | slew rise | 0.25455 | 0.25323 | 0.104 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | slew fall | 0.08092 | 0.08149 | 0.140 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | delay rise | 0.27765 | 0.27746 | 0.014 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | delay fall | 0.10417 | 0.10535 | 0.224 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | slew rise | 0.25455 | 0.25323 | 0.104 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | slew fall | 0.08092 | 0.08149 | 0.140 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | delay rise | 1.09177 | 1.09188 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | delay fall | 0.25632 | 0.25640 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | slew rise | 1.38353 | 1.38358 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | slew fall | 0.23166 | 0.22968 | 0.172 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | delay rise | 1.09177 | 1.09188 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | delay fall | 0.25632 | 0.25640 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | slew rise | 1.38353 | 1.38358 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | slew fall | 0.23166 | 0.22968 | 0.172 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | delay rise | 0.97057 | 0.97072 | 0.003 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | delay fall | 0.24744 | 0.24807 | 0.051 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | slew rise | 1.19779 | 1.19785 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | slew fall | 0.20844 | 0.20523 | 0.312 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | delay rise | 0.97057 | 0.97072 | 0.003 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | delay fall | 0.24744 | 0.24807 | 0.051 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | slew rise | 1.19779 | 1.19785 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | slew fall | 0.20844 | 0.20523 | 0.312 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | delay rise | 0.40519 | 0.40578 | 0.029 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | delay fall | 0.05894 | 0.05933 | 0.131 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | slew rise | 0.25214 | 0.25262 | 0.038 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | slew fall | 0.15224 | 0.15248 | 0.031 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | delay rise | 0.40519 | 0.40578 | 0.029 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | delay fall | 0.05894 | 0.05933 | 0.131 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | slew rise | 0.25214 | 0.25262 | 0.038 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | slew fall | 0.15224 | 0.15248 | 0.031 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | delay rise | 0.44108 | 0.44159 | 0.023 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | delay fall | 0.04769 | 0.04806 | 0.153 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | slew rise | 0.27078 | 0.27115 | 0.027 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | slew fall | 0.16941 | 0.16961 | 0.024 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | delay rise | 0.44108 | 0.44159 | 0.023 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | delay fall | 0.04769 | 0.04806 | 0.153 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | slew rise | 0.27078 | 0.27115 | 0.027 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | slew fall | 0.16941 | 0.16961 | 0.024 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.006894 | nldm | delay rise | 0.61396 | 0.61917 | 0.168 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.006894 | nldm | delay fall | 0.16905 | 0.17214 | 0.359 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.006894 | nldm | slew rise | 0.41465 | 0.41761 | 0.142 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.006894 | nldm | slew fall | 0.21348 | 0.21511 | 0.152 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.006894 | ccs | delay rise | 0.61396 | 0.61917 | 0.168 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.006894 | ccs | delay fall | 0.16905 | 0.17214 | 0.359 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.006894 | ccs | slew rise | 0.41465 | 0.41761 | 0.142 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.006894 | ccs | slew fall | 0.21348 | 0.21511 | 0.152 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.005895 | nldm | delay rise | 0.64286 | 0.64609 | 0.100 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.005895 | nldm | delay fall | 0.15657 | 0.15850 | 0.244 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.005895 | nldm | slew rise | 0.42531 | 0.42724 | 0.091 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.005895 | nldm | slew fall | 0.22965 | 0.23070 | 0.091 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.005895 | ccs | delay rise | 0.64286 | 0.64609 | 0.100 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.005895 | ccs | delay fall | 0.15657 | 0.15850 | 0.244 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.005895 | ccs | slew rise | 0.42531 | 0.42724 | 0.091 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.005895 | ccs | slew fall | 0.22965 | 0.23070 | 0.091 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.04885 | nldm | delay rise | 1.46654 | 1.46623 | 0.004 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.04885 | nldm | delay fall | 0.51177 | 0.51807 | 0.243 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.04885 | nldm | slew rise | 1.39266 | 1.38496 | 0.111 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.04885 | nldm | slew fall | 0.41711 | 0.42042 | 0.157 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.04885 | ccs | delay rise | 1.46654 | 1.46623 | 0.004 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.04885 | ccs | delay fall | 0.51177 | 0.51807 | 0.243 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.04885 | ccs | slew rise | 1.39266 | 1.38496 | 0.111 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.12 | 0.04885 | ccs | slew fall | 0.41711 | 0.42042 | 0.157 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.04177 | nldm | delay rise | 1.41639 | 1.41593 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.04177 | nldm | delay fall | 0.49743 | 0.50822 | 0.425 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.04177 | nldm | slew rise | 1.23273 | 1.21946 | 0.218 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.04177 | nldm | slew fall | 0.42815 | 0.43358 | 0.251 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.04177 | ccs | delay rise | 1.41639 | 1.41593 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.04177 | ccs | delay fall | 0.49743 | 0.50822 | 0.425 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.04177 | ccs | slew rise | 1.23273 | 1.21946 | 0.218 |
| C1 to Y | negative_unate when !A1&A2&!B1&!B2 | 1.323 | 0.04177 | ccs | slew fall | 0.42815 | 0.43358 | 0.251 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.0006577 | nldm | delay rise | 0.10393 | 0.10373 | 0.039 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.0006577 | nldm | delay fall | 0.02257 | 0.02257 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.0006577 | nldm | slew rise | 0.13901 | 0.13903 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.0006577 | nldm | slew fall | 0.01714 | 0.01711 | 0.015 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.0006577 | ccs | delay rise | 0.10393 | 0.10373 | 0.039 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.0006577 | ccs | delay fall | 0.02257 | 0.02257 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.0006577 | ccs | slew rise | 0.13901 | 0.13903 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.0006577 | ccs | slew fall | 0.01714 | 0.01711 | 0.015 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.0005623 | nldm | delay rise | 0.10239 | 0.10213 | 0.052 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.0005623 | nldm | delay fall | 0.02414 | 0.02414 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.0005623 | nldm | slew rise | 0.13565 | 0.13565 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.0005623 | nldm | slew fall | 0.01677 | 0.01668 | 0.043 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.0005623 | ccs | delay rise | 0.10239 | 0.10213 | 0.052 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.0005623 | ccs | delay fall | 0.02414 | 0.02414 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.0005623 | ccs | slew rise | 0.13565 | 0.13565 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.0005623 | ccs | slew fall | 0.01677 | 0.01668 | 0.043 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.006894 | nldm | delay rise | 0.25297 | 0.25307 | 0.007 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.006894 | nldm | delay fall | 0.04332 | 0.04336 | 0.017 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.006894 | nldm | slew rise | 0.33898 | 0.33909 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.006894 | nldm | slew fall | 0.04444 | 0.04444 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.006894 | ccs | delay rise | 0.25297 | 0.25307 | 0.007 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.006894 | ccs | delay fall | 0.04332 | 0.04336 | 0.017 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.006894 | ccs | slew rise | 0.33898 | 0.33909 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.006894 | ccs | slew fall | 0.04444 | 0.04444 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.005895 | nldm | delay rise | 0.23058 | 0.23058 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.005895 | nldm | delay fall | 0.04201 | 0.04203 | 0.011 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.005895 | nldm | slew rise | 0.30728 | 0.30734 | 0.004 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.005895 | nldm | slew fall | 0.04008 | 0.04008 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.005895 | ccs | delay rise | 0.23058 | 0.23058 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.005895 | ccs | delay fall | 0.04201 | 0.04203 | 0.011 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.005895 | ccs | slew rise | 0.30728 | 0.30734 | 0.004 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.005895 | ccs | slew fall | 0.04008 | 0.04008 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.04885 | nldm | delay rise | 1.23497 | 1.23418 | 0.013 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.04885 | nldm | delay fall | 0.18026 | 0.18031 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.04885 | nldm | slew rise | 1.66536 | 1.66538 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.04885 | nldm | slew fall | 0.22729 | 0.22723 | 0.005 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.04885 | ccs | delay rise | 1.23497 | 1.23418 | 0.013 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.04885 | ccs | delay fall | 0.18026 | 0.18031 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.04885 | ccs | slew rise | 1.66536 | 1.66538 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01285 | 0.04885 | ccs | slew fall | 0.22729 | 0.22723 | 0.005 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.04177 | nldm | delay rise | 1.07113 | 1.07108 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.04177 | nldm | delay fall | 0.15909 | 0.15903 | 0.008 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.04177 | nldm | slew rise | 1.44157 | 1.44160 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.04177 | nldm | slew fall | 0.19641 | 0.19640 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.04177 | ccs | delay rise | 1.07113 | 1.07108 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.04177 | ccs | delay fall | 0.15909 | 0.15903 | 0.008 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.04177 | ccs | slew rise | 1.44157 | 1.44160 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.01794 | 0.04177 | ccs | slew fall | 0.19641 | 0.19640 | 0.001 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.0006577 | nldm | delay rise | 0.17862 | 0.17924 | 0.068 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.0006577 | nldm | delay fall | 0.06043 | 0.06089 | 0.152 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.0006577 | nldm | slew rise | 0.14390 | 0.14332 | 0.081 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.0006577 | nldm | slew fall | 0.04993 | 0.05013 | 0.081 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.0006577 | ccs | delay rise | 0.17862 | 0.17924 | 0.068 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.0006577 | ccs | delay fall | 0.06043 | 0.06089 | 0.152 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.0006577 | ccs | slew rise | 0.14390 | 0.14332 | 0.081 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.0006577 | ccs | slew fall | 0.04993 | 0.05013 | 0.081 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.0005623 | nldm | delay rise | 0.19225 | 0.19314 | 0.092 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.0005623 | nldm | delay fall | 0.06227 | 0.06274 | 0.150 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.0005623 | nldm | slew rise | 0.14679 | 0.14621 | 0.080 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.0005623 | nldm | slew fall | 0.05500 | 0.05519 | 0.071 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.0005623 | ccs | delay rise | 0.19225 | 0.19314 | 0.092 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.0005623 | ccs | delay fall | 0.06227 | 0.06274 | 0.150 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.0005623 | ccs | slew rise | 0.14679 | 0.14621 | 0.080 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.0005623 | ccs | slew fall | 0.05500 | 0.05519 | 0.071 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.006894 | nldm | delay rise | 0.32421 | 0.32413 | 0.004 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.006894 | nldm | delay fall | 0.10317 | 0.10477 | 0.305 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.006894 | nldm | slew rise | 0.33715 | 0.33690 | 0.015 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.006894 | nldm | slew fall | 0.07662 | 0.07741 | 0.204 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.006894 | ccs | delay rise | 0.32421 | 0.32413 | 0.004 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.006894 | ccs | delay fall | 0.10317 | 0.10477 | 0.305 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.006894 | ccs | slew rise | 0.33715 | 0.33690 | 0.015 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.006894 | ccs | slew fall | 0.07662 | 0.07741 | 0.204 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.005895 | nldm | delay rise | 0.31599 | 0.31588 | 0.007 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.005895 | nldm | delay fall | 0.10450 | 0.10569 | 0.225 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.005895 | nldm | slew rise | 0.30593 | 0.30469 | 0.081 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.005895 | nldm | slew fall | 0.08061 | 0.08117 | 0.138 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.005895 | ccs | delay rise | 0.31599 | 0.31588 | 0.007 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.005895 | ccs | delay fall | 0.10450 | 0.10569 | 0.225 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.005895 | ccs | slew rise | 0.30593 | 0.30469 | 0.081 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.005895 | ccs | slew fall | 0.08061 | 0.08117 | 0.138 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.04885 | nldm | delay rise | 1.30963 | 1.30974 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.04885 | nldm | delay fall | 0.25648 | 0.25656 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.04885 | nldm | slew rise | 1.66537 | 1.66539 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.04885 | nldm | slew fall | 0.23163 | 0.22965 | 0.172 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.04885 | ccs | delay rise | 1.30963 | 1.30974 | 0.002 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.04885 | ccs | delay fall | 0.25648 | 0.25656 | 0.006 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.04885 | ccs | slew rise | 1.66537 | 1.66539 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2108 | 0.04885 | ccs | slew fall | 0.23163 | 0.22965 | 0.172 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.04177 | nldm | delay rise | 1.15834 | 1.15851 | 0.003 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.04177 | nldm | delay fall | 0.24762 | 0.24824 | 0.050 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.04177 | nldm | slew rise | 1.44158 | 1.44161 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.04177 | nldm | slew fall | 0.20835 | 0.20515 | 0.312 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.04177 | ccs | delay rise | 1.15834 | 1.15851 | 0.003 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.04177 | ccs | delay fall | 0.24762 | 0.24824 | 0.050 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.04177 | ccs | slew rise | 1.44158 | 1.44161 | 0.000 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 0.2491 | 0.04177 | ccs | slew fall | 0.20835 | 0.20515 | 0.312 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.0006577 | nldm | delay rise | 0.43210 | 0.43273 | 0.029 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.0006577 | nldm | delay fall | 0.05864 | 0.05904 | 0.134 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.0006577 | nldm | slew rise | 0.27245 | 0.27291 | 0.033 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.0006577 | nldm | slew fall | 0.15228 | 0.15250 | 0.029 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.0006577 | ccs | delay rise | 0.43210 | 0.43273 | 0.029 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.0006577 | ccs | delay fall | 0.05864 | 0.05904 | 0.134 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.0006577 | ccs | slew rise | 0.27245 | 0.27291 | 0.033 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.0006577 | ccs | slew fall | 0.15228 | 0.15250 | 0.029 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.0005623 | nldm | delay rise | 0.46931 | 0.46985 | 0.023 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.0005623 | nldm | delay fall | 0.04712 | 0.04750 | 0.161 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.0005623 | nldm | slew rise | 0.29118 | 0.29158 | 0.027 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.0005623 | nldm | slew fall | 0.16961 | 0.16979 | 0.021 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.0005623 | ccs | delay rise | 0.46931 | 0.46985 | 0.023 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.0005623 | ccs | delay fall | 0.04712 | 0.04750 | 0.161 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.0005623 | ccs | slew rise | 0.29118 | 0.29158 | 0.027 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.0005623 | ccs | slew fall | 0.16961 | 0.16979 | 0.021 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.006894 | nldm | delay rise | 0.66144 | 0.66694 | 0.165 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.006894 | nldm | delay fall | 0.16919 | 0.17230 | 0.361 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.006894 | nldm | slew rise | 0.45976 | 0.46280 | 0.131 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.006894 | nldm | slew fall | 0.21325 | 0.21488 | 0.151 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.006894 | ccs | delay rise | 0.66144 | 0.66694 | 0.165 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.006894 | ccs | delay fall | 0.16919 | 0.17230 | 0.361 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.006894 | ccs | slew rise | 0.45976 | 0.46280 | 0.131 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.006894 | ccs | slew fall | 0.21325 | 0.21488 | 0.151 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.005895 | nldm | delay rise | 0.69015 | 0.69356 | 0.098 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.005895 | nldm | delay fall | 0.15654 | 0.15849 | 0.246 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.005895 | nldm | slew rise | 0.46680 | 0.46886 | 0.088 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.005895 | nldm | slew fall | 0.22958 | 0.23061 | 0.090 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.005895 | ccs | delay rise | 0.69015 | 0.69356 | 0.098 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.005895 | ccs | delay fall | 0.15654 | 0.15849 | 0.246 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.005895 | ccs | slew rise | 0.46680 | 0.46886 | 0.088 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.005895 | ccs | slew fall | 0.22958 | 0.23061 | 0.090 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.04885 | nldm | delay rise | 1.67132 | 1.67098 | 0.004 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.04885 | nldm | delay fall | 0.51206 | 0.51835 | 0.243 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.04885 | nldm | slew rise | 1.67090 | 1.66482 | 0.073 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.04885 | nldm | slew fall | 0.41682 | 0.42013 | 0.158 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.04885 | ccs | delay rise | 1.67132 | 1.67098 | 0.004 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.04885 | ccs | delay fall | 0.51206 | 0.51835 | 0.243 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.04885 | ccs | slew rise | 1.67090 | 1.66482 | 0.073 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.12 | 0.04885 | ccs | slew fall | 0.41682 | 0.42013 | 0.158 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.04177 | nldm | delay rise | 1.58948 | 1.58875 | 0.009 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.04177 | nldm | delay fall | 0.49773 | 0.50853 | 0.425 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.04177 | nldm | slew rise | 1.46477 | 1.45073 | 0.194 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.04177 | nldm | slew fall | 0.42783 | 0.43326 | 0.251 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.04177 | ccs | delay rise | 1.58948 | 1.58875 | 0.009 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.04177 | ccs | delay fall | 0.49773 | 0.50853 | 0.425 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.04177 | ccs | slew rise | 1.46477 | 1.45073 | 0.194 |
| C1 to Y | negative_unate when !A1&A2&!B1&B2 | 1.323 | 0.04177 | ccs | slew fall | 0.42783 | 0.43326 | 0.251 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.0006577 | nldm | delay rise | 0.13784 | 0.13768 | 0.022 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.0006577 | nldm | delay fall | 0.02274 | 0.02274 | 0.001 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.0006577 | nldm | slew rise | 0.16674 | 0.16674 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.0006577 | nldm | slew fall | 0.02113 | 0.02111 | 0.009 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.0006577 | ccs | delay rise | 0.13784 | 0.13768 | 0.022 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.0006577 | ccs | delay fall | 0.02274 | 0.02274 | 0.001 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.0006577 | ccs | slew rise | 0.16674 | 0.16674 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.0006577 | ccs | slew fall | 0.02113 | 0.02111 | 0.009 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.0005623 | nldm | delay rise | 0.13642 | 0.13622 | 0.030 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.0005623 | nldm | delay fall | 0.02431 | 0.02431 | 0.002 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.0005623 | nldm | slew rise | 0.16357 | 0.16357 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.0005623 | nldm | slew fall | 0.02074 | 0.02066 | 0.042 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.0005623 | ccs | delay rise | 0.13642 | 0.13622 | 0.030 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.0005623 | ccs | delay fall | 0.02431 | 0.02431 | 0.002 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.0005623 | ccs | slew rise | 0.16357 | 0.16357 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.0005623 | ccs | slew fall | 0.02074 | 0.02066 | 0.042 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.006894 | nldm | delay rise | 0.28731 | 0.28743 | 0.008 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.006894 | nldm | delay fall | 0.04355 | 0.04359 | 0.018 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.006894 | nldm | slew rise | 0.36563 | 0.36563 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.006894 | nldm | slew fall | 0.04905 | 0.04905 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.006894 | ccs | delay rise | 0.28731 | 0.28743 | 0.008 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.006894 | ccs | delay fall | 0.04355 | 0.04359 | 0.018 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.006894 | ccs | slew rise | 0.36563 | 0.36563 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.006894 | ccs | slew fall | 0.04905 | 0.04905 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.005895 | nldm | delay rise | 0.26495 | 0.26497 | 0.001 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.005895 | nldm | delay fall | 0.04223 | 0.04225 | 0.013 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.005895 | nldm | slew rise | 0.33393 | 0.33393 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.005895 | nldm | slew fall | 0.04466 | 0.04466 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.005895 | ccs | delay rise | 0.26495 | 0.26497 | 0.001 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.005895 | ccs | delay fall | 0.04223 | 0.04225 | 0.013 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.005895 | ccs | slew rise | 0.33393 | 0.33393 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.005895 | ccs | slew fall | 0.04466 | 0.04466 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.04885 | nldm | delay rise | 1.27034 | 1.26958 | 0.012 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.04885 | nldm | delay fall | 0.18072 | 0.18076 | 0.005 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.04885 | nldm | slew rise | 1.69317 | 1.69317 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.04885 | nldm | slew fall | 0.23216 | 0.23225 | 0.008 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.04885 | ccs | delay rise | 1.27034 | 1.26958 | 0.012 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.04885 | ccs | delay fall | 0.18072 | 0.18076 | 0.005 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.04885 | ccs | slew rise | 1.69317 | 1.69317 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01285 | 0.04885 | ccs | slew fall | 0.23216 | 0.23225 | 0.008 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.04177 | nldm | delay rise | 1.10639 | 1.10637 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.04177 | nldm | delay fall | 0.15950 | 0.15946 | 0.006 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.04177 | nldm | slew rise | 1.46919 | 1.46919 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.04177 | nldm | slew fall | 0.20134 | 0.20139 | 0.005 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.04177 | ccs | delay rise | 1.10640 | 1.10637 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.04177 | ccs | delay fall | 0.15950 | 0.15946 | 0.006 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.04177 | ccs | slew rise | 1.46919 | 1.46919 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.01794 | 0.04177 | ccs | slew fall | 0.20134 | 0.20139 | 0.005 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.0006577 | nldm | delay rise | 0.21083 | 0.21054 | 0.028 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.0006577 | nldm | delay fall | 0.06104 | 0.06149 | 0.148 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.0006577 | nldm | slew rise | 0.16638 | 0.16570 | 0.082 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.0006577 | nldm | slew fall | 0.05903 | 0.05915 | 0.039 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.0006577 | ccs | delay rise | 0.21083 | 0.21054 | 0.028 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.0006577 | ccs | delay fall | 0.06104 | 0.06149 | 0.148 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.0006577 | ccs | slew rise | 0.16638 | 0.16570 | 0.082 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.0006577 | ccs | slew fall | 0.05903 | 0.05915 | 0.039 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.0005623 | nldm | delay rise | 0.22482 | 0.22437 | 0.040 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.0005623 | nldm | delay fall | 0.06297 | 0.06343 | 0.147 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.0005623 | nldm | slew rise | 0.16726 | 0.16653 | 0.087 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.0005623 | nldm | slew fall | 0.06522 | 0.06541 | 0.058 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.0005623 | ccs | delay rise | 0.22482 | 0.22437 | 0.040 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.0005623 | ccs | delay fall | 0.06297 | 0.06343 | 0.147 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.0005623 | ccs | slew rise | 0.16726 | 0.16653 | 0.087 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.0005623 | ccs | slew fall | 0.06522 | 0.06541 | 0.058 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.006894 | nldm | delay rise | 0.35862 | 0.35860 | 0.001 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.006894 | nldm | delay fall | 0.10360 | 0.10519 | 0.303 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.006894 | nldm | slew rise | 0.36440 | 0.36440 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.006894 | nldm | slew fall | 0.08262 | 0.08325 | 0.152 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.006894 | ccs | delay rise | 0.35862 | 0.35860 | 0.001 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.006894 | ccs | delay fall | 0.10360 | 0.10519 | 0.303 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.006894 | ccs | slew rise | 0.36440 | 0.36440 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.006894 | ccs | slew fall | 0.08262 | 0.08325 | 0.152 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.005895 | nldm | delay rise | 0.35022 | 0.35016 | 0.004 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.005895 | nldm | delay fall | 0.10499 | 0.10618 | 0.223 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.005895 | nldm | slew rise | 0.33215 | 0.33123 | 0.056 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.005895 | nldm | slew fall | 0.08741 | 0.08791 | 0.113 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.005895 | ccs | delay rise | 0.35022 | 0.35016 | 0.004 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.005895 | ccs | delay fall | 0.10499 | 0.10618 | 0.223 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.005895 | ccs | slew rise | 0.33215 | 0.33123 | 0.056 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.005895 | ccs | slew fall | 0.08741 | 0.08791 | 0.113 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.04885 | nldm | delay rise | 1.34510 | 1.34523 | 0.002 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.04885 | nldm | delay fall | 0.25696 | 0.25702 | 0.004 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.04885 | nldm | slew rise | 1.69317 | 1.69317 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.04885 | nldm | slew fall | 0.23667 | 0.23474 | 0.164 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.04885 | ccs | delay rise | 1.34510 | 1.34523 | 0.002 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.04885 | ccs | delay fall | 0.25696 | 0.25702 | 0.004 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.04885 | ccs | slew rise | 1.69317 | 1.69317 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2108 | 0.04885 | ccs | slew fall | 0.23667 | 0.23474 | 0.164 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.04177 | nldm | delay rise | 1.19371 | 1.19391 | 0.003 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.04177 | nldm | delay fall | 0.24807 | 0.24867 | 0.049 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.04177 | nldm | slew rise | 1.46919 | 1.46919 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.04177 | nldm | slew fall | 0.21333 | 0.21022 | 0.297 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.04177 | ccs | delay rise | 1.19371 | 1.19391 | 0.003 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.04177 | ccs | delay fall | 0.24807 | 0.24867 | 0.049 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.04177 | ccs | slew rise | 1.46919 | 1.46919 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 0.2491 | 0.04177 | ccs | slew fall | 0.21333 | 0.21022 | 0.297 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.0006577 | nldm | delay rise | 0.49619 | 0.49687 | 0.028 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.0006577 | nldm | delay fall | 0.06131 | 0.06168 | 0.123 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.0006577 | nldm | slew rise | 0.29299 | 0.29299 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.0006577 | nldm | slew fall | 0.17874 | 0.17895 | 0.023 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.0006577 | ccs | delay rise | 0.49619 | 0.49687 | 0.028 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.0006577 | ccs | delay fall | 0.06131 | 0.06168 | 0.123 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.0006577 | ccs | slew rise | 0.29299 | 0.29299 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.0006577 | ccs | slew fall | 0.17874 | 0.17895 | 0.023 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.0005623 | nldm | delay rise | 0.53910 | 0.53974 | 0.024 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.0005623 | nldm | delay fall | 0.05032 | 0.05071 | 0.153 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.0005623 | nldm | slew rise | 0.31334 | 0.31334 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.0005623 | nldm | slew fall | 0.19944 | 0.19963 | 0.019 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.0005623 | ccs | delay rise | 0.53910 | 0.53974 | 0.024 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.0005623 | ccs | delay fall | 0.05032 | 0.05071 | 0.153 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.0005623 | ccs | slew rise | 0.31334 | 0.31334 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.0005623 | ccs | slew fall | 0.19944 | 0.19963 | 0.019 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.006894 | nldm | delay rise | 0.70624 | 0.71099 | 0.134 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.006894 | nldm | delay fall | 0.17091 | 0.17397 | 0.352 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.006894 | nldm | slew rise | 0.47560 | 0.47613 | 0.022 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.006894 | nldm | slew fall | 0.22926 | 0.23049 | 0.107 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.006894 | ccs | delay rise | 0.70624 | 0.71099 | 0.134 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.006894 | ccs | delay fall | 0.17091 | 0.17397 | 0.352 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.006894 | ccs | slew rise | 0.47560 | 0.47613 | 0.022 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.006894 | ccs | slew fall | 0.22926 | 0.23049 | 0.107 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.005895 | nldm | delay rise | 0.74033 | 0.74336 | 0.082 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.005895 | nldm | delay fall | 0.15864 | 0.16055 | 0.238 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.005895 | nldm | slew rise | 0.48298 | 0.48298 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.005895 | nldm | slew fall | 0.24813 | 0.24893 | 0.065 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.005895 | ccs | delay rise | 0.74033 | 0.74336 | 0.082 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.005895 | ccs | delay fall | 0.15864 | 0.16055 | 0.238 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.005895 | ccs | slew rise | 0.48298 | 0.48298 | 0.000 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.005895 | ccs | slew fall | 0.24813 | 0.24893 | 0.065 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.04885 | nldm | delay rise | 1.70655 | 1.70626 | 0.003 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.04885 | nldm | delay fall | 0.51310 | 0.51939 | 0.242 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.04885 | nldm | slew rise | 1.69787 | 1.69286 | 0.059 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.04885 | nldm | slew fall | 0.42359 | 0.42654 | 0.138 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.04885 | ccs | delay rise | 1.70655 | 1.70626 | 0.003 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.04885 | ccs | delay fall | 0.51310 | 0.51939 | 0.242 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.04885 | ccs | slew rise | 1.69787 | 1.69286 | 0.059 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.12 | 0.04885 | ccs | slew fall | 0.42359 | 0.42654 | 0.138 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.04177 | nldm | delay rise | 1.62444 | 1.62382 | 0.008 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.04177 | nldm | delay fall | 0.49898 | 0.50974 | 0.422 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.04177 | nldm | slew rise | 1.48951 | 1.47633 | 0.179 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.04177 | nldm | slew fall | 0.43592 | 0.44105 | 0.233 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.04177 | ccs | delay rise | 1.62444 | 1.62382 | 0.008 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.04177 | ccs | delay fall | 0.49898 | 0.50974 | 0.422 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.04177 | ccs | slew rise | 1.48951 | 1.47633 | 0.179 |
| C1 to Y | negative_unate when (!A1&A2&B1&!B2) | (A1&!A2&!B1&B2) | 1.323 | 0.04177 | ccs | slew fall | 0.43592 | 0.44105 | 0.233 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | delay rise | 0.10973 | 0.10961 | 0.022 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | delay fall | 0.02262 | 0.02262 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | slew rise | 0.13655 | 0.13656 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | nldm | slew fall | 0.02090 | 0.02088 | 0.012 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | delay rise | 0.10973 | 0.10961 | 0.022 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | delay fall | 0.02262 | 0.02262 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | slew rise | 0.13655 | 0.13656 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.0006577 | ccs | slew fall | 0.02090 | 0.02088 | 0.012 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | delay rise | 0.10906 | 0.10890 | 0.030 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | delay fall | 0.02418 | 0.02417 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | slew rise | 0.13372 | 0.13372 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | nldm | slew fall | 0.02052 | 0.02042 | 0.050 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | delay rise | 0.10906 | 0.10890 | 0.030 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | delay fall | 0.02418 | 0.02417 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | slew rise | 0.13372 | 0.13372 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.0005623 | ccs | slew fall | 0.02052 | 0.02042 | 0.050 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | delay rise | 0.23288 | 0.23299 | 0.010 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | delay fall | 0.04346 | 0.04349 | 0.017 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | slew rise | 0.30397 | 0.30415 | 0.012 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | nldm | slew fall | 0.04900 | 0.04905 | 0.020 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | delay rise | 0.23288 | 0.23299 | 0.010 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | delay fall | 0.04346 | 0.04349 | 0.017 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | slew rise | 0.30397 | 0.30415 | 0.012 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.006894 | ccs | slew fall | 0.04900 | 0.04905 | 0.020 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | delay rise | 0.21494 | 0.21496 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | delay fall | 0.04212 | 0.04214 | 0.010 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | slew rise | 0.27751 | 0.27761 | 0.007 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | nldm | slew fall | 0.04458 | 0.04462 | 0.017 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | delay rise | 0.21494 | 0.21496 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | delay fall | 0.04212 | 0.04214 | 0.010 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | slew rise | 0.27751 | 0.27761 | 0.007 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.005895 | ccs | slew fall | 0.04458 | 0.04462 | 0.017 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | delay rise | 1.04204 | 1.04130 | 0.014 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | delay fall | 0.18060 | 0.18062 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | slew rise | 1.40654 | 1.40657 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | nldm | slew fall | 0.23237 | 0.23247 | 0.009 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | delay rise | 1.04204 | 1.04130 | 0.014 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | delay fall | 0.18060 | 0.18062 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | slew rise | 1.40654 | 1.40657 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01285 | 0.04885 | ccs | slew fall | 0.23237 | 0.23247 | 0.009 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | delay rise | 0.90756 | 0.90752 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | delay fall | 0.15938 | 0.15932 | 0.007 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | slew rise | 1.22064 | 1.22071 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | nldm | slew fall | 0.20154 | 0.20160 | 0.006 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | delay rise | 0.90756 | 0.90752 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | delay fall | 0.15938 | 0.15932 | 0.007 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | slew rise | 1.22064 | 1.22071 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.01794 | 0.04177 | ccs | slew fall | 0.20154 | 0.20160 | 0.006 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | delay rise | 0.18856 | 0.18855 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | delay fall | 0.06065 | 0.06109 | 0.146 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | slew rise | 0.13872 | 0.13811 | 0.089 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | nldm | slew fall | 0.05932 | 0.05953 | 0.068 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | delay rise | 0.18856 | 0.18855 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | delay fall | 0.06065 | 0.06109 | 0.146 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | slew rise | 0.13872 | 0.13811 | 0.089 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.0006577 | ccs | slew fall | 0.05932 | 0.05953 | 0.068 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | delay rise | 0.20365 | 0.20426 | 0.060 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | delay fall | 0.06257 | 0.06303 | 0.144 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | slew rise | 0.14125 | 0.14061 | 0.091 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | nldm | slew fall | 0.06559 | 0.06583 | 0.074 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | delay rise | 0.20365 | 0.20426 | 0.060 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | delay fall | 0.06257 | 0.06303 | 0.144 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | slew rise | 0.14125 | 0.14061 | 0.091 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.0005623 | ccs | slew fall | 0.06559 | 0.06583 | 0.074 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | delay rise | 0.30905 | 0.30902 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | delay fall | 0.10329 | 0.10488 | 0.304 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | slew rise | 0.30132 | 0.30065 | 0.045 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | nldm | slew fall | 0.08292 | 0.08356 | 0.154 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | delay rise | 0.30905 | 0.30902 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | delay fall | 0.10329 | 0.10488 | 0.304 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | slew rise | 0.30132 | 0.30065 | 0.045 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.006894 | ccs | slew fall | 0.08292 | 0.08356 | 0.154 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | delay rise | 0.30546 | 0.30538 | 0.005 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | delay fall | 0.10465 | 0.10583 | 0.223 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | slew rise | 0.27539 | 0.27422 | 0.085 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | nldm | slew fall | 0.08777 | 0.08827 | 0.113 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | delay rise | 0.30546 | 0.30538 | 0.005 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | delay fall | 0.10465 | 0.10583 | 0.223 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | slew rise | 0.27539 | 0.27422 | 0.085 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.005895 | ccs | slew fall | 0.08777 | 0.08827 | 0.113 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | delay rise | 1.12097 | 1.12108 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | delay fall | 0.25676 | 0.25681 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | slew rise | 1.40654 | 1.40656 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | nldm | slew fall | 0.23692 | 0.23478 | 0.183 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | delay rise | 1.12097 | 1.12108 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | delay fall | 0.25676 | 0.25681 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | slew rise | 1.40654 | 1.40656 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2108 | 0.04885 | ccs | slew fall | 0.23692 | 0.23478 | 0.183 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | delay rise | 0.99966 | 0.99984 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | delay fall | 0.24786 | 0.24847 | 0.049 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | slew rise | 1.22062 | 1.22072 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | nldm | slew fall | 0.21362 | 0.21029 | 0.317 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | delay rise | 0.99966 | 0.99984 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | delay fall | 0.24786 | 0.24847 | 0.049 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | slew rise | 1.22062 | 1.22072 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 0.2491 | 0.04177 | ccs | slew fall | 0.21362 | 0.21029 | 0.317 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | delay rise | 0.46365 | 0.46428 | 0.027 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | delay fall | 0.06151 | 0.06188 | 0.118 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | slew rise | 0.26944 | 0.26987 | 0.032 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | nldm | slew fall | 0.17958 | 0.17980 | 0.024 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | delay rise | 0.46365 | 0.46428 | 0.027 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | delay fall | 0.06151 | 0.06188 | 0.118 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | slew rise | 0.26944 | 0.26987 | 0.032 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.0006577 | ccs | slew fall | 0.17958 | 0.17980 | 0.024 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | delay rise | 0.50488 | 0.50548 | 0.023 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | delay fall | 0.05077 | 0.05115 | 0.148 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | slew rise | 0.28968 | 0.29013 | 0.031 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | nldm | slew fall | 0.20026 | 0.20047 | 0.022 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | delay rise | 0.50488 | 0.50548 | 0.023 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | delay fall | 0.05077 | 0.05115 | 0.148 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | slew rise | 0.28968 | 0.29013 | 0.031 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.0005623 | ccs | slew fall | 0.20026 | 0.20047 | 0.022 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.006894 | nldm | delay rise | 0.65437 | 0.65888 | 0.137 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.006894 | nldm | delay fall | 0.17071 | 0.17375 | 0.350 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.006894 | nldm | slew rise | 0.42701 | 0.42972 | 0.126 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.006894 | nldm | slew fall | 0.23009 | 0.23132 | 0.107 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.006894 | ccs | delay rise | 0.65437 | 0.65888 | 0.137 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.006894 | ccs | delay fall | 0.17071 | 0.17375 | 0.350 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.006894 | ccs | slew rise | 0.42701 | 0.42972 | 0.126 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.006894 | ccs | slew fall | 0.23009 | 0.23132 | 0.107 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.005895 | nldm | delay rise | 0.68837 | 0.69123 | 0.083 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.005895 | nldm | delay fall | 0.15859 | 0.16049 | 0.236 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.005895 | nldm | slew rise | 0.43836 | 0.44022 | 0.085 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.005895 | nldm | slew fall | 0.24893 | 0.24974 | 0.065 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.005895 | ccs | delay rise | 0.68837 | 0.69123 | 0.083 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.005895 | ccs | delay fall | 0.15859 | 0.16049 | 0.236 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.005895 | ccs | slew rise | 0.43836 | 0.44022 | 0.085 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.005895 | ccs | slew fall | 0.24893 | 0.24974 | 0.065 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.04885 | nldm | delay rise | 1.49551 | 1.49524 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.04885 | nldm | delay fall | 0.51276 | 0.51904 | 0.242 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.04885 | nldm | slew rise | 1.41437 | 1.40718 | 0.102 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.04885 | nldm | slew fall | 0.42417 | 0.42710 | 0.137 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.04885 | ccs | delay rise | 1.49551 | 1.49524 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.04885 | ccs | delay fall | 0.51276 | 0.51904 | 0.242 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.04885 | ccs | slew rise | 1.41437 | 1.40718 | 0.102 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.12 | 0.04885 | ccs | slew fall | 0.42417 | 0.42710 | 0.137 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.04177 | nldm | delay rise | 1.44530 | 1.44475 | 0.008 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.04177 | nldm | delay fall | 0.49862 | 0.50937 | 0.422 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.04177 | nldm | slew rise | 1.25193 | 1.23937 | 0.203 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.04177 | nldm | slew fall | 0.43659 | 0.44170 | 0.232 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.04177 | ccs | delay rise | 1.44530 | 1.44475 | 0.008 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.04177 | ccs | delay fall | 0.49862 | 0.50937 | 0.422 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.04177 | ccs | slew rise | 1.25193 | 1.23937 | 0.203 |
| C1 to Y | negative_unate when A1&!A2&!B1&!B2 | 1.323 | 0.04177 | ccs | slew fall | 0.43659 | 0.44170 | 0.232 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | nldm | delay rise | 0.17021 | 0.17009 | 0.014 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | nldm | delay fall | 0.02288 | 0.02289 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | nldm | slew rise | 0.19129 | 0.19129 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | nldm | slew fall | 0.02559 | 0.02557 | 0.011 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | ccs | delay rise | 0.17021 | 0.17009 | 0.014 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | ccs | delay fall | 0.02288 | 0.02289 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | ccs | slew rise | 0.19129 | 0.19129 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.0006577 | ccs | slew fall | 0.02559 | 0.02557 | 0.011 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | nldm | delay rise | 0.16893 | 0.16877 | 0.019 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | nldm | delay fall | 0.02446 | 0.02445 | 0.005 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | nldm | slew rise | 0.18819 | 0.18820 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | nldm | slew fall | 0.02521 | 0.02512 | 0.043 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | ccs | delay rise | 0.16893 | 0.16877 | 0.019 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | ccs | delay fall | 0.02446 | 0.02445 | 0.005 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | ccs | slew rise | 0.18819 | 0.18820 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.0005623 | ccs | slew fall | 0.02521 | 0.02512 | 0.043 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.006894 | nldm | delay rise | 0.31923 | 0.31935 | 0.007 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.006894 | nldm | delay fall | 0.04376 | 0.04380 | 0.020 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.006894 | nldm | slew rise | 0.38960 | 0.38966 | 0.003 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.006894 | nldm | slew fall | 0.05363 | 0.05367 | 0.013 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.006894 | ccs | delay rise | 0.31923 | 0.31935 | 0.007 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.006894 | ccs | delay fall | 0.04376 | 0.04380 | 0.020 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.006894 | ccs | slew rise | 0.38960 | 0.38966 | 0.003 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.006894 | ccs | slew fall | 0.05363 | 0.05367 | 0.013 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.005895 | nldm | delay rise | 0.29699 | 0.29701 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.005895 | nldm | delay fall | 0.04243 | 0.04246 | 0.015 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.005895 | nldm | slew rise | 0.35796 | 0.35800 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.005895 | nldm | slew fall | 0.04920 | 0.04920 | 0.003 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.005895 | ccs | delay rise | 0.29699 | 0.29701 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.005895 | ccs | delay fall | 0.04243 | 0.04246 | 0.015 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.005895 | ccs | slew rise | 0.35796 | 0.35800 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.005895 | ccs | slew fall | 0.04920 | 0.04920 | 0.003 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.04885 | nldm | delay rise | 1.29987 | 1.29912 | 0.012 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.04885 | nldm | delay fall | 0.18114 | 0.18118 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.04885 | nldm | slew rise | 1.71387 | 1.71394 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.04885 | nldm | slew fall | 0.23730 | 0.23730 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.04885 | ccs | delay rise | 1.29987 | 1.29912 | 0.012 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.04885 | ccs | delay fall | 0.18114 | 0.18118 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.04885 | ccs | slew rise | 1.71387 | 1.71394 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01285 | 0.04885 | ccs | slew fall | 0.23730 | 0.23730 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.04177 | nldm | delay rise | 1.13636 | 1.13636 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.04177 | nldm | delay fall | 0.15989 | 0.15985 | 0.005 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.04177 | nldm | slew rise | 1.49049 | 1.49059 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.04177 | nldm | slew fall | 0.20640 | 0.20636 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.04177 | ccs | delay rise | 1.13636 | 1.13636 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.04177 | ccs | delay fall | 0.15989 | 0.15985 | 0.005 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.04177 | ccs | slew rise | 1.49049 | 1.49059 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.01794 | 0.04177 | ccs | slew fall | 0.20640 | 0.20636 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | nldm | delay rise | 0.24235 | 0.24224 | 0.009 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | nldm | delay fall | 0.06164 | 0.06211 | 0.150 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | nldm | slew rise | 0.18893 | 0.18817 | 0.081 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | nldm | slew fall | 0.06733 | 0.06757 | 0.073 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | ccs | delay rise | 0.24235 | 0.24224 | 0.009 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | ccs | delay fall | 0.06164 | 0.06211 | 0.150 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | ccs | slew rise | 0.18893 | 0.18817 | 0.081 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.0006577 | ccs | slew fall | 0.06733 | 0.06757 | 0.073 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | nldm | delay rise | 0.25564 | 0.25551 | 0.010 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | nldm | delay fall | 0.06367 | 0.06414 | 0.148 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | nldm | slew rise | 0.18818 | 0.18737 | 0.086 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | nldm | slew fall | 0.07453 | 0.07478 | 0.068 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | ccs | delay rise | 0.25564 | 0.25551 | 0.010 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | ccs | delay fall | 0.06367 | 0.06414 | 0.148 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | ccs | slew rise | 0.18818 | 0.18737 | 0.086 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.0005623 | ccs | slew fall | 0.07453 | 0.07478 | 0.068 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.006894 | nldm | delay rise | 0.39064 | 0.39064 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.006894 | nldm | delay fall | 0.10401 | 0.10561 | 0.301 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.006894 | nldm | slew rise | 0.38875 | 0.38923 | 0.025 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.006894 | nldm | slew fall | 0.08839 | 0.08893 | 0.120 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.006894 | ccs | delay rise | 0.39064 | 0.39064 | 0.000 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.006894 | ccs | delay fall | 0.10401 | 0.10561 | 0.301 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.006894 | ccs | slew rise | 0.38875 | 0.38923 | 0.025 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.006894 | ccs | slew fall | 0.08839 | 0.08893 | 0.120 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.005895 | nldm | delay rise | 0.38220 | 0.38214 | 0.003 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.005895 | nldm | delay fall | 0.10548 | 0.10665 | 0.219 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.005895 | nldm | slew rise | 0.35622 | 0.35630 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.005895 | nldm | slew fall | 0.09395 | 0.09440 | 0.095 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.005895 | ccs | delay rise | 0.38220 | 0.38214 | 0.003 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.005895 | ccs | delay fall | 0.10548 | 0.10665 | 0.219 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.005895 | ccs | slew rise | 0.35622 | 0.35630 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.005895 | ccs | slew fall | 0.09395 | 0.09440 | 0.095 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.04885 | nldm | delay rise | 1.37471 | 1.37485 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.04885 | nldm | delay fall | 0.25740 | 0.25744 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.04885 | nldm | slew rise | 1.71389 | 1.71393 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.04885 | nldm | slew fall | 0.24177 | 0.23958 | 0.183 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.04885 | ccs | delay rise | 1.37471 | 1.37485 | 0.002 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.04885 | ccs | delay fall | 0.25740 | 0.25744 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.04885 | ccs | slew rise | 1.71389 | 1.71393 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2108 | 0.04885 | ccs | slew fall | 0.24177 | 0.23958 | 0.183 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.04177 | nldm | delay rise | 1.22377 | 1.22398 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.04177 | nldm | delay fall | 0.24848 | 0.24907 | 0.047 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.04177 | nldm | slew rise | 1.49050 | 1.49058 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.04177 | nldm | slew fall | 0.21841 | 0.21520 | 0.299 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.04177 | ccs | delay rise | 1.22377 | 1.22398 | 0.004 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.04177 | ccs | delay fall | 0.24848 | 0.24907 | 0.047 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.04177 | ccs | slew rise | 1.49050 | 1.49058 | 0.001 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 0.2491 | 0.04177 | ccs | slew fall | 0.21841 | 0.21520 | 0.299 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.0006577 | nldm | delay rise | 0.54989 | 0.55064 | 0.027 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.0006577 | nldm | delay fall | 0.06403 | 0.06439 | 0.114 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.0006577 | nldm | slew rise | 0.31141 | 0.31178 | 0.023 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.0006577 | nldm | slew fall | 0.20285 | 0.20306 | 0.020 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.0006577 | ccs | delay rise | 0.54989 | 0.55064 | 0.027 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.0006577 | ccs | delay fall | 0.06403 | 0.06439 | 0.114 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.0006577 | ccs | slew rise | 0.31141 | 0.31178 | 0.023 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.0006577 | ccs | slew fall | 0.20285 | 0.20306 | 0.020 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.0005623 | nldm | delay rise | 0.59763 | 0.59838 | 0.025 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.0005623 | nldm | delay fall | 0.05360 | 0.05396 | 0.137 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.0005623 | nldm | slew rise | 0.33311 | 0.33349 | 0.023 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.0005623 | nldm | slew fall | 0.22653 | 0.22674 | 0.019 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.0005623 | ccs | delay rise | 0.59763 | 0.59838 | 0.025 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.0005623 | ccs | delay fall | 0.05360 | 0.05396 | 0.137 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.0005623 | ccs | slew rise | 0.33311 | 0.33349 | 0.023 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.0005623 | ccs | slew fall | 0.22653 | 0.22674 | 0.019 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.006894 | nldm | delay rise | 0.74531 | 0.74950 | 0.112 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.006894 | nldm | delay fall | 0.17264 | 0.17563 | 0.340 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.006894 | nldm | slew rise | 0.48963 | 0.49030 | 0.027 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.006894 | nldm | slew fall | 0.24493 | 0.24582 | 0.073 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.006894 | ccs | delay rise | 0.74531 | 0.74950 | 0.112 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.006894 | ccs | delay fall | 0.17264 | 0.17563 | 0.340 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.006894 | ccs | slew rise | 0.48963 | 0.49030 | 0.027 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.006894 | ccs | slew fall | 0.24493 | 0.24582 | 0.073 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.005895 | nldm | delay rise | 0.78401 | 0.78678 | 0.070 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.005895 | nldm | delay fall | 0.16074 | 0.16261 | 0.230 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.005895 | nldm | slew rise | 0.49746 | 0.49911 | 0.066 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.005895 | nldm | slew fall | 0.26622 | 0.26685 | 0.047 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.005895 | ccs | delay rise | 0.78401 | 0.78678 | 0.070 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.005895 | ccs | delay fall | 0.16074 | 0.16261 | 0.230 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.005895 | ccs | slew rise | 0.49746 | 0.49911 | 0.066 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.005895 | ccs | slew fall | 0.26622 | 0.26685 | 0.047 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.04885 | nldm | delay rise | 1.73584 | 1.73558 | 0.003 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.04885 | nldm | delay fall | 0.51409 | 0.52038 | 0.242 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.04885 | nldm | slew rise | 1.71792 | 1.71379 | 0.048 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.04885 | nldm | slew fall | 0.43053 | 0.43331 | 0.128 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.04885 | ccs | delay rise | 1.73584 | 1.73558 | 0.003 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.04885 | ccs | delay fall | 0.51409 | 0.52038 | 0.242 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.04885 | ccs | slew rise | 1.71792 | 1.71379 | 0.048 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.12 | 0.04885 | ccs | slew fall | 0.43053 | 0.43331 | 0.128 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.04177 | nldm | delay rise | 1.65400 | 1.65346 | 0.007 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.04177 | nldm | delay fall | 0.50018 | 0.51092 | 0.420 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.04177 | nldm | slew rise | 1.50848 | 1.49612 | 0.165 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.04177 | nldm | slew fall | 0.44417 | 0.44887 | 0.209 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.04177 | ccs | delay rise | 1.65400 | 1.65346 | 0.007 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.04177 | ccs | delay fall | 0.50018 | 0.51092 | 0.420 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.04177 | ccs | slew rise | 1.50848 | 1.49612 | 0.165 |
| C1 to Y | negative_unate when A1&!A2&B1&!B2 | 1.323 | 0.04177 | ccs | slew fall | 0.44417 | 0.44887 | 0.209 |
