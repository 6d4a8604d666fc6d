# Gaussian core layout
#
# Run with the kit's KLayout: klayout -zz -r layout/gcore.py -rd out=build/gds/gcore.gds
# Devices are the kit's PCells, placed one at a time in rows. Source and
# drain straps run down in Metal1 to Metal2 tracks below their row, gate
# straps up to tracks above it; Metal3 columns on the right join a net's
# tracks across rows and carry the port labels.
import sys

import pya

OUT = globals().get("out", "build/gds/gcore.gds")


def fail(message):
    """Stop with an error: KLayout exits 0 on a SystemExit that carries a message."""
    sys.stderr.write(f"gcore.py: {message}\n")
    sys.exit(1)

# nets that leave the cell, in the schematic's port order
PORTS = ["VTRI", "VGR", "VB", "VBL", "SEGL", "SEGH", "VREP", "IBCORE", "VG", "VGREF", "VDDA", "VSS"]

# rows from the bottom: (kind, devices); a device is
# (name, model, w um, l um, fingers, drain, gate, source) for MOS and
# (name, model, w um, l um, segments, end a, end b) for resistors.
# D marks a dummy: every terminal on the row's supply.
NMOS, PMOS, RES, CAP = "nmos", "pmos", "res", "cap"
TIE = ("TIE",)

# triode array in two rows centred one above the other: signal (S) and replica (R)
# fingers of each group (base B, low L, high H), with a dummy D at the centre of the
# longer row. Each row holds as many S as R fingers of every group, and their
# positions about the centre sum to zero in both, so every group is common-centroid
# across and up. The check after placement measures it.
TRIODE_ROWS = [
    ["BR", "BS", "BS", "HR", "LR", "D", "HS", "LS", "BR", "BR", "BS"],
    ["BR", "HS", "BS", "LS", "HR", "BR", "LR", "BS"],
]
TRIODE_GATE = {"BS": "VB", "LS": "GSL", "HS": "GSH", "BR": "VBL", "LR": "GSLR", "HR": "GSHR"}
DUMMY_TRIODE = ("nmos", 0.75, 1, 1, "D", "D", "D")


def triode_rows():
    rows = []
    count = {}
    dummies = 0
    for order in TRIODE_ROWS:
        devices = []
        for tag in ["D"] + order + ["D"]:
            if tag == "D":
                devices.append((f"DT{dummies}",) + DUMMY_TRIODE)
                dummies += 1
                continue
            side = tag[1]
            count[side] = count.get(side, 0) + 1
            drain = "TS" if side == "S" else "VREP"
            devices.append((f"MT{side}{count[side]}", "nmos", 0.75, 1, 1, drain, TRIODE_GATE[tag], "VSS"))
        rows.append(devices)
    return rows


TRIODE_LONG, TRIODE_SHORT = triode_rows()


# squarer and replica squarer, ABBA ABBA with end dummies
SQUARER_ROW = [("DQ0", "pmos", 5, 1, 1, "D", "D", "D")] + [
    (f"MQ{tag}{index}", "pmos", 5, 1, 1, "TS" if tag == "S" else "VREP",
     "VTRI" if tag == "S" else "VGR", "VDDA")
    for tag, index in [("S", 1), ("R", 1), ("R", 2), ("S", 2), ("S", 3), ("R", 3), ("R", 4), ("S", 4)]
] + [("DQ1", "pmos", 5, 1, 1, "D", "D", "D")]

# exponential pair, each device split in two halves, ABBA with end dummies,
# between the followers' shunt devices
PAIR_ROW = [
    ("MSS", "nmos", 240, 0.3, 24, "XS", "DS", "VSS"),
    TIE,
    ("DX0", "nmos", 10, 0.2, 2, "D", "D", "D"),
    ("MXR_A", "nmos", 50, 0.2, 10, "PG", "PG", "XR"),
    ("MXS_A", "nmos", 50, 0.2, 10, "VG", "PG", "XS"),
    ("MXS_B", "nmos", 50, 0.2, 10, "VG", "PG", "XS"),
    ("MXR_B", "nmos", 50, 0.2, 10, "PG", "PG", "XR"),
    ("DX1", "nmos", 10, 0.2, 2, "D", "D", "D"),
    TIE,
    ("MSR", "nmos", 240, 0.3, 24, "XR", "DR", "VSS"),
]

