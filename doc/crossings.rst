Crossings of the operating ranges
=================================

The locked corners pair slow transistors with the hot end, the low supply and the worst-case passives (``slow``), and fast transistors with the cold end, the high supply and the best-case passives (``fast``). The specification's ranges also allow the other pairings. Each block's shortest bench is run once at four of them, outside CI, and ``signoff sim`` holds each figure to the row that reads it. Figures that no row reads are compared with the plan's budget where it gives one. None of these runs draws mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 15 20

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors
     - Pairing
   * - ``slow_cold``
     - ss
     - 1.14 V
     - -40 C
     - wcs
     - slow and cold
   * - ``fast_hot_low``
     - ff
     - 1.14 V
     - 125 C
     - bcs
     - fast and hot at the low supply
   * - ``slow_bcs``
     - ss
     - 1.14 V
     - 125 C
     - bcs
     - slow transistors, best-case passives
   * - ``fast_wcs``
     - ff
     - 1.26 V
     - -40 C
     - wcs
     - fast transistors, worst-case passives

The configuration ``crossings/crossings.toml`` includes the sign-off configuration and adds these corners and one short loop bench, so the decks, cells and rows are the ones that CI runs. It is not a sign-off of its own and must stay out of CI. Run every block bench at every crossing with::

    make crossings

or one bench at one crossing with::

    signoff sim crossings/crossings.toml BENCH --corner CROSSING --samples 0 -j 1

``--samples 0`` leaves out the rows that draw mismatch (``duty`` and ``dtc_inl``), so the buffer's duty is read from its nominal run. Where the sign-off configuration gives the DTC its drawn layout, ``dtc`` and ``dtc_glitch`` simulate the extracted DTC, and ``--schematic`` runs its schematic instead.

Results
-------

Every figure below comes from the schematic unless it is marked extracted, in which case the DTC is its extracted layout (``layout/dtc.py``, Magic extraction) and every other block is its schematic. The DTC range comes from ``benches/dtc_range.sp`` (the first edge at code 0 and the second at code 255). The sign-off configuration's ``dtc`` bench has since moved to ``benches/dtc_linearity.sp``, which reads the range the same way before its linearity run. The extracted DTC of these runs is the drawing before the code latches got their own select-line drivers, and the crossings have not been run again on the present drawing. CPU time is the ``cpu_s`` line of the run as summed by ``scripts/cpu_table.py``. The droop deck prints no CPU line, so its wall time on an idle core is given. Each command below is ``signoff sim crossings/crossings.toml`` followed by the bench and the flags in the last column.

Slow and cold
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 38 14 10 26

   * - Bench
     - Figures
     - Result
     - CPU
     - Command
   * - ``vco``
     - ``vco_low`` 201.72 MHz, ``vco_high`` 886.72 MHz, ``vco_overlap`` 13.65%
     - met
     - 1.71 min
     - ``vco --corner slow_cold --samples 0 -j 1``
   * - ``dtc``
     - no operating point: every node is NaN after gmin and source stepping. With ``.options rshunt=1e12`` added to a copy of the deck, the converter runs, but the whole chain takes 6.1 ns at code 0 and the cycle until the code-255 select lines settle takes 11.18 ns, longer than the 10 ns reference period, so the second edge is lost (``range_ns`` -2.51 ns)
     - missed
     - 0.09 min
     - ``dtc --corner slow_cold --samples 0 -j 1``
   * - ``dtc`` extracted
     - no operating point, as on the schematic
     - missed
     - 0.33 min
     - same
   * - ``obuf``
     - ``obuf_startup`` 0.69, 1.47 and 20.33 cycles at 400, 600 and 800 MHz. Duty 50.77, 58.05 and 39.64%. At 800 MHz clk_out stops twice and restarts (see below), and at 600 MHz the duty still moves from 64% to 49% across the eight measured cycles
     - missed (``obuf_startup`` at 800 MHz, duty at 600 and 800 MHz)
     - 0.39 min
     - ``obuf --corner slow_cold --samples 0 -j 1``
   * - ``bbpd_sweep``
     - sign right at +-0.05, +-0.5 and +-2 ns. Window in at -0.2, 0 and +0.2 ns, out at +-0.8 and +-2 ns. PFD overlap at zero error 0.67 ns
     - met
     - 1.01 min
     - ``bbpd_sweep --corner slow_cold --samples 0 -j 1``
   * - ``dtc_glitch``
     - no operating point, as in the range bench (schematic and extracted)
     - missed
     - 0.09 min
     - ``dtc_glitch --corner slow_cold --samples 0 -j 1``
   * - ``standby_droop``
     - droop -1.16 mV over 1 ms at -40 C, guard offset -3.45 mV
     - no row
     - 2.7 s wall
     - ``standby_droop --corner slow_cold --samples 0 -j 1``
   * - ``coupling``
     - victim at 630.74 MHz (band 2 at 0.700 V), lock range 1.28 MHz, alpha/Q 0.00407
     - row binds at tt only
     - 1.89 min
     - ``coupling --corner slow_cold --samples 0 -j 1``

