Loop logic and registers
========================

The loop logic (``rtl/veera_logic.sv``) starts the IP, finds the oscillator band, closes the loop, and then holds it in lock, in standby or on the way between two stored operating points. It runs on two clocks. clk_ref is ref_buf from the always-on reference buffer and never stops. clk_fb is the divider output, which stops whenever the divider is held in reset or the oscillator is powered down. The register port, the operating-point table, the sequencer, the band search, the standby controller and the lock detector run on clk_ref. The accumulator, the DTC code, the LMS, the coarse-tap table and the charge-pump offset loop run on clk_fb.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - ref_buf of the IP
   * - clk_fb
     - in
     - fb of the IP
   * - rst_n
     - in
     - asynchronous reset, active low, released synchronously in each clock domain
   * - sign, window
     - in
     - bang-bang sampler outputs of the IP
   * - addr[5:0], wdata[31:0], we
     - in
     - register port, sampled on clk_ref
   * - rdata[31:0]
     - out
     - read data, registered, for the address of the previous clk_ref cycle
   * - en, guard_en, hold, vmid_en, mmd_rst
     - out
     - enables and switches of the IP, each driven from a clk_ref flop
   * - band[4:0], code[7:0], mod[3:0], trim[4:0]
     - out
     - oscillator band, DTC code, divider modulus and charge-pump trim
   * - lock, freq_lock
     - out
     - phase lock and frequency lock from the lock detector
   * - cal_done, cal_fail
     - out
     - the last start ended with the loop closed, or with a band search that failed
   * - in_standby
     - out
     - the IP is powered down with its codes held
   * - busy
     - out
     - a start, a band search or a switch is in progress

The analog outputs keep exactly the names of the ports of the ``veera`` subcircuit in ``circuits/veera.spice``.

Registers
---------

Addresses are word addresses. Entry i of the operating-point table (i = 0 to 3) sits at 0x10 + 4i.

.. list-table::
   :header-rows: 1
   :widths: 10 12 8 8 10 52

   * - Address
     - Field
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x00 CONTROL
     - lms_enable
     - 0
     - rw
     - 1
     - lets the LMS trim the DTC gain while the loop is in frequency lock
   * -
     - offset_enable
     - 1
     - rw
     - 1
     - lets the offset loop set the charge-pump trim while the loop is in frequency lock
   * -
     - standby
     - 2
     - rw
     - 0
     - 1 puts the running loop into standby, 0 wakes it
   * -
     - point
     - 5:4
     - rw
     - 0
     - target operating point for the next start or switch
   * -
     - trim
     - 12:8
     - rw
     - 16
     - charge-pump trim preset, taken at the next start
   * - 0x01 COMMAND
     - start
     - 0
     - w
     - 0
     - powers up, searches the bands and closes the loop on the target point
   * -
     - switch
     - 1
     - w
     - 0
     - switches the running loop to the target point
   * -
     - stop
     - 2
     - w
     - 0
     - powers the IP down and clears cal_done and cal_fail
   * -
     - clear
     - 3
     - w
     - 0
     - clears lock_lost and switch_error
   * -
     - clear taps
     - 4
     - w
     - 0
     - sets every entry of the coarse-tap table to zero, and the fine-span gain to its preset of 200
   * - 0x02 STATUS
     - lock, freq_lock
     - 0, 1
     - r
     - 0
     - lock detector outputs
   * -
     - cal_done, cal_fail
     - 2, 3
     - r
     - 0
     - result of the last start
   * -
     - in_standby, busy
     - 4, 5
     - r
     - 0
     - as the output ports
   * -
     - lock_lost
     - 6
     - r
     - 0
     - lock fell while the loop ran (sticky)
   * -
     - switch_error
     - 7
     - r
     - 0
     - a switch was asked for a point with no band, or its handshake timed out (sticky)
   * -
     - active point
     - 9:8
     - r
     - 0
     - operating point the loop runs on
   * -
     - failed point
     - 11:10
     - r
     - 0
     - entry whose band search failed
   * -
     - state
     - 15:12
     - r
     - 0
     - sequencer state (0 off, 1 bias, 2 to 4 search, 5 and 6 loop close, 7 run, 8 switch, 9 standby)
   * -
     - band
     - 20:16
     - r
     - 0
     - band on the band outputs
   * - 0x03 SEARCH
     - band
     - 4:0
     - r
     - 16
     - band found by the last search
   * -
     - error
     - 31:8
     - r
     - 0
     - signed error of that band, 256 (count x modulus - 256 N)
   * - 0x04 TAPS
     - tap
     - 3:0
     - rw
     - 0
     - coarse tap whose entry is read
   * -
     - offset
     - 31:8
     - r
     - 0
     - signed entry of that tap, in eighths of a code. Read it with lms_enable cleared, because the entry is taken from clk_fb flops without a synchroniser.
   * - 0x05 FINE
     - fine gain
     - 8:0
     - r
     - 200
     - fine-span gain in 1/256 (128 to 256), by which the fine position of every code is scaled. Read it with lms_enable cleared, as TAPS.
   * - 0x10 + 4i FREQ
     - frac
     - 15:0
     - rw
     - 0
     - fractional part of N, in 1/65536
   * -
     - n_int
     - 19:16
     - rw
     - 0
     - integer part of N
   * -
     - valid
     - 31
     - rw
     - 0
     - the entry is searched at every start. Writing FREQ clears the entry's calibrated and converged bits.
   * - 0x11 + 4i BAND
     - band
     - 4:0
     - rw
     - 0
     - oscillator band, written by the band search
   * -
     - calibrated
     - 8
     - rw
     - 0
     - the band is known, so the loop can switch to the entry
   * - 0x12 + 4i GAIN
     - gain
     - 15:0
     - rw
     - 0
     - DTC gain in 1/64 code per VCO period
   * -
     - converged
     - 16
     - rw
     - 0
     - the gain came from the LMS and is used as it is on a switch

