"""Tune bench: the master-slave search in klavo_ctrl on transistors, then the filter's cutoff at its pick."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from klavo import spice, trim

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "tune_fixture.inc"
CTRL = ROOT / "benches" / "ctrl.inc"
LOGIC = ROOT / "build" / "rtl" / "klavo_ctrl.vvp"
CLOCK_HZ = 8e6
N_SETTLE = 512
# band trial, seven code trials, the centring trial and up to one more at code 0
TRIALS = 10
# a measurement's cycles besides settle and the p of the integration
TRIAL_OVERHEAD = 6
RESET_RELEASE_S = 20e-6
PINS = ("band", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "busy", "range_flag")


class TuneError(RuntimeError):
    """A search that did not run to its end, or a target the loop can't be set to."""


def periods_for(target, clock=CLOCK_HZ):
    """target_p for a target cutoff: f0 = f_clk / p, so p must be a whole number from 2 to 31."""
    p = clock / target
    if abs(p - round(p)) > 1e-6 * p:
        raise TuneError(f"{clock / 1e6:g} MHz / {target / 1e3:g} kHz is not a whole number of periods")
    p = int(round(p))
    if not 2 <= p <= 31:
        raise TuneError(f"target_p {p} lies outside 2 to 31")
    return p


def search_time(p, clock=CLOCK_HZ, n_settle=N_SETTLE):
    """Upper bound of a search, from tune to busy low: every trial and the final settle pulse."""
    return (TRIALS * (n_settle + p + TRIAL_OVERHEAD) + n_settle + 16) / clock


def deck(folder, header, netlist, p, clock=CLOCK_HZ, vdd=1.2):
    t_tune = RESET_RELEASE_S + 8 / clock
    stop = t_tune + search_time(p, clock)
    ends = "\n".join(f"let end_{pin} = v({pin})[length(time) - 1]\nprint end_{pin}" for pin in PINS)
    # The register counts clock crossings, so the max step keeps a time point
    # inside every half period of the triangle clock.
    text = f"""* klavo tune search, target_p {p}, f_clk {clock / 1e6:g} MHz
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"
.include "{CTRL}"
.model klavo_ctrl_logic d_cosim simulation="ivlng" sim_args=["{LOGIC}"]
.param target_p={p} f_clk={clock:g} t_tune={t_tune:.9g}
.include "{FIXTURE}"
.control
{trim.OPTRAN}
save v(band) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(busy) v(range_flag) v(comp_clk) v(comp_out) v(m_centre) v(settle)
destroy all
tran 0.5u {stop:.9g} 0 {0.2 / clock:.6g}
if length(time) > 0
else
  echo "error: the transient did not run, so the deck stops"
  quit 1
end
meas tran busy_rise when v(busy)={vdd / 2:g} rise=1
meas tran busy_fall when v(busy)={vdd / 2:g} fall=1
{ends}
let tune_points = length(time)
print tune_points
wrdata tune-trials.txt v(comp_clk) v(comp_out) v(m_centre) v(band) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
"""
    path = Path(folder) / f"tune_search_p{p}.sp"
    path.write_text(text)
    return path


def word(ends, vdd):
    """band, code, busy and range_flag from the pins' last values."""
    high = {pin: ends[f"end_{pin}"] > vdd / 2 for pin in PINS}
    code = sum(1 << bit for bit in range(7) if high[f"d{bit}"])
    return int(high["band"]), code, int(high["busy"]), int(high["range_flag"])


def trials(path, vdd, delay=100e-9):
    """(time, band, code, centre, too_fast) of each measurement, read delay after comp_clk rises."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TuneError(f"{path} can't be read: {error}") from None
    if table.shape[1] != 22 or table.shape[0] < 2:
        raise TuneError(f"{path} holds {table.shape[1]} columns, not the 22 of the trial record")
    time, levels = table[:, 0], table[:, 1::2] > vdd / 2
    clock = levels[:, 0]
    found = []
    for k in np.nonzero(clock[1:] & ~clock[:-1])[0] + 1:
        later = min(int(np.searchsorted(time, time[k] + delay)), len(time) - 1)
        code = sum(int(levels[k, 4 + i]) << (6 - i) for i in range(7))
        found.append((float(time[k]), int(levels[k, 3]), code, int(levels[k, 2]), int(levels[later, 1])))
    return found


def run_search(folder, header, netlist, p, clock=CLOCK_HZ, vdd=1.2, timeout=spice.TIMEOUT_S):
    if not LOGIC.is_file():
        raise TuneError(f"{LOGIC} is missing and make rtl builds it")
    path = deck(folder, header, netlist, p, clock, vdd)
    text = spice.run(path, timeout=timeout)
    names = [f"end_{pin}" for pin in PINS] + ["busy_rise", "busy_fall"]
    printed = spice.values(text, names, source=path.with_suffix(".log").name)
    band, code, busy, flag = word(printed, vdd)
    if busy:
        raise TuneError("busy was still high at the end of the run, so the search did not finish")
    return band, code, flag, printed["busy_fall"] - printed["busy_rise"], trials(path.parent / "tune-trials.txt", vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klavo.tune", description=__doc__)
    parser.add_argument("--target", type=float, required=True,
                        help="cutoff in Hz, f_clk / target_p (SIGNOFF_TARGET, from signoff's --at target=..., wins)")
    parser.add_argument("--clock", type=float, default=CLOCK_HZ, help="klavo_ctrl's clock, Hz")
    parser.add_argument("--timeout", type=float, default=spice.TIMEOUT_S, help="seconds a simulation")
    arguments = parser.parse_args(argv)

    try:
        header, netlist, folder = trim.signoff_inputs()
        target = trim.target_of(arguments)
        p = periods_for(target, arguments.clock)
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        band, code, flag, busy_s, measured = run_search(folder, header, netlist, p, arguments.clock, vdd, arguments.timeout)
        f0 = trim.AcBench(folder, header, netlist, timeout=arguments.timeout)(band, code)
    except (TuneError, trim.TrimError, spice.SpiceError) as error:
        print(f"tune failed: {error}", file=sys.stderr)
        return 1

    for time, trial_band, trial_code, centre, too_fast in measured:
        threshold = "centring threshold" if centre else "threshold"
        verdict = "too fast" if too_fast else "not too fast"
        print(f"# {time * 1e6:.2f} us: band {trial_band}, code {trial_code}, {threshold}: {verdict}")
    print(f"trials = {len(measured)}")
    print(f"target_khz = {target / 1e3:.6g}")
    print(f"target_p = {p}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"range_flag = {flag}")
    print(f"search_us = {busy_s * 1e6:.4g}")
    print(f"f0_khz = {f0 / 1e3:.6g}")
    print(f"error_pct = {100 * (f0 - target) / target:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