# bias and follower sinks, in two rows to keep the cell near square. Each sink is
# four units of the bias diode's size with a substrate tie between units, which
# keeps every part of it within LU.b's 20 um of a tie.
SINK_ROW = [
    ("MNB1", "nmos", 32, 4, 4, "NB", "NB", "VSS"),
    TIE,
    ("MNB2", "nmos", 32, 4, 4, "NB", "NB", "VSS"),
] + [
    device
    for unit in "ABCD"
    for device in (TIE, (f"MNS_{unit}", "nmos", 32, 4, 4, "DS", "NB", "VSS"))
]

# reference follower sink, clamp and group switches
SWITCH_ROW = [
    device
    for unit in "ABCD"
    for device in ((f"MNR_{unit}", "nmos", 32, 4, 4, "DR", "NB", "VSS"), TIE)
] + [
    ("MCR", "nmos", 2, 1, 1, "VCG", "VCG", "VREP"),
    ("MCS", "nmos", 12, 1, 6, "CLG", "VCG", "TS"),
    ("MCC", "nmos", 10, 0.5, 2, "TS", "CLG", "VSS"),
    TIE,
    ("MLI2", "nmos", 0.5, 0.13, 1, "SLB", "SEGL", "VSS"),
    ("MLN", "nmos", 1, 0.13, 1, "GSL", "SEGL", "VB"),
    ("MLD", "nmos", 0.3, 4, 1, "GSL", "SLB", "VSS"),
    ("MLRN", "nmos", 1, 0.13, 1, "GSLR", "SEGL", "VBL"),
    ("MLRD", "nmos", 0.3, 4, 1, "GSLR", "SLB", "VSS"),
    ("MHI2", "nmos", 0.5, 0.13, 1, "SHB", "SEGH", "VSS"),
    ("MHN", "nmos", 1, 0.13, 1, "GSH", "SEGH", "VB"),
    ("MHD", "nmos", 0.3, 4, 1, "GSH", "SHB", "VSS"),
    ("MHRN", "nmos", 1, 0.13, 1, "GSHR", "SEGH", "VBL"),
    ("MHRD", "nmos", 0.3, 4, 1, "GSHR", "SHB", "VSS"),
]

# PMOS bias bank, bulk at VDDA, in two rows
BANK_ROW = [
    ("MPB", "pmos", 96, 1, 10, "IBCORE", "IBCORE", "VDDA"),
    ("MPR1", "pmos", 96, 1, 10, "PG", "IBCORE", "VDDA"),
    TIE,
    ("MPR2", "pmos", 96, 1, 10, "PG", "IBCORE", "VDDA"),
    ("MPR3", "pmos", 96, 1, 10, "PG", "IBCORE", "VDDA"),
    TIE,
    ("MPT", "pmos", 96, 1, 10, "XR", "IBCORE", "VDDA"),
    ("MPN", "pmos", 96, 1, 10, "NB", "IBCORE", "VDDA"),
]

