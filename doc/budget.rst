Loop, noise, spur and pulling budget
====================================

The ``budget`` package holds the linear model of the loop and the three calculations built on it: the jitter estimate, the fractional spur and the pulling sideband. The model bench calls these functions with the loop values that it measures at each corner. You can also run the jitter estimate on its own as the ``noise`` bench, which simulates the ring and the pump at one corner and prints the jitter with its breakdown.

Loop
----

The loop is a type II, third-order charge-pump loop. The filter is R in series with C1, with C2 across both, so its impedance is

.. math::

   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2)\,(1 + s R C_1 C_2 / (C_1 + C_2))}

and the open-loop gain, divider included, is

.. math::

   G(s) = \frac{I_{cp}}{2\pi} Z(s) \frac{2\pi K_{vco}}{N s} e^{-s t_d}

``budget.loop.phase_margin`` finds the unity-gain crossover by bisection (the magnitude falls at every frequency) and takes the phase there from its terms, so it never wraps. ``budget.loop.closed_loop`` gives the transfer functions that the noise budget uses:

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Source
     - Input
     - Transfer to the output phase
   * - reference path (DTC, reference buffer, divider, PFD)
     - phase at the PFD (rad)
     - N G/(1+G)
   * - charge pump
     - pump current (A)
     - (2 pi/Icp) N G/(1+G)
   * - filter resistor
     - noise voltage in series with R (V)
     - (2 pi Kvco/s) C1/(C1 + C2 + s R C1 C2) / (1+G)
   * - oscillator
     - free-running phase (rad)
     - 1/(1+G)

With the plan's values (Icp = 50 uA, R = 9 kOhm, C1 = 36 pF, C2 = 2.4 pF, Kvco = 240 MHz/V, N = 8) the function gives 61.9 deg at 2.01 MHz, and 58.3 deg with a 5 ns sampling delay. These two figures are arithmetic on the plan's values, not a simulation. The phase margin row takes its figures from the model bench, which passes the values measured at each corner.

Jitter estimate
---------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter is an estimate from simulated sensitivities and device noise. It is never a random jitter measured in a transient. The estimate is made at 797.3 MHz on the schematic and integrated from 10 kHz to 50 MHz.

Oscillator
~~~~~~~~~~

The ring's impulse sensitivity function is measured in one transient (``benches/vco_isf.sp``). The ring of ``circuits/vco.spice`` runs in the band and at the VCTRL of 797.3 MHz, with its bias block and its real loads. It receives 24 kicks of 1 fC on its first node (10 ps triangles), one every 4 cycles, at phases that step by the golden ratio of a cycle so that they spread evenly whatever the exact period. An identical copy with its own bias runs unkicked in the same transient. Each edge of the kicked ring is compared with the same edge of the copy, so that the slow drift of the period while the bias settles cancels. The step in that delay across a kick gives the phase shift, and the sensitivity is s(x) = dphi/dq in rad/C at the kick's phase x.

The noise of the ring's devices comes from ``.noise`` at 24 bias points along one cycle of the copy (``benches/vco_noise.sp``). At each point the three ring nodes are held at their voltages at that phase, and the noise current into the first node is split by device: the first stage's PMOS (pull-up), its NMOS (pull-down), and the rest (shared), which is chiefly the tuning mirrors and the bias that every stage shares. Note that the deck uses the sparse solver, because KLU breaks ``.noise``.

Following "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee), with the noise cyclostationary, the ring's own noise is

.. math::

   L(f) = \frac{3}{8\pi^2 f^2}\Big(\overline{s^2 S_w} + \sum_{\mathrm{up,down}} \big(\overline{s\sqrt{S(f) - S_w}}\big)^2\Big)

where the bar is the mean over the cycle, S_w is the white level (the density at 1 GHz) and S(f) - S_w is the low-frequency excess. The first term is the white noise folded from every harmonic (Gamma_rms). In the second, each device injects with one sign, so its excess converts only through the cycle mean of the weighted sensitivity (Gamma_dc), and the three stages add in power.

The shared noise moves every stage at once, which is frequency modulation, so it is not taken through the sensitivity function. Its density at the tuning node is referred to VCTRL by the node's low-frequency gain from VCTRL (a second ``.noise``) and taken through the oscillator gain, L(f) = Kvco^2 S_v / (2 f^2). The low-frequency gain is used at every offset because the ring follows its tuning node at once, while the gain from VCTRL rolls off above the tuning path's pole. Referred from ptune it holds every source of the tuning path and is the upper bound that the total uses. Referred from ntune it leaves out the PMOS mirror's own noise and is a lower bound, which the bench prints beside it.

