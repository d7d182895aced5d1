"""Layout of the bias: reference and pfet mirrors, the vg replica with its level resistor, and the decoupling MIMs."""

from draw import DIFF_END, IMPLANT, LICON, TAP_H, Canvas, write

# Device sizes, as in spice/bias.spice
MIRROR_L = 0.5
REF_FINGER = 6.0
MIR_N_FINGER = 6.15
P_FINGER = 5.0
REP_FINGER = 1.8
REP_NF = 4
REP_L = 0.15
VSF_RES_W = 0.69
VSF_RES_L = 20.38
LVL_RES_W = 1.41
LVL_RES_L = 32.175
VSF_CAP = (20.0, 25.0)
VG_CAP = (30.0, 30.0)

# Drain column of each pfet pair, left to right: xsrc_i (i), xsrc_q (q), xmir_p (m) and
# xsrc_vg (v), each about the middle of the strip.
P_DRAINS = "iqmiqvvqimqi"
P_NETS = {"i": "ibias_i", "q": "ibias_q", "m": "pgate", "v": "vg"}

# Nfet islands, one finger each, xref's two about xmir_n's and the right one turned round.
# The fingers differ in width, so each has its own diffusion, tops aligned under one gate bar.
# xref's fingers stay wide, near the follower sinks' 8 um, because narrow ones raise vsf.
N_ISLANDS = [("iref", REF_FINGER, False), ("pgate", MIR_N_FINGER, False), ("iref", REF_FINGER, True)]
ISLAND_GAP = 0.6

# Plan, y = 0 at the bottom of the substrate tap
Y_TAP = 0.3
Y_N_TOP = Y_TAP + MIR_N_FINGER + 0.6
Y_P = Y_N_TOP + 1.7
Y_NTAP = Y_P + P_FINGER + 0.6
Y_MIM = Y_NTAP + 1.8
X_LEFT = 0.0
X_VSS = 0.25
X_DEVICES = 1.5
MIM_GAP = 1.5
RES_GAP = 1.8

# m2 tracks over the fingers
N_TRACKS = {"iref": Y_N_TOP - 0.6, "pgate": Y_N_TOP - 1.4}
REP_TRACKS = {"vg": Y_N_TOP - 0.5, "lvl": Y_N_TOP - 1.3}
P_TRACKS = {"pgate": Y_P + 0.8, "vg": Y_P + 1.8, "ibias_q": Y_P + 2.8, "ibias_i": Y_P + 3.8}
Y_VSF_RES = Y_P + 2.5
Y_VSF_PIN = Y_P + 3.8


def drop(c, x, y, side=1):
    """via2 at x and a via1 half a micron aside, joined on m2."""
    c.via2(x, y)
    c.via1(x + side * 0.5, y)
    c.box("m2", x - 0.185 * side, y - 0.14, x + side * 0.66, y + 0.14)


