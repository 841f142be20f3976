"""The ideal transfer of savcyc and its redundancy correction."""

import math

SPAN_LOW = 0.3
SPAN_HIGH = 0.9
BITS = 8
LSB = (SPAN_HIGH - SPAN_LOW) / 2**BITS
VCM = 0.6
VREF = 0.3
STEPS = 7


def ideal_code(volts):
    """code = floor((Vin - 0.3 V) / LSB), clamped to 0..255."""
    if not math.isfinite(volts):
        raise ValueError(f"input {volts} is not a number")
    return min(max(math.floor((volts - SPAN_LOW) / LSB), 0), 2**BITS - 1)


def code_from_decisions(decisions):
    """Seven 1.5-bit decisions and a last sign decision: code = (S + 255) / 2, S = sum of d_i 2^(8-i)."""
    if len(decisions) != STEPS + 1:
        raise ValueError(f"{len(decisions)} decisions, not {STEPS + 1}")
    if any(d not in (-1, 0, 1) for d in decisions[:STEPS]) or decisions[STEPS] not in (-1, 1):
        raise ValueError(f"decisions out of range: {decisions}")
    total = sum(d * 2 ** (BITS - i) for i, d in enumerate(decisions, start=1))
    return min(max((total + 2**BITS - 1) // 2, 0), 2**BITS - 1)


def ideal_decisions(volts, offsets=(0.0, 0.0)):
    """Decisions of a perfect converter whose hi and lo thresholds are moved by offsets (in volts)."""
    residue = volts - VCM
    decisions = []
    for _ in range(STEPS):
        hi = residue > VREF / 4 + offsets[0]
        lo = residue > -VREF / 4 + offsets[1]
        d = int(hi) + int(lo) - 1
        decisions.append(d)
        residue = 2 * residue - d * VREF
    decisions.append(1 if residue > 0 else -1)
    return decisions
