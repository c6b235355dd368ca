import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class DesignError(Exception):
    pass


def print_figures(program, figures):
    """Print each figure for signoff, or fail when one is not finite. Returns the exit code."""
    if not all(math.isfinite(value) for value in figures.values()):
        print(f"{program}: a figure is not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
