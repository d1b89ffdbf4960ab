# Reader of one extracted subckt

class NetlistError(Exception):
    pass


def read_netlist(path, cell):
    """Return the title lines, the ports and the element lines of one subckt."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    titles = []
    ports = None
    elements = []
    ended = False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise NetlistError(f"{path}:{number}: text after .ends")
        if fields[0].startswith("*"):
            if ports is None:
                titles.append(line)
            continue
        if fields[0] == ".subckt":
            if ports is not None:
                raise NetlistError(f"{path}:{number}: second .subckt")
            if len(fields) < 2 or fields[1] != cell:
                raise NetlistError(f"{path}:{number}: subckt is not {cell}")
            ports = fields[2:]
        elif fields[0] == ".ends":
            ended = True
        elif ports is None:
            raise NetlistError(f"{path}:{number}: element before .subckt")
        elif fields[0][0] in "XxRrCc":
            elements.append(parse_element(fields, f"{path}:{number}"))
        else:
            raise NetlistError(f"{path}:{number}: line not understood: {line.strip()}")
    if ports is None:
        raise NetlistError(f"{path} has no .subckt line")
    if not ended:
        raise NetlistError(f"{path} has no .ends line")
    return titles, ports, elements


def parse_element(fields, where):
    kind = fields[0][0].upper()
    if kind in "RC":
        if len(fields) != 4:
            raise NetlistError(f"{where}: {fields[0]} needs two nodes and a value")
        try:
            value = float(fields[3].rstrip("fF")) if kind == "C" else float(fields[3])
        except ValueError:
            raise NetlistError(f"{where}: value '{fields[3]}' not understood")
        return {"kind": kind, "name": fields[0], "nodes": fields[1:3], "value": value, "text": fields[3]}
    first_parameter = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
    if first_parameter < 3:
        raise NetlistError(f"{where}: {fields[0]} has no model")
    return {"kind": "X", "name": fields[0], "nodes": fields[1:first_parameter - 1],
            "model": fields[first_parameter - 1], "parameters": fields[first_parameter:]}
