"""Batch ngspice runs, their printed figures and their wrdata files."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    """A simulation that failed, or whose output can't be trusted."""


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
WRDATA_NUMBER = re.compile(r"[-+]?\d\.\d+e[-+]\d{2,3}", re.I)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR_LINE = re.compile(
    r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)"
    r"|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command"
    r"|is not a valid .* line, ignored|^\s*Undefined parameter|Unable to open input file"
    r"|could not find a valid modelname|unknown subckt|^\s*Too (?:few|many) parameters for subcircuit"
    r"|no simulations run")

TIMEOUT_S = 600


def osdi_files(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's OSDI models can't be found")
    files = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not files:
        raise SpiceError(f"no OSDI models under {root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    return files


def write_spiceinit(folder, pdk_root=None):
    """Write the .spiceinit that ngspice reads from its working folder."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    lines = [f"setcs sourcepath = ( $sourcepath {root}/ihp-sg13g2/libs.tech/ngspice/models )"]
    lines += [f"osdi '{path.resolve()}'" for path in osdi_files(pdk_root)]
    lines += ["set num_threads=1", "set numdgt=10"]
    path = Path(folder, ".spiceinit")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(deck, timeout=TIMEOUT_S, program=("ngspice",)):
    """Run one deck in batch in its own folder, and return what it printed.

    The log goes next to the deck. Anything that voids the run raises SpiceError.
    """
    deck = Path(deck).resolve()
    log = deck.with_suffix(".log")
    command = [*program, "-b", deck.name]
    try:
        done = subprocess.run(command, cwd=deck.parent, capture_output=True, text=True,
                              errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        log.write_text(_text(expired.stdout) + _text(expired.stderr))
        raise SpiceError(f"ngspice ran past {timeout} s on {deck.name} and was stopped; see {log}") from None
    except FileNotFoundError:
        raise SpiceError(f"{program[0]} is not on the PATH") from None

    # stdout and stderr are kept apart so that a message never lands inside a number
    text = done.stdout + "\n" + done.stderr
    log.write_text(text)
    found = errors(text)
    if found:
        raise SpiceError(f"ngspice reported on {deck.name}: {found[0]}; see {log}")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with code {done.returncode} on {deck.name}; see {log}")
    return text


def _text(stream):
    if stream is None:
        return ""
    return stream.decode(errors="replace") if isinstance(stream, bytes) else stream


def errors(text):
    """Lines of a log that void its results, failed measures included."""
    found = []
    for line in text.splitlines():
        if FAILED_MEASURE.match(line):
            found.append(f"a measure failed: {line.strip()}")
        elif ERROR_LINE.search(line):
            found.append(line.strip())
    return found


def values(text, names, source="the log"):
    """{name: float} for each requested "name = value" line, the last one where a name repeats."""
    failed = {(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, text.splitlines()) if match}
    printed = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            printed[match[1].lower()] = match[2]

    found = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise SpiceError(f"the measure {name} failed in {source}")
        if key not in printed:
            raise SpiceError(f"{name} is missing from {source}, so the run was cut short or never measured it")
        word = printed[key]
        if not NUMBER.fullmatch(word):
            raise SpiceError(f"{name} = {word!r} in {source} is not a number")
        value = float(word)
        if not np.isfinite(value):
            raise SpiceError(f"{name} = {word} in {source} is not finite")
        found[name] = value
    return found


def read_wrdata(path, columns, min_rows=2):
    """The table that wrdata wrote, as a (rows, columns) array."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was never written")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise SpiceError(f"{path}, line {number}: {len(words)} columns where {columns} were expected")
        # wrdata writes every number in full exponent form, so a shorter one was cut off
        if not all(WRDATA_NUMBER.fullmatch(word) for word in words):
            raise SpiceError(f"{path}, line {number}: {line.strip()!r} is not a row of numbers")
        rows.append([float(word) for word in words])
    if len(rows) < min_rows:
        raise SpiceError(f"{path} holds {len(rows)} rows, fewer than the {min_rows} expected")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path} holds a value that is not finite")
    return table


def read_ac(path, vectors=1, min_rows=2):
    """Frequency and one complex array a vector, from wrdata of an AC run.

    With more than one vector the deck must set wr_singlescale, so that there
    is one frequency column followed by a real and an imaginary column a vector.
    """
    table = read_wrdata(path, 1 + 2 * vectors, min_rows)
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SpiceError(f"{path}: the frequency column is not positive and rising")
    responses = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(vectors)]
    return frequency, *responses


def read_tran(path, vectors=1, min_rows=2):
    """Time and one real array a vector, from wrdata of a transient (wr_singlescale for more than one)."""
    table = read_wrdata(path, 1 + vectors, min_rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise SpiceError(f"{path}: the time column runs backwards")
    return time, *(table[:, 1 + k] for k in range(vectors))
