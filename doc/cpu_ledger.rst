CPU ledger
==========

Each row is one run of the savcyc configuration in the CI run recorded in the README (a clean clone of the
tree before the change that records it, HOME empty, eight runs sharing eight cores). The table is written by
``make ledger`` (measure/ledger.py) from that run's folders: start and end are minutes from the first run's
launch, taken from the files signoff writes, and timepoints and iterations are ngspice's accepted
timepoints and transient iterations summed over each run's logs. The whole CI took 5285 s (88 minutes),
the savcyc spec check 83 minutes of it, and the mdac_core configuration under a minute for its loop bench.

The power run is still the longest (41 minutes) and the last to end. signoff launches runs in the order of
the locked rows, so it started only at 41 minutes, after the convert, residue, loop and wake runs. Its deck
now sets reltol 1e-3, which brought it to 13,093 timepoints and 59,688 iterations from 17,826 and 84,687
(doc/simulation.rst). In the CI run of the tree before that change the whole CI took 5994 s (100
minutes), and power ran 58 minutes, from 36 to 95 minutes.

.. list-table::
   :header-rows: 1

   * - Run
     - Start (min)
     - End (min)
     - Minutes
     - Timepoints
     - Iterations
   * - convert_4k/tt_1p20V_27C
     - 0.0
     - 25.5
     - 25.5
     - 61041
     - 276250
   * - convert_4k/tt_1p20V_27C_sample_2
     - 0.0
     - 25.9
     - 25.9
     - 61323
     - 279514
   * - convert_4k/tt_1p20V_27C_sample_3
     - 0.0
     - 25.6
     - 25.6
     - 61582
     - 276395
   * - convert_4k/ss_1p08V_0C
     - 0.0
     - 25.0
     - 25.0
     - 61064
     - 272188
   * - convert_4k/tt_1p20V_27C_sample_4
     - 0.0
     - 25.6
     - 25.6
     - 61256
     - 278354
   * - convert_4k/ff_1p32V_85C
     - 0.0
     - 24.6
     - 24.6
     - 62411
     - 277660
   * - convert_4k/tt_1p20V_27C_sample_1
     - 0.0
     - 25.9
     - 25.9
     - 62637
     - 282707
   * - convert_4k/tt_1p20V_27C_sample_5
     - 0.0
     - 25.8
     - 25.8
     - 62348
     - 282731
   * - convert_4k/tt_1p20V_27C_sample_6
     - 24.7
     - 46.1
     - 21.4
     - 61319
     - 279959
   * - convert_4k/tt_1p20V_27C_sample_7
     - 25.0
     - 47.4
     - 22.4
     - 61212
     - 278010
   * - convert_4k/tt_1p20V_27C_sample_8
     - 25.5
     - 46.8
     - 21.3
     - 61797
     - 282348
   * - convert_400/tt_1p20V_27C
     - 25.6
     - 47.0
     - 21.5
     - 64490
     - 279987
   * - convert_400/ss_1p08V_0C
     - 25.6
     - 46.7
     - 21.1
     - 63726
     - 273194
   * - convert_400/ff_1p32V_85C
     - 25.8
     - 47.3
     - 21.5
     - 66170
     - 284990
   * - residue/tt_1p20V_27C
     - 25.9
     - 26.0
     - 0.1
     - 46
     - 3190
   * - residue/ss_1p08V_0C
     - 25.9
     - 30.2
     - 4.3
     - 19402
     - 65435
   * - residue/ff_1p32V_85C
     - 26.0
     - 30.5
     - 4.5
     - 19702
     - 67321
   * - ota_loop/tt_1p20V_27C
     - 30.2
     - 31.1
     - 0.9
     - 0
     - 0
   * - ota_loop/ss_1p08V_0C
     - 30.5
     - 31.5
     - 1.0
     - 0
     - 0
   * - ota_loop/ff_1p32V_85C
     - 31.1
     - 32.5
     - 1.5
     - 0
     - 0
   * - bias_startup/tt_1p20V_27C
     - 31.5
     - 31.6
     - 0.1
     - not printed
     - not printed
   * - bias_startup/ss_1p08V_0C
     - 31.6
     - 31.7
     - 0.1
     - not printed
     - not printed
   * - bias_startup/ff_1p32V_85C
     - 31.7
     - 31.8
     - 0.1
     - not printed
     - not printed
   * - wake/tt_1p20V_27C
     - 31.8
     - 39.7
     - 7.9
     - 25222
     - 100608
   * - wake/ss_1p08V_0C
     - 32.5
     - 40.3
     - 7.8
     - 25014
     - 98659
   * - wake/ff_1p32V_85C
     - 39.7
     - 46.7
     - 7.0
     - 25574
     - 101037
   * - sleep/ff_1p32V_85C
     - 40.3
     - 41.4
     - 1.0
     - not printed
     - not printed
   * - power/tt_1p20V_27C
     - 41.4
     - 82.6
     - 41.3
     - 13093
     - 59688
   * - model/tt_1p20V_27C
     - 46.1
     - 48.3
     - 2.2
     - 0
     - 0
   * - model/ss_1p08V_0C
     - 46.7
     - 49.0
     - 2.3
     - 0
     - 0
   * - model/ff_1p32V_85C
     - 46.7
     - 48.9
     - 2.1
     - 0
     - 0
   * - model_agreement/tt_1p20V_27C
     - 46.8
     - 63.2
     - 16.4
     - 36578
     - 156590
   * - model_agreement/ss_1p08V_0C
     - 47.0
     - 63.6
     - 16.6
     - 36539
     - 154123
   * - model_agreement/ff_1p32V_85C
     - 47.3
     - 64.2
     - 16.9
     - 37311
     - 157424
   * - comparator_offset/tt_1p20V_27C_sample_1
     - 47.4
     - 47.7
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_2
     - 47.7
     - 47.9
     - 0.2
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_3
     - 47.9
     - 48.2
     - 0.2
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_4
     - 48.2
     - 48.4
     - 0.2
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_5
     - 48.3
     - 48.5
     - 0.2
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_6
     - 48.4
     - 48.7
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_7
     - 48.5
     - 48.8
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_8
     - 48.7
     - 49.0
     - 0.2
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_9
     - 48.8
     - 49.0
     - 0.2
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_10
     - 48.9
     - 49.1
     - 0.2
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_11
     - 49.0
     - 49.2
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_12
     - 49.0
     - 49.3
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_13
     - 49.0
     - 49.3
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_14
     - 49.1
     - 49.4
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_15
     - 49.2
     - 49.5
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_16
     - 49.3
     - 49.6
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_17
     - 49.3
     - 49.6
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_18
     - 49.4
     - 49.7
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_19
     - 49.5
     - 49.8
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_20
     - 49.6
     - 49.9
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_21
     - 49.6
     - 49.9
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_22
     - 49.7
     - 50.0
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_23
     - 49.8
     - 50.1
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_24
     - 49.9
     - 50.2
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_25
     - 49.9
     - 50.3
     - 0.4
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_26
     - 50.0
     - 50.3
     - 0.4
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_27
     - 50.1
     - 50.5
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_28
     - 50.2
     - 50.5
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_29
     - 50.3
     - 50.6
     - 0.3
     - not printed
     - not printed
   * - comparator_offset/tt_1p20V_27C_sample_30
     - 50.3
     - 50.6
     - 0.3
     - not printed
     - not printed
   * - logic_bench/tt_1p20V_27C
     - 50.5
     - 50.5
     - 0.0
     - not printed
     - not printed
   * - logic_reset/tt_1p20V_27C
     - 50.5
     - 50.5
     - 0.0
     - not printed
     - not printed
   * - logic_flow/tt_1p20V_27C
     - 50.5
     - 54.8
     - 4.3
     - not printed
     - not printed
   * - driver_gap/tt_1p20V_27C
     - 50.5
     - 50.6
     - 0.1
     - 8420
     - 18021
   * - driver_gap/ss_1p08V_0C
     - 50.6
     - 50.6
     - 0.0
     - 8420
     - 18178
   * - driver_gap/ff_1p32V_85C
     - 50.6
     - 50.6
     - 0.0
     - 8420
     - 17922
   * - local_loops/tt_1p20V_27C
     - 50.6
     - 51.0
     - 0.4
     - 0
     - 0
   * - local_loops/ss_1p08V_0C
     - 50.6
     - 51.1
     - 0.5
     - 0
     - 0
   * - local_loops/ff_1p32V_85C
     - 50.6
     - 50.9
     - 0.3
     - 0
     - 0
   * - sleep/ff_1p32V_85C_dvdd_1.08
     - 50.9
     - 52.5
     - 1.5
     - not printed
     - not printed
   * - convert_400/ff_1p32V_85C_dvdd_1.08
     - 51.0
     - 74.8
     - 23.8
     - 63367
     - 269922
   * - over_range_4k/ff_1p32V_85C_dvdd_1.08
     - 51.1
     - 65.4
     - 14.3
     - 36126
     - 152203
   * - over_range_400/ff_1p32V_85C_dvdd_1.08
     - 52.5
     - 66.4
     - 14.0
     - 38261
     - 154368
   * - hold_leakage/ff_1p32V_85C_dvdd_1.08
     - 54.8
     - 59.5
     - 4.7
     - 14758
     - 47199


Summary: span_minutes = 82.6
Summary: cpu_minutes = 539.8
Summary: longest_minutes = 41.3
Summary: longest_run = power/tt_1p20V_27C
