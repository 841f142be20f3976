"""Model bench: block characterisation at the corner, the fit of the real-number model, and its spectrum."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import waves

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
SOURCES = [MODEL / "savcyc_model.sv", MODEL / "savcyc_model_tb.sv", ROOT / "rtl" / "adc_control.sv"]

LSB = 0.6 / 256
SPAN_LOW = 0.3
FULL_SCALE = 0.3
# differential OTA output at the span ends, where the gain row is taken
SPAN_END = 0.3
FAILED = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|iteration limit",
                    re.I | re.M)
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

# sine record: a prime number of cycles in a power-of-two record
RECORD = 2048
CYCLES = 67
LEVEL_DBFS = -0.15
PHASE = 0.3
SEED = 11

# rates: name, rate pin, noise integration from half the sample rate
RATES = (("4k", 1, 2e3), ("400", 0, 2e2))
STATES = (("amp", "a"), ("ufb", "u"), ("xfer", "s"))


class BenchError(RuntimeError):
    """A simulation that failed, or a figure that is missing or out of reason."""


# spectrum

def spectrum(codes, cycles):
    """sndr_db, sfdr_db and enob of a coherent record with the signal in bin cycles."""
    values = np.asarray(codes, dtype=float)
    count = len(values)
    if count < 16 or not 0 < cycles < count // 2:
        raise BenchError(f"a record of {count} samples cannot hold {cycles} cycles")
    if math.gcd(int(cycles), count) != 1:
        raise BenchError(f"{cycles} cycles in {count} samples is not coherent with distinct phases")
    power = np.abs(np.fft.fft(values - values.mean()) / count) ** 2
    half = power[1:count // 2 + 1].copy()
    half[:count // 2 - 1] *= 2
    signal = half[cycles - 1]
    rest = np.delete(half, cycles - 1)
    if signal <= 0:
        raise BenchError("no signal in the record")
    distortion = rest.sum()
    sndr = 10 * math.log10(signal / distortion) if distortion > 0 else math.inf
    sfdr = 10 * math.log10(signal / rest.max()) if rest.max() > 0 else math.inf
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02}


def sine_levels(count=RECORD, cycles=CYCLES, level_dbfs=LEVEL_DBFS, phase=PHASE):
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    index = np.arange(count)
    return SPAN_LOW + FULL_SCALE + amplitude * np.sin(2 * np.pi * cycles * index / count + phase)


def linearity(codes, low=1, high=254):
    """DNL and INL (LSB) of a ramp's code histogram over codes low..high."""
    histogram = np.bincount(np.asarray(codes, dtype=int), minlength=256)[low:high + 1].astype(float)
    if histogram.sum() == 0:
        raise BenchError("no codes inside the histogram range")
    dnl = histogram / histogram.mean() - 1
    inl = np.cumsum(dnl)
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl


# model in Icarus

def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "savcyc_model_tb.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "savcyc_model_tb", "-o", str(binary),
                          *map(str, SOURCES)], capture_output=True, text=True)
    if run.returncode != 0 or not binary.exists():
        raise BenchError(f"iverilog failed: {run.stderr.strip()[:400]}")
    return binary


