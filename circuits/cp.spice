* Charge pump

.subckt cp vdd vss en guard_en up upb dn dnb trim4 trim3 trim2 trim1 trim0 ibias vctrl out guard

* enable inverters
xinv_en enb en vdd vss sg13g2_inv_1
xinv_guard guard_enb guard_en vdd vss sg13g2_inv_1

* bias diode
xm_diode ibias ibias vdd vdd sg13_lv_pmos w=50u l=2u ng=25        ; 25 unit fingers of 400 nA

* core mirror line
xm_core_pass_n ibias en pgate vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_core_pass_p ibias enb pgate vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_core_park pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc_core pgate vdd cap_cmim w=36.5u l=36.5u                         ; 2 pF holds the line against switch kicks

* up source and steering
xm_up up_source pgate vdd vdd sg13_lv_pmos w=250u l=2u ng=125     ; 125 unit fingers for 5x
xs_up_out out upb up_source vdd sg13_lv_pmos w=2.5u l=0.13u ng=5     ; small, its channel charge lands on out
xs_up_dummy dummy up up_source vdd sg13_lv_pmos w=2.5u l=0.13u ng=5

* trim bit inverters
xinv_trim4 trim4b trim4 vdd vss sg13g2_inv_1
xinv_trim3 trim3b trim3 vdd vss sg13g2_inv_1
xinv_trim2 trim2b trim2 vdd vss sg13g2_inv_1
xinv_trim1 trim1b trim1 vdd vss sg13g2_inv_1
xinv_trim0 trim0b trim0 vdd vss sg13g2_inv_1

* replica up source with trim
xm_fixed replica_top pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=24   ; 24 unit fingers, 0.96 of up/5
xm_trim4 trim_source4 pgate vdd vdd sg13_lv_pmos w=2u l=2u ng=1    ; one unit finger, 4%
xm_trim3 trim_source3 pgate vdd vdd sg13_lv_pmos w=2u l=4u ng=1    ; two units in series, 2%
xm_trim2 trim_source2 pgate vdd vdd sg13_lv_pmos w=2u l=8u ng=1
xm_trim1 trim_source1 pgate vdd vdd sg13_lv_pmos w=2u l=16u ng=1
xm_trim0 trim_source0 pgate vdd vdd sg13_lv_pmos w=2u l=32u ng=1   ; sixteen units in series, 0.25%
xs_trim4 replica_top trim4b trim_source4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs_trim3 replica_top trim3b trim_source3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs_trim2 replica_top trim2b trim_source2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs_trim1 replica_top trim1b trim_source1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xs_trim0 replica_top trim0b trim_source0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* replica branch at one fifth
xs_replica_up replica vss replica_top vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; one finger of the up switch
xs_replica_dn replica vdd replica_bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; one finger of the down switch
xm_replica_dn replica_bottom ngate vss vss sg13_lv_nmos w=4u l=2u ng=4
xc_replica replica vss cap_cmim w=18.2u l=18.2u                    ; 0.5 pF only, the down current supplies this node's slew

* replica loop bias
xm_ngate_source ngate pgate vdd vdd sg13_lv_pmos w=50u l=2u ng=25   ; 10 uA keeps the ngate pole far above the loop
xm_ngate_diode ngate ngate vss vss sg13_lv_nmos w=4u l=2u ng=4     ; same as the replica, sets the loop gain
xm_npark ngate enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_ncore_source ncore pgate vdd vdd sg13_lv_pmos w=10u l=2u ng=5
xm_ncore_diode ncore ncore vss vss sg13_lv_nmos w=2u l=2u ng=2

* replica amplifier, nmos input half
xm_amp_ntail amp_ntail ncore vss vss sg13_lv_nmos w=2u l=2u ng=2
xm_amp_n_plus amp_n_plus replica amp_ntail vss sg13_lv_nmos w=4u l=1u ng=1
xm_amp_n_minus amp_n_minus out amp_ntail vss sg13_lv_nmos w=4u l=1u ng=1
xm_amp_n_plus_load amp_n_plus amp_n_plus vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm_amp_n_minus_load amp_n_minus amp_n_minus vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm_amp_n_plus_copy ngate amp_n_plus vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm_amp_n_minus_copy amp_n_fold amp_n_minus vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm_amp_n_fold amp_n_fold amp_n_fold vss vss sg13_lv_nmos w=1u l=1u ng=1
xm_amp_n_fold_copy ngate amp_n_fold vss vss sg13_lv_nmos w=1u l=1u ng=1

