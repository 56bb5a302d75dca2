import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots as plots  # noqa: E402
from datasheet_plots import InputError  # noqa: E402

CORNERS = {"tt": 27.0, "ss_hot": 125.0, "ff_cold": -40.0}
TRIP_COLUMNS = ["load_ma", "v(flag)", "sense_mv", "v(pvin)"]
WAKE_COLUMNS = ["v(pd)", "v(flag_valid)", "v(flag)", "load_ma", "v(pvin)"]
PLOTS = ["datasheet_trip_corners.png", "datasheet_hysteresis.png", "datasheet_wake.png",
         "datasheet_mismatch.png"]


def make_trip_runs(folder, name, nominal, samples):
    runs = folder / "spec" / "trip"
    for sample, trip in [(None, nominal), *enumerate(samples, start=1)]:
        run = runs / (name if sample is None else f"{name}_sample_{sample}")
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"i_trip = {trip / 1000:e}\ntrip_ma = {trip:.10e}\n")


def make_wave_run(folder, bench, name, case, filename):
    run = folder / "spec" / bench / name
    run.mkdir(parents=True)
    shutil.copy(CASES / case, run / filename)
    points = len((CASES / case).read_text().splitlines()) - 1
    (run / "run.log").write_text(f"No. of Data Rows : {points}\npoints = {points:.10e}\n")


NOMINAL_TRIPS = {"tt": 4.8, "ss_hot": 4.1, "ss_cold": 4.5, "ff_cold": 5.6, "ff_hot": 5.2}


def make_inputs(folder, skip=()):
    """A complete set of plot inputs, less the runs named in skip."""
    def trips(where, name, nominal):
        if name not in skip:
            make_trip_runs(folder / where, name, nominal, [nominal - 0.1, nominal, nominal + 0.2])

    for corner, nominal in NOMINAL_TRIPS.items():
        for dropout in ("0.2", "0.6"):
            trips("corners", f"{corner}_dropout_{dropout}", nominal)
            if corner == "tt":
                trips("temperatures", f"tt_dropout_{dropout}_temp_-40.0", nominal + 0.2)
                trips("temperatures", f"tt_dropout_{dropout}_temp_125.0", nominal - 0.2)
            if corner in ("ff_cold", "ss_cold"):
                trips("mc", f"{corner}_dropout_{dropout}", nominal)
        if corner in ("tt", "ss_hot", "ff_cold") and f"{corner}_dropout_0.6" not in skip:
            make_wave_run(folder / "trip_wave", "trip_wave", f"{corner}_dropout_0.6", "datasheet_trip_wave.dat",
                          "trip_wave.dat")
    make_wave_run(folder / "wake_wave", "wake_wave", "tt_dropout_0.2", "datasheet_wake_wave.dat", "wake_wave.dat")


def arguments(folder, out):
    return ["--corners", str(folder / "corners"), "--temperatures", str(folder / "temperatures"),
            "--hysteresis", str(folder / "trip_wave"), "--wake", str(folder / "wake_wave"),
            "--mismatch", str(folder / "mc"), "--out", str(out)]


# Logs and run names

def test_figure_from_log():
    assert plots.read_figure(CASES / "datasheet_trip_run.log", "trip_ma") == pytest.approx(5.860124, abs=1e-9)
    assert plots.read_figure(CASES / "datasheet_trip_run.log", "i_trip") == pytest.approx(5.860124e-3)


@pytest.mark.parametrize("case", ["datasheet_trip_failed.log", "datasheet_trip_garbled.log", "missing.log"])
def test_failed_or_garbled_log_fails(case):
    with pytest.raises(InputError):
        plots.read_figure(CASES / case, "trip_ma")


def test_run_names():
    assert plots.parse_run_name("ss_hot_dropout_0.6") == ("ss_hot", {"dropout": 0.6}, None)
    assert plots.parse_run_name("tt_dropout_0.2_temp_-40.0_sample_17") == ("tt", {"dropout": 0.2, "temp": -40.0}, 17)
    with pytest.raises(InputError):
        plots.parse_run_name("tt dropout=0.2")


# Mismatch spread

def test_three_sigma_of_small_set():
    statistics = plots.spread([4.0, 5.0, 6.0, 5.0])
    # sample sigma: sqrt(2 / 3)
    assert statistics.mean == pytest.approx(5.0)
    assert statistics.sigma == pytest.approx(0.816497, rel=1e-6)
    assert statistics.low == pytest.approx(2.550510, rel=1e-6)
    assert statistics.high == pytest.approx(7.449490, rel=1e-6)


