Loop bring-up
=============

The loop was first closed with every block but the filter replaced by its behavioural stand-in (``model/spice/standins.spice``), and the blocks were then put back as transistors a few at a time, so that a failure pointed at the block just swapped in. Each step below is one run of ``benches/veera_bench.py loop`` at the typical corner, from a 0.5 ns phase error at 797.3 MHz with the logic co-simulated. The figures are from the schematic, measured over the last 0.3 us of a 1.5 us run.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Transistor blocks
     - Stand-ins
     - Result
   * - lf
     - every other block
     - Locked. Lock flag at 1.2 us, phase error 19 ps, frequency error +50 ppm.
   * - lf, cp
     - bias, refbuf, dtc, pfd, bbpd, vco, mmd, obuf
     - Locked, phase error 24 ps, frequency error +101 ppm, but the phase error rang at about 4 MHz for 1 us. The stand-in pump settled smoothly, so the ringing was put down to the pump, whose replica loop slewed after each VCTRL step. The pump was fixed (see ``doc/failures.rst``).
   * - lf, cp, vco, bias
     - refbuf, dtc, pfd, bbpd, mmd, obuf
     - Locked with the same ringing (first-cut pump). Lock flag at 1.32 us, phase error 37 ps, frequency error -11 ppm.
   * - lf, cp, vco, bias, pfd, bbpd
     - refbuf, dtc, mmd, obuf
     - Not finished: the run passed its 40-minute limit. This showed that the loop's CPU time, not its function, bounds what CI can run.
   * - every block but vco and mmd
     - vco, mmd (fitted at the corner)
     - The settling run of the loop bench at tt by signoff sim: -10.89 ppm, lock flag 1, worst phase error over the last ten cycles 102.47 ps, from a mean of 69 ps and a 60 ps sawtooth every 6.2 cycles.
   * - every block but vco and mmd, with the sampler's buffered window delay and the skewed up split of the PFD
     - vco, mmd (fitted at the corner)
     - At tt 37.18 ps and -23.38 ppm; at slow, once the preset's DTC gain was taken on the bias block, 34.54 ps and -88.59 ppm (``doc/attempts/lock_typical_phase.rst``).
   * - every block but vco and mmd
     - vco and mmd as one phase-domain stand-in (fitted at the corner)
     - The settling run of the loop bench, 1.2 us, by signoff sim: -34.41 ppm, 27.96 ps and lock flag 1 at tt; -120.93 ppm, 18.92 ps and lock flag 1 at slow; -26.34 ppm, 19.61 ps and lock flag 1 at fast. At slow the phase error was still drifting by about +40 ps over the last 0.5 us, so the frequency row missed there. The transistor cycles in the same runs held every modulus and corrected with the right sign at all three corners.
   * - every block
     - none
     - The transistor cycles of the loop bench, in CI, from a 0.20 ns start at tt, slow and fast: every one of 14 fb periods held exactly the modulus that the logic gave it (7 or 8), no cycle slipped, and the filter's integrating node rose by 3.6 mV (tt), 4.2 mV (slow) and 2.1 mV (fast) against a positive error sum, which is the sign that cancels it.
   * - every block
     - none
     - The whole transistor loop for 0.3 us at tt, outside CI: from 0.60 ns the phase error fell to within 20 ps in 29 reference cycles. clk_out stayed high throughout, which is the output buffer's start-up fault in ``doc/failures.rst``.

The first runs started with phase errors of 3 to 5 ns instead of 0.5 ns. Both causes are in ``doc/failures.rst``: the stand-in oscillator took 20 to 36 ns to reach full swing, and the logic ran one short period while its reset was released. With both fixed, the all-stand-in loop (stand-in pump) starts at 0.49 to 0.68 ns, undershoots to -0.11 ns, sets its lock flag at 409 ns, and measures -43 ppm between 0.7 and 1.2 us and -15 ppm between 1.0 and 1.5 us. The settling run therefore lasted 1.2 us, with its frequency measured over the last 0.5 us.

The stand-in DTC and divider are XSPICE and B-source models rather than Verilog, because ngspice 45 does not survive a second d_cosim instance in one run.

