Real-number model
=================

The model of VEERA is a set of event-driven SystemVerilog modules in ``model/``, one for each analog block, wired by ``model/veera_model.sv`` with the ports of the analog IP. The loop values are not constants of the model. At each corner the model bench measures the blocks on transistors and writes a parameter file, and the modules read it at time zero. Verilator runs the model with the loop logic of ``rtl/``. A run of 30,000 reference cycles takes about 0.7 s of CPU.

Ports
-----

The ports are those of ``.subckt veera`` in ``circuits/veera.spice``. Because ``ref`` is a reserved word in SystemVerilog, the reference input is the escaped identifier ``\ref`` (connect it as ``.\ref (reference)``). The four outputs after ``vctrl`` observe the model and have no pin on the IP.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - ``\ref``, ``en``, ``guard_en``, ``hold``, ``vmid_en``, ``mmd_rst``
     - in
     - as on the IP (``guard_en`` has no effect in the model)
   * - ``band[4:0]``, ``code[7:0]``, ``mod[3:0]``, ``trim[4:0]``
     - in
     - as on the IP
   * - ``clk_ref``, ``fb``, ``sign``, ``window``, ``clk_out``
     - out
     - as on the IP
   * - ``vctrl``
     - out, real
     - filter voltage in volts
   * - ``phase_error``
     - out, real
     - fb minus refd of the last comparison in seconds (positive when the reference leads)
   * - ``phase_strobe``
     - out
     - toggles once for every comparison, when ``phase_error`` is updated
   * - ``frequency``
     - out, real
     - oscillator frequency in Hz over the present half cycle

Blocks
------

Each module follows its block's equation.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Behaviour
   * - ``veera_bias_model``
     - Raises ``ready`` and drives ``vmid`` a fixed 150 ns after ``en``. The blocks that the bias feeds run only while ``en`` and ``ready`` are high.
   * - ``veera_refbuf_model``
     - A pulse of 1.5 ns on ``clk_ref`` at every rising reference edge, after the measured buffer delay.
   * - ``veera_dtc_model``
     - refd follows each ``clk_ref`` edge by the measured delay of the code held at that edge, from a table of 256 entries.
   * - ``veera_pfd_model``
     - Tri-state detector. Up is set by refd, dn by fb, and both are cleared the measured overlap after the later edge.
   * - ``veera_bbpd_model``
     - ``sign`` is 1 when refd led fb by more than the measured offset, and ``window`` is 1 when the error lies inside the measured lead and lag half-widths. Both change the measured resolution time after the later edge.
   * - ``veera_cp_model``
     - Sources the measured up current while up is high and sinks the measured down current of the present trim code while dn is high.
   * - ``veera_lf_model``
     - Integrates the filter exactly between events (see below). In hold the pump is cut off and the charge level moves at the measured droop rate. With ``vmid_en`` both nodes settle to VMID with a 50 ns time constant.
   * - ``veera_vco_model``
     - Steps its phase by half a cycle at a time (see below) and toggles ``ckv``.
   * - ``veera_mmd_model``
     - Counts ckv rising edges against the live modulus, as the 2/3 chain reads the modulus late in each period, and emits an fb pulse of the measured width the measured delay after the last one.
   * - ``veera_obuf_model``
     - ``clk_out`` follows ``ckv`` by 0.2 ns.

The filter is held as the charge-weighted mean :math:`\bar v = (C_1 v_1 + C_2 v_2)/(C_1+C_2)` and the voltage :math:`d = v_2 - v_1` across the zero resistor. For a pump current :math:`I` held over a time :math:`t`,

.. math::

   \bar v(t) = \bar v(0) + \frac{I t}{C_1+C_2}, \qquad
   d(t) = d_\infty + (d(0) - d_\infty)\,e^{-t/\tau}, \qquad
   d_\infty = \frac{I R C_1}{C_1+C_2}, \quad \tau = \frac{R C_1 C_2}{C_1+C_2},

