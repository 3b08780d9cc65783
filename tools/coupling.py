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

# P/N twins as the flat extraction names them
TWINS = [("xstage1_fp", "xstage1_fn"), ("xstage1_up", "xstage1_un"),
         ("xstage1_qp", "xstage1_qn"), ("o1p", "o1n"), ("cip", "cin"), ("cfp", "cfn")]

# Other mirror images. A twin's coupling to one of these is compared with the
# other twin's coupling to its mirror: fp to dp against fn to dn, cip to INP
# against cin to INN. A chopper's switch 1 mirrors switch 2, and 3 mirrors 4.
MIRRORS = [("vgp", "vgn"), ("xstage1_dp", "xstage1_dn"), ("xstage1_sp", "xstage1_sn"),
           ("INP", "INN"), ("FBN", "FBP")] + [
    (f"xchop{chopper}_{node}{left}", f"xchop{chopper}_{node}{right}")
    for chopper in ("in", "fb") for node in ("gate", "top", "pgate", "bottom", "stack")
    for left, right in ((1, 2), (3, 4))]

# A twin pair's terms to a phase may differ by 0.1 fF, or by 5% of the larger.
# A phase swings 1.8 V at every edge, so 0.1 fF puts 0.18 fC more on one twin
# than on the other, and every twin is held by a conducting switch or a
# low-impedance node when it happens. A rail, a bias line or a signal node
# does not swing with the clock: it reaches a twin pair only through the few
# mV by which the twins differ when a chopper swaps them, so 0.5 fF there
# moves less than 0.01 fC an edge. The 5% covers the large terms to rails,
# which drops of unequal length beside the supply drops leave unequal.
PHASES = ["ip1", "ip1b", "ip2", "ip2b", "fp1", "fp1b", "fp2", "fp2b",
          "c1", "c1b", "c2", "c2b", "rstf", "pda"]
TWIN_PHASE_FF = 0.1
TWIN_OTHER_FF = 0.5
TWIN_REL = 0.05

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


def twin_table(pairs, nets, twins=TWINS, mirrors=MIRRORS):
    """Every third net that couples to a twin: (P net, N net, third net as
    seen from P, C from P, C from N to its mirror, difference), in fF."""
    mirror = {}
    for left, right in list(twins) + list(mirrors):
        mirror[left.lower()] = right.lower()
        mirror[right.lower()] = left.lower()
    missing = [net for pair in twins for net in pair if net.lower() not in nets]
    if missing:
        raise CouplingError(f"twin nets missing from the netlist: {', '.join(missing)}")

    rows = []
    for p_net, n_net in twins:
        p_key, n_key = p_net.lower(), n_net.lower()
        third = set()
        for first, second in pairs:
            for own, other in ((first, second), (second, first)):
                if own == p_key and other != n_key:
                    third.add(other)
                elif own == n_key and other != p_key:
                    third.add(mirror.get(other, other))
        for net in sorted(third):
            from_p = pairs.get(tuple(sorted((p_key, net))), 0.0) * 1e15
            image = mirror.get(net, net)
            from_n = pairs.get(tuple(sorted((n_key, image))), 0.0) * 1e15
            rows.append((p_net, n_net, net, from_p, from_n, from_p - from_n))
    return rows


def twin_bound(net, from_p, from_n, phase=TWIN_PHASE_FF, other=TWIN_OTHER_FF, relative=TWIN_REL):
    absolute = phase if net in (name.lower() for name in PHASES) else other
    return max(absolute, relative * max(abs(from_p), abs(from_n)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="coupling of clocks and outputs to vgp and vgn")
    parser.add_argument("netlist")
    parser.add_argument("--limit", type=float, default=LIMIT_FF, help="largest |vgp - vgn| in fF")
    parser.add_argument("--twin-phase", type=float, default=TWIN_PHASE_FF,
                        help="twin terms to a phase may differ by this many fF")
    parser.add_argument("--twin-other", type=float, default=TWIN_OTHER_FF,
                        help="twin terms to any other net may differ by this many fF")
    parser.add_argument("--twin-rel", type=float, default=TWIN_REL,
                        help="or either by this fraction of the larger term")
    parser.add_argument("--all", action="store_true", help="print every twin term, not only the failing ones")
    args = parser.parse_args(argv)

    try:
        netlist = read_netlist(args.netlist)
        rows = coupling_table(*netlist)
        twins = twin_table(*netlist)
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

    print()
    print(f"{'P net':11s} {'N net':11s} {'third net, P side':22s} {'from P (fF)':>11s} "
          f"{'from N (fF)':>11s} {'P - N (fF)':>11s}")
    twin_failed = []
    for p_net, n_net, net, from_p, from_n, difference in twins:
        bound = twin_bound(net, from_p, from_n, args.twin_phase, args.twin_other, args.twin_rel)
        over = abs(difference) > bound
        if over:
            twin_failed.append(f"{p_net}/{n_net} to {net}")
        if over or args.all:
            print(f"{p_net:11s} {n_net:11s} {net:22s} {from_p:11.4f} {from_n:11.4f} {difference:11.4f}"
                  f"{'  over' if over else ''}")
    if twins:
        worst = max(twins, key=lambda row: abs(row[5]) / twin_bound(
            row[2], row[3], row[4], args.twin_phase, args.twin_other, args.twin_rel))
        print(f"largest against its bound: {worst[0]}/{worst[1]} to {worst[2]}, "
              f"{worst[3]:.4f} fF against {worst[4]:.4f} fF")

    if failed:
        print(f"coupling: difference over {args.limit} fF on {', '.join(failed)}", file=sys.stderr)
    if twin_failed:
        print(f"coupling: twin terms over their bound on {', '.join(twin_failed)}", file=sys.stderr)
    if failed or twin_failed:
        return 1
    print(f"coupling: every difference within {args.limit} fF, every twin term within "
          f"{args.twin_phase} fF to a phase, {args.twin_other} fF to another net, or {args.twin_rel:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
