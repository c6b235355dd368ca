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


# the same core in low gain, a quarter of the cascode into d and the rest into vdd
KNOWN_LOW = KNOWN | {"gm2": 12e-3, "gds2": 0.6e-3, "c_m2": 20e-15, "c_xd": 1e-15, "c_x": 510e-15,
                     "gm3": 36e-3, "gds3": 2.4e-3, "c_m3": 60e-15}


def known_admittance(r_mirror=120.0, c_mirror=3e-12, known=KNOWN, low_gain=False):
    """The probed ports' matrix of a known core, with the mirror's node and vdd each on its own."""
    y = np.zeros((6, 6), complex)
    y[:4, :4] = model.model_admittance(known, OMEGA, low_gain)
    y[4, 4] = 1 / r_mirror + 1j * OMEGA * c_mirror
    y[5, 5] = 0.4e-3 + 1j * OMEGA * 180e-15
    if low_gain:
        x, vdd = 2, 5
        y[vdd, x] = -(known["gm3"] + known["gds3"]) + 1j * OMEGA * known["c_m3"]
        y[x, vdd] = -known["gds3"]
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
    y = known_admittance(known=KNOWN | {"c_m1": 0.0, "c_mb1": 0.0})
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


def test_core_parameters_read_back_a_known_core_in_low_gain():
    values = model.core_parameters(known_admittance(known=KNOWN_LOW, low_gain=True), OMEGA, low_gain=True)
    for name, value in KNOWN_LOW.items():
        assert values[name] == pytest.approx(value, rel=1e-9, abs=1e-21)


def test_low_gain_share_of_a_known_core():
    # (12 + 0.6) mS into d against (36 + 2.4) mS into vdd
    share = model.low_gain_share(known_admittance(known=KNOWN_LOW, low_gain=True))
    assert share == pytest.approx(12.6 / 51.0, rel=1e-3)
    assert model.low_gain_share(known_admittance()) == pytest.approx(1.0, abs=1e-3)


def test_low_gain_reading_fails_without_the_vdd_port():
    y = known_admittance(known=KNOWN_LOW, low_gain=True)[:5, :5]
    with pytest.raises(DesignError, match="vdd"):
        model.low_gain_share(y)
    with pytest.raises(DesignError, match="vdd"):
        model.core_parameters(y, OMEGA, low_gain=True)


def test_mode_parameters_take_the_cascode_from_each_mode_and_m3_from_low_gain():
    parameters = model.mode_parameters(KNOWN | {"gamma2": 1.2}, KNOWN_LOW | {"gamma2": 1.3, "gamma3": 1.4})
    assert parameters["gm2"] == KNOWN["gm2"]
    assert parameters["gm2_low"] == KNOWN_LOW["gm2"]
    assert parameters["c_x_low"] == KNOWN_LOW["c_x"]
    assert parameters["gamma2_low"] == 1.3
    assert parameters["gm3"] == KNOWN_LOW["gm3"]
    assert parameters["gamma3"] == 1.4
    assert parameters["gm1"] == KNOWN["gm1"]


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


def test_noise_factors_of_the_dump_cascode_in_low_gain():
    y = known_admittance(known=KNOWN_LOW, low_gain=True)
    kelvin = 300.0
    four_kt = 4 * model.BOLTZMANN * kelvin
    division = abs(1 / model.SENSE_OHMS + y[2, 2]) ** 2
    groups = {name: 1.3 * four_kt * KNOWN_LOW[gm] / division for name, gm in (("m1", "gm1"), ("m2", "gm2"),
                                                                                ("m3", "gm3"))}
    factors = model.noise_factors(groups, y, KNOWN_LOW, kelvin, low_gain=True)
    assert factors == pytest.approx({"gamma1": 1.3, "gamma2": 1.3, "gamma3": 1.3})


def committed_probe():
    return model.probe_netlist(model.ROOT / "spice" / "lna_core.spice")


def test_channel_groups_of_the_committed_core():
    groups = model.channel_groups(committed_probe())
    assert groups["xm1"] == "m1"
    assert groups["xm2a"] == groups["xm2b"] == "m2"
    assert groups["xm3"] == "m3"
    assert groups["xmb"] is None


