#!/usr/bin/env python3
# LVS and logic check of an extracted netlist against the kit schematic

import argparse
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist_reader  # noqa: E402

SUPPLY = 1.8
MODEL_FILES = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
               "models_global.spice", "models_fet.spice"]
POWER = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": 0.0, "VNB": 0.0}
VECTOR_TIME = 2e-9
CLOCK_PERIOD = 4e-9
CLOCK_CYCLES = 40
EDGE = 50e-12
LOAD = "5f"
LOW_LEVEL = 0.2 * SUPPLY
HIGH_LEVEL = 0.8 * SUPPLY


class CheckError(Exception):
    pass


def kit_block(schematic, cell):
    lines = []
    inside = False
    with open(schematic) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", cell]:
                inside = True
            if inside:
                lines.append(line.rstrip("\n"))
                if fields[:1] == [".ends"]:
                    return lines
    raise CheckError(f"{schematic} has no complete subckt {cell}")


# Compare devices and connections with netgen

def lvs_netlist(netlist, cell):
    """Short every resistor and drop every capacitor of the extracted netlist."""
    _titles, ports, elements = netlist_reader.read_netlist(netlist, cell)
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for element in elements:
        if element["kind"] == "R":
            a, b = (root(node) for node in element["nodes"])
            if a == b:
                continue
            if b in ports and a in ports:
                raise CheckError(f"resistor {element['name']} joins ports {a} and {b}")
            if b in ports:
                a, b = b, a
            parent[b] = a
    lines = [f"* {cell} with resistors shorted and capacitors dropped", ".subckt " + " ".join([cell] + ports)]
    for element in elements:
        if element["kind"] == "X":
            nodes = [root(node) for node in element["nodes"]]
            lines.append(" ".join([element["name"]] + nodes + [element["model"]] + element["parameters"]))
    lines += [".ends", ""]
    return "\n".join(lines)


