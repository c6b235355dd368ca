import math

import numpy as np
import pytest

from lna import measure, post
from lna.measure import MeasurementError
from test_measure import TONE, run_folder, run_post, tone, uneven_time, write_waveforms

KT_50 = 4 * 1.380649e-23 * 290 * 50
LOW_DB = 2.0
HIGH_DB = 14.0
OFF = 0.1e-3


def amplitude_at(gain_db):
    return measure.REFERENCE_AMPLITUDE * 10 ** (gain_db / 20)


def settle_up_time(tau, step_db=HIGH_DB - LOW_DB):
    # the envelope rises as 1 - (1 - r) exp(-t / tau) of its final value
    return tau * math.log((1 - 10 ** (-step_db / 20)) / (1 - 10 ** (-1 / 20)))


def settle_down_time(tau, step_db=HIGH_DB - LOW_DB):
    return tau * math.log((10 ** (step_db / 20) - 1) / (10 ** (1 / 20) - 1))


# gain pin edges

def ramp(time, edges, vdd=1.8):
    """0 V until the first edge, then a 1 ns ramp to the other level at each edge."""
    level = np.zeros_like(time)
    for index, edge in enumerate(edges):
        part = np.clip((time - edge) / 1e-9, 0, 1)
        level = level + (part if index % 2 == 0 else -part)
    return level * vdd


def test_crossing_after_a_start_takes_the_next_edge():
    time = np.linspace(0, 2e-6, 4001)
    gain = ramp(time, (0.3e-6, 0.5e-6, 0.8e-6, 1.5e-6))
    assert measure.crossing_after(time, gain, 0.9, 0.7e-6, rising=True) == pytest.approx(800.5e-9, abs=1e-15)
    assert measure.crossing_after(time, gain, 0.9, 1.5e-6, rising=False) == pytest.approx(1500.5e-9, abs=1e-15)
    assert measure.crossing_after(time, gain, 0.9, 0, rising=True) == pytest.approx(300.5e-9, abs=1e-15)


def test_crossing_after_an_edge_already_taken_fails():
    time = np.linspace(0, 2e-6, 4001)
    gain = ramp(time, (0.8e-6, 1.5e-6))
    with pytest.raises(MeasurementError, match="far side"):
        measure.crossing_after(time, gain, 0.9, 1.0e-6, rising=True)
    with pytest.raises(MeasurementError, match="far side"):
        measure.crossing_after(time, gain, 0.9, 0.5e-6, rising=False)


def test_crossing_after_a_pin_that_never_moves_fails():
    time = np.linspace(0, 2e-6, 4001)
    with pytest.raises(MeasurementError, match="never crosses"):
        measure.crossing_after(time, np.zeros_like(time), 0.9, 0.8e-6, rising=True)
    with pytest.raises(MeasurementError, match="ends before"):
        measure.crossing_after(time, np.zeros_like(time), 0.9, 2e-6, rising=True)


# gain step

def test_step_between_reads_the_rise_from_low_to_high():
    assert measure.step_between(amplitude_at(HIGH_DB), amplitude_at(LOW_DB)) == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("step_db", [9.9, 14.1, -12.0, 0.0, 6.0, 24.0])
def test_step_between_outside_the_range_fails(step_db):
    with pytest.raises(MeasurementError, match="did not switch"):
        measure.step_between(amplitude_at(LOW_DB + step_db), amplitude_at(LOW_DB))


# switching run

def switch_run(envelope, stop=post.SWITCH_STOP, step=40e-12, vdd=1.8):
    """A -40 dBm tone's output, enable rising at 100 ns and the gain pin high from 800 ns to 1.5 us."""
    time = uneven_time(stop, step)
    enable = ramp(time, (100e-9,), vdd)
    gain = ramp(time, (800e-9, 1500e-9), vdd)
    output = envelope(time) * np.sin(2 * np.pi * TONE * time + 0.3) + 0.9
    reference = 0.75 + 0.02 * np.exp(-np.clip(time - 100e-9, 0, None) / 10e-9) * (time > 100e-9)
    return time, output, enable, gain, np.full_like(time, vdd), reference


def modes_envelope(tau_wake, tau_up, tau_down, first_db=LOW_DB, second_db=HIGH_DB, third_db=LOW_DB):
    """Output amplitude that moves exponentially toward each segment's level from where it stood."""
    def envelope(time):
        edges = (100.5e-9, 800.5e-9, 1500.5e-9)
        levels = [amplitude_at(gain) for gain in (first_db, second_db, third_db)]
        taus = (tau_wake, tau_up, tau_down)
        amplitude = np.full_like(time, OFF)
        start = OFF
        for index, (edge, level, tau) in enumerate(zip(edges, levels, taus)):
            after = time >= edge
            amplitude[after] = level + (start - level) * np.exp(-(time[after] - edge) / tau)
            if index + 1 < len(edges):
                start = level + (start - level) * math.exp(-(edges[index + 1] - edge) / tau)
        return amplitude
    return envelope


