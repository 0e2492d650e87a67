"""Tune bench: the master-slave search in klavo_ctrl on transistors, then the filter's cutoff at its pick."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from klavo import spice, trim

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "tune_fixture.inc"
CTRL = ROOT / "benches" / "ctrl.inc"
CLOCK_HZ = 8e6
N_SETTLE = 512
# the register as compiled for each settle length, by make rtl
LOGIC = {512: ROOT / "build" / "rtl" / "klavo_ctrl.vvp", 64: ROOT / "build" / "rtl" / "klavo_ctrl_settle64.vvp"}
# band trial, seven code trials, the centring trial and up to one more at code 0
TRIALS = 10
# a measurement's cycles besides settle and the p of the integration
TRIAL_OVERHEAD = 6
RESET_RELEASE_S = 20e-6
PINS = ("band", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "busy", "range_flag")


# The shim between ngspice and Icarus reports a "time reversal" when ngspice
# takes back a time step after Icarus has run to its end. Icarus then stays
# ahead by that much, and the shim goes on. A step taken back by less than a
# nanosecond moves no edge that klavo_ctrl or the bridges resolve, so such a
# report is kept as a note; a longer one voids the run.
REVERSAL = re.compile(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!")
MAX_REVERSAL_S = 1e-9


def reversal(line):
    """The time that the shim reports Icarus ahead of ngspice, or None for any other line."""
    match = REVERSAL.search(line)
    return float(match[1]) - float(match[2]) if match else None


def short_reversal(line):
    ahead = reversal(line)
    return ahead is not None and 0 <= ahead < MAX_REVERSAL_S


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


def deck(folder, header, netlist, p, clock=CLOCK_HZ, vdd=1.2, n_settle=N_SETTLE):
    t_tune = RESET_RELEASE_S + 8 / clock
    stop = t_tune + search_time(p, clock, n_settle)
    ends = "\n".join(f"let end_{pin} = v({pin})[length(time) - 1]\nprint end_{pin}" for pin in PINS)
    # The register counts clock crossings, so the max step keeps a time point
    # inside every half period of the triangle clock.
    text = f"""* klavo tune search, target_p {p}, f_clk {clock / 1e6:g} MHz, N_SETTLE {n_settle}
.include "{Path(header).resolve()}"
.include "{Path(netlist).resolve()}"
.include "{CTRL}"
.model klavo_ctrl_logic d_cosim simulation="ivlng" sim_args=["{LOGIC[n_settle]}"]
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
    path = Path(folder) / f"tune_search_p{p}_settle{n_settle}.sp"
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


def run_search(folder, header, netlist, p, clock=CLOCK_HZ, vdd=1.2, timeout=spice.TIMEOUT_S, n_settle=N_SETTLE):
    if n_settle not in LOGIC:
        raise TuneError(f"klavo_ctrl is compiled for N_SETTLE {sorted(LOGIC)} only, not {n_settle}")
    if not LOGIC[n_settle].is_file():
        raise TuneError(f"{LOGIC[n_settle]} is missing and make rtl builds it")
    path = deck(folder, header, netlist, p, clock, vdd, n_settle)
    text = spice.run(path, timeout=timeout, tolerated=short_reversal)
    reversals = [ahead for ahead in map(reversal, text.splitlines()) if ahead is not None]
    if reversals:
        print(f"note: the co-simulation shim took back {len(reversals)} time step(s) after Icarus, "
              f"by at most {max(reversals) * 1e12:.0f} ps", file=sys.stderr)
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
    parser.add_argument("--settle", type=int, default=N_SETTLE,
                        help=f"klavo_ctrl's N_SETTLE, {' or '.join(map(str, LOGIC))} "
                             "(SIGNOFF_SETTLE, from signoff's --at settle=..., wins)")
    parser.add_argument("--timeout", type=float, default=spice.TIMEOUT_S, help="seconds a simulation")
    arguments = parser.parse_args(argv)

    try:
        header, netlist, folder = trim.signoff_inputs()
        target = trim.target_of(arguments)
        p = periods_for(target, arguments.clock)
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        n_settle = int(float(os.environ.get("SIGNOFF_SETTLE") or arguments.settle))
        band, code, flag, busy_s, measured = run_search(folder, header, netlist, p, arguments.clock, vdd,
                                                        arguments.timeout, n_settle)
        f0 = trim.AcBench(folder, header, netlist, timeout=arguments.timeout)(band, code)
    except (TuneError, trim.TrimError, spice.SpiceError) as error:
        print(f"tune failed: {error}", file=sys.stderr)
        return 1

    for time, trial_band, trial_code, centre, too_fast in measured:
        threshold = "centring threshold" if centre else "threshold"
        verdict = "too fast" if too_fast else "not too fast"
        print(f"# {time * 1e6:.2f} us: band {trial_band}, code {trial_code}, {threshold}: {verdict}")
    print(f"trials = {len(measured)}")
    print(f"n_settle = {n_settle}")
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
