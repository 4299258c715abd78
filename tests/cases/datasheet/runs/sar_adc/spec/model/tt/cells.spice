* The cells of bench model
* sar_comp, extracted by Magic
.subckt sar_comp A
.ends
* sar_sw
.subckt sar_sw A
.ends
