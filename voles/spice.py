"""Corners of the specification and the ngspice set-up that every simulation of the project shares."""

import dataclasses
import os
import subprocess
import tomllib
from pathlib import Path

from voles.template import ROOT

LIMITS = ROOT / "signoff" / "voles.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"


class SpiceError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in data.get("corner", [])]
    if not found:
        raise SpiceError(f"{path} names no corner")
    return found


def corner(name, path=LIMITS):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SpiceError(f"no corner {name} in {path}")


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def models(corner):
    """The kit's model sections for a corner, the same sections that signoff loads."""
    folder = kit() / "libs.tech" / "ngspice" / "models"
    if corner.process not in ("tt", "ss", "ff"):
        raise SpiceError(f"corner {corner.name}: no model sections for process {corner.process}")
    return [
        f".lib {folder / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".lib {folder / 'cornerMOShv.lib'} mos_{corner.process}",
        f".lib {folder / 'cornerRES.lib'} res_typ",
        f".lib {folder / 'cornerCAP.lib'} cap_typ",
        f".lib {folder / 'cornerHBT.lib'} hbt_typ",
        f".lib {folder / 'cornerDIO.lib'} dio_{corner.process}",
    ]


def header(corner, cells=(), extracted=EXTRACTED):
    """Model sections, temperature, supply parameter and the extracted netlists of the cells named."""
    lines = models(corner) + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    for cell in cells:
        path = Path(extracted) / f"{cell}.spice"
        if not path.exists():
            raise SpiceError(f"{cell}: no extracted netlist {path}; run make extract")
        lines.append(f'.include "{path}"')
    return lines


def spiceinit():
    """The kit's OSDI models, which ngspice reads from a .spiceinit beside the deck."""
    folder = kit() / "libs.tech" / "ngspice" / "osdi"
    names = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    missing = [name for name in names if not (folder / name).exists()]
    if missing:
        raise SpiceError(f"the kit has no {', '.join(missing)} in {folder}")
    return "set num_threads=1\n" + "".join(f"osdi {folder / name}\n" for name in names)


def run(deck_text, folder, name="deck", timeout=1800):
    """Run one ngspice batch session in its own folder and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck}: ngspice did not finish in {timeout} s") from error
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
    return output
