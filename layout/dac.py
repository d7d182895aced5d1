"""Layout of dac: the tail sink array around its reference diode, the gain trim and the cascode gate drivers."""

import klayout.db as db

from draw import DIFF_END, IMPLANT, LICON, POLY_END, TAP_H, Canvas, pitch_of, write

# Device sizes, as in spice/dac.spice. Tail and fixed reference fingers are 9 um wide, so that
# their ratio holds in the drawn fingers, and the trim segments keep 3 um fingers on a strip of
# their own. Magic extracts every finger as a transistor, and wide fingers keep the extracted
# DAC quick to simulate.
FINGER_W = 9.0
TRIM_W = 3.0
SINK_L = 1.0
UNIT_FINGERS = 5
END_FINGERS = 1
LOGIC_L = 0.15
# the trim inverters and each driver's first stage
INVERTER_N = 0.42
INVERTER_P = 0.84
DRIVER_N = 0.84
DRIVER_P = 1.68

# Cell of each slot, left to right, from the top row down, where x is a dummy slot. The lower
# half is the upper half turned through 180 degrees, and cell 0 is split between the two inner
# rows: the 2 left fingers of its slot in the upper half, the 3 right fingers in the lower half.
ROWS = ["3231", "3023", "3203", "1323"]
CELL0_UPPER = range(0, 2)
CELL0_LOWER = range(2, UNIT_FINGERS)

# Reference diode columns: fixed part 2 fingers, and beside it the trim strip with segments
# of 1, 2 and 4 fingers
FIX_COLUMNS = ["vss", "dfix", "vss"]
TRIM_COLUMNS = ["vss", "dtrim2", "vss", "dtrim1", "vss", "dtrim2", "vss", "dtrim0"]

# Segment switches left to right, each under the inverter that drives its gate
SWITCHES = [("dtrim0", "gtrim_b0", 1.0), ("dtrim1", "gtrim_b1", 2.0), ("dtrim2", "gtrim_b2", 4.0),
            ("dfix", "vdd", 6.0)]
DRIVERS = [f"{kind}{k}" for kind in ("st", "cr", "bl") for k in range(4)]

# Row plan, y = 0 at the bottom of the diffusion; buses in the channel above it
SINK_PITCH = pitch_of(SINK_L)
SLOT_GAP = 1.0
STRIP_STEP = SLOT_GAP + LICON + 2 * DIFF_END
Y_GATE = -0.345
Y_TAP = -1.2
CHANNEL = [FINGER_W + offset for offset in (0.9, 1.7, 2.4, 3.1, 3.8)]
BUS_W = [0.6, 0.4, 0.4, 0.4, 0.4]
TAIL_BUSES = ["vss", "tail3", "tail2", "tail1", "tail0"]
REF_BUSES = ["vss", "dfix", "dtrim2", "dtrim1", "dtrim0"]
ROW_TOP = FINGER_W + 4.0
ROW_PITCH = FINGER_W + 6.0
ROW_GAP = 0.5

# Logic rows, y = 0 at the bottom of the nfets
LOGIC_PITCH = pitch_of(LOGIC_L)
Y_IN = 1.3
Y_PFET = 1.9
Y_VSS = -0.6
Y_VDD = 4.1
Y_PORT = 5.0
PAD_OFFSET = 0.45
SECOND_X = 1.3
DRIVER_PITCH = 2.8
SWITCH_PITCH = 2.8

# Spines and edges
SPINE_PITCH = 1.0
SPINE_W = 0.5
RAIL_W = 1.0
TAIL_LINE_W = 0.6
TAIL_LINE_PITCH = 4.2


class Placed(Canvas):
    """Canvas whose local boxes are moved, turned or mirrored by trans on the way in."""

    def __init__(self, layout, cell, trans):
        super().__init__(layout, cell)
        self.trans = trans

    def box(self, layer, x0, y0, x1, y1):
        placed = self.trans * db.DBox(x0, y0, x1, y1)
        super().box(layer, placed.left, placed.bottom, placed.right, placed.top)


def groups(indices):
    """Runs of consecutive indices."""
    runs = []
    for k in indices:
        if runs and runs[-1][-1] == k - 1:
            runs[-1].append(k)
        else:
            runs.append([k])
    return runs


