# Comparator bank layout

import os

import pya

ROOT = os.environ.get("BANK_ROOT", os.getcwd())
OUTPUT = os.environ.get("BANK_GDS", os.path.join(ROOT, "build", "layout", "comparator_bank.gds"))
SOURCES = ["comparator_bank", "ladder", "bias", "comparator", "rail_monitor", "level_shifter"]
TOP = "comparator_bank"


def log(message):
    print(f"layout: {message}", flush=True)


def nm(value):
    return int(round(value * 1000))


# Netlist

class Device:
    def __init__(self, name, model, nodes, params):
        self.name, self.model, self.nodes, self.params = name, model, nodes, params
        self.block = name.split("/")[0]


def read_subcircuits():
    subcircuits = {}
    for source in SOURCES:
        lines = []
        for raw in open(os.path.join(ROOT, "circuits", source + ".sp")):
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": [word.upper() for word in words[2:]], "items": []}
                subcircuits[words[1].lower()] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                params = dict(word.split("=") for word in words if "=" in word)
                nodes = [word.upper() for word in words[1:] if "=" not in word]
                current["items"].append((key, nodes[:-1], nodes[-1].lower(), params))
    return subcircuits


def flatten(subcircuits, name, prefix, netmap, devices):
    for instance, nodes, model, params in subcircuits[name]["items"]:
        mapped = [netmap.get(node, prefix + node) for node in nodes]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], mapped))
            flatten(subcircuits, model, prefix + instance + "/", inner, devices)
        else:
            devices.append(Device(prefix + instance, model, mapped, params))


def read_bank():
    subcircuits = read_subcircuits()
    ports = subcircuits[TOP]["ports"]
    devices = []
    flatten(subcircuits, TOP, "", {port: port for port in ports}, devices)
    return ports, devices


# Layers

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(TOP)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal4.pin": (50, 2),
}
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


canvas = [top]


def box(layer, x0, y0, x1, y1):
    canvas[0].shapes(LAYER[layer]).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def via1(x, y):
    square("Via1", x, y, 95)
    square("Metal1", x, y, 150)


def contact_array(x0, y0, x1, y1):
    # Fill a rectangle with contacts at 0.34 um pitch, 0.08 um inside its edges
    xs = range(x0 + 80, x1 - 80 - 160 + 1, 340)
    ys = range(y0 + 80, y1 - 80 - 160 + 1, 340)
    for x in xs:
        for y in ys:
            box("Cont", x, y, x + 160, y + 160)


# Geometry of the kit's cells

def cell_boxes(cell, layer_name):
    index = layout.find_layer(*LAYERS[layer_name])
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        found.append(shapes.shape().bbox().transformed(shapes.trans()))
        shapes.next()
    unique = {}
    for item in found:
        unique[(item.left, item.bottom, item.right, item.top)] = item
    return sorted(unique.values(), key=lambda item: (item.left, item.bottom))


PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV",
         "rppd": "rppd", "cap_cmim": "cmim"}


def kit_cell(kind, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"layout: the kit has no PCell {kind}")
    return cell


class Placed:
    """A drawn element: its cell, its footprint and its pins (net, x, y) in local nm."""

    def __init__(self, name, cell, left, right, top_edge, pins, draw=None, rotate=False):
        self.name, self.cell, self.left, self.right, self.top_edge = name, cell, left, right, top_edge
        self.pins, self.draw, self.rotate = pins, draw, rotate
        self.x = self.y = 0


