jitter
======

Integrated jitter from 10 kHz to 50 MHz at 797.3 MHz, at most 12 ps at tt. Every jitter figure below is an estimate from ``.noise`` and the impulse sensitivity function on the schematic, made by the ``noise`` bench unless a hand-run deck is named (``benches/veera_noise.py``, method in the loop, noise, spur and pulling budget, section Jitter estimate) at tt with the plan's loop. Unless a figure says otherwise, the bench used its tt preset (band 4, 0.635 V, 252 MHz/V). The runs used ``signoff sim`` on a development configuration that takes the benches from ``signoff/veera.toml`` and the blocks from a working copy, so each result names the ring that it ran. None of these figures includes the plan's 4 ps residue tone.

State
-----

The ring of attempt 3 meets the row in the noise bench but is not in ``circuits/vco.spice``, so the row stays pending at the first cut's 29.33 ps. With the ring of attempt 3 in place of the first cut, the band drift bench (``signoff sim signoff/veera.toml vco_drift``, VMID at 8/19 of VDD) stopped at tt and slow with failed measures. A later run of the drift bench at tt on a copy with ``doc/attempts/jitter_attempt3_vco.diff`` applied (design review, finding N2) found the cause in the circuit: ``xmn_tune`` (17.2u/2u) mirrors into ``xmn_starve`` (13u/0.5u), so the starve current moves by +43% from -40 to 125 C (125.3, 150.7 and 179.8 uA, against +3.8% for the first cut) and the bands drift by 14.6 to 19.0%. A band that serves 400 MHz at 125 C was then never measured at -40 C, and the bench's report divided by zero and gave band_hold -7.07% at fast, against +1.19%, +1.00% and +1.10% for the first cut. The same runs gave the noise bench 10.10 ps at tt with the preset searched at 797.3 MHz, the vco rows met at tt (273.1 MHz, 1089.5 MHz, 14.35%) and the coupling bench 1.981 MHz. The ring must first pass the drift bench, with the drift bench's settling sized for its slower tuning mirrors, and then the loop, model and standby benches on the new ring, before it replaces the first cut. Its change to ``circuits/vco.spice`` is kept as ``doc/attempts/jitter_attempt3_vco.diff`` (apply with ``patch -p1``).

Design of attempt 3
-------------------

The ring's tuning path is the one that sets the jitter. In the first cut its noise referred to VCTRL was about 0.6 uV/rtHz from 1 to 10 MHz, and the loop can't suppress it above its 2 MHz bandwidth at 252 MHz/V. The ring of attempt 3 lowers it in three ways:

- The gate line of the fixed share (``xmp_fixed``) is filtered by 1.95 MOhm of rhigh and 2.06 pF of cap_cmim, a 40 kHz corner. The bias block's noise and that of the ``xmp_ibias`` diode no longer reach the ring at the offsets that count.
- The mirrors ``xmn_tune``, ``xmn_tune_p`` and ``xmp_tune`` are 2 um long for low flicker noise. Their widths are chosen so that ntune and ptune stay within 4 mV of the first cut's over 0.30 to 0.84 V of VCTRL, so the starving devices and the band table are unchanged.
- Every device of the tuning path (fixed share, V-to-I and mirrors) carries twice the first cut's current, with twice its width. The VCTRL-driven current then doubles while the noise current of each device rises by only the square root of two, so the noise referred to VCTRL halves in power at the same oscillator gain. The PMOS mirrors of the fixed share and of the V-to-I are degenerated with rppd (about 0.1 V).

Because the filter takes about 20 us to settle from a cold bias, a one-shot made of rhigh, cap_cmim and kit gates shorts the filter resistor for the first 0.52 us after en rises. In standby ``xmn_fixed_dump`` keeps ``xmp_fixed`` saturated, since a drain that floats to VDD dumps charge from its 112 um2 gate onto the filtered line at wake-up (a step of about 70 mV that put the ring 12% fast for about 200 ns). The dump costs the fixed share's 70 uA while the ring is in standby.

The same ring carries the droop fix: in standby the V-to-I device's source and drain are parked at VDD, so its inverted channel no longer draws gate current from the held filter.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - integrated jitter at the preset's 252 MHz/V (noise bench)
     - 9.40 ps
     -
     -
   * - integrated jitter at the measured 291.6 MHz/V (noise bench)
     - 9.66 ps
     -
     -
   * - tuning path at 291.6 MHz/V, upper and lower bound
     - 7.96 ps, 5.57 ps
     -
     -
   * - VCO stages at 291.6 MHz/V, white and flicker
     - 4.52 ps, 2.72 ps
     -
     -
   * - ring in band 4 at 0.635 V (noise bench)
     - 789.9 MHz
     -
     -
   * - band 4 from 0.30 to 0.84 V (vco bench)
     - 693.6 to 851.0 MHz
     -
     -
   * - lowest and highest frequency (vco bench)
     - 273.1, 1089.5 MHz
     - 218.5, 851.4 MHz
     - 348.7, 1334.4 MHz
   * - smallest band overlap (vco bench)
     - 14.35%
     - 5.62%
     - 20.51%
   * - standby droop over 1 ms at 125 C (standby_droop bench)
     - +0.23 mV
     - -0.10 mV
     - +3.01 mV

