import re
from pathlib import Path

import pya

root = Path(__file__).resolve().parent.parent
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
          "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0), "nwell": (31, 0),
          "tgo": (44, 0), "m5label": (67, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

# placement: rows bottom to top, each a kind, the widest finger and the unit sequence
# a device appears once for each of its equal parallel units
CCDU_ROWS = [
    ("n", 32, "mbn mbn1 mbn1 mbn mbn2 mbn3 mbn3 mbn2 mn1 mn3 mn1n mn3n mn3n mn1n mn3 mn1"),
    ("n", 12, "mldn mdb mnfn mpfn1 mpfn2 mrcn man mbn4 mcn5 mdn5 mdn5 mcn5 mbn4 man mrcn mpfn2 mpfn1 mnfn mdb mldn "
              "mdbn mxn mxn mdbn"),
    ("n", 15, "mdcn mxcn mddn mxdn mxdn mddn mxcn mdcn"),
    ("n", 9, "mlan mcan mlan mlbn mcbn4 mlbn"),
    ("n", 8, "mcdb mcnfn mcpn1 mcpn2 mcrcn mccn mcdn mcxcn mcxdn mcbn2 mcxn mcbp1 mcbn sgnp sgpp sgnn sgpn "
             "sdb sdbn svcn ssdb ssnfn sspfn1 sspfn2 ssrcn ssan ssbn4 sscn ssdn ssbn ssxn sdcn ssxcn sddn ssxdn "
             "sbnp sbnn sp sn"),
    ("p", 8, "mcdt mcnfp mcpp1 mcpp2 mcrcp mccp mcdp mcdcp mcxcp mcddp mcxdp mctn mcxp mcbn1 mcbp sdt sdtn svcp "
             "ssdt ssnfp sspfp1 sspfp2 ssrcp ssap ssbp sscp ssdp sstn ssxp sdcp ssdcp ssxcp sddp ssddp ssxdp "
             "sib sibn"),
    ("p", 12, "mlap mcap mlap mlbp mcbp2 mlbp mdcp mxcp mddp mxdp mxdp mddp mxcp mdcp"),
    ("p", 18.6, "mldp mdt mnfp mpfp1 mpfp2 mrcp map mbp mcp5 mdp5 mdp5 mcp5 mbp map mrcp mpfp2 mpfp1 mnfp mdt mldp "
                "mdtn mxp mxp mdtn"),
    ("islands", 10, "mp1 mp4 mp1n mp4n mp4n mp1n mp4 mp1"),
    ("p", 32, "mib mbp1 mbp2 mbp2 mbp1 mib mibn mbp3 mbp4 mbp4 mbp3 mibn"),
    ("cap", 0, "cvcp cvcn"),
]
RA_ROWS = [
    ("n", 8, "sn1 sn2 sn3"),
    ("p", 8, "sp1 sp2 sp3"),
    ("res", 0, "ra1 ra2"), ("res", 0, "ra3 ra4"), ("res", 0, "ra5"), ("res", 0, "ra6"), ("res", 0, "ra7"),
    ("res", 0, "ra8"),
]
ARRAY = ["ABBA", "BAAB", "BAAB", "ABBA"]
UNIT = 53.4
PITCH = 57.0

TRACK = 0.6
BUS = 1.6
GRID = 0.8


def subckt(path, name):
    text = re.sub(r"\$.*", "", Path(path).read_text())
    body = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    devices = {}
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        values = {k: float(v.rstrip("u")) for k, v in (w.split("=") for w in words if "=" in w)}
        nodes = [w for w in words[1:] if "=" not in w]
        devices[words[0][1:]] = {"model": nodes[-1], "nets": nodes[:-1], **values}
    return body.group(1).split(), devices


def um(value):
    return f"{value:.6g}u"


pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: v if isinstance(v, str) else um(v)
                                                            for k, v in params.items()})
    return pcells[key]


def boxes(cell, name):
    return sorted((s.dbox for s in cell.each_shape(layer[name]) if s.is_box()),
                  key=lambda b: (b.left, b.bottom))


