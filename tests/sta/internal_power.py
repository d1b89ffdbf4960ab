#!/usr/bin/env python3
# OpenSTA's internal power against the library's tables

import bisect
import os
import re
import shutil
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "sta"))
import opensta  # noqa: E402
from opensta import CheckFailed  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "internal_power.tcl")
HEADER = os.path.join(opensta.ROOT, "build", "header", "tt.json")
CASE_LIBRARY = os.path.join(opensta.CASES, "internal_power_case.lib")
CASE_EDGES = os.path.join(opensta.CASES, "internal_power_case.toml")
CASE_VERILOG = os.path.join(opensta.CASES, "internal_power_case.v")
FA_2 = "sky130_fd_sc_hd__fa_2"
CLKBUF_8 = "sky130_fd_sc_hd__clkbuf_8"
PREFIX = "internal_power"
TOLERANCE = 0.005

# Transitions of the toggling input per ns, at a duty of 0.5
DENSITY = 0.2


@dataclass
class Point:
    name: str
    cell: str
    verilog: str
    slew: float
    loads: dict
    held: dict
    related: str = "A"
    random: tuple = ()
    miss: str = ""


# OpenSTA weights the groups of one related pin by the chance that the pin
# toggles the output and never by their when, so a held side state gets the
# mean of fa_2's two groups of A to SUM
WHEN_MISS = "OpenSTA 3.1.0 averages the when groups of A to SUM instead of taking the one that holds"

# Off the grid, in the last interval of both axes of every table looked up (ns, pF)
POINTS = [
    Point("fa_2, B and CIN at random", FA_2, os.path.join(opensta.CASES, "internal_power_fa_2.v"), 1.2,
          {"COUT": 0.2, "SUM": 0.15}, {}, random=("B", "CIN")),
    Point("fa_2, A moves COUT and SUM", FA_2, os.path.join(opensta.CASES, "internal_power_fa_2.v"), 1.2,
          {"COUT": 0.2, "SUM": 0.15}, {"B": 1, "CIN": 0}, miss=WHEN_MISS),
    Point("fa_2, A moves SUM alone", FA_2, os.path.join(opensta.CASES, "internal_power_fa_2.v"), 1.2,
          {"COUT": 0.2, "SUM": 0.15}, {"B": 1, "CIN": 1}, miss=WHEN_MISS),
    Point("clkbuf_8", CLKBUF_8, os.path.join(opensta.CASES, CLKBUF_8 + ".v"), 1.25, {"X": 0.6}, {}),
]

REPORT_HEADINGS = [re.compile(r"^\s*Internal\s+Switching\s+Leakage\s+Total\s*$"),
                   re.compile(r"^\s*Power\s+Power\s+Power\s+Power \(Watts\)\s*$"),
                   re.compile(r"^-+$")]
REPORT_ROW = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_table(group, name, what):
    """index_1, index_2 and the rows of one two-axis table group."""
    bodies = opensta.group_bodies(group, rf'\b{name}\s*\(\s*"?\w+"?\s*\)')
    if len(bodies) != 1:
        raise CheckFailed(f"{what}: {len(bodies)} {name} tables")
    slews = opensta.strings(bodies[0], "index_1", what)
    loads = opensta.strings(bodies[0], "index_2", what)
    rows = opensta.strings(bodies[0], "values", what)
    if len(slews) != 1 or len(loads) != 1:
        raise CheckFailed(f"{what}: an index holds more than one string")
    slews, loads = slews[0], loads[0]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CheckFailed(f"{what}: values do not fill the {len(slews)} x {len(loads)} index")
    for axis in (slews, loads):
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            raise CheckFailed(f"{what}: an index is not ascending")
    return {"slews": slews, "loads": loads, "rows": rows, "what": f"{what} {name}"}


