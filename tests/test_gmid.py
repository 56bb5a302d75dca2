import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import require

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import gmid  # noqa: E402

# synthetic NMOS of gmid_exponential.dat: ID = I0 exp(Vgs / (n Ut)), gds = ID / VA
SLOPE_FACTOR = 1.5
THERMAL_VOLTAGE = 0.025
CURRENT_AT_ZERO = 1e-8
EARLY_VOLTAGE = 10.0
CGG_TOTAL = 12e-15 + 2e-15 + 1e-19
GRID = gmid.vgs_grid(0.0, 0.2, 0.01)


def parse(name, device="nfet_01v8", directory=CASES):
    return gmid.parse_sweep(directory / name, device, 1.0, 4.0, GRID)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# Known curve

def test_exponential_curve():
    curve = parse("gmid_exponential.dat")
    current = CURRENT_AT_ZERO * np.exp(GRID / (SLOPE_FACTOR * THERMAL_VOLTAGE))

    np.testing.assert_allclose(curve.id, current, rtol=1e-7)
    np.testing.assert_allclose(curve.gm_id, 1 / (SLOPE_FACTOR * THERMAL_VOLTAGE), rtol=1e-6)
    np.testing.assert_allclose(curve.id_per_square, current / 4.0, rtol=1e-7)
    np.testing.assert_allclose(curve.ft, current / (SLOPE_FACTOR * THERMAL_VOLTAGE) / (2 * math.pi * CGG_TOTAL),
                               rtol=1e-6)
    np.testing.assert_allclose(curve.gain, EARLY_VOLTAGE / (SLOPE_FACTOR * THERMAL_VOLTAGE), rtol=1e-6)


def test_operating_point_lookup():
    curve = parse("gmid_exponential.dat")
    density = 2.5e-8
    point = gmid.at_current_density(curve, density)
    expected = SLOPE_FACTOR * THERMAL_VOLTAGE * math.log(density * 4.0 / CURRENT_AT_ZERO)

    assert point["vgs"] == pytest.approx(expected, abs=1e-6)
    assert point["gm_id"] == pytest.approx(1 / (SLOPE_FACTOR * THERMAL_VOLTAGE), rel=1e-6)
    assert gmid.at_current_density(curve, 1e-12) is None
    assert gmid.at_current_density(curve, 1e-3) is None


def test_wrong_polarity_fails():
    with pytest.raises(gmid.SweepError, match="wrong sign"):
        parse("gmid_exponential.dat", device="pfet_01v8")


def rewrite(tmp_path, change):
    lines = (CASES / "gmid_exponential.dat").read_text().splitlines()
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    text = "\n".join([lines[0]] + [" ".join(f"{value:.8e}" for value in change(row)) for row in rows])
    (tmp_path / "changed.dat").write_text(text + "\n")
    return parse("changed.dat", directory=tmp_path)


def test_swapped_columns_fail(tmp_path):
    with pytest.raises(gmid.SweepError, match="dID/dVgs"):
        rewrite(tmp_path, lambda row: row[:2] + [row[3], row[2]] + row[4:])


def test_doubled_gm_fails(tmp_path):
    with pytest.raises(gmid.SweepError, match="dID/dVgs"):
        rewrite(tmp_path, lambda row: row[:2] + [2 * row[2]] + row[3:])


# Broken output

def test_truncated_output_fails():
    with pytest.raises(gmid.SweepError, match="fields"):
        parse("gmid_truncated.dat")


