* Reference buffer

.subckt refbuf vdd vss ref ref_buf
* square up the reference
xm1 ref_n ref vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1    ; inv_1 input load on the 1 kOhm source
xm2 ref_n ref vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xm3 ref_p ref_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1    ; drives the gate and the delay resistor
xm4 ref_p ref_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* delay line, about 1.5 ns
xr1 ref_p slow vss rppd w=0.5u l=17u    ; 9 kOhm into 150 fF sets the pulse width
xc1 slow vss cap_cmim w=10u l=10u
xm5 late_n slow vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1    ; small, so its threshold sits near mid-rail
xm6 late_n slow vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1

* pulse gate
xm7 pulse_n ref_p stack vss sg13_lv_nmos w=1.48u l=0.13u ng=2    ; stacked pair sized for a fast rising ref_buf
xm8 stack late_n vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xm9 pulse_n ref_p vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xm10 pulse_n late_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* output drive
xm11 ref_buf pulse_n vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4    ; drives the DTC, the logic and the wire
xm12 ref_buf pulse_n vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends
