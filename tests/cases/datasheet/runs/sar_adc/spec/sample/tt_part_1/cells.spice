* The cells of bench sample
* sar_comp, extracted by Magic
.subckt sar_comp A
.ends
* sar_sw
.subckt sar_sw A
.ends
* sar_cdac, extracted by Magic
.subckt sar_cdac A
.ends
