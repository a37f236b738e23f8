# ----------------------------------------------------------------------------
# ngspice.py    deck runner shared by characterisation and comparison
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import textfile

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
# ngspice's errors end their first word with a colon or say 'on line'; a
# node named error, as an operating point lists it, is no error
FAILED = re.compile(r"^\s*(?:error(?::|\s+on\b).*|.*\bfailed\b.*)$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float

    def with_vdd(self, vdd):
        return Corner(self.name, self.section, vdd, self.temp)


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25),
    "ss": Corner("ss", "mos_ss", 1.08, 125),
}


def header(corner, netlists):
    """Model section, temperature and the cell netlists for one corner."""
    if not MODELS.exists():
        raise SimulationError(f"kit models not found: {MODELS}")
    lines = [f".lib {MODELS} {corner.section}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    for netlist in netlists:
        netlist = Path(netlist)
        if not netlist.exists():
            raise SimulationError(f"netlist not found: {netlist} (run 'make extract' first)")
        lines.append(f".include {netlist.resolve()}")
    return "\n".join(lines) + "\n"


def deck_parts(path):
    """Title and body of a deck; the body goes without its .end."""
    try:
        lines = textfile.read(path, "deck").splitlines()
    except textfile.TextFileError as error:
        raise SimulationError(str(error)) from None
    if not lines or not lines[0].strip() or lines[0].lstrip()[0] in "*.":
        raise SimulationError(f"{path} does not begin with a title line")
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    return lines[0].strip(), body


def launch(title, body, folder):
    """Runs one deck in its own folder with one thread; returns exit code and log."""
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    (folder / "deck.sp").write_text(f"{title}\n{body}\n.end\n")

    # the kit's start-up file finds its compiled models through $PDK
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "ngspice.txt").write_text(log)
    return done.returncode, log


# An operating point that gmin stepping cannot reach is tried by source
# stepping; once that completes, the point is solved and the gmin warnings
# are no failure.
GMIN_FAILED = re.compile(r"^\s*Warning: (?:Dynamic|True) gmin stepping failed\s*$", re.M)
SOURCE_DONE = re.compile(r"^\s*Note: Source stepping completed\s*$", re.M)


def failure(log):
    """The first line of a log that tells of a failure, or None."""
    for bad in FAILED.finditer(log):
        if GMIN_FAILED.match(bad.group(0)) and SOURCE_DONE.search(log, bad.end()):
            continue
        return bad.group(0).strip()
    return None


def run(title, body, folder):
    """Runs one deck and returns its log; a failed run or measure stops here."""
    code, log = launch(title, body, folder)
    if code != 0:
        raise SimulationError(f"ngspice failed in {folder} (exit {code}):\n{log[-1500:]}")
    bad = failure(log)
    if bad:
        raise SimulationError(f"ngspice reported '{bad}' in {folder}")
    return log


def values(log):
    """Every 'name = number' line, in order; a value that is no number stops the run."""
    found = {}
    for name, word in VALUE.findall(log):
        try:
            value = float(word)
        except ValueError:
            raise SimulationError(f"{name} = {word} is not a number")
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {word} is not finite")
        found.setdefault(name.lower(), []).append(value)
    return found


def pool_map(function, items, workers=None):
    """Runs function over items in a pool of nproc workers, keeping order."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, items))
