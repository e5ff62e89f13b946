* Digital-to-time converter

.subckt dtc vdd vss en ref_buf code7 code6 code5 code4 code3 code2 code1 code0 ibias refd
* enable
xen0 en_n en vdd vss sg13g2_inv_1

* bias from the 10 uA sink
xmsw pbias en ibias vss sg13_lv_nmos w=2u l=0.13u ng=1         ; opens the pin when disabled
xmpd pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2          ; 5 uA a finger in every mirror
xmpm nbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xmnd nbias nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xmpo pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmno nbias en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* chain input
* The extra gate delay lets the code latch close and settle before the edge reaches the mux.
xin0 start_n ref_buf en vdd vss sg13g2_nand2_1
xin1 hold_n start_n vdd vss sg13g2_dlygate4sd1_1
xin2 start hold_n vdd vss sg13g2_inv_1

* coarse chain
xc0 vdd vss pbias nbias en en_n start tap0 dtc_cell
xc1 vdd vss pbias nbias en en_n tap0 tap1 dtc_cell
xc2 vdd vss pbias nbias en en_n tap1 tap2 dtc_cell
xc3 vdd vss pbias nbias en en_n tap2 tap3 dtc_cell
xc4 vdd vss pbias nbias en en_n tap3 tap4 dtc_cell
xc5 vdd vss pbias nbias en en_n tap4 tap5 dtc_cell
xc6 vdd vss pbias nbias en en_n tap5 tap6 dtc_cell
xc7 vdd vss pbias nbias en en_n tap6 tap7 dtc_cell
xc8 vdd vss pbias nbias en en_n tap7 tap8 dtc_cell
xc9 vdd vss pbias nbias en en_n tap8 tap9 dtc_cell
xc10 vdd vss pbias nbias en en_n tap9 tap10 dtc_cell
xc11 vdd vss pbias nbias en en_n tap10 tap11 dtc_cell
xc12 vdd vss pbias nbias en en_n tap11 tap12 dtc_cell
xc13 vdd vss pbias nbias en en_n tap12 tap13 dtc_cell
xc14 vdd vss pbias nbias en en_n tap13 tap14 dtc_cell
xc15 vdd vss pbias nbias en en_n tap14 tap15 dtc_cell
* dummy cell so that tap15 sees the same load as the other taps
xc16 vdd vss pbias nbias en en_n tap15 tail dtc_cell

* chain busy detect
xb0 clear0 tap0 tap1 tap2 tap3 vdd vss sg13g2_nor4_1
xb1 clear1 tap4 tap5 tap6 tap7 vdd vss sg13g2_nor4_1
xb2 clear2 tap8 tap9 tap10 tap11 vdd vss sg13g2_nor4_1
xb3 clear3 tap12 tap13 tap14 tap15 vdd vss sg13g2_nor4_1
xb4 busy_taps clear0 clear1 clear2 clear3 vdd vss sg13g2_nand4_1
xb5 idle ref_buf busy_taps vdd vss sg13g2_nor2_1

* code latch, transparent while idle
xl7 sel7 code7 idle vdd vss sg13g2_dlhq_1
xl6 sel6 code6 idle vdd vss sg13g2_dlhq_1
xl5 sel5 code5 idle vdd vss sg13g2_dlhq_1
xl4 sel4 code4 idle vdd vss sg13g2_dlhq_1
xl3 fine3 code3 idle vdd vss sg13g2_dlhq_1
xl2 fine2 code2 idle vdd vss sg13g2_dlhq_1
xl1 fine1 code1 idle vdd vss sg13g2_dlhq_1
xl0 fine0 code0 idle vdd vss sg13g2_dlhq_1

* tap mux
xm0 group0 tap0 tap1 tap2 tap3 sel4 sel5 vdd vss sg13g2_mux4_1
xm1 group1 tap4 tap5 tap6 tap7 sel4 sel5 vdd vss sg13g2_mux4_1
xm2 group2 tap8 tap9 tap10 tap11 sel4 sel5 vdd vss sg13g2_mux4_1
xm3 group3 tap12 tap13 tap14 tap15 sel4 sel5 vdd vss sg13g2_mux4_1
xm4 coarse group0 group1 group2 group3 sel6 sel7 vdd vss sg13g2_mux4_1

* fine stage
xf0 vdd vss pbias nbias coarse fine dtc_stage fingers=60    ; twice the coarse current, so the unit capacitor stays near minimum size
xfo fine en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xs3 fine3_n fine3 vdd vss sg13g2_inv_1
xs2 fine2_n fine2 vdd vss sg13g2_inv_1
xs1 fine1_n fine1 vdd vss sg13g2_inv_1
xs0 fine0_n fine0 vdd vss sg13g2_inv_1
xt3 fine3_p fine3_n vdd vss sg13g2_inv_1
xt2 fine2_p fine2_n vdd vss sg13g2_inv_1
xt1 fine1_p fine1_n vdd vss sg13g2_inv_1
xt0 fine0_p fine0_n vdd vss sg13g2_inv_1
xu0 vdd vss fine fine0_p fine0_n dtc_unit
xu1 vdd vss fine fine1_p fine1_n dtc_unit
xu2 vdd vss fine fine1_p fine1_n dtc_unit
xu3 vdd vss fine fine2_p fine2_n dtc_unit
xu4 vdd vss fine fine2_p fine2_n dtc_unit
xu5 vdd vss fine fine2_p fine2_n dtc_unit
xu6 vdd vss fine fine2_p fine2_n dtc_unit
xu7 vdd vss fine fine3_p fine3_n dtc_unit
xu8 vdd vss fine fine3_p fine3_n dtc_unit
xu9 vdd vss fine fine3_p fine3_n dtc_unit
xu10 vdd vss fine fine3_p fine3_n dtc_unit
xu11 vdd vss fine fine3_p fine3_n dtc_unit
xu12 vdd vss fine fine3_p fine3_n dtc_unit
xu13 vdd vss fine fine3_p fine3_n dtc_unit
xu14 vdd vss fine fine3_p fine3_n dtc_unit

* output drive
xo0 refd_n fine vdd vss sg13g2_inv_1
xo1 refd refd_n vdd vss sg13g2_buf_4
.ends

.subckt dtc_stage vdd vss pbias nbias in out fingers=30
xmp1 source_p pbias vdd vdd sg13_lv_pmos w={fingers*1u} l=0.5u ng={fingers}    ; 5 uA a finger
xmp2 out in source_p vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn2 out in source_n vss sg13_lv_nmos w=1u l=0.13u ng=1
xmn1 source_n nbias vss vss sg13_lv_nmos w={fingers*0.5u} l=0.5u ng={fingers}    ; 5 uA a finger
.ends

.subckt dtc_cell vdd vss pbias nbias en en_n in out
xs0 vdd vss pbias nbias in mid dtc_stage
xc0 mid vss cap_cmim w=2.42u l=2.42u    ; with the stage parasitics, one step is 16 fine units
xs1 vdd vss pbias nbias mid out dtc_stage
xc1 out vss cap_cmim w=2.42u l=2.42u

* hold the idle levels while disabled
xmh mid en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xml out en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends

.subckt dtc_unit vdd vss node sel sel_n
xmn node sel top vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp node sel_n top vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* park the deselected capacitor at the idle level of the node, so reconnecting it never pulls the node down
xmr top sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xc top vss cap_cmim w=1.45u l=1.45u    ; near the 1.14 um minimum side
.ends
