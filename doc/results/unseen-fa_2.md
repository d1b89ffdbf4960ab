# Unseen points of sky130_fd_sc_hd__fa_2

This page is written by `vorcc unseen --cell sky130_fd_sc_hd__fa_2` on commit 15c2f25, 2026-12-20 10:03 UTC, with the project's model header, the netlist build/extracted/sky130_fd_sc_hd__fa_2.spice and the library build/lib/tt/vorcc_tt_025C_1v80.lib. Each point lies between grid points that the characterisation simulated, at a slew and load that no fit or refinement ever ran. Every timing group is judged, the default group of each sense and each `when` group. ngspice simulates every side state that the group allows, and the slowest is the reference for a delay, as for a table entry. A slew is judged against the slews of the states whose delays lie within 2.5% or 1 ps of the slowest one, and a slew between them has no error. NLDM values are bilinear lookups. The CCS figures come from the output_current vectors of the four neighbouring grid points, integrated as OpenSTA 3.1.0 does (trapezoids of current from zero, the last sample set to the rail, times linear in voltage between samples), with the times at each output level weighted bilinearly in slew and load. The bound is 5% or 2 ps, whichever is larger, and every figure is given as a share of it.

## Worst error per arc class

| arc class | model | figure | worst of bound | at |
|---|---|---|---|---|
| combinational | ccs | delay fall | 0.358 | B to SUM, negative_unate, 1.12 ns, 0.02521 pF |
| combinational | ccs | delay rise | 0.269 | CIN to SUM, negative_unate when A&!B, 1.12 ns, 0.00105 pF |
| combinational | ccs | slew fall | 0.400 | CIN to COUT, positive_unate when A&!B, 1.323 ns, 0.01665 pF |
| combinational | ccs | slew rise | 0.316 | B to COUT, positive_unate when !A&CIN, 0.2197 ns, 0.0006876 pF |
| combinational | nldm | delay fall | 0.358 | B to SUM, negative_unate, 1.12 ns, 0.02521 pF |
| combinational | nldm | delay rise | 0.269 | CIN to SUM, negative_unate when A&!B, 1.12 ns, 0.00105 pF |
| combinational | nldm | slew fall | 0.400 | CIN to COUT, positive_unate when A&!B, 1.323 ns, 0.01665 pF |
| combinational | nldm | slew rise | 0.316 | B to COUT, positive_unate when !A&CIN, 0.2197 ns, 0.0006876 pF |

## Every point

| arc | group | slew (ns) | load (pF) | model | figure | model (ns) | ngspice (ns) | of bound |
|---|---|---|---|---|---|---|---|---|
| A to COUT | positive_unate | 0.01285 | 0.001052 | nldm | delay rise | 0.16975 | 0.16995 | 0.024 |
| A to COUT | positive_unate | 0.01285 | 0.001052 | nldm | delay fall | 0.34715 | 0.34727 | 0.007 |
| A to COUT | positive_unate | 0.01285 | 0.001052 | nldm | slew rise | 0.03612 | 0.03612 | 0.000 |
| A to COUT | positive_unate | 0.01285 | 0.001052 | nldm | slew fall | 0.05414 | 0.05414 | 0.000 |
| A to COUT | positive_unate | 0.01285 | 0.001052 | ccs | delay rise | 0.16975 | 0.16995 | 0.024 |
| A to COUT | positive_unate | 0.01285 | 0.001052 | ccs | delay fall | 0.34715 | 0.34727 | 0.007 |
| A to COUT | positive_unate | 0.01285 | 0.001052 | ccs | slew rise | 0.03612 | 0.03612 | 0.000 |
| A to COUT | positive_unate | 0.01285 | 0.001052 | ccs | slew fall | 0.05414 | 0.05414 | 0.000 |
| A to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | delay rise | 0.16851 | 0.16868 | 0.020 |
| A to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | delay fall | 0.34517 | 0.34521 | 0.003 |
| A to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | slew rise | 0.03394 | 0.03394 | 0.000 |
| A to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | slew fall | 0.05222 | 0.05222 | 0.000 |
| A to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | delay rise | 0.16851 | 0.16868 | 0.020 |
| A to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | delay fall | 0.34517 | 0.34521 | 0.003 |
| A to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | slew rise | 0.03394 | 0.03394 | 0.000 |
| A to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | slew fall | 0.05222 | 0.05222 | 0.000 |
| A to COUT | positive_unate | 0.01285 | 0.02546 | nldm | delay rise | 0.28287 | 0.28423 | 0.096 |
| A to COUT | positive_unate | 0.01285 | 0.02546 | nldm | delay fall | 0.45275 | 0.45630 | 0.156 |
| A to COUT | positive_unate | 0.01285 | 0.02546 | nldm | slew rise | 0.15926 | 0.15877 | 0.062 |
| A to COUT | positive_unate | 0.01285 | 0.02546 | nldm | slew fall | 0.12186 | 0.12247 | 0.101 |
| A to COUT | positive_unate | 0.01285 | 0.02546 | ccs | delay rise | 0.28287 | 0.28423 | 0.096 |
| A to COUT | positive_unate | 0.01285 | 0.02546 | ccs | delay fall | 0.45275 | 0.45630 | 0.156 |
| A to COUT | positive_unate | 0.01285 | 0.02546 | ccs | slew rise | 0.15926 | 0.15877 | 0.062 |
| A to COUT | positive_unate | 0.01285 | 0.02546 | ccs | slew fall | 0.12186 | 0.12247 | 0.101 |
| A to COUT | positive_unate | 0.01794 | 0.01665 | nldm | delay rise | 0.24908 | 0.25031 | 0.099 |
| A to COUT | positive_unate | 0.01794 | 0.01665 | nldm | delay fall | 0.42642 | 0.42927 | 0.133 |
| A to COUT | positive_unate | 0.01794 | 0.01665 | nldm | slew rise | 0.11519 | 0.11485 | 0.058 |
| A to COUT | positive_unate | 0.01794 | 0.01665 | nldm | slew fall | 0.10168 | 0.10186 | 0.034 |
| A to COUT | positive_unate | 0.01794 | 0.01665 | ccs | delay rise | 0.24908 | 0.25031 | 0.099 |
| A to COUT | positive_unate | 0.01794 | 0.01665 | ccs | delay fall | 0.42642 | 0.42927 | 0.133 |
| A to COUT | positive_unate | 0.01794 | 0.01665 | ccs | slew rise | 0.11519 | 0.11485 | 0.058 |
| A to COUT | positive_unate | 0.01794 | 0.01665 | ccs | slew fall | 0.10168 | 0.10186 | 0.034 |
| A to COUT | positive_unate | 0.01285 | 0.213 | nldm | delay rise | 0.98618 | 0.98678 | 0.012 |
| A to COUT | positive_unate | 0.01285 | 0.213 | nldm | delay fall | 0.81776 | 0.82078 | 0.074 |
| A to COUT | positive_unate | 0.01285 | 0.213 | nldm | slew rise | 1.14308 | 1.14308 | 0.000 |
| A to COUT | positive_unate | 0.01285 | 0.213 | nldm | slew fall | 0.50677 | 0.50457 | 0.087 |
| A to COUT | positive_unate | 0.01285 | 0.213 | ccs | delay rise | 0.98618 | 0.98678 | 0.012 |
| A to COUT | positive_unate | 0.01285 | 0.213 | ccs | delay fall | 0.81776 | 0.82078 | 0.074 |
| A to COUT | positive_unate | 0.01285 | 0.213 | ccs | slew rise | 1.14308 | 1.14308 | 0.000 |
| A to COUT | positive_unate | 0.01285 | 0.213 | ccs | slew fall | 0.50677 | 0.50457 | 0.087 |
| A to COUT | positive_unate | 0.01794 | 0.1393 | nldm | delay rise | 0.71381 | 0.71475 | 0.026 |
| A to COUT | positive_unate | 0.01794 | 0.1393 | nldm | delay fall | 0.69217 | 0.69664 | 0.128 |
| A to COUT | positive_unate | 0.01794 | 0.1393 | nldm | slew rise | 0.75476 | 0.75476 | 0.000 |
| A to COUT | positive_unate | 0.01794 | 0.1393 | nldm | slew fall | 0.35617 | 0.35473 | 0.081 |
| A to COUT | positive_unate | 0.01794 | 0.1393 | ccs | delay rise | 0.71381 | 0.71475 | 0.026 |
| A to COUT | positive_unate | 0.01794 | 0.1393 | ccs | delay fall | 0.69217 | 0.69664 | 0.128 |
| A to COUT | positive_unate | 0.01794 | 0.1393 | ccs | slew rise | 0.75476 | 0.75476 | 0.000 |
| A to COUT | positive_unate | 0.01794 | 0.1393 | ccs | slew fall | 0.35617 | 0.35473 | 0.081 |
| A to COUT | positive_unate | 0.1573 | 0.001052 | nldm | delay rise | 0.21244 | 0.21288 | 0.042 |
| A to COUT | positive_unate | 0.1573 | 0.001052 | nldm | delay fall | 0.39490 | 0.39449 | 0.021 |
| A to COUT | positive_unate | 0.1573 | 0.001052 | nldm | slew rise | 0.03609 | 0.03609 | 0.000 |
| A to COUT | positive_unate | 0.1573 | 0.001052 | nldm | slew fall | 0.05392 | 0.05392 | 0.000 |
| A to COUT | positive_unate | 0.1573 | 0.001052 | ccs | delay rise | 0.21244 | 0.21288 | 0.042 |
| A to COUT | positive_unate | 0.1573 | 0.001052 | ccs | delay fall | 0.39490 | 0.39449 | 0.021 |
| A to COUT | positive_unate | 0.1573 | 0.001052 | ccs | slew rise | 0.03609 | 0.03609 | 0.000 |
| A to COUT | positive_unate | 0.1573 | 0.001052 | ccs | slew fall | 0.05392 | 0.05392 | 0.000 |
| A to COUT | positive_unate | 0.2197 | 0.0006876 | nldm | delay rise | 0.22693 | 0.22774 | 0.071 |
| A to COUT | positive_unate | 0.2197 | 0.0006876 | nldm | delay fall | 0.41354 | 0.41331 | 0.011 |
| A to COUT | positive_unate | 0.2197 | 0.0006876 | nldm | slew rise | 0.03439 | 0.03399 | 0.199 |
| A to COUT | positive_unate | 0.2197 | 0.0006876 | nldm | slew fall | 0.05160 | 0.05160 | 0.000 |
| A to COUT | positive_unate | 0.2197 | 0.0006876 | ccs | delay rise | 0.22693 | 0.22774 | 0.071 |
| A to COUT | positive_unate | 0.2197 | 0.0006876 | ccs | delay fall | 0.41354 | 0.41331 | 0.011 |
| A to COUT | positive_unate | 0.2197 | 0.0006876 | ccs | slew rise | 0.03439 | 0.03399 | 0.199 |
| A to COUT | positive_unate | 0.2197 | 0.0006876 | ccs | slew fall | 0.05160 | 0.05160 | 0.000 |
| A to COUT | positive_unate | 0.1573 | 0.02546 | nldm | delay rise | 0.32544 | 0.32694 | 0.091 |
| A to COUT | positive_unate | 0.1573 | 0.02546 | nldm | delay fall | 0.50029 | 0.50341 | 0.124 |
| A to COUT | positive_unate | 0.1573 | 0.02546 | nldm | slew rise | 0.15906 | 0.15878 | 0.035 |
| A to COUT | positive_unate | 0.1573 | 0.02546 | nldm | slew fall | 0.12173 | 0.12250 | 0.126 |
| A to COUT | positive_unate | 0.1573 | 0.02546 | ccs | delay rise | 0.32544 | 0.32694 | 0.091 |
| A to COUT | positive_unate | 0.1573 | 0.02546 | ccs | delay fall | 0.50029 | 0.50341 | 0.124 |
| A to COUT | positive_unate | 0.1573 | 0.02546 | ccs | slew rise | 0.15906 | 0.15878 | 0.035 |
| A to COUT | positive_unate | 0.1573 | 0.02546 | ccs | slew fall | 0.12173 | 0.12250 | 0.126 |
| A to COUT | positive_unate | 0.2197 | 0.01665 | nldm | delay rise | 0.30752 | 0.30907 | 0.100 |
| A to COUT | positive_unate | 0.2197 | 0.01665 | nldm | delay fall | 0.49427 | 0.49652 | 0.090 |
| A to COUT | positive_unate | 0.2197 | 0.01665 | nldm | slew rise | 0.11516 | 0.11489 | 0.048 |
| A to COUT | positive_unate | 0.2197 | 0.01665 | nldm | slew fall | 0.10118 | 0.10188 | 0.138 |
| A to COUT | positive_unate | 0.2197 | 0.01665 | ccs | delay rise | 0.30752 | 0.30907 | 0.100 |
| A to COUT | positive_unate | 0.2197 | 0.01665 | ccs | delay fall | 0.49427 | 0.49652 | 0.090 |
| A to COUT | positive_unate | 0.2197 | 0.01665 | ccs | slew rise | 0.11516 | 0.11489 | 0.048 |
| A to COUT | positive_unate | 0.2197 | 0.01665 | ccs | slew fall | 0.10118 | 0.10188 | 0.138 |
| A to COUT | positive_unate | 0.1573 | 0.213 | nldm | delay rise | 1.02893 | 1.02998 | 0.020 |
| A to COUT | positive_unate | 0.1573 | 0.213 | nldm | delay fall | 0.86558 | 0.86974 | 0.096 |
| A to COUT | positive_unate | 0.1573 | 0.213 | nldm | slew rise | 1.14260 | 1.14307 | 0.008 |
| A to COUT | positive_unate | 0.1573 | 0.213 | nldm | slew fall | 0.50682 | 0.50463 | 0.087 |
| A to COUT | positive_unate | 0.1573 | 0.213 | ccs | delay rise | 1.02893 | 1.02998 | 0.020 |
| A to COUT | positive_unate | 0.1573 | 0.213 | ccs | delay fall | 0.86558 | 0.86974 | 0.096 |
| A to COUT | positive_unate | 0.1573 | 0.213 | ccs | slew rise | 1.14260 | 1.14307 | 0.008 |
| A to COUT | positive_unate | 0.1573 | 0.213 | ccs | slew fall | 0.50682 | 0.50463 | 0.087 |
| A to COUT | positive_unate | 0.2197 | 0.1393 | nldm | delay rise | 0.77236 | 0.77375 | 0.036 |
| A to COUT | positive_unate | 0.2197 | 0.1393 | nldm | delay fall | 0.76022 | 0.76413 | 0.103 |
| A to COUT | positive_unate | 0.2197 | 0.1393 | nldm | slew rise | 0.75440 | 0.75446 | 0.001 |
| A to COUT | positive_unate | 0.2197 | 0.1393 | nldm | slew fall | 0.35630 | 0.35476 | 0.087 |
| A to COUT | positive_unate | 0.2197 | 0.1393 | ccs | delay rise | 0.77236 | 0.77375 | 0.036 |
| A to COUT | positive_unate | 0.2197 | 0.1393 | ccs | delay fall | 0.76022 | 0.76413 | 0.103 |
| A to COUT | positive_unate | 0.2197 | 0.1393 | ccs | slew rise | 0.75440 | 0.75446 | 0.001 |
| A to COUT | positive_unate | 0.2197 | 0.1393 | ccs | slew fall | 0.35630 | 0.35476 | 0.087 |
| A to COUT | positive_unate | 1.12 | 0.001052 | nldm | delay rise | 0.38217 | 0.38448 | 0.120 |
| A to COUT | positive_unate | 1.12 | 0.001052 | nldm | delay fall | 0.71516 | 0.71732 | 0.060 |
| A to COUT | positive_unate | 1.12 | 0.001052 | nldm | slew rise | 0.05029 | 0.05029 | 0.000 |
| A to COUT | positive_unate | 1.12 | 0.001052 | nldm | slew fall | 0.06253 | 0.06264 | 0.036 |
| A to COUT | positive_unate | 1.12 | 0.001052 | ccs | delay rise | 0.38217 | 0.38448 | 0.120 |
| A to COUT | positive_unate | 1.12 | 0.001052 | ccs | delay fall | 0.71516 | 0.71732 | 0.060 |
| A to COUT | positive_unate | 1.12 | 0.001052 | ccs | slew rise | 0.05029 | 0.05029 | 0.000 |
| A to COUT | positive_unate | 1.12 | 0.001052 | ccs | slew fall | 0.06253 | 0.06264 | 0.036 |
| A to COUT | positive_unate | 1.323 | 0.0006876 | nldm | delay rise | 0.39830 | 0.40080 | 0.125 |
| A to COUT | positive_unate | 1.323 | 0.0006876 | nldm | delay fall | 0.76739 | 0.76973 | 0.061 |
| A to COUT | positive_unate | 1.323 | 0.0006876 | nldm | slew rise | 0.05105 | 0.05105 | 0.000 |
| A to COUT | positive_unate | 1.323 | 0.0006876 | nldm | slew fall | 0.06350 | 0.06356 | 0.017 |
| A to COUT | positive_unate | 1.323 | 0.0006876 | ccs | delay rise | 0.39830 | 0.40080 | 0.125 |
| A to COUT | positive_unate | 1.323 | 0.0006876 | ccs | delay fall | 0.76739 | 0.76973 | 0.061 |
| A to COUT | positive_unate | 1.323 | 0.0006876 | ccs | slew rise | 0.05105 | 0.05105 | 0.000 |
| A to COUT | positive_unate | 1.323 | 0.0006876 | ccs | slew fall | 0.06350 | 0.06356 | 0.017 |
| A to COUT | positive_unate | 1.12 | 0.02546 | nldm | delay rise | 0.50800 | 0.51214 | 0.161 |
| A to COUT | positive_unate | 1.12 | 0.02546 | nldm | delay fall | 0.82856 | 0.83450 | 0.142 |
| A to COUT | positive_unate | 1.12 | 0.02546 | nldm | slew rise | 0.16873 | 0.16795 | 0.093 |
| A to COUT | positive_unate | 1.12 | 0.02546 | nldm | slew fall | 0.13110 | 0.13244 | 0.202 |
| A to COUT | positive_unate | 1.12 | 0.02546 | ccs | delay rise | 0.50800 | 0.51214 | 0.161 |
| A to COUT | positive_unate | 1.12 | 0.02546 | ccs | delay fall | 0.82856 | 0.83450 | 0.142 |
| A to COUT | positive_unate | 1.12 | 0.02546 | ccs | slew rise | 0.16873 | 0.16795 | 0.093 |
| A to COUT | positive_unate | 1.12 | 0.02546 | ccs | slew fall | 0.13110 | 0.13244 | 0.202 |
| A to COUT | positive_unate | 1.323 | 0.01665 | nldm | delay rise | 0.49345 | 0.49757 | 0.166 |
| A to COUT | positive_unate | 1.323 | 0.01665 | nldm | delay fall | 0.85761 | 0.86320 | 0.129 |
| A to COUT | positive_unate | 1.323 | 0.01665 | nldm | slew rise | 0.12901 | 0.12875 | 0.041 |
| A to COUT | positive_unate | 1.323 | 0.01665 | nldm | slew fall | 0.11512 | 0.11581 | 0.120 |
| A to COUT | positive_unate | 1.323 | 0.01665 | ccs | delay rise | 0.49345 | 0.49757 | 0.166 |
| A to COUT | positive_unate | 1.323 | 0.01665 | ccs | delay fall | 0.85761 | 0.86320 | 0.129 |
| A to COUT | positive_unate | 1.323 | 0.01665 | ccs | slew rise | 0.12901 | 0.12875 | 0.041 |
| A to COUT | positive_unate | 1.323 | 0.01665 | ccs | slew fall | 0.11512 | 0.11581 | 0.119 |
| A to COUT | positive_unate | 1.12 | 0.213 | nldm | delay rise | 1.21597 | 1.21925 | 0.054 |
| A to COUT | positive_unate | 1.12 | 0.213 | nldm | delay fall | 1.20090 | 1.20817 | 0.120 |
| A to COUT | positive_unate | 1.12 | 0.213 | nldm | slew rise | 1.14467 | 1.14484 | 0.003 |
| A to COUT | positive_unate | 1.12 | 0.213 | nldm | slew fall | 0.51070 | 0.50736 | 0.132 |
| A to COUT | positive_unate | 1.12 | 0.213 | ccs | delay rise | 1.21597 | 1.21925 | 0.054 |
| A to COUT | positive_unate | 1.12 | 0.213 | ccs | delay fall | 1.20090 | 1.20817 | 0.120 |
| A to COUT | positive_unate | 1.12 | 0.213 | ccs | slew rise | 1.14467 | 1.14484 | 0.003 |
| A to COUT | positive_unate | 1.12 | 0.213 | ccs | slew fall | 0.51070 | 0.50736 | 0.132 |
| A to COUT | positive_unate | 1.323 | 0.1393 | nldm | delay rise | 0.96479 | 0.96846 | 0.076 |
| A to COUT | positive_unate | 1.323 | 0.1393 | nldm | delay fall | 1.13567 | 1.14376 | 0.141 |
| A to COUT | positive_unate | 1.323 | 0.1393 | nldm | slew rise | 0.75823 | 0.75823 | 0.000 |
| A to COUT | positive_unate | 1.323 | 0.1393 | nldm | slew fall | 0.36534 | 0.36340 | 0.107 |
| A to COUT | positive_unate | 1.323 | 0.1393 | ccs | delay rise | 0.96479 | 0.96846 | 0.076 |
| A to COUT | positive_unate | 1.323 | 0.1393 | ccs | delay fall | 1.13568 | 1.14376 | 0.141 |
| A to COUT | positive_unate | 1.323 | 0.1393 | ccs | slew rise | 0.75823 | 0.75823 | 0.000 |
| A to COUT | positive_unate | 1.323 | 0.1393 | ccs | slew fall | 0.36534 | 0.36340 | 0.107 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.001052 | nldm | delay rise | 0.16975 | 0.16995 | 0.024 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.001052 | nldm | delay fall | 0.34715 | 0.34727 | 0.007 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.001052 | nldm | slew rise | 0.03612 | 0.03612 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.001052 | nldm | slew fall | 0.05414 | 0.05414 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.001052 | ccs | delay rise | 0.16975 | 0.16995 | 0.024 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.001052 | ccs | delay fall | 0.34715 | 0.34727 | 0.007 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.001052 | ccs | slew rise | 0.03612 | 0.03612 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.001052 | ccs | slew fall | 0.05414 | 0.05414 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.0006876 | nldm | delay rise | 0.16851 | 0.16868 | 0.020 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.0006876 | nldm | delay fall | 0.34517 | 0.34521 | 0.003 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.0006876 | nldm | slew rise | 0.03394 | 0.03394 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.0006876 | nldm | slew fall | 0.05222 | 0.05222 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.0006876 | ccs | delay rise | 0.16851 | 0.16868 | 0.020 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.0006876 | ccs | delay fall | 0.34517 | 0.34521 | 0.003 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.0006876 | ccs | slew rise | 0.03394 | 0.03394 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.0006876 | ccs | slew fall | 0.05222 | 0.05222 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.02546 | nldm | delay rise | 0.28287 | 0.28423 | 0.096 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.02546 | nldm | delay fall | 0.45275 | 0.45630 | 0.156 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.02546 | nldm | slew rise | 0.15926 | 0.15877 | 0.062 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.02546 | nldm | slew fall | 0.12186 | 0.12247 | 0.101 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.02546 | ccs | delay rise | 0.28287 | 0.28423 | 0.096 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.02546 | ccs | delay fall | 0.45275 | 0.45630 | 0.156 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.02546 | ccs | slew rise | 0.15926 | 0.15877 | 0.062 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.02546 | ccs | slew fall | 0.12186 | 0.12247 | 0.101 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.01665 | nldm | delay rise | 0.24908 | 0.25031 | 0.099 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.01665 | nldm | delay fall | 0.42642 | 0.42927 | 0.133 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.01665 | nldm | slew rise | 0.11519 | 0.11485 | 0.058 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.01665 | nldm | slew fall | 0.10168 | 0.10186 | 0.034 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.01665 | ccs | delay rise | 0.24908 | 0.25031 | 0.099 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.01665 | ccs | delay fall | 0.42642 | 0.42927 | 0.133 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.01665 | ccs | slew rise | 0.11519 | 0.11485 | 0.058 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.01665 | ccs | slew fall | 0.10168 | 0.10186 | 0.034 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.213 | nldm | delay rise | 0.98618 | 0.98678 | 0.012 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.213 | nldm | delay fall | 0.81776 | 0.82078 | 0.074 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.213 | nldm | slew rise | 1.14308 | 1.14308 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.213 | nldm | slew fall | 0.50677 | 0.50457 | 0.087 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.213 | ccs | delay rise | 0.98618 | 0.98678 | 0.012 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.213 | ccs | delay fall | 0.81776 | 0.82078 | 0.074 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.213 | ccs | slew rise | 1.14308 | 1.14308 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01285 | 0.213 | ccs | slew fall | 0.50677 | 0.50457 | 0.087 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.1393 | nldm | delay rise | 0.71381 | 0.71475 | 0.026 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.1393 | nldm | delay fall | 0.69217 | 0.69664 | 0.128 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.1393 | nldm | slew rise | 0.75476 | 0.75476 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.1393 | nldm | slew fall | 0.35617 | 0.35473 | 0.081 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.1393 | ccs | delay rise | 0.71381 | 0.71475 | 0.026 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.1393 | ccs | delay fall | 0.69217 | 0.69664 | 0.128 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.1393 | ccs | slew rise | 0.75476 | 0.75476 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.01794 | 0.1393 | ccs | slew fall | 0.35617 | 0.35473 | 0.081 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.001052 | nldm | delay rise | 0.21244 | 0.21288 | 0.042 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.001052 | nldm | delay fall | 0.39490 | 0.39449 | 0.021 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.001052 | nldm | slew rise | 0.03609 | 0.03609 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.001052 | nldm | slew fall | 0.05392 | 0.05392 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.001052 | ccs | delay rise | 0.21244 | 0.21288 | 0.042 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.001052 | ccs | delay fall | 0.39490 | 0.39449 | 0.021 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.001052 | ccs | slew rise | 0.03609 | 0.03609 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.001052 | ccs | slew fall | 0.05392 | 0.05392 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.0006876 | nldm | delay rise | 0.22693 | 0.22774 | 0.071 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.0006876 | nldm | delay fall | 0.41354 | 0.41331 | 0.011 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.0006876 | nldm | slew rise | 0.03439 | 0.03399 | 0.199 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.0006876 | nldm | slew fall | 0.05160 | 0.05160 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.0006876 | ccs | delay rise | 0.22693 | 0.22774 | 0.071 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.0006876 | ccs | delay fall | 0.41354 | 0.41331 | 0.011 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.0006876 | ccs | slew rise | 0.03439 | 0.03399 | 0.199 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.0006876 | ccs | slew fall | 0.05160 | 0.05160 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.02546 | nldm | delay rise | 0.32544 | 0.32694 | 0.091 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.02546 | nldm | delay fall | 0.50029 | 0.50341 | 0.124 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.02546 | nldm | slew rise | 0.15906 | 0.15878 | 0.035 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.02546 | nldm | slew fall | 0.12173 | 0.12250 | 0.126 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.02546 | ccs | delay rise | 0.32544 | 0.32694 | 0.091 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.02546 | ccs | delay fall | 0.50029 | 0.50341 | 0.124 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.02546 | ccs | slew rise | 0.15906 | 0.15878 | 0.035 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.02546 | ccs | slew fall | 0.12173 | 0.12250 | 0.126 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.01665 | nldm | delay rise | 0.30752 | 0.30907 | 0.100 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.01665 | nldm | delay fall | 0.49427 | 0.49652 | 0.090 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.01665 | nldm | slew rise | 0.11516 | 0.11489 | 0.048 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.01665 | nldm | slew fall | 0.10118 | 0.10188 | 0.138 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.01665 | ccs | delay rise | 0.30752 | 0.30907 | 0.100 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.01665 | ccs | delay fall | 0.49427 | 0.49652 | 0.090 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.01665 | ccs | slew rise | 0.11516 | 0.11489 | 0.048 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.01665 | ccs | slew fall | 0.10118 | 0.10188 | 0.138 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.213 | nldm | delay rise | 1.02893 | 1.02998 | 0.020 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.213 | nldm | delay fall | 0.86558 | 0.86974 | 0.096 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.213 | nldm | slew rise | 1.14260 | 1.14307 | 0.008 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.213 | nldm | slew fall | 0.50682 | 0.50463 | 0.087 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.213 | ccs | delay rise | 1.02893 | 1.02998 | 0.020 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.213 | ccs | delay fall | 0.86558 | 0.86974 | 0.096 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.213 | ccs | slew rise | 1.14260 | 1.14307 | 0.008 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.1573 | 0.213 | ccs | slew fall | 0.50682 | 0.50463 | 0.087 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.1393 | nldm | delay rise | 0.77236 | 0.77375 | 0.036 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.1393 | nldm | delay fall | 0.76022 | 0.76413 | 0.103 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.1393 | nldm | slew rise | 0.75440 | 0.75446 | 0.001 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.1393 | nldm | slew fall | 0.35630 | 0.35476 | 0.087 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.1393 | ccs | delay rise | 0.77236 | 0.77375 | 0.036 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.1393 | ccs | delay fall | 0.76022 | 0.76413 | 0.103 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.1393 | ccs | slew rise | 0.75440 | 0.75446 | 0.001 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 0.2197 | 0.1393 | ccs | slew fall | 0.35630 | 0.35476 | 0.087 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.001052 | nldm | delay rise | 0.38217 | 0.38448 | 0.120 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.001052 | nldm | delay fall | 0.71516 | 0.71732 | 0.060 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.001052 | nldm | slew rise | 0.05029 | 0.05029 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.001052 | nldm | slew fall | 0.06253 | 0.06264 | 0.036 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.001052 | ccs | delay rise | 0.38217 | 0.38448 | 0.120 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.001052 | ccs | delay fall | 0.71516 | 0.71732 | 0.060 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.001052 | ccs | slew rise | 0.05029 | 0.05029 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.001052 | ccs | slew fall | 0.06253 | 0.06264 | 0.036 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.0006876 | nldm | delay rise | 0.39830 | 0.40080 | 0.125 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.0006876 | nldm | delay fall | 0.76739 | 0.76973 | 0.061 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.0006876 | nldm | slew rise | 0.05105 | 0.05105 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.0006876 | nldm | slew fall | 0.06350 | 0.06356 | 0.017 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.0006876 | ccs | delay rise | 0.39830 | 0.40080 | 0.125 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.0006876 | ccs | delay fall | 0.76739 | 0.76973 | 0.061 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.0006876 | ccs | slew rise | 0.05105 | 0.05105 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.0006876 | ccs | slew fall | 0.06350 | 0.06356 | 0.017 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.02546 | nldm | delay rise | 0.50800 | 0.51214 | 0.161 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.02546 | nldm | delay fall | 0.82856 | 0.83450 | 0.142 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.02546 | nldm | slew rise | 0.16873 | 0.16795 | 0.093 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.02546 | nldm | slew fall | 0.13110 | 0.13244 | 0.202 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.02546 | ccs | delay rise | 0.50800 | 0.51214 | 0.161 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.02546 | ccs | delay fall | 0.82856 | 0.83450 | 0.142 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.02546 | ccs | slew rise | 0.16873 | 0.16795 | 0.093 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.02546 | ccs | slew fall | 0.13110 | 0.13244 | 0.202 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.01665 | nldm | delay rise | 0.49345 | 0.49757 | 0.166 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.01665 | nldm | delay fall | 0.85761 | 0.86320 | 0.129 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.01665 | nldm | slew rise | 0.12901 | 0.12875 | 0.041 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.01665 | nldm | slew fall | 0.11512 | 0.11581 | 0.120 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.01665 | ccs | delay rise | 0.49345 | 0.49757 | 0.166 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.01665 | ccs | delay fall | 0.85761 | 0.86320 | 0.129 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.01665 | ccs | slew rise | 0.12901 | 0.12875 | 0.041 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.01665 | ccs | slew fall | 0.11512 | 0.11581 | 0.119 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.213 | nldm | delay rise | 1.21597 | 1.21925 | 0.054 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.213 | nldm | delay fall | 1.20090 | 1.20817 | 0.120 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.213 | nldm | slew rise | 1.14467 | 1.14484 | 0.003 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.213 | nldm | slew fall | 0.51070 | 0.50736 | 0.132 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.213 | ccs | delay rise | 1.21597 | 1.21925 | 0.054 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.213 | ccs | delay fall | 1.20090 | 1.20817 | 0.120 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.213 | ccs | slew rise | 1.14467 | 1.14484 | 0.003 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.12 | 0.213 | ccs | slew fall | 0.51070 | 0.50736 | 0.132 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.1393 | nldm | delay rise | 0.96479 | 0.96846 | 0.076 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.1393 | nldm | delay fall | 1.13567 | 1.14376 | 0.141 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.1393 | nldm | slew rise | 0.75823 | 0.75823 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.1393 | nldm | slew fall | 0.36534 | 0.36340 | 0.107 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.1393 | ccs | delay rise | 0.96479 | 0.96846 | 0.076 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.1393 | ccs | delay fall | 1.13568 | 1.14376 | 0.141 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.1393 | ccs | slew rise | 0.75823 | 0.75823 | 0.000 |
| A to COUT | positive_unate when (!B&CIN) | (B&!CIN) | 1.323 | 0.1393 | ccs | slew fall | 0.36534 | 0.36340 | 0.107 |
| A to SUM | positive_unate | 0.01285 | 0.00105 | nldm | delay rise | 0.18646 | 0.18667 | 0.022 |
| A to SUM | positive_unate | 0.01285 | 0.00105 | nldm | delay fall | 0.41726 | 0.41730 | 0.002 |
| A to SUM | positive_unate | 0.01285 | 0.00105 | nldm | slew rise | 0.04287 | 0.04293 | 0.029 |
| A to SUM | positive_unate | 0.01285 | 0.00105 | nldm | slew fall | 0.07186 | 0.07192 | 0.017 |
| A to SUM | positive_unate | 0.01285 | 0.00105 | ccs | delay rise | 0.18647 | 0.18667 | 0.022 |
| A to SUM | positive_unate | 0.01285 | 0.00105 | ccs | delay fall | 0.41726 | 0.41730 | 0.002 |
| A to SUM | positive_unate | 0.01285 | 0.00105 | ccs | slew rise | 0.04287 | 0.04293 | 0.029 |
| A to SUM | positive_unate | 0.01285 | 0.00105 | ccs | slew fall | 0.07186 | 0.07192 | 0.017 |
| A to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | delay rise | 0.18491 | 0.18509 | 0.019 |
| A to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | delay fall | 0.41530 | 0.41526 | 0.002 |
| A to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | slew rise | 0.04063 | 0.04068 | 0.022 |
| A to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | slew fall | 0.07020 | 0.07024 | 0.012 |
| A to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | delay rise | 0.18491 | 0.18509 | 0.019 |
| A to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | delay fall | 0.41530 | 0.41526 | 0.002 |
| A to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | slew rise | 0.04063 | 0.04068 | 0.022 |
| A to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | slew fall | 0.07020 | 0.07024 | 0.012 |
| A to SUM | positive_unate | 0.01285 | 0.02521 | nldm | delay rise | 0.30416 | 0.30588 | 0.112 |
| A to SUM | positive_unate | 0.01285 | 0.02521 | nldm | delay fall | 0.52566 | 0.52925 | 0.136 |
| A to SUM | positive_unate | 0.01285 | 0.02521 | nldm | slew rise | 0.16676 | 0.16632 | 0.052 |
| A to SUM | positive_unate | 0.01285 | 0.02521 | nldm | slew fall | 0.13683 | 0.13792 | 0.157 |
| A to SUM | positive_unate | 0.01285 | 0.02521 | ccs | delay rise | 0.30416 | 0.30588 | 0.112 |
| A to SUM | positive_unate | 0.01285 | 0.02521 | ccs | delay fall | 0.52566 | 0.52925 | 0.136 |
| A to SUM | positive_unate | 0.01285 | 0.02521 | ccs | slew rise | 0.16676 | 0.16632 | 0.052 |
| A to SUM | positive_unate | 0.01285 | 0.02521 | ccs | slew fall | 0.13683 | 0.13792 | 0.157 |
| A to SUM | positive_unate | 0.01794 | 0.0165 | nldm | delay rise | 0.26950 | 0.27102 | 0.113 |
| A to SUM | positive_unate | 0.01794 | 0.0165 | nldm | delay fall | 0.49846 | 0.50132 | 0.114 |
| A to SUM | positive_unate | 0.01794 | 0.0165 | nldm | slew rise | 0.12293 | 0.12269 | 0.039 |
| A to SUM | positive_unate | 0.01794 | 0.0165 | nldm | slew fall | 0.11694 | 0.11784 | 0.153 |
| A to SUM | positive_unate | 0.01794 | 0.0165 | ccs | delay rise | 0.26950 | 0.27102 | 0.113 |
| A to SUM | positive_unate | 0.01794 | 0.0165 | ccs | delay fall | 0.49846 | 0.50132 | 0.114 |
| A to SUM | positive_unate | 0.01794 | 0.0165 | ccs | slew rise | 0.12293 | 0.12269 | 0.039 |
| A to SUM | positive_unate | 0.01794 | 0.0165 | ccs | slew fall | 0.11694 | 0.11784 | 0.153 |
| A to SUM | positive_unate | 0.01285 | 0.2099 | nldm | delay rise | 1.00148 | 1.00150 | 0.000 |
| A to SUM | positive_unate | 0.01285 | 0.2099 | nldm | delay fall | 0.89424 | 0.89723 | 0.067 |
| A to SUM | positive_unate | 0.01285 | 0.2099 | nldm | slew rise | 1.14160 | 1.14105 | 0.010 |
| A to SUM | positive_unate | 0.01285 | 0.2099 | nldm | slew fall | 0.51081 | 0.50845 | 0.093 |
| A to SUM | positive_unate | 0.01285 | 0.2099 | ccs | delay rise | 1.00148 | 1.00150 | 0.000 |
| A to SUM | positive_unate | 0.01285 | 0.2099 | ccs | delay fall | 0.89424 | 0.89723 | 0.067 |
| A to SUM | positive_unate | 0.01285 | 0.2099 | ccs | slew rise | 1.14160 | 1.14105 | 0.010 |
| A to SUM | positive_unate | 0.01285 | 0.2099 | ccs | slew fall | 0.51081 | 0.50845 | 0.093 |
| A to SUM | positive_unate | 0.01794 | 0.1374 | nldm | delay rise | 0.73236 | 0.73293 | 0.016 |
| A to SUM | positive_unate | 0.01794 | 0.1374 | nldm | delay fall | 0.76898 | 0.77299 | 0.104 |
| A to SUM | positive_unate | 0.01794 | 0.1374 | nldm | slew rise | 0.75541 | 0.75482 | 0.016 |
| A to SUM | positive_unate | 0.01794 | 0.1374 | nldm | slew fall | 0.36489 | 0.36343 | 0.080 |
| A to SUM | positive_unate | 0.01794 | 0.1374 | ccs | delay rise | 0.73236 | 0.73293 | 0.016 |
| A to SUM | positive_unate | 0.01794 | 0.1374 | ccs | delay fall | 0.76898 | 0.77299 | 0.104 |
| A to SUM | positive_unate | 0.01794 | 0.1374 | ccs | slew rise | 0.75541 | 0.75482 | 0.016 |
| A to SUM | positive_unate | 0.01794 | 0.1374 | ccs | slew fall | 0.36489 | 0.36343 | 0.080 |
| A to SUM | positive_unate | 0.32 | 0.00105 | nldm | delay rise | 0.25582 | 0.25639 | 0.044 |
| A to SUM | positive_unate | 0.32 | 0.00105 | nldm | delay fall | 0.51834 | 0.51862 | 0.011 |
| A to SUM | positive_unate | 0.32 | 0.00105 | nldm | slew rise | 0.04395 | 0.04418 | 0.101 |
| A to SUM | positive_unate | 0.32 | 0.00105 | nldm | slew fall | 0.07174 | 0.07182 | 0.022 |
| A to SUM | positive_unate | 0.32 | 0.00105 | ccs | delay rise | 0.25582 | 0.25639 | 0.044 |
| A to SUM | positive_unate | 0.32 | 0.00105 | ccs | delay fall | 0.51834 | 0.51862 | 0.011 |
| A to SUM | positive_unate | 0.32 | 0.00105 | ccs | slew rise | 0.04395 | 0.04418 | 0.101 |
| A to SUM | positive_unate | 0.32 | 0.00105 | ccs | slew fall | 0.07174 | 0.07182 | 0.022 |
| A to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | delay rise | 0.26339 | 0.26396 | 0.043 |
| A to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | delay fall | 0.53298 | 0.53321 | 0.009 |
| A to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | slew rise | 0.04243 | 0.04252 | 0.045 |
| A to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | slew fall | 0.07002 | 0.07008 | 0.018 |
| A to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | delay rise | 0.26339 | 0.26396 | 0.043 |
| A to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | delay fall | 0.53298 | 0.53321 | 0.009 |
| A to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | slew rise | 0.04243 | 0.04252 | 0.045 |
| A to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | slew fall | 0.07002 | 0.07008 | 0.018 |
| A to SUM | positive_unate | 0.32 | 0.02521 | nldm | delay rise | 0.37391 | 0.37599 | 0.111 |
| A to SUM | positive_unate | 0.32 | 0.02521 | nldm | delay fall | 0.62651 | 0.63030 | 0.120 |
| A to SUM | positive_unate | 0.32 | 0.02521 | nldm | slew rise | 0.16721 | 0.16655 | 0.079 |
| A to SUM | positive_unate | 0.32 | 0.02521 | nldm | slew fall | 0.13680 | 0.13789 | 0.158 |
| A to SUM | positive_unate | 0.32 | 0.02521 | ccs | delay rise | 0.37391 | 0.37599 | 0.111 |
| A to SUM | positive_unate | 0.32 | 0.02521 | ccs | delay fall | 0.62651 | 0.63030 | 0.120 |
| A to SUM | positive_unate | 0.32 | 0.02521 | ccs | slew rise | 0.16721 | 0.16655 | 0.079 |
| A to SUM | positive_unate | 0.32 | 0.02521 | ccs | slew fall | 0.13680 | 0.13789 | 0.158 |
| A to SUM | positive_unate | 0.3782 | 0.0165 | nldm | delay rise | 0.34912 | 0.35122 | 0.120 |
| A to SUM | positive_unate | 0.3782 | 0.0165 | nldm | delay fall | 0.61585 | 0.61895 | 0.100 |
| A to SUM | positive_unate | 0.3782 | 0.0165 | nldm | slew rise | 0.12421 | 0.12382 | 0.063 |
| A to SUM | positive_unate | 0.3782 | 0.0165 | nldm | slew fall | 0.11684 | 0.11776 | 0.156 |
| A to SUM | positive_unate | 0.3782 | 0.0165 | ccs | delay rise | 0.34912 | 0.35122 | 0.120 |
| A to SUM | positive_unate | 0.3782 | 0.0165 | ccs | delay fall | 0.61585 | 0.61895 | 0.100 |
| A to SUM | positive_unate | 0.3782 | 0.0165 | ccs | slew rise | 0.12421 | 0.12382 | 0.063 |
| A to SUM | positive_unate | 0.3782 | 0.0165 | ccs | slew fall | 0.11684 | 0.11776 | 0.156 |
| A to SUM | positive_unate | 0.32 | 0.2099 | nldm | delay rise | 1.07162 | 1.07232 | 0.013 |
| A to SUM | positive_unate | 0.32 | 0.2099 | nldm | delay fall | 0.99547 | 1.00079 | 0.106 |
| A to SUM | positive_unate | 0.32 | 0.2099 | nldm | slew rise | 1.14162 | 1.14107 | 0.010 |
| A to SUM | positive_unate | 0.32 | 0.2099 | nldm | slew fall | 0.51082 | 0.50847 | 0.093 |
| A to SUM | positive_unate | 0.32 | 0.2099 | ccs | delay rise | 1.07162 | 1.07232 | 0.013 |
| A to SUM | positive_unate | 0.32 | 0.2099 | ccs | delay fall | 0.99547 | 1.00079 | 0.106 |
| A to SUM | positive_unate | 0.32 | 0.2099 | ccs | slew rise | 1.14162 | 1.14107 | 0.010 |
| A to SUM | positive_unate | 0.32 | 0.2099 | ccs | slew fall | 0.51082 | 0.50847 | 0.093 |
| A to SUM | positive_unate | 0.3782 | 0.1374 | nldm | delay rise | 0.81238 | 0.81315 | 0.019 |
| A to SUM | positive_unate | 0.3782 | 0.1374 | nldm | delay fall | 0.88658 | 0.89148 | 0.110 |
| A to SUM | positive_unate | 0.3782 | 0.1374 | nldm | slew rise | 0.75550 | 0.75486 | 0.017 |
| A to SUM | positive_unate | 0.3782 | 0.1374 | nldm | slew fall | 0.36489 | 0.36342 | 0.081 |
| A to SUM | positive_unate | 0.3782 | 0.1374 | ccs | delay rise | 0.81238 | 0.81315 | 0.019 |
| A to SUM | positive_unate | 0.3782 | 0.1374 | ccs | delay fall | 0.88658 | 0.89148 | 0.110 |
| A to SUM | positive_unate | 0.3782 | 0.1374 | ccs | slew rise | 0.75550 | 0.75486 | 0.017 |
| A to SUM | positive_unate | 0.3782 | 0.1374 | ccs | slew fall | 0.36489 | 0.36342 | 0.081 |
| A to SUM | positive_unate | 1.12 | 0.00105 | nldm | delay rise | 0.36225 | 0.36430 | 0.112 |
| A to SUM | positive_unate | 1.12 | 0.00105 | nldm | delay fall | 0.74492 | 0.74662 | 0.046 |
| A to SUM | positive_unate | 1.12 | 0.00105 | nldm | slew rise | 0.05354 | 0.05354 | 0.000 |
| A to SUM | positive_unate | 1.12 | 0.00105 | nldm | slew fall | 0.07835 | 0.07843 | 0.022 |
| A to SUM | positive_unate | 1.12 | 0.00105 | ccs | delay rise | 0.36225 | 0.36430 | 0.112 |
| A to SUM | positive_unate | 1.12 | 0.00105 | ccs | delay fall | 0.74492 | 0.74662 | 0.046 |
| A to SUM | positive_unate | 1.12 | 0.00105 | ccs | slew rise | 0.05354 | 0.05354 | 0.000 |
| A to SUM | positive_unate | 1.12 | 0.00105 | ccs | slew fall | 0.07835 | 0.07843 | 0.022 |
| A to SUM | positive_unate | 1.323 | 0.0006871 | nldm | delay rise | 0.37575 | 0.37798 | 0.118 |
| A to SUM | positive_unate | 1.323 | 0.0006871 | nldm | delay fall | 0.79032 | 0.79212 | 0.046 |
| A to SUM | positive_unate | 1.323 | 0.0006871 | nldm | slew rise | 0.05399 | 0.05399 | 0.000 |
| A to SUM | positive_unate | 1.323 | 0.0006871 | nldm | slew fall | 0.07919 | 0.07923 | 0.010 |
| A to SUM | positive_unate | 1.323 | 0.0006871 | ccs | delay rise | 0.37575 | 0.37798 | 0.118 |
| A to SUM | positive_unate | 1.323 | 0.0006871 | ccs | delay fall | 0.79032 | 0.79212 | 0.046 |
| A to SUM | positive_unate | 1.323 | 0.0006871 | ccs | slew rise | 0.05399 | 0.05399 | 0.000 |
| A to SUM | positive_unate | 1.323 | 0.0006871 | ccs | slew fall | 0.07920 | 0.07923 | 0.010 |
| A to SUM | positive_unate | 1.12 | 0.02521 | nldm | delay rise | 0.48883 | 0.49285 | 0.163 |
| A to SUM | positive_unate | 1.12 | 0.02521 | nldm | delay fall | 0.85741 | 0.86288 | 0.127 |
| A to SUM | positive_unate | 1.12 | 0.02521 | nldm | slew rise | 0.17448 | 0.17384 | 0.073 |
| A to SUM | positive_unate | 1.12 | 0.02521 | nldm | slew fall | 0.14284 | 0.14413 | 0.178 |
| A to SUM | positive_unate | 1.12 | 0.02521 | ccs | delay rise | 0.48883 | 0.49285 | 0.163 |
| A to SUM | positive_unate | 1.12 | 0.02521 | ccs | delay fall | 0.85741 | 0.86288 | 0.127 |
| A to SUM | positive_unate | 1.12 | 0.02521 | ccs | slew rise | 0.17448 | 0.17384 | 0.073 |
| A to SUM | positive_unate | 1.12 | 0.02521 | ccs | slew fall | 0.14284 | 0.14413 | 0.178 |
| A to SUM | positive_unate | 1.323 | 0.0165 | nldm | delay rise | 0.47055 | 0.47460 | 0.170 |
| A to SUM | positive_unate | 1.323 | 0.0165 | nldm | delay fall | 0.87841 | 0.88338 | 0.112 |
| A to SUM | positive_unate | 1.323 | 0.0165 | nldm | slew rise | 0.13403 | 0.13364 | 0.057 |
| A to SUM | positive_unate | 1.323 | 0.0165 | nldm | slew fall | 0.12617 | 0.12715 | 0.155 |
| A to SUM | positive_unate | 1.323 | 0.0165 | ccs | delay rise | 0.47055 | 0.47460 | 0.170 |
| A to SUM | positive_unate | 1.323 | 0.0165 | ccs | delay fall | 0.87841 | 0.88338 | 0.112 |
| A to SUM | positive_unate | 1.323 | 0.0165 | ccs | slew rise | 0.13403 | 0.13364 | 0.057 |
| A to SUM | positive_unate | 1.323 | 0.0165 | ccs | slew fall | 0.12617 | 0.12715 | 0.155 |
| A to SUM | positive_unate | 1.12 | 0.2099 | nldm | delay rise | 1.18963 | 1.19201 | 0.040 |
| A to SUM | positive_unate | 1.12 | 0.2099 | nldm | delay fall | 1.23007 | 1.23702 | 0.112 |
| A to SUM | positive_unate | 1.12 | 0.2099 | nldm | slew rise | 1.14316 | 1.14234 | 0.014 |
| A to SUM | positive_unate | 1.12 | 0.2099 | nldm | slew fall | 0.51327 | 0.51017 | 0.122 |
| A to SUM | positive_unate | 1.12 | 0.2099 | ccs | delay rise | 1.18963 | 1.19201 | 0.040 |
| A to SUM | positive_unate | 1.12 | 0.2099 | ccs | delay fall | 1.23007 | 1.23702 | 0.112 |
| A to SUM | positive_unate | 1.12 | 0.2099 | ccs | slew rise | 1.14316 | 1.14234 | 0.014 |
| A to SUM | positive_unate | 1.12 | 0.2099 | ccs | slew fall | 0.51327 | 0.51017 | 0.122 |
| A to SUM | positive_unate | 1.323 | 0.1374 | nldm | delay rise | 0.93856 | 0.94103 | 0.053 |
| A to SUM | positive_unate | 1.323 | 0.1374 | nldm | delay fall | 1.15643 | 1.16370 | 0.125 |
| A to SUM | positive_unate | 1.323 | 0.1374 | nldm | slew rise | 0.75831 | 0.75743 | 0.023 |
| A to SUM | positive_unate | 1.323 | 0.1374 | nldm | slew fall | 0.37111 | 0.36913 | 0.107 |
| A to SUM | positive_unate | 1.323 | 0.1374 | ccs | delay rise | 0.93856 | 0.94103 | 0.053 |
| A to SUM | positive_unate | 1.323 | 0.1374 | ccs | delay fall | 1.15643 | 1.16370 | 0.125 |
| A to SUM | positive_unate | 1.323 | 0.1374 | ccs | slew rise | 0.75831 | 0.75743 | 0.023 |
| A to SUM | positive_unate | 1.323 | 0.1374 | ccs | slew fall | 0.37111 | 0.36913 | 0.107 |
| A to SUM | positive_unate | 0.1573 | 0.00105 | nldm | delay rise | 0.22121 | 0.22154 | 0.030 |
| A to SUM | positive_unate | 0.1573 | 0.00105 | nldm | delay fall | 0.46607 | 0.46655 | 0.021 |
| A to SUM | positive_unate | 0.1573 | 0.00105 | nldm | slew rise | 0.04300 | 0.04287 | 0.059 |
| A to SUM | positive_unate | 0.1573 | 0.00105 | nldm | slew fall | 0.07184 | 0.07190 | 0.018 |
| A to SUM | positive_unate | 0.1573 | 0.00105 | ccs | delay rise | 0.22121 | 0.22154 | 0.030 |
| A to SUM | positive_unate | 0.1573 | 0.00105 | ccs | delay fall | 0.46607 | 0.46655 | 0.021 |
| A to SUM | positive_unate | 0.1573 | 0.00105 | ccs | slew rise | 0.04300 | 0.04287 | 0.059 |
| A to SUM | positive_unate | 0.1573 | 0.00105 | ccs | slew fall | 0.07184 | 0.07190 | 0.018 |
| A to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | delay rise | 0.23191 | 0.23244 | 0.046 |
| A to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | delay fall | 0.48285 | 0.48335 | 0.021 |
| A to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | slew rise | 0.04103 | 0.04050 | 0.259 |
| A to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | slew fall | 0.07014 | 0.07020 | 0.015 |
| A to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | delay rise | 0.23191 | 0.23244 | 0.046 |
| A to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | delay fall | 0.48285 | 0.48335 | 0.021 |
| A to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | slew rise | 0.04103 | 0.04050 | 0.259 |
| A to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | slew fall | 0.07014 | 0.07020 | 0.015 |
| A to SUM | positive_unate | 0.1573 | 0.02521 | nldm | delay rise | 0.33888 | 0.34068 | 0.106 |
| A to SUM | positive_unate | 0.1573 | 0.02521 | nldm | delay fall | 0.57431 | 0.57830 | 0.138 |
| A to SUM | positive_unate | 0.1573 | 0.02521 | nldm | slew rise | 0.16679 | 0.16634 | 0.055 |
| A to SUM | positive_unate | 0.1573 | 0.02521 | nldm | slew fall | 0.13683 | 0.13792 | 0.158 |
| A to SUM | positive_unate | 0.1573 | 0.02521 | ccs | delay rise | 0.33888 | 0.34068 | 0.106 |
| A to SUM | positive_unate | 0.1573 | 0.02521 | ccs | delay fall | 0.57431 | 0.57830 | 0.138 |
| A to SUM | positive_unate | 0.1573 | 0.02521 | ccs | slew rise | 0.16679 | 0.16634 | 0.055 |
| A to SUM | positive_unate | 0.1573 | 0.02521 | ccs | slew fall | 0.13683 | 0.13792 | 0.158 |
| A to SUM | positive_unate | 0.2197 | 0.0165 | nldm | delay rise | 0.31647 | 0.31817 | 0.107 |
| A to SUM | positive_unate | 0.2197 | 0.0165 | nldm | delay fall | 0.56578 | 0.56916 | 0.118 |
| A to SUM | positive_unate | 0.2197 | 0.0165 | nldm | slew rise | 0.12299 | 0.12267 | 0.053 |
| A to SUM | positive_unate | 0.2197 | 0.0165 | nldm | slew fall | 0.11692 | 0.11782 | 0.153 |
| A to SUM | positive_unate | 0.2197 | 0.0165 | ccs | delay rise | 0.31647 | 0.31817 | 0.107 |
| A to SUM | positive_unate | 0.2197 | 0.0165 | ccs | delay fall | 0.56578 | 0.56916 | 0.118 |
| A to SUM | positive_unate | 0.2197 | 0.0165 | ccs | slew rise | 0.12299 | 0.12267 | 0.053 |
| A to SUM | positive_unate | 0.2197 | 0.0165 | ccs | slew fall | 0.11692 | 0.11782 | 0.153 |
| A to SUM | positive_unate | 0.1573 | 0.2099 | nldm | delay rise | 1.03661 | 1.03706 | 0.009 |
| A to SUM | positive_unate | 0.1573 | 0.2099 | nldm | delay fall | 0.94329 | 0.94881 | 0.116 |
| A to SUM | positive_unate | 0.1573 | 0.2099 | nldm | slew rise | 1.14161 | 1.14106 | 0.010 |
| A to SUM | positive_unate | 0.1573 | 0.2099 | nldm | slew fall | 0.51083 | 0.50844 | 0.094 |
| A to SUM | positive_unate | 0.1573 | 0.2099 | ccs | delay rise | 1.03661 | 1.03706 | 0.009 |
| A to SUM | positive_unate | 0.1573 | 0.2099 | ccs | delay fall | 0.94329 | 0.94881 | 0.116 |
| A to SUM | positive_unate | 0.1573 | 0.2099 | ccs | slew rise | 1.14161 | 1.14106 | 0.010 |
| A to SUM | positive_unate | 0.1573 | 0.2099 | ccs | slew fall | 0.51083 | 0.50844 | 0.094 |
| A to SUM | positive_unate | 0.2197 | 0.1374 | nldm | delay rise | 0.77946 | 0.78002 | 0.015 |
| A to SUM | positive_unate | 0.2197 | 0.1374 | nldm | delay fall | 0.83658 | 0.84173 | 0.122 |
| A to SUM | positive_unate | 0.2197 | 0.1374 | nldm | slew rise | 0.75543 | 0.75481 | 0.016 |
| A to SUM | positive_unate | 0.2197 | 0.1374 | nldm | slew fall | 0.36489 | 0.36338 | 0.083 |
| A to SUM | positive_unate | 0.2197 | 0.1374 | ccs | delay rise | 0.77945 | 0.78002 | 0.015 |
| A to SUM | positive_unate | 0.2197 | 0.1374 | ccs | delay fall | 0.83658 | 0.84173 | 0.122 |
| A to SUM | positive_unate | 0.2197 | 0.1374 | ccs | slew rise | 0.75543 | 0.75481 | 0.016 |
| A to SUM | positive_unate | 0.2197 | 0.1374 | ccs | slew fall | 0.36489 | 0.36338 | 0.083 |
| A to SUM | positive_unate | 0.836 | 0.00105 | nldm | delay rise | 0.33268 | 0.33431 | 0.098 |
| A to SUM | positive_unate | 0.836 | 0.00105 | nldm | delay fall | 0.67120 | 0.67328 | 0.062 |
| A to SUM | positive_unate | 0.836 | 0.00105 | nldm | slew rise | 0.04994 | 0.05004 | 0.039 |
| A to SUM | positive_unate | 0.836 | 0.00105 | nldm | slew fall | 0.07426 | 0.07486 | 0.161 |
| A to SUM | positive_unate | 0.836 | 0.00105 | ccs | delay rise | 0.33268 | 0.33431 | 0.098 |
| A to SUM | positive_unate | 0.836 | 0.00105 | ccs | delay fall | 0.67120 | 0.67328 | 0.062 |
| A to SUM | positive_unate | 0.836 | 0.00105 | ccs | slew rise | 0.04994 | 0.05004 | 0.039 |
| A to SUM | positive_unate | 0.836 | 0.00105 | ccs | slew fall | 0.07426 | 0.07486 | 0.161 |
| A to SUM | positive_unate | 1.168 | 0.0006871 | nldm | delay rise | 0.36265 | 0.36496 | 0.126 |
| A to SUM | positive_unate | 1.168 | 0.0006871 | nldm | delay fall | 0.75279 | 0.75469 | 0.051 |
| A to SUM | positive_unate | 1.168 | 0.0006871 | nldm | slew rise | 0.05187 | 0.05187 | 0.000 |
| A to SUM | positive_unate | 1.168 | 0.0006871 | nldm | slew fall | 0.07727 | 0.07731 | 0.010 |
| A to SUM | positive_unate | 1.168 | 0.0006871 | ccs | delay rise | 0.36265 | 0.36496 | 0.126 |
| A to SUM | positive_unate | 1.168 | 0.0006871 | ccs | delay fall | 0.75279 | 0.75469 | 0.051 |
| A to SUM | positive_unate | 1.168 | 0.0006871 | ccs | slew rise | 0.05187 | 0.05187 | 0.000 |
| A to SUM | positive_unate | 1.168 | 0.0006871 | ccs | slew fall | 0.07727 | 0.07731 | 0.010 |
| A to SUM | positive_unate | 0.836 | 0.02521 | nldm | delay rise | 0.45632 | 0.45979 | 0.151 |
| A to SUM | positive_unate | 0.836 | 0.02521 | nldm | delay fall | 0.78083 | 0.78599 | 0.131 |
| A to SUM | positive_unate | 0.836 | 0.02521 | nldm | slew rise | 0.17203 | 0.17144 | 0.068 |
| A to SUM | positive_unate | 0.836 | 0.02521 | nldm | slew fall | 0.13893 | 0.13911 | 0.025 |
| A to SUM | positive_unate | 0.836 | 0.02521 | ccs | delay rise | 0.45632 | 0.45979 | 0.151 |
| A to SUM | positive_unate | 0.836 | 0.02521 | ccs | delay fall | 0.78083 | 0.78599 | 0.131 |
| A to SUM | positive_unate | 0.836 | 0.02521 | ccs | slew rise | 0.17203 | 0.17144 | 0.068 |
| A to SUM | positive_unate | 0.836 | 0.02521 | ccs | slew fall | 0.13893 | 0.13911 | 0.025 |
| A to SUM | positive_unate | 1.168 | 0.0165 | nldm | delay rise | 0.45589 | 0.45995 | 0.177 |
| A to SUM | positive_unate | 1.168 | 0.0165 | nldm | delay fall | 0.83964 | 0.84466 | 0.119 |
| A to SUM | positive_unate | 1.168 | 0.0165 | nldm | slew rise | 0.13237 | 0.13194 | 0.066 |
| A to SUM | positive_unate | 1.168 | 0.0165 | nldm | slew fall | 0.12393 | 0.12491 | 0.157 |
| A to SUM | positive_unate | 1.168 | 0.0165 | ccs | delay rise | 0.45589 | 0.45995 | 0.177 |
| A to SUM | positive_unate | 1.168 | 0.0165 | ccs | delay fall | 0.83964 | 0.84466 | 0.119 |
| A to SUM | positive_unate | 1.168 | 0.0165 | ccs | slew rise | 0.13237 | 0.13194 | 0.066 |
| A to SUM | positive_unate | 1.168 | 0.0165 | ccs | slew fall | 0.12393 | 0.12491 | 0.157 |
| A to SUM | positive_unate | 0.836 | 0.2099 | nldm | delay rise | 1.15611 | 1.15800 | 0.033 |
| A to SUM | positive_unate | 0.836 | 0.2099 | nldm | delay fall | 1.15068 | 1.15669 | 0.104 |
| A to SUM | positive_unate | 0.836 | 0.2099 | nldm | slew rise | 1.14250 | 1.14158 | 0.016 |
| A to SUM | positive_unate | 0.836 | 0.2099 | nldm | slew fall | 0.51134 | 0.50869 | 0.104 |
| A to SUM | positive_unate | 0.836 | 0.2099 | ccs | delay rise | 1.15611 | 1.15800 | 0.033 |
| A to SUM | positive_unate | 0.836 | 0.2099 | ccs | delay fall | 1.15068 | 1.15669 | 0.104 |
| A to SUM | positive_unate | 0.836 | 0.2099 | ccs | slew rise | 1.14250 | 1.14158 | 0.016 |
| A to SUM | positive_unate | 0.836 | 0.2099 | ccs | slew fall | 0.51134 | 0.50869 | 0.104 |
| A to SUM | positive_unate | 1.168 | 0.1374 | nldm | delay rise | 0.92326 | 0.92593 | 0.058 |
| A to SUM | positive_unate | 1.168 | 0.1374 | nldm | delay fall | 1.11530 | 1.12235 | 0.126 |
| A to SUM | positive_unate | 1.168 | 0.1374 | nldm | slew rise | 0.75790 | 0.75704 | 0.023 |
| A to SUM | positive_unate | 1.168 | 0.1374 | nldm | slew fall | 0.36890 | 0.36690 | 0.109 |
| A to SUM | positive_unate | 1.168 | 0.1374 | ccs | delay rise | 0.92326 | 0.92593 | 0.058 |
| A to SUM | positive_unate | 1.168 | 0.1374 | ccs | delay fall | 1.11530 | 1.12235 | 0.126 |
| A to SUM | positive_unate | 1.168 | 0.1374 | ccs | slew rise | 0.75790 | 0.75704 | 0.023 |
| A to SUM | positive_unate | 1.168 | 0.1374 | ccs | slew fall | 0.36890 | 0.36690 | 0.109 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.00105 | nldm | delay rise | 0.13532 | 0.13546 | 0.021 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.00105 | nldm | delay fall | 0.41726 | 0.41730 | 0.002 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.00105 | nldm | slew rise | 0.03507 | 0.03511 | 0.024 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.00105 | nldm | slew fall | 0.07186 | 0.07192 | 0.017 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.00105 | ccs | delay rise | 0.13532 | 0.13546 | 0.021 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.00105 | ccs | delay fall | 0.41726 | 0.41730 | 0.002 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.00105 | ccs | slew rise | 0.03507 | 0.03511 | 0.024 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.00105 | ccs | slew fall | 0.07186 | 0.07192 | 0.017 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0006871 | nldm | delay rise | 0.13479 | 0.13490 | 0.017 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0006871 | nldm | delay fall | 0.41530 | 0.41526 | 0.002 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0006871 | nldm | slew rise | 0.03301 | 0.03304 | 0.016 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0006871 | nldm | slew fall | 0.07020 | 0.07024 | 0.012 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0006871 | ccs | delay rise | 0.13479 | 0.13490 | 0.017 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0006871 | ccs | delay fall | 0.41530 | 0.41526 | 0.002 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0006871 | ccs | slew rise | 0.03301 | 0.03304 | 0.016 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0006871 | ccs | slew fall | 0.07020 | 0.07024 | 0.012 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.02521 | nldm | delay rise | 0.24424 | 0.24532 | 0.088 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.02521 | nldm | delay fall | 0.52566 | 0.52925 | 0.136 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.02521 | nldm | slew rise | 0.15886 | 0.15833 | 0.067 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.02521 | nldm | slew fall | 0.13683 | 0.13792 | 0.157 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.02521 | ccs | delay rise | 0.24424 | 0.24532 | 0.088 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.02521 | ccs | delay fall | 0.52566 | 0.52925 | 0.136 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.02521 | ccs | slew rise | 0.15886 | 0.15833 | 0.067 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.02521 | ccs | slew fall | 0.13683 | 0.13792 | 0.157 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0165 | nldm | delay rise | 0.21159 | 0.21257 | 0.092 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0165 | nldm | delay fall | 0.49846 | 0.50132 | 0.114 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0165 | nldm | slew rise | 0.11423 | 0.11384 | 0.067 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0165 | nldm | slew fall | 0.11694 | 0.11784 | 0.153 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0165 | ccs | delay rise | 0.21159 | 0.21257 | 0.092 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0165 | ccs | delay fall | 0.49846 | 0.50132 | 0.114 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0165 | ccs | slew rise | 0.11423 | 0.11384 | 0.067 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.0165 | ccs | slew fall | 0.11694 | 0.11784 | 0.153 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.2099 | nldm | delay rise | 0.93817 | 0.93849 | 0.007 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.2099 | nldm | delay fall | 0.89424 | 0.89723 | 0.067 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.2099 | nldm | slew rise | 1.13859 | 1.13836 | 0.004 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.2099 | nldm | slew fall | 0.51081 | 0.50845 | 0.093 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.2099 | ccs | delay rise | 0.93817 | 0.93849 | 0.007 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.2099 | ccs | delay fall | 0.89424 | 0.89723 | 0.067 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.2099 | ccs | slew rise | 1.13859 | 1.13836 | 0.004 |
| A to SUM | positive_unate when !B&!CIN | 0.01285 | 0.2099 | ccs | slew fall | 0.51081 | 0.50845 | 0.093 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.1374 | nldm | delay rise | 0.66975 | 0.67000 | 0.007 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.1374 | nldm | delay fall | 0.76898 | 0.77299 | 0.104 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.1374 | nldm | slew rise | 0.75204 | 0.75179 | 0.007 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.1374 | nldm | slew fall | 0.36489 | 0.36343 | 0.080 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.1374 | ccs | delay rise | 0.66975 | 0.67000 | 0.007 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.1374 | ccs | delay fall | 0.76898 | 0.77299 | 0.104 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.1374 | ccs | slew rise | 0.75204 | 0.75179 | 0.007 |
| A to SUM | positive_unate when !B&!CIN | 0.01794 | 0.1374 | ccs | slew fall | 0.36489 | 0.36343 | 0.080 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.00105 | nldm | delay rise | 0.23105 | 0.23191 | 0.074 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.00105 | nldm | delay fall | 0.51834 | 0.51862 | 0.011 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.00105 | nldm | slew rise | 0.03709 | 0.03713 | 0.022 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.00105 | nldm | slew fall | 0.07174 | 0.07182 | 0.022 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.00105 | ccs | delay rise | 0.23105 | 0.23191 | 0.074 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.00105 | ccs | delay fall | 0.51834 | 0.51862 | 0.011 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.00105 | ccs | slew rise | 0.03709 | 0.03713 | 0.022 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.00105 | ccs | slew fall | 0.07174 | 0.07182 | 0.022 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0006871 | nldm | delay rise | 0.24180 | 0.24271 | 0.075 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0006871 | nldm | delay fall | 0.53298 | 0.53321 | 0.009 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0006871 | nldm | slew rise | 0.03594 | 0.03596 | 0.008 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0006871 | nldm | slew fall | 0.07002 | 0.07008 | 0.018 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0006871 | ccs | delay rise | 0.24180 | 0.24271 | 0.075 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0006871 | ccs | delay fall | 0.53298 | 0.53321 | 0.009 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0006871 | ccs | slew rise | 0.03594 | 0.03596 | 0.008 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0006871 | ccs | slew fall | 0.07002 | 0.07008 | 0.018 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.02521 | nldm | delay rise | 0.34046 | 0.34225 | 0.104 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.02521 | nldm | delay fall | 0.62651 | 0.63030 | 0.120 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.02521 | nldm | slew rise | 0.15944 | 0.15868 | 0.095 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.02521 | nldm | slew fall | 0.13680 | 0.13789 | 0.158 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.02521 | ccs | delay rise | 0.34046 | 0.34225 | 0.104 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.02521 | ccs | delay fall | 0.62651 | 0.63030 | 0.120 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.02521 | ccs | slew rise | 0.15944 | 0.15868 | 0.095 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.02521 | ccs | slew fall | 0.13680 | 0.13789 | 0.158 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0165 | nldm | delay rise | 0.31996 | 0.32189 | 0.120 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0165 | nldm | delay fall | 0.61585 | 0.61895 | 0.100 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0165 | nldm | slew rise | 0.11585 | 0.11539 | 0.080 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0165 | nldm | slew fall | 0.11684 | 0.11776 | 0.156 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0165 | ccs | delay rise | 0.31996 | 0.32189 | 0.120 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0165 | ccs | delay fall | 0.61585 | 0.61895 | 0.100 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0165 | ccs | slew rise | 0.11585 | 0.11539 | 0.080 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.0165 | ccs | slew fall | 0.11684 | 0.11776 | 0.156 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.2099 | nldm | delay rise | 1.03486 | 1.03586 | 0.019 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.2099 | nldm | delay fall | 0.99547 | 1.00079 | 0.106 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.2099 | nldm | slew rise | 1.13858 | 1.13835 | 0.004 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.2099 | nldm | slew fall | 0.51082 | 0.50847 | 0.093 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.2099 | ccs | delay rise | 1.03486 | 1.03586 | 0.019 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.2099 | ccs | delay fall | 0.99547 | 1.00079 | 0.106 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.2099 | ccs | slew rise | 1.13858 | 1.13835 | 0.004 |
| A to SUM | positive_unate when !B&!CIN | 0.32 | 0.2099 | ccs | slew fall | 0.51082 | 0.50847 | 0.093 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.1374 | nldm | delay rise | 0.77845 | 0.77952 | 0.027 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.1374 | nldm | delay fall | 0.88658 | 0.89148 | 0.110 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.1374 | nldm | slew rise | 0.75200 | 0.75175 | 0.007 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.1374 | nldm | slew fall | 0.36489 | 0.36342 | 0.081 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.1374 | ccs | delay rise | 0.77845 | 0.77952 | 0.027 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.1374 | ccs | delay fall | 0.88658 | 0.89148 | 0.110 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.1374 | ccs | slew rise | 0.75199 | 0.75175 | 0.007 |
| A to SUM | positive_unate when !B&!CIN | 0.3782 | 0.1374 | ccs | slew fall | 0.36489 | 0.36342 | 0.081 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.00105 | nldm | delay rise | 0.35331 | 0.35564 | 0.131 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.00105 | nldm | delay fall | 0.74492 | 0.74662 | 0.046 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.00105 | nldm | slew rise | 0.05053 | 0.05073 | 0.082 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.00105 | nldm | slew fall | 0.07835 | 0.07843 | 0.022 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.00105 | ccs | delay rise | 0.35331 | 0.35564 | 0.131 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.00105 | ccs | delay fall | 0.74492 | 0.74662 | 0.046 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.00105 | ccs | slew rise | 0.05053 | 0.05073 | 0.082 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.00105 | ccs | slew fall | 0.07835 | 0.07843 | 0.022 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0006871 | nldm | delay rise | 0.36767 | 0.37014 | 0.133 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0006871 | nldm | delay fall | 0.79032 | 0.79212 | 0.046 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0006871 | nldm | slew rise | 0.05176 | 0.05199 | 0.088 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0006871 | nldm | slew fall | 0.07919 | 0.07923 | 0.010 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0006871 | ccs | delay rise | 0.36767 | 0.37014 | 0.133 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0006871 | ccs | delay fall | 0.79032 | 0.79212 | 0.046 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0006871 | ccs | slew rise | 0.05176 | 0.05199 | 0.088 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0006871 | ccs | slew fall | 0.07920 | 0.07923 | 0.010 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.02521 | nldm | delay rise | 0.47239 | 0.47610 | 0.156 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.02521 | nldm | delay fall | 0.85741 | 0.86288 | 0.127 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.02521 | nldm | slew rise | 0.16696 | 0.16578 | 0.143 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.02521 | nldm | slew fall | 0.14284 | 0.14413 | 0.178 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.02521 | ccs | delay rise | 0.47239 | 0.47610 | 0.156 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.02521 | ccs | delay fall | 0.85741 | 0.86288 | 0.127 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.02521 | ccs | slew rise | 0.16696 | 0.16578 | 0.143 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.02521 | ccs | slew fall | 0.14284 | 0.14413 | 0.178 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0165 | nldm | delay rise | 0.45711 | 0.46104 | 0.170 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0165 | nldm | delay fall | 0.87841 | 0.88338 | 0.112 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0165 | nldm | slew rise | 0.12700 | 0.12601 | 0.157 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0165 | nldm | slew fall | 0.12617 | 0.12715 | 0.155 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0165 | ccs | delay rise | 0.45711 | 0.46104 | 0.170 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0165 | ccs | delay fall | 0.87841 | 0.88338 | 0.112 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0165 | ccs | slew rise | 0.12700 | 0.12601 | 0.157 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.0165 | ccs | slew fall | 0.12617 | 0.12715 | 0.155 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.2099 | nldm | delay rise | 1.16872 | 1.17125 | 0.043 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.2099 | nldm | delay fall | 1.23007 | 1.23702 | 0.112 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.2099 | nldm | slew rise | 1.13972 | 1.13933 | 0.007 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.2099 | nldm | slew fall | 0.51327 | 0.51017 | 0.122 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.2099 | ccs | delay rise | 1.16872 | 1.17125 | 0.043 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.2099 | ccs | delay fall | 1.23007 | 1.23702 | 0.112 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.2099 | ccs | slew rise | 1.13972 | 1.13933 | 0.007 |
| A to SUM | positive_unate when !B&!CIN | 1.12 | 0.2099 | ccs | slew fall | 0.51327 | 0.51017 | 0.122 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.1374 | nldm | delay rise | 0.91886 | 0.92149 | 0.057 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.1374 | nldm | delay fall | 1.15643 | 1.16370 | 0.125 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.1374 | nldm | slew rise | 0.75416 | 0.75371 | 0.012 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.1374 | nldm | slew fall | 0.37111 | 0.36913 | 0.107 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.1374 | ccs | delay rise | 0.91886 | 0.92149 | 0.057 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.1374 | ccs | delay fall | 1.15643 | 1.16370 | 0.125 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.1374 | ccs | slew rise | 0.75416 | 0.75371 | 0.012 |
| A to SUM | positive_unate when !B&!CIN | 1.323 | 0.1374 | ccs | slew fall | 0.37111 | 0.36913 | 0.107 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.00105 | nldm | delay rise | 0.18486 | 0.18583 | 0.104 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.00105 | nldm | delay fall | 0.46607 | 0.46655 | 0.021 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.00105 | nldm | slew rise | 0.03539 | 0.03501 | 0.190 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.00105 | nldm | slew fall | 0.07184 | 0.07190 | 0.018 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.00105 | ccs | delay rise | 0.18486 | 0.18583 | 0.104 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.00105 | ccs | delay fall | 0.46607 | 0.46655 | 0.021 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.00105 | ccs | slew rise | 0.03539 | 0.03501 | 0.190 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.00105 | ccs | slew fall | 0.07184 | 0.07190 | 0.018 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0006871 | nldm | delay rise | 0.20085 | 0.20247 | 0.160 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0006871 | nldm | delay fall | 0.48285 | 0.48335 | 0.021 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0006871 | nldm | slew rise | 0.03388 | 0.03332 | 0.283 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0006871 | nldm | slew fall | 0.07014 | 0.07020 | 0.015 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0006871 | ccs | delay rise | 0.20085 | 0.20247 | 0.160 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0006871 | ccs | delay fall | 0.48285 | 0.48335 | 0.021 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0006871 | ccs | slew rise | 0.03388 | 0.03332 | 0.283 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0006871 | ccs | slew fall | 0.07014 | 0.07020 | 0.015 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.02521 | nldm | delay rise | 0.29367 | 0.29528 | 0.109 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.02521 | nldm | delay fall | 0.57431 | 0.57830 | 0.138 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.02521 | nldm | slew rise | 0.15893 | 0.15833 | 0.076 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.02521 | nldm | slew fall | 0.13683 | 0.13792 | 0.158 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.02521 | ccs | delay rise | 0.29367 | 0.29528 | 0.109 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.02521 | ccs | delay fall | 0.57431 | 0.57830 | 0.138 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.02521 | ccs | slew rise | 0.15893 | 0.15833 | 0.076 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.02521 | ccs | slew fall | 0.13683 | 0.13792 | 0.158 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0165 | nldm | delay rise | 0.27775 | 0.27961 | 0.133 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0165 | nldm | delay fall | 0.56578 | 0.56916 | 0.118 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0165 | nldm | slew rise | 0.11446 | 0.11376 | 0.123 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0165 | nldm | slew fall | 0.11692 | 0.11782 | 0.153 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0165 | ccs | delay rise | 0.27775 | 0.27961 | 0.133 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0165 | ccs | delay fall | 0.56578 | 0.56916 | 0.118 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0165 | ccs | slew rise | 0.11446 | 0.11376 | 0.123 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.0165 | ccs | slew fall | 0.11692 | 0.11782 | 0.153 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.2099 | nldm | delay rise | 0.98809 | 0.98901 | 0.019 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.2099 | nldm | delay fall | 0.94329 | 0.94881 | 0.116 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.2099 | nldm | slew rise | 1.13860 | 1.13838 | 0.004 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.2099 | nldm | slew fall | 0.51083 | 0.50844 | 0.094 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.2099 | ccs | delay rise | 0.98809 | 0.98901 | 0.019 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.2099 | ccs | delay fall | 0.94329 | 0.94881 | 0.116 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.2099 | ccs | slew rise | 1.13860 | 1.13838 | 0.004 |
| A to SUM | positive_unate when !B&!CIN | 0.1573 | 0.2099 | ccs | slew fall | 0.51083 | 0.50844 | 0.094 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.1374 | nldm | delay rise | 0.73605 | 0.73725 | 0.033 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.1374 | nldm | delay fall | 0.83658 | 0.84173 | 0.122 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.1374 | nldm | slew rise | 0.75202 | 0.75179 | 0.006 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.1374 | nldm | slew fall | 0.36489 | 0.36338 | 0.083 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.1374 | ccs | delay rise | 0.73605 | 0.73725 | 0.033 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.1374 | ccs | delay fall | 0.83658 | 0.84173 | 0.122 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.1374 | ccs | slew rise | 0.75202 | 0.75179 | 0.006 |
| A to SUM | positive_unate when !B&!CIN | 0.2197 | 0.1374 | ccs | slew fall | 0.36489 | 0.36338 | 0.083 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.00105 | nldm | delay rise | 0.32147 | 0.32360 | 0.131 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.00105 | nldm | delay fall | 0.67120 | 0.67328 | 0.062 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.00105 | nldm | slew rise | 0.04566 | 0.04571 | 0.020 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.00105 | nldm | slew fall | 0.07426 | 0.07486 | 0.161 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.00105 | ccs | delay rise | 0.32147 | 0.32360 | 0.131 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.00105 | ccs | delay fall | 0.67120 | 0.67328 | 0.062 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.00105 | ccs | slew rise | 0.04566 | 0.04571 | 0.020 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.00105 | ccs | slew fall | 0.07426 | 0.07486 | 0.161 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0006871 | nldm | delay rise | 0.35406 | 0.35667 | 0.146 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0006871 | nldm | delay fall | 0.75279 | 0.75469 | 0.051 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0006871 | nldm | slew rise | 0.04926 | 0.04955 | 0.117 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0006871 | nldm | slew fall | 0.07727 | 0.07731 | 0.010 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0006871 | ccs | delay rise | 0.35406 | 0.35667 | 0.146 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0006871 | ccs | delay fall | 0.75279 | 0.75469 | 0.051 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0006871 | ccs | slew rise | 0.04926 | 0.04955 | 0.117 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0006871 | ccs | slew fall | 0.07727 | 0.07731 | 0.010 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.02521 | nldm | delay rise | 0.43694 | 0.44025 | 0.150 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.02521 | nldm | delay fall | 0.78083 | 0.78599 | 0.131 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.02521 | nldm | slew rise | 0.16432 | 0.16331 | 0.123 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.02521 | nldm | slew fall | 0.13893 | 0.13911 | 0.025 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.02521 | ccs | delay rise | 0.43694 | 0.44025 | 0.150 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.02521 | ccs | delay fall | 0.78083 | 0.78599 | 0.131 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.02521 | ccs | slew rise | 0.16432 | 0.16331 | 0.123 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.02521 | ccs | slew fall | 0.13893 | 0.13911 | 0.025 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0165 | nldm | delay rise | 0.44148 | 0.44544 | 0.178 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0165 | nldm | delay fall | 0.83964 | 0.84466 | 0.119 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0165 | nldm | slew rise | 0.12505 | 0.12410 | 0.153 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0165 | nldm | slew fall | 0.12393 | 0.12491 | 0.157 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0165 | ccs | delay rise | 0.44148 | 0.44544 | 0.178 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0165 | ccs | delay fall | 0.83964 | 0.84466 | 0.119 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0165 | ccs | slew rise | 0.12505 | 0.12410 | 0.153 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.0165 | ccs | slew fall | 0.12393 | 0.12491 | 0.157 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.2099 | nldm | delay rise | 1.13266 | 1.13491 | 0.040 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.2099 | nldm | delay fall | 1.15068 | 1.15669 | 0.104 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.2099 | nldm | slew rise | 1.13920 | 1.13872 | 0.009 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.2099 | nldm | slew fall | 0.51134 | 0.50869 | 0.104 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.2099 | ccs | delay rise | 1.13266 | 1.13491 | 0.040 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.2099 | ccs | delay fall | 1.15068 | 1.15669 | 0.104 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.2099 | ccs | slew rise | 1.13920 | 1.13872 | 0.009 |
| A to SUM | positive_unate when !B&!CIN | 0.836 | 0.2099 | ccs | slew fall | 0.51134 | 0.50869 | 0.104 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.1374 | nldm | delay rise | 0.90277 | 0.90562 | 0.063 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.1374 | nldm | delay fall | 1.11530 | 1.12235 | 0.126 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.1374 | nldm | slew rise | 0.75386 | 0.75341 | 0.012 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.1374 | nldm | slew fall | 0.36890 | 0.36690 | 0.109 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.1374 | ccs | delay rise | 0.90277 | 0.90562 | 0.063 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.1374 | ccs | delay fall | 1.11530 | 1.12235 | 0.126 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.1374 | ccs | slew rise | 0.75386 | 0.75341 | 0.012 |
| A to SUM | positive_unate when !B&!CIN | 1.168 | 0.1374 | ccs | slew fall | 0.36890 | 0.36690 | 0.109 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.00105 | nldm | delay rise | 0.18646 | 0.18667 | 0.022 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.00105 | nldm | delay fall | 0.27806 | 0.27818 | 0.008 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.00105 | nldm | slew rise | 0.04287 | 0.04293 | 0.029 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.00105 | nldm | slew fall | 0.05172 | 0.05178 | 0.021 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.00105 | ccs | delay rise | 0.18647 | 0.18667 | 0.022 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.00105 | ccs | delay fall | 0.27806 | 0.27818 | 0.008 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.00105 | ccs | slew rise | 0.04287 | 0.04293 | 0.029 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.00105 | ccs | slew fall | 0.05172 | 0.05178 | 0.021 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0006871 | nldm | delay rise | 0.18491 | 0.18509 | 0.019 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0006871 | nldm | delay fall | 0.27758 | 0.27765 | 0.005 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0006871 | nldm | slew rise | 0.04063 | 0.04068 | 0.022 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0006871 | nldm | slew fall | 0.05032 | 0.05036 | 0.015 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0006871 | ccs | delay rise | 0.18491 | 0.18509 | 0.019 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0006871 | ccs | delay fall | 0.27758 | 0.27765 | 0.005 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0006871 | ccs | slew rise | 0.04063 | 0.04068 | 0.022 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0006871 | ccs | slew fall | 0.05032 | 0.05036 | 0.015 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.02521 | nldm | delay rise | 0.30416 | 0.30588 | 0.112 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.02521 | nldm | delay fall | 0.36648 | 0.36925 | 0.150 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.02521 | nldm | slew rise | 0.16676 | 0.16632 | 0.052 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.02521 | nldm | slew fall | 0.10965 | 0.11030 | 0.119 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.02521 | ccs | delay rise | 0.30416 | 0.30588 | 0.112 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.02521 | ccs | delay fall | 0.36648 | 0.36925 | 0.150 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.02521 | ccs | slew rise | 0.16676 | 0.16632 | 0.052 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.02521 | ccs | slew fall | 0.10965 | 0.11030 | 0.119 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0165 | nldm | delay rise | 0.26950 | 0.27102 | 0.113 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0165 | nldm | delay fall | 0.34497 | 0.34722 | 0.130 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0165 | nldm | slew rise | 0.12293 | 0.12269 | 0.039 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0165 | nldm | slew fall | 0.09125 | 0.09181 | 0.121 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0165 | ccs | delay rise | 0.26950 | 0.27102 | 0.113 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0165 | ccs | delay fall | 0.34497 | 0.34722 | 0.130 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0165 | ccs | slew rise | 0.12293 | 0.12269 | 0.039 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.0165 | ccs | slew fall | 0.09125 | 0.09181 | 0.121 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.2099 | nldm | delay rise | 1.00148 | 1.00150 | 0.000 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.2099 | nldm | delay fall | 0.70443 | 0.70542 | 0.028 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.2099 | nldm | slew rise | 1.14160 | 1.14105 | 0.010 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.2099 | nldm | slew fall | 0.48615 | 0.48348 | 0.110 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.2099 | ccs | delay rise | 1.00148 | 1.00150 | 0.000 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.2099 | ccs | delay fall | 0.70443 | 0.70542 | 0.028 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.2099 | ccs | slew rise | 1.14160 | 1.14105 | 0.010 |
| A to SUM | positive_unate when B&CIN | 0.01285 | 0.2099 | ccs | slew fall | 0.48615 | 0.48348 | 0.110 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.1374 | nldm | delay rise | 0.73236 | 0.73293 | 0.016 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.1374 | nldm | delay fall | 0.58529 | 0.58726 | 0.067 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.1374 | nldm | slew rise | 0.75541 | 0.75482 | 0.016 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.1374 | nldm | slew fall | 0.33642 | 0.33438 | 0.122 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.1374 | ccs | delay rise | 0.73236 | 0.73293 | 0.016 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.1374 | ccs | delay fall | 0.58529 | 0.58726 | 0.067 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.1374 | ccs | slew rise | 0.75541 | 0.75482 | 0.016 |
| A to SUM | positive_unate when B&CIN | 0.01794 | 0.1374 | ccs | slew fall | 0.33642 | 0.33438 | 0.122 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.00105 | nldm | delay rise | 0.25582 | 0.25639 | 0.044 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.00105 | nldm | delay fall | 0.40003 | 0.40020 | 0.009 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.00105 | nldm | slew rise | 0.04395 | 0.04418 | 0.101 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.00105 | nldm | slew fall | 0.05148 | 0.05155 | 0.025 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.00105 | ccs | delay rise | 0.25582 | 0.25639 | 0.044 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.00105 | ccs | delay fall | 0.40003 | 0.40020 | 0.009 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.00105 | ccs | slew rise | 0.04395 | 0.04418 | 0.101 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.00105 | ccs | slew fall | 0.05148 | 0.05155 | 0.025 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0006871 | nldm | delay rise | 0.26339 | 0.26396 | 0.043 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0006871 | nldm | delay fall | 0.41888 | 0.41900 | 0.006 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0006871 | nldm | slew rise | 0.04243 | 0.04252 | 0.045 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0006871 | nldm | slew fall | 0.04997 | 0.05002 | 0.019 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0006871 | ccs | delay rise | 0.26339 | 0.26396 | 0.043 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0006871 | ccs | delay fall | 0.41888 | 0.41900 | 0.006 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0006871 | ccs | slew rise | 0.04243 | 0.04252 | 0.045 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0006871 | ccs | slew fall | 0.04997 | 0.05002 | 0.019 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.02521 | nldm | delay rise | 0.37391 | 0.37599 | 0.111 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.02521 | nldm | delay fall | 0.48823 | 0.49102 | 0.114 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.02521 | nldm | slew rise | 0.16721 | 0.16655 | 0.079 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.02521 | nldm | slew fall | 0.10955 | 0.11023 | 0.124 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.02521 | ccs | delay rise | 0.37391 | 0.37599 | 0.111 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.02521 | ccs | delay fall | 0.48823 | 0.49102 | 0.114 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.02521 | ccs | slew rise | 0.16721 | 0.16655 | 0.079 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.02521 | ccs | slew fall | 0.10955 | 0.11023 | 0.124 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0165 | nldm | delay rise | 0.34912 | 0.35122 | 0.120 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0165 | nldm | delay fall | 0.48597 | 0.48824 | 0.093 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0165 | nldm | slew rise | 0.12421 | 0.12382 | 0.063 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0165 | nldm | slew fall | 0.09107 | 0.09166 | 0.129 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0165 | ccs | delay rise | 0.34912 | 0.35122 | 0.120 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0165 | ccs | delay fall | 0.48597 | 0.48824 | 0.093 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0165 | ccs | slew rise | 0.12421 | 0.12382 | 0.063 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.0165 | ccs | slew fall | 0.09107 | 0.09166 | 0.129 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.2099 | nldm | delay rise | 1.07162 | 1.07232 | 0.013 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.2099 | nldm | delay fall | 0.82656 | 0.82898 | 0.058 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.2099 | nldm | slew rise | 1.14162 | 1.14107 | 0.010 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.2099 | nldm | slew fall | 0.48607 | 0.48345 | 0.109 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.2099 | ccs | delay rise | 1.07162 | 1.07232 | 0.013 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.2099 | ccs | delay fall | 0.82656 | 0.82898 | 0.058 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.2099 | ccs | slew rise | 1.14162 | 1.14107 | 0.010 |
| A to SUM | positive_unate when B&CIN | 0.32 | 0.2099 | ccs | slew fall | 0.48607 | 0.48345 | 0.109 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.1374 | nldm | delay rise | 0.81238 | 0.81315 | 0.019 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.1374 | nldm | delay fall | 0.72657 | 0.72900 | 0.066 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.1374 | nldm | slew rise | 0.75550 | 0.75486 | 0.017 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.1374 | nldm | slew fall | 0.33635 | 0.33430 | 0.123 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.1374 | ccs | delay rise | 0.81238 | 0.81315 | 0.019 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.1374 | ccs | delay fall | 0.72657 | 0.72900 | 0.066 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.1374 | ccs | slew rise | 0.75550 | 0.75486 | 0.017 |
| A to SUM | positive_unate when B&CIN | 0.3782 | 0.1374 | ccs | slew fall | 0.33635 | 0.33430 | 0.123 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.00105 | nldm | delay rise | 0.36225 | 0.36430 | 0.112 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.00105 | nldm | delay fall | 0.65946 | 0.66175 | 0.069 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.00105 | nldm | slew rise | 0.05354 | 0.05357 | 0.011 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.00105 | nldm | slew fall | 0.06220 | 0.06227 | 0.024 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.00105 | ccs | delay rise | 0.36225 | 0.36430 | 0.112 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.00105 | ccs | delay fall | 0.65946 | 0.66175 | 0.069 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.00105 | ccs | slew rise | 0.05354 | 0.05357 | 0.011 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.00105 | ccs | slew fall | 0.06220 | 0.06227 | 0.024 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0006871 | nldm | delay rise | 0.37575 | 0.37798 | 0.118 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0006871 | nldm | delay fall | 0.71063 | 0.71308 | 0.069 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0006871 | nldm | slew rise | 0.05399 | 0.05413 | 0.054 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0006871 | nldm | slew fall | 0.06412 | 0.06418 | 0.019 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0006871 | ccs | delay rise | 0.37575 | 0.37798 | 0.118 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0006871 | ccs | delay fall | 0.71063 | 0.71308 | 0.069 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0006871 | ccs | slew rise | 0.05399 | 0.05413 | 0.054 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0006871 | ccs | slew fall | 0.06412 | 0.06418 | 0.018 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.02521 | nldm | delay rise | 0.48883 | 0.49285 | 0.163 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.02521 | nldm | delay fall | 0.75567 | 0.76103 | 0.141 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.02521 | nldm | slew rise | 0.17448 | 0.17384 | 0.073 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.02521 | nldm | slew fall | 0.11974 | 0.12045 | 0.117 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.02521 | ccs | delay rise | 0.48883 | 0.49285 | 0.163 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.02521 | ccs | delay fall | 0.75567 | 0.76103 | 0.141 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.02521 | ccs | slew rise | 0.17448 | 0.17384 | 0.073 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.02521 | ccs | slew fall | 0.11974 | 0.12045 | 0.117 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0165 | nldm | delay rise | 0.47055 | 0.47460 | 0.170 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0165 | nldm | delay fall | 0.78670 | 0.79183 | 0.130 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0165 | nldm | slew rise | 0.13403 | 0.13364 | 0.057 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0165 | nldm | slew fall | 0.10547 | 0.10620 | 0.138 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0165 | ccs | delay rise | 0.47055 | 0.47460 | 0.170 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0165 | ccs | delay fall | 0.78670 | 0.79183 | 0.130 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0165 | ccs | slew rise | 0.13403 | 0.13364 | 0.057 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.0165 | ccs | slew fall | 0.10547 | 0.10620 | 0.138 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.2099 | nldm | delay rise | 1.18963 | 1.19201 | 0.040 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.2099 | nldm | delay fall | 1.10058 | 1.10565 | 0.092 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.2099 | nldm | slew rise | 1.14316 | 1.14234 | 0.014 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.2099 | nldm | slew fall | 0.48977 | 0.48639 | 0.139 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.2099 | ccs | delay rise | 1.18963 | 1.19201 | 0.040 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.2099 | ccs | delay fall | 1.10058 | 1.10565 | 0.092 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.2099 | ccs | slew rise | 1.14316 | 1.14234 | 0.014 |
| A to SUM | positive_unate when B&CIN | 1.12 | 0.2099 | ccs | slew fall | 0.48977 | 0.48639 | 0.139 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.1374 | nldm | delay rise | 0.93856 | 0.94103 | 0.053 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.1374 | nldm | delay fall | 1.03838 | 1.04397 | 0.107 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.1374 | nldm | slew rise | 0.75831 | 0.75743 | 0.023 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.1374 | nldm | slew fall | 0.34466 | 0.34228 | 0.139 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.1374 | ccs | delay rise | 0.93856 | 0.94103 | 0.053 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.1374 | ccs | delay fall | 1.03838 | 1.04397 | 0.107 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.1374 | ccs | slew rise | 0.75831 | 0.75743 | 0.023 |
| A to SUM | positive_unate when B&CIN | 1.323 | 0.1374 | ccs | slew fall | 0.34466 | 0.34228 | 0.139 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.00105 | nldm | delay rise | 0.22121 | 0.22154 | 0.030 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.00105 | nldm | delay fall | 0.33852 | 0.33899 | 0.028 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.00105 | nldm | slew rise | 0.04300 | 0.04287 | 0.059 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.00105 | nldm | slew fall | 0.05166 | 0.05173 | 0.026 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.00105 | ccs | delay rise | 0.22121 | 0.22154 | 0.030 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.00105 | ccs | delay fall | 0.33852 | 0.33899 | 0.028 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.00105 | ccs | slew rise | 0.04300 | 0.04287 | 0.059 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.00105 | ccs | slew fall | 0.05166 | 0.05173 | 0.026 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0006871 | nldm | delay rise | 0.23191 | 0.23244 | 0.046 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0006871 | nldm | delay fall | 0.35943 | 0.35986 | 0.024 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0006871 | nldm | slew rise | 0.04103 | 0.04050 | 0.259 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0006871 | nldm | slew fall | 0.05020 | 0.05026 | 0.021 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0006871 | ccs | delay rise | 0.23191 | 0.23244 | 0.046 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0006871 | ccs | delay fall | 0.35943 | 0.35986 | 0.024 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0006871 | ccs | slew rise | 0.04103 | 0.04050 | 0.259 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0006871 | ccs | slew fall | 0.05020 | 0.05026 | 0.021 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.02521 | nldm | delay rise | 0.33888 | 0.34068 | 0.106 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.02521 | nldm | delay fall | 0.42687 | 0.42996 | 0.144 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.02521 | nldm | slew rise | 0.16679 | 0.16634 | 0.055 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.02521 | nldm | slew fall | 0.10963 | 0.11029 | 0.120 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.02521 | ccs | delay rise | 0.33888 | 0.34068 | 0.106 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.02521 | ccs | delay fall | 0.42687 | 0.42996 | 0.144 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.02521 | ccs | slew rise | 0.16679 | 0.16634 | 0.055 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.02521 | ccs | slew fall | 0.10963 | 0.11029 | 0.120 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0165 | nldm | delay rise | 0.31647 | 0.31817 | 0.107 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0165 | nldm | delay fall | 0.42668 | 0.42927 | 0.121 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0165 | nldm | slew rise | 0.12299 | 0.12267 | 0.053 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0165 | nldm | slew fall | 0.09119 | 0.09176 | 0.126 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0165 | ccs | delay rise | 0.31647 | 0.31817 | 0.107 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0165 | ccs | delay fall | 0.42668 | 0.42927 | 0.121 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0165 | ccs | slew rise | 0.12299 | 0.12267 | 0.053 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.0165 | ccs | slew fall | 0.09119 | 0.09176 | 0.126 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.2099 | nldm | delay rise | 1.03661 | 1.03706 | 0.009 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.2099 | nldm | delay fall | 0.76520 | 0.76794 | 0.071 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.2099 | nldm | slew rise | 1.14161 | 1.14106 | 0.010 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.2099 | nldm | slew fall | 0.48612 | 0.48345 | 0.110 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.2099 | ccs | delay rise | 1.03661 | 1.03706 | 0.009 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.2099 | ccs | delay fall | 0.76520 | 0.76794 | 0.071 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.2099 | ccs | slew rise | 1.14161 | 1.14106 | 0.010 |
| A to SUM | positive_unate when B&CIN | 0.1573 | 0.2099 | ccs | slew fall | 0.48612 | 0.48345 | 0.110 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.1374 | nldm | delay rise | 0.77946 | 0.78002 | 0.015 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.1374 | nldm | delay fall | 0.66735 | 0.67008 | 0.081 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.1374 | nldm | slew rise | 0.75543 | 0.75481 | 0.016 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.1374 | nldm | slew fall | 0.33640 | 0.33434 | 0.123 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.1374 | ccs | delay rise | 0.77945 | 0.78002 | 0.015 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.1374 | ccs | delay fall | 0.66735 | 0.67008 | 0.081 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.1374 | ccs | slew rise | 0.75543 | 0.75481 | 0.016 |
| A to SUM | positive_unate when B&CIN | 0.2197 | 0.1374 | ccs | slew fall | 0.33640 | 0.33434 | 0.123 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.00105 | nldm | delay rise | 0.33268 | 0.33431 | 0.098 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.00105 | nldm | delay fall | 0.57709 | 0.57905 | 0.067 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.00105 | nldm | slew rise | 0.04994 | 0.05004 | 0.039 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.00105 | nldm | slew fall | 0.05745 | 0.05751 | 0.018 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.00105 | ccs | delay rise | 0.33268 | 0.33431 | 0.098 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.00105 | ccs | delay fall | 0.57709 | 0.57905 | 0.067 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.00105 | ccs | slew rise | 0.04994 | 0.05004 | 0.039 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.00105 | ccs | slew fall | 0.05745 | 0.05751 | 0.018 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0006871 | nldm | delay rise | 0.36265 | 0.36496 | 0.126 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0006871 | nldm | delay fall | 0.66907 | 0.67169 | 0.078 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0006871 | nldm | slew rise | 0.05187 | 0.05188 | 0.004 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0006871 | nldm | slew fall | 0.06156 | 0.06161 | 0.016 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0006871 | ccs | delay rise | 0.36265 | 0.36496 | 0.126 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0006871 | ccs | delay fall | 0.66907 | 0.67169 | 0.078 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0006871 | ccs | slew rise | 0.05187 | 0.05188 | 0.004 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0006871 | ccs | slew fall | 0.06156 | 0.06161 | 0.016 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.02521 | nldm | delay rise | 0.45632 | 0.45979 | 0.151 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.02521 | nldm | delay fall | 0.66922 | 0.67414 | 0.146 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.02521 | nldm | slew rise | 0.17203 | 0.17144 | 0.068 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.02521 | nldm | slew fall | 0.11437 | 0.11507 | 0.121 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.02521 | ccs | delay rise | 0.45632 | 0.45979 | 0.151 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.02521 | ccs | delay fall | 0.66922 | 0.67414 | 0.146 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.02521 | ccs | slew rise | 0.17203 | 0.17144 | 0.068 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.02521 | ccs | slew fall | 0.11437 | 0.11507 | 0.121 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0165 | nldm | delay rise | 0.45589 | 0.45995 | 0.177 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0165 | nldm | delay fall | 0.74342 | 0.74860 | 0.138 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0165 | nldm | slew rise | 0.13237 | 0.13194 | 0.066 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0165 | nldm | slew fall | 0.10260 | 0.10327 | 0.130 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0165 | ccs | delay rise | 0.45589 | 0.45995 | 0.177 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0165 | ccs | delay fall | 0.74342 | 0.74860 | 0.138 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0165 | ccs | slew rise | 0.13237 | 0.13194 | 0.066 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.0165 | ccs | slew fall | 0.10260 | 0.10327 | 0.130 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.2099 | nldm | delay rise | 1.15611 | 1.15800 | 0.033 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.2099 | nldm | delay fall | 1.01013 | 1.01410 | 0.078 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.2099 | nldm | slew rise | 1.14250 | 1.14158 | 0.016 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.2099 | nldm | slew fall | 0.48737 | 0.48407 | 0.136 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.2099 | ccs | delay rise | 1.15611 | 1.15800 | 0.033 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.2099 | ccs | delay fall | 1.01013 | 1.01410 | 0.078 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.2099 | ccs | slew rise | 1.14250 | 1.14158 | 0.016 |
| A to SUM | positive_unate when B&CIN | 0.836 | 0.2099 | ccs | slew fall | 0.48737 | 0.48407 | 0.136 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.1374 | nldm | delay rise | 0.92326 | 0.92593 | 0.058 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.1374 | nldm | delay fall | 0.99257 | 0.99821 | 0.113 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.1374 | nldm | slew rise | 0.75790 | 0.75704 | 0.023 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.1374 | nldm | slew fall | 0.34247 | 0.33999 | 0.146 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.1374 | ccs | delay rise | 0.92326 | 0.92593 | 0.058 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.1374 | ccs | delay fall | 0.99257 | 0.99821 | 0.113 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.1374 | ccs | slew rise | 0.75790 | 0.75704 | 0.023 |
| A to SUM | positive_unate when B&CIN | 1.168 | 0.1374 | ccs | slew fall | 0.34247 | 0.33999 | 0.146 |
| A to SUM | negative_unate | 0.01285 | 0.00105 | nldm | delay rise | 0.55980 | 0.55987 | 0.003 |
| A to SUM | negative_unate | 0.01285 | 0.00105 | nldm | delay fall | 0.39693 | 0.39708 | 0.008 |
| A to SUM | negative_unate | 0.01285 | 0.00105 | nldm | slew rise | 0.03890 | 0.03893 | 0.018 |
| A to SUM | negative_unate | 0.01285 | 0.00105 | nldm | slew fall | 0.04939 | 0.04944 | 0.023 |
| A to SUM | negative_unate | 0.01285 | 0.00105 | ccs | delay rise | 0.55980 | 0.55987 | 0.003 |
| A to SUM | negative_unate | 0.01285 | 0.00105 | ccs | delay fall | 0.39693 | 0.39708 | 0.008 |
| A to SUM | negative_unate | 0.01285 | 0.00105 | ccs | slew rise | 0.03890 | 0.03893 | 0.018 |
| A to SUM | negative_unate | 0.01285 | 0.00105 | ccs | slew fall | 0.04939 | 0.04944 | 0.023 |
| A to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | delay rise | 0.55858 | 0.55859 | 0.001 |
| A to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | delay fall | 0.39599 | 0.39612 | 0.007 |
| A to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | slew rise | 0.03698 | 0.03700 | 0.012 |
| A to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | slew fall | 0.04797 | 0.04801 | 0.015 |
| A to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | delay rise | 0.55858 | 0.55859 | 0.001 |
| A to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | delay fall | 0.39599 | 0.39612 | 0.007 |
| A to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | slew rise | 0.03698 | 0.03700 | 0.012 |
| A to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | slew fall | 0.04797 | 0.04801 | 0.015 |
| A to SUM | negative_unate | 0.01285 | 0.02521 | nldm | delay rise | 0.66890 | 0.66988 | 0.029 |
| A to SUM | negative_unate | 0.01285 | 0.02521 | nldm | delay fall | 0.48393 | 0.48663 | 0.111 |
| A to SUM | negative_unate | 0.01285 | 0.02521 | nldm | slew rise | 0.15971 | 0.15971 | 0.000 |
| A to SUM | negative_unate | 0.01285 | 0.02521 | nldm | slew fall | 0.10779 | 0.10848 | 0.127 |
| A to SUM | negative_unate | 0.01285 | 0.02521 | ccs | delay rise | 0.66890 | 0.66988 | 0.029 |
| A to SUM | negative_unate | 0.01285 | 0.02521 | ccs | delay fall | 0.48393 | 0.48663 | 0.111 |
| A to SUM | negative_unate | 0.01285 | 0.02521 | ccs | slew rise | 0.15971 | 0.15971 | 0.000 |
| A to SUM | negative_unate | 0.01285 | 0.02521 | ccs | slew fall | 0.10779 | 0.10848 | 0.127 |
| A to SUM | negative_unate | 0.01794 | 0.0165 | nldm | delay rise | 0.63592 | 0.63679 | 0.027 |
| A to SUM | negative_unate | 0.01794 | 0.0165 | nldm | delay fall | 0.46212 | 0.46435 | 0.096 |
| A to SUM | negative_unate | 0.01794 | 0.0165 | nldm | slew rise | 0.11556 | 0.11556 | 0.000 |
| A to SUM | negative_unate | 0.01794 | 0.0165 | nldm | slew fall | 0.08925 | 0.08984 | 0.131 |
| A to SUM | negative_unate | 0.01794 | 0.0165 | ccs | delay rise | 0.63592 | 0.63679 | 0.027 |
| A to SUM | negative_unate | 0.01794 | 0.0165 | ccs | delay fall | 0.46212 | 0.46435 | 0.096 |
| A to SUM | negative_unate | 0.01794 | 0.0165 | ccs | slew rise | 0.11556 | 0.11556 | 0.000 |
| A to SUM | negative_unate | 0.01794 | 0.0165 | ccs | slew fall | 0.08925 | 0.08984 | 0.131 |
| A to SUM | negative_unate | 0.01285 | 0.2099 | nldm | delay rise | 1.36228 | 1.36061 | 0.025 |
| A to SUM | negative_unate | 0.01285 | 0.2099 | nldm | delay fall | 0.82321 | 0.82621 | 0.073 |
| A to SUM | negative_unate | 0.01285 | 0.2099 | nldm | slew rise | 1.13821 | 1.13790 | 0.006 |
| A to SUM | negative_unate | 0.01285 | 0.2099 | nldm | slew fall | 0.48779 | 0.48779 | 0.000 |
| A to SUM | negative_unate | 0.01285 | 0.2099 | ccs | delay rise | 1.36228 | 1.36061 | 0.025 |
| A to SUM | negative_unate | 0.01285 | 0.2099 | ccs | delay fall | 0.82321 | 0.82621 | 0.073 |
| A to SUM | negative_unate | 0.01285 | 0.2099 | ccs | slew rise | 1.13821 | 1.13790 | 0.006 |
| A to SUM | negative_unate | 0.01285 | 0.2099 | ccs | slew fall | 0.48779 | 0.48779 | 0.000 |
| A to SUM | negative_unate | 0.01794 | 0.1374 | nldm | delay rise | 1.09320 | 1.09280 | 0.007 |
| A to SUM | negative_unate | 0.01794 | 0.1374 | nldm | delay fall | 0.70212 | 0.70506 | 0.083 |
| A to SUM | negative_unate | 0.01794 | 0.1374 | nldm | slew rise | 0.75171 | 0.75138 | 0.009 |
| A to SUM | negative_unate | 0.01794 | 0.1374 | nldm | slew fall | 0.33605 | 0.33605 | 0.000 |
| A to SUM | negative_unate | 0.01794 | 0.1374 | ccs | delay rise | 1.09320 | 1.09280 | 0.007 |
| A to SUM | negative_unate | 0.01794 | 0.1374 | ccs | delay fall | 0.70212 | 0.70506 | 0.083 |
| A to SUM | negative_unate | 0.01794 | 0.1374 | ccs | slew rise | 0.75171 | 0.75138 | 0.009 |
| A to SUM | negative_unate | 0.01794 | 0.1374 | ccs | slew fall | 0.33605 | 0.33605 | 0.000 |
| A to SUM | negative_unate | 0.32 | 0.00105 | nldm | delay rise | 0.66911 | 0.66922 | 0.003 |
| A to SUM | negative_unate | 0.32 | 0.00105 | nldm | delay fall | 0.48148 | 0.48300 | 0.063 |
| A to SUM | negative_unate | 0.32 | 0.00105 | nldm | slew rise | 0.03895 | 0.03898 | 0.015 |
| A to SUM | negative_unate | 0.32 | 0.00105 | nldm | slew fall | 0.04941 | 0.04945 | 0.017 |
| A to SUM | negative_unate | 0.32 | 0.00105 | ccs | delay rise | 0.66911 | 0.66922 | 0.003 |
| A to SUM | negative_unate | 0.32 | 0.00105 | ccs | delay fall | 0.48148 | 0.48300 | 0.063 |
| A to SUM | negative_unate | 0.32 | 0.00105 | ccs | slew rise | 0.03895 | 0.03898 | 0.015 |
| A to SUM | negative_unate | 0.32 | 0.00105 | ccs | slew fall | 0.04941 | 0.04945 | 0.017 |
| A to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | delay rise | 0.68739 | 0.68746 | 0.002 |
| A to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | delay fall | 0.49151 | 0.49457 | 0.124 |
| A to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | slew rise | 0.03707 | 0.03707 | 0.000 |
| A to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | slew fall | 0.04802 | 0.04803 | 0.003 |
| A to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | delay rise | 0.68739 | 0.68746 | 0.002 |
| A to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | delay fall | 0.49151 | 0.49457 | 0.124 |
| A to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | slew rise | 0.03707 | 0.03707 | 0.000 |
| A to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | slew fall | 0.04802 | 0.04803 | 0.003 |
| A to SUM | negative_unate | 0.32 | 0.02521 | nldm | delay rise | 0.77826 | 0.77926 | 0.026 |
| A to SUM | negative_unate | 0.32 | 0.02521 | nldm | delay fall | 0.56846 | 0.57251 | 0.141 |
| A to SUM | negative_unate | 0.32 | 0.02521 | nldm | slew rise | 0.15973 | 0.15973 | 0.000 |
| A to SUM | negative_unate | 0.32 | 0.02521 | nldm | slew fall | 0.10784 | 0.10851 | 0.125 |
| A to SUM | negative_unate | 0.32 | 0.02521 | ccs | delay rise | 0.77826 | 0.77926 | 0.026 |
| A to SUM | negative_unate | 0.32 | 0.02521 | ccs | delay fall | 0.56846 | 0.57251 | 0.141 |
| A to SUM | negative_unate | 0.32 | 0.02521 | ccs | slew rise | 0.15973 | 0.15973 | 0.000 |
| A to SUM | negative_unate | 0.32 | 0.02521 | ccs | slew fall | 0.10784 | 0.10851 | 0.125 |
| A to SUM | negative_unate | 0.3782 | 0.0165 | nldm | delay rise | 0.76475 | 0.76566 | 0.024 |
| A to SUM | negative_unate | 0.3782 | 0.0165 | nldm | delay fall | 0.55768 | 0.56277 | 0.181 |
| A to SUM | negative_unate | 0.3782 | 0.0165 | nldm | slew rise | 0.11560 | 0.11560 | 0.000 |
| A to SUM | negative_unate | 0.3782 | 0.0165 | nldm | slew fall | 0.08935 | 0.08988 | 0.119 |
| A to SUM | negative_unate | 0.3782 | 0.0165 | ccs | delay rise | 0.76475 | 0.76566 | 0.024 |
| A to SUM | negative_unate | 0.3782 | 0.0165 | ccs | delay fall | 0.55768 | 0.56277 | 0.181 |
| A to SUM | negative_unate | 0.3782 | 0.0165 | ccs | slew rise | 0.11560 | 0.11560 | 0.000 |
| A to SUM | negative_unate | 0.3782 | 0.0165 | ccs | slew fall | 0.08935 | 0.08988 | 0.119 |
| A to SUM | negative_unate | 0.32 | 0.2099 | nldm | delay rise | 1.47196 | 1.47215 | 0.003 |
| A to SUM | negative_unate | 0.32 | 0.2099 | nldm | delay fall | 0.90712 | 0.91103 | 0.086 |
| A to SUM | negative_unate | 0.32 | 0.2099 | nldm | slew rise | 1.13818 | 1.13791 | 0.005 |
| A to SUM | negative_unate | 0.32 | 0.2099 | nldm | slew fall | 0.48788 | 0.48788 | 0.000 |
| A to SUM | negative_unate | 0.32 | 0.2099 | ccs | delay rise | 1.47196 | 1.47215 | 0.003 |
| A to SUM | negative_unate | 0.32 | 0.2099 | ccs | delay fall | 0.90712 | 0.91103 | 0.086 |
| A to SUM | negative_unate | 0.32 | 0.2099 | ccs | slew rise | 1.13818 | 1.13791 | 0.005 |
| A to SUM | negative_unate | 0.32 | 0.2099 | ccs | slew fall | 0.48788 | 0.48788 | 0.000 |
| A to SUM | negative_unate | 0.3782 | 0.1374 | nldm | delay rise | 1.22236 | 1.22256 | 0.003 |
| A to SUM | negative_unate | 0.3782 | 0.1374 | nldm | delay fall | 0.79757 | 0.80220 | 0.116 |
| A to SUM | negative_unate | 0.3782 | 0.1374 | nldm | slew rise | 0.75168 | 0.75140 | 0.007 |
| A to SUM | negative_unate | 0.3782 | 0.1374 | nldm | slew fall | 0.33614 | 0.33614 | 0.000 |
| A to SUM | negative_unate | 0.3782 | 0.1374 | ccs | delay rise | 1.22236 | 1.22256 | 0.003 |
| A to SUM | negative_unate | 0.3782 | 0.1374 | ccs | delay fall | 0.79757 | 0.80220 | 0.116 |
| A to SUM | negative_unate | 0.3782 | 0.1374 | ccs | slew rise | 0.75168 | 0.75140 | 0.007 |
| A to SUM | negative_unate | 0.3782 | 0.1374 | ccs | slew fall | 0.33614 | 0.33614 | 0.000 |
| A to SUM | negative_unate | 1.12 | 0.00105 | nldm | delay rise | 0.93909 | 0.94742 | 0.176 |
| A to SUM | negative_unate | 1.12 | 0.00105 | nldm | delay fall | 0.61769 | 0.62643 | 0.279 |
| A to SUM | negative_unate | 1.12 | 0.00105 | nldm | slew rise | 0.04013 | 0.04023 | 0.052 |
| A to SUM | negative_unate | 1.12 | 0.00105 | nldm | slew fall | 0.04991 | 0.04982 | 0.037 |
| A to SUM | negative_unate | 1.12 | 0.00105 | ccs | delay rise | 0.93909 | 0.94742 | 0.176 |
| A to SUM | negative_unate | 1.12 | 0.00105 | ccs | delay fall | 0.61769 | 0.62643 | 0.279 |
| A to SUM | negative_unate | 1.12 | 0.00105 | ccs | slew rise | 0.04013 | 0.04023 | 0.052 |
| A to SUM | negative_unate | 1.12 | 0.00105 | ccs | slew fall | 0.04991 | 0.04982 | 0.037 |
| A to SUM | negative_unate | 1.323 | 0.0006871 | nldm | delay rise | 1.00148 | 1.00672 | 0.104 |
| A to SUM | negative_unate | 1.323 | 0.0006871 | nldm | delay fall | 0.64248 | 0.64791 | 0.168 |
| A to SUM | negative_unate | 1.323 | 0.0006871 | nldm | slew rise | 0.03884 | 0.03884 | 0.000 |
| A to SUM | negative_unate | 1.323 | 0.0006871 | nldm | slew fall | 0.04864 | 0.04859 | 0.023 |
| A to SUM | negative_unate | 1.323 | 0.0006871 | ccs | delay rise | 1.00148 | 1.00672 | 0.104 |
| A to SUM | negative_unate | 1.323 | 0.0006871 | ccs | delay fall | 0.64248 | 0.64791 | 0.168 |
| A to SUM | negative_unate | 1.323 | 0.0006871 | ccs | slew rise | 0.03884 | 0.03884 | 0.000 |
| A to SUM | negative_unate | 1.323 | 0.0006871 | ccs | slew fall | 0.04864 | 0.04859 | 0.023 |
| A to SUM | negative_unate | 1.12 | 0.02521 | nldm | delay rise | 1.04858 | 1.05788 | 0.176 |
| A to SUM | negative_unate | 1.12 | 0.02521 | nldm | delay fall | 0.70478 | 0.71586 | 0.310 |
| A to SUM | negative_unate | 1.12 | 0.02521 | nldm | slew rise | 0.16005 | 0.16005 | 0.000 |
| A to SUM | negative_unate | 1.12 | 0.02521 | nldm | slew fall | 0.10818 | 0.10860 | 0.078 |
| A to SUM | negative_unate | 1.12 | 0.02521 | ccs | delay rise | 1.04858 | 1.05788 | 0.176 |
| A to SUM | negative_unate | 1.12 | 0.02521 | ccs | delay fall | 0.70478 | 0.71586 | 0.310 |
| A to SUM | negative_unate | 1.12 | 0.02521 | ccs | slew rise | 0.16005 | 0.16005 | 0.000 |
| A to SUM | negative_unate | 1.12 | 0.02521 | ccs | slew fall | 0.10818 | 0.10860 | 0.078 |
| A to SUM | negative_unate | 1.323 | 0.0165 | nldm | delay rise | 1.07938 | 1.08543 | 0.111 |
| A to SUM | negative_unate | 1.323 | 0.0165 | nldm | delay fall | 0.70870 | 0.71613 | 0.208 |
| A to SUM | negative_unate | 1.323 | 0.0165 | nldm | slew rise | 0.11623 | 0.11623 | 0.000 |
| A to SUM | negative_unate | 1.323 | 0.0165 | nldm | slew fall | 0.08975 | 0.09021 | 0.102 |
| A to SUM | negative_unate | 1.323 | 0.0165 | ccs | delay rise | 1.07938 | 1.08543 | 0.111 |
| A to SUM | negative_unate | 1.323 | 0.0165 | ccs | delay fall | 0.70870 | 0.71613 | 0.208 |
| A to SUM | negative_unate | 1.323 | 0.0165 | ccs | slew rise | 0.11623 | 0.11623 | 0.000 |
| A to SUM | negative_unate | 1.323 | 0.0165 | ccs | slew fall | 0.08975 | 0.09021 | 0.102 |
| A to SUM | negative_unate | 1.12 | 0.2099 | nldm | delay rise | 1.74224 | 1.75067 | 0.096 |
| A to SUM | negative_unate | 1.12 | 0.2099 | nldm | delay fall | 1.04336 | 1.05413 | 0.204 |
| A to SUM | negative_unate | 1.12 | 0.2099 | nldm | slew rise | 1.13822 | 1.13795 | 0.005 |
| A to SUM | negative_unate | 1.12 | 0.2099 | nldm | slew fall | 0.48758 | 0.48758 | 0.000 |
| A to SUM | negative_unate | 1.12 | 0.2099 | ccs | delay rise | 1.74224 | 1.75067 | 0.096 |
| A to SUM | negative_unate | 1.12 | 0.2099 | ccs | delay fall | 1.04337 | 1.05413 | 0.204 |
| A to SUM | negative_unate | 1.12 | 0.2099 | ccs | slew rise | 1.13822 | 1.13795 | 0.005 |
| A to SUM | negative_unate | 1.12 | 0.2099 | ccs | slew fall | 0.48758 | 0.48758 | 0.000 |
| A to SUM | negative_unate | 1.323 | 0.1374 | nldm | delay rise | 1.53695 | 1.54236 | 0.070 |
| A to SUM | negative_unate | 1.323 | 0.1374 | nldm | delay fall | 0.94847 | 0.95554 | 0.148 |
| A to SUM | negative_unate | 1.323 | 0.1374 | nldm | slew rise | 0.75177 | 0.75152 | 0.007 |
| A to SUM | negative_unate | 1.323 | 0.1374 | nldm | slew fall | 0.33584 | 0.33584 | 0.000 |
| A to SUM | negative_unate | 1.323 | 0.1374 | ccs | delay rise | 1.53695 | 1.54236 | 0.070 |
| A to SUM | negative_unate | 1.323 | 0.1374 | ccs | delay fall | 0.94847 | 0.95554 | 0.148 |
| A to SUM | negative_unate | 1.323 | 0.1374 | ccs | slew rise | 0.75177 | 0.75152 | 0.007 |
| A to SUM | negative_unate | 1.323 | 0.1374 | ccs | slew fall | 0.33584 | 0.33584 | 0.000 |
| A to SUM | negative_unate | 0.1573 | 0.00105 | nldm | delay rise | 0.61075 | 0.61083 | 0.002 |
| A to SUM | negative_unate | 0.1573 | 0.00105 | nldm | delay fall | 0.43933 | 0.43975 | 0.019 |
| A to SUM | negative_unate | 0.1573 | 0.00105 | nldm | slew rise | 0.03891 | 0.03894 | 0.016 |
| A to SUM | negative_unate | 0.1573 | 0.00105 | nldm | slew fall | 0.04938 | 0.04944 | 0.022 |
| A to SUM | negative_unate | 0.1573 | 0.00105 | ccs | delay rise | 0.61075 | 0.61083 | 0.002 |
| A to SUM | negative_unate | 0.1573 | 0.00105 | ccs | delay fall | 0.43933 | 0.43975 | 0.019 |
| A to SUM | negative_unate | 0.1573 | 0.00105 | ccs | slew rise | 0.03891 | 0.03894 | 0.016 |
| A to SUM | negative_unate | 0.1573 | 0.00105 | ccs | slew fall | 0.04938 | 0.04944 | 0.022 |
| A to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | delay rise | 0.63032 | 0.63032 | 0.000 |
| A to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | delay fall | 0.45349 | 0.45397 | 0.021 |
| A to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | slew rise | 0.03701 | 0.03701 | 0.002 |
| A to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | slew fall | 0.04797 | 0.04801 | 0.015 |
| A to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | delay rise | 0.63032 | 0.63032 | 0.000 |
| A to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | delay fall | 0.45349 | 0.45397 | 0.021 |
| A to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | slew rise | 0.03701 | 0.03701 | 0.002 |
| A to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | slew fall | 0.04797 | 0.04801 | 0.015 |
| A to SUM | negative_unate | 0.1573 | 0.02521 | nldm | delay rise | 0.71990 | 0.72085 | 0.027 |
| A to SUM | negative_unate | 0.1573 | 0.02521 | nldm | delay fall | 0.52631 | 0.52927 | 0.112 |
| A to SUM | negative_unate | 0.1573 | 0.02521 | nldm | slew rise | 0.15972 | 0.15972 | 0.000 |
| A to SUM | negative_unate | 0.1573 | 0.02521 | nldm | slew fall | 0.10780 | 0.10849 | 0.127 |
| A to SUM | negative_unate | 0.1573 | 0.02521 | ccs | delay rise | 0.71990 | 0.72085 | 0.027 |
| A to SUM | negative_unate | 0.1573 | 0.02521 | ccs | delay fall | 0.52631 | 0.52927 | 0.112 |
| A to SUM | negative_unate | 0.1573 | 0.02521 | ccs | slew rise | 0.15972 | 0.15972 | 0.000 |
| A to SUM | negative_unate | 0.1573 | 0.02521 | ccs | slew fall | 0.10780 | 0.10849 | 0.127 |
| A to SUM | negative_unate | 0.2197 | 0.0165 | nldm | delay rise | 0.70767 | 0.70851 | 0.024 |
| A to SUM | negative_unate | 0.2197 | 0.0165 | nldm | delay fall | 0.51961 | 0.52218 | 0.098 |
| A to SUM | negative_unate | 0.2197 | 0.0165 | nldm | slew rise | 0.11558 | 0.11558 | 0.000 |
| A to SUM | negative_unate | 0.2197 | 0.0165 | nldm | slew fall | 0.08926 | 0.08985 | 0.130 |
| A to SUM | negative_unate | 0.2197 | 0.0165 | ccs | delay rise | 0.70767 | 0.70851 | 0.024 |
| A to SUM | negative_unate | 0.2197 | 0.0165 | ccs | delay fall | 0.51961 | 0.52218 | 0.098 |
| A to SUM | negative_unate | 0.2197 | 0.0165 | ccs | slew rise | 0.11558 | 0.11558 | 0.000 |
| A to SUM | negative_unate | 0.2197 | 0.0165 | ccs | slew fall | 0.08926 | 0.08985 | 0.130 |
| A to SUM | negative_unate | 0.1573 | 0.2099 | nldm | delay rise | 1.41356 | 1.41374 | 0.003 |
| A to SUM | negative_unate | 0.1573 | 0.2099 | nldm | delay fall | 0.86509 | 0.86802 | 0.067 |
| A to SUM | negative_unate | 0.1573 | 0.2099 | nldm | slew rise | 1.13817 | 1.13790 | 0.005 |
| A to SUM | negative_unate | 0.1573 | 0.2099 | nldm | slew fall | 0.48782 | 0.48782 | 0.000 |
| A to SUM | negative_unate | 0.1573 | 0.2099 | ccs | delay rise | 1.41356 | 1.41374 | 0.003 |
| A to SUM | negative_unate | 0.1573 | 0.2099 | ccs | delay fall | 0.86509 | 0.86802 | 0.067 |
| A to SUM | negative_unate | 0.1573 | 0.2099 | ccs | slew rise | 1.13817 | 1.13790 | 0.005 |
| A to SUM | negative_unate | 0.1573 | 0.2099 | ccs | slew fall | 0.48782 | 0.48782 | 0.000 |
| A to SUM | negative_unate | 0.2197 | 0.1374 | nldm | delay rise | 1.16528 | 1.16540 | 0.002 |
| A to SUM | negative_unate | 0.2197 | 0.1374 | nldm | delay fall | 0.75951 | 0.76161 | 0.055 |
| A to SUM | negative_unate | 0.2197 | 0.1374 | nldm | slew rise | 0.75168 | 0.75139 | 0.008 |
| A to SUM | negative_unate | 0.2197 | 0.1374 | nldm | slew fall | 0.33610 | 0.33610 | 0.000 |
| A to SUM | negative_unate | 0.2197 | 0.1374 | ccs | delay rise | 1.16528 | 1.16540 | 0.002 |
| A to SUM | negative_unate | 0.2197 | 0.1374 | ccs | delay fall | 0.75951 | 0.76161 | 0.055 |
| A to SUM | negative_unate | 0.2197 | 0.1374 | ccs | slew rise | 0.75168 | 0.75139 | 0.008 |
| A to SUM | negative_unate | 0.2197 | 0.1374 | ccs | slew fall | 0.33610 | 0.33610 | 0.000 |
| A to SUM | negative_unate | 0.836 | 0.00105 | nldm | delay rise | 0.84815 | 0.85425 | 0.143 |
| A to SUM | negative_unate | 0.836 | 0.00105 | nldm | delay fall | 0.57928 | 0.58609 | 0.233 |
| A to SUM | negative_unate | 0.836 | 0.00105 | nldm | slew rise | 0.03950 | 0.03950 | 0.000 |
| A to SUM | negative_unate | 0.836 | 0.00105 | nldm | slew fall | 0.04972 | 0.04964 | 0.032 |
| A to SUM | negative_unate | 0.836 | 0.00105 | ccs | delay rise | 0.84815 | 0.85425 | 0.143 |
| A to SUM | negative_unate | 0.836 | 0.00105 | ccs | delay fall | 0.57928 | 0.58609 | 0.233 |
| A to SUM | negative_unate | 0.836 | 0.00105 | ccs | slew rise | 0.03950 | 0.03950 | 0.000 |
| A to SUM | negative_unate | 0.836 | 0.00105 | ccs | slew fall | 0.04972 | 0.04964 | 0.032 |
| A to SUM | negative_unate | 1.168 | 0.0006871 | nldm | delay rise | 0.95157 | 0.95948 | 0.165 |
| A to SUM | negative_unate | 1.168 | 0.0006871 | nldm | delay fall | 0.62139 | 0.62963 | 0.262 |
| A to SUM | negative_unate | 1.168 | 0.0006871 | nldm | slew rise | 0.03846 | 0.03846 | 0.000 |
| A to SUM | negative_unate | 1.168 | 0.0006871 | nldm | slew fall | 0.04853 | 0.04844 | 0.038 |
| A to SUM | negative_unate | 1.168 | 0.0006871 | ccs | delay rise | 0.95157 | 0.95948 | 0.165 |
| A to SUM | negative_unate | 1.168 | 0.0006871 | ccs | delay fall | 0.62139 | 0.62963 | 0.262 |
| A to SUM | negative_unate | 1.168 | 0.0006871 | ccs | slew rise | 0.03846 | 0.03846 | 0.000 |
| A to SUM | negative_unate | 1.168 | 0.0006871 | ccs | slew fall | 0.04853 | 0.04844 | 0.038 |
| A to SUM | negative_unate | 0.836 | 0.02521 | nldm | delay rise | 0.95745 | 0.96436 | 0.143 |
| A to SUM | negative_unate | 0.836 | 0.02521 | nldm | delay fall | 0.66642 | 0.67544 | 0.267 |
| A to SUM | negative_unate | 0.836 | 0.02521 | nldm | slew rise | 0.15989 | 0.15989 | 0.000 |
| A to SUM | negative_unate | 0.836 | 0.02521 | nldm | slew fall | 0.10813 | 0.10838 | 0.047 |
| A to SUM | negative_unate | 0.836 | 0.02521 | ccs | delay rise | 0.95745 | 0.96436 | 0.143 |
| A to SUM | negative_unate | 0.836 | 0.02521 | ccs | delay fall | 0.66642 | 0.67544 | 0.267 |
| A to SUM | negative_unate | 0.836 | 0.02521 | ccs | slew rise | 0.15989 | 0.15989 | 0.000 |
| A to SUM | negative_unate | 0.836 | 0.02521 | ccs | slew fall | 0.10813 | 0.10838 | 0.047 |
| A to SUM | negative_unate | 1.168 | 0.0165 | nldm | delay rise | 1.02935 | 1.03809 | 0.168 |
| A to SUM | negative_unate | 1.168 | 0.0165 | nldm | delay fall | 0.68763 | 0.69782 | 0.292 |
| A to SUM | negative_unate | 1.168 | 0.0165 | nldm | slew rise | 0.11609 | 0.11609 | 0.000 |
| A to SUM | negative_unate | 1.168 | 0.0165 | nldm | slew fall | 0.08971 | 0.09014 | 0.095 |
| A to SUM | negative_unate | 1.168 | 0.0165 | ccs | delay rise | 1.02935 | 1.03809 | 0.168 |
| A to SUM | negative_unate | 1.168 | 0.0165 | ccs | delay fall | 0.68763 | 0.69782 | 0.292 |
| A to SUM | negative_unate | 1.168 | 0.0165 | ccs | slew rise | 0.11609 | 0.11609 | 0.000 |
| A to SUM | negative_unate | 1.168 | 0.0165 | ccs | slew fall | 0.08971 | 0.09014 | 0.095 |
| A to SUM | negative_unate | 0.836 | 0.2099 | nldm | delay rise | 1.65114 | 1.65727 | 0.074 |
| A to SUM | negative_unate | 0.836 | 0.2099 | nldm | delay fall | 1.00504 | 1.01396 | 0.176 |
| A to SUM | negative_unate | 0.836 | 0.2099 | nldm | slew rise | 1.13820 | 1.13789 | 0.005 |
| A to SUM | negative_unate | 0.836 | 0.2099 | nldm | slew fall | 0.48779 | 0.48779 | 0.000 |
| A to SUM | negative_unate | 0.836 | 0.2099 | ccs | delay rise | 1.65114 | 1.65727 | 0.074 |
| A to SUM | negative_unate | 0.836 | 0.2099 | ccs | delay fall | 1.00504 | 1.01396 | 0.176 |
| A to SUM | negative_unate | 0.836 | 0.2099 | ccs | slew rise | 1.13820 | 1.13789 | 0.005 |
| A to SUM | negative_unate | 0.836 | 0.2099 | ccs | slew fall | 0.48779 | 0.48779 | 0.000 |
| A to SUM | negative_unate | 1.168 | 0.1374 | nldm | delay rise | 1.48693 | 1.49501 | 0.108 |
| A to SUM | negative_unate | 1.168 | 0.1374 | nldm | delay fall | 0.92744 | 0.93694 | 0.203 |
| A to SUM | negative_unate | 1.168 | 0.1374 | nldm | slew rise | 0.75175 | 0.75147 | 0.007 |
| A to SUM | negative_unate | 1.168 | 0.1374 | nldm | slew fall | 0.33593 | 0.33593 | 0.000 |
| A to SUM | negative_unate | 1.168 | 0.1374 | ccs | delay rise | 1.48693 | 1.49501 | 0.108 |
| A to SUM | negative_unate | 1.168 | 0.1374 | ccs | delay fall | 0.92744 | 0.93694 | 0.203 |
| A to SUM | negative_unate | 1.168 | 0.1374 | ccs | slew rise | 0.75175 | 0.75147 | 0.007 |
| A to SUM | negative_unate | 1.168 | 0.1374 | ccs | slew fall | 0.33593 | 0.33593 | 0.000 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.00105 | nldm | delay rise | 0.55541 | 0.55550 | 0.003 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.00105 | nldm | delay fall | 0.39693 | 0.39708 | 0.008 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.00105 | nldm | slew rise | 0.04246 | 0.04249 | 0.015 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.00105 | nldm | slew fall | 0.04939 | 0.04944 | 0.023 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.00105 | ccs | delay rise | 0.55541 | 0.55550 | 0.003 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.00105 | ccs | delay fall | 0.39693 | 0.39708 | 0.008 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.00105 | ccs | slew rise | 0.04246 | 0.04249 | 0.015 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.00105 | ccs | slew fall | 0.04939 | 0.04944 | 0.023 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0006871 | nldm | delay rise | 0.55393 | 0.55396 | 0.001 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0006871 | nldm | delay fall | 0.39599 | 0.39612 | 0.007 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0006871 | nldm | slew rise | 0.04058 | 0.04061 | 0.012 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0006871 | nldm | slew fall | 0.04797 | 0.04801 | 0.015 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0006871 | ccs | delay rise | 0.55393 | 0.55396 | 0.001 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0006871 | ccs | delay fall | 0.39599 | 0.39612 | 0.007 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0006871 | ccs | slew rise | 0.04058 | 0.04061 | 0.012 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0006871 | ccs | slew fall | 0.04797 | 0.04801 | 0.015 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.02521 | nldm | delay rise | 0.66805 | 0.66925 | 0.036 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.02521 | nldm | delay fall | 0.48393 | 0.48663 | 0.111 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.02521 | nldm | slew rise | 0.16183 | 0.16105 | 0.098 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.02521 | nldm | slew fall | 0.10779 | 0.10848 | 0.127 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.02521 | ccs | delay rise | 0.66805 | 0.66925 | 0.036 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.02521 | ccs | delay fall | 0.48393 | 0.48663 | 0.111 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.02521 | ccs | slew rise | 0.16183 | 0.16105 | 0.098 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.02521 | ccs | slew fall | 0.10779 | 0.10848 | 0.127 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0165 | nldm | delay rise | 0.63455 | 0.63561 | 0.033 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0165 | nldm | delay fall | 0.46212 | 0.46435 | 0.096 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0165 | nldm | slew rise | 0.11817 | 0.11760 | 0.097 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0165 | nldm | slew fall | 0.08925 | 0.08984 | 0.131 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0165 | ccs | delay rise | 0.63455 | 0.63561 | 0.033 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0165 | ccs | delay fall | 0.46212 | 0.46435 | 0.096 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0165 | ccs | slew rise | 0.11817 | 0.11760 | 0.097 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.0165 | ccs | slew fall | 0.08925 | 0.08984 | 0.131 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.2099 | nldm | delay rise | 1.36210 | 1.36052 | 0.023 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.2099 | nldm | delay fall | 0.82074 | 0.82294 | 0.053 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.2099 | nldm | slew rise | 1.13803 | 1.13760 | 0.007 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.2099 | nldm | slew fall | 0.48499 | 0.48235 | 0.109 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.2099 | ccs | delay rise | 1.36210 | 1.36052 | 0.023 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.2099 | ccs | delay fall | 0.82074 | 0.82294 | 0.053 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.2099 | ccs | slew rise | 1.13803 | 1.13760 | 0.007 |
| A to SUM | negative_unate when !B&CIN | 0.01285 | 0.2099 | ccs | slew fall | 0.48499 | 0.48235 | 0.109 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.1374 | nldm | delay rise | 1.09309 | 1.09271 | 0.007 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.1374 | nldm | delay fall | 0.70127 | 0.70345 | 0.062 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.1374 | nldm | slew rise | 0.75170 | 0.75125 | 0.012 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.1374 | nldm | slew fall | 0.33509 | 0.33311 | 0.119 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.1374 | ccs | delay rise | 1.09309 | 1.09271 | 0.007 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.1374 | ccs | delay fall | 0.70127 | 0.70345 | 0.062 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.1374 | ccs | slew rise | 0.75170 | 0.75125 | 0.012 |
| A to SUM | negative_unate when !B&CIN | 0.01794 | 0.1374 | ccs | slew fall | 0.33509 | 0.33311 | 0.119 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.00105 | nldm | delay rise | 0.65964 | 0.65967 | 0.001 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.00105 | nldm | delay fall | 0.48148 | 0.48300 | 0.063 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.00105 | nldm | slew rise | 0.04251 | 0.04253 | 0.013 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.00105 | nldm | slew fall | 0.04941 | 0.04945 | 0.017 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.00105 | ccs | delay rise | 0.65964 | 0.65967 | 0.001 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.00105 | ccs | delay fall | 0.48148 | 0.48300 | 0.063 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.00105 | ccs | slew rise | 0.04251 | 0.04253 | 0.013 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.00105 | ccs | slew fall | 0.04941 | 0.04945 | 0.017 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0006871 | nldm | delay rise | 0.67758 | 0.67748 | 0.003 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0006871 | nldm | delay fall | 0.49151 | 0.49457 | 0.124 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0006871 | nldm | slew rise | 0.04066 | 0.04067 | 0.004 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0006871 | nldm | slew fall | 0.04802 | 0.04803 | 0.003 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0006871 | ccs | delay rise | 0.67758 | 0.67748 | 0.003 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0006871 | ccs | delay fall | 0.49151 | 0.49457 | 0.124 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0006871 | ccs | slew rise | 0.04066 | 0.04067 | 0.004 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0006871 | ccs | slew fall | 0.04802 | 0.04803 | 0.003 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.02521 | nldm | delay rise | 0.77233 | 0.77345 | 0.029 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.02521 | nldm | delay fall | 0.56846 | 0.57251 | 0.141 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.02521 | nldm | slew rise | 0.16186 | 0.16108 | 0.097 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.02521 | nldm | slew fall | 0.10784 | 0.10851 | 0.125 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.02521 | ccs | delay rise | 0.77233 | 0.77345 | 0.029 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.02521 | ccs | delay fall | 0.56846 | 0.57251 | 0.141 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.02521 | ccs | slew rise | 0.16186 | 0.16108 | 0.097 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.02521 | ccs | slew fall | 0.10784 | 0.10851 | 0.125 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0165 | nldm | delay rise | 0.75821 | 0.75913 | 0.024 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0165 | nldm | delay fall | 0.55768 | 0.56277 | 0.181 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0165 | nldm | slew rise | 0.11821 | 0.11764 | 0.098 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0165 | nldm | slew fall | 0.08935 | 0.08988 | 0.119 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0165 | ccs | delay rise | 0.75821 | 0.75913 | 0.024 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0165 | ccs | delay fall | 0.55768 | 0.56277 | 0.181 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0165 | ccs | slew rise | 0.11821 | 0.11764 | 0.098 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.0165 | ccs | slew fall | 0.08935 | 0.08988 | 0.119 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.2099 | nldm | delay rise | 1.46660 | 1.46669 | 0.001 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.2099 | nldm | delay fall | 0.90551 | 0.90915 | 0.080 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.2099 | nldm | slew rise | 1.13802 | 1.13759 | 0.008 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.2099 | nldm | slew fall | 0.48500 | 0.48236 | 0.109 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.2099 | ccs | delay rise | 1.46660 | 1.46669 | 0.001 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.2099 | ccs | delay fall | 0.90551 | 0.90915 | 0.080 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.2099 | ccs | slew rise | 1.13802 | 1.13759 | 0.008 |
| A to SUM | negative_unate when !B&CIN | 0.32 | 0.2099 | ccs | slew fall | 0.48500 | 0.48236 | 0.109 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.1374 | nldm | delay rise | 1.21701 | 1.21701 | 0.000 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.1374 | nldm | delay fall | 0.79702 | 0.80220 | 0.129 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.1374 | nldm | slew rise | 0.75170 | 0.75126 | 0.012 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.1374 | nldm | slew fall | 0.33516 | 0.33316 | 0.120 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.1374 | ccs | delay rise | 1.21701 | 1.21701 | 0.000 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.1374 | ccs | delay fall | 0.79702 | 0.80220 | 0.129 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.1374 | ccs | slew rise | 0.75170 | 0.75126 | 0.012 |
| A to SUM | negative_unate when !B&CIN | 0.3782 | 0.1374 | ccs | slew fall | 0.33516 | 0.33316 | 0.120 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.00105 | nldm | delay rise | 0.92926 | 0.93727 | 0.171 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.00105 | nldm | delay fall | 0.61769 | 0.62643 | 0.279 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.00105 | nldm | slew rise | 0.04392 | 0.04397 | 0.023 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.00105 | nldm | slew fall | 0.04991 | 0.04982 | 0.037 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.00105 | ccs | delay rise | 0.92926 | 0.93727 | 0.171 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.00105 | ccs | delay fall | 0.61769 | 0.62643 | 0.279 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.00105 | ccs | slew rise | 0.04392 | 0.04397 | 0.023 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.00105 | ccs | slew fall | 0.04991 | 0.04982 | 0.037 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0006871 | nldm | delay rise | 0.99156 | 0.99662 | 0.101 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0006871 | nldm | delay fall | 0.64248 | 0.64791 | 0.168 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0006871 | nldm | slew rise | 0.04268 | 0.04274 | 0.028 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0006871 | nldm | slew fall | 0.04864 | 0.04859 | 0.023 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0006871 | ccs | delay rise | 0.99156 | 0.99662 | 0.101 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0006871 | ccs | delay fall | 0.64248 | 0.64791 | 0.168 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0006871 | ccs | slew rise | 0.04268 | 0.04274 | 0.028 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0006871 | ccs | slew fall | 0.04864 | 0.04859 | 0.023 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.02521 | nldm | delay rise | 1.04246 | 1.05164 | 0.175 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.02521 | nldm | delay fall | 0.70478 | 0.71586 | 0.310 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.02521 | nldm | slew rise | 0.16232 | 0.16158 | 0.092 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.02521 | nldm | slew fall | 0.10818 | 0.10860 | 0.078 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.02521 | ccs | delay rise | 1.04246 | 1.05164 | 0.175 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.02521 | ccs | delay fall | 0.70478 | 0.71586 | 0.310 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.02521 | ccs | slew rise | 0.16232 | 0.16158 | 0.092 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.02521 | ccs | slew fall | 0.10818 | 0.10860 | 0.078 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0165 | nldm | delay rise | 1.07297 | 1.07899 | 0.112 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0165 | nldm | delay fall | 0.70870 | 0.71613 | 0.208 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0165 | nldm | slew rise | 0.11908 | 0.11836 | 0.121 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0165 | nldm | slew fall | 0.08975 | 0.09021 | 0.102 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0165 | ccs | delay rise | 1.07297 | 1.07899 | 0.112 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0165 | ccs | delay fall | 0.70870 | 0.71613 | 0.208 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0165 | ccs | slew rise | 0.11908 | 0.11836 | 0.121 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.0165 | ccs | slew fall | 0.08975 | 0.09021 | 0.102 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.2099 | nldm | delay rise | 1.73678 | 1.74483 | 0.092 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.2099 | nldm | delay fall | 1.04154 | 1.05197 | 0.198 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.2099 | nldm | slew rise | 1.13809 | 1.13765 | 0.008 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.2099 | nldm | slew fall | 0.48469 | 0.48203 | 0.110 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.2099 | ccs | delay rise | 1.73678 | 1.74483 | 0.092 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.2099 | ccs | delay fall | 1.04154 | 1.05197 | 0.198 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.2099 | ccs | slew rise | 1.13809 | 1.13765 | 0.008 |
| A to SUM | negative_unate when !B&CIN | 1.12 | 0.2099 | ccs | slew fall | 0.48469 | 0.48203 | 0.110 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.1374 | nldm | delay rise | 1.53181 | 1.53696 | 0.067 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.1374 | nldm | delay fall | 0.94780 | 0.95519 | 0.155 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.1374 | nldm | slew rise | 0.75183 | 0.75143 | 0.011 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.1374 | nldm | slew fall | 0.33486 | 0.33248 | 0.143 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.1374 | ccs | delay rise | 1.53181 | 1.53696 | 0.067 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.1374 | ccs | delay fall | 0.94780 | 0.95519 | 0.155 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.1374 | ccs | slew rise | 0.75183 | 0.75143 | 0.011 |
| A to SUM | negative_unate when !B&CIN | 1.323 | 0.1374 | ccs | slew fall | 0.33486 | 0.33248 | 0.143 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.00105 | nldm | delay rise | 0.60286 | 0.60268 | 0.006 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.00105 | nldm | delay fall | 0.43933 | 0.43975 | 0.019 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.00105 | nldm | slew rise | 0.04247 | 0.04250 | 0.012 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.00105 | nldm | slew fall | 0.04938 | 0.04944 | 0.022 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.00105 | ccs | delay rise | 0.60286 | 0.60268 | 0.006 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.00105 | ccs | delay fall | 0.43933 | 0.43975 | 0.019 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.00105 | ccs | slew rise | 0.04247 | 0.04250 | 0.012 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.00105 | ccs | slew fall | 0.04938 | 0.04944 | 0.022 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0006871 | nldm | delay rise | 0.62146 | 0.62117 | 0.009 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0006871 | nldm | delay fall | 0.45349 | 0.45397 | 0.021 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0006871 | nldm | slew rise | 0.04060 | 0.04062 | 0.011 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0006871 | nldm | slew fall | 0.04797 | 0.04801 | 0.015 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0006871 | ccs | delay rise | 0.62146 | 0.62117 | 0.009 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0006871 | ccs | delay fall | 0.45349 | 0.45397 | 0.021 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0006871 | ccs | slew rise | 0.04060 | 0.04062 | 0.011 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0006871 | ccs | slew fall | 0.04797 | 0.04801 | 0.015 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.02521 | nldm | delay rise | 0.71553 | 0.71645 | 0.026 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.02521 | nldm | delay fall | 0.52631 | 0.52927 | 0.112 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.02521 | nldm | slew rise | 0.16185 | 0.16106 | 0.097 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.02521 | nldm | slew fall | 0.10780 | 0.10849 | 0.127 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.02521 | ccs | delay rise | 0.71553 | 0.71645 | 0.026 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.02521 | ccs | delay fall | 0.52631 | 0.52927 | 0.112 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.02521 | ccs | slew rise | 0.16185 | 0.16106 | 0.097 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.02521 | ccs | slew fall | 0.10780 | 0.10849 | 0.127 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0165 | nldm | delay rise | 0.70208 | 0.70281 | 0.021 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0165 | nldm | delay fall | 0.51961 | 0.52218 | 0.098 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0165 | nldm | slew rise | 0.11819 | 0.11762 | 0.097 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0165 | nldm | slew fall | 0.08926 | 0.08985 | 0.130 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0165 | ccs | delay rise | 0.70208 | 0.70281 | 0.021 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0165 | ccs | delay fall | 0.51961 | 0.52218 | 0.098 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0165 | ccs | slew rise | 0.11819 | 0.11762 | 0.097 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.0165 | ccs | slew fall | 0.08926 | 0.08985 | 0.130 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.2099 | nldm | delay rise | 1.40981 | 1.40967 | 0.002 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.2099 | nldm | delay fall | 0.86337 | 0.86595 | 0.059 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.2099 | nldm | slew rise | 1.13802 | 1.13759 | 0.008 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.2099 | nldm | slew fall | 0.48498 | 0.48239 | 0.107 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.2099 | ccs | delay rise | 1.40981 | 1.40967 | 0.002 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.2099 | ccs | delay fall | 0.86337 | 0.86595 | 0.059 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.2099 | ccs | slew rise | 1.13802 | 1.13759 | 0.008 |
| A to SUM | negative_unate when !B&CIN | 0.1573 | 0.2099 | ccs | slew fall | 0.48498 | 0.48239 | 0.107 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.1374 | nldm | delay rise | 1.16087 | 1.16068 | 0.003 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.1374 | nldm | delay fall | 0.75894 | 0.76161 | 0.070 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.1374 | nldm | slew rise | 0.75170 | 0.75127 | 0.011 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.1374 | nldm | slew fall | 0.33513 | 0.33315 | 0.118 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.1374 | ccs | delay rise | 1.16087 | 1.16068 | 0.003 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.1374 | ccs | delay fall | 0.75894 | 0.76161 | 0.070 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.1374 | ccs | slew rise | 0.75170 | 0.75127 | 0.011 |
| A to SUM | negative_unate when !B&CIN | 0.2197 | 0.1374 | ccs | slew fall | 0.33513 | 0.33315 | 0.118 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.00105 | nldm | delay rise | 0.83812 | 0.84407 | 0.141 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.00105 | nldm | delay fall | 0.57928 | 0.58609 | 0.233 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.00105 | nldm | slew rise | 0.04316 | 0.04300 | 0.075 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.00105 | nldm | slew fall | 0.04972 | 0.04964 | 0.032 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.00105 | ccs | delay rise | 0.83812 | 0.84407 | 0.141 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.00105 | ccs | delay fall | 0.57928 | 0.58609 | 0.233 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.00105 | ccs | slew rise | 0.04316 | 0.04300 | 0.075 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.00105 | ccs | slew fall | 0.04972 | 0.04964 | 0.032 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0006871 | nldm | delay rise | 0.94154 | 0.94909 | 0.159 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0006871 | nldm | delay fall | 0.62139 | 0.62963 | 0.262 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0006871 | nldm | slew rise | 0.04225 | 0.04225 | 0.002 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0006871 | nldm | slew fall | 0.04853 | 0.04844 | 0.038 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0006871 | ccs | delay rise | 0.94154 | 0.94909 | 0.159 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0006871 | ccs | delay fall | 0.62139 | 0.62963 | 0.262 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0006871 | ccs | slew rise | 0.04225 | 0.04225 | 0.002 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0006871 | ccs | slew fall | 0.04853 | 0.04844 | 0.038 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.02521 | nldm | delay rise | 0.95102 | 0.95797 | 0.145 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.02521 | nldm | delay fall | 0.66642 | 0.67544 | 0.267 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.02521 | nldm | slew rise | 0.16208 | 0.16119 | 0.109 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.02521 | nldm | slew fall | 0.10813 | 0.10838 | 0.047 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.02521 | ccs | delay rise | 0.95102 | 0.95797 | 0.145 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.02521 | ccs | delay fall | 0.66642 | 0.67544 | 0.267 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.02521 | ccs | slew rise | 0.16208 | 0.16119 | 0.109 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.02521 | ccs | slew fall | 0.10813 | 0.10838 | 0.047 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0165 | nldm | delay rise | 1.02278 | 1.03136 | 0.166 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0165 | nldm | delay fall | 0.68763 | 0.69782 | 0.292 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0165 | nldm | slew rise | 0.11889 | 0.11830 | 0.100 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0165 | nldm | slew fall | 0.08971 | 0.09014 | 0.095 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0165 | ccs | delay rise | 1.02278 | 1.03136 | 0.166 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0165 | ccs | delay fall | 0.68763 | 0.69782 | 0.292 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0165 | ccs | slew rise | 0.11889 | 0.11830 | 0.100 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.0165 | ccs | slew fall | 0.08971 | 0.09014 | 0.095 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.2099 | nldm | delay rise | 1.64534 | 1.65123 | 0.071 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.2099 | nldm | delay fall | 1.00340 | 1.01207 | 0.171 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.2099 | nldm | slew rise | 1.13806 | 1.13763 | 0.008 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.2099 | nldm | slew fall | 0.48489 | 0.48250 | 0.099 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.2099 | ccs | delay rise | 1.64534 | 1.65123 | 0.071 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.2099 | ccs | delay fall | 1.00340 | 1.01207 | 0.171 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.2099 | ccs | slew rise | 1.13806 | 1.13763 | 0.008 |
| A to SUM | negative_unate when !B&CIN | 0.836 | 0.2099 | ccs | slew fall | 0.48489 | 0.48250 | 0.099 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.1374 | nldm | delay rise | 1.48161 | 1.48933 | 0.104 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.1374 | nldm | delay fall | 0.92681 | 0.93678 | 0.213 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.1374 | nldm | slew rise | 0.75181 | 0.75136 | 0.012 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.1374 | nldm | slew fall | 0.33494 | 0.33257 | 0.143 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.1374 | ccs | delay rise | 1.48161 | 1.48933 | 0.104 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.1374 | ccs | delay fall | 0.92681 | 0.93678 | 0.213 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.1374 | ccs | slew rise | 0.75181 | 0.75136 | 0.012 |
| A to SUM | negative_unate when !B&CIN | 1.168 | 0.1374 | ccs | slew fall | 0.33494 | 0.33257 | 0.143 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.00105 | nldm | delay rise | 0.55980 | 0.55987 | 0.003 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.00105 | nldm | delay fall | 0.37772 | 0.37791 | 0.010 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.00105 | nldm | slew rise | 0.03890 | 0.03893 | 0.018 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.00105 | nldm | slew fall | 0.04862 | 0.04866 | 0.017 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.00105 | ccs | delay rise | 0.55980 | 0.55987 | 0.003 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.00105 | ccs | delay fall | 0.37772 | 0.37791 | 0.010 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.00105 | ccs | slew rise | 0.03890 | 0.03893 | 0.018 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.00105 | ccs | slew fall | 0.04862 | 0.04866 | 0.017 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0006871 | nldm | delay rise | 0.55858 | 0.55859 | 0.001 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0006871 | nldm | delay fall | 0.37660 | 0.37676 | 0.008 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0006871 | nldm | slew rise | 0.03698 | 0.03700 | 0.012 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0006871 | nldm | slew fall | 0.04702 | 0.04705 | 0.013 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0006871 | ccs | delay rise | 0.55858 | 0.55859 | 0.001 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0006871 | ccs | delay fall | 0.37660 | 0.37676 | 0.008 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0006871 | ccs | slew rise | 0.03698 | 0.03700 | 0.012 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0006871 | ccs | slew fall | 0.04702 | 0.04705 | 0.013 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.02521 | nldm | delay rise | 0.66890 | 0.66988 | 0.029 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.02521 | nldm | delay fall | 0.47226 | 0.47567 | 0.143 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.02521 | nldm | slew rise | 0.15971 | 0.15898 | 0.092 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.02521 | nldm | slew fall | 0.11733 | 0.11912 | 0.300 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.02521 | ccs | delay rise | 0.66890 | 0.66988 | 0.029 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.02521 | ccs | delay fall | 0.47226 | 0.47567 | 0.143 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.02521 | ccs | slew rise | 0.15971 | 0.15898 | 0.092 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.02521 | ccs | slew fall | 0.11733 | 0.11912 | 0.300 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0165 | nldm | delay rise | 0.63592 | 0.63679 | 0.027 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0165 | nldm | delay fall | 0.44747 | 0.45017 | 0.120 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0165 | nldm | slew rise | 0.11556 | 0.11502 | 0.095 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0165 | nldm | slew fall | 0.09688 | 0.09841 | 0.310 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0165 | ccs | delay rise | 0.63592 | 0.63679 | 0.027 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0165 | ccs | delay fall | 0.44747 | 0.45017 | 0.120 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0165 | ccs | slew rise | 0.11556 | 0.11502 | 0.095 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.0165 | ccs | slew fall | 0.09688 | 0.09841 | 0.310 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.2099 | nldm | delay rise | 1.36227 | 1.36061 | 0.024 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.2099 | nldm | delay fall | 0.82290 | 0.82621 | 0.080 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.2099 | nldm | slew rise | 1.13818 | 1.13790 | 0.005 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.2099 | nldm | slew fall | 0.49235 | 0.48945 | 0.118 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.2099 | ccs | delay rise | 1.36227 | 1.36061 | 0.024 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.2099 | ccs | delay fall | 0.82290 | 0.82621 | 0.080 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.2099 | ccs | slew rise | 1.13818 | 1.13790 | 0.005 |
| A to SUM | negative_unate when B&!CIN | 0.01285 | 0.2099 | ccs | slew fall | 0.49235 | 0.48945 | 0.118 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.1374 | nldm | delay rise | 1.09319 | 1.09280 | 0.007 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.1374 | nldm | delay fall | 0.70148 | 0.70506 | 0.101 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.1374 | nldm | slew rise | 0.75168 | 0.75138 | 0.008 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.1374 | nldm | slew fall | 0.34484 | 0.34279 | 0.120 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.1374 | ccs | delay rise | 1.09319 | 1.09280 | 0.007 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.1374 | ccs | delay fall | 0.70148 | 0.70506 | 0.101 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.1374 | ccs | slew rise | 0.75168 | 0.75138 | 0.008 |
| A to SUM | negative_unate when B&!CIN | 0.01794 | 0.1374 | ccs | slew fall | 0.34484 | 0.34279 | 0.120 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.00105 | nldm | delay rise | 0.66911 | 0.66922 | 0.003 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.00105 | nldm | delay fall | 0.46070 | 0.46220 | 0.065 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.00105 | nldm | slew rise | 0.03895 | 0.03898 | 0.015 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.00105 | nldm | slew fall | 0.04863 | 0.04868 | 0.019 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.00105 | ccs | delay rise | 0.66911 | 0.66922 | 0.003 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.00105 | ccs | delay fall | 0.46070 | 0.46220 | 0.065 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.00105 | ccs | slew rise | 0.03895 | 0.03898 | 0.015 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.00105 | ccs | slew fall | 0.04863 | 0.04868 | 0.019 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0006871 | nldm | delay rise | 0.68739 | 0.68746 | 0.002 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0006871 | nldm | delay fall | 0.47071 | 0.47372 | 0.127 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0006871 | nldm | slew rise | 0.03707 | 0.03707 | 0.002 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0006871 | nldm | slew fall | 0.04705 | 0.04709 | 0.018 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0006871 | ccs | delay rise | 0.68739 | 0.68746 | 0.002 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0006871 | ccs | delay fall | 0.47071 | 0.47372 | 0.127 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0006871 | ccs | slew rise | 0.03707 | 0.03707 | 0.002 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0006871 | ccs | slew fall | 0.04705 | 0.04709 | 0.018 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.02521 | nldm | delay rise | 0.77826 | 0.77926 | 0.026 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.02521 | nldm | delay fall | 0.55521 | 0.55989 | 0.167 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.02521 | nldm | slew rise | 0.15973 | 0.15900 | 0.092 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.02521 | nldm | slew fall | 0.11734 | 0.11909 | 0.294 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.02521 | ccs | delay rise | 0.77826 | 0.77926 | 0.026 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.02521 | ccs | delay fall | 0.55521 | 0.55989 | 0.167 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.02521 | ccs | slew rise | 0.15973 | 0.15900 | 0.092 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.02521 | ccs | slew fall | 0.11734 | 0.11909 | 0.294 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0165 | nldm | delay rise | 0.76475 | 0.76566 | 0.024 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0165 | nldm | delay fall | 0.54158 | 0.54709 | 0.201 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0165 | nldm | slew rise | 0.11560 | 0.11505 | 0.095 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0165 | nldm | slew fall | 0.09693 | 0.09840 | 0.298 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0165 | ccs | delay rise | 0.76475 | 0.76566 | 0.024 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0165 | ccs | delay fall | 0.54158 | 0.54709 | 0.201 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0165 | ccs | slew rise | 0.11560 | 0.11505 | 0.095 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.0165 | ccs | slew fall | 0.09693 | 0.09840 | 0.298 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.2099 | nldm | delay rise | 1.47196 | 1.47215 | 0.003 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.2099 | nldm | delay fall | 0.90618 | 0.91103 | 0.106 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.2099 | nldm | slew rise | 1.13818 | 1.13791 | 0.005 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.2099 | nldm | slew fall | 0.49243 | 0.48952 | 0.119 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.2099 | ccs | delay rise | 1.47196 | 1.47215 | 0.003 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.2099 | ccs | delay fall | 0.90618 | 0.91103 | 0.106 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.2099 | ccs | slew rise | 1.13818 | 1.13791 | 0.005 |
| A to SUM | negative_unate when B&!CIN | 0.32 | 0.2099 | ccs | slew fall | 0.49244 | 0.48952 | 0.119 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.1374 | nldm | delay rise | 1.22236 | 1.22256 | 0.003 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.1374 | nldm | delay fall | 0.79575 | 0.80198 | 0.155 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.1374 | nldm | slew rise | 0.75168 | 0.75140 | 0.007 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.1374 | nldm | slew fall | 0.34491 | 0.34282 | 0.122 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.1374 | ccs | delay rise | 1.22236 | 1.22256 | 0.003 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.1374 | ccs | delay fall | 0.79575 | 0.80198 | 0.155 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.1374 | ccs | slew rise | 0.75168 | 0.75140 | 0.007 |
| A to SUM | negative_unate when B&!CIN | 0.3782 | 0.1374 | ccs | slew fall | 0.34491 | 0.34282 | 0.122 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.00105 | nldm | delay rise | 0.93909 | 0.94742 | 0.176 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.00105 | nldm | delay fall | 0.59720 | 0.60581 | 0.284 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.00105 | nldm | slew rise | 0.04013 | 0.04023 | 0.052 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.00105 | nldm | slew fall | 0.04921 | 0.04918 | 0.013 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.00105 | ccs | delay rise | 0.93909 | 0.94742 | 0.176 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.00105 | ccs | delay fall | 0.59720 | 0.60581 | 0.284 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.00105 | ccs | slew rise | 0.04013 | 0.04023 | 0.052 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.00105 | ccs | slew fall | 0.04921 | 0.04918 | 0.013 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0006871 | nldm | delay rise | 1.00148 | 1.00672 | 0.104 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0006871 | nldm | delay fall | 0.62215 | 0.62748 | 0.170 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0006871 | nldm | slew rise | 0.03884 | 0.03882 | 0.009 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0006871 | nldm | slew fall | 0.04780 | 0.04774 | 0.027 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0006871 | ccs | delay rise | 1.00148 | 1.00672 | 0.104 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0006871 | ccs | delay fall | 0.62214 | 0.62748 | 0.170 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0006871 | ccs | slew rise | 0.03884 | 0.03882 | 0.009 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0006871 | ccs | slew fall | 0.04780 | 0.04774 | 0.027 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.02521 | nldm | delay rise | 1.04858 | 1.05788 | 0.176 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.02521 | nldm | delay fall | 0.69183 | 0.70348 | 0.331 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.02521 | nldm | slew rise | 0.16005 | 0.15935 | 0.087 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.02521 | nldm | slew fall | 0.11771 | 0.11923 | 0.255 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.02521 | ccs | delay rise | 1.04858 | 1.05788 | 0.176 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.02521 | ccs | delay fall | 0.69183 | 0.70348 | 0.331 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.02521 | ccs | slew rise | 0.16005 | 0.15935 | 0.087 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.02521 | ccs | slew fall | 0.11771 | 0.11923 | 0.255 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0165 | nldm | delay rise | 1.07938 | 1.08543 | 0.111 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0165 | nldm | delay fall | 0.69314 | 0.70095 | 0.223 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0165 | nldm | slew rise | 0.11623 | 0.11567 | 0.097 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0165 | nldm | slew fall | 0.09738 | 0.09879 | 0.285 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0165 | ccs | delay rise | 1.07938 | 1.08543 | 0.111 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0165 | ccs | delay fall | 0.69314 | 0.70095 | 0.223 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0165 | ccs | slew rise | 0.11623 | 0.11567 | 0.097 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.0165 | ccs | slew fall | 0.09738 | 0.09879 | 0.285 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.2099 | nldm | delay rise | 1.74224 | 1.75067 | 0.096 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.2099 | nldm | delay fall | 1.04258 | 1.05413 | 0.219 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.2099 | nldm | slew rise | 1.13822 | 1.13795 | 0.005 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.2099 | nldm | slew fall | 0.49217 | 0.48923 | 0.120 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.2099 | ccs | delay rise | 1.74224 | 1.75067 | 0.096 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.2099 | ccs | delay fall | 1.04258 | 1.05413 | 0.219 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.2099 | ccs | slew rise | 1.13822 | 1.13795 | 0.005 |
| A to SUM | negative_unate when B&!CIN | 1.12 | 0.2099 | ccs | slew fall | 0.49217 | 0.48923 | 0.120 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.1374 | nldm | delay rise | 1.53695 | 1.54236 | 0.070 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.1374 | nldm | delay fall | 0.94713 | 0.95554 | 0.176 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.1374 | nldm | slew rise | 0.75177 | 0.75152 | 0.007 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.1374 | nldm | slew fall | 0.34468 | 0.34225 | 0.142 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.1374 | ccs | delay rise | 1.53695 | 1.54236 | 0.070 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.1374 | ccs | delay fall | 0.94713 | 0.95554 | 0.176 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.1374 | ccs | slew rise | 0.75177 | 0.75152 | 0.007 |
| A to SUM | negative_unate when B&!CIN | 1.323 | 0.1374 | ccs | slew fall | 0.34468 | 0.34225 | 0.142 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.00105 | nldm | delay rise | 0.61075 | 0.61083 | 0.002 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.00105 | nldm | delay fall | 0.41872 | 0.41913 | 0.019 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.00105 | nldm | slew rise | 0.03891 | 0.03894 | 0.016 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.00105 | nldm | slew fall | 0.04861 | 0.04865 | 0.017 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.00105 | ccs | delay rise | 0.61075 | 0.61083 | 0.002 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.00105 | ccs | delay fall | 0.41872 | 0.41913 | 0.019 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.00105 | ccs | slew rise | 0.03891 | 0.03894 | 0.016 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.00105 | ccs | slew fall | 0.04861 | 0.04865 | 0.017 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0006871 | nldm | delay rise | 0.63032 | 0.63032 | 0.000 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0006871 | nldm | delay fall | 0.43280 | 0.43326 | 0.021 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0006871 | nldm | slew rise | 0.03701 | 0.03701 | 0.002 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0006871 | nldm | slew fall | 0.04701 | 0.04704 | 0.014 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0006871 | ccs | delay rise | 0.63032 | 0.63032 | 0.000 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0006871 | ccs | delay fall | 0.43280 | 0.43326 | 0.021 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0006871 | ccs | slew rise | 0.03701 | 0.03701 | 0.002 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0006871 | ccs | slew fall | 0.04701 | 0.04704 | 0.014 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.02521 | nldm | delay rise | 0.71990 | 0.72085 | 0.027 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.02521 | nldm | delay fall | 0.51324 | 0.51685 | 0.140 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.02521 | nldm | slew rise | 0.15972 | 0.15898 | 0.093 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.02521 | nldm | slew fall | 0.11731 | 0.11907 | 0.296 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.02521 | ccs | delay rise | 0.71990 | 0.72085 | 0.027 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.02521 | ccs | delay fall | 0.51324 | 0.51685 | 0.140 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.02521 | ccs | slew rise | 0.15972 | 0.15898 | 0.093 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.02521 | ccs | slew fall | 0.11731 | 0.11907 | 0.296 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0165 | nldm | delay rise | 0.70767 | 0.70851 | 0.024 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0165 | nldm | delay fall | 0.50365 | 0.50663 | 0.118 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0165 | nldm | slew rise | 0.11558 | 0.11503 | 0.095 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0165 | nldm | slew fall | 0.09686 | 0.09837 | 0.307 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0165 | ccs | delay rise | 0.70767 | 0.70851 | 0.024 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0165 | ccs | delay fall | 0.50365 | 0.50663 | 0.118 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0165 | ccs | slew rise | 0.11558 | 0.11503 | 0.095 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.0165 | ccs | slew fall | 0.09686 | 0.09837 | 0.307 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.2099 | nldm | delay rise | 1.41356 | 1.41374 | 0.003 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.2099 | nldm | delay fall | 0.86424 | 0.86802 | 0.087 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.2099 | nldm | slew rise | 1.13817 | 1.13790 | 0.005 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.2099 | nldm | slew fall | 0.49238 | 0.48952 | 0.117 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.2099 | ccs | delay rise | 1.41356 | 1.41374 | 0.003 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.2099 | ccs | delay fall | 0.86424 | 0.86802 | 0.087 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.2099 | ccs | slew rise | 1.13817 | 1.13790 | 0.005 |
| A to SUM | negative_unate when B&!CIN | 0.1573 | 0.2099 | ccs | slew fall | 0.49238 | 0.48952 | 0.117 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.1374 | nldm | delay rise | 1.16528 | 1.16540 | 0.002 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.1374 | nldm | delay fall | 0.75779 | 0.76152 | 0.098 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.1374 | nldm | slew rise | 0.75168 | 0.75139 | 0.008 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.1374 | nldm | slew fall | 0.34487 | 0.34280 | 0.120 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.1374 | ccs | delay rise | 1.16528 | 1.16540 | 0.002 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.1374 | ccs | delay fall | 0.75779 | 0.76152 | 0.098 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.1374 | ccs | slew rise | 0.75168 | 0.75139 | 0.008 |
| A to SUM | negative_unate when B&!CIN | 0.2197 | 0.1374 | ccs | slew fall | 0.34487 | 0.34280 | 0.120 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.00105 | nldm | delay rise | 0.84815 | 0.85425 | 0.143 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.00105 | nldm | delay fall | 0.55855 | 0.56527 | 0.238 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.00105 | nldm | slew rise | 0.03950 | 0.03944 | 0.031 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.00105 | nldm | slew fall | 0.04893 | 0.04893 | 0.001 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.00105 | ccs | delay rise | 0.84815 | 0.85425 | 0.143 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.00105 | ccs | delay fall | 0.55855 | 0.56527 | 0.238 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.00105 | ccs | slew rise | 0.03950 | 0.03944 | 0.031 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.00105 | ccs | slew fall | 0.04893 | 0.04893 | 0.001 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0006871 | nldm | delay rise | 0.95157 | 0.95948 | 0.165 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0006871 | nldm | delay fall | 0.60093 | 0.60905 | 0.267 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0006871 | nldm | slew rise | 0.03846 | 0.03802 | 0.219 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0006871 | nldm | slew fall | 0.04765 | 0.04765 | 0.000 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0006871 | ccs | delay rise | 0.95157 | 0.95948 | 0.165 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0006871 | ccs | delay fall | 0.60093 | 0.60905 | 0.267 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0006871 | ccs | slew rise | 0.03846 | 0.03802 | 0.219 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0006871 | ccs | slew fall | 0.04765 | 0.04765 | 0.000 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.02521 | nldm | delay rise | 0.95745 | 0.96436 | 0.143 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.02521 | nldm | delay fall | 0.65318 | 0.66282 | 0.291 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.02521 | nldm | slew rise | 0.15989 | 0.15909 | 0.101 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.02521 | nldm | slew fall | 0.11764 | 0.11900 | 0.228 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.02521 | ccs | delay rise | 0.95745 | 0.96436 | 0.143 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.02521 | ccs | delay fall | 0.65318 | 0.66282 | 0.291 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.02521 | ccs | slew rise | 0.15989 | 0.15909 | 0.101 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.02521 | ccs | slew fall | 0.11764 | 0.11900 | 0.228 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0165 | nldm | delay rise | 1.02935 | 1.03809 | 0.168 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0165 | nldm | delay fall | 0.67191 | 0.68245 | 0.309 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0165 | nldm | slew rise | 0.11609 | 0.11561 | 0.084 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0165 | nldm | slew fall | 0.09732 | 0.09870 | 0.279 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0165 | ccs | delay rise | 1.02935 | 1.03809 | 0.168 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0165 | ccs | delay fall | 0.67191 | 0.68245 | 0.309 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0165 | ccs | slew rise | 0.11609 | 0.11561 | 0.084 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.0165 | ccs | slew fall | 0.09732 | 0.09870 | 0.279 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.2099 | nldm | delay rise | 1.65114 | 1.65727 | 0.074 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.2099 | nldm | delay fall | 1.00413 | 1.01396 | 0.194 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.2099 | nldm | slew rise | 1.13820 | 1.13789 | 0.005 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.2099 | nldm | slew fall | 0.49237 | 0.48966 | 0.111 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.2099 | ccs | delay rise | 1.65114 | 1.65727 | 0.074 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.2099 | ccs | delay fall | 1.00413 | 1.01396 | 0.194 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.2099 | ccs | slew rise | 1.13820 | 1.13789 | 0.005 |
| A to SUM | negative_unate when B&!CIN | 0.836 | 0.2099 | ccs | slew fall | 0.49237 | 0.48966 | 0.111 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.1374 | nldm | delay rise | 1.48693 | 1.49501 | 0.108 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.1374 | nldm | delay fall | 0.92597 | 0.93694 | 0.234 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.1374 | nldm | slew rise | 0.75175 | 0.75147 | 0.007 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.1374 | nldm | slew fall | 0.34476 | 0.34238 | 0.139 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.1374 | ccs | delay rise | 1.48693 | 1.49501 | 0.108 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.1374 | ccs | delay fall | 0.92597 | 0.93694 | 0.234 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.1374 | ccs | slew rise | 0.75175 | 0.75147 | 0.007 |
| A to SUM | negative_unate when B&!CIN | 1.168 | 0.1374 | ccs | slew fall | 0.34476 | 0.34238 | 0.139 |
| B to COUT | positive_unate | 0.01285 | 0.001052 | nldm | delay rise | 0.16050 | 0.16067 | 0.021 |
| B to COUT | positive_unate | 0.01285 | 0.001052 | nldm | delay fall | 0.31926 | 0.31946 | 0.013 |
| B to COUT | positive_unate | 0.01285 | 0.001052 | nldm | slew rise | 0.03610 | 0.03616 | 0.029 |
| B to COUT | positive_unate | 0.01285 | 0.001052 | nldm | slew fall | 0.05412 | 0.05422 | 0.038 |
| B to COUT | positive_unate | 0.01285 | 0.001052 | ccs | delay rise | 0.16050 | 0.16067 | 0.021 |
| B to COUT | positive_unate | 0.01285 | 0.001052 | ccs | delay fall | 0.31926 | 0.31946 | 0.013 |
| B to COUT | positive_unate | 0.01285 | 0.001052 | ccs | slew rise | 0.03610 | 0.03616 | 0.029 |
| B to COUT | positive_unate | 0.01285 | 0.001052 | ccs | slew fall | 0.05412 | 0.05422 | 0.038 |
| B to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | delay rise | 0.15949 | 0.15962 | 0.016 |
| B to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | delay fall | 0.31731 | 0.31745 | 0.008 |
| B to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | slew rise | 0.03392 | 0.03397 | 0.025 |
| B to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | slew fall | 0.05219 | 0.05226 | 0.028 |
| B to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | delay rise | 0.15949 | 0.15962 | 0.016 |
| B to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | delay fall | 0.31731 | 0.31745 | 0.008 |
| B to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | slew rise | 0.03392 | 0.03397 | 0.025 |
| B to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | slew fall | 0.05219 | 0.05226 | 0.028 |
| B to COUT | positive_unate | 0.01285 | 0.02546 | nldm | delay rise | 0.27361 | 0.27495 | 0.097 |
| B to COUT | positive_unate | 0.01285 | 0.02546 | nldm | delay fall | 0.42489 | 0.42850 | 0.169 |
| B to COUT | positive_unate | 0.01285 | 0.02546 | nldm | slew rise | 0.15926 | 0.15926 | 0.000 |
| B to COUT | positive_unate | 0.01285 | 0.02546 | nldm | slew fall | 0.12185 | 0.12319 | 0.217 |
| B to COUT | positive_unate | 0.01285 | 0.02546 | ccs | delay rise | 0.27361 | 0.27495 | 0.097 |
| B to COUT | positive_unate | 0.01285 | 0.02546 | ccs | delay fall | 0.42489 | 0.42850 | 0.169 |
| B to COUT | positive_unate | 0.01285 | 0.02546 | ccs | slew rise | 0.15926 | 0.15926 | 0.000 |
| B to COUT | positive_unate | 0.01285 | 0.02546 | ccs | slew fall | 0.12185 | 0.12319 | 0.217 |
| B to COUT | positive_unate | 0.01794 | 0.01665 | nldm | delay rise | 0.24004 | 0.24123 | 0.099 |
| B to COUT | positive_unate | 0.01794 | 0.01665 | nldm | delay fall | 0.39856 | 0.40148 | 0.146 |
| B to COUT | positive_unate | 0.01794 | 0.01665 | nldm | slew rise | 0.11518 | 0.11518 | 0.000 |
| B to COUT | positive_unate | 0.01794 | 0.01665 | nldm | slew fall | 0.10167 | 0.10276 | 0.213 |
| B to COUT | positive_unate | 0.01794 | 0.01665 | ccs | delay rise | 0.24004 | 0.24123 | 0.099 |
| B to COUT | positive_unate | 0.01794 | 0.01665 | ccs | delay fall | 0.39856 | 0.40148 | 0.146 |
| B to COUT | positive_unate | 0.01794 | 0.01665 | ccs | slew rise | 0.11518 | 0.11518 | 0.000 |
| B to COUT | positive_unate | 0.01794 | 0.01665 | ccs | slew fall | 0.10167 | 0.10276 | 0.213 |
| B to COUT | positive_unate | 0.01285 | 0.213 | nldm | delay rise | 0.97698 | 0.97787 | 0.018 |
| B to COUT | positive_unate | 0.01285 | 0.213 | nldm | delay fall | 0.79001 | 0.79366 | 0.092 |
| B to COUT | positive_unate | 0.01285 | 0.213 | nldm | slew rise | 1.14312 | 1.14312 | 0.000 |
| B to COUT | positive_unate | 0.01285 | 0.213 | nldm | slew fall | 0.50674 | 0.50674 | 0.000 |
| B to COUT | positive_unate | 0.01285 | 0.213 | ccs | delay rise | 0.97698 | 0.97787 | 0.018 |
| B to COUT | positive_unate | 0.01285 | 0.213 | ccs | delay fall | 0.79001 | 0.79366 | 0.092 |
| B to COUT | positive_unate | 0.01285 | 0.213 | ccs | slew rise | 1.14312 | 1.14312 | 0.000 |
| B to COUT | positive_unate | 0.01285 | 0.213 | ccs | slew fall | 0.50674 | 0.50674 | 0.000 |
| B to COUT | positive_unate | 0.01794 | 0.1393 | nldm | delay rise | 0.70476 | 0.70562 | 0.024 |
| B to COUT | positive_unate | 0.01794 | 0.1393 | nldm | delay fall | 0.66440 | 0.66884 | 0.133 |
| B to COUT | positive_unate | 0.01794 | 0.1393 | nldm | slew rise | 0.75479 | 0.75479 | 0.000 |
| B to COUT | positive_unate | 0.01794 | 0.1393 | nldm | slew fall | 0.35617 | 0.35617 | 0.000 |
| B to COUT | positive_unate | 0.01794 | 0.1393 | ccs | delay rise | 0.70476 | 0.70562 | 0.024 |
| B to COUT | positive_unate | 0.01794 | 0.1393 | ccs | delay fall | 0.66440 | 0.66884 | 0.133 |
| B to COUT | positive_unate | 0.01794 | 0.1393 | ccs | slew rise | 0.75479 | 0.75479 | 0.000 |
| B to COUT | positive_unate | 0.01794 | 0.1393 | ccs | slew fall | 0.35617 | 0.35617 | 0.000 |
| B to COUT | positive_unate | 0.1573 | 0.001052 | nldm | delay rise | 0.21126 | 0.21142 | 0.016 |
| B to COUT | positive_unate | 0.1573 | 0.001052 | nldm | delay fall | 0.37083 | 0.37050 | 0.018 |
| B to COUT | positive_unate | 0.1573 | 0.001052 | nldm | slew rise | 0.03623 | 0.03613 | 0.050 |
| B to COUT | positive_unate | 0.1573 | 0.001052 | nldm | slew fall | 0.05411 | 0.05422 | 0.039 |
| B to COUT | positive_unate | 0.1573 | 0.001052 | ccs | delay rise | 0.21126 | 0.21142 | 0.016 |
| B to COUT | positive_unate | 0.1573 | 0.001052 | ccs | delay fall | 0.37083 | 0.37050 | 0.018 |
| B to COUT | positive_unate | 0.1573 | 0.001052 | ccs | slew rise | 0.03623 | 0.03613 | 0.050 |
| B to COUT | positive_unate | 0.1573 | 0.001052 | ccs | slew fall | 0.05411 | 0.05422 | 0.039 |
| B to COUT | positive_unate | 0.2197 | 0.0006876 | nldm | delay rise | 0.23031 | 0.23073 | 0.037 |
| B to COUT | positive_unate | 0.2197 | 0.0006876 | nldm | delay fall | 0.39221 | 0.39173 | 0.025 |
| B to COUT | positive_unate | 0.2197 | 0.0006876 | nldm | slew rise | 0.03433 | 0.03391 | 0.210 |
| B to COUT | positive_unate | 0.2197 | 0.0006876 | nldm | slew fall | 0.05218 | 0.05225 | 0.028 |
| B to COUT | positive_unate | 0.2197 | 0.0006876 | ccs | delay rise | 0.23031 | 0.23073 | 0.037 |
| B to COUT | positive_unate | 0.2197 | 0.0006876 | ccs | delay fall | 0.39221 | 0.39173 | 0.025 |
| B to COUT | positive_unate | 0.2197 | 0.0006876 | ccs | slew rise | 0.03433 | 0.03391 | 0.210 |
| B to COUT | positive_unate | 0.2197 | 0.0006876 | ccs | slew fall | 0.05218 | 0.05225 | 0.028 |
| B to COUT | positive_unate | 0.1573 | 0.02546 | nldm | delay rise | 0.32427 | 0.32557 | 0.080 |
| B to COUT | positive_unate | 0.1573 | 0.02546 | nldm | delay fall | 0.47635 | 0.47941 | 0.128 |
| B to COUT | positive_unate | 0.1573 | 0.02546 | nldm | slew rise | 0.15927 | 0.15876 | 0.064 |
| B to COUT | positive_unate | 0.1573 | 0.02546 | nldm | slew fall | 0.12186 | 0.12320 | 0.218 |
| B to COUT | positive_unate | 0.1573 | 0.02546 | ccs | delay rise | 0.32427 | 0.32557 | 0.080 |
| B to COUT | positive_unate | 0.1573 | 0.02546 | ccs | delay fall | 0.47635 | 0.47941 | 0.128 |
| B to COUT | positive_unate | 0.1573 | 0.02546 | ccs | slew rise | 0.15927 | 0.15876 | 0.064 |
| B to COUT | positive_unate | 0.1573 | 0.02546 | ccs | slew fall | 0.12186 | 0.12320 | 0.218 |
| B to COUT | positive_unate | 0.2197 | 0.01665 | nldm | delay rise | 0.31072 | 0.31207 | 0.087 |
| B to COUT | positive_unate | 0.2197 | 0.01665 | nldm | delay fall | 0.47332 | 0.47561 | 0.096 |
| B to COUT | positive_unate | 0.2197 | 0.01665 | nldm | slew rise | 0.11528 | 0.11485 | 0.074 |
| B to COUT | positive_unate | 0.2197 | 0.01665 | nldm | slew fall | 0.10169 | 0.10278 | 0.213 |
| B to COUT | positive_unate | 0.2197 | 0.01665 | ccs | delay rise | 0.31072 | 0.31207 | 0.087 |
| B to COUT | positive_unate | 0.2197 | 0.01665 | ccs | delay fall | 0.47332 | 0.47561 | 0.096 |
| B to COUT | positive_unate | 0.2197 | 0.01665 | ccs | slew rise | 0.11528 | 0.11485 | 0.074 |
| B to COUT | positive_unate | 0.2197 | 0.01665 | ccs | slew fall | 0.10169 | 0.10278 | 0.213 |
| B to COUT | positive_unate | 0.1573 | 0.213 | nldm | delay rise | 1.02789 | 1.02878 | 0.017 |
| B to COUT | positive_unate | 0.1573 | 0.213 | nldm | delay fall | 0.84148 | 0.84564 | 0.098 |
| B to COUT | positive_unate | 0.1573 | 0.213 | nldm | slew rise | 1.14296 | 1.14307 | 0.002 |
| B to COUT | positive_unate | 0.1573 | 0.213 | nldm | slew fall | 0.50673 | 0.50673 | 0.000 |
| B to COUT | positive_unate | 0.1573 | 0.213 | ccs | delay rise | 1.02789 | 1.02878 | 0.017 |
| B to COUT | positive_unate | 0.1573 | 0.213 | ccs | delay fall | 0.84148 | 0.84564 | 0.098 |
| B to COUT | positive_unate | 0.1573 | 0.213 | ccs | slew rise | 1.14296 | 1.14307 | 0.002 |
| B to COUT | positive_unate | 0.1573 | 0.213 | ccs | slew fall | 0.50673 | 0.50673 | 0.000 |
| B to COUT | positive_unate | 0.2197 | 0.1393 | nldm | delay rise | 0.77559 | 0.77676 | 0.030 |
| B to COUT | positive_unate | 0.2197 | 0.1393 | nldm | delay fall | 0.73926 | 0.74315 | 0.105 |
| B to COUT | positive_unate | 0.2197 | 0.1393 | nldm | slew rise | 0.75470 | 0.75470 | 0.000 |
| B to COUT | positive_unate | 0.2197 | 0.1393 | nldm | slew fall | 0.35615 | 0.35615 | 0.000 |
| B to COUT | positive_unate | 0.2197 | 0.1393 | ccs | delay rise | 0.77559 | 0.77676 | 0.030 |
| B to COUT | positive_unate | 0.2197 | 0.1393 | ccs | delay fall | 0.73926 | 0.74315 | 0.105 |
| B to COUT | positive_unate | 0.2197 | 0.1393 | ccs | slew rise | 0.75470 | 0.75470 | 0.000 |
| B to COUT | positive_unate | 0.2197 | 0.1393 | ccs | slew fall | 0.35615 | 0.35615 | 0.000 |
| B to COUT | positive_unate | 1.12 | 0.001052 | nldm | delay rise | 0.40981 | 0.41239 | 0.125 |
| B to COUT | positive_unate | 1.12 | 0.001052 | nldm | delay fall | 0.74782 | 0.75115 | 0.089 |
| B to COUT | positive_unate | 1.12 | 0.001052 | nldm | slew rise | 0.05614 | 0.05647 | 0.116 |
| B to COUT | positive_unate | 1.12 | 0.001052 | nldm | slew fall | 0.06783 | 0.06813 | 0.088 |
| B to COUT | positive_unate | 1.12 | 0.001052 | ccs | delay rise | 0.40981 | 0.41239 | 0.125 |
| B to COUT | positive_unate | 1.12 | 0.001052 | ccs | delay fall | 0.74782 | 0.75115 | 0.089 |
| B to COUT | positive_unate | 1.12 | 0.001052 | ccs | slew rise | 0.05614 | 0.05647 | 0.116 |
| B to COUT | positive_unate | 1.12 | 0.001052 | ccs | slew fall | 0.06783 | 0.06813 | 0.088 |
| B to COUT | positive_unate | 1.323 | 0.0006876 | nldm | delay rise | 0.42630 | 0.42899 | 0.125 |
| B to COUT | positive_unate | 1.323 | 0.0006876 | nldm | delay fall | 0.80826 | 0.81180 | 0.087 |
| B to COUT | positive_unate | 1.323 | 0.0006876 | nldm | slew rise | 0.05755 | 0.05785 | 0.101 |
| B to COUT | positive_unate | 1.323 | 0.0006876 | nldm | slew fall | 0.07094 | 0.07122 | 0.077 |
| B to COUT | positive_unate | 1.323 | 0.0006876 | ccs | delay rise | 0.42630 | 0.42899 | 0.125 |
| B to COUT | positive_unate | 1.323 | 0.0006876 | ccs | delay fall | 0.80826 | 0.81180 | 0.087 |
| B to COUT | positive_unate | 1.323 | 0.0006876 | ccs | slew rise | 0.05755 | 0.05785 | 0.101 |
| B to COUT | positive_unate | 1.323 | 0.0006876 | ccs | slew fall | 0.07095 | 0.07122 | 0.077 |
| B to COUT | positive_unate | 1.12 | 0.02546 | nldm | delay rise | 0.53783 | 0.54232 | 0.166 |
| B to COUT | positive_unate | 1.12 | 0.02546 | nldm | delay fall | 0.86379 | 0.87125 | 0.171 |
| B to COUT | positive_unate | 1.12 | 0.02546 | nldm | slew rise | 0.16984 | 0.16834 | 0.178 |
| B to COUT | positive_unate | 1.12 | 0.02546 | nldm | slew fall | 0.13313 | 0.13440 | 0.189 |
| B to COUT | positive_unate | 1.12 | 0.02546 | ccs | delay rise | 0.53783 | 0.54232 | 0.166 |
| B to COUT | positive_unate | 1.12 | 0.02546 | ccs | delay fall | 0.86379 | 0.87125 | 0.171 |
| B to COUT | positive_unate | 1.12 | 0.02546 | ccs | slew rise | 0.16984 | 0.16834 | 0.178 |
| B to COUT | positive_unate | 1.12 | 0.02546 | ccs | slew fall | 0.13313 | 0.13440 | 0.189 |
| B to COUT | positive_unate | 1.323 | 0.01665 | nldm | delay rise | 0.52534 | 0.53011 | 0.180 |
| B to COUT | positive_unate | 1.323 | 0.01665 | nldm | delay fall | 0.90293 | 0.91023 | 0.161 |
| B to COUT | positive_unate | 1.323 | 0.01665 | nldm | slew rise | 0.13224 | 0.13116 | 0.164 |
| B to COUT | positive_unate | 1.323 | 0.01665 | nldm | slew fall | 0.12044 | 0.12173 | 0.211 |
| B to COUT | positive_unate | 1.323 | 0.01665 | ccs | delay rise | 0.52534 | 0.53011 | 0.180 |
| B to COUT | positive_unate | 1.323 | 0.01665 | ccs | delay fall | 0.90293 | 0.91023 | 0.161 |
| B to COUT | positive_unate | 1.323 | 0.01665 | ccs | slew rise | 0.13224 | 0.13116 | 0.164 |
| B to COUT | positive_unate | 1.323 | 0.01665 | ccs | slew fall | 0.12044 | 0.12173 | 0.211 |
| B to COUT | positive_unate | 1.12 | 0.213 | nldm | delay rise | 1.24434 | 1.24768 | 0.054 |
| B to COUT | positive_unate | 1.12 | 0.213 | nldm | delay fall | 1.23466 | 1.24258 | 0.127 |
| B to COUT | positive_unate | 1.12 | 0.213 | nldm | slew rise | 1.14435 | 1.14444 | 0.001 |
| B to COUT | positive_unate | 1.12 | 0.213 | nldm | slew fall | 0.50983 | 0.50616 | 0.145 |
| B to COUT | positive_unate | 1.12 | 0.213 | ccs | delay rise | 1.24434 | 1.24768 | 0.054 |
| B to COUT | positive_unate | 1.12 | 0.213 | ccs | delay fall | 1.23466 | 1.24258 | 0.127 |
| B to COUT | positive_unate | 1.12 | 0.213 | ccs | slew rise | 1.14435 | 1.14444 | 0.001 |
| B to COUT | positive_unate | 1.12 | 0.213 | ccs | slew fall | 0.50983 | 0.50616 | 0.145 |
| B to COUT | positive_unate | 1.323 | 0.1393 | nldm | delay rise | 0.99523 | 0.99893 | 0.074 |
| B to COUT | positive_unate | 1.323 | 0.1393 | nldm | delay fall | 1.18089 | 1.18964 | 0.147 |
| B to COUT | positive_unate | 1.323 | 0.1393 | nldm | slew rise | 0.75753 | 0.75747 | 0.002 |
| B to COUT | positive_unate | 1.323 | 0.1393 | nldm | slew fall | 0.36443 | 0.36171 | 0.150 |
| B to COUT | positive_unate | 1.323 | 0.1393 | ccs | delay rise | 0.99523 | 0.99893 | 0.074 |
| B to COUT | positive_unate | 1.323 | 0.1393 | ccs | delay fall | 1.18089 | 1.18964 | 0.147 |
| B to COUT | positive_unate | 1.323 | 0.1393 | ccs | slew rise | 0.75753 | 0.75747 | 0.002 |
| B to COUT | positive_unate | 1.323 | 0.1393 | ccs | slew fall | 0.36443 | 0.36171 | 0.150 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.001052 | nldm | delay rise | 0.15309 | 0.15330 | 0.027 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.001052 | nldm | delay fall | 0.31926 | 0.31946 | 0.013 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.001052 | nldm | slew rise | 0.03774 | 0.03781 | 0.036 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.001052 | nldm | slew fall | 0.05412 | 0.05422 | 0.038 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.001052 | ccs | delay rise | 0.15309 | 0.15330 | 0.027 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.001052 | ccs | delay fall | 0.31926 | 0.31946 | 0.013 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.001052 | ccs | slew rise | 0.03774 | 0.03781 | 0.036 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.001052 | ccs | slew fall | 0.05412 | 0.05422 | 0.038 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.0006876 | nldm | delay rise | 0.15202 | 0.15221 | 0.025 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.0006876 | nldm | delay fall | 0.31731 | 0.31745 | 0.008 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.0006876 | nldm | slew rise | 0.03549 | 0.03555 | 0.025 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.0006876 | nldm | slew fall | 0.05219 | 0.05226 | 0.028 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.0006876 | ccs | delay rise | 0.15202 | 0.15221 | 0.025 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.0006876 | ccs | delay fall | 0.31731 | 0.31745 | 0.008 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.0006876 | ccs | slew rise | 0.03549 | 0.03555 | 0.025 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.0006876 | ccs | slew fall | 0.05219 | 0.05226 | 0.028 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.02546 | nldm | delay rise | 0.26946 | 0.27110 | 0.121 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.02546 | nldm | delay fall | 0.42489 | 0.42850 | 0.169 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.02546 | nldm | slew rise | 0.16104 | 0.16063 | 0.051 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.02546 | nldm | slew fall | 0.12185 | 0.12319 | 0.217 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.02546 | ccs | delay rise | 0.26946 | 0.27110 | 0.121 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.02546 | ccs | delay fall | 0.42489 | 0.42850 | 0.169 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.02546 | ccs | slew rise | 0.16104 | 0.16063 | 0.051 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.02546 | ccs | slew fall | 0.12185 | 0.12319 | 0.217 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.01665 | nldm | delay rise | 0.23543 | 0.23689 | 0.123 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.01665 | nldm | delay fall | 0.39856 | 0.40148 | 0.146 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.01665 | nldm | slew rise | 0.11726 | 0.11699 | 0.048 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.01665 | nldm | slew fall | 0.10167 | 0.10276 | 0.213 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.01665 | ccs | delay rise | 0.23543 | 0.23689 | 0.123 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.01665 | ccs | delay fall | 0.39856 | 0.40148 | 0.146 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.01665 | ccs | slew rise | 0.11726 | 0.11699 | 0.048 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.01665 | ccs | slew fall | 0.10167 | 0.10276 | 0.213 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.213 | nldm | delay rise | 0.97312 | 0.97427 | 0.024 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.213 | nldm | delay fall | 0.79001 | 0.79366 | 0.092 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.213 | nldm | slew rise | 1.14267 | 1.14308 | 0.007 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.213 | nldm | slew fall | 0.50674 | 0.50426 | 0.098 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.213 | ccs | delay rise | 0.97312 | 0.97427 | 0.024 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.213 | ccs | delay fall | 0.79001 | 0.79366 | 0.092 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.213 | ccs | slew rise | 1.14266 | 1.14308 | 0.007 |
| B to COUT | positive_unate when !A&CIN | 0.01285 | 0.213 | ccs | slew fall | 0.50674 | 0.50426 | 0.098 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.1393 | nldm | delay rise | 0.70111 | 0.70200 | 0.025 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.1393 | nldm | delay fall | 0.66440 | 0.66884 | 0.133 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.1393 | nldm | slew rise | 0.75447 | 0.75431 | 0.004 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.1393 | nldm | slew fall | 0.35617 | 0.35449 | 0.095 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.1393 | ccs | delay rise | 0.70111 | 0.70200 | 0.025 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.1393 | ccs | delay fall | 0.66440 | 0.66884 | 0.133 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.1393 | ccs | slew rise | 0.75447 | 0.75431 | 0.004 |
| B to COUT | positive_unate when !A&CIN | 0.01794 | 0.1393 | ccs | slew fall | 0.35617 | 0.35449 | 0.095 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.001052 | nldm | delay rise | 0.19630 | 0.19711 | 0.082 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.001052 | nldm | delay fall | 0.37083 | 0.37050 | 0.018 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.001052 | nldm | slew rise | 0.03804 | 0.03767 | 0.187 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.001052 | nldm | slew fall | 0.05411 | 0.05422 | 0.039 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.001052 | ccs | delay rise | 0.19630 | 0.19711 | 0.082 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.001052 | ccs | delay fall | 0.37083 | 0.37050 | 0.018 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.001052 | ccs | slew rise | 0.03804 | 0.03767 | 0.187 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.001052 | ccs | slew fall | 0.05411 | 0.05422 | 0.039 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.0006876 | nldm | delay rise | 0.20989 | 0.21134 | 0.137 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.0006876 | nldm | delay fall | 0.39221 | 0.39173 | 0.025 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.0006876 | nldm | slew rise | 0.03646 | 0.03582 | 0.316 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.0006876 | nldm | slew fall | 0.05218 | 0.05225 | 0.028 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.0006876 | ccs | delay rise | 0.20989 | 0.21134 | 0.137 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.0006876 | ccs | delay fall | 0.39221 | 0.39173 | 0.025 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.0006876 | ccs | slew rise | 0.03646 | 0.03582 | 0.316 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.0006876 | ccs | slew fall | 0.05218 | 0.05225 | 0.028 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.02546 | nldm | delay rise | 0.31281 | 0.31469 | 0.120 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.02546 | nldm | delay fall | 0.47635 | 0.47941 | 0.128 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.02546 | nldm | slew rise | 0.16115 | 0.16065 | 0.063 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.02546 | nldm | slew fall | 0.12186 | 0.12320 | 0.218 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.02546 | ccs | delay rise | 0.31281 | 0.31469 | 0.120 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.02546 | ccs | delay fall | 0.47635 | 0.47941 | 0.128 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.02546 | ccs | slew rise | 0.16115 | 0.16065 | 0.063 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.02546 | ccs | slew fall | 0.12186 | 0.12320 | 0.218 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.01665 | nldm | delay rise | 0.29392 | 0.29589 | 0.133 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.01665 | nldm | delay fall | 0.47332 | 0.47561 | 0.096 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.01665 | nldm | slew rise | 0.11774 | 0.11710 | 0.111 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.01665 | nldm | slew fall | 0.10169 | 0.10278 | 0.213 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.01665 | ccs | delay rise | 0.29392 | 0.29589 | 0.133 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.01665 | ccs | delay fall | 0.47332 | 0.47561 | 0.096 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.01665 | ccs | slew rise | 0.11774 | 0.11710 | 0.111 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.01665 | ccs | slew fall | 0.10169 | 0.10278 | 0.213 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.213 | nldm | delay rise | 1.01689 | 1.01816 | 0.025 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.213 | nldm | delay fall | 0.84148 | 0.84564 | 0.098 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.213 | nldm | slew rise | 1.14265 | 1.14307 | 0.007 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.213 | nldm | slew fall | 0.50673 | 0.50422 | 0.100 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.213 | ccs | delay rise | 1.01689 | 1.01816 | 0.025 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.213 | ccs | delay fall | 0.84148 | 0.84564 | 0.098 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.213 | ccs | slew rise | 1.14265 | 1.14307 | 0.007 |
| B to COUT | positive_unate when !A&CIN | 0.1573 | 0.213 | ccs | slew fall | 0.50673 | 0.50422 | 0.100 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.1393 | nldm | delay rise | 0.75991 | 0.76155 | 0.043 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.1393 | nldm | delay fall | 0.73926 | 0.74315 | 0.105 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.1393 | nldm | slew rise | 0.75447 | 0.75430 | 0.005 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.1393 | nldm | slew fall | 0.35615 | 0.35449 | 0.094 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.1393 | ccs | delay rise | 0.75991 | 0.76155 | 0.043 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.1393 | ccs | delay fall | 0.73926 | 0.74315 | 0.105 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.1393 | ccs | slew rise | 0.75447 | 0.75430 | 0.005 |
| B to COUT | positive_unate when !A&CIN | 0.2197 | 0.1393 | ccs | slew fall | 0.35615 | 0.35449 | 0.094 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.001052 | nldm | delay rise | 0.35336 | 0.35566 | 0.129 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.001052 | nldm | delay fall | 0.74782 | 0.75115 | 0.089 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.001052 | nldm | slew rise | 0.05224 | 0.05245 | 0.081 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.001052 | nldm | slew fall | 0.06783 | 0.06813 | 0.088 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.001052 | ccs | delay rise | 0.35336 | 0.35566 | 0.129 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.001052 | ccs | delay fall | 0.74782 | 0.75115 | 0.089 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.001052 | ccs | slew rise | 0.05224 | 0.05245 | 0.081 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.001052 | ccs | slew fall | 0.06783 | 0.06813 | 0.088 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.0006876 | nldm | delay rise | 0.36649 | 0.36891 | 0.131 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.0006876 | nldm | delay fall | 0.80826 | 0.81180 | 0.087 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.0006876 | nldm | slew rise | 0.05326 | 0.05326 | 0.002 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.0006876 | nldm | slew fall | 0.07094 | 0.07122 | 0.077 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.0006876 | ccs | delay rise | 0.36649 | 0.36891 | 0.131 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.0006876 | ccs | delay fall | 0.80826 | 0.81180 | 0.087 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.0006876 | ccs | slew rise | 0.05326 | 0.05326 | 0.002 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.0006876 | ccs | slew fall | 0.07095 | 0.07122 | 0.077 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.02546 | nldm | delay rise | 0.48378 | 0.48828 | 0.184 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.02546 | nldm | delay fall | 0.86379 | 0.87125 | 0.171 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.02546 | nldm | slew rise | 0.17257 | 0.17216 | 0.048 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.02546 | nldm | slew fall | 0.13313 | 0.13440 | 0.189 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.02546 | ccs | delay rise | 0.48378 | 0.48828 | 0.184 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.02546 | ccs | delay fall | 0.86379 | 0.87125 | 0.171 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.02546 | ccs | slew rise | 0.17257 | 0.17216 | 0.048 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.02546 | ccs | slew fall | 0.13313 | 0.13440 | 0.189 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.01665 | nldm | delay rise | 0.46567 | 0.47023 | 0.194 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.01665 | nldm | delay fall | 0.90293 | 0.91023 | 0.161 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.01665 | nldm | slew rise | 0.13343 | 0.13311 | 0.048 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.01665 | nldm | slew fall | 0.12044 | 0.12173 | 0.211 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.01665 | ccs | delay rise | 0.46567 | 0.47023 | 0.194 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.01665 | ccs | delay fall | 0.90293 | 0.91023 | 0.161 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.01665 | ccs | slew rise | 0.13343 | 0.13311 | 0.048 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.01665 | ccs | slew fall | 0.12044 | 0.12173 | 0.211 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.213 | nldm | delay rise | 1.19369 | 1.19705 | 0.056 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.213 | nldm | delay fall | 1.23466 | 1.24258 | 0.127 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.213 | nldm | slew rise | 1.14505 | 1.14509 | 0.001 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.213 | nldm | slew fall | 0.50983 | 0.50616 | 0.145 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.213 | ccs | delay rise | 1.19369 | 1.19705 | 0.056 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.213 | ccs | delay fall | 1.23466 | 1.24258 | 0.127 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.213 | ccs | slew rise | 1.14505 | 1.14509 | 0.001 |
| B to COUT | positive_unate when !A&CIN | 1.12 | 0.213 | ccs | slew fall | 0.50983 | 0.50616 | 0.145 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.1393 | nldm | delay rise | 0.94046 | 0.94412 | 0.077 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.1393 | nldm | delay fall | 1.18089 | 1.18964 | 0.147 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.1393 | nldm | slew rise | 0.75902 | 0.75861 | 0.011 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.1393 | nldm | slew fall | 0.36443 | 0.36171 | 0.150 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.1393 | ccs | delay rise | 0.94046 | 0.94412 | 0.077 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.1393 | ccs | delay fall | 1.18089 | 1.18964 | 0.147 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.1393 | ccs | slew rise | 0.75902 | 0.75861 | 0.011 |
| B to COUT | positive_unate when !A&CIN | 1.323 | 0.1393 | ccs | slew fall | 0.36443 | 0.36171 | 0.150 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.001052 | nldm | delay rise | 0.16050 | 0.16067 | 0.021 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.001052 | nldm | delay fall | 0.29333 | 0.29351 | 0.012 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.001052 | nldm | slew rise | 0.03610 | 0.03616 | 0.029 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.001052 | nldm | slew fall | 0.05173 | 0.05182 | 0.035 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.001052 | ccs | delay rise | 0.16050 | 0.16067 | 0.021 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.001052 | ccs | delay fall | 0.29333 | 0.29351 | 0.012 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.001052 | ccs | slew rise | 0.03610 | 0.03616 | 0.029 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.001052 | ccs | slew fall | 0.05173 | 0.05182 | 0.035 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.0006876 | nldm | delay rise | 0.15949 | 0.15962 | 0.016 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.0006876 | nldm | delay fall | 0.29187 | 0.29198 | 0.008 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.0006876 | nldm | slew rise | 0.03392 | 0.03397 | 0.025 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.0006876 | nldm | slew fall | 0.04972 | 0.04978 | 0.025 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.0006876 | ccs | delay rise | 0.15949 | 0.15962 | 0.016 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.0006876 | ccs | delay fall | 0.29187 | 0.29198 | 0.008 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.0006876 | ccs | slew rise | 0.03392 | 0.03397 | 0.025 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.0006876 | ccs | slew fall | 0.04972 | 0.04978 | 0.025 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.02546 | nldm | delay rise | 0.27361 | 0.27495 | 0.097 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.02546 | nldm | delay fall | 0.40208 | 0.40585 | 0.186 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.02546 | nldm | slew rise | 0.15926 | 0.15877 | 0.062 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.02546 | nldm | slew fall | 0.12692 | 0.12884 | 0.298 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.02546 | ccs | delay rise | 0.27361 | 0.27495 | 0.097 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.02546 | ccs | delay fall | 0.40208 | 0.40585 | 0.186 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.02546 | ccs | slew rise | 0.15926 | 0.15877 | 0.062 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.02546 | ccs | slew fall | 0.12692 | 0.12884 | 0.298 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.01665 | nldm | delay rise | 0.24004 | 0.24123 | 0.099 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.01665 | nldm | delay fall | 0.37455 | 0.37756 | 0.160 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.01665 | nldm | slew rise | 0.11518 | 0.11484 | 0.058 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.01665 | nldm | slew fall | 0.10485 | 0.10639 | 0.290 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.01665 | ccs | delay rise | 0.24004 | 0.24123 | 0.099 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.01665 | ccs | delay fall | 0.37455 | 0.37756 | 0.160 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.01665 | ccs | slew rise | 0.11518 | 0.11484 | 0.058 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.01665 | ccs | slew fall | 0.10485 | 0.10639 | 0.290 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.213 | nldm | delay rise | 0.97698 | 0.97787 | 0.018 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.213 | nldm | delay fall | 0.77898 | 0.78414 | 0.132 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.213 | nldm | slew rise | 1.14312 | 1.14337 | 0.004 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.213 | nldm | slew fall | 0.51467 | 0.51260 | 0.081 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.213 | ccs | delay rise | 0.97698 | 0.97787 | 0.018 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.213 | ccs | delay fall | 0.77898 | 0.78414 | 0.132 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.213 | ccs | slew rise | 1.14312 | 1.14337 | 0.004 |
| B to COUT | positive_unate when A&!CIN | 0.01285 | 0.213 | ccs | slew fall | 0.51467 | 0.51260 | 0.081 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.1393 | nldm | delay rise | 0.70476 | 0.70562 | 0.024 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.1393 | nldm | delay fall | 0.65141 | 0.65683 | 0.165 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.1393 | nldm | slew rise | 0.75479 | 0.75493 | 0.004 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.1393 | nldm | slew fall | 0.36524 | 0.36400 | 0.068 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.1393 | ccs | delay rise | 0.70476 | 0.70562 | 0.024 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.1393 | ccs | delay fall | 0.65141 | 0.65683 | 0.165 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.1393 | ccs | slew rise | 0.75479 | 0.75493 | 0.004 |
| B to COUT | positive_unate when A&!CIN | 0.01794 | 0.1393 | ccs | slew fall | 0.36524 | 0.36400 | 0.068 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.001052 | nldm | delay rise | 0.21126 | 0.21142 | 0.016 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.001052 | nldm | delay fall | 0.34869 | 0.34896 | 0.015 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.001052 | nldm | slew rise | 0.03623 | 0.03613 | 0.050 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.001052 | nldm | slew fall | 0.05169 | 0.05179 | 0.038 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.001052 | ccs | delay rise | 0.21126 | 0.21142 | 0.016 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.001052 | ccs | delay fall | 0.34869 | 0.34896 | 0.015 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.001052 | ccs | slew rise | 0.03623 | 0.03613 | 0.050 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.001052 | ccs | slew fall | 0.05169 | 0.05179 | 0.038 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.0006876 | nldm | delay rise | 0.23031 | 0.23073 | 0.037 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.0006876 | nldm | delay fall | 0.36844 | 0.36863 | 0.010 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.0006876 | nldm | slew rise | 0.03433 | 0.03391 | 0.210 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.0006876 | nldm | slew fall | 0.04964 | 0.04972 | 0.033 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.0006876 | ccs | delay rise | 0.23031 | 0.23073 | 0.037 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.0006876 | ccs | delay fall | 0.36844 | 0.36863 | 0.010 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.0006876 | ccs | slew rise | 0.03433 | 0.03391 | 0.210 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.0006876 | ccs | slew fall | 0.04964 | 0.04972 | 0.033 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.02546 | nldm | delay rise | 0.32427 | 0.32557 | 0.080 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.02546 | nldm | delay fall | 0.45726 | 0.46111 | 0.167 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.02546 | nldm | slew rise | 0.15927 | 0.15876 | 0.064 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.02546 | nldm | slew fall | 0.12681 | 0.12872 | 0.298 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.02546 | ccs | delay rise | 0.32427 | 0.32557 | 0.080 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.02546 | ccs | delay fall | 0.45726 | 0.46111 | 0.167 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.02546 | ccs | slew rise | 0.15927 | 0.15876 | 0.064 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.02546 | ccs | slew fall | 0.12681 | 0.12872 | 0.298 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.01665 | nldm | delay rise | 0.31072 | 0.31207 | 0.087 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.01665 | nldm | delay fall | 0.45086 | 0.45393 | 0.135 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.01665 | nldm | slew rise | 0.11528 | 0.11485 | 0.074 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.01665 | nldm | slew fall | 0.10466 | 0.10620 | 0.290 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.01665 | ccs | delay rise | 0.31072 | 0.31207 | 0.087 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.01665 | ccs | delay fall | 0.45086 | 0.45393 | 0.135 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.01665 | ccs | slew rise | 0.11528 | 0.11485 | 0.074 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.01665 | ccs | slew fall | 0.10466 | 0.10620 | 0.290 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.213 | nldm | delay rise | 1.02789 | 1.02878 | 0.017 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.213 | nldm | delay fall | 0.83441 | 0.84042 | 0.143 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.213 | nldm | slew rise | 1.14296 | 1.14331 | 0.006 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.213 | nldm | slew fall | 0.51462 | 0.51262 | 0.078 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.213 | ccs | delay rise | 1.02789 | 1.02878 | 0.017 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.213 | ccs | delay fall | 0.83441 | 0.84042 | 0.143 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.213 | ccs | slew rise | 1.14296 | 1.14331 | 0.006 |
| B to COUT | positive_unate when A&!CIN | 0.1573 | 0.213 | ccs | slew fall | 0.51462 | 0.51262 | 0.078 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.1393 | nldm | delay rise | 0.77559 | 0.77676 | 0.030 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.1393 | nldm | delay fall | 0.72782 | 0.73339 | 0.152 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.1393 | nldm | slew rise | 0.75470 | 0.75488 | 0.005 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.1393 | nldm | slew fall | 0.36518 | 0.36394 | 0.068 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.1393 | ccs | delay rise | 0.77559 | 0.77676 | 0.030 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.1393 | ccs | delay fall | 0.72782 | 0.73339 | 0.152 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.1393 | ccs | slew rise | 0.75470 | 0.75488 | 0.005 |
| B to COUT | positive_unate when A&!CIN | 0.2197 | 0.1393 | ccs | slew fall | 0.36518 | 0.36394 | 0.068 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.001052 | nldm | delay rise | 0.40981 | 0.41239 | 0.125 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.001052 | nldm | delay fall | 0.66884 | 0.67116 | 0.069 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.001052 | nldm | slew rise | 0.05614 | 0.05647 | 0.116 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.001052 | nldm | slew fall | 0.06099 | 0.06109 | 0.034 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.001052 | ccs | delay rise | 0.40981 | 0.41239 | 0.125 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.001052 | ccs | delay fall | 0.66884 | 0.67116 | 0.069 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.001052 | ccs | slew rise | 0.05614 | 0.05647 | 0.116 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.001052 | ccs | slew fall | 0.06099 | 0.06109 | 0.034 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.0006876 | nldm | delay rise | 0.42630 | 0.42899 | 0.125 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.0006876 | nldm | delay fall | 0.71977 | 0.72224 | 0.069 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.0006876 | nldm | slew rise | 0.05755 | 0.05785 | 0.101 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.0006876 | nldm | slew fall | 0.06218 | 0.06225 | 0.024 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.0006876 | ccs | delay rise | 0.42630 | 0.42899 | 0.125 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.0006876 | ccs | delay fall | 0.71977 | 0.72224 | 0.069 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.0006876 | ccs | slew rise | 0.05755 | 0.05785 | 0.101 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.0006876 | ccs | slew fall | 0.06218 | 0.06225 | 0.024 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.02546 | nldm | delay rise | 0.53783 | 0.54232 | 0.166 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.02546 | nldm | delay fall | 0.78319 | 0.78880 | 0.142 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.02546 | nldm | slew rise | 0.16984 | 0.16834 | 0.178 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.02546 | nldm | slew fall | 0.13490 | 0.13644 | 0.225 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.02546 | ccs | delay rise | 0.53783 | 0.54232 | 0.166 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.02546 | ccs | delay fall | 0.78319 | 0.78880 | 0.142 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.02546 | ccs | slew rise | 0.16984 | 0.16834 | 0.178 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.02546 | ccs | slew fall | 0.13490 | 0.13644 | 0.225 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.01665 | nldm | delay rise | 0.52534 | 0.53011 | 0.180 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.01665 | nldm | delay fall | 0.80952 | 0.81493 | 0.133 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.01665 | nldm | slew rise | 0.13224 | 0.13116 | 0.164 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.01665 | nldm | slew fall | 0.11577 | 0.11666 | 0.153 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.01665 | ccs | delay rise | 0.52534 | 0.53011 | 0.180 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.01665 | ccs | delay fall | 0.80952 | 0.81493 | 0.133 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.01665 | ccs | slew rise | 0.13224 | 0.13116 | 0.164 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.01665 | ccs | slew fall | 0.11577 | 0.11666 | 0.153 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.213 | nldm | delay rise | 1.24434 | 1.24768 | 0.054 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.213 | nldm | delay fall | 1.16855 | 1.17730 | 0.149 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.213 | nldm | slew rise | 1.14435 | 1.14444 | 0.001 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.213 | nldm | slew fall | 0.51991 | 0.51713 | 0.107 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.213 | ccs | delay rise | 1.24434 | 1.24768 | 0.054 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.213 | ccs | delay fall | 1.16855 | 1.17730 | 0.149 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.213 | ccs | slew rise | 1.14435 | 1.14444 | 0.001 |
| B to COUT | positive_unate when A&!CIN | 1.12 | 0.213 | ccs | slew fall | 0.51991 | 0.51713 | 0.107 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.1393 | nldm | delay rise | 0.99523 | 0.99893 | 0.074 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.1393 | nldm | delay fall | 1.09826 | 1.10751 | 0.167 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.1393 | nldm | slew rise | 0.75753 | 0.75747 | 0.002 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.1393 | nldm | slew fall | 0.37628 | 0.37553 | 0.040 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.1393 | ccs | delay rise | 0.99523 | 0.99893 | 0.074 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.1393 | ccs | delay fall | 1.09826 | 1.10751 | 0.167 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.1393 | ccs | slew rise | 0.75753 | 0.75747 | 0.002 |
| B to COUT | positive_unate when A&!CIN | 1.323 | 0.1393 | ccs | slew fall | 0.37628 | 0.37553 | 0.040 |
| B to SUM | positive_unate | 0.01285 | 0.00105 | nldm | delay rise | 0.17938 | 0.17954 | 0.018 |
| B to SUM | positive_unate | 0.01285 | 0.00105 | nldm | delay fall | 0.39892 | 0.39889 | 0.001 |
| B to SUM | positive_unate | 0.01285 | 0.00105 | nldm | slew rise | 0.04269 | 0.04275 | 0.029 |
| B to SUM | positive_unate | 0.01285 | 0.00105 | nldm | slew fall | 0.07202 | 0.07208 | 0.017 |
| B to SUM | positive_unate | 0.01285 | 0.00105 | ccs | delay rise | 0.17938 | 0.17954 | 0.018 |
| B to SUM | positive_unate | 0.01285 | 0.00105 | ccs | delay fall | 0.39892 | 0.39889 | 0.001 |
| B to SUM | positive_unate | 0.01285 | 0.00105 | ccs | slew rise | 0.04269 | 0.04275 | 0.029 |
| B to SUM | positive_unate | 0.01285 | 0.00105 | ccs | slew fall | 0.07202 | 0.07208 | 0.017 |
| B to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | delay rise | 0.17784 | 0.17797 | 0.015 |
| B to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | delay fall | 0.39657 | 0.39646 | 0.005 |
| B to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | slew rise | 0.04045 | 0.04049 | 0.022 |
| B to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | slew fall | 0.07036 | 0.07041 | 0.012 |
| B to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | delay rise | 0.17784 | 0.17797 | 0.015 |
| B to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | delay fall | 0.39657 | 0.39646 | 0.005 |
| B to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | slew rise | 0.04045 | 0.04049 | 0.022 |
| B to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | slew fall | 0.07036 | 0.07041 | 0.012 |
| B to SUM | positive_unate | 0.01285 | 0.02521 | nldm | delay rise | 0.29702 | 0.29869 | 0.112 |
| B to SUM | positive_unate | 0.01285 | 0.02521 | nldm | delay fall | 0.50759 | 0.51113 | 0.139 |
| B to SUM | positive_unate | 0.01285 | 0.02521 | nldm | slew rise | 0.16675 | 0.16631 | 0.052 |
| B to SUM | positive_unate | 0.01285 | 0.02521 | nldm | slew fall | 0.13711 | 0.13820 | 0.157 |
| B to SUM | positive_unate | 0.01285 | 0.02521 | ccs | delay rise | 0.29702 | 0.29869 | 0.112 |
| B to SUM | positive_unate | 0.01285 | 0.02521 | ccs | delay fall | 0.50759 | 0.51113 | 0.139 |
| B to SUM | positive_unate | 0.01285 | 0.02521 | ccs | slew rise | 0.16675 | 0.16631 | 0.052 |
| B to SUM | positive_unate | 0.01285 | 0.02521 | ccs | slew fall | 0.13711 | 0.13820 | 0.157 |
| B to SUM | positive_unate | 0.01794 | 0.0165 | nldm | delay rise | 0.26235 | 0.26382 | 0.112 |
| B to SUM | positive_unate | 0.01794 | 0.0165 | nldm | delay fall | 0.47994 | 0.48274 | 0.116 |
| B to SUM | positive_unate | 0.01794 | 0.0165 | nldm | slew rise | 0.12285 | 0.12261 | 0.039 |
| B to SUM | positive_unate | 0.01794 | 0.0165 | nldm | slew fall | 0.11720 | 0.11811 | 0.153 |
| B to SUM | positive_unate | 0.01794 | 0.0165 | ccs | delay rise | 0.26235 | 0.26382 | 0.112 |
| B to SUM | positive_unate | 0.01794 | 0.0165 | ccs | delay fall | 0.47994 | 0.48274 | 0.116 |
| B to SUM | positive_unate | 0.01794 | 0.0165 | ccs | slew rise | 0.12285 | 0.12261 | 0.039 |
| B to SUM | positive_unate | 0.01794 | 0.0165 | ccs | slew fall | 0.11720 | 0.11811 | 0.153 |
| B to SUM | positive_unate | 0.01285 | 0.2099 | nldm | delay rise | 0.99479 | 0.99495 | 0.003 |
| B to SUM | positive_unate | 0.01285 | 0.2099 | nldm | delay fall | 0.87694 | 0.87986 | 0.067 |
| B to SUM | positive_unate | 0.01285 | 0.2099 | nldm | slew rise | 1.14210 | 1.14158 | 0.009 |
| B to SUM | positive_unate | 0.01285 | 0.2099 | nldm | slew fall | 0.51139 | 0.50904 | 0.092 |
| B to SUM | positive_unate | 0.01285 | 0.2099 | ccs | delay rise | 0.99479 | 0.99495 | 0.003 |
| B to SUM | positive_unate | 0.01285 | 0.2099 | ccs | delay fall | 0.87694 | 0.87986 | 0.067 |
| B to SUM | positive_unate | 0.01285 | 0.2099 | ccs | slew rise | 1.14210 | 1.14158 | 0.009 |
| B to SUM | positive_unate | 0.01285 | 0.2099 | ccs | slew fall | 0.51139 | 0.50904 | 0.092 |
| B to SUM | positive_unate | 0.01794 | 0.1374 | nldm | delay rise | 0.72554 | 0.72581 | 0.007 |
| B to SUM | positive_unate | 0.01794 | 0.1374 | nldm | delay fall | 0.75096 | 0.75489 | 0.104 |
| B to SUM | positive_unate | 0.01794 | 0.1374 | nldm | slew rise | 0.75582 | 0.75526 | 0.015 |
| B to SUM | positive_unate | 0.01794 | 0.1374 | nldm | slew fall | 0.36540 | 0.36397 | 0.079 |
| B to SUM | positive_unate | 0.01794 | 0.1374 | ccs | delay rise | 0.72554 | 0.72581 | 0.007 |
| B to SUM | positive_unate | 0.01794 | 0.1374 | ccs | delay fall | 0.75096 | 0.75489 | 0.104 |
| B to SUM | positive_unate | 0.01794 | 0.1374 | ccs | slew rise | 0.75582 | 0.75526 | 0.015 |
| B to SUM | positive_unate | 0.01794 | 0.1374 | ccs | slew fall | 0.36540 | 0.36397 | 0.079 |
| B to SUM | positive_unate | 0.32 | 0.00105 | nldm | delay rise | 0.26730 | 0.26812 | 0.061 |
| B to SUM | positive_unate | 0.32 | 0.00105 | nldm | delay fall | 0.50632 | 0.50647 | 0.006 |
| B to SUM | positive_unate | 0.32 | 0.00105 | nldm | slew rise | 0.04372 | 0.04394 | 0.101 |
| B to SUM | positive_unate | 0.32 | 0.00105 | nldm | slew fall | 0.07216 | 0.07224 | 0.020 |
| B to SUM | positive_unate | 0.32 | 0.00105 | ccs | delay rise | 0.26730 | 0.26812 | 0.061 |
| B to SUM | positive_unate | 0.32 | 0.00105 | ccs | delay fall | 0.50632 | 0.50647 | 0.006 |
| B to SUM | positive_unate | 0.32 | 0.00105 | ccs | slew rise | 0.04372 | 0.04394 | 0.101 |
| B to SUM | positive_unate | 0.32 | 0.00105 | ccs | slew fall | 0.07216 | 0.07224 | 0.020 |
| B to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | delay rise | 0.27849 | 0.27930 | 0.058 |
| B to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | delay fall | 0.52387 | 0.52398 | 0.004 |
| B to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | slew rise | 0.04238 | 0.04250 | 0.058 |
| B to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | slew fall | 0.07046 | 0.07052 | 0.016 |
| B to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | delay rise | 0.27849 | 0.27930 | 0.058 |
| B to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | delay fall | 0.52387 | 0.52398 | 0.004 |
| B to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | slew rise | 0.04238 | 0.04250 | 0.058 |
| B to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | slew fall | 0.07046 | 0.07052 | 0.016 |
| B to SUM | positive_unate | 0.32 | 0.02521 | nldm | delay rise | 0.38509 | 0.38730 | 0.114 |
| B to SUM | positive_unate | 0.32 | 0.02521 | nldm | delay fall | 0.61485 | 0.61854 | 0.119 |
| B to SUM | positive_unate | 0.32 | 0.02521 | nldm | slew rise | 0.16713 | 0.16647 | 0.079 |
| B to SUM | positive_unate | 0.32 | 0.02521 | nldm | slew fall | 0.13735 | 0.13844 | 0.158 |
| B to SUM | positive_unate | 0.32 | 0.02521 | ccs | delay rise | 0.38509 | 0.38730 | 0.114 |
| B to SUM | positive_unate | 0.32 | 0.02521 | ccs | delay fall | 0.61485 | 0.61854 | 0.119 |
| B to SUM | positive_unate | 0.32 | 0.02521 | ccs | slew rise | 0.16713 | 0.16647 | 0.079 |
| B to SUM | positive_unate | 0.32 | 0.02521 | ccs | slew fall | 0.13735 | 0.13844 | 0.158 |
| B to SUM | positive_unate | 0.3782 | 0.0165 | nldm | delay rise | 0.36394 | 0.36619 | 0.123 |
| B to SUM | positive_unate | 0.3782 | 0.0165 | nldm | delay fall | 0.60705 | 0.61004 | 0.098 |
| B to SUM | positive_unate | 0.3782 | 0.0165 | nldm | slew rise | 0.12406 | 0.12362 | 0.072 |
| B to SUM | positive_unate | 0.3782 | 0.0165 | nldm | slew fall | 0.11740 | 0.11831 | 0.155 |
| B to SUM | positive_unate | 0.3782 | 0.0165 | ccs | delay rise | 0.36394 | 0.36619 | 0.123 |
| B to SUM | positive_unate | 0.3782 | 0.0165 | ccs | delay fall | 0.60705 | 0.61004 | 0.098 |
| B to SUM | positive_unate | 0.3782 | 0.0165 | ccs | slew rise | 0.12406 | 0.12362 | 0.072 |
| B to SUM | positive_unate | 0.3782 | 0.0165 | ccs | slew fall | 0.11740 | 0.11831 | 0.155 |
| B to SUM | positive_unate | 0.32 | 0.2099 | nldm | delay rise | 1.08316 | 1.08406 | 0.017 |
| B to SUM | positive_unate | 0.32 | 0.2099 | nldm | delay fall | 0.98454 | 0.98978 | 0.106 |
| B to SUM | positive_unate | 0.32 | 0.2099 | nldm | slew rise | 1.14214 | 1.14165 | 0.009 |
| B to SUM | positive_unate | 0.32 | 0.2099 | nldm | slew fall | 0.51168 | 0.50930 | 0.093 |
| B to SUM | positive_unate | 0.32 | 0.2099 | ccs | delay rise | 1.08316 | 1.08406 | 0.017 |
| B to SUM | positive_unate | 0.32 | 0.2099 | ccs | delay fall | 0.98454 | 0.98978 | 0.106 |
| B to SUM | positive_unate | 0.32 | 0.2099 | ccs | slew rise | 1.14214 | 1.14165 | 0.009 |
| B to SUM | positive_unate | 0.32 | 0.2099 | ccs | slew fall | 0.51168 | 0.50930 | 0.093 |
| B to SUM | positive_unate | 0.3782 | 0.1374 | nldm | delay rise | 0.82729 | 0.82829 | 0.024 |
| B to SUM | positive_unate | 0.3782 | 0.1374 | nldm | delay fall | 0.87844 | 0.88325 | 0.109 |
| B to SUM | positive_unate | 0.3782 | 0.1374 | nldm | slew rise | 0.75592 | 0.75534 | 0.015 |
| B to SUM | positive_unate | 0.3782 | 0.1374 | nldm | slew fall | 0.36569 | 0.36423 | 0.080 |
| B to SUM | positive_unate | 0.3782 | 0.1374 | ccs | delay rise | 0.82729 | 0.82829 | 0.024 |
| B to SUM | positive_unate | 0.3782 | 0.1374 | ccs | delay fall | 0.87844 | 0.88325 | 0.109 |
| B to SUM | positive_unate | 0.3782 | 0.1374 | ccs | slew rise | 0.75592 | 0.75534 | 0.015 |
| B to SUM | positive_unate | 0.3782 | 0.1374 | ccs | slew fall | 0.36569 | 0.36423 | 0.080 |
| B to SUM | positive_unate | 1.12 | 0.00105 | nldm | delay rise | 0.40265 | 0.40509 | 0.121 |
| B to SUM | positive_unate | 1.12 | 0.00105 | nldm | delay fall | 0.77661 | 0.77868 | 0.053 |
| B to SUM | positive_unate | 1.12 | 0.00105 | nldm | slew rise | 0.05707 | 0.05725 | 0.064 |
| B to SUM | positive_unate | 1.12 | 0.00105 | nldm | slew fall | 0.08086 | 0.08086 | 0.000 |
| B to SUM | positive_unate | 1.12 | 0.00105 | ccs | delay rise | 0.40265 | 0.40509 | 0.121 |
| B to SUM | positive_unate | 1.12 | 0.00105 | ccs | delay fall | 0.77661 | 0.77868 | 0.053 |
| B to SUM | positive_unate | 1.12 | 0.00105 | ccs | slew rise | 0.05707 | 0.05725 | 0.064 |
| B to SUM | positive_unate | 1.12 | 0.00105 | ccs | slew fall | 0.08086 | 0.08086 | 0.000 |
| B to SUM | positive_unate | 1.323 | 0.0006871 | nldm | delay rise | 0.41963 | 0.42222 | 0.123 |
| B to SUM | positive_unate | 1.323 | 0.0006871 | nldm | delay fall | 0.83204 | 0.83431 | 0.054 |
| B to SUM | positive_unate | 1.323 | 0.0006871 | nldm | slew rise | 0.05835 | 0.05854 | 0.068 |
| B to SUM | positive_unate | 1.323 | 0.0006871 | nldm | slew fall | 0.08259 | 0.08256 | 0.009 |
| B to SUM | positive_unate | 1.323 | 0.0006871 | ccs | delay rise | 0.41962 | 0.42222 | 0.123 |
| B to SUM | positive_unate | 1.323 | 0.0006871 | ccs | delay fall | 0.83204 | 0.83431 | 0.054 |
| B to SUM | positive_unate | 1.323 | 0.0006871 | ccs | slew rise | 0.05835 | 0.05854 | 0.068 |
| B to SUM | positive_unate | 1.323 | 0.0006871 | ccs | slew fall | 0.08259 | 0.08256 | 0.009 |
| B to SUM | positive_unate | 1.12 | 0.02521 | nldm | delay rise | 0.52959 | 0.53395 | 0.163 |
| B to SUM | positive_unate | 1.12 | 0.02521 | nldm | delay fall | 0.89044 | 0.89643 | 0.134 |
| B to SUM | positive_unate | 1.12 | 0.02521 | nldm | slew rise | 0.17486 | 0.17393 | 0.107 |
| B to SUM | positive_unate | 1.12 | 0.02521 | nldm | slew fall | 0.14475 | 0.14615 | 0.192 |
| B to SUM | positive_unate | 1.12 | 0.02521 | ccs | delay rise | 0.52959 | 0.53395 | 0.163 |
| B to SUM | positive_unate | 1.12 | 0.02521 | ccs | delay fall | 0.89044 | 0.89643 | 0.134 |
| B to SUM | positive_unate | 1.12 | 0.02521 | ccs | slew rise | 0.17486 | 0.17393 | 0.107 |
| B to SUM | positive_unate | 1.12 | 0.02521 | ccs | slew fall | 0.14475 | 0.14615 | 0.192 |
| B to SUM | positive_unate | 1.323 | 0.0165 | nldm | delay rise | 0.51562 | 0.52009 | 0.172 |
| B to SUM | positive_unate | 1.323 | 0.0165 | nldm | delay fall | 0.92175 | 0.92722 | 0.118 |
| B to SUM | positive_unate | 1.323 | 0.0165 | nldm | slew rise | 0.13533 | 0.13457 | 0.113 |
| B to SUM | positive_unate | 1.323 | 0.0165 | nldm | slew fall | 0.12916 | 0.13013 | 0.150 |
| B to SUM | positive_unate | 1.323 | 0.0165 | ccs | delay rise | 0.51562 | 0.52009 | 0.172 |
| B to SUM | positive_unate | 1.323 | 0.0165 | ccs | delay fall | 0.92175 | 0.92722 | 0.118 |
| B to SUM | positive_unate | 1.323 | 0.0165 | ccs | slew rise | 0.13533 | 0.13457 | 0.113 |
| B to SUM | positive_unate | 1.323 | 0.0165 | ccs | slew fall | 0.12916 | 0.13013 | 0.150 |
| B to SUM | positive_unate | 1.12 | 0.2099 | nldm | delay rise | 1.23037 | 1.23317 | 0.045 |
| B to SUM | positive_unate | 1.12 | 0.2099 | nldm | delay fall | 1.26435 | 1.27177 | 0.117 |
| B to SUM | positive_unate | 1.12 | 0.2099 | nldm | slew rise | 1.14381 | 1.14321 | 0.011 |
| B to SUM | positive_unate | 1.12 | 0.2099 | nldm | slew fall | 0.51462 | 0.51143 | 0.125 |
| B to SUM | positive_unate | 1.12 | 0.2099 | ccs | delay rise | 1.23037 | 1.23317 | 0.045 |
| B to SUM | positive_unate | 1.12 | 0.2099 | ccs | delay fall | 1.26435 | 1.27177 | 0.117 |
| B to SUM | positive_unate | 1.12 | 0.2099 | ccs | slew rise | 1.14381 | 1.14321 | 0.011 |
| B to SUM | positive_unate | 1.12 | 0.2099 | ccs | slew fall | 0.51462 | 0.51143 | 0.125 |
| B to SUM | positive_unate | 1.323 | 0.1374 | nldm | delay rise | 0.98295 | 0.98582 | 0.058 |
| B to SUM | positive_unate | 1.323 | 0.1374 | nldm | delay fall | 1.20135 | 1.20922 | 0.130 |
| B to SUM | positive_unate | 1.323 | 0.1374 | nldm | slew rise | 0.75872 | 0.75804 | 0.018 |
| B to SUM | positive_unate | 1.323 | 0.1374 | nldm | slew fall | 0.37290 | 0.37096 | 0.105 |
| B to SUM | positive_unate | 1.323 | 0.1374 | ccs | delay rise | 0.98295 | 0.98582 | 0.058 |
| B to SUM | positive_unate | 1.323 | 0.1374 | ccs | delay fall | 1.20135 | 1.20922 | 0.130 |
| B to SUM | positive_unate | 1.323 | 0.1374 | ccs | slew rise | 0.75872 | 0.75804 | 0.018 |
| B to SUM | positive_unate | 1.323 | 0.1374 | ccs | slew fall | 0.37290 | 0.37096 | 0.105 |
| B to SUM | positive_unate | 0.1573 | 0.00105 | nldm | delay rise | 0.22168 | 0.22197 | 0.026 |
| B to SUM | positive_unate | 0.1573 | 0.00105 | nldm | delay fall | 0.44796 | 0.44800 | 0.002 |
| B to SUM | positive_unate | 0.1573 | 0.00105 | nldm | slew rise | 0.04277 | 0.04267 | 0.047 |
| B to SUM | positive_unate | 0.1573 | 0.00105 | nldm | slew fall | 0.07215 | 0.07223 | 0.020 |
| B to SUM | positive_unate | 0.1573 | 0.00105 | ccs | delay rise | 0.22168 | 0.22197 | 0.026 |
| B to SUM | positive_unate | 0.1573 | 0.00105 | ccs | delay fall | 0.44796 | 0.44800 | 0.002 |
| B to SUM | positive_unate | 0.1573 | 0.00105 | ccs | slew rise | 0.04277 | 0.04267 | 0.047 |
| B to SUM | positive_unate | 0.1573 | 0.00105 | ccs | slew fall | 0.07215 | 0.07223 | 0.020 |
| B to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | delay rise | 0.23673 | 0.23721 | 0.041 |
| B to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | delay fall | 0.46682 | 0.46680 | 0.001 |
| B to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | slew rise | 0.04074 | 0.04027 | 0.235 |
| B to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | slew fall | 0.07050 | 0.07055 | 0.016 |
| B to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | delay rise | 0.23673 | 0.23721 | 0.041 |
| B to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | delay fall | 0.46682 | 0.46680 | 0.001 |
| B to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | slew rise | 0.04074 | 0.04027 | 0.235 |
| B to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | slew fall | 0.07050 | 0.07055 | 0.016 |
| B to SUM | positive_unate | 0.1573 | 0.02521 | nldm | delay rise | 0.33923 | 0.34101 | 0.104 |
| B to SUM | positive_unate | 0.1573 | 0.02521 | nldm | delay fall | 0.55651 | 0.56008 | 0.127 |
| B to SUM | positive_unate | 0.1573 | 0.02521 | nldm | slew rise | 0.16677 | 0.16633 | 0.053 |
| B to SUM | positive_unate | 0.1573 | 0.02521 | nldm | slew fall | 0.13727 | 0.13836 | 0.157 |
| B to SUM | positive_unate | 0.1573 | 0.02521 | ccs | delay rise | 0.33923 | 0.34101 | 0.104 |
| B to SUM | positive_unate | 0.1573 | 0.02521 | ccs | delay fall | 0.55651 | 0.56008 | 0.127 |
| B to SUM | positive_unate | 0.1573 | 0.02521 | ccs | slew rise | 0.16677 | 0.16633 | 0.053 |
| B to SUM | positive_unate | 0.1573 | 0.02521 | ccs | slew fall | 0.13727 | 0.13836 | 0.157 |
| B to SUM | positive_unate | 0.2197 | 0.0165 | nldm | delay rise | 0.32109 | 0.32279 | 0.105 |
| B to SUM | positive_unate | 0.2197 | 0.0165 | nldm | delay fall | 0.55002 | 0.55288 | 0.103 |
| B to SUM | positive_unate | 0.2197 | 0.0165 | nldm | slew rise | 0.12288 | 0.12258 | 0.050 |
| B to SUM | positive_unate | 0.2197 | 0.0165 | nldm | slew fall | 0.11737 | 0.11829 | 0.155 |
| B to SUM | positive_unate | 0.2197 | 0.0165 | ccs | delay rise | 0.32109 | 0.32279 | 0.105 |
| B to SUM | positive_unate | 0.2197 | 0.0165 | ccs | delay fall | 0.55002 | 0.55288 | 0.103 |
| B to SUM | positive_unate | 0.2197 | 0.0165 | ccs | slew rise | 0.12288 | 0.12258 | 0.050 |
| B to SUM | positive_unate | 0.2197 | 0.0165 | ccs | slew fall | 0.11737 | 0.11829 | 0.155 |
| B to SUM | positive_unate | 0.1573 | 0.2099 | nldm | delay rise | 1.03726 | 1.03778 | 0.010 |
| B to SUM | positive_unate | 0.1573 | 0.2099 | nldm | delay fall | 0.92612 | 0.93124 | 0.110 |
| B to SUM | positive_unate | 0.1573 | 0.2099 | nldm | slew rise | 1.14214 | 1.14164 | 0.009 |
| B to SUM | positive_unate | 0.1573 | 0.2099 | nldm | slew fall | 0.51160 | 0.50923 | 0.093 |
| B to SUM | positive_unate | 0.1573 | 0.2099 | ccs | delay rise | 1.03726 | 1.03778 | 0.010 |
| B to SUM | positive_unate | 0.1573 | 0.2099 | ccs | delay fall | 0.92612 | 0.93124 | 0.110 |
| B to SUM | positive_unate | 0.1573 | 0.2099 | ccs | slew rise | 1.14214 | 1.14164 | 0.009 |
| B to SUM | positive_unate | 0.1573 | 0.2099 | ccs | slew fall | 0.51160 | 0.50923 | 0.093 |
| B to SUM | positive_unate | 0.2197 | 0.1374 | nldm | delay rise | 0.78427 | 0.78490 | 0.016 |
| B to SUM | positive_unate | 0.2197 | 0.1374 | nldm | delay fall | 0.82139 | 0.82606 | 0.113 |
| B to SUM | positive_unate | 0.2197 | 0.1374 | nldm | slew rise | 0.75585 | 0.75531 | 0.014 |
| B to SUM | positive_unate | 0.2197 | 0.1374 | nldm | slew fall | 0.36563 | 0.36418 | 0.079 |
| B to SUM | positive_unate | 0.2197 | 0.1374 | ccs | delay rise | 0.78427 | 0.78490 | 0.016 |
| B to SUM | positive_unate | 0.2197 | 0.1374 | ccs | delay fall | 0.82139 | 0.82606 | 0.113 |
| B to SUM | positive_unate | 0.2197 | 0.1374 | ccs | slew rise | 0.75585 | 0.75531 | 0.014 |
| B to SUM | positive_unate | 0.2197 | 0.1374 | ccs | slew fall | 0.36563 | 0.36418 | 0.079 |
| B to SUM | positive_unate | 0.836 | 0.00105 | nldm | delay rise | 0.36633 | 0.36856 | 0.121 |
| B to SUM | positive_unate | 0.836 | 0.00105 | nldm | delay fall | 0.68766 | 0.69012 | 0.071 |
| B to SUM | positive_unate | 0.836 | 0.00105 | nldm | slew rise | 0.05208 | 0.05209 | 0.004 |
| B to SUM | positive_unate | 0.836 | 0.00105 | nldm | slew fall | 0.07560 | 0.07605 | 0.116 |
| B to SUM | positive_unate | 0.836 | 0.00105 | ccs | delay rise | 0.36633 | 0.36856 | 0.121 |
| B to SUM | positive_unate | 0.836 | 0.00105 | ccs | delay fall | 0.68766 | 0.69012 | 0.071 |
| B to SUM | positive_unate | 0.836 | 0.00105 | ccs | slew rise | 0.05208 | 0.05209 | 0.004 |
| B to SUM | positive_unate | 0.836 | 0.00105 | ccs | slew fall | 0.07560 | 0.07605 | 0.116 |
| B to SUM | positive_unate | 1.168 | 0.0006871 | nldm | delay rise | 0.40376 | 0.40652 | 0.136 |
| B to SUM | positive_unate | 1.168 | 0.0006871 | nldm | delay fall | 0.78678 | 0.78914 | 0.060 |
| B to SUM | positive_unate | 1.168 | 0.0006871 | nldm | slew rise | 0.05565 | 0.05576 | 0.040 |
| B to SUM | positive_unate | 1.168 | 0.0006871 | nldm | slew fall | 0.07999 | 0.07993 | 0.015 |
| B to SUM | positive_unate | 1.168 | 0.0006871 | ccs | delay rise | 0.40376 | 0.40652 | 0.136 |
| B to SUM | positive_unate | 1.168 | 0.0006871 | ccs | delay fall | 0.78678 | 0.78914 | 0.060 |
| B to SUM | positive_unate | 1.168 | 0.0006871 | ccs | slew rise | 0.05565 | 0.05576 | 0.040 |
| B to SUM | positive_unate | 1.168 | 0.0006871 | ccs | slew fall | 0.07999 | 0.07993 | 0.015 |
| B to SUM | positive_unate | 0.836 | 0.02521 | nldm | delay rise | 0.48987 | 0.49381 | 0.160 |
| B to SUM | positive_unate | 0.836 | 0.02521 | nldm | delay fall | 0.79806 | 0.80325 | 0.129 |
| B to SUM | positive_unate | 0.836 | 0.02521 | nldm | slew rise | 0.17215 | 0.17137 | 0.090 |
| B to SUM | positive_unate | 0.836 | 0.02521 | nldm | slew fall | 0.14005 | 0.13988 | 0.024 |
| B to SUM | positive_unate | 0.836 | 0.02521 | ccs | delay rise | 0.48987 | 0.49381 | 0.160 |
| B to SUM | positive_unate | 0.836 | 0.02521 | ccs | delay fall | 0.79806 | 0.80325 | 0.129 |
| B to SUM | positive_unate | 0.836 | 0.02521 | ccs | slew rise | 0.17215 | 0.17137 | 0.090 |
| B to SUM | positive_unate | 0.836 | 0.02521 | ccs | slew fall | 0.14005 | 0.13988 | 0.024 |
| B to SUM | positive_unate | 1.168 | 0.0165 | nldm | delay rise | 0.49781 | 0.50232 | 0.180 |
| B to SUM | positive_unate | 1.168 | 0.0165 | nldm | delay fall | 0.87492 | 0.88044 | 0.125 |
| B to SUM | positive_unate | 1.168 | 0.0165 | nldm | slew rise | 0.13333 | 0.13269 | 0.096 |
| B to SUM | positive_unate | 1.168 | 0.0165 | nldm | slew fall | 0.12627 | 0.12733 | 0.167 |
| B to SUM | positive_unate | 1.168 | 0.0165 | ccs | delay rise | 0.49781 | 0.50232 | 0.180 |
| B to SUM | positive_unate | 1.168 | 0.0165 | ccs | delay fall | 0.87492 | 0.88044 | 0.125 |
| B to SUM | positive_unate | 1.168 | 0.0165 | ccs | slew rise | 0.13333 | 0.13269 | 0.096 |
| B to SUM | positive_unate | 1.168 | 0.0165 | ccs | slew fall | 0.12627 | 0.12733 | 0.167 |
| B to SUM | positive_unate | 0.836 | 0.2099 | nldm | delay rise | 1.18981 | 1.19229 | 0.042 |
| B to SUM | positive_unate | 0.836 | 0.2099 | nldm | delay fall | 1.16890 | 1.17502 | 0.104 |
| B to SUM | positive_unate | 0.836 | 0.2099 | nldm | slew rise | 1.14309 | 1.14223 | 0.015 |
| B to SUM | positive_unate | 0.836 | 0.2099 | nldm | slew fall | 0.51242 | 0.50981 | 0.102 |
| B to SUM | positive_unate | 0.836 | 0.2099 | ccs | delay rise | 1.18981 | 1.19229 | 0.042 |
| B to SUM | positive_unate | 0.836 | 0.2099 | ccs | delay fall | 1.16890 | 1.17502 | 0.104 |
| B to SUM | positive_unate | 0.836 | 0.2099 | ccs | slew rise | 1.14309 | 1.14223 | 0.015 |
| B to SUM | positive_unate | 0.836 | 0.2099 | ccs | slew fall | 0.51242 | 0.50981 | 0.102 |
| B to SUM | positive_unate | 1.168 | 0.1374 | nldm | delay rise | 0.96468 | 0.96786 | 0.066 |
| B to SUM | positive_unate | 1.168 | 0.1374 | nldm | delay fall | 1.15185 | 1.15945 | 0.131 |
| B to SUM | positive_unate | 1.168 | 0.1374 | nldm | slew rise | 0.75835 | 0.75767 | 0.018 |
| B to SUM | positive_unate | 1.168 | 0.1374 | nldm | slew fall | 0.37037 | 0.36817 | 0.120 |
| B to SUM | positive_unate | 1.168 | 0.1374 | ccs | delay rise | 0.96468 | 0.96786 | 0.066 |
| B to SUM | positive_unate | 1.168 | 0.1374 | ccs | delay fall | 1.15185 | 1.15945 | 0.131 |
| B to SUM | positive_unate | 1.168 | 0.1374 | ccs | slew rise | 0.75836 | 0.75767 | 0.018 |
| B to SUM | positive_unate | 1.168 | 0.1374 | ccs | slew fall | 0.37037 | 0.36817 | 0.120 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.00105 | nldm | delay rise | 0.13431 | 0.13445 | 0.022 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.00105 | nldm | delay fall | 0.39892 | 0.39889 | 0.001 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.00105 | nldm | slew rise | 0.03420 | 0.03424 | 0.020 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.00105 | nldm | slew fall | 0.07202 | 0.07208 | 0.017 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.00105 | ccs | delay rise | 0.13431 | 0.13445 | 0.022 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.00105 | ccs | delay fall | 0.39892 | 0.39889 | 0.001 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.00105 | ccs | slew rise | 0.03420 | 0.03424 | 0.020 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.00105 | ccs | slew fall | 0.07202 | 0.07208 | 0.017 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0006871 | nldm | delay rise | 0.13383 | 0.13396 | 0.019 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0006871 | nldm | delay fall | 0.39657 | 0.39646 | 0.005 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0006871 | nldm | slew rise | 0.03217 | 0.03220 | 0.016 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0006871 | nldm | slew fall | 0.07036 | 0.07041 | 0.012 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0006871 | ccs | delay rise | 0.13383 | 0.13396 | 0.019 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0006871 | ccs | delay fall | 0.39657 | 0.39646 | 0.005 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0006871 | ccs | slew rise | 0.03217 | 0.03220 | 0.016 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0006871 | ccs | slew fall | 0.07036 | 0.07041 | 0.012 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.02521 | nldm | delay rise | 0.24189 | 0.24291 | 0.084 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.02521 | nldm | delay fall | 0.50759 | 0.51113 | 0.139 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.02521 | nldm | slew rise | 0.15777 | 0.15721 | 0.071 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.02521 | nldm | slew fall | 0.13711 | 0.13820 | 0.157 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.02521 | ccs | delay rise | 0.24189 | 0.24291 | 0.084 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.02521 | ccs | delay fall | 0.50759 | 0.51113 | 0.139 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.02521 | ccs | slew rise | 0.15777 | 0.15721 | 0.071 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.02521 | ccs | slew fall | 0.13711 | 0.13820 | 0.157 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0165 | nldm | delay rise | 0.20952 | 0.21045 | 0.089 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0165 | nldm | delay fall | 0.47994 | 0.48274 | 0.116 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0165 | nldm | slew rise | 0.11312 | 0.11271 | 0.072 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0165 | nldm | slew fall | 0.11720 | 0.11811 | 0.153 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0165 | ccs | delay rise | 0.20952 | 0.21045 | 0.089 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0165 | ccs | delay fall | 0.47994 | 0.48274 | 0.116 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0165 | ccs | slew rise | 0.11312 | 0.11271 | 0.072 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.0165 | ccs | slew fall | 0.11720 | 0.11811 | 0.153 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.2099 | nldm | delay rise | 0.93457 | 0.93478 | 0.005 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.2099 | nldm | delay fall | 0.87694 | 0.87986 | 0.067 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.2099 | nldm | slew rise | 1.13796 | 1.13779 | 0.003 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.2099 | nldm | slew fall | 0.51139 | 0.50904 | 0.092 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.2099 | ccs | delay rise | 0.93457 | 0.93478 | 0.005 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.2099 | ccs | delay fall | 0.87694 | 0.87986 | 0.067 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.2099 | ccs | slew rise | 1.13796 | 1.13779 | 0.003 |
| B to SUM | positive_unate when !A&!CIN | 0.01285 | 0.2099 | ccs | slew fall | 0.51139 | 0.50904 | 0.092 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.1374 | nldm | delay rise | 0.66634 | 0.66654 | 0.006 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.1374 | nldm | delay fall | 0.75096 | 0.75489 | 0.104 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.1374 | nldm | slew rise | 0.75131 | 0.75112 | 0.005 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.1374 | nldm | slew fall | 0.36540 | 0.36397 | 0.079 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.1374 | ccs | delay rise | 0.66634 | 0.66654 | 0.006 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.1374 | ccs | delay fall | 0.75096 | 0.75489 | 0.104 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.1374 | ccs | slew rise | 0.75131 | 0.75112 | 0.005 |
| B to SUM | positive_unate when !A&!CIN | 0.01794 | 0.1374 | ccs | slew fall | 0.36540 | 0.36397 | 0.079 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.00105 | nldm | delay rise | 0.22305 | 0.22383 | 0.070 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.00105 | nldm | delay fall | 0.50632 | 0.50647 | 0.006 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.00105 | nldm | slew rise | 0.03671 | 0.03674 | 0.018 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.00105 | nldm | slew fall | 0.07216 | 0.07224 | 0.020 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.00105 | ccs | delay rise | 0.22305 | 0.22383 | 0.070 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.00105 | ccs | delay fall | 0.50632 | 0.50647 | 0.006 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.00105 | ccs | slew rise | 0.03671 | 0.03674 | 0.018 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.00105 | ccs | slew fall | 0.07216 | 0.07224 | 0.020 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0006871 | nldm | delay rise | 0.23269 | 0.23353 | 0.071 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0006871 | nldm | delay fall | 0.52387 | 0.52398 | 0.004 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0006871 | nldm | slew rise | 0.03561 | 0.03561 | 0.001 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0006871 | nldm | slew fall | 0.07046 | 0.07052 | 0.016 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0006871 | ccs | delay rise | 0.23269 | 0.23353 | 0.071 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0006871 | ccs | delay fall | 0.52387 | 0.52398 | 0.004 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0006871 | ccs | slew rise | 0.03561 | 0.03561 | 0.001 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0006871 | ccs | slew fall | 0.07046 | 0.07052 | 0.016 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.02521 | nldm | delay rise | 0.33179 | 0.33348 | 0.101 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.02521 | nldm | delay fall | 0.61485 | 0.61854 | 0.119 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.02521 | nldm | slew rise | 0.15878 | 0.15803 | 0.094 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.02521 | nldm | slew fall | 0.13735 | 0.13844 | 0.158 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.02521 | ccs | delay rise | 0.33179 | 0.33348 | 0.101 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.02521 | ccs | delay fall | 0.61485 | 0.61854 | 0.119 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.02521 | ccs | slew rise | 0.15878 | 0.15803 | 0.094 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.02521 | ccs | slew fall | 0.13735 | 0.13844 | 0.158 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0165 | nldm | delay rise | 0.31036 | 0.31213 | 0.114 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0165 | nldm | delay fall | 0.60705 | 0.61004 | 0.098 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0165 | nldm | slew rise | 0.11529 | 0.11486 | 0.075 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0165 | nldm | slew fall | 0.11740 | 0.11831 | 0.155 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0165 | ccs | delay rise | 0.31036 | 0.31213 | 0.114 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0165 | ccs | delay fall | 0.60705 | 0.61004 | 0.098 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0165 | ccs | slew rise | 0.11529 | 0.11486 | 0.075 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.0165 | ccs | slew fall | 0.11740 | 0.11831 | 0.155 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.2099 | nldm | delay rise | 1.02519 | 1.02609 | 0.017 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.2099 | nldm | delay fall | 0.98454 | 0.98978 | 0.106 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.2099 | nldm | slew rise | 1.13798 | 1.13781 | 0.003 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.2099 | nldm | slew fall | 0.51168 | 0.50930 | 0.093 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.2099 | ccs | delay rise | 1.02519 | 1.02609 | 0.017 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.2099 | ccs | delay fall | 0.98454 | 0.98978 | 0.106 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.2099 | ccs | slew rise | 1.13798 | 1.13781 | 0.003 |
| B to SUM | positive_unate when !A&!CIN | 0.32 | 0.2099 | ccs | slew fall | 0.51168 | 0.50930 | 0.093 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.1374 | nldm | delay rise | 0.76791 | 0.76887 | 0.025 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.1374 | nldm | delay fall | 0.87844 | 0.88325 | 0.109 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.1374 | nldm | slew rise | 0.75137 | 0.75114 | 0.006 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.1374 | nldm | slew fall | 0.36569 | 0.36423 | 0.080 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.1374 | ccs | delay rise | 0.76791 | 0.76887 | 0.025 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.1374 | ccs | delay fall | 0.87844 | 0.88325 | 0.109 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.1374 | ccs | slew rise | 0.75137 | 0.75114 | 0.006 |
| B to SUM | positive_unate when !A&!CIN | 0.3782 | 0.1374 | ccs | slew fall | 0.36569 | 0.36423 | 0.080 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.00105 | nldm | delay rise | 0.33381 | 0.33605 | 0.133 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.00105 | nldm | delay fall | 0.77661 | 0.77868 | 0.053 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.00105 | nldm | slew rise | 0.05103 | 0.05121 | 0.072 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.00105 | nldm | slew fall | 0.08086 | 0.08086 | 0.000 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.00105 | ccs | delay rise | 0.33381 | 0.33605 | 0.133 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.00105 | ccs | delay fall | 0.77661 | 0.77868 | 0.053 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.00105 | ccs | slew rise | 0.05103 | 0.05121 | 0.072 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.00105 | ccs | slew fall | 0.08086 | 0.08086 | 0.000 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0006871 | nldm | delay rise | 0.34584 | 0.34820 | 0.135 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0006871 | nldm | delay fall | 0.83204 | 0.83431 | 0.054 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0006871 | nldm | slew rise | 0.05242 | 0.05280 | 0.145 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0006871 | nldm | slew fall | 0.08259 | 0.08256 | 0.009 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0006871 | ccs | delay rise | 0.34584 | 0.34820 | 0.135 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0006871 | ccs | delay fall | 0.83204 | 0.83431 | 0.054 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0006871 | ccs | slew rise | 0.05242 | 0.05280 | 0.145 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0006871 | ccs | slew fall | 0.08259 | 0.08256 | 0.009 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.02521 | nldm | delay rise | 0.45306 | 0.45671 | 0.160 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.02521 | nldm | delay fall | 0.89044 | 0.89643 | 0.134 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.02521 | nldm | slew rise | 0.16691 | 0.16563 | 0.154 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.02521 | nldm | slew fall | 0.14475 | 0.14615 | 0.192 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.02521 | ccs | delay rise | 0.45306 | 0.45671 | 0.160 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.02521 | ccs | delay fall | 0.89044 | 0.89643 | 0.134 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.02521 | ccs | slew rise | 0.16691 | 0.16563 | 0.154 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.02521 | ccs | slew fall | 0.14475 | 0.14615 | 0.192 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0165 | nldm | delay rise | 0.43576 | 0.43962 | 0.176 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0165 | nldm | delay fall | 0.92175 | 0.92722 | 0.118 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0165 | nldm | slew rise | 0.12737 | 0.12639 | 0.155 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0165 | nldm | slew fall | 0.12916 | 0.13013 | 0.150 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0165 | ccs | delay rise | 0.43576 | 0.43962 | 0.176 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0165 | ccs | delay fall | 0.92175 | 0.92722 | 0.118 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0165 | ccs | slew rise | 0.12737 | 0.12639 | 0.155 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.0165 | ccs | slew fall | 0.12916 | 0.13013 | 0.150 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.2099 | nldm | delay rise | 1.14854 | 1.15090 | 0.041 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.2099 | nldm | delay fall | 1.26435 | 1.27177 | 0.117 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.2099 | nldm | slew rise | 1.13918 | 1.13877 | 0.007 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.2099 | nldm | slew fall | 0.51462 | 0.51143 | 0.125 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.2099 | ccs | delay rise | 1.14854 | 1.15090 | 0.041 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.2099 | ccs | delay fall | 1.26435 | 1.27177 | 0.117 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.2099 | ccs | slew rise | 1.13918 | 1.13877 | 0.007 |
| B to SUM | positive_unate when !A&!CIN | 1.12 | 0.2099 | ccs | slew fall | 0.51462 | 0.51143 | 0.125 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.1374 | nldm | delay rise | 0.89687 | 0.89930 | 0.054 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.1374 | nldm | delay fall | 1.20135 | 1.20922 | 0.130 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.1374 | nldm | slew rise | 0.75354 | 0.75310 | 0.012 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.1374 | nldm | slew fall | 0.37290 | 0.37096 | 0.105 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.1374 | ccs | delay rise | 0.89687 | 0.89930 | 0.054 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.1374 | ccs | delay fall | 1.20135 | 1.20922 | 0.130 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.1374 | ccs | slew rise | 0.75354 | 0.75310 | 0.012 |
| B to SUM | positive_unate when !A&!CIN | 1.323 | 0.1374 | ccs | slew fall | 0.37290 | 0.37096 | 0.105 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.00105 | nldm | delay rise | 0.18086 | 0.18184 | 0.107 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.00105 | nldm | delay fall | 0.44796 | 0.44800 | 0.002 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.00105 | nldm | slew rise | 0.03472 | 0.03436 | 0.180 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.00105 | nldm | slew fall | 0.07215 | 0.07223 | 0.020 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.00105 | ccs | delay rise | 0.18086 | 0.18184 | 0.107 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.00105 | ccs | delay fall | 0.44796 | 0.44800 | 0.002 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.00105 | ccs | slew rise | 0.03472 | 0.03436 | 0.180 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.00105 | ccs | slew fall | 0.07215 | 0.07223 | 0.020 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0006871 | nldm | delay rise | 0.19526 | 0.19682 | 0.159 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0006871 | nldm | delay fall | 0.46682 | 0.46680 | 0.001 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0006871 | nldm | slew rise | 0.03337 | 0.03303 | 0.174 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0006871 | nldm | slew fall | 0.07050 | 0.07055 | 0.016 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0006871 | ccs | delay rise | 0.19526 | 0.19682 | 0.159 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0006871 | ccs | delay fall | 0.46682 | 0.46680 | 0.001 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0006871 | ccs | slew rise | 0.03337 | 0.03303 | 0.174 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0006871 | ccs | slew fall | 0.07050 | 0.07055 | 0.016 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.02521 | nldm | delay rise | 0.28856 | 0.29008 | 0.105 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.02521 | nldm | delay fall | 0.55651 | 0.56008 | 0.127 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.02521 | nldm | slew rise | 0.15800 | 0.15734 | 0.084 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.02521 | nldm | slew fall | 0.13727 | 0.13836 | 0.157 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.02521 | ccs | delay rise | 0.28856 | 0.29008 | 0.105 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.02521 | ccs | delay fall | 0.55651 | 0.56008 | 0.127 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.02521 | ccs | slew rise | 0.15800 | 0.15734 | 0.084 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.02521 | ccs | slew fall | 0.13727 | 0.13836 | 0.157 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0165 | nldm | delay rise | 0.27143 | 0.27319 | 0.129 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0165 | nldm | delay fall | 0.55002 | 0.55288 | 0.103 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0165 | nldm | slew rise | 0.11370 | 0.11294 | 0.136 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0165 | nldm | slew fall | 0.11737 | 0.11829 | 0.155 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0165 | ccs | delay rise | 0.27143 | 0.27319 | 0.129 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0165 | ccs | delay fall | 0.55002 | 0.55288 | 0.103 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0165 | ccs | slew rise | 0.11370 | 0.11294 | 0.136 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.0165 | ccs | slew fall | 0.11737 | 0.11829 | 0.155 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.2099 | nldm | delay rise | 0.98188 | 0.98268 | 0.016 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.2099 | nldm | delay fall | 0.92612 | 0.93124 | 0.110 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.2099 | nldm | slew rise | 1.13798 | 1.13780 | 0.003 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.2099 | nldm | slew fall | 0.51160 | 0.50923 | 0.093 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.2099 | ccs | delay rise | 0.98188 | 0.98268 | 0.016 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.2099 | ccs | delay fall | 0.92612 | 0.93124 | 0.110 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.2099 | ccs | slew rise | 1.13799 | 1.13780 | 0.003 |
| B to SUM | positive_unate when !A&!CIN | 0.1573 | 0.2099 | ccs | slew fall | 0.51160 | 0.50923 | 0.093 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.1374 | nldm | delay rise | 0.72863 | 0.72970 | 0.030 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.1374 | nldm | delay fall | 0.82139 | 0.82606 | 0.113 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.1374 | nldm | slew rise | 0.75133 | 0.75113 | 0.005 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.1374 | nldm | slew fall | 0.36563 | 0.36418 | 0.079 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.1374 | ccs | delay rise | 0.72863 | 0.72970 | 0.030 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.1374 | ccs | delay fall | 0.82139 | 0.82606 | 0.113 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.1374 | ccs | slew rise | 0.75133 | 0.75113 | 0.005 |
| B to SUM | positive_unate when !A&!CIN | 0.2197 | 0.1374 | ccs | slew fall | 0.36563 | 0.36418 | 0.079 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.00105 | nldm | delay rise | 0.30544 | 0.30749 | 0.133 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.00105 | nldm | delay fall | 0.68766 | 0.69012 | 0.071 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.00105 | nldm | slew rise | 0.04588 | 0.04598 | 0.042 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.00105 | nldm | slew fall | 0.07560 | 0.07605 | 0.116 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.00105 | ccs | delay rise | 0.30544 | 0.30749 | 0.133 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.00105 | ccs | delay fall | 0.68766 | 0.69012 | 0.071 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.00105 | ccs | slew rise | 0.04588 | 0.04598 | 0.042 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.00105 | ccs | slew fall | 0.07560 | 0.07605 | 0.116 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0006871 | nldm | delay rise | 0.33398 | 0.33649 | 0.149 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0006871 | nldm | delay fall | 0.78678 | 0.78914 | 0.060 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0006871 | nldm | slew rise | 0.04977 | 0.05007 | 0.122 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0006871 | nldm | slew fall | 0.07999 | 0.07993 | 0.015 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0006871 | ccs | delay rise | 0.33398 | 0.33649 | 0.149 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0006871 | ccs | delay fall | 0.78678 | 0.78914 | 0.060 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0006871 | ccs | slew rise | 0.04977 | 0.05007 | 0.122 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0006871 | ccs | slew fall | 0.07999 | 0.07993 | 0.015 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.02521 | nldm | delay rise | 0.42077 | 0.42399 | 0.152 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.02521 | nldm | delay fall | 0.79806 | 0.80325 | 0.129 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.02521 | nldm | slew rise | 0.16403 | 0.16298 | 0.128 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.02521 | nldm | slew fall | 0.14005 | 0.13988 | 0.024 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.02521 | ccs | delay rise | 0.42077 | 0.42399 | 0.152 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.02521 | ccs | delay fall | 0.79806 | 0.80325 | 0.129 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.02521 | ccs | slew rise | 0.16403 | 0.16298 | 0.128 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.02521 | ccs | slew fall | 0.14005 | 0.13988 | 0.024 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0165 | nldm | delay rise | 0.42172 | 0.42560 | 0.182 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0165 | nldm | delay fall | 0.87492 | 0.88044 | 0.125 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0165 | nldm | slew rise | 0.12524 | 0.12435 | 0.143 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0165 | nldm | slew fall | 0.12627 | 0.12733 | 0.167 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0165 | ccs | delay rise | 0.42172 | 0.42560 | 0.182 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0165 | ccs | delay fall | 0.87492 | 0.88044 | 0.125 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0165 | ccs | slew rise | 0.12524 | 0.12435 | 0.143 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.0165 | ccs | slew fall | 0.12627 | 0.12733 | 0.167 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.2099 | nldm | delay rise | 1.11561 | 1.11771 | 0.037 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.2099 | nldm | delay fall | 1.16890 | 1.17502 | 0.104 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.2099 | nldm | slew rise | 1.13868 | 1.13823 | 0.008 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.2099 | nldm | slew fall | 0.51242 | 0.50981 | 0.102 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.2099 | ccs | delay rise | 1.11561 | 1.11771 | 0.037 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.2099 | ccs | delay fall | 1.16890 | 1.17502 | 0.104 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.2099 | ccs | slew rise | 1.13868 | 1.13823 | 0.008 |
| B to SUM | positive_unate when !A&!CIN | 0.836 | 0.2099 | ccs | slew fall | 0.51242 | 0.50981 | 0.102 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.1374 | nldm | delay rise | 0.88231 | 0.88495 | 0.060 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.1374 | nldm | delay fall | 1.15185 | 1.15945 | 0.131 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.1374 | nldm | slew rise | 0.75324 | 0.75280 | 0.012 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.1374 | nldm | slew fall | 0.37037 | 0.36817 | 0.120 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.1374 | ccs | delay rise | 0.88231 | 0.88495 | 0.060 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.1374 | ccs | delay fall | 1.15185 | 1.15945 | 0.131 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.1374 | ccs | slew rise | 0.75324 | 0.75280 | 0.012 |
| B to SUM | positive_unate when !A&!CIN | 1.168 | 0.1374 | ccs | slew fall | 0.37037 | 0.36817 | 0.120 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.00105 | nldm | delay rise | 0.17938 | 0.17954 | 0.018 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.00105 | nldm | delay fall | 0.26389 | 0.26404 | 0.012 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.00105 | nldm | slew rise | 0.04269 | 0.04275 | 0.029 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.00105 | nldm | slew fall | 0.04946 | 0.04951 | 0.023 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.00105 | ccs | delay rise | 0.17938 | 0.17954 | 0.018 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.00105 | ccs | delay fall | 0.26389 | 0.26404 | 0.012 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.00105 | ccs | slew rise | 0.04269 | 0.04275 | 0.029 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.00105 | ccs | slew fall | 0.04946 | 0.04951 | 0.023 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0006871 | nldm | delay rise | 0.17784 | 0.17797 | 0.015 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0006871 | nldm | delay fall | 0.26342 | 0.26353 | 0.008 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0006871 | nldm | slew rise | 0.04045 | 0.04049 | 0.022 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0006871 | nldm | slew fall | 0.04804 | 0.04808 | 0.016 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0006871 | ccs | delay rise | 0.17784 | 0.17797 | 0.015 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0006871 | ccs | delay fall | 0.26342 | 0.26353 | 0.008 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0006871 | ccs | slew rise | 0.04045 | 0.04049 | 0.022 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0006871 | ccs | slew fall | 0.04804 | 0.04808 | 0.016 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.02521 | nldm | delay rise | 0.29702 | 0.29869 | 0.112 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.02521 | nldm | delay fall | 0.35105 | 0.35378 | 0.154 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.02521 | nldm | slew rise | 0.16675 | 0.16631 | 0.052 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.02521 | nldm | slew fall | 0.10784 | 0.10853 | 0.127 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.02521 | ccs | delay rise | 0.29702 | 0.29869 | 0.112 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.02521 | ccs | delay fall | 0.35105 | 0.35378 | 0.154 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.02521 | ccs | slew rise | 0.16675 | 0.16631 | 0.052 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.02521 | ccs | slew fall | 0.10784 | 0.10853 | 0.127 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0165 | nldm | delay rise | 0.26235 | 0.26382 | 0.112 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0165 | nldm | delay fall | 0.32975 | 0.33198 | 0.135 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0165 | nldm | slew rise | 0.12285 | 0.12261 | 0.039 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0165 | nldm | slew fall | 0.08932 | 0.08990 | 0.130 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0165 | ccs | delay rise | 0.26235 | 0.26382 | 0.112 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0165 | ccs | delay fall | 0.32975 | 0.33198 | 0.135 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0165 | ccs | slew rise | 0.12285 | 0.12261 | 0.039 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.0165 | ccs | slew fall | 0.08932 | 0.08990 | 0.130 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.2099 | nldm | delay rise | 0.99479 | 0.99495 | 0.003 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.2099 | nldm | delay fall | 0.68763 | 0.68900 | 0.040 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.2099 | nldm | slew rise | 1.14210 | 1.14158 | 0.009 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.2099 | nldm | slew fall | 0.48501 | 0.48241 | 0.108 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.2099 | ccs | delay rise | 0.99479 | 0.99495 | 0.003 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.2099 | ccs | delay fall | 0.68763 | 0.68900 | 0.040 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.2099 | ccs | slew rise | 1.14210 | 1.14158 | 0.009 |
| B to SUM | positive_unate when A&CIN | 0.01285 | 0.2099 | ccs | slew fall | 0.48501 | 0.48241 | 0.108 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.1374 | nldm | delay rise | 0.72554 | 0.72581 | 0.007 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.1374 | nldm | delay fall | 0.56873 | 0.57081 | 0.073 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.1374 | nldm | slew rise | 0.75582 | 0.75526 | 0.015 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.1374 | nldm | slew fall | 0.33515 | 0.33318 | 0.118 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.1374 | ccs | delay rise | 0.72554 | 0.72581 | 0.007 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.1374 | ccs | delay fall | 0.56873 | 0.57081 | 0.073 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.1374 | ccs | slew rise | 0.75582 | 0.75526 | 0.015 |
| B to SUM | positive_unate when A&CIN | 0.01794 | 0.1374 | ccs | slew fall | 0.33515 | 0.33318 | 0.118 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.00105 | nldm | delay rise | 0.26730 | 0.26812 | 0.061 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.00105 | nldm | delay fall | 0.38276 | 0.38293 | 0.009 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.00105 | nldm | slew rise | 0.04372 | 0.04394 | 0.101 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.00105 | nldm | slew fall | 0.04936 | 0.04940 | 0.020 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.00105 | ccs | delay rise | 0.26730 | 0.26812 | 0.061 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.00105 | ccs | delay fall | 0.38276 | 0.38293 | 0.009 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.00105 | ccs | slew rise | 0.04372 | 0.04394 | 0.101 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.00105 | ccs | slew fall | 0.04936 | 0.04940 | 0.020 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0006871 | nldm | delay rise | 0.27849 | 0.27930 | 0.058 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0006871 | nldm | delay fall | 0.40130 | 0.40144 | 0.007 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0006871 | nldm | slew rise | 0.04238 | 0.04250 | 0.058 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0006871 | nldm | slew fall | 0.04791 | 0.04790 | 0.003 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0006871 | ccs | delay rise | 0.27849 | 0.27930 | 0.058 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0006871 | ccs | delay fall | 0.40130 | 0.40144 | 0.007 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0006871 | ccs | slew rise | 0.04238 | 0.04250 | 0.058 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0006871 | ccs | slew fall | 0.04791 | 0.04790 | 0.003 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.02521 | nldm | delay rise | 0.38509 | 0.38730 | 0.114 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.02521 | nldm | delay fall | 0.46973 | 0.47245 | 0.115 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.02521 | nldm | slew rise | 0.16713 | 0.16647 | 0.079 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.02521 | nldm | slew fall | 0.10785 | 0.10855 | 0.130 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.02521 | ccs | delay rise | 0.38509 | 0.38730 | 0.114 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.02521 | ccs | delay fall | 0.46973 | 0.47245 | 0.115 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.02521 | ccs | slew rise | 0.16713 | 0.16647 | 0.079 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.02521 | ccs | slew fall | 0.10785 | 0.10855 | 0.130 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0165 | nldm | delay rise | 0.36394 | 0.36619 | 0.123 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0165 | nldm | delay fall | 0.46736 | 0.46960 | 0.095 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0165 | nldm | slew rise | 0.12406 | 0.12362 | 0.072 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0165 | nldm | slew fall | 0.08930 | 0.08989 | 0.130 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0165 | ccs | delay rise | 0.36394 | 0.36619 | 0.123 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0165 | ccs | delay fall | 0.46736 | 0.46960 | 0.095 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0165 | ccs | slew rise | 0.12406 | 0.12362 | 0.072 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.0165 | ccs | slew fall | 0.08930 | 0.08989 | 0.130 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.2099 | nldm | delay rise | 1.08316 | 1.08406 | 0.017 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.2099 | nldm | delay fall | 0.80674 | 0.80906 | 0.057 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.2099 | nldm | slew rise | 1.14214 | 1.14165 | 0.009 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.2099 | nldm | slew fall | 0.48499 | 0.48234 | 0.110 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.2099 | ccs | delay rise | 1.08316 | 1.08406 | 0.017 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.2099 | ccs | delay fall | 0.80674 | 0.80906 | 0.057 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.2099 | ccs | slew rise | 1.14214 | 1.14165 | 0.009 |
| B to SUM | positive_unate when A&CIN | 0.32 | 0.2099 | ccs | slew fall | 0.48499 | 0.48234 | 0.110 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.1374 | nldm | delay rise | 0.82729 | 0.82829 | 0.024 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.1374 | nldm | delay fall | 0.70667 | 0.70902 | 0.066 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.1374 | nldm | slew rise | 0.75592 | 0.75534 | 0.015 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.1374 | nldm | slew fall | 0.33514 | 0.33318 | 0.118 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.1374 | ccs | delay rise | 0.82729 | 0.82829 | 0.024 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.1374 | ccs | delay fall | 0.70667 | 0.70902 | 0.066 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.1374 | ccs | slew rise | 0.75592 | 0.75534 | 0.015 |
| B to SUM | positive_unate when A&CIN | 0.3782 | 0.1374 | ccs | slew fall | 0.33514 | 0.33318 | 0.118 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.00105 | nldm | delay rise | 0.40265 | 0.40509 | 0.121 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.00105 | nldm | delay fall | 0.63254 | 0.63479 | 0.071 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.00105 | nldm | slew rise | 0.05707 | 0.05725 | 0.064 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.00105 | nldm | slew fall | 0.06132 | 0.06136 | 0.013 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.00105 | ccs | delay rise | 0.40265 | 0.40509 | 0.121 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.00105 | ccs | delay fall | 0.63254 | 0.63479 | 0.071 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.00105 | ccs | slew rise | 0.05707 | 0.05725 | 0.064 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.00105 | ccs | slew fall | 0.06132 | 0.06136 | 0.013 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0006871 | nldm | delay rise | 0.41963 | 0.42222 | 0.123 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0006871 | nldm | delay fall | 0.68135 | 0.68377 | 0.071 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0006871 | nldm | slew rise | 0.05835 | 0.05854 | 0.068 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0006871 | nldm | slew fall | 0.06337 | 0.06338 | 0.003 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0006871 | ccs | delay rise | 0.41962 | 0.42222 | 0.123 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0006871 | ccs | delay fall | 0.68135 | 0.68377 | 0.071 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0006871 | ccs | slew rise | 0.05835 | 0.05854 | 0.068 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0006871 | ccs | slew fall | 0.06337 | 0.06338 | 0.003 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.02521 | nldm | delay rise | 0.52959 | 0.53395 | 0.163 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.02521 | nldm | delay fall | 0.72868 | 0.73399 | 0.145 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.02521 | nldm | slew rise | 0.17486 | 0.17393 | 0.107 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.02521 | nldm | slew fall | 0.11951 | 0.12025 | 0.123 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.02521 | ccs | delay rise | 0.52959 | 0.53395 | 0.163 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.02521 | ccs | delay fall | 0.72868 | 0.73399 | 0.145 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.02521 | ccs | slew rise | 0.17486 | 0.17393 | 0.107 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.02521 | ccs | slew fall | 0.11951 | 0.12025 | 0.123 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0165 | nldm | delay rise | 0.51562 | 0.52009 | 0.172 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0165 | nldm | delay fall | 0.75744 | 0.76250 | 0.133 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0165 | nldm | slew rise | 0.13533 | 0.13457 | 0.113 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0165 | nldm | slew fall | 0.10530 | 0.10601 | 0.134 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0165 | ccs | delay rise | 0.51562 | 0.52009 | 0.172 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0165 | ccs | delay fall | 0.75744 | 0.76250 | 0.133 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0165 | ccs | slew rise | 0.13533 | 0.13457 | 0.113 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.0165 | ccs | slew fall | 0.10530 | 0.10601 | 0.134 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.2099 | nldm | delay rise | 1.23037 | 1.23317 | 0.045 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.2099 | nldm | delay fall | 1.07352 | 1.07858 | 0.094 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.2099 | nldm | slew rise | 1.14381 | 1.14321 | 0.011 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.2099 | nldm | slew fall | 0.48944 | 0.48620 | 0.133 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.2099 | ccs | delay rise | 1.23037 | 1.23317 | 0.045 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.2099 | ccs | delay fall | 1.07352 | 1.07858 | 0.094 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.2099 | ccs | slew rise | 1.14381 | 1.14321 | 0.011 |
| B to SUM | positive_unate when A&CIN | 1.12 | 0.2099 | ccs | slew fall | 0.48944 | 0.48620 | 0.133 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.1374 | nldm | delay rise | 0.98295 | 0.98582 | 0.058 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.1374 | nldm | delay fall | 1.00931 | 1.01482 | 0.109 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.1374 | nldm | slew rise | 0.75872 | 0.75804 | 0.018 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.1374 | nldm | slew fall | 0.34461 | 0.34231 | 0.134 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.1374 | ccs | delay rise | 0.98295 | 0.98582 | 0.058 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.1374 | ccs | delay fall | 1.00931 | 1.01482 | 0.109 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.1374 | ccs | slew rise | 0.75872 | 0.75804 | 0.018 |
| B to SUM | positive_unate when A&CIN | 1.323 | 0.1374 | ccs | slew fall | 0.34461 | 0.34231 | 0.134 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.00105 | nldm | delay rise | 0.22168 | 0.22197 | 0.026 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.00105 | nldm | delay fall | 0.32252 | 0.32292 | 0.025 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.00105 | nldm | slew rise | 0.04277 | 0.04267 | 0.047 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.00105 | nldm | slew fall | 0.04943 | 0.04949 | 0.025 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.00105 | ccs | delay rise | 0.22168 | 0.22197 | 0.026 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.00105 | ccs | delay fall | 0.32252 | 0.32292 | 0.025 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.00105 | ccs | slew rise | 0.04277 | 0.04267 | 0.047 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.00105 | ccs | slew fall | 0.04943 | 0.04949 | 0.025 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0006871 | nldm | delay rise | 0.23673 | 0.23721 | 0.041 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0006871 | nldm | delay fall | 0.34297 | 0.34332 | 0.020 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0006871 | nldm | slew rise | 0.04074 | 0.04027 | 0.235 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0006871 | nldm | slew fall | 0.04799 | 0.04803 | 0.021 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0006871 | ccs | delay rise | 0.23673 | 0.23721 | 0.041 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0006871 | ccs | delay fall | 0.34297 | 0.34332 | 0.020 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0006871 | ccs | slew rise | 0.04074 | 0.04027 | 0.235 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0006871 | ccs | slew fall | 0.04799 | 0.04803 | 0.021 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.02521 | nldm | delay rise | 0.33923 | 0.34101 | 0.104 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.02521 | nldm | delay fall | 0.40959 | 0.41255 | 0.143 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.02521 | nldm | slew rise | 0.16677 | 0.16633 | 0.053 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.02521 | nldm | slew fall | 0.10785 | 0.10854 | 0.127 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.02521 | ccs | delay rise | 0.33923 | 0.34101 | 0.104 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.02521 | ccs | delay fall | 0.40959 | 0.41255 | 0.143 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.02521 | ccs | slew rise | 0.16677 | 0.16633 | 0.053 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.02521 | ccs | slew fall | 0.10785 | 0.10854 | 0.127 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0165 | nldm | delay rise | 0.32109 | 0.32279 | 0.105 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0165 | nldm | delay fall | 0.40915 | 0.41160 | 0.119 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0165 | nldm | slew rise | 0.12288 | 0.12258 | 0.050 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0165 | nldm | slew fall | 0.08931 | 0.08990 | 0.133 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0165 | ccs | delay rise | 0.32109 | 0.32279 | 0.105 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0165 | ccs | delay fall | 0.40915 | 0.41160 | 0.119 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0165 | ccs | slew rise | 0.12288 | 0.12258 | 0.050 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.0165 | ccs | slew fall | 0.08931 | 0.08990 | 0.133 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.2099 | nldm | delay rise | 1.03726 | 1.03778 | 0.010 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.2099 | nldm | delay fall | 0.74659 | 0.74915 | 0.068 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.2099 | nldm | slew rise | 1.14214 | 1.14164 | 0.009 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.2099 | nldm | slew fall | 0.48500 | 0.48238 | 0.109 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.2099 | ccs | delay rise | 1.03726 | 1.03778 | 0.010 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.2099 | ccs | delay fall | 0.74659 | 0.74915 | 0.068 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.2099 | ccs | slew rise | 1.14214 | 1.14164 | 0.009 |
| B to SUM | positive_unate when A&CIN | 0.1573 | 0.2099 | ccs | slew fall | 0.48500 | 0.48238 | 0.109 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.1374 | nldm | delay rise | 0.78427 | 0.78490 | 0.016 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.1374 | nldm | delay fall | 0.64848 | 0.65104 | 0.079 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.1374 | nldm | slew rise | 0.75585 | 0.75531 | 0.014 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.1374 | nldm | slew fall | 0.33515 | 0.33316 | 0.120 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.1374 | ccs | delay rise | 0.78427 | 0.78490 | 0.016 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.1374 | ccs | delay fall | 0.64848 | 0.65104 | 0.079 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.1374 | ccs | slew rise | 0.75585 | 0.75531 | 0.014 |
| B to SUM | positive_unate when A&CIN | 0.2197 | 0.1374 | ccs | slew fall | 0.33515 | 0.33316 | 0.120 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.00105 | nldm | delay rise | 0.36633 | 0.36856 | 0.121 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.00105 | nldm | delay fall | 0.55365 | 0.55554 | 0.068 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.00105 | nldm | slew rise | 0.05208 | 0.05209 | 0.004 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.00105 | nldm | slew fall | 0.05640 | 0.05648 | 0.029 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.00105 | ccs | delay rise | 0.36633 | 0.36856 | 0.121 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.00105 | ccs | delay fall | 0.55365 | 0.55554 | 0.068 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.00105 | ccs | slew rise | 0.05208 | 0.05209 | 0.004 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.00105 | ccs | slew fall | 0.05640 | 0.05648 | 0.029 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0006871 | nldm | delay rise | 0.40376 | 0.40652 | 0.136 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0006871 | nldm | delay fall | 0.64161 | 0.64419 | 0.080 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0006871 | nldm | slew rise | 0.05565 | 0.05576 | 0.040 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0006871 | nldm | slew fall | 0.06068 | 0.06071 | 0.007 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0006871 | ccs | delay rise | 0.40376 | 0.40652 | 0.136 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0006871 | ccs | delay fall | 0.64161 | 0.64419 | 0.080 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0006871 | ccs | slew rise | 0.05565 | 0.05576 | 0.040 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0006871 | ccs | slew fall | 0.06068 | 0.06071 | 0.007 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.02521 | nldm | delay rise | 0.48987 | 0.49381 | 0.160 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.02521 | nldm | delay fall | 0.64556 | 0.65037 | 0.148 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.02521 | nldm | slew rise | 0.17215 | 0.17137 | 0.090 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.02521 | nldm | slew fall | 0.11390 | 0.11473 | 0.144 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.02521 | ccs | delay rise | 0.48987 | 0.49381 | 0.160 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.02521 | ccs | delay fall | 0.64556 | 0.65037 | 0.148 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.02521 | ccs | slew rise | 0.17215 | 0.17137 | 0.090 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.02521 | ccs | slew fall | 0.11390 | 0.11473 | 0.144 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0165 | nldm | delay rise | 0.49781 | 0.50232 | 0.180 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0165 | nldm | delay fall | 0.71589 | 0.72098 | 0.141 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0165 | nldm | slew rise | 0.13333 | 0.13269 | 0.096 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0165 | nldm | slew fall | 0.10230 | 0.10300 | 0.134 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0165 | ccs | delay rise | 0.49781 | 0.50232 | 0.180 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0165 | ccs | delay fall | 0.71589 | 0.72098 | 0.141 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0165 | ccs | slew rise | 0.13333 | 0.13269 | 0.096 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.0165 | ccs | slew fall | 0.10230 | 0.10300 | 0.134 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.2099 | nldm | delay rise | 1.18981 | 1.19229 | 0.042 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.2099 | nldm | delay fall | 0.98600 | 0.98997 | 0.080 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.2099 | nldm | slew rise | 1.14309 | 1.14223 | 0.015 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.2099 | nldm | slew fall | 0.48677 | 0.48343 | 0.138 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.2099 | ccs | delay rise | 1.18981 | 1.19229 | 0.042 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.2099 | ccs | delay fall | 0.98600 | 0.98997 | 0.080 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.2099 | ccs | slew rise | 1.14309 | 1.14223 | 0.015 |
| B to SUM | positive_unate when A&CIN | 0.836 | 0.2099 | ccs | slew fall | 0.48677 | 0.48343 | 0.138 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.1374 | nldm | delay rise | 0.96468 | 0.96786 | 0.066 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.1374 | nldm | delay fall | 0.96511 | 0.97065 | 0.114 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.1374 | nldm | slew rise | 0.75835 | 0.75767 | 0.018 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.1374 | nldm | slew fall | 0.34233 | 0.33993 | 0.142 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.1374 | ccs | delay rise | 0.96468 | 0.96786 | 0.066 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.1374 | ccs | delay fall | 0.96511 | 0.97065 | 0.114 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.1374 | ccs | slew rise | 0.75836 | 0.75767 | 0.018 |
| B to SUM | positive_unate when A&CIN | 1.168 | 0.1374 | ccs | slew fall | 0.34233 | 0.33993 | 0.142 |
| B to SUM | negative_unate | 0.01285 | 0.00105 | nldm | delay rise | 0.52569 | 0.52585 | 0.006 |
| B to SUM | negative_unate | 0.01285 | 0.00105 | nldm | delay fall | 0.40129 | 0.40155 | 0.013 |
| B to SUM | negative_unate | 0.01285 | 0.00105 | nldm | slew rise | 0.04212 | 0.04212 | 0.000 |
| B to SUM | negative_unate | 0.01285 | 0.00105 | nldm | slew fall | 0.05148 | 0.05153 | 0.022 |
| B to SUM | negative_unate | 0.01285 | 0.00105 | ccs | delay rise | 0.52569 | 0.52585 | 0.006 |
| B to SUM | negative_unate | 0.01285 | 0.00105 | ccs | delay fall | 0.40129 | 0.40155 | 0.013 |
| B to SUM | negative_unate | 0.01285 | 0.00105 | ccs | slew rise | 0.04212 | 0.04212 | 0.000 |
| B to SUM | negative_unate | 0.01285 | 0.00105 | ccs | slew fall | 0.05148 | 0.05153 | 0.022 |
| B to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | delay rise | 0.52426 | 0.52436 | 0.004 |
| B to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | delay fall | 0.40063 | 0.40089 | 0.012 |
| B to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | slew rise | 0.04020 | 0.04020 | 0.000 |
| B to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | slew fall | 0.05009 | 0.05013 | 0.016 |
| B to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | delay rise | 0.52426 | 0.52436 | 0.004 |
| B to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | delay fall | 0.40063 | 0.40089 | 0.012 |
| B to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | slew rise | 0.04020 | 0.04020 | 0.000 |
| B to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | slew fall | 0.05009 | 0.05013 | 0.016 |
| B to SUM | negative_unate | 0.01285 | 0.02521 | nldm | delay rise | 0.63826 | 0.63952 | 0.040 |
| B to SUM | negative_unate | 0.01285 | 0.02521 | nldm | delay fall | 0.48956 | 0.49244 | 0.117 |
| B to SUM | negative_unate | 0.01285 | 0.02521 | nldm | slew rise | 0.16177 | 0.16099 | 0.097 |
| B to SUM | negative_unate | 0.01285 | 0.02521 | nldm | slew fall | 0.10942 | 0.11008 | 0.121 |
| B to SUM | negative_unate | 0.01285 | 0.02521 | ccs | delay rise | 0.63826 | 0.63952 | 0.040 |
| B to SUM | negative_unate | 0.01285 | 0.02521 | ccs | delay fall | 0.48956 | 0.49244 | 0.117 |
| B to SUM | negative_unate | 0.01285 | 0.02521 | ccs | slew rise | 0.16177 | 0.16099 | 0.097 |
| B to SUM | negative_unate | 0.01285 | 0.02521 | ccs | slew fall | 0.10942 | 0.11008 | 0.121 |
| B to SUM | negative_unate | 0.01794 | 0.0165 | nldm | delay rise | 0.60478 | 0.60591 | 0.037 |
| B to SUM | negative_unate | 0.01794 | 0.0165 | nldm | delay fall | 0.46787 | 0.47028 | 0.103 |
| B to SUM | negative_unate | 0.01794 | 0.0165 | nldm | slew rise | 0.11809 | 0.11753 | 0.096 |
| B to SUM | negative_unate | 0.01794 | 0.0165 | nldm | slew fall | 0.09102 | 0.09159 | 0.125 |
| B to SUM | negative_unate | 0.01794 | 0.0165 | ccs | delay rise | 0.60478 | 0.60591 | 0.037 |
| B to SUM | negative_unate | 0.01794 | 0.0165 | ccs | delay fall | 0.46787 | 0.47028 | 0.103 |
| B to SUM | negative_unate | 0.01794 | 0.0165 | ccs | slew rise | 0.11809 | 0.11753 | 0.096 |
| B to SUM | negative_unate | 0.01794 | 0.0165 | ccs | slew fall | 0.09102 | 0.09159 | 0.125 |
| B to SUM | negative_unate | 0.01285 | 0.2099 | nldm | delay rise | 1.33242 | 1.33147 | 0.014 |
| B to SUM | negative_unate | 0.01285 | 0.2099 | nldm | delay fall | 0.82764 | 0.83028 | 0.064 |
| B to SUM | negative_unate | 0.01285 | 0.2099 | nldm | slew rise | 1.13802 | 1.13802 | 0.000 |
| B to SUM | negative_unate | 0.01285 | 0.2099 | nldm | slew fall | 0.48584 | 0.48584 | 0.000 |
| B to SUM | negative_unate | 0.01285 | 0.2099 | ccs | delay rise | 1.33242 | 1.33147 | 0.014 |
| B to SUM | negative_unate | 0.01285 | 0.2099 | ccs | delay fall | 0.82764 | 0.83028 | 0.064 |
| B to SUM | negative_unate | 0.01285 | 0.2099 | ccs | slew rise | 1.13802 | 1.13802 | 0.000 |
| B to SUM | negative_unate | 0.01285 | 0.2099 | ccs | slew fall | 0.48584 | 0.48584 | 0.000 |
| B to SUM | negative_unate | 0.01794 | 0.1374 | nldm | delay rise | 1.06337 | 1.06297 | 0.007 |
| B to SUM | negative_unate | 0.01794 | 0.1374 | nldm | delay fall | 0.70830 | 0.71071 | 0.068 |
| B to SUM | negative_unate | 0.01794 | 0.1374 | nldm | slew rise | 0.75169 | 0.75169 | 0.000 |
| B to SUM | negative_unate | 0.01794 | 0.1374 | nldm | slew fall | 0.33618 | 0.33618 | 0.000 |
| B to SUM | negative_unate | 0.01794 | 0.1374 | ccs | delay rise | 1.06337 | 1.06297 | 0.007 |
| B to SUM | negative_unate | 0.01794 | 0.1374 | ccs | delay fall | 0.70830 | 0.71071 | 0.068 |
| B to SUM | negative_unate | 0.01794 | 0.1374 | ccs | slew rise | 0.75169 | 0.75169 | 0.000 |
| B to SUM | negative_unate | 0.01794 | 0.1374 | ccs | slew fall | 0.33618 | 0.33618 | 0.000 |
| B to SUM | negative_unate | 0.32 | 0.00105 | nldm | delay rise | 0.64268 | 0.64251 | 0.005 |
| B to SUM | negative_unate | 0.32 | 0.00105 | nldm | delay fall | 0.48172 | 0.48202 | 0.013 |
| B to SUM | negative_unate | 0.32 | 0.00105 | nldm | slew rise | 0.04217 | 0.04217 | 0.000 |
| B to SUM | negative_unate | 0.32 | 0.00105 | nldm | slew fall | 0.05125 | 0.05125 | 0.000 |
| B to SUM | negative_unate | 0.32 | 0.00105 | ccs | delay rise | 0.64268 | 0.64251 | 0.005 |
| B to SUM | negative_unate | 0.32 | 0.00105 | ccs | delay fall | 0.48172 | 0.48202 | 0.013 |
| B to SUM | negative_unate | 0.32 | 0.00105 | ccs | slew rise | 0.04217 | 0.04217 | 0.000 |
| B to SUM | negative_unate | 0.32 | 0.00105 | ccs | slew fall | 0.05125 | 0.05125 | 0.000 |
| B to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | delay rise | 0.66425 | 0.66376 | 0.015 |
| B to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | delay fall | 0.49240 | 0.49236 | 0.002 |
| B to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | slew rise | 0.04027 | 0.04027 | 0.000 |
| B to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | slew fall | 0.04937 | 0.04937 | 0.000 |
| B to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | delay rise | 0.66425 | 0.66376 | 0.015 |
| B to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | delay fall | 0.49240 | 0.49236 | 0.002 |
| B to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | slew rise | 0.04027 | 0.04027 | 0.000 |
| B to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | slew fall | 0.04937 | 0.04937 | 0.000 |
| B to SUM | negative_unate | 0.32 | 0.02521 | nldm | delay rise | 0.75526 | 0.75620 | 0.025 |
| B to SUM | negative_unate | 0.32 | 0.02521 | nldm | delay fall | 0.57046 | 0.57278 | 0.081 |
| B to SUM | negative_unate | 0.32 | 0.02521 | nldm | slew rise | 0.16180 | 0.16102 | 0.096 |
| B to SUM | negative_unate | 0.32 | 0.02521 | nldm | slew fall | 0.11021 | 0.11021 | 0.000 |
| B to SUM | negative_unate | 0.32 | 0.02521 | ccs | delay rise | 0.75526 | 0.75620 | 0.025 |
| B to SUM | negative_unate | 0.32 | 0.02521 | ccs | delay fall | 0.57046 | 0.57278 | 0.081 |
| B to SUM | negative_unate | 0.32 | 0.02521 | ccs | slew rise | 0.16180 | 0.16102 | 0.096 |
| B to SUM | negative_unate | 0.32 | 0.02521 | ccs | slew fall | 0.11021 | 0.11021 | 0.000 |
| B to SUM | negative_unate | 0.3782 | 0.0165 | nldm | delay rise | 0.74478 | 0.74532 | 0.014 |
| B to SUM | negative_unate | 0.3782 | 0.0165 | nldm | delay fall | 0.56041 | 0.56164 | 0.044 |
| B to SUM | negative_unate | 0.3782 | 0.0165 | nldm | slew rise | 0.11813 | 0.11756 | 0.096 |
| B to SUM | negative_unate | 0.3782 | 0.0165 | nldm | slew fall | 0.09240 | 0.09240 | 0.000 |
| B to SUM | negative_unate | 0.3782 | 0.0165 | ccs | delay rise | 0.74478 | 0.74532 | 0.014 |
| B to SUM | negative_unate | 0.3782 | 0.0165 | ccs | delay fall | 0.56041 | 0.56164 | 0.044 |
| B to SUM | negative_unate | 0.3782 | 0.0165 | ccs | slew rise | 0.11813 | 0.11756 | 0.096 |
| B to SUM | negative_unate | 0.3782 | 0.0165 | ccs | slew fall | 0.09240 | 0.09240 | 0.000 |
| B to SUM | negative_unate | 0.32 | 0.2099 | nldm | delay rise | 1.44948 | 1.44936 | 0.002 |
| B to SUM | negative_unate | 0.32 | 0.2099 | nldm | delay fall | 0.91496 | 0.92062 | 0.123 |
| B to SUM | negative_unate | 0.32 | 0.2099 | nldm | slew rise | 1.13801 | 1.13801 | 0.000 |
| B to SUM | negative_unate | 0.32 | 0.2099 | nldm | slew fall | 0.49205 | 0.48923 | 0.116 |
| B to SUM | negative_unate | 0.32 | 0.2099 | ccs | delay rise | 1.44948 | 1.44936 | 0.002 |
| B to SUM | negative_unate | 0.32 | 0.2099 | ccs | delay fall | 0.91496 | 0.92062 | 0.123 |
| B to SUM | negative_unate | 0.32 | 0.2099 | ccs | slew rise | 1.13802 | 1.13802 | 0.000 |
| B to SUM | negative_unate | 0.32 | 0.2099 | ccs | slew fall | 0.49205 | 0.48923 | 0.116 |
| B to SUM | negative_unate | 0.3782 | 0.1374 | nldm | delay rise | 1.20353 | 1.20314 | 0.007 |
| B to SUM | negative_unate | 0.3782 | 0.1374 | nldm | delay fall | 0.80711 | 0.81494 | 0.192 |
| B to SUM | negative_unate | 0.3782 | 0.1374 | nldm | slew rise | 0.75169 | 0.75169 | 0.000 |
| B to SUM | negative_unate | 0.3782 | 0.1374 | nldm | slew fall | 0.34434 | 0.34236 | 0.116 |
| B to SUM | negative_unate | 0.3782 | 0.1374 | ccs | delay rise | 1.20353 | 1.20314 | 0.007 |
| B to SUM | negative_unate | 0.3782 | 0.1374 | ccs | delay fall | 0.80711 | 0.81494 | 0.192 |
| B to SUM | negative_unate | 0.3782 | 0.1374 | ccs | slew rise | 0.75169 | 0.75169 | 0.000 |
| B to SUM | negative_unate | 0.3782 | 0.1374 | ccs | slew fall | 0.34434 | 0.34236 | 0.116 |
| B to SUM | negative_unate | 1.12 | 0.00105 | nldm | delay rise | 0.96246 | 0.97394 | 0.236 |
| B to SUM | negative_unate | 1.12 | 0.00105 | nldm | delay fall | 0.62913 | 0.63938 | 0.321 |
| B to SUM | negative_unate | 1.12 | 0.00105 | nldm | slew rise | 0.04383 | 0.04350 | 0.150 |
| B to SUM | negative_unate | 1.12 | 0.00105 | nldm | slew fall | 0.04922 | 0.04910 | 0.050 |
| B to SUM | negative_unate | 1.12 | 0.00105 | ccs | delay rise | 0.96246 | 0.97394 | 0.236 |
| B to SUM | negative_unate | 1.12 | 0.00105 | ccs | delay fall | 0.62913 | 0.63938 | 0.321 |
| B to SUM | negative_unate | 1.12 | 0.00105 | ccs | slew rise | 0.04383 | 0.04350 | 0.150 |
| B to SUM | negative_unate | 1.12 | 0.00105 | ccs | slew fall | 0.04922 | 0.04910 | 0.050 |
| B to SUM | negative_unate | 1.323 | 0.0006871 | nldm | delay rise | 1.03759 | 1.04503 | 0.142 |
| B to SUM | negative_unate | 1.323 | 0.0006871 | nldm | delay fall | 0.65707 | 0.66340 | 0.191 |
| B to SUM | negative_unate | 1.323 | 0.0006871 | nldm | slew rise | 0.04264 | 0.04228 | 0.171 |
| B to SUM | negative_unate | 1.323 | 0.0006871 | nldm | slew fall | 0.04783 | 0.04776 | 0.027 |
| B to SUM | negative_unate | 1.323 | 0.0006871 | ccs | delay rise | 1.03759 | 1.04503 | 0.142 |
| B to SUM | negative_unate | 1.323 | 0.0006871 | ccs | delay fall | 0.65707 | 0.66340 | 0.191 |
| B to SUM | negative_unate | 1.323 | 0.0006871 | ccs | slew rise | 0.04264 | 0.04228 | 0.171 |
| B to SUM | negative_unate | 1.323 | 0.0006871 | ccs | slew fall | 0.04783 | 0.04776 | 0.027 |
| B to SUM | negative_unate | 1.12 | 0.02521 | nldm | delay rise | 1.07555 | 1.08813 | 0.231 |
| B to SUM | negative_unate | 1.12 | 0.02521 | nldm | delay fall | 0.72298 | 0.73614 | 0.358 |
| B to SUM | negative_unate | 1.12 | 0.02521 | nldm | slew rise | 0.16229 | 0.16138 | 0.112 |
| B to SUM | negative_unate | 1.12 | 0.02521 | nldm | slew fall | 0.11665 | 0.11810 | 0.245 |
| B to SUM | negative_unate | 1.12 | 0.02521 | ccs | delay rise | 1.07555 | 1.08813 | 0.231 |
| B to SUM | negative_unate | 1.12 | 0.02521 | ccs | delay fall | 0.72298 | 0.73614 | 0.358 |
| B to SUM | negative_unate | 1.12 | 0.02521 | ccs | slew rise | 0.16229 | 0.16138 | 0.112 |
| B to SUM | negative_unate | 1.12 | 0.02521 | ccs | slew fall | 0.11665 | 0.11810 | 0.245 |
| B to SUM | negative_unate | 1.323 | 0.0165 | nldm | delay rise | 1.11889 | 1.12732 | 0.149 |
| B to SUM | negative_unate | 1.323 | 0.0165 | nldm | delay fall | 0.72762 | 0.73634 | 0.237 |
| B to SUM | negative_unate | 1.323 | 0.0165 | nldm | slew rise | 0.11906 | 0.11838 | 0.115 |
| B to SUM | negative_unate | 1.323 | 0.0165 | nldm | slew fall | 0.09654 | 0.09781 | 0.261 |
| B to SUM | negative_unate | 1.323 | 0.0165 | ccs | delay rise | 1.11889 | 1.12732 | 0.149 |
| B to SUM | negative_unate | 1.323 | 0.0165 | ccs | delay fall | 0.72762 | 0.73634 | 0.237 |
| B to SUM | negative_unate | 1.323 | 0.0165 | ccs | slew rise | 0.11906 | 0.11838 | 0.115 |
| B to SUM | negative_unate | 1.323 | 0.0165 | ccs | slew fall | 0.09654 | 0.09781 | 0.261 |
| B to SUM | negative_unate | 1.12 | 0.2099 | nldm | delay rise | 1.76984 | 1.78135 | 0.129 |
| B to SUM | negative_unate | 1.12 | 0.2099 | nldm | delay fall | 1.07285 | 1.08609 | 0.244 |
| B to SUM | negative_unate | 1.12 | 0.2099 | nldm | slew rise | 1.13811 | 1.13761 | 0.009 |
| B to SUM | negative_unate | 1.12 | 0.2099 | nldm | slew fall | 0.49190 | 0.48904 | 0.117 |
| B to SUM | negative_unate | 1.12 | 0.2099 | ccs | delay rise | 1.76984 | 1.78135 | 0.129 |
| B to SUM | negative_unate | 1.12 | 0.2099 | ccs | delay fall | 1.07285 | 1.08609 | 0.244 |
| B to SUM | negative_unate | 1.12 | 0.2099 | ccs | slew rise | 1.13811 | 1.13761 | 0.009 |
| B to SUM | negative_unate | 1.12 | 0.2099 | ccs | slew fall | 0.49190 | 0.48904 | 0.117 |
| B to SUM | negative_unate | 1.323 | 0.1374 | nldm | delay rise | 1.57770 | 1.58524 | 0.095 |
| B to SUM | negative_unate | 1.323 | 0.1374 | nldm | delay fall | 0.98050 | 0.98986 | 0.189 |
| B to SUM | negative_unate | 1.323 | 0.1374 | nldm | slew rise | 0.75188 | 0.75138 | 0.013 |
| B to SUM | negative_unate | 1.323 | 0.1374 | nldm | slew fall | 0.34428 | 0.34193 | 0.138 |
| B to SUM | negative_unate | 1.323 | 0.1374 | ccs | delay rise | 1.57770 | 1.58524 | 0.095 |
| B to SUM | negative_unate | 1.323 | 0.1374 | ccs | delay fall | 0.98050 | 0.98986 | 0.189 |
| B to SUM | negative_unate | 1.323 | 0.1374 | ccs | slew rise | 0.75188 | 0.75138 | 0.013 |
| B to SUM | negative_unate | 1.323 | 0.1374 | ccs | slew fall | 0.34428 | 0.34193 | 0.138 |
| B to SUM | negative_unate | 0.1573 | 0.00105 | nldm | delay rise | 0.58001 | 0.58004 | 0.001 |
| B to SUM | negative_unate | 0.1573 | 0.00105 | nldm | delay fall | 0.44240 | 0.44268 | 0.013 |
| B to SUM | negative_unate | 0.1573 | 0.00105 | nldm | slew rise | 0.04066 | 0.04066 | 0.000 |
| B to SUM | negative_unate | 0.1573 | 0.00105 | nldm | slew fall | 0.05152 | 0.05157 | 0.020 |
| B to SUM | negative_unate | 0.1573 | 0.00105 | ccs | delay rise | 0.58001 | 0.58004 | 0.001 |
| B to SUM | negative_unate | 0.1573 | 0.00105 | ccs | delay fall | 0.44240 | 0.44268 | 0.013 |
| B to SUM | negative_unate | 0.1573 | 0.00105 | ccs | slew rise | 0.04066 | 0.04066 | 0.000 |
| B to SUM | negative_unate | 0.1573 | 0.00105 | ccs | slew fall | 0.05152 | 0.05157 | 0.020 |
| B to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | delay rise | 0.60045 | 0.60005 | 0.013 |
| B to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | delay fall | 0.45487 | 0.45511 | 0.011 |
| B to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | slew rise | 0.03949 | 0.03949 | 0.000 |
| B to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | slew fall | 0.05013 | 0.05016 | 0.014 |
| B to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | delay rise | 0.60045 | 0.60005 | 0.013 |
| B to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | delay fall | 0.45487 | 0.45511 | 0.011 |
| B to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | slew rise | 0.03949 | 0.03949 | 0.000 |
| B to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | slew fall | 0.05013 | 0.05016 | 0.014 |
| B to SUM | negative_unate | 0.1573 | 0.02521 | nldm | delay rise | 0.69068 | 0.69109 | 0.012 |
| B to SUM | negative_unate | 0.1573 | 0.02521 | nldm | delay fall | 0.53061 | 0.53348 | 0.108 |
| B to SUM | negative_unate | 0.1573 | 0.02521 | nldm | slew rise | 0.16092 | 0.16092 | 0.000 |
| B to SUM | negative_unate | 0.1573 | 0.02521 | nldm | slew fall | 0.10949 | 0.11016 | 0.122 |
| B to SUM | negative_unate | 0.1573 | 0.02521 | ccs | delay rise | 0.69068 | 0.69109 | 0.012 |
| B to SUM | negative_unate | 0.1573 | 0.02521 | ccs | delay fall | 0.53061 | 0.53348 | 0.108 |
| B to SUM | negative_unate | 0.1573 | 0.02521 | ccs | slew rise | 0.16092 | 0.16092 | 0.000 |
| B to SUM | negative_unate | 0.1573 | 0.02521 | ccs | slew fall | 0.10949 | 0.11016 | 0.122 |
| B to SUM | negative_unate | 0.2197 | 0.0165 | nldm | delay rise | 0.68007 | 0.67998 | 0.003 |
| B to SUM | negative_unate | 0.2197 | 0.0165 | nldm | delay fall | 0.52203 | 0.52440 | 0.090 |
| B to SUM | negative_unate | 0.2197 | 0.0165 | nldm | slew rise | 0.11752 | 0.11752 | 0.000 |
| B to SUM | negative_unate | 0.2197 | 0.0165 | nldm | slew fall | 0.09107 | 0.09164 | 0.123 |
| B to SUM | negative_unate | 0.2197 | 0.0165 | ccs | delay rise | 0.68007 | 0.67998 | 0.003 |
| B to SUM | negative_unate | 0.2197 | 0.0165 | ccs | delay fall | 0.52203 | 0.52440 | 0.090 |
| B to SUM | negative_unate | 0.2197 | 0.0165 | ccs | slew rise | 0.11752 | 0.11752 | 0.000 |
| B to SUM | negative_unate | 0.2197 | 0.0165 | ccs | slew fall | 0.09107 | 0.09164 | 0.123 |
| B to SUM | negative_unate | 0.1573 | 0.2099 | nldm | delay rise | 1.38521 | 1.38496 | 0.004 |
| B to SUM | negative_unate | 0.1573 | 0.2099 | nldm | delay fall | 0.87021 | 0.87150 | 0.030 |
| B to SUM | negative_unate | 0.1573 | 0.2099 | nldm | slew rise | 1.13864 | 1.13851 | 0.002 |
| B to SUM | negative_unate | 0.1573 | 0.2099 | nldm | slew fall | 0.48735 | 0.48735 | 0.000 |
| B to SUM | negative_unate | 0.1573 | 0.2099 | ccs | delay rise | 1.38521 | 1.38496 | 0.004 |
| B to SUM | negative_unate | 0.1573 | 0.2099 | ccs | delay fall | 0.87020 | 0.87150 | 0.030 |
| B to SUM | negative_unate | 0.1573 | 0.2099 | ccs | slew rise | 1.13864 | 1.13851 | 0.002 |
| B to SUM | negative_unate | 0.1573 | 0.2099 | ccs | slew fall | 0.48735 | 0.48735 | 0.000 |
| B to SUM | negative_unate | 0.2197 | 0.1374 | nldm | delay rise | 1.13874 | 1.13779 | 0.017 |
| B to SUM | negative_unate | 0.2197 | 0.1374 | nldm | delay fall | 0.76502 | 0.76512 | 0.002 |
| B to SUM | negative_unate | 0.2197 | 0.1374 | nldm | slew rise | 0.75196 | 0.75196 | 0.000 |
| B to SUM | negative_unate | 0.2197 | 0.1374 | nldm | slew fall | 0.34118 | 0.34118 | 0.000 |
| B to SUM | negative_unate | 0.2197 | 0.1374 | ccs | delay rise | 1.13874 | 1.13779 | 0.017 |
| B to SUM | negative_unate | 0.2197 | 0.1374 | ccs | delay fall | 0.76502 | 0.76512 | 0.002 |
| B to SUM | negative_unate | 0.2197 | 0.1374 | ccs | slew rise | 0.75196 | 0.75196 | 0.000 |
| B to SUM | negative_unate | 0.2197 | 0.1374 | ccs | slew fall | 0.34118 | 0.34118 | 0.000 |
| B to SUM | negative_unate | 0.836 | 0.00105 | nldm | delay rise | 0.85345 | 0.86076 | 0.170 |
| B to SUM | negative_unate | 0.836 | 0.00105 | nldm | delay fall | 0.58632 | 0.59441 | 0.272 |
| B to SUM | negative_unate | 0.836 | 0.00105 | nldm | slew rise | 0.04291 | 0.04249 | 0.199 |
| B to SUM | negative_unate | 0.836 | 0.00105 | nldm | slew fall | 0.04896 | 0.04883 | 0.052 |
| B to SUM | negative_unate | 0.836 | 0.00105 | ccs | delay rise | 0.85345 | 0.86076 | 0.170 |
| B to SUM | negative_unate | 0.836 | 0.00105 | ccs | delay fall | 0.58632 | 0.59441 | 0.272 |
| B to SUM | negative_unate | 0.836 | 0.00105 | ccs | slew rise | 0.04291 | 0.04249 | 0.199 |
| B to SUM | negative_unate | 0.836 | 0.00105 | ccs | slew fall | 0.04896 | 0.04883 | 0.052 |
| B to SUM | negative_unate | 1.168 | 0.0006871 | nldm | delay rise | 0.97776 | 0.98870 | 0.221 |
| B to SUM | negative_unate | 1.168 | 0.0006871 | nldm | delay fall | 0.63356 | 0.64322 | 0.300 |
| B to SUM | negative_unate | 1.168 | 0.0006871 | nldm | slew rise | 0.04213 | 0.04169 | 0.211 |
| B to SUM | negative_unate | 1.168 | 0.0006871 | nldm | slew fall | 0.04768 | 0.04760 | 0.035 |
| B to SUM | negative_unate | 1.168 | 0.0006871 | ccs | delay rise | 0.97776 | 0.98870 | 0.221 |
| B to SUM | negative_unate | 1.168 | 0.0006871 | ccs | delay fall | 0.63356 | 0.64322 | 0.300 |
| B to SUM | negative_unate | 1.168 | 0.0006871 | ccs | slew rise | 0.04213 | 0.04169 | 0.211 |
| B to SUM | negative_unate | 1.168 | 0.0006871 | ccs | slew fall | 0.04768 | 0.04760 | 0.035 |
| B to SUM | negative_unate | 0.836 | 0.02521 | nldm | delay rise | 0.96625 | 0.97451 | 0.170 |
| B to SUM | negative_unate | 0.836 | 0.02521 | nldm | delay fall | 0.68012 | 0.69098 | 0.314 |
| B to SUM | negative_unate | 0.836 | 0.02521 | nldm | slew rise | 0.16201 | 0.16114 | 0.109 |
| B to SUM | negative_unate | 0.836 | 0.02521 | nldm | slew fall | 0.11650 | 0.11781 | 0.223 |
| B to SUM | negative_unate | 0.836 | 0.02521 | ccs | delay rise | 0.96625 | 0.97451 | 0.170 |
| B to SUM | negative_unate | 0.836 | 0.02521 | ccs | delay fall | 0.68012 | 0.69098 | 0.314 |
| B to SUM | negative_unate | 0.836 | 0.02521 | ccs | slew rise | 0.16201 | 0.16114 | 0.109 |
| B to SUM | negative_unate | 0.836 | 0.02521 | ccs | slew fall | 0.11650 | 0.11781 | 0.223 |
| B to SUM | negative_unate | 1.168 | 0.0165 | nldm | delay rise | 1.05889 | 1.07087 | 0.224 |
| B to SUM | negative_unate | 1.168 | 0.0165 | nldm | delay fall | 0.70410 | 0.71610 | 0.335 |
| B to SUM | negative_unate | 1.168 | 0.0165 | nldm | slew rise | 0.11885 | 0.11821 | 0.109 |
| B to SUM | negative_unate | 1.168 | 0.0165 | nldm | slew fall | 0.09645 | 0.09773 | 0.262 |
| B to SUM | negative_unate | 1.168 | 0.0165 | ccs | delay rise | 1.05889 | 1.07087 | 0.224 |
| B to SUM | negative_unate | 1.168 | 0.0165 | ccs | delay fall | 0.70410 | 0.71610 | 0.335 |
| B to SUM | negative_unate | 1.168 | 0.0165 | ccs | slew rise | 0.11885 | 0.11821 | 0.109 |
| B to SUM | negative_unate | 1.168 | 0.0165 | ccs | slew fall | 0.09645 | 0.09773 | 0.262 |
| B to SUM | negative_unate | 0.836 | 0.2099 | nldm | delay rise | 1.66053 | 1.66772 | 0.086 |
| B to SUM | negative_unate | 0.836 | 0.2099 | nldm | delay fall | 1.03011 | 1.04133 | 0.215 |
| B to SUM | negative_unate | 0.836 | 0.2099 | nldm | slew rise | 1.13806 | 1.13806 | 0.000 |
| B to SUM | negative_unate | 0.836 | 0.2099 | nldm | slew fall | 0.49204 | 0.48934 | 0.110 |
| B to SUM | negative_unate | 0.836 | 0.2099 | ccs | delay rise | 1.66053 | 1.66772 | 0.086 |
| B to SUM | negative_unate | 0.836 | 0.2099 | ccs | delay fall | 1.03011 | 1.04133 | 0.215 |
| B to SUM | negative_unate | 0.836 | 0.2099 | ccs | slew rise | 1.13806 | 1.13806 | 0.000 |
| B to SUM | negative_unate | 0.836 | 0.2099 | ccs | slew fall | 0.49204 | 0.48934 | 0.110 |
| B to SUM | negative_unate | 1.168 | 0.1374 | nldm | delay rise | 1.51769 | 1.52867 | 0.144 |
| B to SUM | negative_unate | 1.168 | 0.1374 | nldm | delay fall | 0.95700 | 0.96948 | 0.258 |
| B to SUM | negative_unate | 1.168 | 0.1374 | nldm | slew rise | 0.75184 | 0.75132 | 0.014 |
| B to SUM | negative_unate | 1.168 | 0.1374 | nldm | slew fall | 0.34431 | 0.34209 | 0.130 |
| B to SUM | negative_unate | 1.168 | 0.1374 | ccs | delay rise | 1.51769 | 1.52867 | 0.144 |
| B to SUM | negative_unate | 1.168 | 0.1374 | ccs | delay fall | 0.95700 | 0.96948 | 0.258 |
| B to SUM | negative_unate | 1.168 | 0.1374 | ccs | slew rise | 0.75184 | 0.75132 | 0.014 |
| B to SUM | negative_unate | 1.168 | 0.1374 | ccs | slew fall | 0.34431 | 0.34209 | 0.130 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.00105 | nldm | delay rise | 0.52569 | 0.52585 | 0.006 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.00105 | nldm | delay fall | 0.40129 | 0.40155 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.00105 | nldm | slew rise | 0.04212 | 0.04216 | 0.019 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.00105 | nldm | slew fall | 0.05148 | 0.05153 | 0.022 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.00105 | ccs | delay rise | 0.52569 | 0.52585 | 0.006 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.00105 | ccs | delay fall | 0.40129 | 0.40155 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.00105 | ccs | slew rise | 0.04212 | 0.04216 | 0.019 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.00105 | ccs | slew fall | 0.05148 | 0.05153 | 0.022 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0006871 | nldm | delay rise | 0.52426 | 0.52436 | 0.004 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0006871 | nldm | delay fall | 0.40063 | 0.40089 | 0.012 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0006871 | nldm | slew rise | 0.04020 | 0.04023 | 0.014 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0006871 | nldm | slew fall | 0.05009 | 0.05013 | 0.016 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0006871 | ccs | delay rise | 0.52426 | 0.52436 | 0.004 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0006871 | ccs | delay fall | 0.40063 | 0.40089 | 0.012 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0006871 | ccs | slew rise | 0.04020 | 0.04023 | 0.014 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0006871 | ccs | slew fall | 0.05009 | 0.05013 | 0.016 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.02521 | nldm | delay rise | 0.63826 | 0.63952 | 0.040 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.02521 | nldm | delay fall | 0.48956 | 0.49244 | 0.117 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.02521 | nldm | slew rise | 0.16177 | 0.16099 | 0.097 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.02521 | nldm | slew fall | 0.10942 | 0.11008 | 0.121 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.02521 | ccs | delay rise | 0.63826 | 0.63952 | 0.040 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.02521 | ccs | delay fall | 0.48956 | 0.49244 | 0.117 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.02521 | ccs | slew rise | 0.16177 | 0.16099 | 0.097 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.02521 | ccs | slew fall | 0.10942 | 0.11008 | 0.121 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0165 | nldm | delay rise | 0.60478 | 0.60591 | 0.037 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0165 | nldm | delay fall | 0.46787 | 0.47028 | 0.103 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0165 | nldm | slew rise | 0.11809 | 0.11753 | 0.096 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0165 | nldm | slew fall | 0.09102 | 0.09159 | 0.125 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0165 | ccs | delay rise | 0.60478 | 0.60591 | 0.037 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0165 | ccs | delay fall | 0.46787 | 0.47028 | 0.103 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0165 | ccs | slew rise | 0.11809 | 0.11753 | 0.096 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.0165 | ccs | slew fall | 0.09102 | 0.09159 | 0.125 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.2099 | nldm | delay rise | 1.33242 | 1.33147 | 0.014 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.2099 | nldm | delay fall | 0.82764 | 0.83028 | 0.064 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.2099 | nldm | slew rise | 1.13802 | 1.13760 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.2099 | nldm | slew fall | 0.48584 | 0.48326 | 0.107 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.2099 | ccs | delay rise | 1.33242 | 1.33147 | 0.014 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.2099 | ccs | delay fall | 0.82764 | 0.83028 | 0.064 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.2099 | ccs | slew rise | 1.13802 | 1.13760 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.01285 | 0.2099 | ccs | slew fall | 0.48584 | 0.48326 | 0.107 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.1374 | nldm | delay rise | 1.06337 | 1.06297 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.1374 | nldm | delay fall | 0.70830 | 0.71071 | 0.068 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.1374 | nldm | slew rise | 0.75169 | 0.75124 | 0.012 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.1374 | nldm | slew fall | 0.33618 | 0.33415 | 0.121 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.1374 | ccs | delay rise | 1.06337 | 1.06297 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.1374 | ccs | delay fall | 0.70830 | 0.71071 | 0.068 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.1374 | ccs | slew rise | 0.75169 | 0.75124 | 0.012 |
| B to SUM | negative_unate when !A&CIN | 0.01794 | 0.1374 | ccs | slew fall | 0.33618 | 0.33415 | 0.121 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.00105 | nldm | delay rise | 0.64268 | 0.64251 | 0.005 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.00105 | nldm | delay fall | 0.48063 | 0.48202 | 0.058 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.00105 | nldm | slew rise | 0.04217 | 0.04218 | 0.008 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.00105 | nldm | slew fall | 0.05149 | 0.05160 | 0.041 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.00105 | ccs | delay rise | 0.64268 | 0.64251 | 0.005 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.00105 | ccs | delay fall | 0.48063 | 0.48202 | 0.058 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.00105 | ccs | slew rise | 0.04217 | 0.04218 | 0.008 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.00105 | ccs | slew fall | 0.05149 | 0.05160 | 0.041 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0006871 | nldm | delay rise | 0.66425 | 0.66376 | 0.015 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0006871 | nldm | delay fall | 0.48965 | 0.49236 | 0.110 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0006871 | nldm | slew rise | 0.04027 | 0.04030 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0006871 | nldm | slew fall | 0.05002 | 0.05020 | 0.070 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0006871 | ccs | delay rise | 0.66425 | 0.66376 | 0.015 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0006871 | ccs | delay fall | 0.48965 | 0.49236 | 0.110 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0006871 | ccs | slew rise | 0.04027 | 0.04030 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0006871 | ccs | slew fall | 0.05002 | 0.05020 | 0.070 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.02521 | nldm | delay rise | 0.75526 | 0.75620 | 0.025 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.02521 | nldm | delay fall | 0.56879 | 0.57278 | 0.139 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.02521 | nldm | slew rise | 0.16180 | 0.16102 | 0.096 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.02521 | nldm | slew fall | 0.10951 | 0.11017 | 0.122 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.02521 | ccs | delay rise | 0.75526 | 0.75620 | 0.025 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.02521 | ccs | delay fall | 0.56879 | 0.57278 | 0.139 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.02521 | ccs | slew rise | 0.16180 | 0.16102 | 0.096 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.02521 | ccs | slew fall | 0.10951 | 0.11017 | 0.122 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0165 | nldm | delay rise | 0.74478 | 0.74532 | 0.014 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0165 | nldm | delay fall | 0.55676 | 0.56164 | 0.174 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0165 | nldm | slew rise | 0.11813 | 0.11756 | 0.096 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0165 | nldm | slew fall | 0.09107 | 0.09167 | 0.132 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0165 | ccs | delay rise | 0.74478 | 0.74532 | 0.014 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0165 | ccs | delay fall | 0.55676 | 0.56164 | 0.174 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0165 | ccs | slew rise | 0.11813 | 0.11756 | 0.096 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.0165 | ccs | slew fall | 0.09107 | 0.09167 | 0.132 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.2099 | nldm | delay rise | 1.44948 | 1.44936 | 0.002 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.2099 | nldm | delay fall | 0.90712 | 0.91075 | 0.080 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.2099 | nldm | slew rise | 1.13801 | 1.13760 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.2099 | nldm | slew fall | 0.48605 | 0.48342 | 0.109 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.2099 | ccs | delay rise | 1.44948 | 1.44936 | 0.002 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.2099 | ccs | delay fall | 0.90712 | 0.91075 | 0.080 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.2099 | ccs | slew rise | 1.13802 | 1.13760 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.32 | 0.2099 | ccs | slew fall | 0.48605 | 0.48342 | 0.109 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.1374 | nldm | delay rise | 1.20353 | 1.20314 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.1374 | nldm | delay fall | 0.79734 | 0.80238 | 0.126 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.1374 | nldm | slew rise | 0.75169 | 0.75127 | 0.011 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.1374 | nldm | slew fall | 0.33630 | 0.33433 | 0.118 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.1374 | ccs | delay rise | 1.20353 | 1.20314 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.1374 | ccs | delay fall | 0.79734 | 0.80238 | 0.126 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.1374 | ccs | slew rise | 0.75169 | 0.75127 | 0.011 |
| B to SUM | negative_unate when !A&CIN | 0.3782 | 0.1374 | ccs | slew fall | 0.33630 | 0.33433 | 0.118 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.00105 | nldm | delay rise | 0.96246 | 0.97394 | 0.236 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.00105 | nldm | delay fall | 0.60537 | 0.61405 | 0.283 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.00105 | nldm | slew rise | 0.04383 | 0.04350 | 0.150 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.00105 | nldm | slew fall | 0.05102 | 0.05069 | 0.133 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.00105 | ccs | delay rise | 0.96246 | 0.97394 | 0.236 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.00105 | ccs | delay fall | 0.60537 | 0.61405 | 0.283 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.00105 | ccs | slew rise | 0.04383 | 0.04350 | 0.150 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.00105 | ccs | slew fall | 0.05102 | 0.05069 | 0.133 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0006871 | nldm | delay rise | 1.03759 | 1.04503 | 0.142 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0006871 | nldm | delay fall | 0.62758 | 0.63290 | 0.168 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0006871 | nldm | slew rise | 0.04264 | 0.04228 | 0.171 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0006871 | nldm | slew fall | 0.04959 | 0.04940 | 0.077 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0006871 | ccs | delay rise | 1.03759 | 1.04503 | 0.142 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0006871 | ccs | delay fall | 0.62758 | 0.63290 | 0.168 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0006871 | ccs | slew rise | 0.04264 | 0.04228 | 0.171 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0006871 | ccs | slew fall | 0.04959 | 0.04940 | 0.077 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.02521 | nldm | delay rise | 1.07555 | 1.08813 | 0.231 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.02521 | nldm | delay fall | 0.69301 | 0.70382 | 0.307 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.02521 | nldm | slew rise | 0.16229 | 0.16138 | 0.112 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.02521 | nldm | slew fall | 0.10913 | 0.10939 | 0.047 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.02521 | ccs | delay rise | 1.07555 | 1.08813 | 0.231 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.02521 | ccs | delay fall | 0.69301 | 0.70382 | 0.307 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.02521 | ccs | slew rise | 0.16229 | 0.16138 | 0.112 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.02521 | ccs | slew fall | 0.10913 | 0.10939 | 0.047 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0165 | nldm | delay rise | 1.11889 | 1.12732 | 0.149 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0165 | nldm | delay fall | 0.69413 | 0.70137 | 0.206 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0165 | nldm | slew rise | 0.11906 | 0.11838 | 0.115 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0165 | nldm | slew fall | 0.09056 | 0.09095 | 0.088 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0165 | ccs | delay rise | 1.11889 | 1.12732 | 0.149 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0165 | ccs | delay fall | 0.69413 | 0.70137 | 0.206 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0165 | ccs | slew rise | 0.11906 | 0.11838 | 0.115 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.0165 | ccs | slew fall | 0.09056 | 0.09095 | 0.088 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.2099 | nldm | delay rise | 1.76984 | 1.78135 | 0.129 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.2099 | nldm | delay fall | 1.03062 | 1.04068 | 0.193 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.2099 | nldm | slew rise | 1.13811 | 1.13761 | 0.009 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.2099 | nldm | slew fall | 0.48561 | 0.48307 | 0.105 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.2099 | ccs | delay rise | 1.76984 | 1.78135 | 0.129 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.2099 | ccs | delay fall | 1.03062 | 1.04068 | 0.193 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.2099 | ccs | slew rise | 1.13811 | 1.13761 | 0.009 |
| B to SUM | negative_unate when !A&CIN | 1.12 | 0.2099 | ccs | slew fall | 0.48561 | 0.48307 | 0.105 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.1374 | nldm | delay rise | 1.57770 | 1.58524 | 0.095 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.1374 | nldm | delay fall | 0.93383 | 0.94095 | 0.151 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.1374 | nldm | slew rise | 0.75188 | 0.75138 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.1374 | nldm | slew fall | 0.33565 | 0.33324 | 0.145 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.1374 | ccs | delay rise | 1.57770 | 1.58524 | 0.095 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.1374 | ccs | delay fall | 0.93383 | 0.94095 | 0.151 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.1374 | ccs | slew rise | 0.75188 | 0.75138 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 1.323 | 0.1374 | ccs | slew fall | 0.33565 | 0.33324 | 0.145 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.00105 | nldm | delay rise | 0.57711 | 0.57674 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.00105 | nldm | delay fall | 0.44240 | 0.44268 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.00105 | nldm | slew rise | 0.04213 | 0.04216 | 0.015 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.00105 | nldm | slew fall | 0.05152 | 0.05157 | 0.020 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.00105 | ccs | delay rise | 0.57711 | 0.57674 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.00105 | ccs | delay fall | 0.44240 | 0.44268 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.00105 | ccs | slew rise | 0.04213 | 0.04216 | 0.015 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.00105 | ccs | slew fall | 0.05152 | 0.05157 | 0.020 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0006871 | nldm | delay rise | 0.59893 | 0.59843 | 0.017 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0006871 | nldm | delay fall | 0.45487 | 0.45511 | 0.011 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0006871 | nldm | slew rise | 0.04021 | 0.04024 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0006871 | nldm | slew fall | 0.05013 | 0.05016 | 0.014 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0006871 | ccs | delay rise | 0.59893 | 0.59843 | 0.017 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0006871 | ccs | delay fall | 0.45487 | 0.45511 | 0.011 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0006871 | ccs | slew rise | 0.04021 | 0.04024 | 0.013 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0006871 | ccs | slew fall | 0.05013 | 0.05016 | 0.014 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.02521 | nldm | delay rise | 0.68968 | 0.69042 | 0.021 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.02521 | nldm | delay fall | 0.53061 | 0.53348 | 0.108 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.02521 | nldm | slew rise | 0.16178 | 0.16101 | 0.096 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.02521 | nldm | slew fall | 0.10949 | 0.11016 | 0.122 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.02521 | ccs | delay rise | 0.68968 | 0.69042 | 0.021 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.02521 | ccs | delay fall | 0.53061 | 0.53348 | 0.108 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.02521 | ccs | slew rise | 0.16178 | 0.16101 | 0.096 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.02521 | ccs | slew fall | 0.10949 | 0.11016 | 0.122 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0165 | nldm | delay rise | 0.67945 | 0.67998 | 0.015 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0165 | nldm | delay fall | 0.52203 | 0.52440 | 0.090 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0165 | nldm | slew rise | 0.11811 | 0.11754 | 0.097 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0165 | nldm | slew fall | 0.09107 | 0.09164 | 0.123 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0165 | ccs | delay rise | 0.67945 | 0.67998 | 0.015 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0165 | ccs | delay fall | 0.52203 | 0.52440 | 0.090 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0165 | ccs | slew rise | 0.11811 | 0.11754 | 0.097 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.0165 | ccs | slew fall | 0.09107 | 0.09164 | 0.123 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.2099 | nldm | delay rise | 1.38383 | 1.38353 | 0.004 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.2099 | nldm | delay fall | 0.86900 | 0.87150 | 0.057 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.2099 | nldm | slew rise | 1.13803 | 1.13760 | 0.008 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.2099 | nldm | slew fall | 0.48604 | 0.48335 | 0.111 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.2099 | ccs | delay rise | 1.38383 | 1.38353 | 0.004 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.2099 | ccs | delay fall | 0.86900 | 0.87150 | 0.057 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.2099 | ccs | slew rise | 1.13803 | 1.13760 | 0.008 |
| B to SUM | negative_unate when !A&CIN | 0.1573 | 0.2099 | ccs | slew fall | 0.48604 | 0.48335 | 0.111 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.1374 | nldm | delay rise | 1.13818 | 1.13779 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.1374 | nldm | delay fall | 0.76265 | 0.76512 | 0.065 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.1374 | nldm | slew rise | 0.75169 | 0.75126 | 0.011 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.1374 | nldm | slew fall | 0.33631 | 0.33428 | 0.122 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.1374 | ccs | delay rise | 1.13818 | 1.13779 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.1374 | ccs | delay fall | 0.76265 | 0.76512 | 0.065 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.1374 | ccs | slew rise | 0.75169 | 0.75126 | 0.011 |
| B to SUM | negative_unate when !A&CIN | 0.2197 | 0.1374 | ccs | slew fall | 0.33631 | 0.33428 | 0.122 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.00105 | nldm | delay rise | 0.85345 | 0.86076 | 0.170 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.00105 | nldm | delay fall | 0.57052 | 0.57773 | 0.250 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.00105 | nldm | slew rise | 0.04291 | 0.04249 | 0.199 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.00105 | nldm | slew fall | 0.05108 | 0.05088 | 0.078 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.00105 | ccs | delay rise | 0.85345 | 0.86076 | 0.170 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.00105 | ccs | delay fall | 0.57052 | 0.57773 | 0.250 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.00105 | ccs | slew rise | 0.04291 | 0.04249 | 0.199 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.00105 | ccs | slew fall | 0.05108 | 0.05088 | 0.078 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0006871 | nldm | delay rise | 0.97776 | 0.98870 | 0.221 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0006871 | nldm | delay fall | 0.60845 | 0.61660 | 0.264 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0006871 | nldm | slew rise | 0.04213 | 0.04169 | 0.211 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0006871 | nldm | slew fall | 0.04962 | 0.04934 | 0.113 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0006871 | ccs | delay rise | 0.97776 | 0.98870 | 0.221 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0006871 | ccs | delay fall | 0.60845 | 0.61660 | 0.264 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0006871 | ccs | slew rise | 0.04213 | 0.04169 | 0.211 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0006871 | ccs | slew fall | 0.04962 | 0.04934 | 0.113 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.02521 | nldm | delay rise | 0.96625 | 0.97451 | 0.170 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.02521 | nldm | delay fall | 0.65842 | 0.66760 | 0.275 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.02521 | nldm | slew rise | 0.16201 | 0.16114 | 0.109 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.02521 | nldm | slew fall | 0.10934 | 0.10936 | 0.003 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.02521 | ccs | delay rise | 0.96625 | 0.97451 | 0.170 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.02521 | ccs | delay fall | 0.65842 | 0.66760 | 0.275 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.02521 | ccs | slew rise | 0.16201 | 0.16114 | 0.109 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.02521 | ccs | slew fall | 0.10934 | 0.10936 | 0.003 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0165 | nldm | delay rise | 1.05889 | 1.07087 | 0.224 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0165 | nldm | delay fall | 0.67512 | 0.68507 | 0.291 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0165 | nldm | slew rise | 0.11885 | 0.11821 | 0.109 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0165 | nldm | slew fall | 0.09066 | 0.09086 | 0.042 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0165 | ccs | delay rise | 1.05889 | 1.07087 | 0.224 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0165 | ccs | delay fall | 0.67512 | 0.68507 | 0.291 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0165 | ccs | slew rise | 0.11885 | 0.11821 | 0.109 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.0165 | ccs | slew fall | 0.09066 | 0.09086 | 0.042 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.2099 | nldm | delay rise | 1.66053 | 1.66772 | 0.086 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.2099 | nldm | delay fall | 0.99642 | 1.00510 | 0.173 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.2099 | nldm | slew rise | 1.13806 | 1.13764 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.2099 | nldm | slew fall | 0.48584 | 0.48334 | 0.103 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.2099 | ccs | delay rise | 1.66053 | 1.66772 | 0.086 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.2099 | ccs | delay fall | 0.99642 | 1.00510 | 0.173 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.2099 | ccs | slew rise | 1.13806 | 1.13764 | 0.007 |
| B to SUM | negative_unate when !A&CIN | 0.836 | 0.2099 | ccs | slew fall | 0.48584 | 0.48334 | 0.103 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.1374 | nldm | delay rise | 1.51769 | 1.52867 | 0.144 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.1374 | nldm | delay fall | 0.91501 | 0.92461 | 0.208 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.1374 | nldm | slew rise | 0.75184 | 0.75132 | 0.014 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.1374 | nldm | slew fall | 0.33579 | 0.33346 | 0.140 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.1374 | ccs | delay rise | 1.51769 | 1.52867 | 0.144 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.1374 | ccs | delay fall | 0.91501 | 0.92461 | 0.208 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.1374 | ccs | slew rise | 0.75184 | 0.75132 | 0.014 |
| B to SUM | negative_unate when !A&CIN | 1.168 | 0.1374 | ccs | slew fall | 0.33579 | 0.33346 | 0.140 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.00105 | nldm | delay rise | 0.52448 | 0.52466 | 0.007 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.00105 | nldm | delay fall | 0.36865 | 0.36880 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.00105 | nldm | slew rise | 0.04025 | 0.04028 | 0.018 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.00105 | nldm | slew fall | 0.04853 | 0.04857 | 0.018 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.00105 | ccs | delay rise | 0.52448 | 0.52466 | 0.007 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.00105 | ccs | delay fall | 0.36865 | 0.36880 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.00105 | ccs | slew rise | 0.04025 | 0.04028 | 0.018 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.00105 | ccs | slew fall | 0.04853 | 0.04857 | 0.018 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0006871 | nldm | delay rise | 0.52362 | 0.52374 | 0.004 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0006871 | nldm | delay fall | 0.36775 | 0.36787 | 0.006 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0006871 | nldm | slew rise | 0.03835 | 0.03837 | 0.013 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0006871 | nldm | slew fall | 0.04694 | 0.04697 | 0.013 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0006871 | ccs | delay rise | 0.52362 | 0.52374 | 0.004 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0006871 | ccs | delay fall | 0.36775 | 0.36787 | 0.006 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0006871 | ccs | slew rise | 0.03835 | 0.03837 | 0.013 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0006871 | ccs | slew fall | 0.04694 | 0.04697 | 0.013 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.02521 | nldm | delay rise | 0.63458 | 0.63568 | 0.035 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.02521 | nldm | delay fall | 0.46225 | 0.46549 | 0.139 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.02521 | nldm | slew rise | 0.16067 | 0.15991 | 0.094 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.02521 | nldm | slew fall | 0.11611 | 0.11770 | 0.271 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.02521 | ccs | delay rise | 0.63458 | 0.63568 | 0.035 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.02521 | ccs | delay fall | 0.46225 | 0.46549 | 0.139 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.02521 | ccs | slew rise | 0.16067 | 0.15991 | 0.094 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.02521 | ccs | slew fall | 0.11611 | 0.11770 | 0.271 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0165 | nldm | delay rise | 0.60184 | 0.60283 | 0.033 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0165 | nldm | delay fall | 0.43806 | 0.44065 | 0.117 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0165 | nldm | slew rise | 0.11658 | 0.11601 | 0.098 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0165 | nldm | slew fall | 0.09583 | 0.09718 | 0.277 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0165 | ccs | delay rise | 0.60184 | 0.60283 | 0.033 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0165 | ccs | delay fall | 0.43806 | 0.44065 | 0.117 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0165 | ccs | slew rise | 0.11658 | 0.11601 | 0.098 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.0165 | ccs | slew fall | 0.09583 | 0.09718 | 0.277 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.2099 | nldm | delay rise | 1.32890 | 1.32842 | 0.007 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.2099 | nldm | delay fall | 0.81190 | 0.81543 | 0.087 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.2099 | nldm | slew rise | 1.13878 | 1.13848 | 0.005 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.2099 | nldm | slew fall | 0.49202 | 0.48927 | 0.113 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.2099 | ccs | delay rise | 1.32890 | 1.32842 | 0.007 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.2099 | ccs | delay fall | 0.81190 | 0.81543 | 0.087 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.2099 | ccs | slew rise | 1.13878 | 1.13848 | 0.005 |
| B to SUM | negative_unate when A&!CIN | 0.01285 | 0.2099 | ccs | slew fall | 0.49202 | 0.48927 | 0.113 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.1374 | nldm | delay rise | 1.06011 | 1.06014 | 0.001 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.1374 | nldm | delay fall | 0.69066 | 0.69398 | 0.096 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.1374 | nldm | slew rise | 0.75239 | 0.75210 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.1374 | nldm | slew fall | 0.34428 | 0.34234 | 0.114 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.1374 | ccs | delay rise | 1.06011 | 1.06014 | 0.001 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.1374 | ccs | delay fall | 0.69066 | 0.69398 | 0.096 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.1374 | ccs | slew rise | 0.75239 | 0.75210 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.01794 | 0.1374 | ccs | slew fall | 0.34428 | 0.34234 | 0.114 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.00105 | nldm | delay rise | 0.63917 | 0.63943 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.00105 | nldm | delay fall | 0.47140 | 0.47374 | 0.099 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.00105 | nldm | slew rise | 0.04030 | 0.04033 | 0.013 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.00105 | nldm | slew fall | 0.04856 | 0.04858 | 0.009 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.00105 | ccs | delay rise | 0.63917 | 0.63943 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.00105 | ccs | delay fall | 0.47140 | 0.47374 | 0.099 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.00105 | ccs | slew rise | 0.04030 | 0.04033 | 0.013 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.00105 | ccs | slew fall | 0.04856 | 0.04858 | 0.009 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0006871 | nldm | delay rise | 0.65732 | 0.65769 | 0.011 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0006871 | nldm | delay fall | 0.48393 | 0.48860 | 0.191 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0006871 | nldm | slew rise | 0.03843 | 0.03842 | 0.006 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0006871 | nldm | slew fall | 0.04701 | 0.04701 | 0.002 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0006871 | ccs | delay rise | 0.65732 | 0.65769 | 0.011 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0006871 | ccs | delay fall | 0.48393 | 0.48860 | 0.191 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0006871 | ccs | slew rise | 0.03843 | 0.03842 | 0.006 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0006871 | ccs | slew fall | 0.04701 | 0.04701 | 0.002 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.02521 | nldm | delay rise | 0.74931 | 0.75049 | 0.032 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.02521 | nldm | delay fall | 0.56499 | 0.57038 | 0.189 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.02521 | nldm | slew rise | 0.16070 | 0.15993 | 0.096 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.02521 | nldm | slew fall | 0.11615 | 0.11771 | 0.264 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.02521 | ccs | delay rise | 0.74931 | 0.75049 | 0.032 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.02521 | ccs | delay fall | 0.56499 | 0.57038 | 0.189 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.02521 | ccs | slew rise | 0.16070 | 0.15993 | 0.096 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.02521 | ccs | slew fall | 0.11615 | 0.11771 | 0.264 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0165 | nldm | delay rise | 0.73556 | 0.73681 | 0.034 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0165 | nldm | delay fall | 0.55428 | 0.56135 | 0.252 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0165 | nldm | slew rise | 0.11663 | 0.11605 | 0.099 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0165 | nldm | slew fall | 0.09592 | 0.09721 | 0.264 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0165 | ccs | delay rise | 0.73556 | 0.73681 | 0.034 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0165 | ccs | delay fall | 0.55428 | 0.56135 | 0.252 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0165 | ccs | slew rise | 0.11663 | 0.11605 | 0.099 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.0165 | ccs | slew fall | 0.09592 | 0.09721 | 0.264 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.2099 | nldm | delay rise | 1.44395 | 1.44436 | 0.006 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.2099 | nldm | delay fall | 0.91496 | 0.92062 | 0.123 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.2099 | nldm | slew rise | 1.13882 | 1.13852 | 0.005 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.2099 | nldm | slew fall | 0.49205 | 0.48923 | 0.116 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.2099 | ccs | delay rise | 1.44395 | 1.44436 | 0.006 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.2099 | ccs | delay fall | 0.91496 | 0.92062 | 0.123 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.2099 | ccs | slew rise | 1.13882 | 1.13852 | 0.005 |
| B to SUM | negative_unate when A&!CIN | 0.32 | 0.2099 | ccs | slew fall | 0.49205 | 0.48923 | 0.116 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.1374 | nldm | delay rise | 1.19412 | 1.19467 | 0.009 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.1374 | nldm | delay fall | 0.80711 | 0.81494 | 0.192 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.1374 | nldm | slew rise | 0.75242 | 0.75209 | 0.009 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.1374 | nldm | slew fall | 0.34434 | 0.34236 | 0.116 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.1374 | ccs | delay rise | 1.19412 | 1.19467 | 0.009 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.1374 | ccs | delay fall | 0.80711 | 0.81494 | 0.192 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.1374 | ccs | slew rise | 0.75242 | 0.75209 | 0.009 |
| B to SUM | negative_unate when A&!CIN | 0.3782 | 0.1374 | ccs | slew fall | 0.34434 | 0.34236 | 0.116 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.00105 | nldm | delay rise | 0.90416 | 0.91247 | 0.182 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.00105 | nldm | delay fall | 0.62913 | 0.63938 | 0.321 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.00105 | nldm | slew rise | 0.04148 | 0.04124 | 0.113 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.00105 | nldm | slew fall | 0.04922 | 0.04910 | 0.050 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.00105 | ccs | delay rise | 0.90416 | 0.91247 | 0.182 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.00105 | ccs | delay fall | 0.62913 | 0.63938 | 0.321 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.00105 | ccs | slew rise | 0.04148 | 0.04124 | 0.113 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.00105 | ccs | slew fall | 0.04922 | 0.04910 | 0.050 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0006871 | nldm | delay rise | 0.96450 | 0.96973 | 0.108 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0006871 | nldm | delay fall | 0.65707 | 0.66340 | 0.191 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0006871 | nldm | slew rise | 0.04002 | 0.03967 | 0.178 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0006871 | nldm | slew fall | 0.04783 | 0.04776 | 0.027 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0006871 | ccs | delay rise | 0.96450 | 0.96973 | 0.108 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0006871 | ccs | delay fall | 0.65707 | 0.66340 | 0.191 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0006871 | ccs | slew rise | 0.04002 | 0.03967 | 0.178 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0006871 | ccs | slew fall | 0.04783 | 0.04776 | 0.027 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.02521 | nldm | delay rise | 1.01444 | 1.02374 | 0.182 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.02521 | nldm | delay fall | 0.72298 | 0.73614 | 0.358 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.02521 | nldm | slew rise | 0.16084 | 0.16015 | 0.087 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.02521 | nldm | slew fall | 0.11665 | 0.11810 | 0.245 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.02521 | ccs | delay rise | 1.01444 | 1.02374 | 0.182 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.02521 | ccs | delay fall | 0.72298 | 0.73614 | 0.358 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.02521 | ccs | slew rise | 0.16084 | 0.16015 | 0.087 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.02521 | ccs | slew fall | 0.11665 | 0.11810 | 0.245 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0165 | nldm | delay rise | 1.04305 | 1.04919 | 0.117 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0165 | nldm | delay fall | 0.72762 | 0.73634 | 0.237 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0165 | nldm | slew rise | 0.11700 | 0.11632 | 0.118 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0165 | nldm | slew fall | 0.09654 | 0.09781 | 0.261 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0165 | ccs | delay rise | 1.04305 | 1.04919 | 0.117 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0165 | ccs | delay fall | 0.72762 | 0.73634 | 0.237 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0165 | ccs | slew rise | 0.11700 | 0.11632 | 0.118 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.0165 | ccs | slew fall | 0.09654 | 0.09781 | 0.261 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.2099 | nldm | delay rise | 1.70894 | 1.71754 | 0.100 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.2099 | nldm | delay fall | 1.07285 | 1.08609 | 0.244 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.2099 | nldm | slew rise | 1.13880 | 1.13851 | 0.005 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.2099 | nldm | slew fall | 0.49190 | 0.48904 | 0.117 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.2099 | ccs | delay rise | 1.70894 | 1.71754 | 0.100 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.2099 | ccs | delay fall | 1.07285 | 1.08609 | 0.244 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.2099 | ccs | slew rise | 1.13880 | 1.13851 | 0.005 |
| B to SUM | negative_unate when A&!CIN | 1.12 | 0.2099 | ccs | slew fall | 0.49190 | 0.48904 | 0.117 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.1374 | nldm | delay rise | 1.50132 | 1.50681 | 0.073 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.1374 | nldm | delay fall | 0.98050 | 0.98986 | 0.189 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.1374 | nldm | slew rise | 0.75239 | 0.75217 | 0.006 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.1374 | nldm | slew fall | 0.34428 | 0.34193 | 0.138 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.1374 | ccs | delay rise | 1.50132 | 1.50681 | 0.073 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.1374 | ccs | delay fall | 0.98050 | 0.98986 | 0.189 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.1374 | ccs | slew rise | 0.75239 | 0.75217 | 0.006 |
| B to SUM | negative_unate when A&!CIN | 1.323 | 0.1374 | ccs | slew fall | 0.34428 | 0.34193 | 0.138 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.00105 | nldm | delay rise | 0.57975 | 0.58004 | 0.010 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.00105 | nldm | delay fall | 0.41873 | 0.41898 | 0.012 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.00105 | nldm | slew rise | 0.04025 | 0.04028 | 0.012 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.00105 | nldm | slew fall | 0.04852 | 0.04856 | 0.018 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.00105 | ccs | delay rise | 0.57975 | 0.58004 | 0.010 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.00105 | ccs | delay fall | 0.41873 | 0.41898 | 0.012 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.00105 | ccs | slew rise | 0.04025 | 0.04028 | 0.012 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.00105 | ccs | slew fall | 0.04852 | 0.04856 | 0.018 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0006871 | nldm | delay rise | 0.59981 | 0.60005 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0006871 | nldm | delay fall | 0.43733 | 0.43769 | 0.017 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0006871 | nldm | slew rise | 0.03837 | 0.03840 | 0.014 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0006871 | nldm | slew fall | 0.04694 | 0.04697 | 0.011 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0006871 | ccs | delay rise | 0.59981 | 0.60005 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0006871 | ccs | delay fall | 0.43733 | 0.43769 | 0.017 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0006871 | ccs | slew rise | 0.03837 | 0.03840 | 0.014 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0006871 | ccs | slew fall | 0.04694 | 0.04697 | 0.011 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.02521 | nldm | delay rise | 0.68988 | 0.69109 | 0.035 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.02521 | nldm | delay fall | 0.51233 | 0.51565 | 0.129 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.02521 | nldm | slew rise | 0.16068 | 0.15993 | 0.094 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.02521 | nldm | slew fall | 0.11611 | 0.11770 | 0.271 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.02521 | ccs | delay rise | 0.68988 | 0.69109 | 0.035 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.02521 | ccs | delay fall | 0.51233 | 0.51565 | 0.129 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.02521 | ccs | slew rise | 0.16068 | 0.15993 | 0.094 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.02521 | ccs | slew fall | 0.11611 | 0.11770 | 0.271 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0165 | nldm | delay rise | 0.67804 | 0.67915 | 0.033 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0165 | nldm | delay fall | 0.50763 | 0.51046 | 0.111 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0165 | nldm | slew rise | 0.11660 | 0.11602 | 0.099 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0165 | nldm | slew fall | 0.09584 | 0.09718 | 0.276 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0165 | ccs | delay rise | 0.67804 | 0.67915 | 0.033 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0165 | ccs | delay fall | 0.50763 | 0.51046 | 0.111 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0165 | ccs | slew rise | 0.11660 | 0.11602 | 0.099 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.0165 | ccs | slew fall | 0.09584 | 0.09718 | 0.276 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.2099 | nldm | delay rise | 1.38451 | 1.38496 | 0.006 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.2099 | nldm | delay fall | 0.86224 | 0.86585 | 0.083 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.2099 | nldm | slew rise | 1.13881 | 1.13851 | 0.005 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.2099 | nldm | slew fall | 0.49202 | 0.48928 | 0.112 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.2099 | ccs | delay rise | 1.38451 | 1.38496 | 0.006 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.2099 | ccs | delay fall | 0.86224 | 0.86585 | 0.083 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.2099 | ccs | slew rise | 1.13881 | 1.13851 | 0.005 |
| B to SUM | negative_unate when A&!CIN | 0.1573 | 0.2099 | ccs | slew fall | 0.49202 | 0.48928 | 0.112 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.1374 | nldm | delay rise | 1.13659 | 1.13702 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.1374 | nldm | delay fall | 0.76043 | 0.76404 | 0.095 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.1374 | nldm | slew rise | 0.75241 | 0.75210 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.1374 | nldm | slew fall | 0.34429 | 0.34227 | 0.118 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.1374 | ccs | delay rise | 1.13659 | 1.13702 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.1374 | ccs | delay fall | 0.76043 | 0.76404 | 0.095 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.1374 | ccs | slew rise | 0.75241 | 0.75210 | 0.008 |
| B to SUM | negative_unate when A&!CIN | 0.2197 | 0.1374 | ccs | slew fall | 0.34429 | 0.34227 | 0.118 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.00105 | nldm | delay rise | 0.81602 | 0.82234 | 0.154 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.00105 | nldm | delay fall | 0.58632 | 0.59441 | 0.272 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.00105 | nldm | slew rise | 0.04088 | 0.04083 | 0.024 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.00105 | nldm | slew fall | 0.04896 | 0.04883 | 0.052 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.00105 | ccs | delay rise | 0.81602 | 0.82234 | 0.154 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.00105 | ccs | delay fall | 0.58632 | 0.59441 | 0.272 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.00105 | ccs | slew rise | 0.04088 | 0.04083 | 0.024 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.00105 | ccs | slew fall | 0.04896 | 0.04883 | 0.052 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0006871 | nldm | delay rise | 0.91612 | 0.92397 | 0.170 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0006871 | nldm | delay fall | 0.63356 | 0.64322 | 0.300 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0006871 | nldm | slew rise | 0.03969 | 0.03977 | 0.039 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0006871 | nldm | slew fall | 0.04768 | 0.04760 | 0.035 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0006871 | ccs | delay rise | 0.91612 | 0.92397 | 0.170 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0006871 | ccs | delay fall | 0.63356 | 0.64322 | 0.300 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0006871 | ccs | slew rise | 0.03969 | 0.03977 | 0.039 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0006871 | ccs | slew fall | 0.04768 | 0.04760 | 0.035 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.02521 | nldm | delay rise | 0.92623 | 0.93352 | 0.156 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.02521 | nldm | delay fall | 0.68012 | 0.69098 | 0.314 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.02521 | nldm | slew rise | 0.16079 | 0.16005 | 0.092 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.02521 | nldm | slew fall | 0.11650 | 0.11781 | 0.223 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.02521 | ccs | delay rise | 0.92623 | 0.93352 | 0.156 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.02521 | ccs | delay fall | 0.68012 | 0.69098 | 0.314 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.02521 | ccs | slew rise | 0.16079 | 0.16005 | 0.092 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.02521 | ccs | slew fall | 0.11650 | 0.11781 | 0.223 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0165 | nldm | delay rise | 0.99460 | 1.00333 | 0.174 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0165 | nldm | delay fall | 0.70410 | 0.71610 | 0.335 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0165 | nldm | slew rise | 0.11693 | 0.11631 | 0.106 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0165 | nldm | slew fall | 0.09645 | 0.09773 | 0.262 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0165 | ccs | delay rise | 0.99460 | 1.00333 | 0.174 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0165 | ccs | delay fall | 0.70410 | 0.71610 | 0.335 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0165 | ccs | slew rise | 0.11693 | 0.11631 | 0.106 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.0165 | ccs | slew fall | 0.09645 | 0.09773 | 0.262 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.2099 | nldm | delay rise | 1.62084 | 1.62744 | 0.081 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.2099 | nldm | delay fall | 1.03011 | 1.04133 | 0.215 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.2099 | nldm | slew rise | 1.13881 | 1.13854 | 0.005 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.2099 | nldm | slew fall | 0.49204 | 0.48934 | 0.110 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.2099 | ccs | delay rise | 1.62084 | 1.62744 | 0.081 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.2099 | ccs | delay fall | 1.03011 | 1.04133 | 0.215 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.2099 | ccs | slew rise | 1.13881 | 1.13854 | 0.005 |
| B to SUM | negative_unate when A&!CIN | 0.836 | 0.2099 | ccs | slew fall | 0.49204 | 0.48934 | 0.110 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.1374 | nldm | delay rise | 1.45295 | 1.46111 | 0.112 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.1374 | nldm | delay fall | 0.95700 | 0.96948 | 0.258 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.1374 | nldm | slew rise | 0.75240 | 0.75215 | 0.007 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.1374 | nldm | slew fall | 0.34431 | 0.34209 | 0.130 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.1374 | ccs | delay rise | 1.45295 | 1.46111 | 0.112 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.1374 | ccs | delay fall | 0.95700 | 0.96948 | 0.258 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.1374 | ccs | slew rise | 0.75240 | 0.75215 | 0.007 |
| B to SUM | negative_unate when A&!CIN | 1.168 | 0.1374 | ccs | slew fall | 0.34431 | 0.34209 | 0.130 |
| CIN to COUT | positive_unate | 0.01285 | 0.001052 | nldm | delay rise | 0.15261 | 0.15275 | 0.019 |
| CIN to COUT | positive_unate | 0.01285 | 0.001052 | nldm | delay fall | 0.29941 | 0.29958 | 0.011 |
| CIN to COUT | positive_unate | 0.01285 | 0.001052 | nldm | slew rise | 0.03577 | 0.03583 | 0.029 |
| CIN to COUT | positive_unate | 0.01285 | 0.001052 | nldm | slew fall | 0.05304 | 0.05314 | 0.039 |
| CIN to COUT | positive_unate | 0.01285 | 0.001052 | ccs | delay rise | 0.15261 | 0.15275 | 0.019 |
| CIN to COUT | positive_unate | 0.01285 | 0.001052 | ccs | delay fall | 0.29941 | 0.29958 | 0.011 |
| CIN to COUT | positive_unate | 0.01285 | 0.001052 | ccs | slew rise | 0.03577 | 0.03583 | 0.029 |
| CIN to COUT | positive_unate | 0.01285 | 0.001052 | ccs | slew fall | 0.05304 | 0.05314 | 0.039 |
| CIN to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | delay rise | 0.15157 | 0.15168 | 0.014 |
| CIN to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | delay fall | 0.29750 | 0.29760 | 0.006 |
| CIN to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | slew rise | 0.03359 | 0.03363 | 0.024 |
| CIN to COUT | positive_unate | 0.01794 | 0.0006876 | nldm | slew fall | 0.05111 | 0.05118 | 0.028 |
| CIN to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | delay rise | 0.15157 | 0.15168 | 0.014 |
| CIN to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | delay fall | 0.29750 | 0.29760 | 0.006 |
| CIN to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | slew rise | 0.03359 | 0.03363 | 0.024 |
| CIN to COUT | positive_unate | 0.01794 | 0.0006876 | ccs | slew fall | 0.05111 | 0.05118 | 0.028 |
| CIN to COUT | positive_unate | 0.01285 | 0.02546 | nldm | delay rise | 0.26552 | 0.26683 | 0.099 |
| CIN to COUT | positive_unate | 0.01285 | 0.02546 | nldm | delay fall | 0.40420 | 0.40770 | 0.172 |
| CIN to COUT | positive_unate | 0.01285 | 0.02546 | nldm | slew rise | 0.15894 | 0.15894 | 0.000 |
| CIN to COUT | positive_unate | 0.01285 | 0.02546 | nldm | slew fall | 0.12113 | 0.12243 | 0.212 |
| CIN to COUT | positive_unate | 0.01285 | 0.02546 | ccs | delay rise | 0.26552 | 0.26683 | 0.099 |
| CIN to COUT | positive_unate | 0.01285 | 0.02546 | ccs | delay fall | 0.40420 | 0.40770 | 0.172 |
| CIN to COUT | positive_unate | 0.01285 | 0.02546 | ccs | slew rise | 0.15894 | 0.15894 | 0.000 |
| CIN to COUT | positive_unate | 0.01285 | 0.02546 | ccs | slew fall | 0.12113 | 0.12243 | 0.212 |
| CIN to COUT | positive_unate | 0.01794 | 0.01665 | nldm | delay rise | 0.23194 | 0.23311 | 0.101 |
| CIN to COUT | positive_unate | 0.01794 | 0.01665 | nldm | delay fall | 0.37799 | 0.38083 | 0.149 |
| CIN to COUT | positive_unate | 0.01794 | 0.01665 | nldm | slew rise | 0.11488 | 0.11488 | 0.000 |
| CIN to COUT | positive_unate | 0.01794 | 0.01665 | nldm | slew fall | 0.10076 | 0.10180 | 0.204 |
| CIN to COUT | positive_unate | 0.01794 | 0.01665 | ccs | delay rise | 0.23194 | 0.23311 | 0.101 |
| CIN to COUT | positive_unate | 0.01794 | 0.01665 | ccs | delay fall | 0.37799 | 0.38083 | 0.149 |
| CIN to COUT | positive_unate | 0.01794 | 0.01665 | ccs | slew rise | 0.11488 | 0.11488 | 0.000 |
| CIN to COUT | positive_unate | 0.01794 | 0.01665 | ccs | slew fall | 0.10076 | 0.10180 | 0.204 |
| CIN to COUT | positive_unate | 0.01285 | 0.213 | nldm | delay rise | 0.96850 | 0.96941 | 0.019 |
| CIN to COUT | positive_unate | 0.01285 | 0.213 | nldm | delay fall | 0.77051 | 0.77401 | 0.091 |
| CIN to COUT | positive_unate | 0.01285 | 0.213 | nldm | slew rise | 1.14259 | 1.14307 | 0.008 |
| CIN to COUT | positive_unate | 0.01285 | 0.213 | nldm | slew fall | 0.51084 | 0.51084 | 0.000 |
| CIN to COUT | positive_unate | 0.01285 | 0.213 | ccs | delay rise | 0.96850 | 0.96941 | 0.019 |
| CIN to COUT | positive_unate | 0.01285 | 0.213 | ccs | delay fall | 0.77051 | 0.77401 | 0.091 |
| CIN to COUT | positive_unate | 0.01285 | 0.213 | ccs | slew rise | 1.14259 | 1.14307 | 0.008 |
| CIN to COUT | positive_unate | 0.01285 | 0.213 | ccs | slew fall | 0.51084 | 0.51084 | 0.000 |
| CIN to COUT | positive_unate | 0.01794 | 0.1393 | nldm | delay rise | 0.69641 | 0.69728 | 0.025 |
| CIN to COUT | positive_unate | 0.01794 | 0.1393 | nldm | delay fall | 0.64399 | 0.64810 | 0.127 |
| CIN to COUT | positive_unate | 0.01794 | 0.1393 | nldm | slew rise | 0.75438 | 0.75438 | 0.000 |
| CIN to COUT | positive_unate | 0.01794 | 0.1393 | nldm | slew fall | 0.35766 | 0.35766 | 0.000 |
| CIN to COUT | positive_unate | 0.01794 | 0.1393 | ccs | delay rise | 0.69641 | 0.69728 | 0.025 |
| CIN to COUT | positive_unate | 0.01794 | 0.1393 | ccs | delay fall | 0.64399 | 0.64810 | 0.127 |
| CIN to COUT | positive_unate | 0.01794 | 0.1393 | ccs | slew rise | 0.75438 | 0.75438 | 0.000 |
| CIN to COUT | positive_unate | 0.01794 | 0.1393 | ccs | slew fall | 0.35766 | 0.35766 | 0.000 |
| CIN to COUT | positive_unate | 0.32 | 0.001052 | nldm | delay rise | 0.25763 | 0.25886 | 0.095 |
| CIN to COUT | positive_unate | 0.32 | 0.001052 | nldm | delay fall | 0.41934 | 0.41940 | 0.003 |
| CIN to COUT | positive_unate | 0.32 | 0.001052 | nldm | slew rise | 0.03784 | 0.03797 | 0.065 |
| CIN to COUT | positive_unate | 0.32 | 0.001052 | nldm | slew fall | 0.05299 | 0.05310 | 0.040 |
| CIN to COUT | positive_unate | 0.32 | 0.001052 | ccs | delay rise | 0.25763 | 0.25886 | 0.095 |
| CIN to COUT | positive_unate | 0.32 | 0.001052 | ccs | delay fall | 0.41934 | 0.41940 | 0.003 |
| CIN to COUT | positive_unate | 0.32 | 0.001052 | ccs | slew rise | 0.03784 | 0.03797 | 0.065 |
| CIN to COUT | positive_unate | 0.32 | 0.001052 | ccs | slew fall | 0.05299 | 0.05310 | 0.040 |
| CIN to COUT | positive_unate | 0.3782 | 0.0006876 | nldm | delay rise | 0.27060 | 0.27190 | 0.096 |
| CIN to COUT | positive_unate | 0.3782 | 0.0006876 | nldm | delay fall | 0.44049 | 0.44048 | 0.000 |
| CIN to COUT | positive_unate | 0.3782 | 0.0006876 | nldm | slew rise | 0.03721 | 0.03726 | 0.026 |
| CIN to COUT | positive_unate | 0.3782 | 0.0006876 | nldm | slew fall | 0.05104 | 0.05111 | 0.029 |
| CIN to COUT | positive_unate | 0.3782 | 0.0006876 | ccs | delay rise | 0.27060 | 0.27190 | 0.096 |
| CIN to COUT | positive_unate | 0.3782 | 0.0006876 | ccs | delay fall | 0.44049 | 0.44048 | 0.000 |
| CIN to COUT | positive_unate | 0.3782 | 0.0006876 | ccs | slew rise | 0.03721 | 0.03726 | 0.026 |
| CIN to COUT | positive_unate | 0.3782 | 0.0006876 | ccs | slew fall | 0.05104 | 0.05111 | 0.029 |
| CIN to COUT | positive_unate | 0.32 | 0.02546 | nldm | delay rise | 0.37105 | 0.37334 | 0.123 |
| CIN to COUT | positive_unate | 0.32 | 0.02546 | nldm | delay fall | 0.52393 | 0.52731 | 0.128 |
| CIN to COUT | positive_unate | 0.32 | 0.02546 | nldm | slew rise | 0.15960 | 0.15960 | 0.000 |
| CIN to COUT | positive_unate | 0.32 | 0.02546 | nldm | slew fall | 0.12119 | 0.12252 | 0.216 |
| CIN to COUT | positive_unate | 0.32 | 0.02546 | ccs | delay rise | 0.37105 | 0.37334 | 0.123 |
| CIN to COUT | positive_unate | 0.32 | 0.02546 | ccs | delay fall | 0.52393 | 0.52731 | 0.128 |
| CIN to COUT | positive_unate | 0.32 | 0.02546 | ccs | slew rise | 0.15960 | 0.15960 | 0.000 |
| CIN to COUT | positive_unate | 0.32 | 0.02546 | ccs | slew fall | 0.12119 | 0.12252 | 0.216 |
| CIN to COUT | positive_unate | 0.3782 | 0.01665 | nldm | delay rise | 0.35263 | 0.35509 | 0.139 |
| CIN to COUT | positive_unate | 0.3782 | 0.01665 | nldm | delay fall | 0.52075 | 0.52347 | 0.104 |
| CIN to COUT | positive_unate | 0.3782 | 0.01665 | nldm | slew rise | 0.11675 | 0.11675 | 0.000 |
| CIN to COUT | positive_unate | 0.3782 | 0.01665 | nldm | slew fall | 0.10082 | 0.10188 | 0.209 |
| CIN to COUT | positive_unate | 0.3782 | 0.01665 | ccs | delay rise | 0.35263 | 0.35509 | 0.139 |
| CIN to COUT | positive_unate | 0.3782 | 0.01665 | ccs | delay fall | 0.52075 | 0.52347 | 0.104 |
| CIN to COUT | positive_unate | 0.3782 | 0.01665 | ccs | slew rise | 0.11675 | 0.11675 | 0.000 |
| CIN to COUT | positive_unate | 0.3782 | 0.01665 | ccs | slew fall | 0.10082 | 0.10188 | 0.209 |
| CIN to COUT | positive_unate | 0.32 | 0.213 | nldm | delay rise | 1.07455 | 1.07631 | 0.033 |
| CIN to COUT | positive_unate | 0.32 | 0.213 | nldm | delay fall | 0.89041 | 0.89448 | 0.091 |
| CIN to COUT | positive_unate | 0.32 | 0.213 | nldm | slew rise | 1.14254 | 1.14297 | 0.007 |
| CIN to COUT | positive_unate | 0.32 | 0.213 | nldm | slew fall | 0.51087 | 0.51087 | 0.000 |
| CIN to COUT | positive_unate | 0.32 | 0.213 | ccs | delay rise | 1.07455 | 1.07631 | 0.033 |
| CIN to COUT | positive_unate | 0.32 | 0.213 | ccs | delay fall | 0.89041 | 0.89448 | 0.091 |
| CIN to COUT | positive_unate | 0.32 | 0.213 | ccs | slew rise | 1.14254 | 1.14297 | 0.007 |
| CIN to COUT | positive_unate | 0.32 | 0.213 | ccs | slew fall | 0.51087 | 0.51087 | 0.000 |
| CIN to COUT | positive_unate | 0.3782 | 0.1393 | nldm | delay rise | 0.81759 | 0.81964 | 0.050 |
| CIN to COUT | positive_unate | 0.3782 | 0.1393 | nldm | delay fall | 0.78694 | 0.79096 | 0.102 |
| CIN to COUT | positive_unate | 0.3782 | 0.1393 | nldm | slew rise | 0.75437 | 0.75437 | 0.000 |
| CIN to COUT | positive_unate | 0.3782 | 0.1393 | nldm | slew fall | 0.35770 | 0.35770 | 0.000 |
| CIN to COUT | positive_unate | 0.3782 | 0.1393 | ccs | delay rise | 0.81759 | 0.81964 | 0.050 |
| CIN to COUT | positive_unate | 0.3782 | 0.1393 | ccs | delay fall | 0.78694 | 0.79096 | 0.102 |
| CIN to COUT | positive_unate | 0.3782 | 0.1393 | ccs | slew rise | 0.75437 | 0.75437 | 0.000 |
| CIN to COUT | positive_unate | 0.3782 | 0.1393 | ccs | slew fall | 0.35770 | 0.35770 | 0.000 |
| CIN to COUT | positive_unate | 1.12 | 0.001052 | nldm | delay rise | 0.39446 | 0.39700 | 0.128 |
| CIN to COUT | positive_unate | 1.12 | 0.001052 | nldm | delay fall | 0.72683 | 0.73008 | 0.089 |
| CIN to COUT | positive_unate | 1.12 | 0.001052 | nldm | slew rise | 0.05701 | 0.05738 | 0.130 |
| CIN to COUT | positive_unate | 1.12 | 0.001052 | nldm | slew fall | 0.06797 | 0.06831 | 0.099 |
| CIN to COUT | positive_unate | 1.12 | 0.001052 | ccs | delay rise | 0.39446 | 0.39700 | 0.128 |
| CIN to COUT | positive_unate | 1.12 | 0.001052 | ccs | delay fall | 0.72683 | 0.73008 | 0.089 |
| CIN to COUT | positive_unate | 1.12 | 0.001052 | ccs | slew rise | 0.05701 | 0.05738 | 0.130 |
| CIN to COUT | positive_unate | 1.12 | 0.001052 | ccs | slew fall | 0.06797 | 0.06831 | 0.099 |
| CIN to COUT | positive_unate | 1.323 | 0.0006876 | nldm | delay rise | 0.40947 | 0.41211 | 0.128 |
| CIN to COUT | positive_unate | 1.323 | 0.0006876 | nldm | delay fall | 0.78551 | 0.78897 | 0.088 |
| CIN to COUT | positive_unate | 1.323 | 0.0006876 | nldm | slew rise | 0.05844 | 0.05875 | 0.105 |
| CIN to COUT | positive_unate | 1.323 | 0.0006876 | nldm | slew fall | 0.07110 | 0.07142 | 0.088 |
| CIN to COUT | positive_unate | 1.323 | 0.0006876 | ccs | delay rise | 0.40947 | 0.41211 | 0.128 |
| CIN to COUT | positive_unate | 1.323 | 0.0006876 | ccs | delay fall | 0.78551 | 0.78897 | 0.088 |
| CIN to COUT | positive_unate | 1.323 | 0.0006876 | ccs | slew rise | 0.05844 | 0.05875 | 0.105 |
| CIN to COUT | positive_unate | 1.323 | 0.0006876 | ccs | slew fall | 0.07110 | 0.07142 | 0.088 |
| CIN to COUT | positive_unate | 1.12 | 0.02546 | nldm | delay rise | 0.52325 | 0.52773 | 0.170 |
| CIN to COUT | positive_unate | 1.12 | 0.02546 | nldm | delay fall | 0.84321 | 0.85059 | 0.174 |
| CIN to COUT | positive_unate | 1.12 | 0.02546 | nldm | slew rise | 0.17025 | 0.17025 | 0.000 |
| CIN to COUT | positive_unate | 1.12 | 0.02546 | nldm | slew fall | 0.13381 | 0.13508 | 0.188 |
| CIN to COUT | positive_unate | 1.12 | 0.02546 | ccs | delay rise | 0.52325 | 0.52773 | 0.170 |
| CIN to COUT | positive_unate | 1.12 | 0.02546 | ccs | delay fall | 0.84321 | 0.85059 | 0.174 |
| CIN to COUT | positive_unate | 1.12 | 0.02546 | ccs | slew rise | 0.17025 | 0.17025 | 0.000 |
| CIN to COUT | positive_unate | 1.12 | 0.02546 | ccs | slew fall | 0.13381 | 0.13508 | 0.188 |
| CIN to COUT | positive_unate | 1.323 | 0.01665 | nldm | delay rise | 0.50939 | 0.51416 | 0.185 |
| CIN to COUT | positive_unate | 1.323 | 0.01665 | nldm | delay fall | 0.88051 | 0.88779 | 0.164 |
| CIN to COUT | positive_unate | 1.323 | 0.01665 | nldm | slew rise | 0.13297 | 0.13297 | 0.000 |
| CIN to COUT | positive_unate | 1.323 | 0.01665 | nldm | slew fall | 0.12108 | 0.12225 | 0.191 |
| CIN to COUT | positive_unate | 1.323 | 0.01665 | ccs | delay rise | 0.50939 | 0.51416 | 0.185 |
| CIN to COUT | positive_unate | 1.323 | 0.01665 | ccs | delay fall | 0.88051 | 0.88779 | 0.164 |
| CIN to COUT | positive_unate | 1.323 | 0.01665 | ccs | slew rise | 0.13297 | 0.13297 | 0.000 |
| CIN to COUT | positive_unate | 1.323 | 0.01665 | ccs | slew fall | 0.12108 | 0.12225 | 0.191 |
| CIN to COUT | positive_unate | 1.12 | 0.213 | nldm | delay rise | 1.22979 | 1.23304 | 0.053 |
| CIN to COUT | positive_unate | 1.12 | 0.213 | nldm | delay fall | 1.21517 | 1.22317 | 0.131 |
| CIN to COUT | positive_unate | 1.12 | 0.213 | nldm | slew rise | 1.14401 | 1.14414 | 0.002 |
| CIN to COUT | positive_unate | 1.12 | 0.213 | nldm | slew fall | 0.51370 | 0.51370 | 0.000 |
| CIN to COUT | positive_unate | 1.12 | 0.213 | ccs | delay rise | 1.22979 | 1.23304 | 0.053 |
| CIN to COUT | positive_unate | 1.12 | 0.213 | ccs | delay fall | 1.21517 | 1.22317 | 0.131 |
| CIN to COUT | positive_unate | 1.12 | 0.213 | ccs | slew rise | 1.14401 | 1.14414 | 0.002 |
| CIN to COUT | positive_unate | 1.12 | 0.213 | ccs | slew fall | 0.51370 | 0.51370 | 0.000 |
| CIN to COUT | positive_unate | 1.323 | 0.1393 | nldm | delay rise | 0.97958 | 0.98322 | 0.074 |
| CIN to COUT | positive_unate | 1.323 | 0.1393 | nldm | delay fall | 1.15961 | 1.16854 | 0.153 |
| CIN to COUT | positive_unate | 1.323 | 0.1393 | nldm | slew rise | 0.75742 | 0.75742 | 0.000 |
| CIN to COUT | positive_unate | 1.323 | 0.1393 | nldm | slew fall | 0.36606 | 0.36606 | 0.000 |
| CIN to COUT | positive_unate | 1.323 | 0.1393 | ccs | delay rise | 0.97958 | 0.98322 | 0.074 |
| CIN to COUT | positive_unate | 1.323 | 0.1393 | ccs | delay fall | 1.15961 | 1.16854 | 0.153 |
| CIN to COUT | positive_unate | 1.323 | 0.1393 | ccs | slew rise | 0.75742 | 0.75742 | 0.000 |
| CIN to COUT | positive_unate | 1.323 | 0.1393 | ccs | slew fall | 0.36606 | 0.36606 | 0.000 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.001052 | nldm | delay rise | 0.14812 | 0.14828 | 0.022 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.001052 | nldm | delay fall | 0.29941 | 0.29958 | 0.011 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.001052 | nldm | slew rise | 0.03833 | 0.03839 | 0.031 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.001052 | nldm | slew fall | 0.05304 | 0.05314 | 0.039 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.001052 | ccs | delay rise | 0.14812 | 0.14828 | 0.022 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.001052 | ccs | delay fall | 0.29941 | 0.29958 | 0.011 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.001052 | ccs | slew rise | 0.03833 | 0.03839 | 0.031 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.001052 | ccs | slew fall | 0.05304 | 0.05314 | 0.039 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.0006876 | nldm | delay rise | 0.14687 | 0.14699 | 0.016 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.0006876 | nldm | delay fall | 0.29750 | 0.29760 | 0.006 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.0006876 | nldm | slew rise | 0.03613 | 0.03618 | 0.024 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.0006876 | nldm | slew fall | 0.05111 | 0.05118 | 0.028 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.0006876 | ccs | delay rise | 0.14687 | 0.14699 | 0.016 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.0006876 | ccs | delay fall | 0.29750 | 0.29760 | 0.006 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.0006876 | ccs | slew rise | 0.03613 | 0.03618 | 0.024 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.0006876 | ccs | slew fall | 0.05111 | 0.05118 | 0.028 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.02546 | nldm | delay rise | 0.26468 | 0.26627 | 0.119 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.02546 | nldm | delay fall | 0.40420 | 0.40770 | 0.172 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.02546 | nldm | slew rise | 0.16113 | 0.16069 | 0.054 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.02546 | nldm | slew fall | 0.12113 | 0.12243 | 0.212 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.02546 | ccs | delay rise | 0.26468 | 0.26627 | 0.119 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.02546 | ccs | delay fall | 0.40420 | 0.40770 | 0.172 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.02546 | ccs | slew rise | 0.16113 | 0.16069 | 0.054 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.02546 | ccs | slew fall | 0.12113 | 0.12243 | 0.212 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.01665 | nldm | delay rise | 0.23051 | 0.23191 | 0.121 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.01665 | nldm | delay fall | 0.37799 | 0.38083 | 0.149 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.01665 | nldm | slew rise | 0.11740 | 0.11710 | 0.052 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.01665 | nldm | slew fall | 0.10076 | 0.10180 | 0.204 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.01665 | ccs | delay rise | 0.23051 | 0.23191 | 0.121 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.01665 | ccs | delay fall | 0.37799 | 0.38083 | 0.149 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.01665 | ccs | slew rise | 0.11740 | 0.11710 | 0.052 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.01665 | ccs | slew fall | 0.10076 | 0.10180 | 0.204 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.213 | nldm | delay rise | 0.96821 | 0.96921 | 0.021 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.213 | nldm | delay fall | 0.76928 | 0.77340 | 0.106 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.213 | nldm | slew rise | 1.14266 | 1.14310 | 0.008 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.213 | nldm | slew fall | 0.50692 | 0.50451 | 0.096 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.213 | ccs | delay rise | 0.96821 | 0.96921 | 0.021 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.213 | ccs | delay fall | 0.76928 | 0.77340 | 0.106 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.213 | ccs | slew rise | 1.14266 | 1.14310 | 0.008 |
| CIN to COUT | positive_unate when !A&B | 0.01285 | 0.213 | ccs | slew fall | 0.50692 | 0.50451 | 0.096 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.1393 | nldm | delay rise | 0.69609 | 0.69708 | 0.029 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.1393 | nldm | delay fall | 0.64359 | 0.64810 | 0.139 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.1393 | nldm | slew rise | 0.75448 | 0.75431 | 0.004 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.1393 | nldm | slew fall | 0.35632 | 0.35468 | 0.093 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.1393 | ccs | delay rise | 0.69609 | 0.69708 | 0.029 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.1393 | ccs | delay fall | 0.64359 | 0.64810 | 0.139 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.1393 | ccs | slew rise | 0.75448 | 0.75431 | 0.004 |
| CIN to COUT | positive_unate when !A&B | 0.01794 | 0.1393 | ccs | slew fall | 0.35632 | 0.35468 | 0.093 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.001052 | nldm | delay rise | 0.25186 | 0.25309 | 0.097 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.001052 | nldm | delay fall | 0.41934 | 0.41940 | 0.003 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.001052 | nldm | slew rise | 0.04133 | 0.04144 | 0.049 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.001052 | nldm | slew fall | 0.05299 | 0.05310 | 0.040 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.001052 | ccs | delay rise | 0.25186 | 0.25309 | 0.097 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.001052 | ccs | delay fall | 0.41934 | 0.41940 | 0.003 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.001052 | ccs | slew rise | 0.04133 | 0.04144 | 0.049 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.001052 | ccs | slew fall | 0.05299 | 0.05310 | 0.040 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.0006876 | nldm | delay rise | 0.26400 | 0.26530 | 0.098 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.0006876 | nldm | delay fall | 0.44049 | 0.44048 | 0.000 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.0006876 | nldm | slew rise | 0.04106 | 0.04109 | 0.012 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.0006876 | nldm | slew fall | 0.05104 | 0.05111 | 0.029 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.0006876 | ccs | delay rise | 0.26400 | 0.26530 | 0.098 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.0006876 | ccs | delay fall | 0.44049 | 0.44048 | 0.000 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.0006876 | ccs | slew rise | 0.04106 | 0.04109 | 0.012 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.0006876 | ccs | slew fall | 0.05104 | 0.05111 | 0.029 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.02546 | nldm | delay rise | 0.36932 | 0.37187 | 0.137 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.02546 | nldm | delay fall | 0.52393 | 0.52731 | 0.128 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.02546 | nldm | slew rise | 0.16211 | 0.16137 | 0.092 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.02546 | nldm | slew fall | 0.12119 | 0.12252 | 0.216 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.02546 | ccs | delay rise | 0.36932 | 0.37187 | 0.137 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.02546 | ccs | delay fall | 0.52393 | 0.52731 | 0.128 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.02546 | ccs | slew rise | 0.16211 | 0.16137 | 0.092 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.02546 | ccs | slew fall | 0.12119 | 0.12252 | 0.216 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.01665 | nldm | delay rise | 0.34991 | 0.35259 | 0.152 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.01665 | nldm | delay fall | 0.52075 | 0.52347 | 0.104 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.01665 | nldm | slew rise | 0.11992 | 0.11937 | 0.093 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.01665 | nldm | slew fall | 0.10082 | 0.10188 | 0.209 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.01665 | ccs | delay rise | 0.34991 | 0.35259 | 0.152 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.01665 | ccs | delay fall | 0.52075 | 0.52347 | 0.104 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.01665 | ccs | slew rise | 0.11992 | 0.11937 | 0.093 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.01665 | ccs | slew fall | 0.10082 | 0.10188 | 0.209 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.213 | nldm | delay rise | 1.07354 | 1.07535 | 0.034 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.213 | nldm | delay fall | 0.88924 | 0.89386 | 0.103 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.213 | nldm | slew rise | 1.14263 | 1.14304 | 0.007 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.213 | nldm | slew fall | 0.50691 | 0.50448 | 0.096 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.213 | ccs | delay rise | 1.07354 | 1.07535 | 0.034 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.213 | ccs | delay fall | 0.88924 | 0.89386 | 0.103 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.213 | ccs | slew rise | 1.14263 | 1.14304 | 0.007 |
| CIN to COUT | positive_unate when !A&B | 0.32 | 0.213 | ccs | slew fall | 0.50691 | 0.50448 | 0.096 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.1393 | nldm | delay rise | 0.81625 | 0.81839 | 0.052 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.1393 | nldm | delay fall | 0.78652 | 0.79096 | 0.112 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.1393 | nldm | slew rise | 0.75453 | 0.75434 | 0.005 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.1393 | nldm | slew fall | 0.35634 | 0.35475 | 0.090 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.1393 | ccs | delay rise | 0.81625 | 0.81839 | 0.052 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.1393 | ccs | delay fall | 0.78652 | 0.79096 | 0.112 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.1393 | ccs | slew rise | 0.75453 | 0.75434 | 0.005 |
| CIN to COUT | positive_unate when !A&B | 0.3782 | 0.1393 | ccs | slew fall | 0.35634 | 0.35475 | 0.090 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.001052 | nldm | delay rise | 0.38244 | 0.38492 | 0.129 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.001052 | nldm | delay fall | 0.72683 | 0.73008 | 0.089 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.001052 | nldm | slew rise | 0.06320 | 0.06361 | 0.129 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.001052 | nldm | slew fall | 0.06797 | 0.06831 | 0.099 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.001052 | ccs | delay rise | 0.38244 | 0.38492 | 0.129 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.001052 | ccs | delay fall | 0.72683 | 0.73008 | 0.089 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.001052 | ccs | slew rise | 0.06320 | 0.06361 | 0.129 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.001052 | ccs | slew fall | 0.06797 | 0.06831 | 0.099 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.0006876 | nldm | delay rise | 0.39589 | 0.39846 | 0.129 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.0006876 | nldm | delay fall | 0.78551 | 0.78897 | 0.088 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.0006876 | nldm | slew rise | 0.06493 | 0.06534 | 0.125 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.0006876 | nldm | slew fall | 0.07110 | 0.07142 | 0.088 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.0006876 | ccs | delay rise | 0.39589 | 0.39846 | 0.129 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.0006876 | ccs | delay fall | 0.78551 | 0.78897 | 0.088 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.0006876 | ccs | slew rise | 0.06493 | 0.06534 | 0.125 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.0006876 | ccs | slew fall | 0.07110 | 0.07142 | 0.088 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.02546 | nldm | delay rise | 0.51868 | 0.52365 | 0.190 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.02546 | nldm | delay fall | 0.84321 | 0.85059 | 0.174 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.02546 | nldm | slew rise | 0.17539 | 0.17387 | 0.175 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.02546 | nldm | slew fall | 0.13381 | 0.13508 | 0.188 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.02546 | ccs | delay rise | 0.51868 | 0.52365 | 0.190 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.02546 | ccs | delay fall | 0.84321 | 0.85059 | 0.174 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.02546 | ccs | slew rise | 0.17540 | 0.17387 | 0.175 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.02546 | ccs | slew fall | 0.13381 | 0.13508 | 0.188 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.01665 | nldm | delay rise | 0.50305 | 0.50827 | 0.206 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.01665 | nldm | delay fall | 0.88051 | 0.88779 | 0.164 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.01665 | nldm | slew rise | 0.13985 | 0.13875 | 0.158 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.01665 | nldm | slew fall | 0.12108 | 0.12225 | 0.191 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.01665 | ccs | delay rise | 0.50305 | 0.50827 | 0.206 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.01665 | ccs | delay fall | 0.88051 | 0.88779 | 0.164 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.01665 | ccs | slew rise | 0.13985 | 0.13875 | 0.158 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.01665 | ccs | slew fall | 0.12108 | 0.12225 | 0.191 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.213 | nldm | delay rise | 1.22698 | 1.23030 | 0.054 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.213 | nldm | delay fall | 1.21510 | 1.22317 | 0.132 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.213 | nldm | slew rise | 1.14436 | 1.14432 | 0.001 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.213 | nldm | slew fall | 0.51049 | 0.50685 | 0.144 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.213 | ccs | delay rise | 1.22698 | 1.23030 | 0.054 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.213 | ccs | delay fall | 1.21510 | 1.22317 | 0.132 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.213 | ccs | slew rise | 1.14436 | 1.14432 | 0.001 |
| CIN to COUT | positive_unate when !A&B | 1.12 | 0.213 | ccs | slew fall | 0.51049 | 0.50685 | 0.144 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.1393 | nldm | delay rise | 0.97658 | 0.98028 | 0.076 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.1393 | nldm | delay fall | 1.15960 | 1.16854 | 0.153 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.1393 | nldm | slew rise | 0.75815 | 0.75759 | 0.015 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.1393 | nldm | slew fall | 0.36556 | 0.36284 | 0.150 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.1393 | ccs | delay rise | 0.97658 | 0.98028 | 0.076 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.1393 | ccs | delay fall | 1.15960 | 1.16854 | 0.153 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.1393 | ccs | slew rise | 0.75815 | 0.75759 | 0.015 |
| CIN to COUT | positive_unate when !A&B | 1.323 | 0.1393 | ccs | slew fall | 0.36556 | 0.36284 | 0.150 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.001052 | nldm | delay rise | 0.15261 | 0.15275 | 0.019 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.001052 | nldm | delay fall | 0.27833 | 0.27848 | 0.011 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.001052 | nldm | slew rise | 0.03577 | 0.03583 | 0.029 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.001052 | nldm | slew fall | 0.05207 | 0.05216 | 0.035 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.001052 | ccs | delay rise | 0.15261 | 0.15275 | 0.019 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.001052 | ccs | delay fall | 0.27833 | 0.27848 | 0.011 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.001052 | ccs | slew rise | 0.03577 | 0.03583 | 0.029 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.001052 | ccs | slew fall | 0.05207 | 0.05216 | 0.035 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.0006876 | nldm | delay rise | 0.15157 | 0.15168 | 0.014 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.0006876 | nldm | delay fall | 0.27638 | 0.27646 | 0.006 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.0006876 | nldm | slew rise | 0.03359 | 0.03363 | 0.024 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.0006876 | nldm | slew fall | 0.05002 | 0.05009 | 0.025 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.0006876 | ccs | delay rise | 0.15157 | 0.15168 | 0.014 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.0006876 | ccs | delay fall | 0.27638 | 0.27646 | 0.006 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.0006876 | ccs | slew rise | 0.03359 | 0.03363 | 0.024 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.0006876 | ccs | slew fall | 0.05002 | 0.05009 | 0.025 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.02546 | nldm | delay rise | 0.26552 | 0.26683 | 0.099 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.02546 | nldm | delay fall | 0.38935 | 0.39339 | 0.206 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.02546 | nldm | slew rise | 0.15894 | 0.15849 | 0.057 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.02546 | nldm | slew fall | 0.12978 | 0.13214 | 0.357 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.02546 | ccs | delay rise | 0.26552 | 0.26683 | 0.099 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.02546 | ccs | delay fall | 0.38935 | 0.39339 | 0.206 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.02546 | ccs | slew rise | 0.15894 | 0.15849 | 0.057 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.02546 | ccs | slew fall | 0.12978 | 0.13214 | 0.357 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.01665 | nldm | delay rise | 0.23194 | 0.23311 | 0.101 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.01665 | nldm | delay fall | 0.36045 | 0.36359 | 0.172 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.01665 | nldm | slew rise | 0.11488 | 0.11454 | 0.059 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.01665 | nldm | slew fall | 0.10733 | 0.10926 | 0.354 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.01665 | ccs | delay rise | 0.23194 | 0.23311 | 0.101 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.01665 | ccs | delay fall | 0.36045 | 0.36359 | 0.172 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.01665 | ccs | slew rise | 0.11488 | 0.11454 | 0.059 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.01665 | ccs | slew fall | 0.10733 | 0.10926 | 0.354 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.213 | nldm | delay rise | 0.96850 | 0.96941 | 0.019 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.213 | nldm | delay fall | 0.76873 | 0.77401 | 0.136 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.213 | nldm | slew rise | 1.14259 | 1.14307 | 0.008 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.213 | nldm | slew fall | 0.51549 | 0.51325 | 0.087 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.213 | ccs | delay rise | 0.96850 | 0.96941 | 0.019 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.213 | ccs | delay fall | 0.76873 | 0.77401 | 0.136 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.213 | ccs | slew rise | 1.14259 | 1.14307 | 0.008 |
| CIN to COUT | positive_unate when A&!B | 0.01285 | 0.213 | ccs | slew fall | 0.51549 | 0.51325 | 0.087 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.1393 | nldm | delay rise | 0.69641 | 0.69728 | 0.025 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.1393 | nldm | delay fall | 0.64053 | 0.64609 | 0.172 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.1393 | nldm | slew rise | 0.75438 | 0.75446 | 0.002 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.1393 | nldm | slew fall | 0.36659 | 0.36516 | 0.078 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.1393 | ccs | delay rise | 0.69641 | 0.69728 | 0.025 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.1393 | ccs | delay fall | 0.64053 | 0.64609 | 0.172 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.1393 | ccs | slew rise | 0.75438 | 0.75446 | 0.002 |
| CIN to COUT | positive_unate when A&!B | 0.01794 | 0.1393 | ccs | slew fall | 0.36659 | 0.36516 | 0.078 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.001052 | nldm | delay rise | 0.25763 | 0.25886 | 0.095 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.001052 | nldm | delay fall | 0.39819 | 0.39824 | 0.003 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.001052 | nldm | slew rise | 0.03784 | 0.03797 | 0.065 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.001052 | nldm | slew fall | 0.05204 | 0.05213 | 0.036 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.001052 | ccs | delay rise | 0.25763 | 0.25886 | 0.095 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.001052 | ccs | delay fall | 0.39819 | 0.39824 | 0.003 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.001052 | ccs | slew rise | 0.03784 | 0.03797 | 0.065 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.001052 | ccs | slew fall | 0.05204 | 0.05213 | 0.036 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.0006876 | nldm | delay rise | 0.27060 | 0.27190 | 0.096 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.0006876 | nldm | delay fall | 0.41945 | 0.41944 | 0.000 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.0006876 | nldm | slew rise | 0.03721 | 0.03726 | 0.026 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.0006876 | nldm | slew fall | 0.04997 | 0.05003 | 0.026 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.0006876 | ccs | delay rise | 0.27060 | 0.27190 | 0.096 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.0006876 | ccs | delay fall | 0.41945 | 0.41944 | 0.000 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.0006876 | ccs | slew rise | 0.03721 | 0.03726 | 0.026 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.0006876 | ccs | slew fall | 0.04997 | 0.05003 | 0.026 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.02546 | nldm | delay rise | 0.37105 | 0.37334 | 0.123 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.02546 | nldm | delay fall | 0.50897 | 0.51289 | 0.153 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.02546 | nldm | slew rise | 0.15960 | 0.15887 | 0.092 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.02546 | nldm | slew fall | 0.12988 | 0.13225 | 0.359 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.02546 | ccs | delay rise | 0.37105 | 0.37334 | 0.123 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.02546 | ccs | delay fall | 0.50897 | 0.51289 | 0.153 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.02546 | ccs | slew rise | 0.15960 | 0.15887 | 0.092 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.02546 | ccs | slew fall | 0.12988 | 0.13225 | 0.359 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.01665 | nldm | delay rise | 0.35263 | 0.35509 | 0.139 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.01665 | nldm | delay fall | 0.50325 | 0.50627 | 0.119 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.01665 | nldm | slew rise | 0.11675 | 0.11617 | 0.101 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.01665 | nldm | slew fall | 0.10741 | 0.10937 | 0.358 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.01665 | ccs | delay rise | 0.35263 | 0.35509 | 0.139 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.01665 | ccs | delay fall | 0.50325 | 0.50627 | 0.119 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.01665 | ccs | slew rise | 0.11675 | 0.11617 | 0.101 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.01665 | ccs | slew fall | 0.10741 | 0.10937 | 0.358 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.213 | nldm | delay rise | 1.07455 | 1.07631 | 0.033 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.213 | nldm | delay fall | 0.88860 | 0.89448 | 0.132 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.213 | nldm | slew rise | 1.14254 | 1.14297 | 0.007 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.213 | nldm | slew fall | 0.51553 | 0.51331 | 0.087 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.213 | ccs | delay rise | 1.07455 | 1.07631 | 0.033 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.213 | ccs | delay fall | 0.88860 | 0.89448 | 0.132 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.213 | ccs | slew rise | 1.14254 | 1.14297 | 0.007 |
| CIN to COUT | positive_unate when A&!B | 0.32 | 0.213 | ccs | slew fall | 0.51553 | 0.51331 | 0.087 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.1393 | nldm | delay rise | 0.81759 | 0.81964 | 0.050 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.1393 | nldm | delay fall | 0.78352 | 0.78900 | 0.139 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.1393 | nldm | slew rise | 0.75437 | 0.75447 | 0.002 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.1393 | nldm | slew fall | 0.36666 | 0.36525 | 0.077 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.1393 | ccs | delay rise | 0.81759 | 0.81964 | 0.050 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.1393 | ccs | delay fall | 0.78352 | 0.78900 | 0.139 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.1393 | ccs | slew rise | 0.75437 | 0.75447 | 0.002 |
| CIN to COUT | positive_unate when A&!B | 0.3782 | 0.1393 | ccs | slew fall | 0.36666 | 0.36525 | 0.077 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.001052 | nldm | delay rise | 0.39446 | 0.39700 | 0.128 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.001052 | nldm | delay fall | 0.69758 | 0.70072 | 0.090 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.001052 | nldm | slew rise | 0.05701 | 0.05738 | 0.130 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.001052 | nldm | slew fall | 0.06903 | 0.06937 | 0.100 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.001052 | ccs | delay rise | 0.39446 | 0.39700 | 0.128 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.001052 | ccs | delay fall | 0.69758 | 0.70072 | 0.090 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.001052 | ccs | slew rise | 0.05701 | 0.05738 | 0.130 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.001052 | ccs | slew fall | 0.06903 | 0.06937 | 0.100 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.0006876 | nldm | delay rise | 0.40947 | 0.41211 | 0.128 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.0006876 | nldm | delay fall | 0.75362 | 0.75695 | 0.088 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.0006876 | nldm | slew rise | 0.05844 | 0.05875 | 0.105 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.0006876 | nldm | slew fall | 0.07207 | 0.07236 | 0.078 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.0006876 | ccs | delay rise | 0.40947 | 0.41211 | 0.128 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.0006876 | ccs | delay fall | 0.75362 | 0.75695 | 0.088 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.0006876 | ccs | slew rise | 0.05844 | 0.05875 | 0.105 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.0006876 | ccs | slew fall | 0.07207 | 0.07236 | 0.078 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.02546 | nldm | delay rise | 0.52325 | 0.52773 | 0.170 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.02546 | nldm | delay fall | 0.82250 | 0.83048 | 0.192 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.02546 | nldm | slew rise | 0.17025 | 0.16882 | 0.170 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.02546 | nldm | slew fall | 0.14591 | 0.14864 | 0.367 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.02546 | ccs | delay rise | 0.52325 | 0.52773 | 0.170 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.02546 | ccs | delay fall | 0.82250 | 0.83048 | 0.192 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.02546 | ccs | slew rise | 0.17025 | 0.16882 | 0.170 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.02546 | ccs | slew fall | 0.14591 | 0.14864 | 0.367 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.01665 | nldm | delay rise | 0.50939 | 0.51416 | 0.185 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.01665 | nldm | delay fall | 0.85383 | 0.86123 | 0.172 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.01665 | nldm | slew rise | 0.13297 | 0.13184 | 0.172 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.01665 | nldm | slew fall | 0.13116 | 0.13383 | 0.400 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.01665 | ccs | delay rise | 0.50939 | 0.51416 | 0.185 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.01665 | ccs | delay fall | 0.85383 | 0.86123 | 0.172 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.01665 | ccs | slew rise | 0.13297 | 0.13184 | 0.172 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.01665 | ccs | slew fall | 0.13116 | 0.13383 | 0.400 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.213 | nldm | delay rise | 1.22979 | 1.23304 | 0.053 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.213 | nldm | delay fall | 1.21185 | 1.22124 | 0.154 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.213 | nldm | slew rise | 1.14401 | 1.14414 | 0.002 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.213 | nldm | slew fall | 0.52074 | 0.51691 | 0.148 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.213 | ccs | delay rise | 1.22979 | 1.23304 | 0.053 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.213 | ccs | delay fall | 1.21185 | 1.22124 | 0.154 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.213 | ccs | slew rise | 1.14401 | 1.14414 | 0.002 |
| CIN to COUT | positive_unate when A&!B | 1.12 | 0.213 | ccs | slew fall | 0.52074 | 0.51691 | 0.148 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.1393 | nldm | delay rise | 0.97958 | 0.98322 | 0.074 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.1393 | nldm | delay fall | 1.15257 | 1.16271 | 0.174 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.1393 | nldm | slew rise | 0.75742 | 0.75733 | 0.002 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.1393 | nldm | slew fall | 0.37916 | 0.37630 | 0.152 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.1393 | ccs | delay rise | 0.97958 | 0.98322 | 0.074 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.1393 | ccs | delay fall | 1.15257 | 1.16271 | 0.174 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.1393 | ccs | slew rise | 0.75742 | 0.75733 | 0.002 |
| CIN to COUT | positive_unate when A&!B | 1.323 | 0.1393 | ccs | slew fall | 0.37916 | 0.37630 | 0.152 |
| CIN to SUM | positive_unate | 0.01285 | 0.00105 | nldm | delay rise | 0.17814 | 0.17832 | 0.020 |
| CIN to SUM | positive_unate | 0.01285 | 0.00105 | nldm | delay fall | 0.38109 | 0.38122 | 0.007 |
| CIN to SUM | positive_unate | 0.01285 | 0.00105 | nldm | slew rise | 0.04252 | 0.04258 | 0.027 |
| CIN to SUM | positive_unate | 0.01285 | 0.00105 | nldm | slew fall | 0.07183 | 0.07189 | 0.017 |
| CIN to SUM | positive_unate | 0.01285 | 0.00105 | ccs | delay rise | 0.17814 | 0.17832 | 0.020 |
| CIN to SUM | positive_unate | 0.01285 | 0.00105 | ccs | delay fall | 0.38109 | 0.38122 | 0.007 |
| CIN to SUM | positive_unate | 0.01285 | 0.00105 | ccs | slew rise | 0.04252 | 0.04258 | 0.027 |
| CIN to SUM | positive_unate | 0.01285 | 0.00105 | ccs | slew fall | 0.07183 | 0.07189 | 0.017 |
| CIN to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | delay rise | 0.17679 | 0.17693 | 0.016 |
| CIN to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | delay fall | 0.37839 | 0.37844 | 0.003 |
| CIN to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | slew rise | 0.04027 | 0.04031 | 0.019 |
| CIN to SUM | positive_unate | 0.01794 | 0.0006871 | nldm | slew fall | 0.07017 | 0.07021 | 0.011 |
| CIN to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | delay rise | 0.17679 | 0.17693 | 0.016 |
| CIN to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | delay fall | 0.37839 | 0.37844 | 0.003 |
| CIN to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | slew rise | 0.04027 | 0.04031 | 0.019 |
| CIN to SUM | positive_unate | 0.01794 | 0.0006871 | ccs | slew fall | 0.07017 | 0.07021 | 0.011 |
| CIN to SUM | positive_unate | 0.01285 | 0.02521 | nldm | delay rise | 0.29552 | 0.29719 | 0.113 |
| CIN to SUM | positive_unate | 0.01285 | 0.02521 | nldm | delay fall | 0.48973 | 0.49342 | 0.150 |
| CIN to SUM | positive_unate | 0.01285 | 0.02521 | nldm | slew rise | 0.16647 | 0.16603 | 0.054 |
| CIN to SUM | positive_unate | 0.01285 | 0.02521 | nldm | slew fall | 0.13681 | 0.13788 | 0.155 |
| CIN to SUM | positive_unate | 0.01285 | 0.02521 | ccs | delay rise | 0.29552 | 0.29719 | 0.113 |
| CIN to SUM | positive_unate | 0.01285 | 0.02521 | ccs | delay fall | 0.48973 | 0.49342 | 0.150 |
| CIN to SUM | positive_unate | 0.01285 | 0.02521 | ccs | slew rise | 0.16647 | 0.16603 | 0.054 |
| CIN to SUM | positive_unate | 0.01285 | 0.02521 | ccs | slew fall | 0.13681 | 0.13788 | 0.155 |
| CIN to SUM | positive_unate | 0.01794 | 0.0165 | nldm | delay rise | 0.26107 | 0.26254 | 0.112 |
| CIN to SUM | positive_unate | 0.01794 | 0.0165 | nldm | delay fall | 0.46172 | 0.46469 | 0.128 |
| CIN to SUM | positive_unate | 0.01794 | 0.0165 | nldm | slew rise | 0.12260 | 0.12235 | 0.041 |
| CIN to SUM | positive_unate | 0.01794 | 0.0165 | nldm | slew fall | 0.11691 | 0.11781 | 0.151 |
| CIN to SUM | positive_unate | 0.01794 | 0.0165 | ccs | delay rise | 0.26107 | 0.26254 | 0.112 |
| CIN to SUM | positive_unate | 0.01794 | 0.0165 | ccs | delay fall | 0.46172 | 0.46469 | 0.128 |
| CIN to SUM | positive_unate | 0.01794 | 0.0165 | ccs | slew rise | 0.12260 | 0.12235 | 0.041 |
| CIN to SUM | positive_unate | 0.01794 | 0.0165 | ccs | slew fall | 0.11691 | 0.11781 | 0.151 |
| CIN to SUM | positive_unate | 0.01285 | 0.2099 | nldm | delay rise | 0.99270 | 0.99296 | 0.005 |
| CIN to SUM | positive_unate | 0.01285 | 0.2099 | nldm | delay fall | 0.85893 | 0.86223 | 0.077 |
| CIN to SUM | positive_unate | 0.01285 | 0.2099 | nldm | slew rise | 1.14170 | 1.14115 | 0.010 |
| CIN to SUM | positive_unate | 0.01285 | 0.2099 | nldm | slew fall | 0.51084 | 0.50840 | 0.096 |
| CIN to SUM | positive_unate | 0.01285 | 0.2099 | ccs | delay rise | 0.99270 | 0.99296 | 0.005 |
| CIN to SUM | positive_unate | 0.01285 | 0.2099 | ccs | delay fall | 0.85893 | 0.86223 | 0.077 |
| CIN to SUM | positive_unate | 0.01285 | 0.2099 | ccs | slew rise | 1.14170 | 1.14115 | 0.010 |
| CIN to SUM | positive_unate | 0.01285 | 0.2099 | ccs | slew fall | 0.51084 | 0.50840 | 0.096 |
| CIN to SUM | positive_unate | 0.01794 | 0.1374 | nldm | delay rise | 0.72368 | 0.72394 | 0.007 |
| CIN to SUM | positive_unate | 0.01794 | 0.1374 | nldm | delay fall | 0.73266 | 0.73639 | 0.101 |
| CIN to SUM | positive_unate | 0.01794 | 0.1374 | nldm | slew rise | 0.75540 | 0.75483 | 0.015 |
| CIN to SUM | positive_unate | 0.01794 | 0.1374 | nldm | slew fall | 0.36489 | 0.36342 | 0.081 |
| CIN to SUM | positive_unate | 0.01794 | 0.1374 | ccs | delay rise | 0.72368 | 0.72394 | 0.007 |
| CIN to SUM | positive_unate | 0.01794 | 0.1374 | ccs | delay fall | 0.73266 | 0.73639 | 0.101 |
| CIN to SUM | positive_unate | 0.01794 | 0.1374 | ccs | slew rise | 0.75540 | 0.75483 | 0.015 |
| CIN to SUM | positive_unate | 0.01794 | 0.1374 | ccs | slew fall | 0.36489 | 0.36342 | 0.081 |
| CIN to SUM | positive_unate | 0.32 | 0.00105 | nldm | delay rise | 0.27780 | 0.27911 | 0.094 |
| CIN to SUM | positive_unate | 0.32 | 0.00105 | nldm | delay fall | 0.48309 | 0.48305 | 0.002 |
| CIN to SUM | positive_unate | 0.32 | 0.00105 | nldm | slew rise | 0.04330 | 0.04343 | 0.059 |
| CIN to SUM | positive_unate | 0.32 | 0.00105 | nldm | slew fall | 0.07168 | 0.07176 | 0.021 |
| CIN to SUM | positive_unate | 0.32 | 0.00105 | ccs | delay rise | 0.27780 | 0.27911 | 0.094 |
| CIN to SUM | positive_unate | 0.32 | 0.00105 | ccs | delay fall | 0.48309 | 0.48305 | 0.002 |
| CIN to SUM | positive_unate | 0.32 | 0.00105 | ccs | slew rise | 0.04330 | 0.04343 | 0.059 |
| CIN to SUM | positive_unate | 0.32 | 0.00105 | ccs | slew fall | 0.07168 | 0.07176 | 0.021 |
| CIN to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | delay rise | 0.29109 | 0.29236 | 0.087 |
| CIN to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | delay fall | 0.50244 | 0.50233 | 0.004 |
| CIN to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | slew rise | 0.04229 | 0.04237 | 0.038 |
| CIN to SUM | positive_unate | 0.3782 | 0.0006871 | nldm | slew fall | 0.06994 | 0.06999 | 0.015 |
| CIN to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | delay rise | 0.29109 | 0.29236 | 0.087 |
| CIN to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | delay fall | 0.50244 | 0.50233 | 0.004 |
| CIN to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | slew rise | 0.04229 | 0.04237 | 0.038 |
| CIN to SUM | positive_unate | 0.3782 | 0.0006871 | ccs | slew fall | 0.06994 | 0.06999 | 0.015 |
| CIN to SUM | positive_unate | 0.32 | 0.02521 | nldm | delay rise | 0.39495 | 0.39744 | 0.125 |
| CIN to SUM | positive_unate | 0.32 | 0.02521 | nldm | delay fall | 0.59122 | 0.59470 | 0.117 |
| CIN to SUM | positive_unate | 0.32 | 0.02521 | nldm | slew rise | 0.16674 | 0.16608 | 0.079 |
| CIN to SUM | positive_unate | 0.32 | 0.02521 | nldm | slew fall | 0.13675 | 0.13785 | 0.160 |
| CIN to SUM | positive_unate | 0.32 | 0.02521 | ccs | delay rise | 0.39495 | 0.39744 | 0.125 |
| CIN to SUM | positive_unate | 0.32 | 0.02521 | ccs | delay fall | 0.59122 | 0.59470 | 0.117 |
| CIN to SUM | positive_unate | 0.32 | 0.02521 | ccs | slew rise | 0.16674 | 0.16608 | 0.079 |
| CIN to SUM | positive_unate | 0.32 | 0.02521 | ccs | slew fall | 0.13675 | 0.13785 | 0.160 |
| CIN to SUM | positive_unate | 0.3782 | 0.0165 | nldm | delay rise | 0.37588 | 0.37840 | 0.134 |
| CIN to SUM | positive_unate | 0.3782 | 0.0165 | nldm | delay fall | 0.58526 | 0.58803 | 0.094 |
| CIN to SUM | positive_unate | 0.3782 | 0.0165 | nldm | slew rise | 0.12369 | 0.12310 | 0.096 |
| CIN to SUM | positive_unate | 0.3782 | 0.0165 | nldm | slew fall | 0.11678 | 0.11770 | 0.156 |
| CIN to SUM | positive_unate | 0.3782 | 0.0165 | ccs | delay rise | 0.37588 | 0.37840 | 0.134 |
| CIN to SUM | positive_unate | 0.3782 | 0.0165 | ccs | delay fall | 0.58526 | 0.58803 | 0.094 |
| CIN to SUM | positive_unate | 0.3782 | 0.0165 | ccs | slew rise | 0.12369 | 0.12310 | 0.096 |
| CIN to SUM | positive_unate | 0.3782 | 0.0165 | ccs | slew fall | 0.11678 | 0.11770 | 0.156 |
| CIN to SUM | positive_unate | 0.32 | 0.2099 | nldm | delay rise | 1.09235 | 1.09353 | 0.022 |
| CIN to SUM | positive_unate | 0.32 | 0.2099 | nldm | delay fall | 0.96012 | 0.96512 | 0.104 |
| CIN to SUM | positive_unate | 0.32 | 0.2099 | nldm | slew rise | 1.14155 | 1.14102 | 0.009 |
| CIN to SUM | positive_unate | 0.32 | 0.2099 | nldm | slew fall | 0.51082 | 0.50841 | 0.095 |
| CIN to SUM | positive_unate | 0.32 | 0.2099 | ccs | delay rise | 1.09235 | 1.09353 | 0.022 |
| CIN to SUM | positive_unate | 0.32 | 0.2099 | ccs | delay fall | 0.96012 | 0.96512 | 0.104 |
| CIN to SUM | positive_unate | 0.32 | 0.2099 | ccs | slew rise | 1.14155 | 1.14102 | 0.009 |
| CIN to SUM | positive_unate | 0.32 | 0.2099 | ccs | slew fall | 0.51082 | 0.50841 | 0.095 |
| CIN to SUM | positive_unate | 0.3782 | 0.1374 | nldm | delay rise | 0.83849 | 0.83981 | 0.031 |
| CIN to SUM | positive_unate | 0.3782 | 0.1374 | nldm | delay fall | 0.85594 | 0.86050 | 0.106 |
| CIN to SUM | positive_unate | 0.3782 | 0.1374 | nldm | slew rise | 0.75535 | 0.75476 | 0.015 |
| CIN to SUM | positive_unate | 0.3782 | 0.1374 | nldm | slew fall | 0.36487 | 0.36340 | 0.081 |
| CIN to SUM | positive_unate | 0.3782 | 0.1374 | ccs | delay rise | 0.83849 | 0.83981 | 0.031 |
| CIN to SUM | positive_unate | 0.3782 | 0.1374 | ccs | delay fall | 0.85594 | 0.86050 | 0.106 |
| CIN to SUM | positive_unate | 0.3782 | 0.1374 | ccs | slew rise | 0.75535 | 0.75476 | 0.015 |
| CIN to SUM | positive_unate | 0.3782 | 0.1374 | ccs | slew fall | 0.36487 | 0.36340 | 0.081 |
| CIN to SUM | positive_unate | 1.12 | 0.00105 | nldm | delay rise | 0.42132 | 0.42391 | 0.122 |
| CIN to SUM | positive_unate | 1.12 | 0.00105 | nldm | delay fall | 0.78922 | 0.79257 | 0.085 |
| CIN to SUM | positive_unate | 1.12 | 0.00105 | nldm | slew rise | 0.06103 | 0.06142 | 0.126 |
| CIN to SUM | positive_unate | 1.12 | 0.00105 | nldm | slew fall | 0.08262 | 0.08290 | 0.069 |
| CIN to SUM | positive_unate | 1.12 | 0.00105 | ccs | delay rise | 0.42132 | 0.42391 | 0.122 |
| CIN to SUM | positive_unate | 1.12 | 0.00105 | ccs | delay fall | 0.78922 | 0.79257 | 0.085 |
| CIN to SUM | positive_unate | 1.12 | 0.00105 | ccs | slew rise | 0.06103 | 0.06142 | 0.125 |
| CIN to SUM | positive_unate | 1.12 | 0.00105 | ccs | slew fall | 0.08262 | 0.08290 | 0.069 |
| CIN to SUM | positive_unate | 1.323 | 0.0006871 | nldm | delay rise | 0.43809 | 0.44082 | 0.124 |
| CIN to SUM | positive_unate | 1.323 | 0.0006871 | nldm | delay fall | 0.85126 | 0.85481 | 0.083 |
| CIN to SUM | positive_unate | 1.323 | 0.0006871 | nldm | slew rise | 0.06290 | 0.06317 | 0.084 |
| CIN to SUM | positive_unate | 1.323 | 0.0006871 | nldm | slew fall | 0.08683 | 0.08713 | 0.071 |
| CIN to SUM | positive_unate | 1.323 | 0.0006871 | ccs | delay rise | 0.43809 | 0.44082 | 0.124 |
| CIN to SUM | positive_unate | 1.323 | 0.0006871 | ccs | delay fall | 0.85126 | 0.85481 | 0.083 |
| CIN to SUM | positive_unate | 1.323 | 0.0006871 | ccs | slew rise | 0.06290 | 0.06317 | 0.084 |
| CIN to SUM | positive_unate | 1.323 | 0.0006871 | ccs | slew fall | 0.08683 | 0.08713 | 0.071 |
| CIN to SUM | positive_unate | 1.12 | 0.02521 | nldm | delay rise | 0.54816 | 0.55255 | 0.159 |
| CIN to SUM | positive_unate | 1.12 | 0.02521 | nldm | delay fall | 0.90224 | 0.90935 | 0.156 |
| CIN to SUM | positive_unate | 1.12 | 0.02521 | nldm | slew rise | 0.17536 | 0.17397 | 0.160 |
| CIN to SUM | positive_unate | 1.12 | 0.02521 | nldm | slew fall | 0.14382 | 0.14471 | 0.123 |
| CIN to SUM | positive_unate | 1.12 | 0.02521 | ccs | delay rise | 0.54816 | 0.55255 | 0.159 |
| CIN to SUM | positive_unate | 1.12 | 0.02521 | ccs | delay fall | 0.90224 | 0.90935 | 0.156 |
| CIN to SUM | positive_unate | 1.12 | 0.02521 | ccs | slew rise | 0.17536 | 0.17397 | 0.160 |
| CIN to SUM | positive_unate | 1.12 | 0.02521 | ccs | slew fall | 0.14382 | 0.14471 | 0.123 |
| CIN to SUM | positive_unate | 1.323 | 0.0165 | nldm | delay rise | 0.53487 | 0.53945 | 0.170 |
| CIN to SUM | positive_unate | 1.323 | 0.0165 | nldm | delay fall | 0.94195 | 0.94892 | 0.147 |
| CIN to SUM | positive_unate | 1.323 | 0.0165 | nldm | slew rise | 0.13684 | 0.13567 | 0.173 |
| CIN to SUM | positive_unate | 1.323 | 0.0165 | nldm | slew fall | 0.13082 | 0.13144 | 0.094 |
| CIN to SUM | positive_unate | 1.323 | 0.0165 | ccs | delay rise | 0.53487 | 0.53945 | 0.170 |
| CIN to SUM | positive_unate | 1.323 | 0.0165 | ccs | delay fall | 0.94195 | 0.94892 | 0.147 |
| CIN to SUM | positive_unate | 1.323 | 0.0165 | ccs | slew rise | 0.13684 | 0.13567 | 0.173 |
| CIN to SUM | positive_unate | 1.323 | 0.0165 | ccs | slew fall | 0.13082 | 0.13144 | 0.094 |
| CIN to SUM | positive_unate | 1.12 | 0.2099 | nldm | delay rise | 1.24813 | 1.25108 | 0.047 |
| CIN to SUM | positive_unate | 1.12 | 0.2099 | nldm | delay fall | 1.27363 | 1.28180 | 0.128 |
| CIN to SUM | positive_unate | 1.12 | 0.2099 | nldm | slew rise | 1.14347 | 1.14288 | 0.010 |
| CIN to SUM | positive_unate | 1.12 | 0.2099 | nldm | slew fall | 0.51292 | 0.50963 | 0.129 |
| CIN to SUM | positive_unate | 1.12 | 0.2099 | ccs | delay rise | 1.24813 | 1.25108 | 0.047 |
| CIN to SUM | positive_unate | 1.12 | 0.2099 | ccs | delay fall | 1.27363 | 1.28180 | 0.128 |
| CIN to SUM | positive_unate | 1.12 | 0.2099 | ccs | slew rise | 1.14347 | 1.14288 | 0.010 |
| CIN to SUM | positive_unate | 1.12 | 0.2099 | ccs | slew fall | 0.51292 | 0.50963 | 0.129 |
| CIN to SUM | positive_unate | 1.323 | 0.1374 | nldm | delay rise | 1.00104 | 1.00415 | 0.062 |
| CIN to SUM | positive_unate | 1.323 | 0.1374 | nldm | delay fall | 1.21874 | 1.22740 | 0.141 |
| CIN to SUM | positive_unate | 1.323 | 0.1374 | nldm | slew rise | 0.75875 | 0.75816 | 0.016 |
| CIN to SUM | positive_unate | 1.323 | 0.1374 | nldm | slew fall | 0.37093 | 0.36872 | 0.120 |
| CIN to SUM | positive_unate | 1.323 | 0.1374 | ccs | delay rise | 1.00104 | 1.00415 | 0.062 |
| CIN to SUM | positive_unate | 1.323 | 0.1374 | ccs | delay fall | 1.21874 | 1.22740 | 0.141 |
| CIN to SUM | positive_unate | 1.323 | 0.1374 | ccs | slew rise | 0.75875 | 0.75816 | 0.016 |
| CIN to SUM | positive_unate | 1.323 | 0.1374 | ccs | slew fall | 0.37093 | 0.36872 | 0.120 |
| CIN to SUM | positive_unate | 0.1573 | 0.00105 | nldm | delay rise | 0.22539 | 0.22539 | 0.000 |
| CIN to SUM | positive_unate | 0.1573 | 0.00105 | nldm | delay fall | 0.42277 | 0.42217 | 0.028 |
| CIN to SUM | positive_unate | 0.1573 | 0.00105 | nldm | slew rise | 0.04251 | 0.04252 | 0.004 |
| CIN to SUM | positive_unate | 0.1573 | 0.00105 | nldm | slew fall | 0.07181 | 0.07187 | 0.019 |
| CIN to SUM | positive_unate | 0.1573 | 0.00105 | ccs | delay rise | 0.22539 | 0.22539 | 0.000 |
| CIN to SUM | positive_unate | 0.1573 | 0.00105 | ccs | delay fall | 0.42277 | 0.42217 | 0.028 |
| CIN to SUM | positive_unate | 0.1573 | 0.00105 | ccs | slew rise | 0.04251 | 0.04252 | 0.004 |
| CIN to SUM | positive_unate | 0.1573 | 0.00105 | ccs | slew fall | 0.07181 | 0.07187 | 0.019 |
| CIN to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | delay rise | 0.24320 | 0.24329 | 0.008 |
| CIN to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | delay fall | 0.44205 | 0.44130 | 0.034 |
| CIN to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | slew rise | 0.04029 | 0.04009 | 0.099 |
| CIN to SUM | positive_unate | 0.2197 | 0.0006871 | nldm | slew fall | 0.07010 | 0.07016 | 0.016 |
| CIN to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | delay rise | 0.24320 | 0.24329 | 0.008 |
| CIN to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | delay fall | 0.44205 | 0.44130 | 0.034 |
| CIN to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | slew rise | 0.04029 | 0.04009 | 0.099 |
| CIN to SUM | positive_unate | 0.2197 | 0.0006871 | ccs | slew fall | 0.07010 | 0.07016 | 0.016 |
| CIN to SUM | positive_unate | 0.1573 | 0.02521 | nldm | delay rise | 0.34258 | 0.34412 | 0.089 |
| CIN to SUM | positive_unate | 0.1573 | 0.02521 | nldm | delay fall | 0.53100 | 0.53392 | 0.109 |
| CIN to SUM | positive_unate | 0.1573 | 0.02521 | nldm | slew rise | 0.16645 | 0.16601 | 0.052 |
| CIN to SUM | positive_unate | 0.1573 | 0.02521 | nldm | slew fall | 0.13680 | 0.13788 | 0.157 |
| CIN to SUM | positive_unate | 0.1573 | 0.02521 | ccs | delay rise | 0.34258 | 0.34412 | 0.089 |
| CIN to SUM | positive_unate | 0.1573 | 0.02521 | ccs | delay fall | 0.53100 | 0.53392 | 0.109 |
| CIN to SUM | positive_unate | 0.1573 | 0.02521 | ccs | slew rise | 0.16645 | 0.16601 | 0.052 |
| CIN to SUM | positive_unate | 0.1573 | 0.02521 | ccs | slew fall | 0.13680 | 0.13788 | 0.157 |
| CIN to SUM | positive_unate | 0.2197 | 0.0165 | nldm | delay rise | 0.32716 | 0.32858 | 0.086 |
| CIN to SUM | positive_unate | 0.2197 | 0.0165 | nldm | delay fall | 0.52497 | 0.52708 | 0.080 |
| CIN to SUM | positive_unate | 0.2197 | 0.0165 | nldm | slew rise | 0.12256 | 0.12229 | 0.045 |
| CIN to SUM | positive_unate | 0.2197 | 0.0165 | nldm | slew fall | 0.11687 | 0.11778 | 0.154 |
| CIN to SUM | positive_unate | 0.2197 | 0.0165 | ccs | delay rise | 0.32716 | 0.32858 | 0.086 |
| CIN to SUM | positive_unate | 0.2197 | 0.0165 | ccs | delay fall | 0.52497 | 0.52708 | 0.080 |
| CIN to SUM | positive_unate | 0.2197 | 0.0165 | ccs | slew rise | 0.12256 | 0.12229 | 0.045 |
| CIN to SUM | positive_unate | 0.2197 | 0.0165 | ccs | slew fall | 0.11687 | 0.11778 | 0.154 |
| CIN to SUM | positive_unate | 0.1573 | 0.2099 | nldm | delay rise | 1.03995 | 1.04022 | 0.005 |
| CIN to SUM | positive_unate | 0.1573 | 0.2099 | nldm | delay fall | 0.89992 | 0.90436 | 0.098 |
| CIN to SUM | positive_unate | 0.1573 | 0.2099 | nldm | slew rise | 1.14156 | 1.14103 | 0.009 |
| CIN to SUM | positive_unate | 0.1573 | 0.2099 | nldm | slew fall | 0.51081 | 0.50844 | 0.093 |
| CIN to SUM | positive_unate | 0.1573 | 0.2099 | ccs | delay rise | 1.03995 | 1.04022 | 0.005 |
| CIN to SUM | positive_unate | 0.1573 | 0.2099 | ccs | delay fall | 0.89992 | 0.90436 | 0.098 |
| CIN to SUM | positive_unate | 0.1573 | 0.2099 | ccs | slew rise | 1.14156 | 1.14103 | 0.009 |
| CIN to SUM | positive_unate | 0.1573 | 0.2099 | ccs | slew fall | 0.51081 | 0.50844 | 0.093 |
| CIN to SUM | positive_unate | 0.2197 | 0.1374 | nldm | delay rise | 0.78977 | 0.79011 | 0.009 |
| CIN to SUM | positive_unate | 0.2197 | 0.1374 | nldm | delay fall | 0.79574 | 0.79964 | 0.098 |
| CIN to SUM | positive_unate | 0.2197 | 0.1374 | nldm | slew rise | 0.75532 | 0.75474 | 0.015 |
| CIN to SUM | positive_unate | 0.2197 | 0.1374 | nldm | slew fall | 0.36490 | 0.36335 | 0.085 |
| CIN to SUM | positive_unate | 0.2197 | 0.1374 | ccs | delay rise | 0.78977 | 0.79011 | 0.009 |
| CIN to SUM | positive_unate | 0.2197 | 0.1374 | ccs | delay fall | 0.79574 | 0.79964 | 0.098 |
| CIN to SUM | positive_unate | 0.2197 | 0.1374 | ccs | slew rise | 0.75532 | 0.75474 | 0.015 |
| CIN to SUM | positive_unate | 0.2197 | 0.1374 | ccs | slew fall | 0.36490 | 0.36335 | 0.085 |
| CIN to SUM | positive_unate | 0.836 | 0.00105 | nldm | delay rise | 0.38449 | 0.38702 | 0.131 |
| CIN to SUM | positive_unate | 0.836 | 0.00105 | nldm | delay fall | 0.68753 | 0.69032 | 0.081 |
| CIN to SUM | positive_unate | 0.836 | 0.00105 | nldm | slew rise | 0.05483 | 0.05499 | 0.058 |
| CIN to SUM | positive_unate | 0.836 | 0.00105 | nldm | slew fall | 0.07520 | 0.07406 | 0.308 |
| CIN to SUM | positive_unate | 0.836 | 0.00105 | ccs | delay rise | 0.38449 | 0.38702 | 0.131 |
| CIN to SUM | positive_unate | 0.836 | 0.00105 | ccs | delay fall | 0.68753 | 0.69032 | 0.081 |
| CIN to SUM | positive_unate | 0.836 | 0.00105 | ccs | slew rise | 0.05483 | 0.05499 | 0.058 |
| CIN to SUM | positive_unate | 0.836 | 0.00105 | ccs | slew fall | 0.07520 | 0.07406 | 0.308 |
| CIN to SUM | positive_unate | 1.168 | 0.0006871 | nldm | delay rise | 0.42231 | 0.42522 | 0.137 |
| CIN to SUM | positive_unate | 1.168 | 0.0006871 | nldm | delay fall | 0.80093 | 0.80472 | 0.094 |
| CIN to SUM | positive_unate | 1.168 | 0.0006871 | nldm | slew rise | 0.05983 | 0.06020 | 0.121 |
| CIN to SUM | positive_unate | 1.168 | 0.0006871 | nldm | slew fall | 0.08240 | 0.08267 | 0.064 |
| CIN to SUM | positive_unate | 1.168 | 0.0006871 | ccs | delay rise | 0.42231 | 0.42522 | 0.137 |
| CIN to SUM | positive_unate | 1.168 | 0.0006871 | ccs | delay fall | 0.80093 | 0.80472 | 0.094 |
| CIN to SUM | positive_unate | 1.168 | 0.0006871 | ccs | slew rise | 0.05983 | 0.06020 | 0.121 |
| CIN to SUM | positive_unate | 1.168 | 0.0006871 | ccs | slew fall | 0.08240 | 0.08267 | 0.064 |
| CIN to SUM | positive_unate | 0.836 | 0.02521 | nldm | delay rise | 0.50742 | 0.51145 | 0.158 |
| CIN to SUM | positive_unate | 0.836 | 0.02521 | nldm | delay fall | 0.79669 | 0.80155 | 0.121 |
| CIN to SUM | positive_unate | 0.836 | 0.02521 | nldm | slew rise | 0.17229 | 0.17136 | 0.108 |
| CIN to SUM | positive_unate | 0.836 | 0.02521 | nldm | slew fall | 0.13859 | 0.13819 | 0.058 |
| CIN to SUM | positive_unate | 0.836 | 0.02521 | ccs | delay rise | 0.50742 | 0.51145 | 0.158 |
| CIN to SUM | positive_unate | 0.836 | 0.02521 | ccs | delay fall | 0.79669 | 0.80155 | 0.121 |
| CIN to SUM | positive_unate | 0.836 | 0.02521 | ccs | slew rise | 0.17229 | 0.17136 | 0.108 |
| CIN to SUM | positive_unate | 0.836 | 0.02521 | ccs | slew fall | 0.13859 | 0.13819 | 0.058 |
| CIN to SUM | positive_unate | 1.168 | 0.0165 | nldm | delay rise | 0.51677 | 0.52139 | 0.177 |
| CIN to SUM | positive_unate | 1.168 | 0.0165 | nldm | delay fall | 0.88905 | 0.89601 | 0.155 |
| CIN to SUM | positive_unate | 1.168 | 0.0165 | nldm | slew rise | 0.13442 | 0.13337 | 0.157 |
| CIN to SUM | positive_unate | 1.168 | 0.0165 | nldm | slew fall | 0.12638 | 0.12706 | 0.107 |
| CIN to SUM | positive_unate | 1.168 | 0.0165 | ccs | delay rise | 0.51677 | 0.52139 | 0.177 |
| CIN to SUM | positive_unate | 1.168 | 0.0165 | ccs | delay fall | 0.88905 | 0.89601 | 0.155 |
| CIN to SUM | positive_unate | 1.168 | 0.0165 | ccs | slew rise | 0.13442 | 0.13337 | 0.157 |
| CIN to SUM | positive_unate | 1.168 | 0.0165 | ccs | slew fall | 0.12638 | 0.12706 | 0.107 |
| CIN to SUM | positive_unate | 0.836 | 0.2099 | nldm | delay rise | 1.20661 | 1.20926 | 0.044 |
| CIN to SUM | positive_unate | 0.836 | 0.2099 | nldm | delay fall | 1.16586 | 1.17190 | 0.103 |
| CIN to SUM | positive_unate | 0.836 | 0.2099 | nldm | slew rise | 1.14257 | 1.14154 | 0.018 |
| CIN to SUM | positive_unate | 0.836 | 0.2099 | nldm | slew fall | 0.51112 | 0.50855 | 0.101 |
| CIN to SUM | positive_unate | 0.836 | 0.2099 | ccs | delay rise | 1.20662 | 1.20926 | 0.044 |
| CIN to SUM | positive_unate | 0.836 | 0.2099 | ccs | delay fall | 1.16586 | 1.17190 | 0.103 |
| CIN to SUM | positive_unate | 0.836 | 0.2099 | ccs | slew rise | 1.14257 | 1.14154 | 0.018 |
| CIN to SUM | positive_unate | 0.836 | 0.2099 | ccs | slew fall | 0.51112 | 0.50855 | 0.101 |
| CIN to SUM | positive_unate | 1.168 | 0.1374 | nldm | delay rise | 0.98264 | 0.98612 | 0.071 |
| CIN to SUM | positive_unate | 1.168 | 0.1374 | nldm | delay fall | 1.16337 | 1.17187 | 0.145 |
| CIN to SUM | positive_unate | 1.168 | 0.1374 | nldm | slew rise | 0.75831 | 0.75765 | 0.017 |
| CIN to SUM | positive_unate | 1.168 | 0.1374 | nldm | slew fall | 0.36856 | 0.36615 | 0.132 |
| CIN to SUM | positive_unate | 1.168 | 0.1374 | ccs | delay rise | 0.98264 | 0.98612 | 0.071 |
| CIN to SUM | positive_unate | 1.168 | 0.1374 | ccs | delay fall | 1.16337 | 1.17187 | 0.145 |
| CIN to SUM | positive_unate | 1.168 | 0.1374 | ccs | slew rise | 0.75831 | 0.75765 | 0.017 |
| CIN to SUM | positive_unate | 1.168 | 0.1374 | ccs | slew fall | 0.36856 | 0.36615 | 0.132 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.00105 | nldm | delay rise | 0.13011 | 0.13028 | 0.027 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.00105 | nldm | delay fall | 0.38109 | 0.38122 | 0.007 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.00105 | nldm | slew rise | 0.03587 | 0.03591 | 0.023 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.00105 | nldm | slew fall | 0.07183 | 0.07189 | 0.017 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.00105 | ccs | delay rise | 0.13011 | 0.13028 | 0.027 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.00105 | ccs | delay fall | 0.38109 | 0.38122 | 0.007 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.00105 | ccs | slew rise | 0.03587 | 0.03591 | 0.023 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.00105 | ccs | slew fall | 0.07183 | 0.07189 | 0.017 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0006871 | nldm | delay rise | 0.12952 | 0.12968 | 0.025 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0006871 | nldm | delay fall | 0.37839 | 0.37844 | 0.003 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0006871 | nldm | slew rise | 0.03380 | 0.03383 | 0.014 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0006871 | nldm | slew fall | 0.07017 | 0.07021 | 0.011 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0006871 | ccs | delay rise | 0.12952 | 0.12968 | 0.025 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0006871 | ccs | delay fall | 0.37839 | 0.37844 | 0.003 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0006871 | ccs | slew rise | 0.03380 | 0.03383 | 0.014 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0006871 | ccs | slew fall | 0.07017 | 0.07021 | 0.011 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.02521 | nldm | delay rise | 0.24030 | 0.24154 | 0.103 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.02521 | nldm | delay fall | 0.48973 | 0.49342 | 0.150 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.02521 | nldm | slew rise | 0.15922 | 0.15867 | 0.070 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.02521 | nldm | slew fall | 0.13681 | 0.13788 | 0.155 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.02521 | ccs | delay rise | 0.24030 | 0.24154 | 0.103 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.02521 | ccs | delay fall | 0.48973 | 0.49342 | 0.150 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.02521 | ccs | slew rise | 0.15922 | 0.15867 | 0.070 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.02521 | ccs | slew fall | 0.13681 | 0.13788 | 0.155 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0165 | nldm | delay rise | 0.20756 | 0.20868 | 0.108 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0165 | nldm | delay fall | 0.46172 | 0.46469 | 0.128 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0165 | nldm | slew rise | 0.11484 | 0.11446 | 0.067 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0165 | nldm | slew fall | 0.11691 | 0.11781 | 0.151 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0165 | ccs | delay rise | 0.20756 | 0.20868 | 0.108 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0165 | ccs | delay fall | 0.46172 | 0.46469 | 0.128 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0165 | ccs | slew rise | 0.11484 | 0.11446 | 0.067 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.0165 | ccs | slew fall | 0.11691 | 0.11781 | 0.151 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.2099 | nldm | delay rise | 0.93334 | 0.93369 | 0.007 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.2099 | nldm | delay fall | 0.85893 | 0.86223 | 0.077 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.2099 | nldm | slew rise | 1.13779 | 1.13749 | 0.005 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.2099 | nldm | slew fall | 0.51084 | 0.50840 | 0.096 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.2099 | ccs | delay rise | 0.93334 | 0.93369 | 0.007 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.2099 | ccs | delay fall | 0.85893 | 0.86223 | 0.077 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.2099 | ccs | slew rise | 1.13779 | 1.13749 | 0.005 |
| CIN to SUM | positive_unate when !A&!B | 0.01285 | 0.2099 | ccs | slew fall | 0.51084 | 0.50840 | 0.096 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.1374 | nldm | delay rise | 0.66526 | 0.66547 | 0.006 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.1374 | nldm | delay fall | 0.73266 | 0.73639 | 0.101 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.1374 | nldm | slew rise | 0.75129 | 0.75097 | 0.009 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.1374 | nldm | slew fall | 0.36489 | 0.36342 | 0.081 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.1374 | ccs | delay rise | 0.66526 | 0.66547 | 0.006 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.1374 | ccs | delay fall | 0.73266 | 0.73639 | 0.101 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.1374 | ccs | slew rise | 0.75129 | 0.75097 | 0.009 |
| CIN to SUM | positive_unate when !A&!B | 0.01794 | 0.1374 | ccs | slew fall | 0.36489 | 0.36342 | 0.081 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.00105 | nldm | delay rise | 0.21221 | 0.21290 | 0.065 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.00105 | nldm | delay fall | 0.48309 | 0.48305 | 0.002 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.00105 | nldm | slew rise | 0.03895 | 0.03898 | 0.018 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.00105 | nldm | slew fall | 0.07168 | 0.07176 | 0.021 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.00105 | ccs | delay rise | 0.21221 | 0.21290 | 0.065 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.00105 | ccs | delay fall | 0.48309 | 0.48305 | 0.002 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.00105 | ccs | slew rise | 0.03895 | 0.03898 | 0.018 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.00105 | ccs | slew fall | 0.07168 | 0.07176 | 0.021 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0006871 | nldm | delay rise | 0.22027 | 0.22098 | 0.064 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0006871 | nldm | delay fall | 0.50244 | 0.50233 | 0.004 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0006871 | nldm | slew rise | 0.03743 | 0.03743 | 0.002 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0006871 | nldm | slew fall | 0.06994 | 0.06999 | 0.015 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0006871 | ccs | delay rise | 0.22027 | 0.22098 | 0.064 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0006871 | ccs | delay fall | 0.50244 | 0.50233 | 0.004 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0006871 | ccs | slew rise | 0.03743 | 0.03743 | 0.002 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0006871 | ccs | slew fall | 0.06994 | 0.06999 | 0.015 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.02521 | nldm | delay rise | 0.32494 | 0.32695 | 0.123 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.02521 | nldm | delay fall | 0.59122 | 0.59470 | 0.117 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.02521 | nldm | slew rise | 0.16111 | 0.16049 | 0.077 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.02521 | nldm | slew fall | 0.13675 | 0.13785 | 0.160 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.02521 | ccs | delay rise | 0.32494 | 0.32695 | 0.123 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.02521 | ccs | delay fall | 0.59122 | 0.59470 | 0.117 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.02521 | ccs | slew rise | 0.16111 | 0.16049 | 0.077 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.02521 | ccs | slew fall | 0.13675 | 0.13785 | 0.160 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0165 | nldm | delay rise | 0.30159 | 0.30356 | 0.130 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0165 | nldm | delay fall | 0.58526 | 0.58803 | 0.094 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0165 | nldm | slew rise | 0.11835 | 0.11822 | 0.023 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0165 | nldm | slew fall | 0.11678 | 0.11770 | 0.156 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0165 | ccs | delay rise | 0.30159 | 0.30356 | 0.130 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0165 | ccs | delay fall | 0.58526 | 0.58803 | 0.094 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0165 | ccs | slew rise | 0.11835 | 0.11822 | 0.023 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.0165 | ccs | slew fall | 0.11678 | 0.11770 | 0.156 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.2099 | nldm | delay rise | 1.01909 | 1.01990 | 0.016 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.2099 | nldm | delay fall | 0.96012 | 0.96512 | 0.104 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.2099 | nldm | slew rise | 1.13785 | 1.13750 | 0.006 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.2099 | nldm | slew fall | 0.51082 | 0.50841 | 0.095 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.2099 | ccs | delay rise | 1.01909 | 1.01990 | 0.016 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.2099 | ccs | delay fall | 0.96012 | 0.96512 | 0.104 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.2099 | ccs | slew rise | 1.13785 | 1.13750 | 0.006 |
| CIN to SUM | positive_unate when !A&!B | 0.32 | 0.2099 | ccs | slew fall | 0.51082 | 0.50841 | 0.095 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.1374 | nldm | delay rise | 0.76096 | 0.76185 | 0.023 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.1374 | nldm | delay fall | 0.85594 | 0.86050 | 0.106 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.1374 | nldm | slew rise | 0.75147 | 0.75104 | 0.012 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.1374 | nldm | slew fall | 0.36487 | 0.36340 | 0.081 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.1374 | ccs | delay rise | 0.76096 | 0.76185 | 0.023 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.1374 | ccs | delay fall | 0.85594 | 0.86050 | 0.106 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.1374 | ccs | slew rise | 0.75147 | 0.75104 | 0.012 |
| CIN to SUM | positive_unate when !A&!B | 0.3782 | 0.1374 | ccs | slew fall | 0.36487 | 0.36340 | 0.081 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.00105 | nldm | delay rise | 0.30943 | 0.31155 | 0.136 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.00105 | nldm | delay fall | 0.78922 | 0.79257 | 0.085 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.00105 | nldm | slew rise | 0.05281 | 0.05294 | 0.047 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.00105 | nldm | slew fall | 0.08262 | 0.08290 | 0.069 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.00105 | ccs | delay rise | 0.30944 | 0.31155 | 0.136 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.00105 | ccs | delay fall | 0.78922 | 0.79257 | 0.085 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.00105 | ccs | slew rise | 0.05281 | 0.05294 | 0.047 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.00105 | ccs | slew fall | 0.08262 | 0.08290 | 0.069 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0006871 | nldm | delay rise | 0.31869 | 0.32093 | 0.139 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0006871 | nldm | delay fall | 0.85126 | 0.85481 | 0.083 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0006871 | nldm | slew rise | 0.05434 | 0.05447 | 0.046 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0006871 | nldm | slew fall | 0.08683 | 0.08713 | 0.071 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0006871 | ccs | delay rise | 0.31869 | 0.32093 | 0.139 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0006871 | ccs | delay fall | 0.85126 | 0.85481 | 0.083 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0006871 | ccs | slew rise | 0.05434 | 0.05447 | 0.046 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0006871 | ccs | slew fall | 0.08683 | 0.08713 | 0.071 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.02521 | nldm | delay rise | 0.43292 | 0.43682 | 0.179 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.02521 | nldm | delay fall | 0.90224 | 0.90935 | 0.156 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.02521 | nldm | slew rise | 0.17082 | 0.16989 | 0.110 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.02521 | nldm | slew fall | 0.14382 | 0.14471 | 0.123 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.02521 | ccs | delay rise | 0.43292 | 0.43682 | 0.179 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.02521 | ccs | delay fall | 0.90224 | 0.90935 | 0.156 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.02521 | ccs | slew rise | 0.17082 | 0.16989 | 0.110 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.02521 | ccs | slew fall | 0.14382 | 0.14471 | 0.123 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0165 | nldm | delay rise | 0.41192 | 0.41598 | 0.195 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0165 | nldm | delay fall | 0.94195 | 0.94892 | 0.147 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0165 | nldm | slew rise | 0.13154 | 0.13072 | 0.125 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0165 | nldm | slew fall | 0.13082 | 0.13144 | 0.094 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0165 | ccs | delay rise | 0.41192 | 0.41598 | 0.195 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0165 | ccs | delay fall | 0.94195 | 0.94892 | 0.147 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0165 | ccs | slew rise | 0.13154 | 0.13072 | 0.125 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.0165 | ccs | slew fall | 0.13082 | 0.13144 | 0.094 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.2099 | nldm | delay rise | 1.13161 | 1.13426 | 0.047 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.2099 | nldm | delay fall | 1.27363 | 1.28180 | 0.128 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.2099 | nldm | slew rise | 1.14042 | 1.13987 | 0.010 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.2099 | nldm | slew fall | 0.51292 | 0.50963 | 0.129 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.2099 | ccs | delay rise | 1.13161 | 1.13426 | 0.047 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.2099 | ccs | delay fall | 1.27363 | 1.28180 | 0.128 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.2099 | ccs | slew rise | 1.14042 | 1.13987 | 0.010 |
| CIN to SUM | positive_unate when !A&!B | 1.12 | 0.2099 | ccs | slew fall | 0.51292 | 0.50963 | 0.129 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.1374 | nldm | delay rise | 0.87730 | 0.87979 | 0.057 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.1374 | nldm | delay fall | 1.21874 | 1.22740 | 0.141 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.1374 | nldm | slew rise | 0.75564 | 0.75524 | 0.010 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.1374 | nldm | slew fall | 0.37093 | 0.36872 | 0.120 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.1374 | ccs | delay rise | 0.87730 | 0.87979 | 0.057 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.1374 | ccs | delay fall | 1.21874 | 1.22740 | 0.141 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.1374 | ccs | slew rise | 0.75564 | 0.75524 | 0.010 |
| CIN to SUM | positive_unate when !A&!B | 1.323 | 0.1374 | ccs | slew fall | 0.37093 | 0.36872 | 0.120 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.00105 | nldm | delay rise | 0.17432 | 0.17563 | 0.150 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.00105 | nldm | delay fall | 0.42277 | 0.42217 | 0.028 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.00105 | nldm | slew rise | 0.03653 | 0.03606 | 0.237 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.00105 | nldm | slew fall | 0.07181 | 0.07187 | 0.019 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.00105 | ccs | delay rise | 0.17432 | 0.17563 | 0.150 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.00105 | ccs | delay fall | 0.42277 | 0.42217 | 0.028 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.00105 | ccs | slew rise | 0.03653 | 0.03606 | 0.237 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.00105 | ccs | slew fall | 0.07181 | 0.07187 | 0.019 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0006871 | nldm | delay rise | 0.18685 | 0.18873 | 0.198 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0006871 | nldm | delay fall | 0.44205 | 0.44130 | 0.034 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0006871 | nldm | slew rise | 0.03538 | 0.03555 | 0.083 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0006871 | nldm | slew fall | 0.07010 | 0.07016 | 0.016 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0006871 | ccs | delay rise | 0.18685 | 0.18873 | 0.198 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0006871 | ccs | delay fall | 0.44205 | 0.44130 | 0.034 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0006871 | ccs | slew rise | 0.03538 | 0.03555 | 0.083 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0006871 | ccs | slew fall | 0.07010 | 0.07016 | 0.016 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.02521 | nldm | delay rise | 0.28488 | 0.28667 | 0.125 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.02521 | nldm | delay fall | 0.53100 | 0.53392 | 0.109 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.02521 | nldm | slew rise | 0.15960 | 0.15883 | 0.097 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.02521 | nldm | slew fall | 0.13680 | 0.13788 | 0.157 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.02521 | ccs | delay rise | 0.28488 | 0.28667 | 0.125 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.02521 | ccs | delay fall | 0.53100 | 0.53392 | 0.109 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.02521 | ccs | slew rise | 0.15960 | 0.15883 | 0.097 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.02521 | ccs | slew fall | 0.13680 | 0.13788 | 0.157 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0165 | nldm | delay rise | 0.26609 | 0.26814 | 0.153 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0165 | nldm | delay fall | 0.52497 | 0.52708 | 0.080 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0165 | nldm | slew rise | 0.11600 | 0.11494 | 0.184 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0165 | nldm | slew fall | 0.11687 | 0.11778 | 0.154 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0165 | ccs | delay rise | 0.26609 | 0.26814 | 0.153 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0165 | ccs | delay fall | 0.52497 | 0.52708 | 0.080 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0165 | ccs | slew rise | 0.11600 | 0.11494 | 0.184 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.0165 | ccs | slew fall | 0.11687 | 0.11778 | 0.154 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.2099 | nldm | delay rise | 0.97866 | 0.97943 | 0.016 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.2099 | nldm | delay fall | 0.89992 | 0.90436 | 0.098 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.2099 | nldm | slew rise | 1.13782 | 1.13750 | 0.006 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.2099 | nldm | slew fall | 0.51081 | 0.50844 | 0.093 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.2099 | ccs | delay rise | 0.97866 | 0.97943 | 0.016 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.2099 | ccs | delay fall | 0.89992 | 0.90436 | 0.098 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.2099 | ccs | slew rise | 1.13782 | 1.13750 | 0.006 |
| CIN to SUM | positive_unate when !A&!B | 0.1573 | 0.2099 | ccs | slew fall | 0.51081 | 0.50844 | 0.093 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.1374 | nldm | delay rise | 0.72439 | 0.72548 | 0.030 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.1374 | nldm | delay fall | 0.79574 | 0.79964 | 0.098 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.1374 | nldm | slew rise | 0.75134 | 0.75099 | 0.009 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.1374 | nldm | slew fall | 0.36490 | 0.36335 | 0.085 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.1374 | ccs | delay rise | 0.72439 | 0.72548 | 0.030 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.1374 | ccs | delay fall | 0.79574 | 0.79964 | 0.098 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.1374 | ccs | slew rise | 0.75134 | 0.75099 | 0.009 |
| CIN to SUM | positive_unate when !A&!B | 0.2197 | 0.1374 | ccs | slew fall | 0.36490 | 0.36335 | 0.085 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.00105 | nldm | delay rise | 0.28511 | 0.28706 | 0.136 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.00105 | nldm | delay fall | 0.68753 | 0.69032 | 0.081 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.00105 | nldm | slew rise | 0.04743 | 0.04740 | 0.011 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.00105 | nldm | slew fall | 0.07520 | 0.07406 | 0.308 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.00105 | ccs | delay rise | 0.28511 | 0.28706 | 0.136 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.00105 | ccs | delay fall | 0.68753 | 0.69032 | 0.081 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.00105 | ccs | slew rise | 0.04743 | 0.04740 | 0.011 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.00105 | ccs | slew fall | 0.07520 | 0.07406 | 0.308 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0006871 | nldm | delay rise | 0.30888 | 0.31126 | 0.153 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0006871 | nldm | delay fall | 0.80093 | 0.80472 | 0.094 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0006871 | nldm | slew rise | 0.05155 | 0.05170 | 0.057 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0006871 | nldm | slew fall | 0.08240 | 0.08267 | 0.064 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0006871 | ccs | delay rise | 0.30888 | 0.31126 | 0.153 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0006871 | ccs | delay fall | 0.80093 | 0.80472 | 0.094 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0006871 | ccs | slew rise | 0.05155 | 0.05170 | 0.057 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0006871 | ccs | slew fall | 0.08240 | 0.08267 | 0.064 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.02521 | nldm | delay rise | 0.40461 | 0.40804 | 0.168 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.02521 | nldm | delay fall | 0.79669 | 0.80155 | 0.121 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.02521 | nldm | slew rise | 0.16765 | 0.16676 | 0.106 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.02521 | nldm | slew fall | 0.13859 | 0.13819 | 0.058 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.02521 | ccs | delay rise | 0.40461 | 0.40804 | 0.168 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.02521 | ccs | delay fall | 0.79669 | 0.80155 | 0.121 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.02521 | ccs | slew rise | 0.16765 | 0.16676 | 0.106 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.02521 | ccs | slew fall | 0.13859 | 0.13819 | 0.058 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0165 | nldm | delay rise | 0.39992 | 0.40397 | 0.201 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0165 | nldm | delay fall | 0.88905 | 0.89601 | 0.155 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0165 | nldm | slew rise | 0.12927 | 0.12865 | 0.097 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0165 | nldm | slew fall | 0.12638 | 0.12706 | 0.107 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0165 | ccs | delay rise | 0.39992 | 0.40397 | 0.201 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0165 | ccs | delay fall | 0.88905 | 0.89601 | 0.155 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0165 | ccs | slew rise | 0.12927 | 0.12865 | 0.097 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.0165 | ccs | slew fall | 0.12638 | 0.12706 | 0.107 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.2099 | nldm | delay rise | 1.10212 | 1.10427 | 0.039 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.2099 | nldm | delay fall | 1.16586 | 1.17190 | 0.103 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.2099 | nldm | slew rise | 1.13941 | 1.13863 | 0.014 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.2099 | nldm | slew fall | 0.51112 | 0.50855 | 0.101 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.2099 | ccs | delay rise | 1.10212 | 1.10427 | 0.039 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.2099 | ccs | delay fall | 1.16586 | 1.17190 | 0.103 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.2099 | ccs | slew rise | 1.13941 | 1.13863 | 0.014 |
| CIN to SUM | positive_unate when !A&!B | 0.836 | 0.2099 | ccs | slew fall | 0.51112 | 0.50855 | 0.101 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.1374 | nldm | delay rise | 0.86456 | 0.86735 | 0.064 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.1374 | nldm | delay fall | 1.16337 | 1.17187 | 0.145 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.1374 | nldm | slew rise | 0.75522 | 0.75473 | 0.013 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.1374 | nldm | slew fall | 0.36856 | 0.36615 | 0.132 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.1374 | ccs | delay rise | 0.86456 | 0.86735 | 0.064 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.1374 | ccs | delay fall | 1.16337 | 1.17187 | 0.145 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.1374 | ccs | slew rise | 0.75522 | 0.75473 | 0.013 |
| CIN to SUM | positive_unate when !A&!B | 1.168 | 0.1374 | ccs | slew fall | 0.36856 | 0.36615 | 0.132 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.00105 | nldm | delay rise | 0.17814 | 0.17832 | 0.020 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.00105 | nldm | delay fall | 0.24013 | 0.24030 | 0.014 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.00105 | nldm | slew rise | 0.04252 | 0.04258 | 0.027 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.00105 | nldm | slew fall | 0.04806 | 0.04810 | 0.018 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.00105 | ccs | delay rise | 0.17814 | 0.17832 | 0.020 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.00105 | ccs | delay fall | 0.24013 | 0.24030 | 0.014 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.00105 | ccs | slew rise | 0.04252 | 0.04258 | 0.027 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.00105 | ccs | slew fall | 0.04806 | 0.04810 | 0.018 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0006871 | nldm | delay rise | 0.17679 | 0.17693 | 0.016 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0006871 | nldm | delay fall | 0.23962 | 0.23976 | 0.011 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0006871 | nldm | slew rise | 0.04027 | 0.04031 | 0.019 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0006871 | nldm | slew fall | 0.04650 | 0.04653 | 0.013 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0006871 | ccs | delay rise | 0.17679 | 0.17693 | 0.016 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0006871 | ccs | delay fall | 0.23962 | 0.23976 | 0.011 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0006871 | ccs | slew rise | 0.04027 | 0.04031 | 0.019 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0006871 | ccs | slew fall | 0.04650 | 0.04653 | 0.013 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.02521 | nldm | delay rise | 0.29552 | 0.29719 | 0.113 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.02521 | nldm | delay fall | 0.33232 | 0.33540 | 0.183 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.02521 | nldm | slew rise | 0.16647 | 0.16603 | 0.054 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.02521 | nldm | slew fall | 0.11413 | 0.11548 | 0.233 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.02521 | ccs | delay rise | 0.29552 | 0.29719 | 0.113 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.02521 | ccs | delay fall | 0.33232 | 0.33540 | 0.183 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.02521 | ccs | slew rise | 0.16647 | 0.16603 | 0.054 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.02521 | ccs | slew fall | 0.11413 | 0.11548 | 0.233 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0165 | nldm | delay rise | 0.26107 | 0.26254 | 0.112 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0165 | nldm | delay fall | 0.30907 | 0.31154 | 0.159 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0165 | nldm | slew rise | 0.12260 | 0.12235 | 0.041 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0165 | nldm | slew fall | 0.09396 | 0.09509 | 0.237 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0165 | ccs | delay rise | 0.26107 | 0.26254 | 0.112 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0165 | ccs | delay fall | 0.30907 | 0.31154 | 0.159 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0165 | ccs | slew rise | 0.12260 | 0.12235 | 0.041 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.0165 | ccs | slew fall | 0.09396 | 0.09509 | 0.237 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.2099 | nldm | delay rise | 0.99270 | 0.99296 | 0.005 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.2099 | nldm | delay fall | 0.68040 | 0.68330 | 0.085 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.2099 | nldm | slew rise | 1.14170 | 1.14115 | 0.010 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.2099 | nldm | slew fall | 0.49154 | 0.48887 | 0.109 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.2099 | ccs | delay rise | 0.99270 | 0.99296 | 0.005 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.2099 | ccs | delay fall | 0.68040 | 0.68330 | 0.085 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.2099 | ccs | slew rise | 1.14170 | 1.14115 | 0.010 |
| CIN to SUM | positive_unate when A&B | 0.01285 | 0.2099 | ccs | slew fall | 0.49154 | 0.48887 | 0.109 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.1374 | nldm | delay rise | 0.72368 | 0.72394 | 0.007 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.1374 | nldm | delay fall | 0.55969 | 0.56289 | 0.114 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.1374 | nldm | slew rise | 0.75540 | 0.75483 | 0.015 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.1374 | nldm | slew fall | 0.34350 | 0.34166 | 0.107 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.1374 | ccs | delay rise | 0.72368 | 0.72394 | 0.007 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.1374 | ccs | delay fall | 0.55969 | 0.56289 | 0.114 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.1374 | ccs | slew rise | 0.75540 | 0.75483 | 0.015 |
| CIN to SUM | positive_unate when A&B | 0.01794 | 0.1374 | ccs | slew fall | 0.34350 | 0.34166 | 0.107 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.00105 | nldm | delay rise | 0.27780 | 0.27911 | 0.094 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.00105 | nldm | delay fall | 0.35756 | 0.35773 | 0.010 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.00105 | nldm | slew rise | 0.04330 | 0.04343 | 0.059 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.00105 | nldm | slew fall | 0.04794 | 0.04789 | 0.020 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.00105 | ccs | delay rise | 0.27780 | 0.27911 | 0.094 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.00105 | ccs | delay fall | 0.35756 | 0.35773 | 0.010 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.00105 | ccs | slew rise | 0.04330 | 0.04343 | 0.059 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.00105 | ccs | slew fall | 0.04794 | 0.04789 | 0.020 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0006871 | nldm | delay rise | 0.29109 | 0.29236 | 0.087 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0006871 | nldm | delay fall | 0.37611 | 0.37631 | 0.010 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0006871 | nldm | slew rise | 0.04229 | 0.04237 | 0.038 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0006871 | nldm | slew fall | 0.04646 | 0.04624 | 0.097 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0006871 | ccs | delay rise | 0.29109 | 0.29236 | 0.087 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0006871 | ccs | delay fall | 0.37611 | 0.37631 | 0.010 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0006871 | ccs | slew rise | 0.04229 | 0.04237 | 0.038 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0006871 | ccs | slew fall | 0.04646 | 0.04624 | 0.097 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.02521 | nldm | delay rise | 0.39495 | 0.39744 | 0.125 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.02521 | nldm | delay fall | 0.44907 | 0.45205 | 0.132 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.02521 | nldm | slew rise | 0.16674 | 0.16608 | 0.079 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.02521 | nldm | slew fall | 0.11379 | 0.11511 | 0.229 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.02521 | ccs | delay rise | 0.39495 | 0.39744 | 0.125 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.02521 | ccs | delay fall | 0.44907 | 0.45205 | 0.132 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.02521 | ccs | slew rise | 0.16674 | 0.16608 | 0.079 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.02521 | ccs | slew fall | 0.11379 | 0.11511 | 0.229 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0165 | nldm | delay rise | 0.37588 | 0.37840 | 0.134 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0165 | nldm | delay fall | 0.44481 | 0.44723 | 0.109 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0165 | nldm | slew rise | 0.12369 | 0.12310 | 0.096 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0165 | nldm | slew fall | 0.09352 | 0.09456 | 0.220 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0165 | ccs | delay rise | 0.37588 | 0.37840 | 0.134 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0165 | ccs | delay fall | 0.44481 | 0.44723 | 0.109 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0165 | ccs | slew rise | 0.12369 | 0.12310 | 0.096 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.0165 | ccs | slew fall | 0.09352 | 0.09456 | 0.220 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.2099 | nldm | delay rise | 1.09235 | 1.09353 | 0.022 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.2099 | nldm | delay fall | 0.79737 | 0.80082 | 0.086 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.2099 | nldm | slew rise | 1.14155 | 1.14102 | 0.009 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.2099 | nldm | slew fall | 0.49144 | 0.48884 | 0.106 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.2099 | ccs | delay rise | 1.09235 | 1.09353 | 0.022 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.2099 | ccs | delay fall | 0.79737 | 0.80082 | 0.086 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.2099 | ccs | slew rise | 1.14155 | 1.14102 | 0.009 |
| CIN to SUM | positive_unate when A&B | 0.32 | 0.2099 | ccs | slew fall | 0.49144 | 0.48884 | 0.106 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.1374 | nldm | delay rise | 0.83849 | 0.83981 | 0.031 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.1374 | nldm | delay fall | 0.69531 | 0.69866 | 0.096 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.1374 | nldm | slew rise | 0.75535 | 0.75476 | 0.015 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.1374 | nldm | slew fall | 0.34333 | 0.34153 | 0.105 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.1374 | ccs | delay rise | 0.83849 | 0.83981 | 0.031 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.1374 | ccs | delay fall | 0.69531 | 0.69866 | 0.096 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.1374 | ccs | slew rise | 0.75535 | 0.75476 | 0.015 |
| CIN to SUM | positive_unate when A&B | 0.3782 | 0.1374 | ccs | slew fall | 0.34333 | 0.34153 | 0.105 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.00105 | nldm | delay rise | 0.42132 | 0.42391 | 0.122 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.00105 | nldm | delay fall | 0.59948 | 0.60173 | 0.075 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.00105 | nldm | slew rise | 0.06103 | 0.06142 | 0.126 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.00105 | nldm | slew fall | 0.06012 | 0.06017 | 0.017 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.00105 | ccs | delay rise | 0.42132 | 0.42391 | 0.122 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.00105 | ccs | delay fall | 0.59948 | 0.60173 | 0.075 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.00105 | ccs | slew rise | 0.06103 | 0.06142 | 0.125 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.00105 | ccs | slew fall | 0.06012 | 0.06017 | 0.017 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0006871 | nldm | delay rise | 0.43809 | 0.44082 | 0.124 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0006871 | nldm | delay fall | 0.64611 | 0.64857 | 0.076 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0006871 | nldm | slew rise | 0.06290 | 0.06317 | 0.084 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0006871 | nldm | slew fall | 0.06229 | 0.06233 | 0.013 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0006871 | ccs | delay rise | 0.43809 | 0.44082 | 0.124 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0006871 | ccs | delay fall | 0.64611 | 0.64857 | 0.076 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0006871 | ccs | slew rise | 0.06290 | 0.06317 | 0.084 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0006871 | ccs | slew fall | 0.06229 | 0.06233 | 0.013 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.02521 | nldm | delay rise | 0.54816 | 0.55255 | 0.159 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.02521 | nldm | delay fall | 0.69706 | 0.70190 | 0.138 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.02521 | nldm | slew rise | 0.17536 | 0.17397 | 0.160 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.02521 | nldm | slew fall | 0.12378 | 0.12444 | 0.106 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.02521 | ccs | delay rise | 0.54816 | 0.55255 | 0.159 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.02521 | ccs | delay fall | 0.69706 | 0.70190 | 0.138 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.02521 | ccs | slew rise | 0.17536 | 0.17397 | 0.160 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.02521 | ccs | slew fall | 0.12378 | 0.12444 | 0.106 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0165 | nldm | delay rise | 0.53487 | 0.53945 | 0.170 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0165 | nldm | delay fall | 0.72227 | 0.72707 | 0.132 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0165 | nldm | slew rise | 0.13684 | 0.13567 | 0.173 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0165 | nldm | slew fall | 0.10687 | 0.10721 | 0.063 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0165 | ccs | delay rise | 0.53487 | 0.53945 | 0.170 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0165 | ccs | delay fall | 0.72227 | 0.72707 | 0.132 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0165 | ccs | slew rise | 0.13684 | 0.13567 | 0.173 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.0165 | ccs | slew fall | 0.10687 | 0.10721 | 0.063 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.2099 | nldm | delay rise | 1.24813 | 1.25108 | 0.047 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.2099 | nldm | delay fall | 1.05598 | 1.06288 | 0.130 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.2099 | nldm | slew rise | 1.14347 | 1.14288 | 0.010 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.2099 | nldm | slew fall | 0.49904 | 0.49647 | 0.103 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.2099 | ccs | delay rise | 1.24813 | 1.25108 | 0.047 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.2099 | ccs | delay fall | 1.05598 | 1.06288 | 0.130 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.2099 | ccs | slew rise | 1.14347 | 1.14288 | 0.010 |
| CIN to SUM | positive_unate when A&B | 1.12 | 0.2099 | ccs | slew fall | 0.49904 | 0.49647 | 0.103 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.1374 | nldm | delay rise | 1.00104 | 1.00415 | 0.062 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.1374 | nldm | delay fall | 0.98586 | 0.99257 | 0.135 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.1374 | nldm | slew rise | 0.75875 | 0.75816 | 0.016 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.1374 | nldm | slew fall | 0.35669 | 0.35603 | 0.037 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.1374 | ccs | delay rise | 1.00104 | 1.00415 | 0.062 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.1374 | ccs | delay fall | 0.98586 | 0.99257 | 0.135 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.1374 | ccs | slew rise | 0.75875 | 0.75816 | 0.016 |
| CIN to SUM | positive_unate when A&B | 1.323 | 0.1374 | ccs | slew fall | 0.35669 | 0.35603 | 0.037 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.00105 | nldm | delay rise | 0.22539 | 0.22539 | 0.000 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.00105 | nldm | delay fall | 0.29762 | 0.29794 | 0.022 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.00105 | nldm | slew rise | 0.04251 | 0.04252 | 0.004 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.00105 | nldm | slew fall | 0.04801 | 0.04806 | 0.024 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.00105 | ccs | delay rise | 0.22539 | 0.22539 | 0.000 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.00105 | ccs | delay fall | 0.29762 | 0.29794 | 0.022 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.00105 | ccs | slew rise | 0.04251 | 0.04252 | 0.004 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.00105 | ccs | slew fall | 0.04801 | 0.04806 | 0.024 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0006871 | nldm | delay rise | 0.24320 | 0.24329 | 0.008 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0006871 | nldm | delay fall | 0.31794 | 0.31819 | 0.016 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0006871 | nldm | slew rise | 0.04029 | 0.04009 | 0.099 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0006871 | nldm | slew fall | 0.04640 | 0.04646 | 0.027 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0006871 | ccs | delay rise | 0.24320 | 0.24329 | 0.008 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0006871 | ccs | delay fall | 0.31794 | 0.31819 | 0.016 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0006871 | ccs | slew rise | 0.04029 | 0.04009 | 0.099 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0006871 | ccs | slew fall | 0.04640 | 0.04646 | 0.027 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.02521 | nldm | delay rise | 0.34258 | 0.34412 | 0.089 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.02521 | nldm | delay fall | 0.38952 | 0.39271 | 0.162 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.02521 | nldm | slew rise | 0.16645 | 0.16601 | 0.052 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.02521 | nldm | slew fall | 0.11402 | 0.11537 | 0.234 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.02521 | ccs | delay rise | 0.34258 | 0.34412 | 0.089 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.02521 | ccs | delay fall | 0.38952 | 0.39271 | 0.162 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.02521 | ccs | slew rise | 0.16645 | 0.16601 | 0.052 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.02521 | ccs | slew fall | 0.11402 | 0.11537 | 0.234 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0165 | nldm | delay rise | 0.32716 | 0.32858 | 0.086 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0165 | nldm | delay fall | 0.38699 | 0.38956 | 0.132 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0165 | nldm | slew rise | 0.12256 | 0.12229 | 0.045 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0165 | nldm | slew fall | 0.09374 | 0.09486 | 0.237 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0165 | ccs | delay rise | 0.32716 | 0.32858 | 0.086 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0165 | ccs | delay fall | 0.38699 | 0.38956 | 0.132 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0165 | ccs | slew rise | 0.12256 | 0.12229 | 0.045 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.0165 | ccs | slew fall | 0.09374 | 0.09486 | 0.237 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.2099 | nldm | delay rise | 1.03995 | 1.04022 | 0.005 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.2099 | nldm | delay fall | 0.73796 | 0.74158 | 0.098 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.2099 | nldm | slew rise | 1.14156 | 1.14103 | 0.009 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.2099 | nldm | slew fall | 0.49150 | 0.48889 | 0.107 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.2099 | ccs | delay rise | 1.03995 | 1.04022 | 0.005 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.2099 | ccs | delay fall | 0.73796 | 0.74158 | 0.098 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.2099 | ccs | slew rise | 1.14156 | 1.14103 | 0.009 |
| CIN to SUM | positive_unate when A&B | 0.1573 | 0.2099 | ccs | slew fall | 0.49150 | 0.48889 | 0.107 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.1374 | nldm | delay rise | 0.78977 | 0.79011 | 0.009 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.1374 | nldm | delay fall | 0.63774 | 0.64120 | 0.108 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.1374 | nldm | slew rise | 0.75532 | 0.75474 | 0.015 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.1374 | nldm | slew fall | 0.34343 | 0.34164 | 0.104 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.1374 | ccs | delay rise | 0.78977 | 0.79011 | 0.009 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.1374 | ccs | delay fall | 0.63774 | 0.64120 | 0.108 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.1374 | ccs | slew rise | 0.75532 | 0.75474 | 0.015 |
| CIN to SUM | positive_unate when A&B | 0.2197 | 0.1374 | ccs | slew fall | 0.34343 | 0.34164 | 0.104 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.00105 | nldm | delay rise | 0.38449 | 0.38702 | 0.131 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.00105 | nldm | delay fall | 0.52365 | 0.52553 | 0.072 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.00105 | nldm | slew rise | 0.05483 | 0.05499 | 0.058 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.00105 | nldm | slew fall | 0.05511 | 0.05506 | 0.018 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.00105 | ccs | delay rise | 0.38449 | 0.38702 | 0.131 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.00105 | ccs | delay fall | 0.52365 | 0.52553 | 0.072 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.00105 | ccs | slew rise | 0.05483 | 0.05499 | 0.058 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.00105 | ccs | slew fall | 0.05511 | 0.05506 | 0.018 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0006871 | nldm | delay rise | 0.42231 | 0.42522 | 0.137 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0006871 | nldm | delay fall | 0.60809 | 0.61066 | 0.084 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0006871 | nldm | slew rise | 0.05983 | 0.06020 | 0.121 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0006871 | nldm | slew fall | 0.05948 | 0.05954 | 0.020 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0006871 | ccs | delay rise | 0.42231 | 0.42522 | 0.137 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0006871 | ccs | delay fall | 0.60809 | 0.61066 | 0.084 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0006871 | ccs | slew rise | 0.05983 | 0.06020 | 0.121 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0006871 | ccs | slew fall | 0.05948 | 0.05954 | 0.020 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.02521 | nldm | delay rise | 0.50742 | 0.51145 | 0.158 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.02521 | nldm | delay fall | 0.61846 | 0.62282 | 0.140 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.02521 | nldm | slew rise | 0.17229 | 0.17136 | 0.108 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.02521 | nldm | slew fall | 0.11954 | 0.12097 | 0.235 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.02521 | ccs | delay rise | 0.50742 | 0.51145 | 0.158 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.02521 | ccs | delay fall | 0.61846 | 0.62282 | 0.140 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.02521 | ccs | slew rise | 0.17229 | 0.17136 | 0.108 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.02521 | ccs | slew fall | 0.11954 | 0.12097 | 0.235 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0165 | nldm | delay rise | 0.51677 | 0.52139 | 0.177 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0165 | nldm | delay fall | 0.68261 | 0.68740 | 0.139 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0165 | nldm | slew rise | 0.13442 | 0.13337 | 0.157 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0165 | nldm | slew fall | 0.10419 | 0.10450 | 0.058 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0165 | ccs | delay rise | 0.51677 | 0.52139 | 0.177 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0165 | ccs | delay fall | 0.68261 | 0.68740 | 0.139 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0165 | ccs | slew rise | 0.13442 | 0.13337 | 0.157 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.0165 | ccs | slew fall | 0.10419 | 0.10450 | 0.058 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.2099 | nldm | delay rise | 1.20661 | 1.20926 | 0.044 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.2099 | nldm | delay fall | 0.97212 | 0.97754 | 0.111 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.2099 | nldm | slew rise | 1.14257 | 1.14154 | 0.018 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.2099 | nldm | slew fall | 0.49481 | 0.49119 | 0.147 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.2099 | ccs | delay rise | 1.20662 | 1.20926 | 0.044 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.2099 | ccs | delay fall | 0.97212 | 0.97754 | 0.111 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.2099 | ccs | slew rise | 1.14257 | 1.14154 | 0.018 |
| CIN to SUM | positive_unate when A&B | 0.836 | 0.2099 | ccs | slew fall | 0.49481 | 0.49119 | 0.147 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.1374 | nldm | delay rise | 0.98264 | 0.98612 | 0.071 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.1374 | nldm | delay fall | 0.94408 | 0.95093 | 0.144 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.1374 | nldm | slew rise | 0.75831 | 0.75765 | 0.017 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.1374 | nldm | slew fall | 0.35415 | 0.35306 | 0.062 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.1374 | ccs | delay rise | 0.98264 | 0.98612 | 0.071 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.1374 | ccs | delay fall | 0.94408 | 0.95093 | 0.144 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.1374 | ccs | slew rise | 0.75831 | 0.75765 | 0.017 |
| CIN to SUM | positive_unate when A&B | 1.168 | 0.1374 | ccs | slew fall | 0.35415 | 0.35306 | 0.062 |
| CIN to SUM | negative_unate | 0.01285 | 0.00105 | nldm | delay rise | 0.51398 | 0.51409 | 0.005 |
| CIN to SUM | negative_unate | 0.01285 | 0.00105 | nldm | delay fall | 0.39740 | 0.39756 | 0.008 |
| CIN to SUM | negative_unate | 0.01285 | 0.00105 | nldm | slew rise | 0.03900 | 0.03904 | 0.018 |
| CIN to SUM | negative_unate | 0.01285 | 0.00105 | nldm | slew fall | 0.05155 | 0.05160 | 0.022 |
| CIN to SUM | negative_unate | 0.01285 | 0.00105 | ccs | delay rise | 0.51398 | 0.51409 | 0.005 |
| CIN to SUM | negative_unate | 0.01285 | 0.00105 | ccs | delay fall | 0.39740 | 0.39756 | 0.008 |
| CIN to SUM | negative_unate | 0.01285 | 0.00105 | ccs | slew rise | 0.03900 | 0.03904 | 0.018 |
| CIN to SUM | negative_unate | 0.01285 | 0.00105 | ccs | slew fall | 0.05155 | 0.05160 | 0.022 |
| CIN to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | delay rise | 0.51273 | 0.51279 | 0.002 |
| CIN to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | delay fall | 0.39643 | 0.39655 | 0.006 |
| CIN to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | slew rise | 0.03710 | 0.03711 | 0.008 |
| CIN to SUM | negative_unate | 0.01794 | 0.0006871 | nldm | slew fall | 0.05015 | 0.05018 | 0.015 |
| CIN to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | delay rise | 0.51273 | 0.51279 | 0.002 |
| CIN to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | delay fall | 0.39643 | 0.39655 | 0.006 |
| CIN to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | slew rise | 0.03710 | 0.03711 | 0.008 |
| CIN to SUM | negative_unate | 0.01794 | 0.0006871 | ccs | slew fall | 0.05015 | 0.05018 | 0.015 |
| CIN to SUM | negative_unate | 0.01285 | 0.02521 | nldm | delay rise | 0.62314 | 0.62412 | 0.031 |
| CIN to SUM | negative_unate | 0.01285 | 0.02521 | nldm | delay fall | 0.48570 | 0.48848 | 0.114 |
| CIN to SUM | negative_unate | 0.01285 | 0.02521 | nldm | slew rise | 0.16017 | 0.15998 | 0.023 |
| CIN to SUM | negative_unate | 0.01285 | 0.02521 | nldm | slew fall | 0.10950 | 0.11016 | 0.120 |
| CIN to SUM | negative_unate | 0.01285 | 0.02521 | ccs | delay rise | 0.62314 | 0.62412 | 0.031 |
| CIN to SUM | negative_unate | 0.01285 | 0.02521 | ccs | delay fall | 0.48570 | 0.48848 | 0.114 |
| CIN to SUM | negative_unate | 0.01285 | 0.02521 | ccs | slew rise | 0.16017 | 0.15998 | 0.023 |
| CIN to SUM | negative_unate | 0.01285 | 0.02521 | ccs | slew fall | 0.10950 | 0.11016 | 0.120 |
| CIN to SUM | negative_unate | 0.01794 | 0.0165 | nldm | delay rise | 0.59011 | 0.59101 | 0.031 |
| CIN to SUM | negative_unate | 0.01794 | 0.0165 | nldm | delay fall | 0.46370 | 0.46598 | 0.098 |
| CIN to SUM | negative_unate | 0.01794 | 0.0165 | nldm | slew rise | 0.11568 | 0.11568 | 0.000 |
| CIN to SUM | negative_unate | 0.01794 | 0.0165 | nldm | slew fall | 0.09108 | 0.09165 | 0.124 |
| CIN to SUM | negative_unate | 0.01794 | 0.0165 | ccs | delay rise | 0.59011 | 0.59101 | 0.031 |
| CIN to SUM | negative_unate | 0.01794 | 0.0165 | ccs | delay fall | 0.46370 | 0.46598 | 0.098 |
| CIN to SUM | negative_unate | 0.01794 | 0.0165 | ccs | slew rise | 0.11568 | 0.11568 | 0.000 |
| CIN to SUM | negative_unate | 0.01794 | 0.0165 | ccs | slew fall | 0.09108 | 0.09165 | 0.124 |
| CIN to SUM | negative_unate | 0.01285 | 0.2099 | nldm | delay rise | 1.31733 | 1.31681 | 0.008 |
| CIN to SUM | negative_unate | 0.01285 | 0.2099 | nldm | delay fall | 0.82381 | 0.82618 | 0.057 |
| CIN to SUM | negative_unate | 0.01285 | 0.2099 | nldm | slew rise | 1.13882 | 1.13850 | 0.005 |
| CIN to SUM | negative_unate | 0.01285 | 0.2099 | nldm | slew fall | 0.48605 | 0.48337 | 0.111 |
| CIN to SUM | negative_unate | 0.01285 | 0.2099 | ccs | delay rise | 1.31733 | 1.31681 | 0.008 |
| CIN to SUM | negative_unate | 0.01285 | 0.2099 | ccs | delay fall | 0.82381 | 0.82618 | 0.057 |
| CIN to SUM | negative_unate | 0.01285 | 0.2099 | ccs | slew rise | 1.13882 | 1.13850 | 0.005 |
| CIN to SUM | negative_unate | 0.01285 | 0.2099 | ccs | slew fall | 0.48605 | 0.48337 | 0.111 |
| CIN to SUM | negative_unate | 0.01794 | 0.1374 | nldm | delay rise | 1.04797 | 1.04799 | 0.000 |
| CIN to SUM | negative_unate | 0.01794 | 0.1374 | nldm | delay fall | 0.70410 | 0.70651 | 0.068 |
| CIN to SUM | negative_unate | 0.01794 | 0.1374 | nldm | slew rise | 0.75241 | 0.75211 | 0.008 |
| CIN to SUM | negative_unate | 0.01794 | 0.1374 | nldm | slew fall | 0.33631 | 0.33431 | 0.120 |
| CIN to SUM | negative_unate | 0.01794 | 0.1374 | ccs | delay rise | 1.04797 | 1.04799 | 0.000 |
| CIN to SUM | negative_unate | 0.01794 | 0.1374 | ccs | delay fall | 0.70411 | 0.70651 | 0.068 |
| CIN to SUM | negative_unate | 0.01794 | 0.1374 | ccs | slew rise | 0.75241 | 0.75211 | 0.008 |
| CIN to SUM | negative_unate | 0.01794 | 0.1374 | ccs | slew fall | 0.33631 | 0.33431 | 0.120 |
| CIN to SUM | negative_unate | 0.32 | 0.00105 | nldm | delay rise | 0.63345 | 0.63339 | 0.002 |
| CIN to SUM | negative_unate | 0.32 | 0.00105 | nldm | delay fall | 0.49401 | 0.49617 | 0.087 |
| CIN to SUM | negative_unate | 0.32 | 0.00105 | nldm | slew rise | 0.03908 | 0.03912 | 0.018 |
| CIN to SUM | negative_unate | 0.32 | 0.00105 | nldm | slew fall | 0.05158 | 0.05161 | 0.011 |
| CIN to SUM | negative_unate | 0.32 | 0.00105 | ccs | delay rise | 0.63345 | 0.63339 | 0.002 |
| CIN to SUM | negative_unate | 0.32 | 0.00105 | ccs | delay fall | 0.49401 | 0.49617 | 0.087 |
| CIN to SUM | negative_unate | 0.32 | 0.00105 | ccs | slew rise | 0.03908 | 0.03912 | 0.018 |
| CIN to SUM | negative_unate | 0.32 | 0.00105 | ccs | slew fall | 0.05158 | 0.05161 | 0.011 |
| CIN to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | delay rise | 0.65516 | 0.65490 | 0.008 |
| CIN to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | delay fall | 0.50530 | 0.50956 | 0.167 |
| CIN to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | slew rise | 0.03722 | 0.03723 | 0.007 |
| CIN to SUM | negative_unate | 0.3782 | 0.0006871 | nldm | slew fall | 0.05021 | 0.05021 | 0.002 |
| CIN to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | delay rise | 0.65516 | 0.65490 | 0.008 |
| CIN to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | delay fall | 0.50530 | 0.50956 | 0.167 |
| CIN to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | slew rise | 0.03722 | 0.03723 | 0.007 |
| CIN to SUM | negative_unate | 0.3782 | 0.0006871 | ccs | slew fall | 0.05021 | 0.05021 | 0.002 |
| CIN to SUM | negative_unate | 0.32 | 0.02521 | nldm | delay rise | 0.74265 | 0.74346 | 0.022 |
| CIN to SUM | negative_unate | 0.32 | 0.02521 | nldm | delay fall | 0.58220 | 0.58693 | 0.161 |
| CIN to SUM | negative_unate | 0.32 | 0.02521 | nldm | slew rise | 0.15983 | 0.15983 | 0.000 |
| CIN to SUM | negative_unate | 0.32 | 0.02521 | nldm | slew fall | 0.10955 | 0.11021 | 0.118 |
| CIN to SUM | negative_unate | 0.32 | 0.02521 | ccs | delay rise | 0.74265 | 0.74346 | 0.022 |
| CIN to SUM | negative_unate | 0.32 | 0.02521 | ccs | delay fall | 0.58220 | 0.58693 | 0.161 |
| CIN to SUM | negative_unate | 0.32 | 0.02521 | ccs | slew rise | 0.15983 | 0.15983 | 0.000 |
| CIN to SUM | negative_unate | 0.32 | 0.02521 | ccs | slew fall | 0.10955 | 0.11021 | 0.118 |
| CIN to SUM | negative_unate | 0.3782 | 0.0165 | nldm | delay rise | 0.73258 | 0.73315 | 0.016 |
| CIN to SUM | negative_unate | 0.3782 | 0.0165 | nldm | delay fall | 0.57250 | 0.57884 | 0.219 |
| CIN to SUM | negative_unate | 0.3782 | 0.0165 | nldm | slew rise | 0.11571 | 0.11571 | 0.000 |
| CIN to SUM | negative_unate | 0.3782 | 0.0165 | nldm | slew fall | 0.09118 | 0.09168 | 0.109 |
| CIN to SUM | negative_unate | 0.3782 | 0.0165 | ccs | delay rise | 0.73258 | 0.73315 | 0.016 |
| CIN to SUM | negative_unate | 0.3782 | 0.0165 | ccs | delay fall | 0.57250 | 0.57884 | 0.219 |
| CIN to SUM | negative_unate | 0.3782 | 0.0165 | ccs | slew rise | 0.11571 | 0.11571 | 0.000 |
| CIN to SUM | negative_unate | 0.3782 | 0.0165 | ccs | slew fall | 0.09118 | 0.09168 | 0.109 |
| CIN to SUM | negative_unate | 0.32 | 0.2099 | nldm | delay rise | 1.43700 | 1.43715 | 0.002 |
| CIN to SUM | negative_unate | 0.32 | 0.2099 | nldm | delay fall | 0.92053 | 0.92488 | 0.094 |
| CIN to SUM | negative_unate | 0.32 | 0.2099 | nldm | slew rise | 1.13883 | 1.13850 | 0.006 |
| CIN to SUM | negative_unate | 0.32 | 0.2099 | nldm | slew fall | 0.48601 | 0.48339 | 0.109 |
| CIN to SUM | negative_unate | 0.32 | 0.2099 | ccs | delay rise | 1.43700 | 1.43715 | 0.002 |
| CIN to SUM | negative_unate | 0.32 | 0.2099 | ccs | delay fall | 0.92053 | 0.92488 | 0.094 |
| CIN to SUM | negative_unate | 0.32 | 0.2099 | ccs | slew rise | 1.13883 | 1.13850 | 0.006 |
| CIN to SUM | negative_unate | 0.32 | 0.2099 | ccs | slew fall | 0.48601 | 0.48339 | 0.109 |
| CIN to SUM | negative_unate | 0.3782 | 0.1374 | nldm | delay rise | 1.19075 | 1.19078 | 0.001 |
| CIN to SUM | negative_unate | 0.3782 | 0.1374 | nldm | delay fall | 0.81312 | 0.81956 | 0.157 |
| CIN to SUM | negative_unate | 0.3782 | 0.1374 | nldm | slew rise | 0.75243 | 0.75212 | 0.008 |
| CIN to SUM | negative_unate | 0.3782 | 0.1374 | nldm | slew fall | 0.33633 | 0.33428 | 0.123 |
| CIN to SUM | negative_unate | 0.3782 | 0.1374 | ccs | delay rise | 1.19075 | 1.19078 | 0.001 |
| CIN to SUM | negative_unate | 0.3782 | 0.1374 | ccs | delay fall | 0.81312 | 0.81956 | 0.157 |
| CIN to SUM | negative_unate | 0.3782 | 0.1374 | ccs | slew rise | 0.75243 | 0.75212 | 0.008 |
| CIN to SUM | negative_unate | 0.3782 | 0.1374 | ccs | slew fall | 0.33633 | 0.33428 | 0.123 |
| CIN to SUM | negative_unate | 1.12 | 0.00105 | nldm | delay rise | 0.94867 | 0.96065 | 0.249 |
| CIN to SUM | negative_unate | 1.12 | 0.00105 | nldm | delay fall | 0.63605 | 0.64500 | 0.278 |
| CIN to SUM | negative_unate | 1.12 | 0.00105 | nldm | slew rise | 0.04073 | 0.04073 | 0.000 |
| CIN to SUM | negative_unate | 1.12 | 0.00105 | nldm | slew fall | 0.05092 | 0.05017 | 0.300 |
| CIN to SUM | negative_unate | 1.12 | 0.00105 | ccs | delay rise | 0.94867 | 0.96065 | 0.249 |
| CIN to SUM | negative_unate | 1.12 | 0.00105 | ccs | delay fall | 0.63605 | 0.64500 | 0.278 |
| CIN to SUM | negative_unate | 1.12 | 0.00105 | ccs | slew rise | 0.04073 | 0.04073 | 0.000 |
| CIN to SUM | negative_unate | 1.12 | 0.00105 | ccs | slew fall | 0.05092 | 0.05017 | 0.300 |
| CIN to SUM | negative_unate | 1.323 | 0.0006871 | nldm | delay rise | 1.02220 | 1.02981 | 0.148 |
| CIN to SUM | negative_unate | 1.323 | 0.0006871 | nldm | delay fall | 0.66015 | 0.66567 | 0.166 |
| CIN to SUM | negative_unate | 1.323 | 0.0006871 | nldm | slew rise | 0.03947 | 0.03947 | 0.000 |
| CIN to SUM | negative_unate | 1.323 | 0.0006871 | nldm | slew fall | 0.04910 | 0.04863 | 0.194 |
| CIN to SUM | negative_unate | 1.323 | 0.0006871 | ccs | delay rise | 1.02220 | 1.02981 | 0.148 |
| CIN to SUM | negative_unate | 1.323 | 0.0006871 | ccs | delay fall | 0.66015 | 0.66567 | 0.166 |
| CIN to SUM | negative_unate | 1.323 | 0.0006871 | ccs | slew rise | 0.03947 | 0.03947 | 0.000 |
| CIN to SUM | negative_unate | 1.323 | 0.0006871 | ccs | slew fall | 0.04910 | 0.04863 | 0.194 |
| CIN to SUM | negative_unate | 1.12 | 0.02521 | nldm | delay rise | 1.05837 | 1.07124 | 0.240 |
| CIN to SUM | negative_unate | 1.12 | 0.02521 | nldm | delay fall | 0.72379 | 0.73496 | 0.304 |
| CIN to SUM | negative_unate | 1.12 | 0.02521 | nldm | slew rise | 0.16047 | 0.16047 | 0.000 |
| CIN to SUM | negative_unate | 1.12 | 0.02521 | nldm | slew fall | 0.10950 | 0.10950 | 0.000 |
| CIN to SUM | negative_unate | 1.12 | 0.02521 | ccs | delay rise | 1.05837 | 1.07124 | 0.240 |
| CIN to SUM | negative_unate | 1.12 | 0.02521 | ccs | delay fall | 0.72379 | 0.73496 | 0.304 |
| CIN to SUM | negative_unate | 1.12 | 0.02521 | ccs | slew rise | 0.16047 | 0.16047 | 0.000 |
| CIN to SUM | negative_unate | 1.12 | 0.02521 | ccs | slew fall | 0.10950 | 0.10950 | 0.000 |
| CIN to SUM | negative_unate | 1.323 | 0.0165 | nldm | delay rise | 1.10031 | 1.10872 | 0.152 |
| CIN to SUM | negative_unate | 1.323 | 0.0165 | nldm | delay fall | 0.72659 | 0.73398 | 0.202 |
| CIN to SUM | negative_unate | 1.323 | 0.0165 | nldm | slew rise | 0.11652 | 0.11652 | 0.000 |
| CIN to SUM | negative_unate | 1.323 | 0.0165 | nldm | slew fall | 0.09078 | 0.09078 | 0.000 |
| CIN to SUM | negative_unate | 1.323 | 0.0165 | ccs | delay rise | 1.10031 | 1.10872 | 0.152 |
| CIN to SUM | negative_unate | 1.323 | 0.0165 | ccs | delay fall | 0.72659 | 0.73398 | 0.201 |
| CIN to SUM | negative_unate | 1.323 | 0.0165 | ccs | slew rise | 0.11652 | 0.11652 | 0.000 |
| CIN to SUM | negative_unate | 1.323 | 0.0165 | ccs | slew fall | 0.09078 | 0.09078 | 0.000 |
| CIN to SUM | negative_unate | 1.12 | 0.2099 | nldm | delay rise | 1.75250 | 1.76396 | 0.130 |
| CIN to SUM | negative_unate | 1.12 | 0.2099 | nldm | delay fall | 1.06271 | 1.07455 | 0.220 |
| CIN to SUM | negative_unate | 1.12 | 0.2099 | nldm | slew rise | 1.13858 | 1.13854 | 0.001 |
| CIN to SUM | negative_unate | 1.12 | 0.2099 | nldm | slew fall | 0.48714 | 0.48538 | 0.072 |
| CIN to SUM | negative_unate | 1.12 | 0.2099 | ccs | delay rise | 1.75250 | 1.76396 | 0.130 |
| CIN to SUM | negative_unate | 1.12 | 0.2099 | ccs | delay fall | 1.06271 | 1.07455 | 0.220 |
| CIN to SUM | negative_unate | 1.12 | 0.2099 | ccs | slew rise | 1.13858 | 1.13854 | 0.001 |
| CIN to SUM | negative_unate | 1.12 | 0.2099 | ccs | slew fall | 0.48714 | 0.48538 | 0.072 |
| CIN to SUM | negative_unate | 1.323 | 0.1374 | nldm | delay rise | 1.55817 | 1.56574 | 0.097 |
| CIN to SUM | negative_unate | 1.323 | 0.1374 | nldm | delay fall | 0.96753 | 0.97535 | 0.161 |
| CIN to SUM | negative_unate | 1.323 | 0.1374 | nldm | slew rise | 0.75208 | 0.75208 | 0.000 |
| CIN to SUM | negative_unate | 1.323 | 0.1374 | nldm | slew fall | 0.33735 | 0.33589 | 0.087 |
| CIN to SUM | negative_unate | 1.323 | 0.1374 | ccs | delay rise | 1.55817 | 1.56574 | 0.097 |
| CIN to SUM | negative_unate | 1.323 | 0.1374 | ccs | delay fall | 0.96753 | 0.97535 | 0.161 |
| CIN to SUM | negative_unate | 1.323 | 0.1374 | ccs | slew rise | 0.75208 | 0.75208 | 0.000 |
| CIN to SUM | negative_unate | 1.323 | 0.1374 | ccs | slew fall | 0.33735 | 0.33589 | 0.087 |
| CIN to SUM | negative_unate | 0.1573 | 0.00105 | nldm | delay rise | 0.56707 | 0.56682 | 0.009 |
| CIN to SUM | negative_unate | 0.1573 | 0.00105 | nldm | delay fall | 0.44537 | 0.44567 | 0.013 |
| CIN to SUM | negative_unate | 0.1573 | 0.00105 | nldm | slew rise | 0.03902 | 0.03905 | 0.014 |
| CIN to SUM | negative_unate | 0.1573 | 0.00105 | nldm | slew fall | 0.05154 | 0.05159 | 0.019 |
| CIN to SUM | negative_unate | 0.1573 | 0.00105 | ccs | delay rise | 0.56707 | 0.56682 | 0.009 |
| CIN to SUM | negative_unate | 0.1573 | 0.00105 | ccs | delay fall | 0.44537 | 0.44567 | 0.013 |
| CIN to SUM | negative_unate | 0.1573 | 0.00105 | ccs | slew rise | 0.03902 | 0.03905 | 0.014 |
| CIN to SUM | negative_unate | 0.1573 | 0.00105 | ccs | slew fall | 0.05154 | 0.05159 | 0.019 |
| CIN to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | delay rise | 0.58953 | 0.58918 | 0.012 |
| CIN to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | delay fall | 0.46230 | 0.46273 | 0.018 |
| CIN to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | slew rise | 0.03713 | 0.03715 | 0.012 |
| CIN to SUM | negative_unate | 0.2197 | 0.0006871 | nldm | slew fall | 0.05015 | 0.05018 | 0.013 |
| CIN to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | delay rise | 0.58953 | 0.58918 | 0.012 |
| CIN to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | delay fall | 0.46230 | 0.46273 | 0.018 |
| CIN to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | slew rise | 0.03713 | 0.03715 | 0.012 |
| CIN to SUM | negative_unate | 0.2197 | 0.0006871 | ccs | slew fall | 0.05015 | 0.05018 | 0.013 |
| CIN to SUM | negative_unate | 0.1573 | 0.02521 | nldm | delay rise | 0.67624 | 0.67688 | 0.019 |
| CIN to SUM | negative_unate | 0.1573 | 0.02521 | nldm | delay fall | 0.53358 | 0.53646 | 0.107 |
| CIN to SUM | negative_unate | 0.1573 | 0.02521 | nldm | slew rise | 0.15976 | 0.15976 | 0.000 |
| CIN to SUM | negative_unate | 0.1573 | 0.02521 | nldm | slew fall | 0.10951 | 0.11017 | 0.121 |
| CIN to SUM | negative_unate | 0.1573 | 0.02521 | ccs | delay rise | 0.67624 | 0.67688 | 0.019 |
| CIN to SUM | negative_unate | 0.1573 | 0.02521 | ccs | delay fall | 0.53358 | 0.53646 | 0.107 |
| CIN to SUM | negative_unate | 0.1573 | 0.02521 | ccs | slew rise | 0.15976 | 0.15976 | 0.000 |
| CIN to SUM | negative_unate | 0.1573 | 0.02521 | ccs | slew fall | 0.10951 | 0.11017 | 0.121 |
| CIN to SUM | negative_unate | 0.2197 | 0.0165 | nldm | delay rise | 0.66692 | 0.66741 | 0.015 |
| CIN to SUM | negative_unate | 0.2197 | 0.0165 | nldm | delay fall | 0.52946 | 0.53202 | 0.096 |
| CIN to SUM | negative_unate | 0.2197 | 0.0165 | nldm | slew rise | 0.11563 | 0.11563 | 0.000 |
| CIN to SUM | negative_unate | 0.2197 | 0.0165 | nldm | slew fall | 0.09109 | 0.09165 | 0.123 |
| CIN to SUM | negative_unate | 0.2197 | 0.0165 | ccs | delay rise | 0.66692 | 0.66741 | 0.015 |
| CIN to SUM | negative_unate | 0.2197 | 0.0165 | ccs | delay fall | 0.52946 | 0.53202 | 0.096 |
| CIN to SUM | negative_unate | 0.2197 | 0.0165 | ccs | slew rise | 0.11563 | 0.11563 | 0.000 |
| CIN to SUM | negative_unate | 0.2197 | 0.0165 | ccs | slew fall | 0.09109 | 0.09165 | 0.123 |
| CIN to SUM | negative_unate | 0.1573 | 0.2099 | nldm | delay rise | 1.37025 | 1.37017 | 0.001 |
| CIN to SUM | negative_unate | 0.1573 | 0.2099 | nldm | delay fall | 0.87186 | 0.87438 | 0.058 |
| CIN to SUM | negative_unate | 0.1573 | 0.2099 | nldm | slew rise | 1.13881 | 1.13851 | 0.005 |
| CIN to SUM | negative_unate | 0.1573 | 0.2099 | nldm | slew fall | 0.48604 | 0.48338 | 0.110 |
| CIN to SUM | negative_unate | 0.1573 | 0.2099 | ccs | delay rise | 1.37025 | 1.37017 | 0.001 |
| CIN to SUM | negative_unate | 0.1573 | 0.2099 | ccs | delay fall | 0.87186 | 0.87438 | 0.058 |
| CIN to SUM | negative_unate | 0.1573 | 0.2099 | ccs | slew rise | 1.13881 | 1.13851 | 0.005 |
| CIN to SUM | negative_unate | 0.1573 | 0.2099 | ccs | slew fall | 0.48604 | 0.48338 | 0.110 |
| CIN to SUM | negative_unate | 0.2197 | 0.1374 | nldm | delay rise | 1.12489 | 1.12474 | 0.003 |
| CIN to SUM | negative_unate | 0.2197 | 0.1374 | nldm | delay fall | 0.77004 | 0.77271 | 0.069 |
| CIN to SUM | negative_unate | 0.2197 | 0.1374 | nldm | slew rise | 0.75242 | 0.75210 | 0.009 |
| CIN to SUM | negative_unate | 0.2197 | 0.1374 | nldm | slew fall | 0.33630 | 0.33433 | 0.118 |
| CIN to SUM | negative_unate | 0.2197 | 0.1374 | ccs | delay rise | 1.12489 | 1.12474 | 0.003 |
| CIN to SUM | negative_unate | 0.2197 | 0.1374 | ccs | delay fall | 0.77004 | 0.77271 | 0.069 |
| CIN to SUM | negative_unate | 0.2197 | 0.1374 | ccs | slew rise | 0.75242 | 0.75210 | 0.009 |
| CIN to SUM | negative_unate | 0.2197 | 0.1374 | ccs | slew fall | 0.33630 | 0.33433 | 0.118 |
| CIN to SUM | negative_unate | 0.836 | 0.00105 | nldm | delay rise | 0.84218 | 0.85015 | 0.188 |
| CIN to SUM | negative_unate | 0.836 | 0.00105 | nldm | delay fall | 0.59861 | 0.60592 | 0.241 |
| CIN to SUM | negative_unate | 0.836 | 0.00105 | nldm | slew rise | 0.03986 | 0.03986 | 0.000 |
| CIN to SUM | negative_unate | 0.836 | 0.00105 | nldm | slew fall | 0.05146 | 0.05058 | 0.351 |
| CIN to SUM | negative_unate | 0.836 | 0.00105 | ccs | delay rise | 0.84218 | 0.85015 | 0.188 |
| CIN to SUM | negative_unate | 0.836 | 0.00105 | ccs | delay fall | 0.59861 | 0.60592 | 0.241 |
| CIN to SUM | negative_unate | 0.836 | 0.00105 | ccs | slew rise | 0.03986 | 0.03986 | 0.000 |
| CIN to SUM | negative_unate | 0.836 | 0.00105 | ccs | slew fall | 0.05146 | 0.05058 | 0.351 |
| CIN to SUM | negative_unate | 1.168 | 0.0006871 | nldm | delay rise | 0.96376 | 0.97515 | 0.234 |
| CIN to SUM | negative_unate | 1.168 | 0.0006871 | nldm | delay fall | 0.63958 | 0.64802 | 0.261 |
| CIN to SUM | negative_unate | 1.168 | 0.0006871 | nldm | slew rise | 0.03899 | 0.03899 | 0.000 |
| CIN to SUM | negative_unate | 1.168 | 0.0006871 | nldm | slew fall | 0.04940 | 0.04862 | 0.321 |
| CIN to SUM | negative_unate | 1.168 | 0.0006871 | ccs | delay rise | 0.96376 | 0.97515 | 0.234 |
| CIN to SUM | negative_unate | 1.168 | 0.0006871 | ccs | delay fall | 0.63958 | 0.64802 | 0.261 |
| CIN to SUM | negative_unate | 1.168 | 0.0006871 | ccs | slew rise | 0.03899 | 0.03899 | 0.000 |
| CIN to SUM | negative_unate | 1.168 | 0.0006871 | ccs | slew fall | 0.04940 | 0.04862 | 0.321 |
| CIN to SUM | negative_unate | 0.836 | 0.02521 | nldm | delay rise | 0.95167 | 0.96032 | 0.180 |
| CIN to SUM | negative_unate | 0.836 | 0.02521 | nldm | delay fall | 0.68675 | 0.69628 | 0.274 |
| CIN to SUM | negative_unate | 0.836 | 0.02521 | nldm | slew rise | 0.16042 | 0.16011 | 0.038 |
| CIN to SUM | negative_unate | 0.836 | 0.02521 | nldm | slew fall | 0.10968 | 0.10968 | 0.000 |
| CIN to SUM | negative_unate | 0.836 | 0.02521 | ccs | delay rise | 0.95167 | 0.96032 | 0.180 |
| CIN to SUM | negative_unate | 0.836 | 0.02521 | ccs | delay fall | 0.68675 | 0.69628 | 0.274 |
| CIN to SUM | negative_unate | 0.836 | 0.02521 | ccs | slew rise | 0.16042 | 0.16011 | 0.038 |
| CIN to SUM | negative_unate | 0.836 | 0.02521 | ccs | slew fall | 0.10968 | 0.10968 | 0.000 |
| CIN to SUM | negative_unate | 1.168 | 0.0165 | nldm | delay rise | 1.04172 | 1.05397 | 0.233 |
| CIN to SUM | negative_unate | 1.168 | 0.0165 | nldm | delay fall | 0.70623 | 0.71643 | 0.285 |
| CIN to SUM | negative_unate | 1.168 | 0.0165 | nldm | slew rise | 0.11638 | 0.11638 | 0.000 |
| CIN to SUM | negative_unate | 1.168 | 0.0165 | nldm | slew fall | 0.09093 | 0.09093 | 0.000 |
| CIN to SUM | negative_unate | 1.168 | 0.0165 | ccs | delay rise | 1.04172 | 1.05397 | 0.233 |
| CIN to SUM | negative_unate | 1.168 | 0.0165 | ccs | delay fall | 0.70623 | 0.71643 | 0.285 |
| CIN to SUM | negative_unate | 1.168 | 0.0165 | ccs | slew rise | 0.11638 | 0.11638 | 0.000 |
| CIN to SUM | negative_unate | 1.168 | 0.0165 | ccs | slew fall | 0.09093 | 0.09093 | 0.000 |
| CIN to SUM | negative_unate | 0.836 | 0.2099 | nldm | delay rise | 1.64605 | 1.65346 | 0.090 |
| CIN to SUM | negative_unate | 0.836 | 0.2099 | nldm | delay fall | 1.02536 | 1.03532 | 0.192 |
| CIN to SUM | negative_unate | 0.836 | 0.2099 | nldm | slew rise | 1.13873 | 1.13852 | 0.004 |
| CIN to SUM | negative_unate | 0.836 | 0.2099 | nldm | slew fall | 0.48652 | 0.48409 | 0.100 |
| CIN to SUM | negative_unate | 0.836 | 0.2099 | ccs | delay rise | 1.64605 | 1.65346 | 0.090 |
| CIN to SUM | negative_unate | 0.836 | 0.2099 | ccs | delay fall | 1.02536 | 1.03532 | 0.192 |
| CIN to SUM | negative_unate | 0.836 | 0.2099 | ccs | slew rise | 1.13873 | 1.13852 | 0.004 |
| CIN to SUM | negative_unate | 0.836 | 0.2099 | ccs | slew fall | 0.48652 | 0.48409 | 0.100 |
| CIN to SUM | negative_unate | 1.168 | 0.1374 | nldm | delay rise | 1.49970 | 1.51082 | 0.147 |
| CIN to SUM | negative_unate | 1.168 | 0.1374 | nldm | delay fall | 0.94712 | 0.95797 | 0.226 |
| CIN to SUM | negative_unate | 1.168 | 0.1374 | nldm | slew rise | 0.75216 | 0.75216 | 0.000 |
| CIN to SUM | negative_unate | 1.168 | 0.1374 | nldm | slew fall | 0.33714 | 0.33612 | 0.061 |
| CIN to SUM | negative_unate | 1.168 | 0.1374 | ccs | delay rise | 1.49970 | 1.51082 | 0.147 |
| CIN to SUM | negative_unate | 1.168 | 0.1374 | ccs | delay fall | 0.94712 | 0.95797 | 0.226 |
| CIN to SUM | negative_unate | 1.168 | 0.1374 | ccs | slew rise | 0.75216 | 0.75216 | 0.000 |
| CIN to SUM | negative_unate | 1.168 | 0.1374 | ccs | slew fall | 0.33714 | 0.33612 | 0.061 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.00105 | nldm | delay rise | 0.51398 | 0.51409 | 0.005 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.00105 | nldm | delay fall | 0.39740 | 0.39756 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.00105 | nldm | slew rise | 0.03900 | 0.03904 | 0.018 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.00105 | nldm | slew fall | 0.05155 | 0.05160 | 0.022 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.00105 | ccs | delay rise | 0.51398 | 0.51409 | 0.005 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.00105 | ccs | delay fall | 0.39740 | 0.39756 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.00105 | ccs | slew rise | 0.03900 | 0.03904 | 0.018 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.00105 | ccs | slew fall | 0.05155 | 0.05160 | 0.022 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0006871 | nldm | delay rise | 0.51273 | 0.51279 | 0.002 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0006871 | nldm | delay fall | 0.39643 | 0.39655 | 0.006 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0006871 | nldm | slew rise | 0.03710 | 0.03711 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0006871 | nldm | slew fall | 0.05015 | 0.05018 | 0.015 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0006871 | ccs | delay rise | 0.51273 | 0.51279 | 0.002 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0006871 | ccs | delay fall | 0.39643 | 0.39655 | 0.006 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0006871 | ccs | slew rise | 0.03710 | 0.03711 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0006871 | ccs | slew fall | 0.05015 | 0.05018 | 0.015 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.02521 | nldm | delay rise | 0.62312 | 0.62412 | 0.032 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.02521 | nldm | delay fall | 0.48570 | 0.48848 | 0.114 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.02521 | nldm | slew rise | 0.15975 | 0.15901 | 0.093 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.02521 | nldm | slew fall | 0.10950 | 0.11016 | 0.120 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.02521 | ccs | delay rise | 0.62312 | 0.62412 | 0.032 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.02521 | ccs | delay fall | 0.48570 | 0.48848 | 0.114 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.02521 | ccs | slew rise | 0.15975 | 0.15901 | 0.093 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.02521 | ccs | slew fall | 0.10950 | 0.11016 | 0.120 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0165 | nldm | delay rise | 0.59011 | 0.59101 | 0.031 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0165 | nldm | delay fall | 0.46370 | 0.46598 | 0.098 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0165 | nldm | slew rise | 0.11561 | 0.11506 | 0.095 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0165 | nldm | slew fall | 0.09108 | 0.09165 | 0.124 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0165 | ccs | delay rise | 0.59011 | 0.59101 | 0.031 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0165 | ccs | delay fall | 0.46370 | 0.46598 | 0.098 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0165 | ccs | slew rise | 0.11561 | 0.11506 | 0.095 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.0165 | ccs | slew fall | 0.09108 | 0.09165 | 0.124 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.2099 | nldm | delay rise | 1.31650 | 1.31601 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.2099 | nldm | delay fall | 0.82381 | 0.82618 | 0.057 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.2099 | nldm | slew rise | 1.13818 | 1.13789 | 0.005 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.2099 | nldm | slew fall | 0.48605 | 0.48337 | 0.111 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.2099 | ccs | delay rise | 1.31650 | 1.31601 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.2099 | ccs | delay fall | 0.82381 | 0.82618 | 0.057 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.2099 | ccs | slew rise | 1.13818 | 1.13789 | 0.005 |
| CIN to SUM | negative_unate when !A&B | 0.01285 | 0.2099 | ccs | slew fall | 0.48605 | 0.48337 | 0.111 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.1374 | nldm | delay rise | 1.04741 | 1.04739 | 0.000 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.1374 | nldm | delay fall | 0.70410 | 0.70651 | 0.068 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.1374 | nldm | slew rise | 0.75167 | 0.75140 | 0.007 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.1374 | nldm | slew fall | 0.33631 | 0.33431 | 0.120 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.1374 | ccs | delay rise | 1.04741 | 1.04739 | 0.000 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.1374 | ccs | delay fall | 0.70411 | 0.70651 | 0.068 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.1374 | ccs | slew rise | 0.75167 | 0.75140 | 0.007 |
| CIN to SUM | negative_unate when !A&B | 0.01794 | 0.1374 | ccs | slew fall | 0.33631 | 0.33431 | 0.120 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.00105 | nldm | delay rise | 0.63345 | 0.63339 | 0.002 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.00105 | nldm | delay fall | 0.49401 | 0.49617 | 0.087 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.00105 | nldm | slew rise | 0.03908 | 0.03912 | 0.018 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.00105 | nldm | slew fall | 0.05158 | 0.05161 | 0.011 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.00105 | ccs | delay rise | 0.63345 | 0.63339 | 0.002 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.00105 | ccs | delay fall | 0.49401 | 0.49617 | 0.087 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.00105 | ccs | slew rise | 0.03908 | 0.03912 | 0.018 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.00105 | ccs | slew fall | 0.05158 | 0.05161 | 0.011 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0006871 | nldm | delay rise | 0.65516 | 0.65490 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0006871 | nldm | delay fall | 0.50530 | 0.50956 | 0.167 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0006871 | nldm | slew rise | 0.03722 | 0.03723 | 0.007 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0006871 | nldm | slew fall | 0.05021 | 0.05021 | 0.002 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0006871 | ccs | delay rise | 0.65516 | 0.65490 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0006871 | ccs | delay fall | 0.50530 | 0.50956 | 0.167 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0006871 | ccs | slew rise | 0.03722 | 0.03723 | 0.007 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0006871 | ccs | slew fall | 0.05021 | 0.05021 | 0.002 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.02521 | nldm | delay rise | 0.74264 | 0.74346 | 0.022 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.02521 | nldm | delay fall | 0.58220 | 0.58693 | 0.161 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.02521 | nldm | slew rise | 0.15978 | 0.15904 | 0.093 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.02521 | nldm | slew fall | 0.10955 | 0.11021 | 0.118 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.02521 | ccs | delay rise | 0.74264 | 0.74346 | 0.022 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.02521 | ccs | delay fall | 0.58220 | 0.58693 | 0.161 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.02521 | ccs | slew rise | 0.15978 | 0.15904 | 0.093 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.02521 | ccs | slew fall | 0.10955 | 0.11021 | 0.118 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0165 | nldm | delay rise | 0.73256 | 0.73315 | 0.016 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0165 | nldm | delay fall | 0.57250 | 0.57884 | 0.219 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0165 | nldm | slew rise | 0.11567 | 0.11511 | 0.097 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0165 | nldm | slew fall | 0.09118 | 0.09168 | 0.109 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0165 | ccs | delay rise | 0.73256 | 0.73315 | 0.016 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0165 | ccs | delay fall | 0.57250 | 0.57884 | 0.219 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0165 | ccs | slew rise | 0.11567 | 0.11511 | 0.097 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.0165 | ccs | slew fall | 0.09118 | 0.09168 | 0.109 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.2099 | nldm | delay rise | 1.43623 | 1.43625 | 0.000 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.2099 | nldm | delay fall | 0.92053 | 0.92488 | 0.094 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.2099 | nldm | slew rise | 1.13819 | 1.13788 | 0.005 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.2099 | nldm | slew fall | 0.48601 | 0.48339 | 0.109 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.2099 | ccs | delay rise | 1.43623 | 1.43625 | 0.000 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.2099 | ccs | delay fall | 0.92053 | 0.92488 | 0.094 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.2099 | ccs | slew rise | 1.13819 | 1.13788 | 0.005 |
| CIN to SUM | negative_unate when !A&B | 0.32 | 0.2099 | ccs | slew fall | 0.48601 | 0.48339 | 0.109 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.1374 | nldm | delay rise | 1.19011 | 1.18997 | 0.002 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.1374 | nldm | delay fall | 0.81312 | 0.81956 | 0.157 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.1374 | nldm | slew rise | 0.75169 | 0.75141 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.1374 | nldm | slew fall | 0.33633 | 0.33428 | 0.123 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.1374 | ccs | delay rise | 1.19011 | 1.18997 | 0.002 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.1374 | ccs | delay fall | 0.81312 | 0.81956 | 0.157 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.1374 | ccs | slew rise | 0.75169 | 0.75141 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.3782 | 0.1374 | ccs | slew fall | 0.33633 | 0.33428 | 0.123 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.00105 | nldm | delay rise | 0.94867 | 0.96065 | 0.249 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.00105 | nldm | delay fall | 0.63605 | 0.64500 | 0.278 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.00105 | nldm | slew rise | 0.04073 | 0.04062 | 0.058 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.00105 | nldm | slew fall | 0.05092 | 0.05017 | 0.300 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.00105 | ccs | delay rise | 0.94867 | 0.96065 | 0.249 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.00105 | ccs | delay fall | 0.63605 | 0.64500 | 0.278 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.00105 | ccs | slew rise | 0.04073 | 0.04062 | 0.058 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.00105 | ccs | slew fall | 0.05092 | 0.05017 | 0.300 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0006871 | nldm | delay rise | 1.02220 | 1.02981 | 0.148 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0006871 | nldm | delay fall | 0.66015 | 0.66567 | 0.166 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0006871 | nldm | slew rise | 0.03947 | 0.03931 | 0.077 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0006871 | nldm | slew fall | 0.04910 | 0.04863 | 0.194 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0006871 | ccs | delay rise | 1.02220 | 1.02981 | 0.148 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0006871 | ccs | delay fall | 0.66015 | 0.66567 | 0.166 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0006871 | ccs | slew rise | 0.03947 | 0.03931 | 0.077 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0006871 | ccs | slew fall | 0.04910 | 0.04863 | 0.194 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.02521 | nldm | delay rise | 1.05831 | 1.07124 | 0.241 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.02521 | nldm | delay fall | 0.72379 | 0.73496 | 0.304 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.02521 | nldm | slew rise | 0.16023 | 0.15945 | 0.098 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.02521 | nldm | slew fall | 0.10950 | 0.11015 | 0.118 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.02521 | ccs | delay rise | 1.05831 | 1.07124 | 0.241 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.02521 | ccs | delay fall | 0.72379 | 0.73496 | 0.304 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.02521 | ccs | slew rise | 0.16023 | 0.15945 | 0.098 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.02521 | ccs | slew fall | 0.10950 | 0.11015 | 0.118 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0165 | nldm | delay rise | 1.10030 | 1.10872 | 0.152 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0165 | nldm | delay fall | 0.72659 | 0.73398 | 0.202 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0165 | nldm | slew rise | 0.11648 | 0.11587 | 0.105 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0165 | nldm | slew fall | 0.09078 | 0.09120 | 0.092 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0165 | ccs | delay rise | 1.10030 | 1.10872 | 0.152 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0165 | ccs | delay fall | 0.72659 | 0.73398 | 0.201 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0165 | ccs | slew rise | 0.11648 | 0.11587 | 0.105 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.0165 | ccs | slew fall | 0.09078 | 0.09120 | 0.092 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.2099 | nldm | delay rise | 1.75203 | 1.76396 | 0.135 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.2099 | nldm | delay fall | 1.06271 | 1.07455 | 0.220 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.2099 | nldm | slew rise | 1.13830 | 1.13793 | 0.006 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.2099 | nldm | slew fall | 0.48714 | 0.48538 | 0.072 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.2099 | ccs | delay rise | 1.75203 | 1.76396 | 0.135 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.2099 | ccs | delay fall | 1.06271 | 1.07455 | 0.220 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.2099 | ccs | slew rise | 1.13830 | 1.13793 | 0.006 |
| CIN to SUM | negative_unate when !A&B | 1.12 | 0.2099 | ccs | slew fall | 0.48714 | 0.48538 | 0.072 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.1374 | nldm | delay rise | 1.55799 | 1.56574 | 0.099 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.1374 | nldm | delay fall | 0.96753 | 0.97535 | 0.161 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.1374 | nldm | slew rise | 0.75193 | 0.75155 | 0.010 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.1374 | nldm | slew fall | 0.33735 | 0.33589 | 0.087 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.1374 | ccs | delay rise | 1.55799 | 1.56574 | 0.099 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.1374 | ccs | delay fall | 0.96753 | 0.97535 | 0.161 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.1374 | ccs | slew rise | 0.75193 | 0.75155 | 0.010 |
| CIN to SUM | negative_unate when !A&B | 1.323 | 0.1374 | ccs | slew fall | 0.33735 | 0.33589 | 0.087 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.00105 | nldm | delay rise | 0.56707 | 0.56682 | 0.009 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.00105 | nldm | delay fall | 0.44537 | 0.44567 | 0.013 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.00105 | nldm | slew rise | 0.03902 | 0.03905 | 0.014 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.00105 | nldm | slew fall | 0.05154 | 0.05159 | 0.019 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.00105 | ccs | delay rise | 0.56707 | 0.56682 | 0.009 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.00105 | ccs | delay fall | 0.44537 | 0.44567 | 0.013 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.00105 | ccs | slew rise | 0.03902 | 0.03905 | 0.014 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.00105 | ccs | slew fall | 0.05154 | 0.05159 | 0.019 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0006871 | nldm | delay rise | 0.58953 | 0.58918 | 0.012 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0006871 | nldm | delay fall | 0.46230 | 0.46273 | 0.018 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0006871 | nldm | slew rise | 0.03713 | 0.03715 | 0.012 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0006871 | nldm | slew fall | 0.05015 | 0.05018 | 0.013 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0006871 | ccs | delay rise | 0.58953 | 0.58918 | 0.012 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0006871 | ccs | delay fall | 0.46230 | 0.46273 | 0.018 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0006871 | ccs | slew rise | 0.03713 | 0.03715 | 0.012 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0006871 | ccs | slew fall | 0.05015 | 0.05018 | 0.013 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.02521 | nldm | delay rise | 0.67624 | 0.67688 | 0.019 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.02521 | nldm | delay fall | 0.53358 | 0.53646 | 0.107 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.02521 | nldm | slew rise | 0.15976 | 0.15902 | 0.092 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.02521 | nldm | slew fall | 0.10951 | 0.11017 | 0.121 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.02521 | ccs | delay rise | 0.67624 | 0.67688 | 0.019 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.02521 | ccs | delay fall | 0.53358 | 0.53646 | 0.107 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.02521 | ccs | slew rise | 0.15976 | 0.15902 | 0.092 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.02521 | ccs | slew fall | 0.10951 | 0.11017 | 0.121 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0165 | nldm | delay rise | 0.66692 | 0.66741 | 0.015 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0165 | nldm | delay fall | 0.52946 | 0.53202 | 0.096 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0165 | nldm | slew rise | 0.11563 | 0.11508 | 0.096 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0165 | nldm | slew fall | 0.09109 | 0.09165 | 0.123 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0165 | ccs | delay rise | 0.66692 | 0.66741 | 0.015 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0165 | ccs | delay fall | 0.52946 | 0.53202 | 0.096 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0165 | ccs | slew rise | 0.11563 | 0.11508 | 0.096 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.0165 | ccs | slew fall | 0.09109 | 0.09165 | 0.123 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.2099 | nldm | delay rise | 1.36973 | 1.36959 | 0.002 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.2099 | nldm | delay fall | 0.87186 | 0.87438 | 0.058 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.2099 | nldm | slew rise | 1.13818 | 1.13790 | 0.005 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.2099 | nldm | slew fall | 0.48604 | 0.48338 | 0.110 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.2099 | ccs | delay rise | 1.36973 | 1.36959 | 0.002 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.2099 | ccs | delay fall | 0.87186 | 0.87438 | 0.058 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.2099 | ccs | slew rise | 1.13818 | 1.13790 | 0.005 |
| CIN to SUM | negative_unate when !A&B | 0.1573 | 0.2099 | ccs | slew fall | 0.48604 | 0.48338 | 0.110 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.1374 | nldm | delay rise | 1.12444 | 1.12422 | 0.004 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.1374 | nldm | delay fall | 0.77004 | 0.77271 | 0.069 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.1374 | nldm | slew rise | 0.75168 | 0.75138 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.1374 | nldm | slew fall | 0.33630 | 0.33433 | 0.118 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.1374 | ccs | delay rise | 1.12444 | 1.12422 | 0.004 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.1374 | ccs | delay fall | 0.77004 | 0.77271 | 0.069 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.1374 | ccs | slew rise | 0.75168 | 0.75138 | 0.008 |
| CIN to SUM | negative_unate when !A&B | 0.2197 | 0.1374 | ccs | slew fall | 0.33630 | 0.33433 | 0.118 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.00105 | nldm | delay rise | 0.84218 | 0.85015 | 0.188 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.00105 | nldm | delay fall | 0.59861 | 0.60592 | 0.241 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.00105 | nldm | slew rise | 0.03986 | 0.03962 | 0.124 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.00105 | nldm | slew fall | 0.05146 | 0.05058 | 0.351 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.00105 | ccs | delay rise | 0.84218 | 0.85015 | 0.188 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.00105 | ccs | delay fall | 0.59861 | 0.60592 | 0.241 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.00105 | ccs | slew rise | 0.03986 | 0.03962 | 0.124 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.00105 | ccs | slew fall | 0.05146 | 0.05058 | 0.351 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0006871 | nldm | delay rise | 0.96376 | 0.97515 | 0.234 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0006871 | nldm | delay fall | 0.63958 | 0.64802 | 0.261 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0006871 | nldm | slew rise | 0.03899 | 0.03886 | 0.067 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0006871 | nldm | slew fall | 0.04940 | 0.04862 | 0.321 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0006871 | ccs | delay rise | 0.96376 | 0.97515 | 0.234 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0006871 | ccs | delay fall | 0.63958 | 0.64802 | 0.261 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0006871 | ccs | slew rise | 0.03899 | 0.03886 | 0.067 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0006871 | ccs | slew fall | 0.04940 | 0.04862 | 0.321 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.02521 | nldm | delay rise | 0.95157 | 0.96032 | 0.182 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.02521 | nldm | delay fall | 0.68675 | 0.69628 | 0.274 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.02521 | nldm | slew rise | 0.16000 | 0.15917 | 0.104 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.02521 | nldm | slew fall | 0.10968 | 0.11060 | 0.167 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.02521 | ccs | delay rise | 0.95157 | 0.96032 | 0.182 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.02521 | ccs | delay fall | 0.68675 | 0.69628 | 0.274 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.02521 | ccs | slew rise | 0.16000 | 0.15917 | 0.104 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.02521 | ccs | slew fall | 0.10968 | 0.11060 | 0.167 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0165 | nldm | delay rise | 1.04170 | 1.05397 | 0.233 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0165 | nldm | delay fall | 0.70623 | 0.71643 | 0.285 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0165 | nldm | slew rise | 0.11631 | 0.11580 | 0.088 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0165 | nldm | slew fall | 0.09093 | 0.09130 | 0.083 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0165 | ccs | delay rise | 1.04170 | 1.05397 | 0.233 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0165 | ccs | delay fall | 0.70623 | 0.71643 | 0.285 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0165 | ccs | slew rise | 0.11631 | 0.11580 | 0.088 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.0165 | ccs | slew fall | 0.09093 | 0.09130 | 0.083 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.2099 | nldm | delay rise | 1.64523 | 1.65317 | 0.096 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.2099 | nldm | delay fall | 1.02536 | 1.03532 | 0.192 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.2099 | nldm | slew rise | 1.13823 | 1.13792 | 0.006 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.2099 | nldm | slew fall | 0.48652 | 0.48409 | 0.100 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.2099 | ccs | delay rise | 1.64523 | 1.65317 | 0.096 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.2099 | ccs | delay fall | 1.02536 | 1.03532 | 0.192 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.2099 | ccs | slew rise | 1.13823 | 1.13792 | 0.006 |
| CIN to SUM | negative_unate when !A&B | 0.836 | 0.2099 | ccs | slew fall | 0.48652 | 0.48409 | 0.100 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.1374 | nldm | delay rise | 1.49936 | 1.51082 | 0.152 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.1374 | nldm | delay fall | 0.94712 | 0.95797 | 0.226 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.1374 | nldm | slew rise | 0.75188 | 0.75149 | 0.010 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.1374 | nldm | slew fall | 0.33714 | 0.33612 | 0.061 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.1374 | ccs | delay rise | 1.49936 | 1.51082 | 0.152 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.1374 | ccs | delay fall | 0.94712 | 0.95797 | 0.226 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.1374 | ccs | slew rise | 0.75188 | 0.75149 | 0.010 |
| CIN to SUM | negative_unate when !A&B | 1.168 | 0.1374 | ccs | slew fall | 0.33714 | 0.33612 | 0.061 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.00105 | nldm | delay rise | 0.51276 | 0.51287 | 0.005 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.00105 | nldm | delay fall | 0.37935 | 0.37950 | 0.008 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.00105 | nldm | slew rise | 0.04050 | 0.04053 | 0.015 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.00105 | nldm | slew fall | 0.04942 | 0.04948 | 0.023 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.00105 | ccs | delay rise | 0.51276 | 0.51287 | 0.005 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.00105 | ccs | delay fall | 0.37935 | 0.37950 | 0.008 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.00105 | ccs | slew rise | 0.04050 | 0.04053 | 0.015 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.00105 | ccs | slew fall | 0.04942 | 0.04948 | 0.023 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0006871 | nldm | delay rise | 0.51137 | 0.51143 | 0.002 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0006871 | nldm | delay fall | 0.37844 | 0.37855 | 0.006 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0006871 | nldm | slew rise | 0.03862 | 0.03864 | 0.012 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0006871 | nldm | slew fall | 0.04800 | 0.04804 | 0.017 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0006871 | ccs | delay rise | 0.51137 | 0.51143 | 0.002 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0006871 | ccs | delay fall | 0.37844 | 0.37855 | 0.006 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0006871 | ccs | slew rise | 0.03862 | 0.03864 | 0.012 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0006871 | ccs | slew fall | 0.04800 | 0.04804 | 0.017 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.02521 | nldm | delay rise | 0.62294 | 0.62398 | 0.033 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.02521 | nldm | delay fall | 0.46640 | 0.46912 | 0.116 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.02521 | nldm | slew rise | 0.16075 | 0.15998 | 0.096 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.02521 | nldm | slew fall | 0.10782 | 0.10852 | 0.128 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.02521 | ccs | delay rise | 0.62294 | 0.62398 | 0.033 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.02521 | ccs | delay fall | 0.46640 | 0.46912 | 0.116 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.02521 | ccs | slew rise | 0.16075 | 0.15998 | 0.096 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.02521 | ccs | slew fall | 0.10782 | 0.10852 | 0.128 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0165 | nldm | delay rise | 0.58968 | 0.59061 | 0.032 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0165 | nldm | delay fall | 0.44463 | 0.44686 | 0.099 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0165 | nldm | slew rise | 0.11668 | 0.11611 | 0.099 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0165 | nldm | slew fall | 0.08928 | 0.08987 | 0.131 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0165 | ccs | delay rise | 0.58968 | 0.59061 | 0.032 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0165 | ccs | delay fall | 0.44463 | 0.44686 | 0.099 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0165 | ccs | slew rise | 0.11668 | 0.11611 | 0.099 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.0165 | ccs | slew fall | 0.08928 | 0.08987 | 0.131 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.2099 | nldm | delay rise | 1.31733 | 1.31681 | 0.008 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.2099 | nldm | delay fall | 0.80321 | 0.80552 | 0.057 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.2099 | nldm | slew rise | 1.13882 | 1.13850 | 0.005 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.2099 | nldm | slew fall | 0.48500 | 0.48238 | 0.109 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.2099 | ccs | delay rise | 1.31733 | 1.31681 | 0.008 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.2099 | ccs | delay fall | 0.80321 | 0.80552 | 0.057 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.2099 | ccs | slew rise | 1.13882 | 1.13850 | 0.005 |
| CIN to SUM | negative_unate when A&!B | 0.01285 | 0.2099 | ccs | slew fall | 0.48500 | 0.48238 | 0.109 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.1374 | nldm | delay rise | 1.04797 | 1.04799 | 0.000 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.1374 | nldm | delay fall | 0.68376 | 0.68609 | 0.068 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.1374 | nldm | slew rise | 0.75241 | 0.75211 | 0.008 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.1374 | nldm | slew fall | 0.33513 | 0.33314 | 0.119 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.1374 | ccs | delay rise | 1.04797 | 1.04799 | 0.000 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.1374 | ccs | delay fall | 0.68376 | 0.68609 | 0.068 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.1374 | ccs | slew rise | 0.75241 | 0.75211 | 0.008 |
| CIN to SUM | negative_unate when A&!B | 0.01794 | 0.1374 | ccs | slew fall | 0.33513 | 0.33314 | 0.119 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.00105 | nldm | delay rise | 0.63221 | 0.63220 | 0.000 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.00105 | nldm | delay fall | 0.47707 | 0.47923 | 0.090 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.00105 | nldm | slew rise | 0.04058 | 0.04058 | 0.003 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.00105 | nldm | slew fall | 0.04941 | 0.04950 | 0.037 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.00105 | ccs | delay rise | 0.63221 | 0.63220 | 0.000 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.00105 | ccs | delay fall | 0.47707 | 0.47923 | 0.090 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.00105 | ccs | slew rise | 0.04058 | 0.04058 | 0.003 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.00105 | ccs | slew fall | 0.04941 | 0.04950 | 0.037 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0006871 | nldm | delay rise | 0.65389 | 0.65375 | 0.004 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0006871 | nldm | delay fall | 0.48860 | 0.49286 | 0.173 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0006871 | nldm | slew rise | 0.03873 | 0.03874 | 0.007 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0006871 | nldm | slew fall | 0.04794 | 0.04809 | 0.061 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0006871 | ccs | delay rise | 0.65389 | 0.65375 | 0.004 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0006871 | ccs | delay fall | 0.48860 | 0.49286 | 0.173 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0006871 | ccs | slew rise | 0.03873 | 0.03874 | 0.007 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0006871 | ccs | slew fall | 0.04794 | 0.04809 | 0.061 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.02521 | nldm | delay rise | 0.74242 | 0.74334 | 0.025 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.02521 | nldm | delay fall | 0.56402 | 0.56871 | 0.165 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.02521 | nldm | slew rise | 0.16078 | 0.16000 | 0.096 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.02521 | nldm | slew fall | 0.10786 | 0.10856 | 0.127 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.02521 | ccs | delay rise | 0.74242 | 0.74334 | 0.025 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.02521 | ccs | delay fall | 0.56402 | 0.56871 | 0.165 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.02521 | ccs | slew rise | 0.16078 | 0.16000 | 0.096 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.02521 | ccs | slew fall | 0.10786 | 0.10856 | 0.127 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0165 | nldm | delay rise | 0.73223 | 0.73296 | 0.020 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0165 | nldm | delay fall | 0.55472 | 0.56105 | 0.226 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0165 | nldm | slew rise | 0.11673 | 0.11615 | 0.100 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0165 | nldm | slew fall | 0.08934 | 0.08993 | 0.131 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0165 | ccs | delay rise | 0.73223 | 0.73296 | 0.020 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0165 | ccs | delay fall | 0.55472 | 0.56105 | 0.226 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0165 | ccs | slew rise | 0.11673 | 0.11615 | 0.100 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.0165 | ccs | slew fall | 0.08934 | 0.08993 | 0.131 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.2099 | nldm | delay rise | 1.43700 | 1.43715 | 0.002 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.2099 | nldm | delay fall | 0.90105 | 0.90535 | 0.095 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.2099 | nldm | slew rise | 1.13883 | 1.13850 | 0.006 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.2099 | nldm | slew fall | 0.48496 | 0.48233 | 0.109 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.2099 | ccs | delay rise | 1.43700 | 1.43715 | 0.002 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.2099 | ccs | delay fall | 0.90105 | 0.90535 | 0.095 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.2099 | ccs | slew rise | 1.13883 | 1.13850 | 0.006 |
| CIN to SUM | negative_unate when A&!B | 0.32 | 0.2099 | ccs | slew fall | 0.48496 | 0.48233 | 0.109 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.1374 | nldm | delay rise | 1.19075 | 1.19078 | 0.001 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.1374 | nldm | delay fall | 0.79403 | 0.80047 | 0.161 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.1374 | nldm | slew rise | 0.75243 | 0.75212 | 0.008 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.1374 | nldm | slew fall | 0.33513 | 0.33316 | 0.118 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.1374 | ccs | delay rise | 1.19075 | 1.19078 | 0.001 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.1374 | ccs | delay fall | 0.79403 | 0.80047 | 0.161 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.1374 | ccs | slew rise | 0.75243 | 0.75212 | 0.008 |
| CIN to SUM | negative_unate when A&!B | 0.3782 | 0.1374 | ccs | slew fall | 0.33513 | 0.33316 | 0.118 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.00105 | nldm | delay rise | 0.94350 | 0.95637 | 0.269 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.00105 | nldm | delay fall | 0.62474 | 0.63469 | 0.313 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.00105 | nldm | slew rise | 0.04253 | 0.04214 | 0.186 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.00105 | nldm | slew fall | 0.04890 | 0.04849 | 0.170 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.00105 | ccs | delay rise | 0.94350 | 0.95637 | 0.269 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.00105 | ccs | delay fall | 0.62474 | 0.63469 | 0.313 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.00105 | ccs | slew rise | 0.04253 | 0.04214 | 0.186 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.00105 | ccs | slew fall | 0.04890 | 0.04849 | 0.170 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0006871 | nldm | delay rise | 1.01512 | 1.02304 | 0.155 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0006871 | nldm | delay fall | 0.65088 | 0.65699 | 0.186 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0006871 | nldm | slew rise | 0.04147 | 0.04110 | 0.184 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0006871 | nldm | slew fall | 0.04736 | 0.04707 | 0.124 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0006871 | ccs | delay rise | 1.01512 | 1.02304 | 0.155 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0006871 | ccs | delay fall | 0.65088 | 0.65699 | 0.186 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0006871 | ccs | slew rise | 0.04147 | 0.04110 | 0.184 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0006871 | ccs | slew fall | 0.04736 | 0.04707 | 0.124 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.02521 | nldm | delay rise | 1.05447 | 1.06826 | 0.258 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.02521 | nldm | delay fall | 0.71123 | 0.72320 | 0.331 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.02521 | nldm | slew rise | 0.16159 | 0.16058 | 0.126 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.02521 | nldm | slew fall | 0.10772 | 0.10807 | 0.064 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.02521 | ccs | delay rise | 1.05447 | 1.06826 | 0.258 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.02521 | ccs | delay fall | 0.71123 | 0.72320 | 0.331 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.02521 | ccs | slew rise | 0.16159 | 0.16058 | 0.126 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.02521 | ccs | slew fall | 0.10773 | 0.10807 | 0.064 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0165 | nldm | delay rise | 1.09451 | 1.10336 | 0.160 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0165 | nldm | delay fall | 0.71635 | 0.72430 | 0.220 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0165 | nldm | slew rise | 0.11805 | 0.11744 | 0.105 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0165 | nldm | slew fall | 0.08904 | 0.08940 | 0.081 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0165 | ccs | delay rise | 1.09451 | 1.10336 | 0.160 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0165 | ccs | delay fall | 0.71635 | 0.72430 | 0.220 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0165 | ccs | slew rise | 0.11805 | 0.11744 | 0.105 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.0165 | ccs | slew fall | 0.08904 | 0.08940 | 0.081 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.2099 | nldm | delay rise | 1.74950 | 1.76204 | 0.142 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.2099 | nldm | delay fall | 1.04788 | 1.05936 | 0.217 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.2099 | nldm | slew rise | 1.13908 | 1.13854 | 0.009 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.2099 | nldm | slew fall | 0.48484 | 0.48248 | 0.098 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.2099 | ccs | delay rise | 1.74950 | 1.76204 | 0.142 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.2099 | ccs | delay fall | 1.04788 | 1.05936 | 0.217 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.2099 | ccs | slew rise | 1.13908 | 1.13854 | 0.009 |
| CIN to SUM | negative_unate when A&!B | 1.12 | 0.2099 | ccs | slew fall | 0.48484 | 0.48248 | 0.098 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.1374 | nldm | delay rise | 1.55370 | 1.56178 | 0.103 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.1374 | nldm | delay fall | 0.95516 | 0.96306 | 0.164 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.1374 | nldm | slew rise | 0.75300 | 0.75239 | 0.016 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.1374 | nldm | slew fall | 0.33491 | 0.33269 | 0.134 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.1374 | ccs | delay rise | 1.55370 | 1.56178 | 0.103 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.1374 | ccs | delay fall | 0.95516 | 0.96306 | 0.164 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.1374 | ccs | slew rise | 0.75300 | 0.75239 | 0.016 |
| CIN to SUM | negative_unate when A&!B | 1.323 | 0.1374 | ccs | slew fall | 0.33491 | 0.33269 | 0.134 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.00105 | nldm | delay rise | 0.56557 | 0.56532 | 0.009 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.00105 | nldm | delay fall | 0.42791 | 0.42828 | 0.017 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.00105 | nldm | slew rise | 0.04052 | 0.04055 | 0.015 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.00105 | nldm | slew fall | 0.04942 | 0.04947 | 0.022 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.00105 | ccs | delay rise | 0.56557 | 0.56532 | 0.009 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.00105 | ccs | delay fall | 0.42791 | 0.42828 | 0.017 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.00105 | ccs | slew rise | 0.04052 | 0.04055 | 0.015 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.00105 | ccs | slew fall | 0.04942 | 0.04947 | 0.022 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0006871 | nldm | delay rise | 0.58807 | 0.58773 | 0.012 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0006871 | nldm | delay fall | 0.44509 | 0.44551 | 0.019 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0006871 | nldm | slew rise | 0.03865 | 0.03866 | 0.008 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0006871 | nldm | slew fall | 0.04801 | 0.04805 | 0.016 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0006871 | ccs | delay rise | 0.58807 | 0.58773 | 0.012 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0006871 | ccs | delay fall | 0.44509 | 0.44551 | 0.019 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0006871 | ccs | slew rise | 0.03865 | 0.03866 | 0.008 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0006871 | ccs | slew fall | 0.04801 | 0.04805 | 0.016 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.02521 | nldm | delay rise | 0.67577 | 0.67645 | 0.020 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.02521 | nldm | delay fall | 0.51491 | 0.51780 | 0.112 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.02521 | nldm | slew rise | 0.16076 | 0.15999 | 0.096 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.02521 | nldm | slew fall | 0.10783 | 0.10852 | 0.127 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.02521 | ccs | delay rise | 0.67577 | 0.67645 | 0.020 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.02521 | ccs | delay fall | 0.51491 | 0.51780 | 0.112 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.02521 | ccs | slew rise | 0.16076 | 0.15999 | 0.096 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.02521 | ccs | slew fall | 0.10783 | 0.10852 | 0.127 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0165 | nldm | delay rise | 0.66639 | 0.66692 | 0.016 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0165 | nldm | delay fall | 0.51122 | 0.51371 | 0.097 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0165 | nldm | slew rise | 0.11670 | 0.11612 | 0.099 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0165 | nldm | slew fall | 0.08930 | 0.08989 | 0.132 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0165 | ccs | delay rise | 0.66639 | 0.66692 | 0.016 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0165 | ccs | delay fall | 0.51122 | 0.51371 | 0.097 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0165 | ccs | slew rise | 0.11670 | 0.11612 | 0.099 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.0165 | ccs | slew fall | 0.08930 | 0.08989 | 0.132 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.2099 | nldm | delay rise | 1.37025 | 1.37017 | 0.001 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.2099 | nldm | delay fall | 0.85191 | 0.85442 | 0.059 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.2099 | nldm | slew rise | 1.13881 | 1.13851 | 0.005 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.2099 | nldm | slew fall | 0.48498 | 0.48236 | 0.108 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.2099 | ccs | delay rise | 1.37025 | 1.37017 | 0.001 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.2099 | ccs | delay fall | 0.85191 | 0.85442 | 0.059 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.2099 | ccs | slew rise | 1.13881 | 1.13851 | 0.005 |
| CIN to SUM | negative_unate when A&!B | 0.1573 | 0.2099 | ccs | slew fall | 0.48498 | 0.48236 | 0.108 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.1374 | nldm | delay rise | 1.12489 | 1.12474 | 0.003 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.1374 | nldm | delay fall | 0.75051 | 0.75308 | 0.068 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.1374 | nldm | slew rise | 0.75242 | 0.75210 | 0.009 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.1374 | nldm | slew fall | 0.33511 | 0.33315 | 0.118 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.1374 | ccs | delay rise | 1.12489 | 1.12474 | 0.003 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.1374 | ccs | delay fall | 0.75051 | 0.75308 | 0.068 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.1374 | ccs | slew rise | 0.75242 | 0.75210 | 0.009 |
| CIN to SUM | negative_unate when A&!B | 0.2197 | 0.1374 | ccs | slew fall | 0.33511 | 0.33315 | 0.118 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.00105 | nldm | delay rise | 0.83954 | 0.84835 | 0.208 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.00105 | nldm | delay fall | 0.58454 | 0.59258 | 0.271 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.00105 | nldm | slew rise | 0.04147 | 0.04119 | 0.135 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.00105 | nldm | slew fall | 0.04906 | 0.04849 | 0.233 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.00105 | ccs | delay rise | 0.83954 | 0.84835 | 0.208 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.00105 | ccs | delay fall | 0.58454 | 0.59258 | 0.271 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.00105 | ccs | slew rise | 0.04147 | 0.04119 | 0.136 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.00105 | ccs | slew fall | 0.04906 | 0.04849 | 0.233 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0006871 | nldm | delay rise | 0.95807 | 0.97016 | 0.249 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0006871 | nldm | delay fall | 0.62879 | 0.63817 | 0.294 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0006871 | nldm | slew rise | 0.04088 | 0.04060 | 0.139 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0006871 | nldm | slew fall | 0.04744 | 0.04711 | 0.141 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0006871 | ccs | delay rise | 0.95807 | 0.97016 | 0.249 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0006871 | ccs | delay fall | 0.62879 | 0.63817 | 0.294 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0006871 | ccs | slew rise | 0.04088 | 0.04060 | 0.139 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0006871 | ccs | slew fall | 0.04744 | 0.04711 | 0.141 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.02521 | nldm | delay rise | 0.95008 | 0.95960 | 0.199 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.02521 | nldm | delay fall | 0.67134 | 0.68116 | 0.288 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.02521 | nldm | slew rise | 0.16114 | 0.16011 | 0.129 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.02521 | nldm | slew fall | 0.10788 | 0.10807 | 0.035 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.02521 | ccs | delay rise | 0.95008 | 0.95960 | 0.199 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.02521 | ccs | delay fall | 0.67134 | 0.68116 | 0.288 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.02521 | ccs | slew rise | 0.16114 | 0.16011 | 0.129 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.02521 | ccs | slew fall | 0.10788 | 0.10807 | 0.035 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0165 | nldm | delay rise | 1.03722 | 1.05031 | 0.249 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0165 | nldm | delay fall | 0.69442 | 0.70547 | 0.313 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0165 | nldm | slew rise | 0.11777 | 0.11710 | 0.114 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0165 | nldm | slew fall | 0.08913 | 0.08941 | 0.062 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0165 | ccs | delay rise | 1.03722 | 1.05031 | 0.249 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0165 | ccs | delay fall | 0.69442 | 0.70547 | 0.313 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0165 | ccs | slew rise | 0.11777 | 0.11710 | 0.114 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.0165 | ccs | slew fall | 0.08913 | 0.08941 | 0.062 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.2099 | nldm | delay rise | 1.64487 | 1.65346 | 0.104 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.2099 | nldm | delay fall | 1.00824 | 1.01788 | 0.189 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.2099 | nldm | slew rise | 1.13893 | 1.13852 | 0.007 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.2099 | nldm | slew fall | 0.48495 | 0.48260 | 0.098 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.2099 | ccs | delay rise | 1.64486 | 1.65346 | 0.104 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.2099 | ccs | delay fall | 1.00824 | 1.01788 | 0.189 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.2099 | ccs | slew rise | 1.13893 | 1.13852 | 0.007 |
| CIN to SUM | negative_unate when A&!B | 0.836 | 0.2099 | ccs | slew fall | 0.48495 | 0.48260 | 0.098 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.1374 | nldm | delay rise | 1.49626 | 1.50828 | 0.159 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.1374 | nldm | delay fall | 0.93336 | 0.94420 | 0.230 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.1374 | nldm | slew rise | 0.75287 | 0.75226 | 0.016 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.1374 | nldm | slew fall | 0.33498 | 0.33290 | 0.125 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.1374 | ccs | delay rise | 1.49626 | 1.50828 | 0.159 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.1374 | ccs | delay fall | 0.93336 | 0.94420 | 0.230 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.1374 | ccs | slew rise | 0.75287 | 0.75226 | 0.016 |
| CIN to SUM | negative_unate when A&!B | 1.168 | 0.1374 | ccs | slew fall | 0.33498 | 0.33290 | 0.125 |
