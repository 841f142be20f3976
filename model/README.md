# Real-number model

`savcyc_model.sv` models the S2D, both MDACs and the four comparators of savcyc as real numbers, and
`rtl/adc_control.sv` runs it: the model reacts to the logic's switch controls and gives back the
comparator decisions, so the sequencing and the redundancy correction are the real ones. It runs in
Icarus with `iverilog -g2012`. The taps are `input var real` ports.

We model each state at the instants that matter rather than in continuous time. A sample is taken when a
top plate opens (the falling edge of `m1_ufb` or `m2_ufb`), so bottom-plate sampling holds the input of
that instant. An amplify or transfer phase starts from the shorted output when its feedback switch closes,
slews while its input error is above `SLEW_INPUT`, and then settles with the state's closed-loop time
constant. Its target is the static transfer of the stage with the finite OTA gain of the output it
reaches. A sampling network in unity feedback follows the output it samples with its own time constant.
Each comparator compares the output at its strobe edge with its trip point.

## Parameters

Every parameter has an ideal default. A file of `NAME value` lines given with
`+savcyc_params=FILE`, or a single `+NAME=value` plusarg, overrides it at time zero. An unknown name in
the file stops the run.

| Name | Ideal | Meaning |
|---|---|---|
| VREFP, VREFN, VCM | 0.75, 0.45, 0.60 V | references |
| C1_C2_M1, C1_C2_M2, C3_C4 | 1 | capacitor ratios, MDAC gain 1 + C1/C2 |
| BETA_MDAC, BETA_S2D | 0.5 | feedback factor of an amplify and of the S2D transfer |
| G1, G3, G5 (\_4K, \_400) | 0 | OTA input against output, vid = G1 v + G3 v^3 + G5 v^5 |
| SWING_MAX | 1 V | output clamp (differential) |
| TAU_AMP, TAU_XFER, TAU_UFB (\_4K, \_400) | 0 | closed-loop time constants of amplify, S2D transfer and unity-feedback sampling |
| SLEW_INPUT (\_4K, \_400) | 1 kV | OTA input error at which it slews (largest output current over gm) |
| OFFSET_S2D, OFFSET_M1, OFFSET_M2 | 0 | differential offset at each stage output (charge injection) |
| TRIP_A_HI, TRIP_A_LO, TRIP_B_HI, TRIP_B_LO, TRIP_SIGN | 75, -75, 75, -75, 0 mV | comparator trip points |
| NOISE_UFB, NOISE_AMP, NOISE_XFER | 0 | rms noise held by a sampling network, and at an amplify or transfer output |
| SEED | 1 | seed of the noise draws |

## Characterisation

The `model` bench (`python3 -m measure.model_fit`) simulates the blocks at the corner through the
sign-off header and netlist, with mdac_core as extracted. Its decks include `bench.inc` (supplies,
references and bias) and one of `states.inc`, `gain.inc` and `caps.inc`, or `trip.inc` alone. Each rate
and each group is its own ngspice run, because every operating point is then found from scratch.

| Figure | How it is found |
|---|---|
| G1, G3, G5, SWING_MAX | DC sweep of an OTA whose summing nodes meet its outputs through a target source |
| SLEW_INPUT | DC sweep of the output current with the outputs shorted |
| TAU_* | AC current into the summing nodes of each state with its stage load, 1 / (2 pi f) where the phase has turned 45 degrees |
| C1_C2, C3_C4, BETA_* | AC currents of a spare core (OTA biased) and S2D at 1 MHz, each plate group driven in turn |
| TRIP_* | bisection of a comparator pair on one pair of residue nodes |
| NOISE_* | .noise of each state at 4 kS/s, integrated from 2 kHz to 1 GHz |

ngspice's devices are silent in transient, so the noise is an estimate from .noise. It is integrated
from half the sample rate up, because offset storage takes out what is slower. The S2D sample takes
`NOISE_UFB` of MDAC1's network, since it shares OTA1 and the capacitor size. The charge-injection
offsets are an estimate of zero, because the netlist at the nominal sample is symmetric and the
injection is then common mode.

The bench writes `model_params.txt` in its run folder, converts a 2048-sample sine of 67 cycles at
-0.15 dBFS at 4 kS/s, and prints `sndr_db`, `sfdr_db` and `enob` with the fitted figures.
`measure.model_fit.convert_levels` converts a list of DC levels with a parameter file in the same way.
`make linearity` runs a 33,280-sample ramp for DNL and INL after fitting at `CORNER`.

## Gain at the span ends

The boosted cascodes of ota_fc lose their gain first at the ends of the output swing, so the bench
prints the gain of the fitted curve at 0.3 V of differential output, which is where an output sits at
either end of the span. The OTA is the one in the extracted mdac_core that the gain deck simulates, and
both OTAs of the macro are that core.

| Figure | Meaning |
|---|---|
| `gain_span_end_4k_db`, `gain_span_end_400_db` | incremental gain at 0.3 V of output at each rate |
| `gain_span_end_db` | the lower of the two |

`make gain-limit CORNER=...` fits the model at the corner and then scales G1, G3 and G5 of one rate
together, so that the gain at 0.3 V takes a given value while every other parameter stays as fitted. It
converts the levels k + 0.5 LSB for k = 0 to 3 and 252 to 255 at that rate, and bisects for the least
gain at which each still reads its own code, which is where the nearest transition has moved by 0.5 LSB.
The noise terms are set to zero for this search, because a fixed-seed draw would move the result with
the seed, and noise is judged by the SNDR row. It prints `gain_limit_4k_db`, `gain_limit_400_db`, their
higher value `gain_limit_db`, and `gain_margin_db`, the least fitted span-end gain above that limit.
The limit is highest at ff, 1.32 V, 85 C, with 60.5 dB at both rates (60.2 and 60.0 dB at tt, 59.2 and
55.0 dB at ss, 4 kS/s and 400 S/s), while the fitted span-end gain is 75.9 dB or more at every corner
and rate.

## Offset and gain error

The bench also finds the first (0 to 1) and last (254 to 255) code transitions of the noise-free model at
both rates, by a grid of levels that is narrowed three times to about 1e-4 LSB. With the transitions in
LSB above the span's bottom, the offset is the first transition less 1 LSB, and the gain error is the
distance between the two less 254 LSB. A negative offset therefore reads one code high near the bottom,
and a positive gain error is a transfer that compresses.

| Figure | Meaning |
|---|---|
| `offset_4k_lsb`, `offset_400_lsb` | offset at each rate |
| `gain_error_4k_lsb`, `gain_error_400_lsb` | gain error at each rate |
| `offset_RATE_from_GROUP_lsb`, `gain_error_RATE_from_GROUP_lsb` | the change when that group of terms is set to its ideal value |

The groups are `injection` (OFFSET_S2D, OFFSET_M1, OFFSET_M2), `ratios` (C1_C2_M1, C1_C2_M2, C3_C4),
`gain` (G1, G3 and G5 at both rates), `trips` (the five comparator trip points) and `settling` (the time
constants and SLEW_INPUT). The shares need not add up exactly, since the terms interact. Note that the
characteriser sets the injection offsets to zero, so an offset that the transistors show and this bench
does not is charge injection or another effect that the model leaves out.
