CI budget
=========

CI must finish within 60 minutes on a machine with two cores. Each step of ``.ci/run`` was timed on a clean clone of commit ba5fa73, with every step pinned to two cores by ``taskset -c 0,1`` and no other heavy work on the machine. The clone had no build folder, and the system packages were already installed, so the package step shows only the time to check them.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Wall time
   * - system packages
     - ``apt-get update`` and ``apt-get install`` of make, patch, git, tcl8.6 and tcllib
     - 4 s
   * - own tests
     - ``make unit``
     - 88 s
   * - layouts of the two drawn cells
     - ``make layout``
     - 2 s
   * - kit DRC of every arrangement
     - ``make arrange``
     - 56 s
   * - sign-off
     - ``signoff run signoff/glean.toml``
     - 132 s
   * - total
     -
     - 282 s, under 5 minutes

The sign-off step holds the kit DRC of each cell (27 s), the abutment arrays (39 s), the leakage bench at thirteen corners on the extracted netlists (90 s for the spec check) and the fault copies (41 s for four faults), partly in parallel. The fault lsup_ss_no_keeper came after this run and adds one more copy, build and leakage run.

The plan's estimate for the full library was 56 minutes. Most of it belongs to parts that are not built yet: characterisation of ten cells at three corners, the routed block, the other eight cells and the mismatch study. The figures above leave about 55 minutes for them, and each part measures its own step on two cores when it lands.
