#!/usr/bin/env python3
# =============================================================================
# offset_split.py  offset of each sample split into its terms
# =============================================================================

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, PERIOD, column, read_table  # noqa: E402

# Output ripple per volt of modulated offset right after reset,
# (Cin + Cf + Cp) / Cf with Cp of the stage-1 pair
RIPPLE_GAIN = 36.0


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def sample_figures(folder, bench, figure):
    """Figure printed by the post script of each sample of a signoff sim folder (post.log), by
    sample seed."""
    values = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", bench, "*_sample_*", "post.log"))):
        seed = path.split(os.sep)[-2].rpartition("_sample_")[2]
        found = re.findall(rf"^{figure} = (\S+)\s*$", open(path).read(), re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} lines of {figure}")
        try:
            values[seed] = float(found[0])
        except ValueError:
            raise MeasureError(f"{path}: unreadable {figure} {found[0]!r}")
    if not values:
        raise MeasureError(f"{folder}: no sample of bench {bench}")
    return values


def ripple_mv(folder, bench, start, periods=4):
    """Half the peak-to-peak output ripple over the averaging window, by seed."""
    values = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", bench, "*_sample_*", "offset.txt"))):
        seed = path.split(os.sep)[-2].rpartition("_sample_")[2]
        table = read_table(path)
        time, vout = column(table, "time"), column(table, "v(outp,outn)")
        inside = (time >= start) & (time <= start + periods * PERIOD)
        if inside.sum() < 10:
            raise MeasureError(f"{path}: no record in the window")
        values[seed] = (np.max(vout[inside]) - np.min(vout[inside])) / 2 * 1e3
    return values


# -----------------------------------------------------------------------------
# Split
# -----------------------------------------------------------------------------

def split(base, other_duty, slow_clock, low_source):
    """Terms of one sample's offset (uV) from four runs of the same draw: the
    base run (50 kHz, duty 50.07%, 5 kOhm bridge), the other duty edge, a
    25 kHz clock and a 10 Ohm bridge. Injection and the settling of each edge
    scale with the clock frequency; the duty residue and the baseband mismatch
    do not."""
    duty = (base - other_duty) / 2
    clocked = 2 * (base - slow_clock)
    bridge = base - low_source
    return {"total": base, "duty": duty, "baseband": base - clocked - duty,
            "clocked": clocked, "bridge": bridge, "internal": clocked - bridge}


def split_all(runs, common=False):
    """Split every sample that all four runs hold. A sample that only some
    runs hold fails, unless common is set, when it is left out."""
    seeds = set(runs[0])
    for run in runs[1:]:
        seeds &= set(run)
    missing = set().union(*runs) - seeds
    if missing and not common:
        raise MeasureError(f"samples missing from a run: {', '.join(sorted(missing))}")
    if not seeds:
        raise MeasureError("no sample is in every run")
    return {seed: split(*(run[seed] for run in runs)) for seed in sorted(seeds)}


def slope(x, y):
    """Least-squares slope through the origin."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if not np.any(x):
        raise MeasureError("no spread to fit")
    return float(np.dot(x, y) / np.dot(x, x))


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(terms, ripple):
    names = ["total", "duty", "baseband", "clocked", "bridge", "internal"]
    lines = ["| Sample | Ripple (mV) | " + " | ".join(f"{name} (uV)" for name in names) + " |",
             "|---" * (len(names) + 2) + "|"]
    for seed, values in terms.items():
        lines.append(f"| {seed} | {ripple.get(seed, math.nan):.2f} | "
                     + " | ".join(f"{values[name]:.2f}" for name in names) + " |")
    for label, function in (("mean", np.mean), ("sigma", lambda x: np.std(x, ddof=1))):
        lines.append(f"| {label} | | " + " | ".join(
            f"{function([v[name] for v in terms.values()]):.2f}" for name in names) + " |")
    if ripple:
        seeds = [seed for seed in terms if seed in ripple]
        for name in ("duty", "clocked", "internal"):
            fit = slope([ripple[s] for s in seeds], [terms[s][name] for s in seeds])
            lines.append(f"{name} per mV of ripple: {fit:.3f} uV")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base")
    parser.add_argument("other_duty")
    parser.add_argument("slow_clock")
    parser.add_argument("low_source")
    parser.add_argument("--start", type=float, default=90e-6)
    parser.add_argument("--common", action="store_true",
                        help="split the samples that every run holds, and leave out the rest")
    args = parser.parse_args(argv)
    try:
        runs = [sample_figures(args.base, "offset", "offset_uv"),
                sample_figures(args.other_duty, "offset", "offset_uv"),
                sample_figures(args.slow_clock, "offset_slow_clock", "offset_uv"),
                sample_figures(args.low_source, "offset", "offset_uv")]
        terms = split_all(runs, args.common)
        ripple = ripple_mv(args.base, "offset", args.start)
    except (MeasureError, OSError) as error:
        print(f"offset_split: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(terms, ripple)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
