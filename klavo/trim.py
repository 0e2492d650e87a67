"""Cutoff trim search over the DAC's range bit and its 7-bit tuning code."""

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from klavo import measure, spice

CODE_MIN, CODE_MAX = 0, 127
BANDS = (0, 1)
LOW_BAND = 1
# the 1 MHz setting at typical (ac bench, typ): band 0's code 18, the register's reset, and band 1's code 78
# at the same current
TYPICAL_CODES = {0: 18, 1: 78}
PROBES = (0, 40, 127)
MAX_RUNS = 11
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
    band: int
    code: int
    f0: float
    low_band_top_f0: float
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


def choose_band(low_band_top_f0, target):
    """The low band wherever its top (code 127) reaches the target, a tie included, else band 0."""
    return LOW_BAND if target <= low_band_top_f0 else 0


def search(measure_f0, target, typical_codes=TYPICAL_CODES, probes=PROBES, max_runs=MAX_RUNS):
    """Trim to the target with measure_f0(band, code) -> f0, in at most max_runs measurements.

    The spread before trim is taken at band 0 and its typical code, the
    register's reset, in whichever band the search ends.
    """
    if target <= 0:
        raise TrimError("the target must be positive")
    if sorted(typical_codes) != list(BANDS):
        raise TrimError(f"a typical code is needed for each of the bands {BANDS}")
    measured = {}

    def take(band, code):
        if not CODE_MIN <= code <= CODE_MAX:
            raise TrimError(f"code {code} lies outside {CODE_MIN} to {CODE_MAX}")
        if (band, code) in measured:
            return measured[band, code]
        if len(measured) >= max_runs:
            raise TrimError(f"the search reached its cap of {max_runs} measurements")
        given = measure_f0(band, code)
        try:
            f0 = float(given)
        except (TypeError, ValueError):
            raise TrimError(f"band {band}, code {code} gave {given!r}, which is not a cutoff") from None
        if not np.isfinite(f0) or f0 <= 0:
            raise TrimError(f"band {band}, code {code} gave f0 = {f0}")
        measured[band, code] = f0
        return f0

    # band from the top of the low band
    top = take(LOW_BAND, CODE_MAX)
    band = choose_band(top, target)

    # spread probes, with the band's typical code among them, then the reset setting
    for code in dict.fromkeys([*probes, typical_codes[band]]):
        take(band, code)
    typical_f0 = take(0, typical_codes[0])

    def in_band():
        return {code: f0 for (at, code), f0 in measured.items() if at == band}

    # predicted code and its neighbours
    law = fit_law(in_band())
    predicted = int(np.clip(np.rint(law.code_for(target)), CODE_MIN, CODE_MAX))
    for code in range(max(predicted - 1, CODE_MIN), min(predicted + 1, CODE_MAX) + 1):
        take(band, code)

    # walk toward the target until the next code on its side is known
    settled = False
    while True:
        known = in_band()
        best = pick(known, target)
        toward = best + 1 if known[best] < target else best - 1
        if known[best] == target or not CODE_MIN <= toward <= CODE_MAX or toward in known:
            settled = True
            break
        if len(measured) >= max_runs:
            break
        take(band, toward)

    return TrimResult(target=target, band=band, code=best, f0=known[best], low_band_top_f0=top,
                      typical_code=typical_codes[0], typical_f0=typical_f0, law=law, measured=measured,
                      settled=settled)


class AcBench:
    """One .ac run of the whole filter a setting, through the AC fixture."""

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

    def deck(self, band, code):
        name = f"trim_band{band}_code_{code:03d}"
        # the setting and switch follow the fixture, so that they override any default it sets
        lines = [
            f"* klavo trim search, band {band}, code {code}, adc_sw {self.adc_sw}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{self.fixture}"',
            f".param code={code} band={band} adc_sw={self.adc_sw}",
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

    def __call__(self, band, code):
        deck = self.deck(band, code)
        text = spice.run(deck, timeout=self.timeout)
        points = spice.values(text, ["trim_points"], source=deck.with_suffix(".log").name)["trim_points"]
        frequency, response = spice.read_ac(deck.with_suffix(".ac"), min_rows=int(points))
        if len(frequency) != int(points):
            raise spice.SpiceError(f"{deck.with_suffix('.ac').name} holds {len(frequency)} rows where the run "
                                   f"printed {int(points)}")
        try:
            f0 = measure.cutoff(frequency, response)
        except measure.MeasureError as error:
            raise spice.SpiceError(f"band {band}, code {code}: {error}") from None
        print(f"band {band}, code {code}: f0 {f0 / 1e3:.2f} kHz", file=sys.stderr)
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
    parser.add_argument("--typical-code", type=int, default=TYPICAL_CODES[0],
                        help=f"band-0 code that sets the target at typical, where the spread before trim is taken "
                             f"(default {TYPICAL_CODES[0]})")
    parser.add_argument("--low-band-typical-code", type=int, default=TYPICAL_CODES[1],
                        help=f"band-1 code that sets the target at typical (default {TYPICAL_CODES[1]})")
    parser.add_argument("--max-runs", type=int, default=MAX_RUNS)
    parser.add_argument("--fixture", type=Path, default=FIXTURE)
    parser.add_argument("--timeout", type=float, default=spice.TIMEOUT_S, help="seconds a simulation")
    arguments = parser.parse_args(argv)

    try:
        header, netlist, folder = signoff_inputs()
        target = target_of(arguments)
        bench = AcBench(folder, header, netlist, arguments.fixture, timeout=arguments.timeout)
        typical_codes = {0: arguments.typical_code, 1: arguments.low_band_typical_code}
        result = search(bench, target, typical_codes, max_runs=arguments.max_runs)
    except (TrimError, spice.SpiceError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    if not result.settled:
        print(f"note: the cap of {arguments.max_runs} runs stopped the search before the next code "
              f"toward the target was measured", file=sys.stderr)
    print(f"target_khz = {target / 1e3:.6g}")
    print(f"low_band_top_khz = {result.low_band_top_f0 / 1e3:.6g}")
    print(f"band = {result.band}")
    print(f"code = {result.code}")
    print(f"error_pct = {result.error_pct:.4f}")
    print(f"spread_pct = {result.spread_pct:.4f}")
    print(f"# spread_pct is the cutoff before trim, at band 0 and code {result.typical_code} (the register's reset)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
