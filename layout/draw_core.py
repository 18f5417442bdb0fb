# Core block layouts
import argparse
import math
import os
import re
import sys

import klayout.db as db

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")

BLOCKS = ("ldo_erramp", "ldo_ffgm", "ldo_miller")

# Placement plan, one row per list entry, bottom to top.
# A group is (style, [instances]): "cc" places two devices common-centroid finger by
# finger, "inter" interdigitates its devices finger by finger, "single" places each
# device whole. Rows with cc or inter groups get dummies at both ends.
PLAN = {
    "ldo_erramp": [
        ("bias", [("single", ["xmb", "xmcb", "xmtl", "xmbdis", "xshi", "xchi", "xsbst", "xcbst", "xndoff"])]),
        ("tail_switches", [("single", ["xdth", "xdtb", "xdrh", "xdrb", "xrsh", "xrsb", "xrph", "xrpb"])]),
        ("tail", [("inter", ["xmth", "xmtb"])]),
        ("replica_mirror", [("inter", ["xmrd", "xmtr", "xmtrh"])]),
        ("low_pair", [("cc", ["xml1", "xml2"])]),
        ("pair", [("cc", ["xm1", "xm2"])]),
        ("resistors", [("single", ["xrs1", "xrs2", "xrcb"])]),
        ("sink_lower", [("inter", ["xnd", "xno"])]),
        ("sink_upper", [("inter", ["xndc", "xnoc"])]),
        ("source_mirror", [("inter", ["xpd1", "xpo0", "xpo1", "xpo2", "xpo3"])]),
        ("sink_mirror", [("inter", ["xpd2", "xpx0", "xpx1", "xpx2", "xpx3"])]),
        ("sink_cascode", [("inter", ["xpx0c", "xpx1c", "xpx2c", "xpx3c"])]),
        ("switches", [("single", ["xpcb", "xs1", "xc1", "xs2", "xc2", "xgoff", "xd1off", "xd2off", "xvcpoff"])]),
        ("replica", [("single", ["xrep"])]),
    ],
    "ldo_ffgm": [
        ("bias", [("single", ["xmb", "xmbdis", "xmr", "xnv1", "xnv2", "xvbdis", "xn2dis", "xsn", "xsln"])]),
        ("tail", [("single", ["xmt"])]),
        ("pair", [("cc", ["xm1", "xm2"])]),
        ("sink_lower", [("inter", ["xndb", "xnob"])]),
        ("sink_upper", [("inter", ["xnd", "xno"])]),
        ("source_upper", [("inter", ["xpd1", "xpo"])]),
        ("source_lower", [("inter", ["xpd1b", "xpob"])]),
        ("fold_lower", [("inter", ["xpd2b", "xpfb"])]),
        ("fold_upper", [("inter", ["xpd2", "xpf"])]),
        ("bias_p", [("single", ["xpr", "xpv", "xvpbdis", "xd1dis", "xd2dis", "xso", "xslp", "xlcdis"])]),
        ("resistors", [("single", ["xrf", "xrl"])]),
        ("caps", [("single", ["xcf1", "xcl1", "xcl2"])]),
        ("caps_upper", [("single", ["xcl3", "xcl4"])]),
        ("caps_top", [("single", ["xcl5", "xcl6"])]),
    ],
    "ldo_miller": [
        ("switches_n", [("single", ["xtn", "xcin", "xshn"])]),
        ("switches_p", [("single", ["xtp", "xcip", "xclr", "xshp"])]),
        ("rz", [("single", ["xrz"])]),
        ("caps_lower", [("single", ["xcc1", "xcc2", "xcc3", "xcc4"])]),
        ("caps_middle", [("single", ["xcc5", "xcc6", "xcc7", "xcc8"])]),
        ("caps_upper", [("single", ["xcc9", "xcc10", "xcc11", "xcc12"])]),
    ],
}

# Longest rppd segment, so that a long resistor folds into a row of segments
RES_SEGMENT_MAX = 40000

# GDS layers (layer, datatype)
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

TRACK_PITCH = 500
UNIT_GAP = 400
TIE_GAP = 1000
ROW_GAP = 2400


class PlanError(Exception):
    pass


def log(message):
    print(f"draw_core: {message}", flush=True)


# Netlist reading
def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise PlanError(f"cannot read the value '{text}'")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_subckt(path, block):
    with open(path) as handle:
        raw = handle.read().splitlines()
    lines = []
    for line in raw:
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PlanError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == block:
            ports, inside = words[2:], True
        elif head == ".ends" and inside:
            inside = False
        elif inside:
            if not head.startswith("x"):
                raise PlanError(f"{path}: unexpected line in {block}: {line}")
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = {
                "name": words[0], "model": plain[-1], "nets": plain[:-1],
                "params": {key.lower(): parse_value(value) for key, value in params.items()},
            }
    if ports is None:
        raise PlanError(f"{path}: no subcircuit {block}")
    return ports, devices


