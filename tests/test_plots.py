import math
import os
import time

import numpy as np
import pytest

from lna import clamp_fit, measure, plots, post
from lna.ngspice import SimulationError
from lna.plots import PlotError
from test_clamp_fit import KNOWN, known_sweeps, write_raw

HEADER = "frequency s11_db s21_db s22_db nf_db"


def sweep_rows(start=1e9, stop=5e9, points=401):
    """Frequencies with S11, S21, S22 and NF in dB that a test can recognise."""
    frequency = np.linspace(start, stop, points)
    ghz = frequency / 1e9
    return np.column_stack([frequency, -10 - 5 * np.cos(ghz), 13 - (ghz - 2.44) ** 2, -8 - ghz, 3 + 0.1 * ghz])


def write_sweep(path, rows, header=HEADER):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))


def model_runs(root, corners):
    """A model sweep for each corner, 0.5 dB apart from one corner to the next."""
    for index, corner in enumerate(corners):
        rows = sweep_rows()
        rows[:, 1:] += 0.5 * index
        write_sweep(root / "spec" / "model" / corner / plots.MODEL_SWEEP, rows)
    return root


def test_model_sweep_reads_back(tmp_path):
    rows = sweep_rows()
    write_sweep(tmp_path / "sweep.txt", rows)
    columns = plots.read_model_sweep(tmp_path / "sweep.txt")
    assert list(columns) == ["frequency", "s11_db", "s21_db", "s22_db", "nf_db"]
    assert columns["frequency"][0] == pytest.approx(1e9)
    index = int(np.argmin(np.abs(columns["frequency"] - 2.44e9)))
    assert columns["frequency"][index] == pytest.approx(2.44e9)
    assert columns["s21_db"][index] == pytest.approx(13.0)
    assert columns["s11_db"][index] == pytest.approx(-10 - 5 * math.cos(2.44), rel=1e-8)
    assert columns["nf_db"][index] == pytest.approx(3.244)


def test_model_sweep_fails_when_missing(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_model_sweep(tmp_path / "sweep.txt")


def test_model_sweep_fails_on_swapped_columns(tmp_path):
    write_sweep(tmp_path / "sweep.txt", sweep_rows(), "frequency s21_db s11_db s22_db nf_db")
    with pytest.raises(PlotError, match="columns"):
        plots.read_model_sweep(tmp_path / "sweep.txt")


def test_model_sweep_fails_without_a_header(tmp_path):
    rows = sweep_rows()
    write_sweep(tmp_path / "sweep.txt", rows[1:], " ".join(f"{value:.9g}" for value in rows[0]))
    with pytest.raises(PlotError):
        plots.read_model_sweep(tmp_path / "sweep.txt")


def test_model_sweep_fails_on_a_garbled_row(tmp_path):
    write_sweep(tmp_path / "sweep.txt", sweep_rows())
    lines = (tmp_path / "sweep.txt").read_text().splitlines()
    words = lines[50].split()
    lines[50] = " ".join(words[:2] + ["nan"] + words[3:])
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError):
        plots.read_model_sweep(tmp_path / "sweep.txt")


