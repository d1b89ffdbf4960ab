#!/usr/bin/env python3
# Magic reruns with one layer class scaled at a time

import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layer_classes  # noqa: E402
from magic_run import run_magic  # noqa: E402

# Relative step of each class
# Magic reads the tech values as whole milliohms, so a step must keep the values
# of every layer in a cell whole. Metal needs 0.2 because m1 is 125 milliohm/sq.
DEFAULT_STEP = 0.1
STEPS = {"metal": 0.2}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun Magic with each layer class scaled")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--base", required=True, help="folder of the default extraction")
    parser.add_argument("--out", required=True, help="folder for the reruns")
    parser.add_argument("--tech", required=True, help="kit tech file")
    parser.add_argument("--magicrc", required=True)
    parser.add_argument("--script", required=True, help="extract_cell.tcl")
    parser.add_argument("--classes", nargs="*", default=layer_classes.CLASS_NAMES)
    args = parser.parse_args(argv)

    base_resext = os.path.join(args.base, args.cell + ".res.ext")
    base_spice = os.path.join(args.base, args.cell + ".spice")
    for path in (base_resext, base_spice, args.tech, args.magicrc, args.script):
        if not os.path.isfile(path):
            print(f"sensitivity: missing {path}", file=sys.stderr)
            return 1

    with open(args.tech) as handle:
        kit_tech = handle.read()
    os.makedirs(args.out, exist_ok=True)
    runs = {}
    try:
        for name in args.classes:
            step = STEPS.get(name, DEFAULT_STEP)
            entry = {"step": step, "inexact": []}
            for side, factor in (("up", 1 + step), ("down", 1 - step)):
                # Write the scaled tech copy
                rundir = os.path.abspath(os.path.join(args.out, f"{name}-{side}"))
                os.makedirs(rundir, exist_ok=True)
                tech_path = os.path.join(rundir, "sky130A.tech")
                text, changes = layer_classes.scale_tech(kit_tech, {name: factor})
                with open(tech_path, "w") as handle:
                    handle.write(text)
                for change in changes:
                    if abs(change["factor"] - factor) > 1e-12:
                        entry["inexact"].append(dict(change, side=side))

                # Rerun the extraction
                print(f"sensitivity: {args.cell} {name} x{factor:g}", flush=True)
                resext = run_magic(args.cell, rundir, tech_path, os.path.abspath(args.magicrc),
                                   args.script, os.path.join(rundir, "magic.log"))
                entry[side] = os.path.relpath(resext, args.out)
            runs[name] = entry
    except (RuntimeError, layer_classes.TechError, OSError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1

    # Write the manifest last so that make sees a finished set
    manifest = {
        "cell": args.cell,
        "base_resext": os.path.relpath(base_resext, args.out),
        "base_spice": os.path.relpath(base_spice, args.out),
        "runs": runs,
    }
    manifest_path = os.path.join(args.out, "manifest.json")
    with open(manifest_path + ".tmp", "w") as handle:
        json.dump(manifest, handle, indent=1)
    os.replace(manifest_path + ".tmp", manifest_path)
    print(f"sensitivity: wrote {manifest_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
