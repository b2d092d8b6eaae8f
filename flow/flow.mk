# Included from the top Makefile. Keep whatever default goal the includer has.
FLOW_DEFAULT_GOAL := $(.DEFAULT_GOAL)

.PHONY: flow

flow:
	flow/run.sh

.DEFAULT_GOAL := $(FLOW_DEFAULT_GOAL)
