# Error histograms per arc class

This page is written by `vorcc report histograms` from signoff 1.6c, `signoff run signoff/vorcc.toml` whole, on commit 3848504 (2026-12-20) with the cell files published from whole run 84e3f17 and sdfrtp_1's unseen points added, both committed with this page. It reads build/signoff/vorcc/models/reference.tt.csv, build/signoff/vorcc/report.json, build/lib/tt/vorcc_tt_025C_1v80.lib, build/signoff/vorcc/spec/unseen_a221oi_1/tt/unseen_errors.csv, build/signoff/vorcc/spec/unseen_clkbuf_8/tt/unseen_errors.csv, build/signoff/vorcc/spec/unseen_ebufn_4/tt/unseen_errors.csv, build/signoff/vorcc/spec/unseen_fa_2/tt/unseen_errors.csv, build/signoff/vorcc/spec/unseen_mux2i_2/tt/unseen_errors.csv and build/signoff/vorcc/spec/unseen_sdfrtp_1/tt/unseen_errors.csv.

Every error is signed, (model − reference) / reference in percent, so a negative error means that the model gives less than its reference. Against a direct run the divisor is the larger of the reference and 40 ps, the delay below which the 2 ps floor of the 5% bound governs, so 5% is the bound in every direct-run table and a negative delay has a defined error. A bin holds the errors from its lower edge up to its upper edge, which belongs to the next bin, and the outer bins are open. Each column of a table has its own entry count, median, median magnitude and worst error, which is the error of largest magnitude. The histograms are kept per arc class, in this order: combinational, three_state_enable, three_state_disable, rising_edge, clear, setup_rising, hold_rising, recovery_rising, removal_rising, min_pulse_width. A class without entries is listed all the same. gnuplot draws the same histograms as PNG files in build/histograms, which are not committed.

## Against the kit tables

Each error here is (vorcc − kit) / |kit|, over every delay, slew and constraint entry that signoff's reference check compares with the kit. The divisor is the kit's magnitude because a hold or recovery constraint can be negative, and a positive error then still means that vorcc gives the larger value. The default groups are those that the kit median of each cell is taken over. The `when` groups, whose rows signoff writes as ARC@WHEN, are counted in a column of their own. The bins are 5% wide from -30% to 30%.

### combinational

| error (%) | default groups | when groups |
|---|---|---|
| below -30 | 0 | 218 |
| [-30, -25) | 0 | 176 |
| [-25, -20) | 0 | 332 |
| [-20, -15) | 57 | 598 |
| [-15, -10) | 431 | 1214 |
| [-10, -5) | 355 | 1169 |
| [-5, 0) | 880 | 2114 |
| [0, 5) | 1709 | 3529 |
| [5, 10) | 1074 | 1778 |
| [10, 15) | 558 | 668 |
| [15, 20) | 125 | 164 |
| [20, 25) | 3 | 25 |
| [25, 30) | 0 | 15 |
| 30 and above | 0 | 8 |
| entries | 5192 | 12008 |
| median (%) | 2.61 | 0.27 |
| median magnitude (%) | 5.02 | 5.43 |
| worst (%) | 20.62 | -56.37 |

The worst of the default groups is 20.62% on sky130_fd_sc_hd__mux2i_2 S-Y cell_fall. The worst of the when groups is -56.37% on sky130_fd_sc_hd__mux2i_2 A0-Y@A1&!S cell_fall.

### three_state_enable

No entries. No cell of vorcc_tt_025C_1v80.lib has a three_state_enable group.

### three_state_disable

No entries. No cell of vorcc_tt_025C_1v80.lib has a three_state_disable group.

### rising_edge

