* Bang-bang phase sampler

.subckt bbpd_flop vdd vss d clock q_n
* true single-phase flip-flop, q_n is the inverse of d after the rising clock edge
xm1 input_stack d vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1    ; stacked pmos at twice the nmos width
xm2 first clock input_stack vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xm3 first d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xm4 second clock vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1    ; precharge, stacks sized for about 40 ps a stage
xm5 second first middle_stack vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xm6 middle_stack clock vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xm7 q_n second vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1
xm8 q_n clock output_stack vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xm9 output_stack second vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1
.ends

.subckt bbpd_register vdd vss d clock q
xflop vdd vss d clock q_n bbpd_flop
xm1 q q_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1    ; drives a buf_1 and 5 fF
xm2 q q_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1

* The flop output floats while the clock is low, so a weak keeper holds it between strobes.
xm3 q_n q vss vss sg13_lv_nmos w=0.15u l=1u ng=1    ; weak keeper, overridden by the flop
xm4 q_n q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
.ends

.subckt bbpd_nor vdd vss a b y
xm1 stack a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1    ; series pmos pair, light internal loads
xm2 y b stack vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xm3 y a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xm4 y b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends

.subckt bbpd_nand vdd vss a b y
xm1 y a vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1    ; both halves identical for an unbiased arbiter
xm2 y b vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1
xm3 y a stack vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xm4 stack b vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1
.ends

.subckt bbpd_inv vdd vss a y
xm1 y a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1    ; balanced edges for the flop clocks
xm2 y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
.ends

.subckt bbpd_window_delay vdd vss a y
* Delay the edge by about 0.4 ns through a resistor into a MIM load, then square it up.
* A buffer keeps the RC load off refd and fb: driven directly, it
* slowed the DTC's output edge more as the fine ramp got slower, a 4 LSB
* sawtooth across each 16-code group in the loop.
xin vdd vss a a_n bbpd_inv
xdrive_n a_buf a_n vss vss sg13_lv_nmos w=1.68u l=0.13u ng=2    ; four times bbpd_inv, so the RC sets the delay
xdrive_p a_buf a_n vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=4
xr1 a_buf slow vss rppd w=0.5u l=4.6u    ; 2.4 kOhm into 80 fF, window half-width
xc1 slow vss cap_cmim w=7.3u l=7.3u
xslow vdd vss slow slow_n bbpd_inv
xsharp vdd vss slow_n y bbpd_inv
.ends

.subckt bbpd vdd vss up dn refd fb sign window
* hold the pfd edges
xset_up vdd vss up held_up held_up_n bbpd_nor
xclear_up vdd vss clear held_up_n held_up bbpd_nor
xset_dn vdd vss dn held_dn held_dn_n bbpd_nor
xclear_dn vdd vss clear held_dn_n held_dn bbpd_nor

* arbiter
xrace_up vdd vss held_up race_dn race_up bbpd_nand
xrace_dn vdd vss held_dn race_up race_dn bbpd_nand

* metastability filter
xm1 first_up race_up race_dn vdd sg13_lv_pmos w=0.84u l=0.13u ng=1    ; passes only once the race is split by a threshold
xm2 first_up race_up vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xm3 first_dn race_dn race_up vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xm4 first_dn race_dn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* Load first_dn like the D pin of the sign flop, so the arbiter stays balanced.
xm5 vss first_dn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1    ; same gates as the flop input
xm6 vdd first_dn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1

* strobe after the later edge
xlater vdd vss held_up_n held_dn_n later bbpd_nor
xr1 later strobe_slow vss rppd w=0.5u l=20u    ; 10 kOhm into 40 fF, past the arbiter's slow resolution
xc1 strobe_slow vss cap_cmim w=5u l=5u
xstrobe_slow vdd vss strobe_slow strobe_n bbpd_inv
xstrobe vdd vss strobe_n strobe bbpd_inv

* clear the holders once the strobe has passed
xm7 clear_n strobe vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1    ; long L for sign hold margin
xm8 clear_n strobe vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
xclear vdd vss clear_n clear bbpd_inv

* window flops
xrefd_delay vdd vss refd refd_late bbpd_window_delay
xfb_delay vdd vss fb fb_late bbpd_window_delay
xfb_seen vdd vss fb refd_late fb_seen_n bbpd_flop
xrefd_seen vdd vss refd fb_late refd_seen_n bbpd_flop
xinside vdd vss fb_seen_n refd_seen_n inside bbpd_nor

* output registers
xsign vdd vss first_up strobe sign bbpd_register
xwindow vdd vss inside strobe window bbpd_register
.ends
