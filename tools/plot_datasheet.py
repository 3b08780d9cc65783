#!/usr/bin/env python3
# =============================================================================
# plot_datasheet.py  typical curves of the datasheet from named runs
# =============================================================================

import argparse
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402


def figure():
    return plt.subplots(figsize=(6, 3.4), dpi=100)


def finish(fig, axis, output, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(output)


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------

def gain_level(args):
    """Gain against bridge imbalance from values.csv files of gain runs made
    with --at imbalance=..."""
    levels, gains = [], []
    for path in args.values:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record["row"] != "function" or "imbalance=" not in record["where"]:
                    continue
                text = record["where"].split("imbalance=")[1].split()[0]
                levels.append(measure.seconds(text) * 1e3)
                gains.append(float(record["value"]))
    if not levels:
        raise measure.MeasureError("no gain run with an imbalance in the values")
    order = np.argsort(levels)
    fig, axis = figure()
    axis.plot(np.array(levels)[order], np.array(gains)[order], "o-")
    axis.axhline(31.68, color="gray", linestyle="--")
    axis.axhline(32.32, color="gray", linestyle="--")
    finish(fig, axis, args.output, "bridge imbalance (mV)", "averaged gain (V/V)")


def ripple(args):
    """Differential output of transients around their own averages, each over
    whole periods from its start time, with the model's amplitudes."""
    fig, axis = figure()
    for entry in args.curves:
        label, path, start, amplitude = entry.split(",")
        table = measure.read_table(path)
        time = measure.column(table, "time")
        vout = np.real(measure.column(table, args.vector))
        stop = float(start) + args.periods * measure.PERIOD
        keep = (time >= float(start)) & (time <= stop)
        average = measure.window_average(time, vout, float(start), stop)
        line, = axis.plot((time[keep] - float(start)) * 1e6, (vout[keep] - average) * 1e3,
                          label=f"{label}, transistors")
        half = float(amplitude) / 2
        axis.axhline(half, color=line.get_color(), linestyle="--", label=f"{label}, model")
        axis.axhline(-half, color=line.get_color(), linestyle="--")
    axis.legend(fontsize=7, loc="upper right")
    finish(fig, axis, args.output, "time (us)", "output ripple (mV)")


def model_curve(path):
    """Two columns written by the model bench."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2:
        raise measure.MeasureError(f"{path}: not two columns")
    return data[:, 0], data[:, 1]


def noise(args):
    fig, axis = figure()
    axis.loglog(*model_curve(args.spectrum))
    finish(fig, axis, args.output, "frequency (Hz)", "input noise (nV/rtHz)")


def cmrr(args):
    """Total CMRR and each of its terms, from the columns that the model
    names in its header line."""
    with open(args.cmrr) as handle:
        names = handle.readline().lstrip("#").split()
    data = np.loadtxt(args.cmrr)
    if data.ndim != 2 or data.shape[1] != len(names) or names[:2] != ["frequency_hz", "cmrr_db"]:
        raise measure.MeasureError(f"{args.cmrr}: not the model's CMRR columns")
    fig, axis = figure()
    axis.semilogx(data[:, 0], data[:, 1], color="black", label="total")
    for index, name in enumerate(names[2:], start=2):
        axis.semilogx(data[:, 0], data[:, index], linestyle=":", label=name.removesuffix("_db"))
    axis.axhline(100, color="gray", linestyle="--")
    axis.legend(fontsize=7, loc="upper right", ncol=2)
    finish(fig, axis, args.output, "frequency (Hz)", "CMRR (dB)")


def wake(args):
    table = measure.read_table(args.data)
    time = measure.column(table, "time") * 1e6
    fig, axis = figure()
    axis.plot(time, np.real(measure.column(table, "v(outp,outn)")) * 1e3, label="OUTP - OUTN")
    ready = axis.twinx()
    ready.plot(time, np.real(measure.column(table, "v(ready)")), color="tab:orange", label="READY")
    ready.plot(time, np.real(measure.column(table, "v(pd)")), color="tab:green", label="PD")
    ready.set_ylabel("READY, PD (V)")
    ready.legend(fontsize=8, loc="lower right")
    finish(fig, axis, args.output, "time (us)", "differential output (mV)")


def main():
    parser = argparse.ArgumentParser(description="datasheet curves")
    plots = parser.add_subparsers(dest="plot", required=True)

    sub = plots.add_parser("gain_level")
    sub.add_argument("values", nargs="+")
    sub.set_defaults(run=gain_level)

    sub = plots.add_parser("ripple")
    sub.add_argument("curves", nargs="+", help="LABEL,FILE,START,MODEL_PP_MV")
    sub.add_argument("--vector", default="v(outp,outn)")
    sub.add_argument("--periods", type=int, default=2)
    sub.set_defaults(run=ripple)

    sub = plots.add_parser("noise")
    sub.add_argument("spectrum")
    sub.set_defaults(run=noise)

    sub = plots.add_parser("cmrr")
    sub.add_argument("cmrr")
    sub.set_defaults(run=cmrr)

    sub = plots.add_parser("wake")
    sub.add_argument("data")
    sub.set_defaults(run=wake)

    for sub in plots.choices.values():
        sub.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    try:
        args.run(args)
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
