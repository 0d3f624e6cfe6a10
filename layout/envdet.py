import sys

import common
from common import boxes, device, label, port, rect, via_stack, wire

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


# DIFFERENCE STAGE
# A band above the detector: a row of PMOS current sources on VDDAMP with their own bias diode (4 um
# fingers of 2 um length), the capacitors above it, and the amplifier in the pocket between C1 and
# Csample, where X and Y stay short and RFOUT, BUFFER and VEDRAW are far.
SOURCE_ROW = 33.2
CAPS_Y = 40.1


def difference_stage(top, feed, filter_top):
    # CURRENT SOURCE ROW: Msource in two halves round Mtail, Mref and the diode, one gate strap
    source_left = device(top, "pmos", 0.5, SOURCE_ROW, w="48u", l="2u", ng="12")
    tail_source = device(top, "pmos", 29.98, SOURCE_ROW, w="32u", l="2u", ng="8")
    reference = device(top, "pmos", 49.94, SOURCE_ROW, w="16u", l="2u", ng="4")
    diode = device(top, "pmos", 60.38, SOURCE_ROW, w="16u", l="2u", ng="4")
    source_right = device(top, "pmos", 70.82, SOURCE_ROW, w="48u", l="2u", ng="12")
    row = [source_left, tail_source, reference, diode, source_right]
    strap = gate_strap(top, row, "bottom")
    right = active(source_right).right
    rect(top, "NWell", 0.19, SOURCE_ROW - 0.31, right + 0.31, SOURCE_ROW + 5.72)
    rect(top, "pSD", 0.32, SOURCE_ROW - 0.3, right + 0.18, SOURCE_ROW + 4.3)
    ntap_y = SOURCE_ROW + 4.7
    device(top, "ntap1", 0.5, ntap_y, w=f"{right - 0.5:.2f}u", l="0.78u")
    for instance in row:
        extend_strips(top, instance, even(instance), ntap_y + 0.3)
    vddamp_y = ntap_y + 0.39
    rect(top, "Metal2", 0.2, vddamp_y - 0.15, right - 0.3, vddamp_y + 0.15)
    for x in range(2, int(right), 2):
        via_stack(top, x, vddamp_y, "Metal1", "Metal2", 1, 1)
    port(top, "Metal2", 0.2, vddamp_y - 0.15, 1.0, vddamp_y + 0.15, "VDDAMP")
    drain_y = SOURCE_ROW + 1.0
    for instance in row:
        strip_bar(top, instance, odd(instance), drain_y)

    # PGATEAMP: the diode's drains down to the strap, the feed's drain up from the mirror row
    strap_y = strap.center().y
    riser_x = strips(diode)[3].center().x
    rect(top, "Metal2", riser_x - 0.15, strap_y, riser_x + 0.15, drain_y + BAR / 2)
    via_stack(top, riser_x, strap_y, "Metal1", "Metal2", 1, 1)
    wire(top, "Metal3", feed[0], feed[1], feed[0], strap_y)
    via_stack(top, feed[0], strap_y, "Metal1", "Metal3", 1, 1)
    label(top, "Metal3", feed[0], 20.0, "PGATEAMP")

    # AMP bus on Metal4 along the row, joining both Msource halves
    bus_y = SOURCE_ROW + 1.9
    rect(top, "Metal4", 1.5, bus_y - 0.2, right - 1.5, bus_y + 0.2)
    for instance in (source_left, source_right):
        for i in odd(instance)[::2]:
            x = strips(instance)[i].center().x
            via_stack(top, x, drain_y, "Metal2", "Metal4", 1, 1)
            wire(top, "Metal4", x, drain_y, x, bus_y)
    label(top, "Metal4", 10.0, bus_y, "AMP")

    # CAPACITORS: C1, Cf and Cc side by side, Csample over the filter cap
    c1_x, cf_x, cc_x, sample_x = 1.0, 33.8, 47.1, 60.4
    device(top, "cmim", c1_x, CAPS_Y, w="31u", l="31u")
    device(top, "cmim", cf_x, CAPS_Y, w="11.5u", l="11.5u")
    device(top, "cmim", cc_x, CAPS_Y, w="11.5u", l="11.5u")
    device(top, "cmim", sample_x, CAPS_Y, w="26u", l="26u")
    plates_top = CAPS_Y + 11.5 + 0.6  # Cf and Cc bottom plates

    # C1's bottom plate down to the hold cap's, both VSS
    rect(top, "Metal5", 26.5, 30.6, 31.5, CAPS_Y - 0.5)
    # Cf's bottom plate down to the AMP bus
    via_stack(top, 39.0, bus_y, "Metal4", "Metal5", 1, 1)
    rect(top, "Metal5", 38.5, bus_y - 0.4, 39.5, CAPS_Y - 0.5)
    # VEDRAW from the filter cap's top plate to Csample's bottom plate
    vedraw = (64.82, 37.6)
    rect(top, "TopMetal1", vedraw[0] - 0.82, filter_top - 1.0, vedraw[0] + 0.82, vedraw[1] + 0.82)
    via_stack(top, *vedraw, "Metal5", "TopMetal1", 1, 1)
    rect(top, "Metal5", vedraw[0] - 0.5, vedraw[1] - 0.5, vedraw[0] + 0.5, CAPS_Y - 0.5)

    # TAIL, REF and AMP up under the plates, VDDAMP to the pair's well
    tail_x = 46.2
    via_stack(top, tail_x, drain_y, "Metal2", "Metal3", 1, 1)
    ref_x = 57.7
    rect(top, "Metal2", strips(reference)[3].center().x, drain_y - BAR / 2, ref_x + 0.15, drain_y + BAR / 2)
    via_stack(top, ref_x, drain_y, "Metal2", "Metal3", 1, 1)
    amp_x = 53.19
    via_stack(top, amp_x, bus_y, "Metal3", "Metal4", 1, 1)
    vddamp_x = 43.0
    via_stack(top, vddamp_x, vddamp_y, "Metal2", "Metal3", 1, 1)

    # Rref in the column right of the detector, VSS at the tap row, REF along the row in Metal3
    rref = device(top, "rppd", 87.3, 1.0, w="0.5u", l="28u", b="0")
    low, high = sorted(boxes(rref, "Metal1"), key=lambda b: b.bottom)
    rect(top, "Metal1", 85.8, 0.39, low.right, low.top)
    rref_x = high.center().x
    via_stack(top, rref_x, high.center().y, "Metal1", "Metal3", 1, 1)
    ref_y = SOURCE_ROW + 3.2  # between the AMP bus and the tap row
    wire(top, "Metal3", rref_x, high.center().y, rref_x, ref_y)
    wire(top, "Metal3", ref_x, ref_y, rref_x, ref_y)
    label(top, "Metal3", 70.0, ref_y, "REF")

    # POCKET between C1 and Csample, above Cf and Cc
    # Y: C1 and Cf top plates meet at one via in the pocket's lower left corner
    y_via = (35.4, 54.2)
    rect(top, "TopMetal1", c1_x + 30.0, y_via[1] - 0.82, y_via[0] + 0.82, y_via[1] + 0.82)
    rect(top, "TopMetal1", y_via[0] - 0.82, CAPS_Y + 10.5, y_via[0] + 0.82, y_via[1] + 0.82)
    via_stack(top, *y_via, "Metal2", "TopMetal1", 1, 1)
    # FIRST: Cc's top plate
    first_via = (48.82, 54.2)
    rect(top, "TopMetal1", first_via[0] - 0.82, CAPS_Y + 10.5, first_via[0] + 0.82, first_via[1] + 0.82)
    via_stack(top, *first_via, "Metal1", "TopMetal1", 1, 1)
    # X: Csample's top plate
    x_via = (57.0, 62.4)
    rect(top, "TopMetal1", x_via[0] - 0.82, x_via[1] - 0.82, sample_x + 1.0, x_via[1] + 0.82)
    via_stack(top, *x_via, "Metal2", "TopMetal1", 1, 1)
    # AMP: Cf's bottom plate
    amp_via = (40.5, 53.4)
    rect(top, "Metal5", amp_via[0] - 0.5, plates_top - 0.3, amp_via[0] + 0.5, amp_via[1] + 0.4)
    via_stack(top, *amp_via, "Metal1", "Metal5", 1, 1)

    # input pair, ABBA: Mplus (X) on the outer fingers, Mminus (Y) on the inner ones
    pair = device(top, "pmos", 44.0, 57.0, w="16u", l="0.5u", ng="4")
    area = active(pair)
    gates = fingers(pair)
    rect(top, "GatPoly", gates[1].left, area.bottom - 0.48, gates[2].right, area.bottom - 0.10)
    for gate in gates[1:3]:
        via_stack(top, gate.center().x, area.bottom - 0.32, "GatPoly", "Metal1", 1, 1)
    y_strap = rect(top, "Metal1", gates[1].left, area.bottom - 0.42, gates[2].right, area.bottom - 0.22)
    for gate in (gates[0], gates[3]):
        rect(top, "GatPoly", gate.left, area.top, gate.right, area.top + 0.78)
        via_stack(top, gate.center().x, area.top + 0.59, "GatPoly", "Metal1", 1, 1)
    rect(top, "GatPoly", gates[0].left, area.top + 0.40, gates[3].right, area.top + 0.78)
    x_strap = rect(top, "Metal1", gates[0].left, area.top + 0.49, gates[3].right, area.top + 0.69)
    device(top, "ntap1", area.left - 1.4, area.bottom, w="0.78u", l="4u")
    rect(top, "NWell", area.left - 1.64, area.bottom - 0.31, area.right + 0.31, area.top + 0.31)
    via_stack(top, vddamp_x, area.bottom + 2.0, "Metal1", "Metal3", 1, 1)
    wire(top, "Metal3", vddamp_x, vddamp_y, vddamp_x, area.bottom + 2.0)
    tail_bar = strip_bar(top, pair, [1, 3], area.bottom + 0.8)
    via_stack(top, tail_x, tail_bar.center().y, "Metal2", "Metal3", 1, 1)
    wire(top, "Metal3", tail_x, drain_y, tail_x, tail_bar.center().y)
    first_y = area.bottom + 1.6
    mirror_y = area.bottom + 2.4

    # mirror and load, one finger each round a shared source
    load = device(top, "nmos", 50.0, 58.2, w="4u", l="0.5u", ng="2")
    load_gate = gate_strap(top, [load], "top")
    load_strips = strips(load)
    rect(top, "Metal1", load_strips[0].left, load_strips[0].top, load_gate.left + 0.1, load_gate.top)
    strip_bar(top, pair, [0, 4], first_y, right=load_strips[2].center().x + 0.145)
    via_stack(top, load_strips[2].center().x, first_y, "Metal1", "Metal2", 1, 1)
    strip_bar(top, pair, [2], mirror_y, right=load_strips[0].center().x + 0.145)
    via_stack(top, load_strips[0].center().x, mirror_y, "Metal1", "Metal2", 1, 1)
    wire(top, "Metal2", first_via[0], first_via[1], first_via[0], first_y)

    # Mdrive below the mirror, one tap row between them
    drive = device(top, "nmos", 50.4, 53.9, w="12u", l="0.5u", ng="6")
    drive_gate = gate_strap(top, [drive], "bottom")
    rect(top, "Metal1", first_via[0] - 0.1, drive_gate.bottom, drive_gate.left, drive_gate.top)
    wire(top, "Metal1", first_via[0], first_via[1], first_via[0], drive_gate.center().y, 0.2)
    device(top, "ptap1", 49.8, 56.55, w="6.4u", l="0.78u")
    extend_strips(top, drive, even(drive), 56.85)
    extend_strips(top, load, [1], 56.85)
    amp_bar = strip_bar(top, drive, odd(drive), 54.9)
    via_stack(top, amp_x, amp_bar.center().y, "Metal2", "Metal3", 1, 1)
    wire(top, "Metal3", amp_x, bus_y, amp_x, amp_bar.center().y)

    # Rzero from Cc's bottom plate (ZERO) up to AMP
    rzero = device(top, "rppd", 58.3, 53.7, w="0.5u", l="6u", b="0")
    zero_head, rzero_top = sorted(boxes(rzero, "Metal1"), key=lambda b: b.bottom)
    zero = zero_head.center()
    via_stack(top, zero.x, zero.y, "Metal1", "Metal5", 1, 1)
    rect(top, "Metal5", zero.x - 0.5, plates_top - 0.3, zero.x + 0.5, zero.y + 0.4)
    amp_top = rzero_top.center()
    via_stack(top, amp_top.x, amp_top.y, "Metal1", "Metal2", 1, 1)
    wire(top, "Metal2", amp_bar.left + 0.15, amp_bar.center().y, amp_top.x, amp_bar.center().y)
    wire(top, "Metal2", amp_top.x, amp_bar.center().y, amp_top.x, amp_top.y)

    # Sfollow: Y to AMP; Riso: AMP to VED
    follow = device(top, "nmos", 37.6, 56.2, w="0.5u", l="0.13u", ng="1")
    follow_gate = gate_strap(top, [follow], "top")
    y_strip, amp_strip = strips(follow)
    rect(top, "Metal1", y_strip.left, 55.5, y_strip.right, y_strip.bottom)
    via_stack(top, y_strip.center().x, 55.65, "Metal1", "Metal2", 1, 1)
    riso = device(top, "rppd", 40.3, 56.6, w="0.5u", l="4u", b="0")
    amp_head, ved_head = sorted(boxes(riso, "Metal1"), key=lambda b: b.bottom)
    rect(top, "Metal1", amp_strip.left, 55.2, amp_head.right, 55.4)
    rect(top, "Metal1", amp_strip.left, 55.2, amp_strip.right, amp_strip.bottom)
    rect(top, "Metal1", amp_via[0] - 0.15, amp_via[1], amp_via[0] + 0.15, amp_head.top)
    ved = ved_head.center()
    via_stack(top, ved.x, ved.y, "Metal1", "Metal2", 1, 1)
    top_edge = CAPS_Y + 31.6
    wire(top, "Metal2", ved.x, ved.y, ved.x, top_edge - 0.15)
    port(top, "Metal2", ved.x - 0.15, top_edge - 0.8, ved.x + 0.15, top_edge, "VED")

    # Y from its via to Sfollow and to Mminus's strap
    wire(top, "Metal2", y_via[0], y_via[1], tail_x - 0.3, y_via[1])
    wire(top, "Metal2", y_strip.center().x, y_via[1], y_strip.center().x, 55.65)
    via_stack(top, tail_x - 0.3, y_strap.center().y, "Metal1", "Metal2", 1, 1)
    wire(top, "Metal2", tail_x - 0.3, y_via[1], tail_x - 0.3, y_strap.center().y)
    label(top, "Metal2", 41.0, y_via[1], "Y")

    # VSS: a tap beside Sfollow under C1's plate edge, and the mirror's tap through Metal4
    device(top, "ptap1", 33.8, 58.8, w="3u", l="0.78u")
    vss = (34.3, 59.19)
    via_stack(top, *vss, "Metal1", "Metal5", 1, 1)
    rect(top, "Metal5", c1_x + 31.0, vss[1] - 0.31, vss[0] + 0.31, vss[1] + 0.31)
    tap_y = 56.94
    via_stack(top, 55.5, tap_y, "Metal1", "Metal4", 1, 1)
    wire(top, "Metal4", vss[0], tap_y, 55.5, tap_y)
    wire(top, "Metal4", vss[0], tap_y, vss[0], vss[1])

    # Sreset: X to REF
    reset = device(top, "nmos", 55.4, 63.6, w="0.5u", l="0.13u", ng="1")
    reset_gate = gate_strap(top, [reset], "top")
    x_strip, ref_strip = strips(reset)
    rect(top, "Metal1", x_strip.left, x_via[1], x_strip.right, x_strip.bottom)
    via_stack(top, x_strip.center().x, x_via[1], "Metal1", "Metal2", 1, 1)
    ref_top = ref_strip.center().y
    via_stack(top, ref_strip.center().x, ref_top, "Metal1", "Metal3", 1, 1)
    wire(top, "Metal3", ref_x, drain_y, ref_x, ref_top)
    wire(top, "Metal3", ref_strip.center().x, ref_top, ref_x, ref_top)

    # X from its via to Sreset and to Mplus's strap
    x_column = gates[3].center().x
    via_stack(top, x_column, x_strap.center().y, "Metal1", "Metal2", 1, 1)
    wire(top, "Metal2", x_column, x_strap.center().y, x_column, x_via[1])
    wire(top, "Metal2", x_column, x_via[1], x_via[0], x_via[1])
    label(top, "Metal2", 52.0, x_via[1], "X")

    # ED_SAMPLE from the top edge to both switch gates
    sample_y = 69.0
    for gate in (follow_gate, reset_gate):
        x = gate.center().x
        rect(top, "Metal1", x - 0.1, gate.bottom, x + 0.1, gate.top + 0.5)
        via_stack(top, x, gate.top + 0.4, "Metal1", "Metal3", 1, 1)
        wire(top, "Metal3", x, gate.top + 0.4, x, sample_y)
    wire(top, "Metal3", follow_gate.center().x, sample_y, reset_gate.center().x, sample_y)
    wire(top, "Metal3", 47.0, sample_y, 47.0, top_edge - 0.15)
    port(top, "Metal3", 46.85, top_edge - 0.8, 47.15, top_edge, "ED_SAMPLE")


