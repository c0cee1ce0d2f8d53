"""Kit model lines and ngspice set-up for the project's own runs outside signoff."""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

# the corners of the specification: process, supply, temperature and the kit's sections
CORNERS = {
    "tt": {"vdd": 3.3, "temp": 27, "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"},
    "slow": {"vdd": 2.7, "temp": -40, "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss"},
    "fast": {"vdd": 3.6, "temp": 125, "mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff"},
}

OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# what voids a run, whatever the exit code
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|unable to open", re.I | re.M)


class SpiceError(Exception):
    """A simulation that did not run or gave no usable answer."""


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set (it must name the folder that holds ihp-sg13g2)")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"PDK_ROOT={root} holds no ihp-sg13g2 folder")
    return kit


def kit_root():
    kit = kit_folder() / "libs.tech" / "ngspice"
    if not (kit / "models" / "cornerMOShv.lib").exists():
        raise SpiceError(f"the ihp-sg13g2 models are not under {kit}")
    missing = [name for name in OSDI if not (kit / "osdi" / name).exists()]
    if missing:
        raise SpiceError(f"the OSDI models {', '.join(missing)} are not under {kit / 'osdi'}")
    return kit


def corner(name):
    if name not in CORNERS:
        raise SpiceError(f"unknown corner {name!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def model_lines(name):
    settings = corner(name)
    models = kit_root() / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib {settings['mos']}",
        f".lib {models}/cornerMOShv.lib {settings['mos']}",
        f".lib {models}/cornerRES.lib {settings['res']}",
        f".lib {models}/cornerCAP.lib {settings['cap']}",
        f".lib {models}/cornerHBT.lib {settings['hbt']}",
        f".lib {models}/cornerDIO.lib {settings['dio']}",
    ]
    return "\n".join(lines)


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's OSDI models, one thread a run."""
    osdi = kit_root() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def read_wrdata(path, error=SpiceError, rows=1):
    """Header and number table of an ngspice wrdata file written with wr_vecnames.

    The caller checks the column names. Anything short of a full table of finite
    numbers raises error.
    """
    path = Path(path)
    if not path.exists():
        raise error(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise error(f"{path} holds no data")
    header = lines[0]
    if any(len(fields) != len(header) for fields in lines[1:]):
        raise error(f"{path}: rows differ in length")
    try:
        table = np.array([[float(value) for value in fields] for fields in lines[1:]])
    except ValueError:
        raise error(f"{path}: a line is not numbers") from None
    if not np.all(np.isfinite(table)):
        raise error(f"{path}: non-finite values")
    return header, table


def run_ngspice(folder, name, text, timeout=None, error=SpiceError):
    """Run NAME.sp in batch in its own folder; returns the log and the run time in seconds.

    NAME.log is kept beside the deck, and an error line in it fails the run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise error("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise error(f"{name}: ngspice ran past {timeout} s") from None
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise error(f"{name}: ngspice failed; see {folder / f'{name}.log'}")
    return log, seconds