class Nets(dict):
    def __init__(self, mapping=(), prefix=""):
        super().__init__(mapping)
        self.prefix = prefix

    def __missing__(self, name):
        return self.prefix + name


# shapes in a local frame, which trans places in the core; terminals are m2 points (x, y, net)
class Block:
    def __init__(self, trans, nets):
        self.trans = trans
        self.nets = nets
        self.terminals = []

    def net(self, name):
        return self.nets[name]

    def box(self, name, x0, y0, x1, y1):
        top.shapes(layer[name]).insert(self.trans * pya.DBox(x0, y0, x1, y1))

    def via(self, name, x, y):
        size = {"v1": 0.19, "v2": 0.19, "v3": 0.19, "v4": 0.19, "tv1": 0.42, "tv2": 0.9, "cont": 0.16}[name]
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y, rotation=0):
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans * pya.DCplxTrans(1, rotation, False, x, y)))


# the schematic's ng is the number of fingers drawn, so that it simulates the finger width of the layout:
# a ratio of two devices holds only between equal fingers (a 2.5 um nmos finger drawn as two of 1.25 um
# carried 3.5 % less current at the same gate drive), so each placement takes ng / units of them
def fingers(device, units, widest):
    count = int(device.get("ng", 1))
    if count % units:
        raise ValueError(f"ng={count} does not split into {units} equal units")
    finger = device["w"] / count
    if finger > widest + 1e-9 or abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise ValueError(f"finger of {finger} um is over the row's {widest} um or off the 10 nm grid")
    return count // units


# one unit at x with its activ from y=0 up: sources strapped above, drains below, gate bar and contact on top
def mos(block, device, units, x, widest):
    d, g, s, b = device["nets"]
    width = device["w"] / units
    count = fingers(device, units, widest)
    kind = "nmosHV" if device["model"] == "sg13_hv_nmos" else "pmosHV"
    cell = pcell(kind, w=width, l=device["l"], ng=str(count))
    x += 1.3
    block.place(cell, x, 0)
    height = width / count
    stripes = boxes(cell, "m1")
    gates = boxes(cell, "poly")
    sources, drains = stripes[0::2], stripes[1::2]
    for stripe in sources:
        block.box("m1", x + stripe.left, height, x + stripe.right, height + 1.26)
    for stripe in drains:
        block.box("m1", x + stripe.left, -1.06, x + stripe.right, 0)
    block.box("m1", x + sources[0].left - 0.07, height + 0.9,
              x + max(sources[-1].right + 0.07, sources[0].left + 0.3), height + 1.26)
    block.box("m1", x + drains[0].left - 0.07, -1.06,
              x + max(drains[-1].right + 0.07, drains[0].left + 0.3), -0.7)
    block.box("poly", x - 1.3, height + 0.1, x + gates[-1].right, height + 0.5)
    for gate in gates:
        block.box("poly", x + gate.left, height, x + gate.right, height + 0.3)
    block.via("cont", x - 1.02, height + 0.3)
    block.box("m1", x - 1.27, height + 0.05, x - 0.77, height + 0.55)
    points = [(x - 1.02, height + 0.3, g), (x + sources[0].center().x, height + 1.08, s),
              (x + drains[0].center().x, -0.88, d)]
    for px, py, net in points:
        block.via("v1", px, py)
        block.terminals.append((px, py, block.net(net)))
    outline = cell.dbbox().moved(pya.DVector(x, 0))
    return outline.right, pya.DBox(x - 1.3, -1.06, outline.right, height + 1.26), b, outline


def tap(block, kind, x0, x1, y, net, via_x):
    cell = pcell(kind, w=x1 - x0, l=1.0)
    block.place(cell, x0, y)
    block.via("v1", via_x, y + 0.5)
    block.terminals.append((via_x, y + 0.5, block.net(net)))


