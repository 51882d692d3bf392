"""The extracted capacitor array reduced exactly to its ports.

The kit's cap_cmim is 55 mohm in series with a linear capacitor, and extraction adds only plain
capacitors, so the array is a linear capacitor network. Its nodal capacitance matrix C, split into
ports p and inner nodes i, gives the port matrix

    C_p = C_pp - C_pi C_ii^-1 C_ip

exactly (Schur complement). The 55 mohm is left out: with a 6.9 fF device it is a 0.4 fs time
constant.
"""

import re
from pathlib import Path

import numpy

import simulation

ARRAY = "sar10_caparray"
GROUND = "0"

# Magic ties the substrate to ground through 1 mohm and keeps a 1e15 ohm float resistor.
SHORT_OHMS = 1.0
OPEN_OHMS = 1e12

# a reduced capacitance below this, in fF, is rounding (1e-9 fF is 1e-24 F)
ROUNDING_FF = 1e-9


class ReductionError(RuntimeError):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ReductionError(f"a continuation line opens the netlist: {line!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name=ARRAY):
    """Ports and element lines of one .subckt of a netlist."""
    ports, body = None, []
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
                ports = [field for field in fields[2:] if "=" not in field]
            continue
        if keyword == ".ends":
            return ports, body
        body.append(line)
    if ports is None:
        raise ReductionError(f"no .subckt {name} in the netlist")
    raise ReductionError(f".subckt {name} has no .ends")


def number(text):
    """A SPICE number with its scale suffix."""
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.lower())
    if not match:
        raise ReductionError(f"{text!r} is not a number")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def elements(body):
    """Capacitors of the array: (name, plus, minus, farads or ("cmim", w, l)), and the shorted pairs."""
    capacitors, shorts = [], []
    for line in body:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "C" and len(fields) >= 4:
            capacitors.append((fields[0], fields[1], fields[2], number(fields[3])))
        elif kind == "X" and len(fields) >= 4 and fields[3] == "cap_cmim":
            sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
            if set(sizes) != {"w", "l"}:
                raise ReductionError(f"a cap_cmim needs w and l only: {line!r}")
            capacitors.append((fields[0], fields[1], fields[2], ("cmim", sizes["w"], sizes["l"])))
        elif kind == "R" and len(fields) >= 4:
            ohms = number(fields[3])
            if ohms < SHORT_OHMS:
                shorts.append((fields[1], fields[2]))
            elif ohms < OPEN_OHMS:
                raise ReductionError(f"resistor {fields[0]} of {ohms:g} ohm is neither a short nor open")
        else:
            raise ReductionError(f"the array holds an element that is not a capacitor: {line!r}")
    return capacitors, shorts


def drawn_devices(capacitors):
    """The cap_cmim devices that carry charge: a dummy with both plates on one net has none."""
    return [item for item in capacitors if isinstance(item[3], tuple) and item[1] != item[2]]


