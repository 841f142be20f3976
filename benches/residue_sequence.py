"""Writes benches/residue.inc, the residue bench's switch sequence: the slot decode of adc_control for the
wait and phases 1, 2, then 8, 1, 2 for each further case, as PWL sources into the drivers.
Run it from the project root after a change to the logic's timing: python3 benches/residue_sequence.py
"""
from pathlib import Path

WAIT_PHASES = 5
CASES = 9


def decode(wait, ph, c):
    s = {}
    early = c != 7
    sampling = ph == (WAIT_PHASES - 1) if wait else ph == 7
    amp1 = (not wait) and ph in (2, 4, 6)
    amp2 = (not wait) and ph % 2 == 1
    refresh = 1 <= c <= 4
    quiet = not (sampling and (c == 0 or c >= 5))
    tracking = wait or ph != 0
    s["tap0"] = tracking
    s["c4rst"] = tracking
    s["trk"] = (not sampling) and tracking
    s["top"] = sampling or ((not wait) and ph == 0)
    s["xfer"] = (not wait) and ph == 0
    for k in ("samp1", "rst1", "ufb1", "cmr1", "fb1", "samp2", "fb2", "dac2", "ufb2", "rst2", "cmr2"):
        s[k] = False
    if wait:
        s["rst1"] = True
        s["ufb1"] = early or not sampling
        s["cmr1"] = sampling and c == 0
    elif amp1:
        s["fb1"] = True
    elif ph != 0:
        s["samp1"] = not sampling
        s["rst1"] = sampling
        s["ufb1"] = early
    s["refresh1"] = quiet if wait else (not amp1) and ph != 0 and refresh
    if wait:
        s["rst2"] = True
        s["ufb2"] = True
        s["cmr2"] = sampling and c == 0
    elif amp2:
        s["fb2"] = True
        s["dac2"] = True
    else:
        s["samp2"] = True
        s["ufb2"] = early
    s["refresh2"] = quiet if wait else (not amp2) and refresh
    s["osh1set"] = c == 7 and ((ph == WAIT_PHASES - 1) if wait else ph % 2 == 1)
    s["osh2set"] = c == 7 and (not wait) and ph % 2 == 0
    return s


slots = [(True, ph, c) for ph in range(WAIT_PHASES) for c in range(8)]
phases = [0, 1] + [7, 0, 1] * (CASES - 1)
slots += [(False, ph, c) for ph in phases for c in range(8)]
CLOCKS = len(slots)

names = ["tap0", "c4rst", "trk", "top", "xfer", "rst1", "ufb1", "samp1", "osh1", "chg1", "shr1", "cmr1",
         "rst2", "ufb2", "samp2", "fb2", "dac2", "osh2", "chg2", "shr2", "cmr2"]
levels = {n: [] for n in names}          # per half clock
# before the first edge every switch is parked open, as in sleep
initial = {n: False for n in names}

p = {1: True, 2: True}
for slot in slots:
    s = decode(*slot)
    old_p = dict(p)
    for m in (1, 2):
        p[m] = (not p[m]) if s[f"refresh{m}"] else True
    for half in (0, 1):
        for n in names:
            if n.startswith("chg") or n.startswith("shr"):
                m = int(n[-1])
                nn = old_p[m] if half == 0 else p[m]
                value = (p[m] and nn) if n.startswith("chg") else (not p[m] and not nn)
            elif n.startswith("osh"):
                value = half == 1 and s[f"osh{n[-1]}set"]
            else:
                value = s[n]
            levels[n].append(bool(value))

BLOCK_START = 2 * 40
BLOCK = 2 * 24


def at(h):
    k = h / 2
    return f"{{at({k:g})}}"


def edge_points(series, first, h_from, h_to, low="0", high="{hi}"):
    pts = []
    state = first
    for h in range(h_from, h_to):
        if series[h] != state:
            k = h / 2
            pts.append(f"{{at({k:g})}} {high if state else low} {{at({k:g})+tr}} {high if series[h] else low}")
            state = series[h]
    return pts, state