def mos(device, width=None, fingers=None):
    width = width or device.params["w"]
    fingers = fingers or device.params.get("ng", "1")
    cell = kit_cell(PCELL[device.model], {"w": width, "l": device.params["l"], "ng": str(fingers)})
    active = max(cell_boxes(cell, "Activ"), key=lambda item: item.area())
    stripes = [item for item in cell_boxes(cell, "Metal1") if item.height() >= active.height() - 10]
    gates = cell_boxes(cell, "GatPoly")
    drain, gate, source, _bulk = device.nodes
    height = active.top
    pins = []
    for index, stripe in enumerate(stripes):
        pins.append((source if index % 2 == 0 else drain, stripe.center().x, height - 175))
    pad_x = active.left - 470
    pins.append((gate, pad_x, height + 290))
    poly_left, poly_right = gates[0].left, gates[-1].right

    def draw(x, y):
        # Widen each stripe under its via
        for stripe in stripes:
            cx = x + stripe.center().x
            box("Metal1", cx - 115, y + height - 320, cx + 115, y + height - 20)
            box("Via1", cx - 95, y + height - 270, cx + 95, y + height - 80)
        # Join the gate fingers above the active area
        box("GatPoly", x + pad_x - 150, y + height + 100, x + poly_right, y + height + 440)
        box("Cont", x + pad_x - 80, y + height + 210, x + pad_x + 80, y + height + 370)
        box("Metal1", x + pad_x - 150, y + height + 140, x + pad_x + 150, y + height + 440)
        box("Via1", x + pad_x - 95, y + height + 195, x + pad_x + 95, y + height + 385)

    return Placed(device.name, cell, pad_x - 500, active.right + 400, height + 600, pins, draw)


def resistor(device):
    cell = kit_cell("rppd", {"w": device.params["w"], "l": device.params["l"], "b": device.params.get("b", "0")})
    ends = sorted(cell_boxes(cell, "Metal1"), key=lambda item: (item.bottom, item.left))
    frame = cell.bbox()
    nodes = device.nodes[:2]
    points = [(item.center().x, item.center().y) for item in ends]
    rotate = False
    if abs(points[0][0] - points[1][0]) < 700:
        if ends[0].width() >= 1200:
            # Offset the two vias on a wide straight resistor so that each gets its own column
            points = [(ends[0].left + 350, points[0][1]), (ends[1].right - 350, points[1][1])]
        else:
            # Turn a narrow straight resistor on its side for the same reason
            rotate = True
            points = [(frame.top - py, px - frame.left) for px, py in points]
    pins = [(node, px, py) for node, (px, py) in zip(nodes, points)]

    def draw(x, y):
        for _node, px, py in pins:
            square("Via1", x + px, y + py, 95)

    if rotate:
        left, right, height = 0, frame.height(), frame.width()
    else:
        left, right, height = frame.left, frame.right, frame.top
    placed = Placed(device.name, cell, left - 500, right + 500, height + 400, pins, draw, rotate)
    placed.frame = frame
    return placed


def capacitor(device):
    side = nm(float(device.params["w"].rstrip("u")))
    cell = kit_cell("cmim", {"w": device.params["w"], "l": device.params["l"]})
    top_plate, bottom_plate = device.nodes[0], device.nodes[1]
    bottom_pin = (300, side + 300)
    top_pin = (side + 1800, side - 400)

    def draw(x, y):
        # Bottom plate, Metal5 down to Metal2
        bx, by = x + bottom_pin[0], y + bottom_pin[1]
        stack(bx, by, 5)
        # Top plate out to its own Metal5 pad
        tx, ty = x + top_pin[0], y + top_pin[1]
        box("TopMetal1", x + side - 2000, y + side - 1600, x + side + 2800, y + side + 800)
        box("Metal5", tx - 600, ty - 600, tx + 600, ty + 600)
        square("TopVia1", tx, ty, 210)
        stack(tx, ty, 5)

    pins = [(bottom_plate, bottom_pin[0], bottom_pin[1]), (top_plate, top_pin[0], top_pin[1])]
    return Placed(device.name, cell, -1100, side + 3500, side + 1500, pins, draw)


def stack(x, y, level):
    # Vias from Metal(level) down to Metal2 at one point
    for layer in range(level, 2, -1):
        square(f"Via{layer - 1}", x, y, 95)
        square(f"Metal{layer - 1}", x, y, 200)
    square(f"Metal{level}", x, y, 200)


def ptap(net):
    cell = kit_cell("ptap1", {"w": "1u", "l": "1u"})
    pins = [(net, 500, 500)]

    def draw(x, y):
        via1(x + 500, y + 500)

    return Placed("ptap", cell, -400, 1400, 1400, pins, draw)


def ntap(net):
    pins = [(net, 500, 500)]

    def draw(x, y):
        box("Activ", x, y, x + 1000, y + 1000)
        contact_array(x, y, x + 1000, y + 1000)
        box("Metal1", x + 80, y + 30, x + 920, y + 970)
        via1(x + 500, y + 500)

    return Placed("ntap", None, -400, 1400, 1400, pins, draw)


