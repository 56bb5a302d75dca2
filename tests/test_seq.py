import shutil
import sys
from pathlib import Path

import pytest
from conftest import edited_copy, require

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "nowel_seq.sv"
sys.path.insert(0, str(ROOT / "tools"))

import seq_flow  # noqa: E402
import seq_sim  # noqa: E402


def slack_lines(values):
    return "".join(f"slack {corner} {side} {value}\n" for (corner, side), value in values.items())


# Slack reading

def test_slack_known_answer():
    slacks = seq_flow.read_slacks((CASES / "seq_slack.log").read_text())
    setup, hold = seq_flow.worst_slacks(slacks)
    assert setup == pytest.approx(396.94094766673516, rel=1e-9)
    assert hold == pytest.approx(0.14466103315236012, rel=1e-9)


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_corner_in_either_order(worse):
    better = "fast" if worse == "slow" else "slow"
    values = {(worse, "max"): 2.0e-9, (better, "max"): 5.0e-9,
              (better, "min"): 0.3e-9, (worse, "min"): 0.8e-9}
    setup, hold = seq_flow.worst_slacks(seq_flow.read_slacks(slack_lines(values)))
    assert setup == pytest.approx(2.0)
    assert hold == pytest.approx(0.3)


def test_negative_slack_kept():
    values = {("slow", "max"): -1.5e-10, ("fast", "max"): 1e-7, ("slow", "min"): 2e-10, ("fast", "min"): -4e-11}
    setup, hold = seq_flow.worst_slacks(seq_flow.read_slacks(slack_lines(values)))
    assert setup == pytest.approx(-0.15)
    assert hold == pytest.approx(-0.04)


def test_missing_corner_fails():
    text = "".join(line + "\n" for line in (CASES / "seq_slack.log").read_text().splitlines()
                   if not line.startswith("slack fast min"))
    with pytest.raises(seq_flow.FlowError, match="fast min"):
        seq_flow.worst_slacks(seq_flow.read_slacks(text))


@pytest.mark.parametrize("line", ["slack slow max", "slack slow max 1.2e-9 ns", "slack slow max abc",
                                  "slack slow typ 1e-9", "slack slow max 1e+30", "slack slow max nan"])
def test_garbled_slack_fails(line):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.read_slacks(line + "\n")


def test_slack_given_twice_fails():
    with pytest.raises(seq_flow.FlowError, match="twice"):
        seq_flow.read_slacks("slack slow max 1e-9\nslack slow max 2e-9\n")


# Violation counting

def test_corner_liberty_from_the_flow_config():
    require("make")
    assert seq_flow.config_value("SLOW_LIB_FILES").endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert seq_flow.config_value("FAST_LIB_FILES").endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    with pytest.raises(seq_flow.FlowError, match="NO_SUCH_VARIABLE"):
        seq_flow.config_value("NO_SUCH_VARIABLE")


def test_flow_keeps_a_folder_that_is_not_its_own(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "nowel_core.gds").write_text("")
    with pytest.raises(seq_flow.FlowError, match="not a flow folder"):
        seq_flow.flow(tmp_path)
    assert (tmp_path / "gds" / "nowel_core.gds").is_file()


