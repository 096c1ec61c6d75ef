Cell template
=============

Every GLEAN cell is a double-height cell on the site GleanSite, 0.48 um by 7.56 um, that sits on an even pair of sg13g2_stdcell rows. The bottom half is a kit row in R0 and the top half a kit row in MX, so the cell's VDD rail lies on the shared VDD rail of the pair and its VSS rails on the outer rails. ``initialize_floorplan -additional_sites GleanSite`` makes GleanSite rows only where such a pair exists, and a cell may be placed in R0 or MX because its rails are symmetric.

The procedures of ``cells/template.tcl`` draw everything below, and a cell script adds only its devices, wiring and pins. The script places each device by its name in the cell's CDL, and the template draws it with the model, width and length that the CDL gives.

The VDDH strip does not reach the top and bottom edges, so strips of shifters in one column are joined by the VDDH stripe of the block, not by abutment.

Frame
-----

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - GleanSite, CLASS CORE, 0.48 um by 7.56 um, SYMMETRY X Y, in lef/glean_site.lef
   * - Cell width
     - a whole number of sites
   * - VSS
     - Metal1 rails 0.44 um wide, centred on y = 0 and y = 7.56 um, full width
   * - VDD
     - Metal1 rail 0.44 um wide, centred on y = 3.78 um, full width
   * - VDDH
     - one Metal2 strip 0.30 um wide, centred on x = 0.48 um, USE POWER
   * - VDDH strip ends
     - 0.105 um short of the top and bottom edges, so that two cells stacked one site apart keep their strip ends 0.21 um apart for M2.b, where strips that reach the edges would leave 0.18 um
   * - Substrate ties
     - p+ Activ 0.30 um high under both VSS rails, full width, with contacts on x = 0.16 + 0.48k um, as the kit places them
   * - Signal pins
     - Metal1 strips 0.24 um wide centred on the 0.48 um grid, at least one site inside each side edge

Wells
-----

The VDD NWell band runs from y = 1.75 um to y = 5.81 um, which is the band that two sg13g2_stdcell rows form across their shared VDD rail, and it is drawn 0.24 um past both side edges as the kit cells draw it. The band continues through both side edges and joins the bands of the neighbouring cells.

A cell that needs an NWell on another net cuts the band in its middle and draws an island there. Each island is tied to VDDH through a thick-oxide n+ tie at its foot and a Metal2 strap to the VDDH strip. The rules that fix the geometry are these.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
     - Reason
   * - Island to any VDD band piece, to a neighbour's band overhang and to another island
     - at least 1.80 um
     - NW.b1, wells of different nets
   * - Island to the top and bottom cell edges
     - at least 0.90 um
     - two cells stacked across a shared VSS rail keep 1.80 um between their islands
   * - ThickGateOx to all four cell edges
     - at least 0.43 um
     - two GLEAN cells side by side or stacked keep TGO.e (0.86 um), and a neighbour's thin Activ keeps TGO.b (0.27 um)
   * - Band piece width
     - at least 0.62 um of NWell
     - NW.c1 and NW.d1 without DigiBnd, and room for a VDD tie of 0.122 um² (Act.d)
   * - DigiBnd
     - not drawn
     - sg13g2_stdcell draws none, and Magic would extract the area as a separate substrate

Magic grows the ThickGateOx mask 0.27 um around every thick-oxide active shape, taps and guard rings included, and widens a narrower mask to 0.86 um. Thick-oxide active therefore stays at least 0.70 um inside every edge.

Device placement
----------------

.. list-table::
   :header-rows: 1

   * - Device
     - Where
     - Activ limits
   * - thin NMOS
     - strips between the VSS rails and the band, and columns cut in the band
     - y from 0.40 to 1.44 um, or 6.12 to 7.16 um, and 0.27 um from any ThickGateOx
   * - thin PMOS
     - VDD band pieces
     - 0.31 um inside the NWell, y from 2.06 to 3.38 um or 4.18 to 5.50 um
   * - thick PMOS, VDD bulk
     - VDD band pieces
     - 0.62 um inside the NWell
   * - thick PMOS, VDDH bulk
     - VDDH islands
     - 0.62 um inside the island
   * - thick NMOS
     - columns cut in the band
     - 0.62 um from every NWell and 0.70 um from the cell edges

Checks and build
----------------

The template refuses a device whose ThickGateOx would break the edge rule of the well table, a device whose active or poly lies outside the cell, an island that breaks its edge rule, a pin off the grid, a device that the CDL lacks, a device of the CDL that the script does not draw, and a CDL that the strict size reader of the study cannot read. A refusal prints the cell and its cause and ends Magic with exit status 1.

``make`` draws a cell through ``cells/build.sh``. It takes a lock on the cell, deletes the cell's GDS and LEF, and runs Magic in an emptied folder, build/magic/CELL, with its own magic.log. A second build of the cell while the first holds the lock is refused and changes nothing. Magic runs the cell script through ``cells/draw.tcl``, which turns a Tcl error into exit status 1. Magic also reports many errors, such as an unknown layer or a file it cannot write, without an error status, so the build fails on any line of the log that a clean run does not print. Only a run that passes these checks and wrote both files moves its GDS and LEF into build/gds and build/lef.

Width floor
-----------

A single-finger thick-oxide PMOS with L = 0.40 um has Activ 1.08 um wide, so the narrowest island is 2.32 um. With 1.80 um to the band on either side and a band piece of 0.65 um at each edge, a cell with one island needs 7.22 um, or 16 sites. A thick-oxide NMOS column needs 2.37 um of p-substrate between NWells, but beside an island it widens the 1.80 um gap by only 0.57 um.

The two drawn cells are wider than the floor, because their thick-oxide NMOS, capacitors and wiring need columns of their own. The areas are those of the signoff report of the last run of ``signoff run signoff/glean.toml``. The kit's sg13g2_LevelUp, an I/O sub-cell of the same topology as glean_lsup_cc_x1, is given for scale.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width
     - Area
   * - glean_lsdn_ss_x1
     - 24
     - 11.52 um
     - 87.09 um²
   * - glean_lsup_ss_x1
     - 41
     - 19.68 um
     - 148.78 um²
   * - sg13g2_LevelUp, for scale
     - not a row cell
     - 4.75 um
     - 95.2 um², the bounding box of its GDS

Stacking and abutment
---------------------

``tests/arrange_drc.py`` builds every arrangement that a block can make of the given cells and runs the kit's KLayout DRC once on all of them: each cell alone, beside every GLEAN cell in every flip, in kit rows between sg13g2_inv_1, sg13g2_fill_1 and sg13g2_decap_4 cells with full kit rows above and below, and stacked in a column across a shared VSS rail in R0, MX, MY and R180. ``make arrange`` runs it on the drawn cells, and ``make test`` includes that run.
