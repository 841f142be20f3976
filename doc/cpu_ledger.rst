CPU ledger
==========

Each row is one run of the CI run recorded in the README (a clean clone, eight runs sharing eight cores).
Minutes are wall time between the run's first and last file as written by `signoff run`. Timepoints and
iterations are ngspice's accepted timepoints and transient iterations from `rusage all`, which the
whole-macro, residue and model_agreement decks print; the AC benches print zero there and the others do
not print them. The convert benches hold 558 clocks (about 95 timepoints a clock, with the wake pacing),
wake 186, power 107 and model_agreement 302. No run stopped. The model_agreement runs gave no value in
this run (see the README), and their minutes cover only the transistor part, since the model part was not
reached. The 30 comparator_offset samples took under a minute together and are left out. The savcyc spec
check took 5238 s (87 minutes) in all, the power run 54 minutes of it from its start at 37 minutes, and
the mdac_core configuration 176 s for its spec check. The whole CI took about 98 minutes.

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
     - 18.6
     - 57205
     - 251097
   * - convert_400/ss_1p08V_0C
     - 17.7
     - 54316
     - 237702
   * - convert_400/tt_1p20V_27C
     - 17.0
     - 54704
     - 237968
   * - convert_4k/ff_1p32V_85C
     - 18.6
     - 54310
     - 250124
   * - convert_4k/ss_1p08V_0C
     - 17.3
     - 52272
     - 235031
   * - convert_4k/tt_1p20V_27C
     - 17.5
     - 52173
     - 236922
   * - convert_4k/tt_1p20V_27C_sample_1
     - 18.0
     - 53780
     - 246679
   * - convert_4k/tt_1p20V_27C_sample_2
     - 17.7
     - 52487
     - 238882
   * - convert_4k/tt_1p20V_27C_sample_3
     - 17.4
     - 52349
     - 236065
   * - convert_4k/tt_1p20V_27C_sample_4
     - 17.1
     - 52267
     - 236791
   * - convert_4k/tt_1p20V_27C_sample_5
     - 17.5
     - 52923
     - 239937
   * - convert_4k/tt_1p20V_27C_sample_6
     - 17.5
     - 52567
     - 241129
   * - convert_4k/tt_1p20V_27C_sample_7
     - 17.3
     - 52402
     - 237067
   * - convert_4k/tt_1p20V_27C_sample_8
     - 17.8
     - 53155
     - 243895
   * - local_loops/ff_1p32V_85C
     - 1.0
     - 0
     - 0
   * - local_loops/ss_1p08V_0C
     - 0.4
     - 0
     - 0
   * - local_loops/tt_1p20V_27C
     - 0.5
     - 0
     - 0
   * - logic_bench/tt_1p20V_27C
     - 0.1
     - not printed
     - not printed
   * - logic_flow/tt_1p20V_27C
     - 3.0
     - not printed
     - not printed
   * - logic_reset/tt_1p20V_27C
     - 0.0
     - not printed
     - not printed
   * - model/ff_1p32V_85C
     - 4.1
     - not printed
     - not printed
   * - model/ss_1p08V_0C
     - 2.8
     - not printed
     - not printed
   * - model/tt_1p20V_27C
     - 2.5
     - not printed
     - not printed
   * - model_agreement/ff_1p32V_85C
     - 6.9
     - 23428
     - 85569
   * - model_agreement/ss_1p08V_0C
     - 0.1
     - not printed
     - not printed
   * - model_agreement/tt_1p20V_27C
     - 7.1
     - 23433
     - 87451
   * - ota_loop/ff_1p32V_85C
     - 0.6
     - 0
     - 0
   * - ota_loop/ss_1p08V_0C
     - 3.2
     - 0
     - 0
   * - ota_loop/tt_1p20V_27C
     - 1.5
     - 0
     - 0
   * - power/tt_1p20V_27C
     - 53.8
     - 16284
     - 76852
   * - residue/ff_1p32V_85C
     - 3.7
     - 17561
     - 60389
   * - residue/ss_1p08V_0C
     - 2.8
     - 16207
     - 50563
   * - residue/tt_1p20V_27C
     - 3.1
     - 16848
     - 56659
   * - sleep/ff_1p32V_85C
     - 1.0
     - not printed
     - not printed
   * - sleep/ff_1p32V_85C_dvdd_1.08
     - 1.1
     - not printed
     - not printed
   * - wake/ff_1p32V_85C
     - 7.3
     - 22914
     - 91912
   * - wake/ss_1p08V_0C
     - 6.4
     - 22147
     - 86430
   * - wake/tt_1p20V_27C
     - 6.4
     - 22210
     - 87781
