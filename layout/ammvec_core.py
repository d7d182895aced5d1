"""Layout of ammvec_core: both amplifier arrays, the shared load and the output followers."""

import klayout.db as db

from draw import DIFF_END, IMPLANT, LICON, M1_COLUMN, POLY_END, Canvas, pitch_of, snap, write

# Device sizes, as in spice/vm_amp.spice and spice/combiner.spice
INPUT_W = 12.0
INPUT_NF = 4
INPUT_L = 0.15
CASCODE_W = 3.0
CASCODE_L = 0.15
LOAD_W = 2.85
LOAD_L = 8.5
LOAD_SEGMENTS = 4
FOLLOWER_W = 160.0
FOLLOWER_NF = 32
FOLLOWER_L = 0.15
SINK_W = 288.0
SINK_NF = 36
SINK_L = 0.5
COUPLING_W = 30.0
COUPLING_L = 30.0
GATE_RES_W = 0.69
GATE_RES_L = 10.0
VARACTOR_W = 2.0
VARACTOR_L = 2.0

# Channel and cell of each array position, left to right. The bottom row is the top row
# turned through 180 degrees, except that the middle holds Q's single unit opposite I's,
# and a left-right mirror swaps I and Q.
ROW_TOP = ["i3", "q3", "i2", "q2", "i3", "q3", "i1", "i0", "q1", "i3", "q3", "i2", "q2", "i3", "q3"]
ROW_BOTTOM = [ROW_TOP[len(ROW_TOP) - 1 - k] if k != len(ROW_TOP) // 2 else "q0"
              for k in range(len(ROW_TOP))]

# Array plan
STRIP_GAP = 0.6
STRAP_PITCH = 0.64
STRAP_W = 0.34
STUB = 0.8
LINE_W = 0.3
LINE_PITCH = 0.9
JOIN_PITCH = 1.2
TRACK_GAP = 0.2
TAIL_W = 0.5
EDGE_W = 0.6
EDGE_GAP = 1.2
BAND = 1.3

# Combiner plan
LOAD_PITCH = LOAD_W + 0.6
FOLLOWER_GAP = 1.0
Y_SUM_ROUTE = 5.0
MIM_GAP = 2.0
MIM_METAL3_GAP = 1.4


# Unit cell, x centred, y = 0 at the bottom of the input diffusion
IN_FINGER = INPUT_W / INPUT_NF
IN_PITCH = pitch_of(INPUT_L)
CAS_PITCH = pitch_of(CASCODE_L)
Y_TAIL = 0.45
Y_DRAIN = IN_FINGER + 0.34
Y_CAS = IN_FINGER + 2.05
Y_LEVEL_A = Y_CAS - 0.345
Y_LEVEL_B = Y_CAS - 0.685
Y_LEVEL_C = Y_CAS - 1.225
Y_ESCAPE = Y_CAS + CASCODE_W - 0.35
Y_TOP = Y_CAS + CASCODE_W + 0.3
Y_BAR = -0.345

# gate lines below the input pair, each between two grounded shields, then the outer tap
GATE_NETS = ["i_p", "i_n", "q_p", "q_n"]
Y_INNER_TAP = -0.95
SHIELDS = [Y_INNER_TAP - 2 * k * LINE_PITCH for k in range(len(GATE_NETS) + 1)]
GATE_LINES = [y - LINE_PITCH for y in SHIELDS[:-1]]
Y_UNIT_TAP = SHIELDS[-1] - 0.7

# input columns alternate tail and drain; cascode strips sum_n d_p sum_p | d_p vdd d_n | sum_n d_n sum_p
IN_COLUMNS = [(k - INPUT_NF) * IN_PITCH for k in range(2 * INPUT_NF + 1)]
CAS_COLUMNS = [-(3 * CAS_PITCH + STRIP_GAP), -(2 * CAS_PITCH + STRIP_GAP), -(CAS_PITCH + STRIP_GAP),
               -CAS_PITCH, 0.0, CAS_PITCH,
               CAS_PITCH + STRIP_GAP, 2 * CAS_PITCH + STRIP_GAP, 3 * CAS_PITCH + STRIP_GAP]
CAS_NETS = ["sum_n", "d_p", "sum_p", "d_p", "vdd", "d_n", "sum_n", "d_n", "sum_p"]

