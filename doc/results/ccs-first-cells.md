# CCS on the first cells

vorcc takes the CCS groups from the same transients as the NLDM tables, so every output_current vector and receiver capacitance belongs to the side state that its table entry uses. The vectors are written so that OpenSTA, integrating them its own way, gives each table point's delay and slew. The figures on this page come from the whole run on commit bd6daf0 (2026-12-20 06:22 UTC, `make lib` with 8 parallel ngspice runs and an empty cache, 4.6 minutes), from `signoff run signoff/vorcc.toml` and `vorcc unseen` on the library published from that run (commit 2f54da4), and from `python3 sta/ccs_sweep.py` on the same library (commit 1c4be03, 4 s). The receiver capacitance test figures come from commit c8cee52.

## Output current

Each grid point and output edge gets one vector, on a time axis whose reference_time is the input's 50% crossing. The vector starts before the output moves, at the start of the input ramp. Where the input's coupling first pushes the output the wrong way (in clkbuf_8's vectors of run 77000e2, by up to 64 mV on a rise and 88 mV on a fall), it starts where the output comes back to its starting level, because the net charge up to there is zero and prima reads a vector as current against voltage, which that dip confused (prima gave clkbuf_8 negative delays before). The vector ends at the end of the transient window, which the characteriser grows until the output has settled within 0.5% of the rail. At a slow slew and a small load the output is far through its swing before the input's midpoint, so the early current lies before reference_time.

OpenSTA 3.1.0 turns a vector into a voltage waveform by trapezoids of current from zero, sets the last sample to the rail, and takes the time of each output level linear in voltage between the two samples around it. The vector is therefore given samples at the times at which the transient crosses the 20%, 50% and 80% levels, and its values are a least-squares fit to the ngspice current that holds exactly the charge up to each of those times and over the whole vector. Integrated that way, the vector reaches each level at the transient's own time. Between them, further samples go where the piecewise-linear shape strays farthest from the ngspice current, until no segment strays by more than 0.2% of the vector's charge or the vector holds 20 samples.

Two rules fail the cell when any vector misses them:

| rule | bound |
|---|---|
| the charge under the vector against C times the swing that it covers | 1% |
| delay and slew of the vector, integrated as OpenSTA does, against the NLDM entry of the same transient | 1% or 0.5 ps, whichever is larger, with a sample at or past the 80% level before the last one |

Every vector of both cells met both rules in run bd6daf0.

| cell | vectors | samples per vector (mean, least, most) | cell file |
|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | 198 | 17.5, 11, 20 | 134 kB |
| sky130_fd_sc_hd__a221oi_1 | 1326 | 17.4, 13, 20 | 902 kB |

The two committed cell files take 1.04 MB. The other four cells and the `when` groups are not built yet, so the budget of 6 MB for all six cells at one corner is not measured.

## Vectors against the tables and against OpenSTA

The rows ccs_grid_clkbuf_8 and ccs_grid_a221oi_1 of signoff read the written library, integrate every vector as OpenSTA does and compare it with the NLDM entry of its own grid point. The sweep in sta/ccs_sweep.py times the same library with OpenSTA's ccs_ceff at every grid point and every unseen point, one instance per point on a nearly lumped SPEF load (99.9% on the driver pin, the rest 1 ohm away), and compares each figure with `vorcc ccs-point`, which applies OpenSTA's rule in vorcc. Its full page is ccs-opensta-sweep.md.

| cell | grid points, vorcc's integration against NLDM (share of 1% or 0.5 ps) | grid points, ccs_ceff against NLDM (share of 1% or 0.5 ps) | ccs_ceff against `vorcc ccs-point`, worst |
|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | 0.0006 | 0.001 | 0.001 ps |
| sky130_fd_sc_hd__a221oi_1 | 0.0005 | 0.000 | 0.001 ps |

At the smallest grid load (0.0005 pF) ccs_ceff does not use the vectors. Its reduced load's near capacitance (99.9% of it) lies just below the axis, so it hands the arc to the NLDM tables. The sweep finds these 51 points per edge of a221oi_1 and 9 of clkbuf_8 by moving every vector 50 ps and seeing which figures follow, and its page lists them apart. The grid columns above count only points timed from the vectors.

The ctest opensta_ccs_point repeats the comparison with ccs-point at one off-grid point of clkbuf_8 (0.18595 ns, 0.0156 pF) in every CI run, and the ctest opensta_ccs_calculators runs dmp_ceff_elmore, ccs_ceff and prima on both cells with a 20 fF, 300 ohm SPEF load and fails on any error or warning or a delay or slew that is not positive.

| cell | edge | dmp_ceff_elmore delay (ns) | ccs_ceff delay (ns) | prima delay (ns) |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | rise | 0.14304 | 0.14237 | 0.14125 |
| sky130_fd_sc_hd__clkbuf_8 | fall | 0.17214 | 0.17161 | 0.16795 |
| sky130_fd_sc_hd__a221oi_1 | rise | 0.73177 | 0.73141 | 0.73935 |
| sky130_fd_sc_hd__a221oi_1 | fall | 0.19167 | 0.19129 | 0.20006 |

These figures come from `python3 tests/sta/ccs_calculators.py` on commit 2f54da4 at a 0.1 ns input slew. No transistor-level run on the same RC load exists yet, so they show that the three calculators agree, not which is right.

## Receiver capacitance

receiver_capacitance1 is the charge into the input pin from the start of the ramp to the input's delay threshold, over that voltage step. receiver_capacitance2 is the charge from the threshold to the end of the ramp, over the rest of the swing. Both are indexed by the input slew of the arc's grid and are taken at the grid's smallest load, in the slowest side state of each input edge. The Miller charge that flows after the ramp has ended is not in either value.

ReceiverCapacitance.MatchesResistorDrivenEdges compares them at 0.65 ns with a second ngspice run on clkbuf_8's schematic, in which a 110 kohm resistor drives A from a step. C1 is the linear capacitor that gives the same 0 to 50% time behind that resistor, and C2 the one that gives the same 50% to 90% time.

| figure | characterised (fF) | resistor run (fF) | difference |
|---|---|---|---|
| C1 rise | 3.526 | 3.551 | −0.7% |
| C1 fall | 2.610 | 2.652 | −1.6% |
| C2 rise | 3.306 | 3.228 | +2.4% |
| C2 fall | 4.211 | 4.479 | −6.0% |

The test bound is 8%. Rise and fall differ by 26% in C1 and 21% in C2 at this slew, each against the larger of the two, so a swapped edge or a factor of 2 fails it.

## Points that no fit saw

`vorcc unseen` simulates a fixed list of points in tests/cases/unseen/, at 30% and 70% of the logarithmic span of the first, middle and last intervals of each axis, where no grid point or refinement midpoint lies. Every side state is simulated and the slowest is the reference. NLDM values are bilinear lookups. CCS values follow OpenSTA: at each output level the times of the four neighbouring vectors are weighted bilinearly, linear in slew and load, and the reference time is linear in slew. Because every vector meets the levels at its table's own times, the CCS and NLDM figures of every point agree within 0.01 ps, the resolution of the per-point tables.

The rows unseen_points_clkbuf_8 and unseen_points_a221oi_1 hold the worst of these errors for each cell, as a share of 5% or 2 ps. They read 0.178 and 0.422 in `signoff run signoff/vorcc.toml` on commit 2f54da4, and the per-point tables are in unseen-clkbuf_8.md and unseen-a221oi_1.md. The sweep's ccs_ceff figures at the same points, against the same ngspice values, are in the last column.

| cell | points | worst NLDM error (share of bound) | worst CCS error by vorcc's integration | worst ccs_ceff error |
|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | 18 | 0.178 | 0.178 | 0.178 |
| sky130_fd_sc_hd__a221oi_1 | 90 | 0.422 | 0.422 | 0.421 |

## What was not run

signoff does not simulate output_current or receiver_capacitance, and says so in its notes. The checks above are the project's own. No path has been timed with these vectors yet, and no transistor-level run has been made on an RC load, so the CCS figures on a resistive wire are compared between the three OpenSTA calculators only. Receiver capacitance is tabulated by slew only, at the smallest load, and its dependence on the pin's own output load is not measured.
