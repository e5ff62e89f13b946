VEERA clock generator datasheet
===============================

VEERA is a fractional-N clock generator for one tile of a many-tile accelerator, on IHP SG13G2 at 1.2 V. It multiplies a 100 MHz reference by N = 4.0 to 8.0 and delivers 400 to 800 MHz on ``clk_out``. A first-order accumulator toggles the divider between N and N+1. A digital-to-time converter (DTC) in the reference path delays each reference edge by the accumulator's residue, which cancels the quantisation error before the phase detector sees it. A sign-sign LMS loop trims the DTC gain from a bang-bang sampler. The oscillator is a three-stage single-ended ring with a 5-bit band bank, because no LC tank tunes 2 to 1.

You place two parts in the tile: the analog IP (the ``veera`` subcircuit) and its loop logic (``veera_logic``). The logic starts the IP, finds the oscillator band, closes and watches the loop, and holds four stored operating points. You control it through a small register port on the reference clock.

::

     ref ─► REFBUF ─ref_buf─► DTC ─refd─► PFD ─up/dn─► CP ─► LF ─vctrl─► VCO ─ckv─► OBUF ─► clk_out
              │(always on)     ▲code       ▲ │           ▲trim             │  ▲band
              │                │           │ └─► BBPD ─sign, window─┐    ▼
              ▼ clk_ref        │           └──────── fb ◄── MMD ◄───┼── ckv
            veera_logic (clk_ref, clk_fb) ◄─────────────── ▲mod ────┘
              ▲ addr, wdata, we
            host
     BIAS: beta-multiplier core, k*VDD/R currents for CP, DTC, VCO and OBUF, VMID for the band search

.. csv-table:: Frequency plan and loop (design values)
   :header: "Quantity", "Value"
   :widths: 30, 70

   "Reference", "100 MHz, CMOS levels"
   "Output", "400 to 800 MHz, N = n_int + frac/65536 from 4.0 to 8.0, steps of 1.53 kHz"
   "Loop", "type II, third order, 2 MHz bandwidth"
   "Charge pump", "50 uA current steering, 5-bit down-current trim of about 0.25% a step"
   "Loop filter", "9 kOhm rppd, 36 pF and 2.4 pF cap_cmim, T-switch for standby"
   "Oscillator", "three current-starved stages, 32 bands (band 0 fastest), VCTRL 0.30 to 0.84 V"
   "Divider", "three 2/3 cells with range extension, first cell in TSPC logic"
   "DTC", "8 bits: 16 coarse taps (code7..code4) and 16 fine steps (code3..code0)"
   "Operating range", "1.2 V +-5%, -40 to 125 C; at ss, 1.14 V and -40 C the output buffer fails at 800 MHz (duty row)"

Features
--------

- 400 to 800 MHz from a 100 MHz reference at every process corner, with a 16-bit fraction.
- Quantisation error cancelled by an 8-bit DTC, whose gain is trimmed in the background by sign-sign LMS.
- Charge-pump up/down balance trimmed in the background by an offset loop.
- Automatic band search with a calibration-failure flag, so the logic never waits for a lock that cannot come.
- Four operating points of band, N and DTC gain, switched at one fb edge without reopening the loop.
- Standby that keeps every code, the accumulator and the LMS state, isolates the filter capacitor and wakes with a phase-aligned divider restart.
- Lock, frequency-lock and sticky loss-of-lock flags.
- One 1.2 V supply. The reference buffer and bias stay on in standby.

Ports
-----

Analog IP
~~~~~~~~~

The ``veera`` subcircuit in ``circuits/veera.spice`` wires the blocks. Every bus lists its most significant bit first.

.. csv-table::
   :header: "Port", "Direction", "Function"
   :widths: 22, 12, 66

   "vdd, vss", "supply", "1.2 V supply and ground of every block"
   "ref", "in", "100 MHz reference"
   "en", "in", "powers the DTC, the charge-pump core, the oscillator and the output buffer"
   "guard_en", "in", "powers the bias block and the pump's guard buffer, which drives the middle node of the filter's T-switch"
   "hold", "in", "opens the filter's T-switch, isolating its capacitors"
   "vmid_en", "in", "forces VCTRL to VMID (8/19 of VDD) for the band search"
   "mmd_rst", "in", "holds the divider in reset"
   "band4..band0", "in", "oscillator band"
   "code7..code0", "in", "DTC code, taken by the converter's latch while its chain is idle"
   "mod3..mod0", "in", "divider modulus for the next fb period"
   "trim4..trim0", "in", "charge-pump down-current trim"
   "clk_ref", "out", "buffered reference, a 1.5 ns pulse on each rising edge of ref"
   "fb", "out", "divider output"
   "sign", "out", "sampler sign, 1 when refd leads fb"
   "window", "out", "sampler lock window, 1 when refd and fb are close"
   "vctrl", "out", "filter voltage, brought out for observation only"
   "clk_out", "out", "output clock"

Loop logic
~~~~~~~~~~

The top of the logic is ``veera_logic`` in ``rtl/veera_logic.sv``. Its analog outputs carry the names of the IP ports they drive.

