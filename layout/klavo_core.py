#!/usr/bin/env python3
"""klavo_core layout: four klavo_gm instances, the klavo_cap array and their trunks."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

# Under `klayout -zz -r` (KLAVO_PCELLS set) this file only instantiates the kit's PCells.
pya = None
if os.environ.get("KLAVO_PCELLS"):
    import pya

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GDS = BUILD / "klavo_core.gds"
PCELL_GDS = BUILD / "pcells.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["via1", "via2", "via3", "via4"]

# device sizes, as in cells/klavo_gm.spice and cells/klavo_cap.spice
INVERTERS = {  # name: (width, fingers, input bus, output bus)
    "x1": (7.5, 4, "inp", "outn"), "x2": (7.5, 4, "inn", "outp"),
    "x3": (3.75, 2, "outp", "outp"), "x6": (3.75, 2, "outn", "outn"),
    "x4": (5.25, 2, "outp", "outn"), "x5": (5.25, 2, "outn", "outp"),
}
ROW = ["x3", "x4", "x1", "x2", "x5", "x6"]  # left half mirrors the right
PSEUDO_L = 36.0
CIN = 20.35
CUNIT = 12.9
UNITS = {"ap": 10, "an": 10, "bp": 56, "bn": 56}

# the PCell variants, each written once by klayout
PCELLS = {
    "nmos_7.5_3_4": ("nmos", {"w": "7.5u", "l": "3u", "ng": 4}),
    "nmos_3.75_3_2": ("nmos", {"w": "3.75u", "l": "3u", "ng": 2}),
    "nmos_5.25_3_2": ("nmos", {"w": "5.25u", "l": "3u", "ng": 2}),
    "pmos_7.5_1_4": ("pmos", {"w": "7.5u", "l": "1u", "ng": 4}),
    "pmos_3.75_1_2": ("pmos", {"w": "3.75u", "l": "1u", "ng": 2}),
    "pmos_5.25_1_2": ("pmos", {"w": "5.25u", "l": "1u", "ng": 2}),
    "nmos_dummy": ("nmos", {"w": "1.875u", "l": "3u", "ng": 1}),
    "pmos_dummy": ("pmos", {"w": "1.875u", "l": "1u", "ng": 1}),
    "nmos_pseudo": ("nmos", {"w": "0.3u", "l": f"{PSEUDO_L:g}u", "ng": 1}),
    "pmos_pseudo": ("pmos", {"w": "0.3u", "l": f"{PSEUDO_L:g}u", "ng": 1}),
    "nmos_settle": ("nmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "nmos_switch": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
    "pmos_switch": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": 1}),
    "pmos_inverter": ("pmos", {"w": "0.6u", "l": "0.13u", "ng": 1}),
    "cmim_gate": ("cmim", {"w": f"{CIN}u", "l": f"{CIN}u"}),
    "cmim_unit": ("cmim", {"w": f"{CUNIT}u", "l": f"{CUNIT}u"}),
}


def write_pcells(path, pcells, taps):
    """Runs inside klayout: every PCell variant as a top cell of one GDS."""
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    for name, (device, params) in pcells.items():
        variant = layout.create_cell(device, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"the kit has no PCell {device}")
        holder = layout.create_cell(name)
        holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        holder.flatten(True)
    for name, length, height in taps:
        device = "ptap1" if name.startswith("ptap") else "ntap1"
        variant = layout.create_cell(device, "SG13_dev", {"w": f"{length:g}u", "l": f"{height:g}u"})
        holder = layout.create_cell(name)
        holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        holder.flatten(True)
    layout.write(str(path))


# substrate and well ties: (name, length, height)
GM_WIDTH = 6 * 48.0
END = 9.0
TAPS = [("ptap_row", GM_WIDTH + 2 * END - 1.0, 0.5), ("ntap_row", GM_WIDTH + 2 * END - 2.0, 1.0),
        ("ntap_pseudo", 37.0, 1.0)]


if pya is not None and __name__ == "__main__":
    spec = json.loads(Path(os.environ["KLAVO_PCELL_SPEC"]).read_text())
    write_pcells(Path(os.environ["KLAVO_PCELLS"]), spec["pcells"], spec["taps"])
    sys.exit(0)

import gdstk  # noqa: E402


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """A cell and a mirror transform for the slice being drawn."""

    def __init__(self, cell, x0=0.0, y0=0.0, mirror=False, width=0.0):
        self.cell, self.x0, self.y0, self.mirror, self.width = cell, x0, y0, mirror, width

    def x(self, x):
        return self.x0 + (self.width - x if self.mirror else x)

    def rect(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((self.x(x0), self.x(x1)))
        ya, yb = sorted((self.y0 + y0, self.y0 + y1))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(xa), snap(ya)), (snap(xb), snap(yb)), layer=number, datatype=datatype))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(self, device, x, y):
        """A PCell with its active area's lower left corner at (x, y)."""
        if self.mirror:
            reference = gdstk.Reference(device, (snap(self.x(x)), snap(self.y0 + y)), rotation=math.pi,
                                        x_reflection=True)
        else:
            reference = gdstk.Reference(device, (snap(self.x(x)), snap(self.y0 + y)))
        self.cell.add(reference)

    def stack(self, x, y, low, high):
        """Vias from metal `low` to metal `high` (1 to 5) at one point, with 0.4 um pads."""
        for level in range(low, high + 1):
            self.box(METALS[level - 1], x, y, 0.4)
        for level in range(low, high):
            self.box(CUTS[level - 1], x, y, 0.19)

    def poly_contact(self, x, y):
        self.box("poly", x, y, 0.3, 0.36)
        self.box("cont", x, y, 0.16)
        self.box("m1", x, y, 0.32)

    def top_via(self, x, y):
        """TopMetal1 down to Metal5."""
        self.box("topvia1", x, y, 0.42)
        self.box("m5", x, y, 0.62)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.add(gdstk.Label(text, (snap(self.x(x)), snap(self.y0 + y)), layer=number, texttype=25))


