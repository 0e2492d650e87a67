"""Figures of signoff sim runs over corners and samples, and the corner table of the gm/ID sweeps."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/klavo.limits.toml")
CROSSINGS = Path("design/klavo_crossings.toml")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class CornerError(ValueError):
    """A corner that is not defined, or a run whose figures can't be read."""


# corner table

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def passives(self):
        parts = {self.res, self.cap, self.hbt}
        return parts.pop() if len(parts) == 1 else f"res {self.res}, cap {self.cap}, hbt {self.hbt}"


def load(path=LIMITS):
    """{name: Corner} of the [[corner]] entries of one TOML file, in its order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path} does not exist")
    with path.open("rb") as stream:
        entries = tomllib.load(stream).get("corner", [])
    if not entries:
        raise CornerError(f"{path} defines no [[corner]]")
    corners = {}
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CornerError(f"a corner in {path} lacks {', '.join(missing)}")
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                        entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
    return corners


def find(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"no corner {name!r} in {path}; there are {', '.join(corners)}")
    return corners[name]


def write_header(corner, path, pdk_root=None):
    """Transistor models, temperature and supply for the gm/ID sweeps, which simulate bare devices."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    models = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {corner.name}\n.lib {models}/cornerMOSlv.lib mos_{corner.process}\n"
                    f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    return path


# signoff sim results

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]


def read_values(out):
    """Every line of spec/values.csv that signoff sim left in its --out folder."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise CornerError(f"{path} does not exist: signoff sim did not finish there")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise CornerError(f"{path} does not begin with the columns {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row, where, text, unit, netlist = line
            value = float(text)
        except ValueError:
            raise CornerError(f"{path}, line {number}: can't read {','.join(line)!r}") from None
        if not math.isfinite(value) or not row or not where:
            raise CornerError(f"{path}, line {number}: {','.join(line)!r} holds no finite figure")
        values.append(Value(row, where, value, unit, netlist))
    if not values:
        raise CornerError(f"{path} holds no figure")
    return values


def of_row(values, row, corner=None, where=None):
    """The values of one row, at one corner (every sample) or at one exact where; at least one."""
    found = [value for value in values if value.row == row and (corner is None or value.corner == corner)
             and (where is None or value.where == where)]
    if not found:
        place = f" at {where or corner}" if where or corner else ""
        raise CornerError(f"values.csv holds no value of the row {row}{place}")
    return found


def one(values, row, where):
    found = of_row(values, row, where=where)
    if len(found) != 1:
        raise CornerError(f"values.csv holds {len(found)} values of the row {row} at {where}, not one")
    return found[0].value


def logged(out, bench, where, name):
    """A figure that no row judges, from the logs of one run (the deck's and its post-processing's):
    it must be printed exactly once."""
    # signoff names a run's folder after its conditions, with anything but letters, digits and . + - as _
    folder = Path(out) / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)
    log = folder / "run.log"
    if not log.is_file():
        present = sorted(path.name for path in folder.parent.glob("*")) if folder.parent.is_dir() else []
        raise CornerError(f"{log} does not exist (runs there: {', '.join(present) or 'none'})")
    text = log.read_text(errors="replace")
    if (folder / "post.log").is_file():
        text += "\n" + (folder / "post.log").read_text(errors="replace")
    numbers = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(numbers) != 1:
        raise CornerError(f"{log} and its post.log print {name} {len(numbers)} times, not once")
    try:
        value = float(numbers[0])
    except ValueError:
        raise CornerError(f"{log}: {name} = {numbers[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise CornerError(f"{log}: {name} is not finite")
    return value


def limits(path=LIMITS):
    """{row: (min, max)} of the specification's rows."""
    with Path(path).open("rb") as stream:
        return {entry["name"]: (entry.get("min"), entry.get("max")) for entry in tomllib.load(stream).get("spec", [])}


def misses(numbers, bounds):
    low, high = bounds
    return sum((low is not None and number < low) or (high is not None and number > high) for number in numbers)


def netlists(values):
    return ", ".join(sorted({value.netlist for value in values}))


