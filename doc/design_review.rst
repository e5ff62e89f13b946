Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and were given only the specification and the plan. Each finding below came with a failing case worked by hand. The plan was then fixed, and no limit was eased. A second set of cases, found later by reading the plan and the specification, follows as C1 to C4, and the repairs that the first closed loop needed follow as L1 to L4. Later reviews of the drawn converter (D1 to D5), the ring (N1 to N5), standby wake and mode changes (W1 to W5) and the logic (G1 to G7) follow. Where their fixes are not built yet, their last column names the run that showed each case and the key in ``signoff/pending`` that lists it. The review of the benches (B1 to B5) and the review of the model's measures (M1 to M5) come last.

The last column names the test or run that covers the finding, or the part that will carry it where that part is not built yet. Parts not built yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 797.3 MHz the carry is skipped every 37 cycles and the DTC code jumps about 90 codes. A code that reaches the mux while the 1.5 ns pulse is still in the chain makes refd fall and rise again after the PFD has reset, so up stays on for about 8.8 ns.
     - breaks lock
     - The DTC holds its code in an internal latch that is transparent only while the chain is idle. The code is computed one clk_fb cycle ahead.
     - ``benches/dtc_glitch.sp`` (row ``dtc_glitch_edges``, exactly one refd edge per reference edge at every corner) and the loop bench at 797.3 MHz
   * - R2
     - Sampling up or dn at fb + 0.4 ns read out of window in every cycle, because kit flip-flops hold up and dn until fb + 0.7 to 1.0 ns, and a refd-leading error was reset before the sample.
     - breaks lock flag
     - Two kit flip-flops, one sampling fb at refd + 0.4 ns and one sampling refd at fb + 0.4 ns. The arbiter's sign is captured after it resolves.
     - ``benches/bbpd_sweep.sp`` from -2 ns to +2 ns (rows ``bbpd_*``) and the loop bench's lock flag
   * - R3
     - Standby powered down the DTC, whose input buffer also clocked the logic, and the CP buffer that guards the filter's T-switch.
     - breaks relock
     - A separate always-on refbuf clocks the logic and feeds the DTC. The CP's guard buffer has its own enable.
     - the standby bench (row ``relock``: the filter held through 1 ms at 125 C with the measured droop, then relock on the model) and the logic bench's standby and wake case (``en`` low, ``hold`` and ``guard_en`` high, codes held). The bias block follows ``guard_en``, so it stays on in standby.
   * - R4
     - From a 30% gain error at 437 MHz the residue leaves the window one cycle in eight, so the lock flag and therefore the LMS never started.
     - breaks lms
     - The LMS runs on frequency lock. The lock flag keeps the phase window.
     - ``rtl/veera_lms.sv`` enable, and the model's lms row at 437.0, 450.0, 597.3 and 797.3 MHz from +30% and -30% (met at tt; 450.0 MHz is a listed miss at slow and fast)
   * - R5
     - Near integer channels the loop tracks the residue ramp, and sign(r - 1/2) drives the gain the wrong way.
     - breaks spur
     - The regressor is sign(r - lp(r)) with a one-pole low-pass (alpha = 1/8), updated only where abs(r - lp(r)) > 1/4. A new point's gain is seeded from a converged one scaled by N_old/N_new.
     - ``rtl/veera_lms.sv``, the model's spur row on the 24 near-integer channels at every corner, and ``rtl/veera_point_switch.sv`` with the logic bench's switch case (gain seeded by N_old/N_new)
   * - R6
     - Up and dn overlap 0.4 to 0.85 ns, so a 2% current mismatch moves the lock point 8 to 17 ps from the sampler's decision and the LMS stops at a 2.5 to 6% gain error.
     - breaks lms
     - A 5-bit balance trim in the CP (about 0.25% steps), set by a slow loop that drives the mean of sign(e) to zero.
     - ``benches/cp_trim.sp``, ``rtl/veera_offset_loop.sv`` and the model's lms row with either sign of pump mismatch
   * - R7
     - With beta-multiplier currents the DTC is shortest at slow and its range falls below 2.5 ns.
     - breaks dtc_range
     - CP, DTC and VCO take k*VDD/R currents from an rppd matched to the filter's, so the DTC delay follows R*C.
     - ``circuits/bias.spice`` and the row ``dtc_range`` at every corner (``benches/dtc_range.sp``). At the crossings (``doc/crossings.rst``) the DTC at ss and -40 C finds no operating point, and with a shunt on every node its cycle is 11.18 ns, over the 10 ns period.
   * - R8
     - With beta-multiplier currents Icp*R moves by 0.62x to 1.79x and the phase margin falls to 40 deg at slow.
     - breaks phase margin
     - Icp = k*VDD/R with the filter's rppd, so Icp*R follows VDD alone.
     - ``circuits/bias.spice`` and the row ``phase_margin`` on the model at every corner and band, with R, C1 and C2 fitted from the filter's own bench
   * - R9
     - The spur budget added terms of the same residue in quadrature. Their linear sum is -29.7 dBc.
     - costs spur margin
     - The budget adds them linearly with the extracted INL's phase. The LMS residue target is 0.5%.
     - the spur row, which takes the tone of the model's output time error with the measured DTC curve (schematic until the DTC is drawn)
   * - R10
     - The CPU estimate left out fault reruns and the two-ring pulling runs, and a 30-minute loop run meets the default time-out.
     - risk to CI
     - Every bench sets ``minutes``. The loop run's time at typical is measured first.
     - the loop run's time in the README
   * - C1
     - A 5-bit binary search with one count per bit ends on the last band to one side of the target, up to a full step away. At slow with the top step at 7.6%, band 0 can be kept where band 1 needs only 0.4%, and VCTRL leaves the CP's compliance.
     - breaks lock at slow
     - After the last bit the neighbouring band is counted too and the nearer one is kept. The loop bench's preset already does so.
     - ``benches/veera_bench.py`` preset, ``rtl/veera_band_search.sv``, and case 9 of the logic bench on the model's tt, slow and fast fits: cold starts 0.4% above, in the middle of, and 0.4% below the largest band step in 400 to 800 MHz (bands 0 and 1, 7.39%, at slow). The planted fault ``logic_band_search_neighbour`` must fail it.
   * - C2
     - A band found at -40 C near 800 MHz can need 6.6% of fine range once the tile heats to 125 C, beyond the 6% on either side of VMID.
     - breaks lock over temperature
     - The fine range is sized for half a step plus the band's drift from -40 to 125 C on each side of VMID, and a row keeps one band across the temperature range.
     - VMID moved to 8/19 of VDD, where a band found at VMID at one end of the temperature range still reaches its targets at the other. Row ``band_hold`` (``benches/vco_drift.sp``) at every corner.
   * - C3
     - At a fraction of exactly one half, a low-pass that includes the present sample settles abs(r - lp(r)) at 0.233, below the 1/4 threshold, so the gain never moves.
     - breaks lms at 450, 550, 650 and 750 MHz
     - The comparison uses lp(r) as it was before the present sample is taken in. The lms row's channels get 450 MHz.
     - ``tests/rtl`` ``tb_lms`` cases at a fraction of one half (N = 7 and N = 4, every cycle an update) and the model's lms row at 450.0 MHz
   * - C4
     - The cp's guard buffer could neither sense VCTRL nor reach the T-switch's middle node, because neither port existed.
     - breaks standby droop
     - cp and lf have a ``guard`` port for the T-switch's middle node, and cp has a ``vctrl`` sense input that its buffer follows in standby.
     - port lists of ``circuits/cp.spice`` and ``circuits/lf.spice``, and ``benches/standby_droop.sp`` (droop over 1 ms at 125 C), which the standby bench reads
   * - L1
     - The settling run took about an hour a corner and CI 75 to 100 minutes, because the 800 MHz oscillator stand-in and the output buffer set the time step.
     - risk to CI
     - One phase-domain stand-in of oscillator and divider integrates the ring's phase from VCTRL and emits fb directly, so the settling run has no 800 MHz node. The frequency error comes from the integrated phase. .ci/run prints each bench's CPU time.
     - the loop bench (``cpu_s`` of each corner) and the CPU table of ``.ci/run``. The loop bench still costs 25 to 30 core-minutes a corner, listed as ``ci_cpu``.
   * - L2
     - The transistor cycles rows held at tt only.
     - gap in coverage
     - The rows ``loop_cycles_count`` and ``loop_cycles_correction`` hold at every corner.
     - the loop bench's transistor cycles at tt, slow and fast
   * - L3
     - In the whole transistor loop clk_out stayed high for 300 ns, because the duty integrator started on a rail.
     - breaks the clock at start-up
     - A replica of the skew stage's control legs holds the integrator at its balance point while en is low or clk_out has not toggled, and the integrator's tail starts softly.
     - row ``obuf_startup`` (at most 3 ckv cycles from enable to the first whole clk_out cycle) at every corner, in the buffer bench
   * - L4
     - At an exact tie (0.0 ns) the sampler bench gave no window value, because the window figure rested on the sign's change.
     - gap in coverage
     - The window is sampled at a fixed time after the compared edges, apart from the sign.
     - row ``bbpd_window_in`` at -0.2, 0.0 and 0.2 ns at every corner
   * - D1
     - On the extracted DTC at slow the code latch opens 9.18 to 9.21 ns after ref_buf and closes 1.34 ns after the next edge. Through the extracted coupling to idle, idle_n and clear_n, every rise of sel7 delays the next start by 6.6 to 9.0 ps and tap 0 by 9.3 to 10.7 ps for one cycle.
     - breaks lms and spur at slow
     - Latch the code early enough that the select lines settle before the next start at every corner, and shield idle, idle_n and clear_n from the select lines.
     - The converter of attempt 9 of the steady-edge record is now drawn in the project (wider code latch, both bias branches at four times their current): row ``dtc_history`` (at most 2 ps at every corner) in the history bench (``signoff sim signoff/veera.toml dtc_history --corner C``: 18.31 / 8.47 / 7.03 ps at slow / tt / fast on the converter before it, 1.19 / 1.00 / 0.82 ps on this drawing in that record); the history bench at -40 and 125 C and the shields are listed under ``dtc_project_rows``
   * - D2
     - The fine stage's tail shares nbias with the chain. After three cycles at code 255, code 128 reads +7.6, +3.8, +1.8, +0.9 and +0.4 ps above its steady delay on the following cycles at slow.
     - breaks lms and spur at slow
     - Give the fine stage its own bias branch and isolate the chain's nbias.
     - Built: the fine tail has its own branch (``fbias``), and both branches carry 40 uA. Row ``dtc_history`` covers it, with the trace of ``fbias`` and ``nbias`` on attempts 8 and 9 of the steady-edge record (history at or under 0.14 ps from the fine codes)
   * - D3
     - At slow sixteen fine codes span 331 ps against coarse steps of 350 to 381 ps (0.87 of a step, 1.08 at fast), and steps across first-level mux pairs are about 22 ps shorter than steps within a pair. Tap 15 carries 53 fF against about 11 fF on the other taps.
     - breaks spur
     - A fine span of 1.1 to 1.3 coarse steps at every corner, equal loads on every mux pair, tap 15 buffered, and a calibrated table of coarse-tap offsets in the logic.
     - Rows ``dtc_step_ratio`` (at most 1.3) and ``dtc_fine_span`` (1.1 to 1.3 on taps 0, 8 and 15) in the curve bench, each code held two cycles (``signoff sim signoff/veera.toml dtc_curve --corner C``: step ratio 1.101 / 1.125 / 1.139 at tt / slow / fast, met; fine span 1.145 to 1.325, 1.020 to 1.140 and 1.333 to 1.556, missed at every corner, listed as ``veera:spec:dtc_fine_span``). The coarse-tap table (``tests/rtl/tb_tap_table.sv``) and the fine-span gain in a pipeline stage of its own (``tests/rtl/tb_fine_gain.sv``, ``doc/registers.rst``) close the boundaries in the logic; spur on the model -35.94 / -34.44 / -35.15 dBc at tt / slow / fast (clean-clone CI run of 013384a). Equal mux loads, the folded drawing and end dummies are listed under ``dtc_project_rows``
   * - D4
     - The model's DTC fit measures each code after its predecessor in the list and refers the fine bits to that code, so it reads the history of D1 and D2 as static curve (code 128 after 112 reads +8.8 ps against steady).
     - gap in coverage
     - Hold each code for three cycles in the fit, measure every tap and the fine bits on the taps in use, and model the history term apart.
     - Built (finding M1): the fit holds each code two cycles (a deck's first code three) on all sixteen taps and the fine bits of taps 0, 8 and 15 (``tests/test_model_fits.py``). The history term is not modelled on its own; the history bench bounds it, listed under ``review_drawn_dtc``
   * - D5
     - At fast dtc_range has 43% margin, so the coarse capacitor at a quarter of its area (2.584 ns) passes it. At slow the range is 6.07 ns where the loop needs about 3.3 ns, and one code of the 450 MHz residue is 2.15% of the gain.
     - weak row, breaks lms at slow
     - A range that tracks the corner, and a second entry of the fault aimed at a row on the coarse steps.
     - The fault is caught on this drawing: the dtc bench on a patched copy at fast reads 2.253 ns (``signoff sim signoff/veera.toml dtc --corner fast``). Its second entry, aimed at ``dtc_step_ratio``, is not caught (1.165 / 1.167 / 1.238 at tt / slow / fast on a patched copy), listed as ``veera:faults:dtc_coarse_cap_steps``; a layout fault draws coarse cell 7 without its capacitor and fails LVS (``signoff/dtc.toml``). A range that tracks the corner is listed under ``dtc_project_rows``
   * - N1
     - Of 29.35 ps of jitter at tt the tuning path gives 28.76 ps. The whole ring current of about 46 uA runs through the unfiltered bias chain, of which only 11.3 uA is steered by VCTRL, and flicker gives 82% of the tuning noise at 100 kHz.
     - breaks jitter
     - Filter the fixed part of the ring current and carry only the tuning share through the V-to-I.
     - ``signoff sim signoff/veera.toml noise --corner tt`` and a per-device .noise of the tuning path; ``veera:spec:jitter``
   * - N2
     - The low-noise ring of the jitter attempts mirrors from a 2 um device into a 0.5 um one, so its starve current moves by +43% from -40 to 125 C and its bands drift by 14.6 to 19.0%. The drift bench then divided by zero, which the records had put down to a missing cycle window.
     - breaks band_hold
     - Mirror between equal lengths, and correct the record.
     - ``vco_drift`` at tt on a patched copy of the ring; ``review_ring``
   * - N3
     - In standby at fast and 125 C, 2.57 nA of the 2.54 nA that leaves VCTRL flows into the V-to-I gate (-66 mV/ms at fast, -16 mV/ms at tt).
     - breaks relock margin
     - Park the V-to-I gate in standby.
     - ``benches/standby_droop.sp`` at 125 C; ``standby_droop``
   * - N4
     - The DTC, reference buffer and divider terms of the noise budget are set values (150 uA, 1.5 mS, a 3.32 ns ramp) with no flicker and no term from the DTC's shared bias.
     - gap in coverage
     - Take each term from a .noise run of the block.
     - reading of ``budget/``; ``review_ring``
   * - N5
     - With a 5 ns loop delay the crossover runs 1.21 to 2.08 MHz at slow and 2.48 to 3.46 MHz at fast, and the lowest margin is 52.6 deg. The phase_margin row leaves the loop delay out (3 to 5 deg).
     - weak row
     - Scale the pump current with the band's gain, and put the loop delay into the margin.
     - the fitted parameters of the model bench; ``review_ring``
   * - W1
     - On wake the divider is held in reset for 24 reference cycles with en high and hold high, so up stays set and nothing holds cp_out. The filter takes 85 fC at tt and 174 fC at slow (about 700 and 900 ppm).
     - breaks relock
     - Hold the phase detector in reset until the first fb edge after release, and keep cp_out tied to VCTRL through the guard while hold is high.
     - schematic runs of PFD, pump, filter and bias driven as the standby controller drives them, at tt and slow; ``review_wake``
   * - W2
     - The pump's gate line is parked at VDD in standby and recharges through 10 uA into about 2 pF, so the loop closes with part of its pump current (0.815 V at 260 ns against 0.782 V settled, tt).
     - breaks relock margin
     - Keep the gate line biased in standby and gate the pump at its switches.
     - the same runs; ``review_wake``
   * - W3
     - At ss, 1.14 V and -40 C the output buffer starts after 20.33 cycles and stops and restarts, with 39.6% duty at 800 MHz.
     - breaks duty at a crossing
     - Half the skew capacitor, which mends it on the nominal bench.
     - ``make crossings``; ``crossings_obuf_slow_cold``
   * - W4
     - The VMID switch hangs 38.6 pF on the string that also sets vref, so the bias currents move at band-search entry, and VMID settles in about 0.7 us at slow against the model's 50 ns.
     - model error
     - Buffer VMID or give it its own string, and fit the model's time constant.
     - bias runs at every corner; ``model_simplifications``
   * - W5
     - At slow and 0.84 V the pump trim uses 95% of its range at zero phase error, and the pump's gain falls to 38 to 39 uA. The divider's count bench is in no CI run.
     - weak margin
     - Widen the trim or raise the pump's compliance, so a third of the trim range stays at every corner.
     - ``benches/cp_trim.sp`` at slow; ``review_wake``
   * - G1
     - The logic bench reads model parameters last fitted before three DTC revisions, so its switch and wake cases pass at slow where the model bench's do not settle.
     - gap in coverage
     - Each committed parameter file carries a digest of the circuits, the converter's generator, the fit decks and the fit code it came from, and a test fails when the tree differs. The files were fitted again on the present tree (``make model-params``).
     - ``tests/test_logic_bench.py`` (``test_committed_fits_belong_to_this_tree``, ``test_fit_digest_follows_the_fit_decks``)
   * - G2
     - The register block accepts any integer part from 0 to 15. At 9 the loop would lock near 900 MHz and report lock, and N = 0 divides by zero in the point switch.
     - breaks a user's configuration
     - Refuse a divide ratio outside 4.0 to 8.0 with an error bit, and let only the band search set the calibrated bit.
     - reading of ``rtl/``; ``review_logic``
   * - G3
     - The co-simulation and the model runs use veera_loop_logic, with its own copy of the feedback core's glue, while the flow synthesises veera_logic, and nothing simulates the synthesised netlist.
     - gap in coverage
     - One logic top, and the synthesised netlist run in Icarus with the kit's cells.
     - reading of ``rtl/`` and ``scripts/flow.py``; ``review_logic``
   * - G4
     - The oscillator model's injection term is fixed at zero, and the pulling comparison computes its sideband in Python.
     - gap in coverage
     - Run the injection term in the model.
     - reading of ``benches/veera_model.py`` and ``benches/pulling.py``; ``pulling_ci_bench``
   * - G5
     - The reset test counts unknown outputs only after reset, window enters through one flop, the window's input delay assumes a 4.2 ns converter (6.07 ns at slow), and one failing entry aborts the whole start-up.
     - gap in coverage
     - Count during reset, a two-flop synchroniser, input delays from the drawn converter, and a failure that aborts only its entry.
     - reading of ``rtl/`` and ``flow/veera_logic.sdc``; ``review_logic``
   * - G6
     - The bench scripts import one another in a circle.
     - maintenance
     - Split the shared parts into one module.
     - reading of ``benches/``; ``review_logic``
   * - G7
     - The datasheet let the code bus settle 6 ns after the fb edge; at slow such codes came one reference edge late.
     - wrong figure
     - The measured budget, 5.55 ns, in the datasheet and SDC.
     - ``make code-budget`` (``tests/test_dtc_code_budget.py``) and the flow's setup slack
   * - B1
     - The model, standby, loop and power benches and the ``lf_zero_resistor`` fault rerun read block fits, noise runs, preset runs, the transistor run and the Verilator builds that another bench, corner or the clean run had stored under ``build/shared``.
     - figure not its bench's own
     - The store is gone. Each bench simulates its own presets, fits, noise runs and transistor runs, and builds its own Verilator binaries and co-simulation library in its own run folder. A point that one bench's search asks for twice is kept in that process's memory only.
     - ``tests/test_bench_runs.py`` (``test_two_benches_run_in_their_own_folders_and_read_nothing_of_each_other``, ``test_a_point_asked_twice_runs_once_in_one_bench``) and the clean-clone CI run
   * - B2
     - The store's key opened ``$SIGNOFF_NETLIST``, so a bench that simulated nothing still read as having read its netlist, and the CPU table counted only the runs that a bench made itself.
     - gap in coverage
     - Removed with the store. Every bench's ``cpu_s`` now covers every run that its figures rest on.
     - the CPU table of the clean-clone CI run
   * - B3
     - A clean-clone CI run of 26f38ad printed 304.4 core-minutes, and without the store the work it rests on is 20 to 37 more. On 2 cores that would not end inside the 120-minute cut.
     - CI cost
     - The preset by false position with a fit-seeded band search, the pump trim bisected inside its deck, one transistor probe with the reference held off, and the other cuts of ``doc/attempts/ci_cpu.rst``, attempt 6.
     - the CPU table of the clean-clone CI run; ``ci_cpu``
   * - B4
     - The logic bench reads old fits (G1), the jitter estimate takes the PFD overlap from a constant table, the dtc bench's comment says its codes are measured one by one, and the CPU table gives no total over every configuration.
     - gap in coverage
     - The fits carry their tree's digest (G1). The estimate takes the overlap of its own bench's PFD fit and refuses to run without one. The comment says that the codes are stepped through in one transient. ``scripts/cpu_table.py`` prints one total over every configuration that ``.ci/run`` names.
     - ``tests/test_bench_runs.py`` (``test_noise_estimate_needs_the_fitted_overlap``, ``test_model_jitter_takes_the_overlap_of_its_own_fit``), ``tests/test_cpu_table.py`` (``test_one_total_over_every_configuration``) and the G1 tests
   * - B5
     - Both coupled rings' band banks shared their band nodes, a second coupling path, so the 400 um rhigh alone gave 1.52 MHz.
     - wrong figure
     - Band sources for each ring, enable starts, 320 um rhigh.
     - ``coupling`` (rows coupling_pair_lock, coupling_fit_agreement)
   * - M1
     - The model's DTC fit holds each code for one cycle after a different code, so it reads the chain's memory of earlier codes as curve: on the drawn converter at slow, fine bit 0 on tap 8 reads 8.3 ps against 20.7 ps a code from held codes. It measures taps 0 to 8 and 15, interpolates taps 9 to 14 and copies the fine bits of tap 0 onto every tap.
     - figure not what it names
     - Each code is held for two reference cycles and read on the last edge, a deck's first code for three, since the start still moves its second edge; the 28 delays lie within 0.12 ps of those read after three cycles (``doc/attempts/ci_cpu.rst``, attempt 9). All sixteen taps and the fine bits on taps 0, 8 and 15 are measured (28 codes in seven decks run side by side), each code takes the fine bits of its nearest measured tap, and nothing is interpolated; the history bench judges what held codes leave out.
     - ``tests/test_model_fits.py`` (``test_held_schedule_reads_the_last_cycle_of_each_code``, ``test_held_fit_reads_the_settled_edge_not_the_first``: a wave whose first edge after the start or a change is 40 ps late and whose second after the start is 10 ps late reads the settled delay; ``test_dtc_curve_measures_every_tap_and_interpolates_nothing``, ``test_fine_bits_come_from_the_nearest_measured_tap``, ``test_dtc_curve_rejects_a_dead_fine_bit_on_any_measured_tap``, ``test_fit_runs_hold_every_code_once``, ``test_held_schedule_refuses_bad_input``, ``test_held_fit_fails_on_missing_or_short_waves``) and the model bench at every corner
   * - M2
     - The lms figure compares the gain register with a reference gain chosen among gains that tie on the best code pair. On 450.0 MHz only the step between two codes reaches the sampler, so the register is not observable within about one code, and an ideal converter reads 1.1%.
     - figure not what it names
     - The figure is the gain that the converter realises: the least-squares slope of the delay applied (the fitted curve at each code applied) against the residue times the VCO period over the last 1000 cycles, intercept free, less one. The testbench logs each code with the residue it came from. The register's error is printed beside it as ``lms_register_error_pct``, which no row reads.
     - ``tests/test_model_fits.py`` (``test_realised_gain_of_an_ideal_and_a_two_percent_converter``: under 0.1% for an ideal converter, +2.0% and -2.0% for converters 2% off; ``test_realised_gain_reads_the_miss_of_a_code_pair``: the pair 14.61 ps short on 450.0 MHz reads -1.315%; ``test_realised_gain_refuses_bad_input``), ``tests/test_model.py`` (``test_model_records_each_code_with_its_residue``) and the model bench at every corner
   * - M3
     - The switch and relock runs took the frequency from a two-point slope of the PFD error over 64 comparisons, which reads the converter's pattern as frequency: 64 ps of wander read as 100 ppm, and a switch from 597.3 to 437.0 MHz at tt never settled.
     - figure not what it names
     - The testbench logs at each comparison the last fb edge and the clk_out cycles counted up to it, and the output's frequency is the least-squares slope of its own time error over the 64 comparisons against the frequency that the divider's integer and fraction give. The 100 ppm, the lock flag and the 5 us and 3 us stay.
     - ``tests/test_model_fits.py`` (``test_settling_under_the_converter_sawtooth``: 150 ppm under a 50 ps sawtooth reads 150 ppm within 16 and never settles, 50 ppm under it settles; ``test_output_ppm_reads_an_offset_with_its_sign``, ``test_settle_time_after_a_step_and_a_late_lock``, ``test_settle_time_rejects_unsettled_or_short``) and the model and standby benches at every corner
   * - M4
     - No combination of the converter changes was ever run on the model: attempt 12 of the steady-edge record, its hand-edited netlist and the fine-span gain of the fine-gain record were each judged alone against a tree that missed for other causes.
     - decision not made
     - Run, on the corrected model at every corner, the converter in the project, attempt 9 and attempt 12 as drawn and as hand-edited, each with and without the fine-span gain, and the history bench on attempt 12, and name the combination that the converter's redesign builds.
     - ``signoff sim signoff/veera.toml model --corner tt,slow,fast`` on copies of the tree with each converter, and ``dtc_history`` on attempt 12 (``doc/attempts/dtc_steady_edges.rst``, "The converters on the corrected model", which names the combination; ``doc/attempts/dtc_fine_gain.rst``, attempt 7): attempt 9 as drawn and attempt 12's hand edit, each with the fine-span gain, meet lms, spur and switch at every corner; the hand edit was made again from its record, as the edited netlist was not kept
   * - M5
     - The drawing of attempt 12 gives fine spans 16 to 26% below its hand-edited netlist and a short step into tap 8: the resistor and diode sit at the block's left end while the fine tail is at its right, so one diode finger mirrors across most of the block, and the Metal2 column rule and every column moved.
     - design gap
     - Compare the extracted resistor, diode and tail lines with the hand edit before the next drawing. Read: the devices match, but the drawn ``fbias`` line couples 12.5 fF to ``coarse``, whose rise starts the fine ramp, against 1.5 fF on the netlist that was edited; the next drawing puts the bias beside the tail and shields ``fbias``.
     - reading of the extracted netlists of attempts 9 and 12 (``doc/attempts/dtc_steady_edges.rst``, "Bias lines of attempt 12's drawing against its hand edit"); the size of the coupling's effect was estimated, not simulated apart
