* Oscillator fit over bands and control voltage

* supplies
vdd vdd 0 {vdd}
vdd_vco vdd_vco 0 {vdd}

* The bias is enabled from the operating point on, and the ring starts at 2 ns.
ven_bias en_bias_source 0 {vdd}
ren_bias en_bias_source en_bias 1k
ven_vco en_vco_source 0 pwl(0 0 2n 0 2.1n {vdd})
ren_vco en_vco_source en_vco 1k

* control voltage from a high-impedance node
vvctrl vctrl_source 0 0.57
rvctrl vctrl_source vctrl 100k
cvctrl vctrl 0 10p

* band code, set by the loop below
vband4 band4_source 0 0
vband3 band3_source 0 0
vband2 band2_source 0 0
vband1 band1_source 0 0
vband0 band0_source 0 0
rband4 band4_source band4 1k
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k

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

* Stop each run at the last edge that the frequency reads.
.options method=trap autostop
.meas tran last_edge when v(ckv)={vdd/2} rise=7 td=4n
.csparam supply={vdd}
.control
set num_threads=1
let half = supply/2
compose points values @POINTS@

* sweep each band bit alone against the control voltage
compose bands values @BANDS@
let band_index = 0
while band_index < length(bands)
  let band = bands[band_index]
  let bit4 = floor(band/16)
  let bit3 = floor(band/8) - 2*floor(band/16)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit0 = band - 2*floor(band/2)
  let level = bit4*supply
  alter vband4 dc = $&level
  let level = bit3*supply
  alter vband3 dc = $&level
  let level = bit2*supply
  alter vband2 dc = $&level
  let level = bit1*supply
  alter vband1 dc = $&level
  let level = bit0*supply
  alter vband0 dc = $&level

  * size the run for six cycles after 5 ns, at 50 steps a cycle
  let f_guess = 1.0e9/(1+0.068*band)
  let tmax = 1/(50*f_guess)
  let tstop = 5n+7/(0.6*f_guess)
  let index = 0
  while index < length(points)
    let volts = points[index]
    alter vvctrl dc = $&volts
    tran 10p $&tstop 0 $&tmax
    let tstart = -1
    let tend = -1
    meas tran tstart when v(ckv)=$&half rise=1 td=4n
    meas tran tend when v(ckv)=$&half rise=7 td=4n
    let f_hz = 0
    if tend > tstart
      let f_hz = 6/(tend-tstart)
    end
    echo "vco_point $&band $&volts $&f_hz"
    destroy tran1
    let index = index + 1
  end
  echo "progress: band $&band done"
  let band_index = band_index + 1
end

* Quit here, because batch mode would run last_edge once more with no analysis left and fail.
quit
.endc
