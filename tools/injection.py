#!/usr/bin/env python3
# =============================================================================
# injection.py  chopper charge per edge and its offset
# =============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, PERIOD, column, print_figures, read_table,  # noqa: E402
                     seconds, window_average)

CIN = 6.4e-12
CF = 0.2e-12
NOISE_GAIN = 36.0 / 32.0    # (Cin + Cf + Cp) / Cin, Cp of the stage-1 pair


# -----------------------------------------------------------------------------
# Waveform arithmetic
# -----------------------------------------------------------------------------

def integral(time, value, start, stop):
    return window_average(time, value, start, stop) * (stop - start)


def half_periods(start, periods, period=PERIOD):
    """Boundaries of the half periods of `periods` whole periods from start,
    which must be a rising clock edge (start of phase 1)."""
    if periods < 1 or periods != int(periods):
        raise MeasureError("a run needs a whole number of periods")
    return [start + k * period / 2 for k in range(2 * int(periods) + 1)]


def edge_charges(time, current, bounds, settle):
    """Charge of each half period above its settled level, and that level.
    The settled level is the mean over the last `settle` seconds of the half
    period, so a step of the level itself carries no charge."""
    charges, levels = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if settle <= 0 or settle >= stop - start:
            raise MeasureError(f"settling window {settle:g} s does not fit")
        level = window_average(time, current, stop - settle, stop)
        charges.append(integral(time, current, start, stop) - level * (stop - start))
        levels.append(level)
    return np.array(charges), np.array(levels)


def demodulated_average(time, value, sign, start, stop):
    return window_average(time, value * sign, start, stop)


def phase_sign(c1, c2):
    """+1 in phase 1 of the stage-1 choppers, -1 in phase 2."""
    return np.where(c1 > c2, 1.0, -1.0)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def input_chopper(time, cip, cin, returned, sign, bounds, settle, source):
    """Offset of the demodulated Cin plates and the charge per edge.
    returned is the differential current from the chopper into the bridge.
    With the virtual grounds held, the period average of the demodulated
    plate difference is the input-referred offset, because the loop moves the
    output by Cin/Cf times it."""
    start, stop = bounds[0], bounds[-1]
    offset = demodulated_average(time, cip - cin, sign, start, stop)
    charges, _ = edge_charges(time, returned, bounds, settle)
    rise = float(np.mean(charges[0::2]))
    fall = float(np.mean(charges[1::2]))
    per_edge = (rise - fall) / 2
    figures = {
        "input_chopper_uv": offset * 1e6,
        "input_edge_rise_fc": rise * 1e15,
        "input_edge_fall_fc": fall * 1e15,
        "input_edge_fc": per_edge * 1e15,
        "input_model_uv": 2 * per_edge / PERIOD * source * 1e6,
    }
    return figures


def feedback_chopper(time, cfp, cfn, sign, bounds):
    """The Cf plates face the same virtual grounds, so their demodulated
    average counts Cf/Cin times at the input."""
    offset = demodulated_average(time, cfp - cfn, sign, bounds[0], bounds[-1])
    return {"feedback_chopper_uv": offset * CF / CIN * 1e6}


def stage1_switches(time, current, bounds, settle, step_bounds, step):
    """Injection current of the stage-1 switches into held outputs, and the
    input pair's gm from a differential step on the inputs. The clocked
    current is split into a settled level for each phase and the charge of
    each edge above it, so the cascode mismatch (the mean of the two levels)
    and the modulated pair offset (half their difference) stay out of the
    injection figure."""
    charges, levels = edge_charges(time, current, bounds, settle)
    rise = float(np.mean(charges[0::2]))
    fall = float(np.mean(charges[1::2]))
    injection = (rise + fall) / PERIOD
    phase1 = float(levels[-2])
    phase2 = float(levels[-1])

    _, stepped = edge_charges(time, current, step_bounds, settle)
    gm = ((stepped[0] - phase1) - (stepped[1] - phase2)) / 2 / step
    if abs(gm) < 1e-9:
        raise MeasureError("the input step moved no current")
    square = (phase1 - phase2) / 2
    return {
        "stage1_edge_rise_fc": rise * 1e15,
        "stage1_edge_fall_fc": fall * 1e15,
        "stage1_injection_na": injection * 1e9,
        "stage1_gm_us": gm * 1e6,
        "stage1_uv": NOISE_GAIN * injection / gm * 1e6,
        "stage1_static_uv": NOISE_GAIN * (phase1 + phase2) / 2 / gm * 1e6,
        "stage1_pair_offset_mv": square / gm * 1e3,
    }


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bench_injection(folder, args):
    table = read_table(os.path.join(folder, "injection.txt"))
    time = column(table, "time")
    bounds = half_periods(seconds(args.start), args.periods)
    settle = seconds(args.settle)
    sign = phase_sign(column(table, "v(c1)"), column(table, "v(c2)"))

    returned = -(column(table, "i(vsensep)") - column(table, "i(vsensen)"))
    figures = input_chopper(time, column(table, "v(cip)"), column(table, "v(cin)"),
                            returned, sign, bounds, settle, args.source)
    figures.update(feedback_chopper(time, column(table, "v(cfp)"),
                                    column(table, "v(cfn)"), sign, bounds))

    step_start = seconds(args.step_start)
    step_bounds = [step_start, step_start + PERIOD / 2, step_start + PERIOD]
    output = column(table, "i(vo1p)") - column(table, "i(vo1n)")
    figures.update(stage1_switches(time, output, bounds, settle, step_bounds,
                                   args.step))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", default="90u")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--settle", default="2u")
    parser.add_argument("--step-start", default="190u")
    parser.add_argument("--step", type=float, default=1e-3)
    parser.add_argument("--source", type=float, default=3.04e3,
                        help="arm plus switch resistance for the model figure")
    args = parser.parse_args(argv)
    try:
        figures = bench_injection(args.folder, args)
    except MeasureError as error:
        print(f"injection: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "injection")


if __name__ == "__main__":
    sys.exit(main())
