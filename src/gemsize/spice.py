import os
import re
import shutil
import subprocess
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# Lines of an ngspice log that void a run
LOG_ERRORS = re.compile(r"^\s*(error|fatal|.*\bsimulation\(s\) aborted|.*\bnot found\b|.*\bno such\b)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


class KitNgspice(NGspiceSimulator):
    # The kit's decks are plain ngspice, so no compatibility mode is set.
    _compatibility_mode = ""


def cores():
    """Return the number of cores this process may run on, which taskset or a CI container can hold
    below os.cpu_count()."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)


def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        raise SpiceError("ngspice not found on PATH")
    return path


def ngspice_version():
    try:
        result = subprocess.run([ngspice_path(), "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SpiceError(f"ngspice --version failed: {error}") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise SpiceError("ngspice --version printed no version")
    return f"ngspice-{match.group(1)}"


def simulator(kit):
    """Return the spicelib simulator class that runs ngspice on the kit's models with one thread."""
    # PDK is set here because the kit's .spiceinit loads its OSDI models from $PDK_ROOT/$PDK,
    # and the shell may name another kit.
    loader = ["env", f"PDK_ROOT={kit.root.parent}", f"PDK={kit.name}", "OMP_NUM_THREADS=1", ngspice_path()]
    runner = type("KitNgspiceRun", (KitNgspice,), {})
    runner.spice_exe = loader
    runner.process_name = "ngspice"
    return runner


def log_errors(log_text):
    return [line.strip() for line in log_text.splitlines() if LOG_ERRORS.match(line)]


def run_deck(kit, deck_text, folder, name, outputs=None):
    """Run one deck in its own folder with the kit's .spiceinit and return the raw file's path.

    A deck that writes its own files from its control section names them in outputs, and the
    folder is returned instead once every one of them is written.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not kit.spiceinit.is_file():
        raise SpiceError(f"kit {kit.name}: no .spiceinit at {kit.spiceinit}")
    # ngspice evaluates devices on two OpenMP threads unless told otherwise, and OMP_NUM_THREADS
    # does not override it, so every run is held to one thread here.
    spiceinit = kit.spiceinit.read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\n\nset num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)

    runner = simulator(kit)
    with open(folder / f"{name}.out", "w") as console:
        status = runner.run(deck.name, cwd=folder, stdout=console, stderr=subprocess.STDOUT)

    log = folder / f"{name}.log"
    raw = folder / f"{name}.raw"
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    errors = log_errors(log_text) + log_errors((folder / f"{name}.out").read_text(errors="replace"))
    if status != 0:
        detail = errors[0] if errors else f"see {log}"
        raise SpiceError(f"ngspice exited with {status} on {deck}: {detail}")
    if errors:
        raise SpiceError(f"ngspice error on {deck}: {errors[0]}")
    if outputs is not None:
        for output in outputs:
            path = folder / output
            if not path.is_file() or path.stat().st_size == 0:
                raise SpiceError(f"ngspice wrote no {output} for {deck}")
        return folder
    if not raw.is_file() or raw.stat().st_size == 0:
        raise SpiceError(f"ngspice wrote no raw file for {deck}")
    return raw

