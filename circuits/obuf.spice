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
xr_average clk_out average vss rppd w=0.5u l=19u    ; 10 kOhm with 0.5 pF, 5 ns, well above the loop crossover
xc_average average vss cap_cmim w=18u l=18u
xr_top vdd reference vss rppd w=0.5u l=100u
xr_bottom reference vss vss rppd w=0.5u l=100u
xc_reference reference vss cap_cmim w=10u l=10u

* activity detector
* Each high phase of clk_out kicks the pulse device through the capacitor and empties idle, and a
* 0.2 uA leg refills it, so idle rises only after clk_out has stopped for some tens of ns. The kick is
* AC coupled so that an operating point with clk_out near mid-rail still reads as stopped.
xc_kick clk_out kick cap_cmim w=5.2u l=5.2u    ; 40 fF against 8 fF of gate
xr_kick kick vss vss rppd w=0.5u l=76u    ; 40 kOhm, 1.9 ns, so kick follows clk_out about its mean
xm_pulse idle kick vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xm_idle_up idle ibias vdd vdd sg13_lv_pmos w=0.3u l=8u ng=1    ; about 0.2 uA from the 10 uA diode
xc_idle idle vss cap_cmim w=3u l=3u

* run only while enabled and toggling
* The operating point has no edges, so the buffer always powers up held.
xrun run en_b idle vdd vss sg13g2_nor2_1
xrun_inv run_b run vdd vss sg13g2_inv_1

* integrating amplifier
* The tail follows run with a 15 ns time constant, so that the average has left 0 V before vctrl moves off the replica value.
xr_soft run soft_start vss rppd w=0.5u l=57u    ; 30 kOhm with 0.5 pF
xc_soft soft_start vss cap_cmim w=18u l=18u
xm_tail_en tail_en soft_start vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_tail tail nbias tail_en vss sg13_lv_nmos w=1u l=2u ng=1    ; 2.5 uA tail sets the loop bandwidth
xm_in_ref load reference tail vss sg13_lv_nmos w=4u l=1u ng=1
xm_in_avg vctrl average tail vss sg13_lv_nmos w=4u l=1u ng=1
xm_load_diode load load vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm_load_out vctrl load vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xc_integrate vctrl vss cap_cmim w=40u l=40u

* hold vctrl at the skew stage's balance point until running
* A diode-connected replica of the two control legs sits where their currents are equal, so it tracks process, supply and temperature.
xm_hold_p hold_p run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; wide, so its drop hardly moves the balance point
xm_replica_p vctrl vctrl hold_p vdd sg13_lv_pmos w=2u l=0.5u ng=1    ; same as the control legs
xm_replica_n vctrl vctrl hold_n vss sg13_lv_nmos w=1u l=0.5u ng=1    ; same as the control legs
xm_hold_n hold_n run_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends
