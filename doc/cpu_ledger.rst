CPU ledger
==========

Each row is one ngspice run of the CI run recorded in the README (a clean clone, eight runs sharing eight
cores). Minutes are wall time between the run's deck and its log as written by `signoff run`. Timepoints
and iterations are ngspice's accepted timepoints and transient iterations from `rusage all`, which the
whole-macro and residue decks print; the AC benches print zero there and the others do not print them.
The convert benches hold 558 clocks (about 89 timepoints a clock when they run through), wake 186,
power 107. A run that stopped with timestep too small ends early, and its minutes and counts are those
up to the stop. The 30 comparator_offset samples took under a minute together and are left out.
The savcyc spec check took 5047 s (84 minutes) in all, most of it the power run, and the mdac_core
configuration 192 s for its spec check.

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
     - Timepoints
     - Iterations
   * - bias_startup/ff_1p32V_85C
     - 0.1
     - not printed
     - not printed
   * - bias_startup/ss_1p08V_0C
     - 0.1
     - not printed
     - not printed
   * - bias_startup/tt_1p20V_27C
     - 0.1
     - not printed
     - not printed
   * - convert_400/ff_1p32V_85C
     - 20.5
     - 53036
     - 250032
   * - convert_400/ss_1p08V_0C (stopped)
     - 3.5
     - 8476
     - 79072
   * - convert_400/tt_1p20V_27C (stopped)
     - 0.2
     - 212
     - 4746
   * - convert_4k/ff_1p32V_85C
     - 19.2
     - 50648
     - 238814
   * - convert_4k/ss_1p08V_0C
     - 18.0
     - 48783
     - 231876
   * - convert_4k/tt_1p20V_27C
     - 19.2
     - 49485
     - 236677
   * - convert_4k/tt_1p20V_27C_sample_1
     - 19.1
     - 49912
     - 237518
   * - convert_4k/tt_1p20V_27C_sample_2
     - 19.9
     - 49934
     - 240627
   * - convert_4k/tt_1p20V_27C_sample_3
     - 19.3
     - 49715
     - 239665
   * - convert_4k/tt_1p20V_27C_sample_4 (stopped)
     - 2.6
     - 6722
     - 68388
   * - convert_4k/tt_1p20V_27C_sample_5
     - 19.0
     - 49808
     - 241154
   * - convert_4k/tt_1p20V_27C_sample_6
     - 20.0
     - 49966
     - 241840
   * - convert_4k/tt_1p20V_27C_sample_7 (stopped)
     - 8.8
     - 21005
     - 206282
   * - convert_4k/tt_1p20V_27C_sample_8
     - 19.5
     - 50045
     - 240725
   * - local_loops/ff_1p32V_85C
     - 1.1
     - 0
     - 0
   * - local_loops/ss_1p08V_0C
     - 0.4
     - 0
     - 0
   * - local_loops/tt_1p20V_27C
     - 0.4
     - 0
     - 0
   * - ota_loop/ff_1p32V_85C
     - 0.7
     - 0
     - 0
   * - ota_loop/ss_1p08V_0C
     - 3.1
     - 0
     - 0
   * - ota_loop/tt_1p20V_27C
     - 1.7
     - 0
     - 0
   * - residue/ff_1p32V_85C
     - 4.0
     - 17561
     - 60389
   * - residue/ss_1p08V_0C
     - 3.5
     - 16207
     - 50563
   * - residue/tt_1p20V_27C
     - 3.8
     - 16848
     - 56659
   * - sleep/ff_1p32V_85C
     - 1.1
     - not printed
     - not printed
   * - sleep/ff_1p32V_85C_dvdd_1.08
     - 1.3
     - not printed
     - not printed
   * - wake/ff_1p32V_85C
     - 6.1
     - 16616
     - 79230
   * - wake/ss_1p08V_0C
     - 5.8
     - 15910
     - 76089
   * - wake/tt_1p20V_27C
     - 5.9
     - 16251
     - 78643
   * - power/tt_1p20V_27C
     - 59
     - 16335
     - not printed
