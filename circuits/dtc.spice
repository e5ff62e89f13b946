* Digital-to-time converter

.subckt dtc vdd vss en ref_buf code7 code6 code5 code4 code3 code2 code1 code0 ibias refd
* bias from the 10 uA sink
xmsw pbias en ibias vss sg13_lv_nmos w=2u l=0.13u ng=1         ; opens the pin when disabled
xmpd pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xmpo pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpm nbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8    ; 40 uA, so nbias recovers within a cycle from the select lines' coupling
xmnd nbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=8          ; 5 uA a finger in every mirror
xmpf fbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8    ; own branch for the fine tail, so its code-dependent kick stays off the chain's nbias
xmnf fbias fbias vss vss sg13_lv_nmos w=4u l=0.5u ng=8    ; 40 uA, so fbias recovers from the fine tail's kick within a cycle

* start flag, set by ref_buf and cleared by the last tap
* The chain is starved on its rising edge only and clears quickly, so the flag holds the chain input high
* until tap15 rises. This needs the ref_buf pulse to be shorter than the whole chain (about 3.3 ns at fast, extracted).
xs0 vdd vss en ref_buf start start_n dtc_nor_enable
xs1 vdd vss tap15_return start_n start dtc_nor

* clear for the whole chain once start falls
xcp clear_n start_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcn clear_n start_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1    ; 16 reset gates and the wire along the chain

* idle window for the code latch
xi0 vdd vss start tap15_return idle dtc_nor size=4    ; lifts the 70 fF idle wire soon after tap15 falls
xip idle_n idle vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1    ; opens the latches soon after the chain has reset
xin idle_n idle vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* code latch, transparent while idle
xl7 vdd vss code7 idle idle_n sel7 sel7_n dtc_latch
xl6 vdd vss code6 idle idle_n sel6 sel6_n dtc_latch
xl5 vdd vss code5 idle idle_n sel5 sel5_n dtc_latch
xl4 vdd vss code4 idle idle_n sel4 sel4_n dtc_latch
xl3 vdd vss code3 idle idle_n fine3 fine3_n dtc_latch
xl2 vdd vss code2 idle idle_n fine2 fine2_n dtc_latch
xl1 vdd vss code1 idle idle_n fine1 fine1_n dtc_latch
xl0 vdd vss code0 idle idle_n fine0 fine0_n dtc_latch

* coarse chain
xc0 vdd vss nbias clear_n start tap0 dtc_cell
xc1 vdd vss nbias clear_n tap0 tap1 dtc_cell
xc2 vdd vss nbias clear_n tap1 tap2 dtc_cell
xc3 vdd vss nbias clear_n tap2 tap3 dtc_cell
xc4 vdd vss nbias clear_n tap3 tap4 dtc_cell
xc5 vdd vss nbias clear_n tap4 tap5 dtc_cell
xc6 vdd vss nbias clear_n tap5 tap6 dtc_cell
xc7 vdd vss nbias clear_n tap6 tap7 dtc_cell
xc8 vdd vss nbias clear_n tap7 tap8 dtc_cell
xc9 vdd vss nbias clear_n tap8 tap9 dtc_cell
xc10 vdd vss nbias clear_n tap9 tap10 dtc_cell
xc11 vdd vss nbias clear_n tap10 tap11 dtc_cell
xc12 vdd vss nbias clear_n tap11 tap12 dtc_cell
xc13 vdd vss nbias clear_n tap12 tap13 dtc_cell
xc14 vdd vss nbias clear_n tap13 tap14 dtc_cell
xc15 vdd vss nbias clear_n tap14 tap15 dtc_cell

* return of the last tap, so tap15 carries a load like the others
xrp tap15_n tap15 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrn tap15_n tap15 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrbp tap15_return tap15_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; drives the wire back to the start flag
xrbn tap15_return tap15_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* tap mux
xm0 vdd vss tap0 tap1 sel4 sel4_n pair0 dtc_mux
xm1 vdd vss tap2 tap3 sel4 sel4_n pair1 dtc_mux
xm2 vdd vss tap4 tap5 sel4 sel4_n pair2 dtc_mux
xm3 vdd vss tap6 tap7 sel4 sel4_n pair3 dtc_mux
xm4 vdd vss tap8 tap9 sel4 sel4_n pair4 dtc_mux
xm5 vdd vss tap10 tap11 sel4 sel4_n pair5 dtc_mux
xm6 vdd vss tap12 tap13 sel4 sel4_n pair6 dtc_mux
xm7 vdd vss tap14 tap15 sel4 sel4_n pair7 dtc_mux
xm8 vdd vss pair0 pair1 sel5 sel5_n quad0 dtc_mux
xm9 vdd vss pair2 pair3 sel5 sel5_n quad1 dtc_mux
xm10 vdd vss pair4 pair5 sel5 sel5_n quad2 dtc_mux
xm11 vdd vss pair6 pair7 sel5 sel5_n quad3 dtc_mux
xm12 vdd vss quad0 quad1 sel6 sel6_n half0 dtc_mux
xm13 vdd vss quad2 quad3 sel6 sel6_n half1 dtc_mux
xm14 vdd vss half0 half1 sel7 sel7_n tree dtc_mux