Starting the loop
-----------------

Write each operating point you need into the table, with its valid bit set, and its DTC gain if you know it (64 times the VCO period over the DTC LSB). Set the target point in CONTROL and write start to COMMAND. A start is taken only in state 0, so write stop first to restart a running loop. The sequencer then:

1. powers up the IP with en, with the divider in reset, VCTRL forced to VMID through vmid_en and the filter's T-switch open through hold, and waits 32 reference cycles for the bias;
2. searches the band of every valid entry and of the target, and stores each band with its calibrated bit;
3. loads the target entry, holds the divider in reset for three cycles, and releases it on a reference edge as vmid_en and hold fall;
4. runs the loop and sets cal_done. lock follows once the window flag has read in-window for 32 reference cycles in a row.

The band search counts fb over 256 reference cycles with the divider at the rounded modulus of the entry (n_int + frac[15]) and compares count x modulus with 256 N, so a count resolves 0.4% of the frequency. It sets the five band bits from the top, keeping a bit while the trial band runs fast (band 0 is the fastest). It then counts the band it ended on and the next slower band, and keeps the nearer of the two. Each count is preceded by 16 settling cycles, so a search takes 7 x 272 reference cycles, about 19 us. Note that clk_fb can run at up to 270 MHz during a search (band 0 at modulus 4), above its 7.5 ns constraint. The clk_fb core is held in reset then, and only the short fb counters of the search and the lock detector toggle.

If the kept band misses the target frequency by more than 1/16 (6.25%), the target lies outside every band. The sequencer then sets cal_fail and the failed point, powers the IP down and returns to state 0. Nothing waits for a lock that cannot come.

DTC code
--------

At every fb edge the clk_fb core registers the code for the next reference edge: round(gain x r / 2^22) in eighths of a code, corrected by the coarse-tap table, with its low seven bits (the fine position) scaled by the fine-span gain, and clamped to 0 to 255. r is the bitwise complement of the accumulator after that edge, and gain is the LMS gain three edges before it.

The code is formed over four fb periods, because one 16 x 16 product with its rounding, the table's offset and the fine scaling do not fit together in the 7.5 ns period at the slow corner:

