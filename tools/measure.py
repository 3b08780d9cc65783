#!/usr/bin/env python3
# =============================================================================
# measure.py  figures of the mirrorchop benches from ngspice data
# =============================================================================

import argparse
import math
import os
import sys

import numpy as np

PERIOD = 20e-6          # one chopping period at 50 kHz
GAIN = 32.0             # nominal closed-loop gain, Cin / Cf


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames. A complex vector appears as two columns of one name."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data row")
    names = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of other widths")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name.lower()] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name.lower()] = data[:, column]
            column += 1
    return table


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"vector {name} missing (have {', '.join(table)})")
    return table[key]


def seconds(text):
    """A time such as 200u, 1.5m or 2e-4."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.strip().lower()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# -----------------------------------------------------------------------------
# Waveform arithmetic
# -----------------------------------------------------------------------------

def window_average(time, value, start, stop):
    """Mean of a piecewise-linear waveform between start and stop."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} outside the record "
            f"{time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


def whole_periods(start, periods, period=PERIOD):
    if periods < 1 or periods != int(periods):
        raise MeasureError("an average needs a whole number of periods")
    return start, start + periods * period


def crossing(time, value, level, rising, after=0.0):
    """First time after `after` at which value crosses level."""
    above = value > level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if rising and above[index] and not above[index - 1]:
            pass
        elif not rising and above[index - 1] and not above[index]:
            pass
        else:
            continue
        t0, t1 = time[index - 1], time[index]
        v0, v1 = value[index - 1], value[index]
        return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:g} after {after:g}")


