# Parts of the Yosys mapping check

import os
import shutil
import sys
import tempfile
import time
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "synth"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import library_mapping  # noqa: E402
import mapping  # noqa: E402
from mapping import CheckFailed, opensta  # noqa: E402

CASES = os.path.join(opensta.ROOT, "tests", "cases", "synth")
CASE_LIBRARY = os.path.join(CASES, "synth_case.lib")

TEMPLATE = """
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.3");
    index_2 ("0.01, 0.02, 0.03");
  }
"""


def library_text(*cells, templates=TEMPLATE):
    return 'library ("case") {\n' + templates + "".join(cells) + "}\n"


def combinational(name, inputs, function, outputs=("Y",)):
    pins = "".join(f'    pin ("{pin}") {{ direction : input; capacitance : 0.002; }}\n' for pin in inputs)
    for output in outputs:
        pins += f'    pin ("{output}") {{ direction : output; function : "{function}"; }}\n'
    return f'  cell ("{name}") {{\n    area : 1;\n{pins}  }}\n'


def table_cell(name, index_1, index_2, template="delay_3x3", kind="cell_rise", storage=""):
    indexes = f'index_1 ("{index_1}"); ' + (f'index_2 ("{index_2}"); ' if index_2 else "")
    return (f'  cell ("{name}") {{\n{storage}    pin ("A") {{ direction : input; }}\n'
            f'    pin ("Y") {{ direction : output; function : "!A";\n'
            f'      timing () {{ related_pin : "A"; {kind} ("{template}") {{ {indexes}values ("0"); }} }}\n'
            f'    }}\n  }}\n')


def flop(next_state="(D&!SCE) | (SCD&SCE)", clocked_on="CLK", controls='clear : "!RESET_B";',
         inputs=("CLK", "D", "SCD", "SCE", "RESET_B")):
    pins = "".join(f'    pin ("{pin}") {{ direction : input; }}\n' for pin in inputs)
    return (f'  cell ("scan_flop") {{\n    ff ("IQ","IQ_N") {{ clocked_on : "{clocked_on}"; '
            f'next_state : "{next_state}"; {controls} }}\n{pins}'
            f'    pin ("Q") {{ direction : output; function : "IQ"; }}\n  }}\n')


BUFFER = combinational("buf", ["A"], "A")
INVERTER = combinational("inv", ["A"], "!A")
NAND = combinational("nand2", ["A", "B"], "!(A&B)")
NOR = combinational("nor2", ["A", "B"], "!(A|B)")


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="vorcc-synth-test-")
        self.deadline = time.monotonic() + mapping.BUDGET

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def write(self, text, name="case.lib"):
        path = os.path.join(self.folder, name)
        with open(path, "w") as target:
            target.write(text)
        return path

    def read(self, *cells, **options):
        return mapping.Library.read(self.write(library_text(*cells, **options)), self.folder, self.deadline)

    def needs(self, *cells):
        library = self.read(*cells)
        return mapping.abc_misses(library, mapping.abc_view(library, self.folder, self.deadline))


class LibertyReader(Scratch):
    def test_reads_cells_and_templates(self):
        print("reading a small library through yosys-filterlib")
        library = self.read(BUFFER, NAND, flop())
        self.assertEqual(sorted(library.cells), ["buf", "nand2", "scan_flop"])
        self.assertEqual(library.cells["nand2"].inputs, ["A", "B"])
        self.assertEqual(library.cells["nand2"].outputs, {"Y": "!(A&B)"})
        self.assertEqual(library.cells["scan_flop"].ff.attributes["clear"], "!RESET_B")
        self.assertEqual(library.templates, {"delay_3x3": (3, 3)})

    def test_garbled_text_fails(self):
        cases = {"an unclosed group": 'library (x) { cell (a) { area : 1; }',
                 "a brace too many": 'library (x) { cell (a) { area : 1; } } }',
                 "an attribute without its semicolon": 'library (x) { cell (a) { area : 1 } }',
                 "an unclosed argument list": 'library (x) { cell (a { } }',
                 "an unterminated string": 'library (x) { cell ("a) { } }',
                 "a second top group": 'library (x) { cell (a) { area : 1; } }\nlibrary (y) { }',
                 "a cell outside any library": 'cell (a) { }',
                 "an attribute outside the library": 'area : 1;',
                 "nothing": ''}
        for what, text in cases.items():
            print(f"reading {what}")
            with self.assertRaises(CheckFailed, msg=what):
                mapping.Library.read(self.write(text), self.folder, self.deadline)

    def test_braces_in_comments_and_strings_do_not_count(self):
        text = library_text(INVERTER).replace('library ("case") {', 'library ("case") { /* } } */ comment : "}";')
        mapping.Library.read(self.write(text), self.folder, self.deadline)

    def test_unreadable_filtered_lines_fail(self):
        for text in ("library(x) {\n  two words here\n}\n", "library(x) {\n  cell(a) {\n}\n", "library(x) ;\n}\n"):
            with self.assertRaises(CheckFailed, msg=text):
                mapping.parse_filtered(text, "filtered")

    def test_missing_library_fails(self):
        with self.assertRaises(CheckFailed):
            mapping.Library.read(os.path.join(CASES, "no_such.lib"), self.folder, self.deadline)

    def test_library_without_cells_fails(self):
        with self.assertRaises(CheckFailed):
            self.read()

    def test_pin_without_direction_fails(self):
        with self.assertRaises(CheckFailed):
            self.read('  cell (a) { pin (A) { capacitance : 1; } }\n')

    def test_case_library_reads(self):
        library = mapping.Library.read(CASE_LIBRARY, self.folder, self.deadline)
        self.assertEqual(sorted(library.cells), ["case_buf", "case_inv", "case_nand2", "case_nor2", "case_sdfrtp"])
        self.assertEqual(library.templates, {"case_delay_3x3": (3, 3)})
        view = mapping.abc_view(library, self.folder, self.deadline)
        self.assertEqual(view.kept, ["case_inv", "case_buf", "case_nand2", "case_nor2"])
        self.assertEqual(mapping.template_misses(library, view.kept), {})
        self.assertEqual(mapping.abc_misses(library, view), {})


