#!/usr/bin/env python3
"""klavo_cmfb layout: one row of rppd segments over the input pair and its tail."""

import sys

from klavo_core import BUILD, Canvas, finger_span, leaf_main, node_capacitance, strip_x, wiring

PCELL_GDS = BUILD / "cmfb_pcells.gds"

# ---- devices, as in cells/klavo_cmfb.spice

# Every resistor is drawn as series segments of this one length (A 2, B 6, divider 14).
# LVS merges series rppd and compares the summed length. The extraction keeps each
# segment's own 2 x 70 Ohm of end resistance, so its totals sit 0.4 % (A), 0.7 % (B)
# and 0.75 % (divider) above the schematic's single devices at typ.
SEGMENT_L = 34.0
SEGMENT_W = 0.5
PAIR_L, TAIL_L = 1.0, 3.0
# Each half of the pair is two 5 um fingers rather than four of 2.5 um. At ss and -20 C
# the narrower fingers needed 30 mV more VGS than one 10 um finger (5 um fingers 17 mV),
# and that came off the tail's headroom at code 127.
FINGER_W = 5.0
# A B B A in one diffusion, with a dummy finger at each end. The dummies sit between
# vdd strips with their gates on vdd too, so that LVS drops them.
FINGERS = ("dummy", "XM1", "XM2", "XM2", "XM1", "dummy")
STRIPS = ("vdd", "vdd", "tail", "vbp", "tail", "vdd", "vdd")
GATES = {"XM1": "vsense", "XM2": "vref"}

PCELLS = {
    "cmfb_segment": ("rppd", {"w": f"{SEGMENT_W:g}u", "l": f"{SEGMENT_L:g}u"}),
    "cmfb_pair": ("nmos", {"w": f"{len(FINGERS) * FINGER_W:g}u", "l": f"{PAIR_L:g}u", "ng": len(FINGERS)}),
    "cmfb_tail": ("nmos", {"w": "3u", "l": f"{TAIL_L:g}u", "ng": 1}),
}

# resistor: (first net, last net, side of both ends)
RESISTORS = {
    "XRA1": ("ap", "vsense", "top"), "XRA2": ("an", "vsense", "top"),
    "XRB1": ("bp", "vsense", "top"), "XRB2": ("bn", "vsense", "top"),
    "XRD1": ("vdd", "vref", "bottom"), "XRD2": ("vref", "vss", "bottom"),
}
PORTS = ("ap", "an", "bp", "bn")

# ---- the resistor row

# Neighbouring segments share their SalBlock, pSD and EXTBlock, because apart they
# would need 0.42 um of SalBlock space (Sal.b) on top of the 0.9 um that each draws.
PITCH = 0.8
X_ROW = 1.0
TRACK_PITCH = 0.6
HEAD = 0.43          # contact head beyond the body
SENSE_HALF = ("XRB1", "XRB2", "XRA1", "XRB1", "XRB2", "XRA2", "XRB1", "XRB2")
DIVIDER_HALF = ("XRD1", "XRD2") * 7

# ---- the pair and tail, y from the block's bottom edge

Y_MOS = 1.6
LINES = {"tail": Y_MOS + 1.0, "vdd": Y_MOS + 2.5, "vbp": Y_MOS + 4.0}
Y_VSENSE = Y_MOS + FINGER_W + 0.36
Y_VREF = Y_MOS - 0.36
Y_VBN = Y_MOS + 3.0 + 0.36
Y_CHANNEL = Y_VSENSE + 0.75   # lowest track under the row


def device_width(length, fingers):
    return finger_span(0.0, length, fingers)[1] + 0.34


def row():
    """The resistor of every column, left to right; None is a dummy."""
    sense = SENSE_HALF + SENSE_HALF[::-1]
    return [None, *DIVIDER_HALF, *sense, *DIVIDER_HALF[::-1], None]


def column_x(column):
    return X_ROW + column * PITCH + SEGMENT_W / 2


WIDTH = column_x(len(row()) - 1) + 1.25
TAPS = [("ptap_cmfb", WIDTH, 0.5)]