def strip_x(device_x, length, index):
    """Centre of source/drain strip `index` of a PCell MOS placed at device_x."""
    return device_x + 0.15 + index * (length + 0.38)


def finger_span(device_x, length, fingers):
    return device_x + 0.34, device_x + 0.34 + (fingers - 1) * (length + 0.38) + length


# ---- klavo_gm: one slice per floating-gate inverter

BAND = 50.0          # device band between the two capacitor rows
SLICE = 48.0
# A gate's two plates sit 2.8 um apart on Metal5, because at 0.8 um each input
# plate coupled about 1.2 fF to its bias plate, 38 fF on each side of A.
CAP_A, CAP_B = 1.0, 25.35
MIM_EDGE = 0.6       # Metal5 beyond the MIM
X_GATE = 9.0         # gate via stacks
X_OUT = 12.6
X_IN = 33.0
X_PLATE = 5.5
# The signal buses sit 3 um apart, because at 1.2 um they coupled A+ to A- by 0.1 pF.
BUS_DEPTH = {"vbn": 11.45, "vprn": 12.65, "vprnc": 13.85, "settle": 15.05, "inp": 17.4, "inn": 20.4,
             "outp": 23.4, "outn": 26.4, "settle_b": 28.8, "vprpc": 30.0, "vprp": 31.2, "vbp": 32.4}
BUS_WIDTH = 0.4
# the n-well of the XRNC devices, on vbn, under the top bias buses
VBN_WELL = (BAND - 13.5, BAND - 10.4)


def bus_y(name):
    return BAND - BUS_DEPTH[name]


def m2_line(canvas, x, y0, y1):
    canvas.rect("m2", x - 0.15, min(y0, y1) - 0.15, x + 0.15, max(y0, y1) + 0.15)


def m2_to_bus(canvas, x, y, bus):
    """An M2 drop from a Via1 at (x, y) to a Via2 on an M3 bus."""
    canvas.box("via1", x, y, 0.19)
    canvas.box("m1", x, y, 0.3)
    m2_line(canvas, x, y, bus_y(bus))
    canvas.box("via2", x, bus_y(bus), 0.19)


def m4_to_bus(canvas, x, y, bus):
    """An M4 line from a plate tab's Via4 at (x, y) to a Via3 on an M3 bus."""
    canvas.rect("m4", x - 0.2, min(y, bus_y(bus)) - 0.2, x + 0.2, max(y, bus_y(bus)) + 0.2)
    canvas.box("via3", x, bus_y(bus), 0.19)


def plate_tab(canvas, x, y_edge, direction):
    """A Metal5 tab off a bottom plate with a Via4 in it."""
    canvas.rect("m5", x - 0.3, y_edge, x + 0.3, y_edge + direction * 1.0)
    canvas.box("via4", x, y_edge + direction * 0.6, 0.19)


