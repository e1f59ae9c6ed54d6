Run 2026-12-22-d
================

fa_1's tables at 0.9 V on buf_1 above its floor, with the waveform below it, and the active decks of its held-out points, all with fa_1's other output loaded with the table load. 200 samples a point at every grid slew and the five Monte Carlo loads, 4,000 at the held-out points.

What ran
--------

``python -m heskew.active --run 2026-12-22-d --corner tt_025C_0v90 --cell fa_1 --model active --states STATE ...`` in two processes, one of six workers with the held-out state first and the probe paths' states after it, and one of two workers from the other end of the list. Each had its own build and moments folders, and the finished states were folded into ``moments/`` afterwards.

.. list-table:: Core-seconds by state
   :header-rows: 1

   * - State
     - Set-up
     - Waveform below the floor
     - Active decks
     - Total
   * - A-COUT-B0CIN1
     - 78
     - none, the rows of run 2026-12-22-b stand
     - 4,132
     - 4,210
   * - CIN-COUT-A0B1
     - 77
     - none, the rows of run 2026-12-22-b stand
     - 3,893
     - 3,970
   * - CIN-COUT-A1B0
     - 83
     - 1,013 in the first pass
     - 3,279
     - 4,375
   * - A-COUT-B1CIN0
     - 83
     - 935 in the first pass
     - 3,577
     - 4,595
   * - B-COUT-A0CIN1
     - 86
     - 1,116 in the first pass
     - 4,743
     - 5,945
   * - B-COUT-A1CIN0
     - 80
     - 1,051
     - 3,564
     - 4,695
   * - CIN-SUM-A0B0
     - 83
     - 919
     - 2,689
     - 3,691
   * - CIN-SUM-A0B1
     - 91
     - 1,161
     - 3,964
     - 5,216
   * - CIN-SUM-A1B0
     - 76
     - 929
     - 3,381
     - 4,386
   * - CIN-SUM-A1B1
     - 84
     - 749
     - 2,529
     - 3,362
   * - A-SUM-B0CIN1
     - 81
     - 929
     - 3,413
     - 4,423
   * - A-SUM-B1CIN1
     - 63
     - 700
     - 2,657
     - 3,420
   * - B-SUM-A1CIN1
     - 75
     - 852
     - 2,762
     - 3,689
   * - B-SUM-A1CIN0
     - 102
     - 970
     - 3,847
     - 4,919
   * - B-SUM-A0CIN0
     - 79
     - 766
     - 2,715
     - 3,560
   * - B-SUM-A0CIN1
     - 97
     - 1,185 in the first pass
     - 3,644
     - 4,926

The 16 finished states took 69,382 core-seconds (19.3 CPU-hours) by these counts. The held-out points' three edges on buf_1 took 3,971 more. Eight workers shared eight cores, and ``doc/probes/fa1_tail.py`` ran beside them for part of the run.

A first pass of the same command ran the active decks with the other output open. We stopped it once we saw that the waveform's decks load that output, and its active decks of three states (10,855 core-seconds) and part of a fourth are not counted above. Its waveform decks were the same as the second pass's, which took them from the cache, so the table counts them where they ran. The two states that no probe path uses, A-SUM-B1CIN0 and A-SUM-B0CIN0, had not finished when the rows were folded, and they stand on the pending list.

Figures
-------

``moments/heskew__tt_025C_0v90.csv`` holds the rows, ``moments/covariance__tt_025C_0v90.csv`` their raw figures' covariance and ``moments/joins.csv`` their joins. ``doc/method.rst`` (fa_1 at 0.9 V on buf_1) tabulates them by state. Every join lies within 0.980 to 1.014. With the cubic delay skewness that these states brought the study to (``doc/method.rst``, Fits), four states miss their rising delay skewness fits and CIN-SUM-A1B0 its rising slew skewness fit, each listed with its statistic. The held-out points pass, the largest at 0.56 of the allowance, on the rising sigma of the load point, whose row stands from run 2026-12-22-c on the waveform.
