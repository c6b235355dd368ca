import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lna import clamp_fit, measure, ngspice
from lna.netlist import fixture_elements, spice_number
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
# bias decoupling that the core's bench puts around the core as lna.spice does
CORE_SURROUNDINGS = ("xcbias", "xccas")
CELLS = ("xclamp", "xcore")

# the core's probed ports, in the order of the admittance matrix
PORTS = ("g", "s", "x", "d", "iref")
# the core's ports that its bench holds at the circuit's operating point, with en on the drive's vdd as there
BIASED_PORTS = ("g", "s", "d", "iref", "vdd")
# each leaf's nets whose capacitance the model takes from the leaf's own bench
LEAF_NETS = {"lna_clamp": ("pad",), "lna_core": PORTS}

# Each net of the flat macro that swings at rf has the model's parameter for its wiring to ac ground. The flat
# macro names a leaf's inner net after its instance, so M1's drain is xcore_x.
SIGNAL_WIRING = {"rfin": "c_rfin_wire", "lg": "c_lg_wire", "g": "c_gate_wire", "ls": "c_ls_wire", "xcore_x": "c_x",
                 "ld": "c_ld_wire", "rfout": "c_rfout_wire"}
# quiet nets, ac ground to the signal nets, each with the model's parameter for its own wiring to vss
QUIET_WIRING = {"iref": "c_iref_wire", "vdd": "c_supply_wire", "damp": "c_damp_wire"}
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


def wiring_parameters(wiring, signal=SIGNAL_WIRING, quiet=QUIET_WIRING, couplings=COUPLINGS):
    """The model's parameters for the macro's own wiring, from its capacitance between each pair of nets.

    A coupling between two signal nets stays a coupling where the model holds one, since its two ends swing
    apart. A coupling to a quiet net, or to any net that the model lacks, is wiring to ac ground at each end that
    the model has.
    """
    nets = set().union(*wiring) if wiring else set()
    missing = sorted((set(signal) | set(quiet)) - nets)
    if missing:
        raise DesignError(f"the flat macro has no net {', '.join(missing)}")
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


def bias_vectors(elements, netlist, copy="op"):
    """The fixture's vector for each of the core's ports that its bench holds at the circuit's bias."""
    core_ports = subcircuit_ports(netlist, "lna_core")
    macro_nodes = [word.lower() for word in elements["xcore"][1:-1]]
    if len(macro_nodes) != len(core_ports):
        raise DesignError(f"xcore has {len(macro_nodes)} nodes, but lna_core has {len(core_ports)} ports")
    missing = sorted(set(BIASED_PORTS) - set(core_ports))
    if missing:
        raise DesignError(f"lna_core has no port {', '.join(missing)}")
    macro_ports = subcircuit_ports(netlist, "lna")
    _, _, fixture = fixture_elements()
    instance = next((words for words in fixture if words[0].lower() == "xlna"), [])
    if len(instance) != len(macro_ports) + 2:
        raise DesignError("the fixture's xlna does not match the ports of lna")
    outside = dict(zip(macro_ports, (node.lower() for node in instance[1:-1])))
    return {port: f"v(xfixture_{copy}.{outside.get(node, 'xlna.' + node)})"
            for port, node in zip(core_ports, macro_nodes) if port in BIASED_PORTS}


def core_bias(elements, includes, netlist, folder, environment):
    """Voltage on each of the core's ports where the whole circuit sits in the fixture.

    Ls's series resistance lifts M1's source by about 4 mV at 3 mA, which takes some 6% of M1's current against
    the mirror. A bench that held the source at 0 V would read gm1 that much high, so every port is held where the
    circuit puts it.
    """
    vectors = bias_vectors(elements, netlist)
    lines = [f".include {path}" for path in includes] + fixture_lines("op")
    lines += [".control", "set num_threads=1", "op", *(f"print {vector}" for vector in vectors.values()), ".endc"]
    log = run("operating point", folder, lines, environment, [])
    bias = {}
    for port, vector in vectors.items():
        printed = re.search(rf"(?m)^{re.escape(vector)}\s*=\s*(\S+)", log)
        if not printed:
            raise DesignError(f"the operating point prints no {vector}")
        bias[port] = float(printed[1])
    return bias


def core_copy(copy, elements, bias, drive):
    """The core at the circuit's operating point, each probed port held at its bias and driven through a capacitor
    from a source of its own."""
    ports = {port: f"{port}_{copy}" for port in PORTS}
    lines = [f"vsupply_{copy} supply_{copy} 0 {bias['vdd']:.9g}",
             f"venable_{copy} en_{copy} 0 {{vdd}}",
             f"xcbias_{copy} iref_{copy} 0 {' '.join(device_part(elements['xcbias']))}",
             f"xccas_{copy} vcas_{copy} 0 {' '.join(device_part(elements['xccas']))}",
             f"xcore_{copy} g_{copy} s_{copy} d_{copy} vcas_{copy} iref_{copy} en_{copy} supply_{copy} 0 x_{copy} "
             "lna_core_probe"]
    # dc feeds that are open at rf
    for port in ("g", "s", "d", "iref"):
        lines += [f"vbias_{port}_{copy} bias_{port}_{copy} 0 {bias[port]:.9g}",
                  f"lfeed_{port}_{copy} bias_{port}_{copy} {port}_{copy} 1k"]
    for port, node in ports.items():
        level = 1 if port == drive else 0
        lines += [f"cdrive_{port}_{copy} {node} drive_{port}_{copy} {DRIVE_FARADS:g}",
                  f"vport_{port}_{copy} drive_{port}_{copy} 0 dc 0 ac {level}"]
    return lines


