from .blockruns import BlockRunError, BlockRuns, Loop, load
from .classab import Device, conduction_angle, pulse_harmonics, pulse_waveform, push_pull
from .driver import DriverModel

__all__ = ["BlockRunError", "BlockRuns", "Device", "DriverModel", "Loop", "conduction_angle", "load", "pulse_harmonics", "pulse_waveform", "push_pull"]
