import re
import subprocess
from pathlib import Path

import numpy as np

TIMEOUT_SECONDS = 600


class SimulationError(Exception):
    pass


def run_ngspice(deck, folder, name, environment=None, outputs=()):
    """Run a deck in batch mode. Its output files are removed first, so none can be left from an earlier run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=environment, timeout=TIMEOUT_SECONDS)
    except (OSError, subprocess.SubprocessError) as error:
        raise SimulationError(f"ngspice did not finish {deck_path} ({error})") from None
    text = log_path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck_path} (exit {done.returncode}): {'; '.join(errors[:3])}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} for {deck_path}")
    return text


def read_raw(path):
    """One complex vector against frequency from a binary ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"sweep {path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"sweep {path} is not a binary ngspice raw file")
    header = data[:marker].decode(errors="replace")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    flags = re.search(r"Flags:\s*(.*)", header)
    if not (variables and points and flags):
        raise SimulationError(f"sweep {path} has a garbled header")
    variables, points = int(variables[1]), int(points[1])
    if "complex" not in flags[1] or variables != 2 or points < 1:
        raise SimulationError(f"sweep {path} does not hold one complex vector against frequency")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != points * variables * 16:
        raise SimulationError(f"sweep {path} holds {len(body)} bytes for {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, variables, 2)
    frequency = values[:, 0, 0].copy()
    vector = values[:, 1, 0] + 1j * values[:, 1, 1]
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(vector))):
        raise SimulationError(f"sweep {path} holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"sweep {path} has frequencies out of order")
    return frequency, vector
