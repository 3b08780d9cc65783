# =============================================================================
# test_results_table.py  known answers for the README results table
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LIMITS = os.path.join(CASES, "results_limits.toml")
VALUES = os.path.join(CASES, "results_values.csv")


def rows_by_name():
    runs = [("mirrorchop", results_table.read_rows(LIMITS), results_table.read_values(VALUES), [])]
    lines = results_table.table(runs, {"mirrorchop:spec:gain"})
    return {line.split("|")[1].strip(): [part.strip() for part in line.split("|")[1:-1]]
            for line in lines[2:]}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_corner_cells_and_status():
    gain = rows_by_name()["gain"]
    assert gain[2:6] == ["31.87", "31.7", "32.4", "32.1"]
    assert gain[6] == "gain"
    assert gain[8] == "missed, pending"


def test_three_sigma_takes_the_larger_magnitude():
    offset = rows_by_name()["offset"]
    assert offset[2] == "22.5 (30 samples)"
    assert offset[8] == "met"
    assert offset[1] == "50 uV, abs(mean) + 3 sigma"


def test_values_at_a_corner_with_no_column_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,ss_hot,31.9,V/V,schematic\n")
    runs = [("mirrorchop", results_table.read_rows(LIMITS), results_table.read_values(str(values)), [])]
    with pytest.raises(results_table.TableError):
        results_table.table(runs, set())


def test_qualified_place_stays_beside_its_corner():
    noise = rows_by_name()["noise"]
    assert noise[3] == "44.1 (temp=85.0)"
    assert noise[2] == "41"


@pytest.mark.parametrize("values", [[61.0, 58.0], [58.0, 61.0]])
def test_worst_against_a_lone_min_in_both_orders(values):
    assert results_table.worst({"min": 55}, values) == 58.0
    assert results_table.worst({"max": 45}, values) == 61.0


@pytest.mark.parametrize("values", [[31.70, 32.40], [32.40, 31.70]])
def test_worst_of_a_band_in_both_orders(values):
    assert results_table.worst({"min": 31.68, "max": 32.32}, values) == 32.40


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(tmp_path / "none.csv"))


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,thirty,V/V,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(path))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\ngain,31.8\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(path))


def test_readme_without_markers_fails():
    with pytest.raises(results_table.TableError):
        results_table.replace("no table here", ["| a |"], "a run")


def test_readme_table_is_replaced():
    text = f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n"
    new = results_table.replace(text, ["| new |"], "the run")
    assert "old" not in new and "| new |" in new and new.endswith("tail\n")
    assert "Generated from the values of the run." in new


def test_drawn_cells_are_named_beside_the_label():
    assert results_table.netlist_text({"schematic"}, ["core"]) == "core extracted, other blocks schematic"
    assert results_table.netlist_text({"schematic"}, []) == "schematic"
    assert results_table.netlist_text(set(), ["core"]) == "none"


@pytest.mark.parametrize("order", [1, -1])
def test_samples_give_their_worst_and_count(order):
    entries = [("sample 1", 154.8), ("sample 2", 250.5), ("sample 3", 150.1)][::order]
    assert results_table.cell({"max": 250}, entries) == "250.5 (worst of 3 samples)"


def test_stretch_row_listed_under_its_own_name():
    row = {"name": "cmrr", "min": 100, "unit": "dB", "stretch": True}
    assert results_table.status("mirrorchop", row, [], {"cmrr"}) == "pending, not run (stretch, gates nothing)"
    assert results_table.status("mirrorchop", row, [("tt", 90.0, "model")], set()) == "missed (stretch, gates nothing)"


def test_limit_without_unit_has_no_trailing_space():
    assert results_table.limit({"max": 0}) == "at most 0"


# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

def datasheet_rows():
    runs = [("mirrorchop", results_table.read_rows(LIMITS), results_table.read_values(VALUES), [])]
    lines = results_table.datasheet(runs)
    return {line.split("|")[1].strip(): [part.strip() for part in line.split("|")[1:-1]]
            for line in lines[2:]}


def test_datasheet_minimum_typical_maximum():
    gain = datasheet_rows()["gain"]
    assert gain[2:6] == ["31.7", "31.87", "32.4", "V/V"]
    noise = datasheet_rows()["noise"]
    assert noise[2:5] == ["39.4", "41", "44.1"]


def test_datasheet_three_sigma_gives_the_bound_only():
    assert datasheet_rows()["offset"][2:5] == ["", "", "22.5"]


def test_datasheet_two_typical_values_leave_typ_empty():
    assert datasheet_rows()["margin"][2:5] == ["58", "", "61"]


def test_datasheet_escapes_pipes_in_conditions():
    rows = [{"name": "offset", "figure": "offset.offset_uv", "max": 50, "unit": "uV",
             "statistic": "3sigma", "about": "|mean| + 3 sigma"}]
    values = {"offset": [("tt, 3sigma of 30 samples", 22.5, "schematic")]}
    line = results_table.datasheet([("mirrorchop", rows, values, [])])[2]
    assert "\\|mean\\| + 3 sigma" in line
    assert len(line.replace("\\|", "").split("|")) == 11


def test_datasheet_source_of_model_and_logic_rows():
    assert results_table.source({"figure": "model.gain_vv"}, "schematic") == \
        "model, block runs with schematic"
    assert results_table.source({"figure": "flow.setup_slack_ns"}, "none") == \
        "layout routed by OpenROAD"
    assert results_table.source({"figure": "sequencer.failures"}, "none") == \
        "RTL in Verilator and Icarus"
    assert results_table.source({"figure": "gain.gain_vv"}, "schematic") == "schematic"


def test_large_numbers_are_written_whole():
    assert results_table.number(17998.0) == "17998"
    assert results_table.number(-17998.4) == "-17998"
    assert results_table.number(0.2568) == "0.2568"
    assert results_table.number(31.8784) == "31.88"
