import math
import sys

from kit import Drawing, snap, spread

# DEVICE SIZES
MIM_SIDE = 8.9              # cap_mim_m3_1, square
SWITCH_W = 46.0             # series nfet_01v8, total width
SWITCH_FINGERS = 10
SWITCH_L = 0.15
SHUNT_W = 0.42
SHUNT_L = 0.15
BIAS_W = 0.35               # res_high_po from each switch terminal to mid
BIAS_L = 75.0
BIAS_SEGMENTS = 5
DIVIDER_W = 4.0             # res_high_po mid-supply divider, each leg
DIVIDER_L = 28.0
DIVIDER_SEGMENTS = 2
GATE_W = 0.35               # res_high_po gate divider of each bit
GATE_SERIES_L = 3.4
GATE_DOWN_L = 150.0
GATE_DOWN_SEGMENTS = 10

# BIT OF EACH UNIT, LEFT TO RIGHT
# Symmetric about the middle unit, so every bit has its centroid at the centre of the bank.
ORDER = [3, 3, 2, 3, 2, 1, 3, 0, 3, 1, 2, 3, 2, 3, 3]

# CONTACTS AND SPACINGS
LICON = 0.17
MCON = 0.17
VIA1 = 0.15
VIA2 = 0.2
VIA3 = 0.2
SD = 0.29                   # source/drain strip between gates
RES_HEAD = 2.16             # poly beyond the resistor marker at each end
RES_CONTACT = 2.0           # length of the resistor head contact
RES_CONTACT_W = 0.19
RES_IMPLANT = 0.46          # rpm, psdm and npc beyond the resistor poly at the sides
RES_GAP = 0.85              # poly gap between resistor segments
MIM_MARGIN = 0.14           # met3 around capm
PLATE_SPACE = 1.3           # bottom plate to bottom plate (capm.2b asks 1.2)

# BIT LINES
# Each bit runs twice over the series switches, at +y and -y, so the two halves see the same lines.
BIT_PITCH = 0.56
BIT_WIDTH = 0.32


