# Side states against the kit

This page is written by `vorcc report when-states`. The characterisation run is commit 69fb5e7, 2026-12-20 09:29 UTC, `vorcc characterise --corner tt --header build/header/tt.json --jobs 8 --out build/cells/tt --results build/results/tt sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_2`. The kit library is sky130_fd_sc_hd__tt_025C_1v80.lib.

For every arc, vorcc writes a default timing group, in which each entry is the slowest sensitising side state, and it also keeps the tables of each side state alone. This page compares both with the kit's unconditional timing group of the same pin, output and timing sense. The vorcc table is looked up bilinearly at every point of the kit's grid, and the error there is |vorcc − kit| / kit. Each figure is the median of these errors over the kit's grid, in percent.

The second table of each cell names the closest state, whose four tables give the smallest median over all their entries together. It shows you which side state lies closest to the kit's tables. When two states give the same median, the one whose when sorts first is named.

A cell is judged on its default groups only. It is admitted to the library when signoff's kit median over them is 10% or less. The per-state figures are a measurement for the record and do not count toward that rule.

## sky130_fd_sc_hd__a221oi_1

| arc | sense | group | cell_rise (%) | rise_transition (%) | cell_fall (%) | fall_transition (%) |
|---|---|---|---|---|---|---|
| A1 to Y | negative_unate | default | 8.44 | 9.20 | 2.32 | 4.52 |
| A1 to Y | negative_unate | A2&!B1&!B2&!C1 | 11.48 | 13.33 | 2.32 | 4.52 |
| A1 to Y | negative_unate | A2&!B1&B2&!C1 | 5.01 | 3.65 | 1.43 | 1.68 |
| A1 to Y | negative_unate | A2&B1&!B2&!C1 | 8.44 | 9.20 | 1.04 | 10.72 |
| A2 to Y | negative_unate | default | 10.53 | 12.05 | 2.51 | 4.70 |
| A2 to Y | negative_unate | A1&!B1&!B2&!C1 | 9.63 | 10.89 | 2.51 | 4.70 |
| A2 to Y | negative_unate | A1&!B1&B2&!C1 | 4.00 | 5.33 | 1.71 | 1.02 |
| A2 to Y | negative_unate | A1&B1&!B2&!C1 | 10.53 | 12.05 | 1.80 | 9.33 |
| B1 to Y | negative_unate | default | 9.32 | 9.08 | 5.27 | 7.19 |
| B1 to Y | negative_unate | !A1&!A2&B2&!C1 | 12.76 | 14.42 | 4.28 | 5.27 |
| B1 to Y | negative_unate | !A1&A2&B2&!C1 | 4.29 | 3.38 | 4.64 | 5.27 |
| B1 to Y | negative_unate | A1&!A2&B2&!C1 | 9.32 | 9.08 | 5.27 | 7.19 |
| B2 to Y | negative_unate | default | 10.09 | 11.93 | 5.28 | 7.43 |
| B2 to Y | negative_unate | !A1&!A2&B1&!C1 | 12.47 | 12.21 | 4.34 | 5.28 |
| B2 to Y | negative_unate | !A1&A2&B1&!C1 | 3.23 | 4.49 | 4.72 | 5.28 |
| B2 to Y | negative_unate | A1&!A2&B1&!C1 | 10.09 | 11.93 | 5.28 | 7.43 |
| C1 to Y | negative_unate | default | 12.28 | 12.30 | 1.10 | 0.63 |
| C1 to Y | negative_unate | !A1&!A2&!B1&!B2 | 30.70 | 31.08 | 0.61 | 14.54 |
| C1 to Y | negative_unate | !A1&!A2&!B1&B2 | 15.54 | 16.00 | 0.67 | 14.92 |
| C1 to Y | negative_unate | !A1&!A2&B1&!B2 | 10.04 | 11.98 | 0.86 | 7.35 |
| C1 to Y | negative_unate | !A1&A2&!B1&!B2 | 17.91 | 15.32 | 0.63 | 14.79 |
| C1 to Y | negative_unate | !A1&A2&!B1&B2 | 7.62 | 5.83 | 0.64 | 15.13 |
| C1 to Y | negative_unate | !A1&A2&B1&!B2 | 4.20 | 4.22 | 0.95 | 7.46 |
| C1 to Y | negative_unate | A1&!A2&!B1&!B2 | 10.58 | 10.66 | 0.70 | 7.17 |
| C1 to Y | negative_unate | A1&!A2&!B1&B2 | 4.67 | 5.01 | 0.90 | 7.06 |
| C1 to Y | negative_unate | A1&!A2&B1&!B2 | 12.28 | 12.30 | 1.10 | 0.63 |

| arc | sense | closest state | its median (%) | default median (%) |
|---|---|---|---|---|
| A1 to Y | negative_unate | A2&!B1&B2&!C1 | 2.28 | 4.98 |
| A2 to Y | negative_unate | A1&!B1&B2&!C1 | 2.33 | 6.82 |
| B1 to Y | negative_unate | !A1&A2&B2&!C1 | 4.28 | 8.05 |
| B2 to Y | negative_unate | !A1&A2&B1&!C1 | 4.55 | 8.11 |
| C1 to Y | negative_unate | !A1&A2&B1&!B2 | 3.69 | 4.82 |

## sky130_fd_sc_hd__mux2i_2