* replica amplifier, pmos input half
xm_amp_ptail amp_ptail pgate vdd vdd sg13_lv_pmos w=10u l=2u ng=5
xm_amp_p_plus amp_p_plus replica amp_ptail vdd sg13_lv_pmos w=8u l=1u ng=1
xm_amp_p_minus amp_p_minus out amp_ptail vdd sg13_lv_pmos w=8u l=1u ng=1
xm_amp_p_plus_load amp_p_plus amp_p_plus vss vss sg13_lv_nmos w=1u l=1u ng=1
xm_amp_p_minus_load amp_p_minus amp_p_minus vss vss sg13_lv_nmos w=1u l=1u ng=1
xm_amp_p_plus_copy ngate amp_p_plus vss vss sg13_lv_nmos w=1u l=1u ng=1
xm_amp_p_minus_copy amp_p_fold amp_p_minus vss vss sg13_lv_nmos w=1u l=1u ng=1
xm_amp_p_fold amp_p_fold amp_p_fold vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm_amp_p_fold_copy ngate amp_p_fold vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* down source and steering
xm_dn dn_source ngate vss vss sg13_lv_nmos w=20u l=2u ng=20      ; 5x the replica
xs_dn_out out dn dn_source vss sg13_lv_nmos w=2.5u l=0.13u ng=5
xs_dn_dummy dummy dnb dn_source vss sg13_lv_nmos w=2.5u l=0.13u ng=5
xc_dummy dummy vss cap_cmim w=36.5u l=36.5u                         ; 2 pF absorbs the unpaired pulse current

* buffer bias
xm_buffer_pass_n ibias guard_en pbuffer vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_buffer_pass_p ibias guard_enb pbuffer vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_buffer_park pbuffer guard_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm_nbias_source nbuffer pbuffer vdd vdd sg13_lv_pmos w=10u l=2u ng=5
xm_nbias_diode nbuffer nbuffer vss vss sg13_lv_nmos w=2u l=2u ng=2
xm_nbias_park nbuffer guard_enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* buffer input select
* The pmos switches sit in an n-well on guard, which follows vctrl, because with the well on VDD
* their junctions fed about 0.2 nA into vctrl in standby at 125 C.
xm_sense_out_n out en sense vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_sense_out_p out enb sense guard sg13_lv_pmos w=1u l=0.13u ng=1
xm_sense_hold_n vctrl enb sense vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_sense_hold_p vctrl en sense guard sg13_lv_pmos w=1u l=0.13u ng=1

* buffer, nmos input half
xm_ntail ntail nbuffer vss vss sg13_lv_nmos w=4u l=2u ng=4
xm_n_sense n_diode sense ntail vss sg13_lv_nmos w=4u l=1u ng=1
xm_n_follow drive drive ntail vss sg13_lv_nmos w=4u l=1u ng=1
xm_n_load n_diode n_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xm_n_mirror drive n_diode vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* buffer, pmos input half
xm_ptail ptail pbuffer vdd vdd sg13_lv_pmos w=20u l=2u ng=10
xm_p_sense p_diode sense ptail vdd sg13_lv_pmos w=8u l=1u ng=1
xm_p_follow drive drive ptail vdd sg13_lv_pmos w=8u l=1u ng=1
xm_p_load p_diode p_diode vss vss sg13_lv_nmos w=1u l=1u ng=1
xm_p_mirror drive p_diode vss vss sg13_lv_nmos w=1u l=1u ng=1
xc_drive drive vss cap_cmim w=18.2u l=18.2u

* buffer output select
xm_drive_dummy_n drive en dummy vss sg13_lv_nmos w=4u l=0.13u ng=1
xm_drive_dummy_p drive enb dummy vdd sg13_lv_pmos w=4u l=0.13u ng=1
xm_drive_guard_n drive enb guard vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_drive_guard_p drive en guard vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
