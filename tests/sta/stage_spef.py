#!/usr/bin/env python3
# OpenSTA reads the stage SPEF cases

import os
import re
import shutil
import sys
import tempfile
import tomllib
from dataclasses import dataclass

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "sta"))
import opensta  # noqa: E402
from opensta import CheckFailed  # noqa: E402

STAGE = os.path.join(opensta.ROOT, "tests", "cases", "stage")
MANIFEST = os.path.join(STAGE, "cases.toml")
HEADER = os.path.join(opensta.ROOT, "build", "header", "tt.json")
LEFT_OUT_NAME = opensta.LIBRARY_NAME + "_left_out"
TOLERANCE = 0.01
PREFIX = "stage_spef"
PROBLEM = re.compile(r"warning|error", re.IGNORECASE)
FINISHED = "sta finished"
BROKEN_CASE = "receiver_c2"

# Edits that make a broken copy of the SPEF of BROKEN_CASE, each of which must fail
BREAKS = [
    ("a resistor to a pin of another net", "4 drive:1 u3:A 20\n", "4 drive:1 u3:A 20\n5 drive:1 u2:B 20\n"),
    ("an instance that the netlist lacks", "u3:A", "u4:A"),
    ("a *CONN pin that is not on the net", "*I u3:A I", "*I u3:X I"),
    ("a capacitor 0.1 fF larger than the manifest", "5 u3:A 0.2\n", "5 u3:A 0.3\n"),
]


@dataclass
class Case:
    name: str
    spef: str
    verilog: str
    net: str
    wire_ff: float
    receivers: list


def field(table, key, kind, where):
    value = table.get(key)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise CheckFailed(f"{where}: {key} is missing or not a {kind.__name__}")
    return value


def read_manifest(path):
    if not os.path.isfile(path):
        raise CheckFailed(f"{path} is missing")
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise CheckFailed(f"{path}: {error}")
    entries = data.get("case")
    if not isinstance(entries, list) or not entries:
        raise CheckFailed(f"{path} holds no [[case]]")

    cases = []
    for entry in entries:
        name = field(entry, "name", str, f"{path} case")
        where = f"{path} case {name}"
        wire_ff = field(entry, "load_ff", float, where)
        segments = [entry["trunk"]] if "trunk" in entry else []
        segments += entry.get("branch", [])
        receivers = []
        for segment in segments:
            wire_ff += field(segment, "capacitance_ff", float, where)
            if "receiver" in segment:
                receiver = segment["receiver"]
                receivers.append(field(receiver, "instance", str, where) + "/" + field(receiver, "pin", str, where))
        if wire_ff <= 0:
            raise CheckFailed(f"{where} has no wire capacitance")
        folder = os.path.dirname(path)
        cases.append(Case(name, os.path.join(folder, field(entry, "spef", str, where)),
                          os.path.join(folder, field(entry, "verilog", str, where)),
                          field(entry, "net", str, where), wire_ff, sorted(receivers)))
    return cases


def libraries(folder):
    merged = opensta.library_cells()
    committed = opensta.committed_cells()
    missing = sorted(set(merged) - set(committed))
    if missing:
        raise CheckFailed(f"no committed cell file of {' '.join(missing)}")
    paths = [opensta.merge_library(folder, merged, header=HEADER)]

    # Read the left-out cells as a second library, as make committed-lib writes
    # it, because receiver_c2 has an ebufn_4 receiver
    left_out = [cell for cell in committed if cell not in merged]
    if left_out:
        paths.append(opensta.merge_library(folder, left_out, name=LEFT_OUT_NAME, header=HEADER))
    return paths


def spef_pins(path):
    """The instance pins of the *CONN sections, as inst/pin."""
    pins = []
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if fields and fields[0] == "*I":
                if len(fields) < 3 or fields[1].count(":") != 1:
                    raise CheckFailed(f"{path}: garbled connection '{line.strip()}'")
                pins.append(fields[1].replace(":", "/"))
    return sorted(pins)


def script_text(libraries, case, spef):
    lines = [f"read_liberty {{{library}}}" for library in libraries]
    lines += [
        f"read_verilog {{{case.verilog}}}",
        f"link_design {case.name}",
        f"read_spef {{{spef}}}",
        "report_parasitic_annotation -report_unannotated",
        f"report_net -digits 8 {case.net}",
        f'puts "{FINISHED}"',
    ]
    return "\n".join(lines) + "\n"


def problems_in(output, returncode):
    problems = [line.strip() for line in output.splitlines() if PROBLEM.search(line)]
    if returncode < 0:
        problems.append(f"sta crashed on signal {-returncode}")
    elif returncode != 0:
        problems.append(f"sta exited with status {returncode}")
    if FINISHED not in output.splitlines():
        problems.append("sta stopped before the end of the script")
    return problems


