Design review
=============

The table holds each finding of the design review of the plan (R1 to R12) and each case of the second review (S1 to S3), with the fix and the test or run that covers it. A part that is not built yet names the issue part that will build it and stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The second input edge started inside the first ramp at the top slew and lightest load, and ngspice only warned about the non-increasing PWL, so a delay read about 26 ps for a true 264 ps.
     - high
     - The second edge starts after the whole ramp plus max(1 ns, 5 (abs(delay) + output slew)) of the slower edge. The deck writer refuses non-increasing source times, and any ngspice warning fails the deck.
     - ``tests/test_decks.py`` (top slew at the lightest load, slower edge in both orders, non-increasing times), ``tests/test_ngspice.py`` and ``tests/test_runner.py`` (a deck with a non-increasing PWL fails)
   * - R2
     - Path sigma was held to a bound from the path samples alone, while the table sigmas carry their own sampling noise.
     - high
     - Smooth per-arc fits and a joint bootstrap bound.
     - not yet built; Monte Carlo tables and path Monte Carlo issues
   * - R3
     - The planted fault "nominal instead of mean slew" moves a 0.9 V path mean by only 1 to 2%.
     - high
     - A two-stage hand-calculation test catches it, and the predicted effect is reported per path.
     - not yet built; calculator and planted-fault issues
   * - R4
     - Flipping the sign of skewness on one arc cannot move path mean or sigma.
     - high
     - An exact cumulant-sum test and the path skewness comparison hold it.
     - not yet built; calculator and planted-fault issues
   * - R5
     - CI held a 50-sample rerun to the 100-sample committed moments, which share half their samples.
     - high
     - CI reruns exactly the committed decks and requires reproduction within 1% or 0.5 ps.
     - not yet built; Monte Carlo tables issue
   * - R6
     - Large decks need gigabytes and hours to load, and the full library read costs 6.7 s a deck.
     - high
     - Decks stay within 400 transistors. A model subset derived at run time replaces the full section, and the pool is sized by free memory as well as cores.
     - ``tests/test_decks.py`` and ``tests/test_runner.py`` (at the cap and one past), ``tests/test_models.py`` (subset against full section on both cells at every corner, nominal and seeded), ``tests/test_runner.py`` (pool size just either side of the memory), load-time curve in ``doc/method.rst``
   * - R7
     - The Monte Carlo budget was a third of what the deck counts imply, and 0.9 V windows are 30 to 45 times the 1.8 V ones.
     - high
     - Windows are sized per corner from a first nominal pass. The Monte Carlo budget is restated from measured decks when that run is built.
     - sizing pass in ``heskew/nominal.py`` with ``tests/test_nominal.py``; Monte Carlo budget not yet built
   * - R8
     - CI was budgeted below what its decks cost.
     - high
     - CI is timed in a dry run on two cores and the figure is recorded.
     - CI dry run under ``taskset -c 0,1``, recorded in ``doc/method.rst``
   * - R9
     - The calculator refused the skew-corrected quantile above a skewness of about 1.
     - medium
     - Refuse only at or below -1.
     - not yet built; calculator issue
   * - R10
     - At 1,000 path samples the 0.99865 quantile has a degenerate interval.
     - medium
     - 2,000 samples a path at every corner.
     - not yet built; path Monte Carlo issue
   * - R11
     - ngspice runs at 27 C unless told.
     - medium
     - Every deck sets ``.temp`` from the corner.
     - ``tests/test_models.py`` (temperature and supply of each corner in the deck)
   * - R12
     - One library load serving many decks that read the full section slows with every deck.
     - high
     - Decks read the model subset, and workers are recycled after 40 decks, by count. The engine reports load time and resident memory for every deck.
     - ``tests/test_models.py`` (eight subset decks in one worker, with load time and resident memory printed and memory held within 20 MB), ``tests/test_runner.py`` (30 decks in one worker with recycling)
   * - S1
     - Slew coupling reaches the path variance but not the third cumulant. Four 0.9 V stages of skewness 0.9 with slew weights 1.2, 1.2, 1.2 and 1 have a path skewness of 0.45, and adding stage third cumulants alone gives 0.29, so the skew-corrected quantile is 0.21 sigma low. ``doc/probes/slew_third_cumulant.py`` gives these figures, and 0.23 against 0.13 at 16 stages. The case holds.
     - high
     - Store the joint third central moments of delay and output slew, propagate them with the covariance slopes, and add them to the path's third cumulant.
     - not yet built; ``heskew-case:slew-third-cumulant`` on ``signoff/pending`` until the moments file and calculator carry it
   * - S2
     - ``make check`` reruns fixed decks but applies no timed-path gate, so a calculator change that moves path means by 8% would leave CI green. The case holds for the plan.
     - high
     - Commit every path's 2,000-sample statistics and sigma bounds, and have ``make check`` run the calculator, OpenSTA and the nominal path decks on every committed path and apply all four gates.
     - not yet built; ``heskew-case:path-gates-in-ci`` on ``signoff/pending``
   * - S3
     - Weighting the surface fits by each point's own bootstrap error biases skewness low, since a point that caught tail samples also gets a large error. In ``doc/probes/fit_weighting.py`` (49 points of 100 gamma samples of skewness 0.9, 40 arcs) the weighted mean was 0.73 and the equal-weight mean 0.84. The case holds.
     - high
     - Weight the grid points equally, or use errors smoothed over the arc, and test the fit on synthetic skewed samples with known moments.
     - not yet built; ``heskew-case:fit-weighting`` on ``signoff/pending``
