Design review
=============

GLEAN rests on a reproduced single-supply shifter that keeps its state as charge on CTRL, drawn in both directions as double-height cells that share the rails of sg13g2_stdcell rows, and on the project's own tools that size, draw and judge those cells. Each finding below is a case that broke the library plan, a circuit, the template or one of those tools. It gives the case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test belongs to a part that is not built yet, signoff/pending holds a row for it.

The figures in the failing-case column come from the short schematic runs that were made to raise each finding, at sizes of their own, and those runs are not kept. The figures of the present design are in the study and in the runs that the last column names.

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
     - The ctrl_charge gate from CTRL at 0 V at every corner, and the as-published form through every gate (Study of the single-supply shifter).
   * - DR2
     - The diode MN5 leaves X of the down-shifter near 0.7 V, and Y sticks at tt and at every -40 C corner at 1.08 V.
     - blocking
     - D1 puts MN5's gate on VDD, which passes a full low to X and still blocks A above VDD.
     - The x_floor gate at 1.08 V and -40 C at every process corner, and the as-published form through every gate (Study of the single-supply shifter).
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
     - The input_limits gate with both edges at max_transition (Study of the single-supply shifter), and the extracted input_limits bench at every corner.
   * - DR6
     - With MP1 off, CTRL sits between 0.4 and 3.1 V by junction leakage, so a transient that starts from the operating point can hide a dead charge path.
     - serious
     - Every transient bench starts once with CTRL at 0 V and once at VS, with the latch in the wrong state.
     - The startup gate, the leakage bench, which starts from the wrong state with CTRL at 0 V, the extracted startup and swing benches, and the characteriser's searches from CTRL at 0 V.
   * - DR7
     - The CI budget of the plan added up to 73 minutes against 60.
     - serious
     - Seven topologies, mismatch in one process for each topology and corner, and each step measured on two cores.
     - CI budget, measured steps.
   * - DR8
     - The flow puts 1.2 V buffers on 3.3 V ports, and DRC and LVS of the routed block still pass.
     - serious
     - DONT_BUFFER_PORTS and dont_touch on the nets between ports and shifters.
     - The port rule of the block check on 6_final.odb (doc/block.rst), with the buffer case block-2 of tests/block.test.
   * - DR9
     - Islands 0.78 um apart across a shared VSS rail break NW.b1 when two cells are stacked.
     - serious
     - Islands sit at least 0.90 um inside the top and bottom edges, and ThickGateOx at least 0.43 um inside all four edges.
     - tests/arrange_drc.py runs the kit's DRC on every cell stacked on itself and on the other across a shared VSS rail, flipped and not.
   * - DR10
     - The width floor of the plan was too low for cells with an island.
     - minor
     - The template states the floor of each cell.
     - The width floor of the cell template, and the area figures of the signoff report.

Findings on the first two cells
-------------------------------

