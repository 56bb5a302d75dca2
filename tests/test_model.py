import math
import os
import sys
from pathlib import Path

import pytest
from conftest import require

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = CASES / "model_cells.spice"
sys.path.insert(0, str(ROOT / "model"))

import nowel_model as model  # noqa: E402


def terms(**changes):
    values = dict(ladder_ohm=500e3, vref=0.5, vi_offset=2e-3, fold_ratio=0.99, mirror_ratio=5.0,
                  pass_to_sense=1000.0, comp_offset=3e-3, sensitivity=200.0, ramp=1e3, lag=60e-9)
    values.update(changes)
    return model.Terms(**values)


# Terms with a known answer

def test_trip_from_its_terms():
    # I_IN = 0.99 x 0.502 V / 500 kohm, I_REF = 5 I_IN, balance = 1000 I_REF,
    # offset 3 mV over 200 V/A, lag 60 ns at 1 mA/us
    trip = terms()
    assert trip.i_in == pytest.approx(0.993960e-6, rel=1e-9)
    assert trip.i_ref == pytest.approx(4.96980e-6, rel=1e-9)
    assert trip.balance == pytest.approx(4.96980e-3, rel=1e-9)
    assert trip.offset_shift == pytest.approx(15e-6, rel=1e-9)
    assert trip.lag_shift == pytest.approx(60e-6, rel=1e-9)
    assert trip.trip == pytest.approx(5.04480e-3, rel=1e-9)


@pytest.mark.parametrize("change, trip_ma", [
    ({"vi_offset": -2e-3}, 5.005200),     # V/I offset of the other sign
    ({"ladder_ohm": 1000e3}, 2.559900),   # ladder twice as long
    ({"mirror_ratio": 10.0}, 10.014600),  # mirror ratio doubled
    ({"comp_offset": -3e-3}, 5.014800),   # comparator offset of the other sign
    ({"sensitivity": 400.0}, 5.037300),   # dV/dI doubled halves the offset's shift
    ({"lag": 120e-9}, 5.104800),          # lag doubled
])
def test_each_term_moves_the_trip(change, trip_ma):
    assert terms(**change).trip * 1e3 == pytest.approx(trip_ma, abs=1e-6)


def test_trip_sigma_in_quadrature():
    # (1 %, 0.5 %, 2 %) of 5 mA is 114.56 uA, and 6 mV over 200 V/A is 30 uA
    spread = model.Spread(vi=0.01, mirror=0.005, sense=0.02, comp_offset=6e-3)
    sigma = model.trip_sigma(terms(fold_ratio=1.0, vi_offset=0.0), spread)
    assert sigma == pytest.approx(math.hypot(5e-3 * math.sqrt(5.25e-4), 30e-6), rel=1e-9)
    assert sigma == pytest.approx(118.43e-6, rel=1e-4)


def test_mirror_sense_and_pair_sigmas():
    assert model.mirror_sigma(0.02, 13, 65) == pytest.approx(0.02 * math.sqrt(6 / 65), rel=1e-12)
    assert model.sense_sigma(0.02, 1000) == pytest.approx(0.02 * math.sqrt(1.001), rel=1e-12)
    # the load's share is scaled by gm_load / gm_pair, here 0.5
    assert model.pair_offset_sigma(4e-3, 6e-3, 20e-6, 10e-6) == pytest.approx(math.sqrt(2) * 5e-3, rel=1e-12)


def test_relative_sigma():
    assert model.relative_sigma([0.9, 1.0, 1.1]) == pytest.approx(0.1, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.relative_sigma([1.0])


# Worst dropout

@pytest.mark.parametrize("models, worst", [
    ({0.2: 5.00, 0.6: 5.10}, (2.0, 0.6)),
    ({0.2: 5.10, 0.6: 5.00}, (2.0, 0.2)),
    ({0.2: 4.90, 0.6: 5.05}, (2.0, 0.2)),
])
def test_agreement_takes_the_worse_dropout(models, worst):
    error, dropout = model.agreement(models, {0.2: 5.0, 0.6: 5.0})
    assert (round(error, 9), dropout) == worst


def test_agreement_in_both_orders_of_the_transistors():
    assert model.agreement({0.2: 5.0, 0.6: 5.0}, {0.2: 4.0, 0.6: 5.0})[1] == 0.2
    assert model.agreement({0.2: 5.0, 0.6: 5.0}, {0.2: 5.0, 0.6: 4.0})[1] == 0.6


@pytest.mark.parametrize("models, transistors", [
    ({0.2: 5.0}, {0.2: 5.0, 0.6: 5.0}),
    ({}, {}),
    ({0.2: 5.0}, {0.2: 0.0}),
    ({0.2: 5.0}, {0.2: -4.8}),
])
def test_agreement_refuses_missing_or_impossible_trips(models, transistors):
    with pytest.raises(model.ModelError):
        model.agreement(models, transistors)


# Logs

def test_figures_from_a_trip_log():
    figures = model.read_figures((CASES / "model_trip.log").read_text(), ("trip_ma", "i_trip"))
    assert figures == {"trip_ma": pytest.approx(4.835194), "i_trip": pytest.approx(4.835194e-3)}


def test_missing_measure_fails():
    text = (CASES / "model_trip_missing.log").read_text()
    with pytest.raises(model.ModelError, match="failed"):
        model.check_log(text, "trip")
    with pytest.raises(model.ModelError, match="no value for trip_ma"):
        model.read_figures(text, ("trip_ma",))


def test_garbled_number_fails():
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_figures((CASES / "model_trip_garbled.log").read_text(), ("trip_ma",))


def test_ngspice_error_fails():
    with pytest.raises(model.ModelError, match="valid modelname"):
        model.check_log((CASES / "gmid_ngspice_error.log").read_text(), "gm/ID")


def test_repeats_must_agree():
    assert model.read_figures("i_in = 1e-06 from= 2e-06\ni_in = 1.0e-06\n", ("i_in",)) == {"i_in": 1e-6}
    with pytest.raises(model.ModelError, match="printed as"):
        model.read_figures("i_in = 1e-06\ni_in = 2e-06\n", ("i_in",))


def test_ramp_of_the_trip_bench():
    points = model.pwl_points(model.TRIP_BENCH.read_text())
    assert model.ramp_at(points, 5e-3) == pytest.approx(1e3, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.ramp_at(points, 8e-3)
    with pytest.raises(model.ModelError):
        model.pwl_points("Iload load 0 2.5m\n")


# Netlists

def test_ladder_from_the_vi_converter():
    ladder = model.ladder_subckt(CELLS)
    assert [device.name for device in ladder] == ["XRL1", "XRL2", "XRG"]


def test_open_ladder_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(line for line in CELLS.read_text().splitlines(True)
                               if not line.startswith("XRL2 ")))
    with pytest.raises(model.ModelError, match="does not join"):
        model.ladder_subckt(netlist)


def test_core_parts_by_their_nets():
    parts = model.core_parts(CELLS)
    assert parts.sense.name == "X0"
    assert (parts.mirror_inputs, parts.mirror_outputs, parts.tail_units) == (3, 4, 3)
    assert [device.name for device in parts.pair] == ["X12", "X13"]
    assert [device.name for device in parts.load] == ["X16", "X17"]


def test_unequal_mirror_units_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS.read_text().replace("X3 xmirror_dbi IIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 "
                                                 "pd=4.58 as=0.58 ps=4.58 w=2 l=8",
                                                 "X3 xmirror_dbi IIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 "
                                                 "pd=4.58 as=0.58 ps=4.58 w=1 l=8"))
    with pytest.raises(model.ModelError, match="differ in size"):
        model.core_parts(netlist)


