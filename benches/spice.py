"""ngspice runs for every bench: one folder a run, one thread a run, and the log decides."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"

# ngspice exits 0 after an abort, and d_cosim only warns when it cannot load the logic
FATAL = re.compile(r"timestep too small|simulation\(s\) aborted|simulation interrupted|^\s*error"
                   r"|\berror:|fatal|unable to open|could not find|mismatched|no such file",
                   re.IGNORECASE | re.MULTILINE)
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|failed)", re.MULTILINE)
FIELD = re.compile(r"%([A-Z][A-Z0-9_]*)%")

# Independent decks of a bench run side by side, so a bench that finishes last does not hold the
# sign-off on one core; signoff already runs up to one bench a core.
RUN_WIDTH = 4


class BenchError(RuntimeError):
    pass


# KIT

def osdi_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's device models cannot be loaded")
    path = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise BenchError(f"no compiled device model at {path}")
    return path


def supply(header):
    """vdd of the corner header that signoff writes."""
    text = Path(header).read_text()
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"no .param vdd in {header}")
    return float(match.group(1))


# DECKS

def fill(template, **fields):
    """Deck text from benches/decks/TEMPLATE with every %KEY% replaced; a key left over fails."""
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"%{key.upper()}%", str(value))
    left = sorted(set(FIELD.findall(text)))
    if left:
        raise BenchError(f"{template}: fields not filled: {left}")
    return text


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi_path()}\n")
    return folder


def write_deck(folder, name, text):
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    for stale in folder.glob(f"{name}.log"):
        stale.unlink()
    return path


# RUNS

def start(folder, name):
    folder = Path(folder)
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)


def wait(process, folder, name):
    """CPU seconds of a started run; raises on any sign of a failed run."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = Path(folder) / f"{name}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    found = FATAL.search(text)
    if process.returncode != 0 or found or not text:
        reason = found.group(0) if found else f"exit {process.returncode}"
        raise BenchError(f"ngspice failed in {Path(folder) / name}.sp: {reason}")
    return usage.ru_utime + usage.ru_stime


def run(folder, name, text=None):
    """Write the deck if given, run it, and return its CPU seconds."""
    if text is not None:
        write_deck(folder, name, text)
    return wait(start(folder, name), folder, name)


def run_all(jobs, width=RUN_WIDTH):
    """Run (folder, name) pairs, at most width at once; returns their CPU seconds in order."""
    jobs = list(jobs)
    cpu = [0.0] * len(jobs)
    running = []
    for index, (folder, name) in enumerate(jobs):
        if len(running) >= width:
            done, done_folder, done_name, done_process = running.pop(0)
            cpu[done] = wait(done_process, done_folder, done_name)
        running.append((index, folder, name, start(folder, name)))
    for index, folder, name, process in running:
        cpu[index] = wait(process, folder, name)
    return cpu


def measures(folder, name, names):
    """Values of .meas lines in a run's log; a missing or failed measure fails."""
    text = (Path(folder) / f"{name}.log").read_text(errors="replace")
    found = {key.lower(): value for key, value in MEASURE_LINE.findall(text)}
    values = {}
    for key in names:
        value = found.get(key.lower())
        if value is None or value == "failed":
            raise BenchError(f"measure {key} {'failed' if value else 'missing'} in {name}.log")
        values[key] = float(value)
    return values


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
