#!/usr/bin/env python3
# =============================================================================
# bench.py  model bench: block runs, model figures, transistor gain
# =============================================================================

import math
import os
import sys
from types import SimpleNamespace

import numpy as np

from model import blocks, equations, netlist
from model.parameters import BRIDGE, CLOCK, STEP
from tools import injection
from tools.measure import (MeasureError, closed_loop_gain, column, crossing, print_figures,
                           read_table, whole_periods)

# windows of the injection deck: two whole periods from 50 us, 20 us after the
# release, and the gm step in the period from 110 us
INJECTION_WINDOWS = SimpleNamespace(start="50u", periods=2, settle="2u", step_start="110u",
                                    step=1e-3, source=3.04e3)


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


def threshold_sigma(device, coefficients, scale=1.0):
    """Kit threshold sigma of one device, sw_mm_vth0 / sqrt(W L), times the
    kit's geometry factor where the model applies one."""
    model = device["model"]
    if model not in coefficients:
        raise netlist.BlockError(f"no matching coefficient for {model}")
    return scale * coefficients[model] / math.sqrt(device["w"] * device["l"])


# -----------------------------------------------------------------------------
# Spreads from threshold steps
# -----------------------------------------------------------------------------

def spread(sensitivities):
    """sigma of a sum of independent terms, each (count, change per volt,
    threshold sigma)."""
    return math.sqrt(sum(count * (slope * sigma) ** 2 for count, slope, sigma in sensitivities))


def stepped_netlist(folder, netlist_text, header_text):
    """Netlist copy with gate steps, and the scaled threshold sigma of each
    stepped device."""
    text, devices = netlist.step_gates(netlist_text)
    path = os.path.join(folder, "stepped.spice")
    with open(path, "w") as handle:
        handle.write(text)
    coefficients = netlist.kit_vth_mismatch(header_text)
    sigmas = {key: threshold_sigma(device, coefficients, netlist.kit_threshold_scale(
        header_text, device["model"], device["w"], device["l"])) for key, device in devices.items()}
    return path, sigmas


def make_delay(time, inputs, feedbacks, level, start):
    """Mean time from each rising crossing of an input-chopper phase after
    start to the next rising crossing of the feedback phase of the same
    name, both at level."""
    delays = []
    for phase, feedback in zip(inputs, feedbacks):
        above = phase > level
        rises = np.nonzero(~above[:-1] & above[1:])[0]
        for index in rises:
            if time[index] < start:
                continue
            made = crossing(time, phase, level, rising=True, after=time[index])
            try:
                delays.append(crossing(time, feedback, level, rising=True, after=made) - made)
            except MeasureError:
                continue
    if not delays:
        raise blocks.BlockError("no feedback-chopper make after an input-chopper make")
    if max(delays) > 0.25 / CLOCK["f_chop"]:
        raise blocks.BlockError(f"a feedback make {max(delays):g} s after the input make")
    return float(np.mean(delays))


def injection_terms(folder, periods, gm=None):
    """Offset of the input chopper and of the stage-1 switches (V, at the
    input) from injection.txt, and the gm that refers the latter. Without gm
    the deck's own input step gives it."""
    if gm is None:
        figures = injection.bench_injection(folder, INJECTION_WINDOWS)
        return figures["input_chopper_uv"] * 1e-6, figures["stage1_uv"] * 1e-6, \
            figures["stage1_gm_us"] * 1e-6
    table = read_table(os.path.join(folder, "injection.txt"))
    time = column(table, "time")
    bounds = injection.half_periods(injection.seconds(INJECTION_WINDOWS.start), periods)
    settle = injection.seconds(INJECTION_WINDOWS.settle)
    sign = injection.phase_sign(column(table, "v(c1)"), column(table, "v(c2)"))
    returned = -(column(table, "i(vsensep)") - column(table, "i(vsensen)"))
    plates = injection.input_chopper(time, column(table, "v(cip)"), column(table, "v(cin)"),
                                     returned, sign, bounds, settle, INJECTION_WINDOWS.source)
    charges, _ = injection.edge_charges(time, column(table, "i(vo1p)") - column(table, "i(vo1n)"),
                                        bounds, settle)
    current = float(np.mean(charges[0::2]) + np.mean(charges[1::2])) * CLOCK["f_chop"]
    return plates["input_chopper_uv"] * 1e-6, injection.NOISE_GAIN * current / gm, gm


# Stepped runs: each moves one device of the input chopper's switch and, where
# the stage-1 switch has a device of that kind, one of the stage-1 switches.
INJECTION_STEPS = {
    "n":   ("step_n", ["input_n", "stage1_n"]),
    "p":   ("step_p", ["input_p", "stage1_p"]),
    "mbd": ("step_mbd", ["input_mbd"]),
    "mgd": ("step_mgd", ["input_mgd"]),
    "mpu": ("step_mpu", ["input_mpu"]),
}