# Straps to the channel sit on a 0.64 um grid and the rotated row takes the negatives,
# so eight straps share each column. They leave the unit on m2 between the sum columns.
STRAPS = {"tail": -3.5 * STRAP_PITCH, "g_st": -1.5 * STRAP_PITCH, "g_bl": 0.5 * STRAP_PITCH, "g_cr": 2.5 * STRAP_PITCH}
ESCAPE = {"tail": -1.6, "g_st": -0.54, "g_bl": 0.54, "g_cr": 1.56}
PAD_X = {"g_bl": 0.0, "g_st": -1.5 * STRAP_PITCH, "g_cr": 1.0}
PAD_Y = {"g_bl": Y_LEVEL_A, "g_st": Y_LEVEL_B, "g_cr": Y_LEVEL_C}
BAR_X = {"p": -IN_PITCH * INPUT_NF / 2, "n": IN_PITCH * INPUT_NF / 2}
UNIT_PITCH = max(8 * STRAP_PITCH, snap(2 * (CAS_COLUMNS[-1] + LICON / 2 + DIFF_END + IMPLANT) + 0.38))


def draw_unit(c, dummy):
    """One amplifier unit, or a dummy with every terminal on the substrate tap."""
    assert INPUT_NF % 2 == 0, "the input pair shares its middle tail column"

    # input pair, in_p fingers left of the middle tail column and in_n right
    cols, gates = c.mos(IN_COLUMNS[0], 0.0, IN_FINGER, INPUT_L, len(IN_COLUMNS))

    # Gate bars below the pair. The two inner gates carry no contact, so that the bars keep their spacing.
    for side, chosen in (("p", gates[:INPUT_NF]), ("n", gates[INPUT_NF:][::-1])):
        outer, inner = chosen[0], chosen[-1]
        step = 1 if inner > outer else -1
        c.box("poly", outer - step * 0.165, Y_BAR - 0.165, inner + step * INPUT_L / 2, -POLY_END)
        contacts = chosen[:-1]
        for x in contacts:
            c.box("licon", x - 0.085, Y_BAR - 0.085, x + 0.085, Y_BAR + 0.085)
        c.box("li", contacts[0] - step * 0.085, Y_BAR - 0.165, contacts[-1] + step * 0.085, Y_BAR + 0.165)
        c.mcon(BAR_X[side], Y_BAR)
    c.box("npc", gates[0] - 0.185, Y_BAR - 0.185, gates[-1] + 0.185, Y_BAR + 0.185)

    # substrate tap under the gate bars, tied to the shield above the gate lines
    c.tap_strip(-UNIT_PITCH / 2, UNIT_PITCH / 2, Y_INNER_TAP, metal=False)
    c.mcon(0.0, Y_INNER_TAP)
    c.via1(0.0, Y_INNER_TAP)

    # tail track
    tails = cols[0::2]
    c.box("m2", STRAPS["tail"] - 0.185, Y_TAIL - 0.15, tails[-1] + 0.16, Y_TAIL + 0.15)
    for x in (cols if dummy else tails):
        c.via1(x, Y_TAIL)

    # Cascode and bleed strips. Sum columns carry m1 only near the channel and drain columns only
    # near the input pair, because m1 alongside a finger couples the sum nodes to their neighbours.
    cas_gates = []
    for first in (0, 3, 6):
        metal = {}
        for k in range(3):
            net = CAS_NETS[first + k]
            if dummy:
                continue
            if net.startswith("sum"):
                metal[k] = (Y_CAS + CASCODE_W - STUB, Y_CAS + CASCODE_W)
            elif net.startswith("d_"):
                metal[k] = (Y_CAS, Y_CAS + STUB)
        _, strip_gates = c.mos(CAS_COLUMNS[first], Y_CAS, CASCODE_W, CASCODE_L, 3, implant=False, metal=metal)
        cas_gates += strip_gates
    # one implant over the three strips, whose own would stand closer than their spacing rule
    edge = CAS_COLUMNS[-1] + LICON / 2 + DIFF_END + IMPLANT
    c.box("nsdm", -edge, Y_CAS - IMPLANT, edge, Y_CAS + CASCODE_W + IMPLANT)
    cr_p, st_p, bl_p, bl_n, st_n, cr_n = cas_gates
    half = CASCODE_L / 2

    # bleed gates share one bar at level A
    c.box("poly", bl_p - half, Y_LEVEL_A - 0.165, bl_n + half, Y_CAS - POLY_END)
    c.poly_contact(0.0, Y_LEVEL_A)

    # straight gates, pads at level B
    for x in (st_p, st_n):
        c.box("poly", x - half, Y_LEVEL_B - 0.165, x + half, Y_CAS - POLY_END)
        c.box("poly", x - 0.165, Y_LEVEL_B - 0.165, x + 0.165, Y_LEVEL_B + 0.165)
        c.poly_contact(x, Y_LEVEL_B)
    c.box("li", st_p - 0.165, Y_LEVEL_B - 0.085, st_n + 0.165, Y_LEVEL_B + 0.085)

    # cross gates, pads at level C
    for x in (cr_p, cr_n):
        c.box("poly", x - half, Y_LEVEL_C - 0.165, x + half, Y_CAS - POLY_END)
        c.box("poly", x - 0.165, Y_LEVEL_C - 0.165, x + 0.165, Y_LEVEL_C + 0.165)
        c.poly_contact(x, Y_LEVEL_C)
    c.box("li", cr_p - 0.165, Y_LEVEL_C - 0.085, cr_n + 0.165, Y_LEVEL_C + 0.085)
    c.box("npc", cr_p - 0.185, Y_LEVEL_C - 0.185, cr_n + 0.185, Y_LEVEL_A + 0.185)

    # gate pads up to their straps
    for net in ("g_bl", "g_st", "g_cr"):
        x, y = PAD_X[net], PAD_Y[net]
        c.mcon(x, y)
        c.via1(x, y)
        if dummy:
            c.box("m2", x - 0.16, Y_DRAIN, x + 0.16, y)
            c.via1(x, Y_DRAIN)
            continue
        strap = STRAPS[net]
        c.box("m2", min(x, strap) - 0.185, y - 0.14, max(x, strap) + 0.185, y + 0.14)
        c.via2(strap, y)

    # drain nodes between the rows, joined on m1
    spans = []
    for net in ("d_p", "d_n"):
        cas = [x for x, n in zip(CAS_COLUMNS, CAS_NETS) if n == net]
        inp = [x for k, x in enumerate(IN_COLUMNS) if k % 2 and (x < 0) == (net == "d_p")]
        for x in cas:
            c.box("m1", x - M1_COLUMN / 2, Y_DRAIN, x + M1_COLUMN / 2, Y_CAS)
        for x in inp:
            c.box("m1", x - M1_COLUMN / 2, IN_FINGER, x + M1_COLUMN / 2, Y_DRAIN)
        spans += [min(cas + inp), max(cas + inp)]
        c.box("m1", min(cas + inp) - M1_COLUMN / 2, Y_DRAIN - 0.16, max(cas + inp) + M1_COLUMN / 2, Y_DRAIN + 0.16)

    if not dummy:
        c.via2(STRAPS["tail"], Y_TAIL)
        # sum and supply columns run on into the channel
        for x, net in zip(CAS_COLUMNS, CAS_NETS):
            if net in ("sum_p", "sum_n", "vdd"):
                c.box("m1", x - M1_COLUMN / 2, Y_CAS + CASCODE_W, x + M1_COLUMN / 2, Y_TOP)
        return

    # dummy: drains, cascode columns, gates and bars onto the tap
    c.box("m1", spans[0] - M1_COLUMN / 2, Y_DRAIN - 0.16, spans[-1] + M1_COLUMN / 2, Y_DRAIN + 0.16)
    y_short = Y_CAS + CASCODE_W / 2
    c.box("m2", CAS_COLUMNS[0] - 0.16, y_short - 0.15, CAS_COLUMNS[-1] + 0.16, y_short + 0.15)
    for x in CAS_COLUMNS:
        c.via1(x, y_short)
    c.box("m1", -M1_COLUMN / 2, Y_UNIT_TAP, M1_COLUMN / 2, 0.0)
    for side in ("p", "n"):
        x = BAR_X[side]
        c.box("m1", x - 0.13, Y_UNIT_TAP, x + 0.13, Y_BAR)


