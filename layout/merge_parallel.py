"""Magic's extracted netlist with its parallel fingers merged, for simulation.

Magic extracts every drawn finger as a transistor of its own: MN alone is 100 of them, and the
shorted dummies more. Each is a separate evaluation of the kit's model at every time step, which
makes the extracted driver about 2.4 times slower to simulate than with the same devices written
once with m. This writes the same netlist with each group of fingers that share their model, width,
length, gate, body and (as a pair, in either order) drain and source as one instance with m and mult
equal to the group's size:

- m multiplies the instance, so each merged line carries the mean of its fingers' junction areas and
  perimeters (drain and source swapped for a finger written the other way round), and the group's
  sums are those of Magic's netlist;
- mult is the kit's multiplier of the mismatch area, so one draw of the group has the spread of the
  mean of its fingers' draws.

A dummy whose terminals are all one net (a transistor's four, a poly resistor segment's three) carries
no current and its capacitances end on that net, so it is dropped, as the sign-off's LVS drops shorted
dummies. Every other line (capacitors, MIM units, the
subcircuit's lines) is kept as it is. A transistor line that cannot be read is an error, never a line
dropped.
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")
JUNCTION = ("ad", "as", "pd", "ps")
SIZES = ("w", "l")


class NetlistError(Exception):
    pass


# SPICE's scale suffixes, which Magic writes on large junctions (ps=1.294k)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


def number(text):
    """A SPICE number with an optional scale suffix; ValueError for anything else."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(text)
    value, suffix = found.groups()
    return float(value) * (SCALE[suffix.lower()] if suffix else 1.0)


def parse_mos(line):
    """(name, d, g, s, b, model, {param: value}) of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not key:
            raise NetlistError(f"unreadable parameter {word!r} in: {line.strip()}")
        try:
            params[key.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"parameter {key} is not a number in: {line.strip()}") from None
    missing = [key for key in SIZES if key not in params]
    if missing:
        raise NetlistError(f"no {', '.join(missing)} in: {line.strip()}")
    if "m" in params or "mult" in params:
        raise NetlistError(f"already multiplied, not a finger of Magic's: {line.strip()}")
    return (words[0], *words[1:6], params)


def merge(text):
    """The netlist text with parallel fingers merged, and (fingers read, instances written)."""
    out, groups, order, fingers, instances = [], {}, [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 4 and words[0][:1] in "Xx" and RESISTOR.match(words[4]) and words[1] == words[2] == words[3]:
            continue  # a shorted dummy segment of a poly resistor
        mos = parse_mos(line)
        if mos is None:
            if line.lower().startswith(".ends") and order:
                out += [render(groups[key]) for key in order]
                instances += len(order)
                order, groups = [], {}
            out.append(line)
            continue
        fingers += 1
        name, d, g, s, b, model, params = mos
        if d == g == s == b:
            continue  # a shorted dummy: no current, and its capacitances end on its own net
        key = (model, g, b, frozenset((d, s)), params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "params": params,
                           "n": 0, "sums": dict.fromkeys(JUNCTION, 0.0)}
            order.append(key)
        group = groups[key]
        swapped = (d, s) != (group["d"], group["s"])
        for key_j in JUNCTION:
            source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key_j] if swapped else key_j
            group["sums"][key_j] += params.get(source, 0.0)
        group["n"] += 1
    if order:
        raise NetlistError("transistors after the last .ends")
    if not fingers:
        raise NetlistError("no transistor in the netlist")
    return "\n".join(out) + "\n", fingers, instances


def render(group):
    n = group["n"]
    params = {key: value for key, value in group["params"].items() if key not in JUNCTION}
    for key in JUNCTION:
        params[key] = group["sums"][key] / n
    words = [group["name"], group["d"], group["g"], group["s"], group["b"], group["model"]]
    words += [f"{key}={value:.6g}" for key, value in params.items()]
    if n > 1:
        words += [f"m={n}", f"mult={n}"]
    return " ".join(words)


def main(argv):
    if len(argv) != 2:
        print("usage: merge_parallel.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    if not source.is_file():
        print(f"no extracted netlist at {source}", file=sys.stderr)
        return 1
    try:
        text, fingers, instances = merge(source.read_text())
    except NetlistError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with its parallel fingers merged by layout/merge_parallel.py: "
                      f"{fingers} transistors as {instances} instances\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
