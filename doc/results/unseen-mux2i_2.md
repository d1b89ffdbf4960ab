# Unseen points of sky130_fd_sc_hd__mux2i_2

This page is written by `vorcc unseen --cell sky130_fd_sc_hd__mux2i_2` on commit 15c2f25, 2026-12-20 10:01 UTC, with the project's model header, the netlist build/extracted/sky130_fd_sc_hd__mux2i_2.spice and the library build/lib/tt/vorcc_tt_025C_1v80.lib. Each point lies between grid points that the characterisation simulated, at a slew and load that no fit or refinement ever ran. Every timing group is judged, the default group of each sense and each `when` group. ngspice simulates every side state that the group allows, and the slowest is the reference for a delay, as for a table entry. A slew is judged against the slews of the states whose delays lie within 2.5% or 1 ps of the slowest one, and a slew between them has no error. NLDM values are bilinear lookups. The CCS figures come from the output_current vectors of the four neighbouring grid points, integrated as OpenSTA 3.1.0 does (trapezoids of current from zero, the last sample set to the rail, times linear in voltage between samples), with the times at each output level weighted bilinearly in slew and load. The bound is 5% or 2 ps, whichever is larger, and every figure is given as a share of it.

## Worst error per arc class

| arc class | model | figure | worst of bound | at |
|---|---|---|---|---|
| combinational | ccs | delay fall | 0.426 | S to Y, negative_unate, 0.2197 ns, 0.0006542 pF |
| combinational | ccs | delay rise | 0.428 | S to Y, positive_unate, 1.168 ns, 0.0006542 pF |
| combinational | ccs | slew fall | 0.263 | S to Y, negative_unate, 0.1573 ns, 0.01376 pF |
| combinational | ccs | slew rise | 0.291 | S to Y, negative_unate, 0.2197 ns, 0.0006542 pF |
| combinational | nldm | delay fall | 0.426 | S to Y, negative_unate, 0.2197 ns, 0.0006542 pF |
| combinational | nldm | delay rise | 0.428 | S to Y, positive_unate, 1.168 ns, 0.0006542 pF |
| combinational | nldm | slew fall | 0.263 | S to Y, negative_unate, 0.1573 ns, 0.01376 pF |
| combinational | nldm | slew rise | 0.291 | S to Y, negative_unate, 0.2197 ns, 0.0006542 pF |

## Every point

