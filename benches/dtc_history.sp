* DTC code history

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

* codes, one a reference edge
* Ten edges at 192 bring the chain's bias from its operating point to the run's rate. After eight edges,
* code 192 still read 0.56 ps early at slow, and after ten 0.14 ps (extracted). Histories into 192 follow
* (a bit-6 rise, a run of 0), then four edges at 128 and histories into 128 (127, every fine bit alone
* from 143, a run of 255). Write the sources with "python3 benches/dtc_history.py sources".
* Each code moves 2 ns before its own edge, as in the model's fit. At slow the latch is still shut then,
* because it opens 8.7 ns after an edge and shuts 1.0 ns after the next one. At tt and fast it opened
* 6.5 and 4.8 ns after the edge (all extracted). A move 2 ns after the previous edge, as in the linearity
* run, would come only 1 ns after the latch shuts at slow. The measurement reads the select and fine lines
* at every refd edge and fails the run if any edge latched a code other than its own.
vc7 code7_src 0 pwl(0 {vdd} 118n {vdd} 118.05n 0 148n 0 148.05n {vdd} 198n {vdd} 198.05n 0 208n 0 208.05n
+ {vdd})
xc7 code7 code7_src vdd 0 sg13g2_buf_1
vc6 code6_src 0 pwl(0 {vdd} 98n {vdd} 98.05n 0 108n 0 108.05n {vdd} 118n {vdd} 118.05n 0 148n 0 148.05n {vdd}
+ 158n {vdd} 158.05n 0 198n 0 198.05n {vdd} 208n {vdd} 208.05n 0 258n 0 258.05n {vdd} 288n {vdd} 288.05n 0)
xc6 code6 code6_src vdd 0 sg13g2_buf_1
vc5 code5_src 0 pwl(0 0 198n 0 198.05n {vdd} 208n {vdd} 208.05n 0 258n 0 258.05n {vdd} 288n {vdd} 288.05n 0)
xc5 code5 code5_src vdd 0 sg13g2_buf_1
vc4 code4_src 0 pwl(0 0 198n 0 198.05n {vdd} 208n {vdd} 208.05n 0 258n 0 258.05n {vdd} 288n {vdd} 288.05n 0)
xc4 code4 code4_src vdd 0 sg13g2_buf_1
vc3 code3_src 0 pwl(0 0 198n 0 198.05n {vdd} 208n {vdd} 208.05n 0 228n 0 228.05n {vdd} 238n {vdd} 238.05n 0
+ 258n 0 258.05n {vdd} 288n {vdd} 288.05n 0)
xc3 code3 code3_src vdd 0 sg13g2_buf_1
vc2 code2_src 0 pwl(0 0 198n 0 198.05n {vdd} 208n {vdd} 208.05n 0 228n 0 228.05n {vdd} 238n {vdd} 238.05n 0
+ 258n 0 258.05n {vdd} 288n {vdd} 288.05n 0)
xc2 code2 code2_src vdd 0 sg13g2_buf_1
vc1 code1_src 0 pwl(0 0 198n 0 198.05n {vdd} 208n {vdd} 208.05n 0 228n 0 228.05n {vdd} 238n {vdd} 238.05n 0
+ 258n 0 258.05n {vdd} 288n {vdd} 288.05n 0)
xc1 code1 code1_src vdd 0 sg13g2_buf_1
vc0 code0_src 0 pwl(0 0 198n 0 198.05n {vdd} 208n {vdd} 208.05n 0 228n 0 228.05n {vdd} 238n {vdd} 238.05n 0
+ 258n 0 258.05n {vdd} 288n {vdd} 288.05n 0)
xc0 code0 code0_src vdd 0 sg13g2_buf_1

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
echo "dtc_history: running 30 reference edges"
* The 20 ps step limit of the model's fit. On the fit's deck at tt it moves a delay by about 0.1%
* against 10 ps, and the difference between a code's first and second cycles by 0.01 ps at most.
tran 5p 299n 0 20p
wrdata dtc_history.txt v(ref_buf) v(refd) v(xdtc.sel7) v(xdtc.sel6) v(xdtc.sel5) v(xdtc.sel4) v(xdtc.fine3) v(xdtc.fine2) v(xdtc.fine1) v(xdtc.fine0)

* report the run's own CPU time
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