def write_switch_run(folder, envelope, leave_out=None, **options):
    names = ["time", "v(rfout)", "v(enable)", "v(xfixture.gain)", "v(supply)", "v(xfixture.iref)"]
    columns = list(switch_run(envelope, **options))
    kept = [index for index, name in enumerate(names) if name != leave_out]
    write_waveforms(folder / "switch.txt", [names[index] for index in kept], [columns[index] for index in kept])


@pytest.mark.parametrize("tau_up, tau_down", [(40e-9, 20e-9), (20e-9, 40e-9)])
def test_switch_post_of_known_settling(tmp_path, monkeypatch, capsys, tau_up, tau_down):
    folder = run_folder(tmp_path)
    write_switch_run(folder, modes_envelope(30e-9, tau_up, tau_down))
    status, figures, err = run_post("switch", folder, monkeypatch, capsys)
    assert status == 0, err
    up, down = settle_up_time(tau_up), settle_down_time(tau_down)
    assert figures["settle_up_ns"] == pytest.approx(up * 1e9, abs=0.5)
    assert figures["settle_down_ns"] == pytest.approx(down * 1e9, abs=0.5)
    assert figures["settle_ns"] == pytest.approx(max(up, down) * 1e9, abs=0.5)
    assert figures["settle_ns"] == max(figures["settle_up_ns"], figures["settle_down_ns"])
    wake = settle_up_time(30e-9, 20 * math.log10(amplitude_at(LOW_DB) / OFF))
    assert figures["wake_low_ns"] == pytest.approx(wake * 1e9, abs=0.5)
    assert figures["step_up_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["step_down_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(LOW_DB, abs=0.01)
    assert figures["iref_peak_v"] == pytest.approx(0.77, abs=1e-3)


def test_switch_post_of_a_flat_envelope_fails(tmp_path, monkeypatch, capsys):
    # a decode that ignores the gain pin leaves the low-gain output as it woke
    folder = run_folder(tmp_path)
    write_switch_run(folder, modes_envelope(30e-9, 40e-9, 40e-9, LOW_DB, LOW_DB, LOW_DB))
    status, figures, err = run_post("switch", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert "did not switch" in err


def test_settling_of_a_flat_envelope_fails():
    time, output, _, gain, _, _ = switch_run(modes_envelope(30e-9, 40e-9, 40e-9, LOW_DB, LOW_DB, LOW_DB))
    with pytest.raises(MeasurementError, match="did not switch"):
        measure.settling(time, gain, output, 1.8, 0.8e-6, (1.3e-6, 1.5e-6), rising=True,
                         previous=amplitude_at(LOW_DB))


@pytest.mark.parametrize("levels", [(HIGH_DB, LOW_DB, HIGH_DB), (LOW_DB, LOW_DB + 6, LOW_DB),
                                    (LOW_DB, LOW_DB + 16, LOW_DB), (LOW_DB, HIGH_DB, HIGH_DB)])
def test_switch_post_with_a_wrong_step_fails(tmp_path, monkeypatch, capsys, levels):
    # the gain pin's sense inverted, half the step, too large a step, and the falling edge ignored
    folder = run_folder(tmp_path)
    write_switch_run(folder, modes_envelope(30e-9, 40e-9, 40e-9, *levels))
    status, figures, err = run_post("switch", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert "the step between the modes" in err


def test_switch_post_of_a_gain_that_never_settles_prints_the_whole_segment(tmp_path, monkeypatch, capsys):
    # with a time constant of 1 us the high-gain output still rises in its settled window
    folder = run_folder(tmp_path)
    write_switch_run(folder, modes_envelope(30e-9, 1e-6, 20e-9))
    status, figures, err = run_post("switch", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["settle_up_ns"] == pytest.approx(1500 - 800.5, abs=1e-3)
    assert figures["settle_ns"] == figures["settle_up_ns"]
    assert figures["settle_ns"] > 500
    assert "step_up_db" not in figures and "step_down_db" not in figures
    assert "not settled after the rising gain pin" in err


def test_switch_post_of_a_slow_fall_prints_the_whole_segment(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    write_switch_run(folder, modes_envelope(30e-9, 20e-9, 1e-6))
    status, figures, err = run_post("switch", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["settle_down_ns"] == pytest.approx(2200 - 1500.5, abs=1e-3)
    assert figures["settle_ns"] == figures["settle_down_ns"]
    assert figures["settle_up_ns"] == pytest.approx(settle_up_time(20e-9) * 1e9, abs=0.5)
    assert "not settled after the falling gain pin" in err


@pytest.mark.parametrize("leave_out", ["v(xfixture.gain)", "v(rfout)", "v(xfixture.iref)"])
def test_switch_post_without_a_vector_fails(tmp_path, monkeypatch, capsys, leave_out):
    folder = run_folder(tmp_path)
    write_switch_run(folder, modes_envelope(30e-9, 40e-9, 20e-9), leave_out=leave_out)
    status, figures, err = run_post("switch", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert leave_out in err


def test_switch_post_of_a_short_run_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    write_switch_run(folder, modes_envelope(30e-9, 40e-9, 20e-9), stop=2.1e-6)
    status, figures, err = run_post("switch", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert "the run spans" in err


def test_switch_post_of_a_garbled_run_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    write_switch_run(folder, modes_envelope(30e-9, 40e-9, 20e-9))
    path = folder / "switch.txt"
    lines = path.read_text().splitlines()
    lines[20000] = " ".join(lines[20000].split()[:1] + ["nan"] + lines[20000].split()[2:])
    path.write_text("\n".join(lines) + "\n")
    status, figures, err = run_post("switch", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert "not finite" in err


def test_wake_in_low_gain_needs_the_lower_minimum():
    time, output, enable, _, _, _ = switch_run(modes_envelope(30e-9, 40e-9, 40e-9))
    seconds, gain, settled = measure.wake_up(time, enable, output, 1.8)
    assert not settled
    seconds, gain, settled = measure.wake_up(time, enable, output, 1.8, minimum_gain_db=-4.0)
    assert settled
    assert gain == pytest.approx(LOW_DB, abs=0.01)


# modes

def write_two_port(path, frequency, s11, s12, s21, s22):
    names = ["frequency"]
    columns = [frequency]
    for name, values in zip(post.S_NAMES, (s11, s12, s21, s22)):
        values = np.broadcast_to(np.asarray(values, dtype=complex), frequency.shape)
        names += [name, name]
        columns += [values.real, values.imag]
    write_waveforms(path, names, columns)


S21_HIGH = 10 ** (HIGH_DB / 20) * np.exp(-0.8j)
S21_LOW = 10 ** (LOW_DB / 20) * np.exp(-0.7j)
S11_LOW, S12_LOW, S22_LOW = 0.2, 0.01j, -0.3


def write_modes_run(folder, high=S21_HIGH, low=S21_LOW, referred=math.sqrt(KT_50), leave_out=None):
    files = {}
    files["modes_high.txt"] = (np.array([2.44e9]), 0.1, 0.01, high, 0.3)
    sweep = np.logspace(7, math.log10(2e10), 301)[:-1]
    # a low-gain sweep whose S21 away from the tone differs, so a point off 2.44 GHz would show
    files["modes_low_sweep.txt"] = (sweep, S11_LOW, S12_LOW, low * (1 + 0.2 * (sweep > 3e9)), S22_LOW)
    files["modes_low_edge.txt"] = (np.array([2e10]), S11_LOW, S12_LOW, low / 2, S22_LOW)
    band = np.linspace(2.40e9, 2.48e9, 33)
    s11_band = 0.1 + 0.15 * (band - 2.40e9) / 0.08e9
    files["modes_low_band.txt"] = (band, s11_band, S12_LOW, low * (1 + (band - 2.44e9) / 1e9), S22_LOW)
    for name, data in files.items():
        if name != leave_out:
            write_two_port(folder / name, *data)
    if leave_out != "modes_low_noise.txt":
        frequency = np.array([2.43e9, 2.44e9, 2.45e9])
        density = np.array([2.0, 1.0, 0.5]) * referred
        write_waveforms(folder / "modes_low_noise.txt", ["frequency", "inoise_spectrum"], [frequency, density])


def mu_by_hand(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def test_modes_post_of_known_two_ports(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    write_modes_run(folder)
    status, figures, err = run_post("modes", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["step_db"] == pytest.approx(12.0, abs=1e-6)
    assert figures["s21_high_db"] == pytest.approx(HIGH_DB, abs=1e-6)
    assert figures["s21_low_db"] == pytest.approx(LOW_DB, abs=1e-6)
    assert figures["s11_low_max_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-6)
    assert figures["s22_low_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    # mu is least where S21 is largest, above 3 GHz in the sweep
    assert figures["mu_low_min"] == pytest.approx(mu_by_hand(S11_LOW, S12_LOW, 1.2 * S21_LOW, S22_LOW), rel=1e-9)
    assert figures["nf_low_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_modes_post_keeps_the_sign_of_the_step(tmp_path, monkeypatch, capsys):
    # a decode with the gain pin's sense inverted runs the high-gain sweep in low gain
    folder = run_folder(tmp_path)
    write_modes_run(folder, high=S21_LOW, low=S21_HIGH)
    status, figures, err = run_post("modes", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["step_db"] == pytest.approx(-12.0, abs=1e-6)


@pytest.mark.parametrize("density, expected", [(KT_50, 10 * math.log10(2)), (3 * KT_50, 10 * math.log10(4)),
                                               (0.25 * KT_50, 10 * math.log10(1.25))])
def test_noise_figure_of_known_density(density, expected):
    assert measure.noise_figure_db(density) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("density", [0.0, -KT_50, math.nan])
def test_noise_figure_of_no_noise_fails(density):
    with pytest.raises(MeasurementError, match="not a positive number"):
        measure.noise_figure_db(density)


@pytest.mark.parametrize("leave_out", ["modes_high.txt", "modes_low_band.txt", "modes_low_edge.txt",
                                       "modes_low_noise.txt"])
def test_modes_post_without_a_file_fails(tmp_path, monkeypatch, capsys, leave_out):
    folder = run_folder(tmp_path)
    write_modes_run(folder, leave_out=leave_out)
    status, figures, err = run_post("modes", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert leave_out in err


@pytest.mark.parametrize("referred", [-math.sqrt(KT_50), 0.0])
def test_modes_post_of_a_garbled_noise_spectrum_fails(tmp_path, monkeypatch, capsys, referred):
    folder = run_folder(tmp_path)
    write_modes_run(folder, referred=referred)
    status, figures, err = run_post("modes", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert "not a positive number" in err


def test_modes_post_without_the_tone_in_the_noise_sweep_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    write_modes_run(folder)
    frequency = np.array([2.43e9, 2.45e9])
    write_waveforms(folder / "modes_low_noise.txt", ["frequency", "inoise_spectrum"], [frequency, np.full(2, 1e-9)])
    status, figures, err = run_post("modes", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert "no point at 2.44e+09" in err


# low-gain compression

def write_compression_low_run(folder, gains, stop=post.LINEARITY_STOP, leave_out=None):
    time = uneven_time(stop, 10e-12)
    names, columns = ["time"], [time]
    for dbm, gain in gains.items():
        name = f"v(rfout_{post.level_name(dbm)})"
        if name == leave_out:
            continue
        peak = measure.available_peak(dbm) / 2 * 10 ** (gain / 20)
        names.append(name)
        columns.append(0.4 + tone(time, peak, phase=0.2) + tone(time, 0.05 * peak, 2 * TONE, 1.0))
    write_waveforms(folder / "compression_low.txt", names, columns)


@pytest.mark.parametrize("gains, expected", [({-40: 2.0, -10: 1.4}, 0.6), ({-40: 1.4, -10: 2.0}, -0.6)])
def test_compression_low_post_of_known_gains(tmp_path, monkeypatch, capsys, gains, expected):
    folder = run_folder(tmp_path)
    write_compression_low_run(folder, gains)
    status, figures, err = run_post("compression_low", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["low_m10_db"] == pytest.approx(expected, abs=2e-3)
    assert figures["gain_low_m40_db"] == pytest.approx(gains[-40], abs=2e-3)
    assert figures["gain_low_m10_db"] == pytest.approx(gains[-10], abs=2e-3)


def test_compression_low_post_without_the_strong_tone_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    write_compression_low_run(folder, {-40: 2.0, -10: 1.4}, leave_out="v(rfout_m10)")
    status, figures, err = run_post("compression_low", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert "v(rfout_m10)" in err


def test_compression_low_post_of_a_short_run_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    write_compression_low_run(folder, {-40: 2.0, -10: 1.4}, stop=140e-9)
    status, figures, err = run_post("compression_low", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert "the run spans" in err


# power-down at both gain levels

@pytest.mark.parametrize("high, low", [(1.0, 3.0), (3.0, 1.0)])
def test_power_down_takes_the_larger_gain_level(tmp_path, monkeypatch, capsys, high, low):
    folder = run_folder(tmp_path)
    time = np.union1d(uneven_time(1e-6, 1e-9), [0.9e-6])
    # each level draws ten times as much before the window, to catch a wrong window
    early = np.where(time < 0.9e-6, 10.0, 1.0)
    write_waveforms(folder / "pd.txt", ["time", "i(vdd_high)", "i(vdd_low)"],
                    [time, -early * high * 1e-6, -early * low * 1e-6])
    status, figures, err = run_post("pd", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["ipd_ua"] == pytest.approx(3.0, rel=1e-9)
    assert figures["ipd_high_ua"] == pytest.approx(high, rel=1e-9)
    assert figures["ipd_low_ua"] == pytest.approx(low, rel=1e-9)
