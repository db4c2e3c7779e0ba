import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
sys.path += [kit + "/libs.tech/klayout/python", kit + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
METAL2_LABEL = (10, 25)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("sink_loop")
pcells = {}
tracks = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def use(net, x, y, width=0.2):
    entry = tracks.setdefault(round(y, 3), {"width": width, "nets": {}})
    entry["width"] = max(entry["width"], width)
    entry["nets"].setdefault(net, []).append(x)


def via1(x, y):
    x, y = snap(x), snap(y)
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(x, y):
    x, y = snap(x), snap(y)
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def cell_of(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda found: found.left)


# devices and taps

class Row:
    """Devices placed left to right from x at height y, gates to tracks below, strips to tracks above or across."""

    def __init__(self, x, y, strip_tracks, gate_tracks, widths={}):
        self.x, self.y = x, y
        self.strip_tracks, self.gate_tracks, self.widths = strip_tracks, gate_tracks, widths

    def skip(self, gap):
        self.x += gap

    def mos(self, kind, w, l, ng, strip_nets, gate_net, mirror=False, gap=0.5):
        cell = cell_of(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        width = shapes_of(cell, ACTIV)[-1].right
        x = self.x
        place = pya.DTrans(pya.DTrans.M90, pya.DVector(x + width, self.y)) if mirror else pya.DTrans(pya.DVector(x, self.y))
        top.insert(pya.DCellInstArray(cell.cell_index(), place))
        strips = sorted((place * strip for strip in shapes_of(cell, METAL1)), key=lambda found: found.left)
        for strip, net in zip(strips, strip_nets):
            if net:
                self.connect(net, strip)
            elif strip.height() < 0.6:
                # an inner node of a string is metal only for its contacts, grown to the minimum area
                box(METAL1, strip.left, strip.bottom, strip.right, strip.bottom + 0.6)
        gate_bar([place * finger for finger in shapes_of(cell, GATPOLY)], self.y, gate_net, self.gate_tracks[gate_net])
        self.x += width + gap

    def tap(self, kind, net, gap=0.8):
        cell = cell_of(kind, w="1u", l="1u")
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(self.x, self.y))))
        self.connect(net, shapes_of(cell, METAL1)[0].moved(self.x, self.y))
        self.x += 1.0 + gap

    def connect(self, net, strip):
        track = self.strip_tracks[net]
        x = strip.center().x
        if not strip.bottom + 0.2 <= track <= strip.top - 0.2:
            assert track > strip.top, f"{net} track at {track} below its strip"
            box(METAL1, x - 0.08, strip.top - 0.1, x + 0.08, track)
        via1(x, track)
        use(net, x, track, self.widths.get(net, 0.2))


def gate_bar(fingers, y, net, track):
    left = min(finger.left for finger in fingers)
    right = max(finger.right for finger in fingers)
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    for finger in fingers:
        box(GATPOLY, finger.left, y - 0.3, finger.right, finger.bottom)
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


# wiring between rows

def riser(net, x, ys):
    for y in ys:
        via2(x, y)
        use(net, x, y)
    box(METAL3, x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145)


