# rtl.mk: builds the controller's compiled simulations and runs its logic bench.
# Included by the project's Makefile, or run from the project's root as `make -f rtl/rtl.mk TARGET`.
#
#   make rtl            build/rtl/sar_ctrl.vvp, the d_cosim model that benches/ctrl_cosim.inc loads
#   make logic_bench    builds and runs benches/logic_bench.sv; prints failures and codes_checked
#   make logic_reset    builds and runs benches/logic_reset.sv; prints unknown_outputs
#
# Icarus compiles the kit's own models of the cells that the RTL instantiates (the clock gate
# sg13g2_lgcp_1, the clock inverter sg13g2_inv_1 and the flop sg13g2_dfrbp_1), cut from the kit's
# sg13g2_stdcell.v at build time so that no kit file is copied into the project (the whole file
# would bury the log in Icarus' notes on its timing paths). Each compiled image is written under a
# temporary name and moved into place only when the compiler succeeds, so a failed build leaves no
# image for a later run to pick up.

PDK_ROOT     ?= /opt/pdk
IVERILOG     ?= iverilog
VVP          ?= vvp
RTL_BUILD    := build/rtl
KIT_VERILOG  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_SRC      := rtl/sar_ctrl.sv
RTL_CELLS    := sg13g2_lgcp_1 sg13g2_inv_1 sg13g2_dfrbp_1
RTL_KIT      := $(KIT_VERILOG)/sg13g2_udp.v $(RTL_CELLS:%=$(RTL_BUILD)/%.v)
IVFLAGS      := -g2012 -Wall -I benches

.PHONY: rtl logic_bench logic_reset

rtl: $(RTL_BUILD)/sar_ctrl.vvp

# A kit cell's model, cut from the kit file, with the controller's timescale (1 ns / 100 ps) in place of
# the kit file's 1 ns / 10 ps, which would set the co-simulation's tick (rtl/sar_ctrl_cosim.sv). The
# cells' models have no delay but in their specify blocks, which Icarus ignores without -gspecify.
$(RTL_BUILD)/sg13g2_%.v: $(KIT_VERILOG)/sg13g2_stdcell.v
	@mkdir -p $(RTL_BUILD)
	( echo '`timescale 1ns/100ps'; \
	  awk '/^module sg13g2_$* /,/^endmodule/' $< ) > $@.tmp
	grep -q '^endmodule' $@.tmp
	mv $@.tmp $@

# d_cosim model: the wrapper with one input and one output vector around sar_ctrl.
$(RTL_BUILD)/sar_ctrl.vvp: rtl/sar_ctrl_cosim.sv $(RTL_SRC) $(RTL_KIT)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(IVFLAGS) -s sar_ctrl_cosim -o $@.tmp rtl/sar_ctrl_cosim.sv $(RTL_SRC) $(RTL_KIT)
	mv $@.tmp $@

$(RTL_BUILD)/logic_bench.vvp: benches/logic_bench.sv benches/bench_common.svh $(RTL_SRC) $(RTL_KIT)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(IVFLAGS) -s logic_bench -o $@.tmp benches/logic_bench.sv $(RTL_SRC) $(RTL_KIT)
	mv $@.tmp $@

logic_bench: $(RTL_BUILD)/logic_bench.vvp
	sh benches/logic_bench.sh $(VVP) $<

$(RTL_BUILD)/logic_reset.vvp: benches/logic_reset.sv $(RTL_SRC) $(RTL_KIT)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(IVFLAGS) -s logic_reset -o $@.tmp benches/logic_reset.sv $(RTL_SRC) $(RTL_KIT)
	mv $@.tmp $@

logic_reset: $(RTL_BUILD)/logic_reset.vvp
	sh benches/logic_reset.sh $(VVP) $< $(RTL_BUILD)/logic_reset.log
