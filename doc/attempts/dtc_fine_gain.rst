Fine-span gain of the DTC code
==============================

The converter of attempt 5 in "Steady edges of the drawn DTC" (own fine bias branch, deselected fine units held at vdd, buffered return of tap 15, faster reset, 12 um chain sources) removes most of the code history, but its sixteen fine codes span 1.13 coarse steps at slow and 1.55 at fast (extracted). A span over one step puts a backward step at every coarse boundary, and the spread over the corners can't be closed by one size of the fine tail, because the coarse step holds a gate delay that the fine ramp does not. The attempts below scale the fine position in the logic by a fine-span gain (1/256 units, 128 to 256), so that the fine bits sent to the converter are the wanted position divided by the span, and trim that gain from the sampled sign.

Every figure comes from the model bench (``signoff sim signoff/veera.toml model --corner C``) on the extracted netlist of that converter, with the coarse-tap table of the logic, and is given as slow / tt / fast. The model's DTC curve comes from its present fit unless stated. lms is the worst gain error of the 16 LMS runs, spur the largest output spur of the 24 near-integer channels, and switch the slowest of the 12 point switches; "none" means that at least one switch did not settle in its record, so no figure was printed. The whole change of attempt 6 is kept as a patch against commit 0c7b048 (``doc/attempts/dtc_fine_gain.diff``) and is not applied.

The limits are lms 1%, spur -32 dBc and switch 5 us. On the converter in the project (clean-clone CI run of bd512dc) they read 5.256 / 0.893 / 0.910%, -24.34 / -32.41 / -36.29 dBc and none / 2.210 / 1.959 us.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - lms (%)
     - spur (dBc)
     - switch (us)
   * - 1. converter alone, no fine gain
     - 0.715 / 6.304 / 8.542
     - -33.89 / -22.42 / -20.13
     - 2.551 / none / none
   * - 2. gain from the outer quarters of a tap
     - 3.876 / 0.884 / 0.975
     - -32.96 / -29.69 / -30.06
     - none / none / none
   * - 3. gain held at the curve's ideal value
     - 0.715 / 0.798 / 2.464
     - -33.89 / -33.32 / -29.57
     - none / none / none
   * - 3a. the same, fine tail 22 um
     - 3.356 / 4.201 / 0.548
     - -28.97 / -34.19 / -32.71
     - none / none / none
   * - 3b. the same, fine tail 24 um
     - 3.361 / 1.978 / 1.647
     - -24.86 / -34.69 / -34.03
     - none / none / 3.170
   * - 4. gain from tap crossings
     - 3.876 / 0.884 / 1.182
     - -35.42 / -33.67 / -31.12
     - none / none / none
   * - 5. attempt 4 with the model's new DTC fit
     - 2.264 / 3.498 / 0.841
     - -23.02 / -24.15 / -25.67
     - none / none / none
   * - 6. gain from crossings and jumps
     - 0.751 / 0.619 / 1.243
     - -35.31 / -33.69 / -31.09
     - 7.941 / none / none
   * - 8. attempt 9's converter drawn, the gain in a pipeline stage of its own
     - 0.371 / 0.604 / 0.362
     - -34.44 / -35.94 / -35.15
     - 2.501 / 2.140 / 1.761

Attempt 1
---------

Change: the converter of attempt 5 in "Steady edges of the drawn DTC" in place of the drawn one, with the logic of commit 0c7b048 (coarse-tap table, no fine gain).

Result: every row is met at slow, where sixteen fine codes span about one step in the model's fit. At tt and fast the backward step at each boundary (about 0.3 and 0.55 of a step) stops the LMS and raises the spur. The DTC curve bench at slow (``signoff sim signoff/veera.toml dtc_curve --corner slow``, 412 core-seconds) read coarse steps of 309 to 346 ps, still alternating by about 25 ps between even and odd taps, a fine span of 1.138, and fine bits of 21.7, 36.8, 93.0 and 183.7 ps on tap 8, so the second bit carries 1.6 units instead of 2. The range is 5.226 / 3.961 / 3.039 ns (``signoff run signoff/dtc.toml``, SIGNOFF PASS).

