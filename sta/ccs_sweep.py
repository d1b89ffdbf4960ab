#!/usr/bin/env python3
# OpenSTA ccs_ceff sweep of the committed cells

import argparse
import collections
import csv
import io
import itertools
import math
import os
import re
import shutil
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass, field

import opensta
from opensta import CheckFailed, number

SCRIPT = os.path.join(opensta.ROOT, "sta", "ccs_sweep.tcl")
DESCRIPTIONS = os.path.join(opensta.ROOT, "cells")
UNSEEN_FOLDER = os.path.join(opensta.ROOT, "tests", "cases", "unseen")
RESULTS = os.path.join(opensta.ROOT, "doc", "results")
KIT_PREFIX = "sky130_fd_sc_hd__"

EDGES = ("rise", "fall")
FIGURES = ("delay", "slew")
NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TABLE_HEADER = ["kind", "pin", "output", "edge", "slew", "load", "ccs_delay", "ccs_slew", "nldm_delay", "nldm_slew",
                "sense", "when"]
COMPARISONS = {"vectors": "ccs-point (ps)", "fallback": "ccs-point, table fallback (ps)",
               "nldm tight": "NLDM, 1% or 0.5 ps", "nldm loose": "NLDM, 5% or 2 ps", "ngspice": "ngspice, 5% or 2 ps"}

# Load split and bounds (share, ns)
DRIVER_SHARE = 0.999
AGREEMENT = 0.0005
TIGHT = (0.01, 0.0005)
LOOSE = (0.05, 0.002)

