# vorcc

vorcc characterises sky130_fd_sc_hd standard cells from their Magic RC extractions. Each cell is extracted with Magic, and every net's capacitance is checked against Magic's C-only extraction. vorcc then runs ngspice 45 on the extracted netlist, writes CCS Liberty one file per cell and merges the cells into one library. ngspice is the reference for every number in the library, and OpenSTA and Yosys read what vorcc writes.

Five cells are characterised and in the library: sky130_fd_sc_hd__clkbuf_8, sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__mux2i_2, sky130_fd_sc_hd__fa_2 and sky130_fd_sc_hd__sdfrtp_1. The combinational cells' Liberty holds NLDM delay and slew tables, CCS output_current vectors and receiver capacitance, `when` groups for every arc with more than one side state, pin capacitance, leakage and internal power, pg_pin groups and function strings. Their kit medians, grids, budget and sign-off figures are in doc/results/cells-mux2i-fa.md, and the first two cells' extraction study is in doc/results/first-cells.md.

sky130_fd_sc_hd__ebufn_4 is characterised as well, with three_state_enable and three_state_disable groups, but it is left out of the library because its default tables miss the kit median (14.6% against 10%). Its committed cell file is rebuilt in CI and checked by its own unseen-point bench, and doc/results/ebufn_4.md gives its figures. The pending list gives its figures.

sky130_fd_sc_hd__sdfrtp_1, the scan flip-flop with an asynchronous active-low reset, has clock-to-Q and clear groups, setup, hold, removal and minimum pulse width tables, and its ff group. Three of its timing check tables are left out and stand in the pending list, its recovery table among them. doc/results/sdfrtp_1.md gives its figures.

The stage solver that will time a driver, the RC network of its net and the receiver pins on it has its SPEF reader, its transient core and its stage cases, and the library carries the output capacitance that its driver needs. Still to come are the solver's CCS driver and C1/C2 receivers, the path studies, and the propagation of threshold variability by Weighted Monte Carlo, which will let you read the tails of a path's delay as well as its nominal value. Each part that is not built yet stands as a row in the pending list.

## Timing groups

Each input gets one timing group per timing sense to each output it can switch. A non-unate pin pair, such as S to Y of mux2i_2 or every input to SUM of fa_2, is written as the kit writes it, one positive_unate and one negative_unate group. Each group's entries are the slowest of the side states of its sense, and its slews come from the same state.

An arc with more than one sensitising side state also gets `when` groups beside its default group, each with `sdf_cond`, its own NLDM tables and CCS vectors on the default's grid. States whose delay and slew tables all lie within 2.5% or 1 ps of each other share one group, whose `when` is their OR. A merged group holds the slowest of its states, which is what signoff judges it against. The midpoint refinement judges every group of an arc, so a state that needs a finer grid refines the grid of its whole arc. Internal power has one group per side state, as the next section describes.

Where two states' delays lie within 2.5% or 1 ps of the slowest, their slews can still differ by more than that, and the slowest state can change across an interval. The refinement and the unseen points then accept a slew anywhere between the tied states' slews, while a delay is always judged against the slowest state.

A cell is judged against the kit on its default groups only. doc/results/when-states.md gives the kit median of each state's own tables and names the state that lies closest to the kit, for the record.

## Internal power