class AbcNeeds(Scratch):
    def test_buffer_inverter_and_nand_are_enough(self):
        self.assertEqual(self.needs(BUFFER, INVERTER, NAND), {})

    def test_each_missing_cell_is_named(self):
        cases = [((INVERTER, NAND, NOR), "buffer"), ((BUFFER, NAND, NOR), "inverter"),
                 ((BUFFER, INVERTER, combinational("xor2", ["A", "B"], "A^B")), "two_input_gate")]
        for cells, miss in cases:
            misses = self.needs(*cells)
            print(f"without {miss}: {misses}")
            self.assertEqual(list(misses), [miss])

    def test_any_and_type_gate_counts(self):
        for function in ("A&B", "!(A|B)", "A|B", "A&!B", "!A|B"):
            self.assertEqual(self.needs(BUFFER, INVERTER, combinational("gate", ["A", "B"], function)), {}, function)

    def test_three_functions_at_least(self):
        print("two functions, then three")
        misses = self.needs(BUFFER, INVERTER, combinational("inv_2", ["A"], "!A"))
        self.assertEqual(sorted(misses), ["three_functions", "two_input_gate"])
        self.assertIn("2 cell classes", misses["three_functions"])
        self.assertEqual(self.needs(BUFFER, INVERTER, NAND, combinational("inv_2", ["A"], "!A")), {})

    def test_two_output_cell_is_a_class_but_no_gate(self):
        adder = combinational("half", ["A", "B"], "A&B", outputs=("C", "S"))
        self.assertEqual(list(self.needs(BUFFER, INVERTER, adder)), ["two_input_gate"])

    def test_sequential_and_three_state_cells_do_not_count(self):
        three_state = ('  cell (tbuf) { pin (A) { direction : input; } pin (E) { direction : input; }\n'
                       '    pin (Y) { direction : output; function : "A"; three_state : "!E"; } }\n')
        library = self.read(three_state, flop(), INVERTER, NAND)
        view = mapping.abc_view(library, self.folder, self.deadline)
        self.assertEqual(view.kept, ["inv", "nand2"])
        self.assertEqual(sorted(mapping.abc_misses(library, view)), ["buffer", "three_functions"])

    def test_abc_and_the_check_must_agree(self):
        library = self.read(BUFFER, INVERTER, NAND)
        for undetected in ({"inverter"}, {"buffer"}):
            with self.assertRaises(CheckFailed):
                mapping.abc_misses(library, mapping.AbcView(["buf", "inv", "nand2"], None, undetected))

    def test_unreadable_function_fails(self):
        library = self.read(BUFFER, INVERTER, combinational("odd", ["A", "B"], "A && B"))
        with self.assertRaises(CheckFailed):
            mapping.abc_misses(library, mapping.abc_view(library, self.folder, self.deadline))