| arc | sense | group | cell_rise (%) | rise_transition (%) | cell_fall (%) | fall_transition (%) |
|---|---|---|---|---|---|---|
| A0 to Y | negative_unate | default | 10.59 | 11.17 | 4.87 | 4.98 |
| A0 to Y | negative_unate | !A1&!S | 18.53 | 8.17 | 4.87 | 4.98 |
| A0 to Y | negative_unate | A1&!S | 10.59 | 11.17 | 18.57 | 3.79 |
| A1 to Y | negative_unate | default | 11.48 | 11.61 | 3.51 | 3.47 |
| A1 to Y | negative_unate | !A0&S | 19.25 | 8.18 | 3.51 | 3.47 |
| A1 to Y | negative_unate | A0&S | 11.48 | 11.61 | 17.33 | 3.92 |
| S to Y | positive_unate | default | 10.61 | 12.15 | 1.58 | 3.84 |
| S to Y | positive_unate | A0&!A1 | 10.61 | 12.15 | 1.58 | 3.84 |
| S to Y | negative_unate | default | 12.51 | 12.05 | 3.68 | 2.25 |
| S to Y | negative_unate | !A0&A1 | 12.51 | 12.05 | 3.68 | 2.25 |

| arc | sense | closest state | its median (%) | default median (%) |
|---|---|---|---|---|
| A0 to Y | negative_unate | !A1&!S | 6.96 | 7.00 |
| A1 to Y | negative_unate | !A0&S | 6.15 | 6.48 |
| S to Y | positive_unate | A0&!A1 | 6.88 | 6.88 |
| S to Y | negative_unate | !A0&A1 | 6.14 | 6.14 |

## sky130_fd_sc_hd__fa_2

| arc | sense | group | cell_rise (%) | rise_transition (%) | cell_fall (%) | fall_transition (%) |
|---|---|---|---|---|---|---|
| A to COUT | positive_unate | default | 5.80 | 5.59 | 1.47 | 2.33 |
| A to COUT | positive_unate | !B&CIN | 5.79 | 5.55 | 1.47 | 2.35 |
| A to COUT | positive_unate | B&!CIN | 5.60 | 5.68 | 0.99 | 2.30 |
| B to COUT | positive_unate | default | 6.85 | 2.62 | 1.40 | 2.41 |
| B to COUT | positive_unate | !A&CIN | 2.19 | 4.56 | 1.40 | 2.41 |
| B to COUT | positive_unate | A&!CIN | 6.85 | 2.62 | 4.60 | 2.59 |
| CIN to COUT | positive_unate | default | 4.34 | 3.83 | 1.36 | 2.65 |
| CIN to COUT | positive_unate | !A&B | 2.94 | 4.53 | 1.36 | 2.65 |
| CIN to COUT | positive_unate | A&!B | 4.34 | 3.83 | 3.15 | 6.46 |
| A to SUM | positive_unate | default | 7.88 | 7.77 | 0.73 | 5.17 |
| A to SUM | positive_unate | !B&!CIN | 4.54 | 3.75 | 0.73 | 5.17 |
| A to SUM | positive_unate | B&CIN | 7.88 | 7.77 | 24.70 | 16.36 |
| A to SUM | negative_unate | default | 4.87 | 4.05 | 2.52 | 3.61 |
| A to SUM | negative_unate | !B&CIN | 4.53 | 3.80 | 2.52 | 3.61 |
| A to SUM | negative_unate | B&!CIN | 4.87 | 4.05 | 1.34 | 10.11 |
| B to SUM | positive_unate | default | 8.30 | 7.35 | 0.53 | 4.72 |
| B to SUM | positive_unate | !A&!CIN | 9.43 | 3.71 | 0.53 | 4.72 |
| B to SUM | positive_unate | A&CIN | 8.30 | 7.35 | 25.60 | 17.52 |
| B to SUM | negative_unate | default | 4.91 | 3.83 | 0.82 | 7.00 |
| B to SUM | negative_unate | !A&CIN | 4.78 | 3.83 | 0.69 | 3.82 |
| B to SUM | negative_unate | A&!CIN | 4.79 | 2.04 | 3.97 | 7.58 |
| CIN to SUM | positive_unate | default | 8.88 | 7.68 | 0.78 | 4.68 |
| CIN to SUM | positive_unate | !A&!B | 13.96 | 3.10 | 0.78 | 4.68 |
| CIN to SUM | positive_unate | A&B | 8.88 | 7.68 | 24.91 | 17.41 |
| CIN to SUM | negative_unate | default | 4.48 | 4.06 | 1.09 | 3.76 |
| CIN to SUM | negative_unate | !A&B | 4.48 | 4.03 | 1.09 | 3.76 |
| CIN to SUM | negative_unate | A&!B | 4.41 | 5.10 | 2.35 | 1.40 |

| arc | sense | closest state | its median (%) | default median (%) |
|---|---|---|---|---|
| A to COUT | positive_unate | B&!CIN | 3.85 | 4.04 |
| B to COUT | positive_unate | !A&CIN | 2.19 | 2.42 |
| CIN to COUT | positive_unate | !A&B | 2.73 | 2.92 |
| A to SUM | positive_unate | !B&!CIN | 2.93 | 6.07 |
| A to SUM | negative_unate | !B&CIN | 3.52 | 3.87 |
| B to SUM | positive_unate | !A&!CIN | 3.03 | 6.01 |
| B to SUM | negative_unate | !A&CIN | 3.35 | 3.82 |
| CIN to SUM | positive_unate | !A&!B | 2.83 | 5.97 |
| CIN to SUM | negative_unate | !A&B | 3.61 | 3.61 |
