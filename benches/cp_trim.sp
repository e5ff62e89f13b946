* Charge pump trim testbench

.param trim=16
* search=1 bisects the trim for the smallest mismatch at vout
.param search=0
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
.csparam trim_start={trim}
.csparam search_on={search}
.control
set num_threads=1

* Bisect the trim inside one process, since each start costs more than the
* two operating points. The mismatch rises with the trim code. Every vector
* lives in the constants plot, where the first lines make it, because each op
* makes a plot of its own.
let low = 0
let high = 31
let low_known = 0
let high_known = 0
let low_mismatch = 0
let high_mismatch = 0
let stage = 0
let next = trim_start
let level4 = 0
let level3 = 0
let level2 = 0
let level1 = 0
let level0 = 0
let i_up = 0
let i_dn = 0
let mismatch = 0
let trim_found = 0
let mismatch_found = 0
if search_on > 0
  let next = floor((low + high)/2)
end
while stage >= 0

  * set the trim word
  let const.level4 = (floor(next/16) - 2*floor(next/32))*supply
  let const.level3 = (floor(next/8) - 2*floor(next/16))*supply
  let const.level2 = (floor(next/4) - 2*floor(next/8))*supply
  let const.level1 = (floor(next/2) - 2*floor(next/4))*supply
  let const.level0 = (next - 2*floor(next/2))*supply
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0

  * measure up only
  alter vup dc = $&supply
  alter vdn dc = 0
  op
  let const.i_up = i(vout)*1e6

  * measure down only
  alter vup dc = 0
  alter vdn dc = $&supply
  op
  let const.i_dn = -i(vout)*1e6
  let const.mismatch = (i_dn - i_up)/i_up*100
  echo "cp_trim_point $&next $&i_up $&i_dn $&mismatch"

  * single trim: report it and stop
  if search_on = 0
    echo "i_up_ua = $&i_up"
    echo "i_dn_ua = $&i_dn"
    echo "mismatch_pct = $&mismatch"
    let const.stage = -1
  end

  * bisection, then the two ends it left, then the nearer of them
  if search_on > 0
    if stage = 0
      if mismatch < 0
        let const.low = next
        let const.low_known = 1
        let const.low_mismatch = mismatch
      else
        let const.high = next
        let const.high_known = 1
        let const.high_mismatch = mismatch
      end
    end
    if stage = 1
      let const.low_known = 1
      let const.low_mismatch = mismatch
    end
    if stage = 2
      let const.high_known = 1
      let const.high_mismatch = mismatch
    end
    if high - low > 1
      let const.next = floor((low + high)/2)
    else
      let const.stage = 1
      let const.next = low
      if low_known > 0
        let const.stage = 2
        let const.next = high
        if high_known > 0
          let const.stage = -1
        end
      end
    end
  end
end

if search_on > 0
  let const.trim_found = high
  let const.mismatch_found = high_mismatch
  if abs(low_mismatch) <= abs(high_mismatch)
    let const.trim_found = low
    let const.mismatch_found = low_mismatch
  end
  echo "trim = $&trim_found"
  echo "mismatch_pct = $&mismatch_found"
end
.endc
.end