Other sources
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Source
     - How it is found
     - Status
   * - charge pump and its bias
     - ``.noise`` of the pump with up and down both on and its output held at VCTRL, fed by the bias block, times the PFD overlap over the reference period (0.47 ns at tt, from the sampler bench)
     - simulated density, duty cycle from a bench figure
   * - filter resistor
     - 4kTR of the loop's R
     - device figure
   * - DTC
     - edge jitter sqrt(2 kT gm t)/I of a 150 uA cell with a 0.2 V overdrive over a 3.32 ns ramp (the full range at tt)
     - estimate
   * - reference buffer
     - the same formula, 100 uA over 0.2 ns
     - estimate
   * - divider and PFD
     - the same formula, 200 uA over 0.5 ns
     - estimate

The reference path's edge jitter is white and sampled once a reference cycle, so its density at the PFD is sigma^2/(f_ref/2) in s^2/Hz. The 2.7 MHz residue tone of the plan's budget is deterministic and is not part of this estimate. The spur calculation covers it.

Results
~~~~~~~

The figures below come from ``signoff sim signoff/veera.toml noise --corner tt`` on the schematic, with the plan's filter and pump (Icp = 50 uA, R = 9 kOhm, C1 = 36 pF, C2 = 2.4 pF), N = 7.973, and the band, VCTRL and oscillator gain of the loop bench's preset at tt (band 4, 0.635 V, 252 MHz/V). At other corners the bench finds them with the loop bench's band search. When you call ``measure_jitter(corner, loop_params)`` from another bench, pass the loop values measured at that corner, and the band and VCTRL if you have them.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Figure
     - tt
     - Plan's budget
   * - ring frequency in band 4 at 0.635 V
     - 798.6 MHz
     -
   * - node capacitance from the kicks, swing
     - 40.6 fF, 1.165 V
     -
   * - Gamma_rms, Gamma_dc (q_max = C V_swing)
     - 1.08, -0.14
     -
   * - free-running L(1 MHz), all oscillator parts
     - -79.1 dBc/Hz
     -
   * - VCO stages, white
     - 4.83 ps
     - 6 ps for the VCO
   * - VCO stages, flicker
     - 2.99 ps
     -
   * - VCO tuning mirrors and bias (upper, lower bound)
     - 28.74 ps, 26.09 ps
     -
   * - charge pump and bias
     - 1.21 ps
     - 3 ps with the filter
   * - filter resistor
     - 0.51 ps
     -
   * - DTC (estimate)
     - 0.40 ps
     - 2 ps with the buffer
   * - reference buffer (estimate)
     - 0.12 ps
     -
   * - divider and PFD (estimate)
     - 0.13 ps
     - 1.5 ps
   * - integrated jitter, 10 kHz to 50 MHz
     - 29.33 ps
     - 12 ps (specification)

The estimate misses the specification's 12 ps by a wide margin, and the ring's tuning path sets it. Its noise referred to VCTRL is about 0.6 uV/rtHz from 1 to 10 MHz and 4 uV/rtHz at 10 kHz, because only about a fifth of the tuning current comes from VCTRL while the bias and the mirrors add their full noise. The oscillator gain of 252 MHz/V turns this into frequency noise that the loop cannot suppress above its 2 MHz bandwidth. The ring's own stages (5.7 ps together) and every other source (1.4 ps together) fit the plan's budget. With the plan's 4 ps residue tone added in power, the tuning path must come down by about 9.5 dB for the row.

A hand run of the deck's ptune analysis at tt with per-device summaries shows where the tuning path's noise comes from:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Devices
     - Share at 1 MHz
     - Share at 10 MHz
   * - bias block (its MOSFETs)
     - 41%
     - 68%
   * - ibias mirror and fixed share of the ring (xmp_ibias, xmp_fixed)
     - 18%
     -
   * - tuning mirrors (xmn_tune, xmn_tune_p, xmp_tune)
     - 33%
     -
   * - V-to-I (xmp_v2i, xmp_v2i_copy, xmn_v2i)
     - 5%
     -

Filtering the bias feed of the ring (its ibias line) with rppd and cap_cmim below about 100 kHz could remove most of the first two rows without touching the VCTRL path. The tuning mirrors carry VCTRL inside the loop, so their own noise must come down through their size and degeneration instead.

The kicked run was checked once at tt with 30 kicks, 5-cycle gaps and a 30 ns warm-up. The rms sensitivity was 23.44 rad/pC with 0.5 fC kicks and 23.12 rad/pC with 2 fC kicks at 200 steps a cycle, and 23.48 rad/pC with 1 fC kicks at 400 steps a cycle, so the kicks are small enough and the time step fine enough. Within a gap between kicks, the delay against the copy spreads by 33 fs at most, against shifts of several ps.

.. figure:: phase_noise.png

   Output phase noise by source at 797.3 MHz, tt. An estimate from ``.noise`` and the impulse sensitivity function on the schematic (the ``noise`` bench run above, drawn by ``scripts/plot_phase_noise.py``).

