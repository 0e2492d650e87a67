#!/usr/bin/env python3
"""klavo_dac layout: the unit array in common centroid, its trunks, and the switches below it."""

import argparse
import sys
from collections import Counter
from itertools import groupby

from klavo_core import BUILD, Canvas, draw_leaf, finger_span, print_wire_estimates, strip_x, wiring

PCELL_GDS = BUILD / "dac_pcells.gds"

# ---- devices, as in cells/klavo_dac.spice

UNIT_L = 10.0
SWITCH_L = 0.5
LOW_L = 2.0
UNIT_WIDTH = strip_x(0.0, UNIT_L, 2) + 0.15

# group: (units, middle net, steer net)
GROUPS = {
    "ref": (16, "refmid", "iref"),
    "low": (48, "lowmid", "lowsteer"),
    "pr": (1, "prmid", "prsteer"),
    "prl": (3, "prlowmid", "prlowsteer"),
    "base": (2, "basemid", "basesteer"),
    **{f"bit{k}": (2 ** k, f"mid{k}", f"steer{k}") for k in range(7)},
}
# These groups feed iref and ipr, so their trunks and switches sit on the left, away from itune.
LEFT = ("ref", "low", "prl", "pr")
RIGHT = ("bit6", "bit5", "bit4", "bit3", "bit2", "bit1", "bit0", "base")
SWITCH_FINGERS = {"base": 2, **{f"bit{k}": 2 ** k for k in range(7)}}

PCELLS = {
    "dac_unit": ("pmos", {"w": "2u", "l": f"{UNIT_L:g}u", "ng": 2}),
    **{f"dac_switch_{2 ** k}": ("pmos", {"w": f"{2 ** k * 0.5:g}u", "l": f"{SWITCH_L:g}u", "ng": 2 ** k})
       for k in range(7)},
    "dac_low_switch": ("pmos", {"w": "4u", "l": f"{LOW_L:g}u", "ng": 4}),
    "dac_prl_switch": ("pmos", {"w": "0.5u", "l": f"{LOW_L:g}u", "ng": 1}),
    "dac_inverter_p": ("pmos", {"w": "1u", "l": f"{SWITCH_L:g}u", "ng": 1}),
    "dac_inverter_n": ("nmos", {"w": "0.5u", "l": f"{SWITCH_L:g}u", "ng": 1}),
}

# ---- the array: 29 rows of 7 units inside a ring of dummies

ROWS, COLUMNS = 29, 7
PITCH_X, PITCH_Y = 21.8, 5.0
Y_ARRAY = 10.5
ARRAY_RIGHT = (COLUMNS + 1) * PITCH_X + UNIT_WIDTH
SLOTS = (-0.6, 0.0, 0.6, 1.2, 1.8, 2.4)  # M2 tracks of a row, above its units' active bottom

# Rows below the middle one from the centre out, by kind; each row above is the point image of one below.
ROW_KINDS = {
    "A": ("bit3", "bit2", "bit3", "prl", "bit3", "bit2", "bit3"),
    "B": ("bit6", "bit5", "bit6", "base", "bit6", "bit5", "bit6"),
    "C": ("low", "low", "bit4", "low", None, None, None),
    "6": ("bit6",) * 7, "L": ("low",) * 7, "5": ("bit5",) * 7, "4": ("bit4",) * 7,
}
MIDDLE = ("ref", "ref", "ref", "pr", "ref", "ref", "ref")
INNER = ("ref", "ref", "ref", "bit0", "ref", "ref", "bit1")
# This order puts every group of eight units or more at a mean squared distance from the
# middle row of 75 to 81 rows squared, so a bowl-shaped gradient moves all bits alike.
OUTWARD = "6BL56L4A6L5C6"

# ---- the switch block, y from the bottom of the dump switches

STEER_SLOTS = tuple(1.1 + 0.6 * index for index in range(8))
TOP_ROW = 6.5        # active top of the upper switches
OUT_Y = 7.6          # itune, iref and ipr
VSS_Y = -1.3
NTAP_Y = -3.2
INV_P, INV_N, INV_GATE, INV_OUT = -5.0, -7.0, -5.75, -4.5
PTAP_Y = -8.2
WELL_BOTTOM = -5.4
BLOCK = (-1.0, 193.5)
GAP = 2.2            # between switches, for the gate contacts and risers
X_LOW = 2.5
RIGHT_END = 191.5

