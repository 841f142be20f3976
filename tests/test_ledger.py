import os

import pytest

from measure import ledger


def make_run(spec, name, start, end, log=""):
    folder = spec / name
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    out = folder / "run.log"
    out.write_text(log)
    os.utime(out, (end, end))
    return folder


def test_known_times_and_counts(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "convert_4k/tt", 1000, 1000 + 600, "Accepted timepoints = 500\nTransient iterations = 2000\n"
             "Transient iterations for the last time point = 3\n")
    make_run(spec, "sleep/ff", 1060, 1060 + 30)
    rows = {row[0]: row for row in ledger.runs(spec)}
    assert rows["convert_4k/tt"][3:] == (500, 2000)
    assert rows["sleep/ff"][3:] == (None, None)
    result = ledger.summary(list(rows.values()))
    assert result["longest_run"] == "convert_4k/tt"
    assert result["longest_minutes"] == pytest.approx(10.0)
    assert result["span_minutes"] == pytest.approx(10.0)
    assert result["cpu_minutes"] == pytest.approx(10.5)
    text = ledger.table(list(rows.values()))
    assert "     - 1.0\n     - 1.5\n     - 0.5" in text


def test_longest_in_both_orders(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "a/tt", 0, 100)
    make_run(spec, "b/tt", 0, 300)
    assert ledger.summary(ledger.runs(spec))["longest_run"] == "b/tt"
    spec = tmp_path / "other"
    make_run(spec, "a/tt", 0, 300)
    make_run(spec, "b/tt", 0, 100)
    assert ledger.summary(ledger.runs(spec))["longest_run"] == "a/tt"


def test_counts_add_over_logs(tmp_path):
    folder = make_run(tmp_path / "spec", "model/tt", 0, 10, "Accepted timepoints = 7\n")
    (folder / "gain.log").write_text("Accepted timepoints = 5\nTransient iterations = 9\n")
    assert ledger.counts(folder) == (12, 9)


def test_missing_and_garbled_fail(tmp_path):
    assert ledger.main([str(tmp_path / "absent")]) == 1
    (tmp_path / "empty").mkdir()
    assert ledger.main([str(tmp_path / "empty")]) == 1
    make_run(tmp_path / "spec", "wake/tt", 0, 10, "Accepted timepoints = 1e3\n")
    assert ledger.main([str(tmp_path / "spec")]) == 1
