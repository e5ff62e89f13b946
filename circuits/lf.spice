* Loop filter

.subckt lf vdd vss cp_out vctrl guard hold vmid_en vmid

* hold inverter
xinv_hold holdb hold vdd vss sg13g2_inv_1

* isolation switch, pump side
xs_outer_n cp_out holdb guard vss sg13_lv_nmos w=16u l=0.13u ng=8
xs_outer_p cp_out hold guard vdd sg13_lv_pmos w=32u l=0.13u ng=16

* isolation switch, capacitor side
xs_inner_n guard holdb vctrl vss sg13_lv_nmos w=16u l=0.2u ng=8
xs_inner_p guard hold vctrl guard sg13_lv_pmos w=32u l=0.2u ng=16   ; n-well on guard, so its junction to vctrl sees no voltage in hold

* band search force
xs_vmid vmid vmid_en vctrl vss sg13_lv_nmos w=2u l=0.5u ng=1          ; nmos only, a pmos junction here would leak into the capacitors at 125 C

* zero resistor and capacitors
xr_zero vctrl zero vss rppd w=1u l=34.8u                  ; 9 kOhm, width matched to the bias resistor
xc1_0 zero vss cap_cmim w=63.2u l=63.2u                   ; six 6 pF plates for 36 pF
xc1_1 zero vss cap_cmim w=63.2u l=63.2u
xc1_2 zero vss cap_cmim w=63.2u l=63.2u
xc1_3 zero vss cap_cmim w=63.2u l=63.2u
xc1_4 zero vss cap_cmim w=63.2u l=63.2u
xc1_5 zero vss cap_cmim w=63.2u l=63.2u
xc2 vctrl vss cap_cmim w=39.95u l=39.95u                  ; 2.4 pF
.ends
