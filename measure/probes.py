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

    probes maps a probe's instance name in the deck to (subcircuit, instance) in the netlist. A copy has
    the same model and every parameter the same but the junction areas and perimeters; a parameter that
    one side gives and the other does not (m, nf, sa, mult) is a difference.
    """
    top = instances(deck)
    faults = []
    for probe, (subckt, device) in probes.items():
        if probe.lower() not in top:
            faults.append(f"the deck has no probe {probe}")
            continue
        cells = instances(netlist, subckt)
        if device.lower() not in cells:
            faults.append(f"the netlist has no {device} in {subckt}")
            continue
        model, values = top[probe.lower()]
        want_model, want = cells[device.lower()]
        if model != want_model:
            faults.append(f"{probe} is {model}, {device} is {want_model}")
        for key in sorted((set(values) | set(want)) - IGNORED):
            if values.get(key) != want.get(key):
                faults.append(f"{probe} has {key}={values.get(key)}, {device} has {key}={want.get(key)}")
    return faults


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
