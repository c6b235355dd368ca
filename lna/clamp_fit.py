import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from lna.netlist import MATCH_PARAMETERS, TT_CAPACITANCE, check_capacitance, match_parameters, pad_capacitance, spice_number
from lna.ngspice import SimulationError, read_raw, run_ngspice
from lna.project import ROOT, DesignError, print_figures

FREQUENCY_START = 1e8
FREQUENCY_STOP = 1e10
POINTS_PER_DECADE = 20
FORWARD_BIASES = (-0.2, -0.1)
REVERSE_STEPS = 9
REVERSE_FLOOR = 0.1

# At exactly 0 V the kit's nfet_01v8 picks source and drain from the sign of a round-off
# drain voltage, and its 40/60 charge partition then moves channel charge between pad and
# ground, so the pad is swept just above and just below 0 V and 0 V is their mean.
ZERO_OFFSET = 1e-3

RESIDUAL_LIMITS_PCT = {"residual_pct": 1.0, "loss_residual_pct": 1.0, "law_residual_pct": 2.0}

SHIFT_SPAN = (2.0e9, 3.0e9)
SHIFT_POINTS = 1001


class FitError(DesignError):
    pass


@dataclass
class ClampNetwork:
    """Fitted clamp network: fixed wire load, overlap and resistances, and per-bias tables."""

    wire: float
    overlap: float
    drain_resistance: float
    body_resistance: float
    biases: np.ndarray
    gate: np.ndarray
    junction: np.ndarray
    conductance: np.ndarray
    cj0: float
    potential: float
    grading: float

    def gate_capacitance(self, bias):
        return float(np.interp(bias, self.biases, self.gate))

    def junction_capacitance(self, bias):
        return float(np.interp(bias, self.biases, self.junction))

    def junction_conductance(self, bias):
        return float(np.interp(bias, self.biases, self.conductance))

    def law_capacitance(self, bias):
        return junction_capacitance(bias, self.cj0, self.potential, self.grading)

    def admittance(self, frequency, bias):
        return network_admittance(2 * np.pi * np.asarray(frequency, dtype=float), self.wire, self.gate_capacitance(bias),
                                  self.drain_resistance, self.body_resistance, self.junction_capacitance(bias),
                                  self.junction_conductance(bias))

    def capacitance(self, bias):
        return self.wire + self.gate_capacitance(bias) + self.junction_capacitance(bias)


def junction_capacitance(bias, cj0, potential, grading):
    # forward bias follows the tangent at 0 V, as the kit's BSIM4 junction does
    bias = np.asarray(bias, dtype=float)
    reverse = np.maximum(bias, 0.0)
    return np.where(bias >= 0, cj0 * (1 + reverse / potential) ** -grading, cj0 * (1 - grading * bias / potential))


def network_admittance(omega, wire, gate, drain_resistance, body_resistance, cj, gj):
    # the drain junction behind the body resistance, and the gate capacitance beside it, as in Fig. 2 of
    # A Study on AC Modeling of the ESD Protection Devices (Section II); the kit adds the drain
    # diffusion resistance in front of both, and the gate has no resistance since rgatemod = 0
    junction = gj + 1j * omega * cj
    inner = 1j * omega * gate + 1 / (body_resistance + 1 / junction)
    return 1j * omega * wire + 1 / (drain_resistance + 1 / inner)


def bias_points(vdd):
    if not 0.5 < vdd < 5:
        raise FitError(f"supply of {vdd} V is out of range")
    reverse = np.linspace(0.0, vdd, REVERSE_STEPS + 1)[1:]
    return np.round(np.concatenate([FORWARD_BIASES, [-ZERO_OFFSET, ZERO_OFFSET], reverse]), 4)


def sweep_frequencies():
    count = round(math.log10(FREQUENCY_STOP / FREQUENCY_START) * POINTS_PER_DECADE) + 1
    return np.logspace(math.log10(FREQUENCY_START), math.log10(FREQUENCY_STOP), count)


def sweep_name(index):
    return f"clamp_sweep_{index:02d}.raw"