def test_model_sweep_fails_on_a_short_row(tmp_path):
    write_sweep(tmp_path / "sweep.txt", sweep_rows())
    lines = (tmp_path / "sweep.txt").read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:4])
    (tmp_path / "sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError):
        plots.read_model_sweep(tmp_path / "sweep.txt")


def test_model_sweep_fails_short_of_5_ghz(tmp_path):
    write_sweep(tmp_path / "sweep.txt", sweep_rows(stop=4e9))
    with pytest.raises(PlotError, match="not 1e\\+09 to 5e\\+09 Hz"):
        plots.read_model_sweep(tmp_path / "sweep.txt")


def test_model_sweep_fails_on_frequency_in_gigahertz(tmp_path):
    rows = sweep_rows()
    rows[:, 0] /= 1e9
    write_sweep(tmp_path / "sweep.txt", rows)
    with pytest.raises(PlotError):
        plots.read_model_sweep(tmp_path / "sweep.txt")


def is_small_png(path):
    return path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and path.stat().st_size < 100_000


def test_model_figures_from_synthetic_sweeps(tmp_path):
    runs = model_runs(tmp_path / "runs", plots.NOISE_CORNERS)
    assert plots.main(["--runs", str(runs), "--output", str(tmp_path / "images"), "sparameters", "noise"]) == 0
    assert is_small_png(tmp_path / "images" / "s_parameters.png")
    assert is_small_png(tmp_path / "images" / "noise_figure.png")


def test_model_figures_fail_loudly_without_a_corner(tmp_path, capsys):
    runs = model_runs(tmp_path / "runs", ["tt", "ss_hot"])
    assert plots.main(["--runs", str(runs), "--output", str(tmp_path / "images"), "sparameters"]) == 1
    assert "model/ff_hot is missing" in capsys.readouterr().err
    assert not (tmp_path / "images" / "s_parameters.png").exists()


def test_unknown_figure_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--output", str(tmp_path), "bode"])


def write_wake(folder, enable_at=100e-9, tau=50e-9, settled=10e-3, off=0.1e-3, vdd=1.8):
    """A 2.44 GHz tone whose amplitude rises as 1 - exp(-t / tau) from enable crossing vdd/2."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* wake\n")
    time = np.arange(0, 0.8e-6 + 1e-15, 20e-12)
    enable = vdd * np.clip((time - enable_at) / 1e-9, 0, 1)
    crossing = enable_at + 0.5e-9
    amplitude = np.where(time > crossing, off + (settled - off) * (1 - np.exp(-(time - crossing) / tau)), off)
    output = amplitude * np.sin(2 * np.pi * 2.44e9 * time)
    rows = np.column_stack([time, output, enable, np.full_like(time, vdd)])
    with open(folder / "wake.txt", "w") as stream:
        stream.write("time v(rfout) v(enable) v(supply)\n")
        np.savetxt(stream, rows, fmt="%.12g")
    return crossing


def test_wake_envelope_is_timed_from_enable(tmp_path):
    write_wake(tmp_path, enable_at=100e-9, tau=50e-9)
    time, amplitude = plots.wake_envelope(tmp_path)
    # 1 - exp(-2) of the way from 0.1 to 10 mV at 100 ns after enable
    assert np.interp(100e-9, time, amplitude) == pytest.approx(0.1e-3 + 9.9e-3 * (1 - math.exp(-2)), rel=1e-2)
    assert np.interp(-50e-9, time, amplitude) == pytest.approx(0.1e-3, rel=1e-2)
    assert np.interp(600e-9, time, amplitude) == pytest.approx(10e-3, rel=1e-3)
    assert time[0] == pytest.approx(plots.WAKE_START - 100.5e-9 + 0.5 / 2.44e9, abs=1e-12)


def test_wake_envelope_fails_without_enable(tmp_path):
    write_wake(tmp_path)
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    (tmp_path / "wake.txt").write_text("\n".join(" ".join(line.split()[:2] + line.split()[3:]) for line in lines) + "\n")
    with pytest.raises(plots.MeasurementError, match="v\\(enable\\)"):
        plots.wake_envelope(tmp_path)


def write_switch(folder, low=1.0e-3, high=4.0e-3, tau=30e-9, vdd=1.8):
    """A 2.44 GHz tone at low amplitude, stepping to high 800.5 ns and back 1500.5 ns, each with time constant tau."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* switch\n")
    past = time.time() - 60
    os.utime(folder / "run.sp", (past, past))
    time_points = np.arange(0, 2.2e-6 + 1e-15, 20e-12)
    gain = vdd * (np.clip((time_points - 800e-9) / 1e-9, 0, 1) - np.clip((time_points - 1500e-9) / 1e-9, 0, 1))
    up = np.where(time_points > 800.5e-9, 1 - np.exp(-(time_points - 800.5e-9) / tau), 0)
    down = np.where(time_points > 1500.5e-9, 1 - np.exp(-(time_points - 1500.5e-9) / tau), 0)
    amplitude = low + (high - low) * (up - down)
    enable = vdd * np.clip((time_points - 100e-9) / 1e-9, 0, 1)
    rows = np.column_stack([time_points, amplitude * np.sin(2 * np.pi * 2.44e9 * time_points), enable, gain,
                            np.full_like(time_points, vdd), np.full_like(time_points, 0.8)])
    with open(folder / "switch.txt", "w") as stream:
        stream.write("time v(rfout) v(enable) v(xfixture.gain) v(supply) v(xfixture.iref)\n")
        np.savetxt(stream, rows, fmt="%.12g")


def test_switch_envelope_follows_the_gain_pin(tmp_path):
    write_switch(tmp_path, low=1.0e-3, high=4.0e-3, tau=30e-9)
    time_points, amplitude, edges = plots.switch_envelope(tmp_path)
    assert edges == pytest.approx((800.5e-9, 1500.5e-9), abs=1e-11)
    assert np.interp(700e-9, time_points, amplitude) == pytest.approx(1.0e-3, rel=1e-2)
    assert np.interp(1400e-9, time_points, amplitude) == pytest.approx(4.0e-3, rel=1e-2)
    assert np.interp(830.5e-9, time_points, amplitude) == pytest.approx(1e-3 + 3e-3 * (1 - math.exp(-1)), rel=2e-2)
    assert np.interp(2100e-9, time_points, amplitude) == pytest.approx(1.0e-3, rel=1e-2)


