"""Magic's extraction with its parallel MOS fingers merged, for the benches to simulate."""

import argparse
import re
import sys
from pathlib import Path

from klavo import spice

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_\w+_[np]mos) (.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
FLIPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class ExtractionError(Exception):
    pass


def parameters(text):
    pairs = [item.split("=", 1) for item in text.split()]
    if any(len(pair) != 2 for pair in pairs):
        raise ExtractionError(f"cannot read the parameters {text!r}")
    found = dict(pairs)
    missing = [field for field in (*SUMMED, "l") if field not in found]
    if missing:
        raise ExtractionError(f"{text!r} lacks {', '.join(missing)}")
    return found


def number(text):
    try:
        return spice.number(text)
    except ValueError:
        raise ExtractionError(f"cannot read the value {text!r}") from None


def merge(lines):
    """Fingers with the same model, gate, bulk, length and width between the same two nets become one device
    with ng fingers, so that each finger keeps its own width in the model."""
    groups, order, others = {}, [], []
    for line in lines:
        match = MOS.match(line)
        if not match:
            others.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "ng" in values or "m" in values:
            raise ExtractionError(f"{name} already has fingers or a multiplier, which this merge does not expect")
        key = (model, gate, bulk, frozenset((drain, source)), values["l"], values["w"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, drain, source, values))

    merged = []
    for key in order:
        fingers = groups[key]
        name, drain, source, first = fingers[0]
        model, gate, bulk = key[:3]
        values = dict(first)
        for field in SUMMED:
            total = 0.0
            for _, finger_drain, _, finger in fingers:
                # a finger drawn the other way round has its drain on our source
                own = field if finger_drain == drain else FLIPPED.get(field, field)
                total += number(finger[own])
            values[field] = f"{total:.6g}"
        values["ng"] = str(len(fingers))
        text = " ".join(f"{field}={value}" for field, value in values.items())
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} {text}")
    return others, merged, sum(len(fingers) for fingers in groups.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.extraction", description=__doc__)
    parser.add_argument("extracted", type=Path, help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args(argv)
    try:
        lines = arguments.extracted.read_text().splitlines()
        ends = [index for index, line in enumerate(lines) if line.startswith(".ends")]
        if not lines or not lines[0].startswith("*") or len(ends) != 1:
            raise ExtractionError(f"{arguments.extracted} is not one subcircuit as Magic writes it")
        others, merged, fingers = merge(lines[:ends[0]])
        if not merged:
            raise ExtractionError(f"{arguments.extracted} holds no MOS device")
    except (OSError, ExtractionError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 1
    header = [f"{others[0]}, parallel fingers merged by klavo.extraction", *others[1:]]
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text("\n".join(header + merged + lines[ends[0]:]) + "\n")
    print(f"{arguments.merged}: {fingers} MOS fingers as {len(merged)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
