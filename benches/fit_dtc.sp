* DTC code-to-delay fit

* supplies and bias from the bias block
vdd vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}
ven en 0 {vdd}
ven_bias en_bias 0 {vdd}
xbias vdd 0 en_bias ibias_cp ibias_vco ibias ibias_buf vmid bias
xmp_cp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_vco ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_buf ibias_buf ibias_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=2

* reference through its source impedance
vref refsrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref refsrc ref 1k
xrefbuf vdd 0 ref ref_buf refbuf
xlogic clk_ref ref_buf vdd 0 sg13g2_buf_1
xw ref_buf 0 cparasitic c=15f

* one code a reference cycle, each change 2 ns before the edge
vc7 code7_source 0 pwl(@PWL7@)
vc6 code6_source 0 pwl(@PWL6@)
vc5 code5_source 0 pwl(@PWL5@)
vc4 code4_source 0 pwl(@PWL4@)
vc3 code3_source 0 pwl(@PWL3@)
vc2 code2_source 0 pwl(@PWL2@)
vc1 code1_source 0 pwl(@PWL1@)
vc0 code0_source 0 pwl(@PWL0@)
xb7 code7 code7_source vdd 0 sg13g2_buf_1
xb6 code6 code6_source vdd 0 sg13g2_buf_1
xb5 code5 code5_source vdd 0 sg13g2_buf_1
xb4 code4 code4_source vdd 0 sg13g2_buf_1
xb3 code3 code3_source vdd 0 sg13g2_buf_1
xb2 code2 code2_source vdd 0 sg13g2_buf_1
xb1 code1 code1_source vdd 0 sg13g2_buf_1
xb0 code0 code0_source vdd 0 sg13g2_buf_1

* converter under test
xdtc vdd_dtc 0 en ref_buf code7 code6 code5 code4 code3 code2 code1 code0 ibias refd dtc
* The start flag's latch also balances with its output halfway, an operating point that the
* extracted converter settled on at slow; hold the flag low for it, as the enable does on chip.
.ic v(xdtc.start)=0

* load: two flip-flop clocks and the wire
xpfd q0 qn0 refd vdd vdd vdd 0 sg13g2_dfrbp_1
xsampler q1 qn1 refd vdd vdd vdd 0 sg13g2_dfrbp_1
xwd refd 0 cparasitic c=10f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* The delays' error grows about as the square of the step limit. Against 10 ps, 20 ps moves each
* delay by +1.9 to +4.6 ps (about 0.1%), and a code's first and second cycles alike to 0.01 ps;
* 5 ps moves them by -0.5 to -0.9 ps (tt).
tran 5p @TSTOP@ 0 20p
wrdata dtc.txt v(ref) v(ref_buf) v(refd)
meas tran i_dtc avg i(vdtc) from=10n to=@TSTOP@
let power_mw = -i_dtc*v(vdd_dtc)[0]*1e3
echo "power_mw = $&power_mw"
.endc
