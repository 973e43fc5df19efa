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
COLLECTOR_PITCH = 0.9

# Comparator rows and channel
FINGER_MAX_UM = 5.0
DEVICE_GAP = 0.45
GATE_REACH = 0.4
CONTACT_SPACE = 0.35
TRACK_WIDTH = 0.2
TRACK_SPACE = 0.3
SUPPLY_WIDTH = 0.6
BAR_WIDTH = 0.3
TAP_SPACING = 18.0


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
    centroid and both sides see the dummy ring at one edge."""
    pattern = "pnnpnppn"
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
            drawing.rect("Metal3", box(min(xs) - 0.2, y - 0.15, edge, y + 0.15))
            pins[net] = ("Metal3", edge - 0.3, y, box(edge - 0.6, y - 0.15, edge, y + 0.15))
    extent = {"left": left - PLATE_HALF, "right": edge, "bottom": bottom - PLATE_HALF - 1.0 - 15 * COLLECTOR_PITCH,
              "top": top + PLATE_HALF + 1.0 + 15 * COLLECTOR_PITCH, "middle": (bottom + top) / 2}
    return spines, top_of, pins, extent


# Comparator rows

def fingers(width, given):
    """Finger count that keeps fingers under the row's height and on the 10 nm grid."""
    nm = round(width * 1e9)
    count = max(given, math.ceil(width * 1e6 / FINGER_MAX_UM - 1e-9))
    while nm % count or (nm // count) % 10:
        count += 1
        if count > 64:
            raise SystemExit(f"slice: no finger count puts {width * 1e6:.3f} um on the 10 nm grid")
    return count


def split_halves(device):
    """Two halves of a device that has no mirror partner, where both halves can be drawn."""
    total_nm = round(device["w"] * device["m"] * 1e9)
    half = total_nm // 2
    if total_nm % 20 or half < 1000:
        return None
    halves = []
    for suffix in ("l", "r"):
        halves.append(dict(device, name=device["name"] + suffix, origin=device["name"], w=half * 1e-9, m=1))
    return halves


def find_pairs(devices, left_nets, right_nets):
    """Mirror pairs by name, size and model, each ordered left first."""
    swaps = {"a": "b", "b": "a", "p": "n", "n": "p"}
    by_name = {device["name"]: device for device in devices}
    pairs, used = [], set()
    for device in devices:
        if device["name"] in used:
            continue
        name = device["name"]
        for index, char in enumerate(name):
            if char not in swaps:
                continue
            other = by_name.get(name[:index] + swaps[char] + name[index + 1:])
            if (other is None or other["name"] in used or other is device
                    or (other["model"], other["w"], other["l"], other["ng"], other["m"])
                    != (device["model"], device["w"], device["l"], device["ng"], device["m"])):
                continue
            pairs.append([device, other])
            used |= {device["name"], other["name"]}
            break
    singles = [device for device in devices if device["name"] not in used]

    # Give each pair its side from the nets already known to be left or right
    left, right = left_nets, right_nets
    undecided = list(pairs)
    for _ in range(len(pairs) + 1):
        progress = []
        for pair in undecided:
            scores = [sum((device[t] in left) - (device[t] in right) for t in "dgs") for device in pair]
            if scores[0] != scores[1]:
                if scores[1] > scores[0]:
                    pair.reverse()
                progress.append(pair)
                for device, side in ((pair[0], left), (pair[1], right)):
                    side |= {device[t] for t in "ds"} - {"vdd", "vss"}
        undecided = [pair for pair in undecided if pair not in progress]
        if not progress:
            break
    for pair in undecided:
        if pair[1]["name"] < pair[0]["name"]:
            pair.reverse()
    return pairs, singles


class Comparator:
    """Two mirrored rows of devices with one routing channel between them."""

    def __init__(self, kit, layout, devices, bar_nets):
        self.kit = kit
        self.layout = layout
        self.cell = layout.create_cell("slice_core")
        self.draw = Drawing(layout, self.cell)
        self.bar_nets = bar_nets
        self.terminals = defaultdict(list)
        self.bar_points = defaultdict(list)
        self.mirror = {}
        self.left_nets, self.right_nets = {bar_nets[0]}, {bar_nets[1]}
        for device in devices:
            expected = "vss" if device["model"] == "sg13_lv_nmos" else "vdd"
            if device["b"] != expected:
                raise SystemExit(f"slice: {device['name']} has its bulk on {device['b']}, not {expected}")
        self.nmos = [device for device in devices if device["model"] == "sg13_lv_nmos"]
        self.pmos = [device for device in devices if device["model"] == "sg13_lv_pmos"]

        # Count each net's steps from the input pair's drains
        self.level = {}
        frontier = {device["d"] for device in devices if device["g"] in bar_nets}
        step = 0
        while frontier:
            for net in frontier:
                self.level.setdefault(net, step)
            touching = [device for device in devices if {device[t] for t in "dgs"} & frontier]
            frontier = {device[t] for device in touching for t in "dgs"} - set(self.level) - {"vdd", "vss"} - set(bar_nets)
            step += 1
        for device in self.pmos:
            if {device[t] for t in "dgs"} & set(bar_nets):
                raise SystemExit(f"slice: {device['name']} is a PMOS on a top plate, which the rows cannot reach")

    def row_order(self, devices, first):
        """Left half of a row from the centre outwards; the right half is its mirror image."""
        found, singles = find_pairs(devices, self.left_nets, self.right_nets)
        pairs, drawn_singles = [], []

        # Split the input pair into a common-centroid quad, its vin halves inside
        for pair in found:
            if pair[0]["g"] in self.bar_nets:
                outer, inner = (split_halves(device) for device in pair)
                if outer is None or inner is None:
                    raise SystemExit(f"slice: cannot halve the input pair {pair[0]['name']}")
                pairs += [inner, outer]
            else:
                pairs.append(pair)
        for device in singles:
            halves = split_halves(device)
            if halves is None:
                drawn_singles.append(device)
            else:
                pairs.append(halves)

        # Order outwards by distance from the input pair's drains, the top-plate switches next to it
        def rank(pair):
            nets = {pair[0][t] for t in "dgs"}
            if pair[0]["g"] in self.bar_nets:
                return (0, 0)
            if nets & set(self.bar_nets):
                return (0, 1)
            level = min(self.level.get(net, 50) for net in nets - {"vdd", "vss"}) if nets - {"vdd", "vss"} else 50
            return (1 + level, first.index(pair[0].get("origin", pair[0]["name"])))

        pairs.sort(key=rank)
        for left, right in pairs:
            for terminal in "dgs":
                if left[terminal] != right[terminal]:
                    self.mirror[left[terminal]] = right[terminal]
                    self.mirror[right[terminal]] = left[terminal]
                else:
                    self.mirror.setdefault(left[terminal], left[terminal])
        return pairs, drawn_singles

    def active_width(self, cell):
        return max(shape.right for shape in self.kit.shapes(cell, "Activ")) / 1000

    def device_cell(self, device):
        count = fingers(device["w"] * device["m"], device["ng"])
        width = device["w"] * device["m"] / count
        kind = "nmos" if device["model"] == "sg13_lv_nmos" else "pmos"
        # The PCell's w is the total over its fingers
        total = device["w"] * device["m"] * 1e6
        return self.kit.cell(kind, w=f"{total:.3f}u", l=f"{device['l'] * 1e6:.3f}u", ng=count), width * 1e6

    def place_row(self, devices, pmos, base_y):
        """Place one row and return its half width."""
        pairs, singles = self.row_order(devices, [device["name"] for device in devices])
        placed = []
        tap = "ntap1" if pmos else "ptap1"
        tap_size = 1.0 if pmos else 0.78

        # Put the devices that have no partner on the axis, or else a tap there, and add a pair of
        # taps whenever the last is far behind
        last_tap = 0.0
        if singles:
            span = sum(self.active_width(self.device_cell(device)[0]) + GATE_REACH + CONTACT_SPACE + DEVICE_GAP
                       for device in singles)
            cursor = -span / 2 + DEVICE_GAP / 2
            for device in singles:
                cell, width = self.device_cell(device)
                placed.append((device, cell, width, cursor, False))
                cursor += self.active_width(cell) + GATE_REACH + CONTACT_SPACE + DEVICE_GAP
            x = span / 2 + DEVICE_GAP / 2
        else:
            self.tap(tap, -tap_size / 2, base_y, pmos)
            x = tap_size / 2 + DEVICE_GAP
        for pair in pairs + [None]:
            if pair is None or x - last_tap > TAP_SPACING:
                self.tap(tap, -x - tap_size, base_y, pmos)
                self.tap(tap, x, base_y, pmos)
                last_tap = x
                x += tap_size + DEVICE_GAP
            if pair is None:
                break
            cell, width = self.device_cell(pair[0])
            length = self.active_width(cell) + GATE_REACH + CONTACT_SPACE
            placed.append((pair[0], cell, width, -x - length, True))
            placed.append((pair[1], cell, width, x, False))
            x += length + DEVICE_GAP
        for device, cell, width, origin, mirrored in placed:
            self.draw_device(device, cell, width, origin, mirrored, pmos, base_y)
        return x

    def draw_device(self, device, cell, width, origin, mirrored, pmos, base_y):
        """Place a device; origin is the left end of its footprint."""
        active = self.active_width(cell)
        footprint = active + GATE_REACH + CONTACT_SPACE
        if mirrored:
            x0 = origin + footprint
        else:
            x0 = origin
        sign_x = -1 if mirrored else 1
        sign_y = -1 if pmos else 1
        y0 = base_y + width if pmos else base_y

        def to_block(x, y):
            return x0 + sign_x * x, y0 + sign_y * y

        rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                    (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirrored, pmos)]
        self.draw.place(cell, db.Trans(um(x0), um(y0)) * rotation)

        def rect(layer, x1, y1, x2, y2):
            ax, ay = to_block(x1, y1)
            bx, by = to_block(x2, y2)
            self.draw.rect(layer, box(ax, ay, bx, by))

        # Terminals on the source and drain strips
        strips = sorted({(shape.left, shape.right) for shape in self.kit.shapes(cell, "Metal1")})
        gates = sorted({(shape.left, shape.right) for shape in self.kit.shapes(cell, "GatPoly")})
        for index, (x1, x2) in enumerate(strips):
            x = (x1 + x2) / 2000
            net = device["s"] if index % 2 == 0 else device["d"]
            if net in self.bar_nets:
                rect("Metal1", x - 0.08, -0.1, x + 0.08, 0.2)
                self.bar_points[net].append(to_block(x, 0))
            else:
                # Widen the strip under its via to meet the minimum metal area
                rect("Metal1", x - 0.145, width - 0.42, x + 0.145, width)
                self.terminals[net].append((*to_block(x, width - 0.105), pmos))

        # Gate bar and contact, on the channel side or the bar side
        outside = device["g"] in self.bar_nets
        y1, y2 = (-0.48, -0.18) if outside else (width + 0.18, width + 0.48)
        contact_x = active + GATE_REACH
        rect("GatPoly", gates[0][0] / 1000, y1, contact_x + 0.15, y2)
        middle = (y1 + y2) / 2
        rect("Cont", contact_x - 0.08, middle - 0.08, contact_x + 0.08, middle + 0.08)
        rect("Metal1", contact_x - 0.16, middle - 0.16, contact_x + 0.16, middle + 0.16)
        if outside:
            self.bar_points[device["g"]].append(to_block(contact_x, middle))
        else:
            self.terminals[device["g"]].append((*to_block(contact_x, middle), pmos))

    def tap(self, kind, x, y, pmos):
        if kind == "ptap1":
            cell = self.kit.cell("ptap1", w="0.78u", l="0.78u")
            net = "vss"
        else:
            cell = self.kit.cell("ntap1", w="1u", l="1u")
            net = "vdd"
        size = 0.78 if kind == "ptap1" else 1.0
        self.draw.place(cell, db.Trans(um(x), um(y)))
        self.terminals[net].append((x + size / 2, y + 0.25 if pmos else y + size - 0.25, pmos))

    def build(self):
        kit, draw = self.kit, self.draw

        # Place the NMOS row with its taps
        nmos_half = self.place_row(self.nmos, False, 0.0)
        nmos_top = max(self.device_cell(device)[1] for device in self.nmos) + 0.48 + 0.5

        # Draw the PMOS row in a cell of its own, so that its terminals are known before the channel is
        core_drawing = self.draw
        row_cell = self.layout.create_cell("slice_pmos")
        self.draw = Drawing(self.layout, row_cell)
        pmos_half = self.place_row(self.pmos, True, 0.0)
        self.draw = core_drawing

        # Sort the nets into mirror pairs, nearest the input pair first, and the rest
        nets = {device[t] for device in self.nmos + self.pmos for t in "dgs"} | {"vdd", "vss"}
        nets -= set(self.bar_nets)
        pairs = sorted({tuple(sorted((net, self.mirror[net]), key=natural)) for net in nets
                        if self.mirror.get(net, net) != net},
                       key=lambda pair: (min(self.level.get(net, 50) for net in pair), natural(pair[0])))
        lone = sorted((net for net in nets if self.mirror.get(net, net) == net and net not in ("vdd", "vss")), key=natural)

        # A net whose terminals are not its mirror net's image, or its own, gets a track even about the axis
        def imaged(net):
            other = self.mirror.get(net, net)
            ours = sorted(round(x, 3) for x, _, _ in self.terminals[net])
            theirs = sorted(round(-x, 3) for x, _, _ in self.terminals[other])
            return ours == theirs

        def span(net):
            xs = [x for x, _, _ in self.terminals[net]]
            if not imaged(net):
                xs += [-x for x, _, _ in self.terminals[self.mirror.get(net, net)]]
                reach = max(abs(x) for x in xs)
                return -reach - 0.3, reach + 0.3
            return min(xs) - 0.3, max(xs) + 0.3

        # Fence every mirror pair with vss shields, so that both nets of a pair see the same neighbours,
        # and share one row between the two where their spans are apart. A shield between the two keeps
        # their coupling, which counts twice while the latch regenerates, off the pair.
        # Order the groups by their share of PMOS terminals, so that the stubs stay short
        def pmos_share(group):
            points = [pmos for net in group for _, _, pmos in self.terminals[net]]
            return sum(points) / len(points)

        groups = sorted([list(pair) for pair in pairs] + [[net] for net in lone], key=pmos_share)
        rows = [["vss"]]
        for group in groups:
            if len(group) == 1:
                rows.append(group)
                continue
            (a1, a2), (b1, b2) = span(group[0]), span(group[1])
            if rows[-1] not in (["vss"], [None]):
                rows.append([None])
            rows += [group] if a2 + TRACK_SPACE < b1 or b2 + TRACK_SPACE < a1 else [[group[0]], [None], [group[1]]]
            rows.append([None])
        rows.append(["vdd"])
        self.tracks, self.shields = {}, []
        y = nmos_top + 0.2
        for row in rows:
            half = (SUPPLY_WIDTH if row[0] in ("vdd", "vss") else TRACK_WIDTH) / 2
            for net in row:
                if net is None:
                    self.shields.append(y + half)
                else:
                    self.tracks[net] = (y + half, half)
            y += 2 * half + TRACK_SPACE
        pmos_base = y + 0.5 + 0.48 + 0.3

        # Place the PMOS row, mirrored in y so that its channel side faces down
        draw.place(row_cell, db.Trans(0, um(pmos_base)))
        for net, points in self.terminals.items():
            self.terminals[net] = [(x, y + pmos_base, True) if pmos else (x, y, False) for x, y, pmos in points]
        pmos_height = max(self.device_cell(device)[1] for device in self.pmos)
        half = max(pmos_half, nmos_half)
        draw.rect("NWell", box(-pmos_half - 0.3, pmos_base - 0.35, pmos_half + 0.3, pmos_base + max(pmos_height, 1.0) + 0.35))

        # Run every terminal straight to its track
        self.track_start = {}
        # Run the stubs of both nets of a pair to the far one of their rows, so that they match
        for net, points in self.terminals.items():
            track_y, track_half = self.tracks[net]
            partner = self.tracks.get(self.mirror.get(net, net), (track_y, 0))[0]
            for x, y, pmos in points:
                if pmos:
                    draw.place(kit.cell("via_stack", b_layer="Metal1", t_layer="Metal4", vn_columns=1, vn_rows=1), db.Trans(um(x), um(y)))

                    # Lengthen the inner pads into the row to meet the minimum metal area
                    for layer in ("Metal2", "Metal3"):
                        draw.rect(layer, box(x - 0.145, y - 0.1, x + 0.145, y + 0.5))
                    draw.rect("Metal4", box(x - 0.1, min(track_y, partner), x + 0.1, y))
                    draw.place(kit.cell("via_stack", b_layer="Metal3", t_layer="Metal4", vn_columns=1, vn_rows=1), db.Trans(um(x), um(track_y)))
                else:
                    draw.place(kit.cell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1), db.Trans(um(x), um(y)))
                    draw.rect("Metal2", box(x - 0.1, y, x + 0.1, max(track_y, partner)))
                    draw.place(kit.cell("via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1), db.Trans(um(x), um(track_y)))
            start, end = span(net)
            draw.rect("Metal3", box(start, track_y - track_half, end, track_y + track_half))
            self.track_start[net] = start

        # Run the shields past every track and strap them to vss at both ends
        shield_end = max(max(abs(self.track_start[net]) for net in self.tracks), half) + 0.6
        vss_y = self.tracks["vss"][0]
        for y in self.shields:
            draw.rect("Metal3", box(-shield_end, y - TRACK_WIDTH / 2, shield_end, y + TRACK_WIDTH / 2))
        if self.shields:
            for x in (-shield_end + 0.15, shield_end - 0.15):
                draw.rect("Metal2", box(x - 0.15, vss_y, x + 0.15, max(self.shields)))
                for y in [vss_y] + self.shields:
                    draw.place(kit.cell("via_stack", b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1), db.Trans(um(x), um(y)))
            draw.rect("Metal3", box(-shield_end, vss_y - SUPPLY_WIDTH / 2, shield_end, vss_y + SUPPLY_WIDTH / 2))

        # Join the input gates and top-plate switches on two Metal2 bars
        vip, vin = self.bar_nets
        reach = max(abs(x) for points in self.bar_points.values() for x, _ in points) + 1.5
        self.bars = {}
        for net, y in ((vin, -1.3), (vip, -1.9)):
            draw.rect("Metal2", box(-reach, y - BAR_WIDTH / 2, reach, y + BAR_WIDTH / 2))
            for x, y_point in self.bar_points[net]:
                draw.rect("Metal1", box(x - 0.08, y, x + 0.08, y_point))
                draw.place(kit.cell("via_stack", b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1), db.Trans(um(x), um(y)))
            end = -reach if net == vip else reach
            draw.place(kit.cell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=1, vn_rows=1), db.Trans(um(end), um(y)))
            draw.place(kit.cell("via_stack", b_layer="Metal5", t_layer="TopMetal2", vn_columns=1, vn_rows=1), db.Trans(um(end), um(y)))
            for layer in ("Metal3", "Metal4"):
                draw.rect(layer, box(end - 0.3, y - 0.3, end + 0.3, y + 0.3))
            self.bars[net] = (end, y)
        self.bottom = -1.9 - 1.0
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

    # Tie the dummy ring to vss on Metal4, under the bars and across the middle of the core
    vss_x, _ = to_slice(0.0, core.tracks["vss"][0])
    ring_x = extent["left"] + PLATE_HALF
    drawing.place(kit.cell("via_stack", b_layer="Metal3", t_layer="Metal4", vn_columns=1, vn_rows=2), db.Trans(um(vss_x), um(dy)))
    drawing.rect("Metal4", box(vss_x - 0.15, dy - 0.25, ring_x + 0.3, dy + 0.25))
    drawing.rect("Via4", box(ring_x - 0.095, dy - 0.095, ring_x + 0.095, dy + 0.095))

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
        elif net in core.tracks:
            track_y, half = core.tracks[net]
            x, y = to_slice(core.track_start[net] + 0.3, track_y)
            drawing.label("Metal3", net, x, y, box(x - half, y - 0.3, x + half, y + 0.3))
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
