Study of the single-supply shifter
==================================

The single-supply shifter of "Low-power single-supply level-up/down shifter for multi-supply SoCs" (sections II.2 and II.3, and the device list of Table 1) moves a logic level with one supply, VS, and keeps its state as charge on a node CTRL that A charges through the small pass device MP1. GLEAN reproduces it in IHP SG13G2 in both directions, as glean_lsdn_ss_x1 with VS at VDD and glean_lsup_ss_x1 with VS at VDDH, and sets it against the three circuits that the paper compares it with. The figures of the gates come from schematic simulation of both cells in their library forms and of the as-published netlist of each direction at the same conditions. The figures after extraction, beside the kit's own shifters, follow the gates.

Forms
-----

The as-published netlist is the paper's circuit as reconstructed from its running text and device list. MN5 is diode-connected with its gate on X, and MP1 sits in a well BULK that MN4 ties to A and MP4 ties to the supply VS. Every device of the up-shifter is thick-oxide. In the down-shifter, whose supply is VDD, the latch devices MP2, MP3 and MN3 and the output inverters are thin-oxide. It is kept in ``sizing/published/`` for both directions and runs through every gate.

The library forms carry the smallest departures that made every gate pass or that a gate forced. Each departure is listed with the failing case that forced it.

.. list-table::
   :header-rows: 1
   :widths: 6 20 37 37

   * - Departure
     - Cells
     - Change
     - Failing case of the form it replaces
   * - D1
     - both
     - MN5's gate goes to the VDD rail instead of X.
     - In the down-shifter X stops one thick-oxide threshold above N1, and Y sticks (x_floor, as-published form).
   * - D2
     - up-shifter
     - MP1's well is the VDD rail, and MN4 and MP4 go.
     - MP1 with its well at VDDH passes nanoamperes, so CTRL never charges (ctrl_charge, as-published form).
   * - D3
     - up-shifter
     - MN1 and MC are thin-oxide devices.
     - A large thick-oxide MN1 couples the fall of A into CTRL and takes about 40 % of its charge.
   * - D4
     - down-shifter
     - MP1's well is the VDDH strip, and MN4 and MP4 go.
     - MN4 leaves BULK one threshold below A, so MP1's junctions are forward biased by 0.36 to 0.70 V over a cycle (gate_stress, as-published form).
   * - D5
     - both
     - A static device holds the latch in the right state while A is held. The down-shifter has MP6, a weak PMOS from VDD to OUTB gated by A. The up-shifter has MN6, an NMOS on X driven by the VDD inverter MP7 and MN7 of A.
     - After the VDD domain returns with A held low, Y stays high until A next pulses (startup, form no_keeper).
   * - D6
     - down-shifter
     - MP2, MP3 and MN3 are thick-oxide devices.
     - OUTB is driven below VSS when A falls, and a thin latch then has up to 1.78 V across its gate oxide (gate_stress).
   * - D7
     - both
     - A MOS capacitor MCO holds OUTB.
     - OUTB floats while A falls and is driven to -0.4 to -0.6 V, which forward biases MN2's drain (gate_stress).

D4 and D2 make each cell draw its current from one supply while the other rail only biases a well, so neither cell is single-supply in the paper's strict sense. Every GLEAN cell carries both rails, the well draws no DC current, and the VDDH island of the down-shifter costs the same width as the paper's BULK island. With D5 the up-shifter pulls X down with an NMOS driven from the VDD domain whenever A is low, so it is a hybrid of the single-supply circuit and a differential shifter.

Sizes
-----

Sizes are in um. Thick-oxide devices are sg13_hv_nmos and sg13_hv_pmos, thin-oxide devices sg13_lv_nmos and sg13_lv_pmos.

.. include:: ../sizing/results/sizes.rst

Gates
-----

Each gate is a deck under ``sizing/lsdn/`` or ``sizing/lsup/`` that ``tclsh sizing/gates.tcl`` runs at the thirteen corners of the specification, for each form, and judges by the rules of ``sizing/rules.tcl``. The tables below are the files that this command writes in ``sizing/results/``. A miss of the as-published form, of the no_keeper form in startup, or of a corner outside the judged set is listed and does not fail the run.

