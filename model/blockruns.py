from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import RawFileError, break_response, in_lp, point_faults, read, window_mean

LOOP_LEVELS = 5
LOOP_MID = 2
IDLE_WINDOW_S = (15e-6, 20e-6)
IDLE_INPUT_V = 1e-3
OFFSET_POINTS = 301


class BlockRunError(RuntimeError):
    """A block run that is missing, garbled or not at the amplifier's working point."""


@dataclass
class Loop:
    level_v: float
    frequency_hz: np.ndarray
    gain: np.ndarray


@dataclass
class BlockRuns:
    vdd: float
    load_current_a: np.ndarray
    source_a: np.ndarray
    sink_a: np.ndarray
    drive_v: np.ndarray
    offset_level_v: np.ndarray
    offset_v: np.ndarray
    loops: list
    noise_hz: np.ndarray
    noise_density: np.ndarray
    core_idle_a: float
    sink_idle_a: float


def _vectors(path, names):
    try:
        vectors = read(path)
    except RawFileError as exc:
        raise BlockRunError(str(exc)) from None
    missing = [name for name in names if name not in vectors]
    if missing:
        raise BlockRunError(f"{path}: lacks {', '.join(missing)}")
    return [np.asarray(vectors[name]) for name in names]


def _rising(path, level):
    """Indices of the ramp from its lowest input to its highest."""
    high = int(np.argmax(level))
    low = int(np.argmin(level[: high + 1]))
    if high - low < 10:
        raise BlockRunError(f"{path}: the input does not ramp up from its lowest to its highest level")
    return np.arange(low, high + 1)


def _increasing(path, values):
    """Indices of the points that rise above every earlier one."""
    kept = np.flatnonzero(values > np.maximum.accumulate(np.concatenate(([-np.inf], values[:-1]))))
    if len(kept) < 10:
        raise BlockRunError(f"{path}: the load current does not rise with the input")
    return kept


def _point(path, idle):
    v_in, v_out, sink, source, v_lp, v_dd = (float(np.real(x[0])) for x in _vectors(path, ["v(inp)", "v(out)", "i(vsso)", "i(vddo)", "v(lp)", "v(vdd)"]))
    # the load range from the run's own LP pin: the idle window follows it
    try:
        lp = in_lp(v_lp, v_dd)
    except ValueError as exc:
        raise BlockRunError(f"{path}: {exc}") from None
    faults = point_faults(v_out, v_in, sink, -source, idle=idle, lp=lp)
    if faults:
        raise BlockRunError(f"{path}: not at the working point: {'; '.join(faults)}")
    return v_in


def load(folder, vdd, load_ohm):
    """The block runs of one corner from their folders model/, loop/ and noise/ under folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BlockRunError(f"{folder}: no such run folder")

    ramp = folder / "model" / "model_ramp.raw"
    time, v_in, v_out, core, source, sink, gate_p, gate_n = _vectors(
        ramp, ["time", "v(inp)", "v(out)", "i(vdd)", "i(vddo)", "i(vsso)", "v(xdut.gp)", "v(xdut.gn)"]
    )
    if time[-1] < IDLE_WINDOW_S[1]:
        raise BlockRunError(f"{ramp}: the transient ends at {time[-1]:.3g} s, before the idle window")
    if abs(window_mean(time, v_in, *IDLE_WINDOW_S) - vdd / 2) > IDLE_INPUT_V:
        raise BlockRunError(f"{ramp}: the input is not at mid-supply during the idle window")
    rising = _rising(ramp, v_in)
    load_current = (v_out[rising] - vdd / 2) / load_ohm
    kept = _increasing(ramp, load_current)

    offset = folder / "model" / "model_offset.raw"
    level, out = _vectors(offset, ["v(inp)", "v(out)"])
    up = _rising(offset, level)
    down = np.arange(up[-1], len(level))[::-1]
    span = (max(level[up[0]], level[down[0]]), min(level[up[-1]], level[down[-1]]))
    offset_level = np.linspace(span[0], span[1], OFFSET_POINTS)
    # the loop lags the ramp one way and leads it the other, so the mean of the two is the offset
    offset_v = (np.interp(offset_level, level[up], (out - level)[up]) + np.interp(offset_level, level[down], (out - level)[down])) / 2

    loops = []
    for n in range(LOOP_LEVELS):
        level = _point(folder / "loop" / f"loop_op{n}.raw", idle=n == LOOP_MID)
        try:
            frequency, gain = break_response(lambda name: read(folder / "loop" / name), "loop", n)
        except ValueError as exc:
            raise BlockRunError(f"{folder / 'loop'}: level {n}: {exc}") from None
        loops.append(Loop(level, frequency, gain))

    _point(folder / "noise" / "noise_op.raw", idle=True)
    noise_hz, density = _vectors(folder / "noise" / "noise.raw", ["frequency", "inoise_spectrum"])

    return BlockRuns(
        vdd=vdd,
        load_current_a=load_current[kept],
        source_a=-source[rising][kept],
        sink_a=sink[rising][kept],
        drive_v=((gate_p + gate_n) / 2)[rising][kept],
        offset_level_v=offset_level,
        offset_v=offset_v,
        loops=loops,
        noise_hz=np.real(noise_hz),
        noise_density=np.real(density),
        core_idle_a=-window_mean(time, core, *IDLE_WINDOW_S),
        sink_idle_a=window_mean(time, sink, *IDLE_WINDOW_S),
    )
