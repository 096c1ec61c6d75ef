Design review
=============

This table keeps every finding against the GLEAN design with the case that shows it, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose test belongs to a part that is not built yet names that part, and signoff/pending holds a row for it.

Findings on the library plan
----------------------------

These findings were raised against the plan before any cell was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - DR1
     - MP1 of the up-shifter with its well at VDDH passes 8 to 25 nA at tt and ss and about 2 pA at sf, -40 C, 1.08 V and 3.60 V, against about 25 uA needed to charge CTRL within one high phase.
     - blocking
     - D2 puts MP1's well on VDD, D1 puts MN5's gate on VDD and D3 makes MN1 and MC thin-oxide devices. The literal form stays in the study as the as-published netlist.
     - The ctrl_charge gate from CTRL at 0 V at every corner, and the as-published form through every gate (doc/study.rst).
   * - DR2
     - The diode MN5 leaves X of the down-shifter near 0.7 V, and Y sticks at tt and at every -40 C corner at 1.08 V.
     - blocking
     - D1 puts MN5's gate on VDD, which passes a full low to X and still blocks A above VDD.
     - The x_floor gate at 1.08 V and -40 C at every process corner, and the as-published form through every gate (doc/study.rst).
   * - DR3
     - Without MN5 the down-shifter switches faster, while the current from A rises to tens of microamperes.
     - serious
     - The patch that removes MN5 is a fault on the down-shift leakage row now, and on the yield row once the mismatch study exists.
     - The fault lsdn_ss_no_mn5 on leakage_lsdn_ss_x1_a_high_a_pa. The fault on the mismatch yield row belongs to the mismatch study and is pending.
   * - DR4
     - Swapping A and EN of the isolation cell leaves Y = A & EN unchanged for every vector, so the logic check cannot see it.
     - serious
     - The fault names the arcs check, with a build that remakes layout and extraction and keeps the committed Liberty.
     - The fault lsdn_ss_iso_swap_a_en belongs to the isolation cell and the Liberty part, and is pending.
   * - DR5
     - A 2.5 ns falling edge at sf, 125 C and 1.08 V left Y high and CTRL at 0.58 V, and a short high pulse leaves CTRL uncharged.
     - serious
     - The input limits are found by simulation, written into Liberty and kept out of the characterisation grid.
     - The input_limits gate with both edges at max_transition (doc/study.rst). The extracted input_limits bench is pending.
   * - DR6
     - With MP1 off, CTRL sits between 0.4 and 3.1 V by junction leakage, so a transient that starts from the operating point can hide a dead charge path.
     - serious
     - Every transient bench starts once with CTRL at 0 V and once at VS, with the latch in the wrong state.
     - The startup gate, and the leakage bench, which starts from the wrong state with CTRL at 0 V. The extracted startup bench and the characterisation are pending.
   * - DR7
     - The CI budget of the plan added up to 73 minutes against 60.
     - serious
     - Seven topologies, mismatch in one process for each topology and corner, and each step measured on two cores.
     - doc/budget.rst.
   * - DR8
     - The flow puts 1.2 V buffers on 3.3 V ports, and DRC and LVS of the routed block still pass.
     - serious
     - DONT_BUFFER_PORTS and dont_touch on the nets between ports and shifters.
     - The port-net check on 6_final.odb belongs to the block, which is pending.
   * - DR9
     - Islands 0.78 um apart across a shared VSS rail break NW.b1 when two cells are stacked.
     - serious
     - Islands sit at least 0.90 um inside the top and bottom edges, and ThickGateOx at least 0.43 um inside all four edges.
     - tests/arrange_drc.py runs the kit's DRC on every cell stacked on itself and on the other across a shared VSS rail, flipped and not.
   * - DR10
     - The width floor of the plan was too low for cells with an island.
     - minor
     - The template states the floor of each cell.
     - The area figures of doc/template.rst, taken from the signoff report.
