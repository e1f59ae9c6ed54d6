Design review
=============

The first table holds each finding of the design review of the plan (R1 to R12), each case of the second review (S1 to S3), each finding of the review of the revised plan (D1 to D7) and the findings of the review after the first Monte Carlo tables that have been worked on (E1 to E3), the findings of the review of the stage sigma study (F1 to F5), with the fix and the test or run that covers it. A part that is not built yet names the issue part that will build it and stands on ``signoff/pending``. The second table reviews the driver waveform and pin capacitance work, which changed the decks, the third the eight-cell library with its committed grids and CI sample, the fourth the Monte Carlo tables, the fifth the stage sigma study, the sixth the tables of three more cells with the LVF groups, the seventh the output-slew figures, the load points and the tables of fa_1, nand2_1 and buf_1, the eighth the study against the coupled pair, the ninth the fitted output-slew figures, the five Monte Carlo loads and the 0.9 V tables on the active driver, the tenth the scaled ramp and the polished signed fits, and the eleventh the stronger active cell and fa_1's tables at 0.9 V.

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
     - fits and their residual gate built, ``make montecarlo`` (``heskew montecarlo-check``); the joint bootstrap bound is not yet built, path Monte Carlo issue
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
     - ``make montecarlo`` runs the 33 committed first blocks of inv_8 at 0.9 V again, ``tests/test_rerun.py`` (departure just inside and past 1% and 0.5 ps, the larger in either order, missing and garbled figures)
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
     - the moments file carries both joint moments, ``tests/test_hand_check.py`` recomputes them on one point; the calculator is not yet built, so ``heskew-case:slew-third-cumulant`` stays on ``signoff/pending``
   * - S2
     - ``make check`` reruns fixed decks but applies no timed-path gate, so a calculator change that moves path means by 8% would leave CI green. The case holds for the plan.
     - high
     - Commit every path's 2,000-sample statistics and sigma bounds, and have ``make check`` run the calculator, OpenSTA and the nominal path decks on every committed path and apply all four gates.
     - not yet built; ``heskew-case:path-gates-in-ci`` on ``signoff/pending``
   * - S3
     - Weighting the surface fits by each point's own bootstrap error biases skewness low, since a point that caught tail samples also gets a large error. In ``doc/probes/fit_weighting.py`` (49 points of 100 gamma samples of skewness 0.9, 40 arcs) the weighted mean was 0.73 and the equal-weight mean 0.84. The case holds.
     - high
     - Weight the grid points equally, or use errors smoothed over the arc, and test the fit on synthetic skewed samples with known moments.
     - every fit weights its points equally; ``tests/test_fits.py`` recovers gamma samples of known moments and finds a fit weighted by each point's error 0.10 low in skewness at a true 0.9, against 0.04 with equal weights
   * - D1
     - The nominal runner reruns a short-window point alone, and a DUT alone gets another mismatch draw, so the slowest Monte Carlo samples would be replaced and sigma left 10 to 20% low at 0.9 V.
     - high
     - Monte Carlo windows at twice the nominal figure, and a deck that needs more is rerun whole with only its second edge and stop moved.
     - ``tests/test_montecarlo.py`` (a rerun with a window three times longer gave every first-edge delay bit for bit); run 2026-12-20-b needed no rerun in 3,840 blocks, the longest need 1.58 times the nominal
   * - D2
     - A quadratic in log slew through five Monte Carlo slews missed inv_8's rising sigma at 0.9 V by up to 28%.
     - high
     - At least 7 slews by 3 loads, a form chosen by its residuals on every arc state, and a residual test in CI.
     - every grid slew by three loads; ``make montecarlo`` repeats the form study, applies the residual gate and the held-out gate at the point where each fit is weakest (table in ``doc/method.rst``)
   * - D3
     - The held-out sigma gate at 100 samples a point and 1,000 direct samples fails a correct fit in 2 to 9% of comparisons.
     - high
     - 200 samples a point, 4,000 direct samples and a computed false-failure probability of at most 5%.
     - ``doc/probes/held_out_false_failure.py`` on the committed fits and held-out points (figure in ``doc/method.rst``), ``tests/test_fits.py``
   * - D4
     - A 0.2% rule for the engine study rejects the present settings, and a relative rule fails near zero delay.
     - medium
     - 1% or 0.1 ps against reltol=1e-5.
     - ``python -m heskew.engine_study``, table in ``doc/method.rst``; only the present options meet the rule (0.98 of it at 0.9 V)
   * - D5
     - The joint bootstrap needs samples that only ``build/`` holds.
     - medium
     - Commit fit covariances or coefficient replicates and per-path bootstrap replicates.
     - ``moments/fits__CORNER.csv`` holds the covariance of every fit's coefficients; the path replicates and the bound recomputed in CI wait for path Monte Carlo
   * - D6
     - Path Monte Carlo at 1,000 samples at 1.2 and 1.8 V gives a degenerate tail interval.
     - medium
     - 2,000 samples at every corner.
     - not yet built; path Monte Carlo issue
   * - D7
     - A straight-ramp driver and a full-swing pin capacitance put OpenSTA 7.0% under an 8-stage chain at 0.9 V and 6.1% over it at 1.8 V, with single stages off by up to 26%.
     - high
     - One driver waveform from the real edges of all eight cells in every deck and in signoff's runs, a pin capacitance definition chosen on real receivers and probe paths, and a 10% gate on every probe path in ``make check``. Our own probe paths went from -8.48% to +2.91% at worst at 0.9 V.
     - ``make paths`` (``heskew/pathcheck.py``) at every corner, ``tests/test_waveform.py`` (the driver file equals signoff's waveform), waveform and capacitance studies in ``doc/method.rst``
   * - E1
     - The output-slew fits are held to their own sampling error, which reaches 0.0004 ps, while inv_8's slew sigma at 1.8 V runs 0.007 to 1.3 ps with dips along slew. 10 of 12 states missed, their slew figures were left out, and the calculator would have refused every path through inv_8.
     - high
     - The slew study (``moments/slew_study.csv``) found the dips to be physics, with the engine making part of the slew mean-shift and of the smallest sigmas. The slew and joint figures first stood raw at every Monte Carlo slew with a load model between the Monte Carlo loads, and the load points then left out the slew figures of 13 cells and corners where the load model missed (N1 to N3 below). Since run 2026-12-21-f the slew sigma, skewness and mean-shift are fitted over five Monte Carlo loads in the ratio of input slew to nominal output slew, with signed sigma forms that can dip, and held by the residual check as it stands (G1 to G6 below). States whose slew fits still miss stand on the pending list under heskew-fit with their statistics, and the joint figures keep the load model.
     - slew study in ``doc/method.rst``, ``tests/test_tables.py``, load points in ``make montecarlo``
   * - E2
     - The held-out set's false-failure probability grows with its size. The first 24 comparisons came to 0.020 under the forms of run 2026-12-20-b, and six cells at three corners with two points each would pass 5%. With fixed seeds a false miss drops a cell at a corner for good.
     - high
     - Before any held-out run of a21oi_1, xnor2_1 and mux2i_1 we computed the set's probability for the points that the rule would give. Two points a new cell came to 0.090, one point to 0.033 over 42 comparisons, so the new cells get one point, as the architecture names. Committed runs stand wherever the rule would now put their points, so a change of form can't move a miss away. The load points of run 2026-12-21-b, planned the same way, came to 0.156 and put the whole set at 0.184, past 5% (N4 below). The new load points of run 2026-12-21-g on the fitted slew figures bring 1.8 and 1.2 V to 0.011 and 0.034 by the normal approximation, but 0.9 V comes to 0.43 and the whole set to 0.46, with buf_1's falling slew sigma at 0.9 V alone at 0.37, so the case stays open.
     - ``doc/probes/held_out_false_failure.py --plan`` on run 2026-12-20-e in ``doc/method.rst``, ``tests/test_fits.py`` (planned points), ``tests/test_held_out.py`` (a committed point stands)
   * - E3
     - Table sigma comes from the driver waveform and path sigma from real edges. A paired probe put the waveform's sigma at 0.65 to 1.01 of the real edge's at 0.9 V, so the calculator's path sigma would come out low past the 10% class bound.
     - high
     - A paired study of 48 driver and receiver pairs at every corner, 200 samples of the receiver on each source with the same draws, held in ``make check``. On the driver waveform 42 of 288 input edges miss by more than 10% (worst 0.648 at 0.9 V, 0.689 at 1.2 V, 0.849 at 1.8 V). None of the candidate driver models that the study tried does much better over the three corners, so the tables stay on the driver waveform and the 29 pairs that miss stand on the pending list with their ratios, for the calculator to refuse.
     - run 2026-12-20-d in ``doc/method.rst``. The study against the coupled pair (F1 to F5) replaced it as the reference, and its pairs came off the pending list
   * - F1
     - The study ran each pair once, at the middle load of each grid, and compared sigma at the real edge's 20 to 80% time, while a nominal walk of chain16_a hands inv_8 6.9 to 14.0 ns edges on 40 to 65 fF nets, and the calculator looks inv_8 up at the driver table's slew into a lumped pin.
     - high
     - Each pair runs at four points on the driver's grid, from the receiver's pin alone to the grid's last load and the heaviest probe-path net, and every candidate runs at the calculator's own lookup slew, the driver table's into the net and the pin.
     - run 2026-12-21-c in ``moments/coupled.csv``, ``make pairs``, ``tests/test_coupled.py`` (points on the grid, path nets, lookup slew)
   * - F2
     - No kit cell hands on the fastest grid edges, so an active driver cannot fill the first rows of any receiver, and fits along slew would cross a change of source.
     - high
     - The active candidate runs only above its floor at each pin and is the waveform below it. ``moments/floors.csv`` holds the floor of every receiver pin, edge and corner. Tables on an active driver keep waveform rows below the floor and run both sources with the same draws at the first reachable slew, held to the pair limit, with the residual check across the join.
     - ``python -m heskew.coupled --floors``, run 2026-12-21-d of inv_8 at 0.9 V with ``moments/joins.csv``, ``make pairs`` (joins of every edge on the active driver), ``tests/test_active.py`` (join points, figures timed from the driver's input)
   * - F3
     - A stage through a listed pair was still computed, while a small slew sigma miss refused every path through inv_8.
     - high
     - A miss is a miss of the receiver state's sigma at that corner and output edge over the slew interval that holds it, listed as ``heskew-stage``. Its delay LVF groups of that edge leave the written library, the mean-shift with the sigma and skewness since a table's groups stand together, and ``driver_model.refuse_stage`` stops a stage in the interval for the calculator.
     - ``make pairs``, ``tests/test_coupled.py`` (listing, refusal by interval, groups left out); the calculator that calls the refusal is not built yet
   * - F4
     - An active driver before each receiver would shift every later receiver's draws, and unpaired 200-sample sigmas differ by 7 to 11% from noise.
     - medium
     - The quiet driver keeps its place before each receiver in every source, and parts that only one source needs come after the last receiver. ``check_pairing`` refuses a deck whose instances before its last receiver differ.
     - ``tests/test_coupled.py``: every source's receivers on one common ideal edge give identical delays, and a deck with two instances swapped or a source part moved forward is refused
   * - F5
     - Tables time a DUT from its pin, while the receiver's draw also moves the net's crossing through its Miller charge.
     - medium
     - The reference is the receiver's output timed from the quiet driver's input. The active candidate is timed from its own input, with the mean and slew index referred to the pin.
     - ``pin_sigma`` beside ``coupled_sigma`` in ``moments/coupled.csv``, ``tests/test_active.py``

Review of the driver waveform and pin capacitance work
------------------------------------------------------

We went through the new decks, the two studies and the path gate for the cases they would get wrong, with probes on the probe paths and the tests that helped find them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - W1
     - One shape serves both edges. At 0.9 V receivers of real rising edges come out a median 2.4% fast and those of falling edges 0.8% slow, and single stages of the probe paths miss by up to 28%, with the errors of a path mostly cancelling.
     - medium
     - None. signoff's ``[models] waveform`` takes one shape for both edges. The blend was chosen on the pooled delay error.
     - waveform study tables in ``doc/method.rst``, ``make paths``
   * - W2
     - A single lumped capacitance can't give both the delay and the slew of a slow edge. With the half window, slews after nand3_2's rising edge into inv_8 at 0.9 V were 14 to 40% short.
     - medium
     - The output window, chosen on the probe paths, cuts the timed paths past 3% from 8 to 2 of 54. Liberty's CCS receiver model was not tried.
     - capacitance study and window comparison in ``doc/method.rst``, ``make paths``
   * - W3
     - The shaped input shrank inv_8's load grid at 0.9 V from 708 to 247 fF, which left four probe nets past the grid and OpenSTA extrapolating.
     - medium
     - Probe nets carry at most 240 fF besides the next pin.
     - ``tests/test_paths.py`` (every probe net within the committed grids at every corner)
   * - W4
     - Chain decks of xnor2_1 and fa_1 found no operating point in 100 Newton iterations, and ngspice's gmin-stepping warning failed them.
     - medium
     - ``.nodeset`` of every net at its logic level and ``itl1=300``.
     - all 960 study pairs ran without a warning, ``tests/test_chain.py`` (the nodeset line)
   * - W5
     - The charge window of the second edge ended at the stimulus stop, past the last time point, so its measurement failed.
     - medium
     - Chain decks run 0.1 ns past the stimulus.
     - ``tests/test_chain.py`` (the run stops after every charge window)
   * - W6
     - A NaN OpenSTA figure passed the path gate, since NaN is never past a limit.
     - high
     - The gate fails on any delay that is not a positive number.
     - ``tests/test_pathcheck.py``
   * - W7
     - A pending row under a variant name such as ``heskew-VARIANT:reference`` would escape the accuracy-gate check.
     - low
     - The check takes the kit median as a gate under ``heskew`` and any ``heskew-NAME``, our own prefixes among them.
     - ``tests/test_pending.py`` (a variant row and a ``heskew-build`` row fail, ``heskews:reference`` and ``heskew-dense:references`` pass)

Review of the eight-cell library and the CI sample
--------------------------------------------------

We went through the six new cells, the committed grids and the fixed sample that CI re-characterises, the Yosys mapping and the mixed probe paths for the cases they would get wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - M1
     - ``abc -liberty`` stops with a bare "ABC failed" on a library without a buffer, and the six cells of the specification have none. ABC also needs three cell functions.
     - high
     - nand2_1 and buf_1 are characterised as mapping cells. The mapping check names a missing buffer before ABC runs, maps a 4-bit adder with a mux and an xnor stage, accepts only the library's own cells and proves the netlist equal to the RTL with a SAT miter. fa_1 is kept from ABC, which warns on any cell with two outputs.
     - ``make mapping`` on every written Liberty file in ``make check``, ``tests/test_mapping.py`` (committed libraries, a copy without buf_1, a garbled and a missing file, a foreign cell, a wrong netlist)
   * - M2
     - A sample rerun on the committed grid departed from the committed tables by up to 3.0% (0.82 ps on nand3_2 A at 1.8 V), past signoff's 1% or 0.5 ps. Its decks held other arc states and windows sized another way, and ngspice's time steps follow both.
     - high
     - The full run ends with a pass over the final grid in decks of one arc state and one slew, with windows from the state's own tables rounded up to a quarter-octave rung. A state is run again, at most twice, while its fresh tables give other rungs. A committed-grid run sizes its windows from the committed tables the same way, so it repeats the very decks of the full run.
     - ``make characterize`` prints each cell's largest departure from ``lib/`` (0.00 of the allowance on all 27 sampled states), signoff's ``[[rebuilt]]``, ``tests/test_nominal.py`` (reruns until the windows hold, decks by state), ``tests/test_decks.py`` (rungs)
   * - M3
     - OpenSTA's delay calculator merges the output slew of an arc whose ``when`` is false under tied side inputs. xnor2_1 B to Y with A tied high took the 4.31 ns slew of the arc with A low instead of 1.74 ns at 0.9 V, so the next nand3_2 came out 67% slow and mixed8_c 15.1% over ngspice.
     - high
     - ``sta/path.tcl`` disables as a constraint every edge that OpenSTA's constant propagation already disables, which its delay calculator honours. Designs that tie side inputs see the same pessimism in OpenSTA on any library with ``when`` arcs.
     - ``tests/test_sta.py`` (an xnor2_1 net takes the slew of the arc whose ``when`` holds), ``make paths``
   * - M4
     - A deck whose transient never ends would run until CI's own time limit.
     - medium
     - The engine sets ``stop after 50000`` timepoints on every deck, 25 times the most that a project deck needs, fails a deck that meets it and clears ngspice's pause request before the next deck.
     - ``tests/test_ngspice.py``, ``tests/test_runner.py`` (a runaway deck fails and the next deck in the worker measures as alone)
   * - M5
     - A pin whose every sensitising state misses stopped the whole run, and a sizing miss on one state stopped its cell.
     - medium
     - Those states are left out and must stand on the pending list. A pin with no timed state still gets its capacitance from all its states.
     - ``tests/test_nominal.py`` (nand3_2 with every B state failing, a21oi_1 with one B1 state left out, a sizing miss)
   * - M6
     - With ``--models full`` a change inside a file that the library section includes did not reach the cache key.
     - low
     - The key follows every ``.include`` and ``.lib`` section reached from the deck, once a file.
     - ``tests/test_runner.py`` (nested files, unused sections, a missing file, a cycle, the kit's tt section)
   * - M7
     - Chain decks leave the other output of fa_1 unloaded, and so does OpenSTA on the probe paths, while the nominal decks load both outputs with the table load. A single fa_1 stage runs up to 3.5% faster with its other output loaded (CIN to SUM falling, A high and B low, 1.2 V), and its slews move by at most 0.7%.
     - low
     - Liberty can't express a delay that depends on another output's load, so the tables take the symmetric case, and the probe paths' transistor-level decks now give the other output the timed output's load to match them. The capacitance runs still leave it open, and the case stands on the pending list for them.
     - ``doc/probes/other_output.py``, ``tests/test_pathcheck.py`` (a path deck loads fa_1's other output like the timed one, and one of single-output cells adds nothing)


Review of the Monte Carlo tables
--------------------------------

We went through the Monte Carlo engine, the fits and the gates for the cases they would get wrong, with the runs of inv_8 and nand3_2 and the synthetic tests that found them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - At 200 samples the bootstrap errors of skewed samples run low, so a plain chi-square of the residuals failed correct fits in 12% (sigma) to 66% (skewness) of synthetic trials at sample skewness 1.5.
     - high
     - The residual check uses a chi-square scaled to the simulated mean and variance of correct fits' statistics, per figure, at sample skewness 1.5. Heavier tails are not covered, and we saw a sample skewness of 4.7 on one slew point.
     - ``doc/probes/residual_calibration.py``, ``tests/test_fits.py`` (a small rerun of the calibration, the limit just inside and past, each figure's own constants)
   * - C2
     - Seven Monte Carlo slews left the fits 13 to 21% off the held-out sigma at 1.8 V, where light-load sigma climbs by a factor of 70 to 90 over the slew range.
     - high
     - Every grid slew is a Monte Carlo slew, with three loads.
     - held-out gate in ``make montecarlo``
   * - C3
     - The smallest form that passes the residual check, set for 1,440 fits, passed a delay sigma form that missed single points by three or four errors and a held-out sigma by 11%.
     - high
     - Among forms with the fewest misses we take the least Akaike criterion. It takes a larger form than the truth on exact-quadrature synthetic data.
     - form study in ``make montecarlo``; ``tests/test_fits.py`` keeps the synthetic case as a listed miss
   * - C4
     - No form follows the output-slew sigma, which dips where load and slew terms cancel, and at 1.8 V light loads sits at 0.01 to 0.7 ps, at or under the 0.1 ps that our engine settings resolve.
     - medium
     - None found. Ten arc states stand on the pending list as ``heskew-fit`` rows, and the moments file leaves out their fitted slew figures.
     - residual gate in ``make montecarlo``
   * - C5
     - A mean-shift relative to the nominal delay is undefined where the 1.8 V delay of slow inputs into light loads crosses zero.
     - medium
     - The relative mean-shift is taken against abs(nominal delay) + nominal output slew.
     - ``tests/test_tables.py`` (fitted mean as the nominal less the fitted shift)
   * - C6
     - Four of the six held-out points (nand3_2 at 1.8 and 0.9 V, inv_8 at 1.2 and 0.9 V) were seen before the last choice of form, and nand3_2 at 1.8 V passes at 0.98 of its allowance.
     - medium
     - A second held-out point for every cell and corner, in the next weakest slew interval away from the first, added after the last choice of form. ``doc/method.rst`` says which first points were seen.
     - held-out gate in ``make montecarlo``, table in ``doc/method.rst``
   * - C7
     - At its unseen second point inv_8's fitted sigma at 1.8 V is 15.0% under the direct run (rising output, 1.27 ns, 0.5 fF), and nand3_2's is 9.97% under at its own. The sigma forms follow light loads with slow inputs at 1.8 V worst.
     - high
     - None found yet. inv_8's fitted figures at 1.8 V are left out of the moments file and listed as ``heskew-fit:inv_8/tt_025C_1v80/*``. The gate requires a listed cell to miss and its fitted figures to be absent.
     - held-out gate in ``make montecarlo``, ``tests/test_accuracy.py`` (a left-out cell that passes, or keeps fitted figures, fails)


Review of the stage sigma study
-------------------------------

We went through the paired study, its gate and its candidates for the cases they would get wrong, with the runs of 2026-12-20-d and the tests that helped find them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - P1
     - Some mismatch draws of fa_1 at 0.9 V find their operating point only by dynamic gmin stepping, and the engine failed 16 decks of one pair on its two notes.
     - medium
     - The engine knows the two note lines. A stepping that fails prints a warning, which still fails the deck.
     - ``tests/test_ngspice.py`` (the notes pass, a failed stepping and true gmin stepping are flagged)
   * - P2
     - A bootstrap resample of the real edge with no spread gave a NaN interval, which every comparison with a limit passes.
     - medium
     - The paired ratio refuses such a resample, and samples of unequal length, too few or not finite.
     - ``tests/test_study.py``
   * - P3
     - The first blocks that CI runs again came out 0.19 of the allowance off when only their own pair's nominal runs were repeated, because chain decks share their window and print step among the pairs they hold.
     - medium
     - The rerun repeats the nominal run of every pair of the corner, and a pair's print step comes from the real edge and the driver waveform's slews alone, so a run of two sources makes the same decks as a run of all. Every deck of run 2026-12-20-d came out the same under that rule, and the committed blocks reproduce bit for bit from an empty cache.
     - ``make pairs``
   * - P4
     - Candidates are judged by reading each pair's sigma off a ladder of driver waveform slews rather than by a run each.
     - medium
     - The lumped-band candidate also runs directly at every corner, and the ladder puts it within -0.021 to +0.009 of its direct ratio.
     - ``doc/probes/sigma_candidates.py`` on run 2026-12-20-d
   * - P5
     - The study runs one arc state of each driver into one state of each receiver, so a path through other states meets pairs that nobody ran, and the calculator can refuse only listed ones.
     - medium
     - None yet. ``heskew-case:pair-coverage`` stands on the pending list.
     - not yet covered; calculator issue
   * - P6
     - The replayed real edge keeps its nominal shape, so the receiver's gate-drain charge does not move with its draw and the driver's mismatch is absent.
     - medium
     - None within the study, which measures the tables against the replay as the review's probe did. ``heskew-case:replayed-edge`` stands on the pending list.
     - per-stage records of path Monte Carlo, not yet built
   * - P7
     - The driver alone into four times the receiver's pin capacitance at 0.9 V (a21oi_1 A2) needed 241 ns of quiet time against the 240 ns that one longer rerun of the chain runner gives.
     - low
     - Those runs start from four times the study's window.
     - the sigma study at every corner
   * - P8
     - Under ``taskset -c 0,1`` the runner sized its pool by the machine's eight cores and ran eight workers on two, which slowed the sampled characterisation in CI to 9.8 minutes.
     - low
     - The pool counts the cores that the process may run on.
     - ``tests/test_runner.py`` (two usable cores of eight give two workers), CI time in ``doc/method.rst``

Review of the three new cells' tables and the LVF groups
--------------------------------------------------------

We went through the Monte Carlo run of a21oi_1, xnor2_1 and mux2i_1, the LVF groups and the skew_normal check for the cases they would get wrong, with OpenSTA runs on small libraries and the tests that helped find them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - L1
     - OpenSTA adds ``ocv_mean_shift`` to the nominal table, while the moments file keeps the lead document's nominal less the mean. A writer that copied the column would move every mean the wrong way by twice the shift.
     - high
     - The writer negates the fitted mean-shift, and the skew_normal check compares the printed mean-shift with the hand calculation's.
     - ``tests/test_lvf.py`` (a hand-set point, and nand3_2's mean at every grid point from both committed files), ``tests/test_pocv.py`` (the lead document's sign fails)
   * - L2
     - OpenSTA prints zero moments, with no warning, for an arc without LVF groups, so a check that only reads warnings passes a library that lost its groups.
     - high
     - The check compares every stage's standard deviation with the fitted one, and a test holds each committed timing group to exactly the groups of its state's fitted figures.
     - ``tests/test_pocv.py`` (a stage stripped of its groups fails), ``tests/test_lvf.py``
   * - L3
     - A factor of 2 in one stage's standard deviation, or rise and fall groups swapped, must fail the check, while rounding to OpenSTA's six printed decimals must not.
     - high
     - Every figure is held within 0.2% or 5 fs of the hand calculation, against differences of the order of the figures themselves.
     - ``tests/test_pocv.py`` (a doubled standard deviation and swapped groups fail on the stage and the path sigma, at both input edges)
   * - L4
     - OpenSTA looks the next stage up at the nominal output slew, without the transition mean-shift or the slew's spread, so its path figures are not those that our calculator will give, which looks stages up at the mean slew.
     - medium
     - None in OpenSTA. The hand calculation follows OpenSTA, and ``doc/method.rst`` says so, so that the calculator issue compares the two knowing it.
     - the skew_normal check at every corner
   * - L5
     - OpenSTA 3.1's JSON report gives arrivals without the mean-shift and the sigma term (4.000 ns where the full report gives 4.8667 on four planning stages).
     - medium
     - We read the full text report with the ``variation`` field, and refuse a log with a warning, an unread line, a missing report or an arc without its four moments.
     - ``tests/test_pocv.py`` (spoiled logs)
   * - L6
     - A Liberty table with one moment of a kind and not the others would leave OpenSTA to fill the rest with zeros.
     - medium
     - The writer refuses a group without its two companions, a negative standard deviation and a table off its nominal indices, and the reader of the moments file refuses fitted figures at part of a grid.
     - ``tests/test_lvf.py``
   * - L7
     - An arc state whose Monte Carlo run never finished was simply absent from the moments file, with nothing to say so.
     - medium
     - ``make montecarlo`` holds every arc state of every cell to finished tables or a ``heskew-tables`` row, and fails on a row that names a finished state or nothing at all.
     - ``tests/test_accuracy.py`` (tables gate)
   * - L8
     - The form study refits every candidate form on every state twice, once to list it and once to choose, and with five cells it would have taken most of CI's Monte Carlo time.
     - low
     - The study fits each form once, in a pool, and chooses from those fits by the same ranking as ``choose_form``.
     - ``make montecarlo``, CI time in ``doc/method.rst``
   * - L9
     - The form that the study chooses moves with the data. With the three new cells Akaike's criterion takes quadrature-power-load over tilt for delay sigma, and on it nand3_2 at 1.8 V misses both held-out points (11.0% and 10.2% under), where tilt had passed at 0.998 of its allowance. A rule that then moved held-out points would have replaced six of the twelve committed runs, inv_8's miss at 1.8 V among them.
     - medium
     - The choice stays on the residuals alone, and nand3_2 at 1.8 V is left out and listed with its measured errors. Committed held-out runs stand wherever the rule would now put their points.
     - ``make montecarlo`` (form study and held-out gate), ``tests/test_held_out.py`` (a committed point stands)
   * - L10
     - The fitted delay skewness lies outside the direct run's 95% interval on 13 of 42 held-out comparisons, where the interval alone would leave about two, and no gate holds skewness.
     - medium
     - None yet. ``heskew-case:skewness-fits`` stands on the pending list.
     - the held-out table in ``doc/method.rst``


Review of the output-slew figures and the load points
-----------------------------------------------------

We went through the slew study, the load model, the load points and their plan, and the run of fa_1, nand2_1 and buf_1 for the cases they would get wrong, with the reruns at reltol=1e-5, the probe and the tests that helped find them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - N1
     - The output-slew sigma dips and climbs along slew, and at 0.9 V has a dip and a hump at every load, so none of eight forms passes on more than 65 of 114 datasets, and the correlation of delay and slew turns sign inside one slew interval. With the slew figures left out, the calculator would refuse every path (design review E1).
     - high
     - The slew study shows the structure to be physics. The slew and joint figures stand raw at every Monte Carlo slew, which is every grid slew, with a load model in ln C between the Monte Carlo loads, sigma and mean-shift as shares of the nominal slew. Nothing is fitted there, so no residual check applies, and the check on the delay fits keeps its limit and family.
     - ``moments/slew_study.csv`` in ``doc/method.rst``, ``tests/test_tables.py`` (load model against a hand calculation, off the grid in both axes and in the last interval, out of span and missing figures refused), load points in ``make montecarlo``
   * - N2
     - At the slowest input slews and for sigmas of 0.1 ps and less the engine moves the slew sigma by up to 26%, and it moves the slew mean-shift by more than twice its error at 14 of 18 points, up to 22 ps at 0.9 V, about 1% of the nominal slew.
     - medium
     - None yet. Settings that resolve it mean every state again at reltol=1e-5 for two to three times the cost. The moves lie inside the engine rule and the held-out bound on the mean slew. ``heskew-case:slew-engine`` stands on the pending list.
     - the slew study
   * - N3
     - The held-out points all lay at a Monte Carlo load, so nothing held the tables between the three loads, where most grid points are, and nothing held the slew figures.
     - high
     - Every cell and corner gets a 4,000-sample load point, halfway between the first two Monte Carlo loads and off the Monte Carlo slews, placed from the grid alone. The gate holds the mean slew within 5% or 2 ps and the slew sigma within 10% there as well as the delay. The load model's slew sigma misses at 15 of the 23 cells and corners, high by up to 52% where a valley of slew sigma runs diagonally across the slew and load plane, so those cells lose their slew figures there and stand as ``heskew-slew`` rows with their errors. The delay figures pass at every load point.
     - ``tests/test_accuracy.py`` (a load point against a hand calculation, each bound just inside and past, swapped edges, missing rows), ``tests/test_held_out.py`` (the rule and a committed load point standing), ``make montecarlo``
   * - N4
     - The planned load points fail by chance with a probability of 0.156, and the whole set with 0.184, past the 5% of design review E2. Raw slew sigmas carry 5 to 14% of sampling error at 200 samples, and buf_1 falling at 0.9 V alone fails 5.0% of trials.
     - high
     - None within the levers. The points sit where the raw figures spread least and there is one a cell and corner, and a fourth Monte Carlo load lowers no raw figure's spread. A pooled load model over more Monte Carlo loads is the route. ``heskew-case:held-out-false-failure`` stands on the pending list, and we ran the points so that the load model is held at all.
     - the plan in ``doc/method.rst``, ``doc/probes/held_out_false_failure.py``
   * - N5
     - A Monte Carlo deck of 20 fa_1 samples has 560 transistors, over the cap of 400, and the engine refused it.
     - medium
     - A deck takes as many samples as the cap allows, up to 20, so fa_1 takes 14. Only fa_1's seeds follow from it, and it had no committed samples.
     - ``tests/test_montecarlo.py``
   * - N6
     - The standardised joint figures need bootstrap errors, which only the samples give, and the samples of run 2026-12-20-b were gone.
     - medium
     - ``heskew montecarlo-rederive`` runs a state's decks again where its samples are missing and requires every committed figure to come back to the file's nine digits before it adds the new columns.
     - ``tests/test_raw_moments.py`` (a rederived state, and an altered figure that must fail), the rederive of every committed state
   * - N7
     - With the standardised figures in the file, correlation and co-skewness could still have been fitted, as the issue asked. No polynomial form comes near the correlation's residual limit, and the residual check has no calibration for co-skewness.
     - medium
     - They stand raw with the slew figures. ``heskew-case:joint-fits`` stands on the pending list.
     - ``doc/probes/joint_forms.py``, ``tests/test_fits.py``


Review of the study against the coupled pair
--------------------------------------------

We went through the coupled decks, the candidates' sizing, the pairing of draws, the gate and the cost of the study for the cases they would get wrong, with the runs of 2026-12-21-c and the tests that helped find them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - C1
     - At 200 samples a point the study came to 14,450 decks at 0.9 V alone, about 9 seconds each on six busy workers, past what a session can run over three corners.
     - high
     - The candidates' arrivals mostly correlate with the coupled pair's at 0.99 and more, so 100 samples keep the paired intervals narrow, with a median width of 0.004 to 0.005 a corner and the widest 0.224. On nand2_1 B into inv_8 at 0.9 V the first 100 of 200 samples moved no ratio by more than 0.02. A path point whose net reaches past the driver's grid is the heavy point and repeats its figures, which drops 33 of 48 path points at 0.9 V. The study runs a driver cell at a time and commits its rows, so a session that stops part way leaves the rest to the next.
     - ``same_as`` in ``moments/coupled.csv``, ``heskew-study`` rows on the pending list, ``tests/test_coupled.py`` (a partial corner)
   * - C2
     - The first version of the common-edge test left each source's own edges switching, and the receivers' delays then differed by up to 0.1% across sources, so the test could not tell a shifted draw from a moved time step.
     - medium
     - Under the common edge each source's own edges stay at their first level, and the delays come out identical.
     - ``tests/test_coupled.py``
   * - C3
     - The active driver's sizing repeated its first two tries at zero load where the table guess gave none, and stopped 2% short of a target just above the floor (nand2_1 B into a21oi_1 at 0.9 V, 196.9 against 201.2 ps), which ended the corner's run.
     - medium
     - The secant takes two distinct loads and runs linear in the slew, which grows about linearly with the load.
     - ``tests/test_coupled.py`` (targets near and far from the floor)
   * - C4
     - buf_1 as the active driver is weak against inv_8's pin. Its rising floor there is 5.46 ns at 0.9 V, so most of inv_8's rising rows stay on the waveform, and just above the floor the pin's edge is all Miller load. At 0.9 V nand3_2 C into inv_8 at 5.96 ns read 0.787 of the coupled sigma.
     - medium
     - None in this study. A stronger active cell would lower the floor and stiffen the net at once, so the choice between cells is itself a study.
     - ``moments/floors.csv``, run 2026-12-21-c
   * - C5
     - A quiet driver that drives nothing still costs its transistors in every source's deck.
     - low
     - Kept, since it holds the draws of every source in the same order, as the plan asks.
     - ``tests/test_coupled.py`` (instance order)
   * - C6
     - On inv_8's rising input at 0.9 V the active driver's sigma at the first slew it reaches came to 0.877 of the waveform's at 0.5 fF, so its rows above the floor would join the waveform's rows below with a step the fits would smooth over.
     - high
     - Only the edge whose joins hold moved to the active driver. ``coupled.TABLE_MODELS`` names the model of each cell, corner and output edge, the stage gate reads each receiver's misses on that model, and ``make pairs`` fails on an edge on the active driver whose join misses.
     - ``heskew-case:active-join``, ``tests/test_coupled.py`` (the join gate both ways, a receiver on the model of its tables)
   * - C7
     - The fitted tables on the active driver can't be held to the coupled points by a paired ratio, since the fit pools points with other draws, and the unpaired comparison carries about 8% of sampling error.
     - medium
     - The paired direct runs decide the choice and the listing. The unpaired comparison of the fitted tables is printed by ``python -m heskew.coupled --tables`` and stands on the pending list with its figures.
     - ``heskew-case:active-tables-coupled``
   * - C8
     - Some coupled and sizing decks found no operating point within the chain decks' 300 Newton iterations (xnor2_1 into xnor2_1 at 1.2 and 1.8 V, nand3_2 into a21oi_1 at 1.8 V), and ngspice warned on its gmin stepping, which fails a deck.
     - medium
     - The study's decks allow 1,000 iterations, and a deck that still warns so runs once more without its nodesets. Both change how the operating point is found, not the answer, and the rerun of the committed blocks at 0.9 V under the new options came back exactly.
     - ``make pairs`` (first blocks again)
   * - C9
     - Tables at the heaviest loads of inv_8's grid at 0.9 V need windows far past a pair's, and the first active sizing missed its crossings there.
     - low
     - The first window of a state's set-up covers its slowest point by the nominal tables.
     - run 2026-12-21-d
   * - C10
     - The skew_normal check's path ran through xnor2_1 states that the study then listed, and their delay groups left the library, so OpenSTA reported zero moments.
     - low
     - The path now runs mux2i_1 from A0 with A1 and S low into a21oi_1, two states with groups at every corner and listed at none, and the path's comment says so.
     - ``make pocv``

Review of the fitted output-slew figures and the five Monte Carlo loads
-----------------------------------------------------------------------

We went through the slew representation, the added loads, the new load points and their plan, and the 0.9 V tables on the active driver for the cases they would get wrong, with the runs of 2026-12-21-e, 2026-12-21-f and 2026-12-21-g and the tests that helped find them.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - G1
     - A signed fit started only from scalings of one linear fit of the share converged into a wrong minimum on an exact dip whose valley passes between two slews, 10.5% off for signed-cubic, while its residual check passed.
     - high
     - Six more starts turn the share's sign past a ratio, which puts the signed part's zero near there. Three of the four missed dips are now recovered, and the fourth lies 4.7e-6 off.
     - ``tests/test_fits.py`` (exact dips, strict misses listed)
   * - G2
     - Signed fits that crawl along a dip never converge, and at 2,000 evaluations a start each cost 11 s a dataset, which the probe's trials and CI's form study would pay many times.
     - medium
     - The signed forms stop at 600 evaluations, past the 572 of the slowest converged fit on the committed datasets, and a fit that has not converged by then is refused and misses with an infinite statistic.
     - ``tests/test_tables.py`` (a refused fit leaves the slew figures out)
   * - G3
     - A refused fit had no coefficients to write, so one refusal stopped the whole moments file.
     - medium
     - A refused fit is written with empty coefficients and an infinite statistic, read back as refused, and a row with empty coefficients that is not a missed infinite one is refused. The state leaves out that quantity and must be listed, which closes ``heskew-case:fit-refused``.
     - ``tests/test_tables.py`` (round trip and garbled rows)
   * - G4
     - Adding loads to committed states made every one of them unfinished at once, and the moments file would have dropped their raw rows on the next write.
     - high
     - The campaign runs only the points a state lacks, with the seeds the points would have had, and a state still missing points keeps its raw rows in the file without tables, which the gates, the LVF writer and the form study pass over.
     - run 2026-12-21-f, ``tests/test_raw_moments.py``
   * - G5
     - The slew study's residuals fitted the earlier runs' forms to a slew sigma that is now a share of the nominal.
     - low
     - The study puts the sigma back into seconds before it fits.
     - ``tests/test_slew_study.py``
   * - G6
     - A slew fit is read at a ratio of input slew to nominal output slew, and its span check covers only slew and load, so a grid point can be read at a ratio outside the fitted ones.
     - low
     - None yet. The grid's ratios at a load lie between those of the Monte Carlo loads around it, and the held-out gate reads the fits at real points.
     - closing note
   * - G7
     - The held-out set of run 2026-12-21-g fails by chance with a probability of 0.46 by the normal approximation, 0.43 of it at 0.9 V and 0.37 from buf_1's falling slew sigma at its load point, past the 5% of E2.
     - high
     - None yet. No placement among the first four loads brought the 0.9 V load points under 7%. More loads or samples at 0.9 V, or a sigma form with fewer coefficients that still passes there, are the levers left.
     - ``heskew-case:held-out-false-failure``, plan in ``doc/method.rst``
   * - G8
     - Where our fitting refuses the held-out state's slew sigma fit, the load point can hold no slew figure, and at 1.2 V that took the slew figures of four cells out.
     - medium
     - The gate requires such a cell to stand as heskew-slew and the moments file to hold none of its slew figures. At 3,000 evaluations buf_1's rising fit at 1.2 V converges and passes its check, but we kept 600 for the cost of the form study in CI and of the probe.
     - ``tests/test_accuracy.py`` (a refused fit stops the load point), ``make montecarlo``
   * - G9
     - With five loads the study chose quadrature-power-tilt for delay sigma, and under it mux2i_1 rising at 1.8 V misses its committed point by +10.1%, where power-load had passed at +8.3%.
     - medium
     - The forms stay the study's, chosen on residuals alone, and mux2i_1 left the 1.8 V library as a whole with its measured error. It came back with the refit of H1.
     - ``make montecarlo`` (form study)
   * - G10
     - On the rising input at 0.9 V the active driver's join misses for nand3_2 C (0.896) and mux2i_1 S (up to 1.196), as it did for inv_8.
     - medium
     - Those cells' falling outputs keep the waveform's tables, ``coupled.TABLE_MODELS`` names the model of every edge, and ``make pairs`` holds the joins of every edge on the active driver.
     - ``heskew-case:active-join``, ``make pairs``

Review of the scaled ramp, the cubic mean-shift and the polished signed fits
----------------------------------------------------------------------------

We went through the two added candidate forms, the polish of signed fits that no start finishes, and the refit of every committed state under them for the cases they would get wrong, with the study and held-out figures of the refit and the tests that helped find them. No Monte Carlo run was made for this work.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - H1
     - The delay sigma forms let the slow-input ramp only grow with load, while inv_8's, nand3_2's and mux2i_1's at 1.8 V fall with it, so their second slew points missed by up to 16.4% and the three cells left the 1.8 V library.
     - high
     - quadrature-power-scale takes a factor (C / 1 fF)^u on the ramp, with u between -1 and 1, and the study chooses it over tilt on residuals alone. All three cells return to the 1.8 V library.
     - ``tests/test_fits.py`` (a ramp that falls with load, bounds of u), ``make montecarlo`` (form study)
   * - H2
     - The scaled ramp was added after the 1.8 V slew points had shown the misses, so those points no longer judge it unseen.
     - medium
     - The ramp points of H10, set before their run, hold inv_8, nand3_2 and mux2i_1 at 1.8 V within 5.2%, where tilt would have missed inv_8 rising by -12.8%.
     - run 2026-12-21-h
   * - H3
     - The quadratic delay mean-shift missed inv_8 rising at 1.8 V (246 on 59), which kept inv_8's delay figures out even with its sigma fixed.
     - medium
     - The polynomials gained a full cubic, which passes all 132 datasets, and the study takes it for the mean-shift. The skewness stays with the plane.
     - ``make montecarlo`` (form study), ``tests/test_fits.py`` (cubic against a hand calculation)
   * - H4
     - The cubic needs four loads, and a grid of three, as in our synthetic tests or a state of the first plan, makes its fit undetermined and refused.
     - low
     - No state is tabled before it has five loads, and the tests on three-load grids name the quadratic instead.
     - ``tests/test_accuracy.py``, ``tests/test_fits.py`` (fixtures)
   * - H5
     - A signed fit whose least-cost start crawls was refused although that start had nearly settled, which took the slew figures of whole cells out.
     - medium
     - The least-cost unfinished start goes on in up to five rounds of 3,000 evaluations, each restarting the damping, and is taken where it converges below the best converged start. All ten refused slew sigma fits now converge, and the load points of buf_1, nand2_1, inv_8 and xnor2_1 at 1.2 V hold their slew figures again and pass.
     - ``tests/test_fits.py`` (choice in both orders, polish and refusal)
   * - H6
     - A polished fit can settle where the points don't determine its coefficients, which then refused a fit that a converged start had made.
     - medium
     - A polished result whose covariance the points don't determine is passed over for the converged ones.
     - ``tests/test_fits.py`` (ratio forms on an exact dip)
   * - H7
     - The false-failure probe's spawned workers imported the committed forms afresh, so a worker fitted other forms than its parent had set.
     - low
     - Each task carries the parent's form names.
     - ``tests/test_fits.py`` (shares the same with two workers)
   * - H8
     - inv_8's slew sigma at its 1.8 V load point is 0.07 ps, below the 0.1 ps where the slew study finds the engine's part, and misses by +16.2% and -18.1%.
     - medium
     - None yet. The slew study found its residual misses at 1.8 V are physics (0.4014 against 0.4008 ps at reltol=1e-5), so tighter engine settings alone would not bring its fits within their checks. It stands as heskew-slew with its errors.
     - ``heskew-slew:inv_8/tt_025C_1v80``, ``heskew-case:slew-engine``
   * - H9
     - The held-out set still fails by chance with a probability of 0.471 over its 126 comparisons with the ramp points, 0.436 of it at 0.9 V.
     - high
     - None yet. The fits' own spread would need about 1,600 samples a Monte Carlo point at every corner, eight times the campaign, to bring the whole set of 126 to 0.034.
     - ``heskew-case:held-out-false-failure``
   * - H10
     - No held-out point lay between Monte Carlo loads at slow input, where the scaled ramp changed the fits, so the forms were judged there only on points they had seen.
     - medium
     - A ramp point a cell and corner, halfway across the second slowest slew interval and between the first two Monte Carlo loads, set before its run. The slowest interval would have put the 2 ps floor of the mean bound against near-zero delays of 30 to 45 ps of sigma.
     - run 2026-12-21-h, ``tests/test_held_out.py``, ``tests/test_accuracy.py``
   * - H11
     - The ramp points hold the delay alone, so no gate holds the output slew at slow input between Monte Carlo loads. Read there, the fitted slew sigma misses 14 of 42 comparisons by more than 10%, up to -42.5% for a21oi_1 falling at 1.2 V.
     - medium
     - None yet. Every one of the 14 lies in a held-out state whose slew figures the moments file already leaves out, and the slowest slews carry the engine's per-sample slew error, which the slew study found.
     - ``heskew-case:ramp-slew``
   * - H12
     - At 0.9 V the falling output's slew sigma bulges between grid slews a factor of three apart, and the load points of mux2i_1 and nand2_1 lie 12% and 7% over a bilinear reading of their neighbours run again at 4,000 samples, whose 200-sample figures in the tables hold within 1.9 errors.
     - high
     - None yet. Monte Carlo slews inside those intervals would put points on the bulge, at about twice the 0.9 V campaign.
     - ``heskew-case:slew-between-slews``, ``doc/probes/table_points_again.py``


Review of the stronger active cell and fa_1 at 0.9 V
----------------------------------------------------

We went through the stronger quiet cell, the joins-only runs, fa_1's table runs on the active driver, the covariance of the raw figures and the probe paths' load on fa_1's other output for the cases they would get wrong, with the runs of 2026-12-22-a and 2026-12-22-b and the tests that helped find them.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - J1
     - buf_1's rising joins missed at 0.9 V on inv_8, nand3_2 C and mux2i_1 S, which left those falling outputs on the waveform, and the plan took buf_1's weakness against a big pin for the cause.
     - high
     - buf_4, quiet like buf_1, lowers the rising floors 2.5 to 4.5 times and mends nand3_2's joins (0.992 to 1.026 rising, 0.907 to 0.999 falling, all three states). At the lightest loads it still misses inv_8 (0.887 rising, 0.837 falling) and mux2i_1 S with A0 low and A1 high (1.134 and 1.109 rising at 0.5 and 1.55 fF), so the low join there is the receiver's own Miller charge just above any driver's floor, not the driver's strength. inv_8's and mux2i_1's falling outputs stay on the waveform.
     - run 2026-12-22-a, ``moments/joins__strong.csv``
   * - J2
     - A stronger buffer is not stronger on both edges at 0.9 V. buf_4's falling floors lie at 0.58 to 0.69 ns against buf_1's 0.20 to 0.54 ns, since its one first-stage inverter drives four output fingers through an hvt PMOS.
     - medium
     - The model stays a choice per output edge. fa_1 takes buf_1, whose joins hold at its three pins on both edges and which the coupled pairs hold within 10% into fa_1 at every 0.9 V point.
     - ``doc/probes/active_floors.py``, ``moments/floors__strong.csv``
   * - J3
     - nand3_2's falling output holds its joins on buf_4 but stays on the waveform, because moving it needs its rising-input rows run again above buf_4's floor and buf_4's ratios against the coupled pair, which the stage gate would read and nobody has run.
     - medium
     - None in this work. It stands on the pending list with the joins that allow it.
     - ``heskew-case:active-join``
   * - J4
     - ``active.run_state`` kept the committed waveform rows below the floor, and fa_1 had none at five loads, so its rows below the floor would have been missing or stale rows of run 2026-12-21-a at the old loads.
     - high
     - A state without finished rows runs the waveform below the floor through the Monte Carlo engine's own blocks and seeds, and its earlier rows leave the file. The waveform runs wherever an input edge lies below its floor or stays off the active driver.
     - ``tests/test_active.py`` (points below the floor), run 2026-12-22-b
   * - J5
     - The joins-only run sets up only the first two grid slews at or above the committed floor, which was measured at the middle load on the pin's first state. A load whose own floor lies above both slews gets no join.
     - low
     - None. Such a load shows as a missing join row, and the table run of the state sets up every point and joins at every load.
     - ``tests/test_active.py`` (join slews)
   * - J6
     - Two pools started on one build folder put two workers in each numbered run folder. It happened once in run 2026-12-22-a and was stopped before a deck ran.
     - medium
     - The runner takes a lock on the run root for the life of its pool and refuses a second process at once.
     - ``tests/test_runner.py`` (a second process on the same run folders)
   * - J7
     - The path sigma bound needs the bootstrap covariance of the raw figures at every Monte Carlo point, and the samples of every committed state were gone from ``build/``.
     - high
     - fa_1's states commit theirs from the samples of their own run, and the campaign and ``montecarlo-rederive`` write them for every state they run. ``make montecarlo`` fails on a covariance row without its point, on a sample count that differs and on a state covered in part, and names the states without them. The other 0.9 V states need their samples again, on the active driver where their tables stand on it, which ``montecarlo-rederive`` does not run.
     - ``tests/test_covariance.py``, ``heskew-case:raw-covariance``
   * - J8
     - fa_1's rising delay skewness at 0.9 V missed the residual check by far on four states of run 2026-12-21-a (185 to 377 on 18 degrees of freedom with the quadratic).
     - high
     - None at the cause, since the cause is physical. The points past skewness 3 are single far samples (a sample 18 bulk sigmas out gives 7.0 against 7.70 measured), and with them set aside the plane and the quadratic pass. The two far samples of A-COUT-B0CIN1's lightest point come from a minimum NMOS in COUT's pull-down stack drawing a threshold 3.2 and 3.4 sigma high, and no deck setting moves them. Heavy tails lie outside the residual calibration's reach, so the misses stand listed.
     - ``doc/probes/fa1_skewness.py``, ``doc/probes/fa1_tail.py``, ``heskew-case:heavy-tails``
   * - J9
     - ``make montecarlo`` refits every committed state and requires the committed fits within 1e-6 of the refit. On a SkylakeX host's OpenBLAS kernels seven signed slew sigma fits that crawl along a flat valley came out 2.2e-7 to 1.2e-5 from the committed ones, four of them past 1e-6, so the gate failed on the committed tree. The same datasets under other kernels of the same OpenBLAS land 1.2e-6 to 1.5e-6 off, so the end point in the valley follows the rounding of the products in each step. Written again on that host, the fits failed once more on an AMD EPYC host, five of them 2.0e-6 to 1.2e-5 off.
     - high
     - Every signed fit ends with up to six Newton steps on the exact Hessian of its cost, each kept only where the Hessian is positive definite and the cost does not rise past rounding. From the end points of two hosts the steps meet within 8e-15, every corner was refitted with them, and a refit under OpenBLAS's Nehalem kernel with numpy at its baseline SIMD lands within 1.5e-8 of the committed fits. The tolerance stays at 1e-6.
     - ``tests/test_fits.py`` (the Hessian against differences of the gradient, the settled end point from either side, the refused steps), ``make montecarlo``

   * - J10
     - fa_1's first two 0.9 V states took the study's delay skewness form from the plane to the quadratic, by one heavy-tailed dataset that the quadratic passes and the plane misses, so the form of every state at every corner follows a single fa_1 edge.
     - medium
     - The form follows the study's ranking as it stands, and every committed state was refitted with the quadratic. A ranking that one heavy-tailed dataset can't turn belongs with ``heskew-case:heavy-tails``, and the other fa_1 states may move the choice again. They did: with sixteen fa_1 states the study takes the cubic (159 of 164 against 158), and every state was refitted with it.
     - ``make montecarlo`` (form gate), ``heskew-case:heavy-tails``
   * - J11
     - fa_1's budget at 0.9 V counted 15 to 18 CPU-hours for 18 states on the waveform, while on buf_1 a state took 14,485 and 16,572 core-seconds in run 2026-12-22-b, nine tenths of it in the active decks at slow slews, which put the corner at 45 to 70 CPU-hours more.
     - medium
     - Run 2026-12-22-d, eight workers on eight cores of another host, took 3,362 to 5,945 core-seconds a state, so the earlier counts came out about three times as high by the sharing and the host together. Sixteen states and the held-out points finished in one session, and the two left stand on the pending list. The levers to weigh before the 1.2 and 1.8 V runs stay fewer samples a deck on the active driver at the slowest slews, or the waveform where the coupled pairs hold it.
     - runs 2026-12-22-b, 2026-12-22-c and 2026-12-22-d, ``heskew-tables`` rows of fa_1
   * - J12
     - fa_1's active table decks (runs 2026-12-22-b and 2026-12-22-c) left its other output open, while its nominal and waveform decks and the probe paths load it. A state's rows above the floor and below it saw different loads, and the joins could not show it, since they pair the active and waveform slots of one coupled deck, where both had it open.
     - high
     - A table point gives the receiver's other outputs the table load, and run 2026-12-22-d runs every fa_1 state's active decks again. The stage sigma study's pairs into fa_1 keep the decks they ran with, so that the pair rerun still reproduces them, and stand listed.
     - ``tests/test_active.py`` (the other output's capacitor), run 2026-12-22-d, ``heskew-case:fa1-other-output``
   * - J13
     - ``python -m heskew.active --states`` ran the states in the kit's order, not the order given, so a run of the probe paths' states first would have put A-SUM-B0CIN0, which no probe path uses, fifth.
     - low
     - The states run in the order given, each once, and an unknown state fails before anything runs.
     - ``tests/test_active.py`` (states in the order given)
   * - J14
     - The README and the method said every deck takes the driver waveform, while 0.9 V tables on the active driver stand behind a quiet buf_1.
     - low
     - Both name the edge those tables and their LVF groups assume.
     - none, documents only
