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
# a printed figure, also where echo kept the quotes around a whole vector
PRINTED_LINE = re.compile(r'^\s*"?([A-Za-z_]\w*)\s*=')
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR_LINE = re.compile(
    r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)"
    r"|interrupted due to error|Timestep too small|no such command"
    r"|is not a valid .* line, ignored|^\s*Undefined parameter|Unable to open input file"
    r"|could not find a valid modelname|unknown subckt|^\s*Too (?:few|many) parameters for subcircuit"
    r"|no simulations run")

# What ngspice 45 prints where an analysis failed: the operating point that
# did not converge ("Error: The operating point could not be simulated
# successfully.", then "DC solution failed -", "AC operating point failed -",
# "Transient solution failed -" or "NOISE operating point failed -"), the
# transient op's own failure, and then "doAnalyses: ..." and "<analysis>
# simulation(s) aborted". The analysis leaves no plot (ac, noise) or one of
# empty vectors (op, dc, tran), so every vector and measure of the analysis
# before it stays in reach, and a later echo prints that.
FAILED_ANALYSIS = re.compile(
    r"^\s*doAnalyses:|simulation\(s\) aborted|operating point could not be simulated"
    r"|^\s*(?:DC|AC|NOISE|Transient) (?:solution|operating point) failed|Transient op failed", re.I)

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


def run(deck, timeout=TIMEOUT_S, program=("ngspice",), tolerated=None):
    """Run one deck in batch in its own folder, and return what it printed.

    The log goes next to the deck. Anything that voids the run raises
    SpiceError, except an error line for which tolerated(line) is true.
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
    found = [line for line in errors(text) if not (tolerated and tolerated(line))]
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
    """Lines of a log that void its results, failed measures and failed analyses included."""
    found = []
    for line in text.splitlines():
        if FAILED_MEASURE.match(line):
            found.append(f"a measure failed: {line.strip()}")
        elif FAILED_ANALYSIS.search(line):
            found.append(f"an analysis failed: {line.strip()}")
        elif ERROR_LINE.search(line):
            found.append(line.strip())
    return found


def failed_analyses(text):
    """(index, line) of each line of a log that says that an analysis failed."""
    return [(index, line.strip()) for index, line in enumerate(text.splitlines()) if FAILED_ANALYSIS.search(line)]


def check_analyses(text, source="the log"):
    """Refuse a log in which an analysis failed, naming the figures that were printed after it.

    Such figures come from whatever the analysis before the failed one left,
    so no figure of the log can be trusted.
    """
    failed = failed_analyses(text)
    if not failed:
        return
    first, line = failed[0]
    after = [match[1] for match in map(PRINTED_LINE.match, text.splitlines()[first + 1:]) if match]
    message = f"an analysis failed in {source} ({line!r})"
    if after:
        shown = ", ".join(after[:3]) + (f" and {len(after) - 3} more" if len(after) > 3 else "")
        message += f", and {len(after)} figures were printed after it ({shown}) from the analysis before it"
    raise SpiceError(message)


def check_log(path):
    """Refuse the log of a deck's run that is missing, or where an analysis, a measure or anything else failed."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} does not exist, so the run that the figures come from can't be checked")
    text = path.read_text(errors="replace")
    check_analyses(text, path.name)
    found = errors(text)
    if found:
        raise SpiceError(f"{path.name} reports: {found[0]}")
    return text


def values(text, names, source="the log"):
    """{name: float} for each requested "name = value" line, the last one where a name repeats.

    A log in which an analysis failed gives no figure at all.
    """
    check_analyses(text, source)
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


def number(word):
    """A netlist value with its scale suffix (1.5e-15, 0.35625p, 10u, 2meg) as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", word.lower())
    if not match:
        raise ValueError(word)
    return float(match[1]) * scale.get(match[2] or "", 1.0)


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
