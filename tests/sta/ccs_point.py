#!/usr/bin/env python3
# CCS delay of clkbuf_8 from OpenSTA and from vorcc ccs-point

import os
import re
import shutil
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "sta"))
import opensta  # noqa: E402
from opensta import CheckFailed  # noqa: E402

SCRIPT = os.path.join(opensta.ROOT, "sta", "ccs_point.tcl")
CELL = "sky130_fd_sc_hd__clkbuf_8"
PIN = "A"
OUTPUT = "X"
DRIVER = "u1/" + OUTPUT
VERILOG = os.path.join(opensta.CASES, CELL + ".v")
SPEF = os.path.join(opensta.CASES, CELL + "_point.spef")

# Geometric middles of the slew interval 0.122474 to 0.282311 ns and of the
# load interval 0.01140669 to 0.0213205 pF, the load being the SPEF total
INPUT_SLEW = "0.18595"
TOLERANCE = 0.0005


def current_grid(text, edge):
    pins = opensta.group_bodies(text, rf'\bpin\s*\(\s*"?{OUTPUT}"?\s*\)')
    timings = [timing for pin in pins for timing in opensta.group_bodies(pin, r"\btiming\s*\(\s*\)")
               if re.search(rf'related_pin\s*:\s*"{PIN}"\s*;', timing)]
    if len(timings) != 1:
        raise CheckFailed(f"found {len(timings)} timing groups of {PIN} to {OUTPUT} in {CELL}")
    vectors = [vector for table in opensta.group_bodies(timings[0], rf"\boutput_current_{edge}\s*\(\s*\)")
               for vector in opensta.group_bodies(table, r"\bvector\s*\([^)]*\)")]
    slews, loads = set(), set()
    for vector in vectors:
        axes = [re.search(rf'index_{axis}\s*\(\s*"([^"]*)"', vector) for axis in (1, 2)]
        if not all(axes):
            raise CheckFailed(f"output_current_{edge} vector without index_1 or index_2")
        slews.add(opensta.number(axes[0].group(1), "index_1"))
        loads.add(opensta.number(axes[1].group(1), "index_2"))
    if not vectors or len(vectors) != len(slews) * len(loads):
        raise CheckFailed(f"output_current_{edge} holds {len(vectors)} vectors, not a full grid of "
                          f"{len(slews)} slews and {len(loads)} loads")
    return sorted(slews), sorted(loads)


def check_interior(value, grid, what):
    for index in range(1, len(grid) - 1):
        if grid[index] < value < grid[index + 1]:
            print(f"ccs_point: {what} {value:.6g} lies between {grid[index]:.6g} and {grid[index + 1]:.6g} "
                  f"(interval {index + 1} of {len(grid) - 1})")
            return
    raise CheckFailed(f"{what} {value:.6g} is not strictly inside an interval after the first of {grid}")


def sta_figures(library, load):
    print(f"ccs_point: running sta with ccs_ceff on {os.path.relpath(SPEF, opensta.ROOT)}", flush=True)
    output, problems = opensta.run_sta(SCRIPT, {
        "VORCC_STA_LIBERTY": library, "VORCC_STA_VERILOG": VERILOG, "VORCC_STA_TOP": opensta.top_module(VERILOG),
        "VORCC_STA_SPEF": SPEF, "VORCC_STA_SLEW": INPUT_SLEW})
    opensta.print_problems("ccs_point: sta", output, problems)
    if problems:
        raise CheckFailed("sta gave no figures")

    # Confirm the point that OpenSTA saw
    capacitance = opensta.net_capacitance(output)
    if abs(capacitance - load) > 1e-8:
        raise CheckFailed(f"sta sees {capacitance} pF on {OUTPUT}, the SPEF holds {load:.9g} pF")
    for edge, figures in opensta.driver_figures(output, "u1/" + PIN).items():
        if abs(figures["slew"] - float(INPUT_SLEW)) > 1e-6:
            raise CheckFailed(f"u1/{PIN} {edge} slew is {figures['slew']} ns, not {INPUT_SLEW} ns")

    figures = opensta.driver_figures(output, DRIVER)
    for edge in ("rise", "fall"):
        print(f"ccs_point: sta {edge}: delay {figures[edge]['delay']:.6f} ns slew {figures[edge]['slew']:.6f} ns")
    return figures


def ccs_point_figures(library, load, edge):
    command = [opensta.VORCC, "ccs-point", "--liberty", library, "--cell", CELL, "--pin", PIN, "--output", OUTPUT,
               "--slew", INPUT_SLEW, "--load", f"{load:.9g}", "--edge", edge]
    print("ccs_point: running " + " ".join([os.path.relpath(opensta.VORCC, opensta.ROOT)] + command[1:]), flush=True)
    result = opensta.run(command)
    if result.returncode != 0:
        raise CheckFailed(f"vorcc ccs-point --edge {edge} exited with status {result.returncode}: "
                          f"{(result.stdout + result.stderr).strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(delay|slew)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) in figures:
            raise CheckFailed(f"vorcc ccs-point --edge {edge} printed '{line}'")
        figures[match.group(1)] = opensta.number(match.group(2), f"ccs-point {edge} {match.group(1)}")
    if set(figures) != {"delay", "slew"}:
        raise CheckFailed(f"vorcc ccs-point --edge {edge} printed no {'delay' if 'delay' not in figures else 'slew'}")
    print(f"ccs_point: ccs-point {edge}: delay {figures['delay']:.6f} ns slew {figures['slew']:.6f} ns")
    return figures


def main():
    scratch = tempfile.mkdtemp(prefix="vorcc-sta-point-")
    failures = []
    try:
        # Check that the point lies off the grid of both edges
        with open(os.path.join(opensta.CELL_FOLDER, CELL + ".lib")) as cell_file:
            text = cell_file.read()
        load = opensta.spef_capacitance(SPEF)
        for edge in ("rise", "fall"):
            slews, loads = current_grid(text, edge)
            check_interior(float(INPUT_SLEW), slews, f"{edge} slew")
            check_interior(load, loads, f"{edge} load")
        library = opensta.merge_library(scratch, opensta.committed_cells())

        # Collect both computations, keeping the first failure of each
        sta = None
        try:
            sta = sta_figures(library, load)
        except CheckFailed as error:
            failures.append(str(error))
        vorcc = {}
        for edge in ("rise", "fall"):
            try:
                vorcc[edge] = ccs_point_figures(library, load, edge)
            except CheckFailed as error:
                failures.append(str(error))

        # Compare each figure
        if sta and len(vorcc) == 2:
            for edge in ("rise", "fall"):
                for name in ("delay", "slew"):
                    difference = vorcc[edge][name] - sta[edge][name]
                    verdict = "ok" if abs(difference) <= TOLERANCE else "DIFFERS"
                    print(f"ccs_point: {edge} {name:5s} sta {sta[edge][name]:.6f} ns  ccs-point "
                          f"{vorcc[edge][name]:.6f} ns  difference {difference * 1000:+.3f} ps  {verdict}")
                    if verdict != "ok":
                        failures.append(f"{edge} {name} differs by {difference * 1000:+.3f} ps")
    except (CheckFailed, OSError) as error:
        failures.append(str(error))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    for failure in failures:
        print(f"ccs_point: {failure}")
    if failures:
        print(f"ccs_point: FAILED with {len(failures)} problems")
        return 1
    print(f"ccs_point: passed within {TOLERANCE * 1000:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
