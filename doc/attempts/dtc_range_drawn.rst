dtc_range on the drawn DTC
==========================

The row dtc_range asks for at least 2.5 ns between the code-0 and the code-255 delay of the DTC at tt, slow and fast. Its own configuration judges it on the extracted layout (capacitance only) with the range bench (``benches/dtc_range.sp``), which gives code 0 to the first reference edge and code 255 to the second. The code changes at 8 ns, while the chain runs, and the code latch takes it once the chain has reset. Every attempt after the first was run on a copy of the tree that held the change, drawn with ``layout/dtc.py`` and checked with ``signoff run signoff/dtc.toml -j 2`` or ``signoff sim signoff/dtc.toml dtc``. Crossing times come from a copy of the range bench with extra measure lines.

Attempt 1
---------

Change: none. The chain resets one cell after another, and the idle window of the code latch opens when ``tap15`` falls.

Run: ``signoff run signoff/dtc.toml -j 2``, extracted layout.

Result: DRC clean, LVS match. The range is 3.635 ns at tt, -0.149 ns at slow (missed) and 2.787 ns at fast.

Analysis: at slow the chain's last tap falls 2.3 ns later than on the schematic, because the wiring and the diffusion of the drawn devices slow both the forward run and the reset by about 0.9 ns. A copy of the bench with crossing times shows what follows. ``tap15`` falls at 11.14 ns and ``start`` rises again at 11.69 ns, so ``idle`` may rise for only 0.55 ns, and the idle NOR does not lift its 72 fF of wiring to half the supply in that time. No select line moves (all were still low at 15 ns), and the code-255 edge leaves at code 0, 0.149 ns earlier than the first edge.

Attempt 2
---------

Change: a 1 um pmos from vdd to ``mid`` in every chain cell, with its gate on ``start``, so that all cells reset together when ``start`` falls.

Run: ``signoff sim signoff/dtc.toml dtc --corner tt,slow,fast --schematic``. Not drawn.

Result: on the schematic at slow, ``tap15`` falls 0.89 ns after ``start``, and the idle window grows to 4.46 ns. The code-0 delay rose by 235 ps at tt and 327 ps at slow, because ``start`` now drives sixteen more gates through the series pmos of its NOR.

Attempt 3
---------

Change: the reset pmos of attempt 2 is driven by a new net ``clear_n``, the complement of ``start_n``, from its own inverter (pmos 2 um, nmos 2 um, two fingers each). ``start`` keeps its old load. The layout script places the inverter after the start gates.

Run: ``signoff run signoff/dtc.toml -j 2``, extracted layout.

Result: DRC clean, LVS match. The range is 3.748 ns at tt, 3.764 ns at slow and 2.860 ns at fast. The slow figure is wrong although it passes: ``sel4`` and ``sel5`` finished low at 15 ns instead of high.

Analysis: the window at slow now opens at 10.85 ns (``idle_n`` falling) and closes at 12.79 ns, but the select lines cross half the supply only 1.0 to 1.6 ns after it opens, and the keepers pull two of them back when the latch closes. ``idle`` and ``idle_n`` carry 72 and 73 fF of wiring, ``tap15`` 55 fF and ``clear_n`` 62 fF. ``idle`` rose 0.85 ns after ``tap15`` fell, and ``idle_n`` another 0.86 ns later.

Attempt 4
---------

Change: attempt 3, with the latch's pass gates at 2 um (from 1 um) and its output inverter at 2 um pmos and 1 um nmos (from 1 um and 0.5 um).

Run: ``signoff sim signoff/dtc.toml dtc --corner slow``, extracted layout.

Result: every select line held the new code at 15 ns, but the bench gave no value at slow: the code-255 edge left at 18.6 ns and the bench stops at 18 ns. With the bench stopped at 20 ns the range is 4.884 ns at slow and 3.752 ns at tt. With the wider inverter alone and the pass gates at 1 um, ``sel4`` finished low again (4.438 ns at slow).

