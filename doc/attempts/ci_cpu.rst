CI simulation time
==================

CI's simulation is held to 150 core-minutes, summed over every bench, corner, sample and fault rerun by the CPU table that ``.ci/run`` prints from each run's own ``cpu_s`` line.

Attempt 1
---------

Change: the settling run of the loop bench uses one phase-domain stand-in of oscillator and divider, which has no 800 MHz node.

Run: two clean-clone CI runs on this machine.

Result: 177 and 191 core-minutes, missed. The loop bench went from 75 to 90 core-minutes a corner to 25 to 30.

Attempt 2
---------

Change: the block benches and the model bench were cut where a shorter run gives the same figures. The buffer bench settles 50 and 60 cycles at 400 and 600 MHz (was 60 and 70), the band benches measure 6 cycles after 5 of settling (was 20 after 3), the DTC range bench reads codes 0 and 255 on two edges of one 18 ns run with the input stages of PFD and sampler as its load, the glitch bench takes a 20 ps step, the oscillator fit stops at its seventh edge, the PFD fit takes a 40 ps step and the model's two Verilator builds share one runtime. Every row's figure stayed within 0.1 points, 0.2% or 0.05 dB of its value before, at the corners run.

Run: ``signoff sim`` of each bench before and after, at the same time on a loaded machine.

Result: the block benches from 72.9 to about 51 core-minutes, the model and standby benches from 18.3 to 16.5. The same release also added the model's phase-step response to the loop bench (about 2 core-minutes a corner) and a 1.83 us settling run at slow, so the total stayed above 150 (see attempt 3 and the CPU table in the README).

Attempt 3
---------

Analysis: the settling run costs about 16 core-minutes a microsecond. A 60 ns run at tt took 2751 time points (1998 accepted, 753 rejected) and 10,738 Newton iterations, 88% of the time in loading the devices. Runs that each changed one thing gave 1880 to 1999 accepted points: the stand-in's fb and read edges three times softer, its threshold integrators four times slower, the 24 logic output cells replaced by resistors, and a 200 ps largest step. The steps are therefore set by the edges of the transistor reference buffer, DTC, PFD, pump and sampler, about 320 a reference cycle, which the specification keeps on transistors in the settling run. The DTC's fit (six runs of about 63 s) must keep its 10 ps step, since 20 ps moved the lms figure by 0.015 points.

Result: no change found that keeps every figure. The clean-clone CI runs of this release took 195.6 and 181.8 core-minutes, the second on a quieter machine: loop 97.8, obuf 24.8, the other block benches 23.6, model, standby and power 22.2, logic 0.6, the fault reruns 12.1 and the drawn DTC's own configuration 0.7.

Later figures
-------------

The clean-clone CI run of commit 5c0cd59 took 222.7 core-minutes in 41 minutes on 8 cores. The loop bench fell to 83.4 core-minutes, and three benches were added: the OpenROAD flow of the logic (26.5), the DTC's linearity run in its range bench with ten mismatch samples at tt (18.7 for the whole bench), and the drawn DTC's layout fault (LVS only). Simulation alone took 196.2 core-minutes. The coupled-loop bench for the pulling row (11 core-minutes) was left out of CI. On 2 cores the whole run would take at least 111 minutes.

Attempt 4
---------

Change: work that two benches, two corners or a fault rerun did alike is now done once, and two decks stop at the last edge they read. No deck of the loop or the DTC was changed.

- The model and standby benches take each block fit (``fit_vco``, ``fit_dtc``, ``fit_cp``, ``fit_lf``, ``fit_pfd``, ``fit_mmd``) and the ISF and ``.noise`` runs of the jitter estimate from ``build/shared`` (``benches/veera_shared.py``) where an earlier run had the same deck. The key holds the deck with its parameters, the corner's header without its comment lines, every subcircuit of the netlist that the deck reaches, the top wiring, the code that writes the deck, and the path, size and date of ngspice and of the kit's model, OSDI and cell files. A lock on each key makes a second bench wait for the first one's run instead of making it again. The two Verilator binaries are kept the same way, keyed by their sources, the build code, the Verilator version and the compiler, so one CI run builds them once instead of at every corner of the model and standby benches and again in the fault rerun.
- The fault lf_zero_resistor patches ``circuits/lf.spice``, which only ``fit_cp`` and ``fit_lf`` reach, so its rerun of the model bench simulates those two decks again and reads the rest. In a signoff run on this machine the faults started after the last bench of the clean run had ended, each in a copy of the project and its build, so the copy holds the clean run's fits.
- The oscillator benches (vco, vco_drift) stop each run with ``autostop`` at the ckv edge that ends the frequency reading (rise 11 and rise 9). Up to that edge the time points are those of the full run, so every frequency is the same to the last printed digit.
- The power bench averages over the four reference cycles from the second reference edge after the aligned start (19.82 to 59.82 ns at tt), not from the third (29.82 to 69.82 ns), so its transistor run is 10 ns shorter. In the 74.8 ns run at tt the six whole cycles drew 1.593, 1.603, 1.596, 1.593, 1.607 and 1.601 mW, so the first cycle already lies within the spread of the later ones.

Run: ``signoff sim signoff/veera.toml BENCH --corner tt,slow,fast -j 1`` (power at tt alone) on two copies of commit bbf2558 with the schematic blocks, one as committed and one with the changed benches. The fault rerun was measured with the patch applied to a copy of each tree, the changed one holding the store of its clean model run. Other sign-off runs loaded the machine (8 cores, load average 11 to 18), and at most two of these runs went at once. Under that load the same work varied by about 20%. The model bench at tt builds and fits everything in both trees, and it took 155.1 s before and 127.2 s after.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU before (s)
     - CPU after (s)
     - Figures, the same before and after unless two are given
   * - model
     - tt
     - 155.1
     - 127.2
     - phase_margin_deg 58.71, lms_error_pct 0.923, spur_dbc -41.48, switch_us 2.179, jitter_ps 31.031
   * - model
     - slow
     - 112.5
     - 109.4
     - 59.98, 2.246, -37.51, 2.701
   * - model
     - fast
     - 103.1
     - 77.9
     - 58.82, 0.704, -39.87, 1.760
   * - standby
     - tt, 125 C
     - 92.2
     - 71.4
     - droop_mv -1.592, relock_us 1.689
   * - standby
     - slow, 125 C
     - 89.5
     - 1.2
     - -2.608, 1.740
   * - standby
     - fast, 125 C
     - 81.6
     - 64.9
     - -19.604, 1.479
   * - fault lf_zero_resistor (model bench)
     - tt
     - 157.1
     - 15.6
     - phase_margin_deg 26.62 (caught), lms_error_pct 0.926, spur_dbc -36.60, switch_us 3.389, jitter_ps 56.335
   * - fault lf_zero_resistor (model bench)
     - slow
     - 110.8
     - 15.5
     - 22.96 (caught), 2.245, -31.79, 6.140
   * - fault lf_zero_resistor (model bench)
     - fast
     - 104.1
     - 13.8
     - 26.95 (caught), 0.703, -36.58, 2.420
   * - vco
     - tt
     - 55.23
     - 45.07
     - f_low_mhz 281.549, f_high_mhz 1083.8, overlap_pct 11.4508
   * - vco
     - slow
     - 53.86
     - 43.12
     - 213.219, 826.736, 5.00464
   * - vco
     - fast
     - 56.92
     - 45.67
     - 376.635, 1375.21, 16.2567
   * - vco_drift
     - tt
     - 108.03
     - 85.48
     - drift_max_pct 2.86387, band_hold_pct 1.18193
   * - vco_drift
     - slow
     - 74.89
     - 54.65
     - 1.94692, 1.00458
   * - vco_drift
     - fast
     - 138.76
     - 108.77
     - 3.91552, 1.07394
   * - power
     - tt
     - 205.4
     - 190.4
     - power_mw 1.598 and 1.599 (IP supply 1331.9 and 1332.9 uA)

