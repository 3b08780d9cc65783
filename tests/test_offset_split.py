# =============================================================================
# test_offset_split.py  known answers for the split of the offset
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import offset_split  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_run(folder, bench, values, ripple=None):
    for seed, value in values.items():
        sample = folder / "spec" / bench / f"ss_cold_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"some ngspice line\noffset_uv = {value}\n")
        if ripple is not None:
            time = np.linspace(0, 170e-6, 17001)
            vout = ripple[seed] * 1e-3 * np.sign(np.sin(2 * np.pi * 50e3 * time + 0.1))
            with open(sample / "offset.txt", "w") as handle:
                handle.write("time v(outp,outn)\n")
                for t, v in zip(time, vout):
                    handle.write(f"{t:.9e} {v:.9e}\n")


def test_split_known_answer():
    # baseband 10, clocked 8 at 50 kHz (3 of it through the bridge), duty 2
    terms = offset_split.split(base=20.0, other_duty=16.0, slow_clock=16.0, low_source=17.0)
    assert terms["duty"] == pytest.approx(2.0)
    assert terms["clocked"] == pytest.approx(8.0)
    assert terms["baseband"] == pytest.approx(10.0)
    assert terms["bridge"] == pytest.approx(3.0)
    assert terms["internal"] == pytest.approx(5.0)


def test_split_sign_of_the_duty_edge():
    assert offset_split.split(16.0, 20.0, 14.0, 16.0)["duty"] == pytest.approx(-2.0)


def test_slope_through_the_origin():
    assert offset_split.slope([1.0, 2.0, -3.0], [0.5, 1.0, -1.5]) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        offset_split.slope([0.0, 0.0], [1.0, 2.0])


def test_command_reads_four_runs(tmp_path, capsys):
    runs = {"base": ("offset", {"1": 20.0, "2": -4.0}), "duty": ("offset", {"1": 16.0, "2": -6.0}),
            "slow": ("offset_slow_clock", {"1": 16.0, "2": -4.5}),
            "source": ("offset", {"1": 17.0, "2": -4.0})}
    for name, (bench, values) in runs.items():
        write_run(tmp_path / name, bench, values,
                  ripple={"1": 20.0, "2": 10.0} if name == "base" else None)
    assert offset_split.main([str(tmp_path / name) for name in runs]) == 0
    output = capsys.readouterr().out
    assert "| 1 | 20.00 | 20.00 | 2.00 | 10.00 | 8.00 | 3.00 | 5.00 |" in output
    assert "| 2 | 10.00 | -4.00 | 1.00 | -6.00 | 1.00 | 0.00 | 1.00 |" in output


def test_missing_sample_and_garbled_log_fail(tmp_path):
    write_run(tmp_path / "a", "offset", {"1": 1.0, "2": 2.0})
    write_run(tmp_path / "b", "offset", {"1": 1.0})
    runs = [offset_split.sample_figures(str(tmp_path / f), "offset", "offset_uv") for f in "ab"]
    with pytest.raises(MeasureError):
        offset_split.split_all(runs * 2)
    assert list(offset_split.split_all(runs * 2, common=True)) == ["1"]
    (tmp_path / "a" / "spec" / "offset" / "ss_cold_sample_1" / "post.log").write_text("offset_uv = x\n")
    with pytest.raises(MeasureError):
        offset_split.sample_figures(str(tmp_path / "a"), "offset", "offset_uv")
    with pytest.raises(MeasureError):
        offset_split.sample_figures(str(tmp_path / "none"), "offset", "offset_uv")
