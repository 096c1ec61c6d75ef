Register bank glean_bank
========================

glean_bank is a four-bit register bank in the VDD domain that carries the library's shifters through placement, routing and the kit's DRC and LVS of a real block. Each 3.3 V input passes through a glean_lsdn_ss_x1 into a capture flip-flop. A second rank of flip-flops takes the captured bits when ``load`` is high and keeps its value otherwise, and each of its bits drives a 3.3 V output through a glean_lsup_ss_x1. The flip-flops are sg13g2_dfrbpq_1 cells with the clock ``clk`` and the active-low reset ``rst_n``, both VDD-domain ports.

The netlist block/glean_bank.v is written by hand at gate level. OpenROAD-flow-scripts takes it as SYNTH_NETLIST_FILES and skips synthesis, so nothing restructures the shifter paths. Yosys reads it first with ``default_nettype none``, which turns a misspelt net into an error instead of an implicit wire.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Port
     - Direction
     - Domain
     - Function
   * - ``clk``
     - input
     - VDD
     - clock of all eight flip-flops
   * - ``rst_n``
     - input
     - VDD
     - asynchronous reset, active low, clears both ranks
   * - ``load``
     - input
     - VDD
     - high to copy the capture rank into the hold rank at the next rising edge of ``clk``
   * - ``din_hv[3:0]``
     - input
     - VDDH
     - data in, each bit on the A pin of one down-shifter
   * - ``dout_hv[3:0]``
     - output
     - VDDH
     - data out, each bit from the Y pin of one up-shifter
   * - ``VDD``, ``VSS``, ``VDDH``
     - supply
     - 
     - pins on the TopMetal1 and TopMetal2 ring

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 24 24 52

   * - Instances
     - Cell
     - Input
   * - ``capture_reg_0`` to ``capture_reg_3``
     - sg13g2_dfrbpq_1
     - Y of ``shift_in_N``, the down-shifter of ``din_hv[N]``
   * - ``hold_reg_0`` to ``hold_reg_3``
     - sg13g2_dfrbpq_1
     - ``load_mux_N`` (sg13g2_mux2_1), the capture bit when ``load`` is high and the hold bit otherwise

Each hold bit drives A of ``shift_out_N``, whose Y is ``dout_hv[N]``.

Constraints
-----------

block/glean_bank.sdc sets the clock and the port budgets.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Constraint
     - Value
     - Ports
   * - clock period
     - 5.0 ns (200 MHz)
     - ``clk``
   * - clock uncertainty and transition
     - 0.1 ns each
     - ``clk``
   * - input delay
     - 1.5 ns
     - ``din_hv``, ``rst_n``, ``load``
   * - output delay
     - 1.0 ns
     - ``dout_hv``
   * - input transition
     - 0.5 ns
     - ``din_hv``
   * - driving cell
     - sg13g2_buf_4
     - ``clk``, ``rst_n``, ``load``
   * - load
     - 10 fF
     - ``dout_hv``

The 3.3 V inputs come from the other domain, so they have a transition rather than a kit driver. At 0.5 ns it lies well inside the max_transition of 2.273 ns that every Liberty view gives A. STA does not check a data pin's min_pulse_width. The up-shifter's high-pulse limit, up to 3.117 ns at the slow view, holds here because A comes straight from a hold flip-flop and changes at most once a period of 5 ns.

Floorplan
---------

The die is 160 by 160 um and the core runs from 30 to 130 um, which the floorplan snaps to 30.24 um on the kit's rows. The ring of three nets needs 23.5 um between core and die. The core holds the kit's CoreSite rows and, from ADDITIONAL_SITES, GleanSite rows that start only on even kit rows and alternate R0 and MX. The site LEF comes first in ADDITIONAL_LEFS, before the cells that name it, and the flow reads the three Liberty views of the kit's own corners through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, because this platform ignores ADDITIONAL_LIBS.

block/place.tcl runs after macro placement and puts the shifters in two columns, the down-shifters towards the 3.3 V inputs on the west edge and the up-shifters towards the outputs on the east edge. Each column stacks its cells on the middle GleanSite rows with their left edges aligned, so that every cell's VDDH strip lies on one line, and fixes them as FIRM before global placement. GLEAN_COLUMNS in block/config.mk gives each column's left edge from the core's left edge.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Column
     - Cells
     - Offset
     - Left edge
     - VDDH strip
   * - down
     - shift_in_0 to shift_in_3
     - 17.76 um
     - 48.00 um
     - 48.48 um
   * - up
     - shift_out_0 to shift_out_3
     - 55.20 um
     - 85.44 um
     - 85.92 um

Power
-----

block/pdn.tcl connects the VDD, VSS and VDDH pins of every cell and draws the grid.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Shape
     - Nets
     - Geometry
   * - ring
     - VDD, VSS, VDDH
     - TopMetal1 and TopMetal2, 5 um wide, 2 um apart, 4.5 um outside the core
   * - followpins
     - VDD, VSS
     - Metal1, 0.44 um, on every row rail
   * - straps
     - VDD, VSS
     - TopMetal1 and TopMetal2, 2.2 um wide, 75.6 um pitch, the first VDD centre 13.6 um from the core's left edge and each VSS strap half a pitch after its VDD strap
   * - column strap
     - VDDH
     - Metal4, 0.30 um wide, centred on each column's strips and run to the ring, where pdngen joins it to TopMetal2
   * - strip stacks
     - VDDH
     - Via2_XY_s and Via3_YY at cell y = 0.90, 3.78 and 6.66 um on each cell's strip

