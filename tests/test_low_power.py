import math

import numpy as np
import pytest

from lna import low_power
from lna.project import DesignError
from test_clamp_fit import write_raw
from test_measure import CASES

BOLTZMANN = 1.380649e-23


def figures(s21_db=12.0, s11_max_db=-15.0, nf_db=3.0):
    return {"s21_db": s21_db, "s11_max_db": s11_max_db, "nf_db": nf_db}


# search

def test_least_passing_point():
    table = {300: figures(), 275: figures(11.0), 250: figures(10.2), 225: figures(9.8), 200: figures(9.1)}
    assert low_power.least_passing(table) == (250, False)


def test_grid_where_the_nominal_fails():
    table = {300: figures(nf_db=5.2), 275: figures(), 250: figures()}
    with pytest.raises(DesignError, match="300 uA"):
        low_power.least_passing(table)


def test_a_pass_below_a_failure_is_not_taken():
    table = {300: figures(), 275: figures(), 250: figures(s11_max_db=-7.5), 225: figures(), 200: figures()}
    assert low_power.least_passing(table) == (275, False)


def test_grid_that_passes_to_its_end():
    table = {reference: figures() for reference in low_power.reference_grid()}
    assert low_power.least_passing(table) == (25, True)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_figures_in_either_order(order):
    rows = [(300, figures(14.5, -25.2, 2.2)), (275, figures(13.1, -20.0, 2.9)), (250, figures(10.0, -8.0, 5.0)),
            (225, figures(9.99, -8.5, 4.0)), (200, figures(11.0, -12.0, 3.0))]
    table = dict(rows[::order])
    assert low_power.least_passing(table) == (250, False)


def test_limits_hold_at_their_values():
    assert low_power.passes(figures(10.0, -8.0, 5.0))
    assert not low_power.passes(figures(10.0, -7.99, 5.0))
    assert not low_power.passes(figures(10.0, -8.0, 5.01))


def test_grid_runs_down_from_the_nominal():
    grid = low_power.reference_grid()
    assert grid[:3] == [300, 275, 250] and grid[-1] == 25 and len(grid) == 12


# noise figure and s-parameters

def test_noise_figure_of_the_source_alone():
    density = 4 * BOLTZMANN * 290 * 50
    assert low_power.noise_figure_db(density) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_figure_refuses_no_noise():
    with pytest.raises(DesignError):
        low_power.noise_figure_db(0.0)


def test_s_parameters_of_attenuator_by_hand():
    # series 50 ohm then 200 ohm shunt in 50 ohm, driven by 2 V: v(rfin) = 9/7, v(rfout) = 4/7
    s11, s21 = low_power.s_parameters(np.array([9 / 7]), np.array([4 / 7]))
    assert s11[0] == pytest.approx(2 / 7, abs=1e-12)
    assert s21[0] == pytest.approx(4 / 7, abs=1e-12)


def test_figures_of_one_copy_from_its_files(tmp_path):
    frequency = np.linspace(2.40e9, 2.48e9, low_power.BAND_POINTS)
    write_raw(tmp_path / "input_0.raw", frequency, np.full(len(frequency), 9 / 7, complex))
    write_raw(tmp_path / "output_0.raw", frequency, np.full(len(frequency), 4 / 7, complex))
    # twice the source's own density is an NF of 10 log10(3)
    density = math.sqrt(4 * BOLTZMANN * 290 * 100)
    (tmp_path / "noise_0.txt").write_text(f"frequency inoise_spectrum\n2.44e9 {density:.12e}\n")
    row = low_power.copy_figures(tmp_path, 0, 300, 2e-3, 1.8)
    assert row["s21_db"] == pytest.approx(20 * math.log10(4 / 7), abs=1e-9)
    assert row["s11_max_db"] == pytest.approx(20 * math.log10(2 / 7), abs=1e-9)
    assert row["nf_db"] == pytest.approx(10 * math.log10(3), abs=1e-9)
    assert row["power_mw"] == pytest.approx(3.6)


def test_power_below_the_reference_alone_fails(tmp_path):
    frequency = np.linspace(2.40e9, 2.48e9, low_power.BAND_POINTS)
    write_raw(tmp_path / "input_0.raw", frequency, np.full(len(frequency), 9 / 7, complex))
    write_raw(tmp_path / "output_0.raw", frequency, np.full(len(frequency), 4 / 7, complex))
    (tmp_path / "noise_0.txt").write_text("frequency inoise_spectrum\n2.44e9 1e-9\n")
    with pytest.raises(DesignError, match="less than"):
        low_power.copy_figures(tmp_path, 0, 300, 200e-6, 1.8)


# the search's decks in ngspice

def attenuator_sweep(folder, monkeypatch):
    # resistors at 290 K, so that the attenuator's own noise doubles the source's
    header = folder / "header.spice"
    header.write_text(".temp 16.85\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text("* the fixture holds the whole circuit\n")
    monkeypatch.setattr(low_power, "LEVELS_ABOVE", [CASES / "low_power" / "fixture.spice"])
    return header, netlist


def test_sweep_of_an_attenuator(tmp_path, monkeypatch):
    header, netlist = attenuator_sweep(tmp_path, monkeypatch)
    table = low_power.sweep(header, netlist, 1.8, tmp_path / "run", [300, 250, 200, 150, 100])
    assert sorted(table) == [100, 150, 200, 250, 300]
    for reference, row in table.items():
        assert row["s21_db"] == pytest.approx(20 * math.log10(4 / 7), abs=1e-6)
        assert row["s11_max_db"] == pytest.approx(20 * math.log10(2 / 7), abs=1e-6)
        assert row["nf_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)
        # 1.8 mA into 1 kohm besides the reference
        assert row["power_mw"] == pytest.approx(1.8 * (1.8 + reference * 1e-3), rel=1e-5)


def test_command_fails_where_the_nominal_fails(tmp_path, monkeypatch, capsys):
    header, netlist = attenuator_sweep(tmp_path, monkeypatch)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path / "run"),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    assert low_power.main() != 0
    assert "already fails" in capsys.readouterr().err


def test_command_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert low_power.main() == 2
