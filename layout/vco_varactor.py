import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Drawing, snap, spread

# DEVICE SIZES
VARACTOR_FINGER = 5.0       # pfet_01v8, finger width
VARACTOR_FINGERS = 40
VARACTOR_L = 0.5
COUPLING_SIDE = 40.0        # cap_mim_m3_1 from lp or ln to the gate
TUNE_SIDE = 44.0            # decoupling MIMs, top plate on the named net
WELL_SIDE = 24.0
GATE_SIDE = 20.0
BIAS_W = 0.35               # res_high_po, gate to gpm then gpm to vgate
BIAS_FIRST = 200.0
BIAS_SECOND = 5280.0
SEGMENT = 40.0

# CONTACTS AND SPACINGS
LICON = 0.17
MCON = 0.17
VIA1 = 0.15
VIA2 = 0.2
VIA3 = 0.2
SD = 0.29                   # source/drain strip between gates
TAP = 0.41
RES_HEAD = 2.16             # poly beyond the resistor marker at each end
RES_CONTACT = 2.0
RES_CONTACT_W = 0.19
RES_IMPLANT = 0.46          # rpm, psdm and npc beyond the resistor poly at the sides
RES_PITCH = 0.65
MIM_MARGIN = 0.14           # met3 around capm
MIM_VIA_PITCH = 0.8
PLATE_SPACE = 1.25          # bottom plate to bottom plate (capm.2b asks 1.2)
CAPM_SPACE = 0.84           # decaps share one vss bottom plate, so only capm.2a applies
ISLAND_SPACE = 1.5          # met3 island to an unrelated capm (Magic asks 1.34)

# HEIGHTS ON THE LP SIDE, FROM THE TANK AXIS OUT
# The two varactor rows share one n-well with a tap strip on the axis, their gate bars
# face the coupling MIMs, and every via from the gate to the bottom plate sits on the bar.
ROW_BOTTOM = 0.5
ROW_TOP = ROW_BOTTOM + VARACTOR_FINGER
BAR_BOTTOM = ROW_TOP + 0.25
BAR_TOP = BAR_BOTTOM + 0.33
BUS_BOTTOM = BAR_BOTTOM - 0.03
BUS_TOP = BUS_BOTTOM + 0.48
GATE_VIA2_Y = 6.3
STRIP_TOP = GATE_VIA2_Y + 0.17
RING_BOTTOM = BAR_TOP + 0.32
RING_TOP = RING_BOTTOM + TAP
WELL_EDGE = RING_TOP + 0.18
PLATE_BOTTOM = BUS_BOTTOM
CAPM_BOTTOM = GATE_VIA2_Y + VIA2 / 2 + 0.2
CAPM_TOP = CAPM_BOTTOM + COUPLING_SIDE
PLATE_TOP = CAPM_TOP + MIM_MARGIN
EDGE_TAP = PLATE_TOP + 0.31
RES_BOTTOM = 0.3            # ln and lp arrays face each other across the axis
RES_TOP = RES_BOTTOM + 2 * RES_HEAD + SEGMENT
TUNE_BAR = 0.3              # half height of the vtune bar on the axis, met1 to met3
TUNE_STRIP = 1.0            # half height of the vtune met4 strip


