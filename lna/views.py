import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from lna import measure, post
from lna.measure import MeasurementError
from lna.project import ROOT

RUNS = ROOT / "build" / "signoff" / "lna.sim.sp"
MODES_RUNS = ROOT / "build" / "signoff" / "lna_modes.sim.modes"
VIEWS = ROOT / "build" / "views"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
SWEEPS = ("sweep", "edge", "band")
NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
SPAN_HZ = (10e6, 20e9)
REFERENCE_OHMS = 50.0


def two_port(folder, prefix="sp"):
    """Frequencies and 2 by 2 S-matrices of one run, its three sweeps PREFIX_*.txt merged in rising frequency."""
    frequency, matrices = [], []
    for part in SWEEPS:
        name = f"{prefix}_{part}.txt"
        data = post.waveforms(Path(folder), name)
        frequency.append(measure.column(data, "frequency", name).real)
        s11, s12, s21, s22 = (measure.column(data, vector, name) for vector in NAMES)
        matrices.append(np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2))
    frequency, matrices = np.concatenate(frequency), np.concatenate(matrices)
    order = np.argsort(frequency, kind="stable")
    frequency, matrices = frequency[order], matrices[order]

    # the band sweep repeats a few points of the decade sweep, which a Touchstone file may not hold twice
    keep = np.concatenate([[True], np.diff(frequency) > 1.0])
    frequency, matrices = frequency[keep], matrices[keep]
    if frequency[0] > SPAN_HZ[0] * (1 + 1e-9) or frequency[-1] < SPAN_HZ[1] * (1 - 1e-9):
        raise MeasurementError(f"{folder}: the sweeps cover {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                               f"not {SPAN_HZ[0]:.4g} to {SPAN_HZ[1]:.4g} Hz")
    return frequency, matrices


def write_view(frequency, matrices, path, comment):
    network = skrf.Network(frequency=frequency, s=matrices, z0=REFERENCE_OHMS, f_unit="Hz", comments=comment)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(filename=path.stem, dir=path.parent, skrf_comment=False, form="ri")
    written = path.with_suffix(".s2p")
    if not written.is_file():
        raise MeasurementError(f"scikit-rf wrote no {written}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.views")
    parser.add_argument("--runs", type=Path, default=RUNS, help="signoff's folder of the sp bench's runs")
    parser.add_argument("--modes-runs", type=Path, default=MODES_RUNS,
                        help="signoff's folder of the modes bench's runs, for the low-gain views")
    parser.add_argument("--output", type=Path, default=VIEWS)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    arguments = parser.parse_args(argv)

    # the high-gain view comes from the sp bench, the low-gain one from the modes bench's low-gain sweeps
    sources = {"high": (arguments.runs, "sp", "sp testbench"),
               "low": (arguments.modes_runs, "modes", "modes testbench with the gain pin low")}
    failed = 0
    for corner in arguments.corners:
        for mode, (runs, bench, what) in sources.items():
            folder = runs / "spec" / bench / corner
            comment = (f"lna in {mode} gain, flat extraction of the drawn macro in the {what} at {corner}, "
                       "50 ohm ports, written by python3 -m lna.views (make views)")
            try:
                frequency, matrices = two_port(folder, "sp" if mode == "high" else "modes_low")
                path = write_view(frequency, matrices, arguments.output / f"lna_{corner}_{mode}_gain.s2p", comment)
            except (MeasurementError, OSError, ValueError) as error:
                print(f"views {corner} {mode} gain: {error}", file=sys.stderr)
                failed += 1
                continue
            print(f"wrote {path} ({len(frequency)} frequencies)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
