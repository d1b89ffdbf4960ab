# First cells: clkbuf_8 and a221oi_1

This report is written by `vorcc report first-cells`. The characterisation run is commit 794de08, 2026-12-19 22:29 UTC, `vorcc characterise --corner tt --header build/header/tt.json --jobs 8 --out build/cells/tt --results build/results/tt sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__a221oi_1` with 8 parallel ngspice runs. The sign-off figures come from signoff 1.6c, `signoff run signoff/vorcc.toml --only liberty,logic,arcs,reference` on a library of both cells from that run (2026-12-19).

## Kit median error

Each cell is judged on its default tables, whose entries are the slowest side state. The error is |vorcc − kit| / kit over every delay and slew entry that signoff's reference check compares.

| cell | entries | median error against the kit | bound | in the library |
|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 2548 | 14.45% | 10% | no, listed in signoff/pending |
| sky130_fd_sc_hd__clkbuf_8 | 396 | 4.68% | 10% | yes |

signoff's library-wide figure kit_median_error_tt_extracted_pct is 13.35%.

## Kit median of each extraction setting

The extraction study (doc/results/extraction-study.md) leaves out one resistance class at a time. Each setting was characterised on the kit's grid with no refinement and compared with the kit by signoff's reference check, by `extract/kit_median_study.sh sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__a221oi_1` with JOBS=7 on commit debeaac (2026-12-19). The default setting is the one the library uses. No setting was chosen by these figures.

| setting | sky130_fd_sc_hd__a221oi_1 | sky130_fd_sc_hd__clkbuf_8 |
|---|---|---|
| all-layers | 25.84% | 3.55% |
| default | 14.65% | 5.84% |
| without-li | 24.85% | 2.54% |
| without-mcon | 25.79% | 3.42% |
| without-metal | 25.84% | 3.51% |
| without-ndiff | 24.74% | 3.11% |
| without-ndiff-contact | 23.48% | 3.84% |
| without-pdiff | 24.25% | 3.33% |
| without-pdiff-contact | 19.01% | 3.37% |
| without-poly | 25.77% | 3.49% |
| without-poly-contact | 25.69% | 3.41% |
| without-via | 25.84% | 3.55% |
| without-well | 25.77% | 3.07% |

## Tables against ngspice

signoff's arcs check simulates each delay and slew table again at one grid point and one point between grid points. The bound is 5% or 2 ps, whichever is larger.

signoff simulates every side state that the table's default allows. A delay is compared here with the slowest of them. A slew is compared with their range, because the report does not pair each slew with its state.