def core_admittance(elements, bias, includes, folder, environment):
    """Admittance matrix of the biased core between g, s, x, d and iref at the centre."""
    lines = [f".include {path}" for path in includes]
    vectors = {}
    for index, port in enumerate(PORTS):
        copy = f"p{index}"
        lines += core_copy(copy, elements, bias, port)
        for row, other in enumerate(PORTS):
            vectors[f"y{row}{index}"] = f"-i(vport_{other}_{copy})"
    lines += [".control", "set num_threads=1", "set filetype=binary", f"ac lin 1 {CENTER:g} {CENTER:g}"]
    lines += write_vectors(folder, vectors) + [".endc"]
    run("core admittance", folder, lines, environment, [f"{name}.raw" for name in vectors])
    result = read_vectors(folder, vectors)
    size = len(PORTS)
    return np.array([[complex(result[f"y{row}{column}"][1][0]) for column in range(size)] for row in range(size)])


def core_noise(elements, bias, includes, probe, folder, environment):
    """Noise current of each group of the core's devices into x, shorted to ac ground through 1 ohm."""
    lines = [f".include {path}" for path in includes] + [".options sparse"]
    lines += [line for line in core_copy("n", elements, bias, None) if not line.startswith(("cdrive_x_n", "vport_x_n"))]
    lines += [f"cdrive_x_n x_n sense_n {DRIVE_FARADS:g}", f"rsense_n sense_n 0 {SENSE_OHMS:g} noisy=0"]
    lines += [".control", "set num_threads=1", f"noise v(sense_n) vport_g_n lin 1 {CENTER:g} {CENTER:g} 1",
              "setplot noise1", "set wr_vecnames", "set wr_singlescale", "set numdgt=12",
              f"wrdata {Path(folder) / 'core_noise.txt'} all", ".endc"]
    run("core noise", folder, lines, environment, ["core_noise.txt"])
    columns = measure.read_waveforms(Path(folder) / "core_noise.txt")
    roles = measure.core_roles(probe, cell="lna_core_probe")
    groups = {}
    for name, values in columns.items():
        match = re.fullmatch(r"onoise\.m\.xcore_n\.(\w+)\.msky130_fd_pr__\w+", name)
        if match:
            if match[1] not in roles:
                raise DesignError(f"noise vector {name} names no device of the core")
            group = roles[match[1]]
            groups[group] = groups.get(group, 0.0) + float(values[0].real) ** 2
    if "m1" not in groups or "m2" not in groups:
        raise DesignError("the core's noise run names no device of M1 or M2")
    return groups


# model parameters

def core_parameters(admittance, omega):
    """Small-signal elements of M1, M2 and the wiring between g, s, x and d, read from the admittance matrix.

    The capacitances come from the gate's row and the off-diagonal terms above the controlled sources, and the
    transconductances from the real parts that the model's controlled sources give:
    I(x) = gm1 Vg - (gm1 + gmb1 + gds1) Vs + ..., I(d) = gds2 Vd - (gm2 + gds2) Vx.
    The channel charge does not follow the gate at once, so each controlled source has a transcapacitance as well,
    the imaginary part of its entry beyond the coupling that the reverse entry shows:
    I(x) = -jw (c_gx + c_m1) Vg + jw (c_m1 + c_mb1 - c_sx) Vs + ..., I(d) = jw (c_m2 - c_xd) Vx + ....
    """
    y = np.asarray(admittance)
    g, s, x, d, iref = range(len(PORTS))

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
    # coupling that the extraction splits unevenly can read a few aF below zero
    for name, value in values.items():
        if value < 0:
            if name.startswith("c_") and value > -2e-15:
                values[name] = 0.0
            else:
                raise DesignError(f"{name} of {value:.4g} is negative")
    return values


def model_admittance(values, omega):
    """The same four ports' admittance matrix as the model's elements give it, for a check of the reading."""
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

    # m2 from d to x
    control = -(v["gm2"] + v["gds2"]) + w * v["c_m2"]
    for row, sign in ((d, 1), (x, -1)):
        y[row, x] += sign * control
        y[row, d] += sign * v["gds2"]
    return y


def noise_factors(groups, admittance, values, kelvin):
    """gamma of M1 and M2 from their noise currents into x, which divide between the sense resistor and x's own
    admittance."""
    x = PORTS.index("x")
    division = abs(1 / SENSE_OHMS + admittance[x, x]) ** 2 * SENSE_OHMS ** 2
    return {"gamma1": groups["m1"] * division / (4 * BOLTZMANN * kelvin * values["gm1"]),
            "gamma2": groups["m2"] * division / (4 * BOLTZMANN * kelvin * values["gm2"])}


