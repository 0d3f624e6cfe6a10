import sys

import common
from common import boxes, device, port, rect, via_stack

BAR = 0.3  # Metal2 bar over a device row


# DEVICE GEOMETRY

def active(instance):
    return max(boxes(instance, "Activ"), key=lambda b: b.area())


def strips(instance):
    """Source and drain strips of a kit MOS, left to right; sources are the even ones."""
    height = active(instance).height()
    return [b for b in boxes(instance, "Metal1") if b.height() >= height - 1e-6]


def fingers(instance):
    height = active(instance).height()
    return [b for b in boxes(instance, "GatPoly") if b.height() > height]


def gate_strap(cell, devices, side):
    """Poly strap over the finger ends of one or more devices, one contact a finger, Metal1 on top."""
    gates = [g for instance in devices for g in fingers(instance)]
    area = active(devices[0])
    if side == "top":
        edge, sign = area.top, 1
    else:
        edge, sign = area.bottom, -1
    left, right = gates[0].left, gates[-1].right
    rect(cell, "GatPoly", left, edge + sign * 0.10, right, edge + sign * 0.48)
    y = edge + sign * 0.32
    for gate in gates:
        via_stack(cell, gate.center().x, y, "GatPoly", "Metal1", 1, 1)
    return rect(cell, "Metal1", left, y - 0.10, right, y + 0.10)


def strip_bar(cell, instance, indices, y, left=None, right=None):
    """Metal2 bar at height y joining the chosen strips through one via each."""
    chosen = [strips(instance)[i] for i in indices]
    for strip in chosen:
        via_stack(cell, strip.center().x, y, "Metal1", "Metal2", 1, 1)
    x1 = chosen[0].center().x - 0.145 if left is None else left
    x2 = chosen[-1].center().x + 0.145 if right is None else right
    return rect(cell, "Metal2", x1, y - BAR / 2, x2, y + BAR / 2)


