"""Process corners of the sizing sweeps."""

from dataclasses import dataclass
import os
from pathlib import Path
import shutil


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# Same four corners as the sign-off configuration
CORNERS = (
    Corner("tt", "tt", 1.2, 25.0),
    Corner("slow", "ss", 1.08, 125.0),
    Corner("fast", "ff", 1.32, -40.0),
    Corner("cold", "ss", 1.08, -40.0),
)


# Resistor and capacitor corner that goes with each
PASSIVES = {"tt": "typ", "slow": "wcs", "fast": "bcs", "cold": "wcs"}


def by_name(name):
    for corner in CORNERS:
        if corner.name == name:
            return corner
    raise KeyError(f"unknown corner {name!r}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def prepare_run_folder(folder):
    """Make a run folder with the kit's ngspice start-up file beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    return folder


def ngspice_env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    return env


def model_lines(corner):
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    return f".lib {models}/cornerMOSlv.lib mos_{corner.process}\n.temp {corner.temp}\n"
