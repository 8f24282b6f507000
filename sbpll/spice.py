# =============================================================================
# spice.py  Running ngspice decks from the benches' scripts
# =============================================================================

import os
import re
import resource
import subprocess
from pathlib import Path

from .edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# ngspice goes on after these, so the run's numbers can't be trusted
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|Timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|Unable to open|unknown subckt|no such vector|"
                   r"Too (few|many) parameters", re.M)


class Setting:
    """The corner that signoff hands to a command bench, from its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not environment.get(name)]
        if missing:
            raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.corner = environment["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
        except ValueError:
            raise MeasurementError(f"SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}, not a number") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path} does not exist")


def run(deck_text, folder, name):
    """Run one deck in batch mode. A deck whose log shows an error gives nothing."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=environment, check=False)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or FATAL.search(text):
        line = FATAL.search(text)
        raise MeasurementError(f"ngspice failed on {deck} ({line[0].strip() if line else f'exit {done.returncode}'}); see {log}")
    return text


def cpu_seconds():
    """CPU time of the finished child processes (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
