Steady edges of the drawn DTC
=============================

The drawn converter's edges moved with the codes of earlier cycles, and its coarse steps and fine span were uneven (findings D1 to D3 of the design review). The project rows that judge this are ``dtc_step_ratio`` (largest over smallest coarse step, at most 1.3), ``dtc_fine_span`` (sixteen fine codes over the coarse step, 1.1 to 1.3) and ``dtc_history`` (largest shift of an edge by the codes of the three cycles before, at most 2 ps), on the extracted layout at every corner and at -40 and 125 C.

Unless stated otherwise, the steady figures below come from a copy of the model's fit deck (``benches/fit_dtc.sp``) in which each code is held for two reference cycles and read on the second, with the coarse taps at fine 0, codes 143 and 255, and a 10 ps largest step. The fine span is (delay of 143 minus delay of 128) times 16/15, over the step from tap 8 to tap 9. "Extracted" means the netlist that ``signoff extract signoff/dtc.toml dtc`` wrote from the drawing of ``layout/dtc.py``, and every drawing below passed ``signoff run signoff/dtc.toml --only drc,lvs``. History figures come from the history bench (``signoff sim signoff/veera.toml dtc_history --corner slow``).

Starting point
--------------

The converter of commit b79587c, extracted, at slow: coarse steps 350 to 476 ps (ratio 1.36, the longest into tap 15), fine span 0.873, range 6.07 ns, and ``history_ps`` 18.31 (a run of code 0 into 192). At tt and fast the history bench read 8.47 and 7.03 ps. The extracted netlist holds 531 transistors.

On the schematic the same converter gives fine spans of 0.975, 0.923 and 1.047 at tt, slow and fast, and coarse steps that alternate by 17 to 23 ps between steps within a first-level mux pair and steps across pairs, so part of finding D3 is in the schematic itself.

Attempt 1
---------

Change (schematic only): the fine tail gets its own mirror branch (``xmpf``, ``xmnf``, node ``fbias``) in place of the chain's ``nbias``. The chain's current source goes from 10 um to 12 um in six 2 um fingers, and the reset pmos, clear and idle drivers lose their second finger. The return of tap 15 to the start flag and the idle gate goes through two inverters, so that tap 15 carries a load like the other taps.

Result (schematic): the fine span fell to 0.704, 0.736 and 0.726 at tt, slow and fast, because the fine tail no longer shared the chain's node. The spread over the corners dropped from 13% to 5%. With the fine tail at 12 um the spans were 1.188, 1.141 and 1.252, with coarse step ratios of 1.12 to 1.14. A history sequence on the schematic at slow (code 128 after runs of 255, 0 and 127) moved no edge by more than 1 ps, against 2 to 3 ps on the schematic of the starting point.

Attempt 2
---------

Change: attempt 1 drawn, with the fine tail at 12 um.

Result (extracted): the fine span rose to 2.06, 1.74 and 2.45 at tt, slow and fast. Each drawn fine unit carries about as much wiring and via capacitance on its top plate as its own capacitor, which the schematic does not hold. The coarse steps were uneven (ratio 1.52, 1.29 and 1.84), with the step from tap 7 to tap 8 the longest at every corner.

Attempt 3
---------

Change: attempt 2 with the fine mirror placed beside the fine tail at the right end, the tree drivers moved beside it, and the clear and idle drivers about twice as wide.

Result (extracted): the edges no longer repeated from one cycle to the next (code 143 read 156 ps later on its second cycle at slow). The local mirror hangs ``fbias`` off a long ``pbias`` line. The change was split: with the mirror back at the left end (and the tree drivers either in the middle or at the right end) the edges repeated within 11 ps again.

Attempt 4
---------

Change: attempt 3's drivers, the fine mirror at the left end, the tree drivers in the middle, and the fine tail back at 20 um.

Result (extracted): coarse step ratios 1.116 at slow and 1.207 at fast, with the long step into tap 8 gone, which shows that it came from the weak fine stage, not from the tree's wiring. Fine span 0.911 at slow and 1.212 at fast. The history bench at slow read 6.09 ps, against 18.31: every coarse history stayed under 1 ps, and what was left came from the fine bits (code 128 after 143, 4.53 ps, and after a run of 255, 6.09 ps).

