import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

TONE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
MU_SPAN_HZ = (10e6, 20e9)
SUPPLY_SPAN_HZ = (10e6, 6e9)

# peak voltage that a -40 dBm tone gives a matched 50 ohm load
REFERENCE_AMPLITUDE = 3.162e-3

REFERENCE_POWER_MW = 0.54
MINIMUM_WAKE_GAIN_DB = 10.0
MINIMUM_OFF_ISOLATION_DB = 20.0
MAXIMUM_SETTLED_DRIFT_DB = 0.1
WAKE_BAND_DB = 1.0

# the gain step between the modes that a switching run must show
STEP_RANGE_DB = (10.0, 14.0)

POINTS_PER_CYCLE = 64
HARMONICS = 5


class MeasurementError(Exception):
    pass


# waveform files

def read_waveforms(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    A vector that fills two columns under one name is complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path.name}: no rows of data")

    header = lines[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path.name}: no header of vector names (set wr_vecnames)")
    if any(len(line) != len(header) for line in lines[1:]):
        raise MeasurementError(
            f"{path.name}: {len(header)} names in the header but rows of another width")
    try:
        rows = np.array([[float(token) for token in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path.name}: unreadable number ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path.name}: a value is not finite")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index].lower()
        if name in columns:
            raise MeasurementError(f"{path.name}: {name} appears twice")
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1

    scale = rows[:, 0]
    if not np.all(np.diff(scale) > 0):
        raise MeasurementError(f"{path.name}: {header[0]} does not rise monotonically")
    return columns


def column(waveforms, name, source="waveforms"):
    try:
        return waveforms[name.lower()]
    except KeyError:
        raise MeasurementError(f"{source}: no vector {name}") from None


# s-parameters

def db(value):
    magnitude = np.abs(value)
    if np.any(magnitude <= 0):
        raise MeasurementError("magnitude of zero has no value in dB")
    return 20 * np.log10(magnitude)


def edwards_sinsky_mu(s11, s12, s21, s22):
    """Geometric stability factor seen from the load (mu), element by element."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=np.complex128) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def least_mu(frequency, s11, s12, s21, s22, span=MU_SPAN_HZ):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= span[0] * (1 - 1e-9)) & (frequency <= span[1] * (1 + 1e-9))
    if frequency.min() > span[0] * (1 + 1e-9) or frequency.max() < span[1] * (1 - 1e-9):
        raise MeasurementError(
            f"the sweep covers {frequency.min():.4g} to {frequency.max():.4g} Hz, "
            f"not {span[0]:.4g} to {span[1]:.4g} Hz")
    mu = edwards_sinsky_mu(s11[inside], s12[inside], s21[inside], s22[inside])
    if not np.all(np.isfinite(mu)):
        raise MeasurementError("mu is not finite at some frequency")
    return float(mu.min())


def value_at(frequency, values, target):
    frequency = np.asarray(frequency, dtype=float)
    match = np.flatnonzero(np.abs(frequency - target) <= 1e-9 * target)
    if match.size != 1:
        raise MeasurementError(f"the sweep has no point at {target:.6g} Hz")
    return values[match[0]]


def worst_in_band(frequency, values, band=BAND_HZ):
    frequency = np.asarray(frequency, dtype=float)
    low, high = band
    if frequency.min() > low * (1 + 1e-9) or frequency.max() < high * (1 - 1e-9):
        raise MeasurementError(f"the sweep does not cover {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three points in the band")
    return float(np.max(db(values[inside])))


def peak_in_span(frequency, values, span):
    """Largest magnitude in dB over the span, and the frequency where it lies."""
    frequency = np.asarray(frequency, dtype=float)
    low, high = span
    if frequency.min() > low * (1 + 1e-9) or frequency.max() < high * (1 - 1e-9):
        raise MeasurementError(f"the sweep does not cover {low:.4g} to {high:.4g} Hz")
    inside = np.flatnonzero((frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9)))
    levels = db(np.asarray(values)[inside])
    peak = int(np.argmax(levels))
    return float(levels[peak]), float(frequency[inside][peak])


# transient windows

def covers(time, start, stop, what):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(
            f"{what}: the run spans {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
            f"not {start * 1e9:.4g} to {stop * 1e9:.4g} ns")


def window_mean(time, values, start, stop, what):
    """Time average by the trapezoid rule, with both ends interpolated."""
    covers(time, start, stop, what)
    if stop <= start:
        raise MeasurementError(f"{what}: empty window")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inner],
                        [np.interp(stop, time, values)]))
    return float(np.trapezoid(v, t) / (stop - start))


def supply_power_mw(time, voltage, current, start, stop):
    """Power delivered by a source whose current ngspice reports into its + terminal."""
    power = 1e3 * window_mean(time, -voltage * current, start, stop, "supply power")
    if not power > 0:
        raise MeasurementError(f"supply power of {power:.4g} mW: the source delivers none")
    if power < REFERENCE_POWER_MW:
        raise MeasurementError(
            f"supply power of {power:.4g} mW is below the reference's own "
            f"{REFERENCE_POWER_MW} mW")
    return power


def supply_current_ua(time, current, start, stop):
    """Mean current delivered by the source, negative where the circuit drives it back."""
    return 1e6 * window_mean(time, -current, start, stop, "supply current")


# tone amplitude

def _uniform(time, values, start, cycles, frequency):
    """Cubic-spline resampling on a grid of whole cycles, end point excluded."""
    count = cycles * POINTS_PER_CYCLE
    grid = start + np.arange(count) / (POINTS_PER_CYCLE * frequency)
    covers(time, grid[0], start + cycles / frequency, "tone")
    first = max(np.searchsorted(time, grid[0]) - 3, 0)
    last = min(np.searchsorted(time, grid[-1]) + 4, time.size)
    spline = CubicSpline(time[first:last], values[first:last])
    return grid, spline(grid)


def _fit_amplitude(grid, samples, frequency):
    """Peak of the tone from a least-squares fit of a line, the tone and its harmonics."""
    phase = 2 * np.pi * frequency * (grid - grid[0])
    basis = [np.ones_like(grid), (grid - grid.mean()) * frequency]
    for harmonic in range(1, HARMONICS + 1):
        basis += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(basis), samples, rcond=None)
    return float(math.hypot(solution[2], solution[3]))


def whole_cycles(start, stop, frequency):
    cycles = math.floor((stop - start) * frequency + 1e-6)
    if cycles < 1:
        raise MeasurementError(
            f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns holds no whole cycle")
    return cycles


def tone_amplitude(time, values, stop, duration, frequency=TONE_HZ):
    """Peak amplitude over the whole cycles that end at stop and fit in duration."""
    cycles = whole_cycles(stop - duration, stop, frequency)
    start = stop - cycles / frequency
    grid, samples = _uniform(time, values, start, cycles, frequency)
    return _fit_amplitude(grid, samples, frequency)


def tone_amplitudes(time, values, frequencies, stop, duration):
    """Peak amplitude of each tone over a window that ends at stop and holds whole cycles of every tone.

    On such a window every tone and every product of the tones falls on its own bin, so a discrete Fourier
    sum at each frequency separates them.
    """
    start = stop - duration
    for frequency in frequencies:
        cycles = duration * frequency
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise MeasurementError(f"{duration * 1e9:.4g} ns holds no whole number of cycles at {frequency:.6g} Hz")
    covers(time, start, stop, "tones")
    count = POINTS_PER_CYCLE * math.ceil(duration * max(frequencies))
    grid = start + np.arange(count) * duration / count
    first = max(np.searchsorted(time, grid[0]) - 3, 0)
    samples = CubicSpline(time[first:], values[first:])(grid)
    samples = samples - np.polyval(np.polyfit(grid - start, samples, 1), grid - start)
    return [float(2 / count * abs(np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))))
            for frequency in frequencies]


def available_peak(dbm, ohms=50.0):
    """Open-circuit peak voltage of a source of this available power."""
    return 2 * math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10))


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level at which the gain has fallen by drop_db from its value at the lowest level.

    The gain is interpolated linearly in dB between the two levels that bracket the drop.
    """
    levels_dbm, gains_db = np.asarray(levels_dbm, float), np.asarray(gains_db, float)
    if levels_dbm.size < 2 or np.any(np.diff(levels_dbm) <= 0):
        raise MeasurementError("the levels must rise")
    target = gains_db[0] - drop_db
    below = np.flatnonzero(gains_db <= target)
    if below.size == 0:
        raise MeasurementError(
            f"the gain falls by {gains_db[0] - gains_db.min():.3g} dB up to {levels_dbm[-1]:g} dBm, not {drop_db:g} dB")
    index = below[0]
    low, high = gains_db[index - 1], gains_db[index]
    return float(levels_dbm[index - 1] + (low - target) / (low - high) * (levels_dbm[index] - levels_dbm[index - 1]))


def gain_db(amplitude):
    if not amplitude > 0:
        raise MeasurementError("the output holds no tone")
    return 20 * math.log10(amplitude / REFERENCE_AMPLITUDE)


def gain_at_level_db(amplitude, dbm, ohms=50.0):
    """Output amplitude over the amplitude that a matched load would see from this available power."""
    if not amplitude > 0:
        raise MeasurementError("the output holds no tone")
    return 20 * math.log10(2 * amplitude / available_peak(dbm, ohms))


def extremes(time, values, start, stop, step=1e-12):
    """Least and greatest value between start and stop, on a fine grid through a cubic spline.

    The spline finds the crest between the points of the run. The largest point itself can lie
    low by 1 - cos(pi f h), 0.3% at 2.44 GHz and 10 ps steps.
    """
    covers(time, start, stop, "extremes")
    if stop <= start:
        raise MeasurementError("extremes: empty window")
    first = max(np.searchsorted(time, start) - 3, 0)
    last = min(np.searchsorted(time, stop) + 4, time.size)
    grid = np.linspace(start, stop, math.ceil((stop - start) / step) + 1)
    samples = CubicSpline(time[first:last], values[first:last])(grid)
    return float(samples.min()), float(samples.max())


# wake-up

def rising_crossing(time, values, level):
    above = values >= level
    if above[0]:
        raise MeasurementError("enable is high when the run starts")
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise MeasurementError("enable never crosses vdd/2")
    i = rises[0]
    return float(time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))