def channel_tracks():
    """Heights in the channel between the rows, y = 0 on its axis.

    The middle carries the cascode gate and tail buses on m2. Each row keeps its own sum and
    supply buses on m4 next to it, so that the straps to the middle pass under them on m2 and
    the columns to the far sum bus pass three layers below the near one.
    """
    middle = []
    for chan in ("i", "q"):
        for net in ("g_st", "g_cr", "g_bl"):
            middle += [(f"{net}_{chan}{k}", LINE_W) for k in range(4)]
    middle = middle[:12] + [(f"tail_{chan}{k}", TAIL_W) for chan in ("i", "q") for k in range(4)] + middle[12:]
    middle_h = sum(w for _, w in middle) + TRACK_GAP * (len(middle) - 1)
    tracks = {}
    y = -middle_h / 2
    for name, width in middle:
        tracks[name] = y + width / 2
        y += width + TRACK_GAP

    # far sum, supply, near sum, outwards from the middle; the top row swaps p and n
    edge = {}
    for row, order in ((1, ("sum_n", "vdd", "sum_p")), (0, ("sum_p", "vdd", "sum_n"))):
        sign = -1 if row == 1 else 1
        level = middle_h / 2 + BAND + 0.5
        edge[row] = {}
        for net in order:
            edge[row][net] = sign * (level + EDGE_W / 2)
            level += EDGE_W + EDGE_GAP
    half = level - EDGE_GAP + 0.5
    band = middle_h / 2 + BAND / 2
    return {"tracks": tracks, "edge": edge, "band": {1: -band, 0: band}, "half": half}


