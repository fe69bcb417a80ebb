import os
import sys

import pya

# Nets are traced as the kit's LVS deck traces them, so a well reaches its net through
# its own taps and the source and drain of a PMOS stay apart. The kit's DRC deck joins
# them through the active under the gate, and then misses NW.b1 between two wells
# whose nets a PMOS connects.


def polygons(l2n, layout, layer, datatype):
    return l2n.make_polygon_layer(layout.layer(layer, datatype))


def texts(l2n, layout, layer, datatype):
    return l2n.make_text_layer(layout.layer(layer, datatype))


def well_nets(layout, cell):
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))

    # LAYERS
    activ = polygons(l2n, layout, 1, 0)
    poly = polygons(l2n, layout, 5, 0)
    contact = polygons(l2n, layout, 6, 0)
    metal1 = polygons(l2n, layout, 8, 0)
    psd = polygons(l2n, layout, 14, 0)
    via1 = polygons(l2n, layout, 19, 0)
    metal2 = polygons(l2n, layout, 10, 0)
    res_marker = polygons(l2n, layout, 24, 0) + polygons(l2n, layout, 128, 0)
    via2 = polygons(l2n, layout, 29, 0)
    metal3 = polygons(l2n, layout, 30, 0)
    nwell = polygons(l2n, layout, 31, 0)
    mim = polygons(l2n, layout, 36, 0)
    via3 = polygons(l2n, layout, 49, 0)
    metal4 = polygons(l2n, layout, 50, 0)
    via4 = polygons(l2n, layout, 66, 0)
    metal5 = polygons(l2n, layout, 67, 0)
    top_via1 = polygons(l2n, layout, 125, 0)
    top_metal1 = polygons(l2n, layout, 126, 0)
    labels = [(texts(l2n, layout, layer, 25), metal) for layer, metal in [(8, metal1), (10, metal2), (30, metal3)]]

    # DERIVED
    diffusion = activ - poly
    ntap = (diffusion & nwell) - psd
    source_drain = diffusion - ntap
    poly_wire = poly - res_marker
    top_via1_wire = top_via1 - mim
    for name, region in [("ntap", ntap), ("source_drain", source_drain), ("poly_wire", poly_wire),
                         ("top_via1_wire", top_via1_wire)]:
        l2n.register(region, name)

    # CONNECTIONS
    stack = [metal1, via1, metal2, via2, metal3, via3, metal4, via4, metal5, top_via1_wire, top_metal1]
    l2n.connect(nwell, ntap)
    for conductor in [ntap, source_drain, poly_wire, metal1]:
        l2n.connect(conductor, contact)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for label, metal in labels:
        l2n.connect(metal, label)
    l2n.extract_netlist()

    # WELLS BY NET
    wells = {}
    circuit = l2n.netlist().circuit_by_name(cell.name)
    for net in circuit.each_net():
        region = l2n.shapes_of_net(net, nwell, True)
        if not region.is_empty():
            wells[net.expanded_name()] = region.merged()
    return wells


# wells on one net merge with each other, so only different nets are compared
def least_spacing(layout, cell, wells):
    if len(wells) < 2:
        raise RuntimeError(f"{cell.name} has {len(wells)} n-well net, so no spacing can be measured")
    reach = int(cell.bbox().width() + cell.bbox().height())
    names = sorted(wells)
    least = None
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            for pair in wells[first].separation_check(wells[second], reach).each():
                distance = pair.distance() * layout.dbu
                if least is None or distance < least[0]:
                    least = (distance, first, second)
    if least is None:
        raise RuntimeError(f"no distance was found between the n-wells of {cell.name}")
    return least


# PMOS bodies of one subcircuit in a SPICE netlist, which are its n-well nets
def body_nets(path, name):
    with open(path) as netlist:
        cards = []
        for raw in netlist:
            if raw.startswith("+") and cards:
                cards[-1] += " " + raw[1:].strip()
            else:
                cards.append(raw.strip())
    nets, inside, found = set(), False, False
    for card in cards:
        words = card.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == name
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and "pmos" in words[5].lower():
            nets.add(words[4])
    if not found:
        raise RuntimeError(f"{path} has no subcircuit {name}")
    return nets


def measure(path, netlist=""):
    if not os.path.isfile(path):
        raise RuntimeError(f"{path} does not exist")
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path} has {len(tops)} top cells")

    wells = well_nets(layout, tops[0])

    # A well joined to another by this tracing would hide its spacing, so the
    # count of well nets must agree with the extracted netlist's PMOS bodies.
    if netlist:
        bodies = body_nets(netlist, tops[0].name)
        if len(wells) != len(bodies):
            raise RuntimeError(f"{len(wells)} n-well nets traced in {path}, {len(bodies)} PMOS body nets "
                               f"({' '.join(sorted(bodies))}) in {netlist}")
    return least_spacing(layout, tops[0], wells)


# klayout -b -r layout/well_spacing.py -rd gds=build/gds/NAME.gds [-rd netlist=extracted.spice]
if __name__ == "__main__":
    path = globals().get("gds", "")
    if not path:
        sys.stderr.write("well_spacing: give the layout with -rd gds=PATH\n")
        sys.exit(2)
    distance, first, second = measure(path, globals().get("netlist", ""))
    print(f"well_spacing_um = {distance:.3f}")
    print(f"closest n-wells on different nets: {first} and {second}")
