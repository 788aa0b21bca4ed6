# flow/flow.mk: the range logic through the stock OpenROAD flow (ORFS under
# $FLOW_HOME, sky130hd), by the same script as the bench range_flow, into
# build/flow; it prints the bench's figures (violations, setup and hold
# slack at the slow and fast corners). Included by the top Makefile; also
# runs alone from the project root: make -f flow/flow.mk flow
#   make flow       the flow and its figures
#   make flow-png   the flow, then the routed block's picture
#                   flow/ensmill_range_routed.png from that run

.PHONY: flow flow-png
flow:
	flow/range_flow.sh build/flow

# The picture is the flow's own routing view, final_all.webp.png, which
# ORFS's final report writes beside its reports.
FLOW_PNG := build/flow/reports/sky130hd/ensmill_range/base/final_all.webp.png
flow-png: flow
	@test -f $(FLOW_PNG) || { echo "flow-png: the flow wrote no $(FLOW_PNG)"; exit 1; }
	cp $(FLOW_PNG) flow/ensmill_range_routed.png
