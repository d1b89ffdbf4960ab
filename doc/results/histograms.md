# Error histograms per arc class

This page is written by `vorcc report histograms` from signoff 1.6c, `signoff run signoff/vorcc.toml` whole, on commit 166e517 (2026-12-20), with ebufn_4 merged into the library from its committed cell file for this page only. ebufn_4's tables hold Z's own capacitance in their load index, while signoff's arcs check loads each run with the whole index, so its items of ebufn_4 are 5 to 45% off for that reason alone (the tool row of the pending list). It reads build/signoff/vorcc/models/reference.tt.csv, build/signoff/vorcc/report.json, build/lib/tt/vorcc_tt_025C_1v80.lib, build/signoff/vorcc/spec/unseen_a221oi_1/tt/unseen_errors.csv, build/signoff/vorcc/spec/unseen_clkbuf_8/tt/unseen_errors.csv, build/signoff/vorcc/spec/unseen_ebufn_4/tt/unseen_errors.csv, build/signoff/vorcc/spec/unseen_fa_2/tt/unseen_errors.csv and build/signoff/vorcc/spec/unseen_mux2i_2/tt/unseen_errors.csv.

Every error is signed, (model − reference) / reference in percent, so a negative error means that the model gives less than its reference. Against a direct run the divisor is the larger of the reference and 40 ps, the delay below which the 2 ps floor of the 5% bound governs, so 5% is the bound in every direct-run table and a negative delay has a defined error. A bin holds the errors from its lower edge up to its upper edge, which belongs to the next bin, and the outer bins are open. Each column of a table has its own entry count, median, median magnitude and worst error, which is the error of largest magnitude. The histograms are kept per arc class, in this order: combinational, three_state_enable, three_state_disable. A class without entries is listed all the same. gnuplot draws the same histograms as PNG files in build/histograms, which are not committed.

## Against the kit tables

Each error here is (vorcc − kit) / kit, over every delay and slew entry that signoff's reference check compares with the kit. The default groups are those that the kit median of each cell is taken over. The `when` groups, whose rows signoff writes as ARC@WHEN, are counted in a column of their own. The bins are 5% wide from -30% to 30%.

### combinational

| error (%) | default groups | when groups |
|---|---|---|
| below -30 | 24 | 218 |
| [-30, -25) | 15 | 176 |
| [-25, -20) | 20 | 332 |
| [-20, -15) | 73 | 598 |
| [-15, -10) | 482 | 1214 |
| [-10, -5) | 370 | 1169 |
| [-5, 0) | 886 | 2114 |
| [0, 5) | 1737 | 3529 |
| [5, 10) | 1084 | 1778 |
| [10, 15) | 565 | 668 |
| [15, 20) | 125 | 164 |
| [20, 25) | 3 | 25 |
| [25, 30) | 0 | 15 |
| 30 and above | 0 | 8 |
| entries | 5384 | 12008 |
| median (%) | 2.35 | 0.27 |
| median magnitude (%) | 5.14 | 5.43 |
| worst (%) | -49.88 | -56.37 |

The worst of the default groups is -49.88% on sky130_fd_sc_hd__ebufn_4 A-Z rise_transition. The worst of the when groups is -56.37% on sky130_fd_sc_hd__mux2i_2 A0-Y@A1&!S cell_fall.

### three_state_enable

| error (%) | default groups | when groups |
|---|---|---|
| below -30 | 26 | 0 |
| [-30, -25) | 15 | 0 |
| [-25, -20) | 40 | 0 |
| [-20, -15) | 37 | 0 |
| [-15, -10) | 38 | 0 |
| [-10, -5) | 6 | 0 |
| [-5, 0) | 0 | 0 |
| [0, 5) | 22 | 0 |
| [5, 10) | 11 | 0 |
| [10, 15) | 12 | 0 |
| [15, 20) | 9 | 0 |
| [20, 25) | 0 | 0 |
| [25, 30) | 0 | 0 |
| 30 and above | 0 | 0 |
| entries | 216 | 0 |
| median (%) | -16.35 | none |
| median magnitude (%) | 16.51 | none |
| worst (%) | -42.37 | none |

The worst of the default groups is -42.37% on sky130_fd_sc_hd__ebufn_4 TE_B-Z rise_transition.

### three_state_disable

No entries.

## Against signoff's direct runs

signoff's arcs check simulates each delay and slew table again at one grid point and one point between grid points, in every side state that the group allows. A delay is compared with the slowest state, (table − slowest) / slowest. A slew that lies within the range of the states has no error, and one outside it is compared with the nearer end. Each item takes the class of its pin pair in the library. signoff does not simulate three_state_disable groups, so the items of a pin pair that has three_state_enable and three_state_disable groups are counted as three_state_enable. The bins are 1% wide from -6% to 6%.

### combinational

| error (%) | default groups | when groups |
|---|---|---|
| below -6 | 5 | 0 |
| [-6, -5) | 2 | 0 |
| [-5, -4) | 0 | 0 |
| [-4, -3) | 1 | 0 |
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
| entries | 160 | 328 |
| median (%) | -0.01 | -0.14 |
| median magnitude (%) | 0.09 | 0.19 |
| worst (%) | -36.40 | 3.30 |

The worst of the default groups is -36.40% on sky130_fd_sc_hd__ebufn_4/tt/slew/A-Z/rise. The worst of the when groups is 3.30% on sky130_fd_sc_hd__fa_2/tt/delay/CIN-SUM@!A&B/rise.

### three_state_enable

| error (%) | default groups | when groups |
|---|---|---|
| below -6 | 7 | 0 |
| [-6, -5) | 0 | 0 |
| [-5, -4) | 0 | 0 |
| [-4, -3) | 1 | 0 |
| [-3, -2) | 0 | 0 |
| [-2, -1) | 0 | 0 |
| [-1, 0) | 0 | 0 |
| [0, 1) | 0 | 0 |
| [1, 2) | 0 | 0 |
| [2, 3) | 0 | 0 |
| [3, 4) | 0 | 0 |
| [4, 5) | 0 | 0 |
| [5, 6) | 0 | 0 |
| 6 and above | 0 | 0 |
| entries | 8 | 0 |
| median (%) | -17.51 | none |
| median magnitude (%) | 17.51 | none |
| worst (%) | -44.77 | none |

The worst of the default groups is -44.77% on sky130_fd_sc_hd__ebufn_4/tt/slew/TE_B-Z~neg/fall/between.

### three_state_disable

No entries. signoff does not simulate three_state_disable groups, and the items of their pin pairs are counted as three_state_enable.

## Against the unseen-point benches

Each unseen-point bench simulates points between grid points, at slews and loads that no fit or refinement ran, and compares the NLDM lookup and the CCS integration with those direct runs, (model − ngspice) / ngspice. As in signoff's check, a delay is compared with the slowest state, and a slew with the nearer end of the range of the tied states. The bench's ccs grid rows compare each output_current vector with the NLDM entry of its own grid point, not with a direct run, so they are left out (0 rows in the files read). The bins are 1% wide from -6% to 6%.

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
