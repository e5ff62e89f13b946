DTC layout
==========

The DTC is the one drawn block of VEERA. The script ``layout/dtc.py`` reads the DTC schematic, flattens it, and draws every device from the kit's KLayout parameterised cells (``nmos``, ``pmos``, ``cmim``, ``ptap1`` and ``ntap1`` of the SG13_dev library). The script draws all the wiring itself, and every size is the schematic's, including the finger counts.

.. image:: dtc_layout.png
   :width: 100%

Floorplan
---------

The transistors stand in two rows: the nmos row on a Metal1 vss rail with substrate taps, and the pmos row under a Metal1 vdd rail with well taps, in one n-well. Each transistor has its rail-side diffusion strapped on Metal1 toward its rail, and its other diffusion and its gate strapped toward the space between the rows. An nmos and a pmos of one gate that share two nets stand one above the other and share their Metal2 columns. The two inverters of a chain cell stand side by side and share one column for ``mid``, with an empty column on each side of it to reduce the Miller coupling to the cell's input and output. The cell's reset pmos stands first, in a slot of its own.

From left to right the order follows the signal: the bias mirror, the start gates, the clear inverter and the idle gates, the high code latches, the sixteen chain cells with the mux tree among them, the low code latches, the fine stage and the output driver. Each mux stands halfway between its two inputs, so that every tap reaches the root through the same length of wire, and each mux inverts, so that every long wire of the tree is driven by a gate. The root stands in the middle of the chain, and two inverters there drive the wire to the fine stage.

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

The MIM units stand above the pmos row. Each coarse unit is placed over the columns of its own chain cell. The fifteen fine units form one row at the right end, each beside its own switch, with the binary weights interleaved about the middle unit (3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, by bit), so the four groups share one centroid. Every fine unit has its own short top-plate lead to its switch, so each carries the same wiring. Both plates of every unit drop on their own Metal2 columns to their tracks. The chain's ``mid`` and tap nets take fixed tracks, with only a supply track or an empty slot beside them along the chain.

Every port of the ``dtc`` subcircuit is labelled with its own name on Metal3, at the left end of its track.

Building and checking
---------------------

Draw the block and its picture with ``make dtc-layout``, which runs the script with ``$PYTHON_EXE`` (it needs the klayout module). The GDS goes to ``build/gds/dtc.gds`` and is never committed. The script prints the device count, the track count and the size.

While you change the layout, ``signoff extract signoff/dtc.toml dtc`` runs the LVS match in seconds and writes the extracted netlist to ``build/extracted/dtc.spice``. ``signoff sim signoff/dtc.toml dtc --corner slow`` runs the range bench on that netlist at one corner. ``signoff run signoff/dtc.toml -j 2`` runs every check. The range bench drives the DTC from the schematic bias block and reference buffer, so the configuration includes those two schematics and the kit's standard-cell netlist.

Results
-------

The block measures 638.5 um by 26.2 um (16,757 um2), and the extracted wiring adds 1,450 fF in all. The figures below come from ``signoff run signoff/dtc.toml`` in the clean-clone CI run of commit 776e9a5 on five cores, which gave SIGNOFF PASS, on the extracted layout (capacitance only). The drawing is the converter of attempt 9 of the steady-edge record (``doc/attempts/dtc_steady_edges.rst``), with fewer, wider fingers where no mirror ratio rests on the finger width: the chain's current sources in three 4 um fingers, the fine tail in five fingers of 3.88 um, and the tap, clear, idle, coarse and output drivers in one finger. The bias diodes keep their 0.5 um and 1 um fingers, since each mirror's ratio rests on the narrow-width shift of its fingers. Each finger is extracted as a transistor of its own, and the netlist holds 414 transistors against 487 before, which makes every deck that holds the converter 15 to 19% cheaper.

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
     - 3.747 ns
     - 5.037 ns
     - 2.878 ns

The range bench cost 41 s of CPU over the three corners in that run. Two planted faults are caught in LVS by ``signoff run signoff/dtc.toml``: one (``tests/faults/dtc_layout_fine_open.patch``) leaves out the column and via of the least significant fine unit's top plate, the other (``tests/faults/dtc_layout_coarse_cap.patch``) draws coarse cell 7 without its load capacitor.

Slow corner
-----------

The first drawn converter reset its chain one cell after another. At slow the wiring of the chain's own nodes (5.2 to 5.7 fF on each ``mid``, 7.8 to 9.7 fF on each tap) and the diffusion of the drawn devices slowed both the forward run and the reset by about 0.9 ns, so the code latch was left 0.6 ns instead of 2.7 ns, the idle NOR did not lift its 72 fF wire in time, and the code-255 edge left at code 0 (-0.149 ns). The converter now resets every chain cell at once from its own clear line, its idle NOR is twice as wide, and each code latch drives its select line and complement from its own inverters. In the crossing-time run of that change at slow on the extracted layout (attempt 6 of the record below), the latch opened at 10.2 ns and the last select line crossed half the supply at 11.8 ns, before the chain started again. The reset pmos lengthened each coarse step, so the fine unit capacitor grew from 1.57 um to 1.66 um a side, which keeps the sixteen fine codes within one coarse step at every corner. The attempts are recorded in ``doc/attempts/dtc_range_drawn.rst``.

Curve of the drawn converter
----------------------------

Every bench of the loop configuration simulates the extracted netlist of this drawing. The first drawing gave each fine bit's top plates one shared net, whose wiring (8 to 26 fF against 4.6 fF a unit) left the bits at 1 : 1.82 : 2.93 : 5.33. A switch under each unit restores the binary weights, and the fine stage's 2 um pmos recharges the fine node before the next edge at slow. On the DTC curve bench (``signoff sim signoff/veera.toml dtc_curve --corner C``, extracted layout, 2026-12-23) the coarse steps run 265 to 358 ps at tt, 350 to 476 ps at slow and 200 to 268 ps at fast, and the sixteen fine codes on tap 8 span 0.957, 0.873 and 1.075 of the step from tap 8. Two faults remain. The chain's edges move with the codes of the cycles before, by up to 19 ps at slow and 8.6 ps at fast, and the first level of the tree loads the taps it selects, so the steps alternate by about 25 ps at slow between even and odd taps. On that curve the model misses lms, spur and switch at slow (``signoff/pending``).

Run the DTC curve bench to see the curve of the netlist the loop configuration simulates: ``signoff sim signoff/veera.toml dtc_curve --corner C`` prints the smallest and largest coarse step and the span of the sixteen fine codes on tap 8 over the step from tap 8, and logs every tap's step and the fine bits. The attempts, their runs and figures are in ``doc/attempts/dtc_range_drawn.rst``, attempts 8 to 12.
