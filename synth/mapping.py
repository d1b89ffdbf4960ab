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
PENDING_KEY = "synth:yosys_map"
BUDGET = 50.0

# Library paths that ABC needs to sort the cells into classes
FUNCTION_PATHS = ["/library", "/library/cell", "/library/cell/dont_use", "/library/cell/ff", "/library/cell/latch",
                  "/library/cell/statetable", "/library/cell/pin", "/library/cell/pin/direction",
                  "/library/cell/pin/function", "/library/cell/pin/three_state"]

# Templates that ABC registers, and the tables it reads with them
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time", "related_pin_transition")
LOAD_VARIABLE = "total_output_net_capacitance"
ABC_TABLES = {"timing": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
              "internal_power": ("rise_power", "fall_power", "power")}

# Library paths that the check reads itself: templates, tables and ff groups
LIBRARY_PATHS = FUNCTION_PATHS + [
    f"/library/cell/ff/{name}" for name in ("clocked_on", "next_state", "clear", "preset")] + [
    f"/library/{group}{item}" for group in TEMPLATE_GROUPS
    for item in ("", "/variable_1", "/variable_2", "/index_1", "/index_2")] + [
    f"/library/cell/pin/{holder}{item}" for holder, tables in ABC_TABLES.items() for table in tables
    for item in ("", f"/{table}", f"/{table}/index_1", f"/{table}/index_2")]

NEEDS = {"buffer": "a buffer, without which ABC's mapper crashes",
         "inverter": "an inverter, without which ABC's mapper crashes",
         "two_input_gate": "a two-input NAND, NOR, AND or OR gate (an input may be inverted), without which "
                           "ABC's mapper finds no match for an AND of two inputs and stops on an assertion"}
ABC_WORDS = {"buffer": "buffer", "inverter": "invertor"}
SEQUENTIAL = re.compile(r"\$_(FF|DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR)_")


# Tool runs

def run_tool(command, folder, deadline):
    remaining = deadline - time.monotonic()
    if remaining <= 0:
        raise CheckFailed(f"time budget of {BUDGET:.0f} s spent before {command[0]}")
    if shutil.which(command[0]) is None:
        raise CheckFailed(f"{command[0]} is not on PATH")

    # ABC hangs where TMPDIR is long, so its scratch files go to /tmp
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        return subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True, timeout=remaining)
    except subprocess.TimeoutExpired:
        raise CheckFailed(f"{' '.join(command[:2])} timed out")


ABC_CAUSE = re.compile(r"Assertion .* failed|Segmentation fault|cell classes cannot be used|^ABC: Error")


def run_yosys(arguments, folder, deadline):
    """Yosys's first error, with the line in which ABC gives its reason, or None."""
    result = run_tool(["yosys", "-q"] + arguments, folder, deadline)
    lines = (result.stdout + result.stderr).splitlines()
    error = next((line[len("ERROR:"):].strip() for line in lines if line.startswith("ERROR:")), None)
    cause = next((line.strip() for line in lines if ABC_CAUSE.search(line)), None)
    if error and cause:
        error += f" ({cause})"
    elif error and (status := re.search(r"ABC failed with status ([0-9A-F]+)$", error)):
        error += f" (yosys-abc ended on signal {int(status.group(1), 16)})"
    if result.returncode != 0 and error is None:
        error = f"yosys exited with status {result.returncode}: " + " / ".join(lines[-3:])
    if result.returncode == 0 and error:
        raise CheckFailed(f"yosys reported '{error}' and exited with status 0")
    return error


# Liberty as Yosys reads it

@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


LINE = re.compile(r"(\w+)(?:\((.*)\))?(?: : (.*?))?( \{| ;)")
ARGUMENT = re.compile(r'"((?:[^"\\]|\\.)*)"|([^",\s]+)')


