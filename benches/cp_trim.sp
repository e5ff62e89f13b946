* Charge pump trim testbench

.param trim=16
.param vout=0.57
.param trim4={floor(trim/16)-2*floor(trim/32)}
.param trim3={floor(trim/8)-2*floor(trim/16)}
.param trim2={floor(trim/4)-2*floor(trim/8)}
.param trim1={floor(trim/2)-2*floor(trim/4)}
.param trim0={floor(trim)-2*floor(trim/2)}

vdd vdd 0 {vdd}

* bias sink of k*VDD/R on a filter-matched rppd
vbias_ref bias_ref 0 {0.075*vdd}
xr_bias bias_ref bias_sense 0 rppd w=1u l=34.8u
vbias_sense bias_sense 0 0
fbias ibias 0 vbias_sense 1

* enables and trim word through kit buffers
ven en_in 0 {vdd}
vguard_en guard_en_in 0 {vdd}
vtrim4 trim4_in 0 {vdd*trim4}
vtrim3 trim3_in 0 {vdd*trim3}
vtrim2 trim2_in 0 {vdd*trim2}
vtrim1 trim1_in 0 {vdd*trim1}
vtrim0 trim0_in 0 {vdd*trim0}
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

* pump into the filter with its output held at vout
xcp vdd 0 en guard_en up upb dn dnb trim4 trim3 trim2 trim1 trim0 ibias vctrl out guard cp
xlf vdd 0 out vctrl guard hold vmid_en vmid lf
vhold hold 0 0
vvmid_en vmid_en 0 0
vvmid vmid 0 {0.475*vdd}
vout out 0 {vout}

.options method=trap
.csparam supply={vdd}
.control
set num_threads=1

* measure up only
alter vup dc = $&supply
alter vdn dc = 0
op
let i_up = i(vout)*1e6
set i_up_value = $&i_up
echo "progress: up only done"

* measure down only
alter vup dc = 0
alter vdn dc = $&supply
op
let i_dn = -i(vout)*1e6
set i_dn_value = $&i_dn
echo "progress: down only done"

let mismatch = (i_dn - $i_up_value)/$i_up_value*100
echo "i_up_ua = $i_up_value"
echo "i_dn_ua = $i_dn_value"
echo "mismatch_pct = $&mismatch"
.endc
.end
