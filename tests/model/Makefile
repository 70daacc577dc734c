# Tests of the model bench's measurements and fits (test_meas), its core (test_core), the
# behavioural model and of the behavioural loop's measurements, and of the
# settling run's precharge generator and procedures, and of the register readback of the
# model bench's writer (test_readback, Icarus) (needs the model built: make -C ../../model).
# Each prints "N passed, M failed"; fails on any failure.
test:
	tclsh test_meas.tcl
	tclsh test_readback.tcl
	tclsh test_model.tcl
	tclsh test_settle.tcl
	tclsh test_core.tcl

.PHONY: test
