# flow/flow.mk: the range logic through the stock OpenROAD flow (ORFS under
# $FLOW_HOME, sky130hd), by the same script as the bench range_flow, into
# build/flow; it prints the bench's figures (violations, setup and hold
# slack at the slow and fast corners). Included by the top Makefile; also
# runs alone from the project root: make -f flow/flow.mk flow

.PHONY: flow
flow:
	flow/range_flow.sh build/flow
