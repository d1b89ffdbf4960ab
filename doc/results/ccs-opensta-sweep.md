# OpenSTA CCS sweep

This page is written by `sta/ccs_sweep.py`, which times the committed cells with OpenSTA's ccs_ceff delay calculator at every grid point of every output_current table and at every unseen point of tests/cases/unseen/. Each point is one instance in a single design per cell, driven by its own input port and set_input_transition. Its output net carries the point's load in SPEF, 99.9% on the driver pin and the rest 1 ohm away at the output port, so the load is nearly lumped. The cell delay (input pin to output pin) and the output pin slew are read from report_checks. Edges are output edges.

The library was merged from lib/cells/tt as make does, with cells published from run bd6daf0. The sweep took 4 s.

To repeat it, you build vorcc and run `python3 sta/ccs_sweep.py --out PAGE.md` from the repository root. The sweep fails on a missing file, an OpenSTA error or warning, a report line it cannot read, a point without a figure or a point where OpenSTA and ccs-point differ by more than 0.5 ps.

## Side inputs

The arcs have no when conditions, so OpenSTA times every side state with the same tables. Each instance ties its side inputs to the first state, in binary order, in which the output follows the timed input.

| cell | arc | side inputs high | side inputs low |
|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | A1 to Y | A2 | B1, B2, C1 |
| sky130_fd_sc_hd__a221oi_1 | A2 to Y | A1 | B1, B2, C1 |
| sky130_fd_sc_hd__a221oi_1 | B1 to Y | B2 | A1, A2, C1 |
| sky130_fd_sc_hd__a221oi_1 | B2 to Y | B1 | A1, A2, C1 |
| sky130_fd_sc_hd__a221oi_1 | C1 to Y | none | A1, A2, B1, B2 |
| sky130_fd_sc_hd__clkbuf_8 | A to X | none | none |

## Table fallback

ccs_ceff integrates the output_current vectors only when the input slew, the total load and the near capacitance of the reduced pi model all lie on the vector axes. Elsewhere it hands the arc to dmp_ceff_elmore, which reads the NLDM tables. The sweep tells the two apart by timing the design again with every vector 50 ps later. A point timed from the vectors moves by exactly that much, and a point timed from the tables does not move.

| cell | edge | points | from the vectors | table fallback | fallback loads |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | rise | 753 | 702 | 51 | 0.0005 pF |
| sky130_fd_sc_hd__a221oi_1 | fall | 753 | 702 | 51 | 0.0005 pF |
| sky130_fd_sc_hd__clkbuf_8 | rise | 117 | 108 | 9 | 0.0005 pF |
| sky130_fd_sc_hd__clkbuf_8 | fall | 117 | 108 | 9 | 0.0005 pF |

## Agreement with vorcc ccs-point

`vorcc ccs-point` integrates the same vectors by OpenSTA's rule, so the two must agree within 0.5 ps. At a point of the table fallback the agreement only shows that the vectors reproduce the NLDM entry.

| cell | edge | figure | timed from | points | worst (ps) | over 0.5 ps | at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | rise | delay | vectors | 702 | 0.000 | 0 | grid B1 to Y, 1.5 ns, 0.05494 pF |
| sky130_fd_sc_hd__a221oi_1 | rise | delay | tables | 51 | 0.000 | 0 | grid A2 to Y, 0.988 ns, 0.0005 pF |
| sky130_fd_sc_hd__a221oi_1 | rise | slew | vectors | 702 | 0.001 | 0 | grid B2 to Y, 0.02305 ns, 0.05494 pF |
| sky130_fd_sc_hd__a221oi_1 | rise | slew | tables | 51 | 0.000 | 0 | grid B1 to Y, 1.5 ns, 0.0005 pF |
| sky130_fd_sc_hd__a221oi_1 | fall | delay | vectors | 702 | 0.000 | 0 | grid A1 to Y, 1.5 ns, 0.03714 pF |
| sky130_fd_sc_hd__a221oi_1 | fall | delay | tables | 51 | 0.000 | 0 | grid C1 to Y, 1.5 ns, 0.0005 pF |
| sky130_fd_sc_hd__a221oi_1 | fall | slew | vectors | 702 | 0.000 | 0 | grid A2 to Y, 1.5 ns, 0.03714 pF |
| sky130_fd_sc_hd__a221oi_1 | fall | slew | tables | 51 | 0.000 | 0 | grid C1 to Y, 1.5 ns, 0.0005 pF |
| sky130_fd_sc_hd__clkbuf_8 | rise | delay | vectors | 108 | 0.000 | 0 | grid A to X, 1.5 ns, 0.02132 pF |
| sky130_fd_sc_hd__clkbuf_8 | rise | delay | tables | 9 | 0.000 | 0 | grid A to X, 1.5 ns, 0.0005 pF |
| sky130_fd_sc_hd__clkbuf_8 | rise | slew | vectors | 108 | 0.001 | 0 | grid A to X, 0.01 ns, 0.9091 pF |
| sky130_fd_sc_hd__clkbuf_8 | rise | slew | tables | 9 | 0.000 | 0 | grid A to X, 0.1225 ns, 0.0005 pF |
| sky130_fd_sc_hd__clkbuf_8 | fall | delay | vectors | 108 | 0.000 | 0 | grid A to X, 0.05313 ns, 0.9091 pF |
| sky130_fd_sc_hd__clkbuf_8 | fall | delay | tables | 9 | 0.000 | 0 | grid A to X, 0.988 ns, 0.0005 pF |
| sky130_fd_sc_hd__clkbuf_8 | fall | slew | vectors | 108 | 0.000 | 0 | grid A to X, 0.01 ns, 0.9091 pF |
| sky130_fd_sc_hd__clkbuf_8 | fall | slew | tables | 9 | 0.000 | 0 | grid A to X, 1.5 ns, 0.0005 pF |

