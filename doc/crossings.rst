Corner crossings
================

The sign-off corners of savcyc move process, supply and temperature together (ss at 1.08 V and 0 C with
wcs resistors and capacitors, ff at 1.32 V and 85 C with bcs). A real part can land between them. Slow
silicon can see the high supply, fast silicon the low one, the passives can come out at the other end
from the transistors, and AVDD and DVDD can sit at opposite ends of their range. We therefore run the
shortest bench of every block once at these crossings before the corners count as closed. These runs are
too many for CI and are kept here, as run, with every miss and stop.

Crossings
---------

sweeps/crossings.toml defines each crossing as a corner of its own, with AVDD as the corner's vdd and
DVDD as its dvdd parameter, so that every run is one bench at one named corner. Every crossing keeps the
resistor and capacitor corner that goes with its MOS corner, except the two that set them against each
other. The macro has no HBT, so the hbt key only follows the MOS corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - AVDD (V)
     - DVDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - ss_1p32V_0C
     - ss
     - 1.32
     - 1.32
     - 0
     - wcs
   * - ff_1p08V_85C
     - ff
     - 1.08
     - 1.08
     - 85
     - bcs
   * - ss_bcs_1p08V_0C
     - ss
     - 1.08
     - 1.08
     - 0
     - bcs
   * - ff_wcs_1p32V_85C
     - ff
     - 1.32
     - 1.32
     - 85
     - wcs
   * - tt_a1p32V_d1p08V_27C
     - tt
     - 1.32
     - 1.08
     - 27
     - typical
   * - tt_a1p08V_d1p32V_27C
     - tt
     - 1.08
     - 1.32
     - 27
     - typical
   * - ss_a1p32V_d1p08V_0C
     - ss
     - 1.32
     - 1.08
     - 0
     - wcs

The block benches (bias_startup, comparator_offset, sleep, ota_loop and residue) run at the first four
corners, wake at the first two, and convert_4k at the three split-supply corners. Each row below is one
run of

::

   signoff sim sweeps/crossings.toml BENCH --corner CORNER --samples 0

with the bench and corner of the row, one ngspice thread and the fixed seed that signoff gives. The runs
were made on commit c0adb2f513008e97453169adbaf389f62f10e60b with no local changes. Every figure comes
from the extracted mdac_core (capacitance only) with schematic neighbours, which carry estimated wire
loads. Each figure is compared with the limit of its row in signoff/savcyc.limits.toml.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Result
     - Limit
     - Status
   * - bias_startup
     - ss_1p32V_0C
     - startup_us
     - 18.9
     - at most 100
     - met
   * - bias_startup
     - ff_1p08V_85C
     - startup_us
     - 11.8
     - at most 100
     - met
   * - bias_startup
     - ss_bcs_1p08V_0C
     - startup_us
     - 24.4
     - at most 100
     - met
   * - bias_startup
     - ff_wcs_1p32V_85C
     - startup_us
     - 12.3
     - at most 100
     - met
   * - comparator_offset
     - ss_1p32V_0C
     - offset_mv
     - -0.02
     - sigma at most 15 (stretch)
     - met, nominal
   * - comparator_offset
     - ff_1p08V_85C
     - offset_mv
     - -0.02
     - sigma at most 15 (stretch)
     - met, nominal
   * - comparator_offset
     - ss_bcs_1p08V_0C
     - offset_mv
     - 0.02
     - sigma at most 15 (stretch)
     - met, nominal
   * - comparator_offset
     - ff_wcs_1p32V_85C
     - offset_mv
     - 0.02
     - sigma at most 15 (stretch)
     - met, nominal
   * - sleep
     - ss_1p32V_0C
     - sleep_na
     - 1.74
     - at most 200
     - met
   * - sleep
     - ff_1p08V_85C
     - sleep_na
     - 27.0
     - at most 200
     - met
   * - sleep
     - ss_bcs_1p08V_0C
     - sleep_na
     - 0.51
     - at most 200
     - met
   * - sleep
     - ff_wcs_1p32V_85C
     - sleep_na
     - 30.7
     - at most 200
     - met
   * - ota_loop
     - ss_1p32V_0C
     - phase_margin_deg, cm_phase_margin_deg
     - 91.9, 108.7
     - at least 60
     - met
   * - ota_loop
     - ff_1p08V_85C
     - phase_margin_deg, cm_phase_margin_deg
     - 90.2, 105.8
     - at least 60
     - met
   * - ota_loop
     - ss_bcs_1p08V_0C
     - phase_margin_deg, cm_phase_margin_deg
     - 90.3, 107.6
     - at least 60
     - met
   * - ota_loop
     - ff_wcs_1p32V_85C
     - phase_margin_deg, cm_phase_margin_deg
     - 92.1, 107.6
     - at least 60
     - met
   * - residue
     - ss_1p32V_0C
     - error_lsb
     - 0.218
     - at most 0.25
     - met
   * - residue
     - ff_1p08V_85C
     - error_lsb
     - 0.237
     - at most 0.25
     - met
   * - residue
     - ss_bcs_1p08V_0C
     - error_lsb
     - 0.299
     - at most 0.25
     - missed
   * - residue
     - ff_wcs_1p32V_85C
     - error_lsb
     - 0.293
     - at most 0.25
     - missed
   * - wake
     - ss_1p32V_0C
     - wake_us
     - no value
     - at most 500
     - stopped at 50.1 us
   * - wake
     - ff_1p08V_85C
     - wake_us
     - 417.0
     - at most 500
     - met
   * - convert_4k
     - tt_a1p32V_d1p08V_27C
     - max_error_lsb
     - no value
     - at most 1
     - stopped at 1.168 ms
   * - convert_4k
     - tt_a1p08V_d1p32V_27C
     - max_error_lsb
     - 1
     - at most 1
     - met
   * - convert_4k
     - ss_a1p32V_d1p08V_0C
     - max_error_lsb
     - no value
     - at most 1
     - no operating point

