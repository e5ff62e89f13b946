* Multi-modulus divider

.subckt mmd vdd vss ckv rst mod3 mod2 mod1 mod0 fb

* input clock buffer
xm_in_n clock_b ckv vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xm_in_p clock_b ckv vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_ck_n clock clock_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xm_ck_p clock clock_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* reset release on a falling ckv edge
* Releasing the dynamic first cell while ckv is high would let the edge in flight count, so the release is retimed.
xrst_inv rst_n rst vdd vss sg13g2_inv_1
xrst_sync start start_b clock_b vdd_tie rst_n vdd vss sg13g2_dfrbp_1
xrst_out hold start vdd vss sg13g2_inv_2
xrst_tie vdd_tie vdd vss sg13g2_tiehi

* first cell, TSPC: head = NOR(head, tail & swallow0), tail = head
* stage 1 of head
xm_ha1 ha_x clock ha_p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; clock device next to the dynamic node against charge sharing
xm_ha2 ha_p1 head_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_ha3 ha_p1 swallow0_b ha_p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_ha4 ha_p2 tail_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_ha5 ha_x head_b ha_n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_ha6 ha_n1 tail_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_ha7 ha_n1 swallow0_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* stage 2 of head
xm_ha8 ha_y clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_ha9 ha_y ha_x ha_n2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xm_ha10 ha_n2 clock vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* stage 3 of head, forced low in reset
xm_ha11 ha_p3 ha_y vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xm_ha12 head_b hold ha_p3 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xm_ha13 head_b clock ha_n3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_ha14 ha_n3 ha_y vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_ha15 head_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_ha16 head head_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xm_ha17 head head_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* stage 1 of tail
xm_ta1 ta_x clock ta_p1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm_ta2 ta_p1 head vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm_ta3 ta_x head vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
* stage 2 of tail
xm_ta4 ta_y clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_ta5 ta_y ta_x ta_n1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xm_ta6 ta_n1 clock vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
* stage 3 of tail, forced high in reset
xm_ta7 tail_b ta_y vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xm_ta8 tail_b clock ta_n2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_ta9 ta_n2 ta_y ta_n3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_ta10 ta_n3 start vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_ta11 tail_b start vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* first cell output to the second cell
xm_o0n out0_b head vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xm_o0p out0_b head vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xout0 out0 out0_b vdd vss sg13g2_inv_2

* second cell, kit logic; head1 is stored inverted so that reset sets it
* The modulus bits are read only from the fourth ckv edge after an fb edge up to the edge that launches
* the next fb, so a value set within 2.5 ns after fb sets the length of the period that this fb opens.
xmodin1 modin1 head2_b mod3 vdd vss sg13g2_nand2_1
xsw1 swallow1 modin1 mod1 vdd vss sg13g2_and2_1
xsw0 swallow0_b tail1 modin1 mod0 vdd vss sg13g2_nand3_1
xd1 head1_d tail1 swallow1 head1 vdd vss sg13g2_a21o_1
xff_head1 head1_b head1 out0 head1_d start vdd vss sg13g2_dfrbp_2
xff_tail1 tail1 tail1_b out0 head1 start vdd vss sg13g2_dfrbp_1

* window flag: set when the second cell ends a cycle inside the third cell's window
xwin_or window_or tail1 modin1 window vdd vss sg13g2_a21o_1
xwin_and window_d head1_b window_or vdd vss sg13g2_and2_1
xff_window window window_b out0 window_d start vdd vss sg13g2_dfrbp_1

* third cell, held in its low phase when mod3 is low
xd2_nand d2_n tail2 mod2 vdd vss sg13g2_nand2_1
xd2 head2_d mod3 head2_b d2_n vdd vss sg13g2_and3_1
xd2t tail2_d head2_b mod3 vdd vss sg13g2_and2_1
xff_head2 head2 head2_b head1 head2_d start vdd vss sg13g2_dfrbp_1
xff_tail2 tail2_n tail2 head1 tail2_d start vdd vss sg13g2_dfrbp_1

* output
xfb fb head1 window vdd vss sg13g2_and2_2

.ends
