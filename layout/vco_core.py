import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import Drawing, snap

# DEVICE SIZES
# Finger widths and counts per device; counts must be multiples of 4 for ABBA
FIXED_PMOS_FINGER_WIDTH = 8.0
FIXED_PMOS_FINGERS = 12
FIXED_NMOS_FINGER_WIDTH = 4.0
FIXED_NMOS_FINGERS = 12
SECTION_PMOS_FINGER_WIDTH = 8.0
SECTION_PMOS_FINGERS = 8
SECTION_NMOS_FINGER_WIDTH = 4.0
SECTION_NMOS_FINGERS = 8
PMOS_LENGTH = 0.35
NMOS_LENGTH = 0.15
DUMMIES = 1  # per row end

# RULE-DRIVEN DIMENSIONS
CONTACT = 0.17  # licon and mcon
VIA = 0.15
VIA2 = 0.2
SOURCE_DRAIN = 0.29  # diffusion between gates, one licon column
STRIP = 0.26  # met1 over each source and drain column
BAR_GAP = 0.25  # diffusion edge to gate bar
BAR = 0.33
BUS_END = 1.25  # diffusion edge to the far side of the gate bus
RING_GAP_X = 0.6
RING_GAP_Y = 0.45
TAP = 0.41
ROW_GAP = 0.6  # between two tap rings
WELL_GAP = 1.7  # between two n-well rings on different nets
PLATE_GAP = 0.3
TRUNK = 1.5
EDGE = 0.5  # source straps run this far past the rings


def spread(low, high, size, pitch):
    """Centres of as many cuts of one size as fit between low and high."""
    count = int((high - low - size) / pitch + 1e-9) + 1
    span = (count - 1) * pitch + size
    start = snap(low + (high - low - span) / 2) + size / 2
    return [round(start + index * pitch, 4) for index in range(count)]


