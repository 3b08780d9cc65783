# =============================================================================
# blocks.py  block runs that feed the model, and their readers
# =============================================================================

import os
import re
import subprocess

import numpy as np

from tools.measure import MeasureError, column, read_table

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class BlockError(MeasureError):
    pass


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------

def extracted_core(netlist_text):
    """True when the core in the netlist is Magic's extraction, whose inner
    nets are flattened (xchopin_gate1 rather than xchopin.gate1)."""
    match = re.search(r"^\.subckt\s+core\b(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BlockError("the netlist holds no core subcircuit")
    return "xchopin_gate1" in match.group(1)


def prepare(folder, header, netlist, root):
    """Write .spiceinit and the held-gate sources for the core in the
    netlist. signoff renames these nets only in decks that it runs itself."""
    for path in (header, netlist):
        if not path or not os.path.isfile(path):
            raise BlockError(f"missing input file {path!r}")
    with open(netlist) as handle:
        extracted = extracted_core(handle.read())
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=root))
    with open(os.path.join(root, "benches", "lib", "held_boost.spice")) as handle:
        held = handle.read()
    if extracted:
        held = re.sub(r"xcore\.(xchop(?:in|fb))\.", r"xcore.\1_", held)
    with open(os.path.join(folder, "held_boost.spice"), "w") as handle:
        handle.write(held)
    return extracted


def run_deck(name, folder, header, netlist, run=None, parameters=None, replace=None):
    """Run model/decks/NAME.sp in folder as RUN.sp (NAME.sp by default), with
    the deck's own .param lines set to the given values and each line of
    replace swapped for its new text; the log is RUN.log."""
    with open(os.path.join(DECKS, name + ".sp")) as handle:
        deck = handle.read()
    deck = deck.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    for old, new in (replace or {}).items():
        lines = deck.split("\n")
        if lines.count(old) != 1:
            raise BlockError(f"{name}.sp has not exactly one line {old!r}")
        deck = "\n".join(new if line == old else line for line in lines)
    for key, value in (parameters or {}).items():
        deck, count = re.subn(rf"^\.param {key} = \S+$", f".param {key} = {value:.6g}", deck,
                              flags=re.MULTILINE)
        if count != 1:
            raise BlockError(f"{name}.sp has no line .param {key}")
    run = run or name
    with open(os.path.join(folder, run + ".sp"), "w") as handle:
        handle.write(deck)
    return run_written(run, folder)


def bench_deck(path, header, netlist):
    """A sign-off deck of benches/ as a deck of its own: the header and the
    netlist after its title line, and the held-gate sources that prepare()
    wrote for the core in the netlist."""
    with open(path) as handle:
        title, _, body = handle.read().partition("\n")
    body = body.replace(".include benches/lib/held_boost.spice", ".include held_boost.spice")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_bench(path, name, folder, header, netlist):
    """Run the sign-off deck at path in folder as NAME.sp."""
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(bench_deck(path, header, netlist))
    return run_written(name, folder)


def run_written(name, folder):
    """Run NAME.sp, already written in folder; the log is NAME.log."""
    path = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BlockError(f"ngspice {name} exited with {result.returncode} (see {log})")
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "singular matrix" in lower:
            raise BlockError(f"ngspice {name}: {line.strip()}")
    return text


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_ota(folder):
    """Open-loop response, feedback factor and stage-1 gain with the loop
    broken at the feedback chopper."""
    table = read_table(os.path.join(folder, "ota_dm.txt"))
    frequency = np.real(column(table, "frequency"))
    vout, vfb = column(table, "vout"), column(table, "vfb")
    vg, vo1 = column(table, "vg"), column(table, "vo1")
    if np.any(np.abs(vg) == 0) or np.any(np.abs(vfb) == 0):
        raise BlockError("ota_dm.txt: a zero response")
    return {"frequency": frequency, "open_loop": vout / vg,
            "feedback": vg / vfb, "stage1": vo1 / vg}


def read_common_mode(folder, name="ota_cm.txt"):
    table = read_table(os.path.join(folder, name))
    frequency = float(np.real(column(table, "frequency"))[0])
    icm = complex(column(table, "icm")[0])
    return {"frequency": frequency, "input_current": icm,
            "vg": complex(column(table, "vgcm")[0]),
            "stage1": complex(column(table, "vo1cm")[0]),
            "output_dm": complex(column(table, "vout")[0])}