def test_one_sample_has_no_sigma():
    with pytest.raises(InputError):
        plots.spread([5.0])


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_condition_either_order(reverse):
    # 3-sigma ends 3.45 to 4.35 (0.20 above the lower limit) and 5.40 to 6.60 (0.15 below the upper)
    near_low = plots.Condition(3.9, {1: 3.75, 2: 3.9, 3: 4.05})
    near_high = plots.Condition(6.0, {1: 5.8, 2: 6.0, 3: 6.2})
    items = [(("ss_hot", 125.0, 0.2), near_low), (("ff_cold", -40.0, 0.2), near_high)]
    conditions = dict(reversed(items) if reverse else items)
    assert plots.worst_condition(conditions, (3.25, 6.75)) == ("ff_cold", -40.0, 0.2)
    assert plots.worst_condition(conditions, (3.5, 6.75)) == ("ss_hot", 125.0, 0.2)


def test_trip_runs_by_condition(tmp_path):
    make_trip_runs(tmp_path, "tt_dropout_0.2", 4.8, [4.7, 4.9])
    make_trip_runs(tmp_path, "tt_dropout_0.2_temp_125.0", 4.5, [4.4, 4.6])
    conditions = plots.read_trip_runs(tmp_path, CORNERS)
    assert set(conditions) == {("tt", 27.0, 0.2), ("tt", 125.0, 0.2)}
    assert conditions[("tt", 125.0, 0.2)].nominal == pytest.approx(4.5)
    assert conditions[("tt", 27.0, 0.2)].samples == {1: pytest.approx(4.7), 2: pytest.approx(4.9)}


def test_missing_sample_fails(tmp_path):
    make_trip_runs(tmp_path, "tt_dropout_0.2", 4.8, [4.7, 4.8, 4.9])
    shutil.rmtree(tmp_path / "spec" / "trip" / "tt_dropout_0.2_sample_2")
    with pytest.raises(InputError, match="numbered"):
        plots.read_trip_runs(tmp_path, CORNERS)


def test_garbled_sample_fails(tmp_path):
    make_trip_runs(tmp_path, "tt_dropout_0.2", 4.8, [4.7, 4.8, 4.9])
    shutil.copy(CASES / "datasheet_trip_garbled.log", tmp_path / "spec" / "trip" / "tt_dropout_0.2_sample_3" / "run.log")
    with pytest.raises(InputError, match="not a number"):
        plots.read_trip_runs(tmp_path, CORNERS)


def test_no_runs_fails(tmp_path):
    with pytest.raises(InputError):
        plots.read_trip_runs(tmp_path, CORNERS)


# Waveforms

def test_trip_and_release_from_waveform():
    wave = plots.read_waveform(CASES / "datasheet_trip_wave.dat", TRIP_COLUMNS, points=7)
    trip, release = plots.trip_and_release(wave)
    assert trip == pytest.approx(5.0, abs=1e-9)
    assert release == pytest.approx(4.5, abs=1e-9)


def test_wake_edges_skip_flag_before_release():
    wave = plots.read_waveform(CASES / "datasheet_wake_wave.dat", WAKE_COLUMNS, points=10)
    edges = plots.wake_edges(wave)
    assert edges["pd"] == pytest.approx(2.0e-6)
    assert edges["valid"] - edges["pd"] == pytest.approx(8.75e-6)
    assert edges["flag"] == pytest.approx(10.85e-6)


def test_flag_that_never_trips_fails():
    wave = plots.read_waveform(CASES / "datasheet_trip_wave.dat", TRIP_COLUMNS)
    wave["v(flag)"] = wave["v(flag)"] * 0
    with pytest.raises(InputError, match="never rose"):
        plots.trip_and_release(wave)


def test_garbled_waveform_fails():
    with pytest.raises(InputError, match="not a number"):
        plots.read_waveform(CASES / "datasheet_trip_wave_garbled.dat", TRIP_COLUMNS)


def test_truncated_waveform_fails():
    with pytest.raises(InputError, match="7 points where the run printed 8"):
        plots.read_waveform(CASES / "datasheet_trip_wave.dat", TRIP_COLUMNS, points=8)


def test_missing_vector_fails():
    with pytest.raises(InputError, match="no vector v"):
        plots.read_waveform(CASES / "datasheet_trip_wave.dat", [*TRIP_COLUMNS, "v(flag_valid)"])


# Whole script

def test_plots_written(tmp_path):
    make_inputs(tmp_path)
    assert plots.main(arguments(tmp_path, tmp_path / "doc")) == 0
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == sorted(PLOTS)


def test_missing_input_writes_nothing(tmp_path, capsys):
    make_inputs(tmp_path)
    (tmp_path / "wake_wave" / "spec" / "wake_wave" / "tt_dropout_0.2" / "wake_wave.dat").unlink()
    assert plots.main(arguments(tmp_path, tmp_path / "doc")) == 1
    assert "wake_wave.dat: no waveform" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("skip", ["ss_cold_dropout_0.6", "tt_dropout_0.2_temp_125.0", "ff_cold_dropout_0.2"])
def test_missing_condition_writes_nothing(tmp_path, capsys, skip):
    make_inputs(tmp_path, skip=(skip,))
    out = tmp_path / "doc"
    assert plots.main(arguments(tmp_path, out)) == 1
    assert "no runs at" in capsys.readouterr().err
    assert not out.exists() or not list(out.iterdir())
