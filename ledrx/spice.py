import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SpiceError(f"kit {KIT} not found under {root.parent}")
    return root


def model_lib(name):
    return kit_root() / "libs.tech" / "ngspice" / "models" / name


def run(deck, folder, timeout_s=600):
    """Run one deck in batch mode in its own folder and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit_root().parent))
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as missing:
        raise SpiceError("ngspice is not installed") from missing
    except subprocess.TimeoutExpired as late:
        raise SpiceError(f"ngspice ran past {timeout_s} s in {folder}") from late
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise SpiceError(f"ngspice failed in {folder}, see run.log")
    return log


def load_columns(path, what, columns):
    """A whitespace table such as wrdata writes, with the given number of finite columns."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no {what} at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise ValueError(f"{path} is garbled: {failure}") from failure
    if data.shape[0] < 1 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} needs {columns} finite columns and at least one row")
    return data