# both plates stacked down to m2 beside the cmim, the top plate on the left
def cap(block, device, x):
    plate, bottom = device["nets"]
    side = device["w"]
    x += 3.5
    block.place(pcell("cmim", w=side, l=side), x, 0)
    middle = side / 2
    block.box("tm1", x - 3.5, middle - 0.85, x + 1.5, middle + 0.85)
    block.box("m5", x + side, middle - 0.5, x + side + 3.5, middle + 0.5)
    stacks = [(x - 2.65, plate, ["tv1", "v4", "v3", "v2"]), (x + side + 2.9, bottom, ["v4", "v3", "v2"])]
    for px, net, vias in stacks:
        for name in vias:
            block.via(name, px, middle)
        for metal in ["m2", "m3", "m4", "m5"][:len(vias)]:
            block.box(metal, px - 0.5, middle - 0.5, px + 0.5, middle + 0.5)
        block.terminals.append((px, middle, block.net(net)))
        blocked.append(block.trans * pya.DBox(px - 0.5, middle - 0.5, px + 0.5, middle + 0.5))
    return x + side + 3.5, pya.DBox(x - 3.5, -0.6, x + side + 3.5, side + 0.6)


# lying along x, one end on each side
def resistor(block, device, x):
    a, b, _ = device["nets"]
    cell = pcell("rppd", w=device["w"], l=device["l"])
    frame = cell.dbbox()
    x -= frame.bottom
    block.place(cell, x + frame.top, -frame.left, 90)
    ends = sorted((pya.DCplxTrans(1, 90, False, x + frame.top, -frame.left) * e for e in boxes(cell, "m1")),
                  key=lambda e: e.left)
    for end, net in zip(ends, [b, a]):
        center = end.center()
        block.via("v1", center.x, center.y)
        block.terminals.append((center.x, center.y, block.net(net)))
    return x + frame.height(), pya.DBox(x, 0, x + frame.height(), frame.width())


# rows upward from y=0, each with a channel above it of one m3 track per net, which every terminal
# reaches by its own m2 column
def draw_rows(block, rows, devices):
    y, width = 0.0, 0.0
    tracks = {}
    for kind, widest, sequence in rows:
        names = sequence.split()
        row_block = Block(block.trans * pya.DCplxTrans(0, y), block.nets)
        row_block.terminals = block.terminals
        start = len(block.terminals)
        x, extent = 4.0, pya.DBox()
        for name in names:
            device = devices[name]
            if kind == "cap":
                x, frame = cap(row_block, device, x)
            elif kind == "res":
                x, frame = resistor(row_block, device, x)
            else:
                x, frame, bulk, outline = mos(row_block, device, names.count(name), x, widest)
                if kind == "islands":
                    frame = frame + pya.DBox(frame.left, -3.0, frame.right, 0)
                    tap(row_block, "ntap1", outline.left + 0.7, outline.right - 0.7, -3.0, bulk,
                        outline.right - 1.2)
                    row_block.box("nwell", outline.left, -3.7, outline.right, outline.top)
                    x += 3.5
            extent += frame
            x += 1.0
        low, high = extent.bottom, extent.top
        width = max(width, extent.right + 1.0)
        if kind in "np":
            left, right = extent.left - 3.0, extent.right + 0.5
            strap = left + 0.5
            tapkind = "ptap1" if kind == "n" else "ntap1"
            supply = "vss" if kind == "n" else "vdd"
            tap(row_block, tapkind, left, right, -3.0, supply, strap)
            low = -3.7
            # a second strip on top keeps tall rows within 20 um of a tie (lu.a, lu.b)
            if extent.height() > 20:
                tap(row_block, tapkind, left, right, high + 0.6, supply, strap)
                high += 2.3
            if kind == "p":
                row_block.box("nwell", left - 0.7, low, right + 0.7, high)
        if kind not in ("cap", "res"):
            row_block.box("tgo", extent.left - 3.6, low - 0.4, extent.right + 1.0, high + 0.4)
        nets = []
        for _, _, net in block.terminals[start:]:
            if net not in nets:
                nets.append(net)
        base = y + high + 1.8
        for number, net in enumerate(nets):
            track_y = base + number * TRACK
            spots = [px for px, _, n in block.terminals[start:] if n == net]
            tracks.setdefault(net, []).append([track_y, min(spots), max(spots)])
        for px, py, net in block.terminals[start:]:
            track_y = tracks[net][-1][0]
            block.box("m2", px - 0.15, y + py - 0.25, px + 0.15, track_y + 0.25)
            block.via("v2", px, track_y)
        y = base + len(nets) * TRACK + 5.5 - low
        if kind in ("cap", "res"):
            y -= 3.0
    return tracks, y - 5.5, width


