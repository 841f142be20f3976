CPU ledger
==========

Each row is one ngspice run of the CI run recorded in the README (a clean clone, eight runs sharing eight
cores). Minutes are wall time between the run's deck and its log as written by `signoff run`. The decks did
not print `rusage all` in this run, so accepted timepoints and iterations are not recorded yet. The convert
benches hold 558 clocks, wake 186, power 107. A run that stopped with timestep too small ends early and its
minutes are those up to the stop. The 30 comparator_offset samples took under a minute together and are left
out. The savcyc spec check took 1992 s (33 minutes) in all, the mdac_core configuration about 3 minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - Minutes
   * - bias_startup/ff_1p32V_85C
     - 0.1
   * - bias_startup/ss_1p08V_0C
     - 0.1
   * - bias_startup/tt_1p20V_27C
     - 0.1
   * - convert_400/ff_1p32V_85C
     - 16.1
   * - convert_400/ss_1p08V_0C
     - 14.9
   * - convert_400/tt_1p20V_27C
     - 4.1
   * - convert_4k/ff_1p32V_85C
     - 16.6
   * - convert_4k/ss_1p08V_0C
     - 17.3
   * - convert_4k/tt_1p20V_27C
     - 17.1
   * - convert_4k/tt_1p20V_27C_sample_1
     - 16.3
   * - convert_4k/tt_1p20V_27C_sample_2
     - 9.6
   * - convert_4k/tt_1p20V_27C_sample_3
     - 3.3
   * - convert_4k/tt_1p20V_27C_sample_4
     - 17.4
   * - convert_4k/tt_1p20V_27C_sample_5
     - 17.0
   * - convert_4k/tt_1p20V_27C_sample_6
     - 16.9
   * - convert_4k/tt_1p20V_27C_sample_7
     - 15.7
   * - convert_4k/tt_1p20V_27C_sample_8
     - 13.7
   * - local_loops/ff_1p32V_85C
     - 0.0
   * - local_loops/ss_1p08V_0C
     - 0.0
   * - local_loops/tt_1p20V_27C
     - 0.0
   * - ota_loop/ff_1p32V_85C
     - 0.4
   * - ota_loop/ss_1p08V_0C
     - 0.5
   * - ota_loop/tt_1p20V_27C
     - 0.6
   * - power/tt_1p20V_27C
     - 2.1
   * - residue/ff_1p32V_85C
     - 2.8
   * - residue/ss_1p08V_0C
     - 2.4
   * - residue/tt_1p20V_27C
     - 3.0
   * - sleep/ff_1p32V_85C
     - 0.9
   * - sleep/ff_1p32V_85C_dvdd_1.08
     - 1.0
   * - wake/ff_1p32V_85C
     - 5.2
   * - wake/ss_1p08V_0C
     - 5.0
   * - wake/tt_1p20V_27C
     - 5.2
