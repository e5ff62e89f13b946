* Behavioural stand-ins

* The loop was first closed on these, then each block was swapped for its
* transistors one at a time. They keep the blocks' ports, and the bias pins
* are loaded by a diode-connected kit device so that the real bias block
* sees its usual load.

.param standin_fvco=797.3e6
.param standin_vvco=0.6354
.param standin_kvco=254e6
.param standin_icp=50u

* ring oscillator: a quadrature oscillator with amplitude control, so that
* its states stay near 1 V and the solver's relative tolerance holds the phase.
* Its frequency is a straight line through the band's measured point, with
* the measured slope, so the band inputs are not read. A 1 pC kick at the
* start puts it at full swing at once, as the ring starts within 2.3 ns.
.subckt vco_standin vdd vss en vctrl band4 band3 band2 band1 band0 ibias ckv
xload ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u
bfreq freq 0 v = (v(en)>0.6) * (standin_fvco + standin_kvco*(v(vctrl)-standin_vvco))
bx 0 x i = 1e-12*(-2*3.141592653589793*v(freq)*v(y) + 1e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
by 0 y i = 1e-12*(2*3.141592653589793*v(freq)*v(x) + 1e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
cx x 0 1e-12
cy y 0 1e-12
ikick 0 x pulse(0 5m 0 10p 10p 190p 1)
bout ckv 0 v = v(vdd) * (0.5 + 0.5*tanh(8*v(x)))
.ends vco_standin

* charge pump: ideal up and down currents
.subckt cp_standin vdd vss en guard_en up upb dn dnb trim4 trim3 trim2 trim1 trim0 ibias vctrl out guard
xload ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u
bpump 0 out i = (v(en)>0.6) * standin_icp * ((v(up)>0.6) - (v(dn)>0.6))
.ends cp_standin

* output buffer: ideal follower of ckv
.subckt obuf_standin vdd vss en ckv ibias clk_out
xload ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u
bout clk_out 0 v = (v(en)>0.6) * v(ckv)
.ends obuf_standin

* shared bridge models: 1.2 V logic with 1 ps bridge delays and 50 ps edges
* (d_cosim takes its first node as the top bit of its vector)
.model standin_adc adc_bridge in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p
.model standin_dac dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p input_load=1e-15

* reference buffer: 1.5 ns pulse on every rising edge of ref
.subckt refbuf_standin vdd vss ref ref_buf
.model standin_late d_buffer rise_delay=1.5n fall_delay=1.5n
.model standin_not d_inverter rise_delay=1p fall_delay=1p
.model standin_and d_and rise_delay=100p fall_delay=100p
aref [ref] [ref_d] standin_adc
alate ref_d ref_late standin_late
anot ref_late ref_late_n standin_not
aand [ref_d ref_late_n] pulse_d standin_and
aout [pulse_d] [ref_buf] standin_dac
.ends refbuf_standin

* phase-frequency detector: two flip-flops and a 400 ps reset
.subckt pfd_standin vdd vss refd fb up upb dn dnb
.model standin_ff d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p
.model standin_reset d_and rise_delay=400p fall_delay=100p
.model standin_not d_inverter rise_delay=1p fall_delay=1p
.model standin_high d_pullup
ain [refd fb] [refd_d fb_d] standin_adc
ahigh one standin_high
aup one refd_d zero reset up_d upb_d standin_ff
adn one fb_d zero reset dn_d dnb_d standin_ff
azero one zero standin_not
areset [up_d dn_d] reset standin_reset
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] standin_dac
.ends pfd_standin

* sampler: sign from up at the rising edge of dn, window from two 0.4 ns samples
.subckt bbpd_standin vdd vss up dn refd fb sign window
.model standin_ff d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=1p fall_delay=1p
.model standin_late d_buffer rise_delay=0.4n fall_delay=0.4n
.model standin_and d_and rise_delay=100p fall_delay=100p
.model standin_not d_inverter rise_delay=1p fall_delay=1p
.model standin_high d_pullup
ain [up dn refd fb] [up_d dn_d refd_d fb_d] standin_adc
ahigh one standin_high
azero one zero standin_not
asign up_d dn_d zero zero sign_d sign_n standin_ff
arefd_late refd_d refd_late standin_late
afb_late fb_d fb_late standin_late
afirst fb_d refd_late zero zero first_q first_n standin_ff
asecond refd_d fb_late zero zero second_q second_n standin_ff
awindow [first_q second_q] window_d standin_and
aout [sign_d window_d] [sign window] standin_dac
.ends bbpd_standin

* DTC: a 1 V/ns ramp started by each ref_buf edge, compared with
* 0.3 V + 13.33 mV a code, the code held while the ramp runs
.subckt dtc_standin vdd vss en ref_buf code7 code6 code5 code4 code3 code2 code1 code0 ibias refd
.model standin_ff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model standin_high d_pullup
.model standin_not d_inverter rise_delay=1p fall_delay=1p
xload ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u
ain [ref_buf done] [ref_d done_d] standin_adc
ahigh one standin_high
azero one zero standin_not
arun one ref_d zero done_d run_d run_n standin_ff
aout [run_d] [run] standin_dac
bcode code 0 v = 128*(v(code7)>0.6) + 64*(v(code6)>0.6) + 32*(v(code5)>0.6) + 16*(v(code4)>0.6)
+ + 8*(v(code3)>0.6) + 4*(v(code2)>0.6) + 2*(v(code1)>0.6) + (v(code0)>0.6)
bheld 0 held i = 1e-12 * (v(run)<0.6) * (v(code)-v(held)) * 1e11
cheld held 0 1e-12
bramp 0 ramp i = (v(run)>0.6) * 1e-3 - (v(run)<0.6) * v(ramp) * 0.05
cramp ramp 0 1e-12
bdone done 0 v = 1.2 * (v(ramp) > 6)
bout refd 0 v = v(vdd) * (v(run)>0.6) * (v(ramp) > 0.3 + 0.01333*v(held)) * (v(ramp) < 1.8 + 0.01333*v(held))
.ends dtc_standin

* divider: a staircase that steps 1 V at each ckv edge and is cleared when
* it reaches the modulus, which it reads live, so a new modulus sets the
* period already running
.subckt mmd_standin vdd vss ckv rst mod3 mod2 mod1 mod0 fb
.model standin_late d_buffer rise_delay=200p fall_delay=200p
.model standin_wide d_buffer rise_delay=2.5n fall_delay=2.5n
.model standin_short d_buffer rise_delay=300p fall_delay=300p
.model standin_not d_inverter rise_delay=1p fall_delay=1p
.model standin_and d_and rise_delay=1p fall_delay=1p
.model standin_ff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model standin_high d_pullup
.model standin_edge dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
ain [ckv full] [ckv_d full_d] standin_adc
alate ckv_d ckv_late standin_late
anot ckv_late ckv_late_n standin_not
astep [ckv_d ckv_late_n] step_d standin_and
ahigh one standin_high
azero one zero standin_not
aclear one full_d zero clear_reset clear_d clear_n standin_ff
aclear_late clear_d clear_reset standin_short
afb one full_d zero fb_reset fb_d fb_n standin_ff
afb_late fb_d fb_reset standin_wide
aedge [step_d clear_d] [step clear] standin_edge
bmodulus modulus 0 v = 8*(v(mod3)>0.6) + 4*(v(mod2)>0.6) + 2*(v(mod1)>0.6) + (v(mod0)>0.6)
bcount 0 count i = 5e-3*v(step)*(v(rst)<0.6) - (v(clear)+(v(rst)>0.6))*v(count)*0.033
ccount count 0 1e-12
bfull full 0 v = 1.2 * (v(count) > v(modulus) - 0.5)
aout [fb_d] [fb] standin_dac
.ends mmd_standin

* bias: ideal 10 uA sinks and a divider for vmid
.subckt bias_standin vdd vss en ibias_cp ibias_vco ibias_dtc ibias_buf vmid
icp ibias_cp vss 10u
ivco ibias_vco vss 10u
idtc ibias_dtc vss 10u
ibuf ibias_buf vss 10u
bvmid vmid 0 v = 0.475*v(vdd)
.ends bias_standin
