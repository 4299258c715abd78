* The cells of bench comp_delay
* sar_comp, extracted by Magic
.subckt sar_comp A
.ends