Every per-band line that the oscillator benches print (64 at each corner for vco, 39 to 72 for vco_drift) is the same before and after. The standby bench at slow read all six fits from the model bench's slow run, since slow is at 125 C already, and the builds at every corner. At tt and fast the standby bench runs at 125 C, where no other bench fits the blocks, so it only reads the builds. Building both Verilator tops alone took 17.7 s.

Result: the changed benches took 1699 core-seconds before and 1070 after on this machine (37% less). Scaled bench by bench to the last CI figures, this is about 17 core-minutes (model 11.6 to 9.8, standby 9.3 to 4.8, the fault rerun 8.4 to 1.0, vco 5.2 to 4.2, vco_drift 8.6 to 6.7, power 8.0 to 7.4), so simulation should take about 179 core-minutes, still over 150. This is an estimate, not a CI run. A bench's own CPU line now counts only the runs it made, so the fits and builds show under whichever bench made them first.

Other ideas that were tried or read and not taken:

- The buffer bench (obuf) spends its time on edges. At tt (mismatch sample 1) a 400 MHz run took 4075 accepted and 521 rejected time points over 60 cycles, where its largest step alone would set 3040. A step of a 25th of the period saved 14% and moved the duty by 0.076 points on one sample, ``trtol=12`` saved 4% (0.046 points), ``reltol=2e-3`` saved 8% (0.043 points) and ``method=gear`` took 40% longer. None leaves margin to the 0.1-point bound over 63 runs. Its settling is already where the duty comes within 0.1 points (attempt 2).
- A 40 ps largest step in the power bench's transistor run gave 4557 time points against 4833 with 20 ps, because the block edges set the steps.
- The loop bench fits the same six blocks at the same three corners for its step response (74 to 84 s a corner here), and 26 of the power bench's 28 runs are the loop's own preset runs at tt (band search, VCTRL bisection, DTC gain and pump trim). Both could read the same store, which would save an estimated 7 and 4 core-minutes in CI. The loop's paths were left as they are in this attempt.
- The DTC benches, the glitch bench, the sampler sweep and the coupling bench were not changed.

The clean-clone CI run of commit c74c251, the first in which every loop bench simulates the extracted DTC, took 168.4 core-minutes on 8 cores (loop 72.9, logic flow 21.9, dtc 21.5, obuf 14.7). The extracted DTC has 531 transistors in the loop's netlist against 328 in its schematic, because each finger of a multi-finger device is extracted as a device of its own, and 2,051 wiring capacitors.

Attempt 5
---------

Analysis: a 150 ns cut of the tt settling deck took 6,213 time points (4,494 accepted, 1,719 rejected) and 24,334 Newton iterations in 178.6 s, and the same cut with the DTC schematic took 6,748 points and 25,970 iterations in 141.0 s. A profile of the extracted cut put 59% of the time in the PSP model's evaluation and its power, log and exp calls, so the cost follows the number of transistors, about 1,200 in the settling run. Raising ``itl4`` to 30 or 100 left the time points exactly the same, so the rejected points come from the truncation error, not from Newton failures. The 150 ns transistor cut at tt took 3,994 points and 15,544 iterations in 181.3 s, 11.7 ms an iteration against 7.3 ms in the settling run, because the ring, the divider and the output buffer are transistors there.

On this machine, with other runs beside it, one loop bench at tt printed 2,814 core-seconds: the settling run 1,511 s, the transistor run 634 s and its two probes 129 s, the settling run's two probes 67 s, the block fits 260 s and the preset about 190 s. Its figures were those of the CI run of c74c251 to the last digit.

Change: runs that two benches made alike are made once, and two preset decks stop at their last edge. No circuit and no figure's deck changed.

- The preset's block runs (oscillator tuning, DTC sweep and pump trim) go through the shared store of attempt 4. The power bench at tt asks for the loop bench's whole preset, and a search asks twice for some points (band 4 at VMID, trims 14 and 15 at tt).
- The tuning deck stops at the 21st ckv edge after 12 ns, which ends its frequency reading. The DTC sweep deck holds its code from the start and stops at the second refd edge, the one that the preset's delay reads. It no longer steps the code to 0 and 255 after that edge, because nothing read those figures.
- The transistor run's deck also records the reference, clk_out and the current of ``vdd_ip``, and the run and its probes go through the shared store with the d_cosim library in their key. The power bench at tt reads that same run instead of making its own 60 ns run and probe.
- The transistor run was first placed by one probe instead of two. That started it 277 ps ahead at tt and 409 ps at fast, but 1,166 ps at slow, where the first probe's early reference edge pumps the loop for longer before fb arrives. A run that starts more than a tenth of a period off is no start in lock, so both probes were put back.
- The logic flow's global router keeps 85% of Metal2 for pin access. At 0.3 it put nearly every vertical run on Metal2, where every pin's Via1 pad sits, and the detailed router's first iteration left 3,255 violations (1,016 shorts and 1,026 line-end spacings at the pin columns), which took four iterations of 5 to 7 core-minutes to clear. With 0.85, long vertical runs go to Metal4, the first three iterations leave 1,965, 279 and 201, and the run ends with no violation.

Run: each change on its own, on this machine beside other work (load average 3 to 6 on 8 cores).

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
     - Figures
   * - preset at tt, slow and fast (committed and changed benches side by side)
     - 218.1, 234.7 and 227.5 core-seconds
     - 117.2, 127.0 and 107.3 core-seconds
     - the same at every corner: band 4, 0.6354 V, 252 MHz/V, gain 4381, trim 15 (tt); band 0, 0.6607 V, 164 MHz/V, gain 3380, trim 16 (slow); band 9, 0.5637 V, 309 MHz/V, gain 5736, trim 14 (fast)
   * - transistor run at tt with its probes
     - 763 core-seconds (two probes)
     - 693.5 core-seconds (one probe, not kept)
     - 0 count errors and the right correction sign, as before
   * - power bench at tt, after the loop bench
     - preset, probe and 60 ns run
     - 0.1 core-seconds for the transistor run, read from the store
     - power_mw 1.758, as before
   * - logic flow, 2 threads
     - 2,453 core-seconds, 1,374 s wall
     - 1,481 core-seconds, 873 s wall
     - violations 0, setup +0.2274 ns (slow) and +2.5527 ns (fast), hold +0.1817 and +0.0511 ns

In every flow run one Metal3 spacing violation, between the clk_fb input pin on the die's left edge and a via stack of the power ring about 0.4 um away, is cleared only in the router's 16th iteration, after about 3 core-minutes. Moving it means constraining where the pins go, which was not tried.

Result: the clean-clone CI run of commit ab1ec32 (``bash .ci/run`` with an empty HOME and CI=true, 8 cores, 55 minutes, with one probe) printed 272.1 core-minutes for ``signoff/veera.toml`` and 0.9 for ``signoff/dtc.toml``, so the budget is still missed as printed. Every row's figure was that of the CI run of c74c251 except the flow's slack (+0.2274 ns setup and +0.0511 ns hold) and the transistor run's first phase errors. The machine was slower than in that run. The benches that this attempt did not touch (dtc, obuf, vco, vco_drift, dtc_glitch, bbpd_sweep, coupling and the dtc_coarse_cap rerun) took 101.3 core-minutes against 54.3, 1.87 times as long. The changed benches took 170.8 core-minutes against 114.1, which is 91.5 at the speed of the earlier run, so the attempt saved about 22.6 core-minutes there and the whole run scales to about 146. That is an estimate from the ratio, not a figure that CI printed.

