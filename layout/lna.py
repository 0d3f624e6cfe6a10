import sys

import common
from common import boxes, device, port, rect, via_stack

CUT = 0.19  # Via1 and Via2

# RF CELL GEOMETRY
# The rfnmos cells are turned by 90 degrees, so the fingers run up and the source and drain strips stand
# side by side. Offsets below are from the lower left corner of a turned cell.
RF_LENGTH = 23.6  # along the fingers' stack, w=120u ng=40
RF_HEIGHT = 5.28
LOWER_PLATE_TOP = 2.50  # Metal3 over the lower half of the strips
UPPER_PLATE_BOTTOM = 2.74
LOWER_CUTS = (1.25, 1.74, 2.23)  # Via2 bottoms on a strip
UPPER_CUTS = (2.80, 3.29, 3.78)
GATE_RING = 0.86  # centre of the gate ring's short side from the cell end
GUARD_RING = (0.07, 0.31)  # inside the guard ring's Metal1 from the cell edge
STRAP_BOTTOM = 1.0  # Metal2 strap onto a gate ring's short side
STRAP_TOP = 4.45
PLATE_INSET = 1.1
COLUMN_GAP = 1.2
ROW_GAP = 0.6


def cut(cell, name, x, y):
    """One square via with its lower left corner at (x, y)."""
    rect(cell, name, x, y, x + CUT, y + CUT)


class RfCell:
    """One rfnmos of the cascode, turned, with its strips and ring positions in top-cell um."""

    def __init__(self, cell, left, bottom):
        self.cell = cell
        self.left = left
        self.bottom = bottom
        self.right = left + RF_LENGTH
        self.top = bottom + RF_HEIGHT
        self.instance = device(cell, "rfnmos", self.right, bottom, rotation=90,
                               w="120u", l="0.13u", ng="40", cnt_rows=1)
        box = self.instance.dbbox()
        assert abs(box.left - left) < 1e-6 and abs(box.top - self.top) < 1e-6, box
        self.strips = [b for b in boxes(self.instance, "Metal2") if b.height() > 2.0]
        assert len(self.strips) == 41

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]

    def plate_cuts(self, strips, bottoms):
        for strip in strips:
            for y in bottoms:
                cut(self.cell, "Via2", strip.center().x - CUT / 2, self.bottom + y)

    def plate(self, y1, y2):
        """Metal3 across the cell from y1 to y2, over the strips' lower or upper half."""
        return rect(self.cell, "Metal3", self.left + PLATE_INSET, y1, self.right - PLATE_INSET, y2)

    def gate_strap(self, side, x_outside):
        """Metal2 from a gate ring's short side out to x_outside, over the guard ring."""
        if side == "left":
            ring = self.left + GATE_RING
            x1, x2 = x_outside, ring + 0.2
        else:
            ring = self.right - GATE_RING
            x1, x2 = ring - 0.2, x_outside
        for k in range(7):
            cut(self.cell, "Via1", ring - CUT / 2, self.bottom + 1.1 + 0.48 * k)
        return rect(self.cell, "Metal2", x1, self.bottom + STRAP_BOTTOM, x2, self.bottom + STRAP_TOP)

    def guard(self, side):
        """Band inside the guard ring's Metal1 on one side, for bridges."""
        low, high = GUARD_RING
        if side == "left":
            return self.left + low, self.left + high
        if side == "right":
            return self.right - high, self.right - low
        if side == "bottom":
            return self.bottom + low, self.bottom + high
        return self.top - high, self.top - low