| error (%) | default groups | when groups |
|---|---|---|
| below -30 | 0 | 0 |
| [-30, -25) | 0 | 0 |
| [-25, -20) | 0 | 0 |
| [-20, -15) | 0 | 0 |
| [-15, -10) | 0 | 0 |
| [-10, -5) | 14 | 0 |
| [-5, 0) | 14 | 0 |
| [0, 5) | 24 | 0 |
| [5, 10) | 57 | 0 |
| [10, 15) | 14 | 0 |
| [15, 20) | 13 | 0 |
| [20, 25) | 26 | 0 |
| [25, 30) | 19 | 0 |
| 30 and above | 15 | 0 |
| entries | 196 | 0 |
| median (%) | 8.59 | none |
| median magnitude (%) | 8.59 | none |
| worst (%) | 30.71 | none |

The worst of the default groups is 30.71% on sky130_fd_sc_hd__sdfrtp_1 CLK-Q rise_transition.

### clear

| error (%) | default groups | when groups |
|---|---|---|
| below -30 | 0 | 0 |
| [-30, -25) | 0 | 0 |
| [-25, -20) | 0 | 0 |
| [-20, -15) | 0 | 0 |
| [-15, -10) | 0 | 0 |
| [-10, -5) | 20 | 0 |
| [-5, 0) | 24 | 0 |
| [0, 5) | 46 | 0 |
| [5, 10) | 10 | 0 |
| [10, 15) | 9 | 0 |
| [15, 20) | 14 | 0 |
| [20, 25) | 3 | 0 |
| [25, 30) | 0 | 0 |
| 30 and above | 0 | 0 |
| entries | 126 | 0 |
| median (%) | 1.47 | none |
| median magnitude (%) | 3.58 | none |
| worst (%) | 21.54 | none |

The worst of the default groups is 21.54% on sky130_fd_sc_hd__sdfrtp_1 RESET_B-Q fall_transition.

### setup_rising

| error (%) | default groups | when groups |
|---|---|---|
| below -30 | 0 | 0 |
| [-30, -25) | 0 | 0 |
| [-25, -20) | 0 | 0 |
| [-20, -15) | 0 | 0 |
| [-15, -10) | 0 | 1 |
| [-10, -5) | 0 | 5 |
| [-5, 0) | 0 | 24 |
| [0, 5) | 0 | 40 |
| [5, 10) | 0 | 47 |
| [10, 15) | 0 | 20 |
| [15, 20) | 0 | 12 |
| [20, 25) | 0 | 10 |
| [25, 30) | 0 | 9 |
| 30 and above | 0 | 7 |
| entries | 0 | 175 |
| median (%) | none | 6.48 |
| median magnitude (%) | none | 6.88 |
| worst (%) | none | 45.79 |

The worst of the when groups is 45.79% on sky130_fd_sc_hd__sdfrtp_1 CLK-SCE@(!D&SCD)|(D&!SCD) rise_constraint.

### hold_rising

| error (%) | default groups | when groups |
|---|---|---|
| below -30 | 0 | 8 |
| [-30, -25) | 0 | 16 |
| [-25, -20) | 0 | 7 |
| [-20, -15) | 0 | 6 |
| [-15, -10) | 0 | 13 |
| [-10, -5) | 0 | 25 |
| [-5, 0) | 0 | 31 |
| [0, 5) | 0 | 33 |
| [5, 10) | 0 | 30 |
| [10, 15) | 0 | 20 |
| [15, 20) | 0 | 9 |
| [20, 25) | 0 | 18 |
| [25, 30) | 0 | 22 |
| 30 and above | 0 | 1 |
| entries | 0 | 239 |
| median (%) | none | 2.45 |
| median magnitude (%) | none | 10.05 |
| worst (%) | none | -42.98 |

The worst of the when groups is -42.98% on sky130_fd_sc_hd__sdfrtp_1 CLK-D@!SCE rise_constraint.

### recovery_rising

No entries. No cell of vorcc_tt_025C_1v80.lib has a recovery_rising group.

### removal_rising

