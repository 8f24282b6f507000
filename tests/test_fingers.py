# =============================================================================
# test_fingers.py  Merging the extracted ring's parallel fingers
# =============================================================================

import pytest

from sbpll import fingers
from sbpll.edges import MeasurementError

NETLIST = """* ring, extracted by Magic
.subckt ring vdd vss a b g
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=1 l=0.5
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=1 l=0.5
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=162.5 ps=1.18k w=1 l=0.5
X3 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.5
Cw0 a b 1.5e-15
.ends ring
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_fingers_merge_with_their_junctions():
    merged, counts = fingers.merge(NETLIST)
    found = devices(merged)
    assert counts == {"fingers": 3, "devices": 2, "dummies": 1}
    assert set(found) == {"X0", "X3"}
    fields = dict(field.split("=") for field in found["X0"][6:])
    # X0 and X1 are one pair with drain and source swapped: a holds 0.3 + 0.3, vss 0.6 + 0.5
    assert found["X0"][1:5] == ["a", "g", "vss", "vss"]
    assert float(fields["ad"]) == pytest.approx(0.3)
    assert float(fields["as"]) == pytest.approx(0.55)
    assert float(fields["ps"]) == pytest.approx(3.5)
    assert fields["m"] == "2" and fields["mult"] == "2"
    assert "m=" not in " ".join(found["X3"])
    assert "Cw0 a b 1.5e-15" in merged
    assert merged.startswith("* ring, extracted by Magic")


def test_a_lone_device_keeps_its_sizes():
    merged, _ = fingers.merge(NETLIST)
    fields = dict(field.split("=") for field in devices(merged)["X3"][6:])
    assert (fields["w"], fields["l"], float(fields["ad"])) == ("2", "0.5", pytest.approx(0.3))


def test_numbers_as_magic_writes_them():
    assert fingers.number("1.18k") == pytest.approx(1180)
    assert fingers.number("0.435") == pytest.approx(0.435)
    with pytest.raises(MeasurementError):
        fingers.number("1.2.3x")


@pytest.mark.parametrize("line", [
    "X9 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 w=1 l=0.5",
    "X9 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=1 l=0.5 m=2",
    "X9 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=1 l=0.5 garbled",
])
def test_a_device_that_cannot_be_merged_fails(line):
    with pytest.raises(MeasurementError):
        fingers.merge(NETLIST.replace(".ends ring", line + "\n.ends ring"))


def test_missing_or_empty_input_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt ring a b\n.ends ring\n")
    assert fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
