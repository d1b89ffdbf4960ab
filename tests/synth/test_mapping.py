# Parts of the Yosys mapping check

import os
import shutil
import sys
import tempfile
import time
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "synth"))
import mapping  # noqa: E402
from mapping import CheckFailed, opensta  # noqa: E402

CASES = os.path.join(opensta.ROOT, "tests", "cases", "synth")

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


def table_cell(name, index_1, index_2, template="delay_3x3", kind="cell_rise"):
    indexes = f'index_1 ("{index_1}"); ' + (f'index_2 ("{index_2}"); ' if index_2 else "")
    return (f'  cell ("{name}") {{\n    pin ("A") {{ direction : input; }}\n'
            f'    pin ("Y") {{ direction : output; function : "!A";\n'
            f'      timing () {{ related_pin : "A"; {kind} ("{template}") {{ {indexes}values ("0"); }} }}\n'
            f'    }}\n  }}\n')


def flop(next_state="(D&!SCE) | (SCD&SCE)", clocked_on="CLK", controls='clear : "!RESET_B";',
         inputs=("CLK", "D", "SCD", "SCE", "RESET_B")):
    pins = "".join(f'    pin ("{pin}") {{ direction : input; }}\n' for pin in inputs)
    return (f'  cell ("scan_flop") {{\n    ff ("IQ","IQ_N") {{ clocked_on : "{clocked_on}"; '
            f'next_state : "{next_state}"; {controls} }}\n{pins}'
            f'    pin ("Q") {{ direction : output; function : "IQ"; }}\n  }}\n')


def parse(*cells, **options):
    return mapping.Library.parse(library_text(*cells, **options), "case.lib")


BUFFER = combinational("buf", ["A"], "A")
INVERTER = combinational("inv", ["A"], "!A")
NAND = combinational("nand2", ["A", "B"], "!(A&B)")


class LibertyReader(unittest.TestCase):
    def test_reads_groups_and_attributes(self):
        print("reading a small library")
        root = mapping.parse_liberty(library_text(NAND), "case.lib")
        self.assertEqual(root.name, "case")
        self.assertEqual(root.children("lu_table_template")[0].complex["index_1"], [["0.1, 0.2, 0.3"]])
        cell = root.children("cell")[0]
        self.assertEqual(cell.simple["area"], "1")
        self.assertEqual([pin.name for pin in cell.children("pin")], ["A", "B", "Y"])
        self.assertEqual(cell.children("pin")[2].simple["function"], "!(A&B)")

    def test_garbled_text_fails(self):
        cases = {"an unclosed group": 'library (x) { cell (a) { area : 1; }',
                 "a brace too many": 'library (x) { } }',
                 "an attribute without its semicolon": 'library (x) { cell (a) { area : 1 } }',
                 "an unclosed argument list": 'library (x) { cell (a { } }',
                 "an unterminated string": 'library (x) { cell ("a) { } }',
                 "a second top group": 'library (x) { } library (y) { }',
                 "a cell outside any library": 'cell (a) { }',
                 "an attribute outside the library": 'area : 1;',
                 "nothing": ''}
        for what, text in cases.items():
            print(f"reading {what}")
            with self.assertRaises(CheckFailed, msg=what):
                mapping.parse_liberty(text, "case.lib")

    def test_missing_library_fails(self):
        with self.assertRaises(CheckFailed):
            mapping.Library.read(os.path.join(CASES, "no_such.lib"))

    def test_library_without_cells_fails(self):
        with self.assertRaises(CheckFailed):
            parse()

    def test_pin_without_direction_fails(self):
        with self.assertRaises(CheckFailed):
            parse('  cell (a) { pin (A) { capacitance : 1; } }\n')

    def test_case_library_reads(self):
        library = mapping.Library.read(os.path.join(CASES, "synth_case.lib"))
        self.assertEqual(sorted(library.cells), ["case_buf", "case_inv", "case_nand2", "case_nor2", "case_sdfrtp"])
        self.assertEqual(library.templates, {"case_delay_3x3": (3, 3)})
        self.assertEqual(mapping.template_problems(library), [])
        self.assertEqual(mapping.abc_misses(library), [])