| error (%) | default groups | when groups |
|---|---|---|
| below -30 | 0 | 0 |
| [-30, -25) | 0 | 0 |
| [-25, -20) | 0 | 0 |
| [-20, -15) | 0 | 0 |
| [-15, -10) | 1 | 0 |
| [-10, -5) | 8 | 0 |
| [-5, 0) | 10 | 0 |
| [0, 5) | 9 | 0 |
| [5, 10) | 0 | 0 |
| [10, 15) | 0 | 0 |
| [15, 20) | 0 | 0 |
| [20, 25) | 0 | 0 |
| [25, 30) | 0 | 0 |
| 30 and above | 0 | 0 |
| entries | 28 | 0 |
| median (%) | -2.30 | none |
| median magnitude (%) | 2.83 | none |
| worst (%) | -11.09 | none |

The worst of the default groups is -11.09% on sky130_fd_sc_hd__sdfrtp_1 CLK-RESET_B rise_constraint.

### min_pulse_width

| error (%) | default groups | when groups |
|---|---|---|
| below -30 | 11 | 0 |
| [-30, -25) | 2 | 0 |
| [-25, -20) | 0 | 0 |
| [-20, -15) | 0 | 0 |
| [-15, -10) | 1 | 0 |
| [-10, -5) | 0 | 0 |
| [-5, 0) | 0 | 0 |
| [0, 5) | 0 | 0 |
| [5, 10) | 1 | 0 |
| [10, 15) | 0 | 0 |
| [15, 20) | 0 | 0 |
| [20, 25) | 1 | 0 |
| [25, 30) | 0 | 0 |
| 30 and above | 1 | 0 |
| entries | 17 | 0 |
| median (%) | -36.47 | none |
| median magnitude (%) | 41.39 | none |
| worst (%) | -86.58 | none |

The worst of the default groups is -86.58% on sky130_fd_sc_hd__sdfrtp_1 CLK-CLK rise_constraint.

## Against signoff's direct runs

signoff's arcs check simulates each delay and slew table again at one grid point and one point between grid points, in every side state that the group allows. A delay is compared with the slowest state, (table − slowest) / slowest. A slew that lies within the range of the states has no error, and one outside it is compared with the nearer end. Each item takes the class of its pin pair in the library, so a flip-flop's clock to Q is rising_edge and its reset to Q is clear. signoff does not simulate three_state_disable groups, so the items of a pin pair that has three_state_enable and three_state_disable groups are counted as three_state_enable. A timing check item only says whether the cell works at the table's value and is disturbed 30% short of it, with no ngspice figure, so the timing check classes have no entries here. Their errors against a direct search are those of the unseen-point benches. The bins are 1% wide from -6% to 6%.

### combinational

| error (%) | default groups | when groups |
|---|---|---|
| below -6 | 0 | 0 |
| [-6, -5) | 0 | 0 |
| [-5, -4) | 0 | 0 |
| [-4, -3) | 0 | 0 |
| [-3, -2) | 0 | 3 |
| [-2, -1) | 5 | 21 |
| [-1, 0) | 73 | 225 |
| [0, 1) | 68 | 67 |
| [1, 2) | 3 | 9 |
| [2, 3) | 1 | 1 |
| [3, 4) | 2 | 2 |
| [4, 5) | 0 | 0 |
| [5, 6) | 0 | 0 |
| 6 and above | 0 | 0 |
| entries | 152 | 328 |
| median (%) | -0.01 | -0.14 |
| median magnitude (%) | 0.07 | 0.19 |
| worst (%) | 3.49 | 3.30 |

The worst of the default groups is 3.49% on sky130_fd_sc_hd__fa_2/tt/delay/B-SUM~neg/rise/between. The worst of the when groups is 3.30% on sky130_fd_sc_hd__fa_2/tt/delay/CIN-SUM@!A&B/rise.

### three_state_enable

No entries. No cell of vorcc_tt_025C_1v80.lib has a three_state_enable group.

### three_state_disable

No entries. signoff does not simulate three_state_disable groups, and the items of their pin pairs are counted as three_state_enable.

