# First cells: clkbuf_8 and a221oi_1

This report is written by `vorcc report first-cells`. The characterisation run is commit bd6daf0, 2026-12-20 06:22 UTC, `vorcc characterise --corner tt --header build/header/tt.json --jobs 8 --out build/cells/tt --results build/results/tt sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__a221oi_1` with 8 parallel ngspice runs. The sign-off figures come from signoff 1.6c, `signoff run signoff/vorcc.toml` on the library merged from the cell files that commit 2f54da4 published from that run (2026-12-20).

## Kit median error

Each cell is judged on its default tables, whose entries are the slowest side state. The error is |vorcc − kit| / kit over every delay and slew entry that signoff's reference check compares.

| cell | entries | median error against the kit | bound | in the library |
|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 2652 | 7.55% | 10% | yes |
| sky130_fd_sc_hd__clkbuf_8 | 396 | 4.56% | 10% | yes |

signoff's library-wide figure kit_median_error_tt_extracted_pct is 7.03%.

## Kit median of each extraction setting

The extraction study (doc/results/extraction-study.md) leaves out one resistance class at a time. Each setting was characterised on the kit's grid with no refinement and compared with the kit by signoff's reference check, by `JOBS=6 extract/kit_median_study.sh sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__a221oi_1` on the netlists of commit 3fea3a7 (2026-12-20). The default setting is the one the library uses. No setting was chosen by these figures.

| setting | sky130_fd_sc_hd__a221oi_1 | sky130_fd_sc_hd__clkbuf_8 |
|---|---|---|
| all-layers | 16.83% | 4.86% |
| default | 7.57% | 4.89% |
| without-li | 15.83% | 3.96% |
| without-mcon | 16.70% | 4.75% |
| without-metal | 16.82% | 4.82% |
| without-ndiff | 15.06% | 4.57% |
| without-ndiff-contact | 12.31% | 4.20% |
| without-pdiff | 16.16% | 4.59% |
| without-pdiff-contact | 11.53% | 4.57% |
| without-poly | 16.78% | 4.76% |
| without-poly-contact | 16.77% | 4.71% |
| without-via | 16.83% | 4.86% |
| without-well | 16.76% | 4.60% |

## Tables against ngspice

signoff's arcs check simulates each delay and slew table again at one grid point and one point between grid points. The bound is 5% or 2 ps, whichever is larger.

signoff simulates every side state that the table's default allows. A delay is compared here with the slowest of them. A slew is compared with their range, because the report does not pair each slew with its state.

