GLEAN specification
===================

GLEAN cells move a logic signal between the 1.2 V core domain, VDD, and the 3.3 V domain, VDDH, of an IHP SG13G2 design. Every cell is non-inverting, so Y follows A. The isolation cell adds an enable, EN, and gives Y = A & EN. Every cell carries the VDD rail, the VSS rails and the VDDH strip of the template, whether or not it draws current from them.

Supplies and corners
--------------------

The process letter selects the section of the same name, ``mos_tt`` to ``mos_fs``, in both ``cornerMOSlv.lib`` and ``cornerMOShv.lib``. Every extracted bench runs at every corner below.

============ ======= ====== ====== ============ ==========================================
Corner       Process VDD    VDDH   Temperature  Purpose
============ ======= ====== ====== ============ ==========================================
typ          tt      1.20 V 3.30 V 25 C         typical view
slow         ss      1.08 V 3.00 V 125 C        slow view
fast         ff      1.32 V 3.60 V -40 C        fast view
fast_hot     ff      1.32 V 3.60 V 125 C        highest leakage
ss_cold      ss      1.08 V 3.60 V -40 C        weakest charge of CTRL and weakest use of it
sf_cold_lo   sf      1.08 V 3.60 V -40 C        supplies split apart, cross corner
sf_cold_hi   sf      1.32 V 3.00 V -40 C        supplies split the other way
fs_cold_lo   fs      1.08 V 3.60 V -40 C        supplies split apart, cross corner
fs_cold_hi   fs      1.32 V 3.00 V -40 C        supplies split the other way
sf_hot_lo    sf      1.08 V 3.60 V 125 C        supplies split apart, cross corner
sf_hot_hi    sf      1.32 V 3.00 V 125 C        supplies split the other way
fs_hot_lo    fs      1.08 V 3.60 V 125 C        supplies split apart, cross corner
fs_hot_hi    fs      1.32 V 3.00 V 125 C        supplies split the other way
============ ======= ====== ====== ============ ==========================================

The Liberty views are typ, slow, fast, ss_cold and sf_cold_lo. Both cold views exist because no single cold condition is the slowest for every arc: the kit's own sg13g2_LevelUp is slower at sf_cold_lo than at the slow view, the down-shifter's rise is slowest at ss_cold, and the up-shifter's fall at sf_cold_lo. The characterisation describes the views and their input limits.

Operating point
---------------

The stated toggle rate is 200 MHz in both directions, into a load of 10 fF on Y. At slow, a high pulse on A of glean_lsup_ss_x1 that follows a low rest needs more than the 2.5 ns half period (Characterisation, Misses), and with ss devices at VDD 1.08 V, VDDH 3.6 V and 125 C the first such 2.5 ns pulse from an x1 driver does not switch Y. Swing, start-up and the mismatch yield are judged at the stated rate. Input edges are 0.1 ns from 20 % to 80 % unless a bench sets them.

Pins
----

Each signal pin swings between VSS and the rail of its domain. An input is driven to both rails. An output is judged against its own rail.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Direction
     - Rail
     - Levels
   * - glean_lsdn_ss_x1
     - A
     - input
     - VDDH
     - driven to VSS and VDDH
   * - glean_lsdn_ss_x1
     - Y
     - output
     - VDD
     - VOL at most 10 % of VDD, VOH at least 90 % of VDD
   * - glean_lsup_ss_x1
     - A
     - input
     - VDD
     - driven to VSS and VDD
   * - glean_lsup_ss_x1
     - Y
     - output
     - VDDH
     - VOL at most 10 % of VDDH, VOH at least 90 % of VDDH
   * - every cell
     - VDD
     - supply
     - 1.08 to 1.32 V
     - Metal1 rail on y = 3.78 um
   * - every cell
     - VDDH
     - supply
     - 3.00 to 3.60 V
     - Metal2 strip on x = 0.48 um
   * - every cell
     - VSS
     - ground
     - 0 V
     - Metal1 rails on y = 0 and y = 7.56 um

The other cells follow the same rule. A down-shifter takes A from VDDH and drives Y on VDD. An up-shifter takes A from VDD and drives Y on VDDH. EN of the isolation cell comes from the VDD domain.

Limits
------