class Row:
    """One cross-coupled pair drawn as a single row of fingers."""

    def __init__(self, drawing, cell, kind, finger_width, length, fingers, x0, y0, source_net):
        self.drawing = drawing
        self.cell = cell
        self.kind = kind
        self.source_net = source_net
        self.width = finger_width
        self.length = length
        self.pitch = length + SOURCE_DRAIN
        self.gates = 2 * DUMMIES + 2 * fingers
        self.x0 = x0
        self.y0 = y0
        self.diffusion_length = SOURCE_DRAIN + self.gates * self.pitch

        # Units of two fingers sharing one drain, in the order ABBA ABBA ... so each
        # device has its centroid at the row centre and the row reads the same from
        # either end. A drives lp from gate ln, B drives ln from gate lp.
        assert fingers % 4 == 0
        self.units = ["ABBA"[unit % 4] for unit in range(fingers)]

        drain_band = snap((finger_width - 2 * PLATE_GAP) / 3)
        self.bands = {
            "ln": (y0 - BUS_END, y0 + drain_band),
            "source": (y0 + drain_band + PLATE_GAP, y0 + finger_width - drain_band - PLATE_GAP),
            "lp": (y0 + finger_width - drain_band, y0 + finger_width + BUS_END),
        }
        self.ring_inner = (
            x0 - RING_GAP_X,
            y0 - BUS_END - RING_GAP_Y,
            x0 + self.diffusion_length + RING_GAP_X,
            y0 + finger_width + BUS_END + RING_GAP_Y,
        )
        self.ring_outer = (
            self.ring_inner[0] - TAP,
            self.ring_inner[1] - TAP,
            self.ring_inner[2] + TAP,
            self.ring_inner[3] + TAP,
        )

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(self.cell, layer, x1, y1, x2, y2)

    def gate_x(self, index):
        return self.x0 + SOURCE_DRAIN + index * self.pitch

    def column_x(self, index):
        """Centre of source or drain column index, 0 at the left end."""
        return self.x0 + index * self.pitch + SOURCE_DRAIN / 2

    def column_net(self, index):
        inner = index - DUMMIES
        if inner <= 0 or inner >= 2 * len(self.units) or inner % 2 == 0:
            return "source"
        return "lp" if self.units[inner // 2] == "A" else "ln"

    def draw(self):
        self.draw_diffusion()
        self.draw_gates()
        self.draw_columns()
        self.draw_plates()
        self.draw_ring()

    def draw_diffusion(self):
        x0, y0, right = self.x0, self.y0, self.x0 + self.diffusion_length
        top = y0 + self.width
        implant = "psdm" if self.kind == "p" else "nsdm"
        self.box("diff", x0, y0, right, top)
        self.box(implant, x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
        self.box("lvtn", x0 - 0.18, y0 - 0.18, right + 0.18, top + 0.18)

    def draw_gates(self):
        y0, top = self.y0, self.y0 + self.width
        below = (y0 - BAR_GAP - BAR, y0 - BAR_GAP)
        above = (top + BAR_GAP, top + BAR_GAP + BAR)
        contacts = {"lp": [], "ln": []}

        # Fingers
        for index in range(self.gates):
            x = self.gate_x(index)
            self.box("poly", x, y0 - 0.13, x + self.length, top + 0.13)

        # Gate bars: A units from below on ln, B units from above on lp
        for unit, device in enumerate(self.units):
            left = self.gate_x(DUMMIES + 2 * unit)
            right = left + 2 * self.length + SOURCE_DRAIN
            centre = (left + right) / 2
            if device == "A":
                bar, net = below, "ln"
                for x in (left, right - self.length):
                    self.box("poly", x, bar[0], x + self.length, y0)
            else:
                bar, net = above, "lp"
                for x in (left, right - self.length):
                    self.box("poly", x, top, x + self.length, bar[1])
            self.box("poly", left, bar[0], right, bar[1])
            contacts[net].append(centre)
            self.gate_contact(centre, bar)

        # Dummies: gate, drain and source all on the row's source net, so LVS drops them.
        # The pad leans outward to keep poly spacing to the first active finger.
        side = above if self.kind == "p" else below
        for index in list(range(DUMMIES)) + list(range(self.gates - DUMMIES, self.gates)):
            x = self.gate_x(index)
            outward = index < DUMMIES
            pad_left = x + self.length - BAR if outward else x
            self.box("poly", x, min(y0, side[0]), x + self.length, max(top, side[1]))
            self.box("poly", pad_left, side[0], pad_left + BAR, side[1])
            centre = pad_left + BAR / 2
            self.box("licon", centre - CONTACT / 2, side[0] + 0.08, centre + CONTACT / 2, side[1] - 0.08)
            column = self.column_x(index if outward else index + 1)
            self.box("li", min(pad_left, column - CONTACT / 2), side[0], max(pad_left + BAR, column + CONTACT / 2), side[1])
            self.box("li", column - CONTACT / 2, min(side[0], y0 + 0.2), column + CONTACT / 2, max(side[1], top - 0.2))

        # Nitride cut over every poly contact, one strip per side
        for bar in (below, above):
            self.box("npc", self.x0, bar[0] - 0.02, self.x0 + self.diffusion_length, bar[1] + 0.02)

        # Gate buses on met1, joined to the plate of their net
        first = self.column_x(DUMMIES + 1) - 0.4
        last = self.column_x(self.gates - DUMMIES - 1) + 0.4
        for net, bar in (("ln", below), ("lp", above)):
            if net == "ln":
                bus = (y0 - BUS_END, bar[1] - 0.02)
                via_y = y0 - BUS_END + 0.35
            else:
                bus = (bar[0] + 0.02, top + BUS_END)
                via_y = top + BUS_END - 0.35
            self.box("met1", first, bus[0], last, bus[1])
            for x in spread(first + 0.1, last - 0.1, VIA, 0.5):
                self.box("via", x - VIA / 2, via_y - VIA / 2, x + VIA / 2, via_y + VIA / 2)

    def gate_contact(self, centre, bar):
        half = CONTACT / 2
        middle = (bar[0] + bar[1]) / 2
        self.box("licon", centre - half, middle - half, centre + half, middle + half)
        self.box("li", centre - half - 0.08, bar[0], centre + half + 0.08, bar[1])
        self.box("mcon", centre - half, middle - half, centre + half, middle + half)

    def draw_columns(self):
        y0, top = self.y0, self.y0 + self.width
        licons = spread(y0 + 0.12, top - 0.12, CONTACT, 0.34)
        mcons = spread(licons[0] - CONTACT / 2, licons[-1] + CONTACT / 2, CONTACT, 0.36)
        strip = (mcons[0] - CONTACT / 2 - 0.06, mcons[-1] + CONTACT / 2 + 0.06)
        for index in range(self.gates + 1):
            x = self.column_x(index)
            for y in licons:
                self.box("licon", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
            self.box("li", x - CONTACT / 2, licons[0] - CONTACT / 2 - 0.08, x + CONTACT / 2, licons[-1] + CONTACT / 2 + 0.08)
            for y in mcons:
                self.box("mcon", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
            self.box("met1", x - STRIP / 2, strip[0], x + STRIP / 2, strip[1])

            low, high = self.bands[self.column_net(index)]
            low, high = max(low, strip[0]) + 0.1, min(high, strip[1]) - 0.1
            for y in spread(low, high, VIA, 0.32):
                self.box("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def draw_plates(self):
        left = self.column_x(0) - 0.3
        right = self.column_x(self.gates) + 0.3
        for net in ("lp", "ln"):
            low, high = self.bands[net]
            self.box("met2", left, low, right, high)
        low, high = self.bands["source"]
        self.box("met2", self.ring_outer[0] - EDGE, low, self.ring_outer[2] + EDGE, high)

    def draw_ring(self):
        inner, outer = self.ring_inner, self.ring_outer
        tap_implant = "nsdm" if self.kind == "p" else "psdm"
        sides = [
            (outer[0], outer[1], outer[2], inner[1]),
            (outer[0], inner[3], outer[2], outer[3]),
            (outer[0], inner[1], inner[0], inner[3]),
            (inner[2], inner[1], outer[2], inner[3]),
        ]
        for x1, y1, x2, y2 in sides:
            self.box("tap", x1, y1, x2, y2)
            self.box(tap_implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
            self.box("met1", x1, y1, x2, y2)
        for x1, y1, x2, y2 in sides[:2]:
            self.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
        for x1, y1, x2, y2 in sides[2:]:
            self.box("li", x1 + 0.04, y1 - TAP / 2, x2 - 0.04, y2 + TAP / 2)
        half = CONTACT / 2
        for x1, y1, x2, y2 in sides[:2]:
            middle = (y1 + y2) / 2
            for x in spread(x1 + 0.12, x2 - 0.12, CONTACT, 0.5):
                for layer in ("licon", "mcon"):
                    self.box(layer, x - half, middle - half, x + half, middle + half)
        for x1, y1, x2, y2 in sides[2:]:
            middle = (x1 + x2) / 2
            for y in spread(y1 + 0.3, y2 - 0.3, CONTACT, 0.5):
                for layer in ("licon", "mcon"):
                    self.box(layer, middle - half, y - half, middle + half, y + half)
        if self.kind == "p":
            self.box("nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)

        # The PMOS source strap lands on the ring, which makes the ring the tail
        if self.kind == "p":
            low, high = self.bands["source"]
            for x1, x2 in ((outer[0], inner[0]), (inner[2], outer[2])):
                middle = (x1 + x2) / 2
                for y in spread(low + 0.1, high - 0.1, VIA, 0.32):
                    self.box("via", middle - VIA / 2, y - VIA / 2, middle + VIA / 2, y + VIA / 2)


def via2_array(drawing, cell, x1, y1, x2, y2):
    half = VIA2 / 2
    for x in spread(x1 + 0.1, x2 - 0.1, VIA2, 0.4):
        for y in spread(y1 + 0.1, y2 - 0.1, VIA2, 0.4):
            drawing.box(cell, "via2", x - half, y - half, x + half, y + half)


def main(path):
    drawing = Drawing()
    top = drawing.cell("vco_core")

    # ROWS
    # Bottom to top, each centred on x = 0, with its source net
    plan = [
        ("n", FIXED_NMOS_FINGER_WIDTH, NMOS_LENGTH, FIXED_NMOS_FINGERS, "foot"),
        ("n", SECTION_NMOS_FINGER_WIDTH, NMOS_LENGTH, SECTION_NMOS_FINGERS, "foot_s"),
        ("p", SECTION_PMOS_FINGER_WIDTH, PMOS_LENGTH, SECTION_PMOS_FINGERS, "tail_s"),
        ("p", FIXED_PMOS_FINGER_WIDTH, PMOS_LENGTH, FIXED_PMOS_FINGERS, "tail"),
    ]
    rows = []
    below = None
    for kind, width, length, fingers, source in plan:
        row_length = SOURCE_DRAIN + (2 * DUMMIES + 2 * fingers) * (length + SOURCE_DRAIN)
        if below is None:
            y0 = BUS_END + RING_GAP_Y + TAP
        else:
            gap = WELL_GAP if kind == below.kind == "p" else ROW_GAP
            y0 = below.ring_outer[3] + gap + TAP + RING_GAP_Y + BUS_END
        row = Row(drawing, top, kind, width, length, fingers, snap(-row_length / 2), y0, source)
        row.draw()
        rows.append(row)
        below = row

    # SUBSTRATE TIES
    # Both NMOS rings are vss, joined by met1 at the narrower ring's sides. The gap between
    # them is filled with psdm, because the two rings' implants would sit closer than psdm.1.
    nmos_rows = [row for row in rows if row.kind == "n"]
    for lower, upper in zip(nmos_rows, nmos_rows[1:]):
        narrow = min(lower, upper, key=lambda row: row.ring_outer[2] - row.ring_outer[0])
        for x1, x2 in ((narrow.ring_outer[0], narrow.ring_inner[0]), (narrow.ring_inner[2], narrow.ring_outer[2])):
            drawing.box(top, "met1", x1, lower.ring_inner[3], x2, upper.ring_inner[1])
        drawing.box(top, "psdm", narrow.ring_outer[0] - 0.125, lower.ring_outer[3],
                    narrow.ring_outer[2] + 0.125, upper.ring_outer[1])

    # TANK TRUNKS
    # Four met3 trunks, lp ln lp ln, so a mirror about x = 0 swaps the two nets and
    # both see the same length, layers and crossings. They span the narrowest row's
    # drain plates, so they land on every row.
    span = min(row.column_x(row.gates) - row.column_x(0) for row in rows)
    trunk_pitch = snap((span - TRUNK) / 3)
    assert trunk_pitch >= TRUNK + 0.3, "the narrowest row is too short for four trunks"
    bottom = rows[0].bands["ln"][0]
    ceiling = rows[-1].bands["lp"][1]
    trunks = {}
    for index, net in enumerate(("lp", "ln", "lp", "ln")):
        left = snap(-span / 2 + index * trunk_pitch)
        drawing.box(top, "met3", left, bottom, left + TRUNK, ceiling)
        for row in rows:
            low, high = row.bands[net]
            via2_array(drawing, top, left, low, left + TRUNK, high)
        trunks.setdefault(net, left + TRUNK / 2)

    # PORTS
    middle = (bottom + ceiling) / 2
    drawing.port(top, "met3", "lp", trunks["lp"], middle)
    drawing.port(top, "met3", "ln", trunks["ln"], middle)
    for row in rows:
        low, high = row.bands["source"]
        drawing.port(top, "met2", row.source_net, row.ring_outer[0] - EDGE / 2, (low + high) / 2)
    drawing.port(top, "met1", "vss", 0.0, rows[0].ring_outer[1] + TAP / 2)

    drawing.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