# follower standing sources, clamp bias and group switches, bulk at VDDA
SOURCE_ROW = [
    ("MPS1", "pmos", 96, 1, 10, "XS", "IBCORE", "VDDA"),
    ("MPS2", "pmos", 96, 1, 10, "XS", "IBCORE", "VDDA"),
    TIE,
    ("MPS3", "pmos", 96, 1, 10, "XS", "IBCORE", "VDDA"),
    ("MPS4", "pmos", 96, 1, 10, "XS", "IBCORE", "VDDA"),
    TIE,
    ("MPS5", "pmos", 96, 1, 10, "XS", "IBCORE", "VDDA"),
    ("MPS6", "pmos", 96, 1, 10, "XS", "IBCORE", "VDDA"),
    TIE,
    ("MCB1", "pmos", 1, 1, 1, "VCG", "IBCORE", "VDDA"),
    ("MCB2", "pmos", 1, 1, 1, "CLG", "IBCORE", "VDDA"),
    TIE,
    ("MLI1", "pmos", 1, 0.13, 1, "SLB", "SEGL", "VDDA"),
    ("MLP", "pmos", 2, 0.13, 1, "GSL", "SLB", "VB"),
    ("MLRP", "pmos", 2, 0.13, 1, "GSLR", "SLB", "VBL"),
    ("MHI1", "pmos", 1, 0.13, 1, "SHB", "SEGH", "VDDA"),
    ("MHP", "pmos", 2, 0.13, 1, "GSH", "SHB", "VB"),
    ("MHRP", "pmos", 2, 0.13, 1, "GSHR", "SHB", "VBL"),
]

# followers: bulk at their own source, each in a well of its own
FOLLOWER_ROW = [
    ("MFS", "pmos", 64, 0.5, 8, "DS", "TS", "XS"),
    ("MFR", "pmos", 64, 0.5, 8, "DR", "VSS", "XR"),
]

# load and zero-current twin side by side; the lift resistor in its rhigh and
# rppd parts, and the followers' nulling resistors
LOAD_ROW = [
    ("RL", "rppd", 2, 14.55, 1, "VDDA", "VG"),
    ("RT", "rppd", 2, 14.55, 1, "VDDA", "VGREF"),
    ("RLIFT", "rhigh", 0.5, 21.25, 4, "VBL", "LIFT"),
    ("RSLOPE", "rppd", 0.5, 26.1, 10, "LIFT", "VB"),
    ("RZS", "rppd", 0.5, 12, 1, "DS", "DZS"),
    ("RZR", "rppd", 0.5, 12, 1, "DR", "DZR"),
]

# followers' Miller capacitors, top plate first
CAP_ROW = [
    ("CDS", "cmim", 15.2, 15.2, 1, "DZS", "XS"),
    ("CDR", "cmim", 15.2, 15.2, 1, "DZR", "XR"),
]

# ordered so that the triode node, the followers' outputs and the load
# node each span two or three neighbouring rows
ROWS = [
    (NMOS, SINK_ROW),
    (NMOS, SWITCH_ROW),
    (NMOS, TRIODE_LONG),
    (NMOS, TRIODE_SHORT),
    (PMOS, SQUARER_ROW),
    (PMOS, FOLLOWER_ROW),
    (PMOS, BANK_ROW),
    (PMOS, SOURCE_ROW),
    (NMOS, PAIR_ROW),
    (RES, LOAD_ROW),
    (CAP, CAP_ROW),
]

# ---- geometry, in nm
GRID = 5
TRACK_W, TRACK_PITCH = 300, 1200
VIA = 190
DEVICE_GAP = 700
ROW_GAP = 1500
TIE_W = 780

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("gcore")
layer = {name: ly.layer(*spec) for name, spec in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0),
    "via1": (19, 0), "via2": (29, 0), "nwell": (31, 0), "psd": (14, 0),
    "m5": (67, 0), "topmetal1": (126, 0),
    "m1text": (8, 25), "m2text": (10, 25), "m3text": (30, 25),
}.items()}


def snap(value):
    return int(round(value / GRID)) * GRID


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(snap(min(x1, x2)), snap(min(y1, y2)),
                                           snap(max(x1, x2)), snap(max(y1, y2))))


def pcell(kind, params, x, y):
    cell = ly.create_cell(kind, "SG13_dev", params)
    if cell is None:
        fail(f"the kit has no PCell {kind}")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(snap(x), snap(y))))
    return cell


def via1(x, y):
    """Via1 centred at (x, y) with its Metal1 and Metal2 pads."""
    half = VIA // 2
    rect("via1", x - half, y - half, x + half, y + half)
    rect("m1", x - half - 50, y - half - 10, x + half + 50, y + half + 10)
    rect("m2", x - half - 50, y - half - 10, x + half + 50, y + half + 10)