.. list-table::
   :header-rows: 1

   * - Bench
     - c74c251 (core-minutes)
     - ab1ec32 (core-minutes)
   * - loop
     - 72.94
     - 106.45
   * - flow
     - 21.89
     - 22.89
   * - dtc
     - 21.50
     - 42.78
   * - obuf
     - 14.72
     - 27.01
   * - model
     - 8.45
     - 16.36
   * - power
     - 4.38
     - 12.95
   * - standby
     - 4.75
     - 8.72
   * - dtc_glitch
     - 3.90
     - 7.79
   * - vco_drift
     - 4.27
     - 7.45
   * - fault dtc_coarse_cap
     - 4.66
     - 7.14
   * - vco
     - 2.41
     - 4.27
   * - bbpd_sweep
     - 1.64
     - 2.86
   * - coupling
     - 1.19
     - 2.00
   * - fault lf_zero_resistor
     - 0.73
     - 1.57
   * - logic and its two faults
     - 0.93
     - 1.83
   * - total
     - 168.37
     - 272.08

In the ab1ec32 run the power bench ran the transistor run at tt and the loop bench read it, so the run's 663 core-seconds stand under power. The settling runs took 1,480, 1,934 and 1,444 core-seconds at tt, slow and fast, 30% of the whole, and the transistor runs 663, 548 and 808.

What is left is the settling run, which the specification keeps on transistors but for the oscillator and divider. Its cost follows the transistor count, and the extracted DTC carries 203 more devices than its schematic because each finger is extracted apart (16 chain cells with a 10-finger current source and two 2-finger devices, and a 20-finger fine tail). Drawing those devices with fewer, wider fingers would cut the settling run by up to a fifth (the 150 ns cut with the DTC schematic, which has neither the extra fingers nor the wiring, took 141.0 s against 178.6 s) and the DTC benches by more, but it changes the converter's curve, on which lms at tt stands at 0.893% against 1%, so it belongs with the converter's redesign and was not tried here.

The clean-clone CI run of commit 369d2d5, the same tree with both probes back (54 minutes), printed 273.2 core-minutes for ``signoff/veera.toml`` and 0.7 for ``signoff/dtc.toml``. Every row's figure was again that of the CI run of c74c251, and the transistor runs started 200, 201 and 200 ps ahead at tt, slow and fast. The untouched benches took 103.4 core-minutes against 54.3 (1.90 times as long), and the changed ones 169.8 against 114.1, which is 89.1 at the earlier speed. Scaled by that ratio the run comes to about 143 core-minutes, again an estimate and not a printed figure. The settling runs took 1,472, 1,781 and 1,366 core-seconds, and the transistor runs 701, 529 and 744. The power bench made the preset and the transistor run at tt, and the loop bench read both.

Attempt 6
---------

Change: the shared store of attempts 4 and 5 is gone, because a bench must rest on runs that it made itself. Every bench now simulates its own preset, block fits, noise runs and transistor run, and builds its own Verilator binaries and co-simulation library in its own run folder. A point that one bench's search asks for twice is kept in that process's memory only. To pay for part of that, the searches were cut.

- The band search starts at the band that the oscillator fit puts nearest 797.3 MHz at VMID, walks to the last band at or above the target and keeps the nearer of it and the next one. It falls back to the binary search where the fit is more than two bands off. In the loop bench the fit is the model fit's own first run, so it costs nothing there.
- VCTRL is found by false position (Illinois) from the two ends of the band's range to within 0.05% of the target, instead of seven bisection steps. The bisection had ended within 2.1 mV, about 0.07%.
- The pump trim is bisected inside one run of ``benches/cp_trim.sp``, which measures up and down at each trim with ``alter`` and ``op``. It gives the same trim at every corner in 3.2 s of wall time against 5.9 s for the six runs before (tt).
- The transistor run is placed by one transistor probe instead of two. The probe holds the reference off, so its first fb edge is not moved by the pump, and the delay from the reference to refd comes from the settling run's first probe, which the bench keeps in memory. Both first reference edges come before the first fb edge, while the logic holds the converter at its reset code. The power bench makes that stand-in probe itself.
- The power bench's transistor run lasts 52 ns from the first reference edge, the four averaged cycles from the second edge and a margin.

Run: the preset searches of the committed and changed benches side by side at every corner on this machine (six processes at once, corner netlists of ``signoff sim``), and ``signoff sim signoff/veera.toml BENCH --corner tt,slow,fast`` of the changed loop, model, standby and power benches, all at once beside other work (load average 10 to 12 on 8 cores).

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
     - Figures
   * - preset at tt
     - 26 runs, 110.4 core-seconds
     - 12 runs with the oscillator fit, 109.8 core-seconds
     - band 4, gain 4381 and trim 15 in both; point 0.6354 V at 797.49 MHz and 252.3 MHz/V before, 0.6353 V at 797.46 MHz and 252.6 MHz/V after; preset VCTRL 0.63463 and 0.63468 V
   * - preset at slow
     - 27 runs, 124.9 core-seconds
     - 14 runs, 118.8 core-seconds
     - band 0, gain 3380 and trim 16 in both; preset VCTRL 0.66261 and 0.66249 V, 164.1 and 164.0 MHz/V
   * - preset at fast
     - 26 runs, 108.8 core-seconds
     - 12 runs, 95.5 core-seconds
     - band 9, gain 5736 and trim 14 in both; preset VCTRL 0.56354 and 0.56365 V, 309.3 and 309.0 MHz/V
   * - transistor run's start at tt, slow and fast
     - two transistor probes, 200, 201 and 200 ps ahead (CI run of 369d2d5)
     - one transistor probe, 201.0, 192.8 and 198 ps ahead
     - 0 count errors and the right correction sign at every corner
   * - model bench at tt, slow and fast
     - 365.8, 287.1 and 317.0 core-seconds, fits of one corner's run and builds read from the store
     - 478.4, 383.2 and 364.7 core-seconds, everything its own
     - the same to the last digit (phase margin, lms, spur, switch) except jitter, 31.031 and 31.032 ps, since the estimate now takes the PFD overlap of its own fit (0.489 ns) in place of the table's 0.47 ns
   * - standby bench at tt, slow and fast (125 C)
     - not run side by side
     - 347.5, 326.5 and 313.2 core-seconds
     - relock 1.440 us, not settled and 1.890 us, as in the CI run of bd512dc
   * - power bench at tt
     - the loop bench's run read from the store
     - 522.9 core-seconds with its own preset, probes and 52 ns run
     - power_mw 1.758, as before
   * - loop bench at tt and fast
     - not run side by side
     - 2,856.0 and 3,129.7 core-seconds
     - lock_freq -40.52 and -23.19 ppm (-40.66 and -25.63 before), lock_phase 36.84 and 27.71 ps (36.93 and 28.71), agreement 15.83 and 10.92% (16.08 and 11.39), cycles as before

The model bench's "before" ran alone on a quiet machine and the "after" beside the loop benches, so the pair says little about the cost of the change. The small moves of the loop figures at tt and fast follow the preset's VCTRL, which moved by up to 0.12 mV, and the stand-in's KVCO, which moved by up to 0.3%.

Tried and not kept:

- The settling run stretched in its settling part only: its first 0.7 us by 250 MHz/V over the KVCO and its measured 0.5 us not, which made the slow corner's run 1.57 us instead of 1.83 us. At slow that gave lock_freq -51.79 ppm against -5.47 ppm, lock_phase 55.31 ps against 79.38 ps and agreement 17.26% against 17.53% (``signoff sim`` of the loop bench, 2,876.9 core-seconds). The frequency error has a slow tail there, so the run needs its whole stretch, and the change was taken back.
- The logic's pins placed off the left and right edges of the die, so that no net needs the router's antenna repair and its second detailed route (``PLACE_PINS_ARGS`` in ``flow/config.mk``, each a whole ``signoff sim signoff/veera.toml flow`` on a clone). The review read the flow's last pass as a Metal3 repair. In this run it was a second detailed route after one antenna diode on the net from the logic to an output buffer near the right edge, 360 of the flow's 1,953 core-seconds. The table gives the four runs. Every run had 0 violations.

