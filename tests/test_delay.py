import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import edited_copy, require

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COMPARATOR_CASE = CASES / "delay_comp.spice"
sys.path.insert(0, str(ROOT / "tools"))

import delay  # noqa: E402

VDD = 1.8


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def comparator():
    return delay.read_comparator(COMPARATOR_CASE, COMPARATOR_CASE)


# Synthetic waveforms

def ramp(time, crossing_at, level, low, high, rising, slope=0.5e9):
    """Straight edge between low and high that passes level at crossing_at."""
    if rising:
        points = [(crossing_at - (level - low) / slope, low), (crossing_at + (high - level) / slope, high)]
    else:
        points = [(crossing_at - (high - level) / slope, high), (crossing_at + (level - low) / slope, low)]
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def pulse(time, first, second, level, low, high, rising_first):
    """One edge at first and the opposite edge at second, both through level."""
    out = ramp(time, first, level, low, high, rising_first)
    back = ramp(time, second, level, low, high, not rising_first)
    return np.where(time < (first + second) / 2, out, back)


def exponential_edge(time, start, tau, rising):
    settled = np.clip(time - start, 0, None)
    share = 1 - np.exp(-settled / tau)
    return VDD * share if rising else VDD * (1 - share)


def test_inverter_delay_on_synthetic_edges():
    # The driver output falls at 1.5 ns and rises at 11.5 ns. The inverter output
    # starts its RC edge 0.1 ns after each, so 50 % comes tau ln 2 later.
    time = np.arange(0, delay.INVERTER_STOP_NS * 1e-9 + 1e-13, 1e-12)
    tau_rise, tau_fall = 0.4e-9, 0.1e-9
    driver = pulse(time, 1.5e-9, 11.5e-9, VDD / 2, 0, VDD, rising_first=False)
    output = np.where(time < 6e-9,
                      exponential_edge(time, 1.6e-9, tau_rise, rising=True),
                      VDD - exponential_edge(time, 11.6e-9, tau_fall, rising=True))
    waves = {"time": time, "v(a0)": driver, "v(y0)": output}

    rows = delay.inverter_delays(waves, VDD, [10.0])
    measured = {edge: value for _, edge, value in rows}
    assert measured["rise"] == pytest.approx(0.1 + 0.4 * np.log(2), abs=2e-3)
    assert measured["fall"] == pytest.approx(0.1 + 0.1 * np.log(2), abs=2e-3)


def test_comparator_stage_delays_on_synthetic_edges():
    point = delay.Point(0.6, 30.0, 3.0, 1.0, 2.0, 12.0, True)
    middle = VDD - point.dropout_v
    switch = 1.3
    trip, release = (edge * 1e-9 for edge in delay.COMPARATOR_EDGES_NS)
    time = np.arange(0, delay.COMPARATOR_STOP_NS * 1e-9 + 1e-12, 0.01e-9)

    # trip: SNS at +1 ns, D2 15 ns later, CSOUT 10 ns after that, FLAG_RAW 5 ns after that
    # release: SNS at +1 ns, then 4, 3 and 0.5 ns
    sns_trip, sns_release = trip + 1e-9, release + 1e-9
    waves = {
        "time": time,
        f"v({delay.input_node(0.6, 30.0)})": pulse(time, sns_trip, sns_release, middle,
                                                   middle - 0.03, middle + 0.03, True),
        "v(d2_0)": pulse(time, sns_trip + 15e-9, sns_release + 4e-9, switch, 0.5, 1.7, True),
        "v(csout_0)": pulse(time, sns_trip + 25e-9, sns_release + 7e-9, VDD / 2, 0, VDD, False),
        "v(raw_0)": pulse(time, sns_trip + 30e-9, sns_release + 7.5e-9, VDD / 2, 0, VDD, True),
    }

    rows = delay.comparator_delays(waves, VDD, [point], {1.0: switch}, VDD / 2)
    measured = {timing.edge: timing.stages for timing in rows}
    np.testing.assert_allclose(measured["trip"], (15, 10, 5, 30), atol=1e-3)
    np.testing.assert_allclose(measured["release"], (4, 3, 0.5, 7.5), atol=1e-3)

    # The same edges away from the drawn sizes, with CSOUT stuck high on the trip
    stuck = delay.Point(0.6, 30.0, 3.0, 0.5, 2.0, 50.0, False)
    waves["v(csout_0)"] = np.full_like(time, VDD)
    rows = delay.comparator_delays(waves, VDD, [stuck], {0.5: switch}, VDD / 2)
    assert rows[0].stages is None and "does not fall" in rows[0].note
    assert rows[1].stages is None and "trip before it" in rows[1].note
    with pytest.raises(delay.SweepError, match="trip: does not fall"):
        delay.comparator_delays(waves, VDD, [point], {1.0: switch}, VDD / 2)


