# =============================================================================
# spice.py  Running ngspice decks from the benches' scripts
# =============================================================================

import fcntl
import os
import re
import resource
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .edges import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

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


def extracted_cells(netlist):
    """Cells that signoff hands over as extracted layout, from its comment line above each."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {netlist}: {error}") from None
    return sorted(re.findall(r"(?m)^\*\s+(\w+), extracted by ", text))


def describe_cells(netlist):
    """Where the cells of a run come from, for the bench's printed notes."""
    drawn = extracted_cells(netlist)
    if not drawn:
        return "the schematic"
    return f"the extracted {', '.join(drawn)} and the schematic of the rest"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass
class Job:
    """One ngspice process started in its own folder."""
    deck: Path
    log: Path
    process: subprocess.Popen
    started: float
    output: object
    slotted: bool = False


@dataclass
class Result:
    log: str
    cpu_s: float
    wall_s: float


def bench_deck(name):
    """The text of a deck kept under benches/."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    return path.read_text()


# the corner's header sets these for every deck
HEADER_PARAMETERS = frozenset({"vdd"})


def deck_parameters(text):
    """Parameters that a deck's expressions use and that its own .param lines leave unset."""
    netlist = re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b", "", text)
    lines = [line.split("$")[0] for line in netlist.splitlines() if not line.lstrip().startswith("*")]
    defined, statement = set(), None
    for line in lines:
        words = line.split(maxsplit=1)
        if words and words[0] != "+":
            statement = words[0].lower()
        if statement == ".param":
            defined.update(re.findall(r"(\w+)\s*=", re.sub(r"\{[^{}]*\}", "", line)))
    used = set()
    for expression in re.findall(r"\{([^{}]*)\}", "\n".join(lines)):
        used.update(re.findall(r"(?<![\w.])([A-Za-z_]\w*)\b(?!\s*\()", expression))
    return used - defined - HEADER_PARAMETERS


def setup_text(setting, parameters, lines=(), after=()):
    """Models, cells and the deck's .param values, as the side file that a bench deck includes.

    lines go ahead of the .param line and after behind it.
    """
    text = [f".include {setting.header}", f".include {setting.netlist}", *lines]
    if parameters:
        text.append(".param " + " ".join(f"{name}={value}" for name, value in parameters.items()))
    text += after
    return "\n".join(text) + "\n"


def bench_task(name, setting, parameters, folder, run_name=None):
    """A deck under benches/ with its setup file, as a task of run_many.

    The parameters must be exactly those that the deck leaves to its setup file,
    so a deck and its script that drift apart fail before ngspice starts.
    """
    deck = bench_deck(name)
    needed = deck_parameters(deck)
    missing, unused = sorted(needed - set(parameters)), sorted(set(parameters) - needed)
    if missing:
        raise MeasurementError(f"{name}.sp needs {', '.join(missing)}, which the bench leaves unset")
    if unused:
        raise MeasurementError(f"{name}.sp does not use {', '.join(unused)}")
    return deck, folder, run_name or name, {f"{name}_setup.spice": setup_text(setting, parameters)}


# -----------------------------------------------------------------------------
# Shared cores
# -----------------------------------------------------------------------------
# signoff's -j counts benches, not the decks a bench runs side by side. Where
# SBPLL_SLOTS names a folder of slot files, a bench runs one deck at a time
# freely and each further one only with a slot locked. ngspice inherits the
# lock, so a slot frees when its run ends, even while the bench waits for another.
# Where the folder also holds a file named cores with a count, a further deck
# may start without a slot while the machine runs fewer ngspice processes than
# that count, so the last long benches take the cores that the others leave.
# A bench whose serial chains would otherwise wait behind the deck benches
# queued after it keeps more than one deck going freely (free_decks).

SLOT_WAIT_S = 0.5
IDLE = -1
_live = []
_starting = threading.Lock()
free_decks = 1


def keep_free(count):
    """Let this process keep count decks going without a slot or an idle core."""
    global free_decks
    if not isinstance(count, int) or count < 1:
        raise MeasurementError(f"a bench keeps at least one deck going freely, not {count!r}")
    free_decks = count


def running_free():
    """ngspice runs of this process without a slot that have not ended, reaped or not."""
    count = 0
    for job in [job for job in _live if not job.slotted]:
        try:
            state = os.waitid(os.P_PID, job.process.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT)
        except ChildProcessError:
            continue
        count += state is None
    return count


