"""Behavioural and analysis code of the sar_adc IP.

codes:   the conversion analysis behind the convert bench (endpoint fit, aperture fit, errors, gain, offset).
offset:  the offset extractor that turns an (input, decision) stream into the decision's transition.
netlist: SPICE netlists read and flattened, hierarchical or extracted.
balance: the capacitance of the comparator's two branch nodes in the netlist simulated.
delay:   the delay gain of the comparator's VCDC, fitted to what the comp_delay bench prints.
datasheet: doc/datasheet.md and its plots, written from the last sign-off runs.
"""

LSB_V = 2.0 / 1024          # full scale 2.0 V differential, 10 bits
MIDSCALE = 512              # code whose lower edge is the 0 V transition
CODES = 1024

COMPARATOR = "sar_comp"
BRANCH_NETS = ("x1.xp", "x1.xn")    # the VCDC's branch nodes inside sar_comp, as schematic paths
INPUT_PORTS = ("inp", "inn")        # sar_comp's inputs, in the order of BRANCH_NETS
