import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.label": (30, 25), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}


def um(value):
    return f"{round(value, 3):g}u"


class Drawing:
    def __init__(self, name):
        pya.Library.library_by_name("SG13_dev")
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def place(self, name, params, x, y, rotation=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.DCellInstArray(self.variants[key].cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))

    # ports only: an inner net labelled here would become a stray pin
    def port_label(self, net, x, y):
        self.top.shapes(self.layer("Metal3.label")).insert(pya.DText(net, x, y))

    # tap strips inside the box given
    def guard_ring(self, tap, width, x0, y0, x1, y1):
        self.place(tap, {"w": um(x1 - x0), "l": um(width)}, x0, y0)
        self.place(tap, {"w": um(x1 - x0), "l": um(width)}, x0, y1 - width)

        # The side strips stop short of the corners to keep their contacts apart, and plain active fills the gaps.
        for x in [x0, x1 - width]:
            self.place(tap, {"w": um(width), "l": um(y1 - y0 - 2 * width - 0.6)}, x, y0 + width + 0.3)
            self.box("Activ", x, y0, x + width, y1)
            if tap == "ptap1":
                self.box("pSD", x - 0.03, y0 - 0.03, x + width + 0.03, y1 + 0.03)
        for x_left, y_bottom, x_right, y_top in [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                                                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]:
            self.box("Metal1", x_left + 0.08, y_bottom + 0.08, x_right - 0.08, y_top - 0.08)

    def write(self, output, png=""):
        self.layout.write(output)
        if not png:
            return
        extent = self.top.dbbox()
        view = pya.LayoutView()
        view.show_layout(self.layout, False)
        technology = pya.Technology.technology_by_name("sg13g2")
        view.load_layer_props(f"{technology.base_path()}/sg13g2.lyp")
        view.max_hier()
        view.zoom_fit()
        width = 900
        view.save_image_with_options(png, width, round(width * extent.height() / extent.width()), 0, 0, 0, pya.DBox(), False)