def annotation(output):
    """Unannotated and partially unannotated drivers of report_parasitic_annotation."""
    lines = output.splitlines()
    found = {}
    for kind in ("unannotated", "partially unannotated"):
        starts = [index for index, line in enumerate(lines)
                  if re.fullmatch(rf"Found \d+ {kind} drivers\.", line.strip())]
        if len(starts) != 1:
            raise CheckFailed(f"report_parasitic_annotation gave {len(starts)} lines of {kind} drivers")
        count = int(lines[starts[0]].split()[1])

        # Take the drivers at one space and, for partial ones, their pins at two
        drivers = []
        for line in lines[starts[0] + 1:]:
            if re.fullmatch(r" \S+", line):
                drivers.append(line.strip())
            elif not (kind != "unannotated" and re.fullmatch(r"  \S+", line)):
                break
        if len(drivers) != count:
            raise CheckFailed(f"report_parasitic_annotation counts {count} {kind} drivers and lists {len(drivers)}")
        found[kind] = drivers
    return found


def wire_capacitance(output):
    found = re.findall(r"^\s*Wire capacitance:(.*)$", output, re.MULTILINE)
    if len(found) != 1:
        raise CheckFailed(f"report_net gave {len(found)} wire capacitance lines")
    return opensta.capacitance_range(found[0], "wire capacitance")


def load_pins(output):
    counts = re.findall(r"^ Number of loads: (\d+)$", output, re.MULTILINE)
    if len(counts) != 1:
        raise CheckFailed(f"report_net gave {len(counts)} numbers of loads")
    count = int(counts[0])

    # Read the list of loads, which report_net leaves out for a net without any
    lines = output.splitlines()
    if lines.count("Load pins") != (1 if count else 0):
        raise CheckFailed(f"report_net gave {lines.count('Load pins')} lists of load pins for {count} loads")
    pins = []
    if count:
        for line in lines[lines.index("Load pins") + 1:]:
            if not line.strip():
                break
            match = re.fullmatch(r" (\S+) input \(\S+\) \S+", line)
            if not match:
                raise CheckFailed(f"report_net load pin line '{line.strip()}' is not understood")
            pins.append(match.group(1))
    if len(pins) != count:
        raise CheckFailed(f"report_net counts {count} loads and lists {len(pins)}")
    return sorted(pins)


def capacitance_off(reported, expected):
    return max(abs(value / expected - 1) for value in reported)


def check_case(case, paths, folder, spef=None):
    """Every failure of one case, or none."""
    spef = spef or case.spef
    for path in (spef, case.verilog):
        if not os.path.isfile(path):
            return [f"{path} is missing"]
    if shutil.which("sta") is None:
        raise CheckFailed("sta is not on PATH")

    # Write and run the script
    script = os.path.join(folder, case.name + ".tcl")
    with open(script, "w") as stream:
        stream.write(script_text(paths, case, spef))
    result = opensta.run(["sta", "-no_init", "-no_splash", "-exit", script])
    output = result.stdout + result.stderr
    failures = problems_in(output, result.returncode)
    if failures:
        return failures
    try:
        return compare(case, spef, output)
    except CheckFailed as error:
        return [str(error)]


def compare(case, spef, output):
    """Annotation, wire capacitance and loads of the net in the output of sta."""
    failures = []
    drivers = annotation(output)
    if case.net in drivers["unannotated"]:
        failures.append(f"net {case.net} is among the unannotated drivers")
    if drivers["partially unannotated"]:
        failures.append(f"partially unannotated drivers: {' '.join(drivers['partially unannotated'])}")
    expected = case.wire_ff * 1e-3
    wire = wire_capacitance(output)
    off = capacitance_off(wire, expected)
    if off > TOLERANCE:
        failures.append(f"wire capacitance {wire[0]:.8f}-{wire[1]:.8f} pF is {100 * off:.2f}% off {expected:.8f} pF")

    # Compare the linked loads with the SPEF and the manifest
    loads = load_pins(output)
    connections = spef_pins(spef)
    if loads != connections:
        failures.append(f"the net's loads {' '.join(loads) or 'none'} differ from the SPEF's *I pins "
                        f"{' '.join(connections) or 'none'}")
    if loads != case.receivers:
        failures.append(f"the net's loads {' '.join(loads) or 'none'} differ from the manifest's receivers "
                        f"{' '.join(case.receivers) or 'none'}")
    if not failures:
        print(f"{PREFIX}: {case.name}: wire {wire[1]:.8f} pF of {expected:.8f} pF, loads "
              f"{' '.join(loads) or 'none'}, unannotated drivers off the net {len(drivers['unannotated'])}  ok", flush=True)
    return failures


def refused(what, action):
    try:
        action()
    except CheckFailed as error:
        print(f"{PREFIX}: self-check {what}: refused ({error})")
        return True
    print(f"{PREFIX}: self-check {what}: accepted")
    return False


