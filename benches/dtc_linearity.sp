* DTC range and linearity bench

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
* The range is read at the loop's 10 ns period. The linearity run then repeats the deck with the shortest
* period that lets the chain reset and the code latch settle, from the cycle measured in the range run.
.param period=10n
vref refsrc 0 pulse(0 {vdd} 1n 100p 100p {period/2-0.1n} {period})
rref refsrc ref 1k
xrefbuf vdd 0 ref ref_buf refbuf
xlogic clk_ref ref_buf vdd 0 sg13g2_buf_1
xw_ref_buf ref_buf 0 cparasitic c=15f

* code list: 0 and 255, then every coarse tap at fine 0, fine 1, 2, 4, 8 and 15 on tap 8, then 15 and 255
* The first two edges bring the chain's bias node to the rate of the run, which moves code 255 by 50 ps
* (schematic, tt).
* Each code moves 2 ns after the previous reference edge, while the chain runs and the latch is shut. On the
* drawing before the wider latch, a move at 1 ns still reached the latch at slow and delayed the edge by 0.2 ns.
vc7 code7_src 0 pwl(0 0
+ 3n 0 3.05n {vdd} {period+3n} {vdd} {period+3.05n} 0 {9*period+3n} 0 {9*period+3.05n} {vdd} {22*period+3n} {vdd} {22*period+3.05n} 0
+ {23*period+3n} 0 {23*period+3.05n} {vdd})
xc7 code7 code7_src vdd 0 sg13g2_buf_1
vc6 code6_src 0 pwl(0 0
+ 3n 0 3.05n {vdd} {period+3n} {vdd} {period+3.05n} 0 {5*period+3n} 0 {5*period+3.05n} {vdd} {9*period+3n} {vdd} {9*period+3.05n} 0
+ {13*period+3n} 0 {13*period+3.05n} {vdd} {17*period+3n} {vdd} {17*period+3.05n} 0 {23*period+3n} 0 {23*period+3.05n} {vdd})
xc6 code6 code6_src vdd 0 sg13g2_buf_1
vc5 code5_src 0 pwl(0 0
+ 3n 0 3.05n {vdd} {period+3n} {vdd} {period+3.05n} 0 {3*period+3n} 0 {3*period+3.05n} {vdd} {5*period+3n} {vdd} {5*period+3.05n} 0
+ {7*period+3n} 0 {7*period+3.05n} {vdd} {9*period+3n} {vdd} {9*period+3.05n} 0 {11*period+3n} 0 {11*period+3.05n} {vdd} {13*period+3n} {vdd} {13*period+3.05n} 0
+ {15*period+3n} 0 {15*period+3.05n} {vdd} {17*period+3n} {vdd} {17*period+3.05n} 0 {23*period+3n} 0 {23*period+3.05n} {vdd})
xc5 code5 code5_src vdd 0 sg13g2_buf_1
vc4 code4_src 0 pwl(0 0
+ 3n 0 3.05n {vdd} {period+3n} {vdd} {period+3.05n} 0 {2*period+3n} 0 {2*period+3.05n} {vdd} {3*period+3n} {vdd} {3*period+3.05n} 0
+ {4*period+3n} 0 {4*period+3.05n} {vdd} {5*period+3n} {vdd} {5*period+3.05n} 0 {6*period+3n} 0 {6*period+3.05n} {vdd} {7*period+3n} {vdd} {7*period+3.05n} 0
+ {8*period+3n} 0 {8*period+3.05n} {vdd} {9*period+3n} {vdd} {9*period+3.05n} 0 {10*period+3n} 0 {10*period+3.05n} {vdd} {11*period+3n} {vdd} {11*period+3.05n} 0
+ {12*period+3n} 0 {12*period+3.05n} {vdd} {13*period+3n} {vdd} {13*period+3.05n} 0 {14*period+3n} 0 {14*period+3.05n} {vdd} {15*period+3n} {vdd} {15*period+3.05n} 0
+ {16*period+3n} 0 {16*period+3.05n} {vdd} {17*period+3n} {vdd} {17*period+3.05n} 0 {23*period+3n} 0 {23*period+3.05n} {vdd})
xc4 code4 code4_src vdd 0 sg13g2_buf_1
vc3 code3_src 0 pwl(0 0
+ 3n 0 3.05n {vdd} {period+3n} {vdd} {period+3.05n} 0 {20*period+3n} 0 {20*period+3.05n} {vdd})
xc3 code3 code3_src vdd 0 sg13g2_buf_1
vc2 code2_src 0 pwl(0 0
+ 3n 0 3.05n {vdd} {period+3n} {vdd} {period+3.05n} 0 {19*period+3n} 0 {19*period+3.05n} {vdd} {20*period+3n} {vdd} {20*period+3.05n} 0
+ {21*period+3n} 0 {21*period+3.05n} {vdd})
xc2 code2 code2_src vdd 0 sg13g2_buf_1
vc1 code1_src 0 pwl(0 0
+ 3n 0 3.05n {vdd} {period+3n} {vdd} {period+3.05n} 0 {18*period+3n} 0 {18*period+3.05n} {vdd} {19*period+3n} {vdd} {19*period+3.05n} 0
+ {21*period+3n} 0 {21*period+3.05n} {vdd})
xc1 code1 code1_src vdd 0 sg13g2_buf_1
vc0 code0_src 0 pwl(0 0
+ 3n 0 3.05n {vdd} {period+3n} {vdd} {period+3.05n} 0 {17*period+3n} 0 {17*period+3.05n} {vdd} {18*period+3n} {vdd} {18*period+3.05n} 0
+ {21*period+3n} 0 {21*period+3.05n} {vdd})
xc0 code0 code0_src vdd 0 sg13g2_buf_1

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

