* ss_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 0
