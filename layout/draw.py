"""Drawing primitives that every ammvec layout script imports: boxes on the kit's named layers,
cuts with their landing pads, contact columns, substrate taps, nfet strips, poly resistors and MIMs.

Each script places its own devices with these; nothing here routes or generates a block.
"""

import argparse
import os

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44), "nwell": (64, 20),
    "m1.label": (68, 5), "m2.label": (69, 5), "m3.label": (70, 5), "m4.label": (71, 5),
}

# Drawing rules
GRID = 0.005
LICON = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
GATE_GAP = 0.08
DIFF_END = 0.06
POLY_END = 0.13
IMPLANT = 0.125
M1_COLUMN = 0.26
CONTACT_MARGIN = 0.12
TAP_H = 0.35
HEAD = 2.08

def write(build, cell, description):
    """A layout script's command line: build(layout, top) draws the cell into a new layout,
    which is written to the GDS that -o names."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("-o", "--output", default=f"build/gds/{cell}.gds")
    path = parser.parse_args().output
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout, layout.create_cell(cell))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


def snap(value):
    return round(value / GRID) * GRID


def pitch_of(length):
    return length + 2 * GATE_GAP + LICON


class Canvas:
    """Boxes into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty box on {layer}")
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[metal + ".label"])).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # cuts with their landing pads

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.box("m3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        self.box("m4", x - 0.17, y - 0.17, x + 0.17, y + 0.17)

    def mcon(self, x, y):
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def poly_contact(self, x, y):
        """Licon on poly with its li; the caller draws the poly pad."""
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.17, y - 0.085, x + 0.17, y + 0.085)

    # contact arrays start on the grid, or their cuts come out a grid step too long or too close

    def contact_column(self, x, y0, y1, metal=None):
        """Licon and li up a diffusion column, with mcon and m1 over the metal span."""
        height = y1 - y0
        count = int((height - 2 * CONTACT_MARGIN - LICON) / LICON_PITCH + 1e-9) + 1
        start = snap(y0 + (height - (count - 1) * LICON_PITCH - LICON) / 2)
        for k in range(count):
            bottom = start + k * LICON_PITCH
            self.box("licon", x - 0.085, bottom, x + 0.085, bottom + LICON)
        self.box("li", x - 0.085, y0, x + 0.085, y1)
        m0, m1 = metal or (y0, y1)
        count = int((m1 - m0 - 2 * CONTACT_MARGIN - LICON) / MCON_PITCH + 1e-9) + 1
        start = snap(m0 + (m1 - m0 - (count - 1) * MCON_PITCH - LICON) / 2)
        for k in range(count):
            bottom = start + k * MCON_PITCH
            self.box("mcon", x - 0.085, bottom, x + 0.085, bottom + LICON)
        self.box("m1", x - M1_COLUMN / 2, m0, x + M1_COLUMN / 2, m1)

    def tap_strip(self, x0, x1, y, metal=True, implant="psdm"):
        """Substrate tap along x (an nwell tap with implant "nsdm", inside the caller's nwell),
        tied up to m1 along its length, or only to li where metal is false."""
        self.box("tap", x0, y - TAP_H / 2, x1, y + TAP_H / 2)
        self.box(implant, x0 - IMPLANT, y - TAP_H / 2 - IMPLANT, x1 + IMPLANT, y + TAP_H / 2 + IMPLANT)
        count = int((x1 - x0 - 2 * CONTACT_MARGIN - LICON) / LICON_PITCH + 1e-9) + 1
        start = snap(x0 + (x1 - x0 - (count - 1) * LICON_PITCH - LICON) / 2)
        for k in range(count):
            left = start + k * LICON_PITCH
            self.box("licon", left, y - 0.085, left + LICON, y + 0.085)
        if not metal:
            # li runs to both ends, so that the strips of abutting units merge
            self.box("li", x0, y - 0.085, x1, y + 0.085)
            return
        self.box("li", x0 + 0.04, y - 0.085, x1 - 0.04, y + 0.085)
        count = int((x1 - x0 - 2 * CONTACT_MARGIN - LICON) / MCON_PITCH + 1e-9) + 1
        start = snap(x0 + (x1 - x0 - (count - 1) * MCON_PITCH - LICON) / 2)
        for k in range(count):
            left = start + k * MCON_PITCH
            self.box("mcon", left, y - 0.085, left + LICON, y + 0.085)
        self.box("m1", x0, y - 0.145, x1, y + 0.145)

    def mos(self, x0, y0, width, length, columns, implant=True, metal=None):
        """MOS strip of columns - 1 gates; returns the column and gate centres.

        implant is True for an nfet's nsdm, "psdm" for a pfet's (the caller draws its nwell), or
        False where one implant covers several strips. metal maps a column index to the span of
        its m1, where that is shorter than the finger.
        """
        pitch = pitch_of(length)
        cols = [x0 + k * pitch for k in range(columns)]
        gates = [(a + b) / 2 for a, b in zip(cols, cols[1:])]
        half = LICON / 2 + DIFF_END
        self.box("diff", cols[0] - half, y0, cols[-1] + half, y0 + width)
        if implant:
            self.box("psdm" if implant == "psdm" else "nsdm", cols[0] - half - IMPLANT, y0 - IMPLANT, cols[-1] + half + IMPLANT, y0 + width + IMPLANT)
        for x in gates:
            self.box("poly", x - length / 2, y0 - POLY_END, x + length / 2, y0 + width + POLY_END)
        for k, x in enumerate(cols):
            self.contact_column(x, y0, y0 + width, (metal or {}).get(k))
        return cols, gates

    def gate_bar(self, gates, y_edge, side):
        """Poly bar joining every gate beyond one edge of a strip, contacted up to m1."""
        y = y_edge + side * (POLY_END + 0.215)
        self.box("poly", gates[0] - 0.165, y_edge + side * POLY_END, gates[-1] + 0.165, y + side * 0.165)
        for x in gates:
            self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li", gates[0] - 0.085, y - 0.165, gates[-1] + 0.085, y + 0.165)
        self.box("npc", gates[0] - 0.185, y - 0.185, gates[-1] + 0.185, y + 0.185)
        self.box("m1", gates[0] - 0.13, y - 0.16, gates[-1] + 0.13, y + 0.16)
        return y

    def resistor(self, x0, y, width, length):
        """res_high_po along x from x0, contacted up to m1 at both heads; returns its far end."""
        x1 = x0 + 2 * HEAD + length
        self.box("poly", x0, y - width / 2, x1, y + width / 2)
        self.box("polyres", x0 + HEAD, y - width / 2, x1 - HEAD, y + width / 2)
        slots = int((width - 2 * 0.265 - 0.19) / 0.71 + 1e-9) + 1
        first = snap(y - (slots - 1) * 0.71 / 2)
        for outer, inner, step in ((x0, x0 + HEAD, 1), (x1, x1 - HEAD, -1)):
            for k in range(slots):
                yc = first + k * 0.71
                self.box("licon", outer + step * 0.08, yc - 0.095, inner, yc + 0.095)
            self.box("li", outer, y - width / 2, inner + step * 0.08, y + width / 2)
            left, right = sorted((outer + step * 0.06, inner + step * 0.025))
            self.box("m1", left, y - width / 2 + 0.02, right, y + width / 2 - 0.02)
            nx = int((right - left - 2 * 0.06 - LICON) / MCON_PITCH + 1e-9) + 1
            ny = int((width - 0.04 - 2 * 0.06 - LICON) / MCON_PITCH + 1e-9) + 1
            sx = snap(left + (right - left - (nx - 1) * MCON_PITCH - LICON) / 2)
            sy = snap(y - ((ny - 1) * MCON_PITCH + LICON) / 2)
            for i in range(nx):
                for j in range(ny):
                    self.box("mcon", sx + i * MCON_PITCH, sy + j * MCON_PITCH,
                             sx + i * MCON_PITCH + LICON, sy + j * MCON_PITCH + LICON)
        return x1

    def resistor_implants(self, x0, y0, x1, y1):
        """npc, psdm and rpm over a group of poly resistors. rpm is kept at least 1.28 um on
        each side, because rpm.1a wants 1.27 um where the resistors are narrower."""
        self.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
        self.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
        xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
        half_x = max((x1 - x0) / 2 + 0.2, 0.64)
        half_y = max((y1 - y0) / 2 + 0.2, 0.64)
        self.box("rpm", xm - half_x, ym - half_y, xm + half_x, ym + half_y)

    def mim(self, x0, y0, width, length, tab=0.0, pitch=2.0):
        """cap_mim_m3_1 with its lower left corner at (x0, y0): the top plate on m4 over a via3
        array, the bottom plate on m3 around it, reaching tab um further left for a connection.
        Nothing may be drawn under the capm, which must not straddle lower layers."""
        self.box("capm", x0, y0, x0 + width, y0 + length)
        self.box("m3", x0 - 0.14 - tab, y0 - 0.14, x0 + width + 0.14, y0 + length + 0.14)
        self.box("m4", x0 + 0.3, y0 + 0.3, x0 + width - 0.3, y0 + length - 0.3)
        nx = int((width - 1.0) / pitch) + 1
        ny = int((length - 1.0) / pitch) + 1
        first_x = snap(x0 + (width - (nx - 1) * pitch) / 2)
        first_y = snap(y0 + (length - (ny - 1) * pitch) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = first_x + i * pitch, first_y + j * pitch
                self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def resistor_up(self, x, y0, width, length):
        """res_high_po along y from y0, centred on x, contacted up to m1 at both heads; returns its far end."""
        y1 = y0 + 2 * HEAD + length
        self.box("poly", x - width / 2, y0, x + width / 2, y1)
        self.box("polyres", x - width / 2, y0 + HEAD, x + width / 2, y1 - HEAD)
        slots = int((width - 2 * 0.265 - 0.19) / 0.71 + 1e-9) + 1
        first = snap(x - (slots - 1) * 0.71 / 2)
        for outer, inner, step in ((y0, y0 + HEAD, 1), (y1, y1 - HEAD, -1)):
            for k in range(slots):
                xc = first + k * 0.71
                self.box("licon", xc - 0.095, outer + step * 0.08, xc + 0.095, inner)
            self.box("li", x - width / 2, outer, x + width / 2, inner + step * 0.08)
            low, high = sorted((outer + step * 0.06, inner + step * 0.025))
            self.box("m1", x - width / 2 + 0.02, low, x + width / 2 - 0.02, high)
            nx = int((width - 0.04 - 2 * 0.06 - LICON) / MCON_PITCH + 1e-9) + 1
            ny = int((high - low - 2 * 0.06 - LICON) / MCON_PITCH + 1e-9) + 1
            sx = snap(x - ((nx - 1) * MCON_PITCH + LICON) / 2)
            sy = snap(low + (high - low - (ny - 1) * MCON_PITCH - LICON) / 2)
            for i in range(nx):
                for j in range(ny):
                    self.box("mcon", sx + i * MCON_PITCH, sy + j * MCON_PITCH,
                             sx + i * MCON_PITCH + LICON, sy + j * MCON_PITCH + LICON)
        return y1
