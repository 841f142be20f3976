"""Icarus runs of adc_control: the RTL and its gate netlist with the kit's cell models."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "adc_control.sv"
# The gate netlist comes from one place, so that another synthesis can replace it.
NETLIST = ROOT / os.environ.get("LOGIC_NETLIST", "build/logic/adc_control_cells.v")
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"


class SimulationError(Exception):
    pass


def work_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def functional_cells(folder):
    """The kit's cell models without their specify blocks, which Icarus cannot parse.

    Icarus stops on the kit's ifnone edge paths, so the blocks are dropped, and the delayed_ nets that their
    timing checks would drive are replaced by the pins themselves. Every delay in them is zero anyway.
    """
    text = (KIT_VERILOG / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    text = re.sub(r"^\s*wire\s+delayed_[^;]*;\s*\n", "", text, flags=re.M)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    if "specify" in text or "delayed_" in text:
        raise SimulationError("kit cell models not stripped cleanly")
    path = folder / "sg13g2_stdcell_functional.v"
    path.write_text(text)
    return [path, KIT_VERILOG / "sg13g2_udp.v"]


def gate_module(netlist):
    """Name of the design module in a gate netlist: the first one that is not a kit cell."""
    if not netlist.is_file():
        raise SimulationError(f"gate netlist {netlist} not found")
    for name in re.findall(r"^\s*module\s+(\w+)", netlist.read_text(), flags=re.M):
        if not name.startswith("sg13g2_"):
            return name
    raise SimulationError(f"no design module in {netlist}")


def design(view, folder):
    """Sources and defines for one view of adc_control: 'rtl' or 'gates'."""
    if view == "rtl":
        return [RTL], []
    module = gate_module(NETLIST)
    return [NETLIST] + functional_cells(folder), [f"-DGATES={module}"]


def compile_and_run(name, testbench, sources, defines, folder, extra=()):
    """Compile with iverilog -g2012 and run; returns the log text."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    command = ["iverilog", "-g2012", "-o", str(image), *defines, str(testbench), *map(str, sources), *extra]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        raise SimulationError(f"{name}: iverilog failed\n{built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise SimulationError(f"{name}: vvp exited with {ran.returncode}\n{ran.stderr.strip()}")
    return ran.stdout