def draw_top(c, unit, dummy):
    columns = len(ROW_TOP) + 2
    channel = channel_tracks()
    y_row = -channel["half"] - Y_TOP

    # Odd columns are mirrored left to right, so that neighbouring units face each other
    # with the same sum net.
    def world(row, col, x, y):
        xc = col * UNIT_PITCH
        if col % 2:
            x = -x
        if row == 1:
            return xc + x, y_row + y
        return xc - x, -y_row - y

    # units, a dummy at each end, the top row turned through 180 degrees
    for row in (0, 1):
        for col in range(columns):
            cell = dummy if col in (0, columns - 1) else unit
            xc = col * UNIT_PITCH
            angle = 0 if row == 1 else 180
            y = y_row if row == 1 else -y_row
            if col % 2:
                trans = db.DCplxTrans(1, 180 - angle, True, xc, y)
            else:
                trans = db.DCplxTrans(1, angle, False, xc, y)
            c.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    x_left = -UNIT_PITCH / 2 - 0.2
    x_right = (columns - 1) * UNIT_PITCH + UNIT_PITCH / 2
    x_joins = [x_left - 0.5 - k * JOIN_PITCH for k in range(2 * len(GATE_NETS) + 1)]
    x_vss = x_joins[-1]
    pin_x = x_vss - 1.2

    # combiner columns, left to right
    x_vdd = x_right + 0.8
    x_sum = {"sum_p": x_vdd + 1.2, "sum_n": x_vdd + 3.2}
    x_load = x_sum["sum_n"] + 0.9

    # middle buses on m2, pins at the left
    for name, y in channel["tracks"].items():
        width = TAIL_W if name.startswith("tail") else LINE_W
        c.box("m2", pin_x, y - width / 2, x_right, y + width / 2)
        c.label("m2", name, pin_x + 0.3, y)

    # sum and supply buses on m4; both sum_n buses pass over the sum_p collector
    ends = {"vdd": x_vdd, "sum_p": x_sum["sum_p"], "sum_n": x_sum["sum_n"]}
    for row in (0, 1):
        for net, y in channel["edge"][row].items():
            c.box("m4", x_left, y - EDGE_W / 2, ends[net] + 0.17, y + EDGE_W / 2)
            c.via3(ends[net], y)

    # unit wiring into the channel and onto the gate lines
    for row, names in ((0, ROW_TOP), (1, ROW_BOTTOM)):
        toward = 1 if row == 1 else -1
        y_band = channel["band"][row]
        for k, name in enumerate(names):
            col = k + 1
            chan, cell = name[0], name[1]

            # sum and supply columns up to their m4 bus
            for x, net in zip(CAS_COLUMNS, CAS_NETS):
                if net not in ("sum_p", "sum_n", "vdd"):
                    continue
                y_bus = channel["edge"][row][net]
                wx, wy = world(row, col, x, Y_TOP)
                c.box("m1", wx - M1_COLUMN / 2, wy, wx + M1_COLUMN / 2, y_bus + toward * 0.16)
                c.via1(wx, y_bus)
                c.via2(wx, y_bus)
                c.box("m3", wx - 0.2, y_bus - 0.3, wx + 0.2, y_bus + 0.3)
                c.via3(wx, y_bus)

            # straps: m3 over the unit, m2 under the sum buses, m3 again to the middle bus
            for net, strap in STRAPS.items():
                y_bus = channel["tracks"][f"{net}_{chan}{cell}"]
                wx, wy = world(row, col, strap, Y_TAIL if net == "tail" else PAD_Y[net])
                ex, ey = world(row, col, ESCAPE[net], Y_ESCAPE)
                c.box("m3", wx - STRAP_W / 2, wy, wx + STRAP_W / 2, ey + toward * 0.17)
                c.box("m3", min(wx, ex) - 0.17, ey - 0.17, max(wx, ex) + 0.17, ey + 0.17)
                c.via2(ex, ey)
                c.box("m2", ex - 0.1, ey, ex + 0.1, y_band)
                c.via2(ex, y_band)
                c.box("m3", min(wx, ex) - 0.17, y_band - 0.17, max(wx, ex) + 0.17, y_band + 0.17)
                c.box("m3", wx - STRAP_W / 2, y_band, wx + STRAP_W / 2, y_bus + toward * 0.17)
                c.via2(wx, y_bus)

            # gate bars down to the gate lines
            for side in ("p", "n"):
                line = GATE_LINES[GATE_NETS.index(f"{chan}_{side}")]
                wx, wy = world(row, col, BAR_X[side], Y_BAR)
                _, wl = world(row, col, 0, line)
                c.box("m1", wx - 0.13, wy, wx + 0.13, wl - toward * 0.16)
                c.via1(wx, wl)

    # gate lines of both rows, joined at the left between grounded verticals
    for k, net in enumerate(GATE_NETS):
        x_join = x_joins[2 * k + 1]
        ys = []
        for row in (0, 1):
            _, y = world(row, 0, 0, GATE_LINES[k])
            c.box("m2", x_join - 0.185, y - LINE_W / 2, x_right, y + LINE_W / 2)
            c.via2(x_join, y)
            ys.append(y)
        c.box("m3", x_join - 0.2, min(ys) - 0.17, x_join + 0.2, max(ys) + 0.17)
        c.label("m3", net, x_join, 0.0)
    for row in (0, 1):
        for y in SHIELDS:
            _, y = world(row, 0, 0, y)
            c.box("m2", x_vss - 0.185, y - LINE_W / 2, x_right, y + LINE_W / 2)
            for x in x_joins[0::2]:
                c.via2(x, y)

    reach = max(abs(y) for row in (0, 1) for y in channel["edge"][row].values())
    x_end = draw_combiner(c, x_vdd, x_sum, x_load, reach)

    # substrate taps along both outer edges, joined at both ends and by the grounded verticals
    ys = [world(row, 0, 0, Y_UNIT_TAP)[1] for row in (0, 1)]
    for x in x_joins[0::2] + [x_end]:
        for y in ys:
            c.via1(x, y)
            c.via2(x, y)
        c.box("m3", x - 0.2, min(ys) - 0.17, x + 0.2, max(ys) + 0.17)
    for y in ys:
        c.tap_strip(x_vss - 0.4, x_end + 0.4, y)
    c.label("m3", "vss", x_vss, 0.0)