and :math:`v_\mathrm{ctrl} = v_2 = \bar v + d\,C_1/(C_1+C_2)`. The filter is brought up to date at every pump event and at every ckv edge, so the oscillator always reads a fresh control voltage.

The oscillator carries the injection term of Adler's equation extended to a phase-modulated injection:

.. math::

   \frac{d\theta}{dt} = 2\pi f(b, v_\mathrm{ctrl}) - \omega_\mathrm{lock} \sin(\theta - \theta_\mathrm{inj}(t)), \qquad
   \theta_\mathrm{inj}(t) = 2\pi f_\mathrm{inj} t + \beta \sin(2\pi f_m t), \qquad
   \omega_\mathrm{lock} = \frac{\omega_0}{2Q}\frac{I_\mathrm{inj}}{I_\mathrm{osc}}.

The parameter ``vco_injection_ratio`` is :math:`I_\mathrm{inj}/(2 Q I_\mathrm{osc})`, so that the one-sided lock range is that ratio times the frequency. It is zero unless a run sets it. A neighbouring tile coupled through the coupling bench's rhigh pulls each ring by half of the pair's lock range, so that ratio is f_L/(2 f_0), or alpha/Q over 4: 0.00125 for the pair's 1.999 MHz at 797.2 MHz (alpha/Q 0.00501, schematic, ``coupling``, clean-clone CI run of 0be837c on eight cores). The phase difference is evaluated once every half cycle, which is exact enough because it moves at the beat frequency, far below the oscillator's.

The tuning law of band :math:`b` is a parabola about 0.57 V through the three measured points, and is continued along its end slope outside 0.30 to 0.84 V:

.. math::

   f(b, v) = f_b + k_b (v - 0.57) + c_b (v - 0.57)^2 .

Parameters
----------

The parameter file holds one ``name value`` line for each number, and tables as ``name_index``. Lines beginning with ``#`` are comments. The model stops at time zero when a name is missing. ``tests/cases/model_tt.params``, ``model_slow.params`` and ``model_fast.params`` are the files written by the model bench at the three corners, and the logic bench runs on each. ``make model-params`` writes them again. Each file's second line carries a digest of the circuits, ``layout/dtc.py``, the fit decks and the fit code that it came from, and ``tests/test_logic_bench.py`` fails when the tree gives another digest, so that the logic bench never runs on fits of an older tree. The kit is not in the digest.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Name
     - Meaning
     - Source
   * - ``vco_center_hz_B``, ``vco_slope_hz_per_v_B``, ``vco_curve_hz_per_v2_B``
     - parabola of band B (0 to 31) about 0.57 V
     - ``benches/fit_vco.sp``
   * - ``dtc_delay_s_C``
     - delay from ``clk_ref`` to refd at code C (0 to 255)
     - ``benches/fit_dtc.sp``
   * - ``refbuf_delay_s``
     - reference to ``clk_ref``
     - ``benches/fit_dtc.sp``
   * - ``cp_up_a``, ``cp_down_a_T``
     - up current at trim 16, down current at trim T (0 to 31), both at 0.57 V
     - ``benches/fit_cp.sp``
   * - ``lf_r_ohm``, ``lf_c1_f``, ``lf_c2_f``
     - filter values
     - ``benches/fit_lf.sp``
   * - ``pfd_overlap_s``
     - up and dn overlap near zero phase error
     - ``benches/fit_pfd.sp``
   * - ``bbpd_offset_s``, ``bbpd_window_lead_s``, ``bbpd_window_lag_s``, ``bbpd_resolve_s``
     - sampler offset, window half-widths, and the time from the later edge to a change of sign
     - ``benches/fit_pfd.sp``
   * - ``mmd_delay_s``, ``mmd_width_s``
     - last ckv edge of a period to fb, and the fb pulse width
     - ``benches/fit_mmd.sp``
   * - ``lf_droop_v_per_s``
     - filter drift in hold
     - ``benches/standby_droop.sp`` in the standby bench, else zero
   * - ``obuf_delay_s``, ``bias_start_s``, ``lf_vmid_tau_s``, ``refbuf_width_s``, ``dtc_width_s``
     - timing that the loop's figures do not depend on
     - fixed in ``benches/veera_model.py`` (not measured)
   * - ``vco_injection_ratio``, ``vco_injection_hz``, ``vco_injection_pm_rad``, ``vco_injection_pm_hz``
     - injection from a neighbouring oscillator
     - zero in the model bench

