* DTC code change at the worst instants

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

* reference through its source impedance
vref refsrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref refsrc ref 1k
xrefbuf vdd 0 ref ref_buf refbuf
xlogic clk_ref ref_buf vdd 0 sg13g2_buf_1
xw ref_buf 0 cparasitic c=15f

* code steps between 20 and 110
* The edges at 10 and 20 ns give the two reference delays. From 30 ns on the code flips once a cycle, twice at each
* offset after the reference edge (0.2 to 8 ns), so that each offset is hit in both directions: at the
* latch closing, while the pulse is inside the chain, at the end of the busy window and in the idle window.
vjump jump 0 pwl(0 0 18n 0 18.05n {vdd}
+ 30.2n {vdd} 30.25n 0 40.2n 0 40.25n {vdd}
+ 50.3n {vdd} 50.35n 0 60.3n 0 60.35n {vdd}
+ 70.6n {vdd} 70.65n 0 80.6n 0 80.65n {vdd}
+ 91.2n {vdd} 91.25n 0 101.2n 0 101.25n {vdd}
+ 111.8n {vdd} 111.85n 0 121.8n 0 121.85n {vdd}
+ 132.6n {vdd} 132.65n 0 142.6n 0 142.65n {vdd}
+ 154n {vdd} 154.05n 0 164n 0 164.05n {vdd}
+ 175.6n {vdd} 175.65n 0 185.6n 0 185.65n {vdd}
+ 198n {vdd} 198.05n 0 208n 0 208.05n {vdd})
vlow low 0 0
vhigh high 0 {vdd}
xd7 code7 low vdd 0 sg13g2_buf_1
xd6 code6 jump vdd 0 sg13g2_buf_1
xd5 code5 jump vdd 0 sg13g2_buf_1
xd4 code4 jump vdd 0 sg13g2_inv_1
xd3 code3 jump vdd 0 sg13g2_buf_1
xd2 code2 high vdd 0 sg13g2_buf_1
xd1 code1 jump vdd 0 sg13g2_buf_1
xd0 code0 low vdd 0 sg13g2_buf_1

* converter under test
xdtc vdd 0 en ref_buf code7 code6 code5 code4 code3 code2 code1 code0 ibias refd dtc
* The start flag's latch also balances with its output halfway, an operating point that the
* extracted converter settled on at slow; hold the flag low for it, as the enable does on chip.
.ic v(xdtc.start)=0

* load: two flip-flop clocks and the wire
xpfd q0 qn0 refd vdd vdd vdd 0 sg13g2_dfrbp_1
xsampler q1 qn1 refd vdd vdd vdd 0 sg13g2_dfrbp_1
xwd refd 0 cparasitic c=10f

* Go straight to source stepping for the operating point, since gmin stepping fails on this deck at tt.
.options method=trap gminsteps=0
.control
set num_threads=1
* A 50 ps step limit moved the delays by up to 80 ps. A 20 ps limit moves them by under 3 ps from 10 ps (tt).
tran 10p 217n 0 20p

* count rising edges
let half = v(vdd)[0]/2
let points = length(time)
let ref_high = v(ref_buf) gt half
let refd_high = v(refd) gt half
let ref_rises = ref_high[1,points-1] gt ref_high[0,points-2]
let refd_rises = refd_high[1,points-1] gt refd_high[0,points-2]
let ref_edges = mean(ref_rises)*(points-1)
let refd_edges = mean(refd_rises)*(points-1)
let extra_edges = refd_edges-ref_edges
echo "ref_edges = $&ref_edges"
echo "refd_edges = $&refd_edges"
echo "extra_edges = $&extra_edges"

* delay of each reference edge to the next refd edge
* Edge 1 is the start-up edge at 0 ns, edges 2 and 3 carry codes 20 and 110.
let delay_low = 0
let delay_high = 0
let bad_delays = 0
let k = 1
while k le ref_edges
  unlet t_ref
  unlet t_refd
  meas tran t_ref when v(ref_buf)=$&half rise=$&k
  meas tran t_refd when v(refd)=$&half rise=1 td=$&t_ref
  let delay_ns = (t_refd-t_ref)*1e9
  echo "delay_ns_edge$&k = $&delay_ns"
  if k eq 2
    let delay_low = delay_ns
  end
  if k eq 3
    let delay_high = delay_ns
  end
  if k gt 3
    if abs(delay_ns-delay_low) gt 0.005
      if abs(delay_ns-delay_high) gt 0.005
        let bad_delays = bad_delays+1
      end
    end
  end
  let k = k+1
end
echo "delay_low_ns = $&delay_low"
echo "delay_high_ns = $&delay_high"
echo "bad_delays = $&bad_delays"

* report the run's own CPU time
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
