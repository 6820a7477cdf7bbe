# gouge_trim through the stock OpenROAD flow, timed at the slow and fast corners

.PHONY: flow
flow:
	tclsh flow/run.tcl
