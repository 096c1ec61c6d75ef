Characterisation
================

The characteriser in char/ times each drawn cell at the five Liberty views from the netlist that ``signoff extract`` writes, build/extracted/CELL.spice, and writes one Liberty file for each view and one Verilog model for each cell. ``make lib`` runs it into build/lib and build/verilog, and ``make lib-update`` copies the result into lib/ and verilog/ and runs the Liberty check on it. The [[rebuilt]] entries of signoff/glean.toml compare the committed views with a fresh run.

The characteriser reads the cell table in cells/library.tcl, which the limits generator reads too. A row gives the cell's direction, level-shifter type, function, signal pins with their rails, whether it stores its state on CTRL, and the latch nodes at rest with A high and with A low.

Views
-----

Each view is the corner of the same name in the locked limits, and signoff/glean.toml attaches each file to that corner by name.

============ ======= ====== ====== ============ ==========================================
View         Process VDD    VDDH   Temperature  File
============ ======= ====== ====== ============ ==========================================
typ          tt      1.20 V 3.30 V 25 C         lib/glean_typ_1p20V_3p30V_25C.lib
slow         ss      1.08 V 3.00 V 125 C        lib/glean_slow_1p08V_3p00V_125C.lib
fast         ff      1.32 V 3.60 V -40 C        lib/glean_fast_1p32V_3p60V_m40C.lib
ss_cold      ss      1.08 V 3.60 V -40 C        lib/glean_ss_cold_1p08V_3p60V_m40C.lib
sf_cold_lo   sf      1.08 V 3.60 V -40 C        lib/glean_sf_cold_lo_1p08V_3p60V_m40C.lib
============ ======= ====== ====== ============ ==========================================

Method
------

Every deck includes the kit's .spiceinit, the view's sections of cornerMOSlv.lib and cornerMOShv.lib, its temperature and both supplies. Each instance of the cell in a deck has its own VDD, VDDH and A sources, so that the current of each supply is measured alone, and VSS is ground. A is a straight ramp between VSS and A's own rail, and a slew is the time from 20% to 80%, so the whole ramp lasts the slew divided by 0.6. Delays run between the 50% points of each pin's own rail and slews between the 20% and 80% points of Y's rail.

A deck holds every point of one cell and view as an instance of its own, and a search holds one instance for each candidate. A pool of CHAR_JOBS workers runs the decks, by default one for each core, each deck in its own folder under build/char/CELL/VIEW with one ngspice thread. A view takes four decks and up to three more.

=============== ==================================================== =============
Deck            Contents                                             Stage
=============== ==================================================== =============
edge            the slowest edge, coarse                             1
edge_refine     the slowest edge, between the last pass and the      2
                first failure, when an edge failed
arcs            the base grid, rise and fall                         3
width           the narrowest pulse at three transitions, coarse     3
hold            the stated edge after holds of 20 and 40 ns and      3
                after three cycles at 200 MHz
bends           the rows and columns added where a table bends       4
width_refine    the narrowest pulse, between the widest failure      4
                and the next pass
=============== ==================================================== =============

Every deck is solved with KLU. With 50 instances the operating point at ss_cold fails gmin and source stepping otherwise, and ngspice's transient fallback leaves charging currents that show up as leakage, so a run whose log shows that fallback fails. The step is capped at 100 ps with a relative tolerance of 1e-4 and a truncation tolerance of 1 in the arcs and hold decks. In a comparison on the up-shifter's slow arcs deck, made before KLU was added, this kept every delay within 0.2% and every slew within 2.6% of a run with a 2 ps step, in about an eighth of its time. Every deck prints its last instant beside its stop time, and a run that ended short fails. A measure that is missing or is no number stops the characteriser with the deck's folder.

Arcs
----

Each arc starts from the DC operating point with A at its starting level, as the arcs check of `signoff` does. The up-shifter's delay depends on how long A was held, so the hold deck also measures the stated edge after the opposite edge and a hold, and the two holds must agree within 1%. The operating point gives the largest delay of these, so the tables are the slower side of the spread.

The grid has five input slews and five loads. The slews are 20 ps, 44.72 ps, the stated 0.1 ns edge, the geometric mean of 0.1 ns and the top, and a top at 95% of max_transition. The loads are 1, 3, 10, 30 and 80 fF, and max_capacitance on Y is the top load. A point bends its row or column when the straight line between its neighbours misses it by more than 5% and 2 ps, and then the midpoints of both its intervals are added as whole rows or columns, in one pass.

