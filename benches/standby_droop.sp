* Standby droop of the loop filter

.param vctrl0=0.64
.param hold_time=1m

* supplies and bias
vdd vdd 0 {vdd}
ven_bias en_bias 0 {vdd}
xbias vdd 0 en_bias ibias_cp ibias_vco ibias_dtc ibias_buf vmid bias
xmp_dtc ibias_dtc ibias_dtc vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_buf ibias_buf ibias_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xw_vmid vmid 0 cparasitic c=1p

* Seed the bias core near its operating point, because without it some mismatch samples found no operating point.
.nodeset v(xbias.nb)=0.53 v(xbias.pb)=0.44 v(xbias.amp_out)=0.62 v(xbias.vr)=0.32
.nodeset v(xbias.mirror_top)=0.40 v(xbias.cascode)=0.58 v(xbias.tail)=1.04

* standby controls from tie cells: pump and oscillator off, guard buffer on, filter held
xtie_en en vdd 0 sg13g2_tielo
xtie_guard guard_en vdd 0 sg13g2_tiehi
xtie_hold hold vdd 0 sg13g2_tiehi
xtie_vmid vmid_en vdd 0 sg13g2_tielo

* phase detector outputs at rest
xtie_up up vdd 0 sg13g2_tielo
xtie_upb upb vdd 0 sg13g2_tiehi
xtie_dn dn vdd 0 sg13g2_tielo
xtie_dnb dnb vdd 0 sg13g2_tiehi

* trim and band held by the logic
xtie_trim4 trim4 vdd 0 sg13g2_tiehi
xtie_trim3 trim3 vdd 0 sg13g2_tielo
xtie_trim2 trim2 vdd 0 sg13g2_tielo
xtie_trim1 trim1 vdd 0 sg13g2_tielo
xtie_trim0 trim0 vdd 0 sg13g2_tielo
xtie_band4 band4 vdd 0 sg13g2_tielo
xtie_band3 band3 vdd 0 sg13g2_tielo
xtie_band2 band2 vdd 0 sg13g2_tiehi
xtie_band1 band1 vdd 0 sg13g2_tielo
xtie_band0 band0 vdd 0 sg13g2_tielo

* pump, filter and the powered-down oscillator on vctrl
xcp vdd 0 en guard_en up upb dn dnb trim4 trim3 trim2 trim1 trim0 ibias_cp vctrl cp_out guard cp
xlf vdd 0 cp_out vctrl guard hold vmid_en vmid lf
xvco vdd 0 en vctrl band4 band3 band2 band1 band0 ibias_vco ckv vco
xw_cp_out cp_out 0 cparasitic c=50f
xw_vctrl vctrl 0 cparasitic c=50f
xw_guard guard 0 cparasitic c=5f
xw_ckv ckv 0 cparasitic c=20f

* filter charged to a locked VCTRL
.ic v(vctrl)={vctrl0} v(xlf.zero)={vctrl0}

.options method=trap
.csparam hold_time={hold_time}
.control
set num_threads=1
echo "standby_droop: holding for $&hold_time s"
* Nothing switches, so a 5 us step is enough.
tran 100n $&hold_time 0 5u

meas tran vctrl_start find v(vctrl) at=0
meas tran vctrl_end find v(vctrl) at=$&hold_time
meas tran guard_end find v(guard) at=$&hold_time
let droop_mv = (vctrl_end - vctrl_start)*1e3
let guard_offset_mv = (guard_end - vctrl_end)*1e3
echo "droop_mv = $&droop_mv"
echo "guard_offset_mv = $&guard_offset_mv"
.endc
