#!/usr/bin/env python3
# OpenSTA and Yosys on the sequential case library

import bisect
import os
import re
import shutil
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "sta"))
import opensta  # noqa: E402
from opensta import CheckFailed  # noqa: E402

LIBRARY = os.path.join(opensta.ROOT, "tests", "cases", "liberty", "sequential_case.lib")
VERILOG = os.path.join(opensta.CASES, "sequential_case.v")
SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "sequential_case.tcl")
CELL = "case_sdfrtp"
PREFIX = "sequential_case"

# Off the grid, in the last interval of every axis they meet (ns, pF)
CLOCK_SLEW = 0.63
DATA_SLEW = 0.77
LOAD = 0.047

# 0.1 ps, in ns
TOLERANCE = 1e-4

LIBRARY_LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s+library (setup|hold|recovery|removal) time\s*$")
PULSE_LINE = re.compile(r"^\s*(\S+)\s+required pulse width \((low|high)\)\s*$")


def read_table(group, name, what):
    """index_1, index_2 (empty for a 1-D table) and the rows of one table group."""
    bodies = opensta.group_bodies(group, rf'\b{name}\s*\(\s*"?\w+"?\s*\)')
    if len(bodies) != 1:
        raise CheckFailed(f"{what}: {len(bodies)} {name} tables")
    body = bodies[0]
    index1 = opensta.strings(body, "index_1", what)
    index2 = opensta.strings(body, "index_2", what) if re.search(r"\bindex_2\s*\(", body) else [[]]
    values = opensta.strings(body, "values", what)
    if len(index1) != 1 or len(index2) != 1:
        raise CheckFailed(f"{what}: an index holds more than one string")
    index1, index2 = index1[0], index2[0]
    rows = values if index2 else [[value] for value in values[0]] if len(values) == 1 else None
    if rows is None or len(rows) != len(index1) or any(len(row) != max(len(index2), 1) for row in rows):
        raise CheckFailed(f"{what}: values do not fill the {len(index1)} x {max(len(index2), 1)} index")
    for axis in (index1, index2):
        if any(b <= a for a, b in zip(axis, axis[1:])):
            raise CheckFailed(f"{what}: an index is not ascending")
    return {"index1": index1, "index2": index2, "values": rows, "what": f"{what} {name}"}


def timing_group(text, pin, timing_type, related, when=None):
    pins = opensta.group_bodies(text, rf'\bpin\s*\(\s*"{pin}"\s*\)')
    if len(pins) != 1:
        raise CheckFailed(f"{len(pins)} groups of pin {pin}")
    groups = [body for body in opensta.group_bodies(pins[0], r"\btiming\s*\(\s*\)")
              if opensta.attribute(body, "timing_type") == timing_type and opensta.attribute(body, "related_pin") == related
              and opensta.attribute(body, "when") == when]
    if len(groups) != 1:
        raise CheckFailed(f"pin {pin} holds {len(groups)} {timing_type} groups to {related} with when {when}")
    return groups[0]


def locate(axis, x, inside):
    if inside and not axis[-2] < x < axis[-1]:
        raise CheckFailed(f"{x} is not off the grid inside the last interval {axis[-2]:g} to {axis[-1]:g}")
    k = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
    return k, (x - axis[k]) / (axis[k + 1] - axis[k])


def interpolate(table, x, y=None, inside=True):
    """Linear or bilinear lookup, extrapolating along the end interval as OpenSTA does when not inside."""
    i, u = locate(table["index1"], x, inside)
    values = table["values"]
    if not table["index2"]:
        corners = [values[i][0], values[i + 1][0]]
        if inside and len(set(corners)) != 2:
            raise CheckFailed(f"{table['what']}: the interval's ends are equal")
        return (1 - u) * corners[0] + u * corners[1]
    j, v = locate(table["index2"], y, inside)
    corners = [values[i][j], values[i][j + 1], values[i + 1][j], values[i + 1][j + 1]]
    outer = [values[0][0], values[0][-1], values[-1][0], values[-1][-1]]
    if inside and (len(set(corners)) != 4 or len(set(outer)) != 4):
        raise CheckFailed(f"{table['what']}: the corners do not all differ")
    return (1 - u) * (1 - v) * corners[0] + (1 - u) * v * corners[1] + u * (1 - v) * corners[2] + u * v * corners[3]


