# =============================================================================
# test_spice.py  Netlists handed over by signoff, and runs side by side
# =============================================================================

import math
import re
import types


import fcntl
import os
import time

import pytest

from sbpll.edges import MeasurementError
from sbpll import spice
from sbpll.spice import describe_cells, extracted_cells

CELLS = """* The cells of bench model
* ring, extracted by Magic
.subckt ring vdd vss vbn vbp band0 band1 band2 outp outn
.ends
.subckt vbuf vdd vss vctrl vbn vbp band0 band1 band2
.ends
"""


def test_extracted_ring_is_named(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    assert extracted_cells(path) == ["ring"]
    assert describe_cells(path) == "the extracted ring and the schematic of the rest"


def test_schematic_only(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace("* ring, extracted by Magic\n", ""))
    assert describe_cells(path) == "the schematic"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        extracted_cells(tmp_path / "absent.spice")


def test_run_many_keeps_the_order_of_its_tasks(tmp_path):
    decks = [(f"* deck {index}\nv1 a 0 {index}\nr1 a 0 1k\n.control\nop\necho value = {index}\n.endc\n.end\n",
              tmp_path / f"run{index}", "deck") for index in range(3)]
    results = spice.run_many(decks, 2)
    assert [spice.parse(result.log, ["value"])["value"] for result in results] == [0, 1, 2]


def test_run_many_needs_a_slot(tmp_path):
    with pytest.raises(MeasurementError):
        spice.run_many([], 0)


def test_decks_sharing_a_folder_all_read_the_init_file(tmp_path):
    decks = [(f"* deck {index}\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho value = {index}\n.endc\n.end\n",
              tmp_path, f"deck{index}") for index in range(6)]
    results = spice.run_many(decks, 6)
    assert all("Compatibility modes selected: hs a" in result.log for result in results)


# -----------------------------------------------------------------------------
# Bench decks and their setup files
# -----------------------------------------------------------------------------

DECK = """* test deck
.include test_setup.spice
.param bit0={band-2*floor(band/2)} half={vdd/2}
+ late={tref+100p}
.csparam supply={vdd} span={tstop-tref}
v1 a 0 pulse(0 {vdd} {tref} 1e-9 1e-9 {width} {2*width})
* {commented} out
r1 a 0 1k $ {after} the line
.control
wrdata out{$index}.txt v(a)
.endc
.end
"""


def test_deck_parameters_are_those_its_expressions_leave_unset():
    assert spice.deck_parameters(DECK) == {"band", "tref", "tstop", "width"}


def test_bench_task_fills_the_setup_file(tmp_path, monkeypatch):
    (tmp_path / "test.sp").write_text(DECK)
    monkeypatch.setattr(spice, "BENCHES", tmp_path)
    setting = types.SimpleNamespace(header="/corner/header.spice", netlist="/corner/cells.spice")
    parameters = {"band": 5, "tref": "3n", "tstop": "40n", "width": 2e-9}
    deck, folder, name, files = spice.bench_task("test", setting, parameters, tmp_path / "run")
    assert (deck, folder, name) == (DECK, tmp_path / "run", "test")
    assert files == {"test_setup.spice": ".include /corner/header.spice\n.include /corner/cells.spice\n"
                                         ".param band=5 tref=3n tstop=40n width=2e-09\n"}
    assert spice.bench_task("test", setting, parameters, tmp_path, "run3")[2] == "run3"


def test_bench_task_refuses_a_missing_or_unused_parameter(tmp_path, monkeypatch):
    (tmp_path / "test.sp").write_text(DECK)
    monkeypatch.setattr(spice, "BENCHES", tmp_path)
    setting = types.SimpleNamespace(header="h", netlist="n")
    parameters = {"band": 5, "tref": "3n", "tstop": "40n", "width": 2e-9}
    with pytest.raises(MeasurementError, match="needs tstop"):
        spice.bench_task("test", setting, {key: value for key, value in parameters.items() if key != "tstop"}, tmp_path)
    with pytest.raises(MeasurementError, match="does not use vdd"):
        spice.bench_task("test", setting, dict(parameters, vdd=1.8), tmp_path)
    with pytest.raises(MeasurementError, match="does not exist"):
        spice.bench_task("absent", setting, parameters, tmp_path)


@pytest.mark.parametrize("name", ["fit_bias", "fit_oscillator", "fit_stop", "kick_bias", "kick_ring", "loopgain"])
def test_band_bits_of_a_deck_follow_the_code(name):
    lines = [line for line in spice.bench_deck(name).splitlines() if line.startswith(".param bit0=")]
    assert len(lines) == 1
    expressions = dict(re.findall(r"(\w+)=\{([^{}]*)\}", lines[0]))
    for band in range(8):
        bits = [eval(expressions[f"bit{bit}"], {"floor": math.floor, "band": band}) for bit in range(3)]
        assert bits == [band & 1, band >> 1 & 1, band >> 2 & 1]


# Shared cores
# -----------------------------------------------------------------------------

def slow_deck(index, seconds):
    return f"* deck {index}\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nshell sleep {seconds}\necho value = {index}\n.endc\n.end\n"


def locked(path):
    descriptor = os.open(path, os.O_RDONLY)
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        return False
    except BlockingIOError:
        return True
    finally:
        os.close(descriptor)


@pytest.fixture
def one_slot(tmp_path, monkeypatch):
    """A slot folder with one slot file, named by SBPLL_SLOTS."""
    slots = tmp_path / "slots"
    slots.mkdir()
    (slots / "slot0").touch()
    monkeypatch.setenv("SBPLL_SLOTS", str(slots))
    return slots


def test_further_decks_wait_for_a_slot_held_by_ngspice(tmp_path, one_slot):
    slots = one_slot
    begin = time.monotonic()
    first = spice.start(slow_deck(0, 1.5), tmp_path / "run0", "deck")
    assert not locked(slots / "slot0")
    second = spice.start(slow_deck(1, 1.5), tmp_path / "run1", "deck")
    assert locked(slots / "slot0")
    third = spice.start(slow_deck(2, 0), tmp_path / "run2", "deck")
    assert time.monotonic() - begin > 1.0
    results = spice.finish_all([first, second, third])
    assert [spice.parse(result.log, ["value"])["value"] for result in results] == [0, 1, 2]
    assert not locked(slots / "slot0")


def test_without_slot_files_a_bench_runs_one_deck_at_a_time(tmp_path, monkeypatch):
    monkeypatch.setenv("SBPLL_SLOTS", str(tmp_path))
    begin = time.monotonic()
    first = spice.start(slow_deck(0, 1), tmp_path / "run0", "deck")
    second = spice.start(slow_deck(1, 0), tmp_path / "run1", "deck")
    assert time.monotonic() - begin > 0.8
    assert [spice.parse(result.log, ["value"])["value"] for result in spice.finish_all([first, second])] == [0, 1]


def test_a_missing_slot_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SBPLL_SLOTS", str(tmp_path / "none"))
    with pytest.raises(MeasurementError):
        spice.start(slow_deck(0, 0), tmp_path / "run0", "deck")


def test_a_deck_runs_freely_once_the_free_one_ends(tmp_path, one_slot):
    begin = time.monotonic()
    first = spice.start(slow_deck(0, 0.5), tmp_path / "run0", "deck")
    second = spice.start(slow_deck(1, 3), tmp_path / "run1", "deck")
    third = spice.start(slow_deck(2, 0), tmp_path / "run2", "deck")
    waited = time.monotonic() - begin
    assert 0.3 < waited < 2.5
    assert [job.slotted for job in (first, second, third)] == [False, True, False]
    assert [spice.parse(result.log, ["value"])["value"] for result in spice.finish_all([first, second, third])] == [0, 1, 2]


def fake_process(processes, pid, name, state):
    entry = processes / str(pid)
    entry.mkdir()
    (entry / "comm").write_text(f"{name}\n")
    (entry / "stat").write_text(f"{pid} ({name}) {state} 1 1 1\n")


def test_ngspice_count_skips_other_and_ended_processes(tmp_path):
    fake_process(tmp_path, 10, "ngspice", "R")
    fake_process(tmp_path, 11, "ngspice", "S")
    fake_process(tmp_path, 12, "ngspice", "Z")
    fake_process(tmp_path, 13, "python3", "R")
    (tmp_path / "14").mkdir()
    (tmp_path / "self").mkdir()
    assert spice.ngspice_count(tmp_path) == 2


def test_idle_core_reads_the_cores_file(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ngspice_count", lambda: 3)
    assert not spice.idle_core(tmp_path)
    (tmp_path / "cores").write_text("4\n")
    assert spice.idle_core(tmp_path)
    (tmp_path / "cores").write_text("3\n")
    assert not spice.idle_core(tmp_path)
    for text in ("eight", "0"):
        (tmp_path / "cores").write_text(text)
        with pytest.raises(MeasurementError, match="cores"):
            spice.idle_core(tmp_path)


@pytest.mark.parametrize("running, waits", [(1, False), (2, True)])
def test_a_further_deck_waits_only_on_a_full_machine(tmp_path, monkeypatch, running, waits):
    # two cores: with one ngspice running the second deck starts on the idle core,
    # with two it waits for the bench's free deck to end and runs freely after it
    slots = tmp_path / "slots"
    slots.mkdir()
    (slots / "cores").write_text("2\n")
    monkeypatch.setenv("SBPLL_SLOTS", str(slots))
    monkeypatch.setattr(spice, "ngspice_count", lambda: running)
    begin = time.monotonic()
    first = spice.start(slow_deck(0, 1.5), tmp_path / "run0", "deck")
    second = spice.start(slow_deck(1, 0), tmp_path / "run1", "deck")
    assert (time.monotonic() - begin > 1.2) == waits
    assert [job.slotted for job in (first, second)] == [False, not waits]
    assert [spice.parse(result.log, ["value"])["value"] for result in spice.finish_all([first, second])] == [0, 1]


def test_a_bench_that_keeps_two_free_decks_starts_its_second_at_once(tmp_path, monkeypatch):
    slots = tmp_path / "slots"
    slots.mkdir()
    (slots / "cores").write_text("1\n")
    monkeypatch.setenv("SBPLL_SLOTS", str(slots))
    monkeypatch.setattr(spice, "ngspice_count", lambda: 8)
    spice.keep_free(2)
    begin = time.monotonic()
    first = spice.start(slow_deck(0, 1.5), tmp_path / "run0", "deck")
    second = spice.start(slow_deck(1, 1.5), tmp_path / "run1", "deck")
    assert time.monotonic() - begin < 1.0
    third = spice.start(slow_deck(2, 0), tmp_path / "run2", "deck")
    assert time.monotonic() - begin > 1.2
    assert [job.slotted for job in (first, second, third)] == [False, False, False]
    assert [spice.parse(result.log, ["value"])["value"] for result in spice.finish_all([first, second, third])] == [0, 1, 2]
    for count in (0, "two"):
        with pytest.raises(MeasurementError, match="at least one"):
            spice.keep_free(count)
