# RUFEL: build, tests and sign-off.
#   make loop   the main job: the closed loop on transistors at typical, logic co-simulated
#   make test   what CI runs: build from source, the project's own tests, signoff run (whole)
SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -e -o pipefail -c

CONFIG := signoff/rufel.toml

.PHONY: all build rtl model test own-tests logic-bench signoff pending loop lock-plot dtc-full model-cases clean

all: build

build: rtl model

rtl:
	$(MAKE) -C rtl

model:
	$(MAKE) -C model

# The project's own short tests of the measurements and the logic.
own-tests: build
	tclsh tests/test_edges.tcl
	tclsh tests/test_inl.tcl
	tclsh tests/test_count.tcl
	tclsh tests/test_loop.tcl
	tclsh tests/test_model_cases.tcl
	@mkdir -p build; for m in 1 2; do \
	    sed 's/ selftest=0$$/ selftest='$$m'/' bench/dco_carry.sp > build/dco_carry_st$$m.sp; \
	    (cd build && ngspice -b dco_carry_st$$m.sp 2>&1) | grep -qx 'selftest_failures = 0' \
	    || { echo "dco_carry: the carry measurement's self-test $$m failed"; exit 1; }; \
	done; echo "dco_carry: the carry measurement's self-tests 1 and 2 passed"
	$(MAKE) -C rtl test
	$(MAKE) -C model test

# The logic's bench (signoff bench `logic`, no corners): the unit benches and the reset test
# (unit_failures, reset_unknown), then the closed-loop bench around the event model of the
# analog blocks (tests/logic/closed: a line a case, then failures = N).
logic-bench:
	$(MAKE) -s -C rtl test
	$(MAKE) -s -C tests/logic/closed bench

# The open items, printed on every run; then the whole sign-off (SIGNOFF OPEN exits 0 only
# while every failure is on that list).
pending:
	@echo "---- signoff/pending: rows, cells and faults not met or not built yet ----"
	@cat signoff/pending

signoff: build pending
	signoff run $(CONFIG)

test: own-tests signoff

loop: build
	signoff sim $(CONFIG) loop --corner tt

# doc/img/lock_transient.png from the last `make loop` (its settling and transistor runs' time
# errors at the detector); needs matplotlib (pip install matplotlib).
LOOP_RUN := build/signoff/rufel.sim.loop/spec/loop/tt
lock-plot:
	python3 scripts/plot_lock.py $(LOOP_RUN)/settle/errors.txt $(LOOP_RUN)/tr_errors.txt \
	    doc/img/lock_transient.png "RUFEL loop bench, tt, FCW 20.3125 (make loop; scripts/loop.tcl)"

# Every DTC code at 4 GHz and every 4th at 6 GHz, at typical (about 4 hours; the sign-off deck
# samples 9 codes at 4 GHz and 3 at 6 GHz). Writes bench/dtc_full.sp (not kept) and its log.
dtc-full:
	mkdir -p build/dtc-full
	sed 's/^\.param full=0/.param full=1/' bench/dtc.sp > bench/dtc_full.sp
	printf 'set num_threads=1\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$$PDK_ROOT" > build/dtc-full/.spiceinit
	cd bench && SPICE_USERINIT_DIR=$(CURDIR)/build/dtc-full ngspice -b dtc_full.sp | tee ../build/dtc-full/run.log
	tclsh scripts/inl.tcl bench/dtc_4g.txt:inl_pp_ps bench/dtc_6g.txt:inl6_pp_ps

# Cases C1 (cold start and relock from 8 phases across the reference period), R2 (cold
# starts at FCW 16.0 and 24.0), R24 (cold starts by a band's fine-range edges) and R25
# (relocks of +-5 % at both ends of the range) on the model at every corner
# (MODEL_CASES_CORNERS), outside CI: at each corner the model bench through signoff (which
# writes the corner's header and cells; its figures are kept too), then
# scripts/model_cases.tcl on them (characterisation, 20 runs, two ngspice processes at once;
# about 40 wall minutes a corner); writes doc/model_cases.md, misses included. Fails if a run
# could not run.
# MC_FROM=DIR takes the header, cells and start-up file from an earlier signoff run of the model
# bench (DIR/spec/model/CORNER/, DIR/spice/.spiceinit) and runs no model bench. MC_RUNS="r2_16
# c1_p0 ..." runs only those (the others are recorded as left out).
MODEL_CASES_CORNERS := tt ss ff
MC := build/model-cases
SIM_MODEL := build/signoff/rufel.sim.model
model-cases: build
	rm -rf $(MC); mkdir -p $(MC)
	printf 'commit = %s\ntree = %s\ncommand = make model-cases%s%s\n' "$$(git rev-parse --short HEAD)" \
	    "$$(n=$$(git status --porcelain | wc -l); [ $$n -eq 0 ] && echo clean || echo "uncommitted changes: $$(git status --porcelain | awk '{print $$2}' | tr '\n' ' ')")" "$(if $(MC_FROM), MC_FROM=$(MC_FROM))" "$(if $(MC_RUNS), MC_RUNS='$(MC_RUNS)')" > $(MC)/meta.txt
	fail=0
	for c in $(MODEL_CASES_CORNERS); do
	  d=$(MC)/$$c; mkdir -p $$d
	  if [ -z "$(MC_FROM)" ]; then
	    rc=0; signoff sim $(CONFIG) model --corner $$c > $$d/bench.log 2>&1 || rc=$$?
	    echo $$rc > $$d/bench.rc
	    src=$(SIM_MODEL)
	  else
	    src=$(MC_FROM)
	  fi
	  cp $$src/spec/model/$$c/header.spice $$src/spec/model/$$c/cells.spice $$src/spice/.spiceinit $$d/ || true
	  [ -n "$(MC_FROM)" ] || cp $$src/spec/model/$$c/command.log $$d/bench_figures.log || true
	  SPICE_USERINIT_DIR=$(CURDIR)/$$d tclsh scripts/model_cases.tcl run $$c $$d "$(MC_RUNS)" 2>&1 | tee $$d/cases.log || fail=1
	done
	echo "date = $$(date -u '+%Y-%m-%d %H:%M UTC')" >> $(MC)/meta.txt
	tclsh scripts/model_cases.tcl doc doc/model_cases.md $(MC)/meta.txt $(MODEL_CASES_CORNERS:%=$(MC)/%)
	exit $$fail

clean:
	rm -rf build
	$(MAKE) -C rtl clean
	$(MAKE) -C model clean
