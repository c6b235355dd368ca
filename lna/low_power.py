import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lna import measure, ngspice
from lna.project import ROOT, DesignError, print_figures

LEVELS_ABOVE = [ROOT / "spice" / "inductor.spice", ROOT / "spice" / "match.spice", ROOT / "benches" / "fixture.spice"]

CENTER = 2.44e9
BAND = (2.40e9, 2.48e9)
BAND_POINTS = 9
SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0

# Hold the pad 1 uV above 0 V, so that every copy meets the same clamp whatever its deck converges by. At exactly
# 0 V the clamp's source and drain follow the sign of a round-off voltage, which gmin stepping can flip, and S11
# moves by up to 0.34 dB with it.
PAD_BIAS = 1e-6

# reference grid, from the nominal reference down
NOMINAL_UA = 300
STEP_UA = 25
POINTS = 12

# Every .noise solves the operating point of its whole deck again, so the grid is split into decks of a few copies.
COPIES_PER_DECK = 4

# the specification's limits, applied to this mode
S21_MIN_DB = 10.0
S11_MAX_DB = -8.0
NF_MAX_DB = 5.0


def reference_grid(nominal=NOMINAL_UA, step=STEP_UA, points=POINTS):
    return [nominal - step * index for index in range(points)]


def passes(figures):
    return figures["s21_db"] >= S21_MIN_DB and figures["s11_max_db"] <= S11_MAX_DB and figures["nf_db"] <= NF_MAX_DB


def least_passing(table):
    """The least reference of the run of passing points that starts at the grid's largest, and whether the grid ended.

    A point that passes again below a failing one is not taken, because a reference a little above it would fail.
    """
    references = sorted(table, reverse=True)
    if not references:
        raise DesignError("the grid holds no reference")
    if not passes(table[references[0]]):
        raise DesignError(f"the grid's largest reference, {references[0]:g} uA, already fails")
    least = references[0]
    for reference in references[1:]:
        if not passes(table[reference]):
            return least, False
        least = reference
    return least, True


def noise_figure_db(input_density, kelvin=SOURCE_KELVIN, ohms=SOURCE_OHMS):
    """NF from the input-referred noise density in V^2/Hz of a noiseless source, the source's noise taken at 290 K."""
    if not input_density > 0:
        raise DesignError("the input-referred noise is not a positive number")
    return 10 * math.log10(1 + input_density / (4 * BOLTZMANN * kelvin * ohms))


def s_parameters(input_voltage, output_voltage):
    """S11 and S21 of a copy driven by an ac 2 source through 50 ohm into a 50 ohm load."""
    return np.asarray(input_voltage) - 1, np.asarray(output_voltage)


def copy_lines(copy, reference_ua):
    return [f"vsupply_{copy} supply_{copy} 0 {{vdd}}",
            f"venable_{copy} drive_{copy} 0 {{vdd}}",
            f"xfixture_{copy} supply_{copy} supply_{copy} drive_{copy} drive_{copy} en_{copy} rfin_{copy} rfout_{copy} fixture "
            f"reference_current={reference_ua:g}u",
            f"vsource_{copy} source_{copy} 0 dc {PAD_BIAS:g} ac 2",
            f"rsource_{copy} source_{copy} rfin_{copy} {SOURCE_OHMS:g} noisy=0",
            f"rload_{copy} rfout_{copy} 0 {SOURCE_OHMS:g} noisy=0"]


def deck(includes, copies, folder):
    lines = ["* lna low-power reference search", *(f".include {path}" for path in includes)]
    # KLU breaks .noise, so the sparse solver is selected
    lines.append(".options sparse")
    for copy, reference in copies.items():
        lines += copy_lines(copy, reference)
    lines += [".control", "set num_threads=1", "set filetype=binary", "set wr_vecnames", "set wr_singlescale",
              "set numdgt=12"]

    # supply current
    lines.append("op")
    for copy in copies:
        lines += [f"let supply_{copy} = -i(vsupply_{copy})", f'echo "supply_{copy} = $&supply_{copy}"']

    # s-parameters over the band
    lines.append(f"ac lin {BAND_POINTS} {BAND[0]:g} {BAND[1]:g}")
    for copy in copies:
        for name, vector in ((f"input_{copy}", f"v(rfin_{copy})"), (f"output_{copy}", f"v(rfout_{copy})")):
            lines += [f"let {name} = {vector}", f"write {folder / (name + '.raw')} {name}"]

    # noise of each copy, whose spectrum is the current plot after its analysis
    for copy in copies:
        lines += [f"noise v(rfout_{copy}) vsource_{copy} lin 1 {CENTER:g} {CENTER:g}",
                  f"wrdata {folder / f'noise_{copy}.txt'} inoise_spectrum"]
    return "\n".join(lines + [".endc", ".end", ""])


