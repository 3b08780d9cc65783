#!/usr/bin/env python3
# =============================================================================
# bench.py  model bench: block runs, model figures, transistor gain
# =============================================================================

import math
import os
import sys

import numpy as np

from model import blocks, equations, netlist
from model.parameters import BRIDGE, CLOCK, RECORDED
from tools.measure import (MeasureError, closed_loop_gain, column, print_figures, read_table,
                           whole_periods)


# -----------------------------------------------------------------------------
# Parameters from the block runs
# -----------------------------------------------------------------------------

def capacitors(netlist_text, header_text):
    """Cin and Cf of one side, and the units behind them."""
    ca = netlist.kit_capacitor(header_text, "sw_cap_mim_ca")
    dw = netlist.kit_capacitor(header_text, "sw_cap_mim_dw") * 1e6
    units = netlist.capacitor_units(netlist_text)
    sides = {}
    for key, name in ((("vgp", "cip"), "c_in_p"), (("vgn", "cin"), "c_in_n"),
                      (("vgp", "cfp"), "c_f_p"), (("vgn", "cfn"), "c_f_n")):
        if key not in units:
            raise netlist.BlockError(f"capbank has no capacitor between {key[0]} and {key[1]}")
        sides[name] = sum(equations.mim_unit(w, l, ca, dw) for w, l in units[key])
        sides[name + "_units"] = len(units[key])
    sides["c_in"] = (sides["c_in_p"] + sides["c_in_n"]) / 2
    sides["c_f"] = (sides["c_f_p"] + sides["c_f_n"]) / 2
    return sides


def open_loop(ota):
    """A0, GBW, stage-1 gain and feedback factor from the held AC run. Below
    a tenth of A0 the response is one pole, 1/|A|^2 = 1/A0^2 + f^2/GBW^2."""
    frequency = ota["frequency"]
    gain = np.abs(ota["open_loop"])
    if frequency[0] > 2 or gain[0] < 100 * gain[-1]:
        raise blocks.BlockError("ota_dm.txt: no low-frequency gain")
    low = gain > gain[0] / 10
    if low.sum() < 3:
        raise blocks.BlockError("ota_dm.txt: the gain falls at once")
    slope, intercept = np.polyfit(frequency[low] ** 2, 1 / gain[low] ** 2, 1)
    if slope <= 0 or intercept <= 0:
        raise blocks.BlockError("ota_dm.txt: the low band is not one pole")
    near = int(np.argmin(np.abs(frequency - 1e3)))
    return {"a0": float(1 / math.sqrt(intercept)), "gbw": float(1 / math.sqrt(slope)),
            "beta": float(np.abs(ota["feedback"][near])),
            "a1": float(np.abs(ota["stage1"][0]))}


def noise_terms(folder, gates, f_chop):
    """White power and flicker fits of every device, input-referred."""
    frequency, inoise2, devices = blocks.read_noise(folder)
    at_chop = int(np.argmin(np.abs(frequency - f_chop)))
    low = int(np.argmin(np.abs(frequency - 1e3)))
    fit = (frequency >= 100) & (frequency <= 1e6)
    white, baseband, modulated = 0.0, [], []
    for device, parts in devices.items():
        ahead = netlist.modulated(device, gates)
        rest = parts["total"] - parts["flicker"]
        white += float(rest[at_chop] if ahead else rest[low])
        if np.any(parts["flicker"] > 0):
            law = equations.power_law(frequency[fit], parts["flicker"][fit])
            (modulated if ahead else baseband).append(law)
    held = float(math.sqrt(inoise2[at_chop]))
    return white, baseband, modulated, held


def threshold_sigma(device, coefficients):
    """Kit threshold sigma of one device, sw_mm_vth0 / sqrt(W L)."""
    model = device["model"]
    if model not in coefficients:
        raise netlist.BlockError(f"no matching coefficient for {model}")
    return coefficients[model] / math.sqrt(device["w"] * device["l"])


