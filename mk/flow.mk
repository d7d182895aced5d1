# ammvec_ctrl through the stock OpenROAD flow, outside sign-off

BUILD ?= build
FLOW_WORK := $(BUILD)/flow

.PHONY: flow

flow:
	PYTHONPATH=python python3 -m ammvec.flow --work $(FLOW_WORK)
