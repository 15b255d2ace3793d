import argparse
import csv
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import RawFileError, read, thd_dbc

from .bench import ROOT, SimulationError, simulate
from .blockruns import BlockRunError, load
from .driver import LOAD_OHM, DriverModel

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "fs_hot"]
AMPLITUDES_VPP = [0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4]
FREQUENCIES_HZ = [1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3]
MAIN = (1.0, 10e3)
# transistor checks at the ends of each sweep; 1 kHz would take ten times as long as 10 kHz
CHECKS = [(0.2, 10e3), (1.4, 10e3), (1.0, 100e3)]
PERIODS = 4
MAX_STEP_S = 50e-9
AGREEMENT_DB = 6
LIMIT_DBC = -60
POINT_DECK = ROOT / "model" / "thd_point.sp"
HEADER = ["corner", "amplitude_vpp", "frequency_hz", "thd_model_dbc", "thd_transistor_dbc"]
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)


def block_runs(out, jobs):
    """The model bench at every corner: block runs, and the transistors' thd at 1.0 Vpp, 10 kHz."""
    command = ["signoff", "sim", "signoff/driver.toml", "model", "--corner", ",".join(CORNERS), "--samples", "0", "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


def corner_supply(folder):
    match = SUPPLY.search((folder / "header.spice").read_text())
    if not match:
        raise SimulationError(f"{folder / 'header.spice'} sets no vdd")
    return float(match.group(1))


def main_point(folder):
    """The transistors' thd that the model bench printed at 1.0 Vpp, 10 kHz."""
    for line in (folder / "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() == "thd_transistor_dbc":
            return float(value)
    raise SimulationError(f"{folder / 'command.log'} prints no thd_transistor_dbc")


def transistor_thd(folder, init, amplitude_vpp, frequency_hz):
    place = folder / "sweep" / f"{amplitude_vpp:g}vpp_{frequency_hz:g}hz"
    period = 1 / frequency_hz
    step = min(MAX_STEP_S, period / 2000)
    fields = {
        "amplitude": f"{amplitude_vpp / 2:g}",
        "frequency": f"{frequency_hz:g}",
        "step": f"{step:g}",
        "stop": f"{(PERIODS + 1) * period:g}",
        "start": f"{0.9 * period:g}",
    }
    simulate(POINT_DECK, place, folder / "header.spice", folder / "cells.spice", fields, dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    record = read(place / "thd.raw")
    return thd_dbc(record["time"], record["v(out)"], frequency_hz, PERIODS)


def sweep(out, jobs):
    init = out / "spice"
    if not (init / ".spiceinit").is_file():
        raise SystemExit(f"{init / '.spiceinit'} is missing: the transistor points need the sign-off's ngspice settings")
    points = {}
    failures = []
    checks = {}
    for corner in CORNERS:
        folder = out / "spec" / "model" / corner
        try:
            model = DriverModel(load(folder, corner_supply(folder), LOAD_OHM))
            checks[(corner, *MAIN)] = main_point(folder)
        except (BlockRunError, RawFileError, SimulationError, ValueError, OSError) as exc:
            failures.append(f"{corner}: no model: {exc}")
            continue
        grid = [(amplitude, MAIN[1]) for amplitude in AMPLITUDES_VPP] + [(MAIN[0], f) for f in FREQUENCIES_HZ if f != MAIN[1]]
        for amplitude, frequency in grid:
            try:
                points[(corner, amplitude, frequency)] = model.thd_dbc(amplitude / 2, frequency)
            except ValueError as exc:
                points[(corner, amplitude, frequency)] = None
                failures.append(f"{corner}, {amplitude:g} Vpp, {frequency / 1e3:g} kHz: model: {exc}")

    work = [(corner, amplitude, frequency) for corner in CORNERS if any(key[0] == corner for key in points) for amplitude, frequency in CHECKS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(transistor_thd, out / "spec" / "model" / key[0], init, key[1], key[2]) for key in work}
    for key, future in futures.items():
        try:
            checks[key] = future.result()
        except (SimulationError, RawFileError, ValueError) as exc:
            failures.append(f"{key[0]}, {key[1]:g} Vpp, {key[2] / 1e3:g} kHz: transistors: {exc}")

    for key, transistor in checks.items():
        model = points.get(key)
        if model is not None and abs(model - transistor) > AGREEMENT_DB:
            failures.append(f"{key[0]}, {key[1]:g} Vpp, {key[2] / 1e3:g} kHz: model {model:.1f} dBc against transistors {transistor:.1f} dBc, more than {AGREEMENT_DB} dB apart")
        if transistor > LIMIT_DBC:
            failures.append(f"{key[0]}, {key[1]:g} Vpp, {key[2] / 1e3:g} kHz: transistors {transistor:.1f} dBc, above {LIMIT_DBC} dBc")
    for key, model in points.items():
        if model is not None and model > LIMIT_DBC:
            failures.append(f"{key[0]}, {key[1]:g} Vpp, {key[2] / 1e3:g} kHz: model {model:.1f} dBc, above {LIMIT_DBC} dBc")
    return points, checks, failures


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def cell(value):
    return "" if value is None else f"{value:.1f}"


def write_csv(path, points, checks):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by model/sweeps.py (make sweeps); do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for key in sorted(points, key=lambda k: (CORNERS.index(k[0]), k[2], k[1])):
            writer.writerow([key[0], f"{key[1]:g}", f"{key[2]:g}", cell(points[key]), cell(checks.get(key))])


def table(points, checks, corner, keys, label):
    lines = [f"| {label} | model (dBc) | transistors (dBc) |", "|---|---|---|"]
    for key in keys:
        model = points.get(key)
        lines.append(f"| {key[1]:g} Vpp, {key[2] / 1e3:g} kHz | {cell(model) or 'no figure'} | {cell(checks.get(key))} |")
    return lines


def write_markdown(path, points, checks, failures, command, revision):
    lines = [
        "<!-- generated by model/sweeps.py (make sweeps); do not edit -->",
        "# THD sweeps",
        "",
        f"THD of the unity-gain driver into the specification's load, harmonics 2 to 10, from `{command}` on commit {revision}.",
        "The model figures come from the model of `model/`, fed by the block runs of the model bench at each corner.",
        "The transistor figures are ngspice runs of the whole driver with the drawn core extracted (capacitance only) and",
        "the other blocks as schematics, one period to settle and four measured, at the ends of each sweep and at the",
        f"THD row's point. Transistor runs at 1 kHz are not made, because each takes ten times the 10 kHz run.",
        "",
    ]
    for corner in CORNERS:
        amplitude_keys = [(corner, a, MAIN[1]) for a in AMPLITUDES_VPP]
        frequency_keys = [(corner, MAIN[0], f) for f in FREQUENCIES_HZ]
        lines += [f"## {corner}", ""]
        lines += table(points, checks, corner, amplitude_keys, "amplitude, 10 kHz") + [""]
        lines += table(points, checks, corner, frequency_keys, "frequency, 1.0 Vpp") + [""]
    lines += ["## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None: every model point was computed, and every transistor point agrees with the model within 6 dB and lies below -60 dBc."]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="THD against amplitude and frequency at every corner, model and transistors")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "signoff" / "sweeps")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    block_runs(args.out, args.jobs)
    points, checks, failures = sweep(args.out, args.jobs)
    command = "make sweeps"
    write_csv(ROOT / "doc" / "sweeps.csv", points, checks)
    write_markdown(ROOT / "doc" / "sweeps.md", points, checks, failures, command, commit())
    for failure in failures:
        print(f"failure: {failure}")
    print(f"wrote doc/sweeps.md and doc/sweeps.csv: {len(points)} model points, {len(checks)} transistor points, {len(failures)} failures")


if __name__ == "__main__":
    main()