def injection_spreads(folder, header, stepped, sigmas):
    """Mean and sigma (V, at the input) of the injection of the input chopper
    and of the stage-1 switches. Each chopper has four of every device of its
    switch, each drawn on its own."""
    try:
        blocks.run_deck("injection", folder, header, stepped, run="injection_nominal")
        nominal = injection_terms(folder, INJECTION_WINDOWS.periods)
        short = injection_terms(folder, 1, nominal[2])
        table = read_table(os.path.join(folder, "injection.txt"))
        level = float(np.max(column(table, "v(ip1)"))) / 2
        delay = make_delay(column(table, "time"), [column(table, f"v(ip{k})") for k in (1, 2)],
                           [column(table, f"v(fp{k})") for k in (1, 2)], level,
                           injection.seconds(INJECTION_WINDOWS.start))
        terms = {"input_chopper": [], "stage1_switches": []}
        for run, (parameter, devices) in INJECTION_STEPS.items():
            blocks.run_deck("injection", folder, header, stepped, run=f"injection_{run}",
                            parameters={parameter: STEP},
                            replace={"tran 20n 130u": "tran 20n 70u"})
            moved = injection_terms(folder, 1, nominal[2])
            for device in devices:
                index, term = (0, "input_chopper") if device.startswith("input") \
                    else (1, "stage1_switches")
                terms[term].append((4, (moved[index] - short[index]) / STEP, sigmas[device]))
    except injection.MeasureError as error:
        raise blocks.BlockError(f"injection: {error}")
    return {"input_chopper": (nominal[0], spread(terms["input_chopper"])),
            "stage1_switches": (nominal[1], spread(terms["stage1_switches"])),
            "make_delay": delay}


def ota_sensitivities(folder, header, stepped, sigmas):
    """Switch on-resistance sigma (Ohm) and the common-mode readings of the
    held loop with the input pair's threshold moved by one sigma."""
    ron = {}
    for run, parameters in (("n", {"step_n": STEP}), ("p", {"step_p": STEP})):
        log = blocks.run_deck("ota_ac", folder, header, stepped, run=f"ota_ac_{run}",
                              parameters=parameters)
        ron[run] = blocks.read_switch(log)["ron_p_ohm"]
    blocks.run_deck("ota_ac", folder, header, stepped, run="ota_ac_pair",
                    parameters={"step_pair": sigmas["pair"]})
    shifted = (blocks.read_common_mode(folder, "ota_cm.txt"),
               blocks.read_common_mode(folder, "ota_cm2.txt"))
    return ron, shifted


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
    if not tail:
        raise netlist.BlockError("stage 1: no tail device found")
    return {"modulated": math.sqrt(modulated) / gm_side,
            "cascode": math.sqrt(cascode) / gm_side,
            "stage2": math.sqrt(second) / a1,
            "gm_over_id": gm_side / current_side,
            "gm_side": gm_side,
            "tail_gds": sum(op[p]["gds"] for p in tail)}


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def layout_term(frequency, phases, gain, period):
    """Input-referred differential per volt of common mode from the held
    loop's own reading in both phases. What both phases share passes the
    stage-1 demodulation at baseband and is flat, and what changes sign
    leaves only the chop residue."""
    first, second = (phase["output_dm"] / gain for phase in phases)
    baseband = abs(first + second) / 2
    modulated = abs(first - second) / 2
    return baseband + modulated * equations.chop_residue(frequency, period)


def cmrr_terms(frequency, c_cm, c_in, caps, loop, cm, offsets, spreads, gain):
    """Input-referred differential per volt of common mode, term by term, with
    every mismatch at 3 sigma."""
    period = 1 / CLOCK["f_chop"]
    ahead = 3 * offsets["modulated"] * offsets["gm_over_id"]
    behind = 3 * math.hypot(offsets["cascode"], offsets["stage2"]) * offsets["gm_over_id"]
    nominal, shifted = cm["phases"], cm["pair_shifted"]
    drawn = layout_term(frequency, nominal, gain, period)
    pair = 3 * np.abs(layout_term(frequency, [{"output_dm": s["output_dm"] - n["output_dm"]}
                                              for s, n in zip(shifted, nominal)], gain, period))
    return {
        "source": equations.cm_source_imbalance(frequency, c_cm, BRIDGE["delta_rs"]),
        "switch": equations.cm_switch_imbalance(frequency, c_cm, 3 * spreads["switch_sigma"]),
        "capacitor": equations.cm_capacitor_mismatch(frequency, c_cm, c_in, 3 * caps["mismatch"],
                                                     period),
        "drawn": drawn,
        "pair": pair,
        "amplifier": equations.cm_amplifier(frequency, abs(nominal[0]["vg"]),
                                            offsets["tail_gds"] / (2 * offsets["gm_side"]),
                                            ahead, behind, period),
    }