def crossing_after(time, values, level, start, rising, what="the control"):
    """First crossing of level after start, rising or falling, interpolated between points."""
    after = np.flatnonzero(time >= start)
    if after.size < 2:
        raise MeasurementError(f"the run ends before {what} can change")
    first = after[0]
    above = values[first:] >= level
    if above[0] == rising:
        raise MeasurementError(f"{what} already sits on the far side of its edge")
    edges = np.flatnonzero(above[:-1] != above[1:])
    if edges.size == 0:
        raise MeasurementError(f"{what} never crosses vdd/2")
    i = first + edges[0]
    return float(time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))


def cycle_amplitudes(time, values, start, stop, frequency=TONE_HZ):
    """Amplitude of each whole cycle between start and stop, on a grid aligned to start."""
    cycles = whole_cycles(start, stop, frequency)
    grid, samples = _uniform(time, values, start, cycles, frequency)
    grid = grid.reshape(cycles, POINTS_PER_CYCLE)
    samples = samples.reshape(cycles, POINTS_PER_CYCLE)
    ends = start + np.arange(1, cycles + 1) / frequency
    amplitudes = np.array([_fit_amplitude(g, s, frequency) for g, s in zip(grid, samples)])
    return ends, amplitudes


def settled_window(time, output, settled, frequency=TONE_HZ):
    """Amplitude over the settled window, and how far its two halves differ in dB."""
    settled_start, settled_stop = settled
    half = (settled_stop - settled_start) / 2
    final = tone_amplitude(time, output, settled_stop, settled_stop - settled_start, frequency)
    early = tone_amplitude(time, output, settled_start + half, half, frequency)
    late = tone_amplitude(time, output, settled_stop, half, frequency)
    return final, abs(db(early) - db(late))


