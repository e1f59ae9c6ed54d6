Nominal characterisation method
===============================

Heskew builds nominal NLDM tables from its own ngspice runs on the kit's cell netlists. This page describes the chain as it stands, with the figures measured on it. Monte Carlo tables, the path calculator and the path references are not built yet and stand on ``signoff/pending``.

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
   * - Decks
     - arc states, grid, corner
     - decks from the templates in ``decks/``
     - ``heskew/decks.py``
   * - Simulation
     - decks
     - measured delays, slews and charges, cached under ``build/cache``
     - ``heskew/ngspice.py``, ``heskew/runner.py``
   * - Nominal tables
     - measurements
     - ``build/nominal/CELL__CORNER.json``
     - ``heskew/nominal.py``
   * - Liberty
     - nominal tables
     - ``build/lib/heskew__CORNER.lib``
     - ``heskew/liberty.py``, ``heskew/flow.py``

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

Decks and measurement
---------------------

A deck holds one DUT a table point, each with its own straight-ramp source on the switching input, side inputs tied to the rails and every output loaded with the table load. The ramp runs 0 to 100% in slew / 0.6. The first edge rises and the second falls after the whole first ramp plus a settling time of max(1 ns, 5 (abs(delay) + output slew)) of the slower edge. The deck writer refuses source times that do not increase, and the engine fails any deck that prints a warning.

All DUTs of a deck share one input slew and one settling time, so every DUT switches at the same two instants. Our first decks gave each DUT its own window, and the many separate edges cost about ten times as much simulation. Decks stay within a cap of 400 transistors.

Delay runs from the input crossing 50% of VDD to the output crossing 50%, and slew is the 20 to 80% output time. Both are ``.meas`` lines. Pin capacitance is the charge drawn from the input's source over a full swing divided by VDD, at the lightest table point, averaged over the pin's sensitising states. We run with ``.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` and a print step of one two-hundredth of the run, which ngspice also takes as its largest step.

A record with no crossing is run once more with a window four times longer, and so is a record whose own edges need a longer window than it was given. A second miss leaves the arc state out of the written library and names it in the run's summary.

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

A sizing pass runs every arc state at the top input slew into 2 fF and 50 fF with the first-pass window. The largest load of the cell is where the slower output edge of its slowest state reaches the top of the slew range, and the same pass sizes the windows of the grid. Both indices start as seven-point geometric series from 0.01 or 0.02 ns and 0.5 fF.

The sign-off compares each table halfway between grid points. We simulate the centre of every interval, and where bilinear interpolation misses the simulated centre by more than 3% or 1.5 ps we split that interval. The split goes along the axis whose curvature predicts the larger error, or along both when they are close. Up to three rounds run, by count. On the default set no centre was left past the target.

.. list-table:: Final grids of ``heskew characterize`` on the default set
   :header-rows: 1

   * - Cell
     - Corner
     - Slews by loads
     - Largest load (fF)
     - Decks
   * - inv_8
     - tt_025C_1v80
     - 13 by 13
     - 403.8
     - 61
   * - inv_8
     - tt_025C_1v20
     - 14 by 13
     - 683.0
     - 63
   * - inv_8
     - tt_025C_0v90
     - 16 by 15
     - 708.4
     - 67
   * - nand3_2
     - tt_025C_1v80
     - 13 by 12
     - 186.4
     - 57
   * - nand3_2
     - tt_025C_1v20
     - 11 by 11
     - 256.2
     - 36
   * - nand3_2
     - tt_025C_0v90
     - 13 by 11
     - 86.2
     - 56

Simulation engine
-----------------

ngspice 45 runs as a shared library through ctypes, one library load a worker process. Each worker has its own run folder under ``build/run``, runs with one thread, is recycled after 40 decks and is sized into the pool by cores and by free memory at 0.9 MB a transistor. A deck that crashes its worker runs once more in a fresh one, and a second crash fails it. The engine fails a deck on any warning or error line, on any line it does not know, and on any measurement line it cannot parse.

Decks read a model subset that ``heskew/kit.py`` derives at run time from the combined library's ``tt`` or ``tt_mm`` section. It keeps every top-level ``.param`` and ``.option`` and the subcircuits of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt. The ``.option scale=1.0u`` lines must stay, since the cell netlists give sizes in that scale. ``tests/test_models.py`` runs inv_8 and nand3_2 at every corner on the subset and on the full section, nominal and under ``.options seed=5``, and requires identical figures.

Results are cached under ``build/cache`` by the SHA-256 of the deck text, the ngspice version and the size and time of every included file.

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

Sign-off figures
----------------

These come from ``signoff run signoff/heskew.toml`` after ``heskew characterize`` on the default set.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - median error against the kit's tt_025C_1v80 tables
     - 8.3% (limit 25% for plain netlists)
   * - largest error at a grid point, delay or slew
     - 0.7%
   * - largest error between grid points
     - 2.4% (inv_8 fall delay at 1.8 V)
   * - arcs items passed
     - 108 of 108

The kit ships no tt tables at 1.2 or 0.9 V, so the sign-off compares only tt_025C_1v80 with the kit.

CI time
-------

We timed ``.ci/run`` on a fresh clone under ``taskset -c 0,1`` (commit "CI stage stamps, empty and garbled deck tests"), with an empty build folder and cache. The stamps that ``.ci/run`` and the Makefile print give the stages.

.. list-table:: ``.ci/run`` on two cores
   :header-rows: 1

   * - Stage
     - Minutes
     - Target
   * - set-up (virtual environment and packages)
     - 1.3
     - 4, with the tests
   * - unit tests (178)
     - 1.8
     -
   * - nominal tables, two cells at three corners
     - 12.6
     - 15
   * - sign-off
     - 0.2
     - 30
   * - whole run
     - 15.8
     - 60

The nominal stage grows with the number of arc states. The two cells here have 4 of the 37, so the other four cells need a cheaper grid method before they fit the same budget.
