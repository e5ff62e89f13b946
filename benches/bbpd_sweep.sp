* Bang-bang sampler sweep

.param perr_ns = 0.2
.param period = 10n
.param edge = 80p
.param start = 3n
.param preset_ns = {perr_ns >= 0 ? (perr_ns < 0.3 ? -1 : -0.1) : (perr_ns > -0.3 ? 1 : 0.1)}

* Ramp the supply so that the operating point starts from zero and the flip-flops settle quickly.
vdd vdd 0 pwl(0 0 0.5n {vdd})
vss vss 0 0
vhalf half 0 {vdd/2}
vperr phase_error 0 {perr_ns}

* reference and feedback pulses
vrefd refd_source vss pulse(0 {vdd} {start} {edge} {edge} {1.5n-edge} {period})
xrefd_buffer refd refd_source vdd vss sg13g2_buf_2

* Run one cycle of opposite sign first, so that sign must change to pass. Away from the
* window edges the preset also gives the opposite window.
vfb_preset fb_source fb_tail pulse(0 {vdd} {start+preset_ns*1n} {edge} {edge} {2n-edge} {100*period})
vfb fb_tail vss pulse(0 {vdd} {start+period+perr_ns*1n} {edge} {edge} {2n-edge} {period})
xfb_buffer fb fb_source vdd vss sg13g2_buf_2

* blocks
xpfd vdd vss refd fb up upb dn dnb pfd
xbbpd vdd vss up dn refd fb sign window bbpd

* charge pump switch loads
cup up vss 10f
cupb upb vss 10f
cdn dn vss 10f
cdnb dnb vss 10f
xup_load up_next up vdd vss sg13g2_inv_1
xupb_load upb_next upb vdd vss sg13g2_inv_1
xdn_load dn_next dn vdd vss sg13g2_inv_1
xdnb_load dnb_next dnb vdd vss sg13g2_inv_1

* logic loads
csign sign vss 5f
cwindow window vss 5f
xsign_load sign_next sign vdd vss sg13g2_buf_1
xwindow_load window_next window vdd vss sg13g2_buf_1

.options method=trap
.control
set num_threads=1
echo "bbpd_sweep: running the transient"
tran 5p 29n 0 20p
let level = v(half)[0]
let finish = length(v(sign)) - 1
let perr_value = v(phase_error)[0]

* pfd edges in the last cycle
meas tran up_rise when v(up)=v(half) rise=last
meas tran up_fall when v(up)=v(half) fall=last
meas tran dn_rise when v(dn)=v(half) rise=last
meas tran dn_fall when v(dn)=v(half) fall=last
meas tran upb_fall when v(upb)=v(half) fall=last
meas tran upb_rise when v(upb)=v(half) rise=last
meas tran dnb_fall when v(dnb)=v(half) fall=last
meas tran dnb_rise when v(dnb)=v(half) rise=last

* widths and overlap
let up_ns = (up_fall - up_rise)*1e9
let dn_ns = (dn_fall - dn_rise)*1e9
let later_rise = up_rise*(up_rise ge dn_rise) + dn_rise*(up_rise lt dn_rise)
let earlier_fall = up_fall*(up_fall le dn_fall) + dn_fall*(up_fall gt dn_fall)
let overlap_ns = (earlier_fall - later_rise)*1e9

* complement skew
let up_set_skew_ps = (upb_fall - up_rise)*1e12
let up_reset_skew_ps = (upb_rise - up_fall)*1e12
let dn_set_skew_ps = (dnb_fall - dn_rise)*1e12
let dn_reset_skew_ps = (dnb_rise - dn_fall)*1e12

* sign delay after the later edge
* At an exact tie the sign may keep its preset value, so look for a change only where there is one.
meas tran refd_second when v(refd)=v(half) rise=2
meas tran fb_second when v(fb)=v(half) rise=2
let later_edge = refd_second*(refd_second ge fb_second) + fb_second*(refd_second lt fb_second)
meas tran sign_before find v(sign) at=$&later_edge
let sign_bit = v(sign)[finish] gt level
let sign_moved = (sign_before gt level) ne sign_bit
if sign_moved
  meas tran sign_change when v(sign)=v(half) cross=last
  let sign_delay_ns = (sign_change - later_edge)*1e9
else
  echo "bbpd_sweep: sign kept its preset value, so no sign delay"
end

* window sampled 3 ns after the last compared edges, whatever the sign did
meas tran refd_third when v(refd)=v(half) rise=3
meas tran fb_third when v(fb)=v(half) rise=3
let last_edge = refd_third*(refd_third ge fb_third) + fb_third*(refd_third lt fb_third)
let window_at = last_edge + 3n
meas tran window_level find v(window) at=$&window_at
let window_bit = window_level gt level

echo "perr_ns = $&perr_value"
echo "sign = $&sign_bit"
echo "window = $&window_bit"
echo "up_ns = $&up_ns"
echo "dn_ns = $&dn_ns"
echo "overlap_ns = $&overlap_ns"
echo "up_set_skew_ps = $&up_set_skew_ps"
echo "up_reset_skew_ps = $&up_reset_skew_ps"
echo "dn_set_skew_ps = $&dn_set_skew_ps"
echo "dn_reset_skew_ps = $&dn_reset_skew_ps"
if sign_moved
  echo "sign_delay_ns = $&sign_delay_ns"
end

* report the run's own CPU time
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
