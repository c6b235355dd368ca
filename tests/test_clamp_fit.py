import math
import struct

import numpy as np
import pytest

from lna import clamp_fit, match
from lna.clamp_fit import FitError
from lna.project import ROOT

KNOWN = {"wire": 20e-15, "overlap": 40e-15, "drain": 0.5, "body": 3.0, "cj0": 100e-15, "potential": 0.7, "grading": 0.45}


def known_sweeps(drain=KNOWN["drain"], body=KNOWN["body"]):
    """Admittance of a known network on the sweep grid, with channel charge added below 0 V."""
    frequency = clamp_fit.sweep_frequencies()
    biases = clamp_fit.bias_points(1.8)
    cj = clamp_fit.junction_capacitance(biases, KNOWN["cj0"], KNOWN["potential"], KNOWN["grading"])
    gate = KNOWN["overlap"] + np.where(biases < 0, -biases * 50e-15, 0.0)
    gj = 1e-10 * np.exp(-biases / 0.04)
    omega = 2 * np.pi * frequency
    admittance = np.array([clamp_fit.network_admittance(omega, KNOWN["wire"], g, drain, body, c, conductance)
                           for g, c, conductance in zip(gate, cj, gj)])
    return frequency, biases, admittance, gj


def write_raw(path, frequency, values, points=None, flags="complex"):
    """A binary ngspice raw file holding one complex vector against frequency."""
    points = len(frequency) if points is None else points
    header = (f"Title: test\nDate: now\nPlotname: AC Analysis\nFlags: {flags}\nNo. Variables: 2\n"
              f"No. Points: {points}\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tadmittance\tcurrent\nBinary:\n")
    body = b"".join(struct.pack("<4d", f, 0.0, v.real, v.imag) for f, v in zip(frequency, values))
    path.write_bytes(header.encode() + body)


def test_network_at_low_frequency_is_the_reference_capacitor():
    """A 400 um clamp of A Study on AC Modeling of the ESD Protection Devices, Section III.

    Its network (CJD 1.308 pF, RSUB 250 ohm, CGD 24 fF, RP 1.74 Mohm) reduces at low
    frequency to the capacitor-only model of the same section, 1.332 pF, and loses far more at
    2.4 GHz, where omega RSUB CJD is near 5.
    """
    omega = 2 * np.pi * np.array([1e6, 2.4e9])
    admittance = clamp_fit.network_admittance(omega, 0.0, 24e-15, 0.0, 250.0, 1.308e-12, 1 / 1.74e6)
    assert admittance[0].imag / omega[0] == pytest.approx(1.332e-12, rel=1e-4)
    # G = w^2 CJD^2 RSUB / (1 + (w RSUB CJD)^2) = 3.84 mS, with 0.6 uS of RP beside it
    assert admittance[1].real == pytest.approx(3.84e-3, rel=1e-2)


def test_fit_recovers_known_network():
    frequency, biases, admittance, gj = known_sweeps()
    network, residuals = clamp_fit.fit_network(frequency, biases, admittance, KNOWN["wire"])
    assert network.overlap == pytest.approx(KNOWN["overlap"], rel=1e-3)
    assert network.drain_resistance == pytest.approx(KNOWN["drain"], rel=1e-3)
    assert network.body_resistance == pytest.approx(KNOWN["body"], rel=1e-3)
    assert network.cj0 == pytest.approx(KNOWN["cj0"], rel=1e-3)
    assert network.potential == pytest.approx(KNOWN["potential"], rel=1e-2)
    assert network.grading == pytest.approx(KNOWN["grading"], rel=1e-2)
    assert network.gate_capacitance(-0.2) == pytest.approx(50e-15, rel=1e-3)
    assert network.junction_conductance(-0.2) == pytest.approx(gj[0], rel=1e-2)
    assert network.capacitance(1.8) == pytest.approx(
        KNOWN["wire"] + KNOWN["overlap"] + KNOWN["cj0"] * (1 + 1.8 / 0.7) ** -0.45, rel=1e-3)
    assert all(value < 0.01 for value in residuals.values())


def test_fit_keeps_drain_and_body_resistance_apart():
    frequency, biases, admittance, _ = known_sweeps(drain=3.0, body=0.5)
    network, _ = clamp_fit.fit_network(frequency, biases, admittance, KNOWN["wire"])
    assert network.drain_resistance == pytest.approx(3.0, rel=1e-3)
    assert network.body_resistance == pytest.approx(0.5, rel=1e-3)


def test_wrong_wire_load_moves_the_overlap_only():
    frequency, biases, admittance, _ = known_sweeps()
    network, _ = clamp_fit.fit_network(frequency, biases, admittance, 2 * KNOWN["wire"])
    assert network.overlap == pytest.approx(KNOWN["overlap"] - KNOWN["wire"], rel=2e-2)


def test_fit_fails_on_a_missing_bias():
    frequency, biases, admittance, _ = known_sweeps()
    with pytest.raises(FitError):
        clamp_fit.fit_network(frequency, biases, admittance[:-1], KNOWN["wire"])


def test_fit_fails_on_nan():
    frequency, biases, admittance, _ = known_sweeps()
    admittance[5, 10] = complex(math.nan, 0)
    with pytest.raises(FitError):
        clamp_fit.fit_network(frequency, biases, admittance, KNOWN["wire"])


def test_fit_fails_when_bias_never_reached_the_pad():
    frequency, biases, admittance, _ = known_sweeps()
    flat = np.repeat(admittance[biases == 0.2], len(biases), axis=0)
    with pytest.raises(FitError):
        clamp_fit.fit_network(frequency, biases, flat, KNOWN["wire"])