.. list-table::
   :header-rows: 1

   * - Gate
     - Case
     - Pass
   * - ctrl_charge
     - CTRL from 0 V, A rises and stays high
     - CTRL reaches 80 % of A's high level within 2.5 ns, judged at ss_cold, sf_cold_lo and fs_cold_lo and reported at every corner
   * - x_floor
     - CTRL charged by a full high phase, then A falls, with and without the D5 devices
     - X below 10 % of VS at the end of the first low phase, judged at the -40 C corners
   * - startup
     - supplies ramp in either order, CTRL at 0 V or at VS, latch in the wrong state, A toggling, held low or held high
     - Y within 10 % of its rail within two input periods after the second supply is up
   * - input_limits
     - a high pulse at min_pulse_width with both edges at max_transition and CTRL from 0 V, and cases 10 % past each
     - Y switches fully in the limit case
   * - gate_stress
     - 20 full cycles at 200 MHz, then A held for 500 ns, low in one instance of the cell and high in another
     - at most 1.65 V between any two terminals of a thin device at any instant, at most the corner's VDD plus 10 mV held over the last 100 ns of the hold, and no junction forward biased by more than 0.3 V
   * - toggle
     - A toggling at 200 MHz into 10 fF
     - both delays within the 2.5 ns half period, and delay and energy reported

Down-shifter
~~~~~~~~~~~~

Every judged gate of glean_lsdn_ss_x1 passes at every corner. The figures below are ranges over the thirteen corners of the last run of ``tclsh sizing/gates.tcl``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Library form
     - As-published form
   * - CTRL to 80 % of A from 0 V
     - 0.20 to 0.40 ns
     - 0.19 to 0.36 ns
   * - X at the end of the first low phase
     - below 22 uV, and below 2.7 mV without MP6
     - 1.05 to 1.32 V, so Y never falls
   * - Y error after start-up, worst of twelve cases
     - below 0.2 mV, and up to VDD without MP6 with A held low
     - up to VDD
   * - Y with a 2.5 ns pulse and 1.2 ns edges
     - switches fully
     - does not switch
   * - highest voltage across a thin device at any instant
     - 1.12 to 1.38 V, 36 to 58 mV above the corner's VDD
     - 1.50 to 1.76 V
   * - highest voltage across a thin device held in either state
     - the corner's VDD
     - 1.17 to 1.68 V
   * - highest forward bias of a junction
     - 0.21 to 0.29 V
     - 0.41 to 0.70 V, at MP1's junctions
   * - delay, Y rising and Y falling
     - 0.25 to 1.01 ns and 0.19 to 0.46 ns
     - no output edge
   * - energy per cycle, total and from A alone
     - 100 to 167 fJ and 65 to 110 fJ
     - no output edge

The input limits of the schematic gates were max_transition 1.2 ns and min_pulse_width 2.5 ns, found together with both edges of the pulse at max_transition and CTRL from 0 V. The cases 10 % past each limit also switch at every corner, so the limits are not at the edge of failure, and the edge itself was not searched. The pulse fits the 2.5 ns high phase of the stated rate. The shipped views carry the limits given in Characterisation, Results.

The peak above VDD comes from the output inverters. X dips 35 to 58 mV below VSS when A falls, through the coupling of A's 3.3 V edge into N1 and X, and XB and Y overshoot their rails through the gate-drain capacitance of the next stage. Every CMOS stage does this. A chain of the kit's sg13g2_inv_1 with 0.1 ns edges at tt goes 42 to 82 mV above VDD and 28 to 66 mV below VSS, in a run of ``ngspice -b sizing/reference/kit_inverter_chain.sp`` with the kit's .spiceinit beside it. The peak stays far below the 1.65 V limit, and at rest every thin device sees exactly its rail. The as-published form holds 1.17 to 1.68 V across its thin latch, because OUTB rests below VSS.

Most of the energy of the down-shifter is the charge that A's driver puts on CTRL and on the gates of MN2 and MP6, about 84 of 127 fJ per cycle at tt. An energy from the supplies alone would put the cell at 43 fJ.

.. include:: ../sizing/results/lsdn_ctrl_charge.rst
.. include:: ../sizing/results/lsdn_x_floor.rst
.. include:: ../sizing/results/lsdn_startup.rst
.. include:: ../sizing/results/lsdn_input_limits.rst
.. include:: ../sizing/results/lsdn_gate_stress.rst
.. include:: ../sizing/results/lsdn_toggle.rst

