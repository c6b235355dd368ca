import os
import sys
from pathlib import Path

import numpy as np

from lna import measure
from lna.measure import MeasurementError

TRAN_STOP = 60e-9
TRAN_WINDOW = 20e-9
PD_STOP = 1e-6
PD_WINDOW = 100e-9
WAKE_STOP = 0.8e-6
SWITCH_STOP = 2.2e-6
# the switching run's segments: enable with gain low, gain up, gain down
SWITCH_SEGMENTS = ((0.0, (0.6e-6, 0.8e-6)), (0.8e-6, (1.3e-6, 1.5e-6)), (1.5e-6, (2.0e-6, 2.2e-6)))
IIP3_STOP = 250e-9
IIP3_WINDOW = 200e-9
IIP3_TONES_HZ = (2.440e9, 2.445e9)
IIP3_INPUT_DBM = -30.0
LINEARITY_STOP = 150e-9
LINEARITY_WINDOW = 50e-9
COMPRESSION_LEVELS_DBM = (-40, -25, -20, -15, -10, -5, 0)
BLOCKER_LEVELS_DBM = (-30, -20, -15, -10)
BLOCKER_HZ = 2.0e9
UPPER_BLOCKER_HZ = 5.5e9
OVERLOAD_STOP = 1.3e-6
OVERLOAD_ON = (100e-9, 300e-9)
OVERLOAD_EDGE = 2e-9
OVERLOAD_DBM = 0
RECOVERY_DELAY = 1e-6
RECOVERY_WINDOW = 20e-9


def level_name(dbm):
    return f"m{-dbm}" if dbm < 0 else f"{dbm}"


def waveforms(folder, name):
    """Read a file that this run's deck wrote, never one left by an earlier run."""
    path = folder / name
    deck = folder / "run.sp"
    if not path.is_file():
        raise MeasurementError(f"{name}: the deck wrote no such file in {folder}")
    if not deck.is_file():
        raise MeasurementError(f"{folder} holds no run.sp, so {name} can't be tied to a run")
    if path.stat().st_mtime < deck.stat().st_mtime:
        raise MeasurementError(f"{name} is older than run.sp and comes from an earlier run")
    return measure.read_waveforms(path)


S_NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


def two_port(folder, prefix):
    """Figures of the decade sweep, the 20 GHz point and the band that a deck wrote as PREFIX_*.txt."""
    names = S_NAMES
    files = [f"{prefix}_{part}.txt" for part in ("sweep", "edge", "band")]
    sweeps = {name: waveforms(folder, name) for name in files}
    band = sweeps[files[2]]
    frequency = measure.column(band, "frequency", files[2]).real
    s11, s12, s21, s22 = (measure.column(band, n, files[2]) for n in names)

    # the decade sweep stops short of 20 GHz, so a point of its own closes the span
    every_frequency = np.concatenate([measure.column(data, "frequency", name).real
                                      for name, data in sweeps.items()])
    every_s = [np.concatenate([measure.column(data, n, name) for name, data in sweeps.items()])
               for n in names]
    mu = measure.least_mu(every_frequency, *every_s)

    at_tone = {n: measure.value_at(frequency, s, measure.TONE_HZ)
               for n, s in zip(names, (s11, s12, s21, s22))}
    return [
        ("s21_db", float(measure.db(at_tone["s_2_1"]))),
        ("s11_max_db", measure.worst_in_band(frequency, s11)),
        ("s22_db", float(measure.db(at_tone["s_2_2"]))),
        ("s12_db", float(measure.db(at_tone["s_1_2"]))),
        ("mu_min", mu),
    ]


def sp(folder):
    return two_port(folder, "sp")


def modes(folder):
    low = dict(two_port(folder, "modes_low"))
    high = waveforms(folder, "modes_high.txt")
    frequency = measure.column(high, "frequency", "modes_high.txt").real
    s21_high = measure.db(measure.value_at(frequency, measure.column(high, "s_2_1", "modes_high.txt"),
                                           measure.TONE_HZ))
    noise_data = waveforms(folder, "modes_low_noise.txt")
    noise_frequency = measure.column(noise_data, "frequency", "modes_low_noise.txt").real
    referred = measure.value_at(noise_frequency, measure.column(noise_data, "inoise_spectrum", "modes_low_noise.txt"),
                                measure.TONE_HZ).real
    if not referred > 0:
        raise MeasurementError("modes_low_noise.txt: the input-referred noise is not a positive number")
    density = referred ** 2
    return [
        ("step_db", float(s21_high) - low["s21_db"]),
        ("s21_high_db", float(s21_high)),
        ("s21_low_db", low["s21_db"]),
        ("s11_low_max_db", low["s11_max_db"]),
        ("s22_low_db", low["s22_db"]),
        ("mu_low_min", low["mu_min"]),
        ("nf_low_db", measure.noise_figure_db(density)),
    ]


