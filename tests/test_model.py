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
# Sign-off decks run by the model
# -----------------------------------------------------------------------------

def test_bench_deck_takes_header_and_netlist_after_its_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title line\n.include benches/lib/held_boost.spice\n.end\n")
    text = blocks.bench_deck(str(deck), "header.spice", "cells.spice")
    assert text.splitlines()[:4] == ["* title line", ".include header.spice",
                                     ".include cells.spice", ".include held_boost.spice"]


def test_missing_bench_deck_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.bench_deck(str(tmp_path / "none.sp"), "header.spice", "cells.spice")


# -----------------------------------------------------------------------------
# Spreads from threshold steps
# -----------------------------------------------------------------------------

CORE = """.subckt core AVDD VSS INP cip ip1 ip1b vgp c1 c1b
X1 cip xchopin_gate1 INP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 cip ip1b INP AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X7 xchopin_bottom1 ip1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 xchopin_stack1 ip1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X9 AVDD ip1 xchopin_pgate1 AVDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 xstage1_fp c1 xstage1_sp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 xstage1_qp c1b xstage1_up AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
X5 xstage1_dp vgp xstage1_tail xstage1_tail sky130_fd_pr__pfet_01v8 w=8 l=1.5
X6 xstage1_tail vgp xstage1_dp xstage1_tail sky130_fd_pr__pfet_01v8 w=8 l=1.5
.ends
"""


def test_step_gates_moves_one_switch_and_every_pair_finger():
    text, found = netlist.step_gates(CORE)
    assert "X1 cip xchopin_gate1_input_n INP" in text
    assert "vstep_input_n xchopin_gate1_input_n xchopin_gate1 {step_n}" in text
    assert "X4 xstage1_qp c1b_stage1_p xstage1_up" in text
    assert text.count("vgp_pair") == 3
    assert found["pair"]["w"] == 16.0 and found["stage1_p"]["w"] == 4.0
    assert text.index("vstep_pair") < text.index(".ends")
    assert "X8 xchopin_stack1 ip1b_input_mgd VSS" in text and found["input_mgd"]["l"] == 0.5


def test_step_gates_without_the_extracted_switch_fails():
    with pytest.raises(blocks.BlockError):
        netlist.step_gates(CORE.replace("xchopin_gate1", "gate1"))


def test_kit_threshold_scale(tmp_path):
    models = tmp_path / "models_fet.spice"
    models.write_text(".subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n"
                      "+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)}\n.ends\n"
                      ".subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1\n"
                      "+ delvto = {(a+b)*(2/l)+sw*AGAUSS(0,1.0,1)}\n.ends\n")
    header = f".include {models}\n"
    expected = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 2 + 0.965)
    assert netlist.kit_threshold_scale(header, "sky130_fd_pr__nfet_01v8", 2, 0.15) == \
        pytest.approx(expected)
    assert netlist.kit_threshold_scale(header, "sky130_fd_pr__pfet_01v8", 2, 0.15) == 1.0
    with pytest.raises(blocks.BlockError):
        netlist.kit_threshold_scale(header, "sky130_fd_pr__nfet_01v8_lvt", 2, 0.15)
    with pytest.raises(blocks.BlockError):
        netlist.kit_threshold_scale("* no models\n", "sky130_fd_pr__nfet_01v8", 2, 0.15)


def test_spread_adds_independent_terms():
    assert bench.spread([(4, 2e-4, 0.01), (4, 0.0, 0.01)]) == pytest.approx(4e-6)
    assert bench.spread([(1, 3.0, 1.0), (1, -4.0, 1.0)]) == pytest.approx(5.0)


def test_layout_term_splits_shared_and_alternating_parts():
    period = 20e-6
    shared = [{"output_dm": 32e-6}, {"output_dm": 32e-6}]
    alternating = [{"output_dm": 32e-6}, {"output_dm": -32e-6}]
    frequency = np.array([50.0])
    assert bench.layout_term(frequency, shared, 32.0, period)[0] == pytest.approx(1e-6)
    assert bench.layout_term(frequency, alternating, 32.0, period)[0] == \
        pytest.approx(1e-6 * math.pi * 50 * period / 2, rel=1e-3)


def test_deck_parameter_or_line_that_the_deck_lacks_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.run_deck("injection", str(tmp_path), "header.spice", "cells.spice",
                        parameters={"missing_step": 0.01})
    with pytest.raises(blocks.BlockError):
        blocks.run_deck("injection", str(tmp_path), "header.spice", "cells.spice",
                        replace={"tran 1n 1u": "tran 1n 2u"})


def test_feedback_delay_term_raises_gain():
    assert equations.feedback_delay_term(F_CHOP, 10e-9) == pytest.approx(2e-3)
    plain = equations.closed_loop_gain(C_IN, C_F, C_P, math.inf, F_CHOP, 0.0, 0.0)
    later = equations.closed_loop_gain(C_IN, C_F, C_P, math.inf, F_CHOP, 0.0, 0.0, 10e-9)
    assert later / plain == pytest.approx(1.002)


def square(time, start, width, period=20e-6, level=1.8):
    return np.where(((time - start) % period) < width, level, 0.0)


def test_make_delay_of_both_phases():
    time = np.arange(0, 100e-6, 0.5e-9)
    inputs = [square(time, 10e-6, 9.99e-6), square(time, 20e-6, 9.99e-6)]
    feedbacks = [square(time, 10.012e-6, 9.97e-6), square(time, 20.008e-6, 9.97e-6)]
    delay = bench.make_delay(time, inputs, feedbacks, 0.9, 40e-6)
    assert delay == pytest.approx(10e-9, abs=0.6e-9)


def test_make_delay_without_a_feedback_make_fails():
    time = np.arange(0, 100e-6, 0.5e-9)
    inputs = [square(time, 10e-6, 9.99e-6)]
    with pytest.raises(blocks.BlockError):
        bench.make_delay(time, inputs, [np.zeros_like(time)], 0.9, 40e-6)
