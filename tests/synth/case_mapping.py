#!/usr/bin/env python3
# Yosys mapping onto the made-up library of tests/cases/synth

import argparse
import collections
import os
import shutil
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "synth"))
import mapping  # noqa: E402
from mapping import CheckFailed, opensta  # noqa: E402

CASES = os.path.join(opensta.ROOT, "tests", "cases", "synth")
LIBRARY = os.path.join(CASES, "synth_case.lib")
SCAN_FLOP = "case_sdfrtp"

# Kinds that latch_and_set.v needs and the library lacks
MISSING = {"dff_pn1", "dlatch_p"}


def scan_shift(result):
    """Every stage of the shift register on the scan flip-flop, its multiplexer folded in."""
    expected = collections.Counter({SCAN_FLOP: 8})
    if result.misses or result.errors or result.cells != expected:
        return [f"cells {dict(result.cells)} where {dict(expected)} was expected"] + result.errors
    return []


def scan_adder(result):
    """The design of synth/ on library cells only, with its four stages on the scan flip-flop."""
    failures = result.errors + [f"miss {kind}: {text}" for kind, text in sorted(result.misses.items())]
    if result.cells[SCAN_FLOP] != 4:
        failures.append(f"{result.cells[SCAN_FLOP]} {SCAN_FLOP} where 4 were expected")
    return failures


def missing_kind(result):
    """A latch and a flip-flop with asynchronous set, each named as a miss, and no other problem."""
    if set(result.misses) != MISSING or result.errors:
        return [f"misses {sorted(result.misses)} and errors {result.errors} where misses {sorted(MISSING)} "
                f"alone were expected"]
    print("case_mapping: the check failed as it should and named both kinds")
    return []


CHECKS = {"scan_shift": (os.path.join(CASES, "scan_shift.v"), scan_shift),
          "scan_adder": (os.path.join(opensta.ROOT, "synth", "scan_adder.v"), scan_adder),
          "missing_kind": (os.path.join(CASES, "latch_and_set.v"), missing_kind)}


def main():
    parser = argparse.ArgumentParser(description="Map one design onto the made-up library")
    parser.add_argument("case", choices=sorted(CHECKS))
    case = parser.parse_args().case
    design, check = CHECKS[case]
    scratch = tempfile.mkdtemp(prefix="vorcc-synth-case-")
    try:
        result = mapping.map_design(design, LIBRARY, scratch)
        mapping.report(result, f"case_mapping: {case}")
        failures = check(result)
    except (CheckFailed, OSError) as error:
        failures = [str(error)]
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    for failure in failures:
        print(f"case_mapping: {case}: {failure}")
    print(f"case_mapping: {case}: " + ("FAILED" if failures else "passed"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