Attempt 5
---------

Change: attempt 4 with a 0.3 um pmos on the top plate of each fine unit that holds it at vdd while the unit is deselected. At slow the latch opens at 8.32 ns, before the fine node has recharged (8.89 ns), so a unit dropped then kept a low level and gave its charge back on a later cycle.

Result (extracted): history 3.91 ps at slow (0.79 ps or less for every coarse history, 2.57 ps for 128 after 143, 3.91 ps after a run of 255). Coarse step ratio 1.113 at slow and 1.314 at fast, fine span 1.131 at slow and 1.550 at fast, range 5.27 ns at slow and 3.04 ns at fast. The extracted netlist holds 463 transistors, against 531.

Loop and model runs of attempt 5 (``signoff sim signoff/veera.toml loop --corner C`` and ``model --corner slow`` on commit b79587c with this converter, before the model's new DTC fit and the coarse-tap table): the loop locks at slow with lock_freq -13.5 ppm, lock_phase 71.89 ps and agreement 18.84%, and at fast with -47.78 ppm, 97.05 ps and 13.16%, the transistor cycles count right with the right sign at both corners, and at slow the model gives lms 0.715% (was 5.256%), switch 2.801 us (was not settled) and spur -30.61 dBc (was -24.34 dBc). The fast lock_phase is close to its 100 ps limit, because the fine span of 1.55 leaves a backward step of about 100 ps at every coarse boundary until the coarse-tap table has learnt it, and the settling run is too short for that. The dtc bench at fast (``signoff sim signoff/dtc.toml dtc --corner fast``) gives a range of 3.039 ns, and the coarse capacitor at a quarter of its area (``tests/faults/dtc_coarse_cap.patch``) brings it down to 2.201 ns, so ``dtc_range`` now catches that fault. The glitch bench at slow gives 0 extra edges.

Attempt 6
---------

Change: attempt 5 with the fine tail at 24 um, to bring the fine span at fast nearer 1.

Result (extracted): fine span 1.025, 0.915 and 1.205 at tt, slow and fast, coarse step ratio 1.114, 1.119 and 1.173, range 3.94, 5.22 and 3.01 ns, and a history of 2.94 ps at slow. With the model's new DTC fit and the coarse-tap table the model at slow gave lms 4.454% and spur -25.67 dBc, and its switch run did not settle: a fine span under 1 at slow leaves a gap at every coarse boundary, which the gain LMS on the 450 MHz channel cannot cross. 
What is left: the fine span spreads by 37% over the corners, against a window of 18%, because the chain's step holds the gate delay of its output stage, which grows at slow, while the fine span is charge over current alone. A fine-current trim set at start-up, or the range trim that finding D5 asks for, is needed to hold it within 1.1 to 1.3 at every corner. The remaining history comes from the fine node still recharging when the code latch opens at slow, so the latch must open earlier, not after the whole chain has reset.

Attempt 5 with the model's new fit and the coarse-tap table
-----------------------------------------------------------

A DTC fit that reads every coarse tap and the fine bits of tap 3 after a settled code, and fits the code-history term apart (a decaying term of earlier fine codes and a one-cycle term for each rising select bit), was built and tested on the converter of the starting point. There it left lms at 0.745 / 5.251 / 0.894% and spur at -30.80 / -24.26 / -37.79 dBc at tt / slow / fast together with the coarse-tap table, and the fast switch run took 8.001 us (``signoff sim signoff/veera.toml model --corner C``). Its fit costs about twice the CPU of the present one (372.9 against 187.6 core-seconds at slow).

With attempt 5's converter, that fit and the coarse-tap table, the model gave lms 7.76 / 6.297 / 2.958% and spur -18.9 / -21.14 / -18.52 dBc at tt / slow / fast, and no switch run settled (same command). A fine span well over 1 puts a backward step at every coarse boundary, and the table, which adapts only on the first comparisons after a crossing into a neighbouring tap, did not remove it within the model's runs.

Neither the converter of attempt 5 nor the new fit is in the project yet. The next step is a fine span within 1.0 to 1.3 at every corner (a fine-current trim or a range that tracks the corner), with the new fit and the table run together on it before it replaces the drawn converter.

Attempt 7
---------

Change: attempt 5 with the code latch about twice as wide (pass gates 1 um, storage inverter 1 um and 0.6 um). At slow the select lines followed the code 1.3 to 2.2 ns after the latch opened, so a rising select line settled only 0.1 ns before the next reference edge.

Result (extracted, slow): the select lines now settle 0.6 to 1.0 ns after the latch opens (9.09 ns after ref_buf at the latest, against 9.91 ns). The history bench read 3.80 ps (edge 29, code 128 after a run of 255), and 2.49 ps for 128 after 143, against 3.91 and 2.57 ps. The select lines' timing is therefore not what is left.

Attempt 8
---------

A trace of ``fbias`` at slow (codes 128, 143 and 255 in turn) showed what was left. Just before code 128's coarse edge, ``fbias`` read 0.4409 V when 128 was held, 0.4394 V one cycle after 143 and 0.4375 V one cycle after a run of 255. Each fine discharge kicks ``fbias`` through the tail's gate-drain capacitance, and a longer discharge leaves a larger negative step. The diode of the fine branch recovers with a time constant of about 2.6 ns at slow, so part of the step is still there at the next edge.

Change: attempt 7 with the fine mirror branch at four times its current (``xmpf`` 8 um and ``xmnf`` 4 um, eight fingers each), so that its diode's transconductance is four times higher. The tail stays at 20 um, so the tail current is unchanged.

Result (extracted): ``fbias`` before code 128's coarse edge now reads the same within 0.1 mV after 128, 143 and 255 (slow). The history bench read 1.72, 1.90 and 1.64 ps at slow, tt and fast. The fine histories are gone (128 after 143 reads -0.02, -0.02 and 0.00 ps). What is left comes from the select lines. A falling select line in the idle window moves the next edges earlier and a rising one later, by 1.0 to 1.9 ps on the first edge and about 0.5 ps on the second, at every corner.

Attempt 9
---------

Change: attempt 8 with the chain's mirror branch at four times its current as well (``xmpm`` 8 um and ``xmnd`` 4 um, eight fingers each). ``nbias`` carries the gates of all sixteen current sources, about 1 pF, so its diode recovered with a time constant of several nanoseconds, and a select line that switched in the idle window still moved the edge of the cycle after next by about 0.5 ps. Every mirror finger still carries 5 uA and the chain's current is unchanged. The two bias branches now draw 80 uA together, against 20 uA.

Result (extracted). Every figure below was read on the extracted layout of this drawing in a working copy, with ``--out`` in a scratch folder. The change of attempts 7 to 9 is kept as a patch (``doc/attempts/dtc_steady_edges_attempt9.diff``), to be applied after the converter part of the patch of "Fine-span gain of the DTC code". It was not in the project then; attempt 8 of "Fine-span gain of the DTC code" brought it in. The steady figures come from a deck of the kind described at the top, with each code held for two cycles and read on the second.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
   * - ``history_ps`` (``signoff sim signoff/veera.toml dtc_history --corner C``)
     - 1.19 (edge 29)
     - 1.00 (edge 21)
     - 0.82 (edge 21)
   * - CPU of that run
     - 402.7 s
     - 369.0 s
     - 364.8 s
   * - ``range_ns`` (``signoff sim signoff/dtc.toml dtc --corner C``)
     - 5.271
     - 4.000
     - 3.080
   * - CPU of that run
     - 14.1 s
     - 12.3 s
     - 14.1 s
   * - ``extra_edges`` (``signoff sim signoff/veera.toml dtc_glitch --corner C``)
     - 0
     - not run
     - 0
   * - CPU of that run
     - 147.5 s
     -
     - 134.5 s
   * - fine span (steady deck)
     - 1.137
     - not run
     - 1.519
   * - coarse step ratio (steady deck)
     - 1.125
     - not run
     - 1.140
   * - CPU of the steady deck
     - 497.2 s
     -
     - 381.8 s

The coarse steps run from 308 to 346 ps at slow and from 177 to 202 ps at fast. The fine histories stay at or under 0.14 ps, every edge two cycles after a code change is within 0.1 ps of its steady delay, and what is left is the first edge after a select line has switched (128 after 192, 127 or a run of 255, and 192 after 128).

At ss, 1.14 V and -40 C the history bench finds no operating point, as the converter of attempt 5 does too, and as the crossing record reports for both DTC benches. A copy of the history deck with ``.options rshunt=1e10`` runs (``--corner slow --at temp=-40``, 328.3 s) and gives ``history_ps`` 1.59 (edge 11, 192 after 128). With ``rshunt=1e12`` it still found no operating point. A copy of the trace deck with ``rshunt=1e12`` at the same crossing (78.3 s) gives the cycle. The chain and its reset take about as long as at slow, because the bias follows the temperature. Start rises 0.55 ns after ref_buf, the latch opens at 8.02 to 8.09 ns, the fine node has recharged (half rail) by 9.01 ns, and the last rising select line settles at 9.42 ns. The cycle from start to the settled latch is therefore 8.87 ns, and the select lines are settled 1.1 ns before the next start.

The same trace on attempt 5's converter (89.5 s) shows why the wider latch of attempt 7 matters at this crossing. There no select or fine line rose in the whole run, so every rising code bit was lost and the converter kept the falling bits alone.

Attempt 10
----------

Change: attempt 9 with the latch's storage inverter at 1.5 um and 1 um and its select line drivers at 3 um and 1.5 um, to settle the select lines sooner at ss and -40 C.

Result (extracted): in the trace at ss, 1.14 V and -40 C (a copy with ``rshunt=1e10``, since ``rshunt=1e12`` found no operating point on this drawing, 102.0 s) the last rising select line settled at 9.22 ns after ref_buf, against 9.42 ns. The history bench read 1.22, 1.00 and 0.86 ps at slow, tt and fast (318.2, 305.2 and 356.7 s), the glitch bench 0 extra edges at slow and fast (137.1 and 140.1 s), the range 5.275 and 3.083 ns at slow and fast (15.0 and 16.4 s), and the steady deck at slow a fine span of 1.151 and a coarse step ratio of 1.127 (449.8 s). In the glitch bench at fast, the code that flips 0.3 ns after the reference edge now reaches the select lines in part before the latch shuts, and that edge reads 11 ps from both steady delays (one such edge, against none for attempt 9). The 0.2 ns gained does not pay for that, so attempt 9's latch is kept.

What is left after attempt 9: about 1 ps on the first edge after a select line switches, at every corner, whose path was not found. Taking the chain's clear from tap 15, to open the latch earlier, cut tap 15's pulse so short that at fast code 255 gave no refd edge or a 20 ps pulse, and was dropped before it was measured further. Glitch, fine span and step ratio at tt, and the history at 125 C, were not run. The bias branches of attempt 9 would apply to the converter in the project as well, where the chain's nbias also carries the fine tail; that was not run.

Attempt 11
----------

Change: the converter in the project (not attempt 5's) with attempt 7's wider code latch and the chain's mirror branch of attempt 9 at four times its current. In that converter the fine tail shares ``nbias`` with the chain.

Result (extracted): the history bench at slow read 10.94 ps (``signoff sim signoff/veera.toml dtc_history --corner slow``, 440.8 s), against 18.31 ps. On the model (``signoff sim signoff/veera.toml model --corner C``) lms read 5.256 / 0.900 / 0.917% at slow / tt / fast, spur -23.51 / -29.31 / -36.62 dBc and switch none / 2.200 / 1.959 us. Slow did not gain, and the tt spur went from -32.41 to -29.31 dBc, under its limit, so it is not applied. Why the tt spur grew was not looked into.

Attempt 12
----------

Change: the converter of attempt 9 (attempt 5's converter with the wider latch and both bias branches at four times their current), with the fine tail's own bias taken from a resistor into a narrow diode in place of the mirror of ``ibias``: ``rppd`` 1 x 64 um from vdd through a pmos switch that opens when the converter is disabled, into a 0.5 / 0.5 um nmos diode, mirrored ten times into a tail of ten 0.5 um fingers. The diode's drop is about half the supply, so the fine current falls at slow and rises at fast, as the chain's gate delays do. The drawing places the resistor along the block under the vss rail, and draws Metal2 columns shorter than 1.2 um pad wide (0.8 um before), which removed a Metal2 notch beside the diode. The whole change is kept as a patch against commit 4e514be (``doc/attempts/dtc_steady_edges_attempt12.diff``) and is not applied. ``signoff run signoff/dtc.toml --only drc,lvs`` passed on the drawing.

A dc operating point of candidate branches at ss, 1.14 V, 125 C (res and cap wcs), tt, and ff, 1.26 V, -40 C (bcs) gave the diode current over the ``ibias`` current, relative to tt, as 0.87 / 1.11 (slow / fast) for a 0.5 / 0.5 um diode at about 30 uA, 0.83 / 1.14 for a 0.3 / 0.5 um diode, and 0.74 / 1.23 for a 0.3 / 1 um diode, against 0.89 / 1.18 needed to bring attempt 9's spans of 1.113 / 1.263 / 1.484 to about 1.2. The 1 um diodes were left out, because the tail is 0.5 um long.

Result (curve bench, ``signoff sim signoff/veera.toml dtc_curve --corner C``, slow / tt / fast):

* Attempt 9's converter as it is, extracted: fine span 1.113 / 1.263 / 1.484, coarse steps 308 to 347, 231 to 255 and 177 to 201 ps (484.5, 482.4 and 438.5 s).
* The same extracted netlist edited by hand (the fine mirror's pmos removed, one diode finger kept, the tail cut to ten 0.5 um fingers, the resistor added, no switch): fine span 1.729 / 1.603 / 1.595 with a 60 um resistor and seven tail fingers, and 1.263 / 1.138 / 1.119 with a 64 um resistor and ten fingers, which is within 1.1 to 1.3 at every corner (379.7, 392.8 and 375.1 s).
* The drawing of this change, extracted: fine span 1.066 / 0.890 / 0.828, coarse steps 279 to 354, 209 to 263 and 160 to 202 ps (ratio 1.27, 1.26 and 1.27), with the step from tap 7 to tap 8 the shortest at every corner, and fine bits of 19.7, 40.1, 74.1 and 171.3 ps on tap 8 at slow (380.9, 307.3 and 341.2 s).

Model (``signoff sim signoff/veera.toml model --corner C``, with the coarse-tap table of the logic in the project): on attempt 9's converter as it is, lms 1.347 / 4.441 / 0.68%, spur -32.13 / -24.98 / -22.95 dBc, switch 2.921 us / none / none; on the drawing of this change, lms 1.047 / 1.292 / 0.423%, spur -31.7 / -30.74 / -30.06 dBc, switch 3.022 us / none / none (220.0, 172.2 and 191.2 s). The spread of lms and spur over the corners is much smaller than on either earlier converter, but every corner still misses lms or spur, and against the converter in the project tt and fast lose, so it is not applied.

What is left: the drawing gives spans about 0.2 lower than the edited netlist and a short step into tap 8 that the edited netlist did not have. The drawing moved every column to the right of the bias (three more transistors, the resistor's two columns) and widened the short Metal2 columns, and the pmos switch adds its resistance; which of these shortens the step into tap 8 and lowers the span was not looked into. The span falls by 1.29 from slow to fast on the drawing, against 1.13 on the edited netlist, so the tracking itself also differs. The next runs are the curve bench on a drawing with the 0.8 um column rule kept and the diode placed apart from the chain, and a longer resistor to bring the span back to 1.2.

Bias lines of attempt 12's drawing against its hand edit
--------------------------------------------------------

Read: the DTC part of the netlist that ``signoff sim signoff/veera.toml model --corner tt`` extracts from attempt 12's drawing (a copy of the tree with ``doc/attempts/dtc_steady_edges_attempt12.diff`` applied), and the same part extracted from attempt 9's drawing, on which the hand edit was made. The hand-edited netlist itself was not kept, so its lines are those that the record above describes: attempt 9's extraction with the fine mirror's eight pmos fingers removed, one of its eight diode fingers kept, the ten 2 um tail fingers cut to 0.5 um and a 1 x 64 um ``rppd`` from vdd into the diode, with no switch and no wiring of its own.

* Devices: the drawing holds the same diode (one 0.5 / 0.5 um finger), the same ten 0.5 / 0.5 um tail fingers and the same 1 x 64 um resistor, and adds the 2 / 0.13 um pmos switch and its inverter between vdd and the resistor.
* Wiring on ``fbias``, the tail's gate line: 74.8 fF on the drawing against 73.6 fF on attempt 9's drawing, but with other neighbours. On the drawing the line runs along the block from the diode at its left end to the tail at its right and couples 12.50 fF to ``coarse``, the node whose rise starts the fine ramp, 4.64 fF to ``start``, 4.56 fF to ``half0``, 4.41 fF to ``sel6_n`` and 3.09 fF to ``sel7_n``, with 24.2 fF to vss. On attempt 9's drawing it couples 1.50 fF to ``coarse``, 7.10 fF to ``idle``, 5.30 fF to ``half1`` and 3.13 fF to ``sel7``, with 18.5 fF to vss; ``idle`` and the select lines switch between conversions, not during the ramp.
* Estimate, not simulated: with about 20 fF of gate on the line, a 1.2 V rise of ``coarse`` lifts ``fbias`` by about 1.2 V x 12.5 / 95 = 0.16 V, and the line recovers through the diode and the resistor (about 3 kOhm together at 24 uA) with a time constant of about 0.3 ns, as long as a fine ramp. The tail then carries more than its dc current during the ramp, and more so for the longer ramps, so sixteen fine codes span less. This has the sign of the drawing's lower spans; how much of the 16 to 26% it accounts for was not run apart from the other changes (the column rule and the moved columns).

For the next drawing: the resistor and the diode beside the fine tail, so that ``fbias`` is short, drawn as fingers in the tail's row; no switching line beside ``fbias``, with a vss line between it and ``coarse``; and the 0.8 um rule for short Metal2 columns kept.

The converters on the corrected model
-------------------------------------

Run: ``signoff sim signoff/veera.toml model --corner tt,slow,fast --out build/scratch/model`` on six copies of the tree of the commit that brought the model's held-code DTC fit: as it is (the converter in the project), with the converter part of ``doc/attempts/dtc_fine_gain.diff`` and then ``doc/attempts/dtc_steady_edges_attempt9.diff`` (attempt 9), with ``doc/attempts/dtc_steady_edges_attempt12.diff`` (attempt 12 as drawn), and each of the converter in the project, attempt 9 and attempt 12 with ``doc/attempts/dtc_fine_gain_port.diff`` (the fine-span gain of the fine-gain record, attempt 6) as well. The hand edit of attempt 12 was not kept, so it was made again from its description above on attempt 9's extracted netlist (the extracted netlist of that ``signoff sim`` run, with the fine mirror's eight pmos fingers removed, one of eight diode fingers kept, the ten tail fingers cut from 2 to 0.5 um and a 1 x 64 um ``rppd`` from vdd into the diode), and ``benches/veera_model.py model`` was run on it directly, with the header of that run's corner and the edited netlist in ``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST``. The model is the corrected one: its DTC fit holds each code three cycles and reads the last edge on all sixteen taps and the fine bits of taps 0, 8 and 15, lms is the realised gain, and switch reads the output's own frequency. Each figure is tt / slow / fast, all from the extracted converter.

.. list-table::
   :header-rows: 1

   * - Converter
     - lms (%)
     - spur (dBc)
     - switch (us)
     - fine span, tap 0 / tap 8 (held-code fit)
     - coarse steps (ps), ratio
   * - in the project
     - 0.327 / 0.693 / 0.252
     - -31.59 / -23.81 / -36.14
     - 2.130 / 2.481 / 1.730
     - 0.93 / 0.96, 0.86 / 0.87, 1.06 / 1.09
     - 268-358, 351-479, 202-267; 1.33, 1.36, 1.32
   * - in the project, with the fine-span gain
     - 0.251 / 0.741 / 0.252
     - -31.18 / -23.91 / -36.61
     - 2.121 / 2.481 / 1.740
     - as above
     - as above
   * - attempt 9
     - 0.784 / 0.371 / 1.140
     - -24.95 / -32.03 / -23.08
     - 2.140 / 2.481 / 1.731
     - 1.16 / 1.15, 1.00 / 1.00, 1.40 / 1.36
     - 231-254, 308-346, 177-202; 1.10, 1.12, 1.14
   * - attempt 9, with the fine-span gain
     - 0.715 / 0.368 / 0.356
     - -35.94 / -34.44 / -35.75
     - 2.110 / 2.481 / 1.731
     - as above
     - as above
   * - attempt 12, drawn
     - 0.275 / 0.242 / 0.201
     - -29.38 / -31.79 / -30.25
     - 2.110 / 2.481 / 1.741
     - 0.86 / 0.82, 1.00 / 0.98, 0.80 / 0.77
     - 210-262, 280-354, 160-202; 1.25, 1.26, 1.26
   * - attempt 12, drawn, with the fine-span gain
     - 0.406 / 0.252 / 0.323
     - -29.71 / -31.25 / -30.26
     - 2.140 / 2.481 / 1.740
     - as above
     - as above
   * - attempt 12, hand edit made again
     - 0.345 / 0.583 / 0.350
     - -29.17 / -25.13 / -32.56
     - 2.140 / 2.481 / 1.731
     - 1.08 / 1.07, 1.17 / 1.18, 1.10 / 1.07
     - 232-255, 308-345, 177-195; 1.10, 1.12, 1.10
   * - attempt 12, hand edit made again, with the fine-span gain
     - 0.177 / 0.197 / 0.280
     - -36.09 / -33.99 / -36.40
     - 2.120 / 2.481 / 1.740
     - as above
     - as above

The model bench took 1454 to 1560 core-seconds a corner on each converter of the first runs (under load, up to 21 benches at once on 8 cores), 1127 to 1362 s for the two with the gain run last, and 1276.7 s at slow alone on an idle machine, of which the four decks of the held-code fit took about 5 core-minutes each. The history bench on attempt 12 (``signoff sim signoff/veera.toml dtc_history --corner tt,slow,fast`` on the same copy) read 1.08 / 1.27 / 0.88 ps (edge 21, 128 after a run of 255 at tt and slow), within its 2 ps, in 444.5 / 560.2 / 477.4 core-seconds.

The held-code fit reads the spans about 0.1 lower than the curve bench did at slow and tt (attempt 9: 1.00 / 1.16 against 1.113 / 1.263), and the hand edit made again reads 1.17 / 1.08 / 1.10 at slow / tt / fast against the record's 1.263 / 1.138 / 1.119 from the curve bench, so the two edits agree within that offset.

What the runs show:

* Every converter meets switch at every corner, and every one but attempt 9 without the gain (1.140% at fast) meets lms on the realised gain. Without the fine-span gain none meets the spur at every corner. The lms floor that the LSB of 21 to 24 ps at slow was expected to set under 450.0 MHz does not show on the realised gain (0.242% at slow on attempt 12), so the chain's range need not be flattened over the corners for lms.
* The worst spur channels lie near 600, 700 and 800 MHz, where the residue sweeps the whole curve. Attempt 12 as drawn, whose span is 1.00 at slow, gives -31.79 dBc there and about -30 dBc at tt and fast, where its span is 0.77 to 0.86. The hand edit, with even coarse steps (ratio 1.10 to 1.12) and spans of 1.07 to 1.18, gives -25.13 dBc at slow and -32.56 at fast; attempt 9 with spans of 1.16 and 1.40 gives -24.95 and -23.08 dBc at tt and fast, but -32.03 at slow with a span of 1.00. The converter in the project gives -36.14 dBc at fast with a span of 1.06 to 1.09 and uneven steps. So a span near one helps at most corners, but neither the span nor the steps' spread alone tells the spur; what else sets it (the fine bits' own steps, the first step of each tap) was not looked into.
* The fine-span gain only shortens the span (128 to 256 in 1/256). On attempt 12's drawing, whose spans are under one at tt and fast, it has nothing to take, and the spur moves by 0.3 dB at tt and -0.5 dB at slow. On the hand edit, whose spans are 1.07 to 1.18 at every corner, it brings them to one, and every row is met at every corner: lms 0.177 / 0.197 / 0.280%, spur -36.09 / -33.99 / -36.40 dBc, switch 2.120 / 2.481 / 1.740 us. That run was made with the model bench at the lowest priority beside the CI run, on the same netlist as the hand edit's run without the gain. On attempt 9 as drawn, whose spans are 1.00 to 1.40, the gain meets every row at every corner as well: lms 0.715 / 0.368 / 0.356%, spur -35.94 / -34.44 / -35.75 dBc, switch 2.110 / 2.481 / 1.731 us (run after the CI run, on an idle machine). On the converter in the project, whose spans are 0.86 to 1.09, it changes little (spur -31.18 / -23.91 / -36.61 dBc).
* Against the converter in the project, attempt 9 with the fine-span gain meets the missed row (spur, -23.81 to -34.44 dBc at the worst corner) and keeps lms (0.715% at worst) and switch (2.481 us) met. Its range (5.271 / 4.000 / 3.080 ns), glitch (0 extra edges at slow and fast) and history (1.19 / 1.00 / 0.82 ps) were run on its drawing above; its loop rows were not run, and the fine-span gain in the tap offset's adder misses setup in the routed logic (fine-gain record, attempt 6), so it is not applied here: the converter's redesign builds it.

The combination that the converter's redesign builds: attempt 9's converter as drawn (attempt 5's converter with the wider code latch and both bias branches at four times their current), whose sixteen fine codes span one to 1.4 coarse steps over the corners, with the fine-span gain of the fine-gain record in a pipeline stage of its own with a start-up preset, which brings that span to one step; on the model these two meet lms, spur and switch at every corner. The resistor-biased fine tail of attempt 12 narrows the spans' spread (1.07 to 1.18 on its hand edit, which also meets every row with the gain), but as drawn it left them under one step at tt and fast, where the gain, which only shortens the span, can't mend them; if the redesign keeps it, its drawing puts the resistor and the diode beside the fine tail, the diode as fingers in the tail's row, no switching line beside ``fbias`` and a vss line between it and ``coarse``, keeps the 0.8 um rule for short Metal2 columns, and sizes the tail for a span of at least one step at every corner. The chain's range is not flattened. The fewer, wider fingers that would cut the settling runs' and the fit's cost are drawn with it.

In the project
--------------

Attempt 9's converter, as drawn, is the converter in the project since attempt 8 of "Fine-span gain of the DTC code", with the fine-span gain in a pipeline stage of its own. On this tree the curve bench (``signoff sim signoff/veera.toml dtc_curve --corner C``, each code held three cycles, 661 / 693 / 635 core-seconds) reads coarse steps of 230.9 to 254.2, 307.8 to 346.3 and 177.0 to 201.7 ps (step ratio 1.101 / 1.125 / 1.139) and sixteen fine codes of 1.145 to 1.325, 1.020 to 1.140 and 1.334 to 1.556 coarse steps on taps 0, 8 and 15, at tt / slow / fast. The ratio meets ``dtc_step_ratio``; the spans miss ``dtc_fine_span`` at every corner, listed in ``signoff/pending``. The range is 2.253 ns at fast with the coarse capacitor at a quarter of its area (``signoff sim signoff/veera.toml dtc --corner fast`` on a patched copy), under the 2.5 ns of ``dtc_range``, so that fault is caught on this drawing.

