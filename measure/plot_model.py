"""Spectrum, DNL and INL of the real-number model for the datasheet, from a parameter file of the model bench."""

import argparse
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import model_fit  # noqa: E402


def spectrum_plot(codes, cycles, path, title):
    values = np.asarray(codes, dtype=float)
    count = len(values)
    power = np.abs(np.fft.rfft(values - values.mean()) / count) ** 2
    power[1:] *= 2
    db = 10 * np.log10(np.maximum(power, 1e-30) / power[cycles])
    frequency = np.arange(len(power)) / count
    result = model_fit.spectrum(codes, cycles)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency[1:], db[1:], linewidth=0.7)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dB relative to the signal")
    axes.set_ylim(-120, 5)
    axes.set_title(f"{title}: SNDR {result['sndr_db']:.2f} dB, SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return result


def linearity_plot(codes, path, title):
    dnl, inl = model_fit.linearity(codes)
    code = np.arange(1, 1 + len(dnl))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.step(code, dnl, where="mid", linewidth=0.7)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(code, inl, linewidth=0.7)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(title, fontsize=9)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return dnl, inl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="model_params.txt written by the model bench")
    parser.add_argument("--title", required=True, help="the run that made the parameters")
    parser.add_argument("--folder", default="build/model/plots")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        sine = model_fit.convert_levels(model_fit.sine_levels(), parameters=arguments.parameters,
                                        folder=folder / "sine")
        result = spectrum_plot(sine, model_fit.CYCLES, out / "model_spectrum.png", arguments.title)
        hits = 128
        count = (256 + 4) * hits
        ramp = (model_fit.SPAN_LOW - 2 * model_fit.LSB
                + (2 * model_fit.FULL_SCALE + 4 * model_fit.LSB) * (np.arange(count) + 0.5) / count)
        codes = model_fit.convert_levels(ramp, parameters=arguments.parameters, folder=folder / "ramp")
        dnl, inl = linearity_plot(codes, out / "model_linearity.png", f"{arguments.title}, ramp of {count} samples")
    except (OSError, model_fit.BenchError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"dnl = {dnl.min():.3f} .. {dnl.max():.3f} LSB, inl = {inl.min():.3f} .. {inl.max():.3f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
