import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
sys.path += [kit + "/libs.tech/klayout/python", kit + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, GATPOLY, CONT, PSD, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)
METAL2_LABEL = (10, 25)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
pcells = {}
tracks = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def use(net, x, y):
    tracks.setdefault(round(y, 3), {}).setdefault(net, []).append(x)


def via1(x, y):
    x, y = snap(x), snap(y)
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(x, y):
    x, y = snap(x), snap(y)
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x, y):
    x, y = snap(x), snap(y)
    via1(x, y)
    via2(x, y)
    box(METAL2, x - 0.13, y - 0.28, x + 0.13, y + 0.28)
    box(METAL3, x - 0.13, y - 0.28, x + 0.13, y + 0.28)


def shapes_of(cell, layer):
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged().each()),
                  key=lambda found: found.left)


# devices

def pcell(kind, w, l, ng=None):
    key = (kind, w, l, ng)
    if key not in pcells:
        parameters = {"w": f"{w}u", "l": f"{l}u"} | ({"ng": ng} if ng else {})
        pcells[key] = layout.create_cell(kind, "SG13_dev", parameters)
    return pcells[key]


def mos(kind, w, l, ng, x, y, strip_nets, gate_net, gate_track, strip_tracks, mirror=False):
    cell = pcell(kind, w, l, ng)
    width = shapes_of(cell, ACTIV)[-1].right
    place = pya.DTrans(pya.DTrans.M90, pya.DVector(x + width, y)) if mirror else pya.DTrans(pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), place))

    for strip, net in zip(shapes_of(cell, METAL1), strip_nets):
        strip = place * strip
        connect(net, strip.center().x, strip.bottom, strip.top, strip_tracks[net])

    fingers = [place * finger for finger in shapes_of(cell, GATPOLY)]
    gate_bar(fingers, y, gate_net, gate_track)
    return width


def connect(net, x, bottom, top_edge, track):
    if bottom + 0.2 <= track <= top_edge - 0.2:
        via1(x, track)
    else:
        box(METAL1, x - 0.08, top_edge - 0.1, x + 0.08, track)
        via1(x, track)
    use(net, x, track)