def test_check_rejects_a_poor_fit():
    frequency, biases, admittance, _ = known_sweeps()
    network, residuals = clamp_fit.fit_network(frequency, biases, admittance, KNOWN["wire"])
    with pytest.raises(FitError):
        clamp_fit.check_network(network, residuals | {"residual_pct": 1.5})


def test_read_sweeps_fails_on_a_short_sweep(tmp_path):
    frequency = clamp_fit.sweep_frequencies()[:-3]
    write_raw(tmp_path / clamp_fit.sweep_name(0), frequency, np.ones(len(frequency)) * (1 + 1j))
    with pytest.raises(FitError):
        clamp_fit.read_sweeps(tmp_path, [0.0])


def test_wire_capacitance_counts_pad_capacitors_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other pad vss\nc1 pad vss 1p\n.ends\n"
                       ".subckt lna_clamp pad vss\nxm1 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18\n"
                       "cwire pad vss 25f\nc2 vss PAD\n+ 1.5e-15\nc3 a vss 7f\n.ends lna_clamp\n")
    assert clamp_fit.wire_capacitance(netlist) == pytest.approx(26.5e-15)


def test_wire_capacitance_fails_without_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other pad vss\n.ends\n")
    with pytest.raises(FitError):
        clamp_fit.wire_capacitance(netlist)


def test_s11_minimum_of_a_series_resonator():
    # 50 ohm in series with 10 nH and the capacitance that resonates it at 2.4312 GHz
    frequency = np.linspace(2.0e9, 3.0e9, 1001)
    omega = 2 * np.pi * frequency
    capacitance = 1 / ((2 * np.pi * 2.4312e9) ** 2 * 10e-9)
    impedance = 50 + 1j * (omega * 10e-9 - 1 / (omega * capacitance))
    s11 = (impedance - 50) / (impedance + 50)
    assert clamp_fit.s11_minimum(frequency, s11) == pytest.approx(2.4312e9, abs=2e4)


def test_s11_minimum_fails_at_the_edge():
    frequency = np.linspace(2.0e9, 3.0e9, 101)
    with pytest.raises(FitError):
        clamp_fit.s11_minimum(frequency, np.linspace(0.9, 0.1, 101))


def input_s11(frequency, capacitance, parameters, pad=100e-15):
    """S11 of the matched input computed by hand: the pad and a capacitor across the source, then Lg and the load."""
    omega = 2 * np.pi * np.asarray(frequency, float)
    lg = parameters["lg_value"]
    inductor = 1j * omega * lg + 2 * np.pi * 2.44e9 * lg / 10
    load = parameters["lg_load_r"] + 1j * omega * parameters["lg_load_l"] + 1 / (1j * omega * parameters["lg_load_c"])
    impedance = 1 / (1j * omega * (pad + capacitance) + 1 / (inductor + load))
    return (impedance - 50) / (impedance + 50)


def test_fixed_capacitors_move_the_s11_minimum_as_computed_by_hand(tmp_path):
    """A stand-in clamp cell of 183.3 fF, against fixed capacitors of 183.3, 150 and 90 fF."""
    parameters = {"lg_value": 7.737e-9, "lg_load_r": 35.89, "lg_load_l": 0.186e-9, "lg_load_c": 586.3e-15}
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt lna_clamp pad vss\ncclamp pad vss 183.3f\n.ends lna_clamp\n")
    capacitors = {"fixed": 183.3e-15, "tt": 150e-15, "junction": 90e-15}
    minima = clamp_fit.s11_minima([cell, ROOT / "spice" / "inductor.spice"], parameters, capacitors, tmp_path)

    fine = np.linspace(2.0e9, 3.0e9, 1_000_001)
    expected = {name: fine[np.argmin(np.abs(input_s11(fine, value, parameters)))] for name, value in capacitors.items()}
    expected["below"] = expected["above"] = expected["fixed"]
    for name, frequency in expected.items():
        assert minima[name] == pytest.approx(frequency, abs=20e3), name

    # about -12 and -35 MHz by hand, far enough apart that swapped copies fail
    assert minima["tt"] - minima["fixed"] == pytest.approx(-12.17e6, abs=0.1e6)
    assert minima["junction"] - minima["fixed"] == pytest.approx(-34.66e6, abs=0.1e6)


def test_shift_deck_fails_on_a_capacitor_in_the_wrong_unit(tmp_path):
    parameters = {"lg_value": 7.737e-9, "lg_load_r": 35.89, "lg_load_l": 0.186e-9, "lg_load_c": 586.3e-15}
    with pytest.raises(FitError, match="tt"):
        clamp_fit.shift_deck([], parameters, {"fixed": 183.3e-15, "tt": 183.3}, tmp_path)


def test_clamp_cell_fits_at_tt(tmp_path):
    """A short ngspice run of the real cell: the fit holds and the clamp stays inside its 300 fF budget."""
    netlist = ROOT / "spice" / "lna_clamp.spice"
    (tmp_path / "header.spice").write_text(match.kit_header())
    network, residuals, low_frequency = clamp_fit.sweep_and_fit([tmp_path / "header.spice", netlist], netlist, 1.8,
                                                                tmp_path)
    assert residuals["residual_pct"] < clamp_fit.RESIDUAL_LIMITS_PCT["residual_pct"]
    assert 100e-15 < network.capacitance(0.0) < 300e-15
    assert network.capacitance(0.0) == pytest.approx(float(np.interp(0.0, network.biases, low_frequency)), rel=1e-3)