def draw_strip(c, x0, width, gate_nets, column_nets, buses):
    """Sink fingers along one diffusion. Gates on ibias share a bar below the strip, gates on
    vss a bar in the channel, and every column rises on m1 to its own bus."""
    cols, gates = c.mos(x0, 0.0, width, SINK_L, len(column_nets), implant=False)
    for net, side in (("ibias", -1), ("vss", 1)):
        chosen = [k for k, n in enumerate(gate_nets) if n == net]
        for run in groups(chosen):
            y = c.gate_bar([gates[k] for k in run], 0.0 if side < 0 else width, side)
            if net == "vss" and len(run) == 1:
                # a lone grounded gate's bar covers no column, so it is run over to a vss one
                k = run[0] if column_nets[run[0]] == "vss" else run[0] + 1
                c.box("m1", cols[k], y - 0.16, gates[run[0]], y + 0.16)
    for x, net in zip(cols, column_nets):
        y = buses[net]
        c.box("m1", x - 0.13, width, x + 0.13, y + 0.16)
        c.via1(x, y)


def slot_nets(cell, upper):
    """Gate and column nets of one unit slot; cell None is a dummy slot."""
    if cell is None:
        active = range(0)
    elif cell == 0:
        active = CELL0_UPPER if upper else CELL0_LOWER
    else:
        active = range(UNIT_FINGERS)
    gate_nets = ["ibias" if k in active else "vss" for k in range(UNIT_FINGERS)]
    column_nets = []
    for k in range(UNIT_FINGERS + 1):
        drain = k % 2 and ((k - 1) in active or k in active)
        column_nets.append(f"tail{cell}" if drain else "vss")
    return gate_nets, column_nets


def strip_width(fingers):
    return fingers * SINK_PITCH


def row_width(strips):
    return sum(strip_width(strip[0]) for strip in strips) + (len(strips) - 1) * STRIP_STEP


def draw_row(c, strips, span, bus_names):
    """One row of strips centred on x = 0, each given as (fingers, width, gate nets, column nets)."""
    buses = dict(zip(bus_names, CHANNEL))
    total = row_width(strips)
    x = -total / 2
    for fingers, width, gate_nets, column_nets in strips:
        draw_strip(c, x, width, gate_nets, column_nets, buses)
        x += strip_width(fingers) + STRIP_STEP
    edge = total / 2 + LICON / 2 + DIFF_END
    c.box("nsdm", -edge - IMPLANT, -IMPLANT, edge + IMPLANT, FINGER_W + IMPLANT)

    # buses, gate line and substrate tap out to the spines
    for name, y, width in zip(bus_names, CHANNEL, BUS_W):
        left, right = span[name]
        c.box("m2", left, y - width / 2, right, y + width / 2)
    left, right = span["ibias"]
    c.box("m1", left, Y_GATE - 0.16, right, Y_GATE + 0.16)
    left, right = span["tap"]
    c.tap_strip(-edge, edge, Y_TAP)
    c.box("m1", left, Y_TAP - 0.145, right, Y_TAP + 0.145)


def dummy_strip():
    return END_FINGERS, FINGER_W, ["vss"] * END_FINGERS, ["vss"] * (END_FINGERS + 1)


def tail_row(cells, upper):
    strips = [dummy_strip()]
    for cell in cells:
        strips.append((UNIT_FINGERS, FINGER_W, *slot_nets(cell, upper)))
    strips.append(dummy_strip())
    return strips


def diode_strip(columns, width):
    fingers = len(columns) - 1
    return fingers, width, ["ibias"] * fingers, columns


def ref_row():
    return [dummy_strip(), diode_strip(FIX_COLUMNS, FINGER_W), diode_strip(TRIM_COLUMNS, TRIM_W),
            dummy_strip()]


def draw_inverter(c, x0, wn, wp):
    """nfet under pfet on one gate, sources on the left column, output on the right; the
    input pad sits left of the gate between the two. Returns the input and output x."""
    c.mos(x0, 0.0, wn, LOGIC_L, 2, implant=False)
    c.mos(x0, Y_PFET, wp, LOGIC_L, 2, implant=False)
    gate = x0 + LOGIC_PITCH / 2
    half = LOGIC_L / 2
    c.box("poly", gate - half, wn + POLY_END, gate + half, Y_PFET - POLY_END)
    pad = x0 - PAD_OFFSET
    c.box("poly", pad, Y_IN - half, gate + half, Y_IN + half)
    c.box("poly", pad - 0.165, Y_IN - 0.165, pad + 0.165, Y_IN + 0.165)
    c.poly_contact(pad, Y_IN)
    c.mcon(pad, Y_IN)

    # sources down to vss and up to vdd, drains joined
    out = x0 + LOGIC_PITCH
    c.box("m1", x0 - 0.13, Y_VSS, x0 + 0.13, wn)
    c.box("m1", x0 - 0.13, Y_PFET, x0 + 0.13, Y_VDD)
    c.box("m1", out - 0.13, 0.0, out + 0.13, Y_PFET + wp)
    return pad, out


