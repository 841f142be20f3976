import math

import numpy as np
import pytest

from measure import transfer

LSB = 0.6 / 256


def test_ideal_code_ends_and_steps():
    assert transfer.ideal_code(0.3) == 0
    assert transfer.ideal_code(0.9) == 255
    assert transfer.ideal_code(0.2) == 0
    assert transfer.ideal_code(1.0) == 255
    assert transfer.ideal_code(0.3 + 10.99 * LSB) == 10
    assert transfer.ideal_code(0.3 + 11.01 * LSB) == 11
    assert transfer.ideal_code(0.6 + 0.5 * LSB) == 128
    assert transfer.ideal_code(0.6 - 0.5 * LSB) == 127


def test_ideal_code_refuses_nan():
    with pytest.raises(ValueError):
        transfer.ideal_code(math.nan)


def test_correction_is_exact_over_a_fine_sweep():
    # Every transition of a perfect converter must land on k LSB, which a three-level last decision breaks.
    levels = 0.3 + (np.arange(20000) + 0.37) / 20000 * 0.6   # no level exactly on a transition
    wrong = [v for v in levels if transfer.code_from_decisions(transfer.ideal_decisions(v)) != transfer.ideal_code(v)]
    assert wrong == []


def test_correction_at_k_plus_quarter_lsb():
    # the case a three-level d8 with (S + 256) / 2 gets wrong
    assert transfer.code_from_decisions(transfer.ideal_decisions(0.301875)) == 0


def test_redundancy_absorbs_comparator_error():
    levels = 0.3 + (np.arange(4000) + 0.37) / 4000 * 0.6
    for offsets in ((0.07, -0.07), (-0.07, 0.07), (0.07, 0.07)):
        wrong = [v for v in levels
                 if transfer.code_from_decisions(transfer.ideal_decisions(v, offsets)) != transfer.ideal_code(v)]
        assert wrong == [], offsets


def test_correction_formula_known_values():
    assert transfer.code_from_decisions([1] * 8) == 255
    assert transfer.code_from_decisions([-1] * 8) == 0
    assert transfer.code_from_decisions([0] * 7 + [1]) == 128
    assert transfer.code_from_decisions([0] * 7 + [-1]) == 127
    assert transfer.code_from_decisions([1] + [0] * 6 + [-1]) == 191


def test_correction_refuses_bad_decisions():
    with pytest.raises(ValueError):
        transfer.code_from_decisions([0] * 8)
    with pytest.raises(ValueError):
        transfer.code_from_decisions([2] + [0] * 6 + [1])
    with pytest.raises(ValueError):
        transfer.code_from_decisions([0] * 7)
