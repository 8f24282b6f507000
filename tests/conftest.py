# =============================================================================
# conftest.py  Shared fixtures for building bench decks
# =============================================================================

import re
from types import SimpleNamespace

import pytest

from sbpll import spice
from sbpll.edges import MeasurementError


@pytest.fixture(autouse=True)
def one_free_deck(monkeypatch):
    """Every test starts with one free deck a process, whatever a bench's main set before it."""
    monkeypatch.setattr(spice, "free_decks", 1)


@pytest.fixture
def setting(tmp_path):
    """A corner as signoff hands it over, enough to build decks without running them."""
    return SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice", folder=tmp_path / "runs",
                           vdd=1.8, corner="tt")


def setup_values(text):
    """The .param values of a setup file, by name."""
    lines = [line for line in text.splitlines() if line.startswith(".param ")]
    assert len(lines) <= 1
    return dict(re.findall(r"(\w+)=(\S+)", lines[0])) if lines else {}


@pytest.fixture
def filled(setting, tmp_path, monkeypatch):
    """Check that a bench's task fills exactly the parameters that its deck leaves unset.

    build() must return the task. The deck is then given one more parameter, which the
    task must refuse, and each of its own parameters left out must fail too.
    """
    def check(build, name):
        deck, folder, _, files = build()
        assert deck == spice.bench_deck(name) and deck.startswith(f"* {name}")
        assert f".include {name}_setup.spice" in deck
        setup = files[f"{name}_setup.spice"]
        assert setup.startswith(f".include {setting.header}\n.include {setting.netlist}\n")
        values = setup_values(setup)
        assert set(values) == spice.deck_parameters(deck)

        for left_out in values:
            kept = {key: value for key, value in values.items() if key != left_out}
            with pytest.raises(MeasurementError, match=f"needs {left_out}, which"):
                spice.bench_task(name, setting, kept, folder)

        benches = tmp_path / "benches"
        benches.mkdir(exist_ok=True)
        (benches / f"{name}.sp").write_text(deck.replace(f".include {name}_setup.spice",
                                                         f".include {name}_setup.spice\n.param spare={{spare_value}}"))
        with monkeypatch.context() as patch:
            patch.setattr(spice, "BENCHES", benches)
            with pytest.raises(MeasurementError, match="spare_value"):
                build()
        return values

    return check


@pytest.fixture
def stub_setting(tmp_path):
    """A corner whose cells are resistive stand-ins, so that a deck's control lines can run in a second."""
    cases = spice.ROOT / "tests" / "cases"
    return SimpleNamespace(header=cases / "stub_header.spice", netlist=cases / "stub_cells.spice",
                           folder=tmp_path / "runs", vdd=1.8, corner="tt")