def unquote(text):
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def check_end(text, path):
    """Fail on text after the library group, which Yosys and ABC skip without a word."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group())

    # Blank the comments and strings, keeping every line in place
    body = re.sub(r'/\*.*?\*/|"(?:[^"\\\n]|\\.)*"', blank, text, flags=re.S)
    depth = 0
    for brace in re.finditer(r"[{}]", body):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            rest = body[brace.end():]
            if rest.strip():
                start = brace.end() + len(rest) - len(rest.lstrip())
                line = body.count("\n", 0, start) + 1
                raise CheckFailed(f"{path} line {line}: '{rest.strip()[:20]}' after the end of the library")
            return


def filter_library(path, paths, folder, deadline):
    """The parts of a library at the given paths, as yosys-filterlib writes them."""
    if not os.path.isfile(path):
        raise CheckFailed(f"library {path} is missing")
    with open(path) as source:
        check_end(source.read(), path)
    rules = os.path.join(folder, "filter.rules")
    with open(rules, "w") as target:
        target.write("".join(f"+{item}\n" for item in paths))
    result = run_tool(["yosys-filterlib", rules, os.path.abspath(path)], folder, deadline)
    if result.returncode != 0:
        message = " ".join(line.strip() for line in (result.stdout + result.stderr).splitlines()
                           if "blacklist" not in line)
        raise CheckFailed(f"yosys-filterlib cannot read {path}: {message or f'status {result.returncode}'}")
    return result.stdout


def parse_filtered(text, source):
    """The library group of yosys-filterlib's output, which holds one statement a line."""
    root, stack = None, []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped == "}":
            if not stack:
                raise CheckFailed(f"{source} line {number}: unmatched closing brace")
            stack.pop()
            continue
        match = LINE.fullmatch(stripped)
        if not match:
            raise CheckFailed(f"{source} line {number}: cannot read '{stripped[:40]}'")
        kind, arguments, value, end = match.groups()
        arguments = [part.group(1) if part.group(1) is not None else part.group(2)
                     for part in ARGUMENT.finditer(arguments or "")]
        if root is not None and not stack:
            raise CheckFailed(f"{source} line {number}: '{kind}' after the end of the library")
        if end == " {" or not stack:
            group = Group(kind, arguments)
            if stack:
                stack[-1].groups.append(group)
            else:
                root = group
            if end == " {":
                stack.append(group)
        else:
            stack[-1].attributes.setdefault(kind, unquote(value) if value is not None else arguments)
    if stack:
        raise CheckFailed(f"{source} ends inside {stack[-1].kind}")
    if root is None or root.kind != "library":
        raise CheckFailed(f"{source} holds no library group")
    return root


# Library facts

@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    three_state: bool
    dont_use: bool
    ff: object


def read_cell(group):
    inputs, outputs, three_state = [], {}, False
    for pin in group.children("pin"):
        direction = pin.attributes.get("direction")
        if direction is None:
            raise CheckFailed(f"cell {group.name} pin {pin.name} has no direction")
        for name in pin.arguments:
            if direction == "input":
                inputs.append(name)
            elif direction == "output" and "function" in pin.attributes:
                outputs[name] = pin.attributes["function"]
        three_state = three_state or "three_state" in pin.attributes
    ff = next(iter(group.children("ff")), None)
    return Cell(group.name, inputs, outputs, three_state, group.attributes.get("dont_use") == "true", ff)


def index_sizes(group):
    """Point counts of index_1 and index_2, None where the group has no such index."""
    sizes = []
    for name in ("index_1", "index_2"):
        found = group.attributes.get(name)
        if found is not None and len(found) != 1:
            raise CheckFailed(f"{group.kind} {group.name}: {name} ({', '.join(found)}) is not one list")
        sizes.append(len([value for value in found[0].split(",") if value.strip()]) if found else None)
    return tuple(sizes)


