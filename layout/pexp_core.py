import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pcells import Drawing, um  # noqa: E402
import well_spacing  # noqa: E402

# SIZES
# device: (type, w and l of one series segment in um, parallel halves), as in the schematic
SIZES = {
    "M1": ("n", 2, 10, 1),  # triode pair, two series segments each
    "M2": ("n", 2, 10, 1),
    "M3": ("n", 20, 10, 2),  # saturated pair, two series segments of two 10 um halves each
    "M4": ("n", 20, 10, 2),
    "M3C": ("n", 4, 4, 1),  # cascode and its copy on M4
    "M4C": ("n", 4, 4, 1),
    "MSENSE": ("n", 4, 4, 1),  # start-up sense
    "MSTART": ("n", 0.5, 10, 1),  # start-up pull
    "M5": ("p", 16, 10, 1),  # mirror, two series segments each
    "M6": ("p", 16, 10, 1),
    "M7": ("p", 1.5, 10, 1),  # converter and replica, four series segments each
    "M7R": ("p", 1.5, 10, 1),
    "M8": ("p", 1.5, 10, 1),
    "M8R": ("p", 1.5, 10, 1),
    "MREF": ("p", 0.4, 10, 1),  # start-up reference, four series segments
    "MSW": ("p", 8, 0.4, 1),  # supply switch
    "MBP": ("p", 20, 0.4, 1),  # bias-present series switch
}

# ROWS
# Each segment is (device, left diffusion, gate, right diffusion), placed left to right.
# Matched segments keep their current flowing the same way.
# A segment ("dummy", device, net) copies the device's size with every terminal on net.
# None starts a new well within the row.
TRIODE = [
    ("dummy", "M1", "VSS"),
    ("M1", "d1", "g1", "m1"),
    ("M2", "VEXP", "IX", "m2"),
    ("M2", "m2", "IX", "VSS"),
    ("M1", "m1", "g1", "VSS"),
    ("dummy", "M1", "VSS"),
]
# The halves of each saturated segment sit point-symmetric about the centre of the two rows.
SATURATED_UPPER = [
    ("dummy", "M3", "VSS"),
    ("M3", "d3", "g34", "m3"),
    ("M4", "g34", "g34", "m4"),
    ("M3", "m3", "g34", "d1"),
    ("M4", "m4", "g34", "VEXP"),
    ("dummy", "M3", "VSS"),
]
SATURATED_LOWER = [
    ("dummy", "M3", "VSS"),
    ("M4", "m4", "g34", "VEXP"),
    ("M3", "m3", "g34", "d1"),
    ("M4", "g34", "g34", "m4"),
    ("M3", "d3", "g34", "m3"),
    ("dummy", "M3", "VSS"),
]
CASCODES = [
    ("dummy", "M3C", "VSS"),
    ("M3C", "g56", "cas", "d3"),
    ("M4C", "cas", "cas", "g34"),
    ("dummy", "M3C", "VSS"),
    ("MSENSE", "sense", "g34", "VSS"),
    ("MSTART", "g56", "sense", "VSS"),
]
MIRROR = [
    ("dummy", "M5", "VDD"),
    ("M5", "VDD", "g56", "m5"),
    ("M6", "VDD", "g56", "m6"),
    ("M6", "m6", "g56", "cas"),
    ("M5", "m5", "g56", "g56"),
    ("dummy", "M5", "VDD"),
]
CONVERTER_UPPER = [
    ("dummy", "M7", "VDD"),
    ("M7", "IX", "IX", "m7a"),
    ("M7R", "g1", "g1", "m7ra"),
    ("M7R", "m7ra", "g1", "m7rb"),
    ("M7", "m7a", "IX", "m7b"),
    ("dummy", "M7", "VDD"),
]
CONVERTER_LOWER = [
    ("dummy", "M7", "VDD"),
    ("M7R", "m7rb", "g1", "m7rc"),
    ("M7", "m7b", "IX", "m7c"),
    ("M7", "m7c", "IX", "vsw"),
    ("M7R", "m7rc", "g1", "vsw"),
    ("dummy", "M7", "VDD"),
]
REFERENCE = [
    ("MREF", "sense", "g1", "mref1"),
    ("MREF", "mref1", "g1", "mref2"),
    ("MREF", "mref2", "g1", "mref3"),
    ("MREF", "mref3", "g1", "vsw"),
    ("MSW", "vsw", "ENN", "vcs"),
    ("MBP", "vcs", "BP", "VDD"),
]
PULLDOWN_UPPER = [
    ("dummy", "M8", "IX"),
    ("M8", "VSS", "VSS", "m8a"),
    ("M8", "m8a", "VSS", "m8b"),
    None,
    ("M8R", "VSS", "VSS", "m8ra"),
    ("M8R", "m8ra", "VSS", "m8rb"),
    ("dummy", "M8R", "g1"),
]
PULLDOWN_LOWER = [
    ("dummy", "M8R", "g1"),
    ("M8R", "m8rb", "VSS", "m8rc"),
    ("M8R", "m8rc", "VSS", "g1"),
    None,
    ("M8", "m8b", "VSS", "m8c"),
    ("M8", "m8c", "VSS", "IX"),
    ("dummy", "M8", "IX"),
]

