import math
import os
import shutil
import subprocess
import time as clock
from pathlib import Path

import numpy as np
import pytest

from lna import measure, post
from lna.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

CASES = Path(__file__).parent / "cases"
TONE = measure.TONE_HZ


def write_waveforms(path, names, columns):
    """Write columns as wrdata does with wr_vecnames and wr_singlescale."""
    rows = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<24}" for name in names)]
    lines += [" " + " ".join(f"{value: .16e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_folder(tmp_path):
    (tmp_path / "run.sp").write_text("deck copy\n")
    past = clock.time() - 60
    os.utime(tmp_path / "run.sp", (past, past))
    return tmp_path


def uneven_time(stop, step, seed=1):
    """Time points with the uneven spacing of a variable-step transient."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(2 * stop / step))
    points = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(points[points < stop], stop)


def run_post(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err


# stability factor

ATTENUATOR = dict(s11=2 / 7, s12=4 / 7, s21=4 / 7, s22=1 / 7)


def test_mu_of_attenuator_by_hand():
    # series 50 ohm then 200 ohm shunt: mu = (45/49) / (27/49) from the output side
    mu = measure.edwards_sinsky_mu(**ATTENUATOR)
    assert mu == pytest.approx(5 / 3, rel=1e-12)


def test_mu_of_reversed_attenuator_by_hand():
    reversed_ports = dict(s11=1 / 7, s12=4 / 7, s21=4 / 7, s22=2 / 7)
    assert measure.edwards_sinsky_mu(**reversed_ports) == pytest.approx(3 / 2, rel=1e-12)


def test_mu_of_matched_pad():
    # a matched 6 dB pad: mu = 1 / |S12 S21| = 4
    assert measure.edwards_sinsky_mu(0, 0.5, 0.5, 0) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_mu_takes_the_smaller_in_either_order(order):
    forward = [2 / 7, 4 / 7, 4 / 7, 1 / 7]
    backward = [1 / 7, 4 / 7, 4 / 7, 2 / 7]
    pairs = [forward, backward]
    s = [np.array([pairs[order[0]][k], pairs[order[1]][k]], dtype=complex) for k in range(4)]
    frequency = np.array([1e7, 2e10])
    assert measure.least_mu(frequency, *s) == pytest.approx(3 / 2, rel=1e-12)


def test_least_mu_keeps_double_precision_near_one():
    # a lossless output port and a reverse gain of 1e-7 put mu 1e-7 above 1, below float32's step
    s22 = 1 - 2e-7
    mu = measure.least_mu(np.array([1e7, 2e10]), np.zeros(2), np.full(2, 1e-8),
                          np.full(2, 10.0), np.full(2, s22))
    assert mu == pytest.approx(1 / (1 - 1e-7), rel=1e-13)
    assert mu - 1 == pytest.approx(1e-7, rel=1e-6)


def test_least_mu_fails_short_of_20_ghz():
    with pytest.raises(MeasurementError, match="covers"):
        measure.least_mu(np.array([1e7, 1e10]), *[np.full(2, v) for v in (0.2, 0.5, 0.5, 0.1)])


def test_least_mu_ignores_points_outside_the_span():
    frequency = np.array([1e6, 1e7, 2e10, 3e10])
    s11 = np.array([0.99, 2 / 7, 2 / 7, 0.99])
    s12 = np.full(4, 4 / 7)
    s22 = np.array([0.99, 1 / 7, 1 / 7, 0.99])
    assert measure.least_mu(frequency, s11, s12, s12, s22) == pytest.approx(5 / 3)


def simulate_attenuator(folder):
    shutil.copy(CASES / "attenuator" / "attenuator.sp", folder / "attenuator.sp")
    subprocess.run(["ngspice", "-b", "attenuator.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=60)


def test_sp_post_on_ngspice_attenuator(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    simulate_attenuator(folder)
    status, figures, err = run_post("sp", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["s21_db"] == pytest.approx(20 * math.log10(4 / 7), abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(2 / 7), abs=1e-6)
    assert figures["s22_db"] == pytest.approx(20 * math.log10(1 / 7), abs=1e-6)
    assert figures["s12_db"] == pytest.approx(20 * math.log10(4 / 7), abs=1e-6)
    assert figures["mu_min"] == pytest.approx(5 / 3, rel=1e-8)


@pytest.mark.parametrize("values", [(0.1, 0.3), (0.3, 0.1)])
def test_s11_worst_in_band_either_order(values):
    frequency = np.array([2.3e9, 2.40e9, 2.44e9, 2.48e9, 2.6e9])
    s11 = np.array([0.9, values[0], 0.05, values[1], 0.9])
    assert measure.worst_in_band(frequency, s11) == pytest.approx(20 * math.log10(0.3))


def test_value_at_needs_the_exact_point():
    with pytest.raises(MeasurementError, match="no point"):
        measure.value_at(np.array([2.43e9, 2.45e9]), np.array([1.0, 2.0]), TONE)


# waveform files

PD_NAMES = ["time", "i(vdd_high)", "i(vdd_low)"]


def test_missing_sweep_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    simulate_attenuator(folder)
    (folder / "sp_edge.txt").unlink()
    status, figures, err = run_post("sp", folder, monkeypatch, capsys)
    assert status != 0 and figures == {}
    assert "sp_edge.txt" in err


@pytest.mark.parametrize("damage", ["letter", "short_row", "nan", "no_header", "header_only",
                                    "one_row", "time_backwards"])
def test_garbled_waveform_fails(tmp_path, monkeypatch, capsys, damage):
    folder = run_folder(tmp_path)
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -1e-6)
    write_waveforms(folder / "pd.txt", PD_NAMES, [time, current, current])
    status, _, err = run_post("pd", folder, monkeypatch, capsys)
    assert status == 0, err
    lines = (folder / "pd.txt").read_text().splitlines()
    if damage == "letter":
        lines[500] = lines[500].replace("e-", "x-", 1)
    elif damage == "short_row":
        lines[500] = " ".join(lines[500].split()[:2])
    elif damage == "nan":
        lines[500] = " ".join(lines[500].split()[:2] + ["nan"])
    elif damage == "no_header":
        lines = lines[1:]
    elif damage == "header_only":
        lines = lines[:1]
    elif damage == "one_row":
        lines = lines[:2]
    elif damage == "time_backwards":
        lines[500], lines[501] = lines[501], lines[500]
    (folder / "pd.txt").write_text("\n".join(lines) + "\n")
    status, figures, err = run_post("pd", folder, monkeypatch, capsys)
    assert status != 0 and figures == {}
    assert err.startswith("post pd: ")


def test_waveform_from_an_earlier_run_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-6, 1001)
    write_waveforms(tmp_path / "pd.txt", PD_NAMES, [time, *[np.full_like(time, -1e-6)] * 2])
    past = clock.time() - 120
    os.utime(tmp_path / "pd.txt", (past, past))
    (tmp_path / "run.sp").write_text("deck copy\n")
    status, figures, err = run_post("pd", tmp_path, monkeypatch, capsys)
    assert status != 0 and figures == {}
    assert "earlier run" in err


def test_wrong_vector_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    time = np.linspace(0, 1e-6, 1001)
    write_waveforms(folder / "pd.txt", ["time", "i(vdd_high)", "i(vref)"], [time, *[np.full_like(time, -1e-6)] * 2])
    status, figures, err = run_post("pd", folder, monkeypatch, capsys)
    assert status != 0 and figures == {}
    assert "i(vdd_low)" in err


# supply power and current

def resistor_load(stop, window, volts, ohms, sign):
    """A source across a resistor: ngspice reports -V/R into the + terminal.

    Before the window the load draws three times as much, to catch a wrong window.
    """
    time = np.union1d(uneven_time(stop, 0.2e-9), [stop - window])
    current = np.where(time < stop - window, 3.0, 1.0) * sign * volts / ohms
    return time, np.full_like(time, volts), current


def test_power_of_resistor_load():
    time, voltage, current = resistor_load(60e-9, 20e-9, 1.8, 1.8e3, -1)
    power = measure.supply_power_mw(time, voltage, current, 40e-9, 60e-9)
    assert power == pytest.approx(1.8, rel=1e-9)


def test_power_of_absorbing_source_fails():
    time, voltage, current = resistor_load(60e-9, 20e-9, 1.8, 1.8e3, +1)
    with pytest.raises(MeasurementError, match="delivers none"):
        measure.supply_power_mw(time, voltage, current, 40e-9, 60e-9)


def test_power_below_reference_fails():
    # 1.8 V into 7.2 kohm is 0.45 mW, less than the 300 uA reference alone
    time, voltage, current = resistor_load(60e-9, 20e-9, 1.8, 7.2e3, -1)
    with pytest.raises(MeasurementError, match="reference"):
        measure.supply_power_mw(time, voltage, current, 40e-9, 60e-9)


def test_power_needs_the_whole_window():
    time, voltage, current = resistor_load(50e-9, 20e-9, 1.8, 1.8e3, -1)
    with pytest.raises(MeasurementError, match="spans"):
        measure.supply_power_mw(time, voltage, current, 40e-9, 60e-9)


def test_power_down_current_of_resistor_load(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    time, _, current = resistor_load(1e-6, 100e-9, 1.8, 1.8e6, -1)
    write_waveforms(folder / "pd.txt", PD_NAMES, [time, current, current])
    status, figures, err = run_post("pd", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures == {name: pytest.approx(1.0, rel=1e-9) for name in ("ipd_ua", "ipd_high_ua", "ipd_low_ua")}


@pytest.mark.parametrize("level", ["high", "low"])
def test_power_down_current_into_the_source_fails_the_post(tmp_path, monkeypatch, capsys, level):
    folder = run_folder(tmp_path)
    time, _, current = resistor_load(1e-6, 100e-9, 1.8, 1.8e6, -1)
    _, _, back = resistor_load(1e-6, 100e-9, 1.8, 1.8e6, +1)
    columns = {"high": current, "low": current} | {level: back}
    write_waveforms(folder / "pd.txt", PD_NAMES, [time, columns["high"], columns["low"]])
    status, figures, err = run_post("pd", folder, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "back in power-down" in err and f"gain {level}" in err


def test_power_down_current_into_the_source_keeps_its_sign():
    # a current driven back into the source reads negative, which fails a max row
    time, _, current = resistor_load(1e-6, 100e-9, 1.8, 1.8e6, +1)
    assert measure.supply_current_ua(time, current, 0.9e-6, 1e-6) == pytest.approx(-1.0, rel=1e-9)


# tone amplitude and gain

def tone(time, amplitude, frequency=TONE, phase=0.7):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def tran_case(folder, amplitude, stop=60e-9, ohms=500.0):
    """A tone with a second harmonic on a resistor load, both larger before the last 20 ns."""
    time = np.union1d(uneven_time(stop, 20e-12), [stop - 20e-9])
    early = np.where(time < stop - 20e-9, 3.0, 1.0)
    output = 0.05 + early * (tone(time, amplitude) + tone(time, 0.2 * amplitude, 2 * TONE, 0.3))
    supply = np.full_like(time, 1.8)
    current = -early * 1.8 / ohms
    write_waveforms(folder / "tran.txt", ["time", "v(rfout)", "v(supply)", "i(vdd)"],
                    [time, output, supply, current])


@pytest.mark.parametrize("ratio, expected", [(10.0, 20.0), (20.0, 26.0206), (5.0, 13.9794)])
def test_gain_of_known_tone(tmp_path, monkeypatch, capsys, ratio, expected):
    folder = run_folder(tmp_path)
    tran_case(folder, ratio * 3.162e-3)
    status, figures, err = run_post("tran", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["gain_db"] == pytest.approx(expected, abs=0.005)
    assert figures["power_mw"] == pytest.approx(1.8 * 1.8 / 500 * 1e3, rel=1e-9)


def test_gain_uses_the_settled_end():
    # the tone is ten times larger in the first 40 ns, which must not count
    time = uneven_time(60e-9, 20e-12)
    output = tone(time, 31.62e-3) * np.where(time < 40e-9, 10.0, 1.0)
    amplitude = measure.tone_amplitude(time, output, 60e-9, 20e-9)
    assert measure.gain_db(amplitude) == pytest.approx(20.0, abs=0.005)


def test_tran_shorter_than_its_window_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    tran_case(folder, 31.62e-3, stop=50e-9)
    status, figures, err = run_post("tran", folder, monkeypatch, capsys)
    assert status != 0 and figures == {}


def test_no_whole_cycle_fails():
    time = uneven_time(1e-9, 20e-12)
    with pytest.raises(MeasurementError, match="no whole cycle"):
        measure.tone_amplitude(time, tone(time, 0.1), 1e-9, 0.3e-9)


def test_gain_of_silent_output_fails():
    with pytest.raises(MeasurementError, match="no tone"):
        measure.gain_db(0.0)


# wake-up

def wake_case(envelope, enable_at=100e-9, stop=0.8e-6, vdd=1.8, step=20e-12):
    time = uneven_time(stop, step)
    enable = np.clip((time - enable_at) / 1e-9, 0, 1) * vdd
    crossing = enable_at + 0.5e-9
    output = envelope(time, crossing) * np.sin(2 * np.pi * TONE * time) + 0.9
    return time, enable, output, crossing


SETTLED = 31.62e-3
OFF = 0.3e-3


def exponential(tau, off=OFF, settled=SETTLED):
    def envelope(time, crossing):
        rise = settled * (1 - np.exp(-np.clip(time - crossing, 0, None) / tau))
        return np.where(time < crossing, off, np.maximum(rise, off))
    return envelope


def test_wake_of_known_settling_time():
    # 1 - exp(-t / tau) reaches 1 dB below settled at t = tau ln(1 / (1 - 10^(-1/20)))
    tau = 50e-9
    time, enable, output, crossing = wake_case(exponential(tau))
    seconds, gain, settled = measure.wake_up(time, enable, output, 1.8)
    assert settled
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert seconds == pytest.approx(expected, abs=0.5e-9)
    assert gain == pytest.approx(20.0, abs=0.01)


def test_wake_counts_from_enable_not_from_zero():
    tau = 50e-9
    early = wake_case(exponential(tau), enable_at=60e-9)
    late = wake_case(exponential(tau), enable_at=200e-9)
    first, _, _ = measure.wake_up(*early[:3], 1.8)
    second, _, _ = measure.wake_up(*late[:3], 1.8)
    assert first == pytest.approx(second, abs=0.5e-9)


def test_wake_takes_the_last_cycle_outside_the_band():
    # settles at about 111 ns, then dips by 3 dB for 20 ns at 300 ns after enable
    settle = exponential(50e-9)

    def envelope(time, crossing):
        dip = (time > crossing + 300e-9) & (time < crossing + 320e-9)
        return settle(time, crossing) * np.where(dip, 10 ** (-3 / 20), 1.0)

    time, enable, output, _ = wake_case(envelope)
    seconds, _, _ = measure.wake_up(time, enable, output, 1.8)
    assert seconds == pytest.approx(320e-9, abs=0.5e-9)


def test_wake_that_never_wakes_fails():
    # Cblk entered in nF: tau of 30 us leaves the output near its off-state feedthrough, and
    # the figure is the whole 699.5 ns from enable to the end, above the 500 ns limit
    time, enable, output, crossing = wake_case(exponential(30e-6))
    seconds, gain, settled = measure.wake_up(time, enable, output, 1.8)
    assert not settled
    assert seconds == pytest.approx(0.8e-6 - crossing, abs=1e-12)
    assert gain < 10


def test_wake_with_constant_feedthrough_fails():
    time, enable, output, crossing = wake_case(lambda time, crossing: np.full_like(time, 1e-3))
    seconds, gain, settled = measure.wake_up(time, enable, output, 1.8)
    assert not settled
    assert seconds == pytest.approx(0.8e-6 - crossing, abs=1e-12)
    assert gain == pytest.approx(20 * math.log10(1e-3 / 3.162e-3), abs=0.01)


def test_wake_still_rising_in_settled_window_fails():
    # tau of 200 ns leaves 0.2 dB between the halves of the settled window
    time, enable, output, crossing = wake_case(exponential(200e-9))
    seconds, gain, settled = measure.wake_up(time, enable, output, 1.8)
    assert not settled
    assert seconds == pytest.approx(0.8e-6 - crossing, abs=1e-12)


def test_wake_post_prints_a_failing_figure_for_an_amplifier_that_never_wakes(
        tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    time, enable, output, crossing = wake_case(exponential(30e-6))
    write_waveforms(folder / "wake.txt", ["time", "v(rfout)", "v(enable)", "v(supply)"],
                    [time, output, enable, np.full_like(time, 1.8)])
    status, figures, err = run_post("wake", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["wake_ns"] == pytest.approx((0.8e-6 - crossing) * 1e9, abs=1e-3)
    assert figures["wake_ns"] > 500
    assert "not settled" in err


def test_wake_with_amplifier_already_on_fails():
    time, enable, output, _ = wake_case(exponential(50e-9, off=SETTLED / 3))
    with pytest.raises(MeasurementError, match="before enable"):
        measure.wake_up(time, enable, output, 1.8)


def test_wake_with_enable_never_rising_fails():
    time, _, output, _ = wake_case(exponential(50e-9))
    with pytest.raises(MeasurementError, match="never crosses"):
        measure.wake_up(time, np.zeros_like(time), output, 1.8)


def test_wake_run_too_short_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    time, enable, output, _ = wake_case(exponential(50e-9), stop=0.7e-6)
    write_waveforms(folder / "wake.txt", ["time", "v(rfout)", "v(enable)", "v(supply)"],
                    [time, output, enable, np.full_like(time, 1.8)])
    status, figures, err = run_post("wake", folder, monkeypatch, capsys)
    assert status != 0 and figures == {}


def test_wake_post_prints_both_figures(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    time, enable, output, _ = wake_case(exponential(50e-9))
    write_waveforms(folder / "wake.txt", ["time", "v(rfout)", "v(enable)", "v(supply)"],
                    [time, output, enable, np.full_like(time, 1.8)])
    status, figures, err = run_post("wake", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["wake_ns"] == pytest.approx(50 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=0.5)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)


# two-tone intercept

LOW, HIGH = post.IIP3_TONES_HZ


def two_tones(fundamentals, products, stop=250e-9, step=10e-12):
    time = uneven_time(stop, step)
    low, high = fundamentals
    lower, upper = products
    output = (tone(time, low, LOW, 0.1) + tone(time, high, HIGH, 0.5)
              + tone(time, lower, 2 * LOW - HIGH, 1.1) + tone(time, upper, 2 * HIGH - LOW, 2.0)
              + tone(time, 0.01, 2 * LOW, 0.2) + 0.3)
    return time, output


@pytest.mark.parametrize("products", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_iip3_from_known_products_either_order(products):
    # 40 dB below the fundamental on one side and 34 dB on the other: -30 + 34 / 2
    time, output = two_tones((0.1, 0.1), products)
    intercept, amplitude = measure.two_tone_iip3(time, output, LOW, HIGH, 250e-9, 200e-9, -30)
    assert intercept == pytest.approx(-30 + 10 * math.log10(0.1 / 2e-3), abs=0.01)
    assert amplitude["lower_product"] == pytest.approx(products[0], rel=1e-3)


@pytest.mark.parametrize("fundamentals", [(0.1, 0.05), (0.05, 0.1)])
def test_iip3_pairs_each_product_with_its_own_tone(fundamentals):
    time, output = two_tones(fundamentals, (1e-3, 1e-3))
    intercept, _ = measure.two_tone_iip3(time, output, LOW, HIGH, 250e-9, 200e-9, -30)
    assert intercept == pytest.approx(-30 + 10 * math.log10(0.05 / 1e-3), abs=0.01)


def test_iip3_of_cubic_amplifier():
    # y = 4 (x - 100 x^3) with 10 mV a tone (-30 dBm in 50 ohm): the products are
    # 3/4 100 A^3 and the fundamentals compress to A (1 - 9/4 100 A^2)
    amplitude = 10e-3
    time = uneven_time(250e-9, 10e-12)
    x = tone(time, amplitude, LOW, 0.0) + tone(time, amplitude, HIGH, 0.4)
    y = 4 * (x - 100 * x ** 3)
    intercept, _ = measure.two_tone_iip3(time, y, LOW, HIGH, 250e-9, 200e-9, -30)
    ratio = (1 - 2.25 * 100 * amplitude ** 2) / (0.75 * 100 * amplitude ** 2)
    assert intercept == pytest.approx(-30 + 10 * math.log10(ratio), abs=0.01)
    assert intercept == pytest.approx(-8.85, abs=0.01)


def test_iip3_without_products_fails():
    time, output = two_tones((0.1, 0.1), (0.0, 0.0))
    with pytest.raises(MeasurementError, match="floor"):
        measure.two_tone_iip3(time, output, LOW, HIGH, 250e-9, 200e-9, -30)


def test_iip3_off_the_beat_grid_fails():
    time, output = two_tones((0.1, 0.1), (1e-3, 1e-3))
    with pytest.raises(MeasurementError, match="whole multiple"):
        measure.two_tone_iip3(time, output, LOW + 1e6, HIGH + 1e6, 250e-9, 200e-9, -30)


def test_iip3_run_shorter_than_a_beat_fails():
    time, output = two_tones((0.1, 0.1), (1e-3, 1e-3), stop=150e-9)
    with pytest.raises(MeasurementError):
        measure.two_tone_iip3(time, output, LOW, HIGH, 150e-9, 150e-9, -30)


def test_iip3_post(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    time, output = two_tones((0.1, 0.1), (1e-3, 1e-3))
    write_waveforms(folder / "iip3.txt", ["time", "v(rfout)"], [time, output])
    status, figures, err = run_post("iip3", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures == {"iip3_dbm": pytest.approx(-10.0, abs=0.01)}


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["tran"]) != 0
    assert capsys.readouterr().out == ""


# noise contributions

def noise_columns(devices, gain=10.0, frequency=(2.43e9, 2.44e9, 2.45e9), partials=()):
    """Output noise vectors of named devices, in V/rtHz, flat over frequency."""
    columns = {"frequency": np.array(frequency, dtype=complex)}
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    columns["onoise_spectrum"] = np.full(len(frequency), total)
    columns["inoise_spectrum"] = np.full(len(frequency), total / gain)
    for name, value in devices.items():
        columns[name] = np.full(len(frequency), value)
    for name in partials:
        columns[name] = np.full(len(frequency), 1.0)
    return columns


KT_50 = 4 * 1.380649e-23 * 290 * 50


def test_noise_contributions_split_the_excess_by_power():
    # lg gives three times m1's noise power, and the two add to F - 1 = 1
    devices = {
        "onoise_r.xfixture.xlg.r1": math.sqrt(0.75 * KT_50) * 10,
        "onoise.m.xfixture.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8": math.sqrt(0.25 * KT_50) * 10,
    }
    partials = ("onoise_r.xfixture.xlg.r1_thermal",
                "onoise.m.xfixture.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8.id")
    columns = noise_columns(devices, partials=partials)
    excess, shares = measure.noise_contributions(columns, 2.44e9, SCHEMATIC_ROLES)
    assert excess == pytest.approx(1.0, rel=1e-9)
    assert shares == {"lg": pytest.approx(0.75, rel=1e-9), "m1": pytest.approx(0.25, rel=1e-9)}


CORE_ROLES = measure.core_roles((ROOT / "spice" / "lna_core.spice").read_text())
SCHEMATIC_ROLES = measure.macro_roles("".join((ROOT / "spice" / name).read_text()
                                              for name in ("lna.spice", "lna_core.spice", "lna_clamp.spice")))


def test_noise_groups_of_the_macro():
    def group(vector):
        return measure.noise_group(vector, SCHEMATIC_ROLES)
    assert group("onoise.m.xfixture.xlna.xclamp.xm7.msky130_fd_pr__nfet_01v8") == "clamp"
    assert group("onoise.m.xfixture.xlna.xcore.xmb.msky130_fd_pr__nfet_01v8") == "mirror"
    assert group("onoise.m.xfixture.xlna.xcore.xmdiv.msky130_fd_pr__nfet_01v8") == "switches"
    assert group("onoise.m.xfixture.xlna.xcore.xm2b.msky130_fd_pr__nfet_01v8") == "m2"
    assert group("onoise.m.xfixture.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8") == "m3"
    assert group("onoise.m.xfixture.xlna.xcore.xmslowp.msky130_fd_pr__pfet_01v8") == "cascode_bias"
    assert group("onoise_r.xfixture.xlna.xcore.xrtopl.x0.rbody") == "cascode_bias"
    assert group("onoise_r.xfixture.xlna.xrb.x0.rbody") == "rb"
    assert group("onoise_r.xfixture.xlna.xrb.x0.rhead") == "rb"
    assert group("onoise_r.xfixture.xlna.xrdamp.rsky130_fd_pr__res_generic_po") == "rdamp"
    assert group("onoise_r.xfixture.renable") == "bench"
    assert group("onoise_r.xfixture.xlna.xrb.x0.rbody_thermal") is None
    assert group("onoise_spectrum") is None


def test_noise_contributions_fail_when_devices_miss_the_total():
    columns = noise_columns({"onoise_r.xfixture.xlg.r1": 1e-9})
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 2
    with pytest.raises(MeasurementError, match="add to"):
        measure.noise_contributions(columns, 2.44e9, SCHEMATIC_ROLES)


def test_noise_contributions_fail_off_the_tone():
    columns = noise_columns({"onoise_r.xfixture.xlg.r1": 1e-9}, frequency=(2.43e9, 2.45e9))
    with pytest.raises(MeasurementError, match="no single point"):
        measure.noise_contributions(columns, 2.44e9, SCHEMATIC_ROLES)


def test_noise_vector_outside_the_fixture_fails():
    with pytest.raises(MeasurementError, match="fixture"):
        measure.noise_group("onoise_r.rstray", SCHEMATIC_ROLES)


def test_core_roles_of_the_schematic():
    assert CORE_ROLES["xm1"] == "m1"
    assert CORE_ROLES["xm2a"] == "m2"
    assert CORE_ROLES["xm2b"] == "m2"
    assert CORE_ROLES["xm3"] == "m3"
    assert CORE_ROLES["xmb"] == "mirror"
    assert CORE_ROLES["xmbc"] == "mirror"
    assert CORE_ROLES["xrtop"] == "cascode_bias"
    assert CORE_ROLES["xmgate"] == "switches"


def test_core_roles_of_the_schematic_leave_only_pull_downs_among_the_switches():
    roles = list(CORE_ROLES.values())
    assert {name for name, role in CORE_ROLES.items() if role == "switches"} == {
        "xmdiv", "xmgate", "xmvcas", "xmcascode", "xmpullh", "xmpulll"}
    assert roles.count("m2") == 2 and roles.count("m3") == 1


@pytest.mark.parametrize("device", ["xmcas", "xmheadh", "xrcasl", "xmrepm", "xmreph", "xmfootv", "xmfootl",
                                    "xmi1p", "xmslown", "xmdelay", "xmhp2", "xmln3", "xmtie1", "xmtie2"])
def test_core_roles_give_the_dividers_and_the_decode_to_the_cascode_bias(device):
    assert CORE_ROLES[device] == "cascode_bias"


RENUMBERED_CORE = """.subckt lna_core g s d vcas iref en vdd vss
X0 x g s vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 w=5 l=0.15
X1 x vcas d vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 vss iref mirror vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 top cascode vss sky130_fd_pr__res_high_po_0p35 l=28
X4 g en vss vss sky130_fd_pr__nfet_01v8 w=0.42
+ l=0.15
X5 x vcash d vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X6 x vcasl vdd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X7 low_replica low_replica low_foot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X8 vcash high_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 x d 35f
.ends
"""


def test_core_roles_of_renumbered_devices():
    roles = measure.core_roles(RENUMBERED_CORE)
    assert roles == {"x0": "m1", "x1": "m2", "x2": "mirror", "x3": "cascode_bias", "x4": "switches", "x5": "m2",
                     "x6": "m3", "x7": "cascode_bias", "x8": "switches"}
    macro = ".subckt lna rfin lg ls ld rfout en iref vdd vss\nxcore g ls ld vcas iref en vdd vss lna_core\n.ends\n"
    roles = measure.macro_roles(macro + RENUMBERED_CORE)
    assert measure.noise_group("onoise.m.xfixture.xlna.xcore.x1.msky130_fd_pr__nfet_01v8", roles) == "m2"
    assert measure.noise_group("onoise.m.xfixture.xlna.xcore.x6.msky130_fd_pr__nfet_01v8", roles) == "m3"


def test_macro_roles_of_a_flat_extraction():
    netlist = """.subckt lna rfin lg ls ld rfout en iref vdd vss
X0 xcore_x g ls vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 ld vcas xcore_x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 rfin vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18
X3 g iref vss sky130_fd_pr__res_high_po_0p35 l=9.1
X4 damp vdd sky130_fd_pr__res_generic_po w=20 l=3.1
X5 xcore_top vcas vss sky130_fd_pr__res_high_po_0p35 l=28
X6 xcore_mirror iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X7 g lg sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
X8 vdd ld vss sky130_fd_pr__res_high_po_1p41 l=4.9
X9 xcore_enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
X10 xcore_x vcash ld vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X11 vdd vcasl xcore_x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X12 xcore_x vcasl vdd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X13 vcasl xcore_low_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X14 xcore_high_foot xcore_high_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X15 xcore_high_top xcore_high_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X16 xcore_low_n xcore_gain_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 g vss 20f
.ends
"""
    roles = measure.macro_roles(netlist)
    assert roles == {"x0": "m1", "x1": "m2", "x2": "clamp", "x3": "rb", "x4": "rdamp", "x5": "cascode_bias",
                     "x6": "mirror", "x7": None, "x8": "rd", "x9": "cascode_bias", "x10": "m2", "x11": "m3",
                     "x12": "m3", "x13": "switches", "x14": "cascode_bias", "x15": "cascode_bias",
                     "x16": "cascode_bias"}
    assert measure.noise_group("onoise.m.xfixture.xlna.x0.msky130_fd_pr__nfet_01v8", roles) == "m1"
    assert measure.noise_group("onoise.m.xfixture.xlna.x11.msky130_fd_pr__nfet_01v8", roles) == "m3"
    assert measure.noise_group("onoise_r.xfixture.xlna.x4.rsky130_fd_pr__res_generic_po", roles) == "rdamp"
    assert measure.noise_group("onoise_r.xfixture.xlna.x3.x0.rbody", roles) == "rb"
    with pytest.raises(MeasurementError, match="no noise"):
        measure.noise_group("onoise_r.xfixture.xlna.x7.x0.rbody", roles)
    with pytest.raises(MeasurementError, match="macro's netlist"):
        measure.noise_group("onoise.m.xfixture.xlna.x99.msky130_fd_pr__nfet_01v8", roles)


def test_macro_roles_fail_without_the_input_device():
    with pytest.raises(MeasurementError, match="gate on g"):
        measure.macro_roles(".subckt lna rfin vss\nX0 rfin vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18\n.ends\n")


def test_core_roles_fail_without_the_core():
    with pytest.raises(MeasurementError):
        measure.core_roles(".subckt lna_clamp pad vss\n.ends\n")


def test_noise_vector_of_an_unknown_core_device_fails():
    with pytest.raises(MeasurementError, match="macro's netlist"):
        measure.noise_group("onoise.m.xfixture.xlna.xcore.x99.msky130_fd_pr__nfet_01v8", SCHEMATIC_ROLES)


def test_tone_amplitudes_separate_a_tone_from_a_blocker():
    time = np.linspace(0, 150e-9, 30001)
    output = (0.02 * np.sin(2 * np.pi * 2.44e9 * time + 0.3) + 0.4 * np.cos(2 * np.pi * 2.0e9 * time)
              + 0.1 + 1e6 * time * 0.01)
    tone, blocker = measure.tone_amplitudes(time, output, (2.44e9, 2.0e9), 150e-9, 50e-9)
    assert tone == pytest.approx(0.02, rel=1e-3)
    assert blocker == pytest.approx(0.4, rel=1e-3)


def test_tone_amplitudes_fail_on_a_window_of_broken_cycles():
    time = np.linspace(0, 150e-9, 30001)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.tone_amplitudes(time, np.sin(2 * np.pi * 2.44e9 * time), (2.44e9, 2.01e9), 150e-9, 50e-9)


def test_available_peak_of_minus_40_dbm():
    assert measure.available_peak(-40) == pytest.approx(6.325e-3, rel=1e-3)
    assert measure.available_peak(0) == pytest.approx(0.6325, rel=1e-3)


def test_compression_point_by_hand():
    # 15 dB small-signal gain, 14.5 dB at -10 dBm and 13.5 dB at -5 dBm: 1 dB down at -7.5 dBm
    levels = (-40, -15, -10, -5, 0)
    assert measure.compression_point(levels, (15.0, 14.9, 14.5, 13.5, 11.0)) == pytest.approx(-7.5)


def test_compression_point_fails_without_compression():
    with pytest.raises(MeasurementError, match="falls by"):
        measure.compression_point((-40, -20, 0), (15.0, 14.9, 14.6))


def test_compression_point_fails_on_falling_levels():
    with pytest.raises(MeasurementError):
        measure.compression_point((-10, -40), (14.0, 15.0))


def test_gain_at_level_against_a_matched_load():
    # a matched load sees half the open-circuit peak, 316.2 mV at 0 dBm
    assert measure.gain_at_level_db(0.3162, 0) == pytest.approx(0.0, abs=1e-3)
    assert measure.gain_at_level_db(0.3162 * 10 ** (6.8 / 20), 0) == pytest.approx(6.8, abs=1e-3)
    assert measure.gain_at_level_db(3.162e-3 * 10 ** (14.5 / 20), -40) == pytest.approx(14.5, abs=1e-3)


def test_gain_at_level_fails_without_a_tone():
    with pytest.raises(MeasurementError, match="no tone"):
        measure.gain_at_level_db(0.0, 0)


def test_extremes_find_the_crests_between_points():
    # 2.5 GHz on 20 ps points with every crest halfway between two of them, 1.2% above both
    time = np.arange(15001) * 20e-12
    values = 0.29 * np.sin(2 * np.pi * 2.5e9 * (time - 10e-12) + np.pi / 2) + 0.04
    assert values.max() < 0.33 - 3e-3
    lowest, highest = measure.extremes(time, values, 100e-9, 300e-9)
    assert highest == pytest.approx(0.33, abs=3e-4)
    assert lowest == pytest.approx(-0.25, abs=3e-4)


def test_extremes_keep_to_the_window():
    time = np.linspace(0, 300e-9, 15001)
    values = np.where(time > 200e-9, 1.0, 0.0) * np.sin(2 * np.pi * TONE * time)
    lowest, highest = measure.extremes(time, values, 0, 150e-9)
    assert abs(lowest) < 1e-9 and abs(highest) < 1e-9


def test_extremes_fail_beyond_the_run():
    time = np.linspace(0, 250e-9, 12501)
    with pytest.raises(MeasurementError, match="the run spans"):
        measure.extremes(time, np.sin(2 * np.pi * TONE * time), 100e-9, 300e-9)


# blockers

def test_tone_amplitudes_separate_a_tone_from_a_blocker_at_5500_mhz():
    time = uneven_time(post.LINEARITY_STOP, 10e-12)
    output = (0.02 * np.sin(2 * np.pi * TONE * time + 0.3) + 0.3 * np.cos(2 * np.pi * 5.5e9 * time)
              + 0.004 * np.sin(2 * np.pi * 3.06e9 * time) + 0.002 * np.sin(2 * np.pi * 8.56e9 * time)
              + 0.05 + 1e6 * time * 0.01)
    tone, blocker = measure.tone_amplitudes(time, output, (TONE, post.UPPER_BLOCKER_HZ),
                                            post.LINEARITY_STOP, post.LINEARITY_WINDOW)
    assert tone == pytest.approx(0.02, rel=1e-3)
    assert blocker == pytest.approx(0.3, rel=1e-3)


def test_tone_amplitudes_need_whole_cycles_at_5500_mhz():
    # 25 ns holds 61 cycles at 2.44 GHz but 137.5 at 5.5 GHz
    time = uneven_time(post.LINEARITY_STOP, 10e-12)
    with pytest.raises(MeasurementError, match="whole number"):
        measure.tone_amplitudes(time, np.sin(2 * np.pi * TONE * time), (TONE, post.UPPER_BLOCKER_HZ),
                                post.LINEARITY_STOP, 25e-9)


def tone_at_gain(time, gain_db, phase=0.0):
    return measure.REFERENCE_AMPLITUDE * 10 ** (gain_db / 20) * np.sin(2 * np.pi * TONE * time + phase)


BLOCKER_OUTPUTS = {"none": (0.0, None, 0.0), "m30": (0.01, 2.0e9, 0.02), "m20": (0.1, 2.0e9, 0.06),
                   "m15": (0.4, 2.0e9, 0.1), "m10": (1.8, 2.0e9, 0.2), "5500_m10": (0.7, 5.5e9, 0.1)}


def write_blocker_run(folder, leave_out=None):
    time = uneven_time(post.LINEARITY_STOP, 10e-12)
    names, columns = ["time"], [time]
    for name, (loss, blocker_hz, blocker) in BLOCKER_OUTPUTS.items():
        if name == leave_out:
            continue
        output = tone_at_gain(time, 14.5 - loss, phase=0.4) + 0.01 + 2e5 * time * 0.01
        if blocker_hz:
            output = output + blocker * np.sin(2 * np.pi * blocker_hz * time + 1.1)
        names.append(f"v(rfout_{name})")
        columns.append(output)
    write_waveforms(folder / "blocker.txt", names, columns)


def test_blocker_post_reads_the_loss_beside_each_blocker(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    write_blocker_run(folder)
    status, figures, err = run_post("blocker", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["gain_db"] == pytest.approx(14.5, abs=1e-3)
    # The line that tone_amplitudes takes out of the window holds a little of each tone, so a
    # blocker 20 times the tone moves the tone's gain by about 0.004 dB.
    for name in ("m30", "m20", "m15", "m10"):
        assert figures[f"desense_{name}_db"] == pytest.approx(BLOCKER_OUTPUTS[name][0], abs=5e-3)
    assert figures["desense_5500mhz_m10_db"] == pytest.approx(0.7, abs=5e-3)


def test_blocker_post_without_the_5500_mhz_output_fails(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    write_blocker_run(folder, leave_out="5500_m10")
    status, figures, err = run_post("blocker", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert "v(rfout_5500_m10)" in err


# overload and recovery

def overload_run(folder, stop=post.OVERLOAD_STOP):
    """A -40 dBm tone throughout at 14.5 dB of gain, and 14.2 dB once a 0 dBm tone with 6.8 dB
    of gain has been on from 100 to 300 ns."""
    time = np.arange(0, stop + 1e-13, 20e-12)
    envelope = np.interp(time, [0, 100e-9, 102e-9, 298e-9, 300e-9], [0, 0, 1, 1, 0])
    carrier = np.sin(2 * np.pi * TONE * time + 0.4)
    small = measure.REFERENCE_AMPLITUDE * 10 ** (np.where(time < 300e-9, 14.5, 14.2) / 20)
    large = measure.available_peak(0) / 2 * 10 ** (6.8 / 20) - small[0]
    output = (small + envelope * large) * carrier
    pad = 3e-3 * np.sin(2 * np.pi * TONE * time) + envelope * (0.29 * np.sin(2 * np.pi * TONE * time) + 0.04)
    write_waveforms(folder / "overload.txt", ["time", "v(rfin)", "v(rfout)"], [time, pad, output])


def test_overload_post_reads_gain_pad_and_recovery(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    overload_run(folder)
    status, figures, err = run_post("overload", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["gain_db"] == pytest.approx(14.5, abs=1e-3)
    assert figures["gain_0_db"] == pytest.approx(6.8, abs=1e-3)
    assert figures["rfin_max_v"] == pytest.approx(0.333, abs=1e-3)
    assert figures["rfin_min_v"] == pytest.approx(-0.253, abs=1e-3)
    assert figures["recovery_db"] == pytest.approx(0.3, abs=1e-3)


def test_overload_post_fails_on_a_short_run(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    overload_run(folder, stop=1.0e-6)
    status, figures, err = run_post("overload", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert "the run spans" in err


@pytest.mark.parametrize("damage", ["no_file", "no_pad", "nan"])
def test_overload_post_fails_on_a_missing_or_garbled_waveform(tmp_path, monkeypatch, capsys, damage):
    folder = run_folder(tmp_path)
    overload_run(folder)
    path = folder / "overload.txt"
    lines = path.read_text().splitlines()
    if damage == "no_file":
        path.unlink()
    elif damage == "no_pad":
        path.write_text("\n".join(line.split(maxsplit=2)[0] + " " + line.split(maxsplit=2)[2] for line in lines) + "\n")
    elif damage == "nan":
        lines[9000] = " ".join(lines[9000].split()[:2] + ["nan"])
        path.write_text("\n".join(lines) + "\n")
    status, figures, err = run_post("overload", folder, monkeypatch, capsys)
    assert status == 1 and figures == {}
    assert err.startswith("post overload: ")


# supply ripple

def series_resonance(frequency, lead=1e-9, resistance=0.2, capacitance=20e-12):
    """Voltage across a capacitor fed through a lead, per volt of ripple."""
    omega = 2 * np.pi * frequency
    shunt = 1 / (1j * omega * capacitance)
    return shunt / (resistance + 1j * omega * lead + shunt)


def test_supply_peak_of_a_known_resonance():
    frequency = np.logspace(7, np.log10(6e9), 4001)
    level, where = measure.peak_in_span(frequency, series_resonance(frequency), measure.SUPPLY_SPAN_HZ)
    # q = sqrt(l / c) / r = 35.4 at 1.125 GHz
    assert where == pytest.approx(1 / (2 * np.pi * np.sqrt(1e-9 * 20e-12)), rel=2e-3)
    assert level == pytest.approx(20 * np.log10(np.sqrt(1e-9 / 20e-12) / 0.2), abs=0.1)


def test_supply_peak_needs_the_whole_span():
    frequency = np.logspace(8, np.log10(6e9), 401)
    with pytest.raises(MeasurementError, match="does not cover"):
        measure.peak_in_span(frequency, series_resonance(frequency), measure.SUPPLY_SPAN_HZ)


def test_supply_post_reads_both_paths(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    frequency = np.logspace(7, np.log10(6e9), 2001)
    vdd = series_resonance(frequency)
    output = 0.1 * series_resonance(frequency, capacitance=80e-12)
    write_waveforms(folder / "supply.txt", ["frequency", "v(xfixture.vdd)", "v(xfixture.vdd)", "v(rfout)", "v(rfout)"],
                    [frequency, vdd.real, vdd.imag, output.real, output.imag])
    status, figures, err = run_post("supply", folder, monkeypatch, capsys)
    assert status == 0, err
    assert figures["vdd_peak_ghz"] == pytest.approx(1.125, rel=5e-3)
    assert figures["supply_to_out_ghz"] == pytest.approx(0.5627, rel=5e-3)
    assert figures["supply_to_out_db"] == pytest.approx(figures["vdd_peak_db"] - 20 - 6.02, abs=0.2)


def test_supply_post_without_its_file_fails(tmp_path, monkeypatch, capsys):
    status, figures, err = run_post("supply", run_folder(tmp_path), monkeypatch, capsys)
    assert status == 1
    assert "supply.txt" in err
