# Internal power of the published cells

This page comes from `vorcc power` on commit 849a814 (2026-12-21 08:26 UTC, 2 jobs), run by hand for each cell with the bench's arguments of signoff/vorcc.toml (`--floor 0.5` and both points files), the netlist build/extracted/CELL.spice of `make extract`, the project's own model header and the library that `make committed-lib` merges from lib/cells/tt (cell files published from whole run 573b913). Every energy was found in the cache of the runs on commits 45485bb (the five combinational cells) and 722f989 (sdfrtp_1), whose measurement is the same. The tables judged here have not been repaired yet, so every cell misses its internal_power row.

## Worst figure of each cell

| cell | figures | missed | worst of bound | worst event | library (fJ) | ngspice (fJ) |
|---|---|---|---|---|---|---|
| clkbuf_8 | 26 | 6 | 48.86 | A rising, 0.988 ns, X 0.909 pF | -63.63 | 44.10 |
| a221oi_1 | 294 | 104 | 8.85 | C1 falling in !A1&A2&!B1&B2, 0.0152 ns, Y 0.0371 pF | 18.57 | 12.88 |
| mux2i_2 | 140 | 42 | 11.60 | S rising in A0&!A1, 1.5 ns, Y 0.108 pF | 9.18 | 21.86 |
| fa_2 | 376 | 292 | 23.47 | B rising in !A&CIN, 1.217 ns, COUT 0.0206 pF, SUM 0.0204 pF | 56.15 | 25.83 |
| sdfrtp_1 | 58 | 24 | 10.62 | RESET_B falling in !CLK&!D&SCD&!SCE with a stored 1, 1.217 ns, Q 0.112 pF | 41.75 | 27.27 |
| ebufn_4 | 86 | 28 | 9.31 | TE_B rising in A (a release from high), 0.0152 ns, Z 0.203 pF | -4.65 | 0.003 |

sdfrtp_1's 58 figures are its 48 events that move Q and its ten input tables, each judged against the mean of 16 or 24 quiet events (216 events in all).

## The listed points

These are the points of tests/cases/power/issue_points.toml. The edge is the output's, and the library figure of fa_2 is the sum of both outputs' tables.

| cell | event | slew (ns) | loads (pF) | library (fJ) | ngspice (fJ) |
|---|---|---|---|---|---|
| clkbuf_8 | X rising | 0.988 | X 0.909 | -63.63 | 44.10 |
| clkbuf_8 | X rising | 0.1225 | X 0.260 | 12.85 | 43.79 |
| clkbuf_8 | X rising | 0.2823 | X 0.260 | 22.92 | 42.84 |
| clkbuf_8 | X rising | 1.217 | X 0.486 | 13.32 | 43.60 |
| mux2i_2 | Y rising, S rising in A0&!A1 | 1.5 | Y 0.108 | 9.18 | 21.86 |
| mux2i_2 | Y rising, A1 falling in !A0&S and A0&S | 1.5 | Y 0.0690 | 13.51 | 22.74 and 24.34 |
| a221oi_1 | Y rising, A1 falling in its three states | 1.5 | Y 0.0549 | 12.67 | 17.05 to 19.90 |
| fa_2 | A rising in !B&CIN: COUT rises, SUM falls | 0.1225 | 0.0005 each | 3.96 + 3.55 = 7.51 | 26.31 |
| fa_2 | A rising in B&!CIN: COUT rises, SUM falls | 0.01 | 0.0005 each | 26.26 + 26.39 = 52.65 | 27.27 |

## Time of the bench

These are the wall times of the runs on commits 45485bb and 722f989 with 2 jobs, before anything was in the cache, on a machine whose other characterisation kept 7 to 9 of its 8 cores busy.

| cell | events | wall time (s) |
|---|---|---|
| clkbuf_8 | 26 | 9 |
| ebufn_4 | 86 | 59 |
| mux2i_2 | 140 | 41 |
| a221oi_1 | 294 | 47 |
| fa_2 | 376 | 303 |
| sdfrtp_1 | 264 | 273 |

## What the misses show

clkbuf_8's rise_power misses at its large loads, where the characteriser's window closes while the load still charges. fa_2 misses wherever an edge moves both outputs, since each output's table holds the whole event, so the library gives about twice the energy. Both are the faults that the repair on main addresses.

Two kinds of miss remain outside it. A group without `when` holds the energy of one state, the slowest one, so another state of the same arc misses by its own difference. mux2i_2's A1 rising in A0&S draws 1.09 fJ against the 4.76 fJ of its table at 0.348 ns and 0.78 fF, while !A0&S draws 4.96 fJ, and a221oi_1's C1 spreads the same way over its nine states. sdfrtp_1's inputs are the other. The README defines their tables over every state in which the edge moves no output, which takes in the states with the clear asserted and, for CLK, a falling clock from either stored value. Over the characteriser's narrower set the bench's mean of CLK is 19.02 fJ rising and 31.54 fJ falling against 18.84 and 31.48 fJ in the library, but over every quiet state it is 24.18 and 38.20 fJ. D, SCD and SCE read 1.7 to 2.3 fJ lower in the library than the bench's mean over either set. The characteriser starts their edges 0.55 ns after the preset's last input step and takes the draw at that instant as leakage, and in the deck that the README's Internal power bench cites the draw there was still 31 uW.
