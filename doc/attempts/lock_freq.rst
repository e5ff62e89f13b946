lock_freq
=========

Output frequency error at 797.3 MHz after settling, at most 100 ppm at every corner. The figure comes from the loop bench's settling run (schematic, behavioural oscillator and divider fitted at the corner, every other block on transistors, logic co-simulated), as the mean frequency over the last 0.5 us of the run.

Attempt 1
---------

Run: ``signoff sim signoff/veera.toml loop`` at all three corners, with the first stand-in, whose oscillator toggled ckv at 797.3 MHz. Length 1.2 us.

Result: -23.38 ppm at tt and -24.87 ppm at fast, met. -88.59 ppm at slow, met with a small margin.

Attempt 2
---------

Change: the phase-domain stand-in of oscillator and divider, which has no 800 MHz node. Length 1.2 us.

Run: the clean-clone CI run of that change.

Result: -120.81 ppm at slow, missed, with -25.34 ppm at fast. The phase error at slow was still rising by about 50 ps over the last 0.5 us. Its first zero crossing came at 250 ns, against 160 ns at tt and 110 ns at fast. The slow corner's preset band (band 0, the fastest) has a KVCO of 164 MHz/V against 252 MHz/V at tt and 309 MHz/V at fast, so its loop is about two thirds as fast. A 1.6 us run at slow gave -43.22 ppm.

Attempt 3
---------

Change: the settling run lasts 1.2 us at a KVCO of 250 MHz/V or more and is stretched by 250 MHz/V over the preset's KVCO below that, rounded up to 10 ns (1.83 us at slow). Its largest step is 90 ps.

Run: the settling decks of the clean-clone CI run, at 90 ps and with the new length, run on their own with ngspice.

Result: -32.64 ppm (tt), -0.09 ppm (slow, 1.83 us) and -27.77 ppm (fast). Met at every corner. The worst phase errors over the last ten cycles were 31.17, 47.82 and 18.17 ps, with the lock flag set at every corner.