def sweep_deck(includes, biases, folder):
    lines = ["* lna_clamp admittance against pad bias"]
    lines += [f".include {path}" for path in includes]
    lines += ["vpad pad 0 dc 0 ac 1", "xclamp pad 0 lna_clamp", ".control", "set num_threads=1", "set filetype=binary"]
    for index, bias in enumerate(biases):
        lines += [f"alter vpad dc = {bias:g}",
                  f"ac dec {POINTS_PER_DECADE} {FREQUENCY_START:g} {FREQUENCY_STOP:g}",
                  "let admittance = -i(vpad)",
                  f"write {Path(folder) / sweep_name(index)} admittance"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweeps(folder, biases):
    expected = sweep_frequencies()
    rows = []
    for index in range(len(biases)):
        frequency, admittance = read_raw(Path(folder) / sweep_name(index))
        if len(frequency) != len(expected) or not np.allclose(frequency, expected, rtol=1e-9):
            raise FitError(f"sweep {index} does not cover {FREQUENCY_START:g} to {FREQUENCY_STOP:g} Hz")
        rows.append(admittance)
    return expected, np.array(rows)


def wire_capacitance(netlist, cell="lna_clamp", port="pad"):
    """Sum of the capacitors on the pad net inside the cell, which is its wire load."""
    text = Path(netlist).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if not body:
        raise FitError(f"{netlist} holds no subcircuit {cell}")
    total = 0.0
    for line in re.sub(r"\n\+", " ", body[1]).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0].lower() == "c" and port in (words[1].lower(), words[2].lower()):
            total += spice_number(words[3])
    return total


def relative_errors(model, simulated):
    """Errors of conductance and susceptance, each relative to its own simulated value."""
    return np.concatenate([((model.real - simulated.real) / np.abs(simulated.real)).ravel(),
                           ((model.imag - simulated.imag) / np.abs(simulated.imag)).ravel()])


def solve(residual, start, lower, upper=np.inf, **options):
    solution = least_squares(residual, start, bounds=(lower, upper), x_scale="jac", xtol=1e-15, ftol=1e-15, gtol=1e-15,
                             **options)
    if not solution.success or not np.all(np.isfinite(solution.x)):
        raise FitError(f"fit did not converge: {solution.message}")
    return solution


def fit_globals(omega, admittance, wire):
    """Overlap, drain and body resistance from reverse-biased sweeps, where the channel is off."""
    count = len(admittance)
    inner = admittance.imag[:, 0] / omega[0] - wire
    if np.any(inner <= 0):
        raise FitError("the wire load exceeds the clamp's own capacitance")
    loss = np.array([np.polyfit(omega ** 2, row.real, 1)[0] for row in admittance])
    total = float(np.median(loss / inner ** 2))

    def unpack(x):
        return x[0] * 1e-15, x[1], x[2], x[3:3 + count] * 1e-15, x[3 + count:] * 1e-9

    def residual(x):
        overlap, drain, body, cj, gj = unpack(x)
        model = network_admittance(omega[None, :], wire, overlap, drain, body, cj[:, None], gj[:, None])
        return relative_errors(model, admittance)

    # several starts, since the split between the two resistances is only weakly curved
    best = None
    for share in (0.2, 0.4, 0.6):
        for drain_share in (0.2, 0.5, 0.8):
            overlap = share * float(np.min(inner))
            start = np.concatenate([[overlap * 1e15, drain_share * total, (1 - drain_share) * total],
                                    (inner - overlap) * 1e15, np.full(count, 1e-3)])
            try:
                solution = solve(residual, start, 0.0, max_nfev=5000)
            except FitError:
                continue
            if best is None or solution.cost < best.cost:
                best = solution
    if best is None:
        raise FitError("the fit of overlap and resistances converged from no start")
    overlap, drain, body, _, _ = unpack(best.x)
    return overlap, drain, body


def fit_bias(omega, admittance, wire, overlap, drain, body):
    """Gate and junction capacitance and junction conductance at one bias, the resistances held.

    Below 0 V the pad turns the grounded-gate device weakly on, and the channel charge adds
    gate capacitance at the inner drain node, ahead of the body resistance.
    """
    low = admittance.imag[0] / omega[0] - wire
    start = [overlap * 1e15, max(low - overlap, 1e-18) * 1e15, max(admittance.real[0], 1e-15) * 1e9]

    def residual(x):
        model = network_admittance(omega, wire, x[0] * 1e-15, drain, body, x[1] * 1e-15, x[2] * 1e-9)
        return relative_errors(model, admittance)

    solution = solve(residual, start, 0.0)
    return solution.x[0] * 1e-15, solution.x[1] * 1e-15, solution.x[2] * 1e-9


def fit_law(biases, junction):
    """Capacitance at 0 V, built-in potential and grading of the junction over reverse bias."""
    reverse = biases >= REVERSE_FLOOR

    def residual(p):
        return junction_capacitance(biases[reverse], p[0] * 1e-15, p[1], p[2]) / junction[reverse] - 1

    start = [float(junction[reverse][0]) * 1.1e15, 0.8, 0.4]
    solution = solve(residual, start, [0.0, 0.05, 0.01], [np.inf, 5.0, 1.0])
    return float(solution.x[0]) * 1e-15, float(solution.x[1]), float(solution.x[2])


