#!/usr/bin/env python3
# =============================================================================
# ripple.py  offset ripple, gain and swing of the settled-ripple bench
# =============================================================================

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, PERIOD, closed_loop_gain, column, print_figures,  # noqa: E402
                     read_table, seconds, whole_periods, window_average)

STEP = 5e-3             # bridge step of the bench, each sign


# -----------------------------------------------------------------------------
# Ripple
# -----------------------------------------------------------------------------

def plateaus(time, value, start, periods, settle=2e-6, guard=0.1e-6,
             period=PERIOD):
    """Mean level over the last `settle` of each half period, phase 1
    (from start) and phase 2, averaged over the periods. The window stops
    `guard` before the edge so that no point of the next phase falls in it."""
    first, second = [], []
    for k in range(periods):
        middle = start + k * period + period / 2 - guard
        end = start + (k + 1) * period - guard
        first.append(window_average(time, value, middle - settle, middle))
        second.append(window_average(time, value, end - settle, end))
    return float(np.mean(first)), float(np.mean(second))


def ripple(time, value, start, periods, period=PERIOD):
    """Peak to peak, square amplitude and fill of the ripple. The square
    amplitude is half the step between the settled levels of the two phases.
    The fill is the mean distance from the average over half the peak to
    peak, 1 for a square wave and 0.5 for a triangle."""
    stop = start + periods * period
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"too few points between {start:g} and {stop:g}")
    average = window_average(time, value, start, stop)
    peak_to_peak = float(np.max(value[inside]) - np.min(value[inside]))
    if peak_to_peak <= 0:
        raise MeasureError("the output does not move")
    deviation = window_average(time, np.abs(value - average), start, stop)
    first, second = plateaus(time, value, start, periods, period=period)
    return {"pp": peak_to_peak, "square": (second - first) / 2,
            "fill": deviation / (peak_to_peak / 2)}


def period_ripples(time, value, start, periods, period=PERIOD):
    return [ripple(time, value, start + k * period, 1, period)["pp"]
            for k in range(periods)]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_figures(table, plus, minus, periods, prefix):
    time = column(table, "time")
    vout = column(table, "v(outp,outn)")
    window = ripple(time, vout, plus, periods)
    first, second = plateaus(time, column(table, "v(vgp,vgn)"), plus, periods)
    offset = -(first + second) / 2

    # ripple of the first and last two periods, for settling
    each = period_ripples(time, vout, plus, periods)
    half = periods // 2
    early, late = np.mean(each[:half]), np.mean(each[half:])

    # swing of each output about vcmo, which the common-mode amplifier senses
    stop = minus + periods * PERIOD
    inside = (time >= plus) & (time <= stop)
    vcmo = column(table, "v(vcmo)")[inside]
    swing = max(np.max(np.abs(column(table, "v(outp)")[inside] - vcmo)),
                np.max(np.abs(column(table, "v(outn)")[inside] - vcmo)))

    gain = closed_loop_gain(time, vout, column(table, "v(vd)"),
                            whole_periods(plus, periods),
                            whole_periods(minus, periods))
    return {
        f"{prefix}_pp_mv": window["pp"] * 1e3,
        f"{prefix}_square_mv": window["square"] * 1e3,
        f"{prefix}_fill": window["fill"],
        f"{prefix}_change_pct": (late - early) / early * 100,
        f"{prefix}_vos_mv": offset * 1e3,
        f"{prefix}_gain_vv": gain,
        f"{prefix}_swing_mv": swing * 1e3,
        f"{prefix}_out_min_v": float(min(np.min(column(table, "v(outp)")[inside]),
                                         np.min(column(table, "v(outn)")[inside]))),
        f"{prefix}_out_max_v": float(max(np.max(column(table, "v(outp)")[inside]),
                                         np.max(column(table, "v(outn)")[inside]))),
    }


def bench_settled(folder, args):
    released = run_figures(read_table(os.path.join(folder, "released.txt")),
                           seconds(args.released_plus), seconds(args.released_minus),
                           args.periods, "released")
    settled = run_figures(read_table(os.path.join(folder, "settled.txt")),
                          seconds(args.settled_plus), seconds(args.settled_minus),
                          args.periods, "settled")
    figures = {**released, **settled}
    if args.no_ratio:
        return figures

    offset = released["released_vos_mv"]
    if abs(offset) < 1e-4:
        raise MeasureError("stage-1 offset below 0.1 uV, no ratio can be formed")
    factor = released["released_square_mv"] / offset
    predicted = offset * 2 * math.pi * args.gbw * PERIOD / 4
    figures["released_factor"] = abs(factor)
    figures["settled_ratio"] = abs(settled["settled_square_mv"] / predicted)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--released-plus", default="90u")
    parser.add_argument("--released-minus", default="190u")
    parser.add_argument("--settled-plus", default="370u")
    parser.add_argument("--settled-minus", default="470u")
    parser.add_argument("--gbw", type=float, required=True,
                        help="unity-gain frequency of the OTA alone (Hz)")
    parser.add_argument("--no-ratio", action="store_true",
                        help="for a run without mismatch, whose offset is zero")
    args = parser.parse_args(argv)
    try:
        figures = bench_settled(args.folder, args)
    except MeasureError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "ripple")


if __name__ == "__main__":
    sys.exit(main())