def last_outside(time, output, start, stop, final, frequency=TONE_HZ):
    """End of the last whole cycle from start whose amplitude lies outside 1 dB of final, or None."""
    ends, amplitudes = cycle_amplitudes(time, output, start, stop, frequency)
    with np.errstate(divide="ignore"):
        deviation = np.abs(20 * np.log10(amplitudes / final))
    outside = np.flatnonzero(deviation > WAKE_BAND_DB)
    return float(ends[outside[-1]]) if outside.size else None


def wake_up(time, enable, output, vdd, settled=(0.6e-6, 0.8e-6), quiet_from=20e-9,
            frequency=TONE_HZ, minimum_gain_db=MINIMUM_WAKE_GAIN_DB):
    """Time from enable crossing vdd/2 to the end of the last cycle outside 1 dB of settled.

    Returns (wake time in seconds, settled gain in dB, whether the output settled). An output
    that has not settled to an amplified tone by the end of the run gives the whole time from
    enable to the end of the run, a lower bound, so that the wake row fails instead of going
    unmeasured.
    """
    enabled = rising_crossing(time, enable, vdd / 2)
    settled_start, settled_stop = settled
    if enabled >= settled_start:
        raise MeasurementError("enable rises inside the settled window")
    covers(time, quiet_from, settled_stop, "wake")

    final, drift = settled_window(time, output, settled, frequency)
    gain = gain_db(final)
    if gain < minimum_gain_db or drift > MAXIMUM_SETTLED_DRIFT_DB:
        return float(settled_stop - enabled), gain, False

    quiet = tone_amplitude(time, output, enabled, enabled - quiet_from, frequency)
    isolation = db(final) - db(quiet) if quiet > 0 else math.inf
    if isolation < MINIMUM_OFF_ISOLATION_DB:
        raise MeasurementError(
            f"the output before enable rises is only {isolation:.3g} dB below settled")

    end = last_outside(time, output, quiet_from, settled_stop, final, frequency)
    if end is None:
        raise MeasurementError("no cycle lies outside the band, so enable had no effect")
    return end - enabled, gain, True