def sections(output):
    found = {}
    name = None
    for line in output.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise CheckFailed(f"report section {name} appears twice")
            found[name] = []
        elif name:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(found, name):
    if name not in found:
        raise CheckFailed(f"no report section {name}")
    return found[name]


def library_time(text, kind):
    """A check's own time: the setup and recovery lines give it negated."""
    lines = [match for match in map(LIBRARY_LINE.match, text.splitlines()) if match]
    if len(lines) != 1 or lines[0].group(3) != kind:
        raise CheckFailed(f"expected one library {kind} time line, found {len(lines)}")
    increment = opensta.number(lines[0].group(1), f"library {kind} time")
    return -increment if kind in ("setup", "recovery") else increment


def pin_figures(text, pin, edge):
    lines = [match for match in map(opensta.PATH_LINE.match, text.splitlines())
             if match and match.group(5) == pin and opensta.EDGES[match.group(4)] == edge]
    if len(lines) != 1:
        raise CheckFailed(f"expected one {edge} line of {pin}, found {len(lines)}")
    return {"slew": opensta.number(lines[0].group(1), f"{pin} slew"),
            "delay": opensta.number(lines[0].group(2), f"{pin} delay")}


def pulse_width(text, level):
    lines = [match for match in map(PULSE_LINE.match, text.splitlines()) if match]
    if len(lines) != 1 or lines[0].group(2) != level:
        raise CheckFailed(f"expected one required pulse width ({level}) line, found {len(lines)}")
    return opensta.number(lines[0].group(1), "required pulse width")


def expect_slew(text, pin, edge, slew):
    reported = pin_figures(text, pin, edge)["slew"]
    if abs(reported - slew) > 1e-6:
        raise CheckFailed(f"{pin} has slew {reported}, not the {slew} that was set")


def verdict(reported, expected, wrong):
    """ok when OpenSTA lies within the tolerance of the table and every wrong table lies beyond it."""
    if abs(reported - expected) > TOLERANCE:
        return "DIFFERS"
    if min(abs(expected - value) for value in wrong) <= TOLERANCE:
        return "UNDECIDED"
    return "ok"


def checked_time(pin, edge, kind):
    def read(text):
        expect_slew(text, pin, edge, DATA_SLEW)
        return library_time(text, kind)
    return read


def clocked_figure(edge, field):
    def read(text):
        expect_slew(text, "u1/CLK", "rise", CLOCK_SLEW)
        return pin_figures(text, "u1/Q", edge)[field]
    return read


def clear_delay(text):
    expect_slew(text, "u1/RESET_B", "fall", DATA_SLEW)
    return pin_figures(text, "u1/Q", "fall")["delay"]


def self_check():
    """A garbled table, a missing or doubled line and a figure just past the tolerance must be refused."""
    good = 'rise_constraint ("t") {\n index_1 ("1, 2");\n index_2 ("1, 3");\n values ("1, 2", "3, 5");\n}'
    table = read_table(good, "rise_constraint", "self-check")
    cases = [("short row", lambda: read_table(good.replace('"3, 5"', '"3"'), "rise_constraint", "self-check")),
             ("row too many", lambda: read_table(good.replace('"3, 5"', '"3, 5", "6, 7"'), "rise_constraint", "x")),
             ("garbled value", lambda: read_table(good.replace('"3, 5"', '"3, 5x"'), "rise_constraint", "x")),
             ("missing table", lambda: read_table(good, "fall_constraint", "self-check")),
             ("point on the grid", lambda: interpolate(table, 2, 2)),
             ("point before the last interval", lambda: interpolate(read_table(
                 good.replace('"1, 2"', '"1, 2, 3"', 1).replace('"3, 5"', '"3, 5", "6, 8"'),
                 "rise_constraint", "x"), 1.5, 2)),
             ("equal corners", lambda: interpolate(read_table(good.replace('"3, 5"', '"2, 5"'), "rise_constraint",
                                                              "x"), 1.5, 2)),
             ("no library line", lambda: library_time("  0.1  0.1  data arrival time", "setup")),
             ("two library lines", lambda: library_time("  -0.1  9.9  library setup time\n"
                                                        "  -0.1  9.9  library setup time", "setup")),
             ("hold line for setup", lambda: library_time("  -0.1  -0.1  library hold time", "setup")),
             ("garbled library line", lambda: library_time("  -0.1x  9.9  library setup time", "setup")),
             ("missing section", lambda: section({"setup_rise": ""}, "hold_rise"))]
    refused = 0
    for what, action in cases:
        try:
            action()
            print(f"{PREFIX}: self-check {what}: accepted")
        except CheckFailed as error:
            print(f"{PREFIX}: self-check {what}: refused ({error})")
            refused += 1
    middle = interpolate(table, 1.5, 2)
    verdicts = [verdict(1 + 1.1 * TOLERANCE, 1, [2]), verdict(1 - 1.1 * TOLERANCE, 1, [2]),
                verdict(1 + 0.9 * TOLERANCE, 1, [2]), verdict(1, 1, [2, 1 + 0.9 * TOLERANCE])]
    print(f"{PREFIX}: self-check bilinear middle {middle:g} (2.75 expected); 1.1 tolerances above, below, 0.9 above, "
          f"a wrong table 0.9 tolerances away: {', '.join(verdicts)}")
    if refused != len(cases) or abs(middle - 2.75) > 1e-12 or verdicts != ["DIFFERS", "DIFFERS", "ok", "UNDECIDED"]:
        raise CheckFailed("the self-check accepted a bad input or refused a good one")


