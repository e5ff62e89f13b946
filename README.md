# VEERA

VEERA is a fractional-N clock generator for one tile of a many-tile accelerator, on IHP SG13G2 at 1.2 V. It multiplies a 100 MHz reference by N = 4.0 to 8.0 and delivers 400 to 800 MHz. A first-order accumulator toggles the divider between N and N+1, and a digital-to-time converter (DTC) in the reference path delays each reference edge by the accumulator's residue, so that the phase detector sees almost no quantisation error. A sign-sign LMS loop trims the DTC gain from a bang-bang sampler. The oscillator is a three-stage single-ended ring with a 5-bit band bank.

```
 ref ─► REFBUF ─ref_buf─► DTC ─refd─► PFD ─up/dn─► CP ─► LF ─vctrl─► VCO ─ckv─► OBUF ─► clk_out
          │(always on)     ▲code       ▲ │           ▲trim             │  ▲band
          │                │           │ └─► BBPD ─sign, window─┐    ▼
          ▼ clk_ref        │           └──────── fb ◄── MMD ◄───┼── ckv
        logic (clk_ref, clk_fb) ◄───────────────────── ▲mod ────┘
 BIAS: beta-multiplier core and k*VDD/R currents for CP, DTC, VCO and OBUF; VMID for band search.
```

## Results

