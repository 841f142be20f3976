"""Failures of the self-checking logic testbench around the model, on the RTL and on the gate netlist."""

import argparse
import re
import sys

from measure import icarus

TESTBENCH = icarus.ROOT / "tb" / "adc_control_tb.sv"
MODEL = icarus.ROOT / "model" / "savcyc_model.sv"

SUMMARY = re.compile(r"^summary cases (\d+) failures (\d+)\s*$", re.M)
CASE = re.compile(r"^case (\S+) failures (\d+)\s*$", re.M)
FAIL = re.compile(r"^FAIL (\S+) ", re.M)
SHOWN = 20


def failures(log):
    """(total failures, {case: failures}) from a testbench log; ValueError if it is incomplete."""
    found = SUMMARY.findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one summary line, found {len(found)}")
    cases, total = int(found[0][0]), int(found[0][1])
    per_case = {name: int(count) for name, count in CASE.findall(log)}
    if len(per_case) != cases:
        raise ValueError(f"summary names {cases} cases, the log lists {len(per_case)}")
    if cases == 0:
        raise ValueError("no cases ran")
    listed = len(FAIL.findall(log))
    if listed != total or sum(per_case.values()) != total:
        raise ValueError(f"summary says {total} failures, the log lists {listed}")
    return total, per_case


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--views", default="rtl,gates", help="comma-separated: rtl, gates")
    arguments = parser.parse_args(argv)
    folder = icarus.work_folder("logic_bench")
    total = 0
    for view in arguments.views.split(","):
        try:
            sources, defines = icarus.design(view, folder)
            log = icarus.compile_and_run(f"bench_{view}", TESTBENCH, sources + [MODEL], defines, folder)
            count, per_case = failures(log)
        except (icarus.SimulationError, ValueError) as error:
            print(f"logic_bench: {view}: {error}", file=sys.stderr)
            return 1
        lines = [line for line in log.splitlines() if line.startswith("FAIL ")]
        for line in lines[:SHOWN]:
            print(f"{view}: {line}")
        if len(lines) > SHOWN:
            print(f"{view}: {len(lines) - SHOWN} more failures in {folder / f'bench_{view}.log'}")
        missed = [name for name, count_ in per_case.items() if count_]
        print(f"{view}: {count} failures in {len(per_case)} cases" + (f" ({', '.join(missed)})" if missed else ""))
        total += count
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