def settling(time, control, output, vdd, start, settled, rising, previous, frequency=TONE_HZ):
    """Time from the control's edge after start to the end of the last cycle outside 1 dB of settled.

    previous is the settled amplitude before the edge, or None where the output had not settled
    by then and the earlier figure is already a lower bound. Returns (settling time in seconds,
    amplitude at the end, step in dB, whether the output settled). The step is the rise on a
    rising edge and the fall on a falling one, and None unless both amplitudes settled. An
    output whose settled window drifts by more than 0.1 dB gives the time from the edge to the
    end of the window, a lower bound, so that the settling row fails. A settled output whose
    step lies outside 10 to 14 dB fails, because an edge that did not switch the mode would
    otherwise read a settling time of nothing.
    """
    settled_start, settled_stop = settled
    edge = crossing_after(time, control, vdd / 2, start, rising, "the gain pin")
    if edge >= settled_start:
        raise MeasurementError("the gain pin changes inside the settled window")
    covers(time, start, settled_stop, "settling")

    final, drift = settled_window(time, output, settled, frequency)
    if drift > MAXIMUM_SETTLED_DRIFT_DB:
        return float(settled_stop - edge), final, None, False
    if previous is None:
        step = None
    elif rising:
        step = step_between(final, previous)
    else:
        step = step_between(previous, final)

    end = last_outside(time, output, edge, settled_stop, final, frequency)
    return (0.0 if end is None else end - edge), final, step, True


def step_between(high, low, limits=STEP_RANGE_DB):
    """Gain step in dB from the low amplitude up to the high one, which must lie within limits."""
    if not high > 0 or not low > 0:
        raise MeasurementError("the output holds no tone")
    step = 20 * math.log10(high / low)
    if not limits[0] <= step <= limits[1]:
        raise MeasurementError(f"the step between the modes is {step:.3g} dB, outside "
                               f"{limits[0]:g} to {limits[1]:g} dB, so the gain pin did not switch the mode")
    return step


# noise contributions

BOLTZMANN = 1.380649e-23
NOISE_REFERENCE_K = 290.0