## Grid points against NLDM

At a grid point the NLDM entry of the same table point (cell_rise, cell_fall, rise_transition, fall_transition) is the reference. The worst error is given as a share of 1% or 0.5 ps, whichever is larger.

| cell | edge | figure | points | worst share | over 1 | at |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | rise | delay | 663 | 0.000 | 0 | grid C1 to Y, 1.5 ns, 0.01147 pF |
| sky130_fd_sc_hd__a221oi_1 | rise | slew | 663 | 0.000 | 0 | grid C1 to Y, 0.6507 ns, 0.001094 pF |
| sky130_fd_sc_hd__a221oi_1 | fall | delay | 663 | 0.000 | 0 | grid C1 to Y, 1.5 ns, 0.0007397 pF |
| sky130_fd_sc_hd__a221oi_1 | fall | slew | 663 | 0.000 | 0 | grid C1 to Y, 0.01 ns, 0.001619 pF |
| sky130_fd_sc_hd__clkbuf_8 | rise | delay | 99 | 0.000 | 0 | grid A to X, 1.5 ns, 0.02132 pF |
| sky130_fd_sc_hd__clkbuf_8 | rise | slew | 99 | 0.001 | 0 | grid A to X, 1.5 ns, 0.01141 pF |
| sky130_fd_sc_hd__clkbuf_8 | fall | delay | 99 | 0.000 | 0 | grid A to X, 0.02305 ns, 0.006103 pF |
| sky130_fd_sc_hd__clkbuf_8 | fall | slew | 99 | 0.001 | 0 | grid A to X, 1.5 ns, 0.001747 pF |

## Grid points against NLDM, loose bound

The same comparison as a share of 5% or 2 ps, whichever is larger.

| cell | edge | figure | points | worst share | over 1 | at |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | rise | delay | 663 | 0.000 | 0 | grid C1 to Y, 1.5 ns, 0.01147 pF |
| sky130_fd_sc_hd__a221oi_1 | rise | slew | 663 | 0.000 | 0 | grid C1 to Y, 0.6507 ns, 0.001094 pF |
| sky130_fd_sc_hd__a221oi_1 | fall | delay | 663 | 0.000 | 0 | grid C1 to Y, 1.5 ns, 0.0007397 pF |
| sky130_fd_sc_hd__a221oi_1 | fall | slew | 663 | 0.000 | 0 | grid C1 to Y, 0.01 ns, 0.001619 pF |
| sky130_fd_sc_hd__clkbuf_8 | rise | delay | 99 | 0.000 | 0 | grid A to X, 1.5 ns, 0.02132 pF |
| sky130_fd_sc_hd__clkbuf_8 | rise | slew | 99 | 0.000 | 0 | grid A to X, 1.5 ns, 0.01141 pF |
| sky130_fd_sc_hd__clkbuf_8 | fall | delay | 99 | 0.000 | 0 | grid A to X, 0.02305 ns, 0.006103 pF |
| sky130_fd_sc_hd__clkbuf_8 | fall | slew | 99 | 0.000 | 0 | grid A to X, 1.5 ns, 0.001747 pF |

## Unseen points against ngspice

The reference is the ngspice column of the unseen reports (doc/results/unseen-a221oi_1.md from commit 2f54da4, doc/results/unseen-clkbuf_8.md from commit 2f54da4). Only the ngspice values are used, because they do not depend on the library. The worst error is given as a share of 5% or 2 ps, whichever is larger.

| cell | edge | figure | points | worst share | over 1 | at |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a221oi_1 | rise | delay | 90 | 0.101 | 0 | unseen C1 to Y, 1.12 ns, 0.006894 pF |
| sky130_fd_sc_hd__a221oi_1 | rise | slew | 90 | 0.098 | 0 | unseen B1 to Y, 0.2491 ns, 0.0005623 pF |
| sky130_fd_sc_hd__a221oi_1 | fall | delay | 90 | 0.421 | 0 | unseen C1 to Y, 1.323 ns, 0.0005623 pF |
| sky130_fd_sc_hd__a221oi_1 | fall | slew | 90 | 0.126 | 0 | unseen C1 to Y, 0.2491 ns, 0.04177 pF |
| sky130_fd_sc_hd__clkbuf_8 | rise | delay | 18 | 0.155 | 0 | unseen A to X, 1.323 ns, 0.01376 pF |
| sky130_fd_sc_hd__clkbuf_8 | rise | slew | 18 | 0.121 | 0 | unseen A to X, 1.323 ns, 0.01376 pF |
| sky130_fd_sc_hd__clkbuf_8 | fall | delay | 18 | 0.104 | 0 | unseen A to X, 1.12 ns, 0.01767 pF |
| sky130_fd_sc_hd__clkbuf_8 | fall | slew | 18 | 0.178 | 0 | unseen A to X, 1.323 ns, 0.3787 pF |
