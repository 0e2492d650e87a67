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


def deck_body(deck):
    """The deck less its title line, with $ROOT pointing at the run folder's link to the project.

    ngspice lowers the case of a path in a model card, so the project is reached
    through a lower-case link rather than by its own path.
    """
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    return "\n".join(lines[1:]).replace("$ROOT", "project"), lines[0]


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
    for cell in corners.leaf_cells():
        netlist.append(Path(cell).read_text())
    body, title = deck_body(entry["deck"])
    link = folder / "project"
    if not link.is_symlink():
        link.symlink_to(root)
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
    parser.add_argument("--seed", type=int, help="one mismatch sample")
    parser.add_argument("--samples", type=int, help="mismatch samples 1 to N, one after another")
    arguments = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in arguments.param)
    seeds = range(1, arguments.samples + 1) if arguments.samples else [arguments.seed]
    table = []
    for seed in seeds:
        folder = BUILD / arguments.bench / (arguments.corner if seed is None else f"{arguments.corner}_seed{seed}")
        try:
            figures = run(arguments.bench, arguments.corner, folder=folder, params=params, seed=seed)
        except (BenchError, spice.SpiceError, corners.CornerError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        table.append(figures)
        label = "" if seed is None else f"sample {seed}: "
        print(label + ", ".join(f"{key} = {value:.6g}" for key, value in figures.items()))
    if len(table) > 1:
        for key in table[0]:
            values = [figures[key] for figures in table]
            print(f"{key}: min {min(values):.6g}, max {max(values):.6g} over {len(values)} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
