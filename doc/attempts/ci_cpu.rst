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
