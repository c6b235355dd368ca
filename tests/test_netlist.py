import pytest

from lna import netlist
from lna.project import ROOT, DesignError

CASE_FIXTURE = ROOT / "tests" / "cases" / "fixture" / "fixture.spice"


def test_spice_numbers():
    assert netlist.spice_number("25f") == pytest.approx(25e-15)
    assert netlist.spice_number("1.5MEG") == pytest.approx(1.5e6)
    assert netlist.spice_number("3m") == pytest.approx(3e-3)
    assert netlist.spice_number("10.437n") == pytest.approx(10.437e-9)
    with pytest.raises(DesignError):
        netlist.spice_number("{lg}")


def test_pad_capacitance_is_the_fixture_value():
    assert netlist.pad_capacitance(CASE_FIXTURE) == pytest.approx(100e-15)
    assert netlist.pad_capacitance() == pytest.approx(100e-15)


def test_pad_capacitance_fails_without_its_default(tmp_path):
    path = tmp_path / "fixture.spice"
    path.write_text(".subckt fixture a\ncpad_in a 0 {pad}\n.ends fixture\n")
    with pytest.raises(DesignError):
        netlist.pad_capacitance(path)


def test_pad_capacitance_fails_without_a_fixture(tmp_path):
    with pytest.raises(DesignError):
        netlist.pad_capacitance(tmp_path / "absent.spice")


def test_match_parameters_fail_when_one_is_missing(tmp_path):
    path = tmp_path / "match.spice"
    path.write_text("* generated\n.param lg_value=10n\n.param lg_load_r=30 lg_load_l=0.3n\n")
    with pytest.raises(DesignError):
        netlist.match_parameters(path)


def test_committed_match_file_holds_the_clamp_bench_parameters():
    parameters = netlist.match_parameters()
    assert 1e-9 < parameters["lg_value"] < 30e-9
    assert 0 < parameters["lg_load_c"] < 10e-12
    assert 100e-15 < parameters["clamp_c0_tt"] < 300e-15


MATCH_LINES = ".param lg_value=7.737n\n.param lg_load_r=35.89 lg_load_l=0.186n lg_load_c=586.3f\n"


def test_match_parameters_read_the_tt_clamp_capacitance(tmp_path):
    path = tmp_path / "match.spice"
    path.write_text(MATCH_LINES + ".param clamp_c0_tt=183.3f\n")
    assert netlist.match_parameters(path)["clamp_c0_tt"] == pytest.approx(183.3e-15)


def test_match_parameters_fail_without_the_tt_clamp_capacitance(tmp_path):
    path = tmp_path / "match.spice"
    path.write_text(MATCH_LINES)
    with pytest.raises(DesignError, match="clamp_c0_tt"):
        netlist.match_parameters(path)


def test_match_parameters_fail_on_a_tt_clamp_capacitance_without_its_unit(tmp_path):
    path = tmp_path / "match.spice"
    path.write_text(MATCH_LINES + ".param clamp_c0_tt=183.3\n")
    with pytest.raises(DesignError, match="clamp_c0_tt"):
        netlist.match_parameters(path)
