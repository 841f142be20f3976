"""Code tables as a convert bench writes them, made by the tests into a scratch folder; generated, not measured.

Each table is what a convert bench writes: a 1 us clock, and for every entry (channel, level, code) a VALID
strobe 64 clocks after the sample of that channel's level, with CH and the tap moved away right after.
"""

from pathlib import Path

import numpy as np

SUPPLY = 1.2
CLOCK = 1e-6
STEP = 0.125e-6


def table(entries, path, drop=None, extra=None):
    conversions = len(entries) + 2
    time = np.arange(0, (conversions + 1) * 64 * CLOCK, STEP)
    clk = np.where((time % CLOCK) < CLOCK / 2, 0.0, SUPPLY)
    valid = np.zeros_like(time)
    codes = np.zeros((8, time.size))
    ch = np.zeros((2, time.size))
    ain = np.full((4, time.size), 0.6)
    for index, (channel, level, code) in enumerate(entries):
        sample = (index + 1) * 64 * CLOCK
        strobe = sample + 64 * CLOCK
        before = (time >= sample - 60 * CLOCK) & (time < sample + 4 * CLOCK)
        ch[0, before] = SUPPLY * (channel >> 1 & 1)
        ch[1, before] = SUPPLY * (channel & 1)
        ain[channel, before] = level
        # after the sample the bench is free to move both
        after = (time >= sample + 4 * CLOCK) & (time < sample + 10 * CLOCK)
        ch[0, after] = SUPPLY * (1 - (channel >> 1 & 1))
        ain[channel, after] = 0.3
        pulse = (time >= strobe) & (time < strobe + CLOCK)
        valid[pulse] = SUPPLY
        held = (time >= strobe) & (time < strobe + 64 * CLOCK)
        for bit in range(8):
            codes[7 - bit, held] = SUPPLY * (code >> bit & 1)
    columns = {"time": time, "clk": clk, "valid": valid}
    columns |= {f"code{7 - row}": codes[row] for row in range(8)}
    columns |= {"ch1": ch[0], "ch0": ch[1]}
    columns |= {f"ain{k}": ain[k] for k in range(4)}
    for name, shape in (extra or {}).items():
        columns[name] = shape(time)
    if drop:
        del columns[drop]
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[n][i]:.8e}" for n in names) for i in range(time.size)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


LSB = 0.6 / 256

CASES = {
    # exact codes on all four channels
    "exact": [(0, 0.3, 0), (1, 0.3 + 37.5 * LSB, 37), (2, 0.3 + 128.2 * LSB, 128), (3, 0.9, 255)],
    # one code 3 high in the middle, one 1 low at the end
    "worst_middle": [(0, 0.3 + 10.5 * LSB, 10), (2, 0.3 + 99.5 * LSB, 102), (1, 0.3 + 200.5 * LSB, 199)],
    # the same errors in the other order
    "worst_first": [(1, 0.3 + 200.5 * LSB, 199), (0, 0.3 + 10.5 * LSB, 10), (2, 0.3 + 99.5 * LSB, 102)],
    # one code 2 low
    "two_low": [(3, 0.3 + 64.5 * LSB, 62), (0, 0.3 + 1.5 * LSB, 1)],
}
