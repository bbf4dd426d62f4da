"""ngspice runs"""

import os
import re
import subprocess
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {root}/asap7/models/osdi/bsimcmg.osdi
"""

FATAL = re.compile(r"(?mi)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"singular matrix|unable to open|no such (vector|command)|too (few|many) parameters")


class SimulationError(RuntimeError):
    pass


def environment(folder):
    """Environment for ngspice: signoff's start-up file where it gave one, else our own in the run folder."""
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        if not env.get("PDK_ROOT"):
            raise SimulationError("PDK_ROOT is not set, so the ASAP7 models cannot be found")
        Path(folder, ".spiceinit").write_text(SPICEINIT.format(root=env["PDK_ROOT"]))
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


def check_log(text, name, finished=()):
    """Raise unless the log shows a finished analysis with no error line.

    finished lists lines that the deck echoes after each of its analyses; without it any
    analysis that reports its data rows will do.
    """
    if bad := FATAL.search(text):
        line = text[text.rfind("\n", 0, bad.start()) + 1:].split("\n", 1)[0].strip()
        raise SimulationError(f"{name}: ngspice reported '{line}'")
    if "No. of Data Rows" not in text and not finished:
        raise SimulationError(f"{name}: ngspice finished no analysis")
    for mark in finished:
        if mark not in text:
            raise SimulationError(f"{name}: ngspice did not reach '{mark}'")


def run(deck, folder, finished=()):
    """Run one deck in batch mode in its folder, with one thread, and return its log."""
    deck, folder = Path(deck), Path(folder)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment(folder), stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {done.returncode}; see {log}")
    check_log(text, deck.name, finished)
    return text
