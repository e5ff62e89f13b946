* Oscillator tuning bench

.param band=16
.param vctrl=0.57
.csparam band_code={band}

* supplies
vdd vdd 0 {vdd}
vdd_vco vdd_vco 0 {vdd}

* enables through their source impedance
* The bias is enabled from the operating point on, because its own start-up takes
* about 150 ns, and the ring is started at 2 ns from its power-down state.
ven_bias en_bias_source 0 {vdd}
ren_bias en_bias_source en_bias 1k
ven_vco en_vco_source 0 pwl(0 0 2n 0 2.1n {vdd})
ren_vco en_vco_source en_vco 1k

* control voltage from a high-impedance node
vvctrl vctrl_source 0 {vctrl}
rvctrl vctrl_source vctrl 100k
cvctrl vctrl 0 10p

* band code
vband4 band4 0 {vdd*floor(band/16)}
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}

* blocks
xbias vdd 0 en_bias ibias_cp ibias_vco ibias_dtc ibias_buf vmid bias
xvco vdd_vco 0 en_vco vctrl band4 band3 band2 band1 band0 ibias_vco ckv vco

* other bias consumers
xmp_cp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_dtc ibias_dtc ibias_dtc vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_buf ibias_buf ibias_buf vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xw_vmid vmid 0 cparasitic c=1p

* ckv load: divider first stage, output buffer, wire
xload_div1 load_div1 ckv vdd 0 sg13g2_inv_2
xload_div2 load_div2 ckv vdd 0 sg13g2_inv_2
xload_buf load_buf ckv vdd 0 sg13g2_inv_2
xw ckv 0 cparasitic c=20f

* Stop at the last edge that the frequency reads.
.options method=trap autostop
.meas tran last_edge when v(ckv)={vdd/2} rise=21 td=12n
.control
set num_threads=1

* size the run from the expected band frequency
let f_guess = 1.0e9/(1+0.068*band_code)
let tmax = 1/(50*f_guess)
let tstop = 15n+21/(0.6*f_guess)
tran 10p $&tstop 0 $&tmax

* frequency over 20 cycles after settling
let half = v(vdd)[0]/2
let tstart = -1
let tend = -1
meas tran tstart when v(ckv)=$&half rise=1 td=12n
meas tran tend when v(ckv)=$&half rise=21 td=12n
let f_mhz = 0
let p_vco_mw = 0
if tend > 0
  let f_mhz = 20/(tend-tstart)/1e6
  meas tran i_vco avg i(vdd_vco) from=$&tstart to=$&tend
  let p_vco_mw = -i_vco*v(vdd)[0]*1e3
else
  echo "error: ckv made fewer than 21 cycles after settling"
end
echo "f_mhz = $&f_mhz"
echo "p_vco_mw = $&p_vco_mw"
.endc