=================== ===========================================================================
Figure              Definition
=================== ===========================================================================
delay, slew         from the arcs deck at each grid point
internal power      energy from VDD and from VDDH over the whole run, 20 ns past the slowest
                    ramp, less each supply's leakage over that time, and less the load's CV²
                    on the supply of Y's rail when Y rises, one group for each related_pg_pin
capacitance         charge drawn from A's source over the same window, less its leakage, over
                    A's swing, at the stated edge and 10 fF, for each direction
leakage             power from each supply at the operating point, in each state of A; the
                    power drawn through A counts in the group of A's rail
=================== ===========================================================================

Input limits
------------

A single-supply cell keeps its state as charge on CTRL, so A carries max_transition and min_pulse_width. Every search pulse starts from an operating point with CTRL held at 0 V and the latch in the state of A's starting level, which the pulse must overturn. A rests 3 ns at its starting level before the pulse, and the low-pulse limit depends on this lead-in, because CTRL charges during it. A pulse passes when Y rests within 10% of its starting rail as the pulse begins, reaches 90% of its swing, and is back within 10% of its starting rail 5 ns after the closing ramp ends. The extracted input_limits bench must use the same sequence.

The edge search runs a high and a low pulse 10 ns wider than the ramp at slews of 0.1, 0.2, 0.4, 0.8, 1.6 and 2.5 ns, and an edge passes when both pulses pass. The found edge is the last slew from which every smaller one passed, refined once by four slews between it and the first failure, and max_transition is the found edge less 10%. The search stops at 2.5 ns, the largest slew of the kit's own tables, so a cell with no failing edge states 2.273 ns.

The width search runs at the first, middle and top slews of the grid. At each it tries high and low pulses whose width is the whole ramp, the narrowest pulse that reaches the rail, and then 0.25, 0.5, 1, 2, 4 and 10 ns more. The found width is the narrowest from which every wider one passed, refined once by four widths below it, and the stated min_pulse_width is the found width plus 10%. The table covers only the transitions at which some width failed. A cell that stores its state on CTRL and shows no failing width at any searched transition stops the characteriser.

`signoff` does not simulate a pulse width on a cell whose output follows its input, and reports such a constraint as not simulated. The project's input_limits bench is therefore the only judge of max_transition and min_pulse_width after extraction.

Results
-------

The figures below come from the run of ``make lib`` at commit 3eec432 under ``taskset -c 0,1``, which wrote the committed views. No edge failed within 2.5 ns, so max_transition on A is 2.273 ns in every view of both cells. The width tables give the stated min_pulse_width in ns at each transition in ns.

================= ============ ====================================== ======================================
Cell              View         High pulse                             Low pulse
================= ============ ====================================== ======================================
glean_lsup_ss_x1  typ          1.577 at 0.02, 1.723 at 0.1            0.2567 at 0.02, 0.4033 at 0.1
glean_lsup_ss_x1  slow         3.117 at 0.02, 2.823 at 0.1,           0.4767 at 0.02, 0.6233 at 0.1
                               4.178 at 2.159
glean_lsup_ss_x1  fast         1.027 at 0.02, 0.9533 at 0.1           0.1467 at 0.02, 0.2933 at 0.1
glean_lsup_ss_x1  ss_cold      1.577 at 0.02, 1.503 at 0.1,           0.6967 at 0.02, 0.8433 at 0.1,
                               4.838 at 2.159                         4.453 at 2.159
glean_lsup_ss_x1  sf_cold_lo   1.357 at 0.02, 1.503 at 0.1,           0.6967 at 0.02, 0.9533 at 0.1,
                               4.013 at 2.159                         4.838 at 2.159
glean_lsdn_ss_x1  typ          0.8067 at 0.02, 0.7333 at 0.1          0.2567 at 0.02, 0.3483 at 0.1
glean_lsdn_ss_x1  slow         1.357 at 0.02, 1.503 at 0.1            0.4767 at 0.02, 0.5683 at 0.1,
                                                                      4.068 at 2.159
glean_lsdn_ss_x1  fast         0.4217 at 0.02, 0.4033 at 0.1          0.1467 at 0.02, 0.2933 at 0.1
glean_lsdn_ss_x1  ss_cold      1.797 at 0.02, 1.723 at 0.1            0.3667 at 0.02, 0.4583 at 0.1,
                                                                      4.013 at 2.159
