#!/usr/bin/env python3
# One Magic run of the extraction script

import argparse
import os
import shutil
import subprocess
import sys
import tempfile

# Scratch folder of fixed name length, outside any checkout
SCRATCH_PARENT = "/tmp"
SCRATCH_PREFIX = "vorcc-magic-"
OUTPUT_SUFFIXES = (".ext", ".res.ext", ".sim", ".nodes", ".spice")


def magic_environment(scratch):
    """Return the whole environment that Magic is given.

    extresist numbers the pieces of a net, places its inner nodes and sums its
    capacitances in another order when the strings that Magic holds change
    length: the run folder's path, the working folder that the magic wrapper's
    shell exports as PWD, and variables such as MAKEFLAGS whose jobserver name
    changes from run to run. A221oi_1's layer split failed from a run folder of
    88 characters or more. Magic is therefore given only these variables, and
    runs in a scratch folder whose path has the same length in every checkout.
    """
    magic = shutil.which("magic")
    if magic is None:
        raise RuntimeError("magic is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    return {
        "PATH": os.path.dirname(os.path.realpath(magic)) + ":/usr/local/bin:/usr/bin:/bin",
        "HOME": scratch,
        "PDK_ROOT": os.environ["PDK_ROOT"],
    }


def run_magic(cell, rundir, tech, magicrc, script, log_path):
    """Run extract_cell.tcl for one cell and return the path of the .res.ext in rundir."""
    os.makedirs(rundir, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix=SCRATCH_PREFIX, dir=SCRATCH_PARENT)
    try:
        # Copy the script and the tech copy under fixed names
        shutil.copyfile(script, os.path.join(scratch, "extract_cell.tcl"))
        environment = magic_environment(scratch)
        environment["EXTRACT_CELL"] = cell
        environment["EXTRACT_TECH"] = ""
        if tech:
            shutil.copyfile(tech, os.path.join(scratch, "sky130A.tech"))
            environment["EXTRACT_TECH"] = "sky130A.tech"

        # Run Magic in the scratch folder with address randomisation off
        # With it on, the last digits of the piece capacitances changed from run to run
        # in one folder, because extresist sums them in an order set by memory addresses.
        command = ["setarch", "-R", "magic", "-dnull", "-noconsole", "-rcfile", magicrc, "extract_cell.tcl"]
        with open(log_path, "w") as log:
            result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment, cwd=scratch)
        with open(log_path) as log:
            text = log.read()
        if result.returncode != 0:
            raise RuntimeError(f"Magic failed for {cell} (exit {result.returncode}, see {log_path})")
        if "truncated to integer" in text:
            raise RuntimeError(f"Magic truncated a scaled resistance (see {log_path})")

        # Move what Magic wrote into the run folder
        for suffix in OUTPUT_SUFFIXES:
            source = os.path.join(scratch, cell + suffix)
            if not os.path.isfile(source):
                raise RuntimeError(f"Magic wrote no {cell}{suffix} (see {log_path})")
            shutil.move(source, os.path.join(rundir, cell + suffix))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return os.path.join(rundir, cell + ".res.ext")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the Magic extraction of one cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--dir", required=True, help="folder that receives Magic's files")
    parser.add_argument("--magicrc", required=True)
    parser.add_argument("--script", required=True, help="extract_cell.tcl")
    parser.add_argument("--tech", default="", help="scratch tech copy")
    parser.add_argument("--log", required=True)
    args = parser.parse_args(argv)

    try:
        resext = run_magic(args.cell, args.dir, args.tech, args.magicrc, args.script, args.log)
    except (RuntimeError, OSError) as error:
        print(f"magic_run: {error}", file=sys.stderr)
        return 1
    print(f"magic_run: wrote {resext}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
