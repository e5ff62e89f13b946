DTC layout
==========

The DTC is the one drawn block of VEERA. The script ``layout/dtc.py`` reads the DTC schematic, flattens it, and draws every device from the kit's KLayout parameterised cells (``nmos``, ``pmos``, ``cmim``, ``ptap1`` and ``ntap1`` of the SG13_dev library). The idle inverter is the kit's ``sg13g2_inv_1``, copied from the standard-cell GDS. The script draws all the wiring itself, and every size is the schematic's, including the finger counts.

.. image:: dtc_layout.png
   :width: 100%

Floorplan
---------

The transistors stand in two rows: the nmos row on a Metal1 vss rail with substrate taps, and the pmos row under a Metal1 vdd rail with well taps, in one n-well. Each transistor has its rail-side diffusion strapped on Metal1 toward its rail, and its other diffusion and its gate strapped toward the space between the rows. An nmos and a pmos of one gate that share two nets stand one above the other and share their Metal2 columns. The two inverters of a chain cell stand side by side and share one column for ``mid``, with an empty column on each side of it to reduce the Miller coupling to the cell's input and output.

From left to right the order follows the signal: the bias mirror, the start and idle gates, the high code latches, the sixteen chain cells with the mux tree in order (each mux after the two cells or muxes that feed it), the low code latches, the fine stage and the output driver.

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

The block measures 547.2 um by 21.7 um (11,899 um2). The extracted wiring adds 1,026 fF in all. These figures and the ones below come from ``signoff run signoff/dtc.toml -j 2`` on the extracted layout (capacitance only).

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
     - 3.635 ns
     - -0.149 ns, missed
     - 2.787 ns

The range bench costs 10 to 12 s of CPU at each corner.

Slow corner
-----------

At slow the converter no longer completes its cycle within the 10 ns reference period. The table compares the schematic with the extracted layout on the range bench at slow, with crossing times of the chain added to the deck.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Interval at slow
     - Schematic
     - Extracted
   * - chain forward, ``tap0`` to ``tap15`` rising
     - 4.02 ns
     - 4.96 ns
   * - chain reset, ``tap0`` to ``tap15`` falling
     - 2.67 ns
     - 3.57 ns
   * - ``tap15`` falling, measured from the first reference edge
     - 7.87 ns
     - 10.14 ns

The code latch is open from the fall of ``tap15`` to the next rise of ``start``, which comes 10.5 ns (schematic) to 10.7 ns (extracted) after the first reference edge. The schematic leaves the latch 2.7 ns for the new code, and the extracted layout leaves 0.6 ns. In that time the idle NOR can't lift its 72 fF wire to half the supply, so the latch never opens, every select line stays low and the edge at code 255 leaves at code 0. The extra time comes from the chain's own nodes: 5.2 to 5.7 fF of wiring on each ``mid``, 7.8 to 9.7 fF on each tap, and the diffusion capacitance of the drawn devices, which the schematic run leaves out. Closing the slow corner needs a change in the schematic, such as a faster reset of the chain, rather than in the layout. A change that resets every chain cell at once and widens the code latch and the idle NOR holds the range at every corner on the extracted layout (3.869, 5.027 and 2.966 ns), but on the schematic it moves the model's lms and switch rows at slow past their limits, so it is not applied yet (``doc/attempts/dtc_range_drawn.rst``).