1. Three periods ahead, the first stage registers r times each byte of the gain, each product kept as a sum row and a carry row. The accumulator keeps a copy of acc three periods ahead for this, stepped by the fraction that acc takes three edges later.
2. Two periods ahead, the second stage sums the rows and rounds them to eighths of a code. The LMS moves the gain by at most one LSB at an edge, so the first stage takes the gain without that step, and the second adds or subtracts r once as it sums the rows.
3. One period ahead, the third stage registers the code after the offset: the entry of the coarse tap that the uncorrected code falls in (its bits 7 to 4) is added, with the tap of the sum chosen from its three possible values by the low bits' carry, and the register keeps the tap, the fine position (low four code bits and three eighths) and whether the code clamps. The table is indexed by the uncorrected code, so a corrected code can cross into the next tap without a loop through the table. A product past 255 gives 255 whatever its tap.
4. At the edge, the fourth stage registers the code itself: the fine position times the fine-span gain (1/256 units, 128 to 256), rounded down to the four fine bits, with the clamp. The code port leaves a flop, long before the DTC's code latch closes.

The gain of a code is thus two LMS steps older than the gain at the edge; a step is one part in about 4,000 to 6,000 of the gain, and the LMS dithers by a few steps about its mean.

A point switch is served over three fb edges. At the first, the accumulator's copy and the first stage take the new point's fraction, the LMS takes its gain preset and the old gain is kept for the operating-point table; at the third the rest of the core loads the point and acknowledges. The copy, three periods ahead, takes the new fraction at all three edges, and acc takes it from the edge after the third, so every code is the exact product of its own residue, including the first code of the new point, which the first stage forms at the first edge with the new gain preset.

The first stage and the accumulator's copy leave reset with the core's own reset, and the second, third and rest of the core one, two and three fb edges later, at the three flops of its reset line, so that the fourth stage holds the first period's code at the first edge after that. The sequencer releases the core's reset while it holds the divider in reset, so clk_fb is stopped at the release and the first stage needs no flop of its own; the loop-logic top used by the co-simulation and the model (``rtl/veera_loop_logic.sv``) asks the same of its reset, and its benches release it before the divider's first edge. Until the fourth stage holds a code, the divider takes the rounded modulus and the DTC the code of a full VCO period, for three fb periods. The staged frac and gain must be stable from the release. The sequencer stages them before it releases the core, and the loop-logic top takes its frac, gain preset and fine-span preset as static inputs.

Coarse-tap table
----------------

The DTC's sixteen coarse taps are not evenly spaced, and at the slow corner the sixteen fine codes span less than one coarse step, so the delay jumps at each coarse boundary. The coarse-tap table holds a signed offset for each tap, in eighths of a code from -8 to +7.875 codes, which is added to every code of that tap. An eighth is about 3 ps at the slow corner (LSB near 24 ps), fine against the errors of 20 to 50 ps at a boundary, and eight codes cover a boundary error several times over. Each entry keeps one bit below the eighth, so that the applied offset moves by an eighth every second step of the adaptation, which halves the dither of a settled entry.

The table adapts from the same sampled sign as the LMS, on the first three comparisons after the code crosses into a neighbouring tap. A sign that says refd led raises the entry of the tap entered and lowers the entry of the tap left by one step, and the opposite sign does the reverse. Later comparisons in the same tap are not used, because the loop takes up a step between taps within about ten reference cycles. A jump over several taps, at the residue's wrap or on a channel with only a few residues (450 MHz has two), is not used either, because that step belongs to the gain. The table's sum therefore stays at zero, so that its common part cannot drift against the loop's phase. Its first moment (the sum of tap times entry) looks to the loop like a gain error, so it is held within 4 eighths, and the LMS keeps the gain.

The table adapts only while the LMS runs, and only after a block of 1024 fb cycles in which the gain's net steps stayed under 64. A gain far from its value moves every step between taps too, and a table that followed it would take over part of the gain. The table is shared by every operating point, is not reloaded by a switch, and keeps its entries through standby, because its clk_fb flops simply stop with the clock. A stop resets it with the rest of the clk_fb core. Write clear taps to COMMAND to empty it, and read an entry through TAPS.

