"""Outputs of adc_control that are X or Z at any sample after RST_N is released, on the RTL and the gate netlist."""

import argparse
import re
import sys

from measure import icarus

TESTBENCH = icarus.ROOT / "tb" / "adc_control_reset_tb.sv"
# wake-up and one conversion, sampled at both edges of every clock
MIN_SAMPLES = 2 * (107 + 64)


def unknown_outputs(log, min_samples=MIN_SAMPLES):
    """Names of the outputs seen X or Z after the release; ValueError if the log is incomplete."""
    lines = log.splitlines()
    header = [line.split()[1:] for line in lines if line.startswith("outputs ")]
    if len(header) != 1 or not header[0]:
        raise ValueError("no output list")
    names = header[0]
    released = [index for index, line in enumerate(lines) if line.startswith("released ")]
    if len(released) != 1:
        raise ValueError("no reset release")
    done = [line for line in lines if line.startswith("done ")]
    if len(done) != 1:
        raise ValueError("the run did not finish")
    unknown = set()
    samples = 0
    for line in lines[released[0] + 1:]:
        if not line.startswith("sample "):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[2] not in ("rise", "fall") or len(fields[3]) != len(names):
            raise ValueError(f"garbled sample: {line}")
        bits = fields[3].lower()
        if set(bits) - set("01xz"):
            raise ValueError(f"garbled sample: {line}")
        unknown.update(name for name, bit in zip(names, bits) if bit in "xz")
        samples += 1
    if samples < min_samples:
        raise ValueError(f"{samples} samples after the release, at least {min_samples} needed")
    return sorted(unknown, key=names.index)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--views", default="rtl,gates", help="comma-separated: rtl, gates")
    arguments = parser.parse_args(argv)
    folder = icarus.work_folder("logic_reset")
    total = 0
    for view in arguments.views.split(","):
        try:
            sources, defines = icarus.design(view, folder)
            log = icarus.compile_and_run(f"reset_{view}", TESTBENCH, sources, defines, folder)
            unknown = unknown_outputs(log)
        except (icarus.SimulationError, ValueError) as error:
            print(f"logic_reset: {view}: {error}", file=sys.stderr)
            return 1
        print(f"{view}: {len(unknown)} unknown outputs" + (f" ({' '.join(unknown)})" if unknown else ""))
        total += len(unknown)
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