def draw_slice(canvas, devices, inverter):
    width, fingers, bus_in, bus_out = INVERTERS[inverter]
    height = width / fingers
    nmos = devices[f"nmos_{width:g}_3_{fingers}"]
    pmos = devices[f"pmos_{width:g}_1_{fingers}"]
    top = BAND

    # capacitor rows: CBN and CIN on gn above, CBP and CIP on gp below
    for x in (CAP_A, CAP_B):
        canvas.place(devices["cmim_gate"], x, top + MIM_EDGE)
        canvas.place(devices["cmim_gate"], x, -MIM_EDGE - CIN)
    for y0 in (top + MIM_EDGE, -MIM_EDGE - CIN):
        canvas.rect("tm1", CAP_A + CIN - 0.15, y0 + 0.095, CAP_B + 0.15, y0 + CIN - 0.095)

    # gate stacks: TopMetal1 tab, TopVia1, Metal5 to Metal1
    for y_stack, y_plate in ((top - 2.0, top + 0.8), (2.0, -0.8)):
        canvas.rect("tm1", X_GATE - 0.82, min(y_stack, y_plate) - (0.82 if y_stack < y_plate else 0),
                    X_GATE + 0.82, max(y_stack, y_plate) + (0.82 if y_stack > y_plate else 0))
        canvas.top_via(X_GATE, y_stack)
        canvas.stack(X_GATE, y_stack, 1, 5)
        canvas.rect("m1", 2.3, y_stack - 0.15, 19.3, y_stack + 0.15)

    # bottom plates: bias plates and input plates to their buses
    plate_tab(canvas, X_PLATE, top, -1)
    m4_to_bus(canvas, X_PLATE, top - 0.6, "vbn")
    plate_tab(canvas, X_PLATE, 0.0, 1)
    m4_to_bus(canvas, X_PLATE, 0.6, "vbp")
    # The input plates are joined on Metal5 rather than Metal4, because the riser
    # crosses every pseudo-resistor gate and the higher layer takes about 4 fF off A.
    canvas.rect("m5", X_IN - 0.3, 0.0, X_IN + 0.3, top)
    canvas.box("via4", X_IN, bus_y(bus_in), 0.19)
    canvas.box("m4", X_IN, bus_y(bus_in), 0.4)
    canvas.box("via3", X_IN, bus_y(bus_in), 0.19)

    # inverter NMOS: gate strap above, sources down to the ptap row, drains on M2
    active_top = top - 4.02
    canvas.place(nmos, 4.0, active_top - height)
    left, right = finger_span(4.0, 3.0, fingers)
    canvas.rect("poly", left, active_top + 0.18, max(right, X_GATE + 0.2), active_top + 0.52)
    canvas.poly_contact(X_GATE, active_top + 0.35)
    canvas.rect("m1", X_GATE - 0.1, active_top + 0.35, X_GATE + 0.1, top - 2.0)
    drains = []
    for index in range(fingers + 1):
        x = strip_x(4.0, 3.0, index)
        if index % 2 == 0:
            canvas.rect("m1", x - 0.08, top - 8.0, x + 0.08, active_top - height)
        else:
            canvas.box("m1", x, active_top - height / 2, 0.25, 0.35)
            canvas.box("via1", x, active_top - height / 2, 0.19)
            drains.append(x)
    y_drain_n = active_top - height / 2
    canvas.rect("m2", min(drains) - 0.15, y_drain_n - 0.15, max(drains + [X_OUT]) + 0.15, y_drain_n + 0.15)

    # settle switch on gn
    canvas.place(devices["nmos_settle"], 19.0, top - 5.02)
    canvas.rect("m1", 19.07, top - 4.02, 19.23, top - 1.85)
    canvas.rect("m1", 19.58, top - 4.6, 20.35, top - 4.3)
    m2_to_bus(canvas, 20.2, top - 4.45, "vbn")
    canvas.rect("poly", 19.255, top - 5.54, 19.555, top - 5.18)
    canvas.box("cont", 19.405, top - 5.37, 0.16)
    canvas.box("m1", 19.405, top - 5.37, 0.32)
    m2_to_bus(canvas, 19.4, top - 5.37, "settle")

    # NMOS pseudo-resistor: drain on gn, source on vbn, gate on vprn
    canvas.place(devices["nmos_pseudo"], 2.0, top - 9.9)
    canvas.rect("m1", 2.07, top - 9.9, 2.75, top - 9.6)
    canvas.box("via1", 2.5, top - 9.75, 0.19)
    canvas.box("via1", 2.5, top - 2.0, 0.19)
    canvas.rect("m1", 38.45, top - 9.9, 39.05, top - 9.6)
    m2_to_bus(canvas, 38.9, top - 9.75, "vbn")
    canvas.rect("poly", 29.85, top - 10.42, 30.15, top - 10.06)
    canvas.box("cont", 30.0, top - 10.25, 0.16)
    canvas.box("m1", 30.0, top - 10.25, 0.32)
    m2_to_bus(canvas, 30.0, top - 10.25, "vprn")

    # PMOS pseudo-resistor in the vbn well: drain on gn, source and well on vbn, gate on vprnc
    canvas.place(devices["pmos_pseudo"], 2.0, top - 11.1)
    canvas.rect("m1", 2.07, top - 11.1, 2.75, top - 10.8)
    canvas.box("via1", 2.5, top - 10.95, 0.19)
    m2_line(canvas, 2.5, top - 10.95, top - 2.0)
    canvas.rect("m1", 38.45, top - 11.1, 39.05, top - 10.8)
    canvas.box("via1", 38.9, top - 10.95, 0.19)
    canvas.place(devices["ntap_pseudo"], 2.5, top - 13.0)
    canvas.box("via1", 38.9, top - 12.5, 0.19)
    m2_line(canvas, 38.9, top - 12.5, top - 9.75)
    canvas.rect("poly", 25.85, top - 11.62, 26.15, top - 11.26)
    canvas.box("cont", 26.0, top - 11.44, 0.16)
    canvas.box("m1", 26.0, top - 11.44, 0.32)
    m2_to_bus(canvas, 26.0, top - 11.44, "vprnc")

    # inverter PMOS: gate strap below, sources up to the ntap row, drains on M2
    active_bottom = 4.02
    canvas.place(pmos, 4.0, active_bottom)
    left, right = finger_span(4.0, 1.0, fingers)
    canvas.rect("poly", left, active_bottom - 0.52, max(right, X_GATE + 0.2), active_bottom - 0.18)
    canvas.poly_contact(X_GATE, active_bottom - 0.35)
    canvas.rect("m1", X_GATE - 0.1, 2.0, X_GATE + 0.1, active_bottom - 0.35)
    drains = []
    for index in range(fingers + 1):
        x = strip_x(4.0, 1.0, index)
        if index % 2 == 0:
            canvas.rect("m1", x - 0.08, active_bottom + height, x + 0.08, 8.0)
        else:
            canvas.box("m1", x, active_bottom + height / 2, 0.25, 0.35)
            canvas.box("via1", x, active_bottom + height / 2, 0.19)
            drains.append(x)
    y_drain_p = active_bottom + height / 2
    canvas.rect("m2", min(drains) - 0.15, y_drain_p - 0.15, max(drains + [X_OUT]) + 0.15, y_drain_p + 0.15)
    m2_line(canvas, X_OUT, y_drain_p, y_drain_n)
    canvas.box("via2", X_OUT, bus_y(bus_out), 0.19)

    # settle switch on gp, PMOS half
    canvas.place(devices["pmos_switch"], 19.0, 4.02)
    canvas.rect("m1", 19.07, 1.85, 19.23, 4.02)
    canvas.rect("m1", 19.58, 4.02, 20.35, 4.32)
    m2_to_bus(canvas, 20.2, 4.17, "vbp")
    canvas.rect("poly", 19.255, 4.48, 19.555, 4.92)
    canvas.box("cont", 19.405, 4.72, 0.16)
    canvas.box("m1", 19.405, 4.72, 0.32)
    m2_to_bus(canvas, 19.4, 4.72, "settle_b")

    # PMOS pseudo-resistor in the vbp well, with its tie
    canvas.place(devices["pmos_pseudo"], 2.0, 12.1)
    canvas.rect("m1", 2.07, 12.1, 2.75, 12.4)
    canvas.box("via1", 2.5, 12.25, 0.19)
    canvas.rect("m1", 38.45, 12.1, 39.05, 12.4)
    m2_to_bus(canvas, 38.9, 12.25, "vbp")
    canvas.place(devices["ntap_pseudo"], 2.5, 13.7)
    canvas.box("via1", 38.9, 14.2, 0.19)
    canvas.rect("poly", 29.85, 12.56, 30.15, 12.92)
    canvas.box("cont", 30.0, 12.75, 0.16)
    canvas.box("m1", 30.0, 12.75, 0.32)
    m2_to_bus(canvas, 30.0, 12.75, "vprp")

    # settle switch on gp, NMOS half
    canvas.place(devices["nmos_switch"], 1.4, 16.2)
    canvas.rect("m1", 0.85, 16.2, 1.63, 16.5)
    m2_to_bus(canvas, 1.0, 16.35, "vbp")
    canvas.rect("m1", 1.98, 16.2, 2.65, 16.5)
    canvas.box("via1", 2.5, 16.35, 0.19)
    canvas.box("via1", 2.5, 2.0, 0.19)
    canvas.rect("poly", 1.655, 16.66, 1.955, 17.1)
    canvas.box("cont", 1.805, 16.94, 0.16)
    canvas.box("m1", 1.805, 16.94, 0.32)
    m2_to_bus(canvas, 1.8, 16.94, "settle")

    # NMOS pseudo-resistor above the ptap row: drain on gp, source on vbp, gate on vprpc
    canvas.place(devices["nmos_pseudo"], 2.0, 19.1)
    canvas.rect("m1", 2.07, 19.1, 2.75, 19.4)
    canvas.box("via1", 2.5, 19.25, 0.19)
    m2_line(canvas, 2.5, 2.0, 19.25)
    canvas.rect("m1", 38.45, 19.1, 39.05, 19.4)
    canvas.box("via1", 38.9, 19.25, 0.19)
    m2_line(canvas, 38.9, 12.25, 19.25)
    canvas.rect("poly", 25.85, 19.57, 26.15, 19.93)
    canvas.box("cont", 26.0, 19.75, 0.16)
    canvas.box("m1", 26.0, 19.75, 0.32)
    m2_to_bus(canvas, 26.0, 19.75, "vprpc")