The table was measured on the model, not on transistors, with ``signoff sim signoff/veera.toml model --corner C`` at slow, tt and fast, once on the logic without the table (commit b79587c) and once with it. lms_error_pct is the worst gain error over the 16 LMS runs, each started 30% off, and spur_dbc the largest output spur over the 24 near-integer channels.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - slow
     - tt
     - fast
   * - lms_error_pct, without and with the table
     - 5.256, 5.256
     - 0.893, 0.893
     - 0.910, 0.910
   * - gain error at 797.3 MHz, worst of four runs (%)
     - +2.255, +0.952
     - +0.614, +0.074
     - +0.493, -0.088
   * - gain error at 597.3 MHz, worst of four runs (%)
     - +1.010, -0.225
     - +0.093, +0.045
     - +0.303, +0.026
   * - spur_dbc, without and with the table
     - -24.34, -24.34
     - -32.37, -32.41
     - -34.88, -36.29

The table brings the gain at 597.3 and 797.3 MHz within 1% at every corner, but the worst gain error is set at 450 MHz, whose two residues never cross between neighbouring taps. At slow the LMS stops there 5.256% high, because a gain step moves the codes of both residues across coarse boundaries and the delay step between them is not monotonic in the gain. The channels 1 MHz from an integer gain up to 3.7 dB at slow, 7 to 21 dB at tt and up to 10 dB at fast, where the code crosses taps often enough for the table to settle. The worst channels, 0.3 MHz from an integer, gain little, and no channel loses more than 1.9 dB (699.7 MHz at fast). At slow the sixteen fine codes span 0.87 of a coarse step, so the error grows along every tap and an offset added to the whole tap can only centre it. A run of the model bench's 700.3 MHz channel at slow, on a scratch copy of the logic whose table was loaded from the mean error of each tap in the fitted curve and held, gave -27.67 dBc, so about 3 dB is the most an offset table can recover there. Both rows stay missed at slow.

Fine-span gain
--------------

Sixteen fine codes of the DTC span one to 1.4 coarse steps over the corners, and a span over one puts a backward step at every coarse boundary, which the coarse-tap table can't close because it is the same at every boundary. The logic therefore scales the fine position of every code by a fine-span gain g (1/256 units, 128 to 256), so that the fine bits sent to the converter are the wanted position times g/256, and adapts g from the same sampled sign (``rtl/veera_fine_gain.sv``), with four bits below its LSB:

* On the first three comparisons after the code crosses into a neighbouring tap, the step at the boundary holds the tap's own offset, which the table takes, and the span's error, which is the same at every boundary. A span over one leaves the tap entered short on the way up and long on the way down, so g falls when the sign says so and rises on the opposite sign.
* Where the code jumps over two taps or more, the loop can't follow the converter's error, so the sign of a comparison in the outer quarters of a tap tells the span directly: a span that falls short leaves the high quarter short (refd leads). A code that returns every second cycle (a channel of two residues) is left to the gain LMS.

g starts at 200 after a reset or a clear taps command, adapts while the LMS runs, is shared by every operating point, is not reloaded by a switch and keeps its value through standby, as the table does. The loop bench, the model's spur runs and its phase-step run start the loop logic's g from the converter's own span (the loop bench from codes 0, 240 and 255 of the DTC at the corner, the model from its fitted curve); the model's LMS runs and the product's logic, which the model's switch and relock runs simulate, start from 200. Read it through FINE.

Switching operating points
--------------------------

Set the target point in CONTROL and write switch to COMMAND while the loop runs. The target entry must be calibrated, otherwise switch_error is set and nothing changes. The switch:

1. reads the running DTC gain from the clk_fb side and writes it back to the active entry, marked converged once the LMS has adapted on that entry for 16384 reference cycles;
2. takes the target entry's own gain if it is converged, and otherwise the running gain scaled by N_old/N_new (a 36-cycle division);
3. loads band, n_int, frac and gain at one fb edge, and leaves the filter where it was.

The lock detector restarts at the switch, so lock is earned again at the new point. The LMS and the offset loop pause until frequency lock returns. A handshake that sees no fb edge for 255 reference cycles ends the switch with switch_error.

Standby
-------

Set standby in CONTROL to enter standby, and clear it to wake. On entry the LMS and the offset loop are frozen and hold opens the filter's T-switch. Four cycles later en falls and mmd_rst rises, which stops clk_fb and powers down the oscillator, divider, DTC and charge-pump core. guard_en stays high, so the charge pump's guard buffer keeps driving the T-switch's middle node. The accumulator, the DTC code, the modulus, the band, the trim, the LMS state and the coarse-tap table stay in their clk_fb flops, because their clock has stopped.