def subcircuit_devices(netlist, cell):
    """Each device line of a subcircuit as its name, its nets and its model, in lower case."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends", netlist)
    if not body:
        raise MeasurementError(f"the netlist holds no subcircuit {cell}")
    devices = []
    for line in re.sub(r"\n\+", " ", body[1]).splitlines():
        words = line.lower().split()
        if words and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], plain[:-1], plain[-1]))
    return devices


# the macro's own resistors, by the nets at their ends
MACRO_RESISTORS = {frozenset(("iref", "g")): "rb", frozenset(("d", "vdd")): "rd", frozenset(("rfout", "vss")): "rbl",
                   frozenset(("vdd", "damp")): "rdamp"}


# nets that a power-down switch pulls to vss
PULLED_NETS = {"iref", "g", "cascode", "vcas", "vcash", "vcasl"}


def device_role(name, nets, model, cell):
    """Noise group of one device, from the nets it touches as the core names them.

    The dividers' heads, replica diodes and feet, the enable and gain decode that drives
    them and the low-gain tie reach the signal only through the cascode gates, so they count
    as the cascode's bias.
    """
    if "res_" in model:
        return MACRO_RESISTORS.get(frozenset(nets[:2]), "cascode_bias")
    if "cap_" in model:
        return None
    if "fet_" not in model or len(nets) != 4:
        raise MeasurementError(f"{name} in {cell} is not a device the noise groups know")
    drain, gate, source, _ = nets
    channel = {drain, source}
    if "rfin" in channel:
        return "clamp"
    if gate == "g":
        return "m1"
    if gate in ("vcas", "vcash") and "d" in channel:
        return "m2"
    if gate == "vcasl" and "x" in channel:
        return "m3"
    if "mirror" in channel:
        return "mirror"
    # the low-gain tie touches two cascode gates too, but pulls nothing down to vss
    if channel & PULLED_NETS and "vss" in channel:
        return "switches"
    return "cascode_bias"


def core_roles(netlist, cell="lna_core"):
    """Noise group of every device of the core, told by the nets that it touches.

    The extracted core renumbers its devices, so the groups come from the nets, which both the
    schematic and the extraction name alike.
    """
    roles = {name: device_role(name, nets, model, cell) for name, nets, model in subcircuit_devices(netlist, cell)}
    if "m1" not in roles.values():
        raise MeasurementError(f"no device of {cell} has its gate on g")
    return roles


def macro_roles(netlist, cell="lna"):
    """Noise group of every device of the macro, by its path below the macro's instance.

    A schematic macro holds the core as xcore, whose devices take core_roles, and its own
    passives by name. The flat extraction holds every device at one level, renumbered, with the
    core's inner nets named xcore_NET and its ports on the macro's nets.
    """
    devices = subcircuit_devices(netlist, cell)
    core = [name for name, _, model in devices if model == "lna_core"]
    if core:
        roles = {name: None if "cap_" in model else name.removeprefix("x") for name, _, model in devices
                 if model not in ("lna_core", "lna_clamp")}
        return roles | {f"{core[0]}.{name}": role for name, role in core_roles(netlist).items()}
    local = {"ls": "s", "ld": "d"}
    roles = {}
    for name, nets, model in devices:
        nets = [local.get(net, net.removeprefix("xcore_")) for net in nets]
        roles[name] = device_role(name, nets, model, cell)
    if "m1" not in roles.values():
        raise MeasurementError(f"no device of {cell} has its gate on g")
    return roles


def noise_group(vector, roles):
    """Group of a device's output noise vector, or None for a partial or summary vector.

    roles maps the devices' paths below the macro's instance to their groups (macro_roles).
    """
    if vector.startswith("onoise.m."):
        path = vector[len("onoise.m."):]
        device, _, model = path.rpartition(".")
        if not model.startswith("msky130_fd_pr__"):
            return None
    elif vector.startswith("onoise_r."):
        device = vector[len("onoise_r."):]
        if device.endswith(("_1overf", "_thermal")):
            return None
        # kit resistors are a body and two heads, or one resistor, inside a subcircuit of their own
        for part in (".x0.rbody", ".x0.rhead", ".rsky130_fd_pr__res_generic_po"):
            if device.endswith(part):
                device = device[: -len(part)]
    else:
        return None

    parts = device.split(".")
    if parts[0] != "xfixture" or len(parts) < 2:
        raise MeasurementError(f"noise vector {vector} is not inside the fixture")
    parts = parts[1:]
    if parts[0] != "xlna":
        return "bench" if len(parts) == 1 else parts[0].removeprefix("x")
    if len(parts) < 2:
        raise MeasurementError(f"noise vector {vector} names the macro but no device")
    if parts[1] == "xclamp":
        return "clamp"
    path = ".".join(parts[1:])
    if path not in roles:
        raise MeasurementError(f"noise vector {vector} names no device of the macro's netlist")
    if roles[path] is None:
        raise MeasurementError(f"noise vector {vector} names a device that makes no noise")
    return roles[path]


def noise_figure_db(input_density, source_ohms=50.0):
    """NF from the input-referred density in V^2/Hz of a noiseless source, its own noise taken at 290 K."""
    if not input_density > 0:
        raise MeasurementError("noise: the input-referred noise is not a positive number")
    return 10 * math.log10(1 + input_density / (4 * BOLTZMANN * NOISE_REFERENCE_K * source_ohms))


def noise_contributions(columns, frequency, roles, source_ohms=50.0):
    """Each group's share of F - 1 at one frequency, with the source's own noise at 290 K.

    Output noise vectors are densities in V/sqrt(Hz), which add in power.
    """
    scale = column(columns, "frequency", "noise").real
    index = np.flatnonzero(np.isclose(scale, frequency, rtol=0, atol=1.0))
    if index.size != 1:
        raise MeasurementError(f"noise: no single point at {frequency:.6g} Hz")
    index = index[0]
    output = column(columns, "onoise_spectrum", "noise")[index].real
    referred = column(columns, "inoise_spectrum", "noise")[index].real
    if not (output > 0 and referred > 0):
        raise MeasurementError("noise: the total noise is not a positive number")
    excess = referred ** 2 / (4 * BOLTZMANN * NOISE_REFERENCE_K * source_ohms)

    groups = {}
    for name, values in columns.items():
        group = noise_group(name, roles)
        if group is not None:
            groups[group] = groups.get(group, 0.0) + float(values[index].real) ** 2
    listed = sum(groups.values())
    if not groups or abs(listed / output ** 2 - 1) > 1e-3:
        raise MeasurementError(
            f"noise: the devices add to {listed ** 0.5:.4g} V/rtHz against a total of "
            f"{output:.4g} V/rtHz")
    return excess, {group: excess * power / output ** 2 for group, power in groups.items()}


# two-tone intercept

def two_tone_iip3(time, output, low_hz, high_hz, stop, duration, input_dbm,
                  floor_span=(2.6e9, 2.7e9)):
    """Input intercept in dBm from the lower of the two third-order sides."""
    beat = high_hz - low_hz
    if beat <= 0:
        raise MeasurementError("the upper tone must lie above the lower one")
    beats = whole_cycles(stop - duration, stop, beat)
    start = stop - beats / beat
    covers(time, start, stop, "two-tone window")

    bins = {}
    for name, hz in (("low", low_hz), ("high", high_hz)):
        ratio = hz / beat
        if abs(ratio - round(ratio)) > 1e-6:
            raise MeasurementError(f"{hz:.6g} Hz is not a whole multiple of the beat")
        bins[name] = round(ratio) * beats
    bins["lower_product"] = 2 * bins["low"] - bins["high"]
    bins["upper_product"] = 2 * bins["high"] - bins["low"]

    # a grid far above the harmonics keeps them from folding onto the products
    count = 1 << math.ceil(math.log2(16 * 3 * high_hz * beats / beat))
    grid = start + np.arange(count) * (beats / beat) / count
    first = max(np.searchsorted(time, grid[0]) - 3, 0)
    samples = CubicSpline(time[first:], output[first:])(grid)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / count
    if max(bins.values()) >= spectrum.size:
        raise MeasurementError("the resampled grid is too coarse for the products")

    floor_bins = np.arange(math.ceil(floor_span[0] / beat * beats),
                           math.floor(floor_span[1] / beat * beats))
    floor = float(np.median(spectrum[floor_bins]))
    amplitude = {name: float(spectrum[index]) for name, index in bins.items()}
    for name in ("lower_product", "upper_product"):
        if not amplitude[name] > 10 * floor:
            raise MeasurementError(
                f"the {name.replace('_', ' ')} lies within 20 dB of the numerical floor")
    lower = input_dbm + 10 * math.log10(amplitude["low"] / amplitude["lower_product"])
    upper = input_dbm + 10 * math.log10(amplitude["high"] / amplitude["upper_product"])
    return min(lower, upper), amplitude
