# RUFEL logic: the closed-loop bench. rufel_logic (the sources of rtl/Makefile's LOGIC_SRC,
# read from that Makefile) with its loops closed around the event model of the analog blocks
# (model/sv/rufel_loop_model.sv), in Icarus.
#
#   make bench   build, then run every case (one vvp run a case, fixed seeds, waits bounded in
#                reference cycles); prints "case NAME: pass|FAIL (what)" a case, then
#                "failures = N" (failed checks; a case that did not run to its end counts 1).
#                Exits 0 when it ran (the figure carries the verdict), non-zero when the
#                bench could not be built. Logs: build/NAME.log; CPU seconds (user, system)
#                a case: build/cpu.txt.
#   make case C=NAME   one case, its log on the terminal
#   make clean
#
# The time-out (TIMEOUT, seconds) only stops a run that stalls inside one time step, which
# no cycle bound can catch; such a run counts as failed.
SHELL    := /bin/bash
IVERILOG ?= iverilog
VVP      ?= vvp
TIMEOUT  ?= 900
ROOT     := $(abspath ../../..)
RTL      := $(ROOT)/rtl
B        := build

# the logic's source list, as rtl/Makefile gives it (package first, top levels last)
LOGIC_SRC := $(shell make -s --no-print-directory -C $(RTL) \
  --eval='print-logic-src: ; @echo $$(LOGIC_SRC)' print-logic-src 2>/dev/null)
ifeq ($(strip $(LOGIC_SRC)),)
$(error could not read LOGIC_SRC from $(RTL)/Makefile)
endif

SRC   := $(addprefix $(RTL)/,$(LOGIC_SRC)) $(ROOT)/model/sv/rufel_loop_model.sv tb_closed.sv
CASES := measure preset cold relock L1 L2 L3 R2 R2ends L4 L5 C1 C3 R5 calfail relock_slow \
         calfail_low relock_phase cal_edge relock_edge drift_rail fine_big

.PHONY: bench case clean

$(B)/tb_closed.vvp: $(SRC) cases.svh measure.svh Makefile $(RTL)/Makefile
	@mkdir -p $(B)
	$(IVERILOG) -g2012 -Wall -I. -s tb_closed -o $@ $(SRC)

bench: $(B)/tb_closed.vvp
	@total=0; : > $(B)/cpu.txt; \
	for c in $(CASES); do \
	  rm -f $(B)/$$c.log; \
	  TIMEFORMAT="$$c %U %S"; \
	  { time timeout $(TIMEOUT) $(VVP) -n $(B)/tb_closed.vvp +case=$$c > $(B)/$$c.log 2>&1; \
	    rc=$$?; } 2>> $(B)/cpu.txt; \
	  line=$$(grep "^case $$c: " $(B)/$$c.log | tail -n 1); \
	  n=$$(sed -n 's/^case_failures = \([0-9][0-9]*\)$$/\1/p' $(B)/$$c.log | tail -n 1); \
	  if [ -z "$$line" ] || [ -z "$$n" ]; then \
	    echo "case $$c: FAIL (did not run to its end, exit $$rc; log $(B)/$$c.log)"; n=1; \
	  elif grep -q -E "VVP ERROR|^ERROR|FATAL|internal error" $(B)/$$c.log; then \
	    echo "case $$c: FAIL (simulator error; log $(B)/$$c.log)"; n=$$((n + 1)); \
	  else \
	    echo "$$line"; \
	    case "$$line" in *": FAIL"*) [ "$$n" -gt 0 ] || n=1;; esac; \
	  fi; \
	  total=$$((total + n)); \
	done; \
	echo "failures = $$total"

case: $(B)/tb_closed.vvp
	$(VVP) -n $(B)/tb_closed.vvp +case=$(C)

clean:
	rm -rf $(B)
