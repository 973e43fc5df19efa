"""Terminal voltages of every MOSFET below chosen cells"""

from pathlib import Path

MOSFETS = {"sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim"}
GLOBAL_NODES = {"0", "gnd"}

# Terminal pairs by pin index (drain, gate, source, bulk)
PAIRS = (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2))


class NetlistError(ValueError):
    pass


def _cards(path, seen=()):
    """Cards of a netlist with continuations joined, comments and control sections dropped."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    if path.resolve() in seen:
        raise NetlistError(f"{path}: included twice")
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


def read_netlist(path):
    """Subcircuits of a deck and its includes: name -> (ports, instance cards); the top level is ''."""
    subcircuits = {"": ([], [])}
    global_nodes = set(GLOBAL_NODES)
    current = ""
    for where, fields in _cards(path):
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
        raise NetlistError(f"{path}: subcircuit {current} has no .ends")
    return subcircuits, global_nodes


def mosfets(path, cells):
    """Every MOSFET at or below an instance of the named cells: (device path, cell, [d, g, s, b] nodes)."""
    subcircuits, global_nodes = read_netlist(path)
    cells = [cell.lower() for cell in cells]
    for cell in cells:
        if cell not in subcircuits:
            raise NetlistError(f"{path}: no subcircuit {cell}")
    found, instances = [], {cell: 0 for cell in cells}

    def walk(name, nets, prefix, cell, depth):
        if depth > 20:
            raise NetlistError(f"{path}: subcircuit {name} nests more than 20 levels")
        ports, cards = subcircuits[name]
        if len(nets) != len(ports):
            raise NetlistError(f"{path}: {prefix.rstrip('.')} gives {len(nets)} nets to {name}'s {len(ports)} ports")
        mapping = dict(zip(ports, nets))

        def node(pin):
            if pin in global_nodes:
                return "0" if pin in GLOBAL_NODES else pin
            return mapping.get(pin, f"{prefix}{pin}")

        for where, fields in cards:
            instance = f"{prefix}{fields[0]}"
            positional = [field for field in fields[1:] if "=" not in field]
            if fields[0].startswith("m"):
                if cell and len(positional) < 5:
                    raise NetlistError(f"{where}: MOSFET {fields[0]} with fewer than four nodes")
                if cell:
                    found.append((instance, cell, [node(pin) for pin in positional[:4]]))
                continue
            if len(positional) < 1:
                raise NetlistError(f"{where}: instance {fields[0]} names no subcircuit")
            model, pins = positional[-1], positional[:-1]
            if model in MOSFETS:
                if not cell:
                    continue
                if len(pins) != 4:
                    raise NetlistError(f"{where}: {model} {fields[0]} with {len(pins)} nodes, not 4")
                found.append((instance, cell, [node(pin) for pin in pins]))
            elif model in subcircuits:
                inner = cell
                if not cell and model in instances:
                    inner = model
                    instances[model] += 1
                walk(model, [node(pin) for pin in pins], f"{instance}.", inner, depth + 1)
            elif cell and model not in PASSIVES:
                raise NetlistError(f"{where}: {fields[0]} in {cell} is a {model}, which is neither a MOSFET, "
                                   f"a passive nor a subcircuit of the netlist")

    walk("", [], "", None, 0)
    for cell, count in instances.items():
        if count == 0:
            raise NetlistError(f"{path}: no instance of {cell}")
    return found


def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def control_lines(devices, cells, figure="device_stress"):
    """ngspice control lines that print the largest terminal voltage of the devices, per cell and overall."""
    if not devices:
        raise NetlistError("no MOSFET to measure")
    yield ".control"
    for cell in cells:
        yield f"let {figure}_{cell}_v = 0"
        yield f"set {figure}_{cell}_at = none"
    for instance, cell, pins in devices:
        for pair, first, second in PAIRS:
            if pins[first] == pins[second]:
                continue
            yield f"let stress_pair = vecmax(abs({_voltage(pins[first])} - {_voltage(pins[second])}))"
            yield f"if stress_pair > {figure}_{cell}_v"
            yield f"  let {figure}_{cell}_v = stress_pair"
            yield f"  set {figure}_{cell}_at = {instance}:{pair}"
            yield "end"

    # Worst of all cells
    yield f"let {figure}_v = 0"
    yield f"set {figure}_at = none"
    for cell in cells:
        yield f"if {figure}_{cell}_v > {figure}_v"
        yield f"  let {figure}_v = {figure}_{cell}_v"
        yield f"  set {figure}_at = ${figure}_{cell}_at"
        yield "end"
    for cell in cells:
        yield f'echo "{figure}_{cell}_v = $&{figure}_{cell}_v"'
        yield f'echo "{figure}_{cell} worst at ${figure}_{cell}_at"'
    yield f'echo "{figure}_v = $&{figure}_v"'
    yield f'echo "{figure} worst at ${figure}_at"'
    yield ".endc"