def draw_end(canvas, devices, settle_inverter):
    """Row-end dummies, the link between the two ptap rows and, on the left, the settle inverter."""
    top = BAND

    # dummy NMOS and PMOS, every terminal on its rail
    canvas.place(devices["nmos_dummy"], -4.5, top - 4.02 - 1.875)
    for index in (0, 1):
        x = strip_x(-4.5, 3.0, index)
        canvas.rect("m1", x - 0.08, top - 8.0, x + 0.08, top - 4.02)
    canvas.rect("poly", -4.16, top - 6.42, -1.16, top - 5.9)
    canvas.box("cont", -2.66, top - 6.24, 0.16)
    canvas.rect("m1", -2.82, top - 8.0, -2.5, top - 6.08)
    canvas.place(devices["pmos_dummy"], -3.5, 4.02)
    for index in (0, 1):
        x = strip_x(-3.5, 1.0, index)
        canvas.rect("m1", x - 0.08, 4.02, x + 0.08, 8.0)
    canvas.rect("poly", -3.16, 6.0, -2.16, 6.42)
    canvas.box("cont", -2.66, 6.24, 0.16)
    canvas.rect("m1", -2.82, 6.08, -2.5, 8.0)

    # the two ptap rows
    canvas.box("via1", -0.5, top - 8.05, 0.19)
    canvas.box("via1", -0.5, 18.25, 0.19)
    m2_line(canvas, -0.5, 18.25, top - 8.05)

    if not settle_inverter:
        return

    # settle inverter: settle in, settle_b out
    canvas.place(devices["pmos_inverter"], -8.0, 5.0)
    canvas.rect("m1", -7.93, 5.0, -7.77, 8.0)
    canvas.rect("m1", -7.42, 5.15, -6.55, 5.45)
    canvas.box("via1", -6.7, 5.3, 0.19)
    canvas.rect("poly", -7.745, 4.46, -7.445, 4.84)
    canvas.box("cont", -7.595, 4.65, 0.16)
    canvas.box("m1", -7.595, 4.65, 0.32)
    canvas.box("via1", -7.6, 4.65, 0.19)
    canvas.place(devices["nmos_switch"], -8.0, 16.2)
    canvas.rect("m1", -7.93, 16.2, -7.77, 18.2)
    canvas.rect("m1", -7.42, 16.2, -6.55, 16.5)
    canvas.box("via1", -6.7, 16.35, 0.19)
    canvas.rect("poly", -7.745, 15.66, -7.445, 16.04)
    canvas.box("cont", -7.595, 15.85, 0.16)
    canvas.box("m1", -7.595, 15.85, 0.32)
    canvas.box("via1", -7.6, 15.85, 0.19)
    m2_line(canvas, -6.7, 5.3, bus_y("settle_b"))
    canvas.box("via2", -6.7, bus_y("settle_b"), 0.19)
    m2_line(canvas, -7.6, 4.65, bus_y("settle"))
    canvas.box("via2", -7.6, bus_y("settle"), 0.19)


