import os
import sys
from pathlib import Path

import pytest
from conftest import edited_copy, require

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOP = CASES / "pvin_drop_top.spice"
CELLS = CASES / "pvin_drop_cells.spice"
sys.path.insert(0, str(ROOT / "tools"))

import pvin_drop  # noqa: E402
from delay import subcircuit_lines  # noqa: E402


def body(lines):
    inner = [line.split() for line in lines if line.strip()]
    assert inner[0][0] == ".subckt" and inner[-1] == [".ends"]
    return inner[1:-1]


# Figures with a known answer

def test_shift_figures():
    # 4.0 to 3.6 mA is -10 %; at 2 ohm that is -5 %/ohm and, with 10 mV at 5 mA, -1 %/mV
    figures = pvin_drop.shift_figures(4.0, 3.6, 2.0)

    assert figures["shift_pct"] == pytest.approx(-10.0, rel=1e-12)
    assert figures["shift_pct_per_ohm"] == pytest.approx(-5.0, rel=1e-12)
    assert figures["shift_pct_per_mv"] == pytest.approx(-1.0, rel=1e-12)
    assert figures["drop_mv"] == pytest.approx(7.2, rel=1e-12)
    assert (figures["trip_ma"], figures["trip_ref_ma"]) == (3.6, 4.0)


def test_shift_figures_upwards():
    assert pvin_drop.shift_figures(3.6, 4.0, 2.0)["shift_pct"] == pytest.approx(100 / 9, rel=1e-12)


@pytest.mark.parametrize("reference, trip, ohm", [(0.0, 3.6, 1.0), (4.0, -3.6, 1.0), (4.0, 3.6, 0.0),
                                                  (4.0, 3.6, -1.0), (float("nan"), 3.6, 1.0)])
def test_shift_figures_refuse_impossible_inputs(reference, trip, ohm):
    with pytest.raises(pvin_drop.DropError):
        pvin_drop.shift_figures(reference, trip, ohm)


# The top level with the pass array's source moved

def test_moved_top_changes_the_pass_source_alone():
    netlist = ROOT / "cir" / "nowel_pass.spice"
    original = [list(words) for words in subcircuit_lines(pvin_drop.TOP, "nowel")]
    moved = body(pvin_drop.moved_top(pvin_drop.TOP, netlist, 0.1))

    resistor = [words for words in moved if words[0] == pvin_drop.RESISTOR]
    assert resistor == [[pvin_drop.RESISTOR, "PVIN", "pvin_pass", "0.1"]]
    changed = [(old, new) for old, new in zip(original, moved) if old != new]
    assert changed == [(["XPASS", "PVIN", "CTRL", "OUT", "nowel_pass"],
                        ["XPASS", "pvin_pass", "CTRL", "OUT", "nowel_pass"])]
    assert len(moved) == len(original) + 1


def test_moved_top_follows_the_port_order(tmp_path):
    # nowel_pass with PVIN last: the instance's third net is the source
    top = edited_copy(TOP, tmp_path, "XPASS PVIN CTRL OUT", "XPASS CTRL OUT PVIN")
    moved = body(pvin_drop.moved_top(top, CASES / "pvin_drop_pass_reordered.spice", 1.0))

    assert ["XPASS", "CTRL", "OUT", "pvin_pass", "nowel_pass"] in moved
    assert ["XCORE", "PVIN", "VSS", "CTRL", "FLAG_VALID", "FLAG", "pvin_core_stub"] in moved


@pytest.mark.parametrize("old, new", [
    ("XPASS PVIN CTRL OUT nowel_pass", "XARRAY PVIN CTRL OUT nowel_pass"),
    ("XPASS PVIN CTRL OUT nowel_pass", "XPASS PVIN CTRL OUT nowel_pass\nXPASS PVIN CTRL OUT nowel_pass"),
    ("XPASS PVIN CTRL OUT nowel_pass", "XPASS PVIN CTRL nowel_pass"),
    ("CWFLAG FLAG VSS 5f", "CWFLAG pvin_pass VSS 5f"),
])
def test_moved_top_refuses_a_top_it_cannot_edit(tmp_path, old, new):
    with pytest.raises(pvin_drop.DropError):
        pvin_drop.moved_top(edited_copy(TOP, tmp_path, old, new), CELLS, 1.0)


def test_moved_top_refuses_a_pass_cell_without_pvin(tmp_path):
    cells = edited_copy(CELLS, tmp_path, ".subckt nowel_pass PVIN CTRL OUT", ".subckt nowel_pass VDD CTRL OUT")
    with pytest.raises(pvin_drop.DropError):
        pvin_drop.moved_top(TOP, cells, 1.0)


@pytest.mark.parametrize("ohm", [0.0, -0.1])
def test_moved_top_refuses_no_resistance(ohm):
    with pytest.raises(pvin_drop.DropError):
        pvin_drop.moved_top(TOP, CELLS, ohm)


# Parameters

@pytest.mark.parametrize("value", [None, "", "one ohm", "inf"])
def test_missing_or_garbled_parameter_fails(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_R_PVIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_R_PVIN", value)
    with pytest.raises(pvin_drop.SweepError):
        pvin_drop.parameter("r_pvin")


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DROPOUT", raising=False)
    assert pvin_drop.main() == 1
    assert "SIGNOFF_DROPOUT" in capsys.readouterr().err


# Stand-in macro in ngspice

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    require("ngspice", kit=True)
    header = tmp_path / "header.spice"
    header.write_text((CASES / "gmid_header_tt.spice").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
                      + ".param vdd=1.8\n")
    for name, value in {"HEADER": header, "NETLIST": CELLS, "DIR": tmp_path / "run", "CORNER": "tt",
                        "VDD": "1.8", "TEMP": "27", "DROPOUT": "0.2"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(pvin_drop, "TOP", TOP)
    return tmp_path


def printed(text):
    return {words[0]: float(words[2]) for words in (line.split() for line in text.splitlines())
            if len(words) == 3 and words[1] == "="}


def test_stand_in_trip_falls_by_the_extra_drive(stand_in, monkeypatch, capsys):
    # 20 mA/V and 5 ohm: the trip falls from 4 mA to 4 / 1.1 = 3.636 mA, -9.09 %
    monkeypatch.setenv("SIGNOFF_R_PVIN", "5")
    assert pvin_drop.main() == 0
    figures = printed(capsys.readouterr().out)

    assert figures["trip_ref_ma"] == pytest.approx(4.0, abs=0.01)
    assert figures["trip_ma"] == pytest.approx(4.0 / 1.1, abs=0.01)
    assert figures["shift_pct"] == pytest.approx(-9.09, abs=0.2)
    assert figures["shift_pct_per_ohm"] == pytest.approx(-1.818, abs=0.04)
    assert (stand_in / "run" / "trip_pvin_drop.sp").read_text().count("RPVIN_PASS PVIN pvin_pass 5") == 1


def test_stand_in_without_the_pass_cell_fails(stand_in, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_R_PVIN", "5")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "nowel_empty.spice"))
    assert pvin_drop.main() == 1
    assert "nowel_pass" in capsys.readouterr().err
