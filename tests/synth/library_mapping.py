#!/usr/bin/env python3
# Yosys mapping of synth/scan_adder.v onto the merged library

import argparse
import os
import re
import shutil
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "synth"))
import mapping  # noqa: E402
from mapping import CheckFailed, opensta  # noqa: E402

DESIGN = os.path.join(opensta.ROOT, "synth", "scan_adder.v")
PENDING = os.path.join(opensta.ROOT, "signoff", "pending")
KEY = mapping.PENDING_KEY
KIND = re.compile(r"[a-z][a-z0-9_]*")


def read_pending(path):
    """The synth:yosys_map rows of the pending list, as their reasons by kind."""
    if not os.path.isfile(path):
        raise CheckFailed(f"pending list {path} is missing")
    try:
        with open(path, encoding="utf-8") as source:
            lines = source.read().splitlines()
    except UnicodeDecodeError as error:
        raise CheckFailed(f"{path} is not text: {error}")
    rows = {}
    for number, line in enumerate(lines, 1):
        key, _, reason = line.strip().replace("\t", " ").partition(" ")
        if key != KEY and not key.startswith(KEY + ":"):
            continue
        kind = key[len(KEY) + 1:]
        if not KIND.fullmatch(kind) or not reason.strip():
            raise CheckFailed(f"{path} line {number}: '{line.strip()[:60]}' is not {KEY}:KIND with a reason")
        if kind in rows:
            raise CheckFailed(f"{path} line {number}: {key} stands twice")
        rows[kind] = reason.strip()
    return rows


def compare_pending(misses, rows):
    """Each miss that the pending list does not hold, and each row under which nothing fails."""
    differences = [f"{KEY}:{kind} is not in the pending list: {misses[kind]}"
                   for kind in sorted(set(misses) - set(rows))]
    differences += [f"{KEY}:{kind} stands in the pending list, and nothing fails under it"
                    for kind in sorted(set(rows) - set(misses))]
    return differences


def main():
    parser = argparse.ArgumentParser(description="Map synth/scan_adder.v onto the merged library and hold its "
                                                 "misses against the pending list")
    parser.add_argument("--pending", default=PENDING)
    pending = parser.parse_args().pending
    scratch = tempfile.mkdtemp(prefix="vorcc-synth-library-")
    try:
        rows = read_pending(pending)
        print(f"library_mapping: {len(rows)} rows of {KEY} in {pending}", flush=True)
        cells = opensta.library_cells()
        print(f"library_mapping: merging {' '.join(cells)}", flush=True)
        path = opensta.merge_library(scratch, cells)
        result = mapping.map_design(DESIGN, path, scratch)
        mapping.report(result, "library_mapping")
        failures = result.errors + compare_pending(result.misses, rows)
    except (CheckFailed, OSError) as error:
        failures = [str(error)]
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    for failure in failures:
        print(f"library_mapping: {failure}")
    if failures:
        print("library_mapping: FAILED")
        return 1
    print(f"library_mapping: passed, every miss stands in {pending} and every row there has its miss")
    return 0


if __name__ == "__main__":
    sys.exit(main())
