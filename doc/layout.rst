DTC layout
==========

The DTC is the one drawn block of VEERA. The script ``layout/dtc.py`` reads the DTC schematic, flattens it, and draws every device from the kit's KLayout parameterised cells (``nmos``, ``pmos``, ``cmim``, ``ptap1`` and ``ntap1`` of the SG13_dev library). The script draws all the wiring itself, and every size is the schematic's, including the finger counts.

.. image:: dtc_layout.png
   :width: 100%

Floorplan
---------

The transistors stand in two rows: the nmos row on a Metal1 vss rail with substrate taps, and the pmos row under a Metal1 vdd rail with well taps, in one n-well. Each transistor has its rail-side diffusion strapped on Metal1 toward its rail, and its other diffusion and its gate strapped toward the space between the rows. An nmos and a pmos of one gate that share two nets stand one above the other and share their Metal2 columns. The two inverters of a chain cell stand side by side and share one column for ``mid``, with an empty column on each side of it to reduce the Miller coupling to the cell's input and output. The cell's reset pmos stands first, in a slot of its own.

From left to right the order follows the signal: the bias mirror, the start gates, the clear inverter and the idle gates, the high code latches, the sixteen chain cells with the mux tree in order (each mux after the two cells or muxes that feed it), the low code latches, the fine stage and the output driver.

Every net of a slot is led on its own Metal2 column to a horizontal track. Tracks lie on a 0.5 um grid over both rows. Even slots carry Metal3, odd slots carry Metal4, and each net takes the free track nearest to the mean height of its pins. The table lists what each layer carries.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Layer
     - Use
   * - Metal1
     - diffusion straps, gate contacts, the two rails
   * - Metal2
     - one vertical column for each net of a slot, 0.5 um pitch
   * - Metal3
     - tracks of all nets except the select lines, the idle flag and ``tap15``, 1 um pitch. ``nbias`` runs between the ``vss`` and ``vdd`` tracks, so that no edge couples into the bias of the starved chain.
   * - Metal4
     - tracks of ``sel4`` to ``sel7``, their complements, ``idle``, ``idle_n`` and ``tap15``, 1 um pitch
   * - Metal5, TopMetal1
     - MIM bottom plates, and the top-plate leads to their Metal5 islands

The MIM units stand above the pmos row. Each coarse unit is placed over the columns of its own chain cell. The fifteen fine units form one row at the right end, with the binary weights interleaved about the middle unit (3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, by bit), so the four groups share one centroid. Both plates of every unit drop on their own Metal2 columns to their tracks.

Every port of the ``dtc`` subcircuit is labelled with its own name on Metal3, at the left end of its track.

Building and checking
---------------------

Draw the block and its picture with ``make dtc-layout``, which runs the script with ``$PYTHON_EXE`` (it needs the klayout module). The GDS goes to ``build/gds/dtc.gds`` and is never committed. The script prints the device count, the track count and the size.

While you change the layout, ``signoff extract signoff/dtc.toml dtc`` runs the LVS match in seconds and writes the extracted netlist to ``build/extracted/dtc.spice``. ``signoff sim signoff/dtc.toml dtc --corner slow`` runs the range bench on that netlist at one corner. ``signoff run signoff/dtc.toml -j 2`` runs every check. The range bench drives the DTC from the schematic bias block and reference buffer, so the configuration includes those two schematics and the kit's standard-cell netlist.

Results
-------

The block measures 622.5 um by 21.7 um (13,536 um2), and the extracted wiring adds 1,202 fF in all. ``signoff run signoff/dtc.toml --release`` passes (SIGNOFF PASS). The figures below come from ``signoff run signoff/dtc.toml --only drc,lvs`` and ``signoff sim signoff/dtc.toml dtc --corner C`` on the extracted layout (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Check
     - tt
     - slow
     - fast
   * - DRC, kit KLayout deck
     - 0 errors
     -
     -
   * - LVS, Magic and netgen
     - match
     -
     -
   * - ``dtc_range`` (at least 2.5 ns)
     - 4.008 ns
     - 5.215 ns
     - 3.067 ns

The range bench costs 12 to 13 s of CPU at each corner. A planted fault (``tests/faults/dtc_layout_fine_open.patch``) leaves out the column and via of the least significant fine unit's top plate, and ``signoff run signoff/dtc.toml`` catches it in LVS.

Slow corner
-----------

The first drawn converter reset its chain one cell after another. At slow the wiring of the chain's own nodes (5.2 to 5.7 fF on each ``mid``, 7.8 to 9.7 fF on each tap) and the diffusion of the drawn devices slowed both the forward run and the reset by about 0.9 ns, so the code latch was left 0.6 ns instead of 2.7 ns, the idle NOR did not lift its 72 fF wire in time, and the code-255 edge left at code 0 (-0.149 ns). The converter now resets every chain cell at once from its own clear line, its idle NOR is twice as wide, and each code latch drives its select line and complement from its own inverters. In the crossing-time run of that change at slow on the extracted layout (attempt 6 of the record below), the latch opened at 10.2 ns and the last select line crossed half the supply at 11.8 ns, before the chain started again. The reset pmos lengthened each coarse step, so the fine unit capacitor grew from 1.57 um to 1.66 um a side, which keeps the sixteen fine codes within one coarse step at every corner. The attempts are recorded in ``doc/attempts/dtc_range_drawn.rst``.

Curve of the drawn converter
----------------------------

The loop configuration still simulates the DTC's schematic. On the drawn layout of this release each fine bit's top plates share one net, whose track and columns carry 8 to 26 fF of wiring against 4.6 fF for one unit, so the fine bits weigh 1 : 1.82 : 2.93 : 5.33 (tt) and the step from code 7 to code 8 is negative.

A switch under each fine unit, with its own short lead, restores the weights (1 : 2.2 : 4.4 : 9.4 at tt on tap 8), and inverting muxes placed halfway between their inputs even the tree's paths. That converter is kept as a patch, ``doc/attempts/dtc_range_drawn_attempt11.diff``, because two faults remain on its extracted layout. The coarse steps differ by up to 55 ps at tt, as the tree nodes beside the chain switch at times that the code sets, and the sixteen fine codes span 0.95 of a coarse step at tt, 0.84 at slow and 1.07 at fast. With it the model meets lms, spur and switch at tt and fast, but at slow it gives lms 5.25% and spur -24.29 dBc, and its switch run does not settle.

Run the DTC curve bench to see the curve of whichever netlist the loop configuration simulates: ``signoff sim signoff/veera.toml dtc_curve --corner C`` prints the smallest and largest coarse step and the span of the sixteen fine codes on tap 8 over the step from tap 8, and logs every tap's step and the fine bits. The attempts, their runs and figures are in ``doc/attempts/dtc_range_drawn.rst``, attempts 8 to 11.