def heads(columns):
    """The net on the top and bottom head of every column.

    Each resistor's segments are chained in column order (XRD2 from the right), so the
    long links cross the row once, and an even count of segments puts both of its ends on one side.
    """
    found = {}
    for name, (first, last, side) in RESISTORS.items():
        order = [column for column, resistor in enumerate(columns) if resistor == name]
        if name == "XRD2":
            order.reverse()
        entry = side
        found[(order[0], side)] = first
        for index, column in enumerate(order):
            exit_side = "bottom" if entry == "top" else "top"
            net = last if index == len(order) - 1 else f"{name.lower()}_{index + 1}"
            found[(column, exit_side)] = net
            if index + 1 < len(order):
                found[(order[index + 1], exit_side)] = net
            entry = exit_side
    for column, resistor in enumerate(columns):
        if resistor is None:
            found[(column, "top")] = found[(column, "bottom")] = "vss"
    return found


def tracks(groups):
    """First-fit M2 tracks for nets spanning several columns: {net: track index}."""
    taken, chosen = [], {}
    for net, columns in sorted(groups.items(), key=lambda item: min(item[1])):
        low, high = column_x(min(columns)) - 0.2, column_x(max(columns)) + 0.2
        for index, spans in enumerate(taken):
            if all(high + 0.3 < start or low - 0.3 > stop for start, stop in spans):
                spans.append((low, high))
                chosen[net] = index
                break
        else:
            taken.append([(low, high)])
            chosen[net] = len(taken) - 1
    return chosen