On wake, en rises with the divider still in reset, and the IP gets 24 cycles (240 ns) to start, because the bias block restarts with en (150 ns in the model's typical fit). The divider is then released on a reference edge and hold falls two cycles later. Note that the DTC runs during those 24 cycles, so the detector holds up asserted from the last refd edge. A first fb edge ahead of the next refd edge would close that stale pulse and pair every later fb edge with the refd edge before its own, which is a cycle slip at once. The first divider period after every divider reset is therefore two VCO periods longer than the modulus, which puts the first fb edge just after the refd edge. The accumulator does not count those two periods, and the loop takes them out as a phase error of up to two VCO periods. The lock detector restarts at wake.

Loss of lock
------------

The lock detector drops lock after 4 out-of-window reference cycles within 32, or at once when the fb count over a 32-cycle block differs from 32 (a slip). A fall of lock while the loop runs sets lock_lost, which stays until you clear it. The loop keeps running, and lock returns by itself once the window flag settles.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Signal
     - Direction
     - Synchroniser
   * - rst_n
     - into both domains
     - asynchronous assertion, release through two flops in each domain
   * - clk_fb core reset
     - clk_ref to clk_fb
     - asynchronous assertion from a clk_ref flop, release through two clk_fb flops
   * - LMS and offset-loop enables
     - clk_ref to clk_fb
     - two flops
   * - switch request (toggle)
     - clk_ref to clk_fb
     - two flops. Band, n_int, frac and gain are held from the toggle until the acknowledge returns.
   * - switch acknowledge (toggle)
     - clk_fb to clk_ref
     - two flops. The gain snapshot is read only after the acknowledge, while it is held.
   * - staged band, n_int, frac, gain and trim
     - clk_ref to clk_fb
     - changed only while the clk_fb core is in reset or inside a request
   * - coarse-tap table clear (toggle)
     - clk_ref to clk_fb
     - two flops
   * - coarse-tap table entry for TAPS
     - clk_fb to clk_ref
     - none. Read it with the LMS off.
   * - fb counts for the band search and the lock detector
     - clk_fb to clk_ref
     - Gray code through two flops
   * - mmd_rst into the first-period stretch
     - clk_ref to clk_fb
     - asynchronous set while clk_fb is stopped, cleared by the first fb edge
   * - sign
     - IP to clk_fb
     - one flop before it fans out
   * - window
     - IP to clk_ref
     - one flop, then a 32-cycle count

Verification
------------

The logic bench (``tests/rtl/tb_logic.sv``) closes the loops of the logic around the real-number model of the IP (``model/veera_model.sv``) in Verilator. The reset test (``tests/rtl/tb_reset_logic.sv``) runs in Icarus. Both run as the sign-off bench ``logic`` (``benches/veera_logic.py``). It builds the logic bench once and runs it on the model fitted at each of the three corners (``tests/cases/model_tt.params``, ``model_slow.params`` and ``model_fast.params``, written by ``make model-params``). It prints ``failures_tt``, ``failures_slow`` and ``failures_fast``, the failed checks on each fit, ``failures``, their sum, and ``unknown_outputs``, the largest count of output bits still X or Z after reset. Every case is bounded by reference cycles, and the bench stops itself after 80000 cycles. Every cold start also checks that VCTRL after lock lies within 0.30 to 0.84 V, the span over which the oscillator and pump were measured.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Checks
   * - cold start at 797.3 MHz
     - calibration done with VCTRL at VMID and the filter isolated throughout, the nearer of the neighbouring bands kept (from the model's frequency at VMID in each band the search visits), lock within 3000 cycles, frequency within 100 ppm over 2000 fb periods, filter released
   * - slip
     - one fb pulse is removed on its way to the logic: lock falls within 64 cycles, lock_lost is set, lock returns
   * - standby and wake
     - accumulator carried on from the run, LMS gain, trim and band kept, en low, hold high, guard_en high and the divider in reset for 300 cycles with no fb edge and every clk_fb register unchanged (the coarse-tap table included), the accumulator continuing from its held value, the first phase error on the filter within 2.5 ns, lock within 300 cycles (3 us) and frequency within 100 ppm
   * - cold start at 437.0 MHz
     - as at 797.3 MHz, with 797.3 MHz stored and searched beside it
   * - switch from 437.0 to 797.3 MHz
     - lock restarted, band, modulus, fraction and gain loaded at the same fb edge, gain seeded by N_old/N_new within 2, filter not forced, lock within 500 cycles (5 us), no cycle slip (fb and reference counts keep their difference), frequency within 100 ppm
   * - switch back to 437.0 MHz
     - the 437.0 MHz entry's gain is marked converged first: active point 0, the stored gain loaded as it is, lock within 500 cycles, no cycle slip, frequency within 100 ppm
   * - target of 1500 MHz
     - cal_fail, state 0 with the IP off and not busy, the failed point reported, no fb edge afterwards
   * - cold starts at 400.0 and 800.0 MHz
     - as at 797.3 MHz, at both ends of the output range
   * - largest band step inside 400 to 800 MHz
     - cold starts 0.4% above the slower band, at the geometric middle, and 0.4% below the faster band, each keeping the nearer band and locking within 100 ppm (design review, finding C1)
   * - target 8% above band 0 at VMID
     - cal_fail, as for 1500 MHz

Results
-------

The figures below come from the model, not from transistors. They were printed by one run of ``signoff sim signoff/veera.toml logic --corner tt``, which runs the bench on the model fitted at tt, slow and fast. That run gave ``failures_tt = 0``, ``failures_slow = 0`` and ``failures_fast = 0`` of 93 checks each, and ``unknown_outputs = 0``, in 44 s of CPU time, most of it Verilator's build. Frequency errors are in ppm, and lock times in reference cycles after the loop closed.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Case
     - tt
     - slow
     - fast
   * - cold start at 797.3 MHz
     - band 4, 79 cycles, -4.5
     - band 0, 94 cycles, -10.2, VCTRL 0.602 V
     - band 9, 47 cycles, +3.5
   * - slip
     - relock after 30 cycles
     - 30 cycles
     - 30 cycles
   * - standby and wake
     - first error 1.504 ns, 42 cycles, +7.6
     - 1.308 ns, 42 cycles, +11.6
     - 1.560 ns, 53 cycles, +5.2
   * - cold start at 437.0 MHz
     - band 18, 70 cycles, -5.3
     - band 10, 64 cycles, -13.3
     - band 29, 102 cycles, +4.6
   * - switch to 797.3 MHz
     - gain seeded 6152 (6152.4 by N_old/N_new), 61 cycles, +1.0
     - 5495 (5495.2), 86 cycles, -1.2
     - 6840 (6840.3), 47 cycles, +4.2
   * - switch back to 437.0 MHz
     - 11225 loaded, 60 cycles, +1.3
     - 10026, 93 cycles, -6.7
     - 12480, 60 cycles, +5.5
   * - target of 1500 MHz
     - cal_fail, IP off
     - cal_fail, IP off
     - cal_fail, IP off
   * - cold start at 400.0 MHz
     - band 20, 91 cycles, +6.7
     - band 12, 43 cycles, -4.3
     - band 31, 78 cycles, +3.5
   * - cold start at 800.0 MHz
     - band 4, 85 cycles, -5.9
     - band 0, 101 cycles, -8.2, VCTRL 0.617 V
     - band 9, 48 cycles, +0.8
   * - largest band step
     - bands 7 and 8, 5.78%
     - bands 0 and 1, 7.39%
     - bands 11 and 12, 4.40%
   * - 0.4% above the slower band
     - band 8 kept, +19.7
     - band 1 kept at 724.22 MHz, 43 cycles, +20.6
     - band 12 kept, -48.5
   * - geometric middle
     - band 8, -19.6
     - band 1, 71 cycles, -26.0
     - band 12, -18.3
   * - 0.4% below the faster band
     - band 7, +19.9
     - band 0, 72 cycles, -54.4
     - band 11, -2.9
   * - 8% above band 0 at VMID
     - 1085.77 MHz, cal_fail
     - 836.61 MHz, cal_fail
     - 1393.84 MHz, cal_fail

The planted fault ``tests/faults/logic_band_search_neighbour.patch`` leaves out the count of the slower neighbour. With it the bench gave ``failures = 15`` (4 at tt, 8 at slow, 3 at fast): at slow the 724.22 MHz target kept band 0 at +6.96% and calibration failed.
