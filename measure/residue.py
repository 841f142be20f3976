"""Residue error of the MDAC under test in a residue run, referred to its input.

Vin is the MDAC's differential input when its unity-feedback switch opens in phase 1, and Vout its
differential output when the next stage's unity-feedback switch opens in phase 2. The error of a case is
|Vout - (2 Vin - d Vref)| / 2 in LSB, with Vref taken at the reference pins at the Vout instant.
"""

import argparse
import sys

import numpy as np

from measure import transfer, waves

# DR4 windows with both ends: (d, target Vin)
CASES = (
    (1, 0.0), (1, transfer.VREF / 2), (1, transfer.VREF),
    (0, -transfer.VREF / 2), (0, 0.0), (0, transfer.VREF / 2),
    (-1, -transfer.VREF), (-1, -transfer.VREF / 2), (-1, 0.0),
)
WINDOWS = {1: (0.0, transfer.VREF), 0: (-transfer.VREF / 2, transfer.VREF / 2), -1: (-transfer.VREF, 0.0)}
MATCH = 1e-6


def falling_edges(time, signal, threshold):
    return waves.rising_edges(time, -signal, -threshold)


def high_at(table, name, when, half):
    return waves.value_at(table["time"], waves.column(table, name), when) > half


def decision(table, when, half):
    d = [value for name, value in (("dacp2", 1), ("dacm2", -1), ("dacz2", 0)) if high_at(table, name, when, half)]
    if len(d) != 1:
        raise waves.WaveError(f"{len(d)} DAC switches closed at {when:g} s")
    return d[0]


def differential(table, positive, negative, when):
    time = table["time"]
    return (waves.value_at(time, waves.column(table, positive), when)
            - waves.value_at(time, waves.column(table, negative), when))


def residues(table, supply):
    """(d, target, vin, vout, vref, error_lsb) for every phase 1 sample and its phase 2 transfer."""
    half = supply / 2
    time = waves.column(table, "time")
    ufb1 = [t for t in falling_edges(time, waves.column(table, "ufb1"), half) if high_at(table, "samp1", t, half)]
    ufb2 = [t for t in falling_edges(time, waves.column(table, "ufb2"), half) if high_at(table, "samp2", t, half)]
    found = []
    for index, sample in enumerate(ufb2):
        following = ufb2[index + 1] if index + 1 < len(ufb2) else np.inf
        transfers = [t for t in ufb1 if sample < t < following]
        if len(transfers) != 1:
            raise waves.WaveError(f"{len(transfers)} next-stage samples after the sample at {sample:g} s")
        instant = transfers[0]
        d = decision(table, instant, half)
        target = waves.value_at(time, waves.column(table, "target"), sample)
        vin = differential(table, "out1p", "out1n", sample)
        vout = differential(table, "out2p", "out2n", instant)
        vref = differential(table, "vrefp", "vrefn", instant)
        error = abs(vout - (2 * vin - d * vref)) / 2 / transfer.LSB
        found.append((d, target, vin, vout, vref, error))
    return found


def check_cases(found):
    """Every case of CASES exactly once, and nothing else."""
    missing = []
    for d, target in CASES:
        count = sum(1 for fd, ft, *_ in found if fd == d and abs(ft - target) < MATCH)
        if count != 1:
            missing.append(f"d {d:+d} Vin {target:+.4f} V found {count} times")
    extra = [f"d {fd:+d} Vin {ft:+.4f} V" for fd, ft, *_ in found
             if not any(fd == d and abs(ft - target) < MATCH for d, target in CASES)]
    return missing + [f"{case} is not a case" for case in extra]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="wrdata table with time, ufb1, samp1, ufb2, samp2, dacp2, dacm2, dacz2, "
                                      "out1p, out1n, out2p, out2n, vrefp, vrefn, target")
    parser.add_argument("--supply", type=float, required=True, help="DVDD in volts")
    parser.add_argument("--figure", default="error_lsb")
    arguments = parser.parse_args(argv)
    try:
        found = residues(waves.read_table(arguments.table), arguments.supply)
    except waves.WaveError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    for d, target, vin, vout, vref, error in found:
        print(f"d {d:+d}  target {target:+.4f} V  Vin {vin:+.5f} V  Vout {vout:+.5f} V  "
              f"Vref {vref:.5f} V  error {error:.3f} LSB")
    problems = check_cases(found)
    if problems:
        for problem in problems:
            print(f"residue: {problem}", file=sys.stderr)
        return 1
    worst = max(found, key=lambda case: case[5])
    print(f"worst case: d {worst[0]:+d}, Vin {worst[2]:+.5f} V")
    print(f"{arguments.figure} = {worst[5]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
