.PHONY: flow counter-netlist
flow:
	flow/run_flow.sh

# Takes the netlist of the last flow run, which must have been run on the current RTL.
counter-netlist: build/flow/period_counter.spice
	cp $< circuit/period_counter.spice
