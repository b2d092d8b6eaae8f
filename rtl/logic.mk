# Included from the top Makefile. Keep whatever default goal the includer has,
# because the first rule here would otherwise become it.
LOGIC_DEFAULT_GOAL := $(.DEFAULT_GOAL)

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PDK_ROOT ?= /opt/pdk

LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/pixel_logic.sv
LOGIC_COSIM_RTL := $(LOGIC_RTL) rtl/pixel_cosim.sv
LOGIC_TESTS := tb_arming tb_powerdown tb_readout tb_reset
LOGIC_RANDOM := tb_random
LOGIC_BENCHES := $(LOGIC_TESTS:%=$(LOGIC_BUILD)/%.vvp) $(LOGIC_BUILD)/$(LOGIC_RANDOM).vvp
LOGIC_RUN := VVP="$(VVP)" sh tests/logic/run_benches.sh
LOGIC_COSIM_RUN := $(LOGIC_BUILD)/cosim_smoke

.PHONY: logic logic-bench test-logic test-cosim

logic: $(LOGIC_BUILD)/pixel_cosim.vvp

$(LOGIC_BUILD)/pixel_cosim.vvp: $(LOGIC_COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s pixel_cosim -o $@ $(LOGIC_COSIM_RTL)

$(LOGIC_BUILD)/tb_%.vvp: tests/logic/tb_%.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_$* -o $@ $(LOGIC_RTL) $<

$(LOGIC_BUILD)/tb_random.vvp: tests/logic/tb_random.sv tests/logic/pixel_reference.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_random -o $@ $(LOGIC_RTL) tests/logic/pixel_reference.sv $<

# the figures alone, with a zero exit whenever every bench printed its summary
logic-bench: $(LOGIC_BENCHES)
	@$(LOGIC_RUN) $(LOGIC_BUILD) $(LOGIC_RANDOM) $(LOGIC_TESTS)

# the same run, failing on any failure or unknown
test-logic: $(LOGIC_BENCHES)
	@$(LOGIC_RUN) --verdict $(LOGIC_BUILD) $(LOGIC_RANDOM) $(LOGIC_TESTS)

test-cosim: $(LOGIC_BUILD)/pixel_cosim.vvp benches/pixel_logic.inc tests/logic/cosim_smoke.sp
	@rm -rf $(LOGIC_COSIM_RUN)
	@mkdir -p $(LOGIC_COSIM_RUN)
	sed 's|\$$ROOT|$(CURDIR)|g' benches/pixel_logic.inc > $(LOGIC_COSIM_RUN)/pixel_logic.inc
	cp tests/logic/cosim_smoke.sp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(LOGIC_COSIM_RUN)/
	cd $(LOGIC_COSIM_RUN) && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 \
		$(NGSPICE) -b cosim_smoke.sp > cosim_smoke.log 2>&1; \
		status=$$?; grep -E '^[a-z_0-9]+ = ' cosim_smoke.log; exit $$status

.DEFAULT_GOAL := $(LOGIC_DEFAULT_GOAL)