Fast and hot at the low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 38 14 10 26

   * - Bench
     - Figures
     - Result
     - CPU
     - Command
   * - ``vco``
     - ``vco_low`` 350.78 MHz, ``vco_high`` 1117.28 MHz, ``vco_overlap`` 7.19%
     - met
     - 1.40 min
     - ``vco --corner fast_hot_low --samples 0 -j 1``
   * - ``dtc``
     - ``dtc_range`` 2.758 ns (0.682 to 3.440 ns)
     - met
     - 0.11 min
     - ``dtc --corner fast_hot_low --samples 0 -j 1 --schematic``
   * - ``dtc`` extracted
     - ``dtc_range`` 3.167 ns (1.484 to 4.651 ns), cycle 6.74 ns
     - met
     - 2.41 min
     - ``dtc --corner fast_hot_low --samples 0 -j 1``
   * - ``obuf``
     - ``obuf_startup`` 0.50, 1.24 and 0.95 cycles. Duty 52.97, 53.19 and 52.66% at 400, 600 and 800 MHz
     - met
     - 0.39 min
     - ``obuf --corner fast_hot_low --samples 0 -j 1``
   * - ``bbpd_sweep``
     - sign and window right at every point. PFD overlap 0.45 ns
     - met
     - 1.00 min
     - ``bbpd_sweep --corner fast_hot_low --samples 0 -j 1``
   * - ``dtc_glitch``
     - ``dtc_glitch_edges`` 0 on the schematic and 0 extracted
     - met
     - 1.37 min, 2.57 min extracted
     - ``dtc_glitch --corner fast_hot_low --samples 0 -j 1``, and with ``--schematic``
   * - ``standby_droop``
     - droop -58.66 mV over 1 ms at 125 C, guard offset -0.55 mV
     - no row, over the 10 mV that the plan budgets
     - 2.5 s wall
     - ``standby_droop --corner fast_hot_low --samples 0 -j 1``
   * - ``coupling``
     - victim at 855.85 MHz, lock range 2.76 MHz, alpha/Q 0.00646
     - row binds at tt only
     - 2.04 min
     - ``coupling --corner fast_hot_low --samples 0 -j 1``

Slow transistors with best-case passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 38 14 10 26

   * - Bench
     - Figures
     - Result
     - CPU
     - Command
   * - ``vco``
     - ``vco_low`` 272.25 MHz, ``vco_high`` 878.85 MHz, ``vco_overlap`` 4.28%
     - met
     - 1.47 min
     - ``vco --corner slow_bcs --samples 0 -j 1``
   * - ``dtc``
     - ``dtc_range`` 3.646 ns (1.055 to 4.701 ns)
     - met
     - 0.10 min
     - ``dtc --corner slow_bcs --samples 0 -j 1 --schematic``
   * - ``dtc`` extracted
     - ``dtc_range`` 4.136 ns (2.500 to 6.636 ns), cycle 10.21 ns
     - met
     - 3.12 min
     - ``dtc --corner slow_bcs --samples 0 -j 1``
   * - ``obuf``
     - ``obuf_startup`` 0.60, 1.35 and 1.07 cycles. Duty 51.72, 51.54 and 51.52%
     - met
     - 0.33 min
     - ``obuf --corner slow_bcs --samples 0 -j 1``
   * - ``bbpd_sweep``
     - sign and window right at every point. PFD overlap 0.69 ns
     - met
     - 0.95 min
     - ``bbpd_sweep --corner slow_bcs --samples 0 -j 1``
   * - ``dtc_glitch``
     - ``dtc_glitch_edges`` 0 on the schematic
     - met
     - 1.23 min
     - ``dtc_glitch --corner slow_bcs --samples 0 -j 1 --schematic``
   * - ``dtc_glitch`` extracted
     - ``dtc_glitch_edges`` 5
     - missed
     - 2.18 min
     - ``dtc_glitch --corner slow_bcs --samples 0 -j 1``
   * - ``standby_droop``
     - droop -4.39 mV over 1 ms at 125 C, guard offset -4.03 mV
     - no row
     - 2.0 s wall
     - ``standby_droop --corner slow_bcs --samples 0 -j 1``
   * - ``coupling``
     - no figure: over the 700 ns run the victim's phase against its copy (25 mV higher on VCTRL) moves by less than one cycle, so the two rings are locked or nearly so, and the fit has no beat to work on
     - row binds at tt only
     - 120 s wall
     - ``coupling --corner slow_bcs --samples 0 -j 1``