def run_lvs(args, workdir):
    layout = os.path.abspath(os.path.join(workdir, "layout.spice"))
    schematic = os.path.abspath(os.path.join(workdir, "schematic.spice"))
    with open(layout, "w") as handle:
        handle.write(lvs_netlist(args.netlist, args.cell))
    with open(schematic, "w") as handle:
        handle.write("\n".join(kit_block(args.schematic, args.cell)) + "\n")
    report = os.path.abspath(os.path.join(workdir, "lvs.report"))
    command = ["netgen", "-batch", "lvs", f"{layout} {args.cell}", f"{schematic} {args.cell}",
               args.setup, report]
    result = subprocess.run(command, capture_output=True, text=True, cwd=workdir, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, "lvs.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise CheckError(f"netgen exited with {result.returncode} (see {workdir}/lvs.log)")
    final = re.findall(r"Final result:\s*(.*)", log)
    matched = bool(final) and all("match uniquely" in line for line in final)
    problems = [text for text in ("do not match", "Property errors", "pin lists are altered",
                                  "mismatch") if text.lower() in log.lower()]
    if not final:
        raise CheckError(f"netgen gave no final result (see {workdir}/lvs.log)")
    return {"pass": matched and not problems, "final": final, "problems": problems}


# Compare logic levels in ngspice

def lef_pins(lef, cell):
    pins = {}
    inside = False
    current = None
    with open(lef) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == ["MACRO", cell]:
                inside = True
            elif inside and fields[:2] == ["END", cell]:
                break
            elif inside and fields[:1] == ["PIN"]:
                current = fields[1]
                pins[current] = {}
            elif inside and current and fields[:1] in (["DIRECTION"], ["USE"]):
                pins[current][fields[0].lower()] = fields[1]
    if not pins:
        raise CheckError(f"{lef} has no macro {cell}")
    return pins


def lfsr_bits(count, width, seed=0xACE1):
    state = seed
    rows = []
    for _ in range(count):
        row = []
        for _bit in range(width):
            bit = ((state >> 0) ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
            state = (state >> 1) | (bit << 15)
            row.append(state & 1)
        rows.append(row)
    return rows


def stimulus(inputs, clock):
    """Return PWL points per input and the sample times."""
    points = {name: [] for name in inputs}
    samples = []
    if clock is None:
        count = 1 << len(inputs)
        for step in range(count):
            gray = step ^ (step >> 1)
            start = step * VECTOR_TIME
            for position, name in enumerate(inputs):
                points[name].append((start, SUPPLY * ((gray >> position) & 1)))
            samples.append(start + VECTOR_TIME * 0.95)
        return points, samples, count * VECTOR_TIME
    data = [name for name in inputs if name != clock]
    rows = lfsr_bits(CLOCK_CYCLES, len(data))
    for cycle in range(CLOCK_CYCLES):
        start = cycle * CLOCK_PERIOD
        points[clock].append((start, 0.0))
        points[clock].append((start + CLOCK_PERIOD / 2, SUPPLY))
        for name, bit in zip(data, rows[cycle]):
            # Hold reset for the first cycle so both netlists start from one state
            if name.startswith("RESET") and cycle == 0:
                bit = 0
            elif name.startswith("RESET") and cycle < 3:
                bit = 1
            points[name].append((start + CLOCK_PERIOD / 8, SUPPLY * bit))
        samples.append(start + CLOCK_PERIOD * 0.95)
    return points, samples, CLOCK_CYCLES * CLOCK_PERIOD


def pwl(points, initial):
    text = [f"0 {initial:g}"]
    level = initial
    for time, value in points:
        if value != level:
            begin = max(time, EDGE)
            text.append(f"{begin:.6g} {level:g} {begin + EDGE:.6g} {value:g}")
            level = value
    return "pwl(" + " ".join(text) + ")"


def logic_deck(title, includes, subckt_lines, cell, ports, pins, points, samples, stop):
    outputs = [name for name in ports if pins.get(name, {}).get("direction") == "OUTPUT"]
    lines = [f"* {title}",
             ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in includes]
    lines += [".option num_threads=1", ".temp 25"]
    lines += subckt_lines
    lines.append("x1 " + " ".join(ports) + f" {cell}")
    for name in ports:
        if name in POWER:
            lines.append(f"v{name} {name} 0 {POWER[name]}")
        elif name in points:
            first = points[name][0][1] if points[name] else 0.0
            lines.append(f"v{name} {name} 0 {pwl(points[name], first)}")
    lines.append(f"vmid mid 0 {SUPPLY / 2}")
    for name in outputs:
        lines.append(f"cload_{name} {name} 0 {LOAD}")
        lines.append(f"rload_{name} {name} mid 100k")
    lines.append(".control")
    lines.append(f"tran 10p {stop:.6g}")
    for name in outputs:
        for index, time in enumerate(samples):
            lines.append(f"meas tran s_{name.lower()}_{index} find v({name}) at={time:.6g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), outputs


def run_logic_deck(path, text, outputs, count):
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode} on {path}")
    for text_pattern in (r"(?im)^\s*error", r"timestep too small", r"singular matrix", r"no such vector"):
        if re.search(text_pattern, log):
            raise CheckError(f"ngspice reported '{text_pattern}' on {path}")
    values = {}
    for name in outputs:
        row = []
        for index in range(count):
            match = re.search(rf"^s_{name.lower()}_{index}\s*=\s*([-+0-9.eE]+)", log, re.M)
            if not match:
                raise CheckError(f"{path}: no value for {name} at sample {index}")
            row.append(float(match.group(1)))
        values[name] = row
    return values


def level(value):
    if value <= LOW_LEVEL:
        return "0"
    if value >= HIGH_LEVEL:
        return "1"
    return "z"


def run_logic(args, workdir):
    pins = lef_pins(args.lef, args.cell)
    _titles, ports, _elements = netlist_reader.read_netlist(args.netlist, args.cell)
    inputs = [name for name in ports if pins.get(name, {}).get("direction") == "INPUT"]
    clocks = [name for name in inputs if pins[name].get("use") == "CLOCK"]
    if len(clocks) > 1:
        raise CheckError(f"{args.cell} has {len(clocks)} clocks")
    points, samples, stop = stimulus(inputs, clocks[0] if clocks else None)
    includes = [os.path.join(args.models, name) for name in MODEL_FILES] + (args.extra_models or [])

    with open(args.netlist) as handle:
        extracted = [line.rstrip("\n") for line in handle if not line.startswith("*")]
    decks = {"schematic": kit_block(args.schematic, args.cell), "extracted": extracted}
    waves = {}
    for name, subckt in decks.items():
        text, outputs = logic_deck(f"{args.cell} logic check, {name} netlist", includes, subckt, args.cell,
                                   ports, pins, points, samples, stop)
        print(f"check_extracted: {args.cell} {name} netlist, {len(samples)} samples", flush=True)
        waves[name] = run_logic_deck(os.path.join(workdir, f"logic_{name}.sp"), text, outputs, len(samples))
    differences = []
    toggles = 0
    for output in waves["schematic"]:
        reference = [level(v) for v in waves["schematic"][output]]
        candidate = [level(v) for v in waves["extracted"][output]]
        toggles += sum(1 for a, b in zip(reference, reference[1:]) if a != b)
        for index, (a, b) in enumerate(zip(reference, candidate)):
            if a != b:
                differences.append(f"{output} at {samples[index] * 1e9:.2f} ns: schematic {a}, extracted {b}")
    if toggles == 0:
        raise CheckError(f"{args.cell}: no output toggles in the schematic run")
    return {"pass": not differences, "samples": len(samples), "output_toggles": toggles,
            "differences": differences}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check an extracted netlist against the kit schematic")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--schematic", required=True, help="kit spice netlist")
    parser.add_argument("--setup", required=True, help="netgen setup of the kit")
    parser.add_argument("--lef", required=True, help="kit LEF, for pin directions")
    parser.add_argument("--models", required=True, help="kit combined/continuous folder")
    parser.add_argument("--extra-models", nargs="*", help="model files for devices outside the combined set")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--json", required=True)
    args = parser.parse_args(argv)

    os.makedirs(args.workdir, exist_ok=True)
    result = {"cell": args.cell, "netlist": args.netlist}
    status = 0
    for name, step in (("lvs", run_lvs), ("logic", run_logic)):
        try:
            result[name] = step(args, args.workdir)
        except (CheckError, netlist_reader.NetlistError, OSError) as error:
            result[name] = {"pass": False, "error": str(error)}
        outcome = result[name]
        detail = outcome.get("error") or outcome.get("problems") or outcome.get("final") \
            or outcome.get("differences", [])[:3] or f"{outcome.get('samples')} samples agree"
        print(f"check_extracted: {args.cell} {name} {'pass' if outcome['pass'] else 'FAIL'}: {detail}")
        if not result[name]["pass"]:
            status = 1
    with open(args.json, "w") as handle:
        json.dump(result, handle, indent=1)
    return status


if __name__ == "__main__":
    sys.exit(main())
