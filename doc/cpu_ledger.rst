CPU ledger
==========

Each row is one run of the savcyc configuration in the CI run recorded in the README (a clean clone of the
tree before its last three changes, HOME empty, eight runs sharing eight cores). The table is written by
``make ledger`` (measure/ledger.py) from that run's folders: start and end are minutes from the first run's
launch, taken from the files signoff writes, and timepoints and iterations are ngspice's accepted
timepoints and transient iterations summed over each run's logs. The whole CI took 6409 s (107 minutes),
the savcyc spec check 101 minutes of it, and the mdac_core configuration under a minute for its loop bench.

The power run is the longest (60 minutes), and it started only at 41 minutes although power is the first
[[bench]] of signoff/savcyc.toml: signoff launches runs in the order of the locked rows, so the bench order
does not move it. The wake-up wait was not shortened in this step, so the run keeps its 107 clocks. With
the convert runs before it, the whole CI stays near 105 minutes against its 120-minute limit, and a
cheaper power run is the first lever.

.. list-table::
   :header-rows: 1

   * - Run
     - Start (min)
     - End (min)
     - Minutes
     - Timepoints
     - Iterations
   * - convert_4k/ff_1p32V_85C
     - 0.0
     - 25.4
     - 25.4
     - 62411
     - 277660
   * - convert_4k/ss_1p08V_0C
     - 0.0
     - 23.7
     - 23.7
     - 61064
     - 272188
   * - convert_4k/tt_1p20V_27C
     - 0.0
     - 24.7
     - 24.7
     - 61041
     - 276250
   * - convert_4k/tt_1p20V_27C_sample_1
     - 0.0
     - 24.1
     - 24.1
     - 62637
     - 282707
   * - convert_4k/tt_1p20V_27C_sample_3
     - 0.0
     - 24.6
     - 24.6
     - 61582
     - 276395
   * - convert_4k/tt_1p20V_27C_sample_4
     - 0.0
     - 24.8
     - 24.8
     - 61256
     - 278354
   * - convert_4k/tt_1p20V_27C_sample_2
     - 0.0
     - 24.2
     - 24.2
     - 61323
     - 279514
   * - convert_4k/tt_1p20V_27C_sample_5
     - 0.0
     - 25.2
     - 25.2
     - 62348
     - 282731
   * - convert_4k/tt_1p20V_27C_sample_6
     - 23.7
     - 46.1
     - 22.4
     - 61319
     - 279959
   * - convert_4k/tt_1p20V_27C_sample_7
     - 24.1
     - 46.7
     - 22.6
     - 61212
     - 278010
   * - convert_4k/tt_1p20V_27C_sample_8
     - 24.2
     - 46.9
     - 22.6
     - 61797
     - 282348
   * - convert_400/tt_1p20V_27C
     - 24.6
     - 47.7
     - 23.1
     - 64490
     - 279987
   * - convert_400/ss_1p08V_0C
     - 24.7
     - 47.0
     - 22.3
     - 63726
     - 273194
   * - convert_400/ff_1p32V_85C
     - 24.8
     - 47.3
     - 22.5
     - 66170
     - 284990
   * - residue/tt_1p20V_27C
     - 25.2
     - 25.4
     - 0.2
     - 46
     - 3190
   * - residue/ss_1p08V_0C
     - 25.4
     - 29.7
     - 4.3
     - 19402
     - 65435
   * - residue/ff_1p32V_85C
     - 25.4
     - 29.9
     - 4.5
     - 19702
     - 67321
   * - ota_loop/tt_1p20V_27C
     - 29.7
     - 30.5
     - 0.8
     - 0
     - 0
   * - ota_loop/ss_1p08V_0C
     - 29.9
     - 30.7
     - 0.8
     - 0
     - 0
   * - ota_loop/ff_1p32V_85C
     - 30.5
     - 31.7
     - 1.2
     - 0
     - 0
   * - bias_startup/tt_1p20V_27C
     - 30.7
     - 30.8
     - 0.1
     - not printed
     - not printed
   * - bias_startup/ss_1p08V_0C
     - 30.8
     - 30.9
     - 0.1
     - not printed
     - not printed
   * - bias_startup/ff_1p32V_85C
     - 30.9
     - 31.0
     - 0.1
     - not printed
     - not printed
   * - wake/tt_1p20V_27C
     - 31.0
     - 38.4
     - 7.4
     - 25222
     - 100608
   * - wake/ss_1p08V_0C
     - 31.7
     - 39.4
     - 7.6
     - 25014
     - 98659
   * - wake/ff_1p32V_85C
     - 38.4
     - 46.7
     - 8.3
     - 25574
     - 101037
   * - sleep/ff_1p32V_85C
     - 39.4
     - 40.8
     - 1.5
     - not printed
     - not printed
   * - power/tt_1p20V_27C
     - 40.8
     - 101.3
     - 60.4
     - 17826
     - 84687
   * - model/tt_1p20V_27C
     - 46.1
     - 48.3
     - 2.2
     - 0
     - 0
   * - model/ss_1p08V_0C
     - 46.7
     - 49.1
     - 2.4
     - 0
     - 0
   * - model/ff_1p32V_85C
     - 46.7
     - 48.9
     - 2.1
     - 0
     - 0
   * - model_agreement/tt_1p20V_27C
     - 46.9
     - 62.9
     - 16.0
     - 36578
     - 156590
   * - model_agreement/ss_1p08V_0C
     - 47.0
     - 63.2
     - 16.2
     - 36539
     - 154123
   * - model_agreement/ff_1p32V_85C
     - 47.3
     - 63.5
     - 16.2
     - 37311
     - 157424
   * - comparator_offset/tt_1p20V_27C_sample_1
     - 47.7
     - 47.9
     - 0.2
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_2
     - 47.9
     - 48.2
     - 0.2
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_3
     - 48.2
     - 48.4
     - 0.2
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_4
     - 48.3
     - 48.6
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_5
     - 48.4
     - 48.7
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_6
     - 48.6
     - 48.9
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_7
     - 48.7
     - 48.9
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_8
     - 48.9
     - 49.2
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_9
     - 48.9
     - 49.2
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_10
     - 48.9
     - 49.2
     - 0.2
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_11
     - 49.1
     - 49.4
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_12
     - 49.2
     - 49.4
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_13
     - 49.2
     - 49.4
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_14
     - 49.2
     - 49.5
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_15
     - 49.4
     - 49.7
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_16
     - 49.4
     - 49.7
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_17
     - 49.4
     - 49.8
     - 0.4
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_18
     - 49.5
     - 49.7
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_19
     - 49.7
     - 49.9
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_20
     - 49.7
     - 50.1
     - 0.4
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_21
     - 49.7
     - 50.0
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_22
     - 49.8
     - 50.1
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_23
     - 49.9
     - 50.3
     - 0.4
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_24
     - 50.0
     - 50.3
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_25
     - 50.1
     - 50.4
     - 0.4
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_26
     - 50.1
     - 50.4
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_27
     - 50.3
     - 50.6
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_28
     - 50.3
     - 50.6
     - 0.4
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_29
     - 50.4
     - 50.7
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_30
     - 50.4
     - 50.7
     - 0.3
     - not printed
     - not printed
   * - logic_bench/tt_1p20V_27C
     - 50.6
     - 50.6
     - 0.0
     - not printed
     - not printed
   * - logic_reset/tt_1p20V_27C
     - 50.6
     - 50.6
     - 0.0
     - not printed
     - not printed
   * - logic_flow/tt_1p20V_27C
     - 50.6
     - 54.8
     - 4.2
     - not printed
     - not printed
   * - driver_gap/tt_1p20V_27C
     - 50.6
     - 50.7
     - 0.1
     - 8420
     - 18021
   * - driver_gap/ss_1p08V_0C
     - 50.7
     - 50.7
     - 0.0
     - 8420
     - 18178
   * - driver_gap/ff_1p32V_85C
     - 50.7
     - 50.7
     - 0.0
     - 8420
     - 17922
   * - local_loops/tt_1p20V_27C
     - 50.7
     - 51.2
     - 0.5
     - 0
     - 0
   * - local_loops/ss_1p08V_0C
     - 50.7
     - 51.2
     - 0.5
     - 0
     - 0
   * - local_loops/ff_1p32V_85C
     - 50.7
     - 51.2
     - 0.4
     - 0
     - 0
   * - sleep/ff_1p32V_85C_dvdd_1.08
     - 51.2
     - 52.6
     - 1.5
     - not printed
     - not printed
   * - convert_400/ff_1p32V_85C_dvdd_1.08
     - 51.2
     - 75.1
     - 23.9
     - 63367
     - 269922
   * - over_range_4k/ff_1p32V_85C_dvdd_1.08
     - 51.2
     - 64.9
     - 13.7
     - 36126
     - 152203
   * - over_range_400/ff_1p32V_85C_dvdd_1.08
     - 52.6
     - 66.1
     - 13.4
     - 38261
     - 154368
   * - hold_leakage/ff_1p32V_85C_dvdd_1.08
     - 54.8
     - 59.2
     - 4.4
     - 14758
     - 47199


Summary: span_minutes = 101.3
Summary: cpu_minutes = 556.0
Summary: longest_minutes = 60.4
Summary: longest_run = power/tt_1p20V_27C
