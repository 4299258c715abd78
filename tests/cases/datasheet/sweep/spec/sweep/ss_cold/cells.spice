* The cells of bench sweep
* sar_comp, extracted by Magic
.subckt sar_comp A
.ends
* sar_sw
.subckt sar_sw A
.ends
* sar_cdac, extracted by Magic
.subckt sar_cdac A
.ends
* sg13g2_buf_1
.subckt sg13g2_buf_1 A
.ends
