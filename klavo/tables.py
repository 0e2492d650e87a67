"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, and their look-up.

PMOS rows hold magnitudes (|VGS|, |ID|/W), like the NMOS rows.
"""

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from klavo import corners as corner_table
from klavo import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "klavo.limits.toml"
TABLES = ROOT / "build" / "tables"

CORNERS = ("typ", "slow_cold", "fast_hot")
DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
WIDTH_UM = 5.0
VGS_STEP = 0.01
SUMMARY_GM_ID = (8, 12, 16, 20)
COLUMNS = ("L_um", "VGS_V", "ID_W_A_per_um", "gm_ID_per_V", "gm_gds", "fT_Hz")
OP_PARAMETERS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
TIMEOUT_S = 120


class TableError(RuntimeError):
    pass


# sweep deck
def _instance(device, index):
    return f"x{device[0]}{index}"


def _vector(device, index, parameter):
    return f"@n.{_instance(device, index)}.nsg13_lv_{device}[{parameter}]"


def _deck(corner_name, vdd):
    lines = [f"gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos at {corner_name}",
             ".include header.spice",
             "vsup sup 0 {vdd}",
             "vdn dn 0 {vdd/2}",
             "vdp dp 0 {vdd/2}",
             "vgn gn 0 0",
             "egp gp sup gn 0 -1"]

    # one instance per length on shared nodes
    vectors = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"{_instance('nmos', index)} dn gn 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u")
        lines.append(f"{_instance('pmos', index)} dp gp sup sup sg13_lv_pmos w={WIDTH_UM}u l={length}u")
        for device in DEVICES:
            vectors += [_vector(device, index, parameter) for parameter in OP_PARAMETERS]

    lines.append(".save " + vectors[0])
    lines += [f"+ {vector}" for vector in vectors[1:]]
    lines += [".control",
              f"dc vgn 0 {vdd:.4f} {VGS_STEP}",
              "set wr_singlescale"]
    lines.append("wrdata sweep.txt " + " ".join(vectors))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def _read_columns(folder, vectors, points):
    data = spice.read_wrdata(folder / "sweep.txt", len(vectors) + 1, min_rows=points)
    if len(data) != points:
        raise TableError(f"{folder / 'sweep.txt'} holds {len(data)} rows, expected {points}")
    columns = {name: data[:, position + 1] for position, name in enumerate(vectors)}
    columns["vgs"] = data[:, 0]
    return columns


def sweep_corner(corner_name, out=TABLES):
    corner = corner_table.find(corner_name, LIMITS)
    folder = Path(out) / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    corner_table.write_header(corner, folder / "header.spice")
    spice.write_spiceinit(folder)
    deck, vectors = _deck(corner_name, corner.vdd)
    (folder / "sweep.spice").write_text(deck)
    spice.run(folder / "sweep.spice", timeout=TIMEOUT_S)

    points = int(round(corner.vdd / VGS_STEP)) + 1
    columns = _read_columns(folder, vectors, points)
    for device in DEVICES:
        rows = []
        for index, length in enumerate(LENGTHS_UM):
            def value(parameter):
                return np.abs(columns[_vector(device, index, parameter)])
            current, gm, gds = value("ids"), value("gm"), value("gds")
            # PSP reports the overlaps apart from its intrinsic cgg
            gate = value("cgg") + value("cgsol") + value("cgdol")
            if np.any(current <= 0) or np.any(gds <= 0) or np.any(gate <= 0):
                raise TableError(f"{device} L={length} um at {corner_name}: "
                                 "zero current, gds or gate capacitance")
            for k, vgs in enumerate(columns["vgs"]):
                rows.append((length, vgs, current[k] / WIDTH_UM, gm[k] / current[k],
                             gm[k] / gds[k], gm[k] / (2 * math.pi * gate[k])))
        with open(folder / f"{device}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for row in rows:
                writer.writerow([f"{row[0]:g}", f"{row[1]:.4f}"] + [f"{x:.6e}" for x in row[2:]])
    return folder


# look-up
def read_table(path):
    path = Path(path)
    if not path.exists():
        raise TableError(f"no table at {path}, run make tables")
    with open(path) as handle:
        reader = csv.reader(handle)
        header = tuple(next(reader))
        if header != COLUMNS:
            raise TableError(f"{path} has columns {header}, expected {COLUMNS}")
        data = np.array([[float(x) for x in row] for row in reader])
    if data.ndim != 2 or len(data) < 2:
        raise TableError(f"{path} holds fewer than two rows")
    curves = {}
    for length in np.unique(data[:, 0]):
        curves[float(length)] = data[data[:, 0] == length]
    return curves


def _falling_branch(curve):
    """Rows from the peak of gm/ID towards strong inversion, while gm/ID keeps falling."""
    curve = curve[np.argsort(curve[:, 1])]
    start = int(np.argmax(curve[:, 3]))
    stop = start + 1
    while stop < len(curve) and curve[stop, 3] < curve[stop - 1, 3]:
        stop += 1
    return curve[start:stop]


def _at_gm_id(curve, gm_id, where):
    branch = _falling_branch(curve)
    low, high = branch[-1, 3], branch[0, 3]
    if not low <= gm_id <= high or len(branch) < 2:
        raise ValueError(f"gm/ID {gm_id} is outside {low:.3g} to {high:.3g} {where}")

    # np.interp needs a rising abscissa
    x = branch[::-1, 3]
    return (math.exp(np.interp(gm_id, x, np.log(branch[::-1, 2]))),
            float(np.interp(gm_id, x, branch[::-1, 4])),
            math.exp(np.interp(gm_id, x, np.log(branch[::-1, 5]))))


def lookup(device, corner, L, gm_id, tables=TABLES):
    """ID/W (A/um), gm/gds and fT (Hz) of a device of length L (um) at gm/ID (1/V)."""
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is neither of {DEVICES}")
    curves = read_table(Path(tables) / corner / f"{device}.csv")
    lengths = sorted(curves)
    if not lengths[0] <= L <= lengths[-1]:
        raise ValueError(f"L = {L} um is outside the table's {lengths[0]} to {lengths[-1]} um")
    where = f"for {device} at {corner}"
    upper = next(length for length in lengths if length >= L)
    if upper == L:
        values = _at_gm_id(curves[upper], gm_id, f"{where}, L = {upper} um")
    else:
        lower = max(length for length in lengths if length < L)
        below = _at_gm_id(curves[lower], gm_id, f"{where}, L = {lower} um")
        above = _at_gm_id(curves[upper], gm_id, f"{where}, L = {upper} um")

        # log-log between lengths, since all three follow powers of L
        share = math.log(L / lower) / math.log(upper / lower)
        values = tuple(math.exp((1 - share) * math.log(a) + share * math.log(b))
                       for a, b in zip(below, above))
    return dict(zip(("id_w", "gm_gds", "ft"), values))


# summary
def summary(tables=TABLES, corners=CORNERS):
    lines = []
    for corner in corners:
        for device in DEVICES:
            curves = read_table(Path(tables) / corner / f"{device}.csv")
            lines.append(f"{corner} sg13_lv_{device}: ID/W (uA/um) and gm/gds at |VDS| = vdd/2")
            lines.append("  L (um) " + "".join(f"   gm/ID {g:<2d}      " for g in SUMMARY_GM_ID))
            for length in sorted(curves):
                cells = []
                for gm_id in SUMMARY_GM_ID:
                    try:
                        point = lookup(device, corner, length, gm_id, tables)
                        cells.append(f"{point['id_w'] * 1e6:9.4f} {point['gm_gds']:6.1f}   ")
                    except ValueError:
                        cells.append(f"{'-':>9s} {'-':>6s}   ")
                lines.append(f"  {length:6.2f} " + "".join(cells))
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="one corner (repeatable), default all three")
    parser.add_argument("--out", type=Path, default=TABLES)
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)

    # two ngspice runs at a time at most
    with ThreadPoolExecutor(max_workers=2) as pool:
        folders = list(pool.map(lambda name: sweep_corner(name, args.out), corners))
    for folder in folders:
        print(f"wrote {folder}/nmos.csv and pmos.csv")
    text = summary(args.out, corners)
    (Path(args.out) / "summary.txt").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