def draw_gm(library, devices, labels=True):
    cell = library.new_cell("klavo_gm")
    whole = Canvas(cell)
    left, right = -END, GM_WIDTH + END

    for index, inverter in enumerate(ROW):
        draw_slice(Canvas(cell, index * SLICE, 0.0, mirror=index >= 3, width=SLICE), devices, inverter)
    draw_end(Canvas(cell), devices, settle_inverter=True)
    draw_end(Canvas(cell, GM_WIDTH, 0.0, mirror=True, width=0.0), devices, settle_inverter=False)

    # rails, wells and buses across the cell
    whole.place(devices["ptap_row"], left + 0.5, BAND - 8.3)
    whole.place(devices["ptap_row"], left + 0.5, 18.0)
    whole.place(devices["ntap_row"], left + 1.0, 7.8)
    whole.rect("nwell", left + 0.5, 3.0, right - 0.5, 9.2)
    whole.rect("nwell", 1.2, 11.5, GM_WIDTH - 1.2, 15.3)
    whole.rect("nwell", 1.2, VBN_WELL[0], GM_WIDTH - 1.2, VBN_WELL[1])
    # each signal bus ends at the last slice that taps it
    reach = {name: right for name in BUS_DEPTH}
    for name in ("inp", "inn", "outp", "outn"):
        slices = [index for index, inverter in enumerate(ROW) if name in INVERTERS[inverter][2:]]
        reach[name] = max(index * SLICE + (SLICE - X_OUT if index >= 3 else X_IN) for index in slices) + 1.0
    for name in BUS_DEPTH:
        whole.rect("m3", left, bus_y(name) - BUS_WIDTH / 2, reach[name], bus_y(name) + BUS_WIDTH / 2)
        if labels:
            whole.label("m3", name, left + 0.5, bus_y(name))
    if labels:
        whole.label("m1", "vss", left + 2.0, BAND - 8.05)
        whole.label("m1", "vdd", left + 2.0, 8.3)
    return cell


# ---- klavo_cap: common-centroid array of equal units with a ring of dummies

PITCH = 15.0
ACTIVE_ROWS, ACTIVE_COLUMNS = 15, 10
JUNCTIONS = (30.0, 120.0, 210.0)  # collector stacks down to the trunks, in the array's y
LINES = (2.0, 8.9)           # TopMetal2 lines over a row: its first and second net
COLLECTORS = {"vss": 182.0, "bp": 186.0, "bn": 190.0, "ap": 194.0, "an": 198.0}


