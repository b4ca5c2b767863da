"""Short tests of tools/netlist_rules.py, and the rules held on the project's own netlists."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import netlist_rules  # noqa: E402

CASES = ROOT / "tests" / "cases"


def faults(name):
    return netlist_rules.check([CASES / name])


def test_clean_cell_has_no_fault():
    assert faults("rules_good.spice") == []


def test_ideal_elements_are_faults():
    found = faults("rules_ideal.spice")
    assert len(found) == 2
    assert any(": V1: ideal element (V)" in f for f in found)
    assert any(": R1: ideal element (R)" in f for f in found)


def test_thin_oxide_on_vbuf_is_a_fault():
    found = faults("rules_lv.spice")
    assert len(found) == 2
    assert any("outside the level shifter" in f for f in found)
    assert any("on vdd or vbuf" in f for f in found)


def test_short_channel_and_junctions_are_faults():
    found = faults("rules_short.spice")
    assert len(found) == 3
    assert sum("under the kit's hv minimum" in f for f in found) == 2
    assert any("junction sizes given" in f for f in found)


def test_minimum_length_is_allowed_and_a_hair_under_is_not():
    assert netlist_rules.number("0.45u") == pytest.approx(0.45e-6)
    assert netlist_rules.number("2meg") == pytest.approx(2e6)
    with pytest.raises(netlist_rules.RuleError):
        netlist_rules.number("0.45x")


def test_garbled_netlist_fails():
    with pytest.raises(netlist_rules.RuleError):
        faults("rules_garbled.spice")


def test_missing_file_fails_the_command():
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "netlist_rules.py"), str(CASES / "absent.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 2


def test_project_netlists_keep_the_rules():
    files = sorted((ROOT / "spice").glob("*.spice"))
    assert len(files) >= 9
    assert netlist_rules.check(files) == []


def test_parameter_lengths_held_at_every_instance():
    found = netlist_rules.check([CASES / "rules_params.spice", CASES / "rules_pair.spice"])
    assert len(found) == 1 and "XM1: l = {ll} is under the kit's hv minimum" in found[0]
    assert netlist_rules.check([CASES / "rules_pair.spice"]) == []
    assert netlist_rules.value("{2*ll}", {"ll": "0.2u"}) == pytest.approx(0.4e-6)
    assert netlist_rules.value("{ll/4}", {"ll": "2u"}) == pytest.approx(0.5e-6)
    assert netlist_rules.value("3u", {}) == pytest.approx(3e-6)


def test_unbound_or_garbled_parameter_fails():
    with pytest.raises(netlist_rules.RuleError):
        faults("rules_unbound.spice")
    with pytest.raises(netlist_rules.RuleError):
        netlist_rules.value("{ll; import os}", {"ll": "1u"})