def mismatch_offsets(stage1, stage2, op, coefficients, a1):
    """Input-referred sigma of the stage-1 offset that the choppers modulate,
    and of the cascode and stage-2 offsets that stay at baseband."""
    def group(devices, gates):
        return [p for p, d in devices.items() if d["gate"] in gates]

    tail = {p for p, d in stage1.items() if d["gate"] == "vbp"
            and ({d["drain"], d["source"]} & {"xstage1_tail", "tail"})}
    pair = group(stage1, {"vgp", "vgn"})
    sinks = group(stage1, {"vbn", "vcmfb"})
    sources = [p for p in group(stage1, {"vbp"}) if p not in tail]
    if not pair or not sinks or not sources:
        raise netlist.BlockError("stage 1: no input pair, sinks or sources found")
    gm_side = sum(op[p]["gm"] for p in pair) / 2

    modulated = sum((op[p]["gm"] * threshold_sigma(stage1[p], coefficients)) ** 2
                    for p in pair + sinks + sources)

    # A cascode moves its source node by its threshold error, against the
    # conductance of the devices that feed that node.
    cascode = 0.0
    # The pair cascodes (gates at VSS) isolate the pair's drains, so only the
    # sinks feed the NMOS cascodes' sources.
    for gate, feeding in (("vbnc", sinks), ("vbpc", sources)):
        fingers = group(stage1, {gate})
        if not fingers:
            raise netlist.BlockError(f"stage 1: no cascode on {gate}")
        node = sum(op[p]["gds"] for p in feeding) / 2
        finger = threshold_sigma(stage1[fingers[0]], coefficients)
        cascode += 2 * (finger / math.sqrt(len(fingers) / 2) * node) ** 2

    inputs = group(stage2, {"o1p", "o1n"})
    loads = group(stage2, {"vbp"})
    if not inputs:
        raise netlist.BlockError("stage 2: no input devices")
    gm2 = sum(op[p]["gm"] for p in inputs) / 2
    second = sum((op[p]["gm"] * threshold_sigma(stage2[p], coefficients)) ** 2
                 for p in inputs + loads) / gm2 ** 2
    current_side = sum(abs(op[p]["id"]) for p in pair) / 2
    return {"modulated": math.sqrt(modulated) / gm_side,
            "cascode": math.sqrt(cascode) / gm_side,
            "stage2": math.sqrt(second) / a1,
            "gm_over_id": gm_side / current_side}


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def cmrr_terms(frequency, c_cm, c_in, caps, loop, cm, offsets, recorded):
    """Input-referred differential per volt of common mode, term by term, with
    every mismatch at 3 sigma."""
    period = 1 / CLOCK["f_chop"]
    ahead = 3 * offsets["modulated"] * offsets["gm_over_id"]
    behind = 3 * math.hypot(offsets["cascode"], offsets["stage2"]) * offsets["gm_over_id"]
    return [equations.cm_source_imbalance(frequency, c_cm, BRIDGE["delta_rs"]),
            equations.cm_switch_imbalance(frequency, c_cm, 3 * recorded["switch_sigma"]),
            equations.cm_capacitor_mismatch(frequency, c_cm, c_in, 3 * caps["mismatch"], period),
            equations.cm_amplifier(frequency, abs(cm["stage1"]), loop["a1"], ahead, behind, period)]


def model_figures(caps, loop, ron, cm, noise, offsets, corner):
    c_in, c_f = caps["c_in"], caps["c_f"]
    c_p = c_f / loop["beta"] - c_in - c_f
    f_chop = CLOCK["f_chop"]
    gain = equations.closed_loop_gain(c_in, c_f, c_p, loop["a0"], f_chop,
                                      BRIDGE["r_source"], ron)

    # offset and ripple
    recorded = RECORDED[corner]
    v_os = offsets["modulated"]
    injection = [recorded["input_chopper"], recorded["stage1_switches"]]
    sigmas = [sigma for _, sigma in injection] + [
        offsets["cascode"], offsets["stage2"],
        equations.offset_duty(0.5 + CLOCK["duty_error"], v_os)]
    offset = equations.offset_total(sum(mean for mean, _ in injection), sigmas)
    reset = equations.ripple_after_reset(3 * v_os, c_in, c_f, c_p)
    settled = equations.ripple_settled(3 * v_os, loop["gbw"], f_chop)

    # noise of the averaged output, 0.01 Hz to 25 kHz
    white, baseband, modulated, held = noise
    spectrum_f = np.logspace(-2, math.log10(f_chop / 2), 141)
    spectrum = np.sqrt(equations.chopped_noise(spectrum_f, white, baseband, modulated, f_chop))
    band = (spectrum_f >= 0.1) & (spectrum_f <= 10)
    low_band = math.sqrt(np.trapezoid(spectrum[band] ** 2, spectrum_f[band]))

    # common-mode rejection
    c_cm = abs(cm["input_current"]) / (2 * math.pi * cm["frequency"])
    cmrr_f = np.logspace(0, math.log10(f_chop / 2), 61)
    cmrr = equations.cmrr_db(*cmrr_terms(cmrr_f, c_cm, c_in, caps, loop, cm, offsets, recorded))
    at_50 = equations.cmrr_db(*cmrr_terms(np.array([50.0]), c_cm, c_in, caps, loop, cm,
                                          offsets, recorded))[0]
    curves = {"spectrum": (spectrum_f, spectrum), "cmrr": (cmrr_f, cmrr)}
    return curves, {
        "gain_vv": gain,
        "ratio_vv": c_in / c_f,
        "sampling_pct": 100 * equations.sampling_term(f_chop, BRIDGE["r_source"], ron, c_in),
        "loop_pct": 100 * (1 - equations.loop_gain_error(loop["a0"], loop["beta"])),
        "cp_ff": c_p * 1e15,
        "a0_db": 20 * math.log10(loop["a0"]),
        "gbw_mhz": loop["gbw"] / 1e6,
        "ron_ohm": ron,
        "offset_uv": offset * 1e6,
        "stage1_sigma_uv": v_os * 1e6,
        "cascode_sigma_uv": offsets["cascode"] * 1e6,
        "stage2_sigma_uv": offsets["stage2"] * 1e6,
        "ripple_reset_mv": 2 * reset * 1e3,
        "ripple_mv": 2 * settled * 1e3,
        "noise_nv": float(np.interp(10.0, spectrum_f, spectrum)) * 1e9,
        "noise_white_nv": math.sqrt(white) * 1e9,
        "noise_held_nv": held * 1e9,
        "noise_01_10hz_nv_rms": low_band * 1e9,
        "ccm_ff": c_cm * 1e15,
        "cmrr_50hz_db": float(at_50),
    }


