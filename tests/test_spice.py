# ============================================================================
# test_spice.py            Reading ngspice results
# ============================================================================

import numpy as np
import pytest

from isocharge import spice
from isocharge.spice import SimulationError


def bare_corner(folder):
    """A corner whose header and netlist are empty, for decks without the kit."""
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* empty\n")
    netlist.write_text("* empty\n")
    return spice.Corner("tt", "tt", 1.2, 27, header, netlist, folder)


def test_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) i(vdd)\n 0 0.5 -1e-3\n 1e-9 0.7 -2e-3\n 2e-9 0.9 0\n")
    data = spice.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "i(vdd)"]
    assert data["v(a)"] == pytest.approx([0.5, 0.7, 0.9])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 0.5\n 1e-9 nan\n 2e-9 1\n",
    " time v(a)\n 0 0.5\n 1e-9 x\n 2e-9 1\n",
    " time v(a)\n 0 0.5 3\n 1e-9 0.5 3\n 2e-9 1 3\n",
])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_wrdata(path)


def test_figures_read_and_missing():
    report = "tdel = 1.5e-10\nloss_db = 2.01\nloss_db = 2.02\n"
    assert spice.read_figures(report, ["loss_db"]) == {"loss_db": 2.02}
    with pytest.raises(SimulationError):
        spice.read_figures(report, ["far_cap"])
    with pytest.raises(SimulationError):
        spice.read_figures("x = nan\n", ["x"])
    with pytest.raises(SimulationError):
        spice.read_figures("x = failed\n", ["x"])


def test_corner_needs_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SimulationError):
        spice.Corner.from_env()


def test_run_reports_ngspice_fault(tmp_path):
    corner = bare_corner(tmp_path)
    good = spice.deck(corner, "good deck", "v1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\nprint v(a)\n.endc")
    assert "v(a)" in spice.run(corner, "good", good)
    bad = spice.deck(corner, "bad deck", "x1 a b nosuchcell\n.op\n.control\nrun\n.endc")
    with pytest.raises(SimulationError):
        spice.run(corner, "bad", bad)


@pytest.mark.parametrize("line", [
    " meas tran clk_rise when v(clk)=0.6 rise=1 td=1e-8 failed!",
    "Error: The operating point could not be simulated successfully.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
])
def test_run_fails_on_log_faults(tmp_path, line):
    corner = bare_corner(tmp_path)
    text = spice.deck(corner, "echo deck", f"v1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\necho \"{line}\"\n.endc")
    with pytest.raises(SimulationError):
        spice.run(corner, "echo", text)


def test_run_ignores_gmin_warning(tmp_path):
    corner = bare_corner(tmp_path)
    text = spice.deck(corner, "warning deck",
                      "v1 a 0 1\nr1 a 0 1k\n.op\n.control\nrun\necho \"Warning: singular matrix:  check node x\"\n.endc")
    assert "singular" in spice.run(corner, "warn", text)