def nm(metres):
    value = metres * 1e9
    if abs(value - round(value)) > 1e-3:
        raise PlanError(f"{metres} m is off the 1 nm grid")
    return int(round(value))


# Kit PCells
def load_kit():
    sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if db.Library.library_by_name("SG13_dev") is None:
        raise PlanError("the kit library SG13_dev did not load")


class Drawing:
    def __init__(self, block):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(block)
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYER.items()}
        self.pcells = {}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layers[layer]).insert(db.Box(int(left), int(bottom), int(right), int(top)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise PlanError(f"the kit has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(int(x), int(y))))

    def shapes_of(self, cell, layer):
        found = set()
        index = self.layout.find_layer(*LAYER[layer])
        if index is None:
            return []
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                bbox = shape.bbox().transformed(iterator.trans())
                found.add((bbox.left, bbox.bottom, bbox.right, bbox.top))
            iterator.next()
        return sorted(found)

    def via(self, layer, x, y, size=190):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)


# Row items
# A PCell with its local wiring and the terminals that its stubs start from
class Item:
    def __init__(self, cell, params, width, bottom, top, origin_x):
        self.cell, self.params = cell, params
        self.width, self.bottom, self.top, self.origin_x = width, bottom, top, origin_x
        self.boxes = []
        self.terminals = []
        self.gap = UNIT_GAP

    def add(self, layer, left, bottom, right, top):
        self.boxes.append((layer, left, bottom, right, top))


def snap(value, grid=5):
    return int(round(value / grid)) * grid


def mos_item(drawing, model, finger_nm, length_nm, fingers, nets):
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
    if finger_nm < 150:
        raise PlanError(f"finger width {finger_nm} nm is under the kit minimum")
    if finger_nm < 300 and finger_nm % 10:
        raise PlanError(f"finger width {finger_nm} nm under 0.3 um is no multiple of 10 nm")
    if finger_nm % 5:
        raise PlanError(f"finger width {finger_nm} nm is off the 5 nm grid")
    params = {"w": finger_nm * fingers / 1e9, "l": length_nm / 1e9, "ng": fingers}
    cell = drawing.pcell(kind, params)
    bbox = cell.bbox()
    height = finger_nm
    strips = [s for s in drawing.shapes_of(cell, "Metal1") if s[1] < height and s[3] > 0]
    gates = [g for g in drawing.shapes_of(cell, "GatPoly")]
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise PlanError(f"{kind} w={params['w']} ng={fingers}: {len(strips)} strips and {len(gates)} gates")
    item = Item(cell, params, bbox.right - bbox.left, min(bbox.bottom, -490), bbox.top, -bbox.left)
    drain, gate, source = nets

    # join the gate fingers below the channel
    left = min(g[0] for g in gates)
    right = max(g[2] for g in gates)
    if right - left < 300:
        middle = (left + right) // 2
        left, right = middle - 150, middle + 150
    item.add("GatPoly", left, -540, right, -180)
    middle = (left + right) // 2
    item.add("Metal1", min(left, middle - 200), -490, max(right, middle + 200), -230)
    count = (right - left - 300) // 350 + 1
    for index in range(count):
        x = snap(left + 150 + index * (right - left - 300) / max(count - 1, 1)) if count > 1 else snap((left + right) / 2)
        item.add("Cont", x - 80, -440, x + 80, -280)
    middle = snap((left + right) / 2)
    item.add("Via1", middle - 95, -455, middle + 95, -265)
    item.terminals.append((gate, middle, -205, "down", "Metal2"))

    # bring each source and drain strip up
    for index, strip in enumerate(sorted(strips)):
        x = snap((strip[0] + strip[2]) / 2)
        top = max(strip[3], 290)
        item.add("Metal1", x - 105, top - 290, x + 105, top)
        item.add("Via1", x - 95, top - 240, x + 95, top - 50)
        item.terminals.append((source if index % 2 == 0 else drain, x, top - 290, "up", "Metal2"))
    return item


def tie_item(drawing, kind, height, net):
    length = max(1000, height)
    params = {"w": 1e-6, "l": length / 1e9}
    cell = drawing.pcell(kind, params)
    bbox = cell.bbox()
    metal = [s for s in drawing.shapes_of(cell, "Metal1")]
    top = min(s[3] for s in metal)
    middle = snap(sum((s[0] + s[2]) / 2 for s in metal) / len(metal))
    item = Item(cell, params, bbox.right - bbox.left, bbox.bottom, bbox.top, -bbox.left)
    item.add("Via1", middle - 95, top - 290, middle + 95, top - 100)
    item.terminals.append((net, middle, top - 340, "up", "Metal2"))
    return item


def resistor_items(drawing, device):
    width = nm(device["params"]["w"])
    length = nm(device["params"]["l"])
    segments = max(1, math.ceil(length / RES_SEGMENT_MAX))
    while length % segments or (length // segments) % 5:
        segments += 1
    piece = length // segments
    params = {"w": width / 1e9, "l": piece / 1e9, "b": 0}
    cell = drawing.pcell("rppd", params)
    bbox = cell.bbox()
    pads = drawing.shapes_of(cell, "Metal1")
    low = min(pads, key=lambda s: s[1])
    high = max(pads, key=lambda s: s[1])
    first, second, bulk = device["nets"]
    items = []
    for index in range(segments):
        item = Item(cell, params, bbox.right - bbox.left, bbox.bottom - 100, bbox.top, -bbox.left)
        centre = snap((low[0] + low[2]) / 2)
        low_y = (low[1] + low[3]) // 2
        high_y = (high[1] + high[3]) // 2
        if index == 0:
            item.add("Via1", centre - 95, low_y - 95, centre + 95, low_y + 95)
            item.terminals.append((first, centre, low_y + 145, "down", "Metal2"))
        if index == segments - 1:
            if segments % 2 == 0:
                item.add("Via1", centre - 95, low_y - 95, centre + 95, low_y + 95)
                item.terminals.append((second, centre, low_y + 145, "down", "Metal2"))
            else:
                item.add("Via1", centre - 95, high_y - 95, centre + 95, high_y + 95)
                item.terminals.append((second, centre, high_y - 145, "up", "Metal2"))
        pitch = item.width + 600
        if index < segments - 1:
            pad = low if index % 2 else high
            item.add("Metal1", pad[0], pad[1], pad[2] + pitch, pad[3])
        item.gap = 600
        items.append(item)
    if bulk != "VSS":
        raise PlanError(f"{device['name']}: rppd body on {bulk}, not on the substrate VSS")
    return items


def cap_item(drawing, device):
    width = nm(device["params"]["w"])
    length = nm(device["params"]["l"])
    params = {"w": width / 1e9, "l": length / 1e9}
    cell = drawing.pcell("cmim", params)
    bbox = cell.bbox()
    top_net, bottom_net = device["nets"]
    item = Item(cell, params, bbox.right - bbox.left, -3800, bbox.top, -bbox.left)

    # bring the top plate down to a Metal5 landing beside the bottom plate
    plate = drawing.shapes_of(cell, "TopMetal1")[0]
    x = snap(width * 3 / 4)
    item.add("TopMetal1", x - 820, -3700, x + 820, plate[1] + 1000)
    item.add("TopVia1", x - 210, -3210, x + 210, -2790)
    item.add("Metal5", x - 310, -3310, x + 310, -2690)
    item.add("Via4", x - 95, -3095, x + 95, -2905)
    item.terminals.append((top_net, x, -2855, "down", "Metal4"))

    # drop the bottom plate through a Metal5 tab
    x = snap(width / 4)
    item.add("Metal5", x - 300, -2000, x + 300, -600)
    item.add("Via4", x - 95, -1900, x + 95, -1710)
    item.terminals.append((bottom_net, x, -1660, "down", "Metal4"))
    item.gap = 4000
    return item


# Plan expansion
def finger_units(device):
    params = device["params"]
    fingers = int(round(params.get("ng", 1)))
    width = nm(params["w"])
    if width % fingers:
        raise PlanError(f"{device['name']}: w={width} nm does not split into {fingers} fingers")
    return [(device["name"], width // fingers, nm(params["l"]), 1)] * fingers


def common_centroid(devices):
    first, second = (finger_units(device) for device in devices)
    if len(first) != len(second) or first[0][1:] != second[0][1:]:
        raise PlanError(f"{devices[0]['name']} and {devices[1]['name']} differ, so they cannot share a centroid")
    order = []
    for index in range(len(first)):
        pair = [first[index], second[index]]
        order += pair if index % 2 == 0 else pair[::-1]
    return order


def interdigitate(devices):
    queues = [finger_units(device) for device in devices]
    order = []
    while any(queues):
        for queue in queues:
            if queue:
                order.append(queue.pop(0))
    return order


def expand_row(name, groups, devices, used):
    units, matched = [], False
    for style, names in groups:
        for device_name in names:
            if device_name not in devices:
                raise PlanError(f"plan row {name} names {device_name}, which the netlist does not have")
            if device_name in used:
                raise PlanError(f"{device_name} is placed twice")
            used.add(device_name)
        members = [devices[n] for n in names]
        if style == "cc":
            if len(members) != 2:
                raise PlanError(f"row {name}: a common centroid takes two devices")
            units += common_centroid(members)
            matched = True
        elif style == "inter":
            units += interdigitate(members)
            matched = True
        elif style == "single":
            for device in members:
                if device["model"] in ("sg13_lv_nmos", "sg13_lv_pmos"):
                    fingers = int(round(device["params"].get("ng", 1)))
                    width = nm(device["params"]["w"])
                    if width % fingers:
                        raise PlanError(f"{device['name']}: w does not split into {fingers} fingers")
                    units.append((device["name"], width // fingers, nm(device["params"]["l"]), fingers))
                else:
                    units.append((device["name"], None, None, None))
        else:
            raise PlanError(f"row {name}: unknown style {style}")
    return units, matched


def build_row(drawing, name, units, matched, devices):
    models = {devices[unit[0]]["model"] for unit in units}
    if len(models) != 1:
        raise PlanError(f"row {name} mixes {sorted(models)}")
    model = models.pop()
    items = []
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        bulks = {devices[unit[0]]["nets"][3] for unit in units}
        if len(bulks) != 1:
            raise PlanError(f"row {name} has devices on bodies {sorted(bulks)}")
        bulk = bulks.pop()
        if model == "sg13_lv_nmos" and bulk != "VSS":
            raise PlanError(f"row {name}: NMOS body on {bulk}, not on the substrate VSS")
        height = max(unit[1] for unit in units)
        if matched:
            units = [(None, units[0][1], units[0][2], 1)] + units + [(None, units[-1][1], units[-1][2], 1)]
        tie = "ptap1" if model == "sg13_lv_nmos" else "ntap1"
        for device_name, finger, length, fingers in units:
            if device_name is None:
                nets = (bulk, bulk, bulk)
            else:
                drain, gate, source, _ = devices[device_name]["nets"]
                nets = (drain, gate, source)
            item = mos_item(drawing, model, finger, length, fingers, nets)
            item.gap = UNIT_GAP if model == "sg13_lv_nmos" else 200
            items.append(item)
        well = bulk if model == "sg13_lv_pmos" else None
        return {"name": name, "items": items, "well": well, "strip": (tie, bulk, height + 800)}
    elif model == "rppd":
        height = 0
        items.append(tie_item(drawing, "ptap1", 1000, "VSS"))
        items[0].gap = TIE_GAP
        for unit in units:
            segments = resistor_items(drawing, devices[unit[0]])
            segments[-1].gap = 2000
            items += segments
        items[-1].gap = TIE_GAP
        items.append(tie_item(drawing, "ptap1", 1000, "VSS"))
        well = None
    elif model == "cap_cmim":
        for unit in units:
            items.append(cap_item(drawing, devices[unit[0]]))
        well = None
    else:
        raise PlanError(f"row {name}: no drawing for model {model}")
    return {"name": name, "items": items, "well": well, "strip": None}


# Assembly
def draw_block(block, netlist_path, gds_path):
    ports, devices = read_subckt(netlist_path, block)
    log(f"{block}: {len(devices)} devices, {len(ports)} ports from {netlist_path}")
    if block not in PLAN:
        raise PlanError(f"no placement plan for {block}")
    drawing = Drawing(block)
    used = set()
    rows = []
    for name, groups in PLAN[block]:
        units, matched = expand_row(name, groups, devices, used)
        rows.append(build_row(drawing, name, units, matched, devices))
    missing = sorted(set(devices) - used)
    if missing:
        raise PlanError(f"{block}: the plan places no {', '.join(missing)}")

    # place rows bottom to top, with a channel of tracks below and above each
    tracks = {}
    stubs = []
    cursor = 0
    for row in rows:
        x = 0
        for item in row["items"]:
            item.x = x + item.origin_x
            x += item.width + item.gap
        # lay a tie strip along the top of a transistor row, which keeps every device within the latch-up distance
        if row["strip"]:
            kind, net, strip_y = row["strip"]
            left = row["items"][0].x - row["items"][0].origin_x - TIE_GAP - 500
            right = row["items"][-1].x - row["items"][-1].origin_x + row["items"][-1].width + TIE_GAP + 500
            params = {"w": (right - left) / 1e9, "l": 1e-6}
            cell = drawing.pcell(kind, params)
            strip = Item(cell, params, right - left, 0, strip_y + cell.bbox().top, -cell.bbox().left)
            strip.x = left + strip.origin_x
            strip.placed_y = strip_y
            for x in (500, right - left - 500):
                strip.add("Via1", x - 95, strip_y + 405, x + 95, strip_y + 595)
                strip.terminals.append((net, x, strip_y + 355, "up", "Metal2"))
            row["items"].append(strip)
        below = sorted({t[0] for item in row["items"] for t in item.terminals if t[3] == "down"})
        above = sorted({t[0] for item in row["items"] for t in item.terminals if t[3] == "up"})
        bottom = min(item.bottom for item in row["items"])
        top = max(item.top for item in row["items"])
        lower = {net: cursor + 300 + index * TRACK_PITCH for index, net in enumerate(below)}
        base = cursor + 300 + max(len(below) - 1, 0) * TRACK_PITCH + 700 - bottom
        upper = {net: base + top + 700 + index * TRACK_PITCH for index, net in enumerate(above)}
        for item in row["items"]:
            drawing.place(item.cell, item.x, base + getattr(item, "placed_y", 0))
            for layer, left, low, right, high in item.boxes:
                drawing.box(layer, item.x + left, base + low, item.x + right, base + high)
            for net, tx, ty, side, layer in item.terminals:
                track = lower[net] if side == "down" else upper[net]
                stubs.append((net, item.x + tx, base + ty, track, layer))
                tracks.setdefault((net, track), []).append(item.x + tx)
        if row["well"]:
            left = min(item.x - item.origin_x for item in row["items"])
            right = max(item.x - item.origin_x + item.width for item in row["items"])
            drawing.box("NWell", left - 100, base - 700, right + 100, base + top + 100)
        row["span"] = (base + bottom, base + top)
        cursor = (max(upper.values()) if upper else base + top) + ROW_GAP

    # draw the stubs and their vias at the tracks
    for net, x, y, track, layer in stubs:
        if layer == "Metal2":
            low, high = sorted((y, track + (150 if track > y else -150)))
            drawing.box("Metal2", x - 100, low, x + 100, high)
            drawing.via("Via2", x, track)
        else:
            low, high = sorted((y, track + (150 if track > y else -150)))
            drawing.box("Metal4", x - 100, low, x + 100, high)
            drawing.via("Via3", x, track)

    # run one trunk per net that spans channels or leaves the block
    by_net = {}
    for net, track in tracks:
        by_net.setdefault(net, []).append(track)
    trunked = sorted(net for net, ys in by_net.items() if len(ys) > 1 or net in ports)
    missing_ports = [port for port in ports if port not in by_net]
    if missing_ports:
        raise PlanError(f"{block}: ports {missing_ports} reach no device")
    trunk_x = {net: -2000 - index * TRACK_PITCH for index, net in enumerate(trunked)}
    for (net, track), xs in tracks.items():
        left, right = min(xs) - 150, max(xs) + 150
        if net in trunk_x:
            left = trunk_x[net] - 150
            drawing.via("Via3", trunk_x[net], track)
        if right - left < 1000:
            right = left + 1000
        drawing.box("Metal3", left, track - 100, right, track + 100)
    for net in trunked:
        ys = by_net[net]
        low, high = min(ys) - 150, max(ys) + 150
        if high - low < 1000:
            high = low + 1000
        x = trunk_x[net]
        drawing.box("Metal4", x - 100, low, x + 100, high)
        if net in ports:
            drawing.box("Metal4.pin", x - 100, low, x + 100, high)
            text = db.Text(net, db.Trans(x, low + 300))
            drawing.top.shapes(drawing.layers["Metal4.text"]).insert(text)

    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    drawing.layout.write(gds_path)
    bbox = drawing.top.bbox()
    log(f"{block}: wrote {gds_path}, {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um")
    return drawing


def write_png(gds_path, png_path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds_path, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 640, 480)
    log(f"wrote {png_path}, {os.path.getsize(png_path)} bytes")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the core analog blocks from the kit's PCells.")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    parser.add_argument("--circuits", default="circuits")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--png", help="folder for layout_BLOCK.png images")
    args = parser.parse_args(argv)
    try:
        load_kit()
        for block in args.blocks:
            gds = os.path.join(args.out, f"{block}.gds")
            draw_block(block, os.path.join(args.circuits, f"{block}.spice"), gds)
            if args.png:
                write_png(gds, os.path.join(args.png, f"layout_{block}.png"))
    except (PlanError, OSError, KeyError) as error:
        print(f"draw_core: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
