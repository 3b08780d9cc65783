#!/usr/bin/env python3
# =============================================================================
# plot_chopper_ron.py  chopper on-resistance against common mode
# =============================================================================

import argparse
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# -----------------------------------------------------------------------------
# Curve files
# -----------------------------------------------------------------------------
# Each file is the wrdata output of the chopper_ron bench at one corner:
# time, v(a), ron_boot, ron_rails, ron_tied.

COLUMNS = {"ron_boot": "bootstrapped (chopper_tg)",
           "ron_tied": "plain, bodies tied",
           "ron_rails": "plain, bodies at rails"}
STYLES  = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
COLORS  = {"ron_boot": "C0", "ron_tied": "C1", "ron_rails": "C3"}


def read_curve(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: expected {len(names)} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="plot chopper Ron curves")
    parser.add_argument("curves", nargs="+", help="CORNER=FILE")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for item in args.curves:
        corner, path = item.split("=", 1)
        curve = read_curve(pathlib.Path(path))
        vin = curve["v(a)"]
        ramp = vin > vin.min() + 1e-3
        for column, label in COLUMNS.items():
            axis.semilogy(vin[ramp], np.abs(curve[column][ramp]), STYLES.get(corner, "-"),
                          color=COLORS[column], label=f"{label}, {corner}")

    axis.axhline(1e3, color="k", linewidth=0.8)
    axis.set_xlabel("common mode (V)")
    axis.set_ylabel("Ron (Ohm)")
    axis.set_ylim(100, 1e7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
