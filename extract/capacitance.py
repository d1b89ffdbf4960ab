#!/usr/bin/env python3
# Capacitance of the RC netlist against Magic's C-only extraction

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist_reader  # noqa: E402
import resistance_by_layer  # noqa: E402

# Conservation bound per net
LIMIT_RELATIVE = 0.01
LIMIT_FF = 0.01

AF_PER_FF = 1000.0


class CapacitanceError(Exception):
    pass


def plain(name):
    return name[:-1] if name.endswith("#") else name


def read_ext(path):
    """Read the C-only extraction from Magic's .ext file.

    Returns the substrate net, each net's capacitance to the substrate and the
    coupling capacitors, all in aF. Node and cap lines are read in full, and a
    file without its scale, substrate or node lines fails.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CapacitanceError(f"cannot read {path}: {error}")
    if not text.endswith("\n"):
        raise CapacitanceError(f"{path} is empty or ends in the middle of a line")

    substrate = None
    grounded = {}
    couplings = []
    scale_seen = False
    for number, line in enumerate(text.split("\n")[:-1], start=1):
        where = f"{path}:{number}"
        try:
            fields = resistance_by_layer.split_fields(line, where)
        except resistance_by_layer.SplitError as error:
            raise CapacitanceError(str(error))
        if not fields:
            continue
        keyword = fields[0]
        if keyword == "scale":
            values = ext_numbers(fields[1:], 3, where)

            # Capacitance is in aF only when the scale's second field is 1
            if values[1] != 1:
                raise CapacitanceError(f"{where}: capacitance scale {fields[2]} is not 1")
            scale_seen = True
        elif keyword in ("node", "substrate"):
            if len(fields) < 8:
                raise CapacitanceError(f"{where}: short {keyword} line")
            value = ext_numbers(fields[3:4], 1, where)[0]
            name = plain(fields[1])
            if name in grounded:
                raise CapacitanceError(f"{where}: second node line for {name}")
            grounded[name] = value
            if keyword == "substrate":
                if substrate is not None:
                    raise CapacitanceError(f"{where}: second substrate line")
                substrate = name
        elif keyword == "cap":
            if len(fields) != 4:
                raise CapacitanceError(f"{where}: expected 4 fields, found {len(fields)}")
            value = ext_numbers(fields[3:4], 1, where)[0]
            couplings.append((plain(fields[1]), plain(fields[2]), value))
    if not scale_seen:
        raise CapacitanceError(f"{path} has no scale line")
    if substrate is None:
        raise CapacitanceError(f"{path} has no substrate line")
    if len(grounded) < 2:
        raise CapacitanceError(f"{path} has no node lines")
    for a, b, _ in couplings:
        for name in (a, b):
            if name not in grounded:
                raise CapacitanceError(f"{path}: coupling capacitor on undeclared node {name}")
    return {"substrate": substrate, "grounded": grounded, "couplings": couplings}


def ext_numbers(fields, count, where):
    if len(fields) != count:
        raise CapacitanceError(f"{where}: expected {count} numbers")
    values = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise CapacitanceError(f"{where}: '{field}' is not a number")
        if value != value or value in (float("inf"), float("-inf")) or value < 0:
            raise CapacitanceError(f"{where}: '{field}' is not a capacitance")
        values.append(value)
    return values


def net_of(node, nets):
    """Return the net that a netlist node is a piece of.

    A piece carries its net's name, alone or with extresist's suffix (Y, Y.t2,
    a_193_297.n0). A node that belongs to no net of the .ext fails.
    """
    name = plain(node)
    if name in nets:
        return name
    match = re.match(r"^(.*)\.[tn][0-9]+$", name)
    if match and match.group(1) in nets:
        return match.group(1)
    raise CapacitanceError(f"netlist node {node} belongs to no net of the C-only extraction")


def spread(elements, ext, resext_nodes):
    """Return the netlist elements with their capacitors rebuilt from the C-only extraction.

    extresist adds every coupling capacitor of a net to that net's lumped
    capacitance, spreads the sum over the net's pieces and writes it as
    capacitance to the substrate, and ext2spice then writes the coupling
    capacitors as well. Each net is given its C-only capacitance to the
    substrate instead, spread over its pieces in extresist's proportions, and
    every coupling capacitor of the .ext once. A coupling capacitor sits on the
    piece that carries the net's own name, as ext2spice places it on port nets,
    or else on the net's largest piece.
    """
    nets = ext["grounded"]
    pieces = {}
    for element in elements:
        for node in element["nodes"]:
            pieces.setdefault(net_of(node, nets), set()).add(node)

    # Weigh each piece by extresist's share
    def weights(net):
        if net not in pieces:
            raise CapacitanceError(f"net {net} of the C-only extraction has no node in the netlist")
        members = pieces[net]
        if len(members) == 1:
            return {next(iter(members)): 1.0}
        # Clamp a piece below zero, which extresist can write after merging pieces
        caps = {node: max(0.0, sum(entry[0] for entry in resext_nodes.get(node, []))) for node in members}
        total = sum(caps.values())
        if total <= 0:
            raise CapacitanceError(f"net {net} has {len(members)} pieces and no extresist capacitance to spread by")
        return {node: value / total for node, value in caps.items()}

    def representative(net):
        if net in pieces.get(net, ()):
            return net
        return sorted(weights(net).items(), key=lambda item: (-item[1], item[0]))[0][0]

    # Spread each net's part to the substrate, then place the coupling capacitors
    substrate = representative(ext["substrate"])
    capacitors = []
    for net in sorted(nets):
        if net == ext["substrate"] or nets[net] == 0:
            continue
        for node, weight in sorted(weights(net).items()):
            if weight > 0:
                capacitors.append((node, substrate, nets[net] * weight))
    for a, b, value in ext["couplings"]:
        capacitors.append((representative(a), representative(b), value))

    result = [element for element in elements if element["kind"] != "C"]
    for number, (a, b, value) in enumerate(capacitors):
        text = f"{value / AF_PER_FF:.6g}f"
        result.append({"kind": "C", "name": f"C{number}", "nodes": [a, b], "value": float(text[:-1]),
                       "text": text})
    return result


def net_totals(elements, nets):
    """Sum, per net, the capacitance of every capacitor that touches one of its pieces, in fF."""
    totals = {net: 0.0 for net in nets}
    for element in elements:
        if element["kind"] != "C":
            continue
        touched = {net_of(node, nets) for node in element["nodes"]}
        for net in touched:
            totals[net] += element["value"]
    return totals


def c_only_totals(ext):
    totals = {net: 0.0 for net in ext["grounded"]}
    for net, value in ext["grounded"].items():
        if net != ext["substrate"]:
            totals[net] += value / AF_PER_FF
            totals[ext["substrate"]] += value / AF_PER_FF
    for a, b, value in ext["couplings"]:
        totals[a] += value / AF_PER_FF
        if b != a:
            totals[b] += value / AF_PER_FF
    return totals


def compare(ext, elements):
    """Return one row per net and the nets that miss the bound."""
    c_only = c_only_totals(ext)
    written = net_totals(elements, ext["grounded"])
    rows = []
    misses = []
    for net in sorted(c_only):
        difference = written[net] - c_only[net]
        limit = max(LIMIT_RELATIVE * c_only[net], LIMIT_FF)
        rows.append({"net": net, "c_only_ff": c_only[net], "netlist_ff": written[net],
                     "difference_ff": difference, "share_of_limit": abs(difference) / limit})
        if abs(difference) > limit:
            misses.append(net)
    return rows, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare each net's capacitance with Magic's C-only extraction")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ext", required=True, help="Magic's .ext file of the cell")
    parser.add_argument("--netlist", required=True, help="the RC netlist")
    parser.add_argument("--resext", help="Magic's .res.ext, to print extresist's piece capacitance beside each net")
    parser.add_argument("--report", help="write the table here as well")
    args = parser.parse_args(argv)

    try:
        ext = read_ext(args.ext)
        _, _, elements = netlist_reader.read_netlist(args.netlist, args.cell)
        if not any(element["kind"] == "C" for element in elements):
            raise CapacitanceError(f"{args.netlist} holds no capacitor")
        for element in elements:
            for node in element["nodes"]:
                net_of(node, ext["grounded"])
        rows, misses = compare(ext, elements)
        pieces = None
        if args.resext:
            parsed = resistance_by_layer.parse_resext(args.resext)
            pieces = {net: 0.0 for net in ext["grounded"]}
            for node, entries in parsed["nodes"].items():
                pieces[net_of(node, ext["grounded"])] += sum(entry[0] for entry in entries) / AF_PER_FF
    except (CapacitanceError, netlist_reader.NetlistError, resistance_by_layer.SplitError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1

    # Print one line per net
    couplings = {net: 0.0 for net in ext["grounded"]}
    for a, b, value in ext["couplings"]:
        couplings[a] += value / AF_PER_FF
        couplings[b] += value / AF_PER_FF
    header = "net substrate_ff coupling_ff c_only_ff netlist_ff difference_ff share_of_limit"
    if pieces is not None:
        header += " extresist_pieces_ff"
    lines = [f"# {args.cell}: {args.netlist} against {args.ext}", header]
    for row in rows:
        net = row["net"]
        substrate = 0.0 if net == ext["substrate"] else ext["grounded"][net] / AF_PER_FF
        line = (f"{net} {substrate:.5f} {couplings[net]:.5f} {row['c_only_ff']:.5f} {row['netlist_ff']:.5f} "
                f"{row['difference_ff']:+.5f} {row['share_of_limit']:.3f}")
        if pieces is not None:
            line += f" {pieces[net]:.5f}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.report:
        with open(args.report, "w") as handle:
            handle.write(text)
    if misses:
        print(f"capacitance: {args.cell}: {len(misses)} nets miss the C-only capacitance by more than "
              f"{LIMIT_RELATIVE:.0%} or {LIMIT_FF} fF: {' '.join(misses)}", file=sys.stderr)
        return 1
    print(f"capacitance: {args.cell}: every net within {LIMIT_RELATIVE:.0%} or {LIMIT_FF} fF of the C-only extraction")
    return 0


if __name__ == "__main__":
    sys.exit(main())
