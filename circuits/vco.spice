* Ring oscillator

.subckt vco vdd vss en vctrl band4 band3 band2 band1 band0 ibias ckv

* enable
xinv_en enb en vdd vss sg13g2_inv_1

* fixed share from the 10 uA bias
xmp_ibias ibias ibias vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmp_fixed fixed_drain ibias vdd vdd sg13_lv_pmos w=14u l=1u ng=7
xmp_fixed_switch ntune enb fixed_drain vdd sg13_lv_pmos w=4u l=0.13u ng=2

* V-to-I from vctrl
xmp_v2i v2i v2i vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8    ; low Vsg keeps the V-to-I out of triode at 0.84 V
xmn_v2i_switch v2i en v2i_drain vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn_v2i v2i_drain vctrl v2i_source vss sg13_lv_nmos w=20u l=1u ng=10    ; weak inversion keeps the gain up at 0.3 V
xr_v2i v2i_source vss vss rppd w=1u l=115u
xmp_v2i_copy ntune v2i vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8

* tuning current mirrors
xmn_tune ntune ntune vss vss sg13_lv_nmos w=3.8u l=0.5u ng=4
xmn_tune_p ptune ntune vss vss sg13_lv_nmos w=3.8u l=0.5u ng=4
xmp_tune ptune ptune vdd vdd sg13_lv_pmos w=7.6u l=0.5u ng=4

* ring
xstage1 vdd vss ptune ntune ring3 ring1 vco_stage
xstage2 vdd vss ptune ntune ring1 ring2 vco_stage
xstage3 vdd vss ptune ntune ring2 ring3 vco_stage

* band banks
xbank1 ring1 vss band4 band3 band2 band1 band0 vco_bank
xbank2 ring2 vss band4 band3 band2 band1 band0 vco_bank
xbank3 ring3 vss band4 band3 band2 band1 band0 vco_bank

* output restore
xrestore restore ring3 vdd vss sg13g2_inv_1
xdriver ckv restore vdd vss sg13g2_inv_4

* matching loads on the other nodes
xdummy1 dummy1 ring1 vdd vss sg13g2_inv_1
xdummy2 dummy2 ring2 vdd vss sg13g2_inv_1

* power-down
xmp_off_v2i v2i en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp_off_tune ptune en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn_off_tune ntune enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_off_ring1 ring1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmn_off_ring2 ring2 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_off_ring3 ring3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends

.subckt vco_stage vdd vss ptune ntune in out
xmp_starve top ptune vdd vdd sg13_lv_pmos w=26u l=0.5u ng=13    ; 3.4x the tuning current
xmp out in top vdd sg13_lv_pmos w=4u l=0.26u ng=2    ; twice minimum length for flicker noise
xmn out in bottom vss sg13_lv_nmos w=2u l=0.26u ng=1
xmn_starve bottom ntune vss vss sg13_lv_nmos w=13u l=0.5u ng=13
.ends

.subckt vco_bank node vss band4 band3 band2 band1 band0
xc0 node plate0 cap_cmim w=1.260u l=1.260u    ; near the 1.14 um minimum side
xs0 plate0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; switch width scales with its capacitor
xc1a node plate1 cap_cmim w=1.260u l=1.260u
xc1b node plate1 cap_cmim w=1.260u l=1.260u
xs1 plate1 band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xc2 node plate2 cap_cmim w=2.572u l=2.572u    ; sides trimmed for the perimeter term
xs2 plate2 band2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xc3 node plate3 cap_cmim w=3.659u l=3.659u
xs3 plate3 band3 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xc4 node plate4 cap_cmim w=5.197u l=5.197u
xs4 plate4 band4 vss vss sg13_lv_nmos w=8u l=0.13u ng=8
.ends
