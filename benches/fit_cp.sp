* Charge pump fit over the trim code

vdd vdd 0 {vdd}

* bias sink of k*VDD/R on a filter-matched rppd
vbias_ref bias_ref 0 {0.075*vdd}
xr_bias bias_ref bias_sense 0 rppd w=1u l=34.8u
vbias_sense bias_sense 0 0
fbias ibias 0 vbias_sense 1

* enables and trim word through kit buffers
ven en_in 0 {vdd}
vguard_en guard_en_in 0 {vdd}
vtrim4 trim4_in 0 0
vtrim3 trim3_in 0 0
vtrim2 trim2_in 0 0
vtrim1 trim1_in 0 0
vtrim0 trim0_in 0 0
xbuf_en en en_in vdd 0 sg13g2_buf_1
xbuf_guard_en guard_en guard_en_in vdd 0 sg13g2_buf_1
xbuf_trim4 trim4 trim4_in vdd 0 sg13g2_buf_1
xbuf_trim3 trim3 trim3_in vdd 0 sg13g2_buf_1
xbuf_trim2 trim2 trim2_in vdd 0 sg13g2_buf_1
xbuf_trim1 trim1 trim1_in vdd 0 sg13g2_buf_1
xbuf_trim0 trim0 trim0_in vdd 0 sg13g2_buf_1

* up and down pairs through kit gates
vup up_in 0 0
vdn dn_in 0 0
xbuf_up up up_in vdd 0 sg13g2_buf_1
xinv_up upb up_in vdd 0 sg13g2_inv_1
xbuf_dn dn dn_in vdd 0 sg13g2_buf_1
xinv_dn dnb dn_in vdd 0 sg13g2_inv_1

* pump into the filter with its output held at the control voltage
xcp vdd 0 en guard_en up upb dn dnb trim4 trim3 trim2 trim1 trim0 ibias vctrl out guard cp
xlf vdd 0 out vctrl guard hold vmid_en vmid lf
vhold hold 0 0
vvmid_en vmid_en 0 0
vvmid vmid 0 {0.475*vdd}
vout out 0 @VOUT@

.options method=trap
.csparam supply={vdd}
.control
set num_threads=1

* up current at mid trim
alter vtrim4 dc = $&supply
alter vup dc = $&supply
op
let i_up = i(vout)
echo "cp_up_a = $&i_up"
destroy op1
alter vup dc = 0
alter vdn dc = $&supply

* down current at every trim code
let setting = 0
while setting < 32
  let level = supply*floor(setting/16)
  alter vtrim4 dc = $&level
  let level = supply*(floor(setting/8) - 2*floor(setting/16))
  alter vtrim3 dc = $&level
  let level = supply*(floor(setting/4) - 2*floor(setting/8))
  alter vtrim2 dc = $&level
  let level = supply*(floor(setting/2) - 2*floor(setting/4))
  alter vtrim1 dc = $&level
  let level = supply*(setting - 2*floor(setting/2))
  alter vtrim0 dc = $&level
  op
  let i_dn = -i(vout)
  echo "cp_down $&setting $&i_dn"
  destroy op1
  let setting = setting + 1
end
echo "progress: trim sweep done"
.endc
