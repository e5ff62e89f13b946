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
   * - every block
     - none
     - The transistor cycles of the loop bench, in CI, from a 0.20 ns start at tt, slow and fast: every one of 14 fb periods held exactly the modulus that the logic gave it (7 or 8), no cycle slipped, and the filter's integrating node rose by 3.6 mV (tt), 4.2 mV (slow) and 2.1 mV (fast) against a positive error sum, which is the sign that cancels it.
   * - every block
     - none
     - The whole transistor loop for 0.3 us at tt, outside CI: from 0.60 ns the phase error fell to within 20 ps in 29 reference cycles. clk_out stayed high throughout, which is the output buffer's start-up fault in ``doc/failures.rst``.

The first runs started with phase errors of 3 to 5 ns instead of 0.5 ns. Both causes are in ``doc/failures.rst``: the stand-in oscillator took 20 to 36 ns to reach full swing, and the logic ran one short period while its reset was released. With both fixed, the all-stand-in loop (stand-in pump) starts at 0.49 to 0.68 ns, undershoots to -0.11 ns, sets its lock flag at 409 ns, and measures -43 ppm between 0.7 and 1.2 us and -15 ppm between 1.0 and 1.5 us. The settling run therefore lasts 1.2 us and its frequency is measured over the last 0.5 us.

The stand-in DTC and divider are XSPICE and B-source models rather than Verilog, because ngspice 45 does not survive a second d_cosim instance in one run.

CPU time
--------

The whole loop on transistors (about 1,560 PSP devices with the first-cut blocks and the bench's own cells) took 214 s of transient analysis for its first 40 ns at the typical corner, about 4 Newton iterations a time point at 17 ps a time point, with five other simulations sharing the machine. That is about 3.7 hours for the 2.5 us run, so the whole transistor loop is far beyond 30 minutes a corner, and the loop rows take the specification's two-run form: a settling run with the behavioural oscillator and divider fitted to the oscillator bench at the same corner, and ten reference cycles on transistors alone, started in lock. The sampler, the reference buffer and the DTC were then redrawn with fewer transistors (288 to 98, 52 to 12 and 582 to 222), which cut the settling run's device count to about 550 blocks' transistors.
