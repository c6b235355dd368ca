import os
import time

import numpy as np
import pytest
import skrf

from lna import views
from lna.measure import MeasurementError

HEADER = ["frequency"] + [name for name in views.NAMES for _ in range(2)]


def attenuator(frequency, loss_db=6.0):
    """A matched attenuator with a 10 ps delay, whose S-parameters are known at every frequency."""
    through = 10 ** (-loss_db / 20) * np.exp(-2j * np.pi * frequency * 10e-12)
    zero = np.zeros_like(through)
    return {"s_1_1": zero + 0.1, "s_1_2": through, "s_2_1": through, "s_2_2": zero - 0.2j}


def write_sweep(path, frequency, values):
    rows = [frequency]
    for name in views.NAMES:
        rows += [values[name].real, values[name].imag]
    lines = [" ".join(f"{name:<24}" for name in HEADER)]
    lines += [" ".join(f"{value: .16e}" for value in row) for row in np.column_stack(rows)]
    path.write_text("\n".join(lines) + "\n")


def sp_run(folder, decade=(10e6, 20e9), prefix="sp"):
    """The three sweeps of an sp run, written after its deck as signoff leaves them."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* sp\n")
    past = time.time() - 60
    os.utime(folder / "run.sp", (past, past))
    sweeps = {f"{prefix}_sweep.txt": np.logspace(np.log10(decade[0]), np.log10(decade[1]) - 0.01, 200),
              f"{prefix}_edge.txt": np.array([decade[1]]),
              f"{prefix}_band.txt": np.linspace(2.40e9, 2.48e9, 33)}
    for name, frequency in sweeps.items():
        write_sweep(folder / name, frequency, attenuator(frequency))
    return folder


def test_view_of_a_known_two_port_reads_back(tmp_path):
    frequency, matrices = views.two_port(sp_run(tmp_path / "run"))
    assert np.all(np.diff(frequency) > 0)
    assert frequency[0] == pytest.approx(10e6) and frequency[-1] == pytest.approx(20e9)
    path = views.write_view(frequency, matrices, tmp_path / "lna_tt.s2p", "known attenuator")
    network = skrf.Network(str(path))
    assert np.allclose(network.f, frequency, rtol=1e-12)
    assert np.allclose(network.z0, 50.0)
    expected = attenuator(network.f)
    # s21 and s12 must not change places, nor the ports
    assert np.allclose(network.s[:, 1, 0], expected["s_2_1"], atol=1e-12)
    assert np.allclose(network.s[:, 0, 0], 0.1, atol=1e-12)
    assert np.allclose(network.s[:, 1, 1], -0.2j, atol=1e-12)
    index = int(np.argmin(np.abs(network.f - 2.44e9)))
    assert 20 * np.log10(abs(network.s[index, 1, 0])) == pytest.approx(-6.0, abs=1e-9)


def test_view_keeps_each_frequency_once(tmp_path):
    folder = sp_run(tmp_path / "run")
    band = np.linspace(2.40e9, 2.48e9, 33)
    write_sweep(folder / "sp_edge.txt", np.array([2.44e9, 20e9]), attenuator(np.array([2.44e9, 20e9])))
    frequency, _ = views.two_port(folder)
    assert np.count_nonzero(np.isclose(frequency, 2.44e9, rtol=0, atol=1.0)) == 1
    assert set(np.round(band)) <= set(np.round(frequency))


def test_view_fails_short_of_20_ghz(tmp_path):
    folder = sp_run(tmp_path / "run", decade=(10e6, 10e9))
    with pytest.raises(MeasurementError, match="cover"):
        views.two_port(folder)


def test_view_fails_without_a_sweep(tmp_path):
    folder = sp_run(tmp_path / "run")
    (folder / "sp_edge.txt").unlink()
    with pytest.raises(MeasurementError, match="sp_edge.txt"):
        views.two_port(folder)


def test_view_fails_on_a_garbled_sweep(tmp_path):
    folder = sp_run(tmp_path / "run")
    text = (folder / "sp_band.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (folder / "sp_band.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        views.two_port(folder)


def test_views_command_fails_loudly_without_a_corner(tmp_path, capsys):
    sp_run(tmp_path / "runs" / "spec" / "sp" / "tt")
    sp_run(tmp_path / "modes" / "spec" / "modes" / "tt", prefix="modes_low")
    assert views.main(["--runs", str(tmp_path / "runs"), "--modes-runs", str(tmp_path / "modes"),
                       "--output", str(tmp_path / "views")]) == 1
    assert "ss_hot" in capsys.readouterr().err
    assert (tmp_path / "views" / "lna_tt_high_gain.s2p").is_file()
    assert (tmp_path / "views" / "lna_tt_low_gain.s2p").is_file()


def test_low_gain_view_reads_the_modes_sweeps(tmp_path):
    folder = sp_run(tmp_path / "run", prefix="modes_low")
    frequency, matrices = views.two_port(folder, "modes_low")
    assert frequency[-1] == pytest.approx(20e9)
    with pytest.raises(MeasurementError, match="sp_sweep.txt"):
        views.two_port(folder)
