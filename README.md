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

The figures below come from one run of .ci/run on a clean clone (HOME empty, the whole of `signoff run`
on signoff/mdac_core.toml and signoff/savcyc.toml), 88 minutes in all. mdac_core ended SIGNOFF PASS.
savcyc ended SIGNOFF OPEN: every gating row and planted fault passed except residue_error, whose run at tt
stopped with timestep too small at vrefp 1.1 us in, as the bench wakes from its asleep start, and which
stands in the pending list. mdac_core is drawn (layout/mdac_core.py) and every bench simulates it as
extracted (capacitance only); every other block is a schematic with estimated wire loads.
Rows not met or not built yet stand in [signoff/pending](signoff/pending) with their reason.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| codes_4k, DC codes at 4 kS/s, eight levels | at most 1 LSB | 1 (tt), 1 (ss), 1 (ff) | CI convert_4k, extracted core | met |
| convert_typical | at most 1 LSB | 1 | CI convert_4k | met |
| codes_mismatch, 8 fixed-seed samples at tt | at most 1 LSB | 0 to 1 | CI convert_4k | met |
| codes_400, DC codes at 400 S/s | at most 1 LSB | 1 (tt), 1 (ss), 1 (ff) | CI convert_400 | met |
| codes_400_split_supply, ff, AVDD 1.32 V, DVDD 1.08 V | at most 1 LSB | 1 | CI convert_400 | met |
| over_range_4k and over_range_400, other taps at 0 V and AVDD, ff, DVDD 1.08 V | at most 1 LSB | 0 and 1 | CI over_range | met |
| s2d, mdac2 and mdac1 hold leakage, 400 S/s, ff, DVDD 1.08 V | at most 0.1 LSB | 0.021, 0.038, 0.018 | CI hold_leakage | met |
| tap_leakage_pin and tap_leakage_source | at most 0.1 LSB | 0.00006 and 0.0018 | CI hold_leakage | met |
| residue_error | at most 0.25 LSB | 0.186 (ss), 0.167 (ff); tt stopped | CI residue | pending |
| ota_phase_margin | at least 60 deg | 91.0 (tt), 92.2 (ss), 89.9 (ff) | CI ota_loop, bias from bias_gen | met |
| cmfb_phase_margin | at least 60 deg | 107.2 (tt), 109.7 (ss), 105.1 (ff) | CI ota_loop | met |
| core_phase_margin (drawn core alone) | at least 60 deg | 84.7 to 86.5 | CI ota_loop_core in mdac_core.toml | met |
| mdac_core DRC, LVS, planted layout fault | zero errors, match, caught | passed | CI mdac_core.toml | met |
| ota_gain_span_end, gain at 0.3 V of output, worst rate | at least 61 dB | 80.2 (tt), 77.3 (ss), 79.3 (ff) | CI model | met |
| driver_gap, break-before-make | at least 2 ns | 9.3 (tt), 11.3 (ss), 8.5 (ff) | CI driver_gap | met |
| bias_startup | at most 100 us | 11.1 (tt), 17.9 (ss), 11.0 (ff) | CI bias_startup | met |
| wake_up | at most 500 us | 417.0 at every corner | CI wake | met |
| sleep_current and sleep_split_supply, ff, 85 C | at most 200 nA | 30.8 and 30.8 | CI sleep | met |
| power, tt, 4 kS/s | at most 10 uW | 3.76 | CI power, logic as kit cells, reltol 1e-3 | met |
| booster_phase_margin | at least 60 deg | 72.3 (tt), 72.9 (ss), 73.0 (ff) | CI local_loops | met |
| follower_phase_margin | at least 60 deg | 68.2 (tt), 65.5 (ss), 69.9 (ff) | CI local_loops | met |
| comparator_offset_sigma (stretch) | at most 15 mV | 6.66 over 30 samples | CI comparator_offset | met |
| sndr_model | at least 46 dB | 47.73 (tt), 47.62 (ss), 47.37 (ff) | CI model | met |
| sndr_model_stretch | at least 48 dB | 47.37 to 47.73 | CI model | missed (stretch) |
| model_agreement | at most 1 LSB | 1 (tt), 1 (ss), 0 (ff) | CI model_agreement | met |
| logic_bench, logic_reset | 0 | 0 and 0 | CI | met |
| flow_route_violations and slacks, slow and fast with a 5% derate | 0; at least 0 ns | 0; setup 950.4 and 951.9 ns, hold 0.362 and 0.121 ns | CI logic_flow | met |

No `signoff run --release` was tried, since rows are still open.

The crossing corners (slow silicon at the high supply, fast at the low one, passives against transistors,
and split supplies) were run once outside CI and are recorded in [doc/crossings.rst](doc/crossings.rst).
The simulation settings and the runs that chose them are in [doc/simulation.rst](doc/simulation.rst), and
the bench times of the CI run in [doc/cpu_ledger.rst](doc/cpu_ledger.rst).

## Set-up

The project needs the `signoff` command (the project's sign-off, installed on the machine), ngspice 45 with
d_cosim and its Icarus shim, Icarus Verilog, Yosys, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending.

Two commands on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | builds the logic and the drawn core and converts eight levels over the four channels at 4 kS/s at the typical corner, printing each code beside its tap level and the ideal code (about 17 minutes of ngspice) |
| `make test` | builds the logic and runs the tests of our measurements (`.ci/run` calls it, then `signoff run` on every configuration in signoff/) |

`make convert-sweep CORNER=...` runs the sixteen-level sweep (levels at k + 0.15 and k + 0.85 LSB near both
span ends and at mid-scale) at one corner, which is too long for CI.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: ota_fc, cmfb_sc, mdac_core, mdac_switches, s2d, comparator_sa, ladder, bias_gen, drivers, level_shift |
| top/ | savcyc_core (analog core with its buffers) and savcyc (core plus the logic through d_cosim) |
| rtl/ | adc_control.sv and its d_cosim shell |
| benches/ | plain ngspice decks, one a figure |
| layout/ | mdac_core.py, which draws the MDAC core with the kit's PCells (`make layout`), and the script of its picture |
| measure/ | Python that turns bench output into figures, with its tests in tests/ |
| model/ | the real-number model of the S2D, MDACs and comparators, its testbench and characterisation decks |
| tb/ | the logic's self-checking testbench around the model and its reset test |
| flow/ | the OpenROAD flow of adc_control and the Yosys synthesis to kit cells for the power bench |
| signoff/ | savcyc.toml, the copied locked limits, and the pending list |
| doc/ | datasheet, design review record, design failures, crossings, simulation settings, CPU ledger |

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