Analysis: the code-255 delay at slow on the extracted layout is 7.4 ns, so the bench must run to 20 ns. Every later run used a copy of the bench that stops at 20 ns, which costs 11 to 12 s of CPU a corner.

Attempt 5
---------

Change: attempt 4, with the idle NOR at twice the width (``dtc_nor`` takes a ``size`` parameter, 2 for ``xi0``, 1 for ``xs1``).

Run: ``signoff run signoff/dtc.toml -j 2``, extracted layout, bench to 20 ns.

Result: DRC clean, LVS match. The range is 3.783 ns at tt, 4.938 ns at slow and 2.884 ns at fast. At slow ``idle`` rises 0.54 ns after ``tap15`` falls, and the select lines cross half the supply by 11.30 ns, 0.74 ns before ``idle`` falls. A third edge at code 255, run to 30 ns, left 31 ps later than the second at slow and 16 ps later at fast.

The same change with the reset pmos placed first in the cell, which widens the block to 588.1 um, gave 3.827 ns (tt), 4.988 ns (slow) and 2.922 ns (fast) in ``signoff run signoff/dtc.toml -j 2``, with DRC clean and an LVS match.

Analysis: on that layout the reset at slow takes 1.55 ns from ``start`` falling to ``tap15`` falling. During the reset every cell's input is still high, so the starved 50 uA pull-down fights the 1 um reset pmos, and ``mid`` of the last cell rises 0.61 ns after ``clear_n`` falls. The complementary select lines cross half the supply at 11.67 to 12.04 ns, around the rise of ``start`` at 11.77 ns.

Attempt 6
---------

Change: attempt 5, with the reset pmos at 2 um in two fingers, placed first in the cell.

Run: ``signoff run signoff/dtc.toml -j 2``, extracted layout, bench to 20 ns. ``signoff sim signoff/dtc.toml dtc --corner tt,slow,fast --schematic`` for the schematic.

Result: met at every corner with DRC clean and an LVS match. The block grows from 547.2 um to 594.2 um by 21.7 um (12,921 um2), and the wiring adds 1,156 fF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range, extracted
     - Code-0 delay, extracted
     - Range, schematic
     - Code-0 delay, schematic
     - LSB, schematic
   * - tt
     - 3.869 ns
     - 1.804 ns
     - 3.414 ns
     - 0.802 ns
     - 13.39 ps
   * - slow
     - 5.027 ns
     - 2.557 ns
     - 4.417 ns
     - 1.107 ns
     - 17.32 ps
   * - fast
     - 2.966 ns
     - 1.257 ns
     - 2.618 ns
     - 0.582 ns
     - 10.27 ps

Against attempt 1 on the schematic, the code-0 delay moves by +66 ps (tt), +92 ps (slow) and +51 ps (fast), and the LSB by +0.36 ps, +0.51 ps and +0.26 ps (13.03, 16.81 and 10.01 ps before). The wider latch and idle NOR load ``start``, and the reset pmos adds its drain to every ``mid``.

The table gives the crossing times at slow on the extracted layout, in simulation time (the first reference edge starts at 1 ns), from copies of the range bench with extra measure lines.

.. list-table::
   :header-rows: 1

   * - Event at slow
     - Attempt 1
     - Attempt 6
   * - ``start`` falls
     - 7.29 ns
     - 7.80 ns
   * - ``tap15`` falls
     - 11.14 ns
     - 8.87 ns
   * - ``idle_n`` falls, latch open
     - never
     - 10.21 ns
   * - last select line crosses half the supply
     - never
     - 11.05 ns
   * - last complementary select line crosses half the supply
     - never
     - 11.76 ns
   * - ``start`` rises
     - 11.69 ns
     - 11.77 ns
   * - ``idle`` falls, latch closing
     - never rose
     - 12.06 ns

A third edge at code 255 left 28 ps later than the second at slow and 15 ps later at fast. With the bench stopped at 18 ns, as in the tree, the slow corner gives no value.