def noise(folder):
    columns = waveforms(folder, "noise_contributions.txt")
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{folder} holds no cells.spice, so the core's devices can't be grouped")
    roles = measure.macro_roles(cells.read_text())
    excess, contributions = measure.noise_contributions(columns, measure.TONE_HZ, roles)
    figures = [("excess_noise_factor", excess)]
    figures += [(f"contribution_{group}", share)
                for group, share in sorted(contributions.items(), key=lambda item: -item[1])]
    return figures


def tran(folder):
    data = waveforms(folder, "tran.txt")
    time = measure.column(data, "time", "tran.txt")
    output = measure.column(data, "v(rfout)", "tran.txt")
    supply = measure.column(data, "v(supply)", "tran.txt")
    current = measure.column(data, "i(vdd)", "tran.txt")
    amplitude = measure.tone_amplitude(time, output, TRAN_STOP, TRAN_WINDOW)
    return [
        ("gain_db", measure.gain_db(amplitude)),
        ("power_mw", measure.supply_power_mw(time, supply, current,
                                             TRAN_STOP - TRAN_WINDOW, TRAN_STOP)),
    ]


def pd(folder):
    data = waveforms(folder, "pd.txt")
    time = measure.column(data, "time", "pd.txt")
    figures = {}
    for level in ("high", "low"):
        current = measure.column(data, f"i(vdd_{level})", "pd.txt")
        microamperes = measure.supply_current_ua(time, current, PD_STOP - PD_WINDOW, PD_STOP)
        # The bench lists these in as_printed, so that signoff reads a figure of a few pA,
        # and a negative reading would then meet the max row. It is refused here instead.
        if microamperes < 0:
            raise MeasurementError(f"the supply takes {-microamperes:.4g} uA back in power-down "
                                   f"with gain {level}")
        figures[f"ipd_{level}_ua"] = microamperes
    return [("ipd_ua", max(figures.values())), *figures.items()]


def wake(folder):
    data = waveforms(folder, "wake.txt")
    time = measure.column(data, "time", "wake.txt")
    output = measure.column(data, "v(rfout)", "wake.txt")
    enable = measure.column(data, "v(enable)", "wake.txt")
    supply = measure.column(data, "v(supply)", "wake.txt")
    measure.covers(time, 0, WAKE_STOP, "wake")
    seconds, gain, settled = measure.wake_up(time, enable, output, float(np.median(supply)))
    if not settled:
        print(f"post wake: the output has not settled at {gain:.3g} dB of gain by the end of the "
              "run, so wake_ns is the time from enable to the end of the run", file=sys.stderr)
    return [("wake_ns", seconds * 1e9), ("gain_db", gain)]


def switch(folder):
    data = waveforms(folder, "switch.txt")
    time = measure.column(data, "time", "switch.txt")
    output = measure.column(data, "v(rfout)", "switch.txt")
    enable = measure.column(data, "v(enable)", "switch.txt")
    gain = measure.column(data, "v(xfixture.gain)", "switch.txt")
    supply = measure.column(data, "v(supply)", "switch.txt")
    reference = measure.column(data, "v(xfixture.iref)", "switch.txt")
    measure.covers(time, 0, SWITCH_STOP, "switch")
    vdd = float(np.median(supply))

    (_, wake_window), (up_start, up_window), (down_start, down_window) = SWITCH_SEGMENTS
    waking, low_gain, woke = measure.wake_up(time, enable, output, vdd, wake_window,
                                             minimum_gain_db=measure.MINIMUM_WAKE_GAIN_DB - measure.STEP_RANGE_DB[1])
    woken = measure.settled_window(time, output, wake_window)[0] if woke else None
    up, high, step_up, up_settled = measure.settling(time, gain, output, vdd, up_start, up_window,
                                                     rising=True, previous=woken)
    down, _, step_down, down_settled = measure.settling(time, gain, output, vdd, down_start, down_window,
                                                        rising=False, previous=high if up_settled else None)
    for settled, what in ((woke, "enable"), (up_settled, "the rising gain pin"), (down_settled, "the falling gain pin")):
        if not settled:
            print(f"post switch: the output has not settled after {what}, so its time runs to the end "
                  "of its segment", file=sys.stderr)
    steps = [(f"step_{direction}_db", step) for direction, step in (("up", step_up), ("down", step_down))
             if step is not None]
    return [
        ("wake_low_ns", waking * 1e9),
        ("settle_up_ns", up * 1e9),
        ("settle_down_ns", down * 1e9),
        ("settle_ns", max(up, down) * 1e9),
        *steps,
        ("gain_low_db", low_gain),
        ("iref_peak_v", float(reference.max())),
    ]