def model_figures(caps, loop, ron, cm, noise, offsets, spreads):
    c_in, c_f = caps["c_in"], caps["c_f"]
    c_p = c_f / loop["beta"] - c_in - c_f
    f_chop = CLOCK["f_chop"]
    gain = equations.closed_loop_gain(c_in, c_f, c_p, loop["a0"], f_chop,
                                      BRIDGE["r_source"], ron, spreads["make_delay"])

    # offset and ripple
    v_os = offsets["modulated"]
    injected = [spreads["input_chopper"], spreads["stage1_switches"]]
    sigmas = [sigma for _, sigma in injected] + [
        offsets["cascode"], offsets["stage2"],
        equations.offset_duty(0.5 + CLOCK["duty_error"], v_os)]
    offset = equations.offset_total(sum(mean for mean, _ in injected), sigmas)
    reset = equations.ripple_after_reset(3 * v_os, c_in, c_f, c_p)
    settled = equations.ripple_settled(3 * v_os, loop["gbw"], f_chop)

    # noise of the averaged output, 0.01 Hz to 25 kHz
    white, baseband, modulated, held = noise
    spectrum_f = np.logspace(-2, math.log10(f_chop / 2), 141)
    spectrum = np.sqrt(equations.chopped_noise(spectrum_f, white, baseband, modulated, f_chop))
    band = (spectrum_f >= 0.1) & (spectrum_f <= 10)
    low_band = math.sqrt(np.trapezoid(spectrum[band] ** 2, spectrum_f[band]))

    # common-mode rejection, term by term and together
    c_cm = abs(cm["phases"][0]["input_current"]) / (2 * math.pi * cm["phases"][0]["frequency"])
    cmrr_f = np.logspace(-1, math.log10(f_chop / 2), 61)
    terms = cmrr_terms(cmrr_f, c_cm, c_in, caps, loop, cm, offsets, spreads, gain)
    cmrr = equations.cmrr_db(*terms.values())
    at_50 = cmrr_terms(np.array([50.0]), c_cm, c_in, caps, loop, cm, offsets, spreads, gain)
    curves = {"spectrum": (spectrum_f, spectrum), "cmrr": (cmrr_f, cmrr, terms)}
    figures = {
        "gain_vv": gain,
        "ratio_vv": c_in / c_f,
        "sampling_pct": 100 * equations.sampling_term(f_chop, BRIDGE["r_source"], ron, c_in),
        "loop_pct": 100 * (1 - equations.loop_gain_error(loop["a0"], loop["beta"])),
        "make_delay_ns": spreads["make_delay"] * 1e9,
        "feedback_delay_pct": 100 * equations.feedback_delay_term(f_chop, spreads["make_delay"]),
        "cp_ff": c_p * 1e15,
        "a0_db": 20 * math.log10(loop["a0"]),
        "gbw_mhz": loop["gbw"] / 1e6,
        "ron_ohm": ron,
        "switch_sigma_ohm": spreads["switch_sigma"],
        "offset_uv": offset * 1e6,
        "duty_residue_uv": abs(equations.offset_duty(0.5 + CLOCK["duty_error"], 3 * v_os)) * 1e6,
        "input_injection_mean_uv": spreads["input_chopper"][0] * 1e6,
        "input_injection_sigma_uv": spreads["input_chopper"][1] * 1e6,
        "stage1_injection_mean_uv": spreads["stage1_switches"][0] * 1e6,
        "stage1_injection_sigma_uv": spreads["stage1_switches"][1] * 1e6,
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
        "cmrr_50hz_db": float(equations.cmrr_db(*at_50.values())[0]),
        "cmrr_floor_db": float(cmrr[0]),
    }
    for name, term in at_50.items():
        figures[f"cmrr_{name}_db"] = float(equations.cmrr_db(term)[0])
    return curves, figures


def write_curves(folder, curves):
    """The long output spectrum and the CMRR curve, for the datasheet."""
    frequency, density = curves["spectrum"]
    np.savetxt(os.path.join(folder, "model_spectrum.txt"),
               np.column_stack([frequency, density * 1e9]),
               header="frequency_hz input_noise_nv_rthz", fmt="%.6e")
    frequency, cmrr, terms = curves["cmrr"]
    np.savetxt(os.path.join(folder, "model_cmrr.txt"),
               np.column_stack([frequency, cmrr] + [equations.cmrr_db(term) for term in terms.values()]),
               header="frequency_hz cmrr_db " + " ".join(f"{name}_db" for name in terms), fmt="%.6e")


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
        if not corner:
            raise blocks.BlockError("no corner given")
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
        cm = {"phases": (blocks.read_common_mode(folder, "ota_cm.txt"),
                         blocks.read_common_mode(folder, "ota_cm2.txt"))}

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

        # spreads from threshold steps of one device of each kind
        stepped, sigmas = stepped_netlist(folder, netlist_text, header_text)
        spreads = injection_spreads(folder, header, stepped, sigmas)
        steps, cm["pair_shifted"] = ota_sensitivities(folder, header, stepped, sigmas)
        spreads["switch_sigma"] = spread([
            (1, (steps["n"] - switch["ron_p_ohm"]) / STEP, sigmas["input_n"]),
            (1, (steps["p"] - switch["ron_p_ohm"]) / STEP, sigmas["input_p"])])

        curves, figures = model_figures(caps, loop, ron, cm, noise, offsets, spreads)
        write_curves(folder, curves)
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures["transistor_gain_vv"] = measured
    figures["gain_agreement_pct"] = agreement_pct(figures["gain_vv"], measured)
    return print_figures(figures, "model")


if __name__ == "__main__":
    sys.exit(main())
