# savcyc

savcyc is an 8-bit two-stage cyclic ADC hard macro on IHP SG13G2 (1.2 V sg13_lv MOS, cap_cmim). It converts
one of four single-ended on-die taps (0.3 to 0.9 V, LSB 2.34 mV) at 4 kS/s or 400 S/s, sleeps on request and
gives a valid code about 420 us after it wakes. A switched-capacitor single-to-differential converter (S2D)
samples the selected tap through its bottom-plate switches, which double as the 4:1 mux, and shares OTA1
with the first MDAC. The two 1.5-bit MDACs then pass the residue back and forth for seven amplifications,
and one SystemVerilog block sequences the switches and adds the redundant decisions into the code.

```
 AIN0..3 --[tap mux = S2D bottom-plate switches]-- C3 --+             +-- MDAC2 (OTA2) --+
                                                        +-- OTA1 -----+                  |
 VCM -----------------------------------------  C4 ----+   (MDAC1)   +------------------+
                                                          ^      residue ping-pong      |
 comparator pair A on OTA1's output, pair B on OTA2's output --> adc_control --> CODE[7:0], VALID
 bias_gen (start-up, PD, RATE) --> OTA1, OTA2         ladder (VREFP..VREFN) --> thresholds
```

## Results

Every figure below comes from the schematic (no block is drawn yet). They are from one run of .ci/run on a
clean clone (`signoff run signoff/savcyc.toml`), except the typical corner of convert_4k and convert_400, which
that run cut off at its 30-minute limit and which come from `signoff sim signoff/savcyc.toml BENCH --corner
tt_1p20V_27C` on the same tree (31 and 20 minutes). The convert benches now allow 60 minutes a run.
Rows that are not met or not built yet stand in [signoff/pending](signoff/pending) with their reason. The
planted fault (the ladder's sleep switch on the wrong polarity) was caught by the sleep row.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| codes_4k, DC codes at 4 kS/s | at most 1 LSB | 1 (tt), 0 (ss), 1 (ff) | schematic, convert_4k (tt from a signoff sim run) | met on the schematic |
| convert_typical, the same at tt alone | at most 1 LSB | 1 | schematic, signoff sim convert_4k at tt | met on the schematic |
| codes_mismatch, 8 fixed-seed samples at tt | at most 1 LSB | 0 or 1 on samples 1 to 5; 6 and 7 not finished; sample 8 stops with timestep too small | schematic, CI convert_4k | pending |
| codes_400, DC codes at 400 S/s | at most 1 LSB | 0 (tt), 0 (ss); ff stops with timestep too small | schematic, CI convert_400 (tt from a signoff sim run) | pending |
| residue_error | at most 0.25 LSB | 0.044 (tt), 0.095 (ss), 0.055 (ff) | schematic, CI residue | met on the schematic; the extracted core is not drawn yet |
| ota_phase_margin | at least 60 deg | 94.0 (tt), 95.3 (ss), 93.9 (ff) | schematic, CI ota_loop | met on the schematic |
| cmfb_phase_margin | at least 60 deg | 110.5 (tt), 116.2 (ss), 109.0 (ff) | schematic, CI ota_loop | met on the schematic |
| bias_startup | at most 100 us | 11.6 (tt), 12.2 (ss), 11.6 (ff) | schematic, CI bias_startup | met |
| wake_up | at most 500 us | 417.0 at every corner, with CH and RATE changed in sleep; common mode 0.7 to 1.4 mV off at phase 1 | schematic, CI wake | met on the schematic |
| sleep_current, ff, 1.32 V, 85 C | at most 200 nA | 23.2 | schematic, CI sleep | met |
| power, tt | at most 10 uW | not measured | benches/power.sp, too long for CI | pending |
| comparator_offset_sigma (stretch) | at most 15 mV | 6.67 over 30 samples | schematic, comparator_offset | met |
| sndr_model, model_agreement, logic and flow rows | | not built | | pending |


## Set-up

The project needs the `signoff` command (the project's sign-off, installed on the machine), ngspice 45 with
d_cosim and its Icarus shim, Icarus Verilog, Yosys, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending.

Two commands on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | builds the logic and converts all four channels at 4 kS/s at the typical corner, printing each code beside its tap level and the ideal code (about 30 minutes of ngspice) |
| `make test` | builds the logic and runs the tests of our measurements (`.ci/run` calls it, then `signoff run` on every configuration in signoff/) |

`make convert-sweep CORNER=...` runs the sixteen-level sweep (levels at k + 0.15 and k + 0.85 LSB near both
span ends and at mid-scale) at one corner, which is too long for CI.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: ota_fc, cmfb_sc, mdac_core, mdac_switches, s2d, comparator_sa, ladder, bias_gen, drivers |
| top/ | savcyc_core (analog core with its buffers) and savcyc (core plus the logic through d_cosim) |
| rtl/ | adc_control.sv and its d_cosim shell |
| benches/ | plain ngspice decks, one a figure |
| measure/ | Python that turns bench output into figures, with its tests in tests/ |
| signoff/ | savcyc.toml, the copied locked limits, and the pending list |
| doc/ | design review record, design failures |

## Interfaces

| Port | Direction | Description |
|---|---|---|
| AVDD, AVSS | supply | analog, 1.08 to 1.32 V |
| DVDD, DVSS | supply | logic, switch drivers and buffers, 1.08 to 1.32 V |
| AIN0..AIN3 | in | taps, 0.3 to 0.9 V, up to 100 kohm source |
| VREFP, VREFN, VCM | in | 0.75, 0.45 and 0.60 V from the bench |
| CLK | in | 64 times the sample rate (256 kHz at 4 kS/s) |
| RST_N | in | asynchronous reset, active low; the macro stays asleep until released |
| PD | in | power-down request, asynchronous, active high |
| RATE | in | 1 selects the 4 kS/s bias, 0 the 400 S/s bias; taken while asleep and at a conversion boundary |
| CH[1:0] | in | channel, latched at the start of each tracking interval |
| CODE[7:0], VALID | out | code and a one-clock strobe |

A code belongs to the channel latched one conversion earlier, so with CH changed at a VALID strobe the
second code after it is the first from the new channel. CH and RATE must be steady at the rising CLK edges
where they are taken, and CLK must change together with RATE, at a VALID strobe.