.. csv-table::
   :header: "Port", "Direction", "Function"
   :widths: 30, 12, 58

   "clk_ref", "in", "clk_ref of the IP"
   "clk_fb", "in", "fb of the IP"
   "rst_n", "in", "asynchronous reset, active low, released synchronously in each clock domain"
   "sign, window", "in", "sampler outputs of the IP"
   "addr[5:0], wdata[31:0], we", "in", "register port, sampled on clk_ref"
   "rdata[31:0]", "out", "read data, registered, for the address of the previous clk_ref cycle"
   "en, guard_en, hold, vmid_en, mmd_rst", "out", "enables and switches of the IP, each from a clk_ref flop"
   "band[4:0], code[7:0], mod[3:0], trim[4:0]", "out", "band, DTC code, modulus and pump trim of the IP"
   "lock, freq_lock", "out", "phase lock and frequency lock"
   "cal_done, cal_fail", "out", "the last start closed the loop, or ended in a failed band search"
   "in_standby", "out", "the IP is powered down with its codes held"
   "busy", "out", "a start, a band search or a switch is in progress"

Register map
------------

Addresses are word addresses. Entry i of the operating-point table (i = 0 to 3) sits at 0x10 + 4i. The document *Loop logic and registers* (``doc/registers.rst``) gives the clock-domain crossings and the logic bench.

.. csv-table::
   :header: "Address", "Register", "Field", "Bits", "Access", "Reset", "Function"
   :widths: 9, 10, 14, 7, 7, 7, 46

   "0x00", "CONTROL", "lms_enable", "0", "rw", "1", "LMS trims the DTC gain in frequency lock"
   "", "", "offset_enable", "1", "rw", "1", "offset loop sets the pump trim in frequency lock"
   "", "", "standby", "2", "rw", "0", "1 puts the running loop into standby, 0 wakes it"
   "", "", "point", "5:4", "rw", "0", "target entry of the next start or switch"
   "", "", "trim", "12:8", "rw", "16", "pump trim preset, taken at the next start"
   "0x01", "COMMAND", "start", "0", "w", "0", "powers up, searches the bands and closes the loop on the target"
   "", "", "switch", "1", "w", "0", "moves the running loop to the target"
   "", "", "stop", "2", "w", "0", "powers the IP down and clears cal_done and cal_fail"
   "", "", "clear", "3", "w", "0", "clears lock_lost and switch_error"
   "", "", "clear taps", "4", "w", "0", "sets every entry of the coarse-tap table to zero"
   "0x02", "STATUS", "lock, freq_lock", "0, 1", "r", "0", "lock detector outputs"
   "", "", "cal_done, cal_fail", "2, 3", "r", "0", "result of the last start"
   "", "", "in_standby, busy", "4, 5", "r", "0", "as the output ports"
   "", "", "lock_lost", "6", "r", "0", "lock fell while the loop ran (sticky)"
   "", "", "switch_error", "7", "r", "0", "switch to an entry with no band, or a handshake time-out (sticky)"
   "", "", "active point", "9:8", "r", "0", "entry the loop runs on"
   "", "", "failed point", "11:10", "r", "0", "entry whose band search failed"
   "", "", "state", "15:12", "r", "0", "sequencer state: 0 off, 1 bias, 2 to 4 search, 5 and 6 loop close, 7 run, 8 switch, 9 standby"
   "", "", "band", "20:16", "r", "0", "band on the band outputs"
   "0x03", "SEARCH", "band", "4:0", "r", "16", "band found by the last search"
   "", "", "error", "31:8", "r", "0", "signed error of that band, 256 x (count x modulus - 256 N)"
   "0x04", "TAPS", "tap", "3:0", "rw", "0", "coarse tap whose entry is read"
   "", "", "offset", "31:8", "r", "0", "signed entry of that tap in eighths of a code; read it with lms_enable cleared"
   "0x10 + 4i", "FREQ", "frac", "15:0", "rw", "0", "fraction of N in 1/65536"
   "", "", "n_int", "19:16", "rw", "0", "integer part of N"
   "", "", "valid", "31", "rw", "0", "entry is searched at every start. A write to FREQ clears calibrated and converged."
   "0x11 + 4i", "BAND", "band", "4:0", "rw", "0", "oscillator band, written by the band search"
   "", "", "calibrated", "8", "rw", "0", "band is known, so the loop can switch to the entry"
   "0x12 + 4i", "GAIN", "gain", "15:0", "rw", "0", "DTC gain in 1/64 code per VCO period"
   "", "", "converged", "16", "rw", "0", "gain came from the LMS and is loaded as it is on a switch"

Operation
---------

Start-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

After reset the IP is off, with en and guard_en low and the divider in reset. Write each operating point you need into the table with its valid bit set. Write its DTC gain too, as 64 times the VCO period over the DTC LSB, because the LMS is specified from a start within 30% of the right gain (the DTC section gives the LSB at each corner). Set the target entry in CONTROL and write start to COMMAND. A start is taken only in state 0, so write stop first to restart a running loop.

The sequencer then powers up the IP with VCTRL forced to VMID and the filter isolated, and waits 32 reference cycles for the bias. It searches the band of every valid entry and of the target, and stores each with its calibrated bit. It loads the target, releases the divider on a reference edge as vmid_en and hold fall, and sets cal_done.

