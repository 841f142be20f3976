"""Loop tables as the local loop bench writes them, made by the tests into a scratch folder; generated, not measured.

The loop is a controlled source -A(f) Vgate behind an output impedance Zo, driving a gate side of admittance
Yin. Its return ratio is A / (1 + Zo Yin). With A = A0 / (1 + jf/p1) and Zo Yin = jf/p2, that is a two-pole
loop whose margin at the crossover fc is 180 - atan(fc/p1) - atan(fc/p2) degrees.
"""

import math

import numpy as np

FREQUENCY = np.logspace(1, 10, 181)
P1 = 1e3


def expected_margin(crossover, p2):
    return 180 - math.degrees(math.atan(crossover / P1)) - math.degrees(math.atan(crossover / p2))


def injections(crossover, p2, gain_scale=1.0):
    """(drive, gate, current) of the voltage and current runs, for a unity crossing at crossover."""
    a0 = gain_scale * math.hypot(1, crossover / P1) * math.hypot(1, crossover / p2)
    a = a0 / (1 + 1j * FREQUENCY / P1)
    loading = 1j * FREQUENCY / p2
    gate = 1 / (1 + a + loading)
    drive = -(a + loading) * gate
    current = (1 + a) / (1 + a + loading)
    return drive, gate, current


def write(path, drive, gate, current, drop=None, garble=None):
    columns = {"frequency": FREQUENCY}
    for name, values in (("drive", drive), ("gate", gate), ("current", current)):
        columns[f"{name}_re"] = values.real
        columns[f"{name}_im"] = values.imag
    columns.pop(drop, None)
    names = list(columns)
    rows = [" ".join(f"{columns[name][index]:.9e}" for name in names) for index in range(len(FREQUENCY))]
    if garble is not None:
        rows[garble] = rows[garble].replace("e", "x", 1)
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def folder(path, loops):
    """loops: {(loop, rate): (crossover, p2)}"""
    for (loop, rate), (crossover, p2) in loops.items():
        write(path / f"loop_{loop}_{rate}.txt", *injections(crossover, p2))
    return path
