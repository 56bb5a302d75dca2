import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import check_extracted  # noqa: E402


def make_run(folder, bench, corner, headings):
    run = folder / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench " + bench + "\n"
                                     + "".join(f"* {heading}\n.subckt x\n.ends\n" for heading in headings))


def test_every_run_extracted(tmp_path, capsys):
    make_run(tmp_path, "trip", "tt_dropout_0.2", ["nowel_core, extracted by Magic", "nowel_vi"])
    make_run(tmp_path, "quiet", "tt_dropout_0.6", ["nowel_core, extracted by Magic"])
    assert check_extracted.main([str(tmp_path), "nowel_core"]) == 0
    assert "extracted in 2 of 2 runs" in capsys.readouterr().out


def test_one_schematic_run_fails(tmp_path, capsys):
    make_run(tmp_path, "trip", "tt_dropout_0.2", ["nowel_core, extracted by Magic"])
    make_run(tmp_path, "short", "ss_hot_iload_ma_0.0", ["nowel_core", "nowel_pd"])
    assert check_extracted.main([str(tmp_path), "nowel_core"]) == 1
    captured = capsys.readouterr()
    assert "extracted in 1 of 2 runs" in captured.out
    assert "ss_hot_iload_ma_0.0" in captured.err


def test_other_cell_extracted_does_not_count(tmp_path):
    make_run(tmp_path, "trip", "tt", ["nowel_core_test, extracted by Magic", "nowel_core"])
    assert check_extracted.main([str(tmp_path), "nowel_core"]) == 1


def test_no_runs_fails(tmp_path):
    assert check_extracted.main([str(tmp_path / "missing"), "nowel_core"]) == 1


def test_runs_without_cells_are_counted_apart(tmp_path, capsys):
    make_run(tmp_path, "trip", "tt_dropout_0.2", ["nowel_core, extracted by Magic"])
    make_run(tmp_path, "seq_bench", "tt", [])
    assert check_extracted.main([str(tmp_path), "nowel_core"]) == 0
    out = capsys.readouterr().out
    assert "extracted in 1 of 1 runs" in out
    assert "1 runs simulate no cells" in out


def test_runs_without_cells_alone_fail(tmp_path):
    make_run(tmp_path, "seq_bench", "tt", [])
    assert check_extracted.main([str(tmp_path), "nowel_core"]) == 1
