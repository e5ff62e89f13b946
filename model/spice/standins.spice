* Behavioural stand-ins

* The loop was first closed on these, then each block was swapped for its
* transistors one at a time. They keep the blocks' ports, and the bias pins
* are loaded by a diode-connected kit device so that the real bias block
* sees its usual load.

.param standin_fvco=797.3e6
.param standin_vvco=0.6354
.param standin_kvco=254e6
.param standin_icp=50u

* oscillator and divider in the phase domain
* The ring's phase is integrated in cycles from the fitted line through the
* band's measured point, and fb is a phase window rather than a count of
* ckv edges, so that no node toggles at the oscillator's rate. ckv is held
* low, which leaves the output buffer idle.
.subckt vco_mmd_standin vdd vss en vctrl band4 band3 band2 band1 band0 ibias ckv rst mod3 mod2 mod1 mod0 fb
.model standin_ff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model standin_load d_buffer rise_delay=1n fall_delay=1p
.model standin_not d_inverter rise_delay=1p fall_delay=1p
.model standin_high d_pullup
xload ibias ibias vdd vdd sg13_lv_pmos w=2u l=1u
bckv ckv 0 v = 0

* frequency in GHz and phase in cycles, held at zero while the divider is in reset
bfreq freq 0 v = (v(en)>0.6) * (standin_fvco + standin_kvco*(v(vctrl)-standin_vvco)) * 1e-9
bphase 0 phase i = 1e-3*v(freq)*(v(rst)<0.6) - 2e-2*v(phase)*(v(rst)>0.6)
cphase phase 0 1p

* modulus from the logic's bus
bmodulus modulus 0 v = 8*(v(mod3)>0.6) + 4*(v(mod2)>0.6) + 2*(v(mod1)>0.6) + (v(mod0)>0.6)

* Both thresholds settle through 50 ps time constants, and only their rounded
* values are compared with the phase, so a settling error never shifts an fb edge.
bnext 0 next i = 2e-2*(v(load)<0.01)*(nint(v(threshold)) + v(modulus) - v(next))
cnext next 0 1p
bthreshold 0 threshold i = 2e-2*(v(rst)>0.6)*(v(modulus) - v(threshold)) + 2e-2*(v(load)/1.2)*(v(next) - v(threshold))
cthreshold threshold 0 1p

* fb is high for two oscillator cycles from the phase reaching the threshold.
* Both comparisons are blanked while the threshold moves, because its
* rounded value steps through every integer on the way.
bfb fb 0 v = v(vdd) * (v(load)<0.01) * 0.5*(1 + tanh((v(phase) - nint(v(threshold)))/0.02))
+ * 0.5*(1 + tanh((nint(v(threshold)) + 2 - v(phase))/0.02))

* load the next threshold three and a half cycles into the period, where the
* real divider has taken the modulus that the logic set at this fb edge
bread read 0 v = 1.2 * (v(load)<0.01) * 0.5*(1 + tanh((v(phase) - nint(v(threshold)) - 3.5)/0.02))
aread [read] [read_d] standin_adc
ahigh one standin_high
azero one zero standin_not
aload one read_d zero load_end load_d load_n standin_ff
aload_end load_d load_end standin_load
aload_out [load_d] [load] standin_dac
.ends vco_mmd_standin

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

* bias: ideal 10 uA sinks and a divider for vmid
.subckt bias_standin vdd vss en ibias_cp ibias_vco ibias_dtc ibias_buf vmid
icp ibias_cp vss 10u
ivco ibias_vco vss 10u
idtc ibias_dtc vss 10u
ibuf ibias_buf vss 10u
bvmid vmid 0 v = 0.475*v(vdd)
.ends bias_standin
