# ----------------------------------------------------------------------------
# logic.mk   SAR logic build for Icarus and the d_cosim model
# ----------------------------------------------------------------------------

IVERILOG    ?= iverilog
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC_CELLS := $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v
LOGIC_RTL   := rtl/sar_logic.sv rtl/sar_logic_shell.sv
LOGIC_VVP   := $(abspath build/sar_logic.vvp)

.PHONY: logic

logic: build/sar_logic.vvp build/sar_logic_cosim.sp

build/sar_logic.vvp: $(LOGIC_RTL)
	@mkdir -p build
	$(IVERILOG) -g2012 -s sar_logic_shell -o $@ $(LOGIC_RTL) $(LOGIC_CELLS)

# ngspice lowercases sim_args and expands no variables in it, so the model
# line carries the absolute path, which must then be lowercase.
# The output delay is the clock-to-Q time of sg13g2_dfrbp_1 at typical.
build/sar_logic_cosim.sp: build/sar_logic.vvp mk/logic.mk
	@if echo '$(LOGIC_VVP)' | grep -q '[A-Z]'; then \
	  echo "logic.mk: $(LOGIC_VVP) has capitals, which ngspice would lowercase" >&2; exit 1; fi
	@printf '%s\n' \
	  '* ----------------------------------------------------------------------------' \
	  '* sar_logic_cosim.sp   d_cosim model line, written by mk/logic.mk' \
	  '* ----------------------------------------------------------------------------' \
	  '.model sar_logic_cosim d_cosim simulation="ivlng" delay=0.2n' \
	  '+ sim_args=["$(LOGIC_VVP)"]' > $@
