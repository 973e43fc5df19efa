"""SPICE netlist reader"""

from pathlib import Path

GLOBAL_NODES = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def _cards(path, seen=()):
    """Cards of a netlist with continuations joined, comments and control sections dropped."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    if path.resolve() in seen:
        raise NetlistError(f"{path}: includes itself")
    seen = (*seen, path.resolve())
    cards, control = [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number}: continuation with no card before it")
            cards[-1][1].extend(([keyword[1:]] if keyword != "+" else []) + fields[1:])
        elif keyword == ".include":
            if len(fields) != 2:
                raise NetlistError(f"{path}:{number}: garbled include")
            name = fields[1].strip("'\"")
            cards.extend(_cards(path.parent / name, seen))
        else:
            cards.append((f"{path}:{number}", fields))
    return cards


def read_netlist(paths):
    """Subcircuits of one or more netlists and their includes: name -> (ports, instance cards).

    The top level is ''. Each instance card is (file:line, lower-case fields).
    """
    if isinstance(paths, (str, Path)):
        paths = [paths]
    subcircuits = {"": ([], [])}
    global_nodes = set(GLOBAL_NODES)
    current = ""
    cards = [card for path in paths for card in _cards(path)]
    for where, fields in cards:
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f"{where}: .subckt inside {current}")
            if len(fields) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            current = ""
        elif keyword == ".global":
            global_nodes.update(field.lower() for field in fields[1:])
        elif keyword[0] in "xm":
            subcircuits[current][1].append((where, [field.lower() for field in fields]))
    if current:
        raise NetlistError(f"{' '.join(map(str, paths))}: subcircuit {current} has no .ends")
    return subcircuits, global_nodes
