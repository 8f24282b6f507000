# =============================================================================
# test_wireloads.py  Wire loads of the ring schematic from its extraction
# =============================================================================

import pytest

from sbpll import wireloads
from sbpll.edges import MeasurementError

EXTRACTED = """* ring, extracted by Magic
.subckt ring vdd vss vbn a b g
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=1 l=0.5
Cw0 a b 2e-15
Cw1 a vdd 3e-15
Cw2 a g 4e-16
Cw3 b vss 1.5e-15
Cw4 vbn vss 1e-16
Cw5 a b 5e-16
.ends ring
"""

SCHEMATIC = """v {xschem version=3.4.5 file_version=1.2}
G {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=M1 L=0.5 W=1}
T {a device} 170 360 0 0 0.2 0.2 {}
C {capa.sym} 100 600 0 0 {name=Cw_old m=1 value=9f footprint=1206 device="wire load" lvs_ignore=open}
C {lab_pin.sym} 100 570 0 1 {name=l7 lab=a}
C {lab_pin.sym} 100 630 0 1 {name=l8 lab=vss}
T {wiring of a to the rails} 140 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 800 0 1 {name=l9 lab=g}
"""


def test_known_loads_replace_the_old_ones():
    grounded, coupled = wireloads.loads(EXTRACTED)
    assert dict(coupled) == {("a", "b"): pytest.approx(2e-15)}
    assert dict(grounded) == {"a": pytest.approx(3.9e-15), "b": pytest.approx(2e-15),
                              "g": pytest.approx(4e-16)}

    text, old = wireloads.replace(SCHEMATIC, grounded, coupled, "abc1234")
    assert old == 1
    assert "Cw_old" not in text and "l7 " not in text
    assert "{name=M1 L=0.5 W=1}" in text and "T {a device}" in text and "lab=g}" in text
    assert "name=Cw_a m=1 value=3.90f" in text
    assert "name=Cw_a_b m=1 value=2.00f" in text
    assert "name=Cw_g m=1 value=0.40f" in text
    assert "commit abc1234" in text
    again, old = wireloads.replace(text, grounded, coupled, "abc1234")
    assert (again, old) == (text, 4)


def test_a_garbled_extraction_is_refused():
    with pytest.raises(MeasurementError):
        wireloads.loads(EXTRACTED.replace("2e-15", "2e-1x"))
    with pytest.raises(MeasurementError):
        wireloads.loads("* nothing extracted\n")


def test_a_wire_load_without_labels_is_refused():
    broken = SCHEMATIC.replace("C {lab_pin.sym} 100 570 0 1 {name=l7 lab=a}\n", "")
    with pytest.raises(MeasurementError):
        wireloads.replace(broken, {}, {}, "abc1234")
