"""Residue tables as the residue bench writes them, made by the tests into a scratch folder; generated, not measured.

Each case takes 24 clocks of 1 us: phase 8, phase 1 (the MDAC under test samples out1 and its unity-feedback
switch opens at clock 7) and phase 2 (it amplifies with d and the next stage's switch opens at clock 7).
An entry (d, target, error) gives Vin = target + 0.5 mV and Vout = 2 Vin - d Vref + 2 error LSB.
"""

from pathlib import Path

import numpy as np

SUPPLY = 1.2
CLOCK = 1e-6
STEP = 0.125e-6
LSB = 0.6 / 256
VREF = 0.3
VREFP = 0.7496
VREFN = 0.4502
OFFSET = 0.5e-3

CASES = {
    "exact": [(1, 0.0, 0), (1, 0.15, 0), (1, 0.3, 0), (0, -0.15, 0), (0, 0.0, 0), (0, 0.15, 0),
              (-1, -0.3, 0), (-1, -0.15, 0), (-1, 0.0, 0)],
    # one case 0.2 LSB high, the others smaller either way
    "known": [(1, 0.0, 0.05), (1, 0.15, -0.1), (1, 0.3, 0.03), (0, -0.15, 0.0), (0, 0.0, -0.12),
              (0, 0.15, 0.02), (-1, -0.3, 0.2), (-1, -0.15, -0.01), (-1, 0.0, 0.04)],
    # the worst error first, then last
    "worst_first": [(-1, -0.3, -0.17), (1, 0.0, 0.05), (1, 0.15, 0.06), (1, 0.3, 0.07), (0, -0.15, 0.08),
                    (0, 0.0, 0.09), (0, 0.15, 0.1), (-1, -0.15, 0.11), (-1, 0.0, 0.12)],
    "worst_last": [(1, 0.0, 0.05), (1, 0.15, 0.06), (1, 0.3, 0.07), (0, -0.15, 0.08), (0, 0.0, 0.09),
                   (0, 0.15, 0.1), (-1, -0.15, 0.11), (-1, 0.0, 0.12), (-1, -0.3, -0.17)],
}


def table(entries, path, drop=None):
    clocks = 24 * len(entries) + 8
    time = np.arange(0, clocks * CLOCK, STEP)
    clock = np.floor(time / CLOCK + 1e-9).astype(int)
    columns = {name: np.zeros_like(time) for name in
               ("ufb1", "samp1", "ufb2", "samp2", "dacp2", "dacm2", "dacz2", "out1p", "out1n", "out2p", "out2n")}
    columns["vrefp"] = np.full_like(time, VREFP)
    columns["vrefn"] = np.full_like(time, VREFN)
    columns["target"] = np.zeros_like(time)
    vref = VREFP - VREFN
    previous = None
    for index, (d, target, error) in enumerate(entries):
        start = 24 * index
        local = clock - start
        in_case = (local >= 0) & (local < 24)
        dac = {1: "dacp2", -1: "dacm2", 0: "dacz2"}
        # phase 8: the next stage resets in unity feedback, the MDAC amplifies the previous case again
        columns["ufb1"][in_case & (local >= 1) & (local <= 6)] = SUPPLY
        if previous is not None:
            columns[dac[previous]][in_case & (local >= 1) & (local <= 7)] = SUPPLY
        # phase 1
        vin = target + OFFSET
        sampling = in_case & (local >= 8) & (local < 16)
        columns["samp2"][in_case & (local >= 9) & (local <= 15)] = SUPPLY
        columns["ufb2"][in_case & (local >= 9) & (local <= 14)] = SUPPLY
        columns["out1p"][sampling] = 0.6 + vin / 2
        columns["out1n"][sampling] = 0.6 - vin / 2
        # phase 2
        vout = 2 * vin - d * vref + 2 * error * LSB
        amplify = in_case & (local >= 16)
        columns["samp1"][in_case & (local >= 17) & (local <= 23)] = SUPPLY
        columns["ufb1"][in_case & (local >= 17) & (local <= 22)] = SUPPLY
        columns[dac[d]][in_case & (local >= 17) & (local <= 23)] = SUPPLY
        columns["out2p"][amplify] = 0.6 + vout / 2
        columns["out2n"][amplify] = 0.6 - vout / 2
        columns["target"][in_case] = target
        previous = d
    columns = {"time": time} | columns
    if drop:
        del columns[drop]
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[n][i]:.8e}" for n in names) for i in range(time.size)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path
