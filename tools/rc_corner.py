#!/usr/bin/env python3
# =============================================================================
# rc_corner.py  a bench deck at another resistor and capacitor corner
# =============================================================================

import argparse
import os
import re
import shlex
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import blocks  # noqa: E402

NAMES = {"typ": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}


def swap_corner(header, res, cap):
    """The header with its resistor and capacitor parameters and its rescap
    models moved to another corner. Each include must be found exactly."""
    for kind, corner in (("res", res), ("cap", cap)):
        header, count = re.subn(rf"(continuous/parameters_{kind}_)(nom|low|high)(\.spice)",
                                rf"\g<1>{NAMES[corner][0]}\g<3>", header)
        if count != 1:
            raise blocks.BlockError(f"header: {count} parameter files of {kind}, not one")
    header, count = re.subn(r"(rescap/res_)(typical|low|high)(__cap_)(typical|low|high)((__lin)?\.spice)",
                            rf"\g<1>{NAMES[res][1]}\g<3>{NAMES[cap][1]}\g<5>", header)
    if count != 2:
        raise blocks.BlockError(f"header: {count} rescap model files, not two")
    return header


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="a bench deck of benches/")
    parser.add_argument("--res", choices=NAMES, required=True)
    parser.add_argument("--cap", choices=NAMES, required=True)
    parser.add_argument("--post", default="", help="measurement to run in the folder")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ.get("SIGNOFF_HEADER", "")
    cells = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        blocks.prepare(folder, header, cells, os.getcwd())
        with open(header) as handle:
            moved = swap_corner(handle.read(), args.res, args.cap)
        with open(os.path.join(folder, "header_rc.spice"), "w") as handle:
            handle.write(moved)
        blocks.run_bench(args.deck, "run", folder, "header_rc.spice", cells)
    except (blocks.MeasureError, OSError) as error:
        print(f"rc_corner: {error}", file=sys.stderr)
        return 1

    if not args.post:
        return 0
    return subprocess.run(shlex.split(args.post), cwd=os.getcwd()).returncode


if __name__ == "__main__":
    sys.exit(main())
