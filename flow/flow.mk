# Place and route of the calibration logic

.PHONY: flow

# Run the kit's flow on bafsc_cal into build/flow and print its figures
flow:
	@env -u SIGNOFF_DIR bash flow/run_flow.sh
