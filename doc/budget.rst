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

Whole run
---------

A run of ``.ci/run`` on a clean clone of commit 44684b7, pinned to two cores with CI set, an empty HOME folder and the system packages already installed, took 1,005 s, under 17 minutes. It holds the own tests, the arrangement DRC, the characterisation above and the sign-off run.

Most of the remaining budget belongs to parts that are not built yet: the routed block, the other eight cells and the mismatch study. Each part measures its own step on two cores when it lands.
