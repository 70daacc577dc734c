# Tests of the model bench's measurements and fits (test_meas), its TRACK gains against the
# logic's fixed point (test_bscale), its core (test_core) and its divider hold (test_core_hold), the
# behavioural model and of the behavioural loop's measurements, and of the
# settling run's precharge generator and procedures, and of the register readback of the
# model bench's writer (test_readback, Icarus), of its relock row's worst, figure and preset
# start (test_relock), of the Verilog-A DCO's numerics (test_dco: its
# period against the step pattern, its time point on each crossing, its enable) and of the loop
# bench's phase step rerun with the DTC gain moved by 1e-6 (test_phase_step)
# (needs the model built: make -C ../../model).
# Each prints "N passed, M failed"; fails on any failure.
test:
	tclsh test_meas.tcl
	tclsh test_bscale.tcl
	tclsh test_readback.tcl
	tclsh test_model.tcl
	tclsh test_settle.tcl
	tclsh test_core.tcl
	tclsh test_core_hold.tcl
	tclsh test_relock.tcl
	tclsh test_dco.tcl
	tclsh test_phase_step.tcl

.PHONY: test
