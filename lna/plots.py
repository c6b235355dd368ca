import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from lna import clamp_fit, measure, netlist, post
from lna.ngspice import SimulationError
from lna.measure import MeasurementError
from lna.project import ROOT, DesignError

RUNS = ROOT / "build" / "signoff" / "lna"
CLAMP_RUNS = ROOT / "build" / "signoff" / "lna_clamp"
MACRO_RUNS = ROOT / "build" / "signoff" / "lna_macro"
COMPRESSION_RUNS = ROOT / "build" / "signoff" / "lna.sim.compression"
LOW_COMPRESSION_RUNS = ROOT / "build" / "signoff" / "lna_modes.sim.linearity_low"
MODES_RUNS = ROOT / "build" / "signoff" / "lna_modes"
IMAGES = ROOT / "doc" / "images"

CLAMP_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
WAKE_CORNERS = ("tt", "ss_hot")
SWITCH_CORNERS = ("tt", "ss_hot", "ff_hot")
SWEEP_CORNERS = ("tt", "ss_hot", "ff_hot")
NOISE_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
SUPPLY_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
COMPRESSION_CORNERS = ("tt", "ss_hot", "ff_hot")

MODEL_SWEEP = "model_sweep.txt"
SWEEP_COLUMNS = ("frequency", "s11_db", "s21_db", "s22_db", "nf_db")
SWEEP_SPAN = (1e9, 5e9)
NOISE_SPAN = (2.3e9, 2.6e9)
MINIMUM_SWEEP_POINTS = 20

# the envelope starts where the wake measurement looks for the output before enable
WAKE_START = 20e-9

COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_hot": "tab:green"}
SIZE_INCHES = (6.4, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def run_folder(runs, bench, corner):
    """The folder that signoff leaves for one bench at one corner."""
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing, so bench {bench} has not been run at {corner} in {runs}")
    return folder


def run_file(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


# clamp capacitance

def header_vdd(path):
    """The supply of the corner that a run's header sets, as the last .param vdd in it."""
    values = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", Path(path).read_text())
    if not values:
        raise PlotError(f"{path} sets no vdd")
    return netlist.spice_number(values[-1])


def merge_zero(biases, values):
    """The values just below and just above 0 V replaced by their mean at 0 V, as the clamp bench takes them."""
    biases, values = np.asarray(biases, float), np.asarray(values, float)
    near_zero = np.abs(biases) <= clamp_fit.ZERO_OFFSET
    if np.count_nonzero(near_zero) != 2:
        raise PlotError("the sweeps hold no pair of biases around 0 V")
    shown = np.concatenate([biases[~near_zero], [0.0]])
    order = np.argsort(shown)
    return shown[order], np.concatenate([values[~near_zero], [np.mean(values[near_zero])]])[order]


def clamp_curves(folder):
    """Biases, the simulated capacitance at the lowest frequency, and the network fitted again."""
    vdd = header_vdd(run_file(folder, "header.spice"))
    wire = clamp_fit.wire_capacitance(run_file(folder, "cells.spice"))
    biases = clamp_fit.bias_points(vdd)
    frequency, admittance = clamp_fit.read_sweeps(folder, biases)
    network, residuals = clamp_fit.fit_network(frequency, biases, admittance, wire)
    clamp_fit.check_network(network, residuals)
    shown, simulated = merge_zero(biases, admittance[:, 0].imag / (2 * np.pi * frequency[0]))
    return shown, simulated, network


def fitted_capacitance(network, biases):
    """Wire, gate and junction capacitance of the fit, the junction by its law over reverse bias."""
    biases = np.asarray(biases, float)
    table, gate = merge_zero(network.biases, network.gate)
    _, junction = merge_zero(network.biases, network.junction)
    law = network.law_capacitance(biases)
    return network.wire + np.interp(biases, table, gate) + np.where(biases >= 0, law, np.interp(biases, table, junction))


def draw_clamp(runs, path, corners=CLAMP_CORNERS):
    curves = {corner: clamp_curves(run_folder(runs, "clamp", corner)) for corner in corners}
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, (biases, simulated, network) in curves.items():
        fine = np.union1d(np.linspace(0, biases[-1], 200), biases)
        axes.plot(fine, fitted_capacitance(network, fine) * 1e15, color=COLOURS[corner], linewidth=1.2)
        axes.plot(biases, simulated * 1e15, "o", color=COLOURS[corner], markersize=3.5, label=corner)
    axes.plot([], [], "o", color="0.3", markersize=3.5, label="ngspice, 100 MHz")
    axes.plot([], [], color="0.3", linewidth=1.2, label="fitted network")
    axes.set_xlabel("pad bias (V)")
    axes.set_ylabel("clamp capacitance (fF)")
    axes.set_title("Clamp capacitance against pad bias, extracted clamp")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=2, loc="lower left")
    save(figure, path)


# wake-up envelope

def wake_envelope(folder):
    """Centre of each whole cycle after enable crosses vdd/2, and the output amplitude over that cycle."""
    data = post.waveforms(Path(folder), "wake.txt")
    time = measure.column(data, "time", "wake.txt")
    output = measure.column(data, "v(rfout)", "wake.txt")
    enable = measure.column(data, "v(enable)", "wake.txt")
    supply = measure.column(data, "v(supply)", "wake.txt")
    measure.covers(time, 0, post.WAKE_STOP, "wake")
    enabled = measure.rising_crossing(time, enable, float(np.median(supply)) / 2)
    ends, amplitudes = measure.cycle_amplitudes(time, output, WAKE_START, post.WAKE_STOP)
    return ends - 0.5 / measure.TONE_HZ - enabled, amplitudes


def draw_wake(runs, path, corners=WAKE_CORNERS):
    envelopes = {corner: wake_envelope(run_folder(runs, "wake", corner)) for corner in corners}
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, (time, amplitude) in envelopes.items():
        axes.plot(time * 1e9, amplitude * 1e3, color=COLOURS[corner], linewidth=1.0, label=corner)
    axes.set_xlabel("time after enable (ns)")
    axes.set_ylabel("output amplitude (mV)")
    axes.set_title("Wake-up envelope, extracted macro, -40 dBm tone at 2.44 GHz")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def switch_envelope(folder):
    """Centre of each whole cycle of the switching run, the output amplitude over it, and the gain pin's edges."""
    data = post.waveforms(Path(folder), "switch.txt")
    time = measure.column(data, "time", "switch.txt")
    output = measure.column(data, "v(rfout)", "switch.txt")
    gain = measure.column(data, "v(xfixture.gain)", "switch.txt")
    supply = measure.column(data, "v(supply)", "switch.txt")
    measure.covers(time, 0, post.SWITCH_STOP, "switch")
    vdd = float(np.median(supply))
    (_, _), (up_start, _), (down_start, _) = post.SWITCH_SEGMENTS
    edges = (measure.crossing_after(time, gain, vdd / 2, up_start, True, "the gain pin"),
             measure.crossing_after(time, gain, vdd / 2, down_start, False, "the gain pin"))
    ends, amplitudes = measure.cycle_amplitudes(time, output, WAKE_START, post.SWITCH_STOP)
    return ends - 0.5 / measure.TONE_HZ, amplitudes, edges


def draw_switch(runs, path, corners=SWITCH_CORNERS):
    envelopes = {corner: switch_envelope(run_folder(runs, "switch", corner)) for corner in corners}
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, (time, amplitude, edges) in envelopes.items():
        axes.semilogy(time * 1e9, amplitude * 1e3, color=COLOURS[corner], linewidth=1.0, label=corner)
    for edge in next(iter(envelopes.values()))[2]:
        axes.axvline(edge * 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time (ns); en rises at 100 ns, the gain pin at 800 ns and falls at 1500 ns")
    axes.set_ylabel("output amplitude (mV)")
    axes.set_title("Gain switching, extracted macro, -40 dBm tone at 2.44 GHz")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, path)


# model sweeps

def read_model_sweep(path):
    """Columns of a model sweep: frequency in Hz, then S11, S21, S22 and NF in dB, one row a frequency."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        columns = measure.read_waveforms(path)
    except MeasurementError as error:
        raise PlotError(f"{path}: {error}") from None
    if tuple(columns) != SWEEP_COLUMNS or any(np.iscomplexobj(values) for values in columns.values()):
        raise PlotError(f"{path} has the columns {' '.join(columns)}, not {' '.join(SWEEP_COLUMNS)}")
    frequency = columns["frequency"]
    low, high = SWEEP_SPAN
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise PlotError(f"{path} covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {low:.4g} to {high:.4g} Hz")
    if len(frequency) < MINIMUM_SWEEP_POINTS:
        raise PlotError(f"{path} holds {len(frequency)} frequencies, fewer than {MINIMUM_SWEEP_POINTS}")
    return columns


def model_sweeps(runs, corners):
    return {corner: read_model_sweep(run_file(run_folder(runs, "model", corner), MODEL_SWEEP)) for corner in corners}


def draw_sweeps(runs, path, corners=SWEEP_CORNERS):
    sweeps = model_sweeps(runs, corners)
    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.4), sharex=True)
    for corner, columns in sweeps.items():
        frequency = columns["frequency"]
        inside = (frequency >= SWEEP_SPAN[0] * (1 - 1e-9)) & (frequency <= SWEEP_SPAN[1] * (1 + 1e-9))
        for panel, name in zip(axes, ("s11_db", "s21_db", "s22_db")):
            panel.plot(frequency[inside] / 1e9, columns[name][inside], color=COLOURS[corner], linewidth=1.2, label=corner)
    for panel, label in zip(axes, ("S11", "S21", "S22")):
        panel.set_xlabel("frequency (GHz)")
        panel.set_ylabel(f"{label} (dB)")
        panel.set_xlim(SWEEP_SPAN[0] / 1e9, SWEEP_SPAN[1] / 1e9)
        panel.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle("S-parameters of the Verilog-A model, 50 ohm ports")
    save(figure, path)


def draw_noise(runs, path, corners=NOISE_CORNERS):
    sweeps = model_sweeps(runs, corners)
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, columns in sweeps.items():
        frequency = columns["frequency"]
        inside = (frequency >= NOISE_SPAN[0] * (1 - 1e-9)) & (frequency <= NOISE_SPAN[1] * (1 + 1e-9))
        axes.plot(frequency[inside] / 1e9, columns["nf_db"][inside], color=COLOURS[corner], linewidth=1.2, label=corner)
    axes.axvspan(*(edge / 1e9 for edge in measure.BAND_HZ), color="0.9", zorder=0)
    axes.set_xlim(NOISE_SPAN[0] / 1e9, NOISE_SPAN[1] / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title(f"Noise figure of the Verilog-A model, {measure.BAND_HZ[0] / 1e9:.2f} to "
                   f"{measure.BAND_HZ[1] / 1e9:.2f} GHz band shaded")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


# supply ripple

def supply_gains(folder):
    """Frequency, and the gain in dB from the board supply to the macro's vdd and to rfout."""
    data = post.waveforms(Path(folder), "supply.txt")
    frequency = measure.column(data, "frequency", "supply.txt").real
    measure.peak_in_span(frequency, measure.column(data, "v(rfout)", "supply.txt"), measure.SUPPLY_SPAN_HZ)
    return (frequency, measure.db(measure.column(data, "v(xfixture.vdd)", "supply.txt")),
            measure.db(measure.column(data, "v(rfout)", "supply.txt")))


def draw_supply(runs, path, corners=SUPPLY_CORNERS):
    gains = {corner: supply_gains(run_folder(runs, "supply", corner)) for corner in corners}
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, (frequency, vdd, output) in gains.items():
        axes.semilogx(frequency / 1e9, vdd, color=COLOURS[corner], linewidth=1.2, label=f"vdd, {corner}")
        axes.semilogx(frequency / 1e9, output, color=COLOURS[corner], linewidth=1.0, linestyle="--")
    axes.plot([], [], color="0.3", linestyle="--", linewidth=1.0, label="rfout, each corner")
    axes.set_xlim(measure.SUPPLY_SPAN_HZ[0] / 1e9, measure.SUPPLY_SPAN_HZ[1] / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain from the board supply (dB)")
    axes.set_title("Supply ripple, extracted macro, 1 nH supply lead")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, ncol=2)
    save(figure, path)


# large-signal gain

def compression_gains(folder, name="compression.txt"):
    """Input levels in dBm and the gain of a 2.44 GHz tone at each, as the compression bench takes them."""
    figures = dict(post.compression(Path(folder), name))
    gains = [figures[f"gain_{post.level_name(dbm)}_db"] for dbm in post.COMPRESSION_LEVELS_DBM]
    return np.array(post.COMPRESSION_LEVELS_DBM, float), np.array(gains), figures["p1db_dbm"]


def draw_compression(runs, path, corners=COMPRESSION_CORNERS):
    """Both gain modes, high gain from the compression bench and low gain from linearity_low."""
    high_runs, low_runs = runs
    curves = {(corner, "high"): compression_gains(run_folder(high_runs, "compression", corner))
              for corner in corners}
    curves |= {(corner, "low"): compression_gains(run_folder(low_runs, "linearity_low", corner), "linearity_low.txt")
               for corner in corners}
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for (corner, mode), (levels, gains, p1db) in curves.items():
        axes.plot(levels, gains, "o-" if mode == "high" else "s--", color=COLOURS[corner], linewidth=1.2,
                  markersize=3.5, label=f"{corner}, {mode} gain, P1dB {p1db:.1f} dBm")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Large-signal gain at 2.44 GHz, extracted macro")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, path)


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    # no software stamp, so an unchanged run draws an unchanged file
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


FIGURES = {
    "clamp": ("clamp_capacitance.png", draw_clamp, "clamp"),
    "wake": ("wake_envelope.png", draw_wake, "lna"),
    "sparameters": ("s_parameters.png", draw_sweeps, "lna"),
    "noise": ("noise_figure.png", draw_noise, "lna"),
    "supply": ("supply_ripple.png", draw_supply, "macro"),
    "compression": ("large_signal_gain.png", draw_compression, "compression"),
    "switch": ("gain_switching.png", draw_switch, "modes"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.plots")
    parser.add_argument("figures", nargs="*", help=f"figures to draw ({', '.join(FIGURES)}), all by default")
    parser.add_argument("--runs", type=Path, default=RUNS, help="signoff's folder for signoff/lna.toml")
    parser.add_argument("--clamp-runs", type=Path, default=CLAMP_RUNS, help="signoff's folder for signoff/lna_clamp.toml")
    parser.add_argument("--macro-runs", type=Path, default=MACRO_RUNS, help="signoff's folder for signoff/lna_macro.toml")
    parser.add_argument("--compression-runs", type=Path, default=COMPRESSION_RUNS,
                        help="signoff's folder for the compression bench of make linearity")
    parser.add_argument("--modes-runs", type=Path, default=MODES_RUNS,
                        help="signoff's folder for signoff/lna_modes.toml")
    parser.add_argument("--low-compression-runs", type=Path, default=LOW_COMPRESSION_RUNS,
                        help="signoff's folder for the linearity_low bench of make linearity")
    parser.add_argument("--output", type=Path, default=IMAGES)
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.figures if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}; the figures are {', '.join(FIGURES)}")
    folders = {"lna": arguments.runs, "clamp": arguments.clamp_runs, "macro": arguments.macro_runs,
               "compression": (arguments.compression_runs, arguments.low_compression_runs),
               "modes": arguments.modes_runs}

    failed = 0
    for name in dict.fromkeys(arguments.figures or FIGURES):
        file_name, draw, configuration = FIGURES[name]
        path = arguments.output / file_name
        try:
            draw(folders[configuration], path)
        except (PlotError, DesignError, SimulationError, MeasurementError, OSError, ValueError) as error:
            print(f"plots {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    if failed:
        print(f"plots: {failed} of the figures could not be drawn", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
