#!/usr/bin/env python3
# OpenSTA delay calculators on the merged library

import os
import re
import shutil
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "sta"))
import opensta  # noqa: E402
from opensta import CheckFailed  # noqa: E402

SCRIPT = os.path.join(opensta.ROOT, "sta", "ccs_calculators.tcl")
CALCULATORS = ["dmp_ceff_elmore", "ccs_ceff", "prima"]
INPUT_SLEW = 0.1


def check_run(library, cell, calculator):
    verilog = os.path.join(opensta.CASES, cell + ".v")
    spef = os.path.join(opensta.CASES, cell + ".spef")
    for path in (verilog, spef):
        if not os.path.isfile(path):
            raise CheckFailed(f"{path} is missing")
    load = opensta.spef_capacitance(spef)

    print(f"ccs_calculators: {cell} with {calculator}: running sta", flush=True)
    output, problems = opensta.run_sta(SCRIPT, {
        "VORCC_STA_LIBERTY": library, "VORCC_STA_VERILOG": verilog, "VORCC_STA_TOP": opensta.top_module(verilog),
        "VORCC_STA_SPEF": spef, "VORCC_STA_SLEW": str(INPUT_SLEW), "VORCC_STA_CALCULATOR": calculator})
    opensta.print_problems(f"ccs_calculators: {cell} with {calculator}", output, problems)
    if problems:
        return False

    # Figures of the driving pin from the path reports
    match = re.search(r"^driver (\S+)$", output, re.MULTILINE)
    if not match:
        raise CheckFailed("the script named no driving pin")
    driver = match.group(1)
    figures = opensta.driver_figures(output, driver)
    failed = False
    for edge in ("rise", "fall"):
        delay, slew = figures[edge]["delay"], figures[edge]["slew"]
        print(f"ccs_calculators: {cell} {calculator:16s} {edge}  delay {delay:.5f} ns  slew {slew:.5f} ns")
        for name, value in (("delay", delay), ("slew", slew)):
            if value <= 0:
                print(f"ccs_calculators: {cell} with {calculator}: {edge} {name} {value} ns is not positive")
                failed = True

    # Arrival and slew of the driving pin must agree with the paths
    arrival = re.search(r"^\(\S+ \^\) r \S+:(\S+) f \S+:(\S+)$", output, re.MULTILINE)
    slews = re.search(rf"^{re.escape(driver)} \^ \S+:(\S+) v \S+:(\S+)$", output, re.MULTILINE)
    if not arrival or not slews:
        raise CheckFailed(f"report_arrival or report_slews of {driver} is missing")
    for index, edge in enumerate(("rise", "fall")):
        pin_arrival = opensta.number(arrival.group(index + 1), f"{driver} {edge} arrival")
        pin_slew = opensta.number(slews.group(index + 1), f"{driver} {edge} slew")
        if abs(pin_arrival - figures[edge]["arrival"]) > 2e-5 or abs(pin_slew - figures[edge]["slew"]) > 2e-5:
            print(f"ccs_calculators: {cell} with {calculator}: {driver} {edge} arrival {pin_arrival} and slew "
                  f"{pin_slew} differ from the path report")
            failed = True

    # The output net must carry the SPEF load, and a three-state driver's own capacitance as well
    own = opensta.own_capacitance(cell)
    low, high = opensta.total_capacitance(output)
    expected = (load + min(own.values()), load + max(own.values()))
    if abs(low - expected[0]) > 1e-5 or abs(high - expected[1]) > 1e-5:
        print(f"ccs_calculators: {cell} with {calculator}: net capacitance {low}-{high} pF, the SPEF and the "
              f"driver's own capacitance give {expected[0]:.6g}-{expected[1]:.6g} pF")
        failed = True
    return not failed


def main():
    scratch = tempfile.mkdtemp(prefix="vorcc-sta-calculators-")
    failures = []
    try:
        cells = opensta.committed_cells()
        library = opensta.merge_library(scratch, cells)
        for cell in cells:
            for calculator in CALCULATORS:
                try:
                    passed = check_run(library, cell, calculator)
                except CheckFailed as error:
                    print(f"ccs_calculators: {cell} with {calculator}: {error}")
                    passed = False
                if not passed:
                    failures.append(f"{cell} with {calculator}")
    except (CheckFailed, OSError) as error:
        print(f"ccs_calculators: {error}")
        failures.append(str(error))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    if failures:
        print(f"ccs_calculators: FAILED {len(failures)}: " + ", ".join(failures))
        return 1
    print("ccs_calculators: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