Up-shifter
~~~~~~~~~~

Every judged gate of glean_lsup_ss_x1 passes at every corner in its library form, with one miss that is listed. Without the D5 devices the CTRL path alone does not pull X down at ss_cold and sf_cold_lo. The figures below are ranges over the thirteen corners of the last run of ``tclsh sizing/gates.tcl``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Library form
     - As-published form
   * - CTRL to 80 % of A from 0 V
     - 0.53 to 1.95 ns
     - never, CTRL ends the high phase at 0.08 to 0.56 V
   * - X at the end of the first low phase
     - below 18 mV, and 2.6 V and 3.3 V without the D5 devices at ss_cold and sf_cold_lo
     - 3.0 to 3.6 V, so Y never falls
   * - Y error after start-up, worst of twelve cases
     - below 0.1 mV, and up to VDDH without the D5 devices with A held low
     - up to VDDH
   * - Y with a 2.5 ns pulse and 1.0 ns edges
     - switches fully, lowest high level 3.02 V
     - does not switch
   * - highest voltage across a thin device at any instant
     - 1.13 to 1.37 V, 37 to 83 mV above the corner's VDD, across MP7 and MN7
     - 2.21 to 3.03 V on MN1 and MC, which are thick-oxide devices there
   * - highest voltage across a thin device held in either state
     - the corner's VDD
     - 2.21 to 3.02 V on MN1 and MC
   * - highest forward bias of a junction
     - 0.23 to 0.29 V
     - 0.27 to 0.44 V
   * - delay, Y rising and Y falling
     - 0.70 to 1.37 ns and 0.28 to 0.90 ns
     - edges at 9 of 13 corners only
   * - energy per cycle, total and from A alone
     - 509 to 1208 fJ and 27 to 76 fJ
     - not comparable

The input limits of the schematic gates were max_transition 1.0 ns and min_pulse_width 2.5 ns. The cases 10 % past them fail to switch at slow, ss_cold and sf_hot_lo, so these limits sit close to the edge of failure at the hot and slow corners. The shipped views carry the limits given in Characterisation, Results. For the high pulse at slow that limit is 2.823 ns at a 0.1 ns edge, above the 2.5 ns half period of the stated rate, which is a listed miss.

MCO holds OUTB against the coupling of X's fall, but it also slows OUTB's fall and so the turn-on of MP1. The sizing traded MC, MCO, MN2 and MP1 against each other. A large MC left CTRL uncharged at the cold corners, and a small MCO let OUTB forward bias MN2's drain. In the final sizing, when A falls at ss_cold and sf_cold_lo without the D5 devices, OUTB dips to about -0.22 V and strengthens MP2, MP1 drains CTRL to about 0.73 V, and X stalls near 2.1 V between MP2 and the weakened pull-down through MN5 and MN1. The first sizing, with MP2 at 0.3/2 um, passed this case, but with that MP2 the second sizing missed at the slow corner with 7.2 ns, so the final sizing keeps MP2 at 0.3/1 um and lists the miss. At those two corners the cell therefore switches through MN6, which makes it a differential shifter there.

CTRL rises 0.6 to 1.6 mV above A at the end of each high phase, because the rising N1 couples into it through MN1's gate, and it relaxes to A while A is held. A larger MC reduces the excess but slows the charge of CTRL. The inverter MP7 and MN7 overshoots its rails by 32 to 83 mV through its own gate-drain capacitance, which the deck reports as ``ab_overshoot_v``. That overshoot sets the peak across the thin devices of the up-shifter, and it stays far below 1.65 V.

Most of the energy of the up-shifter comes from VDDH, 478 to 1161 fJ per cycle. The sizing runs point to contention between MP2 and the pull-down of X, and to current through the output inverters while the slow edges of X cross the middle of the swing. The current was not split device by device. It is the largest cost of the cell and a target for the next sizing.

The as-published up-shifter never charges CTRL from 0 V, yet its toggle gate, which starts from the DC operating point rather than from CTRL at 0 V, shows output edges at 9 of 13 corners. The toggle table of the up-shifter gives the range of CTRL in that run. At slow CTRL lies between 0.98 and 3.09 V, far above A's 1.08 V swing, so the charge on CTRL comes from leakage towards VDDH in the operating point and not from A. This is the hidden dead charge path of DR6 in the design review, and the gates that start from CTRL at 0 V, ctrl_charge and input_limits, show that the form does not switch.

