"""Layout of qaf: the quadrature network's capacitors, resistors and Q trim bank, without its inductors."""

import klayout.db as db

from draw import HEAD, IMPLANT, LICON, LICON_PITCH, MCON_PITCH, Canvas, snap, write

# Device sizes from spice/qaf.spice. ct1 is drawn at 7.465 um, the nearest size on the 5 nm grid to 7.466.
COUPLING = 55.53
I_SERIES = 17.71
I_FIX = 7.47
TRIM_SIDES = [5.235, 7.465, 10.62]
TRIM_SWITCH_W = [3.0, 6.0, 12.0]
SWITCH_L = 0.15
WIDE = 5.73
I_SHUNT_L = 0.51
I_SHUNT_SEGMENTS = 4
LINE_L = 7.71
LINE_ROWS = 3
LINE_COLUMNS = 8
Q_SHUNT_L = 3.85
Q_SHUNT_SEGMENTS = 2
BIAS_W = 0.35
BIAS_L = 20.5

# Plan, in um. The n half is drawn above the axis and mirrored below it for the p half.
LANE = 2.0
SEGMENT_GAP = 0.6
ROW_GAP = 1.2
X_COUPLING = 2.0
Y_COUPLING = 7.0
Y_BIAS = 5.3
X_BIAS = 4.0
Y_LQ = 3.0
X_ARRAY = 61.5
Y_ARRAY = 1.5
Y_I_SERIES = 42.5
X_I_SHUNT = 89.62
Y_I_SHUNT = 54.5
Y_RI = 65.0
Y_Q = 14.6
X_FIX = 117.5
X_Q_SHUNT = 127.5
Y_Q_SHUNT = 0.6
X_TRIM = 141.5
UNIT_GAP = 1.2
Y_TRIM_CAP = 2.3
Y_TRIM_RES = 1.6
Y_TAP = 27.3
X_RIGHT = 175.0
QTRIM_Y = [-0.7, 0.0, 0.7]