def test_noise_groups_fail_without_the_dump_cascode_in_low_gain():
    roles = model.channel_groups(committed_probe())
    columns = {f"onoise.m.xcore_n.{name}.msky130_fd_pr__nfet_01v8": np.array([1e-11]) for name in ("xm1", "xm2a")}
    groups = model.noise_groups(columns, roles, "xcore_n")
    assert groups == pytest.approx({"m1": 1e-22, "m2": 1e-22})
    with pytest.raises(DesignError, match="M3"):
        model.noise_groups(columns, roles, "xcore_n", low_gain=True)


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


CORE_PORTS = ".subckt lna_core g s d vcas vcash vcasl iref en gain vdd vss\n.ends\n"
MACRO_PORTS = ".subckt lna rfin lg ls ld rfout en gain iref vdd vss\n.ends\n"


def test_bias_vectors_follow_the_core_through_the_macro_to_the_fixture(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE_PORTS + MACRO_PORTS)
    vectors = model.bias_vectors(model.macro_elements(), path)
    assert vectors == {"g": "v(xfixture_op.xlna.g)", "s": "v(xfixture_op.ls)", "d": "v(xfixture_op.ld)",
                       "iref": "v(xfixture_op.iref)", "vdd": "v(xfixture_op.vdd)"}


def test_bias_vectors_fail_on_a_core_without_its_supply(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE_PORTS.replace(" vdd ", " supply ") + MACRO_PORTS)
    with pytest.raises(DesignError, match="vdd"):
        model.bias_vectors(model.macro_elements(), path)


def test_core_bench_gives_every_port_of_the_committed_core_a_place(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE_PORTS + MACRO_PORTS)
    elements = model.macro_elements()
    bias = dict.fromkeys(model.BIASED_PORTS, 0.5)
    high = model.core_bench(elements, path, bias, low_gain=False)
    low = model.core_bench(elements, path, bias, low_gain=True)
    assert {name: port for name, (port, _) in high.mims.items()} == {"xcbias": "iref", "xccas": "vcas",
                                                                    "xccash": "vcash", "xccasl": "vcasl"}
    assert high.mims["xccash"][1][-1] == "m=3"
    assert high.pins == {"en": (1000.0, "{vdd}"), "gain": (1000.0, "{vdd}")}
    assert low.pins == {"en": (1000.0, "{vdd}"), "gain": (1000.0, "0")}
    lines = model.core_copy("c", low, "x")
    assert "xcore_c g_c s_c d_c vcas_c vcash_c vcasl_c iref_c en_c gain_c vdd_c 0 x_c lna_core_probe" in lines
    assert "rpin_gain_c pin_gain_c gain_c 1000" in lines
    assert "vport_x_c drive_x_c 0 dc 0 ac 1" in lines


def test_core_bench_fails_on_a_port_without_a_place(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE_PORTS.replace(" gain ", " gain trim ") + MACRO_PORTS)
    elements = model.macro_elements()
    elements["xcore"] = elements["xcore"][:-4] + ["trim"] + elements["xcore"][-4:]
    with pytest.raises(DesignError, match="trim"):
        model.core_bench(elements, path, {})


def test_core_bench_fails_without_the_fixture_feed_of_gain(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE_PORTS + MACRO_PORTS)
    fixture = tmp_path / "fixture.spice"
    fixture.write_text(model.FIXTURE.read_text().replace("rgain gain_drive gain 1k", ""))
    with pytest.raises(DesignError, match="gain"):
        model.core_bench(model.macro_elements(), path, {}, fixture_path=fixture)


def test_macro_elements_fail_without_the_mim_of_the_dump_cascode(tmp_path):
    macro = tmp_path / "lna.spice"
    macro.write_text(model.MACRO.read_text().replace("xccasl vcasl vss", "* xccasl vcasl vss"))
    with pytest.raises(DesignError, match="xccasl"):
        model.macro_elements(macro)


def test_model_subcircuit_sets_the_mode():
    lines = model.model_subcircuit({"gm2": 0.05}, low_gain=True)
    assert lines[0] == ".model lna_small_signal lna_model gm2=0.05"
    assert lines[1] == ".subckt lna rfin lg ls ld rfout en gain iref vdd vss"
    assert lines[2].endswith(" low_gain=1")
    assert model.model_subcircuit({}, low_gain=False)[2].endswith(" low_gain=0")


