#!/usr/bin/env python3
# OpenSTA ccs_ceff sweep of the committed cells

import argparse
import concurrent.futures
import csv
import glob
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VORCC = os.path.join(ROOT, "build", "cmake", "vorcc")
SCRIPT = os.path.join(ROOT, "sta", "ccs_sweep.tcl")
CELL_FOLDER = os.path.join(ROOT, "lib", "cells", "tt")
UNSEEN_FOLDER = os.path.join(ROOT, "tests", "cases", "unseen")
RESULTS = os.path.join(ROOT, "doc", "results")
LIBRARY_NAME = "vorcc_tt_025C_1v80"
KIT_PREFIX = "sky130_fd_sc_hd__"

EDGES = ("rise", "fall")
FIGURES = ("delay", "slew")
NLDM_TABLES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
               ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}

# Load split and bounds (share, ns)
DRIVER_SHARE = 0.999
AGREEMENT = 0.0005
TIGHT = (0.01, 0.0005)
LOOSE = (0.05, 0.002)

# Fallback probe (ns) and time limits (s)
PROBE_SHIFT = 0.05
PROBE_TOLERANCE = 1e-5
STA_TIMEOUT = 1200
POINT_TIMEOUT = 60

PROBLEM = re.compile(r"^\s*(Error|Warning)\b")
FINISHED = "sta finished"
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
PIN_LINE = re.compile(rf"^\s*((?:{NUMBER}\s+){{3,4}})([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
LABEL_LINE = re.compile(rf"^\s*(?:{NUMBER}\s+){{1,3}}(?:[\^v]\s+)?(clock virtual \((?:rise|fall) edge\)|"
                        r"clock network delay \(ideal\)|clock reconvergence pessimism|input external delay|"
                        r"output external delay|data arrival time|data required time|slack \((?:MET|VIOLATED)\))\s*$")
KNOWN_LINES = [re.compile(pattern) for pattern in (
    r"^\s*$", r"^-+$", r"^endpoints \d+$", r"^Path Group: virtual$", r"^Path Type: max$",
    r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")]
SLEW_EDGES = {"^": "rise", "v": "fall"}


class SweepFailed(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SweepFailed(f"{what}: '{text}' is not a number")
    if not math.isfinite(value):
        raise SweepFailed(f"{what}: {text} is not finite")
    return value


def read_text(path, what):
    if not os.path.isfile(path):
        raise SweepFailed(f"{what} {path} is missing")
    with open(path) as source:
        return source.read()


# Liberty reading

LIBERTY_TOKEN = re.compile(r'(?P<space>\s+|/\*.*?\*/|\\\r?\n)|(?P<token>"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+)',
                           re.S)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def attribute(self, name, default=None):
        values = self.attributes.get(name)
        if values is None:
            return default
        if len(values) != 1:
            raise SweepFailed(f"{self.kind} ({', '.join(self.args)}) sets {name} {len(values)} times")
        return values[0]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def liberty_tokens(text, path):
    tokens = []
    position = 0
    for match in LIBERTY_TOKEN.finditer(text):
        if match.start() != position:
            raise SweepFailed(f"{path}: unreadable text at offset {position}")
        position = match.end()
        if match.lastgroup == "token":
            tokens.append(match.group())
    if position != len(text):
        raise SweepFailed(f"{path}: unreadable text at offset {position}")
    return tokens


def read_liberty(path):
    tokens = liberty_tokens(read_text(path, "library"), path)
    top = Group("file", [])
    stack = [top]
    index = 0

    def take():
        nonlocal index
        if index >= len(tokens):
            raise SweepFailed(f"{path} ends inside {stack[-1].kind}")
        index += 1
        return tokens[index - 1]

    while index < len(tokens):
        name = take()
        if name == "}":
            if len(stack) == 1:
                raise SweepFailed(f"{path}: unmatched closing brace")
            stack.pop()
            continue
        if name == ";":
            continue
        separator = take()

        # Read a simple attribute up to its semicolon
        if separator == ":":
            value = []
            while (token := take()) != ";":
                if token in "{}":
                    raise SweepFailed(f"{path}: attribute {name} runs into a brace")
                value.append(unquote(token))
            stack[-1].attributes.setdefault(name, []).append(" ".join(value))
            continue
        if separator != "(":
            raise SweepFailed(f"{path}: '{name} {separator}' is neither an attribute nor a group")

        # Read the arguments of a group or complex attribute
        args = []
        while (token := take()) != ")":
            if token != ",":
                args.append(unquote(token))
        if index < len(tokens) and tokens[index] == "{":
            index += 1
            group = Group(name, args)
            stack[-1].groups.append(group)
            stack.append(group)
        else:
            stack[-1].complex.setdefault(name, []).append(args)
    if len(stack) != 1:
        raise SweepFailed(f"{path} ends inside {stack[-1].kind}")
    return top


def number_list(text, what):
    return [number(item, what) for item in text.split(",") if item.strip()]


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def entry(self, slew, load, what):
        if slew not in self.index_1 or load not in self.index_2:
            raise SweepFailed(f"{what} has no entry at slew {slew!r} ns, load {load!r} pF")
        return self.values[self.index_1.index(slew)][self.index_2.index(load)]


def one_complex(group, name, what):
    values = group.complex.get(name, [])
    if len(values) != 1 or len(values[0]) != 1:
        raise SweepFailed(f"{what} has no single {name}")
    return values[0][0]


def nldm_table(timing, kind, what):
    groups = timing.children(kind)
    if len(groups) != 1:
        raise SweepFailed(f"{what} holds {len(groups)} {kind} tables")
    index_1 = number_list(one_complex(groups[0], "index_1", f"{what} {kind}"), f"{what} {kind} index_1")
    index_2 = number_list(one_complex(groups[0], "index_2", f"{what} {kind}"), f"{what} {kind} index_2")
    rows = groups[0].complex.get("values", [[]])[0]
    values = [number_list(row, f"{what} {kind} values") for row in rows]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise SweepFailed(f"{what} {kind} is not {len(index_1)} by {len(index_2)}")
    return Table(index_1, index_2, values)


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    nldm: dict
    vectors: dict

    def name(self):
        return f"{self.pin} to {self.output}"


def cell_arcs(library, cell):
    cells = [group for top in library.children("library") for group in top.children("cell") if group.args == [cell]]
    if len(cells) != 1:
        raise SweepFailed(f"the library holds {len(cells)} cells named {cell}")
    arcs = []
    functions = {}
    inputs = [pin.args[0] for pin in cells[0].children("pin") if pin.attribute("direction") == "input"]
    for pin in cells[0].children("pin"):
        if pin.attribute("direction") != "output":
            continue
        output = pin.args[0]
        functions[output] = pin.attribute("function")
        for timing in pin.children("timing"):
            what = f"{cell} {output} timing"
            if timing.attribute("when") is not None:
                raise SweepFailed(f"{what} has a when condition, which this sweep does not sensitise")
            for related in timing.attribute("related_pin", "").split():
                arc_name = f"{cell} {related} to {output}"
                nldm = {key: nldm_table(timing, kind, arc_name) for key, kind in NLDM_TABLES.items()}

                # Take each output_current vector's own slew and load
                vectors = {}
                for edge in EDGES:
                    tables = timing.children(f"output_current_{edge}")
                    if len(tables) != 1:
                        raise SweepFailed(f"{arc_name} holds {len(tables)} output_current_{edge} tables")
                    vectors[edge] = []
                    for vector in tables[0].children("vector"):
                        slew = number(one_complex(vector, "index_1", f"{arc_name} vector"), "vector index_1")
                        load = number(one_complex(vector, "index_2", f"{arc_name} vector"), "vector index_2")
                        vectors[edge].append((slew, load))
                    if not vectors[edge]:
                        raise SweepFailed(f"{arc_name} output_current_{edge} holds no vectors")
                arcs.append(Arc(related, output, timing.attribute("timing_sense"), nldm, vectors))
    if not arcs:
        raise SweepFailed(f"{cell} has no timing arcs")
    return arcs, functions, inputs


def publishing_runs(path):
    text = read_text(path, "library")
    return dict((cell, run) for run, cell in re.findall(
        r'/\*[^*]*?\brun (\w+)[^*]*\*/\s*cell\s*\(\s*"?(\w+)"?\s*\)', text))


# Sensitising side state

def evaluate(function, values):
    tokens = re.findall(r"\w+|[!&|^*+()']", function)
    if "".join(tokens) != re.sub(r"\s+", "", function):
        raise SweepFailed(f"function '{function}' holds an unknown operator")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def either():
        nonlocal position
        value = exclusive()
        while peek() in ("|", "+"):
            position += 1
            value = exclusive() or value
        return value

    def exclusive():
        nonlocal position
        value = both()
        while peek() == "^":
            position += 1
            value = both() != value
        return value

    def both():
        nonlocal position
        value = unary()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", "^", ")", "'")):
            if peek() in ("&", "*"):
                position += 1
            value = unary() and value
        return value

    def unary():
        nonlocal position
        token = peek()
        position += 1
        if token == "!":
            value = not unary()
        elif token == "(":
            value = either()
            if peek() != ")":
                raise SweepFailed(f"function '{function}' has an unclosed parenthesis")
            position += 1
        elif token in ("0", "1"):
            value = token == "1"
        elif token in values:
            value = values[token]
        else:
            raise SweepFailed(f"function '{function}' uses '{token}', which is not an input")
        while peek() == "'":
            position += 1
            value = not value
        return value

    value = either()
    if position != len(tokens):
        raise SweepFailed(f"function '{function}' has text after its end")
    return value


def side_state(function, pin, inputs):
    if not function:
        raise SweepFailed(f"no function to sensitise {pin}")
    others = [name for name in inputs if name != pin]
    for levels in itertools.product((False, True), repeat=len(others)):
        values = dict(zip(others, levels))
        if evaluate(function, {**values, pin: False}) != evaluate(function, {**values, pin: True}):
            return values
    raise SweepFailed(f"no side state lets {pin} reach the output of '{function}'")


# Points

@dataclass
class Point:
    kind: str
    arc: Arc
    edge: str
    slew: float
    load: float
    instance: int = -1
    model: str = ""
    reference: dict = field(default_factory=dict)
    sta: dict = field(default_factory=dict)
    vorcc: dict = field(default_factory=dict)

    def where(self):
        return f"{self.arc.name()}, {self.slew:.4g} ns, {self.load:.4g} pF"


def grid_points(arcs, cell):
    points = []
    for arc in arcs:
        for edge in EDGES:
            for slew, load in arc.vectors[edge]:
                point = Point("grid", arc, edge, slew, load)
                for figure in FIGURES:
                    table = arc.nldm[(figure, edge)]
                    point.reference[figure] = table.entry(slew, load, f"{cell} {arc.name()} {NLDM_TABLES[(figure, edge)]}")
                points.append(point)
    return points


def significant_digits(text):
    mantissa = re.sub(r"[eE].*$", "", text.lstrip("-")).replace(".", "").lstrip("0")
    return max(len(mantissa), 1)


def rounds_to(value, text):
    shown = number(text, "unseen report")
    return math.isclose(float(f"{value:.{significant_digits(text)}g}"), shown, rel_tol=1e-12)


def report_table(text, path, heading):
    lines = text.splitlines()
    try:
        start = lines.index(heading)
    except ValueError:
        raise SweepFailed(f"{path} has no '{heading}' section")
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif line.strip() and rows:
            break
    if len(rows) < 3 or not all(set(cell) <= set("-: ") for cell in rows[1]):
        raise SweepFailed(f"{path}: '{heading}' holds no table")
    header = rows[0]
    for row in rows[2:]:
        if len(row) != len(header):
            raise SweepFailed(f"{path}: row '{' | '.join(row)}' has {len(row)} cells, the header {len(header)}")
    return [dict(zip(header, row)) for row in rows[2:]]


def unseen_points(cell, arcs, points_file, report_file):
    data = tomllib.loads(read_text(points_file, "unseen points"))
    if data.get("cell") != cell:
        raise SweepFailed(f"{points_file} names cell {data.get('cell')}, not {cell}")
    by_name = {(arc.pin, arc.output): arc for arc in arcs}
    entries = data.get("point", [])
    if not entries:
        raise SweepFailed(f"{points_file} holds no points")

    # Read the ngspice column of every row
    text = read_text(report_file, "unseen report")
    title = text.splitlines()[0] if text else ""
    if not title.startswith("# ") or cell not in title.split():
        raise SweepFailed(f"{report_file} is not the unseen report of {cell} (title '{title}')")
    rows = report_table(text, report_file, "## Every point")
    for column in ("arc", "slew (ns)", "load (pF)", "figure", "ngspice (ns)"):
        if column not in rows[0]:
            raise SweepFailed(f"{report_file}: the table has no '{column}' column")

    points = []
    used = {}
    for entry in entries:
        arc = by_name.get((entry.get("pin"), entry.get("output")))
        if arc is None:
            raise SweepFailed(f"{points_file}: {entry.get('pin')} to {entry.get('output')} is not an arc of {cell}")
        slew = number(str(entry.get("slew")), f"{points_file} slew")
        load = number(str(entry.get("load")), f"{points_file} load")
        for edge in EDGES:
            point = Point("unseen", arc, edge, slew, load)
            for figure in FIGURES:
                found = set()
                for number_of_row, row in enumerate(rows):
                    if (row["arc"] == arc.name() and row["figure"] == f"{figure} {edge}"
                            and rounds_to(slew, row["slew (ns)"]) and rounds_to(load, row["load (pF)"])):
                        found.add(number(row["ngspice (ns)"], f"{report_file} ngspice"))
                        if used.setdefault(number_of_row, (slew, load)) != (slew, load):
                            raise SweepFailed(f"{report_file}: row {number_of_row + 1} of the table fits more than "
                                              f"one point of {points_file}")
                if len(found) != 1:
                    raise SweepFailed(f"{report_file} gives {len(found)} ngspice values of {figure} {edge} at "
                                      f"{point.where()}")
                point.reference[figure] = found.pop()
            points.append(point)
    if len(used) != len(rows):
        row = rows[min(set(range(len(rows))) - set(used))]
        raise SweepFailed(f"{report_file}: row '{' | '.join(row.values())}' matches no point of {points_file}")
    return points


# Design of one instance per point

def assign_instances(points):
    instances = {}
    for point in points:
        key = (point.arc.pin, point.arc.output, point.slew, point.load)
        if key not in instances:
            instances[key] = len(instances)
        point.instance = instances[key]
    return sorted(instances, key=instances.get)


def tie(level):
    return "1'b1" if level else "1'b0"


def write_design(folder, cell, instances, inputs, states):
    top = "ccs_sweep"
    verilog = os.path.join(folder, "sweep.v")
    with open(verilog, "w") as design:
        design.write(f"module {top} (" + ", ".join(f"in{n}, out{n}" for n in range(len(instances))) + ");\n")
        for n, (pin, output, slew, load) in enumerate(instances):
            connections = [f".{name}(in{n})" if name == pin else f".{name}({tie(states[(pin, output)][name])})"
                           for name in inputs]
            design.write(f"  input in{n};\n  output out{n};\n")
            design.write(f"  {cell} u{n} ({', '.join(connections)}, .{output}(out{n}));\n")
        design.write("endmodule\n")

    # Place the load on the driver pin and a sliver 1 ohm away at the port
    spef = os.path.join(folder, "sweep.spef")
    with open(spef, "w") as parasitics:
        parasitics.write(f'*SPEF "IEEE 1481-1998"\n*DESIGN "{top}"\n*DATE ""\n*VENDOR ""\n*PROGRAM ""\n*VERSION ""\n'
                         '*DESIGN_FLOW "PIN_CAP NONE"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n'
                         '*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n*PORTS\n')
        for n in range(len(instances)):
            parasitics.write(f"in{n} I\nout{n} O\n")
        for n, (pin, output, slew, load) in enumerate(instances):
            driver = load * DRIVER_SHARE
            parasitics.write(f"\n*D_NET out{n} {load!r}\n*CONN\n*I u{n}:{output} O\n*P out{n} O\n*CAP\n"
                             f"1 u{n}:{output} {driver:.9g}\n2 out{n} {load - driver:.9g}\n"
                             f"*RES\n1 u{n}:{output} out{n} 1\n*END\n")

    slews = os.path.join(folder, "slews.tcl")
    with open(slews, "w") as constraints:
        for n, (pin, output, slew, load) in enumerate(instances):
            constraints.write(f"set_input_transition {slew!r} [get_ports in{n}]\n")
    return verilog, top, spef, slews


# OpenSTA run and its report

def run_sta(library, verilog, top, spef, slews):
    if shutil.which("sta") is None:
        raise SweepFailed("sta is not on PATH")
    env = dict(os.environ, VORCC_STA_LIBERTY=library, VORCC_STA_VERILOG=verilog, VORCC_STA_TOP=top,
               VORCC_STA_SPEF=spef, VORCC_STA_SLEWS=slews)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", SCRIPT], cwd=ROOT, env=env,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SweepFailed(f"sta timed out after {STA_TIMEOUT} s")
    output = result.stdout + result.stderr
    problems = [line.strip() for line in output.splitlines() if PROBLEM.match(line)]
    if result.returncode < 0:
        problems.append(f"sta crashed on signal {-result.returncode}")
    elif result.returncode != 0:
        problems.append(f"sta exited with status {result.returncode}")
    if FINISHED not in output.splitlines():
        problems.append("sta stopped before the end of the script")
    if problems:
        for problem in problems[:20]:
            print(f"ccs_sweep: sta: {problem}")
        if len(problems) > 20:
            print(f"ccs_sweep: sta: {len(problems) - 20} more problems")
        raise SweepFailed(f"sta reported {len(problems)} problems")
    return output


def sta_paths(output, count):
    paths = []
    path = None
    for line in output.splitlines():
        if line == FINISHED:
            continue
        if match := re.fullmatch(r"Startpoint: (\S+) \(input port clocked by virtual\)", line):
            path = {"start": match.group(1), "pins": []}
            paths.append(path)
        elif match := re.fullmatch(r"Endpoint: (\S+) \(output port clocked by virtual\)", line):
            if path is None or "end" in path:
                raise SweepFailed(f"sta report: '{line}' outside a path")
            path["end"] = match.group(1)
        elif match := PIN_LINE.match(line):
            if path is None:
                raise SweepFailed(f"sta report: '{line.strip()}' outside a path")
            numbers = match.group(1).split()
            fields = dict(zip(("cap", "slew", "delay", "time")[4 - len(numbers):], numbers))
            path["pins"].append({"pin": match.group(3), "edge": SLEW_EDGES[match.group(2)],
                                 **{name: number(text, f"{match.group(3)} {name}") for name, text in fields.items()}})
        elif not LABEL_LINE.match(line) and not any(pattern.match(line) for pattern in KNOWN_LINES):
            raise SweepFailed(f"sta report: unparsed line '{line}'")
    match = re.search(r"^endpoints (\d+)$", output, re.MULTILINE)
    if not match or int(match.group(1)) != count:
        raise SweepFailed(f"sta sees {match.group(1) if match else 'no'} endpoints, the design has {count}")
    return paths


def sta_figures(paths, instances):
    figures = {}
    for path in paths:
        match = re.fullmatch(r"in(\d+)", path["start"])
        if not match or int(match.group(1)) >= len(instances) or path.get("end") != f"out{match.group(1)}":
            raise SweepFailed(f"sta report: path from {path['start']} to {path.get('end')} is not one of the design's")
        n = int(match.group(1))
        pin, output, slew, load = instances[n]
        lines = {name: [line for line in path["pins"] if line["pin"] == f"u{n}/{name}"] for name in (pin, output)}
        if len(lines[pin]) != 1 or len(lines[output]) != 1:
            raise SweepFailed(f"sta report: the path of u{n} does not pass {pin} and {output} once each")
        start, end = lines[pin][0], lines[output][0]
        what = f"u{n} ({pin} to {output}, {slew!r} ns, {load!r} pF) {end['edge']}"
        if (n, end["edge"]) in figures:
            raise SweepFailed(f"sta report: {what} appears in more than one path")

        # Confirm the slew and load that OpenSTA used
        if not math.isclose(start["slew"], slew, rel_tol=1e-6, abs_tol=1e-9):
            raise SweepFailed(f"sta report: {what} input slew is {start['slew']} ns, not {slew!r} ns")
        if "cap" not in end or not math.isclose(end["cap"], load, rel_tol=1e-6, abs_tol=2e-9):
            raise SweepFailed(f"sta report: {what} load is {end.get('cap')} pF, not {load!r} pF")
        figures[(n, end["edge"])] = {"delay": end["delay"], "slew": end["slew"], "input edge": start["edge"]}
    for n in range(len(instances)):
        for edge in EDGES:
            if (n, edge) not in figures:
                raise SweepFailed(f"sta report: no {edge} path through u{n}")
    return figures


def input_edge(sense, edge):
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise SweepFailed(f"timing_sense {sense} has no single input edge")


# Shifted-vector probe

def probe_library(library, folder, vectors):
    count = 0

    def shift(match):
        nonlocal count
        count += 1
        times = number_list(match.group(2), "index_3")
        return match.group(1) + ", ".join(f"{time + PROBE_SHIFT:.9g}" for time in times) + match.group(3)

    text = re.sub(r'(\bindex_3\s*\(\s*")([^"]*)(")', shift, read_text(library, "library"))
    if count != vectors:
        raise SweepFailed(f"{library} holds {count} index_3 lists and {vectors} vectors")
    probe = os.path.join(folder, "probe.lib")
    with open(probe, "w") as shifted:
        shifted.write(text)
    return probe


def vector_count(group):
    return sum(1 for child in group.groups if child.kind == "vector") + sum(vector_count(child) for child in group.groups)


def opensta_model(point, figures, shifted):
    what = f"{point.where()} {point.edge}"
    if abs(shifted["slew"] - figures["slew"]) > PROBE_TOLERANCE:
        raise SweepFailed(f"{what}: the probe moved the slew from {figures['slew']} to {shifted['slew']} ns")
    moved = shifted["delay"] - figures["delay"]
    if abs(moved - PROBE_SHIFT) <= PROBE_TOLERANCE:
        return "ccs"
    if abs(moved) <= PROBE_TOLERANCE:
        return "table"
    raise SweepFailed(f"{what}: the probe moved the delay by {moved * 1000:.3f} ps, neither 0 nor "
                      f"{PROBE_SHIFT * 1000:.0f} ps")


# vorcc ccs-point at every point

def ccs_point(vorcc, library, cell, point):
    command = [vorcc, "ccs-point", "--liberty", library, "--cell", cell, "--pin", point.arc.pin,
               "--output", point.arc.output, "--slew", repr(point.slew), "--load", repr(point.load),
               "--edge", point.edge]
    what = f"ccs-point {point.where()} {point.edge}"
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=POINT_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SweepFailed(f"{what} timed out")
    if result.returncode != 0:
        raise SweepFailed(f"{what} exited with status {result.returncode}: {(result.stdout + result.stderr).strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(delay|slew)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) in figures:
            raise SweepFailed(f"{what} printed '{line}'")
        figures[match.group(1)] = number(match.group(2), f"{what} {match.group(1)}")
    if set(figures) != set(FIGURES):
        raise SweepFailed(f"{what} printed no {' or '.join(sorted(set(FIGURES) - set(figures)))}")
    return figures


def run_ccs_points(vorcc, library, cell, points, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(ccs_point, vorcc, library, cell, point): point for point in points}
        done = 0
        for future in concurrent.futures.as_completed(futures):
            futures[future].vorcc = future.result()
            done += 1
            if done % 250 == 0 or done == len(points):
                print(f"ccs_sweep: {cell}: ccs-point {done} of {len(points)}", flush=True)


# Comparisons

def share(value, reference, bound):
    relative, absolute = bound
    return abs(value - reference) / max(relative * abs(reference), absolute)


@dataclass
class Worst:
    count: int = 0
    value: float = 0.0
    point: Point = None
    over: int = 0

    def add(self, value, point, limit):
        self.count += 1
        if value > limit:
            self.over += 1
        if self.point is None or value > self.value:
            self.value, self.point = value, point

    def worst(self):
        return f"{self.value:.3f}" if self.point else "-"

    def where(self):
        return f"{self.point.kind} {self.point.where()}" if self.point else "no points"


COMPARISONS = [("vectors", "sta - ccs-point (ps)"), ("fallback", "same, table fallback"),
               ("nldm tight", "NLDM, 1% or 0.5 ps"), ("nldm loose", "NLDM, 5% or 2 ps"),
               ("ngspice", "ngspice, 5% or 2 ps")]


def summarise(points):
    summary = {(edge, name, figure): Worst() for edge in EDGES for name, _ in COMPARISONS for figure in FIGURES}
    for point in points:
        for figure in FIGURES:
            difference = abs(point.sta[figure] - point.vorcc[figure]) * 1000
            summary[(point.edge, "vectors" if point.model == "ccs" else "fallback", figure)].add(
                difference, point, AGREEMENT * 1000)
            if point.kind == "grid":
                for name, bound in (("nldm tight", TIGHT), ("nldm loose", LOOSE)):
                    summary[(point.edge, name, figure)].add(share(point.sta[figure], point.reference[figure], bound),
                                                            point, 1)
            else:
                summary[(point.edge, "ngspice", figure)].add(share(point.sta[figure], point.reference[figure], LOOSE),
                                                             point, 1)
    return summary


def print_summary(cell, summary, points):
    for edge in EDGES:
        grid = sum(1 for point in points if point.edge == edge and point.kind == "grid")
        unseen = sum(1 for point in points if point.edge == edge and point.kind == "unseen")
        fallback = sum(1 for point in points if point.edge == edge and point.model == "table")
        print(f"\n{cell} output {edge}: {grid} grid points, {unseen} unseen points, "
              f"{fallback} timed by the table fallback")
        print(f"  {'comparison':22s} {'figure':6s} {'points':>6s} {'worst':>8s} {'over':>5s}  at")
        for name, label in COMPARISONS:
            for figure in FIGURES:
                worst = summary[(edge, name, figure)]
                print(f"  {label:22s} {figure:6s} {worst.count:6d} {worst.worst():>8s} {worst.over:5d}  {worst.where()}")
    print(flush=True)


def fallback_loads(points):
    loads = sorted({point.load for point in points})
    return ", ".join(f"{load:.4g}" for load in loads) + " pF" if loads else "none"


def markdown(results, elapsed, library, reports, states):
    lines = ["# OpenSTA CCS sweep", ""]
    lines.append(
        "This page is written by `sta/ccs_sweep.py`, which times the committed cells with OpenSTA's ccs_ceff "
        "delay calculator at every grid point of every output_current table and at every unseen point of "
        "tests/cases/unseen/. Each point is one instance in a single design per cell, driven by its own input "
        "port and set_input_transition. Its output net carries the point's load in SPEF, "
        f"{DRIVER_SHARE:.1%} on the driver pin and the rest 1 ohm away at the output port, so the load is "
        "nearly lumped. The cell delay (input pin to output pin) and the output pin slew are read from "
        "report_checks. Edges are output edges.")
    lines.append("")
    published = sorted({result["run"] for result in results.values()})
    lines.append(f"The library was {library}, with cells published from run{'s' if len(published) > 1 else ''} "
                 f"{', '.join(published)}. The sweep took {elapsed:.0f} s.")
    lines.append("")
    lines.append("To repeat it, you build vorcc and run `python3 sta/ccs_sweep.py --out PAGE.md` from the repository "
                 "root. The sweep fails on a missing file, an OpenSTA error or warning, a report line it cannot "
                 "read, a point without a figure or a point where OpenSTA and ccs-point differ by more than "
                 f"{AGREEMENT * 1000:.1f} ps.")

    lines += ["", "## Side inputs", "",
              "The arcs have no when conditions, so OpenSTA times every side state with the same tables. Each "
              "instance ties its side inputs to the first state, in binary order, in which the output follows "
              "the timed input.", "", "| cell | arc | side inputs high | side inputs low |", "|---|---|---|---|"]
    for cell in results:
        for (pin, output), values in states[cell].items():
            high = ", ".join(name for name, level in values.items() if level) or "none"
            low = ", ".join(name for name, level in values.items() if not level) or "none"
            lines.append(f"| {cell} | {pin} to {output} | {high} | {low} |")

    lines += ["", "## Table fallback", "",
              "ccs_ceff integrates the output_current vectors only when the input slew, the total load and the "
              "near capacitance of the reduced pi model all lie on the vector axes. Elsewhere it hands the arc to "
              "dmp_ceff_elmore, which reads the NLDM tables. The sweep tells the two apart by timing the design "
              f"again with every vector {PROBE_SHIFT * 1000:.0f} ps later. A point timed from the vectors moves by "
              "exactly that much, and a point timed from the tables does not move.", "",
              "| cell | edge | points | from the vectors | table fallback | fallback loads |", "|---|---|---|---|---|---|"]
    for cell, result in results.items():
        for edge in EDGES:
            points = [point for point in result["points"] if point.edge == edge]
            fallback = [point for point in points if point.model == "table"]
            lines.append(f"| {cell} | {edge} | {len(points)} | {len(points) - len(fallback)} | {len(fallback)} | "
                         f"{fallback_loads(fallback)} |")

    def table(title, text, names, unit, over_label):
        sources = len(names) > 1
        rows = ["", f"## {title}", "", text, "",
                "| cell | edge | figure | " + ("timed from | " if sources else "")
                + f"points | worst {unit} | {over_label} | at |", "|---" * (7 + sources) + "|"]
        for cell, result in results.items():
            for edge in EDGES:
                for figure in FIGURES:
                    for name, source in names.items():
                        worst = result["summary"][(edge, name, figure)]
                        if worst.count:
                            rows.append(f"| {cell} | {edge} | {figure} | " + (f"{source} | " if sources else "")
                                        + f"{worst.count} | {worst.worst()} | {worst.over} | {worst.where()} |")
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
                   + ", ".join(f"{os.path.relpath(path, ROOT)}{' from commit ' + commit if commit else ''}"
                               for path, commit in reports)
                   + "). Only the ngspice values are used, because they do not depend on the library. The worst "
                   "error is given as a share of 5% or 2 ps, whichever is larger.", {"ngspice": ""}, "share", "over 1")

    # List every disagreement with ccs-point
    disagreements = [(abs(point.sta[figure] - point.vorcc[figure]), cell, point, figure)
                     for cell, result in results.items() for point in result["points"] for figure in FIGURES]
    disagreements = sorted((item for item in disagreements if item[0] > AGREEMENT), key=lambda item: -item[0])
    if disagreements:
        lines += ["", "## Points where OpenSTA and ccs-point differ", "",
                  f"These {len(disagreements)} figures differ by more than {AGREEMENT * 1000:.1f} ps.", "",
                  "| cell | point | edge | OpenSTA model | figure | OpenSTA (ns) | ccs-point (ns) | difference (ps) |",
                  "|---|---|---|---|---|---|---|---|"]
        for difference, cell, point, figure in disagreements:
            lines.append(f"| {cell} | {point.kind} {point.where()} | {point.edge} | {point.model} | {figure} | "
                         f"{point.sta[figure]:.6f} | {point.vorcc[figure]:.6f} | "
                         f"{(point.sta[figure] - point.vorcc[figure]) * 1000:+.3f} |")
    return "\n".join(lines) + "\n"


# Library merge, as make does

def merge_library(vorcc, folder, cells):
    header = os.path.join(folder, "tt.json")
    command = [vorcc, "header", "--kit", "sky130hd", "--corner", "tt"]
    for cell in cells:
        command += ["--cell", cell]
    for step in (command + ["--out", header], [vorcc, "libheader", "--header", header, "--name", LIBRARY_NAME]):
        result = subprocess.run(step, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
        if result.returncode != 0:
            raise SweepFailed(f"vorcc {step[1]} failed: {(result.stdout + result.stderr).strip()}")
    library = os.path.join(folder, LIBRARY_NAME + ".lib")
    with open(library, "w") as merged:
        merged.write(result.stdout)
        for cell in cells:
            merged.write(read_text(os.path.join(CELL_FOLDER, cell + ".lib"), "cell file"))
        merged.write("}\n")
    return library


def report_commit(path):
    match = re.search(r"\bon commit (\w+)", read_text(path, "unseen report"))
    return match.group(1) if match else None


def main():
    parser = argparse.ArgumentParser(description="OpenSTA ccs_ceff delay and slew at every CCS grid and unseen point")
    parser.add_argument("--out", required=True, help="Markdown summary to write")
    parser.add_argument("--liberty", help="merged library (default: merge lib/cells/tt as make does)")
    parser.add_argument("--cell", action="append", help="cell to sweep (default: every cell in lib/cells/tt)")
    parser.add_argument("--unseen-report", action="append", default=[],
                        help="unseen report of one cell (default: doc/results/unseen-CELL.md)")
    parser.add_argument("--csv", help="every point's figures, to write")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ccs-point runs")
    parser.add_argument("--keep", help="folder to keep the generated design in")
    options = parser.parse_args()

    start = time.monotonic()
    scratch = options.keep or tempfile.mkdtemp(prefix="vorcc-ccs-sweep-")
    os.makedirs(scratch, exist_ok=True)
    failures = []
    try:
        # Run a private copy of vorcc so that a rebuild during the sweep cannot swap it between points
        if not os.access(VORCC, os.X_OK):
            raise SweepFailed(f"{VORCC} is missing (build vorcc first)")
        vorcc = os.path.join(scratch, "vorcc")
        shutil.copy2(VORCC, vorcc)
        if not os.path.isfile(SCRIPT):
            raise SweepFailed(f"{SCRIPT} is missing")

        # Choose the cells and the library
        cells = options.cell or sorted(os.path.basename(path)[:-len(".lib")]
                                       for path in glob.glob(os.path.join(CELL_FOLDER, "*.lib")))
        if not cells:
            raise SweepFailed(f"no cell files in {CELL_FOLDER}")
        if options.liberty:
            library = os.path.abspath(options.liberty)
            read_text(library, "library")
        else:
            library = merge_library(vorcc, scratch, cells)
            print(f"ccs_sweep: merged {len(cells)} cells into {library}", flush=True)
        parsed = read_liberty(library)
        published = publishing_runs(library)

        # Shift every vector later in a copy of the library. ccs_ceff falls back to the NLDM tables when the input
        # slew, the load or the pi model's near capacitance lies off the vector axes, and such a point does not move.
        probe = probe_library(library, scratch, vector_count(parsed))

        # Match the unseen reports to the cells
        reports = {}
        for path in options.unseen_report:
            title = read_text(path, "unseen report").splitlines()[:1]
            named = [cell for cell in cells if title and cell in title[0].split()]
            if len(named) != 1:
                raise SweepFailed(f"{path} names none of the swept cells in its title")
            reports[named[0]] = os.path.abspath(path)
        for cell in cells:
            reports.setdefault(cell, os.path.join(RESULTS, f"unseen-{cell.removeprefix(KIT_PREFIX)}.md"))

        results, states = {}, {}
        timings = {}
        for cell in cells:
            cell_start = time.monotonic()
            arcs, functions, inputs = cell_arcs(parsed, cell)
            states[cell] = {(arc.pin, arc.output): side_state(functions[arc.output], arc.pin, inputs)
                            for arc in arcs}
            points = grid_points(arcs, cell)
            points += unseen_points(cell, arcs, os.path.join(UNSEEN_FOLDER, cell + ".toml"), reports[cell])
            instances = assign_instances(points)
            print(f"ccs_sweep: {cell}: {sum(point.kind == 'grid' for point in points)} grid and "
                  f"{sum(point.kind == 'unseen' for point in points)} unseen points, each edge counted, on "
                  f"{len(instances)} instances", flush=True)

            # Time every instance in one sta run, then again on the probe library
            folder = os.path.join(scratch, cell)
            os.makedirs(folder, exist_ok=True)
            design = write_design(folder, cell, instances, inputs, states[cell])
            sta_start = time.monotonic()
            timed = {}
            for name, path in (("library", library), ("probe", probe)):
                print(f"ccs_sweep: {cell}: running sta with ccs_ceff on the {name}", flush=True)
                output = run_sta(path, *design)
                with open(os.path.join(folder, name + ".log"), "w") as log:
                    log.write(output)
                timed[name] = sta_figures(sta_paths(output, len(instances)), instances)
            figures = timed["library"]
            sta_time = time.monotonic() - sta_start
            print(f"ccs_sweep: {cell}: sta took {sta_time:.1f} s", flush=True)

            # Check the arc sense of every path
            for point in points:
                taken = figures[(point.instance, point.edge)]
                if taken["input edge"] != input_edge(point.arc.sense, point.edge):
                    raise SweepFailed(f"{cell} {point.where()}: output {point.edge} comes from input "
                                      f"{taken['input edge']} on a {point.arc.sense} arc")
                point.sta = {figure: taken[figure] for figure in FIGURES}
                point.model = opensta_model(point, taken, timed["probe"][(point.instance, point.edge)])

            points_start = time.monotonic()
            run_ccs_points(vorcc, library, cell, points, options.jobs)
            points_time = time.monotonic() - points_start
            results[cell] = {"run": published.get(cell, "unknown"), "points": points, "summary": summarise(points)}
            timings[cell] = (sta_time, points_time, time.monotonic() - cell_start)
            print(f"ccs_sweep: {cell}: ccs-point took {points_time:.1f} s, the cell {timings[cell][2]:.1f} s", flush=True)

        # Summarise and write the page
        for cell, result in results.items():
            print_summary(cell, result["summary"], result["points"])
        elapsed = time.monotonic() - start
        source = options.liberty if options.liberty else "merged from lib/cells/tt as make does"
        page = markdown(results, elapsed, source, [(reports[cell], report_commit(reports[cell])) for cell in cells],
                        states)
        with open(options.out, "w") as summary_file:
            summary_file.write(page)
        print(f"ccs_sweep: wrote {options.out}")

        if options.csv:
            with open(options.csv, "w", newline="") as table_file:
                writer = csv.writer(table_file)
                writer.writerow(["cell", "kind", "pin", "output", "edge", "slew_ns", "load_pf", "opensta_model",
                                 "figure", "sta_ns", "ccs_point_ns", "reference_ns"])
                for cell, result in results.items():
                    for point in result["points"]:
                        for figure in FIGURES:
                            writer.writerow([cell, point.kind, point.arc.pin, point.arc.output, point.edge,
                                             repr(point.slew), repr(point.load), point.model, figure, f"{point.sta[figure]:.9g}",
                                             f"{point.vorcc[figure]:.9g}", f"{point.reference[figure]:.9g}"])
            print(f"ccs_sweep: wrote {options.csv}")

        # Count the disagreements with ccs-point
        for cell, result in results.items():
            for (edge, name, figure), worst in result["summary"].items():
                if name in ("vectors", "fallback") and worst.over:
                    failures.append(f"{cell} {edge} {figure}: {worst.over} of {worst.count} points differ from "
                                    f"ccs-point by more than {AGREEMENT * 1000:.1f} ps (worst {worst.value:.3f} ps)")
        for cell, (sta_time, points_time, total) in timings.items():
            print(f"ccs_sweep: {cell}: sta {sta_time:.1f} s, ccs-point {points_time:.1f} s, all {total:.1f} s")
        print(f"ccs_sweep: took {elapsed:.1f} s")
    except (SweepFailed, OSError, tomllib.TOMLDecodeError) as error:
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
