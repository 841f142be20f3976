Simulation settings
===================

Every configuration runs ngspice with ``method=gear reltol=3e-4 xtrtol=7`` (the [spice] options of
signoff/savcyc.toml, signoff/mdac_core.toml and sweeps/sweeps.toml), except that the power bench sets
reltol 1e-3 in its own deck (the last rows below). Gear with the tighter reltol is what
first carried convert_4k through all three corners. xtrtol puts the truncation tolerance back to 7, since
ngspice cuts it to 1 whenever an XSPICE device is in the deck, which doubled the timepoints of the
whole-macro runs. The co-simulated logic runs with a time precision of 1 ns. The convert, wake and
model_agreement decks include benches/pacing.inc, whose pulse sources on 1 kohm resistors place
breakpoints 20 ns ahead of every CLK edge and every 0.1 us or closer for 100 us after the wake edge, and
the power bench holds one whose corners fall 0.4 to 1.3 ns into every CLK edge. These sources drive
nothing else.

Why the pacing source
---------------------

The stops that voided whole-macro runs (timestep too small) all came at or just after a CLK edge that the
solver had reached by one long step. Once such a timepoint failed Newton, every shorter step failed too,
down to about 1e-19 s. The kit's MOS models have no voltage limiting, and a failed iterate is not
forgotten on the retry (doc/failures.rst). The pacing breakpoint makes the solver approach each edge
with steps of a few ns, so the Newton start at the edge is close to the answer.

Runs that compare the settings
------------------------------

All runs below are at tt on the extracted core with the options above unless the row says otherwise.
They are single runs of the deck (by hand, or by ``signoff sim``), not a full comparison.

.. list-table::
   :header-rows: 1

   * - Deck
     - Setting
     - Result
   * - power, cut to 8 us
     - the options above, and each of trap, reltol 1e-3, reltol 1e-4, itl4 5 or 40, gmin 1e-15,
       rshunt 1e12
     - stops at the second rising CLK edge (5.86 us)
   * - power, cut to 8 us
     - maximum step 122 ns or 244 ns
     - stops at the same edge
   * - power, cut to 8 us
     - maximum step 10 ns
     - runs through (1046 timepoints for 8 us)
   * - power, 107 clocks
     - four-corner pacing source
     - passes the second edge, stops 0.6 ns into the third (9.77 us)
   * - power, cut to 11 us
     - corners 0.4, 0.7, 1.0 and 1.3 ns into every CLK edge (as committed for power)
     - runs through, 499 timepoints and 2656 iterations
   * - convert_4k, mismatch sample 3
     - the options above, no pacing
     - stops at 0.35 ms
   * - convert_4k, mismatch sample 3
     - maximum step of a 32nd of a clock
     - stops at 6.13 us, and with small circuit changes runs through twice (60,200 timepoints), runs
       through with trap (53,100) and stops once at 2.04 ms
   * - convert_4k, mismatch sample 3
     - four-corner pacing source
     - runs through, 80,700 timepoints
   * - convert_4k, mismatch sample 3
     - pacing source with one corner a half clock (as committed)
     - runs through, 50,000 timepoints
   * - convert_4k, nominal and samples 1 and 2; convert_400, nominal
     - four-corner pacing source
     - all run through with a code error of 1 LSB at most (samples 1 and 2 had stopped at 2.04 and 1.17
       ms without it, convert_400 at 5.12 ms)

   * - convert_4k at all corners and 8 samples, on the mirrored core
     - pacing source with one corner a half clock
     - ff and samples 1 and 2 ran through with 1 LSB; tt, ss and samples 3 and 6 stopped at a falling
       CLK edge in clock 0 of phase 5, 6 or 7, where the strobes fall (the other runs were cut short)
   * - convert_4k at ss and samples 3 and 6, the same decks
     - 1 fF and 0.5 fF wire loads on the level shifters' internal nodes
     - all three ran past the points where they had stopped

   * - convert_4k samples 4 and 7, convert_400 at ss, the CI decks of the mirrored core
     - itl4 50
     - stop at the same time with the same timepoints as without it
   * - convert_400 at tt, cut to 200 us
     - maximum step 0.25 us; reltol 1e-4; itl4 100 with gmin 1e-15
     - the first two pass the stop at 63 us, the third stops there
   * - convert_4k samples 4 and 7
     - d_cosim delay 150 ns; logic precision 10 ns
     - stop at 230 us and 570 us; stop at 6.2 us and 918 us
   * - convert_4k samples 4 and 7, convert_400 at ss
     - logic precision 1 ns (as committed)
     - all run through with 1 LSB (44,700, 44,900 and 46,400 timepoints)
   * - convert_400 at tt
     - logic precision 1 ns and the wake pacing source (as committed)
     - runs through with 1 LSB (54,700 timepoints)
   * - power
     - reltol 1e-3 in the deck
     - stops with timestep too small at 6.0 us, so the power bench keeps the common options
   * - power, cut to 50 clocks, on the tree after the delayed-closing drivers
     - reltol 3e-4, 5e-4 and 1e-3 in the deck
     - all run through: 8356, 7341 and 6159 timepoints, 39,586, 35,344 and 27,918 iterations, and
       3.735, 3.739 and 3.756 uW over clocks 42 to 50
   * - power, 107 clocks (``signoff sim`` at tt)
     - reltol 1e-3 in the deck (as committed)
     - runs through: 13,093 timepoints and 59,688 iterations against 17,826 and 84,687 with 3e-4 in
       the CI run of the same circuit, and 3.757 uW against 3.737 uW (DVDD 0.731 against 0.710 uW)

The pacing source is kept, since on the first drawn core it carried four stopped runs through and it
costs about a quarter more timepoints. On its own it did not remove the stops of the mirrored core, which
came from the level shifters at the strobe edges.

In the CI run after these changes every whole-macro run ran through at all corners and samples (the
ledger, doc/cpu_ledger.rst), and convert_4k held 1 LSB on all eight mismatch samples.

Not run yet: the comparison of option sets on every whole-macro bench at all three corners, with codes,
residue and wake time side by side. The counts of the CI run with the committed settings are in
doc/cpu_ledger.rst.
