"""Wake-up time: from the fall of PD to the first code within 1 LSB of its tap, and the common mode in phase 1."""

import argparse
import sys

from measure import codes, waves

LIMIT_LSB = 1


def wake(table, supply):
    """(wake time in s, first code, its ideal, common-mode error in V at the first phase 1)."""
    half = supply / 2
    time = waves.column(table, "time")
    clock = waves.period(time, waves.column(table, "clk"), half)
    pd = waves.column(table, "pd")
    falls = waves.rising_edges(time, -pd, -half)
    if len(falls) == 0:
        raise waves.WaveError("PD never falls")
    release = falls[0]
    strobes = [edge for edge in waves.rising_edges(time, waves.column(table, "valid"), half) if edge > release]
    found = [entry for entry in codes.conversions(table, supply) if entry[4] > release]
    if not strobes or not found:
        raise waves.WaveError("no code after PD fell")
    good = [entry for entry in found if abs(entry[2] - entry[3]) <= LIMIT_LSB]
    if not good:
        raise waves.WaveError(f"no code within {LIMIT_LSB} LSB after PD fell ({len(found)} codes)")
    # phase 1 of the first conversion: the sample is 64 clocks before its strobe, clock 6 is settled
    settled = strobes[0] - (codes.CLOCKS_PER_CONVERSION - 6.5) * clock
    vcm = waves.value_at(time, waves.column(table, "vcm"), settled)
    error = max(abs((waves.value_at(time, waves.column(table, f"{name}p"), settled)
                     + waves.value_at(time, waves.column(table, f"{name}n"), settled)) / 2 - vcm)
                for name in ("out1", "out2"))
    return good[0][4] - release, found[0][2], found[0][3], error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of a wake run")
    parser.add_argument("--supply", type=float, required=True, help="DVDD in volts")
    arguments = parser.parse_args(argv)
    try:
        seconds, first, ideal, error = wake(waves.read_table(arguments.table), arguments.supply)
    except waves.WaveError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"first code {first}, ideal {ideal}")
    print(f"wake_us = {seconds * 1e6:.2f}")
    print(f"cm_error_mv = {error * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
