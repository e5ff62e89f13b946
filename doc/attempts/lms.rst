lms
===

Worst DTC gain error after 30,000 reference cycles of the LMS, at most 1% at tt, slow and fast. The model bench runs 437.0, 450.0, 597.3 and 797.3 MHz from a gain 30% high and 30% low, with the trim 8 steps either side of balance, and compares the mean gain of the last 1000 cycles with the reference gain. Every figure below is from the model fitted to the schematic blocks at its corner. Before these attempts the row read 0.890% at tt, 1.138% at slow and 236% at fast.

Attempt 1
---------

Change: the gain has a ceiling of 16352 (255.5 codes), the largest gain whose code for the top residue (65535) still rounds to 255. Above the ceiling every update steps the gain down, whatever the sign, and at the ceiling an increase is refused. Below it the LMS is unchanged, so the 797.3 MHz channel, whose gain stays under 165 codes at every corner, behaves as before.

The ceiling replaces two other remedies, because neither holds at 450.0 MHz. With N = 4.5 the codes are g and g/2 for a gain of g codes. Once the first clamps at 255, the step between the two codes is 255 - g/2, so a larger gain gives a smaller step and the sampler asks for still more gain. Skipping the update on a clamped cycle leaves the cycle of the small residue, which asks for more gain too. Refusing only increases while clamped stops the gain at its preset, since no update asks for less.

Run: ``signoff sim signoff/veera.toml model --corner C --samples 0 -j 1`` at fast, slow and tt, one corner at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - lms_error_pct
     - Worst case
     - Model bench CPU time
   * - fast
     - 1.233
     - 450.0 MHz from +30%, 225.50 codes against 222.75
     - 175 s
   * - slow
     - 1.138
     - 450.0 MHz from -30%, 128.52 codes against 130.00
     - 179 s
   * - tt
     - 0.890
     - 450.0 MHz from +30%, 171.52 codes against 170.00
     - 246 s

Result: the clamp no longer runs away. At fast the gain comes down from 289.6 codes to the ceiling and then to 225.50 codes, with lock held, and 437.0 MHz from +30% (299.7 codes at the start) ends at -0.017%. Every channel other than 450.0 MHz ends within 0.36% at every corner. The row is met at tt only. Spur, phase margin and switch rows in the same runs were met at all three corners.

Analysis of 450.0 MHz. The residues are 65535 and 32767. The low pass runs in 19 bits, where the samples are 524280 and 262136. Because the comparison uses the low pass from before the present sample, it alternates between 384465 and 401941, and the two differences are +139815 and -139805 against a threshold of 131072 (0.267 against 1/4). Every cycle is therefore an update, and the stall at the threshold does not occur. The gain reaches its final value within 9000 cycles and then stays there.

The real cause is in the codes. The two codes are rounded separately, so as the gain rises by single LSBs the step between them goes 64, 65, 64, 65, 66 and so on, with a period of two codes. The sign-sign LMS stops at the first edge where the step goes from too short to too long, and this is not always the pair that the reference gain picks. The pairs at slow and fast are shown below (miss is the delay step less half a VCO period).

.. list-table:: Code pairs on 450.0 MHz
   :header-rows: 1

   * - Corner
     - Gain (codes)
     - Codes
     - Miss (ps)
   * - slow
     - 127.52 to 128.52
     - 128, 64
     - -14.61
   * - slow
     - 128.52 to 129.02
     - 129, 64
     - +3.27
   * - slow
     - 129.02 to 129.52
     - 129, 65
     - -14.61
   * - slow
     - 129.52 to 130.52 (reference)
     - 130, 65
     - +2.02
   * - fast
     - 222.52 to 223.02 (reference)
     - 223, 111
     - -0.05
   * - fast
     - 224.52 to 225.02
     - 225, 112
     - +6.87
   * - fast
     - 225.02 to 225.52
     - 225, 113
     - -2.89
   * - fast
     - 225.52 to 226.52
     - 226, 113
     - +6.57

At slow the gain from -30% stops at 128.52, between a pair 14.6 ps short and one 3.3 ps long. The reference pair is 2.0 ps long, so the residue that is left differs by about 1 ps, but the gain is 1.14% away. At fast from +30% the gain stops at 225.52. The testbench with an ideal DTC shows the same thing: from -30% the gain ends at 129 and 64 codes, which is the ideal step of 65 codes, at a gain 1.1% below the true one.

Attempt 2
---------

Change, in a scratch copy of ``rtl/veera_lms.sv``: after 63 updates in one direction the step becomes one code (64 LSB) until the direction reverses. Steps of whole codes keep the two rounding points in step, so the code step can only rise with the gain.

Run: the eight cases of 450.0 MHz at slow and fast on the fitted parameters of each corner, with the model bench's own build and run functions. You can repeat a case this way in about 5 s of CPU time, against 3 to 4 minutes for the whole model bench.

Result: slow -1.150% (from +30% with the trim low), fast +1.240% (from -30% and from +30% with the trim high). The coarse steps overshoot by a few codes, and the fine steps that follow stop at the same edges as before. This change was not kept.