### rising_edge

| error (%) | default groups | when groups |
|---|---|---|
| below -6 | 0 | 0 |
| [-6, -5) | 0 | 0 |
| [-5, -4) | 0 | 0 |
| [-4, -3) | 0 | 0 |
| [-3, -2) | 0 | 0 |
| [-2, -1) | 1 | 0 |
| [-1, 0) | 5 | 0 |
| [0, 1) | 2 | 0 |
| [1, 2) | 0 | 0 |
| [2, 3) | 0 | 0 |
| [3, 4) | 0 | 0 |
| [4, 5) | 0 | 0 |
| [5, 6) | 0 | 0 |
| 6 and above | 0 | 0 |
| entries | 8 | 0 |
| median (%) | -0.14 | none |
| median magnitude (%) | 0.15 | none |
| worst (%) | -1.60 | none |

The worst of the default groups is -1.60% on sky130_fd_sc_hd__sdfrtp_1/tt/delay/CLK-Q/fall/between.

### clear

| error (%) | default groups | when groups |
|---|---|---|
| below -6 | 0 | 0 |
| [-6, -5) | 0 | 0 |
| [-5, -4) | 1 | 0 |
| [-4, -3) | 0 | 0 |
| [-3, -2) | 0 | 0 |
| [-2, -1) | 0 | 0 |
| [-1, 0) | 1 | 0 |
| [0, 1) | 2 | 0 |
| [1, 2) | 0 | 0 |
| [2, 3) | 0 | 0 |
| [3, 4) | 0 | 0 |
| [4, 5) | 0 | 0 |
| [5, 6) | 0 | 0 |
| 6 and above | 0 | 0 |
| entries | 4 | 0 |
| median (%) | -0.34 | none |
| median magnitude (%) | 0.54 | none |
| worst (%) | -4.20 | none |

The worst of the default groups is -4.20% on sky130_fd_sc_hd__sdfrtp_1/tt/slew/RESET_B-Q/fall.

### setup_rising

No entries. signoff judged 5 setup_rising items (5 passed). A timing check item gives no ngspice figure, so the errors of these tables against a direct search are under the unseen-point benches.

### hold_rising

No entries. signoff judged 5 hold_rising items (5 passed). A timing check item gives no ngspice figure, so the errors of these tables against a direct search are under the unseen-point benches.

### recovery_rising

No entries. No cell of vorcc_tt_025C_1v80.lib has a recovery_rising group.

### removal_rising

No entries. signoff judged 1 removal_rising item (1 passed). A timing check item gives no ngspice figure, so the errors of these tables against a direct search are under the unseen-point benches.

### min_pulse_width

No entries. signoff judged 3 min_pulse_width items (3 passed). A timing check item gives no ngspice figure, so the errors of these tables against a direct search are under the unseen-point benches.

## Against the unseen-point benches

Each unseen-point bench simulates points between grid points, at slews and loads that no fit or refinement ran, and compares the NLDM lookup and the CCS integration with those direct runs, (model − ngspice) / ngspice. As in signoff's check, a delay is compared with the slowest state, and a slew with the nearer end of the range of the tied states. A timing check table is compared at a pair of slews with a bisection search of the same check, (table − search) / search, and its entries form one column of their own. The bench's ccs grid rows compare each output_current vector with the NLDM entry of its own grid point, not with a direct run, so they are left out (17998 rows in the files read). The bins are 1% wide from -6% to 6%.

### combinational

