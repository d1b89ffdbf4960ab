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

synth/map.ys maps the design with Yosys. It synthesises without ABC, folds every multiplexer in front of a flip-flop into a scan flip-flop of the library with `extract`, maps the remaining flip-flops with `dfflibmap` and the logic with `abc`, and then fails unless every cell left is a library cell. synth/mapping.py runs it. It writes the `extract` patterns from the ff groups of the library, names each cell kind that the library lacks, and proves by induction, from the all-zero state, that the netlist does what the design does.

```
make committed-lib
python3 synth/mapping.py --library build/lib/tt/vorcc_tt_025C_1v80.lib
```

`--design` maps another design, and `--keep FOLDER` keeps the netlist (netlist.json) and the Yosys log (map.log) in that folder. The last line is `mapping: passed` or `mapping: FAILED`, and every line before it that names a problem says which kind of cell is missing, in words and as the Yosys cell type, for example "a D flip-flop on the rising clock edge with asynchronous active-low reset ($_DFF_PN0_, 4 in the design)".

A scan flip-flop is folded in only where its ff group has one clock pin, at most one of `clear` and `preset`, and a `next_state` that selects between two inputs with a third, as that of sdfrtp_1 does. `dfflibmap` skips every flip-flop cell with an input beyond clock, data and reset, so a flip-flop of the design with no multiplexer in front needs a plain flip-flop cell.

## What ABC needs

ABC maps the logic only where the library gives it the cells in this table. The check names each one that is missing, because ABC crashes or stops on it without naming it.

| need | without it |
|---|---|
| a buffer | the mapper crashes |
| an inverter | the mapper crashes |
| a two-input NAND, NOR, AND or OR gate, an input of which may be inverted | the mapper finds no match for an AND of two inputs and stops on an assertion |
| cells of three different functions | ABC refuses the library |
| every table with as many index points as its template | ABC's Liberty reader stops on an assertion |

ABC leaves out sequential, three-state and dont_use cells, and its mapper uses no cell with two outputs, so fa_2 is never placed by this flow. It inserts no buffers either, so clkbuf_8 is not placed by it.

## Tests

| ctest | library | design | passes when |
|---|---|---|---|
| yosys_map_checks | small ones written by the test | none | the Liberty reader, the needs of ABC, the scan patterns and the cell kind words give what they should, garbled input fails, and the proof fails on a netlist that differs from its design |
| yosys_map_scan_shift | tests/cases/synth/synth_case.lib | tests/cases/synth/scan_shift.v | all eight stages are the scan flip-flop and no other cell is left |
| yosys_map_case_design | tests/cases/synth/synth_case.lib | synth/scan_adder.v | only library cells are left, the four stages on the scan flip-flop, and the proof holds |
| yosys_map_missing_kind | tests/cases/synth/synth_case.lib | tests/cases/synth/latch_and_set.v | the check fails and names exactly the latch and the flip-flop with asynchronous set |
| yosys_map_library | the library merged from lib/cells/tt/ | synth/scan_adder.v | only library cells are left and the proof holds |

synth_case.lib is made up for these tests. Its scan flip-flop carries the ff group that sdfrtp_1 will carry, and none of its numbers describes a real cell.

yosys_map_library merges the library itself from the cells that `make library-cells` prints, as the OpenSTA tests do, because ctest runs before make merges it. It fails until the library holds a flip-flop with asynchronous reset, an inverter and a two-input gate, and until its tables agree with their templates in size.
