#!/usr/bin/env python3
"""Plots build/layout/CELL.gds (klavo_core unless --cell) into doc/CELL_layout.png."""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn from the bottom up: (layer, colour, opacity)
SHOWN = [((31, 0), "#d9c27a", 0.5), ((1, 0), "#3a9e3a", 0.8), ((5, 0), "#d43c3c", 0.8), ((128, 0), "#d43c3c", 0.6),
         ((8, 0), "#3f5fbf", 0.5), ((10, 0), "#e0b02a", 0.5), ((30, 0), "#8a4fbf", 0.6),
         ((50, 0), "#2aa7a7", 0.6), ((67, 0), "#b0b0b0", 0.4), ((36, 0), "#e08a2a", 0.6),
         ((126, 0), "#6a6a6a", 0.3), ((134, 0), "#c9a000", 0.6)]
TITLES = {"klavo_core": "klavo_core: capacitor array, trunks and four klavo_gm",
          "klavo_dac": "klavo_dac: unit array, trunks, steering switches and inverters",
          "klavo_bias": "klavo_bias: replica inverter, pseudo-resistor replicas and ipr mirrors",
          "klavo_cmfb": "klavo_cmfb: sense resistors, mid-supply divider and pair"}
MAKE = {"klavo_core": "make core", "klavo_dac": "make layout", "klavo_bias": "make layout", "klavo_cmfb": "make layout"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots a drawn cell into doc/")
    parser.add_argument("source", nargs="?", help="GDS, default build/layout/CELL.gds")
    parser.add_argument("target", nargs="?", help="PNG, default doc/CELL_layout.png")
    parser.add_argument("--cell", default="klavo_core", choices=TITLES)
    arguments = parser.parse_args(argv)
    cell = arguments.cell
    source = arguments.source or f"build/layout/{cell}.gds"
    target = arguments.target or f"doc/{cell}_layout.png"
    if not Path(source).is_file():
        print(f"{source} is missing; {MAKE[cell]} draws it", file=sys.stderr)
        return 1
    library = gdstk.read_gds(source)
    top = next((one for one in library.top_level() if one.name == cell), None)
    if top is None:
        print(f"{source} has no top cell {cell}", file=sys.stderr)
        return 1
    by_layer = {}
    for polygon in top.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(7.5, 6.0), dpi=110)
    for layer, colour, alpha in SHOWN:
        if layer in by_layer:
            axes.add_collection(PolyCollection(by_layer[layer], facecolors=colour, edgecolors="none", alpha=alpha))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 5, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(TITLES[cell])
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