def unit_net(row, column):
    """The net of an active unit; every net is point-symmetric about the array's centre.

    The B rows hold one net each, so that unlike plates meet only across a row
    boundary, and the first two units of the two outer rows are dummies,
    which trim C_B by four units. The two rows either side of the middle share A between
    its two sides, and the middle row is dummies.
    """
    last_row, last_column = ACTIVE_ROWS - 1, ACTIVE_COLUMNS - 1
    if row > last_row // 2:
        return unit_net(last_row - row, last_column - column)
    if row < 2 and column < 2:
        return "vss"
    if row < 6:
        return "bp" if row % 2 == 0 else "bn"
    if row == 6:
        return "ap" if column < 5 else "an"
    return "vss"


def collector_span(net):
    """Bottom and top of a net's collector: vss spans the array, A only its own rows and one junction."""
    rows, columns = ACTIVE_ROWS + 2, ACTIVE_COLUMNS + 2
    if net == "vss":
        return -1.0, rows * PITCH
    held = [row + 1 for row in range(ACTIVE_ROWS) if net in (unit_net(row, column) for column in range(ACTIVE_COLUMNS))]
    low, high = min(held) * PITCH, max(held) * PITCH + PITCH
    junctions = [y for y in JUNCTIONS if low <= y <= high] or [min(JUNCTIONS, key=lambda y: abs(y - low))]
    return min(low, *junctions) - 1.0, max(high, *junctions) + 1.0


def draw_cap(library, devices):
    cell = library.new_cell("klavo_cap")
    canvas = Canvas(cell)
    rows, columns = ACTIVE_ROWS + 2, ACTIVE_COLUMNS + 2
    grid = [[unit_net(row - 1, column - 1) if 0 < row < rows - 1 and 0 < column < columns - 1 else "vss"
             for column in range(columns)] for row in range(rows)]
    for row, nets in enumerate(grid):
        y = row * PITCH
        signals = sorted({net for net in nets if net != "vss"}, key=list(UNITS).index)
        lines = dict(zip(signals, LINES if len(signals) > 1 else (sum(LINES) / 2,)))
        for column, net in enumerate(nets):
            x = column * PITCH
            canvas.place(devices["cmim_unit"], x, y)
            if net != "vss":
                canvas.box("topvia2", x + CUNIT / 2, y + lines[net] + 1.0, 0.9)

            # bottom plates meshed on Metal5 to vss
            if column < columns - 1:
                canvas.rect("m5", x + CUNIT + MIM_EDGE, y + 5.45, x + PITCH - MIM_EDGE, y + 7.45)
            if row < rows - 1:
                canvas.rect("m5", x + 5.45, y + CUNIT + MIM_EDGE, x + 7.45, y + PITCH - MIM_EDGE)

            # dummies: top plates joined across the gaps, and to the vss collector
            if net == "vss" and column + 1 < columns and grid[row][column + 1] == "vss":
                canvas.rect("tm1", x + CUNIT - 0.15, y + 5.45, x + PITCH + 0.15, y + 7.45)
            if net == "vss" and row + 1 < rows and grid[row + 1][column] == "vss":
                canvas.rect("tm1", x + 5.45, y + CUNIT - 0.15, x + 7.45, y + PITCH + 0.15)
        canvas.rect("tm1", (columns - 1) * PITCH + CUNIT - 0.15, y + 5.45, COLLECTORS["vss"], y + 7.45)
        for net, offset in lines.items():
            first = min(column for column, one in enumerate(nets) if one == net) * PITCH
            canvas.rect("tm2", first, y + offset, COLLECTORS[net] + 1.0, y + offset + 2.0)
            canvas.box("topvia2", COLLECTORS[net], y + offset + 1.0, 0.9)

    # collectors on TopMetal1 beside the array; vss also reaches the mesh
    height = rows * PITCH
    for net, x in COLLECTORS.items():
        low, high = collector_span(net)
        canvas.rect("tm1", x - 1.0, low, x + 1.0, high)
        canvas.label("tm1", net, x, high - 2.0)
    last = (columns - 1) * PITCH
    for row in range(rows):
        canvas.rect("m5", last + CUNIT + MIM_EDGE, row * PITCH + 5.45, COLLECTORS["vss"] + 1.2, row * PITCH + 7.45)
    canvas.rect("m5", COLLECTORS["vss"] - 1.2, -1.0, COLLECTORS["vss"] + 1.2, height)
    for row in range(rows):
        canvas.box("topvia1", COLLECTORS["vss"], row * PITCH + 6.45, 0.42)
    return cell


# ---- klavo_core: the array, a channel of trunks and four klavo_gm

X_GM = 228.0
Y_GM = [25.0 + 97.0 * index for index in range(4)]
Y_CAP = 68.0
TRUNKS = {"vss": 182.0, "bp": 186.0, "bn": 190.0, "ap": 194.0, "an": 198.0, "inp": 202.0, "inn": 204.0,
          "vbn": 205.5, "vprn": 207.0, "vprnc": 208.5, "settle": 210.0, "vprpc": 211.5, "vprp": 213.0,
          "vbp": 214.5, "vdd": 216.0}
