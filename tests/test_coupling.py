# =============================================================================
# test_coupling.py  known answers for the virtual-ground coupling check
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import coupling  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def table(path):
    return {net: (to_p, to_n, difference)
            for net, to_p, to_n, difference in coupling.coupling_table(*coupling.read_netlist(path))}


# -----------------------------------------------------------------------------
# Known capacitors
# -----------------------------------------------------------------------------

def test_parallel_capacitors_add_in_either_node_order():
    rows = table(case("coupling_known.spice"))
    assert rows["ip1"] == pytest.approx((0.6, 0.1, 0.5), abs=1e-9)
    assert rows["c2b"] == pytest.approx((0.05, 0.45, -0.4), abs=1e-9)
    assert rows["fp1"] == pytest.approx((0.02, 0.03, -0.01), abs=1e-9)


def test_untouched_nets_read_zero_and_rails_are_not_aggressors():
    rows = table(case("coupling_known.spice"))
    assert rows["rstf"] == (0.0, 0.0, 0.0)
    assert "AVDD" not in rows


def test_known_case_fails_and_balanced_case_passes(capsys):
    assert coupling.main([case("coupling_known.spice")]) == 1
    assert "ip1, c2b" in capsys.readouterr().err
    assert coupling.main([case("coupling_balanced.spice")]) == 0


def test_limit_is_applied_to_the_magnitude():
    rows = table(case("coupling_balanced.spice"))
    assert rows["ip1"][2] == pytest.approx(0.02, abs=1e-9)
    assert rows["FBP"][2] == pytest.approx(-0.03, abs=1e-9)
    assert coupling.main([case("coupling_balanced.spice"), "--limit", "0.025"]) == 1
    assert coupling.main([case("coupling_balanced.spice"), "--limit", "0.035"]) == 0


# -----------------------------------------------------------------------------
# Either side larger
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("larger, sign", [("vgp", 1), ("vgn", -1)])
def test_excess_on_either_side_fails_with_its_sign(tmp_path, larger, sign):
    text = open(case("coupling_balanced.spice")).read()
    text = text.replace(".ends core", f"Cw9 c1 {larger} 0.2f\n.ends core")
    path = tmp_path / "one_sided.spice"
    path.write_text(text)
    assert table(str(path))["c1"][2] == pytest.approx(sign * 0.2, abs=1e-9)
    assert coupling.main([str(path)]) == 1


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_net_fails(capsys):
    assert coupling.main([case("coupling_missing_net.spice")]) == 2
    assert "rstf" in capsys.readouterr().err


def test_garbled_capacitor_fails(capsys):
    assert coupling.main([case("coupling_garbled.spice")]) == 2
    assert "no value" in capsys.readouterr().err


def test_unreadable_file_fails(tmp_path):
    assert coupling.main([str(tmp_path / "absent.spice")]) == 2


def test_value_suffixes():
    assert coupling.value_of("0.5f") == pytest.approx(0.5e-15)
    assert coupling.value_of("2fF") == pytest.approx(2e-15)
    assert coupling.value_of("1.5e-15") == pytest.approx(1.5e-15)
    assert coupling.value_of("3p") == pytest.approx(3e-12)
    assert coupling.value_of("1meg") == pytest.approx(1e6)
    with pytest.raises(ValueError):
        coupling.value_of("f")


# -----------------------------------------------------------------------------
# P/N twins
# -----------------------------------------------------------------------------

def twins(path):
    return {(p_net, net): (from_p, from_n, difference)
            for p_net, n_net, net, from_p, from_n, difference in coupling.twin_table(*coupling.read_netlist(path))}


def test_twin_terms_compare_each_third_net_with_its_mirror():
    rows = twins(case("coupling_twins.spice"))
    assert rows[("xstage1_fp", "vcmfb")] == pytest.approx((0.62, 3.30, -2.68), abs=1e-9)
    assert rows[("xstage1_fp", "o1n")] == pytest.approx((1.87, 0.22, 1.65), abs=1e-9)
    assert rows[("o1p", "xstage1_fn")] == pytest.approx((0.22, 1.87, -1.65), abs=1e-9)
    assert rows[("cip", "inp")] == pytest.approx((4.0, 4.6, -0.6), abs=1e-9)
    assert rows[("cip", "inn")] == pytest.approx((5.26, 5.26, 0.0), abs=1e-9)
    assert rows[("cip", "xchopin_gate1")] == pytest.approx((0.3, 0.3, 0.0), abs=1e-9)
    assert ("xstage1_fp", "xstage1_fn") not in rows


def test_twin_bound_is_tighter_for_a_phase():
    assert coupling.twin_bound("ip1", 0.3, 0.25) == pytest.approx(0.1)
    assert coupling.twin_bound("vcmfb", 0.62, 3.30) == pytest.approx(0.5)
    assert coupling.twin_bound("avdd", 10.0, 10.4) == pytest.approx(0.52)
    assert coupling.twin_bound("fp1", 4.0, 3.0) == pytest.approx(0.2)


def test_twin_case_fails_on_the_terms_over_their_bound(capsys):
    assert coupling.main([case("coupling_twins.spice")]) == 1
    err = capsys.readouterr().err
    for term in ("xstage1_fp/xstage1_fn to vcmfb", "xstage1_fp/xstage1_fn to o1n",
                 "cip/cin to inp", "cfp/cfn to fp1"):
        assert term in err
    for term in ("cip/cin to ip1", "xstage1_up/xstage1_un to avdd", "xstage1_qp/xstage1_qn to avdd"):
        assert term not in err


def test_twin_bounds_are_options(capsys):
    assert coupling.main([case("coupling_twins.spice"), "--twin-other", "0.3"]) == 1
    assert "xstage1_qp/xstage1_qn to avdd" in capsys.readouterr().err


@pytest.mark.parametrize("larger", ["xstage1_up", "xstage1_un"])
def test_twin_excess_on_either_side_fails(tmp_path, larger):
    text = open(case("coupling_balanced.spice")).read()
    text = text.replace(".ends core", f"Ct0 xstage1_up c1b 0.4f\nCt1 xstage1_un c1b 0.4f\nCt2 {larger} c1b 0.15f\n.ends core")
    path = tmp_path / "twin_one_sided.spice"
    path.write_text(text)
    sign = 1 if larger == "xstage1_up" else -1
    assert twins(str(path))[("xstage1_up", "c1b")][2] == pytest.approx(sign * 0.15, abs=1e-9)
    assert coupling.main([str(path)]) == 1


def test_missing_twin_net_fails(tmp_path, capsys):
    text = open(case("coupling_balanced.spice")).read().replace("X31 cfn", "X31 cfx")
    path = tmp_path / "twin_missing.spice"
    path.write_text(text)
    assert coupling.main([str(path)]) == 2
    assert "cfn" in capsys.readouterr().err
