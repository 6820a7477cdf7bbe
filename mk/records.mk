MODEL_TABLE ?= rtl/ftda_model.tbl

.PHONY: calibration-records

# outside CI: the trim logic around the timed model, from codes 0, 12 and 24 with drawn offsets
calibration-records:
	tclsh benches/records.tcl -table $(MODEL_TABLE)
