import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402

GRID = 0.005
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.2
STUB_SPACE = 0.21


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, name, x1, y1, x2, y2):
    return common.rect(cell, name, snap(x1), snap(y1), snap(x2), snap(y2))


# VIAS

def cut_size(cut):
    return {"Cont": (0.16, 0.18), "TopVia1": (0.42, 0.42)}.get(cut, (0.19, 0.29))


def cut(cell, name, x, y):
    size = cut_size(name)[0]
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut_array(cell, name, x1, y1, x2, y2):
    """As many cuts as fit, centred, inside the given box of cut area."""
    size, space = cut_size(name)
    columns = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
    left = (x1 + x2) / 2 - ((columns - 1) * (size + space)) / 2
    bottom = (y1 + y2) / 2 - ((rows - 1) * (size + space)) / 2
    for column in range(columns):
        for row in range(rows):
            cut(cell, name, left + column * (size + space), bottom + row * (size + space))


def stack(cell, x1, y1, x2, y2, bottom, top):
    """Metal on every layer from bottom to top over one box, joined by cut arrays."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        box(cell, METALS[index], x1, y1, x2, y2)
    for index in range(low, high):
        name = CUTS[index]
        margin = 0.42 if name == "TopVia1" else 0.06
        cut_array(cell, name, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


# CHANNEL

class Channel:
    """Horizontal Metal2 tracks, one per net, reached by vertical Metal3 stubs from the rows."""

    def __init__(self):
        self.stubs = []  # (x, y, net, direction): direction +1 runs up to the track, -1 down
        self.drops = []  # (x, net): capacitor plates coming down on Metal4
        self.tracks = {}
        self.ends = {}

    def stub(self, x, y, net, direction):
        self.stubs.append((snap(x), snap(y), net, direction))

    def place(self, bottom, order):
        for index, net in enumerate(order):
            self.tracks[net] = snap(bottom + index * TRACK_PITCH)
        missing = {net for _, _, net, _ in self.stubs} - set(self.tracks)
        if missing:
            raise ValueError(f"no track for {sorted(missing)}")

    def top(self):
        return max(self.tracks.values())

    def extents(self):
        shapes = []
        for stub in self.stubs:
            x, y, net, direction = stub
            low = min(y - direction * 0.145, self.tracks[net] + direction * 0.145)
            high = max(y - direction * 0.145, self.tracks[net] + direction * 0.145)
            shapes.append((x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high, net))
        return shapes

    def free(self, x, net, half=0.2):
        """True where a Metal3 pad of half-width half at x on the net's track meets no other stub."""
        y = self.tracks[net]
        for x1, y1, x2, y2, other in self.extents():
            if x1 - STUB_SPACE < x + half and x - half < x2 + STUB_SPACE and \
                    y1 - STUB_SPACE < y + half and y - half < y2 + STUB_SPACE:
                return False
        return True

    def find_free(self, x, net, step=0.1, limit=40.0):
        """The nearest free place; a negative step searches one way only."""
        for k in range(int(limit / abs(step))):
            candidates = (x + k * step,) if step < 0 else (x + k * step, x - k * step)
            for candidate in candidates:
                if self.free(candidate, net):
                    return snap(candidate)
        raise ValueError(f"no free place for {net} near {x}")

    def check(self):
        shapes = self.extents()
        for i, (ax1, ay1, ax2, ay2, anet) in enumerate(shapes):
            for bx1, by1, bx2, by2, bnet in shapes[i + 1:]:
                if anet == bnet:
                    continue
                if ax1 - STUB_SPACE < bx2 and bx1 - STUB_SPACE < ax2 and ay1 - STUB_SPACE < by2 and by1 - STUB_SPACE < ay2:
                    raise ValueError(f"stubs of {anet} and {bnet} meet near x = {ax1:.3f}, {bx1:.3f}")

    def reach(self, net, x):
        low, high = self.ends.get(net, (x, x))
        self.ends[net] = (min(low, x), max(high, x))

    def draw(self, cell):
        self.check()
        for x1, y1, x2, y2, net in self.extents():
            box(cell, "Metal3", x1, y1, x2, y2)
        for x, y, net, direction in self.stubs:
            track = self.tracks[net]
            cut(cell, "Via2", x, track)
            self.reach(net, x)
        for x, net in self.drops:
            track = self.tracks[net]
            box(cell, "Metal3", x - 0.2, track - 0.2, x + 0.2, track + 0.2)
            cut(cell, "Via2", x, track)
            self.reach(net, x)
        for net, (low, high) in self.ends.items():
            track = self.tracks[net]
            box(cell, "Metal2", low - 0.2, track - TRACK_WIDTH / 2, high + 0.2, track + TRACK_WIDTH / 2)


