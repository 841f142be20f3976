import math

import numpy as np
import pytest

import model_cases as cases
from measure import model_fit

LSB = model_fit.LSB


def ideal_codes(levels):
    return np.clip(np.floor((np.asarray(levels) - 0.3) / LSB), 0, 255).astype(int)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_fit.build(tmp_path_factory.mktemp("model"))


# ideal model with adc_control

def test_ideal_model_reads_every_level(binary, tmp_path):
    random = np.random.default_rng(2)
    transitions = np.arange(256)
    near = np.concatenate([0.3 + (transitions + 0.01) * LSB, 0.3 + (transitions + 0.99) * LSB,
                           0.3 + (transitions + 0.15) * LSB, 0.3 + (transitions + 0.85) * LSB])
    levels = np.concatenate([near, random.uniform(0.3, 0.9, 20000 - len(near))])
    channels = np.arange(len(levels)) % 4
    codes = model_fit.convert_levels(levels, channels, folder=tmp_path, binary=binary)
    wrong = np.nonzero(codes != ideal_codes(levels))[0]
    assert len(levels) == 20000
    assert len(wrong) == 0, f"{len(wrong)} levels read wrong, first at {levels[wrong[0]]:.6f} V"


def test_ideal_model_clamps_beyond_the_span(binary, tmp_path):
    codes = model_fit.convert_levels([0.29, 0.91, 0.3 + 0.5 * LSB, 0.9 - 0.5 * LSB], folder=tmp_path, binary=binary)
    assert list(codes) == [0, 255, 0, 255]


def test_s2d_offset_moves_codes(binary, tmp_path):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("OFFSET_S2D 0.00234375\n")
    level = 0.3 + 100.5 * LSB
    assert list(model_fit.convert_levels([level], parameters=parameters, folder=tmp_path, binary=binary)) == [101]


# failures

def test_unknown_parameter_fails(binary, tmp_path):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(cases.PARAMETERS_UNKNOWN)
    with pytest.raises(model_fit.BenchError, match="Icarus run failed"):
        model_fit.convert_levels([0.5], parameters=parameters, folder=tmp_path, binary=binary)


def test_unreadable_parameter_fails(binary, tmp_path):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(cases.PARAMETERS_UNREADABLE)
    with pytest.raises(model_fit.BenchError, match="Icarus run failed"):
        model_fit.convert_levels([0.5], parameters=parameters, folder=tmp_path, binary=binary)


def test_missing_binary_fails(tmp_path):
    with pytest.raises(model_fit.BenchError, match="Icarus run failed"):
        model_fit.convert_levels([0.5], folder=tmp_path, binary=tmp_path / "missing.vvp")


def test_garbled_codes_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("12\n4x\n")
    with pytest.raises(model_fit.BenchError, match="not a code"):
        model_fit.read_codes(path)


def test_figures_are_read():
    found = model_fit.figures(cases.BLOCKS_LOG, cases.BLOCK_FIGURES, "blocks")
    assert found["noise_ufb_4k_v"] == pytest.approx(238.129e-6)
    assert found["c_mdac_total_f"] == pytest.approx(640.2e-15)


def test_missing_figure_fails():
    with pytest.raises(model_fit.BenchError, match="no noise_ufb_4k_v"):
        model_fit.figures(cases.BLOCKS_LOG_MISSING, cases.BLOCK_FIGURES, "blocks")


def test_garbled_figure_fails():
    with pytest.raises(model_fit.BenchError, match="no c_s2d_total_f"):
        model_fit.figures(cases.BLOCKS_LOG_GARBLED, cases.BLOCK_FIGURES, "blocks")


def test_failed_ngspice_run_fails(tmp_path):
    deck = "failing deck\nR1 a 0 1k\nX1 a b missing_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model_fit.BenchError, match="ngspice broken"):
        model_fit.simulate(tmp_path, "broken", deck)


# spectrum

def test_quantised_sine():
    levels = model_fit.sine_levels()
    result = model_fit.spectrum(ideal_codes(levels), model_fit.CYCLES)
    # 6.02 * 8 + 1.76 dB, less 0.15 dB of level
    assert result["sndr_db"] == pytest.approx(49.8, abs=0.3)
    assert result["enob"] == pytest.approx(8.0, abs=0.05)


def test_sine_with_a_known_tone():
    index = np.arange(4096)
    signal = np.sin(2 * np.pi * 67 * index / 4096)
    tone = 0.01 * np.sin(2 * np.pi * 201 * index / 4096 + 0.4)
    result = model_fit.spectrum(signal + tone, 67)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["sfdr_db"] == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.01, 0.003), (0.003, 0.01)])
def test_largest_spur_sets_sfdr(first, second):
    index = np.arange(4096)
    record = (np.sin(2 * np.pi * 67 * index / 4096) + first * np.sin(2 * np.pi * 201 * index / 4096)
              + second * np.sin(2 * np.pi * 1500 * index / 4096))
    result = model_fit.spectrum(record, 67)
    assert result["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(-10 * math.log10(first ** 2 + second ** 2), abs=0.01)


def test_incoherent_record_fails():
    with pytest.raises(model_fit.BenchError, match="coherent"):
        model_fit.spectrum(np.sin(2 * np.pi * 64 * np.arange(2048) / 2048), 64)


def test_linearity_of_a_missing_code():
    codes = np.repeat(np.arange(256), 10)
    codes = codes[codes != 100]
    dnl, inl = model_fit.linearity(codes)
    assert dnl[100 - 1] == pytest.approx(-1.0, abs=0.01)
    assert np.delete(dnl, 100 - 1) == pytest.approx(1 / 253, abs=0.01)


# fits

def test_time_constant_of_a_unity_feedback_state():
    frequency = np.logspace(3, 9, 241)
    response = cases.single_pole(72e-9, frequency)
    table = {"frequency": frequency, "h_re": response.real, "h_im": response.imag}
    assert model_fit.fit_tau(table) == pytest.approx(72e-9, rel=0.01)


def test_time_constant_of_an_amplify_state():
    frequency = np.logspace(3, 9, 241)
    response = cases.integrator_pole(0.37e-6, frequency)
    table = {"frequency": frequency, "h_re": response.real, "h_im": response.imag}
    assert model_fit.fit_tau(table) == pytest.approx(0.37e-6, rel=0.01)


def test_gain_fit():
    target = np.linspace(-0.4, 0.4, 81)
    gain = 1e4
    vod = target * gain / (1 + gain)
    vid = vod / gain + 2e-3 * vod ** 3 + 1e-4
    coefficients, swing, offset = model_fit.fit_gain({"v-sweep": target, "vod": vod, "vid": vid})
    assert coefficients[0] == pytest.approx(1 / gain, rel=0.01)
    assert coefficients[1] == pytest.approx(2e-3, rel=0.05)
    assert offset == pytest.approx(1e-4, rel=0.01)
    assert model_fit.gain_db(coefficients, 0.0) == pytest.approx(80.0, abs=0.1)


def test_current_fit():
    vin = np.linspace(-0.2, 0.2, 161)
    current = 200e-9 * np.tanh(vin / 0.065)
    gm, largest, slew_input = model_fit.fit_current({"v-sweep": vin, "iout": current})
    assert gm == pytest.approx(200e-9 / 0.065, rel=0.01)
    assert largest == pytest.approx(200e-9 * math.tanh(0.2 / 0.065), rel=0.01)
    assert slew_input == pytest.approx(0.065 * math.tanh(0.2 / 0.065), rel=0.02)