Fast transistors with worst-case passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 12 38 14 10 26

   * - Bench
     - Figures
     - Result
     - CPU
     - Command
   * - ``vco``
     - ``vco_low`` 282.01 MHz, ``vco_high`` 1230.90 MHz, ``vco_overlap`` 14.82%
     - met
     - 1.58 min
     - ``vco --corner fast_wcs --samples 0 -j 1``
   * - ``dtc``
     - ``dtc_range`` 3.352 ns (0.635 to 3.987 ns), cycle 4.47 ns
     - met
     - 1.10 min
     - ``dtc --corner fast_wcs --samples 0 -j 1 --schematic``
   * - ``dtc`` extracted
     - ``dtc_range`` 3.806 ns (1.311 to 5.117 ns)
     - met
     - 0.17 min
     - ``dtc --corner fast_wcs --samples 0 -j 1``
   * - ``obuf``
     - ``obuf_startup`` 0.50, 1.24 and 0.94 cycles. Duty 51.38, 51.22 and 51.17%
     - met
     - 0.41 min
     - ``obuf --corner fast_wcs --samples 0 -j 1``
   * - ``bbpd_sweep``
     - sign and window right at every point. PFD overlap 0.36 ns
     - met
     - 0.87 min
     - ``bbpd_sweep --corner fast_wcs --samples 0 -j 1``
   * - ``dtc_glitch``
     - ``dtc_glitch_edges`` 0 on the schematic
     - met
     - 1.24 min
     - ``dtc_glitch --corner fast_wcs --samples 0 -j 1 --schematic``
   * - ``dtc_glitch`` extracted
     - ``dtc_glitch_edges`` 6
     - missed
     - 1.92 min
     - ``dtc_glitch --corner fast_wcs --samples 0 -j 1``
   * - ``standby_droop``
     - droop -17.50 mV over 1 ms at -40 C, guard offset -0.09 mV
     - no row
     - 2.3 s wall
     - ``standby_droop --corner fast_wcs --samples 0 -j 1``
   * - ``coupling``
     - victim at 882.06 MHz, lock range 1.96 MHz, alpha/Q 0.00444
     - row binds at tt only
     - 2.65 min
     - ``coupling --corner fast_wcs --samples 0 -j 1``

The block benches on the schematic cost 5 to 8 core-minutes at each crossing, and the two DTC benches on the extracted layout 4.5 to 5.5 core-minutes more.

The coupling row holds at the typical corner alone, because the coupling resistor is sized there. The bench keeps band 2 at a fixed VCTRL, so at a crossing the victim runs well away from 800 MHz and its figures are only for comparison. The coupling figures above were made with the earlier bench, whose two rings shared one set of band nodes, and with the earlier 400 um resistor. The crossings have not been run again on the present bench.

What fails and why
------------------

Output buffer at 800 MHz, slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The skew stage cannot swing its node in half a period. At ss and -40 C and 800 MHz its node swings about 0.6 V and reaches neither rail, the swing moves with vctrl between 0.2 and 1.0 V, and the gate that follows crosses its threshold only over part of that span. clk_out then stops high or low, the duty integrator runs to the other side, clk_out restarts, and the cycle repeats about every 50 ns. The same stage works at the locked slow corner because the thresholds are lower at 125 C.

Two changes of ``circuits/obuf.spice`` were run as copies on the nominal buffer bench. Neither was run over mismatch.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Change
     - ``slow_cold``, duty at 400 / 600 / 800 MHz
     - tt, slow and fast, duty range
     - ``slow_cold``, start-up at 800 MHz
   * - skew capacitor ``xc_skew`` from 2.6 um to 1.84 um a side (half the area)
     - 50.81 / 51.26 / 47.51%
     - 51.14 to 51.93%
     - 1.12 cycles
   * - fixed legs ``xm_up_fixed`` and ``xm_down_fixed`` from 2 um to 4 um wide (20 uA)
     - 52.18 / 51.34 / 51.33%
     - 51.58 to 53.83%
     - 1.18 cycles