class TemplateSizes(Scratch):
    def misses(self, *cells, **options):
        library = self.read(*cells, **options)
        return mapping.template_misses(library, list(library.cells))

    def test_agreeing_sizes_pass(self):
        self.assertEqual(self.misses(table_cell("a", "1, 2, 3", "1, 2, 3")), {})

    def test_one_point_more_or_less_fails(self):
        for first, second in (("1, 2, 3, 4", "1, 2, 3"), ("1, 2, 3", "1, 2"), ("1, 2", "1, 2, 3, 4")):
            misses = self.misses(table_cell("a", first, second))
            print(misses)
            self.assertEqual(list(misses), ["table_template_sizes"])
            self.assertIn("delay_3x3", misses["table_template_sizes"])

    def test_counts_each_mismatched_table(self):
        misses = self.misses(table_cell("a", "1, 2", "1, 2"), table_cell("b", "1, 2", "1, 2"),
                             table_cell("c", "1, 2, 3", "1, 2, 3"))
        self.assertIn(": 2 of template delay_3x3 (3 by 3)", misses["table_template_sizes"])

    def test_unknown_template_is_named(self):
        misses = self.misses(table_cell("a", "1, 2, 3", "1, 2, 3", template="delay_9x9"))
        self.assertEqual(list(misses), ["table_template_unknown"])
        self.assertIn("cell_rise of a names delay_9x9", misses["table_template_unknown"])

    def test_one_dimensional_template_under_a_two_dimensional_table_fails(self):
        template = ("  power_lut_template (power_3) {\n    variable_1 : input_transition_time;\n"
                    '    index_1 ("1, 2, 3");\n  }\n')
        cell = table_cell("a", "1, 2, 3", "1, 2, 3", template="power_3")
        self.assertEqual(list(self.misses(cell, templates=template)), ["table_template_sizes"])

    def test_template_without_indexes_fails(self):
        template = ("  lu_table_template (bare) {\n    variable_1 : input_net_transition;\n"
                    "    variable_2 : total_output_net_capacitance;\n  }\n")
        misses = self.misses(table_cell("a", "1, 2, 3", "1, 2, 3", template="bare"), templates=template)
        self.assertIn("(none by none)", misses["table_template_sizes"])

    def test_tables_of_cells_abc_skips_are_not_judged(self):
        storage = '    ff ("IQ","IQ_N") { clocked_on : "A"; next_state : "A"; }\n'
        library = self.read(table_cell("a", "1, 2", "1, 2", storage=storage), table_cell("b", "1, 2, 3", "1, 2, 3"))
        self.assertEqual(mapping.template_misses(library, ["b"]), {})
        self.assertEqual(list(mapping.template_misses(library, ["a", "b"])), ["table_template_sizes"])

    def test_garbled_index_fails(self):
        text = library_text(table_cell("a", "1, 2, 3", "1, 2, 3")).replace('index_1 ("1, 2, 3")',
                                                                          'index_1 ("1, 2", "3")')
        with self.assertRaises(CheckFailed):
            mapping.Library.read(self.write(text), self.folder, self.deadline)


