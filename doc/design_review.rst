Design review
=============

Before any design work, the intended flow of vorcc was worked through
concrete failing cases: headroom, range and start-up at the worst corner with
real loads and parasitics, the error paths, and the budgets recounted from the
kit's Liberty. Only faults that could be shown with a case were kept, and the
design carries the fix for each of them. R12 was found afterwards by
measurement, while the assumed kit median of 10% was being checked, and R13
and R14 once the first cells had landed. R22 and R25 came from a reading of the
stage solver's plan, and are listed with the parts of it built so far.

The table lists every finding with the test or run that covers it. Where the
part is not built yet, neither is its test, and the row of signoff/pending that
stands for the part is named instead. The table names tests but does not
record their results, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 10 kohm hold resistor left on Z during the three_state_enable edge of
       ebufn_4 holds Z at 1.417 V (78.7% of VDD). The 80% threshold is never
       crossed, so every rise entry fails and the CI sample fails with it.
     - high
     - Z is set to the opposite rail through a switch that opens before the
       TE_B edge. The pull resistor is placed only in the disable deck.
     - The unit test ThreeStateEnable.BothEdgesReachBothThresholds: both Z
       edges of the enable arc reach both slew thresholds at the smallest and
       the largest load, and with a 10 kohm hold resistor in place of the
       switch every enable point fails and names its deck (Z stops at
       1.407 V, 78.2% of VDD, on the project's extraction). signoff's arcs
       check cannot judge ebufn_4's tables (T4), so it does not cover this.
   * - R2
     - An output_current vector that starts at the input's 50% crossing misses
       the start of the edge. At a 1.5 ns slew and 0.5 fF load on mux2i_2 or
       a221oi_1 the output is already 55 to 62% through its swing, so the charge
       check misses and OpenSTA's ccs_ceff integrates from the wrong voltage.
     - high
     - Each vector starts before the output moves, at the start of the input
       ramp or, where the input's coupling first pushes the output the wrong
       way, where it comes back to its starting level (T1). reference_time
       stays at the input's 50% crossing, and the charge under every vector
       must equal C times the swing it covers within 1%.
     - The charge check in ``vorcc characterise``, which fails the cell when
       any vector misses C·V by more than 1%, and
       tests/unit/test_ccs.cpp: OutputCurrent.SlowestSlewSmallestLoadHoldsTheCharge
       (inv_1 at 1.5 ns and 0.5 fF: the vector holds the charge, and its part
       after the input's midpoint alone misses it by more than half).
   * - R3
     - In the stress case (20% of Vth, about 0.17 V on the hvt PMOS, with
       outliers) an inverter's delay grows from 0.38 ns to 13.3 ns and its 80%
       crossing never comes. A failed measure would fail the whole study.
     - high
     - A variant that does not switch is a measured outcome. It counts in the
       outlier fraction and above every finite delay. The transient window
       first grows by count, and such a sample is timed at transistor level
       only.
     - Not built yet (unbuilt:variability:local_and_stress). A unit test with
       one outlier device, which must be reported as not switching and not as
       an error, comes with the part.
   * - R4
     - A five-stage path makes about 100 device picks per sample. At
       gamma = 0.3 the effective sample size of 100 samples is about 0.9, so
       the weighted sigma collapses and the 2 ps floor passes without meaning.
     - high
     - Sampling is layered (devices into cell populations, populations into
       paths) and the sigma gate runs at gamma = 0. Every weighted figure
       carries its Kish effective sample size, and a figure whose effective
       sample size is below 30 is undecided, which fails its check.
     - Not built yet (unbuilt:variability:wmc_sampler and
       unbuilt:variability:populations). A unit test that feeds degenerate
       weights and must get an undecided result comes with the part.
   * - R5
     - The 0.1% and 99.9% quantiles lie outside the range of 100 samples, and
       10 global rows put the sample global sigma anywhere from 0.57 to 1.31
       of its true value.
     - high
     - The reported distribution comes from at least 1e4 vorcc samples over
       populations with 100 global rows. ngspice runs only the 100 paired
       samples.
     - Not built yet (unbuilt:variability:path_distribution). The sample count
       and effective sample size in the distribution report come with the
       part.
   * - R6
     - The global-only path sigma was to be compared with the sum of stage
       sigmas. With c = 0.5, three PMOS-limited and two NMOS-limited stages
       give 4.36 sigma against 5 (12.8% short), so a correct build fails about
       40% of the time.
     - high
     - The reference is sqrt(aᵀ Σ a), from stage sensitivities measured by
       ngspice and the global covariance, met within 5% over 1e4 samples. A
       unit test checks that every stage of a sample carries its row's
       shifts.
     - Not built yet (unbuilt:variability:global_sharing and
       unbuilt:fault:global_per_stage). The global_sharing spec row and the
       global_per_stage fault come with the part.
   * - R7
     - The first budgets counted 2 side states a point and 70 core-minutes for
       a whole run. Recounted from the kit's Liberty, a point needs 122 runs,
       a whole run about 240 core-minutes, the populations about 12 and the
       100 path samples about 15 (9 s a deck).
     - high
     - The budgets were recounted. CI rebuilds only the fixed sample, runs the
       100 samples on one path, and characterises each variant once per cell
       and arc on one grid.
     - The wall time of each step that .ci/run prints, and the run figures in
       doc/results/first-cells.md.
   * - R8
     - signoff's benches render decks with $SIGNOFF_HEADER, whose text differs
       from the project's header. A cache keyed on the header text misses, and
       signoff repeats every study (19 to 47 more minutes).
     - high
     - The studies run only inside signoff's benches. The cache key is the
       deck body, the netlist text and the resolved model setup (corner,
       temperature, supply and the hashes of the model files), not the header
       text.
     - tests/unit/test_cache.cpp: CacheTest.HitsAcrossHeaderTexts and
       CacheTest.MissesAfterNetlistChange. The studies themselves are not
       built yet.
   * - R9
     - On a 200 um wire, C2 acts only after the receiver's 50% point. A fault
       that never applies C2 leaves the delay unchanged and moves the slew by
       0.46 ps (0.8%), inside the 1% or 0.5 ps tolerance, so the planted fault
       would not fail on a value.
     - medium
     - The playback case is a short net loaded mostly by receiver pins with
       the largest C2 − C1, judged on slew and on the delay of a later
       receiver. It is chosen so that forcing C2 = C1 moves one of these
       figures by at least three times the tolerance.
     - Not built yet (unbuilt:stage:playback and
       unbuilt:fault:c2_never_applied). The playback spec row and the
       c2_never_applied fault come with the part.
   * - R10
     - A sign test that compares both device types at V − shift rejects a
       correct PMOS source (source at 1.8 V) and accepts a reversed one, which
       turns the NMOS to PMOS correlation into −0.5.
     - medium
     - The NMOS is compared at V − shift and the PMOS at V + shift, one device
       of each type.
     - Not built yet (unbuilt:variability:instrumentation). The
       instrumentation unit test comes with the part.
   * - R11
     - In a long ``.control`` loop, 20 points of alterparam, reset and an 8 ns
       transient grew ngspice's RSS from 26.7 to 77.4 MB. Over 3,000 points a
       single run would need 10 to 30 GB.
     - medium
     - Each point saves only the nodes it measures and ends with
       ``destroy all``.
     - tests/unit/test_loop_memory.cpp: LoopMemory.RssFlatOver50Points.
   * - R12
     - The first design assumed that an RC extraction meets the kit median of 10%.
       With the slowest side state, a221oi_1 is 15.4% slower than the kit at
       the median over 160 points (6.1% with a C-only extraction), and
       signoff's sampled points put ebufn_4 at +21.8% and sdfrtp_1 at +16.8%.
     - high
     - An extraction study per cell splits the extracted resistance by layer.
       A layer is left out only for a measured physical reason, never for the
       kit median. Each cell is judged on its default tables, and a cell that
       misses is left out of the library and listed with its median.
     - The extraction study in doc/results/extraction-study.md, and the
       per-cell kit medians in doc/results/first-cells.md.

Found after the first cells landed
----------------------------------

Two faults were found by running the landed tree from fresh clones and
comparing its netlists with Magic's own C-only extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - a221oi_1's RC netlist held 1.6 to 1.8 times the capacitance of
       Magic's C-only extraction on every net that ``extresist`` split (Y
       2.345 fF against 1.369 fF, VNB 6.933 fF against 1.971 fF), because
       ``extresist`` adds each coupling capacitor to both nets' lumped
       capacitance and ext2spice writes that sum to the substrate as well as
       the coupling capacitors. With every resistor shorted the kit median
       was still 13.6%, against 6.3% on the C-only netlist.
     - high
     - The written netlist takes every net's capacitance from the C-only
       extraction, its part to the substrate spread over the net's pieces in
       ``extresist``'s proportions and every coupling capacitor once. The
       extraction fails on any net that misses the C-only extraction by more
       than 1% or 0.01 fF.
     - The conservation check in ``extract/capacitance.py``, run on every
       default and study netlist by make, and tests/extract/test_capacitance.py
       (a net just past each bound, both orders, garbled and missing input,
       and Magic's own inv_1 netlist, which must fail on Y by exactly its
       coupling capacitance).
   * - R14
     - Three of seven fresh clones of one commit failed in the layer split of
       a221oi_1, depending only on the folder's path. ``extresist`` numbered
       and placed the inner nodes of a net differently when the strings that
       Magic held changed length (run folders of 88 characters or more), and
       the jobserver name in MAKEFLAGS and address randomisation moved the
       numbering and the last digits as well.
     - high
     - Magic runs in a scratch folder of fixed name length, on copies of the
       script and tech file under fixed names, with an environment of PATH,
       HOME and PDK_ROOT only and address randomisation off. Nothing is
       retried.
     - The ctest extract_any_folder, which extracts a221oi_1 and clkbuf_8 in
       two checkouts of different length and depth and requires identical
       netlists and Magic files. It fails on the scripts of commit 2fe7fb9.

Found by putting the library in front of OpenSTA
-------------------------------------------------

These cases came from reading the landed library and its cell files with
OpenSTA 3.1.0.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - ccs_ceff and prima stopped on the merged library with ``VDD not defined
       in library vorcc_tt_025C_1v80`` (errors 1700 and 1720), because the
       header had voltage_map entries for the kit's supply names only. With
       ``set_load`` alone ccs_ceff fell back to the NLDM tables, so no run had
       used the vectors.
     - high
     - The written header carries ``voltage_map ("VDD", ...)`` at the
       corner's supply, with a comment that gives the reason.
     - The ctest opensta_ccs_calculators, which runs dmp_ceff_elmore,
       ccs_ceff and prima on both cells with a SPEF load and fails on any
       error or warning, and a unit test that the header holds one VDD at the
       supply.
   * - R18
     - At the grid point of clkbuf_8 at 0.0230506 ns and 0.260225 pF, the
       20-point rise vector, integrated as OpenSTA does (trapezoids of current
       from zero, the last sample set to the rail, times linear in voltage
       between samples), gave 344.45 ps delay and 374.00 ps slew against
       342.56 ps and 364.93 ps in the NLDM table of the same transient, and
       ccs_ceff gave slews up to 5% high. The project's own check integrated
       differently and reported 0.28 of its bound.
     - high
     - Each vector has samples at the times at which the output crosses the
       20%, 50% and 80% levels, and its values are a least-squares fit that
       holds the charge up to each of them exactly, so the consumer's
       integration meets each level at the transient's own time. Every vector
       must give its table's delay and slew within 1% or 0.5 ps, or the cell
       fails. The charge check compares with C times the swing that the
       vector covers.
     - The shape rule in ``vorcc characterise`` and its unit tests
       (OutputVector.*: a needed sample removed, a value just past each
       bound, a garbled sample), the ccs_grid rows of signoff, which check
       every written vector again, and the ctest opensta_ccs_point, which
       compares ccs_ceff at an off-grid point with ``vorcc ccs-point``
       within 0.5 ps. The disable groups of ebufn_4 carry no vectors, which
       the unit test ThreeStateArcs.WriterAndReaderKeepThreeStateGroups
       checks on the written and read-back group.
   * - R22
     - a221oi_1 on a 2 kohm, 100 fF ladder: Y's max_capacitance and largest
       output_current load are 54.94 fF, and with a wire time constant of
       about 80 ps against a 1.5 to 2 ns edge the pin sees nearly all of the
       100 fF, below the heaviest trajectory for the whole edge. The driver
       then runs on its out-of-range rule alone, and the possible rules
       differ by 10 to 13% in delay, about twice the 5% bound. The far-end
       slew (about 2.2 ns) also runs past the receiver tables' 1.5 ns axis.
     - high
     - Every stage case keeps its total load, the receiver pins included,
       within each named driver's max_capacitance, and a wire kind that is
       too heavy for a221oi_1 gets a lighter variant for it (500 ohm and
       2 kohm with 40 fF of wire, 44.25 fF with the receiver). A stage
       outside the driver's load or the receiver's slew axis must fail with
       a message instead of extrapolating.
     - The stage cases in tests/cases/stage/, written by make_cases.py, and
       the unit test SpefStageCases.LoadsWithinDriverLimits, which reads
       every case with the SPEF reader and each driver's max_capacitance
       with the Liberty reader. The solver's refusal of a stage out of
       range comes with the driver and the receivers and is not built yet
       (unbuilt:stage:solver).
   * - R25
     - C_out as first written: sdfrtp_1's rising_edge and clear groups carry
       vectors but would get no C_out, so their stages would fall back to
       the direct vectors that R16 measured at 4.55 times the bound.
       ebufn_4's vectors describe the whole load index with Z's own
       8.88 fF, so i_j (1 + C_out/C_j) counts it twice: 1.95 times the
       physical current at the 9.38 fF index and 23% high at 37.8 fF.
     - medium
     - C_out is measured for every timing group that carries output_current,
       of each edge it writes, combinational, three_state_enable,
       rising_edge and clear alike. A three-state group is de-embedded as
       i_j (C_j − C_Z + C_out) / C_j, with C_Z the output's own capacitance
       in the index.
     - ``vorcc characterise`` refuses to write a group that carries
       output_current of an edge without a positive C_out of it (unit test
       OutputCapacitance.WrittenReadBackAndRequired), and whole run 573b913
       wrote C_out on every such group of the six cells, sdfrtp_1's three
       edges and ebufn_4's enable and combinational groups among them. The
       de-embedding belongs to the stage driver, which is not built yet
       (unbuilt:stage:solver).
   * - T1
     - prima gave clkbuf_8 negative delays (−37.6 ps rise and fall on a
       20 fF, 300 ohm load) and a221oi_1 equal rise and fall figures, while
       ccs_ceff gave 142.9 ps and 172.3 ps. Each vector then started at the
       input ramp's start, where the input's coupling first pushes the output
       the wrong way (to −64 mV on a rise). prima reads a vector as current
       against voltage, and that dip made the current at 0 V that of the
       output already moving.
     - high
     - Each vector starts where the output, after the dip, comes back to its
       starting level. The charge before that point is zero, so the vector
       still holds the whole swing, which the start at the ramp's start was
       kept for (R2).
     - The ctest opensta_ccs_calculators, which fails on a delay or slew that
       is not positive, and the unit test
       OutputVector.StartsWhereTheOutputComesBackFromItsDip.
   * - R26
     - Each committed cell file held a bare cell group, on which OpenSTA
       read_liberty crashed and Yosys imported nothing.
     - medium
     - Each cell file is a library of one cell; vorcc merge takes the cell
       groups.
     - The ctest cell_files_read_alone, LibraryComposition tests.

Found by characterising the when groups
---------------------------------------

Two cases came from the first whole run with a timing group per sense and
``when`` groups on mux2i_2, fa_2 and a221oi_1, on commit f1d20e6 with the
group code uncommitted (2026-12-20, 24 minutes on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T2
     - fa_2, B to SUM negative_unate: the slowest fall delay passes from the
       state !A&CIN to A&!CIN in the middle of the slew axis, where the two
       delays are within 0.1% of each other and their fall slews differ by
       7%. The default slew table, which takes the slew of the slowest state,
       steps there, and no refinement can bring a bilinear lookup within
       2.5% of either side. The arc still missed by 1.47 of the half bound
       after three passes on a 15 by 18 grid, and the cell failed.
     - high
     - Where the delays of several states lie within the half bound of the
       slowest one, a slew between the tied states' slews is as right as the
       slowest state's. Refinement and the unseen points judge a slew by its
       distance from that range, and a delay against the slowest state as
       before. signoff judges a slew against the range of every state the
       group allows, so this rule is the stricter of the two.
     - Unit tests Slowest.TiedSlewsJustInsideAndPastTheTie,
       Slowest.OutsideOfBoundJustPastEachEnd and
       Unseen.SlewJudgedAgainstTiedStates, and the unseen benches, which
       print how many slews passed on a tie alone and the worst figure
       against the slowest state alone. On the library of run 69fb5e7 no
       slew passed on a tie alone, and fa_2's worst figure against the
       slowest state alone is 0.547 of the bound (0.400 with the rule).
   * - T3
     - Refinement split the slew and the load interval of every midpoint
       that missed. The load axis needed none of it: on a221oi_1, dropping
       every added load left the tables within 0.59 to 0.88 of the half bound
       at the added points, while dropping the added slews gave 1.55 to 2.87.
       Grids grew to 11 by 13, and with ``when`` groups the a221oi_1 cell
       file came to 4.4 MB against a budget of 6 MB for six cells (R19).
     - medium
     - Each pass also simulates the load midpoints at every grid slew. A
       miss there splits the load interval, and a miss between grid slews
       splits the slew interval only. Every group of the arc is judged at
       both kinds of point.
     - The budget table of the cells page, and the unseen benches, whose
       points lie between the refined grid points on both axes.

Found by characterising ebufn_4
-------------------------------

Two cases came from the first runs of ebufn_4 with three-state groups, on
2026-12-20, and one more from the energy that its tables then held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T4
     - OpenSTA adds a three-state driver's own pin capacitance to the load of
       the net it drives: with ``set_load 0.01`` on the port that ebufn_4's Z
       drives, report_net gives 0.01881 to 0.01895 pF, Z's fall and rise
       capacitance (8.81 and 8.95 fF) included. Tables whose load index is
       the run's ideal load therefore count Z's own capacitance twice. At a
       0.15 ns slew and 20 fF on the port, OpenSTA would give 256.2 ps rise
       and 252.3 ps fall against 220.5 ps and 236.9 ps in ngspice, 16% and
       6.5% slow. The kit's ebufn tables hold their Z capacitance in the
       index (0.0057039 pF is 0.5 fF plus 5.204 fF).
     - high
     - A three-state output's tables take the kit's ideal loads plus the
       output's own capacitance as their index, and each run is loaded with
       the index less the capacitance of its edge. The vectors and the
       internal energy are those of the whole index. signoff's arcs check
       loads its runs with the whole index, so it cannot judge these tables,
       and a ``tool:`` row of the pending list says so.
     - The ctest opensta_three_state_delay (OpenSTA's dmp_ceff_elmore and
       ccs_ceff against ngspice on a lumped load, within 5% or 2 ps, and the
       net's load including Z), the ctests opensta_three_state_load and
       opensta_ccs_calculators, and the unseen bench of ebufn_4.
   * - T5
     - The internal energy of a combinational or enable group took off only
       the ideal load's charge. OpenSTA's switching power counts Z's own
       capacitance as well: with 10 fF on the port and A toggling once every
       10 ns, report_power gives 3.070 uW, which is 18.95 fF at 1.8 V, Z's
       8.95 fF included. A rising Z would count about 29 fJ twice.
     - medium
     - The energy takes off the charge of the whole index, own capacitance
       included, for a rising output. ebufn_4's A to Z rise_power then lies
       between -6.1 and 0.0 fJ (run 034c8c2), because the driver charges
       less of Z's own capacitance from the supply than the capacitance
       measured with the driver off holds.
     - The ctest opensta_three_state_load checks that OpenSTA's switching
       power holds Z's own capacitance, within 1%, and the unit test
       ThreeStateArcs.PowerAndReceiverTakeEachEdgeFromItsOwnArc checks which
       arc and edge fills each of TE_B's power groups. The power bench of
       ebufn_4 simulates every A to Z event again with a window of its own,
       and on the tables of run 034c8c2 its worst A to Z figure was 0.41 of
       its bound (A rising at 0.0152 ns and 27.1 fF, -2.81 fJ against
       -2.61 fJ), while its releases miss (pending list).

Found by characterising sdfrtp_1
--------------------------------

Four cases came from the first runs of sdfrtp_1 and from putting the written
library in front of Yosys, on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T6
     - yosys-abc stopped on the written library with an assertion in its
       Liberty reader (sclLiberty.c:1255), before mapping anything. Every
       table named a placeholder template of 2 by 2 points, and ABC requires
       a table's index sizes to equal its template's. 240 delay and 38 power
       tables of the merged library differed.
     - high
     - Every table names a template of its own sizes (vorcc_delay_9x7,
       vorcc_constraint_3x3 and so on), which the header of each cell file
       and of the merged library holds for the tables it holds.
     - LibraryHeaderWriter.WritesOneTemplatePerTableSize, and the ctest
       yosys_map_library, which names any table that disagrees with its
       template.
   * - T7
     - sdfrtp_1's leakage read from the supply current at the end of a 2 ns
       hold was -35.6 nW, 88.8 nW and 19.3 nW in three states where signoff's
       operating point gives 21.0, 18.6 and 20.8 pW. A node between two off
       devices of a stack settles through subthreshold currents over
       microseconds, and the trapezoidal rule rings on the supply currents at
       large steps.
     - high
     - Each state is held for 200 us with gear integration. On whole run
       84e3f17 the three states that signoff drew give 12.73, 25.50 and
       22.14 pW against its 12.49, 25.31 and 21.90 pW.
     - signoff's arcs check, which simulates three leakage states of every
       cell.
   * - T8
     - The clear delay of sdfrtp_1 at 122.5 ps and 183.1 fF, a grid point,
       came out 826.7 ps against signoff's 853.8 to 858.4 ps. The preset had
       stored a 1 through Q's 1 um pull-up into 183 fF, one time constant of
       about 1.4 ns, and the measured phase started after 3.8 ns, with Q
       about 7% short of the rail.
     - medium
     - The measured phase waits five times the cell's window_kohm (10 kohm
       for sdfrtp_1) times the load, and every flip-flop arc point fails
       unless its output sits within 0.5% of a rail when its edge starts.
     - signoff's arcs check on the clear and clock-to-Q groups at their
       largest load, and the preset check of every point.
   * - T9
     - The six cells of the specification hold no inverter and no two-input
       NAND, NOR, AND or OR gate, and ABC's mapper crashes or stops on an
       assertion without them. dfflibmap takes no flip-flop with inputs
       beyond clock, data and reset, so it never places sdfrtp_1.
     - medium
     - The mapping check folds each multiplexer in front of a flip-flop into
       sdfrtp_1 with ``extract``, names every kind the library lacks before
       ABC runs, and lists each one in signoff/pending under
       synth:yosys_map. The inverter and the two-input gate stay listed
       while the library holds only the six cells.
     - The ctests yosys_map_library, which passes only when its misses are
       exactly the listed rows, and yosys_map_case_design, which maps the
       design through ABC on a made-up library that holds the missing kinds.

Second review
-------------

A second reading of the intended design and its checks gave four more cases.
Each was checked against the design as built, with the shortest simulation
that shows it where one serves (S1 and S4), or by working the case through on
paper where the part is not built (S2 and S3), and each one held. The table
keeps the case, the rule that the design now follows, and where the case
stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - ID
     - Failing case
     - Rule
     - Status
   * - S1
     - A path ties the side inputs of a221oi_1 to a faster state than the
       slowest one in the default table. One ngspice run on 2026-12-19, on
       the extracted netlist of commit 1358950, at a 0.1 ns slew and 10 fF:
       C1 falling with A1, A2, B1 and B2
       low gives Y rising in 266 ps, while the slowest state (A1 and B1 high)
       gives 446 ps. A path timed from the default table would be 68% slow on
       that stage, against a stage bound of 5% or 2 ps.
     - Every side state gets its own NLDM and CCS groups with ``when`` beside
       the default group, and vorcc, OpenSTA and the variants use the group
       that matches the tied inputs. Those groups never count toward a cell's
       kit median.
     - Met. Each arc with more than one sensitising state carries ``when``
       groups, states within the half bound of each other sharing one. The
       unit test WhenStateS1.C1WithSideInputsLowMatchesItsGroup simulates
       every state of C1 at this point on the extracted netlist and checks
       the committed group of the all-low state and the default group, each
       within 5% or 2 ps.
   * - S2
     - The local entries of a cell population are normalised within a row of
       four. On fa_2 (28 transistors) with an outlier frequency of 1e-4 and
       gamma = 0.6 for the device picks, half of the entries hold an outlier
       and 6% of the rows hold one in every entry, so the reported outlier
       fraction is at least 6% against a true 0.28%.
     - Each entry keeps its absolute likelihood ratio (true probability over
       pick probability), and weights are normalised only over the final path
       samples. The NAND estimator test also runs through population rows.
     - Not built yet (unbuilt:variability:populations and
       unbuilt:variability:nand_estimator carry the rule).
   * - S3
     - With 1e4 path samples over 100 random global rows, the slowest 0.1% of
       samples comes from the slowest row when the global part dominates. The
       largest of 100 normal draws averages about 2.5 sigma and moves by about
       0.4 sigma with the seed, while the true 99.9% point is 3.09 sigma, and
       the Kish effective sample size counts repeated rows as independent.
     - The global table is built from weighted rows that reach well beyond
       3 sigma, and a tail quantile is undecided unless enough distinct global
       rows lie beyond it.
     - Not built yet (unbuilt:variability:path_distribution carries the rule).
   * - S4
     - receiver_capacitance1 and receiver_capacitance2 that are twice too large,
       or with rise and fall swapped, pass playback (both sides use the same
       values) and signoff (which re-simulates into ideal capacitors), and
       move a stage on a 200 um net by less than its bound.
     - At one slew, C1 and C2 of each edge are compared with a second ngspice
       measurement (the capacitor that gives the same threshold crossing
       times behind a known resistor), on a pin whose rise and fall values
       differ clearly.
     - tests/unit/test_ccs.cpp: ReceiverCapacitance.MatchesResistorDrivenEdges,
       on clkbuf_8's A at 0.65 ns, where rise and fall differ by over 20% in
       both C1 and C2 and each must lie within 8% of the resistor run.

Found by comparing internal power with ngspice
----------------------------------------------

Four cases came from simulating the events behind the internal_power tables.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The draw at a window's end, still charging the load, was taken as
       leakage: clkbuf_8 rise_power −63.6 fJ against 44.1 fJ (tables of
       whole run 573b913).
     - high
     - Leakage runs give the static draws.
     - Power benches, EventEnergy tests.
   * - P2
     - fa_2 wrote an edge that moves COUT and SUM into both groups, so
       OpenSTA counted it twice.
     - high
     - Its groups share its energy, and its runs wait for the supply draw to
       fall below 1 uW.
     - power_fa_2, SharedEnergy tests, opensta_internal_power.
   * - P3
     - sdfrtp_1's one clear group took its slowest state's energy: 41.8 fJ
       with CLK high, 27.3 fJ with CLK low (power bench, commit bf012b1).
     - medium
     - One group per side state of a clear.
     - power_sdfrtp_1, StatePower tests.
   * - P4
     - ebufn_4's release was measured until its move was timed, while the pull
       still moved Z through the driver's own capacitance: −20.1 fJ against
       −25.8 fJ (power bench, commit 7493f8c).
     - medium
     - A release runs until Z settles at the pull's rail.
     - power_ebufn_4.
