Design failures
===============

Each failure met while the blocks and the loop were designed, with its cause and the fix. All were seen in schematic simulation at the typical corner unless a corner is named.

Bias
----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - Sinks with plain 2 um devices moved 11% over 0.5 to 1.0 V on the pin.
     - Output conductance of the SG13G2 NMOS.
     - Wide-swing cascode sinks (1% over the same range).
   * - The reference cascode ran in triode and gave 11.4 uA.
     - Its gate bias sat at 0.91 V.
     - The cascode bias diode was resized to w=1u l=2u, giving 0.58 V.
   * - The core took 60 to 80 ns to start.
     - The sense device released the start-up kick only at 0.3 V.
     - A weaker sense device (w=0.3u l=2u) and a short kick device.
   * - The error amplifier rang.
     - A 150 fF Miller capacitor put the crossover near the load mirror's pole.
     - 1 pF and twice the tail current.

Oscillator
----------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The ring ran at 68 MHz.
     - The fixed-share switch was gated by en through one inverter too many, so the fixed share was off.
     - The switch is gated by the inverted enable.
   * - The fine range was 5.3%.
     - At a 4x starve ratio the ring was barely starved, and its frequency followed the current only as I^0.35.
     - A 3.4x starve ratio and a larger V-to-I share (16 to 20% now).
   * - Band 0 reached only 400 MHz at a 1x starve ratio.
     - Each starve device conducts for half a cycle only.
     - A ratio between the two.
   * - Band 31 reached only 414 MHz at fast, so 400 MHz was not covered.
     - Too little bank capacitance for the fast corner's speed.
     - 12% more bank capacitance (top step 6.7%) and more tuning current.
   * - Tuning compressed near 0.84 V at slow.
     - The V-to-I device's drain sat at the PMOS sum diode, about 0.5 V, and entered triode.
     - The V-to-I has its own wide PMOS diode and the sum is taken at an NMOS diode (band 0's fine range at slow rose from 10.6% to 11.8%).
   * - The tuning bench printed 0 MHz.
     - A slow band made too few cycles in the fixed run length.
     - The stop time is sized for 0.6 of the band's expected frequency.
   * - The band sweep with the whole divider and output buffer on ckv took 20 s a point.
     - About 330 transistors evaluated at every step.
     - The sweep loads ckv with copies of the two blocks' input stages at their real sizes. Band 0 at 0.84 V moved from 1080.68 to 1080.71 MHz.
   * - Started with its enable at 2 ns, the ring needed about 10 ns to settle to 0.1%, and band 0 at 0.84 V read 1080.7 MHz against 1083.75 MHz from a held start.
     - Not isolated.
     - The band bench enables the ring from the operating point and starts it by an initial condition on ring1, with 5 cycles of settling, since the fastest bands still slow by about 0.2% over their first ten cycles. benches/vco_tune.sp, which the loop preset uses, keeps its enable start.
   * - In the first coupled-ring bench the beat (7.108 MHz) came out above the free-running offset (7.031 MHz), which Adler's equation does not allow.
     - The resistor and its capacitance change the offset that the coupled rings see (7.56 MHz fitted).
     - The offset and the lock range are both fitted from the coupled run.
   * - A 312 um rhigh slowed the victim in band 4 from 802 to 723 MHz.
     - The resistor's own capacitance, about 15 fF, on ring1.
     - The coupled rings run in band 2.
   * - Adler's closed form gave a lock range of 1.70 MHz where the fitted phase rate gave 1.96 MHz, and the 400 um rhigh sized on the fitted figure gave 1.52 to 1.57 MHz through the resistor alone, under the row's 1.8 MHz.
     - The bench drove both rings' band banks from one set of band nodes through 1 kOhm. The banks' switch capacitance put each ring's swing on those nodes, where a ring's three banks sum at three times its frequency, so the rings were also coupled by a path that no chip has (each tile has its own band code). Pairs up to 1.91 MHz apart locked.
     - Each ring has its own band sources, the project row ``coupling_pair_lock`` requires a pair 1.8 MHz apart to stay locked, the bench prints the fit and the closed form side by side, and rhigh is 320 um long (1.999 MHz fitted and 2.012 MHz by the closed form at tt).
   * - With ring1 of one ring held at 0 and of the other at VDD at the start, the free-running offset read 4.00 MHz over the first 0.3 us against 5.87 MHz steady.
     - The band banks' plates started from different levels and took microseconds to settle.
     - Both rings start from enable steps 0.37 ns apart, and the free rings that set the pair's offset start the same way.
   * - The band found at VMID at -40 C did not reach its target at 125 C (band_hold -0.21% at tt, -1.44% at fast).
     - VMID sat high on the tuning curve, at 9/19 of VDD, which left 5.2 to 6.6% of fine range above it at 125 C against 10 to 12% below it at -40 C. Wider V-to-I, mirror and starve devices scale the whole curve and did not help (-1.49% and -1.34% at fast).
     - VMID at 8/19 of VDD: band_hold +1.19% at tt, +1.00% at slow and +1.10% at fast.
   * - Integrated jitter of 29.33 ps at tt against 12 ps (estimate from .noise and the impulse sensitivity function).
     - The noise of the ring's tuning path (bias block, bias mirror and tuning mirrors) referred to VCTRL, about 0.6 uV/rtHz from 1 to 10 MHz, which the 2 MHz loop can't suppress.
     - Open. A ring with a filtered bias line and long, degenerated mirrors at twice the current gives 10.10 ps (doc/attempts/jitter.rst), but it is not in yet.
   * - Long tuning mirrors (2 um at the old width ratio) starved the ring, and band 0 at 0.84 V fell from 1083.8 to 811.4 MHz at tt.
     - At the same current the long NMOS needs less gate voltage than the 0.5 um starving devices.
     - In the low-noise ring the long mirrors are sized from a DC sweep so that ntune and ptune stay within 4 mV of the first cut's.

Charge pump and filter
----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The up/down mismatch drifted from -3.3% to +5.7% over 0.30 to 0.84 V.
     - SG13G2 NMOS output conductance of 0.2 to 0.5 a volt, at any length.
     - A replica branch and amplifier hold the replica node at the output, so the down current follows the up current.
   * - A residual mismatch of +0.7% stayed with the replica.
     - The replica switches were scaled by width, and the narrow devices dropped 25 mV more.
     - Every switch is made of fingers identical to the replica's.
   * - The droop leakage was 0.4 to 0.9 nA at 125 C.
     - Junctions of the capacitor-side PMOS to an n-well at VDD.
     - That PMOS's n-well sits on the guard node, and the VMID switch is NMOS only.
   * - The closed loop rang at about 4 MHz for 1 us after a 0.5 ns phase step, although the linear loop is overdamped. With an ideal pump in its place the loop settled smoothly.
     - The replica loop's 4 pF node slewed after a VCTRL step, so the main down current nearly collapsed and a paired pulse pumped up to 83 fC extra for about 100 ns.
     - 0.5 pF on the replica node and a 10 uA gate-diode branch of replica size. A paired pulse now changes by 5.3 fC at most after a 0.1 V step and settles within 50 ns.
   * - Each up pulse delivers 1.9 fC less than I*t, and 2.7 fC with both pulses on.
     - Switch charge and the skew of the bench's up and upb drivers (the DC match is within 0.1%).
     - Open. The offset loop's trim covers about 1 fC at the real overlap, so part of it stays as a static phase offset of the lock point.
   * - The filter drooped by 11 mV (tt) and 52 mV (fast) over 1 ms in standby at 125 C, against the plan's 10 mV.
     - The oscillator's V-to-I nmos draws gate current through its inverted channel: 0.63 nA at tt and 2.57 nA at fast, 125 C.
     - See the oscillator's standby park in doc/attempts/jitter.rst and the pending list.
   * - The sense switches of the pump's guard buffer fed about 0.2 nA into vctrl at 125 C.
     - Their pmos n-well sat on VDD.
     - The n-well sits on guard.

Phase detector and sampler
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The complement outputs were up to 15 ps early on reset.
     - The pass-gate NMOS of 0.74 um was too strong.
     - 0.42 um, which matches the pair within 4 ps.
   * - The sampler's flags updated 1.90 ns after the later edge at slow, close to the 2 ns that the logic allows.
     - The strobe delay of two long delay cells.
     - A shorter second delay cell (1.80 ns at slow).
   * - A 50 ps maximum step moved the measured overlap by 35 ps.
     - Too coarse a time step for the edges.
     - A 20 ps maximum step.
   * - The PFD's output runs 50 to 60 ps long at a phase error near +1.0 ns or -1.5 ns.
     - The input pulse's falling edge coincides with the flip-flop reset.
     - Open. It lies far outside lock.
   * - At an exact tie (0.0 ns) the sampler bench gave no window figure.
     - The window figure rested on the sign's change, which a tie never makes.
     - The window is sampled 3 ns after the last compared edges, and the sign delay is measured only when the sign moved.
   * - In the sampler sweep a 50 ps step limit moved the up and dn widths by 20 ps and the sign delay by 25 ps, and 30 ps still moved them by 4 to 6 ps, though sign and window did not change.
     - Not analysed.
     - The sweep keeps its 20 ps step limit.

Reference buffer and DTC
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The range was 5.3 ns with a 32 ps LSB at the first sizing.
     - 100 uA cells driving 10.5 fF.
     - 150 uA coarse and 300 uA fine current, with the cap_cmim loads resized.
   * - The coarse step barely shrank as the current rose (334 to 288 ps).
     - The 1u/0.5u switches limited the current on slow input ramps.
     - 2u/1u switches.
   * - tap15 moves by 3 ps between fine codes 0 and 15.
     - Switching charge of the fine stage couples back into the shared bias nodes.
     - Open. It is part of the INL.
   * - A 50 ps step limit moved the delays by 55 to 80 ps.
     - The starved stages' slow ramps need a finer step.
     - Both DTC benches use a 20 ps step limit, which agrees with 10 ps within 5 ps (tt).
   * - A code change at the instant the latch closes gives that one edge a mixed-code delay.
     - Inherent to a latch.
     - Kept as a timing rule: the code must be stable from 50 ps before to 150 ps after the ref_buf edge (tt). It never gives an extra or missing edge.
   * - The glitch bench's delays at codes 20 and 110 sit about 60 ps above the sweep's.
     - Not found. History in the bias nodes or the buffered code inputs are suspected.
     - Open. The range figures are not affected.
   * - The DTC range bench found no operating point at mismatch sample 7.
     - The bias core has two DC solutions, and gmin and source stepping both failed to find the right one.
     - Nodesets on the bias core in the DTC, buffer and droop decks.

DTC layout
----------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - LVS swapped idle and idle_n.
     - The kit inverter's ports are Y A VDD VSS, not A Y.
     - The script reads the kit's order.
   * - LVS shorted idle_n to vss.
     - The inverter was offset twice and sat 0.4 um low.
     - The rail offset is applied once.
   * - Shapes off the grid.
     - The inverter's pin via sat on a 2.5 nm offset.
     - Every coordinate is snapped to 5 nm.
   * - TM1.a on the fine units.
     - The cmim cell draws a 1.26 um top plate for a 1.57 um unit.
     - 1.64 um of TopMetal1 over the whole plate.
   * - M1.b near the well taps.
     - The ntap1 metal stood 0.06 um out below the rail.
     - A 1.2 um rail that encloses the tap.
   * - Minimum area on Metal2 to Metal4 and notches on Metal2.
     - Tracks with one pin, short columns and lone via pads.
     - Tracks of at least 0.8 um, short columns drawn pad-wide, 0.4 um pads in via stacks.
   * - The first layout was 606 um wide and lost the second edge at tt.
     - Devices placed in schematic order, so the taps ran across the block.
     - The mux tree is placed in order with the chain.
   * - nbias drooped 57 mV while idle switched.
     - idle ran beside nbias over the whole width (65 fF).
     - nbias runs between the vss and vdd tracks.
   * - The code latch did not settle, with 120 to 150 fF on each select line.
     - Long parallel tracks at 0.5 um pitch, with sel and sel_n switching in opposite directions, which doubles the coupling.
     - Select lines, idle and tap15 on Metal4 at 1 um pitch.
   * - A 0.8 or 1.0 um track pitch slowed the chain.
     - Longer columns.
     - Back to 0.5 um.
   * - A folded chain order raised the tracks from 29 to 35 and failed at tt.
     - More overlapping local nets.
     - The straight order is kept.
   * - The layout changed from run to run.
     - Iteration over a Python set.
     - Sorted.
   * - The range is -0.149 ns at slow on the extracted layout (3.635 ns at tt, 2.787 ns at fast).
     - The chain's last tap falls 2.3 ns later than on the schematic, so the idle window of the code latch shrinks to 0.55 ns, in which the idle NOR can't lift its 72 fF wire. The latch never opens and the code-255 edge leaves at code 0.
     - A reset pmos in every chain cell, driven by its own clear line so that the cells reset at once, a latch at twice the width and an idle NOR at twice the width (``doc/attempts/dtc_range_drawn.rst``, attempt 6). The range is then 3.883, 5.044 and 2.979 ns with attempt 7's fine units.
   * - With the chain of attempt 6, the model at slow missed lms (3.867%) and switch (5.139 us), both on 450.0 MHz.
     - The reset pmos slowed each coarse step to 268 to 287 ps, while the sixteen fine codes spanned 265 ps. Every coarse boundary was one LSB long, and on 450.0 MHz the sign-sign LMS stopped where the low code crossed such a boundary.
     - The fine unit capacitor is 1.66 um a side (from 1.57 um), so that sixteen fine codes span one coarse step at every corner. Switch at slow is 3.051 us again.
   * - On the extracted layout at slow the glitch bench counted five extra refd edges, and the complementary select lines still moved 1.4 ns into the next cycle.
     - The kit inverter that drove ``idle_n`` closed the latches 1.3 to 1.5 ns after the reference edge, and the pass gates drove 70 fF select lines straight from the code inputs.
     - Each latch holds its code on a small node and drives its select lines from its own inverters, and a drawn inverter drives ``idle_n``. No extra edge at slow.
   * - NBL.a at the right end of the wider block.
     - The last well tap's own well passed the end of the row's well.
     - The row of taps stops where a tap's well still fits.
   * - On the extracted layout the fine bits weigh 1 : 1.82 : 2.93 : 5.33, and the step from code 7 to code 8 is negative.
     - Each bit's top-plate net carries 8 to 26 fF of track and columns against 4.6 fF a unit.
     - A switch under each unit, with its own lead, gives 1 : 2.2 : 4.4 : 9.4 at tt (``doc/attempts/dtc_range_drawn.rst``, attempts 9 to 11), in the drawing since attempt 12.
   * - With a switch under each unit, the coarse steps of the drawn chain still bump by 30 to 40 ps at tt, at the taps after a mux of the second or third level.
     - The tree's nodes beside the chain switch through pass gates at times that the code's select lines set. With every coupling capacitor tied to ground the bumps are gone.
     - Open. Inverting muxes, which drive every long tree wire from a gate, leave 265 to 319 ps.
   * - The unit that spans one coarse step at tt spans 0.84 of it at slow and 1.07 at fast on the extracted layout, and the model at slow then misses lms (5.25%) and spur (-24.29 dBc), and its switch run does not settle.
     - The per-unit switches and leads weigh about as much as the unit's plate, and they scale with the corner unlike the chain cell's capacitor.
     - Partly. The unit size only moves the spread (1.4 to 1.58 um tried), and a fine output nmos with the chain cell's threshold did not change it. Part of the loss at slow came from the fine node's recharge, see the next rows; with it mended the span is 0.87 of a step at slow and 1.08 at fast (attempt 12).
   * - With the 1.4 um unit, TM1.a failed on every fine unit.
     - The TopMetal1 strap started 0.155 um below the unit's top edge, so the cmim cell's 1.26 um top plate stood out above it.
     - The strap starts at the top of the cell's own plate (attempt 11).
   * - At slow on the extracted layout the fine node still stood at 0.3 to 0.7 V at the next reference edge.
     - It is recharged only when the tree's output falls after the whole chain has cleared, 0.6 to 0.9 ns before that edge at slow, and its pmos was 0.5 um.
     - A 2 um pmos (attempt 12). The node is back at the supply within about 0.3 ns.
   * - On the extracted layout the edge of tap 8 moves by up to 19 ps at slow and 8.6 ps at fast with the codes of the cycles before, and the model at slow misses lms (5.254%) and spur (-24.09 dBc) on the curve that its fit reads.
     - Not isolated. Part of the shift is on the start flag already, after a cycle whose root select line rose or whose fine bits fell. Ideal decoupling of nbias and pbias takes a third of it off; an ideal bias current, grounding the start flag's couplings, or a buffer between each tap and its mux do not remove it.
     - Open, listed in ``signoff/pending``.
   * - The loop bench's preset at slow stopped on the extracted layout: the DTC sweep deck's code-255 measure fell outside the run.
     - Code 255 fires up to 8.6 ns after the fourth reference edge at slow, and the deck stopped at 38 ns.
     - The deck runs to 42 ns.
   * - In the loop bench at slow the extracted DTC fired 3.5 ns before the first reference edge, and the step agreement was 91.01%.
     - The start flag's latch also balances with its output halfway (0.54 V), and with a nodeset alone the operating point settled there. The flag later resolved high, and the early edge kicked the filter.
     - Every bench holds the flag low for the operating point with an initial condition, as the enable does on chip. Agreement 17.53% at slow.
   * - The planted layout fault no longer opened a fine unit.
     - Its patch named the net top0, which became unit0 with the switch under each unit.
     - The patch names unit0, and LVS fails with it.
   * - With the fine tail's mirror moved beside the fine stage, the drawn converter's edges no longer repeated from one cycle to the next (code 143 read 156 ps later on its second cycle at slow).
     - The local mirror took its gate from a pbias line that ran the length of the block.
     - The fine mirror stays beside the chain's mirror at the left end (``doc/attempts/dtc_steady_edges.rst``, attempt 3). Not applied yet.
   * - A fine stage on its own bias branch spanned twice as many picoseconds on the drawn converter as on its schematic.
     - Each drawn fine unit carries about as much wiring and via capacitance on its top plate as its own capacitor.
     - The fine tail is sized on the extracted layout (attempts 4 and 5 of the same record). Not applied yet.
   * - With a fine span of 1.55 at fast, the model's lms reached 7.76% at tt with the coarse-tap table and the new DTC fit.
     - A fine span well over one coarse step leaves a backward step at every boundary, and the table adapts only on the first comparisons after a crossing.
     - Open. The converter is not applied until its fine span holds near 1.0 to 1.3 at every corner.
   * - A fine-span gain trimmed from the outer quarters of a tap settled about 12% under its ideal value and wandered from 144 to 195 over the spur channels at fast (model).
     - It used only comparisons that stay in one tap, which happen where the code sweeps slowly, and there the loop follows the converter's error within its bandwidth.
     - The gain adapts from the steps at crossings into neighbouring taps and from the outer quarters only where the code jumps over two taps or more. It then settled within 2% (attempts 4 and 6 of "Fine-span gain of the DTC code"). Not applied, since fast still misses lms and spur.
   * - Drawn with every mirror at one finger width (the bias diodes at one 4 um finger beside 4 um fingers in the chain's sources and the fine tail), the converter's range fell by up to 6.5% and its INL before trim rose from 3.43 to 4.11 LSB at tt (nominal) and to 5.22 LSB on a mismatch sample.
     - The diodes had 0.5 um fingers, and the narrow-width shift that set each mirror's ratio went with them.
     - Only devices whose finger width sets no ratio were widened (the chain's sources from 2 to 4 um, the fine tail from 2 to about 4 um, the logic drivers to one finger), and the diodes keep their fingers (``doc/attempts/ci_cpu.rst``, attempt 10).
   * - With the fine tail at 20 um in 4 um fingers, sixteen fine codes spanned 0.96 to 1.07 coarse steps at slow, and the model's spur at slow rose to -32.14 dBc against -34.44 dBc.
     - The wider fingers carry more current at the same gate, and the fine ramp shortened by 10 to 12%. A span under one step leaves a gap that the fine-span gain, which only shortens a span, can't close.
     - The fine tail is 19.4 um, which spans 1.00 to 1.11 at slow and 1.32 to 1.52 at fast, and the spur is -35.50 dBc at slow.

DTC linearity bench
-------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - A curve composed from the coarse taps and the fine bits missed directly measured codes by up to 1.6 LSB.
     - The fine stage's reach depends on the selected tap (185, 222 and 188 ps for fine code 15 on taps 0, 8 and 15 at tt), and the fine bits do not add.
     - Every code of the list is measured directly.
   * - The first edges of the linearity run came out early, code 255 by 50 ps (tt).
     - The chain's bias node starts 4.7 mV above its level under repeated edges.
     - Two leading edges, at codes 0 and 255, before the measured ones.
   * - On the extracted layout at slow, a code that moved 1 ns after the reference edge delayed that edge by 0.22 ns.
     - The latch was still open 0.95 ns after ref_buf.
     - The code moves 2 ns after the edge, while the chain runs.
   * - A period set from the 0 to 255 change with 0.5 ns to spare left 0.29 ns on the extracted layout at tt.
     - Other code changes (16 to 32) settle up to 0.55 ns later.
     - 1 ns to spare.
   * - A 50 ps step limit put the linearity 2 LSB off.
     - Edge timing error.
     - The 20 ps limit stays, within 0.05 LSB of a 5 ps run.

Logic flow
----------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - Setup -2.31 ns after clock tree synthesis at slow, -2.13 ns after routing.
     - The 16 x 16 DTC code product, with the accumulator sum ahead of it, sits in one 7.5 ns clk_fb cycle.
     - The product is split over two fb periods, from operands taken exactly one period early, so the code is unchanged at every edge. Setup is +0.139 ns at slow (``doc/attempts/flow_setup.rst``, attempt 6).
   * - Timing repair after global routing ran more than 600 iterations without moving the slack.
     - The same path.
     - ``SKIP_INCREMENTAL_REPAIR = 1``. The repair after clock tree synthesis covers both corners.
   * - The first split of the product missed setup by 0.22 ns at slow.
     - Its first stage held the adder of the accumulator's copy and four 16 x 4 products, each with its carry-propagate adder.
     - Two gain-byte products kept in carry-save form, summed in the second stage.
   * - Setup at slow fell from -0.05 ns after clock tree synthesis to -0.99 ns after routing.
     - The repair after clock tree synthesis chained 35 single buffers on a net of the product's first stage (226 buffers inserted in all), and routing lengthened the chain.
     - The carry-save first stage. Its repair inserted 9 buffers.
   * - Handshake data missed the one-period crossing bound by up to 2.1 ns.
     - That data (``point_switch.next_*``, ``fb_core.gain_snapshot``) is read no earlier than the third edge after its toggle, so one period is too tight.
     - A 15 ns bound on those registers.
   * - ``report_worst_slack -corner`` was refused (STA-0562).
     - This OpenSTA has no corner option on that command.
     - ``sta::worst_slack -corner``.
   * - The KLayout deck flagged 13 global density and fill-coverage rules on the block.
     - Chip-level rules checked on an unfilled block.
     - Counted apart as ``gds_density``.

Pulling
-------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The coupled loop never locked with the copy at 847 MHz. clk_out ran at 735 to 764 MHz and VCTRL reached 0.97 V.
     - Each end of the 400 um rhigh carries about 19 fF of its own, which slows the ring by about a tenth, so band 4 from the unloaded tuning bench could not reach 797.3 MHz.
     - Both rings are tuned on the tuning bench with the resistor on and its far end at VDD/2, and the probe uses the coupled deck.
   * - Short records at 50 MHz scattered by up to 6 dB.
     - Over two or three beat periods, twice the beat falls on the reference's 100 MHz ripple within the fit's resolution.
     - Five beat periods (100 ns), within 0.8 dB of a 200 ns record.
   * - A run of the 50 MHz bench started 25 MHz off lock.
     - A refd edge 0.99 ns into the run, before any reference edge, set the phase detector until the first fb edge and lifted VCTRL by 160 mV.
     - The probe ignores refd edges within 1 ns of the reference's first edge, and the bench fails a record whose phase error passes 0.2 ns.

Loop bench
----------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - With the converter's latch drivers the transistor cycles at slow moved the filter the wrong way (correction sign -1), and at tt the phase error rose from 200 ps to 1.37 ns.
     - The operating point left one phase detector flop set, and its pump current moved VCTRL by 135 to 165 mV before the first reference edge.
     - Both flops are held low for the operating point (``.ic`` in ``benches/veera_loop.sp``).

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The output buffer stalled at 800 MHz at ss, 1.14 V and -40 C, with a 20.33-cycle start-up.
     - The skew node's swing (about 0.6 V) crosses the next gate's threshold only over part of the VCTRL span.
     - Open. Half the skew capacitor mends it on the nominal bench.
   * - The DTC benches found no operating point at ss and -40 C.
     - Not isolated.
     - Open. With rshunt=1e12 the operating point is found, and the converter's cycle is then 11.18 ns, over the 10 ns period.
   * - The coupling fit failed at ss with bcs passives.
     - The bench's fixed VCTRL offset falls inside the lock range there.
     - None needed for the tt row.
   * - The loop's transistor cycles at ff with wcs passives stopped with 9 reference edges after a 0.1 us settling run.
     - The settling run was too short to give the cycles run its ten edges.
     - The settling run is cut to 0.2 us there.

Divider and output buffer
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The first cell divided by 3 every cycle, so moduli 7 and 8 gave 6.
     - The clock PMOS sat at the supply end of the stack, and charge sharing lifted the dynamic node to 0.6 V.
     - The clock PMOS sits next to the dynamic node.
   * - The modulus-toggle bench changed the bits 2.4 ns after fb instead of 0.3 ns.
     - The co-simulation model and its input bridge default to 1 ns of delay.
     - Every delay is set to 1 ps.
   * - The duty-cycle loop of the output buffer oscillated between 0.1 and 0.95 V.
     - A fully starved first stage lost its pulses and the loop gain was far too high.
     - Fixed bias legs beside the controlled ones, a smaller first-stage capacitor, a 2.5 uA amplifier tail and a 2.4 pF integrator.
   * - The correction range fell short for a 60% input at 400 MHz.
     - 20 uA fixed legs.
     - 10 uA fixed legs.
   * - The duty measurement came in 2% steps.
     - It compared samples on a fixed time grid.
     - Each edge is interpolated.
   * - In the whole transistor loop clk_out stayed high for the first 300 ns while the ring ran at 797 MHz.
     - The duty-correction integrator starts from its operating point at a rail, where one side of the skew stage is starved too far for its 10 uA fixed leg to swing the 10 fF skew node within half a period. The integrator's 2.5 uA into 2.4 pF takes hundreds of ns to come back.
     - A replica of the two control legs holds the integrator at the point where their currents are equal (0.52 V at tt, 0.50 V at slow, 0.54 V at fast) while en is low or clk_out has not toggled for some tens of ns, and the amplifier's tail starts softly over 15 ns. clk_out now toggles within 1.4 ckv cycles at every corner (row obuf_startup).
   * - Clamping the integrator to the VDD/2 reference still took 50 cycles at 800 MHz.
     - The balance point is near 0.51 V, and 0.6 V still starves the pull-up.
     - The replica hold above.
   * - Holding the integrator only while en was low did not help the loop deck, whose en comes from a tie cell and is high at the operating point.
     - The operating point already has en high.
     - An AC-coupled toggle detector on clk_out keeps the hold on until clk_out toggles.
   * - A DC-coupled toggle detector read a mid-rail operating point as toggling.
     - Its input sat at mid-rail.
     - The detector is AC coupled (40 fF, 40 kOhm, refilled by a 0.2 uA leg).
   * - With a 10 fF, 20 kOhm kick the buffer stayed held for 75 ns at slow.
     - The kick reached only 0.4 to 0.5 V at slow.
     - 40 fF, 40 kOhm and a 4 um device.
   * - The duty loop rang between 30 and 61% and took 300 ns to settle at 800 MHz.
     - The 20 ns pole of the average sat below the loop's crossover near 20 MHz.
     - A 5 ns average (rppd l=19u). At tt the duty at 800 MHz comes within 0.1 points of its final value after about 95 ns.
   * - At slow with mismatch, the 800 MHz duty read after 80 settling cycles was up to 1.04 points from its value after 186 cycles (sample 19, 52.79% against 51.75%). Settled, the 20 samples lie between 50.74 and 51.92%.
     - The duty loop is lightly damped at 800 MHz at slow and rings with a period of about 40 cycles.
     - Open. The duty row holds either way. Damping the loop in the buffer, or about 170 settling cycles at 800 MHz (about 45% more CPU), would remove it.
   * - At 400 MHz the duty settled with a time constant of about 40 ns.
     - The average node starts at 0 V and pushed the integrator about 10 mV off before the loop took over.
     - The 15 ns soft start of the tail.
   * - The output duty wandered from 48 to 55% from cycle to cycle at 800 MHz with a 40% input.
     - The slow ramps of the first stage did not reach the rail, so each edge depended on the previous one.
     - With the 5 ns average and the replica hold the wander is no longer seen (51.0 to 51.8% at 40% and 60% input, 400 and 800 MHz, hand runs at tt).

Logic and co-simulation
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - vlnggen with --timing could not find verilated_timing.o.
     - The RTL has no delays, so Verilator builds no timing object.
     - The library is built without --timing.
   * - vlnggen named its output _obj_dir and .so.
     - It takes the name only from a .v file.
     - The wrapper is linked in as veera_cosim.v and -sv keeps it SystemVerilog.
   * - Plusargs never reached the model, and the Verilator context was freed at the end of set-up.
     - Both are in ngspice's stock shim.
     - The build patches a copy of the shim in build/cosim.
   * - The residue ((65536 - acc) mod 65536)/65536 jumped by one VCO period at acc = 0.
     - The wrap at zero.
     - r = (65535 - acc)/65536, a constant offset of 1/65536 with no wrap.
   * - Lock came one 32-cycle block late.
     - The two clock domains leave reset a few edges apart, so the first block always counted a slip.
     - The first block only records its start count.
   * - A burst of four misses across a block boundary went unseen.
     - Misses were counted in fixed blocks.
     - A sliding 32-cycle miss history.
   * - ngspice crashed with a second d_cosim instance in the deck.
     - ngspice 45 does not survive two d_cosim instances in one run, even of two different libraries.
     - The behavioural stand-ins of the DTC and the divider are XSPICE and B-source models, and the loop logic is the only d_cosim instance.
   * - A stand-in read its clock from a modulus bit.
     - d_cosim maps the first node of a list to the top bit of its vector.
     - The node lists run from the top bit down.
   * - A stand-in DTC delayed every edge by an extra 1 ns.
     - XSPICE flip-flops default to 1 ns output delays.
     - Every delay of every XSPICE model is set.
   * - Every loop run started with phase errors of 3 to 5 ns in its first cycles, far from the 0.5 ns it was set to.
     - Two causes. The stand-in oscillator's start-up kick was a few femtovolts, so it took 20 to 36 ns to reach full swing and the stand-in divider counted noise. And the first period after the logic's reset release ran with the carry path's reset value, one VCO period short, while the DTC already took the running code.
     - A 1 pC kick, and the logic keeps the rounded modulus and the code of a full period until the first fb edge after release.
   * - The loop bench refused its waveform file.
     - ngspice wrote two rows with the same time at an event breakpoint, and the reader required time to increase.
     - The reader refuses only time that runs backwards.
   * - The settling run at tt held a mean phase error of 69 ps at the PFD, with a sawtooth of about 60 ps peak to peak every 6.2 reference cycles, and the worst of the last ten cycles was 102.47 ps.
     - Two causes, found with block runs at tt. The sawtooth: the clk_ref to refd delay of the DTC grew by 17 ps a code inside each 16-code group in the loop, against 13 ps in the DTC's own bench, because the sampler's window delay hung its 2.4 kOhm and 80 fF straight on refd, and that load slowed the DTC's output edge more as the fine ramp got slower. The mean: with both PFD inputs driven alike, the pump gave -1.36 fC a cycle at zero phase error, a static offset of 27 ps, because its up switch, a pmos whose source sits near 0.8 V, conducted 50 ps less of each pulse than the down switch.
     - The window delay is driven through its own buffer, and the up side of the PFD has a split whose last inverter pulls upb down fast and lets it rise slowly (-0.16 fC at zero phase error, 3 ps).
   * - With those two fixed, the settling run at slow ended at -113.38 ppm and 117.88 ps: the phase error ramped by about -4 ps a cycle and jumped back by 110 to 130 ps at every wrap of the accumulator, once in 37 cycles.
     - The loop bench's preset took the DTC gain from `benches/dtc_sweep.sp`, which fed the DTC an ideal 10 uA. In the loop the bias block feeds it k*VDD/R, which moves with the corner's rppd: at slow the LSB is 16.83 ps on the bias block against 15.29 ps on the ideal sink, so the preset gain was 10% high, more than the LMS can take out in a 1.2 us run.
     - `benches/dtc_sweep.sp` takes its bias from the bias block, as the loop does.

Loop logic
----------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - On wake the first comparison read 9.0 ns, and the loop relocked only after taking out the whole error, a cycle slip.
     - The DTC ran while the divider was held, so the PFD held up asserted, and every later fb edge was paired with the refd edge before its own.
     - The first divider period after every divider reset is two VCO periods longer. The first error on the filter is now 1.10 ns and lock returns 41 cycles after the wake (logic bench, model at tt).
   * - With the model's bands moved 2% down, the search kept band 21 (425.8 MHz) for 437.0 MHz where band 20 (444.7 MHz) was nearer.
     - The count window was 257 reference cycles, because the end count was read a cycle after the window closed.
     - The end count is captured at the same cycle boundary as the start.
   * - The lock flag stayed set through an operating-point switch.
     - The lock detector ran on through the switch.
     - It restarts at every switch and wake.
   * - After a stop, a second start was read as calibrated at once.
     - cal_done from the first run stayed set until the sequencer saw the start.
     - Stop clears cal_done and cal_fail.
   * - At fast, on 450.0 MHz from a gain 30% high, the LMS gain rose one step a cycle to 749 codes and lock was lost.
     - The code of the top residue (290) clamped at 255, and above that point a larger gain shortens the step between the two codes, so the sampler asks for more gain.
     - The LMS holds its gain at or below 16352 (255.5 codes) and only steps down above it.
   * - At slow, on 450.0 MHz from a gain 30% low, the LMS stopped 1.14% short.
     - The two codes are rounded apart, so the step between them moves up and down with the gain, and the LMS stops at the first pair whose step crosses half a period (not the update threshold: the residues sit 0.267 from the low-pass).
     - Open, with three attempts in doc/attempts/lms.rst.
   * - Icarus 13 could not compile the model.
     - It rejects type names in some expressions and has no exists on associative arrays.
     - The logic bench is built with Verilator --binary --timing. The reset test stays in Icarus.
   * - The logic bench searched its bands with VMID at 0.57 V after VMID had moved to 8/19 of VDD (0.505 V at tt).
     - Its parameter file was not written again after the change.
     - The model is refitted at tt, slow and fast by ``make model-params`` and all three files are kept. A test checks each file's corner in its header and the order of band 0 across the corners, though it can't tell a stale file.
   * - With the band search broken, a cold start that ended in cal_fail waited for fb edges from a powered-down IP until the cycle limit, and the later cases never ran.
     - The cold start case had no exit for a failed calibration.
     - When calibration does not end done, the cold start fails its lock, frequency, VCTRL and release checks at once and returns.
   * - With the code formed over four fb periods, the model and the settling run at slow differed by 20.15% of the phase step (agreement row, limit 20%), against 18.97% with three periods.
     - The core's reset went through one more flop, so the divider ran one more period on the rounded modulus before the first code, and the extra phase walk at the start widened the difference between the two loops' responses.
     - The first stage takes the core's reset as it is, since the sequencer releases it while the divider is held, and the pipeline fills in three fb periods as before.
   * - In the clean-clone CI run of 013384a the co-simulation smoke test failed 5 of 27 checks (``tests/cosim/run_smoke.py``).
     - Its banner check did not know the fine-span preset that the co-simulation now prints, and its plusargs run left the fine gain at its preset of 200, so the codes of the half residue came out one code short of the plain product it checks.
     - The plusargs run passes ``+fine=256``, and both banners include the fine gain; 27 of 27 pass.
   * - In the same run the fault ``dtc_coarse_cap_steps`` could not be built: ``FileNotFoundError: /tmp/bondpad_code_pre.py``.
     - Two faults drew the converter side by side, and the kit's cell library writes and removes a file of a fixed name in the temporary folder, which sign-off sets to /tmp.
     - Each fault's build draws in a temporary folder of its own (``signoff/veera.toml``, ``signoff/dtc.toml``); three builds side by side then all end.
   * - With the fine-span gain of the fine-gain record in the logic, 16 of 79 checks of the RTL testbenches failed (``bash tests/rtl/run.sh``), 7 of them in the LMS and coarse-tap testbenches, which model a converter whose fine codes span one step.
     - Those testbenches held the fine gain at 256 by forcing its accumulator to 256 << 6, sized for six bits below the LSB; the estimator kept four, so the forced value truncated to 0 and the fine bits were lost. The fine-gain testbench tested an earlier estimator, which used no comparison across a tap boundary.
     - The force takes the block's own ceiling (``HIGHEST``), and the fine-gain testbench drives crossings into neighbouring taps and jumps over several taps, with a channel of two residues and jumps into the middle half as cases that must not adapt. All 81 checks pass.
   * - The fine-span gain behind the tap offset missed setup at slow in the routed logic by 0.60 to 1.99 ns in every form tried (flow setup record, attempt 8).
     - The product, the table's multiplexer and the offset adder lay in one path from the code register to the code port.
     - The code is formed over four fb periods: a third stage registers the code after the offset and a fourth the scaled code, so the code port leaves a flop; the accumulator's copy runs three periods ahead and a point switch is served over three fb edges. A third stage alone, with the product behind it, still missed by 0.73 ns at slow (flow setup record, attempt 9).

Model
-----

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - With the held-code DTC fit, nine model bench runs started together on 8 cores (three converters at three corners) stopped at sign-off's 15 minutes a bench. With a longer bench time-out on those copies, 24 runs started together all stopped in their first fit deck with 'ngspice ran past 10 minutes', after about 3.5 minutes of CPU each; the same deck ends in about 5 minutes of CPU.
     - Every simulator run was stopped after 10 minutes of the clock, so its outcome depended on the machine's load. The loop bench's model fit, which runs at lower priority beside its settling run, would meet the same limit in CI.
     - A simulator run is stopped after its minutes of its own CPU time (RLIMIT_CPU), never of the clock; sign-off's time-out per bench still bounds the wall time, and the model and standby benches have 45 minutes. ``tests/test_bench_runs.py`` (``test_a_run_stops_on_its_cpu_time_and_not_on_the_clock``).
   * - The DTC model used the previous cycle's code, so every 37th cycle at 797.3 MHz was off by -1.26 ns.
     - Verilator evaluated an intra-assignment delay before the blocking assignment above it.
     - The delay expression is written in place.
   * - The sampler model never read in window, and its sign was biased, so the trim ran to 0.
     - It stamped up and dn, which rise in the same step as the decision.
     - It stamps refd and fb.
   * - The model's oscillator never started.
     - The bias model waited on a change of en, which is constant from time zero.
     - A level-sensitive wait.
   * - The oscillator fit cost 256 s and the DTC fit 178 s at one corner.
     - 32 bands at three points and 32 codes, each a run.
     - Band 0 and each single-bit band, composed by period (36 s, band 31 within 0.6% at tt), and 11 DTC codes with the fine bits composed (73 s).
   * - A least-squares fit of the filter gave a negative C1.
     - The low-frequency points dominated the linear fit.
     - Gauss-Newton on the relative admittance error. R comes within 0.3% of 9 kOhm at tt.
   * - The spur taken as the PFD error times the loop gain read +10.8 dBc at slow.
     - The trim loop and the LMS dither the pump. Those steps show in the PFD error but never reach the output.
     - The spur is the tone of the output's own time error (-39.6 dBc on the same run).
   * - The LMS error at 450.0 MHz read 2.2% at slow against the slope of the whole delay curve.
     - Only two residues occur on that channel, so the right gain is the chord between their codes.
     - The reference gain is fitted over the channel's own residues.
   * - The oscillator fit, stopped at its last edge, failed with 'measure limited to tran, dc, sp, or ac analysis'.
     - In batch mode ngspice runs the netlist's .meas lines once more after the control section, when no analysis is left.
     - The control section ends with quit.
   * - Model runs from the tt parameter file gave an lms error of 0.431% where the bench gave 0.890%.
     - On 450.0 MHz the code pairs (84, 169) and (86, 171) cost the same, and the file's ten digits broke the tie at 1e-12 (171.25 against 170.00 codes).
     - Ties are taken at one part in a million. The bench's own gains are unchanged at every corner.
   * - A 20 ps step in the DTC fit moved the lms error at tt from 0.890 to 0.875%, and 15 ps moved the spur from -35.68 to -35.82 dBc (an earlier drawing of the converter).
     - The starved stages' slow ramps need a fine step: the delays' error grows about as the square of the step (5, 10 and 20 ps at tt).
     - The held-code decks of the fit, the curve bench and the history bench step at most 20 ps. Against 10 ps that moves each delay at tt by +1.9 to +4.6 ps (0.10 to 0.12%), and the difference between a code's first and second cycles by 0.01 ps at most; 5 ps moves them by -0.5 to -0.9 ps. 10 ps took 1.8 times the CPU time (attempt 11 of ``doc/attempts/ci_cpu.rst``).

Loop bench
----------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The phase-domain stand-in of oscillator and divider gave a second fb pulse 4.4 ns after each real one.
     - The rounded threshold stepped through every integer while it settled to the next sum of moduli.
     - fb and the modulus read are blanked while the load pulse is high.
   * - The stand-in loaded 16.43 cycles where 16 were due.
     - The next-threshold node kept following during the load pulse's edges.
     - It follows only while the load pulse is below 10 mV.
   * - Without initial conditions on the stand-in's integrators the operating point left the pump's up-source node at 1.19 V, and the phase error at tt rose to 1.26 ns before it settled.
     - The operating point was singular, and gmin stepping found another solution.
     - Initial conditions on phase, threshold and next threshold.
   * - A 1.6 us settling run at tt stopped at 225.8 ns with a time step too small, and in the clean-clone CI run the 1.2 us run stopped at the same instant.
     - Not isolated. At the stop the DTC's fine cells and the reference buffer's delay stage switch together while the code bits settle, and the stop depends on the step sequence: the same run at 80, 90 or 120 ps or with Gear integration passes that instant, and trtol=10 at 100 ps stops at the same point.
     - The settling run's largest step is 90 ps, which completes at tt (-32.64 ppm, 31.17 ps), fast (-27.77 ppm, 18.99 ps) and slow in runs of the CI decks. The bench still runs a stopped run again at 72 and 54 ps, and sign-off voids the figures of such a run.

   * - With runs side by side started whenever the kernel's count showed a free core, and the loop bench's transistor cycles and model fit at full share, CI took longer (rows 60.5 minutes against 53.8) and the logic flow took 40 minutes.
     - A moment between two short runs of another bench counted as a free core on a crowded machine, so the model and standby benches took 30 to 35 minutes against 21 to 25, and the loop bench's runs beside its settling run took the other benches' share.
     - A core counts as free only where the one-minute load average also leaves it free, and the model fit beside the settling run is back at a niceness of 5 (``doc/attempts/ci_cpu.rst``, attempt 9).
   * - In CI on five cores (``taskset -c 0-4``), with twice as many sign-off runs as cores and the loop bench's model fits at the settling runs' niceness of -10, the standby bench had six of its seven DTC fit decks after 33 minutes and its seventh ran at 8% of a core, so it would have passed its 45-minute time-out. The run was stopped.
     - The three settling runs and three model fits at -10 held all five cores, and about ten runs at the normal niceness shared what was left. The loop bench's runs started only 26 minutes in, behind the model, standby, power and dtc runs of the rows before them.
     - The model fits run at the bench's own niceness, CI starts three times as many runs as cores, so that the loop bench starts sooner, and the time-outs are set from the wall times of a five-core run (``doc/attempts/ci_cpu.rst``, attempt 10).
   * - In CI on eight cores the coupling bench with the 1.8 MHz pair had, 70 minutes in, 25 to 30 minutes of its 90 still to run, so CI was stopped.
     - The bench ran its fit, two free rings of 1.8 us and the 1.8 us coupled pair one after another, at about a fifth of a core among three runs a core.
     - The free rings stop at 0.8 us, since their offset holds within 2 kHz from 0.3 us on, the free victim runs beside the fit and each free copy beside its coupled pair where cores are idle, and the bench has 150 minutes.

Noise budget
------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Failure
     - Cause
     - Fix
   * - The first kicked run's sensitivities jumped by about 20 rad/pC between neighbouring phases.
     - The period drifted about 0.3 ps a cycle while the bias settled, and one fitted period took that drift for phase shifts.
     - An identical unkicked copy runs in the same transient. Edges now spread by 33 fs at most.
   * - The first estimate, 9.27 ps at tt, was far too low.
     - Each node's whole low-frequency noise passed through the signed sensitivity, so PMOS and NMOS noise cancelled across the cycle, and noise shared by all stages was counted as independent.
     - Pull-up and pull-down devices are converted apart, and the shared tuning noise goes through the oscillator gain (29.33 ps).
   * - .noise stopped with 'Noise input source vvctrl has no AC value'.
     - ngspice needs an AC value on the input source.
     - The source has ac 1.