| arc | group | slew (ns) | load (pF) | model | figure | model (ns) | ngspice (ns) | of bound |
|---|---|---|---|---|---|---|---|---|
| A0 to Y | negative_unate | 0.01285 | 0.0009361 | nldm | delay rise | 0.08684 | 0.08673 | 0.025 |
| A0 to Y | negative_unate | 0.01285 | 0.0009361 | nldm | delay fall | 0.03377 | 0.03377 | 0.000 |
| A0 to Y | negative_unate | 0.01285 | 0.0009361 | nldm | slew rise | 0.09022 | 0.09023 | 0.002 |
| A0 to Y | negative_unate | 0.01285 | 0.0009361 | nldm | slew fall | 0.03068 | 0.03073 | 0.024 |
| A0 to Y | negative_unate | 0.01285 | 0.0009361 | ccs | delay rise | 0.08684 | 0.08673 | 0.025 |
| A0 to Y | negative_unate | 0.01285 | 0.0009361 | ccs | delay fall | 0.03377 | 0.03377 | 0.000 |
| A0 to Y | negative_unate | 0.01285 | 0.0009361 | ccs | slew rise | 0.09022 | 0.09023 | 0.002 |
| A0 to Y | negative_unate | 0.01285 | 0.0009361 | ccs | slew fall | 0.03068 | 0.03073 | 0.024 |
| A0 to Y | negative_unate | 0.01794 | 0.0006542 | nldm | delay rise | 0.08559 | 0.08544 | 0.035 |
| A0 to Y | negative_unate | 0.01794 | 0.0006542 | nldm | delay fall | 0.03459 | 0.03458 | 0.003 |
| A0 to Y | negative_unate | 0.01794 | 0.0006542 | nldm | slew rise | 0.08707 | 0.08708 | 0.003 |
| A0 to Y | negative_unate | 0.01794 | 0.0006542 | nldm | slew fall | 0.02939 | 0.02945 | 0.034 |
| A0 to Y | negative_unate | 0.01794 | 0.0006542 | ccs | delay rise | 0.08559 | 0.08544 | 0.035 |
| A0 to Y | negative_unate | 0.01794 | 0.0006542 | ccs | delay fall | 0.03459 | 0.03458 | 0.003 |
| A0 to Y | negative_unate | 0.01794 | 0.0006542 | ccs | slew rise | 0.08707 | 0.08708 | 0.003 |
| A0 to Y | negative_unate | 0.01794 | 0.0006542 | ccs | slew fall | 0.02939 | 0.02945 | 0.034 |
| A0 to Y | negative_unate | 0.01285 | 0.02464 | nldm | delay rise | 0.28001 | 0.28006 | 0.004 |
| A0 to Y | negative_unate | 0.01285 | 0.02464 | nldm | delay fall | 0.10587 | 0.10594 | 0.013 |
| A0 to Y | negative_unate | 0.01285 | 0.02464 | nldm | slew rise | 0.34665 | 0.34664 | 0.000 |
| A0 to Y | negative_unate | 0.01285 | 0.02464 | nldm | slew fall | 0.12519 | 0.12521 | 0.004 |
| A0 to Y | negative_unate | 0.01285 | 0.02464 | ccs | delay rise | 0.28001 | 0.28006 | 0.004 |
| A0 to Y | negative_unate | 0.01285 | 0.02464 | ccs | delay fall | 0.10587 | 0.10594 | 0.013 |
| A0 to Y | negative_unate | 0.01285 | 0.02464 | ccs | slew rise | 0.34665 | 0.34664 | 0.000 |
| A0 to Y | negative_unate | 0.01285 | 0.02464 | ccs | slew fall | 0.12519 | 0.12521 | 0.004 |
| A0 to Y | negative_unate | 0.01794 | 0.02059 | nldm | delay rise | 0.24973 | 0.24978 | 0.003 |
| A0 to Y | negative_unate | 0.01794 | 0.02059 | nldm | delay fall | 0.09593 | 0.09600 | 0.014 |
| A0 to Y | negative_unate | 0.01794 | 0.02059 | nldm | slew rise | 0.30309 | 0.30308 | 0.001 |
| A0 to Y | negative_unate | 0.01794 | 0.02059 | nldm | slew fall | 0.10925 | 0.10927 | 0.004 |
| A0 to Y | negative_unate | 0.01794 | 0.02059 | ccs | delay rise | 0.24973 | 0.24978 | 0.003 |
| A0 to Y | negative_unate | 0.01794 | 0.02059 | ccs | delay fall | 0.09593 | 0.09600 | 0.014 |
| A0 to Y | negative_unate | 0.01794 | 0.02059 | ccs | slew rise | 0.30309 | 0.30308 | 0.001 |
| A0 to Y | negative_unate | 0.01794 | 0.02059 | ccs | slew fall | 0.10925 | 0.10927 | 0.004 |
| A0 to Y | negative_unate | 0.01285 | 0.09446 | nldm | delay rise | 0.82785 | 0.82792 | 0.002 |
| A0 to Y | negative_unate | 0.01285 | 0.09446 | nldm | delay fall | 0.30628 | 0.30643 | 0.010 |
| A0 to Y | negative_unate | 0.01285 | 0.09446 | nldm | slew rise | 1.09947 | 1.09947 | 0.000 |
| A0 to Y | negative_unate | 0.01285 | 0.09446 | nldm | slew fall | 0.39889 | 0.39891 | 0.001 |
| A0 to Y | negative_unate | 0.01285 | 0.09446 | ccs | delay rise | 0.82785 | 0.82792 | 0.002 |
| A0 to Y | negative_unate | 0.01285 | 0.09446 | ccs | delay fall | 0.30628 | 0.30643 | 0.010 |
| A0 to Y | negative_unate | 0.01285 | 0.09446 | ccs | slew rise | 1.09947 | 1.09947 | 0.000 |
| A0 to Y | negative_unate | 0.01285 | 0.09446 | ccs | slew fall | 0.39889 | 0.39891 | 0.001 |
| A0 to Y | negative_unate | 0.01794 | 0.07896 | nldm | delay rise | 0.70860 | 0.70862 | 0.001 |
| A0 to Y | negative_unate | 0.01794 | 0.07896 | nldm | delay fall | 0.26401 | 0.26409 | 0.005 |
| A0 to Y | negative_unate | 0.01794 | 0.07896 | nldm | slew rise | 0.93236 | 0.93236 | 0.000 |
| A0 to Y | negative_unate | 0.01794 | 0.07896 | nldm | slew fall | 0.33827 | 0.33830 | 0.001 |
| A0 to Y | negative_unate | 0.01794 | 0.07896 | ccs | delay rise | 0.70860 | 0.70862 | 0.001 |
| A0 to Y | negative_unate | 0.01794 | 0.07896 | ccs | delay fall | 0.26401 | 0.26409 | 0.005 |
| A0 to Y | negative_unate | 0.01794 | 0.07896 | ccs | slew rise | 0.93236 | 0.93236 | 0.000 |
| A0 to Y | negative_unate | 0.01794 | 0.07896 | ccs | slew fall | 0.33827 | 0.33830 | 0.001 |
| A0 to Y | negative_unate | 0.32 | 0.0009361 | nldm | delay rise | 0.20597 | 0.20686 | 0.086 |
| A0 to Y | negative_unate | 0.32 | 0.0009361 | nldm | delay fall | 0.09724 | 0.09792 | 0.139 |
| A0 to Y | negative_unate | 0.32 | 0.0009361 | nldm | slew rise | 0.12201 | 0.12305 | 0.168 |
| A0 to Y | negative_unate | 0.32 | 0.0009361 | nldm | slew fall | 0.07379 | 0.07407 | 0.074 |
| A0 to Y | negative_unate | 0.32 | 0.0009361 | ccs | delay rise | 0.20597 | 0.20686 | 0.086 |
| A0 to Y | negative_unate | 0.32 | 0.0009361 | ccs | delay fall | 0.09724 | 0.09792 | 0.139 |
| A0 to Y | negative_unate | 0.32 | 0.0009361 | ccs | slew rise | 0.12201 | 0.12305 | 0.168 |
| A0 to Y | negative_unate | 0.32 | 0.0009361 | ccs | slew fall | 0.07379 | 0.07407 | 0.074 |
| A0 to Y | negative_unate | 0.3782 | 0.0006542 | nldm | delay rise | 0.22165 | 0.22260 | 0.085 |
| A0 to Y | negative_unate | 0.3782 | 0.0006542 | nldm | delay fall | 0.09978 | 0.10050 | 0.143 |
| A0 to Y | negative_unate | 0.3782 | 0.0006542 | nldm | slew rise | 0.12898 | 0.12941 | 0.066 |
| A0 to Y | negative_unate | 0.3782 | 0.0006542 | nldm | slew fall | 0.07983 | 0.08013 | 0.074 |
| A0 to Y | negative_unate | 0.3782 | 0.0006542 | ccs | delay rise | 0.22165 | 0.22260 | 0.085 |
| A0 to Y | negative_unate | 0.3782 | 0.0006542 | ccs | delay fall | 0.09978 | 0.10050 | 0.143 |
| A0 to Y | negative_unate | 0.3782 | 0.0006542 | ccs | slew rise | 0.12898 | 0.12941 | 0.066 |
| A0 to Y | negative_unate | 0.3782 | 0.0006542 | ccs | slew fall | 0.07983 | 0.08013 | 0.074 |
| A0 to Y | negative_unate | 0.32 | 0.02464 | nldm | delay rise | 0.40385 | 0.40377 | 0.004 |
| A0 to Y | negative_unate | 0.32 | 0.02464 | nldm | delay fall | 0.20929 | 0.21110 | 0.171 |
| A0 to Y | negative_unate | 0.32 | 0.02464 | nldm | slew rise | 0.34883 | 0.34698 | 0.106 |
| A0 to Y | negative_unate | 0.32 | 0.02464 | nldm | slew fall | 0.15937 | 0.15932 | 0.005 |
| A0 to Y | negative_unate | 0.32 | 0.02464 | ccs | delay rise | 0.40385 | 0.40377 | 0.004 |
| A0 to Y | negative_unate | 0.32 | 0.02464 | ccs | delay fall | 0.20929 | 0.21110 | 0.171 |
| A0 to Y | negative_unate | 0.32 | 0.02464 | ccs | slew rise | 0.34883 | 0.34698 | 0.106 |
| A0 to Y | negative_unate | 0.32 | 0.02464 | ccs | slew fall | 0.15937 | 0.15932 | 0.005 |
| A0 to Y | negative_unate | 0.3782 | 0.02059 | nldm | delay rise | 0.39655 | 0.39644 | 0.006 |
| A0 to Y | negative_unate | 0.3782 | 0.02059 | nldm | delay fall | 0.20799 | 0.20983 | 0.175 |
| A0 to Y | negative_unate | 0.3782 | 0.02059 | nldm | slew rise | 0.31147 | 0.30965 | 0.118 |
| A0 to Y | negative_unate | 0.3782 | 0.02059 | nldm | slew fall | 0.15915 | 0.15976 | 0.077 |
| A0 to Y | negative_unate | 0.3782 | 0.02059 | ccs | delay rise | 0.39655 | 0.39644 | 0.006 |
| A0 to Y | negative_unate | 0.3782 | 0.02059 | ccs | delay fall | 0.20799 | 0.20983 | 0.175 |
| A0 to Y | negative_unate | 0.3782 | 0.02059 | ccs | slew rise | 0.31147 | 0.30965 | 0.118 |
| A0 to Y | negative_unate | 0.3782 | 0.02059 | ccs | slew fall | 0.15915 | 0.15976 | 0.077 |
| A0 to Y | negative_unate | 0.32 | 0.09446 | nldm | delay rise | 0.95433 | 0.95436 | 0.001 |
| A0 to Y | negative_unate | 0.32 | 0.09446 | nldm | delay fall | 0.41640 | 0.41640 | 0.000 |
| A0 to Y | negative_unate | 0.32 | 0.09446 | nldm | slew rise | 1.09947 | 1.09947 | 0.000 |
| A0 to Y | negative_unate | 0.32 | 0.09446 | nldm | slew fall | 0.40267 | 0.40267 | 0.000 |
| A0 to Y | negative_unate | 0.32 | 0.09446 | ccs | delay rise | 0.95433 | 0.95436 | 0.001 |
| A0 to Y | negative_unate | 0.32 | 0.09446 | ccs | delay fall | 0.41640 | 0.41640 | 0.000 |
| A0 to Y | negative_unate | 0.32 | 0.09446 | ccs | slew rise | 1.09947 | 1.09947 | 0.000 |
| A0 to Y | negative_unate | 0.32 | 0.09446 | ccs | slew fall | 0.40267 | 0.40267 | 0.000 |
| A0 to Y | negative_unate | 0.3782 | 0.07896 | nldm | delay rise | 0.85691 | 0.85690 | 0.000 |
| A0 to Y | negative_unate | 0.3782 | 0.07896 | nldm | delay fall | 0.39296 | 0.39291 | 0.002 |
| A0 to Y | negative_unate | 0.3782 | 0.07896 | nldm | slew rise | 0.93234 | 0.93235 | 0.000 |
| A0 to Y | negative_unate | 0.3782 | 0.07896 | nldm | slew fall | 0.35076 | 0.34839 | 0.136 |
| A0 to Y | negative_unate | 0.3782 | 0.07896 | ccs | delay rise | 0.85691 | 0.85690 | 0.000 |
| A0 to Y | negative_unate | 0.3782 | 0.07896 | ccs | delay fall | 0.39296 | 0.39291 | 0.002 |
| A0 to Y | negative_unate | 0.3782 | 0.07896 | ccs | slew rise | 0.93234 | 0.93235 | 0.000 |
| A0 to Y | negative_unate | 0.3782 | 0.07896 | ccs | slew fall | 0.35076 | 0.34839 | 0.136 |
| A0 to Y | negative_unate | 1.296 | 0.0009361 | nldm | delay rise | 0.44207 | 0.44255 | 0.022 |
| A0 to Y | negative_unate | 1.296 | 0.0009361 | nldm | delay fall | 0.11497 | 0.11538 | 0.071 |
| A0 to Y | negative_unate | 1.296 | 0.0009361 | nldm | slew rise | 0.24506 | 0.24542 | 0.029 |
| A0 to Y | negative_unate | 1.296 | 0.0009361 | nldm | slew fall | 0.17491 | 0.17513 | 0.025 |
| A0 to Y | negative_unate | 1.296 | 0.0009361 | ccs | delay rise | 0.44207 | 0.44255 | 0.022 |
| A0 to Y | negative_unate | 1.296 | 0.0009361 | ccs | delay fall | 0.11497 | 0.11538 | 0.071 |
| A0 to Y | negative_unate | 1.296 | 0.0009361 | ccs | slew rise | 0.24506 | 0.24542 | 0.029 |
| A0 to Y | negative_unate | 1.296 | 0.0009361 | ccs | slew fall | 0.17491 | 0.17513 | 0.025 |
| A0 to Y | negative_unate | 1.409 | 0.0006542 | nldm | delay rise | 0.45749 | 0.45793 | 0.019 |
| A0 to Y | negative_unate | 1.409 | 0.0006542 | nldm | delay fall | 0.10818 | 0.10856 | 0.070 |
| A0 to Y | negative_unate | 1.409 | 0.0006542 | nldm | slew rise | 0.25101 | 0.25130 | 0.023 |
| A0 to Y | negative_unate | 1.409 | 0.0006542 | nldm | slew fall | 0.18121 | 0.18140 | 0.021 |
| A0 to Y | negative_unate | 1.409 | 0.0006542 | ccs | delay rise | 0.45749 | 0.45793 | 0.019 |
| A0 to Y | negative_unate | 1.409 | 0.0006542 | ccs | delay fall | 0.10818 | 0.10856 | 0.070 |
| A0 to Y | negative_unate | 1.409 | 0.0006542 | ccs | slew rise | 0.25101 | 0.25130 | 0.023 |
| A0 to Y | negative_unate | 1.409 | 0.0006542 | ccs | slew fall | 0.18121 | 0.18140 | 0.021 |
| A0 to Y | negative_unate | 1.296 | 0.02464 | nldm | delay rise | 0.78116 | 0.78408 | 0.075 |
| A0 to Y | negative_unate | 1.296 | 0.02464 | nldm | delay fall | 0.34629 | 0.34837 | 0.119 |
| A0 to Y | negative_unate | 1.296 | 0.02464 | nldm | slew rise | 0.50429 | 0.50608 | 0.071 |
| A0 to Y | negative_unate | 1.296 | 0.02464 | nldm | slew fall | 0.33176 | 0.33301 | 0.075 |
| A0 to Y | negative_unate | 1.296 | 0.02464 | ccs | delay rise | 0.78116 | 0.78408 | 0.075 |
| A0 to Y | negative_unate | 1.296 | 0.02464 | ccs | delay fall | 0.34629 | 0.34837 | 0.119 |
| A0 to Y | negative_unate | 1.296 | 0.02464 | ccs | slew rise | 0.50430 | 0.50608 | 0.070 |
| A0 to Y | negative_unate | 1.296 | 0.02464 | ccs | slew fall | 0.33176 | 0.33301 | 0.075 |
| A0 to Y | negative_unate | 1.409 | 0.02059 | nldm | delay rise | 0.76927 | 0.77204 | 0.072 |
| A0 to Y | negative_unate | 1.409 | 0.02059 | nldm | delay fall | 0.32206 | 0.32401 | 0.120 |
| A0 to Y | negative_unate | 1.409 | 0.02059 | nldm | slew rise | 0.48945 | 0.49112 | 0.068 |
| A0 to Y | negative_unate | 1.409 | 0.02059 | nldm | slew fall | 0.32739 | 0.32861 | 0.074 |
| A0 to Y | negative_unate | 1.409 | 0.02059 | ccs | delay rise | 0.76927 | 0.77204 | 0.072 |
| A0 to Y | negative_unate | 1.409 | 0.02059 | ccs | delay fall | 0.32206 | 0.32401 | 0.120 |
| A0 to Y | negative_unate | 1.409 | 0.02059 | ccs | slew rise | 0.48945 | 0.49112 | 0.068 |
| A0 to Y | negative_unate | 1.409 | 0.02059 | ccs | slew fall | 0.32739 | 0.32861 | 0.074 |
| A0 to Y | negative_unate | 1.296 | 0.09446 | nldm | delay rise | 1.37064 | 1.37048 | 0.002 |
| A0 to Y | negative_unate | 1.296 | 0.09446 | nldm | delay fall | 0.70945 | 0.71420 | 0.133 |
| A0 to Y | negative_unate | 1.296 | 0.09446 | nldm | slew rise | 1.13042 | 1.13042 | 0.000 |
| A0 to Y | negative_unate | 1.296 | 0.09446 | nldm | slew fall | 0.58293 | 0.58499 | 0.070 |
| A0 to Y | negative_unate | 1.296 | 0.09446 | ccs | delay rise | 1.37064 | 1.37048 | 0.002 |
| A0 to Y | negative_unate | 1.296 | 0.09446 | ccs | delay fall | 0.70945 | 0.71420 | 0.133 |
| A0 to Y | negative_unate | 1.296 | 0.09446 | ccs | slew rise | 1.13042 | 1.13042 | 0.000 |
| A0 to Y | negative_unate | 1.296 | 0.09446 | ccs | slew fall | 0.58293 | 0.58499 | 0.070 |
| A0 to Y | negative_unate | 1.409 | 0.07896 | nldm | delay rise | 1.29874 | 1.29856 | 0.003 |
| A0 to Y | negative_unate | 1.409 | 0.07896 | nldm | delay fall | 0.66533 | 0.66989 | 0.136 |
| A0 to Y | negative_unate | 1.409 | 0.07896 | nldm | slew rise | 0.99365 | 0.99365 | 0.000 |
| A0 to Y | negative_unate | 1.409 | 0.07896 | nldm | slew fall | 0.55826 | 0.56030 | 0.073 |
| A0 to Y | negative_unate | 1.409 | 0.07896 | ccs | delay rise | 1.29874 | 1.29856 | 0.003 |
| A0 to Y | negative_unate | 1.409 | 0.07896 | ccs | delay fall | 0.66533 | 0.66989 | 0.136 |
| A0 to Y | negative_unate | 1.409 | 0.07896 | ccs | slew rise | 0.99365 | 0.99365 | 0.000 |
| A0 to Y | negative_unate | 1.409 | 0.07896 | ccs | slew fall | 0.55826 | 0.56030 | 0.073 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.0009361 | nldm | delay rise | 0.06222 | 0.06204 | 0.057 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.0009361 | nldm | delay fall | 0.03377 | 0.03377 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.0009361 | nldm | slew rise | 0.10049 | 0.10049 | 0.002 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.0009361 | nldm | slew fall | 0.03068 | 0.03073 | 0.024 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.0009361 | ccs | delay rise | 0.06222 | 0.06204 | 0.057 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.0009361 | ccs | delay fall | 0.03377 | 0.03377 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.0009361 | ccs | slew rise | 0.10048 | 0.10049 | 0.002 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.0009361 | ccs | slew fall | 0.03068 | 0.03073 | 0.024 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.0006542 | nldm | delay rise | 0.06086 | 0.06062 | 0.076 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.0006542 | nldm | delay fall | 0.03459 | 0.03458 | 0.003 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.0006542 | nldm | slew rise | 0.09726 | 0.09728 | 0.003 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.0006542 | nldm | slew fall | 0.02939 | 0.02945 | 0.034 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.0006542 | ccs | delay rise | 0.06086 | 0.06062 | 0.076 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.0006542 | ccs | delay fall | 0.03459 | 0.03458 | 0.003 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.0006542 | ccs | slew rise | 0.09726 | 0.09728 | 0.003 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.0006542 | ccs | slew fall | 0.02939 | 0.02945 | 0.034 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.02464 | nldm | delay rise | 0.25460 | 0.25464 | 0.003 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.02464 | nldm | delay fall | 0.10587 | 0.10594 | 0.013 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.02464 | nldm | slew rise | 0.35804 | 0.35806 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.02464 | nldm | slew fall | 0.12519 | 0.12521 | 0.004 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.02464 | ccs | delay rise | 0.25460 | 0.25464 | 0.003 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.02464 | ccs | delay fall | 0.10587 | 0.10594 | 0.013 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.02464 | ccs | slew rise | 0.35804 | 0.35806 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.02464 | ccs | slew fall | 0.12519 | 0.12521 | 0.004 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.02059 | nldm | delay rise | 0.22442 | 0.22445 | 0.003 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.02059 | nldm | delay fall | 0.09593 | 0.09600 | 0.014 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.02059 | nldm | slew rise | 0.31444 | 0.31447 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.02059 | nldm | slew fall | 0.10925 | 0.10927 | 0.004 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.02059 | ccs | delay rise | 0.22442 | 0.22445 | 0.003 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.02059 | ccs | delay fall | 0.09593 | 0.09600 | 0.014 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.02059 | ccs | slew rise | 0.31444 | 0.31447 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.02059 | ccs | slew fall | 0.10925 | 0.10927 | 0.004 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.09446 | nldm | delay rise | 0.80176 | 0.80182 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.09446 | nldm | delay fall | 0.30628 | 0.30643 | 0.010 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.09446 | nldm | slew rise | 1.11056 | 1.11055 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.09446 | nldm | slew fall | 0.39889 | 0.39891 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.09446 | ccs | delay rise | 0.80176 | 0.80182 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.09446 | ccs | delay fall | 0.30628 | 0.30643 | 0.010 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.09446 | ccs | slew rise | 1.11056 | 1.11055 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.01285 | 0.09446 | ccs | slew fall | 0.39889 | 0.39891 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.07896 | nldm | delay rise | 0.68257 | 0.68258 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.07896 | nldm | delay fall | 0.26401 | 0.26409 | 0.005 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.07896 | nldm | slew rise | 0.94354 | 0.94353 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.07896 | nldm | slew fall | 0.33827 | 0.33830 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.07896 | ccs | delay rise | 0.68257 | 0.68258 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.07896 | ccs | delay fall | 0.26401 | 0.26409 | 0.005 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.07896 | ccs | slew rise | 0.94354 | 0.94353 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.01794 | 0.07896 | ccs | slew fall | 0.33827 | 0.33830 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.0009361 | nldm | delay rise | 0.17147 | 0.17224 | 0.090 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.0009361 | nldm | delay fall | 0.09724 | 0.09792 | 0.139 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.0009361 | nldm | slew rise | 0.14702 | 0.14854 | 0.205 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.0009361 | nldm | slew fall | 0.07379 | 0.07407 | 0.074 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.0009361 | ccs | delay rise | 0.17147 | 0.17224 | 0.090 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.0009361 | ccs | delay fall | 0.09724 | 0.09792 | 0.139 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.0009361 | ccs | slew rise | 0.14702 | 0.14854 | 0.205 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.0009361 | ccs | slew fall | 0.07379 | 0.07407 | 0.074 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.0006542 | nldm | delay rise | 0.18322 | 0.18402 | 0.087 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.0006542 | nldm | delay fall | 0.09978 | 0.10050 | 0.143 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.0006542 | nldm | slew rise | 0.15678 | 0.15744 | 0.084 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.0006542 | nldm | slew fall | 0.07983 | 0.08013 | 0.074 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.0006542 | ccs | delay rise | 0.18322 | 0.18402 | 0.087 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.0006542 | ccs | delay fall | 0.09978 | 0.10050 | 0.143 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.0006542 | ccs | slew rise | 0.15678 | 0.15744 | 0.084 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.0006542 | ccs | slew fall | 0.07983 | 0.08013 | 0.074 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.02464 | nldm | delay rise | 0.37858 | 0.37847 | 0.006 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.02464 | nldm | delay fall | 0.20929 | 0.21110 | 0.171 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.02464 | nldm | slew rise | 0.36201 | 0.36018 | 0.102 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.02464 | nldm | slew fall | 0.15937 | 0.15932 | 0.005 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.02464 | ccs | delay rise | 0.37858 | 0.37847 | 0.006 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.02464 | ccs | delay fall | 0.20929 | 0.21110 | 0.171 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.02464 | ccs | slew rise | 0.36201 | 0.36018 | 0.102 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.02464 | ccs | slew fall | 0.15937 | 0.15932 | 0.005 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.02059 | nldm | delay rise | 0.37158 | 0.37142 | 0.008 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.02059 | nldm | delay fall | 0.20799 | 0.20983 | 0.175 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.02059 | nldm | slew rise | 0.32694 | 0.32508 | 0.115 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.02059 | nldm | slew fall | 0.15915 | 0.15976 | 0.077 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.02059 | ccs | delay rise | 0.37158 | 0.37142 | 0.008 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.02059 | ccs | delay fall | 0.20799 | 0.20983 | 0.175 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.02059 | ccs | slew rise | 0.32694 | 0.32508 | 0.115 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.02059 | ccs | slew fall | 0.15915 | 0.15976 | 0.077 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.09446 | nldm | delay rise | 0.92827 | 0.92829 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.09446 | nldm | delay fall | 0.41640 | 0.41640 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.09446 | nldm | slew rise | 1.11056 | 1.11056 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.09446 | nldm | slew fall | 0.40267 | 0.40035 | 0.116 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.09446 | ccs | delay rise | 0.92827 | 0.92829 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.09446 | ccs | delay fall | 0.41640 | 0.41640 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.09446 | ccs | slew rise | 1.11056 | 1.11056 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.32 | 0.09446 | ccs | slew fall | 0.40267 | 0.40035 | 0.116 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.07896 | nldm | delay rise | 0.83093 | 0.83090 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.07896 | nldm | delay fall | 0.39296 | 0.39291 | 0.002 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.07896 | nldm | slew rise | 0.94352 | 0.94353 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.07896 | nldm | slew fall | 0.35076 | 0.34839 | 0.136 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.07896 | ccs | delay rise | 0.83093 | 0.83090 | 0.001 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.07896 | ccs | delay fall | 0.39296 | 0.39291 | 0.002 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.07896 | ccs | slew rise | 0.94352 | 0.94353 | 0.000 |
| A0 to Y | negative_unate when !A1&!S | 0.3782 | 0.07896 | ccs | slew fall | 0.35076 | 0.34839 | 0.136 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.0009361 | nldm | delay rise | 0.37158 | 0.37197 | 0.021 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.0009361 | nldm | delay fall | 0.11497 | 0.11538 | 0.071 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.0009361 | nldm | slew rise | 0.29617 | 0.29649 | 0.022 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.0009361 | nldm | slew fall | 0.17491 | 0.17513 | 0.025 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.0009361 | ccs | delay rise | 0.37157 | 0.37197 | 0.021 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.0009361 | ccs | delay fall | 0.11497 | 0.11538 | 0.071 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.0009361 | ccs | slew rise | 0.29617 | 0.29649 | 0.022 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.0009361 | ccs | slew fall | 0.17491 | 0.17513 | 0.025 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.0006542 | nldm | delay rise | 0.38313 | 0.38350 | 0.019 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.0006542 | nldm | delay fall | 0.10818 | 0.10856 | 0.070 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.0006542 | nldm | slew rise | 0.30561 | 0.30596 | 0.023 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.0006542 | nldm | slew fall | 0.18121 | 0.18140 | 0.021 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.0006542 | ccs | delay rise | 0.38313 | 0.38350 | 0.019 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.0006542 | ccs | delay fall | 0.10818 | 0.10856 | 0.070 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.0006542 | ccs | slew rise | 0.30561 | 0.30596 | 0.023 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.0006542 | ccs | slew fall | 0.18121 | 0.18140 | 0.021 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.02464 | nldm | delay rise | 0.74453 | 0.74777 | 0.087 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.02464 | nldm | delay fall | 0.34629 | 0.34837 | 0.119 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.02464 | nldm | slew rise | 0.53062 | 0.53221 | 0.060 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.02464 | nldm | slew fall | 0.33176 | 0.33301 | 0.075 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.02464 | ccs | delay rise | 0.74453 | 0.74777 | 0.087 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.02464 | ccs | delay fall | 0.34629 | 0.34837 | 0.119 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.02464 | ccs | slew rise | 0.53062 | 0.53221 | 0.060 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.02464 | ccs | slew fall | 0.33176 | 0.33301 | 0.075 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.02059 | nldm | delay rise | 0.72842 | 0.73148 | 0.084 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.02059 | nldm | delay fall | 0.32206 | 0.32401 | 0.120 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.02059 | nldm | slew rise | 0.51847 | 0.51995 | 0.057 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.02059 | nldm | slew fall | 0.32739 | 0.32861 | 0.074 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.02059 | ccs | delay rise | 0.72842 | 0.73148 | 0.084 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.02059 | ccs | delay fall | 0.32206 | 0.32401 | 0.120 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.02059 | ccs | slew rise | 0.51847 | 0.51995 | 0.057 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.02059 | ccs | slew fall | 0.32739 | 0.32861 | 0.074 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.09446 | nldm | delay rise | 1.34487 | 1.34470 | 0.003 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.09446 | nldm | delay fall | 0.70945 | 0.71420 | 0.133 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.09446 | nldm | slew rise | 1.14524 | 1.14034 | 0.086 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.09446 | nldm | slew fall | 0.58293 | 0.58499 | 0.070 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.09446 | ccs | delay rise | 1.34487 | 1.34470 | 0.003 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.09446 | ccs | delay fall | 0.70945 | 0.71420 | 0.133 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.09446 | ccs | slew rise | 1.14524 | 1.14034 | 0.086 |
| A0 to Y | negative_unate when !A1&!S | 1.296 | 0.09446 | ccs | slew fall | 0.58293 | 0.58499 | 0.070 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.07896 | nldm | delay rise | 1.27306 | 1.27292 | 0.002 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.07896 | nldm | delay fall | 0.66533 | 0.66989 | 0.136 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.07896 | nldm | slew rise | 1.01062 | 1.00590 | 0.094 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.07896 | nldm | slew fall | 0.55826 | 0.56030 | 0.073 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.07896 | ccs | delay rise | 1.27306 | 1.27292 | 0.002 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.07896 | ccs | delay fall | 0.66533 | 0.66989 | 0.136 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.07896 | ccs | slew rise | 1.01062 | 1.00590 | 0.094 |
| A0 to Y | negative_unate when !A1&!S | 1.409 | 0.07896 | ccs | slew fall | 0.55826 | 0.56030 | 0.073 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.0009361 | nldm | delay rise | 0.08684 | 0.08673 | 0.025 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.0009361 | nldm | delay fall | 0.02656 | 0.02654 | 0.008 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.0009361 | nldm | slew rise | 0.09022 | 0.09023 | 0.002 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.0009361 | nldm | slew fall | 0.03255 | 0.03258 | 0.015 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.0009361 | ccs | delay rise | 0.08684 | 0.08673 | 0.025 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.0009361 | ccs | delay fall | 0.02656 | 0.02654 | 0.008 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.0009361 | ccs | slew rise | 0.09022 | 0.09023 | 0.002 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.0009361 | ccs | slew fall | 0.03255 | 0.03258 | 0.015 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.0006542 | nldm | delay rise | 0.08559 | 0.08544 | 0.035 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.0006542 | nldm | delay fall | 0.02739 | 0.02735 | 0.016 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.0006542 | nldm | slew rise | 0.08707 | 0.08708 | 0.003 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.0006542 | nldm | slew fall | 0.03131 | 0.03136 | 0.021 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.0006542 | ccs | delay rise | 0.08559 | 0.08544 | 0.035 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.0006542 | ccs | delay fall | 0.02739 | 0.02735 | 0.016 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.0006542 | ccs | slew rise | 0.08707 | 0.08708 | 0.003 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.0006542 | ccs | slew fall | 0.03131 | 0.03136 | 0.021 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.02464 | nldm | delay rise | 0.28001 | 0.28006 | 0.004 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.02464 | nldm | delay fall | 0.09633 | 0.09637 | 0.008 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.02464 | nldm | slew rise | 0.34665 | 0.34664 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.02464 | nldm | slew fall | 0.12840 | 0.12844 | 0.008 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.02464 | ccs | delay rise | 0.28001 | 0.28006 | 0.004 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.02464 | ccs | delay fall | 0.09633 | 0.09637 | 0.008 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.02464 | ccs | slew rise | 0.34665 | 0.34664 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.02464 | ccs | slew fall | 0.12840 | 0.12844 | 0.008 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.02059 | nldm | delay rise | 0.24973 | 0.24978 | 0.003 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.02059 | nldm | delay fall | 0.08653 | 0.08656 | 0.009 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.02059 | nldm | slew rise | 0.30309 | 0.30308 | 0.001 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.02059 | nldm | slew fall | 0.11226 | 0.11230 | 0.009 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.02059 | ccs | delay rise | 0.24973 | 0.24978 | 0.003 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.02059 | ccs | delay fall | 0.08653 | 0.08656 | 0.009 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.02059 | ccs | slew rise | 0.30309 | 0.30308 | 0.001 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.02059 | ccs | slew fall | 0.11226 | 0.11230 | 0.009 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.09446 | nldm | delay rise | 0.82785 | 0.82792 | 0.002 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.09446 | nldm | delay fall | 0.29635 | 0.29649 | 0.009 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.09446 | nldm | slew rise | 1.09947 | 1.09947 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.09446 | nldm | slew fall | 0.40309 | 0.40313 | 0.002 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.09446 | ccs | delay rise | 0.82785 | 0.82792 | 0.002 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.09446 | ccs | delay fall | 0.29635 | 0.29649 | 0.009 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.09446 | ccs | slew rise | 1.09947 | 1.09947 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.01285 | 0.09446 | ccs | slew fall | 0.40309 | 0.40313 | 0.002 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.07896 | nldm | delay rise | 0.70860 | 0.70862 | 0.001 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.07896 | nldm | delay fall | 0.25406 | 0.25411 | 0.004 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.07896 | nldm | slew rise | 0.93236 | 0.93236 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.07896 | nldm | slew fall | 0.34242 | 0.34247 | 0.003 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.07896 | ccs | delay rise | 0.70860 | 0.70862 | 0.001 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.07896 | ccs | delay fall | 0.25406 | 0.25411 | 0.004 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.07896 | ccs | slew rise | 0.93236 | 0.93236 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.01794 | 0.07896 | ccs | slew fall | 0.34242 | 0.34247 | 0.003 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.0009361 | nldm | delay rise | 0.20597 | 0.20686 | 0.086 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.0009361 | nldm | delay fall | 0.07269 | 0.07326 | 0.155 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.0009361 | nldm | slew rise | 0.12201 | 0.12305 | 0.168 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.0009361 | nldm | slew fall | 0.09256 | 0.09290 | 0.073 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.0009361 | ccs | delay rise | 0.20597 | 0.20686 | 0.086 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.0009361 | ccs | delay fall | 0.07269 | 0.07326 | 0.155 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.0009361 | ccs | slew rise | 0.12201 | 0.12305 | 0.168 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.0009361 | ccs | slew fall | 0.09256 | 0.09290 | 0.073 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.0006542 | nldm | delay rise | 0.22165 | 0.22260 | 0.085 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.0006542 | nldm | delay fall | 0.07230 | 0.07289 | 0.161 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.0006542 | nldm | slew rise | 0.12898 | 0.12941 | 0.066 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.0006542 | nldm | slew fall | 0.10148 | 0.10185 | 0.073 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.0006542 | ccs | delay rise | 0.22165 | 0.22260 | 0.085 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.0006542 | ccs | delay fall | 0.07230 | 0.07289 | 0.161 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.0006542 | ccs | slew rise | 0.12898 | 0.12941 | 0.066 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.0006542 | ccs | slew fall | 0.10148 | 0.10185 | 0.073 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.02464 | nldm | delay rise | 0.40385 | 0.40377 | 0.004 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.02464 | nldm | delay fall | 0.19683 | 0.19871 | 0.189 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.02464 | nldm | slew rise | 0.34883 | 0.34698 | 0.106 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.02464 | nldm | slew fall | 0.16821 | 0.16812 | 0.011 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.02464 | ccs | delay rise | 0.40385 | 0.40377 | 0.004 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.02464 | ccs | delay fall | 0.19683 | 0.19871 | 0.189 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.02464 | ccs | slew rise | 0.34883 | 0.34698 | 0.106 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.02464 | ccs | slew fall | 0.16821 | 0.16812 | 0.011 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.02059 | nldm | delay rise | 0.39655 | 0.39644 | 0.006 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.02059 | nldm | delay fall | 0.19340 | 0.19530 | 0.195 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.02059 | nldm | slew rise | 0.31147 | 0.30965 | 0.118 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.02059 | nldm | slew fall | 0.16963 | 0.17018 | 0.065 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.02059 | ccs | delay rise | 0.39655 | 0.39644 | 0.006 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.02059 | ccs | delay fall | 0.19340 | 0.19530 | 0.195 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.02059 | ccs | slew rise | 0.31147 | 0.30965 | 0.118 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.02059 | ccs | slew fall | 0.16963 | 0.17018 | 0.065 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.09446 | nldm | delay rise | 0.95433 | 0.95436 | 0.001 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.09446 | nldm | delay fall | 0.40654 | 0.40651 | 0.001 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.09446 | nldm | slew rise | 1.09947 | 1.09947 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.09446 | nldm | slew fall | 0.40769 | 0.40534 | 0.116 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.09446 | ccs | delay rise | 0.95433 | 0.95436 | 0.001 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.09446 | ccs | delay fall | 0.40654 | 0.40651 | 0.001 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.09446 | ccs | slew rise | 1.09947 | 1.09947 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.32 | 0.09446 | ccs | slew fall | 0.40769 | 0.40534 | 0.116 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.07896 | nldm | delay rise | 0.85691 | 0.85690 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.07896 | nldm | delay fall | 0.38311 | 0.38304 | 0.004 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.07896 | nldm | slew rise | 0.93234 | 0.93235 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.07896 | nldm | slew fall | 0.35684 | 0.35444 | 0.136 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.07896 | ccs | delay rise | 0.85691 | 0.85690 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.07896 | ccs | delay fall | 0.38311 | 0.38304 | 0.004 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.07896 | ccs | slew rise | 0.93234 | 0.93235 | 0.000 |
| A0 to Y | negative_unate when A1&!S | 0.3782 | 0.07896 | ccs | slew fall | 0.35684 | 0.35444 | 0.136 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.0009361 | nldm | delay rise | 0.44207 | 0.44255 | 0.022 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.0009361 | nldm | delay fall | 0.06264 | 0.06293 | 0.091 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.0009361 | nldm | slew rise | 0.24506 | 0.24542 | 0.029 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.0009361 | nldm | slew fall | 0.22368 | 0.22391 | 0.021 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.0009361 | ccs | delay rise | 0.44207 | 0.44255 | 0.022 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.0009361 | ccs | delay fall | 0.06264 | 0.06293 | 0.091 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.0009361 | ccs | slew rise | 0.24506 | 0.24542 | 0.029 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.0009361 | ccs | slew fall | 0.22368 | 0.22391 | 0.021 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.0006542 | nldm | delay rise | 0.45749 | 0.45793 | 0.019 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.0006542 | nldm | delay fall | 0.05271 | 0.05296 | 0.095 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.0006542 | nldm | slew rise | 0.25101 | 0.25130 | 0.023 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.0006542 | nldm | slew fall | 0.23396 | 0.23416 | 0.017 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.0006542 | ccs | delay rise | 0.45749 | 0.45793 | 0.019 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.0006542 | ccs | delay fall | 0.05271 | 0.05296 | 0.095 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.0006542 | ccs | slew rise | 0.25101 | 0.25130 | 0.023 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.0006542 | ccs | slew fall | 0.23396 | 0.23416 | 0.017 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.02464 | nldm | delay rise | 0.78116 | 0.78408 | 0.075 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.02464 | nldm | delay fall | 0.31965 | 0.32195 | 0.143 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.02464 | nldm | slew rise | 0.50429 | 0.50608 | 0.071 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.02464 | nldm | slew fall | 0.35351 | 0.35455 | 0.059 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.02464 | ccs | delay rise | 0.78116 | 0.78408 | 0.075 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.02464 | ccs | delay fall | 0.31965 | 0.32195 | 0.143 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.02464 | ccs | slew rise | 0.50430 | 0.50608 | 0.070 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.02464 | ccs | slew fall | 0.35351 | 0.35455 | 0.059 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.02059 | nldm | delay rise | 0.76927 | 0.77204 | 0.072 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.02059 | nldm | delay fall | 0.29222 | 0.29441 | 0.149 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.02059 | nldm | slew rise | 0.48945 | 0.49112 | 0.068 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.02059 | nldm | slew fall | 0.35209 | 0.35310 | 0.057 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.02059 | ccs | delay rise | 0.76927 | 0.77204 | 0.072 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.02059 | ccs | delay fall | 0.29222 | 0.29441 | 0.149 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.02059 | ccs | slew rise | 0.48945 | 0.49112 | 0.068 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.02059 | ccs | slew fall | 0.35209 | 0.35310 | 0.057 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.09446 | nldm | delay rise | 1.37064 | 1.37048 | 0.002 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.09446 | nldm | delay fall | 0.69515 | 0.70010 | 0.142 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.09446 | nldm | slew rise | 1.13042 | 1.12574 | 0.083 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.09446 | nldm | slew fall | 0.59451 | 0.59636 | 0.062 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.09446 | ccs | delay rise | 1.37064 | 1.37048 | 0.002 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.09446 | ccs | delay fall | 0.69515 | 0.70010 | 0.142 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.09446 | ccs | slew rise | 1.13042 | 1.12574 | 0.083 |
| A0 to Y | negative_unate when A1&!S | 1.296 | 0.09446 | ccs | slew fall | 0.59451 | 0.59636 | 0.062 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.07896 | nldm | delay rise | 1.29874 | 1.29856 | 0.003 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.07896 | nldm | delay fall | 0.64901 | 0.65377 | 0.146 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.07896 | nldm | slew rise | 0.99365 | 0.98915 | 0.091 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.07896 | nldm | slew fall | 0.57151 | 0.57336 | 0.064 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.07896 | ccs | delay rise | 1.29874 | 1.29856 | 0.003 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.07896 | ccs | delay fall | 0.64901 | 0.65377 | 0.146 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.07896 | ccs | slew rise | 0.99365 | 0.98915 | 0.091 |
| A0 to Y | negative_unate when A1&!S | 1.409 | 0.07896 | ccs | slew fall | 0.57151 | 0.57336 | 0.064 |
| A1 to Y | negative_unate | 0.01285 | 0.0009361 | nldm | delay rise | 0.08496 | 0.08484 | 0.027 |
| A1 to Y | negative_unate | 0.01285 | 0.0009361 | nldm | delay fall | 0.03429 | 0.03429 | 0.002 |
| A1 to Y | negative_unate | 0.01285 | 0.0009361 | nldm | slew rise | 0.08810 | 0.08812 | 0.003 |
| A1 to Y | negative_unate | 0.01285 | 0.0009361 | nldm | slew fall | 0.03012 | 0.03017 | 0.025 |
| A1 to Y | negative_unate | 0.01285 | 0.0009361 | ccs | delay rise | 0.08496 | 0.08484 | 0.027 |
| A1 to Y | negative_unate | 0.01285 | 0.0009361 | ccs | delay fall | 0.03429 | 0.03429 | 0.002 |
| A1 to Y | negative_unate | 0.01285 | 0.0009361 | ccs | slew rise | 0.08810 | 0.08812 | 0.003 |
| A1 to Y | negative_unate | 0.01285 | 0.0009361 | ccs | slew fall | 0.03012 | 0.03017 | 0.025 |
| A1 to Y | negative_unate | 0.01794 | 0.0006542 | nldm | delay rise | 0.08373 | 0.08358 | 0.037 |
| A1 to Y | negative_unate | 0.01794 | 0.0006542 | nldm | delay fall | 0.03509 | 0.03508 | 0.006 |
| A1 to Y | negative_unate | 0.01794 | 0.0006542 | nldm | slew rise | 0.08492 | 0.08493 | 0.003 |
| A1 to Y | negative_unate | 0.01794 | 0.0006542 | nldm | slew fall | 0.02888 | 0.02896 | 0.038 |
| A1 to Y | negative_unate | 0.01794 | 0.0006542 | ccs | delay rise | 0.08373 | 0.08358 | 0.037 |
| A1 to Y | negative_unate | 0.01794 | 0.0006542 | ccs | delay fall | 0.03509 | 0.03508 | 0.007 |
| A1 to Y | negative_unate | 0.01794 | 0.0006542 | ccs | slew rise | 0.08492 | 0.08493 | 0.003 |
| A1 to Y | negative_unate | 0.01794 | 0.0006542 | ccs | slew fall | 0.02888 | 0.02896 | 0.038 |
| A1 to Y | negative_unate | 0.01285 | 0.02464 | nldm | delay rise | 0.27862 | 0.27869 | 0.005 |
| A1 to Y | negative_unate | 0.01285 | 0.02464 | nldm | delay fall | 0.10395 | 0.10401 | 0.011 |
| A1 to Y | negative_unate | 0.01285 | 0.02464 | nldm | slew rise | 0.34421 | 0.34421 | 0.000 |
| A1 to Y | negative_unate | 0.01285 | 0.02464 | nldm | slew fall | 0.12015 | 0.12017 | 0.004 |
| A1 to Y | negative_unate | 0.01285 | 0.02464 | ccs | delay rise | 0.27862 | 0.27869 | 0.005 |
| A1 to Y | negative_unate | 0.01285 | 0.02464 | ccs | delay fall | 0.10395 | 0.10401 | 0.011 |
| A1 to Y | negative_unate | 0.01285 | 0.02464 | ccs | slew rise | 0.34421 | 0.34421 | 0.000 |
| A1 to Y | negative_unate | 0.01285 | 0.02464 | ccs | slew fall | 0.12015 | 0.12017 | 0.004 |
| A1 to Y | negative_unate | 0.01794 | 0.02059 | nldm | delay rise | 0.24835 | 0.24841 | 0.005 |
| A1 to Y | negative_unate | 0.01794 | 0.02059 | nldm | delay fall | 0.09437 | 0.09442 | 0.012 |
| A1 to Y | negative_unate | 0.01794 | 0.02059 | nldm | slew rise | 0.30075 | 0.30075 | 0.000 |
| A1 to Y | negative_unate | 0.01794 | 0.02059 | nldm | slew fall | 0.10493 | 0.10495 | 0.005 |
| A1 to Y | negative_unate | 0.01794 | 0.02059 | ccs | delay rise | 0.24835 | 0.24841 | 0.005 |
| A1 to Y | negative_unate | 0.01794 | 0.02059 | ccs | delay fall | 0.09437 | 0.09442 | 0.012 |
| A1 to Y | negative_unate | 0.01794 | 0.02059 | ccs | slew rise | 0.30075 | 0.30075 | 0.000 |
| A1 to Y | negative_unate | 0.01794 | 0.02059 | ccs | slew fall | 0.10493 | 0.10495 | 0.005 |
| A1 to Y | negative_unate | 0.01285 | 0.09446 | nldm | delay rise | 0.82652 | 0.82659 | 0.002 |
| A1 to Y | negative_unate | 0.01285 | 0.09446 | nldm | delay fall | 0.29751 | 0.29766 | 0.010 |
| A1 to Y | negative_unate | 0.01285 | 0.09446 | nldm | slew rise | 1.09523 | 1.09523 | 0.000 |
| A1 to Y | negative_unate | 0.01285 | 0.09446 | nldm | slew fall | 0.38153 | 0.38155 | 0.001 |
| A1 to Y | negative_unate | 0.01285 | 0.09446 | ccs | delay rise | 0.82652 | 0.82659 | 0.002 |
| A1 to Y | negative_unate | 0.01285 | 0.09446 | ccs | delay fall | 0.29751 | 0.29766 | 0.010 |
| A1 to Y | negative_unate | 0.01285 | 0.09446 | ccs | slew rise | 1.09523 | 1.09523 | 0.000 |
| A1 to Y | negative_unate | 0.01285 | 0.09446 | ccs | slew fall | 0.38153 | 0.38155 | 0.001 |
| A1 to Y | negative_unate | 0.01794 | 0.07896 | nldm | delay rise | 0.70732 | 0.70735 | 0.001 |
| A1 to Y | negative_unate | 0.01794 | 0.07896 | nldm | delay fall | 0.25672 | 0.25678 | 0.005 |
| A1 to Y | negative_unate | 0.01794 | 0.07896 | nldm | slew rise | 0.92852 | 0.92852 | 0.000 |
| A1 to Y | negative_unate | 0.01794 | 0.07896 | nldm | slew fall | 0.32363 | 0.32366 | 0.001 |
| A1 to Y | negative_unate | 0.01794 | 0.07896 | ccs | delay rise | 0.70732 | 0.70735 | 0.001 |
| A1 to Y | negative_unate | 0.01794 | 0.07896 | ccs | delay fall | 0.25672 | 0.25678 | 0.005 |
| A1 to Y | negative_unate | 0.01794 | 0.07896 | ccs | slew rise | 0.92852 | 0.92852 | 0.000 |
| A1 to Y | negative_unate | 0.01794 | 0.07896 | ccs | slew fall | 0.32363 | 0.32366 | 0.001 |
| A1 to Y | negative_unate | 0.32 | 0.0009361 | nldm | delay rise | 0.20453 | 0.20542 | 0.086 |
| A1 to Y | negative_unate | 0.32 | 0.0009361 | nldm | delay fall | 0.09755 | 0.09822 | 0.138 |
| A1 to Y | negative_unate | 0.32 | 0.0009361 | nldm | slew rise | 0.12068 | 0.12158 | 0.147 |
| A1 to Y | negative_unate | 0.32 | 0.0009361 | nldm | slew fall | 0.07321 | 0.07349 | 0.077 |
| A1 to Y | negative_unate | 0.32 | 0.0009361 | ccs | delay rise | 0.20453 | 0.20542 | 0.086 |
| A1 to Y | negative_unate | 0.32 | 0.0009361 | ccs | delay fall | 0.09755 | 0.09822 | 0.138 |
| A1 to Y | negative_unate | 0.32 | 0.0009361 | ccs | slew rise | 0.12068 | 0.12158 | 0.147 |
| A1 to Y | negative_unate | 0.32 | 0.0009361 | ccs | slew fall | 0.07321 | 0.07349 | 0.077 |
| A1 to Y | negative_unate | 0.3782 | 0.0006542 | nldm | delay rise | 0.22001 | 0.22095 | 0.085 |
| A1 to Y | negative_unate | 0.3782 | 0.0006542 | nldm | delay fall | 0.10021 | 0.10092 | 0.141 |
| A1 to Y | negative_unate | 0.3782 | 0.0006542 | nldm | slew rise | 0.12765 | 0.12800 | 0.054 |
| A1 to Y | negative_unate | 0.3782 | 0.0006542 | nldm | slew fall | 0.07933 | 0.07963 | 0.076 |
| A1 to Y | negative_unate | 0.3782 | 0.0006542 | ccs | delay rise | 0.22001 | 0.22095 | 0.085 |
| A1 to Y | negative_unate | 0.3782 | 0.0006542 | ccs | delay fall | 0.10021 | 0.10092 | 0.141 |
| A1 to Y | negative_unate | 0.3782 | 0.0006542 | ccs | slew rise | 0.12765 | 0.12800 | 0.054 |
| A1 to Y | negative_unate | 0.3782 | 0.0006542 | ccs | slew fall | 0.07933 | 0.07963 | 0.076 |
| A1 to Y | negative_unate | 0.32 | 0.02464 | nldm | delay rise | 0.40265 | 0.40257 | 0.004 |
| A1 to Y | negative_unate | 0.32 | 0.02464 | nldm | delay fall | 0.20662 | 0.20839 | 0.170 |
| A1 to Y | negative_unate | 0.32 | 0.02464 | nldm | slew rise | 0.34633 | 0.34448 | 0.108 |
| A1 to Y | negative_unate | 0.32 | 0.02464 | nldm | slew fall | 0.15524 | 0.15537 | 0.017 |
| A1 to Y | negative_unate | 0.32 | 0.02464 | ccs | delay rise | 0.40265 | 0.40257 | 0.004 |
| A1 to Y | negative_unate | 0.32 | 0.02464 | ccs | delay fall | 0.20662 | 0.20839 | 0.170 |
| A1 to Y | negative_unate | 0.32 | 0.02464 | ccs | slew rise | 0.34633 | 0.34448 | 0.108 |
| A1 to Y | negative_unate | 0.32 | 0.02464 | ccs | slew fall | 0.15524 | 0.15537 | 0.017 |
| A1 to Y | negative_unate | 0.3782 | 0.02059 | nldm | delay rise | 0.39540 | 0.39528 | 0.006 |
| A1 to Y | negative_unate | 0.3782 | 0.02059 | nldm | delay fall | 0.20547 | 0.20727 | 0.174 |
| A1 to Y | negative_unate | 0.3782 | 0.02059 | nldm | slew rise | 0.30919 | 0.30737 | 0.118 |
| A1 to Y | negative_unate | 0.3782 | 0.02059 | nldm | slew fall | 0.15567 | 0.15632 | 0.083 |
| A1 to Y | negative_unate | 0.3782 | 0.02059 | ccs | delay rise | 0.39540 | 0.39528 | 0.006 |
| A1 to Y | negative_unate | 0.3782 | 0.02059 | ccs | delay fall | 0.20547 | 0.20727 | 0.174 |
| A1 to Y | negative_unate | 0.3782 | 0.02059 | ccs | slew rise | 0.30919 | 0.30737 | 0.118 |
| A1 to Y | negative_unate | 0.3782 | 0.02059 | ccs | slew fall | 0.15567 | 0.15632 | 0.083 |
| A1 to Y | negative_unate | 0.32 | 0.09446 | nldm | delay rise | 0.95314 | 0.95317 | 0.001 |
| A1 to Y | negative_unate | 0.32 | 0.09446 | nldm | delay fall | 0.40731 | 0.40730 | 0.001 |
| A1 to Y | negative_unate | 0.32 | 0.09446 | nldm | slew rise | 1.09523 | 1.09523 | 0.000 |
| A1 to Y | negative_unate | 0.32 | 0.09446 | nldm | slew fall | 0.38580 | 0.38580 | 0.000 |
| A1 to Y | negative_unate | 0.32 | 0.09446 | ccs | delay rise | 0.95314 | 0.95317 | 0.001 |
| A1 to Y | negative_unate | 0.32 | 0.09446 | ccs | delay fall | 0.40731 | 0.40730 | 0.001 |
| A1 to Y | negative_unate | 0.32 | 0.09446 | ccs | slew rise | 1.09523 | 1.09523 | 0.000 |
| A1 to Y | negative_unate | 0.32 | 0.09446 | ccs | slew fall | 0.38580 | 0.38580 | 0.000 |
| A1 to Y | negative_unate | 0.3782 | 0.07896 | nldm | delay rise | 0.85570 | 0.85569 | 0.000 |
| A1 to Y | negative_unate | 0.3782 | 0.07896 | nldm | delay fall | 0.38543 | 0.38537 | 0.003 |
| A1 to Y | negative_unate | 0.3782 | 0.07896 | nldm | slew rise | 0.92850 | 0.92850 | 0.000 |
| A1 to Y | negative_unate | 0.3782 | 0.07896 | nldm | slew fall | 0.33716 | 0.33484 | 0.139 |
| A1 to Y | negative_unate | 0.3782 | 0.07896 | ccs | delay rise | 0.85570 | 0.85569 | 0.000 |
| A1 to Y | negative_unate | 0.3782 | 0.07896 | ccs | delay fall | 0.38543 | 0.38537 | 0.003 |
| A1 to Y | negative_unate | 0.3782 | 0.07896 | ccs | slew rise | 0.92850 | 0.92850 | 0.000 |
| A1 to Y | negative_unate | 0.3782 | 0.07896 | ccs | slew fall | 0.33716 | 0.33484 | 0.139 |
| A1 to Y | negative_unate | 1.296 | 0.0009361 | nldm | delay rise | 0.43891 | 0.43935 | 0.020 |
| A1 to Y | negative_unate | 1.296 | 0.0009361 | nldm | delay fall | 0.11576 | 0.11620 | 0.075 |
| A1 to Y | negative_unate | 1.296 | 0.0009361 | nldm | slew rise | 0.24332 | 0.24367 | 0.029 |
| A1 to Y | negative_unate | 1.296 | 0.0009361 | nldm | slew fall | 0.17455 | 0.17478 | 0.027 |
| A1 to Y | negative_unate | 1.296 | 0.0009361 | ccs | delay rise | 0.43891 | 0.43935 | 0.020 |
| A1 to Y | negative_unate | 1.296 | 0.0009361 | ccs | delay fall | 0.11576 | 0.11620 | 0.075 |
| A1 to Y | negative_unate | 1.296 | 0.0009361 | ccs | slew rise | 0.24332 | 0.24367 | 0.029 |
| A1 to Y | negative_unate | 1.296 | 0.0009361 | ccs | slew fall | 0.17455 | 0.17478 | 0.027 |
| A1 to Y | negative_unate | 1.409 | 0.0006542 | nldm | delay rise | 0.45421 | 0.45465 | 0.020 |
| A1 to Y | negative_unate | 1.409 | 0.0006542 | nldm | delay fall | 0.10912 | 0.10954 | 0.077 |
| A1 to Y | negative_unate | 1.409 | 0.0006542 | nldm | slew rise | 0.24914 | 0.24951 | 0.029 |
| A1 to Y | negative_unate | 1.409 | 0.0006542 | nldm | slew fall | 0.18096 | 0.18114 | 0.019 |
| A1 to Y | negative_unate | 1.409 | 0.0006542 | ccs | delay rise | 0.45421 | 0.45465 | 0.020 |
| A1 to Y | negative_unate | 1.409 | 0.0006542 | ccs | delay fall | 0.10912 | 0.10954 | 0.077 |
| A1 to Y | negative_unate | 1.409 | 0.0006542 | ccs | slew rise | 0.24914 | 0.24951 | 0.029 |
| A1 to Y | negative_unate | 1.409 | 0.0006542 | ccs | slew fall | 0.18096 | 0.18114 | 0.019 |
| A1 to Y | negative_unate | 1.296 | 0.02464 | nldm | delay rise | 0.77966 | 0.78259 | 0.075 |
| A1 to Y | negative_unate | 1.296 | 0.02464 | nldm | delay fall | 0.34134 | 0.34336 | 0.118 |
| A1 to Y | negative_unate | 1.296 | 0.02464 | nldm | slew rise | 0.50257 | 0.50438 | 0.071 |
| A1 to Y | negative_unate | 1.296 | 0.02464 | nldm | slew fall | 0.32705 | 0.32830 | 0.076 |
| A1 to Y | negative_unate | 1.296 | 0.02464 | ccs | delay rise | 0.77966 | 0.78259 | 0.075 |
| A1 to Y | negative_unate | 1.296 | 0.02464 | ccs | delay fall | 0.34134 | 0.34336 | 0.118 |
| A1 to Y | negative_unate | 1.296 | 0.02464 | ccs | slew rise | 0.50258 | 0.50438 | 0.071 |
| A1 to Y | negative_unate | 1.296 | 0.02464 | ccs | slew fall | 0.32705 | 0.32830 | 0.076 |
| A1 to Y | negative_unate | 1.409 | 0.02059 | nldm | delay rise | 0.76755 | 0.77033 | 0.072 |
| A1 to Y | negative_unate | 1.409 | 0.02059 | nldm | delay fall | 0.31765 | 0.31958 | 0.121 |
| A1 to Y | negative_unate | 1.409 | 0.02059 | nldm | slew rise | 0.48780 | 0.48950 | 0.070 |
| A1 to Y | negative_unate | 1.409 | 0.02059 | nldm | slew fall | 0.32313 | 0.32432 | 0.073 |
| A1 to Y | negative_unate | 1.409 | 0.02059 | ccs | delay rise | 0.76755 | 0.77033 | 0.072 |
| A1 to Y | negative_unate | 1.409 | 0.02059 | ccs | delay fall | 0.31765 | 0.31958 | 0.121 |
| A1 to Y | negative_unate | 1.409 | 0.02059 | ccs | slew rise | 0.48780 | 0.48950 | 0.070 |
| A1 to Y | negative_unate | 1.409 | 0.02059 | ccs | slew fall | 0.32313 | 0.32432 | 0.073 |
| A1 to Y | negative_unate | 1.296 | 0.09446 | nldm | delay rise | 1.36955 | 1.36939 | 0.002 |
| A1 to Y | negative_unate | 1.296 | 0.09446 | nldm | delay fall | 0.69684 | 0.70148 | 0.132 |
| A1 to Y | negative_unate | 1.296 | 0.09446 | nldm | slew rise | 1.12629 | 1.12629 | 0.000 |
| A1 to Y | negative_unate | 1.296 | 0.09446 | nldm | slew fall | 0.56932 | 0.57143 | 0.074 |
| A1 to Y | negative_unate | 1.296 | 0.09446 | ccs | delay rise | 1.36955 | 1.36939 | 0.002 |
| A1 to Y | negative_unate | 1.296 | 0.09446 | ccs | delay fall | 0.69684 | 0.70148 | 0.132 |
| A1 to Y | negative_unate | 1.296 | 0.09446 | ccs | slew rise | 1.12629 | 1.12629 | 0.000 |
| A1 to Y | negative_unate | 1.296 | 0.09446 | ccs | slew fall | 0.56932 | 0.57143 | 0.074 |
| A1 to Y | negative_unate | 1.409 | 0.07896 | nldm | delay rise | 1.29772 | 1.29752 | 0.003 |
| A1 to Y | negative_unate | 1.409 | 0.07896 | nldm | delay fall | 0.65362 | 0.65809 | 0.136 |
| A1 to Y | negative_unate | 1.409 | 0.07896 | nldm | slew rise | 0.99002 | 0.99002 | 0.000 |
| A1 to Y | negative_unate | 1.409 | 0.07896 | nldm | slew fall | 0.54648 | 0.54857 | 0.076 |
| A1 to Y | negative_unate | 1.409 | 0.07896 | ccs | delay rise | 1.29772 | 1.29752 | 0.003 |
| A1 to Y | negative_unate | 1.409 | 0.07896 | ccs | delay fall | 0.65362 | 0.65809 | 0.136 |
| A1 to Y | negative_unate | 1.409 | 0.07896 | ccs | slew rise | 0.99002 | 0.99002 | 0.000 |
| A1 to Y | negative_unate | 1.409 | 0.07896 | ccs | slew fall | 0.54648 | 0.54857 | 0.076 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.0009361 | nldm | delay rise | 0.06214 | 0.06196 | 0.058 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.0009361 | nldm | delay fall | 0.03429 | 0.03429 | 0.002 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.0009361 | nldm | slew rise | 0.10326 | 0.10327 | 0.002 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.0009361 | nldm | slew fall | 0.03012 | 0.03017 | 0.025 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.0009361 | ccs | delay rise | 0.06214 | 0.06196 | 0.058 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.0009361 | ccs | delay fall | 0.03429 | 0.03429 | 0.002 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.0009361 | ccs | slew rise | 0.10326 | 0.10327 | 0.002 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.0009361 | ccs | slew fall | 0.03012 | 0.03017 | 0.025 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.0006542 | nldm | delay rise | 0.06083 | 0.06060 | 0.076 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.0006542 | nldm | delay fall | 0.03509 | 0.03508 | 0.006 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.0006542 | nldm | slew rise | 0.10001 | 0.10002 | 0.002 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.0006542 | nldm | slew fall | 0.02888 | 0.02896 | 0.038 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.0006542 | ccs | delay rise | 0.06083 | 0.06060 | 0.076 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.0006542 | ccs | delay fall | 0.03509 | 0.03508 | 0.007 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.0006542 | ccs | slew rise | 0.10001 | 0.10002 | 0.002 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.0006542 | ccs | slew fall | 0.02888 | 0.02896 | 0.038 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.02464 | nldm | delay rise | 0.25502 | 0.25507 | 0.004 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.02464 | nldm | delay fall | 0.10395 | 0.10401 | 0.011 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.02464 | nldm | slew rise | 0.36005 | 0.36006 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.02464 | nldm | slew fall | 0.12015 | 0.12017 | 0.004 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.02464 | ccs | delay rise | 0.25502 | 0.25507 | 0.004 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.02464 | ccs | delay fall | 0.10395 | 0.10401 | 0.011 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.02464 | ccs | slew rise | 0.36005 | 0.36006 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.02464 | ccs | slew fall | 0.12015 | 0.12017 | 0.004 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.02059 | nldm | delay rise | 0.22484 | 0.22488 | 0.004 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.02059 | nldm | delay fall | 0.09437 | 0.09442 | 0.012 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.02059 | nldm | slew rise | 0.31657 | 0.31659 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.02059 | nldm | slew fall | 0.10493 | 0.10495 | 0.005 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.02059 | ccs | delay rise | 0.22484 | 0.22488 | 0.004 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.02059 | ccs | delay fall | 0.09437 | 0.09442 | 0.012 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.02059 | ccs | slew rise | 0.31657 | 0.31659 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.02059 | ccs | slew fall | 0.10493 | 0.10495 | 0.005 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.09446 | nldm | delay rise | 0.80229 | 0.80235 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.09446 | nldm | delay fall | 0.29751 | 0.29766 | 0.010 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.09446 | nldm | slew rise | 1.11071 | 1.11070 | 0.000 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.09446 | nldm | slew fall | 0.38153 | 0.38155 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.09446 | ccs | delay rise | 0.80229 | 0.80235 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.09446 | ccs | delay fall | 0.29751 | 0.29766 | 0.010 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.09446 | ccs | slew rise | 1.11071 | 1.11070 | 0.000 |
| A1 to Y | negative_unate when !A0&S | 0.01285 | 0.09446 | ccs | slew fall | 0.38153 | 0.38155 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.07896 | nldm | delay rise | 0.68313 | 0.68316 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.07896 | nldm | delay fall | 0.25672 | 0.25678 | 0.005 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.07896 | nldm | slew rise | 0.94409 | 0.94408 | 0.000 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.07896 | nldm | slew fall | 0.32363 | 0.32366 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.07896 | ccs | delay rise | 0.68313 | 0.68316 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.07896 | ccs | delay fall | 0.25672 | 0.25678 | 0.005 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.07896 | ccs | slew rise | 0.94409 | 0.94408 | 0.000 |
| A1 to Y | negative_unate when !A0&S | 0.01794 | 0.07896 | ccs | slew fall | 0.32363 | 0.32366 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.0009361 | nldm | delay rise | 0.17226 | 0.17303 | 0.089 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.0009361 | nldm | delay fall | 0.09755 | 0.09822 | 0.138 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.0009361 | nldm | slew rise | 0.14995 | 0.15193 | 0.260 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.0009361 | nldm | slew fall | 0.07321 | 0.07349 | 0.077 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.0009361 | ccs | delay rise | 0.17226 | 0.17303 | 0.089 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.0009361 | ccs | delay fall | 0.09755 | 0.09822 | 0.138 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.0009361 | ccs | slew rise | 0.14995 | 0.15193 | 0.260 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.0009361 | ccs | slew fall | 0.07321 | 0.07349 | 0.077 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.0006542 | nldm | delay rise | 0.18402 | 0.18482 | 0.086 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.0006542 | nldm | delay fall | 0.10021 | 0.10092 | 0.141 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.0006542 | nldm | slew rise | 0.16023 | 0.16115 | 0.114 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.0006542 | nldm | slew fall | 0.07933 | 0.07963 | 0.076 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.0006542 | ccs | delay rise | 0.18402 | 0.18482 | 0.086 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.0006542 | ccs | delay fall | 0.10021 | 0.10092 | 0.141 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.0006542 | ccs | slew rise | 0.16023 | 0.16115 | 0.114 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.0006542 | ccs | slew fall | 0.07933 | 0.07963 | 0.076 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.02464 | nldm | delay rise | 0.37913 | 0.37901 | 0.006 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.02464 | nldm | delay fall | 0.20662 | 0.20839 | 0.170 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.02464 | nldm | slew rise | 0.36389 | 0.36204 | 0.102 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.02464 | nldm | slew fall | 0.15524 | 0.15537 | 0.017 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.02464 | ccs | delay rise | 0.37913 | 0.37901 | 0.006 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.02464 | ccs | delay fall | 0.20662 | 0.20839 | 0.170 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.02464 | ccs | slew rise | 0.36389 | 0.36204 | 0.102 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.02464 | ccs | slew fall | 0.15524 | 0.15537 | 0.017 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.02059 | nldm | delay rise | 0.37217 | 0.37199 | 0.009 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.02059 | nldm | delay fall | 0.20547 | 0.20727 | 0.174 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.02059 | nldm | slew rise | 0.32894 | 0.32707 | 0.114 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.02059 | nldm | slew fall | 0.15567 | 0.15632 | 0.083 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.02059 | ccs | delay rise | 0.37217 | 0.37199 | 0.009 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.02059 | ccs | delay fall | 0.20547 | 0.20727 | 0.174 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.02059 | ccs | slew rise | 0.32894 | 0.32707 | 0.114 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.02059 | ccs | slew fall | 0.15567 | 0.15632 | 0.083 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.09446 | nldm | delay rise | 0.92889 | 0.92890 | 0.000 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.09446 | nldm | delay fall | 0.40731 | 0.40730 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.09446 | nldm | slew rise | 1.11071 | 1.11071 | 0.000 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.09446 | nldm | slew fall | 0.38580 | 0.38354 | 0.118 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.09446 | ccs | delay rise | 0.92889 | 0.92890 | 0.000 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.09446 | ccs | delay fall | 0.40731 | 0.40730 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.09446 | ccs | slew rise | 1.11071 | 1.11071 | 0.000 |
| A1 to Y | negative_unate when !A0&S | 0.32 | 0.09446 | ccs | slew fall | 0.38580 | 0.38354 | 0.118 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.07896 | nldm | delay rise | 0.83150 | 0.83147 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.07896 | nldm | delay fall | 0.38543 | 0.38537 | 0.003 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.07896 | nldm | slew rise | 0.94408 | 0.94408 | 0.000 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.07896 | nldm | slew fall | 0.33716 | 0.33484 | 0.139 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.07896 | ccs | delay rise | 0.83150 | 0.83147 | 0.001 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.07896 | ccs | delay fall | 0.38543 | 0.38537 | 0.003 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.07896 | ccs | slew rise | 0.94408 | 0.94408 | 0.000 |
| A1 to Y | negative_unate when !A0&S | 0.3782 | 0.07896 | ccs | slew fall | 0.33716 | 0.33484 | 0.139 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.0009361 | nldm | delay rise | 0.37273 | 0.37312 | 0.021 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.0009361 | nldm | delay fall | 0.11576 | 0.11620 | 0.075 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.0009361 | nldm | slew rise | 0.30267 | 0.30298 | 0.020 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.0009361 | nldm | slew fall | 0.17455 | 0.17478 | 0.027 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.0009361 | ccs | delay rise | 0.37273 | 0.37312 | 0.021 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.0009361 | ccs | delay fall | 0.11576 | 0.11620 | 0.075 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.0009361 | ccs | slew rise | 0.30267 | 0.30298 | 0.020 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.0009361 | ccs | slew fall | 0.17455 | 0.17478 | 0.027 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.0006542 | nldm | delay rise | 0.38436 | 0.38473 | 0.019 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.0006542 | nldm | delay fall | 0.10912 | 0.10954 | 0.077 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.0006542 | nldm | slew rise | 0.31253 | 0.31288 | 0.022 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.0006542 | nldm | slew fall | 0.18096 | 0.18114 | 0.019 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.0006542 | ccs | delay rise | 0.38436 | 0.38473 | 0.019 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.0006542 | ccs | delay fall | 0.10912 | 0.10954 | 0.077 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.0006542 | ccs | slew rise | 0.31253 | 0.31288 | 0.022 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.0006542 | ccs | slew fall | 0.18096 | 0.18114 | 0.019 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.02464 | nldm | delay rise | 0.74545 | 0.74869 | 0.087 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.02464 | nldm | delay fall | 0.34134 | 0.34336 | 0.118 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.02464 | nldm | slew rise | 0.53310 | 0.53473 | 0.061 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.02464 | nldm | slew fall | 0.32705 | 0.32830 | 0.076 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.02464 | ccs | delay rise | 0.74545 | 0.74869 | 0.087 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.02464 | ccs | delay fall | 0.34134 | 0.34336 | 0.118 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.02464 | ccs | slew rise | 0.53310 | 0.53473 | 0.061 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.02464 | ccs | slew fall | 0.32705 | 0.32830 | 0.076 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.02059 | nldm | delay rise | 0.72937 | 0.73244 | 0.084 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.02059 | nldm | delay fall | 0.31765 | 0.31958 | 0.121 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.02059 | nldm | slew rise | 0.52148 | 0.52297 | 0.057 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.02059 | nldm | slew fall | 0.32313 | 0.32432 | 0.073 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.02059 | ccs | delay rise | 0.72937 | 0.73244 | 0.084 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.02059 | ccs | delay fall | 0.31765 | 0.31958 | 0.121 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.02059 | ccs | slew rise | 0.52148 | 0.52297 | 0.057 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.02059 | ccs | slew fall | 0.32313 | 0.32432 | 0.073 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.09446 | nldm | delay rise | 1.34557 | 1.34539 | 0.003 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.09446 | nldm | delay fall | 0.69684 | 0.70148 | 0.132 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.09446 | nldm | slew rise | 1.14532 | 1.14042 | 0.086 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.09446 | nldm | slew fall | 0.56932 | 0.57143 | 0.074 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.09446 | ccs | delay rise | 1.34557 | 1.34539 | 0.003 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.09446 | ccs | delay fall | 0.69684 | 0.70148 | 0.132 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.09446 | ccs | slew rise | 1.14532 | 1.14042 | 0.086 |
| A1 to Y | negative_unate when !A0&S | 1.296 | 0.09446 | ccs | slew fall | 0.56932 | 0.57143 | 0.074 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.07896 | nldm | delay rise | 1.27383 | 1.27367 | 0.002 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.07896 | nldm | delay fall | 0.65362 | 0.65809 | 0.136 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.07896 | nldm | slew rise | 1.01109 | 1.00639 | 0.093 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.07896 | nldm | slew fall | 0.54648 | 0.54857 | 0.076 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.07896 | ccs | delay rise | 1.27383 | 1.27367 | 0.002 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.07896 | ccs | delay fall | 0.65362 | 0.65809 | 0.136 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.07896 | ccs | slew rise | 1.01109 | 1.00639 | 0.093 |
| A1 to Y | negative_unate when !A0&S | 1.409 | 0.07896 | ccs | slew fall | 0.54648 | 0.54857 | 0.076 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.0009361 | nldm | delay rise | 0.08496 | 0.08484 | 0.027 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.0009361 | nldm | delay fall | 0.02682 | 0.02680 | 0.011 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.0009361 | nldm | slew rise | 0.08810 | 0.08812 | 0.003 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.0009361 | nldm | slew fall | 0.02979 | 0.02982 | 0.015 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.0009361 | ccs | delay rise | 0.08496 | 0.08484 | 0.027 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.0009361 | ccs | delay fall | 0.02682 | 0.02680 | 0.011 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.0009361 | ccs | slew rise | 0.08810 | 0.08812 | 0.003 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.0009361 | ccs | slew fall | 0.02979 | 0.02982 | 0.015 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.0006542 | nldm | delay rise | 0.08373 | 0.08358 | 0.037 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.0006542 | nldm | delay fall | 0.02762 | 0.02757 | 0.021 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.0006542 | nldm | slew rise | 0.08492 | 0.08493 | 0.003 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.0006542 | nldm | slew fall | 0.02859 | 0.02863 | 0.020 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.0006542 | ccs | delay rise | 0.08373 | 0.08358 | 0.037 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.0006542 | ccs | delay fall | 0.02762 | 0.02757 | 0.021 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.0006542 | ccs | slew rise | 0.08492 | 0.08493 | 0.003 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.0006542 | ccs | slew fall | 0.02859 | 0.02863 | 0.020 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.02464 | nldm | delay rise | 0.27862 | 0.27869 | 0.005 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.02464 | nldm | delay fall | 0.09431 | 0.09434 | 0.006 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.02464 | nldm | slew rise | 0.34421 | 0.34421 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.02464 | nldm | slew fall | 0.12158 | 0.12163 | 0.008 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.02464 | ccs | delay rise | 0.27862 | 0.27869 | 0.005 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.02464 | ccs | delay fall | 0.09431 | 0.09434 | 0.006 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.02464 | ccs | slew rise | 0.34421 | 0.34421 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.02464 | ccs | slew fall | 0.12158 | 0.12163 | 0.008 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.02059 | nldm | delay rise | 0.24835 | 0.24841 | 0.005 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.02059 | nldm | delay fall | 0.08485 | 0.08488 | 0.007 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.02059 | nldm | slew rise | 0.30075 | 0.30075 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.02059 | nldm | slew fall | 0.10616 | 0.10620 | 0.008 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.02059 | ccs | delay rise | 0.24835 | 0.24841 | 0.005 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.02059 | ccs | delay fall | 0.08485 | 0.08488 | 0.007 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.02059 | ccs | slew rise | 0.30075 | 0.30075 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.02059 | ccs | slew fall | 0.10616 | 0.10620 | 0.008 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.09446 | nldm | delay rise | 0.82652 | 0.82659 | 0.002 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.09446 | nldm | delay fall | 0.28744 | 0.28757 | 0.009 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.09446 | nldm | slew rise | 1.09523 | 1.09523 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.09446 | nldm | slew fall | 0.38409 | 0.38412 | 0.002 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.09446 | ccs | delay rise | 0.82652 | 0.82659 | 0.002 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.09446 | ccs | delay fall | 0.28744 | 0.28757 | 0.009 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.09446 | ccs | slew rise | 1.09523 | 1.09523 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.01285 | 0.09446 | ccs | slew fall | 0.38409 | 0.38412 | 0.002 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.07896 | nldm | delay rise | 0.70732 | 0.70735 | 0.001 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.07896 | nldm | delay fall | 0.24662 | 0.24667 | 0.004 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.07896 | nldm | slew rise | 0.92852 | 0.92852 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.07896 | nldm | slew fall | 0.32613 | 0.32617 | 0.003 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.07896 | ccs | delay rise | 0.70732 | 0.70735 | 0.001 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.07896 | ccs | delay fall | 0.24662 | 0.24667 | 0.004 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.07896 | ccs | slew rise | 0.92852 | 0.92852 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.01794 | 0.07896 | ccs | slew fall | 0.32613 | 0.32617 | 0.003 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.0009361 | nldm | delay rise | 0.20453 | 0.20542 | 0.086 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.0009361 | nldm | delay fall | 0.07227 | 0.07283 | 0.155 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.0009361 | nldm | slew rise | 0.12068 | 0.12158 | 0.147 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.0009361 | nldm | slew fall | 0.08938 | 0.08972 | 0.077 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.0009361 | ccs | delay rise | 0.20453 | 0.20542 | 0.086 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.0009361 | ccs | delay fall | 0.07227 | 0.07283 | 0.155 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.0009361 | ccs | slew rise | 0.12068 | 0.12158 | 0.147 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.0009361 | ccs | slew fall | 0.08938 | 0.08972 | 0.077 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.0006542 | nldm | delay rise | 0.22001 | 0.22095 | 0.085 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.0006542 | nldm | delay fall | 0.07189 | 0.07247 | 0.160 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.0006542 | nldm | slew rise | 0.12765 | 0.12800 | 0.054 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.0006542 | nldm | slew fall | 0.09814 | 0.09852 | 0.077 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.0006542 | ccs | delay rise | 0.22001 | 0.22095 | 0.085 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.0006542 | ccs | delay fall | 0.07189 | 0.07247 | 0.160 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.0006542 | ccs | slew rise | 0.12765 | 0.12800 | 0.054 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.0006542 | ccs | slew fall | 0.09814 | 0.09852 | 0.077 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.02464 | nldm | delay rise | 0.40265 | 0.40257 | 0.004 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.02464 | nldm | delay fall | 0.19374 | 0.19558 | 0.188 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.02464 | nldm | slew rise | 0.34633 | 0.34448 | 0.108 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.02464 | nldm | slew fall | 0.16248 | 0.16266 | 0.022 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.02464 | ccs | delay rise | 0.40265 | 0.40257 | 0.004 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.02464 | ccs | delay fall | 0.19374 | 0.19558 | 0.188 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.02464 | ccs | slew rise | 0.34633 | 0.34448 | 0.108 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.02464 | ccs | slew fall | 0.16248 | 0.16266 | 0.022 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.02059 | nldm | delay rise | 0.39540 | 0.39528 | 0.006 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.02059 | nldm | delay fall | 0.19038 | 0.19224 | 0.194 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.02059 | nldm | slew rise | 0.30919 | 0.30737 | 0.118 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.02059 | nldm | slew fall | 0.16448 | 0.16508 | 0.074 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.02059 | ccs | delay rise | 0.39540 | 0.39528 | 0.006 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.02059 | ccs | delay fall | 0.19038 | 0.19224 | 0.194 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.02059 | ccs | slew rise | 0.30919 | 0.30737 | 0.118 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.02059 | ccs | slew fall | 0.16448 | 0.16508 | 0.074 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.09446 | nldm | delay rise | 0.95314 | 0.95317 | 0.001 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.09446 | nldm | delay fall | 0.39727 | 0.39723 | 0.002 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.09446 | nldm | slew rise | 1.09523 | 1.09523 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.09446 | nldm | slew fall | 0.38931 | 0.38697 | 0.121 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.09446 | ccs | delay rise | 0.95314 | 0.95317 | 0.001 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.09446 | ccs | delay fall | 0.39727 | 0.39723 | 0.002 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.09446 | ccs | slew rise | 1.09523 | 1.09523 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.32 | 0.09446 | ccs | slew fall | 0.38931 | 0.38697 | 0.121 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.07896 | nldm | delay rise | 0.85570 | 0.85569 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.07896 | nldm | delay fall | 0.37540 | 0.37532 | 0.004 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.07896 | nldm | slew rise | 0.92850 | 0.92850 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.07896 | nldm | slew fall | 0.34170 | 0.33930 | 0.141 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.07896 | ccs | delay rise | 0.85570 | 0.85569 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.07896 | ccs | delay fall | 0.37540 | 0.37532 | 0.004 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.07896 | ccs | slew rise | 0.92850 | 0.92850 | 0.000 |
| A1 to Y | negative_unate when A0&S | 0.3782 | 0.07896 | ccs | slew fall | 0.34170 | 0.33930 | 0.141 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.0009361 | nldm | delay rise | 0.43891 | 0.43935 | 0.020 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.0009361 | nldm | delay fall | 0.06138 | 0.06172 | 0.108 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.0009361 | nldm | slew rise | 0.24332 | 0.24367 | 0.029 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.0009361 | nldm | slew fall | 0.21840 | 0.21863 | 0.021 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.0009361 | ccs | delay rise | 0.43891 | 0.43935 | 0.020 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.0009361 | ccs | delay fall | 0.06138 | 0.06172 | 0.109 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.0009361 | ccs | slew rise | 0.24332 | 0.24367 | 0.029 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.0009361 | ccs | slew fall | 0.21840 | 0.21863 | 0.021 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.0006542 | nldm | delay rise | 0.45421 | 0.45465 | 0.020 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.0006542 | nldm | delay fall | 0.05142 | 0.05170 | 0.106 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.0006542 | nldm | slew rise | 0.24914 | 0.24951 | 0.029 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.0006542 | nldm | slew fall | 0.22848 | 0.22866 | 0.016 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.0006542 | ccs | delay rise | 0.45421 | 0.45465 | 0.020 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.0006542 | ccs | delay fall | 0.05142 | 0.05170 | 0.106 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.0006542 | ccs | slew rise | 0.24914 | 0.24951 | 0.029 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.0006542 | ccs | slew fall | 0.22848 | 0.22866 | 0.016 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.02464 | nldm | delay rise | 0.77966 | 0.78259 | 0.075 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.02464 | nldm | delay fall | 0.31360 | 0.31587 | 0.144 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.02464 | nldm | slew rise | 0.50257 | 0.50438 | 0.071 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.02464 | nldm | slew fall | 0.34644 | 0.34746 | 0.059 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.02464 | ccs | delay rise | 0.77966 | 0.78259 | 0.075 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.02464 | ccs | delay fall | 0.31360 | 0.31587 | 0.144 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.02464 | ccs | slew rise | 0.50258 | 0.50438 | 0.071 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.02464 | ccs | slew fall | 0.34644 | 0.34746 | 0.059 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.02059 | nldm | delay rise | 0.76755 | 0.77033 | 0.072 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.02059 | nldm | delay fall | 0.28660 | 0.28872 | 0.147 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.02059 | nldm | slew rise | 0.48780 | 0.48950 | 0.070 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.02059 | nldm | slew fall | 0.34526 | 0.34627 | 0.058 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.02059 | ccs | delay rise | 0.76755 | 0.77033 | 0.072 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.02059 | ccs | delay fall | 0.28660 | 0.28872 | 0.147 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.02059 | ccs | slew rise | 0.48780 | 0.48950 | 0.070 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.02059 | ccs | slew fall | 0.34526 | 0.34627 | 0.058 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.09446 | nldm | delay rise | 1.36955 | 1.36939 | 0.002 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.09446 | nldm | delay fall | 0.68190 | 0.68676 | 0.142 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.09446 | nldm | slew rise | 1.12629 | 1.12157 | 0.084 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.09446 | nldm | slew fall | 0.57938 | 0.58135 | 0.068 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.09446 | ccs | delay rise | 1.36955 | 1.36939 | 0.002 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.09446 | ccs | delay fall | 0.68190 | 0.68676 | 0.142 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.09446 | ccs | slew rise | 1.12629 | 1.12157 | 0.084 |
| A1 to Y | negative_unate when A0&S | 1.296 | 0.09446 | ccs | slew fall | 0.57938 | 0.58135 | 0.068 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.07896 | nldm | delay rise | 1.29772 | 1.29752 | 0.003 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.07896 | nldm | delay fall | 0.63657 | 0.64123 | 0.146 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.07896 | nldm | slew rise | 0.99002 | 0.98554 | 0.091 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.07896 | nldm | slew fall | 0.55808 | 0.56005 | 0.070 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.07896 | ccs | delay rise | 1.29772 | 1.29752 | 0.003 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.07896 | ccs | delay fall | 0.63657 | 0.64123 | 0.146 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.07896 | ccs | slew rise | 0.99002 | 0.98554 | 0.091 |
| A1 to Y | negative_unate when A0&S | 1.409 | 0.07896 | ccs | slew fall | 0.55808 | 0.56005 | 0.070 |
| S to Y | positive_unate | 0.01285 | 0.0009361 | nldm | delay rise | 0.13531 | 0.13531 | 0.001 |
| S to Y | positive_unate | 0.01285 | 0.0009361 | nldm | delay fall | 0.11697 | 0.11692 | 0.009 |
| S to Y | positive_unate | 0.01285 | 0.0009361 | nldm | slew rise | 0.08847 | 0.08847 | 0.001 |
| S to Y | positive_unate | 0.01285 | 0.0009361 | nldm | slew fall | 0.03577 | 0.03577 | 0.001 |
| S to Y | positive_unate | 0.01285 | 0.0009361 | ccs | delay rise | 0.13531 | 0.13531 | 0.001 |
| S to Y | positive_unate | 0.01285 | 0.0009361 | ccs | delay fall | 0.11697 | 0.11692 | 0.009 |
| S to Y | positive_unate | 0.01285 | 0.0009361 | ccs | slew rise | 0.08847 | 0.08847 | 0.001 |
| S to Y | positive_unate | 0.01285 | 0.0009361 | ccs | slew fall | 0.03577 | 0.03577 | 0.001 |
| S to Y | positive_unate | 0.01794 | 0.0006542 | nldm | delay rise | 0.13459 | 0.13458 | 0.002 |
| S to Y | positive_unate | 0.01794 | 0.0006542 | nldm | delay fall | 0.11788 | 0.11781 | 0.011 |
| S to Y | positive_unate | 0.01794 | 0.0006542 | nldm | slew rise | 0.08537 | 0.08537 | 0.000 |
| S to Y | positive_unate | 0.01794 | 0.0006542 | nldm | slew fall | 0.03465 | 0.03465 | 0.000 |
| S to Y | positive_unate | 0.01794 | 0.0006542 | ccs | delay rise | 0.13459 | 0.13458 | 0.002 |
| S to Y | positive_unate | 0.01794 | 0.0006542 | ccs | delay fall | 0.11788 | 0.11781 | 0.011 |
| S to Y | positive_unate | 0.01794 | 0.0006542 | ccs | slew rise | 0.08537 | 0.08537 | 0.000 |
| S to Y | positive_unate | 0.01794 | 0.0006542 | ccs | slew fall | 0.03465 | 0.03465 | 0.000 |
| S to Y | positive_unate | 0.01285 | 0.01376 | nldm | delay rise | 0.24027 | 0.24051 | 0.020 |
| S to Y | positive_unate | 0.01285 | 0.01376 | nldm | delay fall | 0.15886 | 0.15907 | 0.027 |
| S to Y | positive_unate | 0.01285 | 0.01376 | nldm | slew rise | 0.22718 | 0.22723 | 0.005 |
| S to Y | positive_unate | 0.01285 | 0.01376 | nldm | slew fall | 0.08540 | 0.08540 | 0.000 |
| S to Y | positive_unate | 0.01285 | 0.01376 | ccs | delay rise | 0.24027 | 0.24051 | 0.020 |
| S to Y | positive_unate | 0.01285 | 0.01376 | ccs | delay fall | 0.15886 | 0.15907 | 0.027 |
| S to Y | positive_unate | 0.01285 | 0.01376 | ccs | slew rise | 0.22718 | 0.22723 | 0.005 |
| S to Y | positive_unate | 0.01285 | 0.01376 | ccs | slew fall | 0.08540 | 0.08540 | 0.000 |
| S to Y | positive_unate | 0.01794 | 0.009616 | nldm | delay rise | 0.20886 | 0.20907 | 0.019 |
| S to Y | positive_unate | 0.01794 | 0.009616 | nldm | delay fall | 0.14806 | 0.14822 | 0.021 |
| S to Y | positive_unate | 0.01794 | 0.009616 | nldm | slew rise | 0.18254 | 0.18259 | 0.005 |
| S to Y | positive_unate | 0.01794 | 0.009616 | nldm | slew fall | 0.06946 | 0.06946 | 0.001 |
| S to Y | positive_unate | 0.01794 | 0.009616 | ccs | delay rise | 0.20886 | 0.20907 | 0.019 |
| S to Y | positive_unate | 0.01794 | 0.009616 | ccs | delay fall | 0.14806 | 0.14822 | 0.021 |
| S to Y | positive_unate | 0.01794 | 0.009616 | ccs | slew rise | 0.18254 | 0.18259 | 0.005 |
| S to Y | positive_unate | 0.01794 | 0.009616 | ccs | slew fall | 0.06946 | 0.06946 | 0.001 |
| S to Y | positive_unate | 0.01285 | 0.08258 | nldm | delay rise | 0.78068 | 0.78080 | 0.003 |
| S to Y | positive_unate | 0.01285 | 0.08258 | nldm | delay fall | 0.35820 | 0.35824 | 0.002 |
| S to Y | positive_unate | 0.01285 | 0.08258 | nldm | slew rise | 0.96738 | 0.96739 | 0.000 |
| S to Y | positive_unate | 0.01285 | 0.08258 | nldm | slew fall | 0.35280 | 0.35266 | 0.008 |
| S to Y | positive_unate | 0.01285 | 0.08258 | ccs | delay rise | 0.78068 | 0.78080 | 0.003 |
| S to Y | positive_unate | 0.01285 | 0.08258 | ccs | delay fall | 0.35820 | 0.35824 | 0.002 |
| S to Y | positive_unate | 0.01285 | 0.08258 | ccs | slew rise | 0.96738 | 0.96739 | 0.000 |
| S to Y | positive_unate | 0.01285 | 0.08258 | ccs | slew fall | 0.35280 | 0.35266 | 0.008 |
| S to Y | positive_unate | 0.01794 | 0.05771 | nldm | delay rise | 0.58788 | 0.58800 | 0.004 |
| S to Y | positive_unate | 0.01794 | 0.05771 | nldm | delay fall | 0.28903 | 0.28912 | 0.006 |
| S to Y | positive_unate | 0.01794 | 0.05771 | nldm | slew rise | 0.69988 | 0.69987 | 0.000 |
| S to Y | positive_unate | 0.01794 | 0.05771 | nldm | slew fall | 0.25578 | 0.25565 | 0.010 |
| S to Y | positive_unate | 0.01794 | 0.05771 | ccs | delay rise | 0.58788 | 0.58800 | 0.004 |
| S to Y | positive_unate | 0.01794 | 0.05771 | ccs | delay fall | 0.28903 | 0.28912 | 0.006 |
| S to Y | positive_unate | 0.01794 | 0.05771 | ccs | slew rise | 0.69988 | 0.69987 | 0.000 |
| S to Y | positive_unate | 0.01794 | 0.05771 | ccs | slew fall | 0.25578 | 0.25565 | 0.010 |
| S to Y | positive_unate | 0.1573 | 0.0009361 | nldm | delay rise | 0.17780 | 0.17957 | 0.197 |
| S to Y | positive_unate | 0.1573 | 0.0009361 | nldm | delay fall | 0.18082 | 0.18192 | 0.121 |
| S to Y | positive_unate | 0.1573 | 0.0009361 | nldm | slew rise | 0.08851 | 0.08854 | 0.008 |
| S to Y | positive_unate | 0.1573 | 0.0009361 | nldm | slew fall | 0.03609 | 0.03583 | 0.128 |
| S to Y | positive_unate | 0.1573 | 0.0009361 | ccs | delay rise | 0.17780 | 0.17957 | 0.197 |
| S to Y | positive_unate | 0.1573 | 0.0009361 | ccs | delay fall | 0.18082 | 0.18192 | 0.121 |
| S to Y | positive_unate | 0.1573 | 0.0009361 | ccs | slew rise | 0.08851 | 0.08854 | 0.008 |
| S to Y | positive_unate | 0.1573 | 0.0009361 | ccs | slew fall | 0.03609 | 0.03583 | 0.128 |
| S to Y | positive_unate | 0.2197 | 0.0006542 | nldm | delay rise | 0.18713 | 0.18923 | 0.221 |
| S to Y | positive_unate | 0.2197 | 0.0006542 | nldm | delay fall | 0.20664 | 0.20852 | 0.180 |
| S to Y | positive_unate | 0.2197 | 0.0006542 | nldm | slew rise | 0.08564 | 0.08574 | 0.023 |
| S to Y | positive_unate | 0.2197 | 0.0006542 | nldm | slew fall | 0.03550 | 0.03507 | 0.213 |
| S to Y | positive_unate | 0.2197 | 0.0006542 | ccs | delay rise | 0.18713 | 0.18923 | 0.221 |
| S to Y | positive_unate | 0.2197 | 0.0006542 | ccs | delay fall | 0.20664 | 0.20852 | 0.180 |
| S to Y | positive_unate | 0.2197 | 0.0006542 | ccs | slew rise | 0.08564 | 0.08574 | 0.023 |
| S to Y | positive_unate | 0.2197 | 0.0006542 | ccs | slew fall | 0.03550 | 0.03507 | 0.213 |
| S to Y | positive_unate | 0.1573 | 0.01376 | nldm | delay rise | 0.28304 | 0.28498 | 0.137 |
| S to Y | positive_unate | 0.1573 | 0.01376 | nldm | delay fall | 0.22291 | 0.22422 | 0.117 |
| S to Y | positive_unate | 0.1573 | 0.01376 | nldm | slew rise | 0.22722 | 0.22720 | 0.001 |
| S to Y | positive_unate | 0.1573 | 0.01376 | nldm | slew fall | 0.08556 | 0.08544 | 0.028 |
| S to Y | positive_unate | 0.1573 | 0.01376 | ccs | delay rise | 0.28304 | 0.28498 | 0.137 |
| S to Y | positive_unate | 0.1573 | 0.01376 | ccs | delay fall | 0.22291 | 0.22422 | 0.117 |
| S to Y | positive_unate | 0.1573 | 0.01376 | ccs | slew rise | 0.22722 | 0.22720 | 0.001 |
| S to Y | positive_unate | 0.1573 | 0.01376 | ccs | slew fall | 0.08556 | 0.08544 | 0.028 |
| S to Y | positive_unate | 0.2197 | 0.009616 | nldm | delay rise | 0.26151 | 0.26374 | 0.169 |
| S to Y | positive_unate | 0.2197 | 0.009616 | nldm | delay fall | 0.23714 | 0.23910 | 0.164 |
| S to Y | positive_unate | 0.2197 | 0.009616 | nldm | slew rise | 0.18271 | 0.18276 | 0.006 |
| S to Y | positive_unate | 0.2197 | 0.009616 | nldm | slew fall | 0.06997 | 0.06969 | 0.080 |
| S to Y | positive_unate | 0.2197 | 0.009616 | ccs | delay rise | 0.26151 | 0.26374 | 0.169 |
| S to Y | positive_unate | 0.2197 | 0.009616 | ccs | delay fall | 0.23714 | 0.23910 | 0.164 |
| S to Y | positive_unate | 0.2197 | 0.009616 | ccs | slew rise | 0.18271 | 0.18276 | 0.006 |
| S to Y | positive_unate | 0.2197 | 0.009616 | ccs | slew fall | 0.06997 | 0.06969 | 0.080 |
| S to Y | positive_unate | 0.1573 | 0.08258 | nldm | delay rise | 0.82469 | 0.82663 | 0.047 |
| S to Y | positive_unate | 0.1573 | 0.08258 | nldm | delay fall | 0.42259 | 0.42378 | 0.056 |
| S to Y | positive_unate | 0.1573 | 0.08258 | nldm | slew rise | 0.96746 | 0.96745 | 0.000 |
| S to Y | positive_unate | 0.1573 | 0.08258 | nldm | slew fall | 0.35282 | 0.35267 | 0.008 |
| S to Y | positive_unate | 0.1573 | 0.08258 | ccs | delay rise | 0.82469 | 0.82663 | 0.047 |
| S to Y | positive_unate | 0.1573 | 0.08258 | ccs | delay fall | 0.42259 | 0.42378 | 0.056 |
| S to Y | positive_unate | 0.1573 | 0.08258 | ccs | slew rise | 0.96746 | 0.96745 | 0.000 |
| S to Y | positive_unate | 0.1573 | 0.08258 | ccs | slew fall | 0.35282 | 0.35267 | 0.008 |
| S to Y | positive_unate | 0.2197 | 0.05771 | nldm | delay rise | 0.64167 | 0.64395 | 0.071 |
| S to Y | positive_unate | 0.2197 | 0.05771 | nldm | delay fall | 0.37851 | 0.38036 | 0.097 |
| S to Y | positive_unate | 0.2197 | 0.05771 | nldm | slew rise | 0.69990 | 0.69988 | 0.001 |
| S to Y | positive_unate | 0.2197 | 0.05771 | nldm | slew fall | 0.25586 | 0.25568 | 0.013 |
| S to Y | positive_unate | 0.2197 | 0.05771 | ccs | delay rise | 0.64167 | 0.64395 | 0.071 |
| S to Y | positive_unate | 0.2197 | 0.05771 | ccs | delay fall | 0.37851 | 0.38036 | 0.097 |
| S to Y | positive_unate | 0.2197 | 0.05771 | ccs | slew rise | 0.69990 | 0.69988 | 0.001 |
| S to Y | positive_unate | 0.2197 | 0.05771 | ccs | slew fall | 0.25586 | 0.25568 | 0.013 |
| S to Y | positive_unate | 0.836 | 0.0009361 | nldm | delay rise | 0.23933 | 0.24385 | 0.371 |
| S to Y | positive_unate | 0.836 | 0.0009361 | nldm | delay fall | 0.39299 | 0.39917 | 0.309 |
| S to Y | positive_unate | 0.836 | 0.0009361 | nldm | slew rise | 0.09102 | 0.09081 | 0.047 |
| S to Y | positive_unate | 0.836 | 0.0009361 | nldm | slew fall | 0.04524 | 0.04531 | 0.033 |
| S to Y | positive_unate | 0.836 | 0.0009361 | ccs | delay rise | 0.23933 | 0.24385 | 0.371 |
| S to Y | positive_unate | 0.836 | 0.0009361 | ccs | delay fall | 0.39299 | 0.39917 | 0.309 |
| S to Y | positive_unate | 0.836 | 0.0009361 | ccs | slew rise | 0.09102 | 0.09081 | 0.047 |
| S to Y | positive_unate | 0.836 | 0.0009361 | ccs | slew fall | 0.04524 | 0.04531 | 0.033 |
| S to Y | positive_unate | 1.168 | 0.0006542 | nldm | delay rise | 0.24443 | 0.24978 | 0.428 |
| S to Y | positive_unate | 1.168 | 0.0006542 | nldm | delay fall | 0.46598 | 0.47321 | 0.305 |
| S to Y | positive_unate | 1.168 | 0.0006542 | nldm | slew rise | 0.09002 | 0.08973 | 0.063 |
| S to Y | positive_unate | 1.168 | 0.0006542 | nldm | slew fall | 0.04904 | 0.04943 | 0.157 |
| S to Y | positive_unate | 1.168 | 0.0006542 | ccs | delay rise | 0.24443 | 0.24978 | 0.428 |
| S to Y | positive_unate | 1.168 | 0.0006542 | ccs | delay fall | 0.46598 | 0.47321 | 0.305 |
| S to Y | positive_unate | 1.168 | 0.0006542 | ccs | slew rise | 0.09002 | 0.08973 | 0.063 |
| S to Y | positive_unate | 1.168 | 0.0006542 | ccs | slew fall | 0.04904 | 0.04943 | 0.157 |
| S to Y | positive_unate | 0.836 | 0.01376 | nldm | delay rise | 0.34444 | 0.34908 | 0.266 |
| S to Y | positive_unate | 0.836 | 0.01376 | nldm | delay fall | 0.43860 | 0.44506 | 0.291 |
| S to Y | positive_unate | 0.836 | 0.01376 | nldm | slew rise | 0.22793 | 0.22775 | 0.015 |
| S to Y | positive_unate | 0.836 | 0.01376 | nldm | slew fall | 0.09148 | 0.09113 | 0.077 |
| S to Y | positive_unate | 0.836 | 0.01376 | ccs | delay rise | 0.34444 | 0.34908 | 0.266 |
| S to Y | positive_unate | 0.836 | 0.01376 | ccs | delay fall | 0.43860 | 0.44506 | 0.291 |
| S to Y | positive_unate | 0.836 | 0.01376 | ccs | slew rise | 0.22793 | 0.22775 | 0.015 |
| S to Y | positive_unate | 0.836 | 0.01376 | ccs | slew fall | 0.09148 | 0.09113 | 0.077 |
| S to Y | positive_unate | 1.168 | 0.009616 | nldm | delay rise | 0.31881 | 0.32423 | 0.334 |
| S to Y | positive_unate | 1.168 | 0.009616 | nldm | delay fall | 0.50125 | 0.50888 | 0.300 |
| S to Y | positive_unate | 1.168 | 0.009616 | nldm | slew rise | 0.18422 | 0.18392 | 0.033 |
| S to Y | positive_unate | 1.168 | 0.009616 | nldm | slew fall | 0.08055 | 0.08044 | 0.027 |
| S to Y | positive_unate | 1.168 | 0.009616 | ccs | delay rise | 0.31881 | 0.32423 | 0.334 |
| S to Y | positive_unate | 1.168 | 0.009616 | ccs | delay fall | 0.50125 | 0.50888 | 0.300 |
| S to Y | positive_unate | 1.168 | 0.009616 | ccs | slew rise | 0.18422 | 0.18392 | 0.033 |
| S to Y | positive_unate | 1.168 | 0.009616 | ccs | slew fall | 0.08055 | 0.08044 | 0.027 |
| S to Y | positive_unate | 0.836 | 0.08258 | nldm | delay rise | 0.88668 | 0.89139 | 0.106 |
| S to Y | positive_unate | 0.836 | 0.08258 | nldm | delay fall | 0.64061 | 0.64682 | 0.192 |
| S to Y | positive_unate | 0.836 | 0.08258 | nldm | slew rise | 0.96771 | 0.96772 | 0.000 |
| S to Y | positive_unate | 0.836 | 0.08258 | nldm | slew fall | 0.35430 | 0.35388 | 0.024 |
| S to Y | positive_unate | 0.836 | 0.08258 | ccs | delay rise | 0.88668 | 0.89139 | 0.106 |
| S to Y | positive_unate | 0.836 | 0.08258 | ccs | delay fall | 0.64061 | 0.64682 | 0.192 |
| S to Y | positive_unate | 0.836 | 0.08258 | ccs | slew rise | 0.96771 | 0.96772 | 0.000 |
| S to Y | positive_unate | 0.836 | 0.08258 | ccs | slew fall | 0.35430 | 0.35388 | 0.024 |
| S to Y | positive_unate | 1.168 | 0.05771 | nldm | delay rise | 0.69917 | 0.70460 | 0.154 |
| S to Y | positive_unate | 1.168 | 0.05771 | nldm | delay fall | 0.64696 | 0.65424 | 0.223 |
| S to Y | positive_unate | 1.168 | 0.05771 | nldm | slew rise | 0.70030 | 0.70039 | 0.003 |
| S to Y | positive_unate | 1.168 | 0.05771 | nldm | slew fall | 0.25927 | 0.25850 | 0.059 |
| S to Y | positive_unate | 1.168 | 0.05771 | ccs | delay rise | 0.69917 | 0.70460 | 0.154 |
| S to Y | positive_unate | 1.168 | 0.05771 | ccs | delay fall | 0.64696 | 0.65424 | 0.223 |
| S to Y | positive_unate | 1.168 | 0.05771 | ccs | slew rise | 0.70030 | 0.70039 | 0.003 |
| S to Y | positive_unate | 1.168 | 0.05771 | ccs | slew fall | 0.25927 | 0.25850 | 0.059 |
| S to Y | positive_unate | 0.32 | 0.0009361 | nldm | delay rise | 0.20482 | 0.20644 | 0.157 |
| S to Y | positive_unate | 0.32 | 0.0009361 | nldm | delay fall | 0.24665 | 0.24876 | 0.170 |
| S to Y | positive_unate | 0.32 | 0.0009361 | nldm | slew rise | 0.08906 | 0.08893 | 0.029 |
| S to Y | positive_unate | 0.32 | 0.0009361 | nldm | slew fall | 0.03767 | 0.03757 | 0.053 |
| S to Y | positive_unate | 0.32 | 0.0009361 | ccs | delay rise | 0.20482 | 0.20644 | 0.157 |
| S to Y | positive_unate | 0.32 | 0.0009361 | ccs | delay fall | 0.24665 | 0.24876 | 0.170 |
| S to Y | positive_unate | 0.32 | 0.0009361 | ccs | slew rise | 0.08906 | 0.08893 | 0.029 |
| S to Y | positive_unate | 0.32 | 0.0009361 | ccs | slew fall | 0.03767 | 0.03757 | 0.053 |
| S to Y | positive_unate | 0.3782 | 0.0006542 | nldm | delay rise | 0.20771 | 0.21085 | 0.298 |
| S to Y | positive_unate | 0.3782 | 0.0006542 | nldm | delay fall | 0.26396 | 0.26810 | 0.309 |
| S to Y | positive_unate | 0.3782 | 0.0006542 | nldm | slew rise | 0.08614 | 0.08600 | 0.034 |
| S to Y | positive_unate | 0.3782 | 0.0006542 | nldm | slew fall | 0.03745 | 0.03728 | 0.084 |
| S to Y | positive_unate | 0.3782 | 0.0006542 | ccs | delay rise | 0.20771 | 0.21085 | 0.298 |
| S to Y | positive_unate | 0.3782 | 0.0006542 | ccs | delay fall | 0.26396 | 0.26810 | 0.309 |
| S to Y | positive_unate | 0.3782 | 0.0006542 | ccs | slew rise | 0.08614 | 0.08600 | 0.034 |
| S to Y | positive_unate | 0.3782 | 0.0006542 | ccs | slew fall | 0.03745 | 0.03728 | 0.084 |
| S to Y | positive_unate | 0.32 | 0.01376 | nldm | delay rise | 0.31011 | 0.31203 | 0.123 |
| S to Y | positive_unate | 0.32 | 0.01376 | nldm | delay fall | 0.28930 | 0.29174 | 0.168 |
| S to Y | positive_unate | 0.32 | 0.01376 | nldm | slew rise | 0.22745 | 0.22753 | 0.007 |
| S to Y | positive_unate | 0.32 | 0.01376 | nldm | slew fall | 0.08640 | 0.08639 | 0.003 |
| S to Y | positive_unate | 0.32 | 0.01376 | ccs | delay rise | 0.31011 | 0.31203 | 0.123 |
| S to Y | positive_unate | 0.32 | 0.01376 | ccs | delay fall | 0.28930 | 0.29174 | 0.168 |
| S to Y | positive_unate | 0.32 | 0.01376 | ccs | slew rise | 0.22745 | 0.22753 | 0.007 |
| S to Y | positive_unate | 0.32 | 0.01376 | ccs | slew fall | 0.08640 | 0.08639 | 0.003 |
| S to Y | positive_unate | 0.3782 | 0.009616 | nldm | delay rise | 0.28206 | 0.28531 | 0.228 |
| S to Y | positive_unate | 0.3782 | 0.009616 | nldm | delay fall | 0.29503 | 0.29938 | 0.290 |
| S to Y | positive_unate | 0.3782 | 0.009616 | nldm | slew rise | 0.18291 | 0.18299 | 0.008 |
| S to Y | positive_unate | 0.3782 | 0.009616 | nldm | slew fall | 0.07128 | 0.07123 | 0.013 |
| S to Y | positive_unate | 0.3782 | 0.009616 | ccs | delay rise | 0.28206 | 0.28531 | 0.228 |
| S to Y | positive_unate | 0.3782 | 0.009616 | ccs | delay fall | 0.29503 | 0.29938 | 0.290 |
| S to Y | positive_unate | 0.3782 | 0.009616 | ccs | slew rise | 0.18291 | 0.18299 | 0.008 |
| S to Y | positive_unate | 0.3782 | 0.009616 | ccs | slew fall | 0.07128 | 0.07123 | 0.013 |
| S to Y | positive_unate | 0.32 | 0.08258 | nldm | delay rise | 0.85205 | 0.85388 | 0.043 |
| S to Y | positive_unate | 0.32 | 0.08258 | nldm | delay fall | 0.48931 | 0.49160 | 0.093 |
| S to Y | positive_unate | 0.32 | 0.08258 | nldm | slew rise | 0.96748 | 0.96745 | 0.001 |
| S to Y | positive_unate | 0.32 | 0.08258 | nldm | slew fall | 0.35297 | 0.35274 | 0.013 |
| S to Y | positive_unate | 0.32 | 0.08258 | ccs | delay rise | 0.85205 | 0.85388 | 0.043 |
| S to Y | positive_unate | 0.32 | 0.08258 | ccs | delay fall | 0.48931 | 0.49160 | 0.093 |
| S to Y | positive_unate | 0.32 | 0.08258 | ccs | slew rise | 0.96748 | 0.96745 | 0.001 |
| S to Y | positive_unate | 0.32 | 0.08258 | ccs | slew fall | 0.35297 | 0.35274 | 0.013 |
| S to Y | positive_unate | 0.3782 | 0.05771 | nldm | delay rise | 0.66238 | 0.66574 | 0.101 |
| S to Y | positive_unate | 0.3782 | 0.05771 | nldm | delay fall | 0.43696 | 0.44128 | 0.196 |
| S to Y | positive_unate | 0.3782 | 0.05771 | nldm | slew rise | 0.69997 | 0.69989 | 0.002 |
| S to Y | positive_unate | 0.3782 | 0.05771 | nldm | slew fall | 0.25626 | 0.25596 | 0.023 |
| S to Y | positive_unate | 0.3782 | 0.05771 | ccs | delay rise | 0.66238 | 0.66574 | 0.101 |
| S to Y | positive_unate | 0.3782 | 0.05771 | ccs | delay fall | 0.43696 | 0.44128 | 0.196 |
| S to Y | positive_unate | 0.3782 | 0.05771 | ccs | slew rise | 0.69997 | 0.69989 | 0.002 |
| S to Y | positive_unate | 0.3782 | 0.05771 | ccs | slew fall | 0.25626 | 0.25596 | 0.023 |
| S to Y | positive_unate | 1.296 | 0.0009361 | nldm | delay rise | 0.24983 | 0.25374 | 0.308 |
| S to Y | positive_unate | 1.296 | 0.0009361 | nldm | delay fall | 0.49611 | 0.50132 | 0.208 |
| S to Y | positive_unate | 1.296 | 0.0009361 | nldm | slew rise | 0.09370 | 0.09346 | 0.051 |
| S to Y | positive_unate | 1.296 | 0.0009361 | nldm | slew fall | 0.05196 | 0.05223 | 0.106 |
| S to Y | positive_unate | 1.296 | 0.0009361 | ccs | delay rise | 0.24983 | 0.25374 | 0.308 |
| S to Y | positive_unate | 1.296 | 0.0009361 | ccs | delay fall | 0.49611 | 0.50132 | 0.208 |
| S to Y | positive_unate | 1.296 | 0.0009361 | ccs | slew rise | 0.09370 | 0.09346 | 0.051 |
| S to Y | positive_unate | 1.296 | 0.0009361 | ccs | slew fall | 0.05196 | 0.05223 | 0.105 |
| S to Y | positive_unate | 1.409 | 0.0006542 | nldm | delay rise | 0.24993 | 0.25185 | 0.152 |
| S to Y | positive_unate | 1.409 | 0.0006542 | nldm | delay fall | 0.52002 | 0.52262 | 0.100 |
| S to Y | positive_unate | 1.409 | 0.0006542 | nldm | slew rise | 0.09146 | 0.09130 | 0.034 |
| S to Y | positive_unate | 1.409 | 0.0006542 | nldm | slew fall | 0.05258 | 0.05266 | 0.032 |
| S to Y | positive_unate | 1.409 | 0.0006542 | ccs | delay rise | 0.24993 | 0.25185 | 0.152 |
| S to Y | positive_unate | 1.409 | 0.0006542 | ccs | delay fall | 0.52002 | 0.52262 | 0.100 |
| S to Y | positive_unate | 1.409 | 0.0006542 | ccs | slew rise | 0.09146 | 0.09130 | 0.034 |
| S to Y | positive_unate | 1.409 | 0.0006542 | ccs | slew fall | 0.05258 | 0.05266 | 0.032 |
| S to Y | positive_unate | 1.296 | 0.01376 | nldm | delay rise | 0.35508 | 0.35909 | 0.223 |
| S to Y | positive_unate | 1.296 | 0.01376 | nldm | delay fall | 0.54484 | 0.55060 | 0.209 |
| S to Y | positive_unate | 1.296 | 0.01376 | nldm | slew rise | 0.22857 | 0.22829 | 0.025 |
| S to Y | positive_unate | 1.296 | 0.01376 | nldm | slew fall | 0.09660 | 0.09627 | 0.068 |
| S to Y | positive_unate | 1.296 | 0.01376 | ccs | delay rise | 0.35508 | 0.35909 | 0.223 |
| S to Y | positive_unate | 1.296 | 0.01376 | ccs | delay fall | 0.54484 | 0.55060 | 0.209 |
| S to Y | positive_unate | 1.296 | 0.01376 | ccs | slew rise | 0.22857 | 0.22829 | 0.025 |
| S to Y | positive_unate | 1.296 | 0.01376 | ccs | slew fall | 0.09660 | 0.09627 | 0.068 |
| S to Y | positive_unate | 1.409 | 0.009616 | nldm | delay rise | 0.32441 | 0.32651 | 0.128 |
| S to Y | positive_unate | 1.409 | 0.009616 | nldm | delay fall | 0.55669 | 0.55981 | 0.111 |
| S to Y | positive_unate | 1.409 | 0.009616 | nldm | slew rise | 0.18474 | 0.18448 | 0.028 |
| S to Y | positive_unate | 1.409 | 0.009616 | nldm | slew fall | 0.08354 | 0.08337 | 0.042 |
| S to Y | positive_unate | 1.409 | 0.009616 | ccs | delay rise | 0.32441 | 0.32651 | 0.128 |
| S to Y | positive_unate | 1.409 | 0.009616 | ccs | delay fall | 0.55669 | 0.55981 | 0.111 |
| S to Y | positive_unate | 1.409 | 0.009616 | ccs | slew rise | 0.18474 | 0.18448 | 0.028 |
| S to Y | positive_unate | 1.409 | 0.009616 | ccs | slew fall | 0.08354 | 0.08337 | 0.042 |
| S to Y | positive_unate | 1.296 | 0.08258 | nldm | delay rise | 0.89723 | 0.90128 | 0.090 |
| S to Y | positive_unate | 1.296 | 0.08258 | nldm | delay fall | 0.74866 | 0.75403 | 0.142 |
| S to Y | positive_unate | 1.296 | 0.08258 | nldm | slew rise | 0.96786 | 0.96792 | 0.001 |
| S to Y | positive_unate | 1.296 | 0.08258 | nldm | slew fall | 0.35550 | 0.35468 | 0.046 |
| S to Y | positive_unate | 1.296 | 0.08258 | ccs | delay rise | 0.89723 | 0.90128 | 0.090 |
| S to Y | positive_unate | 1.296 | 0.08258 | ccs | delay fall | 0.74866 | 0.75403 | 0.142 |
| S to Y | positive_unate | 1.296 | 0.08258 | ccs | slew rise | 0.96786 | 0.96792 | 0.001 |
| S to Y | positive_unate | 1.296 | 0.08258 | ccs | slew fall | 0.35550 | 0.35468 | 0.046 |
| S to Y | positive_unate | 1.409 | 0.05771 | nldm | delay rise | 0.70468 | 0.70677 | 0.059 |
| S to Y | positive_unate | 1.409 | 0.05771 | nldm | delay fall | 0.70360 | 0.70650 | 0.082 |
| S to Y | positive_unate | 1.409 | 0.05771 | nldm | slew rise | 0.70035 | 0.70039 | 0.001 |
| S to Y | positive_unate | 1.409 | 0.05771 | nldm | slew fall | 0.26020 | 0.25938 | 0.063 |
| S to Y | positive_unate | 1.409 | 0.05771 | ccs | delay rise | 0.70468 | 0.70677 | 0.059 |
| S to Y | positive_unate | 1.409 | 0.05771 | ccs | delay fall | 0.70360 | 0.70650 | 0.082 |
| S to Y | positive_unate | 1.409 | 0.05771 | ccs | slew rise | 0.70035 | 0.70039 | 0.001 |
| S to Y | positive_unate | 1.409 | 0.05771 | ccs | slew fall | 0.26020 | 0.25938 | 0.063 |
| S to Y | negative_unate | 0.01285 | 0.0009361 | nldm | delay rise | 0.10032 | 0.10023 | 0.017 |
| S to Y | negative_unate | 0.01285 | 0.0009361 | nldm | delay fall | 0.03858 | 0.03861 | 0.018 |
| S to Y | negative_unate | 0.01285 | 0.0009361 | nldm | slew rise | 0.09130 | 0.09131 | 0.002 |
| S to Y | negative_unate | 0.01285 | 0.0009361 | nldm | slew fall | 0.03157 | 0.03160 | 0.013 |
| S to Y | negative_unate | 0.01285 | 0.0009361 | ccs | delay rise | 0.10032 | 0.10023 | 0.017 |
| S to Y | negative_unate | 0.01285 | 0.0009361 | ccs | delay fall | 0.03858 | 0.03861 | 0.018 |
| S to Y | negative_unate | 0.01285 | 0.0009361 | ccs | slew rise | 0.09130 | 0.09131 | 0.002 |
| S to Y | negative_unate | 0.01285 | 0.0009361 | ccs | slew fall | 0.03157 | 0.03160 | 0.013 |
| S to Y | negative_unate | 0.01794 | 0.0006542 | nldm | delay rise | 0.09985 | 0.09974 | 0.021 |
| S to Y | negative_unate | 0.01794 | 0.0006542 | nldm | delay fall | 0.03930 | 0.03936 | 0.027 |
| S to Y | negative_unate | 0.01794 | 0.0006542 | nldm | slew rise | 0.08821 | 0.08822 | 0.002 |
| S to Y | negative_unate | 0.01794 | 0.0006542 | nldm | slew fall | 0.03036 | 0.03039 | 0.015 |
| S to Y | negative_unate | 0.01794 | 0.0006542 | ccs | delay rise | 0.09985 | 0.09974 | 0.021 |
| S to Y | negative_unate | 0.01794 | 0.0006542 | ccs | delay fall | 0.03930 | 0.03936 | 0.027 |
| S to Y | negative_unate | 0.01794 | 0.0006542 | ccs | slew rise | 0.08821 | 0.08822 | 0.002 |
| S to Y | negative_unate | 0.01794 | 0.0006542 | ccs | slew fall | 0.03036 | 0.03039 | 0.015 |
| S to Y | negative_unate | 0.01285 | 0.01376 | nldm | delay rise | 0.20504 | 0.20521 | 0.017 |
| S to Y | negative_unate | 0.01285 | 0.01376 | nldm | delay fall | 0.07837 | 0.07863 | 0.064 |
| S to Y | negative_unate | 0.01285 | 0.01376 | nldm | slew rise | 0.22958 | 0.22967 | 0.007 |
| S to Y | negative_unate | 0.01285 | 0.01376 | nldm | slew fall | 0.08114 | 0.08134 | 0.049 |
| S to Y | negative_unate | 0.01285 | 0.01376 | ccs | delay rise | 0.20504 | 0.20521 | 0.017 |
| S to Y | negative_unate | 0.01285 | 0.01376 | ccs | delay fall | 0.07837 | 0.07863 | 0.064 |
| S to Y | negative_unate | 0.01285 | 0.01376 | ccs | slew rise | 0.22958 | 0.22967 | 0.007 |
| S to Y | negative_unate | 0.01285 | 0.01376 | ccs | slew fall | 0.08114 | 0.08134 | 0.049 |
| S to Y | negative_unate | 0.01794 | 0.009616 | nldm | delay rise | 0.17394 | 0.17408 | 0.016 |
| S to Y | negative_unate | 0.01794 | 0.009616 | nldm | delay fall | 0.06787 | 0.06812 | 0.073 |
| S to Y | negative_unate | 0.01794 | 0.009616 | nldm | slew rise | 0.18480 | 0.18486 | 0.007 |
| S to Y | negative_unate | 0.01794 | 0.009616 | nldm | slew fall | 0.06549 | 0.06565 | 0.051 |
| S to Y | negative_unate | 0.01794 | 0.009616 | ccs | delay rise | 0.17394 | 0.17408 | 0.016 |
| S to Y | negative_unate | 0.01794 | 0.009616 | ccs | delay fall | 0.06787 | 0.06812 | 0.072 |
| S to Y | negative_unate | 0.01794 | 0.009616 | ccs | slew rise | 0.18480 | 0.18486 | 0.007 |
| S to Y | negative_unate | 0.01794 | 0.009616 | ccs | slew fall | 0.06549 | 0.06565 | 0.051 |
| S to Y | negative_unate | 0.01285 | 0.08258 | nldm | delay rise | 0.74567 | 0.74567 | 0.000 |
| S to Y | negative_unate | 0.01285 | 0.08258 | nldm | delay fall | 0.27062 | 0.27077 | 0.011 |
| S to Y | negative_unate | 0.01285 | 0.08258 | nldm | slew rise | 0.97149 | 0.97147 | 0.001 |
| S to Y | negative_unate | 0.01285 | 0.08258 | nldm | slew fall | 0.33745 | 0.33739 | 0.003 |
| S to Y | negative_unate | 0.01285 | 0.08258 | ccs | delay rise | 0.74567 | 0.74567 | 0.000 |
| S to Y | negative_unate | 0.01285 | 0.08258 | ccs | delay fall | 0.27062 | 0.27077 | 0.011 |
| S to Y | negative_unate | 0.01285 | 0.08258 | ccs | slew rise | 0.97149 | 0.97147 | 0.001 |
| S to Y | negative_unate | 0.01285 | 0.08258 | ccs | slew fall | 0.33745 | 0.33739 | 0.003 |
| S to Y | negative_unate | 0.01794 | 0.05771 | nldm | delay rise | 0.55322 | 0.55330 | 0.003 |
| S to Y | negative_unate | 0.01794 | 0.05771 | nldm | delay fall | 0.20367 | 0.20384 | 0.016 |
| S to Y | negative_unate | 0.01794 | 0.05771 | nldm | slew rise | 0.70329 | 0.70326 | 0.001 |
| S to Y | negative_unate | 0.01794 | 0.05771 | nldm | slew fall | 0.24472 | 0.24467 | 0.004 |
| S to Y | negative_unate | 0.01794 | 0.05771 | ccs | delay rise | 0.55322 | 0.55330 | 0.003 |
| S to Y | negative_unate | 0.01794 | 0.05771 | ccs | delay fall | 0.20367 | 0.20384 | 0.016 |
| S to Y | negative_unate | 0.01794 | 0.05771 | ccs | slew rise | 0.70329 | 0.70326 | 0.001 |
| S to Y | negative_unate | 0.01794 | 0.05771 | ccs | slew fall | 0.24472 | 0.24467 | 0.004 |
| S to Y | negative_unate | 0.1573 | 0.0009361 | nldm | delay rise | 0.15731 | 0.15814 | 0.105 |
| S to Y | negative_unate | 0.1573 | 0.0009361 | nldm | delay fall | 0.07412 | 0.07557 | 0.383 |
| S to Y | negative_unate | 0.1573 | 0.0009361 | nldm | slew rise | 0.09421 | 0.09321 | 0.214 |
| S to Y | negative_unate | 0.1573 | 0.0009361 | nldm | slew fall | 0.04262 | 0.04262 | 0.002 |
| S to Y | negative_unate | 0.1573 | 0.0009361 | ccs | delay rise | 0.15731 | 0.15814 | 0.105 |
| S to Y | negative_unate | 0.1573 | 0.0009361 | ccs | delay fall | 0.07412 | 0.07557 | 0.383 |
| S to Y | negative_unate | 0.1573 | 0.0009361 | ccs | slew rise | 0.09421 | 0.09321 | 0.214 |
| S to Y | negative_unate | 0.1573 | 0.0009361 | ccs | slew fall | 0.04262 | 0.04262 | 0.002 |
| S to Y | negative_unate | 0.2197 | 0.0006542 | nldm | delay rise | 0.17744 | 0.17910 | 0.185 |
| S to Y | negative_unate | 0.2197 | 0.0006542 | nldm | delay fall | 0.08250 | 0.08430 | 0.426 |
| S to Y | negative_unate | 0.2197 | 0.0006542 | nldm | slew rise | 0.09659 | 0.09521 | 0.291 |
| S to Y | negative_unate | 0.2197 | 0.0006542 | nldm | slew fall | 0.04873 | 0.04883 | 0.040 |
| S to Y | negative_unate | 0.2197 | 0.0006542 | ccs | delay rise | 0.17744 | 0.17910 | 0.185 |
| S to Y | negative_unate | 0.2197 | 0.0006542 | ccs | delay fall | 0.08250 | 0.08430 | 0.426 |
| S to Y | negative_unate | 0.2197 | 0.0006542 | ccs | slew rise | 0.09659 | 0.09521 | 0.291 |
| S to Y | negative_unate | 0.2197 | 0.0006542 | ccs | slew fall | 0.04873 | 0.04883 | 0.040 |
| S to Y | negative_unate | 0.1573 | 0.01376 | nldm | delay rise | 0.26270 | 0.26304 | 0.025 |
| S to Y | negative_unate | 0.1573 | 0.01376 | nldm | delay fall | 0.11930 | 0.12109 | 0.297 |
| S to Y | negative_unate | 0.1573 | 0.01376 | nldm | slew rise | 0.23013 | 0.22935 | 0.068 |
| S to Y | negative_unate | 0.1573 | 0.01376 | nldm | slew fall | 0.08780 | 0.08666 | 0.263 |
| S to Y | negative_unate | 0.1573 | 0.01376 | ccs | delay rise | 0.26270 | 0.26304 | 0.025 |
| S to Y | negative_unate | 0.1573 | 0.01376 | ccs | delay fall | 0.11930 | 0.12109 | 0.297 |
| S to Y | negative_unate | 0.1573 | 0.01376 | ccs | slew rise | 0.23013 | 0.22935 | 0.068 |
| S to Y | negative_unate | 0.1573 | 0.01376 | ccs | slew fall | 0.08780 | 0.08666 | 0.263 |
| S to Y | negative_unate | 0.2197 | 0.009616 | nldm | delay rise | 0.25298 | 0.25326 | 0.022 |
| S to Y | negative_unate | 0.2197 | 0.009616 | nldm | delay fall | 0.11983 | 0.12212 | 0.375 |
| S to Y | negative_unate | 0.2197 | 0.009616 | nldm | slew rise | 0.18786 | 0.18593 | 0.207 |
| S to Y | negative_unate | 0.2197 | 0.009616 | nldm | slew fall | 0.08107 | 0.08081 | 0.063 |
| S to Y | negative_unate | 0.2197 | 0.009616 | ccs | delay rise | 0.25298 | 0.25326 | 0.022 |
| S to Y | negative_unate | 0.2197 | 0.009616 | ccs | delay fall | 0.11983 | 0.12212 | 0.375 |
| S to Y | negative_unate | 0.2197 | 0.009616 | ccs | slew rise | 0.18786 | 0.18593 | 0.207 |
| S to Y | negative_unate | 0.2197 | 0.009616 | ccs | slew fall | 0.08107 | 0.08081 | 0.063 |
| S to Y | negative_unate | 0.1573 | 0.08258 | nldm | delay rise | 0.80485 | 0.80522 | 0.009 |
| S to Y | negative_unate | 0.1573 | 0.08258 | nldm | delay fall | 0.31444 | 0.31471 | 0.017 |
| S to Y | negative_unate | 0.1573 | 0.08258 | nldm | slew rise | 0.97148 | 0.97146 | 0.000 |
| S to Y | negative_unate | 0.1573 | 0.08258 | nldm | slew fall | 0.33819 | 0.33741 | 0.047 |
| S to Y | negative_unate | 0.1573 | 0.08258 | ccs | delay rise | 0.80485 | 0.80522 | 0.009 |
| S to Y | negative_unate | 0.1573 | 0.08258 | ccs | delay fall | 0.31444 | 0.31471 | 0.017 |
| S to Y | negative_unate | 0.1573 | 0.08258 | ccs | slew rise | 0.97148 | 0.97146 | 0.000 |
| S to Y | negative_unate | 0.1573 | 0.08258 | ccs | slew fall | 0.33819 | 0.33741 | 0.047 |
| S to Y | negative_unate | 0.2197 | 0.05771 | nldm | delay rise | 0.63341 | 0.63375 | 0.011 |
| S to Y | negative_unate | 0.2197 | 0.05771 | nldm | delay fall | 0.26378 | 0.26413 | 0.027 |
| S to Y | negative_unate | 0.2197 | 0.05771 | nldm | slew rise | 0.70326 | 0.70324 | 0.000 |
| S to Y | negative_unate | 0.2197 | 0.05771 | nldm | slew fall | 0.24863 | 0.24626 | 0.192 |
| S to Y | negative_unate | 0.2197 | 0.05771 | ccs | delay rise | 0.63341 | 0.63375 | 0.011 |
| S to Y | negative_unate | 0.2197 | 0.05771 | ccs | delay fall | 0.26378 | 0.26413 | 0.027 |
| S to Y | negative_unate | 0.2197 | 0.05771 | ccs | slew rise | 0.70326 | 0.70324 | 0.000 |
| S to Y | negative_unate | 0.2197 | 0.05771 | ccs | slew fall | 0.24863 | 0.24626 | 0.192 |
| S to Y | negative_unate | 0.836 | 0.0009361 | nldm | delay rise | 0.34756 | 0.34917 | 0.092 |
| S to Y | negative_unate | 0.836 | 0.0009361 | nldm | delay fall | 0.12174 | 0.12306 | 0.215 |
| S to Y | negative_unate | 0.836 | 0.0009361 | nldm | slew rise | 0.16531 | 0.16564 | 0.039 |
| S to Y | negative_unate | 0.836 | 0.0009361 | nldm | slew fall | 0.11133 | 0.11175 | 0.076 |
| S to Y | negative_unate | 0.836 | 0.0009361 | ccs | delay rise | 0.34756 | 0.34917 | 0.092 |
| S to Y | negative_unate | 0.836 | 0.0009361 | ccs | delay fall | 0.12174 | 0.12306 | 0.215 |
| S to Y | negative_unate | 0.836 | 0.0009361 | ccs | slew rise | 0.16531 | 0.16564 | 0.039 |
| S to Y | negative_unate | 0.836 | 0.0009361 | ccs | slew fall | 0.11133 | 0.11175 | 0.076 |
| S to Y | negative_unate | 1.168 | 0.0006542 | nldm | delay rise | 0.41256 | 0.41287 | 0.015 |
| S to Y | negative_unate | 1.168 | 0.0006542 | nldm | delay fall | 0.12024 | 0.12052 | 0.048 |
| S to Y | negative_unate | 1.168 | 0.0006542 | nldm | slew rise | 0.19610 | 0.19622 | 0.012 |
| S to Y | negative_unate | 1.168 | 0.0006542 | nldm | slew fall | 0.13745 | 0.13756 | 0.016 |
| S to Y | negative_unate | 1.168 | 0.0006542 | ccs | delay rise | 0.41256 | 0.41287 | 0.015 |
| S to Y | negative_unate | 1.168 | 0.0006542 | ccs | delay fall | 0.12024 | 0.12052 | 0.048 |
| S to Y | negative_unate | 1.168 | 0.0006542 | ccs | slew rise | 0.19610 | 0.19622 | 0.012 |
| S to Y | negative_unate | 1.168 | 0.0006542 | ccs | slew fall | 0.13745 | 0.13756 | 0.016 |
| S to Y | negative_unate | 0.836 | 0.01376 | nldm | delay rise | 0.49368 | 0.49775 | 0.163 |
| S to Y | negative_unate | 0.836 | 0.01376 | nldm | delay fall | 0.21783 | 0.22179 | 0.358 |
| S to Y | negative_unate | 0.836 | 0.01376 | nldm | slew rise | 0.29038 | 0.29055 | 0.012 |
| S to Y | negative_unate | 0.836 | 0.01376 | nldm | slew fall | 0.17308 | 0.17480 | 0.197 |
| S to Y | negative_unate | 0.836 | 0.01376 | ccs | delay rise | 0.49368 | 0.49775 | 0.163 |
| S to Y | negative_unate | 0.836 | 0.01376 | ccs | delay fall | 0.21783 | 0.22179 | 0.358 |
| S to Y | negative_unate | 0.836 | 0.01376 | ccs | slew rise | 0.29038 | 0.29055 | 0.012 |
| S to Y | negative_unate | 0.836 | 0.01376 | ccs | slew fall | 0.17308 | 0.17480 | 0.197 |
| S to Y | negative_unate | 1.168 | 0.009616 | nldm | delay rise | 0.53872 | 0.54163 | 0.107 |
| S to Y | negative_unate | 1.168 | 0.009616 | nldm | delay fall | 0.20805 | 0.21052 | 0.234 |
| S to Y | negative_unate | 1.168 | 0.009616 | nldm | slew rise | 0.29164 | 0.29184 | 0.014 |
| S to Y | negative_unate | 1.168 | 0.009616 | nldm | slew fall | 0.19148 | 0.19292 | 0.149 |
| S to Y | negative_unate | 1.168 | 0.009616 | ccs | delay rise | 0.53872 | 0.54163 | 0.107 |
| S to Y | negative_unate | 1.168 | 0.009616 | ccs | delay fall | 0.20805 | 0.21052 | 0.234 |
| S to Y | negative_unate | 1.168 | 0.009616 | ccs | slew rise | 0.29164 | 0.29184 | 0.014 |
| S to Y | negative_unate | 1.168 | 0.009616 | ccs | slew fall | 0.19148 | 0.19292 | 0.149 |
| S to Y | negative_unate | 0.836 | 0.08258 | nldm | delay rise | 1.06062 | 1.06110 | 0.009 |
| S to Y | negative_unate | 0.836 | 0.08258 | nldm | delay fall | 0.49284 | 0.50103 | 0.327 |
| S to Y | negative_unate | 0.836 | 0.08258 | nldm | slew rise | 0.98151 | 0.97478 | 0.138 |
| S to Y | negative_unate | 0.836 | 0.08258 | nldm | slew fall | 0.39953 | 0.39777 | 0.088 |
| S to Y | negative_unate | 0.836 | 0.08258 | ccs | delay rise | 1.06062 | 1.06110 | 0.009 |
| S to Y | negative_unate | 0.836 | 0.08258 | ccs | delay fall | 0.49284 | 0.50103 | 0.327 |
| S to Y | negative_unate | 0.836 | 0.08258 | ccs | slew rise | 0.98151 | 0.97478 | 0.138 |
| S to Y | negative_unate | 0.836 | 0.08258 | ccs | slew fall | 0.39953 | 0.39777 | 0.088 |
| S to Y | negative_unate | 1.168 | 0.05771 | nldm | delay rise | 0.98627 | 0.98972 | 0.070 |
| S to Y | negative_unate | 1.168 | 0.05771 | nldm | delay fall | 0.46737 | 0.47578 | 0.354 |
| S to Y | negative_unate | 1.168 | 0.05771 | nldm | slew rise | 0.74783 | 0.74131 | 0.176 |
| S to Y | negative_unate | 1.168 | 0.05771 | nldm | slew fall | 0.36893 | 0.37063 | 0.092 |
| S to Y | negative_unate | 1.168 | 0.05771 | ccs | delay rise | 0.98627 | 0.98972 | 0.070 |
| S to Y | negative_unate | 1.168 | 0.05771 | ccs | delay fall | 0.46737 | 0.47578 | 0.354 |
| S to Y | negative_unate | 1.168 | 0.05771 | ccs | slew rise | 0.74783 | 0.74131 | 0.176 |
| S to Y | negative_unate | 1.168 | 0.05771 | ccs | slew fall | 0.36893 | 0.37063 | 0.092 |
| S to Y | negative_unate | 0.32 | 0.0009361 | nldm | delay rise | 0.21424 | 0.21484 | 0.056 |
| S to Y | negative_unate | 0.32 | 0.0009361 | nldm | delay fall | 0.09720 | 0.09786 | 0.134 |
| S to Y | negative_unate | 0.32 | 0.0009361 | nldm | slew rise | 0.10878 | 0.10903 | 0.047 |
| S to Y | negative_unate | 0.32 | 0.0009361 | nldm | slew fall | 0.06120 | 0.06134 | 0.047 |
| S to Y | negative_unate | 0.32 | 0.0009361 | ccs | delay rise | 0.21424 | 0.21484 | 0.056 |
| S to Y | negative_unate | 0.32 | 0.0009361 | ccs | delay fall | 0.09720 | 0.09786 | 0.134 |
| S to Y | negative_unate | 0.32 | 0.0009361 | ccs | slew rise | 0.10878 | 0.10903 | 0.047 |
| S to Y | negative_unate | 0.32 | 0.0009361 | ccs | slew fall | 0.06120 | 0.06134 | 0.047 |
| S to Y | negative_unate | 0.3782 | 0.0006542 | nldm | delay rise | 0.22911 | 0.22978 | 0.058 |
| S to Y | negative_unate | 0.3782 | 0.0006542 | nldm | delay fall | 0.10062 | 0.10132 | 0.138 |
| S to Y | negative_unate | 0.3782 | 0.0006542 | nldm | slew rise | 0.11251 | 0.11256 | 0.009 |
| S to Y | negative_unate | 0.3782 | 0.0006542 | nldm | slew fall | 0.06621 | 0.06635 | 0.043 |
| S to Y | negative_unate | 0.3782 | 0.0006542 | ccs | delay rise | 0.22911 | 0.22978 | 0.058 |
| S to Y | negative_unate | 0.3782 | 0.0006542 | ccs | delay fall | 0.10062 | 0.10132 | 0.138 |
| S to Y | negative_unate | 0.3782 | 0.0006542 | ccs | slew rise | 0.11251 | 0.11256 | 0.009 |
| S to Y | negative_unate | 0.3782 | 0.0006542 | ccs | slew fall | 0.06621 | 0.06635 | 0.043 |
| S to Y | negative_unate | 0.32 | 0.01376 | nldm | delay rise | 0.32372 | 0.32429 | 0.035 |
| S to Y | negative_unate | 0.32 | 0.01376 | nldm | delay fall | 0.15565 | 0.15750 | 0.235 |
| S to Y | negative_unate | 0.32 | 0.01376 | nldm | slew rise | 0.23554 | 0.23425 | 0.110 |
| S to Y | negative_unate | 0.32 | 0.01376 | nldm | slew fall | 0.10760 | 0.10807 | 0.087 |
| S to Y | negative_unate | 0.32 | 0.01376 | ccs | delay rise | 0.32372 | 0.32429 | 0.035 |
| S to Y | negative_unate | 0.32 | 0.01376 | ccs | delay fall | 0.15565 | 0.15750 | 0.235 |
| S to Y | negative_unate | 0.32 | 0.01376 | ccs | slew rise | 0.23554 | 0.23425 | 0.110 |
| S to Y | negative_unate | 0.32 | 0.01376 | ccs | slew fall | 0.10760 | 0.10807 | 0.087 |
| S to Y | negative_unate | 0.3782 | 0.009616 | nldm | delay rise | 0.31081 | 0.31237 | 0.100 |
| S to Y | negative_unate | 0.3782 | 0.009616 | nldm | delay fall | 0.14821 | 0.15006 | 0.247 |
| S to Y | negative_unate | 0.3782 | 0.009616 | nldm | slew rise | 0.19853 | 0.19699 | 0.156 |
| S to Y | negative_unate | 0.3782 | 0.009616 | nldm | slew fall | 0.10136 | 0.10193 | 0.112 |
| S to Y | negative_unate | 0.3782 | 0.009616 | ccs | delay rise | 0.31081 | 0.31237 | 0.100 |
| S to Y | negative_unate | 0.3782 | 0.009616 | ccs | delay fall | 0.14821 | 0.15006 | 0.247 |
| S to Y | negative_unate | 0.3782 | 0.009616 | ccs | slew rise | 0.19853 | 0.19699 | 0.156 |
| S to Y | negative_unate | 0.3782 | 0.009616 | ccs | slew fall | 0.10136 | 0.10193 | 0.112 |
| S to Y | negative_unate | 0.32 | 0.08258 | nldm | delay rise | 0.86648 | 0.86672 | 0.006 |
| S to Y | negative_unate | 0.32 | 0.08258 | nldm | delay fall | 0.36191 | 0.36263 | 0.040 |
| S to Y | negative_unate | 0.32 | 0.08258 | nldm | slew rise | 0.97149 | 0.97145 | 0.001 |
| S to Y | negative_unate | 0.32 | 0.08258 | nldm | slew fall | 0.34338 | 0.34073 | 0.156 |
| S to Y | negative_unate | 0.32 | 0.08258 | ccs | delay rise | 0.86648 | 0.86672 | 0.006 |
| S to Y | negative_unate | 0.32 | 0.08258 | ccs | delay fall | 0.36191 | 0.36263 | 0.040 |
| S to Y | negative_unate | 0.32 | 0.08258 | ccs | slew rise | 0.97149 | 0.97145 | 0.001 |
| S to Y | negative_unate | 0.32 | 0.08258 | ccs | slew fall | 0.34338 | 0.34073 | 0.156 |
| S to Y | negative_unate | 0.3782 | 0.05771 | nldm | delay rise | 0.69317 | 0.69339 | 0.007 |
| S to Y | negative_unate | 0.3782 | 0.05771 | nldm | delay fall | 0.30816 | 0.31010 | 0.126 |
| S to Y | negative_unate | 0.3782 | 0.05771 | nldm | slew rise | 0.70338 | 0.70320 | 0.005 |
| S to Y | negative_unate | 0.3782 | 0.05771 | nldm | slew fall | 0.26055 | 0.25762 | 0.227 |
| S to Y | negative_unate | 0.3782 | 0.05771 | ccs | delay rise | 0.69317 | 0.69339 | 0.007 |
| S to Y | negative_unate | 0.3782 | 0.05771 | ccs | delay fall | 0.30816 | 0.31010 | 0.126 |
| S to Y | negative_unate | 0.3782 | 0.05771 | ccs | slew rise | 0.70338 | 0.70320 | 0.005 |
| S to Y | negative_unate | 0.3782 | 0.05771 | ccs | slew fall | 0.26055 | 0.25762 | 0.227 |
| S to Y | negative_unate | 1.296 | 0.0009361 | nldm | delay rise | 0.44177 | 0.44222 | 0.020 |
| S to Y | negative_unate | 1.296 | 0.0009361 | nldm | delay fall | 0.12235 | 0.12276 | 0.067 |
| S to Y | negative_unate | 1.296 | 0.0009361 | nldm | slew rise | 0.21188 | 0.21209 | 0.020 |
| S to Y | negative_unate | 1.296 | 0.0009361 | nldm | slew fall | 0.14979 | 0.14996 | 0.022 |
| S to Y | negative_unate | 1.296 | 0.0009361 | ccs | delay rise | 0.44177 | 0.44222 | 0.020 |
| S to Y | negative_unate | 1.296 | 0.0009361 | ccs | delay fall | 0.12235 | 0.12276 | 0.067 |
| S to Y | negative_unate | 1.296 | 0.0009361 | ccs | slew rise | 0.21188 | 0.21209 | 0.020 |
| S to Y | negative_unate | 1.296 | 0.0009361 | ccs | slew fall | 0.14979 | 0.14996 | 0.022 |
| S to Y | negative_unate | 1.409 | 0.0006542 | nldm | delay rise | 0.45737 | 0.45778 | 0.018 |
| S to Y | negative_unate | 1.409 | 0.0006542 | nldm | delay fall | 0.11663 | 0.11702 | 0.067 |
| S to Y | negative_unate | 1.409 | 0.0006542 | nldm | slew rise | 0.21880 | 0.21902 | 0.021 |
| S to Y | negative_unate | 1.409 | 0.0006542 | nldm | slew fall | 0.15623 | 0.15638 | 0.019 |
| S to Y | negative_unate | 1.409 | 0.0006542 | ccs | delay rise | 0.45737 | 0.45778 | 0.018 |
| S to Y | negative_unate | 1.409 | 0.0006542 | ccs | delay fall | 0.11663 | 0.11702 | 0.067 |
| S to Y | negative_unate | 1.409 | 0.0006542 | ccs | slew rise | 0.21880 | 0.21902 | 0.021 |
| S to Y | negative_unate | 1.409 | 0.0006542 | ccs | slew fall | 0.15623 | 0.15638 | 0.019 |
| S to Y | negative_unate | 1.296 | 0.01376 | nldm | delay rise | 0.62023 | 0.62430 | 0.131 |
| S to Y | negative_unate | 1.296 | 0.01376 | nldm | delay fall | 0.24564 | 0.24908 | 0.276 |
| S to Y | negative_unate | 1.296 | 0.01376 | nldm | slew rise | 0.34717 | 0.34788 | 0.041 |
| S to Y | negative_unate | 1.296 | 0.01376 | nldm | slew fall | 0.22459 | 0.22648 | 0.167 |
| S to Y | negative_unate | 1.296 | 0.01376 | ccs | delay rise | 0.62023 | 0.62430 | 0.131 |
| S to Y | negative_unate | 1.296 | 0.01376 | ccs | delay fall | 0.24564 | 0.24908 | 0.276 |
| S to Y | negative_unate | 1.296 | 0.01376 | ccs | slew rise | 0.34717 | 0.34788 | 0.041 |
| S to Y | negative_unate | 1.296 | 0.01376 | ccs | slew fall | 0.22459 | 0.22648 | 0.167 |
| S to Y | negative_unate | 1.409 | 0.009616 | nldm | delay rise | 0.59572 | 0.59922 | 0.117 |
| S to Y | negative_unate | 1.409 | 0.009616 | nldm | delay fall | 0.21423 | 0.21706 | 0.261 |
| S to Y | negative_unate | 1.409 | 0.009616 | nldm | slew rise | 0.31946 | 0.31997 | 0.032 |
| S to Y | negative_unate | 1.409 | 0.009616 | nldm | slew fall | 0.21525 | 0.21697 | 0.159 |
| S to Y | negative_unate | 1.409 | 0.009616 | ccs | delay rise | 0.59572 | 0.59922 | 0.117 |
| S to Y | negative_unate | 1.409 | 0.009616 | ccs | delay fall | 0.21423 | 0.21706 | 0.261 |
| S to Y | negative_unate | 1.409 | 0.009616 | ccs | slew rise | 0.31946 | 0.31997 | 0.032 |
| S to Y | negative_unate | 1.409 | 0.009616 | ccs | slew fall | 0.21525 | 0.21697 | 0.159 |
| S to Y | negative_unate | 1.296 | 0.08258 | nldm | delay rise | 1.23033 | 1.23407 | 0.061 |
| S to Y | negative_unate | 1.296 | 0.08258 | nldm | delay fall | 0.58444 | 0.59538 | 0.368 |
| S to Y | negative_unate | 1.296 | 0.08258 | nldm | slew rise | 1.00772 | 0.99921 | 0.170 |
| S to Y | negative_unate | 1.296 | 0.08258 | nldm | slew fall | 0.46560 | 0.46788 | 0.097 |
| S to Y | negative_unate | 1.296 | 0.08258 | ccs | delay rise | 1.23033 | 1.23407 | 0.061 |
| S to Y | negative_unate | 1.296 | 0.08258 | ccs | delay fall | 0.58444 | 0.59538 | 0.368 |
| S to Y | negative_unate | 1.296 | 0.08258 | ccs | slew rise | 1.00772 | 0.99921 | 0.170 |
| S to Y | negative_unate | 1.296 | 0.08258 | ccs | slew fall | 0.46560 | 0.46788 | 0.097 |
| S to Y | negative_unate | 1.409 | 0.05771 | nldm | delay rise | 1.06977 | 1.07702 | 0.135 |
| S to Y | negative_unate | 1.409 | 0.05771 | nldm | delay fall | 0.50086 | 0.51100 | 0.397 |
| S to Y | negative_unate | 1.409 | 0.05771 | nldm | slew rise | 0.77343 | 0.76567 | 0.203 |
| S to Y | negative_unate | 1.409 | 0.05771 | nldm | slew fall | 0.40273 | 0.40529 | 0.127 |
| S to Y | negative_unate | 1.409 | 0.05771 | ccs | delay rise | 1.06977 | 1.07702 | 0.135 |
| S to Y | negative_unate | 1.409 | 0.05771 | ccs | delay fall | 0.50086 | 0.51100 | 0.397 |
| S to Y | negative_unate | 1.409 | 0.05771 | ccs | slew rise | 0.77343 | 0.76567 | 0.203 |
| S to Y | negative_unate | 1.409 | 0.05771 | ccs | slew fall | 0.40273 | 0.40529 | 0.127 |
