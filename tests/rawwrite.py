import numpy as np


def write_raw(path, columns, plotname="Transient Analysis"):
    """Write an ascii ngspice raw file from {name: array}; the first column is the scale."""
    names = list(columns)
    arrays = [np.asarray(columns[name]) for name in names]
    complex_data = any(np.iscomplexobj(array) for array in arrays)
    kinds = {"time": "time", "frequency": "frequency"}
    lines = [
        "Title: test case",
        "Date: Thu Jan  1 00:00:00  2026",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(arrays[0])}",
        "Variables:",
    ]
    for n, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{n}\t{name}\t{kind}")
    lines.append("Values:")
    for row in range(len(arrays[0])):
        for n, array in enumerate(arrays):
            value = array[row]
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{float(value):.15e}"
            lines.append(f" {row}\t{text}" if n == 0 else f"\t{text}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
