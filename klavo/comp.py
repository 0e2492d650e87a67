"""Spread of the comparator's offset over the mismatch samples of a signoff sim run."""

import argparse
import re
import statistics
import sys
from pathlib import Path

from klavo.corners import CornerError

BENCH = "comp"
FIGURE = "offset_mv"
LIMIT_MV = 3.0


def samples(out, bench=BENCH, figure=FIGURE):
    """{corner: [value, ...]} and {corner: [failed sample, ...]} from each sample's run.log.

    We read the logs rather than values.csv, because signoff leaves a row out
    of values.csv altogether when one of its samples fails."""
    folders = sorted((Path(out) / "spec" / bench).glob("*_sample_*"))
    if not folders:
        raise CornerError(f"{Path(out) / 'spec' / bench} holds no mismatch sample")
    values, failed = {}, {}
    for folder in folders:
        corner, number = folder.name.rsplit("_sample_", 1)
        log = folder / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        found = re.findall(rf"(?m)^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", text)
        if len(found) == 1:
            values.setdefault(corner, []).append(float(found[0]))
        else:
            failed.setdefault(corner, []).append(int(number))
    return values, failed


def spread(numbers):
    """(count, mean, sigma, worst) of one corner's samples, worst being the largest |value|."""
    if len(numbers) < 2:
        raise CornerError(f"{len(numbers)} sample, too few for a sigma")
    return len(numbers), statistics.fmean(numbers), statistics.stdev(numbers), max(numbers, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.comp", description=__doc__)
    parser.add_argument("out", type=Path, help="the --out folder of the signoff sim run")
    arguments = parser.parse_args(argv)
    try:
        values, failed = samples(arguments.out)
        table = {corner: spread(numbers) for corner, numbers in values.items()}
    except (CornerError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"Comparator offset (mV) from the sample runs in {arguments.out / 'spec' / BENCH}")
    print("  corner      samples  mean     sigma    worst    |mean| + 4 sigma")
    missed = []
    for corner, (count, mean, sigma, worst) in table.items():
        reach = abs(mean) + 4 * sigma
        if reach > LIMIT_MV:
            missed.append(f"{corner} reaches {reach:.2f} mV")
        print(f"  {corner:<10}  {count:>7}  {mean:>7.3f}  {sigma:>7.3f}  {worst:>7.3f}  {reach:>7.3f}")
    for corner, numbers in failed.items():
        missed.append(f"{corner} samples {', '.join(map(str, sorted(numbers)))} printed no {FIGURE}")
    if missed:
        print("missed: " + "; ".join(missed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
