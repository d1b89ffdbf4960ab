#!/usr/bin/env python3
# Resistance layer classes of the sky130A Magic tech file

import argparse
import re
import sys

# Class names and the tech lines they own
# Each entry names the type list exactly as it stands in the tech file's extract section.
CLASSES = [
    ("ndiff", "resist", ["(*ndiff,nsd)", "(*mvndiff,mvnsd)", "ndiffres", "mvndiffres"]),
    ("pdiff", "resist", ["(*pdiff,*psd)", "(*mvpdiff,*mvpsd)", "pdiffres", "mvpdiffres"]),
    ("poly", "resist", ["(allpolynonres)", "rmp", "mrp1", "xhrpoly", "uhrpoly"]),
    ("li", "resist", ["(allli)"]),
    ("metal", "resist", ["(allm1)", "(allm2)", "(allm3)", "(allm4)", "(allm5)", "mrdl"]),
    ("well", "resist", ["(pwell,isosub)", "(dnwell)", "(nwell)", "(rpw)"]),
    ("ndiff-contact", "contact", ["ndc,nsc", "ndic,ndilvtc,nndic", "mvndc,mvnsc,mvndic"]),
    ("pdiff-contact", "contact", ["pdc,psc", "pdic,pdilvtc,pdihvtc", "mvpdc,mvpsc,mvpdic"]),
    ("poly-contact", "contact", ["pc,xpc"]),
    ("mcon", "contact", ["mcon"]),
    ("via", "contact", ["m2c", "m3c", "via3", "via4", "mimcc", "mim2cc", "mrdlc"]),
]

CLASS_NAMES = [entry[0] for entry in CLASSES]
CONTACT_CLASSES = [entry[0] for entry in CLASSES if entry[1] == "contact"]

RESIST_LINE = re.compile(r"^(\s*resist\s+)(\S+)/(\S+)(\s+)([0-9.eE+-]+)(.*)$")
CONTACT_LINE = re.compile(r"^(\s*contact\s+)(\S+)(\s+)([0-9.eE+-]+)(.*)$")


class TechError(Exception):
    pass


def owner_table():
    table = {}
    for name, kind, types in CLASSES:
        for type_list in types:
            table[(kind, type_list)] = name
    return table


def extract_section(lines):
    """Return the line range of the extract section."""
    start = None
    for index, line in enumerate(lines):
        if start is None and line.strip() == "extract":
            start = index
        elif start is not None and line.strip() == "end":
            return start, index
    raise TechError("no extract section")


def scale_tech(text, factors):
    """Scale the sheet and contact resistances of the named classes.

    factors maps a class name to its factor. Every numeric resist and contact
    line of the extract section must belong to a class, so that a tech file
    with a layer this table does not know fails instead of going unscaled.
    Magic reads these values as whole milliohms, so each scaled value is
    rounded, and the returned list of changes gives the factor each line got.
    """
    for name in factors:
        if name not in CLASS_NAMES:
            raise TechError(f"unknown layer class {name}")
    lines = text.split("\n")
    start, end = extract_section(lines)
    owners = owner_table()
    seen = set()
    changes = []
    for index in range(start + 1, end):
        line = lines[index]
        resist = RESIST_LINE.match(line)
        contact = CONTACT_LINE.match(line)
        if resist:
            key = ("resist", resist.group(2))
            value = float(resist.group(5))
        elif contact:
            key = ("contact", contact.group(2))
            value = float(contact.group(4))
        elif re.match(r"^\s*(resist|contact)\s", line) and line.split()[-1] != "None":
            raise TechError(f"tech line {index + 1} not understood: {line.strip()}")
        else:
            continue
        if key not in owners:
            raise TechError(f"tech line {index + 1} belongs to no layer class: {line.strip()}")
        name = owners[key]
        seen.add(name)
        factor = factors.get(name)
        if factor is None:
            continue
        scaled = round(value * factor)
        if scaled <= 0:
            raise TechError(f"tech line {index + 1} would get a resistance of {scaled}")
        if resist:
            lines[index] = (resist.group(1) + resist.group(2) + "/" + resist.group(3)
                            + resist.group(4) + str(scaled) + resist.group(6))
        else:
            lines[index] = (contact.group(1) + contact.group(2) + contact.group(3)
                            + str(scaled) + contact.group(5))
        changes.append({"line": index + 1, "class": name, "types": key[1],
                        "value": value, "scaled": scaled, "factor": scaled / value})
    missing = [name for name in factors if name not in seen]
    if missing:
        raise TechError("tech file has no line for " + ", ".join(missing))
    return "\n".join(lines), changes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a tech copy with scaled layer resistances")
    parser.add_argument("--tech", required=True, help="kit tech file")
    parser.add_argument("--scale", action="append", default=[], metavar="CLASS=FACTOR")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    factors = {}
    for item in args.scale:
        name, _, value = item.partition("=")
        try:
            factors[name] = float(value)
        except ValueError:
            parser.error(f"bad --scale {item}")
    try:
        with open(args.tech) as handle:
            text = handle.read()
        scaled, _changes = scale_tech(text, factors)
    except (OSError, TechError) as error:
        print(f"layer_classes: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(scaled)
    print(f"layer_classes: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
