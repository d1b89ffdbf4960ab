# CCS on the first cells

vorcc takes the CCS groups from the same transients as the NLDM tables, so every output_current vector and receiver capacitance belongs to the side state that its table entry uses. The vector counts, file sizes and unseen-point figures on this page come from the whole run on commit 8e6da09 (2026-12-20 05:19 UTC, `make lib` with 8 parallel ngspice runs, 3.6 minutes), on the netlists whose capacitance is taken from Magic's C-only extraction, and from `signoff run signoff/vorcc.toml` on the library published from that run (commit 910248f). The unit test figures come from commit c8cee52.

## Output current

Each grid point and output edge gets one vector. It starts at the start of the input ramp and runs to the end of the transient window, which the characteriser grows until the output has settled within 0.5% of the rail. reference_time is the input's 50% crossing on the same time axis, so a fast cell's early current lies before it. The vector keeps at most 20 times, always both ends and the peak, added where the piecewise-linear shape strays farthest from the samples. The values at those times are a least-squares fit to the samples, because sampled values at 20 times lose about 1% of the charge on a sharp edge and the fit keeps it.

The charge under every vector must equal the load's C·V within 1%, or the cell fails. The fit itself keeps the charge that ngspice delivered, so this check fails on a vector that starts late or ends before the output settles, which is the fault it guards.

| cell | vectors | most points in a vector | cell file |
|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | 198 | 20 | 145 kB, committed in lib/cells/tt/ |
| sky130_fd_sc_hd__a221oi_1 | 1326 | 20 | 981 kB, committed in lib/cells/tt/ |

Every vector of both cells met the charge check in that run. The unit test OutputCurrent.SlowestSlewSmallestLoadHoldsTheCharge runs inv_1 at a 1.5 ns slew and 0.5 fF. Its falling vector holds 0.9000 fC against C·V of 0.9 fC, while the part after the input's midpoint holds only 0.129 fC, so a vector that started there would fail by 86%.

## Receiver capacitance

receiver_capacitance1 is the charge into the input pin from the start of the ramp to the input's delay threshold, over that voltage step. receiver_capacitance2 is the charge from the threshold to the end of the ramp, over the rest of the swing. Both are indexed by the input slew of the arc's grid and are taken at the grid's smallest load, in the slowest side state of each input edge. The Miller charge that flows after the ramp has ended is not in either value.

ReceiverCapacitance.MatchesResistorDrivenEdges compares them at 0.65 ns with a second ngspice run on clkbuf_8's schematic, in which a 110 kohm resistor drives A from a step. C1 is the linear capacitor that gives the same 0 to 50% time behind that resistor, and C2 the one that gives the same 50% to 90% time.

| figure | characterised (fF) | resistor run (fF) | difference |
|---|---|---|---|
| C1 rise | 3.526 | 3.551 | −0.7% |
| C1 fall | 2.610 | 2.652 | −1.6% |
| C2 rise | 3.306 | 3.228 | +2.4% |
| C2 fall | 4.211 | 4.479 | −6.0% |

The test bound is 8%. Rise and fall differ by 26% in C1 and 27% in C2 at this slew, so a swapped edge or a factor of 2 fails it.

## Points that no fit saw

`vorcc unseen` simulates a fixed list of points in tests/cases/unseen/, at 30% and 70% of the logarithmic span of the first, middle and last intervals of each axis, where no grid point or refinement midpoint lies. Every side state is simulated and the slowest is the reference. NLDM values are bilinear lookups. The CCS waveform at an off-grid point is built from the four neighbouring vectors, each integrated into its own load, by weighting the times at which they reach the same share of their swing. Weighting the currents themselves smears the four edges together. In a run of `vorcc unseen` on a clkbuf_8 library from an uncommitted tree on 2026-12-19 it gave a fall slew of 0.121 ns where ngspice gave 0.053 ns (1.32 ns slew, 0.6 fF), so that method was dropped.

The signoff rows unseen_points_clkbuf_8 and unseen_points_a221oi_1 hold the worst of these errors for each cell in the library, as a share of 5% or 2 ps. They read 0.338 and 0.422 in `signoff run signoff/vorcc.toml` on the files of commit 910248f. The per-point tables are in unseen-clkbuf_8.md and unseen-a221oi_1.md.

| cell | points | worst NLDM error (share of bound) | worst CCS error (share of bound) |
|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | 18 | 0.178 | 0.338 |
| sky130_fd_sc_hd__a221oi_1 | 90 | 0.422 | 0.365 |

## What was not run

signoff does not simulate output_current or receiver_capacitance, and says so in its notes. The checks above are the project's own. OpenSTA reads the library with no warning, but its ccs_ceff delay calculator has not yet timed a path with these vectors, because the paths are not built. Receiver capacitance is tabulated by slew only, at the smallest load, and its dependence on the pin's own output load is not measured.
