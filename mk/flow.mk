.PHONY: flow
flow:
	flow/run_flow.sh