| error (%) | NLDM default groups | NLDM when groups | CCS default groups | CCS when groups |
|---|---|---|---|---|
| below -6 | 0 | 0 | 0 | 0 |
| [-6, -5) | 0 | 0 | 0 | 0 |
| [-5, -4) | 0 | 0 | 0 | 0 |
| [-4, -3) | 0 | 0 | 0 | 0 |
| [-3, -2) | 5 | 14 | 5 | 14 |
| [-2, -1) | 109 | 234 | 109 | 234 |
| [-1, 0) | 1093 | 2232 | 1093 | 2231 |
| [0, 1) | 597 | 1022 | 597 | 1023 |
| [1, 2) | 20 | 26 | 20 | 26 |
| [2, 3) | 0 | 0 | 0 | 0 |
| [3, 4) | 0 | 0 | 0 | 0 |
| [4, 5) | 0 | 0 | 0 | 0 |
| [5, 6) | 0 | 0 | 0 | 0 |
| 6 and above | 0 | 0 | 0 | 0 |
| entries | 1824 | 3528 | 1824 | 3528 |
| median (%) | -0.08 | -0.08 | -0.08 | -0.08 |
| median magnitude (%) | 0.20 | 0.29 | 0.20 | 0.29 |
| worst (%) | -2.18 | -2.19 | -2.18 | -2.19 |

The worst of the NLDM default groups is -2.18% on sky130_fd_sc_hd__a221oi_1 B1 to Y, negative_unate, nldm delay fall at 1.32339 ns and 0.0417683 pF. The worst of the NLDM when groups is -2.19% on sky130_fd_sc_hd__a221oi_1 B1 to Y, negative_unate when !A1&A2&B2&!C1, nldm delay fall at 1.32339 ns and 0.0417683 pF. The worst of the CCS default groups is -2.18% on sky130_fd_sc_hd__a221oi_1 B1 to Y, negative_unate, ccs delay fall at 1.32339 ns and 0.0417683 pF. The worst of the CCS when groups is -2.19% on sky130_fd_sc_hd__a221oi_1 B1 to Y, negative_unate when !A1&A2&B2&!C1, ccs delay fall at 1.32339 ns and 0.0417683 pF.

### three_state_enable

| error (%) | NLDM default groups | NLDM when groups | CCS default groups | CCS when groups |
|---|---|---|---|---|
| below -6 | 0 | 0 | 0 | 0 |
| [-6, -5) | 0 | 0 | 0 | 0 |
| [-5, -4) | 0 | 0 | 0 | 0 |
| [-4, -3) | 0 | 0 | 0 | 0 |
| [-3, -2) | 1 | 0 | 1 | 0 |
| [-2, -1) | 6 | 0 | 6 | 0 |
| [-1, 0) | 89 | 0 | 89 | 0 |
| [0, 1) | 38 | 0 | 38 | 0 |
| [1, 2) | 2 | 0 | 2 | 0 |
| [2, 3) | 0 | 0 | 0 | 0 |
| [3, 4) | 0 | 0 | 0 | 0 |
| [4, 5) | 0 | 0 | 0 | 0 |
| [5, 6) | 0 | 0 | 0 | 0 |
| 6 and above | 0 | 0 | 0 | 0 |
| entries | 136 | 0 | 136 | 0 |
| median (%) | -0.08 | none | -0.08 | none |
| median magnitude (%) | 0.24 | none | 0.24 | none |
| worst (%) | -2.16 | none | -2.16 | none |

The worst of the NLDM default groups is -2.16% on sky130_fd_sc_hd__ebufn_4 TE_B to Z, negative_unate, nldm delay rise at 1.29605 ns and 0.0509097 pF. The worst of the CCS default groups is -2.16% on sky130_fd_sc_hd__ebufn_4 TE_B to Z, negative_unate, ccs delay rise at 1.29605 ns and 0.0509097 pF.

### three_state_disable