def test_switch_figure_fails_loudly_without_a_corner(tmp_path, capsys):
    write_switch(tmp_path / "runs" / "spec" / "switch" / "tt")
    assert plots.main(["--modes-runs", str(tmp_path / "runs"), "--output", str(tmp_path / "images"), "switch"]) == 1
    assert "switch/ss_hot is missing" in capsys.readouterr().err


def test_wake_envelope_fails_without_the_run(tmp_path):
    with pytest.raises(plots.MeasurementError):
        plots.wake_envelope(tmp_path)


def test_wake_figure_fails_loudly_without_a_corner(tmp_path, capsys):
    write_wake(tmp_path / "runs" / "spec" / "wake" / "tt")
    assert plots.main(["--runs", str(tmp_path / "runs"), "--output", str(tmp_path / "images"), "wake"]) == 1
    assert "wake/ss_hot is missing" in capsys.readouterr().err


def clamp_run(folder, vdd=1.8):
    """Sweeps of the known network of the clamp fit's tests, with the header and netlist of a run."""
    folder.mkdir(parents=True, exist_ok=True)
    frequency, biases, admittance, _ = known_sweeps()
    for index, row in enumerate(admittance):
        write_raw(folder / clamp_fit.sweep_name(index), frequency, row)
    (folder / "header.spice").write_text(f"* tt\n.param vdd=1.0\n.temp 27\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text(".subckt lna_clamp pad vss\ncwire pad vss 20f\n.ends lna_clamp\n")
    return frequency, biases, admittance


def test_clamp_curves_of_a_known_network(tmp_path):
    frequency, biases, admittance = clamp_run(tmp_path)
    shown, simulated, network = plots.clamp_curves(tmp_path)
    assert len(shown) == len(biases) - 1 and np.all(np.diff(shown) > 0)
    low = admittance[:, 0].imag / (2 * np.pi * frequency[0])
    near_zero = np.abs(biases) <= clamp_fit.ZERO_OFFSET
    assert simulated[shown == 0.0][0] == pytest.approx(np.mean(low[near_zero]))
    assert network.cj0 == pytest.approx(KNOWN["cj0"], rel=1e-3)

    # wire, overlap and the junction law at 1 V, against the simulated capacitance at 100 MHz
    expected = KNOWN["wire"] + KNOWN["overlap"] + KNOWN["cj0"] * (1 + 1.0 / KNOWN["potential"]) ** -KNOWN["grading"]
    assert plots.fitted_capacitance(network, [1.0])[0] == pytest.approx(expected, rel=1e-3)
    assert plots.fitted_capacitance(network, shown) == pytest.approx(simulated, rel=2e-3)


def test_clamp_figure_from_known_sweeps(tmp_path):
    clamp_run(tmp_path / "runs" / "spec" / "clamp" / "tt")
    path = tmp_path / "images" / "clamp.png"
    plots.draw_clamp(tmp_path / "runs", path, corners=["tt"])
    assert is_small_png(path)


def test_clamp_curves_fail_on_a_missing_sweep(tmp_path):
    clamp_run(tmp_path)
    (tmp_path / clamp_fit.sweep_name(4)).unlink()
    with pytest.raises(SimulationError, match="missing"):
        plots.clamp_curves(tmp_path)


def test_clamp_curves_fail_without_a_header(tmp_path):
    clamp_run(tmp_path)
    (tmp_path / "header.spice").unlink()
    with pytest.raises(PlotError, match="header.spice"):
        plots.clamp_curves(tmp_path)


def test_header_vdd_takes_the_last_value(tmp_path):
    (tmp_path / "header.spice").write_text("* ss_hot\n.param vdd=1.8\n.PARAM VDD = 1.62\n")
    assert plots.header_vdd(tmp_path / "header.spice") == pytest.approx(1.62)


def test_header_vdd_fails_without_a_supply(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(PlotError):
        plots.header_vdd(tmp_path / "header.spice")


def test_merge_zero_takes_the_mean_at_0_v():
    shown, values = plots.merge_zero([0.2, -0.001, 0.001, -0.1], [1.0, 5.0, 7.0, 3.0])
    assert list(shown) == [-0.1, 0.0, 0.2]
    assert list(values) == [3.0, 6.0, 1.0]


def test_merge_zero_fails_without_the_pair():
    with pytest.raises(PlotError):
        plots.merge_zero([-0.1, 0.001, 0.2], [3.0, 7.0, 1.0])


def write_supply(folder, lead=1e-9, capacitance=20e-12, resistance=0.2):
    """The ripple at the macro's vdd behind a lead, and a tenth of it at rfout."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* supply\n")
    frequency = np.logspace(7, np.log10(6e9), 801)
    omega = 2 * np.pi * frequency
    shunt = 1 / (1j * omega * capacitance)
    vdd = shunt / (resistance + 1j * omega * lead + shunt)
    output = 0.1 * vdd
    rows = np.column_stack([frequency, vdd.real, vdd.imag, output.real, output.imag])
    with open(folder / "supply.txt", "w") as stream:
        stream.write("frequency v(xfixture.vdd) v(xfixture.vdd) v(rfout) v(rfout)\n")
        np.savetxt(stream, rows, fmt="%.12g")


def test_supply_gains_of_a_known_lead(tmp_path):
    write_supply(tmp_path)
    frequency, vdd, output = plots.supply_gains(tmp_path)
    peak = int(np.argmax(vdd))
    assert frequency[peak] == pytest.approx(1.125e9, rel=1e-2)
    assert vdd[0] == pytest.approx(0.0, abs=0.01)
    assert np.allclose(vdd - output, 20.0)


def test_supply_figure_from_known_runs(tmp_path):
    for corner in plots.SUPPLY_CORNERS:
        write_supply(tmp_path / "runs" / "spec" / "supply" / corner)
    assert plots.main(["--macro-runs", str(tmp_path / "runs"), "--output", str(tmp_path / "images"), "supply"]) == 0
    assert is_small_png(tmp_path / "images" / "supply_ripple.png")


def test_supply_figure_fails_loudly_without_a_corner(tmp_path, capsys):
    write_supply(tmp_path / "runs" / "spec" / "supply" / "tt")
    assert plots.main(["--macro-runs", str(tmp_path / "runs"), "--output", str(tmp_path / "images"), "supply"]) == 1
    assert "supply/ss_hot is missing" in capsys.readouterr().err


def write_compression(folder, gains_db, name="compression.txt"):
    """A 2.44 GHz tone at each compression level, with the gain given at that level."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* compression\n")
    past = time.time() - 60
    os.utime(folder / "run.sp", (past, past))
    stop = post.LINEARITY_STOP
    time_points = np.arange(0, stop + 1e-15, 10e-12)
    names, columns = ["time"], [time_points]
    for dbm, gain in zip(post.COMPRESSION_LEVELS_DBM, gains_db):
        amplitude = 10 ** (gain / 20) * measure.available_peak(dbm) / 2
        names.append(f"v(rfout_{post.level_name(dbm)})")
        columns.append(amplitude * np.sin(2 * np.pi * 2.44e9 * time_points))
    with open(folder / name, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="%.12g")


def test_compression_gains_of_known_tones(tmp_path):
    gains = [15.0, 14.9, 14.7, 14.2, 13.0, 10.0, 6.0]
    write_compression(tmp_path, gains)
    levels, read, p1db = plots.compression_gains(tmp_path)
    assert list(levels) == list(post.COMPRESSION_LEVELS_DBM)
    assert np.allclose(read, gains, atol=0.01)
    # 1 dB below 15 dB lies between -15 dBm (14.2 dB) and -10 dBm (13.0 dB)
    assert p1db == pytest.approx(-15 + 5 * 0.2 / 1.2, abs=0.05)


def test_compression_figure_fails_loudly_without_a_corner(tmp_path, capsys):
    write_compression(tmp_path / "runs" / "spec" / "compression" / "tt", [15.0, 14.9, 14.7, 14.2, 13.0, 10.0, 6.0])
    assert plots.main(["--compression-runs", str(tmp_path / "runs"), "--output", str(tmp_path / "images"),
                       "compression"]) == 1
    assert "compression/ss_hot is missing" in capsys.readouterr().err


def test_compression_figure_needs_the_low_gain_curve(tmp_path, capsys):
    for corner in plots.COMPRESSION_CORNERS:
        write_compression(tmp_path / "runs" / "spec" / "compression" / corner, [15.0, 14.9, 14.7, 14.2, 13.0, 10.0, 6.0])
    assert plots.main(["--compression-runs", str(tmp_path / "runs"), "--low-compression-runs", str(tmp_path / "low"),
                       "--output", str(tmp_path / "images"), "compression"]) == 1
    assert "linearity_low/tt is missing" in capsys.readouterr().err
    for corner in plots.COMPRESSION_CORNERS:
        write_compression(tmp_path / "low" / "spec" / "linearity_low" / corner, [2.0, 2.0, 1.9, 1.7, 1.2, 0.0, -2.0],
                          "linearity_low.txt")
    assert plots.main(["--compression-runs", str(tmp_path / "runs"), "--low-compression-runs", str(tmp_path / "low"),
                       "--output", str(tmp_path / "images"), "compression"]) == 0
    assert (tmp_path / "images" / "large_signal_gain.png").is_file()