def via2(x, y):
    half = VIA // 2
    rect("via2", x - half, y - half, x + half, y + half)
    rect("m2", x - half - 50, y - half - 10, x + half + 50, y + half + 10)
    rect("m3", x - half - 50, y - half - 50, x + half + 50, y + half + 50)


# every Metal2 track: net -> list of (y, x1, x2)
tracks = {}
# gate centres of every placed finger: (gate, source) -> list of (x, y)
fingers_at = {}
# points to strap to a track: (net, x, y_from, side)
straps = []


def supply_of(kind):
    return "VDDA" if kind == PMOS else "VSS"


def place_mos(kind, device, x, y):
    name, model, w, l, fingers, drain, gate, source = device
    finger_w = snap(w * 1000 / fingers)
    pcell(model, {"w": f"{w}u", "l": f"{l}u", "ng": str(fingers)}, x, y)
    pitch = snap(l * 1000) + 380
    supply = supply_of(kind)
    nets = {"D": drain, "G": gate, "S": source}
    if drain == "D":
        nets = {"D": supply, "G": supply, "S": supply}
    # source and drain strips alternate, drain on the odd ones
    for strip in range(fingers + 1):
        sx = x + 150 + strip * pitch
        net = nets["D"] if strip % 2 else nets["S"]
        straps.append((net, sx, y, "down"))
    # gate bar above the active area joins the fingers
    gx1 = x + 340 - 100
    gx2 = x + 340 + (fingers - 1) * pitch + snap(l * 1000) + 100
    top_y = y + finger_w + 180
    rect("poly", gx1, top_y, gx2, top_y + 340)
    for finger in range(fingers):
        cx = x + 340 + finger * pitch + snap(l * 1000) / 2
        rect("cont", cx - 80, top_y + 90, cx + 80, top_y + 250)
        fingers_at.setdefault((gate, source), []).append((cx, y + finger_w / 2))
    first = x + 340 + snap(l * 1000) / 2
    last = first + (fingers - 1) * pitch
    rect("m1", first - 130, top_y + 40, last + 130, top_y + 300)
    straps.append((nets["G"], first, top_y + 300, "up"))
    width = fingers * pitch + 300
    return width, finger_w


def place_res(device, x, y):
    name, model, w, l, segments, end_a, end_b = device
    body = snap(l * 1000)
    pitch = snap(w * 1000) + 1200
    for segment in range(segments):
        sx = x + segment * pitch
        pcell(model, {"w": f"{w}u", "l": f"{l}u"}, sx, y)
    centre = snap(w * 1000) / 2
    # series jumpers, alternately at the top and at the bottom heads
    for segment in range(segments - 1):
        ax = x + segment * pitch + centre
        bx = ax + pitch
        hy = y + body + 200 if segment % 2 == 0 else y - 200
        rect("m1", ax - 130, hy - 130, bx + 130, hy + 130)
    # first segment's bottom head is end a; the last one's free head is end b
    straps.append((end_a, x + centre, y - 200, "down"))
    last_x = x + (segments - 1) * pitch + centre
    if segments % 2:
        straps.append((end_b, last_x, y + body + 200, "up"))
    else:
        straps.append((end_b, last_x, y - 200, "down"))
    return segments * pitch, body


def place_cap(device, x, y):
    """MIM capacitor; the top plate reaches Metal1 through a stack on its right,
    the bottom plate (Metal5) through a stack on its left."""
    name, model, w, l, _, top_net, bottom_net = device
    size = snap(w * 1000)
    origin = x + 2200
    pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, origin, y)
    middle = y + size / 2
    # top plate
    top_x = origin + size + 600 + 1500
    pcell("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}, top_x, middle)
    rect("topmetal1", origin + size - 1000, middle - 820, top_x + 820, middle + 820)
    straps.append((top_net, top_x, middle, "down"))
    # bottom plate
    bottom_x = x + 600
    rect("m5", bottom_x - 400, middle - 400, origin, middle + 400)
    pcell("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5"}, bottom_x, middle)
    straps.append((bottom_net, bottom_x, middle, "down"))
    return top_x + 820 + 2000 - x, size


