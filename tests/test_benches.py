import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import pytest
from conftest import KIT, require

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def simulator():
    require("ngspice", kit=True)


# Parameters of the bench header, as signoff sets them
BENCH_PARAMETERS = {"vdd": 1.8, "dropout": 0.2, "iload_ma": 0.0, "load_ratio": 1.5, "ramp_ma_us": 1.0}

# Stand-in macro of tests/cases/nowel_stub.spice
STUB = {"trip_ma": 4.0, "release_pct": 10.0, "delay_us": 0.001, "flag": 1,
        "idd_ua": 12.0, "idd_ua_per_ma": 0.0, "ipd_ua": 0.3, "stall_us": 1000.0,
        "switch_ua": 0.0, "chatter": 0, "supply_per_v": 0.0, "trip_us": 5.5, "bias_tau_us": 0.5}

# Bias nets of the stand-in in power-down, and the names under which the benches print them
STUB_POWERDOWN_V = {"gate_v": 0.011, "ncas_v": 0.022, "pcas_v": -0.033, "ota_v": 0.044, "fold_v": -0.055}


class Run(NamedTuple):
    figures: dict
    log: str
    status: int


def simulate(folder, deck, macro="nowel_stub.spice", cell="nowel", bench=None, root=None, **stub):
    for name in ("bench", "cir"):
        (folder / name).mkdir()
    for name in ("env.inc", "seq_cosim.inc", "short.inc", "iref_replica.inc"):
        shutil.copy(BENCH / name, folder / "bench" / name)
    shutil.copy(CASES / macro, folder / "cir" / f"{cell}.spice")

    # ngspice hands the sequencer path on as "$root/...", relative to the working folder
    if root is not None:
        (folder / "bench" / "$root").symlink_to(root)

    parameters = {**BENCH_PARAMETERS, **(bench or {})}
    parameters.update({f"stub_{name}": value for name, value in {**STUB, **stub}.items()})
    header = (CASES / "gmid_header_tt.spice").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    header += "".join(f".param {name}={value}\n" for name, value in parameters.items())
    (folder / "bench" / deck).parent.mkdir(parents=True, exist_ok=True)
    (folder / "bench" / deck).write_text(header + (BENCH / deck).read_text())

    result = subprocess.run(["ngspice", "-b", deck], cwd=folder / "bench",
                            capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return Run(figures, result.stdout + result.stderr, result.returncode)


@pytest.fixture(scope="session")
def sequencer(tmp_path_factory):
    require("make", "iverilog")
    root = tmp_path_factory.mktemp("sequencer")
    subprocess.run(["make", "-s", "-C", str(ROOT), "seq", f"BUILD={root / 'build'}"],
                   check=True, capture_output=True, text=True)
    return root


def wake_time_us(trip_ma, delay_us, after_flag_us=3.6):
    # The wake bench ramps the load at 1 mA/us from 2.5 mA at 10.5 us and releases PD 3.6 us
    # after FLAG rises (116.6 us for the long hold). FLAG_VALID then rises 17 clock periods
    # (8.5 us) after the first rising clock edge that follows the release, with edges at
    # 0.25 us + k * 0.5 us.
    release = 10.5 + (trip_ma - 2.5) + delay_us + after_flag_us
    edge = 0.25 + 0.5 * math.ceil((release - 0.25) / 0.5)
    return edge - release + 8.5


def measured(log, name):
    """A meas result from the log, printed as 'name   =  value'."""
    values = re.findall(rf"^{name}\s+=\s+(\S+)", log, re.M)
    assert len(values) == 1, name
    return float(values[0])


def assert_powerdown_nodes(log, pvin, sns):
    for name, value in STUB_POWERDOWN_V.items():
        assert measured(log, name) == pytest.approx(value if value > 0 else pvin + value, abs=1e-4), name
    assert measured(log, "sns_v") == pytest.approx(sns, abs=1e-3)


def near(figures, name, expected, tolerance):
    return name in figures and abs(figures[name] - expected) <= tolerance


# Trip and release

@pytest.mark.parametrize("trip_ma, release_pct", [(4.0, 10.0), (6.0, 5.0)])
def test_trip_and_release(tmp_path, trip_ma, release_pct):
    figures = simulate(tmp_path, "trip.sp", trip_ma=trip_ma, release_pct=release_pct).figures

    assert figures["trip_ma"] == pytest.approx(trip_ma, abs=0.1)
    assert figures["release_pct"] == pytest.approx(release_pct, rel=0.2)


def test_trip_inverted_flag(tmp_path):
    figures = simulate(tmp_path, "trip.sp", flag=-1).figures

    assert not near(figures, "trip_ma", 4.0, 0.1)
    assert not near(figures, "release_pct", 10.0, 2.0)


def test_release_single_fall(tmp_path):
    figures = simulate(tmp_path, "release.sp", trip_ma=4.0, release_pct=10.0).figures

    assert figures["falls"] == 1
    assert figures["release_ma"] == pytest.approx(3.6, abs=0.05)
    assert figures["trip_ma"] == pytest.approx(4.0, abs=0.01)
    assert figures["release_pct"] == pytest.approx(10.0, abs=0.3)


def test_release_chatter_counted(tmp_path):
    # about 0.36 us inside the chatter band at 1 mA/us, so three or four extra falls
    figures = simulate(tmp_path, "release.sp", trip_ma=4.0, release_pct=10.0, chatter=1).figures

    assert 3 <= figures["falls"] <= 6
    assert 3.55 < figures["release_ma"] < 3.96


def test_release_flag_never_rising_gives_no_figure(tmp_path):
    figures = simulate(tmp_path, "release.sp", flag=0).figures

    assert "falls" not in figures


# Trip against the ramp rate

def test_trip_ramp_adds_the_lag(tmp_path):
    # 100 ns more lag in FLAG moves the trip by 1 mA at 10 mA/us and by 0.01 mA at 0.1 mA/us.
    # The stand-in's pass current trails the load through the host loop, which adds the same
    # to both delays.
    trips = {}
    for ramp_ma_us in (0.1, 10.0):
        for delay_us in (0.05, 0.15):
            folder = tmp_path / f"{ramp_ma_us}_{delay_us}"
            folder.mkdir()
            figures = simulate(folder, "plots/trip_ramp.sp", bench={"ramp_ma_us": ramp_ma_us},
                               delay_us=delay_us).figures
            assert figures["ramp_ma_us"] == pytest.approx(ramp_ma_us, rel=1e-6)
            trips[ramp_ma_us, delay_us] = figures["trip_ma"]

    assert trips[10.0, 0.15] - trips[10.0, 0.05] == pytest.approx(1.0, abs=0.02)
    assert trips[0.1, 0.15] - trips[0.1, 0.05] == pytest.approx(0.01, abs=0.002)
    assert trips[0.1, 0.05] == pytest.approx(4.005, abs=0.005)


# Core current ratio

def test_core_ratio(tmp_path):
    # The stand-in core raises FLAG at 5.5 us, when the ramp is at 5.0 mA
    figures = simulate(tmp_path, "core.sp", macro="nowel_core_stub.spice", cell="nowel_core").figures

    assert figures["i_trip"] == pytest.approx(5.0e-3, abs=0.01e-3)
    assert figures["ratio"] == pytest.approx(figures["i_trip"] / figures["i_in"], rel=1e-3)
    assert figures["ratio"] == pytest.approx(5000, rel=0.05)


def test_core_flag_never_rising_gives_no_ratio(tmp_path):
    figures = simulate(tmp_path, "core.sp", macro="nowel_core_stub.spice", cell="nowel_core",
                       trip_us=100.0).figures

    assert "ratio" not in figures


# Ripple on PV_IN

@pytest.mark.parametrize("supply_per_v", [0.2, -0.2])
def test_ripple_worst_phase(tmp_path, supply_per_v):
    # The stand-in trip moves 0.2 % per 10 mV of PV_IN, so 50 mV of ripple amplitude shifts it
    # by up to 1 %. Either sign must give the largest of the four phases.
    run = simulate(tmp_path, "ripple.sp", supply_per_v=supply_per_v)
    phases = [float(value) for value in re.findall(r"^shift_pct_phase_\d+ = (\S+)$", run.log, re.M)]

    assert len(phases) == 4
    assert run.figures["shift_pct"] == pytest.approx(max(phases), rel=1e-6)
    assert 0.3 < run.figures["shift_pct"] < 1.2


def test_ripple_without_supply_sensitivity(tmp_path):
    figures = simulate(tmp_path, "ripple.sp").figures

    assert figures["shift_pct"] < 0.15


# Short at OUT

def test_short_flag_delay(tmp_path):
    # With 2.5 mA drawn before the short, the stub current steps past its trip as OUT falls,
    # so FLAG rises after the stub's own delay alone.
    figures = simulate(tmp_path, "short.sp", bench={"iload_ma": 2.5}, delay_us=0.5).figures

    assert figures["flag_us"] == pytest.approx(0.5, abs=0.02)
    assert figures["flag_before"] < 0.1


def test_short_inverted_flag(tmp_path):
    figures = simulate(tmp_path, "short.sp", bench={"iload_ma": 2.5}, delay_us=0.5, flag=-1).figures

    assert not near(figures, "flag_us", 0.5, 0.1)


# Supply current

def test_quiet_supply_current(tmp_path):
    # The stub draws 12 uA plus 2 uA per mA delivered, so the hold at 95 % of the trip
    # reads 12 + 2 * 0.95 * 4 = 19.6 uA, and a hold at any other load reads otherwise.
    figures = simulate(tmp_path, "quiet.sp", idd_ua=12.0, idd_ua_per_ma=2.0).figures

    assert figures["trip_ma"] == pytest.approx(4.0, abs=0.1)
    assert figures["idd_ua"] == pytest.approx(12.0 + 2.0 * 0.95 * figures["trip_ma"], abs=0.2)
    assert figures["flag_max"] < 0.1


def test_powerdown_current(tmp_path):
    # 0.3 uA into VSS and 0.1 uA through the SNS resistor switch into OUT
    figures = simulate(tmp_path, "powerdown.sp", idd_ua=12.0, ipd_ua=0.3, switch_ua=0.1).figures

    assert figures["ipd_ua"] == pytest.approx(0.4, abs=0.01)


def test_powerdown_stopped_transient_fails(tmp_path):
    # ngspice still prints ipd_ua, averaged over the part of the window that it reached,
    # so the stop shows in the exit status and the log alone.
    run = simulate(tmp_path, "powerdown.sp", stall_us=6.0)

    assert "Timestep too small" in run.log
    assert run.status != 0


# Missing or broken macro

@pytest.mark.parametrize("deck, bench, names", [
    ("trip.sp", {}, ["trip_ma", "release_pct"]),
    ("short.sp", {"iload_ma": 2.5}, ["flag_us"]),
    ("quiet.sp", {}, ["trip_ma", "idd_ua"]),
])
def test_flag_never_rising_gives_no_figure(tmp_path, deck, bench, names):
    figures = simulate(tmp_path, deck, bench=bench, flag=0).figures

    for name in names:
        assert name not in figures


@pytest.mark.parametrize("deck", ["trip.sp", "short.sp", "quiet.sp", "powerdown.sp", "release.sp", "ripple.sp",
                                  "startup.sp"])
def test_missing_macro_fails(tmp_path, deck):
    run = simulate(tmp_path, deck, macro="nowel_empty.spice")

    assert "unknown subckt" in run.log
    assert run.figures == {}


# Start-up after a long power-down

@pytest.fixture(scope="module")
def startup_runs(tmp_path_factory):
    return {tau: simulate(tmp_path_factory.mktemp("startup"), "startup.sp", bias_tau_us=tau)
            for tau in (0.25, 0.5)}


def test_startup_settling_follows_the_bias(startup_runs):
    # Every stand-in bias net settles with the same time constant, so twice the time constant
    # gives twice the settling time, less the 1 ns that PD takes to cross half PV_IN
    short, long = (startup_runs[tau].figures["settle_us"] for tau in (0.25, 0.5))

    assert 1.0 < short < 3.0
    assert long == pytest.approx(2 * short - 0.001, rel=2e-3)
    assert startup_runs[0.25].figures["iref_ua"] == pytest.approx(startup_runs[0.5].figures["iref_ua"], rel=1e-4)


def test_startup_nodes_at_the_release(startup_runs):
    # The start-up bench holds 0.4 V of dropout, so SNS sits at OUT, 1.4 V
    assert_powerdown_nodes(startup_runs[0.5].log, 1.8, 1.4)


# Wake from power-down

@pytest.mark.parametrize("trip_ma, load_ratio", [(4.0, 0.5), (4.3, 1.5)])
def test_wake_time(tmp_path, sequencer, trip_ma, load_ratio):
    figures = simulate(tmp_path, "wake.sp", bench={"load_ratio": load_ratio}, root=sequencer,
                       trip_ma=trip_ma).figures

    assert figures["valid_us"] == pytest.approx(wake_time_us(trip_ma, STUB["delay_us"]), abs=0.02)
    assert figures["wrong_flags"] == 0


@pytest.fixture(scope="module")
def wake_long(tmp_path_factory, sequencer):
    return simulate(tmp_path_factory.mktemp("wake_long"), "wake.sp", bench={"load_ratio": 0.96},
                    root=sequencer)


def test_wake_long_hold_times_both_wakes(wake_long):
    figures = wake_long.figures

    assert figures["hold_us"] == 100
    assert figures["short_valid_us"] == pytest.approx(wake_time_us(4.0, STUB["delay_us"]), abs=0.02)
    assert figures["long_valid_us"] == pytest.approx(wake_time_us(4.0, STUB["delay_us"], 116.6), abs=0.02)
    assert figures["valid_us"] == max(figures["short_valid_us"], figures["long_valid_us"])
    assert figures["wrong_flags"] == 0


def test_wake_long_hold_nodes_at_the_release(wake_long):
    # OUT, and with it SNS, sits 0.2 V below PV_IN
    assert_powerdown_nodes(wake_long.log, 1.8, 1.6)


def test_wake_short_hold_at_the_other_loads(tmp_path, sequencer):
    figures = simulate(tmp_path, "wake.sp", bench={"load_ratio": 0.5}, root=sequencer).figures

    assert figures["hold_us"] == 0
    assert "long_valid_us" not in figures


def test_wake_long_hold_counts_both_wakes(tmp_path, sequencer):
    # The inverted flag is high whenever FLAG_VALID is. FLAG trips at the ramp's start, 10.5 us,
    # so the first window runs from the first FLAG_VALID rise to the second PD rise 13 us after
    # the first release, and the second from the last FLAG_VALID rise to the end at 143 us.
    figures = simulate(tmp_path, "wake.sp", bench={"load_ratio": 0.96}, root=sequencer, flag=-1).figures
    first = 13 - figures["short_valid_us"]
    second = 143 - (10.5 + STUB["delay_us"] + 116.6) - figures["long_valid_us"]

    assert figures["wrong_flags"] == pytest.approx((first + second) / 0.005, abs=5)


def test_wake_late_flag_counted(tmp_path, sequencer):
    # FLAG follows FLAG_VALID 100 ns late, which is 20 samples of 5 ns
    figures = simulate(tmp_path, "wake.sp", bench={"load_ratio": 1.5}, root=sequencer,
                       delay_us=0.1).figures

    assert figures["wrong_flags"] == pytest.approx(20, abs=2)


def test_wake_inverted_flag(tmp_path, sequencer):
    figures = simulate(tmp_path, "wake.sp", bench={"load_ratio": 0.5}, root=sequencer, flag=-1).figures

    assert figures["wrong_flags"] > 100


@pytest.fixture(scope="module")
def wake_without_flag(tmp_path_factory, sequencer):
    return simulate(tmp_path_factory.mktemp("wake"), "wake.sp", bench={"load_ratio": 1.5},
                    root=sequencer, flag=0).figures


def test_wake_flag_never_rising_gives_no_wake_time(wake_without_flag):
    assert "valid_us" not in wake_without_flag


def test_wake_flag_never_rising_gives_no_sample_count(wake_without_flag):
    assert "wrong_flags" not in wake_without_flag
