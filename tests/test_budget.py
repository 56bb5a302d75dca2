import os
import re
import sys
from pathlib import Path

import pytest
from conftest import edited_copy, require

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = CASES / "budget_cells.spice"
sys.path.insert(0, str(ROOT / "tools"))

import budget  # noqa: E402

BLOCKS = [("pd", False), ("bias", False), ("vi", False), ("core", True), ("pass", True)]


def master_from_env():
    """The master bias that the bench feeds, as env.inc states it, in uA."""
    match = re.search(r"^\.subckt bench_refs .* master=(\S+)u\s*$", (ROOT / "bench" / "env.inc").read_text(), re.M)
    assert match, "env.inc's bench_refs has no master value in microamps"
    return float(match.group(1))


@pytest.fixture
def header(tmp_path):
    text = (CASES / "gmid_header_tt.spice").read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", ""))
    path = tmp_path / "header.spice"
    path.write_text(text + ".param vdd=1.8\n")
    return path


def simulate(header, folder, cells=CELLS, top=budget.TOP):
    require("ngspice", kit=True)
    return budget.run(header, cells, folder, 0.2, top=top)


# Known answers from stand-in blocks

def test_each_block_reads_its_own_current(header, tmp_path):
    figures, blocks = simulate(header, tmp_path / "run")
    assert blocks == BLOCKS
    assert figures["pd_ua"] == pytest.approx(0.3, abs=1e-3)
    assert figures["bias_ua"] == pytest.approx(1.5, abs=1e-3)
    assert figures["vi_ua"] == pytest.approx(2.0, abs=1e-3)
    # the slice's 40 uA into OUT is not the core's
    assert figures["core_ua"] - figures["tail_ua"] - figures["sink_ua"] == pytest.approx(11.0, abs=1e-3)
    assert figures["pass_ua"] == pytest.approx(0.0, abs=1e-3)
    assert figures["master_ua"] == pytest.approx(master_from_env(), rel=0.1)
    assert abs(figures["unaccounted_na"]) < budget.TOLERANCE_NA
    assert figures["sum_ua"] == pytest.approx(figures["vss_ua"], abs=1e-3)


def test_lines_and_comparator_devices(header, tmp_path):
    figures, _ = simulate(header, tmp_path / "run")
    assert figures["bn_v"] == pytest.approx(0.7, abs=1e-6)
    assert figures["bp_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["ncas_v"] == pytest.approx(0.8, abs=1e-6)
    assert figures["pcas_v"] == pytest.approx(0.9, abs=1e-6)
    # two tail units (m=2 in a child cell) against the one sink unit, on the same gate
    assert 1.6 < figures["tail_ua"] / figures["sink_ua"] < 2.4


def test_current_that_bypasses_pvin_fails(header, tmp_path):
    # 1 uA from VREF to VSS reaches VSS but no block's PVIN
    cells = edited_copy(CELLS, tmp_path, "Ivi PVIN VSS 2u", "Ivi PVIN VSS 2u\nIleak VREF VSS 1u")
    with pytest.raises(budget.BudgetError, match="nA apart"):
        simulate(header, tmp_path / "run", cells=cells)


def test_unknown_block_fails(header, tmp_path):
    top = edited_copy(budget.TOP, tmp_path, "fold nowel_vi", "fold nowel_vi_missing")
    with pytest.raises(budget.BudgetError, match="does not define"):
        simulate(header, tmp_path / "run", top=top)


def test_block_on_another_supply_fails(tmp_path):
    top = budget.parse_subckts(edited_copy(budget.TOP, tmp_path, "XBIAS PVIN", "XBIAS pvin_other").read_text())
    cells = budget.parse_subckts(CELLS.read_text())
    with pytest.raises(budget.BudgetError, match="takes PVIN"):
        budget.metered_top(top["nowel"], cells)


# Arithmetic

def values(**changes):
    base = {"supply_pd": 1e-9, "supply_bias": 1.0e-6, "supply_vi": 2.0e-6, "supply_core": 51e-6,
            "output_core": 40e-6, "supply_pass": 5e-3, "output_pass": 5e-3, "master_in": 0.25e-6,
            "i_vss": 14.251e-6, "comparator_tail": 4e-6, "comparator_sink": 2e-6,
            "line_bn": 0.67, "line_bp": 0.56, "line_ncas": 0.77, "line_pcas": 0.75}
    base.update(changes)
    return base


def test_budget_nets_the_output_and_adds_the_master():
    figures = budget.budget(values(), BLOCKS)
    assert figures["core_ua"] == pytest.approx(11.0)
    assert figures["pass_ua"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sum_ua"] == pytest.approx(0.001 + 1.0 + 2.0 + 11.0 + 0.25)
    assert figures["unaccounted_na"] == pytest.approx(0.0, abs=1e-6)
    budget.check(figures)


def test_budget_catches_a_doubled_block_and_a_swapped_output():
    with pytest.raises(budget.BudgetError):
        budget.check(budget.budget(values(supply_vi=4.0e-6), BLOCKS))
    with pytest.raises(budget.BudgetError):
        budget.check(budget.budget(values(output_core=-40e-6), BLOCKS))


def test_negative_master_fails():
    with pytest.raises(budget.BudgetError, match="master_ua"):
        budget.check(budget.budget(values(master_in=-0.25e-6, i_vss=13.751e-6), BLOCKS))


# Garbled input

def test_garbled_and_missing_values_fail():
    with pytest.raises(budget.BudgetError, match="printed as"):
        budget.read_values("supply_vi = 2.0e-6x\n", ["supply_vi"])
    with pytest.raises(budget.BudgetError, match="no supply_core"):
        budget.read_values("supply_vi = 2.0e-6\n", ["supply_vi", "supply_core"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(budget.BudgetError, match="never closed"):
        budget.parse_subckts(".subckt nowel_vi PVIN VSS\nIvi PVIN VSS 2u\n")


def test_bench_without_vss_measure_fails():
    with pytest.raises(budget.BudgetError, match="i_vss"):
        budget.hold_window([".control", "tran 5n 9u", "meas tran i_dd avg i(vdd) from=6u to=9u", ".endc"])


def test_command_without_environment_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert budget.main([]) == 1
    assert "no model header" in capsys.readouterr().err