def gate_bar(fingers, y, net, track):
    left = min(finger.left for finger in fingers)
    right = max(finger.right for finger in fingers)
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    for finger in fingers:
        box(GATPOLY, finger.left, finger.bottom, finger.right, y - 0.3)
    box(GATPOLY, left, y - 0.55, right, y - 0.25)

    count = max(1, int((right - left - 0.14 + 0.18) // 0.34))
    pitch = (right - left - 0.3) / max(count - 1, 1)
    for n in range(count):
        x = snap(left + 0.15 + n * pitch if count > 1 else (left + right) / 2)
        box(CONT, x - 0.08, y - 0.48, x + 0.08, y - 0.32)
    first = left + 0.07 if count > 1 else (left + right) / 2 - 0.08
    last = right - 0.07 if count > 1 else (left + right) / 2 + 0.08
    box(METAL1, first, y - 0.53, last, y - 0.27)

    middle = snap((left + right) / 2)
    box(METAL1, middle - 0.08, y - 0.4, middle + 0.08, track)
    via1(middle, track)
    use(net, middle, track)


def tap(kind, size, x, y, net, track):
    cell = pcell(kind, size, size)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    metal = shapes_of(cell, METAL1)[0].moved(x, y)
    connect(net, metal.center().x, metal.bottom, metal.top, track)


def row(y, center, sides, gap, strip_tracks, gate_tracks):
    """Devices outward from the axis: the center one, then each pair with its right device mirrored."""
    edge = 0.0
    if center:
        kind, w, l, ng, nets, gate = center
        width = shapes_of(pcell(kind, w, l, ng), ACTIV)[-1].right
        mos(kind, w, l, ng, -width / 2, y, nets, gate, gate_tracks[gate], strip_tracks)
        edge = width / 2
    for kind, w, l, ng, left_nets, left_gate, right_nets, right_gate in sides:
        width = shapes_of(pcell(kind, w, l, ng), ACTIV)[-1].right
        mos(kind, w, l, ng, -edge - gap - width, y, left_nets, left_gate, gate_tracks[left_gate], strip_tracks)
        mos(kind, w, l, ng, edge + gap, y, right_nets, right_gate, gate_tracks[right_gate], strip_tracks, mirror=True)
        edge += gap + width
    return edge


# standard cells

library = pya.Layout()
library.read(kit + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
standard = {}


def standard_cell(name, x, mirror=False):
    if name not in standard:
        standard[name] = layout.create_cell(name)
        standard[name].copy_tree(library.cell(name))
    width = library.cell(name).dbbox_per_layer(library.layer(189, 4)).width()
    place = pya.DTrans(pya.DTrans.M90, pya.DVector(x + width, 0)) if mirror else pya.DTrans(pya.DVector(x, 0))
    top.insert(pya.DCellInstArray(standard[name].cell_index(), place))
    return lambda local: place * pya.DPoint(local, 0)


def m2_path(points):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 == x1:
            box(METAL2, x0 - 0.1, min(y0, y1) - 0.145, x0 + 0.1, max(y0, y1) + 0.145)
        else:
            box(METAL2, min(x0, x1) - 0.145, y0 - 0.1, max(x0, x1) + 0.145, y0 + 0.1)


def m3_path(points):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 == x1:
            box(METAL3, x0 - 0.1, min(y0, y1) - 0.145, x0 + 0.1, max(y0, y1) + 0.145)
        else:
            box(METAL3, min(x0, x1) - 0.145, y0 - 0.1, max(x0, x1) + 0.145, y0 + 0.1)


def riser(net, x, ys):
    for y in ys:
        via2(x, y)
        use(net, x, y)
    low, high = min(ys) - 0.145, max(ys) + 0.145
    if high - low < 0.72:
        low, high = (low + high) / 2 - 0.36, (low + high) / 2 + 0.36
    box(METAL3, x - 0.1, low, x + 0.1, high)


def label(text, x, y):
    top.shapes(layout.layer(*METAL2_LABEL)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


# output stage: inverters and rs latch, nand gates at the axis
pin_a, pin_y = 0.47, 0.97
nand_b, nand_a, nand_y = 0.475, 1.435, 0.96
rs_n = standard_cell("sg13g2_nand2_1", 0.0)
inv_n1 = standard_cell("sg13g2_inv_1", 1.92)
inv_n0 = standard_cell("sg13g2_inv_1", 3.36)
rs_p = standard_cell("sg13g2_nand2_1", -1.92, mirror=True)
inv_p1 = standard_cell("sg13g2_inv_1", -3.36, mirror=True)
inv_p0 = standard_cell("sg13g2_inv_1", -4.80, mirror=True)
pin_level = 1.685

for inv0, inv1, nand in ((inv_n0, inv_n1, rs_n), (inv_p0, inv_p1, rs_p)):
    buffered, inverted, input_a = inv0(pin_y).x, inv1(pin_y).x, nand(nand_a).x
    via1(buffered, 2.6)
    via1(inv1(pin_a).x, pin_level)
    m2_path([(buffered, 2.6), (inv1(pin_a).x, 2.6), (inv1(pin_a).x, pin_level)])
    via1(inverted, 1.0)
    via1(input_a, pin_level)
    m2_path([(inverted, 1.0), (input_a, 1.0), (input_a, pin_level)])

# the rs latch crosses on metal3 for outp and on metal2 for outn
via1(rs_n(nand_y).x, 2.6)
via1(rs_p(nand_b).x, pin_level)
m2_path([(rs_n(nand_y).x, 2.6), (rs_p(nand_b).x, 2.6), (rs_p(nand_b).x, pin_level)])
stack(rs_p(nand_y).x, 1.9)
stack(rs_n(nand_b).x, pin_level)
m3_path([(rs_p(nand_y).x, 1.9), (rs_n(nand_b).x, 1.9), (rs_n(nand_b).x, pin_level)])
label("outp", rs_n(nand_b).x, pin_level)
label("outn", 0.2, 2.6)
stack(inv_p0(pin_a).x, pin_level)
stack(inv_n0(pin_a).x, pin_level)
lat_x = -inv_p0(pin_a).x

# channel tracks, bottom to top
# every channel reads the same from either side, so each p net and its n twin see the same neighbors;
# the grounded shields keep the latch nodes off the preamp outputs
def channel(base, names):
    return [(name, base + 0.5 * n) for n, name in enumerate(names)]


shields = {"VSS": set(), "VDD": set()}


def tracks_of(pairs, aliases=None):
    found = {}
    for name, y in pairs:
        if name in shields:
            shields[name].add(y)
        for net in (aliases or {}).get(name, [name]):
            found.setdefault(net, y)
    return found


twins = {"int": ["int_p", "int_n"], "amp": ["amp_p", "amp_n"], "lat": ["lat_p", "lat_n"]}
below_nmos = channel(4.4, ["VSS", "lat_p", "clk", "lat_n", "VSS", "amp_p", "amp_n", "VSS"])
n_gates = tracks_of(below_nmos)
y_nmos = below_nmos[-1][1] + 0.9
below_pmos = channel(y_nmos + 4.4, ["VSS", "foot", "int", "amp", "VSS", "lat_p", "lat_n", "VSS", "clk", "vbp"])
n_strips = p_gates = tracks_of(below_pmos, twins)
y_pmos = below_pmos[-1][1] + 0.9
above_pmos = channel(y_pmos + 4.4, ["VDD", "tail", "int", "lat", "VDD", "inp", "tail", "inn"])
p_strips = tracks_of(above_pmos[:5], twins)
between_pairs = channel(above_pmos[-1][1] + 11.3, ["VDD", "inn", "tail", "inp"])
pair_gates = [tracks_of(above_pmos[5:]), tracks_of(between_pairs)]
y_pairs = [above_pmos[-1][1] + 0.9, between_pairs[-1][1] + 0.9]

# strongarm, preamp loads and cross pair
nmos_edge = row(y_nmos, ("nmos", 2, 0.13, 1, ["VSS", "foot"], "clk"), [
    ("nmos", 4, 0.5, 1, ["int_p", "foot"], "amp_p", ["int_n", "foot"], "amp_n"),
    ("nmos", 1.5, 0.2, 1, ["lat_p", "int_p"], "lat_n", ["lat_n", "int_n"], "lat_p"),
    ("nmos", 0.5, 3, 1, ["VSS", "amp_p"], "amp_p", ["VSS", "amp_n"], "amp_n"),
    ("nmos", 0.15, 4.5, 1, ["VSS", "amp_p"], "amp_n", ["VSS", "amp_n"], "amp_p"),
], 0.6, n_strips, n_gates)

# latch pmos and precharge at the axis, the preamp tail in two halves outside them
pmos_edge = row(y_pmos, None, [
    ("pmos", 1.5, 0.2, 1, ["lat_p", "VDD"], "lat_n", ["lat_n", "VDD"], "lat_p"),
    ("pmos", 0.5, 0.13, 1, ["lat_p", "VDD"], "clk", ["lat_n", "VDD"], "clk"),
    ("pmos", 0.5, 0.13, 1, ["int_p", "VDD"], "clk", ["int_n", "VDD"], "clk"),
    ("pmos", 8, 2, 2, ["VDD", "tail", "VDD"], "vbp", ["VDD", "tail", "VDD"], "vbp"),
], 0.6, p_strips, p_gates)
box(PSD, -pmos_edge - 0.18, y_pmos - 0.3, pmos_edge + 0.18, y_pmos + 4.3)

# preamp input pair in a well of its own at tail, common centroid: A B B A over B A A B
# the end dummies have every terminal at tail, so they are off and drop out of the netlist
A, B = ("amp_n", "inp"), ("amp_p", "inn")
pair_rows = [[A, B, B, A], [B, A, A, B]]
pair_strips = []
for y, gates, units in zip(y_pairs, pair_gates, pair_rows):
    strips = {"tail": y + 2, units[0][0]: y + 4, units[1][0]: y + 6}
    pair_strips.append(strips)
    sides = [("pmos", 20, 0.6, 2, ["tail", drain, "tail"], gate, ["tail", other_drain, "tail"], other_gate)
             for (drain, gate), (other_drain, other_gate) in zip(reversed(units[:2]), units[2:])]
    sides.append(("pmos", 10, 0.6, 1, ["tail", "tail"], "tail", ["tail", "tail"], "tail"))
    pair_edge = row(y, None, sides, 0.5, strips, gates)
    box(PSD, -pair_edge - 0.18, y - 0.3, pair_edge + 0.18, y + 10.3)
    for side in (-1, 1):
        tap("ntap1", 1, side * (pair_edge + 1.2) - 0.5, y + 1.5, "tail", strips["tail"])

# body ties
for side in (-1, 1):
    tap("ptap1", 0.78, side * (nmos_edge + 1.2) - 0.39, y_nmos, "VSS", n_strips["VSS"])
    tap("ntap1", 1, side * (pmos_edge + 1.2) - 0.5, y_pmos, "VDD", p_strips["VDD"])

edge = max(nmos_edge, pmos_edge, pair_edge) + 2.0
box(NWELL, -pmos_edge - 2.2, y_pmos - 0.6, pmos_edge + 2.2, y_pmos + 4.6)
box(NWELL, -pair_edge - 2.2, y_pairs[0] - 0.6, pair_edge + 2.2, y_pairs[1] + 10.6)

# supplies from the standard cells' rails
for side in (-1, 1):
    box(METAL1, side * 4.8, -0.22, side * (edge + 0.6), 0.22)
    box(METAL1, side * 4.8, 3.56, side * (edge + 0.6), 4.0)
    via1(side * edge, 0.0)
    riser("VSS", side * edge, [0.0, *sorted(shields["VSS"])])
    via1(side * (edge + 0.5), 3.78)
    riser("VDD", side * (edge + 0.5), [3.78, *sorted(shields["VDD"])])

# risers between channels
for side, suffix in ((-1, "_p"), (1, "_n")):
    riser("lat" + suffix, side * lat_x, [pin_level, n_gates["lat" + suffix], n_strips["lat" + suffix], p_strips["lat" + suffix]])
    riser("amp" + suffix, side * 1.5, [n_gates["amp" + suffix], n_strips["amp" + suffix]] + [strips["amp" + suffix] for strips in pair_strips])
    riser("int" + suffix, side * 4.5, [n_strips["int" + suffix], p_strips["int" + suffix]])
riser("inp", -5.2, [gates["inp"] for gates in pair_gates])
riser("inn", 5.2, [gates["inn"] for gates in pair_gates])
riser("tail", 0.0, [p_strips["tail"], pair_gates[0]["tail"], y_pairs[0] + 2, pair_gates[1]["tail"], y_pairs[1] + 2])
riser("clk", 0.0, [n_gates["clk"], p_gates["clk"]])

# metal2 tracks
for y, nets in sorted(tracks.items()):
    spans = []
    for net, xs in nets.items():
        low, high = min(xs) - 0.145, max(xs) + 0.145
        if high - low < 0.72:
            low, high = (low + high) / 2 - 0.36, (low + high) / 2 + 0.36
        box(METAL2, low, y - 0.1, high, y + 0.1)
        spans.append((low, high, net))
    spans.sort()
    for (_, high, net), (low, _, other) in zip(spans, spans[1:]):
        assert low - high >= 0.21, f"tracks {net} and {other} meet at y {y}"

# ports
label("VDD", -edge - 0.5, p_strips["VDD"])
label("VSS", -edge, n_strips["VSS"])
label("inp", -5.2, pair_gates[0]["inp"])
label("inn", 5.2, pair_gates[0]["inn"])
label("clk", 0.0, p_gates["clk"])
label("vbp", 0.0, p_gates["vbp"])

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