def fit_network(frequency, biases, admittance, wire):
    """Fit the clamp network to admittance[bias, frequency], the wire load given."""
    frequency, biases, admittance = np.asarray(frequency, float), np.asarray(biases, float), np.asarray(admittance)
    if admittance.shape != (len(biases), len(frequency)) or len(frequency) < 8:
        raise FitError("the sweeps do not form a full grid of biases and frequencies")
    if not np.all(np.isfinite(admittance)) or np.any(admittance.real <= 0) or np.any(admittance.imag <= 0):
        raise FitError("an admittance is not finite, or not that of a lossy capacitance")
    if np.any(np.diff(biases) <= 0) or not biases[0] <= 0 <= biases[-1]:
        raise FitError("the biases must rise through 0 V")
    if np.count_nonzero(biases >= REVERSE_FLOOR) < 4:
        raise FitError(f"fewer than four sweeps at {REVERSE_FLOOR} V of reverse bias or more")
    omega = 2 * np.pi * frequency
    reverse_capacitance = admittance[biases >= REVERSE_FLOOR, 0].imag
    if np.any(np.diff(reverse_capacitance) >= 0):
        raise FitError("the capacitance does not fall with reverse bias, so the bias did not reach the pad")

    overlap, drain, body = fit_globals(omega, admittance[biases >= REVERSE_FLOOR], wire)
    gate, junction, conductance = np.array([fit_bias(omega, row, wire, overlap, drain, body) for row in admittance]).T
    cj0, potential, grading = fit_law(biases, junction)
    network = ClampNetwork(wire, overlap, drain, body, biases, gate, junction, conductance, cj0, potential, grading)
    return network, fit_residuals(network, frequency, admittance)


def fit_residuals(network, frequency, admittance):
    """Largest relative errors in percent: admittance at every bias, conductance and junction law at reverse bias."""
    model = np.array([network.admittance(frequency, bias) for bias in network.biases])
    reverse = network.biases >= REVERSE_FLOOR
    residuals = {
        "residual_pct": np.max(np.abs(model - admittance) / np.abs(admittance)),
        "loss_residual_pct": np.max(np.abs(model.real[reverse] / admittance.real[reverse] - 1)),
        "law_residual_pct": np.max(np.abs(network.law_capacitance(network.biases[reverse]) / network.junction[reverse] - 1)),
    }
    residuals = {name: 100 * float(value) for name, value in residuals.items()}
    if not all(np.isfinite(list(residuals.values()))):
        raise FitError("the fitted network gives a value that is not finite")
    return residuals


def check_network(network, residuals):
    values = [network.overlap, network.drain_resistance, network.body_resistance, network.cj0, network.potential,
              network.grading, *network.gate, *network.junction, *network.conductance]
    if not np.all(np.isfinite(values)):
        raise FitError("a fitted value is not finite")
    if network.cj0 <= 0 or network.overlap <= 0:
        raise FitError("a fitted capacitance is not positive")
    for name, limit in RESIDUAL_LIMITS_PCT.items():
        if not residuals[name] <= limit:
            raise FitError(f"{name} of {residuals[name]:.3g} is above its bound of {limit}")


def sweep_and_fit(includes, netlist, vdd, folder, environment=None):
    """Sweep the clamp cell over bias and frequency, fit its network and check the fit.

    Returns the network, its residuals and the low-frequency capacitance at each bias.
    """
    biases = bias_points(vdd)
    outputs = [sweep_name(index) for index in range(len(biases))]
    run_ngspice(sweep_deck(includes, biases, folder), folder, "clamp_sweep", environment, outputs)
    frequency, admittance = read_sweeps(folder, biases)
    network, residuals = fit_network(frequency, biases, admittance, wire_capacitance(netlist))
    check_network(network, residuals)
    return network, residuals, admittance[:, 0].imag / (2 * np.pi * frequency[0])


