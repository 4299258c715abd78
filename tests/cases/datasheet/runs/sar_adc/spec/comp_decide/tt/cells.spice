* The cells of bench comp_decide
* sar_comp, extracted by Magic
.subckt sar_comp A
.ends