def test_clean_route(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert seq_flow.violations(CASES / "seq_route_clean.json", report) == 0


def test_violations_known_answer():
    assert seq_flow.violations(CASES / "seq_route_violations.json", CASES / "seq_route_drc.rpt") == 3


def test_report_disagreeing_with_metrics_fails():
    with pytest.raises(seq_flow.FlowError, match="lists 2"):
        seq_flow.violations(CASES / "seq_route_clean.json", CASES / "seq_route_drc.rpt")


def test_missing_route_files_fail(tmp_path):
    with pytest.raises(seq_flow.FlowError, match="missing DRC report"):
        seq_flow.violations(CASES / "seq_route_clean.json", tmp_path / "5_route_drc.rpt")
    with pytest.raises(seq_flow.FlowError, match="missing route metrics"):
        seq_flow.violations(tmp_path / "5_2_route.json", CASES / "seq_route_drc.rpt")


def test_garbled_route_files_fail(tmp_path):
    with pytest.raises(seq_flow.FlowError, match="unreadable DRC report"):
        seq_flow.violations(CASES / "seq_route_clean.json", CASES / "seq_route_drc_garbled.rpt")

    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(seq_flow.FlowError, match="unreadable route metrics"):
        seq_flow.violations(metrics, report)
    metrics.write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(seq_flow.FlowError, match="antenna__violating__nets"):
        seq_flow.violations(metrics, report)
    metrics.write_text('{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(seq_flow.FlowError, match="not a count"):
        seq_flow.violations(metrics, report)


def test_flow_without_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert seq_flow.main(["--out", str(tmp_path / "flow")]) == 1
    assert "=" not in capsys.readouterr().out


# Testbench summary

def test_bench_summary_known_answer():
    summary = seq_sim.read_summary((CASES / "seq_tb_output.log").read_text(), "nowel_seq_tb")
    assert summary == {"checks": 50809, "mismatches": 3, "uncovered": 1}
    assert seq_sim.bench_failures(summary) == 4


def test_reset_summary():
    text = "nowel_seq_reset_tb summary: checks 288 unknown_outputs 2 known_before_reset 0 never_valid 0\n"
    assert seq_sim.reset_unknowns(seq_sim.read_summary(text, "nowel_seq_reset_tb")) == 2


@pytest.mark.parametrize("text", ["", "coverage: valid rises 622\n",
                                  "nowel_seq_tb summary: checks 10 mismatches three uncovered 0\n",
                                  "nowel_seq_tb summary: checks 10 mismatches 0\n",
                                  "nowel_seq_tb summary: checks 10 mismatches 0 uncovered 0\n" * 2])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(seq_sim.SequencerError):
        seq_sim.read_summary(text, "nowel_seq_tb")


def test_bench_without_checks_fails():
    with pytest.raises(seq_sim.SequencerError, match="no checks"):
        seq_sim.bench_failures({"checks": 0, "mismatches": 0, "uncovered": 0})


def test_reset_known_before_reset_fails():
    with pytest.raises(seq_sim.SequencerError, match="unknown state"):
        seq_sim.reset_unknowns({"checks": 288, "unknown_outputs": 0, "known_before_reset": 3, "never_valid": 0})


# Testbench and reset test in Icarus

def altered_rtl(folder, old, new):
    return edited_copy(RTL, folder, old, new)


def figure(output, name):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return int(lines[0].split("=")[1])


@pytest.fixture
def icarus():
    require("iverilog", "vvp")


def test_bench_passes(icarus, tmp_path, capsys):
    assert seq_sim.main(["bench", "--out", str(tmp_path)]) == 0
    assert figure(capsys.readouterr().out, "failures") == 0


ALTERATIONS = {
    "blank_one_short": ("CountBits'(BlankClocks - 1)", "CountBits'(BlankClocks - 2)"),
    "one_flop_synchroniser": ("release_sync[1] && !flag_valid", "release_sync[0] && !flag_valid"),
    "pd_not_cleared": ("assign clear_n = rst_n & ~pd;", "assign clear_n = rst_n;"),
}


@pytest.mark.parametrize("alteration", ALTERATIONS)
def test_bench_catches(icarus, tmp_path, capsys, alteration):
    rtl = altered_rtl(tmp_path, *ALTERATIONS[alteration])
    assert seq_sim.main(["bench", "--rtl", str(rtl), "--out", str(tmp_path / "run")]) == 0
    assert figure(capsys.readouterr().out, "failures") > 0


def test_bench_without_clock_stops_fails(icarus, tmp_path, capsys, monkeypatch):
    # Five bins count the stopped clock, so a run that never stops it has five failures
    testbench = edited_copy(ROOT / "bench" / "seq" / "nowel_seq_tb.sv", tmp_path, "10: stop_clock();", "10: ;")
    monkeypatch.setitem(seq_sim.TESTS, "bench", ("nowel_seq_tb", testbench))
    assert seq_sim.main(["bench", "--out", str(tmp_path / "run")]) == 0
    assert figure(capsys.readouterr().out, "failures") == 5


def test_bench_catches_a_clear_that_waits_for_the_clock(icarus, tmp_path, capsys):
    # Both flops clear on a clock edge only, so a pulse while the clock is stopped goes unseen
    text = RTL.read_text().replace("always_ff @(posedge clk or negedge clear_n)", "always_ff @(posedge clk)")
    path = tmp_path / "nowel_seq.sv"
    path.write_text(text)
    assert seq_sim.main(["bench", "--rtl", str(path), "--out", str(tmp_path / "run")]) == 0
    assert figure(capsys.readouterr().out, "failures") > 0


def test_reset_passes(icarus, tmp_path, capsys):
    assert seq_sim.main(["reset", "--out", str(tmp_path)]) == 0
    assert figure(capsys.readouterr().out, "unknown_outputs") == 0


def test_reset_catches_unclearable_counter(icarus, tmp_path, capsys):
    # The counter's clear becomes synchronous, so a stopped clock leaves it unknown
    text = RTL.read_text()
    event = " or negedge clear_n"
    second = text.index(event, text.index(event) + 1)
    path = tmp_path / "nowel_seq.sv"
    path.write_text(text[:second] + text[second + len(event):])
    assert seq_sim.main(["reset", "--rtl", str(path), "--out", str(tmp_path / "run")]) == 0
    assert figure(capsys.readouterr().out, "unknown_outputs") > 0


def test_reset_catches_unknown_rise(icarus, tmp_path, capsys):
    rtl = altered_rtl(tmp_path, "flag_valid <= 1'b1;", "flag_valid <= 1'bx;")
    assert seq_sim.main(["reset", "--rtl", str(rtl), "--out", str(tmp_path / "run")]) == 0
    assert figure(capsys.readouterr().out, "unknown_outputs") > 0


def test_reset_without_rise_gives_no_figure(icarus, tmp_path, capsys):
    # An uncleared count stays unknown, the compare never holds and flag_valid stays at 0
    rtl = altered_rtl(tmp_path, "count      <= '0;", "")
    assert seq_sim.main(["reset", "--rtl", str(rtl), "--out", str(tmp_path / "run")]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_compile_failure_gives_no_figure(icarus, tmp_path, capsys):
    rtl = altered_rtl(tmp_path, "endmodule", "")
    assert seq_sim.main(["bench", "--rtl", str(rtl), "--out", str(tmp_path / "run")]) == 1
    assert "failures" not in capsys.readouterr().out


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert seq_sim.main(["reset", "--out", str(tmp_path / "run")]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out
    assert shutil.which("iverilog") is None
