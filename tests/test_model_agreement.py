import pytest

from measure import model_agreement


def test_worst_difference_known_answer():
    assert model_agreement.worst_difference([0, 127, 128, 255], [0, 127, 130, 255]) == 2
    assert model_agreement.worst_difference([0, 127, 128, 255], [0, 127, 128, 255]) == 0


def test_worst_difference_sign_and_order():
    assert model_agreement.worst_difference([10, 20], [13, 19]) == 3
    assert model_agreement.worst_difference([13, 19], [10, 20]) == 3
    assert model_agreement.worst_difference([20, 10], [19, 13]) == 3


@pytest.mark.parametrize("transistor, model", [([], []), ([1, 2], [1]), ([1], [1, 2])])
def test_worst_difference_needs_pairs(transistor, model):
    with pytest.raises(ValueError):
        model_agreement.worst_difference(transistor, model)


def test_deck_is_the_convert_bench_cut_to_four(tmp_path):
    text = model_agreement.deck("header.spice", "cells.spice", tmp_path)
    assert ".param conversions=4" in text
    assert "$ROOT" not in (tmp_path / "savcyc.spice").read_text()
    assert f".include {tmp_path / 'savcyc.spice'}" in text
    assert ".include pacing.inc" not in text


def test_missing_include_fails(tmp_path):
    bench = tmp_path / "bench.inc"
    bench.write_text("* bench\n.include nothere.inc\n")
    with pytest.raises(FileNotFoundError):
        model_agreement.flatten(bench, tmp_path)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_DVDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_agreement.main([]) == 1


def test_logic_reached_by_a_lower_case_link(tmp_path):
    folder = tmp_path / "Run_With_Capitals"
    folder.mkdir()
    model_agreement.deck("header.spice", "cells.spice", folder)
    text = (folder / "savcyc.spice").read_text()
    assert 'sim_args=["./adc_control.vvp"]' in text
    assert (folder / "adc_control.vvp").resolve() == (model_agreement.ROOT / "build" / "rtl" / "adc_control.vvp")


def test_missing_logic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_agreement.link(tmp_path, tmp_path / "absent.vvp")


def test_nested_bench_includes_are_inlined(tmp_path):
    text = model_agreement.deck("header.spice", "cells.spice", tmp_path)
    assert ".include macro.inc" not in text
    assert text.count("Xadc avdd 0 dvdd 0") == 1
    assert "VAIN0 ain0_src" in text