def moving_average(time, value, period=PERIOD):
    """Average over the period that ends at each sample, from the first
    sample that has a whole period behind it."""
    integral = np.concatenate(
        ([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    usable = time >= time[0] + period
    ends = time[usable]
    behind = np.interp(ends - period, time, integral)
    return ends, (integral[usable] - behind) / period


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def closed_loop_gain(time, vout, vin, plus, minus):
    """Gain from two averaged input levels, windows given as (start, stop)."""
    dout = window_average(time, vout, *plus) - window_average(time, vout, *minus)
    din = window_average(time, vin, *plus) - window_average(time, vin, *minus)
    if abs(din) < 1e-9:
        raise MeasureError("the two input levels are equal")
    return dout / din


def input_offset_uv(time, vout, window, gain=GAIN):
    return window_average(time, vout, *window) / gain * 1e6


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain T, defined so
    that negative feedback has T > 0 at low frequency."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    phase = np.angle(loop)
    if phase[0] > math.pi / 2:
        phase[0] -= 2 * math.pi
    phase = np.unwrap(phase)
    for index in range(1, len(frequency)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            x0, x1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
            share = x0 / (x0 - x1)
            f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
            unity = math.exp(f0 + share * (f1 - f0))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return unity, 180.0 + math.degrees(angle)
    raise MeasureError("the loop gain never falls through one")


def worst(values):
    """Smallest of the margins, the one that binds."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to compare")
    return min(values)


def settle_time(time, value, start, final, tolerance, period=PERIOD):
    """Time from start until the period average stays within
    tolerance x |final| of final. A record that never settles gives its
    own span, which is a lower bound."""
    if final == 0:
        raise MeasureError("a final value of zero has no relative band")
    ends, average = moving_average(time, value, period)
    keep = ends >= start + period
    ends, average = ends[keep], average[keep]
    if len(ends) == 0:
        raise MeasureError("the record ends before one whole period")
    outside = np.abs(average - final) > tolerance * abs(final)
    if not outside.any():
        return period
    last = np.nonzero(outside)[0][-1]
    if last == len(ends) - 1:
        return float(ends[-1] - start)
    return float(ends[last + 1] - start)


def band_settle(time, value, start, stop, tolerance, floor):
    """Time from start until value stays within tolerance of its level at
    stop. A level below floor never started, which counts as the whole
    window."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the record")
    final = float(np.interp(stop, time, value))
    if abs(final) < floor:
        return stop - start
    inside = (time >= start) & (time <= stop)
    outside = np.abs(value[inside] - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    return float(time[inside][np.nonzero(outside)[0][-1]] - start)


def slowest(values):
    """Largest of the settling times, the one that binds."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to compare")
    return max(values)


def node_label(name):
    """Short name of a probed node, v(xdut.xanalog.xbias.rtop) -> bias_rtop."""
    inner = name.strip()
    if inner.startswith("v(") and inner.endswith(")"):
        inner = inner[2:-1]
    parts = [part for part in inner.split(".") if part not in ("xdut", "xanalog")]
    if not parts or not all(parts):
        raise MeasureError(f"unreadable node name {name}")
    *instances, net = parts
    return "_".join([part[1:] if part.startswith("x") else part for part in instances] + [net])


def rail_margins(table, start, stop=math.inf):
    """Lowest level above VSS and least headroom below AVDD of each node
    between start and stop, in V. Negative figures are excursions past the
    rail."""
    time = column(table, "time")
    avdd = column(table, "v(avdd)")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError(f"the record holds no window from {start:g} to {stop:g}")
    margins = {}
    for name, value in table.items():
        if name in ("time", "v(avdd)"):
            continue
        margins[node_label(name)] = (float(np.min(value[keep])),
                                     float(np.min(avdd[keep] - value[keep])))
    if not margins:
        raise MeasureError("no node besides AVDD in the record")
    return margins


def error_pct(measured, final):
    if final == 0:
        raise MeasureError("a final value of zero has no relative error")
    return abs(measured - final) / abs(final) * 100.0


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def bench_gain(folder, args):
    table = read_table(os.path.join(folder, "gain.txt"))
    time = column(table, "time")
    plus = whole_periods(seconds(args.plus), args.periods)
    minus = whole_periods(seconds(args.minus), args.periods)
    gain = closed_loop_gain(time, column(table, "v(outp,outn)"),
                            column(table, "v(vd)"), plus, minus)
    return {"gain_vv": gain}


def bench_offset(folder, args):
    table = read_table(os.path.join(folder, "offset.txt"))
    window = whole_periods(seconds(args.start), args.periods)
    offset = input_offset_uv(column(table, "time"),
                             column(table, "v(outp,outn)"), window)
    return {"offset_uv": offset}


def bench_stability(folder, args):
    figures = {}
    for phase in ("p1", "p2"):
        for loop in ("dm", "cm"):
            name = f"loop_{loop}_{phase}.txt"
            table = read_table(os.path.join(folder, name))
            try:
                unity, margin = phase_margin(column(table, "frequency"),
                                             column(table, "t"))
            except MeasureError as error:
                raise MeasureError(f"{name}: {error}")
            figures[f"pm_{loop}_{phase}_deg"] = margin
            figures[f"fu_{loop}_{phase}_khz"] = unity / 1e3
    figures["pm_dm_deg"] = worst([figures["pm_dm_p1_deg"], figures["pm_dm_p2_deg"]])
    figures["pm_cm_deg"] = worst([figures["pm_cm_p1_deg"], figures["pm_cm_p2_deg"]])
    return figures


def bench_wake(folder, args):
    table = read_table(os.path.join(folder, "wake.txt"))
    time = column(table, "time")
    vout = column(table, "v(outp,outn)")
    dvdd = float(np.max(column(table, "v(dvdd)")))
    release = crossing(time, column(table, "v(pd)"), dvdd / 2, rising=False)
    final = window_average(time, vout, *whole_periods(
        time[-1] - args.final_periods * PERIOD, args.final_periods))
    settle = settle_time(time, vout, release, final, args.tolerance)
    ready = crossing(time, column(table, "v(ready)"), dvdd / 2, rising=True,
                     after=release)
    at_ready = window_average(time, vout, ready - PERIOD, ready)
    return {"settle_us": settle * 1e6,
            "ready_us": (ready - release) * 1e6,
            "ready_error_pct": error_pct(at_ready, final)}


def bench_startup(folder, args):
    table = read_table(os.path.join(folder, "startup.txt"))
    time = column(table, "time")
    probes = [column(table, "i(vpu)"), column(table, "i(vnu)")]
    figures = {}
    for event, start in (("ramp", seconds(args.ramp)),
                         ("enable", seconds(args.enable))):
        stop = start + seconds(args.window)
        figures[f"settle_{event}_us"] = 1e6 * slowest(
            band_settle(time, probe, start, stop, 0.05, 100e-9)
            for probe in probes)
    figures["bias_settle_us"] = slowest(
        [figures["settle_ramp_us"], figures["settle_enable_us"]])
    stop = seconds(args.enable) + seconds(args.window)
    figures["unit_p_ua"] = float(np.interp(stop, time, probes[0])) * 1e6
    figures["unit_n_ua"] = float(np.interp(stop, time, probes[1])) * 1e6
    return figures


def bench_current(folder, args):
    table = read_table(os.path.join(folder, f"{args.name}.txt"))
    window = whole_periods(seconds(args.start), args.periods)
    current = -window_average(column(table, "time"),
                              column(table, "i(vavdd)"), *window)
    return {args.figure: current * args.scale}


def bench_powerdown(folder, args):
    table = read_table(os.path.join(folder, "powerdown.txt"))
    time = column(table, "time")
    window = whole_periods(seconds(args.start), args.periods)
    figures = {"avdd_na": -window_average(time, column(table, "i(vavdd)"), *window) * 1e9}

    # second wake, measured as in the wake bench
    pd = column(table, "v(pd)")
    level = float(np.max(column(table, "v(dvdd)"))) / 2
    entry = crossing(time, pd, level, rising=True, after=seconds(args.awake))
    release = crossing(time, pd, level, rising=False, after=entry)
    vout = column(table, "v(outp,outn)")
    final = window_average(time, vout, *whole_periods(
        time[-1] - args.final_periods * PERIOD, args.final_periods))
    figures["settle_us"] = settle_time(time, vout, release, final, args.tolerance) * 1e6

    # nodes at rest at the end of the second power-down
    nodes = read_table(os.path.join(folder, "powerdown_nodes.txt"))
    rest = rail_margins(nodes, release - seconds(args.rest), release)
    figures["rest_low_mv"] = min(low for low, _ in rest.values()) * 1e3
    figures["rest_headroom_mv"] = min(headroom for _, headroom in rest.values()) * 1e3

    # nodes against the rails over the whole record
    margins = rail_margins(nodes, seconds(args.start))
    for node, (low, headroom) in sorted(margins.items()):
        figures[f"{node}_low_mv"] = low * 1e3
        figures[f"{node}_headroom_mv"] = headroom * 1e3
    lowest = min(margins, key=lambda node: margins[node][0])
    tightest = min(margins, key=lambda node: margins[node][1])
    print(f"lowest node: {lowest}")
    print(f"highest node: {tightest}")
    figures["lowest_mv"] = margins[lowest][0] * 1e3
    figures["headroom_mv"] = margins[tightest][1] * 1e3
    return figures


def bench_noise(folder, args):
    table = read_table(os.path.join(folder, "noise.txt"))
    frequency = column(table, "frequency")
    index = int(np.argmin(np.abs(frequency - args.frequency)))
    if abs(frequency[index] - args.frequency) > 1e-6 * args.frequency:
        raise MeasureError(f"no noise point at {args.frequency:g} Hz")
    inoise = float(np.real(column(table, "inoise_spectrum")[index]))
    onoise = float(np.real(column(table, "onoise_spectrum")[index]))
    figures = {"input_noise_nv": inoise * 1e9}
    contributions = read_contributions(os.path.join(folder, "noise_summary.txt"))
    for rank, (name, value) in enumerate(contributions[:args.top], start=1):
        figures[f"contributor_{rank}_nv"] = value * inoise / onoise * 1e9
        print(f"contributor {rank}: {name}")
    return figures


def read_contributions(path):
    """Output noise of each device from ngspice's noise summary, largest
    first. Lines for a device's separate mechanisms are left out."""
    if not os.path.isfile(path):
        raise MeasureError(f"no noise summary {path}")
    mechanisms = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd",
                  "rbps", "rbsb", "rd", "rg", "rs", "thermal"}
    devices = {}
    with open(path) as handle:
        for line in handle:
            if "=" not in line or not line.startswith("onoise"):
                continue
            name, text = (part.strip() for part in line.split("=", 1))
            if name == "onoise_spectrum":
                continue
            last = name.replace("_", ".").split(".")[-1]
            if last in mechanisms:
                continue
            try:
                devices[name] = float(text)
            except ValueError:
                raise MeasureError(f"{path}: unreadable line {line.strip()}")
    if not devices:
        raise MeasureError(f"{path} names no noise source")
    return sorted(devices.items(), key=lambda item: -item[1])


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    benches = parser.add_subparsers(dest="bench", required=True)

    gain = benches.add_parser("gain")
    gain.add_argument("--plus", required=True)
    gain.add_argument("--minus", required=True)
    gain.add_argument("--periods", type=int, default=4)
    gain.set_defaults(run=bench_gain)

    offset = benches.add_parser("offset")
    offset.add_argument("--start", required=True)
    offset.add_argument("--periods", type=int, default=4)
    offset.set_defaults(run=bench_offset)

    stability = benches.add_parser("stability")
    stability.set_defaults(run=bench_stability)

    wake = benches.add_parser("wake")
    wake.add_argument("--tolerance", type=float, default=0.01)
    wake.add_argument("--final-periods", type=int, default=4)
    wake.set_defaults(run=bench_wake)

    startup = benches.add_parser("startup")
    startup.add_argument("--ramp", required=True)
    startup.add_argument("--enable", required=True)
    startup.add_argument("--window", required=True)
    startup.set_defaults(run=bench_startup)

    current = benches.add_parser("current")
    current.add_argument("--name", required=True)
    current.add_argument("--figure", required=True)
    current.add_argument("--scale", type=float, required=True)
    current.add_argument("--start", required=True)
    current.add_argument("--periods", type=int, default=4)
    current.set_defaults(run=bench_current)

    powerdown = benches.add_parser("powerdown")
    powerdown.add_argument("--start", required=True)
    powerdown.add_argument("--periods", type=int, default=4)
    powerdown.add_argument("--awake", required=True)
    powerdown.add_argument("--rest", default="20u")
    powerdown.add_argument("--tolerance", type=float, default=0.01)
    powerdown.add_argument("--final-periods", type=int, default=4)
    powerdown.set_defaults(run=bench_powerdown)

    noise = benches.add_parser("noise")
    noise.add_argument("--frequency", type=float, default=50e3)
    noise.add_argument("--top", type=int, default=5)
    noise.set_defaults(run=bench_noise)

    args = parser.parse_args(argv)
    try:
        figures = args.run(args.folder, args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "measure")


def print_figures(figures, program):
    """Print 'name = value' lines for signoff; a value that is not a number
    fails the run."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: {name} is not a number", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
