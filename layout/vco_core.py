"""Layout of vco_core, drawn with klayout.db from the kit's PCells and plain shapes."""

import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_PATH = Path(os.environ.get("KLAYOUT_PATH", KIT / "libs.tech/klayout"))
sys.path[:0] = [str(KLAYOUT_PATH / "python"), str(KLAYOUT_PATH / "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/vco_core.gds"

# device sizes, as in cells/vco_core.spice, band_switch.spice, cap_bank.spice and varactor.spice
PAIR_EMITTERS = 4                 # Nx of each pair device, one kit cell per emitter
COUPLE_SIDE = 9.8                 # coupling cap_cmim, square
BASE_RES_L = 7.5                  # base bias rppd, w 0.5
MID_RES_L = 57.0                  # each half of the mid-rail divider, drawn as four pieces in series
MID_CAP_SIDE = 10.0
BANK_UNIT_SIDE = 4.0              # one bank MIM unit, square
BANK_UNITS = (1, 2, 4)            # units per side for bits 0, 1, 2
BANK_SWITCH = ((18, 2), (36, 4), (72, 8))     # NMOS width (um) and fingers per bit
BIAS_RES_L = 19.0                 # plate bias rppd
INV_NMOS_W, INV_PMOS_W = 1.0, 2.0
VARACTOR_W, VARACTOR_L, VARACTOR_NG = 41.6, 0.25, 8
GATE_COUPLE_SIDE = 20.0           # cap_cmim from each tank node to its varactor gate, square
GATE_RES_L = 5.5                  # gate bias rppd from vtune
DECOUPLE_SIDE = 26.5              # vtune cap_cmim, one a side
BAND_SWITCH_W, BAND_SWITCH_NG = 540.0, 36
BAND_INV_NMOS_W, BAND_INV_PMOS_W, BAND_INV_PMOS_NG = 2.0, 4.0, 2
RES_W = 0.5

# floorplan (um); x = 0 is the axis, tankn is drawn on the right and mirrored to tankp
HALF_WIDTH = 28.0
RISE = 19.2                       # room for the gate MIMs under the bank, added to the bank and all above it
LIFT = RISE + 0.4                 # and the bank's growth with its 4.3 um units, added to all above the bank
TAP_X = 11.0                      # inner edge of the tap stacks, clear of the band switch and the tank risers
COLUMN_X = 11.6                   # inner edge of the MIM columns, under the tank bus
UNIT_PITCH = BANK_UNIT_SIDE + 1.2
ROW_PITCH = 5.5                   # bank rows keep the 4.3 um units' spacing, which the switches and rppd need
BANK_BAR_GAP = 2.0                # between a bank switch's two plate bars, across the tail on the axis
VCC_RAIL_X = (27.1, 28.0)         # outside the gate MIMs' plates
GATE_PLATE = (5.2, 16.6)          # lower inner corner of each gate MIM's plate, clear of the logic's Metal4 jogs
VARACTOR_X = 19.6                 # inner edge of each varactor, under the outer part of its gate MIM
GATE_TRACK_X = (-1.6, -2.2, -2.8)
DRIVE_TRACK_X = (1.6, 2.2, 2.8)
BAND_TRACK_X = -3.4
JOGS = [12.0 + 0.65 * n for n in range(7)]   # Metal4 from the logic to the tracks: band, then gate and drive per bit

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# vias between neighbouring metals (name, size, space, enclosure); the lower four use the
# 0.29 um space that arrays of more than three by three need
VIAS = [("via1", 0.19, 0.29, 0.05), ("via2", 0.19, 0.29, 0.05), ("via3", 0.19, 0.29, 0.05),
        ("via4", 0.19, 0.29, 0.05), ("topvia1", 0.42, 0.42, 0.42), ("topvia2", 0.9, 1.06, 0.5)]


def snap(value):
    return round(value / 0.005) * 0.005


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("vco_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        kit = db.Layout()
        kit.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.npn = self.layout.create_cell("npn13G2")
        self.npn.copy_tree(kit.cell("npn13G2"))

    # plain shapes

    def rect(self, layer, x1, y1, x2, y2, mirror=1):
        xa, xb = sorted((snap(x1 * mirror), snap(x2 * mirror)))
        self.top.shapes(self.index[layer]).insert(db.DBox(xa, snap(min(y1, y2)), xb, snap(max(y1, y2))))

    def label(self, text, layer, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, snap(x), snap(y)))

    def vias(self, name, size, space, enclosure, x1, y1, x2, y2):
        def positions(low, high):
            count = max(1, int((high - low - 2 * enclosure + space) // (size + space)))
            start = snap((low + high - count * size - (count - 1) * space) / 2)
            return [start + n * (size + space) for n in range(count)]

        for x in positions(x1, x2):
            for y in positions(y1, y2):
                self.rect(name, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, bottom, top, mirror=1):
        """Pads on every metal from bottom to top, joined by as many vias as fit."""
        xa, xb = sorted((x1 * mirror, x2 * mirror))
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.rect(METALS[level], xa, y1, xb, y2)
        for level in range(low, high):
            self.vias(*VIAS[level], xa, y1, xb, y2)

    # kit devices

    def place(self, name, params, trans):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def mos(self, kind, width, length, fingers, trans, bars=True, gate_extend=(0.0, 0.0), gap=0.3):
        """A PCell MOS with a strapped gate above its fingers and two Metal2 bars on alternate strips.

        The bars sit end to end along the fingers, gap apart, so that source and drain don't run side by side.
        """
        cell = self.place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, trans)
        height = width / fingers
        pitch = length + 0.38
        strips = [0.15 + n * pitch for n in range(fingers + 1)]
        gates = [(0.34 + n * pitch, 0.34 + n * pitch + length) for n in range(fingers)]
        put = lambda layer, x1, y1, x2, y2: self._local(layer, trans, x1, y1, x2, y2)

        # gate strap
        poly_left, poly_right = gates[0][0], gates[-1][1]
        if poly_right - poly_left < 0.30:
            middle = (poly_left + poly_right) / 2
            poly_left, poly_right = middle - 0.15, middle + 0.15
        put("poly", poly_left, height + 0.14, poly_right, height + 0.50)
        count = max(1, int((poly_right - poly_left - 0.14 + 0.18) // 0.34))
        start = snap((poly_left + poly_right - count * 0.16 - (count - 1) * 0.18) / 2)
        for n in range(count):
            put("cont", start + n * 0.34, height + 0.27, start + n * 0.34 + 0.16, height + 0.43)
        gate = (poly_left - gate_extend[0], height + 0.22, poly_right + gate_extend[1], height + 0.56)
        put("m1", *gate)

        # source and drain bars
        result = {"gate": trans * db.DBox(*gate), "strips": strips, "height": height, "trans": trans}
        if bars:
            if fingers == 1:
                bands = [(0.1, height - 0.1), (0.1, height - 0.1)]
            else:
                bands = [(0.1, height / 2 - gap / 2), (height / 2 + gap / 2, height - 0.1)]
            for side, (low, high) in zip("ab", bands):
                centres = strips[0 if side == "a" else 1::2]
                for centre in centres:
                    self.strip_vias(trans, centre, low, high)
                box = (centres[0] - 0.155, low, centres[-1] + 0.155, high)
                put("m2", *box)
                result[side] = trans * db.DBox(*box)
        return result

    def strip_vias(self, trans, centre, low, high):
        self._local("m1", trans, centre - 0.105, low, centre + 0.105, high)
        count = max(1, int((high - low - 0.1 + 0.22) // 0.41))
        start = snap((low + high - count * 0.19 - (count - 1) * 0.22) / 2)
        for n in range(count):
            self._local("via1", trans, centre - 0.095, start + n * 0.41, centre + 0.095, start + n * 0.41 + 0.19)

    def _local(self, layer, trans, x1, y1, x2, y2):
        box = trans * db.DBox(x1, y1, x2, y2)
        self.rect(layer, box.left, box.bottom, box.right, box.top)

    def resistor(self, length, x_start, y_centre, mirror=1):
        """A horizontal rppd whose body starts at x_start; returns the centres of its two heads."""
        if mirror > 0:
            trans = db.DCplxTrans(1, 270, False, x_start, y_centre + RES_W / 2)
        else:
            trans = db.DCplxTrans(1, 90, False, -x_start, y_centre - RES_W / 2)
        self.place("rppd", {"w": f"{RES_W:g}u", "l": f"{length:g}u"}, trans)
        return x_start - 0.28, x_start + length + 0.28

    def mim(self, side, x, y, mirror=1):
        """A square cap_cmim whose Metal5 plate has its lower inner corner at (x, y)."""
        plate = side + 1.2
        left = x + 0.6 if mirror > 0 else -x - plate + 0.6
        self.place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, db.DCplxTrans(1, 0, False, left, y + 0.6))

    def tap(self, kind, x, y, width=1.0):
        # An ntap1 under 1 um on a side draws nBuLay narrower than the deck allows.
        length = "1u" if kind == "ntap1" else "0.78u"
        self.place(kind, {"w": f"{width:g}u", "l": length}, db.DCplxTrans(1, 0, False, x, y))


def draw():
    core = Core()
    r = core.rect

    # supplies along the bottom
    r("m1", -HALF_WIDTH, 0.0, HALF_WIDTH, 1.0)
    for x in (-24.0, -17.0, -10.0, -3.0, 3.0, 10.0, 17.0):
        core.tap("ptap1", x, 0.11, 5.0)
    r("m3", VCC_RAIL_X[0], 10.9, VCC_RAIL_X[1], BAND_FEED + 0.3)

    draw_logic(core)
    draw_mid_rail(core)
    draw_varactors(core)
    rows = draw_bank(core)
    draw_coupling(core, rows)
    draw_pair(core)
    draw_band_switch(core)
    draw_decoupling(core)

    core.label("vss", "m1", 0.0, 0.5)
    core.label("vcc", "m3", sum(VCC_RAIL_X) / 2, 30.0)
    return core


def draw_logic(core):
    """Code inverters along the bottom left: one for band, three for each bank bit."""
    r = core.rect
    vcc_rail = (8.2, 9.0)
    mid_rail = (9.5, 9.9)
    nmos_top, pmos_bottom = 3.6, 5.6
    columns = [-25.0, -22.8, -20.8, -18.8, -16.8, -13.4, -11.4, -9.4, -7.4, -5.4]

    # rails and well
    r("m2", -25.2, vcc_rail[0], -3.85, vcc_rail[1])
    # The well reaches 1.24 um past its tie, so that the tie's nBuLay lies inside what the deck derives.
    r("nwell", -25.5, pmos_bottom - 0.4, -4.5, 10.5)
    core.tap("ntap1", -15.4, 8.21)
    core.stack(-15.2, 8.2, -14.6, 9.0, "m1", "m2")

    outputs = []
    for index, x in enumerate(columns):
        band = index == 0
        nmos_w = BAND_INV_NMOS_W if band else INV_NMOS_W
        pmos_w, pmos_ng = (BAND_INV_PMOS_W, BAND_INV_PMOS_NG) if band else (INV_PMOS_W, 1)
        nmos = core.mos("nmos", nmos_w, 0.13, 1, db.DCplxTrans(1, 0, False, x, nmos_top - nmos_w), bars=False)
        pmos_h = pmos_w / pmos_ng
        pmos = core.mos("pmos", pmos_w, 0.13, pmos_ng, db.DCplxTrans(1, 0, True, x, pmos_bottom + pmos_h), bars=False)

        # input column joins both gate straps
        for gate in (nmos["gate"], pmos["gate"]):
            r("m1", x - 0.9, gate.bottom, gate.left + 0.01, gate.top)
        r("m1", x - 0.9, nmos["gate"].bottom, x - 0.6, pmos["gate"].top)

        # sources to the rails; the mid-rail inverter's PMOS sits on mid
        r("m1", x + 0.07, 0.5, x + 0.23, nmos_top - nmos_w + 0.1)
        mid_source = index in (3, 6, 9)
        for n, centre in enumerate(pmos["strips"]):
            if n % 2:
                continue
            top = mid_rail[1] if mid_source else vcc_rail[1]
            r("m1", x + centre - 0.08, pmos_bottom + pmos_h - 0.1, x + centre + 0.08, top)
            if not mid_source:
                core.vias("via1", 0.19, 0.22, 0.05, x + centre - 0.105, vcc_rail[0], x + centre + 0.105, vcc_rail[1])
                r("m1", x + centre - 0.105, vcc_rail[0], x + centre + 0.105, vcc_rail[1])

        # output from both drains
        out = x + 0.66
        core.strip_vias(db.DCplxTrans(1, 0, False, x, 0), 0.66, nmos_top - nmos_w + 0.1, nmos_top - 0.1)
        for n, centre in enumerate(pmos["strips"]):
            if n % 2:
                core.strip_vias(db.DCplxTrans(1, 0, False, x, 0), centre, pmos_bottom + 0.1, pmos_bottom + pmos_h - 0.1)
        r("m2", out - 0.105, nmos_top - nmos_w + 0.1, out + 0.105, pmos_bottom + pmos_h - 0.1)
        outputs.append((x, out))

    # mid rail over the mid-rail inverters
    r("m1", columns[3] - 0.2, mid_rail[0], -3.9, mid_rail[1])

    # inverter to inverter, inside each bit
    for bit in range(3):
        for step in range(2):
            source = 1 + 3 * bit + step
            (_, out), (x_next, _) = outputs[source], outputs[source + 1]
            r("m2", out - 0.105, 4.45, x_next - 0.6, 4.75)
            core.stack(x_next - 0.9, 4.35, x_next - 0.6, 4.85, "m1", "m2")

    # outputs to the tracks: band, then gate and drive of each bit
    nets = [(0, BAND_TRACK_X)]
    for bit in range(3):
        nets += [(2 + 3 * bit, GATE_TRACK_X[bit]), (3 + 3 * bit, DRIVE_TRACK_X[bit])]
    for (column, track), jog in zip(nets, JOGS):
        out = outputs[column][1]
        core.stack(out - 0.15, pmos_bottom + 1.4, out + 0.15, pmos_bottom + 1.9, "m2", "m3")
        r("m3", out - 0.15, pmos_bottom + 1.4, out + 0.15, jog + 0.3)
        core.stack(out - 0.15, jog - 0.1, out + 0.15, jog + 0.3, "m3", "m4")
        r("m4", min(out, track) - 0.15, jog - 0.05, max(out, track) + 0.15, jog + 0.25)
        core.stack(track - 0.15, jog - 0.1, track + 0.15, jog + 0.3, "m3", "m4")

    # supply of the logic and of the divider to the right rail
    core.stack(-4.25, vcc_rail[0], -3.85, vcc_rail[1], "m2", "m3")
    r("m3", -4.25, vcc_rail[0], -3.85, 11.5)
    core.stack(-4.25, 10.9, -3.85, 11.5, "m3", "m4")
    r("m4", -4.25, 10.9, VCC_RAIL_X[1], 11.5)
    core.stack(VCC_RAIL_X[0] + 0.1, 10.9, VCC_RAIL_X[1] - 0.1, 11.5, "m3", "m4")

    # pins
    for column, name in ((0, "band"), (1, "bank0"), (4, "bank1"), (7, "bank2")):
        core.label(name, "m1", columns[column] - 0.75, 4.6)
    return outputs


def draw_mid_rail(core):
    """Mid-rail divider as eight rppd pieces in series, with its MIM above them."""
    r = core.rect
    piece = MID_RES_L / 4
    rows = [1.9 + 1.35 * n for n in range(8)]
    heads = [core.resistor(piece, 5.0, y) for y in rows]
    left, right = heads[0]

    # serpentine joins: vss at row 0, mid between rows 3 and 4, vcc at row 7
    for n in (0, 2, 4, 6):
        r("m1", right - 0.15, rows[n], right + 0.15, rows[n + 1])
    for n in (1, 5):
        r("m1", left - 0.15, rows[n], left + 0.15, rows[n + 1])
    r("m1", left - 0.15, 0.5, left + 0.15, rows[0])
    r("m1", left - 0.15, rows[3], left + 0.15, rows[4])
    core.stack(left - 0.2, rows[7] - 0.23, left + 0.2, rows[7] + 0.23, "m1", "m4")

    # mid to the logic and to the MIM's top plate
    middle = (rows[3] + rows[4]) / 2
    core.stack(left - 0.15, middle - 0.25, left + 0.15, middle + 0.25, "m1", "m2")
    r("m2", left - 0.15, middle - 0.25, 7.0, middle + 0.25)
    r("m2", left - 0.15, middle - 0.25, left + 0.15, 9.9)
    r("m2", -4.25, 9.5, left + 0.15, 9.9)
    core.stack(-4.25, 9.5, -3.85, 9.9, "m1", "m2")
    core.stack(5.2, middle - 0.9, 7.0, middle + 0.9, "m2", "tm1")
    r("tm1", 5.2, middle - 0.9, 9.5, middle + 0.9)

    # MIM on vss
    core.mim(MID_CAP_SIDE, 8.0, 0.3)
    core.stack(9.0, 0.35, 18.0, 0.85, "m1", "m5")


def draw_varactors(core):
    """Each varactor under the outer part of its gate MIM, the gate's rppd from vtune beside it, channel on vss."""
    r = core.rect
    y = 13.4
    width = VARACTOR_NG * (VARACTOR_L + 0.38) + 0.3
    strap = y + VARACTOR_W / VARACTOR_NG + 0.22
    bar = (12.45, 12.95)
    edge = VARACTOR_X - 1.44
    for mirror in (1, -1):
        x = VARACTOR_X if mirror > 0 else -VARACTOR_X - width
        device = core.mos("nmos", VARACTOR_W, VARACTOR_L, VARACTOR_NG, db.DCplxTrans(1, 0, False, x, y), bars=False)

        # source, drain and body to vss down the outer edge
        for centre in device["strips"]:
            r("m1", VARACTOR_X + centre - 0.08, bar[0], VARACTOR_X + centre + 0.08, y + 0.1, mirror)
        r("m1", VARACTOR_X, bar[0], HALF_WIDTH - 0.2, bar[1], mirror)
        core.tap("ptap1", VARACTOR_X + 0.67 if mirror > 0 else -VARACTOR_X - 4.67, bar[0] - 0.55, 4.0)
        r("m1", HALF_WIDTH - 1.2, 0.5, HALF_WIDTH - 0.2, bar[1], mirror)

        # gate straight up into the MIM's bottom plate
        core.mim(GATE_COUPLE_SIDE, *GATE_PLATE, mirror)
        r("m1", edge, strap, VARACTOR_X + 0.5, strap + 0.34, mirror)
        core.stack(edge, strap, edge + 0.8, strap + 0.78, "m1", "m5", mirror)

        # gate rppd, its far head down to the vtune bus
        y_res = 18.5
        head, gate_head = core.resistor(GATE_RES_L, edge - 5.55, y_res, mirror)
        r("m1", edge, y_res - 0.23, gate_head + 0.23, strap + 0.34, mirror)
        r("m1", head - 0.15, 14.2, head + 0.15, y_res + 0.23, mirror)
        core.stack(head - 0.15, 14.2, head + 0.15, 14.7, "m1", "m2", mirror)
    r("m2", -head - 0.15, 14.2, head + 0.15, 14.7)
    core.label("vtune", "m2", 0.0, 14.45)


def draw_bank(core):
    """Three bank bits: MIM units under the tank bus, a differential switch on the axis, bias rppd below it."""
    r = core.rect
    bases, y = [], 19.6 + RISE
    for units in BANK_UNITS:
        bases.append(y)
        y += (2 if units == 4 else 1) * ROW_PITCH + 0.6

    for bit, (units, (width, fingers), base) in enumerate(zip(BANK_UNITS, BANK_SWITCH, bases)):
        y_res, y_switch = base + 0.4, base + 2.0

        # units: one column for bit 0, two for bit 1, two by two for bit 2
        places = [(0, 0), (1, 0), (0, 1), (1, 1)][:units]
        for mirror in (1, -1):
            for column, row in places:
                core.mim(BANK_UNIT_SIDE, COLUMN_X + column * UNIT_PITCH, base + row * UNIT_PITCH, mirror)

        # switch, turned so that its fingers run across the axis and each plate takes one end
        span = fingers * 0.51 + 0.3
        height = width / fingers
        trans = db.DCplxTrans(1, 90, False, height / 2, y_switch)
        switch = core.mos("nmos", width, 0.13, fingers, trans, gate_extend=(0.3, 0.3), gap=BANK_BAR_GAP)
        gate, track, y_gate = switch["gate"], GATE_TRACK_X[bit], y_switch + span + 0.3
        r("m1", gate.left, gate.top - 0.1, gate.right, y_gate + 0.3)
        r("m1", gate.left, y_gate, track + 0.15, y_gate + 0.3)
        core.stack(track - 0.15, y_gate, track + 0.15, y_gate + 0.5, "m1", "m3")
        r("m3", track - 0.15, JOGS[1 + 2 * bit] - 0.1, track + 0.15, y_gate + 0.5)

        # plates: switch bar, tab stack and bias rppd
        low, high = y_switch + 0.1, y_switch + span - 0.1
        for mirror, bar in ((1, switch["a"]), (-1, switch["b"])):
            outer = bar.right if mirror > 0 else -bar.left
            r("m2", outer - 0.1, low, COLUMN_X - 0.4, high, mirror)
            r("m5", COLUMN_X - 1.4, low, COLUMN_X, high, mirror)
            core.stack(COLUMN_X - 1.3, low, COLUMN_X - 0.4, high, "m2", "m5", mirror)
            start, end = core.resistor(BIAS_RES_L, 1.3, y_res, mirror)
            if units > 1:
                # The rppd ends under the second MIM column, so it rises straight into the plate.
                core.stack(end - 0.2, y_res - 0.22, end + 0.2, y_res + 0.22, "m1", "m5", mirror)
            else:
                r("m2", COLUMN_X - 1.3, low, 20.9, low + 0.4, mirror)
                r("m2", 20.4, y_res - 0.25, 20.9, low + 0.4, mirror)
                core.stack(end - 0.15, y_res - 0.22, end + 0.15, y_res + 0.22, "m1", "m2", mirror)
            r("m1", start - 0.15, y_res - 0.23, start + 0.15, y_res + 0.85, mirror)

        # substrate tie on the axis above the switch, for latch-up
        core.tap("ptap1", -0.5, y_gate + 0.25, 1.0)

        # drive joins both rppd on the axis
        track = DRIVE_TRACK_X[bit]
        r("m1", -1.3, y_res + 0.55, track + 0.15, y_res + 0.85)
        core.stack(track - 0.15, y_res + 0.45, track + 0.15, y_res + 0.95, "m1", "m3")
        r("m3", track - 0.15, JOGS[2 + 2 * bit] - 0.1, track + 0.15, y_res + 0.95)
    return bases


def draw_coupling(core, bases):
    """Coupling caps under the opposite tank bus, their plates crossing the axis on Metal5 and Metal4."""
    r = core.rect
    base = 43.0 + LIFT
    for mirror in (1, -1):
        core.mim(COUPLE_SIDE, COLUMN_X, base, mirror)

    # tankn's cap to basep on Metal5, tankp's cap to basen on Metal4
    r("m5", -1.25, 46.8 + LIFT, COLUMN_X + 0.1, 47.4 + LIFT)
    core.stack(-1.25, 46.85 + LIFT, -0.95, 47.35 + LIFT, "m1", "m5")
    r("m5", -COLUMN_X - 0.1, 45.5 + LIFT, -COLUMN_X + 1.0, 46.3 + LIFT)
    core.stack(-COLUMN_X + 0.2, 45.6 + LIFT, -COLUMN_X + 0.9, 46.2 + LIFT, "m4", "m5")
    r("m4", -COLUMN_X + 0.2, 45.6 + LIFT, 1.25, 46.2 + LIFT)
    core.stack(0.95, 45.65 + LIFT, 1.25, 46.15 + LIFT, "m1", "m4")

    # base bias from vcc
    y = 44.0 + LIFT
    for mirror in (1, -1):
        inner, outer = core.resistor(BASE_RES_L, 2.0, y, mirror)
        r("m1", 0.95, y - 0.23, inner + 0.15, y + 0.23, mirror)
        core.stack(outer - 0.2, y - 0.25, outer + 0.2, y + 0.25, "m1", "m4", mirror)
    r("m4", -(2.0 + BASE_RES_L + 0.48), y - 0.3, VCC_RAIL_X[1], y + 0.3)
    core.stack(VCC_RAIL_X[0] + 0.1, y - 0.3, VCC_RAIL_X[1] - 0.1, y + 0.3, "m3", "m4")

    # tail leaves the pair on Metal2 and runs down the axis on Metal3
    r("m2", -0.5, 42.6 + LIFT, 0.5, 61.4 + LIFT)
    core.stack(-1.0, 42.6 + LIFT, 1.0, 43.4 + LIFT, "m2", "m3")
    r("m3", -1.0, 0.0, 1.0, 43.4 + LIFT)
    core.label("tail", "m3", 0.0, 0.5)


PAIR_ROWS = (53.8 + LIFT, 61.4 + LIFT)
PAIR_COLUMNS = (5.0, 12.2)


def draw_pair(core):
    """Eight kit npn13G2 cells, one emitter each, in two rows of four about the axis."""
    r = core.rect
    assert len(PAIR_ROWS) * len(PAIR_COLUMNS) == PAIR_EMITTERS
    for y in PAIR_ROWS:
        for mirror in (1, -1):
            for x in PAIR_COLUMNS:
                core.top.insert(db.DCellInstArray(core.npn.cell_index(), db.DCplxTrans(1, 0, False, x * mirror, y)))
            # collector to the riser, base to the axis
            r("m1", PAIR_COLUMNS[0] - 0.975, y + 1.02, 17.6, y + 1.26, mirror)
            r("m1", 0.95, y - 1.25, PAIR_COLUMNS[1] + 0.925, y - 1.01, mirror)
        # emitters along the row
        r("m2", -PAIR_COLUMNS[1] - 0.925, y - 0.5, PAIR_COLUMNS[1] + 0.925, y + 0.5)

    for mirror in (1, -1):
        # collectors up to the tank bus, bases down to the coupling row
        r("m1", 15.9, PAIR_ROWS[0] + 1.02, 17.6, PAIR_ROWS[1] + 1.26, mirror)
        core.stack(15.9, PAIR_ROWS[0] + 0.6, 17.6, PAIR_ROWS[1] + 1.26, "m1", "tm1", mirror)
        r("m1", 0.95, 43.77 + LIFT, 1.25, PAIR_ROWS[1] - 1.01, mirror)

        # tank bus from the gate MIM's top plate, over the MIM columns and up to TopMetal2
        r("tm1", COLUMN_X, GATE_PLATE[1] + GATE_COUPLE_SIDE - 2.0, COLUMN_X + 2 * UNIT_PITCH, 64.0 + LIFT, mirror)
        core.stack(18.4, 56.0 + LIFT, COLUMN_X + 2 * UNIT_PITCH, 64.0 + LIFT, "tm1", "tm2", mirror)
        r("tm2", 18.4, 56.0 + LIFT, 22.4, TOP_EDGE, mirror)
    core.label("tankn", "tm2", 20.4, TOP_EDGE - 1.0)
    core.label("tankp", "tm2", -20.4, TOP_EDGE - 1.0)


BAND_ROW = 68.0 + LIFT
BAND_FINGER = BAND_SWITCH_W / BAND_SWITCH_NG
BAND_BAR_GAP = 9.0                # tapp and tapn bars take 2.9 um at each end of the 15 um fingers
TOP_EDGE = BAND_ROW + BAND_FINGER + 2.6
BAND_FEED = BAND_ROW - 0.3


def draw_band_switch(core):
    """Band switch as one row of PMOS fingers on the axis, gate strap below, tapn bar in the lower half and tapp above."""
    r = core.rect
    span = BAND_SWITCH_NG * 0.51 + 0.3
    height = BAND_FINGER
    switch = core.mos("pmos", BAND_SWITCH_W, 0.13, BAND_SWITCH_NG,
                      db.DCplxTrans(1, 0, True, -span / 2, BAND_ROW + height + 0.6), gap=BAND_BAR_GAP)
    r("nwell", -18.8, BAND_ROW - 2.1, 18.8, BAND_ROW + height + 1.6)

    # taps: each bar out to its own side, then up to TopMetal2
    for mirror, bar, name in ((-1, switch["a"], "tapp"), (1, switch["b"], "tapn")):
        inner = bar.right if mirror > 0 else -bar.left
        r("m2", inner - 0.1, bar.bottom, TAP_X + 2.0, bar.top, mirror)
        core.stack(TAP_X, bar.bottom, TAP_X + 2.0, bar.top, "m2", "tm2", mirror)
        r("tm2", TAP_X, BAND_ROW + 0.7, TAP_X + 2.0, TOP_EDGE, mirror)
        core.label(name, "tm2", (TAP_X + 1.0) * mirror, TOP_EDGE - 1.0)

        # well ties to vcc, below the bars
        core.tap("ntap1", 16.5 if mirror > 0 else -17.5, BAND_FEED - 0.5)
        core.stack(16.5, BAND_FEED - 0.3, 17.5, BAND_FEED + 0.3, "m1", "m4", mirror)
    r("m4", -17.5, BAND_FEED - 0.3, VCC_RAIL_X[1], BAND_FEED + 0.3)
    core.stack(VCC_RAIL_X[0] + 0.1, BAND_FEED - 0.3, VCC_RAIL_X[1] - 0.1, BAND_FEED + 0.3, "m3", "m4")

    # gate from the band inverter
    gate = switch["gate"]
    core.stack(BAND_TRACK_X - 0.15, BAND_ROW - 0.3, BAND_TRACK_X + 0.15, gate.top, "m1", "m3")
    r("m3", BAND_TRACK_X - 0.15, JOGS[0] - 0.1, BAND_TRACK_X + 0.15, gate.top)


def draw_decoupling(core):
    """vtune's two MIMs below the supply rail, bottom plates on vss, top plates up to the vtune bus on TopMetal2."""
    r = core.rect
    plate = DECOUPLE_SIDE + 1.2
    top = -1.5
    for mirror in (1, -1):
        core.mim(DECOUPLE_SIDE, 0.3, top - plate, mirror)
        r("tm1", 0.9, top - plate + 0.6, 0.3 + plate - 0.6, top - 0.6, mirror)
        core.stack(1.0, top - 0.55, plate - 0.5, top - 0.05, "m1", "m5", mirror)
    r("m1", -HALF_WIDTH, top - 0.55, HALF_WIDTH, 1.0)

    # top plates to the vtune bus
    r("tm1", -plate + 0.3, top - 2.6, plate - 0.3, top - 0.6)
    core.stack(9.05, top - 2.6, 11.05, top - 0.6, "tm1", "tm2")
    r("tm2", 9.05, top - 2.6, 11.05, 15.4)
    core.stack(9.05, 13.4, 11.05, 15.4, "m2", "tm2")


def picture(path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(KLAYOUT_PATH / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 480, 760)


def main():
    core = draw()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(GDS))
    print(f"wrote {GDS}")
    if len(sys.argv) > 1:
        picture(sys.argv[1])
        print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
