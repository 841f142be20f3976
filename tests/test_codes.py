import pytest

import make_code_tables as cases
from measure import codes, waves


def run(tmp_path, name, capsys, expect=None, drop=None):
    entries = cases.CASES[name]
    path = cases.table(entries, tmp_path / f"{name}.txt", drop=drop)
    status = codes.main([str(path), "--supply", "1.2", "--expect", str(expect or len(entries))])
    return status, capsys.readouterr()


def test_exact_codes_give_zero(tmp_path, capsys):
    status, out = run(tmp_path, "exact", capsys)
    assert status == 0
    assert "max_error_lsb = 0" in out.out
    assert "channel 3  level 0.90000 V  code 255  ideal 255" in out.out


def test_worst_error_is_found_in_either_order(tmp_path, capsys):
    for name in ("worst_middle", "worst_first"):
        status, out = run(tmp_path, name, capsys)
        assert status == 0
        assert "max_error_lsb = 3" in out.out


def test_low_code_counts_as_positive_error(tmp_path, capsys):
    status, out = run(tmp_path, "two_low", capsys)
    assert status == 0
    assert "max_error_lsb = 2" in out.out


def test_channel_and_level_come_from_before_the_sample(tmp_path):
    path = cases.table(cases.CASES["worst_middle"], tmp_path / "t.txt")
    found = codes.conversions(waves.read_table(path), 1.2)
    assert [(channel, code, ideal) for channel, _, code, ideal, _ in found] == [(0, 10, 10), (2, 102, 99), (1, 199, 200)]


def test_missing_column_fails(tmp_path, capsys):
    status, out = run(tmp_path, "exact", capsys, drop="valid")
    assert status == 1
    assert "no column valid" in out.err


def test_wrong_count_fails(tmp_path, capsys):
    status, out = run(tmp_path, "exact", capsys, expect=5)
    assert status == 1
    assert "4 codes, expected 5" in out.err


def test_garbled_table_fails(tmp_path, capsys):
    path = cases.table(cases.CASES["exact"], tmp_path / "g.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e+00", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert codes.main([str(path), "--supply", "1.2", "--expect", "4"]) == 1
    assert "g.txt:101" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert codes.main([str(tmp_path / "none.txt"), "--supply", "1.2", "--expect", "1"]) == 1


def test_short_table_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time clk\n0 0\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)
