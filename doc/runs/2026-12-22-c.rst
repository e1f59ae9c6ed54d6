Run 2026-12-22-c
================

The held-out points of fa_1's fixed state A-COUT-B0CIN1 at 0.9 V, 4,000 samples each, at the points that the committed rules put on fa_1's grid: the load point at 0.365 ns and 2.18 fF and the ramp point at 7.48 ns and 0.723 fF.

What ran
--------

The waveform first, through the Monte Carlo engine's held-out blocks, then ``python -m heskew.active --run 2026-12-22-c --cell fa_1 --states A-COUT-B0CIN1 --no-tables``, which runs again on buf_1 the edges that lie above its floor: the falling input at the load point and both inputs at the ramp point.

.. list-table::
   :header-rows: 1

   * - Part
     - Core-seconds
   * - both points on the waveform, 4,000 samples each
     - 4,585 (load point) and 4,196 (ramp point)
   * - the edges above the floor again on buf_1
     - 4,357, besides a first pass at four workers that we stopped and restarted at seven, whose decks the cache kept and which is not counted

Before the run, ``python doc/probes/held_out_false_failure.py --plan --cells fa_1 --corners tt_025C_0v90 --planned-only --approximate --interpolate`` gave a chance of 0.061 that correct fits fail these four comparisons (0.0032 and 0.0237 at the load point, falling and rising, 0.0083 and 0.0272 at the ramp point). The load point's waveform run had started by then.

Figures
-------

.. list-table:: fa_1 A-COUT-B0CIN1 at 0.9 V, fitted against direct, run 2026-12-22-c
   :header-rows: 1

   * - Point and output edge
     - Mean
     - Sigma
     - Skewness, fitted and direct with its 95% interval
     - Slew sigma
   * - load, rise
     - -0.47%
     - +5.63%
     - 1.768 against 2.638 (2.021 to 3.192)
     - +1.34%
   * - load, fall
     - +0.34%
     - +1.58%
     - 0.578 against 0.636 (0.531 to 0.744)
     - -3.55%
   * - ramp, rise
     - +0.60%
     - -0.71%
     - 0.755 against 0.595 (0.445 to 0.742)
     - not held at the ramp point
   * - ramp, fall
     - +0.19%
     - -0.90%
     - 0.555 against 0.575 (0.471 to 0.684)
     - not held at the ramp point

Every comparison that the gate holds passes, the largest at 0.56 of its allowance (sigma at the load point, rising). The fitted skewness lies outside the direct run's interval on both rising edges, which no gate holds (``heskew-case:skewness-fits``).
