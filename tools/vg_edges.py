#!/usr/bin/env python3
# =============================================================================
# vg_edges.py  virtual-ground excursion at each chop edge
# =============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, column, print_figures, read_table,  # noqa: E402
                     seconds, window_average)

# Edge names: clk falling ends phase 1, clk rising ends phase 2
EDGES = {"edge12": "fall", "edge21": "rise"}
NODES = {"vgp": "v(vgp)", "vgn": "v(vgn)", "tail": "v(xcore.xstage1_tail)"}
DRAINS = ("v(xcore.xstage1_dp)", "v(xcore.xstage1_dn)")


# -----------------------------------------------------------------------------
# Edges and levels
# -----------------------------------------------------------------------------

def clock_edges(time, clock):
    """Times at which the clock crosses half its swing, as (kind, time)."""
    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low < 0.5:
        raise MeasureError("the clock does not toggle")
    level = (low + high) / 2
    above = clock > level
    edges = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = clock[index], clock[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        edges.append(("rise" if v1 > v0 else "fall", float(crossing)))
    return edges


def time_beyond(time, value, level, below):
    """Time that a piecewise-linear waveform spends below (or above) level."""
    if below:
        value, level = -value, -level
    total = 0.0
    for t0, t1, v0, v1 in zip(time[:-1], time[1:], value[:-1], value[1:]):
        if v0 > level and v1 > level:
            total += t1 - t0
        elif v0 > level or v1 > level:
            total += (t1 - t0) * (max(v0, v1) - level) / abs(v1 - v0)
    return total


def excursion(time, value, edge, before, window):
    """Largest fall and rise after an edge from the level just before it,
    each with its width at half its height."""
    base = window_average(time, value, edge - before, edge - 20e-9)
    inside = (time >= edge) & (time <= edge + window)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"too few points after the edge at {edge:g}")
    t, deviation = time[inside], value[inside] - base
    fall, rise = max(0.0, -float(np.min(deviation))), max(0.0, float(np.max(deviation)))
    return {
        "base": base,
        "fall": fall,
        "fall_width": time_beyond(t, deviation, -fall / 2, True) if fall > 0 else 0.0,
        "rise": rise,
        "rise_width": time_beyond(t, deviation, rise / 2, False) if rise > 0 else 0.0,
    }


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def edge_figures(table, start, before=300e-9, window=1e-6):
    time = column(table, "time")
    edges = clock_edges(time, column(table, "v(chop_clk)"))
    drain_p, drain_n = (column(table, name) for name in DRAINS)
    tail = column(table, NODES["tail"])
    source_drain = np.minimum(tail - drain_p, tail - drain_n)

    figures = {}
    for prefix, kind in EDGES.items():
        chosen = [t for k, t in edges
                  if k == kind and t >= start and t - before >= time[0] and t + window <= time[-1]]
        if not chosen:
            raise MeasureError(f"no clock {kind} edge after {start:g} with a whole window")

        # the largest fall and the largest rise over the edges of this kind
        for node, name in NODES.items():
            each = [excursion(time, column(table, name), t, before, window) for t in chosen]
            worst_fall = max(each, key=lambda e: e["fall"])
            worst_rise = max(each, key=lambda e: e["rise"])
            figures[f"{prefix}_{node}_fall_mv"] = worst_fall["fall"] * 1e3
            figures[f"{prefix}_{node}_rise_mv"] = worst_rise["rise"] * 1e3
            if node != "tail":
                figures[f"{prefix}_{node}_fall_ns"] = worst_fall["fall_width"] * 1e9
                figures[f"{prefix}_{node}_rise_ns"] = worst_rise["rise_width"] * 1e9

        # pair's source-drain voltage before the edge and its lowest after it
        levels = [excursion(time, source_drain, t, before, window) for t in chosen]
        figures[f"{prefix}_vsd_v"] = min(e["base"] for e in levels)
        figures[f"{prefix}_vsd_min_v"] = min(e["base"] - e["fall"] for e in levels)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", default="130u", help="first edge measured")
    args = parser.parse_args(argv)
    try:
        table = read_table(os.path.join(args.folder, "vg_edges.txt"))
        figures = edge_figures(table, seconds(args.start))
    except MeasureError as error:
        print(f"vg_edges: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "vg_edges")


if __name__ == "__main__":
    sys.exit(main())
