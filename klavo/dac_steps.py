"""The DAC's step at every code of both bands, its extraction against its schematic, from two dac_check logs."""

import argparse
import re
import sys
from pathlib import Path

CODES = 128
BANDS = (("band 0", ""), ("low band", "low_"))


class StepsError(Exception):
    pass


def currents(log, prefix):
    text = Path(log).read_text(errors="replace")
    found = {int(code): float(value) for code, value in
             re.findall(rf"^{prefix}itune_code(\d+)_na = (\S+)$", text, re.M)}
    if sorted(found) != list(range(CODES)):
        raise StepsError(f"{log} holds {len(found)} of the {CODES} codes of {prefix or 'band 0 '}itune")
    return [found[code] for code in range(CODES)]


def steps(values):
    lsb = (values[-1] - values[0]) / (CODES - 1)
    return lsb, [(high - low) / lsb for low, high in zip(values, values[1:])]


def compare(schematic_log, extracted_log):
    lines = []
    for name, prefix in BANDS:
        drawn, typed = currents(extracted_log, prefix), currents(schematic_log, prefix)
        lsb, drawn_steps = steps(drawn)
        typed_lsb, typed_steps = steps(typed)
        worst = max(range(CODES - 1), key=lambda code: abs(drawn_steps[code] - typed_steps[code]))
        lines.append(
            f"{name}: LSB {lsb:.3f} nA against {typed_lsb:.3f} nA ({100 * (lsb / typed_lsb - 1):+.3f} %), "
            f"code 0 {drawn[0]:.2f} against {typed[0]:.2f} nA, steps {min(drawn_steps):.4f} to {max(drawn_steps):.4f} LSB, "
            f"largest difference {drawn_steps[worst] - typed_steps[worst]:+.4f} LSB (code {worst} to {worst + 1})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.dac_steps", description=__doc__)
    parser.add_argument("schematic_log")
    parser.add_argument("extracted_log")
    arguments = parser.parse_args(argv)
    try:
        print("\n".join(compare(arguments.schematic_log, arguments.extracted_log)))
    except (OSError, StepsError) as error:
        print(f"dac steps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
