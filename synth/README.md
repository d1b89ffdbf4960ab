# Yosys mapping check

synth/scan_adder.v is a small design that needs every kind of cell the library is meant to hold. A four-stage shift register with an asynchronous active-low reset loads `d`, or shifts `scan_in` towards `scan_out` while `scan_enable` is high. Its stages feed a 4-bit adder, a multiplexer and an AND-OR-invert term.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | clock, rising edge |
| reset_b | input | 1 | asynchronous reset of the stages, active low |
| scan_enable | input | 1 | shift when high, load `d` when low |
| scan_in | input | 1 | serial input of the first stage |
| d | input | 4 | parallel load value |
| addend | input | 4 | second operand of the adder |
| select | input | 1 | `result` is the sum when high, `d` when low |
| result | output | 5 | sum of the stages and `addend`, or `d` |
| scan_out | output | 1 | last stage |
| overlap_b | output | 1 | `!((stage[0] & addend[0]) \| (stage[1] & addend[1]) \| select)` |

## Running the check

synth/map.ys maps the design with Yosys in two blocks. The `flops` block synthesises without ABC, folds every multiplexer in front of a flip-flop into a scan flip-flop of the library with `extract`, and maps the remaining flip-flops with `dfflibmap`. The `logic` block maps the logic with `abc` and fails unless every cell left is a library cell. synth/mapping.py runs the script, writes the `extract` patterns from the ff groups of the library, names each kind of cell that the library lacks, and proves by induction, from the all-zero state, that the netlist does what the design does.

```
make committed-lib
python3 synth/mapping.py --library build/lib/tt/vorcc_tt_025C_1v80.lib
```

`--design` maps another design, and `--keep FOLDER` keeps the netlists (premap.json, flops.json, netlist.json) and the Yosys log (map.log) in that folder. Each kind that the library lacks is printed as a line that starts with `miss synth:yosys_map:KIND`, and the last line is `mapping: passed` or `mapping: FAILED`.

The library is read by Yosys's own Liberty parser through `yosys-filterlib`, which keeps only the cells, pins, functions, ff groups, templates and the index lines of the tables. Any text after the library group fails the check, although Yosys and ABC skip it.

A scan flip-flop is folded in only where its ff group has one clock pin, at most one of `clear` and `preset`, and a `next_state` that selects between two inputs with a third, as that of sdfrtp_1 does. `dfflibmap` skips every flip-flop cell with an input beyond clock, data and reset, so a flip-flop of the design with no multiplexer in front needs a plain flip-flop cell. Each kind of flip-flop or latch of the design is tried alone with `dfflibmap`, so that every kind it cannot place is named, not only the first.

## What ABC needs

ABC maps the logic only where the library gives it the cells and tables in this table, and it crashes or stops on an assertion without most of them. The check therefore names each one that is missing before ABC runs, and it does not run the `logic` block until all of them are there.

| kind | need | how the check knows |
|---|---|---|
| buffer | a buffer | from the functions of the cells that ABC keeps, and ABC's own warning that it cannot detect the buffer gate |
| inverter | an inverter | as for the buffer, with ABC's warning about the inverter |
| two_input_gate | a two-input NAND, NOR, AND or OR gate, an input of which may be inverted | from the functions of the cells that ABC keeps |
| three_functions | cells of three different functions | ABC's message that it cannot use a library of fewer cell classes |
| table_template_sizes | every table with as many index points as its template | from the templates and tables that yosys-filterlib keeps |
| table_template_unknown | every table names a template that ABC registers | as for the sizes |

ABC is asked which cells it keeps by reading only the functions of the library with `read_lib -w`, which prints every cell it skips. It skips sequential, three-state and dont_use cells. Its mapper uses no cell with two outputs, so fa_2 is never placed by this flow, and it inserts no buffers, so clkbuf_8 is not placed either. ABC warns that it cannot detect a two-input gate where the only one has an inverted input, but it maps with such a gate, so the check judges the two-input gate from the functions alone.

ABC registers a template only where its variables are an input slew (input_net_transition, input_transition_time or related_pin_transition) and, if there is a second, total_output_net_capacitance. The check judges the cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power and power tables of the cells ABC keeps.

Every other kind is a Yosys cell type that no library cell takes, keyed by the type in lower case without its `$_` (dff_pn0 for `$_DFF_PN0_`) and described in Yosys's own words from `help`.

## Pending list

The ctest yosys_map_library maps synth/scan_adder.v onto the library merged from lib/cells/tt/. It passes exactly when the kinds it finds missing are the `synth:yosys_map:KIND` rows of signoff/pending, and it names every miss that has no row and every row under which nothing fails. A row without a reason, a key without a kind, a wildcard or a row that stands twice fails the test, as does a missing pending list.

## Tests

| ctest | library | design | passes when |
|---|---|---|---|
| yosys_map_checks | small ones written by the test | small ones, or none | the Liberty reading, the needs of ABC, the template sizes, the scan patterns, the words, the pending list comparison and the flow give what they should, and garbled input fails |
| yosys_map_scan_shift | tests/cases/synth/synth_case.lib | tests/cases/synth/scan_shift.v | all eight stages are the scan flip-flop and no other cell is left |
| yosys_map_case_design | tests/cases/synth/synth_case.lib | synth/scan_adder.v | only library cells are left, the four stages on the scan flip-flop, and the proof holds |
| yosys_map_missing_kind | tests/cases/synth/synth_case.lib | tests/cases/synth/latch_and_set.v | the check names exactly the latch and the flip-flop with asynchronous set |
| yosys_map_library | the library merged from lib/cells/tt/ | synth/scan_adder.v | its misses are exactly the synth:yosys_map rows of signoff/pending |

synth_case.lib is made up for these tests. Its scan flip-flop carries the ff group that sdfrtp_1 carries, and none of its numbers describes a real cell.

yosys_map_library merges the library itself from the cells that `make library-cells` prints, as the OpenSTA tests do, because ctest runs before make merges it.