def draw_deck(deck, instance, devices, probes=()):
    """The deck with its control section replaced: print every device's drawn scale, and quit.

    The netlist is untouched, so every device draws what it draws in the deck's own run.
    """
    prints = [f"print @c.{instance}.{name.lower()}.c1[scale]" for name, *_ in devices]
    prints += [f"print {probe}" for probe in probes]
    control = "\n".join([".control", *prints, "quit", ".endc"])
    text, count = re.subn(r"^\.control$.*?^\.endc$", lambda match: control, deck,
                          flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise ReductionError(f"the deck has {count} control sections, not one")
    return text


def printed(output, names):
    """Values of 'name = value' lines printed by ngspice's print command."""
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ReductionError(f"ngspice printed no {missing[0]} ({len(missing)} missing)")
    return values


def scales(output, instance, devices):
    names = [f"@c.{instance}.{name.lower()}.c1[scale]" for name, *_ in devices]
    values = printed(output, names)
    return {name: values[probe] for (name, *_), probe in zip(devices, names)}


def nominal_deck(setup, geometries):
    """One undrawn cap_cmim of each size at the corner, for its capacitance with temperature."""
    lines = ["sar10 cap_cmim at the corner, no mismatch draw", f".include {setup['header']}"]
    for index, (width, length) in enumerate(geometries):
        lines += [f"Xnominal{index} plate{index} 0 cap_cmim w={width} l={length} mm_ok=0",
                  f"Vnominal{index} plate{index} 0 0"]
    lines += [".control", "op"]
    lines += [f"print @c.xnominal{index}.c1[capacitance]" for index in range(len(geometries))]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def nominal_farads(setup, geometries):
    if not geometries:
        return {}
    output = simulation.run_ngspice(setup, "cmim_nominal", nominal_deck(setup, geometries))
    names = [f"@c.xnominal{index}.c1[capacitance]" for index in range(len(geometries))]
    values = printed(output, names)
    return {geometry: values[name] for geometry, name in zip(geometries, names)}


def device_farads(capacitors, nominal, drawn):
    """Every capacitor's value: plain ones as extracted, cap_cmim at the corner times its draw."""
    values = []
    for name, plus, minus, value in capacitors:
        if isinstance(value, tuple):
            if plus == minus:
                continue
            value = nominal[value[1:]] * drawn.get(name, 1.0)
        values.append((plus, minus, value))
    return values


def nodal_matrix(ports, values, shorts):
    """Nodal capacitance matrix in fF over the ports and then the inner nodes, ground left out."""
    parent = {}

    def root(node):
        node = GROUND if node.lower() in (GROUND, "gnd") else node
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for one, other in shorts:
        one, other = root(one), root(other)
        if other == GROUND:
            one, other = other, one
        # ground stays the root of its group
        parent[other] = one
    port_roots = [root(port) for port in ports]
    if GROUND in port_roots or len(set(port_roots)) != len(ports):
        raise ReductionError("two ports, or a port and ground, are shorted in the array")

    order = {node: index for index, node in enumerate(port_roots)}
    for plus, minus, _ in values:
        for node in (root(plus), root(minus)):
            if node != GROUND and node not in order:
                order[node] = len(order)

    matrix = numpy.zeros((len(order), len(order)))
    for plus, minus, farads in values:
        femtofarads = farads * 1e15
        a, b = root(plus), root(minus)
        if a == b:
            continue
        for node, other in ((a, b), (b, a)):
            if node != GROUND:
                matrix[order[node], order[node]] += femtofarads
                if other != GROUND:
                    matrix[order[node], order[other]] -= femtofarads
    return matrix


def schur_complement(matrix, port_count):
    """C_pp - C_pi C_ii^-1 C_ip: the inner nodes eliminated."""
    ports, inner = slice(0, port_count), slice(port_count, None)
    c_pp, c_pi = matrix[ports, ports], matrix[ports, inner]
    c_ip, c_ii = matrix[inner, ports], matrix[inner, inner]
    if c_ii.size == 0:
        return c_pp.copy()
    try:
        return c_pp - c_pi @ numpy.linalg.solve(c_ii, c_ip)
    except numpy.linalg.LinAlgError:
        raise ReductionError("an inner node of the array has no capacitance to anything") from None


def branches(ports, port_matrix):
    """The port matrix as two-terminal capacitors (a, b, fF), ground as "0"."""
    result = []
    count = len(ports)
    for i in range(count):
        for j in range(i + 1, count):
            result.append((ports[i], ports[j], -port_matrix[i, j]))
        result.append((ports[i], GROUND, port_matrix[i].sum()))
    for a, b, femtofarads in result:
        if femtofarads < -ROUNDING_FF:
            raise ReductionError(f"the reduction gives {femtofarads:g} fF between {a} and {b}")
    return [(a, b, max(femtofarads, 0.0)) for a, b, femtofarads in result]


def subcircuit_text(ports, port_matrix, note):
    lines = [f"* {ARRAY} reduced to its ports by tools/array_reduction.py, {note}",
             f".subckt {ARRAY} {' '.join(ports)}"]
    for index, (a, b, femtofarads) in enumerate(branches(ports, port_matrix)):
        lines.append(f"Creduced{index} {a} {b} {femtofarads:.12g}f")
    lines.append(f".ends {ARRAY}")
    return "\n".join(lines) + "\n"


def replace_subcircuit(text, replacement, name=ARRAY):
    pattern = rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n"
    result, count = re.subn(pattern, lambda match: replacement, text,
                            flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if count != 1:
        raise ReductionError(f"the netlist has {count} definitions of {name}, not one")
    return result


def extracted_array(setup):
    """Ports, capacitors and shorted pairs of the extracted array in setup's netlist."""
    ports, body = subcircuit(Path(setup["netlist"]).read_text())
    capacitors, shorts = elements(body)
    return ports, capacitors, shorts


def reduce(setup, ports, capacitors, shorts, drawn):
    """The port matrix in fF, each cap_cmim at the corner's value times its draw in drawn (or 1)."""
    geometries = sorted({value[1:] for *_, value in drawn_devices(capacitors)})
    nominal = nominal_farads(setup, geometries)
    matrix = nodal_matrix(ports, device_farads(capacitors, nominal, drawn), shorts)
    return schur_complement(matrix, len(ports))


def port_matrix(setup, deck, instance, name="array"):
    """The array's port matrix in fF at this corner and seed, for the array placed as in deck.

    deck must include setup's netlist, which holds the extracted array. Its first pass prints each
    cap_cmim's drawn scale, so under a mismatch sample the reduction takes this deck's own draws.
    """
    ports, capacitors, shorts = extracted_array(setup)
    devices = drawn_devices(capacitors)
    output = simulation.run_ngspice(setup, f"{name}_draws", draw_deck(deck, instance, devices))
    return ports, reduce(setup, ports, capacitors, shorts, scales(output, instance, devices))


def nominal_port_matrix(setup):
    """The port matrix with every cap_cmim at the corner's value and no mismatch draw."""
    ports, capacitors, shorts = extracted_array(setup)
    return ports, reduce(setup, ports, capacitors, shorts, {})


def reduced_setup(setup, deck, instance, name="array"):
    """setup with its netlist's array replaced by the array reduced at this corner and seed."""
    ports, matrix = port_matrix(setup, deck, instance, name)
    netlist = Path(setup["netlist"])
    reduced = Path(setup["folder"]) / f"{netlist.stem}_{name}_reduced.spice"
    reduced.write_text(replace_subcircuit(netlist.read_text(), subcircuit_text(
        ports, matrix, f"from {netlist.name} with the draws of {name}")))
    return dict(setup, netlist=reduced)


def reduced_deck(setup, deck, instance, name="array"):
    """deck with its netlist include pointing at the reduced array, and the setup that goes with it."""
    reduced = reduced_setup(setup, deck, instance, name)
    old, new = f".include {setup['netlist']}", f".include {reduced['netlist']}"
    if deck.count(old) != 1:
        raise ReductionError(f"the deck includes {setup['netlist']} {deck.count(old)} times, not once")
    return deck.replace(old, new), reduced
