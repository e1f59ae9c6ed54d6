Run 2026-12-22-a
================

The stronger quiet cell at 0.9 V, its floors at every receiver pin and its joins with the driver waveform, and buf_1's joins at fa_1's pins. No table was written.

What ran
--------

.. list-table::
   :header-rows: 1

   * - Part
     - Command
     - Core-seconds
   * - buf_4's floors at every receiver pin
     - ``python -m heskew.coupled --floors --model strong --corners tt_025C_0v90``
     - 139
   * - floors of buf_2, buf_4 and buf_8, for the choice of cell
     - ``python doc/probes/active_floors.py``
     - 65, 118 and 182
   * - buf_4's joins on inv_8 and the three nand3_2 states, every Monte Carlo load
     - ``python -m heskew.active --model strong --joins-only --cell inv_8`` and ``--cell nand3_2``
     - 1,397, then 1,522, 1,955 and 2,141
   * - buf_4's joins on the two S states of mux2i_1, every Monte Carlo load
     - ``python -m heskew.active --model strong --joins-only --cell mux2i_1 --states S-Y-A00A11 S-Y-A01A10``
     - 1,877 and 1,479
   * - buf_4's joins on four fa_1 states at the lightest load
     - ``python -m heskew.active --model strong --joins-only --lightest --cell fa_1``
     - 1,240, 1,187, 1,082 and 1,236
   * - buf_1's joins on the same fa_1 states
     - ``python -m heskew.active --model active --joins-only --lightest --cell fa_1``
     - 1,310, 1,060, 1,056 and 946

Each join point ran 200 samples on each source with the same draws. The cores were shared by 10 to 19 workers on eight cores, so the core-seconds, which count each deck's wall time in its worker, run high by up to about half. A first run of mux2i_1's A0 state on buf_4 was stopped before it finished, and its decks are not counted. The parts above add up to 19,992 core-seconds (5.6 CPU-hours) by these counts.

Figures
-------

``moments/floors__strong.csv`` holds buf_4's floors, ``moments/joins__strong.csv`` its joins, and ``moments/joins.csv`` buf_1's joins at fa_1 beside the earlier ones. ``doc/method.rst`` (The stronger cell at 0.9 V) tabulates them. buf_4 mends nand3_2's joins and misses inv_8's and mux2i_1 S-Y-A00A11's at the two lightest loads. fa_1's joins hold on both drivers at the lightest load, from 0.995 to 1.013.
