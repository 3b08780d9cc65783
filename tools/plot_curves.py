#!/usr/bin/env python3
# =============================================================================
# plot_curves.py  small PNG of ngspice wrdata curves for the documents
# =============================================================================

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot wrdata columns")
    parser.add_argument("curves", nargs="+", help="LABEL=FILE")
    parser.add_argument("--x", required=True, help="column on the x axis")
    parser.add_argument("--y", required=True, action="append", help="column on the y axis")
    parser.add_argument("--xscale", type=float, default=1.0)
    parser.add_argument("--yscale", type=float, default=1.0)
    parser.add_argument("--xlabel", required=True)
    parser.add_argument("--ylabel", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for item in args.curves:
        label, path = item.split("=", 1)
        table = measure.read_table(path)
        x = measure.column(table, args.x) * args.xscale
        for name in args.y:
            suffix = f", {name}" if len(args.y) > 1 else ""
            axis.plot(x, measure.column(table, name).real * args.yscale,
                      linewidth=1, label=label + suffix)
    axis.set_xlabel(args.xlabel)
    axis.set_ylabel(args.ylabel)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