These findings were raised against the circuits, template and benches of glean_lsdn_ss_x1 and glean_lsup_ss_x1 before their layout was drawn, partly by reasoning and partly by short schematic runs at one corner. The last three came out of the sizing runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The static pull-down MN6 of the up-shifter, at 0.3/1 um against MP2 at 0.5/0.4 um, leaves Y high for 20 us with A held low from the wrong latch state at sf, -40 C, 1.08 V and 3.60 V, and VDDH draws 5.37 uA.
     - blocking
     - MN6 is a full pull-down, sized against a long MP2 (MN6 1/0.45 um, MP2 0.3/2 um, 14.8 times MP2's W/L). It flips the wrong state within 1.3 ns at every corner. The study names the up-shifter a hybrid for this reason.
     - The startup gate with A held low, CTRL at 0 V and the latch wrong, and the leakage bench, which starts in that state and judges Y.
   * - R2
     - A DC leakage bench settles in the right state even where the real cell stays wrong, so it passes a stuck cell.
     - serious
     - The leakage bench is a transient that starts in the wrong latch state with CTRL at 0 V, holds A for 500 ns, and judges Y before any current counts.
     - Rows leakage_*_a_low_y_error and leakage_*_a_high_y_error.
   * - R3
     - With the static devices of D5, X reaches its floor even when the CTRL path is dead, so an X floor at steady state hides a broken MP1 or MN1.
     - serious
     - X is judged at the end of the first low phase, and the gate also runs with the D5 devices removed.
     - The x_floor gate, forms library and no_keeper, in the study of the single-supply shifter.
   * - R4
     - When A falls, OUTB of the down-shifter floats and is driven to about -0.6 V, which puts 1.7 V on thin gates and forward biases MN2's drain by 0.6 V.
     - serious
     - D6 makes MP2, MP3 and MN3 of the down-shifter thick-oxide devices, and D7 adds the MOS capacitor MCO on OUTB of both cells.
     - The gate_stress gate over full input cycles.
   * - R5
     - With VDD up and VDDH ramped down, CTRL of the down-shifter sits up to 0.72 V above MP1's well, with 34 nA at the peak.
     - minor
     - No fix. A comes from the VDDH domain, so it falls with VDDH, and the junction only drains the charge left on CTRL into the unpowered well.
     - The extracted startup bench reports the highest forward bias of any junction during the supply ramps, which no limit judges.
   * - R6
     - D4 ties MP1's well to VDDH, so the down-shifter is no longer a single-supply cell in the paper's sense.
     - serious for the study
     - No fix. VDDH carries no DC current in the down-shifter, as VDD carries none in the up-shifter under D2, and every GLEAN cell carries both rails. The island costs the same width as the paper's BULK island. The study states it.
     - Study of the single-supply shifter, Forms.
   * - R7
     - The template left DigiBnd open, copied a full-width tie under the VDD rail that would short VDDH to VDD across an island, and had no DRC of cells beside kit cells or stacked.
     - serious
     - No DigiBnd, as sg13g2_stdcell. The VDD tie is cut around islands. tests/arrange_drc.py runs the kit's full deck, NW.b1 included, on every arrangement.
     - tests/arrange.test and ``make arrange``.
   * - R8
     - No corner had ff at 125 C, so the leakage limit had no upper corner, and the CTRL charge gate left out sf at -40 C.
     - minor
     - The corner fast_hot (ff, 1.32 V, 3.60 V, 125 C) is in every bench, and the CTRL charge gate runs at every corner.
     - The corner table of the GLEAN specification.
   * - R9
     - Both leakage faults draw microamperes or more, so they do not show that the bench can see a small fault.
     - minor
     - The bench also judges Y from the wrong state, which a fault in the static devices of D5 breaks. The fault lsup_ss_no_keeper removes MN6 from the up-shifter's schematic and layout together.
     - The fault lsup_ss_no_keeper on leakage_lsup_ss_x1_a_low_y_error, where Y stays on the wrong rail at every corner.
   * - R10
     - Every CMOS stage overshoots its rails through its own gate-drain capacitance, and X of the down-shifter dips below VSS when A falls, so the highest voltage across the thin devices of the down-shifter's output inverters over full cycles is 36 to 58 mV above the corner's VDD. A chain of the kit's own sg13g2_inv_1 with 0.1 ns edges at tt goes 42 to 82 mV above VDD and 28 to 66 mV below VSS, in a run of ngspice -b sizing/reference/kit_inverter_chain.sp with the kit's .spiceinit beside it. The first limit, at most the corner's VDD over full cycles, could therefore not be met by any CMOS stage.
     - serious
     - No change to the circuit. The specification splits the limit into at most 1.65 V at any instant, the highest supply at which the kit characterises its own thin-oxide cells, and at most the corner's VDD plus 10 mV held in each input state.
     - The gate_stress gate at every corner, where the down-shifter peaks at 1.12 to 1.38 V and holds exactly the corner's VDD (Study of the single-supply shifter), and the extracted gate_stress bench at every corner.
   * - R13
     - CTRL of the up-shifter rises 0.6 to 1.6 mV above A at the end of each high phase, because the rising N1 couples into it through MN1's gate, and the first thin-oxide limit counted it.
     - minor
     - No change to the circuit. A larger MC reduces the excess but leaves CTRL uncharged at the cold corners. Under the split limit the excess is a transient far below 1.65 V, and CTRL relaxes to A while A is held.
     - The gate_stress gate of the up-shifter, where the held figure is exactly the corner's VDD at every corner.
   * - R14
     - Without the D5 devices, the CTRL path of the up-shifter leaves X at 2.6 V at ss_cold and 3.3 V at sf_cold_lo at the end of the low phase, because OUTB's dip strengthens MP2 while CTRL has drained to about 0.73 V.
     - serious for the study
     - No fix in this sizing. MP2 at 0.3/2 um passed this case but cost the slow corner. The library form switches through MN6 there, and the study says so.
     - The x_floor gate, form no_keeper, and signoff/pending.
   * - R11
     - In the first sizing of the up-shifter, OUTB undershot to -0.38 to -0.58 V after A fell and X and N1 dipped to -0.29 V, which put more than VDD across MN1's gate oxide.
     - serious
     - D7, the MOS capacitor on OUTB, as in the down-shifter, and a new sizing.
     - The gate_stress gate.
   * - R12
     - In the first sizing of the up-shifter, the shortest pulse that switched with 1.0 ns edges was 3.5 ns, longer than the 2.5 ns high phase of the stated rate.
     - serious
     - max_transition and min_pulse_width are chosen together so that min_pulse_width fits the high phase.
     - The input_limits gate.

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C1
     - After a slow power-down of the VDD domain, VDD returns with A held low while X still holds VDDH. Nothing pulls OUTB up or X down, so Y stays high until A next pulses.
     - blocking
     - D5 makes the latch static. The down-shifter has a weak PMOS from VDD to OUTB gated by A, and the up-shifter an NMOS on X driven by a VDD inverter of A.
     - The startup gate with A held low, and the leakage bench from the wrong state. The no_keeper form of the startup gate shows the stuck state.
   * - C2
     - sg13g2_LevelUp takes 1.3 ns at the slow view's condition but 1.5 ns at sf, -40 C, 1.08 V and 3.60 V, and ss at -40 C weakens both MP1 and MN1, yet no extracted bench ran ss at -40 C.
     - serious
     - The corner ss_cold (ss, 1.08 V, 3.60 V, -40 C) is in every extracted bench, and both ss_cold and sf_cold_lo are Liberty views (N3).
     - The corner table, and the logic, liberty and arcs checks at all five views.
   * - C3
     - MP1's junctions in the paper's BULK well are forward biased by about 0.5 V with A high and again when A falls, and gate_stress looked only at A high.
     - serious
     - D4 ties MP1's well to VDDH in the down-shifters and drops MN4 and MP4. gate_stress runs over full input cycles.
     - The gate_stress gate, where the as-published form shows 0.36 to 0.70 V and the library form stays within 1 mV at MP1.
   * - C4
     - A pulse at min_pulse_width with its falling edge at max_transition loses the charge on CTRL, though each limit alone passes.
     - serious
     - The limits are found together, with both edges at max_transition and CTRL from 0 V. The characteriser searches the pulse width with both edges at each searched transition, up to just below max_transition.
     - The input_limits gate, the width search of the characteriser, and the extracted input_limits bench.
   * - C5
     - The hold capacitor of a single-supply cell charges from A, so an energy from VDD and VDDH alone leaves out most of its energy.
     - serious
     - Switching energy counts the charge drawn from A times A's rail, and reports that part alone.
     - The toggle gate, where A gives 84 of 127 fJ per cycle of the down-shifter at typ, and the extracted toggle bench, which reports the part from A alone.

Findings on the project's own tools
-----------------------------------

These findings were raised against the repair of the project's tools, by reasoning and by short runs of ngspice, Magic and tcltest on cases of their own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - Q1
     - A test file that calls exit 0 after two of its tests, one without cleanupTests and one whose test is skipped by an unmet constraint all ran through tcltest's runAllTests with no "Test file error", and the summary read 2 tests, 1 passed, 1 skipped, 0 failed.
     - serious
     - tests/all.tcl runs every test file itself and needs a summary line from each, with at least one test, no failure and no skip.
     - tests/driver.test, on the suites under tests/cases/suite.
   * - Q2
     - In Magic 8.3 a paint of an unknown layer, a garbled coordinate, a load of a missing cell and a GDS or LEF write to a bad path each print a message and return without a Tcl error, so a driver that only catches errors passes them.
     - serious
     - The layout build fails on any line of Magic's log that a clean build does not print. The driver lists every CIF feedback entry, and only the up-shifter's THKOX entry "parent and child disagree" passes, because the kit DRC judges the flattened GDS. GDS and LEF are taken only from a scratch folder that the build empties first.
     - build-1 to build-3 of tests/build.test.
   * - Q3
     - The point count of "stop after" skips a tran's tstart region, counts interpolated rows under set interp, and does not bound a loop of the control language.
     - serious
     - The runner refuses a tran that starts saving after 0, set interp, while, dowhile, repeat and goto, and any tran before its count. A wall-clock limit was not added, because runs are bounded by counts.
     - The deck cases of tests/sizing.test, and runs-7 of tests/runs.test.
   * - Q4
     - A measure that finds no crossing makes the lets built on it fail with "RHS invalid" and "no such variable", so a rule that fails every ngspice error turns a listed miss into a run failure, and a rule that lets such errors through hides a broken let.
     - serious
     - Errors that follow a failed measure of the deck's own belong to that miss. Any error in a run where no measure failed fails the run.
     - runs-8 and runs-9 of tests/runs.test.
   * - Q5
     - A window from 30 to 20 ns gives 0 without a message, a tstart moves a window's start, and a td or at past the run fails with the same message as an output that never switches, so it would be listed as a miss.
     - serious
     - After each measure the run prints its bounds with the end of the plot it reads. A bound outside the run or a from not below its to fails the run, and a tran with a tstart is refused.
     - runs-2 to runs-6 of tests/runs.test, and windows-1 to windows-7 of tests/sizing.test.
   * - Q6
     - A toy diode pump that raises a node by 0.5 fF into 200 fF each cycle sits 6.4 mV above VDD after four cycles and a 500 ns hold, within the held limit, and 136 mV above it after 100 cycles. A node fed from VDDH through 100 GOhm onto 20 fF moves about 1 uV in 500 ns.
     - minor
     - The hold follows 20 full cycles instead of four. The hold itself stays at the specification's 500 ns, so a leak with a time constant of milliseconds is not seen by the held figure.
     - The gate_stress gate at every corner.
   * - Q7
     - The thin devices of each gate_stress deck are written by hand, so a thin device added to a CDL would not be measured.
     - serious
     - A test reads each CDL with the strict size reader and needs every pair of nets of every sg13_lv device among the pairs that the deck measures, in the branch that the deck takes for that netlist.
     - crosscheck-20 to crosscheck-20.9 of tests/crosscheck.test, and a copy with a thin device added to each up-shifter netlist, which failed crosscheck-20.
   * - Q8
     - A rules test at typ alone passes a held limit taken from typ's VDD or from VDDH at every other corner.
     - serious
     - The rules test has its own table of every rule with its limit at typ and at slow, whose VDD and VDDH both differ from typ's.
     - tests/rules.test. A copy with the held limit built from VDDH failed two of its cases.
   * - Q9
     - Tcl reads NaN, 0x10 and 010 (octal 8) as numbers, and a NaN passes every comparison that is written as a test for a value outside a range. A row given twice, a margin bounded from above, an empty mismatch corner list and a leakage limit entered in amperes would pass the first limits check.
     - serious
     - The limits generator reads plain decimals only, writes each range check as a test for a value inside it, refuses a bench and figure given twice, a margin row that is not a minimum and an empty or repeated corner list, and bounds every leakage limit between 1 pA and 10 uA. A mismatch group needs no separate check, because a cell row names it.
     - limits-14.1, limits-14.2, limits-15, limits-15.1, limits-17.1 and limits-17.2 of tests/limits.test.
   * - Q10
     - A second layout build of a cell that is refused could still delete the first build's GDS, and a GDS left in the scratch folder by a failed build could be moved into place after a write that Magic did not report.
     - serious
     - The deletion of the targets, the emptying of the scratch folder, the Magic run and the move into build/gds and build/lef all run under the cell's lock, and make keeps GDS and LEF as precious.
     - build-4 and build-5 of tests/build.test.
   * - Q11
     - A GDS that is the same before and after the down-shifter's script reads its CDL does not show that no size is still written into the script.
     - minor
     - A copy of the tree with one width changed in the down-shifter's CDL must draw the new width.
     - build-6 of tests/build.test, where MN9's active went from 0.740 um to 0.600 um wide.
   * - Q12
     - The X floor of the down-shifter lies near 1e-7 V, below ngspice's default voltage tolerance of 1 uV, so any comparison of it compares solver noise.
     - minor
     - Both runs of the cross-check feed 1 uA into X, which puts X near 5 mV, where the figure moved by less than 1 uV over tighter solver tolerances, and compare within 25 %.
     - crosscheck-5 of tests/crosscheck.test.
   * - Q13
     - The thick-oxide spacing rules TGO.b and TGO.e are only in the kit's maximal deck, the template refuses the oxide that a stacking case needs, and a case near the wrong edge is never brought close to its mirror image.
     - minor
     - The case paints raw thick diffusion so that ThickGateOx ends 0.425 um below the top edge, and tests/arrange_drc.py runs the maximal deck.
     - arrange-2 of tests/arrange.test, which needs the cell clean alone and TGO.e when it is stacked in MX across the shared VSS rail.

Findings on the characteriser
-----------------------------

N1 to N7 were raised against the revised plan before the characteriser was written. K1 to K11 were raised against the characteriser's own plan by a review with short ngspice runs on the extracted netlists, before its code was written, and K12 came out of its first run. The figures of the present characteriser are those of doc/characterisation.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - N1
     - Input-limit searches at one run per candidate would add about 18 minutes on two cores, and mismatch at all thirteen corners would take the budget to 71 minutes.
     - serious
     - Each search is one deck with one instance per candidate, refined once, and the mismatch rows name typ, slow and ss_cold.
     - The characterisation step in doc/budget.rst, measured on two cores.
   * - N2
     - The up-shifter's rise at the slow view, 0.1 ns edge and 10 fF, is 2.41 ns from the operating point, 2.30 ns after a 20 or 40 ns hold and 1.46 ns after three cycles at 200 MHz, so a characteriser and a re-simulation that hold A for different times disagree by far more than 5%.
     - blocking
     - Every arc starts from the operating point with A at its starting level, as the arcs check of `signoff` does.
     - views-4 of tests/views.test, the hold deck at every view of both cells, the arcs check at all five views, and the toggle bench, which reports the settled and the toggling delay at every corner.
   * - N3
     - No single cold condition is the slowest for every arc, so one cold view leaves one arc faster than silicon.
     - serious
     - Two cold views, ss_cold and sf_cold_lo, each attached to its locked corner by name.
     - The logic, liberty and arcs checks at all five views.
   * - N4
     - The down-shifter has no failing high-pulse width at slow transitions, so a constraint searched at max_transition has nothing that a re-simulation could confirm.
     - serious
     - min_pulse_width is a table over the transitions at which the search finds a failing width, and a cell that stores its state on CTRL and shows none stops the characteriser.
     - char-18 and char-19 of tests/char.test. At every view the down-shifter's high-pulse table stops at 0.1 ns, because no high pulse fails at a 2.159 ns transition.
   * - N6
     - `signoff` does not simulate a pulse width on a cell whose output follows its input, and reports it as not simulated.
     - serious
     - The project's input_limits bench is the only judge of the input limits, and doc/characterisation.rst says so.
     - views-5 and views-6 of tests/views.test for the stated figures, and the extracted input_limits bench at every corner.
   * - N7
     - `signoff` reads none of the level-shifter attributes, so a wrong type, range or related pin passes without a message.
     - serious
     - char/check.tcl checks every Liberty view against the cell table and the corners.
     - tests/liberty.test, with a failing case for each wrong attribute, and views-1 of tests/views.test on the committed views.
   * - K1
     - One arcs deck of 9 slews, 9 loads and both edges takes 150 s on one core, which puts ten cells at five views near 40 minutes against a line of 10.
     - blocking
     - A 5 by 5 base grid with points added only where a table bends, a 100 ps step cap with tighter tolerances, and a search ceiling of 2.5 ns. The line is still not met, and signoff/pending holds the measured figure.
     - The characterisation step in doc/budget.rst.
   * - K2
     - With the latch in the state that the pulse is meant to set, Y already sits at the far rail when the pulse begins, so the shortest pulse passes.
     - blocking
     - The latch starts in the state of A's starting level, which the pulse must overturn, and a pulse fails unless Y rests within 10% of its starting rail when the pulse begins.
     - char-1 of tests/char.test and views-5 of tests/views.test.
   * - K3
     - A low pulse after a 0.5 ns high lead-in fails at every width up to 2 ns, and after a 5 ns lead-in it switches from about 0.5 ns, because CTRL charges during the lead-in.
     - blocking
     - Every search pulse follows a fixed 3 ns lead-in at A's starting level. The low-pulse limit holds for that sequence only, and the extracted input_limits bench must use the same one.
     - views-5 of tests/views.test, whose own deck repeats the sequence.
   * - K4
     - The up-shifter's fall at sf_cold_lo takes 1.18 ns from the operating point but 0.81 ns after any hold of 10 to 40 ns, so two holds that agree do not show that the tables match the operating point.
     - serious
     - The holds are 20 and 40 ns, and the delay from the operating point must be no faster than the longer hold.
     - views-4 of tests/views.test and char-23 of tests/char.test.
   * - K5
     - The up-shifter's rise at the slow view is 2.41 ns at a 0.1 ns edge but 2.51 ns at 0.29 ns, the middle of a grid that runs to 4.5 ns, so the half-period verdict would follow the grid.
     - serious
     - The grid's middle slew is the stated 0.1 ns edge, and the verdict reads the entry at 0.1 ns and 10 fF. A min_pulse_width above the half period at 0.1 ns or faster is a miss too.
     - char-21 and char-22 of tests/char.test, and the listed miss char:min_pulse_width:glean_lsup_ss_x1/slow.
   * - K6
     - A stated limit taken from the first failing edge less 10% can lie above the last passing edge when the refinement is coarse.
     - serious
     - The stated max_transition is the last passing refined edge less 10%.
     - char-14 to char-16 of tests/char.test, and views-6 of tests/views.test.
   * - K7
     - The up-shifter draws 143 to 488 fJ from VDDH in a fall over windows of 1 to 20 ns, and its A capacitance moves from 38 to 108 fF with the input slew.
     - serious
     - Energy and charge are integrated over the whole run, 20 ns past the slowest ramp, less leakage. Capacitance is taken at the stated 0.1 ns edge and 10 fF.
     - The capacitance and energy items of the arcs check at all five views.
   * - K8
     - A run cut short by its point count still measures what it has.
     - serious
     - Every deck prints its last instant beside its stop time, and a run that ends short fails.
     - char-25 of tests/char.test.
   * - K9
     - Energies per supply pin are near zero on the rail that only biases a well.
     - minor
     - None. The arcs check compares the rise and fall energy summed over every supply.
     - The energy items of the arcs check.
   * - K10
     - Direction, type and rails are separate columns of the cell table, so a row with A on the wrong rail would drive the Liberty and satisfy its check alike.
     - serious
     - The table refuses a type or rails that do not suit the direction, and the configuration's levels must name the table's rails.
     - library-2, library-3 and library-8 of tests/library.test.
   * - K11
     - A table can bend between its points, and A's own leakage has no pin group in Liberty.
     - minor
     - A point where a table bends by more than 5% gets the midpoints of both its intervals as whole rows or columns, in one pass. The power drawn through A is counted in the leakage group of A's rail, which is zero with A low.
     - The arcs check's bend items and its leakage items at all five views.
   * - K12
     - With 50 instances in one deck, the operating point of the up-shifter at ss_cold failed its gmin and source stepping, and ngspice's transient fallback left charging currents that gave a leakage of minus 0.43 uW against 0.59 pW.
     - serious
     - Every deck solves with KLU, and a run whose log shows the fallback fails.
     - char-25 of tests/char.test, and the leakage items of the arcs check at ss_cold.


Findings on the register bank
-----------------------------

P1, P2 and N5 were raised by the probe and the review of the revised plan, before the bank was built. B1 to B10 were raised against the bank's own plan by a review with short OpenROAD runs on small floorplans, before its scripts were written. B11 and B12 came out of the first flow runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - P1
     - A vertical Metal2 VDDH strap over a column of shifters fails check_placement with DPL-0010 and DPL-0033, because the detailed placer marks Metal1 and Metal2 as used under a Metal1 signal pin. Without -skip_trim pdngen also removes such a strap as floating.
     - blocking
     - A Metal4 strap over each column, fed from the ring on TopMetal2, and a Via2 and Via3 stack onto each cell's Metal2 strip at three points, drawn after pdngen.
     - The stack rule of the block check with block-6 to block-9, block-19 and block-20 of tests/block.test, and the routed DRC and LVS of ``signoff``.
   * - P2
     - A TopMetal1 VSS strap across a shifter put 2.2 um Metal2 pads 0.05 um from the end of the VDDH strip, and a strap over a cell body put a VDD pad across the cell's own Metal2, a short that DRC cannot see.
     - serious
     - Every GLEAN cell keeps 1.31 um from every VDD and VSS strap. block/place.tcl refuses a column that breaks this.
     - The strap rule of the block check with block-10 to block-12, and block-23, block-28 and block-30 of tests/block.test.
   * - N5
     - The routed check requires every listed row cell in the block, and the bank holds two cells at its first landing.
     - minor
     - signoff/pending holds a routed row for each of the eight cells that are not drawn, and none for the two that the bank holds.
     - signoff/pending against report.json, in the closing run of each part.
   * - B1
     - A column whose cells keep 1.62 um from a VDD strap has its Metal4 strap meet the ring under a TopMetal1 pad 1.9 um wide, which comes 1.15 um from the VDD strap crossing the ring, under the 1.64 um that TopMetal1 needs.
     - serious
     - Every VDDH strip keeps 2.59 um from every VDD and VSS strap, and block/place.tcl refuses a column that breaks this.
     - block-29 of tests/block.test, and the routed DRC.
   * - B2
     - With VDDH as secondary power of the core domain, pdngen spaced the TopMetal1 straps by a third of the pitch, not the half that the placement assumed, so a column computed as clear could lie 0.2 um from a VSS strap.
     - serious
     - The straps name their nets and an explicit spacing, and block/vddh.tcl stops the flow when the straps that pdngen drew are not the ones that block/place.tcl kept the cells clear of.
     - block-22 of tests/block.test, and the strap comparison in every ``make block``.
   * - B3
     - Pending rows written before the routed check has run may name items that it does not report, and a row that covers nothing fails the run.
     - serious
     - The rows name the items of a first run of the routed check, one for each undrawn cell.
     - signoff/pending against report.json.
   * - B4
     - With three nets the ring needs 23.5 um between core and die, and a 20 um margin stops pdngen with PDN-0351.
     - minor
     - The core lies 30 um inside the die.
     - The floorplan and power steps of ``make block``.
   * - B5
     - A Metal4 strap that stops short of the ring still passes a check that only looks for Metal4 over each Via3.
     - minor
     - The check joins touching VDDH shapes and requires each strap over a stack to reach a VDDH pin.
     - block-20 of tests/block.test.
   * - B6
     - A check that walks only the port nets misses a GLEAN pin with no net, and a typing error in the netlist becomes an implicit wire that LVS accepts because the routed netlist agrees with the layout.
     - minor
     - The check walks every pin of every GLEAN cell and requires a driver or a load on each, and the netlist sets ``default_nettype none``, which Yosys enforces before the flow.
     - block-5 and block-18 of tests/block.test.
   * - B7
     - The rows give only R0 and MX, and MX cannot show a wrong strip formula because the drop points are symmetric, so the scripts and the check could share one mistake for MY and R180.
     - minor
     - The fixture places cells in all four orientations with every coordinate written out, and the check requires each Via2 to lie within the cell's own VDDH Metal2.
     - block-1, block-8 and block-25 of tests/block.test.
   * - B8
     - With WORK_HOME left at its default, the flow writes its results under the flow's own folder, where stale results can make the bank look up to date.
     - minor
     - The flow runs in build/block with WORK_HOME set there, and ``make block`` empties the folder first.
     - ``make block`` on a clean clone in CI.
   * - B9
     - A glob for the cell LEFs reads the site LEF twice.
     - minor
     - The cell LEFs are listed by name after the site LEF.
     - The floorplan step of ``make block``.
   * - B10
     - STA does not check the up-shifter's min_pulse_width on a data pin, up to 3.117 ns high at the slow view.
     - minor
     - None for the bank. A comes straight from a flip-flop and changes at most once in a 5 ns period.
     - doc/block.rst, Constraints.
   * - B11
     - With the shifters marked dont_touch, global_connect skipped all their pins, so their supply pins stayed off the VDD, VSS and VDDH nets and the routed LVS failed with 248 schematic nets against 224.
     - serious
     - Only the nets of the 3.3 V ports are dont_touch.
     - The supply rule of the block check with block-21 of tests/block.test, and the routed LVS.
   * - B12
     - A Metal3 pad drawn as a wire of its own over the up-shifter, whose A pin has Metal2, gave DPL-0010 in detailed placement.
     - minor
     - The Metal3 between the two cuts is the enclosure of a long Via2_XY_s.
     - The detailed placement step of ``make block``.

Findings on the extracted benches
---------------------------------

S1 and T3 were raised by the reviews of the revised plan. X1 and X2 were seen while the comparison with the kit's cells was planned. E1 to E13 were raised against the plan of the extracted benches by a review with short ngspice runs on the extracted netlists, before the benches were written. E14 came out of a later run of the extracted up-shifter.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - S1
     - A chain of the kit's own sg13g2_inv_1 overshoots its rails by 42 to 82 mV at tt with 0.1 ns edges, so the first thin-oxide limit, at most the corner's VDD over full cycles, could not be met by any CMOS stage.
     - serious
     - Two limits, at most 1.65 V at any instant and at most the corner's VDD plus 10 mV held in each input state, both carried by the locked rows.
     - The extracted gate_stress bench at every corner.
   * - T3
     - The schematic gate decks of the up-shifter take 81.5 s for start-up, 22.7 s for gate_stress and 4.65 s for toggle on one core at one corner, eight times the per-cell bench line over thirteen corners.
     - blocking
     - Each bench caps its step for its own figures and leaves shorter steps at A's edges and the supply ramps to ngspice's step control. The line is still missed, and signoff/pending holds the measured figure.
     - benchcheck-7.1 to benchcheck-7.5 of tests/benchcheck.test, and the bench line of doc/budget.rst.
   * - X1
     - sg13g2_LevelDown does not match the kit's CDL, whose ESD resistor the match does not read as rppd, and the kit's .spi joins iovss to the substrate net.
     - serious
     - signoff/kit.toml matches the layout against tests/fixtures/sg13g2_LevelDown.cdl, a copy of the kit's netlist with iovss joined to vss.
     - ``make kit``, which runs ``signoff extract signoff/kit.toml`` in CI.
   * - X2
     - The kit's diode models darea and dperim carry a transit time of 700 ns, and ngspice 45 stops on sg13g2_LevelDown with "Timestep too small" at typ, slow and sf_cold_lo, and ran for minutes at fast_hot and sf_hot_lo.
     - serious
     - The toggle deck of the kit cell sets that transit time to zero with altermod and uses the Gear method, and every figure of sg13g2_LevelDown says so.
     - benchcheck-6 of tests/benchcheck.test, where the kit's own models run at fast and agree within 0.1 %, and the toggle bench at every corner.
   * - E1
     - Benches built like the schematic gates take about two minutes a cell and corner, since an unbounded step of 5 ps makes the startup deck alone take 68 s, so the two cells would take about 26 minutes of CI.
     - blocking
     - Each bench has its own step cap, from 5 ps for the slews of the toggle bench to 500 ps through the hold of gate_stress, and gate_stress runs eight cycles.
     - benchcheck-7.1 to benchcheck-7.5 of tests/benchcheck.test, and the bench line of doc/budget.rst.
   * - E2
     - Where the width at the limit is the whole ramp, both cases past the limits are narrower than their own ramp, and ngspice only warns of the out-of-order PWL points and runs another waveform.
     - blocking
     - The case past the edge limit takes the table's width at the slower edge and never less than its ramp, the narrower case is a pulse that turns back before the rail, and a warning of non-increasing PWL points stops the bench.
     - benches-31, benches-32 and benches-59 of tests/benches.test.
   * - E3
     - Minima and maxima of Y in each half period pass an inverted Y and a Y that touches its rail and drifts away.
     - serious
     - Y is read as A crosses half its rail, at the end of each half period.
     - benchcheck-5 of tests/benchcheck.test.
   * - E4
     - An initial condition or a probe on a net that the netlist does not hold only draws a warning, so a renamed net would lose the wrong-state start without a failure.
     - serious
     - Every set or probed net is looked up in the netlist first, and warnings of a missing IC node or from checkvalid stop the bench.
     - benches-11, benches-13 and benches-59 of tests/benches.test.
   * - E5
     - A netlist read wrong, with M lines, upper-case models or continuation lines, could leave gate_stress with no thin-oxide device and every margin passing.
     - serious
     - The reader takes X and M lines and continuations, a device of an unknown model stops the bench, and a netlist with fewer thin-oxide devices than the schematic stops it.
     - benches-1, benches-43 and benches-44 of tests/benches.test, and benchcheck-3 of tests/benchcheck.test.
   * - E6
     - In one deck with the library cell, the kit's diode models could stop the run that feeds the library's own rows, and the Gear method alone still fails at typ.
     - serious
     - The kit cell runs in a deck and a process of its own, with the transit time set to zero as in X2. No time limit is set, because every run is bounded by its count of points.
     - benchcheck-6 of tests/benchcheck.test, and benches-54 of tests/benches.test.
   * - E7
     - The energy from VDDH of both down-shifters is a few aJ of either sign, so its ratio swings from -7 to 2 between corners.
     - serious
     - No ratio is formed for it. Both values are still recorded.
     - benches-61 and benches-62 of tests/benches.test.
   * - E8
     - A driven high before its own rail is up forward biases MP1's well, and a latch node set to a rail that is not up yet forward biases its junction, so Y could read valid before its supply is.
     - serious
     - A follows its own rail in every case, only nodes on a rail that is up start in the wrong state, CTRL starts at A's rail only where that rail is up from the start, and a case that never settles counts the whole 15 ns window, past the 10 ns limit. A toggling case whose last good samples saw only one level of A is never valid.
     - benchcheck-4.1 to benchcheck-4.3 of tests/benchcheck.test, and benches-65 and benches-66 of tests/benches.test.
   * - E9
     - The locked row judges a high pulse only, while Liberty states a low-pulse width too.
     - serious
     - Both pulses are judged, and the specification says so.
     - benches-36 and benches-37 of tests/benches.test.
   * - E10
     - A tolerance of 1 % cannot hold on figures near zero, such as a swing fraction of 1e-7.
     - minor
     - The fine-step test uses absolute tolerances for each kind of figure.
     - benchcheck-7.1 to benchcheck-7.5 of tests/benchcheck.test.
   * - E11
     - A nearest view picked by counting differences breaks ties by list order, and sf_cold_hi would take the fast view's widths.
     - minor
     - The view of the same process comes first, then one at the same temperature, then the fewest supplies that differ. doc/spec.rst gives the table.
     - benches-27 and benches-28 of tests/benches.test.
   * - E12
     - The kit's netlists list their ports in different orders.
     - minor
     - Ports are matched by name, and a port with no role stops the bench.
     - benches-6, benches-8 and benches-9 of tests/benches.test.
   * - E13
     - At 5 GHz the half period is shorter than A's own ramp, so a rate search would measure the source.
     - minor
     - The search stops at 2.5 GHz and reports a cell that passes there as passing at least that rate.
     - benchcheck-2.1 to benchcheck-2.3 of tests/benchcheck.test.
   * - E14
     - After a low rest at ss, 1.08 V, 3.6 V and 125 C, a 2.5 ns high pulse from an x1 driver leaves the up-shifter's Y low.
     - serious
     - The study and the specification state it.
     - The listed miss char:min_pulse_width:glean_lsup_ss_x1/slow.
