#!/usr/bin/env python3
# Port order and layer settings of an extracted netlist

import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import capacitance  # noqa: E402
import layer_classes  # noqa: E402
import resistance_by_layer  # noqa: E402
from netlist_reader import NetlistError, read_netlist  # noqa: E402,F401

# A resistor whose remainder is within this limit is shorted
SHORT_OHM = 0.01
SHORT_RELATIVE = 0.002


def schematic_ports(path, cell):
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if fields[:2] == [".subckt", cell]:
                    return fields[2:]
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    raise NetlistError(f"{path} has no subckt {cell}")


def net_of(node):
    match = re.match(r"^(.*)\.[tn][0-9]+$", node)
    return match.group(1) if match else node


def leave_out(elements, ports, split, classes, held_models):
    """Remove the named classes' share from each resistor.

    With held_models, a net keeps its resistance unless every diffusion
    terminal on it belongs to one of those models. A resistor left with
    nothing is shorted by merging its two nodes. Capacitors keep their values.
    """
    shares = {resistor["name"]: resistor for resistor in split["resistors"]}
    guarded = set()
    if held_models is not None:
        for device in split["devices"]:
            if device["model"] not in held_models:
                guarded.update(net_of(terminal) for terminal in device["terminals"])

    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    removed = 0.0
    kept_guarded = 0.0
    clamped = 0
    changed = []
    for element in elements:
        if element["kind"] != "R":
            continue
        if element["name"] not in shares:
            raise NetlistError(f"resistor {element['name']} is not in the split")
        entry = shares[element["name"]]
        if entry["a"] != element["nodes"][0] or entry["b"] != element["nodes"][1] or \
                abs(entry["value"] - element["value"]) > 1e-9 * max(1.0, element["value"]):
            raise NetlistError(f"resistor {element['name']} differs from the split")
        part = sum(entry["shares"][name] for name in classes)
        if part == 0:
            continue
        if net_of(element["nodes"][0]) in guarded:
            kept_guarded += part
            continue
        remainder = element["value"] - part
        limit = SHORT_OHM + SHORT_RELATIVE * element["value"]

        # A resistor of a reduced mesh can hold a negative share of a kept class,
        # so its first-order remainder can fall below zero. It is shorted then.
        negative = -sum(min(0.0, value) for name, value in entry["shares"].items() if name not in classes)
        if remainder < -(limit + negative):
            raise NetlistError(f"resistor {element['name']} would become {remainder:.4f} ohm")
        if remainder < -limit:
            clamped += 1
        removed += element["value"] - max(remainder, 0.0)
        if remainder <= limit:
            element["short"] = True
            a, b = (root(node) for node in element["nodes"])
            if a != b:
                parent[b] = a
        else:
            element["value"] = remainder
            element["text"] = f"{remainder:.6g}"
        changed.append(element["name"])

    # Name each merged group after a port or the net, never after a piece
    groups = {}
    for node in list(parent):
        groups.setdefault(root(node), set()).add(node)
    for top, members in list(groups.items()):
        members.add(top)
    rename = {}
    for members in groups.values():
        in_ports = sorted(set(members) & set(ports))
        if len(in_ports) > 1:
            raise NetlistError(f"ports {' and '.join(in_ports)} would be shorted")
        plain = sorted(node for node in members if net_of(node) == node)
        name = in_ports[0] if in_ports else (plain[0] if plain else sorted(members)[0])
        for node in members:
            rename[node] = name

    result = []
    for element in elements:
        element["nodes"] = [rename.get(node, node) for node in element["nodes"]]
        if element["kind"] == "R" and (element.get("short") or element["nodes"][0] == element["nodes"][1]):
            continue
        if element["kind"] == "C" and element["nodes"][0] == element["nodes"][1]:
            raise NetlistError(f"capacitor {element['name']} would be shorted")
        result.append(element)
    return result, {"removed_ohm": removed, "kept_on_guarded_nets_ohm": kept_guarded,
                    "resistors_changed": len(changed), "guarded_nets": sorted(guarded),
                    "clamped": clamped}


def element_line(element):
    if element["kind"] == "X":
        return " ".join([element["name"]] + element["nodes"] + [element["model"]] + element["parameters"])
    return " ".join([element["name"]] + element["nodes"] + [element["text"]])


def capacitor_values(elements):
    return sorted((e["value"], e["text"]) for e in elements if e["kind"] == "C")


