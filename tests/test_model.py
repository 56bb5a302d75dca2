import math
import os
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from conftest import require

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = CASES / "model_cells.spice"
sys.path.insert(0, str(ROOT / "model"))

import nowel_model as model  # noqa: E402


def terms(**changes):
    values = dict(ladder_ohm=500e3, vref=0.5, vi_offset=2e-3, fold_ratio=0.99, mirror_ratio=5.0,
                  pass_to_sense=1000.0, comp_offset=3e-3, conductance=5e-6, capacitance=150e-15,
                  comp_delay=30e-9, ramp=1e3)
    values.update(changes)
    return model.Terms(**values)


def assert_terms(found, rel, **expected):
    for name, value in expected.items():
        assert getattr(found, name) == pytest.approx(value, rel=rel), name


# Terms with a known answer

def test_trip_from_its_terms():
    # I_IN = 0.99 x 0.502 V / 500 kohm, I_REF = 5 I_IN, balance = 1000 I_REF,
    # S = 1 / (1000 x 5 uS) = 200 V/A, offset 3 mV over S, lag 150 fF / 5 uS + 30 ns at 1 mA/us
    assert_terms(terms(), 1e-9, i_in=0.993960e-6, i_ref=4.96980e-6, balance=4.96980e-3, sensitivity=200.0,
                 offset_shift=15e-6, sns_delay=30e-9, lag=60e-9, lag_shift=60e-6, trip=5.04480e-3)


