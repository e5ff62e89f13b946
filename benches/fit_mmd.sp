* Divider delay fit

.param period=@PERIOD@
vsupply vdd 0 {vdd}
vsupply_load vdd_load 0 {vdd}

* ckv from a kit inverter
vclock clock_src 0 pulse(0 {vdd} 1n 60p 60p {period/2-60p} {period})
xdrive ckv clock_src vdd_load 0 sg13g2_inv_2

* reset and modulus 4 through kit buffers
vreset reset_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xreset rst reset_src vdd_load 0 sg13g2_buf_1
vbit2 bit2_src 0 {vdd}
vbit_low bit_low_src 0 0
xbit3 mod3 bit_low_src vdd_load 0 sg13g2_buf_1
xbit2 mod2 bit2_src vdd_load 0 sg13g2_buf_1
xbit1 mod1 bit_low_src vdd_load 0 sg13g2_buf_1
xbit0 mod0 bit_low_src vdd_load 0 sg13g2_buf_1

xdut vdd 0 ckv rst mod3 mod2 mod1 mod0 fb mmd

* fb load: PFD and logic flip-flops, one buffer, wire
xpfd pfd_q pfd_qn fb vdd_load vdd_load vdd_load 0 sg13g2_dfrbp_1
xlogic logic_q logic_qn fb vdd_load vdd_load vdd_load 0 sg13g2_dfrbp_1
xbuffer fb_buffered fb vdd_load 0 sg13g2_buf_1
xw fb 0 cparasitic c=10f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10p @TSTOP@ 0 @TMAX@
wrdata mmd.txt v(ckv) v(fb)
echo "progress: divider run done"
.endc