Phase-domain oscillator and divider
-----------------------------------

The first settling run used a stand-in ring at 797.3 MHz and a stand-in divider that counted its edges, and that 800 MHz node, with the idle output buffer it drove, set the time step. The settling run now has one stand-in for both blocks, ``vco_mmd_standin``. It integrates the ring's phase in cycles from VCTRL, along the same line through the preset band's measured point and slope, and raises fb for two ring cycles each time the phase reaches a threshold. The threshold is the sum of the moduli that the logic gave. The next modulus is taken three and a half ring cycles into each fb period, where the real divider has taken the value that the logic set at that fb edge. ckv is held low, so the output buffer stays idle and no node toggles faster than the reference.

The thresholds are held on capacitors that settle through 50 ps time constants, and only their rounded values are compared with the phase. A settling error therefore never moves an fb edge, and the phase itself is never reset. The bench takes the frequency error from the integrated phase, as its mean frequency over the last 0.5 us, and its log says so.

The settling run still lasts 1.2 us. In the run at tt the phase error crept from -70 ps at 0.3 us to +30 ps at 1.2 us, a slow tail that fits the filter zero near 0.5 MHz, so a mean frequency taken over an earlier window misses the 100 ppm row: -150.6 ppm over 0.3 to 0.8 us, -129.8 ppm over 0.4 to 0.9 us, -70.8 ppm over 0.5 to 1.0 us and -36.2 ppm over 0.7 to 1.2 us (hand run of the settling run at tt, schematic with the phase-domain stand-in).

At slow the 1.2 us run still missed: the phase error drifted by about +40 ps over its last 0.5 us, and the mean frequency over 0.7 to 1.2 us was -120.93 ppm. The slow corner's preset band (band 0) has a KVCO of 164 MHz/V against 252 MHz/V at tt, so its loop is about two thirds as fast. The settling run now lasts 1.2 us at a KVCO of 250 MHz/V or more and is stretched by 250 MHz/V over the KVCO below that, and its largest step is 90 ps, with which the tt run no longer stops. In ``signoff sim signoff/veera.toml loop --corner tt,slow,fast`` (schematic with the phase-domain stand-in) it gave -32.64 ppm and 31.17 ps at tt, -0.09 ppm and 47.82 ps at slow (1.83 us) and -27.77 ppm and 18.17 ps at fast, with the lock flag set at every corner (``doc/attempts/lock_freq.rst``).

CPU time
--------

The whole loop on transistors (about 1,560 PSP devices with the first-cut blocks and the bench's own cells) took 214 s of transient analysis for its first 40 ns at the typical corner, about 4 Newton iterations a time point at 17 ps a time point, with five other simulations sharing the machine. That is about 3.7 hours for the 2.5 us run, so the whole transistor loop is far beyond 30 minutes a corner, and the loop rows take the specification's two-run form: a settling run with the behavioural oscillator and divider fitted to the oscillator bench at the same corner, and ten reference cycles on transistors alone, started in lock. The sampler, the reference buffer and the DTC were then redrawn with fewer transistors (288 to 98, 52 to 12 and 582 to 222), which cut the settling run's device count to about 550 blocks' transistors.

With the phase-domain stand-in the settling run took 1067 s for its 1.2 us at tt in ``signoff sim``, against about an hour with the 800 MHz stand-in. The time step is now set by the transistor blocks. Over an 80 ns window at tt, 3772 time points took 14629 Newton iterations, 28% of the time points were rejected, and 87% of the time went into loading the devices. The time points crowd into the 5 to 6 ns of each reference cycle in which the reference buffer, the DTC chain, the PFD and the pump switch, and the step reaches its 100 ps limit only in the rest. These settings were tried on that window and not kept:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Result
   * - trtol=20
     - The same time points and edges as the default.
   * - reltol=3e-3
     - 33% fewer iterations, but phase errors moved by up to 10 ps.
   * - 50 ps largest step instead of 100 ps
     - 7% more time points, edges within 4 ps.
   * - smooth gates in the stand-in instead of hard thresholds
     - The same number of rejected time points.