# Placement

ports, devices = read_bank()
by_name = {device.name: device for device in devices}
log(f"{len(devices)} devices, {len(ports)} ports")

COLUMNS = [
    ("ladder", ["xladder", "xbias"]),
    ("cmp1", ["xcmp1"]),
    ("cmp2", ["xcmp2"]),
    ("cmp3", ["xcmp3"]),
    ("monitor", ["xmonitor"]),
    ("shifters", ["xls1", "xls2", "xls3", "xls4", "xlsa2", "xlsa3", "xlsa4"]),
]
BANDS = ["nmos", "pmos", "passives"]
# The PMOS and passive bands are drawn upside down, so their pins face the channel below them and the
# NMOS and PMOS rows share one channel.
FLIPPED = {"pmos", "passives"}
BAND_OF = {"cap_cmim": "passives", "sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos", "sg13_lv_nmos": "nmos",
           "sg13_lv_pmos": "pmos", "rppd": "passives"}
LADDER_ORDER = ["xrdt", "xr10", "xr8", "xr6", "xr4", "xr2", "xr1", "xr3", "xr5", "xr7", "xr9", "xrdb"]
PAIRS = {"xm1", "xm2"}


def band_devices(blocks, band):
    chosen = [device for device in devices if device.block in blocks and BAND_OF[device.model] == band]
    if band == "passives" and "xladder" in blocks:
        ladder = {device.name.split("/")[1]: device for device in chosen if device.block == "xladder"}
        chosen = [ladder[name] for name in LADDER_ORDER] + [device for device in chosen if device.name.split("/")[1] not in LADDER_ORDER]
    return chosen


class Stack(Placed):
    """Elements piled up in one place, each level shifted right so that the vias below pass beside those above."""

    def __init__(self, members):
        self.members = members
        pins = [(net, dx + px, dy + py) for member, dx, dy in members for net, px, py in member.pins]
        super().__init__("stack", None, min(dx + member.left for member, dx, dy in members),
                         max(dx + member.right for member, dx, dy in members),
                         max(dy + member.top_edge for member, dx, dy in members), pins)


def stacks(items, limit):
    # Pile elements up to the given height (nm)
    result, members, height = [], [], 0
    for item in items:
        if members and height + item.top_edge + 1100 > limit:
            result.append(Stack(members))
            members, height = [], 0
        members.append((item, 1200 * len(members), height))
        height += item.top_edge + 1100
    if members:
        result.append(Stack(members))
    return result


def with_taps(items, make_tap):
    # Keep every active area within reach of a tap (LU.a and LU.b ask for 20 um)
    result, since = [make_tap()], 0
    for item in items:
        width = item.right - item.left
        if since + width > 12000:
            result.append(make_tap())
            since = 0
        result.append(item)
        since += width
    result.append(make_tap())
    return result