class AbcNeeds(unittest.TestCase):
    def test_buffer_inverter_and_nand_are_enough(self):
        self.assertEqual(mapping.abc_misses(parse(BUFFER, INVERTER, NAND)), [])

    def test_each_missing_cell_is_named(self):
        cases = [((INVERTER, NAND, combinational("nor2", ["A", "B"], "!(A|B)")), "a buffer"),
                 ((BUFFER, NAND, combinational("nor2", ["A", "B"], "!(A|B)")), "an inverter"),
                 ((BUFFER, INVERTER, combinational("xor2", ["A", "B"], "A^B")), "a two-input NAND")]
        for cells, miss in cases:
            misses = mapping.abc_misses(parse(*cells))
            print(f"without {miss}: {misses}")
            self.assertEqual(len(misses), 1)
            self.assertTrue(misses[0].startswith(miss), misses[0])

    def test_any_and_type_gate_counts(self):
        for function in ("A&B", "!(A|B)", "A|B", "A&!B", "!A|B"):
            misses = mapping.abc_misses(parse(BUFFER, INVERTER, combinational("gate", ["A", "B"], function)))
            self.assertEqual(misses, [], function)

    def test_three_functions_at_least(self):
        print("two functions, then three")
        misses = mapping.abc_misses(parse(BUFFER, INVERTER, combinational("inv_2", ["A"], "!A")))
        self.assertEqual([miss.split(",")[0] for miss in misses],
                         ["a two-input NAND", "cells of three different functions (ABC refuses a library with 2)"])
        self.assertEqual(mapping.abc_misses(parse(BUFFER, INVERTER, NAND, combinational("inv_2", ["A"], "!A"))), [])

    def test_two_output_cell_is_a_class_but_no_gate(self):
        adder = combinational("half", ["A", "B"], "A&B", outputs=("C", "S"))
        misses = mapping.abc_misses(parse(BUFFER, INVERTER, adder))
        self.assertEqual(len(misses), 1)
        self.assertTrue(misses[0].startswith("a two-input NAND"))

    def test_sequential_and_three_state_cells_do_not_count(self):
        three_state = ('  cell (tbuf) { pin (A) { direction : input; } pin (E) { direction : input; }\n'
                       '    pin (Y) { direction : output; function : "A"; three_state : "!E"; } }\n')
        misses = mapping.abc_misses(parse(three_state, flop(), INVERTER, NAND))
        self.assertEqual([miss.split(",")[0] for miss in misses],
                         ["a buffer", "cells of three different functions (ABC refuses a library with 2)"])


class TemplateSizes(unittest.TestCase):
    def test_agreeing_sizes_pass(self):
        self.assertEqual(mapping.template_problems(parse(table_cell("a", "1, 2, 3", "1, 2, 3"))), [])

    def test_one_point_more_or_less_fails(self):
        for first, second in (("1, 2, 3, 4", "1, 2, 3"), ("1, 2, 3", "1, 2"), ("1, 2", "1, 2, 3, 4")):
            problems = mapping.template_problems(parse(table_cell("a", first, second)))
            print(problems[0])
            self.assertEqual(len(problems), 1)
            self.assertIn("delay_3x3", problems[0])

    def test_counts_each_mismatched_table(self):
        problems = mapping.template_problems(parse(table_cell("a", "1, 2", "1, 2"), table_cell("b", "1, 2", "1, 2"),
                                                   table_cell("c", "1, 2, 3", "1, 2, 3")))
        self.assertEqual(len(problems), 1)
        self.assertTrue(problems[0].startswith("2 tables of template delay_3x3"), problems[0])

    def test_missing_template_fails(self):
        problems = mapping.template_problems(parse(table_cell("a", "1, 2, 3", "1, 2, 3", template="delay_9x9")))
        self.assertEqual(problems, ["a cell_rise names template delay_9x9, which ABC does not find"])

    def test_one_dimensional_template_under_a_two_dimensional_table_fails(self):
        template = ("  power_lut_template (power_3) {\n    variable_1 : input_transition_time;\n"
                    '    index_1 ("1, 2, 3");\n  }\n')
        cell = table_cell("a", "1, 2, 3", "1, 2, 3", template="power_3")
        self.assertEqual(len(mapping.template_problems(parse(cell, templates=template))), 1)

    def test_template_without_indexes_fails(self):
        template = ("  lu_table_template (bare) {\n    variable_1 : input_net_transition;\n"
                    "    variable_2 : total_output_net_capacitance;\n  }\n")
        cell = table_cell("a", "1, 2, 3", "1, 2, 3", template="bare")
        problems = mapping.template_problems(parse(cell, templates=template))
        self.assertEqual(len(problems), 1)
        self.assertIn("none by none", problems[0])

    def test_garbled_index_fails(self):
        text = library_text(table_cell("a", "1, 2, 3", "1, 2, 3")).replace('index_1 ("1, 2, 3")',
                                                                          'index_1 ("1, 2", "3")')
        with self.assertRaises(CheckFailed):
            mapping.Library.parse(text, "case.lib")