An entry of an internal_power table is the internal energy of one input edge at that slew and load, in the case whose delay fills the timing table. It is the energy drawn from VPWR and VPB from the start of the input's ramp to the end of the run, less the static draw of the state before the input's midpoint and of the state after it, less VDD times the charge that a rising output's load takes from the supply. The static draws are those of the cell's own leakage runs of the two states (a flip-flop's with its stored value). A released output's deck holds the output against the pull resistor until the edge, which the leakage runs lack, so there the deck's own draw at the ramp's start stands for the state before. A release runs until the pull resistor has brought the output within 0.5% of VDD of its rail, because the supply keeps drawing while the output moves through the driver's own capacitance to VPB. ebufn_4's release from low comes to -25.8 fJ at the rail against -20.1 fJ once its move was timed (0.0152 ns, 0.203 pF, power bench on commit 7493f8c, on the tables of whole run 7493f8c). A run ends once every output has settled within 0.5% of VDD of its final rail. The supply may still be charging the load then, and that current goes into the load, so the rest of the event adds nothing to the internal energy as long as the cell's internal nodes have settled with its outputs. fa_2's have not, so a run of a cell with several outputs also waits until the supply draw has fallen below 1 uW. fa_2 still draws 18 uW 0.1 ns after SUM has settled (a 20 ns ngspice run of the power bench's deck on commit da8e261), and at 0.1225 ns with 0.5 fF on each output, A rising with B high and CIN low came to 22.86 fJ in its groups without the rule (whole run 034c8c2) and comes to 27.44 fJ with it (whole run 7e1529f), against 26.54 fJ in the power bench. The runs of the single-output cells end at their output's settling, and their power benches, which run three times as long, lie within the bound. A flip-flop's internal nodes keep drawing about 1 nW, falling as 1/t, as they settle through subthreshold currents, which adds about 0.04 fJ for each doubling of the run (an SCE edge of sdfrtp_1, rerun alone to 100 ns). A flip-flop's measured edges start 2 ns after its preset has let the output settle, because the preset's own supply draw is still tens of uW there.

Each side state of a combinational pin pair has its own internal_power group under its own `when`, because the states of one pin pair can differ in energy by a factor of four (mux2i_2's A1 rising with A0 and S high draws 1.09 fJ against 4.96 fJ with A0 low, at 0.348 ns and 0.78 fF, in the power bench on commit 849a814). No group without `when` is written beside them, since OpenSTA would average it in with the others. A flip-flop's clock arc has one group, that of its slowest case. Its clear has one group for each side state, under its own `when`, because sdfrtp_1's RESET_B falling draws about half as much again with CLK high as with CLK low (41.8 fJ against 27.3 fJ at 1.217 ns and 0.112 pF, power bench on commit bf012b1). A three-state pin has one group for each side state, as the section on three-state outputs describes.

An input edge that moves several outputs (A, B or CIN of fa_2 with the other two unequal moves COUT and SUM) is one event, and a power tool adds the internal power of every output that toggles. Each of those outputs' groups therefore holds the event's energy at its own load less (n - 1)/n of the event's energy with every output at the smallest load index, for n outputs moved. The groups of one event add up to its energy wherever each output's load adds its own part. In every run the outputs other than the timed one carry 0.5 fF, the smallest load index of fa_2's tables.

## Three-state outputs

A three-state output names its condition in cells/CELL.toml (`three_state = "TE_B"` on Z of ebufn_4), and the Liberty pin carries `three_state` with it. Each input of the condition gets a three_state_enable and a three_state_disable group, beside the combinational groups of the side states in which the driver is on. An enable or disable group has no `when` groups, because each side state gives it one output edge.

| group | deck | delay | slew |
|---|---|---|---|
| three_state_enable | decks/three_state_enable.sp: the output is held at the other rail through a switch that opens at half the input edge's start time, before the edge | input 50% to output 50% | 20% to 80%, with CCS vectors as for a combinational group |
| three_state_disable | decks/three_state_disable.sp: a pull resistor (10 kohm) to the rail opposite the driven level | input 50% to the output moving 10% of VDD from its level at the edge's start | none (scalar zero), and no vectors |

A release from a low output is the disable group's rise table (0 to Z), and a release from a high output its fall table. The pull resistor and the 10% are given once, in the template, and vorcc reads them from there. The enable deck never holds the output through a resistor, because a 10 kohm hold resistor against the driver settles at 78.7% of VDD and the 80% level would never be crossed.

The output's `capacitance`, `rise_capacitance` and `fall_capacitance` are measured with the driver off, as charge over swing with the output driven by a ramp in every state that turns the driver off. Where the driver is off, the truth table check pulls the output to either rail through the disable deck's resistor and fails unless it follows within 10% of VDD.

OpenSTA adds a three-state driver's own pin capacitance to the load of the net it drives, and the kit's ebufn tables hold their Z capacitance in the load index (their first index is 0.5 fF plus 5.204 fF). vorcc's tables of a three-state output therefore take the kit's ideal loads (those of its internal_power tables) plus the output's own capacitance as their load index, and each run is loaded with the index less that capacitance, the rise capacitance for a rising output and the fall capacitance for a falling one. The output_current vectors and the internal energy are those of the whole index, so that OpenSTA's integration and its switching power count the own capacitance once. signoff's arcs check loads each run with the whole index instead, which is why a row of the pending list starts with `tool:`.

## Flip-flops

A flip-flop names its ff group in cells/CELL.toml (`[ff]` with `clocked_on`, `next_state` and `clear`), and its output's function is the state variable (IQ). Before any table is measured, a stored-value check clocks every data state in from either stored value, and holds the clear over a clock edge, and fails the cell unless the output follows the ff group.

Every flip-flop deck starts from DC with the clear asserted, so the stored value is 0 without any guess of the latch nodes. A preset sequence then releases the clear at 0.05 ns, stores a 1 with a clock edge at 0.3 ns where the case needs one, and moves every input to its level for the measured phase at 0.6 ns. decks/sequence.sp gives each input its levels at these steps and two ramps of its own after them. The measured phase starts once the output has settled from the stored edge, which the cell's `window_kohm` sizes, and every measured point checks that the output sits within 0.5% of a rail when its edge starts.

| group | pin to pin | cases | deck |
|---|---|---|---|
| rising_edge, non_unate | CLK to Q | every data state, each giving the edge its next_state makes | Q preset to the other value, then CLK rises |
| clear, positive_unate | RESET_B to Q | every state of CLK, D, SCD and SCE | Q preset to 1, then RESET_B falls |

Each table entry is the slowest case at that point, as for a combinational group, and the groups carry output_current vectors. A clear group holds cell_fall and fall_transition only. Neither timing group has `when` groups, as the kit writes none, so signoff judges each against the slowest case. Internal power is written as Internal power describes: the clock's from its slowest case, the clear's for each side state. OpenSTA times clear arcs only with `sta_preset_clear_arcs_enabled` set.

The timing checks are found by bisection. A trial passes when the stored value is right (the output ends within 10% of the right rail) and the delay from the related edge to the output's last crossing of its delay threshold is at most 10% above the settled delay, the delay of a trial far from the check. A check whose output must not move (removal) passes when the output never reaches its delay threshold. Each check, its side states and its `when` are given in the table below. The output is loaded with 5 fF.

| check | pin | related pin | edge of the trial | cases | when |
|---|---|---|---|---|---|
| setup_rising, hold_rising | D | CLK | D before (setup) or after (hold) CLK rises | SCD low and high | !SCE |
| setup_rising, hold_rising | SCD | CLK | as for D | D low and high | SCE |
| setup_rising, hold_rising | SCE | CLK | as for D, with D and SCD unequal | D high and SCD low, and the reverse | (!D&SCD) \| (D&!SCD) |
| recovery_rising | RESET_B | CLK | RESET_B released before CLK rises, storing a 1 | every data state that stores a 1 | |
| removal_rising | RESET_B | CLK | RESET_B released after CLK rises, Q staying at 0 | as for recovery | |
| min_pulse_width | CLK | CLK | a high pulse (rise_constraint) or a low pulse (fall_constraint), storing a 1 | as for recovery | |
| min_pulse_width | RESET_B | RESET_B | a low pulse (fall_constraint) from a stored 1 | CLK low and high | |

The offset is measured between the 50% points of the two edges, or of a pulse's two edges. A pulse narrower than its own ramps becomes a triangle whose 50% points are the pulse width apart. Each search first runs the top of its range, which gives the settled delay and must pass, then the bottom, which must fail. An end that does not hold moves out by the range's width, doubled each time, at most twice. At most 18 halvings then bring the bracket within 0.25 ps, and the table holds the passing end. Each entry is the largest value of its cases. The kit's 3 by 3 grids (1 by 3 for pulse widths) are refined like the delay tables. Each pass checks the geometric midpoint of every interval of the pin's slew at every related slew, and the midpoint of every cell between, each searched near the table's own value, a tenth of it or 20 ps either side. A miss between related slews splits the related interval, and a miss at a related slew the pin interval. A table whose search or refinement fails is left out of the Liberty and listed by name in the result file.

The pin capacitance, the receiver capacitance and the internal power of each input come from runs of that input alone, in the states where its edge moves no output, and are the means over those states. RESET_B is held inactive in every such state except RESET_B's own, and the clock's states store the value that its rising edge clocks in. Leakage is given for every input state with each stored value it allows (48 states). Each state is held for 200 us with gear integration before the supply current is read, because the node between two off devices of a stack settles through subthreshold currents over microseconds.

The flip-flop's special_nfet_01v8 devices have no model in the combined set that decks/header.sp loads, so every deck of a netlist that instantiates them also includes their tt model files from the kit's libs.ref, and the files' hashes join the cache key.

## Output capacitance

Every timing group that carries output_current also carries the output's own capacitance C_out of each edge it writes, as the float attributes `vorcc_c_out_rise` and `vorcc_c_out_fall` in pF, which the library header declares with `define`. An output_current vector holds the cell's own capacitance charged at the rate of the lumped load it was measured into, so a stage driver that takes the current from the vectors must take C_out out of them and place it at the driver pin. OpenSTA and Yosys read the attributes without a warning and do not use them.

C_out is ngspice's small-signal capacitance of the output at 0.5 GHz, minus the imaginary part of the current of a source that holds the output, over 2 pi f. The inputs sit at the levels that the edge leaves them at, and the output is held at the midpoints of ten equal steps from 0 to VDD. The mean over the ten is C_out of that final state, and a group's C_out of an edge is the mean over the final states of its cases that make the edge. One more run holds the output at VDD/2, and the cell fails unless the output drives more than 1 uA toward the edge's final level there, so a state that leaves the wrong transistor on cannot pass. A flip-flop's latches have two operating points, so a transient preset first leaves each final state stored, and its AC runs start from the levels of every transistor gate at the end of that preset (`.nodeset`).

| cell | group | C_out rise (fF) | C_out fall (fF) |
|---|---|---|---|
| clkbuf_8 | A to X | 11.42 | 14.70 |
| sdfrtp_1 | CLK to Q (rising_edge) | 1.73 | 2.66 |
| sdfrtp_1 | RESET_B to Q (clear) | | 2.25 |

These come from whole run 573b913 (2026-12-20 22:07 UTC, `make characterise JOBS=8`), in which every point was found in the cache. The ctest OutputCapacitance.MatchesFullSwingChargeOnClkbuf8 computes the figure a second way on clkbuf_8's schematic netlist. It forces the output from rail to rail with a 1 ns ramp and back, with the input at the edge's final level, and takes half the difference of the two charges over the swing, since the on transistor's current cancels between the two ramps. Run on commit 3f4fe63 (2026-12-20), it gave 6.52 fF rising and 7.72 fF falling against the AC figures of 6.56 and 7.77 fF on that netlist, and it holds the two within 5%, which catches a factor of 2 and a swapped edge, since the two edges differ by a fifth.

## Stages

A stage is one driver arc, the RC network of the net that it drives and the receiver pins on that net. The network comes from SPEF and is kept as nodes, resistors and capacitors to ground, so a mesh is read as readily as a tree. The reader takes the part of IEEE 1481 that OpenROAD's OpenRCX writes: the units, `*NAME_MAP`, `*PORTS` and `*D_NET` with `*CONN`, `*CAP` and `*RES`. A coupling capacitor is grounded at the node of the net being read, and the net's total coupling is kept beside it. The reader fails with the file and line, and returns no net, on a garbled or missing unit, a node that is not on its net, a resistor of zero or negative value, a negative capacitor, a net without a driver or with two, a node with no resistor path to the driver, and a missing `*END`.

The transient core solves the network by modified nodal analysis with Eigen's sparse LDLT and the trapezoidal rule. A local truncation error estimate sets each step within 1e-6 V plus 1e-6 of the node voltage, so that the error of an edge stays below 0.1% in delay and slew. Every time point of a source's table is a breakpoint, and a source can ask for a switch during the run, which the next issue uses for the receivers' change from C1 to C2. A source whose current depends on its own node voltage is solved by Newton iterations. The run stops once every watched node has crossed its last level, or fails after a fixed count of steps. So far it is driven by current steps, ramps, piecewise-linear currents and Norton sources only, and its unit tests hold it to 0.1% of the closed forms of a one-pole RC step and a two-section ladder.

tests/cases/stage/make_cases.py writes the stage cases, a SPEF file and a Verilog netlist of the receivers for each, and each file it writes says so. The ctest stage_cases_generated fails when a committed case differs from what the script writes, and the ctest opensta_reads_stage_spef reads every case into OpenSTA with the committed Liberty and fails on any warning or error, or when the net's wire capacitance or loads differ from the case.

| case | net | drivers |
|---|---|---|
| ladder_100r_20f | 10 sections, 100 ohm and 20 fF in all, into a clkbuf_8 input | every driver of the six cells |
| ladder_500r_50f, ladder_2000r_100f | 10 sections of 500 ohm and 50 fF, or 2 kohm and 100 fF | every driver but a221oi_1's |
| ladder_500r_40f, ladder_2000r_40f | the same resistance with 40 fF of wire, 44.25 fF with the receiver | a221oi_1 |
| lone_load | 0.5 fF on the driver pin | every driver |
| tree_three | a trunk and three branches, to mux2i_2 S, fa_2 CIN and sdfrtp_1 D | every driver |
| receiver_c2 | a 1.6 fF net to ebufn_4 TE_B, fa_2 A and clkbuf_8 A, the three pins whose C2 exceeds C1 the most | every driver |

A stage whose load lies beyond the driver's tables has no defined answer, so each case's total load, wire and receiver pins together, stays within the max_capacitance of every driver it names (54.94 fF for a221oi_1), which the unit test SpefStageCases.LoadsWithinDriverLimits checks against the committed Liberty.

## Internal power in OpenSTA

OpenSTA 3.1.0 computes an instance's internal power output by output. Each internal_power group of an output is looked up bilinearly at its related pin's slew and the output's load, and the mean of its rise_power and fall_power energies is taken. The groups of the output are weighted by the related pin's transition density times the probability that the related pin toggles the output, normalised over the output's groups, and the result is multiplied by the output's own transition density, which OpenSTA propagates through the output's function.

A group's `when` plays no part in its weight, so the groups of one related pin are weighted equally. With B and CIN at random this is exactly the mean over the side states, since each of fa_2's two groups of A to SUM holds in half of them. With B and CIN held, OpenSTA still averages the two groups, where a tool that reads `when` takes the one that holds. Case analysis does not reach the activities either, so a held pin must also be given no transitions and its level as its duty with `set_power_activity`.

The ctest opensta_internal_power toggles A alone and compares OpenSTA's internal power of the instance with its own figure, within 0.5%. That figure is the mean, over the side states with their probabilities, of the sum over the outputs that the edge moves of the mean energy of the group whose `when` holds. The ctest also fails when a wrong reading (one edge alone, one output left out, or an output that does not move counted) lies within 0.5% of its figure. Each slew and load lies off the grid, in the last interval of every table looked up. The points with B and CIN held are listed misses that print their figures and do not fail, because of the averaging above. tests/cases/sta/internal_power_case.lib holds a deliberate double count, and the ctest fails unless its edge that moves both outputs is refused against the energy that internal_power_case.toml gives for it.

## Requirements

These tools must be installed on the machine before you build. vorcc does not install them.

| tool | version | used for |
|---|---|---|
| ngspice | 45 | every simulation |
| Magic | 8.3 | RC extraction of the kit layouts |
| OpenSTA (`sta`) | | reading the written Liberty |
| Yosys | | reading the written Liberty and mapping a design with it |
| netgen | | the LVS match of each extraction against the kit schematic |
| sky130A PDK | | device models, layouts and the shipped tt Liberty, found in `$PDK_ROOT` |
| `signoff` | | the project's sign-off command |

The build needs a C++17 compiler, CMake and these libraries. All of them come from Debian, and `make` installs any that are missing when you run it as root.

| library | Debian package | used for |
|---|---|---|
| Eigen | libeigen3-dev | linear algebra (the least-squares fit of the CCS vectors) |
| Boost | libboost-dev, libboost-program-options-dev, libboost-json-dev, libboost-random-dev | command line, result files, seeded random numbers |
| GoogleTest | libgtest-dev | unit tests |
| toml++ | libtomlplusplus-dev | the cell descriptions in cells/ |
| OpenSSL libcrypto | libssl-dev | SHA-256 keys of the result cache |
| gnuplot | gnuplot-nox | the error histograms as PNG under build/ |

## Building and testing

You need exactly two commands, run from the repository root.

```
make
```

`make` installs missing Debian packages (as root), builds vorcc, extracts the cells with Magic and checks every net's capacitance against Magic's C-only extraction, reads the header of the shipped tt Liberty and characterises every cell built so far. It writes build/lib/tt/vorcc_tt_025C_1v80.lib. The per-cell files go to build/cells/tt/ and their result files to build/results/tt/. Each per-cell file is a library of its own, named after the cell and the operating conditions (library sky130_fd_sc_hd__clkbuf_8__tt_025C_1v80), with the kit's header and the templates that its tables name, so OpenSTA and Yosys read it alone. `vorcc merge` takes the cell group of each into the merged library. The ctest cell_files_read_alone reads each committed cell file alone in OpenSTA and Yosys, and fails on a crash, an error or a warning, or when the file does not give exactly its one cell. Parallel ngspice runs default to the core count, and `make JOBS=4` sets them.

```
make test
```

`make test` runs everything that CI runs. It builds vorcc, extracts the cells, runs the unit tests with ctest (some of which simulate the extracted netlists), rebuilds the fixed CI sample (sky130_fd_sc_hd__clkbuf_8 and sky130_fd_sc_hd__ebufn_4) into build/rebuilt/, merges the library from the committed cell files in lib/cells/tt/, runs `signoff run signoff/vorcc.toml` and prints the pending list. The committed files of the cells left out of the library are merged into build/left_out/tt/vorcc_tt_025C_1v80_left_out.lib, which their own checks read. It stays out of build/lib/, because signoff reads every library there. CI runs `.ci/run`, which installs the Debian packages, calls `make test`, prints the wall time of each step and fails when a row of the pending list excuses an accuracy check.

## The vorcc command

make calls these subcommands, and you can run them yourself from build/cmake/vorcc.

| subcommand | does |
|---|---|
| `header` | reads the thresholds, units, operating conditions, driver waveform and index grids of the shipped Liberty into build/header/tt.json |
| `characterise` | simulates the cells and writes one Liberty file and one result file per cell |
| `merge` | writes one library of the cell groups of the given cell files, behind the header that vorcc writes from the kit's |
| `publish` | copies the cell files of a whole run to lib/cells/tt/ with a line above the cell group that names the run |
| `unseen` | checks NLDM and CCS at the points in tests/cases/unseen/ against direct ngspice runs, each listed timing check against a direct search, and every written vector against its own NLDM entry; signoff runs it as a bench |
| `power` | checks every internal_power table at the points in tests/cases/power/ against direct ngspice runs of each input edge, and writes those points from a library with `--make-points`; signoff runs it as a bench |
| `ccs-point` | prints the delay and slew of one CCS arc at one slew and load, integrated as OpenSTA 3.1.0 does |
| `report` | writes the Markdown results in doc/results/ from a run's files (first-cells, cells, when-states, kit-median, histograms) |

## Sign-off

signoff/vorcc.toml configures `signoff`. It includes the locked signoff/vorcc.limits.toml, which names the kit, the tt corner and the six cells of the library. signoff simulates build/extracted/CELL.spice, the same netlist that vorcc characterises, after matching it against the schematic. It also runs one unseen-point bench for each characterised cell, which judges every timing group, default and `when`, against the states it allows, and holds each figure to its unseen_points and ccs_grid rows. The bench of a cell left out of the library reads the library of the cells left out, and a three_state_disable group, which signoff's arcs check does not simulate, is judged there on its delays. One power bench for each cell holds its internal_power tables to the internal_power row of that cell (see Internal power bench). Its report is build/signoff/vorcc/report.json.

The last line of `signoff run` decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in the pending list, so `make test` passes but the library is not signed off. SIGNOFF FAIL fails `make test`.

## Internal power bench

`vorcc power` compares every internal_power table of a cell with direct ngspice runs, and signoff runs it as a bench for each of the six cells. The spec row of every cell must hold, that of ebufn_4 as well, which is left out of the library for its kit median alone. An event is one input edge in one side state, and on the flip-flop in one stored value as well. Each event runs the characteriser's own deck and stimulus, the enable and disable decks included, with a load on every output at once. A three-state output's deck load is its load index less the library's capacitance of the pin, as for a timing table.

The library's figure of an event is what a power tool adds for it. It is the sum, over every output that the event moves, of that output's internal_power group related to the pin whose `when` holds in the state, or of the group without `when` where none holds. Each output adds its rise_power where it rises and its fall_power where it falls, looked up bilinearly at the slew and at that output's own load. A three-state output adds rise_power for the edge that raises it or releases it from low, and fall_power for the other, as the characteriser writes them. An input's own table, which only the flip-flop carries, is judged against the mean energy of the quiet events that Flip-flops defines for the table. The bench fails on a state that no group allows, on a missing table and on a table that no event reaches.

### Reference energy

The energy of an event is the supply energy of VPWR and VPB from the start of the input edge to the end of the window, less the static draw of the state before the input's midpoint and of the state after it, less VDD times the charge that each rising output's load takes. The bench takes these parts with a window rule and integrals of its own.

| part | how the bench takes it |
|---|---|
| window | three times the characteriser's first window (slew / 0.6 + 0.3 ns + 5 x window_kohm x (load + 5 fF)) after the edge start, with the same largest time step (that first window over 300, at most 20 ps) |
| settling | the mean draw of the two halves of the window's last quarter, counted from the input's midpoint, may differ by at most 0.3% of the event's energy or 0.06 fJ, times the time since the midpoint; a window that misses is doubled, at most four times |
| static draw before | the mean draw over the last quarter of the quiet stretch before the edge, which must have settled by the same rule |
| static draw after | the mean draw over the window's last quarter |
| load charge | the integral of the load's current, scaled from the deck's load to the load index, so that a three-state output's own capacitance is included; a released output's load is charged by the pull resistor and is not taken off |
| integrals | trapezoids over ngspice's own time points |

The rule compares means rather than samples, because the trapezoidal rule's ringing moved the draw of fa_2's runs by about 10 nW from one step to the next (commit c921058), far above a leakage of tens of pW. The step is the characteriser's own. In a study of 16 events of fa_2's A at two points on the tree of commit c921058, with a window four times the first one, the energies at that step lay within 0.9% of those at a step eight times finer, and at a step four times finer within 0.1%. Its 0.06 fJ floor lies above the 0.028 to 0.038 fJ that a221oi_1's subthreshold tails kept at every window from 50 to 250 ns (its bench's grown windows on commit dc732d2, rerun alone), since their draw falls roughly as 1/t and no doubling settles them.

A flip-flop's edge starts later than the characteriser's, by one more settling allowance (5 x window_kohm x (load + 5 fF)) and by 2.5 ns at least, because at the characteriser's start the supply still carries the preset's output edge and input steps. In a deck of sdfrtp_1's bench on commit 45485bb (SCD rising in !CLK&!D&RESET_B&!SCE with a stored 1, its edge moved to 15 ns in a copy of the deck), the mean draw was 31 uW from 0.4 to 0.6 ns after the preset's last input step, 6 uW from 0.6 to 0.8 ns and 7 nW from 2.4 to 4.4 ns.

### Judging

Each figure is |library - ngspice| / max(5% of |ngspice|, 0.5 fJ), and `worst_of_bound`, the bench's last figure, is the worst of them. The row's limit is 1. The 0.5 fJ floor is the reference's own spread between two window lengths. In runs of every point of the six cells with windows of three and of six times the characteriser's first one (`--window-factor 3` and `6` on commits 45485bb and 722f989, which differ only in the flip-flop's edge start, 2026-12-21), no event's energy moved by more than 0.45 fJ (ebufn_4, TE_B rising with A high at 1.351 ns and 0.203 pF, -107.75 against -107.30 fJ), none below 10 fJ by more than 0.24 fJ (a221oi_1, A1 rising in A2&!B1&!B2&!C1 at 0.229 ns and 0.74 fF, 5.02 against 5.26 fJ), and none above 10 fJ by more than 1.1%.

The bench prints the worst event with its cell, pin, state, edge, slew, loads and both energies, then `events` and the other counts, the worst of the events and of the input tables, and `worst_of_bound`. With `--report FILE` it writes a Markdown table of every figure and every quiet event, and it always keeps power_figures.csv in its work folder.

### Points

| file | holds |
|---|---|
| tests/cases/power/CELL.toml | the generated points of a cell, written by `vorcc power --make-points` from the library's tables, with the rule in its header |
| tests/cases/power/issue_points.toml | grid points at which the published tables were found to miss ngspice, a test input written here, each naming its cell |
| tests/cases/power/clkbuf_8_integ.sp | the deck of ngspice's own integrals that a ctest compares with the reference energy |
| tests/cases/power/power_case.lib | a made-up two-output cell for the unit tests |

Each table gives the geometric midpoints of the first, middle and last intervals of its slew and load axes. A table whose point runs more than 12 events takes the first and last intervals alone, one of more than 24 the last alone, and a flip-flop's table one step fewer, so that sdfrtp_1's bench stays within its time. The other outputs of a point take the midpoint of the mirrored interval of their own loads, so fa_2's points load its outputs unequally except at the middle interval. Write the points again after you publish new cell files:

```
build/cmake/vorcc power --cell sky130_fd_sc_hd__fa_2 --liberty build/lib/tt/vorcc_tt_025C_1v80.lib \
  --make-points tests/cases/power/sky130_fd_sc_hd__fa_2.toml
```

To run the bench outside signoff, give it the extracted netlist and a work folder. Without `--model-header` it loads the project's own model header.

```
build/cmake/vorcc power --cell sky130_fd_sc_hd__clkbuf_8 --points tests/cases/power/sky130_fd_sc_hd__clkbuf_8.toml \
  --listed tests/cases/power/issue_points.toml --liberty build/lib/tt/vorcc_tt_025C_1v80.lib \
  --header build/header/tt.json --netlist build/extracted/sky130_fd_sc_hd__clkbuf_8.spice --dir build/power/clkbuf_8 \
  --jobs 2 --floor 0.5 --report build/power/clkbuf_8.md
```

The ctest PowerReference.MatchesNgspiceIntegrals runs the reference on clkbuf_8's schematic netlist at 0.122474 ns and 0.0213205 pF and compares it with the energy that tests/cases/power/clkbuf_8_integ.sp computes from ngspice's own `.meas tran ... integ` of the supply and load currents. On commit 722f989 it gave 30.3952 fJ against 30.3958 fJ for a rising input and 37.2403 fJ against 37.2458 fJ for a falling one. It holds the two within 1%, which catches a factor of 2 and a swapped edge, since the two edges differ by a fifth. PowerReference.HandCalculationOnASmallCase checks the parts on a made-up waveform. The bilinear lookup itself is tested by TableModel.OffGridInBothAxesAndLastInterval, and PowerJudge.SumsEveryMovedOutputAtItsOwnLoad checks that the bench sums the right groups, edges and axes.

doc/results/internal-power.md gives the figures of the bench on the published tables.

## Pending list

signoff/pending holds everything that is not met or not built yet, one row a line: a key, then the reason in plain words. Keys that start with `vorcc:` follow `signoff help` (vorcc:CHECK:ITEM). A cell that is not in the library yet stands as vorcc:liberty:CELL/tt/present. Keys that start with `unbuilt:` are the project's own and name a part that does not exist yet. Keys that start with `synth:yosys_map:` name a kind of cell that the Yosys mapping check finds missing from the library, and the ctest yosys_map_library fails unless they are exactly the kinds it finds. A key `left_out:CELL:TABLE` names a timing check table that the characterisation left out of the cell's Liberty, with the error that kept it out. A key that starts with `tool:` records where signoff cannot judge the design as built, and its reason names the own check that stands in. A row under which nothing fails must be removed.

An accuracy gate never stands in the list. `.ci/run` fails when a row names the reference check, the arcs check or one of the accuracy rows (unseen_points, ccs_grid, internal_power, playback, stage_error, path_error, path_sigma, global_sharing).

## Repository layout

| folder | contents |
|---|---|
| cells/ | one description per cell: pins, directions, function and three-state condition |
| decks/ | SPICE deck templates: the model header, the cell testbench and the three-state enable and disable parts |
| extract/ | the Magic extraction script, its layer setting and the extraction study |
| src/ | the vorcc sources (liberty, spice, characterise, parasitics, stage, report, common) |
| tests/unit/ | GoogleTest unit tests |
| tests/extract/ | unit tests of the extraction scripts, run by ctest |
| sta/ | OpenSTA Tcl, and the sweep of ccs_ceff over every grid and unseen point |
| tests/sta/ | ctests that run OpenSTA's delay calculators and its internal power on the committed cells, and its SPEF reader on the stage cases |
| synth/ | the Yosys mapping check: its design, its script and synth/README.md |
| tests/synth/ | ctests of the Yosys mapping check, on a made-up library and on the merged library |
| tests/cases/ | test inputs that the project writes itself, the unseen points, the power points and the stage cases among them |
| lib/cells/tt/ | the committed per-cell Liberty, copied from a whole run |
| signoff/ | vorcc.toml, the locked vorcc.limits.toml and the pending list |
| doc/ | the design review table and results |

Everything that vorcc writes goes to build/, which is not committed.

## Results

Measured results go to doc/results/ as short Markdown files. doc/results/histograms.md gives the error histograms per arc class, against the kit's tables and against direct runs, and `vorcc report histograms` writes it from a signoff run. Each is headed by the run that made it (commit, date, command and core count), and no figure is given without that run. Plots and waveforms stay in build/. The findings of the design review, with the test or run that covers each, are in doc/design_review.rst.