* range from the first edge at code 0 and the second at 255
echo "dtc_range: running codes 0 and 255"
* A 50 ps step limit moved the delays by up to 80 ps. A 20 ps limit moves them by under 5 ps from 10 ps (tt).
tran 5p 20n 0 20p
let half = v(vdd)[0]/2
meas tran t_zero trig v(ref_buf) val=$&half rise=1 targ v(refd) val=$&half rise=1
meas tran t_full trig v(ref_buf) val=$&half rise=2 targ v(refd) val=$&half rise=2
let delay_zero_ns = t_zero*1e9
let delay_full_ns = t_full*1e9
let range_ns = (t_full-t_zero)*1e9
echo "delay_zero_ns = $&delay_zero_ns"
echo "delay_full_ns = $&delay_full_ns"
echo "range_ns = $&range_ns"

* time the cycle from the first edge until every select line holds code 255
* The latch opens only once the chain has reset, so the cycle also covers the reset. Other code changes
* settle up to 0.55 ns later than this one (extracted, tt), so the period leaves 1 ns more.
let low = v(vdd)[0]/10
meas tran settle7 when v(xdtc.sel7_n)=$&low fall=1
meas tran settle6 when v(xdtc.sel6_n)=$&low fall=1
meas tran settle5 when v(xdtc.sel5_n)=$&low fall=1
meas tran settle4 when v(xdtc.sel4_n)=$&low fall=1
meas tran settle3 when v(xdtc.fine3_n)=$&low fall=1
meas tran settle2 when v(xdtc.fine2_n)=$&low fall=1
meas tran settle1 when v(xdtc.fine1_n)=$&low fall=1
meas tran settle0 when v(xdtc.fine0_n)=$&low fall=1
let settle = vector(8)*0
let settle[0] = settle0
let settle[1] = settle1
let settle[2] = settle2
let settle[3] = settle3
let settle[4] = settle4
let settle[5] = settle5
let settle[6] = settle6
let settle[7] = settle7
let cycle_ns = (vecmax(settle) - 1n)*1e9
echo "cycle_ns = $&cycle_ns"

* rerun the whole code list with the period on a 0.25 ns grid
let period_ns = 0.25*ceil((cycle_ns + 1)/0.25)
let period_s = period_ns*1e-9
set code_list = ( 0 255 0 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240 129 130 132 136 143 15 255 )
let stop_s = ($#code_list*period_ns + 1)*1e-9
echo "period_ns = $&period_ns"
set train_period = "$&period_ns"
echo "dtc_inl: running $#code_list codes"
alterparam period = $&period_s
reset
tran 5p $&stop_s 0 20p

* measure each edge
let half = v(vdd)[0]/2
let delay = vector($#code_list)*0
let value = vector($#code_list)*0
let edge = 0
foreach code $code_list
  let start = (1 + edge*$train_period)*1e-9
  meas tran edge_delay trig v(ref_buf) val=$&half rise=1 td=$&start targ v(refd) val=$&half rise=1 td=$&start
  let delay[edge] = edge_delay
  let value[edge] = $code
  let edge_ns = edge_delay*1e9
  echo "code $code: $&edge_ns ns"
  let edge = edge + 1
end

* end-point line through code 0 at place 2 and code 255 at the last place
let last = length(delay) - 1
let lsb = (delay[last] - delay[2])/255
let lsb_ps = lsb*1e12
echo "lsb_ps = $&lsb_ps"

* largest deviation from the line over the measured codes
let inl_lsb = 0
let inl_code = 0
let place = 2
while place <= last
  let deviation = abs(delay[place] - delay[2] - lsb*value[place])/lsb
  if deviation > inl_lsb
    let inl_lsb = deviation
    let inl_code = value[place]
  end
  let place = place + 1
end
echo "inl_lsb = $&inl_lsb"
echo "inl_code = $&inl_code"

* report the run's own CPU time
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
