"""Terminal voltages of every MOSFET below chosen cells"""

from .netlist import GLOBAL_NODES, NetlistError, read_netlist

MOSFETS = {"sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim"}

# Terminal pairs by pin index (drain, gate, source, bulk)
PAIRS = (("vgs", 1, 2), ("vgd", 1, 0), ("vds", 0, 2))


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
                if not cell:
                    continue
                if len(positional) < 5:
                    raise NetlistError(f"{where}: MOSFET {fields[0]} with fewer than four nodes")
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