def convert_levels(levels, channels=None, parameters=None, rate=1, folder=None, binary=None):
    """Codes of the model with adc_control for each DC level (volts) on its channel, one conversion each.

    parameters is a file of "NAME value" lines, as the bench writes it; None runs the ideal model."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model")
    folder.mkdir(parents=True, exist_ok=True)
    levels = np.asarray(levels, dtype=float)
    channels = np.zeros(len(levels), dtype=int) if channels is None else np.asarray(channels, dtype=int)
    if len(levels) == 0 or len(channels) != len(levels) or np.any((channels < 0) | (channels > 3)):
        raise BenchError("levels and channels (0 to 3) must be lists of the same, non-zero length")
    binary = Path(binary) if binary else build(folder)
    level_file = folder / "levels.txt"
    code_file = folder / "codes.txt"
    np.savetxt(level_file, np.column_stack([levels, channels]), fmt=["%.12f", "%d"])
    if code_file.exists():
        code_file.unlink()
    command = ["vvp", "-n", str(binary), f"+levels={level_file}", f"+codes={code_file}", f"+rate={int(bool(rate))}"]
    if parameters is not None:
        command.append(f"+savcyc_params={parameters}")
    run = subprocess.run(command, capture_output=True, text=True)
    (folder / "icarus.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or not code_file.exists():
        raise BenchError(f"Icarus run failed (exit {run.returncode}): {(run.stdout + run.stderr).strip()[-400:]}")
    codes = read_codes(code_file)
    if len(codes) != len(levels):
        raise BenchError(f"Icarus wrote {len(codes)} codes for {len(levels)} levels")
    return codes


def read_codes(path):
    codes = []
    for number, line in enumerate(Path(path).read_text().split("\n"), start=1):
        if not line.strip():
            continue
        if not re.fullmatch(r"\s*\d+\s*", line) or not 0 <= int(line) <= 255:
            raise BenchError(f"{path}:{number}: not a code: {line.strip()[:40]}")
        codes.append(int(line))
    return np.array(codes, dtype=int)


# decks

def states_control(rate, pin, low):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ""]
    if pin == 0:
        lines += ["alter vrate dc=0", ""]
    lines += ["* closed-loop response to a differential current into the summing nodes"]
    for state, prefix in STATES:
        lines += [f"alter i{prefix}_p acmag=1", f"alter i{prefix}_n acmag=1", "ac dec 40 1k 1g",
                  f"let h = v({prefix}_outp)-v({prefix}_outn)", "let h_re = real(h)", "let h_im = imag(h)",
                  f"wrdata response_{state}_{rate}.txt h_re h_im",
                  f"alter i{prefix}_p acmag=0", f"alter i{prefix}_n acmag=0", "destroy all"]
    if pin == 1:
        lines += ["", "* noise of each state, integrated from half the sample rate"]
        for state, output, source in (("amp", "v(a_outp,a_outn)", "ia_p"), ("ufb", "v(q_held_p,q_held_n)", "iq_p"),
                                      ("xfer", "v(s_outp,s_outn)", "is_p")):
            lines += [f"alter {source} acmag=1", f"noise {output} {source} dec 10 {low:g} 1g",
                      "let total = onoise_total", f"echo \"noise_{state}_{rate}_v = $&total\"",
                      f"alter {source} acmag=0", "destroy all"]
    lines += ["", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def caps_control():
    lines = [".control", "set num_threads=1", "",
             "* at 1 MHz: C1, C2 and the summing node, then C3, C4 and the S2D top plate"]
    for name, sources in (("first", ("vr_b1", "vt_vcm")), ("second", ("vr_b2", "vt_c4")),
                          ("total", ("vr_sump", "vt_sump"))):
        lines += [f"alter {source} acmag=1" for source in sources]
        lines += ["ac lin 1 1meg 1meg",
                  "let c_mdac = abs(i(vr_sump))/(2*pi*1e6)", f"echo \"c_mdac_{name}_f = $&c_mdac\"",
                  "let c_s2d = abs(i(vt_sump))/(2*pi*1e6)", f"echo \"c_s2d_{name}_f = $&c_s2d\""]
        lines += [f"alter {source} acmag=0" for source in sources]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_control(rate, pin):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ""]
    if pin == 0:
        lines += ["alter vrate dc=0", ""]
    lines += ["* gain against output, and output current against input",
              "dc vtarget -0.4 0.4 0.01",
              "let vod = v(g_out_p)-v(g_out_n)", "let vid = v(g_sump)-v(g_sumn)",
              f"wrdata gain_{rate}.txt vod vid", "destroy all",
              "dc vinput -0.2 0.2 0.0025",
              "let iout = i(vi_d)",
              f"wrdata current_{rate}.txt iout", "destroy all",
              "", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip_control():
    lines = [".control", "set num_threads=1", "save q_hi q_lo avdd"]
    # comparator, sign level, search window
    for name, output, sign, low, high in (("hi", "q_hi", 0, 0.0, 0.16), ("lo", "q_lo", 0, -0.16, 0.0),
                                          ("sign", "q_lo", 1, -0.04, 0.04)):
        lines += ["", f"* {name}: bisection over {low:g} to {high:g} V",
                  f"alter vselect dc={sign}",
                  f"let low = {low}", f"let high = {high}", "repeat 14", "  let middle = (low+high)/2",
                  "  let positive = 0.6+middle/2", "  let negative = 0.6-middle/2",
                  "  alter vrp dc=$&positive", "  alter vrn dc=$&negative", "  tran 2n 2u 0 1n",
                  "  let half = v(avdd)[0]/2", f"  let q_end = v({output})[length(v({output}))-1]",
                  "  if q_end > half", "    let high = middle", "  else", "    let low = middle", "  end",
                  "  destroy all", "end", "let trip = (low+high)/2", f"echo \"trip_{name}_v = $&trip\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, parts, control):
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      *[f".include {MODEL / part}" for part in parts], "", control])


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    problems = FAILED.findall(text)
    if status != 0 or problems:
        raise BenchError(f"ngspice {name} exited with {status}: {'; '.join(problems[:3]) or 'no message'}; see {log}")
    return text


def figures(text, names, where):
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise BenchError(f"{where}: {name} is not finite")
    return {name: found[name] for name in names}


# fits

def fit_gain(table, limit=0.35):
    """G1, G3, G5 of vid - vid(0) = G1 v + G3 v^3 + G5 v^5, and the swing the OTA still holds."""
    vod = waves.column(table, "vod")
    vid = waves.column(table, "vid")
    target = waves.column(table, table_scale(table))
    order = np.argsort(vod)
    vod, vid, target = vod[order], vid[order], target[order]
    if np.any(np.diff(vod) <= 0):
        raise BenchError("the gain sweep's output does not rise with its target")
    offset = float(np.interp(0.0, vod, vid))
    held = np.abs(vod - target) < 0.01 * np.maximum(np.abs(target), 0.01)
    slope = np.gradient(vid, vod)
    strong = held & (np.abs(slope) < 1 / 100)
    if not strong.any():
        raise BenchError("the OTA has no output range with a gain over 40 dB")
    swing = float(min(np.abs(vod[strong & (vod > 0)]).max(initial=0), np.abs(vod[strong & (vod < 0)]).max(initial=0)))
    inside = np.abs(vod) <= min(limit, swing)
    if inside.sum() < 6:
        raise BenchError(f"only {inside.sum()} points of the gain sweep inside {swing:.3f} V")
    v = vod[inside]
    basis = np.column_stack([v, v ** 3, v ** 5])
    coefficients, *_ = np.linalg.lstsq(basis, vid[inside] - offset, rcond=None)
    if coefficients[0] <= 0:
        raise BenchError(f"the fitted small-signal gain is not positive (G1 {coefficients[0]:.3g})")
    return coefficients, swing, offset


def table_scale(table):
    return next(iter(table))


def gain_db(coefficients, v):
    g1, g3, g5 = coefficients
    return -20 * math.log10(abs(g1 + 3 * g3 * v ** 2 + 5 * g5 * v ** 4))


def least_span_end_gain(report):
    return min(report[f"gain_span_end_{rate}_db"] for rate, _, _ in RATES)


def fit_current(table):
    """gm (S), the largest output current (A) and the input at which the OTA slews (V)."""
    vin = waves.column(table, table_scale(table))
    current = waves.column(table, "iout")
    small = np.abs(vin) <= 0.006
    if small.sum() < 3:
        raise BenchError("the current sweep has too few points near zero input")
    gm = float(np.polyfit(vin[small], current[small], 1)[0])
    largest = float(min(current.max(), -current.min()))
    if gm <= 0 or largest <= 0:
        raise BenchError(f"the output current does not follow the input (gm {gm:.3g} S)")
    return gm, largest, largest / gm


def fit_tau(table, reference=0):
    """Closed-loop time constant: 1 / (2 pi f) where the phase has moved 45 degrees from its low-frequency value."""
    frequency = waves.column(table, table_scale(table))
    phase = np.unwrap(np.angle(waves.column(table, "h_re") + 1j * waves.column(table, "h_im")))
    excess = np.abs(np.degrees(phase - phase[reference]))
    above = np.nonzero(excess >= 45)[0]
    if len(above) == 0 or above[0] == 0:
        raise BenchError("the response never turns by 45 degrees")
    k = above[0]
    fraction = (45 - excess[k - 1]) / (excess[k] - excess[k - 1])
    corner = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction
    return 1 / (2 * math.pi * corner)


def characterise(folder, header, netlist):
    """Simulate the blocks at the corner and return the model's parameters and the figures beside them."""
    # Each rate and each group is its own run, so that every analysis starts from an operating point found
    # from scratch. With everything in one run the AC operating point at the slow corner was not found.
    text = ""
    for rate, pin, low in RATES:
        text += simulate(folder, f"states_{rate}", deck(f"Model characterisation at {rate}: feedback states, noise "
                                                        "and capacitors", header, netlist, ["bench.inc", "states.inc"],
                                                        states_control(rate, pin, low)))
        simulate(folder, f"gain_{rate}", deck(f"Model characterisation at {rate}: OTA gain and output current",
                                              header, netlist, ["bench.inc", "gain.inc"], gain_control(rate, pin)))
    text += simulate(folder, "caps", deck("Model characterisation: capacitor ratios and summing nodes", header, netlist,
                                          ["bench.inc", "caps.inc"], caps_control()))
    names = [f"noise_{state}_4k_v" for state in ("amp", "ufb", "xfer")]
    names += [f"c_{block}_{kind}_f" for block in ("mdac", "s2d") for kind in ("first", "second", "total")]
    found = figures(text, names, "states")
    trips = figures(simulate(folder, "trip", deck("Model characterisation: comparator pair trip points",
                                                  header, netlist, ["trip.inc"], trip_control())),
                    ["trip_hi_v", "trip_lo_v", "trip_sign_v"], "trip")

    c1, c2, mdac_total = found["c_mdac_first_f"], found["c_mdac_second_f"], found["c_mdac_total_f"]
    c3, c4, s2d_total = found["c_s2d_first_f"], found["c_s2d_second_f"], found["c_s2d_total_f"]
    mdac_parasitic = mdac_total - c1 - c2
    if min(c1, c2, c3, c4) <= 0 or mdac_parasitic < 0 or s2d_total < c3 + c4:
        raise BenchError("the capacitor figures do not add up")
    parameters = {"VREFP": 0.75, "VREFN": 0.45, "VCM": 0.60,
                  "C1_C2_M1": c1 / c2, "C1_C2_M2": c1 / c2, "C3_C4": c3 / c4,
                  "BETA_MDAC": c2 / mdac_total, "BETA_S2D": c4 / (s2d_total + mdac_parasitic)}
    report = {"c1_ff": c1 * 1e15, "c2_ff": c2 * 1e15, "c1_c2_ratio": c1 / c2, "c3_c4_ratio": c3 / c4,
              "summing_node_parasitic_ff": mdac_parasitic * 1e15,
              "beta_mdac": parameters["BETA_MDAC"], "beta_s2d": parameters["BETA_S2D"]}

    for rate, _, _ in RATES:
        upper = rate.upper()
        coefficients, swing, _ = fit_gain(waves.read_table(folder / f"gain_{rate}.txt"))
        gm, largest, slew_input = fit_current(waves.read_table(folder / f"current_{rate}.txt"))
        for index, name in enumerate(("G1", "G3", "G5")):
            parameters[f"{name}_{upper}"] = float(coefficients[index])
        parameters[f"SLEW_INPUT_{upper}"] = slew_input
        report[f"a0_{rate}_db"] = gain_db(coefficients, 0.0)
        report[f"gain_at_0p15_{rate}_db"] = gain_db(coefficients, 0.15)
        report[f"gain_span_end_{rate}_db"] = gain_db(coefficients, SPAN_END)
        report[f"swing_{rate}_v"] = swing
        report[f"gm_{rate}_us"] = gm * 1e6
        report[f"slew_current_{rate}_na"] = largest * 1e9
        for state, _ in STATES:
            tau = fit_tau(waves.read_table(folder / f"response_{state}_{rate}.txt"))
            parameters[f"TAU_{state.upper()}_{upper}"] = tau
            report[f"tau_{state}_{rate}_us"] = tau * 1e6
    parameters["SWING_MAX"] = min(report["swing_4k_v"], report["swing_400_v"])
    report["gain_span_end_db"] = least_span_end_gain(report)

    # Offset storage takes the OTA offset out, and the netlist is symmetric at the nominal sample, so
    # charge injection is common mode and moves no transfer here: the offsets stay 0.
    parameters.update({"OFFSET_S2D": 0.0, "OFFSET_M1": 0.0, "OFFSET_M2": 0.0})

    parameters.update({"TRIP_A_HI": trips["trip_hi_v"], "TRIP_A_LO": trips["trip_lo_v"],
                       "TRIP_B_HI": trips["trip_hi_v"], "TRIP_B_LO": trips["trip_lo_v"],
                       "TRIP_SIGN": trips["trip_sign_v"]})
    report.update({f"trip_{name}_mv": trips[f"trip_{name}_v"] * 1e3 for name in ("hi", "lo", "sign")})

    parameters.update({"NOISE_AMP": found["noise_amp_4k_v"], "NOISE_UFB": found["noise_ufb_4k_v"],
                       "NOISE_XFER": found["noise_xfer_4k_v"], "SEED": SEED})
    report.update({f"noise_{state}_uv": found[f"noise_{state}_4k_v"] * 1e6 for state in ("amp", "ufb", "xfer")})
    return parameters, report


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))


