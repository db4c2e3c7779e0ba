import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)

METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL2_TEXT = (10, 25)

# unit row
# A: VOUT to tap_lo, B: tap_lo to tap_mid, C: tap_mid to tap_hi, D: tap_hi to VSS, X: dummy.
# A and D have equal first and second moments about the centre, so the mid tap
# is an exact 12-against-12 common centroid and the other taps are half a pitch off.
PATTERN = "XADDAADDAADDBCAADDAADDAADX"
PITCH = 3.0
UNIT_W = 2.0
UNIT_L = 77.0
HEAD_TOP = UNIT_L + 0.43
HEAD_BOTTOM = -0.43
TRACK_PITCH = 0.8
TRACK_W = 0.3
STUB_W = 0.6

# compensation caps, right of the row, stacked down from CAP_TOP_Y
# width, height, top plate and bottom plate of xc_upper, xc_lo_mid, xc_mid_hi, xc_mid_feed and xc_lower
SPINE_X = {"tap_hi": 79.0, "tap_lo": 80.5, "VSS": 82.0, "VOUT": 83.5, "tap_mid": 85.0}
CAP_X = 88.1
CAP_TOP_Y = 86.0
CAP_GAP = 3.0
CAPS = [
    (90.0, 6.1, "tap_lo", "VOUT"),
    (90.0, 32.51, "tap_lo", "tap_mid"),
    (90.0, 32.51, "tap_hi", "tap_mid"),
    (90.0, 3.95, "tap_mid", "VOUT"),
    (5.4, 5.4, "tap_hi", "VSS"),
]


def node_name(index):
    return {0: "VOUT", 11: "tap_lo", 12: "tap_mid", 13: "tap_hi", 24: "VSS"}.get(index, f"n{index}")


def unit_nets():
    """Top and bottom net at each row position, with even string nodes on top."""
    upper = iter(range(1, 12))
    lower = iter(range(24, 13, -1))
    nets = []
    for letter in PATTERN:
        if letter == "X":
            nets.append(("VSS", None))
            continue
        if letter == "A":
            unit = next(upper)
        elif letter == "D":
            unit = next(lower)
        else:
            unit = 12 if letter == "B" else 13
        ends = (node_name(unit - 1), node_name(unit))
        nets.append(ends if unit % 2 == 1 else ends[::-1])
    return nets


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, layer, x, y, size=0.19):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, lowest, highest):
    """Vias and pads from Metal{lowest} up to Metal{highest} at one point."""
    vias = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
    for level in range(lowest, highest):
        via(cell, vias[level], x, y)
    for level in range(lowest, highest + 1):
        box(cell, metals[level], x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def draw_row(top, layout, nets):
    unit = layout.create_cell("rppd", "SG13_dev", {"w": "2u", "l": "77u", "b": 0, "ps": "0.18u"})
    for position in range(len(nets)):
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(position * PITCH, 0)))

    # dummies shorted over their own body
    for position, letter in enumerate(PATTERN):
        if letter == "X":
            x = position * PITCH + UNIT_W / 2
            box(top, METAL1, x - STUB_W / 2, HEAD_BOTTOM, x + STUB_W / 2, HEAD_TOP)


def draw_channel(top, nets, side):
    """One Metal2 track per net above (side 0) or below (side 1) the row, Metal1 stubs from the heads."""
    names = []
    for pair in nets:
        if pair[side] and pair[side] not in names:
            names.append(pair[side])
    outer = ["VSS", "VOUT"] if side == 0 else ["tap_hi", "tap_lo"]
    names = [name for name in names if name not in outer] + [name for name in outer if name in names]

    tracks = {}
    for index, name in enumerate(names):
        if side == 0:
            tracks[name] = HEAD_TOP + 0.77 + index * TRACK_PITCH
        else:
            tracks[name] = HEAD_BOTTOM - 0.77 - index * TRACK_PITCH

    reach = {name: [] for name in names}
    for position, pair in enumerate(nets):
        name = pair[side]
        if not name:
            continue
        x = position * PITCH + UNIT_W / 2
        y = tracks[name]
        head = HEAD_TOP - 0.3 if side == 0 else HEAD_BOTTOM + 0.3
        end = y + TRACK_W / 2 if side == 0 else y - TRACK_W / 2
        box(top, METAL1, x - STUB_W / 2, head, x + STUB_W / 2, end)
        via(top, VIA1, x, y)
        reach[name].append(x)

    for name, y in tracks.items():
        if name in SPINE_X:
            reach[name].append(SPINE_X[name])
        box(top, METAL2, min(reach[name]) - 0.4, y - TRACK_W / 2, max(reach[name]) + 0.4, y + TRACK_W / 2)
    return tracks


def draw_tap(top, layout, y_vss):
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": "2u", "l": "2u"})
    x, y = -4.0, UNIT_L - 4.0
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(x, y)))
    box(top, METAL1, x + 0.7, y + 1.0, x + 1.3, y_vss + TRACK_W / 2)
    via(top, VIA1, x + 1.0, y_vss)
    box(top, METAL2, x + 0.6, y_vss - TRACK_W / 2, UNIT_W / 2, y_vss + TRACK_W / 2)


def draw_cap(top, layout, y, width, height, top_net, bottom_net, tracks):
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:g}u", "l": f"{height:g}u"})
    top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(CAP_X, y)))
    landing = round(y + 0.7 * height, 2)
    strap = round(y + 0.3 * height, 2)

    # top plate: TopMetal1 out to a TopVia1 on its spine
    # The PCell's own TopMetal1 lies inside the MIM for some sizes, which leaves an
    # edge facing the MIM (MIM.e), so the plate is covered whole, 0.05 beyond the MIM.
    spine = SPINE_X[top_net]
    box(top, TOPMETAL1, spine - 0.9, y - 0.05, CAP_X + width + 0.05, y + height + 0.05)
    via(top, TOPVIA1, spine, landing, 0.42)
    box(top, METAL5, spine - 0.5, landing - 0.5, spine + 0.5, landing + 0.5)
    via_stack(top, spine, landing, 3, 5)
    box(top, METAL3, spine - 0.3, tracks[top_net], spine + 0.3, landing)
    via_stack(top, spine, tracks[top_net], 2, 3)

    # bottom plate: Metal5 strap to its spine
    spine = SPINE_X[bottom_net]
    box(top, METAL5, spine - 0.3, strap - 0.5, CAP_X, strap + 0.5)
    via_stack(top, spine, strap, 3, 5)
    box(top, METAL3, spine - 0.3, tracks[bottom_net], spine + 0.3, strap)
    via_stack(top, spine, tracks[bottom_net], 2, 3)


def label(top, name, x, y):
    top.shapes(top.layout().layer(*METAL2_TEXT)).insert(pya.DText(name, pya.DTrans(x, y)))


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("divider")
    nets = unit_nets()

    draw_row(top, layout, nets)
    upper = draw_channel(top, nets, 0)
    lower = draw_channel(top, nets, 1)
    tracks = {**upper, **lower}
    draw_tap(top, layout, upper["VSS"])
    y = CAP_TOP_Y
    for width, height, top_net, bottom_net in CAPS:
        y -= height
        draw_cap(top, layout, y, width, height, top_net, bottom_net, tracks)
        y -= CAP_GAP

    # ports on the tracks, beside the spines
    for name in SPINE_X:
        label(top, name, SPINE_X[name], tracks[name])

    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