def place_tie(kind, x, y, height):
    """Substrate or well tie strip on its supply's track below the row."""
    height = max(snap(height), 1000)
    if kind == PMOS:
        pcell("ntap1", {"w": "1u", "l": f"{height / 1000}u"}, x, y)
        straps.append(("VDDA", x + 500, y + 300, "down"))
        return 1000
    pcell("ptap1", {"w": f"{TIE_W / 1000}u", "l": f"{height / 1000}u"}, x, y)
    straps.append(("VSS", x + TIE_W / 2, y + 300, "down"))
    return TIE_W


def below_nets(kind, devices):
    """Nets of the straps that run down from a row, before it is placed."""
    nets = set()
    if kind not in (RES, CAP):
        nets.add(supply_of(kind))
    for device in devices:
        if device is TIE:
            continue
        if kind == CAP:
            nets.update({device[5], device[6]})
        elif kind == RES:
            nets.add(device[5])
            if device[4] % 2 == 0:
                nets.add(device[6])
        elif device[5] == "D" or devices is FOLLOWER_ROW:
            nets.update({supply_of(kind), device[5], device[7]})
        else:
            nets.update({device[5], device[7]})
    return nets


def tie_width(kind):
    return 1000 if kind == PMOS else TIE_W


def device_width(kind, device):
    if kind == CAP:
        return snap(device[2] * 1000) + 7120
    if kind == RES:
        return device[4] * (snap(device[2] * 1000) + 1200)
    return device[4] * (snap(device[3] * 1000) + 380) + 300


def row_width(kind, devices):
    """Width of a row as build_row places it."""
    if devices is FOLLOWER_ROW:
        return sum(1000 + DEVICE_GAP + device_width(PMOS, d) + 3000 for d in devices)
    width = 0
    if kind not in (RES, CAP):
        width += 2 * (tie_width(kind) + 500) + DEVICE_GAP
    for device in devices:
        if device is TIE:
            width += 500 + tie_width(kind) + DEVICE_GAP + 500
        else:
            width += device_width(kind, device) + DEVICE_GAP
    return width


def build_row(kind, devices, y, x0):
    """Place one row from x0, its ties and its tracks; return the top of its tracks."""
    if devices is FOLLOWER_ROW:
        return build_followers(devices, y, x0)
    x = x0
    heights = [2000]
    start = len(straps)
    if kind not in (RES, CAP):
        x += place_tie(kind, x, y, 2000) + DEVICE_GAP + 500
    for device in devices:
        if device is TIE:
            x += 500
            x += place_tie(kind, x, y, 2000) + DEVICE_GAP + 500
            continue
        if kind == CAP:
            width, height = place_cap(device, x, y)
        elif kind == RES:
            width, height = place_res(device, x, y)
        else:
            width, height = place_mos(kind, device, x, y)
        heights.append(height)
        x += width + DEVICE_GAP
    if kind not in (RES, CAP):
        x += 500
        x += place_tie(kind, x, y, 2000)
    if kind == PMOS:
        rect("nwell", x0 - 400, y - 400, x + 400, y + max(heights) + 400)
    return lay_tracks(start, y, y + max(heights) + 900)


def build_followers(devices, y, x0):
    """Each follower in a well of its own, the well tied to its source."""
    x = x0
    heights = []
    start = len(straps)
    for device in devices:
        name, model, w, l, fingers, drain, gate, source = device
        straps.append((source, x + 500, y + 300, "down"))
        pcell("ntap1", {"w": "1u", "l": "2u"}, x, y)
        dx = x + 1000 + DEVICE_GAP
        width, height = place_mos(PMOS, device, dx, y)
        heights.append(height)
        rect("nwell", x - 400, y - 400, dx + width + 400, y + height + 400)
        x = dx + width + 3000
    return lay_tracks(start, y, y + max(heights) + 900)


