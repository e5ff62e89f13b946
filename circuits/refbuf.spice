* Reference buffer

.subckt refbuf vdd vss ref ref_buf
* square up the reference
xin0 ref_n ref vdd vss sg13g2_inv_1
xin1 ref_p ref_n vdd vss sg13g2_inv_2

* delay line, about 1.5 ns
xd0 d0 ref_p vdd vss sg13g2_dlygate4sd3_1
xd1 d1 d0 vdd vss sg13g2_dlygate4sd3_1
xd2 d2 d1 vdd vss sg13g2_dlygate4sd3_1
xd3 d3 d2 vdd vss sg13g2_dlygate4sd3_1
xd4 d4 d3 vdd vss sg13g2_dlygate4sd1_1
xd5 late_n d4 vdd vss sg13g2_inv_1

* pulse gate and output drive
xg0 pulse_n ref_p late_n vdd vss sg13g2_nand2_1
xg1 ref_buf pulse_n vdd vss sg13g2_inv_4    ; drives the DTC, the logic and the wire
.ends
