# =============================================================================
# test_vg_edges.py  known answers for the chop-edge excursion figures
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402
import vg_edges  # noqa: E402

NAMES = ["time", "v(CHOP_CLK)", "v(vgp)", "v(vgn)", "v(xcore.xstage1_tail)",
         "v(xcore.xstage1_dp)", "v(xcore.xstage1_dn)"]
HALF = 10e-6


def grid(stop=172e-6):
    coarse = np.linspace(0, stop, 8601)
    edges = np.arange(10e-6, stop, HALF)
    fine = np.concatenate([edge + np.linspace(-1e-6, 2e-6, 3001) for edge in edges])
    return np.unique(np.concatenate([coarse, fine[(fine >= 0) & (fine <= stop)]]))


def clock(time):
    """High from 10 us for 10 us of every 20 us, with 5 ns edges."""
    since = (time - 10e-6) % (2 * HALF)
    ramp = np.clip(since / 5e-9, 0, 1) - np.clip((since - HALF) / 5e-9, 0, 1)
    return np.where(time < 10e-6, 0.0, 1.8 * ramp)


def pulse(time, edges, depth, width, ramp=2e-9, delay=5e-9):
    """Trapezoid of the given depth after every edge: ramps of `ramp` and a
    flat part such that the width at half depth is `width`."""
    value = np.zeros_like(time)
    for edge in edges:
        start = edge + delay
        flat = width - ramp
        up = np.clip((time - start) / ramp, 0, 1)
        down = np.clip((time - start - ramp - flat) / ramp, 0, 1)
        value += depth * (up - down)
    return value


def write_run(path, fall12, width12, rise21, width21, time=None):
    time = grid() if time is None else time
    falls = np.arange(20e-6, time[-1], 2 * HALF)
    rises = np.arange(30e-6, time[-1], 2 * HALF)
    vgp = 0.2 + pulse(time, falls, -fall12, width12) + pulse(time, rises, rise21, width21)
    vgn = vgp.copy()
    tail = vgp + 1.0
    dp = np.full_like(time, 0.96)
    columns = [time, clock(time), vgp, vgn, tail, dp, dp]
    with open(path, "w") as handle:
        handle.write(" ".join(NAMES) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def figures(path, start="130u"):
    return vg_edges.edge_figures(measure.read_table(path), measure.seconds(start))


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_fall_and_rise_land_on_their_own_edges(tmp_path):
    path = tmp_path / "vg_edges.txt"
    write_run(path, 0.100, 40e-9, 0.045, 20e-9)
    result = figures(path)
    assert result["edge12_vgp_fall_mv"] == pytest.approx(100, rel=1e-3)
    assert result["edge12_vgp_fall_ns"] == pytest.approx(40, rel=1e-2)
    assert result["edge12_vgp_rise_mv"] == pytest.approx(0, abs=1e-6)
    assert result["edge21_vgn_rise_mv"] == pytest.approx(45, rel=1e-3)
    assert result["edge21_vgn_rise_ns"] == pytest.approx(20, rel=1e-2)
    assert result["edge21_vgn_fall_mv"] == pytest.approx(0, abs=1e-6)
    assert result["edge12_tail_fall_mv"] == pytest.approx(100, rel=1e-3)


def test_source_drain_voltage_follows_the_tail(tmp_path):
    path = tmp_path / "vg_edges.txt"
    write_run(path, 0.080, 30e-9, 0.020, 10e-9)
    result = figures(path)
    assert result["edge12_vsd_v"] == pytest.approx(0.24, abs=1e-4)
    assert result["edge12_vsd_min_v"] == pytest.approx(0.16, abs=1e-4)
    assert result["edge21_vsd_min_v"] == pytest.approx(0.24, abs=1e-4)


@pytest.mark.parametrize("order", [(0.03, 0.09), (0.09, 0.03)])
def test_largest_of_unequal_edges(tmp_path, order):
    time = grid()
    path = tmp_path / "vg_edges.txt"
    write_run(path, 0.0, 1e-9, 0.0, 1e-9, time)
    table = measure.read_table(path)
    falls = [140e-6, 160e-6]
    table["v(vgp)"] = 0.2 + sum(pulse(time, [edge], -depth, 30e-9)
                                for edge, depth in zip(falls, order))
    result = vg_edges.edge_figures(table, 130e-6)
    assert result["edge12_vgp_fall_mv"] == pytest.approx(90, rel=1e-3)


def test_time_beyond_a_triangle():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, -1.0, 0.0])
    assert vg_edges.time_beyond(time, value, -0.5, True) == pytest.approx(1.0)
    assert vg_edges.time_beyond(time, -value, 0.5, False) == pytest.approx(1.0)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_tail_fails(tmp_path):
    path = tmp_path / "vg_edges.txt"
    write_run(path, 0.1, 40e-9, 0.04, 20e-9)
    table = measure.read_table(path)
    del table["v(xcore.xstage1_tail)"]
    with pytest.raises(measure.MeasureError):
        vg_edges.edge_figures(table, 130e-6)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "vg_edges.txt"
    path.write_text(" ".join(NAMES) + "\n0 1 2 x 4 5 6\n")
    assert vg_edges.main(["--folder", str(tmp_path)]) == 1


def test_no_edge_after_start_fails(tmp_path):
    path = tmp_path / "vg_edges.txt"
    write_run(path, 0.1, 40e-9, 0.04, 20e-9)
    with pytest.raises(measure.MeasureError):
        figures(path, start="171u")


def test_still_clock_fails(tmp_path):
    path = tmp_path / "vg_edges.txt"
    write_run(path, 0.1, 40e-9, 0.04, 20e-9)
    table = measure.read_table(path)
    table["v(chop_clk)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        vg_edges.edge_figures(table, 130e-6)
