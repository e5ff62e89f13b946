* Ring and charge pump noise at bias points

.param band=4
.param vctrl=0.635
.param vcp=0.635
.csparam points=@POINTS@

* supplies
vdd vdd 0 {vdd}
vdd_vco vdd_vco 0 {vdd} ac 1

* enables
ven en 0 {vdd}

* control voltage held without noise
* The filter's own noise is added in the budget, so this node gets no source
* resistor here.
vvctrl vctrl 0 {vctrl} ac 1

* band code
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}

* blocks
xbias vdd 0 en ibias_cp ibias_vco ibias_dtc ibias_buf vmid bias
xvco vdd_vco 0 en vctrl band4 band3 band2 band1 band0 ibias_vco ckv vco

* other bias consumers
xmp_dtc ibias_dtc ibias_dtc vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_buf ibias_buf ibias_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xw_vmid vmid 0 cparasitic c=1p

* ckv load: divider first stage, output buffer, wire
xload_div1 load_div1 ckv vdd 0 sg13g2_inv_2
xload_div2 load_div2 ckv vdd 0 sg13g2_inv_2
xload_buf load_buf ckv vdd 0 sg13g2_inv_2
xw ckv 0 cparasitic c=20f

* ring nodes held at one point of the cycle, the first one sensed
* The held levels are set point by point from the control section.
vhold1 hold1 0 0.6
vsense1 hold1 xvco.ring1 0
hsense1 sense1 0 vsense1 1
vhold2 xvco.ring2 0 0.6
vhold3 xvco.ring3 0 0.6

* pump with up and down both on, output held at the control voltage
vguard_en guard_en 0 {vdd}
vup up_in 0 {vdd}
vdn dn_in 0 {vdd}
xbuf_up up up_in vdd 0 sg13g2_buf_1
xinv_up upb up_in vdd 0 sg13g2_inv_1
xbuf_dn dn dn_in vdd 0 sg13g2_buf_1
xinv_dn dnb dn_in vdd 0 sg13g2_inv_1
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xcp vdd 0 en guard_en up upb dn dnb trim4 trim3 trim2 trim1 trim0 ibias_cp cp_vctrl cp_out guard cp
vcp_vctrl cp_vctrl 0 {vcp}
vcp_hold cp_hold 0 {vcp}
vsense_cp cp_hold cp_out 0
hsense_cp sense_cp 0 vsense_cp 1
xw_guard guard 0 cparasitic c=50f

* Use the sparse solver, because KLU breaks .noise
.options sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose level1 values @LEVELS1@
compose level2 values @LEVELS2@
compose level3 values @LEVELS3@

* pump noise with both switches on
echo "vco_noise: pump"
noise v(sense_cp) vdd_vco dec 4 1e4 1e9
setplot noise1
let total = onoise_spectrum^2
wrdata noise_cp.txt total
destroy all

* tuning path noise referred to the control voltage
* ptune carries every source of the path and ntune all but the PMOS mirror's
* own, so the two bound the path's frequency noise from above and below.
echo "vco_noise: tuning path"
noise v(xvco.ptune) vvctrl dec 4 1e4 1e9
setplot noise1
let referred = inoise_spectrum^2
let node = onoise_spectrum^2
wrdata noise_tuning.txt referred node
destroy all
noise v(xvco.ntune) vvctrl dec 4 1e4 1e9
setplot noise1
let referred = inoise_spectrum^2
let node = onoise_spectrum^2
wrdata noise_tuning_ntune.txt referred node
destroy all

* ring node noise at each point of the cycle, with the first stage's own devices apart
let point = 0
while point < points
  alter vhold1 dc = level1[point]
  alter vhold2 dc = level2[point]
  alter vhold3 dc = level3[point]
  noise v(sense1) vdd_vco dec 4 1e4 1e9 1
  setplot noise1
  let pull_up = onoise_n.xvco.xstage1.xmp.nsg13_lv_pmos^2 + onoise_n.xvco.xstage1.xmp_starve.nsg13_lv_pmos^2
  let pull_down = onoise_n.xvco.xstage1.xmn.nsg13_lv_nmos^2 + onoise_n.xvco.xstage1.xmn_starve.nsg13_lv_nmos^2
  let total = onoise_spectrum^2
  wrdata noise_ring_{$&point}.txt pull_up pull_down total
  destroy all
  let point = point + 1
end
echo "noise_points = $&points"
.endc