The band search counts fb over 256 reference cycles with the divider at the rounded modulus (n_int + frac[15]), so one count resolves 0.4% of the frequency. It sets the five band bits from the top, then counts the band it ended on and the next slower one, and keeps the nearer. Each entry takes 7 x 272 reference cycles, about 19 us. clk_fb reaches 270 MHz during a search (band 0 at modulus 4), so the logic holds its clk_fb core in reset then. If the kept band misses its target by more than 1/16 (6.25%), the target lies outside every band. The sequencer then sets cal_fail and the failed point, powers the IP down and returns to state 0.

Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~

lock is asserted once the window flag has read in-window for 32 reference cycles in a row. freq_lock is asserted when the fb count over a 32-cycle block equals 32. The LMS and the offset loop adapt only in frequency lock, and only where their enable bits are set. lock falls after 4 out-of-window cycles within 32, or at once when a block's fb count differs from 32 (a cycle slip). A fall while the loop runs sets lock_lost, which stays until you write clear. The loop keeps running, and lock returns by itself once the window settles.

Operating-point switching
~~~~~~~~~~~~~~~~~~~~~~~~~

Set the target entry in CONTROL and write switch to COMMAND while the loop runs. The target must be calibrated, otherwise switch_error is set and nothing changes. The logic reads the running DTC gain and writes it back to the active entry, marked converged once the LMS has adapted on that entry for 16384 reference cycles. The new gain is the target's own if it is converged, and otherwise the running gain scaled by N_old/N_new. Band, n_int, frac and gain are loaded at one fb edge, and the filter voltage is left where it was. The lock detector restarts, and the LMS and offset loop pause until frequency lock returns. A handshake that sees no fb edge for 255 reference cycles ends the switch with switch_error.

Standby and wake
~~~~~~~~~~~~~~~~

Set standby in CONTROL to enter standby. The LMS and offset loop freeze and hold opens the filter's T-switch. Four cycles later en falls and mmd_rst rises, which stops clk_fb and powers down the oscillator, divider, DTC and pump core. guard_en stays high, so the bias and the guard buffer stay on. clk_ref keeps running, because the reference buffer has no enable. The accumulator, DTC code, modulus, band, trim and LMS state stay in their clk_fb flops.

Clear standby to wake. en rises with the divider still in reset, and the IP gets 24 reference cycles (240 ns) to start. The divider is then released on a reference edge and hold falls two cycles later. The first divider period after every divider reset is two VCO periods longer than its modulus, so the first fb edge follows the refd edge and the detector's stale up pulse closes without a slip. The loop removes those two periods as a phase error. The lock detector restarts at wake, and the filter's droop over the standby time sets the relock time.

Integration
-----------

Supply
   Connect vdd to the 1.2 V tile supply. Every block draws from it. The bias block follows guard_en, not en, and stays on in standby. The power row covers the IP alone. The logic's power is not estimated yet: the OpenROAD flow's power report uses the tool's default switching activity, so it is not quoted.

Reference
   Drive ref with a 100 MHz CMOS clock. The input is about the size of an sg13g2_inv_1 gate. The loop benches drive it through 1 kOhm with 100 ps edges. clk_ref runs whenever the supply is up.

Output
   clk_out is rated for one sg13g2_buf_8 input and 250 fF of wire, and the duty and power rows hold at that load. Buffer it there before the clock tree.

Logic
   Connect clk_ref and fb of the IP to clk_ref and clk_fb of the logic, and every other control by name. Constrain clk_ref at 10 ns and clk_fb at 7.5 ns, because the shortest fb period in lock is 8 ns. The code bus must settle within 5.55 ns of the rising fb edge, so that the DTC's latch takes it for the next reference edge. That is one reference period, less the 4.94 ns by which code 127 (one 400 MHz period, the largest code in lock at slow) delays the reference, plus the 0.50 ns after the reference edge for which the latch still takes a code at its pins: at slow on the extracted converter, codes that settled 5.56 ns after a code-127 fb edge applied, and codes at 5.66 ns came one edge late (``make code-budget``). The divider takes mod 3.5 VCO periods into the fb period (4.4 ns at 800 MHz), and mod must be stable by then.

vctrl
   Leave vctrl unloaded. A probe on it loads the filter.

Model
   ``model/veera_model.sv`` has the ports of the IP in real-number SystemVerilog and runs with the logic in Verilator. The document *Real-number model* (``doc/model.rst``) describes it.

Electrical characteristics
--------------------------

Each row names its figure, its corners (tt / slow / fast unless stated), its source (model, schematic or extracted layout) and its run. `How the figures were made`_ defines the corners and runs. The DTC is simulated as its extracted layout (capacitance only) in every bench that holds it, and the other blocks as schematics with the kit's junction areas and estimated wire loads; ``signoff`` labels such figures schematic. The model is fitted at each corner to the blocks' own transistor benches in the same run. A stretch row is printed and gates nothing. band_hold, obuf_startup, dtc_glitch_edges, the two loop_cycles rows and the four bbpd rows are the project's own rows, and every other row is the specification's.

