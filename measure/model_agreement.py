"""Model agreement: one DC level on each channel on transistors and with the model, at the corner.

The transistor run is the convert bench cut to its first four conversions, whose levels are one a channel
(both span ends and two mid-scale levels k + 0.15 and k + 0.85 LSB). The model is characterised at the
same corner and converts the same levels.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from measure import codes, model_fit, waves

ROOT = Path(__file__).resolve().parent.parent
CONVERSIONS = 4
TITLE = "model_agreement: one DC level on each channel at 4 kS/s, on transistors"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
ROOTED = re.compile(r'"\$ROOT/([^"]+)"')


def link(folder, target):
    """A lower-case link in the run folder to a file of the project.

    ngspice lower-cases the strings of a .model line, so d_cosim could not open a path with capitals."""
    name = target.name.lower()
    if not target.exists():
        raise FileNotFoundError(f"{target} is missing")
    (folder / name).unlink(missing_ok=True)
    (folder / name).symlink_to(target)
    return name


def flatten(path, folder):
    """The text of a bench file with its bench includes inlined and the others made absolute; the macro's $ROOT is resolved."""
    text = path.read_text()

    def resolve(match):
        target = (path.parent / match.group(1)).resolve()
        if target.suffix == ".inc" and target.exists():
            return flatten(target, folder)
        if target.name == "savcyc.spice":
            copy = folder / target.name
            copy.write_text(ROOTED.sub(lambda found: f'"./{link(folder, ROOT / found.group(1))}"', target.read_text()))
            target = copy
        if not target.exists():
            raise FileNotFoundError(f"{path.name} includes {match.group(1)}, which is missing")
        return f".include {target}"

    return INCLUDE.sub(resolve, text)


def deck(header, cells, folder):
    body = flatten(ROOT / "benches" / "convert.inc", folder)
    lines = [TITLE, f".include {header}", f".include {cells}", "",
             ".param tclk=3.90625u", ".param rate_pin=1", f".param conversions={CONVERSIONS}", "",
             body, ".end"]
    return "\n".join(lines) + "\n"


def transistor_codes(header, cells, folder, supply):
    """(channel, level, code) of the four conversions on transistors."""
    model_fit.simulate(folder, "run", deck(header, cells, folder))
    found = codes.conversions(waves.read_table(folder / "codes.txt"), supply)
    if len(found) != CONVERSIONS:
        raise RuntimeError(f"{len(found)} codes on transistors, expected {CONVERSIONS}")
    return [(channel, level, code) for channel, level, code, _, _ in found]


def model_codes(header, cells, folder, transistor):
    """The model's codes for the same levels and channels, with its parameters fitted at the corner."""
    folder.mkdir(exist_ok=True)
    parameters, _ = model_fit.characterise(folder, header, cells)
    parameter_file = folder / "model_params.txt"
    model_fit.write_parameters(parameter_file, parameters)
    levels = [level for _, level, _ in transistor]
    channels = [channel for channel, _, _ in transistor]
    return [int(code) for code in model_fit.convert_levels(levels, channels, parameters=parameter_file, folder=folder)]


def worst_difference(transistor, model):
    """Largest |model - transistor| code difference over pairs of the same level."""
    if len(transistor) != len(model) or not transistor:
        raise ValueError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    return max(abs(a - b) for a, b in zip(transistor, model))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--supply", type=float, default=float(os.environ.get("SIGNOFF_DVDD", "nan")))
    arguments = parser.parse_args(argv)
    if not (arguments.header and arguments.netlist and arguments.folder) or arguments.supply != arguments.supply:
        print("model_agreement: header, netlist, folder and supply are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST,"
              " SIGNOFF_DIR, SIGNOFF_DVDD)", file=sys.stderr)
        return 1
    folder = Path(arguments.folder)
    try:
        transistor = transistor_codes(arguments.header, arguments.netlist, folder, arguments.supply)
    except (OSError, RuntimeError, waves.WaveError) as error:
        print(f"model_agreement: {error}; see {folder / 'run.log'}", file=sys.stderr)
        return 1
    try:
        model = model_codes(arguments.header, arguments.netlist, folder / "model", transistor)
        difference = worst_difference([code for _, _, code in transistor], model)
    except (OSError, ValueError, model_fit.BenchError, waves.WaveError) as error:
        print(f"model_agreement: {error}; see {folder / 'model'}", file=sys.stderr)
        return 1
    for (channel, level, code), modelled in zip(transistor, model):
        print(f"channel {channel}  level {level:.5f} V  transistors {code:3d}  model {modelled:3d}")
    print(f"max_difference_lsb = {difference}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