# The gate-bias and settle trunks carry no current. They are drawn half as wide,
# because every A and B stub crosses them and the crossings load those nodes.
NARROW_TRUNKS = {"vprn", "vprnc", "settle", "vprpc", "vprp"}
# (instance, inp, inn, outp, outn) as in cells/klavo_core.spice
CORE = [("xgm1", "inp", "inn", "ap", "an"), ("xgm3", "an", "ap", "ap", "an"),
        ("xgm2", "ap", "an", "bp", "bn"), ("xgm4", "bn", "bp", "ap", "an")]


def draw_core(library, gm, cap):
    cell = library.new_cell("klavo_core")
    canvas = Canvas(cell)
    cell.add(gdstk.Reference(cap, (0.0, Y_CAP)))
    spans = {net: [] for net in TRUNKS}

    for (name, inp, inn, outp, outn), y0 in zip(CORE, Y_GM):
        cell.add(gdstk.Reference(gm, (X_GM, y0)))

        # Gates 3 to 6 of three cells touch only shared nets, so no wiring tells
        # them apart in LVS; their labels give the extraction the schematic's names.
        for index, inverter in enumerate(ROW):
            x = X_GM + index * SLICE + (SLICE - X_GATE if index >= 3 else X_GATE)
            canvas.label("tm1", f"{name}_{inverter}_gn", x, y0 + BAND - 2.0)
            canvas.label("tm1", f"{name}_{inverter}_gp", x, y0 + 2.0)
        wiring = {"inp": inp, "inn": inn, "outp": outp, "outn": outn, "settle_b": None}
        for bus in BUS_DEPTH:
            net = wiring.get(bus, bus)
            if net is None:
                continue
            y = y0 + bus_y(bus)
            canvas.rect("m3", TRUNKS[net] - 0.3, y - BUS_WIDTH / 2, X_GM - END, y + BUS_WIDTH / 2)
            canvas.box("via3", TRUNKS[net], y, 0.19)
            spans[net].append(y)
        for net, y, half in (("vss", y0 + BAND - 8.05, 0.13), ("vdd", y0 + 8.3, 0.47)):
            canvas.rect("m1", TRUNKS[net] - 0.2, y - half, X_GM - END + 2.5, y + half)
            canvas.stack(TRUNKS[net], y, 1, 4)
            spans[net].append(y)

    # the array's collectors reach their trunks through a stack at every junction they span
    for net, x in COLLECTORS.items():
        low, high = collector_span(net)
        for y in (junction for junction in JUNCTIONS if low < junction < high):
            if net != "vss":
                canvas.top_via(x, Y_CAP + y)
                canvas.box("via4", x, Y_CAP + y, 0.19)
            spans[net].append(Y_CAP + y)
    for y in (Y_CAP + 36.45, Y_CAP + 126.45, Y_CAP + 216.45):
        canvas.box("via4", COLLECTORS["vss"], y, 0.19)
        spans["vss"].append(y)

    for net, x in TRUNKS.items():
        low, high = min(spans[net]), max(spans[net])
        half = 0.25 if net in NARROW_TRUNKS else 0.5
        canvas.rect("m4", x - half, low - 0.5, x + half, high + 0.5)
        canvas.label("m4", net, x, high)
    return cell


def devices_from(path, pcells=PCELLS, taps=TAPS):
    source = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in source.cells}
    missing = [name for name in [*pcells, *(tap[0] for tap in taps)] if name not in cells]
    if missing:
        raise SystemExit(f"{path} lacks the PCells {', '.join(missing)}")
    return source, cells


def library_from(source):
    library = gdstk.Library("klavo", unit=1e-6, precision=1e-9)
    for cell in source.cells:
        library.add(cell)
    return library


def write_top(top, path):
    """The top cell and what it places, alone in one GDS."""
    out = gdstk.Library("klavo", unit=1e-6, precision=1e-9)
    for cell in [top, *top.dependencies(True)]:
        out.add(cell)
    out.write_gds(str(path))
    print(f"wrote {path}")


def draw_leaf(name, draw, path, pcells, taps):
    """A leaf block drawn from its own PCell set into build/layout/NAME.gds."""
    make_pcells(path, pcells, taps)
    source, devices = devices_from(path, pcells, taps)
    write_top(draw(library_from(source), devices), BUILD / f"{name}.gds")
    return 0


def leaf_main(name, draw, path, pcells, taps, report, argv=None):
    parser = argparse.ArgumentParser(description=f"Draws {name} into build/layout/{name}.gds")
    parser.add_argument("--report", metavar="SPICE", help="only print the wiring capacitance of this extraction")
    arguments = parser.parse_args(argv)
    if arguments.report:
        return report(arguments.report)
    return draw_leaf(name, draw, path, pcells, taps)


