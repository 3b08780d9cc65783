# =============================================================================
# test_model.py  known answers of the model and its block-run readers
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model import bench, blocks, equations, netlist  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
C_IN, C_F, C_P = 6.4e-12, 200e-15, 600e-15
F_CHOP = 50e3


# -----------------------------------------------------------------------------
# Gain
# -----------------------------------------------------------------------------

def test_ideal_ota_gives_capacitor_ratio():
    gain = equations.closed_loop_gain(C_IN, C_F, C_P, math.inf, F_CHOP, 0.0, 0.0)
    assert gain == pytest.approx(32.0, rel=1e-12)


def test_zero_source_resistance_removes_sampling_term():
    assert equations.sampling_term(F_CHOP, 0.0, 0.0, C_IN) == 0.0
    # 4 x 50 kHz x 2.5 kOhm x 6.4 pF = 0.32%
    assert equations.sampling_term(F_CHOP, 5e3, 0.0, C_IN) == pytest.approx(3.2e-3, rel=1e-9)
    with_bridge = equations.closed_loop_gain(C_IN, C_F, C_P, math.inf, F_CHOP, 5e3, 0.0)
    assert with_bridge == pytest.approx(32.0 * (1 - 3.2e-3), rel=1e-9)


def test_doubled_feedback_capacitor_halves_gain():
    single = equations.closed_loop_gain(C_IN, C_F, C_P, math.inf, F_CHOP, 5e3, 460.0)
    double = equations.closed_loop_gain(C_IN, 2 * C_F, C_P, math.inf, F_CHOP, 5e3, 460.0)
    assert double == pytest.approx(single / 2, rel=1e-12)


def test_finite_open_loop_gain_lowers_gain_by_one_over_loop_gain():
    beta = equations.feedback_factor(C_IN, C_F, C_P)
    assert beta == pytest.approx(0.2 / 7.2)
    gain = equations.closed_loop_gain(C_IN, C_F, C_P, 1e4, F_CHOP, 0.0, 0.0)
    assert gain == pytest.approx(32.0 / (1 + 36.0 / 1e4), rel=1e-9)


def test_mim_unit_has_edge_term():
    assert equations.mim_unit(9.85, 9.85, 2e-15, 0.15) == pytest.approx(200e-15)
    assert equations.mim_unit(4.85, 9.85, 2e-15, 0.15) == pytest.approx(100e-15)


# -----------------------------------------------------------------------------
# Offset and ripple
# -----------------------------------------------------------------------------

def test_ripple_terms():
    assert equations.ripple_after_reset(1e-3, C_IN, C_F, C_P) == pytest.approx(36e-3)
    # 1 mV x 2 pi x 4 MHz x 5 us
    assert equations.ripple_settled(1e-3, 4e6, F_CHOP) == pytest.approx(0.12566, rel=1e-4)


def test_offset_terms():
    assert equations.offset_duty(0.5007, 1e-3) == pytest.approx(1.4e-6)
    assert equations.offset_duty(0.4993, 1e-3) == pytest.approx(-1.4e-6)
    assert equations.offset_total(-2e-6, [3e-6, 4e-6]) == pytest.approx(17e-6)
    assert equations.offset_total(2e-6, [4e-6, 3e-6]) == pytest.approx(17e-6)
    assert equations.offset_unchopped(1e-3, 1e3) == pytest.approx(1e-6)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def test_flicker_corner_far_below_chopping_leaves_white_level():
    white = (30e-9) ** 2
    corner = F_CHOP / 1000
    law = (white * corner, 1.0)
    chopped = equations.chopped_noise([10.0], white, [], [law], F_CHOP)[0]
    assert chopped == pytest.approx(white, rel=0.01)
    # the same source behind the demodulation stays at baseband
    unchopped = equations.chopped_noise([10.0], white, [law], [], F_CHOP)[0]
    assert unchopped == pytest.approx(white * 6.0, rel=0.01)


def test_flicker_corner_at_chopping_adds_its_harmonics():
    white = 1.0
    law = (F_CHOP, 1.0)
    chopped = equations.chopped_noise([1e-3], white, [], [law], F_CHOP)[0]
    # both sides of every odd harmonic: sum of 2 (2 / pi n)^2 / n = 8 / pi^2 x 1.0518
    expected = 1.0 + 8 / math.pi ** 2 * sum(1 / n ** 3 for n in range(1, 200, 2))
    assert chopped == pytest.approx(expected, rel=2e-3)


def test_period_average_nulls_chopping_frequency():
    assert equations.period_average([F_CHOP], 1 / F_CHOP)[0] == pytest.approx(0.0, abs=1e-20)
    assert equations.period_average([F_CHOP / 2], 1 / F_CHOP)[0] == pytest.approx(4 / math.pi ** 2)


