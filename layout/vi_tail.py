import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pcells import Drawing, um  # noqa: E402
import well_spacing  # noqa: E402

# DEVICE SIZES
# name: (type, drain, gate, source, w, l, m, units, fingers), as in the schematic;
# each of the units is one PCell of w*m/units with that many fingers
DEVICES = {
    "XMB": ("n", "pbias", "NBIAS", "VSS", 0.4, 4, 1, 1, 1),
    "XMBP": ("p", "pbias", "pbias", "VDD", 2, 4, 1, 1, 1),
    "XMBC": ("p", "cbias", "pbias", "VDD", 1, 4, 1, 1, 1),
    "XMBD": ("n", "cbias", "cbias", "VSS", 0.5, 10, 1, 1, 1),
    "XMT": ("p", "tail", "pbias", "VDD", 4, 4, 1, 1, 2),
    "XM1": ("t", "fold_p", "VEXP", "tail", 16, 4, 1, 2, 1),  # two units for the common centroid
    "XM2": ("t", "fold_n", "rt", "tail", 16, 4, 1, 2, 1),
    "XMS1A": ("n", "fold_p", "NBIAS", "sink_p1", 6, 10, 1, 1, 1),  # one unit a segment, interleaved
    "XMS1B": ("n", "sink_p1", "NBIAS", "sink_p2", 6, 10, 1, 1, 1),
    "XMS1C": ("n", "sink_p2", "NBIAS", "VSS", 6, 10, 1, 1, 1),
    "XMS2A": ("n", "fold_n", "NBIAS", "sink_n1", 6, 10, 1, 1, 1),
    "XMS2B": ("n", "sink_n1", "NBIAS", "sink_n2", 6, 10, 1, 1, 1),
    "XMS2C": ("n", "sink_n2", "NBIAS", "VSS", 6, 10, 1, 1, 1),
    "XMK1": ("n", "stage1", "cbias", "fold_p", 10, 1, 1, 2, 1),
    "XMK2": ("n", "mirror", "cbias", "fold_n", 10, 1, 1, 2, 1),
    "XML1": ("p", "mirror", "mirror", "VDD", 8, 4, 1, 2, 1),  # two units for the common centroid
    "XML2": ("p", "stage1", "mirror", "VDD", 8, 4, 1, 2, 1),
    "XMP2": ("p", "gate", "stage1", "stage2_source", 12, 4, 1, 1, 3),  # 4u fingers, the mirror's row height
    "XMN2": ("n", "gate", "NBIAS", "VSS", 0.6, 4, 1, 1, 1),
    "XMF": ("n", "PSRC", "gate", "rt", 4, 1, 1, 1, 2),
    "XMPS": ("p", "PSRC", "PSRC", "VDD", 4, 8, 2, 2, 1),  # one unit of m each
    "XMPC": ("p", "copy", "PSRC", "VDD", 4, 8, 2, 2, 1),
    "XMPK": ("p", "NTAIL", "cascode", "copy", 8, 1, 1, 1, 4),
    "XMN": ("n", "NTAIL", "NTAIL", "VSS", 4, 8, 1, 1, 1),
    "XMRD": ("p", "replica", "replica", "VDD", 1, 8, 1, 1, 1),
    "XMRK": ("p", "cascode", "cascode", "replica", 1, 1, 1, 1, 1),
    "XMRP": ("p", "nrep", "PSRC", "VDD", 1, 8, 1, 1, 1),
    "XMRN": ("n", "nrep", "nrep", "VSS", 0.5, 8, 1, 1, 1),
    "XMRS": ("n", "cascode", "nrep", "VSS", 0.5, 8, 1, 1, 1),
    "XMOFFP": ("p", "PSRC", "ENP", "VDD", 1, 0.4, 1, 1, 1),
    "XMOFFS": ("p", "stage1", "ENP", "VDD", 1, 0.4, 1, 1, 1),
    "XMP2S": ("p", "stage2_source", "ENN", "VDD", 4, 0.4, 1, 1, 1),
    "XMOFFT": ("n", "NTAIL", "ENN", "VSS", 1, 0.45, 1, 1, 1),
    "XMOFFG": ("n", "gate", "ENN", "VSS", 1, 0.45, 1, 1, 1),
}
# devices with a dummy of their own size at the end of their group
MATCHED = {"XM1", "XM2", "XMS1A", "XMS1B", "XMS1C", "XMS2A", "XMS2B", "XMS2C", "XMK1", "XMK2", "XML1", "XML2",
           "XMPS", "XMPC", "XMN"}
