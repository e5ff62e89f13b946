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

Every figure below is from the schematic (transistors with the kit's junction areas and the estimated wire loads of `circuits/veera.spice`). Nothing has been drawn yet, so no figure comes from an extracted layout, and the real-number model is not built yet. The closed-loop rows come from the loop bench in the specification's two-run form (see below), in the `signoff run` of CI.

| Figure | Result | Limit | Run |
|---|---|---|---|
| Frequency error at 797.3 MHz after settling (lock_typical_freq, lock_freq) | -23.38 ppm at tt, -88.59 ppm at slow, -24.87 ppm at fast | at most 100 ppm | loop bench, settling run (`signoff sim signoff/veera.toml loop`, the three corners at once) |
| Largest PFD phase error over the last ten cycles (lock_typical_phase, lock_phase) | 37.18 ps at tt, 34.54 ps at slow, 23.04 ps at fast | at most 100 ps | same runs |
| Lock flag at the end (lock_typical_flag, lock_flag) | 1 at tt, 1 at slow, 1 at fast | 1 | same runs |
| fb periods with a wrong ckv count, or slipped, over 14 cycles on transistors (loop_cycles_count) | 0 at tt, slow and fast | 0 | loop bench, transistor cycles, same runs |
| Filter moves against the phase error over ten cycles on transistors (loop_cycles_correction) | 1 at tt, slow and fast | 1 | same runs |
| Extra or missing refd edges while the code jumps by 90 codes at the worst instants (dtc_glitch_edges) | 0 at tt, slow and fast | 0 | `benches/dtc_glitch.sp`, in the clean-clone CI run of this work |
| Sampler sign at +-0.05, +-0.5 and +-2 ns (bbpd_sign_lead, bbpd_sign_lag) | right at every point and corner | right sign | `benches/bbpd_sweep.sp`, in the clean-clone CI run of this work |
| Sampler window at +-0.2 ns and beyond +-0.8 ns (bbpd_window_in, bbpd_window_out) | in and out as required, but no value at exactly 0.0 ns | in, out | `benches/bbpd_sweep.sp`, in the clean-clone CI run of this work; the 0.0 ns point is a listed miss |

Block figures at the typical corner, from hand runs of each block's own bench while it was designed:

| Block | Figure | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| vco | band 0 at 0.84 V | 1078.8 MHz | 822.5 MHz | 1368.6 MHz | `benches/vco_tune.sp` |
| vco | band 31 at 0.30 V | 281.8 MHz | 213.5 MHz | 376.7 MHz | `benches/vco_tune.sp` |
| vco | 797.3 MHz | band 4 at 0.635 V, 252 MHz/V | band 0 at 0.66 V | | loop bench preset |
| dtc | range, code 0 to 255, on the bias block | 3.32 ns | 4.29 ns | 2.55 ns | `benches/dtc_sweep.sp` |
| dtc | LSB, on the bias block | 13.0 ps | 16.8 ps | 10.0 ps | `benches/dtc_sweep.sp` |
| dtc | end-point INL, codes 0 to 48 and 255, ideal 10 uA sink | -1.34 to +0.16 LSB | | | hand run of one deck with one code a reference cycle; the DTC linearity bench is not built yet |
| cp | up current at 0.57 V | 49.99 uA | 42.3 uA | 59.3 uA | `benches/cp_trim.sp` |
| cp | up/down mismatch at trim 16, 0.30 to 0.84 V | -0.11 to +0.17% | -0.26 to +0.19% | -0.01 to +0.26% | `benches/cp_trim.sp` |
| cp | trim range and step | -3.7 to +4.0%, 0.25% | | | `benches/cp_trim.sp` |
| pfd | up/dn overlap in lock | 0.47 ns | 0.66 ns | 0.34 ns | `benches/bbpd_sweep.sp` |
| bbpd | window half-width, before the window delay got its input buffer | 0.39 to 0.41 ns | 0.50 to 0.55 ns | 0.25 to 0.30 ns | `benches/bbpd_sweep.sp` |
| mmd | highest input tested, moduli 4 to 9 | 1.5 GHz | 1.2 GHz | 1.7 GHz | `benches/mmd_count.sp` |
| obuf | duty at 800 MHz, 50% input | 51.1% | | | `benches/obuf_duty.sp` |
| bias | Icp*R over VDD | 0.2199 | -1.4% | +2.3% | bias DC deck |

The rows that are not met yet, and every part of the specification that is not built yet, are listed in `signoff/pending`, with the reason for each.

## Getting started

The machine needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Verilator, Icarus Verilog and the project's sign-off tool `signoff`. Two commands do the rest of the set-up (Python packages and the co-simulation library) on a fresh machine:

```
make lock     # the closed loop at 797.3 MHz at the typical corner, and doc/lock_transient.png
make test     # the measurement, logic and co-simulation tests
```

`signoff` is the project's sign-off tool, and the project needs it. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. CI runs `.ci/run`, which installs what it uses, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. While you design, `signoff sim signoff/veera.toml BENCH --corner tt` runs one bench at one corner.

`make lock-full` runs the whole loop on transistors for 2.5 us. It takes hours on one core, so it stays out of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and `veera.spice`, which wires them with the estimated wire loads |
| `benches/` | ngspice block benches and `veera_bench.py`, the system bench |
| `rtl/` | synthesisable SystemVerilog of the loop logic |
| `cosim/` | the d_cosim wrapper and the build of its Verilator library |
| `model/spice/` | behavioural stand-ins of the blocks, used while the loop was first closed |
| `tests/` | pytest tests of the measurements, logic testbenches and the co-simulation smoke test |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures and plots |

## The lock run

`benches/veera_bench.py loop` is the loop bench. At the corner that `signoff` gives it, it first measures its preset on the blocks' own benches through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: the band nearest 797.3 MHz at VMID (the binary search, then the nearer of its last two bands), VCTRL for 797.3 MHz with the local KVCO, the DTC gain from the delays at codes 0 and 255, and the charge-pump trim that balances up and down at that VCTRL. It then runs the loop deck `benches/veera_loop.sp`, in which the reference arrives through 1 kOhm with 100 ps edges, clk_out drives one sg13g2_buf_8 and 250 fF, and the logic of `rtl/` runs in Verilator through d_cosim. Its outputs reach the blocks through kit buffers, and its inputs are taken through adc_bridge with every delay set.

The whole loop on transistors runs for hours on one core, far past 30 minutes a corner, so the loop rows take the specification's two-run form:

1. The settling run has the behavioural oscillator and divider of `model/spice/standins.spice` and every other block as transistors. The oscillator is fitted to the oscillator bench at the same corner (the measured point and slope of the preset band). The run starts with the filter at the preset VCTRL and the reference edge 0.5 ns ahead of the first fb edge, lasts 1.2 us, and gives `freq_error_ppm` (clk_out over the last 0.5 us), `phase_error_ps` (the largest PFD error over the last ten reference cycles) and `lock_flag`.
2. The transistor run has every block as transistors, starts in lock with the reference 0.2 ns ahead, and runs 150 ns. It gives `cycles_count_errors`, the fb periods whose ckv count differs from the modulus that the logic gave them plus any slipped cycle, and `cycles_correction_sign`, which is 1 when the filter's integrating node moves the way that cancels the phase error over ten cycles.

Both runs go at once. The committed `doc/lock_transient.png` was drawn by `scripts/plot_lock.py` from the settling run at tt (`signoff sim signoff/veera.toml loop`, schematic, behavioural oscillator and divider), as `make lock` does: the phase error falls from 0.50 ns to under 0.1 ns in 13 reference cycles, and over the last ten cycles it lies between 8.4 and 37.2 ps (mean 21.5 ps). In the whole transistor loop's first 0.3 us at tt (`veera_bench.py loop --full --stop-us 0.3`) the phase error fell from 0.60 ns to within 20 ps in 29 reference cycles. `doc/loop_bringup.rst` tells how the loop was first closed on stand-ins and swapped to transistors, and what each step showed.

### CPU time

All times are wall-clock on this 8-core machine, one thread a simulation, at the typical corner.

| Run | Transistors in the blocks | Simulated | Time |
|---|---|---|---|
| whole loop, first-cut blocks, with five other runs sharing the machine | about 1,400 | 40 ns | 214 s of transient analysis, about 3.7 hours for 2.5 us |
| whole loop, leaner DTC, sampler and reference buffer (`--full --stop-us 0.3`) | about 900 | 0.3 us | 18.5 minutes, about 2.6 hours for 2.5 us |
| settling run, behavioural oscillator and divider | about 560 | 1.2 us | 52 minutes alone on the machine; 54 minutes (slow), 63 minutes (tt) and 73 minutes (fast) with the three corners' runs sharing the machine |
| transistor cycles, with two alignment probes | about 900 | 150 ns | 12 minutes in CI beside the other runs |

The whole loop on transistors takes far more than 30 minutes a corner, which is why the loop rows take the two-run form. Even so the settling run alone takes about an hour, so CI, which runs the loop bench at the three corners at once, takes 75 to 100 minutes, well above the 30 minutes it aims at; the CI run of the work before this one took 73 minutes.

## Blocks

| Block | Ports | Design |
|---|---|---|
| bias | vdd vss en ibias_cp ibias_vco ibias_dtc ibias_buf vmid | beta-multiplier core with start-up, an error amplifier forcing 5/19 of VDD across an rppd, and cascode sinks of 10 uA each. vmid is 9/19 of VDD |
| refbuf | vdd vss ref ref_buf | always-on input buffer and 1.5 ns pulse shaper. ref_buf clocks the logic and feeds the DTC |
| dtc | vdd vss en ref_buf code7..code0 ibias refd | 16 current-starved coarse cells with cap_cmim loads and a 16:1 mux, a 4-bit switched cap_cmim fine stage, and a code latch that is transparent only while the chain is idle |
| pfd | vdd vss refd fb up upb dn dnb | tri-state detector of two kit flip-flops with a delayed reset; the up side's split is skewed so that the pump's pmos up switch conducts as long as its nmos down switch (-0.16 fC a cycle at zero phase error, tt) |
| cp | vdd vss en guard_en up upb dn dnb trim4..trim0 ibias vctrl out guard | 50 uA current-steering pump with a replica loop for up/down match, a 5-bit down-current trim of about 0.25% a step, and a unity-gain buffer that guards the filter's T-switch in standby |
| lf | vdd vss cp_out vctrl guard hold vmid_en vmid | 9 kOhm rppd, 36 pF and 2.4 pF cap_cmim, a T-switch for standby and a VMID switch for band search |
| vco | vdd vss en vctrl band4..band0 ibias ckv | three current-starved stages at twice minimum length with a 5-bit cap_cmim band bank on each |
| mmd | vdd vss ckv rst mod3..mod0 fb | three 2/3 cells with range extension, the first in TSPC logic |
| bbpd | vdd vss up dn refd fb sign window | arbiter on up and dn for the sign, and two single-phase flip-flops clocked through buffered RC delays for the lock window |
| obuf | vdd vss en ckv ibias clk_out | inverter chain with duty-cycle correction, rated for one sg13g2_buf_8 input and 250 fF |

Band 0 is the fastest band. Every bus lists its most significant bit first.
