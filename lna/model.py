import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna import clamp_fit, measure, ngspice
from lna.netlist import FIXTURE, fixture_elements, spice_number
from lna.project import ROOT, DesignError, print_figures

OSDI = ROOT / "build" / "model" / "lna.osdi"
MACRO = ROOT / "spice" / "lna.spice"
LEVELS_ABOVE = [ROOT / "spice" / "inductor.spice", ROOT / "spice" / "match.spice", ROOT / "benches" / "fixture.spice"]

CENTER = 2.44e9
BAND = (2.40e9, 2.48e9)
BAND_POINTS = 33
SWEEP = (1e9, 5e9)
SWEEP_POINTS = 201
BOLTZMANN = 1.380649e-23
SENSE_OHMS = 1.0
# A drive of 1 F leaves some 25 uS of round-off on each port's own admittance, 0.3% of the gate's, so the core's
# ports are driven through 1 mF, still 65 nohm at the centre.
DRIVE_FARADS = 1e-3
WIRING_ROUNDING = 1e-17
NEGLIGIBLE_COUPLING = 1e-15

# lna.spice elements that the model carries, each with its parameter and its nodes
PASSIVES = {
    "xcblk": ("c_block", {"g", "lg"}),
    "xrb": ("r_bias", {"iref", "g"}),
    "xrd": ("r_d", {"ld", "vdd"}),
    "xcout": ("c_out", {"rfout", "ld"}),
    "xrbl": ("r_bleed", {"rfout", "vss"}),
    "xcsup": ("c_supply", {"vdd", "vss"}),
    "xrdamp": ("r_damp", {"vdd", "damp"}),
    "xcdamp": ("c_damp", {"damp", "vss"}),
}
# the macro's capacitors that the core's bench puts on the core's nets as lna.spice does
CORE_SURROUNDINGS = {"xcbias": "iref", "xccas": "vcas", "xccash": "vcash", "xccasl": "vcasl"}
CELLS = ("xclamp", "xcore")

# the core's probed ports, in the order of the admittance matrix
PORTS = ("g", "s", "x", "d", "iref", "vdd")
# the core's ports that its bench holds at the circuit's operating point
BIASED_PORTS = ("g", "s", "d", "iref", "vdd")
# the logic pins, each fed through the fixture's resistor from its drive, en always high and gain high in high gain
PIN_DRIVES = {"en": "drive", "gain": "gain_drive"}
# noise groups of the core's transistors by the nets at the ends of their channel: m2 passes to ld, m3 dumps into vdd
CHANNELS = {frozenset({"x", "s"}): "m1", frozenset({"x", "d"}): "m2", frozenset({"x", "vdd"}): "m3"}
# Each leaf's nets whose capacitance the model takes from the leaf's own bench. The core's bench probes vdd for
# the dump cascode's current alone, so the core's capacitance between vdd and its quiet nets stays wiring.
LEAF_NETS = {"lna_clamp": ("pad",), "lna_core": ("g", "s", "x", "d", "iref")}
# the model's parameters of the cascode side, read in each mode and named NAME_low in low gain
MODE_PARAMETERS = ("c_x", "gm2", "gds2", "gamma2", "c_m2", "c_xd", "c_d")
# the dump cascode's, read in low gain alone
DUMP_PARAMETERS = ("gm3", "gds3", "gamma3", "c_m3")

# Each net of the flat macro that swings at rf has the model's parameter for its wiring to ac ground. The flat
# macro names a leaf's inner net after its instance, so M1's drain is xcore_x.
SIGNAL_WIRING = {"rfin": "c_rfin_wire", "lg": "c_lg_wire", "g": "c_gate_wire", "ls": "c_ls_wire", "xcore_x": "c_x",
                 "ld": "c_ld_wire", "rfout": "c_rfout_wire"}
# quiet nets, ac ground to the signal nets, each with the model's parameter for its own wiring to vss
QUIET_WIRING = {"iref": "c_iref_wire", "vdd": "c_supply_wire", "damp": "c_damp_wire"}
# nets that the model holds at ac ground with no element of their own, the cascode gates on their mims and the
# logic pins
HELD_NETS = ("vss", "vcas", "vcash", "vcasl", "en", "gain")
# couplings between signal nets that the model holds as elements
COUPLINGS = {
    frozenset({"g", "lg"}): "c_block_wire",
    frozenset({"ld", "rfout"}): "c_out_wire",
    frozenset({"g", "ls"}): "c_gs",
    frozenset({"g", "xcore_x"}): "c_gx",
    frozenset({"g", "ld"}): "c_gd",
    frozenset({"ls", "xcore_x"}): "c_sx",
    frozenset({"ls", "ld"}): "c_sd",
    frozenset({"xcore_x", "ld"}): "c_xd",
}


# netlist of the macro

