"""Magic's extraction reduced for the benches: parallel MOS fingers and series resistor segments merged."""

import argparse
import re
import sys
from pathlib import Path

from klavo import spice

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_\w+_[np]mos) (.*)$")
RESISTOR = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (rppd) (.*)$")
WIRE = re.compile(r"^Cw\S* (\S+) (\S+) (\S+)$")
# Body length that stands for the two extra contact heads at each joint of a chain, so that the
# merged device keeps the chain's resistance: two 34 um rppd segments of 0.5 um in series are
# 140 Ohm above one 68 um device in ngspice at typ, and the body is 508 Ohm/um.
JOINT_UM = {("rppd", "0.5u"): 0.276}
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


def wires(lines):
    """Wiring capacitors as {(net, net): farads}, and the other lines."""
    caps, others = {}, []
    for line in lines:
        wire = WIRE.match(line)
        if wire:
            a, b, value = wire.groups()
            if a != b:
                key = tuple(sorted((a, b)))
                caps[key] = caps.get(key, 0.0) + number(value)
        else:
            others.append(line)
    return caps, others


def chains(lines, ports):
    """Series rppd segments joined by nets that nothing else touches become one device at the summed
    length, in the place of the chain's first segment; a joint's capacitors go to the chain's two ends in
    proportion to its place along it. Every other line keeps its place, because the node order decides
    which way a marginal operating point converges."""
    resistors, kept, used = {}, [], {}
    for line in lines:
        match = RESISTOR.match(line)
        fields = line.split()
        if match:
            name, a, b, body, model, rest = match.groups()
            values = dict(item.split("=", 1) for item in rest.split())
            resistors[name] = (a, b, body, model, values, line)
            kept.append(name)
            for net in (a, b):
                used.setdefault(net, []).append(name)
        else:
            kept.append(line)
            if fields and fields[0].startswith("X"):
                for net in fields[1:]:
                    if "=" not in net:
                        used.setdefault(net, []).append(fields[0])

    def joint(net):
        names = used.get(net, [])
        return (net not in ports and len(names) == 2 and all(name in resistors for name in names)
                and len({(resistors[name][2], resistors[name][3], resistors[name][4]["w"]) for name in names}) == 1)

    replaced, place, seen = {}, {}, set()
    for name in resistors:
        a, b = resistors[name][:2]
        if name in seen or (joint(a) and joint(b)):
            continue
        start = a if not joint(a) else b
        order, net, current = [], start, name
        while True:
            seen.add(current)
            ends = resistors[current][:2]
            far = ends[1] if ends[0] == net else ends[0]
            order.append((current, far))
            if not joint(far):
                break
            current = next(other for other in used[far] if other != current)
            net = far
        if len(order) == 1:
            continue
        first, (body, model, values) = order[0][0], resistors[order[0][0]][2:5]
        if (model, values["w"]) not in JOINT_UM:
            raise ExtractionError(f"no joint length for {model} w={values['w']}, so the chain at {first} can't be merged")
        lengths = [number(resistors[segment][4]["l"]) * 1e6 for segment, _ in order]
        total = sum(lengths) + (len(order) - 1) * JOINT_UM[(model, values["w"])]
        end = order[-1][1]
        done = 0.0
        for (segment, far), length in zip(order[:-1], lengths):
            done += length
            place[far] = ((start, 1.0 - done / sum(lengths)), (end, done / sum(lengths)))
        text = " ".join(f"{field}={value}" for field, value in {**values, "l": f"{total:.4f}u"}.items())
        for segment, _ in order:
            replaced[segment] = None
        replaced[first] = f"{first} {start} {end} {body} {model} {text}"
    if len(seen) != len(resistors):
        raise ExtractionError("a loop of resistor segments has no end")
    out = []
    for item in kept:
        if item not in resistors:
            out.append(item)
        elif item not in replaced:
            out.append(resistors[item][5])
        elif replaced[item] is not None:
            out.append(replaced[item])
    return out, place, len(replaced), sum(value is not None for value in replaced.values())


def spread(caps, place):
    """Capacitors of the merged joints moved to the chains' ends."""
    moved = {}
    for (a, b), farads in caps.items():
        for net_a, share_a in place.get(a, ((a, 1.0),)):
            for net_b, share_b in place.get(b, ((b, 1.0),)):
                if net_a != net_b:
                    key = tuple(sorted((net_a, net_b)))
                    moved[key] = moved.get(key, 0.0) + farads * share_a * share_b
    return moved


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
        body = lines[:ends[0]]
        ports = set(body[1].split()[2:]) if len(body) > 1 and body[1].startswith(".subckt") else set()
        if not ports:
            raise ExtractionError(f"{arguments.extracted} has no .subckt line after its title")
        body, place, segments, chained = chains(body, ports)
        wiring = []
        if place:
            caps, body = wires(body)
            wiring = [f"Cw{index} {a} {b} {farads:.6g}" for index, ((a, b), farads) in enumerate(sorted(spread(caps, place).items()))]
        others, merged, fingers = merge(body)
        if not merged:
            raise ExtractionError(f"{arguments.extracted} holds no MOS device")
    except (OSError, ExtractionError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 1
    header = [f"{others[0]}, parallel fingers and series segments merged by klavo.extraction", *others[1:]]
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text("\n".join(header + merged + wiring + lines[ends[0]:]) + "\n")
    print(f"{arguments.merged}: {fingers} MOS fingers as {len(merged)} devices, "
          f"{segments} resistor segments as {chained}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