def ramp_linearity(parameters, folder, hits=128):
    """DNL and INL of a slow ramp over the span and two LSB beyond, through the model."""
    count = (256 + 4) * hits
    levels = SPAN_LOW - 2 * LSB + (2 * FULL_SCALE + 4 * LSB) * (np.arange(count) + 0.5) / count
    codes = convert_levels(levels, parameters=parameters, folder=folder)
    dnl, inl = linearity(codes)
    missing = int(np.sum(np.bincount(codes, minlength=256)[1:255] == 0))
    return {"dnl_max_lsb": float(dnl.max()), "dnl_min_lsb": float(dnl.min()),
            "inl_max_lsb": float(inl.max()), "inl_min_lsb": float(inl.min()), "missing_codes": missing,
            "samples": count}


# static transfer and the gain it needs

# terms of the model that can move the transfer, each group reset to its ideal value in turn
IDEAL_TERMS = {
    "injection": {"OFFSET_S2D": 0.0, "OFFSET_M1": 0.0, "OFFSET_M2": 0.0},
    "ratios": {"C1_C2_M1": 1.0, "C1_C2_M2": 1.0, "C3_C4": 1.0},
    "gain": {f"G{order}_{rate}": 0.0 for order in (1, 3, 5) for rate in ("4K", "400")},
    "trips": {"TRIP_A_HI": 0.075, "TRIP_A_LO": -0.075, "TRIP_B_HI": 0.075, "TRIP_B_LO": -0.075, "TRIP_SIGN": 0.0},
    "settling": {**{f"TAU_{state}_{rate}": 0.0 for state in ("AMP", "XFER", "UFB") for rate in ("4K", "400")},
                 "SLEW_INPUT_4K": 1.0e3, "SLEW_INPUT_400": 1.0e3},
}
QUIET = {"NOISE_UFB": 0.0, "NOISE_AMP": 0.0, "NOISE_XFER": 0.0}
RATE_PINS = {"4k": 1, "400": 0}