* buffer from the middle of the chain to the fine stage
xtp tree_n tree vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; light load on the mux tree
xtn tree_n tree vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdp coarse tree_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1    ; drives half the block's length of wire
xdn coarse tree_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* fine stage
xfp fine coarse vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; recharges the fine node and its selected units before the next edge at slow
xfn fine coarse fine_source vss sg13_lv_nmos w=2u l=0.13u ng=1
xfs fine_source fbias vss vss sg13_lv_nmos w=19.4u l=0.5u ng=5    ; sixteen codes span 0.96 to 1.07 coarse steps at slow, 1.26 to 1.46 at fast (extracted, taps 0, 8, 15), and the logic's fine-span gain shortens the longer spans to one
xw0 vdd vss fine fine0 fine0_n unit0 dtc_switch    ; one switch a unit, so every unit carries the same lead
xw1 vdd vss fine fine1 fine1_n unit1 dtc_switch
xw2 vdd vss fine fine1 fine1_n unit2 dtc_switch
xw3 vdd vss fine fine2 fine2_n unit3 dtc_switch
xw4 vdd vss fine fine2 fine2_n unit4 dtc_switch
xw5 vdd vss fine fine2 fine2_n unit5 dtc_switch
xw6 vdd vss fine fine2 fine2_n unit6 dtc_switch
xw7 vdd vss fine fine3 fine3_n unit7 dtc_switch
xw8 vdd vss fine fine3 fine3_n unit8 dtc_switch
xw9 vdd vss fine fine3 fine3_n unit9 dtc_switch
xw10 vdd vss fine fine3 fine3_n unit10 dtc_switch
xw11 vdd vss fine fine3 fine3_n unit11 dtc_switch
xw12 vdd vss fine fine3 fine3_n unit12 dtc_switch
xw13 vdd vss fine fine3 fine3_n unit13 dtc_switch
xw14 vdd vss fine fine3 fine3_n unit14 dtc_switch
xk0 unit0 vss cap_cmim w=1.4u l=1.4u    ; the unit of the fine ramp: with the tail above, sixteen units span 1.08 to 1.24 coarse steps at tt (extracted)
xk1 unit1 vss cap_cmim w=1.4u l=1.4u
xk2 unit2 vss cap_cmim w=1.4u l=1.4u
xk3 unit3 vss cap_cmim w=1.4u l=1.4u
xk4 unit4 vss cap_cmim w=1.4u l=1.4u
xk5 unit5 vss cap_cmim w=1.4u l=1.4u
xk6 unit6 vss cap_cmim w=1.4u l=1.4u
xk7 unit7 vss cap_cmim w=1.4u l=1.4u
xk8 unit8 vss cap_cmim w=1.4u l=1.4u
xk9 unit9 vss cap_cmim w=1.4u l=1.4u
xk10 unit10 vss cap_cmim w=1.4u l=1.4u
xk11 unit11 vss cap_cmim w=1.4u l=1.4u
xk12 unit12 vss cap_cmim w=1.4u l=1.4u
xk13 unit13 vss cap_cmim w=1.4u l=1.4u
xk14 unit14 vss cap_cmim w=1.4u l=1.4u

* output drive
xop refd fine vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1    ; two flip-flop clocks and the wire
xon refd fine vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends

.subckt dtc_cell vdd vss nbias clear_n in out
xmr mid clear_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; resets every cell at once, not one after another
xmp mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; fast reset of the chain
xmn mid in source vss sg13_lv_nmos w=1u l=0.13u ng=1
xms source nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=3    ; range 2.9 ns at fast, 5.0 ns at slow (extracted); 4 um fingers keep the extracted netlist small
xc mid vss cap_cmim w=3.2u l=3.2u    ; with the stage parasitics, one step is 16 fine units
xop out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1    ; stiff tap, so the mux load on a tap hardly moves its edge
xon out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

* The mux inverts, so that each long wire of the tree is driven by a gate and not
* through a pass gate, where the edges of its neighbours moved the tap delays by up
* to 40 ps depending on the code. Four levels give back the tap's polarity.
.subckt dtc_mux vdd vss a b sel sel_n out
xna pass sel_n a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpa pass sel a vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnb pass sel b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpb pass sel_n b vdd sg13_lv_pmos w=1u l=0.13u ng=1
xop out pass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; 25 fF of wire to the next level
xon out pass vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

.subckt dtc_latch vdd vss d clock clock_n q q_n
xmg store clock d vss sg13_lv_nmos w=1u l=0.13u ng=1    ; select lines settle well before the next start at slow
xpg store clock_n d vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp store_n store vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn store_n store vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xkp store store_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1    ; long keeper loses to the pass gate
xkn store store_n vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* select line drivers
xqp q store_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; 70 fF of select line in under 0.3 ns at slow
xqn q store_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnp q_n store vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnn q_n store vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends

* The deselected capacitor floats at the idle level of the fine node, which is high whenever the latch is open.
.subckt dtc_switch vdd vss node sel sel_n top
xmn node sel top vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp node sel_n top vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmu top sel vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; holds a deselected unit at vdd, so a unit dropped while the fine node recharges carries no charge into a later cycle
.ends

.subckt dtc_nor vdd vss a b out size=1
xmpa inner a vdd vdd sg13_lv_pmos w={size*1u} l=0.13u ng=1
xmpb out b inner vdd sg13_lv_pmos w={size*1u} l=0.13u ng=1
xmna out a vss vss sg13_lv_nmos w={size*0.5u} l=0.13u ng=1
xmnb out b vss vss sg13_lv_nmos w={size*0.5u} l=0.13u ng=1
.ends

.subckt dtc_nor_enable vdd vss en a b out
xmpa inner a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpb out b inner vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpe out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmna out a foot vss sg13_lv_nmos w=1u l=0.13u ng=1
xmnb out b foot vss sg13_lv_nmos w=1u l=0.13u ng=1
xmne foot en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