# MOS FINGERS

def finger(cell, channel, kind, x, edge, width, length, nets, facing, rail):
    """One gate of a MOS row. The active edge at edge faces the channel (facing +1: channel above).

    nets is (left stripe, gate, right stripe); a stripe on the rail's net runs to the rail instead."""
    mirror = facing > 0
    common.device(cell, kind, x, edge, mirror=mirror, w=f"{width:g}u", l=f"{length:g}u", ng="1")
    s = facing
    left_net, gate_net, right_net = nets
    gate = x + 0.34 + length / 2

    # gate head toward the channel
    box(cell, "GatPoly", gate - length / 2, edge + s * 0.1, gate + length / 2, edge + s * 0.75)
    cut(cell, "Cont", gate, edge + s * 0.5)
    box(cell, "Metal1", gate - 0.2, edge + s * 0.3, gate + 0.2, edge + s * 0.7)
    cut(cell, "Via1", gate, edge + s * 0.5)
    box(cell, "Metal2", gate - 0.2, edge + s * 0.3, gate + 0.2, edge + s * 0.7)
    cut(cell, "Via2", gate, edge + s * 0.5)
    channel.stub(gate, edge + s * 0.5, gate_net, s)

    rail_net, rail_y = rail
    for stripe, net in ((x + 0.15, left_net), (x + length + 0.53, right_net)):
        if net == rail_net:
            far = edge - s * width
            box(cell, "Metal1", stripe - 0.08, min(far, rail_y), stripe + 0.08, max(far, rail_y))
            continue
        y = edge - s * 0.2
        box(cell, "Metal1", stripe - 0.105, edge - s * 0.055, stripe + 0.105, edge - s * 0.345)
        cut(cell, "Via1", stripe, y)
        box(cell, "Metal2", stripe - 0.1, edge - s * 0.055, stripe + 0.1, edge - s * 0.855)
        cut(cell, "Via2", stripe, y)
        channel.stub(stripe, y, net, s)
    return x + length + 0.68


def mos_row(cell, channel, kind, x, edge, facing, rail, groups, gap=0.6):
    """Fingers left to right; groups of (width, length, [nets of each finger])."""
    for width, length, fingers in groups:
        for nets in fingers:
            x = finger(cell, channel, kind, x, edge, width, length, nets, facing, rail) + gap
        x += 1.0
    return x


# RESISTORS

def resistor(cell, x, top, width, length):
    """An rppd body from top - length to top, with its Metal1 pads 0.13 to 0.43 um beyond either end."""
    common.device(cell, "rppd", x, top - length, w=f"{width:g}u", l=f"{length:g}u", b="0")


def top_pin(cell, channel, x, top, net):
    box(cell, "Metal1", x - 0.55, top + 0.13, x + 0.1, top + 0.43)
    cut(cell, "Via1", x - 0.4, top + 0.28)
    box(cell, "Metal2", x - 0.5, top + 0.13, x - 0.3, top + 0.93)
    cut(cell, "Via2", x - 0.4, top + 0.28)
    channel.stub(x - 0.4, top + 0.28, net, 1)


