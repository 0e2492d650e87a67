"""Logic bench of klavo_ctrl: the self-checking testbench and the reset test in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/klavo_ctrl.sv")
CHECK_BENCH = Path("benches/klavo_ctrl_tb.sv")
RESET_BENCH = Path("benches/klavo_ctrl_reset_tb.sv")
CHECK_TOP = "klavo_ctrl_tb"
RESET_TOP = "klavo_ctrl_reset_tb"
DEFAULT_OUT = Path("build/logic")

# (N_SETTLE, clock cycles of random loads and resets ahead of the searches):
# the specified 512, then short counts that put many loads and resets on the
# cycle where settle falls
RUNS = ((512, 200_000), (3, 20_000), (1, 20_000))
SEED = 1

# Every run takes seconds. The time-out only stops a bench that hangs.
TIMEOUT_S = 600

CHECK_KEYS = ("n_settle", "cycles", "checks", "failures", "holes")
RESET_KEYS = ("n_settle", "samples", "unknowns", "mismatches")


class LogicError(RuntimeError):
    """A bench that could not run to its summary."""


def parse_summary(text, top, keys):
    """The integers of the one line 'summary TOP key value ...' of a bench's output."""
    # A last line without its newline may have been cut short, so it never counts.
    complete = text.split("\n")[:-1]
    lines = [line for line in complete if line.split()[:2] == ["summary", top]]
    if not lines:
        raise LogicError(f"{top} printed no summary line")
    if len(lines) > 1:
        raise LogicError(f"{top} printed {len(lines)} summary lines")

    words = lines[0].split()[2:]
    if len(words) % 2:
        raise LogicError(f"{top}'s summary is not pairs of names and counts: {lines[0]!r}")
    summary = {}
    for name, value in zip(words[::2], words[1::2]):
        if not re.fullmatch(r"[a-z_]+", name) or not re.fullmatch(r"\d+", value):
            raise LogicError(f"{top}'s summary has {name!r} {value!r}, not a name and a count")
        if name in summary:
            raise LogicError(f"{top}'s summary gives {name} twice")
        summary[name] = int(value)

    missing = [key for key in keys if key not in summary]
    if missing:
        raise LogicError(f"{top}'s summary lacks {', '.join(missing)}: {lines[0]!r}")
    return summary


def tools():
    """iverilog on PATH and the vvp of the same installation."""
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise LogicError("iverilog is not on PATH (Icarus Verilog 13 is needed)")

    # A compiled image runs only under the vvp of its own version, and two
    # installations may be on PATH.
    beside = Path(compiler).resolve().parent / "vvp"
    runtime = str(beside) if os.access(beside, os.X_OK) else shutil.which("vvp")
    if runtime is None:
        raise LogicError("vvp is not on PATH (Icarus Verilog 13 is needed)")
    return compiler, runtime


def run(command, log, what):
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        output = error.stdout.decode(errors="replace") if isinstance(error.stdout, bytes) else error.stdout or ""
        log.write_text(output)
        raise LogicError(f"{what} did not finish within {TIMEOUT_S} s; see {log}") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.strip().splitlines()[-5:])
        raise LogicError(f"{what} exited with {done.returncode}; see {log}\n{tail}")
    return done.stdout


def bench(icarus, out, source, top, n_settle, parameters, keys):
    """Compile one testbench at one N_SETTLE, run it and return its summary."""
    compiler, runtime = icarus
    name = f"{top}_{n_settle}"
    image = out / f"{name}.vvp"
    overrides = [f"-P{top}.{key}={value}" for key, value in {"N_SETTLE": n_settle, **parameters}.items()]
    run([compiler, "-g2012", "-Wall", "-o", str(image), "-s", top, *overrides, str(RTL), str(source)],
        out / f"{name}.compile.log", f"compiling {top} (N_SETTLE {n_settle})")
    text = run([runtime, "-n", str(image)], out / f"{name}.log", f"{top} (N_SETTLE {n_settle})")

    summary = parse_summary(text, top, keys)
    if summary["n_settle"] != n_settle:
        raise LogicError(f"{top} ran with N_SETTLE {summary['n_settle']}, not {n_settle}")
    reports = [line for line in text.splitlines() if line.startswith(("mismatch at", "unknown output at"))]
    if reports:
        print(f"{top} (N_SETTLE {n_settle}), first report: {reports[0]}")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    out = args.out or Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_OUT)

    try:
        for source in (RTL, CHECK_BENCH, RESET_BENCH):
            if not source.is_file():
                raise LogicError(f"{source} is missing; run from the project's root")
        icarus = tools()
        out.mkdir(parents=True, exist_ok=True)
        version = run([icarus[0], "-V"], out / "iverilog_version.log", "iverilog -V").splitlines()[0]
        print(f"{version}, run by {icarus[1]}")

        failures = unknowns = 0
        for n_settle, cycles in RUNS:
            check = bench(icarus, out, CHECK_BENCH, CHECK_TOP, n_settle, {"CYCLES": cycles, "SEED": SEED}, CHECK_KEYS)
            if check["cycles"] != cycles or check["checks"] == 0:
                raise LogicError(f"{CHECK_TOP} (N_SETTLE {n_settle}) stopped after {check['cycles']} of {cycles} cycles "
                                 f"and {check['checks']} checks")
            if not check.get("searches"):
                raise LogicError(f"{CHECK_TOP} (N_SETTLE {n_settle}) ran no tuning search")
            if check["holes"]:
                raise LogicError(f"{CHECK_TOP} (N_SETTLE {n_settle}) left {check['holes']} sequences untried; "
                                 f"see {out / f'{CHECK_TOP}_{n_settle}.log'}")
            reset = bench(icarus, out, RESET_BENCH, RESET_TOP, n_settle, {}, RESET_KEYS)
            if reset["samples"] == 0:
                raise LogicError(f"{RESET_TOP} (N_SETTLE {n_settle}) took no samples")
            print(f"N_SETTLE {n_settle}: {cycles} cycles and {check['searches']} searches, {check['checks']} checks, "
                  f"{check['failures']} failures; "
                  f"reset test {reset['samples']} samples, {reset['unknowns']} unknown bits, "
                  f"{reset['mismatches']} wrong reset values")
            failures += check["failures"] + reset["mismatches"]
            unknowns += reset["unknowns"]
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