.. csv-table:: Frequency range, output and pulling
   :header: "Row", "Figure", "Result (tt / slow / fast)", "Limit", "Source and run"
   :widths: 14, 30, 24, 10, 22

   "vco_low", "lowest frequency, band 31 at 0.30 V", "281.55 / 213.22 / 376.64 MHz", "at most 400 MHz", "schematic, ``vco``, CI run 5"
   "vco_high", "highest frequency, band 0 at 0.84 V", "1083.80 / 826.74 / 1375.21 MHz", "at least 800 MHz", "schematic, ``vco``, CI run 5"
   "vco_overlap", "smallest overlap of adjacent bands in 400 to 800 MHz", "11.45 / 5.00 / 16.26%", "at least 3%", "schematic, ``vco``, CI run 5"
   "band_hold", "margin by which a band found at VMID at -40, 25 or 125 C still reaches its target over -40 to 125 C, at a fixed supply. A band searched at the low supply and -40 C can need VCTRL below 0.30 V at the nominal supply and 125 C, and no bench runs that pairing.", "+1.18 / +1.00 / +1.07%", "at least 0%", "schematic, ``vco_drift``, CI run 5"
   "duty", "output duty at 400, 600 and 800 MHz, rated load, 20 mismatch samples", "50.57 to 51.80 / 50.59 to 52.78 / 50.48 to 51.70%", "45 to 55%", "schematic, ``obuf``, CI run 5. The slow maximum is read while the 800 MHz duty loop still rings. At ss, 1.14 V and -40 C with worst-case passives, a crossing outside the three corners, the buffer fails at 800 MHz: clk_out starts after 20.33 cycles against 3 and stops and restarts about every 50 ns, duty 39.64% (58.05% at 600 MHz), schematic, nominal sample, ``make crossings`` (``doc/crossings.rst``)."
   "obuf_startup", "ckv cycles from en to the first whole clk_out cycle at 400, 600 and 800 MHz", "0.56, 1.30, 0.99 / 0.65, 1.39, 1.12 / 0.47, 1.20, 0.91", "at most 3", "schematic, ``obuf``, CI run 5"
   "power", "supply power of the locked loop at 797.3 MHz, rated load, IP without its logic", "1.862 mW (tt)", "at most 14 mW", "extracted DTC, schematic blocks, ``power``, CI run 11"
   "coupling_range", "one-sided injection lock range of the ring coupled to its copy through rhigh (0.5 um by 320 um) near 797 MHz, each ring on its own band code", "1.999 MHz fitted, 2.012 MHz by Adler's closed form (tt), alpha/Q 0.00501", "1.8 to 2.2 MHz", "schematic, ``coupling``, CI run 12"
   "coupling_fit_agreement", "fitted lock range against Adler's closed form on the same record", "-0.67% (tt)", "-5 to 5%", "same run"
   "coupling_pair_lock", "whole cycles slipped over 1.5 us, after 0.3 us, by a pair whose free-running offset is 1.8 MHz", "0 (tt), pair 1.806 MHz apart, phase span 0.034 cycles", "0", "same run"
   "pulling (stretch)", "model's pulling sideband against transistor loop runs at 5, 20 and 50 MHz offset", "1.27 dB (tt), from -17.58 / -30.57 / -39.65 dBc on transistors against -17.65 / -31.84 / -40.10 dBc at 5 / 20 / 50 MHz; listed", "within 3 dB", "schematic and model, ``make pulling`` on an earlier revision of the DTC and with the earlier 400 um coupling resistor (``doc/pulling.rst``); no CI bench prints it"

.. csv-table:: Loop dynamics, noise and operating points
   :header: "Row", "Figure", "Result (tt / slow / fast)", "Limit", "Source and run"
   :widths: 14, 30, 24, 10, 22

   "phase_margin", "smallest over every band that serves 400 to 800 MHz", "58.71 / 59.98 / 58.82 deg", "at least 50 deg", "model, ``model``, and the same from ``margin`` (project row loop_margin), CI run 11"
   "jitter", "integrated 10 kHz to 50 MHz at 797.3 MHz, estimate from .noise and the impulse sensitivity function", "31.03 ps (tt), missed", "at most 12 ps", "model, ``model``, CI run 6"
   "spur", "largest fractional spur after LMS, 24 channels within 1 MHz of a reference multiple", "-36.75 / -36.65 / -35.01 dBc", "at most -32 dBc", "model with the extracted DTC curve (held-code fit), the coarse-tap table and the fine-span gain, ``model``, CI run 14"
   "lms", "realised DTC gain after 30,000 cycles from +-30%, both pump mismatch signs, at 437.0, 450.0, 597.3 and 797.3 MHz (slope of the delay applied against residue times the VCO period, less one)", "0.506 / 0.405 / 0.322%", "at most 1%", "model with the extracted DTC curve (held-code fit, two cycles a code), ``model``, CI run 14"
   "switch", "each way between every pair of the stored points 797.3, 437.0, 450.0 and 597.3 MHz, the output's own frequency to 100 ppm with lock set", "2.170 / 2.501 / 1.761 us", "at most 5 us", "model with the logic and the extracted DTC curve (held-code fit), ``model``, CI run 14"
   "relock", "after 1 ms of standby at 125 C with the droop measured on transistors, the output's own frequency to 100 ppm with lock set", "1.420 / 1.501 / 1.789 us", "at most 3 us", "model with the logic and the extracted DTC curve (held-code fit), ``standby``, CI run 14"

