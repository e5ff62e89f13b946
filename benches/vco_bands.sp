* Oscillator band sweep

* The overlap of adjacent bands k (faster) and k+1 (slower) is
* (f(k+1, 0.84 V) - f(k, 0.30 V)) / f(k, 0.30 V) x 100. Every pair in which
* either band reaches into 400 to 800 MHz counts, and the smallest is printed.
.param points=2
.param vctrl_low=0.30
.param vctrl_high=0.84
.csparam vdd_value={vdd}
.csparam count={points}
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
vvctrl vctrl_source 0 {vctrl_high}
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
* These are the input stages of mmd and obuf at their own sizes. The whole
* blocks cost four times as much a point and moved band 0 by 0.003%.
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
.meas tran last_edge when v(ckv)={vdd/2} rise=11
.control
set num_threads=1
option noinit

let half = vdd_value/2
let vctrl_points = vctrl_first + (vctrl_last - vctrl_first)*vector(count)/(count - 1)
let frequency = vector(32*count)*0
let failures = 0

* sweep every band from the fastest, each from high VCTRL down
let band = 0
while band < 32
  alter vband4 dc = vdd_value*floor(band/16)
  alter vband3 dc = vdd_value*(floor(band/8) - 2*floor(band/16))
  alter vband2 dc = vdd_value*(floor(band/4) - 2*floor(band/8))
  alter vband1 dc = vdd_value*(floor(band/2) - 2*floor(band/4))
  alter vband0 dc = vdd_value*(band - 2*floor(band/2))
  let point = count - 1
  while point >= 0
    let vctrl_now = vctrl_points[point]
    alter vvctrl dc = vctrl_now

    * size the run from the faster neighbour, at least 12 cycles
    * A band is at most 8% slower than the band above it, and a lower VCTRL
    * point at most 25% slower than the point above it.
    let f_step = 1.5e9
    let f_floor = 0.6e9
    if band > 0
      let f_step = frequency[32*point + band - 1]
      let f_floor = 0.88*f_step
    end
    if band = 0 & point < count - 1
      let f_step = frequency[32*(point + 1)]
      let f_floor = 0.75*f_step
    end
    let tmax = 1/(50*f_step)
    let tstop = 12/f_floor
    tran $&tmax $&tstop 0 $&tmax

    * frequency over 6 cycles after five of settling
    let tstart = -1
    let tend = -1
    meas tran tstart when v(ckv)=$&half rise=5
    meas tran tend when v(ckv)=$&half rise=11
    let f_point = 0
    if tend > tstart
      let f_point = 6/(tend - tstart)
    else
      let failures = failures + 1
      echo "error: band $&band at $&vctrl_now V made fewer than 11 cycles"
    end
    let frequency[32*point + band] = f_point
    destroy all
    let point = point - 1
  end
  let band = band + 1
end
* report each point
let band = 0
while band < 32
  let point = 0
  while point < count
    let vctrl_now = vctrl_points[point]
    let f_mhz = frequency[32*point + band]/1e6
    echo "band $&band at $&vctrl_now V: $&f_mhz MHz"
    let point = point + 1
  end
  let band = band + 1
end

* smallest overlap across 400 to 800 MHz
let overlap_pct = 1000
let band = 0
while band < 31
  let fast_low = frequency[band]
  let fast_high = frequency[32*(count - 1) + band]
  let slow_low = frequency[band + 1]
  let slow_high = frequency[32*(count - 1) + band + 1]
  if (fast_high >= 400e6 & fast_low <= 800e6) | (slow_high >= 400e6 & slow_low <= 800e6)
    let pair_pct = (slow_high - fast_low)/fast_low*100
    if pair_pct < overlap_pct
      let overlap_pct = pair_pct
    end
  end
  let band = band + 1
end
let f_low_mhz = frequency[31]/1e6
let f_high_mhz = frequency[32*(count - 1)]/1e6
if failures > 0
  echo "error: $&failures points made no frequency"
else
  echo "f_low_mhz = $&f_low_mhz"
  echo "f_high_mhz = $&f_high_mhz"
  echo "overlap_pct = $&overlap_pct"
end

* report the run's own CPU time
shell sh $ROOT/scripts/ngspice_cpu.sh

* Quit here, because batch mode would run last_edge once more with no analysis left and fail.
quit
.endc
