# =============================================================================
# netlist.py  capacitor units and device gates read from the netlist
# =============================================================================

import math
import re

from model.blocks import BlockError

MIM = "sky130_fd_pr__cap_mim_m3_1"

# Gates of the stage-1 devices whose noise the choppers modulate: the input
# pair, the tail, the NMOS sinks (fixed and split) and the PMOS sources.
MODULATED_GATES = {"vgp", "vgn", "vbn", "vcmfb", "vbp"}


def subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BlockError(f"the netlist holds no subcircuit {name}")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def parameters(tokens):
    values = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = value
    return values


def capacitor_units(text):
    """MIM units of the capacitor bank by plate pair, as lists of (W, L) in um.
    Keys are (top, bottom) nets such as ('vgp', 'cip')."""
    units = {}
    for line in subcircuit(text, "capbank")[1:-1]:
        tokens = line.split()
        if len(tokens) < 4 or MIM not in tokens:
            continue
        values = parameters(tokens)
        try:
            width, length = float(values["w"]), float(values["l"])
            count = int(values.get("mf", "1")) * int(values.get("m", "1"))
        except (KeyError, ValueError):
            raise BlockError(f"capbank: unreadable capacitor line {line.strip()}")
        units.setdefault((tokens[1], tokens[2]), []).extend([(width, length)] * count)
    if not units:
        raise BlockError("capbank holds no MIM capacitor")
    return units


def transistors(text, name, prefix):
    """Kit transistors of one subcircuit by path: gate, drain, source, model
    and the drawn W and L in um."""
    devices = {}
    for line in subcircuit(text, name)[1:-1]:
        tokens = line.split()
        if tokens[0][0] not in "xXmM" or len(tokens) < 6 or "fet" not in tokens[5]:
            continue
        values = parameters(tokens[6:])
        try:
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise BlockError(f"{name}: no W or L in {line.strip()}")
        devices[prefix + tokens[0].lower()] = {
            "drain": tokens[1].lower(), "gate": tokens[2].lower(),
            "source": tokens[3].lower(), "model": tokens[5].lower(),
            "w": width, "l": length}
    return devices


def stage1_devices(text):
    """Stage-1 transistors below the deck's xcore: xcore.x3 in the extracted
    core, xcore.xstage1.xm3 in the schematic one."""
    devices = transistors(text, "core", "xcore.")
    if not devices:
        devices = transistors(text, "stage1", "xcore.xstage1.")
    if not devices:
        raise BlockError("neither the core nor stage1 holds a transistor")
    return devices


def stage2_devices(text):
    return transistors(text, "stage2", "xstage2.")


def core_gates(text):
    """Gate net of every stage-1 transistor, by path."""
    return {path: device["gate"] for path, device in stage1_devices(text).items()}


def modulated(device, gates):
    """True for a noise source that sits ahead of the stage-1 demodulation.
    device is ngspice's path, such as m.xcore.x3.msky130_fd_pr__pfet_01v8 or
    m.xdut.xvgbias.xm1.msky130_fd_pr__nfet_01v8."""
    parts = device.lower().split(".")
    if "xvgbias" in parts:
        return True
    for depth in (2, 3):
        path = ".".join(parts[1:1 + depth])
        if path in gates:
            return gates[path] in MODULATED_GATES
    return False


def kit_capacitor(header_text, name):
    """Evaluate a kit .param such as sw_cap_mim_ca at the header's corner,
    with corner_factor 1 and the Monte Carlo switches off."""
    for line in header_text.splitlines():
        match = re.match(r"\.include\s+(\S*parameters_cap_\w+\.spice)", line.strip())
        if match:
            with open(match.group(1)) as handle:
                for entry in handle:
                    found = re.match(rf"\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", entry.strip())
                    if found:
                        expression = found.group(1).replace("corner_factor", "1")
                        if not re.fullmatch(r"[0-9eE.+\-* ()]+", expression):
                            raise BlockError(f"{name}: unexpected expression {expression}")
                        return float(eval(expression))
            raise BlockError(f"{match.group(1)} defines no {name}")
    raise BlockError("the header includes no capacitor parameters")


def kit_mismatch_cap(netlist_text, header_text):
    """Sigma of the relative difference between the two input banks, from the
    kit's MIM matching, sw_mm_cmim / sqrt(Wc Lc) for each unit."""
    found = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", global_models(header_text))
    if not found:
        raise BlockError("the header's global models define no sw_mm_cmim")
    coefficient = float(found.group(1))
    dw = kit_capacitor(header_text, "sw_cap_mim_dw") * 1e6
    units = capacitor_units(netlist_text)
    variance = 0.0
    for key in (("vgp", "cip"), ("vgn", "cin")):
        areas = [(w + dw) * (l + dw) for w, l in units[key]]
        # each unit varies as coefficient / sqrt(area), in proportion to its area
        variance += sum((coefficient * a / math.sqrt(a)) ** 2 for a in areas) / sum(areas) ** 2
    return math.sqrt(variance)


