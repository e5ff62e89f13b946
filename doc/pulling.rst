Injection pulling of the closed loop
====================================

A neighbouring tile that runs a few MHz away pulls the loop's ring through the supply and the substrate. The pulling bench stands that neighbour in with a free-running copy of the ring, coupled to the loop's ring by the same rhigh resistor that the coupled-ring bench uses (0.5 um by 320 um, about 0.87 MOhm), between the first stages of the two rings. The copy has its own supply, its own bias block and the load of the oscillator tuning bench. The loop runs at 797.3 MHz, every block on transistors and the logic co-simulated, as in the whole-loop run of the loop bench. The copy runs free 5, 20 or 50 MHz above it.

Each end of the coupling resistor carries its own capacitance to the substrate (about 19 fF on the 400 um resistor of the runs below), which slows a ring by several percent. Both rings are therefore tuned on the oscillator tuning bench with the resistor on the first stage and its far end held at VDD/2. With an RC near 40 ns, the far end is quiet at the ring's frequency, so the fixed level stands in for the other ring. At tt, with the 400 um resistor, the loop's ring needed band 1 at 0.537 V for 797.3 MHz, where the tuning bench without the resistor gives band 4 at 0.635 V.

The coupled-ring bench (``benches/coupling.py``) sets the resistor. It runs two tiles' rings in band 2, each with its own supply, bias block, band sources and the top level's ckv loads, started by enable steps 0.37 ns apart. The victim runs at 0.625 V, near 797 MHz, and the copy at 0.650 V, about 6 MHz above it. Adler's equation is fitted to the pair's phase from 0.2 to 0.7 us, and Adler's closed form on the same record is printed beside it. A second pair checks the range directly. Free runs, each ring alone with the resistor's far end at VDD/2 and the same start, set the copy's VCTRL so that the pair's free-running offset is 1.8 MHz within 20 kHz, and the coupled pair must not slip a cycle from 0.3 to 1.8 us. The free runs read the offset from 0.3 to 0.8 us. Over 0.3 to 0.8 us and over 0.3 to 1.8 us the offsets of free rings at tt differ by 2 kHz at most (1.8060 against 1.8077 MHz for the pair's copy, and 0.4 kHz or less in 2.5 us runs at 0.629 and 0.635 V, schematic, the bench's own decks run outside CI), while each ring drifts up by about 1 MHz over 2.5 us. At tt the 320 um resistor gives 1.999 MHz fitted and 2.012 MHz by the closed form, and the pair 1.806 MHz apart stays within 0.034 cycles of phase (schematic, ``coupling``, clean-clone CI run of 0be837c on eight cores).

The stretch row ``pulling`` of the specification compares the sideband that the coupled copy puts on clk_out with the sideband that the model predicts at each offset.

Model
-----

The two rings form a coupled pair whose phase difference obeys Adler's equation. The coupled-ring bench fits that equation to two free-running rings, each on its own band code, and gives the pair's one-sided lock range f_L (the row ``coupling_range``). Far outside the lock range, the phase difference turns at the beat

.. math::

   f_b = \sqrt{\Delta f^2 - f_L^2}

where Delta f is the copy's free-running offset. Each ring is pulled by its own share of f_L. The rings are alike and carry the same coupling current, so each share is f_L/2. The copy moves the loop's ring's frequency by (f_L/2) sin(2 pi f_b t), and a free ring would swing in phase by

.. math::

   \varphi_{free} = \frac{f_L}{2 f_b}

radians peak. The loop removes part of that swing. Injection pulling acts at the oscillator, so the loop leaves its error transfer, the oscillator-to-output transfer 1/(1+G) of the linear loop in the budget guide, evaluated at the beat. G is built from the model's own fit at the corner: the oscillator fit at the band and control voltage that the model chooses for 797.3 MHz (its KVCO), the pump's up current and the filter's R, C1 and C2. The sideband on each side of the carrier is then

.. math::

   S = 20 \log_{10} \frac{\varphi_{free}\,\lvert 1/(1+G(j 2\pi f_b)) \rvert}{2} \ \mathrm{dBc}

``pulling.model_sideband`` in ``benches/pulling.py`` computes it. It agrees exactly with ``budget.pulling.closed_loop_sideband_dbc`` given the ring's share of the lock range and the beat.

Measurement
-----------

The bench takes the rising edges of clk_out and of the copy's ckv after the loop has settled. The beat is the difference of their mean frequencies over the record. ``pulling.phase_tone`` cuts the clk_out edges to whole beat periods and fits the edge times by weighted least squares: a start, the carrier period, a slow quadratic drift and a sinusoid at the beat. The Hann weighting keeps the reference ripple and the fractional divider's tones out of the fit. The sinusoid's amplitude in carrier periods, times 2 pi, is the phase swing, and each sideband is 20 log10(swing/2). A known phase modulation of 0.2, 0.05 and 0.02 rad at 5, 20 and 50 MHz, with a 2.7 MHz tone, a 100 MHz tone and a drift beside it, reads within 0.5 dB in ``tests/test_pulling.py``. The bench also reads the swing on ckv and on the copy, the largest PFD phase error over the record and the lock flag at the end. A record in which any reference edge lacks its fb edge, or the PFD error passes 0.2 ns (the sampler's inner window), fails the bench, because the sideband of a loop out of lock is not the figure the row asks for.

Running it
----------