The ring's gain in band 4 rose from 252 MHz/V to 291.6 MHz/V, because the 2 um NMOS mirror has less gm for its current than the 0.5 um one, so ntune moves 18% further over the VCTRL range. The second jitter row runs the same bench with that gain in place of the preset's (a development copy of the bench that changes only the preset). With the plan's loop values the gain gives a phase margin of 61.5 deg at 2.40 MHz, against 61.9 deg at 2.11 MHz with 252 MHz/V (arithmetic from ``budget.loop.phase_margin``, no delay). With the plan's 4 ps residue tone added in power, the estimate at the measured gain is 10.5 ps against the specification's 12 ps. The noise bench took 85 to 86 s of CPU time at tt, and the vco bench 194 to 204 s at each corner.

Start-up after en was run at tt in band 16 at 0.635 V, with the bias block and the ring's real loads (a development deck, not a sign-off bench). From a cold bias, with the bias and the ring enabled together, the first ckv edge comes 27 ns after en, and the ring is within 0.2% of its final frequency 0.5 us after en. On a wake from standby, with the bias running, the first edge comes 9.3 ns after en, and the frequency is 1.5% low at 10 ns, 0.4% low at 100 ns and within 0.1% after 320 ns. The first cut, in the same deck, gave its first edge 11 ns after en and was within 0.1% at 0.2 us from a cold bias, and within 0.2% 10 ns after a wake. The sequencer's 32 reference cycles of bias settling and the band search's 16 settling cycles end 0.48 us after en, when this ring is within 0.3%. The relock from standby should be run again on this ring.

Attempt 1
---------

Change: the droop fix, and a filter on the fixed share's gate line of 0.49 MOhm of rhigh and 4.1 pF of cap_cmim (an 80 kHz corner).

Run: ``noise`` bench at tt on that ring.

Result: 18.14 ps, missed. Tuning path 17.12 ps (lower bound 12.07 ps), stages 4.96 ps white and 3.09 ps flicker.

Analysis: a hand-run deck that repeats the bench's ptune analysis with per-device summaries showed that the bias block and ``xmp_ibias`` had dropped from 56% of the noise at 1 MHz to about 1%. The tuning mirrors held 78% and ``xmp_fixed`` 9%. The noise referred to VCTRL was 408 nV/rtHz at 1 MHz and 247 nV/rtHz at 10 MHz.

Attempt 2
---------

Change: the three tuning mirrors 2 um long with about 15 times the first cut's area, ``xmp_ibias`` and ``xmp_fixed`` 2 um long and degenerated, the V-to-I's PMOS mirror degenerated, and the filter resistor twice as long (0.98 MOhm, a 40 kHz corner).

Run: the hand-run ptune deck gave a tuning path of 10.57 ps. The ``vco`` bench at tt gave 192.7 to 811.4 MHz with a 19.0% overlap.

Result: not taken. Band 0 at 0.84 V fell from the first cut's 1083.8 MHz (``vco`` bench at tt) to 811.4 MHz, so the loop's preset no longer gave 797.3 MHz and the noise bench was not run.

Analysis: a DC sweep of VCTRL with the ring nodes held showed ntune 55 mV below the first cut's. At the same current the 2 um NMOS mirror needs less gate voltage than the 0.5 um starving devices, so the stages were starved harder in every band.

Attempt 3
---------

Change: the final ring of the section Design.

Run: ``noise`` bench at tt, at the preset's gain and at the measured one, ``vco`` bench at tt, slow and fast, and ``standby_droop`` at tt, slow and fast at 125 C, all on this ring.

Result: 9.40 ps at the preset's gain and 9.66 ps at the measured gain, met with 2.3 ps of margin, or 1.5 ps with the residue tone. The vco rows and the droop hold at every corner.

Analysis: the tuning path still sets most of the estimate. The hand-run ptune deck on this ring puts 35% of its noise at 1 MHz in ``xmp_tune``, 24% in ``xmn_tune_p``, 23% in ``xmn_tune``, 9% in ``xmp_fixed`` and 1% in the bias block. The tuning path draws 204 uA against the first cut's 104 uA, which adds 0.12 mW at 1.2 V. Each further halving of its noise would cost as much again.
