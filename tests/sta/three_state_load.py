#!/usr/bin/env python3
# OpenSTA net load of a three-state driver

import os
import re
import shutil
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "sta"))
import opensta  # noqa: E402
from opensta import CheckFailed  # noqa: E402

CELL = "sky130_fd_sc_hd__ebufn_4"
OUTPUT = "Z"
SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "three_state_load.tcl")
VERILOG = os.path.join(opensta.CASES, CELL + ".v")
HEADER = os.path.join(opensta.ROOT, "build", "header", "tt.json")
LIBRARY_NAME = "three_state_case"
LOAD = 0.01
TOLERANCE = 1e-5
PERIOD_NS = 10.0
VDD = 1.8
POWER_SHARE = 0.01
PREFIX = "three_state_load"

def driver_capacitance(output):
    found = re.findall(rf"^\s*u1/{OUTPUT}\s+(\S+)\s+\((\S+)\)\s+(\S+)\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise CheckFailed(f"report_net gave {len(found)} lines of the driver u1/{OUTPUT}")
    kind, cell, figures = found[0]
    if kind != "tristate" or cell != CELL:
        raise CheckFailed(f"u1/{OUTPUT} is reported as {kind} of {cell}, not tristate of {CELL}")
    return opensta.capacitance_range(figures, "driver capacitance")


def switching_power(output):
    """Switching power of u1 in W from report_power -instances."""
    found = re.findall(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u1\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise CheckFailed(f"report_power gave {len(found)} lines of u1")
    return opensta.number(found[0][1], "switching power")


def difference(reported, expected):
    return max(abs(a - b) for a, b in zip(sorted(reported), sorted(expected)))


def self_check():
    """Garbled, missing and just-off figures must all be refused."""
    refused = 0
    cases = [("no total line", lambda: opensta.total_capacitance("Net Z\n Pin capacitance: 0.01\n")),
             ("garbled total", lambda: opensta.total_capacitance(" Total capacitance: 0.0188x-0.0189\n")),
             ("two total lines",
              lambda: opensta.total_capacitance(" Total capacitance: 0.01\n Total capacitance: 0.01\n")),
             ("no rise_capacitance",
              lambda: opensta.pin_capacitance('pin ("Z") {\n  fall_capacitance : 0.0088;\n}', OUTPUT)),
             ("garbled fall_capacitance", lambda: opensta.pin_capacitance(
                 'pin ("Z") {\n  rise_capacitance : 0.009;\n  fall_capacitance : 0.0088f;\n}', OUTPUT))]
    for what, action in cases:
        try:
            action()
            print(f"{PREFIX}: self-check {what}: accepted")
        except CheckFailed as error:
            print(f"{PREFIX}: self-check {what}: refused ({error})")
            refused += 1
    expected = (0.018813, 0.018950)
    past = difference([value + 1.1 * TOLERANCE for value in expected], expected) > TOLERANCE
    inside = difference([value + 0.9 * TOLERANCE for value in expected], expected) <= TOLERANCE
    print(f"{PREFIX}: self-check {1.1 * TOLERANCE:.2g} pF off refused: {past}, "
          f"{0.9 * TOLERANCE:.2g} pF off accepted: {inside}")
    if refused != len(cases) or not past or not inside:
        raise CheckFailed("the self-check accepted a bad figure or refused a good one")


def write_library(folder):
    library = opensta.merge_library(folder, [CELL], name=LIBRARY_NAME, header=HEADER)
    with open(os.path.join(opensta.CELL_FOLDER, CELL + ".lib")) as part:
        cell_text = part.read()
    print(f"{PREFIX}: wrote {library} from {os.path.relpath(HEADER, opensta.ROOT)} and {CELL}.lib", flush=True)
    return library, cell_text


def main():
    scratch = tempfile.mkdtemp(prefix="vorcc-sta-three-state-")
    failures = []
    try:
        self_check()

        # Read Z's capacitance and run OpenSTA with the port loaded
        library, cell_text = write_library(scratch)
        own = opensta.pin_capacitance(cell_text, OUTPUT)
        print(f"{PREFIX}: {OUTPUT} rise_capacitance {own['rise']:.8f} pF, fall_capacitance {own['fall']:.8f} pF")
        print(f"{PREFIX}: running sta with set_load {LOAD} on port {OUTPUT}", flush=True)
        output, problems = opensta.run_sta(SCRIPT, {
            "VORCC_STA_LIBERTY": library, "VORCC_STA_VERILOG": VERILOG, "VORCC_STA_TOP": opensta.top_module(VERILOG),
            "VORCC_STA_LOAD": str(LOAD), "VORCC_STA_PERIOD": str(PERIOD_NS)})
        opensta.print_problems(f"{PREFIX}: sta", output, problems)
        failures += problems

        # Compare the driver's pin and the net's total
        if not problems:
            checks = [("driver u1/Z", driver_capacitance(output), (own["rise"], own["fall"])),
                      ("net total", opensta.total_capacitance(output), (LOAD + own["rise"], LOAD + own["fall"]))]
            for what, reported, expected in checks:
                off = difference(reported, expected)
                verdict = "ok" if off <= TOLERANCE else "DIFFERS"
                print(f"{PREFIX}: {what} {reported[0]:.8f}-{reported[1]:.8f} pF, expected "
                      f"{min(expected):.8f}-{max(expected):.8f} pF, off by {off:.2g} pF  {verdict}")
                if verdict != "ok":
                    failures.append(f"{what} is off by {off:.3g} pF")

            # Switching power counts Z's own capacitance too, so internal power must leave it out
            toggles = 1e9 / PERIOD_NS
            expected = 0.5 * (LOAD + max(own["rise"], own["fall"])) * 1e-12 * VDD * VDD * toggles
            without = 0.5 * LOAD * 1e-12 * VDD * VDD * toggles
            reported = switching_power(output)
            share = abs(reported / expected - 1)
            print(f"{PREFIX}: switching power {reported:.6g} W, with Z's own capacitance {expected:.6g} W, "
                  f"without it {without:.6g} W, off by {100 * share:.2f}%")
            if share > POWER_SHARE:
                failures.append(f"switching power is {100 * share:.2f}% off that of the load and Z's own capacitance")
    except (CheckFailed, OSError) as error:
        failures.append(str(error))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    for failure in failures:
        print(f"{PREFIX}: {failure}")
    if failures:
        print(f"{PREFIX}: FAILED with {len(failures)} problems")
        return 1
    print(f"{PREFIX}: passed within {TOLERANCE:g} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
