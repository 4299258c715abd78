* The cells of bench sw_settle
* sar_sw, extracted by Magic
.subckt sar_sw A
.ends
