"""Behavioural and analysis code of the sar_adc IP.

codes:   the conversion analysis behind the convert bench (endpoint fit, aperture fit, errors, gain, offset).
offset:  the offset extractor that turns an (input, decision) stream into the decision's transition.
"""

LSB_V = 2.0 / 1024          # full scale 2.0 V differential, 10 bits
MIDSCALE = 512              # code whose lower edge is the 0 V transition
CODES = 1024
