#!/usr/bin/env python3
# Yosys mapping check

import argparse
import collections
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sta"))
import opensta  # noqa: E402
from ccs_sweep import evaluate  # noqa: E402
from opensta import CheckFailed  # noqa: E402

SCRIPT = os.path.join(opensta.ROOT, "synth", "map.ys")
BUDGET = 50.0

# Slew and load variables of the templates that ABC reads, and the tables it reads
SLEW_VARIABLES = ("input_net_transition", "input_transition_time", "related_pin_transition")
LOAD_VARIABLE = "total_output_net_capacitance"
ABC_TABLES = {"timing": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
              "internal_power": ("rise_power", "fall_power", "power")}

PUNCTUATION = set("{}();:,")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\r?\n|"(?:[^"\\\n]|\\.)*"|[{}();:,]|[^\s{}();:,"\\]+', re.S)


# Liberty groups

@dataclass
class Group:
    kind: str
    arguments: list
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=lambda: collections.defaultdict(list))
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def tokenize(text, source):
    tokens, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise CheckFailed(f"{source} line {line}: cannot read '{text[position:position + 20].splitlines()[0]}'")
        token = match.group()
        if not (token[0].isspace() or token.startswith("/*") or token.startswith("\\")):
            tokens.append((token, position))
        position = match.end()
    return tokens


def parse_liberty(text, source):
    """The library group of a Liberty text."""
    tokens = tokenize(text, source)
    line = lambda position: text.count("\n", 0, position) + 1  # noqa: E731
    library, stack, index = None, [], 0

    def take():
        nonlocal index
        if index >= len(tokens):
            raise CheckFailed(f"{source} ends inside {stack[-1].kind if stack else 'the library'}")
        index += 1
        return tokens[index - 1]

    while index < len(tokens):
        token, position = take()
        if token == "}":
            if not stack:
                raise CheckFailed(f"{source} line {line(position)}: unmatched closing brace")
            stack.pop()
            continue
        if library and not stack:
            raise CheckFailed(f"{source} line {line(position)}: '{token}' after the end of the library")
        if token in PUNCTUATION:
            raise CheckFailed(f"{source} line {line(position)}: a name expected, '{token}' found")

        # Simple attribute
        separator, _ = take()
        if separator == ":":
            parts = []
            while (part := take())[0] != ";":
                if part[0] in ("{", "}"):
                    raise CheckFailed(f"{source} line {line(part[1])}: attribute {token} does not end in ';'")
                parts.append(unquote(part[0]))
            if not stack:
                raise CheckFailed(f"{source} line {line(position)}: attribute {token} outside the library")
            stack[-1].simple.setdefault(token, " ".join(parts))
            continue
        if separator != "(":
            raise CheckFailed(f"{source} line {line(position)}: '{token}' is followed by '{separator}'")

        # Complex attribute or group
        arguments = []
        while (part := take())[0] != ")":
            if part[0] in ("{", "}", ";"):
                raise CheckFailed(f"{source} line {line(part[1])}: {token} ( is not closed")
            if part[0] != ",":
                arguments.append(unquote(part[0]))
        if index < len(tokens) and tokens[index][0] == "{":
            take()
            group = Group(token, arguments)
            if stack:
                stack[-1].groups.append(group)
            elif library is None:
                library = group
            stack.append(group)
        else:
            if not stack:
                raise CheckFailed(f"{source} line {line(position)}: attribute {token} outside the library")
            stack[-1].complex[token].append(arguments)
            if index < len(tokens) and tokens[index][0] == ";":
                take()
    if stack:
        raise CheckFailed(f"{source} ends inside {stack[-1].kind} {stack[-1].name}".rstrip())
    if library is None or library.kind != "library":
        raise CheckFailed(f"{source} holds no library group")
    return library


# Library facts

@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    three_state: bool
    dont_use: bool
    storage: object

    @property
    def combinational(self):
        return self.storage is None and not self.three_state and not self.dont_use and bool(self.outputs)


def index_sizes(group):
    """Point counts of index_1 and index_2, None where the group has no such index."""
    sizes = []
    for name in ("index_1", "index_2"):
        found = group.complex.get(name)
        if found and len(found[0]) != 1:
            raise CheckFailed(f"{group.kind} {group.name}: {name} ({', '.join(found[0])}) is not one list")
        sizes.append(len([value for value in found[0][0].split(",") if value.strip()]) if found else None)
    return tuple(sizes)