# REGIONS
# Each region is a guard ring tied to its net, round its rows (listed bottom up).
# A row split by None gets one well and ring for each part, with the nets listed.
REGIONS = [
    ("ptap", ["VSS"], [CASCODES, SATURATED_LOWER]),  # two rings keep every NMOS within 20 um of a tie (LU.b)
    ("ptap", ["VSS"], [SATURATED_UPPER, TRIODE]),
    ("ntap", ["VDD"], [MIRROR]),
    ("ntap", ["VDD"], [REFERENCE]),  # two rings keep every PMOS within 20 um of a tie (LU.a)
    ("ntap", ["VDD"], [CONVERTER_LOWER, CONVERTER_UPPER]),
    ("ntap", ["g1", "IX"], [PULLDOWN_LOWER]),
    ("ntap", ["IX", "g1"], [PULLDOWN_UPPER]),
]
PORTS = ["VDD", "VSS", "VEXP", "IX", "ENN", "BP"]

# GRID
SLOT_GAP = 1.7  # Activ to Activ between segments
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
TRACK_CLEARANCE = 1.1  # device edge to the first track
STUB_WIDTH = 0.26
RING_MARGIN = 1.0
RING_WIDTH = {"ptap": 0.6, "ntap": 1.0}  # ntap at 1 um for the nBuLay width
WELL_ENCLOSURE = 0.62
WELL_GAP = 3.6  # ring to ring where two wells meet
REGION_GAP = 3.6
# The kit's deck misses NW.b1 where a PMOS joins two wells' nets, so wells on
# different nets keep 3.2 um or more, which the wells bench measures.
WELL_REGION_GAP = 4.6
ROW_GAP = 0.8
TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.3

# SETUP
output = globals().get("output", "build/gds/pexp_core.gds")
png = globals().get("png", "")
drawing = Drawing("pexp_core")
box = drawing.box
place = drawing.place


def via(bottom, top_layer, x, y):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 1, "vn_rows": 1}, x, y)


# ROW CONTENTS
def terminals(segment):
    if segment[0] == "dummy":
        return segment[1], segment[2], segment[2], segment[2]
    return segment


def segment_size(segment):
    kind, width, length, parts = SIZES[terminals(segment)[0]]
    return kind, width / parts, length


def distinct(nets):
    return list(dict.fromkeys(nets))


def row_nets(segments):
    bottom, top_side = [], []
    for segment in filter(None, segments):
        device, left, gate, right = terminals(segment)
        bottom += [left, right]
        top_side.append(gate)
    return distinct(bottom), distinct(top_side)


# DEVICES OF ONE ROW
# Returns the stubs (net, side, x, y at the device) and the x span of each well.
def draw_devices(segments, x, y):
    stubs, wells, start = [], [], x
    for segment in segments:
        if segment is None:
            wells.append((start, x - SLOT_GAP))
            x += 2 * (RING_MARGIN + RING_WIDTH["ntap"]) + WELL_GAP
            start = x
            continue
        device, left, gate, right = terminals(segment)
        kind, width, length = segment_size(segment)
        name = "nmosHV" if kind == "n" else "pmosHV"
        place(name, {"w": um(width), "l": um(length), "ng": "1"}, x, y)
        gate_x = x + 0.34 + length / 2
        box("GatPoly", gate_x - 0.15, y + width, gate_x + 0.15, y + width + 0.6)
        via("GatPoly", "Metal1", gate_x, y + width + 0.45)
        stubs.append((gate, "top", gate_x, y + width + 0.37))
        stubs.append((left, "bottom", x + 0.15, y + width))
        stubs.append((right, "bottom", x + length + 0.53, y + width))
        x += length + 0.68 + SLOT_GAP
    wells.append((start, x - SLOT_GAP))
    return stubs, wells


# NETS THAT LEAVE THEIR ROW
rows_of_net = {}
for kind, ring_nets, rows in REGIONS:
    for number, row in enumerate(rows):
        for net in sum(row_nets(row), []):
            rows_of_net.setdefault(net, set()).add((id(rows), number))
global_nets = {net for net, places in rows_of_net.items() if len(places) > 1} | set(PORTS)
for kind, ring_nets, rows in REGIONS:
    global_nets |= set(ring_nets)