The comparator_offset row is a sigma over 30 fixed-seed mismatch samples. With no mismatch the bench
gives only the systematic offset, which is within the bisection step of zero at every crossing, so these
runs show that the comparator still resolves there and say nothing about its sigma.

The sleep row is held at ff, 85 C alone in the specification, and we hold the other crossings to the same
200 nA. In every sleep run power-down came before the first strobe (strobed_before_pd = 0), as the bench
intends, so the comparator latches were set by the sleep signal alone. At both ss crossings the operating
point of the sleep bench came from ngspice's transient fallback, and so did that of residue at
ss_1p32V_0C. These runs finished, and their figures stand.

At tt with AVDD = 1.08 V and DVDD = 1.32 V, convert_4k reads every level within 1 LSB. The two codes that
are off by one are low (127.15 LSB reads 126 and 252.15 LSB reads 251), and the other six are exact.

Misses and stops
----------------

None of these has been mended.

**residue at ss_bcs_1p08V_0C and ff_wcs_1p32V_85C.** The worst cases are d = 0 at Vin = +0.15 V (0.299
LSB) and d = +1 at Vin = +0.30 V (0.293 LSB). The CI run gave 0.257 LSB at ss and 0.349 LSB at ff on the
same extracted core, where the row is already pending. Swapping the passives makes ss 0.04 LSB worse and
ff 0.06 LSB better, which is small beside the error that the drawn core already has at the sign-off
corners. We read these misses as that same error rather than a new effect of the crossing, though these
runs alone do not split it into its parts.

**wake at ss_1p32V_0C.** The operating point failed gmin and source stepping and came from ngspice's
transient fallback. The transient then stopped with timestep too small at 50.1 us, 1.2 us after the logic
released sleep (48.88 us), with no node named in the log. Its last lines are::

   doAnalyses: TRAN:  Timestep too small; time = 5.01215e-05, timestep = 6.10352e-19: cause unrecorded.
   run simulation(s) aborted

A rerun of the generated deck by hand with ngspice, saving every node, shows what moved at the stop. The
core of bias_gen had started within 0.4 us, but its vbpcas leg (XMD4, XML4) was still pulling vbpcas down
from AVDD (0.92 V at the stop), and the output common mode of both OTAs was rising from about 0.1 V,
where the bench's CMFB start at AVSS leaves it, at about 0.8 V/us and speeding up. The last timepoint
took 1313 iterations. The same bench at ff_1p08V_85C, and at every sign-off corner in CI, passes this
point.