def draw(path):
    top = common.new_layout("lna")

    # CASCODE
    # M1 is the lower row and M2 the upper one, each as two RF cells side by side.
    x0 = 63.5
    x1 = x0 + RF_LENGTH + COLUMN_GAP
    y1 = 0.0
    y2 = y1 + RF_HEIGHT + ROW_GAP
    m1 = [RfCell(top, x0, y1), RfCell(top, x1, y1)]
    m2 = [RfCell(top, x0, y2), RfCell(top, x1, y2)]

    # source plates down to the SOURCE bus
    source_bottom = y1 - 5.0
    for cell in m1:
        cell.plate_cuts(cell.sources(), LOWER_CUTS)
        cell.plate(source_bottom, y1 + LOWER_PLATE_TOP)
    rect(top, "Metal3", x0 + PLATE_INSET, source_bottom, x1 + RF_LENGTH - PLATE_INSET, y1 - 0.3)

    # cascode node: M1 drains straight up to M2 sources, one plate a column
    for lower, upper in zip(m1, m2):
        lower.plate_cuts(lower.drains(), UPPER_CUTS)
        upper.plate_cuts(upper.sources(), LOWER_CUTS)
        lower.plate(y1 + UPPER_PLATE_BOTTOM, y2 + LOWER_PLATE_TOP)
    # The bridge between the columns stays clear of the gate straps to keep Miller capacitance off GATE.
    rect(top, "Metal3", x0 + RF_LENGTH - PLATE_INSET, y1 + STRAP_TOP + 0.25,
         x1 + PLATE_INSET, y2 + STRAP_BOTTOM - 0.2)

    # RFOUT plates and bar above M2
    rfout_bar = (y2 + RF_HEIGHT + 0.32, y2 + RF_HEIGHT + 2.12)
    for cell in m2:
        cell.plate_cuts(cell.drains(), UPPER_CUTS)
        cell.plate(y2 + UPPER_PLATE_BOTTOM, rfout_bar[1])
    rect(top, "Metal3", x0 + PLATE_INSET, rfout_bar[0], x1 + RF_LENGTH - PLATE_INSET, rfout_bar[1])

    # guard rings joined on Metal1 across both gaps
    for row in (m1, m2):
        left, right = row
        for side in ("bottom", "top"):
            y_low, y_high = left.guard(side)
            rect(top, "Metal1", left.guard("right")[0], y_low, right.guard("left")[1], y_high)
    for lower, upper in zip(m1, m2):
        for side in ("left", "right"):
            x_low, x_high = lower.guard(side)
            rect(top, "Metal1", x_low, lower.guard("top")[0], x_high, upper.guard("bottom")[1])

    # gate straps: M1 pair, M2 pair
    gate_stack = (59.8, y1 + 2.7)
    m1[0].gate_strap("left", gate_stack[0] - 0.35)
    m1[0].gate_strap("right", m1[1].left + GATE_RING + 0.2)
    m1[1].gate_strap("left", m1[0].right - GATE_RING - 0.2)
    m2[0].gate_strap("right", m2[1].left + GATE_RING + 0.2)
    m2[1].gate_strap("left", m2[0].right - GATE_RING - 0.2)
    casc_stack = (m2[1].right + 2.0, y2 + 2.7)
    m2[1].gate_strap("right", casc_stack[0] + 0.35)

    # INPUT
    # Cblk's top plate is GATE, so the bottom plate's substrate capacitance lands on RFIN, which the pad
    # loads anyway.
    device(top, "cmim", 0.0, -26.0, w="58u", l="58u")
    via_stack(top, *gate_stack, "Metal2", "TopMetal1", 2, 2)
    rect(top, "TopMetal1", 57.0, gate_stack[1] - 0.82, gate_stack[0] + 0.82, gate_stack[1] + 0.82)
    port(top, "Metal2", 62.6, y1 + STRAP_BOTTOM, 63.4, y1 + STRAP_TOP, "GATE")

    # Cinj beside Cblk, bottom plates joined
    device(top, "cmim", -7.1, 20.0, w="4.5u", l="4.5u")
    rect(top, "Metal5", -2.1, 20.0, -0.5, 24.0)
    port(top, "Metal5", -4.0, 0.0, -0.5, 3.0, "RFIN")

    # REFERENCE DETECTOR INPUT
    # Cdivide and Cc stand above the TONE strip at the left edge, their top plates joined on REFIN.
    # Cc's bottom plate comes down to TONE beside Cinj; Cdivide's bottom plate takes VSS from Cbias
    # along the left edge. Rref runs right along Cblk's top edge to a Metal5 strap from the tank's VDDL.
    left = -17.0
    edge = left - 0.6
    rect(top, "TopMetal1", edge, 21.0, -6.2, 23.5)  # TONE to Cinj's top plate
    port(top, "TopMetal1", edge, 21.0, edge + 2.0, 23.5, "TONE")
    divide_bottom = 25.5
    device(top, "cmim", left, divide_bottom, w="7.8u", l="7.8u")
    cc_bottom = divide_bottom + 7.8 + 1.9
    device(top, "cmim", left, cc_bottom, w="13u", l="13u")
    rect(top, "TopMetal1", left + 1.0, divide_bottom + 6.8, left + 5.0, cc_bottom + 1.0)
    rect(top, "TopMetal1", edge, cc_bottom + 5.0, left + 1.2, cc_bottom + 7.0)
    port(top, "TopMetal1", edge, cc_bottom + 5.0, edge + 1.0, cc_bottom + 7.0, "REFIN")
    # Cc's bottom plate down to Cinj's top plate
    tone_stack = (-6.0, 26.5)
    via_stack(top, *tone_stack, "Metal5", "TopMetal1", 1, 1)
    rect(top, "TopMetal1", tone_stack[0] - 0.82, 23.0, tone_stack[0] + 0.82, tone_stack[1] + 0.82)
    rect(top, "Metal5", tone_stack[0] - 0.5, tone_stack[1] - 0.5, tone_stack[0] + 0.5, cc_bottom)
    # VSS from Cbias's bottom plate up to Cdivide's
    rect(top, "Metal5", edge, -29.4, 1.0, -28.6)
    rect(top, "Metal5", edge, -29.4, edge + 1.0, divide_bottom)

    rref = device(top, "rppd", 36.53, cc_bottom + 1.3, rotation=90, w="1u", l="38u", b="0")
    refin_head, vddl_head = sorted(boxes(rref, "Metal1"), key=lambda b: b.left)
    refin = refin_head.center()
    via_stack(top, refin.x, refin.y, "Metal1", "TopMetal1", 1, 1)
    rect(top, "TopMetal1", left + 12.0, refin.y - 0.82, refin.x + 0.82, refin.y + 0.82)
    vddl = vddl_head.center()
    via_stack(top, vddl.x, vddl.y, "Metal1", "Metal5", 1, 1)

    # BIAS
    # Rb runs down between Cblk and M1, from the GATE strap to the mirror.
    rb_x = 61.2
    rb_top = y1 + 1.5
    rb = device(top, "rppd", rb_x, rb_top - 38.0, w="1u", l="38u", b="0")
    rb_heads = sorted(boxes(rb, "Metal1"), key=lambda b: b.bottom)
    gate_head = rb_heads[1]
    cut(top, "Via1", gate_head.center().x - CUT / 2, gate_head.center().y - CUT / 2)
    iref_head = rb_heads[0]

    # Mb below Rb, diode-connected, six fingers under one poly strap
    mb_bottom = iref_head.bottom - 4.3
    mb = device(top, "nmos", rb_x - 0.2, mb_bottom, w="19.8u", l="0.13u", ng="6")
    mb_area = max(boxes(mb, "Activ"), key=lambda b: b.area())
    mb_strips = [b for b in boxes(mb, "Metal1") if b.height() >= mb_area.height() - 1e-6]
    mb_gates = [g for g in boxes(mb, "GatPoly") if g.height() > mb_area.height()]
    mb_top = mb_area.top
    rect(top, "GatPoly", mb_gates[0].left, mb_top + 0.10, mb_gates[-1].right, mb_top + 0.48)
    for gate in mb_gates:
        via_stack(top, gate.center().x, mb_top + 0.32, "GatPoly", "Metal1", 1, 1)
    iref_y = (mb_top + 0.22, iref_head.top)
    rect(top, "Metal1", mb_gates[0].left, iref_y[0], max(mb_gates[-1].right, iref_head.right), iref_y[0] + 0.2)
    rect(top, "Metal1", iref_head.left, iref_y[0], iref_head.right, iref_y[1])
    for drain in mb_strips[1::2]:
        rect(top, "Metal1", drain.left, drain.bottom, drain.right, iref_y[0] + 0.2)

    # ptap under Mb, source strips down to it
    tap = device(top, "ptap1", mb_area.left - 0.4, mb_bottom - 2.0, w=f"{mb_area.width() + 0.8:.2f}u", l="0.78u")
    tap_metal = max(boxes(tap, "Metal1"), key=lambda b: b.area())
    for source in mb_strips[0::2]:
        rect(top, "Metal1", source.left, tap_metal.bottom, source.right, source.top)

    # Cbias below Cblk, top plate to the IREF node
    cbias_top = -29.0
    device(top, "cmim", 0.0, cbias_top - 37.0, w="37u", l="37u")
    iref_stack = (58.0, iref_head.center().y)
    via_stack(top, *iref_stack, "Metal1", "TopMetal1", 2, 2)
    rect(top, "Metal1", iref_stack[0] - 0.35, iref_y[0], iref_head.right, iref_y[1])
    rect(top, "TopMetal1", 36.0, iref_stack[1] - 0.82, iref_stack[0] + 0.82, iref_stack[1] + 0.82)
    port(top, "TopMetal1", 42.0, iref_stack[1] - 0.82, 44.0, iref_stack[1] + 0.82, "IREF")

    # VSS
    # One Metal5 strap under everything joins the bottom plates of Cbias and Cvdd, the ptap and the rings.
    vss = (-46.0, -44.0)
    cvdd_left = m2[1].right + 4.0
    rect(top, "Metal5", 10.0, vss[0], cvdd_left + 4.0, vss[1])
    port(top, "Metal5", 90.0, vss[0], 94.0, vss[1], "VSS")
    tap_stack = (tap_metal.center().x, vss[0] + 1.0)
    via_stack(top, *tap_stack, "Metal1", "Metal5", 2, 2)
    rect(top, "Metal1", tap_stack[0] - 0.35, tap_stack[1], tap_stack[0] + 0.35, tap_metal.top)

    # Cvdd right of M2, the cascode gate bypass on VCASC
    device(top, "cmim", cvdd_left, -40.0, w="52u", l="52u")
    rect(top, "Metal5", cvdd_left - 0.6, vss[0], cvdd_left + 4.0, -40.0)
    via_stack(top, *casc_stack, "Metal2", "TopMetal1", 2, 2)
    rect(top, "TopMetal1", casc_stack[0] - 0.82, casc_stack[1] - 0.82, cvdd_left + 1.0, casc_stack[1] + 0.82)
    port(top, "TopMetal1", cvdd_left + 40.0, 10.2, cvdd_left + 44.0, 11.98, "VCASC")

    # rings to Cvdd's bottom plate at the right end of M1
    ring_stack = (casc_stack[0], y1 + 2.7)
    via_stack(top, *ring_stack, "Metal1", "Metal5", 2, 2)
    rect(top, "Metal1", m1[1].guard("right")[0], ring_stack[1] - 0.3, ring_stack[0] + 0.35, ring_stack[1] + 0.3)
    rect(top, "Metal5", ring_stack[0] - 0.35, ring_stack[1] - 0.35, cvdd_left, ring_stack[1] + 0.35)

    # SOURCE at the bus's lower edge
    middle = (x0 + x1 + RF_LENGTH) / 2
    port(top, "Metal3", middle - 2.0, source_bottom, middle + 2.0, source_bottom + 0.6, "SOURCE")

    # OUTPUT TANK
    # Both tank parts return to VDDL above the cascode, and the trim's top plate is RFOUT.
    trim = 20.2
    trim_left = middle - trim / 2
    trim_bottom = y2 + 10.0
    device(top, "cmim", trim_left, trim_bottom, w=f"{trim}u", l=f"{trim}u")
    rfout_stack = (middle, (rfout_bar[0] + rfout_bar[1]) / 2)
    via_stack(top, *rfout_stack, "Metal3", "TopMetal1", 2, 2)
    rect(top, "TopMetal1", middle - 0.82, rfout_stack[1] - 0.82, middle + 0.82, trim_bottom + 0.6)
    port(top, "Metal3", x0 + PLATE_INSET, rfout_bar[0], x0 + PLATE_INSET + 1.5, rfout_bar[1], "RFOUT")

    # The shunt's rsil runs right from the end of the RFOUT bar, above Cvdd, into the short rppd.
    shunt_y = y2 + 8.5
    rsil = device(top, "rsil", 158.2, shunt_y, rotation=90, w="1u", l="50u", b="0")
    rfout_head, shunt_head = sorted(boxes(rsil, "Metal1"), key=lambda b: b.left)
    stack_x = rfout_head.center().x
    via_stack(top, stack_x, rfout_stack[1], "Metal1", "Metal3", 2, 2)
    rect(top, "Metal1", stack_x - 0.35, rfout_stack[1], stack_x + 0.35, rfout_head.top)

    rppd = device(top, "rppd", shunt_head.left, shunt_y + 2.2, w="2u", l="1u", b="0")
    low_head, high_head = sorted(boxes(rppd, "Metal1"), key=lambda b: b.bottom)
    rect(top, "Metal1", shunt_head.left, shunt_head.bottom, shunt_head.right, low_head.top)
    rect(top, "Metal1", shunt_head.left, low_head.bottom, low_head.right, low_head.top)
    vddl_stack = (high_head.center().x, high_head.top + 0.8)
    via_stack(top, *vddl_stack, "Metal1", "Metal5", 2, 2)
    rect(top, "Metal1", vddl_stack[0] - 0.35, high_head.bottom, vddl_stack[0] + 0.35, vddl_stack[1])
    rect(top, "Metal5", trim_left + trim - 0.5, vddl_stack[1] - 0.35, vddl_stack[0] + 0.35, vddl_stack[1] + 0.35)
    trim_top = trim_bottom + trim
    rect(top, "Metal5", middle - 1.5, trim_top, middle + 1.5, trim_top + 1.6)
    port(top, "Metal5", middle - 1.5, trim_top + 0.6, middle + 1.5, trim_top + 1.6, "VDDL")
    # Rref's strap onto the trim's bottom plate
    rect(top, "Metal5", vddl.x - 0.35, vddl.y - 0.4, trim_left, vddl.y + 0.4)
    rect(top, "Metal5", trim_left - 1.0, trim_top - 1.0, trim_left, vddl.y + 0.4)

    common.write(top, path)


if __name__ == "__main__":
    draw(sys.argv[1])
    if len(sys.argv) > 2:
        common.snapshot(sys.argv[1], sys.argv[2])