# Fallback probe (ns) and time budget (s)
PROBE_SHIFT = 0.05
PROBE_TOLERANCE = 1e-5
BUDGET = 1200.0

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
PIN_LINE = re.compile(rf"^\s*((?:{NUMBER}\s+){{3,4}})([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
LABEL_LINE = re.compile(rf"^\s*(?:{NUMBER}\s+){{1,3}}(?:[\^v]\s+)?(clock virtual \((?:rise|fall) edge\)|"
                        r"clock network delay \(ideal\)|clock reconvergence pessimism|input external delay|"
                        r"output external delay|data arrival time|data required time|slack \((?:MET|VIOLATED)\))\s*$")
REPORT_HEADER = "| arc | group | slew (ns) | load (pF) | model | figure | model (ns) | ngspice (ns) | of bound |"
REPORT_ROW = re.compile(r"\| (\w+ to \w+) \| ([^|]+) \| (\S+) \| (\S+) \| \w+ \| (\w+ \w+) \| \S+ \| (\S+) \| \S+ \|")
KNOWN_LINE = re.compile(r"^(\s*|-+|endpoints \d+|Path Group: virtual|Path Type: max|"
                        r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*|sta finished)$")
PYTHON_OPERATORS = {"!": "~", "'": ".__invert__()", "^": "+", "&": "&", "*": "&", "|": "|", "+": "|",
                    "(": "(", ")": ")"}


def read_text(path, what):
    if not os.path.isfile(path):
        raise CheckFailed(f"{what} {path} is missing")
    with open(path) as source:
        return source.read()


def number_list(text, what):
    return [number(item, what) for item in text.split(",") if item.strip()]


def scan_library(library, probe):
    """Write the probe library, and return the vectors it moved per cell and the axes of every NLDM table."""
    moved, axes = collections.Counter(), collections.defaultdict(lambda: (set(), set()))
    stack, lines, names = [], [], {}
    for line in read_text(library, "library").splitlines(keepends=True):
        statement = line.strip()
        group, cell = (stack or [""])[-1], names.get("cell")

        # Refuse when conditions, because each instance ties its side inputs to one state
        if group == "timing" and re.match(r"when\s*:", statement):
            raise CheckFailed(f"{cell} has a timing group with a when condition, which the sweep does not sensitise")
        if group == "timing" and (match := re.fullmatch(r'related_pin\s*:\s*"(\w+)"\s*;', statement)):
            names["related_pin"] = match.group(1)

        # Collect the axes of each NLDM table
        if group in NLDM_TABLES and (match := re.fullmatch(r'index_([12])\s*\(\s*"([^"]*)"\s*\)\s*;', statement)):
            axes[(cell, names.get("related_pin"), names.get("pin"), group)][match.group(1) == "2"].update(
                number_list(match.group(2), f"{cell} {group} index_{match.group(1)}"))

        # Move the times of every vector, and leave its reference_time
        if group == "vector" and stack[-2] in ("output_current_rise", "output_current_fall") and (
                match := re.fullmatch(r'(\s*index_3\s*\(\s*")([^"]*)("\s*\)\s*;\s*)', line)):
            times = number_list(match.group(2), f"{cell} index_3")
            line = match.group(1) + ", ".join(f"{time + PROBE_SHIFT:.9g}" for time in times) + match.group(3)
            moved[cell] += 1
        lines.append(line)

        # Follow the groups, which vorcc writes one statement a line
        if statement.endswith("{"):
            stack.append(re.match(r"\w*", statement).group())
            if match := re.fullmatch(r'(cell|pin)\s*\(\s*"?([^")]*)"?\s*\)\s*\{', statement):
                names[match.group(1)] = match.group(2)
            if stack[-1] == "timing":
                names.pop("related_pin", None)
        elif statement == "}":
            if not stack:
                raise CheckFailed(f"{library}: unmatched closing brace")
            stack.pop()
    if stack:
        raise CheckFailed(f"{library} ends inside {stack[-1]}")
    with open(probe, "w") as shifted:
        shifted.write("".join(lines))
    return moved, axes


def evaluate(function, levels):
    # Evaluate in Python integers, where ~ and + bind as Liberty's not and xor do, and read bit 0. A space between
    # two operands is an and.
    python, previous = "", "("
    for token in re.findall(r"\w+|\S", function):
        if previous not in "!^&*|+(" and (token not in PYTHON_OPERATORS or token in ("(", "!")):
            python += "&"
        if token in PYTHON_OPERATORS:
            python += PYTHON_OPERATORS[token]
        elif token in levels or token in ("0", "1"):
            python += f"({int(levels.get(token, token == '1'))})"
        else:
            raise CheckFailed(f"function '{function}' uses '{token}', which is not an input")
        previous = token
    try:
        return bool(eval(python, {"__builtins__": {}}) & 1)
    except (SyntaxError, TypeError):
        raise CheckFailed(f"function '{function}' is not a Liberty expression")


def sensitise(cell, points):
    """The inputs, output functions and, for every arc, the first side state in binary order that lets it switch."""
    description = tomllib.loads(read_text(os.path.join(DESCRIPTIONS, cell + ".toml"), "cell description"))
    inputs = description.get("inputs", [])
    functions = {output.get("name"): output.get("function") for output in description.get("output", [])}
    if description.get("cell") != cell or not inputs or not functions or not all(functions.values()):
        raise CheckFailed(f"cells/{cell}.toml does not give the cell, its inputs and a function for every output")
    states = {}
    for (output, function), pin in itertools.product(functions.items(), inputs):
        others = [name for name in inputs if name != pin]
        for levels in itertools.product((False, True), repeat=len(others)):
            state = dict(zip(others, levels))
            if evaluate(function, {**state, pin: False}) != evaluate(function, {**state, pin: True}):
                states[(pin, output)] = state
                break

    # Expect vectors of both edges on exactly these arcs
    vectors = {(point.pin, point.output, point.edge) for point in points if point.kind == "grid"}
    if vectors != {arc + (edge,) for arc in states for edge in EDGES}:
        raise CheckFailed(f"{cell}: the output_current vectors cover {len(vectors)} arcs and edges, and the "
                          f"functions of cells/{cell}.toml give {len(states)} arcs of 2 edges")
    return inputs, functions, states


@dataclass
class Point:
    kind: str
    pin: str
    output: str
    edge: str
    slew: float
    load: float
    vorcc: dict
    reference: dict = field(default_factory=dict)
    instance: int = -1
    model: str = ""
    sta: dict = field(default_factory=dict)

    def name(self):
        return f"{self.pin} to {self.output}"

    def where(self):
        return f"{self.name()}, {self.slew:.4g} ns, {self.load:.4g} pF"


def ccs_table(vorcc, library, cell):
    print(f"ccs_sweep: {cell}: running vorcc ccs-point --table", flush=True)
    result = opensta.run([vorcc, "ccs-point", "--liberty", library, "--cell", cell, "--table",
                          "--points", os.path.join(UNSEEN_FOLDER, cell + ".toml")])
    if result.returncode != 0 or result.stderr:
        raise CheckFailed(f"vorcc ccs-point --table exited with status {result.returncode}: "
                          f"{(result.stdout + result.stderr).strip()}")
    rows = list(csv.reader(io.StringIO(result.stdout)))
    if not rows or rows[0] != TABLE_HEADER:
        raise CheckFailed(f"vorcc ccs-point --table printed the header {rows[0] if rows else 'nothing'}")
    points = []
    for row in rows[1:]:
        if len(row) != len(TABLE_HEADER) or row[0] not in ("grid", "point") or row[3] not in EDGES:
            raise CheckFailed(f"vorcc ccs-point --table printed '{','.join(row)}'")
        # The sweep follows OpenSTA's default groups only
        if row[11]:
            continue
        values = [number(text, f"ccs-point {name}") for name, text in zip(TABLE_HEADER[4:10], row[4:10])]
        points.append(Point("grid" if row[0] == "grid" else "unseen", *row[1:4], *values[:2],
                            vorcc=dict(zip(FIGURES, values[2:4])),
                            reference=dict(zip(FIGURES, values[4:])) if row[0] == "grid" else {}))
    return points


def add_ngspice(cell, points, path):
    text = read_text(path, "unseen report")
    if not text.startswith("# ") or cell not in text.splitlines()[0].split():
        raise CheckFailed(f"{path} is not the unseen report of {cell}")
    section = text.partition("\n## Every point\n")[2].split("\n#")[0]
    rows = [line for line in section.splitlines() if line.startswith("|")]
    if rows[:2] != [REPORT_HEADER, "|---" * 9 + "|"]:
        raise CheckFailed(f"{path} has no table of every point")

    # Key the rows by arc, point and figure, as the report rounds them
    ngspice = collections.defaultdict(set)
    for row in rows[2:]:
        if not (match := REPORT_ROW.fullmatch(row)):
            raise CheckFailed(f"{path}: unreadable row '{row}'")
        # The sweep follows OpenSTA's default groups only
        if " when " in match.group(2):
            continue
        arc, _, slew, load, figure, value = match.groups()
        ngspice[(arc, slew, load, figure)].add(number(value, f"{path} ngspice"))
    used = set()
    for point, figure in itertools.product((point for point in points if point.kind == "unseen"), FIGURES):
        key = (point.name(), f"{point.slew:.4g}", f"{point.load:.4g}", f"{figure} {point.edge}")
        if key in used or len(ngspice.get(key, ())) != 1:
            raise CheckFailed(f"{path} gives {len(ngspice.get(key, ()))} ngspice values of {figure} {point.edge} "
                              f"at {point.where()}" + (", which another point shares" if key in used else ""))
        used.add(key)
        point.reference[figure] = next(iter(ngspice[key]))
    if set(ngspice) != used:
        raise CheckFailed(f"{path}: the row of {' | '.join(min(set(ngspice) - used))} matches no unseen point")


def write_design(folder, cell, points, inputs, states):
    instances = {}
    for point in points:
        point.instance = instances.setdefault((point.pin, point.output, point.slew, point.load), len(instances))
    files = {name: os.path.join(folder, name) for name in ("sweep.v", "sweep.spef", "slews.tcl")}
    with open(files["sweep.v"], "w") as design:
        design.write("module ccs_sweep (" + ", ".join(f"in{n}, out{n}" for n in range(len(instances))) + ");\n")
        for (pin, output, slew, load), n in instances.items():
            connections = [f".{name}(in{n})" if name == pin else f".{name}(1'b{int(states[(pin, output)][name])})"
                           for name in inputs]
            design.write(f"  input in{n};\n  output out{n};\n  {cell} u{n} ({', '.join(connections)}, "
                         f".{output}(out{n}));\n")
        design.write("endmodule\n")

    # Place the load on the driver pin and a sliver 1 ohm away at the port
    with open(files["sweep.spef"], "w") as parasitics:
        parasitics.write('*SPEF "IEEE 1481-1998"\n*DESIGN "ccs_sweep"\n*DATE ""\n*VENDOR ""\n*PROGRAM ""\n'
                         '*VERSION ""\n*DESIGN_FLOW "PIN_CAP NONE"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n'
                         '*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n*PORTS\n')
        parasitics.write("".join(f"in{n} I\nout{n} O\n" for n in range(len(instances))))
        for (pin, output, slew, load), n in instances.items():
            driver = load * DRIVER_SHARE
            parasitics.write(f"\n*D_NET out{n} {load!r}\n*CONN\n*I u{n}:{output} O\n*P out{n} O\n*CAP\n"
                             f"1 u{n}:{output} {driver:.9g}\n2 out{n} {load - driver:.9g}\n"
                             f"*RES\n1 u{n}:{output} out{n} 1\n*END\n")
    with open(files["slews.tcl"], "w") as constraints:
        constraints.write("".join(f"set_input_transition {slew!r} [get_ports in{n}]\n"
                                  for (pin, output, slew, load), n in instances.items()))
    return list(instances), {"VORCC_STA_VERILOG": files["sweep.v"], "VORCC_STA_TOP": "ccs_sweep",
                             "VORCC_STA_SPEF": files["sweep.spef"], "VORCC_STA_SLEWS": files["slews.tcl"]}


def sta_figures(output, instances):
    """Delay, slew and input edge of every instance and output edge, once its path, slew and load are checked."""
    paths = []
    for line in output.splitlines():
        if match := re.fullmatch(r"Startpoint: in(\d+) \(input port clocked by virtual\)", line):
            paths.append({"n": int(match.group(1)), "pins": {}})
        elif (match := re.fullmatch(r"Endpoint: (\S+) \(output port clocked by virtual\)", line)) and paths:
            paths[-1]["end"] = paths[-1].get("end", []) + [match.group(1)]
        elif (match := PIN_LINE.match(line)) and paths:
            numbers = [number(text, match.group(3)) for text in match.group(1).split()]
            paths[-1]["pins"].setdefault(match.group(3), []).append(
                {"edge": "rise" if match.group(2) == "^" else "fall",
                 **dict(zip(("cap", "slew", "delay", "time")[4 - len(numbers):], numbers))})
        elif not LABEL_LINE.match(line) and not KNOWN_LINE.match(line):
            raise CheckFailed(f"sta report: unparsed line '{line}'")
    match = re.search(r"^endpoints (\d+)$", output, re.MULTILINE)
    if not match or int(match.group(1)) != len(instances):
        raise CheckFailed(f"sta sees {match.group(1) if match else 'no'} endpoints, the design has {len(instances)}")

    figures = {}
    for path in paths:
        n = path["n"]
        if n >= len(instances) or path.get("end") != [f"out{n}"]:
            raise CheckFailed(f"sta report: path from in{n} to {path.get('end')} is not one of the design's")
        pin, output_pin, slew, load = instances[n]
        start, end = (path["pins"].get(f"u{n}/{name}", []) for name in (pin, output_pin))
        if len(start) != 1 or len(end) != 1:
            raise CheckFailed(f"sta report: the path of u{n} does not pass {pin} and {output_pin} once each")
        start, end = start[0], end[0]
        what = f"u{n} ({pin} to {output_pin}, {slew!r} ns, {load!r} pF) {end['edge']}"
        if (n, end["edge"]) in figures:
            raise CheckFailed(f"sta report: {what} appears in more than one path")
        if not math.isclose(start["slew"], slew, rel_tol=1e-6, abs_tol=1e-9):
            raise CheckFailed(f"sta report: {what} input slew is {start['slew']} ns, not {slew!r} ns")
        if "cap" not in end or not math.isclose(end["cap"], load, rel_tol=1e-6, abs_tol=2e-9):
            raise CheckFailed(f"sta report: {what} load is {end.get('cap')} pF, not {load!r} pF")
        figures[(n, end["edge"])] = {"delay": end["delay"], "slew": end["slew"], "input edge": start["edge"]}
    for n, edge in itertools.product(range(len(instances)), EDGES):
        if (n, edge) not in figures:
            raise CheckFailed(f"sta report: no {edge} path through u{n}")
    return figures


def timed_model(point, figures, shifted):
    what = f"{point.where()} {point.edge}"
    if abs(shifted["slew"] - figures["slew"]) > PROBE_TOLERANCE:
        raise CheckFailed(f"{what}: the probe moved the slew from {figures['slew']} to {shifted['slew']} ns")
    moved = shifted["delay"] - figures["delay"]
    if abs(moved - PROBE_SHIFT) <= PROBE_TOLERANCE:
        return "ccs"
    if abs(moved) <= PROBE_TOLERANCE:
        return "table"
    raise CheckFailed(f"{what}: the probe moved the delay by {moved * 1000:.3f} ps, neither 0 nor "
                      f"{PROBE_SHIFT * 1000:.0f} ps")


def sweep_cell(cell, vorcc, library, probe, scratch, moved, axes, report):
    points = ccs_table(vorcc, library, cell)

    # Check the grid points against the moved vectors and the NLDM axes
    grid = [point for point in points if point.kind == "grid"]
    if len(grid) != moved[cell]:
        raise CheckFailed(f"{cell}: the probe moved {moved[cell]} vectors, ccs-point --table gives {len(grid)}")
    for point in grid:
        for table in (f"cell_{point.edge}", f"{point.edge}_transition"):
            slews, loads = axes[(cell, point.pin, point.output, table)]
            if point.slew not in slews or point.load not in loads:
                raise CheckFailed(f"{cell} {point.name()} {table} has no entry at {point.slew!r} ns, {point.load!r} pF")
    inputs, functions, states = sensitise(cell, points)
    add_ngspice(cell, points, report)

    # Time every instance in one sta run, then again on the probe library
    folder = os.path.join(scratch, cell)
    os.makedirs(folder, exist_ok=True)
    instances, design = write_design(folder, cell, points, inputs, states)
    print(f"ccs_sweep: {cell}: {len(grid)} grid and {len(points) - len(grid)} unseen points, each edge counted, "
          f"on {len(instances)} instances", flush=True)
    timed = {}
    for name, path in (("library", library), ("probe", probe)):
        print(f"ccs_sweep: {cell}: running sta with ccs_ceff on the {name}", flush=True)
        output, problems = opensta.run_sta(SCRIPT, {"VORCC_STA_LIBERTY": path, **design})
        with open(os.path.join(folder, name + ".log"), "w") as log:
            log.write(output)
        opensta.print_problems(f"ccs_sweep: {cell}: sta", output, problems)
        if problems:
            raise CheckFailed(f"sta reported {len(problems)} problems on the {name}")
        timed[name] = sta_figures(output, instances)

    # Check that each output edge comes from the input edge that the function gives
    for point in points:
        taken = timed["library"][(point.instance, point.edge)]
        follows = evaluate(functions[point.output], {**states[(point.pin, point.output)], point.pin: True})
        expected = point.edge if follows else next(edge for edge in EDGES if edge != point.edge)
        if taken["input edge"] != expected:
            raise CheckFailed(f"{cell} {point.where()}: output {point.edge} comes from input {taken['input edge']}, "
                              f"not {expected}")
        point.sta = {figure: taken[figure] for figure in FIGURES}
        point.model = timed_model(point, taken, timed["probe"][(point.instance, point.edge)])
    return points, states


@dataclass
class Worst:
    count: int = 0
    over: int = 0
    value: float = 0.0
    point: Point = None

    def add(self, value, point, limit):
        self.count, self.over = self.count + 1, self.over + (value > limit)
        if self.point is None or value > self.value:
            self.value, self.point = value, point


def summarise(points):
    summary = {(edge, name, figure): Worst() for edge in EDGES for name in COMPARISONS for figure in FIGURES}
    for point, figure in itertools.product(points, FIGURES):
        summary[(point.edge, "vectors" if point.model == "ccs" else "fallback", figure)].add(
            abs(point.sta[figure] - point.vorcc[figure]) * 1000, point, AGREEMENT * 1000)
        bounds = {"nldm tight": TIGHT, "nldm loose": LOOSE} if point.kind == "grid" else {"ngspice": LOOSE}
        for name, (relative, absolute) in bounds.items():
            error = abs(point.sta[figure] - point.reference[figure])
            summary[(point.edge, name, figure)].add(error / max(relative * abs(point.reference[figure]), absolute),
                                                    point, 1)
    return summary


def markdown(results, elapsed, library, reports, states):
    published = sorted({result["run"] for result in results.values()})
    lines = [
        "# OpenSTA CCS sweep", "",
        "This page is written by `sta/ccs_sweep.py`, which times the committed cells with OpenSTA's ccs_ceff "
        "delay calculator at every grid point of every output_current table and at every unseen point of "
        "tests/cases/unseen/. Each point is one instance in a single design per cell, driven by its own input "
        "port and set_input_transition. Its output net carries the point's load in SPEF, "
        f"{DRIVER_SHARE:.1%} on the driver pin and the rest 1 ohm away at the output port, so the load is "
        "nearly lumped. The cell delay (input pin to output pin) and the output pin slew are read from "
        "report_checks. Edges are output edges.", "",
        f"The library was {library}, with cells published from run{'s' if len(published) > 1 else ''} "
        f"{', '.join(published)}. The sweep took {elapsed:.0f} s.", "",
        "To repeat it, you build vorcc and run `python3 sta/ccs_sweep.py --out PAGE.md` from the repository "
        "root. The sweep fails on a missing file, an OpenSTA error or warning, a report line it cannot "
        "read, a point without a figure or a point where OpenSTA and ccs-point differ by more than "
        f"{AGREEMENT * 1000:.1f} ps.", "",
        "## Side inputs", "",
        "The arcs have no when conditions, so OpenSTA times every side state with the same tables. Each "
        "instance ties its side inputs to the first state, in binary order, in which the output follows "
        "the timed input.", "", "| cell | arc | side inputs high | side inputs low |", "|---|---|---|---|"]
    for cell in results:
        for (pin, output), state in states[cell].items():
            high = ", ".join(name for name, level in state.items() if level) or "none"
            low = ", ".join(name for name, level in state.items() if not level) or "none"
            lines.append(f"| {cell} | {pin} to {output} | {high} | {low} |")

    lines += ["", "## Table fallback", "",
              "ccs_ceff integrates the output_current vectors only when the input slew, the total load and the "
              "near capacitance of the reduced pi model all lie on the vector axes. Elsewhere it hands the arc to "
              "dmp_ceff_elmore, which reads the NLDM tables. The sweep tells the two apart by timing the design "
              f"again with every vector {PROBE_SHIFT * 1000:.0f} ps later. A point timed from the vectors moves by "
              "exactly that much, and a point timed from the tables does not move.", "",
              "| cell | edge | points | from the vectors | table fallback | fallback loads |", "|---" * 6 + "|"]
    for cell, edge in itertools.product(results, EDGES):
        points = [point for point in results[cell]["points"] if point.edge == edge]
        loads = sorted({point.load for point in points if point.model == "table"})
        fallback = sum(point.model == "table" for point in points)
        lines.append(f"| {cell} | {edge} | {len(points)} | {len(points) - fallback} | {fallback} | "
                     + (", ".join(f"{load:.4g}" for load in loads) + " pF" if loads else "none") + " |")

    def table(title, text, names, unit, over_label):
        sources = len(names) > 1
        rows = ["", f"## {title}", "", text, "", "| cell | edge | figure | " + ("timed from | " if sources else "")
                + f"points | worst {unit} | {over_label} | at |", "|---" * (7 + sources) + "|"]
        for cell, edge, figure, (name, source) in itertools.product(results, EDGES, FIGURES, names.items()):
            worst = results[cell]["summary"][(edge, name, figure)]
            if worst.count:
                rows.append(f"| {cell} | {edge} | {figure} | " + (f"{source} | " if sources else "")
                            + f"{worst.count} | {worst.value:.3f} | {worst.over} | {worst.point.kind} "
                            f"{worst.point.where()} |")
        return rows

    lines += table("Agreement with vorcc ccs-point",
                   "`vorcc ccs-point` integrates the same vectors by OpenSTA's rule, so the two must agree within "
                   f"{AGREEMENT * 1000:.1f} ps. At a point of the table fallback the agreement only shows that the "
                   "vectors reproduce the NLDM entry.", {"vectors": "vectors", "fallback": "tables"}, "(ps)",
                   f"over {AGREEMENT * 1000:.1f} ps")
    lines += table("Grid points against NLDM",
                   "At a grid point the NLDM entry of the same table point (cell_rise, cell_fall, rise_transition, "
                   "fall_transition) is the reference. The worst error is given as a share of 1% or 0.5 ps, "
                   "whichever is larger.", {"nldm tight": ""}, "share", "over 1")
    lines += table("Grid points against NLDM, loose bound",
                   "The same comparison as a share of 5% or 2 ps, whichever is larger.",
                   {"nldm loose": ""}, "share", "over 1")
    lines += table("Unseen points against ngspice",
                   "The reference is the ngspice column of the unseen reports ("
                   + ", ".join(f"{os.path.relpath(path, opensta.ROOT)}{' from commit ' + commit if commit else ''}"
                               for path, commit in reports)
                   + "). Only the ngspice values are used, because they do not depend on the library. The worst "
                   "error is given as a share of 5% or 2 ps, whichever is larger.", {"ngspice": ""}, "share", "over 1")

    # List every disagreement with ccs-point
    disagreements = sorted(((point.sta[figure] - point.vorcc[figure], cell, point, figure)
                            for cell, result in results.items() for point in result["points"] for figure in FIGURES
                            if abs(point.sta[figure] - point.vorcc[figure]) > AGREEMENT),
                           key=lambda item: -abs(item[0]))
    if disagreements:
        lines += ["", "## Points where OpenSTA and ccs-point differ", "",
                  f"These {len(disagreements)} figures differ by more than {AGREEMENT * 1000:.1f} ps.", "",
                  "| cell | point | edge | OpenSTA model | figure | OpenSTA (ns) | ccs-point (ns) | difference (ps) |",
                  "|---|---|---|---|---|---|---|---|"]
        lines += [f"| {cell} | {point.kind} {point.where()} | {point.edge} | {point.model} | {figure} | "
                  f"{point.sta[figure]:.6f} | {point.vorcc[figure]:.6f} | {difference * 1000:+.3f} |"
                  for difference, cell, point, figure in disagreements]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="OpenSTA ccs_ceff delay and slew at every CCS grid and unseen point")
    parser.add_argument("--out", required=True, help="Markdown summary to write")
    parser.add_argument("--liberty", help="merged library (default: merge lib/cells/tt as make does)")
    parser.add_argument("--cell", action="append", help="cell to sweep (default: every cell in lib/cells/tt)")
    parser.add_argument("--unseen-report", action="append", default=[],
                        help="unseen report of one cell (default: doc/results/unseen-CELL.md)")
    parser.add_argument("--csv", help="every point's figures, to write")
    parser.add_argument("--keep", help="folder to keep the generated design in")
    options = parser.parse_args()

    opensta.BUDGET = BUDGET
    start = time.monotonic()
    scratch = options.keep or tempfile.mkdtemp(prefix="vorcc-ccs-sweep-")
    os.makedirs(scratch, exist_ok=True)
    failures = []
    try:
        # Run a private copy of vorcc so that a rebuild during the sweep cannot swap it between cells
        if not os.access(opensta.VORCC, os.X_OK):
            raise CheckFailed(f"{opensta.VORCC} is missing (build vorcc first)")
        vorcc = os.path.join(scratch, "vorcc")
        shutil.copy2(opensta.VORCC, vorcc)

        # Choose the cells, the library and the unseen reports
        cells = options.cell or opensta.committed_cells()
        if options.liberty:
            library = os.path.abspath(options.liberty)
        else:
            library = opensta.merge_library(scratch, cells, vorcc)
        probe = os.path.join(scratch, "probe.lib")
        moved, axes = scan_library(library, probe)
        runs = re.findall(r'/\*[^*]*?\brun (\w+)[^*]*\*/\s*cell\s*\(\s*"?(\w+)"?\s*\)', read_text(library, "library"))
        published = {cell: run for run, cell in runs}
        reports = {cell: os.path.join(RESULTS, f"unseen-{cell.removeprefix(KIT_PREFIX)}.md") for cell in cells}
        for path in options.unseen_report:
            title = (read_text(path, "unseen report").splitlines() or [""])[0].split()
            named = [cell for cell in cells if cell in title]
            if len(named) != 1:
                raise CheckFailed(f"{path} names none of the swept cells in its title")
            reports[named[0]] = os.path.abspath(path)

        results, states = {}, {}
        for cell in cells:
            cell_start = time.monotonic()
            points, states[cell] = sweep_cell(cell, vorcc, library, probe, scratch, moved, axes, reports[cell])
            results[cell] = {"run": published.get(cell, "unknown"), "points": points, "summary": summarise(points)}
            for (edge, name, figure), worst in results[cell]["summary"].items():
                if worst.count:
                    print(f"ccs_sweep: {cell} {edge} {figure} against {COMPARISONS[name]}: {worst.count} points, "
                          f"worst {worst.value:.3f}, {worst.over} over")
                if name in ("vectors", "fallback") and worst.over:
                    failures.append(f"{cell} {edge} {figure}: {worst.over} of {worst.count} points differ from "
                                    f"ccs-point by more than {AGREEMENT * 1000:.1f} ps (worst {worst.value:.3f} ps)")
            print(f"ccs_sweep: {cell}: took {time.monotonic() - cell_start:.1f} s", flush=True)

        # Write the page and the figures
        elapsed = time.monotonic() - start
        commits = [re.search(r"\bon commit (\w+)", read_text(reports[cell], "unseen report")) for cell in cells]
        with open(options.out, "w") as page:
            page.write(markdown(results, elapsed, options.liberty or "merged from lib/cells/tt as make does",
                                [(reports[cell], commit and commit.group(1)) for cell, commit in zip(cells, commits)],
                                states))
        print(f"ccs_sweep: wrote {options.out}")
        if options.csv:
            with open(options.csv, "w", newline="") as table_file:
                writer = csv.writer(table_file)
                writer.writerow(["cell", "kind", "pin", "output", "edge", "slew_ns", "load_pf", "opensta_model",
                                 "figure", "sta_ns", "ccs_point_ns", "reference_ns"])
                writer.writerows([cell, point.kind, point.pin, point.output, point.edge, repr(point.slew),
                                  repr(point.load), point.model, figure, f"{point.sta[figure]:.9g}",
                                  f"{point.vorcc[figure]:.9g}", f"{point.reference[figure]:.9g}"]
                                 for cell in results for point in results[cell]["points"] for figure in FIGURES)
            print(f"ccs_sweep: wrote {options.csv}")
        print(f"ccs_sweep: took {elapsed:.1f} s")
    except (CheckFailed, OSError, tomllib.TOMLDecodeError) as error:
        failures.append(str(error))
    finally:
        if not options.keep:
            shutil.rmtree(scratch, ignore_errors=True)

    for failure in failures:
        print(f"ccs_sweep: {failure}")
    if failures:
        print(f"ccs_sweep: FAILED with {len(failures)} problems")
        return 1
    print("ccs_sweep: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
