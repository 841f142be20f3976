"""Phase margin of local loops broken at one device's gate, from a voltage and a current injection.

Each loop table holds, against frequency, the driving node and the gate side of the break in the run with
the series voltage source driven, and the current through that source in the run with the shunt current
source driven. Bode's return ratio T then follows from Middlebrook's double injection, and the margin is
180 degrees plus the phase of T at its first unity crossing.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import waves

GROUPS = ("booster", "follower")


class LoopError(ValueError):
    """A loop with no margin to give."""


def complex_column(table, name):
    return waves.column(table, f"{name}_re") + 1j * waves.column(table, f"{name}_im")


def read_loop(path):
    table = waves.read_table(path)
    return (waves.column(table, "frequency"), complex_column(table, "drive"), complex_column(table, "gate"),
            complex_column(table, "current"))


def return_ratio(drive, gate, current):
    voltage_ratio = -drive / gate
    current_ratio = current / (1 - current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, ratio):
    """(phase margin in degrees, unity crossing in Hz, low-frequency gain in dB)."""
    gain_db = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if not np.all(np.isfinite(gain_db)):
        raise LoopError("the return ratio is zero or not finite")
    if gain_db[0] <= 0:
        raise LoopError(f"the return ratio is {gain_db[0]:.1f} dB at {frequency[0]:g} Hz, so there is no loop")
    if abs(phase[0]) > 90:
        raise LoopError(f"the return ratio has {phase[0]:.0f} deg at {frequency[0]:g} Hz, so the loop is positive")
    below = np.nonzero(gain_db < 0)[0]
    if len(below) == 0:
        raise LoopError(f"no unity crossing up to {frequency[-1]:g} Hz")
    k = below[0] - 1
    x = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    crossover = frequency[k] * (frequency[k + 1] / frequency[k]) ** x
    return 180 + phase[k] + x * (phase[k + 1] - phase[k]), crossover, gain_db[0]


def worst(margins):
    """(name, margin) of the smallest margin."""
    if not margins:
        raise LoopError("no loops")
    name = min(margins, key=margins.get)
    return name, margins[name]


def figure(group, quantity, loop, rate, unit):
    """booster_phase_margin_amp_n_4k_deg, or follower_phase_margin_4k_deg for a group of one loop."""
    words = [group, quantity] + ([loop] if loop != group else []) + [rate, unit]
    return "_".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder with loop_LOOP_RATE.txt for every loop and rate")
    parser.add_argument("--rates", nargs="+", required=True)
    parser.add_argument("--booster", nargs="+", required=True, help="loops of the gain boosters")
    parser.add_argument("--follower", nargs="+", required=True, help="loops of the bias follower")
    arguments = parser.parse_args(argv)

    margins = {group: {} for group in GROUPS}
    failures = []
    for group in GROUPS:
        for rate in arguments.rates:
            for loop in getattr(arguments, group):
                try:
                    frequency, drive, gate, current = read_loop(Path(arguments.folder) / f"loop_{loop}_{rate}.txt")
                    pm, crossover, low_db = margin(frequency, return_ratio(drive, gate, current))
                except (waves.WaveError, LoopError) as error:
                    failures.append(f"{loop} at {rate}: {error}")
                    continue
                margins[group][f"{loop} at {rate}"] = pm
                print(f"{figure(group, 'phase_margin', loop, rate, 'deg')} = {pm:.2f}")
                print(f"{figure(group, 'crossover', loop, rate, 'hz')} = {crossover:.4g}")
                print(f"{figure(group, 'dc_gain', loop, rate, 'db')} = {low_db:.2f}")
    if failures:
        for failure in failures:
            print(f"loops: {failure}", file=sys.stderr)
        return 1

    for group in GROUPS:
        name, pm = worst(margins[group])
        print(f"worst {group} loop: {name}")
        print(f"{group}_phase_margin_deg = {pm:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
