from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, empty, truncated or malformed."""


FLAGS = {"real", "complex", "padded"}
TEXT_KEYS = {"title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions", "command", "option"}


def read(path, plot=-1):
    """Vectors of one plot of an ngspice raw file, the last by default, keyed by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError as exc:
        raise RawFileError(f"{path}: no such file") from exc
    except OSError as exc:
        raise RawFileError(f"{path}: cannot read: {exc}") from exc
    if not data.strip():
        raise RawFileError(f"{path}: empty file")
    plots = []
    position = 0
    while data[position:].strip():
        start = data[position:].lstrip()[:40]
        if not start.lower().startswith(b"title:"):
            hint = " (more data than 'No. Points:' says?)" if plots else ""
            raise RawFileError(f"{path}: garbled: plot {len(plots)} does not start with 'Title:'{hint}: {start!r}")
        try:
            vectors, position = _plot(data, position)
        except RawFileError as exc:
            raise RawFileError(f"{path}: plot {len(plots)}: {exc}") from None
        plots.append(vectors)
    if isinstance(plot, bool) or not isinstance(plot, (int, np.integer)):
        raise RawFileError(f"{path}: plot index must be an integer, got {plot!r}")
    if not -len(plots) <= plot < len(plots):
        raise RawFileError(f"{path}: plot {plot} asked, the file holds {len(plots)}")
    return plots[plot]


def _line(data, position, what):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"truncated: file ends in {what}")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(fields, key, least):
    if key not in fields:
        raise RawFileError(f"header lacks '{key.capitalize()}:'")
    try:
        value = int(fields[key])
    except ValueError:
        raise RawFileError(f"'{key.capitalize()}:' is not an integer: {fields[key]!r}") from None
    if value < least:
        raise RawFileError(f"'{key.capitalize()}:' must be at least {least}, got {value}")
    return value


def _variable(line, index):
    tokens = line.split()
    if len(tokens) < 3 or tokens[0] != str(index):
        raise RawFileError(f"variable {index}: expected 'index name type', got {line!r}")
    if any("=" not in token for token in tokens[3:]):
        raise RawFileError(f"variable {index}: unparsable parameters in {line!r}")
    return tokens[1].lower()


def _header(data, position):
    fields = {}
    names = None
    while True:
        line, position = _line(data, position, "the header")
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"garbled header line {line!r}")
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _count(fields, "no. variables", 1)
            names = []
            first = value.strip()
            for index in range(count):
                if index or not first:
                    first, position = _line(data, position, "the variable list")
                names.append(_variable(first, index))
                first = ""
        elif key in TEXT_KEYS:
            if key in fields and key not in ("command", "option"):
                raise RawFileError(f"header repeats '{line.partition(':')[0]}:'")
            fields[key] = value.strip()
        else:
            raise RawFileError(f"garbled header line {line!r}")
    if "plotname" not in fields:
        raise RawFileError("header lacks 'Plotname:'")
    points = _count(fields, "no. points", 1)
    if names is None:
        raise RawFileError("header lacks 'Variables:'")
    if len(set(names)) != len(names):
        raise RawFileError(f"repeated variable names in {names}")
    if "flags" not in fields:
        raise RawFileError("header lacks 'Flags:'")
    flags = set(fields["flags"].lower().split())
    if "unpadded" in flags:
        raise RawFileError("unpadded raw files are not supported; write with padding")
    if flags - FLAGS:
        raise RawFileError(f"unknown flags {sorted(flags - FLAGS)}")
    if len(flags & {"real", "complex"}) != 1:
        raise RawFileError(f"flags must hold exactly one of real and complex, got {fields['flags']!r}")
    return names, points, "complex" in flags, key, position


def _binary(data, position, width, points, is_complex):
    doubles = points * width * (2 if is_complex else 1)
    need = 8 * doubles
    have = len(data) - position
    if have < need:
        raise RawFileError(f"truncated: {need} data bytes expected ({points} points x {width} variables), {have} found")
    values = np.frombuffer(data, dtype="<f8", count=doubles, offset=position).reshape(points, width, -1)
    if is_complex:
        values = values[..., 0] + 1j * values[..., 1]
    else:
        values = values[..., 0].copy()
    return values, position + need


def _number(token, is_complex, point):
    try:
        if is_complex:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"point {point}: unparsable value {token!r}") from None


def _ascii(data, position, width, points, is_complex):
    values = np.empty((points, width), dtype=complex if is_complex else float)
    for point in range(points):
        for column in range(width):
            what = f"point {point} of {points}"
            line, position = _line(data, position, what)
            while column == 0 and not line.strip():
                line, position = _line(data, position, what)
            tokens = line.split()
            if column == 0:
                if len(tokens) != 2 or tokens[0] != str(point):
                    raise RawFileError(f"point {point}: expected its index and a value, got {line!r}")
            elif len(tokens) != 1:
                raise RawFileError(f"point {point}, variable {column}: expected one value, got {line!r}")
            values[point, column] = _number(tokens[-1], is_complex, point)
    return values, position


def _plot(data, position):
    names, points, is_complex, section, position = _header(data, position)
    read_values = _binary if section == "binary" else _ascii
    values, position = read_values(data, position, len(names), points, is_complex)
    finite = np.isfinite(values)
    if not finite.all():
        point, column = (int(x[0]) for x in np.nonzero(~finite))
        kind = "NaN" if np.isnan(values[point, column]) else "an infinite value"
        raise RawFileError(f"{kind} in {names[column]} at point {point}")
    vectors = {name: values[:, column].copy() for column, name in enumerate(names)}
    scale = vectors[names[0]]
    if is_complex and not scale.imag.any():
        vectors[names[0]] = scale.real.copy()
    return vectors, position
