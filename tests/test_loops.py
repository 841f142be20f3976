import re

import numpy as np
import pytest

import loop_tables as cases
from measure import loops

BOOSTERS = ["amp_n", "amp_p"]


def run(folder, capsys, rates=("4k",)):
    status = loops.main([str(folder), "--rates", *rates, "--booster", *BOOSTERS, "--follower", "follower"])
    return status, capsys.readouterr()


def figure(out, name):
    return float(re.search(rf"^{name} = (\S+)$", out, re.M).group(1))


def test_two_pole_loop_gives_its_margin_and_crossover():
    expected = cases.expected_margin(2e7, 2e7)
    frequency = cases.FREQUENCY
    pm, crossover, low_db = loops.margin(frequency, loops.return_ratio(*cases.injections(2e7, 2e7)))
    assert abs(expected - 45.0) < 0.01
    assert abs(pm - expected) < 0.3
    assert abs(crossover / 2e7 - 1) < 0.02
    assert abs(low_db - 20 * np.log10(np.hypot(1, 2e7 / cases.P1) * np.sqrt(2))) < 0.01


def test_doubled_gain_moves_the_margin():
    pm, crossover, _ = loops.margin(cases.FREQUENCY, loops.return_ratio(*cases.injections(2e7, 2e7, gain_scale=2)))
    assert crossover > 1.5 * 2e7
    assert pm < 35


def test_loading_of_the_gate_side_counts():
    # the voltage ratio alone misses the pole of the gate side and reads 90 deg
    drive, gate, _ = cases.injections(2e7, 2e7)
    pm, _, _ = loops.margin(cases.FREQUENCY, -drive / gate)
    assert pm > 80


def test_swapped_sign_fails():
    drive, gate, current = cases.injections(2e7, 2e7)
    with pytest.raises(loops.LoopError, match="positive"):
        loops.margin(cases.FREQUENCY, loops.return_ratio(-drive, gate, current))


def test_loop_below_unity_fails():
    with pytest.raises(loops.LoopError, match="no loop"):
        loops.margin(cases.FREQUENCY, loops.return_ratio(*cases.injections(2e7, 2e7, gain_scale=1e-6)))


def test_worst_of_each_group_in_either_order(tmp_path, capsys):
    low = cases.expected_margin(2e7, 1e7)
    high = cases.expected_margin(2e7, 4e7)
    follower = cases.expected_margin(1e5, 2e5)
    for order, (first, second) in enumerate(((1e7, 4e7), (4e7, 1e7))):
        folder = tmp_path / str(order)
        folder.mkdir()
        cases.folder(folder, {("amp_n", "4k"): (2e7, first), ("amp_p", "4k"): (2e7, second),
                              ("follower", "4k"): (1e5, 2e5)})
        status, out = run(folder, capsys)
        assert status == 0
        assert abs(figure(out.out, "booster_phase_margin_deg") - low) < 0.3
        assert abs(figure(out.out, "follower_phase_margin_deg") - follower) < 0.3
        assert abs(figure(out.out, "booster_phase_margin_amp_n_4k_deg")
                   - (low if first == 1e7 else high)) < 0.3
        assert f"worst booster loop: {'amp_n' if first == 1e7 else 'amp_p'} at 4k" in out.out


def test_worst_over_both_rates(tmp_path, capsys):
    cases.folder(tmp_path, {("amp_n", "4k"): (2e7, 4e7), ("amp_p", "4k"): (2e7, 4e7),
                            ("amp_n", "400"): (2e6, 1e6), ("amp_p", "400"): (2e6, 4e6),
                            ("follower", "4k"): (1e5, 2e5), ("follower", "400"): (1e5, 1e5)})
    status, out = run(tmp_path, capsys, rates=("4k", "400"))
    assert status == 0
    assert abs(figure(out.out, "booster_phase_margin_deg") - cases.expected_margin(2e6, 1e6)) < 0.3
    assert abs(figure(out.out, "follower_phase_margin_deg") - cases.expected_margin(1e5, 1e5)) < 0.3


def test_missing_loop_fails(tmp_path, capsys):
    cases.folder(tmp_path, {("amp_n", "4k"): (2e7, 2e7), ("follower", "4k"): (1e5, 2e5)})
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "amp_p at 4k" in out.err
    assert not re.search(r"^(booster|follower)_phase_margin_deg =", out.out, re.M)


def test_missing_column_fails(tmp_path, capsys):
    cases.folder(tmp_path, {("amp_n", "4k"): (2e7, 2e7), ("follower", "4k"): (1e5, 2e5)})
    cases.write(tmp_path / "loop_amp_p_4k.txt", *cases.injections(2e7, 2e7), drop="current_im")
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "no column current_im" in out.err


def test_garbled_value_fails(tmp_path, capsys):
    cases.folder(tmp_path, {("amp_n", "4k"): (2e7, 2e7), ("follower", "4k"): (1e5, 2e5)})
    cases.write(tmp_path / "loop_amp_p_4k.txt", *cases.injections(2e7, 2e7), garble=40)
    status, out = run(tmp_path, capsys)
    assert status == 1
    assert "loop_amp_p_4k.txt:42" in out.err