Every figure below names its run and says where it comes from. Transistor figures are from the schematic (transistors with the kit's junction areas and the estimated wire loads of `circuits/veera.spice`). Model figures are from the real-number model in `model/`, fitted in the same run to the blocks' own transistor benches at that corner. The DTC is drawn (`doc/layout.rst`) and checked on its own configuration, `signoff/dtc.toml`, and every bench of the loop configuration simulates its extracted netlist (capacitance only): rows whose bench holds the DTC come from the extracted DTC with the other blocks as schematics, although `signoff` labels them schematic. `circuits/veera.spice` keeps estimated wire loads only for the top wiring between blocks. The datasheet, `doc/datasheet.rst`, gives the IP as a user picks it for a tile: ports, register map, operating modes, integration and every row's figure with its run. The specification and project rows are from the last clean-clone CI run (`bash .ci/run`, `signoff run signoff/veera.toml`) of this release's circuits; the other figures are from `signoff sim signoff/veera.toml BENCH --corner C` of the bench named.

### Specification rows

| Row | Figure | Result (tt / slow / fast) | Limit | Source and run |
|---|---|---|---|---|
| vco_low | lowest frequency, band 31 at 0.30 V | 281.55 / 213.22 / 376.64 MHz | at most 400 MHz | schematic, `vco` (`benches/vco_bands.sp`) |
| vco_high | highest frequency, band 0 at 0.84 V | 1083.80 / 826.74 / 1375.21 MHz | at least 800 MHz | same runs |
| vco_overlap | smallest overlap of adjacent bands in 400 to 800 MHz | 11.45 / 5.00 / 16.26% | at least 3% | same runs |
| phase_margin | smallest over every band that serves 400 to 800 MHz | 58.71 / 59.98 / 58.82 deg | at least 50 deg | model, `model`; the same from the margin bench's own fits (project row loop_margin) |
| jitter | integrated 10 kHz to 50 MHz at 797.3 MHz, estimate from .noise and the impulse sensitivity function | 31.03 ps (tt, CI run of a5c0824, with the PFD overlap of the bench's own fit) | at most 12 ps | model, `model`; missed, listed |
| spur | largest fractional spur after LMS, 24 channels within 1 MHz of a reference multiple | -36.75 / -36.65 / -35.01 dBc (clean-clone CI run of c53505d on eight cores, the held-code DTC fit at a 20 ps step; -36.74 / -35.50 / -35.00 dBc at 10 ps, clean-clone CI run of 776e9a5 on five cores) | at most -32 dBc | model with the extracted DTC curve, `model` |
| lms | realised DTC gain after 30,000 cycles from +-30%, both pump mismatch signs, at 437.0, 450.0, 597.3 and 797.3 MHz: the least-squares slope of the delay applied against residue times the VCO period over the last 1000 cycles, less one | 0.506 / 0.405 / 0.322% (clean-clone CI run of c53505d on eight cores; 0.579 / 0.310 / 0.535% with the fit at 10 ps, run of 776e9a5); the gain register against the reference gain, printed beside it as `lms_register_error_pct` and read by no row, 1.251 / 2.446 / 2.716% | at most 1% | model with the extracted DTC curve, `model` |
| switch | each way between every pair of the stored points 797.3, 437.0, 450.0 and 597.3 MHz, the output's own frequency to 100 ppm with the lock flag | 2.170 / 2.501 / 1.761 us (the same run; 2.160 / 2.501 / 1.761 us with the fit at 10 ps) | at most 5 us | model with the logic and the extracted DTC curve, `model` |
| relock | after 1 ms of standby at 125 C, with the droop measured on transistors, the output's own frequency to 100 ppm with the lock flag | 1.420 / 1.501 / 1.789 us (clean-clone CI run of c53505d on eight cores; 1.410 / 1.491 / 1.789 us with the fit at 10 ps, run of 776e9a5) | at most 3 us | model with the logic and the extracted DTC curve, `standby` |
| duty | output duty at 400, 600 and 800 MHz into the rated load | 50.57 to 51.80% (tt), 50.59 to 52.78% (slow), 50.48 to 51.70% (fast) over 20 mismatch samples at 400, 600 and 800 MHz; the slow maximum is read while the 800 MHz duty loop still rings (listed) | 45 to 55% | schematic, `obuf` |
| power | supply power of the locked loop at 797.3 MHz with the rated load | 1.862 mW (tt, clean-clone CI run of 776e9a5 on five cores; 1.854 mW before the wider fingers) | at most 14 mW | extracted DTC and schematic blocks, `power` (four reference cycles of the bench's own 52 ns transistor run at tt) |
| dtc_range | DTC range, code 0 to 255 | 3.749 / 5.041 / 2.879 ns (clean-clone CI run of 776e9a5 on five cores; 4.001 / 5.276 / 3.081 ns before the wider fingers) | at least 2.5 ns | extracted layout, `dtc` (`benches/dtc_linearity.sp`) |
| dtc_range (own configuration) | DTC range, code 0 to 255, on the extracted layout | 2.878 to 5.037 ns over tt, slow and fast (clean-clone CI run of 776e9a5 on five cores) | at least 2.5 ns | extracted layout, `signoff run signoff/dtc.toml` (`benches/dtc_range.sp`); DRC 0 errors, LVS match, 638.5 x 26.2 um, 414 extracted transistors (`doc/layout.rst`) |
| coupling_range | one-sided injection lock range of the ring coupled to its copy through rhigh (0.5 um by 320 um), each ring on its own band code, near 797 MHz | 1.999 MHz fitted, 2.012 MHz by Adler's closed form (tt); alpha/Q 0.00501 | 1.8 to 2.2 MHz | schematic, `coupling`, clean-clone CI run of 0be837c on eight cores |
| lock_freq, lock_typical_freq | frequency error at 797.3 MHz after settling, from the stand-in's integrated phase over the last 0.5 us | -28.99 / -9.61 / -42.89 ppm (clean-clone CI run of 776e9a5 on five cores) | at most 100 ppm | extracted DTC, schematic blocks and the phase-domain stand-in, settling run of `loop` (1.2 / 1.83 / 1.2 us) |
| lock_phase, lock_typical_phase | largest PFD phase error over the last ten reference cycles | 38.18 / 64.54 / 22.14 ps | at most 100 ps | same runs |
| lock_flag, lock_typical_flag | lock flag at the end | 1 / 1 / 1 | 1 | same runs |
| agreement | model against the settling run on the same 0.5 ns phase step, largest difference over 80 cycles | 15.42 / 19.11 / 10.04% (clean-clone CI run of c53505d on eight cores; 15.48 / 19.08 / 10.08% with the model's DTC fit at 10 ps, run of 776e9a5) | at most 20% | model and the settling run, `loop` |
| logic_bench | failed checks of the logic bench around the model | 0 on the tt, slow and fast fits | 0 | model and RTL, `logic`, on the fits of the present tree (clean-clone CI run of c53505d on eight cores) |
| logic_reset | output bits still X or Z after reset in Icarus | 0 | 0 | RTL, `logic` |
| flow_violations | routing DRC, antenna and GDS DRC violations after the stock OpenROAD flow | 0 (slow and fast Liberty in one run) | 0 | routed layout, `flow` |
| flow_setup | worst setup slack, slow and fast Liberty, 5% derate | +0.2628 ns (slow), +2.4819 ns (fast) | at least 0 | routed layout, `flow`, clean-clone CI run of 954d735, with the code formed over four fb periods (`doc/attempts/flow_setup.rst`, attempt 9) and the code bus's output delay at 1.95 ns |
| flow_hold | worst hold slack, slow and fast Liberty, 5% derate | +0.1706 ns (slow), +0.0437 ns (fast) | at least 0 | same run |
| dtc_inl (stretch) | DTC INL before trim over 10 mismatch samples, end-point line through codes 0 and 255 | 2.53 to 4.38 LSB (tt); nominal 3.07 / 1.41 / 6.30 LSB (clean-clone CI run of 776e9a5 on five cores) | at most 1 LSB | extracted layout, `dtc` (25 codes measured directly: every coarse tap at fine 0, fine 1, 2, 4, 8 and 15 on tap 8, codes 15 and 255); missed, listed |
| pulling (stretch) | largest difference of the model's closed-loop pulling sideband from whole-loop transistor runs with the copy coupled at 5, 20 and 50 MHz | 1.27 dB (tt): -17.58 / -30.57 / -39.65 dBc on transistors against -17.65 / -31.84 / -40.10 dBc | within 3 dB | schematic and model, `make pulling` (`doc/pulling.rst`) on an earlier revision of the DTC and with the earlier 400 um coupling resistor; no CI bench prints it, listed |

Every loop row holds at every corner on the first run of each settling run (largest step 90 ps). The loop deck holds the phase detector in reset for the operating point, because a flop left set by the solver moved VCTRL by up to 165 mV before the first reference edge.

### Project rows

| Row | Figure | Result (tt / slow / fast) | Limit | Source and run |
|---|---|---|---|---|---|
| loop_cycles_count | fb periods with a wrong ckv count, or slipped, over ten cycles on transistors alone | 0 / 0 / 0 (clean-clone CI run of 776e9a5 on five cores) | 0 | extracted DTC and schematic blocks, transistor cycles of `loop` |
| loop_cycles_correction | filter moves against the phase error over those cycles | 1 / 1 / 1 | 1 | same runs |
| obuf_startup | ckv cycles from enable to the first whole clk_out cycle, at 400 / 600 / 800 MHz | 0.56, 1.30, 0.99 / 0.65, 1.39, 1.12 / 0.47, 1.20, 0.91 | at most 3 | schematic, `obuf` |
| band_hold | margin by which a band found at VMID at -40, 25 or 125 C still reaches its targets over -40 to 125 C, at a fixed supply; a band searched at the low supply and -40 C can need VCTRL below 0.30 V at the nominal supply and 125 C, and no bench runs that pairing | +1.18 / +1.00 / +1.07% | at least 0% | schematic, `vco_drift` (VMID at 8/19 of VDD) |
| loop_margin | the phase margin of the model bench, from the margin bench's own fits of oscillator, pump and filter | 58.71 / 59.98 / 58.82 deg (clean-clone CI run of 776e9a5 on five cores) | at least 50 deg | model, `margin`; the filter's planted fault reruns this bench |
| dtc_step_ratio | largest over smallest of the fifteen coarse steps, each code held two cycles | 1.105 / 1.126 / 1.107 (clean-clone CI run of c53505d on eight cores, each code at a 20 ps step; 1.106 / 1.125 / 1.108 at 10 ps, run of 776e9a5) | at most 1.3 | extracted layout, `dtc_curve` |
| dtc_fine_span | sixteen fine codes over the coarse step on taps 0, 8 and 15, each code held two cycles | 1.134 to 1.288 / 1.001 to 1.111 / 1.318 to 1.515 (clean-clone CI run of c53505d on eight cores, at a 20 ps step; 1.134 to 1.289 / 1.002 to 1.112 / 1.322 to 1.518 at 10 ps, run of 776e9a5) | 1.1 to 1.3 | extracted layout, `dtc_curve`; missed at slow and fast, listed |
| dtc_history | largest shift of an edge by the codes of the three cycles before, against the same code held steady | 0.26 / 0.29 / 0.19 ps (clean-clone CI run of c53505d on eight cores, at a 20 ps step; 0.25 / 0.30 / 0.20 ps at 10 ps, run of 776e9a5) | at most 2 ps | extracted layout, `dtc_history` |
| coupling_fit_agreement | lock range fitted to the coupled rings' phase rate against Adler's closed form on the same record | -0.67% (tt) | -5 to 5% | schematic, `coupling`, same run |
| coupling_pair_lock | whole cycles slipped over 1.5 us, after 0.3 us, by a pair whose free-running offset is 1.8 MHz | 0 (tt), pair 1.806 MHz apart, phase span 0.034 cycles | 0 | schematic, `coupling`, same run |
| dtc_glitch_edges | extra or missing refd edges while the code jumps by 90 codes at the worst instants | 0 / 0 / 0 (clean-clone CI run of 776e9a5 on five cores) | 0 | extracted layout, `dtc_glitch` |
| bbpd_sign_lead, bbpd_sign_lag | sampler sign at +-0.05, +-0.5 and +-2 ns | right at every point and corner | right sign | schematic, `bbpd_sweep` |
| bbpd_window_in, bbpd_window_out | window at -0.2, 0.0, +0.2 ns and beyond +-0.8 ns | in and out as required at every corner | in, out | schematic, `bbpd_sweep` |

### Other measured figures

| Block | Figure | tt | slow | fast | Source and run |
|---|---|---|---|---|---|
| vco | 797.3 MHz preset | band 4 at 0.635 V, 252 MHz/V | band 0 at 0.66 V, 164 MHz/V | | schematic, preset of `loop` |
| vco | impulse sensitivity, Gamma_rms and Gamma_dc at 797.3 MHz | 1.08, -0.14 | 1.06, -0.04 | | schematic, `noise` |
| vco | free-running L(1 MHz), estimate | -79.1 dBc/Hz | -81.3 dBc/Hz | | schematic, `noise` |
| loop | integrated jitter, estimate | 29.33 ps | 28.10 ps | | `noise` with the plan's pump and filter; 26.1 to 28.7 ps of it from the ring's tuning path |
| lf | droop over 1 ms at 125 C, filter at 0.64 V | -15.3 mV | -3.6 mV | -57.5 mV | schematic, `standby_droop` at 125 C; the plan budgets 10 mV |
| dtc | largest shift of an edge by the codes of the three cycles before | 0.26 ps | 0.29 ps | 0.19 ps | extracted layout, `dtc_history`, clean-clone CI run of c53505d on eight cores (row `dtc_history`) |
| dtc | LSB, end-point line of the linearity run | 14.73 ps | 19.75 ps | 11.33 ps | extracted layout, `dtc`, clean-clone CI run of 776e9a5 on five cores |
| cp | up/down mismatch at trim 16, 0.30 to 0.84 V | -0.11 to +0.17% | -0.26 to +0.19% | -0.01 to +0.26% | schematic, `benches/cp_trim.sp` |
| pfd | up/dn overlap in lock | 0.47 ns | 0.66 ns | 0.34 ns | schematic, `bbpd_sweep` |
| mmd | highest input tested, moduli 4 to 9 | 1.5 GHz | 1.2 GHz | 1.7 GHz | schematic, `benches/mmd_count.sp` |

`doc/vco_tuning.png` shows every band's tuning curve at tt, `doc/lock_transient.png` the settling run at tt, and `doc/phase_noise.png` the estimated phase noise by source at tt.

The rows that are not met yet, the parts of the specification that are not built yet, and the known gaps are listed in `signoff/pending`, each with its reason and best figure. The attempts on the missed rows are recorded in `doc/attempts/`.

## Getting started

The machine needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Verilator, Icarus Verilog, KLayout with its Python module in `PYTHON_EXE`, OpenROAD-flow-scripts under `FLOW_HOME`, and the project's sign-off tool `signoff`. Two commands do the rest of the set-up (Python packages and the co-simulation library) on a fresh machine:

```
make lock     # the closed loop at 797.3 MHz at the typical corner, and doc/lock_transient.png
make test     # the measurement, logic and co-simulation tests
```

`signoff` is the project's sign-off tool, and the project needs it. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. CI runs `.ci/run`, which installs what it uses, builds, runs `make test` and `signoff run` on every configuration in `signoff/` side by side (the loop configuration in front with its output live, the others into logs printed as each ends, every exit status counted), prints the CPU time of each bench (`scripts/cpu_table.py`, from the `cpu_s` line that every run prints) and prints `signoff/pending`. While you design, `signoff sim signoff/veera.toml BENCH --corner tt` runs one bench at one corner. `make logic`, `make noise`, `make tuning`, `make droop` and `make model-params` run the longer block benches and redraw their plots, and `make dtc-layout` draws the DTC and `doc/dtc_layout.png`. `make flow` runs the logic through the stock OpenROAD flow (it needs OpenROAD-flow-scripts under `FLOW_HOME`), `make pulling` runs the coupled loop at three offsets (`doc/pulling.rst`), `make crossings` runs the block benches at the crossings of the specification's ranges (`crossings/crossings.toml`, `doc/crossings.rst`), and `make code-budget` measures how long after the fb edge the DTC still takes a code, at slow (the datasheet's code-bus budget).

`make lock-full` runs the whole loop on transistors for 2.5 us. It takes hours on one core, so it stays out of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `veera.spice`, which wires them with the estimated wire loads |
| `benches/` | ngspice block benches, `veera_bench.py` (loop and power), `veera_model.py` (model, margin, standby and the steady curve), `veera_noise.py`, `coupling.py` and `veera_logic.py` |
| `rtl/` | synthesisable SystemVerilog of the loop logic: the top `veera_logic` (registers in `doc/registers.rst`) and the preset-mode `veera_loop_logic` of the co-simulation, both with the accumulator, the gain LMS, the offset loop and the coarse-tap table of the DTC code |
| `cosim/` | the d_cosim wrapper and the build of its Verilator library |
| `model/` | the real-number SystemVerilog model of every block (`doc/model.rst`), its testbenches, and in `model/spice/` the behavioural stand-ins of the settling run |
| `budget/` | the Python loop, noise, spur and pulling budget (`doc/budget.rst`) |
| `tests/` | pytest tests of the measurements, fits and budget, logic testbenches, the co-simulation smoke test, test inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `scripts/` | plots, the CPU table of CI and the CPU line of the decks |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `flow/` | the OpenROAD flow's configuration for the logic, run by `scripts/flow.py` |
| `crossings/` | the configuration that adds the crossing corners, run by hand and never in CI |
| `layout/` | `dtc.py`, which draws the DTC from the kit's parameterised cells (`make dtc-layout`; `make build` draws it for CI), and `signoff/dtc.toml` checks it |
| `doc/` | datasheet, design review, design failures, attempt records, register map, model, budget, layout, pulling and crossings guides, and plots |

Six planted faults are judged by `signoff run signoff/veera.toml`, each a patch applied to a copy: the filter's zero resistor drawn a quarter as long (`tests/faults/lf_zero_resistor.patch`, caught by the project row loop_margin of the margin bench, 26.62 / 22.96 / 26.95 deg, which fits only pump, filter and oscillator and computes the same margin as the model bench), the DTC's coarse load capacitor drawn at half its side (`tests/faults/dtc_coarse_cap.patch`, caught by dtc_range, 2.116 ns at fast; its second entry, `dtc_coarse_cap_steps`, is not caught by dtc_step_ratio, 1.138 / 1.160 / 1.192 in the clean-clone CI run of c53505d on eight cores, since every coarse step shrinks alike, listed), the clk_fb core held in reset in standby (`tests/faults/logic_standby_core_reset.patch`) and a band search that never counts the slower neighbour (`tests/faults/logic_band_search_neighbour.patch`), both caught by the logic bench. On the drawn DTC, the least significant fine unit drawn with its top plate left open (`tests/faults/dtc_layout_fine_open.patch`, applied to `layout/dtc.py`) and coarse cell 7 drawn without its capacitor are caught by LVS in `signoff run signoff/dtc.toml`. The other figures are from the clean-clone CI run of 776e9a5 on five cores, and the run of c53505d gave the same.

## The lock run

`benches/veera_bench.py loop` is the loop bench. At the corner that `signoff` gives it, it first measures its preset on the blocks' own benches through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the band nearest 797.3 MHz at VMID, VCTRL for 797.3 MHz with the local KVCO, the DTC gain from the delays at codes 0 and 255, and the charge-pump trim that balances up and down at that VCTRL. The band search starts at the band that the oscillator fit (`benches/fit_vco.sp`, the model fit's first run) puts nearest, walks to the last band at or above 797.3 MHz and keeps the nearer of it and the next one. Where the fit is more than two bands off, the binary search over all 32 bands runs instead. VCTRL is found by false position from the two ends of the band's range to within 0.05% of the target, and the pump trim is bisected inside one run of `benches/cp_trim.sp`. A point that one search asks for twice is simulated once and kept in the bench's memory. No bench reads another bench's runs. It builds the logic's co-simulation library in its own run folder and then runs the loop deck `benches/veera_loop.sp`, in which the reference arrives through 1 kOhm with 100 ps edges, clk_out drives one sg13g2_buf_8 and 250 fF, and the logic of `rtl/` runs in Verilator through d_cosim. Its outputs reach the blocks through kit buffers, and its inputs are taken through adc_bridge with every delay set.

The whole loop on transistors runs for hours on one core, far past 30 minutes a corner, so the loop rows take the specification's two-run form:

1. The settling run replaces the oscillator and the divider by one phase-domain stand-in, `vco_mmd_standin` in `model/spice/standins.spice`, and keeps every other block as transistors. The stand-in integrates the ring's phase from VCTRL along the line fitted to the oscillator bench at the same corner (the measured point and slope of the preset band). It raises fb for two ring cycles whenever that phase reaches the sum of the moduli that the logic gave, and it takes each modulus three and a half ring cycles into the period, as the real divider does. It holds ckv low, so the output buffer is idle and no node toggles at 800 MHz. The run starts with the filter at the preset VCTRL and the reference edge 0.5 ns ahead of the first fb edge. It lasts 1.2 us where the preset band's KVCO is 250 MHz/V or more, and is stretched by 250 MHz/V over the KVCO below that, because the loop's bandwidth falls with it (1.83 us at slow, where band 0 has 164 MHz/V). It gives `freq_error_ppm` (the mean frequency of the stand-in's integrated phase over the last 0.5 us, since the run has no ckv or clk_out), `phase_error_ps` (the largest PFD error over the last ten reference cycles) and `lock_flag`. Its largest time step is 90 ps. Where the solver stops the run with a time step too small, as it did at tt with 100 ps, the run is made again with 72 ps and then 54 ps, and the log says so, but sign-off voids the figures of such a run.
2. The transistor run has every block as transistors, starts in lock with the reference 0.2 ns ahead, and runs 150 ns. Its start is placed by one transistor probe with the reference held off, which gives the first fb edge undisturbed by the pump, and by the delay from the reference to refd that the settling run's first probe measured. Both first edges come before the first fb edge, while the logic holds the converter at its reset code. It gives `cycles_count_errors`, the fb periods whose ckv count differs from the modulus that the logic gave them plus any slipped cycle, and `cycles_correction_sign`, which is 1 when the filter's integrating node moves the way that cancels the phase error over ten cycles. Both rows hold at every corner.
3. The model's step response. The bench fits the real-number model to the blocks at its corner, as the model bench does, and runs it from the settling run's own start (the preset band, DTC gain and trim, the VCTRL at which the fitted curve gives 797.3 MHz, and the settling run's first phase error). `step_error_pct` is the largest difference of the two phase-error responses over the first 80 reference cycles, in percent of the step.

The IP has its own supply source (`vdd_ip`) in the loop deck. `veera_bench.py power` measures its own preset as the loop bench does, and makes its own transistor run, placed as above and 52 ns long, which drives the rated load and records the current of `vdd_ip`. The bench averages the current over four whole reference cycles from the second reference edge after the aligned start (`power_mw`). It fails if clk_out does not toggle at 797.3 MHz.

The three runs of the loop bench go at once. The bench logs each stage as it starts, and each loop run's simulated time every 5% of its length, and `make lock` follows that log on the terminal. The committed `doc/lock_transient.png` was drawn by `scripts/plot_lock.py` from the settling run at tt (`signoff sim signoff/veera.toml loop --corner tt,slow,fast`, schematic, phase-domain stand-in of oscillator and divider), as `make lock` does: the phase error falls from 0.50 ns to under 0.1 ns in 11 reference cycles, and over the last ten cycles it lies between 0.9 and 31.2 ps (mean 13.8 ps). In the whole transistor loop's first 0.3 us at tt (`veera_bench.py loop --full --stop-us 0.3`) the phase error fell from 0.60 ns to within 20 ps in 29 reference cycles. `doc/loop_bringup.rst` tells how the loop was first closed on stand-ins and swapped to transistors, and what each step showed.

### CPU time

Every bench prints its own CPU time as `cpu_s` (a command bench from getrusage of itself and its children, a deck from the kernel's count for its ngspice process), and `.ci/run` sums them by bench and configuration and prints one total over every configuration in `signoff/`. Beside the CPU time the table gives each bench's longest run (the wall time that its `minutes` in the configuration must cover), the span from its first start to its last end, and its time-out, names every run that took more than half its time-out, and ends with the wall time from the first run's start to the last run's end (`scripts/cpu_table.py`). Every bench makes every run that its figures rest on, so the table counts all of them.

`.ci/run` starts three times as many sign-off runs as cores, so that the loop bench, which sign-off reaches after 87 runs of the rows before it, starts early. Its settling runs, its probes and its preset run at a niceness of -10 where the system allows it. A bench runs its own runs side by side only where a core is idle. Every bench's `minutes` was set to at least twice its longest run in the five-core CI run of 776e9a5 (attempt 10 of `doc/attempts/ci_cpu.rst`); in the run of c53505d below, six longest runs took over half their time-outs (loop 78.0 of 150 minutes, model 75.7 of 150, flow 70.1 of 120, power 49.8 of 90, vco_drift 26.5 of 40 and dtc 25.6 of 40).

The table gives two clean-clone CI runs (`bash .ci/run` with an empty HOME and CI=true) on the eight cores of one host, a KVM guest with 2.0 GHz Xeon cores: 954d735 (CI run 13), whose held-code DTC decks stepped at most 10 ps, and c53505d (CI run 14), whose decks step at most 20 ps (attempt 11). The first ended with exit 0, and the second with exit 1 only because one test found the committed model parameter files stamped with an earlier comment of the fit deck; the next commit fits them again with the same values.

| Bench | runs | 954d735: CPU min | c53505d: CPU min | c53505d: longest run, min | time-out, min |
|---|---|---|---|---|---|
| loop (preset, model fit, settling run, transistor cycles and step response) | 3 | 307.75 | 258.61 | 78.0 | 150 |
| model | 3 | 92.33 | 55.76 | 75.7 | 150 |
| standby | 3 | 86.13 | 49.10 | 67.0 | 150 |
| dtc (range and linearity, three corners and ten samples at tt) | 13 | 59.87 | 63.01 | 25.6 | 40 |
| dtc_curve (steady curve) | 3 | 61.87 | 32.54 | 43.6 | 90 |
| flow (the OpenROAD flow of the logic, 2 threads) | 1 | 60.04 | 56.64 | 70.1 | 120 |
| obuf | 63 | 55.36 | 49.68 | 5.0 | 20 |
| dtc_history | 3 | 36.71 | 18.27 | 30.3 | 90 |
| coupling | 1 | 24.92 | 23.09 | 72.7 | 150 |
| vco_drift | 3 | 18.46 | 16.14 | 26.5 | 40 |
| dtc_glitch | 3 | 15.56 | 13.18 | 24.1 | 60 |
| power | 1 | 13.50 | 12.79 | 49.8 | 90 |
| vco | 3 | 8.86 | 8.03 | 9.5 | 30 |
| bbpd_sweep | 33 | 7.79 | 6.22 | 1.3 | 20 |
| margin (phase margin alone) | 3 | 2.63 | 2.73 | 5.3 | 30 |
| logic | 1 | 1.09 | 1.34 | 7.4 | 20 |
| fault lf_zero_resistor (the margin bench again) | 3 | 3.49 | 3.14 | 1.4 | 30 |
| fault dtc_coarse_cap_steps (steady curve bench again) | 3 | 59.52 | 31.30 | 7.2 | 90 |
| fault dtc_coarse_cap (dtc bench again) | 3 | 13.75 | 13.12 | 5.7 | 40 |
| the two logic faults | 2 | 2.84 | 2.54 | 1.7 | 20 |
| total of `signoff/veera.toml` | 151 | 932.49 | 717.24 | | |
| dtc on the extracted layout (`signoff/dtc.toml`) | 3 | 1.21 | 1.33 | 1.8 | 10 |
| total over both configurations | | 933.7 | 718.6 | | |
| wall time of the sign-off runs, and of the whole CI run | | 131.1 and 131.5 | 105.8 and 106.4 | | |

In the run of c53505d the rows took 98.5 minutes and the faults 7.3. The flow, which sign-off starts last, set the end of the rows: sharing the cores with up to 30 runnable processes it took 70.1 minutes against 33.9 alone, and its detailed routing started 74 minutes in. The earlier host of CI runs 10 and 11 ran the same benches in about half the CPU time (434.5 core-minutes on eight cores for 57799d5, 428.9 on five for 776e9a5). Sharing the cores costs little here: sixteen copies of a held-code deck at once took 5 to 7% more CPU time each than one with two or three other runs beside it.

The total is over the 150 core-minutes that CI's simulation is held to; this is listed in `signoff/pending` under ci_cpu, and `doc/attempts/ci_cpu.rst` records every cut tried, attempts 1 to 11. The settling runs (the one at slow 1.83 us long), the transistor cycles, the held-code DTC fits of the model, standby and loop benches, the logic flow and the DTC's linearity runs remain the largest costs. On a machine with 2 cores the run would take over 300 minutes, past the 120-minute cut. The whole loop on transistors for 2.5 us (`make lock-full`) takes hours on one core and stays out of CI.

## The logic flow

`scripts/flow.py` runs the logic top `veera_logic` through the stock OpenROAD-flow-scripts flow for ihp-sg13g2, configured in `flow/`. Yosys synthesises the RTL, and the flow places it at 35% utilisation, builds both clock trees, routes on Metal2 to Metal5 and repairs timing with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners loaded together. clk_ref is constrained at 10 ns and clk_fb at 7.5 ns, every path carries a 5% derate (early 0.95, late 1.05), and the crossings between the clocks are bounded without clock latency and have no hold check. The bench then runs the flow's `make drc` with the platform's KLayout deck. It reads the router's DRC report, the antenna check after routing, the KLayout report and each corner's final slack, and prints `violations`, `setup_slack_ns` and `hold_slack_ns`. The deck's global density and fill-coverage rules judge a whole chip after its fill, so they are printed apart as `gds_density` and not counted. The flow's `make lvs` is not used, because as installed the platform leaves its KLayout LVS deck unset and the target only writes "LVS not supported". The run stays in `build/flow/run`, and nothing it writes is committed. Global routing keeps 85% of Metal2 free for pin access, so that long vertical runs go to Metal4 and leave the pin columns to the detailed router. `make flow` runs the bench in 33.9 minutes on 2 threads of the host of CI runs 12 to 14 (`signoff sim signoff/veera.toml flow` on the tree of 03af50b, 49.8 core-minutes of user time), and in about 15 minutes on the earlier host. Setup is met at both corners since the DTC code product was split over two fb periods (`doc/attempts/flow_setup.rst`).

## Pulling

`benches/pulling.py` compares the model's closed-loop pulling sideband with the whole transistor loop at 797.3 MHz, coupled through the rhigh resistor of the coupling bench to a free-running copy 5, 20 or 50 MHz above it. The model is Adler's pulled oscillator, with the pair's lock range measured in the same command, suppressed by the closed-loop error transfer of the model fitted at tt. The transistor sideband is read from clk_out's phase over whole beat periods after lock. `make pulling` runs the three offsets, one core each for about 40 minutes, and `doc/pulling.rst` records their figures and runs. The 50 MHz offset alone (`signoff sim signoff/veera.toml pulling_short --corner tt`) costs 11 core-minutes, so it stays out of CI and the row is listed.

## Blocks

| Block | Ports | Design |
|---|---|---|
| bias | vdd vss en ibias_cp ibias_vco ibias_dtc ibias_buf vmid | beta-multiplier core with start-up, an error amplifier forcing 5/19 of VDD across an rppd, and cascode sinks of 10 uA each. vmid is 8/19 of VDD. Its en is wired to guard_en, so it stays on in standby |
| refbuf | vdd vss ref ref_buf | always-on input buffer and 1.5 ns pulse shaper. ref_buf clocks the logic and feeds the DTC |
| dtc | vdd vss en ref_buf code7..code0 ibias refd | 16 current-starved coarse cells with cap_cmim loads, reset at once by a clear line, and a 16:1 tree of inverting muxes, a 4-bit fine stage of fifteen 1.4 um cap_cmim units, each with its own switch, and a code latch that is transparent only while the chain is idle and drives its select lines from its own inverters |
| pfd | vdd vss refd fb up upb dn dnb | tri-state detector of two kit flip-flops with a delayed reset; the up side's split is skewed so that the pump's pmos up switch conducts as long as its nmos down switch (-0.16 fC a cycle at zero phase error, tt) |
| cp | vdd vss en guard_en up upb dn dnb trim4..trim0 ibias vctrl out guard | 50 uA current-steering pump with a replica loop for up/down match, a 5-bit down-current trim of about 0.25% a step, and a unity-gain buffer that guards the filter's T-switch in standby |
| lf | vdd vss cp_out vctrl guard hold vmid_en vmid | 9 kOhm rppd, 36 pF and 2.4 pF cap_cmim, a T-switch for standby and a VMID switch for band search |
| vco | vdd vss en vctrl band4..band0 ibias ckv | three current-starved stages at twice minimum length with a 5-bit cap_cmim band bank on each | 4.09 |
| mmd | vdd vss ckv rst mod3..mod0 fb | three 2/3 cells with range extension, the first in TSPC logic |
| bbpd | vdd vss up dn refd fb sign window | arbiter on up and dn for the sign, and two single-phase flip-flops clocked through buffered RC delays for the lock window |
| obuf | vdd vss en ckv ibias clk_out | inverter chain with duty-cycle correction, rated for one sg13g2_buf_8 input and 250 fF; a replica hold keeps the duty integrator at its balance point until clk_out toggles | 25.68 |

Band 0 is the fastest band. Every bus lists its most significant bit first.