def test_power_law_fit():
    frequency = np.logspace(2, 6, 20)
    k, alpha = equations.power_law(frequency, 3e-14 * frequency ** -0.84)
    assert k == pytest.approx(3e-14, rel=1e-6)
    assert alpha == pytest.approx(0.84, rel=1e-6)


# -----------------------------------------------------------------------------
# Common-mode rejection
# -----------------------------------------------------------------------------

def test_chop_residue_small_frequency():
    assert equations.chop_residue([50.0], 20e-6)[0] == pytest.approx(math.pi * 50 * 20e-6 / 2, rel=1e-4)


def test_cmrr_of_source_imbalance():
    # 2 pi 50 Hz x 1 pF x 31.83 Ohm = 1e-8, 160 dB
    term = equations.cm_source_imbalance(np.array([50.0]), 1e-12, 31.830989)
    assert equations.cmrr_db(term)[0] == pytest.approx(160.0, abs=1e-4)
    assert equations.cmrr_db(term, term)[0] == pytest.approx(160.0 - 20 * math.log10(2), abs=1e-4)


# -----------------------------------------------------------------------------
# Netlist and block-run readers
# -----------------------------------------------------------------------------

def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_capacitor_units_counted_with_multipliers():
    units = netlist.capacitor_units(read("model_cells.spice"))
    assert len(units[("vgp", "cip")]) == 3
    assert len(units[("vgn", "cin")]) == 3
    assert units[("vgn", "cfn")] == [(4.85, 9.85)]


def test_capacitors_from_kit_parameters():
    header = f".include {os.path.join(CASES, 'parameters_cap_model.spice')}\n"
    assert netlist.kit_capacitor(header, "sw_cap_mim_ca") == pytest.approx(2.23e-15)
    caps = bench.capacitors(read("model_cells.spice"), header)
    unit = equations.mim_unit(9.85, 9.85, 2.23e-15, 0.245)
    assert caps["c_in_p"] == pytest.approx(3 * unit)
    assert caps["c_f_n"] == pytest.approx(equations.mim_unit(4.85, 9.85, 2.23e-15, 0.245))


def test_garbled_capacitor_fails():
    with pytest.raises(blocks.BlockError):
        netlist.capacitor_units(read("model_cells_garbled.spice"))


def test_missing_subcircuit_fails():
    with pytest.raises(blocks.BlockError):
        netlist.stage2_devices(read("model_cells.spice"))


def test_header_without_capacitor_parameters_fails():
    with pytest.raises(blocks.BlockError):
        netlist.kit_capacitor(".include models_fet.spice\n", "sw_cap_mim_ca")


def test_switch_resistance_read():
    values = blocks.read_switch(read("model_ota_ac.log"))
    assert values == {"ron_p_ohm": 462.5, "ron_n_ohm": 470.5}


@pytest.mark.parametrize("text", ["ron_p_ohm 462.5\n", "ron_p_ohm 462.5\nron_n_ohm nan?\n",
                                  "ron_p_ohm -5\nron_n_ohm 470\n", ""])
def test_switch_resistance_missing_or_garbled_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_switch(text)


