"""Routed adc_control from the stock OpenROAD flow: router violations and slack at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DESIGN = Path("ihp-sg13g2") / "adc_control" / "base"

# OpenSTA gives 1e30 for a check with no constrained path.
UNCONSTRAINED = 1e29


class FlowError(Exception):
    pass


def route_violations(text):
    """Violations left by the detailed router, from its log."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("no violation count in the router log")
    return int(counts[-1])


def slacks(text, corner):
    """(setup, hold) worst slack in ns from a report of flow/sta_corner.tcl."""
    fields = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2:
            fields[words[0]] = words[1]
    if fields.get("corner") != corner:
        raise FlowError(f"report is not of the {corner} corner")
    values = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            value = float(fields[name])
        except (KeyError, ValueError):
            raise FlowError(f"no {name} in the {corner} report") from None
        if not abs(value) < UNCONSTRAINED:
            raise FlowError(f"{name} at the {corner} corner has no constrained path")
        values.append(value)
    return tuple(values)


def run(command, log, env=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise FlowError(f"{command[0]} failed, see {log}")


def main():
    root = Path.cwd()
    try:
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    except KeyError as missing:
        print(f"logic_flow: {missing} is not set", file=sys.stderr)
        return 1

    try:
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        run([str(root / "flow" / "run_flow.sh"), str(work), "finish"], work.parent / "flow.log")
        results = work / "results" / DESIGN
        violations = route_violations((work / "logs" / DESIGN / "5_2_route.log").read_text())

        figures = {}
        for corner, liberty in LIBERTY.items():
            report = work.parent / f"sta_{corner}.txt"
            env = dict(os.environ, CORNER=corner, LIBERTY=str(kit / liberty), ODB=str(results / "6_final.odb"),
                       SPEF=str(results / "6_final.spef"), SDC=str(root / "flow" / "constraint.sdc"),
                       REPORT=str(report))
            report.unlink(missing_ok=True)
            run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(root / "flow" / "sta_corner.tcl")],
                work.parent / f"sta_{corner}.log", env)
            figures[corner] = slacks(report.read_text(), corner)
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in figures.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