.. list-table::
   :header-rows: 1

   * - Pins
     - CPU (s)
     - Wall (s)
     - Setup, slow and fast (ns)
     - Hold, slow and fast (ns)
   * - as committed
     - 1,952.7
     - 1,146.8
     - +0.110, +2.4698
     - +0.1796, +0.0485
   * - off the left and right edges
     - 1,479.1
     - 910.8
     - -0.216, +2.4692
     - +0.1428, +0.0419
   * - the same, 4 tracks apart
     - 1,615.6
     - 994.0
     - -0.0902, +2.4349
     - +0.1557, +0.0437
   * - off the right edge
     - 1,940.9
     - 1,166.2
     - +0.0695, +2.5243
     - +0.149, +0.053

The first two pin placements miss setup at slow on the converter code's low bits, whose slack after clock tree synthesis is already within 0.06 ns of zero and moves by up to 0.2 ns with the placement. The third keeps the rows but saves nothing. The pins can move once that path has margin.

Result: the clean-clone CI run of commit a5c0824 (``bash .ci/run`` with an empty HOME and CI=true, 8 cores) ended with exit 0 in 69 minutes and printed 340.7 core-minutes over both configurations (339.94 for ``signoff/veera.toml`` and 0.78 for ``signoff/dtc.toml``), so the budget is still missed, and the wall time is 9 minutes over its 60. The loop bench took 146.3 core-minutes, the ``lf_zero_resistor`` rerun 17.8 (it now fits and builds everything itself at every corner), standby 15.0, model 16.7 and power 7.8. Every row's figure equals that of the earlier CI runs except the loop rows and jitter: lock_freq -40.52, -4.79 and -23.19 ppm (-40.66, -5.47 and -25.63 before), lock_phase 36.84, 81.77 and 27.71 ps (36.93, 79.38 and 28.71), agreement 15.83, 17.26 and 10.92% (16.08, 17.53 and 11.39), and jitter 31.032 ps (31.031). The loop rows move with the preset's VCTRL and KVCO, and jitter with the fitted overlap. The transistor runs started 201, 193 and 198 ps ahead at tt, slow and fast. The logic bench, now on parameters fitted on the present tree, fails 2 checks, and its two faults are listed (``signoff/pending``).

Every run of that CI was read for what it takes in: the 211 decks under ``build/signoff/veera/spec`` include only their own bench point's header and netlist, the kit and the project's sources, every library they load lies in their own bench point's folder, and no ``build/shared`` exists.

In the run the veera configuration's rows took 56 minutes and its faults 11. Sign-off starts the runs in the order of the rows, so the loop bench started about 13 minutes after the first benches, and its settling run at slow (1.83 us, 2,315 s from deck to log) ended the rows. The settling runs remain the largest single cost, set by the transistor count of the extracted converter.

Attempt 7
---------

Analysis: in the CI run of attempt 6 the wall time is set by one chain. Sign-off starts the runs in the order of the rows, so the loop bench starts only once the benches of the rows before it (about 116 core-minutes: the DTC bench's 13 runs 43.8, the buffer's 63 runs 26.0, model 16.7, standby 15.0, power 7.8 and the oscillator and coupling benches) have filled the eight cores for about 13 minutes. The loop bench at slow then takes about 42 minutes: its preset searches and co-simulation build about 1.7 minutes one after the other, two stand-in probes about 1.6 minutes, the settling run 33.5 to 38.6 minutes (48,187 time points, 1.83 us), and the model's step response, whose Verilator build came after the settling run, about 0.5 minutes. The faults then take 11 minutes, set by the ``lf_zero_resistor`` rerun: four faults share the eight cores, two each, so its model bench runs at tt and slow together and then at fast, and each model bench ran its six block fits, two Verilator builds and 48 model runs one after the other (9.6 minutes at tt on a quiet machine, 4.3 of them in the DTC fit). The DTC fit keeps its 10 ps step: on the DTC fit deck at tt a 5 ps step moves the sixteen delays by -0.4 to +1.4 ps, a 20 ps step with trtol = 1 by +1.8 to +6.3 ps and a 40 ps step by +6.1 to +14.4 ps, so a longer step would move the figures.

Change: nothing that a figure rests on; the runs that need nothing of each other run side by side inside a bench, and CI's own steps overlap.

- The model bench runs its six block fits side by side, builds its two Verilator binaries while they run, then runs the LMS, spur, switch and jitter runs side by side. The standby bench does the same for its fits and build. At most one run a core goes at once inside a bench, and a bench that holds one core (``taskset``) runs them one by one.
- The loop and power benches' presets run the DTC gain beside the oscillator search, measure the seed band and the next one, the two ends of the control range and the two slope points in pairs, and build the co-simulation library beside the searches. The transistor start's two probes run side by side. The loop bench builds the model of its step response during the model fit, so only the model run follows the settling run.
- The Verilator object folders, about 300 MB a build, are deleted once the binaries are moved out, so a fault's copy of the project is smaller.
- Each log and figure line is written whole, since lines of runs side by side had run into each other.
- ``.ci/run`` runs ``make test`` and the DTC's configuration beside the loop configuration's sign-off, each into its own log, printed whole as it ends, with every exit status counted.

Run: ``signoff sim signoff/veera.toml BENCH --corner C`` before and after on this machine, beside other runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (wall, CPU)
     - After (wall, CPU)
     - Figures after
   * - model at tt
     - 9 min 37 s, 415 s
     - 4 min 37 s, 378.6 s
     - phase margin 58.71 deg, lms 0.893%, spur -32.41 dBc, switch 2.21 us, jitter 31.032 ps: the same
   * - model at slow
     - not run
     - 3 min 42 s, 330.7 s
     - 59.98 deg, 5.256%, -24.34 dBc, switch not settled: as in the CI run of a5c0824
   * - model at tt, slow and fast in one ``signoff sim``
     - not run
     - 5 min 28 s
     - fast 58.82 deg, 0.91%, -36.29 dBc, 1.959 us; the parameter files of ``tests/cases`` written again from it hold the same values, under the new digest of the fit code
   * - standby at tt and slow (125 C)
     - not run
     - 3 min 58 s and 3 min 43 s
     - relock 1.44 us at tt, not settled at slow: the same
   * - power at tt
     - not run
     - 6 min 3 s, 406.4 s
     - 1.758 mW: the same
   * - loop at tt (after) and slow (before)
     - slow 37 min 15 s, settling run 33.5 min
     - tt 27 min 28 s; preset and library 44 s against about 100 s at slow before
     - tt -40.52 ppm, 36.84 ps, agreement 15.83%, 0 count errors, right sign: the same as the CI run of a5c0824

Result: the clean-clone CI run of commit c980f50 (``bash .ci/run`` with an empty HOME and CI=true, 8 cores) ended with exit 0 in 72.5 minutes, against 69 for a5c0824, and printed 399.9 core-minutes (398.84 for ``signoff/veera.toml`` and 1.04 for ``signoff/dtc.toml``). The faults took 8.1 minutes instead of 11, and the tests and the DTC's configuration ran beside the rows. The rows took 64 minutes instead of 56. The loop bench's runs started 17 minutes after the first benches instead of 13, and its settling run at slow started 22 minutes in and ended at 64 minutes, because the block fits, model runs and searches side by side put 14 to 16 runnable processes on the eight cores while the loop bench ran: its settling runs got about 60% of a core for their first 20 minutes. The benches whose decks did not change took 18 to 22% more CPU time than in the run of a5c0824 (dtc 53.7 against 43.8 core-minutes, obuf 31.1 against 26.0, flow 36.2 against 30.3), so the host ran slower for the same work, by load or by its own speed; the loop bench took 170.3. Every figure equals that of the run of a5c0824. So runs side by side help only where cores are idle, and on a full machine they take the settling run's share. Every deck of the run (266, under ``build/signoff/veera``) was read for what it takes in: none includes or links a file of another bench point.

Attempt 8
---------

