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
LOGIC_COSIM_RUN := $(LOGIC_BUILD)/cosim_smoke

.PHONY: logic test-logic test-cosim

logic: $(LOGIC_BUILD)/pixel_cosim.vvp

$(LOGIC_BUILD)/pixel_cosim.vvp: $(LOGIC_COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s pixel_cosim -o $@ $(LOGIC_COSIM_RTL)

$(LOGIC_BUILD)/tb_%.vvp: tests/logic/tb_%.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_$* -o $@ $(LOGIC_RTL) $<

# every bench runs even after a failure, and each must end with its PASS line; a bench
# that ends without one counts as at least one failure
test-logic: $(LOGIC_TESTS:%=$(LOGIC_BUILD)/%.vvp)
	@failed=0; checks=0; failures=0; unknowns=0; \
	for test in $(LOGIC_TESTS); do \
		$(VVP) -n $(LOGIC_BUILD)/$$test.vvp > $(LOGIC_BUILD)/$$test.log 2>&1; \
		status=$$?; \
		n=$$(sed -n 's/^checks = \([0-9]*\)$$/\1/p' $(LOGIC_BUILD)/$$test.log); checks=$$((checks + $${n:-0})); \
		f=$$(sed -n 's/^failures = \([0-9]*\)$$/\1/p' $(LOGIC_BUILD)/$$test.log); \
		u=$$(sed -n 's/^reset_unknowns = \([0-9]*\)$$/\1/p' $(LOGIC_BUILD)/$$test.log); unknowns=$$((unknowns + $${u:-0})); \
		if [ $$status -eq 0 ] && grep -qx "PASS $$test" $(LOGIC_BUILD)/$$test.log; then \
			echo "PASS $$test"; \
		else \
			grep -E '^FAIL ' $(LOGIC_BUILD)/$$test.log || echo "FAIL $$test (exit $$status, no PASS line)"; \
			failed=1; [ "$${f:-0}" -gt 0 ] || f=1; \
		fi; \
		failures=$$((failures + $${f:-0})); \
	done; \
	echo "directed_checks = $$checks"; \
	echo "directed_failures = $$failures"; \
	echo "reset_unknowns = $$unknowns"; \
	exit $$failed

test-cosim: $(LOGIC_BUILD)/pixel_cosim.vvp benches/pixel_logic.inc tests/logic/cosim_smoke.sp
	@rm -rf $(LOGIC_COSIM_RUN)
	@mkdir -p $(LOGIC_COSIM_RUN)
	sed 's|\$$ROOT|$(CURDIR)|g' benches/pixel_logic.inc > $(LOGIC_COSIM_RUN)/pixel_logic.inc
	cp tests/logic/cosim_smoke.sp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(LOGIC_COSIM_RUN)/
	cd $(LOGIC_COSIM_RUN) && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 \
		$(NGSPICE) -b cosim_smoke.sp > cosim_smoke.log 2>&1; \
		status=$$?; grep -E '^[a-z_0-9]+ = ' cosim_smoke.log; exit $$status

.DEFAULT_GOAL := $(LOGIC_DEFAULT_GOAL)