def write_ota(folder, a0=1e5, pole=40.0, beta=1 / 36):
    frequency = np.logspace(0, 8, 161)
    open_loop = a0 / (1 + 1j * frequency / pole)
    vg = np.ones_like(frequency) * beta
    vout = open_loop * vg
    columns = [frequency]
    names = ["frequency"]
    for name, value in (("vout", vout), ("vfb", np.ones_like(frequency) + 0j),
                        ("vg", vg + 0j), ("vo1", 1000 * vg + 0j)):
        columns += [frequency, value.real, value.imag]
        names += ["frequency", name, name]
    with open(os.path.join(folder, "ota_dm.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


@pytest.mark.parametrize("a0, pole", [(1e5, 40.0), (4e5, 10.0)])
def test_open_loop_known_answer(tmp_path, a0, pole):
    write_ota(str(tmp_path), a0=a0, pole=pole)
    loop = bench.open_loop(blocks.read_ota(str(tmp_path)))
    assert loop["a0"] == pytest.approx(a0, rel=0.01)
    assert loop["gbw"] == pytest.approx(4e6, rel=0.01)
    assert loop["beta"] == pytest.approx(1 / 36, rel=1e-6)
    assert loop["a1"] == pytest.approx(1000, rel=1e-6)


def test_missing_block_output_fails(tmp_path):
    with pytest.raises(blocks.MeasureError):
        blocks.read_ota(str(tmp_path))
    with pytest.raises(blocks.MeasureError):
        blocks.read_noise(str(tmp_path))
    with pytest.raises(blocks.MeasureError):
        bench.transistor_gain(str(tmp_path))


def test_garbled_block_output_fails(tmp_path):
    write_ota(str(tmp_path))
    path = tmp_path / "ota_dm.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.MeasureError):
        blocks.read_ota(str(tmp_path))


def test_noise_devices_split_flicker(tmp_path):
    frequency = np.array([100.0, 1e3, 5e4])
    gain = 32.0
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.xcore.x0.msky130_fd_pr__pfet_01v8",
             "onoise.m.xcore.x0.msky130_fd_pr__pfet_01v8.1overf",
             "onoise.m.xcore.x0.msky130_fd_pr__pfet_01v8.id",
             "onoise.r.xbridge.rplus", "onoise.r.xbridge.rplus_thermal"]
    device = gain * 20e-9 * np.ones(3)
    flicker = gain * 10e-9 * np.ones(3)
    bridge = gain * 9e-9 * np.ones(3)
    onoise = np.sqrt(device ** 2 + bridge ** 2)
    rows = np.column_stack([frequency, onoise / gain, onoise, device, flicker,
                            np.sqrt(device ** 2 - flicker ** 2), bridge, bridge])
    with open(tmp_path / "noise_devices.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    _, inoise2, devices = blocks.read_noise(str(tmp_path))
    assert set(devices) == {"m.xcore.x0.msky130_fd_pr__pfet_01v8", "r.xbridge.rplus"}
    mos = devices["m.xcore.x0.msky130_fd_pr__pfet_01v8"]
    assert math.sqrt(mos["total"][0]) == pytest.approx(20e-9)
    assert math.sqrt(mos["flicker"][0]) == pytest.approx(10e-9)
    assert devices["r.xbridge.rplus"]["flicker"][0] == 0.0


def test_modulated_devices_by_gate():
    gates = netlist.core_gates(read("model_cells.spice"))
    assert netlist.modulated("m.xcore.x0.msky130_fd_pr__pfet_01v8", gates)
    assert netlist.modulated("m.xdut.xvgbias.xm1.msky130_fd_pr__nfet_01v8", gates)
    assert not netlist.modulated("m.xdut.xstage2.xm2p.msky130_fd_pr__nfet_01v8", gates)
    assert not netlist.modulated("r.xbridge.rplus", gates)


def test_agreement_is_symmetric():
    assert bench.agreement_pct(32.0, 31.9) == pytest.approx(100 * 0.1 / 31.9)
    assert bench.agreement_pct(31.8, 31.9) == pytest.approx(100 * 0.1 / 31.9)


# -----------------------------------------------------------------------------
# Resistor and capacitor corner of a bench
# -----------------------------------------------------------------------------

sys.path.insert(0, os.path.join(ROOT, "tools"))
import rc_corner  # noqa: E402

HEADER_FF = """.include /kit/continuous/parameters_fet_ff.spice
.include /kit/continuous/parameters_res_low.spice
.include /kit/continuous/parameters_cap_low.spice
.include /kit/rescap/res_low__cap_low.spice
.include /kit/rescap/res_low__cap_low__lin.spice
"""


def test_corner_swap_to_high():
    moved = rc_corner.swap_corner(HEADER_FF, "high", "high")
    assert "parameters_res_high.spice" in moved and "parameters_cap_high.spice" in moved
    assert "rescap/res_high__cap_high.spice" in moved
    assert "rescap/res_high__cap_high__lin.spice" in moved
    assert "parameters_fet_ff.spice" in moved and "low" not in moved


def test_corner_swap_mixed_and_typical():
    moved = rc_corner.swap_corner(HEADER_FF, "typ", "high")
    assert "parameters_res_nom.spice" in moved
    assert "rescap/res_typical__cap_high__lin.spice" in moved


def test_corner_swap_without_rescap_fails():
    with pytest.raises(blocks.BlockError):
        rc_corner.swap_corner(HEADER_FF.replace("rescap", "other"), "high", "high")
    with pytest.raises(blocks.BlockError):
        rc_corner.swap_corner(HEADER_FF.replace("parameters_cap_low", "cap"), "high", "high")


def test_bench_deck_takes_header_and_netlist_after_its_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title line\n.include benches/lib/held_boost.spice\n.end\n")
    text = blocks.bench_deck(str(deck), "header.spice", "cells.spice")
    assert text.splitlines()[:4] == ["* title line", ".include header.spice",
                                     ".include cells.spice", ".include held_boost.spice"]


def test_missing_bench_deck_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.bench_deck(str(tmp_path / "none.sp"), "header.spice", "cells.spice")
