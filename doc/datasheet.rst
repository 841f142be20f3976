savcyc datasheet
================

savcyc is an 8-bit two-stage cyclic ADC hard macro on IHP SG13G2 (1.2 V sg13_lv MOS, cap_cmim). It converts
one of four single-ended taps between 0.3 and 0.9 V (LSB 2.34375 mV) at 4 kS/s or 400 S/s, sleeps on
request, and gives its first valid code about 417 us after it is woken at 4 kS/s. It needs a clock at 64
times the sample rate and three references from outside (VREFP, VREFN, VCM).

A switched-capacitor single-to-differential converter (S2D) samples the selected tap on its bottom plates,
which double as the 4:1 mux, and transfers it through OTA1. The two 1.5-bit MDACs then pass the residue
back and forth for seven amplifications, each stage with a pair of StrongARM comparators, and the control
logic adds the redundant decisions into the code.

.. code-block:: text

    AIN0..3 --[tap mux = S2D bottom-plate switches]-- C3 --+             +-- MDAC2 (OTA2) --+
                                                           +-- OTA1 -----+                  |
    VCM ------------------------------------------ C4 ----+   (MDAC1)   +------------------+
                                                             ^      residue ping-pong      |
    comparator pair A on OTA1's output, pair B on OTA2's output --> adc_control --> CODE[7:0], VALID
    bias_gen (start-up, PD, RATE) --> OTA1, OTA2         ladder (VREFP..VREFN) --> thresholds

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Description
   * - AVDD, AVSS
     - supply
     - Analog supply, 1.08 to 1.32 V
   * - DVDD, DVSS
     - supply
     - Logic, switch drivers and input buffers, 1.08 to 1.32 V, independent of AVDD
   * - AIN0..AIN3
     - in
     - Taps, 0.3 to 0.9 V, source impedance up to 100 kohm
   * - VREFP, VREFN, VCM
     - in
     - 0.75, 0.45 and 0.60 V
   * - CLK
     - in
     - 64 times the sample rate: 256 kHz at 4 kS/s, 25.6 kHz at 400 S/s
   * - RST_N
     - in
     - Asynchronous reset, active low. The macro is asleep while it is low.
   * - PD
     - in
     - Power-down request, asynchronous, active high
   * - RATE
     - in
     - 1 selects the 4 kS/s bias, 0 the 400 S/s bias (one third)
   * - CH[1:0]
     - in
     - Channel select
   * - CODE[7:0]
     - out
     - Conversion result, straight binary, code = floor((Vin - 0.3 V) / LSB) clamped to 0..255
   * - VALID
     - out
     - High for one CLK period when a new code is on CODE

Operation and timing
--------------------

A conversion takes eight phases of eight CLK periods (64 clocks). Every input is taken and every output
changes at a rising CLK edge, except that the comparators strobe at falling edges inside the macro.

.. list-table::
   :header-rows: 1
   :widths: 14 70

   * - Signal
     - Timing
   * - CODE, VALID
     - CODE and VALID change together at the rising edge that ends a conversion. VALID stays high for one
       CLK period and CODE holds until the next VALID.
   * - CH
     - CH passes a two-flop synchroniser and is taken at the start of each tracking interval (the first
       clock of phase 2 and the first clock of the wake-up wait). A code belongs to the channel taken one
       conversion earlier, so after a CH change at a VALID strobe the second code is the first from the
       new channel.
   * - RATE
     - RATE passes the same synchroniser. While asleep the bias follows it, and the first clock of the
       wake-up wait takes it, so a change made during sleep costs no extra wait. While awake it is taken
       at a conversion boundary: a change there reruns the five-phase wait and no VALID is raised for the
       conversion that spans it. CLK should change together with RATE, at a VALID strobe.
   * - PD, RST_N
     - Either one puts the macro to sleep at once, with or without CLK: the bias and ladder are cut and
       every switch is parked. Any PD pulse, however short, leaves the macro asleep. It wakes through two
       flops on CLK after both are released, waits five phases (40 clocks) while the bias starts and the
       S2D tracks, and then converts without a break.
   * - Wake-up
     - The first VALID comes 107 CLK periods after the release edge, 417 us at 4 kS/s and about 4.2 ms at
       400 S/s.

CH and RATE must be steady for two rising CLK edges before PD or RST_N is released, and at the edges where
they are taken.

Electrical characteristics
--------------------------

