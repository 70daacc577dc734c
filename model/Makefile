# RUFEL behavioural model: the Verilog-A DCO (OpenVAF) and the behavioural blocks that d_cosim
# co-simulates (Verilator), built into build/: the model bench's core (loop_core, bench/model.sp)
# and the seed's blocks (div_beh, pgdtc_beh, bbpd_beh, pg_beh), and the logic's Icarus image for the loop decks
# (build/rtl/rufel_cosim.vvp, by rtl/Makefile's own recipe). `make` builds them; `make test`
# runs the model's short tests (tests/model); `make loop` the behavioural loop's two cases;
# `make clean` removes build/.
VERILATOR  ?= verilator
OPENVAF    ?= openvaf
CXX        ?= g++
NGSPICE_SRC ?= /usr/local/share/ngspice/scripts/src
VL_ROOT    := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
B          := build

# width of `in` and `out` of each co-simulated block
W_div_beh   := 6 1
W_pgdtc_beh := 10 1
W_bbpd_beh  := 2 2
W_pg_beh    := 11 20
W_loop_core := 17 16
BLOCKS      := div_beh pgdtc_beh bbpd_beh pg_beh loop_core

all: $(B)/dco_va.osdi $(BLOCKS:%=$(B)/%.so) logic

# The logic as d_cosim runs it in bench/loop_beh.sp (Icarus), by rtl/Makefile's recipe: LOAD = 0,
# the presets as the registers' reset values (FCW 20.3125, band 29, integrator 131.6888 codes,
# ACQUIRE 3/2 and 3/32 codes for 60 updates, TRACK 3/32 and 3/64 codes). Always rebuilt: its
# parameters are not in any file that make could compare.
LOGIC_P := -Prufel_cosim.LOAD=0 -Prufel_cosim.FCW=1331200 -Prufel_cosim.BAND=29 \
  -Prufel_cosim.PRESET_INT=138085719 -Prufel_cosim.ACQ_BETA=1572864 \
  -Prufel_cosim.ACQ_ALPHA=98304 -Prufel_cosim.TRK_BETA=98304 -Prufel_cosim.TRK_ALPHA=49152 \
  -Prufel_cosim.ACQ_CYCLES=60
logic:
	rm -f $(B)/rtl/rufel_cosim.vvp
	$(MAKE) -C ../rtl vvp BUILD=$(CURDIR)/$(B)/rtl IVFLAGS="-g2012 -Wall $(LOGIC_P)"

$(B)/dco_va.osdi: dco_va.va
	@mkdir -p $(B)
	$(OPENVAF) $< -o $@

# Verilator makes the block's classes and its runtime (position independent); the glue and
# the version script make a library that exports Cosim_setup alone.
$(B)/%.so: %.v cosim_vl.cpp cosim_vl.map
	@mkdir -p $(B)
	rm -rf $(B)/obj_$*
	$(VERILATOR) --cc --timing --prefix Vlng -Mdir $(B)/obj_$* --build -j 2 \
	  --no-sched-zero-delay -CFLAGS "-fPIC -O2" $<
	$(CXX) -std=c++20 -fPIC -O2 -fcoroutines -shared \
	  -DVL_IN_BITS=$(word 1,$(W_$*)) -DVL_OUT_BITS=$(word 2,$(W_$*)) \
	  -I$(B)/obj_$* -I$(VL_ROOT)/include -I$(VL_ROOT)/include/vltstd -I$(NGSPICE_SRC) \
	  cosim_vl.cpp $(B)/obj_$*/Vlng__ALL.a $(B)/obj_$*/libverilated.a -pthread \
	  -Wl,--version-script=cosim_vl.map -o $@

test: all
	$(MAKE) -C ../tests/model

# The behavioural loop (bench/loop_beh.sp) at typical: a 40 ps preset phase error in 80
# reference cycles, and acquisition from -200 ps in 160 (ACQUIRE gains raised).
loop: all
	cd .. && tclsh scripts/loop_beh.tcl -name phase40
	cd .. && tclsh scripts/loop_beh.tcl -name phase-200 -init_ps -200 -cycles 160 \
	  -acq_beta 4 -acq_alpha 0.25 -acq_cycles 110

clean:
	rm -rf $(B)

.PHONY: all logic test loop clean