def logic_wells(c, left, right, tallest_n, tallest_p):
    """Implants, nwell and both rails of a logic row."""
    c.box("nsdm", left, -IMPLANT, right, tallest_n + IMPLANT)
    c.box("psdm", left, Y_PFET - IMPLANT, right, Y_PFET + tallest_p + IMPLANT)
    c.box("nwell", left - 0.2, Y_PFET - 0.18, right + 0.2, Y_VDD + TAP_H / 2 + 0.18)
    c.tap_strip(left, right, Y_VSS)
    c.tap_strip(left, right, Y_VDD, implant="nsdm")


def draw_drivers(c):
    """Twelve drivers along x, each two inverters; en and g leave upwards on m2."""
    ports = {}
    for k, name in enumerate(DRIVERS):
        x0 = k * DRIVER_PITCH
        pad, enb = draw_inverter(c, x0, INVERTER_N, INVERTER_P)
        second, gate = draw_inverter(c, x0 + SECOND_X, DRIVER_N, DRIVER_P)
        c.box("m1", enb - 0.13, Y_IN - 0.16, second + 0.13, Y_IN + 0.16)
        c.via1(pad, Y_IN)
        c.box("m2", pad - 0.15, Y_IN, pad + 0.15, Y_PORT)
        y_out = Y_PFET + DRIVER_P / 2
        c.via1(gate, y_out)
        c.box("m2", gate - 0.15, y_out, gate + 0.15, Y_PORT)
        ports[f"en_{name}"] = pad
        ports[f"g_{name}"] = gate
    # the rails run on beyond the ports, for the supply vias at their ends
    left = -PAD_OFFSET - 1.5
    right = (len(DRIVERS) - 1) * DRIVER_PITCH + SECOND_X + LOGIC_PITCH + 1.5
    logic_wells(c, left, right, DRIVER_N, DRIVER_P)
    return ports, left, right


def plan():
    """Positions that the array, the trim and the edges share."""
    y_ref = -FINGER_W / 2
    # the inner rows' channels face the reference row's, one gap away
    y_inner = -(y_ref + ROW_TOP + ROW_GAP) - ROW_TOP
    half_width = (4 * strip_width(UNIT_FINGERS) + 2 * strip_width(END_FINGERS)) / 2 \
        + 5 * STRIP_STEP / 2 + LICON / 2 + DIFF_END
    x_vss_left = -half_width - 1.2
    x_vss_right = half_width + 1.2
    x_ibias = x_vss_left - SPINE_PITCH
    x_switch = x_ibias - 2.0 - (len(SWITCHES) - 1) * SWITCH_PITCH - LOGIC_PITCH
    return {
        "y_ref": y_ref, "y_inner": y_inner, "y_outer": y_inner - ROW_PITCH, "half_width": half_width,
        "x_vss_left": x_vss_left, "x_vss_right": x_vss_right, "x_ibias": x_ibias,
        "x_tails": {f"tail{k}": x_vss_right + (4 - k) * SPINE_PITCH for k in range(4)},
        "switch_x": [x_switch + k * SWITCH_PITCH for k in range(len(SWITCHES))],
        "y_ibias": y_ref + CHANNEL[-1] + 1.0,
    }


def draw_array(c, p):
    """Tail rows above and below the reference row, each tied to its spines."""
    layout, top = c.layout, c.cell
    ground = (p["x_vss_left"] - 0.2, p["x_vss_right"] + 0.2)

    # the upper rows are mirrored, so that every channel faces the middle
    rows = [(-p["y_outer"], -1, ROWS[0]), (-p["y_inner"], -1, ROWS[1]),
            (p["y_inner"], 1, ROWS[2]), (p["y_outer"], 1, ROWS[3])]
    for y0, sign, cells in rows:
        rc = Placed(layout, top, db.DCplxTrans(1, 0, sign < 0, 0, y0))
        span = {"vss": ground, "tap": ground, "ibias": (p["x_ibias"] - 0.2, p["half_width"])}
        for name, x in p["x_tails"].items():
            span[name] = (-p["half_width"], x + 0.2)
        slots = [None if ch == "x" else int(ch) for ch in cells]
        draw_row(rc, tail_row(slots, sign < 0), span, TAIL_BUSES)
        for name, y in zip(TAIL_BUSES, CHANNEL):
            if name == "vss":
                c.via2(p["x_vss_left"], y0 + sign * y)
                c.via2(p["x_vss_right"], y0 + sign * y)
            else:
                c.via2(p["x_tails"][name], y0 + sign * y)
        tie_row(c, p, y0, sign)

    # reference row, its segment buses out to the switches
    rc = Placed(layout, top, db.DCplxTrans(1, 0, False, 0, p["y_ref"]))
    ref_width = row_width(ref_row()) / 2 - strip_width(END_FINGERS) - STRIP_STEP
    span = {"vss": ground, "tap": ground, "ibias": (p["x_ibias"] - 0.2, ref_width)}
    for (net, _, _), x in zip(SWITCHES, p["switch_x"]):
        span[net] = (x + LOGIC_PITCH - 0.2, ref_width)
    draw_row(rc, ref_row(), span, REF_BUSES)
    c.via2(p["x_vss_left"], p["y_ref"] + CHANNEL[0])
    c.via2(p["x_vss_right"], p["y_ref"] + CHANNEL[0])
    tie_row(c, p, p["y_ref"], 1)