def expectations(text):
    """Each figure as (section, what, reader, expected, the wrong tables' values)."""
    data = {kind: timing_group(text, "D", f"{kind}_rising", "CLK") for kind in ("setup", "hold")}
    reset = {kind: timing_group(text, "RESET_B", f"{kind}_rising", "CLK") for kind in ("recovery", "removal")}
    clocked = timing_group(text, "Q", "rising_edge", "CLK")
    cleared = timing_group(text, "Q", "clear", "RESET_B")
    pulse = timing_group(text, "CLK", "min_pulse_width", "CLK")
    scan = {"default": timing_group(text, "SCD", "setup_rising", "CLK"),
            "selected": timing_group(text, "SCD", "setup_rising", "CLK", "SCE")}
    for group in (clocked, cleared):
        if opensta.attribute(group, "timing_sense") not in ("non_unate", "positive_unate"):
            raise CheckFailed(f"unexpected timing_sense {opensta.attribute(group, 'timing_sense')}")

    def check(group, name, x, y):
        return interpolate(read_table(group, name, "case"), x, y)

    def swapped(group, name, x, y):
        return interpolate(read_table(group, name, "case"), y, x, inside=False)

    # Setup and hold of D, each against the other edge, the other check and its axes swapped
    figures = []
    for kind, other_kind in (("setup", "hold"), ("hold", "setup")):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            table = f"{edge}_constraint"
            figures.append((f"{kind}_{edge}", f"D {kind} {edge}", checked_time("u1/D", edge, kind),
                            check(data[kind], table, CLOCK_SLEW, DATA_SLEW),
                            [check(data[kind], f"{other}_constraint", CLOCK_SLEW, DATA_SLEW),
                             check(data[other_kind], table, CLOCK_SLEW, DATA_SLEW),
                             swapped(data[kind], table, CLOCK_SLEW, DATA_SLEW)]))

    # CLK to Q delay and slew of each edge
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        figures.append((f"clock_to_q_{edge}", f"CLK to Q {edge} delay", clocked_figure(edge, "delay"),
                        check(clocked, f"cell_{edge}", CLOCK_SLEW, LOAD),
                        [check(clocked, f"cell_{other}", CLOCK_SLEW, LOAD),
                         check(clocked, f"{edge}_transition", CLOCK_SLEW, LOAD),
                         swapped(clocked, f"cell_{edge}", CLOCK_SLEW, LOAD)]))
        figures.append((f"clock_to_q_{edge}", f"CLK to Q {edge} slew", clocked_figure(edge, "slew"),
                        check(clocked, f"{edge}_transition", CLOCK_SLEW, LOAD),
                        [check(clocked, f"{other}_transition", CLOCK_SLEW, LOAD)]))

    # Reset checks, the clock's low pulse and the clear arc
    for kind, other in (("recovery", "removal"), ("removal", "recovery")):
        figures.append((kind, f"RESET_B {kind}", checked_time("u1/RESET_B", "rise", kind),
                        check(reset[kind], "rise_constraint", CLOCK_SLEW, DATA_SLEW),
                        [check(reset[other], "rise_constraint", CLOCK_SLEW, DATA_SLEW)]))
    figures.append(("pulse_width", "CLK low pulse width", lambda output: pulse_width(output, "low"),
                    interpolate(read_table(pulse, "fall_constraint", "case"), CLOCK_SLEW),
                    [interpolate(read_table(pulse, "rise_constraint", "case"), CLOCK_SLEW)]))
    figures.append(("clear_fall", "RESET_B to Q clear delay", clear_delay, check(cleared, "cell_fall", DATA_SLEW, LOAD),
                    [interpolate(read_table(clocked, "cell_fall", "case"), DATA_SLEW, LOAD, inside=False)]))

    # With SCE free OpenSTA takes the worse of SCD's two setup groups. Once case analysis makes the when true it
    # takes the when group alone, although the default group holds more.
    default = check(scan["default"], "rise_constraint", CLOCK_SLEW, DATA_SLEW)
    selected = check(scan["selected"], "rise_constraint", CLOCK_SLEW, DATA_SLEW)
    scan_setup = checked_time("u1/SCD", "rise", "setup")
    if not selected < default:
        raise CheckFailed("the when group of SCD must hold less than its default group")
    figures.append(("scan_setup_free", "SCD setup with SCE free, the default group", scan_setup, default, [selected]))
    figures.append(("scan_setup_selected", "SCD setup with SCE at 1, the when group", scan_setup, selected, [default]))
    figures.append(("scan_setup_deselected", "SCD setup with SCE at 0, the default group", scan_setup, default,
                    [selected]))
    return figures