| item | table (ps) | ngspice, side states (ps) | error (ps) | error (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1/tt/delay/A1-Y/fall | 96.30 | 93.79 to 96.21 | 0.10 | 0.10 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A1-Y/fall | 68.68 | 66.23 to 75.60 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A1-Y/fall/between | 225.74 | 213.16 to 227.58 | 1.84 | 0.81 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A1-Y/fall/between | 221.39 | 219.98 to 244.67 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A1-Y/rise | 246.49 | 190.61 to 246.54 | 0.05 | 0.02 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A1-Y/rise | 196.82 | 144.72 to 197.06 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A1-Y/rise/between | 963.32 | 782.74 to 964.18 | 0.86 | 0.09 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A1-Y/rise/between | 1163.44 | 949.87 to 1165.47 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A2-Y/fall | 209.74 | 199.31 to 209.49 | 0.25 | 0.12 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A2-Y/fall | 162.63 | 160.37 to 177.78 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A2-Y/fall/between | 213.44 | 206.64 to 215.05 | 1.61 | 0.75 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A2-Y/fall/between | 156.42 | 154.79 to 169.41 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A2-Y/rise | 461.48 | 370.95 to 461.50 | 0.03 | 0.01 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A2-Y/rise | 453.55 | 358.08 to 454.12 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A2-Y/rise/between | 813.88 | 755.26 to 816.72 | 2.84 | 0.35 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A2-Y/rise/between | 466.21 | 394.46 to 466.61 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B1-Y/fall | 158.25 | 156.06 to 158.13 | 0.12 | 0.08 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B1-Y/fall | 158.13 | 139.63 to 158.56 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B1-Y/fall/between | 83.57 | 82.75 to 83.52 | 0.06 | 0.07 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B1-Y/fall/between | 69.19 | 59.23 to 67.85 | 1.35 | 1.99 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B1-Y/rise | 630.74 | 523.95 to 630.81 | 0.07 | 0.01 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B1-Y/rise | 547.30 | 431.45 to 547.96 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B1-Y/rise/between | 502.00 | 423.30 to 503.69 | 1.69 | 0.34 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B1-Y/rise/between | 271.11 | 223.13 to 272.48 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B2-Y/fall | 55.27 | 54.76 to 55.28 | 0.01 | 0.01 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B2-Y/fall | 59.42 | 50.81 to 59.47 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B2-Y/fall/between | 232.75 | 233.23 to 234.49 | 1.74 | 0.74 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B2-Y/fall/between | 176.23 | 166.53 to 176.68 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B2-Y/rise | 556.63 | 473.17 to 556.94 | 0.31 | 0.06 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B2-Y/rise | 341.47 | 274.28 to 342.06 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B2-Y/rise/between | 659.02 | 555.22 to 659.41 | 0.39 | 0.06 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B2-Y/rise/between | 516.92 | 408.48 to 516.33 | 0.59 | 0.11 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/C1-Y/fall/between | 67.60 | 67.23 to 68.07 | 0.47 | 0.69 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/C1-Y/fall/between | 61.07 | 48.92 to 61.42 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/C1-Y/rise | 1507.71 | 1206.30 to 1472.80 | 34.90 | 2.37 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/C1-Y/rise | 1942.52 | 1573.51 to 1917.51 | 25.01 | 1.30 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/C1-Y/rise/between | 1291.82 | 815.22 to 1262.54 | 29.28 | 2.32 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/C1-Y/rise/between | 1661.84 | 1062.73 to 1642.01 | 19.83 | 1.21 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/C1-Y/fall | 75.90 | 73.64 to 75.87 | 0.03 | 0.04 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/C1-Y/fall | 85.08 | 65.78 to 85.26 | 0.00 | 0.00 |
| sky130_fd_sc_hd__clkbuf_8/tt/delay/A-X/fall | 243.11 | 242.98 | 0.13 | 0.05 |
| sky130_fd_sc_hd__clkbuf_8/tt/slew/A-X/fall | 35.65 | 35.78 | 0.13 | 0.37 |
| sky130_fd_sc_hd__clkbuf_8/tt/delay/A-X/fall/between | 456.87 | 460.09 | 3.22 | 0.70 |
| sky130_fd_sc_hd__clkbuf_8/tt/slew/A-X/fall/between | 166.91 | 165.47 | 1.44 | 0.87 |
| sky130_fd_sc_hd__clkbuf_8/tt/delay/A-X/rise | 170.28 | 170.38 | 0.10 | 0.06 |
| sky130_fd_sc_hd__clkbuf_8/tt/slew/A-X/rise | 72.53 | 72.72 | 0.20 | 0.27 |
| sky130_fd_sc_hd__clkbuf_8/tt/delay/A-X/rise/between | 105.76 | 106.00 | 0.24 | 0.23 |
| sky130_fd_sc_hd__clkbuf_8/tt/slew/A-X/rise/between | 42.95 | 43.13 | 0.18 | 0.41 |

The largest error is 2.37% (34.90 ps) on sky130_fd_sc_hd__a221oi_1/tt/delay/C1-Y/rise.

## Grids and simulation counts

| cell | arc | side states | index_1 points | index_2 points | points added | refinement passes | worst midpoint error (share of 2.5% or 1 ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | A to X | 1 | 9 | 11 | 6 | 1 | 0.91 |
| sky130_fd_sc_hd__a221oi_1 | A1 to Y | 3 | 10 | 13 | 9 | 1 | 0.91 |
| sky130_fd_sc_hd__a221oi_1 | A2 to Y | 3 | 9 | 13 | 8 | 1 | 0.71 |
| sky130_fd_sc_hd__a221oi_1 | B1 to Y | 3 | 10 | 13 | 9 | 1 | 0.94 |
| sky130_fd_sc_hd__a221oi_1 | B2 to Y | 3 | 9 | 13 | 8 | 1 | 0.75 |
| sky130_fd_sc_hd__a221oi_1 | C1 to Y | 9 | 11 | 13 | 10 | 1 | 0.68 |

The run asked for 14322 points, of which 2980 came from the cache. ngspice simulated 11342 points in 106 runs (0 of them again with a longer window). The whole run took 4.9 minutes of wall time.

## CI step times

From `.ci/run` on a fresh clone of b242e85 with an empty HOME and CI=true, on an 8-core machine that was running the extraction study at the same time.

| step | wall time (s) |
|---|---|
| tools on the machine | 0.0 |
| apt-get update | 2.1 |
| Debian packages | 2.8 |
| build | 99.2 |
| unit tests | 69.9 |
| extraction | 275.1 |
| CI sample rebuilt | 44.8 |
| library from committed cells | 3.8 |
| signoff run | 12.0 |
| make test | 504.8 |
| signoff/pending | 0.0 |
