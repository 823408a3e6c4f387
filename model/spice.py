"""Decks, ngspice runs and their outputs for the model bench."""

import importlib.util
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# the edge measurements of the benches, loaded by path so that bench/ never shadows a module of the model
_spec = importlib.util.spec_from_file_location("measure", ROOT / "bench" / "measure.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)
sys.modules.setdefault("measure", measure)

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|failed!"
                     r"|no such vector|is not available|unknown (?:sub)?circuit|could not find", re.I)


class BenchError(RuntimeError):
    pass


def environment():
    """The SIGNOFF_ variables that a command bench is given."""
    names = ("header", "netlist", "dir", "vdd", "corner", "temp")
    missing = [f"SIGNOFF_{name.upper()}" for name in names if not os.environ.get(f"SIGNOFF_{name.upper()}")]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    env = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names}
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    return env


def kit_cells(netlist, folder, names, transform=lambda cell: cell):
    """Kit cells that only the bench needs, less any that the netlist already holds, each passed through transform."""
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    text = KIT_CELLS.read_text()
    parts = []
    for name in names:
        if name.lower() in have:
            continue
        found = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends", text)
        if not found:
            raise BenchError(f"{name} is not in {KIT_CELLS}")
        parts.append(transform(found[0]))
    path = Path(folder) / "bench_cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def deck(env, title, circuit, control, cells=None):
    lines = [f"* model bench: {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"']
    if cells:
        lines.append(f'.include "{cells}"')
    lines += circuit + [".control", "set num_threads=1", "set wr_singlescale", "set filetype=binary"]
    lines += control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def cpu_minutes():
    """User and system CPU of this process and of every tool it has waited for, in minutes."""
    own, tools = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + tools.ru_utime + tools.ru_stime) / 60


class Runner:
    """Runs decks one after another in the bench folder and keeps their CPU time."""

    def __init__(self, folder, env):
        self.folder = Path(folder)
        self.env = env
        self.cpu_s = 0.0
        self.runs = {}

    def __call__(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.cpu_s += cpu
        self.runs[name] = (cpu, time.monotonic() - start)
        log = done.stdout + done.stderr
        path.with_suffix(".log").write_text(log)
        bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
        if done.returncode != 0 or bad:
            raise BenchError(f"ngspice failed on {name}: {bad[:2] or done.returncode}; see {path.with_suffix('.log')}")
        return log

    def table(self, name):
        return measure.read_wrdata(self.folder / name)


def printed(log, name):
    """A value echoed by a deck as 'name = value', which must appear exactly once."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} values of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def noise_table(path):
    """Frequency and the squared density of every vector in a noise raw file, by name."""
    names, values = measure.read_raw(path)
    if not names or names[0] != "frequency" or values.shape[0] < 4:
        raise BenchError(f"{path}: not a noise sweep (first vector {names[:1]}, {values.shape[0]} points)")
    # the input-referred density is not used, and it is infinite where the input source has no gain to the output
    keep = [index for index, name in enumerate(names) if index and name != "inoise_spectrum"]
    if "onoise_spectrum" not in names or not np.all(np.isfinite(values[:, keep])):
        raise BenchError(f"{path}: no output density, or values that are not finite")
    return values[:, 0], {names[index]: values[:, index] ** 2 for index in keep}