def draw(path):
    top = common.new_layout("envdet")

    # MIRROR ROW FROM IBIAS
    # Every IBIAS mirror device has 2 um fingers of 2 um length, placed in one orientation.
    row = 1.5
    sink = device(top, "nmos", 2.0, row, w="56u", l="2u", ng="28")
    hold_sink = device(top, "nmos", sink.dbbox().right + 0.6, row, w="8u", l="2u", ng="4")
    feed = device(top, "nmos", hold_sink.dbbox().right + 0.6, row, w="2u", l="2u", ng="1")
    amp_feed = device(top, "nmos", feed.dbbox().right + 0.6, row, w="2u", l="2u", ng="1")
    mirror = [sink, hold_sink, feed, amp_feed]
    ibias = gate_strap(top, mirror, "top")
    device(top, "ptap1", 1.0, 0.0, w="85.3u", l="0.78u")
    for instance in mirror:
        extend_strips(top, instance, even(instance), 0.5)
    buffer_bar = strip_bar(top, sink, odd(sink), row + 1.0, left=2.85)
    hold_bar = strip_bar(top, hold_sink, odd(hold_sink), row + 1.0)
    strip_bar(top, feed, odd(feed), row + 1.0)
    strip_bar(top, amp_feed, odd(amp_feed), row + 1.0)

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

    # the difference stage's feed goes straight up in Metal3 to its own diode
    amp_feed_x = strips(amp_feed)[1].center().x
    rect(top, "Metal2", amp_feed_x - 0.15, row + 0.85, amp_feed_x + 0.15, jog_y)
    via_stack(top, amp_feed_x, jog_y, "Metal2", "Metal3", 1, 1)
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

    # BIAS: source drains, replica drain and gate
    replica = device(top, "nmos", 17.6, pmos_row, w="4u", l="0.13u", ng="1")
    replica_gate = gate_strap(top, [replica], "top")
    replica_drain = strips(replica)[1]
    bias_x = replica_drain.center().x
    rect(top, "Metal2", bias_x - 0.145, pmos_row + 1.0 - BAR / 2, bias_bar.right, pmos_row + 1.0 + BAR / 2)
    via_stack(top, bias_x, pmos_row + 1.0, "Metal1", "Metal2", 1, 1)
    rect(top, "Metal1", replica_gate.left - 0.07, replica_gate.bottom, replica_drain.right, replica_gate.top)
    rect(top, "Metal1", replica_drain.left, replica_drain.top, replica_drain.right, replica_gate.top)

    # BIAS FILTER
    # RBIAS hangs below the tap row from RGATE's far end (xrbias12) to under the BIAS bar (xrbias1),
    # and CBIAS is drawn over its bodies. The VSS bottom plate screens the chain from the BIASF plate,
    # and both ends drop straight across the mirror row in Metal5.
    filter_y = -49.6
    chain = [device(top, "rppd", 16.4 + 1.6 * i, filter_y, w="0.5u", l="47.8u", b="0") for i in range(12)]
    ends = [sorted(boxes(s, "Metal1"), key=lambda b: b.bottom) for s in chain]
    for i in range(11):
        low, high = ends[i][i % 2], ends[i + 1][i % 2]
        rect(top, "Metal1", low.left, low.bottom, high.right, low.top)
    cbias_y = filter_y + 1.4
    device(top, "cmim", 15.6, cbias_y, w="45u", l="45u")

    # BIASF: RGATE far end, xrbias12, CBIAS top plate
    rgate_end = heads[3][0]
    biasf_x = rgate_end.center().x
    biasf_end = ends[0][1]
    via_stack(top, biasf_x, rgate_end.center().y, "Metal1", "Metal5", 1, 1)
    via_stack(top, biasf_x, biasf_end.center().y, "Metal1", "TopMetal1", 1, 1)
    wire(top, "Metal5", biasf_x, biasf_end.center().y, biasf_x, rgate_end.center().y)
    rect(top, "TopMetal1", biasf_x - 0.82, cbias_y + 43.0, biasf_x + 0.82, biasf_end.center().y + 0.82)
    label(top, "Metal5", biasf_x, 3.0, "BIASF")

    # BIAS down to xrbias1
    bias_end = ends[11][1]
    bias_drop = bias_end.center().x
    rect(top, "Metal2", bias_bar.right - 0.3, pmos_row + 1.0 - BAR / 2, bias_drop + 0.145, pmos_row + 1.0 + BAR / 2)
    via_stack(top, bias_drop, pmos_row + 1.0, "Metal2", "Metal5", 1, 1)
    via_stack(top, bias_drop, bias_end.center().y, "Metal1", "Metal5", 1, 1)
    wire(top, "Metal5", bias_drop, bias_end.center().y, bias_drop, pmos_row + 1.0)

    # CBIAS bottom plate up to the tap row
    x = 50.0
    rect(top, "Metal5", x - 0.5, cbias_y + 44.4, x + 0.5, 0.7)
    via_stack(top, x, 0.39, "Metal1", "Metal5", 1, 1)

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

    # VEDRAW at the top of RFILTER
    ved_pad = filter_heads[1].center()
    via_stack(top, ved_pad.x, ved_pad.y, "Metal1", "TopMetal1", 1, 1)
    rect(top, "TopMetal1", ved_pad.x - 0.82, ved_pad.y - 0.82, filter_x + 2.0, ved_pad.y + 0.82)
    port(top, "Metal2", ved_pad.x - 0.19, ved_pad.y - 0.19, ved_pad.x + 0.19, ved_pad.y + 0.19, "VEDRAW")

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

    difference_stage(top, (amp_feed_x, jog_y), low_y + 26.0)

    common.write(top, path)


if __name__ == "__main__":
    draw(sys.argv[1])
    if len(sys.argv) > 2:
        common.snapshot(sys.argv[1], sys.argv[2])
