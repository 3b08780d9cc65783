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
