* Loop logic co-simulation smoke test

* reference, reset and window stimuli
vref ref_a 0 pulse(0 1.2 0 100p 100p 4.9n 10n)
vfb fb_a 0 pulse(0 1.2 3n 100p 100p 4.9n 10n)
vrst rst_a 0 pwl(0 0 50n 0 50.1n 1.2)
vwin win_a 0 pwl(0 0 100n 0 100.1n 1.2 1.195u 1.2 1.1951u 0 1.235u 0 1.2351u 1.2)

* convert to logic with every delay set
.model to_logic adc_bridge in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p
abridge [ref_a fb_a rst_a win_a] [clk_ref clk_fb rst_n window] to_logic

* Feed back the code bit that tells r = 1 from r = 1/2, held one fb cycle,
* to mimic a gain that is too small with the sign one cycle late.
.model hold_sign d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0
ahold c2 clk_fb null null sign null hold_sign

* loop logic under test
.model logic d_cosim simulation="./veera_cosim.so" delay=10p
+ sim_args=["+band=9" "+n_int=6" "+frac=32768" "+gain=6380" "+trim=20" "+fine=256"]
alogic [rst_n clk_ref clk_fb sign window]
+ [b4 b3 b2 b1 b0 m3 m2 m1 m0 c7 c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 lock freq_lock g6 g5 g4 g3 g2 g1 g0]
+ logic

* bring the outputs back to analog
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=20p t_fall=20p
aout [b4 b3 b2 b1 b0 m3 m2 m1 m0 c7 c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 lock freq_lock g6 g5 g4 g3 g2 g1 g0]
+ [ab4 ab3 ab2 ab1 ab0 am3 am2 am1 am0 ac7 ac6 ac5 ac4 ac3 ac2 ac1 ac0 at4 at3 at2 at1 at0 alock afreq ag6 ag5 ag4 ag3 ag2 ag1 ag0]
+ to_analog
rload_b4 ab4 0 1meg
rload_b3 ab3 0 1meg
rload_b2 ab2 0 1meg
rload_b1 ab1 0 1meg
rload_b0 ab0 0 1meg

.options method=trap
.control
set num_threads=1
tran 20p 2u 0 50p

* decode the buses
let band = 16*v(ab4) + 8*v(ab3) + 4*v(ab2) + 2*v(ab1) + v(ab0)
let modulus = 8*v(am3) + 4*v(am2) + 2*v(am1) + v(am0)
let dtc_code = 128*v(ac7) + 64*v(ac6) + 32*v(ac5) + 16*v(ac4) + 8*v(ac3) + 4*v(ac2) + 2*v(ac1) + v(ac0)
let trim = 16*v(at4) + 8*v(at3) + 4*v(at2) + 2*v(at1) + v(at0)
let gain_half_codes = 64*v(ag6) + 32*v(ag5) + 16*v(ag4) + 8*v(ag3) + 4*v(ag2) + 2*v(ag1) + v(ag0)

* measure each figure
meas tran band_end find band at=1.9u
meas tran trim_end find trim at=1.9u
meas tran mod_mean avg modulus from=1u to=1.8u
meas tran mod_min min modulus from=1u to=1.8u
meas tran mod_max max modulus from=1u to=1.8u
meas tran code_mean avg dtc_code from=1u to=1.8u
meas tran code_min min dtc_code from=1u to=1.8u
meas tran code_max max dtc_code from=1u to=1.8u
meas tran lock_before find v(alock) at=1.1u
meas tran lock_after_misses find v(alock) at=1.3u
meas tran lock_end find v(alock) at=1.9u
meas tran lock_first when v(alock)=0.5 rise=1
meas tran freq_lock_end find v(afreq) at=1.9u
meas tran gain_start find gain_half_codes at=0.3u
meas tran gain_end find gain_half_codes at=1.9u

echo "band = $&band_end"
echo "trim = $&trim_end"
echo "mod_mean = $&mod_mean"
echo "mod_min = $&mod_min"
echo "mod_max = $&mod_max"
echo "code_mean = $&code_mean"
echo "code_min = $&code_min"
echo "code_max = $&code_max"
let lock_first_ns = lock_first * 1e9
echo "lock_first_ns = $&lock_first_ns"
echo "lock_before_misses = $&lock_before"
echo "lock_after_misses = $&lock_after_misses"
echo "lock_end = $&lock_end"
echo "freq_lock_end = $&freq_lock_end"
echo "gain_start_half_codes = $&gain_start"
echo "gain_end_half_codes = $&gain_end"
.endc
.end
