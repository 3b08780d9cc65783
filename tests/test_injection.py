# =============================================================================
# test_injection.py  known answers for the chopper injection figures
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import injection  # noqa: E402
import measure  # noqa: E402

PERIOD = measure.PERIOD
TAU = 50e-9
START = 20e-6


def grid(stop=140e-6):
    # fine steps after each edge, as the simulator takes them
    coarse = np.linspace(0, stop, 14001)
    edges = np.arange(0, stop, PERIOD / 2)
    fine = np.concatenate([edge + np.linspace(0, 40 * TAU, 800) for edge in edges])
    return np.unique(np.concatenate([coarse, fine[fine <= stop]]))


def phase(time):
    """+1 in phase 1, which starts at every multiple of the period."""
    return np.where(np.sin(2 * math.pi * (time - 1e-9) / PERIOD) > 0, 1.0, -1.0)


def spikes(time, rise_charge, fall_charge):
    """Pulses of the given charge 5 ns after each clock edge, smooth at
    their start as from a gate delay."""
    value = np.zeros_like(time)
    for index, edge in enumerate(np.arange(0, time[-1], PERIOD / 2) + 5e-9):
        charge = rise_charge if index % 2 == 0 else fall_charge
        after = time >= edge
        age = (time[after] - edge) / TAU
        value[after] += charge / TAU * age * np.exp(-age)
    return value


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


# -----------------------------------------------------------------------------
# Charge per edge
# -----------------------------------------------------------------------------

def test_edge_charges_separate_level_steps_from_spikes():
    time = grid()
    current = 40e-9 * phase(time) + 5e-9 + spikes(time, 2e-15, -0.5e-15)
    bounds = injection.half_periods(START, 4)
    charges, levels = injection.edge_charges(time, current, bounds, 2e-6)
    assert charges[0::2] == pytest.approx(2e-15, rel=1e-3)
    assert charges[1::2] == pytest.approx(-0.5e-15, rel=1e-3)
    assert levels[0::2] == pytest.approx(45e-9, rel=1e-6)
    assert levels[1::2] == pytest.approx(-35e-9, rel=1e-6)


def test_edge_charges_keep_rise_and_fall_in_both_orders():
    time = grid()
    bounds = injection.half_periods(START, 4)
    first, _ = injection.edge_charges(time, spikes(time, 3e-15, 1e-15), bounds, 2e-6)
    second, _ = injection.edge_charges(time, spikes(time, 1e-15, 3e-15), bounds, 2e-6)
    assert np.mean(first[0::2]) == pytest.approx(3e-15, rel=1e-3)
    assert np.mean(first[1::2]) == pytest.approx(1e-15, rel=1e-3)
    assert np.mean(second[0::2]) == pytest.approx(1e-15, rel=1e-3)
    assert np.mean(second[1::2]) == pytest.approx(3e-15, rel=1e-3)


def test_settling_window_must_fit_the_half_period():
    time = grid()
    bounds = injection.half_periods(START, 2)
    with pytest.raises(measure.MeasureError):
        injection.edge_charges(time, np.zeros_like(time), bounds, 12e-6)


# -----------------------------------------------------------------------------
# Input chopper and stage 1
# -----------------------------------------------------------------------------

def test_input_chopper_offset_is_the_demodulated_plate_average():
    time = grid()
    sign = phase(time)
    # 1 mV spikes of 50 ns that follow the phase: 2 x 1e-3 x 50e-9 / 20e-6
    pulse = spikes(time, 1e-3 * TAU, -1e-3 * TAU)
    returned = spikes(time, 1e-15, -1e-15)
    bounds = injection.half_periods(START, 4)
    figures = injection.input_chopper(time, 0.9 + pulse / 2, 0.9 - pulse / 2,
                                      returned, sign, bounds, 2e-6, 3e3)
    assert figures["input_chopper_uv"] == pytest.approx(5.0, rel=1e-2)
    assert figures["input_edge_fc"] == pytest.approx(1.0, rel=1e-3)
    assert figures["input_model_uv"] == pytest.approx(2 * 1e-15 / PERIOD * 3e3 * 1e6,
                                                      rel=1e-3)

    swapped = injection.input_chopper(time, 0.9 - pulse / 2, 0.9 + pulse / 2,
                                      -returned, sign, bounds, 2e-6, 3e3)
    assert swapped["input_chopper_uv"] == pytest.approx(-5.0, rel=1e-2)
    assert swapped["input_edge_fc"] == pytest.approx(-1.0, rel=1e-3)


def test_stage1_offset_is_injection_over_gm():
    time = grid(200e-6)
    gm = -100e-6
    pair = 0.4e-3
    step = np.where(time > 172e-6, 1e-3, 0.0)
    current = gm * phase(time) * (pair + step) + 2e-9 + spikes(time, 1e-15, 0.5e-15)
    bounds = injection.half_periods(START, 4)
    figures = injection.stage1_switches(time, current, bounds, 2e-6,
                                        [180e-6, 190e-6, 200e-6], 1e-3)
    injected = 1.5e-15 / PERIOD
    assert figures["stage1_gm_us"] == pytest.approx(-100.0, rel=1e-3)
    assert figures["stage1_injection_na"] == pytest.approx(injected * 1e9, rel=1e-3)
    assert figures["stage1_uv"] == pytest.approx(injection.NOISE_GAIN * injected / gm * 1e6,
                                                 rel=1e-3)
    assert figures["stage1_pair_offset_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["stage1_static_uv"] == pytest.approx(
        injection.NOISE_GAIN * 2e-9 / gm * 1e6, rel=1e-3)


def test_stage1_without_gm_fails():
    time = grid(200e-6)
    current = spikes(time, 1e-15, 1e-15)
    bounds = injection.half_periods(START, 4)
    with pytest.raises(measure.MeasureError):
        injection.stage1_switches(time, current, bounds, 2e-6,
                                  [180e-6, 190e-6, 200e-6], 1e-3)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

NAMES = ["time", "v(cip)", "v(cin)", "v(cfp)", "v(cfn)", "v(c1)", "v(c2)",
         "i(vsensep)", "i(vsensen)", "i(vo1p)", "i(vo1n)"]


def bench_columns(time):
    sign = phase(time)
    zero = np.zeros_like(time)
    step = np.where(time > 172e-6, 1e-3, 0.0)
    out = -100e-6 * sign * step + spikes(time, 1e-15, 1e-15)
    return [time, 0.9 + zero, 0.9 + zero, 1.1 + zero, 1.1 + zero,
            0.9 + 0.9 * sign, 0.9 - 0.9 * sign, zero, zero, out, zero]


def test_bench_reads_its_file(tmp_path):
    time = grid(210e-6)
    write_table(tmp_path / "injection.txt", NAMES, bench_columns(time))
    assert injection.main(["--folder", str(tmp_path)]) == 0


def test_missing_vector_fails(tmp_path):
    time = grid(210e-6)
    write_table(tmp_path / "injection.txt", NAMES[:-1], bench_columns(time)[:-1])
    assert injection.main(["--folder", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    with open(tmp_path / "injection.txt", "w") as handle:
        handle.write(" ".join(NAMES) + "\n0 0.9 0.9 x\n")
    assert injection.main(["--folder", str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    assert injection.main(["--folder", str(tmp_path)]) == 1


def test_short_run_fails(tmp_path):
    time = grid(150e-6)
    write_table(tmp_path / "injection.txt", NAMES, bench_columns(time))
    assert injection.main(["--folder", str(tmp_path)]) == 1
