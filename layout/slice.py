# Comparator slice layout

import argparse
import itertools
import math
import os
import re
import sys
import time
from collections import Counter, defaultdict
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path.append(str(PDK / "python"))
sys.path.append(str(PDK / "python/pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29,
    "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
PIN, TEXT = 2, 25

# Unit capacitor and array pitch
UNIT_UM = 1.4
PITCH_X = 3.6
PITCH_Y = 3.6
PLATE_HALF = 1.3
STRIP_HALF = 0.82
VIA2_PAD_HALF = 0.95
STRAP_REACH = 1.2
STRAP_PITCH_MAX = 0.8
COLLECTOR_PITCH = 1.2
COLLECTOR_WIDTH = 0.2

# Comparator rows
DEVICE_GAP = 0.8
BAR_WIDTH = 0.3


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def log(message):
    print(f"slice: {message}", flush=True)


# Netlist reading

def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_subckts(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": words[2:], "elements": []}
            subckts[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current["elements"].append(words)
    return subckts


def flatten(subckts, name, mapping=None, prefix=""):
    """MOS devices and cap_cmim units of a subcircuit, with the nets of the top level."""
    definition = subckts[name]
    mapping = mapping or {port: port for port in definition["ports"]}

    def net(node):
        return mapping.get(node, f"{prefix}{node}")

    devices, units = [], []
    for words in definition["elements"]:
        positional = [word for word in words if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = positional[-1]
        kind = words[0][0].lower()
        if kind == "c" or (kind == "x" and model not in subckts and model != "cap_cmim"
                           and not model.startswith("sg13_lv")):
            raise SystemExit(f"slice: {name}: cannot draw {words[0]} ({model}); only cap_cmim and sg13_lv MOS")
        if model == "cap_cmim":
            if abs(spice_value(params["w"]) - UNIT_UM * 1e-6) > 1e-9 or abs(spice_value(params["l"]) - UNIT_UM * 1e-6) > 1e-9:
                raise SystemExit(f"slice: {words[0]} is not a {UNIT_UM} um unit")
            units.append((net(positional[1]), net(positional[2])))
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, bulk = (net(node) for node in positional[1:5])
            devices.append({
                "name": f"{prefix}{words[0].lower()}", "model": model, "d": drain, "g": gate, "s": source,
                "b": bulk, "w": spice_value(params["w"]), "l": spice_value(params["l"]),
                "ng": int(params.get("ng", 1)), "m": int(params.get("m", 1)),
            })
        else:
            child = subckts[model]
            nodes = positional[1:-1]
            if len(nodes) != len(child["ports"]):
                raise SystemExit(f"slice: {words[0]} passes {len(nodes)} nets to {model}, which has {len(child['ports'])} ports")
            inner = {port: net(node) for port, node in zip(child["ports"], nodes)}
            more_devices, more_units = flatten(subckts, model, inner, f"{prefix}{words[0].lower()}_")
            devices += more_devices
            units += more_units
    return devices, units


# Kit cells

class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"slice: the kit has no PCell {name}")
            self.cache[key] = cell
        return self.cache[key]

    def shapes(self, cell, layer):
        index = self.layout.find_layer(LAYERS[layer], 0)
        if index is None:
            return []
        return [item.shape().bbox().transformed(item.trans()) for item in cell.begin_shapes_rec(index)
                if not item.shape().is_text()]


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, shape, purpose=0):
        self.cell.shapes(self.layout.layer(LAYERS[layer], purpose)).insert(shape)

    def place(self, child, trans):
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    def label(self, layer, text, x, y, shape=None):
        self.cell.shapes(self.layout.layer(LAYERS[layer], TEXT)).insert(db.Text(text, db.Trans(um(x), um(y))))
        if shape is not None:
            self.rect(layer, shape, PIN)


# Unit array

def side_columns(count):
    """P and N by column, each side the other's image through the centre, so both share one
    centroid and both sides see the dummy ring at one edge. Most columns go in pairs, because each
    boundary between a P and an N column couples the two top plates."""
    pattern = "pnnppnnpnppnnppn"
    return [pattern[column % len(pattern)] for column in range(count)]


def split_groups(slots, size, column_sum, pair_sum):
    """Groups of slots whose centroid is the array's centre, spread as widely as the search allows."""
    if not slots:
        return []
    first, rest = slots[0], slots[1:]
    options = []
    for others in itertools.combinations(rest, size - 1):
        group = (first, *others)
        if sum(c for c, _ in group) == column_sum and sum(q for _, q in group) == pair_sum:
            spread = sum(math.hypot(a[0] - b[0], 2 * (a[1] - b[1])) for a, b in itertools.combinations(group, 2))
            options.append((-spread, group))
    for _, group in sorted(options):
        remaining = [slot for slot in rest if slot not in group]
        found = split_groups(remaining, size, column_sum, pair_sum)
        if found is not None:
            return [group] + found
    return None


def plan_array(units):
    tops = sorted({top for top, _ in units})
    if len(tops) != 2:
        raise SystemExit(f"slice: expected two top plates, found {tops}")
    top_of = {"p": "topp" if "topp" in tops else tops[0], "n": "topn" if "topn" in tops else tops[1]}
    columns, rows = 16, 8
    pair_rows = rows // 2
    sides = side_columns(columns)
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    nets = {}
    for side in "pn":
        counts = defaultdict(int)
        for top, bottom in units:
            if top == top_of[side]:
                counts[bottom] += 1
        groups = sorted((net for net, count in counts.items() if count == 8), key=natural)
        singles = sorted((net for net, count in counts.items() if count == 1), key=natural)
        if len(groups) * 8 + len(singles) != 64 or len(groups) != 7:
            raise SystemExit(f"slice: side {side} is not 7 groups of 8 and 8 units: {dict(counts)}")
        nets[side] = (groups, singles)

    # Plan the P side; the N side is its image through the centre
    slots = [(column, pair) for column in range(columns) if sides[column] == "p" for pair in range(pair_rows)]

    def distance(slot):
        return math.hypot(slot[0] - centre[0], 2 * slot[1] + 0.5 - centre[1])
    slots.sort(key=lambda slot: (distance(slot), slot))

    # Put the single units in the four pair slots nearest the centre whose centroid is the centre,
    # because only then can the groups around them have theirs there too. Two pair slots at most
    # share a column, so that every column's straps fit under its plates.
    column_sum, pair_sum = round(4 * centre[0]), 2 * (pair_rows - 1)
    inner = min((combination for combination in itertools.combinations(slots[:12], 4)
                 if sum(c for c, _ in combination) == column_sum and sum(q for _, q in combination) == pair_sum
                 and max(Counter(c for c, _ in combination).values()) <= 2),
                key=lambda combination: (sum(distance(slot) for slot in combination), combination))
    plan = {}
    for index, slot in enumerate(sorted(inner, key=lambda slot: (distance(slot), slot))):
        plan[(slot[0], 2 * slot[1])] = ("single", 2 * index)
        plan[(slot[0], 2 * slot[1] + 1)] = ("single", 2 * index + 1)

    # Split the rest into groups of four pair slots centred on the array
    rest = sorted((slot for slot in slots if slot not in inner), key=lambda slot: (-distance(slot), slot))
    found = split_groups(rest, 4, column_sum, pair_sum)
    if found is None:
        raise SystemExit("slice: no split of the groups has its centroid on the centre")
    for index, group in enumerate(found):
        for column, pair in group:
            plan[(column, 2 * pair)] = ("group", index)
            plan[(column, 2 * pair + 1)] = ("group", index)

    placement = {}
    for (column, row), (kind, index) in plan.items():
        for side, position in (("p", (column, row)), ("n", (columns - 1 - column, rows - 1 - row))):
            groups, singles = nets[side]
            placement[position] = (side, groups[index] if kind == "group" else singles[index])
    return placement, sides, top_of, columns, rows


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def draw_array(kit, drawing, units):
    placement, sides, top_of, columns, rows = plan_array(units)
    unit = kit.cell("cmim", w=f"{UNIT_UM}u", l=f"{UNIT_UM}u")

    def x_of(column):
        return (column + 1.5) * PITCH_X

    def y_of(row):
        return (row + 1.5) * PITCH_Y

    # Place active and dummy units
    for column in range(-1, columns + 1):
        for row in range(-1, rows + 1):
            drawing.place(unit, db.Trans(um(x_of(column) - UNIT_UM / 2), um(y_of(row) - UNIT_UM / 2)))

    # Join the dummy ring on TopMetal1 and Metal5 and short its plates
    left, right, bottom, top = x_of(-1), x_of(columns), y_of(-1), y_of(rows)
    for layer, half in (("TopMetal1", STRIP_HALF), ("Metal5", PLATE_HALF)):
        drawing.rect(layer, box(left - half, bottom - half, right + half, bottom + half))
        drawing.rect(layer, box(left - half, top - half, right + half, top + half))
        drawing.rect(layer, box(left - half, bottom - half, left + half, top + half))
        drawing.rect(layer, box(right - half, bottom - half, right + half, top + half))
    for column in (0, columns // 2, columns - 2):
        x = (x_of(column) + x_of(column + 1)) / 2
        for y in (bottom, top):
            drawing.rect("TopVia1", box(x - 0.21, y - 0.21, x + 0.21, y + 0.21))

    # Draw the top-plate comb fingers, one strip per column
    spine_y = {"p": y_of(rows - 1) + 0.1, "n": y_of(0) - 0.1}
    for column in range(columns):
        side = sides[column]
        x = x_of(column)
        drawing.rect("TopMetal1", box(x - STRIP_HALF, y_of(0) - STRIP_HALF, x + STRIP_HALF, y_of(rows - 1) + STRIP_HALF))
        y = spine_y[side]
        drawing.rect("TopMetal1", box(x - VIA2_PAD_HALF, y - VIA2_PAD_HALF, x + VIA2_PAD_HALF, y + VIA2_PAD_HALF))
        drawing.rect("TopVia2", box(x - 0.45, y - 0.45, x + 0.45, y + 0.45))

    # Draw both spines on TopMetal2 across the whole array, so that they match
    spines = {}
    for side in "pn":
        y = spine_y[side]
        spines[side] = (x_of(0) - 1.0, y, x_of(columns - 1) + 1.0)
        drawing.rect("TopMetal2", box(x_of(0) - 1.0, y - 1.0, x_of(columns - 1) + 1.0, y + 1.0))

    # Drop every bottom plate to its net's Metal4 strap
    straps = defaultdict(list)
    for column in range(columns):
        nets = sorted({net for (c, _), (_, net) in placement.items() if c == column}, key=natural)
        if len(nets) > 6:
            raise SystemExit(f"slice: column {column} needs {len(nets)} straps, more than fit under a plate")
        # Spread the straps over the plate, to keep their coupling to each other low
        pitch = min(STRAP_PITCH_MAX, 2 * STRAP_REACH / max(len(nets) - 1, 1))
        offset = {net: (index - (len(nets) - 1) / 2) * pitch for index, net in enumerate(nets)}
        for net in nets:
            x = x_of(column) + offset[net]
            ys = [y_of(row) for (c, row), (_, name) in placement.items() if c == column and name == net]
            for y in ys:
                drawing.rect("Via4", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
            straps[net].append((x, min(ys), max(ys), sides[column]))

    # Collect each net's straps on Metal3 beyond the dummy ring, with its pin at the right edge
    pins = {}
    edge = right + PLATE_HALF + 2.0
    order = {side: sorted({net for net, runs in straps.items() if runs[0][3] == side}, key=natural) for side in "pn"}
    for side in "pn":
        for index, net in enumerate(order[side]):
            if side == "p":
                y = top + PLATE_HALF + 1.0 + index * COLLECTOR_PITCH
            else:
                y = bottom - PLATE_HALF - 1.0 - index * COLLECTOR_PITCH
            xs = []
            for x, low, high, _ in straps[net]:
                if side == "p":
                    drawing.rect("Metal4", box(x - 0.1, low - 0.15, x + 0.1, y + 0.15))
                else:
                    drawing.rect("Metal4", box(x - 0.1, y - 0.15, x + 0.1, high + 0.15))
                drawing.rect("Via3", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
                xs.append(x)
            half = COLLECTOR_WIDTH / 2
            drawing.rect("Metal3", box(min(xs) - 0.2, y - half, edge, y + half))
            pins[net] = ("Metal3", edge - 0.3, y, box(edge - 0.6, y - half, edge, y + half))
    extent = {"left": left - PLATE_HALF, "right": edge, "bottom": bottom - PLATE_HALF - 1.0 - 15 * COLLECTOR_PITCH,
              "top": top + PLATE_HALF + 1.0 + 15 * COLLECTOR_PITCH, "middle": (bottom + top) / 2}
    return spines, top_of, pins, extent


# Comparator rows

# Each row lists its devices from the axis outwards on the left; the right holds their partners.
# A device drawn on both sides is halved.
ROWS = [
    {"kind": "nmos", "gate": "above", "devices": ["xinn", "xinp", "xtail", "xswn"]},
    {"kind": "nmos", "gate": "above", "devices": ["xlan", "xbaan", "xbaar", "xbabn", "xckbn", "xckan", "xtailb",
                                                   "xsetm", "xsetn", "xresetf"]},
    {"kind": "pmos", "gate": "below", "devices": ["xlap", "xrap", "xrdp", "xbaap", "xbabp", "xckap", "xckbp", "xsetp",
                                                   "xsetq"]},
]
PARTNERS = {
    "xinn": "xinn", "xinp": "xinp", "xtail": "xtail", "xtailb": "xtailb", "xswn": "xswp", "xckbn": "xckbn",
    "xckan": "xckan",
    "xckbp": "xckbp", "xckap": "xckap", "xlan": "xlbn", "xbaan": "xbban", "xbabn": "xbbbn", "xlap": "xlbp",
    "xrap": "xrbp", "xrdp": "xrdn", "xbaar": "xbbar", "xbaap": "xbbap", "xbabp": "xbbbp",
    "xsetn": "xresetn", "xsetm": "xresetm", "xresetf": "xsetf", "xsetp": "xresetp", "xsetq": "xresetq",
}
ROW_HEIGHT = {"nmos": 4.0, "pmos": 2.0}
ROW_GAP = [1.3, 1.9]
SLOT_BASE = 0.35
INNER_EDGE = 0.4   # far enough off the axis that the first devices' tracks and their images share a slot
SLOT_PITCH = [0.9, 0.45, 0.45]
WIRE = 0.2
WIRE_SPACE = 0.22
CORE_HALF = 4.0
BARS = (-1.45, -2.65)
SHIELDS = (-0.85, -3.25)
CLUSTER_GAP = 8.0


def fingers(width, largest):
    """Finger count that keeps fingers within the row's height and on the 10 nm grid."""
    nm = round(width * 1e9)
    count = max(1, math.ceil(width * 1e6 / largest - 1e-9))
    while nm % count or (nm // count) % 10:
        count += 1
        if count > 64:
            raise SystemExit(f"slice: no finger count puts {width * 1e6:.3f} um on the 10 nm grid")
    return count


def halves(device, suffix):
    total_nm = round(device["w"] * device["m"] * 1e9)
    if total_nm % 20:
        raise SystemExit(f"slice: cannot halve {device['name']} on the 10 nm grid")
    return dict(device, name=device["name"] + suffix, w=total_nm / 2 * 1e-9, m=1)


def overlaps(a, b, clearance):
    return a[0] < b[2] + clearance and b[0] < a[2] + clearance and a[1] < b[3] + clearance and b[1] < a[3] + clearance


class Comparator:
    """The comparator and top-plate switches in three mirrored rows, wired over the devices."""

    def __init__(self, kit, layout, devices, bar_nets):
        self.kit = kit
        self.layout = layout
        self.cell = layout.create_cell("slice_core")
        self.draw = Drawing(layout, self.cell)
        self.bar_nets = bar_nets
        self.by_role = {}
        for device in devices:
            expected = "vss" if device["model"] == "sg13_lv_nmos" else "vdd"
            if device["b"] != expected:
                raise SystemExit(f"slice: {device['name']} has its bulk on {device['b']}, not {expected}")
            self.by_role[device["name"].split("_")[-1]] = device
        roles = {role for row in ROWS for role in row["devices"]} | set(PARTNERS.values())
        if set(self.by_role) != roles:
            raise SystemExit(f"slice: the comparator's devices {sorted(set(self.by_role) ^ roles)} have no place in the rows")
        self.mirror = {}
        for role, partner in PARTNERS.items():
            for terminal in "dgs":
                a, b = self.by_role[role][terminal], self.by_role[partner][terminal]
                if a != b:
                    self.mirror[a], self.mirror[b] = b, a
        self.tracks = defaultdict(list)      # net: [(row, y, x1, x2, strip xs)]
        self.gates = []                      # (row, net, x1, x2, y, contact xs, side)
        self.bar_points = defaultdict(list)
        self.metal2 = []                     # drawn or kept shapes: (box, net)
        self.metal3 = []
        self.buses = []
        self.labels = {}

    # Devices

    def device_cell(self, device, largest):
        total = device["w"] * device["m"]
        count = fingers(total, largest)
        kind = "nmos" if device["model"] == "sg13_lv_nmos" else "pmos"
        cell = self.kit.cell(kind, w=f"{total * 1e6:.3f}u", l=f"{device['l'] * 1e6:.3f}u", ng=count)
        return cell, total * 1e6 / count

    def footprint(self, cell):
        return max(shape.right for shape in self.kit.shapes(cell, "Activ")) / 1000

    def place(self, row, device, x, base, mirrored, gate_side):
        """Place a device with its active's inner edge at x; mirrored devices grow to the left."""
        cell, finger = self.device_cell(device, ROW_HEIGHT[row["kind"]])
        width = self.footprint(cell)
        x0 = -x if mirrored else x
        trans = db.Trans(db.Trans.M90, um(x0), um(base)) if mirrored else db.Trans(um(x0), um(base))
        self.draw.place(cell, trans)
        sign = -1 if mirrored else 1

        strips = sorted({(shape.left + shape.right) / 2000 for shape in self.kit.shapes(cell, "Metal1")})
        for index, strip in enumerate(strips):
            net = device["s"] if index % 2 == 0 else device["d"]
            self.strips.append((net, x0 + sign * strip, finger))

        # Gate bar and its contacts
        gates = sorted({(shape.left + shape.right) / 2000 for shape in self.kit.shapes(cell, "GatPoly")})
        xs = [x0 + sign * gate for gate in gates]
        left, right = min(xs), max(xs)
        if gate_side == "above":
            y1, y2 = base + finger + 0.18, base + finger + 0.48
        else:
            y1, y2 = base - 0.48, base - 0.18
        middle = (y1 + y2) / 2
        self.draw.rect("GatPoly", box(left - 0.15, y1, right + 0.15, y2))
        for gate_x in xs:
            self.draw.rect("Cont", box(gate_x - 0.08, middle - 0.08, gate_x + 0.08, middle + 0.08))
        line = (min(left - 0.13, (left + right) / 2 - 0.2), middle - 0.13, max(right + 0.13, (left + right) / 2 + 0.2), middle + 0.13)
        self.draw.rect("Metal1", box(*line))
        self.gates.append((row["index"], device["g"], line[0], line[2], middle, xs, 1 if gate_side == "above" else -1))
        return width

    def tap(self, kind, x, base, height):
        """A substrate or well tap as tall as its row, with its inner edge at x (negative x grows left)."""
        size = 0.78 if kind == "ptap1" else 1.0
        cell = self.kit.cell(kind, w=f"{size}u", l=f"{height}u")
        left = x - size if x < 0 else x
        self.draw.place(cell, db.Trans(um(left), um(base)))
        net = "vss" if kind == "ptap1" else "vdd"
        self.strips.append((net, left + size / 2, height))
        return size

    # Rows

    def build_rows(self):
        base = 0.0
        self.rows = []
        for index, row in enumerate(ROWS):
            row = dict(row, index=index, base=base)
            self.strips = []
            x = INNER_EDGE
            for role in row["devices"]:
                partner = PARTNERS[role]
                if partner == role:
                    left, right = halves(self.by_role[role], "l"), halves(self.by_role[role], "r")
                else:
                    left, right = self.by_role[role], self.by_role[partner]
                # The input pair takes its gates from the bars below the row
                gate_side = "below" if left["g"] in self.bar_nets else row["gate"]
                width = self.place(row, left, x, base, True, gate_side)
                self.place(row, right, x, base, False, gate_side)
                x += width + DEVICE_GAP
            tap = "ptap1" if row["kind"] == "nmos" else "ntap1"
            self.tap(tap, -x, base, ROW_HEIGHT[row["kind"]])
            x += self.tap(tap, x, base, ROW_HEIGHT[row["kind"]]) + 0.3
            row["half"] = x
            row["strips"] = self.strips
            self.rows.append(row)
            if row["kind"] == "pmos":
                self.draw.rect("NWell", box(-x - 0.1, base - 0.4, x + 0.1, base + ROW_HEIGHT["pmos"] + 0.4))
            if index + 1 < len(ROWS):
                base += ROW_HEIGHT[row["kind"]] + ROW_GAP[index]
        self.top = base + ROW_HEIGHT[ROWS[-1]["kind"]] + 0.6

    # Wiring

    def free(self, layer_list, shape, net, clearance=WIRE_SPACE):
        return all(other_net == net or not overlaps(shape, other, clearance) for other, other_net in layer_list)

    def assign_slots(self, row):
        """One Metal2 track per net and row over the devices, on the lowest slot that fits."""
        base = row["base"]
        by_net = defaultdict(list)
        for net, x, finger in row["strips"]:
            by_net[net].append((x, finger))
        for gate in self.gates:
            if gate[0] == row["index"]:
                self.metal2.append(((gate[2], gate[4] - 0.13, gate[3], gate[4] + 0.13), ("kept", gate[1])))

        # Split a net's strips into a cluster on each side
        clusters = []
        for net, points in by_net.items():
            if net in self.bar_nets:
                continue
            points = sorted(points)
            group = [points[0]]
            for point in points[1:]:
                if point[0] - group[-1][0] > CLUSTER_GAP:
                    clusters.append((net, group))
                    group = []
                group.append(point)
            clusters.append((net, group))

        # Give the pair drains one span each, the same for both
        drains = {self.by_role["xinp"]["d"], self.by_role["xinn"]["d"]}
        if row["index"] == 0:
            merged = [(net, [point for other, group in clusters if other == net for point in group]) for net in drains]
            clusters = [item for item in clusters if item[0] not in drains] + merged
            quad = [x for net, group in merged for x, _ in group]

        def span(net, points):
            x1, x2 = min(x for x, _ in points) - 0.2, max(x for x, _ in points) + 0.2
            if net in drains and row["index"] == 0:
                x1, x2 = min(quad) - 0.2, max(quad) + 0.2
            if x2 - x1 < 0.8:
                middle = (x1 + x2) / 2
                x1, x2 = middle - 0.4, middle + 0.4
            return x1, x2

        def image(item):
            net, points = item
            xs = sorted(round(-x, 3) for x, _ in points)
            for other in clusters:
                if other[0] == self.mirror.get(net, net) and sorted(round(x, 3) for x, _ in other[1]) == xs:
                    return other
            return None

        # Put each cluster and its mirror image on the lowest slot free for both. In the pair's row the
        # drain tracks go between two tail tracks, so that both couple to the tail alike.
        order = sorted(clusters, key=lambda item: -(max(x for x, _ in item[1]) - min(x for x, _ in item[1])))
        if row["index"] == 0:
            first = [self.by_role["xinp"]["s"], self.by_role["xinp"]["d"], self.by_role["xinn"]["d"]]
            order.sort(key=lambda item: first.index(item[0]) if item[0] in first else len(first))
        done = []
        for item in order:
            if any(item is other for other in done):
                continue
            partner = image(item)
            group = [item]
            if partner is not None and partner is not item:
                (a1, a2), (b1, b2) = span(*item), span(*partner)
                if a2 + WIRE_SPACE < b1 or b2 + WIRE_SPACE < a1:
                    group.append(partner)
            highest = min(finger for _, points in group for _, finger in points) - 0.2
            if row["gate"] == "below":
                # Short devices reach their tracks over the free row height above them
                highest = ROW_HEIGHT[row["kind"]] - 0.2
            slot = SLOT_BASE
            while True:
                if slot > highest + 1e-9:
                    raise SystemExit(f"slice: no track fits {item[0]} in comparator row {row['index']}")
                y = base + slot
                shapes = [((*span(net, points), y - WIRE / 2, y + WIRE / 2), net) for net, points in group]
                shapes = [((x1, y1, x2, y2), net) for (x1, x2, y1, y2), net in shapes]
                if all(self.free(self.metal2, shape, net) for shape, net in shapes):
                    break
                slot += SLOT_PITCH[row["index"]]
            for (shape, net), (_, points) in zip(shapes, group):
                self.metal2.append((shape, net))
                self.draw.rect("Metal2", box(*shape))
                for x, finger in points:
                    self.draw.rect("Metal1", box(x - 0.125, y - 0.145, x + 0.125, y + 0.145))
                    if y + 0.145 > base + finger:
                        self.draw.rect("Metal1", box(x - 0.08, base + finger / 2, x + 0.08, y))
                    self.draw.rect("Via1", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
                self.tracks[net].append((row["index"], y, shape[0], shape[2], [x for x, _ in points]))
            done += group

        # Draw the second tail track over the pair
        if row["index"] == 0:
            tail = self.by_role["xinp"]["s"]
            y = base + max(run[1] - base for net in drains for run in self.tracks[net] if run[0] == 0) + SLOT_PITCH[0]
            shape = (min(quad) - 0.2, y - WIRE / 2, max(quad) + 0.2, y + WIRE / 2)
            if y - base > ROW_HEIGHT["nmos"] - 0.2 or not self.free(self.metal2, shape, tail):
                raise SystemExit("slice: no room for the second tail track over the input pair")
            self.metal2.append((shape, tail))
            self.draw.rect("Metal2", box(*shape))
            for net, x, _ in row["strips"]:
                if net == tail and shape[0] < x < shape[2]:
                    self.draw.rect("Metal1", box(x - 0.125, y - 0.145, x + 0.125, y + 0.145))
                    self.draw.rect("Via1", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))

    def anchors(self, net):
        """Places where a net's riser can land: its tracks and its gate lines."""
        found = []
        for row, y, x1, x2, xs in self.tracks[net]:
            found.append(("track", y, x1, x2, sorted(xs), 0))
        for row, gate_net, x1, x2, y, xs, side in self.gates:
            if gate_net == net and net not in self.bar_nets:
                found.append(("gate", y, x1, x2, sorted(xs), side))
        return found

    def riser_choices(self, anchor, target):
        _, _, x1, x2, _, _ = anchor
        first, last = math.ceil((x1 + 0.15) / 0.05 - 1e-6), math.floor((x2 - 0.15) / 0.05 + 1e-6)
        return sorted((round(step * 0.05, 3) for step in range(first, last + 1)), key=lambda x: (abs(x - target), x))

    def fits(self, net, layer_list, shape, plan, across=False):
        """A shape clears every other net's, and meets its own net's either on one line or at spacing."""
        for other, other_net in layer_list + plan:
            if not overlaps(shape, other, WIRE_SPACE) or other_net == ("kept", net):
                continue
            if other_net != net:
                return False
            if across:
                if abs(other[1] - shape[1]) > 1e-6 or abs(other[3] - shape[3]) > 1e-6:
                    return False
            elif abs(other[0] - shape[0]) > 1e-6 or abs(other[2] - shape[2]) > 1e-6:
                return False
        return True

    def riser(self, anchor, x, y_end):
        y = anchor[1]
        low, high = min(y, y_end) - 0.15, max(y, y_end) + 0.15
        if high - low < 0.75:
            high = low + 0.75
        shape = (x - WIRE / 2, low, x + WIRE / 2, high)
        pad = None
        if anchor[0] == "gate":
            # Turn the gate's Metal2 pad away from the devices, into the gap between rows
            side = anchor[5]
            pad = (x - 0.13, min(y - 0.15 * side, y + 0.45 * side), x + 0.13, max(y - 0.15 * side, y + 0.45 * side))
        return shape, pad

    def clear_of_core(self, net, bus):
        """The decision latch's buses keep off the latch and the pair, whose nodes they would kick as dec switches."""
        if net.split("_")[-1] not in ("dec", "decb"):
            return True
        core = (-CORE_HALF, self.rows[0]["base"], CORE_HALF, self.rows[2]["base"] + ROW_HEIGHT["pmos"] + 0.3)
        return not overlaps(bus, core, 0)

    def plan_edge(self, net, a, b, plan3, plan2, plan4, left=False):
        """Risers and a bus that join two anchors, or None; with left, only on the left half or on the axis."""
        middle_x = ((a[2] + a[3]) / 2 + (b[2] + b[3]) / 2) / 2

        def choices(anchor, target):
            found = self.riser_choices(anchor, target)
            return [x for x in found if x <= -0.3 or abs(x) < 1e-6] if left else found

        def accept(pieces):
            for layer, shape in pieces:
                if shape is None:
                    continue
                existing, plan = {3: (self.metal3, plan3), 2: (self.metal2, plan2), 4: (self.buses, plan4)}[layer]
                if not self.fits(net, existing, shape, plan, layer == 4):
                    return False
            return True

        # Gate risers leave their lines away from the devices, so that the devices' own tracks stay reachable
        def outward(anchor, y):
            return anchor[0] != "gate" or (y - anchor[1]) * anchor[5] >= 0

        # One straight riser where both anchors share an x
        common = sorted(set(choices(a, middle_x)) & set(choices(b, middle_x)), key=lambda x: abs(x - middle_x))
        if not (outward(a, b[1]) and outward(b, a[1])):
            common = []
        for x in common:
            shape, pad_a = self.riser(a, x, b[1])
            _, pad_b = self.riser(b, x, a[1])
            if accept([(3, shape), (2, pad_a), (2, pad_b)]):
                return [(3, shape), (2, pad_a), (2, pad_b)], [(x, a), (x, b)], []

        # Otherwise a riser at each and a Metal4 bus between them
        low, high = sorted((a[1], b[1]))
        buses = [low + step * 0.15 for step in range(int((high - low) / 0.15) + 1)]
        buses.sort(key=lambda y: abs(y - (low + high) / 2))
        buses += [low - step * 0.15 for step in range(1, int((low + 0.5) / 0.15))]
        buses += [high + step * 0.15 for step in range(1, int((self.top + 1.0 - high) / 0.15))]
        target_a, target_b = (b[2] + b[3]) / 2, (a[2] + a[3]) / 2
        for bus_y in buses:
            if not (outward(a, bus_y) and outward(b, bus_y)):
                continue
            for xa in choices(a, target_a)[:40]:
                riser_a, pad_a = self.riser(a, xa, bus_y)
                if not accept([(3, riser_a), (2, pad_a)]):
                    continue
                for xb in choices(b, target_b)[:40]:
                    riser_b, pad_b = self.riser(b, xb, bus_y)
                    bus = (min(xa, xb) - 0.15, bus_y - WIRE / 2, max(xa, xb) + 0.15, bus_y + WIRE / 2)
                    if bus[2] - bus[0] < 0.75:
                        bus = ((xa + xb) / 2 - 0.375, bus[1], (xa + xb) / 2 + 0.375, bus[3])
                    if not accept([(3, riser_b), (2, pad_b), (4, bus)]) or not self.clear_of_core(net, bus):
                        continue
                    if overlaps(riser_a, riser_b, WIRE_SPACE) and abs(xa - xb) > 1e-6:
                        continue
                    pieces = [(3, riser_a), (2, pad_a), (3, riser_b), (2, pad_b), (4, bus)]
                    return pieces, [(xa, a), (xb, b)], [(xa, bus_y), (xb, bus_y)]
        return None

    def route(self, net, mirror=None):
        """Join a net's anchors along a spanning tree, each edge by its own riser pair and bus."""
        anchors = self.anchors(net)
        if len(anchors) < 2:
            return None
        stores = {3: self.metal3, 2: self.metal2, 4: self.buses}

        def flip(pieces, lands, vias):
            return ([(layer, None if shape is None else (-shape[2], shape[1], -shape[0], shape[3])) for layer, shape in pieces],
                    [(-x, anchor) for x, anchor in lands], [(-x, y) for x, y in vias])

        def ours(lands):
            return all(any(kind == anchor[0] and abs(y - anchor[1]) < 1e-6 and anchor[2] < x < anchor[3] for anchor in anchors)
                       for x, (kind, y) in lands)

        def fitting(pieces, plans):
            return all(shape is None or self.fits(net, stores[layer], shape, plans[layer], layer == 4) for layer, shape in pieces)

        # Copy the mirror net's wiring, moving a bus that meets the mirror net's own to a free height
        if mirror is not None:
            pieces, lands, vias = flip(mirror["pieces"], mirror["lands"], mirror["vias"])
            if ours(lands):
                empty = {2: [], 3: [], 4: []}
                guards = []
                for index, (layer, shape) in enumerate(pieces):
                    if layer != 4 or self.fits(net, self.buses, shape, [], True):
                        continue
                    y = (shape[1] + shape[3]) / 2
                    ends = [x for x, via_y in vias if abs(via_y - y) < 1e-6 and shape[0] < x < shape[2]]
                    # Move the decision latch's crossing far, so that dec and decb do not run side by side.
                    # The latch nodes' crossing stays close, where both see the same neighbours.
                    steps = (1, -1, 2, -2, 3, -3, 4, -4)
                    if net.split("_")[-1] in ("dec", "decb"):
                        steps = (6, -6, 5, -5, 4, -4, 3, -3, 2, -2, 1, -1)
                    for step in steps:
                        moved_y = y + step * 0.15
                        bus = (shape[0], moved_y - WIRE / 2, shape[2], moved_y + WIRE / 2)
                        stretched = {}
                        for other_index, (other_layer, riser) in enumerate(pieces):
                            middle = (riser[0] + riser[2]) / 2 if riser else None
                            if other_layer == 3 and any(abs(middle - x) < 1e-6 for x in ends) and riser[1] <= y <= riser[3]:
                                stretched[other_index] = (riser[0], min(riser[1], moved_y - 0.15), riser[2], max(riser[3], moved_y + 0.15))
                        if self.fits(net, self.buses, bus, [], True) and all(self.fits(net, self.metal3, riser, [], False) for riser in stretched.values()):
                            pieces[index] = (4, bus)
                            for other_index, riser in stretched.items():
                                pieces[other_index] = (3, riser)
                            vias = [(x, moved_y) if abs(via_y - y) < 1e-6 and any(abs(x - end) < 1e-6 for end in ends) else (x, via_y)
                                    for x, via_y in vias]
                            if net.split("_")[-1] not in ("dec", "decb"):
                                guards.append((min(shape[0], -shape[2]), min(y, moved_y), max(shape[2], -shape[0]), max(y, moved_y)))
                            break
                if fitting(pieces, empty):
                    wiring = self.commit(net, pieces, lands, vias)

                    # Keep other nets a track clear of the latch nodes' crossings. A later net beside the
                    # first crossing only couples into one latch node, which cki did at 10 mV of offset.
                    for x1, low, x2, high in guards:
                        for guard_y in (low - 0.45, high + 0.45):
                            self.buses.append(((x1, guard_y - WIRE / 2, x2, guard_y + WIRE / 2), ("kept", "guard")))
                    return wiring

        # Wire a net that is its own image on the left only, then mirror it
        image = sorted((round(-a[3], 3), round(-a[2], 3), round(a[1], 3), a[0]) for a in anchors)
        if net not in self.mirror and image == sorted((round(a[2], 3), round(a[3], 3), round(a[1], 3), a[0]) for a in anchors):
            subset = [a for a in anchors if (a[2] + a[3]) / 2 < 1e-6]
            found = self.spanning(net, subset, left=True)
            if found is not None:
                pieces, lands, vias = found
                crossing = any(abs(a[2] + a[3]) < 1e-6 for a in subset)
                if not crossing:
                    bridge = self.bridge(net, pieces)
                    if bridge is not None:
                        pieces, vias = pieces + [bridge[0]], vias + [bridge[1]]
                        crossing = True
                if crossing:
                    flipped = flip(pieces, lands, vias)
                    plans = {2: [], 3: [], 4: []}
                    for layer, shape in pieces:
                        if shape is not None:
                            plans[layer].append((shape, net))
                    if fitting(flipped[0], plans):
                        return self.commit(net, pieces + flipped[0], lands + flipped[1], vias + flipped[2])

        found = self.spanning(net, anchors)
        if found is None:
            raise SystemExit(f"slice: no riser and bus fit the comparator net {net}")
        return self.commit(net, *found)

    def spanning(self, net, anchors, left=False):
        def centre(anchor):
            return (anchor[2] + anchor[3]) / 2, anchor[1]

        def distance(a, b):
            (ax, ay), (bx, by) = centre(a), centre(b)
            return abs(ax - bx) + abs(ay - by)

        joined, rest = [anchors[0]], anchors[1:]
        plans = {2: [], 3: [], 4: []}
        pieces, lands, vias = [], [], []
        while rest:
            options = sorted(((distance(a, b), index, a, b) for index, b in enumerate(rest) for a in joined), key=lambda item: item[:2])
            for _, index, a, b in options:
                found = self.plan_edge(net, a, b, plans[3], plans[2], plans[4], left)
                if found:
                    break
            else:
                return None
            new_pieces, new_lands, new_vias = found
            for layer, shape in new_pieces:
                if shape is not None:
                    plans[layer].append((shape, net))
            pieces += new_pieces
            lands += [(x, (anchor[0], anchor[1])) for x, anchor in new_lands]
            vias += new_vias
            joined.append(b)
            rest.pop(index)
        return pieces, lands, vias

    def bridge(self, net, pieces):
        """A Metal4 bus from a riser of the left half's wiring over the axis, where its image joins it."""
        plans = [(shape, net) for layer, shape in pieces if layer == 4]
        candidates = []
        for layer, shape in pieces:
            if layer == 3:
                x = (shape[0] + shape[2]) / 2
                for step in range(int((shape[3] - shape[1] - 0.3) / 0.15 + 1e-6) + 1):
                    y = shape[1] + 0.15 + step * 0.15
                    candidates.append((abs(x), (x - 0.15, y - WIRE / 2, 0.15, y + WIRE / 2), (x, y)))
        for _, bus, via in sorted(candidates, key=lambda item: item[0]):
            mirrored = (-bus[2], bus[1], -bus[0], bus[3])
            if self.fits(net, self.buses, bus, plans, True) and self.fits(net, self.buses, mirrored, plans, True):
                return (4, bus), via
        return None

    def commit(self, net, pieces, lands, vias):
        layers = {2: ("Metal2", self.metal2), 3: ("Metal3", self.metal3), 4: ("Metal4", self.buses)}
        for layer, shape in pieces:
            if shape is None:
                continue
            name, store = layers[layer]
            self.draw.rect(name, box(*shape))
            store.append((shape, net))
        for x, (kind, y) in set((round(x, 3), anchor) for x, anchor in lands):
            self.draw.rect("Via2", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
            if kind == "gate":
                self.draw.rect("Via1", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        for x, y in set((round(x, 3), round(y, 3)) for x, y in vias):
            self.draw.rect("Via3", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        buses = [shape for layer, shape in pieces if layer == 4]
        if buses:
            bus = max(buses, key=lambda shape: shape[2] - shape[0])
            self.labels[net] = ("Metal4", (bus[0] + bus[2]) / 2, (bus[1] + bus[3]) / 2, bus)
        else:
            riser = next(shape for layer, shape in pieces if layer == 3)
            self.labels[net] = ("Metal3", (riser[0] + riser[2]) / 2, (riser[1] + riser[3]) / 2, riser)
        return {"pieces": pieces, "lands": [(x, anchor) for x, anchor in lands], "vias": vias}

    def build(self):
        self.build_rows()
        for row in self.rows:
            self.assign_slots(row)

        # Keep a riser free to take vss below the bars at the left tap, for the dummy ring
        vss = min((run for run in self.tracks["vss"] if run[0] == 0), key=lambda run: min(run[4]))
        x, y = min(vss[4]), vss[1]
        self.bottom = SHIELDS[1] - 0.6
        tie = (x - 0.15, self.bottom, x + 0.15, y + 0.15)
        self.metal3.append((tie, "vss"))
        self.draw.rect("Metal3", box(*tie))
        self.draw.rect("Via2", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        self.vss_tie = (x, self.bottom + 0.3)

        # Keep the way out of every narrow gate line free for its own net
        for row, net, x1, x2, y, xs, side in self.gates:
            if x2 - x1 < 1.0 and net not in self.bar_nets:
                x = round((x1 + x2) / 2 / 0.05) * 0.05
                self.metal3.append(((x - WIRE / 2, min(y, y + 0.6 * side) - 0.15, x + WIRE / 2, max(y, y + 0.6 * side) + 0.15), ("kept", net)))

        # Wire the nets, each mirror pair alike
        nets = {net for net in self.tracks} | {gate[1] for gate in self.gates}
        nets -= set(self.bar_nets)
        mirror = self.mirror
        critical = ["xa", "dp", "tail", "cki", "ckb", "ya", "outn", "ck", "dec", "vss", "vdd"]
        order = []
        for name in critical:
            order += sorted(net for net in nets if net.split("_")[-1] == name)
        order += sorted(nets - set(order), key=natural)
        done = set()
        for net in order:
            if net in done:
                continue
            wiring = self.route(net)
            done.add(net)
            other = mirror.get(net)
            if other and other not in done:
                self.route(other, wiring)
                done.add(other)
        for net, runs in self.tracks.items():
            if net not in self.labels:
                row, y, x1, x2, _ = runs[0]
                self.labels[net] = ("Metal2", (x1 + x2) / 2, y, (x1, y - WIRE / 2, x2, y + WIRE / 2))

        # Join the input gates and top-plate switches on two Metal2 bars
        for row, net, x1, x2, y, xs, _ in self.gates:
            if net in self.bar_nets:
                self.bar_points[net].append(((x1 + x2) / 2, y))
        for net, x, finger in self.rows[0]["strips"]:
            if net in self.bar_nets:
                self.bar_points[net].append((x, 0.0))
        vip, vin = self.bar_nets
        reach = self.rows[0]["half"] + 0.5
        self.bars = {}

        # Shield the upper bar from the pair's row and the lower bar from below, so that both bars have like neighbours
        x = self.vss_tie[0]
        for y in SHIELDS:
            self.draw.rect("Metal2", box(-reach, y - WIRE / 2, reach, y + WIRE / 2))
            self.draw.rect("Via2", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        for net, y in ((vin, BARS[0]), (vip, BARS[1])):
            self.draw.rect("Metal2", box(-reach, y - BAR_WIDTH / 2, reach, y + BAR_WIDTH / 2))
            for x, y_point in self.bar_points[net]:
                self.draw.rect("Metal1", box(x - 0.13, y - 0.2, x + 0.13, y_point))
                self.draw.rect("Via1", box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
            end = -reach if net == vip else reach
            self.draw.place(self.kit.cell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=1, vn_rows=1), db.Trans(um(end), um(y)))
            self.draw.place(self.kit.cell("via_stack", b_layer="Metal5", t_layer="TopMetal2", vn_columns=1, vn_rows=1), db.Trans(um(end), um(y)))
            for layer in ("Metal3", "Metal4"):
                self.draw.rect(layer, box(end - 0.3, y - 0.3, end + 0.3, y + 0.3))
            self.bars[net] = (end, y)
        return self


# Slice assembly

def build(schematic, gds_path):
    started = time.process_time()
    subckts = read_subckts(schematic)
    slice_ports = subckts["slice"]["ports"]
    devices, units = flatten(subckts, "slice")
    log(f"read {len(devices)} transistors and {len(units)} capacitor units")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("slice")
    kit = Kit(layout)
    drawing = Drawing(layout, top)

    # Draw the unit array
    spines, top_of, pins, extent = draw_array(kit, drawing, units)
    log(f"drew the unit array in {time.process_time() - started:.1f} s")

    # Find the comparator inputs, which are the two top plates
    gate_nets = {device["g"] for device in devices}
    bar_nets = (top_of["n"], top_of["p"])
    if not set(bar_nets) <= gate_nets:
        raise SystemExit("slice: no device has its gate on a top plate")
    core = Comparator(kit, layout, devices, bar_nets)
    core.build()
    log(f"drew the comparator and top switches in {time.process_time() - started:.1f} s")

    # Turn the core so that its bars face the array, centred on the array's middle
    middle = extent["middle"]
    right_edge = extent["left"] - 2.5
    dx = right_edge + core.bottom
    dy = middle
    turn = db.Trans(um(dx), um(dy)) * db.Trans.R90
    top.insert(db.CellInstArray(core.cell.cell_index(), turn))

    def to_slice(x, y):
        return dx - y, dy + x

    # Tie the dummy ring to vss on Metal4, below the bars
    vss_x, vss_y = to_slice(*core.vss_tie)
    ring_x = extent["left"] + PLATE_HALF
    drawing.rect("Via3", box(vss_x - 0.095, vss_y - 0.095, vss_x + 0.095, vss_y + 0.095))
    drawing.rect("Metal4", box(vss_x - 0.15, vss_y - 0.15, ring_x + 0.3, vss_y + 0.15))
    drawing.rect("Via4", box(ring_x - 0.095, vss_y - 0.095, ring_x + 0.095, vss_y + 0.095))

    # Run the top-plate wires on TopMetal2 from the spines to the bar ends, both on one line
    wire_x = sum(to_slice(*end)[0] for end in core.bars.values()) / 2
    for side, net in (("p", top_of["p"]), ("n", top_of["n"])):
        end_x, end_y = to_slice(*core.bars[net])
        spine_left, spine_y, _ = spines[side]
        drawing.rect("TopMetal2", box(wire_x - 1.0, spine_y - 1.0, spine_left + 0.5, spine_y + 1.0))
        drawing.rect("TopMetal2", box(min(wire_x, end_x) - 1.0, min(end_y, spine_y) - 1.0,
                                      max(wire_x, end_x) + 1.0, max(end_y, spine_y) + 1.0))
        drawing.label("TopMetal2", net, wire_x, spine_y)

    # Label every port in the top cell
    for net in slice_ports:
        if net in pins:
            layer, x, y, shape = pins[net]
            drawing.label(layer, net, x, y, shape)
        elif net in core.labels:
            layer, x, y, shape = core.labels[net]
            x, y = to_slice(x, y)
            corners = [to_slice(shape[0], shape[1]), to_slice(shape[2], shape[3])]
            drawing.label(layer, net, x, y, box(*corners[0], *corners[1]))
        else:
            raise SystemExit(f"slice: the port {net} is drawn nowhere")

    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    bbox = top.bbox()
    log(f"wrote {gds_path}, {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um, "
        f"in {time.process_time() - started:.1f} s of CPU time")
    return layout


def strip_wire_loads(cells_dir):
    """The slice's schematic without the estimated wire-load capacitors, which the layout replaces."""
    text = []
    for name in ("slice.sp", "dac_array.sp", "comparator.sp"):
        skipping = False
        for line in (cells_dir / name).read_text().splitlines():
            if line.startswith("*") and "wire load" in line.lower():
                skipping = True
                continue
            if line.lower().startswith(".ends"):
                skipping = False
            if skipping and line[:1].lower() == "c":
                continue
            text.append(line)
    return "\n".join(text) + "\n"


def picture(gds_path, png_path):
    """Render the layout with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds_path))
    view.load_layer_props(str(PDK / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    png_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png_path), 900, 640)
    log(f"wrote {png_path}")


def main():
    parser = argparse.ArgumentParser(description="Draw the comparator slice")
    parser.add_argument("--cells", default="cells", type=Path)
    parser.add_argument("--gds", default="build/gds/slice.gds", type=Path)
    parser.add_argument("--schematic", type=Path, help="also write the schematic without wire loads")
    parser.add_argument("--picture", type=Path, help="also render the layout to this PNG")
    args = parser.parse_args()
    schematic = strip_wire_loads(args.cells)
    if args.schematic:
        args.schematic.parent.mkdir(parents=True, exist_ok=True)
        args.schematic.write_text(schematic)
        log(f"wrote {args.schematic}")
    build(schematic, args.gds)
    if args.picture:
        picture(args.gds, args.picture)


if __name__ == "__main__":
    main()
