import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from measure import RawFileError, break_response, read, worst

ROOT = Path(__file__).resolve().parent.parent

GENERATOR = "doc/datasheet.py"
TYPICAL = "tt"
CORE = {"aod_classab", "aod_output"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
AMPLITUDE_SWEEP_HZ = 10e3
SWEEPS_HEADER = ["corner", "amplitude_vpp", "frequency_hz", "thd_model_dbc", "thd_transistor_dbc"]
LOGS = ("run.log", "post.log", "command.log")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+\w+=.*)?\s*$")
DPI = 80
PNG_LIMIT = 100_000
MISSING = "missing"
BLOCKS = ("corners", "characteristics", "powerdown", "curves")
TT_ONLY = "tt only"


class Missing(Exception):
    """A run, report or figure that the datasheet needs and cannot read."""


@dataclass(frozen=True)
class Parameter:
    name: str
    conditions: str
    unit: str
    bench: str
    figure: str
    row: bool = False
    digits: int = 1
    scale: float = 1.0
    typical_only: bool = False
    run: str = "driver"
    temperature: float = None
    model: bool = False


PARAMETERS = [
    Parameter("Output swing to VSS", "VDD = 1.6 V, input at VSS, above VSS", "mV", "swing", "swing_low", row=True),
    Parameter("Output swing to VDD", "VDD = 1.6 V, input at VDD, below VDD", "mV", "swing", "swing_high", row=True),
    Parameter("THD", "1.0 Vpp about mid-supply, 10 kHz, harmonics 2 to 10", "dBc", "thd", "thd", row=True),
    Parameter("Phase margin", "worst of five input levels, 0.3 V to VDD - 0.3 V", "deg", "loop", "phase_margin", row=True),
    Parameter("Unity-gain frequency", "lowest of the same five levels", "MHz", "loop", "ugf_mhz", digits=2),
    Parameter("Loop gain", "low frequency, lowest of the same five levels", "dB", "loop", "loop_gain", row=True),
    Parameter("Settling time, rising", "0.3 V to 1.3 V, to 1 mV (0.1 %)", "us", "step", "settle_rise", row=True, digits=2),
    Parameter("Settling time, falling", "1.3 V to 0.3 V, to 1 mV (0.1 %)", "us", "step", "settle_fall", row=True, digits=2),
    Parameter("Slew rate", "rising step, 20 % to 80 %", "V/us", "step", "slew_vus", digits=2),
    Parameter("Supply current", "VDD plus VDDO, idle, input at mid-supply, 1.8 V, 27 C", "uA", "idd", "supply_current",
              row=True, digits=0, typical_only=True),
    Parameter("Output quiescent current", "output NMOS current, idle, input at mid-supply", "uA", "testmode", "iq_ua", digits=0),
    Parameter("Test-pin error", "50 x I(TPIN) against the output NMOS current, TEST high, TPIN at mid-supply", "%", "testmode",
              "test_mode", row=True, digits=2),
    Parameter("Test-pin screen current", "50 x I(TPIN) at 1.8 V, 27 C, process of each corner", "uA", "testmode",
              "tpin_screen", row=True),
    Parameter("Test-pin leakage", "TEST low, largest of TPIN at VSS, mid-supply and VDD", "nA", "tpinleak", "tpin_leak",
              row=True, digits=3),
    Parameter("Power-down supply current", "PD high, VDD plus VDDO, IBIAS's own current apart", "uA", "idd", "pd_current",
              row=True, digits=3),
    Parameter("Power-down supply current", "PD high, 1.8 V, 85 C", "nA", "idd", "ipd_ua", scale=1e3, typical_only=True,
              run="datasheet-idd", temperature=85.0),
    Parameter("IBIAS current in power-down", "PD high, through the bias input's own diode", "uA", "idd", "ibias_pd_ua",
              typical_only=True),
    Parameter("Short-circuit output current", "OUT through 1 Ohm to either rail, input at the other rail, the larger", "mA",
              "short", "short_circuit", row=True),
    Parameter("Start-up time", "worst of PD release, supply ramp and IBIAS last, input at 0.5 V", "us", "startup", "startup",
              row=True, digits=2),
    Parameter("Input noise", "10 kHz, from .noise", "nV/rtHz", "noise", "noise", row=True, digits=0),
    Parameter("THD, model", "1.0 Vpp about mid-supply, 10 kHz", "dBc", "model", "thd_dbc", model=True),
    Parameter("THD, transistors of the model bench", "1.0 Vpp about mid-supply, 10 kHz", "dBc", "model", "thd_transistor_dbc"),
    Parameter("THD, model against transistors", "difference of the two figures above", "dB", "model", "thd_err_db", model=True),
    Parameter("Efficiency, model", "load power over supply power, 1.4 Vpp, 1 kHz", "%", "model", "eff_pct", model=True),
    Parameter("Offset, model", "systematic", "mV", "model", "vos_mv", digits=2, model=True),
    Parameter("Gain error, model", "unity gain", "%", "model", "gain_err_pct", digits=3, model=True),
    Parameter("Input noise, model", "10 kHz", "nV/rtHz", "model", "en_nv", digits=0, model=True),
]