def ngspice_count(processes=Path("/proc")):
    """ngspice processes on the machine that have not ended."""
    count = 0
    for entry in processes.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            name = (entry / "comm").read_text().strip()
            state = (entry / "stat").read_text().rsplit(")", 1)[1].split()[0]
        except (OSError, IndexError):
            continue
        count += name == "ngspice" and state not in ("Z", "X")
    return count


def idle_core(folder):
    """Whether the machine runs fewer ngspice processes than the folder's cores file counts.

    A folder without a cores file has no idle core to give.
    """
    path = Path(folder) / "cores"
    if not path.is_file():
        return False
    text = path.read_text().strip()
    try:
        cores = int(text)
    except ValueError:
        raise MeasurementError(f"{path} holds {text!r}, not a count of cores") from None
    if cores < 1:
        raise MeasurementError(f"{path} counts {cores} cores")
    return ngspice_count() < cores


def take_slot(folder):
    """A locked slot file's descriptor, IDLE for an idle core, or None once this process runs fewer
    decks without a slot than free_decks.

    A folder without slot files or cores file runs each bench's decks one at a time.
    """
    if not Path(folder).is_dir():
        raise MeasurementError(f"SBPLL_SLOTS names {folder}, which is not a folder")
    while running_free() >= free_decks:
        for path in sorted(Path(folder).glob("slot*")):
            descriptor = os.open(path, os.O_RDONLY)
            try:
                fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return descriptor
            except BlockingIOError:
                os.close(descriptor)
        if idle_core(folder):
            return IDLE
        time.sleep(SLOT_WAIT_S)
    return None


def start(deck_text, folder, name, files=None):
    """Write the deck and its side files into the folder and start ngspice on it."""
    with _starting:
        slot = take_slot(os.environ["SBPLL_SLOTS"]) if os.environ.get("SBPLL_SLOTS") else None
        held = None if slot == IDLE else slot
        try:
            job = launch(deck_text, folder, name, files, held)
        finally:
            if held is not None:
                os.close(held)
        job.slotted = slot is not None
        _live.append(job)
    return job


def launch(deck_text, folder, name, files, slot):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    # decks that share a folder start side by side, so the init file is replaced
    # whole; one rewritten in place was read empty by a starting ngspice
    staged = folder / f".spiceinit.{name}"
    staged.write_text(SPICEINIT)
    os.replace(staged, folder / ".spiceinit")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    output = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                               env=environment, pass_fds=() if slot is None else (slot,))
    return Job(deck, log, process, time.monotonic(), output)


def finish(job):
    """Wait for one job. A run whose log shows an error gives nothing."""
    # wait4 gives this process's own CPU time, which the bench prints for each run
    _, status, usage = os.wait4(job.process.pid, 0)
    _live[:] = [live for live in _live if live is not job]
    job.process.returncode = os.waitstatus_to_exitcode(status)
    job.output.close()
    wall = time.monotonic() - job.started
    text = job.log.read_text(errors="replace")
    if job.process.returncode != 0 or FATAL.search(text):
        line = FATAL.search(text)
        reason = line[0].strip() if line else f"exit {job.process.returncode}"
        raise MeasurementError(f"ngspice failed on {job.deck} ({reason}); see {job.log}")
    return Result(text, usage.ru_utime + usage.ru_stime, wall)


def gather(waits):
    """Call every wait in order before raising the first failure, so no run is left behind."""
    results, failure = [], None
    for wait in waits:
        try:
            results.append(wait())
        except MeasurementError as error:
            failure = failure or error
            results.append(None)
    if failure:
        raise failure
    return results


def finish_all(jobs):
    """Wait for every job before raising the first failure."""
    return gather([lambda job=job: finish(job) for job in jobs])


def run(deck_text, folder, name, files=None):
    """Run one deck in batch mode and return its log."""
    return finish(start(deck_text, folder, name, files)).log


def run_many(tasks, parallel):
    """Run (deck, folder, name) tasks, at most parallel at once, and return their results in order."""
    if parallel < 1:
        raise MeasurementError(f"cannot run {parallel} decks at once")
    results = []
    for first in range(0, len(tasks), parallel):
        results += finish_all([start(*task) for task in tasks[first:first + parallel]])
    return results


def parse(text, names):
    """Values that a deck printed as "name = number", exactly one of each."""
    values = {}
    for name in names:
        found = [line.split("=")[-1] for line in text.splitlines() if line.strip().startswith(f"{name} =")]
        if len(found) != 1:
            raise MeasurementError(f"the deck printed {len(found)} values of {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasurementError(f"{name} = {found[0]!r} is not a number") from None
    return values


def cpu_seconds():
    """CPU time of the finished child processes (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
