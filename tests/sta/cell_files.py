#!/usr/bin/env python3
# OpenSTA and Yosys read each committed cell file on its own, as a user who
# loads one new cell does

import os
import re
import shutil
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "sta"))
import opensta  # noqa: E402
from opensta import CheckFailed  # noqa: E402

PREFIX = "cell_files"
SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cell_files.tcl")
YOSYS_PROBLEM = re.compile(r"\b(ERROR|Error|Warning|WARNING)\b")
IMPORTED = re.compile(r"^Imported (\d+) cell types from liberty file\.$", re.M)


def sta_problems(path, cell):
    """Problems of OpenSTA reading one Liberty file that must hold the cell."""
    output, problems = opensta.run_sta(SCRIPT, {"VORCC_STA_LIBERTY": path, "VORCC_STA_CELL": cell})
    opensta.print_problems(f"{PREFIX}: sta {os.path.basename(path)}", output, problems)
    return problems


def yosys_problems(path, cell):
    """Problems of Yosys reading one Liberty file that must define the cell."""
    if shutil.which("yosys") is None:
        raise CheckFailed("yosys is not on PATH")
    result = opensta.run(["yosys", "-p", f"read_liberty -lib {path}; select -assert-mod-count 1 ={cell}"])
    output, problems = opensta.tool_problems("yosys", result, YOSYS_PROBLEM)
    # The frontend counts the cells it took, and a file of one cell must give one
    imported = IMPORTED.findall(output)
    if imported != ["1"]:
        problems.append(f"yosys imported {' and '.join(imported) or 'no count of'} cell types, not 1")
    for problem in problems:
        print(f"{PREFIX}: yosys {os.path.basename(path)}: {problem}")
    if problems and result.returncode != 0:
        print("\n".join("    " + line for line in output.splitlines()[-8:]))
    return problems


def file_problems(path, cell):
    if not os.path.isfile(path):
        raise CheckFailed(f"{path} is missing")
    return [f"sta: {problem}" for problem in sta_problems(path, cell)] + \
        [f"yosys: {problem}" for problem in yosys_problems(path, cell)]


def self_check(cell):
    """A garbled copy of a good file and a missing file must both be refused."""
    failures = []
    scratch = tempfile.mkdtemp(prefix="vorcc-cell-files-")
    try:
        with open(os.path.join(opensta.CELL_FOLDER, cell + ".lib")) as stream:
            text = stream.read()
        garbled = os.path.join(scratch, cell + ".lib")
        with open(garbled, "w") as stream:
            stream.write(text[: len(text) // 2])
        problems = file_problems(garbled, cell)
        print(f"{PREFIX}: self-check: the first half of {cell}.lib gives {len(problems)} problems")
        if not any(problem.startswith("sta") for problem in problems):
            failures.append("self-check: OpenSTA's reading of a cut file was not refused")
        if not any(problem.startswith("yosys") for problem in problems):
            failures.append("self-check: Yosys's reading of a cut file was not refused")
        try:
            file_problems(os.path.join(scratch, "nokit_cell.lib"), cell)
            failures.append("self-check: a missing file was not refused")
        except CheckFailed as error:
            print(f"{PREFIX}: self-check: a missing file: {error}")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return failures


def main():
    failures = []
    try:
        cells = opensta.committed_cells()
        for cell in cells:
            path = os.path.join(opensta.CELL_FOLDER, cell + ".lib")
            problems = file_problems(path, cell)
            print(f"{PREFIX}: {cell}.lib: {'read by OpenSTA and Yosys' if not problems else f'{len(problems)} problems'}")
            failures += [f"{cell}.lib: {problem}" for problem in problems]
        if not failures:
            failures += self_check(cells[0])
    except CheckFailed as error:
        failures.append(str(error))
    for failure in failures:
        print(f"{PREFIX}: FAIL {failure}")
    print(f"{PREFIX}: {'failed' if failures else 'passed'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