def kit_vth_mismatch(header_text):
    """Threshold matching coefficients sw_mm_vth0_MODEL of the kit, in V um."""
    found = re.findall(r"sw_mm_vth0_(\w+)\s*=\s*([0-9.eE+-]+)", global_models(header_text))
    if not found:
        raise BlockError("the header's global models define no sw_mm_vth0")
    return {model.lower(): float(value) for model, value in found}


def included(header_text, name):
    """Text of the kit file NAME that the header includes."""
    for line in header_text.splitlines():
        match = re.match(rf"\.include\s+(\S*{re.escape(name)})", line.strip())
        if match:
            with open(match.group(1)) as handle:
                return handle.read()
    raise BlockError(f"the header includes no {name}")


def global_models(header_text):
    """Text of the kit's global model parameters that the header includes."""
    return included(header_text, "models_global.spice")


# -----------------------------------------------------------------------------
# Threshold steps for the sensitivity runs
# -----------------------------------------------------------------------------

# Devices moved by the sensitivity runs in the extracted core, by gate, kit
# model, a channel terminal and the parameter of the step: in switch 1 of the
# input chopper (INP to cip) the switch pair and the three bootstrap devices
# whose thresholds move the charge left on the plate (bottom-plate discharge,
# gate discharge and the park of the charge-transfer gate), the stage-1
# switches between fp and sp and between qp and up, and every finger of the
# input pair's M1P.
STEPPED = {
    "input_n":   ("xchopin_gate1", "nfet_01v8", "cip", "step_n"),
    "input_p":   ("ip1b", "pfet_01v8", "cip", "step_p"),
    "input_mbd": ("ip1b", "nfet_01v8", "xchopin_bottom1", "step_mbd"),
    "input_mgd": ("ip1b", "nfet_01v8", "xchopin_stack1", "step_mgd"),
    "input_mpu": ("ip1", "pfet_01v8_hvt", "xchopin_pgate1", "step_mpu"),
    "stage1_n":  ("c1", "nfet_01v8", "xstage1_sp", "step_n"),
    "stage1_p":  ("c1b", "pfet_01v8", "xstage1_up", "step_p"),
    "pair":      ("vgp", "pfet_01v8", None, "step_pair"),
}


def step_gates(text, stepped=STEPPED):
    """Copy of the netlist in which each chosen device of the extracted core
    has its gate behind a voltage source of the named parameter. Returns the
    text and each entry's model, W and L (W summed over fingers)."""
    match = re.search(r"^\.subckt\s+core\b.*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BlockError("the netlist holds no core subcircuit")
    lines = match.group(0).splitlines()
    found = {}
    for key, (gate, model, terminal, parameter) in stepped.items():
        node = f"{gate}_{key}"
        for index, line in enumerate(lines):
            tokens = line.split()
            if (len(tokens) < 6 or tokens[0][0] not in "xX" or tokens[2] != gate
                    or tokens[5] != f"sky130_fd_pr__{model}"
                    or (terminal and terminal not in (tokens[1], tokens[3]))):
                continue
            values = parameters(tokens[6:])
            try:
                width, length = float(values["w"]), float(values["l"])
            except (KeyError, ValueError):
                raise BlockError(f"core: no W or L in {line.strip()}")
            tokens[2] = node
            lines[index] = " ".join(tokens)
            entry = found.setdefault(key, {"model": f"sky130_fd_pr__{model}", "w": 0.0, "l": length})
            if entry["l"] != length:
                raise BlockError(f"core: fingers of {key} differ in length")
            entry["w"] += width
            if terminal:
                break
        if key not in found:
            raise BlockError(f"core: no {model} on gate {gate} (extracted core needed)")
        lines.insert(-1, f"vstep_{key} {node} {gate} {{{parameter}}}")
    return text[:match.start()] + "\n".join(lines) + text[match.end():], found


def kit_threshold_scale(header_text, model, width, length):
    """Factor by which the kit scales a device's threshold mismatch with its
    geometry, read from its delvto expression. The nfet_01v8 family scales
    the whole shift, mismatch included, so a minimum-length switch draws about
    1.8 times sw_mm_vth0 / sqrt(W L); where the mismatch term stands alone the
    factor is 1."""
    text = fet_models(header_text)
    found = re.search(rf"^\.subckt\s+{model}\s+d\s+g\s+s\s+b\b.*?^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise BlockError(f"the kit's models define no {model}")
    delvto = re.search(r"delvto\s*=\s*\{\s*swx_vth\s*\*(.*?)\}\s*$", found.group(0), re.MULTILINE)
    if not delvto:
        return 1.0
    expression = delvto.group(1)
    if not re.fullmatch(r"[0-9eE.+\-*/ ()wl]+", expression):
        raise BlockError(f"{model}: unexpected delvto expression {expression}")
    return float(eval(expression, {"__builtins__": {}}, {"w": width, "l": length}))


def fet_models(header_text):
    """Text of the kit's transistor models that the header includes."""
    return included(header_text, "models_fet.spice")
