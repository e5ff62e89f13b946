* Ring impulse sensitivity bench

.param band=4
.param vctrl=0.635
.param tstop=220n
.param tmax=6p
.csparam stop_time={tstop}
.csparam step_limit={tmax}

* supplies
vdd vdd 0 {vdd}
vdd_vco vdd_vco 0 {vdd}

* enables through their source impedance
* The bias is enabled from the operating point on, and the ring is started at
* 2 ns from its power-down state, as in the tuning bench.
ven_bias en_bias_source 0 {vdd}
ren_bias en_bias_source en_bias 1k
ren_bias_ref en_bias_source en_bias_ref 1k
ven_vco en_vco_source 0 pwl(0 0 2n 0 2.1n {vdd})
ren_vco en_vco_source en_vco 1k
ren_vco_ref en_vco_source en_vco_ref 1k

* control voltage from a high-impedance node
vvctrl vctrl_source 0 {vctrl}
rvctrl vctrl_source vctrl 100k
cvctrl vctrl 0 10p
rvctrl_ref vctrl_source vctrl_ref 100k
cvctrl_ref vctrl_ref 0 10p

* band code
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}

* kicked ring and its bias
xbias vdd 0 en_bias ibias_cp ibias_vco ibias_dtc ibias_buf vmid bias
xvco vdd_vco 0 en_vco vctrl band4 band3 band2 band1 band0 ibias_vco ckv vco
xmp_cp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_dtc ibias_dtc ibias_dtc vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_buf ibias_buf ibias_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xw_vmid vmid 0 cparasitic c=1p
xload_div1 load_div1 ckv vdd 0 sg13g2_inv_2
xload_div2 load_div2 ckv vdd 0 sg13g2_inv_2
xload_buf load_buf ckv vdd 0 sg13g2_inv_2
xw ckv 0 cparasitic c=20f

* unkicked copy with its own bias
* The ring drifts by about 0.3 ps a cycle while its bias settles, so each
* kicked edge is compared with the same edge of an identical copy.
xbias_ref vdd 0 en_bias_ref ibias_cp_ref ibias_vco_ref ibias_dtc_ref ibias_buf_ref vmid_ref bias
xvco_ref vdd_vco 0 en_vco_ref vctrl_ref band4 band3 band2 band1 band0 ibias_vco_ref ckv_ref vco
xmp_cp_ref ibias_cp_ref ibias_cp_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_dtc_ref ibias_dtc_ref ibias_dtc_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_buf_ref ibias_buf_ref ibias_buf_ref vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xw_vmid_ref vmid_ref 0 cparasitic c=1p
xload_div1_ref load_div1_ref ckv_ref vdd 0 sg13g2_inv_2
xload_div2_ref load_div2_ref ckv_ref vdd 0 sg13g2_inv_2
xload_buf_ref load_buf_ref ckv_ref vdd 0 sg13g2_inv_2
xw_ref ckv_ref 0 cparasitic c=20f

* kick the first ring node with small charges
* Each kick is a 10 ps triangle, short against the 1.25 ns period, so that it
* samples one phase.
ikick 0 xvco.ring1 pwl(@KICKS@)

.options method=trap
.control
set num_threads=1
echo "vco_isf: running the kicked transient"
tran 1p $&stop_time 0 $&step_limit
set wr_singlescale
set wr_vecnames
wrdata isf.txt v(xvco.ring1) v(xvco_ref.ring1) v(xvco_ref.ring2) v(xvco_ref.ring3)
meas tran ckv_high max v(ckv) from=20n to=$&stop_time
echo "ckv_high = $&ckv_high"
.endc
