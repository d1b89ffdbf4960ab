#!/usr/bin/env python3
# Yosys mapping of synth/scan_adder.v onto the merged library

import os
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "synth"))
import mapping  # noqa: E402
from mapping import CheckFailed, opensta  # noqa: E402

DESIGN = os.path.join(opensta.ROOT, "synth", "scan_adder.v")


def library_cells():
    try:
        result = subprocess.run(["make", "-s", "--no-print-directory", "library-cells"], cwd=opensta.ROOT,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=20)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise CheckFailed(f"make library-cells did not run: {error}")
    cells = result.stdout.split()
    if result.returncode != 0 or not cells:
        raise CheckFailed(f"make library-cells gave no cells: {result.stdout.strip()}")
    return cells


def main():
    scratch = tempfile.mkdtemp(prefix="vorcc-synth-library-")
    try:
        cells = library_cells()
        print(f"library_mapping: merging {' '.join(cells)}", flush=True)
        path = opensta.merge_library(scratch, cells)
        library = mapping.Library.read(path)
        result = mapping.map_design(DESIGN, path, scratch, library=library)
        passed = mapping.report(result, library, "library_mapping")
    except (CheckFailed, OSError) as error:
        print(f"library_mapping: {error}")
        passed = False
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    print("library_mapping: passed" if passed else "library_mapping: FAILED")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