def read_cell(group):
    inputs, outputs, three_state = [], {}, False
    for pin in group.children("pin"):
        direction = pin.simple.get("direction")
        if direction is None:
            raise CheckFailed(f"cell {group.name} pin {pin.name} has no direction")
        for name in pin.arguments:
            if direction == "input":
                inputs.append(name)
            elif direction == "output" and "function" in pin.simple:
                outputs[name] = pin.simple["function"]
        three_state = three_state or "three_state" in pin.simple
    storage = next(iter(group.children("ff") + group.children("latch") + group.children("statetable")), None)
    return Cell(group.name, inputs, outputs, three_state, group.simple.get("dont_use") == "true", storage)


@dataclass
class Library:
    path: str
    cells: dict
    templates: dict
    tables: list

    @classmethod
    def read(cls, path):
        if not os.path.isfile(path):
            raise CheckFailed(f"library {path} is missing")
        with open(path) as source:
            return cls.parse(source.read(), path)

    @classmethod
    def parse(cls, text, path):
        root = parse_liberty(text, path)
        cells = {group.name: read_cell(group) for group in root.children("cell")}
        if not cells:
            raise CheckFailed(f"{path} holds no cell")

        # Templates that ABC registers, as their index sizes
        templates = {}
        for group in root.children("lu_table_template") + root.children("power_lut_template"):
            first, second = group.simple.get("variable_1"), group.simple.get("variable_2")
            slew_first = first in SLEW_VARIABLES and second in (None, LOAD_VARIABLE)
            if slew_first or (second in SLEW_VARIABLES and first == LOAD_VARIABLE):
                templates[group.name] = index_sizes(group)

        # Tables that ABC reads, with their own index sizes
        tables = []
        for group in root.children("cell"):
            if not cells[group.name].combinational:
                continue
            arcs = [arc for pin in group.children("pin") for holder in ABC_TABLES for arc in pin.children(holder)]
            for arc in arcs:
                for table in arc.groups:
                    if table.kind in ABC_TABLES[arc.kind] and table.name not in ("", "scalar"):
                        tables.append((group.name, table.kind, table.name, index_sizes(table)))
        return cls(path, cells, templates, tables)


def truth_table(cell, output):
    rows = []
    for levels in itertools.product((False, True), repeat=len(cell.inputs)):
        rows.append(evaluate(cell.outputs[output], dict(zip(cell.inputs, levels))))
    return tuple(rows)


def single_output_tables(library):
    for cell in library.cells.values():
        if cell.combinational and len(cell.outputs) == 1:
            yield cell, truth_table(cell, next(iter(cell.outputs)))


def abc_misses(library):
    """What ABC's mapper needs from the library and does not find, in words."""
    found = {"buffer": False, "inverter": False, "gate": False}
    for cell, rows in single_output_tables(library):
        found["buffer"] = found["buffer"] or rows == (False, True)
        found["inverter"] = found["inverter"] or rows == (True, False)
        found["gate"] = found["gate"] or (len(rows) == 4 and rows.count(True) in (1, 3))
    misses = []
    if not found["buffer"]:
        misses.append("a buffer, without which ABC's mapper crashes")
    if not found["inverter"]:
        misses.append("an inverter, without which ABC's mapper crashes")
    if not found["gate"]:
        misses.append("a two-input NAND, NOR, AND or OR gate (an input may be inverted), without which ABC's "
                      "mapper cannot match an AND of two inputs")

    # ABC groups cells of one function into a class and refuses fewer than three classes
    classes = {(len(cell.inputs), tuple(truth_table(cell, output) for output in cell.outputs))
               for cell in library.cells.values() if cell.combinational and len(cell.outputs) <= 2}
    if len(classes) < 3:
        misses.append(f"cells of three different functions (ABC refuses a library with {len(classes)})")
    return misses


def template_problems(library):
    """Tables whose index sizes differ from their template's, which ABC's Liberty reader stops on."""
    problems, mismatched = [], collections.defaultdict(list)
    for cell, kind, template, sizes in library.tables:
        if template not in library.templates:
            problems.append(f"{cell} {kind} names template {template}, which ABC does not find")
            continue
        expected = library.templates[template]
        if any(size is not None and (want is None or size != want) for size, want in zip(sizes, expected)):
            mismatched[template].append((cell, kind, sizes))
    for template, tables in sorted(mismatched.items()):
        expected = " by ".join("none" if size is None else str(size) for size in library.templates[template])
        cell, kind, sizes = tables[0]
        shown = " by ".join(str(size) for size in sizes if size is not None)
        problems.append(f"{len(tables)} tables of template {template} differ from its index sizes ({expected}), "
                        f"for example {kind} of {cell} ({shown}); ABC's Liberty reader asserts that they agree")
    return problems


