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

* code: {code} on the first two edges, then 0 and 255, each change in the idle window
.param b7={floor(code/128)-2*floor(code/256)}
.param b6={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
vc7 code7 0 pwl(0 {b7*vdd} 18n {b7*vdd} 18.05n 0 28n 0 28.05n {vdd})
vc6 code6 0 pwl(0 {b6*vdd} 18n {b6*vdd} 18.05n 0 28n 0 28.05n {vdd})
vc5 code5 0 pwl(0 {b5*vdd} 18n {b5*vdd} 18.05n 0 28n 0 28.05n {vdd})
vc4 code4 0 pwl(0 {b4*vdd} 18n {b4*vdd} 18.05n 0 28n 0 28.05n {vdd})
vc3 code3 0 pwl(0 {b3*vdd} 18n {b3*vdd} 18.05n 0 28n 0 28.05n {vdd})
vc2 code2 0 pwl(0 {b2*vdd} 18n {b2*vdd} 18.05n 0 28n 0 28.05n {vdd})
vc1 code1 0 pwl(0 {b1*vdd} 18n {b1*vdd} 18.05n 0 28n 0 28.05n {vdd})
vc0 code0 0 pwl(0 {b0*vdd} 18n {b0*vdd} 18.05n 0 28n 0 28.05n {vdd})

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
* A 50 ps step limit moved the delays by up to 80 ps: keep it at 10 ps.
* Code 255 fires up to 8.6 ns after the fourth edge at slow on the extracted layout.
tran 5p 42n 0 10p

* measure each edge
let half = v(vdd)[0]/2
meas tran t_code trig v(ref_buf) val=$&half rise=2 targ v(refd) val=$&half rise=2
meas tran t_zero trig v(ref_buf) val=$&half rise=3 targ v(refd) val=$&half rise=3
meas tran t_full trig v(ref_buf) val=$&half rise=4 targ v(refd) val=$&half rise=4
meas tran i_dtc avg i(vdtc) from=10n to=30n

* report
let delay_ns = t_code*1e9
let intrinsic_ns = t_zero*1e9
let range_ns = (t_full-t_zero)*1e9
let lsb_ps = (t_full-t_zero)*1e12/255
let power_mw = -i_dtc*v(vdd_dtc)[0]*1e3
echo "delay_ns = $&delay_ns"
echo "intrinsic_ns = $&intrinsic_ns"
echo "range_ns = $&range_ns"
echo "lsb_ps = $&lsb_ps"
echo "power_mw = $&power_mw"
.endc