def test_output_cut_between_rows_fails(tmp_path):
    lines = (CASES / "gmid_exponential.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[:12]) + "\n")
    with pytest.raises(gmid.SweepError, match="truncated"):
        parse("short.dat", directory=tmp_path)


def test_garbled_output_fails():
    with pytest.raises(gmid.SweepError, match="line 10"):
        parse("gmid_garbled.dat")


def fake_ngspice(monkeypatch, data_case, log_case=None):
    """Stand in for ngspice: copy a case file to every wrdata target of the deck."""
    def run(command, cwd, **options):
        deck = (Path(cwd) / command[-1]).read_text()
        for target in re.findall(r"^wrdata (\S+)", deck, re.M):
            shutil.copy(CASES / data_case, Path(cwd) / target)
        log = (CASES / log_case).read_text() if log_case else "No. of Data Rows : 21\n"
        return subprocess.CompletedProcess(command, 0, stdout=log)
    monkeypatch.setattr(gmid.subprocess, "run", run)


def sweep_arguments(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* stand-in\n")
    return ["--header", str(header), "--out", str(tmp_path / "out"), "--corner", "tt",
            "--devices", "nfet_01v8", "--lengths", "1", "--vgs-max", "0.2"]


def test_whole_run_on_synthetic_output(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, "gmid_exponential.dat")
    assert gmid.main(sweep_arguments(tmp_path)) == 0

    table = gmid.read_csv(tmp_path / "out" / "nfet_01v8_tt.csv")
    assert table.shape == (GRID.size, len(gmid.COLUMNS))
    np.testing.assert_allclose(table[:, gmid.COLUMNS.index("gm_id_per_v")],
                               1 / (SLOPE_FACTOR * THERMAL_VOLTAGE), rtol=1e-4)

    printed = figures(capsys.readouterr().out)
    expected = SLOPE_FACTOR * THERMAL_VOLTAGE * math.log(1e-6 / CURRENT_AT_ZERO)
    assert printed["nfet_01v8_l1_vgs_1u"] == pytest.approx(expected, abs=1e-3)


def test_truncated_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, "gmid_truncated.dat")
    assert gmid.main(sweep_arguments(tmp_path)) == 1
    assert "gmid: error" in capsys.readouterr().err
    assert not (tmp_path / "out" / "nfet_01v8_tt.csv").exists()


def test_ngspice_error_exits_non_zero(tmp_path, monkeypatch, capsys):
    # ngspice returns 0 after this error, so only its log tells
    fake_ngspice(monkeypatch, "gmid_exponential.dat", "gmid_ngspice_error.log")
    assert gmid.main(sweep_arguments(tmp_path)) == 1
    assert "could not find a valid modelname" in capsys.readouterr().err


# Header

def test_missing_header_fails(tmp_path, capsys):
    assert gmid.main(["--header", str(tmp_path / "missing.spice"), "--out", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_no_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert gmid.main(["--out", str(tmp_path)]) == 1
    assert "no model header" in capsys.readouterr().err


def test_missing_header_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "gmid.py"),
                             "--header", str(tmp_path / "missing.spice"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "does not exist" in result.stderr


# Kit sweep

def test_kit_sweep_at_tt(tmp_path, capsys):
    require("ngspice", kit=True)
    header = tmp_path / "header.spice"
    header.write_text((CASES / "gmid_header_tt.spice").read_text()
                      .replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    out = tmp_path / "out"
    status = gmid.main(["--header", str(header), "--out", str(out), "--corner", "tt",
                        "--devices", "nfet_01v8", "pfet_01v8", "--lengths", "1"])
    assert status == 0
    printed = figures(capsys.readouterr().out)

    # gate drive at 1 uA in W 4 L 1, as in the headroom table of the architecture
    assert printed["nfet_01v8_l1_vgs_1u"] == pytest.approx(0.58, abs=0.03)
    assert printed["pfet_01v8_l1_vgs_1u"] == pytest.approx(1.05, abs=0.03)
    assert 10 < printed["nfet_01v8_l1_gmid_1u"] < 30

    # sizing back the same point gives the table's own width
    gm_id = printed["nfet_01v8_l1_gmid_1u"]
    assert gmid.main(["size", "nfet_01v8", "1", str(gm_id), "1e-6", "--table", str(out)]) == 0
    assert re.search(r"W 4(\.0+)? um", capsys.readouterr().out)