class ScanFlops(Scratch):
    def found(self, *arguments, **options):
        return mapping.scan_flop(self.read(flop(*arguments, **options)).cells["scan_flop"])

    def test_the_scan_flop_of_sdfrtp(self):
        kind, pins = self.found()
        self.assertEqual(kind, "$_DFF_PN0_")
        self.assertEqual(pins, {"C": "CLK", "A": "D", "B": "SCD", "S": "SCE", "Q": "Q", "R": "RESET_B"})

    def test_pin_order_and_term_order_do_not_matter(self):
        expected = {"C": "CLK", "A": "D", "B": "SCD", "S": "SCE", "Q": "Q", "R": "RESET_B"}
        _, pins = self.found(inputs=("SCE", "RESET_B", "SCD", "D", "CLK"))
        self.assertEqual(pins, expected)
        _, pins = self.found(next_state="(SCD&SCE)|(!SCE&D)")
        self.assertEqual(pins, expected)

    def test_the_other_select_polarity(self):
        _, pins = self.found(next_state="(D&SCE) | (SCD&!SCE)")
        self.assertEqual((pins["A"], pins["B"], pins["S"]), ("SCD", "D", "SCE"))

    def test_controls(self):
        cases = {("CLK", 'clear : "RESET";', "RESET"): "$_DFF_PP0_",
                 ("CLK", 'preset : "!SET_B";', "SET_B"): "$_DFF_PN1_",
                 ("!CLK", 'clear : "RESET_B\'";', "RESET_B"): "$_DFF_NN0_",
                 ("CLK", "", None): "$_DFF_P_"}
        for (clock, controls, reset), expected in cases.items():
            inputs = ("CLK", "D", "SCD", "SCE") + ((reset,) if reset else ())
            kind, pins = self.found(clocked_on=clock, controls=controls, inputs=inputs)
            self.assertEqual(kind, expected)
            self.assertEqual(pins.get("R"), reset)

    def test_other_flops_are_not_scan_flops(self):
        self.assertIsNone(self.found(next_state="D&SCE"))
        self.assertIsNone(self.found(next_state="D", inputs=("CLK", "D", "RESET_B")))
        self.assertIsNone(self.found(controls='clear : "!RESET_B"; preset : "!SET_B";',
                                     inputs=("CLK", "D", "SCD", "SCE", "RESET_B", "SET_B")))
        self.assertIsNone(mapping.scan_flop(self.read(NAND).cells["nand2"]))

    def test_garbled_controls_fail(self):
        with self.assertRaises(CheckFailed):
            self.found(clocked_on="CLK&EN")
        with self.assertRaises(CheckFailed):
            self.found(controls='clear : "!RESET_B\'";')
        with self.assertRaises(CheckFailed):
            self.found(next_state="D&&")
        with self.assertRaises(CheckFailed):
            self.found(next_state="")

    def test_a_name_that_verilog_cannot_take_plainly_fails(self):
        text = library_text(flop()).replace('cell ("scan_flop")', 'cell ("scan-flop")')
        library = mapping.Library.read(self.write(text), self.folder, self.deadline)
        with self.assertRaises(CheckFailed):
            mapping.scan_patterns(library)

    def test_patterns(self):
        self.assertEqual(mapping.scan_patterns(self.read(NAND)), "// The library holds no scan flip-flop\n")
        patterns = mapping.scan_patterns(self.read(NAND, flop()))
        print(patterns)
        self.assertIn("module scan_flop (CLK, D, SCD, SCE, RESET_B, Q);", patterns)
        self.assertIn("\\$_MUX_ scan (.A(D), .B(SCD), .S(SCE), .Y(next));", patterns)
        self.assertIn("\\$_DFF_PN0_ flop (.C(CLK), .D(next), .Q(Q), .R(RESET_B));", patterns)


class Words(Scratch):
    def test_yosys_describes_each_kind(self):
        words = mapping.describe(["$_DFF_PN0_", "$_DLATCH_P_", "$_DFFSRE_PNNP_", "$_FOO_"], self.folder,
                                 self.deadline)
        print(words)
        self.assertEqual(words["$_DFF_PN0_"], "a positive edge D-type flip-flop with negative polarity reset")
        self.assertEqual(words["$_DLATCH_P_"], "a positive enable D-type latch")
        self.assertEqual(words["$_DFFSRE_PNNP_"], "a positive edge D-type flip-flop with negative polarity set, "
                                                  "negative polarity reset and positive polarity clock enable")
        self.assertEqual(words["$_FOO_"], "a cell type that Yosys does not describe")

    def test_kind_keys(self):
        self.assertEqual(mapping.kind_key("$_DFF_PN0_"), "dff_pn0")
        self.assertEqual(mapping.kind_key("$_DLATCH_P_"), "dlatch_p")
        for kind in ("$_DFF_PN0_", "$_DLATCH_P_", "$_SR_NN_", "$_FF_", "$_SDFFE_PP0P_"):
            self.assertTrue(mapping.SEQUENTIAL.match(kind), kind)
        for kind in ("$_MUX_", "$_NOT_", "case_sdfrtp"):
            self.assertFalse(mapping.SEQUENTIAL.match(kind), kind)