def read_switch(log_text):
    """Input-chopper on-resistance printed by ota_ac.sp, in Ohm."""
    values = {}
    for name in ("ron_p_ohm", "ron_n_ohm"):
        match = re.search(rf"^{name}\s+(\S+)\s*$", log_text, re.MULTILINE)
        if not match:
            raise BlockError(f"ota_ac.log: no line {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise BlockError(f"ota_ac.log: unreadable {name} {match.group(1)!r}")
        if not 0 < values[name] < 1e6:
            raise BlockError(f"ota_ac.log: {name} of {values[name]:g} Ohm")
    return values


def read_noise(folder):
    """Input-referred noise power of each device, split into flicker and the
    rest, on the frequency grid of noise.sp. Devices are keyed by their
    instance path."""
    table = read_table(os.path.join(folder, "noise_devices.txt"))
    frequency = np.real(column(table, "frequency"))
    onoise = np.real(column(table, "onoise_spectrum"))
    inoise = np.real(column(table, "inoise_spectrum"))
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise BlockError("noise_devices.txt: a zero noise spectrum")
    gain2 = (onoise / inoise) ** 2
    devices = {}
    mechanisms = {"id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps",
                  "rbsb", "rd", "rs", "rg", "thermal", "shot"}
    for name, values in table.items():
        if not re.match(r"onoise[._]", name) or name == "onoise_spectrum":
            continue
        device = name[len("onoise."):]
        power = np.real(values) ** 2 / gain2
        found = re.fullmatch(r"(.*)[._](1overf|[a-z]+)", device)
        head, last = found.groups() if found else (device, "")
        if last == "1overf":
            devices.setdefault(head, {})["flicker"] = power
        elif last in mechanisms:
            continue
        else:
            devices.setdefault(device, {})["total"] = power
    if not devices:
        raise BlockError("noise_devices.txt names no device")
    for device, parts in devices.items():
        if "total" not in parts:
            raise BlockError(f"noise_devices.txt: no total for {device}")
        parts.setdefault("flicker", np.zeros_like(frequency))
    return frequency, inoise ** 2, devices


# -----------------------------------------------------------------------------
# Operating point of the stage-1 and stage-2 devices
# -----------------------------------------------------------------------------

def device_paths(stage1, stage2):
    """ngspice paths of the kit devices of both stages in ota_ac.sp."""
    paths = {path: f"m.{path}.m{device['model']}" for path, device in stage1.items()}
    paths.update({path: f"m.xdut.{path}.m{device['model']}" for path, device in stage2.items()})
    return paths


def run_operating_point(folder, header, netlist, paths):
    """gm, gds and drain current of each device, from an operating point of the held circuit
    of ota_ac.sp."""
    with open(os.path.join(DECKS, "ota_ac.sp")) as handle:
        circuit = handle.read().split(".control")[0]
    lines = [circuit.rstrip(), "", ".control", "op"]
    for path, device in sorted(paths.items()):
        for quantity in ("gm", "gds", "id"):
            lines.append(f"let value = @{device}[{quantity}]")
            lines.append(f'echo "op {path} {quantity} $&value"')
    lines += [".endc", ".end", ""]
    name = "operating_point"
    path = os.path.join(folder, name + ".sp")
    deck = "\n".join(lines).replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    deck = deck.replace("ota_ac.sp  model block run", "operating_point.sp  model block run", 1)
    with open(path, "w") as handle:
        handle.write(deck)
    text = run_written(name, folder)
    values = {}
    for match in re.finditer(r"^op (\S+) (gm|gds|id) (\S+)\s*$", text, re.MULTILINE):
        try:
            values.setdefault(match.group(1), {})[match.group(2)] = float(match.group(3))
        except ValueError:
            raise BlockError(f"operating_point.log: unreadable {match.group(0)!r}")
    missing = [p for p in paths if len(values.get(p, {})) != 3]
    if missing:
        raise BlockError(f"operating_point.log: no gm, gds or id for {missing[0]}")
    return values
