#!/usr/bin/env python3
# One-transistor drive current against the extracted layer resistance

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layer_classes  # noqa: E402

MODEL_FILES = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
               "models_global.spice", "models_fet.spice"]
SUPPLY = 1.8
LINEAR_VDS = 0.05
TEMPERATURE = 25
DEVICES = {"nfet": ("sky130_fd_pr__nfet_01v8", "VGND"), "pfet": ("sky130_fd_pr__pfet_01v8_hvt", "VPWR")}
DIFFUSION = {"nfet": ["ndiff", "ndiff-contact"], "pfet": ["pdiff", "pdiff-contact"]}


class StudyError(Exception):
    pass


# Read the kit schematic devices

def parse_size(text):
    match = re.match(r"^([0-9.eE+-]+)(u?)$", text)
    if not match:
        raise StudyError(f"size '{text}' not understood")
    value = float(match.group(1))
    return value * 1e-6 if match.group(2) else value


def schematic_devices(spice_path, cell):
    """Return w and l of the one nfet and the one pfet of the kit schematic."""
    try:
        with open(spice_path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise StudyError(f"cannot read {spice_path}: {error}")
    inside = False
    found = {}
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside = True
            continue
        if inside and fields[:1] == [".ends"]:
            break
        if inside and fields and fields[0][0] in "Xx":
            model = fields[5]
            params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            for kind, (name, _rail) in DEVICES.items():
                if model == name:
                    if kind in found:
                        raise StudyError(f"{cell} has more than one {name}")
                    found[kind] = {"w": parse_size(params["w"]), "l": parse_size(params["l"])}
    if not inside:
        raise StudyError(f"{spice_path} has no subckt {cell}")
    for kind, (name, _rail) in DEVICES.items():
        if kind not in found:
            raise StudyError(f"{cell} has no {name}")
    return found


# Work out the extracted resistance at each terminal

def net_of(node):
    match = re.match(r"^(.*)\.[tn][0-9]+$", node)
    return match.group(1) if match else node


def path_split(resistors, start, port):
    """Split the resistance between two nodes of one net by layer class.

    A unit current is driven from start to port. The path resistance is then
    the dissipated power, sum(I_i^2 R_i), and a class's part is sum(I_i^2
    share_i), so the parts add up to the path even where the net has loops.
    """
    net = net_of(port)
    local = [r for r in resistors if net_of(r["a"]) == net and net_of(r["b"]) == net]
    nodes = sorted({r["a"] for r in local} | {r["b"] for r in local})
    if start == port:
        return 0.0, {name: 0.0 for name in layer_classes.CLASS_NAMES}
    if start not in nodes or port not in nodes:
        raise StudyError(f"no resistor path from {start} to {port}")
    index = {name: position for position, name in enumerate(n for n in nodes if n != port)}
    size = len(index)
    matrix = [[0.0] * size for _ in range(size)]
    for r in local:
        if r["value"] <= 0:
            raise StudyError(f"resistor {r['name']} has value {r['value']}")
        conductance = 1.0 / r["value"]
        for node, other in ((r["a"], r["b"]), (r["b"], r["a"])):
            if node in index:
                matrix[index[node]][index[node]] += conductance
                if other in index:
                    matrix[index[node]][index[other]] -= conductance
    current = [0.0] * size
    current[index[start]] = 1.0
    voltage = solve(matrix, current)

    def potential(node):
        return 0.0 if node == port else voltage[index[node]]

    total = 0.0
    parts = {name: 0.0 for name in layer_classes.CLASS_NAMES}
    for r in local:
        flow = (potential(r["a"]) - potential(r["b"])) / r["value"]
        total += flow * flow * r["value"]
        for name in layer_classes.CLASS_NAMES:
            parts[name] += flow * flow * r["shares"][name]
    return total, parts


def solve(matrix, vector):
    size = len(vector)
    rows = [row[:] + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-15:
            raise StudyError("resistor network is not connected")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for position in range(column, size + 1):
                rows[row][position] -= factor * rows[column][position]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        total = rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def terminal_resistance(split):
    """Return, per device kind, the resistance split of each terminal's path."""
    ports = set(split["ports"])
    result = {}
    for kind, (model, rail) in DEVICES.items():
        devices = [d for d in split["devices"] if d["model"] == model]
        if len(devices) != 1:
            raise StudyError(f"{split['cell']} has {len(devices)} extracted {model}, one is needed")
        device = devices[0]
        terminals = device["terminals"]
        if len(terminals) != 2:
            raise StudyError(f"{model} has {len(terminals)} diffusion terminals")
        sources = [t for t in terminals if net_of(t) == rail]
        if len(sources) != 1:
            raise StudyError(f"{model} has no single terminal on {rail}")
        source = sources[0]
        drain = terminals[1] if terminals[0] == source else terminals[0]
        paths = {}
        for role, node in (("source", source), ("drain", drain), ("gate", device["gate"]),
                           ("bulk", device["bulk"])):
            port = net_of(node)
            if port not in ports:
                raise StudyError(f"{model} {role} net {port} is not a port")
            total, parts = path_split(split["resistors"], node, port)
            paths[role] = {"node": node, "port": port, "total": total, "parts": parts}
        result[kind] = paths
    return result


# Measure the drawn distance from gate edge to contact

GATE_LAYERS = {"nfet": ("scnmos", "nmos"), "pfet": ("scpmoshvt", "pmoshvt")}
CONTACT_LAYERS = {"nfet": "ndiffc", "pfet": "pdiffc"}


def mag_rects(path):
    layers = {}
    current = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == ["<<"] and len(fields) >= 3:
                current = fields[1]
            elif fields[:1] == ["rect"] and current is not None:
                if len(fields) != 5:
                    raise StudyError(f"{path}: rect line not understood: {line.strip()}")
                layers.setdefault(current, []).append(tuple(int(value) for value in fields[1:5]))
    return layers


def contact_geometry(mag_path, kind, size):
    """Return the contacts and the gate-edge-to-contact-centre distance on each side."""
    layers = mag_rects(mag_path)
    gates = [rect for name in GATE_LAYERS[kind] for rect in layers.get(name, [])]
    if len(gates) != 1:
        raise StudyError(f"{mag_path}: {len(gates)} {kind} gates, one is needed")
    x0, y0, x1, y1 = gates[0]

    # Take the drawn unit from the schematic width, then check the length with it
    unit = size["w"] / (y1 - y0)
    if abs((x1 - x0) * unit - size["l"]) > 1e-6:
        raise StudyError(f"{mag_path}: gate length {(x1 - x0) * unit:g} um is not {size['l']:g} um")
    sides = {"left": [], "right": []}
    for cx0, cy0, cx1, cy1 in layers.get(CONTACT_LAYERS[kind], []):
        if cy1 <= y0 or cy0 >= y1:
            continue
        centre = (cx0 + cx1) / 2
        if cx1 <= x0:
            sides["left"].append((x0 - centre) * unit)
        elif cx0 >= x1:
            sides["right"].append((centre - x1) * unit)
    result = {}
    for side, distances in sides.items():
        if not distances:
            raise StudyError(f"{mag_path}: no {CONTACT_LAYERS[kind]} {side} of the {kind} gate")
        nearest = min(distances)
        result[side] = {"contacts": sum(1 for d in distances if abs(d - nearest) < 1e-9),
                        "edge_to_centre_um": nearest}
    return result


# Write the model copy without rdsw

def copy_without_rdsw(models, scratch):
    source = os.path.join(models, "models_fet.spice")
    with open(source) as handle:
        text = handle.read()
    changed, count = re.subn(r"\brdsw(\s*=\s*)[-+0-9.eE]+", r"rdsw\g<1>0", text)
    if count == 0:
        raise StudyError(f"{source} holds no rdsw")
    target = os.path.join(scratch, "models_fet.spice")
    with open(target, "w") as handle:
        handle.write(changed)
    return target, count


# Build and run the decks

def series(paths, classes):
    """Return each terminal's series resistance of the named classes."""
    return {role: sum(paths[role]["parts"][name] for name in classes) for role in paths}


def build_cases(kind, paths):
    """List the circuits of one device: name, nrs = nrd = 0 or not, series R per terminal."""
    none = series(paths, [])
    cases = [("model", False, none)]
    for name in layer_classes.CLASS_NAMES:
        resistance = series(paths, [name])
        if max(resistance.values()) > 1e-3:
            cases.append((f"+{name}", False, resistance))
    cases.append(("+all", False, series(paths, layer_classes.CLASS_NAMES)))
    cases.append(("+diffusion+contact", False, series(paths, DIFFUSION[kind])))
    cases.append(("no-nrs", True, none))
    cases.append(("no-nrs+diffusion+contact", True, series(paths, DIFFUSION[kind])))
    cases.append(("no-nrs+all", True, series(paths, layer_classes.CLASS_NAMES)))
    return cases


def deck_text(title, includes, kind, model, size, cases):
    lines = [f"* {title}",
             ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in includes]
    lines += [".option num_threads=1", f".temp {TEMPERATURE}"]
    rail = SUPPLY if kind == "pfet" else 0.0
    on = 0.0 if kind == "pfet" else SUPPLY
    lines += [f"vrail rail 0 {rail}", f"vgate gatesupply 0 {on}"]
    vectors = []
    for number, (name, no_nrs, resistance) in enumerate(cases):
        for bias, drain_voltage in (("sat", SUPPLY - rail if kind == "nfet" else 0.0),
                                    ("lin", LINEAR_VDS if kind == "nfet" else SUPPLY - LINEAR_VDS)):
            tag = f"c{number}{bias}"
            nodes = {}
            for role, supply in (("source", "rail"), ("drain", f"dsupply_{tag}"),
                                 ("gate", "gatesupply"), ("bulk", "rail")):
                value = resistance[role]
                if value > 1e-6:
                    nodes[role] = f"{role}_{tag}"
                    lines.append(f"r{role}_{tag} {role}_{tag} {supply} {value:.6g}")
                else:
                    nodes[role] = supply
            extra = " nrs=0 nrd=0" if no_nrs else ""
            lines.append(f"x{tag} {nodes['drain']} {nodes['gate']} {nodes['source']} {nodes['bulk']} "
                         f"{model} w={size['w']:g} l={size['l']:g}{extra}")
            lines.append(f"vd_{tag} dsupply_{tag} 0 {drain_voltage}")
            vectors.append((name, bias, f"i(vd_{tag})"))
    lines.append(".control")
    lines.append("op")
    for _name, _bias, vector in vectors:
        lines.append(f"print {vector}")
    lines.append(f"showmod m.xc0sat.m{model} : rdsw rsh wr prwg rdsmod rgatemod rbodymod")
    lines.append(f"show m.xc0sat.m{model} : nrs nrd")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), vectors


def run_deck(path, text, vectors):
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise StudyError(f"ngspice failed on {path} (see {path}.log)")
    currents = {}
    for name, bias, vector in vectors:
        match = re.search(r"^" + re.escape(vector) + r"\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if not match:
            raise StudyError(f"{path}: no value for {vector}")
        currents[(name, bias)] = abs(float(match.group(1)))
    card = {}
    for key in ("rdsw", "rsh", "wr", "prwg", "rdsmod", "rgatemod", "rbodymod", "nrs", "nrd"):
        match = re.search(r"^\s*" + key + r"\s+([-+0-9.eE]+)\s*$", log, re.M)
        if not match:
            raise StudyError(f"{path}: ngspice did not report {key}")
        card[key] = float(match.group(1))
    return currents, card


def external_term(model, size, includes, decks):
    """Measure a model's own external source and drain resistance (rsh x nrs)."""
    kind = "pfet" if "pfet" in model else "nfet"
    none = {role: 0.0 for role in ("source", "drain", "gate", "bulk")}
    cases = [("model", False, none), ("no-nrs", True, none)]
    text, vectors = deck_text(f"{model} external source and drain resistance", includes, kind, model, size, cases)
    currents, card = run_deck(os.path.join(decks, f"{model}_term.sp"), text, vectors)
    return {"model": model, "w": size["w"], "l": size["l"], "rsh": card["rsh"], "nrs": card["nrs"],
            "per_side": card["rsh"] * card["nrs"],
            "sat_change_without": currents[("no-nrs", "sat")] / currents[("model", "sat")] - 1,
            "ron_change": LINEAR_VDS / currents[("model", "lin")] - LINEAR_VDS / currents[("no-nrs", "lin")]}


def inside_repository(path):
    top = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.realpath(path)
    return os.path.commonpath([path, os.path.realpath(top)]) == os.path.realpath(top)


def study(args):
    with open(args.split) as handle:
        split = json.load(handle)
    sizes = schematic_devices(args.schematic, split["cell"])
    paths = terminal_resistance(split)
    os.makedirs(args.decks, exist_ok=True)
    kit_includes = [os.path.join(args.models, name) for name in MODEL_FILES]

    # Write the rdsw = 0 model copy outside the repository
    scratch = args.scratch or tempfile.mkdtemp(prefix="vorcc-rdsw0-")
    if inside_repository(scratch):
        raise StudyError(f"scratch folder {scratch} is inside the repository")
    os.makedirs(scratch, exist_ok=True)
    try:
        no_rdsw_fet, replaced = copy_without_rdsw(args.models, scratch)
        no_rdsw_includes = kit_includes[:-1] + [no_rdsw_fet]
        results = {"cell": split["cell"], "supply": SUPPLY, "linear_vds": LINEAR_VDS,
                   "temperature": TEMPERATURE, "rdsw_lines_zeroed": replaced, "devices": {},
                   "external_terms": []}

        # Measure the external term of further models
        for item in args.term_check or []:
            model, _, rest = item.partition("=")
            width, _, length = rest.partition(",")
            print(f"drive_current: external term of {model}", flush=True)
            results["external_terms"].append(external_term(
                model, {"w": float(width), "l": float(length)}, kit_includes + (args.extra_models or []),
                args.decks))

        for kind, (model, _rail) in DEVICES.items():
            # Run every circuit with the kit models
            cases = build_cases(kind, paths[kind])
            print(f"drive_current: {kind} {len(cases)} circuits, two biases", flush=True)
            text, vectors = deck_text(f"{kind} drive current, kit models", kit_includes, kind, model,
                                      sizes[kind], cases)
            currents, card = run_deck(os.path.join(args.decks, f"{kind}_kit.sp"), text, vectors)

            # Run the model alone with rdsw = 0
            none = series(paths[kind], [])
            text, vectors = deck_text(f"{kind} drive current, rdsw = 0", no_rdsw_includes, kind, model,
                                      sizes[kind], [("no-rdsw", False, none), ("no-rdsw,no-nrs", True, none)])
            no_rdsw, no_rdsw_card = run_deck(os.path.join(args.decks, f"{kind}_no_rdsw.sp"), text, vectors)
            if no_rdsw_card["rdsw"] != 0:
                raise StudyError(f"{kind}: the scratch model still has rdsw {no_rdsw_card['rdsw']}")
            currents.update(no_rdsw)

            # Compare with the model alone
            table = []
            reference = {bias: currents[("model", bias)] for bias in ("sat", "lin")}
            case_series = {name: resistance for name, _no_nrs, resistance in cases}
            for name in [case[0] for case in cases] + ["no-rdsw", "no-rdsw,no-nrs"]:
                row = {"case": name, "series": case_series.get(name, none)}
                for bias in ("sat", "lin"):
                    row[f"{bias}_current"] = currents[(name, bias)]
                    row[f"{bias}_change"] = currents[(name, bias)] / reference[bias] - 1
                row["lin_ron"] = LINEAR_VDS / currents[(name, "lin")]
                table.append(row)
            results["devices"][kind] = {
                "model": model, "w": sizes[kind]["w"], "l": sizes[kind]["l"], "card": card,
                "external_per_side": card["rsh"] * card["nrs"],
                "geometry": contact_geometry(args.mag, kind, sizes[kind]),
                "paths": paths[kind], "cases": table,
            }
    finally:
        if not args.scratch:
            shutil.rmtree(scratch)
    return results


def print_table(results):
    for term in results["external_terms"]:
        print(f"{term['model']} w={term['w']:g}: rsh {term['rsh']:g} x nrs {term['nrs']:.4g} = "
              f"{term['per_side']:.1f} ohm per side, without it Idsat changes "
              f"{100 * term['sat_change_without']:+.2f}% and Ron {0.0 - term['ron_change']:+.1f} ohm")
    for kind, device in results["devices"].items():
        print(f"{kind} {device['model']} w={device['w']:g} l={device['l']:g}: "
              f"rsh {device['card']['rsh']:g} x nrs {device['card']['nrs']:.4g} = "
              f"{device['external_per_side']:.1f} ohm per side, rdsw {device['card']['rdsw']:g}")
        for side, place in device["geometry"].items():
            print(f"  drawn {side}: {place['contacts']} contacts, gate edge to contact centre "
                  f"{place['edge_to_centre_um']:.3f} um (model nrs x w = {device['card']['nrs'] * device['w']:.3f} um)")
        for role, path in device["paths"].items():
            parts = ", ".join(f"{name} {value:.1f}" for name, value in path["parts"].items() if abs(value) >= 0.05)
            print(f"  {role:<6} {path['node']:>8} to {path['port']:<5} {path['total']:8.1f} ohm  {parts}")
        print(f"  {'case':<26} {'Idsat uA':>9} {'change':>8} {'Idlin uA':>9} {'change':>8} {'Ron ohm':>8}")
        for row in device["cases"]:
            print(f"  {row['case']:<26} {1e6 * row['sat_current']:9.2f} {100 * row['sat_change']:7.2f}% "
                  f"{1e6 * row['lin_current']:9.3f} {100 * row['lin_change']:7.2f}% {row['lin_ron']:8.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drive current of one nfet and one pfet")
    parser.add_argument("--split", required=True, help="split JSON of the cell")
    parser.add_argument("--schematic", required=True, help="kit spice netlist")
    parser.add_argument("--models", required=True, help="kit combined/continuous folder")
    parser.add_argument("--decks", required=True, help="folder for the decks and logs")
    parser.add_argument("--mag", required=True, help="kit layout of the cell")
    parser.add_argument("--term-check", nargs="*", metavar="MODEL=W,L",
                        help="further models whose own external resistance is measured")
    parser.add_argument("--extra-models", nargs="*", help="model files for the --term-check models")
    parser.add_argument("--scratch", help="folder for the rdsw = 0 model copy, outside the repository")
    parser.add_argument("--json", required=True)
    args = parser.parse_args(argv)
    try:
        results = study(args)
    except (StudyError, OSError, KeyError, ValueError) as error:
        print(f"drive_current: {error}", file=sys.stderr)
        return 1
    print_table(results)
    with open(args.json + ".tmp", "w") as handle:
        json.dump(results, handle, indent=1)
    os.replace(args.json + ".tmp", args.json)
    print(f"drive_current: wrote {args.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
