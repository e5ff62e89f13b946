* DTC code budget after the fb edge

* supplies and bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
ven_bias en_bias 0 {vdd}
xbias vdd 0 en_bias ibias_cp ibias_vco ibias ibias_buf vmid bias
xmp_cp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_vco ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_buf ibias_buf ibias_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xw_vmid vmid 0 cparasitic c=1p

* Seed the bias core near its operating point, as in the range bench.
.nodeset v(xbias.nb)=0.53 v(xbias.pb)=0.44 v(xbias.amp_out)=0.62 v(xbias.vr)=0.32
.nodeset v(xbias.mirror_top)=0.40 v(xbias.cascode)=0.58 v(xbias.tail)=1.04

* reference through its source impedance, at the loop's 10 ns period
vref refsrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref refsrc ref 1k
xrefbuf vdd 0 ref ref_buf refbuf
xlogic clk_ref ref_buf vdd 0 sg13g2_buf_1
xw ref_buf 0 cparasitic c=15f

* codes 127 and 0 in turn
* Three edges at 127 give its steady delay. Then the code falls to 0 a fixed offset after one reference
* edge, is held for the next, rises back to 127 the same offset after the one after, and is held again,
* at offsets of 0.4, 0.6, 0.7, 0.8 and 1.3 ns after the source's edge. Code 127 delays the reference by
* one 400 MHz period, so a change after its edge is a change after the fb edge in lock. The measurement
* reads the select and fine lines at every refd edge: a change took its edge when that edge latched the
* new code. Write the sources with "python3 benches/dtc_code_budget.py sources".
vpattern pattern 0 pwl(0 {vdd} 30.4n {vdd} 30.45n 0 50.4n 0 50.45n {vdd} 70.6n {vdd} 70.65n 0 90.6n 0 90.65n
+ {vdd} 110.7n {vdd} 110.75n 0 130.7n 0 130.75n {vdd} 150.8n {vdd} 150.85n 0 170.8n 0 170.85n {vdd} 191.3n
+ {vdd} 191.35n 0 211.3n 0 211.35n {vdd})
vlow low 0 0
xc7 code7 low vdd 0 sg13g2_buf_1
xc6 code6 pattern vdd 0 sg13g2_buf_1
xc5 code5 pattern vdd 0 sg13g2_buf_1
xc4 code4 pattern vdd 0 sg13g2_buf_1
xc3 code3 pattern vdd 0 sg13g2_buf_1
xc2 code2 pattern vdd 0 sg13g2_buf_1
xc1 code1 pattern vdd 0 sg13g2_buf_1
xc0 code0 pattern vdd 0 sg13g2_buf_1

* converter under test
xdtc vdd 0 en ref_buf code7 code6 code5 code4 code3 code2 code1 code0 ibias refd dtc
* The start flag's latch also balances with its output halfway, an operating point that the
* extracted converter settled on at slow; hold the flag low for it, as the enable does on chip.
.ic v(xdtc.start)=0

* load: two flip-flop clocks and the wire
xpfd q0 qn0 refd vdd vdd vdd 0 sg13g2_dfrbp_1
xsampler q1 qn1 refd vdd vdd vdd 0 sg13g2_dfrbp_1
xwd refd 0 cparasitic c=10f

* Go straight to source stepping for the operating point, as in the glitch bench.
.options method=trap gminsteps=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "dtc_code_budget: running 23 reference edges"
* Keep the 10 ps step limit of the model's fit, because 20 ps moves delays by up to 5 ps (tt).
tran 5p 229n 0 10p
wrdata dtc_code_budget.txt v(ref_buf) v(refd) v(code0) v(xdtc.sel7) v(xdtc.sel6) v(xdtc.sel5) v(xdtc.sel4) v(xdtc.fine3) v(xdtc.fine2) v(xdtc.fine1) v(xdtc.fine0)

* report the run's own CPU time
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
