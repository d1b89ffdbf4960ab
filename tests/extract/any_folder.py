#!/usr/bin/env python3
# Extraction from two checkouts at different paths

import filecmp
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CELLS = ["sky130_fd_sc_hd__a221oi_1", "sky130_fd_sc_hd__clkbuf_8"]

# A short folder and one 5 folders deeper with a path of over 150 characters.
# Before the extraction ran Magic in a scratch folder, a run folder of 88
# characters or more gave a221oi_1 another resistor network in the layer split.
SHORT = "a"
LONG = os.path.join("checkout", "of", "the", "standard", "cells",
                    "with_a_folder_name_long_enough_to_move_every_path_that_magic_could_hold_" + "x" * 40)


def copy_checkout(target):
    os.makedirs(target)
    shutil.copy(os.path.join(ROOT, "Makefile"), target)
    shutil.copytree(os.path.join(ROOT, "extract"), os.path.join(target, "extract"),
                    ignore=shutil.ignore_patterns("__pycache__"))


def extract(checkout):
    targets = [f"build/extracted/{cell}.spice" for cell in CELLS]
    print(f"any_folder: extracting in {checkout} ({len(checkout)} characters)", flush=True)
    result = subprocess.run(["make", "--no-print-directory", "-j", "2"] + targets, cwd=checkout,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        print(result.stdout[-3000:])
        raise RuntimeError(f"make failed in {checkout}")
    return targets


def main():
    scratch = tempfile.mkdtemp(prefix="vorcc-any-folder-")
    failures = []
    try:
        checkouts = [os.path.join(scratch, SHORT), os.path.join(scratch, LONG)]
        for checkout in checkouts:
            copy_checkout(checkout)
        targets = [extract(checkout) for checkout in checkouts][0]

        # Compare the written netlists and Magic's files byte for byte
        compared = list(targets)
        for cell in CELLS:
            compared += [f"build/extract/{cell}/{cell}{suffix}" for suffix in (".ext", ".res.ext", ".spice")]
        for path in compared:
            first, second = (os.path.join(checkout, path) for checkout in checkouts)
            same = filecmp.cmp(first, second, shallow=False)
            print(f"any_folder: {path}: {'identical' if same else 'DIFFERS'}")
            if not same:
                failures.append(path)
    except (RuntimeError, OSError) as error:
        print(f"any_folder: {error}")
        return 1
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    if failures:
        print(f"any_folder: {len(failures)} files differ between the two checkouts")
        return 1
    print(f"any_folder: {len(CELLS)} cells extracted identically in both checkouts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
