Run 2026-12-22-b
================

fa_1's Monte Carlo tables at 0.9 V on buf_1 above its floor, with the waveform below it, state by state. 200 samples a point at every grid slew and the five Monte Carlo loads.

What ran
--------

``python -m heskew.active --run 2026-12-22-b --corner tt_025C_0v90 --cell fa_1 --model active --states STATE``, one state at a time in the order of the probe paths, the held-out state first. The waveform's decks at the three fastest slews of the first five states came from the cache of an earlier pass of the same blocks.

.. list-table::
   :header-rows: 1

   * - State
     - Set-up (core-seconds)
     - Waveform below the floor
     - Active decks
     - Decks on buf_1
   * - A-COUT-B0CIN1
     - 320
     - 1,389
     - 12,776
     - 935
   * - CIN-COUT-A0B1
     - 192
     - 1,301
     - 15,079
     - 935
   * - CIN-COUT-A1B0, stopped
     - 219
     - 1,008
     - not finished
     - not finished

A first pass of the same waveform blocks at the three fastest slews of five states took 1,832 to 3,957 core-seconds a state, and the table runs took those decks from the cache. The two finished states took 31,057 core-seconds (8.6 CPU-hours) by these counts, besides the first pass.

The cores were shared by 10 to 19 workers on eight cores for the whole run, so these core-seconds, which count each deck's wall time in its worker, run high by up to about half. The run stopped after two states and part of a third, so that the held-out points of run 2026-12-22-c and CI could finish inside the session. The other sixteen states stand on the pending list as ``heskew-tables`` rows.

Figures
-------

``moments/heskew__tt_025C_0v90.csv`` holds both states' rows, ``moments/covariance__tt_025C_0v90.csv`` their raw figures' covariance and ``moments/joins.csv`` their joins, all within 0.998 to 1.010. ``doc/method.rst`` (fa_1 at 0.9 V on buf_1) tabulates them with the skewness finding. A-COUT-B0CIN1 passes every fit with the quadratic skewness and CIN-COUT-A0B1 misses its rising delay skewness (404.2 on 34), the heavy tail of single far samples that the rising output shows at light load and fast input.