.. include:: ../sizing/results/lsup_ctrl_charge.rst
.. include:: ../sizing/results/lsup_x_floor.rst
.. include:: ../sizing/results/lsup_startup.rst
.. include:: ../sizing/results/lsup_input_limits.rst
.. include:: ../sizing/results/lsup_gate_stress.rst
.. include:: ../sizing/results/lsup_toggle.rst

After extraction
----------------

The figures below come from the netlists that ``signoff extract`` writes from the drawn cells and from the kit's own layouts of sg13g2_LevelUp and sg13g2_LevelDown. Delays, slews and energy come from the toggle bench in the run of ``signoff run signoff/glean.toml --only spec,goals`` at commit 61c267e, pinned to two cores, at 200 MHz into 10 fF. The highest full-swing rate and the static current come from ``tclsh sizing/highest_rate.tcl`` and ``tclsh sizing/static_current.tcl`` on the same netlists, which write sizing/results/highest_rate.rst and sizing/results/static_current.rst. A rate is the highest at which Y ends every half period of cycles 3 to 6 within 10 % of its rail, found by halving in log scale between 100 MHz and 2.5 GHz to within about 1.3 %. The static current is the sum over VDD, VDDH and A at the operating point, the same method for all four cells. The areas are the cells' outlines, and for the kit cells the bounding boxes of their layouts. sg13g2_LevelDown carries the ESD resistor and diodes of the pad, which add to its area, to the energy drawn from A and to its static current, and its diode models run with their transit time set to zero as doc/spec.rst describes.

.. list-table:: Comparison at typ (tt, 1.20 V, 3.30 V, 25 C)
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - glean_lsup_ss_x1
     - sg13g2_LevelUp
     - glean_lsdn_ss_x1
     - sg13g2_LevelDown
   * - Delay, Y rising, settled (ns)
     - 1.482
     - 0.560
     - 0.675
     - 0.053
   * - Delay, Y falling, settled (ns)
     - 0.459
     - 0.631
     - 0.310
     - 0.353
   * - Delay, Y rising, toggling (ns)
     - 1.014
     - 0.560
     - 0.607
     - 0.053
   * - Delay, Y falling, toggling (ns)
     - 0.432
     - 0.631
     - 0.310
     - 0.353
   * - Slew, Y rising (ns)
     - 0.100
     - 0.116
     - 0.077
     - 0.025
   * - Slew, Y falling (ns)
     - 0.078
     - 0.114
     - 0.047
     - 0.063
   * - Energy per cycle from VDD (fJ)
     - 6.9
     - 21.0
     - 50.8
     - 55.3
   * - Energy per cycle from VDDH (fJ)
     - 750.48
     - 754.00
     - 0.01
     - -0.02
   * - Energy per cycle from A (fJ)
     - 47.4
     - 27.8
     - 101.1
     - 219.3
   * - Energy per cycle, total (fJ)
     - 805
     - 803
     - 152
     - 275
   * - Highest full-swing rate (MHz)
     - 567
     - 711
     - 816
     - 1206
   * - Static current, A low, all sources (pA)
     - 54.85
     - 230.8
     - 76.47
     - 267.1
   * - Static current, A high, all sources (pA)
     - 285
     - 247.8
     - 59.87
     - 620.4
   * - Area (um²)
     - 148.78
     - 95.19
     - 87.09
     - 221.41