# an m4 column for each net on more than one track or shared with the rest of the core, on to the bus
def columns(block, tracks, shared, bus_y, x_range):
    for net, spans in tracks.items():
        if len(spans) < 2 and net not in shared:
            continue
        ys = [s[0] for s in spans] + ([bus_y[net]] if net in shared else [])
        middle = sum(s[1] + s[2] for s in spans) / (2 * len(spans))
        low, high = min(ys), max(ys)
        for step in range(400):
            x = round((middle + (step // 2 + 1) * GRID * (-1) ** step) / GRID) * GRID
            if not x_range[0] <= x <= x_range[1]:
                continue
            strip = block.trans * pya.DBox(x - 0.15, low - 0.25, x + 0.15, high + 0.25)
            if not any(strip.enlarged(0.3, 0.3).overlaps(b) for b in blocked):
                break
        else:
            raise RuntimeError(f"no column for {net}")
        blocked.append(strip)
        block.box("m4", x - 0.15, low - 0.25, x + 0.15, high + 0.25)
        for span in spans:
            span[1], span[2] = min(span[1], x), max(span[2], x)
            block.via("v3", x, span[0])
        if net in shared:
            block.via("v4", x, bus_y[net])
            bus_spots.setdefault(net, []).append((block.trans * pya.DPoint(x, 0)).x)
    for spans in tracks.values():
        for track_y, x0, x1 in spans:
            block.box("m3", x0 - 0.15, track_y - 0.15, max(x1 + 0.15, x0 + 0.5), track_y + 0.15)


blocked = []
bus_spots = {}
ports, core = subckt(root / "cells/core.sp", "core")
ccdu_ports, ccdu = subckt(root / "cells/ccdu.sp", "ccdu")
drawn = {name for _, _, sequence in CCDU_ROWS for name in sequence.split()}
if drawn != set(ccdu):
    raise RuntimeError(f"ccdu rows and netlist differ in {', '.join(sorted(drawn ^ set(ccdu)))}")
instances = {name: device for name, device in core.items() if device["model"] == "ccdu"}
shared = set(ports).union(*(device["nets"] for device in instances.values()))
order = ports + sorted(shared - set(ports))


def ccdu_block(trans, instance):
    return Block(trans, Nets(zip(ccdu_ports, instances[instance]["nets"]), instance + "_"))


# ccdus: apf2 below the bus, apf1 its mirror image above, both about the array's axis, inv at the end
# one ccdu is drawn and cleared first, since its size places the bus and the other two
tracks, ccdu_top, ccdu_width = draw_rows(ccdu_block(pya.DCplxTrans(), "apf1"), CCDU_ROWS, ccdu)
bus_base = ccdu_top + 4.0
bus_y = {net: bus_base + i * BUS for i, net in enumerate(order)}
axis = bus_base + (len(order) - 1) * BUS / 2
array_right = 6 * PITCH + 3.0
ccdu_left = array_right + 24.0
gap = 6.0
places = {"apf2": (pya.DCplxTrans(ccdu_left, 0), bus_y),
          "apf1": (pya.DCplxTrans(1, 0, True, ccdu_left, 2 * axis), {n: 2 * axis - y for n, y in bus_y.items()}),
          "inv": (pya.DCplxTrans(ccdu_left + ccdu_width + gap, 0), bus_y)}
top.clear()
blocked.clear()
for instance, (trans, local_bus) in places.items():
    block = ccdu_block(trans, instance)
    tracks, _, _ = draw_rows(block, CCDU_ROWS, ccdu)
    columns(block, tracks, shared, local_bus, (0, ccdu_width))

# ra and its range switches, above the bus beside apf1
ra_bottom = bus_base + len(order) * BUS + 4.0
ra = Block(pya.DCplxTrans(ccdu_left + ccdu_width + gap, ra_bottom), Nets())
tracks, _, ra_width = draw_rows(ra, RA_ROWS, core)
columns(ra, tracks, shared, {net: y - ra_bottom for net, y in bus_y.items()}, (0, ra_width))

# capacitor array with a ring of dummies, plates tied to vss
array_bottom = axis - (6 * PITCH + 3.0) / 2
array = Block(pya.DCplxTrans(0, array_bottom), Nets())
array_bus = {net: y - array_bottom for net, y in bus_y.items()}
unit = pcell("cmim", w=UNIT, l=UNIT)
lines = {"p1": [], "p2": []}
for i in range(6):
    for j in range(6):
        x, y = 3.0 + i * PITCH, 3.0 + j * PITCH
        array.place(unit, x, y)
        cx, cy = x + UNIT / 2, y + UNIT / 2
        if 0 < i < 5 and 0 < j < 5:
            net = "p1" if ARRAY[j - 1][i - 1] == "A" else "p2"
            for dx in (-10, 10):
                array.via("tv2", cx + dx, cy + (12 if net == "p1" else -12))
            continue
        direction = (-1, 0) if i == 0 else (1, 0) if i == 5 else (0, -1) if j == 0 else (0, 1)
        reach = UNIT / 2 + 2.5
        ex, ey = cx + direction[0] * reach, cy + direction[1] * reach
        array.box("tm1", min(cx, ex) - 0.85 * (direction[0] == 0), min(cy, ey) - 0.85 * (direction[1] == 0),
                  max(cx, ex) + 0.85 * (direction[0] == 0), max(cy, ey) + 0.85 * (direction[1] == 0))
        array.via("tv1", ex - 1.0 * direction[0], ey - 1.0 * direction[1])
array.box("m5", 0, 0, array_right, array_right)
bars = {"p1": array_right + 11.5, "p2": array_right + 4.5}
for j in range(1, 5):
    cy = 3.0 + j * PITCH + UNIT / 2
    for net, offset in (("p1", 12), ("p2", -12)):
        array.box("tm2", 3.0 + PITCH, cy + offset - 1.5, bars[net] + 1.5, cy + offset + 1.5)
        lines[net].append(cy + offset)
    array.via("tv2", bars["p2"], cy - 12)
for net, layer_name in (("p1", "tm2"), ("p2", "tm1")):
    ys = lines[net] + [array_bus[net]]
    array.box(layer_name, bars[net] - 1.5, min(ys) - 1.5, bars[net] + 1.5, max(ys) + 1.5)
    array.via("tv1", bars[net], array_bus[net])
    bus_spots[net].append(bars[net])
array.via("tv2", bars["p1"], array_bus["p1"])
array.box("tm1", bars["p1"] - 1.5, array_bus["p1"] - 1.5, bars["p1"] + 1.5, array_bus["p1"] + 1.5)
bus_spots["vss"].append(array_right - 1.0)

# bus and port labels
bus = Block(pya.DCplxTrans(), Nets())
for net, spots in bus_spots.items():
    y = bus_y[net]
    bus.box("m5", min(spots) - 0.6, y - 0.4, max(spots) + 0.6, y + 0.4)
    if net in ports:
        top.shapes(layer["m5label"]).insert(pya.DText(net, pya.DTrans(min(spots), y)))

gds = root / "build/layout/core.gds"
gds.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(gds))
print(f"core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

view = pya.LayoutView()
view.load_layout(str(gds))
view.max_hier()
view.zoom_fit()
view.save_image(str(root / "doc/layout_core.png"), 1000, 700)
