import numpy as np
import pytest

from lna import match, netlist
from lna.project import ROOT, DesignError
from test_netlist import CASE_FIXTURE

OMEGA = 2 * np.pi * 2.44e9
# lumped inductor with a Q of 10 at 2.44 GHz, per henry
PER_HENRY = OMEGA / 10 + 1j * OMEGA


def test_target_of_a_400_ff_shunt():
    # 50 ohm across 400 fF at 2.44 GHz is 45.70 - j14.01 ohm, so Lg and the gate must show its conjugate
    target = match.target_impedance(2.44e9, 1j * OMEGA * 400e-15)
    assert target.real == pytest.approx(45.70, abs=0.01)
    assert target.imag == pytest.approx(14.01, abs=0.01)


def test_target_follows_shunt_conductance():
    # 1 mS across the pad leaves 1 / (20 mS - 1 mS) = 52.63 ohm
    assert match.target_impedance(2.44e9, 1e-3) == pytest.approx(52.63, abs=0.01)


def test_tank_inductance_with_its_own_loss():
    # 0.5 pF resonated by an inductor of Q = 10: L = 1 / (1.01 w^2 C) = 8.425 nH
    tank = 1e-3 + 1j * OMEGA * 0.5e-12
    assert match.tank_inductance(tank, PER_HENRY) == pytest.approx(8.425e-9, rel=1e-3)


def test_tank_inductance_of_a_lossless_inductor():
    # 0.2 pF and an ideal inductor: L = 1 / (w^2 C) = 21.27 nH
    assert match.tank_inductance(1j * OMEGA * 0.2e-12, 1j * OMEGA) == pytest.approx(21.27e-9, rel=1e-3)


def test_tank_inductance_fails_on_an_inductive_node():
    with pytest.raises(DesignError):
        match.tank_inductance(1e-3 - 1e-3j, PER_HENRY)


def test_solve_input_on_a_linear_gate():
    """Gate of 10 ohm + wT Ls - j / (w 0.6 pF) + j w Ls with fT = 15 GHz, behind 50 ohm across 400 fF.

    By hand: Lg = (14.01 + 108.71) / w - Ls and 10 + wT Ls + w Lg / 10 = 45.70,
    so Ls = 0.2527 nH and Lg = 7.753 nH.
    """
    omega_t = 2 * np.pi * 15e9
    ls_values = np.array([0.1e-9, 0.3e-9, 0.5e-9])
    gates = 10 + omega_t * ls_values + 1j * (OMEGA * ls_values - 1 / (OMEGA * 0.6e-12))
    target = match.target_impedance(2.44e9, 1j * OMEGA * 400e-15)
    lg, ls = match.solve_input(target, PER_HENRY, ls_values, gates)
    assert ls == pytest.approx(0.2527e-9, rel=1e-3)
    assert lg == pytest.approx(7.753e-9, rel=1e-3)


def test_solve_input_fails_outside_the_grid():
    omega_t = 2 * np.pi * 15e9
    ls_values = np.array([1.0e-9, 1.2e-9, 1.4e-9])
    gates = 10 + omega_t * ls_values + 1j * (OMEGA * ls_values - 1 / (OMEGA * 0.6e-12))
    with pytest.raises(DesignError):
        match.solve_input(match.target_impedance(2.44e9, 1j * OMEGA * 400e-15), PER_HENRY, ls_values, gates)


def test_series_rlc_recovers_a_resonator():
    frequency = np.linspace(2.34e9, 2.54e9, 51)
    omega = 2 * np.pi * frequency
    impedance = 35 + 1j * (omega * 0.4e-9 - 1 / (omega * 0.5e-12))
    resistance, inductance, capacitance = match.series_rlc(frequency, impedance)
    assert resistance == pytest.approx(35)
    assert inductance == pytest.approx(0.4e-9, rel=1e-6)
    assert capacitance == pytest.approx(0.5e-12, rel=1e-6)


def test_series_rlc_never_gives_a_negative_inductance():
    frequency = np.linspace(2.34e9, 2.54e9, 51)
    omega = 2 * np.pi * frequency
    impedance = 35 + 1j * (-omega * 0.2e-9 - 1 / (omega * 0.5e-12))
    _, inductance, capacitance = match.series_rlc(frequency, impedance)
    assert inductance == 0
    assert capacitance > 0


def test_round_henry_keeps_picohenries():
    assert match.round_henry(10.43749e-9) == pytest.approx(10.437e-9, abs=1e-16)
    assert match.round_henry(0.3526e-9) == pytest.approx(0.353e-9, abs=1e-16)


def test_match_file_reads_back():
    result = {"lg": 10.437e-9, "ls": 0.353e-9, "lt": 7.125e-9, "load": (35.123, 0.36e-9, 521.46e-15),
              "clamp_c0": 183.323e-15}
    text = match.match_file(result)
    assert text.splitlines()[0] == match.FIRST_LINE
    assert "python3 -m lna.match" in text.splitlines()[0]
    assert ".param lg_value=10.437n" in text
    assert ".param lt_value=7.125n" in text


def test_match_file_lines():
    result = {"lg": 7.737e-9, "ls": 0.855e-9, "lt": 6.047e-9, "load": (35.894, 0.1861e-9, 586.27e-15),
              "clamp_c0": 183.323e-15}
    assert match.match_file(result).splitlines() == [
        match.FIRST_LINE,
        ".param lg_value=7.737n",
        ".param ls_value=0.855n",
        ".param lt_value=6.047n",
        ".param clamp_c0_tt=183.3f",
        "* series equivalent of the macro seen from lg at tt, for the clamp bench",
        ".param lg_load_r=35.89 lg_load_l=0.186n lg_load_c=586.3f",
    ]


