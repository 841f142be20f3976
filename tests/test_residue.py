import re
from pathlib import Path

import residue_tables as cases
from measure import residue, transfer

BENCH = Path(__file__).resolve().parent.parent / "benches"


def run(tmp_path, name, capsys, entries=None, drop=None):
    path = cases.table(entries or cases.CASES[name], tmp_path / f"{name}.txt", drop=drop)
    status = residue.main([str(path), "--supply", "1.2"])
    return status, capsys.readouterr()


def figure(out):
    return float(re.search(r"^error_lsb = (\S+)$", out, re.M).group(1))


def test_exact_residues_give_zero(tmp_path, capsys):
    status, out = run(tmp_path, "exact", capsys)
    assert status == 0
    assert abs(figure(out.out)) < 1e-3


def test_known_error_and_worst_case(tmp_path, capsys):
    status, out = run(tmp_path, "known", capsys)
    assert status == 0
    assert abs(figure(out.out) - 0.2) < 0.005
    assert "worst case: d -1, Vin -0.29950 V" in out.out


def test_worst_error_is_found_in_either_order(tmp_path, capsys):
    for name in ("worst_first", "worst_last"):
        status, out = run(tmp_path, name, capsys)
        assert status == 0
        assert abs(figure(out.out) - 0.17) < 0.005
        assert "worst case: d -1, Vin -0.29950 V" in out.out


def test_case_with_another_decision_is_missing(tmp_path, capsys):
    entries = [(-1 if (d, target) == (1, 0.15) else d, target, 0) for d, target, _ in cases.CASES["exact"]]
    status, out = run(tmp_path, "other", capsys, entries=entries)
    assert status == 1
    assert "d +1 Vin +0.1500 V found 0 times" in out.err


def test_missing_case_fails(tmp_path, capsys):
    status, out = run(tmp_path, "short", capsys, entries=cases.CASES["known"][:-1])
    assert status == 1
    assert "d -1 Vin +0.0000 V found 0 times" in out.err


def test_missing_column_fails(tmp_path, capsys):
    status, out = run(tmp_path, "exact", capsys, drop="dacz2")
    assert status == 1
    assert "no column dacz2" in out.err


def test_garbled_value_fails(tmp_path, capsys):
    path = cases.table(cases.CASES["exact"], tmp_path / "g.txt")
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e+00", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert residue.main([str(path), "--supply", "1.2"]) == 1
    assert "g.txt:201" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert residue.main([str(tmp_path / "none.txt"), "--supply", "1.2"]) == 1


def bench_levels():
    text = (BENCH / "residue.sp").read_text()
    found = re.findall(r"^\.param vin(\d+)=(\S+) d\1=(\S+)$", text, re.M)
    return {int(k): (int(d), float(vin)) for k, vin, d in found}


def test_bench_levels_keep_to_the_windows():
    levels = bench_levels()
    assert sorted(levels) == list(range(1, len(residue.CASES) + 1))
    for d, vin in levels.values():
        low, high = residue.WINDOWS[d]
        assert low - 1e-9 <= vin <= high + 1e-9
        assert abs(vin) <= transfer.VREF + 1e-9
    for d, (low, high) in residue.WINDOWS.items():
        targets = [vin for case_d, vin in levels.values() if case_d == d]
        assert any(abs(vin - low) < 1e-9 for vin in targets)
        assert any(abs(vin - high) < 1e-9 for vin in targets)


def test_bench_levels_are_the_expected_cases():
    levels = sorted(bench_levels().values())
    assert levels == sorted(residue.CASES)


def test_bench_sequence_uses_every_case():
    sequence = (BENCH / "residue.inc").read_text()
    for k in bench_levels():
        assert f"vin{k}}}" in sequence
        for function in ("up", "down", "zero"):
            assert f"{function}(d{k})" in sequence