TAPS = [("ntap_dac_row", ARRAY_RIGHT + 0.6, 1.0), ("ntap_dac_switch", BLOCK[1] - BLOCK[0] - 0.4, 1.0),
        ("ptap_dac_switch", BLOCK[1] - BLOCK[0], 0.5)]

# the cell's origin at its lower left corner
ORIGIN = (8.0, 8.5)


def device_length(length, fingers):
    return finger_span(0.0, length, fingers)[1] + 0.34


def assignment():
    """The group of every active position, rows from the bottom; None is a spare dummy."""
    half = ROWS // 2
    grid = [None] * ROWS
    grid[half] = list(MIDDLE)
    for distance, row in enumerate([INNER, *(ROW_KINDS[kind] for kind in OUTWARD)], start=1):
        grid[half - distance] = list(row)
        grid[half + distance] = list(reversed(row))
    # the odd prl unit faces bit 0 across the centre
    grid[half + 1][COLUMNS // 2] = "prl"
    counts = Counter(group for row in grid for group in row if group)
    wanted = {group: units for group, (units, *_) in GROUPS.items()}
    if counts != wanted:
        raise SystemExit(f"the array holds {dict(counts)}, the schematic {wanted}")
    return grid


def side(group):
    return "left" if group in LEFT else "right"


def trunk_nets():
    """Trunk x of every net on each side, from the array outward; vdd has one a side."""
    left = [GROUPS[group][2] for group in LEFT if group != "ref"]
    left += [GROUPS[group][1] for group in LEFT if GROUPS[group][0] > 1]
    right = [GROUPS[group][2] for group in RIGHT]
    right += [GROUPS[group][1] for group in RIGHT if GROUPS[group][0] > 1]
    trunks = {"left": {net: -1.6 - 0.8 * index for index, net in enumerate(left)},
              "right": {net: ARRAY_RIGHT + 1.6 + 0.8 * index for index, net in enumerate(right)}}
    trunks["left"]["vdd"] = min(trunks["left"].values()) - 1.0
    trunks["left"]["iref"] = trunks["left"]["vdd"] - 1.0
    trunks["right"]["vdd"] = max(trunks["right"].values()) + 1.0
    return trunks


class Dac:
    def __init__(self, cell, devices):
        self.canvas = Canvas(cell, *ORIGIN)
        self.devices = devices
        self.trunks = trunk_nets()
        self.spans = {}

    def trunk(self, net, where, y):
        self.spans.setdefault((where, net), []).append(y)
        return self.trunks[where][net]

    def via_pad(self, x, y):
        """Via1 on a 0.16 um source or drain strip."""
        self.canvas.box("m1", x, y, 0.25, 0.35)
        self.canvas.box("via1", x, y, 0.19)

    def stub(self, x, y0, y1):
        self.canvas.rect("m1", x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))

    def span(self, net, where, strips):
        x = self.trunks[where][net]
        return (min(strips) - 0.2, x + 0.2) if where == "right" else (x - 0.2, max(strips) + 0.2)

    def track(self, net, where, y, strips):
        """An M2 track through the strips' vias to the net's trunk."""
        low, high = self.span(net, where, strips)
        self.canvas.rect("m2", low, y - 0.15, high, y + 0.15)
        self.canvas.box("via2", self.trunk(net, where, y), y, 0.19)

    def riser_end(self, x, y):
        """Via1 to Via2 on a contact's own Metal1."""
        self.canvas.box("via1", x, y, 0.19)
        self.canvas.box("m2", x, y, 0.4)
        self.canvas.box("via2", x, y, 0.19)
        self.canvas.box("m3", x, y, 0.4)

    def riser(self, x, y0, y1):
        self.canvas.rect("m3", x - 0.15, min(y0, y1) - 0.2, x + 0.15, max(y0, y1) + 0.2)

    # ---- array

    def draw_array(self, grid):
        canvas = self.canvas
        rows, columns = ROWS + 2, COLUMNS + 2
        for row in range(rows):
            y = Y_ARRAY + row * PITCH_Y
            groups = [grid[row - 1][column - 1] if 0 < row < rows - 1 and 0 < column < columns - 1 else None
                      for column in range(columns)]

            # well tie on vdd, on both sides
            canvas.place(self.devices["ntap_dac_row"], -0.3, y - 2.0)
            for where in ("left", "right"):
                x = self.trunk("vdd", where, y - 1.5)
                canvas.rect("m1", min(x, 0.0) - 0.3, y - 1.97, max(x, ARRAY_RIGHT) + 0.3, y - 1.03)
                canvas.stack(x, y - 1.5, 1, 3)

            # units
            nets, gate_via = {}, []
            for column, group in enumerate(groups):
                x = column * PITCH_X
                canvas.place(self.devices["dac_unit"], x, y)
                vdd, middle, steer = (strip_x(x, UNIT_L, index) for index in range(3))
                self.stub(vdd, y - 1.1, y + 0.5)
                if group is None:
                    self.stub(middle, y - 1.1, y + 0.5)
                    self.stub(steer, y - 1.1, y + 0.5)
                    continue
                units, mid_net, steer_net = GROUPS[group]
                if units > 1:
                    nets.setdefault(mid_net, (side(group), []))[1].append(middle)
                nets.setdefault(steer_net, (side(group), []))[1].append(steer)

            # Dummies must have every terminal on vdd for LVS to drop them, so the gate strap is cut
            # between the dummies' runs, tied to the well tie, and the active run's strap to iref.
            runs = [(net, [column for column, _ in run]) for net, run in
                    groupby(enumerate(groups), key=lambda item: "vdd" if item[1] is None else "iref")]
            if sum(net == "iref" for net, _ in runs) > 1:
                raise SystemExit(f"row {row} has spare dummies between its units")
            for net, run in runs:
                x0, x1 = run[0] * PITCH_X, run[-1] * PITCH_X + finger_span(0.0, UNIT_L, 2)[1]
                if net == "vdd":
                    canvas.rect("poly", x0 + 0.34, y - 0.6, x1, y - 0.18)
                    canvas.poly_contact(x0 + UNIT_L / 2 + 0.34, y - 0.39)
                    self.stub(x0 + UNIT_L / 2 + 0.34, y - 1.1, y - 0.39)
                else:
                    contact = x0 - (PITCH_X - UNIT_WIDTH) / 2
                    canvas.rect("poly", contact - 0.15, y - 0.6, x1, y - 0.18)
                    canvas.poly_contact(contact, y - 0.39)
                    canvas.rect("m1", contact - 0.16, y + SLOTS[0] - 0.145, contact + 0.16, y - 0.23)
                    canvas.box("via1", contact, y + SLOTS[0], 0.19)
                    nets.setdefault("iref", ("left", []))
                    gate_via = [contact]

            # one track a net to its trunk, iref on the lowest, the others first fit
            taken = {index: [] for index in range(len(SLOTS))}
            for net in sorted(nets, key=lambda net: net != "iref"):
                where, xs = nets[net]
                ends = xs + gate_via if net == "iref" else xs
                low, high = self.span(net, where, ends)
                free = [0] if net == "iref" else [
                    index for index, spans in taken.items()
                    if all(high + 0.3 < start or low - 0.3 > stop for start, stop in spans)]
                if not free:
                    raise SystemExit(f"row {row} has no free track for {net}")
                taken[free[0]].append((low, high))
                slot = y + SLOTS[free[0]]
                for x in xs:
                    self.stub(x, y + 0.5, slot)
                    self.via_pad(x, slot)
                self.track(net, where, slot, ends)

        top = Y_ARRAY + (rows - 1) * PITCH_Y
        canvas.rect("nwell", BLOCK[0], WELL_BOTTOM, ARRAY_RIGHT + 0.6, top + 1.6)

    # ---- switches

    def switch(self, name, x, height, length, fingers, steer_y, upper):
        """One switch: even strips to the steer track, odd strips up to OUT_Y or down to vss."""
        canvas = self.canvas
        bottom = TOP_ROW - height if upper else 0.0
        canvas.place(self.devices[name], x, bottom)
        even, odd = [], []
        for index in range(fingers + 1):
            strip = strip_x(x, length, index)
            if index % 2 == 0:
                self.stub(strip, bottom + height / 2, steer_y)
                self.via_pad(strip, steer_y)
                even.append(strip)
            else:
                end = OUT_Y if upper else VSS_Y
                self.stub(strip, bottom + height / 2, end)
                self.via_pad(strip, end)
                odd.append(strip)

        # gate strap with its contact on the left
        right = finger_span(x, length, fingers)[1]
        if upper:
            contact = (x - 0.5, TOP_ROW + 0.35)
            canvas.rect("poly", contact[0] - 0.15, TOP_ROW + 0.18, right, TOP_ROW + 0.52)
        else:
            contact = (x - 1.4, -0.35)
            canvas.rect("poly", contact[0] - 0.15, -0.52, right, -0.18)
        canvas.poly_contact(*contact)
        return even, odd, contact

    def inverter(self, gate_x, out_x):
        """XINVP over XINVN, with one gate poly, sources to their ties and the drain out at out_x."""
        canvas = self.canvas
        x = gate_x - 0.59
        canvas.place(self.devices["dac_inverter_p"], x, INV_P)
        canvas.place(self.devices["dac_inverter_n"], x, INV_N)
        canvas.rect("poly", x + 0.34, INV_N + 0.68, x + 0.84, INV_P - 0.18)
        canvas.poly_contact(gate_x, INV_GATE)
        self.riser_end(gate_x, INV_GATE)
        source, drain = strip_x(x, SWITCH_L, 0), strip_x(x, SWITCH_L, 1)
        self.stub(source, INV_P + 0.5, NTAP_Y + 0.5)
        self.stub(source, INV_N + 0.25, PTAP_Y + 0.25)
        self.stub(drain, INV_N + 0.25, INV_P + 0.5)
        canvas.rect("m1", drain - 0.08, INV_OUT - 0.16, out_x + 0.16, INV_OUT + 0.16)
        self.riser_end(out_x, INV_OUT)

    def draw_switches(self):
        canvas = self.canvas
        top = {}

        # left: the low band diode switch, the band inverter, the ipr switches
        x = X_LOW
        even, odd, low_gate = self.switch("dac_low_switch", x, 1.0, LOW_L, 4, STEER_SLOTS[0], True)
        self.track("lowsteer", "left", STEER_SLOTS[0], even)
        self.track("iref", "left", OUT_Y, odd)
        canvas.stack(*low_gate, 1, 3)
        self.inverter(x - 1.4, low_gate[0])
        self.riser(low_gate[0], INV_OUT, low_gate[1])
        canvas.label("m3", "band", x - 1.4, INV_GATE)

        x += device_length(LOW_L, 4) + GAP
        even, odd, prl_gate = self.switch("dac_prl_switch", x, 0.5, LOW_L, 1, STEER_SLOTS[1], True)
        self.track("prlowsteer", "left", STEER_SLOTS[1], even)
        top.setdefault("ipr", []).extend(odd)
        canvas.stack(*prl_gate, 1, 2)
        canvas.rect("m2", low_gate[0], low_gate[1] - 0.15, prl_gate[0], low_gate[1] + 0.15)

        x += device_length(LOW_L, 1) + GAP
        even, odd, pr_gate = self.switch("dac_switch_1", x, 0.5, SWITCH_L, 1, STEER_SLOTS[2], True)
        self.track("prsteer", "left", STEER_SLOTS[2], even)
        top["ipr"].extend(odd)
        self.to_vss(pr_gate)

        # right: every bit's on and dump switches over its inverter, then the base switch
        x = RIGHT_END - sum(device_length(SWITCH_L, SWITCH_FINGERS[group]) + GAP for group in RIGHT) + GAP
        for slot, group in enumerate(RIGHT):
            fingers = SWITCH_FINGERS[group]
            name = f"dac_switch_{fingers}"
            steer = GROUPS[group][2]
            even, odd, on_gate = self.switch(name, x, 0.5, SWITCH_L, fingers, STEER_SLOTS[slot], True)
            top.setdefault("itune", []).extend(odd)
            if group == "base":
                self.to_vss(on_gate)
            else:
                bit = group[3:]
                dump_gate = self.switch(name, x, 0.5, SWITCH_L, fingers, STEER_SLOTS[slot], False)[2]
                canvas.stack(*on_gate, 1, 3)
                canvas.stack(*dump_gate, 1, 3)
                self.inverter(dump_gate[0], on_gate[0])
                self.riser(on_gate[0], INV_OUT, on_gate[1])
                self.riser(dump_gate[0], INV_GATE, dump_gate[1])
                canvas.label("m3", f"d{bit}", dump_gate[0], (INV_GATE + dump_gate[1]) / 2)
            self.track(steer, "right", STEER_SLOTS[slot], even)
            x += device_length(SWITCH_L, fingers) + GAP

        # output tracks, vss, ties
        for net in ("ipr", "itune"):
            xs = top[net]
            canvas.rect("m2", min(xs) - 0.2, OUT_Y - 0.15, max(xs) + 0.2, OUT_Y + 0.15)
            canvas.label("m2", net, max(xs), OUT_Y)
        canvas.rect("m2", BLOCK[0], VSS_Y - 0.15, BLOCK[1], VSS_Y + 0.15)
        canvas.label("m2", "vss", BLOCK[1] - 0.5, VSS_Y)
        canvas.place(self.devices["ptap_dac_switch"], BLOCK[0], PTAP_Y)
        for x in (BLOCK[0] + 0.5, BLOCK[1] - 0.5):
            canvas.rect("m2", x - 0.15, PTAP_Y + 0.1, x + 0.15, VSS_Y)
            canvas.box("via1", x, PTAP_Y + 0.25, 0.19)
        canvas.place(self.devices["ntap_dac_switch"], BLOCK[0] + 0.2, NTAP_Y)
        for where in ("left", "right"):
            x = self.trunk("vdd", where, NTAP_Y + 0.5)
            canvas.rect("m1", min(x, 0.0) - 0.3, NTAP_Y + 0.03, max(x, BLOCK[1]) + 0.3, NTAP_Y + 0.97)
            canvas.stack(x, NTAP_Y + 0.5, 1, 3)

    def to_vss(self, contact):
        """A gate held at vss: a riser from its contact to the vss track."""
        x, y = contact
        self.canvas.stack(x, y, 1, 3)
        self.riser(x, VSS_Y, y)
        self.canvas.box("via2", x, VSS_Y, 0.19)

    def draw_trunks(self):
        for (where, net), ys in self.spans.items():
            x = self.trunks[where][net]
            half = 0.3 if net == "vdd" else 0.15
            self.canvas.rect("m3", x - half, min(ys) - 0.3, x + half, max(ys) + 0.3)
        self.canvas.label("m3", "vdd", self.trunks["left"]["vdd"], Y_ARRAY + (ROWS + 1) * PITCH_Y - 1.5)
        self.canvas.label("m3", "iref", self.trunks["left"]["iref"], Y_ARRAY + ROWS * PITCH_Y + SLOTS[0])