| item | table (ps) | ngspice, side states (ps) | error (ps) | error (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1/tt/delay/A1-Y/fall | 205.02 | 191.88 to 204.77 | 0.26 | 0.13 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A1-Y/fall | 187.90 | 185.43 to 207.44 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A1-Y/fall/between | 181.83 | 171.57 to 183.20 | 1.37 | 0.75 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A1-Y/fall/between | 159.21 | 157.25 to 178.45 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A1-Y/rise | 211.52 | 161.86 to 211.57 | 0.05 | 0.03 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A1-Y/rise | 160.51 | 114.93 to 160.74 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A1-Y/rise/between | 929.28 | 754.90 to 930.09 | 0.81 | 0.09 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A1-Y/rise/between | 1127.43 | 920.16 to 1129.07 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A2-Y/fall | 187.97 | 176.70 to 187.77 | 0.19 | 0.10 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A2-Y/fall | 149.94 | 147.27 to 166.09 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A2-Y/fall/between | 195.50 | 188.04 to 197.04 | 1.54 | 0.78 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A2-Y/fall/between | 145.58 | 143.81 to 159.20 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A2-Y/rise | 426.64 | 342.45 to 426.64 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A2-Y/rise | 416.90 | 327.59 to 417.40 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/A2-Y/rise/between | 773.75 | 719.69 to 776.53 | 2.78 | 0.36 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/A2-Y/rise/between | 433.89 | 368.91 to 434.87 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B1-Y/fall | 125.89 | 123.99 to 125.81 | 0.09 | 0.07 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B1-Y/fall | 114.90 | 99.34 to 115.23 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B1-Y/fall/between | 69.75 | 68.95 to 69.68 | 0.07 | 0.11 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B1-Y/fall/between | 58.38 | 49.70 to 58.11 | 0.27 | 0.47 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B1-Y/rise | 548.89 | 446.59 to 548.80 | 0.09 | 0.02 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B1-Y/rise | 510.78 | 400.24 to 511.43 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B1-Y/rise/between | 384.88 | 317.70 to 385.78 | 0.90 | 0.23 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B1-Y/rise/between | 205.72 | 163.05 to 205.49 | 0.23 | 0.11 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B2-Y/fall | 48.77 | 48.27 to 48.78 | 0.01 | 0.01 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B2-Y/fall | 51.24 | 42.84 to 51.26 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B2-Y/fall/between | 223.45 | 223.96 to 225.23 | 1.78 | 0.79 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B2-Y/fall/between | 169.37 | 159.81 to 170.03 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B2-Y/rise | 527.29 | 447.32 to 527.49 | 0.19 | 0.04 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B2-Y/rise | 308.86 | 250.19 to 309.77 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/B2-Y/rise/between | 630.98 | 532.75 to 631.35 | 0.37 | 0.06 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/B2-Y/rise/between | 481.56 | 381.51 to 480.88 | 0.67 | 0.14 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/C1-Y/fall/between | 60.97 | 60.48 to 61.41 | 0.44 | 0.72 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/C1-Y/fall/between | 57.66 | 44.62 to 58.00 | 0.00 | 0.00 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/C1-Y/rise | 1483.37 | 1187.04 to 1448.95 | 34.42 | 2.38 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/C1-Y/rise | 1905.95 | 1544.79 to 1881.26 | 24.69 | 1.31 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/C1-Y/rise/between | 1267.48 | 799.70 to 1238.55 | 28.93 | 2.34 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/C1-Y/rise/between | 1625.27 | 1040.94 to 1606.89 | 18.38 | 1.14 |
| sky130_fd_sc_hd__a221oi_1/tt/delay/C1-Y/fall | 65.51 | 63.03 to 65.47 | 0.04 | 0.05 |
| sky130_fd_sc_hd__a221oi_1/tt/slew/C1-Y/fall | 80.83 | 59.70 to 81.00 | 0.00 | 0.00 |
| sky130_fd_sc_hd__clkbuf_8/tt/delay/A-X/fall | 247.63 | 247.52 | 0.11 | 0.05 |
| sky130_fd_sc_hd__clkbuf_8/tt/slew/A-X/fall | 36.77 | 36.91 | 0.14 | 0.38 |
| sky130_fd_sc_hd__clkbuf_8/tt/delay/A-X/fall/between | 464.53 | 467.85 | 3.32 | 0.71 |
| sky130_fd_sc_hd__clkbuf_8/tt/slew/A-X/fall/between | 168.18 | 166.63 | 1.55 | 0.93 |
| sky130_fd_sc_hd__clkbuf_8/tt/delay/A-X/rise | 174.08 | 174.20 | 0.12 | 0.07 |
| sky130_fd_sc_hd__clkbuf_8/tt/slew/A-X/rise | 72.36 | 72.56 | 0.20 | 0.28 |
| sky130_fd_sc_hd__clkbuf_8/tt/delay/A-X/rise/between | 109.10 | 109.35 | 0.25 | 0.23 |
| sky130_fd_sc_hd__clkbuf_8/tt/slew/A-X/rise/between | 42.80 | 42.98 | 0.18 | 0.43 |

The largest error is 2.38% (34.42 ps) on sky130_fd_sc_hd__a221oi_1/tt/delay/C1-Y/rise.

## Grids and simulation counts

| cell | arc | side states | index_1 points | index_2 points | points added | refinement passes | worst midpoint error (share of 2.5% or 1 ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | A to X | 1 | 9 | 11 | 6 | 1 | 0.92 |
| sky130_fd_sc_hd__a221oi_1 | A1 to Y | 3 | 11 | 13 | 10 | 1 | 0.51 |
| sky130_fd_sc_hd__a221oi_1 | A2 to Y | 3 | 9 | 13 | 8 | 1 | 0.76 |
| sky130_fd_sc_hd__a221oi_1 | B1 to Y | 3 | 11 | 13 | 10 | 1 | 0.47 |
| sky130_fd_sc_hd__a221oi_1 | B2 to Y | 3 | 9 | 13 | 8 | 1 | 0.84 |
| sky130_fd_sc_hd__a221oi_1 | C1 to Y | 9 | 11 | 13 | 10 | 1 | 0.79 |

The run asked for 14622 points, of which 3052 came from the cache. ngspice simulated 12415 points in 129 runs (845 of them again with a longer window). The whole run took 4.6 minutes of wall time.

## CI step times

From `.ci/run` on a fresh clone of 1c4be03 with an empty HOME and CI=true, under `taskset -c 0,1` on an 8-core machine.

| step | wall time (s) |
|---|---|
| tools on the machine | 0.0 |
| apt-get update | 1.6 |
| Debian packages | 2.4 |
| build | 164.5 |
| unit tests | 87.2 |
| extraction | 98.2 |
| CI sample rebuilt | 66.7 |
| library from committed cells | 1.8 |
| signoff run | 52.7 |
| make test | 471.1 |
| signoff/pending | 0.0 |