def clamp_parameters(network):
    return {"c_clamp_wire": network.wire, "r_clamp_drain": network.drain_resistance,
            "c_clamp_gate": network.gate_capacitance(0.0), "r_clamp_body": network.body_resistance,
            "c_clamp_junction": network.junction_capacitance(0.0),
            "g_clamp_junction": max(network.junction_conductance(0.0), 0.0)}


def passive_parameters(values):
    return {parameter: values[name] for name, (parameter, _) in PASSIVES.items()}


# the whole circuit and the model in the same fixture

def fixture_lines(copy):
    return [f"vdd_{copy} supply_{copy} 0 {{vdd}}", f"venable_{copy} drive_{copy} 0 {{vdd}}",
             f"xfixture_{copy} supply_{copy} supply_{copy} drive_{copy} drive_{copy} enable_{copy} rfin_{copy} rfout_{copy} fixture"]


def model_subcircuit(parameters):
    """The macro's ports around the Verilog-A model, so that the fixture takes either."""
    values = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
    return [".model lna_small_signal lna_model " + values,
            ".subckt lna rfin lg ls ld rfout en iref vdd vss",
            "nmodel rfin lg ls ld rfout iref vdd vss lna_small_signal",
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
    """The model's parameters at this corner, from the clamp, the core, the macro's passives and its wiring."""
    environment = prepare(folder)
    elements = macro_elements()
    check_topology(elements)
    network, _, _ = clamp_fit.sweep_and_fit([header, netlist], netlist, vdd, folder / "clamp", environment)
    passives = passive_values(elements, [header], folder / "passives", environment)
    bias = core_bias(elements, [header, netlist, *LEVELS_ABOVE], netlist, folder / "core", environment)
    probe_path = folder / "core_probe.spice"
    probe_path.write_text(probe_netlist(netlist))
    includes = [header, netlist, probe_path]
    admittance = core_admittance(elements, bias, includes, folder / "core", environment)
    omega = 2 * math.pi * CENTER
    core = core_parameters(admittance, omega)
    groups = core_noise(elements, bias, includes, probe_path.read_text(), folder / "core", environment)
    core |= noise_factors(groups, admittance, core, kelvin)
    parameters = clamp_parameters(network) | passive_parameters(passives) | core
    wiring = wiring_parameters(macro_wiring(netlist, netlist, [elements[name] for name in CELLS]))
    for name, value in wiring.items():
        parameters[name] = parameters.get(name, 0.0) + value
    reading = model_admittance(core, omega)
    measured = admittance[:4, :4]
    scale = np.max(np.abs(measured))
    fit = float(np.max(np.abs(reading - measured)) / scale)
    return parameters, fit, environment


def compare(header, netlist, parameters, folder, environment):
    """S21 of the whole circuit and of the model at the centre, and the model's long record."""
    circuit_includes = [header, netlist, *LEVELS_ABOVE]
    model_file = folder / "model.spice"
    model_file.write_text("\n".join(model_subcircuit(parameters)) + "\n")
    model_includes = [header, model_file, *LEVELS_ABOVE]
    centre = f"sp lin 1 {CENTER:g} {CENTER:g}"
    _, circuit = s_parameters("circuit", circuit_includes, fixture_lines("c") + two_port_lines("c"), centre,
                              folder, environment)
    _, model = s_parameters("model", model_includes, fixture_lines("m") + two_port_lines("m"), centre,
                            folder, environment)
    _, band = s_parameters("band", model_includes, fixture_lines("m") + two_port_lines("m"),
                           f"sp lin {BAND_POINTS} {BAND[0]:g} {BAND[1]:g}", folder, environment)
    frequency, sweep = s_parameters("sweep", model_includes, fixture_lines("m") + two_port_lines("m"),
                                    f"sp lin {SWEEP_POINTS} {SWEEP[0]:g} {SWEEP[1]:g}", folder, environment)
    noise_body = fixture_lines("noise")
    noise_frequency, nf = noise_figure("model", model_includes, noise_body,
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
    return {
        "s21_error_db": s21_error_db(model["s_2_1"][0], circuit["s_2_1"][0]),
        "model_s21_db": float(db(model["s_2_1"][0])),
        "circuit_s21_db": float(db(circuit["s_2_1"][0])),
        "model_s11_max_db": float(np.max(db(band["s_1_1"]))),
        "circuit_s11_db": float(db(circuit["s_1_1"][0])),
        "model_nf_db": float(nf[centre_index]),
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
        parameters, fit, environment = build_model(Path(header), Path(netlist), vdd, kelvin, folder)
        figures = compare(Path(header), Path(netlist), parameters, folder, environment)
    except (DesignError, ngspice.SimulationError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures["core_reading_error_pct"] = 100 * fit
    for name in ("gm1", "gm2", "c_gs", "c_x", "c_m1", "c_m2", "gamma1", "gamma2"):
        figures[name] = parameters[name]
    return print_figures("model", figures)


if __name__ == "__main__":
    sys.exit(main())