glean_lsdn_ss_x1  sf_cold_lo   0.9167 at 0.02, 0.9533 at 0.1          0.3117 at 0.02, 0.4033 at 0.1
================= ============ ====================================== ======================================

No high pulse of the down-shifter fails at a 2.159 ns transition at any view, so its high-pulse tables stop at 0.1 ns.

The hold deck of the same run gives the delays at a 0.1 ns edge into 10 fF, in ns. Its first column measures again the state that the tables use.

================= ============ ====== ================ ================ =====================
Cell              View         Edge   Operating point  After 40 ns hold After three cycles
================= ============ ====== ================ ================ =====================
glean_lsup_ss_x1  typ          rise   1.482            1.244            1.014
glean_lsup_ss_x1  typ          fall   0.458            0.435            0.432
glean_lsup_ss_x1  slow         rise   2.405            2.297            1.464
glean_lsup_ss_x1  slow         fall   0.770            0.731            0.709
glean_lsup_ss_x1  fast         rise   0.928            0.801            0.742
glean_lsup_ss_x1  fast         fall   0.313            0.300            0.299
glean_lsup_ss_x1  ss_cold      rise   1.772            1.650            1.262
glean_lsup_ss_x1  ss_cold      fall   1.013            0.714            0.707
glean_lsup_ss_x1  sf_cold_lo   rise   1.530            1.439            1.136
glean_lsup_ss_x1  sf_cold_lo   fall   1.164            0.811            0.794
glean_lsdn_ss_x1  typ          rise   0.675            0.607            0.607
glean_lsdn_ss_x1  typ          fall   0.310            0.310            0.311
glean_lsdn_ss_x1  slow         rise   1.162            1.163            1.161
glean_lsdn_ss_x1  slow         fall   0.555            0.555            0.552
glean_lsdn_ss_x1  fast         rise   0.380            0.315            0.315
glean_lsdn_ss_x1  fast         fall   0.206            0.206            0.206
glean_lsdn_ss_x1  ss_cold      rise   1.532            1.470            1.468
glean_lsdn_ss_x1  ss_cold      fall   0.436            0.436            0.432
glean_lsdn_ss_x1  sf_cold_lo   rise   0.885            0.834            0.834
glean_lsdn_ss_x1  sf_cold_lo   fall   0.377            0.377            0.377
================= ============ ====== ================ ================ =====================

Misses
------

The characteriser writes build/char/summary.txt with its figures and its misses, and ``make lib`` then fails on any miss that signoff/pending does not list. A settled delay above the 2.5 ns half period of the stated 200 MHz rate is a miss, as is a min_pulse_width above it at the stated 0.1 ns edge or faster, and so are two holds that differ by more than 1%. The run above has one miss, char:min_pulse_width:glean_lsup_ss_x1/slow, where high pulses need 2.823 ns at 0.1 ns and 3.117 ns at 20 ps.

Verilog
-------

verilog/CELL.v is a ``celldefine`` module with the cell's function and a specify block. Its two delays are the typical view's cell_rise and cell_fall at the stated 0.1 ns edge and 10 fF, which are grid points.

Liberty check
-------------

`signoff` reads none of the level-shifter attributes, so char/check.tcl reads every view against the cell table and the locked corners. It checks the voltage_map against the view's corner, is_level_shifter and level_shifter_type against the direction, input_voltage_range and output_voltage_range against the range of each rail over all thirteen corners, the three pg_pins, every signal pin with its direction, related_power_pin and related_ground_pin, the function, the isolation attributes where the function has an enable, and max_transition on a cell that stores its state on CTRL. ``tclsh char/check.tcl FILE...`` prints each problem and exits 1 on any.

Tests
-----

============================ ====================================================================
File                         Covers
============================ ====================================================================
tests/char.test              the pass rule and the picks of both searches at and just past their
                             limits, worst-of picks in both orders, missing and garbled measures
                             and netlists, the stop on a stored cell with no failing width, the
                             miss rules, and runs cut short or from a failed operating point
tests/views.test             the committed views against the Liberty check, each Verilog delay
                             against its table entry and a second simulation, two holds within
                             1%, the min_pulse_width table between its points and max_transition
                             against simulations of their own
tests/liberty.test           a failing case for each wrong attribute of the Liberty check
tests/library.test           the cell table's own checks and the configured levels
============================ ====================================================================
