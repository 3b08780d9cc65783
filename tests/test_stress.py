# =============================================================================
# test_stress.py  known answers for the switch stress figures
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import stress  # noqa: E402

CELLS = """* cells
.subckt cell AVDD VSS a y g
XMN1 y gate1 a VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMP1 y g a AVDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1 a g top1 top1 sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 y gate2 a VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB1 top1 a sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
.ends
"""

DECK = """title
vvss VSS 0 0
xdut AVDD 0 in out ctl cell
.end
"""

TIME = np.linspace(0, 100e-6, 10001)


def write_case(folder, cells=CELLS, deck=DECK, columns=None):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    if columns is None:
        columns = waveforms()
    names = ["time"] + list(columns)
    with open(folder / "chopper_stress.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(TIME, *columns.values()):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def waveforms(gate=3.0, top=2.5):
    """gate1 steps to `gate` over 50 us to 60 us and back; the rest is flat."""
    step = np.where((TIME > 50e-6) & (TIME < 60e-6), 1.0, 0.0)
    return {
        "v(avdd)": np.full_like(TIME, 1.8),
        "v(in)": np.full_like(TIME, 1.0),
        "v(out)": np.full_like(TIME, 1.1),
        "v(ctl)": np.zeros_like(TIME),
        "v(xdut.gate1)": gate * step,
        "v(xdut.top1)": np.full_like(TIME, top),
        "v(xdut.gate2)": np.zeros_like(TIME),
    }


def run(folder, *extra):
    return stress.main(["--folder", str(folder), "--cell", "cell",
                        "--start", "40u", "--stop", "90u",
                        "--settled", "45u,55u", *extra])


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if " = " in line)}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_known_pairs(tmp_path, capsys):
    write_case(tmp_path)
    assert run(tmp_path) == 0
    got = figures(capsys)

    assert got["mn1_gs_peak"] == pytest.approx(2.0, abs=1e-6)
    assert got["mn1_gd_peak"] == pytest.approx(1.9, abs=1e-6)
    assert got["mn1_ds_peak"] == pytest.approx(0.1, abs=1e-6)
    assert got["mn1_gb_peak"] == pytest.approx(3.0, abs=1e-6)
    assert got["mn1_sb_settled"] == pytest.approx(1.0, abs=1e-6)
    assert got["mn1_gs_settled"] == pytest.approx(2.0, abs=1e-6)
    assert got["mn1_channel"] == pytest.approx(2.0, abs=1e-6)
    assert got["mn1_worst"] == pytest.approx(3.0, abs=1e-6)

    # the body of XMP1 is AVDD, 1.8 V above the gate at ground
    assert got["mp1_gb_peak"] == pytest.approx(1.8, abs=1e-6)
    assert got["mp1_sb_peak"] == pytest.approx(0.8, abs=1e-6)

    # body on the source: no body pairs
    assert "mt1_gb_peak" not in got
    assert got["mt1_gs_peak"] == pytest.approx(2.5, abs=1e-6)
    assert got["mt1_ds_settled"] == pytest.approx(1.5, abs=1e-6)

    # switch 2, the capacitor and the other suffixes are left out
    assert not any(name.startswith(("mn2", "cb1")) for name in got)
    assert got["channel_max"] == pytest.approx(2.5, abs=1e-6)
    assert got["body_max"] == pytest.approx(3.0, abs=1e-6)


def test_settled_misses_a_spike(tmp_path, capsys):
    columns = waveforms()
    columns["v(xdut.gate1)"] = np.where(np.abs(TIME - 70e-6) < 0.5e-6, 2.2, 0.0)
    write_case(tmp_path, columns=columns)
    assert run(tmp_path) == 0
    got = figures(capsys)
    assert got["mn1_gs_peak"] == pytest.approx(1.2, abs=1e-6)
    assert got["mn1_gs_settled"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("gate, top", [(3.0, 2.5), (4.0, 2.5)])
def test_worst_takes_the_larger_in_both_orders(tmp_path, capsys, gate, top):
    write_case(tmp_path, columns=waveforms(gate=gate, top=top))
    assert run(tmp_path) == 0
    got = figures(capsys)
    assert got["channel_max"] == pytest.approx(max(top, gate - 1.0), abs=1e-6)
    assert got["body_max"] == pytest.approx(gate, abs=1e-6)


def test_negative_difference_counts_by_magnitude(tmp_path, capsys):
    columns = waveforms()
    columns["v(xdut.gate1)"] = np.full_like(TIME, -0.5)
    write_case(tmp_path, columns=columns)
    assert run(tmp_path) == 0
    assert figures(capsys)["mn1_gs_peak"] == pytest.approx(1.5, abs=1e-6)


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

def test_missing_data_fails(tmp_path):
    write_case(tmp_path)
    os.remove(tmp_path / "chopper_stress.txt")
    assert run(tmp_path) == 1


def test_missing_net_fails(tmp_path):
    columns = waveforms()
    del columns["v(xdut.top1)"]
    write_case(tmp_path, columns=columns)
    assert run(tmp_path) == 1


def test_garbled_number_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "chopper_stress.txt"
    path.write_text(path.read_text().replace("1.800000000000e+00", "1.8x", 1))
    assert run(tmp_path) == 1


def test_three_terminals_fail(tmp_path):
    write_case(tmp_path, cells=CELLS.replace("XMN1 y gate1 a VSS", "XMN1 y gate1 a"))
    assert run(tmp_path) == 1


def test_missing_cell_or_instance_fails(tmp_path):
    write_case(tmp_path, cells=CELLS.replace(".subckt cell", ".subckt other"))
    assert run(tmp_path) == 1
    write_case(tmp_path, deck=DECK.replace("xdut", "xone"))
    assert run(tmp_path) == 1


def test_window_outside_the_record_fails(tmp_path):
    write_case(tmp_path)
    assert run(tmp_path, "--stop", "200u") == 1
    assert run(tmp_path, "--settled", "20u") == 1