def locate(axis, x, what):
    if not axis[-2] < x < axis[-1]:
        raise CheckFailed(f"{what}: {x} is not off the grid inside the last interval {axis[-2]:g} to {axis[-1]:g}")
    k = bisect.bisect_right(axis, x) - 1
    return k, (x - axis[k]) / (axis[k + 1] - axis[k])


def lookup(table, slew, load):
    """Bilinear lookup between the grid points that bracket the slew and the load."""
    i, u = locate(table["slews"], slew, f"{table['what']} slew")
    j, v = locate(table["loads"], load, f"{table['what']} load")
    rows = table["rows"]
    return ((1 - u) * (1 - v) * rows[i][j] + (1 - u) * v * rows[i][j + 1]
            + u * (1 - v) * rows[i + 1][j] + u * v * rows[i + 1][j + 1])


TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*|[01])|([!'&*|+^()]))")


def evaluate(expression, levels):
    """A Liberty function or when at the given pin levels (0 or 1), with ! ' before ^ before & * before | +."""
    tokens = []
    position = 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CheckFailed(f"'{expression}' is not understood at '{text[position:]}'")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    tokens.append(None)
    cursor = [0]

    def peek():
        return tokens[cursor[0]]

    def take():
        cursor[0] += 1
        return tokens[cursor[0] - 1]

    def primary():
        token = take()
        if token == "!":
            return 1 - primary()
        if token == "(":
            value = either()
            if take() != ")":
                raise CheckFailed(f"'{expression}' has an unclosed parenthesis")
        elif token in ("0", "1"):
            value = int(token)
        elif token and re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise CheckFailed(f"'{expression}' names {token}, which has no level")
            value = levels[token]
        else:
            raise CheckFailed(f"'{expression}' has '{token}' where a pin is expected")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def exclusive():
        value = primary()
        while peek() == "^":
            take()
            value ^= primary()
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*"):
            take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    value = either()
    if peek() is not None:
        raise CheckFailed(f"'{expression}' has '{peek()}' left over")
    return value


def read_cell(text, cell):
    """Outputs of one cell, each with its function and internal_power groups."""
    cells = opensta.group_bodies(text, rf'\bcell\s*\(\s*"?{cell}"?\s*\)')
    if len(cells) != 1:
        raise CheckFailed(f"found {len(cells)} groups of cell {cell}")
    outputs = {}
    for name in re.findall(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', cells[0]):
        pins = opensta.group_bodies(cells[0], rf'\bpin\s*\(\s*"?{name}"?\s*\)')
        if len(pins) != 1:
            raise CheckFailed(f"{cell}: found {len(pins)} groups of pin {name}")
        if opensta.attribute(pins[0], "direction") != "output":
            continue
        function = opensta.attribute(pins[0], "function")
        if function is None:
            raise CheckFailed(f"{cell} {name} has no function")
        groups = []
        for body in opensta.group_bodies(pins[0], r"\binternal_power\s*\(\s*\)"):
            related = opensta.attribute(body, "related_pin")
            when = opensta.attribute(body, "when")
            what = f"{cell} {name} internal_power to {related}" + (f" when {when}" if when else "")
            groups.append({"related": related, "when": when, "what": what,
                           "rise": read_table(body, "rise_power", what),
                           "fall": read_table(body, "fall_power", what)})
        outputs[name] = {"function": function, "groups": groups}
    if not outputs:
        raise CheckFailed(f"{cell} has no output")
    return outputs


def moved_outputs(outputs, point):
    """Outputs whose function changes with the related input in the held state."""
    moved = []
    for name, output in outputs.items():
        low = evaluate(output["function"], {**point.held, point.related: 0})
        high = evaluate(output["function"], {**point.held, point.related: 1})
        if low != high:
            moved.append(name)
    return moved


def chosen_group(output, name, point):
    """The group to the related pin whose when holds, or the one without when where none does."""
    groups = [group for group in output["groups"] if group["related"] == point.related]
    holding = [group for group in groups if group["when"] and evaluate(group["when"], point.held)]
    if len(holding) > 1:
        raise CheckFailed(f"{name}: {len(holding)} when groups to {point.related} hold in the held state")
    if holding:
        return holding[0]
    plain = [group for group in groups if not group["when"]]
    if len(plain) != 1:
        raise CheckFailed(f"{name}: no when holds and {len(plain)} groups to {point.related} have no when")
    return plain[0]


def energies(group, slew, load):
    return lookup(group["rise"], slew, load), lookup(group["fall"], slew, load)


def event_terms(outputs, point):
    """The rise and fall energy (pJ) of the chosen group of every output that the edge moves."""
    moved = moved_outputs(outputs, point)
    if not moved:
        raise CheckFailed(f"{point.name}: the edge of {point.related} moves no output")
    terms = {}
    for name in moved:
        if name not in point.loads:
            raise CheckFailed(f"{point.name}: {name} has no load")
        group = chosen_group(outputs[name], name, point)
        terms[name] = (group, energies(group, point.slew, point.loads[name]))
    return terms


def power(energy):
    """W from a mean energy per transition in pJ at DENSITY transitions per ns."""
    return DENSITY * 1e9 * energy * 1e-12


def wrong_readings(outputs, point, terms):
    """Figures that a wrong weighting of the edges, the when groups or the outputs would give."""
    # One edge of the related input alone, each output taking the table of the edge it makes
    readings = {}
    for edge, level in (("rising", 1), ("falling", 0)):
        energy = 0.0
        for name, (_, (rise, fall)) in terms.items():
            follows = evaluate(outputs[name]["function"], {**point.held, point.related: 1}) == 1
            energy += rise if follows == bool(level) else fall
        readings[f"{point.related} {edge} alone"] = power(energy)

    # Every group to the related pin averaged, whatever its when
    averaged = 0.0
    several = False
    for name in terms:
        groups = [group for group in outputs[name]["groups"] if group["related"] == point.related]
        several = several or len(groups) > 1
        averaged += sum(sum(energies(group, point.slew, point.loads[name])) / 2 for group in groups) / len(groups)
    if several:
        readings["when groups averaged"] = power(averaged)

    # Outputs that the edge leaves alone counted too, or a moved output left out
    # A resting output without a group for the state adds nothing, as in a power tool
    resting = [name for name in outputs if name not in terms and name in point.loads
               and any(group["related"] == point.related and (not group["when"] or evaluate(group["when"], point.held))
                       for group in outputs[name]["groups"])]
    if resting:
        total = sum(sum(energy) / 2 for _, energy in terms.values())
        for name in resting:
            total += sum(energies(chosen_group(outputs[name], name, point), point.slew, point.loads[name])) / 2
        readings["resting outputs counted"] = power(total)
    if len(terms) > 1:
        for name, (_, energy) in terms.items():
            readings[f"{name} alone"] = power(sum(energy) / 2)
    return readings


def verdict(reported, expected, wrong):
    """ok when OpenSTA lies within the tolerance and every wrong reading lies beyond it."""
    if abs(reported / expected - 1) > TOLERANCE:
        return "DIFFERS"
    if any(abs(value / expected - 1) <= TOLERANCE for value in wrong.values()):
        return "UNDECIDED"
    return "ok"


def internal_power(output, instance="u1"):
    """Internal power of the instance from report_power -instances; every line must be understood."""
    rows = []
    headings = [0] * len(REPORT_HEADINGS)
    for line in output.splitlines():
        if not line.strip() or line == opensta.FINISHED:
            continue
        matched = [k for k, heading in enumerate(REPORT_HEADINGS) if heading.match(line)]
        if matched:
            headings[matched[0]] += 1
            continue
        match = REPORT_ROW.match(line)
        if not match or match.group(5) != instance:
            raise CheckFailed(f"report line '{line.strip()}' is not understood")
        rows.append(match)
    if headings != [1] * len(REPORT_HEADINGS):
        raise CheckFailed(f"report_power gave its heading lines {headings} times, not once each")
    if len(rows) != 1:
        raise CheckFailed(f"report_power gave {len(rows)} lines of {instance}")
    internal, switching, leakage, total = (opensta.number(rows[0].group(k), "report_power figure") for k in range(1, 5))
    if internal <= 0 or abs(internal + switching + leakage - total) > 1e-6 * total:
        raise CheckFailed(f"report_power of {instance}: internal {internal} W does not fit its total {total} W")
    return internal


def run_point(library, point):
    settings = {"VORCC_STA_LIBERTY": library, "VORCC_STA_VERILOG": point.verilog,
                "VORCC_STA_TOP": opensta.top_module(point.verilog), "VORCC_STA_RELATED": point.related,
                "VORCC_STA_SLEW": repr(point.slew), "VORCC_STA_DENSITY": repr(DENSITY),
                "VORCC_STA_LOADS": " ".join(f"{port} {load!r}" for port, load in point.loads.items()),
                "VORCC_STA_HELD": " ".join(f"{port} {level}" for port, level in point.held.items()),
                "VORCC_STA_RANDOM": " ".join(point.random)}
    output, problems = opensta.run_sta(SCRIPT, settings)
    opensta.print_problems(f"{PREFIX}: {point.name}: sta", output, problems)
    if problems:
        raise CheckFailed(f"{point.name}: sta gave {len(problems)} problems")
    return internal_power(output)


def held_text(point):
    text = ", ".join(f"{port}={level}" for port, level in point.held.items())
    if point.random:
        text = ", ".join(point.random) + " at random, each high half the time"
    return text or "no side input"


def side_states(point):
    """Every held state that the point stands for, with its probability."""
    if not point.random:
        return [(point, 1.0)]
    states = []
    for code in range(1 << len(point.random)):
        levels = {pin: (code >> k) & 1 for k, pin in enumerate(point.random)}
        states.append((Point(point.name, point.cell, point.verilog, point.slew, point.loads,
                             {**point.held, **levels}, point.related), 0.5 ** len(point.random)))
    return states


def check_point(text, library, point):
    """Failures of one point, or none."""
    outputs = read_cell(text, point.cell)
    print(f"{PREFIX}: {point.name}: {point.related} at {point.slew} ns and {DENSITY} transitions per ns, "
          f"{held_text(point)}", flush=True)

    # Weight each side state's sum of groups by its probability
    expected = 0.0
    wrong = {}
    for state, chance in side_states(point):
        terms = event_terms(outputs, state)
        for what, value in wrong_readings(outputs, state, terms).items():
            wrong[what] = wrong.get(what, 0.0) + chance * value
        for name, (group, (rise, fall)) in terms.items():
            print(f"{PREFIX}:   {held_text(state)}, chance {chance:g}: {group['what']} at {point.loads[name]} pF: "
                  f"rise {rise:.8f} pJ, fall {fall:.8f} pJ")
        expected += chance * power(sum((rise + fall) / 2 for _, (rise, fall) in terms.values()))
    if point.random:
        wrong = {what: value for what, value in wrong.items() if what != "when groups averaged"}
    reported = run_point(library, point)
    result = verdict(reported, expected, wrong)
    print(f"{PREFIX}:   OpenSTA {reported:.8e} W, table sum {expected:.8e} W, off by "
          f"{100 * (reported / expected - 1):+.3f}%  {result}")
    matches = [what for what, value in wrong.items() if abs(reported / value - 1) <= TOLERANCE]
    for what, value in wrong.items():
        mark = "  (OpenSTA's figure)" if what in matches else ""
        print(f"{PREFIX}:   {what}: {value:.8e} W, {100 * (value / expected - 1):+.2f}% off the table sum{mark}")
    if point.miss:
        if result == "ok":
            return [f"{point.name}: a listed miss now passes, so it must come off the list"]
        print(f"{PREFIX}:   listed miss, not failed: {point.miss}")
        return []
    if result == "ok":
        return []
    return [f"{point.name}: {result.lower()}" + (f", OpenSTA gives the reading {', '.join(matches)}" if matches else "")]


def read_case():
    with open(CASE_EDGES, "rb") as stream:
        data = tomllib.load(stream)
    try:
        cell, related, slew, loads = data["cell"], data["related_pin"], float(data["slew"]), data["loads"]
        edges = [(edge["name"], Point(edge["name"], cell, CASE_VERILOG, slew,
                                      {port: float(load) for port, load in loads.items()}, dict(edge["held"]),
                                      related),
                  float(edge["rise_energy"]), float(edge["fall_energy"]), bool(edge["counted_twice"]))
                 for edge in data["edge"]]
    except (KeyError, TypeError, ValueError) as error:
        raise CheckFailed(f"{CASE_EDGES}: {error!r}")
    if sorted(twice for *_, twice in edges) != [False, True]:
        raise CheckFailed(f"{CASE_EDGES} must hold one edge that the library counts twice and one that it does not")
    return edges


def check_case():
    """The planted double count must fail the comparison of each edge's sum with its energy."""
    with open(CASE_LIBRARY) as stream:
        text = stream.read()
    print(f"{PREFIX}: {os.path.relpath(CASE_LIBRARY, opensta.ROOT)}: {text.splitlines()[0]}", flush=True)
    failures = []
    for name, point, rise_energy, fall_energy, counted_twice in read_case():
        outputs = read_cell(text, point.cell)
        terms = event_terms(outputs, point)
        rise = sum(energy[0] for _, energy in terms.values())
        fall = sum(energy[1] for _, energy in terms.values())
        off = max(abs(rise / rise_energy - 1), abs(fall / fall_energy - 1))
        refused = off > TOLERANCE
        print(f"{PREFIX}: case {name}: {'+'.join(terms)} sum rise {rise:.6f} pJ, fall {fall:.6f} pJ, the edge's "
              f"energy rise {rise_energy:.6f} pJ, fall {fall_energy:.6f} pJ: {'refused' if refused else 'accepted'} "
              f"({100 * off:.1f}% off)")
        if refused != counted_twice:
            failures.append(f"case {name}: the sum was {'refused' if refused else 'accepted'}")

        # The consumer must count the edge as the library's sum does
        reported = run_point(CASE_LIBRARY, point)
        expected = power((rise + fall) / 2)
        print(f"{PREFIX}: case {name}: OpenSTA {reported:.6e} W, library sum {expected:.6e} W, the edge's energy "
              f"{power((rise_energy + fall_energy) / 2):.6e} W")
        if abs(reported / expected - 1) > TOLERANCE:
            failures.append(f"case {name}: OpenSTA differs from the library sum")
    return failures


def refused(what, action):
    try:
        action()
    except CheckFailed as error:
        print(f"{PREFIX}: self-check {what}: refused ({error})")
        return True
    print(f"{PREFIX}: self-check {what}: accepted")
    return False


def self_check():
    """Garbled input, a point off its interval and a figure just past the tolerance must be refused."""
    good = 'rise_power ("t") {\n index_1 ("1, 2, 4");\n index_2 ("1, 3");\n values ("1, 2", "3, 5", "7, 6");\n}'
    table = read_table(good, "rise_power", "self-check")
    report = ("       Internal      Switching        Leakage          Total\n"
              "          Power          Power          Power          Power (Watts)\n"
              "------------------------------------------------------------\n"
              " 1.00000000e-06 2.00000000e-06 3.00000000e-12 3.00000300e-06 u1\n")
    checks = [("short row", lambda: read_table(good.replace('"3, 5"', '"3"'), "rise_power", "x")),
              ("garbled value", lambda: read_table(good.replace('"3, 5"', '"3, 5x"'), "rise_power", "x")),
              ("missing table", lambda: read_table(good, "fall_power", "x")),
              ("point on the grid", lambda: lookup(table, 2, 2)),
              ("point before the last interval", lambda: lookup(table, 1.5, 2)),
              ("garbled expression", lambda: evaluate("(A&B", {"A": 1, "B": 1})),
              ("pin without a level", lambda: evaluate("A&C", {"A": 1, "B": 1})),
              ("garbled report line", lambda: internal_power(report.replace("1.00000000e-06", "1.0e-06x"))),
              ("warning in the report", lambda: internal_power("Warning: no activity\n" + report)),
              ("no instance line", lambda: internal_power(report.rsplit("\n", 2)[0] + "\n")),
              ("two instance lines", lambda: internal_power(report + report.splitlines()[-1] + "\n")),
              ("no heading", lambda: internal_power(report.split("\n", 1)[1]))]
    failed = [what for what, action in checks if not refused(what, action)]

    # Known figures: a bilinear point, the Liberty precedence and a whole report
    figures = {"lookup": (lookup(table, 3.5, 2.5), 0.25 * (0.25 * 3 + 0.75 * 5) + 0.75 * (0.25 * 7 + 0.75 * 6)),
               "xor": (evaluate("A^B^CIN", {"A": 1, "B": 1, "CIN": 1}), 1),
               "precedence": (evaluate("!A&B | A&!B'", {"A": 1, "B": 1}), 1),
               "when": (evaluate("(!B&CIN) | (B&!CIN)", {"B": 1, "CIN": 1}), 0),
               "report": (internal_power(report), 1e-6)}
    for what, (found, expected) in figures.items():
        print(f"{PREFIX}: self-check {what}: {found:g}, {expected:g} expected")
        if abs(found - expected) > 1e-12 * max(1.0, abs(expected)):
            failed.append(what)

    results = [verdict(1 + 1.1 * TOLERANCE, 1, {}), verdict(1 - 1.1 * TOLERANCE, 1, {}),
               verdict(1 + 0.9 * TOLERANCE, 1, {}), verdict(1, 1, {"wrong": 1 - 0.9 * TOLERANCE})]
    print(f"{PREFIX}: self-check 1.1 tolerances above, below, 0.9 above, a wrong reading 0.9 tolerances away: "
          f"{', '.join(results)}")
    if results != ["DIFFERS", "DIFFERS", "ok", "UNDECIDED"]:
        failed.append("the tolerance")
    if failed:
        raise CheckFailed("the self-check accepted a bad input or refused a good one: " + ", ".join(failed))


def main():
    start = time.monotonic()
    scratch = tempfile.mkdtemp(prefix="vorcc-sta-internal-power-")
    failures = []
    try:
        self_check()
        failures += check_case()

        # Merge the committed library and compare every point
        library = opensta.merge_library(scratch, opensta.committed_cells(), header=HEADER)
        with open(library) as stream:
            text = stream.read()
        for cell in sorted({point.cell for point in POINTS}):
            with open(os.path.join(opensta.CELL_FOLDER, cell + ".lib")) as stream:
                run = re.search(r"/\* generated by vorcc characterise \(make publish\)[^*]*\*/", stream.read())
            print(f"{PREFIX}: {cell}: {run.group(0) if run else 'no run named in its cell file'}")
        for point in POINTS:
            try:
                failures += check_point(text, library, point)
            except CheckFailed as error:
                print(f"{PREFIX}: {point.name}: {error}")
                failures.append(f"{point.name}: {error}")
    except (CheckFailed, OSError, tomllib.TOMLDecodeError) as error:
        failures.append(str(error))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    for failure in failures:
        print(f"{PREFIX}: {failure}")
    seconds = time.monotonic() - start
    if failures:
        print(f"{PREFIX}: FAILED with {len(failures)} problems in {seconds:.1f} s")
        return 1
    print(f"{PREFIX}: passed within {100 * TOLERANCE:g}% in {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