DTC at slow and cold
~~~~~~~~~~~~~~~~~~~~

Both DTC benches stop before the transient, on the schematic and on the extracted layout, because ngspice finds no operating point. Every node comes out NaN, including the bias block's, which converges in the buffer deck at the same crossing. The cause is not isolated. A 1 TOhm shunt on every node (``.options rshunt=1e12`` in a copy of the range deck) gives an operating point, and that run shows the converter itself misses: at ss and -40 C the whole chain takes 6.1 ns, the reset and the code latch add 4.5 ns more, and the select lines of code 255 settle only at 12.0 ns, after the second reference edge at 11.35 ns. The code-255 edge is lost and the range reads -2.51 ns.

Extra refd edges on the extracted DTC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted DTC gives extra refd edges at ``slow_bcs`` (5), at ``fast_wcs`` (6) and also at the locked ``slow`` corner (5, ``dtc_glitch --corner slow``), where the schematic gives none. Every extra edge falls in a cycle in which the code returns from 20 to 110 at the latch's opening. The waveforms of both crossings show the same sequence:

1. The latch opens (idle rises) while the fine node is still low. At ``fast_wcs`` the coarse mux output is still falling when idle rises; at ``slow_bcs`` the fine node's 0.5 um pull-up lifts it 0.9 ns after idle rises.
2. In the cycle before, the code went from 110 to 20 at the same point, so the fine capacitors of bits 3 and 1 were cut off while the fine node was near 0 V, and they float there.
3. When code 110 reconnects them, they share their charge with the fine node as it rises, pull it back below the threshold, and refd makes a second pulse 0.2 to 0.3 ns wide.

A deselected fine capacitor held at the supply (one pmos, w=0.3u, from each ``top`` to vdd, gated by ``sel`` in ``dtc_switch``) removes the charge that the reconnection takes. On the schematic at ``fast_wcs`` it gives 0 extra edges and moves the delays at codes 20 and 110 by under 2 ps. It has not been run on a drawn layout.

Loop on transistors
-------------------

The bench ``loop_cycles`` of ``crossings/crossings.toml`` runs the loop bench's ten reference cycles on transistors alone (``benches/veera_bench.py loop``), started in lock from the preset that the bench measures at the crossing. The loop bench always makes its settling run as well, so this bench cuts it to 0.2 us (stretched for a KVCO below 250 MHz/V, as in the loop bench) and its figures (``freq_error_ppm``, ``phase_error_ps``, ``lock_flag``) are not read. Every block is its schematic, except the DTC where the row says extracted, and the whole command is pinned to one core with ``taskset``, because the loop bench starts its runs side by side. The runs at ``fast_hot_low`` and ``slow_bcs`` cut the settling run to 0.1 us (0.15 and 0.17 us after the stretch) and the run at ``fast_wcs`` to 0.2 us. The cycles do not depend on it, and the CPU time includes it.

.. list-table::
   :header-rows: 1
   :widths: 14 40 12 10 24

   * - Crossing
     - Preset and figures
     - Result
     - CPU
     - Command
   * - ``fast_hot_low``, DTC extracted
     - band 6 at 0.601 V, 169 MHz/V, DTC 12.39 ps a code, trim 14. ``loop_cycles_count`` 0 (counts 8 8 7 8 ... as the moduli), ``loop_cycles_correction`` 1 (phase errors 137 to 275 ps, integrating node 0.6019 to 0.6044 V)
     - met
     - 16.15 min
     - ``loop_cycles --corner fast_hot_low --samples 0 -j 1``
   * - ``slow_bcs``, DTC extracted
     - band 1 at 0.596 V, 147 MHz/V, DTC 14.36 ps a code, trim 16. ``loop_cycles_count`` 0, ``loop_cycles_correction`` 1 (the phase error runs from +200 ps to -300 ps in five cycles and back to -164 ps, integrating node 0.6123 to 0.6104 V)
     - met
     - 13.13 min
     - ``loop_cycles --corner slow_bcs --samples 0 -j 1``
   * - ``fast_wcs``
     - band 5 at 0.569 V, 325 MHz/V, DTC 13.21 ps a code, trim 14. ``loop_cycles_count`` 0, ``loop_cycles_correction`` 1 (phase errors 123 to 348 ps, integrating node 0.5694 to 0.5723 V)
     - met
     - 17.98 min
     - ``loop_cycles --corner fast_wcs --samples 0 -j 1``

Not run
-------

The loop bench was not run at ``slow_cold``, where its preset would need the DTC's operating point. No crossing was run with mismatch samples.