@pytest.mark.parametrize("change, trip_ma", [
    ({"vi_offset": -2e-3}, 5.005200),        # V/I offset of the other sign
    ({"ladder_ohm": 1000e3}, 2.559900),      # ladder twice as long
    ({"mirror_ratio": 10.0}, 10.014600),     # mirror ratio doubled
    ({"pass_to_sense": 500.0}, 2.552400),    # half the ratio doubles S
    ({"comp_offset": -3e-3}, 5.014800),      # comparator offset of the other sign
    ({"conductance": 2.5e-6}, 5.067300),     # half the conductance doubles S and C / G
    ({"capacitance": 300e-15}, 5.074800),    # C_SNS doubled
    ({"comp_delay": 60e-9}, 5.074800),       # comparator delay doubled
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


# Worst picks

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


@pytest.mark.parametrize("noise, worst", [
    ({"noise_ua_rms_0p2": 8.9, "noise_ua_rms_0p6": 5.5}, (8.9, 0.2)),
    ({"noise_ua_rms_0p2": 5.5, "noise_ua_rms_0p6": 8.9}, (8.9, 0.6)),
])
def test_worst_noise_in_both_orders(noise, worst):
    assert model.worst_noise(noise) == worst


# Terms from the stored tt logs

def tt_log(name):
    return (CASES / f"model_tt_{name}.log").read_text()


def tt_inputs():
    """Every block run of one dropout at tt, as the model reads it (0.2 V, extracted core)."""
    return {
        "ladder": model.read_figures(tt_log("ladder"), model.LADDER_FIGURES),
        "vi": model.read_figures(tt_log("vi"), model.VI_FIGURES),
        "coarse": model.read_waveforms(CASES / "model_tt_hold_0p2_coarse.dat", "v-sweep",
                                       model.HOLD_VECTORS, 1.62),
        "switch": model.read_waveforms(CASES / "model_tt_hold_0p2_switch.dat", "v-sweep", model.SWITCH_VECTORS,
                                       model.read_figures(tt_log("hold_0p2"), ("switch_high",))["switch_high"]),
        "ratio": model.read_figures(tt_log("ratio_0p2"), model.RATIO_FIGURES),
        "sweep": model.read_waveforms(CASES / "model_tt_slope_0p2.dat", "v-sweep", model.SLOPE_VECTORS, 1.61),
        "slope": model.read_figures(tt_log("slope_0p2"), model.SLOPE_FIGURES),
        "waves": model.read_waveforms(CASES / "model_tt_comparator_0p2.dat", "time",
                                      model.COMPARATOR_VECTORS, 1.21658593e-06),
    }


def tt_terms(inputs, delay=None):
    ladder_ohm, _ = model.ladder_terms(inputs["ladder"])
    vi = model.vi_terms(inputs["vi"])
    hold = model.hold_terms(inputs["coarse"], inputs["switch"], 1.8)
    ratio = model.ratio_terms(inputs["ratio"])
    slope = model.slope_terms(inputs["sweep"], inputs["slope"])
    if delay is None:
        delay = model.comparator_delay(inputs["waves"], hold["comp_offset"], 1.8, inputs["waves"]["time"][0])
    return model.build_terms(ladder_ohm, vi, hold, ratio, slope, delay, 1e3)


def test_ladder_terms_from_the_tt_log():
    # 510.5387, 525.4665 and 557.5082 kohm at -40, 27 and 125 C
    resistance, figures = model.ladder_terms(tt_inputs()["ladder"])
    assert resistance == pytest.approx(525466.5, rel=1e-9)
    assert figures["ladder_tc_cold_ppm"] == pytest.approx(436.4076, rel=1e-6)
    assert figures["ladder_tc_hot_ppm"] == pytest.approx(622.2207, rel=1e-6)
    assert figures["resistor_noise_ratio"] == pytest.approx(2.936016 / 2.936018, rel=1e-9)


def test_silent_resistor_models_fail():
    figures = dict(tt_inputs()["ladder"], kit_density=1e-9)
    with pytest.raises(model.ModelError, match="silent"):
        model.ladder_terms(figures)


def test_vi_terms_from_the_tt_log():
    # 0.9521884 uA out for 0.9520809 uA in the ladder, fb at 500.2866 mV against VREF at 500 mV
    vi = model.vi_terms(tt_inputs()["vi"])
    assert vi["fold_ratio"] == pytest.approx(1.000112911, rel=1e-9)
    assert vi["vi_offset"] == pytest.approx(0.2866e-3, rel=1e-6)
    assert vi["vref"] == pytest.approx(0.5, rel=1e-12)
    assert vi["ladder_ohm"] == pytest.approx(525466.48, rel=1e-7)
    assert model.ladder_disagreement(525466.5, vi) == pytest.approx(0.0, abs=1e-7)


# R of the ladder at -40, 27 and 125 C from the ladder deck of the same tt run as model_tt_ptat.log
# (commit 05a6df0, thirteen segments and a res_generic_po L 80, extracted core)
PTAT_LADDER_OHM = [665238.0, 684735.0, 726544.0]


def test_ptat_terms_from_the_tt_log():
    # ladder top 126.5586, 151.9807 and 181.1036 mV above VREF at -40, 27 and 125 C
    figures = model.read_figures(tt_log("ptat"), model.PTAT_FIGURES)
    out = model.ptat_terms(figures, PTAT_LADDER_OHM, 0.5)
    assert out["vi_offset_mv_27c"] == pytest.approx(151.9807, rel=1e-6)
    assert out["vi_offset_tc_cold_uv_per_k"] == pytest.approx((151.9807 - 126.5586) / 67 * 1e3, rel=1e-6)
    assert out["vi_offset_tc_hot_uv_per_k"] == pytest.approx((181.1036 - 151.9807) / 98 * 1e3, rel=1e-6)
    typical = 0.6519807 / 684735.0
    assert out["i_in_drift_pct_m40c"] == pytest.approx((0.6265586 / 665238.0 / typical - 1) * 100, rel=1e-6)
    assert out["i_in_drift_pct_125c"] == pytest.approx((0.6811036 / 726544.0 / typical - 1) * 100, rel=1e-6)
    assert "i_in_drift_pct_27c" not in out


def test_ptat_offset_of_the_other_sign_drifts_far():
    figures = {name: -value for name, value in model.read_figures(tt_log("ptat"), model.PTAT_FIGURES).items()}
    out = model.ptat_terms(figures, PTAT_LADDER_OHM, 0.5)
    assert out["i_in_drift_pct_125c"] < -10
    assert out["vi_offset_tc_hot_uv_per_k"] < 0


@pytest.mark.parametrize("ladder", [PTAT_LADDER_OHM[:2], [665238.0, 0.0, 726544.0]])
def test_ptat_refuses_a_ladder_without_every_temperature(ladder):
    figures = model.read_figures(tt_log("ptat"), model.PTAT_FIGURES)
    with pytest.raises(model.ModelError, match="temperatures"):
        model.ptat_terms(figures, ladder, 0.5)


def test_ptat_log_without_a_temperature_fails():
    text = tt_log("ptat").replace("vi_offset_t2", "vi_offset_tx")
    with pytest.raises(model.ModelError):
        model.read_figures(text, model.PTAT_FIGURES)


def test_hold_terms_from_the_tt_log():
    # I_REF between diff = -1.0011 mV (5.001134 uA) and +0.9901 mV (5.009858 uA);
    # FLAG_RAW passes 0.9 V between 1.58752 mV (8.2 mV) and 1.78664 mV (1.7765 V)
    inputs = tt_inputs()
    hold = model.hold_terms(inputs["coarse"], inputs["switch"], 1.8)
    assert hold["i_ref_core"] == pytest.approx(5.0055196e-6, rel=1e-7)
    assert hold["i_in_core"] == pytest.approx(1.00004813e-6, rel=1e-9)
    assert hold["mirror_ratio"] == pytest.approx(5.0052787, rel=1e-7)
    assert hold["conductance_off"] == pytest.approx(4.381079e-6, rel=1e-6)
    assert hold["comp_offset"] == pytest.approx(1.6879407e-3, rel=1e-7)
    assert hold["v_gate"] == pytest.approx(0.556252056, rel=1e-9)


def test_ratio_terms_from_the_tt_log():
    # 4.765970 mA of load with 4.761029 uA of it from the sense unit
    ratio = model.ratio_terms(tt_inputs()["ratio"])
    assert ratio["pass_to_sense"] == pytest.approx(1000.0378, rel=1e-7)


def test_slope_terms_from_the_tt_log():
    # i(vprobe) from -8.8929 nA at -1.6096 mV to 1.8649 nA at 0.3796 mV
    inputs = tt_inputs()
    slope = model.slope_terms(inputs["sweep"], inputs["slope"])
    assert slope["conductance"] == pytest.approx(5.4079845e-6, rel=1e-7)
    assert slope["capacitance"] == pytest.approx(142.5158e-15, rel=1e-9)
    assert slope["v_out"] == pytest.approx(1.59961852, rel=1e-9)


def test_comparator_delay_from_the_tt_log():
    # SNS - OUT passes 1.68794 mV at 1164.964 ns, FLAG passes 0.9 V at 1195.942 ns
    waves = tt_inputs()["waves"]
    delay = model.comparator_delay(waves, 1.6879407e-3, 1.8, waves["time"][0])
    assert delay == pytest.approx(30.97768e-9, rel=1e-6)


def test_trip_from_the_tt_logs():
    # balance 1000.0378 x 5.0052787 x 0.9521884 uA, offset 1.68794 mV over 184.905 V/A,
    # lag 142.516 fF / 5.40798 uS + 30.978 ns at 1 mA/us
    assert_terms(tt_terms(tt_inputs()), 1e-6, balance=4.7661483e-3, sensitivity=184.90478,
                 offset_shift=9.128702e-6, sns_delay=26.352849e-9, lag=57.33053e-9, trip=4.8326076e-3)


# One input edited at a time

def test_replay_ladder_doubled_halves_the_balance():
    inputs = tt_inputs()
    clean = tt_terms(inputs)
    inputs["ladder"]["ladder_ohm"] *= 2
    edited = tt_terms(inputs)
    assert edited.balance == pytest.approx(clean.balance / 2, rel=1e-12)
    assert edited.trip - clean.trip == pytest.approx(-clean.balance / 2, rel=1e-9)

    # the V/I converter's own ladder stays as it was, which the model must refuse
    with pytest.raises(model.ModelError, match="ladder deck"):
        model.check_ladder(inputs["ladder"]["ladder_ohm"], model.vi_terms(inputs["vi"]))


def test_replay_offset_of_the_other_sign():
    inputs = tt_inputs()
    clean = tt_terms(inputs)
    inputs["switch"]["diff"] = inputs["switch"]["diff"] - 2 * clean.comp_offset
    edited = tt_terms(inputs, delay=clean.comp_delay)
    assert edited.comp_offset == pytest.approx(-clean.comp_offset, rel=1e-9)
    assert edited.trip - clean.trip == pytest.approx(-2 * clean.comp_offset / clean.sensitivity, rel=1e-9)
    assert edited.balance == clean.balance and edited.lag == clean.lag


def test_replay_flag_ahead_of_sns_fails():
    inputs = tt_inputs()
    waves = inputs["waves"]
    waves["v(flag)"] = np.interp(waves["time"] + 40e-9, waves["time"], waves["v(flag)"])
    with pytest.raises(model.ModelError, match="before SNS"):
        tt_terms(inputs)


def test_negative_lag_fails():
    inputs = tt_inputs()
    with pytest.raises(model.ModelError, match="lag"):
        tt_terms(inputs, delay=-40e-9)


def test_replay_mirror_input_doubled_leaves_the_trip():
    # twice the bench current at IIN and at SNS is the same M
    inputs = tt_inputs()
    clean = tt_terms(inputs)
    for name in ("i(vprobe)", "i(viin)"):
        inputs["coarse"][name] = inputs["coarse"][name] * 2
    assert tt_terms(inputs).trip == pytest.approx(clean.trip, rel=1e-12)


# Refused block figures

def test_offset_without_a_switch_fails():
    inputs = tt_inputs()
    inputs["switch"]["v(xcore.xcomp_raw)"] = inputs["switch"]["v(xcore.xcomp_raw)"] * 0 + 0.01
    with pytest.raises(model.SweepError, match="does not rise"):
        model.hold_terms(inputs["coarse"], inputs["switch"], 1.8)


def test_sweep_that_misses_out_fails():
    inputs = tt_inputs()
    inputs["coarse"]["diff"] = inputs["coarse"]["diff"] + 0.05
    with pytest.raises(model.ModelError, match="does not rise through zero"):
        model.hold_terms(inputs["coarse"], inputs["switch"], 1.8)


@pytest.mark.parametrize("change, message", [
    ({"c_sns": -1e-15}, "not capacitive"),
    ({"g_sns": 2 * 5.422413e-06}, "in DC"),
])
def test_slope_refuses_inconsistent_figures(change, message):
    inputs = tt_inputs()
    with pytest.raises(model.ModelError, match=message):
        model.slope_terms(inputs["sweep"], dict(inputs["slope"], **change))


@pytest.mark.parametrize("change", [{"i_sense": 0.0}, {"i_sense": 5e-3}])
def test_ratio_refuses_impossible_currents(change):
    with pytest.raises(model.ModelError, match="sense unit"):
        model.ratio_terms(dict(tt_inputs()["ratio"], **change))


def test_vi_refuses_a_dead_ladder():
    with pytest.raises(model.ModelError, match="ladder"):
        model.vi_terms(dict(tt_inputs()["vi"], i_ladder=0.0))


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


def test_missing_block_figure_fails():
    text = "".join(line for line in tt_log("vi").splitlines(True) if not line.startswith("i_ladder"))
    with pytest.raises(model.ModelError, match="no value for i_ladder"):
        model.read_figures(text, model.VI_FIGURES)


def test_garbled_sweep_fails(tmp_path):
    data = tmp_path / "slope.dat"
    data.write_text((CASES / "model_tt_slope_0p2.dat").read_text().replace("1.86489879e-09", "1.86489879e-O9"))
    with pytest.raises(model.SweepError, match="not a number"):
        model.read_waveforms(data, "v-sweep", model.SLOPE_VECTORS, 1.61)


def test_truncated_sweep_fails(tmp_path):
    data = tmp_path / "slope.dat"
    data.write_text("".join((CASES / "model_tt_slope_0p2.dat").read_text().splitlines(True)[:-1]))
    with pytest.raises(model.SweepError, match="truncated"):
        model.read_waveforms(data, "v-sweep", model.SLOPE_VECTORS, 1.61)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(model.SweepError, match="did not finish"):
        model.read_waveforms(tmp_path / "slope.dat", "v-sweep", model.SLOPE_VECTORS, 1.61)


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


# Netlists and decks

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


def test_vi_deck_meters_the_ladder_and_loads_a_mirror_input():
    deck = model.vi_deck(Path("header.spice"), CELLS, model.core_parts(CELLS)).splitlines()
    assert "XRL1 fb_ladder l1 VSS sky130_fd_pr__res_high_po_0p35 L=51.3" in deck
    assert "Vladder fb fb_ladder 0" in deck
    assert any(line.startswith("XVI ") and line.endswith(" nowel_vi_metered") for line in deck)
    assert not any(line.split()[-1:] in (["nowel_core"], ["nowel_pass"]) for line in deck if line)
    assert "Viin iref diode 0" in deck
    # three input units in the small core, so three diode units
    diode = [line for line in deck if line.startswith("XDIODE_")]
    assert len(diode) == 3 and all(" diode diode 0 0 " in line and " m=" not in line for line in diode)


def test_edited_bench_must_hold_what_it_drops():
    circuit = model.core_circuit(Path("header.spice"), CELLS, 0.2, "* title")
    assert not any(line.startswith("Iload ") for line in model.edited(circuit, ("Iload",), ["* load"]))
    with pytest.raises(model.ModelError, match="no ihost"):
        model.edited(circuit, ("Ihost",), [])


def test_ramp_source():
    # from 30 mV below the 2 mV switch at 0.2 V/us: 150 ns to the switch, then 300 ns more
    source, stop = model.ramp_source(1.8, 0.2, 2e-3, 0.2e6)
    assert source == "PWL(0 1.572 1e-06 1.572 1.45e-06 1.662)"
    assert stop == pytest.approx(1.45e-6, rel=1e-12)


def test_mismatch_deck_biases_the_copies():
    parts = model.core_parts(CELLS)
    point = SimpleNamespace(slope={"v_ctrl": 0.72, "v_out": 1.6},
                            hold={"v_tail": 0.78, "v_gate": 0.556, "v_db13": 0.195})
    text, reads = model.mismatch_deck(Path("header.spice"), CELLS, model.ladder_subckt(CELLS), parts,
                                      {0.2: point, 0.6: point})
    lines = text.splitlines()
    # three tail units of 1 uA, so 1.5 uA a side
    assert "Ipair_0p2_0 pvin cp_0p2_0 1.5u" in lines and "Iload_0p6_0 cl_0p6_0 0 1.5u" in lines
    assert any(line.startswith("XVILOAD0 vi_load0 vi_load0 0 0 ") and line.endswith(" m=3") for line in lines)
    assert "Vmirror_gate mirror_gate 0 0.556" in lines
    assert len(reads["sense_0p2"]) == model.SENSE_COPIES


def test_mismatch_spread_from_a_stored_log():
    # three copies a part: 10 % on I_IN and on a mirror unit, 2 and 3 % on the sense unit,
    # 4 and 6 mV on the pair and load sides with gm 20 and 10 uS
    counts = {"vi": 3, "ladder": 3, "mirror": 3}
    for t in ("0p2", "0p6"):
        counts.update({f"sense_{t}": 3, f"pair_{t}": 3, f"load_{t}": 3, f"gm_pair_{t}": 2, f"gm_load_{t}": 2})
    reads = {name: [None] * count for name, count in counts.items()}
    names = [f"{name}_{index}" for name, count in counts.items() for index in range(count)]
    values = model.read_figures((CASES / "model_mismatch.log").read_text(), names)
    spreads, shared = model.mismatch_spread(values, reads, model.core_parts(CELLS))
    assert shared["vi"] == pytest.approx(0.1, rel=1e-6)
    assert shared["ladder"] == pytest.approx(0.01, rel=1e-6)
    assert shared["mirror_unit"] == pytest.approx(0.1, rel=1e-6)
    assert spreads[0.2].mirror == pytest.approx(0.1 * math.sqrt(1 / 3 + 1 / 4), rel=1e-6)
    assert spreads[0.2].sense == pytest.approx(0.02 * math.sqrt(1.001), rel=1e-6)
    assert spreads[0.6].sense == pytest.approx(0.03 * math.sqrt(1.001), rel=1e-6)
    assert spreads[0.6].comp_offset == pytest.approx(math.sqrt(2) * 5e-3, rel=1e-6)


# Noise

def test_noise_groups_sum_in_power():
    groups, total = model.noise_by_group((CASES / "model_noise.log").read_text(), model.core_groups(CELLS))
    assert total == pytest.approx(0.04331282)
    assert groups["sense"] == pytest.approx(0.03)
    assert groups["mirror"] == pytest.approx(0.024)
    assert groups["ladder"] == pytest.approx(0.016)
    assert groups["bench"] == pytest.approx(0.012)
    assert groups["dummy"] == 0


def test_noise_referred_to_the_load():
    # 30, 24 and 16 mV of detector noise (the bench's 12 mV left out) over a gain of 44 and 200 V/A
    out = model.noise_terms((CASES / "model_noise.log").read_text(), model.core_groups(CELLS), 200.0, "0p2")
    assert out["noise_ua_rms_0p2"] == pytest.approx(math.sqrt(0.03 ** 2 + 0.024 ** 2 + 0.016 ** 2) / 44 / 200 * 1e6,
                                                    rel=1e-6)
    assert out["noise_ua_rms_0p2"] == pytest.approx(4.729239, rel=1e-6)
    assert out["noise_sense_ua_0p2"] == pytest.approx(3.409091, rel=1e-6)
    assert out["noise_bench_ua_0p2"] == pytest.approx(1.363636, rel=1e-6)
    assert out["comparator_gain_0p2"] == 44.0


def test_noise_on_klu_fails():
    text = (CASES / "model_noise.log").read_text().replace("Using SPARSE 1.3", "Using KLU")
    with pytest.raises(model.ModelError, match="sparse"):
        model.noise_terms(text, model.core_groups(CELLS), 200.0, "0p2")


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


# Blocks in ngspice

def tt_run(tmp_path, netlist):
    require("ngspice", kit=True)
    header = tmp_path / "header.spice"
    header.write_text((CASES / "gmid_header_tt.spice").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
                      + ".param vdd=1.8\n")
    (tmp_path / ".spiceinit").write_text(model.SPICEINIT)
    return model.Run(header, netlist, tmp_path, "tt", 1.8, 27.0)


def test_ladder_deck_at_tt(tmp_path):
    run = tt_run(tmp_path, ROOT / "cir" / "nowel_vi.spice")
    resistance, figures = model.ladder_run(run, model.ladder_subckt(run.netlist))

    # 678.0 kohm at tt and 27 C; both poly resistors rise with temperature
    assert resistance == pytest.approx(678.0e3, rel=2e-3)
    assert figures["ladder_kohm_27c"] == pytest.approx(resistance / 1e3, rel=1e-6)
    assert figures["ladder_kohm_m40c"] < figures["ladder_kohm_27c"] < figures["ladder_kohm_125c"]
    assert figures["resistor_noise_ratio"] == pytest.approx(1.0, abs=0.05)


def test_vi_deck_at_tt(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cir" / f"nowel_{cell}.spice").read_text() for cell in ("vi", "bias", "pd")))
    run = tt_run(tmp_path, netlist)
    vi = model.vi_run(run, model.core_parts(CELLS))

    # 0.962 uA from the 678 kohm ladder held 152 mV above VREF by the OTA's 5:1 load,
    # and the fold mirror hands on what the ladder carries
    assert vi["i_in"] == pytest.approx(0.962e-6, rel=2e-3)
    assert vi["fold_ratio"] == pytest.approx(1.0, abs=2e-3)
    assert vi["vi_offset"] == pytest.approx(0.152, abs=3e-3)
    assert vi["ladder_ohm"] == pytest.approx(model.ladder_run(run, model.ladder_subckt(netlist))[0], rel=1e-4)