def outputs(copies):
    return [name for copy in copies for name in (f"input_{copy}.raw", f"output_{copy}.raw", f"noise_{copy}.txt")]


def supply_currents(log, copies):
    currents = {}
    for copy in copies:
        printed = re.search(rf"(?m)^supply_{copy}\s*=\s*(\S+)", log)
        if not printed:
            raise DesignError(f"the operating point prints no supply current for copy {copy}")
        currents[copy] = float(printed[1])
    return currents


def copy_figures(folder, copy, reference_ua, supply_current, vdd):
    frequency, input_voltage = ngspice.read_raw(folder / f"input_{copy}.raw")
    output_frequency, output_voltage = ngspice.read_raw(folder / f"output_{copy}.raw")
    if not np.array_equal(frequency, output_frequency):
        raise DesignError(f"copy {copy}'s input and output sweeps differ in frequency")
    s11, s21 = s_parameters(input_voltage, output_voltage)

    noise = measure.read_waveforms(folder / f"noise_{copy}.txt")
    noise_frequency = measure.column(noise, "frequency", f"noise_{copy}.txt").real
    spectrum = measure.column(noise, "inoise_spectrum", f"noise_{copy}.txt").real
    if len(noise_frequency) != 1 or abs(noise_frequency[0] - CENTER) > 1.0:
        raise DesignError(f"copy {copy}'s noise run misses the centre frequency")

    # the reference is fed from the same supply, so the power can't be less than its own
    power_mw = supply_current * vdd * 1e3
    if not power_mw > reference_ua * 1e-3 * vdd:
        raise DesignError(f"copy {copy} draws {power_mw:.4g} mW, less than its {reference_ua:g} uA reference alone")
    return {"s21_db": float(measure.db(measure.value_at(frequency, s21, CENTER))),
            "s11_max_db": measure.worst_in_band(frequency, s11, BAND),
            "nf_db": noise_figure_db(float(spectrum[0]) ** 2),
            "power_mw": power_mw}


def sweep(header, netlist, vdd, folder, references=None):
    """Figures of every reference on the grid, from decks of a few copies of the fixture each."""
    references = reference_grid() if references is None else references
    folder.mkdir(parents=True, exist_ok=True)
    includes = [Path(path).resolve() for path in (header, netlist, *LEVELS_ABOVE)]
    missing = [str(path) for path in includes if not path.is_file()]
    if missing:
        raise DesignError(f"{', '.join(missing)} not found")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}

    table = {}
    for start in range(0, len(references), COPIES_PER_DECK):
        copies = {copy: references[copy] for copy in range(start, min(start + COPIES_PER_DECK, len(references)))}
        log = ngspice.run_ngspice(deck(includes, copies, folder), folder, f"low_power_{start // COPIES_PER_DECK}",
                                  environment, outputs(copies))
        currents = supply_currents(log, copies)
        for copy, reference in copies.items():
            table[reference] = copy_figures(folder, copy, reference, currents[copy], vdd)
    return table


def table_text(table):
    rows = ["reference_ua power_mw s21_db s11_max_db nf_db passes"]
    rows += [f"{reference:g} {row['power_mw']:.4f} {row['s21_db']:.3f} {row['s11_max_db']:.3f} {row['nf_db']:.3f} "
             f"{int(passes(row))}" for reference, row in sorted(table.items(), reverse=True)]
    return "\n".join(rows) + "\n"


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"low_power: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        folder = Path(folder)
        table = sweep(Path(header), Path(netlist), vdd, folder)
        (folder / "low_power.txt").write_text(table_text(table))
        least, ended = least_passing(table)
    except (DesignError, ngspice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"low_power: {error}", file=sys.stderr)
        return 1

    figures = {"least_reference_ua": least, "grid_ended": int(ended)}
    for prefix, reference in (("least", least), ("nominal", NOMINAL_UA)):
        for name, value in table[reference].items():
            figures[f"{prefix}_{name}"] = value
    return print_figures("low_power", figures)


if __name__ == "__main__":
    sys.exit(main())
