CI simulation time
==================

CI's simulation is held to 150 core-minutes, summed over every bench, corner, sample and fault rerun by the CPU table that ``.ci/run`` prints from each run's own ``cpu_s`` line.

Attempt 1
---------

Change: the settling run of the loop bench uses one phase-domain stand-in of oscillator and divider, which has no 800 MHz node.

Run: two clean-clone CI runs on this machine.

Result: 177 and 191 core-minutes, missed. The loop bench went from 75 to 90 core-minutes a corner to 25 to 30.

Attempt 2
---------

Change: the block benches and the model bench were cut where a shorter run gives the same figures. The buffer bench settles 50 and 60 cycles at 400 and 600 MHz (was 60 and 70), the band benches measure 6 cycles after 5 of settling (was 20 after 3), the DTC range bench reads codes 0 and 255 on two edges of one 18 ns run with the input stages of PFD and sampler as its load, the glitch bench takes a 20 ps step, the oscillator fit stops at its seventh edge, the PFD fit takes a 40 ps step and the model's two Verilator builds share one runtime. Every row's figure stayed within 0.1 points, 0.2% or 0.05 dB of its value before, at the corners run.

Run: ``signoff sim`` of each bench before and after, at the same time on a loaded machine.

Result: the block benches from 72.9 to about 51 core-minutes, the model and standby benches from 18.3 to 16.5. The same release also added the model's phase-step response to the loop bench (about 2 core-minutes a corner) and a 1.83 us settling run at slow, so the total stayed above 150 (see attempt 3 and the CPU table in the README).

Attempt 3
---------

Analysis: the settling run costs about 16 core-minutes a microsecond. A 60 ns run at tt took 2751 time points (1998 accepted, 753 rejected) and 10,738 Newton iterations, 88% of the time in loading the devices. Runs that each changed one thing gave 1880 to 1999 accepted points: the stand-in's fb and read edges three times softer, its threshold integrators four times slower, the 24 logic output cells replaced by resistors, and a 200 ps largest step. The steps are therefore set by the edges of the transistor reference buffer, DTC, PFD, pump and sampler, about 320 a reference cycle, which the specification keeps on transistors in the settling run. The DTC's fit (six runs of about 63 s) must keep its 10 ps step, since 20 ps moved the lms figure by 0.015 points.

Result: no change found that keeps every figure. The clean-clone CI runs of this release took 195.6 and 181.8 core-minutes, the second on a quieter machine: loop 97.8, obuf 24.8, the other block benches 23.6, model, standby and power 22.2, logic 0.6, the fault reruns 12.1 and the drawn DTC's own configuration 0.7.

Later figures
-------------

The clean-clone CI run of commit 5c0cd59 took 222.7 core-minutes in 41 minutes on 8 cores. The loop bench fell to 83.4 core-minutes, and three benches were added: the OpenROAD flow of the logic (26.5), the DTC's linearity run in its range bench with ten mismatch samples at tt (18.7 for the whole bench), and the drawn DTC's layout fault (LVS only). Simulation alone took 196.2 core-minutes. The coupled-loop bench for the pulling row (11 core-minutes) was left out of CI. On 2 cores the whole run would take at least 111 minutes.