Two parts were taken out one at a time at slow (extracted, bench to 20 ns). Without the wider idle NOR, ``idle`` rose 1.0 ns after ``tap15`` fell and the range fell to 4.987 ns, with the complementary select lines crossing after ``start`` rose. Without the wider latch inverter the range was 5.026 ns, but the complementary select lines crossed 0.3 ns later (up to 12.08 ns), after ``start`` rose. Both parts stay.

Effect on the loop's other rows
-------------------------------

Attempt 6 was applied to a copy of the tree and the model, range and glitch benches were run on the schematic at every corner (``signoff sim signoff/veera.toml model dtc dtc_glitch --corner tt,slow,fast``). The range and glitch rows held (3.414, 4.417 and 2.618 ns, no extra edge), but the model, fitted to the changed DTC, missed two rows at slow: lms 3.867% (limit 1%, was 1.138%) and switch 5.139 us (limit 5 us, was 2.701 us), with the spur at -33.86 dBc (was -36.82 dBc). At tt and fast the model gave lms 0.690% and 0.934%, spur -36.96 and -34.42 dBc, and switch 1.779 and 2.249 us. Both misses sit on the 450.0 MHz channel, whose accumulator visits two residues only: the lms run from +30% ended at 127.50 codes against a reference gain of 122.75 with the trim moved from 15 to 12, and the worst switch was 450.0 to 597.3 MHz (5.139 us), while every other switch at slow stayed within 3.321 us. The change was therefore not applied at first. Attempt 7 found the cause and is applied with it.

Glitch bench
------------

The change was also run on the schematic glitch bench (``benches/dtc_glitch.sp``, row dtc_glitch_edges) with ``signoff sim signoff/veera.toml dtc_glitch`` at tt, slow and fast, and attempt 1 at tt and slow for comparison. Every corner gives 22 refd edges for 22 reference edges, so no edge is added or lost. The bench also prints ``bad_delays``, the edges whose delay is more than 5 ps from the first edge at the same code. No row reads it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Attempt 1
     - Attempt 6
     - CPU time, attempt 6
   * - tt
     - 4, up to 190 ps off
     - 2, up to 180 ps off
     - 60 s
   * - slow
     - 5, up to 530 ps off
     - 12, at most 13 ps off
     - 67 s
   * - fast
     - not run
     - 1, 74 ps off
     - 59 s

At slow the edges of attempt 6 that count as bad are within 13 ps of the first edge, while attempt 1 gave three edges 230 to 530 ps off.

Attempt 7
---------

