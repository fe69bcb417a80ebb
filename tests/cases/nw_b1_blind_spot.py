import pya

# Two n-wells on different nets, 1.6 um apart (NW.b1 asks 1.8 um). In "joined" a PMOS in
# the left well has its source on that well's tap and its drain on the right well's tap.
# klayout -zz -rd output=PATH -r tests/cases/nw_b1_blind_spot.py

LAYERS = {"Metal1": (8, 0), "Metal1.label": (8, 25), "NWell": (31, 0), "ThickGateOx": (44, 0)}
GAP = 1.6

output = globals().get("output", "nw_b1_blind_spot.gds")
pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[name])).insert(pya.DBox(x0, y0, x1, y1))


def place(cell, name, params, x, y):
    device = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))


# WELLS AND TAPS
def wells(name):
    cell = layout.create_cell(name)
    right = 8.0 + GAP
    box(cell, "NWell", 0, 0, 8, 8)
    box(cell, "NWell", right, 0, right + 6, 8)
    place(cell, "ntap1", {"w": "3u", "l": "1u"}, 1, 1)
    place(cell, "ntap1", {"w": "3u", "l": "1u"}, right + 1.5, 1)
    cell.shapes(layout.layer(*LAYERS["Metal1.label"])).insert(pya.DText("left", 2.5, 1.5))
    cell.shapes(layout.layer(*LAYERS["Metal1.label"])).insert(pya.DText("right", right + 3, 1.5))
    box(cell, "ThickGateOx", -0.5, -0.5, right + 6.5, 8.5)
    return cell, right


wells("alone")

# PMOS JOINING THE WELLS' NETS
joined, right = wells("joined")
place(joined, "pmosHV", {"w": "2u", "l": "0.5u", "ng": "1"}, 2, 4)
box(joined, "Metal1", 2.02, 1.5, 2.28, 4.5)  # source to the left tap
box(joined, "Metal1", 2.9, 5.5, 3.16, 6.9)  # drain up, across and down to the right tap
box(joined, "Metal1", 2.9, 6.6, right + 3.3, 6.9)
box(joined, "Metal1", right + 3.0, 1.5, right + 3.3, 6.9)

layout.write(output)
