import math
import re
from pathlib import Path

import numpy as np
import pytest

from lna import model
from lna.project import DesignError

OMEGA = 2 * math.pi * 2.44e9
KNOWN = {"c_gs": 330e-15, "c_gx": 27e-15, "c_gd": 2e-15, "c_g": 25e-15, "c_s": 15e-15, "c_sx": 35e-15,
         "c_sd": 1e-15, "c_x": 500e-15, "c_xd": 36e-15, "c_d": 40e-15,
         "gm1": 47e-3, "gmb1": 6e-3, "gds1": 2e-3, "gm2": 48e-3, "gds2": 0.3e-3,
         "c_m1": 90e-15, "c_mb1": 20e-15, "c_m2": 80e-15}


def known_admittance(r_mirror=120.0, c_mirror=3e-12):
    """The probed ports' matrix of a known core, with the mirror's node on its own."""
    y = np.zeros((5, 5), complex)
    y[:4, :4] = model.model_admittance(KNOWN, OMEGA)
    y[4, 4] = 1 / r_mirror + 1j * OMEGA * c_mirror
    return y


def test_core_parameters_read_back_a_known_core():
    values = model.core_parameters(known_admittance(), OMEGA)
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, rel=1e-9, abs=1e-21)
    assert values["r_mirror"] == pytest.approx(120.0)
    assert values["c_mirror"] == pytest.approx(3e-12)


def test_core_parameters_keep_the_cascode_gain_apart_from_its_phase():
    # a lagging cascode transconductance adds a susceptance to Y(d, x) only, never to Y(x, d)
    y = known_admittance()
    x, d = 2, 3
    y[d, x] += 1j * 0.01 * KNOWN["gm2"]
    y[x, x] -= 1j * 0.01 * KNOWN["gm2"]
    values = model.core_parameters(y, OMEGA)
    assert values["c_xd"] == pytest.approx(KNOWN["c_xd"], rel=1e-9)
    assert values["gm2"] == pytest.approx(KNOWN["gm2"], rel=1e-9)
    assert values["c_m2"] == pytest.approx(KNOWN["c_m2"] + 0.01 * KNOWN["gm2"] / OMEGA, rel=1e-9)
    assert values["c_x"] == pytest.approx(KNOWN["c_x"], rel=1e-9)


def test_core_parameters_read_a_delayed_input_transconductance_as_its_transcapacitance():
    # gm1 and gmb1 delayed by 2 ps: I(x) = (gm1 Vgs - gmb1 Vs) exp(-jw 2 ps), drawn from s
    known = KNOWN | {"c_m1": 0.0, "c_mb1": 0.0}
    y = np.zeros((5, 5), complex)
    y[:4, :4] = model.model_admittance(known, OMEGA)
    y[4, 4] = 1 / 120.0
    g, s, x = 0, 1, 2
    lag = np.exp(-1j * OMEGA * 2e-12) - 1
    for row, sign in ((x, 1), (s, -1)):
        y[row, g] += sign * KNOWN["gm1"] * lag
        y[row, s] -= sign * (KNOWN["gm1"] + KNOWN["gmb1"]) * lag
    values = model.core_parameters(y, OMEGA)
    assert values["c_m1"] == pytest.approx(KNOWN["gm1"] * 2e-12, rel=0.01)
    assert values["c_mb1"] == pytest.approx(KNOWN["gmb1"] * 2e-12, rel=0.01)
    assert values["c_gx"] == pytest.approx(KNOWN["c_gx"], rel=1e-9)
    assert values["c_s"] == pytest.approx(KNOWN["c_s"], rel=0.01)


def test_core_parameters_fail_on_a_negative_transconductance():
    y = known_admittance()
    y[2, 0] = -y[2, 0]
    with pytest.raises(DesignError):
        model.core_parameters(y, OMEGA)


def test_noise_factors_of_a_known_current():
    y = known_admittance()
    kelvin = 300.0
    four_kt = 4 * model.BOLTZMANN * kelvin
    division = abs(1 / model.SENSE_OHMS + y[2, 2]) ** 2
    groups = {"m1": 1.5 * four_kt * KNOWN["gm1"] / division, "m2": 1.2 * four_kt * KNOWN["gm2"] / division}
    factors = model.noise_factors(groups, y, KNOWN, kelvin)
    assert factors["gamma1"] == pytest.approx(1.5)
    assert factors["gamma2"] == pytest.approx(1.2)