``make pulling`` runs the three offsets on transistors at tt, one core each (``signoff sim signoff/veera.toml pulling_runs --corner tt``). The band and VCTRL of both rings come from the loaded tuning bench (a binary search over the band at VMID, then a secant search on VCTRL). The DTC gain and the pump trim come from the loop bench's own preset functions. A probe run of the coupled deck aligns the reference 0.2 ns ahead of the first fb edge. Each run then settles for 0.2 us and records 0.45 us (5 MHz, two beat periods), 0.3 us (20 MHz, six) or 0.2 us (50 MHz, ten). These runs are too long for CI.

The short bench ``pulling_short`` runs the 50 MHz offset alone, the same way, but settles for 20 ns and records 100 ns, five beat periods. The fit takes the loop's slow recovery from its start out as drift. Read from the 50 MHz run in the results below, 100 ns records starting anywhere from 20 to 300 ns after the start lie within 0.8 dB of the whole record's figure, while 60 ns records are off by up to 1.9 dB and 40 ns records by up to 6 dB, because twice the beat then falls on the reference's own 100 MHz ripple within the fit's resolution.

Results
-------

The runs below were made at tt on the schematic (transistors with the kit's junction areas and the estimated wire loads of the top wiring) by ``python3 benches/pulling.py runs`` under ``signoff sim`` at tt, the command of ``make pulling``, with the earlier coupling resistor, 0.5 um by 400 um. The model's figures come from the fits and the coupled-ring run made in the same command, on the coupled-ring bench of that time, whose two rings shared one set of band nodes and so were also coupled through their band banks: a pair lock range of 1.9639 MHz, where that resistor alone gives 1.52 to 1.57 MHz, and the model's loop at band 4 and 0.584 V with a KVCO of 274 MHz/V, Icp 49.99 uA, R 9.02 kOhm, C1 36.01 pF and C2 2.604 pF (crossover 2.25 MHz, margin 60.5 deg). The loop ring ran in band 1 at 0.536 V with 268 MHz/V.

.. list-table::
   :header-rows: 1

   * - Offset
     - Copy free (MHz)
     - Beat, transistors (MHz)
     - Sideband, transistors (dBc)
     - Beat, model (MHz)
     - Sideband, model (dBc)
     - Difference (dB)
   * - 5 MHz
     - 802.34
     - 5.411
     - -17.58
     - 4.637
     - -17.65
     - +0.07
   * - 20 MHz
     - 817.33
     - 20.105
     - -30.57
     - 19.932
     - -31.84
     - +1.27
   * - 50 MHz
     - 847.33
     - 50.111
     - -39.65
     - 49.986
     - -40.10
     - +0.45

The largest difference is 1.27 dB at 20 MHz, within the 3 dB of the stretch row at every offset. Over the records the largest PFD phase errors were 104, 66 and 118 ps, every reference edge kept its fb edge, and the lock flag rose at 461, 471 and 391 ns. The loop had not quite settled when the records began. Its mean output frequency over the record was 797.53, 797.59 and 797.86 MHz, because the ring's load in the loop differs from the tuning bench's and the filter was still moving from its preset.

The swing on the copy, times the beat, gives the copy's own share of the lock range: 1.10, 1.15 and 1.26 MHz at 5, 20 and 50 MHz, against the 0.98 MHz (half of 1.964 MHz) that the model takes for each ring. The loop's ring gives 1.16, 1.15 and 1.04 MHz, once the loop's error transfer is taken out. Note that the 5 MHz agreement holds at the model's own beat. The beat on transistors was 5.411 MHz, not the 4.637 MHz that Adler's equation gives for a 5.04 MHz free offset, and the copy ran at 802.94 MHz over the record, 0.6 MHz above its frequency on the loaded tuning bench. At the measured beat the model would read -19.04 dBc, 1.46 dB from the transistors. At 20 and 50 MHz the measured beat moves the model by less than 0.1 dB.

The whole command printed 5575.6 s of CPU (every tuning run, the three probes, the three loop runs, the fits and the coupled-ring run) on a shared machine. Read from the processes while they ran, the loop runs cost about 3.2 core-seconds per simulated ns, which is about 22, 27 and 35 core-minutes for the 410, 510 and 660 ns runs at 50, 20 and 5 MHz.

Short bench
-----------

One run of the short bench at tt (``signoff sim`` with the same command as the configuration's bench) printed 673.1 s of CPU. By the run folders' times, the fits took about 30 s, the tuning of both rings 50 s, the DTC gain and the pump trim 55 s, the probe 60 s, the 130 ns loop run 370 s and the coupled-ring run 115 s. Its figure is not a valid one. The DTC of that run gave a refd edge 0.99 ns into the run, before the first reference edge, which held up on until the first fb edge at 12.8 ns and lifted VCTRL from 0.536 to 0.696 V. The loop then started about 25 MHz high, the record fell inside its recovery (PFD errors up to 732 ps) and read -42.35 dBc against the model's -40.10 dBc. With the check above, such a run now fails instead of printing a figure. The probe skips a refd edge that comes less than 1 ns after the reference's first edge, so such an edge no longer moves the start.

A second run of the short bench at tt (``signoff sim signoff/veera.toml pulling --corner tt``, on the tree with the converter's latch drivers and the phase detector flops held low for the operating point) failed its lock check: the PFD phase error reached 481 ps over the record. The bench costs 11 core-minutes, so it stays out of CI, and no bench in CI prints the row ``pulling``. The three runs above were made on a DTC between two revisions of ``circuits/dtc.spice`` and with the 400 um coupling resistor, and have not been made again on the present DTC and resistor.