def source(name, comment):
    series = levels[name]
    periodic = all(series[h] == series[h - BLOCK] for h in range(BLOCK_START + BLOCK, len(series)))
    lines = [f"* {comment}", f"V{name} {name}_in 0 pwl(0 {'{hi}' if initial[name] else '0'}"]
    low, high = "0", "{hi}"
    state = initial[name]
    end = BLOCK_START + BLOCK if periodic else len(series)
    rows = {}
    for h in range(0, end):
        if series[h] != state:
            k = h / 2
            rows.setdefault(h // 16, []).append(
                f"{{at({k:g})}} {high if state else low} {{at({k:g})+tr}} {high if series[h] else low}")
            state = series[h]
    if periodic:
        # repeat from just after the block's first edge time, so that both ends of the block agree
        h0 = BLOCK_START
        first = series[h0]
        if series[h0 - 1] == first:
            rows.setdefault(h0 // 16, []).insert(0, f"{{at(40)+tr}} {high if first else low}")
        # edge at the end of the block
        last = series[BLOCK_START + BLOCK - 1]
        if last != first:
            tail = f"{{at(64)}} {high if last else low} {{at(64)+tr}} {high if first else low}"
        else:
            tail = f"{{at(64)+tr}} {high if first else low}"
        rows.setdefault(999, []).append(tail)
    for key in sorted(rows):
        lines.append("+ " + " ".join(rows[key]))
    lines[-1] += ")" + (" r={at(40)+tr}" if periodic else "")
    return "\n".join(lines), periodic


comments = {
    "tap0": "S2D tap 0, tracking from phase 2 to the end of phase 8",
    "c4rst": "S2D C4 reset, with the tap",
    "trk": "S2D top plates at VCM while tracking",
    "top": "S2D top plates on OTA1 in phases 8 and 1",
    "xfer": "S2D transfer in phase 1",
    "rst1": "MDAC1 bottom plates at VCM in the wait and in phase 8",
    "ufb1": "MDAC1 unity feedback, opened at clock 7 of phases 2 and 8",
    "samp1": "MDAC1 samples OTA2 in phase 2",
    "osh1": "OTA1 output short",
    "chg1": "MDAC1 CMFB charge, parked on between refreshes",
    "shr1": "MDAC1 CMFB share",
    "cmr1": "MDAC1 CMFB reset in clock 0 of the last wait phase",
    "rst2": "MDAC2 bottom plates at VCM in the wait",
    "ufb2": "MDAC2 unity feedback, opened at clock 7 of phase 1",
    "samp2": "MDAC2 samples OTA1 in phase 1",
    "fb2": "MDAC2 feedback in phases 2 and 8",
    "osh2": "OTA2 output short",
    "chg2": "MDAC2 CMFB charge",
    "shr2": "MDAC2 CMFB share",
    "cmr2": "MDAC2 CMFB reset",
}
text = [
    "* Switch sequence of the residue bench, one driver input a source",
    "* Generated by benches/residue_sequence.py from the logic's slot decode; edit that, not this file.",
    "* Clock k starts at at(k). The wait takes clocks 0 to 39 and its last phase samples the first case; every",
    "* further case runs phases 8, 1 and 2, so sources that only follow the phase repeat every 24 clocks from",
    "* just after clock 40 (r=), and the DAC and tap sources list each case.",
    "* Before clock 0 every switch is open, as in sleep, and the bench wakes the analog half a clock earlier.",
    "",
]
for n in names:
    if n == "dac2":
        continue
    body, periodic = source(n, comments[n])
    text.append(body)
    text.append("")

# DAC of MDAC2: d of case k through its phase 2 and the phase 8 that follows
dac = levels["dac2"]


def dac_span(case):
    p2 = 48 + 24 * (case - 1)
    return p2, min(p2 + 16, CLOCKS)


for name, func, comment in (("dacp2", "up", "MDAC2 DAC, d = +1"), ("dacm2", "down", "MDAC2 DAC, d = -1"),
                            ("dacz2", "zero", "MDAC2 DAC, d = 0")):
    lines = [f"* {comment}", f"V{name} {name}_in 0 pwl(0 0"]
    for case in range(1, CASES + 1):
        lo, hi_ = dac_span(case)
        assert all(dac[2 * lo: 2 * hi_])
        level = f"{{{func}(d{case})}}"
        lines.append(f"+ {{at({lo})}} 0 {{at({lo})+tr}} {level} {{at({hi_})}} {level} {{at({hi_})+tr}} 0")
    lines[-1] += ")"
    text += lines + [""]

# check the DAC pulses cover exactly the amplify clocks
cover = [False] * (2 * CLOCKS)
for case in range(1, CASES + 1):
    lo, hi_ = dac_span(case)
    for h in range(2 * lo, 2 * hi_):
        cover[h] = True
assert cover == dac, "dac cover"

# Tap level: case k + 1 is tracked from case k's phase 2 on. The level moves in the second half of clock 7
# of case k's phase 1, after the measurement has read case k's target at the opening of MDAC2's early
# switch, and while the tap switch is open.
lines = ["* tap level of each case, moved late in phase 1 while every tap switch is open",
         "VAIN0 ain0_src 0 pwl(0 {vcm_level+vin1}"]
row = []
for case in range(1, CASES):
    t = 40 + 24 * (case - 1) + 7.5
    row.append(f"{{at({t:g})}} {{vcm_level+vin{case}}} {{at({t:g})+10n}} {{vcm_level+vin{case + 1}}}")
for i in range(0, len(row), 2):
    lines.append("+ " + " ".join(row[i:i + 2]))
lines[-1] += ")"
text += lines
# tap switch must be open when the level moves, and MDAC2's early switch already open
for case in range(1, CASES):
    h = 2 * (40 + 24 * (case - 1) + 7) + 1
    assert not levels["tap0"][h] and not levels["ufb2"][h]

Path("benches/residue.inc").write_text("\n".join(text) + "\n")
print(CLOCKS, "clocks")