# crossings

# label, row, whether the specification limits it
CROSSING_COLUMNS = (
    ("node DC (mV)", "node_dc", True),
    ("fg corner (kHz)", "fg_corner", True),
    ("CMFB PM (deg)", "cmfb_pm", True),
    ("Q, switch open and closed", "q_1mhz", True),
    ("noise (uVrms)", "noise", True),
    ("trim code", "trim_code", False),
    ("trim error (%)", "trim_error", True),
    ("spread (%)", "trim_spread", False),
    ("operating points", "op_converged", False),
)


def worst(numbers, bounds):
    low, high = bounds
    return min(numbers) if high is None and low is not None else max(numbers, key=abs)


def crossings(out, config=CROSSINGS, limits_path=LIMITS):
    values = read_values(out)
    bounds = limits(limits_path)
    header = ["corner", "process", "vdd (V)", "temp (C)", "passives"] + [label for label, *_ in CROSSING_COLUMNS]
    table, missed = [], []
    for corner in load(config).values():
        line = [corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", corner.passives]
        for label, row, limited in CROSSING_COLUMNS:
            numbers = [value.value for value in of_row(values, row, corner=corner.name)]
            # node DC shows the worst of its mismatch samples, and Q its two switch states
            expected = 2 if row == "q_1mhz" else 1
            if len(numbers) != expected and row != "node_dc":
                raise CornerError(f"values.csv holds {len(numbers)} values of the row {row} at {corner.name}, "
                                  f"not {expected}")
            if row == "q_1mhz":
                text = f"{min(numbers):.3g} to {max(numbers):.3g}"
                failing = [number for number in numbers if misses([number], bounds[row])]
            else:
                number = worst(numbers, bounds[row]) if limited else numbers[0]
                text = f"{number:.0f}" if row == "trim_code" else f"{number:.3g}"
                failing = [number] if limited and misses([number], bounds[row]) else []
            for number in failing:
                missed.append(f"{corner.name} {label} {number:.4g}")
            if failing:
                text += " (missed)"
            line.append(text)
        table.append(line)
    print(f"Crossings, {netlists(values)}, from {Path(out) / 'spec' / 'values.csv'}")
    print_table(header, table)
    return missed


# mismatch

MC_ROWS = (
    ("node DC (mV)", "node_dc", "node_dc"),
    ("trim code", "mc_trim_code", None),
    ("trim error (%)", "mc_trim_error", "trim_error"),
)


def mismatch(out, limits_path=LIMITS):
    values = read_values(out)
    bounds = limits(limits_path)
    header = ["figure", "samples", "min", "max", "missed"]
    table, missed = [], []
    for label, row, limit in MC_ROWS:
        numbers = [value.value for value in of_row(values, row) if " sample " in value.where]
        if len(numbers) < 2:
            raise CornerError(f"values.csv holds {len(numbers)} mismatch samples of the row {row}")
        count = misses(numbers, bounds[limit]) if limit else None
        if count:
            missed.append(f"{label}: {count} of {len(numbers)} samples")
        table.append([label, str(len(numbers)), f"{min(numbers):.4g}", f"{max(numbers):.4g}",
                      "" if count is None else str(count)])
    print(f"Mismatch samples, {netlists(values)}, from {Path(out) / 'spec' / 'values.csv'}")
    print_table(header, table)
    return missed


def print_table(header, table):
    widths = [max(len(line[column]) for line in [header, *table]) for column in range(len(header))]
    for line in [header, *table]:
        print("  " + "  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.corners",
                                     description="Tables of the crossings and mismatch runs of signoff sim")
    parser.add_argument("kind", choices=("crossings", "mc"))
    parser.add_argument("out", type=Path, help="the --out folder of the signoff sim run")
    parser.add_argument("--config", type=Path, default=CROSSINGS, help="configuration that defines the crossings")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "crossings":
            missed = crossings(arguments.out, arguments.config)
        else:
            missed = mismatch(arguments.out)
    except (CornerError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if missed:
        print("missed: " + "; ".join(missed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