def bottom_pin(cell, channel, x, bottom, net):
    cut(cell, "Via1", x, bottom - 0.28)
    box(cell, "Metal2", x - 0.1, bottom - 0.43, x + 0.1, bottom + 0.37)
    cut(cell, "Via2", x, bottom - 0.28)
    channel.stub(x, bottom - 0.28, net, 1)


def resistor_across(cell, channel, x, y, width, length, left_net, right_net):
    """An rppd body from x to x + length, its pads dropped to the channel below."""
    common.device(cell, "rppd", x + length, y, rotation=90, w=f"{width:g}u", l=f"{length:g}u", b="0")
    middle = y + width / 2
    for pad, net in ((x - 0.28, left_net), (x + length + 0.28, right_net)):
        cut(cell, "Via1", pad, middle)
        box(cell, "Metal2", pad - 0.1, middle - 0.4, pad + 0.1, middle + 0.4)
        cut(cell, "Via2", pad, middle)
        channel.stub(pad, middle, net, -1)


def unit_link(cell, xa, xb, y_pad, side, pitch):
    """Join the pads of two units on one side (side +1 top, -1 bottom), hopping a unit between on Metal2."""
    pad_low, pad_high = (y_pad + 0.13, y_pad + 0.43) if side > 0 else (y_pad - 0.43, y_pad - 0.13)
    if abs(xb - xa) < 1.5 * pitch:
        box(cell, "Metal1", xa + 0.5, pad_low, xb + 0.5, pad_high)
        return
    hop = y_pad + side * 1.6
    for x in (xa, xb):
        box(cell, "Metal1", x + 0.3, min(pad_low, hop - 0.15), x + 0.7, max(pad_high, hop + 0.15))
        cut(cell, "Via1", x + 0.5, hop)
    box(cell, "Metal2", min(xa, xb) + 0.3, hop - 0.15, max(xa, xb) + 0.7, hop + 0.15)


# MIM CAPACITORS

def mim(cell, x, y, size):
    common.device(cell, "cmim", x, y, w=f"{size:g}u", l=f"{size:g}u")


def plate_drop(cell, channel, x, net):
    """Bottom plate (Metal5) down to the net's track."""
    track = channel.tracks[net]
    stack(cell, x - 0.2, track - 0.2, x + 0.2, track + 0.2, "Metal3", "Metal5")
    channel.drops.append((x, net))


def top_drop(cell, channel, x, net, plate_edge, side):
    """Top plate (TopMetal1) out sideways past the bottom plate, then down to the net's track.

    The kit's plate is inset from the MIM edge on larger capacitors, so the tongue reaches 1 um into the MIM."""
    track = channel.tracks[net]
    plate_edge -= side * 1.0
    box(cell, "TopMetal1", min(plate_edge, x + side * 0.82), track - 0.82, max(plate_edge, x + side * 0.82), track + 0.82)
    box(cell, "Metal5", x - 0.31, track - 0.31, x + 0.31, track + 0.31)
    cut(cell, "TopVia1", x, track)
    stack(cell, x - 0.2, track - 0.2, x + 0.2, track + 0.2, "Metal3", "Metal5")
    channel.drops.append((x, net))


# CELL

