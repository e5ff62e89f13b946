* DTC delay against code

.param code=128

* supplies and bias
vdd vdd 0 {vdd}
vdtc vdd_dtc 0 {vdd}
ven en 0 {vdd}
* bias from the bias block, as in the loop: its k*VDD/R current moves with
* the corner's rppd, and the DTC's delays scale with it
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

* code held from the start, read on the second edge
.param b7={floor(code/128)-2*floor(code/256)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
vc7 code7 0 {b7*vdd}
vc6 code6 0 {b6*vdd}
vc5 code5 0 {b5*vdd}
vc4 code4 0 {b4*vdd}
vc3 code3 0 {b3*vdd}
vc2 code2 0 {b2*vdd}
vc1 code1 0 {b1*vdd}
vc0 code0 0 {b0*vdd}

* converter under test
xdtc vdd_dtc 0 en ref_buf code7 code6 code5 code4 code3 code2 code1 code0 ibias refd dtc
* The start flag's latch also balances with its output halfway, an operating point that the
* extracted converter settled on at slow; hold the flag low for it, as the enable does on chip.
.ic v(xdtc.start)=0

* load: two flip-flop clocks and the wire
xpfd q0 qn0 refd vdd vdd vdd 0 sg13g2_dfrbp_1
xsampler q1 qn1 refd vdd vdd vdd 0 sg13g2_dfrbp_1
xwd refd 0 cparasitic c=10f

* Stop at the second refd edge, the last that the delay reads.
.options method=trap autostop
.meas tran last_edge when v(refd)={vdd/2} rise=2
.control
set num_threads=1
* A 50 ps step limit moved the delays by up to 80 ps: keep it at 10 ps.
* Code 255 fires up to 8.6 ns after its edge at slow on the extracted layout.
tran 5p 25n 0 10p

* measure the second edge
let half = v(vdd)[0]/2
meas tran t_code trig v(ref_buf) val=$&half rise=2 targ v(refd) val=$&half rise=2
let delay_ns = t_code*1e9
echo "delay_ns = $&delay_ns"
.endc
