* DTC range bench

* supplies and bias
vdd vdd 0 {vdd}
ven en 0 {vdd}
ven_bias en_bias 0 {vdd}
xbias vdd 0 en_bias ibias_cp ibias_vco ibias ibias_buf vmid bias
xmp_cp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_vco ibias_vco ibias_vco vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_buf ibias_buf ibias_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xw_vmid vmid 0 cparasitic c=1p

* Seed the bias core near its operating point, because without it some mismatch samples found no operating point.
.nodeset v(xbias.nb)=0.53 v(xbias.pb)=0.44 v(xbias.amp_out)=0.62 v(xbias.vr)=0.32
.nodeset v(xbias.mirror_top)=0.40 v(xbias.cascode)=0.58 v(xbias.tail)=1.04

* reference through its source impedance with 100 ps edges
vref refsrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref refsrc ref 1k
xrefbuf vdd 0 ref ref_buf refbuf
xlogic clk_ref ref_buf vdd 0 sg13g2_buf_1
xw_ref_buf ref_buf 0 cparasitic c=15f

* code 0 for the first edge, then 255 from 8 ns, while the chain is idle
* The second edge is the first one at code 255, as in the loop, where the code changes every cycle. It comes
* out 6 ps earlier than a later edge at the same code (tt).
vcode code_src 0 pwl(0 0 8n 0 8.05n {vdd})
xc7 code7 code_src vdd 0 sg13g2_buf_1
xc6 code6 code_src vdd 0 sg13g2_buf_1
xc5 code5 code_src vdd 0 sg13g2_buf_1
xc4 code4 code_src vdd 0 sg13g2_buf_1
xc3 code3 code_src vdd 0 sg13g2_buf_1
xc2 code2 code_src vdd 0 sg13g2_buf_1
xc1 code1 code_src vdd 0 sg13g2_buf_1
xc0 code0 code_src vdd 0 sg13g2_buf_1

* converter under test
xdtc vdd 0 en ref_buf code7 code6 code5 code4 code3 code2 code1 code0 ibias refd dtc
* The start flag's latch also balances with its output halfway, an operating point that the
* extracted converter settled on at slow; hold the flag low for it, as the enable does on chip.
.ic v(xdtc.start)=0

* loads on refd as in the loop: the input stages of phase detector and sampler, and the wire
* Only their input gates load refd, and the whole blocks cost as much time as the converter itself.
xpfd_flop up_q up_qn refd vdd vdd vdd 0 sg13g2_dfrbp_1
xw_up_q up_q 0 cparasitic c=2f

* sampler window delay: input inverter and the gates of its drive stage
xmn_window_in refd_n refd 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
xmp_window_in refd_n refd vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xmn_window_drive refd_buf refd_n 0 0 sg13_lv_nmos w=1.68u l=0.13u ng=2
xmp_window_drive refd_buf refd_n vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=4
xw_refd_buf refd_buf 0 cparasitic c=2f

* sampler window flop: data stage, clocked by the idle fb_late, so its stacked pmos is on
xmp_seen_data seen_stack refd vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xmp_seen_clock seen_first 0 seen_stack vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xmn_seen_data seen_first refd 0 0 sg13_lv_nmos w=0.42u l=0.13u ng=1
xw_seen_first seen_first 0 cparasitic c=1f
xw_refd refd 0 cparasitic c=10f

* Go straight to source stepping for the operating point. Gmin stepping fails on this deck at tt
* and fast, and there it costs more than the transient.
.options method=trap gminsteps=0
.control
set num_threads=1
echo "dtc_range: running codes 0 and 255"
* A 50 ps step limit moved the delays by up to 80 ps. A 20 ps limit moves them by under 5 ps from 10 ps (tt).
tran 5p 20n 0 20p

* delay of the first edge at code 0 and the second at code 255
let half = v(vdd)[0]/2
meas tran t_zero trig v(ref_buf) val=$&half rise=1 targ v(refd) val=$&half rise=1
meas tran t_full trig v(ref_buf) val=$&half rise=2 targ v(refd) val=$&half rise=2

let delay_zero_ns = t_zero*1e9
let delay_full_ns = t_full*1e9
let range_ns = (t_full-t_zero)*1e9
echo "delay_zero_ns = $&delay_zero_ns"
echo "delay_full_ns = $&delay_full_ns"
echo "range_ns = $&range_ns"

* report the run's own CPU time
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