def test_crossing_that_never_happens_fails():
    time = np.linspace(0, 1e-6, 101)
    flat = np.full_like(time, 0.2)
    with pytest.raises(delay.SweepError, match="does not rise"):
        delay.crossing(time, flat, 0.9, True, 0, 1e-6)


def test_crossing_already_past_level_fails():
    time = np.linspace(0, 1e-6, 101)
    high = np.full_like(time, 1.5)
    with pytest.raises(delay.SweepError, match="already above"):
        delay.crossing(time, high, 0.9, True, 0, 1e-6)


def test_switching_level_of_a_known_transfer():
    gate = np.arange(0.5, 1.8, 0.001)
    output = VDD / 2 * (1 - np.tanh((gate - 1.234) / 0.02))
    assert delay.switching_level(gate, output, VDD / 2) == pytest.approx(1.234, abs=1e-4)
    with pytest.raises(delay.SweepError, match="does not fall"):
        delay.switching_level(gate, np.full_like(gate, VDD), VDD / 2)


# Worst picks

def test_worst_in_both_orders():
    assert delay.worst([("tt", 1.0), ("ss_hot", 2.0)]) == ("ss_hot", 2.0)
    assert delay.worst([("ss_hot", 2.0), ("tt", 1.0)]) == ("ss_hot", 2.0)
    with pytest.raises(delay.SweepError):
        delay.worst([])


def comparator_table(pair_by_dropout):
    """Drawn-size rows with the given pair delays per dropout."""
    delays = []
    for dropout, pair in pair_by_dropout.items():
        for overdrive in (10.0, 30.0):
            point = delay.Point(dropout, overdrive, 3.0, 1.0, 2.0, 12.0, True)
            for edge in ("trip", "release"):
                stage = 7.0
                delays.append(delay.Timing(point, edge, 1.3, 0.9, (pair, stage, 1.0, pair + stage + 1.0)))
    return delay.comparator_rows(delays)


def inverter_table(rise, fall):
    return delay.inverter_rows([(10.0, "rise", rise), (10.0, "fall", fall)])


def as_read(rows, columns):
    return [dict(zip(columns, [str(value) for value in row])) for row in rows]


@pytest.mark.parametrize("slow, fast", [(0.2, 0.6), (0.6, 0.2)])
def test_drawn_figures_take_the_slower_dropout(slow, fast):
    table = as_read(comparator_table({slow: 30.0, fast: 20.0}), delay.COMPARATOR_COLUMNS)
    inverter = as_read(inverter_table(0.3, 0.2), delay.INVERTER_COLUMNS)
    result = delay.drawn_figures(table, inverter)
    assert result["comp_pair_trip_ns_od10"] == (30.0, f"dropout {slow:g} V")
    assert result["comp_total_release_ns_od30"][0] == pytest.approx(38.0)
    assert result["inverter_rise_ns_10ff"][0] == 0.3
    assert result["inverter_fall_ns_10ff"][0] == 0.2


def write_corner(folder, corner, pair, rise):
    (folder / corner).mkdir(parents=True)
    delay.write_table(folder / corner / f"comparator_{corner}.csv", delay.COMPARATOR_COLUMNS,
                      comparator_table({0.2: pair, 0.6: pair - 1}))
    delay.write_table(folder / corner / f"inverter_{corner}.csv", delay.INVERTER_COLUMNS,
                      inverter_table(rise, 0.1))


