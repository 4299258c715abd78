* ctrl_cosim.inc: places the controller sar_ctrl (SystemVerilog, run by Icarus through d_cosim)
* in a deck. Include it at the top level of a deck that has .param vdd (the corner's supply) and
* has built build/rtl/sar_ctrl.vvp (make rtl).
*
* Analog nodes in:  clk rst_n test cmp
* Analog nodes out: rst smp ckc up8..up0 dn8..dn0 dout9..dout0 eoc tout
*
* The bridges stand for the controller's input and output pins only. Each input pin switches at
* vdd/2; each output rises to vdd and falls to 0 with a few ns edges, and drives only the analog
* blocks' own input inverters, never a switch gate. Node lists follow the port order of the
* wrapper sar_ctrl_cosim (each vector MSB first; the outputs are two ports, since the Icarus shim
* takes at most 32 bits a port). Digital nodes inside carry the prefix ctl_.

* Input pins: threshold at vdd/2; 50 ps for the input buffer that the place-and-route flow puts on
* each port.
actl_in [clk rst_n test cmp] [ctl_clk ctl_rst_n ctl_test ctl_cmp] ctl_in_pin
.model ctl_in_pin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* The RTL: 0.4 ns output delay, about a kit flop's clock-to-output at typical.
actl [ctl_clk ctl_rst_n ctl_test ctl_cmp]
+ [ctl_rst ctl_smp ctl_ckc
+  ctl_up8 ctl_up7 ctl_up6 ctl_up5 ctl_up4 ctl_up3 ctl_up2 ctl_up1 ctl_up0
+  ctl_dn8 ctl_dn7 ctl_dn6 ctl_dn5 ctl_dn4 ctl_dn3 ctl_dn2 ctl_dn1 ctl_dn0
+  ctl_eoc ctl_tout
+  ctl_dout9 ctl_dout8 ctl_dout7 ctl_dout6 ctl_dout5 ctl_dout4 ctl_dout3 ctl_dout2 ctl_dout1 ctl_dout0] ctl_rtl
.model ctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=0.4n

* Output pins: 0 to vdd with 2 ns edges, an unknown level at vdd/2.
actl_out
+ [ctl_rst ctl_smp ctl_ckc
+  ctl_up8 ctl_up7 ctl_up6 ctl_up5 ctl_up4 ctl_up3 ctl_up2 ctl_up1 ctl_up0
+  ctl_dn8 ctl_dn7 ctl_dn6 ctl_dn5 ctl_dn4 ctl_dn3 ctl_dn2 ctl_dn1 ctl_dn0
+  ctl_eoc ctl_tout
+  ctl_dout9 ctl_dout8 ctl_dout7 ctl_dout6 ctl_dout5 ctl_dout4 ctl_dout3 ctl_dout2 ctl_dout1 ctl_dout0]
+ [rst smp ckc
+  up8 up7 up6 up5 up4 up3 up2 up1 up0
+  dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  eoc tout
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] ctl_out_pin
.model ctl_out_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
