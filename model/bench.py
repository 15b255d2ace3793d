import math
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

from measure import RawFileError, read, thd_dbc

from .blockruns import BlockRunError, load
from .driver import LOAD_OHM, DriverModel

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "model": ROOT / "model" / "blocks.sp",
    "loop": ROOT / "bench" / "loop.sp",
    "noise": ROOT / "bench" / "noise.sp",
    "thd": ROOT / "bench" / "thd.sp",
}
# the thd row's condition, as bench/thd.sp and bench/thd.py take it
THD_AMPLITUDE_V = 0.5
THD_FREQUENCY_HZ = 10e3
THD_PERIODS = 2
EFFICIENCY_AMPLITUDE_V = 0.7
EFFICIENCY_FREQUENCY_HZ = 1e3
NOISE_SPOT_HZ = 10e3
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or reported an error."""


def compose(deck, header, netlist, fields=None):
    """The deck with the corner's header and cells first and its own includes made absolute.

    fields fill a deck written as a string.Template (${amplitude} and the like).
    """
    text = deck.read_text()
    if fields is not None:
        text = Template(text).substitute(fields)
    lines = text.splitlines()
    composed = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = (deck.parent / match.group(1)).resolve()
            if not target.is_file():
                raise SimulationError(f"{deck}: included file {match.group(1)} does not exist")
            line = f".include {target}"
        composed.append(line)
    return "\n".join(composed) + "\n"


def simulate(deck, place, header, netlist, fields=None, environment=None):
    """Compose deck into place/run.sp and run it there; fails on an exit status or an error line."""
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(compose(deck, header, netlist, fields))
    with open(place / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (place / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise SimulationError(f"ngspice run of {deck.name} failed: {reason} (see {place / 'run.log'})")
    return place


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"the model bench runs under signoff: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"{path} does not exist")
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"])


def transistor_thd(folder):
    record = read(folder / "thd" / "thd.raw")
    return thd_dbc(record["time"], record["v(out)"], THD_FREQUENCY_HZ, THD_PERIODS)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def report(model, transistor_dbc):
    total = model.thd_dbc(THD_AMPLITUDE_V, THD_FREQUENCY_HZ)
    source, sink = model.devices(THD_AMPLITUDE_V, THD_FREQUENCY_HZ)
    emit("iq_ua", 1e6 * model.quiescent_source)
    emit("alpha_mp_deg", math.degrees(source.alpha))
    emit("alpha_mn_deg", math.degrees(sink.alpha))
    emit("gm_out_ms", 1e3 * model.gm_out)
    emit("thd_crossover_dbc", model.thd_dbc(THD_AMPLITUDE_V, THD_FREQUENCY_HZ, "crossover"))
    emit("thd_input_dbc", model.thd_dbc(THD_AMPLITUDE_V, THD_FREQUENCY_HZ, "input"))
    emit("thd_dbc", total)
    emit("thd_transistor_dbc", transistor_dbc)
    emit("thd_err_db", abs(total - transistor_dbc))
    emit("eff_pct", 100 * model.efficiency(EFFICIENCY_AMPLITUDE_V, EFFICIENCY_FREQUENCY_HZ))
    emit("vos_mv", 1e3 * model.offset_v())
    emit("gain_err_pct", 100 * model.gain_error())
    emit("en_nv", 1e9 * model.noise_density(NOISE_SPOT_HZ))


def main():
    folder, header, netlist, vdd = environment()
    try:
        for name, deck in DECKS.items():
            simulate(deck, folder / name, header, netlist)
        model = DriverModel(load(folder, vdd, LOAD_OHM))
        transistor_dbc = transistor_thd(folder)
    except (SimulationError, BlockRunError, RawFileError, ValueError) as exc:
        raise SystemExit(str(exc)) from None
    report(model, transistor_dbc)


if __name__ == "__main__":
    main()
