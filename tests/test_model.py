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


# static transfer

def test_s2d_offset_is_the_transfer_offset(binary, tmp_path):
    offset, gain_error = model_fit.transfer_errors({"OFFSET_S2D": 0.3 * LSB}, "4k", tmp_path, binary)
    assert offset == pytest.approx(-0.3, abs=0.01)
    assert gain_error == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("rate", ["4k", "400"])
def test_s2d_ratio_is_a_gain_error(binary, tmp_path, rate):
    # transitions at 128 + (k - 128) / 1.004 LSB
    offset, gain_error = model_fit.transfer_errors({"C3_C4": 1.004}, rate, tmp_path, binary)
    assert offset == pytest.approx(128 - 127 / 1.004 - 1, abs=0.01)
    assert gain_error == pytest.approx(254 / 1.004 - 254, abs=0.01)


def test_transition_out_of_reach_fails(binary, tmp_path):
    with pytest.raises(model_fit.BenchError, match="no transition to code 1"):
        model_fit.transitions({"C3_C4": 1.05}, "4k", tmp_path, binary, reach=3.0)


def test_transfer_far_off_still_measured(binary, tmp_path):
    offset, gain_error = model_fit.transfer_errors({"C3_C4": 1.05}, "4k", tmp_path, binary)
    assert gain_error == pytest.approx(254 / 1.05 - 254, abs=0.1)


def test_terms_carry_their_share(binary, tmp_path):
    report = model_fit.transfer_report({"OFFSET_S2D": 0.3 * LSB, "C3_C4": 1.004}, tmp_path, binary)
    assert report["offset_4k_from_injection_lsb"] == pytest.approx(-0.3, abs=0.02)
    assert report["gain_error_400_from_ratios_lsb"] == pytest.approx(254 / 1.004 - 254, abs=0.02)
    assert report["offset_400_from_gain_lsb"] == pytest.approx(0.0, abs=0.01)
    assert report["gain_error_4k_from_trips_lsb"] == pytest.approx(0.0, abs=0.01)


# gain at the span ends

@pytest.mark.parametrize("gains", [(79.3, 75.9), (75.9, 79.3)])
def test_span_end_gain_is_the_lower_rate(gains):
    report = {"gain_span_end_4k_db": gains[0], "gain_span_end_400_db": gains[1]}
    assert model_fit.least_span_end_gain(report) == 75.9


def test_gain_is_scaled_at_the_span_end():
    fitted = model_fit.read_parameters_text(cases.PARAMETERS_FITTED)
    scaled = model_fit.gain_scaled(fitted, "4k", 60.0)
    curve = [scaled[f"G{order}_4K"] for order in (1, 3, 5)]
    assert model_fit.gain_db(curve, model_fit.SPAN_END) == pytest.approx(60.0, abs=1e-9)
    assert scaled["G3_4K"] / scaled["G1_4K"] == pytest.approx(fitted["G3_4K"] / fitted["G1_4K"])
    assert scaled["TRIP_SIGN"] == fitted["TRIP_SIGN"]


@pytest.mark.parametrize("offset", [0.6, -0.6])
def test_span_end_error_either_way(binary, tmp_path, offset):
    parameters = {"G1_4K": 1e-5, "OFFSET_S2D": offset * LSB}
    assert model_fit.span_end_error(parameters, "4k", 100.0, tmp_path, binary) == 1
    parameters["OFFSET_S2D"] = offset / 3 * LSB
    assert model_fit.span_end_error(parameters, "4k", 100.0, tmp_path, binary) == 0


def test_low_gain_moves_the_span_ends(binary, tmp_path):
    parameters = {"G1_400": 1e-5}
    assert model_fit.span_end_error(parameters, "400", 80.0, tmp_path, binary) == 0
    assert model_fit.span_end_error(parameters, "400", 40.0, tmp_path, binary) >= 1


def test_gain_limit_finds_the_edge(monkeypatch, tmp_path):
    monkeypatch.setattr(model_fit, "span_end_error", lambda parameters, rate, gain, *rest: int(gain < 57.3))
    assert model_fit.gain_limit({}, "4k", tmp_path, None) == pytest.approx(57.3, abs=0.05)


def test_gain_limit_takes_the_highest_failure(monkeypatch, tmp_path):
    monkeypatch.setattr(model_fit, "span_end_error",
                        lambda parameters, rate, gain, *rest: int(79 <= gain < 81 or gain < 50))
    assert model_fit.gain_limit({}, "4k", tmp_path, None) == pytest.approx(81.0, abs=0.05)


def test_gain_limit_that_never_fails_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(model_fit, "span_end_error", lambda *arguments: 0)
    with pytest.raises(model_fit.BenchError, match="read right"):
        model_fit.gain_limit({}, "4k", tmp_path, None)


@pytest.mark.parametrize("limits", [(55.0, 61.0), (61.0, 55.0)])
def test_gain_limit_is_the_worse_rate(monkeypatch, tmp_path, limits):
    path = tmp_path / "parameters.txt"
    path.write_text("G1_4K 1e-4\nG3_4K 0\nG5_4K 0\nG1_400 2e-4\nG3_400 0\nG5_400 0\n")
    monkeypatch.setattr(model_fit, "build", lambda folder: None)
    monkeypatch.setattr(model_fit, "gain_limit", lambda parameters, rate, *rest: dict(zip(("4k", "400"), limits))[rate])
    report = model_fit.gain_limit_report(path, tmp_path)
    assert report["gain_limit_db"] == 61.0
    assert report["gain_span_end_4k_db"] == pytest.approx(80.0)
    assert report["gain_margin_db"] == pytest.approx(20 * math.log10(5e3) - 61.0)


@pytest.mark.parametrize("text", [cases.PARAMETERS_NO_VALUE, cases.PARAMETERS_NOT_A_NUMBER, ""])
def test_garbled_parameter_file_fails(text):
    with pytest.raises(model_fit.BenchError):
        model_fit.read_parameters_text(text)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        model_fit.read_parameters(tmp_path / "missing.txt")
