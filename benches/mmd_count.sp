* Divider count bench

.param fin_mhz=1100 modulus=7
.param period={1e-6/fin_mhz}
.param bit3={floor(modulus/8)}
.param bit2={floor(modulus/4)-2*floor(modulus/8)}
.param bit1={floor(modulus/2)-2*floor(modulus/4)}
.param bit0={modulus-2*floor(modulus/2)}
.param window_edges=8
.param tstop={6n+(window_edges+4)*modulus*period}
.csparam fin_mhz={fin_mhz}
.csparam modulus={modulus}
.csparam window_edges={window_edges}
.csparam half={vdd/2}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vsupply_load vdd_load 0 {vdd}

* ckv from a kit inverter
vclock clock_src 0 pulse(0 {vdd} 1n 60p 60p {period/2-60p} {period})
xdrive ckv clock_src vdd_load 0 sg13g2_inv_2

* reset and modulus bits through kit buffers
vreset reset_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xreset rst reset_src vdd_load 0 sg13g2_buf_1
vbit3 bit3_src 0 {vdd*bit3}
vbit2 bit2_src 0 {vdd*bit2}
vbit1 bit1_src 0 {vdd*bit1}
vbit0 bit0_src 0 {vdd*bit0}
xbit3 mod3 bit3_src vdd_load 0 sg13g2_buf_1
xbit2 mod2 bit2_src vdd_load 0 sg13g2_buf_1
xbit1 mod1 bit1_src vdd_load 0 sg13g2_buf_1
xbit0 mod0 bit0_src vdd_load 0 sg13g2_buf_1

xdut vdd 0 ckv rst mod3 mod2 mod1 mod0 fb mmd

* fb load: PFD and logic flip-flops, one buffer, wire
xpfd pfd_q pfd_qn fb vdd_load vdd_load vdd_load 0 sg13g2_dfrbp_1
xlogic logic_q logic_qn fb vdd_load vdd_load vdd_load 0 sg13g2_dfrbp_1
xbuffer fb_buffered fb vdd_load 0 sg13g2_buf_1
xw fb 0 cparasitic c=10f

.options method=trap
.tran {period/50} {tstop} 0 {period/50}

.control
set num_threads=1
run

* find the counting window on fb
let first = -1
let last = -1
let high = -1
let last_edge = window_edges + 2
meas tran first when v(fb)=$&half rise=2
meas tran last when v(fb)=$&half rise=$&last_edge
meas tran high trig v(fb) val=$&half rise=2 targ v(fb) val=$&half fall=2
echo "mmd_count: fin_mhz = $&fin_mhz, modulus = $&modulus"

* count ckv rising edges inside the window
let ratio = -1
let fb_high_ns = -1
let power_mw = -1
if first > 0 & last > first & high > 0
  let n = length(time)
  let above = v(ckv) gt half
  let rising = (above[1,n-1] - above[0,n-2]) gt 0.5
  let stamp = time[1,n-1]
  let inside = (stamp ge first) & (stamp lt last)
  let edges = mean(rising * inside) * (n - 1)
  let ratio = edges / window_edges
  let fb_high_ns = high * 1e9
  meas tran supply_current avg i(vsupply) from=$&first to=$&last
  let power_mw = -1000 * supply_current * supply
else
  echo "mmd_count: fb edges not found"
end
echo "ratio = $&ratio"
echo "fb_high_ns = $&fb_high_ns"
echo "power_mw = $&power_mw"
.endc
