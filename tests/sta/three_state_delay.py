#!/usr/bin/env python3
# ebufn_4 delay in OpenSTA against ngspice on the same lumped load

import os
import re
import shutil
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "sta"))
import opensta  # noqa: E402
from opensta import CheckFailed  # noqa: E402

SCRIPT = os.path.join(opensta.ROOT, "sta", "three_state_delay.tcl")
CELL = "sky130_fd_sc_hd__ebufn_4"
VERILOG = os.path.join(opensta.CASES, CELL + ".v")
NETLIST = os.path.join(opensta.ROOT, "build", "extracted", CELL + ".spice")
HEADER = os.path.join(opensta.ROOT, "build", "header", "tt.json")
CALCULATORS = ["dmp_ceff_elmore", "ccs_ceff"]

# Off every grid point: the load lies between the ideal loads 15.2 and 33.6 fF
SLEW = 0.15
LOAD = 0.02

# The unseen bench's bound, 5% or 2 ps
SHARE = 0.05
FLOOR = 0.002


def sta_delays(library, calculator):
    print(f"three_state_delay: OpenSTA with {calculator}, {LOAD * 1000:g} fF on Z", flush=True)
    output, problems = opensta.run_sta(SCRIPT, {
        "VORCC_STA_LIBERTY": library, "VORCC_STA_VERILOG": VERILOG, "VORCC_STA_TOP": opensta.top_module(VERILOG),
        "VORCC_STA_SLEW": str(SLEW), "VORCC_STA_LOAD": str(LOAD), "VORCC_STA_CALCULATOR": calculator})
    opensta.print_problems(f"three_state_delay: {calculator}", output, problems)
    if problems:
        raise CheckFailed(f"OpenSTA with {calculator} reported problems")
    figures = opensta.driver_figures(output, "u1/Z")
    return {edge: figures[edge]["delay"] for edge in ("rise", "fall")}, opensta.total_capacitance(output)


def ngspice_delays(scratch, library, own):
    # One point a edge, whose index holds the ideal load plus that edge's own capacitance
    delays = {}
    for edge, capacitance in (("rise", own["rise"]), ("fall", own["fall"])):
        points = os.path.join(scratch, f"points_{edge}.toml")
        with open(points, "w") as table:
            table.write(f'cell = "{CELL}"\n\n[[point]]\npin = "A"\noutput = "Z"\nslew = {SLEW}\n'
                        f"load = {LOAD + capacitance:.9g}\n")
        report = os.path.join(scratch, f"unseen_{edge}.md")
        print(f"three_state_delay: ngspice, {edge} edge, {LOAD * 1000:g} fF ideal load", flush=True)
        result = opensta.run([opensta.VORCC, "unseen", "--cell", CELL, "--points", points, "--liberty", library,
                              "--header", HEADER, "--netlist", NETLIST, "--dir", os.path.join(scratch, edge),
                              "--model-header", "", "--jobs", "2", "--report", report])
        if result.returncode != 0:
            raise CheckFailed(f"vorcc unseen failed: {(result.stdout + result.stderr).strip()[-600:]}")
        with open(report) as page:
            rows = re.findall(rf"^\| A to Z \| positive_unate \| [^|]+ \| [^|]+ \| nldm \| delay {edge} \| (\S+) \| (\S+) \|",
                              page.read(), re.MULTILINE)
        if len(rows) != 1:
            raise CheckFailed(f"{report} holds {len(rows)} nldm delay {edge} rows of A to Z, not one")
        delays[edge] = opensta.number(rows[0][1], f"ngspice {edge} delay")
    return delays


def main():
    for path in (VERILOG, NETLIST, HEADER):
        if not os.path.isfile(path):
            print(f"three_state_delay: {path} is missing (run make extract and make header)")
            return 1
    scratch = tempfile.mkdtemp(prefix="vorcc-three-state-delay-")
    failed = False
    try:
        own = opensta.own_capacitance(CELL)
        if own["rise"] <= 0 or own["fall"] <= 0:
            raise CheckFailed(f"{CELL} has no three-state output capacitance")
        library = opensta.merge_library(scratch, [CELL])
        reference = ngspice_delays(scratch, library, own)
        for calculator in CALCULATORS:
            delays, (low, high) = sta_delays(library, calculator)

            # OpenSTA must count the driver's own capacitance on the net
            if abs(low - (LOAD + min(own.values()))) > 1e-6 or abs(high - (LOAD + max(own.values()))) > 1e-6:
                print(f"three_state_delay: {calculator}: net load {low}-{high} pF, expected {LOAD} pF plus "
                      f"{own['fall']}-{own['rise']} pF of Z")
                failed = True
            for edge in ("rise", "fall"):
                error = abs(delays[edge] - reference[edge]) / max(SHARE * reference[edge], FLOOR)
                print(f"three_state_delay: {calculator:16s} {edge}  OpenSTA {delays[edge]:.5f} ns  "
                      f"ngspice {reference[edge]:.5f} ns  {error:.3f} of the bound")
                if error > 1:
                    failed = True
    except (CheckFailed, OSError) as error:
        print(f"three_state_delay: {error}")
        failed = True
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    print("three_state_delay: " + ("FAILED" if failed else "passed"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