The estimate has these limits:

- The device noise at each bias point is a DC ``.noise``, so the stage's internal nodes sit at their DC values and not at their values in the cycle.
- The ring's noise is measured at 798.6 MHz and scaled by the square of the frequency ratio to 797.3 MHz.
- Each node's noise is taken from the first node, and the three nodes are taken as alike.
- The upper bound of the tuning path applies the PMOS mirror's own noise to both edges. The lower bound leaves it out.

Spur
----

``budget.spur.spur_dbc`` takes the PFD phase errors of the real-number model, one a reference cycle in seconds. Their mean and linear drift are removed first, because a drift is a frequency error and not a spur. The sequence is then Hann-windowed and transformed with 8x zero-padding, and the largest weighted bin from two bins above DC up to half the reference rate is taken. Its frequency is refined on a grid of 129 points over one bin either side, by the unweighted amplitude.

The weight depends on what the sequence holds. The model records the loop's own PFD error (fb against refd), and the output moves by G times that error, which is the same as the error injected at the PFD shaped by the closed loop's G/(1+G). This is the default (``measured_in_loop=True``). The plan's budget counts injected errors, so with ``measured_in_loop=False`` each tone passes G/(1+G) instead. Note that a loop error read as an injected one would put an in-band spur lower by the magnitude of 1+G, about 40 dB at 100 kHz. A tone of amplitude a (in seconds) becomes an output phase of beta = 2 pi f_out a times the weight at its frequency, which is the reference phase times f_out/f_ref, and the spur is 20 log10(beta/2). Pass the loop that the model fitted as ``loop``, because the plan's loop is used otherwise. A 10 ps periodic error injected well inside the loop's bandwidth gives -32.0 dBc at 800 MHz, as in the plan, and the loop's own error for the same injection gives the same spur within 0.1 dB.

``budget.spur.sideband_dbc`` measures the larger sideband at a given offset from the largest tone of a waveform, with the same window and search. It serves the pulling runs.

Pulling
-------

``budget.pulling`` holds Adler's equation and its extension to phase-modulated injection into a controlled oscillator, from "Mutual Injection Pulling Between Oscillators" (Razavi), Section II, Eq. 5, and Section IV, Eq. 16. The lock range on one side is w0/(2Q) Iinj/Iosc, as in "Behavioral Models of Frequency Pulling in Oscillators" (Heidari and Abidi), in the derivation of Adler's equation.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Function
     - Result
   * - ``lock_range_hz(f0_hz, q, injection_ratio)``
     - f0/(2Q) Iinj/Iosc
   * - ``adler_beat_hz(offset_hz, lock_range_hz)``
     - sqrt(offset^2 - lock_range^2) outside the lock range, zero inside
   * - ``adler_simulate(offset_hz, lock_range_hz, beats, steps)``
     - the beat from a fixed-step RK4 integration of Adler's equation, counted from its 2 pi slips
   * - ``open_loop_sideband_dbc(offset_hz, lock_range_hz)``
     - 20 log10(lock_range/(2 offset)), for a free-running oscillator well outside its lock range
   * - ``closed_loop_sideband_dbc(offset_hz, lock_range_hz, loop)``
     - 20 log10(lock_range/offset x abs(1/(1+G))/2)

In the loop, the injection is a frequency disturbance of the lock range at the offset (Section IV, Eq. 19), which is a phase of lock_range/offset at the oscillator, and the loop suppresses it by its high-pass 1/(1+G). For a second-order loop this is Eq. 23 of the same paper, and the tests check it against that form.

Running it
----------

Run the jitter estimate at one corner with::

   signoff sim signoff/veera.toml noise --corner tt

It prints each source's jitter, the total as ``jitter_ps`` and its CPU time as ``cpu_s`` last, and writes ``phase_noise.csv`` in its run folder. At tt it took 76 to 98 s of CPU time, depending on the load of the machine. At slow it also searches for the band and VCTRL with the loop bench's oscillator runs, and took 165 s. That run found band 0 at 0.6607 V and 164 MHz/V, and gave 28.10 ps (tuning path 26.80 ps, lower bound 24.07 ps, stages 6.56 ps white and 5.16 ps flicker). Draw the plot from that run with::

   python3 scripts/plot_phase_noise.py build/signoff/veera.sim.noise/spec/noise/tt/phase_noise.csv doc/phase_noise.png

The tests (``python3 -m pytest tests/test_budget.py``) need no simulator. They check each function against a case with a known answer, refuse missing and garbled inputs, and read a ring node table recorded from ``benches/vco_noise.sp`` at tt (``tests/cases/budget_noise_ring.txt``, with a damaged copy in ``tests/cases/budget_noise_garbled.txt``).
