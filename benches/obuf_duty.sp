* Output buffer duty bench

.param fout_mhz=800 duty_in=0.5 settle_ns=800
.param period={1e-6/fout_mhz}
.param measured_cycles=8
.param tstop={settle_ns*1n+(measured_cycles+2)*period}
.csparam period={period}
.csparam settle={settle_ns*1n}
.csparam measured_cycles={measured_cycles}
.csparam fout_mhz={fout_mhz}
.csparam duty_in={duty_in}
.csparam half={vdd/2}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vsupply_load vdd_load 0 {vdd}

* ckv from a kit inverter; the source is inverted, so its high time is the ckv low time
vclock clock_src 0 pulse(0 {vdd} 0.2n 60p 60p {(1-duty_in)*period-60p} {period})
xdrive ckv clock_src vdd_load 0 sg13g2_inv_2

* enable through a kit buffer; the bias block sinks 10 uA
ven en_src 0 {vdd}
xen en en_src vdd_load 0 sg13g2_buf_1
ibias ibias 0 10u

xdut vdd 0 en ckv ibias clk_out obuf

* rated load
xload load_out clk_out vdd_load 0 sg13g2_buf_8
xw clk_out 0 cparasitic c=250f

.options method=trap
.tran {period/50} {tstop} 0 {period/50}

.control
set num_threads=1
run

* average duty over the last cycles, edge by edge
let duty_pct = -1
let power_mw = -1
let first_edge = -1
let last_edge = -1
meas tran first_edge when v(clk_out)=$&half rise=1 td=$&settle
let stop_time = first_edge + (measured_cycles - 0.5) * period
if first_edge > 0
  meas tran last_edge when v(clk_out)=$&half rise=1 td=$&stop_time
end
echo "obuf_duty: fout_mhz = $&fout_mhz, input duty = $&duty_in"
if first_edge > 0 & last_edge > first_edge
  let high_sum = 0
  let edge = first_edge
  let k = 0
  while k < measured_cycles
    let fall_at = -1
    let next_rise = -1
    meas tran fall_at when v(clk_out)=$&half fall=1 td=$&edge
    meas tran next_rise when v(clk_out)=$&half rise=1 td=$&fall_at
    if fall_at > edge & next_rise > fall_at
      let high_sum = high_sum + fall_at - edge
      let edge = next_rise
    else
      let high_sum = -1e3
    end
    let k = k + 1
  end
  meas tran supply_current avg i(vsupply) from=$&first_edge to=$&edge
  if high_sum > 0
    let duty_pct = 100 * high_sum / (edge - first_edge)
  end
  let power_mw = -1000 * supply_current * supply
else
  echo "obuf_duty: clk_out edges not found"
end
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
.endc
