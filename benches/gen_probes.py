#!/usr/bin/env python3
"""Types the floating-gate probes into benches/fg.spice and benches/startup.spice."""
import sys
from pathlib import Path

BENCHES = Path(__file__).parent
CELLS = ("xgm1", "xgm2", "xgm3", "xgm4")
INVERTERS = ("x1", "x2", "x3", "x4", "x5", "x6")
BEGIN = "* probes typed by benches/gen_probes.py"
END = "* end of typed probes"

# Every probe is spelled out in full, because signoff maps a probe onto the
# core's extraction only when it holds no ngspice variable.
PROBES = {
    "fg.spice": "wrdata fg-{{$fg_label}}-{cell}-{inverter}.txt {gate_n} {gate_p}",
    "startup.spice": "wrdata startup-{cell}-{inverter}.txt v(vbn) {gate_n} v(vbp) {gate_p}",
}


def typed(deck, text):
    """The deck's text with every block between the markers typed afresh."""
    pattern = PROBES[deck]
    lines = text.splitlines(keepends=True)
    result = []
    blocks = 0
    index = 0
    while index < len(lines):
        line = lines[index]
        result.append(line)
        index += 1
        if line.strip() != BEGIN:
            continue
        indent = line[:len(line) - len(line.lstrip())]
        while index < len(lines) and lines[index].strip() != END:
            index += 1
        if index == len(lines):
            raise ValueError(f"{deck}: a block of typed probes has no end line")
        for cell in CELLS:
            for inverter in INVERTERS:
                probe = pattern.format(cell=cell, inverter=inverter, gate_n=f"v(xcore.{cell}.{inverter}.gn)",
                                       gate_p=f"v(xcore.{cell}.{inverter}.gp)")
                result.append(f"{indent}{probe}\n")
        blocks += 1
    if not blocks:
        raise ValueError(f"{deck} holds no block of typed probes")
    return "".join(result)


def main():
    for deck in PROBES:
        path = BENCHES / deck
        text = path.read_text()
        new = typed(deck, text)
        if new != text:
            path.write_text(new)
            print(f"rewrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
