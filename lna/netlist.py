import re
from pathlib import Path

from lna.project import ROOT, DesignError

FIXTURE = ROOT / "benches" / "fixture.spice"
MATCH_PARAMETERS = ("lg_value", "lg_load_r", "lg_load_l", "lg_load_c")
TT_CAPACITANCE = "clamp_c0_tt"

# a clamp capacitance outside this range is a unit slip, not a design value
CAPACITANCE_RANGE = (1e-15, 10e-12)


def spice_number(word):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise DesignError(f"can't read the value {word}")
    return float(match[1]) * scales.get(match[2], 1.0)


def fixture_elements(path=FIXTURE):
    """Ports, parameters with their defaults, and element lines split into words, of the testbench fixture."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path} is missing")
    body = re.search(r"(?ims)^\.subckt\s+fixture\b([^\n]*)\n(.*?)^\.ends", path.read_text())
    if not body:
        raise DesignError(f"{path} holds no subcircuit fixture")
    words = body[1].split()
    ports = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    lines = re.sub(r"\n\+", " ", body[2]).splitlines()
    return ports, parameters, [line.split() for line in lines if line.strip() and not line.lstrip().startswith("*")]


def pad_capacitance(path=FIXTURE):
    """The testbench's pad capacitance at rfin, with the fixture's default parameters."""
    _, parameters, elements = fixture_elements(path)
    for words in elements:
        if words[0].lower() == "cpad_in":
            value = re.fullmatch(r"\{(\w+)\}", words[3])
            if value and value[1] not in parameters:
                raise DesignError(f"{path} gives no default for {value[1]}")
            return spice_number(parameters[value[1]] if value else words[3])
    raise DesignError(f"{path} has no cpad_in")


def match_parameters(path=ROOT / "spice" / "match.spice"):
    values = {}
    for line in re.findall(r"(?im)^\s*\.param\s+(.*)$", Path(path).read_text()):
        for name, word in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            values[name.lower()] = spice_number(word)
    missing = [name for name in (*MATCH_PARAMETERS, TT_CAPACITANCE) if name not in values]
    if missing:
        raise DesignError(f"{path} lacks {', '.join(missing)}")
    check_capacitance(values[TT_CAPACITANCE], f"{TT_CAPACITANCE} in {path}")
    return values


def check_capacitance(value, what, error=DesignError):
    low, high = CAPACITANCE_RANGE
    if not low < value < high:
        raise error(f"{what} is {value:g} F, not a clamp capacitance")
