import re

# junction areas and perimeters set a device's capacitances and diodes, not its vdsat
IGNORED = frozenset({"ad", "as", "pd", "ps"})


def instances(text, subckt=None):
    """{name: (model, {parameter: value})} of the x-instances of a netlist's subcircuit, or of its top level."""
    return {name: (nodes[-1], values) for name, (nodes, values) in wired(text, subckt).items()}


def wired(text, subckt=None):
    """{name: (nodes, {parameter: value})} of the x-instances of a netlist's subcircuit, or of its top level;
    the last node is the subcircuit or model instantiated.

    Continuation lines (+) are joined first; comments and parameters without a value are dropped.
    Names, nodes and values are kept as written, lower case.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    found, inside = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() if len(words) > 1 else ""
            continue
        if head == ".ends":
            inside = None
            continue
        if inside != (subckt.lower() if subckt else None) or not head.startswith("x"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if not nodes:
            continue
        values = {}
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if equals:
                values[key.lower()] = value.lower()
        found[head] = ([node.lower() for node in nodes], values)
    return found


def probe_faults(deck, netlist, probes):
    """Reasons why the deck's probe devices are not copies of the netlist's devices; empty when they are.

    probes maps a probe's instance name in the deck to (subcircuit, drain, gate, source) in the netlist:
    the device is every transistor of that subcircuit on those nets, drain and source in either order,
    since a drawn device is fingers and its extraction names them by number. A copy is one plain finger:
    the model, w and l of every one of the device's fingers, and no parameter of its own (m, nf, sa,
    mult) but junction areas and perimeters. The fingers' own count and diffusion extents (m, mult, sa,
    sb, sd) are not compared: the extracted netlist that the rows simulate has none of the extents, and
    in a schematic they move the fingers' threshold by a few millivolts.
    """
    top = instances(deck)
    faults = []
    for probe, (subckt, drain, gate, source) in probes.items():
        if probe.lower() not in top:
            faults.append(f"the deck has no probe {probe}")
            continue
        model, values = top[probe.lower()]
        for key in sorted(set(values) - IGNORED - {"w", "l"}):
            faults.append(f"{probe} has {key}={values[key]}: a probe is one plain finger")
        ends = {drain.lower(), source.lower()}
        fingers = [(name, nodes[-1], params) for name, (nodes, params) in wired(netlist, subckt).items()
                   if len(nodes) == 5 and nodes[1] == gate.lower() and {nodes[0], nodes[2]} == ends]
        if not fingers:
            faults.append(f"the netlist has no transistor on {drain} {gate} {source} in {subckt}")
            continue
        for name, want_model, want in fingers:
            if model != want_model:
                faults.append(f"{probe} is {model}, {name} is {want_model}")
            for key in ("w", "l"):
                if not same_number(values.get(key), want.get(key)):
                    faults.append(f"{probe} has {key}={values.get(key)}, {name} has {key}={want.get(key)}")
    return faults


def same_number(a, b):
    """Two parameter values as written, equal as numbers (10 and 10.0), or as text when either is not one."""
    try:
        return a is not None and b is not None and abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(a)))
    except ValueError:
        return a == b


def headroom(vds, vdsat):
    """VDS - VDSAT of an n-channel device from its two positive values, in the unit given; ValueError otherwise."""
    checked = []
    for name, value in (("vds", vds), ("vdsat", vdsat)):
        try:
            number = float(value)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"{name} is not a number: {value!r}") from exc
        if not number == number or number in (float("inf"), float("-inf")):
            raise ValueError(f"{name} is not finite: {value!r}")
        if number <= 0:
            raise ValueError(f"{name} is {number:g}, not positive: the device is not conducting forward")
        checked.append(number)
    return checked[0] - checked[1]
