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
   * - Each up pulse delivers 1.9 fC less than I*t, and 2.7 fC with both pulses on.
     - Switch charge and the skew of the bench's up and upb drivers (the DC match is within 0.1%).
     - Open. The offset loop's trim covers about 1 fC at the real overlap, so part of it stays as a static phase offset of the lock point.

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
   * - The loop bench refused its waveform file.
     - ngspice wrote two rows with the same time at an event breakpoint, and the reader required time to increase.
     - The reader refuses only time that runs backwards.
