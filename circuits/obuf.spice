* Output buffer with duty-cycle correction

.subckt obuf vdd vss en ckv ibias clk_out

* bias from the 10 uA sink
xm_diode ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1    ; long L for mirror match
xm_nfeed nbias ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xm_ndiode nbias nbias vss vss sg13_lv_nmos w=1u l=1u ng=1

* enable
xen_inv en_b en vdd vss sg13g2_inv_1

* skew stage: vctrl adds pull-down current and removes pull-up current
* Fixed 10 uA legs beside the controlled ones keep both edges alive at either end of vctrl.
xm_up_fixed skew_p ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm_up_control skew_p vctrl vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xm_up skew ckv skew_p vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_down skew ckv skew_n vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_down_control skew_n vctrl vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xm_down_fixed skew_n nbias vss vss sg13_lv_nmos w=2u l=1u ng=1
xc_skew skew vss cap_cmim w=2.6u l=2.6u

* drive chain, parked low when disabled
xm_gate_p1 gate_p en_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm_gate_p2 gated skew gate_p vdd sg13_lv_pmos w=3u l=0.13u ng=1
xm_gate_n1 gated skew vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xm_gate_n2 gated en_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xm_mid_p mid gated vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm_mid_n mid gated vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xm_out_p clk_out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xm_out_n clk_out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=8

* average of clk_out and the VDD/2 reference
xr_average clk_out average vss rppd w=0.5u l=80u    ; 42 kOhm with 0.5 pF, 20 ns
xc_average average vss cap_cmim w=18u l=18u
xr_top vdd reference vss rppd w=0.5u l=100u
xr_bottom reference vss vss rppd w=0.5u l=100u
xc_reference reference vss cap_cmim w=10u l=10u

* integrating amplifier, frozen when disabled
xm_tail_en tail_en en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_tail tail nbias tail_en vss sg13_lv_nmos w=1u l=2u ng=1    ; 2.5 uA tail sets the loop bandwidth
xm_in_ref load reference tail vss sg13_lv_nmos w=4u l=1u ng=1
xm_in_avg vctrl average tail vss sg13_lv_nmos w=4u l=1u ng=1
xm_load_diode load load vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm_load_out vctrl load vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xc_integrate vctrl vss cap_cmim w=40u l=40u

.ends
