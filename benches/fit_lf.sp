* Loop filter fit from its transimpedance

vdd vdd 0 {vdd}

* pump current into cp_out, biased at mid-range through a high resistance
iac 0 cp_out dc 0 ac 1
rbias bias cp_out 1g
vbias bias 0 0.57

* filter closed, band-search switch open, guard held at mid-range
xlf vdd 0 cp_out vctrl guard hold vmid_en vmid lf
vhold hold 0 0
vvmid_en vmid_en 0 0
vvmid vmid 0 {0.475*vdd}
rguard guard bias 1g

.options method=trap
.control
set num_threads=1
ac dec 4 10k 100meg
let z = v(vctrl)
let index = 0
while index < length(frequency)
  let f_hz = real(frequency[index])
  let z_re = real(z[index])
  let z_im = imag(z[index])
  echo "lf_point $&f_hz $&z_re $&z_im"
  let index = index + 1
end
.endc
