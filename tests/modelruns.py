import numpy as np

from model import BlockRuns, Loop
from breakwrite import write_break
from rawwrite import write_raw

VDD = 1.8
MID = VDD / 2
LEVELS = [0.3, 0.6, 0.9, 1.2, 1.5]


def loop_gain(frequency, gbw_hz, dc_gain):
    return dc_gain / (1 + 1j * frequency * dc_gain / gbw_hz)


def stage(quiescent, gm, points=321, span=0.8e-3):
    """A smooth push-pull stage: I(MP) I(MN) = Iq^2, I(MP) - I(MN) = the load current."""
    current = np.linspace(-span, span, points)
    root = np.sqrt(current**2 + 4 * quiescent**2)
    return current, (current + root) / 2, (root - current) / 2, MID - 0.1 - current / gm


def runs(quiescent=100e-6, gm=5e-3, gain=None, gbw=lambda level: 4e6, offset=lambda level: 0 * level, core=110e-6):
    current, source, sink, drive = stage(quiescent, gm)
    frequency = np.logspace(0, 9, 361)
    loops = [Loop(level, frequency, gain(frequency) if gain else loop_gain(frequency, gbw(level), 1e4)) for level in LEVELS]
    offset_level = np.linspace(0.15, VDD - 0.15, 301)
    noise_hz = np.logspace(2, 6, 81)
    return BlockRuns(
        vdd=VDD,
        load_current_a=current,
        source_a=source,
        sink_a=sink,
        drive_v=drive,
        offset_level_v=offset_level,
        offset_v=offset(offset_level),
        loops=loops,
        noise_hz=noise_hz,
        noise_density=np.full_like(noise_hz, 50e-9),
        core_idle_a=core,
        sink_idle_a=quiescent,
    )


def write_folder(folder, fault=None):
    """The raw files of a corner's block runs, as the model bench leaves them; fault spoils one point."""
    current, source, sink, drive = stage(100e-6, 5e-3)
    (folder / "model").mkdir(parents=True)
    (folder / "loop").mkdir()
    (folder / "noise").mkdir()
    time = np.linspace(0, 2520e-6, 2521)
    level = np.interp(time, [0, 20e-6, 520e-6, 1520e-6, 2520e-6], [MID, MID, 0.05, VDD - 0.05, 0.05])
    load_current = (level - MID) / 1e3
    ramp = {
        "time": time,
        "v(inp)": level,
        "v(out)": level,
        "i(vdd)": np.full_like(time, -110e-6),
        "i(vddo)": -np.interp(load_current, current, source),
        "i(vsso)": np.interp(load_current, current, sink),
        "v(xdut.gp)": np.interp(load_current, current, drive) + 0.3,
        "v(xdut.gn)": np.interp(load_current, current, drive) - 0.3,
    }
    if fault == "flat":
        ramp["v(out)"] = np.full_like(time, MID)
    write_raw(folder / "model" / "model_ramp.raw", ramp)
    # the unloaded run takes its own time steps
    time = np.linspace(0, 2520e-6, 1703)
    level = np.interp(time, [0, 20e-6, 520e-6, 1520e-6, 2520e-6], [MID, MID, 0.05, VDD - 0.05, 0.05])
    write_raw(folder / "model" / "model_offset.raw", {"time": time, "v(inp)": level, "v(out)": level + 1e-3})
    frequency = np.logspace(0, 9, 361)
    for n, value in enumerate(LEVELS):
        idle = 100e-6 + abs(value - MID) * 1e-3
        v_out = value + (0.05 if fault == "offset" and n == 2 else 0.0)
        write_raw(folder / "loop" / f"loop_op{n}.raw", {"v(inp)": np.array([value]), "v(out)": np.array([v_out]), "i(vsso)": np.array([idle]), "i(vddo)": np.array([-idle]), "v(lp)": np.array([0.0]), "v(vdd)": np.array([VDD])}, "Operating Point")
        gain = loop_gain(frequency, 4e6, 1e4)
        write_break(folder / "loop", "loop", n, frequency, gain)
    write_raw(folder / "noise" / "noise_op.raw", {"v(inp)": np.array([MID]), "v(out)": np.array([MID]), "i(vsso)": np.array([100e-6]), "i(vddo)": np.array([-100e-6]), "v(lp)": np.array([0.0]), "v(vdd)": np.array([VDD])}, "Operating Point")
    noise_hz = np.logspace(2, 6, 81)
    write_raw(folder / "noise" / "noise.raw", {"frequency": noise_hz, "inoise_spectrum": np.full_like(noise_hz, 50e-9), "onoise_spectrum": np.full_like(noise_hz, 50e-9)}, "Noise Spectral Density Curves")
