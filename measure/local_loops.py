"""Local loop bench: phase margins of the OTAs' gain boosters and of bias_gen's follower.

Each loop is broken at the gate of one device by a replica of it, placed in the deck with its gate on the
break. An extracted core renumbers its devices, so the devices are found by the nets on their pins.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import loops, netlist

BENCH = Path(__file__).resolve().parent.parent / "benches" / "local_loops.inc"
TITLE = "Local loop phase margins: OTA gain boosters and the bias follower"

# loop, group, model, gate net, net on the drain (or source)
LOOPS = (
    ("amp_n", "booster", "sg13_lv_pmos", "xamp.xota.sinkn", "xamp.xota.boostn"),
    ("amp_p", "booster", "sg13_lv_pmos", "xamp.xota.sinkp", "xamp.xota.boostp"),
    ("ufb_n", "booster", "sg13_lv_pmos", "xufb.xota.sinkn", "xufb.xota.boostn"),
    ("ufb_p", "booster", "sg13_lv_pmos", "xufb.xota.sinkp", "xufb.xota.boostp"),
    ("follower", "follower", "sg13_lv_nmos", "xbias.d1", "xbias.fd"),
)

# rate and the level of the rate pin, which the bench starts at DVDD
RATES = (("4k", None), ("400", "0"))

PARAMETERS = "w l nf mult as ad ps pd dta delvto factuo"
SWEEP = "ac dec 20 10 10g"
FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|iteration limit", re.I | re.M)


def find_breaks(text, bench_text):
    """For each loop: (loop, model, gate net, devices) with full ngspice names."""
    subcircuits, _ = netlist.read(text)
    _, top = netlist.read(bench_text)
    devices = netlist.flatten(subcircuits, top)
    breaks = []
    for loop, _, model, gate, drain in LOOPS:
        found = netlist.find_mos(devices, model, gate, drain)
        gates = {device.nets[1] for device in found}
        if len(gates) != 1:
            raise netlist.NetlistError(f"{loop}: the devices found sit on {len(gates)} gate nets")
        breaks.append((loop, model, gates.pop(), found))
    return breaks


def deck(header, cells, breaks):
    lines = [TITLE, f".include {header}", f".include {cells}", f".include {BENCH}", "", "* loop breaks"]
    for loop, model, gate, devices in breaks:
        for index, device in enumerate(devices, start=1):
            drain, _, source, bulk = device.nets
            lines.append(f"XREPLICA_{loop}_{index} {drain} break_{loop} {source} {bulk} {model} w=1u l=1u")
        lines.append(f"VBREAK_{loop} break_{loop} {gate} dc 0 ac 0")
        lines.append(f"IBREAK_{loop} 0 break_{loop} dc 0 ac 0")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "",
              "* replicas take over",
              "* The original is scaled to 1e-6 rather than removed, because a gate node left on its own stops",
              "* the op.",
              f"foreach param {PARAMETERS}"]
    for loop, model, _, devices in breaks:
        for index, device in enumerate(devices, start=1):
            lines.append(f"  let value = @n.{device.path}.n{model}[$param]")
            lines.append(f"  alter @n.xreplica_{loop}_{index}.n{model}[$param] = $&value")
    lines.append("end")
    for _, model, _, devices in breaks:
        for device in devices:
            lines.append(f"alter @n.{device.path}.n{model}[mult] = 1e-6")

    for rate, level in RATES:
        lines += ["", f"* {rate}"] + ([f"alter vrate dc={level}"] if level is not None else [])
        for loop, _, gate, _ in breaks:
            lines += [f"alter vbreak_{loop} acmag=1", SWEEP, "set voltage_plot = $curplot",
                      f"alter vbreak_{loop} acmag=0", f"alter ibreak_{loop} acmag=1", SWEEP,
                      f"alter ibreak_{loop} acmag=0",
                      f"let drive = {{$voltage_plot}}.v({gate})",
                      f"let gate = {{$voltage_plot}}.v(break_{loop})",
                      f"let current = vbreak_{loop}#branch"]
            names = []
            for vector in ("drive", "gate", "current"):
                lines += [f"let {vector}_re = real({vector})", f"let {vector}_im = imag({vector})"]
                names += [f"{vector}_re", f"{vector}_im"]
            lines += [f"wrdata loop_{loop}_{rate}.txt {' '.join(names)}", "destroy all"]
    lines += ["", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    (folder / "run.sp").write_text(text)
    for old in folder.glob("loop_*.txt"):
        old.unlink()
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    problems = FAILED.findall((folder / "run.log").read_text(errors="replace"))
    if status != 0 or problems:
        raise RuntimeError(f"ngspice exited with {status}: {'; '.join(problems[:3]) or 'no message'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not (arguments.header and arguments.netlist and arguments.folder):
        print("local_loops: header, netlist and folder are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)",
              file=sys.stderr)
        return 1

    folder = Path(arguments.folder)
    try:
        breaks = find_breaks(Path(arguments.netlist).read_text(), BENCH.read_text())
        for loop, _, gate, devices in breaks:
            print(f"{loop}: broken at the gate ({gate}) of {', '.join(device.path for device in devices)}")
        simulate(folder, deck(arguments.header, arguments.netlist, breaks))
    except (OSError, netlist.NetlistError, RuntimeError) as error:
        print(f"local_loops: {error}; see {folder / 'run.log'}", file=sys.stderr)
        return 1

    groups = {group: [loop for loop, loop_group, *_ in LOOPS if loop_group == group] for group in loops.GROUPS}
    return loops.main([str(folder), "--rates", *[rate for rate, _ in RATES],
                       "--booster", *groups["booster"], "--follower", *groups["follower"]])


if __name__ == "__main__":
    sys.exit(main())