class Pending(Scratch):
    ROWS = ("unbuilt:stage:solver                     not built yet\n"
            "# a comment\n\n"
            "synth:yosys_map:inverter                 the library holds no inverter\n"
            "synth:yosys_map:dff_pn0\tno flip-flop with asynchronous reset\n")

    def test_reads_the_synth_rows(self):
        rows = library_mapping.read_pending(self.write(self.ROWS, "pending"))
        self.assertEqual(rows, {"inverter": "the library holds no inverter",
                                "dff_pn0": "no flip-flop with asynchronous reset"})

    def test_missing_pending_list_fails(self):
        with self.assertRaises(CheckFailed):
            library_mapping.read_pending(os.path.join(self.folder, "no_such_pending"))

    def test_garbled_rows_fail(self):
        cases = {"a row without its reason": "synth:yosys_map:inverter\n",
                 "a key without its kind": "synth:yosys_map:   no kind\n",
                 "the bare key": "synth:yosys_map   no kind\n",
                 "a wildcard": "synth:yosys_map:*   every kind\n",
                 "a kind with a capital": "synth:yosys_map:Inverter   the library holds no inverter\n",
                 "a row twice": "synth:yosys_map:inverter   one\nsynth:yosys_map:inverter   two\n"}
        for what, text in cases.items():
            print(f"reading {what}")
            with self.assertRaises(CheckFailed, msg=what):
                library_mapping.read_pending(self.write(self.ROWS + text, "pending"))
        with open(os.path.join(self.folder, "pending"), "wb") as target:
            target.write(b"synth:yosys_map:inverter \xff\xfe\n")
        with self.assertRaises(CheckFailed):
            library_mapping.read_pending(os.path.join(self.folder, "pending"))

    def test_equal_sets_pass(self):
        self.assertEqual(library_mapping.compare_pending({"inverter": "x", "dff_pn0": "y"},
                                                 {"dff_pn0": "b", "inverter": "a"}), [])
        self.assertEqual(library_mapping.compare_pending({}, {}), [])

    def test_an_unlisted_miss_fails(self):
        differences = library_mapping.compare_pending({"inverter": "x", "buffer": "no buffer"}, {"inverter": "a"})
        self.assertEqual(differences, ["synth:yosys_map:buffer is not in the pending list: no buffer"])

    def test_a_stale_row_fails(self):
        differences = library_mapping.compare_pending({"inverter": "x"}, {"inverter": "a", "dff_pn0": "b"})
        self.assertEqual(differences, ["synth:yosys_map:dff_pn0 stands in the pending list, and nothing fails "
                                       "under it"])

    def test_both_at_once(self):
        self.assertEqual(len(library_mapping.compare_pending({"buffer": "x"}, {"inverter": "a"})), 2)

    def test_library_check_fails_on_a_missing_pending_list(self):
        print("the library check with no pending list")
        arguments = sys.argv
        sys.argv = ["library_mapping.py", "--pending", os.path.join(self.folder, "no_such_pending")]
        try:
            self.assertEqual(library_mapping.main(), 1)
        finally:
            sys.argv = arguments


class Flows(Scratch):
    def test_a_netlist_that_differs_from_the_design_fails(self):
        print("mapping the shift register, then proving it against a library whose scan select is inverted")
        result = mapping.map_design(os.path.join(CASES, "scan_shift.v"), CASE_LIBRARY, self.folder, self.deadline)
        self.assertEqual((result.misses, result.errors), ({}, []))
        with open(CASE_LIBRARY) as source:
            text = source.read()
        swapped = text.replace('next_state : "(D&!SCE) | (SCD&SCE)";', 'next_state : "(D&SCE) | (SCD&!SCE)";')
        self.assertNotEqual(swapped, text)
        self.write(swapped, "library.lib")
        failure = mapping.prove(self.folder, "scan_shift", self.deadline)
        print(f"proof: {failure}")
        self.assertIsNotNone(failure)

    def test_missing_design_fails(self):
        with self.assertRaises(CheckFailed):
            mapping.map_design(os.path.join(CASES, "no_such.v"), CASE_LIBRARY, self.folder, self.deadline)

    def test_abc_is_not_run_without_an_inverter(self):
        print("mapping the synth/ design onto the case library without its inverter")
        with open(CASE_LIBRARY) as source:
            text = source.read()
        start, end = text.index('  cell ("case_inv")'), text.index('  cell ("case_buf")')
        library = self.write(text[:start] + text[end:], "no_inverter.lib")
        design = os.path.join(opensta.ROOT, "synth", "scan_adder.v")
        result = mapping.map_design(design, library, self.folder, self.deadline)
        mapping.report(result, "test")
        self.assertEqual((list(result.misses), result.errors), (["inverter"], []))
        self.assertEqual(dict(result.flops), {"case_sdfrtp": 4})
        with open(os.path.join(self.folder, "map.log")) as log:
            self.assertNotIn("Executing ABC pass", log.read())

    def test_logic_is_mapped_alone_where_a_flip_flop_is_missing(self):
        print("mapping a latch and an AND-OR term onto the case library")
        design = self.write("module latch_and_logic (gate, a, b, c, latched, y);\n"
                            "  input gate, a, b, c;\n  output reg latched;\n  output y;\n"
                            "  always @*\n    if (gate)\n      latched = a;\n"
                            "  assign y = (a & b) | c;\nendmodule\n", "latch_and_logic.v")
        result = mapping.map_design(design, CASE_LIBRARY, self.folder, self.deadline)
        mapping.report(result, "test")
        self.assertEqual((list(result.misses), result.errors), (["dlatch_p"], []))
        self.assertTrue(result.cells and all(kind.startswith("case_") for kind in result.cells), result.cells)


if __name__ == "__main__":
    unittest.main(verbosity=2)
