# ------------------------------------------------------------------------------
# spice.py                 ngspice decks and batch runs for benches
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
BUILD = ROOT / "build"

# benches import the model package from the project root
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(RuntimeError):
    """A simulation or measurement that could not give its figure."""


# ==============================================================================
# Corner from the environment that signoff sets
# ==============================================================================

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    vdd_cmos: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    folder: Path


def corner():
    needed = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDD_CMOS",
              "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("not started by signoff: " + ", ".join(missing) + " unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        process=os.environ.get("SIGNOFF_PROCESS", ""),
        vdd=float(os.environ["SIGNOFF_VDD"]),
        vdd_cmos=float(os.environ["SIGNOFF_VDD_CMOS"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        seed=os.environ.get("SIGNOFF_SEED", ""),
        header=header,
        netlist=netlist,
        folder=Path(os.environ["SIGNOFF_DIR"]),
    )


# ==============================================================================
# Decks
# ==============================================================================

def deck(title, body, corner, levels=()):
    """Title line, the corner's models and cells, the levels above the cells, then body."""
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    for level in levels:
        path = CIRCUITS / level
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        lines.append(f".include {path}")
    lines.append(body.strip("\n"))
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ngspice ends a failed operating point (initial iteration, gmin and source
# stepping) with a transient of 10 us from the sources, its transient op. On a
# deck that holds the oscillating core, that transient either stops at once on
# too small a step or runs the oscillator for 10 us, past the bench's 30
# minutes (ff sample 6 of the qvco bench in the CI run of commit 3cae84a, on
# the extraction). A step of 0 leaves it
# out, so a failed operating point fails at once and the benches' own retries
# take over; the first three flags keep ngspice's default of initial
# iteration, gmin stepping and source stepping.
NO_TRANSIENT_OP = "optran 1 1 1 0 10u 0"


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is unset")
    folder = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in OSDI:
        path = folder / name
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        lines.append(f"osdi {path}")
    lines.append(NO_TRANSIENT_OP)
    return "\n".join(lines) + "\n"


# ==============================================================================
# Batch runs
# ==============================================================================

ERROR = re.compile(r"^\s*(Error|ERROR)\b|\bfailed!|^\s*Fatal|simulation\(s\) aborted|"
                   r"doAnalyses: TRAN:  Timestep too small|Transient solver failed")
VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()#@:-]*)\s*=\s*([-+0-9.eEinfaINF]+)")


@dataclass
class Result:
    log: str
    values: dict
    folder: Path
    cpu_s: float = 0.0                 # user and system time of this ngspice run

    def __getitem__(self, name):
        if name not in self.values:
            raise BenchError(f"{name} was not printed; see {self.folder}")
        return self.values[name]


def run(name, text, folder, may_fail=()):
    """Run one deck in its own folder; raise on any error or failed measure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.cir"
    path.write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        status, cpu = simulate(path.name, folder, log)
    log = log_path.read_text(errors="replace")
    problems = [line.strip() for line in log.splitlines()
                if ERROR.search(line) and not any(m in line for m in may_fail)]
    if status != 0:
        problems.insert(0, f"ngspice exited with {status}")
    if problems:
        raise BenchError(f"{path}: " + "; ".join(problems[:5]))
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return Result(log=log, values=values, folder=folder, cpu_s=cpu)


def simulate(name, folder, log):
    """ngspice in batch on one deck; gives its exit code and its own CPU seconds."""
    # wait4 on this pid alone, so runs in other threads keep their own usage
    process = subprocess.Popen(["ngspice", "-b", name], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def wrdata(path, columns):
    """Read a wrdata file as (time, value) pairs; check it holds what was asked."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * columns or table.shape[0] < 2:
        raise BenchError(f"{path} has shape {table.shape}, expected {2 * columns} columns")
    return table


def cpu_figure():
    """CPU seconds of this bench and every simulator it ran, as the figure cpu_s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)


def figure(name, value, digits=4):
    """Print one figure as signoff reads it."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"{name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)
