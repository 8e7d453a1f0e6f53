import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import IteraError, kit


def spiceinit():
    path = kit.root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise IteraError(f"the kit has no ngspice start-up file at {path}")
    return path


def batch(folder, deck_name, ngspice="ngspice"):
    """Run a deck that stands in its run folder in one ngspice session on one thread.

    What ngspice printed goes to the deck's name with .out; returns that text, wall and CPU seconds."""
    binary = shutil.which(ngspice)
    if not binary:
        raise IteraError(f"'{ngspice}' is not on PATH; the benches and the characteriser need ngspice 45")
    folder = Path(folder)
    environment = dict(os.environ) | {"PDK": kit.KIT, "OMP_NUM_THREADS": "1"}
    log = folder / Path(deck_name).with_suffix(".out").name
    start = time.monotonic()
    with log.open("w") as out:
        process = subprocess.Popen([binary, "-b", deck_name], cwd=folder, env=environment, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if code != 0:
        raise IteraError(f"ngspice stopped with code {code} on {folder / deck_name}; see {log}")
    if re.search(r"^\s*Error", text, re.M | re.I):
        raise IteraError(f"ngspice reported an error on {folder / deck_name}; see {log}")
    return text, wall, usage.ru_utime + usage.ru_stime
