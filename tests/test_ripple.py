# =============================================================================
# test_ripple.py  known answers for the settled-ripple figures
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402
import ripple  # noqa: E402

PERIOD = measure.PERIOD
TAU = 1e-6


def phase(time):
    """+1 in phase 1, which starts 10 us after every multiple of the period."""
    return np.where(np.sin(2 * math.pi * (time - 10e-6 - 1e-9) / PERIOD) > 0, 1.0, -1.0)


def settling_square(time, amplitude):
    """Square wave of +-amplitude, low in phase 1, with exponential edges."""
    target = -amplitude * phase(time)
    since = (time - 10e-6) % (PERIOD / 2)
    return target * (1 - 2 * np.exp(-since / TAU))


def write_run(path, time, gain, offset, amplitude, switch):
    vd = np.where(time < switch, 5e-3, -5e-3)
    vout = gain * vd + settling_square(time, amplitude)
    vcmo = np.full_like(time, 1.25)
    vg = np.full_like(time, -offset)
    names = ["time", "v(outp,outn)", "v(outp)", "v(outn)", "v(vcmo)", "v(vd)", "v(vgp,vgn)"]
    columns = [time, vout, vcmo + vout / 2, vcmo - vout / 2, vcmo, vd, vg]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


# -----------------------------------------------------------------------------
# Ripple
# -----------------------------------------------------------------------------

def test_square_wave_fills_and_triangle_half_fills():
    time = np.linspace(0, 200e-6, 200001)
    square = 0.02 * phase(time)
    triangle = 0.02 * (2 / math.pi) * np.arcsin(np.sin(2 * math.pi * time / PERIOD))
    first = ripple.ripple(time, square, 90e-6, 4)
    second = ripple.ripple(time, triangle, 90e-6, 4)
    assert first["pp"] == pytest.approx(0.04, rel=1e-6)
    assert first["fill"] == pytest.approx(1.0, abs=2e-3)
    assert second["pp"] == pytest.approx(0.04, rel=1e-3)
    assert second["fill"] == pytest.approx(0.5, abs=5e-3)


def test_square_amplitude_keeps_its_sign_in_both_orders():
    time = np.linspace(0, 200e-6, 200001)
    low_first = ripple.ripple(time, 0.1 - 0.02 * phase(time), 90e-6, 4)
    high_first = ripple.ripple(time, 0.1 + 0.02 * phase(time), 90e-6, 4)
    assert low_first["square"] == pytest.approx(0.02, rel=1e-3)
    assert high_first["square"] == pytest.approx(-0.02, rel=1e-3)


def test_flat_output_fails():
    time = np.linspace(0, 200e-6, 2001)
    with pytest.raises(measure.MeasureError):
        ripple.ripple(time, np.zeros_like(time), 90e-6, 4)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bench(tmp_path, released=0.016, settled=0.08):
    write_run(tmp_path / "released.txt", np.linspace(0, 270e-6, 27001),
              32.0, 0.45e-3, released, 170e-6)
    write_run(tmp_path / "settled.txt", np.linspace(0, 550e-6, 55001),
              31.9, 0.45e-3, settled, 450e-6)


def figures(tmp_path, capsys, gbw="5.6e6"):
    assert ripple.main(["--folder", str(tmp_path), "--gbw", gbw]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_bench_known_answer(tmp_path, capsys):
    bench(tmp_path)
    result = figures(tmp_path, capsys)
    predicted = 0.45e-3 * 2 * math.pi * 5.6e6 * PERIOD / 4
    assert result["released_gain_vv"] == pytest.approx(32.0, rel=1e-4)
    assert result["settled_gain_vv"] == pytest.approx(31.9, rel=1e-4)
    assert result["released_vos_mv"] == pytest.approx(0.45, rel=1e-6)
    assert result["released_square_mv"] == pytest.approx(16.0, rel=1e-3)
    assert result["released_factor"] == pytest.approx(16.0 / 0.45, rel=1e-3)
    assert result["settled_square_mv"] == pytest.approx(80.0, rel=1e-3)
    assert result["settled_ratio"] == pytest.approx(0.08 / predicted, rel=1e-3)
    assert result["settled_change_pct"] == pytest.approx(0.0, abs=1e-3)
    # +160 mV signal and 80 mV of square, half of each on a side
    assert result["settled_swing_mv"] == pytest.approx((0.16 + 0.08) / 2 * 1e3, rel=3e-3)


def test_swing_picks_the_larger_side(tmp_path, capsys):
    bench(tmp_path, released=0.016, settled=0.2)
    wide = figures(tmp_path, capsys)
    bench(tmp_path, released=0.2, settled=0.016)
    narrow = figures(tmp_path, capsys)
    assert wide["settled_swing_mv"] == pytest.approx(180.0, rel=3e-3)
    assert narrow["released_swing_mv"] == pytest.approx(180.0, rel=3e-3)
    assert narrow["settled_swing_mv"] == pytest.approx(88.0, rel=3e-3)


def test_missing_run_fails(tmp_path):
    bench(tmp_path)
    os.remove(tmp_path / "settled.txt")
    assert ripple.main(["--folder", str(tmp_path), "--gbw", "5.6e6"]) == 1


def test_garbled_run_fails(tmp_path):
    bench(tmp_path)
    with open(tmp_path / "released.txt", "w") as handle:
        handle.write("time v(outp,outn)\n0 nan?\n")
    assert ripple.main(["--folder", str(tmp_path), "--gbw", "5.6e6"]) == 1


def test_missing_vector_fails(tmp_path):
    bench(tmp_path)
    with open(tmp_path / "settled.txt") as handle:
        lines = handle.readlines()
    with open(tmp_path / "settled.txt", "w") as handle:
        for line in lines:
            handle.write(" ".join(line.split()[:-1]) + "\n")
    assert ripple.main(["--folder", str(tmp_path), "--gbw", "5.6e6"]) == 1


def test_zero_offset_fails_unless_no_ratio_is_asked(tmp_path, capsys):
    bench(tmp_path)
    for name in ("released.txt", "settled.txt"):
        with open(tmp_path / name) as handle:
            lines = handle.readlines()
        with open(tmp_path / name, "w") as handle:
            handle.write(lines[0])
            for line in lines[1:]:
                handle.write(" ".join(line.split()[:-1] + ["0"]) + "\n")
    assert ripple.main(["--folder", str(tmp_path), "--gbw", "5.6e6"]) == 1
    assert ripple.main(["--folder", str(tmp_path), "--gbw", "5.6e6", "--no-ratio"]) == 0
    assert "settled_ratio" not in capsys.readouterr().out