def draw_combiner(c, x_vdd, x_sum, x_load, reach):
    """Loads between the sum collectors and a supply strip, with the followers and sinks above and below."""
    # load segments p, n, p, n from the top, so that the bottom half mirrors the top with p and n swapped
    segments = 2 * LOAD_SEGMENTS
    ys = [((segments - 1) / 2 - k) * LOAD_PITCH for k in range(segments)]
    for k, y in enumerate(ys):
        net = "sum_p" if k % 2 == 0 else "sum_n"
        x_end = c.resistor(x_load, y, LOAD_W, LOAD_L)
        c.box("m2", x_sum[net] - 0.185, y - 0.13, x_load + 1.66, y + 0.13)
        for dx in (0.5, 1.0, 1.5):
            c.via1(x_load + dx, y)
        c.via2(x_sum[net], y)
        for dx in (-1.5, -1.0, -0.5):
            c.via1(x_end + dx, y)
    top = ys[0] + LOAD_W / 2
    c.resistor_implants(x_load, -top, x_end, top)

    # supply ends of the loads, back to the supply join on m4
    c.box("m2", x_end - 1.66, ys[-1] - 1.2, x_end - 0.34, ys[0] + 1.2)
    c.via2(x_end - 1.0, 0.0)
    c.box("m3", x_end - 1.25, -0.25, x_end - 0.75, 0.25)
    c.via3(x_end - 1.0, 0.0)
    c.via3(x_vdd, 0.0)
    c.box("m4", x_vdd - 0.3, -0.4, x_end - 0.75, 0.4)

    # followers and sinks, drawn once and mirrored
    half = c.layout.create_cell("ammvec_output")
    y_follower = max(top + 1.3, reach + 0.9)
    y_out, x_out, x_bias, x_vss, x_route, x_supply = draw_output(Canvas(c.layout, half), x_vdd, x_sum, x_end, y_follower)
    c.cell.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans()))
    c.cell.insert(db.DCellInstArray(half.cell_index(), db.DCplxTrans(1, 0, True, 0, 0)))

    # Each sum collector meets the sum route of its own side on m4, which runs over the loads
    # to the varactor and the coupling capacitor's top plate in the output cell.
    for net, sign in (("sum_p", -1), ("sum_n", 1)):
        low, high = (-reach, ys[0]) if net == "sum_p" else (ys[-1], reach)
        c.box("m3", x_sum[net] - 0.25, low - 0.17, x_sum[net] + 0.25, high + 0.17)
        c.via3(x_sum[net], sign * Y_SUM_ROUTE)
        c.box("m4", x_sum[net] - 0.17, sign * Y_SUM_ROUTE - 0.3, x_route + 0.5, sign * Y_SUM_ROUTE + 0.3)

    # supply join of both rows' buses, the loads, both followers and the gate bias resistors
    c.box("m3", x_vdd - 0.3, -y_follower - 4.17, x_vdd + 0.3, y_follower + 4.17)
    c.box("m4", x_end - 1.0, -0.4, x_supply + 0.3, 0.4)

    # pins
    c.label("m3", "sum_p", x_sum["sum_p"], -2.5)
    c.label("m3", "sum_n", x_sum["sum_n"], -2.5)
    c.label("m3", "vdd", x_vdd, -2.5)
    c.label("m2", "out_n", x_out, y_out)
    c.label("m2", "out_p", x_out, -y_out)
    c.label("m3", "vsf", x_bias, 0.0)
    return x_vss


