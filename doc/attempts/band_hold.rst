band_hold
=========

The band search forces VCTRL to VMID through the filter's VMID switch and keeps the band nearest the target there. That band must still reach its target with VCTRL between 0.30 and 0.84 V (the pump's compliance) when the die moves to the other end of the temperature range. The row band_hold is the smallest such margin over every band that serves 400 to 800 MHz, for a band found at -40, 25 or 125 C and used at -40 or 125 C, and it must be at least 0%. VMID is a tap of the bias block's resistor string, so it follows VDD and holds its ratio over temperature. All figures are from the schematic, in the vco_drift bench (``benches/vco_drift.sp``), which reads VMID from the bias block at each temperature.

Attempt 1
---------

Change: none. VMID is at 9/19 of VDD.

Run: ``signoff sim signoff/veera.toml vco_drift`` at tt, slow and fast.

Result: missed at tt and fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - band_hold
     - Worst case
   * - tt
     - -0.21%
     - band 5 found at -40 C needs +6.11% at 125 C and reaches +5.89%
   * - slow
     - +0.42%
     - not recorded
   * - fast
     - -1.44%
     - band 10 found at -40 C needs +6.75% at 125 C and reaches +5.21%

Analysis: at fast the fine range above VMID at 125 C is 5.2 to 6.6%, while the range below VMID at -40 C is 10 to 12%. VMID sits too high on the tuning curve, so the upper half of the fine range is short where the ring has slowed down with heat.

Attempt 2
---------

Change: wider oscillator devices on a copy of ``circuits/vco.spice``, tried one at a time. The first copy had a V-to-I device 1.25 times wider, and the second had tuning mirrors and starve devices 1.5 times wider.

Run: the vco_drift bench at fast on each copy.

Result: -1.49% with the wider V-to-I device and -1.34% with the wider mirrors and starve devices. Both missed.

Analysis: both changes scale the whole tuning curve, so the split between the ranges above and below VMID stays about where it was. The missing range is on one side only, which points at the choice of VMID rather than the size of the fine range.

Attempt 3
---------

Change: VMID moved one tap down the string, to 8/19 of VDD (``tap8``). The string keeps its 19 equal rppd segments, so the reference at 5/19 of VDD does not move.

Run: the vco_drift bench on a copy of the blocks with the new tap, at tt, slow and fast. The worst case was taken from the bench's per-band lines, and at slow from a copy of the bench that also prints every band and temperature pair.

Result: met at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - VMID at -40 C and 125 C
     - band_hold
     - Worst case
     - CPU time
   * - tt
     - 0.5064 and 0.5067 V
     - +1.19%
     - band 4 found at -40 C needs +6.17% at 125 C and reaches +7.43% at 0.84 V
     - 212 s
   * - slow
     - 0.4811 and 0.4814 V
     - +1.00%
     - band 7 found at -40 C needs 481.6 MHz at 125 C and reaches 476.8 MHz at 0.30 V
     - 140 s
   * - fast
     - 0.5317 and 0.5321 V
     - +1.10%
     - band 10 found at -40 C needs +5.72% at 125 C and reaches +6.89% at 0.84 V
     - 276 s

Analysis: at tt and fast the upper end at 125 C still sets the margin, while at slow the lower end at 125 C now sets it, because VDD is 1.14 V and VMID sits only 0.18 V above the pump's lower limit. The oscillator bench (``benches/vco_bands.sp``) does not depend on VMID. On the same copy at tt it gave 281.6 MHz lowest, 1083.8 MHz highest and 11.45% overlap, all met, in 168 s of CPU time.

Attempt 4
---------

Change: VMID at 8.5/19 of VDD, with the segment between ``tap9`` and ``tap8`` split into two rppd segments of half the length.

Run: the vco_drift bench with every band and temperature pair printed, at tt, slow and fast.

Result: met at tt and slow, missed at fast.

.. list-table::
   :header-rows: 1

   * - Corner
     - VMID
     - band_hold
     - Worst case
   * - tt
     - 0.538 V
     - +0.67%
     - band 4 found at -40 C, upper end at 125 C
   * - slow
     - 0.511 V
     - +1.62%
     - band 1 found at 25 C, upper end at 125 C
   * - fast
     - 0.565 V
     - -0.13%
     - band 10 found at -40 C, upper end at 125 C

Analysis: from 8/19 to 8.5/19 the fast margin falls by 1.23 points and the slow margin rises by at least 0.62 points. Taken as linear, the two meet less than 0.03 of a tap above 8/19, at 1.03 to 1.10%. A point between the taps would gain less than 0.1 point over 8/19 and needs an odd segment in the string, so VMID stays at 8/19 of VDD.

VMID switch
-----------

The VMID switch in the filter is an NMOS (w=2u l=0.5u), and the lower tap gives it more gate drive than before. A deck of the bias block, the charge pump and the filter on transistors was run at each corner with hold asserted and the pump idle. Its load on VCTRL is the oscillator's V-to-I device. VCTRL starts at 0 V or at 0.84 V, and en and vmid_en rise together, as they do when the sequencer leaves its off state. The sequencer then waits 32 reference cycles for the bias, and the first 256-cycle count of the search starts about 0.5 us after vmid_en. The table gives the worst VCTRL minus VMID over both starting points at -40 and 125 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - First count, start
     - First count, mean
     - First count, end
     - Later counts
   * - tt
     - -27.4 to +35.7 mV
     - -9.2 to +9.4 mV
     - -1.4 to +1.1 mV
     - within 0.01 mV
   * - slow
     - -30.9 to +73.4 mV
     - -12.7 to +18.6 mV
     - -3.1 to +3.2 mV
     - within 0.01 mV
   * - fast
     - -24.5 to +22.8 mV
     - -6.5 to +5.1 mV
     - -0.5 to +0.4 mV
     - within 0.01 mV

The switch passes VMID with no measurable offset at every corner, and VCTRL settles with a time constant of about 0.7 us at slow, set by the string, the switch and the 9 kOhm zero resistor into 36 pF. With VMID at 9/19 the same deck at slow gave a first-count mean of -16.8 to +28.5 mV, so the lower tap settles faster. Note that the first count of a search that starts from the off state still sees a mean error of up to 18.6 mV. With the slopes measured at slow (about 0.22% per 10 mV above VMID and 0.39% per 10 mV below) that is at most 0.5% in frequency, which matters only for a target within that distance of the middle band's frequency. If the first decision must also be exact, the bias wait can be lengthened to 288 reference cycles, after which VCTRL is within 3.2 mV when the first count starts.
