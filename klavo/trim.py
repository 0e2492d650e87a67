"""Cutoff trim search over the 7-bit tuning code."""

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from klavo import measure, spice

CODE_MIN, CODE_MAX = 0, 127
TYPICAL_CODE = 18  # the 1 MHz setting at typical (ac bench, typ)
PROBES = (0, 40, 127)
MAX_RUNS = 10
FIXTURE = Path("benches/fixture_ac.inc")
SWEEP = "ac dec 100 10k 100meg"
# Newton, then gmin and source stepping, with the transient op switched off
# (zero times). Its end state can leave a floating gate off its line and still
# pass, so an operating point that does not converge must fail the run.
OPTRAN = "optran 1 1 1 0 0 0"


class TrimError(RuntimeError):
    """A search that can't reach a code."""


@dataclass(frozen=True)
class Law:
    """f0 = a (code + b)^p"""

    a: float
    b: float
    p: float

    def f0(self, code):
        return self.a * (np.asarray(code, dtype=float) + self.b) ** self.p

    def code_for(self, f0):
        return (f0 / self.a) ** (1 / self.p) - self.b


@dataclass
class TrimResult:
    target: float
    code: int
    f0: float
    typical_code: int
    typical_f0: float
    law: Law
    measured: dict = field(repr=False)
    settled: bool = True

    @property
    def error_pct(self):
        return 100 * (self.f0 - self.target) / self.target

    @property
    def spread_pct(self):
        return 100 * (self.typical_f0 - self.target) / self.target


def fit_law(measured):
    """Least-squares fit of log f0 against log(code + b), with b searched between 0.1 and 20."""
    codes = np.array(sorted(measured), dtype=float)
    log_f0 = np.log([measured[code] for code in sorted(measured)])
    if codes.size < 3:
        raise TrimError(f"the law needs three codes or more, and {codes.size} were measured")

    def solve(b):
        matrix = np.column_stack([np.ones_like(codes), np.log(codes + b)])
        coefficients, *_ = np.linalg.lstsq(matrix, log_f0, rcond=None)
        return coefficients, float(np.sum((matrix @ coefficients - log_f0) ** 2))

    best = minimize_scalar(lambda b: solve(b)[1], bounds=(0.1, 20.0), method="bounded",
                           options={"xatol": 1e-6})
    (log_a, p), _ = solve(best.x)
    if p <= 0:
        raise TrimError(f"the cutoff does not rise with the code (fitted exponent {p:.3g})")
    return Law(a=float(np.exp(log_a)), b=float(best.x), p=float(p))


def pick(measured, target):
    """The measured code whose f0 is closest to the target.

    Codes are ranked in rising order before the comparison, so an exact tie
    goes to the lower code whatever the order of measurement. The lower code
    draws the lower current.
    """
    if not measured:
        raise TrimError("no code was measured")
    codes = sorted(measured)
    _, index = measure.worst([abs(measured[code] - target) for code in codes], largest=False)
    return codes[index]


def search(measure_f0, target, typical_code=TYPICAL_CODE, probes=PROBES, max_runs=MAX_RUNS):
    """Trim to the target with measure_f0(code) -> f0, in at most max_runs measurements."""
    if target <= 0:
        raise TrimError("the target must be positive")
    measured = {}

    def take(code):
        if code in measured:
            return
        if len(measured) >= max_runs:
            raise TrimError(f"the search reached its cap of {max_runs} measurements")
        f0 = float(measure_f0(code))
        if not np.isfinite(f0) or f0 <= 0:
            raise TrimError(f"code {code} gave f0 = {f0}")
        measured[code] = f0

    # spread probes, with the typical code among them
    for code in dict.fromkeys([*probes, typical_code]):
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"code {code} lies outside {CODE_MIN} to {CODE_MAX}")
        take(code)

    # predicted code and its neighbours
    law = fit_law(measured)
    predicted = int(np.clip(np.rint(law.code_for(target)), CODE_MIN, CODE_MAX))
    for code in range(max(predicted - 1, CODE_MIN), min(predicted + 1, CODE_MAX) + 1):
        take(code)

    # walk toward the target until the next code on its side is known
    settled = False
    while True:
        best = pick(measured, target)
        toward = best + 1 if measured[best] < target else best - 1
        if measured[best] == target or not CODE_MIN <= toward <= CODE_MAX or toward in measured:
            settled = True
            break
        if len(measured) >= max_runs:
            break
        take(toward)

    return TrimResult(target=target, code=best, f0=measured[best], typical_code=typical_code,
                      typical_f0=measured[typical_code], law=law, measured=measured, settled=settled)