def check_yosys():
    if shutil.which("yosys") is None:
        raise CheckFailed("yosys is not on PATH")
    print(f"{PREFIX}: yosys read_liberty -lib", flush=True)
    result = opensta.run(["yosys", "-p", f"read_liberty -lib {LIBRARY}"])
    output = result.stdout + result.stderr
    problems = [line.strip() for line in output.splitlines() if re.search(r"(?i)\b(error|warning)\b", line)]
    if result.returncode != 0:
        problems.append(f"yosys exited with status {result.returncode}")
    if "Imported 1 cell types from liberty file." not in output:
        problems.append("yosys did not import the one cell")
    for problem in problems:
        print(f"{PREFIX}: yosys: {problem}")
    if not problems:
        print(f"{PREFIX}: yosys imported {CELL} with no error or warning")
    return problems


def main():
    failures = []
    try:
        self_check()
        with open(LIBRARY) as library:
            text = library.read()
        print(f"{PREFIX}: {os.path.relpath(LIBRARY, opensta.ROOT)}: {text.splitlines()[0]}")
        figures = expectations(text)

        print(f"{PREFIX}: running sta at clock slew {CLOCK_SLEW} ns, data slew {DATA_SLEW} ns, load {LOAD} pF",
              flush=True)
        output, problems = opensta.run_sta(SCRIPT, {
            "VORCC_STA_LIBERTY": LIBRARY, "VORCC_STA_VERILOG": VERILOG, "VORCC_STA_TOP": opensta.top_module(VERILOG),
            "VORCC_STA_CLOCK_SLEW": str(CLOCK_SLEW), "VORCC_STA_DATA_SLEW": str(DATA_SLEW),
            "VORCC_STA_LOAD": str(LOAD)})
        opensta.print_problems(f"{PREFIX}: sta", output, problems)
        failures += problems
        found = sections(output)

        # Compare each figure, and make sure a wrong table would have been caught
        for name, what, reader, expected, wrong in figures:
            try:
                reported = reader(section(found, name))
            except CheckFailed as error:
                failures.append(f"{what}: {error}")
                print(f"{PREFIX}: {what}: {error}")
                continue
            off = abs(reported - expected)
            nearest = min(abs(expected - value) for value in wrong)
            result = verdict(reported, expected, wrong)
            print(f"{PREFIX}: {what}: OpenSTA {reported:.6f} ns, table {expected:.6f} ns, off by "
                  f"{off * 1000:.4f} ps, nearest wrong table {nearest * 1000:.1f} ps away  {result}")
            if result != "ok":
                failures.append(f"{what}: {result.lower()}")

        failures += check_yosys()
    except (CheckFailed, OSError) as error:
        failures.append(str(error))

    for failure in failures:
        print(f"{PREFIX}: {failure}")
    if failures:
        print(f"{PREFIX}: FAILED with {len(failures)} problems")
        return 1
    print(f"{PREFIX}: passed within {TOLERANCE * 1000:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