The fits work as follows.

* Oscillator: the ring with the bias block and its ckv load is run at 0.30, 0.57 and 0.84 V in band 0 and in each band with one bit set (1, 2, 4, 8, 16), all in one ngspice process, six cycles each at 50 steps a cycle, each run stopping at its seventh edge. The bank is binary, so every other band is composed by adding each set bit's period step to band 0's period. In earlier runs of the same deck that also measured band 31, the composed band 31 at 0.57 V was 313.0 against 315.0 MHz at tt, 232.1 against 232.7 MHz at slow and 422.4 against 426.5 MHz at fast.
* DTC: seven transients side by side on the extracted converter with the bias block, each holding four codes for two reference cycles each (its first code for three) and reading the last edge of each, so that no code is read on the first edge after its select lines switched. Read after two cycles, the delays lie within 0.12 ps of those read after three (``doc/attempts/ci_cpu.rst``, attempt 9). The 28 codes are every tap (0, 16, ..., 240) and fine bits 1, 2, 4 and 8 on taps 0, 8 and 15. Each code takes its tap's measured delay and the fine bits of the nearest measured tap (taps 0 to 4 those of tap 0, 5 to 11 of tap 8, 12 to 15 of tap 15); nothing is interpolated, and the fit fails on a missing code, a coarse step that does not rise or a dead fine bit. The log gives each held delay and the composed code 255 against the measured 240. What held codes leave out, the code history, is judged by the history bench. Each transient steps at most 20 ps, which moves the delays by 0.05 to 0.23% against 10 ps (+1.4 to +5.6 ps over the three corners, ``make model-params``) and the difference between a code's first and second cycles by 0.01 ps at most (tt, ``doc/attempts/ci_cpu.rst``, attempt 11). The seven decks took 188 to 214 core-seconds each at tt with a 10 ps step, and the model bench at tt 1,122.5 core-seconds with 20 ps against 1,826.4 with 10 ps, each beside other runs on the host of CI runs 12 to 14.
* Filter: an AC run of ``circuits/lf.spice`` from 10 kHz to 100 MHz, with the current into cp_out and the voltage at vctrl. R, C1 and C2 are fitted to the admittance by Gauss-Newton. The fit fails if it misses any point by more than 5%.
* Phase detector and sampler: one transient at 5 ns a cycle in which fb moves by a different error each cycle (plus and minus 0.02 to 0.8 ns). The overlap is read where the error is 50 ps or less, and each window edge lies midway between the last error inside and the first outside, so it is known to 25 ps. The errors alternate in sign, so sign changes every cycle, and its resolution time is the mean delay of those changes.
* Divider: ckv at 600 MHz from a kit inverter and modulus 4, with the fb load of the loop. The delay is taken from the last ckv edge of each period to fb.

Running the model
-----------------

The model bench runs inside sign-off. While you work on a block, run it at one corner:

.. code-block:: sh

   signoff sim signoff/veera.toml model --corner tt

It measures the blocks, writes ``model.params`` in its run folder, generates the model with ``veera_loop_logic`` for the loop runs and with ``veera_logic`` for the switch, compiles the Verilator runtime once for both at -O2, runs it, and prints its figures. To renew the parameter files of the logic bench after a block changes, run ``make model-params``.

Every model run presets the logic and starts in lock. The band is the one that reaches the channel nearest 0.57 V, the filter starts at the control voltage that gives the channel, and the first reference edge is placed so that its refd edge leads the first fb edge by the requested phase.