class AcBench:
    """One .ac run of the whole filter a code, through the AC fixture."""

    def __init__(self, folder, header, netlist, fixture=FIXTURE, adc_sw=1, timeout=spice.TIMEOUT_S):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.fixture = Path(fixture).resolve()
        self.adc_sw = adc_sw
        self.timeout = timeout
        for path in (self.header, self.netlist, self.fixture):
            if not path.is_file():
                raise spice.SpiceError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, code):
        name = f"trim_code_{code:03d}"
        # the code and switch follow the fixture, so that they override any default it sets
        lines = [
            f"* klavo trim search, code {code}, adc_sw {self.adc_sw}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{self.fixture}"',
            f".param code={code} band=0 adc_sw={self.adc_sw}",
            ".control",
            OPTRAN,
            SWEEP,
            "let h = (v(outp) - v(outn)) / (v(inp) - v(inn))",
            f"wrdata {name}.ac h",
            "let trim_points = length(frequency)",
            "print trim_points",
            ".endc",
            ".end",
        ]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def __call__(self, code):
        deck = self.deck(code)
        text = spice.run(deck, timeout=self.timeout)
        points = spice.values(text, ["trim_points"], source=deck.with_suffix(".log").name)["trim_points"]
        frequency, response = spice.read_ac(deck.with_suffix(".ac"), min_rows=int(points))
        if len(frequency) != int(points):
            raise spice.SpiceError(f"{deck.with_suffix('.ac').name} holds {len(frequency)} rows where the run "
                                   f"printed {int(points)}")
        try:
            f0 = measure.cutoff(frequency, response)
        except measure.MeasureError as error:
            raise spice.SpiceError(f"code {code}: {error}") from None
        print(f"code {code}: f0 {f0 / 1e3:.2f} kHz", file=sys.stderr)
        return f0


SIGNOFF_INPUTS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def signoff_inputs():
    """Header, netlist and run folder of the signoff run that started us."""
    missing = [name for name in SIGNOFF_INPUTS if not os.environ.get(name)]
    if missing:
        raise TrimError(f"{', '.join(missing)} not set: the trim search runs only as the trim bench of signoff, "
                        "for example make trim TARGET=1e6 CORNER=typ")
    return tuple(os.environ[name] for name in SIGNOFF_INPUTS)


def target_of(arguments):
    """The target of the command line, or the one that `signoff sim --at target=...` sets."""
    given = os.environ.get("SIGNOFF_TARGET")
    if not given:
        return arguments.target
    try:
        return float(given)
    except ValueError:
        raise TrimError(f"SIGNOFF_TARGET = {given!r} is not a frequency in Hz") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.trim", description=__doc__)
    parser.add_argument("--target", type=float, required=True,
                        help="cutoff to trim to, in Hz (SIGNOFF_TARGET, from signoff's --at target=..., wins)")
    parser.add_argument("--typical-code", type=int, default=TYPICAL_CODE,
                        help=f"code that sets the target at typical (default {TYPICAL_CODE})")
    parser.add_argument("--max-runs", type=int, default=MAX_RUNS)
    parser.add_argument("--fixture", type=Path, default=FIXTURE)
    parser.add_argument("--timeout", type=float, default=spice.TIMEOUT_S, help="seconds a simulation")
    arguments = parser.parse_args(argv)

    try:
        header, netlist, folder = signoff_inputs()
        target = target_of(arguments)
        bench = AcBench(folder, header, netlist, arguments.fixture, timeout=arguments.timeout)
        result = search(bench, target, arguments.typical_code, max_runs=arguments.max_runs)
    except (TrimError, spice.SpiceError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    if not result.settled:
        print(f"note: the cap of {arguments.max_runs} runs stopped the search before the next code "
              f"toward the target was measured", file=sys.stderr)
    print(f"target_khz = {target / 1e3:.6g}")
    print(f"code = {result.code}")
    print(f"error_pct = {result.error_pct:.4f}")
    print(f"spread_pct = {result.spread_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