def linearity_low(folder):
    return compression(folder, "linearity_low.txt")


def compression_low(folder):
    data = waveforms(folder, "compression_low.txt")
    time = measure.column(data, "time", "compression_low.txt")
    gains = {}
    for dbm in (-40, -10):
        output = measure.column(data, f"v(rfout_{level_name(dbm)})", "compression_low.txt")
        amplitude = measure.tone_amplitude(time, output, LINEARITY_STOP, LINEARITY_WINDOW)
        gains[dbm] = measure.gain_at_level_db(amplitude, dbm)
    return [("low_m10_db", gains[-40] - gains[-10]), ("gain_low_m40_db", gains[-40]),
            ("gain_low_m10_db", gains[-10])]


def iip3(folder):
    data = waveforms(folder, "iip3.txt")
    time = measure.column(data, "time", "iip3.txt")
    output = measure.column(data, "v(rfout)", "iip3.txt")
    intercept, _ = measure.two_tone_iip3(time, output, *IIP3_TONES_HZ, IIP3_STOP, IIP3_WINDOW,
                                         IIP3_INPUT_DBM)
    return [("iip3_dbm", intercept)]


def compression(folder, name="compression.txt"):
    data = waveforms(folder, name)
    time = measure.column(data, "time", name)
    gains = []
    for dbm in COMPRESSION_LEVELS_DBM:
        output = measure.column(data, f"v(rfout_{level_name(dbm)})", name)
        amplitude = measure.tone_amplitude(time, output, LINEARITY_STOP, LINEARITY_WINDOW)
        gains.append(20 * np.log10(2 * amplitude / measure.available_peak(dbm)))
    figures = [(f"gain_{level_name(dbm)}_db", gain) for dbm, gain in zip(COMPRESSION_LEVELS_DBM, gains)]
    return figures + [("p1db_dbm", measure.compression_point(COMPRESSION_LEVELS_DBM, gains))]


def blocker(folder):
    data = waveforms(folder, "blocker.txt")
    time = measure.column(data, "time", "blocker.txt")

    def gain(name, blocker_hz=BLOCKER_HZ):
        output = measure.column(data, f"v(rfout_{name})", "blocker.txt")
        tone, _ = measure.tone_amplitudes(time, output, (measure.TONE_HZ, blocker_hz), LINEARITY_STOP,
                                          LINEARITY_WINDOW)
        return measure.gain_db(tone)

    alone = gain("none")
    figures = [("gain_db", alone)]
    figures += [(f"desense_{level_name(dbm)}_db", alone - gain(level_name(dbm))) for dbm in BLOCKER_LEVELS_DBM]
    figures.append(("desense_5500mhz_m10_db", alone - gain("5500_m10", UPPER_BLOCKER_HZ)))
    return figures


def overload(folder):
    data = waveforms(folder, "overload.txt")
    time = measure.column(data, "time", "overload.txt")
    pad = measure.column(data, "v(rfin)", "overload.txt")
    output = measure.column(data, "v(rfout)", "overload.txt")
    measure.covers(time, 0, OVERLOAD_STOP, "overload")
    on, off = OVERLOAD_ON

    before = measure.gain_db(measure.tone_amplitude(time, output, on, RECOVERY_WINDOW))
    large = measure.tone_amplitude(time, output, off - OVERLOAD_EDGE, LINEARITY_WINDOW)
    after = measure.gain_db(measure.tone_amplitude(time, output, off + RECOVERY_DELAY, RECOVERY_WINDOW))
    lowest, highest = measure.extremes(time, pad, on, off)
    return [
        ("gain_db", before),
        ("gain_0_db", measure.gain_at_level_db(large, OVERLOAD_DBM)),
        ("rfin_max_v", highest),
        ("rfin_min_v", lowest),
        ("recovery_db", before - after),
    ]


def supply(folder):
    data = waveforms(folder, "supply.txt")
    frequency = measure.column(data, "frequency", "supply.txt").real
    figures = []
    for name, vector in (("vdd_peak", "v(xfixture.vdd)"), ("supply_to_out", "v(rfout)")):
        level, where = measure.peak_in_span(frequency, measure.column(data, vector, "supply.txt"),
                                            measure.SUPPLY_SPAN_HZ)
        figures += [(f"{name}_db", level), (f"{name}_ghz", where / 1e9)]
    return figures


BENCHES = {"sp": sp, "noise": noise, "tran": tran, "pd": pd, "wake": wake, "iip3": iip3,
           "compression": compression, "blocker": blocker, "supply": supply, "overload": overload,
           "modes": modes, "switch": switch, "compression_low": compression_low, "linearity_low": linearity_low}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m lna.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[bench](Path(folder))
    except MeasurementError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