Attempt 3
---------

Change, in a scratch copy of ``rtl/veera_dtc_code.sv`` with the LMS of attempt 1: the code carries its rounding remainder into the next cycle (first-order error feedback), so that the mean code follows the gain and residue linearly and the step between pairs is monotonic in the gain.

Run: as in attempt 2.

Result: slow -0.348% in all four cases. Fast +0.773% from -30% and +1.241% from +30%. At fast the mean delay step of the codes near 111 and 225 puts the LMS about 1% above the reference, whose pair (223 and 111) misses by 0.05 ps against 2.89 ps for the nearest other pair, because of the DTC's own DNL. This change lies outside the LMS and dithers the code by one LSB at 797.3 MHz too, so it was not kept.

Attempt 4
---------

This attempt was made on the converter of doc/attempts/dtc_range_drawn.rst, attempt 7, whose sixteen fine codes span one coarse step. On that converter the LMS of attempt 1 gives 0.932% at tt, 2.246% at slow and 1.281% at fast, again on 450.0 MHz alone. At slow from +30% the gain ends at 125.52 codes (codes 126 and 63), from -30% at 124.52 codes (codes 125 and 62), against a reference of 122.76 codes (codes 123 and 61). Each of these pairs is 62 or 63 codes apart, and their steps lie within 6 ps of half a period. On a channel with two residues the loop takes up any constant delay, so only the step between the two codes reaches the sampler, and every gain whose pair has the right step looks the same to it. The gain is therefore observable to about one code of the low residue, 1.6% at slow, and no sign-sign LMS that sees only the phase error can hold it to 1% on that channel.

Change, in a scratch copy of ``rtl/veera_dtc_code.sv``: first-order error feedback of the code's rounding remainder, as in attempt 3, on the new converter.

Run: ``signoff sim signoff/veera.toml model --corner slow`` from the scratch copy.

Result: 2.250% at slow, with the gain at 125.52 and 124.48 codes, as without the change. The error feedback moves its quantisation error to half the reference rate, which is exactly the rate at which the two residues alternate, so the code step that the sampler sees keeps its error. The other channels moved by at most 0.19 points (797.3 MHz: 0.421 to 0.565%), and the switch at slow rose from 3.051 us to 3.671 us. The change was not kept.

Attempt 5
---------

This attempt was made on the drawn converter as it now stands, whose sixteen fine codes span 0.87 of a coarse step at slow. On it the row read 5.256% at slow, 0.893% at tt and 0.910% at fast (``signoff sim signoff/veera.toml model --corner C`` on commit b79587c), again set at 450.0 MHz. At slow the gain from +30% stops at 95.52 codes (codes 95 and 48, the last code of tap 5 and the first of tap 3) against a reference of 90.75 codes (codes 91 and 45).

Change: the coarse-tap table of doc/registers.rst, which adds a signed offset in eighths of a code to every code of a coarse tap and adapts it where the code crosses into a neighbouring tap.

Run: the same command with the table, one corner at a time.

.. list-table::
   :header-rows: 1

   * - Channel, worst of four runs
     - slow
     - tt
     - fast
   * - 437.0 MHz, without and with the table
     - -0.034%, -0.034%
     - +0.082%, +0.082%
     - -0.077%, -0.077%
   * - 450.0 MHz
     - +5.256%, +5.256%
     - +0.893%, +0.893%
     - -0.910%, -0.910%
   * - 597.3 MHz
     - +1.010%, -0.225%
     - +0.093%, +0.045%
     - +0.303%, +0.026%
   * - 797.3 MHz
     - +2.255%, +0.952%
     - +0.614%, +0.074%
     - +0.493%, -0.088%

Result: the row is unchanged, because the two residues of 450.0 MHz lie three taps apart and the table never adapts there. It must not, since on two codes the table and the gain cannot be told apart. The two channels whose residues sweep through the taps end within 1% at every corner. Two other forms were tried in a scratch copy with the model bench's own build and run functions. With every comparison of a tap adapting its entry, the entries ran to the ends of their range within one spur run, because the loop takes up a step between taps within about ten cycles and the signs of the rest of the stay then pull the wrong way. With adaptation on crossings but no hold on the first moment, the table took over part of the gain, and 797.3 MHz at slow ended 5.3% high.

Best figures
------------

On the converter of attempt 7 the LMS of attempt 1 gives 0.932% at tt, 2.246% at slow and 1.281% at fast. Before that converter it gave 0.890%, 1.138% and 1.233%, with the DTC's DNL of one LSB at every coarse boundary, which attempt 7 of the range record removed because it stopped the switch row at slow.

With the coarse-tap table of attempt 5 on the present converter, the row reads 5.256% at slow, 0.893% at tt and 0.910% at fast, and every channel other than 450.0 MHz ends within 1%. The LMS of attempt 1 is kept. The remaining error at slow and fast is at 450.0 MHz alone, where only two codes are used and the LMS settles on a pair whose step is within a few picoseconds of the reference pair's but whose gain is more than 1% away from it.
