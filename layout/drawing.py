# Drawing helpers for the klayout.db layout scripts

import os
import sys
import time
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
klayout_path = os.environ.get("KLAYOUT_PATH", str(KIT / "libs.tech/klayout"))
sys.path += [klayout_path + "/python", klayout_path + "/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0), "TM2": (134, 0),
    "NWell": (31, 0), "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5"]
CUTS = ["V1", "V2", "V3", "V4"]
CUT_SIDE = {"V1": 0.19, "V2": 0.19, "V3": 0.19, "V4": 0.19, "TV1": 0.42, "TV2": 0.9, "Cont": 0.16}

# npn13G2 terminals from its centre: collector and base strips on Metal1, emitter pad on Metal2
COLLECTOR, BASE = 1.13, -1.14


class Drawing:
    """One top cell and the kit cells placed in it; every coordinate is in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.library = None
        self.copied = {}

    def rect(self, name, x1, y1, x2, y2):
        shapes = self.top.shapes(self.layout.layer(*LAYERS[name]))
        shapes.insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    # Wires end 0.145 past their end points, so a via there is enclosed by 0.05 along the wire.
    def hwire(self, name, x1, x2, y, width=0.2):
        self.rect(name, min(x1, x2) - 0.145, y - width / 2, max(x1, x2) + 0.145, y + width / 2)

    def vwire(self, name, x, y1, y2, width=0.2):
        self.rect(name, x - width / 2, min(y1, y2) - 0.145, x + width / 2, max(y1, y2) + 0.145)

    def cut(self, name, x, y):
        half = CUT_SIDE[name] / 2
        self.rect(name, x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high at one point, with pads on the metals between."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            self.cut(CUTS[level], x, y)
        for level in range(first + 1, last):
            self.rect(METALS[level], x - 0.145, y - 0.25, x + 0.145, y + 0.25)

    def label(self, name, text, x, y):
        number = LAYERS[name][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, cell, x, y, angle=0, mirror=False):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, angle, mirror, x, y)))

    def pcell(self, name, **params):
        return self.layout.create_cell(name, "SG13_dev", params)

    def kit_cell(self, name):
        """A cell copied from the kit's own library, sg13g2_pr.gds."""
        if name not in self.copied:
            if self.library is None:
                self.library = db.Layout()
                self.library.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
            self.copied[name] = self.layout.create_cell(name)
            self.copied[name].copy_tree(self.library.cell(name))
        return self.copied[name]

    def mim(self, x, y, side):
        """A cmim with its MIM from (x, y): bottom plate on Metal5, top plate on TopMetal1."""
        self.place(self.pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)

    def npn(self, x, y, angle=0):
        """An npn13G2 from the kit library, with Via1 pairs and Metal2 bars on its collector and base strips."""
        self.place(self.kit_cell("npn13G2"), x, y, angle)
        for offset in (COLLECTOR, BASE):
            self.cut("V1", x - 0.3, y + offset)
            self.cut("V1", x + 0.3, y + offset)
            self.rect("M2", x - 0.45, y + offset - 0.1, x + 0.45, y + offset + 0.1)

    def resistor(self, kind, width, length, x, y, angle=0):
        """A vertical rppd or rhigh, body centred on x, its lower contact centred on y. Returns the upper contact's y.
        At angle 90 it runs left from x, its first contact centred on x at height y; returns the far contact's x."""
        cell = self.pcell(kind, w=f"{width}u", l=f"{length}u", b="0", ps="0.18u")
        if angle == 90:
            self.place(cell, round(x - 0.28, 3), round(y - width / 2, 3), 90)
            return round(x - length - 0.56, 3)
        self.place(cell, round(x - width / 2, 3), round(y + 0.28, 3))
        return round(y + length + 0.56, 3)

    def mos(self, kind, width, length, fingers, x, y, gate_up, shift=0.0, pad=0.15):
        """A MOSFET with its active from (x, y), and a poly bar joining its gates with one contact above or below,
        shift from the first gate. Returns the x of its source and drain strips and the contact's point."""
        self.place(self.pcell(kind, w=f"{width}u", l=f"{length}u", ng=str(fingers)), x, y)
        pitch = round(length + 0.38, 3)
        width = round(width / fingers, 3)
        strips = [round(x + 0.15 + n * pitch, 3) for n in range(fingers + 1)]
        gates = [round(strip + pitch / 2, 3) for strip in strips[:-1]]
        bar = (y + width + 0.18, y + width + 0.6) if gate_up else (y - 0.6, y - 0.18)
        centre = round((bar[0] + bar[1]) / 2, 3)
        gate = round(gates[0] + shift, 3)
        self.rect("GatPoly", min(gates[0] - length / 2, gate - 0.17), bar[0], max(gates[-1] + length / 2, gate + 0.17), bar[1])
        self.rect("Cont", gate - 0.08, centre - 0.08, gate + 0.08, centre + 0.08)
        self.rect("M1", gate - 0.15, centre - pad, gate + 0.15, centre + pad)
        return strips, (gate, centre)

    def strip_via(self, x, y):
        """Via1 on a 0.16 um source or drain strip, with the Metal1 widened around it."""
        self.rect("M1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.cut("V1", x, y)

    def write(self, started):
        out = ROOT / f"build/layout/{self.name}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out))
        print(f"wrote {out.relative_to(ROOT)} in {time.time() - started:.1f} s")
        return out