@dataclass
class Library:
    path: str
    cells: dict
    templates: dict
    tables: list

    @classmethod
    def read(cls, path, folder, deadline):
        return cls.parse(filter_library(path, LIBRARY_PATHS, folder, deadline), path)

    @classmethod
    def parse(cls, text, path):
        root = parse_filtered(text, path)
        cells = {group.name: read_cell(group) for group in root.children("cell")}
        if not cells:
            raise CheckFailed(f"{path} holds no cell")

        # Templates that ABC registers, as their index sizes
        templates = {}
        for group in root.children("lu_table_template") + root.children("power_lut_template"):
            first, second = group.attributes.get("variable_1"), group.attributes.get("variable_2")
            if (first in SLEW_VARIABLES and second in (None, LOAD_VARIABLE)) or (
                    second in SLEW_VARIABLES and first == LOAD_VARIABLE):
                templates[group.name] = index_sizes(group)

        # Tables that ABC reads, with their own index sizes
        tables = []
        for group in root.children("cell"):
            for pin in group.children("pin"):
                for holder, kinds in ABC_TABLES.items():
                    for arc in pin.children(holder):
                        for table in arc.groups:
                            if table.kind in kinds and table.name not in ("", "scalar"):
                                tables.append((group.name, table.kind, table.name, index_sizes(table)))
        return cls(path, cells, templates, tables)


# What ABC takes from the library

@dataclass
class AbcView:
    kept: list
    classes: int = None
    undetected: set = field(default_factory=set)


def abc_view(library, folder, deadline):
    """The cells ABC keeps for mapping, whether it refuses the library, and the gates it says it cannot find.

    ABC stops on an assertion where a table differs in size from its template, so it reads the library's
    functions alone here, and the check judges the tables itself."""
    text = filter_library(library.path, FUNCTION_PATHS, folder, deadline)
    with open(os.path.join(folder, "functions.lib"), "w") as target:
        target.write(text)
    result = run_tool(["yosys-abc", "-c", "read_lib -w functions.lib"], folder, deadline)
    output = result.stdout + result.stderr
    count = re.search(r'^Library "[^"]*" from "functions.lib" has (\d+) cells', output, re.MULTILINE)
    if result.returncode != 0 or not count:
        raise CheckFailed(f"yosys-abc did not read the functions of {library.path}: "
                          + " / ".join(output.strip().splitlines()[-3:]))
    skipped = set(re.findall(r'skipped [^"\n]*cell "([^"]+)"', output))
    kept = [name for name in library.cells if name not in skipped]
    if len(kept) != int(count.group(1)) or not skipped <= set(library.cells):
        raise CheckFailed(f"yosys-abc keeps {count.group(1)} cells of {library.path}, and the check finds "
                          f"{len(kept)} that it does not skip")
    view = AbcView(kept)
    if refused := re.search(r"Library with only (\d+) cell classes cannot be used", output):
        view.classes = int(refused.group(1))
    view.undetected = {kind for kind, word in ABC_WORDS.items() if f"cannot detect the {word} gate" in output}
    return view


def truth_table(cell):
    function = next(iter(cell.outputs.values()))
    return tuple(evaluate(function, dict(zip(cell.inputs, levels)))
                 for levels in itertools.product((False, True), repeat=len(cell.inputs)))


def abc_misses(library, view):
    """What ABC's mapper needs from the library and does not find, by kind."""
    found = set()
    for name in view.kept:
        cell = library.cells[name]
        if len(cell.outputs) != 1 or len(cell.inputs) > 2:
            continue
        rows = truth_table(cell)
        if rows == (False, True):
            found.add("buffer")
        elif rows == (True, False):
            found.add("inverter")
        elif len(rows) == 4 and rows.count(True) in (1, 3):
            found.add("two_input_gate")
    misses = {kind: f"the library lacks {words}" for kind, words in NEEDS.items() if kind not in found}
    if view.classes is not None:
        misses["three_functions"] = (f"ABC refuses a library of {view.classes} cell classes, as it needs cells "
                                     f"of three different functions")
        return misses

    # Hold the buffer and inverter against ABC's own warnings, which it gives wherever it takes the library
    named = {kind for kind in ABC_WORDS if kind in misses}
    if named != view.undetected:
        raise CheckFailed(f"ABC cannot find {sorted(view.undetected) or 'nothing'} in {library.path}, and the "
                          f"check finds no {sorted(named) or 'nothing'}")
    return misses