.. list-table:: Comparison at slow (ss, 1.08 V, 3.00 V, 125 C)
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - glean_lsup_ss_x1
     - sg13g2_LevelUp
     - glean_lsdn_ss_x1
     - sg13g2_LevelDown
   * - Delay, Y rising, settled (ns)
     - 2.406
     - 1.375
     - 1.164
     - 0.090
   * - Delay, Y falling, settled (ns)
     - 0.772
     - 1.295
     - 0.555
     - 0.519
   * - Delay, Y rising, toggling (ns)
     - 1.465
     - 1.370
     - 1.163
     - 0.090
   * - Delay, Y falling, toggling (ns)
     - 0.711
     - 1.295
     - 0.552
     - 0.519
   * - Slew, Y rising (ns)
     - 0.158
     - 0.216
     - 0.130
     - 0.037
   * - Slew, Y falling (ns)
     - 0.121
     - 0.176
     - 0.080
     - 0.101
   * - Energy per cycle from VDD (fJ)
     - 5.8
     - 16.4
     - 41.3
     - 44.9
   * - Energy per cycle from VDDH (fJ)
     - 501.47
     - 719.64
     - 0.01
     - -0.01
   * - Energy per cycle from A (fJ)
     - 27.0
     - 21.8
     - 78.8
     - 177.9
   * - Energy per cycle, total (fJ)
     - 534
     - 758
     - 120
     - 223
   * - Highest full-swing rate (MHz)
     - 347
     - 334
     - 414
     - 869
   * - Static current, A low, all sources (pA)
     - 630.7
     - 823.4
     - 497.4
     - 1808
   * - Static current, A high, all sources (pA)
     - 213.1
     - 1820
     - 322.5
     - 2857
   * - Area (um²)
     - 148.78
     - 95.19
     - 87.09
     - 221.41

report.json of the same run records the ratio of each toggle figure of a GLEAN cell to its kit cell's at all thirteen corners as ``kit_ratio_CELL_FIGURE_at_CORNER``, with no bound, except the energy from VDDH of the down-shifters, where both cells draw only a few aJ of well leakage of either sign.

glean_lsup_ss_x1 falls faster than sg13g2_LevelUp at every corner, 0.43 to 0.75 times its delay while toggling. Its rise while toggling is slower at ten corners, up to 3.0 times at fs_hot_hi, and faster at ss_cold, sf_cold_lo and sf_hot_lo, the corners with slow NMOS devices and VDD at 1.08 V, where the kit cell's thick-oxide pull-downs are driven weakest. Its settled rise, the figure that its Liberty tables carry, is 2.65 times the kit cell's at typ and 1.75 times at slow, and only at sf_cold_lo equal to it. It takes the same energy per cycle at typ and 0.62 to 1.24 times the kit cell's over the corners, almost all of it from VDDH in both cells, and its area is 1.56 times the kit cell's. glean_lsdn_ss_x1 takes 0.52 to 0.61 times the energy per cycle of sg13g2_LevelDown and 39 % of its area, which holds the pad's ESD devices. Its fall is within 0.56 to 1.21 times the kit cell's, but its rise is 7 to 27 times slower, because the kit cell's thick-oxide input inverter on VDD switches as A passes the middle of VDD, long before A's 50 % point at half of VDDH.

The up-shifter's settled delay differs from its toggling delay by far more than 10 % at every Liberty view, 46 % on the rise at typ and 64 % at slow, and by 44 to 47 % on the fall at ss_cold and sf_cold_lo. The down-shifter's rise differs by 11 % at typ and 21 % at fast. signoff/pending lists each as a miss of the target that one Liberty table serve setup and hold.

Where extraction moves the figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Against the toggle gate of the same cells' schematics, extraction slows the down-shifter's rise by 27 to 45 % and its fall by 10 to 21 % over the thirteen corners, and raises its energy per cycle by 18 to 21 %, most of it from A. The up-shifter moves by less than 10 % in every figure but its fall at sf_cold_lo, which becomes 11 % faster.

The down-shifter's rise is set by X, which the minimum thick-oxide PMOS MP2 pulls up to VDD with a gate drive of VDD less a thick-oxide threshold. The layout puts 2.8 fF of wiring on X and 3.6 fF on OUTB. At typ the toggling rise of 0.607 ns on the extracted netlist falls to 0.375 ns when only the wiring capacitance of X is taken out, to 0.478 ns when only that of OUTB is taken out, and to 0.343 ns when all wiring capacitance is taken out, while the drain and source areas of the devices move it by less than 1 %. The wiring on A adds most of the energy from A, 101.1 fJ per cycle against 80.0 fJ without it. These runs used the toggle bench on copies of the extracted netlist with those capacitors deleted, and they are not kept.

Without any wiring capacitance both cells switch faster than in their schematic gates, the down-shifter in 0.343 ns against 0.454 ns and the up-shifter in 0.784 ns against 0.958 ns at typ. The gate decks and the benches differ in more than the netlist, and the runs above did not separate the causes. In the up-shifter the wiring adds about as much as that difference takes away, so its extracted figures land within 10 % of its gates.
