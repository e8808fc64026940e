# ngspice runs

import os
import pathlib
import shutil
import subprocess

KIT = "ihp-sg13g2"

# Lines that mean an analysis did not converge. A singular matrix during gmin stepping is only a
# warning, so each caller checks the operating point it reads instead.
FAILURES = ("simulation(s) aborted", "iteration limit reached", "timestep too small", "no convergence")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_models(kit=KIT):
    """Folder of the kit's ngspice models, or an error naming where it was looked for."""
    folder = pdk_root() / kit / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise SimulationError(f"kit {kit} is not installed: no ngspice models in {folder}")
    return folder


def executable():
    path = shutil.which("ngspice")
    if not path:
        raise SimulationError("ngspice is not on PATH")
    return path


def run(deck, folder, name="deck.sp"):
    """Run one deck in batch mode in its own folder, on one thread, and return what it printed."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)

    # Keep every run on one thread and away from a user's .spiceinit. This ngspice is built with
    # OpenMP and takes two threads unless num_threads is set before the deck is read.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run(
        [executable(), "-b", name], cwd=folder, env=environment,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL,
    )
    output = result.stdout
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {folder / name} (exit {result.returncode}): {last_lines(output)}")
    for line in output.splitlines():
        if reports_failure(line):
            raise SimulationError(f"ngspice reported a failure on {folder / name}: {line.strip()}")
    return output


def reports_failure(line):
    """Whether a line of ngspice's output reports an error or an analysis that did not converge."""
    lowered = line.strip().lower()
    return lowered.startswith("error") or any(sign in lowered for sign in FAILURES)


def last_lines(text, count=3):
    return " | ".join(line.strip() for line in text.strip().splitlines()[-count:])