The reference DTC gain of a channel is the gain that best cancels the residue with the measured curve, over the residues that the channel's accumulator visits (a least-squares fit with a free constant delay, searched in steps of one gain LSB). On most channels it equals the period over the curve's slope. On 450.0 MHz the accumulator visits two residues only, and the right gain is then the curve's chord between their codes. Where two code pairs cost the same, the gain is the mean over both. Ties are taken at one part in a million, so that a parameter file gives the same gain as the bench.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Run
   * - ``phase_margin_deg``
     - ``budget.loop.phase_margin`` with the fitted Icp, R, C1 and C2, at both ends of the part of 400 to 800 MHz that each band covers, with the local oscillator gain and N. The smallest is printed.
   * - ``lms_error_pct``
     - 30,000 reference cycles at 437.0, 450.0, 597.3 and 797.3 MHz, from a gain 30% high and 30% low, with the trim 8 steps (about 2%) each side of balance and the offset loop running. The error is that of the gain the converter realises: over the last 1000 cycles, the least-squares slope of the delay applied (the fitted curve at each code applied) against the residue that the code came from times the VCO period, with a free intercept, less one. The largest magnitude is printed. ``lms_register_error_pct`` beside it is the mean gain register of the same cycles against the reference gain, which no row reads: on 450.0 MHz only the step between two codes reaches the sampler, so the register is not observable within about one code there, and an ideal converter reads 1.1% on it.
   * - ``spur_dbc``
     - Every channel at k x 100 MHz plus or minus 0.1, 0.3 and 1.0 MHz inside 400 to 800 MHz (24 channels), from the reference gain. The LMS runs 6000 cycles, and the next 10,000 give the output's time error at each fb edge (the fb time less the clk_out cycles counted up to it over the channel frequency). After its mean and drift are removed, ``budget.spur.find_tone`` finds its largest tone of amplitude :math:`a`, and the spur is :math:`20 \log_{10}(\pi f_\mathrm{out} a)`. The largest over the channels is printed.
   * - ``switch_us``
     - The four stored points are 797.3, 437.0, 450.0 and 597.3 MHz. For every pair, ``veera_logic`` holds the two as points 0 and 1, locks on point 0 from a cold start, then switches to point 1 and back. The time runs from the command to the last moment after which the output's frequency stays within 100 ppm of the new point's with the lock flag set, for 200 more cycles. The worst of the twelve switches is printed.
   * - ``jitter_ps``
     - ``measure_jitter`` of ``benches/veera_noise.py`` (the ring's impulse sensitivity and .noise at bias points) with the fitted loop, at the typical corner only. It is an estimate, not a jitter seen in a transient.

The output's frequency in the switch and relock runs is the least-squares slope of its own time error over the last 64 comparisons: at each comparison the testbench logs the last fb edge and the clk_out cycles counted up to it, and the time error is that edge less the count over the frequency that the divider's integer and fraction give. The PFD error is not used, because it carries the converter's pattern of up to about 64 ps, which a two-point slope over 64 cycles read as up to 100 ppm.

Note that the spur is taken from the output, not from the PFD error. The output follows the PFD error times the open-loop gain only for errors that enter at the reference. The trim loop and the LMS dither the pump at a few hundred kHz, and those steps appear in the PFD error while the loop keeps them off the output. In a hand run of the model with the slow corner's fit, on 699.9 MHz the PFD error times the fitted loop's gain gave +6.1 dBc while the output's own time error gave -39.6 dBc. On 799.7 MHz, where the residue dominates, the two agreed (-37.0 and -36.8 dBc).

The standby bench runs at 125 C at every corner. It fits the model, runs ``benches/standby_droop.sp`` at the control voltage of 797.3 MHz, and gives the model the measured droop (``droop_mv`` over 1 ms) as a rate. ``veera_logic`` locks on 797.3 MHz, stays 100,000 reference cycles (1 ms) in standby, and wakes. ``relock_us`` is the time from the wake to 100 ppm of the output's frequency with the lock flag set, in the same way as a switch.

The margin bench (``benches/veera_model.py margin``) prints the same ``phase_margin_deg`` from its own fits of oscillator, pump and filter alone, which are all that the margin reads. It is the project row loop_margin, and the planted fault of the filter's zero resistor reruns this bench, not the model bench.

The standby bench and the loop bench's step response take the same held-code DTC fit as the model bench. A fit of codes 0, 240 and 255 alone, and one of the sixteen taps and code 255, were tried for both and moved their figures (relock by up to 50 ns at slow, agreement by up to 3.2 points), so both keep the held-code fit (``doc/attempts/ci_cpu.rst``, attempt 10).

``fitted_band(params)`` gives the band and VCTRL of 797.3 MHz on the fitted curves. ``phase_step_response(corner, params, preset, phase_s, cycles)`` takes the parameters of ``fit_blocks`` at the corner and a preset of band, VCTRL, DTC gain (codes a period times 64) and trim, uses each as given, places the reference edge ``phase_s`` ahead, and returns the PFD phase error of each of the first ``cycles`` comparisons.

The loop bench fits the blocks once at its corner and runs the model from the settling run's own start: the preset band, gain and trim, the VCTRL at which the fitted curve gives 797.3 MHz, and the first phase error that the settling run measured. ``step_error_pct`` is the largest difference of the two responses over the first 80 reference cycles, in percent of that first error. The settling run has the phase-domain stand-in of oscillator and divider and every other block on transistors, so the row compares the model with that run.

Results
-------

Every figure below comes from the model fitted to the blocks at each corner, with the extracted DTC and its held-code fit, in the clean-clone CI run of 7d6b8a6 (``bash .ci/run``): the model bench at each corner, and the standby bench at each corner at 125 C. The LMS figure is the realised gain; the gain register's error is printed beside it.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Phase margin
     - 58.71 deg
     - 59.98 deg
     - 58.82 deg
     - at least 50 deg
   * - LMS, realised gain error
     - 0.327%
     - 0.693%
     - 0.252%
     - at most 1%
   * - LMS, gain register against the reference gain (no row)
     - 0.475%
     - 2.947%
     - 0.901%
     -
   * - Fractional spur
     - -31.59 dBc
     - -23.81 dBc
     - -36.14 dBc
     - at most -32 dBc
   * - Switch time, worst of twelve
     - 2.130 us
     - 2.481 us
     - 1.730 us
     - at most 5 us
   * - Integrated jitter (estimate)
     - 31.03 ps
     - not run
     - not run
     - at most 12 ps, tt only
   * - Droop over 1 ms at 125 C
     - -1.592 mV
     - -2.608 mV
     - -19.604 mV
     -
   * - Relock after 1 ms of standby at 125 C
     - 1.370 us
     - 1.511 us
     - 1.790 us
     - at most 3 us
   * - CPU time of the model bench
     - 1232.6 s
     - 1208.2 s
     - 1107.3 s
     -

Two figures miss their limit.

* Spur at tt and slow: the worst channels are 799.9 MHz at tt and 700.3 MHz at slow, by the bench's log, where the residue sweeps the whole curve, so the drawn converter's uneven coarse steps and its fine span at each boundary set the tone. The comparison of converters on this model is in ``doc/attempts/dtc_steady_edges.rst`` ("The converters on the corrected model").
* Jitter: the estimate is 31.0 ps, of which 30.5 ps is noise referred to the oscillator's control input (tuning mirrors and bias). The ring's own devices give 5.0 ps (white) and 3.0 ps (flicker), and the pump 1.3 ps.

Limits of the model
-------------------

* The oscillator and sampler tables are interpolated from a subset of points, and the DTC's fine part is composed from its four bits on the nearest of taps 0, 8 and 15, to keep the bench's cost down. The checks in the log show the size of that error.
* The output buffer delay and the bias start-up are fixed values. They shift the timing by a constant and do not enter the loop's figures.
* The pump's charge error per pulse and its mismatch against the control voltage are not modelled, and the trim table is taken at 0.57 V.
* The oscillator reads the control voltage at its last edge, so the pump's effect reaches it up to half a cycle late.
* The model has no noise. Jitter comes from the noise bench, not from the model.
