# Drawing helpers of the layout scripts

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path += [f"{KIT}/libs.tech/klayout/python",
             f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev PCells

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "tgo": (44, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
          "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0)}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    """A layout with one top cell, drawn in um on the kit's layers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, name, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[name])).insert(db.DText(text, x, y))

    def cuts(self, name, x1, y1, x2, y2, size=0.19, pitch=0.48):
        """Fill a region with square cuts, centred, as many as fit."""
        count_x = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        count_y = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        start_x = snap((x1 + x2 - (count_x - 1) * pitch - size) / 2)
        start_y = snap((y1 + y2 - (count_y - 1) * pitch - size) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.box(name, x, y, x + size, y + size)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        print(f"wrote {path}")