def read_parameters(path):
    """The "NAME value" lines of a parameter file, as the bench writes it."""
    return read_parameters_text(Path(path).read_text(), path)


def read_parameters_text(text, path="parameters"):
    parameters = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            value = float(fields[1]) if len(fields) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", fields[0]) or not math.isfinite(value):
            raise BenchError(f"{path}:{number}: not a parameter line: {line.strip()[:60]}")
        parameters[fields[0]] = value
    if not parameters:
        raise BenchError(f"{path}: no parameters")
    return parameters


def ideal_code(level):
    return int(np.clip(np.floor((level - SPAN_LOW) / LSB), 0, 255))


def transitions(parameters, rate, folder, binary, points=41, rounds=4, reach=128.0):
    """First (0 to 1) and last (254 to 255) code transitions of the model, in LSB above the span's bottom.

    Each transition is searched within reach LSB of its ideal place on a grid of points levels, and the grid
    is narrowed to the step that holds it for every further round. The reach is half the span, so a transfer
    far off its ideal (a capacitor at half its size, say) still gives figures."""
    folder = Path(folder)
    file = folder / "transfer_params.txt"
    write_parameters(file, parameters)
    windows = [[1.0 - reach, 1.0 + reach], [255.0 - reach, 255.0 + reach]]
    targets = (1, 255)
    for _ in range(rounds):
        grids = [np.linspace(low, high, points) for low, high in windows]
        codes = convert_levels(SPAN_LOW + LSB * np.concatenate(grids), parameters=file, rate=RATE_PINS[rate],
                               folder=folder, binary=binary)
        for index, (grid, target) in enumerate(zip(grids, targets)):
            above = codes[index * points:(index + 1) * points] >= target
            if above[0] or not above[-1]:
                raise BenchError(f"no transition to code {target} within {reach} LSB of its place at {rate}")
            step = int(np.nonzero(above)[0][0])
            windows[index] = [grid[step - 1], grid[step]]
    return [(low + high) / 2 for low, high in windows]