class Varactor:
    def __init__(self):
        self.d = Drawing()
        self.top = self.d.cell("vco_varactor")
        self.pitch = VARACTOR_L + SD
        self.length = SD + VARACTOR_FINGERS * self.pitch
        self.left = snap(-self.length / 2)
        self.right = snap(self.left + self.length)
        self.ring = snap(self.right + 0.6)

        # columns left to right: the varactor rows between the two coupling MIMs, then the
        # resistor arrays under the three decoupling MIMs, which share one vss plate
        half = COUPLING_SIDE / 2
        self.coupling = (-half, half)
        self.tab_right = half + 0.6
        self.res_x = [snap(half + 0.3 + k * RES_PITCH) for k in range(self.segments())]
        tune_left = snap(self.tab_right + PLATE_SPACE + MIM_MARGIN)
        well_left = snap(tune_left + TUNE_SIDE + CAPM_SPACE)
        gate_left = snap(well_left + WELL_SIDE + CAPM_SPACE)
        self.decaps = {
            "vtune": (tune_left, TUNE_SIDE),
            "vwell": (well_left, WELL_SIDE),
            "vgate": (gate_left, GATE_SIDE),
        }
        self.plate_right = snap(gate_left + GATE_SIDE + 0.53)
        self.edge_left = snap(-half - MIM_MARGIN - 0.3 - TAP)
        self.edge_right = snap(self.plate_right + 0.3 + TAP)

    @staticmethod
    def segments():
        count = (BIAS_FIRST + BIAS_SECOND) / SEGMENT
        assert count == int(count) and BIAS_FIRST % SEGMENT == 0
        return int(count)

    # PRIMITIVES
    def box(self, layer, x1, y1, x2, y2):
        self.d.box(self.top, layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def pair(self, layer, x1, y1, x2, y2):
        """One box on the lp side and its mirror image on the ln side."""
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, x1, -y1, x2, -y2)

    def cut(self, layer, x, y, size, mirrored=True):
        draw = self.pair if mirrored else self.box
        draw(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def tap(self, kind, x1, y1, x2, y2, mirrored=True, metal=True):
        """A tap strip with its implant, li and met1, contacted along its length."""
        draw = self.pair if mirrored else self.box
        implant = "nsdm" if kind == "n" else "psdm"
        draw("tap", x1, y1, x2, y2)
        draw(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        draw("li", x1, y1, x2, y2)
        if metal:
            draw("met1", x1, y1, x2, y2)
        if x2 - x1 > y2 - y1:
            spots = [(x, (y1 + y2) / 2) for x in spread(x1 + 0.1, x2 - 0.1, LICON, 0.5)]
        else:
            spots = [((x1 + x2) / 2, y) for y in spread(y1 + 0.1, y2 - 0.1, LICON, 0.5)]
        for x, y in spots:
            self.cut("licon", x, y, LICON, mirrored)
            if metal:
                self.cut("mcon", x, y, MCON, mirrored)

    def mim(self, left, bottom, side, mirrored):
        """capm with via3 to a met4 top plate of the same size; the caller draws met3."""
        draw = self.pair if mirrored else self.box
        draw("capm", left, bottom, left + side, bottom + side)
        draw("met4", left, bottom, left + side, bottom + side)
        for x in spread(left + 0.14, left + side - 0.14, VIA3, MIM_VIA_PITCH):
            for y in spread(bottom + 0.14, bottom + side - 0.14, VIA3, MIM_VIA_PITCH):
                self.cut("via3", x, y, VIA3, mirrored)

    # VARACTOR ROWS
    def draw_rows(self):
        left, right = self.left, self.right
        gates = [snap(left + SD + k * self.pitch) for k in range(VARACTOR_FINGERS)]
        columns = [snap(left + SD / 2 + k * self.pitch) for k in range(VARACTOR_FINGERS + 1)]

        self.pair("diff", left, ROW_BOTTOM, right, ROW_TOP)
        self.pair("psdm", left - 0.125, ROW_BOTTOM - 0.125, right + 0.125, ROW_TOP + 0.125)
        for x in gates:
            self.pair("poly", x, ROW_BOTTOM - 0.13, x + VARACTOR_L, BAR_TOP)

        # gate bar, met1 bus and the climb to the coupling MIM's bottom plate
        bar_y = (BAR_BOTTOM + BAR_TOP) / 2
        self.pair("poly", gates[0], BAR_BOTTOM, gates[-1] + VARACTOR_L, BAR_TOP)
        self.pair("npc", gates[0], BAR_BOTTOM - 0.02, gates[-1] + VARACTOR_L, BAR_TOP + 0.02)
        self.pair("li", gates[0], BAR_BOTTOM, gates[-1] + VARACTOR_L, BAR_TOP)
        for x in gates:
            self.cut("licon", x + VARACTOR_L / 2, bar_y, LICON)
            self.cut("mcon", x + VARACTOR_L / 2, bar_y, MCON)
        self.pair("met1", gates[0], BUS_BOTTOM, gates[-1] + VARACTOR_L, BUS_TOP)
        self.pair("met2", gates[0], BUS_BOTTOM, gates[-1] + VARACTOR_L, STRIP_TOP)
        for x in spread(gates[0] + 0.1, gates[-1] + VARACTOR_L - 0.1, VIA1, 0.5):
            self.cut("via", x, BUS_BOTTOM + 0.24, VIA1)
        for x in spread(gates[0] + 0.1, gates[-1] + VARACTOR_L - 0.1, VIA2, 0.6):
            self.cut("via2", x, GATE_VIA2_Y, VIA2)

        # source/drain columns, all on vtune
        # Every column runs on met1 across both rows to a bar on the axis, so no vtune
        # metal lies over the gates.
        licons = spread(ROW_BOTTOM + 0.12, ROW_TOP - 0.12, LICON, 0.34)
        mcons = spread(licons[0] - LICON / 2, licons[-1] + LICON / 2, MCON, 0.36)
        strip_top = mcons[-1] + MCON / 2 + 0.06
        for x in columns:
            for y in licons:
                self.cut("licon", x, y, LICON)
            self.pair("li", x - LICON / 2, licons[0] - LICON / 2 - 0.08, x + LICON / 2, licons[-1] + LICON / 2 + 0.08)
            for y in mcons:
                self.cut("mcon", x, y, MCON)
            self.box("met1", x - 0.13, -strip_top, x + 0.13, strip_top)
        self.box("met1", columns[0] - 0.13, -TUNE_BAR, columns[-1] + 0.13, TUNE_BAR)
        self.box("met2", columns[0] - 0.13, -TUNE_BAR, columns[-1] + 0.13, TUNE_BAR)
        for x in spread(columns[0], columns[-1], VIA1, 0.5):
            self.cut("via", x, 0.0, VIA1, mirrored=False)

        # n-well ring with a strip on the axis, all on vwell; the strip has li only,
        # under the vtune bar
        ring, outer = self.ring, self.ring + TAP
        self.tap("n", -ring, -TAP / 2, ring, TAP / 2, mirrored=False, metal=False)
        self.tap("n", -outer, RING_BOTTOM, outer, RING_TOP)
        for x in (-outer, ring):
            self.tap("n", x, -RING_BOTTOM, x + TAP, RING_BOTTOM, mirrored=False)
        self.box("nwell", -outer - 0.18, -WELL_EDGE, outer + 0.18, WELL_EDGE)

        # vtune island on the bar, up to a met4 strip to the vtune MIM
        island = (left + 0.3, right - 0.3)
        self.box("met3", island[0], -TUNE_BAR, island[1], TUNE_BAR)
        for x in spread(island[0] + 0.1, island[1] - 0.4, VIA2, 0.6):
            self.cut("via2", x, 0.0, VIA2, mirrored=False)
            self.cut("via3", x + 0.3, 0.0, VIA3, mirrored=False)
        tune_left = self.decaps["vtune"][0]
        self.box("met4", island[0], -TUNE_STRIP, tune_left + 1.0, TUNE_STRIP)

    # COUPLING MIMS
    def draw_coupling(self):
        low, high = self.coupling
        self.pair("met3", low - MIM_MARGIN, PLATE_BOTTOM, high + MIM_MARGIN, PLATE_TOP)
        self.mim(low, CAPM_BOTTOM, COUPLING_SIDE, mirrored=True)

    # BIAS RESISTORS
    def draw_resistors(self):
        """137 straight segments a side, joined at alternate ends by met1."""
        width = BIAS_W
        low_head = RES_BOTTOM + RES_HEAD / 2
        high_head = RES_TOP - RES_HEAD / 2
        for x in self.res_x:
            self.pair("poly", x - width / 2, RES_BOTTOM, x + width / 2, RES_TOP)
            self.pair("polyres", x - width / 2, RES_BOTTOM + RES_HEAD, x + width / 2, RES_TOP - RES_HEAD)
            for y in (low_head, high_head):
                self.pair("licon", x - RES_CONTACT_W / 2, y - RES_CONTACT / 2, x + RES_CONTACT_W / 2, y + RES_CONTACT / 2)
                self.pair("li", x - width / 2, y - RES_HEAD / 2, x + width / 2, y + RES_HEAD / 2)
                for cy in spread(y - 0.9, y + 0.9, MCON, 0.4):
                    self.cut("mcon", x, cy, MCON)
                self.pair("met1", x - width / 2, y - 1.0, x + width / 2, y + 1.0)
        for k in range(len(self.res_x) - 1):
            y = low_head if k % 2 == 0 else high_head
            self.pair("met1", self.res_x[k] - width / 2, y - 1.0, self.res_x[k + 1] + width / 2, y + 1.0)
        first, last = self.res_x[0], self.res_x[-1]
        for layer in ("rpm", "psdm", "npc"):
            self.box(layer, first - width / 2 - RES_IMPLANT, -RES_TOP - 0.2, last + width / 2 + RES_IMPLANT, RES_TOP + 0.2)

        # gate end: the first segment's outer head to a tab on the coupling MIM's plate
        self.cut("via", first, high_head - 0.55, VIA1)
        self.pair("met2", first - 0.25, high_head - 0.8, first + 0.25, high_head + 0.8)
        self.cut("via2", first, high_head + 0.55, VIA2)
        self.pair("met3", self.coupling[1], high_head + 0.2, self.tab_right, high_head + 0.95)

        # vgate end: the last segments' inner heads, joined across the axis
        self.box("met1", last - width / 2, -low_head - 1.0, last + width / 2, low_head + 1.0)
        self.cut("via", last, low_head - 0.3, VIA1)

    # DECOUPLING MIMS
    def draw_decaps(self):
        tune_left, tune_side = self.decaps["vtune"]
        self.box("met3", tune_left - MIM_MARGIN, -tune_side / 2 - MIM_MARGIN,
                 tune_left + tune_side + MIM_MARGIN, tune_side / 2 + MIM_MARGIN)
        previous = tune_left + tune_side
        for net in ("vwell", "vgate"):
            left, side = self.decaps[net]
            right = self.plate_right if net == "vgate" else left + side + MIM_MARGIN
            self.box("met3", previous, -side / 2 - MIM_MARGIN, right, side / 2 + MIM_MARGIN)

            # The kit's deck sizes each capm by 0.14 and checks 1.2 between them, so the
            # bridge between two MIMs is drawn 1.2 past the lower one's corners.
            bridge = side / 2 + MIM_MARGIN + 1.2
            self.box("met3", previous, -bridge, left + MIM_MARGIN, bridge)
            previous = left + side
        for net, (left, side) in self.decaps.items():
            self.mim(left, -side / 2, side, mirrored=False)

        # vss plate to the tap ring at the right edge
        gate_left, gate_side = self.decaps["vgate"]
        via_x = snap(gate_left + gate_side + 0.3)
        ring_x = snap(self.edge_right - TAP / 2)
        reach = gate_side / 2 - 0.5
        self.box("met2", via_x - 0.2, -reach, ring_x + 0.2, reach)
        for y in spread(-reach + 0.1, reach - 0.1, VIA2, 0.6):
            self.cut("via2", via_x, y, VIA2, mirrored=False)
        for y in spread(-reach + 0.1, reach - 0.1, VIA1, 0.5):
            self.cut("via", ring_x, y, VIA1, mirrored=False)

        # vwell from the n-well ring along the axis, then up and down to islands past its MIM
        well_left, well_side = self.decaps["vwell"]
        well_x = snap(well_left + well_side / 2)
        start = snap(self.ring + TAP / 2)
        for y in spread(-RING_BOTTOM + 0.2, RING_BOTTOM - 0.2, VIA1, 0.5):
            self.cut("via", start, y, VIA1, mirrored=False)
        self.box("met2", start - 0.2, -RING_BOTTOM + 0.1, start + 0.2, RING_BOTTOM - 0.1)
        self.box("met2", start - 0.2, -0.25, well_x + 0.25, 0.25)
        self.island(well_x, well_side / 2)

        # vgate from the last segments up and down to islands past its MIM
        self.island(self.res_x[-1], gate_side / 2)

    def island(self, x, half_side):
        """met2 from the axis to a met3 island past the MIM, and the MIM's met4 out to it."""
        bottom = snap(half_side + ISLAND_SPACE)
        self.pair("met2", x - 0.4, 0.0, x + 0.4, bottom + 0.5)
        self.pair("met3", x - 0.5, bottom, x + 0.5, bottom + 1.0)
        for offset in (-0.2, 0.2):
            self.cut("via2", x + offset, bottom + 0.3, VIA2)
            self.cut("via3", x + offset, bottom + 0.7, VIA3)
        self.pair("met4", x - 0.6, half_side - 0.1, x + 0.6, bottom + 1.0)

    # SUBSTRATE TAP RING
    def draw_ring(self):
        left, right = self.edge_left, self.edge_right
        self.tap("p", left, EDGE_TAP, right, EDGE_TAP + TAP)
        for x in (left, right - TAP):
            self.tap("p", x, -EDGE_TAP, x + TAP, EDGE_TAP, mirrored=False)

    # TOP
    def draw(self):
        self.draw_rows()
        self.draw_coupling()
        self.draw_resistors()
        self.draw_decaps()
        self.draw_ring()

        # PORTS
        centre = (CAPM_BOTTOM + CAPM_TOP) / 2
        self.d.port(self.top, "met4", "lp", 0.0, centre)
        self.d.port(self.top, "met4", "ln", 0.0, -centre)
        for net in ("vtune", "vgate", "vwell"):
            left, side = self.decaps[net]
            self.d.port(self.top, "met4", net, snap(left + side / 2), 0.0)
        self.d.port(self.top, "met1", "vss", snap(self.edge_right - TAP / 2), snap(EDGE_TAP / 2))


def main(path):
    varactor = Varactor()
    varactor.draw()
    varactor.d.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
