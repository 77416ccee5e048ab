import json
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
OUT = ROOT / "build/gds"
GRID = 0.005

# layer numbers from the kit's layer properties
LAYERS = {
    name: tuple(map(int, number.split("/")))
    for name, number in re.findall(r"<name>(\S+)</name>\s*<source>(\d+/\d+)</source>",
                                   (KIT / "tech/sg13g2.lyp").read_text())
}

# IHP SG13G2 layout rules (um)
STRIP = 0.16  # PCell contact column, Metal1
PAD = 0.29  # via landing, 0.05 beyond the via on every side
VIA = 0.19
TRACK = 0.29  # Metal2 and Metal3 wires, as wide as the via pads so that no notch forms
BAR = 0.30  # gate contact bar, 0.07 about the contact
CONTACT = 0.16


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One block's top cell, the kit PCells it places, and the shapes drawn between them."""

    def __init__(self, name):
        self.name = name
        self.top = gdstk.Cell(name)
        self.devices = {}  # PCell name: (kind, parameters)
        self.cells = {}  # PCell name: its gdstk cell
        self.placed = []  # (PCell name, origin, rotation)
        self.mosfets = []  # Mos placements, for wiring that reaches every device of a net

    # net only names the shape for the reader; the connections are LVS's to find
    def box(self, layer, x1, y1, x2, y2, net=None):
        key = LAYERS[layer]
        shape = gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))), (snap(max(x1, x2)), snap(max(y1, y2))),
                                layer=key[0], datatype=key[1])
        self.top.add(shape)

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def wire(self, layer, x1, y1, x2, y2, net, width=TRACK):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)

    def via(self, level, x, y, net):
        self.square(f"Metal{level}.drawing", x, y, PAD, net)
        self.square(f"Via{level}.drawing", x, y, VIA)
        self.square(f"Metal{level + 1}.drawing", x, y, PAD, net)

    def stack(self, x, y, net, upright=False):
        """Metal1 to Metal3 on a drain column; the pads are stretched to the minimum areas (M1.d, M2.d)."""
        self.box("Metal1.drawing", x - 0.16, y - PAD / 2, x + 0.16, y + PAD / 2, net)
        self.square("Via1.drawing", x, y, VIA)
        long, short = (PAD / 2, 0.25) if upright else (0.25, PAD / 2)
        self.box("Metal2.drawing", x - long, y - short, x + long, y + short, net)
        self.square("Via2.drawing", x, y, VIA)
        self.square("Metal3.drawing", x, y, PAD, net)

    def stub(self, x, y1, y2, net):
        """A vertical Metal1 strap from a gate bar."""
        self.box("Metal1.drawing", x - 0.13, min(y1, y2), x + 0.13, max(y1, y2), net)

    def tie(self, kind, x1, x2, y, net):
        """A substrate (ptap) or NWell (ntap) tie strip centred at height y."""
        self.box("Activ.drawing", x1, y - 0.2, x2, y + 0.2)
        if kind == "ptap":
            self.box("pSD.drawing", x1 - 0.03, y - 0.23, x2 + 0.03, y + 0.23)
        count = int((x2 - x1 - 0.3) // 0.4) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.2
        for index in range(count):
            self.square("Cont.drawing", start + index * 0.4, y, CONTACT)
        self.box("Metal1.drawing", x1, y - 0.2, x2, y + 0.2, net)

    def label(self, layer, x, y, net, port=True):
        """A port: pin box and text on the metal's pin purpose; other nets get a text only."""
        metal = LAYERS[f"{layer}.pin"] if port else LAYERS[f"{layer}.text"]
        if port:
            self.square(f"{layer}.pin", x, y, 0.2)
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=metal[0], texttype=metal[1]))

    def mos(self, *args):
        device = Mos(self, *args)
        self.mosfets.append(device)
        return device

    def pcell(self, kind, parameters, x, y, rotation=0):
        """A kit PCell of any kind (rppd, cmim, ...) with its origin at (x, y), turned by rotation degrees."""
        name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(parameters.items()))
        name = re.sub(r"[^A-Za-z0-9_]", "p", name)
        self.devices[name] = (kind, parameters)
        self.placed.append((name, (snap(x), snap(y)), rotation))
        return name

    def write(self):
        """Fetch the PCells through KLayout's Python, place them and write build/gds/NAME.gds."""
        folder = OUT / "devices"
        subprocess.run([os.environ["PYTHON_EXE"], str(ROOT / "layout/devices.py"), str(folder),
                        json.dumps(self.devices)], check=True)
        for name in self.devices:
            self.cells[name] = gdstk.read_gds(folder / f"{name}.gds").cells[0]
        for name, origin, rotation in self.placed:
            self.top.add(gdstk.Reference(self.cells[name], origin, rotation=math.radians(rotation)))

        library = gdstk.Library("gibrel", unit=1e-6, precision=1e-9)
        library.add(self.top, *self.cells.values())
        OUT.mkdir(parents=True, exist_ok=True)
        library.write_gds(OUT / f"{self.name}.gds")
        (x1, y1), (x2, y2) = self.top.bounding_box()
        print(f"{self.name}: {x2 - x1:.2f} x {y2 - y1:.2f} um")
        return OUT / f"{self.name}.gds"


class Mos:
    """One kit MOS PCell placed with its origin at (x, y); gates contacted on the side given."""

    def __init__(self, drawing, kind, w, l, ng, x, y, columns, gates, side):
        self.drawing = drawing
        self.name = drawing.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)
        self.x, self.y = snap(x), snap(y)
        self.height = snap(w / ng)
        pitch = l + 0.38
        self.columns = [snap(x + 0.15 + k * pitch) for k in range(ng + 1)]
        self.fingers = [snap(x + 0.34 + l / 2 + k * pitch) for k in range(ng)]
        self.nets, self.side, self.l = columns, side, l
        self.bottom, self.top = self.y, self.y + self.height
        edge = self.top if side == "top" else self.bottom
        sign = 1 if side == "top" else -1
        self.bar = edge + sign * 0.33  # gate bar centre
        for column, net in zip(self.columns, columns):
            drawing.box("Metal1.drawing", column - STRIP / 2, self.bottom, column + STRIP / 2, self.top, net)
        start = 0
        for index in range(1, ng + 1):
            if index == ng or gates[index] != gates[start]:
                self.gate_bar(self.fingers[start], self.fingers[index - 1], edge, sign, gates[start])
                start = index

    def gate_bar(self, first, last, edge, sign, net):
        reach = max(self.l / 2, 0.15)
        box = self.drawing.box
        box("GatPoly.drawing", first - reach, edge + sign * 0.11, last + reach, edge + sign * 0.48)
        for finger in self.fingers:
            if first <= finger <= last:
                self.drawing.square("Cont.drawing", finger, edge + sign * 0.33, CONTACT)
        box("Metal1.drawing", first - 0.16, edge + sign * 0.18, last + 0.16, edge + sign * 0.48, net)

    def column(self, net):
        return [x for x, name in zip(self.columns, self.nets) if name == net]

    def to_rail(self, net, rail):
        """Extend the columns of net to a rail at height rail."""
        for x in self.column(net):
            end = self.bottom if rail < self.bottom else self.top
            self.drawing.box("Metal1.drawing", x - STRIP / 2, end, x + STRIP / 2, rail, net)

    def slot(self):
        """A via height inside the active area, near the gate side for short devices."""
        if self.height < 0.6:
            return self.y + self.height / 2
        return self.top - 0.25 if self.side == "top" else self.bottom + 0.25