def print_wire_estimates(load, block, schematic=ROOT / "cells" / "klavo_lpf.spice"):
    """itune's and ipr's wiring inside a block, beside the loads that the filter's schematic puts between the blocks."""
    found = dict(re.findall(r"^XW\w+ (\w+) vss cparasitic c=([\d.]+)f", schematic.read_text(), re.M))
    if set(found) != {"itune", "ipr"}:
        raise SystemExit(f"{schematic} has no estimated wire load on itune and ipr")
    for net, estimate in found.items():
        print(f"{net}: {load.get(net, 0.0) * 1e15:.1f} fF of wiring inside the {block}, beside the "
              f"{float(estimate):.0f} fF that klavo_lpf estimates between the blocks")


def make_pcells(path=PCELL_GDS, pcells=PCELLS, taps=TAPS):
    BUILD.mkdir(parents=True, exist_ok=True)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SystemExit("PDK_ROOT is not set")
    spec = path.with_suffix(".json")
    spec.write_text(json.dumps({"pcells": pcells, "taps": taps}))
    path.unlink(missing_ok=True)
    # The kit's PCell library writes each preprocessed module to TMPDIR under a fixed name and
    # deletes it after loading, so two klayout runs at once (two fault builds) race for
    # /tmp/bondpad_code_pre.py; each run gets a directory of its own.
    with tempfile.TemporaryDirectory(prefix="klavo-pcells-") as private:
        environment = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout",
                           KLAVO_PCELLS=str(path), KLAVO_PCELL_SPEC=str(spec), TMPDIR=private)
        done = subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).resolve())], env=environment,
                              capture_output=True, text=True)
    if done.returncode != 0 or not path.is_file():
        raise SystemExit(f"klayout could not write the PCells:\n{done.stdout}{done.stderr}")


# ---- what the extraction adds, against the architecture's budget

GATE_BUDGET_F = 30e-15
NODE_BUDGET = 0.03
CMIM_F_PER_UM2 = 1.5e-15
COUPLING = 0.45  # k, the share of a gate's capacitance in its input capacitor


def node_capacitance():
    """Schematic capacitance per side of A and B: array units plus the gates' input capacitors in series."""
    unit, gate = CUNIT ** 2 * CMIM_F_PER_UM2, CIN ** 2 * CMIM_F_PER_UM2
    inputs = {net: 0 for net in UNITS}
    for _, inp, inn, outp, outn in CORE:
        wiring = {"inp": inp, "inn": inn, "outp": outp, "outn": outn}
        for width, fingers, bus_in, bus_out in INVERTERS.values():
            net = wiring[bus_in]
            if net in inputs:
                inputs[net] += 2  # NMOS and PMOS gate
    return {net: UNITS[net] * unit + inputs[net] * gate * (1 - COUPLING) for net in UNITS}


def wiring(extracted):
    """Wiring capacitance of every net of an extraction, coupling counted on both nets."""
    text = Path(extracted).read_text()
    wires = [(a, b, float(value)) for a, b, value in re.findall(r"^Cw\d+ (\S+) (\S+) (\S+)", text, re.M)]
    if not wires:
        raise SystemExit(f"{extracted} holds no wiring capacitance")
    load = {}
    for a, b, farads in wires:
        load[a] = load.get(a, 0.0) + farads
        load[b] = load.get(b, 0.0) + farads
    return load


def report(extracted):
    text = Path(extracted).read_text()
    load = wiring(extracted)
    gates = {net: load.get(net, 0.0) for net in (f"{cell}_{inverter}_{side}" for cell, *_ in CORE
                                                  for inverter in INVERTERS for side in ("gn", "gp"))}
    missing = [net for net in gates if net not in text]
    if missing:
        raise SystemExit(f"{extracted} lacks the gate nets {', '.join(missing[:4])}")
    worst = max(gates, key=gates.get)
    over = [net for net, farads in gates.items() if farads > GATE_BUDGET_F]
    print(f"floating gates: wiring {min(gates.values()) * 1e15:.1f} to {gates[worst] * 1e15:.1f} fF "
          f"(worst {worst}), budget {GATE_BUDGET_F * 1e15:.0f} fF: {'over on ' + ', '.join(over) if over else 'within'}")
    for net, farads in node_capacitance().items():
        share = load.get(net, 0.0) / farads
        print(f"node {net}: wiring {load.get(net, 0.0) * 1e15:.1f} fF, {100 * share:.2f} % of its "
              f"{farads * 1e12:.2f} pF, budget {100 * NODE_BUDGET:.0f} %: {'over' if share > NODE_BUDGET else 'within'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws klavo_core into build/layout/klavo_core.gds")
    parser.add_argument("--top", default="klavo_core", help="top cell to write (klavo_gm for the cell alone)")
    parser.add_argument("--report", metavar="SPICE", help="only print the parasitic capacitance of this extraction")
    arguments = parser.parse_args(argv)
    if arguments.report:
        return report(arguments.report)
    make_pcells()
    source, devices = devices_from(PCELL_GDS)
    library = library_from(source)
    gm = draw_gm(library, devices, labels=arguments.top == "klavo_gm")
    cap = draw_cap(library, devices)
    core = draw_core(library, gm, cap)
    top = {"klavo_gm": gm, "klavo_cap": cap, "klavo_core": core}[arguments.top]
    write_top(top, BUILD / f"{arguments.top}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
