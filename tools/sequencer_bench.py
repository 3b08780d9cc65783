#!/usr/bin/env python3
# =============================================================================
# sequencer_bench.py  builds and runs the sequencer logic benches
# =============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys

RTL = "rtl/sequencer.sv"
BENCH = "benches/sequencer/sequencer_tb.sv"
RESET = "benches/sequencer/sequencer_reset_tb.sv"

FIGURES = {
    "bench": ["sequencer.failures"],
    "reset": ["sequencer.unknown_outputs", "sequencer.powerup_ready_early"],
}

SAMPLES = re.compile(r"^checked (\d+) samples\b")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

def read_figures(path, names):
    """Integer figures of a bench log. A log that is missing, holds no sample
    count or lacks, repeats or garbles a figure is an error, because the
    figure would then not come from a finished run."""
    if not os.path.isfile(path):
        raise BenchError(f"no log {path}")
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()

    samples = [int(match.group(1)) for match in map(SAMPLES.match, lines) if match]
    if len(samples) != 1:
        raise BenchError(f"{path}: {len(samples)} sample counts in place of one")
    if samples[0] == 0:
        raise BenchError(f"{path}: the bench checked no sample")

    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise BenchError(f"{path}: {name} printed twice")
        if not re.fullmatch(r"\d+", text):
            raise BenchError(f"{path}: {name} is not a count ({text})")
        found[name] = int(text)

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path}: no result line for {', '.join(missing)}")
    return {name: found[name] for name in names}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(command, log, cwd=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if status.returncode != 0:
        raise BenchError(f"{command[0]} exited with {status.returncode}, see {log}")


def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing simulator: {', '.join(missing)}")


def bench(root, work):
    require("verilator", "make", "c++")
    build = os.path.join(work, "verilator")
    shutil.rmtree(build, ignore_errors=True)
    os.makedirs(build)

    # Every PD edge of the bench is placed after a nonzero delay.
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
         "--top-module", "sequencer_tb", "--Mdir", build, "-o", "sequencer_tb",
         os.path.join(root, BENCH), os.path.join(root, RTL)],
        os.path.join(work, "verilator_build.log"))

    log = os.path.join(work, "bench.log")
    run([os.path.join(build, "sequencer_tb")], log, cwd=work)
    return read_figures(log, FIGURES["bench"])


def reset(root, work):
    require("iverilog", "vvp")
    image = os.path.join(work, "sequencer_reset.vvp")
    if os.path.exists(image):
        os.remove(image)

    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image,
         os.path.join(root, RESET), os.path.join(root, RTL)],
        os.path.join(work, "iverilog_build.log"))

    log = os.path.join(work, "reset.log")
    run(["vvp", "-n", image], log, cwd=work)
    return read_figures(log, FIGURES["reset"])


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="build and log folder "
                        "(default $SIGNOFF_DIR, else build/sequencer/bench)")
    args = parser.parse_args(argv)

    root = os.getcwd()
    work = args.work or os.environ.get("SIGNOFF_DIR") or \
        os.path.join(root, "build", "sequencer", "bench")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)

    try:
        figures = {}
        figures.update(bench(root, work))
        figures.update(reset(root, work))
    except (BenchError, OSError) as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1

    # signoff names a figure after its bench, so the prefix is dropped here.
    for name, value in figures.items():
        print(f"{name.split('.', 1)[1]} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