Every limit below holds at every corner on the extracted netlist, except the mismatch yield, which is judged at typ, slow and ss_cold. Those are the typical case, the slow view and the corner where CTRL charges weakest, and 500 samples at all thirteen corners do not fit the CI time. The rows of ``signoff/glean.limits.toml`` carry the same numbers, and ``signoff`` judges them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
   * - swing
     - VOL of Y at the stated rate and load
     - at most 10 % of the output rail
   * - swing
     - output rail less VOH of Y
     - at most 10 % of the output rail
   * - leakage
     - static current from VDD, from VDDH and from A, in each input state
     - at most the cell's limit in the table below
   * - leakage
     - Y after 500 ns with A held, from the wrong latch state and CTRL at 0 V
     - within 10 % of its rail
   * - startup
     - time for Y to become valid after the second supply is up
     - at most 10 ns, two input periods
   * - input_limits
     - a high pulse and a low pulse at min_pulse_width with both edges at max_transition, CTRL from 0 V
     - both switch
   * - gate_stress
     - highest voltage between any two terminals of a thin-oxide device at any instant, over full input cycles
     - at most 1.65 V
   * - gate_stress
     - the same voltage held in each input state, averaged over the last 100 ns of a 500 ns hold
     - at most the corner's VDD plus 10 mV
   * - gate_stress
     - highest forward bias of any junction
     - at most 0.3 V
   * - mismatch
     - share of 500 samples that pass, at typ, slow and ss_cold
     - at least 99 %

Each cell has its own leakage limits, set from its schematic leakage at the hot corners with margin for the parasitics and for the spread between corners. A cell not yet sized carries 100 nA from each source until its sizing sets its own limits.

.. list-table::
   :header-rows: 1

   * - Cell
     - From VDD
     - From VDDH
     - From A
   * - glean_lsdn_ss_x1
     - 100 nA
     - 1 nA
     - 1 nA
   * - glean_lsup_ss_x1
     - 100 nA
     - 10 nA
     - 100 nA
   * - glean_lsdn_ss_iso_x1, glean_lsdn_ss_x2
     - 100 nA
     - 1 nA
     - 1 nA
   * - every other cell
     - 100 nA
     - 100 nA
     - 100 nA

A static current is the magnitude of the current that a source delivers, averaged over the last 100 ns of a 500 ns hold, because a current either way across a junction is leakage. The leakage bench starts each cell in the wrong latch state with CTRL at 0 V, so a cell that cannot leave that state shows it either in Y or in its current.

gate_stress runs A over full input cycles at the stated rate and then holds it for 500 ns in each input state, so both edges of A and both states of the latch are seen. A thin-oxide device is stressed by the voltage between any two of its gate, drain, source and bulk. The peak limit of 1.65 V is the highest supply at which the kit characterises its own thin-oxide sg13g2_stdcell, so a transient within it is one that the kit's own cells see in use. Every CMOS stage overshoots its rails by tens of millivolts through the gate-drain capacitance of the next stage, so the corner's VDD applies only to the held voltage. The 10 mV above VDD covers the balance of junction and gate leakage at a node that a conducting device holds at its rail, and a node that rests higher is being pumped or fed from VDDH.

A mismatch sample passes when it switches with full swing within two input periods and its static current stays within the leakage limit. Switching alone gives a second yield, which is reported beside it.

Benches
-------

All benches run on the netlists that ``signoff extract`` writes, at every corner. The leakage bench is a plain deck for each cell, and the others run as ``tclsh benches/bench.tcl BENCH CELL``. Each case is an instance of the cell with its own supplies and 10 fF on Y, and one ngspice process runs all the cases of a bench at one corner. A toggling A starts its first rise at 1 ns. The latch nodes that the cell table names start in the wrong state where a case says so, and a bench stops with an error when a node that it sets or probes is missing from the netlist.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Bench
     - Cases
     - Figure
   * - swing
     - A toggling from the wrong latch state, once with CTRL at 0 V and once at Y's supply
     - Y as A crosses half its rail at the end of each half period of cycles 3 to 6. VOL and VOH are judged by their distance from their own rail, so a late, inverted or overshooting Y counts against the cell.
   * - startup
     - either supply up from the start and the other ramped from 0 V over 10 ns from 1 ns, CTRL at 0 V, and also at A's rail where that rail is up from the start, A held low, held high or toggling from its own rail, latch nodes on a rail that is up in the wrong state
     - the time after the second supply is up from which Y stays within 10 % of the rail that A calls for. With A toggling it is the start of the first half period from which every half period ends with Y in that band. A case that never settles counts the whole 15 ns that are judged.
   * - input_limits
     - the pulses of the characteriser's search at the limits of the view that stands for the corner, and 10 % past each
     - a pulse passes when Y starts within 10 % of its starting rail, reaches 90 % of its swing and is back within 10 % 5 ns after the closing ramp ends
   * - gate_stress
     - eight full cycles, then A held for 500 ns, low in one instance and high in the other, CTRL from 0 V
     - the six terminal pairs of every thin-oxide device and every junction of the netlist, the drains and sources against their bulk and each NWell against the substrate
   * - toggle
     - the cell, and its kit cell in a deck of its own, each once with A low and once with A high at the operating point
     - settled delays from the first edge of each instance, and delays, slews and energy from cycles 3 and 4 of the instance that starts low