.. csv-table:: Closed loop on transistors
   :header: "Row", "Figure", "Result (tt / slow / fast)", "Limit", "Source and run"
   :widths: 14, 30, 24, 10, 22

   "lock_freq, lock_typical_freq", "frequency error at 797.3 MHz after settling, from the stand-in's integrated phase over the last 0.5 us", "-28.99 / -9.61 / -42.89 ppm", "at most 100 ppm", "extracted DTC, schematic blocks and the phase-domain stand-in, settling run of ``loop``, CI run 11"
   "lock_phase, lock_typical_phase", "largest PFD phase error over the last ten reference cycles", "38.18 / 64.54 / 22.14 ps", "at most 100 ps", "same runs"
   "lock_flag, lock_typical_flag", "lock flag at the end", "1 / 1 / 1", "1", "same runs"
   "agreement", "model against the settling run on the same 0.5 ns phase step, largest difference over 80 cycles", "15.42 / 19.11 / 10.04%", "at most 20%", "model and the settling run, ``loop``, CI run 14"
   "loop_cycles_count", "fb periods with a wrong ckv count, or slipped, over ten cycles on transistors alone", "0 / 0 / 0", "0", "schematic, transistor run of ``loop``, CI run 11"
   "loop_cycles_correction", "filter moves against the phase error over those cycles", "1 / 1 / 1", "1", "same runs"

The lock_typical rows are judged at tt alone and the lock rows at every corner. Both read the same figures.

.. csv-table:: DTC and phase detection
   :header: "Row", "Figure", "Result (tt / slow / fast)", "Limit", "Source and run"
   :widths: 14, 30, 24, 10, 22

   "dtc_range", "delay from code 0 to code 255", "3.747 / 5.037 / 2.878 ns (``signoff/dtc.toml``); 3.749 / 5.041 / 2.879 ns (``signoff/veera.toml``)", "at least 2.5 ns", "extracted layout, ``dtc`` of both configurations, CI run 11"
   "dtc_inl (stretch)", "INL before trim over 10 mismatch samples", "2.53 to 4.38 LSB over the samples (tt), nominal 3.07 / 1.41 / 6.30 LSB; listed", "at most 1 LSB", "extracted layout, ``dtc``, CI run 11"
   "dtc_step_ratio", "largest over smallest coarse step, each code held two cycles", "1.105 / 1.126 / 1.107", "at most 1.3", "extracted layout, ``dtc_curve``, CI run 14"
   "dtc_fine_span", "sixteen fine codes over the coarse step on taps 0, 8 and 15, each code held two cycles", "1.134 to 1.288 / 1.001 to 1.111 / 1.318 to 1.515, missed at slow and fast", "1.1 to 1.3", "extracted layout, ``dtc_curve``, CI run 14"
   "dtc_history", "largest shift of an edge by the codes of the three cycles before", "0.26 / 0.29 / 0.19 ps", "at most 2 ps", "extracted layout, ``dtc_history``, CI run 14"
   "dtc_glitch_edges", "extra or missing refd edges while the code jumps by 90 codes at the worst instants", "0 / 0 / 0", "0", "extracted layout, ``dtc_glitch``, CI run 11"
   "bbpd_sign_lead, bbpd_sign_lag", "sampler sign at +-0.05, +-0.5 and +-2 ns", "right at every point and corner", "right sign", "schematic, ``bbpd_sweep``, CI run 5"
   "bbpd_window_in, bbpd_window_out", "window at -0.2, 0.0 and +0.2 ns, and beyond +-0.8 ns", "in and out as required at every corner", "in, out", "schematic, ``bbpd_sweep``, CI run 5"

.. csv-table:: Logic
   :header: "Row", "Figure", "Result", "Limit", "Source and run"
   :widths: 14, 30, 24, 10, 22

   "logic_bench", "failed checks of the logic bench around the model fitted at tt, slow and fast", "0", "0", "model and RTL, ``logic``, on the fits of the present tree, CI run 14"
   "logic_reset", "output bits still X or Z after reset in Icarus", "0", "0", "RTL, ``logic``, CI run 5"
   "flow_violations, flow_setup, flow_hold", "routing, DRC and antenna violations, and worst setup and hold slack at the slow and fast Liberty corners with a 5% derate, stock OpenROAD flow", "0 violations; setup +0.2628 ns (slow), +2.4819 ns (fast); hold +0.1706 ns (slow), +0.0437 ns (fast)", "0, at least 0 ns", "routed layout, ``flow``, CI run 13"

