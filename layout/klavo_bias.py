#!/usr/bin/env python3
"""klavo_bias layout: the ipr mirrors and the replica inverter, a trunk channel, and the pseudo-resistor replica rows."""

import math
import sys

import gdstk

from klavo_core import BUILD, Canvas, finger_span, leaf_main, print_wire_estimates, strip_x, wiring

PCELL_GDS = BUILD / "bias_pcells.gds"

# ---- devices, as in cells/klavo_bias.spice

# Fingers of each pseudo-resistor replica (0.3 by 36 um), folded into rows of ROW_FINGERS; 10 draws one
# row each. LVS merges the parallel rows into the schematic's ng=200 device.
REPLICA_FINGERS = 200
ROW_FINGERS = 10
ROWS = REPLICA_FINGERS // ROW_FINGERS
PSEUDO_L = 36.0
MIRROR_L = 60.0
# The replica inverter keeps the schematic's 1.5 um finger (the cells' fingers are 1.875 um),
# because its current density sets the cells' currents; L, orientation and dummies are the cells'.
REPLICA_W = 1.5

PCELLS = {
    "bias_pseudo_n_row": ("nmos", {"w": f"{0.3 * ROW_FINGERS:g}u", "l": f"{PSEUDO_L:g}u", "ng": ROW_FINGERS}),
    "bias_pseudo_p_row": ("pmos", {"w": f"{0.3 * ROW_FINGERS:g}u", "l": f"{PSEUDO_L:g}u", "ng": ROW_FINGERS}),
    "bias_pseudo_n": ("nmos", {"w": "0.3u", "l": f"{PSEUDO_L:g}u", "ng": 1}),
    "bias_pseudo_p": ("pmos", {"w": "0.3u", "l": f"{PSEUDO_L:g}u", "ng": 1}),
    "bias_mirror_n": ("nmos", {"w": "0.3u", "l": f"{MIRROR_L:g}u", "ng": 1}),
    "bias_cascode": ("nmos", {"w": "2u", "l": "1u", "ng": 1}),
    # XMP0, XMP1 and XMP2 each as two equal halves
    "bias_mirror_p0": ("pmos", {"w": "0.5u", "l": "4u", "ng": 1}),
    "bias_mirror_p1": ("pmos", {"w": "0.425u", "l": "4u", "ng": 1}),
    "bias_mirror_p2": ("pmos", {"w": "0.6u", "l": "4u", "ng": 1}),
    "bias_replica_n": ("nmos", {"w": f"{REPLICA_W:g}u", "l": "3u", "ng": 1}),
    "bias_replica_p": ("pmos", {"w": f"{REPLICA_W:g}u", "l": "1u", "ng": 1}),
    "bias_nm": ("nmos", {"w": "0.35u", "l": "3u", "ng": 1}),
    "bias_follower": ("nmos", {"w": "1u", "l": "10u", "ng": 1}),
    "bias_rvn": ("rppd", {"w": "0.5u", "l": "19u"}),
}

# ---- the replica arrays: rows of one device between a dummy finger at each end

DUMMY_LEN = PSEUDO_L + 0.68
ROW_LEN = finger_span(0.0, PSEUDO_L, ROW_FINGERS)[1] + 0.34
DUMMY_GAP = 0.8
X_ROW = DUMMY_LEN + DUMMY_GAP
X_DUMMY_RIGHT = X_ROW + ROW_LEN + DUMMY_GAP
ARRAY_RIGHT = X_DUMMY_RIGHT + DUMMY_LEN
X_GATE = strip_x(X_ROW, PSEUDO_L, ROW_FINGERS) + 0.55   # a row's gate contact, right of its last strip
TAP_X = (-0.3, ARRAY_RIGHT + 0.3)

TAP_GAP = 0.4        # tap active to a row's active
EDGE = TAP_GAP + 0.3  # a row's far active edge from its tap
NEAR, FAR = 0.45, 1.0  # M2 tracks beyond the far edge
N_PITCH = 4.45       # NMOS unit: a row below the ptap and one above
P_PITCH = 3.0        # PMOS unit: an ntap with a row above it, in a well of its own (NBL.b between the ntaps)
Y_N = 2.0