Analysis of attempt 6's slow rows. The model's fit at slow (``model.params`` of the run above) gives coarse steps of 268 to 287 ps, but the sixteen codes of the fine stage span only 265 ps (the fine stage's code 15 plus one LSB). Each step across a coarse boundary is therefore about one LSB too long. On 450.0 MHz the codes are g and g/2 for a gain of g codes, and the step between them, less half a period, falls from +31.4 ps to -7.5 ps as the gain passes 127.5 codes and the low code crosses the boundary from 63 to 64. The sign-sign LMS from +30% stopped there, at 127.50 codes, while the reference pair sits at 122.75 codes. The fault lies in the converter's DNL, not in the LMS.

Change: attempt 6, with the fine stage's unit capacitor at 1.66 um a side (from 1.57 um), so that the sixteen fine codes span one coarse step. The layout script draws the larger unit from the schematic without other changes.

Run: ``signoff run signoff/dtc.toml --only drc,lvs`` and ``signoff sim signoff/dtc.toml dtc --corner C`` (extracted layout), and ``signoff sim signoff/veera.toml model --corner C`` on the schematic, each corner on its own. The coarse steps and fine weights come from the model's DTC fit deck (``benches/fit_dtc.sp``) on the schematic.

Result: DRC clean, LVS match, 594.2 um by 21.7 um. The range on the extracted layout is 3.883 ns at tt, 5.044 ns at slow and 2.979 ns at fast, so the row is met at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse steps (schematic)
     - Sixteen fine codes, attempt 6
     - Sixteen fine codes, attempt 7
     - lms
     - spur
     - switch
   * - tt
     - 208 to 221 ps
     - 197 ps
     - 210 ps
     - 0.932%
     - -37.94 dBc
     - 2.179 us
   * - slow
     - 268 to 287 ps
     - 265 ps
     - 282 ps
     - 2.246%
     - -34.83 dBc
     - 3.051 us
   * - fast
     - 159 to 168 ps
     - 157 ps
     - 167 ps
     - 1.281%
     - -38.57 dBc
     - 1.759 us

The switch row is met again at slow (3.051 us, from 5.139 us), and the spur improves by 2 to 4 dB at tt and fast against the tree before attempt 6. The lms row is still missed at slow and fast, on 450.0 MHz alone, and doc/attempts/lms.rst, attempt 4, gives the reason.

Attempt 8
---------

Analysis of attempt 7 on the extracted layout at slow, from a copy of the glitch bench that records the chain, the idle flags and the select lines over twenty cycles. Each cycle takes from the reference edge: ``start`` up at 0.44 ns, ``tap15`` up at 6.3 ns, ``tap15`` down at 7.65 ns, ``idle_n`` down (latch open) at 8.85 ns, and the select lines settle at up to 10.0 ns, against the next ``start`` at 10.44 ns. The latch closed only when ``idle_n`` rose 1.3 to 1.5 ns after the next reference edge, because the kit inverter drove ``idle_n`` and eight 2 um pmos pass gates, and the complementary select lines still moved up to 1.4 ns into the next cycle, while the chain ran. The glitch bench (``signoff sim signoff/veera.toml dtc_glitch --corner slow``) counted five extra edges on the extracted layout.

Change: each code latch keeps its code on a small storage node behind 0.5 um pass gates, with a long-channel keeper, and drives its select line and complement from its own inverters (2 um pmos, 1 um nmos). ``idle_n`` comes from a drawn inverter (2 um pmos in two fingers, 1 um nmos) in place of the kit's ``sg13g2_inv_1``. The layout script stops the row of well taps where a tap's own well would pass the row's, which the wider block needed for NBL.a.

Run: ``signoff run signoff/dtc.toml --only drc,lvs``, ``signoff sim signoff/dtc.toml dtc --corner C`` (extracted layout), and the glitch bench and the recording copy at slow on the extracted netlist.

Result: DRC clean, LVS match, 622.5 um by 21.7 um (13,536 um2). The range on the extracted layout is 4.008 ns at tt, 5.215 ns at slow and 3.067 ns at fast. At slow the latch now opens at 8.7 ns and the select lines settle by 9.9 ns, 0.5 ns before the next ``start``. The glitch bench at slow counts no extra edge on the extracted layout (22 refd edges for 22 reference edges). ``idle_n`` still rises 1.25 ns after the reference edge, 0.3 ns after ``tap0``, because ``idle`` itself falls slowly with ``start``. A code that changes in that window can still reach the mux, which the loop never does, since its code changes after refd.

Curve of the drawn converter
----------------------------

The model's DTC fit deck (``benches/fit_dtc.sp``) was run on the extracted netlist of attempt 8 at tt and slow. The coarse steps run 229 to 267 ps at tt and 298 to 348 ps at slow, and the taps from 8 to 15 take 16% longer than those from 3 to 8. The fine bits give 33, 61, 97 and 177 ps at tt (45, 82, 133 and 239 ps at slow), in the ratios 1 : 1.82 : 2.93 : 5.33 where the schematic has 1 : 1.92 : 3.7 : 7.5. Each fine bit's top-plate net carries 8.3, 12.7, 16.8 and 25.8 fF of wiring against 4.6 fF for one unit, so the small bits weigh far too much, the step from code 7 to code 8 is negative, and the sixteen fine codes span 402 ps at tt against a coarse step of 250 ps. With the layout key set in the loop configuration, the model bench at slow (``signoff sim signoff/veera.toml model --corner slow``) gave lms errors of 2.6 to 3.9% on 437.0, 450.0 and 597.3 MHz and -8.5% on 450.0 MHz from -30%, and its switch run did not settle, so the bench stopped. The loop configuration therefore still simulates the DTC's schematic. A switch drawn under each fine unit, with its own short top-plate lead, would make every unit carry the same wiring and restore the binary weights. It is not drawn yet.

The attempts below aim at the curve of the drawn converter, so that the loop configuration can simulate the extracted netlist. Each was drawn and checked on a copy of the schematic and layout script, with ``signoff run signoff/dtc.toml --only drc,lvs,pex``. The curves of attempts 9 and 10 come from a copy of ``benches/fit_dtc.sp`` with 62 codes (every fine code on taps 0, 8 and 15, and every tap), run with ``signoff sim`` on the extracted netlist. Attempt 11's curve comes from the DTC curve bench (``signoff sim signoff/veera.toml dtc_curve --corner C``), which runs every tap and every fine code on tap 8. The model figures come from ``signoff sim`` of the model bench on a configuration that gives the DTC its layout.

Attempt 9
---------

Change: the fine stage has one 0.5 um switch under each of its fifteen units, each unit with its own top-plate lead (``unit0`` to ``unit14``), so that every unit carries the same wiring. The unit capacitor is 1.4 um a side (tried at 1.66, 1.45 and 1.4 um), because the switch junctions and the short lead now add about as much as the plate. Each mux of the tree stands halfway between its two inputs, and two inverters after the root drive the wire to the fine stage, since the root now stands in the middle of the chain.

Result: DRC clean, LVS match, 671.7 um by 21.7 um. The fine bits weigh 18, 36, 70 and 133 ps at tt on tap 8 (1 : 2.0 : 3.9 : 7.4, from 1 : 1.82 : 2.93 : 5.33), and the sixteen fine codes span 1.03 of a coarse step at tt, 0.94 at slow and 1.14 at fast. The coarse steps still run from 247 to 305 ps at tt. The model at tt gave lms 1.417%, spur -29.56 dBc and switch 4.301 us, at fast lms 0.868%, spur -32.21 dBc and switch 3.611 us, and at slow the switch run did not settle.

Attempt 10
----------

Analysis: with every coupling capacitor of the extracted netlist tied to ground, the steps at tt no longer bump by 30 to 40 ps, and only an alternation between odd and even taps (246 to 289 ps) remains. With no wiring at all they are 177 to 197 ps, like the schematic's.

Change: every chain cell's ``mid`` and tap take fixed tracks, with only a supply track or an empty slot beside them along the chain, and every tap's track is padded to the longest tap's length.

Result: 671.7 um by 26.2 um. The steps moved but did not even out (264 to 356 ps at tt). The bumps sit at the steps into taps 2, 6, 10 and 12, each after a mux of the second or third level, whose nodes switch through pass gates at times set by the code.

Attempt 11
----------

Change: each mux of the tree inverts, so that every long wire of the tree is driven by a gate (2 um pmos, 1 um nmos) and not through pass gates. Four levels give back the tap's polarity.

Result: DRC clean, LVS match, 716.0 um by 26.2 um (18,790 um2). The DTC curve bench gives the figures below on the extracted layout. The range is 4.96 ns at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse steps, taps 0 to 14
     - Fine bits on tap 8
     - Sixteen fine codes over the step from tap 8
   * - tt
     - 265 to 319 ps
     - 15.3, 33.0, 66.6, 143.6 ps
     - 0.954
   * - slow
     - 350 to 407 ps
     - 8.1, 27.9, 67.4, 158.9 ps
     - 0.838
   * - fast
     - 200 to 244 ps
     - 13.6, 29.4, 58.3, 124.0 ps
     - 1.072

With the layout in the loop configuration the model meets lms, spur and switch at tt (0.915%, -32.06 dBc, 2.210 us) and at fast (0.915%, -34.94 dBc, 1.959 us). At slow it gives lms 5.250% on 450.0 MHz, spur -24.29 dBc, and its switch run does not settle. Units of 1.5 and 1.58 um gave the same at slow (lms 5.229% and 2.894%, spur -26.19 and -27.52 dBc, no settled switch). A fine output nmos of 1 um in place of 2 um, which gives the fine stage the chain cell's switching threshold, moved the fine span to 0.92, 0.81 and 1.02 of a step, so the spread between slow and fast stayed at 25%. On the schematic the same converter misses spur at slow (-28.95 dBc) and lms at fast (1.263%), and its switch run at tt does not settle, because its units were sized for the extracted netlist.

Attempt 12
----------

Analysis of attempt 11 at slow, from copies of the DTC sweep deck on the extracted netlist that record the fine node, the tree's output and the start flag. The fine node is recharged only when the tree's output falls, after the whole chain has cleared, and at slow that comes 0.6 to 0.9 ns before the next reference edge. Through the 0.5 um pmos the fine node then stood at 0.3 to 0.7 V at that edge, and units deselected in that window kept the low level.

Change: attempt 11, with the fine stage's pmos at 2 um (from 0.5 um), so that the fine node and its selected units are back at the supply within about 0.3 ns. The loop configuration gives the DTC its layout key, so every bench of the loop simulates the extracted netlist.

Result: DRC clean, LVS match, 716.0 um by 26.2 um (18,790 um2). The DTC curve bench gives, on the extracted layout:

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse steps, taps 0 to 14
     - Fine bits on tap 8
     - Sixteen fine codes over the step from tap 8
   * - tt
     - 265 to 358 ps
     - 15.4, 33.2, 66.9, 144.3 ps
     - 0.957
   * - slow
     - 350 to 476 ps
     - 8.3, 28.2, 67.9, 159.6 ps
     - 0.873
   * - fast
     - 200 to 268 ps
     - 13.6, 29.5, 58.5, 124.4 ps
     - 1.075

The model then meets lms, spur and switch at tt (0.900%, -32.05 dBc, 2.210 us) and at fast (0.904%, -34.93 dBc, 1.959 us). At slow it gives lms 5.254% and spur -24.09 dBc, and its switch run does not settle. The loop bench locks at every corner on the extracted netlist, once the start flag is held low for the operating point (``doc/failures.rst``, DTC layout).

Analysis of what is left, from sequences of codes chosen so that one code follows several others (copies of the sweep deck on the extracted netlist at slow and fast). The time from the tree's output to refd is the same for a code whatever came before it (386 to 388 ps for code 128 at slow), and the fine stage adds 20.7 ps a code at slow and 15.0 ps at fast, so the fine stage itself is linear. The edge of tap 8 moves with the codes of the cycles before: by up to 19 ps at slow and 8.6 ps at fast. It is late after a cycle whose root select line went from 0 to 1, or whose fine bits fell, and part of the shift is already on the start flag (up to 10 ps). Ideal decoupling capacitors on nbias (3 pF) and pbias (1 pF) take about a third of it off; an ideal bias current, grounding the start flag's coupling capacitors, or a buffer between each tap and its mux do not remove it. The first selection level also loads the taps that it selects, so the coarse steps alternate between even and odd taps by about 25 ps at slow. The model's fit reads these shifts into its curve, and on 450.0 MHz the sign-sign LMS stops at the resulting steps.

Where it stands
---------------

The loop configuration simulates the extracted netlist of attempt 12. The spur row therefore uses the extracted DTC curve, and lms, spur and switch at slow are missed and listed in ``signoff/pending``. The two faults of the drawn converter that remain are the shift of the chain's edges with the codes before, not isolated, and the spread of the fine span against the coarse step (0.87 at slow, 1.08 at fast).
