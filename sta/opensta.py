# OpenSTA runs on the committed cells

import glob
import math
import os
import re
import shutil
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VORCC = os.path.join(ROOT, "build", "cmake", "vorcc")
CELL_FOLDER = os.path.join(ROOT, "lib", "cells", "tt")
CASES = os.path.join(ROOT, "tests", "cases", "sta")
LIBRARY_NAME = "vorcc_tt_025C_1v80"

# Every command shares one budget so that a test ends well inside a minute.
# The sweep sets a longer one.
BUDGET = 50.0
START = time.monotonic()

PROBLEM = re.compile(r"^\s*(Error|Warning)\b")
FINISHED = "sta finished"

# Path line with the slew and input pin fields, e.g.
#    0.04591    0.14342    0.14342 ^ u1/X (sky130_fd_sc_hd__clkbuf_8)
PATH_LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
EDGES = {"^": "rise", "v": "fall"}


class CheckFailed(Exception):
    pass


def run(command, env=None):
    remaining = START + BUDGET - time.monotonic()
    if remaining <= 0:
        raise CheckFailed(f"time budget of {BUDGET:.0f} s spent before {os.path.basename(command[0])}")
    try:
        return subprocess.run(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True, timeout=remaining)
    except FileNotFoundError:
        raise CheckFailed(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise CheckFailed(f"{os.path.basename(command[0])} {' '.join(command[1:2])} timed out")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CheckFailed(f"{what}: '{text}' is not a number")
    if not math.isfinite(value):
        raise CheckFailed(f"{what}: {text} is not finite")
    return value


def committed_cells():
    cells = sorted(os.path.basename(path)[:-len(".lib")] for path in glob.glob(os.path.join(CELL_FOLDER, "*.lib")))
    if not cells:
        raise CheckFailed(f"no cell files in {CELL_FOLDER}")
    return cells


# Cells of the written library, as the Makefile names them
def library_cells():
    try:
        result = subprocess.run(["make", "-s", "--no-print-directory", "library-cells"], cwd=ROOT,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=20)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise CheckFailed(f"make library-cells did not run: {error}")
    cells = result.stdout.split()
    if result.returncode != 0 or not cells:
        raise CheckFailed(f"make library-cells gave no cells: {result.stdout.strip()}")
    return cells


# The committed cell files behind a header that vorcc writes, closed as make
# closes them; header is a kit header that vorcc header wrote, or None to write one
def merge_library(folder, cells, vorcc=VORCC, name=LIBRARY_NAME, header=None):
    if not os.access(vorcc, os.X_OK):
        raise CheckFailed(f"{vorcc} is missing (build vorcc first)")
    parts = [os.path.join(CELL_FOLDER, cell + ".lib") for cell in cells]
    for part in parts:
        if not os.path.isfile(part):
            raise CheckFailed(f"{part} is missing")

    # Write the kit header
    if header is None:
        header = os.path.join(folder, "tt.json")
        command = [vorcc, "header", "--kit", "sky130hd", "--corner", "tt"]
        for cell in cells:
            command += ["--cell", cell]
        result = run(command + ["--out", header])
        if result.returncode != 0:
            raise CheckFailed(f"vorcc header failed: {(result.stdout + result.stderr).strip()}")
    elif not os.path.isfile(header):
        raise CheckFailed(f"{header} is missing; run make header first")
    # Merge the cell groups of the cell files as make does
    library = os.path.join(folder, name + ".lib")
    result = run([vorcc, "merge", "--header", header, "--name", name, "--out", library] + parts)
    if result.returncode != 0 or not os.path.isfile(library):
        raise CheckFailed(f"vorcc merge failed: {(result.stdout + result.stderr).strip()}")
    print(f"merged {len(cells)} cells into {library}", flush=True)
    return library


def top_module(verilog):
    with open(verilog) as design:
        match = re.search(r"^\s*module\s+(\w+)", design.read(), re.MULTILINE)
    if not match:
        raise CheckFailed(f"no module in {verilog}")
    return match.group(1)


def spef_capacitance(spef):
    total = 0.0
    section = None
    with open(spef) as parasitics:
        for line in parasitics:
            fields = line.split()
            if fields and fields[0].startswith("*"):
                section = fields[0]
            elif section == "*CAP" and len(fields) == 3:
                total += number(fields[2], f"{spef} capacitance")
            elif section == "*CAP" and fields:
                raise CheckFailed(f"{spef}: unexpected capacitor line '{line.strip()}'")
    if total <= 0:
        raise CheckFailed(f"{spef} holds no capacitance")
    return total


def tool_problems(tool, result, problem):
    """The output of a finished run and its problems: lines that match, a crash or a failing status."""
    output = result.stdout + result.stderr
    problems = [line.strip() for line in output.splitlines() if problem.search(line)]
    if result.returncode < 0:
        problems.append(f"{tool} crashed on signal {-result.returncode}")
    elif result.returncode != 0:
        problems.append(f"{tool} exited with status {result.returncode}")
    return output, problems


def run_sta(script, settings):
    """Run one script and return its output and the problems found in it."""
    if shutil.which("sta") is None:
        raise CheckFailed("sta is not on PATH")
    env = dict(os.environ)
    env.update(settings)
    result = run(["sta", "-no_init", "-no_splash", "-exit", script], env=env)
    output, problems = tool_problems("sta", result, PROBLEM)
    if FINISHED not in output.splitlines():
        problems.append("sta stopped before the end of the script")
    return output, problems


def print_problems(prefix, output, problems):
    for problem in problems:
        print(f"{prefix}: {problem}")

    # Show the end of the output when no OpenSTA message explains the failure
    if problems and not any(PROBLEM.match(problem) for problem in problems):
        print("\n".join("    " + line for line in output.splitlines()[-12:]))


def driver_figures(output, pin):
    """Delay, slew and arrival of each edge of one pin in report_checks output."""
    figures = {}
    for line in output.splitlines():
        match = PATH_LINE.match(line)
        if match and match.group(5) == pin:
            edge = EDGES[match.group(4)]
            if edge in figures:
                raise CheckFailed(f"{pin} {edge} appears in more than one path")
            figures[edge] = {"slew": number(match.group(1), f"{pin} {edge} slew"),
                             "delay": number(match.group(2), f"{pin} {edge} delay"),
                             "arrival": number(match.group(3), f"{pin} {edge} arrival")}
    for edge in ("rise", "fall"):
        if edge not in figures:
            raise CheckFailed(f"no {edge} path through {pin} in the report")
    return figures


def net_capacitance(output):
    match = re.search(r"^\s*Total capacitance:\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise CheckFailed("report_net gave no total capacitance")
    return number(match.group(1), "net capacitance")


def group_bodies(text, header):
    """Bodies of every group that starts with the header pattern, braces matched."""
    bodies = []
    for match in re.finditer(header + r"\s*\{", text):
        depth = 1
        for brace in re.finditer(r"[{}]", text[match.end():]):
            depth += 1 if brace.group() == "{" else -1
            if depth == 0:
                bodies.append(text[match.end():match.end() + brace.start()])
                break
        else:
            raise CheckFailed(f"unclosed group after '{match.group().strip()}'")
    return bodies


CAPACITANCE = r"[0-9]+(?:\.[0-9]*)?"
CAPACITANCE_RANGE = re.compile(rf"({CAPACITANCE})(?:-({CAPACITANCE}))?")

def attribute(body, name):
    """Value of a simple attribute at the top of a Liberty group body, or None."""
    depth = 0
    found = []
    for line in body.splitlines():
        if depth == 0:
            match = re.match(rf'^\s*{name}\s*:\s*"?([^";]*)"?\s*;\s*$', line)
            if match:
                found.append(match.group(1).strip())
        depth += line.count("{") - line.count("}")
    if len(found) > 1:
        raise CheckFailed(f"group holds {len(found)} {name} attributes")
    return found[0] if found else None


def numbers(text, what):
    return [number(field.strip(), what) for field in text.split(",")]


def strings(body, name, what):
    """The rows of numbers of a complex attribute such as index_1 or values."""
    found = re.findall(rf"\b{name}\s*\((.*?)\)\s*;", body, re.DOTALL)
    if len(found) != 1:
        raise CheckFailed(f"{what}: {len(found)} {name} attributes")
    rows = re.findall(r'"([^"]*)"', found[0])
    if not rows:
        raise CheckFailed(f"{what}: {name} holds no string")
    return [numbers(row, f"{what} {name}") for row in rows]



def capacitance_range(text, what):
    """A capacitance of report_net, or its range where rise and fall differ."""
    match = CAPACITANCE_RANGE.fullmatch(text.strip())
    if not match:
        raise CheckFailed(f"{what}: '{text.strip()}' is no capacitance or range")
    low = number(match.group(1), what)
    high = number(match.group(2), what) if match.group(2) else low
    return low, high


def total_capacitance(output):
    """The one total capacitance of report_net, as a range."""
    found = re.findall(r"^\s*Total capacitance:(.*)$", output, re.MULTILINE)
    if len(found) != 1:
        raise CheckFailed(f"report_net gave {len(found)} total capacitance lines")
    return capacitance_range(found[0], "total capacitance")


def pin_capacitance(text, pin):
    """Rise and fall capacitance of one pin, from its own attributes ahead of its timing and power groups."""
    bodies = group_bodies(text, rf'\bpin\s*\(\s*"?{pin}"?\s*\)')
    if len(bodies) != 1:
        raise CheckFailed(f"found {len(bodies)} groups of pin {pin}")
    group = re.search(r"\b(timing|internal_power)\s*\(", bodies[0])
    own = bodies[0][:group.start()] if group else bodies[0]
    figures = {}
    for edge in ("rise", "fall"):
        found = re.findall(rf"^\s*{edge}_capacitance\s*:\s*([^;]*);", own, re.MULTILINE)
        if len(found) != 1:
            raise CheckFailed(f"pin {pin} holds {len(found)} {edge}_capacitance attributes")
        figures[edge] = number(found[0].strip(), f"{pin} {edge}_capacitance")
        if figures[edge] <= 0:
            raise CheckFailed(f"{pin} {edge}_capacitance {figures[edge]} is not positive")
    return figures


def own_capacitance(cell):
    """Rise and fall capacitance of the cell's three-state output, which OpenSTA adds to the net it drives, or zeros."""
    with open(os.path.join(CELL_FOLDER, cell + ".lib")) as part:
        text = part.read()
    pins = [name for name in re.findall(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', text)
            if any(re.search(r"^\s*three_state\s*:", body, re.MULTILINE)
                   for body in group_bodies(text, rf'\bpin\s*\(\s*"?{name}"?\s*\)'))]
    if len(pins) > 1:
        raise CheckFailed(f"{cell}: more than one three-state output")
    return pin_capacitance(text, pins[0]) if pins else {"rise": 0.0, "fall": 0.0}
