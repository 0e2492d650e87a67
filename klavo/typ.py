"""The whole filter at typical through signoff sim: `make typ`."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from klavo.corners import CornerError, logged, one, read_values

CONFIG = "signoff/klavo.toml"
OUT = Path("build/typ")
BENCHES = ("ac", "thd", "noise", "idd")
OPEN, CLOSED = "typ adc_sw=0", "typ adc_sw=1"

# label, unit, bench, row (None: no row judges it, so it is read from the run's log), figure, where, condition
ROWS = (
    ("cutoff at code 0", "kHz", "ac", "f0_code0", "f0_code0_khz", OPEN, "switch open"),
    ("cutoff at code 0", "kHz", "ac", "f0_code0", "f0_code0_khz", CLOSED, "switch closed"),
    ("cutoff at code 64", "kHz", "ac", None, "f0_code64_khz", OPEN, "switch open"),
    ("cutoff at code 64", "kHz", "ac", None, "f0_code64_khz", CLOSED, "switch closed"),
    ("cutoff at code 127", "kHz", "ac", "f0_code127", "f0_code127_khz", OPEN, "switch open"),
    ("cutoff at code 127", "kHz", "ac", "f0_code127", "f0_code127_khz", CLOSED, "switch closed"),
    ("1 MHz setting (band)", "", "ac", None, "band_1mhz", CLOSED, "searched with the switch closed"),
    ("1 MHz setting (code)", "", "ac", None, "code_1mhz", CLOSED, "searched with the switch closed"),
    ("Q at the 1 MHz setting", "", "ac", "q_1mhz", "q_1mhz", OPEN, "switch open"),
    ("Q at the 1 MHz setting", "", "ac", "q_1mhz", "q_1mhz", CLOSED, "switch closed"),
    ("Q at the 400 kHz setting", "", "ac", None, "q_400khz", CLOSED, "switch closed"),
    ("pass-band gain at the 400 kHz setting", "dB", "ac", None, "gain_400khz_db", CLOSED, "at 10 kHz, switch closed"),
    ("Q at the 2 MHz setting", "", "ac", None, "q_2mhz", CLOSED, "switch closed"),
    ("pass-band gain at the 2 MHz setting", "dB", "ac", None, "gain_2mhz_db", CLOSED, "at 10 kHz, switch closed"),
    ("THD, 500 mVpp at 100 kHz", "dB", "thd", "thd", "thd_db", "typ", "switch clocked"),
    ("input noise, 10 kHz to 1 MHz", "uVrms", "noise", "noise", "in_uvrms", "typ", "switch closed"),
    ("supply current", "uA", "idd", "idd", "idd_ua", "typ", "switch clocked"),
)


def simulate(bench, out=OUT):
    """One signoff sim run at typ; its printout goes to build/typ/BENCH.log, beside its --out folder."""
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", "typ", "--out", str(out / bench), "-j", "1"]
    with (out / f"{bench}.log").open("w") as log:
        return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode


# signoff sim closes with the cells it took from schematics, or "Configured netlists" when none
SCHEMATICS = re.compile(r"^Not a sign-off\. (?:Schematic of ([\w, ]+)|Configured netlists); runs in", re.M)
DRAWN = ("klavo_core", "klavo_dac", "klavo_bias", "klavo_cmfb")


def simulated_from(out=OUT):
    """What the runs simulated, from signoff sim's own closing line in each log: drawn blocks that no
    log names as a schematic were simulated from their extraction."""
    schematic = set()
    for bench in BENCHES:
        log = out / f"{bench}.log"
        found = SCHEMATICS.findall(log.read_text(errors="replace")) if log.is_file() else []
        if not found:
            raise CornerError(f"{log} does not say which cells were simulated from their schematics")
        schematic.update(name.strip() for name in found[-1].split(",") if name.strip())
    extracted = [cell for cell in DRAWN if cell not in schematic]
    parts = [f"{cell} from its extraction" for cell in extracted]
    if schematic:
        parts.append(f"{', '.join(sorted(schematic))} from their schematics")
    return "; ".join(parts)


def table(out=OUT):
    values = {bench: read_values(out / bench) for bench in BENCHES}
    lines = []
    for label, unit, bench, row, figure, where, condition in ROWS:
        if row:
            number = one(values[bench], row, where)
        else:
            number = logged(out / bench, bench, where, figure)
        lines.append((label, condition, f"{number:.4g}", unit))
    return simulated_from(out), lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.typ", description=__doc__)
    parser.add_argument("--jobs", type=int, default=len(BENCHES), help="signoff sim runs at a time")
    arguments = parser.parse_args(argv)

    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        codes = dict(zip(BENCHES, pool.map(simulate, BENCHES)))
    try:
        netlist, lines = table()
    except CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        for bench, code in codes.items():
            if code:
                print(f"error: signoff sim {bench} exited with {code}; see {OUT / bench}.log", file=sys.stderr)
        return 1

    print(f"Klavo at typ, as simulated by signoff sim at typ ({netlist})")
    widths = [max(len(line[column]) for line in lines) for column in range(3)]
    for label, condition, number, unit in lines:
        print(f"  {label:{widths[0]}}  {condition:{widths[1]}}  {number:>{widths[2]}} {unit}".rstrip())

    # a missed row still leaves its figures, so the table is printed before the failure
    failed = {bench: code for bench, code in codes.items() if code}
    for bench, code in failed.items():
        print(f"error: signoff sim {bench} exited with {code} (a run failed or a row missed); see {OUT / bench}.log",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