def via_grid(c, x0, x1, y0, y1, kinds, pitch=0.6):
    """Stacked cuts on a grid inside a box, one stack per point, with m3 under every via3."""
    nx = max(int((x1 - x0) / pitch), 0) + 1
    ny = max(int((y1 - y0) / pitch), 0) + 1
    sx = snap((x0 + x1) / 2 - (nx - 1) * pitch / 2)
    sy = snap((y0 + y1) / 2 - (ny - 1) * pitch / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * pitch, sy + j * pitch
            for kind in kinds:
                getattr(c, kind)(x, y)
    if "via3" in kinds or "via2" in kinds:
        c.box("m3", sx - 0.2, sy - 0.17, sx + (nx - 1) * pitch + 0.2, sy + (ny - 1) * pitch + 0.17)


def vertical_segments(c, x0, y0, count, length):
    """A row of vertical wide segments from y0; returns the segment centres and far end."""
    centres = [x0 + WIDE / 2 + k * (WIDE + SEGMENT_GAP) for k in range(count)]
    for x in centres:
        y1 = c.resistor_up(x, y0, WIDE, length)
    return centres, y1


def head_vias(c, centres, y_lo, y_hi):
    """via1 over each head of a row of wide segments."""
    for x in centres:
        via_grid(c, x - WIDE / 2 + 0.4, x + WIDE / 2 - 0.4, y_lo + 0.4, y_hi - 0.4, ["via1"])


def draw_half(c):
    """The n half, above the axis; the p half is its mirror."""
    # input coupling capacitor
    c.mim(X_COUPLING, Y_COUPLING, COUPLING, COUPLING, tab=X_COUPLING - 0.14)
    c.box("m4", 0.0, 30.0, X_COUPLING + 0.5, 34.0)

    # input bias resistor
    x1 = c.resistor(X_BIAS, Y_BIAS, BIAS_W, BIAS_L)
    c.resistor_implants(X_BIAS, Y_BIAS - BIAS_W / 2, x1, Y_BIAS + BIAS_W / 2)
    x_n = X_BIAS + 1.0
    c.via1(x_n, Y_BIAS)
    c.via2(x_n, Y_BIAS)
    c.box("m3", x_n - 0.2, Y_BIAS - 0.17, x_n + 0.2, Y_COUPLING)
    x_vg = x1 - 1.0
    c.via1(x_vg, Y_BIAS)
    c.box("m2", x_vg - 0.15, 0.5, x_vg + 0.15, Y_BIAS)
    c.via2(x_vg, 0.5)
    c.via3(x_vg, 0.5)
    c.box("m3", x_vg - 0.3, 0.3, x_vg + 0.3, 0.75)
    c.box("m4", 0.0, 0.0, x_vg + 1.0, LANE / 2)

    # Q line resistor, rows facing head to head
    rows = []
    y = Y_ARRAY
    for _ in range(LINE_ROWS):
        centres, y_top = vertical_segments(c, X_ARRAY, y, LINE_COLUMNS, LINE_L)
        rows.append((y, y_top))
        y = y_top + ROW_GAP
    x_array_end = centres[-1] + WIDE / 2
    c.resistor_implants(X_ARRAY, Y_ARRAY, x_array_end, rows[-1][1])
    # buses lq, q, lq, q outwards
    buses = [(rows[0][0], rows[0][0] + HEAD)]
    for (_, top), (bottom, _) in zip(rows, rows[1:]):
        buses.append((top - HEAD, bottom + HEAD))
    buses.append((rows[-1][1] - HEAD, rows[-1][1]))
    for bottom, top in rows:
        head_vias(c, centres, bottom, bottom + HEAD)
        head_vias(c, centres, top - HEAD, top)
    for y_lo, y_hi in buses:
        c.box("m2", X_ARRAY, y_lo + 0.06, x_array_end, y_hi - 0.06)
        y_mid = (y_lo + y_hi) / 2
        via_grid(c, X_ARRAY + 0.5, x_array_end - 0.5, y_mid, y_mid, ["via2", "via3"], pitch=1.0)
    lq_buses, q_buses = buses[0::2], buses[1::2]

    # lq lane and strap
    c.box("m4", 0.0, Y_LQ - LANE / 2, x_array_end, Y_LQ + LANE / 2)
    y_lq2 = sum(lq_buses[1]) / 2
    c.box("m4", X_ARRAY - 2.3, y_lq2 - LANE, x_array_end, y_lq2 + LANE)
    c.box("m4", X_ARRAY - 2.3, Y_LQ - LANE / 2, X_ARRAY - 0.7, y_lq2 + LANE)

    # q strap and the q line to the edge
    x_strap = x_array_end + 0.8
    y_q2 = sum(q_buses[1]) / 2
    c.box("m4", X_ARRAY, y_q2 - 1.0, x_strap + LANE, y_q2 + 1.0)
    c.box("m4", x_strap, Y_Q - LANE / 2, x_strap + LANE, y_q2 + 1.0)
    x_riser = X_FIX + I_FIX / 2
    c.box("m4", X_ARRAY, Y_Q - LANE / 2, x_riser - LANE / 2 - 0.65, Y_Q + LANE / 2)
    # q line under the i riser
    x_dip0, x_dip1 = x_riser - LANE / 2 - 1.05, x_riser + LANE / 2 + 0.65
    c.box("m3", x_dip0 - 0.4, Y_Q - LANE / 2, x_dip1 + 0.4, Y_Q + LANE / 2)
    for x in (x_dip0, x_dip1):
        for dy in (-0.6, 0.0, 0.6):
            c.via3(x, Y_Q + dy)
    c.box("m4", x_dip1 - 0.3, Y_Q - LANE / 2, X_RIGHT, Y_Q + LANE / 2)

    # I series capacitor
    c.mim(X_ARRAY, Y_I_SERIES, I_SERIES, I_SERIES)
    x_plate = X_COUPLING + COUPLING
    c.box("m3", x_plate, Y_I_SERIES + 3.5, x_plate + 2.1, Y_I_SERIES + 13.5)
    for k in range(10):
        c.via3(x_plate + 1.55, Y_I_SERIES + 4.0 + k)
    c.box("m4", x_plate + 1.3, Y_I_SERIES + 3.5, X_ARRAY + 1.0, Y_I_SERIES + 13.5)

    # I shunt resistor and the i line
    centres, y_top = vertical_segments(c, X_I_SHUNT, Y_I_SHUNT, I_SHUNT_SEGMENTS, I_SHUNT_L)
    x_shunt_end = centres[-1] + WIDE / 2
    c.resistor_implants(X_I_SHUNT, Y_I_SHUNT, x_shunt_end, y_top)
    y_i_head = (Y_I_SHUNT, Y_I_SHUNT + HEAD)
    y_ri_head = (y_top - HEAD, y_top)
    for y_lo, y_hi in (y_i_head, y_ri_head):
        head_vias(c, centres, y_lo, y_hi)
        c.box("m2", X_I_SHUNT, y_lo + 0.06, x_shunt_end, y_hi - 0.06)
    x_i_plate = X_ARRAY + I_SERIES
    c.box("m3", x_i_plate, y_i_head[0], x_shunt_end, y_i_head[1])
    via_grid(c, X_I_SHUNT + 0.5, x_shunt_end - 0.5, y_i_head[0] + 0.5, y_i_head[1] - 0.5, ["via2", "via3"], pitch=1.0)
    y_ri_mid = sum(y_ri_head) / 2
    via_grid(c, X_I_SHUNT + 0.5, x_shunt_end - 0.5, y_ri_mid, y_ri_mid, ["via2", "via3"], pitch=1.0)
    c.box("m4", X_I_SHUNT, y_ri_head[0] + 0.06, x_shunt_end, Y_RI + LANE / 2)
    c.box("m4", 0.0, Y_RI - LANE / 2, x_shunt_end, Y_RI + LANE / 2)
    y_i = Y_I_SHUNT + 1.0
    c.box("m4", x_i_plate + 0.7, y_i - LANE / 2, X_RIGHT, y_i + LANE / 2)

    # i riser, landed in the top cell
    c.box("m4", x_riser - LANE / 2, 5.6, x_riser + LANE / 2, y_i + LANE / 2)

    # Q shunt resistor, joined across the axis
    centres, y_top = vertical_segments(c, X_Q_SHUNT, Y_Q_SHUNT, Q_SHUNT_SEGMENTS, Q_SHUNT_L)
    x_qs_end = centres[-1] + WIDE / 2
    c.resistor_implants(X_Q_SHUNT, 0.0, x_qs_end, y_top)
    c.box("m1", X_Q_SHUNT + 0.02, 0.0, x_qs_end - 0.02, Y_Q_SHUNT + HEAD + 0.025)
    y_lo, y_hi = y_top - HEAD, y_top
    head_vias(c, centres, y_lo, y_hi)
    c.box("m2", X_Q_SHUNT, y_lo + 0.06, x_qs_end, y_hi - 0.06)
    y_mid = (y_lo + y_hi) / 2
    via_grid(c, X_Q_SHUNT + 0.5, x_qs_end - 0.5, y_mid, y_mid, ["via2", "via3"], pitch=1.0)
    c.box("m4", X_Q_SHUNT, y_lo + 0.06, x_qs_end, Y_Q + LANE / 2)

    # trim units
    ux = X_TRIM
    for side, width in zip(TRIM_SIDES, TRIM_SWITCH_W):
        y_res = c.resistor_up(ux + BIAS_W / 2, Y_TRIM_RES, BIAS_W, BIAS_L)
        c.resistor_implants(ux, Y_TRIM_RES, ux + BIAS_W, y_res)
        x_cap = ux + 1.8
        c.mim(x_cap, Y_TRIM_CAP, side, side, tab=0.8)
        x_t = ux + 1.2
        c.via1(x_t, 0.24)
        c.box("m2", x_t - 0.185, 0.24, x_t + 0.185, 3.14)
        c.via2(x_t, 3.0)
        y_head = Y_TRIM_RES + 1.0
        c.via1(ux + BIAS_W / 2, y_head)
        c.box("m2", ux + 0.015, y_head - 0.15, x_t + 0.15, y_head + 0.15)
        # top plate to the q line
        c.box("m4", x_cap + 0.3, Y_TRIM_CAP + 0.3, x_cap + side - 0.3, Y_Q + LANE / 2)
        # far head to the substrate tap
        c.box("m1", ux + 0.02, y_res - 0.3, ux + BIAS_W - 0.02, Y_TAP)
        unit_end = max(x_cap + side + 0.14, ux + 1.0 + width + 0.55)
        ux = unit_end + UNIT_GAP
    c.tap_strip(X_TRIM - 0.5, X_RIGHT - 0.3, Y_TAP)
    c.box("m1", X_TRIM - 0.5, Y_TAP - 0.145, X_RIGHT, Y_TAP + 0.145)


def draw_switch(c, x0, width, line_y):
    """Trim switch across the axis: t_p row below the gate, t_n row above, gate contact at the right."""
    half = SWITCH_L / 2
    edge = half + 0.08 + LICON + 0.06
    x1 = x0 + width
    c.box("diff", x0, -edge, x1, edge)
    c.box("nsdm", x0 - IMPLANT, -edge - IMPLANT, x1 + IMPLANT, edge + IMPLANT)

    # substrate tap, implants abutting
    tap1 = x0 - 0.27
    tap0 = tap1 - 0.35
    c.box("tap", tap0, -0.5, tap1, 0.5)
    c.box("psdm", tap0 - IMPLANT, -0.5 - IMPLANT, x0 - IMPLANT, 0.5 + IMPLANT)
    for yc in (-0.2, 0.2):
        c.box("licon", tap0 + 0.09, yc - 0.085, tap0 + 0.26, yc + 0.085)
    c.box("li", tap0 + 0.09, -0.37, tap0 + 0.26, 0.37)
    gx = x1 + 0.345
    c.box("poly", x0 - 0.13, -half, gx, half)
    c.box("poly", gx - 0.165, -0.165, gx + 0.165, 0.165)
    c.poly_contact(gx, 0.0)
    c.mcon(gx, 0.0)
    c.via1(gx, 0.0)
    if line_y:
        c.box("m2", gx - 0.15, min(0.0, line_y), gx + 0.15, max(0.0, line_y))
    c.via2(gx, line_y)
    c.box("m3", gx - 0.17, line_y - 0.15, X_RIGHT, line_y + 0.15)
    for sign in (-1, 1):
        y0 = sign * (half + 0.08)
        y1 = sign * (half + 0.08 + LICON)
        yc = (y0 + y1) / 2
        count = int((width - 2 * 0.12 - LICON) / LICON_PITCH + 1e-9) + 1
        start = snap(x0 + (width - (count - 1) * LICON_PITCH - LICON) / 2)
        for k in range(count):
            left = start + k * LICON_PITCH
            c.box("licon", left, y0, left + LICON, y1)
        c.box("li", x0 + 0.04, y0, x1 - 0.04, y1)
        count = int((width - 2 * 0.12 - LICON) / MCON_PITCH + 1e-9) + 1
        start = snap(x0 + (width - (count - 1) * MCON_PITCH - LICON) / 2)
        for k in range(count):
            left = start + k * MCON_PITCH
            c.box("mcon", left, y0, left + LICON, y1)
        c.box("m1", x0, yc - 0.13, x1, yc + 0.13)


def draw_top(c, half):
    c.cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    c.cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M0)))
    c.cell.flatten(True)

    # trim switches on the axis
    ux = X_TRIM
    for side, width, line_y in zip(TRIM_SIDES, TRIM_SWITCH_W, QTRIM_Y):
        draw_switch(c, ux + 1.0, width, line_y)
        unit_end = max(ux + 1.8 + side + 0.14, ux + 1.0 + width + 0.55)
        ux = unit_end + UNIT_GAP

    # fixed capacitor on the axis: i_p onto its top plate, i_n onto its bottom plate
    c.mim(X_FIX, -I_FIX / 2, I_FIX, I_FIX)
    x_riser = X_FIX + I_FIX / 2
    c.box("m4", x_riser - LANE / 2, -5.6, x_riser + LANE / 2, -I_FIX / 2 + 0.7)
    c.box("m3", X_FIX - 0.14, I_FIX / 2, X_FIX + I_FIX + 0.14, 5.6)
    c.box("m4", x_riser - LANE / 2, 4.3, x_riser + LANE / 2, 5.6)
    for dx in (-0.5, 0.5):
        c.via3(x_riser + dx, 4.95)

    # ports
    y_i = Y_I_SHUNT + 1.0
    edge = 0.3
    for sign, side in ((1, "n"), (-1, "p")):
        c.label("m4", f"in_{side}", edge, sign * 32.0)
        c.label("m3", f"n_{side}", edge, sign * 48.0)
        c.label("m4", f"lq_{side}", edge, sign * Y_LQ)
        c.label("m4", f"ri_{side}", edge, sign * Y_RI)
        c.label("m4", f"i_{side}", X_RIGHT - edge, sign * y_i)
        c.label("m4", f"q_{side}", X_RIGHT - edge, sign * Y_Q)
    c.label("m4", "vg", edge, 0.0)
    for k, line_y in enumerate(QTRIM_Y):
        c.label("m3", f"qtrim{k}", X_RIGHT - edge, line_y)
    c.label("m1", "vss", X_RIGHT - edge, Y_TAP)


def build(layout, top):
    half = layout.create_cell("qaf_half")
    draw_half(Canvas(layout, half))
    draw_top(Canvas(layout, top), half)


if __name__ == "__main__":
    write(build, "qaf", __doc__)
