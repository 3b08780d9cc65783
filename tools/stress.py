#!/usr/bin/env python3
# =============================================================================
# stress.py  terminal voltages of one switch's 1.8 V devices
# =============================================================================

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, print_figures, read_table, seconds  # noqa: E402

MODEL = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_hvt|_lvt)?$", re.IGNORECASE)
CHANNEL = ("gs", "gd", "ds")
BODY = ("gb", "db", "sb")
GROUNDS = {"0", "gnd"}


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def logical_lines(path):
    """Lines of a SPICE file with '+' continuations joined and comments
    dropped."""
    if not os.path.isfile(path):
        raise MeasureError(f"no netlist {path}")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise MeasureError(f"{path}: continuation before any line")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def subcircuit(path, cell):
    """Ports and body lines of subcircuit `cell`."""
    ports, body, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = words[2:], True
        elif inside and keyword == ".ends":
            return ports, body
        elif inside:
            body.append(line)
    if ports is None:
        raise MeasureError(f"{path} holds no subcircuit {cell}")
    raise MeasureError(f"{path}: subcircuit {cell} has no .ends")


def devices(lines, suffix):
    """1.8 V MOSFETs whose instance name ends in `suffix` after its letters,
    as {name: (drain, gate, source, body)}."""
    pattern = re.compile(rf"^x[a-z]+{re.escape(suffix)}$", re.IGNORECASE)
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = next((index for index, word in enumerate(words)
                      if word.lower().startswith("sky130_fd_pr__")), None)
        if model is None or not MODEL.match(words[model]):
            continue
        if not pattern.match(words[0]):
            continue
        nets = words[1:model]
        if len(nets) != 4:
            raise MeasureError(f"{words[0]}: {len(nets)} terminals, not 4")
        found[words[0][1:].lower()] = tuple(nets)
    if not found:
        raise MeasureError(f"no 1.8 V MOSFET ends in {suffix}")
    return found


def connections(deck, instance, cell, ports):
    """Nets of the deck that the ports of `instance` connect to."""
    for line in logical_lines(deck):
        words = line.split()
        if words[0].lower() == instance.lower() and words[-1].lower() == cell.lower():
            nets = words[1:-1]
            if len(nets) != len(ports):
                raise MeasureError(f"{instance}: {len(nets)} nets for {len(ports)} ports")
            return {port.lower(): net for port, net in zip(ports, nets)}
    raise MeasureError(f"{deck} places no {instance} of {cell}")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def pairs(terminals):
    """Terminal pairs to judge. Where the body is on the drain or the source,
    its pairs repeat the channel's and are left out."""
    drain, gate, source, body = (net.lower() for net in terminals)
    chosen = {"gs": (gate, source), "gd": (gate, drain), "ds": (drain, source)}
    if body not in (drain, source):
        chosen.update({"gb": (gate, body), "db": (drain, body), "sb": (source, body)})
    return chosen


def stress(time, voltage, terminals, start, stop, instants):
    """Largest |V| of each pair over [start, stop] (peak) and at the settled
    instants. `voltage` maps a net to its waveform."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the record")
    for instant in instants:
        if not start <= instant <= stop:
            raise MeasureError(f"settled instant {instant:g} outside the window")
    inside = (time >= start) & (time <= stop)
    figures = {}
    for pair, (first, second) in pairs(terminals).items():
        difference = voltage(first) - voltage(second)
        figures[f"{pair}_peak"] = float(np.max(np.abs(difference[inside])))
        figures[f"{pair}_settled"] = max(abs(float(np.interp(instant, time, difference)))
                                         for instant in instants)
    return figures


def bench_stress(folder, args):
    ports, lines = subcircuit(os.path.join(folder, args.cells), args.cell)
    found = devices(lines, args.suffix)
    outside = connections(os.path.join(folder, args.deck), args.instance, args.cell, ports)
    table = read_table(os.path.join(folder, args.data))
    time = column(table, "time")

    def voltage(net):
        if net in outside:
            top = outside[net].lower()
            if top in GROUNDS:
                return np.zeros_like(time)
            return column(table, f"v({top})")
        return column(table, f"v({args.instance.lower()}.{net})")

    instants = [seconds(text) for text in args.settled.split(",")]
    figures = {}
    channel_worst, body_worst = 0.0, 0.0
    for name, terminals in sorted(found.items()):
        result = stress(time, voltage, terminals, seconds(args.start),
                        seconds(args.stop), instants)
        for key, value in result.items():
            figures[f"{name}_{key}"] = value
        channel = max(result[f"{pair}_peak"] for pair in CHANNEL)
        body = max((result[f"{pair}_peak"] for pair in BODY if f"{pair}_peak" in result),
                   default=0.0)
        figures[f"{name}_channel"] = channel
        figures[f"{name}_worst"] = max(channel, body)
        channel_worst = max(channel_worst, channel)
        body_worst = max(body_worst, body)
    figures["channel_max"] = channel_worst
    figures["body_max"] = body_worst
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="terminal stress of one switch")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cells", default="cells.spice")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--data", default="chopper_stress.txt")
    parser.add_argument("--cell", default="chopper_tg")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--suffix", default="1")
    parser.add_argument("--start", default="40u")
    parser.add_argument("--stop", default="80u")
    parser.add_argument("--settled", default="49.9u,59.9u")
    args = parser.parse_args(argv)
    try:
        figures = bench_stress(args.folder, args)
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return print_figures(figures, "stress")


if __name__ == "__main__":
    sys.exit(main())