Change: a bench runs its independent runs side by side only on the cores idle when it asks (the kernel's count of runnable processes), and one after the other on a full machine, so it never takes more than the one core that sign-off gave it while the machine is full. The loop bench starts the tools of its transistor cycles and its model fit at a niceness of 5, so that on a full machine they yield to the settling run, which sets the bench's time; the first stand-in probe, which the settling run waits for, runs at full priority whichever run asks for it first.

Run: the clean-clone CI run given under Result, and ``signoff sim`` of the changed benches at one corner each beside other work.

Result: the clean-clone CI run of commit 7d6b8a6 (``bash .ci/run`` with an empty HOME and CI=true, 8 cores) ended with exit 0 in 81.5 minutes and printed 481.8 core-minutes (481.00 for ``signoff/veera.toml`` and 0.85 for ``signoff/dtc.toml``). That commit also carries the model's held-code DTC fit (finding M1 of the design review), whose four decks hold 28 codes for three cycles each, about 5 core-minutes a deck against one deck of 16 cycles before, and stops each simulator run on its own CPU time rather than the clock. Three runs of the model bench on a hand-edited netlist ran beside it at a niceness of 19 for its first 70 minutes; they took idle cores only, but they may have slowed the run's wall time by sharing caches.

The benches whose decks did not change took 20 to 29% less CPU than in the run of c980f50 (dtc 39.99 against 53.70 core-minutes, obuf 24.74 against 31.11, flow 27.34 against 36.20, dtc_glitch 7.29 against 9.96), so the host ran about a quarter faster for the same work. At that speed the benches that make a model fit grew by about 175 core-minutes: model 59.14 against 21.88, standby 58.95 against 16.22, the ``lf_zero_resistor`` rerun 61.68 against 19.04, and the loop bench, whose model fit runs at low priority beside its settling run, 168.34 against 170.33 (about 129 at this speed). Twelve fits (model, standby, loop and the fault's rerun at three corners) at about 14.6 core-minutes each make up that growth. The rows took the same order of time: the loop bench's settling run at slow still sets it.

Every figure of the run equals that of the earlier runs except those of the model, which follow its new DTC fit: lms 0.327 / 0.693 / 0.252% at tt / slow / fast (0.351 / 0.476 / 0.279% with the earlier fit), the register's error 0.475 / 2.947 / 0.901%, spur -31.59 / -23.81 / -36.14 dBc (-32.41 / -24.34 / -36.29), switch 2.130 / 2.481 / 1.730 us (2.100 / 2.481 / 1.730), relock 1.370 / 1.511 / 1.790 us (1.380 / 1.501 / 1.800) and agreement 15.23 / 17.16 / 10.40% (15.83 / 17.26 / 10.92). Phase margin, jitter, power and the loop's lock rows are unchanged. So the budget is missed by more: the held-code fit is what the model's figures need (its one-cycle fit read code history as curve), and its cost follows the 531 transistors of the extracted converter, which the converter's redesign with fewer, wider fingers would cut. Every deck of the run (305, under ``build/signoff``) was read by a script for what it takes in, by its ``.include`` and ``.lib`` lines and the links in its folder: none reads a file under ``build`` outside its own bench point; the files outside it are the kit, the source netlists ``circuits/bias.spice``, ``circuits/refbuf.spice`` and ``circuits/veera.spice`` (in the fault's own copy of the tree for the fault's reruns), and each co-simulation deck loads the library built in its own folder.

The converter's redesign
------------------------

The clean-clone CI run of commit 013384a (``bash .ci/run`` with an empty HOME and CI=true, 8 cores) took 87.6 minutes and printed 580.1 core-minutes (579.20 for ``signoff/veera.toml`` and 0.89 for ``signoff/dtc.toml``). It is the first run with the converter of attempt 9 of "Steady edges of the drawn DTC" and the converter's own rows: the steady curve bench (43.5 core-minutes, four decks of held codes a corner) and the history bench (19.5). The loop bench took 200.7 core-minutes against 168.3, the ``lf_zero_resistor`` rerun 70.0 against 61.7, and the benches whose decks did not change about as before (obuf 24.72 against 24.74, flow 26.68 against 27.34), so the host ran at about the speed of the run of 7d6b8a6. The extracted converter holds 487 transistors against 531. The run exited 1, because the co-simulation smoke test failed (``doc/failures.rst``); the full run was not made again for time. No change of this record's kind was made in that commit.

Attempt 9
---------

Analysis: in the CI run of 013384a (87.6 minutes) the rows took 69 minutes and the faults 18. The loop bench's runs started 22.5 minutes in, behind about 196 core-minutes of the benches of the rows before them on eight places (the model and standby benches about 20 core-minutes a corner, 14.6 of them the held-code DTC fit). The loop bench at slow then took 46.5 minutes: its preset 2, its probes 1.2 and its settling run 43 against 33.5 on a quiet machine, since up to 16 runnable processes shared the eight cores; the first deck of its own model fit, at a niceness of 5 beside it, took 23 minutes for about 3.7 core-minutes of work. In the faults the ``lf_zero_resistor`` rerun of the model bench took 8 minutes for tt and slow side by side and 5.4 for fast, the DTC fit setting each.

Tried and not kept:

- ngspice lowers ``trtol`` from 7 to 1 for the whole circuit when any XSPICE 'A' device is in it (the loop deck's bridges and ``d_cosim``), and the frontend variable ``xtrtol`` sets it instead. The ``trtol=20`` that *Loop bring-up* records as changing nothing was overridden this way. The settling runs of the CI run of 013384a, run again with ``set xtrtol=7``, took 592, 864 and 666 core-seconds at tt, slow and fast, with half the time points (18,073 against 36,526 at tt), but lock_phase went from 40.79 to 51.76 ps at tt, 61.38 to 82.99 ps at slow and 31.54 to 43.92 ps at fast, and lock_freq from -38.36 to -41.73, -7.09 to -9.07 and -55.89 to -63.61 ppm. On the first 150 ns at tt, ``xtrtol`` of 1, 2, 3 and 7 took 149.3, 119.4, 102.7 and 75.1 core-seconds and put the first refd edge at 11.6490, 11.6572, 11.6647 and 11.7001 ns: the converter's edge moves by about 8 ps for each step of ``trtol``, so every loop figure would move.
- The KLU solver (``option klu``) on the same 150 ns took 140.3 core-seconds against 149.3 with the same edges to 0.1 ps. The kit's own ``.spiceinit`` warns that KLU does not yet work for every simulation, and 6% was not worth that risk.
- The DTC fit's largest step, on one deck of four codes (nine cycles) at slow, against 2.5 ps: 5 ps moved the delays by +0.08 to +0.32 ps (188 core-seconds), 10 ps by +0.41 to +1.21 ps (107), Gear at 10 ps by +1.78 to +4.08 ps (103), Gear at 20 ps by +6.8 to +13.1 ps (64), 20 ps with ``trtol=1`` by +1.65 to +4.52 ps (63) and Gear at 40 ps by +19.8 to +36.9 ps (43). In the 10 ps run 8,912 of its 9,138 time points sit at the step limit, so the limit sets the deck's cost and the error grows as its square; the fit keeps 10 ps.
- Each code held one cycle, the 28 codes in rising order in four decks, at 0.4 of the three-cycle fit's CPU: the delays moved by -1.17 to +0.99 ps at tt, -1.22 to +1.34 ps at slow and -1.02 to +0.73 ps at fast, as large as what the history bench bounds, so the held codes stay.

Change: what the figures rest on is kept, and less is simulated beside it.

- The held-code fits read each code after two cycles at it instead of three. Each deck gives its first code one cycle more, since the start moves the first read by up to 0.56 ps at slow. The model's fit runs in seven decks of four codes and the steady curve bench in five, so that an idle machine runs them faster. Against the three-cycle fit of the CI run of 013384a the 28 delays moved by -0.08 to +0.12 ps at slow (684.6 core-seconds against about 876).
- The loop bench's settling run, its two stand-in probes, its preset and its co-simulation library run at a niceness of -10 where the system allows it (the log says which), so that on a full machine they keep their cores.
- ``.ci/run`` starts the loop configuration's sign-off with half as many places again as there are cores (12 on 8), so that the loop bench's runs wait behind fewer of the rows before them.

Run: ``signoff sim signoff/veera.toml model --corner tt,slow,fast`` and the same for ``dtc_curve`` on the changed tree, and the clean-clone CI run of dd70ff6.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (CI run of 013384a)
     - After
   * - model at tt / slow / fast
     - lms 0.604 / 0.371 / 0.362%, spur -35.94 / -34.44 / -35.15 dBc, switch 2.140 / 2.501 / 1.761 us, phase margin 58.71 / 59.98 / 58.82 deg, jitter 31.032 ps; 58.62 core-minutes
     - lms 0.606 / 0.380 / 0.361%, the rest the same; 836.1 / 787.3 / 762.7 core-seconds alone, 41.37 core-minutes in CI
   * - dtc_curve at tt / slow / fast
     - step ratio 1.1012 / 1.1249 / 1.1392, fine span 1.1451 to 1.3247 / 1.0202 to 1.1403 / 1.3335 to 1.5563; 43.54 core-minutes
     - 1.1012 / 1.1247 / 1.1391, 1.1448 to 1.3247 / 1.0195 to 1.1404 / 1.3334 to 1.5563; 503.0 / 532.6 / 484.1 core-seconds alone, 32.04 core-minutes in CI
   * - loop at tt / slow / fast
     - lock_freq -38.36 / -7.09 / -55.89 ppm, lock_phase 40.79 / 61.38 / 31.54 ps, agreement 15.45 / 18.97 / 10.34%, 0 count errors, right sign; 200.68 core-minutes
     - the same to the last digit; 160.83 core-minutes
   * - standby at tt / slow / fast (125 C)
     - relock 1.410 / 1.471 / 1.789 us; 56.22 core-minutes
     - the same; 39.53 core-minutes

Result: the clean-clone CI run of dd70ff6 (``bash .ci/run`` with an empty HOME and CI=true, 8 cores) ended with exit 0 in 68.4 minutes and printed 485.5 core-minutes (484.81 for ``signoff/veera.toml`` and 0.71 for ``signoff/dtc.toml``), against 87.6 minutes and 580.1. Every figure equals that of the CI run of 013384a but lms, as above. The loop bench's runs started 13.5 minutes in instead of 22.5, and its settling run at slow took 31 minutes at its raised priority (14:33:33 to 15:04:36 by the files' times). The rows ended after 53.8 minutes. Two things still took time after the settling runs: the loop bench's transistor cycles and model fit had run at a niceness of 5 beside them and had had about a seventh of a core each, so the bench went on for 6 minutes after its settling run at slow and for 11 and 15 minutes after those at fast and tt; and the faults took 15 minutes, because a bench chose how many of its runs to put side by side once, when it asked, and the ``lf_zero_resistor`` rerun at slow, which asked while the machine was full, ran its fits one after the other on an idle machine. The fault of the steady curve bench ran this time (26.87 core-minutes) and was not caught, as listed.

Two changes followed, in the tree of c9a4e04: a bench started each run beside its others whenever the kernel's count showed a free core, not only on the cores idle when it asked, and the loop bench's preset, library and probes took the settling run's priority, while its transistor cycles and model fit ran at the bench's own niceness wherever the settling run had its raised priority. Its clean-clone CI run was worse. The loop bench's runs started 15.6 minutes in instead of 13.5, the model and standby benches took 30 to 35 minutes instead of 21 to 25, since they now took every core that a moment between two short runs of another bench left free, the settling run at slow took 34.5 minutes (15:46:30 to 16:21) among up to 19 runnable processes, and the logic flow, starved to 40 minutes, ended the rows after 60.5 minutes. That run was stopped during its faults at 74 minutes, after the next run had been started beside it, so it gives no total. The faults of that tree, with runs beside each other started as cores freed, took about 10 minutes against 15.

The tree of 654353c keeps the runs started as cores free, but counts a core as free only where both the runnable count and the one-minute load average leave it free, and puts back the model fit of the loop bench at a niceness of 5; its transistor cycles, one run that the bench waits for as for the settling run, take their share like the runs of other benches.

Result of 654353c: its clean-clone CI run ended with exit 0 in 66.3 minutes and printed 488.7 core-minutes (487.82 for ``signoff/veera.toml`` and 0.92 for ``signoff/dtc.toml``), and every figure equals that of the run of dd70ff6. It started while the faults of the run of c9a4e04 still ran beside it for about 4.5 minutes, so its first benches ran slower (the oscillator bench 4 minutes against 2) and the loop bench's runs started 16 minutes in. The model and standby benches took 16 and 8 to 11 minutes of wall time against 21 to 25, the settling runs ended at 17:17:45, 17:23:13 and about 17:30 at tt, fast and slow, the loop benches 2 minutes after their settling runs, and the rows after 55.3 minutes. The faults took 10.7 minutes: the one-minute load average that now guards a free core still read the rows' load when they began, so the ``lf_zero_resistor`` rerun at tt and slow spread its decks only after a few minutes (8 minutes each, side by side, then 3 for fast). CI is therefore still over its 60 minutes on 8 cores by about 6 minutes, and its simulation over 150 core-minutes by 339; ``signoff/pending`` lists both under ci_cpu. What is left is the settling run at slow (1.83 us, 31 to 35 minutes of one ngspice at a raised priority on a crowded machine), the 13.5 to 16 minutes before the loop bench's runs start, and the faults after the rows. A trial of the converter with fewer, wider fingers (the chain's current sources at three fingers, the fine tail at four and five two-finger devices at one) drew clean under ``signoff run signoff/dtc.toml --only drc,lvs,pex`` with 413 extracted transistors against 487 and 637.6 x 26.2 um; its figures were not measured, and it is not in the product.

Attempt 10
----------

Before: the clean-clone CI run of 57799d5 (``bash .ci/run`` with an empty HOME and CI=true) on the 8-core host of this attempt ended with exit 0 in 68.4 minutes and printed 434.5 core-minutes (433.76 for ``signoff/veera.toml`` and 0.76 for ``signoff/dtc.toml``). The rows took 47.9 minutes. The fit trials below ran beside its last 15 minutes, its faults. The same commit failed on another 8-core host in 100.7 minutes, where the model and standby benches at tt passed their 45-minute time-outs, and every bench took 1.46 to 1.66 times the CPU time.

Fits of the converter for the figures that read it through the loop. Relock (standby bench) and agreement (loop bench) were run with two cheaper DTC fits: codes 0, 240 and 255 held as in the held-code fit, with the taps evenly spaced and every tap's fine codes as tap 15's (one deck), and the sixteen taps and code 255 held, with tap 15's fine step on every tap (five decks). The standby bench ran with ``signoff sim signoff/veera.toml standby --corner tt,slow,fast``. Agreement was recomputed on the settling runs of the CI run of 57799d5, with the loop bench's preset and phase errors of that run and a new model fit, by the script of ``doc/attempts/ci_cpu_fit_trials.diff``, which also holds both fits. With the held-code fit that script gave 15.45% at tt, the CI run's figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Held-code fit (CI run of 57799d5)
     - Codes 0, 240 and 255
     - Taps and code 255
   * - relock at tt / slow / fast (125 C)
     - 1.410 / 1.471 / 1.789 us; 740 to 808 core-seconds a corner
     - 1.410 / 1.521 / 1.789 us; 142 to 156 core-seconds
     - 1.400 / 1.491 / 1.789 us; 465 to 498 core-seconds
   * - agreement at tt / slow / fast
     - 15.45 / 18.97 / 10.34%
     - 18.65 / 21.71 / 13.11% (slow over its 20%)
     - 16.58 / 19.33 / 12.22%

Both figures move with either fit, so the standby bench and the loop bench keep the held-code fit. The phase margin reads no DTC figure at all.

Change: what is simulated to catch a fault, the converter's device count, the order in which CI reaches the loop bench, and the time-outs.

- The phase margin has a bench of its own, ``margin`` (``benches/veera_model.py margin``), which fits the oscillator, pump and filter and prints the margin of the model bench, 58.71 deg at tt in 24.4 core-seconds. The project row loop_margin reads it, and the ``lf_zero_resistor`` fault now reruns this bench instead of the whole model bench.
- The converter is drawn with fewer, wider fingers where no mirror ratio rests on the finger width: the chain's sixteen current sources at three 4 um fingers (six of 2 um), the fine tail at five fingers (ten of 2 um), and the chain's tap drivers, the clear, idle, coarse and output drivers at one finger. The bias diodes keep their 0.5 um and 1 um fingers. It extracts to 414 transistors against 487, and 1,450 fF of wiring against 1,525, in 638.5 x 26.2 um against 694.8 x 26.2 um; DRC, LVS and extraction are clean.
- ``.ci/run`` starts three times as many sign-off runs as cores, and the loop bench's model fit runs at the bench's own niceness.
- Every bench's ``minutes`` were set from the wall times of a five-core run, and the CPU table prints each bench's longest run, the span from its first start to its last end, its time-out, and the wall time of the whole run.

The converter's drawings tried, each with ``signoff sim signoff/veera.toml BENCH --corner tt,slow,fast`` on this host (tt / slow / fast):

.. list-table::
   :header-rows: 1

   * - Drawing
     - DTC figures
     - Model figures
   * - as before (CI run of 57799d5)
     - range 4.001 / 5.276 / 3.081 ns, INL 3.43 / 1.47 / 6.74 LSB and 2.91 to 4.51 LSB over the samples, step ratio 1.101 / 1.125 / 1.139, fine span 1.145 to 1.325 / 1.020 to 1.140 / 1.333 to 1.556, history 1.00 / 1.19 / 0.82 ps, glitch 0 extra edges (2 / 6 / 0 edges between the steady delays); curve bench 549 / 571 / 530 and history bench 315 / 323 / 299 core-seconds
     - lms 0.606 / 0.380 / 0.361%, spur -35.94 / -34.44 / -35.15 dBc, switch 2.140 / 2.501 / 1.761 us, relock 1.410 / 1.471 / 1.789 us
   * - every mirror at one finger width, the bias diodes at one 4 um finger (391 transistors), not kept
     - range 4.173 / 5.583 / 3.080 ns, INL 4.11 / 2.23 / 6.83 LSB and 5.22 LSB on sample 1, a dtc run 16 to 19% faster
     - not run
   * - diodes kept, fine tail 20 um in five fingers (414 transistors), not kept
     - range 3.738 / 5.029 / 2.870 ns, INL 2.46 / 1.10 / 5.58 LSB and 1.99 to 3.75 LSB over the samples, step ratio 1.108 / 1.126 / 1.101, fine span 1.084 to 1.237 / 0.962 to 1.070 / 1.263 to 1.460, history 0.25 / 0.30 / 0.20 ps, glitch 0 extra edges (2 / 5 / 1 between); curve bench 443 / 474 / 438 and history bench 265 / 293 / 253 core-seconds
     - lms 0.475 / 0.314 / 0.635%, spur -36.08 / -32.14 / -36.96 dBc, switch 2.160 / 2.501 / 1.761 us, relock 1.430 / 1.481 / 1.789 us; loop at slow -6.40 ppm, 65.14 ps, agreement 18.96%, 0 count errors, right sign
   * - the same with the fine tail at 19 um
     - fine span 1.169 to 1.325 / 1.030 to 1.141 / 1.363 to 1.559
     - lms 0.510 / 0.329 / 0.507%, spur -36.69 / -36.50 / -35.75 dBc
   * - the same with the fine tail at 19.6 um
     - fine span 1.117 to 1.271 / 0.987 to 1.098 / 1.301 to 1.498
     - lms 0.451 / 0.329 / 0.464%, spur -34.45 / -35.08 / -35.45 dBc
   * - the same with the fine tail at 19.4 um, applied
     - fine span 1.134 to 1.289 / 1.002 to 1.112 / 1.322 to 1.518, step ratio 1.106 / 1.125 / 1.108
     - lms 0.579 / 0.310 / 0.535%, spur -36.74 / -35.50 / -35.00 dBc, switch 2.160 / 2.501 / 1.761 us

Wider fingers in the fine tail carry more current at the same gate, so at 20 um sixteen fine codes spanned under one coarse step at slow, a gap that the fine-span gain, which only shortens a span, can't close, and the model's spur at slow came within 0.14 dB of its limit. At 19.4 um every span at slow is one step or more and the worst corner of dtc_fine_span (fast) misses by 0.218 against 0.256 before; 19.6 um misses by less at fast but leaves spans under one step at slow. The history bench's figure fell from about 1 ps to 0.2 to 0.3 ps with the wider tap drivers; why was not looked into.

The first run of the changed tree on five cores (commit 8c23768, ``taskset -c 0-4 bash .ci/run`` on a clean clone) had twice as many sign-off runs as cores and the loop bench's model fits at the settling runs' niceness of -10. The loop bench's runs started 26 minutes in, and its three settling runs and three model fits then held all five cores: the standby bench, started at the 8th minute, had six of its seven DTC decks after 33 minutes and ran its seventh at 8% of a core, past its 45-minute time-out. That run was stopped (``doc/failures.rst``), and the tree of 776e9a5 runs the fits at the bench's own niceness and starts three times as many runs as cores.

Result on five cores: the clean-clone CI run of 776e9a5 (``taskset -c 0-4 bash .ci/run`` with an empty HOME and CI=true, so that ``nproc`` reads 5) ended with exit 0 in 90.4 minutes and printed 428.9 core-minutes (428.18 for ``signoff/veera.toml`` and 0.69 for ``signoff/dtc.toml``). Every bench's longest run took at most half its time-out: model 67.9 of 150 minutes, standby 63.5 of 150, loop 61.2 of 150, flow 57.4 of 120 and dtc_curve 43.5 of 90 come nearest. The loop bench's runs started 17.4 to 23.6 minutes in, its settling runs ran at their raised priority on three of the five cores and ended 44 to 54 minutes in, and its model fits, at the bench's own niceness among 15 to 20 runnable processes, kept the three loop benches going until 78 to 81 minutes in, 25 to 34 minutes after their settling runs. The model fits now set the loop bench's time. The rows took 83.6 minutes and the faults 6.5. The ``lf_zero_resistor`` rerun took 1.17 core-minutes against 38.59 for the model bench's rerun in the run of 57799d5.

The benches took more CPU time than on eight cores, although the converter's decks are cheaper: dtc 33.71 core-minutes against 30.27, dtc_curve 28.37 against 27.50, the loop bench 149.86 against 136.74. Against the trial runs above, made with fewer runs beside them, the dtc bench took 48% more (22.8 core-minutes of the drawing with the 20 um fine tail), dtc_curve 26% and dtc_history 24%. Three or four runnable processes a core cost that much. So three sign-off runs a core buy the loop bench's early start with CPU time, and the total stays over 150 core-minutes and over the 300 that this attempt aimed at.

The figures of this run (tt / slow / fast): phase margin 58.71 / 59.98 / 58.82 deg (model and margin benches), lms 0.579 / 0.310 / 0.535%, spur -36.74 / -35.50 / -35.00 dBc, switch 2.160 / 2.501 / 1.761 us, jitter 31.032 ps (tt), relock 1.410 / 1.491 / 1.789 us, lock_freq -28.99 / -9.61 / -42.89 ppm, lock_phase 38.18 / 64.54 / 22.14 ps, agreement 15.48 / 19.08 / 10.08%, 0 count errors and the right sign at every corner, power 1.862 mW; range 3.749 / 5.041 / 2.879 ns (3.747 / 5.037 / 2.878 ns in ``signoff/dtc.toml``, SIGNOFF PASS), INL 3.07 / 1.41 / 6.30 LSB and 2.53 to 4.38 LSB over the samples, step ratio 1.106 / 1.125 / 1.108, fine span 1.134 to 1.289 / 1.002 to 1.112 / 1.322 to 1.518, history 0.25 / 0.30 / 0.20 ps, glitch 0 extra edges (2 / 5 / 1 between the steady delays). The blocks that did not change gave the figures of the run of 57799d5. Against that run every met row stays met; lms at fast rose from 0.361 to 0.535% and agreement at slow from 18.97 to 19.08% with the new curve, the spur's worst corner fell from -34.44 to -35.00 dBc, and the missed rows improved at their worst corner: dtc_fine_span from 1.556 to 1.518 at fast and the stretch row dtc_inl from 4.51 to 4.38 LSB.

Attempt 11
----------

Before: CI run 13, the clean-clone CI run of 954d735 (``bash .ci/run`` with an empty HOME and CI=true) on the eight cores of this attempt's host, ended with exit 0 in 131.5 minutes, past the 120-minute cut, with 933.7 core-minutes over both configurations: loop 307.8, model 92.3, standby 86.1, dtc_curve 61.9, flow 60.0, dtc 59.9, fault dtc_coarse_cap_steps 59.5, obuf 55.4 and dtc_history 36.7. Its rows took 118.1 minutes and its faults 13.0. The host is a KVM guest with eight 2.0 GHz Xeon cores, one thread a core.

Analysis, on the same host:

- Alone, the model bench at tt took 1,826 core-seconds, 1,423 of them (78%) in the seven decks of its held-code DTC fit (188 to 214 s each). The same held-code deck serves the standby and loop benches' fits and the curve bench, which the fault dtc_coarse_cap_steps runs again, so these decks and the history bench's took about 370 of CI run 13's 933.7 core-minutes.
- One deck of the curve bench at tt (codes 32, 112, 192 and 15, each held two cycles, 90 ns) took 173.7 s: 9,138 time points, every one at the 10 ps step limit and none rejected, 2.77 Newton iterations a point, and 81% of the time in loading the devices. Sixteen copies of it at once, with the flow beside them (18 runnable processes on eight cores), took 182 to 186 s each, and six copies 180 to 198 s, against 173.7 s with two or three other runs beside it, so sharing the cores costs this deck about 6%, not the 24 to 48% that attempt 10 read off runs of other drawings on another host.
- The logic flow alone (``signoff sim signoff/veera.toml flow``) took 49.8 core-minutes in 33.9 minutes on its 2 threads: pin access 6.0 core-minutes in global routing and 5.4 again in detailed routing, and four detailed-routing iterations 24.8 (2,102, 310, 270 and 0 violations). ``make test`` took 3.2 core-minutes.

The step limit of the held-code deck, the curve bench's deck above at tt against its 10 ps limit (delays read on each code's second cycle; the first cycle's difference from the second is its history):

.. list-table::
   :header-rows: 1

   * - Step limit
     - CPU time
     - Time points
     - Delays read
     - First cycle against second
   * - 5 ps
     - 354.5 s
     - 18,137
     - -0.47 to -0.91 ps
     - within 0.01 ps
   * - 10 ps (before)
     - 173.7 s
     - 9,138
     -
     -
   * - 20 ps
     - 98.6 s
     - 4,635
     - +1.95 to +4.57 ps
     - within 0.01 ps
   * - 40 ps, trtol=1
     - 88.2 s
     - 2,853 and 640 rejected
     - +7.23 to +14.05 ps
     - up to 0.64 ps
   * - 100 ps, trtol=1
     - 88.8 s
     - 2,389 and 930 rejected
     - +5.65 to +10.26 ps
     - up to 6.58 ps

The delays' error grows about as the square of the step, and at 20 ps it is 0.10 to 0.12% of each delay at tt, nearly a gain, with the history between cycles unchanged. A tighter truncation tolerance with a long step limit costs as much and moves the history.

Trials not kept: the transistor cycles at slow (the deck of the loop bench's run, 160.7 ns) took 9,222 time points at their 20 ps limit. With ``set xtrtol=7``, which keeps ngspice's truncation tolerance of 7 although the deck holds XSPICE devices (ngspice sets it to 1 for them), the run took 8,301 points and 666 core-seconds, with the same counts and correction sign and phase errors 1 to 6 ps larger; with a 40 ps limit at a tolerance of 1 it took 839 core-seconds. The bench's own run printed no CPU time of its own, but its time points say that the tolerance of 7 saves about a tenth, and the 40 ps limit took more CPU time than that. Neither was kept. Loads of the held-code deck reduced to the flip-flops' clock inverters, with the code bits driven straight from their sources, took 85.1 s at 20 ps against 98.6 s and moved the delays by 0.06 ps at most, but their gate loads were estimates, so the deck keeps its loads.

Change: the held-code deck (``benches/fit_dtc.sp``: the fits of the model, standby and loop benches and the curve bench) and the history bench's deck step at most 20 ps.

Run: before CI, ``make model-params`` fitted the model bench at every corner on the changed tree (lms 0.506 / 0.405 / 0.322%, spur -36.75 / -36.65 / -35.01 dBc, switch 2.170 / 2.501 / 1.761 us, jitter 31.032 ps; the fitted delays moved by +1.4 to +5.6 ps, 0.05 to 0.23%, and the range by 0.06 to 0.10%), ``signoff sim`` ran the curve and history benches at every corner and the loop bench at slow (agreement 19.11% against 19.08%, the lock rows, counts and sign unchanged).

Result: CI run 14, the clean-clone CI run of c53505d on the same eight cores, took 106.4 minutes, under the 120-minute cut, and printed 718.6 core-minutes (717.24 for ``signoff/veera.toml`` and 1.33 for ``signoff/dtc.toml``): loop 258.6 (307.8 before), model 55.8 (92.3), standby 49.1 (86.1), dtc_curve 32.5 (61.9), its fault rerun 31.3 (59.5) and dtc_history 18.3 (36.7); the benches that this attempt did not touch took between 20% less (bbpd_sweep) and 5% more (dtc), and the logic bench 1.34 core-minutes against 1.09. The rows took 98.5 minutes and the faults 7.3. It ended with exit 1: the committed model parameter files carried the stamp of the fit deck before its comment was reworded, and the test that compares the stamp with the tree failed, so the RTL and smoke tests did not run. ``make model-params`` on the next commit fits them again, with the same values. SIGNOFF OPEN for ``signoff/veera.toml`` with only the listed jitter, dtc_fine_span and fault dtc_coarse_cap_steps failing, and SIGNOFF PASS for ``signoff/dtc.toml``.

Figures that moved (tt / slow / fast): lms 0.506 / 0.405 / 0.322% (0.579 / 0.310 / 0.535%), spur -36.75 / -36.65 / -35.01 dBc (-36.74 / -35.50 / -35.00), switch 2.170 / 2.501 / 1.761 us (2.160 at tt), relock 1.420 / 1.501 / 1.789 us (1.410 / 1.491 / 1.789), agreement 15.42 / 19.11 / 10.04% (15.48 / 19.08 / 10.08), step ratio 1.105 / 1.126 / 1.107 (1.106 / 1.125 / 1.108), fine span 1.134 to 1.288 / 1.001 to 1.111 / 1.318 to 1.515 (1.134 to 1.289 / 1.002 to 1.112 / 1.322 to 1.518), history 0.26 / 0.29 / 0.19 ps (0.25 / 0.30 / 0.20), and the fault's step ratio 1.138 / 1.160 / 1.192 (1.136 / 1.161 / 1.185). Every met row stays met, and the worst corner of the missed row dtc_fine_span fell from 1.518 to 1.515 at fast; jitter (31.032 ps) reads no DTC figure. The lock rows, power, dtc_range, dtc_inl, the flow rows and the coupling rows read as in the earlier runs that the README and datasheet quote; the other rows were not compared.

The flow, which sign-off starts last, now sets the end of the rows: among up to 30 runnable processes it took 70.1 minutes against 33.9 alone. Running it at a raised priority, as the settling runs are, was not tried.