def template_misses(library, kept):
    """Tables of the cells ABC keeps whose index sizes differ from their template's, by kind."""
    unknown, mismatched = [], collections.defaultdict(list)
    for cell, kind, template, sizes in library.tables:
        if cell not in kept:
            continue
        if template not in library.templates:
            unknown.append(f"{kind} of {cell} names {template}")
            continue
        expected = library.templates[template]
        if any(size is not None and (want is None or size != want) for size, want in zip(sizes, expected)):
            mismatched[template].append((cell, kind, sizes))
    misses = {}
    if unknown:
        misses["table_template_unknown"] = (f"{len(unknown)} tables name a template that ABC does not register, "
                                            f"which it skips with 'Template cannot be found', for example "
                                            f"{unknown[0]}")
    if mismatched:
        parts = []
        for template, tables in sorted(mismatched.items()):
            expected = " by ".join("none" if size is None else str(size) for size in library.templates[template])
            cell, kind, sizes = tables[0]
            shown = " by ".join(str(size) for size in sizes if size is not None)
            parts.append(f"{len(tables)} of template {template} ({expected}), for example {kind} of {cell} "
                         f"({shown})")
        misses["table_template_sizes"] = ("tables differ from their template in index size, which ABC's Liberty "
                                          "reader stops on with an assertion: " + "; ".join(parts))
    return misses


# Scan flip-flops

