* Oscillator band drift over temperature

* A band that the search finds at VMID at one temperature serves every target
* nearer to it than to its neighbours at that temperature. band_hold_pct is the
* smallest margin by which that band still reaches its targets between
* VCTRL = 0.30 V and 0.84 V at -40 C and 125 C. Frequencies are averaged over
* four cycles after five cycles of settling.
.param vctrl_low=0.30
.param vctrl_high=0.84
.csparam vdd_value={vdd}
.csparam vctrl_first={vctrl_low}
.csparam vctrl_last={vctrl_high}

* supplies
vdd vdd 0 {vdd}
vdd_vco vdd_vco 0 {vdd}

* enable through its source impedance
ven en_source 0 {vdd}
ren en_source en 1k

* start the ring from a held node
* Every point then starts at full swing with its tuning currents already
* settled. The fastest bands still slow down by about 0.2% over their first
* ten cycles, so the frequency is taken after five.
.ic v(xvco.ring1)=0

* control voltage from a high-impedance node, as the loop filter gives it
vvctrl vctrl_source 0 {vdd*8/19}
rvctrl vctrl_source vctrl 100k
xc_vctrl vctrl 0 cap_cmim w=80u l=80u

* band code, set point by point from the control section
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
xbias vdd 0 en ibias_cp ibias_vco ibias_dtc ibias_buf vmid bias
xvco vdd_vco 0 en vctrl band4 band3 band2 band1 band0 ibias_vco ckv vco

* ckv load: divider input buffer, output buffer skew stage, wire
* These are the input stages of mmd and obuf with their own sizes, because the
* whole blocks would double the cost of every point.
xmn_div_in div_b ckv 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
xmp_div_in div_b ckv vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn_div_clock div div_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xmp_div_clock div div_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xw_div div 0 cparasitic c=15f
xmp_buf_fixed skew_p ibias_buf vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmp_buf_bias ibias_buf ibias_buf vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmp_buf_in skew ckv skew_p vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn_buf_in skew ckv skew_n 0 sg13_lv_nmos w=1u l=0.13u ng=1
xmn_buf_fixed skew_n vdd 0 0 sg13_lv_nmos w=2u l=1u ng=1
xc_skew skew 0 cap_cmim w=2.6u l=2.6u
xw_ckv ckv 0 cparasitic c=20f

* other bias consumers
xmp_cp ibias_cp ibias_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_dtc ibias_dtc ibias_dtc vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xw_vmid vmid 0 cparasitic c=1p

* Skip the plain Newton try at each operating point. With the ring held it fails at every point,
* and gmin stepping finds the point.
.options method=trap noopiter autostop

* Stop each run at the last edge that the frequency reads.
.meas tran last_edge when v(ckv)={vdd/2} rise=9
.control
set num_threads=1
option noinit

let half = vdd_value/2
compose temperatures values -40 25 125
let vmid_at = vector(3)*0
let mid = vector(96)*0
let low = vector(96)*0
let high = vector(96)*0
let failures = 0

* measure every band at VMID down to 360 MHz at each temperature
* Bands above 950 MHz at -40 C are skipped at the later temperatures, since
* only the last of them bounds a band that serves 800 MHz.
let first_band = 0
let corner = 0
while corner < 3
  let temp_now = temperatures[corner]
  option temp=$&temp_now
  alter vvctrl dc = vdd_value*8/19
  op
  let vmid_at[corner] = v(vmid)
  destroy all
  let vmid_now = vmid_at[corner]
  alter vvctrl dc = vmid_now
  let band = first_band
  let f_last = 1.5e9
  while band < 32 & f_last > 360e6
    alter vband4 dc = vdd_value*floor(band/16)
    alter vband3 dc = vdd_value*(floor(band/8) - 2*floor(band/16))
    alter vband2 dc = vdd_value*(floor(band/4) - 2*floor(band/8))
    alter vband1 dc = vdd_value*(floor(band/2) - 2*floor(band/4))
    alter vband0 dc = vdd_value*(band - 2*floor(band/2))

    * size the run from the faster neighbour, at least 10 cycles
    let f_floor = 0.88*f_last
    if band = first_band
      let f_floor = 0.3e9
    end
    if band = first_band & corner > 0
      let f_last = 1.1*mid[band]
      let f_floor = 0.85*mid[band]
    end
    let tmax = 1/(50*f_last)
    let tstop = 10/f_floor
    tran $&tmax $&tstop 0 $&tmax
    let tstart = -1
    let tend = -1
    meas tran tstart when v(ckv)=$&half rise=5
    meas tran tend when v(ckv)=$&half rise=9
    let f_point = 0
    if tend > tstart
      let f_point = 4/(tend - tstart)
      let f_last = f_point
    else
      let failures = failures + 1
      echo "error: band $&band at VMID and $&temp_now C made fewer than 9 cycles"
    end
    let mid[32*corner + band] = f_point
    if corner = 0 & f_point > 950e6
      let first_band = band
    end
    destroy all
    let band = band + 1
  end
  let corner = corner + 1
end

