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

Every figure below is from the schematic (transistors with the kit's junction areas and the estimated wire loads of `circuits/veera.spice`). Nothing has been drawn yet, so no figure comes from an extracted layout. The model is not built yet.

RESULTS_TABLE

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

LOCK_RUN_TEXT

## Blocks

| Block | Ports | Design |
|---|---|---|
| bias | vdd vss en ibias_cp ibias_vco ibias_dtc ibias_buf vmid | beta-multiplier core with start-up, an error amplifier forcing 5/19 of VDD across an rppd, and cascode sinks of 10 uA each. vmid is 9/19 of VDD |
| refbuf | vdd vss ref ref_buf | always-on input buffer and 1.5 ns pulse shaper. ref_buf clocks the logic and feeds the DTC |
| dtc | vdd vss en ref_buf code7..code0 ibias refd | 16 current-starved coarse cells with cap_cmim loads and a 16:1 mux, a 4-bit switched cap_cmim fine stage, and a code latch that is transparent only while the chain is idle |
| pfd | vdd vss refd fb up upb dn dnb | tri-state detector of two kit flip-flops with a delayed reset |
| cp | vdd vss en guard_en up upb dn dnb trim4..trim0 ibias vctrl out guard | 50 uA current-steering pump with a replica loop for up/down match, a 5-bit down-current trim of about 0.25% a step, and a unity-gain buffer that guards the filter's T-switch in standby |
| lf | vdd vss cp_out vctrl guard hold vmid_en vmid | 9 kOhm rppd, 36 pF and 2.4 pF cap_cmim, a T-switch for standby and a VMID switch for band search |
| vco | vdd vss en vctrl band4..band0 ibias ckv | three current-starved stages at twice minimum length with a 5-bit cap_cmim band bank on each |
| mmd | vdd vss ckv rst mod3..mod0 fb | three 2/3 cells with range extension, the first in TSPC logic |
| bbpd | vdd vss up dn refd fb sign window | arbiter on up and dn for the sign, and two kit flip-flops for the lock window |
| obuf | vdd vss en ckv ibias clk_out | inverter chain with duty-cycle correction, rated for one sg13g2_buf_8 input and 250 fF |

Band 0 is the fastest band. Every bus lists its most significant bit first.
