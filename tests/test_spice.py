# =============================================================================
# test_spice.py  Netlists handed over by signoff
# =============================================================================

import pytest

from sbpll.edges import MeasurementError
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
