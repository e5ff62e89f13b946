* VEERA closed loop at 797.3 MHz

* preset, written by veera_bench.py from the block benches
.param vctrl0=@VCTRL0@
.param tref0=@TREF0@

* supplies, the IP's own apart from the bench cells
vdd vdd 0 {vdd}
vdd_ip vdd_ip 0 {vdd}
vss vss 0 0

* reference through its source impedance with 100 ps edges
vref refsrc 0 pulse(0 {vdd} {tref0} 100p 100p 4.9n 10n)
rref refsrc ref 1k

* logic reset and divider reset, released on the first reference cycles
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
xrst_buf rst_a rst_src vdd vss sg13g2_buf_1
vmmd_rst mmd_rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xmmd_rst_buf mmd_rst mmd_rst_src vdd vss sg13g2_buf_1

* static controls from tie cells
xtie_en en vdd vss sg13g2_tiehi
xtie_guard guard_en vdd vss sg13g2_tiehi
xtie_hold hold vdd vss sg13g2_tielo
xtie_vmid vmid_en vdd vss sg13g2_tielo

* the IP
xveera vdd_ip vss ref en guard_en hold vmid_en mmd_rst
+ band4 band3 band2 band1 band0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ mod3 mod2 mod1 mod0
+ trim4 trim3 trim2 trim1 trim0
+ clk_ref fb sign window vctrl clk_out veera

* rated load on clk_out
xload load_out clk_out vdd vss sg13g2_buf_8
xwire_out clk_out vss cparasitic c=250f

* logic inputs
.model to_logic adc_bridge in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p
ain [rst_a clk_ref fb sign window] [rst_n clk_ref_d fb_d sign_d window_d] to_logic

* loop logic, co-simulated
.model logic d_cosim simulation="./veera_cosim.so" delay=10p
+ sim_args=[@SIM_ARGS@]
alogic [rst_n clk_ref_d fb_d sign_d window_d]
+ [b4 b3 b2 b1 b0 m3 m2 m1 m0 c7 c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 lock_d freq_lock_d g6 g5 g4 g3 g2 g1 g0]
+ logic

* logic outputs through the logic's own output cells
.model to_analog dac_bridge out_low=0 out_high=@VDD@ out_undef=@VDD_HALF@ input_load=1f t_rise=50p t_fall=50p
aout [b4 b3 b2 b1 b0 m3 m2 m1 m0 c7 c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 lock_d freq_lock_d]
+ [ob4 ob3 ob2 ob1 ob0 om3 om2 om1 om0 oc7 oc6 oc5 oc4 oc3 oc2 oc1 oc0 ot4 ot3 ot2 ot1 ot0 lock_a freq_lock_a]
+ to_analog
xbuf_b4 band4 ob4 vdd vss sg13g2_buf_1
xbuf_b3 band3 ob3 vdd vss sg13g2_buf_1
xbuf_b2 band2 ob2 vdd vss sg13g2_buf_1
xbuf_b1 band1 ob1 vdd vss sg13g2_buf_1
xbuf_b0 band0 ob0 vdd vss sg13g2_buf_1
xbuf_m3 mod3 om3 vdd vss sg13g2_buf_1
xbuf_m2 mod2 om2 vdd vss sg13g2_buf_1
xbuf_m1 mod1 om1 vdd vss sg13g2_buf_1
xbuf_m0 mod0 om0 vdd vss sg13g2_buf_1
xbuf_c7 code7 oc7 vdd vss sg13g2_buf_1
xbuf_c6 code6 oc6 vdd vss sg13g2_buf_1
xbuf_c5 code5 oc5 vdd vss sg13g2_buf_1
xbuf_c4 code4 oc4 vdd vss sg13g2_buf_1
xbuf_c3 code3 oc3 vdd vss sg13g2_buf_1
xbuf_c2 code2 oc2 vdd vss sg13g2_buf_1
xbuf_c1 code1 oc1 vdd vss sg13g2_buf_1
xbuf_c0 code0 oc0 vdd vss sg13g2_buf_1
xbuf_t4 trim4 ot4 vdd vss sg13g2_buf_1
xbuf_t3 trim3 ot3 vdd vss sg13g2_buf_1
xbuf_t2 trim2 ot2 vdd vss sg13g2_buf_1
xbuf_t1 trim1 ot1 vdd vss sg13g2_buf_1
xbuf_t0 trim0 ot0 vdd vss sg13g2_buf_1
xbuf_lock lock lock_a vdd vss sg13g2_buf_1
xbuf_freq freq_lock freq_lock_a vdd vss sg13g2_buf_1

* filter preset, and the DTC start flag, held low for the operating point: its latch also
* balances halfway, and the extracted converter settled there at slow and fired 3.5 ns before
* the first reference edge
.ic v(xveera.xdtc.start)=0
.ic v(vctrl)={vctrl0} @IC_LINES@

* Hold the phase detector in reset for the operating point. Left free, the solver may leave one of its flops
* set, and the pump current moved VCTRL by up to 165 mV before the first reference edge.
.ic v(xveera.xpfd.reset_b)=0

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 5p @TSTOP@ 0 @TMAX@
wrdata loop.txt @VECTORS@
.endc