def lay_tracks(start, base, row_top):
    """Metal2 tracks for this row's straps: S/D nets below, gate nets above."""
    mine = straps[start:]
    below = sorted({net for net, _, _, side in mine if side == "down"})
    above = sorted({net for net, _, _, side in mine if side == "up"})
    track_y = {}
    for index, net in enumerate(below):
        track_y[(net, "down")] = base - 900 - index * TRACK_PITCH
    for index, net in enumerate(above):
        track_y[(net, "up")] = row_top + index * TRACK_PITCH
    for net, x, y, side in mine:
        ty = track_y[(net, side)]
        rect("m1", x - 80, y, x + 80, ty)
        via1(x, ty)
    for (net, side), ty in track_y.items():
        xs = [x for n, x, _, s in mine if n == net and s == side]
        tracks.setdefault(net, []).append((ty, min(xs), max(xs)))
    return row_top + len(above) * TRACK_PITCH


# ---- rows, bottom to top, each above the tracks of the one before, all
# ending at one right edge so that their tracks reach the columns short; the
# short triode row is centred on the long one
y = 0
edge = max(row_width(kind, devices) for kind, devices in ROWS)
for kind, devices in ROWS:
    y += ROW_GAP + 900 + len(below_nets(kind, devices)) * TRACK_PITCH
    x0 = edge - row_width(kind, devices)
    if devices is TRIODE_SHORT:
        x0 = edge - (row_width(kind, TRIODE_LONG) + row_width(kind, devices)) / 2
    y = build_row(kind, devices, y, snap(x0))

# ---- Metal3 columns on the right join each net's tracks
right = max(x2 for rows in tracks.values() for _, _, x2 in rows) + 2000
# the fast inner nodes take the columns nearest the rows
FAST = ["TS", "XS", "XR", "VG", "VGREF", "PG", "DS", "DR", "VREP"]
nets = sorted(tracks, key=lambda net: (net not in FAST, FAST.index(net) if net in FAST else 0,
                                       net not in PORTS, net))
for index, net in enumerate(nets):
    cx = right + index * 1500
    ys = [ty for ty, _, _ in tracks[net]]
    for ty, x1, x2 in tracks[net]:
        rect("m2", x1 - 150, ty - TRACK_W / 2, cx + 150, ty + TRACK_W / 2)
        via2(cx, ty)
    rect("m3", cx - 200, min(ys) - 200, cx + 200, max(ys) + 200)
    if net in PORTS:
        top.shapes(layer["m3text"]).insert(pya.Text(net, snap(cx), snap(max(ys))))

# ---- matched groups, told apart by gate and source: signal and replica must
# share one centroid. Drains are left to LVS.
MATCHED = [
    ("squarer", ("VTRI", "VDDA"), ("VGR", "VDDA")),
    ("exponential pair", ("PG", "XS"), ("PG", "XR")),
    ("triode base", ("VB", "VSS"), ("VBL", "VSS")),
    ("triode low", ("GSL", "VSS"), ("GSLR", "VSS")),
    ("triode high", ("GSH", "VSS"), ("GSHR", "VSS")),
]
off = []
for group, signal, replica in MATCHED:
    a, b = fingers_at.get(signal, []), fingers_at.get(replica, [])
    if not a or len(a) != len(b):
        fail(f"{group}: {len(a)} signal and {len(b)} replica fingers")
    # compare sums scaled by the other side's count, so the test is exact in integers
    dx = sum(x for x, _ in a) * len(b) - sum(x for x, _ in b) * len(a)
    dy = sum(y for _, y in a) * len(b) - sum(y for _, y in b) * len(a)
    scale = len(a) * len(b)
    print(f"gcore.py: {group}: centroid offset {dx / scale:.0f} nm across, {dy / scale:.0f} nm up "
          f"({len(a)} fingers a side)")
    if dx or dy:
        off.append(group)
if off:
    fail(f"not common-centroid: {', '.join(off)}")

missing = [port for port in PORTS if port not in tracks]
if missing:
    fail(f"ports with no wire: {missing}")

ly.write(OUT)
print(f"gcore.py: wrote {OUT}")
