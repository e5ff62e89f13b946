* Phase detector and sampler fit

vdd vdd 0 {vdd}
vss vss 0 0

* refd and fb pulses through kit buffers, fb moved by a different error each cycle
vrefd refd_source vss pwl(@REFD_PWL@)
xrefd_buffer refd refd_source vdd vss sg13g2_buf_2
vfb fb_source vss pwl(@FB_PWL@)
xfb_buffer fb fb_source vdd vss sg13g2_buf_2

* blocks
xpfd vdd vss refd fb up upb dn dnb pfd
xbbpd vdd vss up dn refd fb sign window bbpd

* charge pump switch loads
cup up vss 10f
cupb upb vss 10f
cdn dn vss 10f
cdnb dnb vss 10f
xup_load up_next up vdd vss sg13g2_inv_1
xupb_load upb_next upb vdd vss sg13g2_inv_1
xdn_load dn_next dn vdd vss sg13g2_inv_1
xdnb_load dnb_next dnb vdd vss sg13g2_inv_1

* logic loads
csign sign vss 5f
cwindow window vss 5f
xsign_load sign_next sign vdd vss sg13g2_buf_1
xwindow_load window_next window vdd vss sg13g2_buf_1

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* 40 ps reads the overlap and the sign's delay about 12 ps longer than 20 ps does,
* which moves the spur by at most 0.05 dB and no other figure.
tran 5p @TSTOP@ 0 40p
wrdata pfd.txt v(refd) v(fb) v(up) v(dn) v(sign) v(window)
echo "progress: phase detector run done"
.endc
