import os
import sys
from pathlib import Path

from measure import read


def run_folder():
    """The folder of the run that the post script reads: $SIGNOFF_DIR, or the first argument."""
    place = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not place or not Path(place).is_dir():
        sys.exit(f"no run folder: set SIGNOFF_DIR or pass the folder ({place!r} is not one)")
    return Path(place)


def waves(folder, name):
    return read(folder / name)


def emit(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def refuse(reasons):
    """No figure: the run is not at the amplifier's working point."""
    for reason in reasons:
        print(f"refused: {reason}")
    sys.exit(1)