The stacks are drawn by block/vddh.tcl after pdngen, which does not connect a core grid to a cell's own pins. The script first checks that pdngen drew the VDD and VSS straps where block/place.tcl expected them, and stops the flow otherwise. block/geometry.tcl holds every number of the grid and the columns once.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Rule
     - Reason
   * - Every GLEAN cell lies at least 1.31 um from every VDD and VSS strap, and block/place.tcl refuses a column that breaks this.
     - pdngen drops 2.2 um Metal2 via pads onto the rails under a strap without seeing the cells' Metal2. Near a VDDH strip they break M2.b, and over a cell body they short a net that DRC cannot see.
   * - Every VDDH strip lies at least 2.59 um from every VDD and VSS strap, and block/place.tcl refuses a column that breaks this.
     - The column strap meets the ring under a TopMetal1 pad 1.9 um wide, which must keep 1.64 um from a VDD or VSS strap that crosses the ring.
   * - The VDDH feed over a column is a Metal4 strap fed from the ring.
     - A Metal2 strap over the cells fails check_placement (DPL-0010), because the detailed placer marks Metal1 and Metal2 as used under a Metal1 signal pin.
   * - The Metal3 between Via2 and Via3 is the enclosure of a long Via2, not a wire of its own.
     - A Metal3 wire over the up-shifter, whose A pin has Metal2, gave DPL-0010 in detailed placement.
   * - DONT_BUFFER_PORTS is set, and block/dont_touch.tcl marks the nets of the 3.3 V ports as dont_touch.
     - buffer_ports and repair_design would put 1.2 V kit buffers on 3.3 V nets, and neither DRC nor LVS would notice.
   * - The shifters themselves are not marked dont_touch.
     - global_connect skips every pin of a dont_touch instance, which left the cells' supply pins off the VDD, VSS and VDDH nets and failed the routed LVS.
   * - FILL_CELLS holds sg13g2_fill_1 and sg13g2_fill_2 only.
     - The kit's decap cells break M1.b beside other cells.

Block check
-----------

block/check.tcl reads the routed database and fails, with one line for each fault, unless the bank keeps the rules above. ``make block-check`` runs it on build/block/6_final.odb, and ``make block`` runs it after every build. HIGH_VOLTAGE_PORTS in block/config.mk gives the 3.3 V ports as glob patterns, in which brackets are character classes. The check takes the pins and rails of each GLEAN cell from the cell table and the strip and stack positions from block/geometry.tcl.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Fault
     - Condition
   * - ``port``
     - A 3.3 V port's net reaches another port, or other than exactly one pin, or a pin that is not a GLEAN pin on the VDDH rail of the port's direction.
   * - ``pin``
     - A GLEAN signal pin is on no net, or on a net with no driver or no load, or is a VDDH-rail pin whose net reaches no 3.3 V port.
   * - ``supply``
     - A GLEAN cell's VDD, VSS or VDDH pin is not on the net of its name.
   * - ``stack``
     - At one of a GLEAN cell's three drop points there is no VDDH Via2 within the cell's VDDH Metal2, no VDDH Via3, no VDDH Metal4 wire over the Via3, or that wire does not reach a VDDH pin through touching VDDH shapes.
   * - ``strap``
     - A VDD or VSS shape on Metal2 to TopMetal1, a wire or part of a via, comes within 1.31 um of a GLEAN cell in both x and y.
   * - ``block``
     - The database holds no GLEAN cell, no VDD, VSS or VDDH net, no VDDH pin, or no port that the patterns match.

A missing or unreadable database stops OpenROAD with an error, and the check fails. tests/block.test builds a small database for each case from tests/cases/block/fixture.tcl, with every coordinate written out, and runs the check on it. It also runs block/place.tcl on the bank's floorplan with columns just inside and just past each clearance.

Results
-------

``make block`` at commit 79502db, with NUM_CORES=2 and pinned to two cores, took 94 s and gave the figures below, which build/block/figures.txt holds. Utilisation counts every cell but the fill cells, over the core.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - die
     - 160.00 by 160.00 um
   * - core
     - 99.36 by 98.28 um
   * - cells
     - 8 GLEAN cells and 15 kit cells (8 flip-flops, 4 multiplexers and 3 clock buffers)
   * - cell area
     - 1,451.5 um²
   * - utilisation
     - 14.9 %

Slack comes from OpenSTA on the final database with the flow's extracted parasitics and propagated clock, at each view for which the kit has a standard-cell Liberty at the same conditions.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - View
     - Conditions
     - Setup slack
     - Hold slack
   * - typ
     - tt, 1.20 V, 3.30 V, 25 C
     - 1.963 ns
     - 0.202 ns
   * - slow
     - ss, 1.08 V, 3.00 V, 125 C
     - 0.624 ns
     - 0.380 ns
   * - fast
     - ff, 1.32 V, 3.60 V, -40 C
     - 2.683 ns
     - 0.098 ns

The bank is not timed at ss_cold and sf_cold_lo, because the kit has no standard-cell Liberty at 1.08 V and -40 C. The typical setup slack agrees with the worst slack of the flow's own finish report (1.96 ns), and the cell area with the LEF sizes of the cells in the final netlist, which tests/bank.test compares.

The routed check of ``signoff`` reads build/block/6_final.odb and build/block/6_final.gds. On the bank of commit 79502db the kit's DRC found no violation in the merged GDS, LVS matched 436 devices, and both central cells were used as now drawn. The eight cells that are not drawn yet each stand in signoff/pending under the routed check.