.. csv-table:: Typical block figures (not specification rows)
   :header: "Block", "Figure", "tt", "slow", "fast", "Source and run"
   :widths: 8, 30, 14, 14, 14, 20

   "vco", "797.3 MHz preset", "band 4 at 0.635 V, 252 MHz/V", "band 0 at 0.66 V, 164 MHz/V", "not recorded", "schematic, preset of ``loop``, block runs"
   "vco", "impulse sensitivity Gamma_rms and Gamma_dc at 797.3 MHz", "1.08, -0.14", "1.06, -0.04", "not run", "schematic, ``noise``, block runs"
   "vco", "free-running L(1 MHz), estimate", "-79.1 dBc/Hz", "-81.3 dBc/Hz", "not run", "schematic, ``noise``, block runs"
   "loop", "integrated jitter with the design's pump and filter, estimate", "29.33 ps", "28.10 ps", "not run", "schematic, ``noise``, block runs"
   "lf", "droop over 1 ms at 125 C, filter at 0.64 V", "-15.3 mV", "-3.6 mV", "-57.5 mV", "schematic, ``standby_droop``, block runs"
   "dtc", "LSB, end-point line of the linearity run", "14.73 ps", "19.75 ps", "11.33 ps", "extracted layout, ``dtc``, CI run 11"
   "dtc", "span of the sixteen fine codes on taps 0, 8 and 15, each code held two cycles; coarse steps", "1.134 to 1.288; 217 to 240 ps", "1.001 to 1.111; 294 to 331 ps", "1.318 to 1.515; 167 to 184 ps", "extracted layout, ``dtc_curve``, CI run 14"
   "cp", "up/down mismatch at trim 16 over VCTRL 0.30 to 0.84 V", "-0.11 to +0.17%", "-0.26 to +0.19%", "-0.01 to +0.26%", "schematic, ``benches/cp_trim.sp``, block runs"
   "pfd", "up/dn overlap in lock", "0.47 ns", "0.66 ns", "0.34 ns", "schematic, ``bbpd_sweep``, block runs"
   "mmd", "highest input tested, moduli 4 to 9", "1.5 GHz", "1.2 GHz", "1.7 GHz", "schematic, ``benches/mmd_count.sp``, block runs"

The droop is larger than the 10 mV that the standby budget allows, from gate current of the oscillator's V-to-I device, and the relock row is met with the measured droop.

Plots
-----

.. figure:: vco_tuning.png
   :width: 70%

   Tuning curves of all 32 bands at tt (schematic, ``make tuning``, which runs ``signoff sim signoff/veera.toml vco --corner tt --at points=4``). The dashed lines mark 400 and 800 MHz.

.. figure:: lock_transient.png
   :width: 70%

   Settling run at 797.3 MHz at tt (schematic with the phase-domain stand-in of oscillator and divider, the loop bench of CI run 4 on the DTC schematic, drawn by ``scripts/plot_lock.py``). The phase error falls from 0.51 ns to under 0.1 ns in 11 reference cycles.

.. figure:: phase_noise.png
   :width: 70%

   Phase noise at 797.3 MHz by source at tt, an estimate from .noise and the impulse sensitivity function on the schematic (``make noise``). The ring's tuning mirrors and bias dominate from 10 kHz to 50 MHz.

.. figure:: dtc_layout.png
   :width: 100%

   The drawn DTC (``make dtc-layout``). The coarse chain runs from left to right with its MIM loads above the pmos row, and the fine MIM units form the row at the right end.

DTC
---

The DTC has 16 current-starved coarse cells with cap_cmim loads and a 16:1 tap mux (code7..code4), and a fine stage of 15 switched cap_cmim units in binary groups (code3..code0). Each fine unit is 1.4 um a side with its own switch, and the fine stage's tail has a bias branch of its own; the sixteen fine codes span 1.15 to 1.32 coarse steps at tt on the extracted layout (1.02 to 1.14 at slow, 1.33 to 1.56 at fast), and the logic scales them by its fine-span gain. The LSB of the linearity run is 15.73 ps at tt, 20.66 ps at slow and 12.13 ps at fast. The mux tree inverts at each level, and a 2 um pmos recharges the fine node before the next edge. A clear line resets every chain cell at once. A code latch is transparent only while the chain is idle, so a code that changes while an edge is in the chain applies to the next edge. Each latch keeps its bit on a small storage node and drives its select line and complement from its own inverters. The logic adds a learnt offset to every code of each coarse tap, from the coarse-tap table (``doc/registers.rst``), which on the model brings the LMS gain at 597.3 and 797.3 MHz within 1% at every corner (450.0 MHz, whose two residues jump several taps, is not helped).

The DTC is the one drawn block. ``layout/dtc.py`` draws every device from the kit's KLayout parameterised cells. Its own configuration, ``signoff/dtc.toml``, checks it and runs the range bench on the extracted netlist (capacitance only). The document *DTC layout* (``doc/layout.rst``) describes the floorplan and the routing.

.. csv-table:: Drawn DTC
   :header: "Check", "Result", "Run"
   :widths: 30, 40, 30

   "size", "638.5 um x 26.2 um (16,757 um2), 414 extracted transistors", "``layout/dtc.py``, CI run 11"
   "extracted wiring", "1,450 fF", "CI run 11"
   "DRC, kit KLayout deck", "0 errors", "CI run 5"
   "LVS, Magic and netgen", "match", "CI run 5"
   "planted layout faults (least significant fine unit left open; coarse cell 7 without its capacitor)", "both caught by LVS", "CI run 11"
   "release bars", "SIGNOFF PASS", "``signoff run signoff/dtc.toml --release`` on the tree of CI run 11"

The range on the extracted layout is the dtc_range row above. Every bench of the loop configuration simulates the extracted netlist. The converter is the one of attempt 9 of *Steady edges of the drawn DTC* (``doc/attempts/dtc_steady_edges.rst``): its code latch settles the select lines before the next start, the fine tail has its own bias branch, and both branches carry 40 uA, so an edge moves by at most 1.19 ps with the codes of the three cycles before (row dtc_history). Its sixteen fine codes span 1.02 to 1.56 coarse steps over the corners; the logic scales the fine position by a fine-span gain and corrects each tap by the coarse-tap table (``doc/registers.rst``), and the model meets lms, spur, switch and relock at every corner.