def show(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Missing(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise Missing(f"{what} is not finite: {text!r}")
    return value


def spread(values, typical=TYPICAL):
    """Least and greatest of {corner: value}, each with its corner, and the typical corner's value."""
    if typical not in values:
        raise Missing(f"no figure at the typical corner {typical}")
    corners = list(values)
    numbers = [values[corner] for corner in corners]
    low, least = worst(numbers, "min")
    high, greatest = worst(numbers, "max")
    return (corners[low], least), values[typical], (corners[high], greatest)


def netlist(folder):
    """Which cells a run simulated from their layout, from the cells.spice that signoff wrote beside it."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise Missing(f"{show(path)} is missing, so the run's netlist is unknown")
    cells = re.findall(r"(?m)^\* (\w+)(, extracted by .+)?$", path.read_text(errors="replace"))
    if not cells:
        raise Missing(f"{show(path)} names no cell")
    # an extracted netlist may open with a comment of its cell's name, which reads like a cell of its own
    drawn = {name for name, extracted in cells if extracted}
    if not drawn:
        return "schematic"
    if drawn == {name for name, _ in cells}:
        return "extracted"
    if drawn == CORE:
        return "extracted core, other blocks schematic"
    return f"extracted {' and '.join(sorted(drawn))}, other blocks schematic"


def conditions(folder):
    """The corner, supply and temperature of a run, as signoff wrote them at the top of its deck."""
    path = folder / "run.sp"
    if not path.is_file():
        raise Missing(f"{show(path)} is missing")
    match = re.match(r"\* run at (.+)", path.read_text(errors="replace"))
    if not match:
        raise Missing(f"{show(path)} does not start with its corner")
    return match[1].strip()


def temperature(folder):
    path = folder / "run.sp"
    if not path.is_file():
        raise Missing(f"{show(path)} is missing")
    found = re.findall(r"(?im)^\.temp\s+(\S+)", path.read_text(errors="replace"))
    if len(found) != 1:
        raise Missing(f"{show(path)} holds {len(found)} .temp lines, expected one")
    return number(found[0], f".temp of {show(path)}")


class Run:
    """One output folder of signoff, build/signoff/NAME, with spec/values.csv and a folder for each bench run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.name = self.folder.name
        self._rows = None

    def describe(self):
        report = self.folder / "report.json"
        if not report.is_file():
            return "assembled from `signoff sim` runs, which give no verdict"
        try:
            verdict = json.loads(report.read_text())["verdict"]
        except (ValueError, KeyError, TypeError):
            raise Missing(f"{show(report)} is garbled: it holds no verdict") from None
        return f"a whole `signoff run`, verdict SIGNOFF {verdict}"

    def rows(self):
        if self._rows is not None:
            return self._rows
        path = self.folder / "spec" / "values.csv"
        if not path.is_file():
            raise Missing(f"{show(path)} does not exist, as there is no sign-off run of the driver there (make signoff)")
        with path.open(newline="") as stream:
            table = list(csv.reader(stream))
        if not table or table[0] != VALUES_HEADER:
            raise Missing(f"{show(path)} is garbled: its first line is not {','.join(VALUES_HEADER)}")
        rows = {}
        for line_number, line in enumerate(table[1:], 2):
            if len(line) != len(VALUES_HEADER) or not line[0] or not line[1]:
                raise Missing(f"{show(path)} is garbled at line {line_number}: {','.join(line)!r}")
            row, where, value, unit, _ = line
            rows.setdefault(row, []).append((where, number(value, f"{show(path)} line {line_number}"), unit))
        if not rows:
            raise Missing(f"{show(path)} holds no figure")
        self._rows = rows
        return rows

    def point(self, bench, place):
        folder = self.folder / "spec" / bench / place
        if not folder.is_dir():
            raise Missing(f"{show(folder)} does not exist, so the {bench} bench has not run at {place}")
        return folder

    def row(self, name, bench, corner, unit):
        """A row's figure at one corner from values.csv, and the folder of the run that made it."""
        path = show(self.folder / "spec" / "values.csv")
        entries = [entry for entry in self.rows().get(name, []) if entry[0].split()[0] == corner]
        if not entries:
            raise Missing(f"{path} holds no value of the row {name} at {corner}")
        if len(entries) > 1:
            raise Missing(f"{path} holds {len(entries)} values of the row {name} at {corner}, expected one")
        where, value, found = entries[0]
        if found != unit:
            raise Missing(f"{path} gives the row {name} in {found}, expected {unit}")
        return value, self.point(bench, re.sub(r"[^\w.+-]", "_", where))

    def figure(self, bench, place, name):
        """A figure that a bench printed as 'name = number' in its logs."""
        folder = self.point(bench, place)
        logs = [folder / log for log in LOGS if (folder / log).is_file()]
        if not logs:
            raise Missing(f"{show(folder)} holds no log")
        found = set()
        for log in logs:
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match and match[1].lower() == name:
                    found.add(number(match[2], f"{bench}.{name} in {show(log)}"))
        if not found:
            raise Missing(f"{show(folder)} prints no {name}")
        if len(found) > 1:
            raise Missing(f"{show(folder)} prints {name} with {len(found)} different values")
        return found.pop(), folder

    def sweep(self, bench, corner):
        """{temperature: folder} of a bench run with --at temp=..."""
        parent = self.folder / "spec" / bench
        found = {temperature(folder): folder for folder in sorted(parent.glob(f"{corner}_temp_*")) if folder.is_dir()}
        if not found:
            raise Missing(f"{show(parent)} holds no temperature sweep at {corner}")
        return found


def measured(parameter, runs, corners):
    """{corner: value} of one parameter, and the netlists that gave it."""
    run = runs[parameter.run]
    wanted = [TYPICAL] if parameter.typical_only else corners
    values, labels = {}, set()
    for corner in wanted:
        if parameter.temperature is not None:
            sweep = run.sweep(parameter.bench, corner)
            if parameter.temperature not in sweep:
                raise Missing(f"{show(run.folder)} holds no {parameter.bench} run at {corner}, {parameter.temperature:g} C")
            value, folder = run.figure(parameter.bench, sweep[parameter.temperature].name, parameter.figure)
        elif parameter.row:
            value, folder = run.row(parameter.figure, parameter.bench, corner, parameter.unit)
        else:
            value, folder = run.figure(parameter.bench, corner, parameter.figure)
        values[corner] = value * parameter.scale
        labels.add("model" if parameter.model else netlist(folder))
    return values, "; ".join(sorted(labels))


def characteristics(runs, corners, problems):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Source | Netlist |", "|---|---|---|---|---|---|---|---|"]
    for parameter in PARAMETERS:
        source = f"{parameter.run} run, {parameter.bench} bench"
        try:
            values, label = measured(parameter, runs, corners)
            (low_corner, low), typical, (high_corner, high) = spread(values)
        except Missing as reason:
            key = parameter.figure if parameter.row else f"{parameter.bench}.{parameter.figure}"
            problems.setdefault(str(reason), []).append(key)
            cells = [MISSING, MISSING, MISSING, MISSING]
        else:
            text = f"{{:.{parameter.digits}f}}".format
            if parameter.typical_only:
                cells = [TT_ONLY, text(typical), TT_ONLY, label]
            else:
                cells = [f"{text(low)} ({low_corner})", text(typical), f"{text(high)} ({high_corner})", label]
        row = [parameter.name, parameter.conditions, *cells[:3], parameter.unit, source, cells[3]]
        assert all(cell.strip() for cell in row)
        lines.append("| " + " | ".join(row) + " |")
    return lines


def corner_table(lock):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in lock:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {passives}, cap {corner['cap']}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return lines


def save(figure, path, title):
    figure.savefig(path, dpi=DPI, metadata={"Title": title, "Software": GENERATOR,
                                            "Description": f"generated by {GENERATOR} (make datasheet)"})
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise Missing(f"{show(path)} is {size // 1000} kB, over {PNG_LIMIT // 1000} kB")


def waves(folder, name):
    try:
        return read(folder / name)
    except RawFileError as error:
        raise Missing(str(error)) from None


def vector(record, name, path):
    if name not in record:
        raise Missing(f"{show(path)} holds no {name}")
    return record[name]


def step_plot(runs, path):
    run = runs["datasheet-step"]
    folder = run.point("step", TYPICAL)
    record = waves(folder, "step.raw")
    t = vector(record, "time", folder / "step.raw") * 1e6
    source, out = (vector(record, name, folder / "step.raw") for name in ("v(inx)", "v(out)"))
    if t[-1] < 22:
        raise Missing(f"{show(folder / 'step.raw')} ends at {t[-1]:.3g} us, before the falling step has settled")
    figure = Figure(figsize=(6.4, 2.6), layout="tight")
    axes = figure.subplots(1, 2, sharey=True)
    for axis, edge, title in zip(axes, (10, 20), ("rising", "falling")):
        shown = (t >= edge - 0.3) & (t <= edge + 1.5)
        axis.plot(t[shown] - edge, source[shown], "--", color="0.5", label="input")
        axis.plot(t[shown] - edge, out[shown], color="C0", label="output")
        axis.set_title(f"{title} step")
        axis.set_xlabel("time after the edge (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="center right")
    save(figure, path, "step response")
    return (f"Step response between 0.3 V and 1.3 V into the load at {conditions(folder)}. "
            f"From the {run.name} run (step bench), {netlist(folder)}.")


def loop_plot(runs, path):
    run = runs["datasheet-loop"]
    folder = run.point("loop", TYPICAL)
    rail = re.search(r", ([\d.]+) V", conditions(folder))
    if not rail:
        raise Missing(f"{show(folder / 'run.sp')} gives no supply")
    supply = float(rail[1])
    wanted = {0: 0.3, 2: supply / 2, 4: supply - 0.3}
    figure = Figure(figsize=(6.4, 4.2), layout="tight")
    magnitude, phase = figure.subplots(2, 1, sharex=True)
    for n, level in wanted.items():
        point = waves(folder, f"loop_op{n}.raw")
        found = float(vector(point, "v(inp)", folder / f"loop_op{n}.raw")[0])
        if abs(found - level) > 0.01:
            raise Missing(f"{show(folder / f'loop_op{n}.raw')} is at {found:.3f} V, not {level:.3f} V")
        try:
            f, gain = break_response(lambda name: waves(folder, name), "loop", n)
        except ValueError as exc:
            raise Missing(f"{show(folder)}: level {n}: {exc}") from None
        magnitude.semilogx(f, 20 * np.log10(np.abs(gain)), label=f"input at {found:.2f} V")
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(loc="lower left")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    save(figure, path, "loop gain")
    return (f"Loop gain and its phase in unity gain with the load, at input levels of 0.3 V, mid-supply and VDD - 0.3 V, "
            f"at {conditions(folder)}. From the {run.name} run (loop bench), {netlist(folder)}.")


def quiescent_plot(runs, path):
    run = runs["datasheet-idd"]
    sweep = run.sweep("idd", TYPICAL)
    temperatures = sorted(sweep)
    if temperatures[0] > -40 or temperatures[-1] < 85:
        raise Missing(f"the idd sweep of the {run.name} run spans {temperatures[0]:g} to {temperatures[-1]:g} C, not -40 to 85 C")
    currents = [run.figure("idd", sweep[temp].name, "iq_ua")[0] for temp in temperatures]
    labels = {netlist(folder) for folder in sweep.values()}
    figure = Figure(figsize=(5.0, 2.8), layout="tight")
    axis = figure.subplots()
    axis.plot(temperatures, currents, "o-")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("output quiescent current (uA)")
    axis.grid(alpha=0.3)
    save(figure, path, "output quiescent current against temperature")
    where = re.sub(r", -?[\d.]+ C", "", conditions(sweep[temperatures[0]]))
    return (f"Output quiescent current I(VSSO) against temperature at {where}, idle, input at mid-supply. "
            f"From the {run.name} run (idd bench at {len(temperatures)} temperatures), {'; '.join(sorted(labels))}.")


def sweeps(path):
    if not path.is_file():
        raise Missing(f"{show(path)} does not exist, as the amplitude sweeps have not run")
    with path.open(newline="") as stream:
        table = list(csv.reader(line for line in stream if not line.startswith("#")))
    if not table or table[0] != SWEEPS_HEADER:
        raise Missing(f"{show(path)} is garbled: its first line after the comments is not {','.join(SWEEPS_HEADER)}")
    points = []
    for line_number, line in enumerate(table[1:], 2):
        where = f"{show(path)} line {line_number}"
        if len(line) != len(SWEEPS_HEADER) or not line[0]:
            raise Missing(f"{where} is garbled: {','.join(line)!r}")
        amplitude, frequency, model = (number(text, where) for text in line[1:4])
        transistor = number(line[4], where) if line[4].strip() else None
        if amplitude <= 0 or frequency <= 0:
            raise Missing(f"{where} gives a non-positive amplitude or frequency")
        points.append((line[0], frequency, amplitude, model, transistor))
    if not points:
        raise Missing(f"{show(path)} holds no point")
    return points


def thd_plot(sweeps_path, path):
    points = [point for point in sweeps(sweeps_path) if point[1] == AMPLITUDE_SWEEP_HZ]
    if not points:
        raise Missing(f"{show(sweeps_path)} holds no point at {AMPLITUDE_SWEEP_HZ / 1e3:g} kHz")
    figure = Figure(figsize=(5.0, 3.0), layout="tight")
    axis = figure.subplots()
    for n, key in enumerate(sorted({(corner, frequency) for corner, frequency, *_ in points})):
        chosen = sorted(point[2:] for point in points if point[:2] == key)
        amplitude, model, transistor = zip(*chosen)
        label = f"{key[0]}, {key[1] / 1e3:g} kHz"
        axis.plot(amplitude, model, "-", color=f"C{n}", label=f"{label}, model")
        measured_points = [(a, value) for a, value in zip(amplitude, transistor) if value is not None]
        if measured_points:
            axis.plot(*zip(*measured_points), "o", color=f"C{n}", label=f"{label}, transistors")
    axis.set_xlabel("output amplitude (Vpp)")
    axis.set_ylabel("THD (dBc)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize="small")
    save(figure, path, "THD against output amplitude")
    return (f"THD against output amplitude at 10 kHz, the model as lines and the transistors as points (extracted core, "
            f"other blocks schematic). From {show(sweeps_path)}, written by make sweeps, which doc/sweeps.md describes.")


def curves(runs, sweeps_path, folder, problems):
    plots = [
        ("step_response.png", "Step response", lambda path: step_plot(runs, path)),
        ("loop_gain.png", "Loop gain", lambda path: loop_plot(runs, path)),
        ("quiescent_current.png", "Output quiescent current", lambda path: quiescent_plot(runs, path)),
        ("thd_amplitude.png", "THD against amplitude", lambda path: thd_plot(sweeps_path, path)),
    ]
    lines = []
    for name, title, draw in plots:
        path = folder / name
        try:
            caption = draw(path)
        except Missing as reason:
            path.unlink(missing_ok=True)
            problems.setdefault(str(reason), []).append(name)
            lines += [f"The plot {name} ({title}) is missing, because {reason}.", ""]
        else:
            lines += [f"![{title}]({name})", "", f"*{caption}*", ""]
    return lines[:-1]


def powerdown(runs, problems):
    try:
        cool, _ = runs["driver"].figure("idd", TYPICAL, "out_pd_v")
        sweep = runs["datasheet-idd"].sweep("idd", TYPICAL)
        if 85.0 not in sweep:
            raise Missing(f"the {runs['datasheet-idd'].name} run holds no idd run at 85 C")
        hot, _ = runs["datasheet-idd"].figure("idd", sweep[85.0].name, "out_pd_v")
    except Missing as reason:
        problems.setdefault(str(reason), []).append("idd.out_pd_v")
        return [f"The output voltage in power-down is missing, because {reason}."]
    return [f"In the idd bench, whose load returns to mid-supply, OUT rests at {cool:.3f} V at 27 C "
            f"(driver run) and at {hot:.3f} V at 85 C (datasheet-idd run) with PD high."]


def replace(text, name, lines):
    begin = f"<!-- begin {name}: generated by {GENERATOR} (make datasheet), do not edit -->"
    end = f"<!-- end {name} -->"
    pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise Missing(f"the datasheet must hold the marker lines of the block {name} once: {begin} and {end}")
    return pattern.sub(lambda _: "\n".join([begin, *lines, end]), text)


def corners_of(path):
    try:
        lock = tomllib.loads(Path(path).read_text())["corner"]
        names = [corner["name"] for corner in lock]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise Missing(f"{path} gives no corners ({error})") from None
    if TYPICAL not in names:
        raise Missing(f"{path} has no corner {TYPICAL}")
    return lock, names


def arguments(argv):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="rewrites the generated tables and plots of the datasheet")
    parser.add_argument("--driver", default="build/signoff/driver", help="the sign-off run of signoff/driver.toml")
    parser.add_argument("--runs", default="build/signoff", help="the folder of the datasheet-NAME runs")
    parser.add_argument("--sweeps", default="doc/sweeps.csv")
    parser.add_argument("--doc", default="doc/datasheet.md")
    parser.add_argument("--lock", default="signoff/driver.limits.toml")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    doc = Path(args.doc)
    problems = {}
    try:
        lock, corners = corners_of(args.lock)
        driver = Run(args.driver)
        driver.rows()
        runs = {"driver": driver, **{name: Run(Path(args.runs) / name) for name in ("datasheet-step", "datasheet-loop", "datasheet-idd")}}
        text = doc.read_text()
        for name in BLOCKS:
            replace(text, name, [])
        text = replace(text, "corners", corner_table(lock))
        table = characteristics(runs, corners, problems)
        header = [f"Corner figures from the driver run in {show(driver.folder)}, {driver.describe()}.", ""]
        listed = ["", "Missing from this table:", ""] + [f"- {', '.join(names)}, because {reason}." for reason, names in problems.items()]
        text = replace(text, "characteristics", header + table + (listed if problems else []))
        text = replace(text, "powerdown", powerdown(runs, problems))
        text = replace(text, "curves", curves(runs, Path(args.sweeps), doc.parent, problems))
    except (Missing, OSError) as reason:
        print(f"datasheet: {reason}; nothing written", file=sys.stderr)
        return 1
    doc.write_text(text)
    for reason, names in problems.items():
        print(f"datasheet: {', '.join(names)} missing: {reason}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