def tie_row(c, p, y0, sign):
    """Tap to both ground spines, gate line to the ibias spine."""
    for x in (p["x_vss_left"], p["x_vss_right"]):
        c.via1(x, y0 + sign * Y_TAP)
        c.via2(x, y0 + sign * Y_TAP)
    c.via1(p["x_ibias"], y0 + sign * Y_GATE)
    c.via2(p["x_ibias"], y0 + sign * Y_GATE)


def draw_trim(c, p):
    """Segment switches beside the reference row, and the trim inverters under them.
    Returns the logic row's origin and extent and the trim inputs' heights."""
    layout, top = c.layout, c.cell

    # switches: drain on ibias, source on the segment's bus, gate bar below
    y_top = p["y_ref"] + FINGER_W
    buses = dict(zip(REF_BUSES, CHANNEL))
    gate_pads = []
    for (net, _, width), x in zip(SWITCHES, p["switch_x"]):
        cols, gates = c.mos(x, y_top - width, width, LOGIC_L, 2)
        gate_pads.append(c.gate_bar(gates, y_top - width, -1))
        c.box("m1", cols[0] - 0.13, y_top, cols[0] + 0.13, p["y_ibias"] + 0.16)
        c.via1(cols[0], p["y_ibias"])
        y_bus = p["y_ref"] + buses[net]
        c.box("m1", cols[1] - 0.13, y_top, cols[1] + 0.13, y_bus + 0.16)
        c.via1(cols[1], y_bus)

    # trim inverters under the switches, each output straight up to its switch gate
    y_logic = y_top - SWITCHES[-1][2] - 1.0 - (Y_VDD + TAP_H / 2 + 0.18) - 0.5
    lc = Placed(layout, top, db.DCplxTrans(1, 0, False, 0, y_logic))
    inputs = []
    for (_, gate_net, _), x, y_pad in zip(SWITCHES, p["switch_x"], gate_pads):
        gate = x + LOGIC_PITCH / 2
        if gate_net == "vdd":
            lc.via1(gate, Y_VDD)
            lc.box("m2", gate - 0.15, Y_VDD, gate + 0.15, y_pad - y_logic)
        else:
            pad, out = draw_inverter(lc, gate - LOGIC_PITCH, INVERTER_N, INVERTER_P)
            lc.via1(out, Y_PFET + INVERTER_P - 0.16)
            lc.box("m2", out - 0.15, Y_PFET + INVERTER_P - 0.16, out + 0.15, y_pad - y_logic)
            inputs.append(pad)
        c.via1(gate, y_pad)
    left = p["switch_x"][0] - LOGIC_PITCH - PAD_OFFSET - 0.5
    right = p["switch_x"][-1] + LOGIC_PITCH + 0.5
    logic_wells(lc, left, right, INVERTER_N, INVERTER_P)

    # Each trim input drops on m3 below the logic row before it turns left, the leftmost
    # highest, so that no line passes under another's drop.
    x_edge = left - 3.0
    y_inputs = []
    for k, pad in enumerate(inputs):
        y = y_logic + Y_VSS - 1.2 - k * 0.8
        lc.via1(pad, Y_IN)
        lc.via2(pad, Y_IN)
        c.box("m3", pad - 0.17, y - 0.15, pad + 0.17, y_logic + Y_IN)
        c.box("m3", x_edge, y - 0.15, pad + 0.17, y + 0.15)
        y_inputs.append(y)

    # logic ground to the left spine, ibias from the switches to its spine and the edge
    c.box("m1", right, y_logic + Y_VSS - 0.145, p["x_vss_left"] + 0.13, y_logic + Y_VSS + 0.145)
    c.via1(p["x_vss_left"], y_logic + Y_VSS)
    c.via2(p["x_vss_left"], y_logic + Y_VSS)
    c.box("m2", x_edge, p["y_ibias"] - 0.2, p["x_ibias"] + 0.185, p["y_ibias"] + 0.2)
    c.via2(p["x_ibias"], p["y_ibias"])
    return y_logic, left, x_edge, y_inputs