* mark the bands that serve 400 to 800 MHz at any temperature
let serving = vector(32)*0
let target_low = vector(96)*0
let target_high = vector(96)*0
let corner = 0
while corner < 3
  let band = 0
  while band < 32
    let f_band = mid[32*corner + band]
    let bound_high = 800e6
    let bound_low = 400e6
    if band > 0
      let bound_high = (f_band + mid[32*corner + band - 1])/2
    end
    if band < 31
      let bound_low = (f_band + mid[32*corner + band + 1])/2
    end
    if band = 0 | bound_high > 800e6
      let bound_high = 800e6
    end
    if band = 31 | bound_low < 400e6
      let bound_low = 400e6
    end
    if f_band > 0 & bound_low < bound_high
      let serving[band] = 1
      let target_low[32*corner + band] = bound_low
      let target_high[32*corner + band] = bound_high
    end
    let band = band + 1
  end
  let corner = corner + 1
end

* measure the serving bands at both ends of VCTRL at -40 C and 125 C
let corner = 0
while corner < 3
  let temp_now = temperatures[corner]
  option temp=$&temp_now
  let band = 0
  while band < 32
    if serving[band] > 0
      alter vband4 dc = vdd_value*floor(band/16)
      alter vband3 dc = vdd_value*(floor(band/8) - 2*floor(band/16))
      alter vband2 dc = vdd_value*(floor(band/4) - 2*floor(band/8))
      alter vband1 dc = vdd_value*(floor(band/2) - 2*floor(band/4))
      alter vband0 dc = vdd_value*(band - 2*floor(band/2))
      let end_point = 0
      while end_point < 2
        * The fine range lies within +15% and -20% of VMID at every corner, so the run is sized from VMID.
        let f_mid = mid[32*corner + band]
        let f_fast = 1.15*f_mid
        let f_slow = 0.8*f_mid
        if f_mid <= 0
          let f_fast = 0.4e9
          let f_slow = 0.15e9
        end
        if end_point = 0
          alter vvctrl dc = vctrl_last
          let f_slow = f_mid
        else
          alter vvctrl dc = vctrl_first
          let f_fast = f_mid
        end
        if f_mid <= 0
          let f_fast = 0.4e9
          let f_slow = 0.15e9
        end
        let tmax = 1/(50*f_fast)
        let tstop = 10/f_slow
        tran $&tmax $&tstop 0 $&tmax
        let tstart = -1
        let tend = -1
        meas tran tstart when v(ckv)=$&half rise=5
        meas tran tend when v(ckv)=$&half rise=9
        let f_point = 0
        if tend > tstart
          let f_point = 4/(tend - tstart)
        else
          let failures = failures + 1
          echo "error: band $&band at the VCTRL end $&end_point and $&temp_now C made fewer than 9 cycles"
        end
        if end_point = 0
          let high[32*corner + band] = f_point
        else
          let low[32*corner + band] = f_point
        end
        destroy all
        let end_point = end_point + 1
      end
    end
    let band = band + 1
  end
  let corner = corner + 2
end

* report the drift and the fine range that each serving band needs
let band = 0
while band < 32
  if serving[band] > 0
    let cold = mid[band]/1e6
    let room = mid[32 + band]/1e6
    let hot = mid[64 + band]/1e6
    let drift_pct = (hot - cold)/cold*100
    let needed_up = (target_high[band]/mid[64 + band] - 1)*100
    let needed_down = (1 - target_low[64 + band]/mid[band])*100
    let range_up = (high[64 + band]/mid[64 + band] - 1)*100
    let range_down = (1 - low[band]/mid[band])*100
    echo "band $&band: VMID $&cold, $&room, $&hot MHz at -40, 25, 125 C, drift $&drift_pct %"
    if target_high[band] > 0
      echo "band $&band: found at -40 C, needs +$&needed_up % at 125 C and has +$&range_up %"
    end
    if target_low[64 + band] > 0
      echo "band $&band: found at 125 C, needs -$&needed_down % at -40 C and has -$&range_down %"
    end
  end
  let band = band + 1
end

* smallest margin over the bands and the temperature pairs
let band_hold_pct = 1000
let found = 0
while found < 3
  let used = 0
  while used < 3
    let band = 0
    while band < 32
      let t_low = target_low[32*found + band]
      let t_high = target_high[32*found + band]
      if t_high > 0
        let margin_up = (high[32*used + band] - t_high)/t_high*100
        let margin_down = (t_low - low[32*used + band])/t_low*100
        if margin_up < band_hold_pct
          let band_hold_pct = margin_up
        end
        if margin_down < band_hold_pct
          let band_hold_pct = margin_down
        end
      end
      let band = band + 1
    end
    let used = used + 2
  end
  let found = found + 1
end
let drift_max_pct = 0
let band = 0
while band < 32
  if serving[band] > 0
    let drift_pct = abs(mid[64 + band] - mid[band])/mid[band]*100
    if drift_pct > drift_max_pct
      let drift_max_pct = drift_pct
    end
  end
  let band = band + 1
end
let vmid_cold = vmid_at[0]
let vmid_hot = vmid_at[2]
echo "vmid: $&vmid_cold V at -40 C, $&vmid_hot V at 125 C"
if failures > 0
  echo "error: $&failures points made no frequency"
else
  echo "drift_max_pct = $&drift_max_pct"
  echo "band_hold_pct = $&band_hold_pct"
end

* report the run's own CPU time
shell sh $ROOT/scripts/ngspice_cpu.sh

* Quit here, because batch mode would run last_edge once more with no analysis left and fail.
quit
.endc