CTRL charges from A through MP1, whose well lies on A's rail in both forms, so it cannot hold charge above that rail or while that rail is down. The startup bench also reports the highest forward bias of any junction from the start of the ramp on, which no limit judges.

The figures that ``signoff`` only judges are checked against hand calculations on ideal cells in tests/benchcheck.test. A follower behind a 0.3 ns line with known capacitance on A and resistors on both supplies gives the delays, slews and energy per cycle of the toggle bench, a square wave into an RC load gives the highest full-swing rate, E and B sources that set known voltages across a thin-oxide device and a junction give the gate_stress figures, and a late and a stuck Y give the startup figures. The same file runs every bench on the up-shifter at typ with its step caps and with a quarter of them, and holds the delays and slews to within 1 ps, voltages to within 1 mV or 1 %, whichever is larger, energies to within 0.5 % of the energy per cycle, swing shares to within 0.001 and start-up times to within 0.05 ns.

Reported figures
----------------

The toggle bench reports, for each cell and its comparison cell, the delay of both edges of Y and the switching energy per cycle. Delay runs between the 50 % points of each pin's own rail, and slew between its 20 % and 80 % points. The switching energy of one full cycle counts the energy from VDD and VDDH and the charge drawn from the driver of A times the rail of A. The part from A is also given alone, because a single-supply cell charges its hold capacitor from A, and an energy from the supplies alone would leave most of it out. The settled delays start from an operating point with A at its starting level, as the Liberty tables do, and the toggling delays come from the third cycle.

The comparison cells are sg13g2_LevelUp for the up-shifters and sg13g2_LevelDown for the down-shifters, extracted from the kit's layout by ``signoff extract signoff/kit.toml``. The ratio of each toggle figure of a GLEAN cell to its kit cell's is recorded at every corner, except the energy from VDDH of the down-shifters, where both cells draw only well leakage of a few aJ of either sign. sg13g2_LevelDown carries the ESD resistor and diodes of the pad, and its schematic for the match is a copy of the kit's with iovss joined to vss, because both tap the one substrate. The kit's diode models darea and dperim carry a transit time of 700 ns, on which ngspice 45 stops with "Timestep too small", so the toggle deck sets that transit time to zero. Every figure of sg13g2_LevelDown is measured that way.

The noise-margin bench reports NMH and NML from DC sweeps with and without the shifter in the path.

Input limits
------------

A single-supply cell keeps its state as charge on CTRL, so a slow falling edge or a short high pulse on A can leave it in the wrong state. The limits are found together, with both edges of the pulse at max_transition and CTRL starting at 0 V, and written into Liberty as max_transition and min_pulse_width on A. The characterisation grid stops below max_transition.

The input_limits bench judges both the high and the low pulse, because Liberty states both widths and no other check simulates them. Its width at max_transition is the committed table's value there, read between the nearest two points or along the line through the last two, as OpenSTA reads a table, and never less than the whole ramp. The case past the edge limit takes the table's width at 1.1 times max_transition, and the case past the width limit a pulse 10 % narrower, which does not reach the rail where the width is the whole ramp. Each corner takes the limits of the view that stands for it, its own view or else one of the same process, else one at the same temperature, with the fewest supplies that differ.

============ ============
Corner       Liberty view
============ ============
fast_hot     fast
sf_cold_hi   sf_cold_lo
fs_cold_lo   ss_cold
fs_cold_hi   fast
sf_hot_lo    sf_cold_lo
sf_hot_hi    sf_cold_lo
fs_hot_lo    slow
fs_hot_hi    slow
============ ============