**convert_4k at tt_a1p32V_d1p08V_27C.** The operating point converged. The transient stopped with
timestep too small at 1.168 ms with no node named::

   doAnalyses: TRAN:  Timestep too small; time = 0.001168, timestep = 6.10352e-19: cause unrecorded.
   run simulation(s) aborted

The four codes given before the stop, read from the partial table, are exact (0 at 0 LSB, 127 at 127.15
LSB, 128 at 128.85 LSB and 255 at 256 LSB), but signoff voids a stopped run, so the row has no value. A
rerun by hand that saved every node from 1.16 ms stopped at the same time, on the falling edge of the
logic's strb output (1 ns at the 1.08 V bridge), while the strb driver and the level shifter xlstrb were
switching with AVDD 0.24 V above DVDD. The steps there were already under 1 ns before the collapse. A
shorter rerun, whose maximum step was 0.2 us instead of 0.49 us, ran past this edge, so the stop depends
on the step history as well as on the circuit.

**convert_4k at ss_a1p32V_d1p08V_0C.** No operating point was found. Gmin stepping, source stepping and
the transient fallback all failed, and every AVDD net was left at nan while the DVDD nets were finite.
The log ends::

   Error: Transient op failed, timestep too small
   Error: The operating point could not be simulated successfully.
   ...
   no simulations run!

Operating points of the same deck, run by hand, show that this corner sits at the edge. At ss, 0 C the
operating point already needs the transient fallback with AVDD = DVDD = 1.08 V (the sign-off corner) and
with AVDD = DVDD = 1.32 V. The log warns of a singular matrix at the ladder's string nodes, but with the
ladder's rhigh units replaced by plain resistors the operating point still fails, and so it does with
nodesets on both sides of the four level shifters (sleep, rate, stra, strb). The cause is not found yet.
Note that neither whole-macro run at ss, 0 C with AVDD = 1.32 V got through (wake stopped and convert_4k
found no operating point).

Reruns after the fixes
----------------------

Three of the misses were run again on later trees. The residue misses came from the first drawn core,
whose n and p halves were not mirror images (doc/failures.rst). On the mirrored core, with the whole-macro
benches reaching every CLK edge by short steps, ``signoff sim sweeps/crossings.toml`` gave these figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Result
     - Limit
     - Status
   * - residue
     - ss_bcs_1p08V_0C
     - error_lsb
     - 0.228
     - at most 0.25
     - met
   * - residue
     - ff_wcs_1p32V_85C
     - error_lsb
     - 0.162
     - at most 0.25
     - met
   * - wake
     - ss_1p32V_0C
     - wake_us
     - 417.0
     - at most 500
     - met

The operating point at ss, 0 C failed because the S2D's top plates (topp, topn) float in sleep. Every S2D
control is low then, so each plate is held only by its capacitors and four off switches, about 0.06 pS in
all, which is below ngspice's gmin. Two minimum NMOS from each top plate to VCM, on whenever the top-plate
switch is open, now give the plates a level in sleep. With them the operating point converges by gmin
stepping, without the transient fallback, at ss_1p08V_0C and at ss_a1p32V_d1p08V_0C (op-only runs of the
generated decks). convert_4k at ss_a1p32V_d1p08V_0C then found its operating point and gave a right first
code (0 at 0 LSB), but the transient stopped at 511.8 us with timestep too small, so that crossing still
has no figure. convert_4k at tt_a1p32V_d1p08V_27C was not rerun then.

Both stopped cases ran again after the logic's time precision went from 100 ns to 1 ns and the wake pacing
source came in (doc/failures.rst), with the same drawn core, by `signoff sim sweeps/crossings.toml
convert_4k --samples 0` at each corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figure
     - Result
     - Limit
     - Status
   * - convert_4k
     - ss_a1p32V_d1p08V_0C
     - max_error_lsb
     - 1
     - at most 1
     - met
   * - convert_4k
     - tt_a1p32V_d1p08V_27C
     - max_error_lsb
     - 1
     - at most 1
     - met

With these, every crossing case of the specification has a figure. The residue misses at the passive
crossings were from the first drawn core and are met on the mirrored one (above).

Not run
-------

local_loops is not part of these crossings, because at this commit its deck reads the booster devices by
their schematic names and gives no value on the extracted core. power, convert_400 and the model benches
are not block benches and were not run here.
