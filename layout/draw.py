# Drawing primitives
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "met1_label": (68, 5), "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "via2": (69, 44), "met3": (70, 20),
    "rpm": (86, 20), "polyres": (66, 13),
}

CUT = 0.17
SOURCE_DRAIN = 0.45
PAD_GAP = 0.3
PAD = 0.33
TRACK = 0.3
STUB = 0.26
HEAD = 2.08


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.top.shapes(self.index["met1_label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    # cut rows
    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a box with a centred grid of square cuts."""
        columns = max(1, int((x2 - x1 - size) // (size + space) + 1 + 1e-6))
        rows = max(1, int((y2 - y1 - size) // (size + space) + 1 + 1e-6))
        x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(x0 + column * (size + space))
                y = snap(y0 + row * (size + space))
                self.box(layer, x, y, x + size, y + size)

    def licons(self, x1, y1, x2, y2):
        self.cuts("licon", x1, y1, x2, y2, CUT, 0.17)

    def mcons(self, x1, y1, x2, y2):
        self.cuts("mcon", x1, y1, x2, y2, CUT, 0.19)

    def via(self, x, y):
        """Via with met1 and met2 landing pads, centred on (x, y)."""
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def vstub(self, x, y1, y2):
        """Vertical met1 wire of stub width."""
        self.box("met1", x - STUB / 2, min(y1, y2) - 0.16, x + STUB / 2, max(y1, y2) + 0.16)

    def htrack(self, y, x1, x2):
        """Horizontal met2 track centred on y."""
        self.box("met2", min(x1, x2) - 0.16, y - TRACK / 2, max(x1, x2) + 0.16, y + TRACK / 2)

    # transistors
    def mos(self, x, y, width, length, fingers=1, pad="top", implant="nsdm", lvt=False, join=True):
        """Draw a MOS with shared diffusion and return its terminal places.

        pad is one side for every gate, or a list with one side (or None) for each gate. The
        result holds the centre of every source/drain column, the x range and pad bar y
        of every gate, and the diffusion's y range.
        """
        total = SOURCE_DRAIN * (fingers + 1) + length * fingers
        sides = pad if isinstance(pad, list) else [pad] * fingers
        self.box("diff", x, y, x + total, y + width)
        if implant:
            self.box(implant, x - 0.125, y - 0.125, x + total + 0.125, y + width + 0.125)
        columns, gates, bars = [], [], []
        for index in range(fingers + 1):
            left = x + index * (SOURCE_DRAIN + length)
            centre = left + SOURCE_DRAIN / 2
            columns.append(centre)
            self.licons(centre - 0.085, y + 0.06, centre + 0.085, y + width - 0.06)
            self.box("li1", centre - 0.085, y - 0.02, centre + 0.085, y + width + 0.02)
            if index < fingers:
                gates.append((left + SOURCE_DRAIN, left + SOURCE_DRAIN + length))

        # gates and pads
        for (left, right), side in zip(gates, sides):
            low, high, bar = y - 0.13, y + width + 0.13, None
            if side == "top":
                high = y + width + PAD_GAP + PAD
                bar = y + width + PAD_GAP + PAD / 2
            elif side == "bottom":
                low = y - PAD_GAP - PAD
                bar = y - PAD_GAP - PAD / 2
            self.box("poly", left, low, right, high)
            bars.append(bar)
            if bar is not None:
                self.licons(left + 0.08, bar - 0.085, right - 0.08, bar + 0.085)
                self.box("npc", left - 0.02, bar - 0.185, right + 0.02, bar + 0.185)
                if not join:
                    self.box("li1", left, bar - 0.085, right, bar + 0.085)
        if join and bars[0] is not None:
            self.box("li1", gates[0][0], bars[0] - 0.085, gates[-1][1], bars[0] + 0.085)
        if lvt:
            self.box("lvtn", x + SOURCE_DRAIN - 0.18, y - 0.18, x + total - SOURCE_DRAIN + 0.18, y + width + 0.18)
        return {"columns": columns, "gates": gates, "bars": bars, "pad": bars[0], "y": (y, y + width)}

    def column_met1(self, device, index):
        """Strap one source/drain column up to met1."""
        x = device["columns"][index]
        low, high = device["y"]
        self.mcons(x - 0.085, low + 0.03, x + 0.085, high - 0.03)
        self.box("met1", x - STUB / 2, low - 0.04, x + STUB / 2, high + 0.04)

    def gate_met1(self, device, x, gate=0):
        """Drop an mcon and a met1 pad on a gate bar at x."""
        y = device["bars"][gate]
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - STUB / 2, y - 0.145, x + STUB / 2, y + 0.145)

    def short(self, device, reach=None):
        """Tie a dummy's gate and columns together on li1, out to y = reach if given."""
        bar = device["pad"]
        first, last = device["columns"][0], device["columns"][-1]
        self.box("li1", first - 0.085, bar - 0.085, last + 0.085, bar + 0.085)
        for x in device["columns"]:
            low, high = device["y"]
            ends = [low, high, bar] + ([reach] if reach is not None else [])
            self.box("li1", x - 0.085, min(ends), x + 0.085, max(ends))

    def tap(self, x1, y1, x2, y2, kind="p"):
        """Tap strip with licons and li1."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.licons(x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
        self.box("li1", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)

    def poly_contact(self, x, y):
        """Poly pad with a licon, li1, mcon and a met1 landing, for a 0.15 um gate."""
        self.box("poly", x - 0.2, y - 0.185, x + 0.2, y + 0.185)
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li1", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - STUB / 2, y - 0.2, x + STUB / 2, y + 0.2)

    # poly resistors
    def implants(self, x1, y1, x2, y2):
        """Cover poly resistor poly with its implant, select and nitride cut layers."""
        grow = max(0.2, (1.27 - min(x2 - x1, y2 - y1)) / 2)
        self.box("rpm", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        self.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
        self.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)

    def resistor(self, x, y, width, length, vertical=True):
        """Draw a res_high_po as the kit does and return its two head boxes (low end first).

        The body runs from (x, y) for length along the resistor, the heads reach HEAD beyond it
        and hold 0.19 x 2.0 licon slots on a 0.71 pitch, with an mcon line on each slot. A
        vertical unit leaves its implants to the caller, so a row of units can share them.
        """
        slots = max(1, int((width - 0.18 + 0.52) / 0.71 + 1e-6))
        offset = (width - slots * 0.19 - (slots - 1) * 0.52) / 2
        heads = []
        if vertical:
            self.box("poly", x, y - HEAD, x + width, y + length + HEAD)
            self.box("polyres", x, y, x + width, y + length)
            for low, high in ((y - 2.0, y), (y + length, y + length + 2.0)):
                for index in range(slots):
                    left = x + offset + index * 0.71
                    self.box("licon", left, low, left + 0.19, high)
                    self.cuts("mcon", left + 0.01, low, left + 0.18, high, CUT, 0.19)
                head = (x, low - 0.08, x + width, high + 0.08)
                self.box("li1", *head)
                self.box("met1", *head)
                heads.append(head)
        else:
            self.box("poly", x - HEAD, y, x + length + HEAD, y + width)
            self.box("polyres", x, y, x + length, y + width)
            self.implants(x - HEAD, y, x + length + HEAD, y + width)
            for low, high in ((x - 2.0, x), (x + length, x + length + 2.0)):
                for index in range(slots):
                    bottom = y + offset + index * 0.71
                    self.box("licon", low, bottom, high, bottom + 0.19)
                    self.cuts("mcon", low, bottom + 0.01, high, bottom + 0.18, CUT, 0.19)
                head = (low - 0.08, y, high + 0.08, y + width)
                self.box("li1", *head)
                self.box("met1", *head)
                heads.append(head)
        return heads

    def save(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