class ScanFlops(unittest.TestCase):
    def found(self, *arguments, **options):
        library = parse(flop(*arguments, **options))
        return mapping.scan_flop(library.cells["scan_flop"])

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
        self.assertIsNone(mapping.scan_flop(parse(NAND).cells["nand2"]))

    def test_garbled_controls_fail(self):
        with self.assertRaises(CheckFailed):
            self.found(clocked_on="CLK&EN")
        with self.assertRaises(CheckFailed):
            self.found(controls='clear : "!RESET_B\'";')
        with self.assertRaises(CheckFailed):
            self.found(next_state="D&&")
        text = library_text(flop()).replace('next_state : "(D&!SCE) | (SCD&SCE)";', "")
        with self.assertRaises(CheckFailed):
            mapping.scan_flop(mapping.Library.parse(text, "case.lib").cells["scan_flop"])

    def test_patterns(self):
        self.assertEqual(mapping.scan_patterns(parse(NAND)), "// The library holds no scan flip-flop\n")
        patterns = mapping.scan_patterns(parse(NAND, flop()))
        print(patterns)
        self.assertIn("module scan_flop (CLK, D, SCD, SCE, RESET_B, Q);", patterns)
        self.assertIn("\\$_MUX_ scan (.A(D), .B(SCD), .S(SCE), .Y(next));", patterns)
        self.assertIn("\\$_DFF_PN0_ flop (.C(CLK), .D(next), .Q(Q), .R(RESET_B));", patterns)


class Words(unittest.TestCase):
    def test_kinds(self):
        cases = {"$_NOT_": "an inverter",
                 "$_MUX_": "a two-input multiplexer",
                 "$_DFF_P_": "a D flip-flop on the rising clock edge",
                 "$_DFF_N_": "a D flip-flop on the falling clock edge",
                 "$_DFF_PN0_": "a D flip-flop on the rising clock edge with asynchronous active-low reset",
                 "$_DFF_NP1_": "a D flip-flop on the falling clock edge with asynchronous active-high set",
                 "$_DFFE_PP_": "a D flip-flop on the rising clock edge with an active-high enable",
                 "$_DFFE_PN0N_": "a D flip-flop on the rising clock edge with asynchronous active-low reset and an "
                                 "active-low enable",
                 "$_SDFF_PP1_": "a D flip-flop on the rising clock edge with synchronous active-high set",
                 "$_SDFFCE_PN0P_": "a D flip-flop on the rising clock edge with synchronous active-low reset and an "
                                   "active-high enable that also gates the reset",
                 "$_DFFSR_PNN_": "a D flip-flop on the rising clock edge with active-low set and active-low reset",
                 "$_ALDFF_PP_": "a D flip-flop on the rising clock edge with an active-high asynchronous load",
                 "$_DLATCH_P_": "a latch, transparent while its enable is high",
                 "$_DLATCH_NN0_": "a latch, transparent while its enable is low with asynchronous active-low reset",
                 "$_DLATCHSR_PPP_": "a latch, transparent while its enable is high with active-high set and "
                                    "active-high reset",
                 "$_SR_NN_": "a set-reset latch with active-low set and active-low reset",
                 "$_FF_": "a flip-flop on the global clock"}
        for kind, words in cases.items():
            self.assertEqual(mapping.describe(kind), words, kind)

    def test_unknown_and_garbled_kinds_are_given_as_they_are(self):
        for kind in ("$_FOO_", "$_DFF_PX_", "$_DFF_PN2_", "$_DFF_PNN_", "$_DFFE_P0_", "$add"):
            self.assertEqual(mapping.describe(kind), f"a cell of type {kind}, which the check cannot name", kind)

    def test_sequential_kinds(self):
        for kind in ("$_DFF_PN0_", "$_DLATCH_P_", "$_SR_NN_", "$_FF_", "$_SDFFE_PP0P_"):
            self.assertTrue(mapping.is_sequential(kind), kind)
        for kind in ("$_MUX_", "$_NOT_", "case_sdfrtp"):
            self.assertFalse(mapping.is_sequential(kind), kind)


class Proof(unittest.TestCase):
    def test_a_netlist_that_differs_from_the_design_fails(self):
        library = os.path.join(CASES, "synth_case.lib")
        design = os.path.join(CASES, "scan_shift.v")
        folder = tempfile.mkdtemp(prefix="vorcc-synth-proof-")
        try:
            print("mapping the shift register, then proving it against a library whose scan select is inverted")
            deadline = time.monotonic() + mapping.BUDGET
            self.assertEqual(mapping.map_design(design, library, folder, deadline).problems, [])
            with open(library) as source:
                text = source.read()
            swapped = text.replace('next_state : "(D&!SCE) | (SCD&SCE)";', 'next_state : "(D&SCE) | (SCD&!SCE)";')
            self.assertNotEqual(swapped, text)
            with open(os.path.join(folder, "library.lib"), "w") as target:
                target.write(swapped)
            failure = mapping.prove(folder, "scan_shift", deadline)
            print(f"proof: {failure}")
            self.assertIsNotNone(failure)
        finally:
            shutil.rmtree(folder, ignore_errors=True)

    def test_missing_design_fails(self):
        folder = tempfile.mkdtemp(prefix="vorcc-synth-proof-")
        try:
            with self.assertRaises(CheckFailed):
                mapping.map_design(os.path.join(CASES, "no_such.v"), os.path.join(CASES, "synth_case.lib"), folder)
        finally:
            shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    unittest.main(verbosity=2)