RT = (0.5, 34.2, 6)  # w, l of each segment, segments
RZ = (0.5, 100, 4)
CC = (30, 30)

# ROWS
# "-" is a dummy the size of the matched unit beside it, with every terminal on the body
ROWS = {
    "n": [
        # Three segments a side cannot share one centroid, so the sinks are interleaved
        # and their centroids sit a third of a unit pitch apart.
        ["-", "XMS1A", "XMS2A", "XMS2B", "XMS1B", "XMS1C", "XMS2C", "-"],
        ["XMOFFG", "XMN2", "XMF", "-", "XMK1", "XMK2", "XMK2", "XMK1", "-", "XMB", "XMRN", "XMRS", "XMBD", "XMOFFT",
         "XMN", "-"],
    ],
    "p": [
        ["XMP2", "-", "XML1", "XML2", "XML2", "XML1", "-", "XMT", "XMBP", "XMBC", "XMOFFS", "XMP2S"],
        ["-", "XMPS", "XMPC", "XMPC", "XMPS", "-", "XMPK", "XMRK", "XMRD", "XMRP", "XMOFFP"],
    ],
    "t": [
        ["-", "XM1", "XM2", "XM2", "XM1", "-"],
    ],
}
BODY = {"n": "VSS", "p": "VDD", "t": "tail"}
PORTS = ["VDD", "VSS", "NBIAS", "VEXP", "PSRC", "NTAIL", "RTB", "ENP", "ENN"]
# quiet nets between the loop's high-impedance nets
SPINE_ORDER = ["VSS", "gate", "VDD", "stage1", "NBIAS", "null", "pbias", "rt", "cbias", "fold_p", "PSRC",
               "fold_n", "NTAIL", "mirror", "cascode", "tail", "VEXP", "nrep", "RTB", "ENP", "ENN"]

# RULES AND PITCHES
GAP = 0.9  # between device actives
PITCH = 0.9  # metal2 tracks, wide for low coupling
SPINE = 1.2  # metal3 spines
RING = 1.6  # device to guard ring
RES_PITCH = 1.4  # keeps salicide block gaps at 0.5 um
REGION_GAP = 3.0
# The kit's deck misses NW.b1 where a PMOS joins two wells' nets, so wells on
# different nets keep 3.2 um or more, which the wells bench measures.
WELL_REGION_GAP = 4.8

output = globals().get("output", "build/gds/vi_tail.gds")
png = globals().get("png", "")
drawing = Drawing("vi_tail")
box = drawing.box
place = drawing.place


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("Metal2", x - 0.145, y - 0.15, x + 0.145, y + 0.15)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.145, y - 0.15, x + 0.145, y + 0.15)
    box("Metal3", x - 0.15, y - 0.145, x + 0.15, y + 0.145)


# NETS
# channels holds each row's metal1 risers (x, net, bottom) and its track heights,
# spines[net] the places where a metal2 wire or a via stack meets that net's metal3 spine
channels = []
spines = {}