class Cmfb:
    def __init__(self, cell, devices):
        self.canvas = Canvas(cell)
        self.devices = devices
        self.columns = row()
        self.heads = heads(self.columns)

        # the bottom channel's depth sets the row's height
        bottom = self.side_groups("bottom", skip={"vdd", "vref", "vss"})
        self.bottom_tracks = tracks(bottom)
        depth = max(self.bottom_tracks.values(), default=0)
        self.y_row = Y_CHANNEL + depth * TRACK_PITCH + HEAD + 0.4
        top = self.side_groups("top", skip={"vss", *PORTS})
        self.top_tracks = tracks(top)
        self.y_top = self.track_y("top", max(self.top_tracks.values())) + 0.8

        self.x_pair = column_x(len(self.columns) // 2) - PITCH / 2 - device_width(PAIR_L, len(FINGERS)) / 2
        self.x_tail = self.x_pair + device_width(PAIR_L, len(FINGERS)) + 1.5

    def side_groups(self, side, skip):
        groups = {}
        for (column, where), net in self.heads.items():
            if where == side and net not in skip:
                groups.setdefault(net, []).append(column)
        return {net: columns for net, columns in groups.items() if len(columns) > 1}

    def track_y(self, side, index):
        if side == "top":
            return self.y_row + SEGMENT_L + HEAD + 0.4 + index * TRACK_PITCH
        return self.y_row - HEAD - 0.4 - index * TRACK_PITCH

    def head_y(self, side):
        return self.y_row + SEGMENT_L + 0.28 if side == "top" else self.y_row - 0.28

    def stub(self, x, y0, y1):
        self.canvas.rect("m1", x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))

    def via_pad(self, x, y):
        self.canvas.box("m1", x, y, 0.25, 0.35)
        self.canvas.box("via1", x, y, 0.19)

    def drop(self, column, side, y):
        """An M1 stub from a head to y, with a Via1 there."""
        x = column_x(column)
        self.stub(x, self.head_y(side), y)
        self.via_pad(x, y)

    # ---- resistor row

    def draw_row(self):
        canvas = self.canvas
        for column in range(len(self.columns)):
            canvas.place(self.devices["cmfb_segment"], column_x(column) - SEGMENT_W / 2, self.y_row)

        # links and vsense on their tracks
        for side, chosen in (("top", self.top_tracks), ("bottom", self.bottom_tracks)):
            for net, index in chosen.items():
                y = self.track_y(side, index)
                columns = [column for (column, where), one in self.heads.items() if where == side and one == net]
                for column in columns:
                    self.drop(column, side, y)
                canvas.rect("m2", column_x(min(columns)) - 0.2, y - 0.15, column_x(max(columns)) + 0.2, y + 0.15)

        # sense ports straight up to the top edge
        for net in PORTS:
            (column,) = [column for (column, where), one in self.heads.items() if where == "top" and one == net]
            x = column_x(column)
            self.stub(x, self.head_y("top"), self.y_top - 0.2)
            canvas.box("via1", x, self.y_top - 0.2, 0.19)
            canvas.box("m1", x, self.y_top - 0.2, 0.25, 0.35)
            canvas.rect("m2", x - 0.2, self.y_top - 0.4, x + 0.2, self.y_top)
            canvas.label("m2", net, x, self.y_top - 0.2)

        # dummies: top head down the outer side to the bottom head, then to the rail
        for column in (0, len(self.columns) - 1):
            x = column_x(column)
            outer = -0.55 if column == 0 else 0.55
            strap = x + outer
            canvas.rect("m1", strap - 0.1, self.head_y("bottom") - 0.15, strap + 0.1, self.head_y("top") + 0.15)
            for side in ("top", "bottom"):
                canvas.rect("m1", min(strap, x), self.head_y(side) - 0.15, max(strap, x), self.head_y(side) + 0.15)
            self.stub(x, self.head_y("bottom"), 0.3)

        # divider ends: vdd to the pair's drains, vss to the rail, vref across its two heads and down to the B gates
        for (column, side), net in self.heads.items():
            if side != "bottom" or self.columns[column] is None:
                continue
            if net == "vdd":
                self.drop(column, side, LINES["vdd"])
            elif net == "vss":
                self.stub(column_x(column), self.head_y(side), 0.3)
        vref = sorted(column for (column, side), net in self.heads.items() if side == "bottom" and net == "vref")
        canvas.rect("m1", column_x(vref[0]) - 0.1, self.head_y("bottom") - 0.15,
                    column_x(vref[-1]) + 0.1, self.head_y("bottom") + 0.15)
        self.drop(vref[-1], "bottom", Y_VREF)
        return vref[-1]

    # ---- pair and tail

    def gate_contact(self, left, right, x, top):
        """A poly strap over fingers left to right, beyond the active's top or bottom, with its contact at x."""
        active = Y_MOS + FINGER_W if top else Y_MOS
        sign = 1 if top else -1
        self.canvas.rect("poly", left, active + sign * 0.18, right, active + sign * 0.54)
        self.canvas.poly_contact(x, active + sign * 0.36)

    def draw_pair(self, vref_column, vsense_x):
        canvas = self.canvas
        x = self.x_pair
        canvas.place(self.devices["cmfb_pair"], x, Y_MOS)
        strips = [strip_x(x, PAIR_L, index) for index in range(len(STRIPS))]
        for strip, net in zip(strips, STRIPS):
            self.via_pad(strip, LINES[net])

        # gates: A above, B below, one strap over each run of fingers
        gate_x = {"vsense": [], "vref": []}
        start = 0
        for index, device in enumerate(FINGERS):
            if index + 1 < len(FINGERS) and FINGERS[index + 1] == device:
                continue
            left = finger_span(x, PAIR_L, start + 1)[1] - PAIR_L
            right = finger_span(x, PAIR_L, index + 1)[1]
            middle = (left + right) / 2
            if device == "dummy":
                # to the outer vdd strip on Metal1
                self.gate_contact(left, right, middle, False)
                outer = strips[0] if index == 0 else strips[-1]
                canvas.rect("m1", min(outer, middle) - 0.08, Y_VREF - 0.16, max(outer, middle) + 0.08, Y_VREF + 0.16)
                self.stub(outer, Y_VREF, Y_MOS + 0.5)
            else:
                top = device == "XM1"
                self.gate_contact(left, right, middle, top)
                canvas.box("via1", middle, Y_VSENSE if top else Y_VREF, 0.19)
                gate_x[GATES[device]].append(middle)
            start = index + 1

        # M2 lines: drains to the left edge, the gates to their risers
        for net in ("vdd", "vbp"):
            end = max(strip for strip, one in zip(strips, STRIPS) if one == net)
            canvas.rect("m2", 0.0, LINES[net] - 0.15, end + 0.2, LINES[net] + 0.15)
            canvas.label("m2", net, 0.3, LINES[net])
        xs = gate_x["vsense"] + [vsense_x]
        canvas.rect("m2", min(xs) - 0.2, Y_VSENSE - 0.15, max(xs) + 0.2, Y_VSENSE + 0.15)
        canvas.rect("m2", min(gate_x["vref"]) - 0.2, Y_VREF - 0.15, column_x(vref_column) + 0.2, Y_VREF + 0.15)
        return strips[STRIPS.index("tail")]

    def draw_tail(self, tail_start):
        canvas = self.canvas
        x = self.x_tail
        canvas.place(self.devices["cmfb_tail"], x, Y_MOS)
        drain, source = strip_x(x, TAIL_L, 0), strip_x(x, TAIL_L, 1)
        self.via_pad(drain, LINES["tail"])
        canvas.rect("m2", tail_start - 0.2, LINES["tail"] - 0.15, drain + 0.2, LINES["tail"] + 0.15)
        self.stub(source, 0.3, Y_MOS + 0.5)
        left, right = finger_span(x, TAIL_L, 1)
        canvas.rect("poly", left, Y_MOS + 3.18, right, Y_MOS + 3.54)
        canvas.poly_contact((left + right) / 2, Y_VBN)
        canvas.box("via1", (left + right) / 2, Y_VBN, 0.19)
        canvas.rect("m2", (left + right) / 2 - 0.2, Y_VBN - 0.15, WIDTH, Y_VBN + 0.15)
        canvas.label("m2", "vbn", WIDTH - 0.3, Y_VBN)

    def draw_vsense(self):
        """An M3 riser from the vsense track down to the A gates' line, over the pair."""
        columns = [column for (column, side), net in self.heads.items() if side == "top" and net == "vsense"]
        gates = [finger_span(self.x_pair, PAIR_L, index + 1)[1] - PAIR_L / 2
                 for index, device in enumerate(FINGERS) if device == "XM1"]
        x = (max(column_x(min(columns)), min(gates)) + min(column_x(max(columns)), max(gates))) / 2
        x = round(x / 0.005) * 0.005
        y = self.track_y("top", self.top_tracks["vsense"])
        self.canvas.rect("m3", x - 0.2, Y_VSENSE - 0.2, x + 0.2, y + 0.2)
        for end in (Y_VSENSE, y):
            self.canvas.box("via2", x, end, 0.19)
        return x

    def draw_rail(self):
        self.canvas.place(self.devices["ptap_cmfb"], 0.0, 0.0)
        self.canvas.rect("m1", 0.0, 0.05, WIDTH, 0.45)
        self.canvas.label("m1", "vss", 0.3, 0.25)


def draw_cmfb(library, devices):
    cell = library.new_cell("klavo_cmfb")
    cmfb = Cmfb(cell, devices)
    vref_column = cmfb.draw_row()
    vsense_x = cmfb.draw_vsense()
    tail_start = cmfb.draw_pair(vref_column, vsense_x)
    cmfb.draw_tail(tail_start)
    cmfb.draw_rail()
    return cell


def report(extracted):
    load = wiring(extracted)
    nodes = node_capacitance()
    print(f"{'net':6} {'wiring fF':>9}  share of its node")
    for net in ("ap", "an", "bp", "bn", "vbn", "vbp"):
        farads = load.get(net, 0.0)
        share = ""
        if net in nodes:
            share = f"{100 * farads / nodes[net]:.3f} % of C_{net[0].upper()} ({nodes[net] * 1e12:.2f} pF)"
        print(f"{net:6} {farads * 1e15:9.2f}  {share}".rstrip())
    return 0


def main(argv=None):
    return leaf_main("klavo_cmfb", draw_cmfb, PCELL_GDS, PCELLS, TAPS, report, argv)

if __name__ == "__main__":
    sys.exit(main())
