#!/usr/bin/env python3
# Extracted resistance split by layer class

import argparse
import itertools
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layer_classes  # noqa: E402

# Closure limit of the split
# Magic writes six significant digits, and the central difference of a network
# reduction that is not exactly linear leaves a small remainder.
CLOSURE_OHM = 0.01
CLOSURE_RELATIVE = 0.002

# Spice resistor values carry up to 0.0005 ohm more than the .res.ext ones
MATCH_OHM = 0.002
MATCH_RELATIVE = 1e-5


class SplitError(Exception):
    pass


# Parse a .res.ext file

def parse_resext(path):
    """Read Magic's .res.ext and return its nodes, resistors and devices.

    Every line must be one that extresist writes, in full. A file cut in the
    middle of a line or holding an unknown line fails.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SplitError(f"cannot read {path}: {error}")
    if not text:
        raise SplitError(f"{path} is empty")
    if not text.endswith("\n"):
        raise SplitError(f"{path} ends in the middle of a line")

    nodes = {}
    resistors = []
    devices = []
    scale_seen = False
    for number, line in enumerate(text.split("\n")[:-1], start=1):
        where = f"{path}:{number}"
        fields = split_fields(line, where)
        if not fields:
            continue
        keyword = fields[0]
        if keyword == "scale":
            expect_count(fields, 4, where)
            numbers(fields[1:], where)
            scale_seen = True
        elif keyword == "killnode":
            expect_count(fields, 2, where)
        elif keyword == "rnode":
            expect_count(fields, 7, where)
            values = numbers(fields[2:], where)
            nodes.setdefault(fields[1], []).append((values[1], values[2], values[3]))
        elif keyword == "resist":
            expect_count(fields, 4, where)
            value = numbers(fields[3:], where)[0]
            if value < 0:
                raise SplitError(f"{where}: negative resistance")
            for name in fields[1:3]:
                if name not in nodes:
                    raise SplitError(f"{where}: resistor on undeclared node {name}")
            resistors.append((fields[1], fields[2], value))
        elif keyword == "device":
            if len(fields) < 13:
                raise SplitError(f"{where}: short device line")
            devices.append(parse_device(fields, where))
        else:
            raise SplitError(f"{where}: unknown line '{line.strip()}'")
    if not scale_seen:
        raise SplitError(f"{path} has no scale line")
    if not resistors:
        raise SplitError(f"{path} holds no resistor")
    return {"nodes": nodes, "resistors": resistors, "devices": devices}


def split_fields(line, where):
    fields = []
    position = 0
    for match in re.finditer(r'"([^"]*)"|(\S+)', line):
        if line[position:match.start()].strip():
            raise SplitError(f"{where}: unparsed text")
        token = match.group(1) if match.group(1) is not None else match.group(2)
        if token.startswith('"'):
            raise SplitError(f"{where}: unbalanced quote")
        fields.append(token)
        position = match.end()
    return fields


def expect_count(fields, count, where):
    if len(fields) != count:
        raise SplitError(f"{where}: expected {count} fields, found {len(fields)}")


def numbers(fields, where):
    values = []
    for field in fields:
        try:
            values.append(float(field))
        except ValueError:
            raise SplitError(f"{where}: '{field}' is not a number")
    return values


def parse_device(fields, where):
    # device msubckt MODEL x0 y0 x1 y1 BULK GATE LENGTH 0 TERMINAL WIDTH AREA,PERIMETER ...
    model = fields[2]
    numbers(fields[3:7], where)
    bulk, gate = fields[7], fields[8]
    numbers(fields[9:11], where)
    terminals = []
    rest = fields[11:]
    if len(rest) % 3 != 0 or not rest:
        raise SplitError(f"{where}: device terminals not in threes")
    for index in range(0, len(rest), 3):
        numbers(rest[index + 1:index + 2], where)
        terminals.append(rest[index])
    return {"model": model, "bulk": bulk, "gate": gate, "terminals": terminals}


def piece_labels(parsed, where):
    """Label each node by net name and, for a numbered piece, its position."""
    labels = {}
    for name, places in parsed["nodes"].items():
        match = re.match(r"^(.*)\.[tn][0-9]+$", name)
        if not match:
            labels[name] = name
            continue
        if len(places) != 1:
            raise SplitError(f"{where}: piece {name} is declared {len(places)} times")
        _cap, x, y = places[0]
        labels[name] = f"{match.group(1)}@{x:g},{y:g}"
    return labels


def align_nodes(base, other, where):
    """Map the nodes of a rerun onto the nodes of the default run.

    Magic numbers the pieces of a net (Y.t0, Y.n1) in an order that changes
    when a sheet value changes, while a piece's position stays with the
    layout, so pieces are matched by net name and position. Pieces that share
    a position (the two ends of a contact, parallel li and m1 rails) are
    assigned by trying each arrangement and keeping the one whose resistors
    match the default run's resistors most closely.
    """
    base_labels = piece_labels(base, "default run")
    other_labels = piece_labels(other, where)
    base_groups = {}
    other_groups = {}
    for name, label in base_labels.items():
        base_groups.setdefault(label, []).append(name)
    for name, label in other_labels.items():
        other_groups.setdefault(label, []).append(name)
    if set(base_groups) != set(other_groups):
        label = sorted(set(base_groups) ^ set(other_groups))[0]
        raise SplitError(f"{where}: another resistor network (node {label})")

    mapping = {}
    ambiguous = []
    for label, members in base_groups.items():
        others = other_groups[label]
        if len(others) != len(members):
            raise SplitError(f"{where}: another resistor network (node {label})")
        if len(members) == 1 or label in base["nodes"]:
            for name in others:
                mapping[name] = members[0] if label not in base["nodes"] else label
        else:
            ambiguous.append(label)

    # Group the ambiguous labels that share resistors
    base_adjacent = {}
    for a, b, _value in base["resistors"]:
        base_adjacent.setdefault(a, set()).add(b)
        base_adjacent.setdefault(b, set()).add(a)
    parent = {label: label for label in ambiguous}

    def root(label):
        while parent[label] != label:
            label = parent[label]
        return label

    for label in ambiguous:
        for name in base_groups[label]:
            for neighbour in base_adjacent.get(name, ()):
                other_label = base_labels[neighbour]
                if other_label in parent:
                    parent[root(other_label)] = root(label)
    components = {}
    for label in ambiguous:
        components.setdefault(root(label), []).append(label)

    base_by_node = resistors_by_node(base["resistors"])
    other_by_node = resistors_by_node(other["resistors"])
    for labels in components.values():
        mapping.update(best_arrangement(labels, base_groups, other_groups, mapping,
                                        base_by_node, other_by_node, where))
    return mapping


ARRANGEMENT_LIMIT = 5040


def resistors_by_node(resistors):
    table = {}
    for index, (a, b, _value) in enumerate(resistors):
        table.setdefault(a, set()).add(index)
        table.setdefault(b, set()).add(index)
    return {name: [resistors[index] for index in sorted(indices)] for name, indices in table.items()}


def best_arrangement(labels, base_groups, other_groups, fixed, base_by_node, other_by_node, where):
    choices = [list(itertools.permutations(other_groups[label])) for label in labels]
    count = 1
    for options in choices:
        count *= len(options)
    if count > ARRANGEMENT_LIMIT:
        raise SplitError(f"{where}: {count} arrangements of the pieces at "
                         f"{', '.join(labels)} (limit {ARRANGEMENT_LIMIT})")
    base_nodes = [name for label in labels for name in base_groups[label]]
    base_local = local_resistors(base_nodes, base_by_node)
    results = []
    for combination in itertools.product(*choices):
        trial = dict(fixed)
        for label, arrangement in zip(labels, combination):
            trial.update(zip(arrangement, base_groups[label]))
        other_nodes = [name for arrangement in combination for name in arrangement]
        other_local = [(trial[a], trial[b], value)
                       for a, b, value in local_resistors(other_nodes, other_by_node)]
        score = network_distance(base_local, other_local)
        if score is not None:
            results.append((score, {name: trial[name] for name in other_nodes},
                            sorted(group_by_pair(other_local).items())))
    if not results:
        raise SplitError(f"{where}: another resistor network at {', '.join(labels)}")
    results.sort(key=lambda item: item[0])
    best = results[0]
    for score, _mapping, values in results[1:]:
        if score - best[0] > 1e-9:
            break
        if values != best[2]:
            raise SplitError(f"{where}: pieces at {', '.join(labels)} cannot be told apart")
    return best[1]


def local_resistors(nodes, by_node):
    seen = set()
    result = []
    for name in nodes:
        for resistor in by_node.get(name, []):
            if id(resistor) not in seen:
                seen.add(id(resistor))
                result.append(resistor)
    return result


def network_distance(base_local, other_local):
    base_groups = group_by_pair(base_local)
    other_groups = group_by_pair(other_local)
    if set(base_groups) != set(other_groups):
        return None
    score = 0.0
    for key, values in base_groups.items():
        others = other_groups[key]
        if len(others) != len(values):
            return None
        for value, other in zip(values, others):
            score += abs(other - value) / max(value, 1e-6)
    return score


def aligned_resistors(base, other, where):
    mapping = align_nodes(base, other, where)
    return [(mapping[a], mapping[b], value) for a, b, value in other["resistors"]]


# Parse the resistors of a spice netlist

def parse_spice_resistors(path):
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise SplitError(f"cannot read {path}: {error}")
    resistors = []
    ports = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "Rr":
            if len(fields) != 4:
                raise SplitError(f"{path}:{number}: resistor line not understood")
            try:
                value = float(fields[3])
            except ValueError:
                raise SplitError(f"{path}:{number}: resistor value not a number")
            resistors.append({"name": fields[0], "a": fields[1], "b": fields[2], "value": value})
    if ports is None:
        raise SplitError(f"{path} has no .subckt line")
    if not any(line.split()[:1] == [".ends"] for line in lines):
        raise SplitError(f"{path} has no .ends line")
    return ports, resistors


# Pair resistors across runs

def pair_key(a, b):
    return (a, b) if a <= b else (b, a)


def group_by_pair(resistors):
    groups = {}
    for a, b, value in resistors:
        groups.setdefault(pair_key(a, b), []).append(value)
    for values in groups.values():
        values.sort()
    return groups


def close(a, b, absolute, relative):
    return abs(a - b) <= absolute + relative * max(abs(a), abs(b))


def match_spice(resext_resistors, spice_resistors):
    """Give each netlist resistor the .res.ext resistor it was written from.

    Resistors between two pieces of one node name are shorted by ext2spice
    and have no netlist line. Every other resistor must match exactly one
    netlist resistor, so a cut or mismatched file fails here.
    """
    pool = {}
    shorted = []
    for index, (a, b, value) in enumerate(resext_resistors):
        if a == b:
            shorted.append(index)
            continue
        pool.setdefault(pair_key(a, b), []).append((value, index))
    matched = {}
    for resistor in spice_resistors:
        key = pair_key(resistor["a"], resistor["b"])
        candidates = pool.get(key, [])
        best = None
        for position, (value, index) in enumerate(candidates):
            if close(value, resistor["value"], MATCH_OHM, MATCH_RELATIVE):
                if best is None or abs(value - resistor["value"]) < abs(candidates[best][0] - resistor["value"]):
                    best = position
        if best is None:
            raise SplitError(f"netlist resistor {resistor['name']} {resistor['a']} {resistor['b']} "
                             f"{resistor['value']} has no .res.ext resistor")
        matched[resistor["name"]] = candidates.pop(best)[1]
    left = [(key, value) for key, values in pool.items() for value, _index in values]
    if left:
        key, value = left[0]
        raise SplitError(f".res.ext resistor {key[0]} {key[1]} {value} is not in the netlist "
                         f"({len(left)} unmatched)")
    return matched, shorted


def class_shares(base, runs):
    """Return each base resistor's share per layer class.

    runs maps a class name to (step, up resistors, down resistors), named
    as in the default run. A resistor's value is homogeneous of degree one in
    the sheet and contact resistances, so the class shares rho_k dR/drho_k
    add up to the value. The derivative is a central difference of the two
    scaled reruns.
    """
    base_groups = group_by_pair(base)
    scaled = {}
    for name, (step, up, down) in runs.items():
        if step <= 0:
            raise SplitError(f"class {name} has step {step}")
        up_groups = group_by_pair(up)
        down_groups = group_by_pair(down)
        for label, groups in (("up", up_groups), ("down", down_groups)):
            changed = sorted(set(groups) ^ set(base_groups)) or [
                key for key in base_groups if len(groups[key]) != len(base_groups[key])]
            if changed:
                raise SplitError(f"the {name} {label} rerun has another resistor network "
                                 f"(first change at {changed[0][0]} {changed[0][1]})")
        scaled[name] = (step, up_groups, down_groups)

    # Rank the resistors that share a node pair by value, as group_by_pair does
    order = {}
    for index, (a, b, value) in enumerate(base):
        order.setdefault(pair_key(a, b), []).append((value, index))
    position = {}
    for entries in order.values():
        for rank, (_value, index) in enumerate(sorted(entries)):
            position[index] = rank

    shares = []
    for index, (a, b, _value) in enumerate(base):
        key = pair_key(a, b)
        split = {}
        for name, (step, up_groups, down_groups) in scaled.items():
            rank = position[index]
            split[name] = (up_groups[key][rank] - down_groups[key][rank]) / (2 * step)
        shares.append(split)
    return shares


def check_closure(base, shares):
    """Fail on a resistor whose shares do not add up to its value."""
    for (a, b, value), split in zip(base, shares):
        total = sum(split.values())
        limit = CLOSURE_OHM + CLOSURE_RELATIVE * value
        if abs(total - value) > limit:
            raise SplitError(f"resistor {a} {b} {value} ohm cannot be attributed: the layer shares "
                             f"add up to {total:.4f} ohm")


# Build the split of one cell

def load_manifest(path):
    try:
        with open(path) as handle:
            manifest = json.load(handle)
    except (OSError, ValueError) as error:
        raise SplitError(f"cannot read {path}: {error}")
    for key in ("cell", "base_resext", "base_spice", "runs"):
        if key not in manifest:
            raise SplitError(f"{path} has no {key}")
    missing = [name for name in layer_classes.CLASS_NAMES if name not in manifest["runs"]]
    if missing:
        raise SplitError(f"{path} has no rerun for " + ", ".join(missing))
    return manifest


def split_cell(manifest_path):
    manifest = load_manifest(manifest_path)
    folder = os.path.dirname(os.path.abspath(manifest_path))
    base = parse_resext(os.path.join(folder, manifest["base_resext"]))
    ports, spice = parse_spice_resistors(os.path.join(folder, manifest["base_spice"]))
    matched, shorted = match_spice(base["resistors"], spice)

    runs = {}
    for name in layer_classes.CLASS_NAMES:
        entry = manifest["runs"][name]
        for field in ("step", "up", "down"):
            if field not in entry:
                raise SplitError(f"{manifest_path}: class {name} has no {field}")
        up_path = os.path.join(folder, entry["up"])
        down_path = os.path.join(folder, entry["down"])
        up = aligned_resistors(base, parse_resext(up_path), up_path)
        down = aligned_resistors(base, parse_resext(down_path), down_path)
        runs[name] = (float(entry["step"]), up, down)
    shares = class_shares(base["resistors"], runs)

    # Check the netlist resistors only, because ext2spice shorts the others
    kept = sorted(matched.values())
    check_closure([base["resistors"][index] for index in kept], [shares[index] for index in kept])

    # Collect the netlist resistors with their shares
    resistors = []
    for resistor in spice:
        index = matched[resistor["name"]]
        split = dict(shares[index])
        resistors.append({"name": resistor["name"], "a": resistor["a"], "b": resistor["b"],
                          "value": resistor["value"], "shares": split})
    shorted_list = [{"node": base["resistors"][index][0], "value": base["resistors"][index][2]}
                    for index in shorted]
    totals = {name: sum(r["shares"][name] for r in resistors) for name in layer_classes.CLASS_NAMES}
    return {
        "cell": manifest["cell"],
        "ports": ports,
        "resistors": resistors,
        "shorted_by_ext2spice": shorted_list,
        "totals": totals,
        "total": sum(r["value"] for r in resistors),
        "devices": base["devices"],
        "inexact_tech_lines": {name: manifest["runs"][name].get("inexact", [])
                               for name in layer_classes.CLASS_NAMES},
    }


def largest_resistors(resistors, count, exclude=()):
    """Return the largest resistors, leaving out those mostly of the excluded classes."""
    chosen = [r for r in resistors
              if sum(r["shares"][name] for name in exclude) < 0.5 * r["value"]]
    return sorted(chosen, key=lambda r: (-r["value"], r["name"]))[:count]


def resistor_line(resistor):
    parts = ", ".join(f"{name} {value:.1f}" for name, value in
                      sorted(resistor["shares"].items(), key=lambda item: -abs(item[1]))
                      if abs(value) >= 0.05)
    return (f"    {resistor['name']:<5} {resistor['a']:<16} {resistor['b']:<16} "
            f"{resistor['value']:9.2f}  {parts}")


def report(split, largest):
    total = split["total"]
    lines = [f"cell {split['cell']}: {len(split['resistors'])} resistors, {total:.1f} ohm in all, "
             f"{len(split['shorted_by_ext2spice'])} more shorted by ext2spice"]
    lines.append(f"  {'class':<15} {'ohm':>10} {'share':>7}")
    for name in layer_classes.CLASS_NAMES:
        value = split["totals"][name]
        lines.append(f"  {name:<15} {value:10.1f} {100 * value / total:6.1f}%")
    contacts = sum(split["totals"][name] for name in layer_classes.CONTACT_CLASSES)
    lines.append(f"  {'contacts':<15} {contacts:10.1f} {100 * contacts / total:6.1f}%")
    lines.append("  largest resistors:")
    lines += [resistor_line(r) for r in largest_resistors(split["resistors"], largest)]
    lines.append("  largest resistors outside the wells:")
    lines += [resistor_line(r) for r in largest_resistors(split["resistors"], largest, ("well",))]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split a cell's extracted resistance by layer class")
    parser.add_argument("manifest", help="manifest.json written by sensitivity.py")
    parser.add_argument("--json", help="write the split here")
    parser.add_argument("--largest", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        split = split_cell(args.manifest)
    except SplitError as error:
        print(f"resistance_by_layer: {error}", file=sys.stderr)
        return 1
    print(report(split, args.largest))
    if args.json:
        with open(args.json + ".tmp", "w") as handle:
            json.dump(split, handle, indent=1)
        os.replace(args.json + ".tmp", args.json)
        print(f"resistance_by_layer: wrote {args.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