The figures come from the sign-off run of .ci/run on a clean clone recorded in the README (three corners:
tt, 1.2 V, 27 C; ss, 1.08 V, 0 C; ff, 1.32 V, 85 C), unless a row names another run. The MDAC core is
simulated as extracted from its drawn layout (capacitance only) and every other block as a schematic with
estimated wire loads. Minimum, typical and maximum are the least, the tt and the greatest figure over the
three corners.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 8 31

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Code error at 4 kS/s, eight DC levels on four channels
     -
     - 1
     - 1
     - LSB
     - transistors, extracted core
   * - Code error at 400 S/s
     -
     - 1
     - 1
     - LSB
     - transistors, extracted core
   * - MDAC residue error at 4 kS/s, input referred
     - 0.167
     -
     - 0.186
     - LSB
     - transistors, extracted core; the tt run stopped (signoff/pending)
   * - Extracted C1/C2 of each MDAC half
     - 1.00000
     -
     - 1.00001
     -
     - extracted core, read by the ss and ff residue runs
   * - OTA differential phase margin, worst state and rate
     - 89.9
     - 91.0
     - 92.2
     - deg
     - extracted core, bias from bias_gen
   * - OTA common-mode phase margin
     - 105.1
     - 107.2
     - 109.7
     - deg
     - extracted core
   * - Bias start-up to 95% of its current
     - 11.0
     - 11.1
     - 17.9
     - us
     - schematic
   * - Wake-up to the first code within 1 LSB, 4 kS/s
     - 417.0
     - 417.0
     - 417.0
     - us
     - transistors, extracted core
   * - Analog sleep current, ff, 1.32 V, 85 C
     -
     -
     - 30.8
     - nA
     - transistors; 30.8 nA with AVDD = 1.32 V and DVDD = 1.08 V
   * - Power at 4 kS/s, tt
     -
     - 3.76
     -
     - uW
     - transistors, logic as kit cells on transistors
   * - Comparator offset sigma, 30 fixed-seed samples, tt
     -
     - 6.66
     -
     - mV
     - schematic

Dynamic performance from the model
----------------------------------

The real-number model (model/savcyc_model.sv) runs with the RTL of adc_control in Icarus. The model bench
fits its parameters at each corner to simulations of the blocks, with the MDAC core as extracted: the
OTA's gain against its output, its current limit and the time constant of each feedback state at both
rates, C1/C2 and C3/C4, and each comparator's trip point measured with its partner on the same residue
nodes. Its noise is an estimate from .noise, since ngspice's devices make no noise in a transient. The
figures come from `signoff sim model` at each corner, a -0.15 dBFS sine of 67 cycles in 2048 samples at 4
kS/s.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - SFDR (dB)
     - ENOB
   * - tt, 1.2 V, 27 C
     - 47.73
     - 68.6
     - 7.64
   * - ss, 1.08 V, 0 C
     - 47.58
     - 69.2
     - 7.61
   * - ff, 1.32 V, 85 C
     - 47.39
     - 69.1
     - 7.58

The specification asks for 46 dB at the worst corner, with 48 dB as a stretch goal that the model misses
by 0.3 to 0.6 dB. Its noise, about 0.55 mV rms referred to the input, is the larger part of the error,
against 0.68 mV of quantisation noise. The model agrees with the transistors: model_agreement converts the
first four levels of the convert bench, one on each channel, and the model's codes were within 1 LSB
of the transistors' at every corner (1 at tt and ss, where the model reads 129 at 128.85 LSB and the
transistors 128, and 0 at ff; `signoff sim model_agreement` at each corner).

.. image:: plots/model_spectrum.png
   :width: 80%

DNL and INL come from the code histogram of a 33,280-sample ramp through the model fitted at tt (`make
plots`). DNL is within -0.11 and +0.12 LSB and INL within -0.07 and +0.11 LSB, with no missing code. At
128 samples a code the count alone scatters by about 0.09 LSB, so these figures are mostly statistics.
The model also leaves out charge injection (its offsets are 0), which the transistors show as a transfer
sitting up to 0.5 LSB early at 4 kS/s, and further early near the bottom of the span at 400 S/s when hot.
No bench of ours measures by how much at 400 S/s, since convert_400 only shows that 3.85 LSB reads 4.

.. image:: plots/model_linearity.png
   :width: 80%

Power by pin
------------

Power is averaged over the first conversion after the wake-up wait, at tt and 4 kS/s, with the logic as its
kit-cell netlist on transistors, from the same CI run. The power deck runs ngspice at reltol 1e-3, which
reads 0.02 uW more on DVDD than the common 3e-4 (doc/simulation.rst).

.. list-table::
   :header-rows: 1

   * - Pin
     - Power (uW)
   * - AVDD
     - 2.99
   * - DVDD
     - 0.73
   * - VREFP
     - 0.10
   * - VREFN
     - -0.06 (the pin takes current in)
   * - VCM
     - 0.00
   * - Total
     - 3.76

AVDD feeds the two OTAs with their CMFB, the bias generator, the four comparators and the level
shifters. DVDD feeds the control logic, the switch drivers and the input buffers. A split of AVDD between
these blocks has not been measured on the current design.

Limits of use
-------------

- AVDD and DVDD may sit anywhere in 1.08 to 1.32 V independently. Every AVDD-side device that DVDD-level
  logic controls passes a level shifter, and sleep with AVDD = 1.32 V and DVDD = 1.08 V at ff, 85 C is held
  to the same 200 nA limit as the tied case.
- The tap switches and C3 sample for the whole tracking interval, so a source of up to 100 kohm settles
  fully. A higher source impedance is not characterised.
- The reference pins are loaded by the ladder and by the MDAC DAC switches in each amplify phase, about
  0.14 uA from VREFP into VREFN on average in the CI power run. The benches feed each pin through 500
  ohm with 20 pF on the pin, and a reference with more series resistance needs more decoupling.
- The transfer is untrimmed. The specification asks for codes within 1 LSB of the ideal transfer.

Layout
------

Only the MDAC core (OTA, CMFB, C1 and C2 of both halves, and the unity-feedback switches) is drawn, by
layout/mdac_core.py. The picture below is made by layout/plot_layout.py from the GDS that `make layout`
writes.

.. image:: plots/mdac_core_layout.png
   :width: 60%