def draw():
    cell = common.new_layout("isense")
    channel = Channel()

    # FLOORPLAN
    rail_vss = 0.0          # substrate tie under the NMOS row
    edge_n = 8.0            # NMOS active tops
    track0 = edge_n + 1.3
    # VCS runs between the two supplies, away from the first-stage output and the Miller node.
    order = ["VSS", "IBIAS", "TAIL", "A_FILT", "VDDL_FILT", "MIRROR", "R1_2", "R1_1", "COMP", "FIRST_OUT",
             "AOUT", "A", "FOLD_A", "FOLD_L", "BIAS_P", "BIAS_CASC", "CASC_REF", "PG", "VDDL", "VCS", "VDD"]
    edge_p = snap(track0 + (len(order) - 1) * TRACK_PITCH + 1.4)
    p_height = 8.0
    rail_vdd = snap(edge_p + p_height + 0.9)
    column = {"VSS": (0.0, 3.0), "VDDL": (4.0, 7.0), "VDD": (8.0, 11.0)}
    row_start = 13.0

    # NMOS ROW
    pair = {"A": ("TAIL", "A_FILT", "FOLD_A"), "L": ("TAIL", "VDDL_FILT", "FOLD_L")}
    n_groups = [
        (2.0, 2.0, [("VSS", "IBIAS", "BIAS_P"), ("VSS", "IBIAS", "TAIL"), ("VSS", "IBIAS", "IBIAS"),
                    ("VSS", "IBIAS", "BIAS_CASC")]),
        (6.0, 2.0, [pair[key] for key in "ALLAALLA"]),
        (6.0, 8.0, [("VSS", "MIRROR", "MIRROR"), ("VSS", "MIRROR", "FIRST_OUT")]),
        (4.0, 1.0, [("VSS", "FIRST_OUT", "AOUT")] * 2),
    ]
    n_end = mos_row(cell, channel, "nmos", row_start, edge_n, 1, ("VSS", rail_vss + 0.39), n_groups)

    # RESISTOR ARRAY
    # R1 takes three slots spread over the Rout units; a shorted dummy closes each end.
    top_r = edge_n - 2.0
    x_r = snap(n_end + 1.0)
    unit_width, unit_length = 2.0, 1.8
    pitch = unit_width + 1.0
    slots = 25
    r1_slots = [4, 12, 20]
    r1_nets = [("R1_1", "VDD"), ("R1_1", "R1_2"), ("A", "R1_2")]
    rout_slots = [slot for slot in range(1, slots - 1) if slot not in r1_slots]
    bottom_r = top_r - unit_length
    for slot in range(slots):
        x = x_r + pitch * slot
        resistor(cell, x, top_r, unit_width, unit_length)
        if slot in (0, slots - 1):
            top_pin(cell, channel, x, top_r, "VSS")
            cut(cell, "Via1", x + 0.8, top_r + 0.28)
            cut(cell, "Via1", x + 0.8, bottom_r - 0.28)
            box(cell, "Metal2", x + 0.65, bottom_r - 0.43, x + 0.95, top_r + 0.43)
        elif slot in r1_slots:
            top_net, bottom_net = r1_nets[r1_slots.index(slot)]
            top_pin(cell, channel, x, top_r, top_net)
            bottom_pin(cell, channel, x + unit_width / 2, bottom_r, bottom_net)
    for index, slot in enumerate(rout_slots):
        x = x_r + pitch * slot
        entry = -1 if index % 2 == 0 else 1
        if index == 0:
            bottom_pin(cell, channel, x + unit_width / 2, bottom_r, "VCS")
        if index == len(rout_slots) - 1:
            bottom_pin(cell, channel, x + unit_width / 2, bottom_r, "VSS")
        else:
            following = x_r + pitch * rout_slots[index + 1]
            side = -entry
            unit_link(cell, x, following, top_r if side > 0 else bottom_r, side, pitch)

    # PMOS ROW
    mirror = {"P": ("VDD", "BIAS_P", "BIAS_P"), "A": ("VDD", "BIAS_P", "FOLD_A"),
              "L": ("VDD", "BIAS_P", "FOLD_L"), "O": ("VDD", "BIAS_P", "AOUT")}
    cascode = {"C": ("CASC_REF", "BIAS_CASC", "BIAS_CASC"), "A": ("FOLD_A", "BIAS_CASC", "MIRROR"),
               "L": ("FOLD_L", "BIAS_CASC", "FIRST_OUT")}
    p_groups = [
        (8.0, 2.0, [mirror[key] for key in "OALPOOPLAO" "OALPOOPLAO"]),
        (4.0, 0.5, [cascode[key] for key in "CALCCLAC"]),
        (5.0, 0.5, [("A", "PG", "VCS")] * 8),
    ]
    p_start = snap(x_r + pitch * slots + 3.0)
    p_end = mos_row(cell, channel, "pmos", p_start, edge_p, -1, ("VDD", rail_vdd + 0.5), p_groups)
    p_last = p_end - 1.6  # last gate's active edge

    # SINGLE RESISTORS
    # Laid across, right of the PMOS row, with the two filter resistors side by side in one row.
    x = snap(p_end + 5.0)
    y = snap(edge_p + 1.0)
    resistor_across(cell, channel, x, y, 0.5, 34.4, "VDD", "CASC_REF")
    resistor_across(cell, channel, x + 2.0, y + 2.0, 1.0, 20.0, "FIRST_OUT", "COMP")
    resistor_across(cell, channel, x + 4.0, y + 4.5, 0.5, 9.4, "A", "A_FILT")
    resistor_across(cell, channel, x + 16.4, y + 4.5, 0.5, 9.4, "VDDL", "VDDL_FILT")

    channel.place(track0, order)

    # SMALL CAPACITORS OVER THE CHANNEL
    middle = (track0 + channel.top()) / 2
    caps_x = 30.0
    for size, top_net, bottom_net in ((15.0, "A_FILT", "VSS"), (15.0, "VDDL_FILT", "VSS"), (30.0, "COMP", "AOUT")):
        y = snap(middle - size / 2)
        mim(cell, caps_x, y, size)
        plate_drop(cell, channel, channel.find_free(caps_x + size / 2, bottom_net), bottom_net)
        place = channel.find_free(caps_x - 1.5, top_net, step=-0.1)
        top_drop(cell, channel, place, top_net, caps_x - 0.06, -1)
        caps_x += size + 8.0

    # SUPPLY RAILS
    ptap_length = snap(n_end - 1.0)
    common.device(cell, "ptap1", 1.0, rail_vss, w=f"{ptap_length:g}u", l="0.78u")
    box(cell, "Metal1", 0.0, rail_vss + 0.09, n_end, rail_vss + 0.69)
    stack(cell, column["VSS"][0], rail_vss + 0.09, column["VSS"][1], rail_vss + 0.69, "Metal1", "Metal4")
    tie_length = snap(edge_n - rail_vss - 1.0)
    for tie_x in (row_start - 1.6, n_end - 0.8):
        common.device(cell, "ptap1", tie_x, rail_vss + 1.0, w="0.78u", l=f"{tie_length:g}u")
        box(cell, "Metal1", tie_x + 0.14, rail_vss + 0.09, tie_x + 0.64, rail_vss + 1.0 + tie_length - 0.18)
        box(cell, "pSD", tie_x - 0.03, rail_vss + 0.5, tie_x + 0.81, rail_vss + 1.2)

    ntap_length = snap(p_end - p_start)
    common.device(cell, "ntap1", p_end, rail_vdd, rotation=90, w="1u", l=f"{ntap_length:g}u")
    box(cell, "Metal1", column["VDD"][0], rail_vdd + 0.08, p_end, rail_vdd + 0.92)
    box(cell, "NWell", p_start - 1.0, edge_p - 1.0, p_end + 0.5, rail_vdd + 1.24)
    # one implant over the row: the kit's per-gate pSD leaves gaps under 0.31 um between fingers
    box(cell, "pSD", p_start - 0.18, edge_p - 0.3, p_last + 0.18, edge_p + p_height + 0.3)
    stack(cell, column["VDD"][0], rail_vdd + 0.08, column["VDD"][1], rail_vdd + 0.92, "Metal1", "Metal4")

    # SUPPLY COLUMN
    for net in ("VSS", "VDDL", "VDD"):
        x1, x2 = column[net]
        track = channel.tracks[net]
        stack(cell, x1, track - 0.15, x2, track + 0.15, "Metal2", "Metal4")
        channel.reach(net, x1)

    # SENSE RESISTOR
    bus_vdd = snap(rail_vdd + 1.6)
    rs_bottom = snap(bus_vdd + 3.0 + 0.6)
    rs_top = snap(rs_bottom + 1.465)
    rs_x = column["VDD"][1] + 3.0
    for segment in range(9):
        xs = rs_x + 6.5 * segment
        resistor(cell, xs, rs_top, 5.0, 1.465)
        box(cell, "Metal1", xs + 0.02, bus_vdd + 2.0, xs + 4.98, rs_bottom - 0.13)
        box(cell, "Metal1", xs + 0.02, rs_top + 0.13, xs + 4.98, rs_top + 1.2)
    rs_end = rs_x + 6.5 * 9
    stack(cell, column["VDD"][0], bus_vdd, rs_end, bus_vdd + 3.0, "Metal1", "Metal4")
    bus_vddl = snap(rs_top + 0.6)
    stack(cell, column["VDDL"][0], bus_vddl, rs_end, bus_vddl + 4.0, "Metal1", "Metal3")
    stack(cell, column["VDDL"][0], bus_vddl, column["VDDL"][1], bus_vddl + 4.0, "Metal3", "Metal4")
    stack(cell, column["VDDL"][1] + 1.0, bus_vddl, rs_end, bus_vddl + 4.0, "Metal3", "TopMetal1")

    # DECOUPLING ARRAY
    # One Metal5 sheet under all eight bottom plates and one TopMetal1 sheet over the top plates.
    array_y = snap(bus_vddl + 4.0 + 3.0)
    pitch = 74.0
    for row in range(2):
        for place in range(4):
            mim(cell, 1.0 + pitch * place, array_y + 1.0 + pitch * row, 70.0)
    box(cell, "Metal5", 0.4, array_y + 0.4, 1.0 + pitch * 3 + 70.6, array_y + 1.0 + pitch + 70.6)
    box(cell, "TopMetal1", 0.94, bus_vddl + 0.5, 1.0 + pitch * 3 + 70.06, array_y + 1.0 + pitch + 70.06)

    # VSS column up to the sheet
    x1, x2 = column["VSS"]
    box(cell, "Metal4", x1, rail_vss + 0.09, x2, array_y + 6.0)
    cut_array(cell, "Via4", x1 + 0.5, array_y + 1.0, x2 - 0.5, array_y + 5.5)
    for net, top_y in (("VDDL", bus_vddl + 4.0), ("VDD", bus_vdd + 3.0)):
        x1, x2 = column[net]
        box(cell, "Metal4", x1, channel.tracks[net] - 0.15, x2, top_y)

    channel.draw(cell)

    # PORTS
    for net, y in (("VSS", rail_vss + 1.0), ("VDDL", bus_vddl), ("VDD", bus_vdd)):
        x1, x2 = column[net]
        common.port(cell, "Metal4", x1, y, x2, y + 3.0, net)
    for net in ("IBIAS", "VCS", "AOUT", "PG"):
        track = channel.tracks[net]
        low, high = channel.ends[net]
        channel.ends[net] = (-1.0, high)
        box(cell, "Metal2", -1.0, track - TRACK_WIDTH / 2, low, track + TRACK_WIDTH / 2)
        common.port(cell, "Metal2", -1.0, track - TRACK_WIDTH / 2, -0.4, track + TRACK_WIDTH / 2, net)
    return cell


def main():
    if len(sys.argv) < 2:
        print("usage: isense.py GDS [PNG]", file=sys.stderr)
        sys.exit(2)
    cell = draw()
    common.write(cell, sys.argv[1])
    if len(sys.argv) > 2:
        common.snapshot(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