def write_curves(folder, curves):
    """The long output spectrum and the CMRR curve, for the datasheet."""
    frequency, density = curves["spectrum"]
    np.savetxt(os.path.join(folder, "model_spectrum.txt"),
               np.column_stack([frequency, density * 1e9]),
               header="frequency_hz input_noise_nv_rthz", fmt="%.6e")
    frequency, cmrr = curves["cmrr"]
    np.savetxt(os.path.join(folder, "model_cmrr.txt"), np.column_stack([frequency, cmrr]),
               header="frequency_hz cmrr_db", fmt="%.6e")


def agreement_pct(model, transistor):
    """Model gain against the transistor run, in percent of the latter."""
    return 100 * abs(model - transistor) / transistor


def transistor_gain(folder):
    table = read_table(os.path.join(folder, "gain.txt"))
    return closed_loop_gain(column(table, "time"), column(table, "v(outp,outn)"),
                            column(table, "v(vd)"), whole_periods(90e-6, 4),
                            whole_periods(190e-6, 4))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    header = os.environ.get("SIGNOFF_HEADER", "")
    cells = os.environ.get("SIGNOFF_NETLIST", "")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    root = os.getcwd()
    try:
        if corner not in RECORDED:
            raise blocks.BlockError(f"no recorded parameters for corner {corner!r}")
        blocks.prepare(folder, header, cells, root)
        with open(cells) as handle:
            netlist_text = handle.read()
        with open(header) as handle:
            header_text = handle.read()
        caps = capacitors(netlist_text, header_text)
        caps["mismatch"] = netlist.kit_mismatch_cap(netlist_text, header_text)

        log = blocks.run_deck("ota_ac", folder, header, cells)
        loop = open_loop(blocks.read_ota(folder))
        switch = blocks.read_switch(log)
        ron = (switch["ron_p_ohm"] + switch["ron_n_ohm"]) / 2
        cm = blocks.read_common_mode(folder)

        blocks.run_deck("noise", folder, header, cells)
        noise = noise_terms(folder, netlist.core_gates(netlist_text), CLOCK["f_chop"])

        # the core configuration's loop bench, at this corner
        blocks.run_bench(os.path.join(root, "benches", "loop.sp"), "gain", folder, header, cells)
        measured = transistor_gain(folder)

        stage1 = netlist.stage1_devices(netlist_text)
        stage2 = netlist.stage2_devices(netlist_text)
        op = blocks.run_operating_point(folder, header, cells,
                                        blocks.device_paths(stage1, stage2))
        offsets = mismatch_offsets(stage1, stage2, op,
                                   netlist.kit_vth_mismatch(header_text), loop["a1"])

        curves, figures = model_figures(caps, loop, ron, cm, noise, offsets, corner)
        write_curves(folder, curves)
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures["transistor_gain_vv"] = measured
    figures["gain_agreement_pct"] = agreement_pct(figures["gain_vv"], measured)
    return print_figures(figures, "model")


if __name__ == "__main__":
    sys.exit(main())