def draw(c):
    # nfet islands and the replica under one nsdm
    x = X_DEVICES
    island_gates, drains, sources, bottoms = [], {}, [], []
    for net, finger, turned in N_ISLANDS:
        cols, gates = c.mos(x, Y_N_TOP - finger, finger, MIRROR_L, 2, implant=False)
        source, drain = cols[::-1] if turned else cols
        island_gates += gates
        drains.setdefault(net, []).append(drain)
        sources.append((source, Y_N_TOP - finger))
        bottoms.append(Y_N_TOP - finger)
        x = cols[-1] + 2 * (LICON / 2 + DIFF_END) + ISLAND_GAP
    x_islands = cols[-1] + LICON / 2 + DIFF_END
    y_ref_bar = c.gate_bar(island_gates, Y_N_TOP, 1)

    x_rep = x_islands + 1.0 + LICON / 2 + DIFF_END
    rep_cols, rep_gates = c.mos(x_rep, Y_N_TOP - REP_FINGER, REP_FINGER, REP_L, REP_NF + 1, implant=False)
    y_rep_bar = c.gate_bar(rep_gates, Y_N_TOP, 1)
    x_rep_end = rep_cols[-1] + LICON / 2 + DIFF_END
    edge = LICON / 2 + DIFF_END + IMPLANT
    c.box("nsdm", X_DEVICES - edge, min(bottoms) - IMPLANT, rep_cols[-1] + edge, Y_N_TOP + IMPLANT)

    # sources down to the substrate tap
    for x, bottom in sources:
        c.box("m1", x - 0.13, Y_TAP, x + 0.13, bottom)

    # mirror tracks; xref's gate bar drops onto its drain track
    for net, y in N_TRACKS.items():
        x0 = X_LEFT if net == "iref" else X_DEVICES - 0.2
        c.box("m2", x0, y - 0.15, x_islands, y + 0.15)
        for x in drains[net]:
            c.via1(x, y)
    c.via1(island_gates[0], y_ref_bar)
    c.box("m2", island_gates[0] - 0.16, N_TRACKS["iref"], island_gates[0] + 0.16, y_ref_bar)

    # replica: drain and gate on vg, sources on lvl
    for net, y in REP_TRACKS.items():
        c.box("m2", rep_cols[0] - 0.16, y - 0.15, rep_cols[-1] + 0.16, y + 0.15)
        for x in (rep_cols[1::2] if net == "vg" else rep_cols[0::2]):
            c.via1(x, y)
    c.via1(rep_gates[0], y_rep_bar)
    c.box("m2", rep_gates[0] - 0.16, REP_TRACKS["vg"], rep_gates[0] + 0.16, y_rep_bar)

    # level resistor beside the replica, lvl head first
    x_lvl = x_rep_end + IMPLANT + RES_GAP
    x_lvl_end = c.resistor(x_lvl, REP_TRACKS["lvl"], LVL_RES_W, LVL_RES_L)
    c.resistor_implants(x_lvl, REP_TRACKS["lvl"] - LVL_RES_W / 2, x_lvl_end, REP_TRACKS["lvl"] + LVL_RES_W / 2)
    for dx in (0.5, 1.0, 1.5):
        c.via1(x_lvl + dx, REP_TRACKS["lvl"])
    c.box("m2", rep_cols[-1], REP_TRACKS["lvl"] - 0.15, x_lvl + 1.66, REP_TRACKS["lvl"] + 0.15)
    c.box("m1", x_lvl_end - 1.8, Y_TAP, x_lvl_end - 0.3, REP_TRACKS["lvl"])

    # pfet mirror and copies, gate bar below and sources up to the nwell tap
    p_cols, p_gates = c.mos(X_DEVICES, Y_P, P_FINGER, MIRROR_L, 2 * len(P_DRAINS) + 1, implant="psdm")
    y_p_bar = c.gate_bar(p_gates, Y_P, -1)
    x_p_end = p_cols[-1] + LICON / 2 + DIFF_END
    for x in p_cols[0::2]:
        c.box("m1", x - 0.13, Y_P + P_FINGER, x + 0.13, Y_NTAP)
    for net, y in P_TRACKS.items():
        x0 = X_DEVICES - 0.2 if net == "pgate" else X_LEFT
        c.box("m2", x0, y - 0.15, p_cols[-1] + 0.16, y + 0.15)
    for drain, x in zip(P_DRAINS, p_cols[1::2]):
        c.via1(x, P_TRACKS[P_NETS[drain]])
    c.via1(p_gates[0], y_p_bar)
    c.box("m2", p_gates[0] - 0.16, y_p_bar, p_gates[0] + 0.16, P_TRACKS["pgate"])

    # nwell and its tap, tied to vdd at the left edge
    x_tap0 = X_DEVICES - LICON / 2 - DIFF_END
    c.tap_strip(x_tap0, x_p_end, Y_NTAP, implant="nsdm")
    c.box("nwell", x_tap0 - 0.4, Y_P - 0.7, x_p_end + 0.4, Y_NTAP + TAP_H / 2 + 0.3)
    c.via1(x_tap0 + 0.25, Y_NTAP)
    c.box("m2", X_LEFT, Y_NTAP - 0.15, x_tap0 + 0.41, Y_NTAP + 0.15)

    # pgate from xmir_n's drain up to the pfet gate line
    x_pgate = drains["pgate"][0] + 0.6
    c.via2(x_pgate, N_TRACKS["pgate"])
    c.via2(x_pgate, P_TRACKS["pgate"])
    c.box("m3", x_pgate - 0.17, N_TRACKS["pgate"], x_pgate + 0.17, P_TRACKS["pgate"])

    # vg from the replica up to xsrc_vg's drain track
    x_vg = rep_cols[-1]
    c.via2(x_vg, REP_TRACKS["vg"])
    c.via2(x_vg, P_TRACKS["vg"])
    c.box("m3", x_vg - 0.17, REP_TRACKS["vg"], x_vg + 0.17, P_TRACKS["vg"])

    # filter resistor beside the pfet mirror, iref head first
    x_vsf = x_p_end + 0.4 + RES_GAP
    x_vsf_end = c.resistor(x_vsf, Y_VSF_RES, VSF_RES_W, VSF_RES_L)
    c.resistor_implants(x_vsf, Y_VSF_RES - VSF_RES_W / 2, x_vsf_end, Y_VSF_RES + VSF_RES_W / 2)
    x_iref = x_islands - 0.2
    c.via2(x_iref, N_TRACKS["iref"])
    c.box("m3", x_iref - 0.17, N_TRACKS["iref"], x_iref + 0.17, Y_VSF_RES + 0.17)
    c.box("m3", x_iref - 0.17, Y_VSF_RES - 0.17, x_vsf + 0.8, Y_VSF_RES + 0.17)
    drop(c, x_vsf + 0.8, Y_VSF_RES)

    # MIMs above the devices, bottom plates joined into one vss plane
    vg_w, vg_l = VG_CAP
    vsf_w, vsf_l = VSF_CAP
    x_vg_cap = X_DEVICES - 0.3
    x_vsf_cap = x_vg_cap + vg_w + MIM_GAP
    c.mim(x_vg_cap, Y_MIM, vg_w, vg_l)
    c.mim(x_vsf_cap, Y_MIM, vsf_w, vsf_l)
    c.box("m3", x_vg_cap + vg_w, Y_MIM - 0.14, x_vsf_cap, Y_MIM + vsf_l + 0.14)
    x_right = x_vsf_cap + vsf_w + 0.14

    # Top plates leave downwards on m4 to a via3 below the plate, because m3 of another
    # net must keep 1.34 um from the capm.
    y_exit = Y_MIM - 1.6
    x_vg_exit = x_vg_cap + 0.8
    c.box("m4", x_vg_exit - 0.3, y_exit - 0.17, x_vg_exit + 0.3, Y_MIM + 1.0)
    c.via3(x_vg_exit, y_exit)
    c.via2(x_vg_exit, P_TRACKS["vg"])
    c.box("m3", x_vg_exit - 0.17, P_TRACKS["vg"], x_vg_exit + 0.17, y_exit)

    x_vsf_exit = x_vsf_end - 1.0
    c.box("m4", x_vsf_exit - 0.3, y_exit - 0.17, x_vsf_exit + 0.3, Y_MIM + 1.0)
    c.via3(x_vsf_exit, y_exit)
    c.box("m3", x_vsf_exit - 0.17, Y_VSF_RES - 0.17, x_vsf_exit + 0.17, y_exit)
    drop(c, x_vsf_exit, Y_VSF_RES, side=-1)
    c.box("m3", x_vsf_exit, Y_VSF_PIN - 0.2, x_right, Y_VSF_PIN + 0.2)

    # substrate tap along the bottom, joined up the left edge to the bottom plates
    c.tap_strip(X_LEFT + IMPLANT, x_right, Y_TAP)
    c.via1(X_VSS, Y_TAP)
    c.via2(X_VSS, Y_TAP)
    c.box("m3", X_LEFT, Y_TAP - 0.17, X_VSS + 0.25, Y_MIM + 2.0)
    c.box("m3", X_LEFT, Y_MIM, x_vg_cap, Y_MIM + 2.0)

    # pins
    c.label("m2", "iref", X_LEFT + 0.3, N_TRACKS["iref"])
    for net in ("vg", "ibias_q", "ibias_i"):
        c.label("m2", net, X_LEFT + 0.3, P_TRACKS[net])
    c.label("m2", "vdd", X_LEFT + 0.3, Y_NTAP)
    c.label("m3", "vss", X_VSS, Y_MIM - 3.0)
    c.label("m3", "vsf", x_right - 0.3, Y_VSF_PIN)


def build(layout, top):
    draw(Canvas(layout, top))


if __name__ == "__main__":
    write(build, "bias", __doc__)
