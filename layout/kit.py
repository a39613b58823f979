"""SKY130 layers, the rule values this layout draws to, and the shapes it is built from."""

import gdstk

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvntm": (125, 20), "hvi": (75, 20),
    "lvid": (81, 60), "npc": (95, 20), "rpm": (86, 20), "boundary": (235, 4),
    "met1.label": (68, 5), "met1.pin": (68, 16), "met2.label": (69, 5), "met2.pin": (69, 16),
    "met3.label": (70, 5), "met3.pin": (70, 16),
}

# rule values (um), with a little margin where a wider value costs nothing
CONTACT = 0.17          # licon and mcon
SD = 0.31               # source/drain column: licon plus 0.07 to each gate
POLY_ENDCAP = 0.13
POLY_SPACE = 0.21
HEAD = 0.33             # poly contact head, licon plus 0.08 all round
HEAD_GAP = 0.20         # head to diffusion, keeps the poly licon 0.235 off p diffusion
HEAD_STEP = 0.65        # next head level, npc boxes 0.27 apart
IMPLANT = 0.125         # nsdm and psdm around diffusion
NWELL = 0.18            # nwell around p diffusion and n tap
VT_ENCLOSURE = 0.18     # lvtn around the gate
HVI_ENCLOSURE = 0.18
STUB = 0.26             # met1 pad around via1, encloses it by 0.055
WIRE = 0.14             # met1 and met2 wire between pads
COLUMN = 0.23           # met1 over a column of mcons
TRACK = 0.28            # met2 track, encloses via2 by 0.04
TRACK_PITCH = 0.50
SPINE = 0.33            # met3 spine, encloses via2 by 0.065
SPINE_PITCH = 0.70


def snap(value):
    return round(round(value / GRID) * GRID, 6)


class Canvas:
    """A gdstk cell with rectangle helpers on named layers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=kind))

    def square(self, layer, cx, cy, size):
        cx, cy = snap(cx), snap(cy)
        self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, layer, text, x, y, half=0.07):
        self.rect(f"{layer}.pin", x - half, y - half, x + half, y + half)
        number, kind = LAYER[f"{layer}.label"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    # vias, each centred on (cx, cy)
    def mcon(self, cx, cy):
        cx, cy = snap(cx), snap(cy)
        self.square("mcon", cx, cy, CONTACT)
        self.rect("met1", cx - STUB / 2, cy - 0.145, cx + STUB / 2, cy + 0.145)

    def via1(self, cx, cy):
        cx, cy = snap(cx), snap(cy)
        self.square("via1", cx, cy, 0.15)
        self.rect("met1", cx - STUB / 2, cy - 0.16, cx + STUB / 2, cy + 0.16)
        self.rect("met2", cx - 0.16, cy - TRACK / 2, cx + 0.16, cy + TRACK / 2)

    def via2(self, cx, cy):
        cx, cy = snap(cx), snap(cy)
        self.square("via2", cx, cy, 0.20)
        self.rect("met2", cx - 0.185, cy - TRACK / 2, cx + 0.185, cy + TRACK / 2)
        self.rect("met3", cx - SPINE / 2, cy - 0.165, cx + SPINE / 2, cy + 0.165)

    def poly_contact(self, cx, cy):
        """Poly head with licon, li pad and mcon."""
        self.square("poly", cx, cy, HEAD)
        self.square("licon", cx, cy, CONTACT)
        self.square("npc", cx, cy, CONTACT + 0.2)
        self.rect("li", cx - 0.165, cy - 0.085, cx + 0.165, cy + 0.085)