def slowest(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split()[1:]


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_command_picks_the_slowest_corner(tmp_path, capsys, order):
    # ss_hot is slower on the pair, tt on the inverter rise
    write_corner(tmp_path, "tt", pair=20.0, rise=0.5)
    write_corner(tmp_path, "ss_hot", pair=40.0, rise=0.4)
    assert delay.main(["worst", str(tmp_path), *order]) == 0
    text = capsys.readouterr().out
    typical, value, corner = slowest(text, "comp_pair_trip_ns_od10")[:3]
    assert float(value) == 40.0 and corner.rstrip(",") == "ss_hot"
    assert float(typical) == (20.0 if order[0] == "tt" else 40.0)
    value, corner = slowest(text, "inverter_rise_ns_10ff")[1:3]
    assert float(value) == 0.5 and corner == "tt"


def test_worst_command_without_a_table_fails(tmp_path, capsys):
    write_corner(tmp_path, "tt", pair=20.0, rise=0.5)
    assert delay.main(["worst", str(tmp_path), "tt", "ss_hot"]) == 1
    assert "no such table" in capsys.readouterr().err


# Schematic

def test_comparator_case_reads_as_drawn():
    parsed = comparator()
    assert parsed.drawn_tail_ua == 3.0
    assert parsed.drawn_sink_ua == 1.0
    assert parsed.d2_load_ff == pytest.approx(2.0)
    assert parsed.csout_load_ff == pytest.approx(12.0)
    assert parsed.devices["inverter_p"].model == "sky130_fd_pr__pfet_01v8"
    assert re.search(r"W=1 L=0\.5", parsed.devices["inverter_p"].parameters)
    assert re.search(r"W=0\.5 L=0\.5", parsed.devices["inverter_n"].parameters)


def test_project_schematic_reads():
    parsed = delay.read_comparator(ROOT / "cir" / "nowel_comp.spice", ROOT / "cir" / "nowel.spice")
    assert parsed.drawn_tail_ua > 0 and parsed.drawn_sink_ua > 0


def edited_case(tmp_path, old, new):
    return edited_copy(COMPARATOR_CASE, tmp_path, old, new)


def test_miswired_device_fails(tmp_path):
    path = edited_case(tmp_path, "XMN2 D2 OUT TAIL", "XMN2 D2 SNS TAIL")
    with pytest.raises(delay.SweepError, match="XMN2 connects"):
        delay.read_comparator(path, path)


def test_missing_device_fails(tmp_path):
    path = edited_case(tmp_path, "XMSK CSOUT", "XMSINK CSOUT")
    with pytest.raises(delay.SweepError, match="expected one XMSK"):
        delay.read_comparator(path, path)


def test_device_without_junction_areas_fails(tmp_path):
    path = edited_case(tmp_path, "XMCS CSOUT D2 PVIN PVIN sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58",
                       "XMCS CSOUT D2 PVIN PVIN sky130_fd_pr__pfet_01v8_lvt W=2 L=1")
    with pytest.raises(delay.SweepError, match="lacks ad, as"):
        delay.read_comparator(path, path)


def test_decks_are_single_threaded_with_junction_areas():
    parsed = comparator()
    points = delay.comparator_points(parsed)
    decks = [delay.build_inverter_deck("h.spice", "n.spice", parsed, "tt", VDD, [10.0], "i.dat")[0],
             delay.build_switch_deck("h.spice", "n.spice", parsed, "tt", VDD, [1.0], "s.dat")[0],
             delay.build_comparator_deck("h.spice", "n.spice", parsed, "tt", VDD, points, "c.dat")[0]]
    for deck in decks:
        assert "set num_threads=1" in deck
        devices = [line for line in deck.splitlines() if "sky130_fd_pr__" in line]
        assert devices
        for line in devices:
            assert all(re.search(rf"\b{key}=", line) for key in ("ad", "as", "pd", "ps")), line

    # the tail keeps its three units, its bias diode is one
    chain = decks[2]
    assert re.search(r"^XMT tail bt 0 0 \S+ W=2 L=4 .*m=3", chain, re.M)
    assert not re.search(r"^XBT .*\bm=", chain, re.M)
    assert sum(1 for point in points if point.drawn) == len(delay.DROPOUTS_V) * len(delay.OVERDRIVES_MV)


# Broken simulator output

TIME = np.linspace(0, 1e-6, 21)


def write_data(path, names, rows):
    text = " ".join(names) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n"
    path.write_text(text)
    return path


def good_rows():
    return [[f"{t:.6e}", f"{0.9:.6e}"] for t in TIME]


def test_clean_waveform_reads(tmp_path):
    path = write_data(tmp_path / "w.dat", ["time", "v(a)"], good_rows())
    waves = delay.read_waveforms(path, "time", ["v(a)"], 1e-6)
    assert waves["v(a)"].size == TIME.size


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(delay.SweepError, match="no data"):
        delay.read_waveforms(tmp_path / "none.dat", "time", ["v(a)"], 1e-6)


def test_garbled_waveform_fails(tmp_path):
    rows = good_rows()
    rows[7][1] = "9.0000e-0#"
    path = write_data(tmp_path / "w.dat", ["time", "v(a)"], rows)
    with pytest.raises(delay.SweepError, match="line 9: not a number"):
        delay.read_waveforms(path, "time", ["v(a)"], 1e-6)


def test_waveform_cut_mid_row_fails(tmp_path):
    rows = good_rows()[:12]
    rows[-1] = rows[-1][:1]
    path = write_data(tmp_path / "w.dat", ["time", "v(a)"], rows)
    with pytest.raises(delay.SweepError, match="fields"):
        delay.read_waveforms(path, "time", ["v(a)"], 1e-6)


def test_waveform_cut_between_rows_fails(tmp_path):
    path = write_data(tmp_path / "w.dat", ["time", "v(a)"], good_rows()[:15])
    with pytest.raises(delay.SweepError, match="truncated"):
        delay.read_waveforms(path, "time", ["v(a)"], 1e-6)


def test_waveform_with_other_vectors_fails(tmp_path):
    path = write_data(tmp_path / "w.dat", ["time", "v(b)"], good_rows())
    with pytest.raises(delay.SweepError, match="header"):
        delay.read_waveforms(path, "time", ["v(a)"], 1e-6)


def test_waveform_with_nan_fails(tmp_path):
    rows = good_rows()
    rows[3][1] = "nan"
    path = write_data(tmp_path / "w.dat", ["time", "v(a)"], rows)
    with pytest.raises(delay.SweepError, match="NaN"):
        delay.read_waveforms(path, "time", ["v(a)"], 1e-6)


def fake_ngspice(monkeypatch, writer=None, log="No. of Data Rows : 21\n"):
    """Stand in for ngspice: let writer fill each wrdata target of the deck."""
    def run(command, cwd, **options):
        deck = (Path(cwd) / command[-1]).read_text()
        for target in re.findall(r"^wrdata (\S+)", deck, re.M):
            if writer:
                writer(Path(cwd) / target)
        return subprocess.CompletedProcess(command, 0, stdout=log)
    monkeypatch.setattr(delay.subprocess, "run", run)


def sweep_arguments(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* stand-in\n")
    return ["--header", str(header), "--vdd", "1.8", "--out", str(tmp_path / "out"), "--corner", "tt",
            "--netlist", str(COMPARATOR_CASE), "--top", str(COMPARATOR_CASE)]


def test_run_without_simulator_output_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch)
    assert delay.main(sweep_arguments(tmp_path)) == 1
    assert "no data" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("*.csv"))


