# ------------------------------------------------------------------------------
# test_run_report.py  results and run-time tables of a sign-off run
# ------------------------------------------------------------------------------

import os
import pathlib
import time

import pytest

import scripts

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

run_report = scripts.load("tools/run_report.py", "run_report")


def test_values_by_row_and_corner():
    table = run_report.read_values(CASES / "values_good.csv")
    assert table["bit_errors"]["ss_hot"] == (3.0, "bits")
    assert table["eye_height"]["tt"] == (28.0, "mV")
    lines = run_report.values_table(table)
    row = lines.index("   * - bit_errors (bits)")
    assert lines[row + 1:row + 5] == ["     - 0", "     - 3", "     -", "     -"]


def test_garbled_or_missing_values_fail():
    with pytest.raises(run_report.ReportError):
        run_report.read_values(CASES / "values_garbled.csv")
    with pytest.raises(run_report.ReportError):
        run_report.read_values(CASES / "no_such_values.csv")


def test_run_time_from_command_file_to_last_file(tmp_path):
    folder = tmp_path / "lane" / "tt"
    folder.mkdir(parents=True)
    start = time.time() - 100
    (folder / "command.log.cmd").write_text("x")
    (folder / "command.log").write_text("x")
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (start + 40, start + 40))
    assert run_report.run_seconds(folder) == pytest.approx(40, abs=0.01)
    assert run_report.run_times(tmp_path) == {"lane": {"tt": pytest.approx(40, abs=0.01)}}


def test_folder_without_a_command_file_has_no_time(tmp_path):
    (tmp_path / "notes.txt").write_text("x")
    assert run_report.run_seconds(tmp_path) is None