def elements_for(blocks, band):
    chosen = band_devices(blocks, band)
    if band == "nmos":
        items = []
        thick = [device for device in chosen if device.model.startswith("sg13_hv")]
        chosen = [device for device in chosen if device not in thick]
        pair = [device for device in chosen if device.name.split("/")[-1] in PAIRS and device.block.startswith("xcmp")]
        if pair:
            # Common-centroid input pair, ABBA from two halves of each device
            first, second = pair
            for device in (first, second, second, first):
                width = f"{float(device.params['w'].rstrip('u')) / 2:g}u"
                items.append(mos(device, width, int(device.params["ng"]) // 2))
            chosen = [device for device in chosen if device not in pair]
        items += [mos(device) for device in chosen]
        items = with_taps(items, lambda: ptap("VSS")) if items else []
        # Thick-oxide pull-downs after the core devices, under one ThickGateOx region
        if thick:
            thick_items = with_taps([mos(device) for device in thick], lambda: ptap("VSS"))
            for item in thick_items:
                item.thick = True
            items += thick_items
        return items
    if band == "pmos":
        groups = {}
        for device in chosen:
            groups.setdefault(device.nodes[3], []).append(device)
        items = []
        for well, members in groups.items():
            thick = members[0].model.startswith("sg13_hv")
            group = with_taps([mos(device) for device in members], lambda: ntap(well))
            for item in group:
                item.group, item.thick = well, thick
            items += group
        return items
    if band == "passives":
        resistors = [resistor(device) for device in chosen if device.model == "rppd"]
        capacitors = [capacitor(device) for device in chosen if device.model == "cap_cmim"]
        # Pile up the short resistors whose ends are both at the bottom
        low = [item for item in resistors if not item.rotate and item.top_edge < 30000
               and all(py < 1000 for _net, _px, py in item.pins)]
        straight = [item for item in resistors if not item.rotate and item not in low]
        return (straight + stacks(low, 60000) + stacks([item for item in resistors if item.rotate], 6000)
                + stacks(capacitors, 84000))
    return []


column_items = {}
for column, blocks in COLUMNS:
    for band in BANDS:
        column_items[column, band] = elements_for(blocks, band)

# Lay out each band left to right, each column starting where the widest band of the one before ended
x = 0
for column, _blocks in COLUMNS:
    widest = 0
    for band in BANDS:
        cursor = 0
        previous = None
        for item in column_items[column, band]:
            # Space wells of different nets, and thick oxide from the core devices
            thick = getattr(item, "thick", False)
            if previous is not None:
                if thick != getattr(previous, "thick", False):
                    cursor += 5000
                elif getattr(item, "group", None) != getattr(previous, "group", None):
                    cursor += 5000 if thick else 2200
            previous = item
            item.x = x + cursor - item.left
            cursor += item.right - item.left
        widest = max(widest, cursor)
    log(f"column {column}: {widest / 1000:.1f} um")
    x += widest + 3000
total_width = x

# Wells and thick oxide over each group of PMOS devices, guard rings round the VMAX wells
BASE = {"pmos": 2600}
RING = 600


# Align every element to the channel side of its band, so its vias reach the tracks by short wires
content = {band: max([item.top_edge for column, _ in COLUMNS for item in column_items[column, band]] + [0])
           for band in BANDS}
for (column, band), items in column_items.items():
    for item in items:
        item.lift = content[band] - item.top_edge


def core(item):
    if item.cell is None:
        return (item.x, item.lift, item.x + 1000, item.lift + 1000)
    active = max(cell_boxes(item.cell, "Activ"), key=lambda found: found.area())
    return (item.x + active.left, item.lift + active.bottom, item.x + active.right, item.lift + active.top)


def ring_item(x0, y0, x1, y1):
    pin_x, pin_y = x0 + 300, y1 - 300

    def draw(x, y):
        for rx0, ry0, rx1, ry1 in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                                   (x0, y0 + RING + 300, x0 + RING, y1 - RING - 300),
                                   (x1 - RING, y0 + RING + 300, x1, y1 - RING - 300)):
            box("Activ", rx0, y + ry0, rx1, y + ry1)
            contact_array(rx0 + 60, y + ry0 + 60, rx1 - 60, y + ry1 - 60)
            box("Metal1", rx0 + 50, y + ry0 + 50, rx1 - 50, y + ry1 - 50)
        box("pSD", x0 - 100, y + y0 - 100, x1 + 100, y + y0 + RING + 100)
        box("pSD", x0 - 100, y + y1 - RING - 100, x1 + 100, y + y1 + 100)
        box("pSD", x0 - 100, y + y0 - 100, x0 + RING + 100, y + y1 + 100)
        box("pSD", x1 - RING - 100, y + y0 - 100, x1 + 100, y + y1 + 100)
        box("Metal1", x0 + 50, y + y0 + 50, x0 + RING - 50, y + y1 - 50)
        box("Metal1", x1 - RING + 50, y + y0 + 50, x1 - 50, y + y1 - 50)
        via1(pin_x, y + pin_y)

    placed = Placed("ring", None, 0, 0, y1 + 600, [("VSS", pin_x, pin_y)], draw)
    placed.lift = 0
    return placed


wells = []
for column, _blocks in COLUMNS:
    for band in ("pmos",):
        groups = {}
        for item in column_items[column, band]:
            groups.setdefault(item.group, []).append(item)
        for group, members in groups.items():
            thick = members[0].thick
            margin = 620 if thick else 310
            cores = [core(item) for item in members]
            x0, x1 = min(c[0] for c in cores) - margin, max(c[2] for c in cores) + margin
            y0, y1 = min(c[1] for c in cores) - margin, max(c[3] for c in cores) + margin
            wells.append((band, thick, x0, y0, x1, y1))
            if thick:
                ring = ring_item(x0 - 1500, y0 - 1500, x1 + 1500, y1 + 1500)
                column_items[column, band].append(ring)

# Stack bands and channels from the bottom, channel k above band k
band_heights = {band: BASE.get(band, 0) + max([item.lift + item.top_edge for column, _ in COLUMNS
                                              for item in column_items[column, band]] + [0])
                for band in BANDS}

# Pins and nets
pins_by_channel = {}
for (column, band), items in column_items.items():
    for item in items:
        for net, px, py in item.pins:
            pins_by_channel.setdefault(band, []).append((net, item.x + px, BASE.get(band, 0) + item.lift + py))

# Tracks: one per net per channel, packed into rows by the left-edge rule; a Metal4 riser joins a net's channels
PITCH = 560
SUPPLIES = {"VDD", "VSS", "VMAX1", "VMAX2", "VMAX3", "VMAX4"}
WIDE_PITCH = 1500


def half_width(net):
    return 500 if net in SUPPLIES else 130


nets_channels = {}
for band, pins in pins_by_channel.items():
    for net, px, py in pins:
        nets_channels.setdefault(net, set()).add(BANDS.index(band))

port_set = set(ports)
riser_x = {}

# Keep risers that cross the passives clear of the capacitor via stacks
passives = BANDS.index("passives")
occupied = [(item.x + dx + px, 300, passives, passives)
            for column, _blocks in COLUMNS for item in column_items[column, "passives"] if isinstance(item, Stack)
            for member, dx, dy in item.members if member.name.split("/")[-1].startswith("xc")
            for net, px, py in member.pins]
for net in sorted(nets_channels, key=lambda name: (-len(nets_channels[name]), name)):
    channels = nets_channels[net]
    if len(channels) < 2 and net not in port_set:
        continue
    xs = sorted(px for pins in pins_by_channel.values() for pin_net, px, py in pins if pin_net == net)
    want = xs[len(xs) // 2]
    low, high = min(channels), max(channels)
    step = 0
    while True:
        found = None
        for candidate in (want + step, want - step):
            clash = any(abs(candidate - other_x) < half_width(net) + other_half + 300 and not (high < other_low or low > other_high)
                        for other_x, other_half, other_low, other_high in occupied)
            if not clash and candidate > 0:
                found = candidate
                break
        if found is not None:
            break
        step += PITCH // 2
    riser_x[net] = found
    occupied.append((found, half_width(net), low, high))

rows = {}
for band in BANDS:
    spans = {}
    for net, px, py in pins_by_channel.get(band, []):
        low, high = spans.get(net, (px, px))
        spans[net] = (min(low, px), max(high, px))
    for net in spans:
        if net in riser_x:
            low, high = spans[net]
            spans[net] = (min(low, riser_x[net]), max(high, riser_x[net]))
    # Give each supply a wide row of its own at the bottom of the channel
    packed = [[(net, low - 600, high + 600)] for net, (low, high) in sorted(spans.items()) if net in SUPPLIES]
    wide_rows = len(packed)
    for net, (low, high) in sorted(spans.items(), key=lambda pair: (pair[1][0], pair[0])):
        if net in SUPPLIES:
            continue
        for row in packed[wide_rows:]:
            if row[-1][2] + 500 < low - 250:
                row.append((net, low - 250, high + 250))
                break
        else:
            packed.append([(net, low - 250, high + 250)])
    rows[band] = packed
    log(f"band {band}: {len(pins_by_channel.get(band, []))} pins, {len(spans)} nets in {len(packed)} rows")

def stack_rows(band, y):
    for row in rows[band]:
        pitch = WIDE_PITCH if row[0][0] in SUPPLIES else PITCH
        for net, low, high in row:
            track_y[band, net] = (y + pitch // 2, low, high)
        y += pitch
    return y


# Stack from the bottom: NMOS band, its tracks, the PMOS tracks, the PMOS band, the passive tracks, the passives
band_origin, track_y = {}, {}
y = 0
band_origin["nmos"] = y + 1000
y += 1000 + band_heights["nmos"] + 1500
y = stack_rows("nmos", y)
y = stack_rows("pmos", y)
y += 1500
band_origin["pmos"] = y + band_heights["pmos"]
y = band_origin["pmos"] + 1000 + 1500
y = stack_rows("passives", y)
y += 1500
band_origin["passives"] = y + band_heights["passives"]
y = band_origin["passives"] + 1000
total_height = y


def absolute_y(band, local_y):
    return band_origin[band] - local_y if band in FLIPPED else band_origin[band] + local_y

# Place the kit's cells and their local shapes
def place(item):
    if isinstance(item, Stack):
        for member, dx, dy in item.members:
            member.x, member.y = item.x + dx, item.y + dy
            place(member)
        return
    if item.cell is not None:
        if item.rotate:
            frame = item.frame
            transform = pya.Trans(pya.Trans.R90, item.x + frame.top, item.y - frame.left)
        else:
            transform = pya.Trans(pya.Trans.R0, item.x, item.y)
        canvas[0].insert(pya.CellInstArray(item.cell.cell_index(), transform))
    if item.draw:
        item.draw(item.x, item.y)


band_cells = {band: layout.create_cell(f"{TOP}_{band}") for band in BANDS}
for (column, band), items in column_items.items():
    canvas[0] = band_cells[band]
    for item in items:
        item.y = BASE.get(band, 0) + item.lift
        place(item)

# Draw the wells and the thick oxide
for band, thick, x0, y0, x1, y1 in wells:
    canvas[0] = band_cells[band]
    base = BASE.get(band, 0)
    box("NWell", x0, base + y0, x1, base + y1)
    if thick:
        box("ThickGateOx", x0, base + y0, x1, base + y1)
canvas[0] = band_cells["nmos"]
for column, _blocks in COLUMNS:
    members = [item for item in column_items[column, "nmos"] if getattr(item, "thick", False)]
    if members:
        box("ThickGateOx", min(item.x + item.left for item in members), min(item.lift for item in members) - 700,
            max(item.x + item.right for item in members), max(item.lift + item.top_edge for item in members) + 300)

# Put each band in place, the flipped ones mirrored about their origin
canvas[0] = top
for band in BANDS:
    mirror = pya.Trans.M0 if band in FLIPPED else pya.Trans.R0
    top.insert(pya.CellInstArray(band_cells[band].cell_index(), pya.Trans(mirror, 0, band_origin[band])))

# Stubs on Metal2 from every pin up to its track
for band in BANDS:
    for net, px, py in pins_by_channel.get(band, []):
        ty, _low, _high = track_y[band, net]
        pin_y = absolute_y(band, py)
        box("Metal2", px - 130, min(pin_y, ty) - 160, px + 130, max(pin_y, ty) + 160)
        square("Via2", px, ty, 95)

# Tracks on Metal3
for (band, net), (ty, low, high) in track_y.items():
    if high - low < 700:
        low, high = (low + high) // 2 - 350, (low + high) // 2 + 350
    box("Metal3", low, ty - half_width(net), high, ty + half_width(net))

# Risers on Metal4
for net, rx in riser_x.items():
    levels = [track_y[band, net][0] for band in BANDS if (band, net) in track_y]
    low, high = min(levels) - 160, max(levels) + 160
    if high - low < 700:
        low, high = (low + high) // 2 - 350, (low + high) // 2 + 350
    box("Metal4", rx - half_width(net), low - half_width(net) + 130, rx + half_width(net), high + half_width(net) - 130)
    for level in levels:
        if net in SUPPLIES:
            for dx in (-205, 205):
                for dy in (-205, 205):
                    square("Via3", rx + dx, level + dy, 95)
        else:
            square("Via3", rx, level, 95)

# Label every port
for port in ports:
    if port in riser_x:
        levels = [track_y[band, port][0] for band in BANDS if (band, port) in track_y]
        x_label, y_label, layer = riser_x[port], min(levels), "Metal4.pin"
    else:
        raise SystemExit(f"layout: port {port} has no pin")
    square(layer, x_label, y_label, 130)
    top.shapes(LAYER[layer]).insert(pya.Text(port, pya.Trans(x_label, y_label)))

log(f"cell {total_width / 1000:.1f} um by {total_height / 1000:.1f} um")
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
log(f"wrote {OUTPUT}")