LEVEL_PIN = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*('?)\s*")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def level_pin(text, what):
    """The pin of a clocked_on, clear or preset attribute, and whether it acts high."""
    match = LEVEL_PIN.fullmatch(text)
    if not match or (match.group(1) and match.group(3)):
        raise CheckFailed(f"{what} '{text}' is not one pin")
    return match.group(2), not (match.group(1) or match.group(3))


def scan_flop(cell):
    """The internal cell type and pins of a scan flip-flop, or None for any other cell."""
    storage = cell.ff
    if storage is None or cell.three_state or cell.dont_use or len(storage.arguments) != 2:
        return None
    if list(cell.outputs.values()) != [storage.arguments[0]]:
        return None
    if "clocked_on" not in storage.attributes or "next_state" not in storage.attributes:
        raise CheckFailed(f"{cell.name}: ff group without clocked_on or next_state")
    clock, rising = level_pin(storage.attributes["clocked_on"], f"{cell.name} clocked_on")
    if "clear" in storage.attributes and "preset" in storage.attributes:
        return None
    reset, value = None, None
    for name, level in (("clear", "0"), ("preset", "1")):
        if name in storage.attributes:
            reset, high = level_pin(storage.attributes[name], f"{cell.name} {name}")
            value = ("P" if high else "N") + level

    # The data pins are the other inputs, one of which selects between the other two
    data = [pin for pin in cell.inputs if pin not in (clock, reset)]
    if len(data) != 3 or clock not in cell.inputs or (reset and reset not in cell.inputs):
        return None
    states = [dict(zip(data, levels)) for levels in itertools.product((False, True), repeat=3)]
    for select in data:
        low, high = [pin for pin in data if pin != select]
        for first, second in ((low, high), (high, low)):
            if all(evaluate(storage.attributes["next_state"], state) == state[second if state[select] else first]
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


# Yosys cell types

def kind_key(cell_type):
    """The pending-list kind of a Yosys cell type, e.g. dff_pn0 for $_DFF_PN0_."""
    return cell_type.strip("$_").lower()


def describe(cell_types, folder, deadline):
    """Yosys's own one-line description of each internal cell type."""
    commands = "; ".join(f"help {cell_type}" for cell_type in cell_types)
    result = run_tool(["yosys", "-p", commands], folder, deadline)
    found = dict(re.findall(r"^    (\$\S+) \([^)\n]*\)\n\n((?:.+\n)+)", result.stdout, re.MULTILINE))
    words = {}
    for cell_type in cell_types:
        sentence = " ".join(found.get(cell_type, "a cell type that Yosys does not describe").split()).rstrip(".")
        words[cell_type] = sentence[0].lower() + sentence[1:]
    return words


def cells_of(netlist_path):
    """Counts of the cell types in the design modules of a Yosys JSON netlist."""
    with open(netlist_path) as source:
        netlist = json.load(source)
    counts = collections.Counter()
    for module in netlist.get("modules", {}).values():
        if not module.get("attributes", {}).get("blackbox"):
            counts.update(cell["type"] for cell in module.get("cells", {}).values())
    return counts


# Mapping

@dataclass
class Mapping:
    misses: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    cells: collections.Counter = field(default_factory=collections.Counter)
    flops: collections.Counter = field(default_factory=collections.Counter)


def probe_flops(folder, premap, deadline):
    """The sequential cell types of the design that dfflibmap cannot map, each tried alone."""
    kinds = sorted(kind for kind in premap if SEQUENTIAL.match(kind))
    failing = []
    for kind in kinds:
        commands = ["read_json premap.json"]
        others = [other for other in kinds if other != kind]
        if others:
            commands.append("delete " + " ".join(f"t:{other}" for other in others))
        commands.append("dfflibmap -liberty library.lib")
        error = run_yosys(["-p", "; ".join(commands)], folder, deadline)
        if error:
            print(f"mapping: dfflibmap cannot map {kind}: {error}", flush=True)
            failing.append(kind)
    return failing


def map_logic_alone(folder, deadline):
    """The cells of the design's logic mapped by ABC with its flip-flops turned into ports, and ABC's error."""
    commands = ["read_liberty -lib library.lib", "read_verilog design.v", "hierarchy -auto-top", "proc", "flatten",
                "expose -evert-dff", "synth -auto-top -flatten -noabc", "abc -liberty library.lib", "opt_clean",
                "write_json logic.json"]
    error = run_yosys(["-p", "; ".join(commands)], folder, deadline)
    if error:
        return collections.Counter(), f"ABC failed on the logic alone: {error}"
    cells = cells_of(os.path.join(folder, "logic.json"))
    return collections.Counter({kind: count for kind, count in cells.items() if not SEQUENTIAL.match(kind)}), None


def prove(folder, top, deadline):
    """Whether the netlist does what the design does from the all-zero state, proved by induction."""
    commands = ["read_verilog design.v", "proc", f"rename {top} gold", "read_json netlist.json",
                f"rename {top} gate", "read_liberty -overwrite library.lib", "flatten gate", "async2sync",
                "miter -equiv -flatten -make_outputs gold gate miter", "hierarchy -top miter",
                "sat -verify -tempinduct -prove trigger 0 -set-init-zero -seq 1 -maxsteps 24 miter"]
    return run_yosys(["-p", "; ".join(commands)], folder, deadline)


def map_design(design, library_path, folder, deadline=None):
    """Map the design onto the library with synth/map.ys in folder, and name every kind the library lacks."""
    deadline = deadline or time.monotonic() + BUDGET
    if not os.path.isfile(design):
        raise CheckFailed(f"design {design} is missing")
    with open(design) as source:
        top = re.search(r"^\s*module\s+(\w+)", source.read(), re.MULTILINE)
    if not top:
        raise CheckFailed(f"no module in {design}")
    library = Library.read(library_path, folder, deadline)
    view = abc_view(library, folder, deadline)
    print(f"mapping: {os.path.basename(design)} onto {os.path.basename(library_path)}, {len(library.cells)} "
          f"cells, {len(view.kept)} of them kept by ABC", flush=True)

    # Stage the design, the library and the scan patterns
    for name in ("premap.json", "flops.json", "netlist.json", "logic.json", "map.log"):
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

    # Map the flip-flops
    result = Mapping()
    error = run_yosys(["-l", "map.log", "-p", f"script {SCRIPT} :logic"], folder, deadline)
    premap_path, flops_path = os.path.join(folder, "premap.json"), os.path.join(folder, "flops.json")
    if not os.path.isfile(premap_path) or (error and os.path.isfile(flops_path)):
        result.errors.append(f"yosys stopped before dfflibmap: {error}")
        return result
    premap = cells_of(premap_path)
    failing = probe_flops(folder, premap, deadline) if error else []
    if error and not failing:
        result.errors.append(f"dfflibmap failed, although it maps each kind of flip-flop alone: {error}")
    if os.path.isfile(flops_path):
        result.flops = collections.Counter({kind: count for kind, count in cells_of(flops_path).items()
                                            if kind in library.cells})

    # Name what ABC needs where there is logic to map
    logic = any(kind.startswith("$") and not SEQUENTIAL.match(kind) for kind in premap)
    abc_side = {**abc_misses(library, view), **template_misses(library, view.kept)} if logic else {}
    result.misses.update(abc_side)
    left = {}
    if abc_side:
        print("mapping: ABC is not run, because it would crash or stop on what the library lacks", flush=True)
    elif failing and logic:
        result.cells, error = map_logic_alone(folder, deadline)
        result.errors += [error] if error else []
        left = {kind: count for kind, count in result.cells.items() if kind.startswith("$")}
    elif not failing:
        error = run_yosys(["-l", "map.log", "-s", SCRIPT], folder, deadline)
        netlist_path = os.path.join(folder, "netlist.json")
        if not os.path.isfile(netlist_path):
            result.errors.append(f"yosys stopped before it wrote the netlist: {error}")
            return result
        result.cells = cells_of(netlist_path)
        left = {kind: count for kind, count in result.cells.items() if kind.startswith("$")}
        result.errors += [f"cell type {kind} ({count} in the netlist) is not a library cell"
                          for kind, count in sorted(result.cells.items())
                          if not kind.startswith("$") and kind not in library.cells]
        if error and not left and not result.errors:
            result.errors.append(f"yosys failed after ABC: {error}")

    # Name each cell type that no library cell takes, in Yosys's words
    words = describe(sorted(set(failing) | set(left)), folder, deadline) if failing or left else {}
    for kind in failing:
        result.misses[kind_key(kind)] = (f"no cell that dfflibmap can place for the design's {premap[kind]} "
                                         f"{kind} ({words[kind]})")
    for kind, count in sorted(left.items()):
        result.misses[kind_key(kind)] = f"no cell that ABC places for {count} {kind} ({words[kind]})"
    if result.misses or result.errors or not result.cells:
        return result

    # Prove the netlist against the design
    failure = prove(folder, top.group(1), deadline)
    if failure:
        result.errors.append(f"the netlist does not do what the design does: {failure}")
    else:
        print("mapping: the netlist does what the design does, proved by induction from the all-zero state",
              flush=True)
    return result


def report(result, prefix="mapping"):
    """Print the cells placed, every miss and every error."""
    for kind, count in sorted(result.flops.items()):
        print(f"{prefix}: after dfflibmap {count:4d} {kind}")
    for kind, count in sorted(result.cells.items()):
        print(f"{prefix}: after abc {count:4d} {kind}")
    for kind, text in sorted(result.misses.items()):
        print(f"{prefix}: miss {PENDING_KEY}:{kind}: {text}")
    for error in result.errors:
        print(f"{prefix}: error: {error}")


def main():
    parser = argparse.ArgumentParser(description="Map a design onto a Liberty library with Yosys")
    parser.add_argument("--design", default=os.path.join(opensta.ROOT, "synth", "scan_adder.v"))
    parser.add_argument("--library", required=True)
    parser.add_argument("--keep", help="folder to keep the netlist and the log in")
    arguments = parser.parse_args()
    folder = arguments.keep or tempfile.mkdtemp(prefix="vorcc-synth-")
    os.makedirs(folder, exist_ok=True)
    try:
        result = map_design(arguments.design, arguments.library, folder)
        report(result)
        passed = not result.misses and not result.errors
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