def test_run_with_garbled_output_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, lambda path: path.write_text("time v(a0)\n0 0.0\n1e-9 #\n"))
    assert delay.main(sweep_arguments(tmp_path)) == 1
    assert "delay: error" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("*.csv"))


def test_run_with_ngspice_error_fails(tmp_path, monkeypatch, capsys):
    # ngspice returns 0 after this error, so only its log tells
    fake_ngspice(monkeypatch, log=(CASES / "gmid_ngspice_error.log").read_text())
    assert delay.main(sweep_arguments(tmp_path)) == 1
    assert "could not find a valid modelname" in capsys.readouterr().err


def test_no_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    arguments = sweep_arguments(tmp_path)
    index = arguments.index("--vdd")
    del arguments[index:index + 2]
    assert delay.main(arguments) == 1
    assert "no supply" in capsys.readouterr().err


def test_missing_header_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "delay.py"),
                             "--header", str(tmp_path / "missing.spice"), "--vdd", "1.8",
                             "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "does not exist" in result.stderr


# Kit run

def test_kit_run_at_tt(tmp_path, monkeypatch, capsys):
    require("ngspice", kit=True)

    # the drawn point alone, one dropout and one overdrive
    for name in ("TAIL_UA", "D2_LOADS_FF", "SINK_UA", "CSOUT_LOADS_FF"):
        monkeypatch.setattr(delay, name, [])
    monkeypatch.setattr(delay, "DROPOUTS_V", [0.6])
    monkeypatch.setattr(delay, "OVERDRIVES_MV", [30.0])

    header = tmp_path / "kit_tt.spice"
    header.write_text((CASES / "gmid_header_tt.spice").read_text()
                      .replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    arguments = sweep_arguments(tmp_path)
    arguments[arguments.index("--header") + 1] = str(header)
    assert delay.main(arguments) == 0
    printed = figures(capsys.readouterr().out)

    # The L 0.5 inverter's PMOS is twice as wide as its NMOS but still the weaker,
    # so the output rises slower. Both stay well under a nanosecond at 10 fF.
    assert 0.1 < printed["inverter_fall_ns_10ff"] < printed["inverter_rise_ns_10ff"] < 1.0

    # The trip edge is the slow one, since the 1 uA sink pulls CSOUT down
    assert printed["comp_stage_trip_ns_od30"] > 2 * printed["comp_stage_release_ns_od30"]
    assert 10 < printed["comp_total_trip_ns_od30"] < 100
    stages = [printed[f"comp_{stage}_{edge}_ns_od30"] for stage in ("pair", "stage", "inverter")
              for edge in ("trip", "release")]
    assert min(stages) > 0
    total = sum(printed[f"comp_{stage}_trip_ns_od30"] for stage in ("pair", "stage", "inverter"))
    assert total == pytest.approx(printed["comp_total_trip_ns_od30"], rel=1e-3)
