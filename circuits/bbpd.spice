* Bang-bang phase sampler

.subckt bbpd vdd vss up dn refd fb sign window
* hold the pfd edges
xhold_up held_up held_up_n up vdd clear_b vdd vss sg13g2_dfrbp_1
xhold_dn held_dn held_dn_n dn vdd clear_b vdd vss sg13g2_dfrbp_1

* arbiter
xrace_up race_up held_up race_dn vdd vss sg13g2_nand2_1
xrace_dn race_dn held_dn race_up vdd vss sg13g2_nand2_1

* metastability filter
xm1 first_up race_up race_dn vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xm2 first_up race_up vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xm3 first_dn race_dn race_up vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xm4 first_dn race_dn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1

* Load first_dn like the D pin of the sign flip-flop, so the arbiter stays balanced.
xm5 vss first_dn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xm6 vdd first_dn vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1

* Strobe about 1.1 ns after the later edge (1.5 ns at slow), once the arbiter has
* resolved and both window flip-flops have settled.
xlater later held_up held_dn vdd vss sg13g2_and2_1
xstrobe_delay1 strobe_mid later vdd vss sg13g2_dlygate4sd3_1
xstrobe_delay2 strobe strobe_mid vdd vss sg13g2_dlygate4sd1_1

* clear the holders once the strobe has passed
xclear_delay strobe_late strobe vdd vss sg13g2_dlygate4sd1_1
xclear clear_b strobe_late vdd vss sg13g2_inv_1

* The 0.46 ns delay less the flip-flop setup time gives a window of about 0.4 ns.
xrefd_delay1 refd_mid refd vdd vss sg13g2_dlygate4sd3_1
xrefd_delay2 refd_late refd_mid vdd vss sg13g2_dlygate4sd1_1
xfb_delay1 fb_mid fb vdd vss sg13g2_dlygate4sd3_1
xfb_delay2 fb_late fb_mid vdd vss sg13g2_dlygate4sd1_1
xfb_seen fb_seen fb_seen_n refd_late fb vdd vdd vss sg13g2_dfrbp_1
xrefd_seen refd_seen refd_seen_n fb_late refd vdd vdd vss sg13g2_dfrbp_1
xinside inside fb_seen refd_seen vdd vss sg13g2_and2_1

* output registers
xsign sign sign_n strobe first_up vdd vdd vss sg13g2_dfrbp_1
xwindow window window_n strobe inside vdd vdd vss sg13g2_dfrbp_1
.ends