def transfer_errors(parameters, rate, folder, binary):
    """Offset and gain error (LSB) of the noise-free model's static transfer.

    offset = first transition - 1 LSB, so a negative offset reads one code high near the bottom.
    gain error = (last - first transition) - 254 LSB, so a transfer that compresses reads positive."""
    first, last = transitions({**parameters, **QUIET}, rate, folder, binary)
    return first - 1.0, last - first - 254.0


def transfer_report(parameters, folder, binary):
    """Offset and gain error at both rates, and the share of each group of model terms."""
    report = {}
    for rate in RATE_PINS:
        offset, gain_error = transfer_errors(parameters, rate, folder, binary)
        report[f"offset_{rate}_lsb"] = offset
        report[f"gain_error_{rate}_lsb"] = gain_error
        for group, ideal in IDEAL_TERMS.items():
            without = transfer_errors({**parameters, **ideal}, rate, folder, binary)
            report[f"offset_{rate}_from_{group}_lsb"] = offset - without[0]
            report[f"gain_error_{rate}_from_{group}_lsb"] = gain_error - without[1]
    return report


def span_end_levels(codes=(0, 1, 2, 3, 252, 253, 254, 255)):
    return SPAN_LOW + (np.asarray(codes, dtype=float) + 0.5) * LSB