def test_s21_error_is_a_magnitude_in_both_orders():
    low, high = 10 ** (12.0 / 20), 10 ** (14.5 / 20) * 1j
    assert model.s21_error_db(low, high) == pytest.approx(2.5)
    assert model.s21_error_db(high, low) == pytest.approx(2.5)


def test_probe_netlist_makes_the_inner_node_a_port(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lna_core g s d vss\nX0 x g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
                    "X1 d vss x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends\n")
    probe = model.probe_netlist(path)
    assert probe.splitlines()[0] == ".subckt lna_core_probe g s d vss x"
    assert "X1 d vss x vss" in probe


def test_probe_netlist_fails_without_the_node(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lna_core g s d vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n.ends\n")
    with pytest.raises(DesignError):
        model.probe_netlist(path)
    with pytest.raises(DesignError):
        model.probe_netlist(path, cell="lna_other")


def test_macro_elements_of_the_committed_macro():
    elements = model.macro_elements()
    model.check_topology(elements)
    assert model.element_nodes(elements["xrb"]) == ["iref", "g"]
    assert model.device_nodes(elements["xrb"]) == ["iref", "g", "vss"]
    assert model.device_nodes(elements["xrdamp"]) == ["vdd", "damp"]
    assert model.device_part(elements["xcblk"])[0] == "sky130_fd_pr__cap_mim_m3_1"
    assert model.device_part(elements["xcdamp"])[-1] == "m=33"


def test_macro_elements_fail_on_an_element_the_model_lacks(tmp_path):
    text = model.MACRO.read_text().replace(".ends lna", "cextra ld vss 10f\n.ends lna")
    path = tmp_path / "lna.spice"
    path.write_text(text)
    with pytest.raises(DesignError, match="cextra"):
        model.macro_elements(path)


def test_check_topology_fails_on_a_moved_resistor():
    elements = model.macro_elements()
    elements["xrd"] = ["xrd", "ld", "vss", "vss", "sky130_fd_pr__res_high_po_1p41", "l=4.9"]
    with pytest.raises(DesignError, match="xrd"):
        model.check_topology(elements)


def test_main_fails_without_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 2


def test_bias_vectors_follow_the_core_through_the_macro_to_the_fixture(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lna_core g s d vcas iref en vdd vss\n.ends\n"
                    ".subckt lna rfin lg ls ld rfout en iref vdd vss\n.ends\n")
    vectors = model.bias_vectors(model.macro_elements(), path)
    assert vectors == {"g": "v(xfixture_op.xlna.g)", "s": "v(xfixture_op.ls)", "d": "v(xfixture_op.ld)",
                       "iref": "v(xfixture_op.iref)", "vdd": "v(xfixture_op.vdd)"}


def test_bias_vectors_fail_on_a_core_without_its_supply(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lna_core g s d vcas iref en supply vss\n.ends\n")
    with pytest.raises(DesignError, match="vdd"):
        model.bias_vectors(model.macro_elements(), path)


WIRING = Path(__file__).parent / "cases" / "wiring"
TOY_INSTANCES = [["xleaf", "in", "mid", "vss", "toy_leaf"]]
# the toy leaf's bench holds a and its inner net n, but not b, which the macro feeds like a supply
TOY_LEAF_NETS = {"toy_leaf": ("a", "n")}
TOY_TABLES = {"signal": {"in": "c_in_wire", "out": "c_out_wire", "xleaf_n": "c_n"},
              "quiet": {"mid": "c_mid_wire"},
              "couplings": {frozenset({"in", "out"}): "c_block_wire", frozenset({"in", "xleaf_n"}): "c_in_n"}}


def toy_wiring(flat=WIRING / "flat.spice", leaf=WIRING / "leaf.spice", instances=TOY_INSTANCES):
    return model.macro_wiring(flat, leaf, instances, cell="toy", leaf_nets=TOY_LEAF_NETS)


def test_pair_capacitance_sums_every_capacitor_between_two_nets():
    pairs = model.pair_capacitance(WIRING / "leaf.spice", "toy_leaf")
    assert pairs == pytest.approx({frozenset({"a", "n"}): 10e-15, frozenset({"a", "vss"}): 20e-15,
                                   frozenset({"b", "vss"}): 5e-15, frozenset({"a", "b"}): 2e-15,
                                   frozenset({"n", "vss"}): 3e-15}, abs=1e-21)


def test_macro_wiring_takes_the_leaf_off_where_its_bench_holds_it():
    wiring = {tuple(sorted(pair)): value for pair, value in toy_wiring().items()}
    assert wiring == pytest.approx({("in", "xleaf_n"): 0.0, ("in", "vss"): 12e-15, ("mid", "vss"): 9e-15,
                                    ("in", "mid"): 1e-15, ("vss", "xleaf_n"): 0.0, ("in", "out"): 50e-15,
                                    ("out", "vss"): 6e-15, ("out", "xleaf_n"): 0.3e-15}, abs=1e-21)


def test_wiring_parameters_of_the_toy():
    # Counting the leaf twice leaves in below zero, counting it not at all gives in 35 fF and n 3.3 fF, and
    # grounding the 50 fF beside the mim gives in 63 fF and out 56.3 fF.
    parameters = model.wiring_parameters(toy_wiring(), **TOY_TABLES)
    assert parameters == pytest.approx({"c_in_wire": 13e-15, "c_out_wire": 6.3e-15, "c_n": 0.3e-15,
                                        "c_mid_wire": 10e-15, "c_block_wire": 50e-15, "c_in_n": 0.0}, abs=1e-21)


def test_wiring_parameters_fail_on_a_leaf_counted_twice():
    with pytest.raises(DesignError, match="c_in_wire"):
        model.wiring_parameters(toy_wiring(instances=TOY_INSTANCES * 2), **TOY_TABLES)


def test_wiring_parameters_never_ground_a_coupling_between_signal_nets():
    tables = TOY_TABLES | {"couplings": {frozenset({"in", "xleaf_n"}): "c_in_n"}}
    with pytest.raises(DesignError, match="in and out"):
        model.wiring_parameters(toy_wiring(), **tables)


def test_wiring_parameters_fail_on_a_net_the_macro_lacks():
    tables = TOY_TABLES | {"quiet": {"mid": "c_mid_wire", "supply": "c_supply_wire"}}
    with pytest.raises(DesignError, match="supply"):
        model.wiring_parameters(toy_wiring(), **tables)


def test_macro_wiring_fails_on_a_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(DesignError):
        toy_wiring(flat=tmp_path / "none.spice")
    with pytest.raises(DesignError):
        toy_wiring(leaf=tmp_path / "none.spice")
    with pytest.raises(DesignError):
        toy_wiring(instances=[["xleaf", "in", "mid", "toy_leaf"]])
    text = (WIRING / "flat.spice").read_text()
    for garbled in (text.replace("Cw8 out vss 6f", "Cw8 out vss"), text.replace("6f", "six"),
                    text.replace(".ends toy", "")):
        path = tmp_path / "flat.spice"
        path.write_text(garbled)
        with pytest.raises(DesignError):
            toy_wiring(flat=path)


def test_wiring_parameters_fail_when_the_leaf_holds_more_than_the_macro(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text((WIRING / "flat.spice").read_text().replace("Cw1 in vss 2e-14", "Cw1 in vss 2e-15"))
    with pytest.raises(DesignError, match="c_in_wire"):
        model.wiring_parameters(toy_wiring(flat=path), **TOY_TABLES)


def test_every_parameter_of_the_passives_and_the_wiring_is_one_of_the_model():
    text = (model.ROOT / "model" / "lna.va").read_text()
    declared = set(re.findall(r"(?m)^parameter real (\w+)", text))
    parameters = {parameter for parameter, _ in model.PASSIVES.values()}
    parameters |= {*model.SIGNAL_WIRING.values(), *model.QUIET_WIRING.values(), *model.COUPLINGS.values()}
    assert parameters <= declared