| error (%) | NLDM default groups | NLDM when groups | CCS default groups | CCS when groups |
|---|---|---|---|---|
| below -6 | 0 | 0 | 0 | 0 |
| [-6, -5) | 0 | 0 | 0 | 0 |
| [-5, -4) | 0 | 0 | 0 | 0 |
| [-4, -3) | 0 | 0 | 0 | 0 |
| [-3, -2) | 0 | 0 | 0 | 0 |
| [-2, -1) | 3 | 0 | 0 | 0 |
| [-1, 0) | 54 | 0 | 0 | 0 |
| [0, 1) | 10 | 0 | 0 | 0 |
| [1, 2) | 1 | 0 | 0 | 0 |
| [2, 3) | 0 | 0 | 0 | 0 |
| [3, 4) | 0 | 0 | 0 | 0 |
| [4, 5) | 0 | 0 | 0 | 0 |
| [5, 6) | 0 | 0 | 0 | 0 |
| 6 and above | 0 | 0 | 0 | 0 |
| entries | 68 | 0 | 0 | 0 |
| median (%) | -0.08 | none | none | none |
| median magnitude (%) | 0.12 | none | none | none |
| worst (%) | -1.37 | none | none | none |

The worst of the NLDM default groups is -1.37% on sky130_fd_sc_hd__ebufn_4 TE_B to Z, positive_unate, nldm delay fall at 0.326736 ns and 0.0429339 pF.

### rising_edge

| error (%) | NLDM default groups | NLDM when groups | CCS default groups | CCS when groups |
|---|---|---|---|---|
| below -6 | 0 | 0 | 0 | 0 |
| [-6, -5) | 0 | 0 | 0 | 0 |
| [-5, -4) | 0 | 0 | 0 | 0 |
| [-4, -3) | 0 | 0 | 0 | 0 |
| [-3, -2) | 0 | 0 | 0 | 0 |
| [-2, -1) | 7 | 0 | 7 | 0 |
| [-1, 0) | 42 | 0 | 42 | 0 |
| [0, 1) | 23 | 0 | 23 | 0 |
| [1, 2) | 0 | 0 | 0 | 0 |
| [2, 3) | 0 | 0 | 0 | 0 |
| [3, 4) | 0 | 0 | 0 | 0 |
| [4, 5) | 0 | 0 | 0 | 0 |
| [5, 6) | 0 | 0 | 0 | 0 |
| 6 and above | 0 | 0 | 0 | 0 |
| entries | 72 | 0 | 72 | 0 |
| median (%) | -0.10 | none | -0.10 | none |
| median magnitude (%) | 0.22 | none | 0.22 | none |
| worst (%) | -1.43 | none | -1.43 | none |

The worst of the NLDM default groups is -1.43% on sky130_fd_sc_hd__sdfrtp_1 CLK to Q, non_unate, nldm delay fall at 1.16758 ns and 0.0128539 pF. The worst of the CCS default groups is -1.43% on sky130_fd_sc_hd__sdfrtp_1 CLK to Q, non_unate, ccs delay fall at 1.16758 ns and 0.0128539 pF.

### clear

| error (%) | NLDM default groups | NLDM when groups | CCS default groups | CCS when groups |
|---|---|---|---|---|
| below -6 | 0 | 0 | 0 | 0 |
| [-6, -5) | 0 | 0 | 0 | 0 |
| [-5, -4) | 0 | 0 | 0 | 0 |
| [-4, -3) | 0 | 0 | 0 | 0 |
| [-3, -2) | 0 | 0 | 0 | 0 |
| [-2, -1) | 0 | 0 | 0 | 0 |
| [-1, 0) | 7 | 0 | 7 | 0 |
| [0, 1) | 9 | 0 | 9 | 0 |
| [1, 2) | 0 | 0 | 0 | 0 |
| [2, 3) | 0 | 0 | 0 | 0 |
| [3, 4) | 0 | 0 | 0 | 0 |
| [4, 5) | 0 | 0 | 0 | 0 |
| [5, 6) | 0 | 0 | 0 | 0 |
| 6 and above | 0 | 0 | 0 | 0 |
| entries | 16 | 0 | 16 | 0 |
| median (%) | 0.00 | none | 0.00 | none |
| median magnitude (%) | 0.06 | none | 0.06 | none |
| worst (%) | 0.94 | none | 0.94 | none |