def gain_scaled(parameters, rate, gain):
    """Parameters with the OTA curve of one rate scaled to gain dB at SPAN_END, all else as fitted."""
    upper = rate.upper()
    curve = [parameters.get(f"G{order}_{upper}", 0.0) for order in (1, 3, 5)]
    if curve[0] <= 0:
        raise BenchError(f"no OTA gain curve at {rate} to scale (G1 {curve[0]:.3g})")
    scale = 10 ** ((gain_db(curve, SPAN_END) - gain) / 20)
    return {**parameters, **{f"G{order}_{upper}": value * scale for order, value in zip((1, 3, 5), curve)}}


def span_end_error(parameters, rate, gain, folder, binary):
    """Worst code error (LSB) of the noise-free model at levels k + 0.5 LSB near both span ends."""
    folder = Path(folder)
    file = folder / "gain_params.txt"
    write_parameters(file, {**gain_scaled(parameters, rate, gain), **QUIET})
    levels = span_end_levels()
    codes = convert_levels(levels, parameters=file, rate=RATE_PINS[rate], folder=folder, binary=binary)
    return int(np.max(np.abs(codes - np.array([ideal_code(level) for level in levels]))))


def gain_limit(parameters, rate, folder, binary, high=100.0, low=30.0, step=2.0, resolution=0.05):
    """Least OTA gain at SPAN_END (dB) at which every span-end level still reads its own code.

    A coarse sweep down from high finds the first gain that fails, so a gain that fails above a passing
    one is never missed, and a bisection then narrows the step that holds the edge."""
    if span_end_error(parameters, rate, high, folder, binary) > 0.5:
        raise BenchError(f"the span ends read wrong at {rate} even with {high:g} dB")
    passing = high
    failing = None
    for gain in np.arange(high - step, low - step / 2, -step):
        if span_end_error(parameters, rate, gain, folder, binary) > 0.5:
            failing = gain
            break
        passing = gain
    if failing is None:
        raise BenchError(f"the span ends read right at {rate} down to {low:g} dB")
    while passing - failing > resolution:
        middle = (passing + failing) / 2
        if span_end_error(parameters, rate, middle, folder, binary) > 0.5:
            failing = middle
        else:
            passing = middle
    return passing