def extend_strips(cell, instance, indices, y):
    """Stretch the chosen strips in Metal1 to height y (a tap row)."""
    for i in indices:
        strip = strips(instance)[i]
        rect(cell, "Metal1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))


def even(instance):
    return list(range(0, len(strips(instance)), 2))


def odd(instance):
    return list(range(1, len(strips(instance)), 2))


def draw(path):
    top = common.new_layout("envdet")

    # MIRROR ROW FROM IBIAS
    # Every IBIAS mirror device has 2 um fingers of 2 um length, placed in one orientation.
    row = 1.5
    sink = device(top, "nmos", 2.0, row, w="56u", l="2u", ng="28")
    hold_sink = device(top, "nmos", sink.dbbox().right + 0.6, row, w="8u", l="2u", ng="4")
    feed = device(top, "nmos", hold_sink.dbbox().right + 0.6, row, w="2u", l="2u", ng="1")
    mirror = [sink, hold_sink, feed]
    ibias = gate_strap(top, mirror, "top")
    device(top, "ptap1", 1.0, 0.0, w="82u", l="0.78u")
    for instance in mirror:
        extend_strips(top, instance, even(instance), 0.5)
    buffer_bar = strip_bar(top, sink, odd(sink), row + 1.0, left=2.85)
    hold_bar = strip_bar(top, hold_sink, odd(hold_sink), row + 1.0)
    strip_bar(top, feed, odd(feed), row + 1.0)

    # PMOS MIRROR
    pmos_row = 4.8
    source = device(top, "pmos", 26.68, pmos_row, w="16u", l="2u", ng="4")
    diode = device(top, "pmos", 37.12, pmos_row, w="16u", l="2u", ng="4")
    pgate = gate_strap(top, [source, diode], "bottom")
    rect(top, "NWell", 26.37, pmos_row - 0.31, 47.25, pmos_row + 5.72)
    rect(top, "pSD", 36.5, pmos_row - 0.3, 37.1, pmos_row + 4.3)
    ntap_y = pmos_row + 4.7
    device(top, "ntap1", 26.5, ntap_y, w="21u", l="0.78u")
    for instance in (source, diode):
        extend_strips(top, instance, even(instance), ntap_y + 0.3)
    bias_bar = strip_bar(top, source, odd(source), pmos_row + 1.0)
    strip_bar(top, diode, odd(diode), pmos_row + 1.0)
    # The feed sits at the far end of the row, so its drain runs back along the row in Metal3,
    # clear of the BUFFER bar, to a Metal2 riser on the diode drains and the gate strap.
    feed_x = strips(feed)[1].center().x
    riser_x = strips(diode)[3].center().x
    jog_y = row + 1.8
    rect(top, "Metal2", feed_x - 0.15, row + 0.85, feed_x + 0.15, jog_y)
    via_stack(top, feed_x, jog_y, "Metal2", "Metal3", 1, 1)
    rect(top, "Metal3", riser_x - 0.15, jog_y - 0.15, feed_x + 0.15, jog_y + 0.15)
    via_stack(top, riser_x, jog_y, "Metal2", "Metal3", 1, 1)
    rect(top, "Metal2", riser_x - 0.15, jog_y, riser_x + 0.15, pmos_row + 1.15)
    via_stack(top, riser_x, pgate.center().y, "Metal1", "Metal2", 1, 1)

    # VDD RAIL
    vdd_y = ntap_y + 0.39
    rect(top, "Metal2", 0.2, vdd_y - 0.15, 46.7, vdd_y + 0.15)
    for x in range(28, 47, 2):
        via_stack(top, x, vdd_y, "Metal1", "Metal2", 1, 1)
    port(top, "Metal2", 0.2, vdd_y - 0.15, 1.0, vdd_y + 0.15, "VDD")

    # INPUT FOLLOWER
    follower = device(top, "rfnmos", 1.5, 4.4, w="12u", l="0.13u", ng="6", cnt_rows=1)
    stripes = boxes(follower, "Metal2")
    buffer_x = follower.dbbox().left + 1.5
    drain_x = follower.dbbox().left + 2.75
    for i, stripe in enumerate(stripes):
        x = buffer_x if i % 2 == 0 else drain_x
        via_stack(top, x, stripe.center().y, "Metal2", "Metal3", 1, 1)
    rect(top, "Metal3", drain_x - 0.145, stripes[1].center().y - 0.1, drain_x + 0.145, vdd_y + 0.1)
    via_stack(top, drain_x, vdd_y, "Metal2", "Metal3", 1, 1)
    via_stack(top, buffer_x, buffer_bar.center().y, "Metal2", "Metal3", 1, 1)

    # gate ring to RFOUT below the finger stripes
    ring_x = follower.dbbox().left + 0.86
    rfout_y = follower.dbbox().bottom + 0.86
    via_stack(top, ring_x, rfout_y, "Metal1", "Metal2", 1, 1)
    port(top, "Metal2", 0.2, rfout_y - 0.1, ring_x, rfout_y + 0.1, "RFOUT")

    # guard ring to the tap row
    tie_x = follower.dbbox().right - 0.19
    via_stack(top, tie_x, follower.dbbox().bottom + 0.19, "Metal1", "Metal3", 1, 1)
    rect(top, "Metal3", tie_x - 0.145, 0.39, tie_x + 0.145, follower.dbbox().bottom + 0.29)
    via_stack(top, tie_x, 0.39, "Metal1", "Metal3", 1, 1)

    # COUPLING CAP
    caps_y = 12.6
    device(top, "cmim", 2.0, caps_y, w="8u", l="8u")
    rect(top, "Metal3", buffer_x - 0.145, buffer_bar.center().y, buffer_x + 0.145, caps_y - 1.0)
    rect(top, "Metal5", buffer_x - 0.5, caps_y - 1.6, buffer_x + 0.5, caps_y - 0.5)
    via_stack(top, buffer_x, caps_y - 1.1, "Metal3", "Metal5", 1, 1)

    # RECTIFIER
    rectifier = device(top, "nmos", 6.6, pmos_row, w="16u", l="0.13u", ng="4")
    gate = gate_strap(top, [rectifier], "top")
    strip_bar(top, rectifier, odd(rectifier), pmos_row + 3.0)
    x = strips(rectifier)[3].center().x
    rect(top, "Metal2", x - 0.145, pmos_row + 3.0, x + 0.145, vdd_y)
    hold_start = strip_bar(top, rectifier, even(rectifier), pmos_row + 0.8)

    # RESISTOR BANK
    # RGATE then RSET, four segments each, every pair joined at alternate ends.
    bank_y = 12.0
    segments = []
    for i in range(8):
        length = "14.8u" if i < 4 else "16.55u"
        segments.append(device(top, "rppd", 11.6 + 1.6 * i, bank_y, w="0.5u", l=length, b="0"))
    heads = [sorted(boxes(s, "Metal1"), key=lambda b: b.bottom) for s in segments]
    for i in (0, 2, 4, 6):
        low, high = heads[i + 1][1], heads[i][1]
        rect(top, "Metal1", heads[i][1].left, min(low.bottom, high.bottom), heads[i + 1][1].right, max(low.top, high.top))
    for i in (1, 5):
        rect(top, "Metal1", heads[i][0].left, heads[i][0].bottom, heads[i + 1][0].right, heads[i][0].top)

    # GATE: coupling cap top plate, RGATE end, rectifier gate
    gate_head = heads[0][0]
    stack_x = 11.2
    stack_y = caps_y + 1.5
    via_stack(top, stack_x + 0.5, stack_y, "Metal1", "TopMetal1", 1, 1)
    rect(top, "TopMetal1", 9.0, stack_y - 0.82, stack_x + 1.32, stack_y + 0.82)
    rect(top, "Metal1", gate_head.left, gate_head.bottom, gate_head.right, stack_y + 0.1)
    rect(top, "Metal1", stack_x + 0.35, stack_y - 0.1, gate_head.right, stack_y + 0.1)
    rect(top, "Metal1", gate.left, gate.bottom, gate_head.right, gate.top)
    rect(top, "Metal1", gate_head.left, gate.bottom, gate_head.right, gate_head.top)

    # BIAS: source drains, replica drain and gate, RGATE far end
    replica = device(top, "nmos", 17.6, pmos_row, w="4u", l="0.13u", ng="1")
    replica_gate = gate_strap(top, [replica], "top")
    replica_drain = strips(replica)[1]
    bias_x = replica_drain.center().x
    rect(top, "Metal2", bias_x - 0.145, pmos_row + 1.0 - BAR / 2, bias_bar.right, pmos_row + 1.0 + BAR / 2)
    via_stack(top, bias_x, pmos_row + 1.0, "Metal1", "Metal2", 1, 1)
    rect(top, "Metal1", replica_gate.left - 0.07, replica_gate.bottom, replica_drain.right, replica_gate.top)
    rect(top, "Metal1", replica_drain.left, replica_drain.top, replica_drain.right, replica_gate.top)
    bias_head = heads[3][0]
    bias_column = bias_head.center().x
    via_stack(top, bias_column, bias_head.center().y, "Metal1", "Metal3", 1, 1)
    via_stack(top, bias_column, pmos_row + 1.0, "Metal2", "Metal3", 1, 1)
    rect(top, "Metal3", bias_column - 0.145, pmos_row + 1.0, bias_column + 0.145, bias_head.center().y)
    rect(top, "Metal2", bias_column - 0.145, pmos_row + 1.0 - BAR / 2, bias_x, pmos_row + 1.0 + BAR / 2)

    # RSET: replica source to the bank, far end to the tap row
    replica_source = strips(replica)[0]
    rset_head = heads[4][0]
    via_stack(top, replica_source.center().x, pmos_row + 3.0, "Metal1", "Metal2", 1, 1)
    rset_x = rset_head.center().x
    via_stack(top, rset_x, rset_head.center().y, "Metal1", "Metal3", 1, 1)
    via_stack(top, rset_x, pmos_row + 3.0, "Metal2", "Metal3", 1, 1)
    rect(top, "Metal2", replica_source.center().x - 0.145, pmos_row + 3.0 - 0.15, rset_x + 0.145, pmos_row + 3.0 + 0.15)
    rect(top, "Metal3", rset_x - 0.145, pmos_row + 3.0, rset_x + 0.145, rset_head.center().y)
    ground_head = heads[7][0]
    ground_x = ground_head.center().x
    via_stack(top, ground_x, ground_head.center().y, "Metal1", "Metal3", 1, 1)
    rect(top, "Metal3", ground_x - 0.145, 0.39, ground_x + 0.145, ground_head.center().y)
    via_stack(top, ground_x, 0.39, "Metal1", "Metal3", 1, 1)

    # HOLD CAP AND LOW-PASS
    # The filter cap and RFILTER sit above the end of the mirror row, with HOLD at the foot of RFILTER.
    hold_x = 25.6
    device(top, "cmim", hold_x, caps_y, w="18u", l="18u")
    low_y = 5.0
    rfilter = device(top, "rppd", 48.5, low_y, w="1u", l="25u", b="0")
    filter_x = 51.9
    device(top, "cmim", filter_x, low_y, w="26u", l="26u")

    # HOLD on Metal4 from the rectifier to the hold sink and RFILTER, then TopMetal1 to the hold cap
    hold_y = pmos_row + 1.6
    hold_column = strips(hold_sink)[1].center().x
    left = strips(rectifier)[0].center().x
    filter_heads = sorted(boxes(rfilter, "Metal1"), key=lambda b: b.bottom)
    hold_pad = filter_heads[0].center()
    via_stack(top, left, hold_start.center().y, "Metal2", "Metal4", 1, 1)
    rect(top, "Metal4", left - 0.145, hold_start.center().y, left + 0.145, hold_y)
    rect(top, "Metal4", left - 0.145, hold_y - 0.15, max(hold_pad.x, hold_column) + 0.15, hold_y + 0.15)
    via_stack(top, hold_column, hold_bar.center().y, "Metal2", "Metal4", 1, 1)
    rect(top, "Metal4", hold_column - 0.145, hold_bar.center().y, hold_column + 0.145, hold_y)
    via_stack(top, hold_pad.x, hold_pad.y, "Metal1", "TopMetal1", 1, 1)
    rect(top, "Metal4", hold_pad.x - 0.15, hold_pad.y, hold_pad.x + 0.15, hold_y + 0.15)
    rect(top, "TopMetal1", hold_pad.x - 0.82, hold_pad.y - 0.82, hold_pad.x + 0.82, caps_y + 2.0)
    rect(top, "TopMetal1", hold_x + 18.0 - 1.64, caps_y + 0.36, hold_pad.x + 0.82, caps_y + 2.0)

    # VED at the top of RFILTER
    ved_pad = filter_heads[1].center()
    via_stack(top, ved_pad.x, ved_pad.y, "Metal1", "TopMetal1", 1, 1)
    rect(top, "TopMetal1", ved_pad.x - 0.82, ved_pad.y - 0.82, filter_x + 2.0, ved_pad.y + 0.82)
    port(top, "Metal2", ved_pad.x - 0.19, ved_pad.y - 0.19, ved_pad.x + 0.19, ved_pad.y + 0.19, "VED")

    # cap bottom plates to the tap row
    x = hold_x + 1.0
    rect(top, "Metal5", x - 0.5, caps_y - 1.6, x + 0.5, caps_y - 0.5)
    via_stack(top, x, caps_y - 1.1, "Metal3", "Metal5", 1, 1)
    rect(top, "Metal3", x - 0.145, 0.39, x + 0.145, caps_y - 1.1)
    via_stack(top, x, 0.39, "Metal1", "Metal3", 1, 1)
    x = filter_x + 25.0
    rect(top, "Metal5", x - 0.5, 0.08, x + 0.5, low_y - 0.5)
    via_stack(top, x, 0.39, "Metal1", "Metal5", 1, 1)

    # PORTS
    port(top, "Metal1", 0.2, 0.09, 1.5, 0.69, "VSS")
    rect(top, "Metal1", 0.2, ibias.bottom, ibias.left, ibias.top)
    port(top, "Metal1", 0.2, ibias.bottom, 1.0, ibias.top, "IBIAS")

    common.write(top, path)


if __name__ == "__main__":
    draw(sys.argv[1])
    if len(sys.argv) > 2:
        common.snapshot(sys.argv[1], sys.argv[2])