def draw_output(c, x_vdd, x_sum, x_load_end, y_follower):
    """Follower, sink, varactor, coupling capacitor and gate bias of the top half (out_n and
    sum_n); the bottom half is its mirror."""
    # follower, its gate bar towards the loads
    x0 = x_sum["sum_p"] - 0.78
    cols, gates = c.mos(x0, y_follower, FOLLOWER_W / FOLLOWER_NF, FOLLOWER_L, FOLLOWER_NF + 1)
    y_gate = c.gate_bar(gates, y_follower, -1)
    y_out = y_follower + 1.5
    y_vdd = y_follower + 4.0
    sources, drains = cols[0::2], cols[1::2]
    for x in sources:
        c.via1(x, y_out)
    for x in drains:
        c.via1(x, y_vdd)
    c.box("m2", x_vdd - 0.185, y_vdd - 0.15, drains[-1] + 0.16, y_vdd + 0.15)
    c.via2(x_vdd, y_vdd)

    # sink, its gate bar outwards
    finger = SINK_W / SINK_NF
    y_sink = y_follower - 0.2
    x1 = cols[-1] + FOLLOWER_GAP + LICON / 2 + DIFF_END + 0.27
    scols, sgates = c.mos(x1, y_sink, finger, SINK_L, SINK_NF + 1)
    y_bias = c.gate_bar(sgates, y_sink + finger, 1)
    y_vss = y_sink + finger - 2.1
    for x in scols[1::2]:
        c.via1(x, y_out)
    for x in scols[0::2]:
        c.via1(x, y_vss)
    c.box("m2", sources[0] - 0.16, y_out - 0.15, scols[-2] + 0.16, y_out + 0.15)

    # bias line down the right side, then the substrate join
    x_bias = scols[-1] + 1.1
    x_vss = x_bias + 1.2
    c.box("m1", sgates[-1] + 0.1, y_bias - 0.16, x_bias + 0.13, y_bias + 0.16)
    c.via1(x_bias, y_bias)
    c.via2(x_bias, y_bias)
    c.box("m3", x_bias - 0.2, 0.0, x_bias + 0.2, y_bias + 0.17)
    c.box("m2", scols[0] - 0.16, y_vss - 0.15, x_vss + 0.185, y_vss + 0.15)
    c.via2(x_vss, y_vss)

    # substrate tap over both devices
    y_tap = y_bias + 0.8
    c.tap_strip(x0 - 0.4, x_vss + 0.4, y_tap)
    c.via1(x_vss, y_tap)
    c.via2(x_vss, y_tap)

    # varactor under the sink, gate bar on the sum route, both diffusions on the bias line
    vx = x_bias - 4.0
    vcols, vgates = c.mos(vx, Y_SUM_ROUTE + POLY_END + 0.215, VARACTOR_W, VARACTOR_L, 2)
    y_vgate = c.gate_bar(vgates, Y_SUM_ROUTE + POLY_END + 0.215, -1)
    c.via1(vgates[0], y_vgate)
    c.via2(vgates[0], y_vgate)
    c.via3(vgates[0], y_vgate)
    c.box("m3", vgates[0] - 0.25, y_vgate - 0.3, vgates[0] + 0.25, y_vgate + 0.3)
    y_vsd = Y_SUM_ROUTE + POLY_END + 0.215 + VARACTOR_W - 0.4
    for x in vcols:
        c.via1(x, y_vsd)
    c.box("m2", vcols[0] - 0.16, y_vsd - 0.15, x_bias + 0.185, y_vsd + 0.15)
    c.via2(x_bias, y_vsd)
    y_vtap = y_vsd + 1.3
    c.tap_strip(vcols[0] - 0.4, vcols[-1] + 0.4, y_vtap)
    c.via1(vcols[-1], y_vtap)
    c.box("m2", vcols[-1] - 0.16, y_vtap - 0.15, x_vss + 0.185, y_vtap + 0.15)
    c.via2(x_vss, y_vtap)

    # Coupling capacitor beyond the substrate join, top plate (m4) on the sum route and bottom
    # plate (m3) on the follower gate. Nothing under the capm, which must not straddle lower layers.
    x_mim = x_vss + 0.2 + MIM_METAL3_GAP
    y_mim = MIM_GAP / 2
    c.mim(x_mim, y_mim, COUPLING_W, COUPLING_L, tab=0.8)
    c.box("m4", x_load_end - 1.0, Y_SUM_ROUTE - 0.3, x_mim + 1.0, Y_SUM_ROUTE + 0.3)

    # follower gate bar along the bottom of the sink to the bottom plate's tab
    c.via1(gates[-1], y_gate)
    x_tab = x_mim - 0.6
    c.box("m2", gates[-1] - 0.16, y_gate - 0.14, x_tab + 0.185, y_gate + 0.14)
    c.via2(x_tab, y_gate)

    # gate bias resistor beyond the capacitor, bottom plate at its inner head, supply at its outer
    x_res = x_mim + COUPLING_W + 0.14 + 1.0
    y_res = y_mim + 1.5
    x_res_end = c.resistor(x_res, y_res, GATE_RES_W, GATE_RES_L)
    c.resistor_implants(x_res, y_res - GATE_RES_W / 2, x_res_end, y_res + GATE_RES_W / 2)
    x_inner = x_res + 1.0
    c.box("m3", x_mim + COUPLING_W, y_res - 0.3, x_inner + 0.2, y_res + 0.3)
    c.via1(x_inner, y_res)
    c.via2(x_inner, y_res)
    x_outer = x_res_end - 1.0
    c.via1(x_outer, y_res)
    c.via2(x_outer, y_res)
    c.via3(x_outer, y_res)
    c.box("m3", x_outer - 0.25, y_res - 0.3, x_outer + 0.25, y_res + 0.3)
    c.box("m4", x_outer - 0.3, 0.0, x_outer + 0.3, y_res + 0.17)
    return y_out, (sources[-1] + scols[1]) / 2, x_bias, x_vss, x_mim, x_outer


def build(layout, top):
    unit = layout.create_cell("ammvec_unit")
    dummy = layout.create_cell("ammvec_unit_dummy")
    draw_unit(Canvas(layout, unit), dummy=False)
    draw_unit(Canvas(layout, dummy), dummy=True)
    draw_top(Canvas(layout, top), unit, dummy)


if __name__ == "__main__":
    write(build, "ammvec_core", __doc__)