Rows not met
------------

The rows below are printed as unmet or are not built yet. Their figures are in the tables above, and ``signoff/pending`` lists each with its reason.

.. csv-table::
   :header: "Row", "Where", "Cause", "Attempt record"
   :widths: 16, 12, 52, 20

   "jitter", "tt", "The ring's tuning path gives 26 to 29 ps of the estimate. A low-noise ring meets the row in the noise bench but fails the band drift bench, so it is not in the design yet.", "*jitter*, attempt 3 (``doc/attempts/jitter.rst``)"
   "dtc_fine_span", "slow, fast", "The fine tail's current follows the bias while the coarse step holds a gate delay, so sixteen fine codes span 1.00 at slow to 1.52 at fast (CI run 14); the logic's fine-span gain shortens them to one step in the loop.", "*Steady edges of the drawn DTC*, 'In the project' (``doc/attempts/dtc_steady_edges.rst``)"
   "fault dtc_coarse_cap_steps", "tt, slow, fast", "The coarse capacitor at a quarter of its area shrinks every coarse step alike, so the steps' ratio stays at 1.138 to 1.192 (CI run 14), under 1.3; the same patch fails dtc_range and is caught there.", "listed in ``signoff/pending``"
   "CI simulation time", "CI", "718.6 core-minutes against 150 on eight cores in 106.4 minutes (CI run 14), under the 120-minute cut, from the settling runs, the transistor cycles, the held-code DTC fits of the model, standby and loop benches, the logic flow and the DTC's linearity runs.", "*CI simulation time* (``doc/attempts/ci_cpu.rst``)"
   "dtc_inl (stretch)", "tt", "Before trim the coarse steps of 217 to 240 ps at tt carry a fine span of 1.13 to 1.29 of a step, which the tap table and the fine-span gain take out in the loop.", "listed in ``signoff/pending``"
   "pulling (stretch)", "tt", "The transistor runs meet the row (1.27 dB) but were made on an earlier revision of the DTC and with the earlier 400 um coupling resistor, and the short bench costs 11 core-minutes and stays out of CI.", "``doc/pulling.rst``"

How the figures were made
-------------------------

The project's sign-off tool, ``signoff``, runs every bench and holds each figure to its row. ``signoff/veera.toml`` holds the specification's rows and the project's own rows on the schematic blocks and the model. ``signoff/dtc.toml`` holds the drawn DTC: DRC, LVS and dtc_range on the extracted layout. A row runs at every corner unless it names its corners. duty runs 20 mismatch samples at each corner and dtc_inl runs 10 at tt.

.. csv-table:: Corners
   :header: "Corner", "Process", "Supply", "Temperature", "Resistors, capacitors, HBT"
   :widths: 15, 15, 15, 20, 35

   "tt", "tt", "1.2 V", "25 C", "typical"
   "slow", "ss", "1.14 V", "125 C", "wcs"
   "fast", "ff", "1.26 V", "-40 C", "bcs"

