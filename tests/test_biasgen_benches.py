# =============================================================================
# test_biasgen_benches.py  biasgen's DC and start-up decks against its cell
# =============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = (ROOT / "xschem" / "biasgen.sch").read_text()
DC_DECK = (ROOT / "benches" / "biasgen_dc.sp").read_text()
STARTUP_DECK = (ROOT / "benches" / "biasgen_startup.sp").read_text()

AMPLIFIER = re.compile(r"M(A\d|AM\d|N\d|P\d|O)$")


def schematic_devices():
    """Kind (n or p) of each transistor by name."""
    return {match.group(2): match.group(1)
            for match in re.finditer(r"sky130_fd_pr/(\w)fet_01v8\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+)", SCHEMATIC)}


def schematic_nets():
    return set(re.findall(r"lab=(\w+)\}", SCHEMATIC))


def judged_devices():
    lines = [line for line in DC_DECK.splitlines() if line.strip().startswith("foreach dev ")]
    assert len(lines) == 1
    return {word.split(".")[0][1:].upper(): word.split("__")[1].split("_")[0][0]
            for word in lines[0].split()[2:]}


# Saturation margin
# -----------------------------------------------------------------------------

def test_every_amplifier_device_is_judged_with_its_kind():
    devices = schematic_devices()
    amplifier = {name: kind for name, kind in devices.items() if AMPLIFIER.match(name)}
    assert amplifier and judged_devices() == amplifier


def test_every_judged_device_is_saved_after_each_reset():
    body = DC_DECK[DC_DECK.index("  reset\n"):DC_DECK.index("  dc vctl")]
    for name, kind in judged_devices().items():
        for parameter in ("vds", "vdsat"):
            assert f"@m.xbias.x{name.lower()}.msky130_fd_pr__{kind}fet_01v8[{parameter}]" in body


def test_margins_are_printed_only_when_every_device_was_read():
    tail = DC_DECK[DC_DECK.index("if readable eq 1"):]
    printed = re.findall(r"echo (sat_margin\w*) =", DC_DECK)
    assert sorted(printed) == ["sat_margin_high_v", "sat_margin_low_v", "sat_margin_v"]
    assert all(f"echo {name} =" in tail[:tail.index("else")] for name in printed)
    assert "let readable = 0" in DC_DECK.split("foreach dev ")[1]


# Window and start-up
# -----------------------------------------------------------------------------

def test_window_runs_to_its_top_from_the_supply():
    assert "let vhigh = @vdd[dc] - 0.75" in DC_DECK
    assert "dc vctl $&vlow $&vhigh 0.01" in DC_DECK
    assert "abs(top - vhigh) gt 0.005" in DC_DECK


def test_startup_nodes_read_by_the_decks_are_nets_of_the_cell():
    nets = schematic_nets()
    read = set(re.findall(r"v\(xb(?:ias|ref)\.(\w+)\)", DC_DECK + STARTUP_DECK))
    assert read and read <= nets


def test_latches_start_from_their_power_up_state():
    assert ".nodeset v(xbias.rel)=0 v(xbias.relb)={vdd}" in DC_DECK
    assert ".nodeset v(xbref.rel)=0 v(xbref.relb)={vdd}" in STARTUP_DECK


def test_ports_are_kept():
    pins = re.findall(r"\{(?:io|i|o)pin\.sym\} \S+ \S+ \S+ \S+ \{name=p\d+ lab=(\w+)\}", SCHEMATIC)
    assert pins == ["vdd", "vss", "vctrl", "vbn", "band0", "band1", "band2"]
