import os

import pya

CELL_NAME = "eisfir_ladder"
OUTPUT = "build/layout/eisfir_ladder.gds"

# rppd units
UNIT = {"w": "0.5u", "l": "196.65u", "b": 0}
UNIT_PITCH = 1.4
UNIT_WIDTH = 0.5
UNIT_LENGTH = 196.65
PAD_EDGE = 0.43

# channel tracks on Metal2
TRACK_WIDTH = 0.31
TRACK_PITCH = 0.62
BAND_GAP = 0.4
DEVICE_GAP = 0.7
GROUP_GAP = 2.5
STUB = 0.26
VIA = 0.19

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "metal2_text": (10, 25), "metal2_pin": (10, 2),
}


def snap(value):
    return round(value / 0.005) * 0.005


# top and bottom nets of each unit. a leg's input alternates sides, odd legs at the bottom
def leg_units(leg):
    source = "in" if leg == 7 else f"n{leg}"
    if leg % 2:
        return {f"{leg}a": (f"m{leg}", source), f"{leg}b": (f"m{leg}", f"l{leg}"),
                f"{leg}s": (f"s{leg}", source)}
    units = {f"{leg}a": (source, f"m{leg}"), f"{leg}b": (f"l{leg}", f"m{leg}")}
    if leg:
        units[f"{leg}s"] = (source, f"s{leg}")
    return units


UNITS = {}
for leg in range(7, -1, -1):
    UNITS.update(leg_units(leg))
UNITS["ta"] = ("n0", "mt")
UNITS["tb"] = ("lt", "mt")

# each leg's two units mirror about the centre, series units between them
ORDER = (["dummy"] + [f"{leg}a" for leg in range(7, -1, -1)] + ["ta"]
         + [f"{leg}s" for leg in range(7, 0, -1)]
         + ["tb"] + [f"{leg}b" for leg in range(8)] + ["dummy"])

# devices as kind, w, l, drain, gate, source
def steering(leg):
    bit, inverted, buffered, node = f"b{leg}", f"bb{leg}", f"bt{leg}", f"l{leg}"
    nmos = [("nmos", "0.3u", "0.13u", inverted, bit, "vssa"),
            ("nmos", "0.5u", "0.13u", buffered, inverted, "vssa"),
            ("nmos", "6u", "0.3u", node, buffered, "vg"),
            ("nmos", "6u", "0.3u", node, inverted, "dump")]
    pmos = [("pmos", "6u", "0.3u", node, inverted, "vg"),
            ("pmos", "6u", "0.3u", node, buffered, "dump"),
            ("pmos", "1u", "0.13u", buffered, inverted, "vdda"),
            ("pmos", "0.6u", "0.13u", inverted, bit, "vdda")]
    return nmos, pmos


def series_dummy(leg):
    return ([("nmos", "12u", "0.3u", f"s{leg}", "vdda", f"n{leg - 1}")],
            [("pmos", "12u", "0.3u", f"s{leg}", "vssa", f"n{leg - 1}")])


def termination():
    return ([("nmos", "6u", "0.3u", "lt", "vdda", "dump")],
            [("pmos", "6u", "0.3u", "lt", "vssa", "dump")])


# legs whose input is at the top have their steering there, so no net crosses the array
TOP_ROW = [steering(6), series_dummy(7), steering(4), series_dummy(5), steering(2),
           series_dummy(3), steering(0), series_dummy(1), termination()]
BOTTOM_ROW = [steering(7), series_dummy(6), steering(5), series_dummy(4), steering(3),
              series_dummy(2), steering(1)]


class Ladder:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(CELL_NAME)
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            variant = self.layout.create_cell(name, "SG13_dev", params)
            if variant is None:
                raise SystemExit(f"no PCell {name}: is KLAYOUT_PATH set to the kit?")
            self.variants[key] = variant
        return self.variants[key]

    # the kit's ntap1 less its nBuLay. its square notches the buried layer that the DRC deck grows
    # from a wide NWell (NBL.a), so it is dropped and the NWell is drawn over each pmos group
    def well_tap(self):
        if "well_tap" not in self.variants:
            source = self.pcell("ntap1", {"w": "1u", "l": "1u"})
            tap = self.layout.create_cell("ntap")
            buried = self.layout.layer(32, 0)
            for index in self.layout.layer_indexes():
                if index != buried:
                    tap.shapes(index).insert(pya.Region(source.begin_shapes_rec(index)))
            self.variants["well_tap"] = tap
        return self.variants["well_tap"]

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layer[layer]).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def place(self, variant, x, y, mirror):
        trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(snap(x), snap(y)))
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), trans))

    def geometry(self, variant, layer):
        region = pya.Region(variant.begin_shapes_rec(self.layer[layer])).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: box.left)


