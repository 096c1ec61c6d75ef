CI budget
=========

CI must finish within 60 minutes on a machine with two cores. Each step of ``make test`` was timed on a clean clone of commit 2bac2ab, pinned to two cores by ``taskset -c 0,1``, with an empty HOME folder. A whole run of ``.ci/run`` on another clean clone of the same commit, pinned the same way with CI set and the system packages already installed, took 502 s.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Wall time
   * - own tests
     - ``make unit``
     - 273 s
   * - layouts of the two drawn cells
     - ``make layout``
     - 2 s
   * - kit DRC of every arrangement
     - ``make arrange``
     - 60 s
   * - sign-off
     - ``signoff run signoff/glean.toml``
     - 170 s
   * - total
     -
     - 505 s, under 9 minutes

The own tests run the gate decks of both cells at typ for the cross-checks, and ngspice and Magic on cases of their own for the runner, the layout build and the template. The sign-off step holds the kit DRC of each cell (32 s), the abutment arrays (38 s), the leakage bench at thirteen corners on the extracted netlists (75 s for the spec check) and the fault copies (94 s for three faults), partly in parallel.

Characterisation
----------------

``make lib`` characterises the two drawn cells at the five Liberty views. On a clone of commit 3eec432, pinned to two cores by ``taskset -c 0,1`` with CHAR_JOBS left at its default of one worker a core, it took 380 s. The arcs, bends and width decks hold three quarters of the instance time points of that run.

The CI budget allows 10 minutes for ten cells at five views. Scaled from the two cells, ten would take about 1,900 s, or 32 minutes, which misses that line and would take the whole budget to about 70 minutes against 60. signoff/pending holds the miss as budget:characterisation.

Benches
-------

The spec check of ``signoff`` runs the leakage deck and the five extracted benches of both central cells at thirteen corners, with the toggle bench's second deck for the kit cell. On commit 61c267e, ``signoff run signoff/glean.toml --only spec,goals`` pinned to two cores by ``taskset -c 6,7`` took 387 s. That is about 190 s a cell against the line of 90 s for a cell's benches, and signoff/pending holds the miss as budget:benches. One run of each bench for the up-shifter at typ, on one core and outside ``signoff``, took the times below, which include reading the models and the operating point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Step cap
     - Time at one corner
   * - swing
     - 20 ps
     - 3.4 s
   * - startup
     - 50 ps
     - 4.6 s
   * - input_limits
     - 20 ps
     - 5.7 s
   * - gate_stress
     - 20 ps through the cycles, 500 ps through the hold
     - 5.6 s
   * - toggle, the cell and its kit cell
     - 5 ps
     - 9.7 s

The toggle bench keeps the finest cap because the slews of Y need it to stay within 1 ps of a run at a quarter of the cap. The own tests of the benches add about 2 minutes on one core, most of it for that comparison of every bench with a quarter of its caps.

Register bank
-------------

``make block`` builds glean_bank through OpenROAD-flow-scripts, writes its figures and runs the block check. With the sources of commit 79502db, pinned to two cores by ``taskset`` with NUM_CORES=2, it took 94 s against the 3 minutes that the budget allows. The routed check of ``signoff`` alone, run with ``--only routed`` on two cores on a bank built the same way, took 27 s for the kit's DRC and LVS of the merged GDS. Inside the whole sign-off run of the CI run below it took 62 s, beside the other checks. The bank tests of ``make unit`` read the routed bank in about 1 s, and the block check's own tests take about 10 s.

Whole run
---------

A run of ``.ci/run`` on a clean clone of commit a8c18d9, pinned to two cores by ``taskset -c 0,1`` with CI set, an empty HOME folder and the system packages already installed, ran ``make test`` in 1,789 s, just under 30 minutes. The steps below are read from the times at which each step wrote its last file, so each holds whatever ran with it.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
   * - layouts and extraction of the two cells and the two kit cells
     - 12 s
   * - register bank, ``make block``
     - 103 s
   * - own tests, 452 of them
     - 433 s
   * - kit DRC of every arrangement
     - 60 s
   * - characterisation
     - 518 s
   * - sign-off run, whose spec check took 546 s
     - 666 s

The run before the benches, on commit 79502db, took 1,044 s. The characterisation took 518 s in this run against the 380 s of the run on commit 3eec432 above, with the same two cells and views.

Most of the remaining budget belongs to parts that are not built yet: the other eight cells and the mismatch study. Each part measures its own step on two cores when it lands.