def via_stack(x, y, lowest, highest):
    vias = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
    for level in range(lowest, highest):
        box(vias[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(lowest, highest + 1):
        box(metals[level], x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def draw_tracks():
    for y, entry in sorted(tracks.items()):
        half = entry["width"] / 2
        spans = []
        for net, xs in entry["nets"].items():
            low, high = min(xs) - 0.145, max(xs) + 0.145
            if high - low < 0.72:
                low, high = (low + high) / 2 - 0.36, (low + high) / 2 + 0.36
            box(METAL2, low, y - half, high, y + half)
            spans.append((low, high, net))
        spans.sort()
        for (_, high, net), (low, _, other) in zip(spans, spans[1:]):
            assert low - high >= 0.21, f"tracks {net} and {other} meet at y {y}"
    levels = sorted(tracks)
    for lower, upper in zip(levels, levels[1:]):
        gap = upper - lower - (tracks[lower]["width"] + tracks[upper]["width"]) / 2
        assert gap >= 0.21, f"tracks at {lower} and {upper} too close"


def label(text, x, y):
    top.shapes(layout.layer(*METAL2_LABEL)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def track_start(net, y):
    return min(tracks[round(y, 3)]["nets"][net])


def channel(base, names, pitch=0.5):
    return {name: base + pitch * n for n, name in enumerate(names)}


# sink row: sink (S), park diode (P) and window copies (C, O) as single 10u fingers, dummies (X) at the ends
# the sink's and the park diode's centroids lie at the row's centre, the copies half a pitch either side;
# the right half is mirrored
PATTERN = "XSPPSSPPSCOSPPSSPPSX"
FINGER = {"S": ("src", "VOUT"), "P": ("srd", "rep"), "C": ("src", "st"), "O": ("src", "ov"), "X": ("VSS", "VSS")}
sink_strips = {"VSS": 0.6, "src": 1.5, "srd": 2.5, "st": 3.4, "ov": 4.1, "VOUT": 6.0, "rep": 7.5}
sink_widths = {"src": 0.6, "srd": 0.6, "VOUT": 0.6, "rep": 0.4}
sink_gates = channel(-2.5, ["VSS", "VDD", "sink_en", "gate"])
tap_y = -4.2

sink = Row(0.0, 0.0, sink_strips, sink_gates, sink_widths)
for slot, letter in enumerate(PATTERN):
    nets = FINGER[letter]
    gate = "VSS" if letter == "X" else "gate"
    mirror = slot >= len(PATTERN) // 2
    sink.mos("nmos", 10, 2, 1, nets[::-1] if mirror else nets, gate, gap=0.52)
sink_end = sink.x

# source switches of the sink and of the park diode
sink.skip(0.6)
sink.mos("nmos", 20, 0.13, 4, ["VSS", "src", "VSS", "src", "VSS"], "sink_en", gap=0.8)
sink.mos("nmos", 20, 0.13, 4, ["VSS", "srd", "VSS", "srd", "VSS"], "VDD")
switch_end = sink.x

# substrate ties below the gate channel, between the gate legs
taps = Row(2.44, tap_y, {"VSS": sink_gates["VSS"]}, {})
while taps.x < sink_end:
    taps.tap("ptap1", "VSS", gap=8.6)
taps.x = switch_end - 0.5
taps.tap("ptap1", "VSS")

# ota nmos row: mirror load common-centroid (A xn1, B xn2) with dummies, lsb replica diodes, park gate
Y2 = 14.0
ota_gates = channel(Y2 - 3.0, ["VSS", "park", "lmid", "lsb", "d1"])
ota_strips = channel(Y2 + 8.6, ["VSS", "d1", "gate", "lsb", "lmid", "pt", "rep"])
ota = Row(0.0, Y2, ota_strips, ota_gates)
ota.tap("ptap1", "VSS")
for unit, mirror in zip("XABBAX", [False, False, False, True, True, True]):
    nets = {"X": ("VSS", "VSS"), "A": ("VSS", "d1"), "B": ("VSS", "gate")}[unit]
    ota.mos("nmos", 1.2, 8, 1, nets[::-1] if mirror else nets, "VSS" if unit == "X" else "d1", mirror=mirror)
ota.skip(0.3)
ota.tap("ptap1", "VSS")
ota.mos("nmos", 8, 2, 1, ["VSS", "lmid"], "lmid")
ota.mos("nmos", 8, 2, 1, ["lmid", "lsb"], "lsb")
ota.mos("nmos", 1, 2, 1, ["VSS", "pt"], "lmid")
ota.mos("nmos", 4, 0.13, 1, ["gate", "rep"], "park", gap=0.8)
ota.tap("ptap1", "VSS")

# pmos row in the VDD well: tail mirror and bias, lsb replica, park replica and gate, window references
Y3 = Y2 + 14.8
p_gates = channel(Y3 - 2.5, ["VSS", "park_n", "vbp", "pt"])
p_strips = channel(Y3 + 8.6, ["VDD", "pt", "tail", "lsb", "rep", "gate", "st", "ov"])
pmos = Row(0.0, Y3, p_strips, p_gates)
pmos.tap("ntap1", "VDD", gap=1.2)
p_left = pmos.x
pmos.mos("pmos", 4, 1, 1, ["VDD", "pt"], "pt")
pmos.mos("pmos", 4, 1, 1, ["VDD", "tail"], "pt")
pmos.mos("pmos", 2, 2, 1, ["VDD", "tail"], "vbp")
pmos.mos("pmos", 0.15, 0.13, 1, ["VDD", "lsb"], "VSS")
pmos.mos("pmos", 1.5, 0.13, 1, ["VDD", "rep"], "park_n")
pmos.mos("pmos", 8, 0.13, 1, ["gate", "rep"], "park_n")

# reference strings side by side, each one pcell with its inner nodes left on the shared diffusion
pmos.mos("pmos", 1.5, 0.13, 5, ["VDD", None, None, None, None, "st"], "VSS")
for _ in range(4):
    pmos.mos("pmos", 1.08, 0.13, 4, ["VDD", None, None, None, "ov"], "VSS")
p_right = pmos.x - 0.5
pmos.skip(0.7)
pmos.tap("ntap1", "VDD")
box(PSD, p_left - 0.18, Y3 - 0.3, p_right + 0.18, Y3 + 8.3)
box(NWELL, -0.5, Y3 - 0.7, pmos.x - 0.3, Y3 + 8.5)

# input pair in a well of its own at tail, common centroid: A B B A over B A A B (A xp1, B xp2)
# every terminal of the end dummies is at tail, so LVS drops them
Y4 = Y3 + 15.0
pair_rows = []
for index, order in enumerate(["ABBA", "BAAB"]):
    y = Y4 + index * 15.0
    gates = channel(y - 2.0, ["tail", "vref", "fb"])
    strips = {"tail": y + 2.0, "d1": y + 5.0, "gate": y + 8.0}
    pair = Row(0.0, y, strips, gates)
    pair.tap("ntap1", "tail", gap=1.2)
    left = pair.x
    pair.mos("pmos", 12, 1.66, 1, ["tail", "tail"], "tail")
    for slot, unit in enumerate(order):
        mirror = slot >= 2
        nets = ("tail", "d1") if unit == "A" else ("tail", "gate")
        pair.mos("pmos", 12, 1.66, 1, nets[::-1] if mirror else nets, "fb" if unit == "A" else "vref", mirror=mirror)
    pair.mos("pmos", 12, 1.66, 1, ["tail", "tail"], "tail", mirror=True)
    right = pair.x - 0.5
    pair.skip(0.7)
    pair.tap("ntap1", "tail")
    box(PSD, left - 0.18, y - 0.3, right + 0.18, y + 12.3)
    pair_rows.append((y, gates, strips, pair.x))
box(NWELL, -0.5, Y4 - 2.9, max(row[3] for row in pair_rows) - 0.3, Y4 + 15.0 + 12.7)

# miller capacitor above the ota nmos row, right of the wells; top plate VOUT, bottom plate gate
CAP_SIZE = 47.0
CAP_X = max(pmos.x, max(row[3] for row in pair_rows)) + 2.5
CAP_Y = ota_strips["rep"] + 2.0
cap = cell_of("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u")
top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(pya.DVector(CAP_X, CAP_Y))))

# top plate: TopMetal1 down to a TopVia1 at the end of the output track
# The pcell's TopMetal1 lies inside the MIM for some sizes, which leaves an edge
# facing the MIM, so the plate is covered whole, 0.05 beyond the MIM.
vout_spine = switch_end + 0.6
landing = sink_strips["VOUT"]
via_stack(vout_spine, landing, 2, 5)
use("VOUT", vout_spine, landing, 0.6)
box(METAL5, vout_spine - 0.5, landing - 0.5, vout_spine + 0.5, landing + 0.5)
box(TOPVIA1, vout_spine - 0.21, landing - 0.21, vout_spine + 0.21, landing + 0.21)
box(TOPMETAL1, CAP_X - 0.05, CAP_Y - 0.05, CAP_X + CAP_SIZE + 0.05, CAP_Y + CAP_SIZE + 0.05)
box(TOPMETAL1, vout_spine - 1.0, landing - 1.0, vout_spine + 1.0, CAP_Y + 1.0)

# bottom plate: Metal5 strap from the gate track of the pmos row
gate_spine = CAP_X - 1.2
via_stack(gate_spine, p_strips["gate"], 2, 5)
use("gate", gate_spine, p_strips["gate"])
box(METAL5, gate_spine - 0.3, p_strips["gate"] - 0.5, CAP_X, p_strips["gate"] + 0.5)

# risers left of the rows
bus = ["VSS", "VDD", "gate", "rep", "st", "ov", "d1", "lsb", "lmid", "pt", "tail", "fb", "vref"]
column = {net: -1.2 - 0.6 * n for n, net in enumerate(bus)}
pair_levels = {net: [] for net in ["tail", "d1", "gate", "fb", "vref"]}
for y, gates, strips, _ in pair_rows:
    for net in ["tail", "vref", "fb"]:
        pair_levels[net].append(gates[net])
    for net in ["tail", "d1", "gate"]:
        pair_levels[net].append(strips[net])
riser("VSS", column["VSS"], [sink_strips["VSS"], sink_gates["VSS"], ota_gates["VSS"], ota_strips["VSS"], p_gates["VSS"]])
riser("VDD", column["VDD"], [sink_gates["VDD"], p_strips["VDD"]])
riser("gate", column["gate"], [sink_gates["gate"], ota_strips["gate"], p_strips["gate"]] + pair_levels["gate"])
riser("rep", column["rep"], [sink_strips["rep"], ota_strips["rep"], p_strips["rep"]])
riser("st", column["st"], [sink_strips["st"], p_strips["st"]])
riser("ov", column["ov"], [sink_strips["ov"], p_strips["ov"]])
riser("d1", column["d1"], [ota_gates["d1"], ota_strips["d1"]] + pair_levels["d1"])
riser("lsb", column["lsb"], [ota_gates["lsb"], ota_strips["lsb"], p_strips["lsb"]])
riser("lmid", column["lmid"], [ota_gates["lmid"], ota_strips["lmid"]])
riser("pt", column["pt"], [ota_strips["pt"], p_gates["pt"], p_strips["pt"]])
riser("tail", column["tail"], [p_strips["tail"]] + pair_levels["tail"])
riser("fb", column["fb"], pair_levels["fb"])
riser("vref", column["vref"], pair_levels["vref"])

draw_tracks()

# ports
label("VDD", column["VDD"], p_strips["VDD"])
label("VSS", column["VSS"], sink_strips["VSS"])
label("VOUT", vout_spine, sink_strips["VOUT"])
label("fb", column["fb"], pair_levels["fb"][0])
label("vref", column["vref"], pair_levels["vref"][0])
label("vbp", track_start("vbp", p_gates["vbp"]), p_gates["vbp"])
label("sink_en", track_start("sink_en", sink_gates["sink_en"]), sink_gates["sink_en"])
label("park", track_start("park", ota_gates["park"]), ota_gates["park"])
label("park_n", track_start("park_n", p_gates["park_n"]), p_gates["park_n"])
label("st", column["st"], sink_strips["st"])
label("ov", column["ov"], sink_strips["ov"])

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
