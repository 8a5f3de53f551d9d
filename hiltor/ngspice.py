import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"\s*(error|fatal)|.*simulation interrupted", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def run(folder, deck="run.sp", log=None):
    """One batch run of ngspice on one thread, with the kit's start-up file in the run folder.

    A non-zero exit or an error line in the log fails it, because ngspice carries on past some
    errors and still exits 0.
    """
    folder = Path(folder)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n")
    log = folder / (log or "run.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK="ihp-sg13g2")).returncode
    failed = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.match(line)]
    if status != 0 or failed:
        raise SimulationError(f"{folder / deck}: ngspice failed ({failed[0] if failed else f'exit {status}'}); see {log}")
    return folder