def build(layout, top):
    c = Canvas(layout, top)
    p = plan()
    draw_array(c, p)
    y_logic, logic_left, x_edge_left, y_gtrim = draw_trim(c, p)

    # drivers right of the tail spines, turned so that their ports face the right edge
    x_drivers = max(p["x_tails"].values()) + 2.0
    y_drivers = (len(DRIVERS) - 1) * DRIVER_PITCH / 2 + 0.9
    dc = Placed(layout, top, db.DCplxTrans(1, -90, False, x_drivers - Y_VSS, y_drivers))
    driver_ports, d_left, d_right = draw_drivers(dc)
    x_edge_right = x_drivers - Y_VSS + Y_PORT

    # spines, and the supply rails on m4 along the top and bottom edges
    y_high = -p["y_outer"] - Y_TAP + 0.8
    y_low = -y_high
    x_vdd_left = x_edge_left + 1.0
    for x, reach in ((p["x_vss_left"], y_high), (p["x_ibias"], -p["y_outer"] - Y_GATE + 0.17),
                     (p["x_vss_right"], y_high)):
        c.box("m3", x - SPINE_W / 2, -reach, x + SPINE_W / 2, reach)
    for x in p["x_tails"].values():
        reach = -p["y_outer"] - CHANNEL[1] + 0.3
        c.box("m3", x - SPINE_W / 2, -reach, x + SPINE_W / 2, reach)
    x_driver_vdd = x_drivers - Y_VSS + Y_VDD
    c.box("m4", x_vdd_left - 0.3, y_high - RAIL_W / 2, x_driver_vdd + 0.3, y_high + RAIL_W / 2)
    c.box("m4", x_edge_left, y_low - RAIL_W / 2, x_drivers + 0.3, y_low + RAIL_W / 2)
    for x in (p["x_vss_left"], p["x_vss_right"]):
        c.via3(x, y_low)

    # supplies of the logic rows
    c.box("m1", x_vdd_left - 0.13, y_logic + Y_VDD - 0.145, logic_left, y_logic + Y_VDD + 0.145)
    c.via1(x_vdd_left, y_logic + Y_VDD)
    c.via2(x_vdd_left, y_logic + Y_VDD)
    c.box("m3", x_vdd_left - 0.25, y_logic + Y_VDD, x_vdd_left + 0.25, y_high)
    c.via3(x_vdd_left, y_high)
    y_driver_top = y_drivers - d_left
    y_driver_bottom = y_drivers - d_right
    for x, y in ((x_driver_vdd, y_driver_top - 0.5), (x_drivers, y_driver_bottom + 0.5)):
        c.via1(x, y)
        c.via2(x, y)
        c.via3(x, y)
        c.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    c.box("m4", x_driver_vdd - 0.3, y_driver_top - 0.8, x_driver_vdd + 0.3, y_high)
    c.box("m4", x_drivers - 0.3, y_low, x_drivers + 0.3, y_driver_bottom + 0.8)

    # tails out over the drivers on m4
    for k in range(4):
        name = f"tail{k}"
        x = p["x_tails"][name]
        y = y_drivers - 3.0 - k * TAIL_LINE_PITCH
        c.via3(x, y)
        c.box("m4", x - 0.17, y - TAIL_LINE_W / 2, x_edge_right, y + TAIL_LINE_W / 2)
        c.label("m4", name, x_edge_right - 0.3, y)

    # ports
    for name, x_local in driver_ports.items():
        y = y_drivers - x_local
        c.box("m2", x_edge_right - 0.4, y - 0.15, x_edge_right, y + 0.15)
        c.label("m2", name, x_edge_right - 0.2, y)
    for k, y in enumerate(y_gtrim):
        c.label("m3", f"gtrim{k}", x_edge_left + 0.3, y)
    c.label("m2", "ibias", x_edge_left + 0.3, p["y_ibias"])
    c.label("m4", "vdd", x_vdd_left, y_high)
    c.label("m4", "vss", x_edge_left + 0.5, y_low)



if __name__ == "__main__":
    write(build, "dac", __doc__)
