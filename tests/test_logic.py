from pathlib import Path

import pytest

from measure import icarus, logic_bench, logic_reset

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_bench_pass_counts_zero():
    total, per_case = logic_bench.failures(read("logic_bench_pass.log"))
    assert total == 0
    assert per_case == {"reset_wake": 0, "codes_4k_ends": 0, "ch_during_pd": 0}


def test_bench_failures_counted_per_case():
    total, per_case = logic_bench.failures(read("logic_bench_fail.log"))
    assert total == 3
    assert per_case["codes_4k_ends"] == 1
    assert per_case["ch_during_pd"] == 2


@pytest.mark.parametrize("name", ["logic_bench_cut.log", "logic_bench_miscount.log", "logic_bench_garbled.log"])
def test_bench_incomplete_log_fails(name):
    with pytest.raises(ValueError):
        logic_bench.failures(read(name))


def test_bench_empty_log_fails():
    with pytest.raises(ValueError):
        logic_bench.failures("")


def test_reset_clean_has_no_unknown():
    assert logic_reset.unknown_outputs(read("logic_reset_clean.log"), min_samples=6) == []


def test_reset_planted_x_and_z_count():
    # the all-X sample before the release must not count
    unknown = logic_reset.unknown_outputs(read("logic_reset_planted.log"), min_samples=6)
    assert unknown == ["tap[3]", "valid"]


def test_reset_needs_enough_samples():
    with pytest.raises(ValueError):
        logic_reset.unknown_outputs(read("logic_reset_clean.log"), min_samples=7)


@pytest.mark.parametrize("name", ["logic_reset_cut.log", "logic_reset_garbled.log"])
def test_reset_incomplete_log_fails(name):
    with pytest.raises(ValueError):
        logic_reset.unknown_outputs(read(name), min_samples=1)


def test_reset_missing_log_fails():
    with pytest.raises(ValueError):
        logic_reset.unknown_outputs("", min_samples=1)


def test_gate_module_skips_kit_cells(tmp_path):
    netlist = tmp_path / "gates.v"
    netlist.write_text("module sg13g2_inv_1 (Y, A);\nendmodule\nmodule adc_control (clk);\nendmodule\n")
    assert icarus.gate_module(netlist) == "adc_control"


def test_gate_module_missing_netlist(tmp_path):
    with pytest.raises(icarus.SimulationError):
        icarus.gate_module(tmp_path / "none.v")


def test_bench_fails_without_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(icarus, "NETLIST", tmp_path / "none.v")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["--views", "gates"]) == 1
    assert logic_reset.main(["--views", "gates"]) == 1
