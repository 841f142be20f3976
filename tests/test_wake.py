import numpy as np

import make_code_tables as cases
from measure import wake

CLOCK = cases.CLOCK
RELEASE = 10.25 * CLOCK


def shapes(cm1=0.004, cm2=0.002, drop=None):
    columns = {
        "pd": lambda t: np.where(t < RELEASE, cases.SUPPLY, 0.0),
        "vcm": lambda t: np.full_like(t, 0.6),
        "out1p": lambda t: np.full_like(t, 0.7 + cm1),
        "out1n": lambda t: np.full_like(t, 0.5 + cm1),
        "out2p": lambda t: np.full_like(t, 0.65 + cm2),
        "out2n": lambda t: np.full_like(t, 0.55 + cm2),
    }
    columns.pop(drop, None)
    return columns


def run(tmp_path, capsys, entries, **options):
    path = cases.table(entries, tmp_path / "wake.txt", extra=shapes(**options))
    status = wake.main([str(path), "--supply", "1.2"])
    return status, capsys.readouterr()


def test_first_code_right(tmp_path, capsys):
    status, out = run(tmp_path, capsys, [(3, 0.9, 255), (3, 0.9, 255)])
    assert status == 0
    # the first strobe comes 128 clocks into the table
    assert f"wake_us = {(128 * CLOCK - RELEASE) * 1e6:.2f}" in out.out
    assert "cm_error_mv = 4.00" in out.out


def test_first_code_wrong_waits_for_the_next(tmp_path, capsys):
    status, out = run(tmp_path, capsys, [(3, 0.9, 0), (3, 0.9, 254)])
    assert status == 0
    assert f"wake_us = {(192 * CLOCK - RELEASE) * 1e6:.2f}" in out.out
    assert "first code 0, ideal 255" in out.out


def test_code_two_off_is_not_a_wake(tmp_path, capsys):
    status, out = run(tmp_path, capsys, [(0, 0.3, 2), (0, 0.3, 1)])
    assert status == 0
    assert f"wake_us = {(192 * CLOCK - RELEASE) * 1e6:.2f}" in out.out


def test_worst_common_mode_in_either_order(tmp_path, capsys):
    status, out = run(tmp_path, capsys, [(1, 0.5, 85)], cm1=-0.002, cm2=0.005)
    assert status == 0
    assert "cm_error_mv = 5.00" in out.out
    status, out = run(tmp_path, capsys, [(1, 0.5, 85)], cm1=-0.005, cm2=0.002)
    assert "cm_error_mv = 5.00" in out.out


def test_no_right_code_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, [(3, 0.9, 0), (3, 0.9, 3)])
    assert status == 1
    assert "no code within 1 LSB" in out.err


def test_missing_pd_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, [(3, 0.9, 255)], drop="pd")
    assert status == 1
    assert "no column pd" in out.err
