"""Spread of the comparator's offset over the mismatch samples of a signoff sim run."""

import argparse
import statistics
import sys
from pathlib import Path

from klavo.corners import CornerError, of_row, read_values

ROW = "comp_offset"
LIMIT_MV = 3.0


def spread(values, row=ROW):
    """{corner: (count, mean, sigma, worst)} of the row's mismatch samples, worst being the largest |value|."""
    samples = [value for value in of_row(values, row) if " sample " in value.where]
    corners = {}
    for value in samples:
        corners.setdefault(value.corner, []).append(value.value)
    if not corners:
        raise CornerError(f"values.csv holds no mismatch sample of the row {row}")
    table = {}
    for corner, numbers in corners.items():
        if len(numbers) < 2:
            raise CornerError(f"values.csv holds {len(numbers)} sample of the row {row} at {corner}, too few for a sigma")
        table[corner] = (len(numbers), statistics.fmean(numbers), statistics.stdev(numbers),
                         max(numbers, key=abs))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.comp", description=__doc__)
    parser.add_argument("out", type=Path, help="the --out folder of the signoff sim run")
    arguments = parser.parse_args(argv)
    try:
        table = spread(read_values(arguments.out))
    except (CornerError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"Comparator offset (mV) from {arguments.out / 'spec' / 'values.csv'}")
    print("  corner      samples  mean     sigma    worst    |mean| + 4 sigma")
    missed = False
    for corner, (count, mean, sigma, worst) in table.items():
        reach = abs(mean) + 4 * sigma
        missed |= reach > LIMIT_MV
        print(f"  {corner:<10}  {count:>7}  {mean:>7.3f}  {sigma:>7.3f}  {worst:>7.3f}  {reach:>7.3f}")
    if missed:
        print(f"missed: |mean| + 4 sigma above {LIMIT_MV:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