def gain_limit_report(parameter_file, folder):
    parameters = read_parameters(parameter_file)
    folder = Path(folder)
    binary = build(folder)
    report = {}
    for rate in RATE_PINS:
        upper = rate.upper()
        report[f"gain_span_end_{rate}_db"] = gain_db([parameters[f"G{order}_{upper}"] for order in (1, 3, 5)],
                                                     SPAN_END)
        report[f"gain_limit_{rate}_db"] = gain_limit(parameters, rate, folder, binary)
    report["gain_limit_db"] = max(report["gain_limit_4k_db"], report["gain_limit_400_db"])
    report["gain_margin_db"] = min(report[f"gain_span_end_{rate}_db"] - report["gain_limit_db"] for rate in RATE_PINS)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--linearity", metavar="PARAMETERS",
                        help="only run a long ramp through the model with this parameter file, for DNL and INL")
    parser.add_argument("--gain-limit", metavar="PARAMETERS",
                        help="only find the least OTA gain at the span ends that keeps their codes, with this "
                             "parameter file")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--record", type=int, default=RECORD)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    arguments = parser.parse_args(argv)
    if arguments.linearity:
        try:
            result = ramp_linearity(arguments.linearity, Path(arguments.folder or ROOT / "build" / "model" / "linearity"))
        except (OSError, BenchError) as error:
            print(f"model_fit: {error}", file=sys.stderr)
            return 1
        for name, value in result.items():
            print(f"{name} = {value:.4g}")
        return 0
    if arguments.gain_limit:
        try:
            result = gain_limit_report(arguments.gain_limit,
                                       Path(arguments.folder or ROOT / "build" / "model" / "gain_limit"))
        except (OSError, KeyError, BenchError) as error:
            print(f"model_fit: {error}", file=sys.stderr)
            return 1
        for name, value in result.items():
            print(f"{name} = {value:.4g}")
        return 0
    if not (arguments.header and arguments.netlist and arguments.folder):
        print("model_fit: header, netlist and folder are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)",
              file=sys.stderr)
        return 1
    folder = Path(arguments.folder)
    try:
        parameters, report = characterise(folder, arguments.header, arguments.netlist)
        parameter_file = folder / "model_params.txt"
        write_parameters(parameter_file, parameters)
        for name, value in report.items():
            print(f"{name} = {value:.5g}")
        binary = build(folder)
        codes = convert_levels(sine_levels(arguments.record, arguments.cycles), parameters=parameter_file,
                               folder=folder, binary=binary)
        result = spectrum(codes, arguments.cycles)
        result.update(transfer_report(parameters, folder, binary))
    except (OSError, BenchError, waves.WaveError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    print(f"record: {arguments.record} samples, {arguments.cycles} cycles at {LEVEL_DBFS} dBFS, 4 kS/s, seed {SEED}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