Attempt 2
---------

Change: the DTC code scales the fine position in eighths (after the tap's offset) by the fine gain, and a new block adapts the gain by sign-sign LMS. It uses comparisons that stay in one tap and whose position lies in the outer quarters: a span that falls short leaves high positions short (refd leads), so the gain rises when the sign says lead in the high quarter or lag in the low quarter. Six bits below the LSB, preset 200, frozen with the LMS, kept in standby and shared by every point. The model and loop benches preset it (the loop bench from codes 0, 240 and 255 of the DTC sweep), and the model's reference gain passes the codes through the logic's scaling at the curve's ideal value.

In its own Icarus testbench, with fine positions drawn at random within one tap and 20 ps rms of noise on the sampler, the gain settled at 227.44 and 166.04 against 256/s of 226.55 and 165.16 for spans of 1.13 and 1.55. With a noiseless sampler it settled 2.6 LSB high at 1.13, because the sign then follows the fine code's whole steps.

Result: the gain settled about 12% under its ideal value wherever it adapted (148 against 168 at fast, 184 against 205 at tt) and wandered from 144 to 195 over the spur channels at fast. Only channels whose code sweeps slowly through a tap stay in one tap, and there the loop follows the converter's error within its bandwidth, so the sign no longer tells the position's own error. Channels whose code jumps (437 and 450 MHz) never adapted, and at slow the preset left gaps at every boundary (lms 3.876% at 450 MHz).

Attempt 3
---------

Change: the gain held at the ideal value of the model's curve, with no adaptation in the loop logic, to bound what a single fine gain can give. The same with the fine tail at 22 and at 24 um (span about 1.02 and 0.92 at slow, 1.37 and 1.21 at fast).

Result: at 20 um slow and tt meet lms and spur, but fast misses both, because only about ten of the sixteen fine codes are used and the second fine bit is short, so the fine steps are up to 1.6 times the tt LSB and uneven. A shorter span mends fast but opens gaps at slow, since the model's span at slow falls under one. No single tail meets every corner. The switch runs use the product's logic, which still adapted from the preset of 200, and none settled.

Attempt 4
---------

Change: the gain adapts from the step at a crossing into a neighbouring tap, on the first three comparisons after it, the comparisons that the coarse-tap table uses. The step holds the tap's own offset, which the table takes, and the span's error, which is the same at every boundary: a span over one leaves the tap entered short on the way up and long on the way down. Four bits below the LSB.

Result: the gain settled within about 2% of its ideal value on every channel that crosses taps, and slow and tt met spur. Channels whose code jumps still kept the preset, so 450 MHz at slow and every switch into 437 MHz stayed off.

Attempt 5
---------

Change: attempt 4 (and attempt 6's estimator) with the model's new DTC fit of "Steady edges of the drawn DTC", which reads every tap after a settled code and fits a code-history term.

Result: much worse at every corner. On this converter the new fit reads fine bits of 10.5, 32.4, 99.6 and 219.4 ps at slow and a history of 7.4 ps a fine code that decays by 0.9 a cycle, while the history bench reads at most 3.91 ps (attempt 5 of that record) and the curve bench the fine bits of attempt 1. The new fit is not a fair curve for this converter.

Attempt 6
---------

Change: attempt 4 with a second source of samples. Where the code jumps over two taps or more, the loop can't follow the converter's error, so the outer-quarter sign of attempt 2 is used there too, except where the code returns every second cycle (a channel of two residues, whose gain belongs to the LMS). The LMS row's reference gain is taken through the fine gain that the run settled on, because the gain that cancels the residue depends on it, and the fine gain does not adapt on 450 MHz.

Result: the fine gain settled at 238, 201 and 164 against ideal values of 256, 205 and 168 at slow, tt and fast. lms and spur are met at slow and tt. Fast misses both (1.243% at 597.3 MHz from -30%, -31.09 dBc), for the reason of attempt 3. The switch runs, in which the product's logic starts its fine gain at 200, settled only at slow, in 7.941 us (450.0 to 597.3 MHz), and the switch from 597.3 to 437.0 MHz at tt stayed over 100 ppm: the phase error at 437 MHz wanders by about 50 ps with the converter's fine steps, and the switch criterion reads 64 ps over 64 cycles as 100 ppm. Against the converter in the project this gains slow and loses tt and fast, so it is not applied. With it the RTL testbenches (``bash tests/rtl/run.sh``) fail 16 of 79 checks, 6 of tb_fine_gain, 7 of tb_lms and 3 of tb_tap_table. They were written or passed with attempt 2's estimator, and these failures were not looked into.

The scaling sits behind the tap offset's adder, where the routed logic misses setup at slow: -1.9904 ns with the product, and -0.5968 ns at best with a 16-entry fine table rebuilt from the gain and rotated by the register's whole codes (attempt 8 of the flow's setup record, ``signoff sim signoff/veera.toml flow``). The patch holds the product form. The fine gain needs its own pipeline stage before it can be applied.

What is left
------------

A fine gain removes the span's error at every corner, but the converter must also give fine steps fine enough at fast and binary enough (the second bit), and the switch criterion needs a steadier phase at 437 MHz. The next steps are a pipeline stage for the fine scaling, a fine stage whose span follows the coarse step (for example interpolation between neighbouring taps), the second fine bit's units drawn like the others, and a preset of the fine gain measured at start-up, so that a point with jumping codes doesn't run on the preset.

Attempt 7
---------

Change: attempt 6's fine-span gain on the corrected model (held-code DTC fit, realised gain as the lms figure, the output's own frequency in the switch runs). Its logic, co-simulation and RTL testbench parts are those of ``doc/attempts/dtc_fine_gain.diff``, which apply to the tree as they are; the model bench's part was made again on the bench with the held-code fit: the fine gain's clamp and preset, the codes passed through the fine gain in the reference gain, the ideal fine gain of the fitted curve as the spur runs' preset, and the preset of 200 in the LMS runs, as in attempt 6. Its logic, co-simulation and testbench parts are kept as ``doc/attempts/dtc_fine_gain_port.diff``; the model bench's part was not kept in that patch, and attempt 8 brought it into the project.

Run: ``signoff sim signoff/veera.toml model --corner tt,slow,fast`` on a copy of the tree with attempt 12 of "Steady edges of the drawn DTC" and this patch, and ``benches/veera_model.py model`` on the same hand-edited netlist as in that record's comparison. Figures are tt / slow / fast.

Result, attempt 12 as drawn: lms 0.406 / 0.252 / 0.323%, spur -29.71 / -31.25 / -30.26 dBc, switch 2.140 / 2.481 / 1.740 us, against 0.275 / 0.242 / 0.201%, -29.38 / -31.79 / -30.25 dBc and 2.110 / 2.481 / 1.741 us without the gain. The drawing's spans are under one at tt and fast (0.77 to 0.86 in the held-code fit), where the gain, which only shortens the span, sits at its top of 256. The gain register of the LMS reads 7.691% off at tt, against 1.017% without the gain, since its reference takes the codes through the ideal fine gain and the runs start at 200; the realised gain, which the row reads, stays within 0.41%. The RTL testbenches fail the 16 checks of attempt 6 with this patch, as recorded there.

Result, attempt 12's hand edit made again (spans 1.07 to 1.18 at every corner in the held-code fit): lms 0.177 / 0.197 / 0.280%, spur -36.09 / -33.99 / -36.40 dBc, switch 2.120 / 2.481 / 1.740 us, every row met at every corner, against 0.345 / 0.583 / 0.350%, -29.17 / -25.13 / -32.56 dBc and 2.140 / 2.481 / 1.731 us without the gain. With attempt 9 below, these are the first converters and logic on which the model meets lms, spur and switch at every corner. It stands on a netlist edited by hand, with no wiring on the new bias lines, and the routed logic still misses setup with the gain in the tap offset's adder (attempt 8 of the flow's setup record), so it is not applied; the converter's redesign draws it and puts the gain in a pipeline stage of its own.

Result, attempt 9 as drawn (spans 1.00 to 1.40 in the held-code fit): lms 0.715 / 0.368 / 0.356%, spur -35.94 / -34.44 / -35.75 dBc, switch 2.110 / 2.481 / 1.731 us, every row met at every corner, against 0.784 / 0.371 / 1.140%, -24.95 / -32.03 / -23.08 dBc and 2.140 / 2.481 / 1.731 us without the gain. This is a drawn converter, extracted from its layout; with the gain in a pipeline stage of its own it is the combination named for the converter's redesign in "Steady edges of the drawn DTC".

Result, the converter in the project (spans 0.86 to 1.09): lms 0.251 / 0.741 / 0.252%, spur -31.18 / -23.91 / -36.61 dBc, switch 2.121 / 2.481 / 1.740 us, against 0.327 / 0.693 / 0.252%, -31.59 / -23.81 / -36.14 dBc and 2.130 / 2.481 / 1.730 us without it: where the span is under one the gain has nothing to take.

These two were started beside the CI run, stopped to leave the machine to it, and run again after it on an idle machine.

Attempt 8
---------

Change: the combination named at the end of attempt 7 and in "Steady edges of the drawn DTC", built in the project. The converter of attempt 9 of that record is drawn in ``circuits/dtc.spice`` and ``layout/dtc.py``. The fine-span gain of attempt 6 scales the fine position in a pipeline stage of its own: the code is formed over four fb periods (product rows, their sum, the tap offset, then the scaled code in a register that drives the code port), with the accumulator's copy three periods ahead and a point switch served over three fb edges (``doc/registers.rst``, "DTC code" and "Fine-span gain"). The loop bench presets the loop logic's fine gain from codes 0, 240 and 255 of the DTC at the corner and passes it to the model's step run; the model's spur runs start it from the fitted curve, and its LMS, switch and relock runs from 200, as the product does. The RTL testbenches' fine-gain checks were rewritten for this estimator (``doc/failures.rst``).

Run: ``signoff sim signoff/veera.toml BENCH --corner C`` of the model, loop, flow and logic benches on the working tree, one run a bench and corner, several side by side on 8 cores. Figures are tt / slow / fast.

Result:

* Model (extracted converter, held-code fit): lms 0.604 / 0.371 / 0.362%, spur -35.94 / -34.44 / -35.15 dBc, switch 2.140 / 2.501 / 1.761 us, phase margin 58.71 / 59.98 / 58.82 deg; against 0.327 / 0.693 / 0.252%, -31.59 / -23.81 / -36.14 dBc and 2.130 / 2.481 / 1.730 us on the converter before it (clean-clone CI run of 7d6b8a6). Every row is met at every corner.
* Loop bench: lock_freq -38.36 / -7.09 / -55.89 ppm, lock_phase 40.79 / 61.38 / 31.54 ps, agreement 15.45 / 18.97 / 10.34%, no count error and the right correction sign at every corner; against -40.52 / -4.79 / -23.19 ppm, 36.84 / 81.77 / 27.71 ps and 15.23 / 17.16 / 10.40%.
* Logic flow: setup +0.2231 ns at slow, hold +0.0482 ns at fast, no violation (flow setup record, attempt 9).
* Logic bench on the model parameters of this converter: no failed check at any corner, against 2 before.

Kept: the missed rows (spur, logic_bench) are met at every corner and no met row passes its limit. lms and agreement moved up and lock_freq at fast moved from -23.19 to -55.89 ppm, all within their limits. With the core's reset through one more flop, the agreement at slow read 20.15% (``doc/failures.rst``); the first stage now takes the core's reset as it is.

