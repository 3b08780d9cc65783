# =============================================================================
# test_measure.py  known answers for the bench measurements
# =============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = measure.PERIOD


def chopped(time, level, ripple):
    return level + ripple * np.sign(np.sin(2 * math.pi * time / PERIOD + 0.3))


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


# -----------------------------------------------------------------------------
# Averages and gain
# -----------------------------------------------------------------------------

def test_average_of_whole_periods_removes_ripple():
    time = np.linspace(0, 200e-6, 20001)
    value = chopped(time, 0.16, 0.1)
    average = measure.window_average(time, value, *measure.whole_periods(40e-6, 4))
    assert average == pytest.approx(0.16, abs=1e-4)


def test_average_refuses_a_window_outside_the_record():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, time, 50e-6, 150e-6)


def test_gain_known_answer_and_sign():
    time = np.linspace(0, 200e-6, 20001)
    vin = np.where(time < 100e-6, 5e-3, -5e-3)
    vout = chopped(time, 32 * vin, 0.05)
    plus, minus = (0.0, 80e-6), (110e-6, 190e-6)
    assert measure.closed_loop_gain(time, vout, vin, plus, minus) == \
        pytest.approx(32, rel=2e-3)
    assert measure.closed_loop_gain(time, -vout, vin, plus, minus) == \
        pytest.approx(-32, rel=2e-3)


def test_gain_refuses_equal_inputs():
    time = np.linspace(0, 200e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.closed_loop_gain(time, time, np.zeros_like(time),
                                 (0, 80e-6), (100e-6, 180e-6))


def test_offset_refers_the_output_to_the_input():
    time = np.linspace(0, 200e-6, 20001)
    vout = chopped(time, 1.6e-3, 0.2)
    offset = measure.input_offset_uv(time, vout, (20e-6, 100e-6))
    assert offset == pytest.approx(50.0, abs=0.5)


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 8, 801)
    loop = two_pole(frequency, 1e4, 10.0, 1e5)
    unity, margin = measure.phase_margin(frequency, loop)
    exact = [f for f in np.logspace(4, 6, 200001)
             if abs(two_pole(f, 1e4, 10.0, 1e5)) <= 1][0]
    expected = 180 + math.degrees(np.angle(two_pole(exact, 1e4, 10.0, 1e5)))
    assert unity == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_positive_feedback_has_no_margin():
    frequency = np.logspace(0, 8, 801)
    unity, margin = measure.phase_margin(frequency, -two_pole(frequency, 1e4, 10.0, 1e6))
    assert margin <= 0


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1e4, 1e6, 1e7))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 10.0, 1e6))


def test_worst_margin_in_both_orders():
    assert measure.worst([72.0, 58.0]) == 58.0
    assert measure.worst([58.0, 72.0]) == 58.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 400e-6, 40001)
    start, tau, final = 10e-6, 15e-6, 0.032
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    settle = measure.settle_time(time, value, start, final, 0.01)

    def band(t):
        later = t - start
        return final * (1 - tau / PERIOD * (math.exp(-(later - PERIOD) / tau)
                                            - math.exp(-later / tau)))
    ends = np.linspace(start + PERIOD, 300e-6, 280001)
    expected = next(t for t in ends if abs(band(t) - final) <= 0.01 * final)
    assert settle == pytest.approx(expected - start, abs=0.2e-6)
    assert settle == pytest.approx(
        measure.settle_time(time, -value, start, -final, 0.01), abs=1e-9)