def order_capacitors(elements):
    """Sort and renumber the capacitors.

    Magic writes the coupling capacitors, and the two nodes of each, in a
    different order on each run, so they are sorted and renumbered to keep
    the netlist text, and the simulation cache keyed on it, the same from run
    to run.
    """
    capacitors = sorted((e for e in elements if e["kind"] == "C"),
                        key=lambda e: (sorted(e["nodes"]), e["value"], e["text"]))
    for number, element in enumerate(capacitors):
        element["name"] = f"C{number}"
        element["nodes"] = sorted(element["nodes"])
    return [e for e in elements if e["kind"] != "C"] + capacitors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Order the ports of an extracted netlist like the kit schematic")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--raw", required=True, help="Magic's netlist")
    parser.add_argument("--schematic", required=True, help="kit spice netlist")
    parser.add_argument("--ext", required=True, help="Magic's .ext, the C-only extraction")
    parser.add_argument("--resext", required=True, help="Magic's .res.ext")
    parser.add_argument("--out", required=True)
    parser.add_argument("--split", help="split JSON, needed with --leave-out")
    parser.add_argument("--leave-out", nargs="*", default=[], metavar="CLASS")
    parser.add_argument("--held-models", nargs="*", metavar="MODEL",
                        help="leave out only on nets whose diffusion terminals all use these models")
    args = parser.parse_args(argv)

    try:
        unknown = [name for name in args.leave_out if name not in layer_classes.CLASS_NAMES]
        if unknown:
            raise NetlistError("unknown layer class " + ", ".join(unknown))
        titles, ports, elements = read_netlist(args.raw, args.cell)
        kit_ports = schematic_ports(args.schematic, args.cell)

        # Check the port names against the kit schematic
        missing = [port for port in kit_ports if port not in ports]
        extra = [port for port in ports if port not in kit_ports]
        if missing or extra or len(ports) != len(kit_ports):
            raise NetlistError(f"ports differ from the kit schematic: missing {missing or 'none'}, "
                               f"extra {extra or 'none'}")
        if not any(e["kind"] == "R" for e in elements):
            raise NetlistError(f"{args.raw} holds no resistor")
        if not any(e["kind"] == "C" for e in elements):
            raise NetlistError(f"{args.raw} holds no capacitor")

        # Take the capacitance from the C-only extraction
        ext = capacitance.read_ext(args.ext)
        resext = resistance_by_layer.parse_resext(args.resext)
        elements = capacitance.spread(elements, ext, resext["nodes"])

        # Apply the layer setting
        before = capacitor_values(elements)
        notes = ["* capacitance: Magic's C-only extraction, each net's part to the substrate spread over its "
                 "pieces as extresist spreads it"]
        if args.leave_out:
            if not args.split:
                raise NetlistError("--leave-out needs --split")
            with open(args.split) as handle:
                split = json.load(handle)
            if split.get("cell") != args.cell:
                raise NetlistError(f"{args.split} is not a split of {args.cell}")
            elements, summary = leave_out(elements, ports, split, args.leave_out, args.held_models)
            notes.append(f"* resistance left out: {' '.join(args.leave_out)} "
                         f"({summary['removed_ohm']:.1f} ohm from {summary['resistors_changed']} resistors, "
                         f"{summary['clamped']} shorted below zero)")
            if args.held_models is not None:
                notes.append(f"* only on nets whose diffusion terminals are all {' '.join(args.held_models)}")
                if summary["guarded_nets"]:
                    notes.append(f"* kept on {' '.join(summary['guarded_nets'])} "
                                 f"({summary['kept_on_guarded_nets_ohm']:.1f} ohm)")
        elements = order_capacitors(elements)
        after = capacitor_values(elements)
        if before != after:
            raise NetlistError("capacitors changed")
    except (NetlistError, capacitance.CapacitanceError, resistance_by_layer.SplitError, OSError, ValueError) as error:
        print(f"finish_netlist: {error}", file=sys.stderr)
        return 1

    lines = titles + notes + ["", ".subckt " + " ".join([args.cell] + kit_ports)]
    lines += [element_line(element) for element in elements]
    lines += [".ends", ""]
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out + ".tmp", "w") as handle:
        handle.write("\n".join(lines))
    os.replace(args.out + ".tmp", args.out)
    order = "kept" if ports == kit_ports else "reordered"
    print(f"finish_netlist: wrote {args.out} (port order {order}, "
          f"{sum(e['kind'] == 'R' for e in elements)} R, {len(after)} C)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