def test_match_file_parses_for_the_clamp_bench(tmp_path):
    result = {"lg": 8.423e-9, "ls": 0.674e-9, "lt": 5.907e-9, "load": (35.12, 0.36e-9, 521.5e-15),
              "clamp_c0": 176.26e-15}
    path = tmp_path / "match.spice"
    path.write_text(match.match_file(result))
    parameters = netlist.match_parameters(path)
    assert parameters["ls_value"] == pytest.approx(0.674e-9)
    assert parameters["lg_load_c"] == pytest.approx(521.5e-15)
    assert parameters["clamp_c0_tt"] == pytest.approx(176.3e-15)


@pytest.mark.parametrize("capacitance", [float("nan"), -183.3e-15, 183.3])
def test_match_file_fails_on_a_garbled_clamp_capacitance(capacitance):
    result = {"lg": 8.423e-9, "ls": 0.674e-9, "lt": 5.907e-9, "load": (35.12, 0.36e-9, 521.5e-15),
              "clamp_c0": capacitance}
    with pytest.raises(DesignError):
        match.match_file(result)


def test_committed_match_file_says_how_it_is_made():
    lines = (ROOT / "spice" / "match.spice").read_text().splitlines()
    assert lines[0] == match.FIRST_LINE


CASE_NODES = {"supply": "supply_a", "drive": "drive_a", "rfin": "rfin_a"}


def test_fixture_copy_renames_inner_nodes_and_fills_values():
    lines = match.fixture_copy("a", CASE_NODES, {"lg_value": 8.5e-9}, path=CASE_FIXTURE)
    assert lines == ["rfeed_a supply_a inner_a 0.2",
                     "cpad_in_a rfin_a 0 1e-13",
                     "xlg_a rfin_a lg_a inductor l=8.5e-09",
                     "xamplifier_a lg_a inner_a drive_a 0 amplifier gain={gain} offset=0"]


def test_fixture_copy_overrides_a_default():
    lines = match.fixture_copy("a", CASE_NODES, {"lg_value": 8.5e-9, "pad": 50e-15}, path=CASE_FIXTURE)
    assert lines[1] == "cpad_in_a rfin_a 0 5e-14"


def test_fixture_copy_drops_named_elements():
    lines = match.fixture_copy("b", {"supply": "s", "drive": "d", "rfin": "r"}, {}, drop=("xlg",), path=CASE_FIXTURE)
    assert [line.split()[0] for line in lines] == ["rfeed_b", "cpad_in_b", "xamplifier_b"]


def test_fixture_copy_fails_on_an_element_it_lacks():
    with pytest.raises(DesignError):
        match.fixture_copy("a", CASE_NODES, {}, drop=("xlt",), path=CASE_FIXTURE)


def test_fixture_copy_fails_on_wrong_ports():
    with pytest.raises(DesignError):
        match.fixture_copy("a", {"supply": "s", "rfin": "r"}, {}, path=CASE_FIXTURE)


def test_fixture_copy_fails_on_an_element_of_unknown_kind(tmp_path):
    path = tmp_path / "fixture.spice"
    path.write_text(".subckt fixture a\nd1 a 0 diode\n.ends fixture\n")
    with pytest.raises(DesignError):
        match.fixture_copy("a", {"a": "a"}, {}, path=path)


# centring over the corners

def test_output_margin_takes_the_worst_corner_either_way():
    gain_short = {"tt": {"s21_db": 14.0, "s22_db": -15.0}, "ff_hot": {"s21_db": 11.0, "s22_db": -14.0}}
    assert match.output_margin(gain_short) == pytest.approx(1.0)
    assert match.output_margin(dict(reversed(gain_short.items()))) == pytest.approx(1.0)
    # an output match 2 dB short of its target outweighs 4 dB of spare gain
    match_short = {"tt": {"s21_db": 14.0, "s22_db": -8.0}, "ff_hot": {"s21_db": 13.0, "s22_db": -12.0}}
    assert match.output_margin(match_short) == pytest.approx(-2.0)


def test_input_margin_takes_the_worst_corner_either_way():
    figures = {"tt": {"s11_max_db": -25.0}, "ss_cold": {"s11_max_db": -17.0}}
    assert match.input_margin(figures) == pytest.approx(2.0)
    assert match.input_margin(dict(reversed(figures.items()))) == pytest.approx(2.0)


def test_kit_header_of_a_fast_hot_corner():
    corner = {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 85, "res": "low", "cap": "low"}
    header = match.kit_header(corner)
    assert "parameters_fet_ff.spice" in header
    assert "parameters_res_low.spice" in header and "parameters_cap_low.spice" in header
    assert "rescap/res_low__cap_low__lin.spice" in header
    assert ".temp 85" in header and ".param vdd=1.98" in header
    assert "_tt" not in header and "nom" not in header


def test_kit_header_of_the_typical_corner_takes_nominal_passives():
    header = match.kit_header()
    assert "parameters_res_nom.spice" in header and "res_typical__cap_typical.spice" in header


def test_kit_header_fails_on_a_process_the_kit_lacks():
    with pytest.raises(DesignError, match="missing"):
        match.kit_header({"name": "xx", "process": "xx", "vdd": 1.8, "temp": 27})


def test_sign_off_corners_are_the_locked_four():
    assert [corner["name"] for corner in match.sign_off_corners()] == ["tt", "ss_hot", "ss_cold", "ff_hot"]


def test_sign_off_corners_fail_without_the_file(tmp_path):
    with pytest.raises(DesignError, match="no corners"):
        match.sign_off_corners(tmp_path / "missing.toml")