def test_settle_time_of_a_record_that_never_settles_is_its_span():
    time = np.linspace(0, 100e-6, 10001)
    value = time * 1e3
    assert measure.settle_time(time, value, 0.0, 1.0, 0.01) == pytest.approx(100e-6)


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def test_read_table_merges_complex_columns(tmp_path):
    path = tmp_path / "loop.txt"
    write_table(path, ["frequency", "tdm", "tdm"], [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]])
    table = measure.read_table(str(path))
    assert table["tdm"][1] == 4.0 + 6.0j


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(outp,outn)\n0 1\n1e-6 x\n2e-6 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text("time v(outp,outn)\n0 1 2\n1e-6 2 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(short))


def test_command_fails_without_data(tmp_path, capsys):
    code = measure.main(["--folder", str(tmp_path), "gain", "--plus", "200u",
                         "--minus", "300u"])
    assert code == 1
    assert "gain_vv" not in capsys.readouterr().out


def test_gain_command_prints_the_figure(tmp_path, capsys):
    time = np.linspace(0, 400e-6, 40001)
    vd = np.where(time < 280e-6, 5e-3, -5e-3)
    write_table(tmp_path / "gain.txt", ["time", "v(outp,outn)", "v(vd)"],
                [time, chopped(time, 31.8 * vd, 0.02), vd])
    assert measure.main(["--folder", str(tmp_path), "gain", "--plus", "200u",
                         "--minus", "300u"]) == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("gain_vv = ")
    assert float(line.split("=")[1]) == pytest.approx(31.8, rel=2e-3)


def test_noise_contributions_are_ranked():
    ranked = measure.read_contributions(os.path.join(CASES, "noise_summary.txt"))
    assert [name.split(".")[-2] for name, _ in ranked[:2]] == ["xmskp", "xm1p"]
    assert ranked[0][1] == pytest.approx(5e-7)
    assert all(not name.endswith(("1overf", ".id", "_thermal")) for name, _ in ranked)


def test_noise_summary_without_sources_fails(tmp_path):
    path = tmp_path / "noise_summary.txt"
    path.write_text("frequency = 5e4\nonoise_spectrum = 1e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_contributions(str(path))


# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

def test_band_settle_of_a_step_response():
    time = np.linspace(0, 100e-6, 100001)
    tau = 2e-6
    value = 1e-6 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / tau))
    settle = measure.band_settle(time, value, 10e-6, 90e-6, 0.05, 100e-9)
    assert settle == pytest.approx(tau * math.log(20), rel=0.01)
    assert measure.band_settle(time, -value, 10e-6, 90e-6, 0.05, 100e-9) == \
        pytest.approx(settle, rel=1e-6)


def test_band_settle_of_a_bias_that_never_starts_is_the_window():
    time = np.linspace(0, 100e-6, 1001)
    value = np.full_like(time, 5e-9)
    assert measure.band_settle(time, value, 10e-6, 90e-6, 0.05, 100e-9) == \
        pytest.approx(80e-6)


def test_slowest_in_both_orders():
    assert measure.slowest([13.0, 5.0]) == 13.0
    assert measure.slowest([5.0, 13.0]) == 13.0