def macro_elements(path=MACRO):
    """Element lines of the lna subcircuit, split into words, by lower-case name."""
    text = Path(path).read_text()
    body = re.search(r"(?ims)^\.subckt\s+lna\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise DesignError(f"{path} holds no subcircuit lna")
    elements = {}
    for line in re.sub(r"\n\+", " ", body[1]).splitlines():
        words = line.split()
        if words and not words[0].startswith("*"):
            elements[words[0].lower()] = words
    known = set(PASSIVES) | set(CORE_SURROUNDINGS) | set(CELLS)
    unknown = sorted(set(elements) - known)
    if unknown:
        raise DesignError(f"the model has no place for {', '.join(unknown)} of {path}")
    missing = sorted(known - set(elements))
    if missing:
        raise DesignError(f"{path} lacks {', '.join(missing)}, which the model expects")
    return elements


def device_nodes(words):
    """All nodes of an element, the substrate terminal of a kit resistor included."""
    if words[0][0].lower() == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        return words[1:plain[-1]]
    return words[1:3]


def element_nodes(words):
    # the kit's high-resistance poly has a third terminal on the substrate
    return device_nodes(words)[:2]


def device_part(words):
    """The model name and parameters of a kit device, after its nodes."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return words[plain[-1]:]


def check_topology(elements):
    for name, (parameter, nodes) in PASSIVES.items():
        found = {node.lower() for node in element_nodes(elements[name])}
        if found != nodes:
            raise DesignError(f"{name} joins {' and '.join(sorted(found))}, but the model's {parameter} joins "
                              f"{' and '.join(sorted(nodes))}")
    for name, net in CORE_SURROUNDINGS.items():
        found = {node.lower() for node in element_nodes(elements[name])}
        if found != {net, "vss"}:
            raise DesignError(f"{name} joins {' and '.join(sorted(found))}, but the core's bench puts it from {net} "
                              "to vss")


# wiring of the drawn macro

def read_netlist(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DesignError(f"can't read the netlist {path} ({error})") from error


def pair_capacitance(netlist, cell):
    """Total capacitance of a subcircuit's capacitors between each pair of its nets."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b[^\n]*\n(.*?)^\.ends", read_netlist(netlist))
    if not body:
        raise DesignError(f"{netlist} holds no subcircuit {cell}")
    pairs = {}
    for line in re.sub(r"\n\+", " ", body[1]).splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise DesignError(f"{netlist}: the capacitor {words[0]} of {cell} has no value")
        value = spice_number(words[3])
        if value < 0:
            raise DesignError(f"{netlist}: the capacitor {words[0]} of {cell} is negative")
        pair = frozenset(word.lower() for word in words[1:3])
        if len(pair) == 2:
            pairs[pair] = pairs.get(pair, 0.0) + value
    return pairs


def macro_wiring(flat_netlist, leaf_netlist, instances, cell="lna", leaf_nets=LEAF_NETS):
    """The macro's own capacitance between each pair of its nets: the flat macro's, less each leaf's own between
    the nets that the leaf reaches, wherever the model takes that from the leaf's bench (leaf_nets).

    instances are the leaves' instance lines in the macro, split into words, as in xcore g ls ld vcas iref en vdd vss
    lna_core, and leaf_netlist holds each leaf's own extraction.
    """
    wiring = pair_capacitance(flat_netlist, cell)
    for words in instances:
        name, leaf = words[0].lower(), words[-1]
        ports = subcircuit_ports(leaf_netlist, leaf)
        nodes = [word.lower() for word in words[1:-1]]
        if len(nodes) != len(ports):
            raise DesignError(f"{words[0]} has {len(nodes)} nodes, but {leaf} has {len(ports)} ports")
        outside = dict(zip(ports, nodes))
        for pair, value in pair_capacitance(leaf_netlist, leaf).items():
            reached = frozenset(outside.get(net, f"{name}_{net}") for net in pair)
            if pair & set(leaf_nets[leaf]) and len(reached) == 2:
                wiring[reached] = wiring.get(reached, 0.0) - value
    return wiring


def holds_leaves(netlist, elements, cell="lna"):
    """Whether the macro holds its leaves as instances, as its schematic does, rather than flat."""
    leaves = {elements[name][-1].lower() for name in CELLS}
    return any(model in leaves for _, _, model in measure.subcircuit_devices(read_netlist(netlist), cell))


def wiring_parameters(wiring, signal=SIGNAL_WIRING, quiet=QUIET_WIRING, couplings=COUPLINGS, held=HELD_NETS,
                      leaves=CELLS):
    """The model's parameters for the macro's own wiring, from its capacitance between each pair of nets.

    A coupling between two signal nets stays a coupling where the model holds one, since its two ends swing
    apart. A coupling to a quiet or held net, or to a leaf's inner net that the model lacks, is wiring to ac
    ground at each end that the model has. Every other net of the macro must be in one of the tables.
    """
    nets = set().union(*wiring) if wiring else set()
    missing = sorted((set(signal) | set(quiet)) - nets)
    if missing:
        raise DesignError(f"the flat macro has no net {', '.join(missing)}")
    inner = tuple(f"{leaf}_" for leaf in leaves)
    unknown = sorted(net for net in nets - set(signal) - set(quiet) - set(held) if not net.startswith(inner))
    if unknown:
        raise DesignError(f"the model has no place for the net {', '.join(unknown)} of the flat macro")
    grounded = signal | quiet
    parameters = dict.fromkeys([*grounded.values(), *couplings.values()], 0.0)
    for pair, value in wiring.items():
        if pair in couplings:
            parameters[couplings[pair]] += value
            continue
        # Grounding a coupling between two signal nets at both ends moves S21, so only a negligible one is grounded.
        if pair <= set(signal) and abs(value) >= NEGLIGIBLE_COUPLING:
            raise DesignError(f"the model holds no coupling between {' and '.join(sorted(pair))} ({value:.4g} F)")
        for net in pair & set(grounded):
            parameters[grounded[net]] += value

    # both extractions round each capacitor to six figures, so a net without wiring of its own can end just below zero
    for name, value in parameters.items():
        if value < -WIRING_ROUNDING:
            raise DesignError(f"the flat macro holds {-value:.4g} F less than its leaves in {name}")
        parameters[name] = max(value, 0.0)
    return parameters


# decks

def run(title, folder, lines, environment, outputs):
    deck = "\n".join([f"* {title}", *lines, ".end", ""])
    return ngspice.run_ngspice(deck, folder, title.replace(" ", "_"), environment, outputs)


def write_vectors(folder, vectors):
    lines = []
    for name, expression in vectors.items():
        lines += [f"let {name} = {expression}", f"write {Path(folder) / (name + '.raw')} {name}"]
    return lines


def read_vectors(folder, names):
    return {name: ngspice.read_raw(Path(folder) / f"{name}.raw") for name in names}


def passive_values(elements, includes, folder, environment):
    """Each kit passive of the macro alone at this corner, as a capacitance or a resistance at the centre."""
    lines = [f".include {path}" for path in includes]
    vectors = {}
    for name, words in elements.items():
        if name in CELLS or not name.startswith("x"):
            continue
        terminals = " ".join("0" for _ in device_nodes(words)[1:])
        lines += [f"v_{name} node_{name} 0 dc 0 ac 1", f"{name} node_{name} {terminals} {' '.join(device_part(words))}"]
        vectors[name] = f"-i(v_{name})"
    lines += [".control", "set num_threads=1", "set filetype=binary", f"ac lin 1 {CENTER:g} {CENTER:g}"]
    lines += write_vectors(folder, vectors) + [".endc"]
    run("passives at the centre", folder, lines, environment, [f"{name}.raw" for name in vectors])
    values = {}
    omega = 2 * math.pi * CENTER
    for name, (_, admittance) in read_vectors(folder, vectors).items():
        admittance = complex(admittance[0])
        if "res_" in device_part(elements[name])[0].lower():
            values[name] = (1 / admittance).real
        else:
            values[name] = admittance.imag / omega
        if not values[name] > 0:
            raise DesignError(f"{name} has no positive value at the centre")
    for name, words in elements.items():
        if name[0] in "rc":
            values[name] = spice_number(words[3])
    return values


def probe_netlist(netlist, cell="lna_core", node="x"):
    """The core's subcircuit again, named CELL_probe, with an inner node as one more port."""
    text = Path(netlist).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b([^\n]*)\n(.*?^\.ends[^\n]*)", text)
    if not body:
        raise DesignError(f"{netlist} holds no subcircuit {cell}")
    if not re.search(rf"(?m)\s{node}(\s|$)", body[2]):
        raise DesignError(f"{cell} in {netlist} has no net {node}")
    return f".subckt {cell}_probe{body[1]} {node}\n{body[2]}\n"


def subcircuit_ports(netlist, cell):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\b([^\n]*)", read_netlist(netlist))
    if not match:
        raise DesignError(f"{netlist} holds no subcircuit {cell}")
    return [word.lower() for word in match[1].split() if "=" not in word]


def core_nets(elements, netlist):
    """Each of the core's ports with the macro's net on it, in the core's order."""
    core_ports = subcircuit_ports(netlist, "lna_core")
    macro_nodes = [word.lower() for word in elements["xcore"][1:-1]]
    if len(macro_nodes) != len(core_ports):
        raise DesignError(f"xcore has {len(macro_nodes)} nodes, but lna_core has {len(core_ports)} ports")
    return dict(zip(core_ports, macro_nodes))


def fixture_nets(netlist, fixture_path=FIXTURE):
    """The fixture's net on each port of the macro."""
    macro_ports = subcircuit_ports(netlist, "lna")
    _, _, fixture = fixture_elements(fixture_path)
    instance = next((words for words in fixture if words[0].lower() == "xlna"), [])
    if len(instance) != len(macro_ports) + 2:
        raise DesignError("the fixture's xlna does not match the ports of lna")
    return dict(zip(macro_ports, (node.lower() for node in instance[1:-1])))


def bias_vectors(elements, netlist, copy="op"):
    """The fixture's vector for each of the core's ports that its bench holds at the circuit's bias."""
    nets = core_nets(elements, netlist)
    missing = sorted(set(BIASED_PORTS) - set(nets))
    if missing:
        raise DesignError(f"lna_core has no port {', '.join(missing)}")
    outside = fixture_nets(netlist)
    return {port: f"v(xfixture_{copy}.{outside.get(node, 'xlna.' + node)})"
            for port, node in nets.items() if port in BIASED_PORTS}


def pin_feeds(netlist, fixture_path=FIXTURE):
    """The resistance through which the fixture feeds each logic pin from its drive."""
    outside = fixture_nets(netlist, fixture_path)
    _, _, fixture = fixture_elements(fixture_path)
    feeds = {}
    for pin, drive in PIN_DRIVES.items():
        ends = {drive, outside.get(pin)}
        found = [words for words in fixture if {word.lower() for word in words[1:3]} == ends]
        if len(found) != 1 or not found[0][0].lower().startswith("r") or len(found[0]) < 4:
            raise DesignError(f"the fixture feeds {pin} from {drive} through no single resistor")
        feeds[pin] = spice_number(found[0][3])
    return feeds


def core_bias(elements, includes, netlist, folder, environment, low_gain=False):
    """Voltage on each of the core's ports where the whole circuit sits in the fixture in one mode.

    Ls's series resistance lifts M1's source by about 4 mV at 3 mA, which takes some 6% of M1's current against
    the mirror. A bench that held the source at 0 V would read gm1 that much high, so every port is held where the
    circuit puts it.
    """
    copy = "op_low" if low_gain else "op"
    vectors = bias_vectors(elements, netlist, copy)
    lines = [f".include {path}" for path in includes] + fixture_lines(copy, low_gain)
    lines += [".control", "set num_threads=1", "op", *(f"print {vector}" for vector in vectors.values()), ".endc"]
    log = run(f"operating point {copy}", folder, lines, environment, [])
    bias = {}
    for port, vector in vectors.items():
        printed = re.search(rf"(?m)^{re.escape(vector)}\s*=\s*(\S+)", log)
        if not printed:
            raise DesignError(f"the operating point prints no {vector}")
        bias[port] = float(printed[1])
    return bias


@dataclass
class CoreBench:
    """What the core's bench puts around the core in one mode: the core's ports in order, the macro's mims with
    the port and the device of each, the fixture's feed of each logic pin with its resistance and level, and the
    bias of the probed ports."""
    ports: list
    mims: dict
    pins: dict
    bias: dict
    low_gain: bool = False


def core_bench(elements, netlist, bias, low_gain=False, fixture_path=FIXTURE):
    """The core's surroundings in the macro and the fixture in one mode, with every port of the core given a place."""
    nets = core_nets(elements, netlist)
    missing = sorted(set(PORTS) - {"x"} - set(nets))
    if missing:
        raise DesignError(f"lna_core has no port {', '.join(missing)}")
    ports = {net: port for port, net in nets.items()}
    mims = {}
    for name, net in CORE_SURROUNDINGS.items():
        if net not in ports:
            raise DesignError(f"{name} sits on {net}, which reaches no port of lna_core")
        mims[name] = (ports[net], device_part(elements[name]))
    pins = {pin: (ohms, "0" if pin == "gain" and low_gain else "{vdd}")
            for pin, ohms in pin_feeds(netlist, fixture_path).items()}
    placed = set(PORTS) | set(pins) | {port for port, _ in mims.values()} | {"vss"}
    unplaced = sorted(set(nets) - placed)
    if unplaced:
        raise DesignError(f"the core's bench has no place for the port {', '.join(unplaced)} of lna_core")
    return CoreBench(list(nets), mims, pins, bias, low_gain)


def core_copy(copy, bench, drive):
    """The core at the circuit's operating point, each probed port held at its bias and driven through a capacitor
    from a source of its own, iref and the cascode gates on their mims and the logic pins fed as in the macro."""
    nodes = {port: "0" if port == "vss" else f"{port}_{copy}" for port in bench.ports}
    nodes["x"] = f"x_{copy}"
    lines = [f"xcore_{copy} {' '.join(nodes[port] for port in bench.ports)} {nodes['x']} lna_core_probe"]
    for name, (port, part) in bench.mims.items():
        lines.append(f"{name}_{copy} {nodes[port]} 0 {' '.join(part)}")
    for pin, (ohms, level) in bench.pins.items():
        lines += [f"vpin_{pin}_{copy} pin_{pin}_{copy} 0 {level}",
                  f"rpin_{pin}_{copy} pin_{pin}_{copy} {nodes[pin]} {ohms:g}"]

    # dc feeds that are open at rf
    for port in BIASED_PORTS:
        lines += [f"vbias_{port}_{copy} bias_{port}_{copy} 0 {bench.bias[port]:.9g}",
                  f"lfeed_{port}_{copy} bias_{port}_{copy} {nodes[port]} 1k"]
    for port in PORTS:
        level = 1 if port == drive else 0
        lines += [f"cdrive_{port}_{copy} {nodes[port]} drive_{port}_{copy} {DRIVE_FARADS:g}",
                  f"vport_{port}_{copy} drive_{port}_{copy} 0 dc 0 ac {level}"]
    return lines


def core_admittance(bench, includes, folder, environment):
    """Admittance matrix of the biased core between its probed ports at the centre."""
    mode = "low" if bench.low_gain else "high"
    lines = [f".include {path}" for path in includes]
    vectors = {}
    for index, port in enumerate(PORTS):
        copy = f"{mode}{index}"
        lines += core_copy(copy, bench, port)
        for row, other in enumerate(PORTS):
            vectors[f"y_{mode}_{row}{index}"] = f"-i(vport_{other}_{copy})"
    lines += [".control", "set num_threads=1", "set filetype=binary", f"ac lin 1 {CENTER:g} {CENTER:g}"]
    lines += write_vectors(folder, vectors) + [".endc"]
    run(f"core admittance {mode}", folder, lines, environment, [f"{name}.raw" for name in vectors])
    result = read_vectors(folder, vectors)
    size = len(PORTS)
    return np.array([[complex(result[f"y_{mode}_{row}{column}"][1][0]) for column in range(size)]
                     for row in range(size)])


def channel_groups(probe, cell="lna_core_probe"):
    """Noise group of each of the core's devices, a transistor's by the nets at the two ends of its channel."""
    groups = {}
    for name, nets, model in measure.subcircuit_devices(probe, cell):
        channel = frozenset((nets[0], nets[2])) if "fet_" in model and len(nets) == 4 else None
        groups[name] = CHANNELS.get(channel)
    return groups


def core_noise(bench, includes, probe, folder, environment):
    """Noise current of each group of the core's devices into x, shorted to ac ground through 1 ohm."""
    copy = "noise_low" if bench.low_gain else "noise"
    lines = [f".include {path}" for path in includes] + [".options sparse"]
    lines += [line for line in core_copy(copy, bench, None)
              if not line.startswith((f"cdrive_x_{copy} ", f"vport_x_{copy} "))]
    lines += [f"cdrive_x_{copy} x_{copy} sense_{copy} {DRIVE_FARADS:g}",
              f"rsense_{copy} sense_{copy} 0 {SENSE_OHMS:g} noisy=0"]
    output = f"{copy}.txt"
    lines += [".control", "set num_threads=1", f"noise v(sense_{copy}) vport_g_{copy} lin 1 {CENTER:g} {CENTER:g} 1",
              "setplot noise1", "set wr_vecnames", "set wr_singlescale", "set numdgt=12",
              f"wrdata {Path(folder) / output} all", ".endc"]
    run(f"core {copy}", folder, lines, environment, [output])
    columns = measure.read_waveforms(Path(folder) / output)
    return noise_groups(columns, channel_groups(probe), f"xcore_{copy}", bench.low_gain)


def noise_groups(columns, roles, instance, low_gain=False):
    """Noise power of each group of the core's devices from the noise run's vectors of one instance."""
    groups = {}
    for name, values in columns.items():
        match = re.fullmatch(rf"onoise\.m\.{instance}\.(\w+)\.msky130_fd_pr__\w+", name)
        if match:
            if match[1] not in roles:
                raise DesignError(f"noise vector {name} names no device of the core")
            group = roles[match[1]]
            groups[group] = groups.get(group, 0.0) + float(values[0].real) ** 2
    needed = ("m1", "m2", "m3") if low_gain else ("m1", "m2")
    missing = [group.upper() for group in needed if group not in groups]
    if missing:
        raise DesignError(f"the core's noise run names no device of {', '.join(missing)}")
    return groups


# model parameters

def probed_matrix(admittance):
    y = np.asarray(admittance)
    if y.shape != (len(PORTS), len(PORTS)):
        raise DesignError(f"the core's admittance matrix is {' by '.join(map(str, y.shape))}, not one row and column "
                          f"for each of {', '.join(PORTS)}")
    return y


def core_parameters(admittance, omega, low_gain=False):
    """Small-signal elements of M1, the cascode and the wiring between g, s, x and d in one mode, read from the
    admittance matrix.

    The capacitances come from the gate's row and the off-diagonal terms above the controlled sources, and the
    transconductances from the real parts that the model's controlled sources give:
    I(x) = gm1 Vg - (gm1 + gmb1 + gds1) Vs + ..., I(d) = gds2 Vd - (gm2 + gds2) Vx.
    The channel charge does not follow the gate at once, so each controlled source has a transcapacitance as well,
    the imaginary part of its entry beyond the coupling that the reverse entry shows:
    I(x) = -jw (c_gx + c_m1) Vg + jw (c_m1 + c_mb1 - c_sx) Vs + ..., I(d) = jw (c_m2 - c_xd) Vx + ....
    In low gain the dump cascode M3 draws I(vdd) = gds3 Vvdd - (gm3 + gds3) Vx + jw c_m3 Vx. vdd is an ac ground
    to the core, so M3's coupling between x and vdd lies in c_x.
    """
    y = probed_matrix(admittance)
    g, s, x, d, iref, vdd = range(len(PORTS))

    def mutual(row, column):
        return -y[row, column].imag / omega

    gds2 = y[d, d].real
    gm1 = y[x, g].real
    gds1 = -y[s, x].real
    values = {
        "c_gs": mutual(g, s), "c_gx": mutual(g, x), "c_gd": mutual(g, d), "c_sx": mutual(s, x),
        "c_sd": mutual(s, d), "c_xd": mutual(x, d),
        "gm1": gm1, "gds1": gds1, "gmb1": y[s, s].real - gm1 - gds1,
        "gds2": gds2, "gm2": -y[d, x].real - gds2,
        "r_mirror": 1 / y[iref, iref].real, "c_mirror": y[iref, iref].imag / omega,
    }
    values["c_m1"] = mutual(x, g) - values["c_gx"]
    values["c_mb1"] = -mutual(x, s) + values["c_sx"] - values["c_m1"]
    values["c_m2"] = -mutual(d, x) + values["c_xd"]
    values["c_g"] = y[g, g].imag / omega - values["c_gs"] - values["c_gx"] - values["c_gd"]
    values["c_s"] = (y[s, s].imag / omega - values["c_gs"] - values["c_sx"] - values["c_sd"] + values["c_m1"]
                     + values["c_mb1"])
    values["c_x"] = y[x, x].imag / omega - values["c_gx"] - values["c_sx"] - values["c_xd"] + values["c_m2"]
    values["c_d"] = y[d, d].imag / omega - values["c_gd"] - values["c_sd"] - values["c_xd"]
    if low_gain:
        values["gds3"] = -y[x, vdd].real
        values["gm3"] = -y[vdd, x].real - values["gds3"]
        values["c_m3"] = y[vdd, x].imag / omega
        values["c_x"] += values["c_m3"]
    # coupling that the extraction splits unevenly can read a few aF below zero
    for name, value in values.items():
        if value < 0:
            if name.startswith("c_") and value > -2e-15:
                values[name] = 0.0
            else:
                raise DesignError(f"{name} of {value:.4g} is negative")
    return values


def model_admittance(values, omega, low_gain=False):
    """The same four ports' admittance matrix as the model's elements in one mode give it, for a check of the
    reading."""
    v = values
    w = 1j * omega
    y = np.zeros((4, 4), complex)
    g, s, x, d = range(4)
    for (a, b), name in {(g, s): "c_gs", (g, x): "c_gx", (g, d): "c_gd", (s, x): "c_sx", (s, d): "c_sd",
                         (x, d): "c_xd"}.items():
        y[a, a] += w * v[name]
        y[b, b] += w * v[name]
        y[a, b] -= w * v[name]
        y[b, a] -= w * v[name]
    for node, name in ((g, "c_g"), (s, "c_s"), (x, "c_x"), (d, "c_d")):
        y[node, node] += w * v[name]

    # m1 from x to s
    gate = v["gm1"] - w * v["c_m1"]
    source = -(v["gm1"] + v["gmb1"] + v["gds1"]) + w * (v["c_m1"] + v["c_mb1"])
    for row, sign in ((x, 1), (s, -1)):
        y[row, g] += sign * gate
        y[row, s] += sign * source
        y[row, x] += sign * v["gds1"]

    # cascode from d to x
    control = -(v["gm2"] + v["gds2"]) + w * v["c_m2"]
    for row, sign in ((d, 1), (x, -1)):
        y[row, x] += sign * control
        y[row, d] += sign * v["gds2"]

    # dump cascode from vdd, an ac ground, to x
    if low_gain:
        y[x, x] += v["gm3"] + v["gds3"] - w * v["c_m3"]
    return y


def reading_error(values, admittance, omega, low_gain=False):
    """Largest difference between the matrix that the elements give and the measured one, as a share of its largest
    entry."""
    measured = np.asarray(admittance)[:4, :4]
    reading = model_admittance(values, omega, low_gain)
    return float(np.max(np.abs(reading - measured)) / np.max(np.abs(measured)))


def noise_factors(groups, admittance, values, kelvin, low_gain=False):
    """gamma of M1 and the cascodes from their noise currents into x, which divide between the sense resistor and
    x's own admittance."""
    x = PORTS.index("x")
    division = abs(1 / SENSE_OHMS + admittance[x, x]) ** 2 * SENSE_OHMS ** 2
    factors = {"gamma1": ("m1", "gm1"), "gamma2": ("m2", "gm2")}
    if low_gain:
        factors["gamma3"] = ("m3", "gm3")
    return {name: groups[group] * division / (4 * BOLTZMANN * kelvin * values[gm])
            for name, (group, gm) in factors.items()}


def low_gain_share(admittance):
    """Share of the current that x's voltage drives through the cascode into d rather than into vdd."""
    y = probed_matrix(admittance)
    x, d, vdd = (PORTS.index(port) for port in ("x", "d", "vdd"))
    return abs(y[d, x] / (y[d, x] + y[vdd, x]))


def mode_parameters(high, low):
    """One parameter set for both modes: M1's from high gain, the cascode's from each mode, M3's from low gain."""
    parameters = dict(high)
    parameters |= {f"{name}_low": low[name] for name in MODE_PARAMETERS}
    parameters |= {name: low[name] for name in DUMP_PARAMETERS}
    return parameters


def clamp_parameters(network):
    return {"c_clamp_wire": network.wire, "r_clamp_drain": network.drain_resistance,
            "c_clamp_gate": network.gate_capacitance(0.0), "r_clamp_body": network.body_resistance,
            "c_clamp_junction": network.junction_capacitance(0.0),
            "g_clamp_junction": max(network.junction_conductance(0.0), 0.0)}


def passive_parameters(values):
    return {parameter: values[name] for name, (parameter, _) in PASSIVES.items()}


# the whole circuit and the model in the same fixture

def fixture_lines(copy, low_gain=False):
    """The fixture with en high, and the gain pin high or, for the low-gain mode, low."""
    gain = "0" if low_gain else f"drive_{copy}"
    return [f"vdd_{copy} supply_{copy} 0 {{vdd}}", f"venable_{copy} drive_{copy} 0 {{vdd}}",
            f"xfixture_{copy} supply_{copy} supply_{copy} drive_{copy} {gain} enable_{copy} rfin_{copy} rfout_{copy} "
            "fixture"]


def model_subcircuit(parameters, low_gain=False):
    """The macro's ports around the Verilog-A model in one mode, so that the fixture takes either. The model is
    linear and reads neither en nor gain."""
    values = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
    return [".model lna_small_signal lna_model " + values,
            ".subckt lna rfin lg ls ld rfout en gain iref vdd vss",
            f"nmodel rfin lg ls ld rfout iref vdd vss lna_small_signal low_gain={int(low_gain)}",
            ".ends lna"]


def two_port_lines(copy):
    return [f"vin_{copy} rfin_{copy} 0 dc 0 ac 1 portnum 1 z0 50",
            f"vout_{copy} rfout_{copy} 0 dc 0 ac 1 portnum 2 z0 50"]


def s_parameters(title, includes, body, sweep, folder, environment):
    lines = [f".include {path}" for path in includes] + body
    names = ("s_1_1", "s_2_1", "s_2_2")
    lines += [".control", "set num_threads=1", "set filetype=binary", sweep]
    lines += write_vectors(folder, {f"{title}_{name}": name for name in names}) + [".endc"]
    run(f"{title} s-parameters", folder, lines, environment, [f"{title}_{name}.raw" for name in names])
    result = read_vectors(folder, [f"{title}_{name}" for name in names])
    frequency = result[f"{title}_s_2_1"][0]
    return frequency, {name: result[f"{title}_{name}"][1] for name in names}


def noise_figure(title, includes, body, sweep, folder, environment):
    """NF with a noiseless 50 ohm source and load, the source's noise taken at 290 K."""
    lines = [f".include {path}" for path in includes] + [".options sparse"] + body
    lines += ["vsource source 0 dc 0 ac 1", "rsource source rfin_noise 50 noisy=0", "rload rfout_noise 0 50 noisy=0",
              ".control", "set num_threads=1", f"noise v(rfout_noise) vsource {sweep}",
              "setplot noise1", "set wr_vecnames", "set wr_singlescale", "set numdgt=12",
              f"wrdata {Path(folder) / (title + '_noise.txt')} inoise_spectrum", ".endc"]
    run(f"{title} noise", folder, lines, environment, [f"{title}_noise.txt"])
    columns = measure.read_waveforms(Path(folder) / f"{title}_noise.txt")
    frequency = measure.column(columns, "frequency", "noise").real
    density = np.abs(measure.column(columns, "inoise_spectrum", "noise")) ** 2
    return frequency, 10 * np.log10(1 + density / (4 * BOLTZMANN * 290 * 50))


def db(values):
    return 20 * np.log10(np.abs(values))


def s21_error_db(model_s21, circuit_s21):
    """Magnitude of the difference of the two S21 values in dB."""
    return abs(float(db(model_s21)) - float(db(circuit_s21)))


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise DesignError(f"{OSDI} is missing (make build compiles model/lna.va)")
    missing = [str(path) for path in LEVELS_ABOVE if not path.is_file()]
    if missing:
        raise DesignError(f"{', '.join(missing)} not found")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nosdi {OSDI}\n")
    return os.environ | {"SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"}


def build_model(header, netlist, vdd, kelvin, folder):
    """The model's parameters at this corner, from the clamp, the core in both modes, the macro's passives and its
    wiring, with the figures of the core's reading."""
    environment = prepare(folder)
    elements = macro_elements()
    check_topology(elements)
    network, _, _ = clamp_fit.sweep_and_fit([header, netlist], netlist, vdd, folder / "clamp", environment)
    passives = passive_values(elements, [header], folder / "passives", environment)
    probe_path = folder / "core_probe.spice"
    probe_path.write_text(probe_netlist(netlist))
    includes = [header, netlist, probe_path]
    omega = 2 * math.pi * CENTER
    core, figures = {}, {}
    for low_gain in (False, True):
        bias = core_bias(elements, [header, netlist, *LEVELS_ABOVE], netlist, folder / "core", environment, low_gain)
        bench = core_bench(elements, netlist, bias, low_gain)
        admittance = core_admittance(bench, includes, folder / "core", environment)
        values = core_parameters(admittance, omega, low_gain)
        groups = core_noise(bench, includes, probe_path.read_text(), folder / "core", environment)
        core[low_gain] = values | noise_factors(groups, admittance, values, kelvin, low_gain)
        error = 100 * reading_error(values, admittance, omega, low_gain)
        if low_gain:
            figures["core_low_reading_error_pct"] = error
            figures["share_low"] = low_gain_share(admittance)
        else:
            figures["core_reading_error_pct"] = error
    parameters = clamp_parameters(network) | passive_parameters(passives) | mode_parameters(core[False], core[True])

    # the macro's wiring is the same in both modes, and a schematic macro has none
    wiring = {}
    if not holds_leaves(netlist, elements):
        wiring = wiring_parameters(macro_wiring(netlist, netlist, [elements[name] for name in CELLS]))
    for name, value in wiring.items():
        parameters[name] = parameters.get(name, 0.0) + value
        if name in MODE_PARAMETERS:
            parameters[f"{name}_low"] += value
    return parameters, figures, environment


def compare(header, netlist, parameters, folder, environment):
    """S21 of the whole circuit and of the model at the centre in both modes, NF in low gain, and the model's long
    record in high gain."""
    circuit_includes = [header, netlist, *LEVELS_ABOVE]
    model_includes = {}
    for low_gain, name in ((False, "model.spice"), (True, "model_low.spice")):
        (folder / name).write_text("\n".join(model_subcircuit(parameters, low_gain)) + "\n")
        model_includes[low_gain] = [header, folder / name, *LEVELS_ABOVE]
    centre = f"sp lin 1 {CENTER:g} {CENTER:g}"
    _, circuit = s_parameters("circuit", circuit_includes, fixture_lines("c") + two_port_lines("c"), centre,
                              folder, environment)
    _, model = s_parameters("model", model_includes[False], fixture_lines("m") + two_port_lines("m"), centre,
                            folder, environment)
    _, circuit_low = s_parameters("circuit_low", circuit_includes, fixture_lines("c", True) + two_port_lines("c"),
                                  centre, folder, environment)
    _, model_low = s_parameters("model_low", model_includes[True], fixture_lines("m", True) + two_port_lines("m"),
                                centre, folder, environment)
    _, band = s_parameters("band", model_includes[False], fixture_lines("m") + two_port_lines("m"),
                           f"sp lin {BAND_POINTS} {BAND[0]:g} {BAND[1]:g}", folder, environment)
    frequency, sweep = s_parameters("sweep", model_includes[False], fixture_lines("m") + two_port_lines("m"),
                                    f"sp lin {SWEEP_POINTS} {SWEEP[0]:g} {SWEEP[1]:g}", folder, environment)
    noise_frequency, nf = noise_figure("model", model_includes[False], fixture_lines("noise"),
                                       f"lin {SWEEP_POINTS} {SWEEP[0]:g} {SWEEP[1]:g}", folder, environment)
    if not np.allclose(noise_frequency, frequency, rtol=1e-9):
        raise DesignError("the model's noise and s-parameter sweeps differ in frequency")
    rows = ["frequency s11_db s21_db s22_db nf_db"]
    rows += [f"{f:.9g} {a:.6f} {b:.6f} {c:.6f} {n:.6f}"
             for f, a, b, c, n in zip(frequency, db(sweep["s_1_1"]), db(sweep["s_2_1"]), db(sweep["s_2_2"]), nf)]
    (folder / "model_sweep.txt").write_text("\n".join(rows) + "\n")
    centre_index = int(np.argmin(np.abs(frequency - CENTER)))
    if abs(frequency[centre_index] - CENTER) > 1.0:
        raise DesignError("the model's sweep misses the centre frequency")

    # noise in low gain at the centre
    centre_noise = f"lin 1 {CENTER:g} {CENTER:g}"
    _, circuit_nf_low = noise_figure("circuit_low", circuit_includes, fixture_lines("noise", True), centre_noise,
                                     folder, environment)
    _, model_nf_low = noise_figure("model_low", model_includes[True], fixture_lines("noise", True), centre_noise,
                                   folder, environment)
    return {
        "s21_error_db": s21_error_db(model["s_2_1"][0], circuit["s_2_1"][0]),
        "model_s21_db": float(db(model["s_2_1"][0])),
        "circuit_s21_db": float(db(circuit["s_2_1"][0])),
        "model_s11_max_db": float(np.max(db(band["s_1_1"]))),
        "circuit_s11_db": float(db(circuit["s_1_1"][0])),
        "model_nf_db": float(nf[centre_index]),
        "s21_low_error_db": s21_error_db(model_low["s_2_1"][0], circuit_low["s_2_1"][0]),
        "model_s21_low_db": float(db(model_low["s_2_1"][0])),
        "circuit_s21_low_db": float(db(circuit_low["s_2_1"][0])),
        "model_nf_low_db": float(model_nf_low[0]),
        "circuit_nf_low_db": float(circuit_nf_low[0]),
    }


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        print(f"model: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        folder = Path(folder)
        parameters, reading, environment = build_model(Path(header), Path(netlist), vdd, kelvin, folder)
        figures = compare(Path(header), Path(netlist), parameters, folder, environment)
    except (DesignError, ngspice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures |= reading
    for name in ("gm1", "gm2", "c_gs", "c_x", "c_m1", "c_m2", "gamma1", "gamma2", "gm2_low", "gm3", "gamma2_low",
                 "gamma3"):
        figures[name] = parameters[name]
    return print_figures("model", figures)


if __name__ == "__main__":
    sys.exit(main())