def test_probe_top_opens_the_mirror_input():
    top = model.probe_top(CELLS)
    assert any(line.startswith("XVI ") and " iref_vi " in line for line in top)
    assert "Viin iref_vi iref 0" in top
    assert not any(line.startswith("XCORE ") and "iref_vi" in line for line in top)


# Noise

def test_noise_groups_sum_in_power():
    groups, total = model.noise_by_group((CASES / "model_noise.log").read_text(), model.core_groups(CELLS))
    assert total == pytest.approx(0.04331282)
    assert groups["sense"] == pytest.approx(0.03)
    assert groups["mirror"] == pytest.approx(0.024)
    assert groups["ladder"] == pytest.approx(0.016)
    assert groups["bench"] == pytest.approx(0.012)
    assert groups["dummy"] == 0


def test_core_noise_groups():
    groups = model.core_groups(CELLS)
    assert [groups[name] for name in ("x0", "x1", "x2", "x9", "x10", "x11", "x12", "x21", "x22")] == \
        ["sense", "pass", "mirror", "dummy", "mirror", "mirror", "comparator", "sns_resistor", "sns_resistor"]


def test_noise_without_total_fails():
    text = "".join(line for line in (CASES / "model_noise.log").read_text().splitlines(True)
                   if not line.startswith("onoise_total ="))
    with pytest.raises(model.ModelError, match="no onoise_total"):
        model.noise_by_group(text, model.core_groups(CELLS))


def test_garbled_noise_fails():
    text = (CASES / "model_noise.log").read_text().replace("= 4.331282e-02", "= 4.33l282e-02")
    with pytest.raises(model.ModelError, match="not a number"):
        model.noise_by_group(text, model.core_groups(CELLS))


def test_load_noise():
    # 44 mV at a gain of 44 is 1 mV at the comparator input, over 0.2 mV/uA
    assert model.load_noise(44e-3, 44.0, 200.0) == pytest.approx(5e-6, rel=1e-12)


# Headers

def test_mismatch_header():
    header = (CASES / "gmid_header_tt.spice").read_text() + ".option seed=3\n"
    switched = model.mismatch_header(header)
    assert ".param MC_MM_SWITCH=1\n" in switched and "MC_MM_SWITCH=0" not in switched
    assert f".option seed={model.MISMATCH_SEED}\n" in switched


def test_header_without_seed_fails():
    with pytest.raises(model.ModelError, match="seed"):
        model.mismatch_header((CASES / "gmid_header_tt.spice").read_text())


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# The ladder in ngspice

def test_ladder_deck_at_tt(tmp_path):
    require("ngspice", kit=True)
    header = tmp_path / "header.spice"
    header.write_text((CASES / "gmid_header_tt.spice").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    run = model.Run(header, ROOT / "cir" / "nowel_vi.spice", tmp_path, "tt", 1.8, 27.0)
    (tmp_path / ".spiceinit").write_text(model.SPICEINIT)
    resistance, figures = model.ladder_figures(run, model.ladder_subckt(run.netlist))

    # 525.4 kohm at tt and 27 C; both poly resistors rise with temperature
    assert resistance == pytest.approx(525.4e3, rel=2e-3)
    assert figures["ladder_kohm_27c"] == pytest.approx(resistance / 1e3, rel=1e-6)
    assert figures["ladder_kohm_m40c"] < figures["ladder_kohm_27c"] < figures["ladder_kohm_125c"]
    assert figures["resistor_noise_ratio"] == pytest.approx(1.0, abs=0.05)
