#!/usr/bin/env python3
# =============================================================================
# coupling.py  clock and output coupling to the virtual grounds
# =============================================================================

import argparse
import re
import sys

AGGRESSORS = ["ip1", "ip1b", "ip2", "ip2b", "fp1", "fp1b", "fp2", "fp2b",
              "c1", "c1b", "c2", "c2b", "rstf", "FBP", "FBN"]
VICTIMS = ("vgp", "vgn")
LIMIT_FF = 0.05

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}


class CouplingError(Exception):
    pass


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def value_of(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgta])?[a-z]*",
                         text.lower())
    if not match:
        raise ValueError(text)
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get(suffix, 1.0)


def logical_lines(handle):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in handle:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path):
    """Capacitance between every pair of nets, in farad, and the set of nets
    that some element touches. Net names are compared in lower case."""
    try:
        with open(path) as handle:
            lines = logical_lines(handle)
    except OSError as error:
        raise CouplingError(f"cannot read {path}: {error}")

    pairs = {}
    nets = set()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == ".":
            continue
        if kind == "c":
            if len(fields) < 4:
                raise CouplingError(f"{path}: capacitor line {number} is incomplete: {line}")
            first, second = fields[1].lower(), fields[2].lower()
            try:
                farad = value_of(fields[3])
            except ValueError:
                raise CouplingError(f"{path}: capacitor line {number} has no value: {line}")
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + farad
            nets.update((first, second))
        elif kind in "xmrdlqv":
            nets.update(field.lower() for field in fields[1:] if "=" not in field)
        else:
            raise CouplingError(f"{path}: line {number} is no element: {line}")
    return pairs, nets


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def coupling_table(pairs, nets, aggressors=AGGRESSORS):
    missing = [net for net in (*VICTIMS, *aggressors) if net.lower() not in nets]
    if missing:
        raise CouplingError(f"nets missing from the netlist: {', '.join(missing)}")
    rows = []
    for net in aggressors:
        key = net.lower()
        to_p = pairs.get(tuple(sorted((key, "vgp"))), 0.0) * 1e15
        to_n = pairs.get(tuple(sorted((key, "vgn"))), 0.0) * 1e15
        rows.append((net, to_p, to_n, to_p - to_n))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="coupling of clocks and outputs to vgp and vgn")
    parser.add_argument("netlist")
    parser.add_argument("--limit", type=float, default=LIMIT_FF, help="largest |vgp - vgn| in fF")
    args = parser.parse_args(argv)

    try:
        rows = coupling_table(*read_netlist(args.netlist))
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2

    print(f"{'net':6s} {'to vgp (fF)':>12s} {'to vgn (fF)':>12s} {'vgp - vgn (fF)':>15s}")
    failed = []
    for net, to_p, to_n, difference in rows:
        flag = ""
        if abs(difference) > args.limit:
            failed.append(net)
            flag = "  over"
        print(f"{net:6s} {to_p:12.4f} {to_n:12.4f} {difference:15.4f}{flag}")
    if failed:
        print(f"coupling: difference over {args.limit} fF on {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"coupling: every difference within {args.limit} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