# NMOS rows from the bottom: a dummy row, then XRNR (A) and XRPCR (B) alternating, and a dummy row.
N_ROLES = {"A": {"s": "vbn", "d": "vprn_d", "g": "vprn"}, "B": {"s": "vbp", "d": "vprpc", "g": "vprpc"}}
# PMOS rows likewise with XRNCR (A, well on vbn) and XRPR (B, well on vbp); the dummy rows' wells
# continue the alternation.
P_ROLES = {"A": {"s": "vbn", "d": "vprnc", "g": "vprnc"}, "B": {"s": "vbp", "d": "vprp", "g": "vprp"}}

# ---- trunks on Metal3 left of the arrays, from the array outward; vprn also right of them

LEFT = ["vprpc", "vprn_d", "vbp", "vbn", "vss", "vprnc", "vprp", "vdd", "vprn", "ipr", "itune"]
TRUNK_X = {net: -1.2 - 0.8 * index for index, net in enumerate(LEFT)}
RIGHT_TRUNK = ARRAY_RIGHT + 1.2
PORTS = ("itune", "ipr", "vbn", "vbp", "vprn", "vprp", "vprnc", "vprpc", "vdd", "vss")
# buses on Metal4 over the replica inverter's group, out to the trunks (vprn on to the right trunk)
BUSES = ["vdd", "vbn", "vbp", "itune", "vprn_d", "vprn"]

# ---- the mirror column

BANK_PITCH = 1.0
BANK_DUMMY = 1.6      # outer finger to its dummy
# 16 fingers of 0.3 by 60 um turned upright: XMI0's twelve around the four single ones
BANK = ["XMI0"] * 6 + ["XMI1", "XMI3", "XMI2", "XMI4"] + ["XMI0"] * 6
BANK_NET = {"XMI0": "ipr", "XMI1": "vprp_c", "XMI2": "vprnc", "XMI3": "ipr_c", "XMI4": "vprn"}
BANK_TRACKS = ["ipr", "vprnc", "vprn", "ipr_c", "vprp_c"]
# cascodes in two halves, ABBA: (name, source, drain)
CASCODES = [("XMC", "ipr_c", "ipr_p"), ("XMC1", "vprp_c", "vprp")]
CASCODES = CASCODES + CASCODES[::-1]
CASCODE_TRACKS = ["vprp", "ipr_p", "vprn_d", "vprpc"]
# PMOS mirror in halves, ABCCBA, between two dummies: (PCell, drain)
PMIRROR = [("bias_mirror_p1", "vprn_d"), ("bias_mirror_p0", "ipr_p"), ("bias_mirror_p2", "vprpc")]
PMIRROR = PMIRROR + PMIRROR[::-1]
P_DEVICE = 4.68
P_STEP = P_DEVICE + 0.7

BANK_TAP = (len(BANK) - 1) * BANK_PITCH + 2 * BANK_DUMMY + 2.4
REPLICA_TAP = 37.5
# The mirror column and the replica group sit left of the trunks, beside the arrays.
X_HOP = min(TRUNK_X.values()) - 1.0
X_SECTION = X_HOP - 1.5 - 8 * P_STEP
Y_SECTION = 1.0

TAPS = [("ptap_bias_row", TAP_X[1] - TAP_X[0], 0.5), ("ntap_bias_row", TAP_X[1] - TAP_X[0], 1.0),
        ("ptap_bias_column", MIRROR_L + 1.13, 0.5), ("ptap_bias_bank", BANK_TAP, 0.5),
        ("ntap_bias_mirror", 8 * P_STEP - 0.3, 1.0), ("ptap_bias_replica", REPLICA_TAP, 0.5),
        ("ntap_bias_replica", 9.0, 1.0)]

ORIGIN = (-X_SECTION + 1.0, 0.0)


