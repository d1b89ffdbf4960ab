# mux2i_2 and fa_2, with when groups on every cell

This report is written by `vorcc report cells`. The characterisation run is commit 69fb5e7, 2026-12-20 09:29 UTC, `vorcc characterise --corner tt --header build/header/tt.json --jobs 8 --out build/cells/tt --results build/results/tt sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__mux2i_2 sky130_fd_sc_hd__fa_2` with 8 parallel ngspice runs. The sign-off figures come from signoff 1.6c, `signoff run signoff/vorcc.toml` within .ci/run on a fresh clone of commit e785ad5 (2026-12-20), on the library merged from the cell files that e785ad5 published from that run.

## Kit median error

Each cell is judged on its default tables, whose entries are the slowest side state. The error is |vorcc − kit| / kit over every delay and slew entry of the default groups that signoff's reference check compares. The rows of `when` groups, which signoff writes as ARC@WHEN, do not count here.

| cell | entries | median error against the kit | bound | in the library |
|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 1484 | 7.43% | 10% | yes |
| sky130_fd_sc_hd__clkbuf_8 | 252 | 4.98% | 10% | yes |
| sky130_fd_sc_hd__fa_2 | 2044 | 4.04% | 10% | yes |
| sky130_fd_sc_hd__mux2i_2 | 1412 | 5.57% | 10% | yes |

signoff's library-wide figure kit_median_error_tt_extracted_pct is 5.27%.

## Tables against ngspice

signoff's arcs check simulates each delay and slew table again at one grid point and one point between grid points. The bound is 5% or 2 ps, whichever is larger.

signoff simulates every side state that the group allows, which is every state of its sense for a default group. A delay is compared here with the slowest of them. A slew is compared with their range, because the report does not pair each slew with its state.

| cell | delay items | worst delay error (%) | slew items | worst slew error (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | 100 | 2.38 | 100 | 1.61 |
| sky130_fd_sc_hd__clkbuf_8 | 4 | 0.78 | 4 | 0.93 |
| sky130_fd_sc_hd__fa_2 | 104 | 3.49 | 104 | 2.08 |
| sky130_fd_sc_hd__mux2i_2 | 32 | 1.57 | 32 | 1.09 |

The largest error is 3.49% (27.19 ps) on sky130_fd_sc_hd__fa_2/tt/delay/B-SUM~neg/rise/between.

## Grids and simulation counts

| cell | arc | sense | side states | when groups | index_1 points | index_2 points | points added | refinement passes | worst midpoint error (share of 2.5% or 1 ps) |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | A to X | positive_unate | 1 | 0 | 9 | 7 | 2 | 1 | 0.99 |
| sky130_fd_sc_hd__a221oi_1 | A1 to Y | negative_unate | 3 | 3 | 11 | 7 | 4 | 1 | 0.91 |
| sky130_fd_sc_hd__a221oi_1 | A2 to Y | negative_unate | 3 | 3 | 9 | 7 | 2 | 1 | 0.79 |
| sky130_fd_sc_hd__a221oi_1 | B1 to Y | negative_unate | 3 | 3 | 11 | 7 | 4 | 1 | 0.97 |
| sky130_fd_sc_hd__a221oi_1 | B2 to Y | negative_unate | 3 | 3 | 9 | 7 | 2 | 1 | 0.85 |
| sky130_fd_sc_hd__a221oi_1 | C1 to Y | negative_unate | 9 | 8 | 13 | 7 | 6 | 2 | 0.98 |
| sky130_fd_sc_hd__mux2i_2 | A0 to Y | negative_unate | 2 | 2 | 13 | 9 | 8 | 2 | 0.96 |
| sky130_fd_sc_hd__mux2i_2 | A1 to Y | negative_unate | 2 | 2 | 13 | 9 | 8 | 2 | 0.97 |
| sky130_fd_sc_hd__mux2i_2 | S to Y | positive_unate | 1 | 0 | 7 | 7 | 0 | 0 | 0.95 |
| sky130_fd_sc_hd__mux2i_2 | S to Y | negative_unate | 1 | 0 | 10 | 7 | 3 | 2 | 0.97 |
| sky130_fd_sc_hd__fa_2 | A to COUT | positive_unate | 2 | 1 | 8 | 7 | 1 | 1 | 0.71 |
| sky130_fd_sc_hd__fa_2 | B to COUT | positive_unate | 2 | 2 | 8 | 7 | 1 | 1 | 0.91 |
| sky130_fd_sc_hd__fa_2 | CIN to COUT | positive_unate | 2 | 2 | 9 | 7 | 2 | 1 | 0.96 |
| sky130_fd_sc_hd__fa_2 | A to SUM | positive_unate | 2 | 2 | 9 | 7 | 2 | 1 | 0.68 |
| sky130_fd_sc_hd__fa_2 | A to SUM | negative_unate | 2 | 2 | 7 | 7 | 0 | 0 | 0.75 |
| sky130_fd_sc_hd__fa_2 | B to SUM | positive_unate | 2 | 2 | 9 | 7 | 2 | 1 | 0.58 |
| sky130_fd_sc_hd__fa_2 | B to SUM | negative_unate | 2 | 2 | 7 | 7 | 0 | 0 | 0.78 |
| sky130_fd_sc_hd__fa_2 | CIN to SUM | positive_unate | 2 | 2 | 9 | 7 | 2 | 1 | 0.76 |
| sky130_fd_sc_hd__fa_2 | CIN to SUM | negative_unate | 2 | 2 | 7 | 7 | 0 | 0 | 0.75 |

## Budget

A timing group is one `timing` group of the Liberty, a default group per arc and sense and one group per `when`. The size is that of the cell file committed in lib/cells/tt.

| cell | points asked | points simulated | default groups | when groups | committed size (kB) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | 588 | 355 | 1 | 0 | 86 |
| sky130_fd_sc_hd__a221oi_1 | 17816 | 9432 | 5 | 20 | 2569 |
| sky130_fd_sc_hd__mux2i_2 | 6914 | 3869 | 4 | 4 | 1082 |
| sky130_fd_sc_hd__fa_2 | 8400 | 6178 | 9 | 17 | 1952 |

The committed cell files come to 5.69 MB. The ngspice processes of the run used 135.7 core-minutes.

The run asked for 33718 points, of which 15994 came from the cache. Each refinement pass asks for its grid points again, so a run that starts with an empty cache still finds points there. ngspice simulated 19834 points in 199 runs (2110 of them again with a longer window). The whole run took 19.5 minutes of wall time.

## CI step times

From .ci/run on a fresh clone of commit e785ad5, 2026-12-20, under taskset -c 0,1 with an empty HOME and CI=true.

| step | wall time (s) |
|---|---|
| tools on the machine | 0.0 |
| apt-get update | 1.9 |
| Debian packages | 6.0 |
| build | 223.2 |
| extraction | 124.4 |
| unit tests | 127.1 |
| CI sample rebuilt | 61.5 |
| library from committed cells | 2.2 |
| signoff run | 435.0 |
| make test | 973.5 |
| signoff/pending | 0.0 |