class Bank:
    def __init__(self):
        self.d = Drawing()
        self.finger = SWITCH_W / SWITCH_FINGERS
        self.half_fingers = SWITCH_FINGERS // 2
        self.device = self.half_fingers * SWITCH_L + (self.half_fingers + 1) * SD
        self.gap = 0.5
        self.left = -(self.gap / 2 + self.device)
        self.strap = snap(self.left - 0.36)
        self.shunt_x = snap(self.strap - 0.6)

        # heights on the lp side, from the tank axis outwards
        self.diff_top = snap(self.finger / 2)
        self.bar_bottom = self.diff_top + 0.25
        self.bar_top = self.bar_bottom + 0.37
        self.shunt_bottom = self.bar_top + 0.18
        self.comb_bottom = self.shunt_bottom + 0.05
        self.comb_top = self.comb_bottom + 0.4
        self.tap_bottom = self.shunt_bottom + SHUNT_W + 0.68
        self.tap_top = self.tap_bottom + 0.4
        self.plate_bottom = self.tap_top + 0.3
        self.capm_bottom = self.plate_bottom + 1.0
        self.capm_top = self.capm_bottom + MIM_SIDE
        self.rail_bottom = self.capm_top + 0.5
        self.rail_top = self.rail_bottom + 4.5
        self.res_bottom = self.rail_top + 0.5
        self.segment = BIAS_L / BIAS_SEGMENTS
        self.res_top = self.res_bottom + 2 * RES_HEAD + self.segment
        self.mid_top = self.res_top - 0.2
        self.mid_bottom = self.mid_top - 0.6
        self.edge = self.res_top + 0.2

        self.pitch = snap(math.ceil((MIM_SIDE + 2 * MIM_MARGIN + PLATE_SPACE) * 10) / 10)
        self.res_pitch = BIAS_W + RES_GAP
        self.res_x = [snap((k - (BIAS_SEGMENTS - 1) / 2) * self.res_pitch) for k in range(BIAS_SEGMENTS)]

    # PRIMITIVES
    def box(self, cell, layer, x1, y1, x2, y2):
        self.d.box(cell, layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def cut(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, cell, x, y):
        self.cut(cell, "via", x, y, VIA1)

    def poly_contacts(self, cell, xs, y):
        """li-contacted poly at each x, on a bar that the caller draws."""
        for x in xs:
            self.cut(cell, "licon", x, y, LICON)

    # POLY RESISTOR SEGMENT
    def resistor(self, cell, x, bottom, width, length):
        """One straight res_high_po segment, centred at x; returns its top."""
        top = bottom + 2 * RES_HEAD + length
        self.box(cell, "poly", x - width / 2, bottom, x + width / 2, top)
        self.box(cell, "polyres", x - width / 2, bottom + RES_HEAD, x + width / 2, top - RES_HEAD)
        slots = spread(x - width / 2 + 0.08, x + width / 2 - 0.08, RES_CONTACT_W, 0.55)
        for y in (bottom + RES_HEAD / 2, top - RES_HEAD / 2):
            for sx in slots:
                self.box(cell, "licon", sx - RES_CONTACT_W / 2, y - RES_CONTACT / 2,
                         sx + RES_CONTACT_W / 2, y + RES_CONTACT / 2)
            self.box(cell, "li", x - width / 2, y - RES_HEAD / 2, x + width / 2, y + RES_HEAD / 2)
        return top

    def resistor_implant(self, cell, x1, x2, bottom, top):
        for layer in ("rpm", "psdm", "npc"):
            self.box(cell, layer, x1 - RES_IMPLANT, bottom - 0.2, x2 + RES_IMPLANT, top + 0.2)

    def head_pad(self, cell, x, y, width):
        """mcons and a met1 pad on a resistor head centred at (x, y)."""
        for cx in spread(x - width / 2 + 0.03, x + width / 2 - 0.03, MCON, 0.5):
            for cy in spread(y - 0.9, y + 0.9, MCON, 0.4):
                self.cut(cell, "mcon", cx, cy, MCON)
        self.box(cell, "met1", x - max(width, 0.5) / 2, y - 1.0, x + max(width, 0.5) / 2, y + 1.0)

    # LP HALF OF A UNIT
    def draw_half(self):
        """Everything of one unit on the lp side; the ln side is its mirror image."""
        cell = self.d.cell("vco_bank_half")
        half = self.pitch / 2
        right = -self.left

        # gate bar with its li strap
        bar_y = (self.bar_bottom + self.bar_top) / 2
        self.box(cell, "poly", self.shunt_x - SHUNT_L / 2, self.bar_bottom, right + 0.3, self.bar_top)
        gates = [x for start in (self.left, self.gap / 2)
                 for x in (start + SD + k * (SD + SWITCH_L) + SWITCH_L / 2 for k in range(self.half_fingers))]
        self.poly_contacts(cell, gates, bar_y)
        self.box(cell, "npc", min(gates) - 0.2, self.bar_bottom, max(gates) + 0.2, self.bar_top)
        self.box(cell, "li", self.strap - 0.2, bar_y - LICON / 2, -self.strap + 0.2, bar_y + LICON / 2)

        # shunt switch
        sx = self.shunt_x
        sy = self.shunt_bottom + SHUNT_W / 2
        reach = SHUNT_L / 2 + SD
        self.box(cell, "diff", sx - reach, self.shunt_bottom, sx + reach, self.shunt_bottom + SHUNT_W)
        self.box(cell, "nsdm", sx - reach - 0.125, self.shunt_bottom - 0.125,
                 sx + reach + 0.125, self.shunt_bottom + SHUNT_W + 0.125)
        self.box(cell, "poly", sx - SHUNT_L / 2, self.bar_bottom, sx + SHUNT_L / 2,
                 self.shunt_bottom + SHUNT_W + 0.13)
        source = sx - SHUNT_L / 2 - SD / 2
        drain = sx + SHUNT_L / 2 + SD / 2
        for x in (source, drain):
            self.cut(cell, "licon", x, sy, LICON)
        self.box(cell, "li", source - LICON / 2, sy - LICON / 2 - 0.08, source + LICON / 2, self.tap_top)
        self.box(cell, "li", drain - LICON / 2, sy - LICON / 2 - 0.08, drain + LICON / 2, sy + LICON / 2 + 0.08)
        self.cut(cell, "mcon", drain, sy, MCON)

        # switch terminal comb and its climb to met2
        comb_y = (self.comb_bottom + self.comb_top) / 2
        self.box(cell, "met1", drain - MCON / 2 - 0.06, self.comb_bottom, right - 0.03, self.comb_top)
        for x in spread(self.left + 0.2, right - 0.2, VIA1, 0.5):
            self.via1(cell, x, comb_y)
        strap_x = self.res_x[0]
        pad_left = strap_x - 0.25
        self.box(cell, "met2", pad_left, self.comb_bottom - 0.05, -pad_left, self.plate_bottom + 0.6)
        via2_y = self.plate_bottom + 0.3
        for x in spread(pad_left + 0.1, -pad_left - 0.1, VIA2, 0.6):
            self.cut(cell, "via2", x, via2_y, VIA2)

        # substrate tap
        self.box(cell, "tap", -half, self.tap_bottom, half, self.tap_top)
        self.box(cell, "psdm", -half, self.tap_bottom - 0.125, half, self.tap_top + 0.125)
        tap_y = (self.tap_bottom + self.tap_top) / 2
        for x in spread(-half + 0.1, half - 0.1, LICON, 0.5):
            self.cut(cell, "licon", x, tap_y, LICON)
            self.cut(cell, "mcon", x, tap_y, MCON)
        self.box(cell, "li", -half, self.tap_bottom, half, self.tap_top)
        self.box(cell, "met1", -half, self.tap_bottom, half, self.tap_top)

        # MIM, top plate towards the tank rail
        m = MIM_SIDE / 2
        self.box(cell, "met3", -m - MIM_MARGIN, self.plate_bottom, m + MIM_MARGIN, self.capm_top + MIM_MARGIN)
        self.box(cell, "capm", -m, self.capm_bottom, m, self.capm_top)
        for x in spread(-m + 0.14, m - 0.14, VIA3, 0.4):
            for y in spread(self.capm_bottom + 0.14, self.capm_top - 0.14, VIA3, 0.4):
                self.cut(cell, "via3", x, y, VIA3)
        self.box(cell, "met4", -m, self.capm_bottom, m, self.rail_bottom)
        self.box(cell, "met4", -half, self.rail_bottom, half, self.rail_top)

        # bias resistor, in series segments
        for x in self.res_x:
            self.resistor(cell, x, self.res_bottom, BIAS_W, self.segment)
        self.resistor_implant(cell, self.res_x[0] - BIAS_W / 2, self.res_x[-1] + BIAS_W / 2,
                              self.res_bottom, self.res_top)
        low = self.res_bottom + RES_HEAD / 2
        high = self.res_top - RES_HEAD / 2
        for k in range(BIAS_SEGMENTS - 1):
            y = high if k % 2 == 0 else low
            self.box(cell, "li", self.res_x[k] - BIAS_W / 2, y - RES_HEAD / 2,
                     self.res_x[k + 1] + BIAS_W / 2, y + RES_HEAD / 2)

        # switch terminal to the first segment, last segment to mid
        self.head_pad(cell, strap_x, low, BIAS_W)
        self.box(cell, "met2", strap_x - 0.25, self.plate_bottom, strap_x + 0.25, low + 0.5)
        self.via1(cell, strap_x, low + 0.2)
        self.head_pad(cell, self.res_x[-1], high, BIAS_W)
        self.box(cell, "met1", -half, self.mid_bottom, half, self.mid_top)
        return cell

    # UNIT
    def draw_unit(self, half):
        """Series switch on the tank axis between the two mirrored halves."""
        cell = self.d.cell("vco_bank_unit")
        self.d.place(cell, half)
        self.d.place(cell, half, mirror_x=True)

        # series switch, two devices turned half a turn into each other
        top = self.diff_top
        licons = spread(-top + 0.04, top - 0.04, LICON, 0.36)
        for start in (self.left, self.gap / 2):
            self.box(cell, "diff", start, -top, start + self.device, top)
            for k in range(self.half_fingers + 1):
                x = start + k * (SD + SWITCH_L) + SD / 2
                for y in licons:
                    self.cut(cell, "licon", x, y, LICON)
                    self.cut(cell, "mcon", x, y, MCON)
                low, high = licons[0] - LICON / 2, licons[-1] + LICON / 2
                self.box(cell, "li", x - LICON / 2, low - 0.08, x + LICON / 2, high + 0.08)
                if k % 2 == 0:
                    self.box(cell, "met1", x - 0.115, low - 0.06, x + 0.115, self.comb_top)
                else:
                    self.box(cell, "met1", x - 0.115, -self.comb_top, x + 0.115, high + 0.06)
                if k < self.half_fingers:
                    g = start + SD + k * (SD + SWITCH_L)
                    self.box(cell, "poly", g, -self.bar_top, g + SWITCH_L, self.bar_top)
        self.box(cell, "nsdm", self.left - 0.125, -top - 0.125, -self.left + 0.125, top + 0.125)

        # gate straps on both sides
        bar_y = (self.bar_bottom + self.bar_top) / 2
        for x in (self.strap, -self.strap):
            self.box(cell, "met1", x - 0.16, -bar_y - 0.145, x + 0.16, bar_y + 0.145)
            for y in (bar_y, -bar_y):
                self.cut(cell, "mcon", x, y, MCON)
        return cell

    # GATE DIVIDER OF ONE BIT
    def draw_gate(self):
        """Series resistor, pull-down and ripple MIM of one bit, on the lp side of the axis."""
        cell = self.d.cell("vco_bank_gate")
        xs = [snap(RES_IMPLANT + GATE_W / 2 + k * self.res_pitch) for k in range(GATE_DOWN_SEGMENTS + 1)]
        self.gate_width = xs[-1] + GATE_W / 2 + RES_IMPLANT

        # series resistor first, then the pull-down segments
        self.resistor(cell, xs[0], self.res_bottom, GATE_W, GATE_SERIES_L)
        segment = GATE_DOWN_L / GATE_DOWN_SEGMENTS
        for x in xs[1:]:
            self.resistor(cell, x, self.res_bottom, GATE_W, segment)
        self.resistor_implant(cell, xs[0] - GATE_W / 2, xs[-1] + GATE_W / 2, self.res_bottom, self.res_top)
        low = self.res_bottom + RES_HEAD / 2
        high = self.res_top - RES_HEAD / 2
        for k in range(len(xs) - 1):
            y = low if k % 2 == 0 else high
            self.box(cell, "li", xs[k] - GATE_W / 2, y - RES_HEAD / 2, xs[k + 1] + GATE_W / 2, y + RES_HEAD / 2)

        # bit pad on the series resistor, gate pad where it meets the pull-down
        self.bit_pad = (xs[0], self.res_bottom + 2 * RES_HEAD + GATE_SERIES_L - RES_HEAD / 2)
        self.head_pad(cell, xs[0], self.bit_pad[1], GATE_W)
        self.gate_pad = (xs[1], low)
        self.head_pad(cell, xs[1], low, GATE_W)
        self.via1(cell, xs[1], low)

        # pull-down foot to the tap rail
        self.head_pad(cell, xs[-1], low, GATE_W)
        self.via1(cell, xs[-1], low)
        self.box(cell, "met2", xs[-1] - 0.25, self.tap_bottom, xs[-1] + 0.25, low + 0.3)
        self.via1(cell, xs[-1], self.tap_bottom + 0.2)

        # MIM, top plate on the gate, bottom plate to the tap rail
        centre = snap(self.gate_width / 2)
        m = MIM_SIDE / 2
        self.box(cell, "met3", centre - m - MIM_MARGIN, self.plate_bottom, centre + m + MIM_MARGIN,
                 self.capm_top + MIM_MARGIN)
        self.box(cell, "capm", centre - m, self.capm_bottom, centre + m, self.capm_top)
        for x in spread(centre - m + 0.14, centre + m - 0.14, VIA3, 0.4):
            for y in spread(self.capm_bottom + 0.14, self.capm_top - 0.14, VIA3, 0.4):
                self.cut(cell, "via3", x, y, VIA3)
        # The top plate drops to met2 on a met3 landing 1.34 um clear of the capm (capm.11).
        landing = self.capm_top + 1.6
        self.box(cell, "met4", centre - m, self.capm_bottom, centre + m, landing + 1.0)
        self.box(cell, "met4", xs[1] - 0.25, landing, centre - m + 0.1, landing + 1.0)
        self.box(cell, "met3", xs[1] - 0.25, landing, xs[1] + 1.2, landing + 1.0)
        self.cut(cell, "via3", xs[1] + 0.8, landing + 0.5, VIA3)
        self.cut(cell, "via2", xs[1], landing + 0.5, VIA2)
        self.box(cell, "met2", centre - 0.8, self.tap_bottom, centre + 0.8, self.plate_bottom + 0.6)
        for x in spread(centre - 0.7, centre + 0.7, VIA2, 0.6):
            self.cut(cell, "via2", x, self.plate_bottom + 0.3, VIA2)
        for x in spread(centre - 0.7, centre + 0.7, VIA1, 0.5):
            self.via1(cell, x, self.tap_bottom + 0.2)
        return cell

    def bit_y(self, bit):
        return snap(BIT_PITCH / 2 + bit * BIT_PITCH)

    # TOP
    def draw(self):
        top = self.d.cell("vco_bank")
        half = self.draw_half()
        unit = self.draw_unit(half)
        count = len(ORDER)
        span = count * self.pitch / 2
        centres = [snap((k - (count - 1) / 2) * self.pitch) for k in range(count)]
        for x, bit in zip(centres, ORDER):
            self.d.place(top, unit, x, 0.0)
            for strap in (self.strap, -self.strap):
                for y in (self.bit_y(bit), -self.bit_y(bit)):
                    self.via1(top, x + strap, y)

        # bit lines, joined at the left end
        line_end = centres[-1] - self.strap + 0.3
        jumper = [snap(-span - 1.2 - 0.6 * bit) for bit in range(4)]
        for bit in range(4):
            y = self.bit_y(bit)
            for side in (y, -y):
                self.box(top, "met2", jumper[bit] - 0.16, side - BIT_WIDTH / 2, line_end, side + BIT_WIDTH / 2)
                self.via1(top, jumper[bit], side)
            self.box(top, "met1", jumper[bit] - 0.16, -y - 0.16, jumper[bit] + 0.16, y + 0.16)

        # gate dividers left of the jumpers, bits 3 and 2 on the lp side and 1 and 0 mirrored
        gate = self.draw_gate()
        near = snap(min(jumper) - 1.2 - self.gate_width)
        far = snap(near - 1.5 - self.gate_width)
        for bit, x, sign in ((3, near, 1), (2, far, 1), (1, near, -1), (0, far, -1)):
            self.d.place(top, gate, x, 0.0, mirror_x=sign < 0)
            wire = x + self.gate_pad[0]
            line = self.bit_y(bit)
            self.box(top, "met2", wire - 0.25, sign * (line - BIT_WIDTH / 2),
                     wire + 0.25, sign * (self.gate_pad[1] + 0.3))
            self.box(top, "met2", wire - 0.25, sign * (line - BIT_WIDTH / 2), jumper[bit] + 0.16,
                     sign * (line + BIT_WIDTH / 2))
            self.d.port(top, "met1", "b%d" % bit, x + self.bit_pad[0], sign * self.bit_pad[1])

        # rails across the bank
        rail_left = far - 0.8
        column = span + 0.5
        for sign in (1, -1):
            def rect(layer, x1, y1, x2, y2):
                self.box(top, layer, x1, sign * y1, x2, sign * y2)
            rect("met1", rail_left, self.tap_bottom, column + 10.0, self.tap_top)
            rect("tap", rail_left, self.tap_bottom, column + 10.0, self.tap_top)
            rect("li", rail_left, self.tap_bottom, column + 10.0, self.tap_top)
            # psdm 0.125 um beyond the tap on every side, the rail's ends too (psd.5a)
            rect("psdm", rail_left - 0.125, self.tap_bottom - 0.125, column + 10.125, self.tap_top + 0.125)
            for x in spread(rail_left + 0.1, -span - 0.1, LICON, 0.5) + spread(span + 0.1, column + 9.9, LICON, 0.5):
                self.cut(top, "licon", x, sign * (self.tap_bottom + 0.2), LICON)
                self.cut(top, "mcon", x, sign * (self.tap_bottom + 0.2), MCON)
        self.box(top, "met1", rail_left, -self.tap_top, rail_left + 0.4, self.tap_top)

        # mid-supply divider at the right end
        x_a = snap(column + 1.0 + RES_IMPLANT + DIVIDER_W / 2)
        x_b = snap(x_a + DIVIDER_W + 1.2)
        length = DIVIDER_L / DIVIDER_SEGMENTS
        bottom = self.res_top - 2 * RES_HEAD - length
        for sign in (1, -1):
            leg = self.d.cell("vco_bank_divider_" + ("top" if sign > 0 else "bottom"))
            for x in (x_a, x_b):
                self.resistor(leg, x, bottom, DIVIDER_W, length)
            self.resistor_implant(leg, x_a - DIVIDER_W / 2, x_b + DIVIDER_W / 2, bottom, self.res_top)
            self.box(leg, "li", x_a - DIVIDER_W / 2, bottom, x_b + DIVIDER_W / 2, bottom + RES_HEAD)
            high = self.res_top - RES_HEAD / 2
            self.head_pad(leg, x_a, high, DIVIDER_W)
            self.head_pad(leg, x_b, high, DIVIDER_W)
            self.box(leg, "met1", -span, self.mid_bottom, x_a, self.mid_top)
            self.d.place(top, leg, mirror_x=sign < 0)
        supply_y = self.res_top - RES_HEAD / 2

        # mid strap between the halves
        self.box(top, "met2", column + 0.1, -self.mid_top, column + 0.6, self.mid_top)
        for y in (self.mid_bottom + 0.3, -self.mid_bottom - 0.3):
            self.via1(top, column + 0.35, y)

        # divider foot to both tap rails
        self.box(top, "met2", x_b - 0.25, -supply_y - 0.5, x_b + 0.25, self.tap_top)
        for y in (-supply_y, -self.tap_bottom - 0.2, self.tap_bottom + 0.2):
            self.via1(top, x_b, y)

        # PORTS
        rail_y = (self.rail_bottom + self.rail_top) / 2
        self.d.port(top, "met4", "lp", -span + 1.0, rail_y)
        self.d.port(top, "met4", "ln", -span + 1.0, -rail_y)
        self.d.port(top, "met1", "vdd", x_b, supply_y)
        self.d.port(top, "met1", "vss", rail_left + 0.2, self.tap_bottom + 0.2)
        return top


def main():
    bank = Bank()
    bank.draw()
    bank.d.write(sys.argv[1])


if __name__ == "__main__":
    main()