class Bias:
    def __init__(self, cell, devices):
        self.canvas = Canvas(cell, *ORIGIN)
        self.devices = devices
        self.spans = {net: [] for net in [*LEFT, "right"]}
        self.bus_points = {net: [] for net in BUSES}

    # ---- primitives

    def stub(self, x, y0, y1):
        self.canvas.rect("m1", x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))

    def via_pad(self, x, y):
        """Via1 on a 0.16 um stub."""
        self.canvas.box("m1", x, y, 0.25, 0.35)
        self.canvas.box("via1", x, y, 0.19)

    def m2(self, x0, x1, y):
        self.canvas.rect("m2", min(x0, x1) - 0.2, y - 0.15, max(x0, x1) + 0.2, y + 0.15)

    def to_trunk(self, net, y, *xs):
        """An M2 track through xs to the net's trunk. From the arrays it lands on the trunk with a Via2;
        from the section left of the trunks it rises to Metal4 before the channel, because the
        arrays' tracks run in the channel on Metal2."""
        trunk = TRUNK_X[net]
        if min(xs) > trunk:
            self.m2(trunk, max(xs), y)
            self.canvas.box("via2", trunk, y, 0.19)
        else:
            self.m2(min(xs), X_HOP, y)
            self.canvas.box("via2", X_HOP, y, 0.19)
            self.canvas.box("m3", X_HOP, y, 0.5, 0.3)
            self.canvas.box("via3", X_HOP, y, 0.19)
            self.canvas.rect("m4", X_HOP - 0.2, y - 0.15, trunk + 0.2, y + 0.15)
            self.canvas.box("via3", trunk, y, 0.19)
        self.spans[net].append(y)

    def to_right(self, y, x):
        self.m2(x, RIGHT_TRUNK, y)
        self.canvas.box("via2", RIGHT_TRUNK, y, 0.19)
        self.spans["right"].append(y)

    def riser(self, net, x, y):
        """From M1 at (x, y) up a Metal3 riser to the net's bus."""
        self.canvas.stack(x, y, 1, 3)
        self.bus_points[net].append((x, y))

    def place_turned(self, name, x, y, width=0.3):
        """A PCell turned by 90 degrees, its active (width wide before the turn) lower left at (x, y)."""
        device = self.devices[name]
        self.canvas.cell.add(gdstk.Reference(device, (round(self.canvas.x(x) + width, 3), round(self.canvas.y0 + y, 3)),
                                             rotation=math.pi / 2))

    # ---- replica rows

    def dummy_finger(self, name, x, low, at):
        """A one-finger dummy at x: strips and gate to its row's tap."""
        canvas = self.canvas
        canvas.place(self.devices[name], x, low)
        for index in (0, 1):
            self.stub(strip_x(x, PSEUDO_L, index), at(TAP_GAP), at(-0.2))
        middle = x + 0.34 + PSEUDO_L / 2
        canvas.rect("poly", middle - 0.15, min(at(EDGE), at(EDGE + 0.2)), middle + 0.15, max(at(EDGE), at(EDGE + 0.2)))
        canvas.poly_contact(middle, at(EDGE + 0.35))
        self.stub(middle, at(EDGE + 0.35), at(-0.2))

    def row(self, mos, tap_edge, side, roles):
        """One row beside its tap (side +1 above, -1 below); roles None draws a dummy row."""
        canvas = self.canvas

        def at(distance):
            return tap_edge + side * distance

        low = min(at(TAP_GAP), at(EDGE))
        dummy = f"bias_pseudo_{mos}"
        self.dummy_finger(dummy, 0.0, low, at)
        self.dummy_finger(dummy, X_DUMMY_RIGHT, low, at)
        canvas.place(self.devices[f"bias_pseudo_{mos}_row"], X_ROW, low)

        # gate strap on the far side, with its contact right of the last strip
        left = finger_span(X_ROW, PSEUDO_L, ROW_FINGERS)[0]
        canvas.rect("poly", left, at(EDGE + 0.18), X_GATE + 0.15, at(EDGE + 0.52))
        canvas.poly_contact(X_GATE, at(EDGE + 0.35))
        strips = [strip_x(X_ROW, PSEUDO_L, index) for index in range(ROW_FINGERS + 1)]
        if roles is None:
            for x in strips:
                self.stub(x, at(TAP_GAP), at(-0.2))
            self.stub(X_GATE, at(EDGE + 0.35), at(-0.2))
            return

        sources, drains = strips[0::2], strips[1::2]
        if mos == "n":
            for x in sources:
                self.stub(x, at(TAP_GAP), at(EDGE + NEAR))
                self.via_pad(x, at(EDGE + NEAR))
            self.to_trunk(roles["s"], at(EDGE + NEAR), max(sources))
        else:
            for x in sources:
                self.stub(x, at(EDGE), at(-0.2))
        d_track = EDGE + (FAR if mos == "n" else NEAR)
        for x in drains:
            self.stub(x, at(TAP_GAP), at(d_track))
            self.via_pad(x, at(d_track))
        self.stub(X_GATE, at(EDGE + 0.35), at(d_track))
        self.via_pad(X_GATE, at(d_track))
        if roles["g"] == roles["d"]:
            self.to_trunk(roles["d"], at(d_track), X_GATE)
        else:
            self.to_trunk(roles["d"], at(d_track), max(drains))
            self.to_right(at(d_track), X_GATE)

    def tap_to_trunk(self, net, y, x=0.1):
        self.canvas.box("via1", x, y, 0.19)
        self.to_trunk(net, y, x)

    def draw_arrays(self):
        canvas = self.canvas
        units = ROWS + 1
        for unit in range(units):
            y = Y_N + unit * N_PITCH
            canvas.place(self.devices["ptap_bias_row"], TAP_X[0], y)
            self.tap_to_trunk("vss", y + 0.25)
            self.row("n", y, -1, None if unit == 0 else N_ROLES["B"])
            self.row("n", y + 0.5, 1, None if unit == units - 1 else N_ROLES["A"])
        top = Y_N + (units - 1) * N_PITCH + 0.5 + EDGE + 0.53

        self.y_pmos = top + 0.8
        rows = 2 * ROWS + 2
        for index in range(rows):
            y = self.y_pmos + index * P_PITCH
            kind = "B" if index % 2 == 0 else "A"
            canvas.place(self.devices["ntap_bias_row"], TAP_X[0], y)
            canvas.rect("nwell", TAP_X[0] - 0.24, y - 0.24, TAP_X[1] + 0.24, y + 1.0 + EDGE + 0.31)
            self.tap_to_trunk(P_ROLES[kind]["s"], y + 0.5)
            self.row("p", y + 1.0, 1, None if index in (0, rows - 1) else P_ROLES[kind])
        self.array_top = self.y_pmos + (rows - 1) * P_PITCH + 1.0 + EDGE + 0.31

    # ---- the mirror column left of the trunks: XMI bank, cascodes, PMOS mirror

    def draw_bank(self):
        canvas = self.canvas
        y_tap = Y_SECTION
        x_first = X_SECTION + 2.0 + BANK_DUMMY
        xs = [x_first + BANK_PITCH * index for index in range(len(BANK))]
        dummies = (xs[0] - BANK_DUMMY, xs[-1] + BANK_DUMMY)
        bottom = y_tap + 0.95
        top = bottom + MIRROR_L + 0.68
        self.bank_top = top

        # substrate ties: a row under the bank and a column beside each dummy
        canvas.place(self.devices["ptap_bias_bank"], dummies[0] - 1.2, y_tap)
        self.tap_to_trunk("vss", y_tap + 0.25, dummies[1] + 0.8)
        for x in (dummies[0] - 1.0, dummies[1] + 0.5):
            self.place_turned("ptap_bias_column", x, y_tap + 0.5, 0.5)
            canvas.rect("m1", x + 0.12, y_tap + 0.12, x + 0.38, y_tap + 1.2)

        for x in xs + list(dummies):
            self.place_turned("bias_mirror_n", x - 0.15, bottom)
            canvas.rect("m1", x - 0.08, y_tap + 0.2, x + 0.08, bottom + 0.15)

        # dummies: the top strip to the column, the gate by a pad on the inner side to the ptap row
        for x, side in ((dummies[0], 1), (dummies[1], -1)):
            column = x - 0.75 if side == 1 else x + 0.75
            canvas.rect("m1", min(x, column), top - 0.23, max(x, column), top - 0.07)
            canvas.rect("m1", column - 0.13, top - 1.0, column + 0.13, top - 0.07)
            pad = x + side * 0.6
            canvas.rect("poly", min(x + side * 0.2, pad + side * 0.2), bottom + 1.0,
                        max(x + side * 0.2, pad + side * 0.2), bottom + 1.36)
            canvas.box("cont", pad, bottom + 1.18, 0.16)
            canvas.box("m1", pad, bottom + 1.18, 0.32)
            self.stub(pad, bottom + 1.18, y_tap + 0.25)

        # gate strap near the drains, contacts beside the outer fingers
        strap = (top - 1.5, top - 1.1)
        contacts = (xs[0] - 0.48, xs[-1] + 0.48)
        canvas.rect("poly", contacts[0] - 0.15, strap[0], contacts[1] + 0.15, strap[1])
        tracks = {net: top + 0.55 * (index + 1) for index, net in enumerate(BANK_TRACKS)}
        self.bank_tracks = tracks
        for x in contacts:
            canvas.poly_contact(x, sum(strap) / 2)
            self.stub(x, sum(strap) / 2, tracks["ipr"])
            self.via_pad(x, tracks["ipr"])
        points = {net: [] for net in BANK_TRACKS}
        points["ipr"].extend(contacts)
        for x, name in zip(xs, BANK):
            net = BANK_NET[name]
            self.stub(x, top - 0.15, tracks[net])
            self.via_pad(x, tracks[net])
            points[net].append(x)
        self.bank_points = points
        self.bank_right = dummies[1] + 1.0

    def draw_cascodes(self):
        canvas = self.canvas
        bottom = self.bank_top + 3.3
        x0 = self.bank_right + 1.5
        step = 1.68 + 0.7
        tracks = {net: bottom + 2.0 + 0.55 * (index + 1) for index, net in enumerate(CASCODE_TRACKS)}
        self.cascode_tracks = tracks
        points = {net: [] for net in [*CASCODE_TRACKS, "ipr_c", "vprp_c"]}
        for index, (_, source, drain) in enumerate(CASCODES):
            x = x0 + index * step
            canvas.place(self.devices["bias_cascode"], x, bottom)
            ends = (source, drain) if index < 2 else (drain, source)
            for strip, net in enumerate(ends):
                sx = strip_x(x, 1.0, strip)
                y = self.bank_tracks[net] if net == source else tracks[net]
                self.stub(sx, bottom + 1.0, y)
                self.via_pad(sx, y)
                points[net].append(sx)
        right = x0 + 3 * step + 1.34
        contact = x0 - 0.45
        canvas.rect("poly", contact - 0.15, bottom - 0.52, right, bottom - 0.18)
        canvas.poly_contact(contact, bottom - 0.35)
        self.stub(contact, bottom - 0.35, self.bank_tracks["ipr"])
        self.via_pad(contact, self.bank_tracks["ipr"])
        self.bank_points["ipr"].append(contact)
        for net in ("ipr_c", "vprp_c"):
            self.bank_points[net].extend(points[net])
        self.cascode_points = {net: points[net] for net in CASCODE_TRACKS}
        self.cascode_top = bottom + 2.0

    def draw_pmirror(self):
        canvas = self.canvas
        bottom = self.cascode_top + 2.7
        x0 = X_SECTION + 1.0
        tracks = self.cascode_tracks
        points = self.cascode_points
        ntap = bottom + 0.6 + 1.2
        sources = []
        for slot in range(8):
            x = x0 + slot * P_STEP
            if slot in (0, 7):
                canvas.place(self.devices["bias_mirror_p0"], x, bottom)
                for index in (0, 1):
                    sources.append(strip_x(x, 4.0, index))
                canvas.rect("poly", x + 0.34, bottom + 0.5, x + 4.34, bottom + 1.03)
                canvas.box("cont", x + 2.34, bottom + 0.85, 0.16)
                canvas.rect("m1", x + 2.18, bottom + 0.69, x + 2.5, ntap + 0.5)
                continue
            name, drain = PMIRROR[slot - 1]
            canvas.place(self.devices[name], x, bottom)
            ends = ("vdd", drain) if slot < 4 else (drain, "vdd")
            for index, net in enumerate(ends):
                sx = strip_x(x, 4.0, index)
                if net == "vdd":
                    sources.append(sx)
                else:
                    self.stub(sx, bottom + 0.2, tracks[net])
                    self.via_pad(sx, tracks[net])
                    points[net].append(sx)
        for x in sources:
            self.stub(x, bottom + 0.2, ntap + 0.5)
        contact = x0 + P_STEP - 0.35
        canvas.rect("poly", contact - 0.15, bottom - 0.52, x0 + 6 * P_STEP + 4.34, bottom - 0.18)
        canvas.poly_contact(contact, bottom - 0.35)
        self.stub(contact, bottom - 0.35, tracks["ipr_p"])
        self.via_pad(contact, tracks["ipr_p"])
        points["ipr_p"].append(contact)
        canvas.place(self.devices["ntap_bias_mirror"], x0, ntap)
        canvas.rect("nwell", x0 - 0.31, bottom - 0.31, x0 + 8 * P_STEP - 0.3 + 0.24, ntap + 1.24)
        self.tap_to_trunk("vdd", ntap + 0.5, x0 + 8 * P_STEP - 0.7)
        self.column_top = ntap + 1.24

        # the column's tracks: each to its trunk, or only between its ends
        for net, y in {**self.bank_tracks, **tracks}.items():
            xs = {**self.bank_points, **points}[net]
            if net in TRUNK_X:
                self.to_trunk(net, y, *xs)
            else:
                self.m2(min(xs), max(xs), y)

    # ---- the replica inverter, XMNM, the follower and XRVN, over the column

    def draw_replica(self):
        canvas = self.canvas
        y_tap = self.column_top + 0.8
        x = X_SECTION + 1.0
        canvas.place(self.devices["ptap_bias_replica"], x - 0.5, y_tap)
        self.tap_to_trunk("vss", y_tap + 0.25, x - 0.5 + REPLICA_TAP - 0.4)
        # NMOS row as in klavo_gm: active 1.9 um over the ptap row, gate strap above, dummies at both ends
        bottom = y_tap + 0.5 + 1.9
        top = bottom + REPLICA_W
        positions = [x, x + 4.68, x + 9.36]
        for index, px in enumerate(positions):
            canvas.place(self.devices["bias_replica_n"], px, bottom)
            if index != 1:
                for strip in (0, 1):
                    self.stub(strip_x(px, 3.0, strip), bottom, y_tap + 0.25)
                canvas.rect("poly", px + 0.34, bottom - 0.52, px + 3.34, bottom - 0.005)
                canvas.box("cont", px + 1.84, bottom - 0.345, 0.16)
                canvas.rect("m1", px + 1.68, y_tap + 0.25, px + 2.0, bottom - 0.185)
        xn = positions[1]
        source, drain = strip_x(xn, 3.0, 0), strip_x(xn, 3.0, 1)
        self.stub(source, bottom, y_tap + 0.25)
        contact = xn + 3.68 + 0.45
        canvas.rect("poly", xn + 0.34, top + 0.18, contact + 0.15, top + 0.52)
        canvas.poly_contact(contact, top + 0.35)
        canvas.rect("m1", drain - 0.08, top - 0.2, drain + 0.08, top + 0.51)
        canvas.rect("m1", drain - 0.08, top + 0.19, contact, top + 0.51)
        self.stub(contact, top + 0.35, top + 1.2)
        self.riser("itune", contact, top + 1.2)

        # PMOS row: gate strap below, ntap 1.9 um over the active, in its well
        p_bottom = top + 2.6
        p_top = p_bottom + REPLICA_W
        ntap = p_top + 1.9
        p_positions = [x + 3.0, x + 5.68, x + 8.36]
        for index, px in enumerate(p_positions):
            canvas.place(self.devices["bias_replica_p"], px, p_bottom)
            strips = (0, 1) if index != 1 else (0,)
            for strip in strips:
                self.stub(strip_x(px, 1.0, strip), p_bottom + 0.2, ntap + 0.5)
            if index != 1:
                canvas.rect("poly", px + 0.34, p_top + 0.005, px + 1.34, p_top + 0.52)
                canvas.box("cont", px + 0.84, p_top + 0.345, 0.16)
                canvas.rect("m1", px + 0.68, p_top + 0.185, px + 1.0, ntap + 0.5)
        xp = p_positions[1]
        drain = strip_x(xp, 1.0, 1)
        contact = xp + 1.68 + 0.45
        canvas.rect("poly", xp + 0.34, p_bottom - 0.52, contact + 0.15, p_bottom - 0.18)
        canvas.poly_contact(contact, p_bottom - 0.35)
        canvas.rect("m1", drain - 0.08, p_bottom - 0.51, drain + 0.08, p_bottom + 0.2)
        canvas.rect("m1", drain - 0.08, p_bottom - 0.51, contact, p_bottom - 0.19)
        self.stub(contact, p_bottom - 0.35, p_bottom - 1.0)
        self.riser("vbp", contact, p_bottom - 1.0)
        canvas.place(self.devices["ntap_bias_replica"], x + 2.2, ntap)
        canvas.rect("nwell", x + 2.2 - 0.31, p_bottom - 0.31, x + 11.2 + 0.31, ntap + 1.24)
        self.riser("vdd", x + 10.6, ntap + 0.5)

        # XMNM: vbp from vbn
        xm = x + 15.0
        m_bottom = y_tap + 0.95
        canvas.place(self.devices["bias_nm"], xm, m_bottom)
        self.stub(strip_x(xm, 3.0, 0), m_bottom, y_tap + 0.25)
        drain = strip_x(xm, 3.0, 1)
        self.stub(drain, m_bottom + 0.2, m_bottom + 1.6)
        self.riser("vbp", drain, m_bottom + 1.6)
        canvas.rect("poly", xm + 0.34, m_bottom + 0.53, xm + 3.34, m_bottom + 0.87)
        canvas.poly_contact(xm + 1.84, m_bottom + 0.7)
        self.stub(xm + 1.84, m_bottom + 0.7, m_bottom + 2.4)
        self.riser("vbn", xm + 1.84, m_bottom + 2.4)

        # XMF: the follower from vdd onto vprn, its gate on vprn_d
        xf = xm + 6.0
        canvas.place(self.devices["bias_follower"], xf, m_bottom)
        source, drain = strip_x(xf, 10.0, 0), strip_x(xf, 10.0, 1)
        self.stub(source, m_bottom + 0.2, m_bottom + 1.6)
        self.riser("vprn", source, m_bottom + 1.6)
        self.stub(drain, m_bottom + 0.2, m_bottom + 1.6)
        self.riser("vdd", drain, m_bottom + 1.6)
        canvas.rect("poly", xf + 0.34, m_bottom + 1.18, xf + 10.34, m_bottom + 1.52)
        canvas.poly_contact(xf + 5.34, m_bottom + 1.35)
        self.stub(xf + 5.34, m_bottom + 1.35, m_bottom + 2.4)
        self.riser("vprn_d", xf + 5.34, m_bottom + 2.4)

        # XRVN from itune to vbn, upright
        xr = xf + 14.0
        r_bottom = y_tap + 3.0
        canvas.place(self.devices["bias_rvn"], xr, r_bottom)
        canvas.rect("m1", xr - 1.2, r_bottom - 0.43, xr + 0.48, r_bottom - 0.13)
        self.riser("vbn", xr - 1.0, r_bottom - 0.28)
        self.riser("itune", xr + 0.25, r_bottom + 19.28)
        self.replica_top = r_bottom + 19.61

    # ---- trunks, buses and ports

    def draw_wiring(self):
        canvas = self.canvas
        y_bus = self.replica_top + 1.0
        buses = {net: y_bus + 0.8 * index for index, net in enumerate(BUSES)}
        top = max(y_bus + 0.8 * len(BUSES), self.array_top) + 0.5
        for net, y in buses.items():
            xs = [x for x, _ in self.bus_points[net]] + [TRUNK_X[net]]
            if net == "vprn":
                xs.append(RIGHT_TRUNK)
                self.spans["right"].append(y)
            canvas.rect("m4", min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
            for x, y0 in self.bus_points[net]:
                canvas.rect("m3", x - 0.15, y0, x + 0.15, y + 0.2)
                canvas.box("via3", x, y, 0.19)
            canvas.box("via3", TRUNK_X[net], y, 0.19)
            if net == "vprn":
                canvas.box("via3", RIGHT_TRUNK, y, 0.19)
            self.spans[net].append(y)
        # the ports on their trunks at the top edge
        for net, x in TRUNK_X.items():
            ys = self.spans[net]
            canvas.rect("m3", x - 0.15, min(ys) - 0.3, x + 0.15, top if net in PORTS else max(ys) + 0.3)
            if net in PORTS:
                canvas.label("m3", net, x, top - 0.3)
        ys = self.spans["right"]
        canvas.rect("m3", RIGHT_TRUNK - 0.15, min(ys) - 0.3, RIGHT_TRUNK + 0.15, max(ys) + 0.3)


def draw_bias(library, devices):
    cell = library.new_cell("klavo_bias")
    bias = Bias(cell, devices)
    bias.draw_arrays()
    bias.draw_bank()
    bias.draw_cascodes()
    bias.draw_pmirror()
    bias.draw_replica()
    bias.draw_wiring()
    return cell




def report(extracted):
    """The wiring inside the block; its schematic has no estimated loads, klavo_lpf's sit between the blocks."""
    load = wiring(extracted)
    print_wire_estimates(load, "bias block")
    print(f"{'net':8} {'wiring fF':>9}")
    for net in ("ipr", "itune", "vbn", "vbp", "vprn", "vprp", "vprnc", "vprpc"):
        print(f"{net:8} {load.get(net, 0.0) * 1e15:9.2f}")
    return 0


def main(argv=None):
    return leaf_main("klavo_bias", draw_bias, PCELL_GDS, PCELLS, TAPS, report, argv)

if __name__ == "__main__":
    sys.exit(main())
