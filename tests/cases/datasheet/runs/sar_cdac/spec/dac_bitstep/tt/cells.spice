* The cells of bench dac_bitstep
* sar_cdac, extracted by Magic
.subckt sar_cdac A
.ends
