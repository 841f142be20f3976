"""Codes of a convert run, paired with the tap that each came from, against the ideal transfer.

A code belongs to the sample taken one conversion (64 clocks) before its VALID strobe, and to the channel
that was latched before that sample, so channel and level are read one clock before the sampling edge.
"""

import argparse
import sys

from measure import transfer, waves

CLOCKS_PER_CONVERSION = 64
CODE_BITS = [f"code{bit}" for bit in range(7, -1, -1)]


def conversions(table, supply):
    """(channel, level, code, ideal, strobe time) for every VALID strobe in the table."""
    half = supply / 2
    time = waves.column(table, "time")
    clock = waves.period(time, waves.column(table, "clk"), half)
    found = []
    for strobe in waves.rising_edges(time, waves.column(table, "valid"), half):
        middle = strobe + clock / 2
        code = sum((waves.value_at(time, waves.column(table, name), middle) > half) << (7 - index)
                   for index, name in enumerate(CODE_BITS))
        before_sample = strobe - (CLOCKS_PER_CONVERSION + 1) * clock
        channel = ((waves.value_at(time, waves.column(table, "ch1"), before_sample) > half) << 1
                   | (waves.value_at(time, waves.column(table, "ch0"), before_sample) > half))
        level = waves.value_at(time, waves.column(table, f"ain{channel}"), before_sample)
        found.append((channel, level, code, transfer.ideal_code(level), strobe))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="wrdata table with time, clk, valid, code7..code0, ch1, ch0, ain0..ain3")
    parser.add_argument("--supply", type=float, required=True, help="DVDD in volts")
    parser.add_argument("--expect", type=int, required=True, help="number of codes the run must give")
    parser.add_argument("--figure", default="max_error_lsb")
    arguments = parser.parse_args(argv)
    try:
        found = conversions(waves.read_table(arguments.table), arguments.supply)
    except waves.WaveError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    for channel, level, code, ideal, _ in found:
        print(f"channel {channel}  level {level:.5f} V  code {code:3d}  ideal {ideal:3d}")
    if len(found) != arguments.expect:
        print(f"codes: {len(found)} codes, expected {arguments.expect}", file=sys.stderr)
        return 1
    print(f"{arguments.figure} = {max(abs(code - ideal) for _, _, code, ideal, _ in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
