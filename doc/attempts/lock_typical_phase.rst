lock_typical_phase and lock_phase
=================================

Largest phase error at the PFD over the last ten reference cycles of the loop bench's settling run, at most 100 ps. All figures are from the schematic, in the settling run of the loop bench (behavioural oscillator and divider fitted at the corner, every other block on transistors, logic co-simulated).

Attempt 1
---------

Run: ``signoff sim signoff/veera.toml loop --corner tt``, blocks of the first cut.

Result: 102.47 ps at tt, missed. The phase error held a mean of 69 ps with a sawtooth of about 60 ps peak to peak every 6.2 cycles.

Analysis, from block runs at tt: the sawtooth came from the DTC, whose clk_ref to refd delay grew by 17 ps a code inside each 16-code group in the loop against 13 ps in its own bench, because the sampler's window delay loaded refd with 2.4 kOhm into 80 fF. The mean came from the pump: at zero phase error the up switch conducted 50 ps less of each pulse than the down switch, -1.36 fC a cycle, a static offset of 27 ps.

Attempt 2
---------

Change: the window delay gets an input buffer, and the PFD's up split is skewed (``doc/failures.rst``).

Run: ``signoff sim signoff/veera.toml loop`` at all three corners at once.

Result: 41.16 ps at tt (met), -18.62 ppm. At slow 117.88 ps and -113.38 ppm, missed: the phase error ramped between the accumulator's wraps, a DTC gain error of about 10%. Its cause: the preset took the DTC gain with an ideal 10 uA sink, while the loop's DTC runs on the bias block's k*VDD/R current, which is 10% lower at slow. Fast was stopped before its end for the next attempt.

Attempt 3
---------

Change: ``benches/dtc_sweep.sp``, from which the preset takes the DTC gain, runs the DTC on the bias block.

Run: ``signoff sim signoff/veera.toml loop`` at all three corners at once.

Result: 37.18 ps, -23.38 ppm and lock flag 1 at tt; 34.54 ps, -88.59 ppm and lock flag 1 at slow; 23.04 ps, -24.87 ppm and lock flag 1 at fast. lock_typical_phase and lock_phase are met at every corner. Over the last ten cycles at tt the phase error lies between 8.4 and 37.2 ps.