.. csv-table:: Runs
   :header: "Run", "What was run"
   :widths: 15, 85

   "CI run 4", "``bash .ci/run`` on a clean clone of the tree at commit 5c0cd59, on the DTC schematic; only the lock plot still comes from it"
   "CI run 5", "``bash .ci/run`` on a clean clone of the tree at commit c74c251, with an empty HOME, 8 cores, 33 minutes, which runs ``signoff run`` on every configuration: SIGNOFF PASS for ``signoff/dtc.toml`` and SIGNOFF OPEN for ``signoff/veera.toml``, exit 0; four of five planted faults caught"
   "CI run 6", "``bash .ci/run`` on a clean clone of the tree at commit a5c0824, with an empty HOME, 8 cores, 69 minutes: SIGNOFF PASS for ``signoff/dtc.toml`` and SIGNOFF OPEN for ``signoff/veera.toml``, exit 0; every bench makes all of its own runs; one of four planted faults of ``signoff/veera.toml`` caught, the others listed"
   "CI run 7", "``bash .ci/run`` on a clean clone of the tree at commit 013384a, with an empty HOME, 8 cores, 87.6 minutes: SIGNOFF PASS for ``signoff/dtc.toml`` and SIGNOFF OPEN for ``signoff/veera.toml``, exit 1, because the co-simulation smoke test failed 5 of 27 checks; it and the build clash of one fault were mended in the next commit, whose ``make test`` passed on a clean clone (``doc/failures.rst``)"
   "CI run 8", "``bash .ci/run`` on a clean clone of the tree at commit dd70ff6, with an empty HOME, 8 cores, 68.4 minutes: SIGNOFF PASS for ``signoff/dtc.toml`` and SIGNOFF OPEN for ``signoff/veera.toml``, exit 0; the held-code DTC fits read each code after two cycles; every figure as in CI run 7 but lms"
   "CI run 9", "``bash .ci/run`` on a clean clone of the tree at commit 654353c, with an empty HOME, 8 cores, 66.3 minutes: SIGNOFF PASS for ``signoff/dtc.toml`` and SIGNOFF OPEN for ``signoff/veera.toml``, exit 0; every figure as in CI run 8"
   "CI run 10", "``bash .ci/run`` on a clean clone of the tree at commit 57799d5, with an empty HOME, 8 cores, 68.4 minutes, on the host of CI run 11: SIGNOFF PASS for ``signoff/dtc.toml`` and SIGNOFF OPEN for ``signoff/veera.toml``, exit 0; every figure as in CI run 9"
   "CI run 11", "``taskset -c 0-4 bash .ci/run`` on a clean clone of the tree at commit 776e9a5, with an empty HOME, five of the host's eight cores, 90.4 minutes: SIGNOFF PASS for ``signoff/dtc.toml`` and SIGNOFF OPEN for ``signoff/veera.toml``, exit 0; the converter with fewer, wider fingers and the margin bench"
   "CI run 12", "``bash .ci/run`` on a clean clone of the tree at commit 0be837c, with an empty HOME, on the eight cores of a later and slower host, 123.6 minutes (past the 120-minute cut, listed), 885.5 core-minutes: SIGNOFF PASS for ``signoff/dtc.toml`` and SIGNOFF OPEN for ``signoff/veera.toml`` (jitter, dtc_fine_span and the fault dtc_coarse_cap_steps, all listed), exit 0; the coupling bench with each ring on its own band sources and the 320 um resistor"
   "CI run 13", "``bash .ci/run`` on a clean clone of the tree at commit 954d735, with an empty HOME, on the eight cores of the host of CI run 12, 131.5 minutes (past the 120-minute cut, listed), 933.7 core-minutes: SIGNOFF PASS for ``signoff/dtc.toml`` and SIGNOFF OPEN for ``signoff/veera.toml`` (jitter, dtc_fine_span and the fault dtc_coarse_cap_steps, all listed), exit 0; the code bus's output delay at 1.95 ns, which moved the flow rows; jitter, spur, lms, switch, relock and the coupling rows read as in CI run 12, and the other rows were not compared"
   "CI run 14", "``bash .ci/run`` on a clean clone of the tree at commit c53505d, with an empty HOME, on the eight cores of the host of CI run 12, 106.4 minutes, 718.6 core-minutes: SIGNOFF PASS for ``signoff/dtc.toml`` and SIGNOFF OPEN for ``signoff/veera.toml`` (jitter, dtc_fine_span and the fault dtc_coarse_cap_steps, all listed), exit 1, because one test found the committed model parameter files stamped with a fit deck whose comment had changed since (fitted again by ``make model-params`` on the next commit, with the same values); the held-code DTC decks at a 20 ps step; the RTL and smoke tests did not run"
   "code budget", "``make code-budget`` (``signoff sim signoff/veera.toml dtc_code_budget --corner slow``): the extracted converter behind the reference buffer, with the PFD and sampler flip-flops as loads, codes 127 and 0 in turn, each change 0.2 to 1.1 ns after a reference edge; the converter and its layout are those of commit 8c23768 and unchanged since; 436 CPU seconds"
   "block runs", "``signoff sim signoff/veera.toml BENCH --corner C`` of the bench named, or a hand run of the deck named, on an earlier release; their circuits are unchanged since"

ngspice has no periodic noise analysis and its devices are silent in a transient. The jitter and phase-noise figures are therefore estimates from .noise at bias points along the ring's cycle and its impulse sensitivity function, and never a jitter measured in a transient.

The whole loop on transistors runs for hours a corner, so the loop rows take two runs in its place. The settling run keeps every block on transistors except the oscillator and divider, which one phase-domain stand-in replaces, fitted to the oscillator bench at the same corner. It starts from the preset with a 0.5 ns phase error and runs until the error has settled. The transistor run has every block on transistors with the logic co-simulated through d_cosim and Verilator, starts in lock and runs ten reference cycles. The model then runs the settling run's own phase step for the agreement row.

CI run 5 took 168.4 core-minutes for ``signoff/veera.toml`` (21.9 of them the logic flow) against the 150 that its simulation is held to, which is listed. The loop bench took 72.9 core-minutes over its three corners and the dtc bench 21.5. CI run 7 took 580.1 core-minutes over both configurations in 87.6 minutes on 8 cores, also listed: the loop bench 200.7, the model's fault rerun 70.0, model 58.6, standby 56.2, the steady curve bench 43.5 and the dtc bench 35.3. With the DTC fits holding each code two cycles, the loop bench's settling run at a raised priority and runs side by side as cores free, CI run 8 took 485.5 core-minutes in 68.4 minutes and CI run 9 488.7 in 66.3 minutes, still over both bounds and listed (*CI simulation time*, attempt 9). On the host of CI runs 10 and 11, the tree of CI run 9 took 434.5 core-minutes in 68.4 minutes on eight cores (CI run 10). With the phase margin in a bench of its own, which the filter's fault reruns, the converter drawn with fewer, wider fingers and three sign-off runs a core, CI run 11 took 428.9 core-minutes in 90.4 minutes on five of its cores, within the 100 minutes that stand for a host 1.6 times slower but still over 150 core-minutes and listed (*CI simulation time*, attempt 10). On the slower host of CI runs 12 to 14, the tree of CI run 13 took 933.7 core-minutes in 131.5 minutes on eight cores, past the 120-minute cut. With the held-code DTC decks at a 20 ps step, CI run 14 took 718.6 core-minutes in 106.4 minutes there, under the cut but over 150 core-minutes and listed (*CI simulation time*, attempt 11).