The worst of the NLDM default groups is 0.94% on sky130_fd_sc_hd__sdfrtp_1 RESET_B to Q, positive_unate, nldm slew fall at 1.32339 ns and 0.0919644 pF. The worst of the CCS default groups is 0.94% on sky130_fd_sc_hd__sdfrtp_1 RESET_B to Q, positive_unate, ccs slew fall at 1.32339 ns and 0.0919644 pF.

### setup_rising

| error (%) | check tables |
|---|---|
| below -6 | 0 |
| [-6, -5) | 0 |
| [-5, -4) | 0 |
| [-4, -3) | 0 |
| [-3, -2) | 0 |
| [-2, -1) | 0 |
| [-1, 0) | 3 |
| [0, 1) | 2 |
| [1, 2) | 0 |
| [2, 3) | 0 |
| [3, 4) | 0 |
| [4, 5) | 0 |
| [5, 6) | 0 |
| 6 and above | 0 |
| entries | 5 |
| median (%) | -0.09 |
| median magnitude (%) | 0.47 |
| worst (%) | 0.75 |

The worst of the check tables is 0.75% on sky130_fd_sc_hd__sdfrtp_1 CLK-SCD, setup_rising rise_constraint at CLK 0.695195 ns and SCD 1.27211 ns.

### hold_rising

| error (%) | check tables |
|---|---|
| below -6 | 0 |
| [-6, -5) | 0 |
| [-5, -4) | 0 |
| [-4, -3) | 0 |
| [-3, -2) | 1 |
| [-2, -1) | 1 |
| [-1, 0) | 1 |
| [0, 1) | 2 |
| [1, 2) | 0 |
| [2, 3) | 0 |
| [3, 4) | 0 |
| [4, 5) | 0 |
| [5, 6) | 0 |
| 6 and above | 0 |
| entries | 5 |
| median (%) | -0.31 |
| median magnitude (%) | 0.54 |
| worst (%) | -2.32 |

The worst of the check tables is -2.32% on sky130_fd_sc_hd__sdfrtp_1 CLK-SCE, hold_rising fall_constraint at CLK 1.02117 ns and SCE 0.154625 ns.

### recovery_rising

No entries. No cell of vorcc_tt_025C_1v80.lib has a recovery_rising group.

### removal_rising

| error (%) | check tables |
|---|---|
| below -6 | 0 |
| [-6, -5) | 0 |
| [-5, -4) | 0 |
| [-4, -3) | 0 |
| [-3, -2) | 0 |
| [-2, -1) | 1 |
| [-1, 0) | 0 |
| [0, 1) | 0 |
| [1, 2) | 0 |
| [2, 3) | 0 |
| [3, 4) | 0 |
| [4, 5) | 0 |
| [5, 6) | 0 |
| 6 and above | 0 |
| entries | 1 |
| median (%) | -1.65 |
| median magnitude (%) | 1.65 |
| worst (%) | -1.65 |

The worst of the check tables is -1.65% on sky130_fd_sc_hd__sdfrtp_1 CLK-RESET_B, removal_rising rise_constraint at CLK 0.0179823 ns and RESET_B 1.07883 ns.

### min_pulse_width

| error (%) | check tables |
|---|---|
| below -6 | 0 |
| [-6, -5) | 0 |
| [-5, -4) | 0 |
| [-4, -3) | 0 |
| [-3, -2) | 0 |
| [-2, -1) | 1 |
| [-1, 0) | 1 |
| [0, 1) | 1 |
| [1, 2) | 0 |
| [2, 3) | 0 |
| [3, 4) | 0 |
| [4, 5) | 0 |
| [5, 6) | 0 |
| 6 and above | 0 |
| entries | 3 |
| median (%) | -0.16 |
| median magnitude (%) | 0.39 |
| worst (%) | -1.50 |

The worst of the check tables is -1.50% on sky130_fd_sc_hd__sdfrtp_1 CLK-CLK, min_pulse_width rise_constraint at CLK 1.27211 ns.