def shift_deck(includes, parameters, capacitors, folder):
    """The matched input with the clamp cell just below and just above 0 V, and with each fixed capacitor.

    capacitors maps a copy's name to the capacitance that stands in for the clamp in it.
    """
    pad = pad_capacitance()
    lines = ["* matched input with the clamp cell and with fixed capacitors"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {name}={parameters[name]:.6g}" for name in MATCH_PARAMETERS]
    copies = {"below": (-ZERO_OFFSET, "xclamp_below rfin_below 0 lna_clamp"),
              "above": (ZERO_OFFSET, "xclamp_above rfin_above 0 lna_clamp")}
    for copy, capacitance in capacitors.items():
        if copy in copies:
            raise FitError(f"a fixed capacitor can't take the name {copy}")
        check_capacitance(capacitance, f"the fixed capacitor {copy}", FitError)
        copies[copy] = (0.0, f"cclamp_{copy} rfin_{copy} 0 {capacitance:.9g}")
    for copy, (bias, clamp) in copies.items():
        lines += [f"vsource_{copy} source_{copy} 0 dc {bias:g} ac 2",
                  f"rsource_{copy} source_{copy} rfin_{copy} 50",
                  f"cpad_{copy} rfin_{copy} 0 {pad:g}",
                  clamp,
                  f"xlg_{copy} rfin_{copy} lg_{copy} inductor l={{lg_value}}",
                  f"rload_{copy} lg_{copy} load1_{copy} {{lg_load_r}}",
                  f"lload_{copy} load1_{copy} load2_{copy} {{lg_load_l}}",
                  f"cload_{copy} load2_{copy} 0 {{lg_load_c}}"]
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"ac lin {SHIFT_POINTS} {SHIFT_SPAN[0]:g} {SHIFT_SPAN[1]:g}"]
    for copy in copies:
        lines += [f"let s11_{copy} = v(rfin_{copy}) - 1", f"write {Path(folder) / f's11_{copy}.raw'} s11_{copy}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def s11_minimum(frequency, s11):
    """Frequency of the least |S11|, refined by a parabola through the three lowest samples of |S11|^2."""
    frequency, power = np.asarray(frequency, float), np.abs(np.asarray(s11)) ** 2
    index = int(np.argmin(power))
    if index in (0, len(frequency) - 1):
        raise FitError(f"S11 has no minimum inside {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    left, middle, right = power[index - 1:index + 2]
    curvature = left - 2 * middle + right
    if not curvature > 0:
        raise FitError("the S11 minimum is not resolved")
    step = frequency[index + 1] - frequency[index]
    return frequency[index] + step * 0.5 * (left - right) / curvature


def s11_minima(includes, parameters, capacitors, folder, environment=None):
    """Frequencies of the S11 minimum with the clamp cell below and above 0 V, and with each fixed capacitor."""
    copies = ("below", "above", *capacitors)
    outputs = [f"s11_{copy}.raw" for copy in copies]
    run_ngspice(shift_deck(includes, parameters, capacitors, folder), folder, "clamp_shift", environment, outputs)
    minima = {}
    for copy in copies:
        frequency, s11 = read_raw(Path(folder) / f"s11_{copy}.raw")
        if len(frequency) != SHIFT_POINTS:
            raise FitError(f"the S11 sweep of the {copy} copy is short")
        minima[copy] = s11_minimum(frequency, s11)
    return minima


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"clamp_fit: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        network, residuals, low_frequency = sweep_and_fit([header, netlist], netlist, vdd, folder)
        below, above = (low_frequency[list(network.biases).index(bias)] for bias in (-ZERO_OFFSET, ZERO_OFFSET))
        fixed = (below + above) / 2
        parameters = match_parameters()

        # the tt capacitance comes from the match file, since a bench may read no other corner's run
        capacitors = {"fixed": fixed, "tt": parameters[TT_CAPACITANCE], "junction": network.cj0}
        minima = s11_minima([header, netlist, ROOT / "spice" / "inductor.spice"], parameters, capacitors, folder)
    except (DesignError, SimulationError, OSError, ValueError) as error:
        print(f"clamp_fit: {error}", file=sys.stderr)
        return 1

    forward = float(network.biases[0])
    cell = (minima["below"] + minima["above"]) / 2
    figures = residuals | {
        "c0_ff": fixed * 1e15,
        "c0_split_ff": (above - below) * 1e15,
        "cj0_ff": network.cj0 * 1e15,
        "cj_vdd_ff": network.junction_capacitance(vdd) * 1e15,
        "pb_v": network.potential,
        "mj": network.grading,
        "cov_ff": network.overlap * 1e15,
        "cch_forward_ff": (network.gate_capacitance(forward) - network.overlap) * 1e15,
        "cw_ff": network.wire * 1e15,
        "rdrain_ohm": network.drain_resistance,
        "rbody_ohm": network.body_resistance,
        "gj0_ns": network.junction_conductance(0.0) * 1e9,
        "gj_forward_ns": network.junction_conductance(forward) * 1e9,
        "s11_min_ghz": cell / 1e9,
        "s11_shift_mhz": (minima["fixed"] - cell) / 1e6,
        "c0_tt_ff": parameters[TT_CAPACITANCE] * 1e15,
        "s11_shift_tt_mhz": (minima["tt"] - cell) / 1e6,
        "s11_shift_junction_mhz": (minima["junction"] - cell) / 1e6,
        "s11_split_mhz": (minima["above"] - minima["below"]) / 1e6,
    }
    return print_figures("clamp_fit", figures)


if __name__ == "__main__":
    sys.exit(main())
