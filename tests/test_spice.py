# =============================================================================
# test_spice.py  Netlists handed over by signoff, and runs side by side
# =============================================================================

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