# ROWS, TRACKS AND RINGS
tracks = {}  # (net, y): [left, right]
rings = []  # (kind, net, left, bottom, right, top, tracks inside)
x_start = max(RING_WIDTH.values()) + RING_MARGIN
y = 0.0
below = None
for kind, ring_nets, rows in REGIONS:
    if below:
        wells_meet = kind == below[0] == "ntap" and ring_nets != below[1]
        y += WELL_REGION_GAP if wells_meet else REGION_GAP
    below = (kind, ring_nets)
    region_bottom = y
    y += RING_WIDTH[kind] + RING_MARGIN
    region_tracks = []
    region_wells = []
    for row in rows:
        bottom_nets, top_nets = row_nets(row)
        height = max(segment_size(segment)[1] for segment in filter(None, row))
        bottom_y = {net: y + (len(bottom_nets) - 1 - k) * TRACK_PITCH + TRACK_WIDTH / 2 for k, net in enumerate(bottom_nets)}
        base = y + (len(bottom_nets) - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + TRACK_CLEARANCE
        top_y = {net: base + height + TRACK_CLEARANCE + k * TRACK_PITCH for k, net in enumerate(top_nets)}
        stubs, wells = draw_devices(row, x_start, base)
        if region_wells:
            wells = [(min(low, left), max(high, right)) for (low, high), (left, right) in zip(region_wells, wells)]
        region_wells = wells  # each ring spans the widest row of its region
        for net, side, x, edge in stubs:
            track_y = bottom_y[net] if side == "bottom" else top_y[net]
            low, high = sorted((edge, track_y))
            box("Metal1", x - STUB_WIDTH / 2, low - (0.1 if side == "bottom" else 0), x + STUB_WIDTH / 2, high + (0.1 if side == "top" else 0))
            via("Metal1", "Metal2", x, track_y)
            span = tracks.setdefault((net, track_y), [x - 0.3, x + 0.3])
            span[0], span[1] = min(span[0], x - 0.3), max(span[1], x + 0.3)
            region_tracks.append((net, track_y))
        y = max(top_y.values()) + TRACK_WIDTH / 2 + ROW_GAP
    region_top = y - ROW_GAP + RING_MARGIN + RING_WIDTH[kind]
    for net, (left, right) in zip(ring_nets, region_wells):
        rings.append((kind, net, left - RING_MARGIN - RING_WIDTH[kind], region_bottom, right + RING_MARGIN + RING_WIDTH[kind], region_top, set(region_tracks)))
    y = region_top

# GUARD RINGS
for kind, net, left, bottom, right, top_edge, region_tracks in rings:
    width = RING_WIDTH[kind]
    drawing.guard_ring(f"{kind}1", width, left, bottom, right, top_edge)
    if kind == "ntap":
        edge = WELL_ENCLOSURE
        box("NWell", left - edge, bottom - edge, right + edge, top_edge + edge)
    # tie to the ring's net where its track crosses the right side
    ties = [track_y for (track_net, track_y) in region_tracks if track_net == net]
    if not ties:
        raise RuntimeError(f"no track of {net} in the ring at {left}, {bottom}")
    for track_y in ties:
        tracks[(net, track_y)][1] = max(tracks[(net, track_y)][1], right)
        via("Metal1", "Metal2", right - width / 2, track_y)

# TRUNKS
trunk_nets = sorted(global_nets, key=lambda net: (net not in PORTS, PORTS.index(net) if net in PORTS else 0, net))
block_right = max(ring[4] for ring in rings) + WELL_ENCLOSURE + 1.5
trunk_x = {net: block_right + k * TRUNK_PITCH for k, net in enumerate(trunk_nets)}
trunk_span = {}
for (net, track_y), (left, right) in tracks.items():
    if net in global_nets:
        right = trunk_x[net] + 0.3
        via("Metal2", "Metal3", trunk_x[net], track_y)
        low, high = trunk_span.get(net, (track_y, track_y))
        trunk_span[net] = (min(low, track_y), max(high, track_y))
    box("Metal2", left, track_y - TRACK_WIDTH / 2, right, track_y + TRACK_WIDTH / 2)
for net, (low, high) in trunk_span.items():
    x = trunk_x[net]
    box("Metal3", x - TRUNK_WIDTH / 2, low - 0.3, x + TRUNK_WIDTH / 2, high + 0.3)
    if net in PORTS:
        drawing.port_label(net, x, (low + high) / 2)

# THICK OXIDE OVER THE BLOCK
extent = drawing.top.dbbox()
box("ThickGateOx", extent.left - 0.5, extent.bottom - 0.5, extent.right + 0.5, extent.top + 0.5)

drawing.write(output, png)
spacing, first, second = well_spacing.measure(output)
print(f"pexp_core: n-wells on {first} and {second} are {spacing:.2f} um apart")
