* sar_core: the analog core of the sar_adc IP
* sar_comp is the first instance, so that a mismatch sample draws the comparator's devices in the same
* order as a deck that holds sar_comp alone. The leaf cells come from the sign-off netlist.

.subckt sar_core VINP VINN VREF VCM RST SMP CKC
+ UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CMP VDDA VSSA
xcomp TOPP TOPN CKC CMP VDDA VSSA sar_comp
xswp VINP TOPP VCM SMP RST VDDA VSSA sar_sw
xswn VINN TOPN VCM SMP RST VDDA VSSA sar_sw
* P side: HI = UP (bottom plate to VREF raises TOPP), LO = DN (to VSS lowers TOPP).
xdacp TOPP UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF VCM VDDA VSSA sar_cdac
* N side: the same decision moves TOPN the other way.
xdacn TOPN DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 VREF VCM VDDA VSSA sar_cdac
* Estimated wire loads between the blocks (the arrays' own top-plate routing is inside sar_cdac).
cw_topp TOPP VSSA 4f   $ array edge to the comparator's input pair, about 40 um of Metal3 at 0.1 fF/um
cw_topn TOPN VSSA 4f   $ the same route mirrored for the N side
cw_cmp CMP VSSA 3f     $ comparator output to the controller's input flop, about 30 um
cw_ckc CKC VSSA 3f     $ gated clock from the core's edge to the comparator's input inverter
.ends sar_core