def test_startup_command(tmp_path, capsys):
    time = np.linspace(0, 261e-6, 26101)
    ramp = 1e-6 * (1 - np.exp(-np.clip(time - 10.5e-6, 0, None) / 3e-6))
    enable = np.where(time < 160e-6, ramp,
                      1e-6 * (1 - np.exp(-np.clip(time - 160e-6, 0, None) / 1e-6)))
    write_table(tmp_path / "startup.txt", ["time", "i(vpu)", "i(vnu)"],
                [time, enable, 0.75 * enable])
    assert measure.main(["--folder", str(tmp_path), "startup", "--ramp", "10.5u",
                         "--enable", "160u", "--window", "100u"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["settle_ramp_us"]) == pytest.approx(3 * math.log(20), rel=0.02)
    assert float(figures["settle_enable_us"]) == pytest.approx(math.log(20), rel=0.02)
    assert float(figures["bias_settle_us"]) == float(figures["settle_ramp_us"])


# -----------------------------------------------------------------------------
# Power-down
# -----------------------------------------------------------------------------

def test_node_labels():
    assert measure.node_label("v(xdut.xanalog.xbias.rtop)") == "bias_rtop"
    assert measure.node_label("v(xdut.xanalog.xcore.xstage1_up)") == "core_xstage1_up"
    assert measure.node_label("v(xdut.xanalog.xloop.xcmfb.x)") == "loop_cmfb_x"
    assert measure.node_label("v(xdut.xanalog.vgp)") == "vgp"
    with pytest.raises(measure.MeasureError):
        measure.node_label("v(xdut..rtop)")


def test_rail_margins_in_both_orders():
    time = np.linspace(0, 100e-6, 101)
    avdd = np.full_like(time, 1.62)
    dip = np.where((time > 40e-6) & (time < 45e-6), -0.3, 0.2)
    over = np.where(time > 70e-6, 1.82, 1.0)
    for names, columns in ((["v(a)", "v(b)"], [dip, over]), (["v(b)", "v(a)"], [over, dip])):
        table = {"time": time, "v(avdd)": avdd}
        table.update(dict(zip(names, columns)))
        margins = measure.rail_margins(table, 20e-6)
        assert margins["a"][0] == pytest.approx(-0.3)
        assert margins["a"][1] == pytest.approx(1.42)
        assert margins["b"][0] == pytest.approx(1.0)
        assert margins["b"][1] == pytest.approx(-0.2)


def test_rail_margins_skip_the_start():
    time = np.linspace(0, 100e-6, 101)
    value = np.where(time < 10e-6, -1.0, 0.5)
    table = {"time": time, "v(avdd)": np.full_like(time, 1.8), "v(a)": value}
    assert measure.rail_margins(table, 20e-6)["a"][0] == pytest.approx(0.5)


def write_powerdown(folder, settle):
    """A record in the powerdown deck's shape: PD high until 70 us, low to
    250 us, high to 290 us, then low. The output after the second release
    approaches 32 mV as 1 - exp, so that it is within 1% after settle."""
    time = np.linspace(0, 650e-6, 65001)
    pd = np.where((time < 70e-6) | ((time > 250e-6) & (time < 290e-6)), 1.8, 0.0)
    tau = settle / math.log(100)
    vout = np.where(time < 290e-6, 0.0,
                    32e-3 * (1 - np.exp(-np.clip(time - 290e-6, 0, None) / tau)))
    current = np.where(pd > 0, -3e-9, -40e-6)
    write_table(folder / "powerdown.txt", ["time", "i(vavdd)", "v(outp,outn)", "v(pd)", "v(dvdd)"],
                [time, current, vout, pd, np.full_like(time, 1.8)])
    write_table(folder / "powerdown_nodes.txt",
                ["time", "v(avdd)", "v(xdut.xanalog.xbias.rtop)", "v(xdut.xanalog.xloop.xcmfb.sa1)"],
                [time, np.full_like(time, 1.8), np.where(time > 251e-6, -0.12, 0.3),
                 np.full_like(time, 0.4)])


def test_powerdown_command(tmp_path, capsys):
    write_powerdown(tmp_path, 60e-6)
    assert measure.main(["--folder", str(tmp_path), "powerdown", "--start", "20u",
                         "--periods", "2", "--awake", "200u"]) == 0
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.split("\n") if " = " in line)
    assert float(figures["avdd_na"]) == pytest.approx(3.0, rel=1e-3)
    # settling is counted in whole-period averages, so it is near 60 us, not at it
    assert 60 < float(figures["settle_us"]) < 85
    assert float(figures["bias_rtop_low_mv"]) == pytest.approx(-120)
    assert float(figures["lowest_mv"]) == pytest.approx(-120)
    assert float(figures["headroom_mv"]) == pytest.approx(1400)
    assert "lowest node: bias_rtop" in output
    # the last 20 us before the second release, 270 to 290 us
    assert float(figures["rest_low_mv"]) == pytest.approx(-120)
    assert float(figures["rest_headroom_mv"]) == pytest.approx(1400)


def test_powerdown_command_fails_without_nodes(tmp_path):
    write_powerdown(tmp_path, 60e-6)
    os.remove(tmp_path / "powerdown_nodes.txt")
    assert measure.main(["--folder", str(tmp_path), "powerdown", "--start", "20u",
                         "--awake", "200u"]) == 1
