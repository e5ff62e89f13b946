* Bias generator

.subckt bias vdd vss en ibias_cp ibias_vco ibias_dtc ibias_buf vmid

* enable
xinv_en enb en vdd vss sg13g2_inv_1

* beta-multiplier core
xmp_core1 nb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmp_core2 pb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmn_core1 nb nb vss vss sg13_lv_nmos w=1u l=2u ng=1
xmn_core2 pb nb core_source vss sg13_lv_nmos w=4u l=2u ng=4    ; K = 4
xr_core core_source vss vss rppd w=1u l=70u

* start-up kick
xmp_sense sense enb vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1      ; sub-uA pull-up
xmn_sense sense nb vss vss sg13_lv_nmos w=0.3u l=2u ng=1
xmn_kick pb sense nb vss sg13_lv_nmos w=1u l=0.13u ng=1    ; short, so the core starts within 30 ns
xmn_sense_off sense enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* divider for the reference and vmid
* The reference sits at 5/19 of VDD and vmid at 8/19, so both scale with the supply.
xr_string1 vdd tap18 vss rppd w=1u l=7.5u
xr_string2 tap18 tap17 vss rppd w=1u l=7.5u
xr_string3 tap17 tap16 vss rppd w=1u l=7.5u
xr_string4 tap16 tap15 vss rppd w=1u l=7.5u
xr_string5 tap15 tap14 vss rppd w=1u l=7.5u
xr_string6 tap14 tap13 vss rppd w=1u l=7.5u
xr_string7 tap13 tap12 vss rppd w=1u l=7.5u
xr_string8 tap12 tap11 vss rppd w=1u l=7.5u
xr_string9 tap11 tap10 vss rppd w=1u l=7.5u
xr_string10 tap10 tap9 vss rppd w=1u l=7.5u
xr_string11 tap9 vmid vss rppd w=1u l=7.5u
xr_string12 vmid tap7 vss rppd w=1u l=7.5u
xr_string13 tap7 tap6 vss rppd w=1u l=7.5u
xr_string14 tap6 vref vss rppd w=1u l=7.5u
xr_string15 vref tap4 vss rppd w=1u l=7.5u
xr_string16 tap4 tap3 vss rppd w=1u l=7.5u
xr_string17 tap3 tap2 vss rppd w=1u l=7.5u
xr_string18 tap2 tap1 vss rppd w=1u l=7.5u
xr_string19 tap1 string_foot vss rppd w=1u l=7.5u
xmn_string string_foot en vss vss sg13_lv_nmos w=10u l=0.13u ng=4    ; 1 mV drop at 30 uA

* error amplifier
xmp_tail tail pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4
xmp_plus amp_mirror vr tail vdd sg13_lv_pmos w=4u l=2u ng=2
xmp_minus amp_out vref tail vdd sg13_lv_pmos w=4u l=2u ng=2
xmn_load1 amp_mirror amp_mirror vss vss sg13_lv_nmos w=2u l=4u ng=1
xmn_load2 amp_out amp_mirror vss vss sg13_lv_nmos w=2u l=4u ng=1
xc_miller amp_out vr cap_cmim w=26u l=26u    ; 1 pF keeps the loop below the load mirror pole

* k*VDD across R
xmp_pass vr amp_out vdd vdd sg13_lv_pmos w=8u l=2u ng=4
xr_set vr vss vss rppd w=1u l=125u    ; same width as the loop filter resistor
xmp_copy mirror_top amp_out vdd vdd sg13_lv_pmos w=8u l=2u ng=4
xmp_cascode_bias cascode amp_out vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* wide-swing cascode sinks
xmn_cascode_bias cascode cascode vss vss sg13_lv_nmos w=1u l=2u ng=1    ; high Vgs sets the cascode gate
xmc_mirror mirror_top cascode nmirror vss sg13_lv_nmos w=4u l=0.5u ng=2
xmn_mirror nmirror mirror_top vss vss sg13_lv_nmos w=4u l=2u ng=2
xmn_cp cp_foot mirror_top vss vss sg13_lv_nmos w=4u l=2u ng=2
xmc_cp ibias_cp cascode cp_foot vss sg13_lv_nmos w=4u l=0.5u ng=2
xmn_vco vco_foot mirror_top vss vss sg13_lv_nmos w=4u l=2u ng=2
xmc_vco ibias_vco cascode vco_foot vss sg13_lv_nmos w=4u l=0.5u ng=2
xmn_dtc dtc_foot mirror_top vss vss sg13_lv_nmos w=4u l=2u ng=2
xmc_dtc ibias_dtc cascode dtc_foot vss sg13_lv_nmos w=4u l=0.5u ng=2
xmn_buf buf_foot mirror_top vss vss sg13_lv_nmos w=4u l=2u ng=2
xmc_buf ibias_buf cascode buf_foot vss sg13_lv_nmos w=4u l=0.5u ng=2

* power-down clamps
xmp_off_core pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn_off_core nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_off_amp amp_out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn_off_mirror mirror_top enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn_off_cascode cascode enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
