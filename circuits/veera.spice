* VEERA top wiring

* Estimated wire loads, one value a net class, from block spacing in a
* 200 um x 300 um floorplan at about 0.1 fF/um on Metal2 and Metal3
.param cw_clock=15f cw_pulse=10f cw_phase=5f cw_control=50f cw_bus=5f cw_ckv=20f

.subckt veera vdd vss ref en guard_en hold vmid_en mmd_rst
+ band4 band3 band2 band1 band0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ mod3 mod2 mod1 mod0
+ trim4 trim3 trim2 trim1 trim0
+ clk_ref fb sign window vctrl clk_out

* bias and reference path
* The bias follows guard_en, not en, so that it stays on in standby and a wake
* need not wait for its 150 ns start-up.
xbias vdd vss guard_en ibias_cp ibias_vco ibias_dtc ibias_buf vmid bias
xrefbuf vdd vss ref clk_ref refbuf
xdtc vdd vss en clk_ref code7 code6 code5 code4 code3 code2 code1 code0 ibias_dtc refd dtc

* phase detection
xpfd vdd vss refd fb up upb dn dnb pfd
xbbpd vdd vss up dn refd fb sign window bbpd

* charge pump and filter
xcp vdd vss en guard_en up upb dn dnb trim4 trim3 trim2 trim1 trim0 ibias_cp vctrl cp_out guard cp
xlf vdd vss cp_out vctrl guard hold vmid_en vmid lf

* oscillator, divider and output
xvco vdd vss en vctrl band4 band3 band2 band1 band0 ibias_vco ckv vco
xmmd vdd vss ckv mmd_rst mod3 mod2 mod1 mod0 fb mmd
xobuf vdd vss en ckv ibias_buf clk_out obuf

* wire loads
xw_clk_ref clk_ref vss cparasitic c={cw_clock}
xw_refd refd vss cparasitic c={cw_pulse}
xw_fb fb vss cparasitic c={cw_pulse}
xw_ckv ckv vss cparasitic c={cw_ckv}
xw_up up vss cparasitic c={cw_phase}
xw_upb upb vss cparasitic c={cw_phase}
xw_dn dn vss cparasitic c={cw_phase}
xw_dnb dnb vss cparasitic c={cw_phase}
xw_cp_out cp_out vss cparasitic c={cw_control}
xw_vctrl vctrl vss cparasitic c={cw_control}
xw_guard guard vss cparasitic c={cw_bus}
xw_sign sign vss cparasitic c={cw_bus}
xw_window window vss cparasitic c={cw_bus}
.ends veera