# Scan flip-flops

LEVEL_PIN = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*('?)\s*")


def level_pin(text, what):
    """The pin of a clocked_on, clear or preset attribute, and whether it acts high."""
    match = LEVEL_PIN.fullmatch(text)
    if not match or (match.group(1) and match.group(3)):
        raise CheckFailed(f"{what} '{text}' is not one pin")
    return match.group(2), not (match.group(1) or match.group(3))


def scan_flop(cell):
    """The internal cell type and pins of a scan flip-flop, or None for any other cell."""
    storage = cell.storage
    if storage is None or storage.kind != "ff" or cell.three_state or cell.dont_use or len(storage.arguments) != 2:
        return None
    if list(cell.outputs.values()) != [storage.arguments[0]]:
        return None
    if "clocked_on" not in storage.simple or "next_state" not in storage.simple:
        raise CheckFailed(f"{cell.name}: ff group without clocked_on or next_state")
    clock, rising = level_pin(storage.simple["clocked_on"], f"{cell.name} clocked_on")
    if "clear" in storage.simple and "preset" in storage.simple:
        return None
    reset, value = None, None
    for name, level in (("clear", "0"), ("preset", "1")):
        if name in storage.simple:
            reset, high = level_pin(storage.simple[name], f"{cell.name} {name}")
            value = ("P" if high else "N") + level

    # The data pins are the other inputs, one of which selects between the other two
    data = [pin for pin in cell.inputs if pin not in (clock, reset)]
    if len(data) != 3 or clock not in cell.inputs or (reset and reset not in cell.inputs):
        return None
    states = [dict(zip(data, levels)) for levels in itertools.product((False, True), repeat=3)]
    for select in data:
        low, high = [pin for pin in data if pin != select]
        for first, second in ((low, high), (high, low)):
            if all(evaluate(storage.simple["next_state"], state) == state[second if state[select] else first]
                   for state in states):
                kind = f"$_DFF_{'P' if rising else 'N'}{value or ''}_"
                pins = {"C": clock, "A": first, "B": second, "S": select, "Q": next(iter(cell.outputs))}
                if reset:
                    pins["R"] = reset
                return kind, pins
    return None


def scan_patterns(library):
    """Verilog needles for yosys extract, one a scan flip-flop: a multiplexer in front of a flip-flop."""
    modules = []
    for cell in library.cells.values():
        found = scan_flop(cell)
        if not found:
            continue
        kind, pins = found
        ports = cell.inputs + list(cell.outputs)
        if not all(IDENTIFIER.fullmatch(name) for name in ports + [cell.name]):
            raise CheckFailed(f"{cell.name}: a pin or cell name that Verilog cannot take plainly")
        flop = f".C({pins['C']}), .D(next), .Q({pins['Q']})" + (f", .R({pins['R']})" if "R" in pins else "")
        modules.append(f"module {cell.name} ({', '.join(ports)});\n"
                       f"  input {', '.join(cell.inputs)};\n"
                       f"  output {', '.join(cell.outputs)};\n"
                       f"  wire next;\n"
                       f"  \\$_MUX_ scan (.A({pins['A']}), .B({pins['B']}), .S({pins['S']}), .Y(next));\n"
                       f"  \\{kind} flop ({flop});\n"
                       f"endmodule\n")
    if not modules:
        return "// The library holds no scan flip-flop\n"
    return "\n".join(modules)


# Internal cell kinds in words

POLARITY = {"P": "high", "N": "low"}
EDGE = {"P": "rising", "N": "falling"}
LOGIC = {"$_BUF_": "a buffer", "$_NOT_": "an inverter", "$_AND_": "a two-input AND gate",
         "$_NAND_": "a two-input NAND gate", "$_OR_": "a two-input OR gate", "$_NOR_": "a two-input NOR gate",
         "$_XOR_": "a two-input XOR gate", "$_XNOR_": "a two-input XNOR gate",
         "$_ANDNOT_": "a two-input AND gate with one input inverted",
         "$_ORNOT_": "a two-input OR gate with one input inverted", "$_MUX_": "a two-input multiplexer",
         "$_NMUX_": "an inverting two-input multiplexer", "$_MUX4_": "a four-input multiplexer",
         "$_MUX8_": "an eight-input multiplexer", "$_MUX16_": "a sixteen-input multiplexer",
         "$_AOI3_": "a three-input AND-OR-invert gate", "$_OAI3_": "a three-input OR-AND-invert gate",
         "$_AOI4_": "a four-input AND-OR-invert gate", "$_OAI4_": "a four-input OR-AND-invert gate",
         "$_TBUF_": "a three-state buffer"}


def reset_words(polarity, value, timing):
    return f"{timing} active-{POLARITY[polarity]} {'set' if value == '1' else 'reset'}"


def describe(kind):
    """An internal Yosys cell type in plain words, e.g. $_DFF_PN0_ as a D flip-flop with asynchronous reset."""
    if kind in LOGIC:
        return LOGIC[kind]
    if kind == "$_FF_":
        return "a flip-flop on the global clock"
    match = re.fullmatch(r"\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR)_([PN01]+)_",
                         kind)
    if not match:
        return f"a cell of type {kind}, which the check cannot name"
    family, letters = match.groups()
    parts, latch = [], family.startswith("DLATCH")
    shapes = {"DFF": ("C", "CRV"), "DFFE": ("CE", "CRVE"), "SDFF": ("CRV",), "SDFFE": ("CRVE",),
              "SDFFCE": ("CRVE",), "DFFSR": ("CSR",), "DFFSRE": ("CSRE",), "ALDFF": ("CL",), "ALDFFE": ("CLE",),
              "DLATCH": ("E", "ERV"), "DLATCHSR": ("ESR",), "SR": ("SR",)}
    shape = next((shape for shape in shapes[family] if len(shape) == len(letters)), None)
    if shape is None or any((mark == "V") != (letter in "01") for mark, letter in zip(shape, letters)):
        return f"a cell of type {kind}, which the check cannot name"
    flags = dict(zip(shape, letters))

    # Name the storage, then its controls
    if family == "SR":
        head = "a set-reset latch"
    elif latch:
        head = f"a latch, transparent while its enable is {POLARITY[flags['E']]}"
    else:
        head = f"a D flip-flop on the {EDGE[flags['C']]} clock edge"
    if "V" in flags:
        timing = "synchronous" if family.startswith("SDFF") else "asynchronous"
        parts.append(reset_words(flags["R"], flags["V"], timing))
    if "S" in flags:
        parts.append(f"active-{POLARITY[flags['S']]} set and active-{POLARITY[flags['R']]} reset")
    if "L" in flags:
        parts.append(f"an active-{POLARITY[flags['L']]} asynchronous load")
    if "E" in flags and not latch:
        enable = f"an active-{POLARITY[flags['E']]} enable"
        if family == "SDFFCE":
            enable += " that also gates the reset"
        parts.append(enable)
    return head + (" with " + " and ".join(parts) if parts else "")


SEQUENTIAL = re.compile(r"\$_(FF|DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR)_")


def is_sequential(kind):
    return bool(SEQUENTIAL.match(kind))


# Yosys runs

ABC_CAUSE = re.compile(r"Assertion .* failed|Segmentation fault|cell classes cannot be used|^ABC: Error")

def run_yosys(arguments, folder, deadline):
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise CheckFailed(f"time budget of {BUDGET:.0f} s spent before yosys")
    if shutil.which("yosys") is None:
        raise CheckFailed("yosys is not on PATH")

    # ABC hangs where TMPDIR is long, so its scratch files go to /tmp
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(["yosys", "-q"] + arguments, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=remaining)
    except subprocess.TimeoutExpired:
        raise CheckFailed(f"yosys {' '.join(arguments[:2])} timed out")
    lines = result.stdout.splitlines()
    error = next((line[len("ERROR:"):].strip() for line in lines if line.startswith("ERROR:")), None)

    # Add the line in which ABC itself gives its reason
    cause = next((line.strip() for line in lines if ABC_CAUSE.search(line)), None)
    if error and cause:
        error += f" ({cause})"
    elif error and (status := re.search(r"ABC failed with status ([0-9A-F]+)$", error)):
        error += f" (yosys-abc ended on signal {int(status.group(1), 16)})"
    if result.returncode != 0 and error is None:
        error = f"yosys exited with status {result.returncode}: " + " / ".join(result.stdout.splitlines()[-3:])
    if result.returncode == 0 and error:
        raise CheckFailed(f"yosys reported '{error}' and exited with status 0")
    return error


def cells_of(netlist_path):
    """Counts of the cell types in the design modules of a Yosys JSON netlist."""
    with open(netlist_path) as source:
        netlist = json.load(source)
    counts = collections.Counter()
    for module in netlist.get("modules", {}).values():
        if not module.get("attributes", {}).get("blackbox"):
            counts.update(cell["type"] for cell in module.get("cells", {}).values())
    return counts


def last_pass(log_path):
    """The last top-level pass that the log shows starting."""
    found = None
    with open(log_path) as log:
        for line in log:
            if match := re.match(r"^\d+\. Executing (\S+) pass", line):
                found = match.group(1)
    return found


@dataclass
class Mapping:
    problems: list
    cells: collections.Counter
    sequential_misses: list = field(default_factory=list)


def probe_flops(folder, premap, deadline):
    """Each sequential kind of the design that dfflibmap cannot map alone, in words."""
    kinds = sorted(kind for kind in premap if is_sequential(kind))
    misses = []
    for kind in kinds:
        commands = ["read_json premap.json"]
        others = [other for other in kinds if other != kind]
        if others:
            commands.append("delete " + " ".join(f"t:{other}" for other in others))
        commands.append("dfflibmap -liberty library.lib")
        error = run_yosys(["-p", "; ".join(commands)], folder, deadline)
        if error:
            print(f"mapping: dfflibmap cannot map {kind}: {error}", flush=True)
            misses.append(f"{describe(kind)} ({kind}, {premap[kind]} in the design)")
    return misses


def map_logic_alone(folder, deadline):
    """ABC's mapping of the design's logic with its flip-flops turned into ports, as problems."""
    commands = ["read_liberty -lib library.lib", "read_verilog design.v", "hierarchy -auto-top", "proc", "flatten",
                "expose -evert-dff", "synth -auto-top -flatten -noabc", "abc -liberty library.lib", "opt_clean",
                "write_json logic.json"]
    error = run_yosys(["-p", "; ".join(commands)], folder, deadline)
    if error:
        return [f"ABC failed on the logic alone: {error}"]
    cells = cells_of(os.path.join(folder, "logic.json"))
    for kind, count in sorted(cells.items()):
        if not is_sequential(kind):
            print(f"mapping: logic alone: {count:4d} {kind}", flush=True)
    left = {kind: count for kind, count in cells.items() if kind.startswith("$") and not is_sequential(kind)}
    return [f"the library lacks {describe(kind)} ({kind}, {count} left by ABC in the logic alone)"
            for kind, count in sorted(left.items())]


def prove(folder, top, deadline):
    """Whether the netlist does what the design does from the all-zero state, proved by induction."""
    commands = ["read_verilog design.v", "proc", f"rename {top} gold", "read_json netlist.json",
                f"rename {top} gate", "read_liberty -overwrite library.lib", "flatten gate", "async2sync",
                "miter -equiv -flatten -make_outputs gold gate miter", "hierarchy -top miter",
                "sat -verify -tempinduct -prove trigger 0 -set-init-zero -seq 1 -maxsteps 24 miter"]
    return run_yosys(["-p", "; ".join(commands)], folder, deadline)


def map_design(design, library_path, folder, deadline=None, library=None):
    """Map the design onto the library with synth/map.ys in folder and collect every problem."""
    deadline = deadline or time.monotonic() + BUDGET
    library = library or Library.read(library_path)
    if not os.path.isfile(design):
        raise CheckFailed(f"design {design} is missing")
    with open(design) as source:
        top = re.search(r"^\s*module\s+(\w+)", source.read(), re.MULTILINE)
    if not top:
        raise CheckFailed(f"no module in {design}")
    print(f"mapping: {os.path.basename(design)} onto {os.path.basename(library_path)}, "
          f"{len(library.cells)} cells", flush=True)

    # Stage the design, the library and the scan patterns
    for name in ("premap.json", "netlist.json", "logic.json", "map.log"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    shutil.copyfile(design, os.path.join(folder, "design.v"))
    if os.path.abspath(library_path) != os.path.abspath(os.path.join(folder, "library.lib")):
        shutil.copyfile(library_path, os.path.join(folder, "library.lib"))
    patterns = scan_patterns(library)
    with open(os.path.join(folder, "scan_flops.v"), "w") as needles:
        needles.write(patterns)
    scan_cells = re.findall(r"^module (\S+)", patterns, re.MULTILINE)
    print(f"mapping: scan flip-flops of the library: {', '.join(scan_cells) or 'none'}", flush=True)

    # Run the script, which stops at its first error
    error = run_yosys(["-l", "map.log", "-s", SCRIPT], folder, deadline)
    stopped = last_pass(os.path.join(folder, "map.log")) if error else None
    if error:
        print(f"mapping: yosys stopped in {stopped}: {error}", flush=True)
    premap_path = os.path.join(folder, "premap.json")
    if not os.path.isfile(premap_path):
        return Mapping([f"yosys stopped before the flip-flops were mapped: {error}"], collections.Counter())
    premap = cells_of(premap_path)

    # Name the flip-flops and latches that dfflibmap cannot map, then map the logic alone
    problems, flop_misses = [], []
    if stopped == "DFFLIBMAP":
        flop_misses = probe_flops(folder, premap, deadline)
        problems += [f"the library lacks {miss}" for miss in flop_misses]
        if not flop_misses:
            problems.append(f"dfflibmap failed, although it maps each kind of flip-flop alone: {error}")

    # What ABC needs from the library, where there is logic to map
    if any(kind.startswith("$") and not is_sequential(kind) for kind in premap):
        problems += [f"the library lacks {miss}" for miss in abc_misses(library)]
        problems += template_problems(library)
        if stopped == "DFFLIBMAP":
            problems += map_logic_alone(folder, deadline)
        elif stopped == "ABC":
            problems.append(f"ABC failed: {error}")
    if stopped in ("DFFLIBMAP", "ABC"):
        return Mapping(problems, collections.Counter(), flop_misses)

    # Name every cell left that is not a library cell
    netlist_path = os.path.join(folder, "netlist.json")
    if not os.path.isfile(netlist_path):
        problems.append(f"yosys stopped in {stopped} before it wrote the netlist: {error}")
        return Mapping(problems, collections.Counter())
    cells = cells_of(netlist_path)
    for kind, count in sorted(cells.items()):
        if kind.startswith("$"):
            problems.append(f"the library lacks {describe(kind)} ({kind}, {count} left in the netlist)")
        elif kind not in library.cells:
            problems.append(f"cell type {kind} ({count} in the netlist) is not a library cell")
    if error and not problems:
        problems.append(f"yosys stopped in {stopped}: {error}")
    if problems:
        return Mapping(problems, cells)

    # Prove the netlist against the design
    failure = prove(folder, top.group(1), deadline)
    if failure:
        problems.append(f"the netlist does not do what the design does: {failure}")
    else:
        print("mapping: the netlist does what the design does, proved by induction from the all-zero state",
              flush=True)
    return Mapping(problems, cells)


def report(mapping, library, prefix="mapping"):
    """Print the cells used and every problem, and return whether the mapping passed."""
    for kind, count in sorted(mapping.cells.items()):
        print(f"{prefix}: {count:4d} {kind}")
    if library:
        unused = sorted(name for name in library.cells if name not in mapping.cells)
        if mapping.cells and unused:
            print(f"{prefix}: library cells not used: {', '.join(unused)}")
    for problem in mapping.problems:
        print(f"{prefix}: {problem}")
    return not mapping.problems


def main():
    parser = argparse.ArgumentParser(description="Map a design onto a Liberty library with Yosys")
    parser.add_argument("--design", default=os.path.join(opensta.ROOT, "synth", "scan_adder.v"))
    parser.add_argument("--library", required=True)
    parser.add_argument("--keep", help="folder to keep the netlist and the log in")
    arguments = parser.parse_args()
    folder = arguments.keep or tempfile.mkdtemp(prefix="vorcc-synth-")
    os.makedirs(folder, exist_ok=True)
    try:
        library = Library.read(arguments.library)
        mapping = map_design(arguments.design, arguments.library, folder, library=library)
        passed = report(mapping, library)
    except (CheckFailed, OSError) as error:
        print(f"mapping: {error}")
        passed = False
    finally:
        if not arguments.keep:
            shutil.rmtree(folder, ignore_errors=True)
    print("mapping: passed" if passed else "mapping: FAILED")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
