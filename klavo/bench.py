"""Runs the sign-off benches outside signoff, for design work and `make typ`.

A run folder gets the corner's header, the leaf cells of signoff/klavo.toml
and the deck, the same three parts that signoff puts together, and the
bench's post script runs there afterwards.
"""

import argparse
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

from klavo import corners, spice

CONFIG = Path("signoff/klavo.toml")
BUILD = Path("build/bench")


class BenchError(RuntimeError):
    """A bench that could not be run or whose output is incomplete."""


def config(path=CONFIG):
    with Path(path).open("rb") as stream:
        return tomllib.load(stream)


def bench_entry(name, path=CONFIG):
    for entry in config(path).get("bench", []):
        if entry["name"] == name:
            return entry
    raise BenchError(f"{path} has no bench named {name!r}")


def leaf_cells(path=CONFIG):
    library = config(path).get("library", {})
    cells = library.get("cells", [])
    pattern = library.get("schematic", "cells/{cell}.spice")
    if not cells:
        raise BenchError(f"{path} lists no cells in [library]")
    return [Path(pattern.format(cell=cell)) for cell in cells]


def deck_body(deck, root):
    """The deck less its title line, with $ROOT written out."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    return "\n".join(lines[1:]).replace("$ROOT", str(root)), lines[0]


def prepare(name, corner_name, folder=None, params=None, seed=None):
    entry = bench_entry(name)
    if "deck" not in entry:
        raise BenchError(f"bench {name} is a command bench; run its command instead")
    root = Path.cwd().resolve()
    corner = corners.find(corner_name)
    folder = Path(folder or BUILD / name / corner_name).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    header = corners.header_lines(corner)
    if seed is not None:
        header = [re.sub(r"\b(mos|res|cap|hbt)_(\w+?)\b(?!_mismatch)", r"\1_\2_mismatch", line)
                  if line.startswith(".lib") and "cornerDIO" not in line else line for line in header]
        header = [f".option seed={seed}" if line.startswith(".option seed") else line for line in header]
    netlist = []
    for cell in leaf_cells():
        netlist.append(Path(cell).read_text())
    body, title = deck_body(entry["deck"], root)
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    (folder / "run.sp").write_text(
        f"{title}\n" + "\n".join(header) + "\n" + "\n".join(netlist) + "\n" + body + "\n" + extra)
    spice.write_spiceinit(folder)
    with (folder / ".spiceinit").open("a") as stream:
        stream.write(f"setcs sourcepath = ( $sourcepath {root} )\n")
    return entry, folder


def run(name, corner_name, folder=None, params=None, seed=None, timeout=3600):
    """Run one bench at one corner; return {figure: value} as printed."""
    entry, folder = prepare(name, corner_name, folder, params, seed)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          errors="replace", timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = spice.errors(log)
    if done.returncode != 0 or problems:
        raise BenchError(f"bench {name} at {corner_name} failed in {folder}: "
                         + ("; ".join(problems) if problems else f"exit {done.returncode}"))
    figures = dict(_figures(log))
    if "post" in entry:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner_name,
                           SIGNOFF_VDD=str(corners.find(corner_name).vdd))
        post = subprocess.run(shlex.split(entry["post"]), capture_output=True, text=True, env=environment)
        if post.returncode != 0:
            raise BenchError(f"post script of {name} failed: {post.stderr.strip()}")
        figures.update(_figures(post.stdout))
    return figures


def _figures(text):
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            yield match.group(1), float(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a Klavo bench outside signoff")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, as signoff's `at`")
    parser.add_argument("--seed", type=int, help="mismatch sample")
    arguments = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in arguments.param)
    try:
        figures = run(arguments.bench, arguments.corner, params=params, seed=arguments.seed)
    except (BenchError, spice.SpiceError, corners.CornerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