def draw_dac(library, devices):
    cell = library.new_cell("klavo_dac")
    dac = Dac(cell, devices)
    dac.draw_array(assignment())
    dac.draw_switches()
    dac.draw_trunks()
    return cell


def centroids(grid):
    """Each group's centroid offset from the array's centre in um, and its mean squared distance in rows."""
    found = {}
    for row, groups in enumerate(grid):
        for column, group in enumerate(groups):
            if group:
                found.setdefault(group, []).append(((column - COLUMNS // 2) * PITCH_X, (row - ROWS // 2) * PITCH_Y))
    return {group: (round(sum(x for x, _ in points) / len(points), 6) + 0.0,
                    round(sum(y for _, y in points) / len(points), 6) + 0.0,
                    sum((y / PITCH_Y) ** 2 for _, y in points) / len(points))
            for group, points in found.items()}




def report(extracted):
    load = wiring(extracted)
    print_wire_estimates(load, "DAC")
    print(f"{'net':12} {'wiring fF':>9}")
    nodes = (net for _, middle, steer in GROUPS.values() for net in (middle, steer))
    for net in dict.fromkeys(["itune", "iref", "ipr", *nodes]):
        print(f"{net:12} {load.get(net, 0.0) * 1e15:9.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws klavo_dac into build/layout/klavo_dac.gds")
    parser.add_argument("--report", metavar="SPICE", help="only print the wiring capacitance of this extraction")
    parser.add_argument("--centroids", action="store_true", help="only print each group's centroid")
    arguments = parser.parse_args(argv)
    if arguments.report:
        return report(arguments.report)
    if arguments.centroids:
        for group, (x, y, spread) in centroids(assignment()).items():
            print(f"{group:5} x {x:7.2f} um  y {y:6.2f} um  mean squared distance {spread:5.1f} rows2")
        return 0
    return draw_leaf("klavo_dac", draw_dac, PCELL_GDS, PCELLS, TAPS)


if __name__ == "__main__":
    sys.exit(main())