def self_check_parsers(folder):
    """Garbled, missing and just-off figures must all be refused."""
    good_annotation = "Found 1 unannotated drivers.\n u1/X\nFound 0 partially unannotated drivers.\n"
    manifest = os.path.join(folder, "garbled.toml")
    with open(manifest, "w") as stream:
        stream.write('[[case]]\nname = "one"\nspef = "one.spef"\nnet = "drive"\nload_ff = 0.5\n')
    checks = [
        ("no annotation report", lambda: annotation("Net drive\n")),
        ("a driver count that the list contradicts",
         lambda: annotation("Found 2 unannotated drivers.\n u1/X\nFound 0 partially unannotated drivers.\n")),
        ("no wire capacitance", lambda: wire_capacitance(" Total capacitance: 0.02\n")),
        ("garbled wire capacitance", lambda: wire_capacitance(" Wire capacitance: 0.02x\n")),
        ("garbled load pin",
         lambda: load_pins(" Number of loads: 1\n\nLoad pins\n u1/A input sky130_fd_sc_hd__clkbuf_8\n")),
        ("a load count that the list contradicts", lambda: load_pins(
            " Number of loads: 2\n\nLoad pins\n u1/A input (sky130_fd_sc_hd__clkbuf_8) 0.004247-0.004248\n")),
        ("a manifest case without verilog", lambda: read_manifest(manifest)),
        ("a missing manifest", lambda: read_manifest(os.path.join(folder, "absent.toml"))),
    ]
    failed = [what for what, action in checks if not refused(what, action)]
    if annotation(good_annotation) != {"unannotated": ["u1/X"], "partially unannotated": []}:
        failed.append("a good annotation report")
    if load_pins(" Number of loads: 0\n Number of pins: 1\n\nDriver pins\n drive input port\n") != []:
        failed.append("a net without loads")

    # Check both sides of the tolerance
    past = capacitance_off((1.0 + 1.1 * TOLERANCE,), 1.0) > TOLERANCE
    inside = capacitance_off((1.0 - 0.9 * TOLERANCE,), 1.0) <= TOLERANCE
    print(f"{PREFIX}: self-check {110 * TOLERANCE:.2g}% off refused: {past}, {90 * TOLERANCE:.2g}% off accepted: "
          f"{inside}")
    if not past or not inside:
        failed.append("the tolerance")
    if failed:
        raise CheckFailed("the self-check accepted a bad input or refused a good one: " + ", ".join(failed))


def self_check_broken(cases, paths, folder):
    """Broken copies of one SPEF and a missing one must each fail."""
    found = [case for case in cases if case.name == BROKEN_CASE]
    if len(found) != 1:
        raise CheckFailed(f"the manifest holds no single case {BROKEN_CASE}")
    case = found[0]
    with open(case.spef) as stream:
        text = stream.read()

    failed = []
    for what, old, new in BREAKS:
        if text.count(old) < 1:
            raise CheckFailed(f"self-check {what}: '{old.strip()}' is not in {case.spef}")
        broken = os.path.join(folder, "broken.spef")
        with open(broken, "w") as stream:
            stream.write(text.replace(old, new))
        failures = check_case(case, paths, folder, broken)
        print(f"{PREFIX}: self-check {what}: {'refused (' + failures[0] + ')' if failures else 'accepted'}",
              flush=True)
        if not failures:
            failed.append(what)
    missing = check_case(case, paths, folder, os.path.join(folder, "absent.spef"))
    print(f"{PREFIX}: self-check a missing SPEF: {'refused (' + missing[0] + ')' if missing else 'accepted'}")
    if not missing:
        failed.append("a missing SPEF")
    if failed:
        raise CheckFailed("the checker accepted a broken SPEF: " + ", ".join(failed))


def main():
    scratch = tempfile.mkdtemp(prefix="vorcc-sta-stage-spef-")
    failures = []
    try:
        self_check_parsers(scratch)
        cases = read_manifest(MANIFEST)
        print(f"{PREFIX}: {len(cases)} cases in {os.path.relpath(MANIFEST, opensta.ROOT)}", flush=True)
        paths = libraries(scratch)
        self_check_broken(cases, paths, scratch)

        # Read every case
        for case in cases:
            try:
                problems = check_case(case, paths, scratch)
            except CheckFailed as error:
                problems = [str(error)]
            for problem in problems:
                print(f"{PREFIX}: {case.name}: {problem}", flush=True)
            if problems:
                failures.append(case.name)
    except (CheckFailed, OSError) as error:
        print(f"{PREFIX}: {error}")
        failures.append(str(error))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    if failures:
        print(f"{PREFIX}: FAILED {len(failures)}: " + ", ".join(failures))
        return 1
    print(f"{PREFIX}: passed, every case read without a warning and annotated within {100 * TOLERANCE:g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
