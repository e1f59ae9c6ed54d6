Characterisation method
=======================

Heskew builds nominal NLDM tables and Monte Carlo moments from its own ngspice runs on the kit's cell netlists and holds the nominal tables to transistor-level paths through OpenSTA. It characterises the six cells of the specification and two mapping cells, nand2_1 and buf_1, that Yosys needs. This page describes the chain as it stands, with the figures measured on it. Monte Carlo tables exist for every arc state of seven cells at all three corners, and the written Liberty files carry LVF groups from them. fa_1's tables, the path calculator and path Monte Carlo are not built yet and stand on ``signoff/pending``.

Design
------

.. list-table::
   :header-rows: 1

   * - Step
     - Reads
     - Writes
     - Code
   * - Kit
     - ``$PDK_ROOT/sky130A``: combined model library, cell SPICE netlists, LEF, header of ``sky130_fd_sc_hd__tt_025C_1v80.lib``
     - thresholds, units, corners, model subset under ``build/models``
     - ``heskew/kit.py``
   * - Arcs
     - cell functions
     - arc states with ``related_pin``, ``timing_sense`` and ``when``
     - ``heskew/arcs.py``
   * - Driver waveform
     - ``decks/driver.toml``
     - the input edge of every deck, scaled to the table slew
     - ``heskew/waveform.py``
   * - Decks
     - arc states, grid, corner
     - decks from the templates in ``decks/``
     - ``heskew/decks.py``, ``heskew/chain.py``
   * - Simulation
     - decks
     - measured delays, slews and charges, cached under ``build/cache``
     - ``heskew/ngspice.py``, ``heskew/runner.py``
   * - Nominal tables
     - measurements
     - ``build/nominal/CELL__CORNER.json``
     - ``heskew/nominal.py``
   * - Committed grids and sample
     - ``lib/grids.toml``, ``decks/sample.toml``, ``lib/heskew__CORNER.lib``
     - fresh tables of the sampled arc states on the committed grids, every pin capacitance
     - ``heskew/flow.py``, ``heskew/nominal.py``
   * - Liberty
     - nominal tables
     - ``build/lib/heskew__CORNER.lib``
     - ``heskew/liberty.py``, ``heskew/flow.py``
   * - Mapping
     - Liberty, ``tests/cases/mapping/adder.v``
     - mapped and proved netlists under ``build/mapping``
     - ``heskew/mapping.py``
   * - Probe paths
     - ``tests/cases/paths/*.path``, Liberty
     - OpenSTA reports and transistor-level path delays under ``build/paths``
     - ``heskew/paths.py``, ``heskew/sta.py``, ``sta/path.tcl``, ``heskew/pathcheck.py``

The kit header gives 50% delay thresholds, 20% and 80% slew thresholds, ``slew_derate_from_library`` 1.0, time in ns and capacitance in pF. We read it with liberty-parser up to the first ``cell`` group and repeat it in our own headers, with voltage and ``nom_voltage`` set per corner.

Arc states
----------

Each input and output pair gets one arc state for every assignment of the side inputs that makes the output follow the input. Every state is a unate timing group whose ``when`` fixes every side input. The counts below come from ``tests/test_arcs.py``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc states
   * - inv_8
     - 1
   * - nand3_2
     - 3
   * - a21oi_1
     - 5
   * - xnor2_1
     - 4
   * - mux2i_1
     - 6
   * - fa_1
     - 18
   * - nand2_1 (mapping)
     - 2
   * - buf_1 (mapping)
     - 1

Decks and measurement
---------------------

A deck holds one DUT a table point, each with its own source on the switching input, side inputs tied to the rails and every output loaded with the table load. The source drives the driver waveform of ``decks/driver.toml``, scaled so that its 20 to 80% time is the table slew, and signoff gets the same points as ``[models] waveform``. The shape and how we chose it are in the driver waveform section below. The first edge rises and the second falls after the whole first edge plus a settling time of max(1 ns, 5 (abs(delay) + output slew)) of the slower edge. The deck writer refuses source times that do not increase, and the engine fails any deck that prints a warning.

All DUTs of a deck share one input slew and one settling time, so every DUT switches at the same two instants. Our first decks gave each DUT its own window, and the many separate edges cost about ten times as much simulation. Decks stay within a cap of 400 transistors. The sizing and refinement passes put every arc state of a cell into the decks of a slew, and the last pass, whose figures are committed, holds one arc state a deck, as the grids section below explains.

Delay runs from the input crossing 50% of VDD to the output crossing 50%, and slew is the 20 to 80% output time. Both are ``.meas`` lines. Pin capacitance is the charge drawn from the input's source up to the cell output's 50% crossing, divided by the input's travel by then, at the geometric middle of the cell's grid, averaged over the pin's sensitising states. The pin capacitance section below gives the study behind that choice. We run with ``.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` and a print step of one two-hundredth of the run, which ngspice also takes as its largest step.

A record with no crossing is run once more with a window four times longer, and so is a record whose own edges need a longer window than it was given. A second miss leaves the arc state out of the written library and names it in the run's summary, and so does a miss in the sizing pass. A pin whose every state misses loses its arcs and keeps a capacitance measured on all its states. The run fails unless the pending list names every state it left out.

fa_1 has two outputs, and its nominal decks and the Monte Carlo engine's waveform decks load both with the table load. The active driver's table decks left the other output open until run 2026-12-22-d, which loads it the same way. ``doc/probes/other_output.py`` runs single fa_1 stages with the other output open and loaded. Loaded, SUM came out up to 3.5% faster (CIN falling with A high and B low at 1.2 V, 3.1% at 1.8 and 0.9 V), COUT moved by under 0.1%, and the slews by at most 0.7%. The probe paths now load the other output like the timed one (see Probe paths), and the capacitance runs still leave it open.

The same probe measures what the other output's load does to sigma at 0.9 V, on CIN to SUM with A high and B low, the state of the 3.5%, and on CIN to COUT in the same state. Each point runs 200 samples on the ``tt_mm`` section through the Monte Carlo engine at a middle slew and a light load of fa_1's grid (0.548 ns, 2.18 fF), once as the tables run it and once with the capacitor on the other output taken out. The decks are otherwise the same, with the same seeds and instances, and a capacitor draws no mismatch, so each sample is paired with its open twin (the pairs correlate at 0.997 and above). The interval is the 2.5 and 97.5 percentiles of the sigma ratio over 2,000 resamples that pick the same samples of both.

.. list-table:: fa_1 with the other output loaded against open, 0.9 V, 0.548 ns, 2.18 fF, 200 paired samples, from ``doc/probes/other_output.py``
   :header-rows: 1

   * - State
     - Output edge
     - Nominal delay open (ps)
     - Nominal delay change (%)
     - Sigma open (ps)
     - Sigma loaded over open
     - 95% interval
   * - CIN-SUM-A1B0
     - rise
     - 8625.93
     - -1.54
     - 1283.79
     - 1.0152
     - 1.0023 to 1.0286
   * - CIN-SUM-A1B0
     - fall
     - 6066.64
     - +0.03
     - 1027.58
     - 0.9973
     - 0.9946 to 0.9991
   * - CIN-COUT-A1B0
     - rise
     - 1880.49
     - +0.03
     - 553.15
     - 1.0000
     - 1.0000 to 1.0001
   * - CIN-COUT-A1B0
     - fall
     - 6421.20
     - -0.01
     - 1081.10
     - 1.0003
     - 0.9999 to 1.0007

So the load that speeds SUM's rising output also spreads it, by 1.5% in sigma while its mean falls by 1.8% (8775.8 to 8618.8 ps). COUT's delay and sigma move by under 0.1% on both edges. The four points took 527 core-seconds with the nominal runs.

Chains of cells
~~~~~~~~~~~~~~~

``heskew/chain.py`` writes decks of short paths of kit cells, each path with its own source, for the probe paths and the two studies below. Every net gets its 50% crossing and 20 to 80% slew for both edges, and a recorded net also gets its crossing times at 15 shares of the swing from 1 to 99%. A source can also carry a charge integrator, a current-controlled source into a 1 fF node, whose voltage we read at the start and end of each edge, at the input's 20, 50 and 80% crossings and at the first output's 50% crossing. Some xnor2_1 and fa_1 chains fell back to gmin stepping for their operating point, which ngspice warns about, so each net starts from its logic level through ``.nodeset``. One chain, xnor2_1 from A with B high into buf_1, still needed more than ngspice's default 100 operating-point iterations, so chain decks allow 300 (``itl1``). The window is sized from a first guess and grown once, by count, when a crossing is missing or the last net needs more quiet time.

Grids
-----

Each corner has its own slew range, and each cell its own load range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input slew range (ns)
     - First-pass window (ns)
   * - tt_025C_1v80
     - 0.01 to 1.5
     - 20
   * - tt_025C_1v20
     - 0.01 to 4
     - 60
   * - tt_025C_0v90
     - 0.02 to 15
     - 400

A sizing pass runs every arc state at the top input slew into 2 fF and 50 fF with the first-pass window. The largest load of the cell is where the slower output edge of its slowest state reaches the top of the slew range, and the same pass sizes the windows of the grid. Both indices start as seven-point geometric series from 0.01 or 0.02 ns and 0.5 fF. The shaped input made the tables smoother than the straight ramp did, and the refined grids shrank by up to six points an axis.

The sign-off compares each table halfway between grid points. We simulate the centre of every interval, and where bilinear interpolation misses the simulated centre by more than 3% or 1.5 ps we split that interval. The split goes along the axis whose curvature predicts the larger error, or along both when they are close. Up to three rounds run, by count. No centre of any cell was left past the target.

.. list-table:: Grids and run time of ``heskew characterize`` from an empty cache on eight cores, in ``build/cold``, whose Liberty files equal ``lib/`` byte for byte
   :header-rows: 1

   * - Cell
     - Corner
     - Slews by loads
     - Largest load (fF)
     - Decks
     - Time (s)
   * - inv_8
     - tt_025C_1v80
     - 13 by 13
     - 393.0
     - 74
     - 29
   * - inv_8
     - tt_025C_1v20
     - 11 by 11
     - 479.9
     - 47
     - 21
   * - inv_8
     - tt_025C_0v90
     - 11 by 10
     - 247.2
     - 47
     - 19
   * - nand3_2
     - tt_025C_1v80
     - 12 by 12
     - 180.0
     - 92
     - 45
   * - nand3_2
     - tt_025C_1v20
     - 9 by 10
     - 169.2
     - 70
     - 28
   * - nand3_2
     - tt_025C_0v90
     - 10 by 9
     - 78.6
     - 66
     - 26
   * - a21oi_1
     - tt_025C_1v80
     - 13 by 13
     - 64.0
     - 143
     - 50
   * - a21oi_1
     - tt_025C_1v20
     - 9 by 10
     - 46.1
     - 81
     - 24
   * - a21oi_1
     - tt_025C_0v90
     - 9 by 8
     - 15.3
     - 82
     - 24
   * - xnor2_1
     - tt_025C_1v80
     - 12 by 12
     - 63.9
     - 111
     - 50
   * - xnor2_1
     - tt_025C_1v20
     - 8 by 8
     - 46.0
     - 65
     - 23
   * - xnor2_1
     - tt_025C_0v90
     - 8 by 8
     - 15.3
     - 66
     - 27
   * - mux2i_1
     - tt_025C_1v80
     - 12 by 12
     - 63.7
     - 168
     - 66
   * - mux2i_1
     - tt_025C_1v20
     - 9 by 10
     - 45.5
     - 113
     - 45
   * - mux2i_1
     - tt_025C_0v90
     - 8 by 8
     - 14.8
     - 110
     - 37
   * - fa_1
     - tt_025C_1v80
     - 8 by 7
     - 143.3
     - 317
     - 163
   * - fa_1
     - tt_025C_1v20
     - 7 by 7
     - 111.5
     - 293
     - 147
   * - fa_1
     - tt_025C_0v90
     - 8 by 8
     - 41.5
     - 364
     - 113
   * - nand2_1
     - tt_025C_1v80
     - 12 by 13
     - 113.5
     - 84
     - 24
   * - nand2_1
     - tt_025C_1v20
     - 9 by 10
     - 100.3
     - 51
     - 17
   * - nand2_1
     - tt_025C_0v90
     - 10 by 8
     - 38.8
     - 55
     - 10
   * - buf_1
     - tt_025C_1v80
     - 9 by 7
     - 114.5
     - 30
     - 14
   * - buf_1
     - tt_025C_1v20
     - 7 by 7
     - 92.4
     - 22
     - 9
   * - buf_1
     - tt_025C_0v90
     - 7 by 7
     - 39.7
     - 22
     - 6
   * - all eight
     - all three
     -
     -
     - 2573
     - 1017

The whole run took 16.9 minutes. fa_1, with 18 arc states and two outputs, took 7.0 of them. The cell times add up the sizing pass, the refinement rounds, the last pass over the final grid and the capacitance runs. The unit tests ran beside it for about a minute, while mux2i_1 and fa_1 ran at 1.8 V. An earlier run of the same code, whose refinement decks came from the cache of a run made before the last pass existed, wrote the same three Liberty files byte for byte.

The committed tables come from one more pass over the final grid. Its decks hold one arc state at one input slew each, and every point's window comes from the state's refined tables, max(1 ns, 5 (abs(delay) + output slew)) of the slower edge with a margin of 1.25, rounded up to a rung of a quarter-octave ladder from 1 ns. A state runs again, at most twice, while its fresh tables give other rungs than it ran with. The pin capacitance window is rounded to the same ladder.

Committed grids and the CI sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The full characterisation writes ``build/grids.toml``, which we commit as ``lib/grids.toml`` beside the Liberty files. With ``--grids`` a run simulates exactly those points with no sizing or refinement pass, and sizes each window from the committed tables by the rule above. So it builds the very decks of the full run's last pass, and ngspice gives the same figures to the last digit. ``make check`` re-characterises the arc states of ``decks/sample.toml``, 27 in all with at least one of every cell at every corner, takes the other states from ``lib/``, measures every pin capacitance again and writes the three Liberty files. They came out byte for byte equal to ``lib/``, and the run prints each cell's largest departure as a share of signoff's 1% or 0.5 ps allowance.

Our first sample grouped the sampled states into decks by slew, as the refinement passes do, with windows from a fresh sizing guess. It departed from the committed tables by up to 3.0% (0.82 ps on nand3_2 A at 1.8 V, a 27 ps delay), past the allowance, since ngspice's time steps follow every DUT of a deck and the window. The per-state decks of the last pass cost the full run one more pass over each grid.

Driver waveform
---------------

A straight ramp is a poor stand-in for the edge that a real cell delivers. Real edges follow a ramp near their middle, start more slowly, and tail off above 80% of the swing, where at 0.9 V the hvt pull-up of the next stage still does much of its work. So every deck drives one fixed shape, nine piecewise-linear points scaled so that the 20 to 80% time is the table slew.

.. list-table:: The driver waveform of ``decks/driver.toml``, in units of its 20 to 80% time
   :header-rows: 1

   * - Share of swing
     - 0
     - 0.05
     - 0.2
     - 0.5
     - 0.8
     - 0.9
     - 0.95
     - 0.98
     - 1
   * - Time
     - 0
     - 0.103
     - 0.354
     - 0.829
     - 1.354
     - 1.611
     - 1.805
     - 2.012
     - 2.327

The study in ``heskew/study.py`` pairs every arc state of all eight cells, as a driver loaded with its own middle load, with one arc state of each of the eight cells as its receiver, which carries its own middle load. That gives 320 pairs a corner. The middle slew and load are the geometric middles of the corner's slew range and of the load range from the sizing pass. The driver input gets the middle slew. The net between the two cells is a real edge, recorded at 15 shares of the swing for both directions, and the receiver's delay on it is the reference. Each receiver then runs alone into the same load, driven at the same 20 to 80% time by a straight ramp, by a replay of the recorded edge, and by candidate shapes.

The first pass drove the drivers with a straight ramp and gave 1,920 real edges. We normalised each to its 20 to 80% time and took the median time at each share. In a second pass, with the drivers driven by that median edge, receivers driven by it came out slow (median +1.8% at 1.8 V, tails to +21% at 0.9 V), because delay does not follow the edge linearly. So we chose among blends that move a given share of the way from the ramp to the median edge, by the mean absolute delay error at each corner. The table gives that pass, with the drivers driven by the median edge.

.. list-table:: Mean absolute receiver delay error (%) by candidate, ``python -m heskew.study waveform`` with ``--candidate`` blends
   :header-rows: 1

   * - Corner
     - Ramp
     - 25%
     - 50%
     - 75%
     - Median edge
   * - tt_025C_1v80
     - 2.24
     - 1.69
     - 1.67
     - 1.90
     - 2.40
   * - tt_025C_1v20
     - 4.98
     - 3.34
     - 2.69
     - 2.53
     - 2.85
   * - tt_025C_0v90
     - 6.48
     - 4.77
     - 3.81
     - 3.51
     - 3.90

The 75% blend is best at 1.2 and 0.9 V and second at 1.8 V, and its pooled mean of 2.65% beats the 50% blend's 2.72%, so it became the driver waveform. ``python -m heskew.study choose`` writes it from the recorded edges. The final pass drove the drivers with the chosen shape as well.

.. list-table:: Receiver delay error (%) against the real edge, ``python -m heskew.study waveform --shape decks/driver.toml``
   :header-rows: 1

   * - Corner
     - Source
     - Median
     - Mean absolute
     - 5th to 95th percentile
     - Extremes
   * - tt_025C_1v80
     - straight ramp
     - -1.50
     - 2.24
     - -6.7 to 1.1
     - -10.4 to 2.7
   * - tt_025C_1v80
     - driver waveform
     - 1.05
     - 1.87
     - -1.9 to 4.6
     - -3.9 to 7.7
   * - tt_025C_1v80
     - replayed real edge
     - 0.42
     - 0.70
     - -0.5 to 3.4
     - -2.7 to 5.0
   * - tt_025C_1v20
     - straight ramp
     - -3.99
     - 5.05
     - -11.8 to 1.2
     - -18.9 to 2.2
   * - tt_025C_1v20
     - driver waveform
     - -0.18
     - 2.58
     - -3.6 to 6.6
     - -7.6 to 8.3
   * - tt_025C_1v20
     - replayed real edge
     - 0.47
     - 0.79
     - -0.7 to 2.0
     - -3.4 to 4.9
   * - tt_025C_0v90
     - straight ramp
     - -5.90
     - 6.53
     - -14.2 to 0.2
     - -22.3 to 3.2
   * - tt_025C_0v90
     - driver waveform
     - -0.25
     - 3.54
     - -4.9 to 11.6
     - -8.9 to 15.2
   * - tt_025C_0v90
     - replayed real edge
     - 0.32
     - 1.04
     - -1.9 to 2.0
     - -3.6 to 6.4

Each row holds 640 figures, 320 pairs by two edges. The replayed edge comes within about 1% of the real driver, so the shape of the edge explains most of the ramp's error, and what is left is the driver's response to its load. One shape can't fit every driver. At 0.9 V the receivers of real rising edges come out a median 2.4% fast under the driver waveform, and those of falling edges 0.8% slow. fa_1, xnor2_1, mux2i_1 and a21oi_1 as drivers give the widest spread at 0.9 V, from about -9% to +7%, and +15% for fa_1. A shape for each edge would remove part of that bias, but signoff's ``[models] waveform`` takes one shape for both.

These figures come from the study code of commit 1a17274, run on the working tree just before it. That commit also added 0.1 ns after the last charge window of chain decks, which these runs did not have.

Pin capacitance
---------------

A lumped pin capacitance stands in for the receiver's real input, which draws more charge while its own output moves. We compared six definitions, each the source charge of a window divided by the input's travel in it. The full window runs to the end of the edge's settling time, the half window to the input's 50% crossing, the span window from the input's 20 to its 80% crossing, and the output window to the receiver output's 50% crossing. Each was taken at the grid's lightest point (smallest slew and 0.5 fF) or at its geometric middle, and averaged over the pin's sensitising states as the Liberty file stores it. ``tests/test_chain.py`` checks every window on a plain capacitor, where each must read the capacitor itself.

The study reuses the 320 pairs of each corner, driven by the driver waveform. For each pair and each net edge the driver runs alone into its middle load plus the receiver pin's capacitance by each definition, and its delay and output slew are compared with the pair's.

.. list-table:: Driver delay and slew error (%) with a lumped receiver, ``python -m heskew.study capacitance --shape decks/driver.toml``
   :header-rows: 1

   * - Definition
     - 1.8 V delay, mean absolute (extremes)
     - 1.8 V slew
     - 1.2 V delay
     - 1.2 V slew
     - 0.9 V delay
     - 0.9 V slew
   * - full, lightest point
     - 1.39 (-2.5 to 11.2)
     - 1.71
     - 1.62 (-1.1 to 10.0)
     - 3.23
     - 2.30 (-0.5 to 12.6)
     - 4.42
   * - full, middle point
     - 1.39 (-2.5 to 11.2)
     - 1.70
     - 1.62 (-1.1 to 10.0)
     - 3.23
     - 2.30 (-0.4 to 12.6)
     - 4.42
   * - half, lightest point
     - 1.77 (-16.6 to 0.7)
     - 4.99
     - 1.42 (-15.2 to 0.7)
     - 3.09
     - 1.20 (-13.6 to 0.5)
     - 3.10
   * - half, middle point
     - 0.32 (-4.3 to 1.9)
     - 2.57
     - 0.17 (-2.1 to 2.0)
     - 1.61
     - 0.16 (-1.6 to 1.6)
     - 2.51
   * - span, middle point
     - 1.18 (-1.9 to 6.8)
     - 0.73
     - 0.36 (-3.3 to 2.0)
     - 1.38
     - 0.89 (-5.1 to 0.3)
     - 2.50
   * - output, middle point
     - 0.83 (-2.2 to 5.6)
     - 1.32
     - 0.84 (-1.1 to 4.6)
     - 2.23
     - 1.30 (-0.5 to 5.3)
     - 3.44

On a single driver the half window at the middle point does best for delay, within 0.2 to 0.3% on average at every corner, and the output window comes second. The half window leaves the slew short where the receiver's own output moves late in a slow edge, though. On chain8_a at 0.9 V, with the half window, OpenSTA's slew on the nets that nand3_2 drives into inv_8 was 14% short and on inv_8's falling outputs 20 to 40% short (``doc/probes/path_slews.py`` on that Liberty), since inv_8 draws its Miller charge in the upper half of a slow rising input. So we judged the middle-point windows on the probe paths below as well, recharacterising only the capacitance each time (``doc/probes/capacitance_windows.py``).

.. list-table:: OpenSTA against the transistor-level probe paths (%) by capacitance window, at the middle point, from ``doc/probes/capacitance_windows.py``
   :header-rows: 1

   * - Window
     - 1.8 V largest (mean absolute)
     - 1.2 V largest (mean absolute)
     - 0.9 V largest (mean absolute)
     - Timed paths past 3%, of 54
   * - full
     - 4.97 (2.53)
     - 4.33 (2.64)
     - 4.89 (3.59)
     - 26
   * - half
     - 3.59 (1.63)
     - 3.81 (1.77)
     - 4.11 (1.21)
     - 8
   * - span
     - 5.51 (2.56)
     - 4.11 (1.79)
     - 5.47 (2.05)
     - 11
   * - output
     - 4.57 (1.30)
     - 3.25 (0.83)
     - 2.91 (1.41)
     - 2

The output window brings the chained stages closest, so it is the definition, and ``heskew/nominal.py`` measures it at the geometric middle of each cell's grid. It lies between 14% under and 4% over the full-swing charge across all eight cells (the largest ratio is 1.22, mux2i_1 A1 falling at 1.8 V), inside the factor of 1.35 that signoff's rough capacitance comparison allows. The full-swing charge hardly depends on the point, while every window at the lightest point misses the receiver's Miller charge. A single capacitance can't give both the delay and the slew of a slow edge. Liberty's CCS receiver model splits it into two, and we have not tried it.

Probe paths
-----------

Eighteen paths in ``tests/cases/paths/`` hold the tables and capacitances to transistor-level paths. Nine are chains of inv_8 and nand3_2, three each of 4, 8 and 16 stages. The other nine mix all six cells of the specification, again three of each length. Every 8- and 16-stage mixed path holds all six cells, and the three 4-stage ones cover them between them. A description gives the input slew and, per stage, the cell, related pin, output pin, side-input levels and extra load on the output net. Side inputs sit at sensitising levels, so xnor2_1, mux2i_1 and fa_1 run in both senses along the paths, and fa_1 drives both from its carry and its sum. The nets carry 1 fF to 240 fF besides the next pin, up to the top of each cell's smallest load grid, which for a21oi_1, mux2i_1 and xnor2_1 at 0.9 V is 15 fF, and the input slews run from 0.02 to 1 ns. ``tests/test_paths.py`` holds every net within the committed grids at every corner.

``heskew/sta.py`` writes the Verilog with tied side inputs, an SDC with a virtual clock, the input slew and the net loads, and the Tcl of ``sta/path.tcl``, and reads ``report_checks`` for a rising and a falling input. ``heskew/chain.py`` runs the same path in ngspice on the tt section, driven by the driver waveform at the same slew, with a window sized from OpenSTA's arrival. The Verilog leaves the other output of an fa_1 stage unconnected, and OpenSTA looks the stage up in tables whose decks load both outputs alike. So the transistor-level deck puts a capacitor on that output equal to the timed output's load, the extra load and the next stage's pin. One capacitor serves both edges, so it takes the pin's ``capacitance`` attribute, the mean of the rise and fall figures that OpenSTA picks between.

OpenSTA's delay calculator merges into a net the output slew of every arc into its driver, even of an arc whose ``when`` is false under the tied side inputs and which its constant propagation has disabled. On xnor2_1 from B with A tied high it took the 4.31 ns rising slew of the arc with A low, against 1.74 ns for the arc that holds, at 0.9 V. The nand3_2 after it came out 67% slow, and mixed8_c 15.1% over ngspice. So ``sta/path.tcl`` disables as a constraint every edge that constant propagation has already disabled, which the delay calculator honours. Designs that tie side inputs of cells with ``when`` arcs meet the same pessimism in OpenSTA, whatever the library.

``make paths`` (``heskew paths``) compares the two at every corner and fails when any timed path misses by more than 10%, the specification's bound. The specification aims at 3%, so that the calculator's 5% bound on its path mean keeps room for its statistical terms.

.. list-table:: OpenSTA against the transistor-level path (%), 36 timed paths a corner, on ``lib/``
   :header-rows: 1

   * - Corner
     - Chains, largest
     - Mixed, largest with merged slews
     - Mixed, largest
     - All, mean absolute
     - All, median
     - All, past 3%
   * - tt_025C_1v80
     - +4.55
     - +4.17
     - +1.56
     - 1.01
     - +0.83
     - 1
   * - tt_025C_1v20
     - +3.26
     - +8.05
     - +1.89
     - 0.80
     - +0.64
     - 1
   * - tt_025C_0v90
     - +2.90
     - +15.09
     - +3.71
     - 1.54
     - +1.51
     - 2

The figures come from ``heskew paths --liberty lib``. The column with merged slews is the mixed paths on the Liberty of the first full run, before the last pass over each grid, with ``sta/path.tcl`` as it was before the disabled edges. Every path is within the 10% gate at every corner. The 3% aim is missed on chain4_b with a rising input (+4.55% at 1.8 V and +3.26% at 1.2 V) and at 0.9 V on mixed16_c and mixed4_a with a falling input (+3.71% and +3.13%). Loading fa_1's other output in the path decks made every mixed path with an fa_1 stage faster in ngspice, so OpenSTA's error moved up by as much as 0.84 points (mixed8_a falling at 0.9 V, -1.33% to -0.50%), and the chains did not move. With it open the figures were 1.00, 0.79 and 1.52 mean absolute, and the largest mixed errors +1.56, +1.87 and +3.69%. chain4_b has one of the two slowest inputs (1 ns) and a nand3_2 net near the top of its grid. Single stages still miss by up to 29% (chain16_c rising at 0.9 V), and their errors mostly cancel along a path. We have not split the stage errors into the waveform and capacitance parts.

Before the driver waveform and the output-window capacitance, with the Liberty of commit 83e2e55 and a straight-ramp input, the nine chains missed by up to -2.74%, -7.46% and -8.48% at 1.8, 1.2 and 0.9 V.

Simulation engine
-----------------

ngspice 45 runs as a shared library through ctypes, one library load a worker process. Each worker has its own run folder under ``build/run``, runs with one thread, is recycled after 40 decks and is sized into the pool by the cores that the process may run on and by free memory at 0.9 MB a transistor. A deck that crashes its worker runs once more in a fresh one, and a second crash fails it. The engine fails a deck on any warning or error line, on any line it does not know, and on any measurement line it cannot parse.

Decks read a model subset that ``heskew/kit.py`` derives at run time from the combined library's ``tt`` or ``tt_mm`` section. It keeps every top-level ``.param`` and ``.option`` and the subcircuits of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt. The ``.option scale=1.0u`` lines must stay, since the cell netlists give sizes in that scale. ``tests/test_models.py`` runs inv_8 and nand3_2 at every corner on the subset and on the full section, nominal and under ``.options seed=5``, and requires identical figures.

Results are cached under ``build/cache`` by the SHA-256 of the deck text, the ngspice version and the size and time of every file that the deck reaches. The key follows ``.include`` lines and, for ``.lib FILE SECTION``, only that section, so with ``--models full`` it covers the 119 files of the tt section.

Every deck runs under ``stop after 50000``, a count of timepoints as ngspice counts its output rows. The most that any of our decks needed was 2,014, on a test deck of ``tests/test_ngspice.py``, and 1,675 among the nominal, sizing, path and study decks, so the limit is 25 times the larger. A deck that meets it fails with the count, and the engine runs a tiny deck after it to take the pause request that ngspice would otherwise carry into the next deck of the worker.

Load time
~~~~~~~~~

``doc/probes/load_curve.py`` loads decks of inv_8 instances through the runner, one fresh worker a deck, and reads the load time and resident memory that the engine reports.

.. list-table:: Load time and memory by deck size, from ``doc/probes/load_curve.py``
   :header-rows: 1

   * - Models
     - Transistors
     - Load (s)
     - Per transistor (ms)
     - Resident (MB)
   * - subset
     - 80
     - 0.53
     - 6.65
     - 91
   * - subset
     - 160
     - 0.87
     - 5.42
     - 142
   * - subset
     - 400
     - 1.65
     - 4.12
     - 297
   * - subset
     - 800
     - 2.99
     - 3.73
     - 545
   * - subset
     - 1600
     - 6.20
     - 3.88
     - 1051
   * - subset
     - 3200
     - 17.01
     - 5.32
     - 2065
   * - full
     - 80
     - 10.48
     - 131.0
     - 102
   * - full
     - 400
     - 10.28
     - 25.7
     - 307

Memory grows by about 0.63 MB a transistor. With the subset the load costs about 0.2 s plus 3.5 ms a transistor up to 1,600 transistors and grows faster beyond. A cap of 800 would save about a tenth of the load time and double the memory of each worker, so we keep 400.

Mapping
-------

``abc -liberty`` needs a buffer and at least three cell functions. On a copy of the kit's own tt library cut down to the six cells it stopped with "ABC failed", and it mapped once nand2_1 and buf_1 were added, so both are characterised like the others. ``heskew/mapping.py`` first names a missing buffer, since ABC's own message does not. Then Yosys synthesises the 4-bit adder with a mux and an xnor stage of ``tests/cases/mapping/adder.v``, maps it with ``abc -liberty`` on the written file, writes the netlist, and proves it equal to the RTL with a miter and ``sat -prove-asserts``, reading the cells' functions from the same file. The check fails on any Yosys warning or error, a cell outside the library, an empty netlist, a log that stops early or a proof that does not pass. Two departures from Yosys's defaults keep the log free of warnings. We run ABC's own mapping script without ``scorr`` and ``dretime``, which warn on a design without flops, and we keep fa_1 from ABC with ``-dont_use``, since ABC warns on any cell with two outputs. Yosys's shared library cache is turned off so that each run reads its own file.

.. list-table:: Cells that ABC chose for ``adder.v`` on ``lib/``, from ``python -m heskew.mapping lib/heskew__*.lib``
   :header-rows: 1

   * - Corner
     - a21oi_1
     - inv_8
     - mux2i_1
     - nand2_1
     - nand3_2
     - xnor2_1
     - Proof
   * - tt_025C_1v80
     - 7
     - 13
     - 4
     - 6
     - 1
     - 6
     - passed
   * - tt_025C_1v20
     - 7
     - 13
     - 4
     - 6
     - 1
     - 6
     - passed
   * - tt_025C_0v90
     - 7
     - 13
     - 4
     - 6
     - 1
     - 6
     - passed

ABC chose no buf_1 and no fa_1, though it needed the buffer to run. ``tests/test_mapping.py`` maps the committed libraries and a hand-written library of our own numbers with an inverter, nand2_1 and buf_1. A copy of it without buf_1 fails with the message that names the buffer, and so do garbled and missing files, a netlist edited to use a cell outside the library and one with an inverter turned into a buffer, which fails the proof.

Sign-off figures
----------------

These come from ``signoff run signoff/heskew.toml`` on the Liberty files of ``lib/``, which ``make check`` writes again byte for byte, with the driver waveform in both our decks and signoff's and the output-window pin capacitance. Its verdict was SIGNOFF PASS, with all eight cells passing logic, liberty and arcs at all three corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - median error against the kit's tt_025C_1v80 tables
     - 9.4% (limit 25% for plain netlists)
   * - largest error at a grid point, delay or slew
     - 2.9% (xnor2_1 B falling delay with A high at 0.9 V, 42 ps)
   * - largest error between grid points
     - 3.4% (nand2_1 A falling delay at 1.8 V, 0.85 ps)
   * - arcs items passed
     - 1,014 of 1,014, 960 of them delay and slew tables at a grid point and between points
   * - pin capacitance against signoff's charge over swing
     - passed for all 54 pins and corners

The kit ships no tt tables at 1.2 or 0.9 V, so the sign-off compares only tt_025C_1v80 with the kit. With inv_8 and nand3_2 alone the median was 7.7%, and 8.3% before the driver waveform.

signoff writes every compared entry to ``models/reference.tt_025C_1v80.csv`` under ``build/signoff/heskew``. From that file of the same run, by cell:

.. list-table:: Our tables against the kit's at tt_025C_1v80 (%), medians over every entry
   :header-rows: 1

   * - Cell
     - Absolute error
     - Delay, signed
     - Slew, signed
   * - inv_8
     - 6.8
     - -4.4
     - -7.1
   * - nand3_2
     - 7.9
     - -2.5
     - -6.1
   * - a21oi_1
     - 6.7
     - -4.1
     - -4.9
   * - xnor2_1
     - 9.3
     - -10.9
     - -7.1
   * - mux2i_1
     - 7.5
     - -7.2
     - -2.7
   * - fa_1
     - 19.4
     - -22.8
     - -15.2
   * - nand2_1
     - 7.8
     - +5.7
     - +4.1
   * - buf_1
     - 11.4
     - -5.4
     - -5.6

All cells but nand2_1 come out faster than the kit. We simulate the kit's schematic netlists without layout parasitics, which is signoff's plain case, so a cell with long internal wiring such as fa_1 should come out fastest. We have not checked that this accounts for fa_1's 23%.

Monte Carlo tables
------------------

A sample is one draw of the kit's mismatch. Monte Carlo decks read the run-time subset of the ``tt_mm`` section, where ngspice draws every transistor's mismatch while it parses the deck, so each DUT instance carries its own draw. A deck holds a block of up to 20 samples of one arc state at one table point, each DUT with the driver waveform (at 0.9 V, above the active driver's floor on the output edges that ``coupled.TABLE_MODELS`` names, behind the quiet buf_1 of the section on stage sigma under real input edges), side inputs and loads of the nominal decks. Its seed is the first eight bytes of the SHA-256 of the cell, the corner, the deck's part (its purpose, arc state, slew and load) and the index of its first sample, written into the deck as ``.options seed=N``. Any deck can therefore be run alone and gives the same figures. Held-out runs have a purpose of their own and so draw other seeds.

``heskew montecarlo --run NAME`` runs 200 samples at every slew of the committed grid and at five of its loads. Three are those of the first plan, both ends and the one nearest the geometric middle, and in each of their two intervals we add the inner grid load nearest its geometric middle. It goes arc state by arc state and writes the moments and fits files after each state, so a run that stops keeps what it finished and a later run takes up the states that ``moments/`` does not hold. A state with rows that lacks some points of the subset runs only those, with the seeds that they would have had in its first run, and keeps its raw rows in the moments file without tables until they are in. Samples stay in ``build/montecarlo``.

Runs before 2026-12-21-f took the first three loads alone. Three loads did not follow the output slew's valley between them (the output-slew section below), so run 2026-12-21-f added the other two to every committed state of seven cells at the three corners. fa_1's eight states with tables have not had theirs, and fa_1 stands on the pending list without tables until its run on the chosen driver model.

Our first run took seven slews, the ends and the five nearest a geometric spread. Its fits missed the held-out sigma at 1.8 V by up to 21% (inv_8 rising at 1.075 ns and 0.5 fF), where the sigma of light loads climbs by a factor of 70 over the slew range. Every grid slew gives the fits the points that they need there, and at 0.05 to 0.09 core-seconds a sample it costs little.

Windows and reruns
~~~~~~~~~~~~~~~~~~

Each edge of a Monte Carlo deck is followed by twice the settling time that the committed nominal tables give at its point. The print step, which ngspice also takes as its largest step, stays that of this first window. A block where a sample needs more time, or where a sample did not cross, runs again whole with only its second edge and stop time moved, at 1.25 times the longest need, or four times the window when a crossing was missing. Every DUT keeps its place and so its draw. A second miss fails the point, keeps the arc state out of the tables and must stand on the pending list by name.

In run 2026-12-20-b none of the 3,840 blocks of inv_8 and nand3_2 needed a rerun. The longest need of any sample was 1.58 times its nominal settling time (nand3_2 B falling at 0.9 V, 0.18 ns and 6.3 fF). ``tests/test_montecarlo.py`` reruns a 20-sample inv_8 deck at 0.9 V with a window three times longer. Every first-edge delay came out bit for bit the same and the second-edge delays moved by at most 0.019%.

The nominal figures of a point come from its first block's final deck, run again with the kit's mismatch switch ``MC_MM_SWITCH`` at 0, so they share the settings and windows of the samples. A test runs such a deck and the same deck on the ``tt`` section, and requires every DUT to agree and both to agree within one part in a billion.

Moments
~~~~~~~

For each arc state, output edge and point we keep the nominal delay and slew, the mean, standard deviation (n - 1) and adjusted Fisher-Pearson skewness of delay and of output slew, the mean-shift (nominal less mean, as the lead document defines it), the covariance of delay and output slew, the joint third central moments E[dD dD dS] and E[dD dS dS], the sample count and the count of failed samples, which is zero in every committed row. We also keep their standardised forms, which span far less than the raw joint moments over a grid: the correlation of delay and output slew, and the co-skewness figures E[dD dD dS] / (s_D^2 s_S) and E[dD dS dS] / (s_D s_S^2), with s the n - 1 standard deviation. Bootstrap standard errors of mean, sigma, skewness, correlation and co-skewness come from 1,000 resamples with a fixed seed, and delay and slew share each resample. ``tests/test_hand_check.py`` recomputes one point of inv_8 at 0.9 V (1.65 ns, 11.1 fF) from its 200 committed samples with scipy and numpy, and agrees with the moments file to the nine digits that it keeps.

``heskew montecarlo-rederive`` computes every committed state's raw rows again from its samples and requires each figure already in the file to come out the same. The samples of inv_8 and nand3_2 were no longer in ``build/`` after run 2026-12-20-b, so it ran their decks again, and every figure of the twelve states agreed to the nine digits of the file. That gave the standardised figures to the states of runs 2026-12-20-b and 2026-12-20-e.

Fits
~~~~

Per arc state and output edge we fit the delay's sigma, skewness and relative mean-shift over slew and load, with every Monte Carlo point weighted equally. Runs before 2026-12-21-a fitted the output slew's figures the same way, and the next section tells why they no longer are. A fit weighted by each point's own bootstrap error took skewness 0.10 low at a true 0.9 in our synthetic test, against 0.04 low with equal weights. The mean-shift is taken relative to abs(nominal delay) + nominal output slew for delay and to the nominal slew for slew, because at 1.8 V the delay of slow inputs into light loads crosses zero (31 negative entries in the committed Liberty file). Sigma forms are fitted in ln sigma, the others by ordinary least squares. The fits are evaluated at every point of the nominal grid. The fitted mean is the nominal table less the fitted mean-shift.

The sigma forms build a variance from a load term and a slew term. quadrature-power-tilt is sigma^2 = (a + b C + m s)^2 + ((k + q C) (s / 1 ns)^(p + r ln(C / 1 fF)))^2. Its load term follows the drive through the load, and its slew term the threshold shift seen through a finite input ramp, growing with load and bending with it. quadrature-power-scale, the chosen form since the refit after run 2026-12-21-g, drops q and multiplies the ramp by (C / 1 fF)^u instead, with u between -1 and 1, so that the slow-input term can fall with load as well as grow. The smaller forms drop q, r, p or m. Skewness and relative mean-shift take polynomials in x = ln(s / 1 ns) and y = ln(C / 1 fF), from a constant to a full cubic.

A fit passes its residual check when the sum of its squared residuals over the bootstrap errors is within a scaled chi-square at a level of 0.01 over the 1,440 fits of the planned library (40 arc states, two edges, six figures, three corners). Only the three delay figures are fitted now, and we keep that family, so that no delay fit's level eases. The scaling matters. At 200 samples the bootstrap errors of skewed samples run low, so a correct fit's statistic runs 1.3 to 2.4 times its degrees of freedom. ``doc/probes/residual_calibration.py`` (seed 61, 4,000 trials at sample skewness 1.5) gives the inflation and dispersion of each figure, and we match the scaled chi-square to both. Samples with heavier tails than skewness 1.5 are not covered, and one slew point of nand3_2 at 0.9 V had a sample skewness of 4.7.

Each figure takes the form with the fewest residual misses over every arc state, and among those the least Akaike criterion, the sum of the scaled statistics plus twice the coefficients of every fit. We first took the smallest form that passes. That passed quadrature-ramp for delay sigma, which missed the held-out sigma of nand3_2 at 1.8 V by 11%. Its residuals had shown the miss, three and four errors at single points, but the check, set for 1,440 fits, passes such a fit. Akaike's criterion weighs those residuals. On exact-quadrature synthetic data it took a larger form than the truth on both of our test seeds, which costs the fitted sigma some spread. ``make check`` runs the study below again on the committed moments and fails when ``heskew/tables.py`` holds other forms than it chooses.

.. list-table:: Form study on run 2026-12-20-b, 24 datasets a figure (inv_8 and nand3_2, two edges, three corners)
   :header-rows: 1

   * - Figure
     - Chosen form
     - Coefficients
     - Within the limit
     - Statistic over freedom, median and largest
   * - delay sigma
     - quadrature-power-tilt
     - 7
     - 24
     - 1.27, 2.58
   * - delay skewness
     - plane
     - 3
     - 24
     - 1.34, 1.86
   * - delay mean-shift
     - quadratic
     - 6
     - 24
     - 1.17, 4.56
   * - slew sigma
     - quadrature-power-tilt
     - 7
     - 11
     - 5.91, 116.2
   * - slew skewness
     - constant
     - 1
     - 24
     - 2.03, 6.39
   * - slew mean-shift
     - quadratic
     - 6
     - 19
     - 3.00, 35.4

With the three cells of run 2026-12-20-e the study holds 114 datasets a figure, and it chooses two other delay forms. Quadrature-power-load, tilt and power-cross all pass every delay sigma dataset, and Akaike's criterion now takes power-load, one coefficient fewer than tilt. A constant skewness passed the 54 datasets of the first corner but misses two fall datasets at 0.9 V (a21oi_1 B1 with A1 low and A2 high, and mux2i_1 S with A0 low and A1 high), so the plane comes back. We refitted every state of both runs with these forms. The choice is made on the residuals alone and never saw a held-out run, and it costs nand3_2 its fitted figures at 1.8 V, below.

.. list-table:: Form study on runs 2026-12-20-b and 2026-12-20-e, 114 datasets a figure (five cells, two edges, three corners)
   :header-rows: 1

   * - Figure
     - Chosen form
     - Coefficients
     - Within the limit
     - Statistic over freedom, median and largest
   * - delay sigma
     - quadrature-power-load
     - 6
     - 114
     - 1.25, 3.02
   * - delay skewness
     - plane
     - 3
     - 114
     - 1.34, 6.99
   * - delay mean-shift
     - quadratic
     - 6
     - 114
     - 1.11, 4.56
   * - slew sigma
     - quadrature-power-tilt
     - 7
     - 65
     - 3.86, 116.2
   * - slew skewness
     - constant
     - 1
     - 102
     - 2.36, 17.5
   * - slew mean-shift
     - quadratic
     - 6
     - 99
     - 1.93, 35.4

With the states of run 2026-12-21-a the study holds 148 delay datasets a figure (seven cells, and seven fa_1 states at 0.9 V and one at 1.8 V). Quadrature-power-load stays for delay sigma, passing all 148 at a median of 1.34 times its freedom, and the quadratic stays for the mean-shift. Five fa_1 states miss the plane on their rising delay skewness at 0.9 V, where the skewness bends across the grid, and the quadratic misses four of them (statistic 185 to 377 on 18 degrees of freedom) against the plane's five. The quadratic therefore takes the skewness. Those four states stand as ``heskew-fit`` rows and leave out their fitted delay figures, and their slew figures stay. The held-out probe's trials fitted the plane, which the gate does not read.

A form that our fitting can't converge on a dataset now misses there with an infinite statistic. Quadrature-cross did not converge on the rising slew sigma of a21oi_1 A1 at 0.9 V, and before this change that stopped the whole study.

With the two added loads the study holds 132 datasets a figure over the seven cells, since fa_1's states wait for theirs. It now takes quadrature-power-tilt for delay sigma, which passes all 132 while power-load misses inv_8 falling at 1.8 V, and the plane for delay skewness, which misses buf_1 falling at 0.9 V as the quadratic does. The quadratic mean-shift misses inv_8 rising at 1.8 V. The slew figures take the forms of the next section.

.. list-table:: Form study on five Monte Carlo loads, runs 2026-12-21-e and 2026-12-21-f, 132 datasets a figure (seven cells, two edges, three corners)
   :header-rows: 1

   * - Figure
     - Chosen form
     - Coefficients
     - Within the limit
     - Statistic over freedom, median and largest
   * - delay sigma
     - quadrature-power-tilt
     - 7
     - 132
     - 1.31, 2.99
   * - delay skewness
     - plane
     - 3
     - 131
     - 1.37, 8.77
   * - delay mean-shift
     - quadratic
     - 6
     - 131
     - 1.13, 4.17
   * - slew sigma
     - signed-cubic-load
     - 18
     - 103
     - 1.86, infinite where refused
   * - slew skewness
     - ratio-cubic
     - 8
     - 117
     - 2.06, 19.2
   * - slew mean-shift
     - ratio-cubic
     - 8
     - 109
     - 1.95, 73.7

Under these forms the second slew points of inv_8, nand3_2 and mux2i_1 at 1.8 V missed on delay sigma (held-out results below). At light load and slow input the threshold shift reaches the output undamped, and inv_8's rising sigma at 1.5 ns falls by a fifth from 0.5 to 14 fF, while tilt's ramp can only grow with load. Its tilt bends the power, which moves nothing near 1 ns. So we added two candidates, quadrature-power-scale for sigma and a full cubic polynomial, and refitted every committed state with ``heskew montecarlo-refit``. On the same 132 datasets the study takes quadrature-power-scale for delay sigma, at a median of 1.22 times its freedom against tilt's 1.31 and an Akaike sum of 7,142 against 7,735, and the cubic for delay mean-shift, the only form that passes all 132. The quadratic misses inv_8 rising at 1.8 V there (246 on 59). The skewness keeps the plane, since every form misses buf_1 falling at 0.9 V. We added the candidates after those slew points had shown the misses, so the points no longer judge the new forms unseen. The ramp points of the held-out section were planned for that.

fa_1's first two states of run 2026-12-22-b bring the study to 136 datasets a figure, and they move the delay skewness back to the quadratic. The plane misses three (buf_1 falling at 0.9 V and both fa_1 states rising), and the quadratic and the cubic miss two, since they pass A-COUT-B0CIN1 rising. On the ranking of fewest misses first the quadratic wins, with an Akaike sum of 5,468 against the cubic's 6,147 (the plane's is 4,980). We refitted every committed state with it by ``heskew montecarlo-refit``. The choice now turns on one heavy-tailed dataset of fa_1, and the other sixteen fa_1 states may move it again when they come in.

The sixteen fa_1 states of runs 2026-12-22-b and 2026-12-22-d bring the study to 164 datasets a figure, and the delay skewness moves to the cubic, which passes 159 against the quadratic's 158 (the plane's 155). The two states that tipped it came last, A-SUM-B0CIN1 and A-SUM-B1CIN1, and A-SUM-B1CIN1 rising passes with the cubic and misses with the quadratic (305.4 on 34). We refitted every committed state at every corner with the cubic. The listed states stay as they were except A-SUM-B1CIN1, which now passes, and the statistics of the listed delay skewness misses changed with the form.

.. list-table:: Form study of the refit, runs 2026-12-21-e and 2026-12-21-f, 132 datasets a figure (seven cells, two edges, three corners)
   :header-rows: 1

   * - Figure
     - Chosen form
     - Coefficients
     - Within the limit
     - Statistic over freedom, median and largest
   * - delay sigma
     - quadrature-power-scale
     - 7
     - 132
     - 1.22, 2.94
   * - delay skewness
     - plane
     - 3
     - 131
     - 1.37, 8.77
   * - delay mean-shift
     - cubic
     - 10
     - 132
     - 1.10, 2.44
   * - slew sigma
     - signed-cubic-load
     - 18
     - 106
     - 1.85, infinite where refused
   * - slew skewness
     - ratio-cubic
     - 8
     - 117
     - 2.06, 19.2
   * - slew mean-shift
     - ratio-cubic
     - 8
     - 109
     - 1.95, 73.6

Since run 2026-12-21-f the output slew's figures are fitted too, in coordinates of their own, as the next section describes.

Output-slew figures
~~~~~~~~~~~~~~~~~~~

The calculator looks each stage up at the previous stage's mean output slew and carries the slew's variance, its correlation with the delay and the joint third moments, so every arc state needs these at every grid point. Our forms did not follow the output slew. With quadrature-power-tilt, the best of eight sigma forms, 65 of the 114 slew sigma datasets of runs 2026-12-20-b and 2026-12-20-e passed their residual check, and inv_8 falling at 1.8 V missed by 116 times its freedom. Light-load slew sigma dips and climbs again along slew, and at 0.9 V it has a dip and a hump at every load. For a21oi_1 A1 falling at 0.9 V and 0.5 fF it runs 30, 31, 33, 26, 23, 38, 41, 33 and 28 ps over the nine slews, with errors of 5 to 14%. The correlation of delay and slew does the same. For inv_8 falling at 0.9 V and 0.5 fF it goes from 0.87 at 1.65 ns to -0.62 at 3.31 ns.

Slew study
^^^^^^^^^^

To find what makes the misses, ``python -m heskew.slew_study`` takes at each corner the three points of largest standardised residual of the slew sigma fit and the three of the slew mean-shift fit, over every committed state, and runs their 200 samples again with the same seeds and windows at reltol=1e-5. The mean-shift takes a nominal run at the same settings. It writes ``moments/slew_study.csv``. Of 18 points, 16 came from the build folder's samples or their cache, and the reference runs took about 900 core-seconds where the cache held nothing. The paired spread is the standard deviation, over the 200 samples, of each sample's slew at reltol=1e-5 less its committed slew.

.. list-table:: Slew study, the worst slew points again at reltol=1e-5 (moments/slew_study.csv, runs 2026-12-20-b and 2026-12-20-e)
   :header-rows: 1

   * - Corner
     - Cell, state, edge
     - Slew, load
     - Residual
     - Sigma, ps, committed and reference
     - Mean-shift, ps, committed and reference
     - Paired spread, ps
   * - 1.8 V
     - inv_8 A-Y fall
     - 1.5 ns, 0.5 fF
     - sigma +34.4
     - 0.4014 +- 0.024, 0.4008
     - -0.827 +- 0.029, -0.878
     - 0.0412
   * - 1.8 V
     - inv_8 A-Y fall
     - 1.08 ns, 0.5 fF
     - sigma +30.0
     - 0.348 +- 0.018, 0.3497
     - -0.594 +- 0.024, -0.69
     - 0.0339
   * - 1.8 V
     - inv_8 A-Y fall
     - 863 ps, 0.5 fF
     - sigma +25.0
     - 0.2893 +- 0.016, 0.2915
     - -0.472 +- 0.022, -0.527
     - 0.0294
   * - 1.8 V
     - inv_8 A-Y rise
     - 122 ps, 14 fF
     - mean-shift +17.8
     - 0.1003 +- 0.0046, 0.09679
     - -0.0271 +- 0.0069, 0.0123
     - 0.034
   * - 1.8 V
     - inv_8 A-Y rise
     - 87.8 ps, 0.5 fF
     - mean-shift +9.4
     - 0.03528 +- 0.0017, 0.03029
     - -0.0083 +- 0.0026, 0.00103
     - 0.0159
   * - 1.8 V
     - inv_8 A-Y fall
     - 1.5 ns, 393 fF
     - mean-shift -9.1
     - 1.26 +- 0.073, 1.339
     - 0.114 +- 0.087, -0.917
     - 0.32
   * - 1.2 V
     - a21oi_1 B1-Y-A10A20 fall
     - 2.74 ns, 0.5 fF
     - sigma +15.0
     - 1.211 +- 0.1, 1.211
     - 3.27 +- 0.085, 0.882
     - 0.243
   * - 1.2 V
     - a21oi_1 B1-Y-A11A20 fall
     - 543 ps, 0.5 fF
     - sigma -11.9
     - 5.097 +- 0.24, 5.114
     - 1.04 +- 0.36, 0.803
     - 0.0708
   * - 1.2 V
     - inv_8 A-Y rise
     - 4 ns, 0.5 fF
     - sigma +10.5
     - 0.8979 +- 0.047, 0.7134
     - -0.648 +- 0.065, -1.64
     - 0.512
   * - 1.2 V
     - a21oi_1 A2-Y-A11B10 fall
     - 4 ns, 4.8 fF
     - mean-shift -18.7
     - 1.609 +- 0.14, 1.634
     - 1.22 +- 0.11, -0.226
     - 0.125
   * - 1.2 V
     - xnor2_1 A-Y-B0 fall
     - 4 ns, 4.79 fF
     - mean-shift -16.0
     - 1.508 +- 0.12, 1.522
     - 0.944 +- 0.11, -0.313
     - 0.105
   * - 1.2 V
     - mux2i_1 A0-Y-A11S0 fall
     - 4 ns, 4.77 fF
     - mean-shift +12.7
     - 6.327 +- 0.39, 6.393
     - 2.71 +- 0.44, 0.0381
     - 0.609
   * - 0.9 V
     - a21oi_1 B1-Y-A10A20 fall
     - 15 ns, 0.5 fF
     - sigma +14.0
     - 17.06 +- 0.78, 15.7
     - 18 +- 1.2, 0.338
     - 2.02
   * - 0.9 V
     - a21oi_1 B1-Y-A10A21 fall
     - 548 ps, 0.5 fF
     - sigma +8.7
     - 11.64 +- 0.72, 11.72
     - -1.44 +- 0.82, -2.04
     - 0.0886
   * - 0.9 V
     - mux2i_1 A1-Y-A00S1 fall
     - 1.65 ns, 0.5 fF
     - sigma +8.4
     - 24.53 +- 1.3, 24.72
     - -1.62 +- 1.7, -3.23
     - 0.296
   * - 0.9 V
     - a21oi_1 B1-Y-A10A21 fall
     - 15 ns, 0.5 fF
     - mean-shift +16.2
     - 19.09 +- 1.6, 18.12
     - 17.4 +- 1.3, -2.09
     - 1.89
   * - 0.9 V
     - inv_8 A-Y fall
     - 9.99 ns, 11.1 fF
     - mean-shift +11.2
     - 17.62 +- 1.6, 17.46
     - -24.2 +- 1.2, -27.5
     - 1.8
   * - 0.9 V
     - a21oi_1 B1-Y-A10A21 fall
     - 15 ns, 2.77 fF
     - mean-shift +8.2
     - 95.15 +- 12, 96.28
     - -24.8 +- 6.7, -46.9
     - 2.46

The dips and humps are physics. At the seven points where the input slew is not the corner's slowest and the slew sigma is over 0.2 ps, the committed sigma lies within 0.9% of the reference, well inside its bootstrap error of 4.7 to 9.3%. The engine does make part of two things. At the slowest input slews its per-sample slew error, a paired spread of 0.3 to 2.0 ps, moves the sigma: the committed figure is 26% over the reference for inv_8 rising at 1.2 V and 4 ns, 9% and 5% over it for a21oi_1 falling at 0.9 V and 15 ns, and 6% under it for inv_8 falling at 1.8 V, 1.5 ns and 393 fF. Light-load sigmas of 0.1 ps and less come out 4 and 17% high. The engine also makes most of the slew mean-shift's misses. At 14 of the 18 points the reference moves the mean-shift by more than twice its error, by up to 22.1 ps for a21oi_1 B1 falling at 0.9 V, 15 ns and 2.8 fF, and every nominal slew moves by 0.3 to 1.2%. Those moves are about 1% of the nominal slew and so within the engine rule of 1% or 0.1 ps, which was set for delay and slew, not for their spread. Settings that resolve them mean running every state again at reltol=1e-5, at two to three times the cost, and we have not done that. It stands on the pending list as ``heskew-case:slew-engine``.

Raw figures and a load model
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Runs 2026-12-21-a and 2026-12-21-b stood the output-slew figures raw at every Monte Carlo slew, with a load model linear in ln C between the three Monte Carlo loads of the time. Sigma and mean-shift went into it as shares of each point's own nominal slew and came out multiplied by the nominal table's slew. Nothing in it was fitted. It missed the load points of run 2026-12-21-b at 15 of 23 cells and corners, as the held-out section below shows, because the light-load valley of the slew sigma runs diagonally across the slew and load plane, and the raw figures carried 5 to 14% of sampling error into every comparison.

Fitted figures in the ratio of slews
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Since run 2026-12-21-f we fit the output slew's sigma, skewness and mean-shift as we fit the delay's, with every Monte Carlo point weighted equally, the forms chosen by the same study and held by the residual check as it stands. The coordinates are x = ln(input slew / nominal output slew) and y = ln(C / 1 fF), and sigma and mean-shift are shares of each point's own nominal slew. In x the valley hardly moves with load. For inv_8 rising at 1.8 V its light-load sigma dips where the input slew is about four times the output slew at 0.5 fF and about three times at 14 fF, while in ln s the dip moves from 23 ps to 88 ps.

The sigma forms are signed. The share's square is P^2 + Q^2, with P and Q polynomials in x and y. P takes either sign, so the share dips where it crosses zero, as the slow input's part of the output slew's spread cancels the drive's there, and Q keeps the dip above zero. signed-quadratic takes a quadratic P and a plane Q (9 coefficients), signed-cubic and signed-cubic-tilt add x^3 and x^2 y and then x^3 y to P with x^2 in Q (12 and 13), and signed-cubic-load takes every x^i y^j up to x^3 and y^2 in P and a quadratic Q (18). Skewness and mean-shift take polynomials in x and y from a constant to a cubic in x with x^2 y. A fit is read at each grid point at the ratio of its slew to the nominal table's slew there, and its shares are multiplied by that slew. The correlation and both co-skewness figures still stand raw, with the load model between the Monte Carlo loads, since the residual check has no calibration constants for them (``heskew-case:joint-fits``).

A signed fit has local minima. Nine starts scale one linear fit of the share, and six more take the share with its sign turned past a ratio, at six quantiles of the dataset's ratios, which puts P's zero near there. With the first nine alone, signed-cubic converged 10.5% off an exact synthetic dip whose valley passes between two slews, while its residual check passed. Converged signed fits took 14 to 572 evaluations on the committed datasets and those that crawl along a dip went past 20,000, so each start stops at 600. Since the refit, the least-cost start that has not converged by then goes on in up to five rounds of 3,000 evaluations, each from where the last stopped, and we take it where it converges below the best converged start and the points determine its coefficients. Otherwise the best converged start stands, and a fit with none is refused and misses with an infinite statistic. All ten slew sigma fits that had been refused converge this way. Six need one round (a21oi_1 B1-Y-A10A20 and B1-Y-A10A21 rising, buf_1 and nand2_1 A-Y-B1 rising at 1.2 V, mux2i_1 A0-Y-A10S0 and A1-Y-A00S1 falling at 0.9 V), and four need more, all at 1.2 V (inv_8 rising, a21oi_1 B1-Y-A10A20, nand2_1 B-Y-A1 and xnor2_1 A-Y-B0 falling). A round starts the damping afresh, and one run of 15,000 evaluations left inv_8's and xnor2_1's crawling. A refused fit stands in the fits file with empty coefficients.

A signed fit ends with Newton steps on the exact Hessian of its cost. The descent stops on its cost tolerance while a fit in a flat valley still lies up to about 1e-5 from the minimum, and where it stops follows the rounding of each step, which differs between BLAS kernels and SIMD paths. ``make montecarlo`` holds the committed fits within 1e-6 of a refit, so the committed 1.8 V fits failed it on an AMD EPYC host (inv_8 A-Y falling slew sigma, 2.6e-6). Up to six steps follow the descent, each kept only where the Hessian is positive definite and the cost does not rise past rounding. Three steps reach the minimum from either host's end point (nand2_1 A-Y-B1 rising at 1.2 V, 1.2e-5 apart before and 8e-15 after). We refitted every corner with the step, and a refit under OpenBLAS's Nehalem kernel with numpy held to its baseline SIMD lands within 1.5e-8 of it on every committed fit.

Held-out points
~~~~~~~~~~~~~~~

The first arc state of each cell (inv_8 A, nand3_2 A with B and C high, a21oi_1 A1 with A2 high and B1 low, xnor2_1 A with B low, mux2i_1 A0 with A1 low and S low) gets held-out points at every corner, two for inv_8 and nand3_2 and one for the others, as the plan below gives. The first lies in the slew interval between Monte Carlo slews and at the Monte Carlo load where the delay sigma fit misses its raw points by the most bootstrap errors. The second lies where it misses most among the intervals that share no slew with the first. Each sits at its interval's geometric middle, since every grid slew is a Monte Carlo slew, and gets 4,000 samples with its own seeds and a nominal run of its own deck. The gate holds the fitted mean (that nominal less the fitted mean-shift) within 5% or 2 ps of the direct mean and the fitted sigma within 10% of the direct sigma, on both edges. ``make check`` applies it to the committed figures and fails on a miss.

A cell whose held-out points miss at a corner has every fitted figure at that corner left out of the moments file and stands on the pending list as ``heskew-fit:CELL/CORNER/*`` with its measured error. The gate then requires it to miss and its fitted figures to be absent.

A committed run stands wherever the rule would put its point now. The rule places points by the delay sigma fit, so a later choice of form would otherwise move a point and replace its run, and a miss could leave the record that way. Under the forms chosen on run 2026-12-20-e the rule would move six of the twelve committed points, inv_8's second point at 1.8 V, its miss, among them. They keep their runs.

.. list-table:: Held-out points, fitted against direct, rising and falling output, on the forms chosen on run 2026-12-20-e
   :header-rows: 1

   * - Cell
     - Corner
     - Point
     - Run
     - Mean
     - Sigma
     - Skewness, fitted and direct with its 95% interval
   * - inv_8
     - 1.8 V
     - 1, 0.749 ns, 14 fF
     - 2026-12-20-b
     - +0.08%, +0.57%
     - +6.5%, -5.9%
     - 0.10 and 0.04 [-0.02, 0.12], -0.02 and 0.02 [-0.06, 0.09]
   * - inv_8
     - 1.8 V
     - 2, 1.27 ns, 0.5 fF
     - 2026-12-20-b
     - +0.07%, +1.63%
     - -15.0%, +7.5% (missed)
     - 0.08 and 0.04 [-0.03, 0.11], 0.02 and -0.02 [-0.09, 0.06]
   * - nand3_2
     - 1.8 V
     - 1, 0.551 ns, 9.49 fF
     - 2026-12-20-b
     - +0.17%, +0.04%
     - +4.0%, -11.0% (missed)
     - 0.08 and 0.01 [-0.07, 0.09], 0.10 and 0.07 [0.00, 0.15]
   * - nand3_2
     - 1.8 V
     - 2, 1.18 ns, 0.5 fF
     - 2026-12-20-b
     - -0.02%, +2.01%
     - -10.2%, +8.1% (missed)
     - 0.03 and 0.06 [-0.01, 0.13], 0.06 and 0.09 [-0.00, 0.19]
   * - a21oi_1
     - 1.8 V
     - 1, 0.0683 ns, 0.5 fF
     - 2026-12-20-e
     - +0.02%, +0.05%
     - -0.4%, +2.4%
     - 0.15 and 0.11 [0.02, 0.19], 0.14 and 0.14 [0.06, 0.20]
   * - xnor2_1
     - 1.8 V
     - 1, 0.363 ns, 5.65 fF
     - 2026-12-20-e
     - -0.05%, +0.01%
     - -0.9%, -5.3%
     - 0.09 and 0.01 [-0.07, 0.07], 0.08 and 0.01 [-0.07, 0.08]
   * - mux2i_1
     - 1.8 V
     - 1, 0.963 ns, 5.64 fF
     - 2026-12-20-e
     - -0.06%, +0.25%
     - +8.3%, -4.1%
     - 0.05 and -0.08 [-0.14, -0.01], 0.13 and 0.05 [-0.01, 0.12]
   * - inv_8
     - 1.2 V
     - 1, 1.22 ns, 480 fF
     - 2026-12-20-b
     - -0.02%, +0.09%
     - +0.6%, -4.0%
     - 0.02 and 0.03 [-0.04, 0.10], 0.07 and 0.07 [-0.00, 0.14]
   * - inv_8
     - 1.2 V
     - 2, 0.0165 ns, 15.5 fF
     - 2026-12-20-b
     - -0.06%, -0.19%
     - -1.5%, -3.8%
     - 0.13 and 0.10 [0.02, 0.18], 0.20 and 0.14 [0.06, 0.22]
   * - nand3_2
     - 1.2 V
     - 1, 0.0447 ns, 169 fF
     - 2026-12-20-b
     - -0.18%, -0.07%
     - +1.9%, +1.2%
     - 0.21 and 0.15 [0.07, 0.23], 0.38 and 0.29 [0.20, 0.40]
   * - nand3_2
     - 1.2 V
     - 2, 0.74 ns, 169 fF
     - 2026-12-20-b
     - -0.10%, -0.00%
     - +2.9%, -1.0%
     - 0.12 and 0.19 [0.11, 0.26], 0.16 and 0.31 [0.23, 0.40]
   * - a21oi_1
     - 1.2 V
     - 1, 3.31 ns, 0.5 fF
     - 2026-12-20-e
     - -0.02%, +0.10%
     - +7.0%, -0.8%
     - 0.17 and 0.12 [0.05, 0.20], -0.05 and 0.01 [-0.07, 0.08]
   * - xnor2_1
     - 1.2 V
     - 1, 3.31 ns, 4.79 fF
     - 2026-12-20-e
     - +0.11%, +0.36%
     - +0.9%, -1.3%
     - 0.16 and 0.12 [0.04, 0.19], 0.05 and -0.03 [-0.11, 0.04]
   * - mux2i_1
     - 1.2 V
     - 1, 3.31 ns, 45.5 fF
     - 2026-12-20-e
     - +0.13%, -0.26%
     - +8.0%, +0.4%
     - 0.16 and 0.30 [0.22, 0.37], 0.20 and 0.15 [0.07, 0.23]
   * - inv_8
     - 0.9 V
     - 1, 0.257 ns, 0.5 fF
     - 2026-12-20-b
     - -0.07%, -0.12%
     - +1.1%, -2.3%
     - 0.16 and 0.18 [0.11, 0.26], 0.08 and 0.21 [0.13, 0.30]
   * - inv_8
     - 0.9 V
     - 2, 0.776 ns, 11.1 fF
     - 2026-12-20-b
     - -0.06%, -0.20%
     - +1.9%, -4.5%
     - 0.19 and 0.23 [0.15, 0.32], 0.13 and 0.04 [-0.02, 0.10]
   * - nand3_2
     - 0.9 V
     - 1, 12.2 ns, 78.6 fF
     - 2026-12-20-b
     - +0.14%, -0.09%
     - -0.8%, -0.5%
     - 0.39 and 0.52 [0.42, 0.62], 0.30 and 0.25 [0.17, 0.33]
   * - nand3_2
     - 0.9 V
     - 2, 0.0347 ns, 6.27 fF
     - 2026-12-20-b
     - -0.47%, -0.21%
     - -2.3%, -5.6%
     - 0.42 and 0.45 [0.36, 0.54], 0.58 and 0.62 [0.53, 0.72]
   * - a21oi_1
     - 0.9 V
     - 1, 7.05 ns, 0.5 fF
     - 2026-12-20-e
     - -0.10%, +0.51%
     - -5.8%, +2.2%
     - 0.20 and 0.24 [0.16, 0.32], 0.04 and 0.15 [0.07, 0.24]
   * - xnor2_1
     - 0.9 V
     - 1, 0.0347 ns, 2.77 fF
     - 2026-12-20-e
     - +0.95%, +0.57%
     - -0.4%, +5.4%
     - 0.56 and 0.63 [0.51, 0.74], 1.41 and 1.02 [0.89, 1.16]
   * - mux2i_1
     - 0.9 V
     - 1, 0.105 ns, 14.8 fF
     - 2026-12-20-e
     - -0.29%, -0.78%
     - -2.0%, +5.0%
     - 0.65 and 0.42 [0.35, 0.51], 1.32 and 1.12 [0.89, 1.36]

Thirty-nine of the 42 comparisons pass, and the nine new points all pass, the farthest mux2i_1 rising at 1.8 V with a fitted sigma 8.3% over the direct run. inv_8 at 1.8 V misses at its second point, where the fitted sigma of the rising output is 15.0% under the direct run (5.95 against 7.00 ps at 1.27 ns and 0.5 fF). nand3_2 at 1.8 V now misses at both of its points, 11.0% under on the falling output at the first and 10.2% under on the rising output at the second, on the power-load form that the study takes. Under the tilt form it had passed at 0.998 of its allowance. So the fitted figures of both cells at 1.8 V are left out and listed, and no path through them can take fitted figures at that corner. Light loads with slow inputs at 1.8 V are where our sigma forms do worst, as their residuals there show (three and four errors at single points).

The fitted skewness lies outside the direct figure's 95% interval on 13 of the 42 comparisons, where the interval alone would leave about two. The interval holds only the direct run's sampling error, but the farthest misses are larger than a fit's spread would explain, 1.41 against 1.02 [0.89, 1.16] on xnor2_1 falling at 0.9 V and 0.65 against 0.42 [0.35, 0.51] on mux2i_1 rising there. The gate does not hold skewness, and the miss stands on the pending list as ``heskew-case:skewness-fits``.

The first points are not all unseen. The first run (seven slews, quadrature-ramp) missed the sigma at 1.8 V by 13 to 21% on both cells at 1.075 ns and 0.5 fF. The second run (every slew, quadrature-power-load) missed it by 11.2% on inv_8 falling at 0.0152 ns and 0.5 fF and by 11.0% on nand3_2 falling at 0.551 ns and 9.49 fF. We then added the tilt form and chose forms by Akaike's criterion. The rule then moved two of the six first points, inv_8 at 1.8 V and nand3_2 at 1.2 V, which got new runs. The other four stayed where the second run had put them, so their direct figures were seen before the last choice of form, and nand3_2 at 1.8 V, one of them, passed at 0.98 of its allowance. We added the second points after that choice of form. On the forms chosen on run 2026-12-20-e, whose choice no held-out figure entered, nand3_2's first point at 1.8 V misses by 11.0% again, as the second run's power-load fits did.

A correct fit can fail the gate by chance, and with fixed seeds such a failure would stay. ``doc/probes/held_out_false_failure.py`` takes each state's fitted surfaces as the truth, draws 200 gamma samples with the fitted mean, sigma and skewness at every Monte Carlo point and 4,000 at each held-out point, fits with our forms and applies the gate. A refit that our fitting refuses counts as a failure, since it would stop the real run. Over 800 trials a comparison (seed 31, 2,687 s on one core) the 24 comparisons of run 2026-12-20-b, on its forms, fail together with a probability of 0.020 (binomial error 0.005), under the 5% that the design allows. nand3_2's first point at 0.9 V contributes most, 0.009 on the falling output. One of the failures was a refit of inv_8's second point at 0.9 V whose seven coefficients the simulated points did not determine. The probe counts only sampling error, not a form that misses the truth.

The set was planned before any held-out run of the three new cells. ``doc/probes/held_out_false_failure.py --plan --interpolate`` takes the points that the rule will give from the fits of the committed moments, with their nominal figures linear in slew between the grid rows on either side (at the 24 committed points within 0.64% of abs(delay) plus slew and 1.0% of the slew that the runs' own nominal decks gave), and runs the probe's trials on them beside the committed comparisons. Each comparison now draws from a stream of its own, seeded by the seed and its name, so its figure does not change when the set grows. With the forms chosen on run 2026-12-20-e, 800 trials a comparison, seed 31:

.. list-table:: False-failure probability of the held-out set, planned before the runs
   :header-rows: 1

   * - Set
     - Comparisons
     - Probability
   * - committed, inv_8 and nand3_2 with two points
     - 24
     - 0.009 +- 0.003
   * - planned, the three new cells with one point
     - 18
     - 0.025 +- 0.005
   * - planned, the three new cells with their second points too
     - 36
     - 0.082 +- 0.010
   * - committed and one point a new cell
     - 42
     - 0.033 +- 0.006
   * - committed and two points a new cell
     - 60
     - 0.090 +- 0.010

Two points a new cell would put the set past the 5% that the design allows, so the new cells get one, the point that the architecture names, and the set stands at 0.033. The second points that would have cost most lie at 0.5 fF with slow inputs, where our sigma forms are weakest: mux2i_1 falling at 1.39 ns and 1.8 V fails 1.4% of trials alone, a21oi_1 falling at 0.035 ns and 0.9 V 1.8%. The probe ran on 6 cores for 1,283 s. Under the tilt form, before the last form study, the 24 planned comparisons of 0.9 and 1.2 V alone had come to 0.068. The probe counts sampling error only, not a form that misses the truth.

Points between Monte Carlo loads
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The points above all lie at a Monte Carlo load, so they hold nothing between the loads, where most grid points are. Every cell at every corner where its first arc state has tables also gets a load point, which lies off every grid slew and between two Monte Carlo loads. There the gate also holds the mean output slew within 5% or 2 ps and the slew sigma within 10% of the direct run, from the fitted shares read at the ratio of the point's slew to the direct run's own nominal slew and multiplied by that slew. nand2_1 and buf_1 have the load point alone, and fa_1 has none until its tables are run at five loads.

Since run 2026-12-21-g the load point lies halfway in ln C between the second and third of the five Monte Carlo loads, inside the light loads where the output slew's valley runs and with Monte Carlo loads on both sides, and halfway in slew across the grid interval that holds the middle of the slew range in ln s. The rule reads only the grid. We set it in commit 9f2d219, before any run at the new points, and the load points of run 2026-12-21-b, which had been seen when we chose the representation, left ``moments/held_out.csv``. Their figures stand in the table at the end of this section.

Ramp points
^^^^^^^^^^^

Since run 2026-12-21-h every cell at every corner where its held-out state has tables also gets a ramp point, of slow input into light load, where the delay sigma's ramp term leads and where the scaled ramp of the refit below changed the fits. It lies halfway in slew across the grid's second slowest slew interval and halfway in ln C between the first two Monte Carlo loads, off every Monte Carlo point, and the gate holds its delay figures alone. We set the rule in commit 03945d9, before any run at the points. We had planned four placements on the committed fits, and we took the one whose 42 comparisons the plan gave the least chance of a false failure.

.. list-table:: Placements of the ramp point planned on the refit, by the normal approximation
   :header-rows: 1

   * - Slew interval
     - Loads
     - Probability of its 42 comparisons
   * - slowest
     - first and second Monte Carlo loads
     - 0.096
   * - slowest
     - second and third
     - 0.024
   * - second slowest
     - first and second
     - 0.019
   * - second slowest
     - second and third
     - 0.046

In the slowest interval the mean delay of nand2_1 falling and buf_1 rising at 1.8 V comes near zero while their sigma is 31 and 45 ps, so the 2 ps floor of the mean bound would fail correct fits there 5% and 1.3% of the time.

The plan
^^^^^^^^

The probe's trials refit every figure on every draw, and with the signed slew forms on five loads a comparison of 400 trials took 130 to 1,175 seconds on the shared cores, so the whole set would have cost about 14 CPU-hours. ``--approximate`` gives the chance of a false failure from a normal approximation instead. Each fitted figure lies about its truth with the error of its coefficient covariance, scaled by the residual calibration's inflation since the bootstrap errors run low, each direct figure with its own error at 4,000 samples of a gamma of the fitted skewness, and the four checks of a load point and the two of a slew point are taken as independent. It counts neither a fit's bias nor a refused refit. At 1.8 V we ran the trials beside it on 18 comparisons, 400 trials each (seed 31), before we stopped them for the held-out runs. They failed once in 7,200 trials (buf_1 rising at the load point, 1 of 400), where the approximation expects 1.8.

The approximation reads the fits of the tables of runs 2026-12-21-e and 2026-12-21-f on the forms that the study of five loads chooses, and nothing from a held-out run.

.. list-table:: False-failure probability of the held-out set by the normal approximation
   :header-rows: 1

   * - Set
     - Comparisons
     - Probability
   * - 1.8 V, slew points and load points
     - 28
     - 0.011
   * - 1.2 V, slew points and load points
     - 28
     - 0.034
   * - 0.9 V, slew points and load points
     - 28
     - 0.43
   * - whole set
     - 84
     - 0.46

The 0.9 V load points put the set far past the 5% that the design allows. buf_1's falling output alone fails 37% of the time, since its slew sigma at 0.9 V comes from skewed samples and the signed form's 18 coefficients leave the fit a spread that the 10% bound can't absorb, and xnor2_1 and a21oi_1 falling add 1.6% and 1.2%. Among the committed slew points mux2i_1 falling at 0.9 V adds 3.5% and nand3_2 falling there 1.8%. We tried the load point between each pair of neighbours among the first four loads, and one slew interval either side, at 0.9 V on the waveform's tables. The load points' part of the figure came to 0.073 at best, with buf_1 falling past 5% at every placement. The levers left are more Monte Carlo loads or samples at 0.9 V, or a sigma form with fewer coefficients that still passes there, and the case stays on the pending list as ``heskew-case:held-out-false-failure``. We ran the points all the same, and a miss among them stays with its measured error.

1.8 and 1.2 V went first. We fixed the rule before any run, computed those corners' figures and then ran them, and the 0.9 V points ran after the figure above from the waveform's tables (0.21), before the active driver's tables were in.

Results
^^^^^^^

Under the forms of the five-load study, before the refit below, the delay figures hold at every load point, the means within 0.7% and the sigmas within 7.8%. The fitted slew sigma holds at 9 of the 16 cells and corners where the load point could hold it, six of seven at 1.8 V, one of three at 1.2 V and two of six at 0.9 V. It misses inv_8 at 1.8 V (-18.1% rising) and at 0.9 V (-16.8% rising), nand3_2 and mux2i_1 at 1.2 V by 0.2 and 0.5 points past 10%, and a21oi_1, nand2_1 and buf_1 falling at 0.9 V (-11.7%, -12.6% and +31.5%). buf_1's miss is the one the plan gave most chance to. Where our fitting refused the held-out state's slew sigma fit (inv_8, xnor2_1, nand2_1 and buf_1 at 1.2 V, mux2i_1 at 0.9 V) the point holds only the delay, and the cell's slew figures leave the moments file, since nothing holds them between loads there. The mean slew holds everywhere, within 2.2%.

.. list-table:: Load points of run 2026-12-21-g, fitted against direct, rising and falling output
   :header-rows: 1

   * - Cell
     - Corner
     - Point
     - Mean delay
     - Delay sigma
     - Mean slew
     - Slew sigma
   * - inv_8
     - 1.8 V
     - 0.1051 ns, 8.04 fF
     - -0.0%, +0.0%
     - +0.9%, +0.1%
     - -0.1%, +0.1%
     - -18.1% (missed), +13.6% (missed)
   * - nand3_2
     - 1.8 V
     - 0.0878 ns, 4.82 fF
     - +0.0%, +0.1%
     - -3.0%, +2.6%
     - -0.1%, -0.1%
     - +1.5%, +0.7%
   * - a21oi_1
     - 1.8 V
     - 0.1051 ns, 3.21 fF
     - -0.1%, +0.1%
     - -0.3%, +3.3%
     - -0.0%, -0.1%
     - -6.3%, -3.7%
   * - xnor2_1
     - 1.8 V
     - 0.0878 ns, 3.21 fF
     - -0.1%, -0.1%
     - -0.3%, -2.1%
     - +0.0%, -0.2%
     - -5.4%, -9.0%
   * - mux2i_1
     - 1.8 V
     - 0.0878 ns, 3.2 fF
     - -0.0%, -0.3%
     - -2.2%, +0.8%
     - -0.1%, -0.1%
     - +3.6%, +1.2%
   * - nand2_1
     - 1.8 V
     - 0.1051 ns, 4.02 fF
     - +0.1%, -0.4%
     - -1.8%, -1.8%
     - -0.0%, -0.2%
     - +6.2%, +0.5%
   * - buf_1
     - 1.8 V
     - 0.0878 ns, 4.81 fF
     - -0.2%, +0.0%
     - +3.0%, -2.5%
     - -0.0%, +0.0%
     - -0.2%, +3.0%
   * - inv_8
     - 1.2 V
     - 0.1684 ns, 4.93 fF
     - -0.0%, -0.1%
     - +1.0%, +3.9%
     - not held, fit refused
     - not held, fit refused
   * - nand3_2
     - 1.2 V
     - 0.1368 ns, 3.48 fF
     - -0.1%, -0.2%
     - +1.5%, -0.2%
     - -0.2%, -0.3%
     - -10.2% (missed), -7.5%
   * - a21oi_1
     - 1.2 V
     - 0.1368 ns, 2.26 fF
     - -0.0%, +0.1%
     - +0.9%, +0.5%
     - +0.0%, +0.1%
     - +0.4%, +4.5%
   * - xnor2_1
     - 1.2 V
     - 0.1368 ns, 2.26 fF
     - -0.0%, -0.0%
     - +3.0%, -1.0%
     - not held, fit refused
     - not held, fit refused
   * - mux2i_1
     - 1.2 V
     - 0.1368 ns, 2.25 fF
     - -0.1%, +0.2%
     - +0.3%, +1.7%
     - -0.1%, +0.2%
     - -2.8%, +10.5% (missed)
   * - nand2_1
     - 1.2 V
     - 0.1368 ns, 2.93 fF
     - -0.0%, +0.4%
     - -1.4%, +1.5%
     - not held, fit refused
     - not held, fit refused
   * - buf_1
     - 1.2 V
     - 0.1368 ns, 2.85 fF
     - -0.2%, -0.2%
     - +1.7%, +2.4%
     - not held, fit refused
     - not held, fit refused
   * - inv_8
     - 0.9 V
     - 0.4562 ns, 3.95 fF
     - +0.1%, -0.1%
     - +1.5%, -1.7%
     - +0.1%, -0.3%
     - -16.8% (missed), +6.1%
   * - nand3_2
     - 0.9 V
     - 0.3647 ns, 2.7 fF
     - +0.5%, -0.1%
     - +2.1%, +2.6%
     - +1.1%, -0.7%
     - +9.0%, -9.1%
   * - a21oi_1
     - 0.9 V
     - 0.3647 ns, 1.57 fF
     - -0.0%, -0.0%
     - +1.0%, -0.5%
     - +0.4%, -0.7%
     - +2.3%, -11.7% (missed)
   * - xnor2_1
     - 0.9 V
     - 0.3647 ns, 1.57 fF
     - -0.1%, +0.2%
     - +1.7%, -3.4%
     - +0.0%, -0.5%
     - -1.5%, -2.4%
   * - mux2i_1
     - 0.9 V
     - 0.3647 ns, 2.05 fF
     - -0.7%, -0.4%
     - +1.3%, -7.8%
     - not held, fit refused
     - not held, fit refused
   * - nand2_1
     - 0.9 V
     - 0.3647 ns, 2.13 fF
     - +0.2%, -0.1%
     - +1.2%, -2.3%
     - +0.7%, -1.1%
     - +2.4%, -12.6% (missed)
   * - buf_1
     - 0.9 V
     - 0.3647 ns, 2.15 fF
     - -0.4%, +0.3%
     - +2.3%, +1.8%
     - -0.5%, +2.1%
     - -2.7%, +31.5% (missed)

At the slew points the new forms hold all 28 comparisons at 1.2 and 0.9 V, where the 0.9 V points above the active driver's floor ran again on it (nand3_2's and a21oi_1's first points). At 1.8 V inv_8 and nand3_2 still miss at their second points, where sigma is light-load and slow-input (inv_8 -16.4% rising and +12.4% falling at 1.27 ns and 0.5 fF, nand3_2 +10.2% falling at 1.18 ns), so both stay out at 1.8 V as a whole with these figures. The five loads changed the study's delay sigma form from quadrature-power-load to quadrature-power-tilt and its skewness form from the quadratic to the plane, and under them mux2i_1 rising at 1.8 V misses its point by +10.1%, where it had passed at +8.3%, so mux2i_1 leaves the 1.8 V library as well. These points were all seen before, by the earlier form choices. The engine settings were not changed for them, since the slew study found the engine's part in sigmas of 0.1 ps and less and at the slowest slews, while these are of 5 to 20 ps at 1.2 ns.

Of the 132 datasets of each slew figure over the seven cells, signed-cubic-load passes 103 on the sigma, ratio-cubic 117 on the skewness and 109 on the mean-shift, and 31 states at the three corners lose their slew figures to a residual miss or a refusal (the ``heskew-fit`` rows with their statistics). The misses lie mostly on falling outputs at 1.2 and 0.9 V and on inv_8 at every corner, where the slowest slews carry the engine's error into the fit (``heskew-case:slew-engine``).

Refit on the scaled ramp and the cubic mean-shift
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The refit of the committed states, with the forms of the study above and the polished signed fits, changed no sample and no held-out run. Under it every held-out point holds its delay, the means within 0.45 of their allowance and the sigmas within 0.79 (mux2i_1 falling at 0.9 V). At 1.8 V the second slew points hold, inv_8 at +1.0% rising and -2.1% falling and nand3_2 at -2.3% and -0.5%, and mux2i_1's first point at +6.1% rising, so all three cells are back in the 1.8 V library. These points had been seen when we added the forms, as the study above says. inv_8's slew fits and nand3_2 A-Y-B1C1's rising slew sigma still miss their residual checks at 1.8 V, so those states carry their delay figures alone.

.. list-table:: Fitted slew sigma against direct at the load points of run 2026-12-21-g after the refit, rising and falling output
   :header-rows: 1

   * - Cell
     - 1.8 V
     - 1.2 V
     - 0.9 V
   * - inv_8
     - -18.1% (missed), +16.2% (missed)
     - +1.1%, -6.9%
     - -16.8% (missed), +6.1%
   * - nand3_2
     - +1.5%, +0.7%
     - -10.2% (missed), -7.5%
     - +9.0%, -9.1%
   * - a21oi_1
     - -6.3%, -3.7%
     - +0.4%, +4.5%
     - +2.3%, -11.7% (missed)
   * - xnor2_1
     - -5.4%, -9.0%
     - +7.3%, -2.1%
     - -1.5%, -2.4%
   * - mux2i_1
     - +3.6%, +1.2%
     - -2.8%, +10.5% (missed)
     - -3.2%, -18.6% (missed)
   * - nand2_1
     - +6.2%, +0.5%
     - -7.3%, +4.6%
     - +5.0%, -12.6% (missed)
   * - buf_1
     - -0.2%, +3.0%
     - -2.6%, +0.7%
     - -2.7%, +31.5% (missed)

inv_8's slew sigma at its 1.8 V load point is 0.07 ps, where the slew study finds the engine's part. We did not run it again at reltol=1e-5, since the same study found the 1.8 V residual misses of inv_8's slew sigma to be physics, 0.4014 against 0.4008 ps at 1.5 ns and 0.5 fF. Eight cells and corners stand as heskew-slew rows with these errors.

The ramp points of run 2026-12-21-h hold their delay figures in all 42 comparisons, the sigmas within 5.3% (xnor2_1 rising at 1.2 V) and the means within 0.20 of their allowance (mux2i_1 falling at 1.8 V). At 1.8 V inv_8, nand3_2 and mux2i_1 hold within 5.2%, 3.2% and 2.4%, on points that the refit had not seen, which closes ``heskew-case:seen-delay-points``. Fitted with tilt, the sigma there would have missed inv_8 rising by -12.8% and put nand3_2 and nand2_1 falling at +8.8% and +8.9%. Read at the ramp points, which the gate doesn't hold on the slew, the fitted slew sigma lies past 10% of the direct run at 14 of the 42 comparisons, up to -42.5% for a21oi_1 falling at 1.2 V, all in held-out states whose slew figures the moments file leaves out already (``heskew-case:ramp-slew``). ``doc/probes/subsample_sigma.py`` draws 2,000 subsamples of 200 from the 4,000 samples of each ramp point on the waveform, and their sigma sits at most 1.3% low in ln, at slew skewness up to 2.7, so the 200 samples of a Monte Carlo point don't make these misses. Nor, at the load points' skewness of 1.4 to 1.9, do they make the 0.9 V load points' misses on falling outputs.

To see what does, ``doc/probes/table_points_again.py`` ran the four Monte Carlo points around the 0.9 V load points of mux2i_1 and nand2_1 again with 4,000 samples each, the first 200 being the tables' own, which it requires to reproduce the committed rows. On the falling output, which stands on the waveform there, the tables' slew sigma lies within 1.9 errors of the 4,000-sample figure at all eight points, 1.6 and 1.9 errors low at the lightest load. Read bilinearly in ln s and ln C between the 4,000-sample points, as shares of each point's nominal slew, the falling slew sigma comes to 0.2275 for mux2i_1 and 0.2124 for nand2_1, where the direct runs give 0.2545 and 0.2282, 11.8% and 7.4% more. The share bulges between the grid slews of 0.18 and 0.55 ns, a factor of three apart, and no Monte Carlo point lies on the bulge, so the fits can't follow it (``heskew-case:slew-between-slews``). nand2_1's four points took 381 core-seconds, and mux2i_1's came from a first pass whose cost we did not log. As at the load points, the 0.9 V edges whose tables stand on the active driver ran again on it. The run took 4,941 core-seconds for the 21 points on the waveform and 5,741 more for those edges.

The false-failure probability of the whole set, by the normal approximation on the refit, was 0.454 over the 84 comparisons before the ramp points (0.017 at 1.8 V, 0.025 at 1.2 V and 0.430 at 0.9 V). With the ramp points, and with the load points of inv_8 and xnor2_1 at 1.2 V holding the slew since their fits converge, it is 0.471 over 126 (0.025, 0.038 and 0.436). buf_1 falling at 0.9 V still fails 37% of the time alone, and without it the 84 come to 0.144. If we scale every fitted figure's error as one over the root of the samples, the 126 reach 0.100 at 800 samples a Monte Carlo point and 0.034 at 1,600 at every corner, while more samples at 0.9 V alone give 0.094 at 1,600 and 0.071 at 3,200. That is eight times the campaign's samples, and it stays on the pending list.

First load points
^^^^^^^^^^^^^^^^^

Run 2026-12-21-b put the first load points halfway in ln C between the first two of three Monte Carlo loads and held the raw load model there. We planned them before their runs with the probe as above, drawing the slews at each Monte Carlo point from its raw figures. Over 800 trials a comparison, seed 31, the load points at 1.8 and 1.2 V came to 0.044 +- 0.007 (30 comparisons), those at 0.9 V to 0.117 +- 0.011 (16), every load point to 0.156 and the whole set with the committed points to 0.184, past the 5% that the design allows. A raw slew sigma at 200 samples carries 5 to 14% of sampling error, and the four raw points around a load point halve that at best. We ran them all the same, because without them nothing held the load model at all.

.. list-table:: Load points of run 2026-12-21-b, fitted or modelled against direct, rising and falling output
   :header-rows: 1

   * - Cell
     - Corner
     - Point
     - Mean delay
     - Delay sigma
     - Mean slew
     - Slew sigma
   * - inv_8
     - 1.8 V
     - 0.105 ns, 2.65 fF
     - -0.0%, -0.1%
     - -3.7%, -2.0%
     - -0.0%, -0.0%
     - +51.5% (missed), -7.1%
   * - nand3_2
     - 1.8 V
     - 0.0878 ns, 2.18 fF
     - -0.0%, +0.2%
     - -3.1%, +2.9%
     - +0.0%, -0.2%
     - +39.4% (missed), +30.1% (missed)
   * - a21oi_1
     - 1.8 V
     - 0.105 ns, 1.68 fF
     - -0.1%, -0.2%
     - -1.3%, +0.3%
     - -0.1%, -0.0%
     - +4.3%, +17.9% (missed)
   * - xnor2_1
     - 1.8 V
     - 0.0878 ns, 1.68 fF
     - -0.0%, +0.2%
     - +2.8%, +2.0%
     - -0.0%, +0.2%
     - +8.4%, +15.6% (missed)
   * - mux2i_1
     - 1.8 V
     - 0.0878 ns, 1.68 fF
     - +0.0%, -0.3%
     - -6.8%, -0.7%
     - -0.1%, -0.1%
     - +8.7%, +16.3% (missed)
   * - fa_1
     - 1.8 V
     - 0.0878 ns, 2.06 fF
     - +0.1%, +0.0%
     - +4.0%, -1.3%
     - -0.1%, -0.2%
     - +25.1% (missed), +10.3% (missed)
   * - nand2_1
     - 1.8 V
     - 0.105 ns, 1.94 fF
     - +0.1%, -0.4%
     - -5.2%, -3.0%
     - +0.1%, -0.0%
     - +19.0% (missed), +37.3% (missed)
   * - buf_1
     - 1.8 V
     - 0.0878 ns, 1.94 fF
     - -0.1%, -0.0%
     - -2.2%, -4.7%
     - +0.0%, +0.0%
     - -10.3% (missed), +2.0%
   * - inv_8
     - 1.2 V
     - 0.168 ns, 2.78 fF
     - +0.0%, -0.1%
     - +0.1%, +3.9%
     - -0.1%, -0.1%
     - +15.1% (missed), +37.3% (missed)
   * - nand3_2
     - 1.2 V
     - 0.137 ns, 2.14 fF
     - +0.0%, -0.1%
     - +4.2%, +1.9%
     - +0.1%, -0.2%
     - +12.1% (missed), +14.3% (missed)
   * - a21oi_1
     - 1.2 V
     - 0.137 ns, 1.55 fF
     - +0.0%, +0.1%
     - +2.0%, +2.2%
     - +0.1%, -0.1%
     - -3.1%, +14.3% (missed)
   * - xnor2_1
     - 1.2 V
     - 0.137 ns, 1.55 fF
     - -0.1%, +0.1%
     - +1.8%, +1.6%
     - -0.1%, +0.1%
     - +5.6%, +4.6%
   * - mux2i_1
     - 1.2 V
     - 0.137 ns, 1.54 fF
     - -0.1%, +0.3%
     - +4.6%, +0.2%
     - -0.2%, +0.3%
     - -0.7%, +12.9% (missed)
   * - nand2_1
     - 1.2 V
     - 0.137 ns, 1.88 fF
     - +0.0%, +0.4%
     - +5.1%, +2.3%
     - -0.1%, +0.4%
     - +5.6%, +21.6% (missed)
   * - buf_1
     - 1.2 V
     - 0.137 ns, 1.84 fF
     - +0.1%, -0.2%
     - +2.8%, +1.3%
     - -0.1%, -0.0%
     - -2.3%, +1.6%
   * - inv_8
     - 0.9 V
     - 0.456 ns, 2.36 fF
     - -0.1%, -0.0%
     - +6.3%, -0.8%
     - -0.1%, -0.1%
     - +4.0%, +24.5% (missed)
   * - nand3_2
     - 0.9 V
     - 0.365 ns, 1.77 fF
     - -0.2%, -0.1%
     - -5.0%, -1.3%
     - -0.5%, +0.0%
     - -6.4%, -1.2%
   * - a21oi_1
     - 0.9 V
     - 0.365 ns, 1.18 fF
     - +0.2%, +0.0%
     - +0.7%, +0.0%
     - +0.1%, -0.3%
     - -2.0%, -0.5%
   * - xnor2_1
     - 0.9 V
     - 0.365 ns, 1.18 fF
     - +0.4%, +0.4%
     - +0.6%, -3.1%
     - +0.2%, -0.5%
     - -0.2%, -3.4%
   * - mux2i_1
     - 0.9 V
     - 0.365 ns, 1.17 fF
     - -0.4%, +0.5%
     - -0.8%, -2.2%
     - -0.1%, +0.7%
     - -3.7%, -1.3%
   * - fa_1
     - 0.9 V
     - 0.365 ns, 1.51 fF
     - -0.8%, +0.1%
     - +0.6%, +3.2%
     - +0.7%, -0.7%
     - -0.0%, -0.4%
   * - nand2_1
     - 0.9 V
     - 0.365 ns, 1.48 fF
     - -0.1%, +0.7%
     - -3.4%, -0.5%
     - +0.1%, +1.2%
     - -6.2%, +4.0%
   * - buf_1
     - 0.9 V
     - 0.365 ns, 1.49 fF
     - -0.3%, -0.5%
     - -2.0%, -2.9%
     - +0.1%, -0.9%
     - -2.5%, +16.2% (missed)

The delay figures hold at every load point, the means within 0.8% and the sigmas within 6.8%, and so does the mean slew, within 1.2%. The slew sigma of the load model misses at 15 of the 23 cells and corners, all eight at 1.8 V, five of seven at 1.2 V and two of eight at 0.9 V, and all but one of the misses lie high, by up to 52%. The misses are larger than the probe's chance failures by far, so the model is wrong there rather than unlucky. inv_8 rising at 1.8 V shows why. Its light-load slew sigma dips where the input slew is about four times the output slew, and that valley runs diagonally across the slew and load plane, at 23 ps of input slew at 0.5 fF and at 88 ps at 14 fF. Around the load point the sigma is 0.28% of the nominal slew at both Monte Carlo loads on either side, while the direct run gives 0.18% in the valley between them, which no interpolation between the two loads can reach. A representation in the ratio of input slew to nominal output slew follows the valley, which is why the slew figures are now fitted in it, and these load points were seen when we chose it.

A cell and corner whose load point misses on the slew has every output-slew figure left out of the moments file, and with them its transition LVF groups, and stands on the pending list as ``heskew-slew:CELL/CORNER`` with its measured errors. Its delay figures stay and are still held at every point. The gate requires such a cell to miss on the slew there and the moments file to hold none of its slew figures.

Cost
~~~~

We measured the cost with a second run of run 2026-12-20-b's decks from an empty cache (``heskew --build`` on a fresh folder, six workers beside other jobs on eight cores). It gave the same residual statistics. Times are the runner's load and run seconds summed over every deck, with the nominal decks of each point included.

.. list-table:: Monte Carlo cost, 200 samples a point
   :header-rows: 1

   * - Cell
     - Corner
     - Points a state
     - Arc states
     - Core-seconds
     - Core-seconds a sample
   * - inv_8
     - 1.8 V
     - 39
     - 1
     - 676
     - 0.087
   * - inv_8
     - 1.2 V
     - 33
     - 1
     - 593
     - 0.090
   * - inv_8
     - 0.9 V
     - 33
     - 1
     - 500
     - 0.076
   * - nand3_2
     - 1.8 V
     - 36
     - 3
     - 1,509
     - 0.070
   * - nand3_2
     - 1.2 V
     - 27
     - 3
     - 1,015
     - 0.063
   * - nand3_2
     - 0.9 V
     - 30
     - 3
     - 1,132
     - 0.063

The tables took 5,425 core-seconds, 1.5 CPU-hours. A held-out point of 4,000 samples took 169 to 304 core-seconds on the eight where we logged it, about 1.4 CPU-hours for the 24 at their mean. A sample costs 5 to 6 ms a transistor, about a tenth of the 0.05 core-seconds that the plan budgeted, because a block of 20 DUTs loads once and steps together.

Run 2026-12-20-e ran the tables of a21oi_1, xnor2_1 and mux2i_1 on six workers pinned to six of the eight cores, with the held-out probe on the other two for part of the time. Its figures are those that ``heskew montecarlo`` logs for each state.

.. list-table:: Monte Carlo cost of run 2026-12-20-e, 200 samples a point
   :header-rows: 1

   * - Cell
     - Corner
     - Points a state
     - Arc states
     - Core-seconds
     - Core-seconds a sample
   * - a21oi_1
     - 1.8 V
     - 39
     - 5
     - 1,879
     - 0.048
   * - a21oi_1
     - 1.2 V
     - 27
     - 5
     - 1,516
     - 0.056
   * - a21oi_1
     - 0.9 V
     - 27
     - 5
     - 1,201
     - 0.044
   * - xnor2_1
     - 1.8 V
     - 36
     - 4
     - 2,584
     - 0.090
   * - xnor2_1
     - 1.2 V
     - 24
     - 4
     - 1,534
     - 0.080
   * - xnor2_1
     - 0.9 V
     - 24
     - 4
     - 1,746
     - 0.091
   * - mux2i_1
     - 1.8 V
     - 36
     - 6
     - 3,947
     - 0.091
   * - mux2i_1
     - 1.2 V
     - 27
     - 6
     - 2,655
     - 0.082
   * - mux2i_1
     - 0.9 V
     - 24
     - 6
     - 2,502
     - 0.087

The 45 arc states took 19,564 core-seconds, 5.4 CPU-hours, and 76 minutes on the six workers. The nine held-out points of 4,000 samples took 126 to 384 core-seconds each, 2,383 in all, on eight workers. The plan's probe took 1,283 seconds on six cores.

Run 2026-12-21-a ran beside the rederive, the slew study and the probe on the same eight cores, and the figures of its later fa_1 states include the time that ngspice lost to them.

.. list-table:: Monte Carlo cost of run 2026-12-21-a, 200 samples a point
   :header-rows: 1

   * - Cell
     - Corner
     - Points a state
     - Arc states
     - Core-seconds
     - Core-seconds a sample
   * - nand2_1
     - 1.8 V
     - 36
     - 2
     - 642
     - 0.045
   * - nand2_1
     - 1.2 V
     - 27
     - 2
     - 328
     - 0.030
   * - nand2_1
     - 0.9 V
     - 30
     - 2
     - 454
     - 0.038
   * - buf_1
     - 1.8 V
     - 27
     - 1
     - 276
     - 0.051
   * - buf_1
     - 1.2 V
     - 21
     - 1
     - 197
     - 0.047
   * - buf_1
     - 0.9 V
     - 21
     - 1
     - 221
     - 0.053
   * - fa_1
     - 1.8 V
     - 24
     - 1
     - 1,805
     - 0.376
   * - fa_1
     - 0.9 V
     - 24
     - 7
     - 17,125
     - 0.51

fa_1 costs 0.38 core-seconds a sample at 1.8 V, four to five times inv_8, where the plan had twice, and its 0.9 V states came to 0.51 with other jobs on the cores. The run took 21,048 core-seconds, 5.8 CPU-hours. Its 18 states at three corners would take 27 to 33 CPU-hours at these rates, so the session finished seven of them at 0.9 V and one at 1.8 V, and the rest stand on the pending list by state. The 0.9 V states come first because the probe paths at that corner take 15 of fa_1's 18 states. The rederive ran the decks of the twelve states of inv_8 and nand3_2 again in 5,359 core-seconds, beside about 2,400 that the slew study spent on two of them. The load points of run 2026-12-21-b took 8,261 core-seconds for 23 points, and their plan's probe about 6,800 core-seconds.

Committed files
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - File
     - Holds
   * - ``moments/heskew__CORNER.csv``
     - one row per cell, arc state, output edge and nominal grid point: grid indices, raw moments and bootstrap errors where simulated, and the nominal table, fitted sigma, skewness, mean-shift and mean everywhere, with the run in each raw row. A first line names the runs, so pandas reads it with ``comment="#"``
   * - ``moments/fits__CORNER.csv``
     - form, coefficients, coefficient covariance (a sandwich estimate from the bootstrap errors) and residual check of every fit
   * - ``moments/held_out.csv``
     - the direct figures of every held-out point, with the bootstrap interval of skewness
   * - ``moments/rerun__tt_025C_0v90.csv``
     - mean and sigma of delay and slew over the first block of every point of inv_8 at 0.9 V, with its final window
   * - ``moments/covariance__CORNER.csv``
     - at each Monte Carlo point of a state that has them, the bootstrap covariance of the raw figures that the calculator can read there (output slew sigma, correlation of delay with output slew, both co-skewness figures and the slew mean-shift), from the same 1,000 resamples as the point's bootstrap errors

``make check`` runs ``heskew montecarlo-check``. It first counts the arc states of every cell with finished tables at each corner, and fails on an unfinished state that the pending list does not name as ``heskew-tables:CELL/CORNER/STATE`` and on a row that names a finished state. It holds every committed covariance row to a raw row of the same point with the same sample count, fails on a state covered at some of its points only, and names the tabled states that have none. It repeats the form study, refits every state from the committed raw moments and holds the committed coefficients to the refit within 1e-6 of each fitted value (the signed fits' Newton steps put their end points where the data fix them, so the refit does not depend on the host's BLAS kernel), applies the residual and held-out gates, and runs the 33 committed first blocks of inv_8 at 0.9 V again unchanged, 660 samples, which must reproduce their committed figures within 1% or 0.5 ps. A statistical bound would be wrong there, since the rerun shares its samples with the committed figures.

Engine settings
~~~~~~~~~~~~~~~

Before the long runs we compared engine settings on every arc state of all eight cells at both ends of its grid (smallest slew and load, largest slew and load) at 0.9 and 1.8 V, four samples a point in Monte Carlo decks with their doubled windows, against a reference at ``reltol=1e-5``. A setting passes when every delay and slew of every sample lies within 1% or 0.1 ps of the reference, whichever is larger. ``python -m heskew.engine_study`` runs it.

.. list-table:: Engine settings study, 320 samples a corner
   :header-rows: 1

   * - Setting
     - Time against the present options, 0.9 V and 1.8 V
     - Largest departure as a share of the rule, 0.9 V and 1.8 V
   * - present, ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``
     - 1.00, 1.00 (39 and 33 core-seconds)
     - 0.98, 0.63
   * - gear with ``trtol=0.4``
     - 0.83, 0.94
     - 1.90, 1.26
   * - gear with ``trtol=1``
     - 0.78, 0.92
     - 3.69, 2.56
   * - gear with ``trtol=7``
     - 0.70, 0.91
     - 16.2, 9.8
   * - ``klu`` alone (trapezoidal)
     - 0.64, 0.92
     - 143, 116
   * - ngspice defaults
     - 0.63, 1.04
     - 143, 116

The reference took 86 and 84 core-seconds. Only the present options meet the rule, so Monte Carlo keeps them. Their largest departure at 0.9 V was a21oi_1 B1 falling slew, 3,137.8 against 3,107.2 ps. The cheaper settings miss it on output slews, the trapezoidal ones on fa_1's SUM by a factor of two and more.

Stage sigma under real input edges
----------------------------------

The tables are measured on the driver waveform, while a stage inside a path sees the edge that its driver delivers. The two can have the same 20 to 80% time and still cross the receiver's switching level at different rates, and sigma depends on that rate more than delay does. So we measure, pair by pair, how far table sigma lies from the sigma that a receiver shows behind a real driver.

Our first study (run 2026-12-20-d, below) took a replayed real edge as its reference, the nominal net waveform played into the receiver from an ideal source. That holds the receiver's own Miller kink at its nominal place, while in a path the kink moves with the receiver's draw. So the study now runs against the coupled pair.

The coupled pair
~~~~~~~~~~~~~~~~

``python -m heskew.coupled --run NAME`` puts driver and receiver in one deck. Every device of the driver carries mult=1e12 in a quiet copy of its subcircuit, since the kit's device subcircuits divide the mismatch term by sqrt(l*w*mult) and use mult nowhere else, so the driver keeps its nominal figures. The receiver's figure is the spread of its output's 50% crossing timed from the quiet driver's input. That is the receiver's whole contribution to a path, with the way its draw moves the net's crossing through its Miller charge. A test runs the pair with both cells quiet and finds the arrival's sigma under 0.01 ps, against over 0.3 ps with the receiver drawn.

The study keeps the 48 pairs of the first one. Each of the eight cells drives one arc state of each of the six cells of the specification, the driver in the state with the slowest output edges at the middle of its grid and its input on the driver waveform at its grid's middle slew, and the receiver carrying its own grid's middle load. Each pair runs at four points, each a load on the driver's grid as the calculator looks it up, the net plus the receiver's pin capacitance.

.. list-table:: Points of a pair
   :header-rows: 1

   * - Point
     - Load that the calculator looks the driver up at
   * - light
     - the receiver's pin alone, or the grid's first load where that is heavier
   * - middle
     - the geometric middle of light and heavy
   * - heavy
     - the grid's last load
   * - path
     - the heaviest net that any probe path puts before the receiver's cell, plus its pin, or the grid's last load where that is lighter

Where the probe-path net reaches past the driver's grid, the path point is the heavy point, and its row repeats the heavy point's figures. At each point the candidates run at the slew that the calculator would look the receiver up at, the driver table's output slew into the net and the pin, bilinear as OpenSTA takes it.

Candidates and pairing
~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Sources of a pair
   :header-rows: 1

   * - Source
     - Receiver's input
     - Timed from
   * - coupled
     - the quiet driver, on the net with its extra capacitance
     - the driver's input
   * - waveform
     - the driver waveform at the calculator's slew, as the tables are run today
     - the pin
   * - active
     - a quiet buf_1 whose own input takes the driver waveform at the calculator's slew, with a capacitance on the net sized so that the pin's 20 to 80% time is that slew, one deck an edge
     - buf_1's input
   * - resistance
     - the driver waveform through a resistance that puts 0.3 of the faster edge's slew into the RC with the receiver's pin, its own edges sized so that the pin's 20 to 80% time is the calculator's slew
     - the source

Sizing runs nominal decks in secant rounds until the pin's slew lies within 0.5% of its target. The active driver reaches no faster than its floor, its pin slew with no capacitance of its own. A point below the floor runs no active deck, and the active candidate there is the waveform, which is what a path's primary input presents. ``python -m heskew.coupled --floors`` writes the floor of every receiver pin and edge at each corner into ``moments/floors.csv``. buf_1 is weak against inv_8's pin, whose rising floor is 5.46 ns at 0.9 V, 0.71 ns at 1.2 V and 0.25 ns at 1.8 V, while every other pin's rising floor lies under 1.23 ns at 0.9 V.

Every source of a pair point runs decks with the same instances in the same order. The quiet driver keeps its place before each receiver in every source, held at its first level where it drives nothing, and whatever only one source needs comes after the deck's last receiver, because ngspice draws mismatch per device in deck order and a quiet device still takes its draw. The seed of a block is a fixed function of corner, pair, point and first sample, so every source meets the same draws. A test drives every source's receivers from one common ideal edge, with each source's own edges held at their first level, and gets identical delays, and ``check_pairing`` refuses a deck whose instances before its last receiver differ from the others'. A first version of that test left each source's own edges switching, and the receivers' delays then differed by up to 0.1%, since the edges' corners change the engine's time steps.

Every source of a point shares one window and print step, twice the slowest nominal need among them. The candidates' arrivals mostly correlate with the coupled pair's at 0.99 and more, so the ratio's 95% interval from 1,000 paired resamples stays narrow. On nand2_1 B into inv_8 at 0.9 V, in a 200-sample pass before the run, the first 100 samples gave every ratio within 0.02 of the 200-sample one and intervals no wider than 0.05. The study therefore takes 100 samples a point.

Results
~~~~~~~

Run 2026-12-21-c gave the ratios below, each the sigma of a candidate's arrival over the coupled pair's, at the points and edges of the 48 pairs. A path point that repeats its heavy point is counted once. Below its floor the active candidate is the waveform. The paired 95% intervals of the active candidate have a median width of 0.004 at 0.9 V and 0.005 at 1.2 and 1.8 V, and the widest are 0.056, 0.088 and 0.224.

.. list-table:: Candidates against the coupled pair, run 2026-12-21-c, distinct points and edges
   :header-rows: 1

   * - Corner
     - Candidate
     - Worst ratio
     - Past 10%
     - Past 5%
     - 10th to 90th percentile
   * - tt_025C_0v90
     - waveform
     - 1.286
     - 43 of 318
     - 96
     - 0.958 to 1.130
   * - tt_025C_0v90
     - active
     - 1.220
     - 31 of 318
     - 72
     - 0.980 to 1.093
   * - tt_025C_0v90
     - resistance
     - 1.393
     - 81 of 318
     - 142
     - 0.962 to 1.135
   * - tt_025C_1v20
     - waveform
     - 1.422
     - 23 of 338
     - 62
     - 0.954 to 1.062
   * - tt_025C_1v20
     - active
     - 1.309
     - 23 of 338
     - 63
     - 0.989 to 1.079
   * - tt_025C_1v20
     - resistance
     - 1.374
     - 37 of 338
     - 90
     - 0.952 to 1.084
   * - tt_025C_1v80
     - waveform
     - 1.401
     - 38 of 342
     - 128
     - 0.968 to 1.101
   * - tt_025C_1v80
     - active
     - 1.401
     - 19 of 342
     - 52
     - 0.975 to 1.054
   * - tt_025C_1v80
     - resistance
     - 1.337
     - 43 of 342
     - 133
     - 0.912 to 1.067

At 0.9 V the worst points of both the waveform and the active driver come from a21oi_1's rising output from A2, which reads 1.12 to 1.29 times the coupled sigma at 11 of its 12 light and middle points, on the waveform. The calculator's slew lies within 6% of the net's real 20 to 80% time there, except into inv_8, where it lies 11 to 14% short, so most of the miss is in the shape of the edge, which neither candidate follows. Into inv_8 the waveform misses at 14 points at 0.9 V, up to 1.216, and the active driver at 9, down to 0.787 just above its floor, where the pin's edge is nearly all Miller load (nand3_2 C into inv_8 at 5.96 ns against a floor of 5.47 ns). The pin-to-output sigma lies within 0.984 to 1.047 of the coupled figure at 0.9 V, so there the net's moving crossing adds little.

At 1.8 V the waveform reads inv_8's sigma 1.11 to 1.40 times the coupled figure at 26 of its 50 points and edges, 25 of them on light and middle nets, which is where the plan's probe found the waveform high. Nine of them lie below buf_1's floor at inv_8's pin (0.25 ns rising, 0.09 ns falling), where the active candidate is the waveform too, and just above the floor the active driver reads low (0.767 behind inv_8 at 0.266 ns). inv_8's pin-to-output sigma there is up to 1.76 times the coupled figure, as when the receiver's draw moves the net's crossing against its own delay, the effect that the plan's review found as 3.00 against 2.04 ps.

Choice
~~~~~~

No candidate holds every point within 10% at any corner. The active driver misses at the fewest points at 0.9 and 1.8 V and ties the waveform at 1.2 V, 23 points each, and over the three corners it misses at 73 points and edges against 104 on the waveform and 161 through the resistance. So the active driver is the model for Monte Carlo tables from here on (``coupled.MODEL``). It misses where a driver's edge has a shape of its own (a21oi_1's rising output at 0.9 V) and just above its own floor, where buf_1 is weak against inv_8's pin. A stronger active cell would lower the floor and stiffen the net at once. Choosing between cells is a study of its own that we have not run (design review C4).

Tables on the active driver cost more. Each point above the floor runs one deck set an input edge, and the waveform's deck set still runs where one edge lies below. Over the Monte Carlo points of every arc state of the six cells of the specification at the three corners, by the floors of ``moments/floors.csv``, that comes to 1.75 times the waveform's decks. Runs 2026-12-20-b, 2026-12-20-e and 2026-12-21-a spent 12.7 CPU-hours on the waveform tables of seven cells and eight fa_1 states, and fa_1's 18 states at three corners take 27 to 33 by the plan's count, so the whole library on the active driver comes to about 70 to 80 CPU-hours.

inv_8 at 0.9 V on the active driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m heskew.active --run NAME --corner C --cell CELL`` runs a state's tables on the active driver. Each Monte Carlo point above the floor runs 200 samples on a quiet buf_1 sized so that the pin's 20 to 80% time is the grid slew, one deck set an input edge. A DUT's delay is its arrival from buf_1's input, less the nominal arrival and plus the nominal pin delay, both from the same deck with mismatch off, so the variation is timed from the driver's input and the mean stays on the pin. The mean-shift is the nominal arrival less the mean one. Rows below the floor keep the waveform's committed figures. At the first Monte Carlo slew that buf_1 reaches, at each load, both sources run with the same draws, and the active sigma must lie within 10% of the waveform's there.

Run 2026-12-21-d did this for inv_8 at 0.9 V in 1,712 core-seconds, and 1,183 more for the held-out point that falls above the floor. The joins on the falling input (inv_8's rising output) came to 1.077, 1.032 and 1.001 at 0.5 fF, 11.1 fF and 247 fF, from 0.548 ns. On the rising input the floor is 5.46 ns, and the joins came to 0.877 (0.870 to 0.884) at 9.99 ns and 0.5 fF, 0.914 at 11.1 fF and 0.904 at 4.98 ns and 247 fF. The first lies past the limit, so only inv_8's rising output moved to the active driver, and its falling output keeps the waveform's tables (``heskew-case:active-join``). The delay fits of both edges pass the residual check across the join, and the held-out point at 0.776 ns and 11.1 fF on the rising output came to a fitted sigma 4.8% under the direct run and a mean 0.03% under it.

Run 2026-12-21-e did the same for the other six cells at 0.9 V, and again for inv_8, at the five Monte Carlo loads. Of the 110 joins on each input edge, those on the falling input all lie within 10%, from 0.997 to 1.086. On the rising input six miss: inv_8's at 0.5 and 1.41 fF (0.877 and 0.889), nand3_2 C with A and B high at 0.5 fF (0.896) and mux2i_1 S with A0 and A1 low at 0.5, 1.55 and 2.72 fF (1.196, 1.142 and 1.105). So both edges of a21oi_1, buf_1, nand2_1 and xnor2_1 and the rising outputs of inv_8, mux2i_1 and nand3_2 stand on the active driver above its floor, and the falling outputs of inv_8, nand3_2 and mux2i_1 keep the waveform's tables. ``coupled.TABLE_MODELS`` names each, and the stage gate reads each receiver's misses on that model. The 0.9 V held-out points whose edges lie above the floor ran again on the active driver in run 2026-12-21-g.

The cores were shared by up to 14 workers on eight cores for most of these runs, so the core-seconds below run high, by about half by the load average. Run 2026-12-21-e took 53,000 core-seconds (14.7 CPU-hours), of which a first pass at three loads that we stopped and whose decks the second pass took from the cache took 12,300. Run 2026-12-21-f, the two added loads of 66 states at three corners on the waveform, took 32,800 core-seconds, and run 2026-12-21-g's 21 load points, with the 0.9 V points above the floor again on the active driver, took 14,200.

Held to the coupled points into inv_8 at 0.9 V, the fitted rising-output sigma looked up at each point's slew lies at 0.886 to 1.178 of the coupled sigma with a median of 0.974, and past 10% at 8 of 25 points, where the waveform's tables before it gave 5 of 25. That comparison is unpaired, so it carries the fit's error and both runs' sampling errors, about 8% together. The paired direct runs at the same points miss only behind fa_1's carry, at 1.17 to 1.22. It stands on the pending list as ``heskew-case:active-tables-coupled``, and ``python -m heskew.coupled --tables`` prints it.

``make pairs`` holds every state that ``coupled.TABLE_MODELS`` puts on the active driver to its joins in ``moments/joins.csv``, and lists each receiver's misses against the model of its present tables.

The stronger cell at 0.9 V
~~~~~~~~~~~~~~~~~~~~~~~~~~

buf_1 is weak against the big pins at 0.9 V, so its rising floor at inv_8's pin is 5.46 ns and at nand3_2's, mux2i_1's and fa_1's pins 0.92 to 1.23 ns, and the joins that missed lie just above those floors. We tried a stronger kit buffer in its place, quiet the same way (``coupled.ACTIVE_CELLS``, model ``strong``). ``doc/probes/active_floors.py`` measures the floor of buf_2, buf_4 and buf_8 at every receiver pin at 0.9 V. The table gives the pins of the joins that missed and of fa_1.

.. list-table:: Floors of the active driver at 0.9 V (ns), buf_1 from ``moments/floors.csv``, the others from ``doc/probes/active_floors.py``
   :header-rows: 1

   * - Pin
     - Input edge
     - buf_1
     - buf_2
     - buf_4
     - buf_8
   * - inv_8 A
     - rise
     - 5.464
     - 2.416
     - 1.221
     - 0.696
   * - inv_8 A
     - fall
     - 0.543
     - 0.482
     - 0.692
     - 0.452
   * - nand3_2 C
     - rise
     - 1.230
     - 0.713
     - 0.478
     - 0.344
   * - mux2i_1 S
     - rise
     - 1.217
     - 0.708
     - 0.478
     - 0.345
   * - fa_1 A
     - rise
     - 1.227
     - 0.723
     - 0.488
     - 0.351
   * - fa_1 A
     - fall
     - 0.252
     - 0.371
     - 0.603
     - 0.408
   * - fa_1 CIN
     - rise
     - 0.919
     - 0.588
     - 0.423
     - 0.319

The stronger buffers lower the rising floors as their drive grows, but their falling floors rise above buf_1's. The floor is the slew that the driver hands on when its own input has that slew, and a buffer's first stage at 0.9 V drives its output stage's gates through an hvt PMOS. In buf_4 one such stage drives four output fingers, so the internal node rises slowly and the output falls slowly. We took buf_4, the weakest of the three that brings inv_8's rising join from 9.99 ns down to 1.65 ns and those of nand3_2 C and mux2i_1 S from 1.65 ns to 0.548 ns. buf_2 would put inv_8's join at 3.31 ns. Its floors at every receiver pin stand in ``moments/floors__strong.csv``.

``python -m heskew.active --model strong --joins-only`` runs the joins alone. It sets up the Monte Carlo points at the first two grid slews at or above the committed floor of each input edge, finds the first slew that the driver reaches at each Monte Carlo load, and runs both sources there with the same draws, 200 samples each. ``--lightest`` takes the lightest load alone, where the joins that missed lay. Run 2026-12-22-a did this for inv_8, the three nand3_2 states, the two S states of mux2i_1 and four fa_1 states, and for the same fa_1 states on buf_1. ``moments/joins__strong.csv`` holds the buf_4 joins, and ``moments/joins.csv`` the buf_1 joins of fa_1 beside the earlier ones.

.. list-table:: Joins at 0.9 V, active driver's sigma over the waveform's with the same draws, run 2026-12-22-a
   :header-rows: 1

   * - State
     - Driver
     - Input edge and slew
     - Ratio at the five Monte Carlo loads, lightest first
   * - inv_8 A-Y
     - buf_4
     - rise, 1.65 ns
     - 0.887, 0.920, 0.945, 0.934, 0.977
   * - inv_8 A-Y
     - buf_4
     - fall, 1.10 ns
     - 0.837, 0.858, 0.980, 0.995, 0.999
   * - nand3_2 A-Y-B1C1
     - buf_4
     - rise, 0.548 ns
     - 0.992, 0.998, 1.026, 1.008, 1.000
   * - nand3_2 A-Y-B1C1
     - buf_4
     - fall, 1.10 ns
     - 0.907, 0.942, 0.993, 0.996, 0.998
   * - nand3_2 B-Y-A1C1
     - buf_4
     - rise, 0.548 ns
     - 0.999, 1.002, 1.015, 1.004, 1.000
   * - nand3_2 B-Y-A1C1
     - buf_4
     - fall, 1.10 ns
     - 0.984, 0.993, 0.991, 0.997, 0.999
   * - nand3_2 C-Y-A1B1
     - buf_4
     - rise, 0.548 ns
     - 0.997, 1.002, 1.009, 1.002, 0.999
   * - nand3_2 C-Y-A1B1
     - buf_4
     - fall, 1.10 ns
     - 0.997, 0.993, 0.992, 0.998, 0.999
   * - mux2i_1 S-Y-A00A11
     - buf_4
     - rise, 0.548 ns
     - 1.134, 1.109, 1.087, 1.052, 1.014
   * - mux2i_1 S-Y-A00A11
     - buf_4
     - fall, 1.65 ns
     - 0.988, 0.996, 0.997, 0.997, 0.998
   * - mux2i_1 S-Y-A01A10
     - buf_4
     - rise, 0.548 ns
     - 1.001, 1.001, 1.000, 1.001, 1.000
   * - mux2i_1 S-Y-A01A10
     - buf_4
     - fall, 1.65 ns
     - 1.006, 1.006, 1.006, 1.005, 1.003
   * - fa_1 A-COUT-B1CIN0
     - buf_4
     - rise 0.548 ns, fall 1.65 ns
     - 1.008 and 0.995 at 0.5 fF
   * - fa_1 B-COUT-A1CIN0
     - buf_4
     - rise 0.548 ns, fall 1.65 ns
     - 1.010 and 0.999 at 0.5 fF
   * - fa_1 CIN-COUT-A1B0
     - buf_4
     - rise 0.548 ns, fall 1.65 ns
     - 1.010 and 0.996 at 0.5 fF
   * - fa_1 CIN-SUM-A1B0
     - buf_4
     - rise 0.548 ns, fall 1.65 ns
     - 1.002 and 0.998 at 0.5 fF
   * - fa_1 A-COUT-B1CIN0
     - buf_1
     - rise 1.65 ns, fall 0.548 ns
     - 0.998 and 1.000 at 0.5 fF
   * - fa_1 B-COUT-A1CIN0
     - buf_1
     - rise 1.65 ns, fall 0.548 ns
     - 1.013 and 1.004 at 0.5 fF
   * - fa_1 CIN-COUT-A1B0
     - buf_1
     - rise 1.65 ns, fall 0.548 ns
     - 1.012 and 0.999 at 0.5 fF
   * - fa_1 CIN-SUM-A1B0
     - buf_1
     - rise 1.65 ns, fall 0.548 ns
     - 1.005 and 0.999 at 0.5 fF

buf_4 mends the join of nand3_2 C, from 0.896 on buf_1 to 0.997 at 0.5 fF, and every join of the three nand3_2 states on either edge lies within 10%. It does not mend inv_8's. Its rising join at 1.65 ns and 0.5 fF reads 0.887, where buf_1's read 0.877 at 9.99 ns, and its falling joins miss at the two lightest loads, where buf_1's held. So inv_8's low join at the lightest loads does not come from buf_1's weakness. Just above the floor of any driver, inv_8's pin edge is mostly its own Miller charge, which damps the receiver's sigma against the ideal source, and a stronger driver only moves that to a faster slew. mux2i_1 S with A0 low and A1 high comes down from 1.196 on buf_1 to 1.134 at 0.5 fF and from 1.142 to 1.109 at 1.55 fF, and still misses there, while the other S state holds on both edges.

Under the present rule an output edge moves only where its joins hold. inv_8's falling output therefore stays on the waveform. mux2i_1's falling output stays too, since one S state still misses. nand3_2's falling output could move to buf_4, but we have not moved it. It would need its rising-input rows above buf_4's floor run again, and the stage sigma study has no ratios of buf_4 against the coupled pair for the stage gate to read. The pending list holds it with the misses (``heskew-case:active-join``). fa_1's joins hold on both drivers, and into fa_1 the study's coupled points put buf_1 within 10% everywhere at 0.9 V (0.98 to 1.09), where the waveform misses at six. So fa_1 runs on buf_1 at 0.9 V on both edges, and its own table runs check its joins at every load.

The 0.9 V Monte Carlo slews stay the grid slews. Every delay figure at 0.9 V holds at its held-out points, so no fitted delay figure needs another slew. The slew sigma's bulge between grid slews (``heskew-case:slew-between-slews``) would need new grid slews, and with them new nominal tables for every cell at 0.9 V, which is the calculator issue's lever for the figures it reads raw.

fa_1 at 0.9 V on buf_1
~~~~~~~~~~~~~~~~~~~~~~

fa_1's tables at 0.9 V run on buf_1 above its floor, state by state, the held-out state A-COUT-B0CIN1 first and then the fifteen states that the probe paths use. fa_1 had no rows at the five Monte Carlo loads, so ``active.run_state`` runs the waveform's decks wherever an input edge lies below its floor, with the Monte Carlo engine's own blocks and seeds, and the state's rows of run 2026-12-21-a leave the moments file as it finishes. Above the floor each point runs its active decks, one set an input edge, and at the first slew that buf_1 reaches at each load both sources run with the same draws. Rows of run 2026-12-21-a stay in the file only for states that have not run yet, as raw rows of an unfinished state, which no gate or table reads.

Run 2026-12-22-b ran the first two states with fa_1's other output open in the active decks, while the waveform's decks below the floor load it. Run 2026-12-22-d loads it on both sides and ran those two states' active decks again beside fourteen more. A-SUM-B1CIN0 and A-SUM-B0CIN0, which no probe path uses, did not finish in the run and stand on the pending list as ``heskew-tables`` rows.

.. list-table:: fa_1 at 0.9 V on buf_1, runs 2026-12-22-b and 2026-12-22-d. Joins by input edge, the other figures by output edge, skewness with its points past 3 of 40
   :header-rows: 1

   * - State
     - Joins on buf_1 over the five loads
     - Delay sigma over mean
     - Delay skewness
     - Residual misses
     - Core-seconds of run 2026-12-22-d
   * - A-COUT-B0CIN1
     - rising 0.999 to 1.002, falling 0.999 to 1.000
     - rise 0.128 to 0.541, fall 0.079 to 0.189
     - rise 0.02 to 4.49 (5), fall 0.21 to 0.94 (0)
     - none
     - 4,210
   * - CIN-COUT-A0B1
     - rising 1.000 to 1.010, falling 0.998 to 0.999
     - rise 0.117 to 0.348, fall 0.072 to 0.203
     - rise -0.01 to 5.58 (5), fall 0.26 to 1.06 (0)
     - rise delay skewness 352.7 on 30
     - 3,970
   * - CIN-COUT-A1B0
     - rising 0.997 to 1.012, falling 0.998 to 0.999
     - rise 0.118 to 0.395, fall 0.073 to 0.186
     - rise 0.11 to 7.04 (7), fall 0.07 to 1.12 (0)
     - rise delay skewness 315.5 on 30
     - 4,375
   * - A-COUT-B1CIN0
     - rising 0.997 to 1.000, falling 1.000 to 1.000
     - rise 0.124 to 0.430, fall 0.077 to 0.183
     - rise 0.08 to 4.67 (4), fall 0.02 to 1.11 (0)
     - none
     - 4,595
   * - B-COUT-A0CIN1
     - rising 1.003 to 1.014, falling 0.999 to 0.999
     - rise 0.125 to 0.366, fall 0.077 to 0.185
     - rise -0.05 to 3.65 (3), fall 0.32 to 1.31 (0)
     - none
     - 5,945
   * - B-COUT-A1CIN0
     - rising 1.000 to 1.013, falling 1.002 to 1.004
     - rise 0.125 to 0.478, fall 0.075 to 0.186
     - rise -0.01 to 7.70 (4), fall 0.25 to 1.14 (0)
     - rise delay skewness 352.3 on 30
     - 4,695
   * - CIN-SUM-A0B0
     - rising 0.980 to 0.999, falling 0.999 to 0.999
     - rise 0.128 to 0.370, fall 0.066 to 0.168
     - rise 0.13 to 4.69 (3), fall 0.13 to 1.28 (0)
     - none
     - 3,691
   * - CIN-SUM-A0B1
     - rising 1.001 to 1.005, falling 1.000 to 1.000
     - rise 0.078 to 0.186, fall 0.124 to 0.185
     - rise 0.27 to 1.21 (0), fall 0.03 to 1.15 (0)
     - none
     - 5,216
   * - CIN-SUM-A1B0
     - rising 1.003 to 1.005, falling 0.999 to 1.000
     - rise 0.076 to 0.198, fall 0.123 to 0.212
     - rise 0.08 to 1.23 (0), fall -0.26 to 3.30 (1)
     - rise slew skewness 477.9 on 32
     - 4,386
   * - CIN-SUM-A1B1
     - rising 0.996 to 1.007, falling 1.002 to 1.005
     - rise 0.123 to 0.421, fall 0.067 to 0.186
     - rise 0.01 to 3.77 (3), fall 0.13 to 1.94 (0)
     - none
     - 3,362
   * - A-SUM-B0CIN1
     - rising 0.999 to 1.003, falling 1.000 to 1.000
     - rise 0.076 to 0.191, fall 0.118 to 0.188
     - rise 0.13 to 1.28 (0), fall -0.11 to 2.06 (0)
     - none
     - 4,423
   * - A-SUM-B1CIN1
     - rising 0.998 to 0.999, falling 0.999 to 1.000
     - rise 0.116 to 0.356, fall 0.069 to 0.191
     - rise 0.20 to 5.80 (5), fall 0.33 to 0.94 (0)
     - none
     - 3,420
   * - B-SUM-A1CIN1
     - rising 0.997 to 1.004, falling 0.998 to 0.999
     - rise 0.123 to 0.526, fall 0.072 to 0.183
     - rise 0.10 to 11.46 (2), fall 0.11 to 1.27 (0)
     - rise delay skewness 552.8 on 30
     - 3,689
   * - B-SUM-A1CIN0
     - rising 1.001 to 1.005, falling 1.001 to 1.003
     - rise 0.084 to 0.209, fall 0.126 to 0.200
     - rise 0.10 to 1.29 (0), fall 0.17 to 2.66 (0)
     - none
     - 4,919
   * - B-SUM-A0CIN0
     - rising 0.980 to 0.998, falling 0.999 to 0.999
     - rise 0.123 to 0.355, fall 0.069 to 0.145
     - rise 0.07 to 3.90 (1), fall 0.21 to 1.39 (0)
     - none
     - 3,560
   * - B-SUM-A0CIN1
     - rising 1.002 to 1.005, falling 0.999 to 1.000
     - rise 0.081 to 0.186, fall 0.124 to 0.184
     - rise 0.14 to 1.15 (0), fall 0.10 to 1.11 (0)
     - none
     - 4,926

Every join holds, within 0.980 to 1.014. Four states miss on their rising delay skewness with the cubic, so the moments file leaves out their fitted delay figures and the Liberty their delay LVF groups, while their slew figures and transition groups stand. CIN-SUM-A1B0 misses on its rising slew skewness and keeps its delay figures. Eleven states pass every fit. The core-seconds of A-COUT-B0CIN1 and CIN-COUT-A0B1 count their active decks alone, since their rows below the floor stand from run 2026-12-22-b.

fa_1's rising delay skewness at 0.9 V is hard to fit, as it was in run 2026-12-21-a, and the samples show why. At A-COUT-B0CIN1's lightest point (0.02 ns, 0.5 fF) the median rising delay is 1.13 ns with a robust sigma (1.4826 times the median absolute deviation) of 0.29 ns, while the two slowest of the 200 samples take 6.30 and 6.89 ns, 18 and 20 robust sigmas out. Without those two the skewness is 2.03 and the sigma 493 ps, against 4.49 and 722 ps with them. ``doc/probes/fa1_tail.py`` rebuilds that point's blocks with the run's seeds and runs the two far samples and a median one again with every internal node saved. COUT's pull-up gate (node a_76_199#) is pulled down through a stack of two minimum NMOS devices, X17 and the A-gated X12, and COUT rises only once that node is within about 0.05 V of ground. In both far samples X12 drew a threshold 176 and 190 mV high, 3.2 and 3.4 of the kit's sigma for a minimum nfet, which is about 55 mV against about 22 mV for the hvt PMOS. Setting X12 and X17 back to their nominal thresholds brings the two samples to 1.09 and 1.22 ns, while the COUT PMOS at nominal leaves them at 6.85 and 6.09 ns. The deck doesn't make the tail. Every internal node starts at its logic level, COUT crosses 50% once, and a lead of 20 ns before the edge, a start from logic levels or a print step twenty times finer moves the far samples by 0.23 ns at most. So the delay has a physical right tail from the kit's nfet mismatch at 0.9 V, and one device at 3.2 sigma or more turns up among 200 samples about one time in ten. The falling delays of the same state, through the NMOS, stay at skewness 0.21 to 0.94 at all 40 points, while five of the 40 rising points lie past 3. ``doc/probes/fa1_skewness.py`` reads run 2026-12-21-a's rows the same way: with the points past a skewness of 3 set aside, the plane and the quadratic pass on all four states that missed. No form, coordinate, added slew or longer window reaches this, because the sample skewness itself is dominated by one or two samples and its bootstrap error is no Gaussian width. The residual check stays as it is, and the misses stand listed with their statistics. The lever is in ``heskew-case:heavy-tails``, a calibration at the skewness these rows reach or a skewness estimate that one sample can't dominate.

The cost lies far below what runs 2026-12-22-b and -c counted but still past the plan's. In run 2026-12-22-d a state took 3,362 to 5,945 core-seconds, about three quarters of it in the 935 decks on buf_1, whose slow slews run windows of up to a few hundred nanoseconds at 11 samples a deck. Those runs shared eight cores among 10 to 19 workers, while run 2026-12-22-d ran eight workers on eight cores of another host, and the earlier counts came out about three times as high, by the sharing and the host together. The two states left take about 2.5 CPU-hours, and fa_1 at each of the other two corners about 20, against the 15 to 18 a corner that the plan counted for fa_1 on the waveform (design review J11).

fa_1's held-out points at 0.9 V lie where the committed rules put them on its grid, the load point at 0.365 ns and 2.18 fF and the ramp point at 7.48 ns and 0.723 fF, on A-COUT-B0CIN1. Run 2026-12-22-c ran them at 4,000 samples, on the waveform and again on buf_1 for the edges above its floor, and run 2026-12-22-d ran those three edges on buf_1 again with the other output loaded (the falling input at the load point and both inputs at the ramp point, 3,971 core-seconds). Every comparison passes, the largest at 0.56 of its allowance (the rising sigma at the load point, +5.63%, on the waveform), and the means lie within 0.6%. By the normal approximation the four comparisons fail by chance with a probability of 0.061, a figure computed after the load point's run had started (``heskew-case:fa1-held-out-plan``).

Each finished state commits the bootstrap covariance of its raw figures at every Monte Carlo point in ``moments/covariance__tt_025C_0v90.csv``, from the samples of its own run, for the path sigma bound. fa_1's 16 finished states carry it. The other 22 states at 0.9 V and every state at 1.2 and 1.8 V have none yet, because their samples are gone from ``build/``, and the states on buf_1 would need their active decks again, which ``heskew montecarlo-rederive`` does not run (``heskew-case:raw-covariance``).

Gate and cost
~~~~~~~~~~~~~

``moments/coupled.csv`` holds every pair, point and input edge with the calculator's slew, the net's real slew, the floor, the coupled pair's mean and sigma, the receiver's pin-to-output sigma, and each candidate's ratio with its interval. ``make pairs`` (``heskew pairs-check``) fails when the model of a receiver's present tables misses a point by more than 10% and the pending list does not name that receiver state, output edge and slew interval, when a listed state has no point that misses, and when a corner lacks a point or an edge. A corner listed as ``heskew-study`` may hold fewer points while its run goes on, and the gate takes what it holds. ``make pairs`` then runs the first blocks of nand3_2 C into inv_8 at its middle point at 0.9 V again, the coupled pair and the tables' model, from the set-up committed in ``moments/coupled_rerun.json``, and holds them to ``moments/coupled_rerun.csv`` within 1% or 0.5 ps. On two cores it took 21 seconds and reproduced the committed figures exactly.

Run 2026-12-21-c spent 14,899 core-seconds of Monte Carlo at 0.9 V in its last pass and 2,082 on inv_8's pairs before it, with part of inv_8's decks from an earlier pass at 200 samples, then 21,832 at 1.8 V and 18,055 at 1.2 V, 15.8 CPU-hours in all. The set-up's nominal runs took 111, 156 and 250 core-seconds. A deck of 6 to 20 receivers took 2.4 to 5.5 seconds alone on a core, its load included, and 2.8 core-seconds on average in the run. The active driver doubles the decks of a point above its floor, one a net edge.

First study, against a replayed real edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Pairs and sources
^^^^^^^^^^^^^^^^^

``python -m heskew.study sigma --run NAME`` takes each of the eight cells as a driver and each of the six cells of the specification as a receiver, 48 pairs a corner. A driver runs the arc state whose output edges are slowest at the middle of its grid by the committed tables, and the receiver's state turns with the driver, so each cell's states are covered in turn. Each stage carries the geometric middle of its own grid's loads, and the driver's input gets the middle of its grid's slews on the driver waveform. A nominal run of the pair on the tt section records the net between the stages at 15 shares of the swing.

Each receiver then runs alone into its own load, 200 Monte Carlo samples of it for every source below, with the same seeds for every source of a pair, so each source meets the same draws. A test runs one pair twice on the same input and gets the same delays bit for bit. The sources are the replayed real edge, the driver waveform at the real edge's 20 to 80% time, the driver waveform at 0.5, 0.71, 1.41, 2 and 2.83 times that slew (the ladder), and the candidates below. Every source of a pair shares one print step. The ratio of a source's delay sigma to the real edge's gets a 95% interval from 1,000 resamples that pick the same samples from both.

A few mismatch draws of fa_1 at 0.9 V find their operating point only by ngspice's dynamic gmin stepping. Its two notes failed 16 decks of one pair, so the engine now knows those two lines. A stepping that fails prints a warning and still fails the deck.

Results on the driver waveform
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Run 2026-12-20-d gave these ratios of the driver waveform's sigma to the real edge's, over both input edges of the 48 pairs. The mean-delay error is the receiver's mean delay on the driver waveform against the real edge's.

.. list-table:: Sigma on the driver waveform against the real edge, run 2026-12-20-d, 96 input edges a corner
   :header-rows: 1

   * - Corner
     - Sigma ratio
     - Median
     - Past 10%
     - Past 5%
     - Pairs listed
     - Worst pair
     - Mean-delay error
   * - tt_025C_0v90
     - 0.648 to 1.052
     - 1.000
     - 17
     - 27
     - 11
     - fa_1 CIN to COUT into inv_8, rising input
     - -9.3 to +14.1%
   * - tt_025C_1v20
     - 0.689 to 1.036
     - 0.955
     - 17
     - 43
     - 11
     - mux2i_1 A1 into inv_8, falling input
     - -9.3 to +8.1%
   * - tt_025C_1v80
     - 0.849 to 1.055
     - 0.979
     - 8
     - 28
     - 7
     - xnor2_1 A into inv_8, rising input
     - -5.1 to +7.2%

.. list-table:: Spread of the same figures over the 96 input edges of each corner
   :header-rows: 1

   * - Corner
     - Sigma ratio at the 10th, 25th, 75th and 90th percentiles
     - Mean-delay error at the 10th, 50th and 90th percentiles
     - Median absolute mean-delay error
   * - tt_025C_0v90
     - 0.797, 0.930, 1.002, 1.010
     - -4.4, +0.3, +2.9%
     - 1.24%
   * - tt_025C_1v20
     - 0.838, 0.919, 0.990, 1.003
     - -4.2, -0.3, +3.1%
     - 1.48%
   * - tt_025C_1v80
     - 0.917, 0.944, 1.004, 1.027
     - -1.4, +0.4, +3.4%
     - 1.29%

The paired intervals are narrow, half of them within 0.45% of the ratio and all within 3.8%, so the misses are not sampling noise. Of the 42 input edges past 10%, 35 have inv_8 as the receiver. Its input switches late in a rising edge (at 0.74 to 0.88 of the swing at 0.9 V) and, on a falling edge, only when the input has all but arrived. There its input draws 13 to 21 fF across the band about the switching level at 0.9 V, against a pin capacitance of 11.7 fF, so we take it that the receiver's own gate-drain charge slows the real edge just where it switches, which no lumped load shows. The other seven edges miss by 10 to 13% on nand3_2, a21oi_1 and xnor2_1 receivers. At 1.2 V the driver waveform's sigma runs low on most pairs, with a median ratio of 0.955.

Candidates
^^^^^^^^^^

We judged each candidate by the slew of the driver waveform that it would look the receiver's sigma up at, and read that sigma off the pair's ladder, linear in log sigma against log slew. One candidate also ran directly at every corner, and the ladder put it within -0.021 to +0.009 of its direct ratio. ``doc/probes/sigma_candidates.py`` reads the study's folder and prints the table below.

.. list-table:: Input edges past 10% out of 96 a corner, run 2026-12-20-d
   :header-rows: 1

   * - Candidate for the receiver's sigma lookup
     - 0.9 V
     - 1.2 V
     - 1.8 V
   * - driver waveform at the real 20 to 80% time, in use
     - 17
     - 17
     - 8
   * - median of the 288 real edges of the study as the waveform, run directly
     - 17
     - 15
     - 6
   * - 20 to 80% time of the driver alone into its load and the receiver's pin
     - 16
     - 16
     - 13
   * - the same with 1.5 times the pin
     - 23
     - 7
     - 15
   * - band of plus and minus 10% of the swing about the receiver's switching level, timed on the driver alone into its load and the pin, run directly
     - 35
     - 15
     - 45
   * - the same band timed on the driver into its load and the receiver's switching capacitance
     - 10
     - 19
     - 50
   * - the same band timed on the real edge at its own switching level
     - 4
     - 27
     - 52

The switching level is the receiver's input at its output's 50% crossing, and the switching capacitance is the charge that its input draws across the band over the band's voltage, both from nominal runs of the receiver on the driver waveform. The band model follows the slope where the receiver switches, and it does well at 0.9 V when it sees the real edge. At 1.8 V it overshoots, with median ratios of 1.10 and 1.14 on the switching capacitance and on the real edge. No candidate holds every pair at every corner, and none does much better than the driver waveform over the three corners together (42 input edges past 10%). The median real edge comes closest with 38, but its worst ratio at 0.9 V is 1.121 and its mean delays run from -8.0 to +18.8% there. In delay it brings single stages closer to the real edge on 40, 51 and 43 of the 96 input edges at 0.9, 1.2 and 1.8 V, with median absolute errors of 1.56, 1.32 and 1.30% against 1.24, 1.48 and 1.29% on the driver waveform, so it gains nothing there either. So the tables stay on the driver waveform, and every pair past 10% stands on ``signoff/pending`` by name with its ratios, 29 pairs in all. The calculator is to refuse a stage through a listed pair.

Gate and cost
^^^^^^^^^^^^^

``moments/pairs.csv`` keeps each pair's ratio on the driver waveform with its interval, its mean-delay error and the run. ``make pairs`` held these figures until the study against the coupled pair replaced them, and the pairs that they listed came off ``signoff/pending`` with it.

The study's cost comes from the sources that ran alone on eight workers with nothing else on the machine: one source of all 48 pairs took 1,120 to 1,524 core-seconds at 0.9 V, 716 to 933 at 1.2 V and 1,017 at 1.8 V. The two sources that the measurement needs, the real edge and the driver waveform, therefore cost about 1.7 CPU-hours over the three corners, and the nine sources of run 2026-12-20-d about 8. The nominal runs of the 0.9 V pairs with every candidate's took 2.5 minutes on two cores from an empty cache.

LVF groups
----------

Every timing group whose arc state has fitted delay figures in the moments file of its corner carries ``ocv_mean_shift_cell_rise``, ``ocv_std_dev_cell_rise``, ``ocv_skewness_cell_rise`` and their ``cell_fall`` counterparts. Where the state has fitted output-slew figures, which is every state with tables whose slew fits pass, except at the cells and corners listed under ``heskew-slew``, the group also carries the three moments of ``rise_transition`` and ``fall_transition``. Each table sits on the indices of its nominal table and uses its template. ``heskew/lvf.py`` reads the fitted columns at every grid point, refuses a state whose fitted figures cover only part of its grid or sit on another grid than the nominal tables, and converts to nanoseconds. The writer refuses a group without its two companions, a negative standard deviation and a table off its nominal indices. A state without those figures gets no groups of that kind, and stands on the pending list by name, under ``heskew-tables`` when it has no tables, under ``heskew-fit`` when its delay fits miss and under ``heskew-slew`` when its cell's load point misses on the slew. At 0.9 V the groups of the output edges on the active driver hold, above its floor, for the edge that the quiet buf_1 delivers at the pin, timed from buf_1's input with the nominal pin delay added back, and below the floor for the driver waveform.

Liberty's mean-shift is the mean less the nominal, because OpenSTA adds ``ocv_mean_shift`` to the nominal table. The moments file keeps the lead document's sign, the nominal less the mean. So the writer negates the fitted mean-shift, and a test reads nand3_2's rising delay back from both files at every grid point and finds the same mean.

The committed Liberty files in ``lib/`` carry the groups of the committed moments, so ``make check`` writes them again as they are, and signoff's rebuilt check compares them as it compares the nominal tables. A test writes the groups afresh from ``lib/`` and ``moments/`` and holds the committed groups to them.

OpenSTA in skew_normal mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make pocv`` (``heskew pocv``) runs OpenSTA 3.1 with ``sta_pocv_mode skew_normal`` on each written Liberty file. The path in ``sta/pocv_path.path`` has two stages, mux2i_1 from A0 with A1 and S low into a21oi_1 from A1 with A2 high and B1 low, with 2 and 5 fF of extra load and a 0.2 ns input slew. Both states have fitted delay figures at every corner, which inv_8 and nand3_2 lack at 1.8 V, and neither stands on the pending list as a receiver state of the stage sigma study. The path took xnor2_1 from A with B low until run 2026-12-21-c listed that state's falling output at 0.9 V and its delay groups left the library there, and the same run listed xnor2_1 from A with B high at 1.8 V. ``sta/pocv_path.v`` and ``sta/pocv_path.sdc`` are what ``heskew/sta.py`` writes for that description, and ``sta/pocv.tcl`` reports both input edges at quantiles 1 and 3 with the ``variation`` field, which prints each arc's nominal delay, mean-shift, standard deviation and skewness.

At quantile 1 the Cornish-Fisher term vanishes, so OpenSTA's arrival there is the path mean plus one sigma, and the reported sigma is that arrival less the sum of the printed nominal delays and mean-shifts. The hand calculation in ``heskew/pocv.py`` walks the path as OpenSTA does. It takes each stage's load from the next pin's rise or fall capacitance in the Liberty file plus the extra load, looks the nominal delay and output slew up in the Liberty tables, and looks the fitted mean-shift, sigma and skewness up in the moments file, each by bilinear interpolation at the stage's input slew and load. It adds the means, the variances and the third cumulants, and puts the arrival at quantile q at the mean plus sigma times q + (q^2 - 1) skewness / 6. Every stage figure and the path's mean, sigma and arrival at both quantiles must agree within 0.2% or 5 fs (skewness 0.2% or 1e-4). OpenSTA prints a driver's slew as the slew's own quantile where its state has transition groups, so the check holds each printed slew to the nominal slew plus the transition mean-shift and that quantile, which on today's path holds xnor2_1's transition groups at 1.2 and 0.9 V and a21oi_1's at 0.9 V. The other stages' slew figures are left out under ``heskew-slew``, and their printed slew is the nominal one. A factor of 2 in one stage's standard deviation, swapped rise and fall groups, the lead document's sign of mean-shift and transition groups that the moments file lacks each fail the check in a test. The Liberty's nominal delay must also lie within 1% or 0.5 ps of the moments file's nominal table, the rebuilt allowance, since CI's sampled states are simulated again. The fresh log must also match the expected report of its corner in ``sta/``, line for line with numbers within that allowance. ``heskew pocv --expected`` writes those reports.

.. list-table:: OpenSTA in skew_normal mode against the hand calculation, on the Liberty files of runs 2026-12-20-b, 2026-12-20-e and 2026-12-21-a with the groups that run 2026-12-21-c leaves out
   :header-rows: 1

   * - Corner
     - Input edge
     - Mean (ns), reported and calculated
     - Sigma (ps), reported and calculated
     - Skewness
     - Arrival at quantile 3 (ns), reported and calculated
   * - 1.8 V
     - rise
     - 0.248608, 0.248608
     - 6.798, 6.798
     - 0.104
     - 0.269945, 0.269945
   * - 1.8 V
     - fall
     - 0.275552, 0.275553
     - 6.076, 6.075
     - 0.090
     - 0.294505, 0.294505
   * - 1.2 V
     - rise
     - 0.739410, 0.739408
     - 25.232, 25.234
     - 0.228
     - 0.822794, 0.822794
   * - 1.2 V
     - fall
     - 0.792398, 0.792398
     - 30.106, 30.106
     - 0.140
     - 0.888347, 0.888347
   * - 0.9 V
     - rise
     - 5.320383, 5.320384
     - 555.629, 555.629
     - 0.438
     - 7.311949, 7.311950
   * - 0.9 V
     - fall
     - 6.350864, 6.350865
     - 504.943, 504.943
     - 0.370
     - 8.114564, 8.114564

At 0.9 V the path's skewness reaches 0.44, and the arrival at quantile 3 lies 0.32 ns past the Gaussian mean plus three sigma on the rising input.

OpenSTA looks the second stage up at the first stage's nominal output slew. It adds neither the transition mean-shift nor the slew's spread to the next stage's lookup, and prints the driver pin's slew as the slew quantile. So the hand calculation follows the nominal slew, while our calculator is to look stages up at the mean output slew. OpenSTA also prints zero moments, with no warning, for an arc without LVF groups, which the check catches as a standard deviation of zero against the fitted one. Its JSON report gives arrivals without the mean-shift and the sigma term, so we read the full text report.

CI time
-------

We timed ``.ci/run`` on a fresh clone of commit c47c27b under ``taskset -c 0,1``, with an empty build folder and cache, an empty HOME and a copy of ``shared/`` beside it. Small probes ran on the other cores. The stamps that ``.ci/run`` and the Makefile print give the stages. The run exited 0 with SIGNOFF PASS.

.. list-table:: ``.ci/run`` on two cores, commit c47c27b
   :header-rows: 1

   * - Stage
     - Minutes
     - Target
   * - set-up (virtual environment and packages)
     - 0.6
     - 4, with the tests
   * - unit tests (all of them, with 8 listed misses)
     - 5.2
     -
   * - pending-list gate check
     - 0.0
     -
   * - Monte Carlo tables count, form study over 132 datasets a figure, residual and held-out gates with the load and ramp points, 33 committed decks of inv_8 at 0.9 V again
     - 7.1
     - 6, with the pairs
   * - stage sigma study against the coupled pair, its gate with the joins, and three committed decks of one pair point at 0.9 V again
     - 0.2
     -
   * - nominal tables, 27 sampled arc states and every pin capacitance of eight cells at three corners, and the Liberty files with their LVF groups
     - 3.4
     - 15
   * - OpenSTA in skew_normal mode on the two-stage path, three Liberty files
     - 0.1
     -
   * - Yosys mapping, three Liberty files
     - 0.0
     -
   * - probe paths, 18 paths at three corners
     - 3.0
     -
   * - sign-off
     - 0.3
     - 30
   * - whole run
     - 19.9
     - 60

The Monte Carlo stage and the pairs together take 7.3 minutes, past their 6-minute target, since the form study now fits nine sigma forms, five polynomials and the slew forms on 132 datasets a figure. The same clone of commit 52916a5 took 27.8 minutes beside run 2026-12-21-h on the other six cores, 10.0 of them in the Monte Carlo stage. The run on commit cbef675 took 17.6 minutes, with 3.1 for the Monte Carlo stage and 4.9 for the nominal sample.

The run on commit 28a2b48 took 17.6 minutes as well, with 2.7 for the Monte Carlo stage and 0.7 for the stage sigma pairs. The Monte Carlo stage had fallen from 5.4 to 2.7 minutes there, since the form study fits the three delay figures only, though over more datasets. The run before, on commit 9eeb32b with other jobs on the machine, took 21.2 minutes.

The form study fits every candidate form on every dataset, and with five cells it was most of the Monte Carlo stage. It now fits each form once, in a pool of the usable cores. On the 36 datasets a figure of the first 18 arc states at their corners, on two cores beside other jobs, the study took 4.2 minutes in one process before that change and 1.7 in a pool of two after it. The run before, on commit c93584f, took 16.6 minutes, with the Monte Carlo gates at 3.7 and the nominal sample at 4.7.

Before commit c93584f the runner sized its pool by all eight cores of the machine, so under ``taskset`` it ran eight workers on two cores. On commit 2255ba1 that made the nominal sample take 9.8 minutes and the whole run 22.2. The Monte Carlo gates and the pairs together took 6.0 minutes on commit 9eeb32b, at the 6-minute target, and 3.4 on commit 28a2b48. The form study grows with each state that the next tables add. The same stages took 2.3, 5.9 and 3.3 minutes for the Monte Carlo gates, the nominal sample and the probe paths on commit 55ace72. The nominal sample took 3.6 minutes and the probe paths 2.4 on commit 47636a7 with no other job on the machine.

We have not timed the full characterisation on two cores. At four times its 16.9 minutes on eight it would take over an hour, so CI runs the sample on the committed grids instead. The sample's cost grows with the number of sampled states and with the capacitance runs, which cover every arc state of every cell.
