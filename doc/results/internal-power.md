# Internal power of the characterised cells

The figures on this page come from `vorcc power`, run from the command line for each cell with its bench's arguments in signoff/vorcc.toml (`--floor 0.5` and both points files), with 6 jobs, the netlists of `make extract` and the project's own model header, on commit d6653b1 with this page's edits uncommitted, 2026-12-21. The tables judged are those of whole run 7e1529f as `make publish` and `make committed-lib` merged them. That run simulated fa_2's arcs afresh (7,810 points in 1,536 s on 6 jobs), took ebufn_4's release points from the cache of whole run 4ebde5f, and every other point from the cache of whole run 034c8c2. sdfrtp_1's clear groups are new since then.

Each figure is |library - ngspice| / max(5% of |ngspice|, 0.5 fJ) for one input edge in one side state, where the library's figure is the sum of the groups that a power tool adds for the edge.

## Worst figure of each cell

| cell | in the library | events | worst of bound | worst event | library (fJ) | ngspice (fJ) |
|---|---|---|---|---|---|---|
| clkbuf_8 | yes | 26 | 0.160 | A rising, 0.0152 ns, X 39.9 fF | 42.13 | 42.47 |
| a221oi_1 | yes | 294 | 0.545 | A2 rising in A1&!B1&!B2&!C1, 0.0152 ns, Y 0.74 fF | 5.42 | 5.69 |
| mux2i_2 | yes | 140 | 0.158 | S rising in A0&!A1, 0.186 ns, Y 69.0 fF | 20.70 | 20.54 |
| sdfrtp_1 | yes | 192, and 10 input tables | 0.270 | SCD falling, its input table against the mean of its quiet states, 0.988 ns | 12.28 | 12.45 |
| fa_2 | yes | 376 | 0.733 | A rising in !B&!CIN, 0.0152 ns, COUT 172 fF, SUM 0.85 fF | 6.68 | 7.04 |
| ebufn_4 | no | 86 | 0.407 | A rising with TE_B low, 0.0152 ns, Z 27.0 fF | -2.81 | -2.61 |

## The listed points

These are the points of tests/cases/power/issue_points.toml, at which the tables published before whole run 034c8c2 missed ngspice. Each figure below is that of the same bench runs.

| cell | edge | slew (ns) | load (pF) | library (fJ) | ngspice (fJ) |
|---|---|---|---|---|---|
| clkbuf_8 | A rising | 0.988 | X 0.9091 | 43.98 | 44.10 |
| clkbuf_8 | A rising | 0.1225 | X 0.2602 | 43.66 | 43.79 |
| clkbuf_8 | A rising | 1.217 | X 0.4864 | 43.28 | 43.60 |
| mux2i_2 | S rising in A0&!A1 | 1.5 | Y 0.108 | 21.75 | 21.86 |
| a221oi_1 | A1 falling in A2&!B1&B2&!C1 | 1.5 | Y 0.0549 | 16.99 | 17.05 |
| fa_2 | A rising in B&!CIN | 0.1225 | 0.0005 on each output | 27.44 | 26.54 |
| fa_2 | A rising in B&!CIN | 0.01 | 0.0005 on each output | 28.16 | 27.27 |

## What the figures show

fa_2's runs end once both outputs have settled and the supply draw has fallen below 1 uW. On the tables of whole run 034c8c2, whose runs ended at output settling, fa_2 missed by 3.05 of the bound. Its internal nodes still drew when both outputs had settled, and the misses that were put down to the other output's load came from that. CIN falling with A and B low at 0.186 ns, COUT 172 fF and SUM 0.85 fF gave 24.11 fJ and now gives 28.36 fJ against 28.46 fJ. A rising with B high and CIN low at 0.186 ns, 20.6 and 20.4 fF, gave 31.31 fJ and now gives 28.45 fJ against 27.66 fJ. An edge that moves SUM alone still depends a little on COUT's load, which no group of SUM can hold, and that gives fa_2's worst figure above (6.68 fJ against 7.04 fJ with 172 fF on COUT).

sdfrtp_1's clear draws 41.8 to 41.9 fJ with CLK high and 27.3 to 27.7 fJ with CLK low (RESET_B falling at 1.217 ns, 112 fF on Q). Each side state of the clear has its own group, so its 16 clear events lie within 0.02 of the bound, and its worst figure is an input table's.

ebufn_4's releases (TE_B rising) run until the pull resistor has settled Z at its rail, and its 34 release events lie within 0.37 of the bound. Its 34 enables lie within 0.05 and its 18 A to Z edges within 0.41. ebufn_4 stays out of the library for its kit median alone.
