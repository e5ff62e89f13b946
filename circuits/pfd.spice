* Phase-frequency detector

.subckt pfd_split vdd vss in out outb
* true path, two inverters
xm1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xm2 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xm3 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2    ; drives 10 fF plus switch gates
xm4 out mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2

* complement path, pass gate then inverter
xm5 pass vdd in vss sg13_lv_nmos w=0.42u l=0.13u ng=1    ; always on, sized to match the first inverter within 1 ps
xm6 pass vss in vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xm7 outb pass vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xm8 outb pass vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends

* Up split: the up switch is a pmos whose source sits near 0.8 V, so it
* conducts only while upb is below about 0.35 V. With the same split as the
* down side its current pulse came out 50 ps narrower than the down pulse,
* a 27 ps static phase offset. The skewed last inverter pulls upb down fast
* and lets it rise slowly, which gives back the lost width.
.subckt pfd_split_up vdd vss in out outb
* true path, two inverters
xm1 mid in vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xm2 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xm3 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2    ; drives 10 fF plus switch gates
xm4 out mid vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2

* complement path, pass gate then a skewed inverter
xm5 pass vdd in vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xm6 pass vss in vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xm7 outb pass vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4    ; twice the plain split: upb reaches the switch threshold early
xm8 outb pass vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1    ; half the plain split: upb leaves it late; net charge -0.16 fC at zero phase error, tt
.ends

.subckt pfd vdd vss refd fb up upb dn dnb
* edge flip-flops
xref up_q up_qn refd vdd reset_b vdd vss sg13g2_dfrbp_1
xfb dn_q dn_qn fb vdd reset_b vdd vss sg13g2_dfrbp_1

* delayed reset
xboth both_n up_q dn_q vdd vss sg13g2_nand2_1
xdelay reset_b both_n vdd vss sg13g2_dlygate4sd1_1    ; up and dn both last about 0.49 ns at zero error (tt), which closes the dead zone

* complementary outputs
xsplit_up vdd vss up_q up upb pfd_split_up
xsplit_dn vdd vss dn_q dn dnb pfd_split
.ends