# one PCell, its gates contacted above the active
def mos(kind, w, l, fingers, nets, x, y):
    drain, gate, source = nets
    place("pmosHV" if kind in "pt" else "nmosHV", {"w": um(w), "l": um(l), "ng": str(fingers)}, x, y)
    risers = []
    step = l + 0.38
    w = w / fingers
    for index in range(fingers + 1):
        risers.append((x + 0.15 + index * step, source if index % 2 == 0 else drain, y + 0.2))
    length = fingers * step + 0.3
    for index in range(fingers):
        left = x + 0.34 + index * step
        centre = left + l / 2
        box("GatPoly", left, y + w, left + l, y + w + 0.63)
        # A gate under 0.5 um leaves no metal1 space between the source and drain
        # risers, so its contact moves past the drain on a poly strip.
        if l < 0.5:
            centre = x + l + 1.0
            box("GatPoly", left, y + w + 0.33, centre + 0.15, y + w + 0.63)
            length = centre + 0.15 - x
        box("Cont", centre - 0.08, y + w + 0.40, centre + 0.08, y + w + 0.56)
        box("Metal1", centre - 0.13, y + w + 0.35, centre + 0.13, y + w + 0.61)
        risers.append((centre, gate, y + w + 0.35))
    return risers, length, w


# devices on one baseline, then a channel of metal2 tracks above them
def row(kind, names, y):
    x = 0.0
    risers = []
    sizes = []
    for index, name in enumerate(names):
        if name == "-":
            beside = names[index + 1:index + 2] + names[max(index - 1, 0):index]
            neighbour = next(other for other in beside if other in MATCHED)
            _, _, _, _, w, l, m, units, fingers = DEVICES[neighbour]
            nets = (BODY[kind],) * 3
        else:
            _, drain, gate, source, w, l, m, units, fingers = DEVICES[name]
            nets = (drain, gate, source)
        width = w * m / units
        found, length, height = mos(kind, width, l, fingers, nets, x, y)
        sizes.append(height)
        risers += found
        x += length + GAP
    height = max(sizes)
    nets = []
    for _, net, _ in risers:
        if net not in nets:
            nets.append(net)
    track_y = {net: y + height + 1.2 + index * PITCH for index, net in enumerate(nets)}
    for riser_x, net, start in risers:
        box("Metal1", riser_x - 0.13, start, riser_x + 0.13, track_y[net] + 0.15)
        via1(riser_x, track_y[net])
    channels.append((risers, track_y))
    return x - GAP, track_y[nets[-1]] + 0.15


# guard ring, tied to its net's spine at one corner
def ring(tap, x0, y0, x1, y1, net):
    width = 1.0 if tap == "ntap1" else 0.78
    drawing.guard_ring(tap, width, x0, y0, x1, y1)
    via1(x0 + width / 2, y0 + width / 2)
    spines.setdefault(net, []).append(("stub", x0 + width / 2, y0 + width / 2))


# MOS REGIONS
regions = {}
y = 0.0
for kind in ["n", "p", "t"]:
    if regions:
        y += WELL_REGION_GAP if kind == "t" else REGION_GAP
    tap = "ptap1" if kind == "n" else "ntap1"
    width = 1.0 if tap == "ntap1" else 0.78
    bottom = y
    y += width + RING
    right = 0.0
    for names in ROWS[kind]:
        row_right, y = row(kind, names, y)
        right = max(right, row_right)
        y += RING
    y += width
    left, right = -RING - width, right + RING + width
    ring(tap, left, bottom, right, y, BODY[kind])
    box("ThickGateOx", left - 0.3, bottom - 0.3, right + 0.3, y + 0.3)
    if kind != "n":
        box("NWell", left - 0.7, bottom - 0.7, right + 0.7, y + 0.7)
    regions[kind] = (left, bottom, right, y)

# MILLER CAPACITOR
# bottom plate (metal5) on stage1, top plate (top metal1) on null
cap_x = regions["t"][2] + 4.0
cap_y = regions["t"][1]
place("cmim", {"w": um(CC[0]), "l": um(CC[1])}, cap_x, cap_y)
cap_tabs = {"stage1": ("Metal5", cap_y + 2.0, 0.7), "null": ("TopMetal1", cap_y + CC[1] - 2.0, 1.64)}

# RESISTOR ARRAYS
# horizontal segments, one above the other; left ends at x = 0
resistor_y = max(y, cap_y + CC[1] + 3.0) + 0.78 + 1.2
rows = [("VSS", RZ)] + [(None, RZ)] * RZ[2] + [("VSS", RZ), ("VSS", RT)] + [(None, RT)] * RT[2] + [("VSS", RT)]
ends = {}
for index, (dummy, (w, l, _)) in enumerate(rows):
    centre = resistor_y + index * RES_PITCH
    place("rppd", {"w": um(w), "l": um(l)}, 0, centre + w / 2, 270)
    ends[index] = ((-0.28, centre), (l + 0.28, centre))


def jumper(first, second, side):
    (x, y0), (_, y1) = ends[first][side], ends[second][side]
    box("Metal1", x - 0.15, y0, x + 0.15, y1)


def pad_out(index, net):
    x, y = ends[index][0]
    via1(x, y)
    spines.setdefault(net, []).append(("stub", x, y))


def chain(first, count, start, finish):
    for segment in range(count - 1):
        jumper(first + segment, first + segment + 1, 1 if segment % 2 == 0 else 0)
    pad_out(first, start)
    if finish == "VSS":
        jumper(first + count - 1, first + count, 0)
    else:
        pad_out(first + count - 1, finish)


chain(1, RZ[2], "gate", "null")
chain(RZ[2] + 3, RT[2], "rt", "RTB")
resistor_right = max(RT[1], RZ[1]) + 0.43 + 1.2 + 0.78
resistor_left = -0.43 - 1.2 - 0.78
resistor_top = resistor_y + (len(rows) - 1) * RES_PITCH + 0.25 + 1.2 + 0.78
for index, (dummy, _) in enumerate(rows):
    if dummy:
        for side, edge in [(0, resistor_left + 0.39), (1, resistor_right - 0.39)]:
            x, y = ends[index][side]
            box("Metal1", edge, y - 0.15, x, y + 0.15)
ring("ptap1", resistor_left, resistor_y - 0.25 - 1.2 - 0.78, resistor_right, resistor_top, "VSS")

# SPINES
# every net that leaves a channel runs on a vertical metal3 spine left of the regions
places = {}
for number, (risers, track_y) in enumerate(channels):
    for net in track_y:
        places.setdefault(net, set()).add(number)
spine_nets = [net for net in places if len(places[net]) > 1 or net in spines or net in PORTS]
spine_nets += [net for net in spines if net not in spine_nets]
spine_nets += [net for net in cap_tabs if net not in spine_nets]
spine_nets.sort(key=lambda net: SPINE_ORDER.index(net) if net in SPINE_ORDER else len(SPINE_ORDER))
spine_x = {net: min(regions["n"][0], resistor_left) - 1.5 - index * SPINE for index, net in enumerate(spine_nets)}
for risers, track_y in channels:
    for net, track in track_y.items():
        xs = [riser_x for riser_x, name, _ in risers if name == net]
        if net in spine_x:
            xs.append(spine_x[net])
            spines.setdefault(net, []).append(("track", spine_x[net], track))
        box("Metal2", min(xs) - 0.2, track - 0.15, max(xs) + 0.2, track + 0.15)
for net, (layer, tab_y, width) in cap_tabs.items():
    x = spine_x[net]
    place("via_stack", {"b_layer": "Metal3", "t_layer": layer, "vn_columns": 2, "vn_rows": 2}, x, tab_y)
    box(layer, x - width / 2, tab_y - width / 2, cap_x + CC[0] / 2, tab_y + width / 2)
    spines.setdefault(net, []).append(("cap", x, tab_y))
for net, found in spines.items():
    x = spine_x[net]
    heights = []
    for what, start, height in found:
        if what == "stub":
            box("Metal2", x - 0.2, height - 0.15, start, height + 0.15)
        if what != "cap":
            via2(x, height)
        heights.append(height)
    box("Metal3", x - 0.15, min(heights) - 0.3, x + 0.15, max(heights) + 0.3)
    if net in PORTS:
        drawing.port_label(net, x, (min(heights) + max(heights)) / 2)

drawing.write(output, png)
spacing, first, second = well_spacing.measure(output)
print(f"vi_tail: n-wells on {first} and {second} are {spacing:.2f} um apart")