WIRING = Path(__file__).parent / "cases" / "wiring"
TOY_INSTANCES = [["xleaf", "in", "mid", "gate", "vss", "toy_leaf"]]
# The toy leaf's bench holds a and its inner net n, but not b, which the macro feeds like a supply, nor the gate c,
# which the macro holds at ac ground with a mim.
TOY_LEAF_NETS = {"toy_leaf": ("a", "n")}
TOY_TABLES = {"signal": {"in": "c_in_wire", "out": "c_out_wire", "xleaf_n": "c_n"},
              "quiet": {"mid": "c_mid_wire"},
              "couplings": {frozenset({"in", "out"}): "c_block_wire", frozenset({"in", "xleaf_n"}): "c_in_n"},
              "held": ("vss", "gate"), "leaves": ("xleaf",)}


def toy_wiring(flat=WIRING / "flat.spice", leaf=WIRING / "leaf.spice", instances=TOY_INSTANCES):
    return model.macro_wiring(flat, leaf, instances, cell="toy", leaf_nets=TOY_LEAF_NETS)


def test_pair_capacitance_sums_every_capacitor_between_two_nets():
    pairs = model.pair_capacitance(WIRING / "leaf.spice", "toy_leaf")
    assert pairs == pytest.approx({frozenset({"a", "n"}): 10e-15, frozenset({"a", "vss"}): 20e-15,
                                   frozenset({"b", "vss"}): 5e-15, frozenset({"a", "b"}): 2e-15,
                                   frozenset({"n", "vss"}): 3e-15, frozenset({"a", "c"}): 1e-15,
                                   frozenset({"c", "vss"}): 4e-15}, abs=1e-21)


def test_macro_wiring_takes_the_leaf_off_where_its_bench_holds_it():
    wiring = {tuple(sorted(pair)): value for pair, value in toy_wiring().items()}
    assert wiring == pytest.approx({("in", "xleaf_n"): 0.0, ("in", "vss"): 12e-15, ("mid", "vss"): 9e-15,
                                    ("in", "mid"): 1e-15, ("vss", "xleaf_n"): 0.0, ("in", "out"): 50e-15,
                                    ("out", "vss"): 6e-15, ("out", "xleaf_n"): 0.3e-15, ("gate", "in"): 0.4e-15,
                                    ("gate", "vss"): 6e-15}, abs=1e-21)


def test_wiring_parameters_of_the_toy():
    # Counting the leaf twice leaves in below zero, counting it not at all gives in 36.4 fF and n 3.3 fF, and
    # grounding the 50 fF beside the mim gives in 63.4 fF and out 56.3 fF. The gate's 6 fF to vss is on no net of
    # the model.
    parameters = model.wiring_parameters(toy_wiring(), **TOY_TABLES)
    assert parameters == pytest.approx({"c_in_wire": 13.4e-15, "c_out_wire": 6.3e-15, "c_n": 0.3e-15,
                                        "c_mid_wire": 10e-15, "c_block_wire": 50e-15, "c_in_n": 0.0}, abs=1e-21)


def test_wiring_parameters_fail_on_a_leaf_counted_twice():
    with pytest.raises(DesignError, match="c_in_wire"):
        model.wiring_parameters(toy_wiring(instances=TOY_INSTANCES * 2), **TOY_TABLES)


def test_wiring_parameters_never_ground_a_coupling_between_signal_nets():
    tables = TOY_TABLES | {"couplings": {frozenset({"in", "xleaf_n"}): "c_in_n"}}
    with pytest.raises(DesignError, match="in and out"):
        model.wiring_parameters(toy_wiring(), **tables)


def test_wiring_parameters_fail_on_a_net_in_no_table():
    with pytest.raises(DesignError, match="gate"):
        model.wiring_parameters(toy_wiring(), **TOY_TABLES | {"held": ("vss",)})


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
        toy_wiring(instances=[["xleaf", "in", "mid", "vss", "toy_leaf"]])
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


def test_every_parameter_of_both_modes_is_one_of_the_model():
    text = (model.ROOT / "model" / "lna.va").read_text()
    declared = set(re.findall(r"(?m)^parameter real (\w+)", text))
    parameters = {*model.MODE_PARAMETERS, *(f"{name}_low" for name in model.MODE_PARAMETERS), *model.DUMP_PARAMETERS}
    assert parameters <= declared
    assert re.search(r'(?m)^\(\*type="instance"\*\) parameter integer low_gain = 0 from \[0:1\];', text)