# one channel and its transistor row, in a frame whose y grows away from the array
class Side:
    def __init__(self, ladder, origin, sign):
        self.ladder, self.origin, self.sign = ladder, origin, sign
        self.pins = []
        self.devices = []
        self.wells = []

    def y(self, local):
        return self.origin + self.sign * local

    def box(self, layer, x1, y1, x2, y2):
        self.ladder.box(layer, x1, self.y(y1), x2, self.y(y2))

    def lay_out_row(self, groups, centre):
        ladder = self.ladder
        first_pin = len(self.pins)
        x = 0.0
        for nmos, pmos in groups:
            tap = ladder.pcell("ptap1", {"w": "1u", "l": "1u"})
            self.devices.append((tap, x, None))
            self.pins.append(("vssa", x + 0.5, "tap", None))
            x += 1.0 + 1.0
            for device in nmos:
                x = self.add_device(device, x) + DEVICE_GAP
            x += 1.5 - DEVICE_GAP
            well_left = x - 0.4
            for device in pmos:
                x = self.add_device(device, x) + DEVICE_GAP
            x += 1.0 - DEVICE_GAP
            self.devices.append((ladder.well_tap(), x, None))
            self.pins.append(("vdda", x + 0.5, "tap", None))
            x += 1.0
            self.wells.append((well_left, x + 0.4, max(float(p[1][:-1]) for p in pmos)))
            x += GROUP_GAP
        shift = snap(centre - (x - GROUP_GAP) / 2)
        self.devices = [(variant, px + shift, info) for variant, px, info in self.devices]
        self.pins[first_pin:] = [(net, px + shift, kind, info) for net, px, kind, info in self.pins[first_pin:]]
        self.wells = [(left + shift, right + shift, height) for left, right, height in self.wells]

    def add_device(self, device, x):
        kind, width, length, drain, gate, source = device
        variant = self.ladder.pcell(kind, {"w": width, "l": length, "ng": 1})
        columns = self.ladder.geometry(variant, "metal1")
        poly = self.ladder.geometry(variant, "poly")[0]
        active = max(self.ladder.geometry(variant, "activ"), key=lambda box: box.width())
        self.devices.append((variant, x, None))
        for net, column in zip((drain, source), (columns[0], columns[-1])):
            self.pins.append((net, x + column.center().x, "drain", None))
        self.pins.append((gate, x + poly.center().x, "gate", poly.width() / 2))
        return x + active.right

    # Metal1 stubs from the units end in the first band and those from gates and taps in the last,
    # so the two never meet. Metal3 stubs from sources and drains cross every band.
    def assign_tracks(self, extra_nets):
        array_nets = {net for net, _, kind, _ in self.pins if kind == "unit"}
        gate_nets = {net for net, _, kind, _ in self.pins if kind in ("gate", "tap")}
        clash = array_nets & gate_nets
        if clash:
            raise SystemExit(f"nets on units and gates: {sorted(clash)}")
        nets = sorted({net for net, _, _, _ in self.pins} | set(extra_nets))
        bands = [sorted(n for n in nets if n in array_nets),
                 sorted(n for n in nets if n not in array_nets and n not in gate_nets),
                 sorted(n for n in nets if n in gate_nets)]
        self.track = {}
        level = PAD_EDGE + 1.0
        for band in bands:
            for net in band:
                self.track[net] = level
                level += TRACK_PITCH
            level += BAND_GAP
        self.row = level - BAND_GAP + 1.2 + 0.55

    def draw(self, straps):
        ladder = self.ladder
        half = TRACK_WIDTH / 2
        spans = {}
        for net, x, _, _ in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, x in straps.items():
            if net in self.track:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            y = self.track[net]
            self.box("metal2", low - 0.3, y - half, high + 0.3, y + half)

        for variant, x, _ in self.devices:
            ladder.place(variant, x, self.y(self.row), self.sign < 0)

        for net, x, kind, info in self.pins:
            track = self.track[net]
            if kind == "unit":
                self.box("metal1", x - 0.23, PAD_EDGE - 0.3, x + 0.23, track + half)
                self.via("via1", x, track)
            elif kind == "tap":
                self.box("metal1", x - 0.15, track - half, x + 0.15, self.row + 0.1)
                self.via("via1", x, track)
            elif kind == "gate":
                self.box("poly", x - info, self.row - 0.55, x + info, self.row)
                self.box("poly", x - 0.15, self.row - 0.55, x + 0.15, self.row - 0.25)
                self.box("cont", x - 0.08, self.row - 0.48, x + 0.08, self.row - 0.32)
                self.box("metal1", x - 0.15, self.row - 0.55, x + 0.15, self.row - 0.25)
                self.box("metal1", x - 0.15, track - half, x + 0.15, self.row - 0.25)
                self.via("via1", x, track)
            else:
                self.box("metal1", x - STUB / 2, self.row, x + STUB / 2, self.row + 0.4)
                self.box("metal2", x - STUB / 2, self.row, x + STUB / 2, self.row + 0.6)
                self.via("via1", x, self.row + 0.155)
                self.via("via2", x, self.row + 0.155)
                self.box("metal3", x - STUB / 2, track - half, x + STUB / 2, self.row + 0.6)
                self.via("via2", x, track)

        for left, right, height in self.wells:
            self.box("nwell", left, self.row - 0.4, right, self.row + max(height, 1.0) + 0.4)

    def via(self, layer, x, y):
        self.box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def main():
    ladder = Ladder()
    unit = ladder.pcell("rppd", UNIT)
    top = Side(ladder, UNIT_LENGTH, 1)
    bottom = Side(ladder, 0.0, -1)

    # resistor array
    centre = (len(ORDER) - 1) * UNIT_PITCH / 2 + UNIT_WIDTH / 2
    for index, name in enumerate(ORDER):
        x = index * UNIT_PITCH
        ladder.place(unit, x, 0.0, False)
        middle = x + UNIT_WIDTH / 2
        top_net, bottom_net = UNITS.get(name, ("vssa_units", "vssa_units"))
        top.pins.append((top_net, middle, "unit", None))
        bottom.pins.append((bottom_net, middle, "unit", None))

    # transistor rows
    top.lay_out_row(TOP_ROW, centre)
    bottom.lay_out_row(BOTTOM_ROW, centre)
    shared = ["vg", "dump", "vdda", "vssa"]
    for side in (top, bottom):
        side.assign_tracks(shared)
    left = min(x for side in (top, bottom) for _, x, _, _ in side.pins) - 2.0
    right = max(x for side in (top, bottom) for _, x, _, _ in side.pins) + 2.0
    straps = {"vdda": left, "vssa": left - 1.5, "vssa_units": left - 1.5,
              "vg": right, "dump": right + 1.5}
    for side in (top, bottom):
        side.draw(straps)

    # straps joining the two channels, the dummy units' track joining vssa on the way
    for net, x in straps.items():
        width = 1.0 if net.startswith("vdd") or net.startswith("vss") else 0.4
        if net != "vssa_units":
            y_top, y_bottom = top.y(top.track[net]), bottom.y(bottom.track[net])
            ladder.box("metal3", x - width / 2, y_bottom - 0.2, x + width / 2, y_top + 0.2)
        for side in (top, bottom):
            side.box("metal2", x - width / 2, side.track[net] - TRACK_WIDTH / 2,
                     x + width / 2, side.track[net] + TRACK_WIDTH / 2)
            side.via("via2", x, side.track[net])

    # port labels
    ports = {"in": bottom, "vg": bottom, "dump": bottom, "vdda": bottom, "vssa": bottom}
    ports.update({f"b{leg}": (bottom if leg % 2 else top) for leg in range(8)})
    for net, side in ports.items():
        x = min(px for pnet, px, _, _ in side.pins if pnet == net)
        y = side.y(side.track[net])
        ladder.box("metal2_pin", x - 0.3, y - TRACK_WIDTH / 2, x + 0.3, y + TRACK_WIDTH / 2)
        label = pya.DText(net, pya.DTrans(pya.DVector(snap(x), snap(y))))
        for layer in ("metal2_text", "metal2_pin"):
            ladder.cell.shapes(ladder.layer[layer]).insert(label)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    ladder.layout.write(OUTPUT)
    bbox = ladder.cell.dbbox()
    print(f"{OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2")


main()
