# RUFEL logic: build, lint, tests and the co-simulation objects for ngspice's d_cosim.
#
#   make test      Verilator lint (-Wall), Yosys read_slang elaboration, the self-checking
#                  Icarus bench, the Icarus reset test, the preset form's Icarus bench, the
#                  unit benches of the band search, the LMS, the lock detector, the gear
#                  shift, the gains' scaling by the fine step (alone and in the preset
#                  start), the divider slips, and the sequencer, and the LMS pairing through
#                  the whole logic
#                  (tests/logic/tb_rufel_{band,lms,lockdet,gear,bscale,slip,seq,pair}.sv;
#                  seqrst: the sequencer bench's cold start from reset), and the
#                  ngspice co-simulation smoke decks under Icarus (loader and preset forms)
#                  and under Verilator. Prints "unit_failures = N" and exits non-zero on any
#                  failure or on a step that could not run.
#   make vvp       $(BUILD)/rufel_cosim.vvp: the compiled Icarus design that d_cosim runs
#                  with simulation="ivlng" sim_args=["rufel_cosim.vvp" +plusargs...]
#                  (ngspice's ivlng.so, ivlng.vpi and libvvp.so come with ngspice).
#   make vlib      $(BUILD)/vl/rufel_cosim.so: the same design as a Verilator library, built
#                  by ngspice's vlnggen script; d_cosim simulation="./rufel_cosim.so".
#                  Presets are build parameters here (VL_PRESET), not plusargs.
#   make lint | synth-check | tb | reset | preset | band | lms | lockdet | gear | bscale |
#        slip | seq | pair |
#        seqrst |
#        cosim | cosim-preset | cosim-vl
#                  single steps (cosim-preset: the preset form's smoke deck under ngspice)
#
# The wrapper's preset form (LOAD = 0: the values are the registers' reset values and the
# loop starts at reset, no loader) is built per run by the loop bench, for example
#   iverilog -g2012 -s rufel_cosim -P rufel_cosim.LOAD=0 -P rufel_cosim.FCW=1331200 \
#     -P rufel_cosim.BAND=17 ... -o run.vvp $(COSIM_SRC)
# with the values in decimal or as sized literals (32'h00145000, quoted for the shell);
# target preset builds and checks two such forms.
#
# The .model lines for a loop deck are in tests/logic/rufel_cosim.sp. Nothing here compiles
# with -march=native (vlnggen uses Verilator's default -Os and -fpic).

BUILD    ?= build
TESTS    := ../tests/logic
IVERILOG ?= iverilog
VVP      ?= vvp
VERILATOR ?= verilator
YOSYS    ?= yosys
NGSPICE  ?= ngspice

# package first, top levels last
LOGIC_SRC := rufel_pkg.sv rufel_sync2.sv rufel_hs_src.sv rufel_hs_dst.sv rufel_regs.sv \
             rufel_jcnt.sv rufel_band.sv rufel_bscale.sv rufel_lms.sv rufel_lockdet.sv \
             rufel_seq.sv rufel_rlpre.sv rufel_gear.sv rufel_slip.sv rufel_pi.sv rufel_divctl.sv \
             rufel_logic.sv
COSIM_SRC := $(LOGIC_SRC) rufel_cosim.sv

IVFLAGS := -g2012 -Wall -I$(TESTS)

# Presets of the Verilator library, the same as the smoke deck's plusargs: FCW 20.3125,
# band 17, integrator 100.0, g 1.2, ACQUIRE gains 0.75 code (proportional: the deck's expected
# fn; written since the reset value is the gear shift's 64 codes) and 1 code (integral)
# (decimal register values).
VL_PRESET ?= -GFCW=1331200 -GBAND=17 -GPRESET_INT=104857600 -GG=19661 -GACQ_BETA=786432 \
             -GACQ_ALPHA=1048576

# The preset form's two test builds (tests/logic/tb_rufel_preset.sv), values in the register
# formats. a: decimal values, CTRL at its default (run + preset): FCW 22.618 (22 + 0x9E37/2^16),
# band 43, integrator 100.5, g 1.2, ACQUIRE gains 2 and 1/4 code for 5 updates, TRACK gains
# 1/2 and 1/16. b: sized hex literals, values the register clamps act on and a preset start
# in TRACK: FCW 30.25 (clamped to 24.25), g 2.0 (clamped to 1.35), band 5, integrator 160.0,
# CTRL run + preset given as a literal, ACQ_CYCLES 0, TRACK gains 3 and 1/4 code.
PRESET_A := FCW=1482295 BAND=43 PRESET_INT=105381888 G=19661 ACQ_BETA=2097152 \
            ACQ_ALPHA=262144 TRK_BETA=524288 TRK_ALPHA=65536 ACQ_CYCLES=5
PRESET_B := FCW=32'h001E4000 BAND=32'h05 PRESET_INT=32'h0A000000 G=32'h00008000 \
            ACQ_BETA=32'h00100000 ACQ_ALPHA=32'h00010000 TRK_BETA=32'h00300000 \
            TRK_ALPHA=32'h00040000 ACQ_CYCLES=32'h0 CTRL=32'h5
# The preset form's smoke deck: the values of VL_PRESET below.
PRESET_SMOKE := FCW=1331200 BAND=17 PRESET_INT=104857600 G=19661 ACQ_BETA=786432 \
                ACQ_ALPHA=1048576
# -P flags for the wrapper and the bench, which get the same values
preset_p = -P rufel_cosim.LOAD=0 $(foreach v,$(1),-P "rufel_cosim.$(v)" -P "tb_rufel_preset.$(v)")

.PHONY: all vvp vlib lint synth-check tb reset preset band lms lockdet gear bscale slip seq pair \
        seqrst cosim \
        cosim-preset \
        cosim-vl test clean

# unit benches: name, top-level sources
UNITS := band lms lockdet gear bscale slip seq pair seqrst
band_SRC    := rufel_pkg.sv rufel_jcnt.sv rufel_band.sv
lms_SRC     := rufel_pkg.sv rufel_lms.sv
lockdet_SRC := rufel_pkg.sv rufel_lockdet.sv
gear_SRC    := rufel_pkg.sv rufel_gear.sv
bscale_SRC  := $(COSIM_SRC)
slip_SRC    := rufel_pkg.sv rufel_sync2.sv rufel_slip.sv rufel_divctl.sv
seq_SRC     := $(LOGIC_SRC)
pair_SRC    := $(LOGIC_SRC)

# seqrst: the sequencer bench built for the cold start from reset
$(BUILD)/unit_seqrst.vvp: $(LOGIC_SRC) $(TESTS)/tb_rufel_seq.sv $(TESTS)/tb_check.svh | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_rufel_seq -P tb_rufel_seq.RST_CASE=1 -o $@ $(LOGIC_SRC) \
	  $(TESTS)/tb_rufel_seq.sv

all: vvp

$(BUILD):
	mkdir -p $(BUILD)

$(BUILD)/.spiceinit: | $(BUILD)
	printf 'set num_threads=1\n' > $@

# ---- co-simulation objects ----
vvp: $(BUILD)/rufel_cosim.vvp

$(BUILD)/rufel_cosim.vvp: $(COSIM_SRC) | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s rufel_cosim -o $@ $(COSIM_SRC)

vlib: $(BUILD)/vl/rufel_cosim.so

# vlnggen names the library after the first *.v file it is given, so the sources go in as
# one generated file, read as SystemVerilog (-sv).
$(BUILD)/vl/rufel_cosim.so: $(COSIM_SRC) $(BUILD)/.spiceinit
	rm -rf $(BUILD)/vl && mkdir -p $(BUILD)/vl
	cat $(COSIM_SRC) > $(BUILD)/vl/rufel_cosim.v
	cp $(BUILD)/.spiceinit $(BUILD)/vl/.spiceinit
	cd $(BUILD)/vl && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/vl \
	  $(NGSPICE) vlnggen -- -sv --top-module rufel_cosim $(VL_PRESET) rufel_cosim.v \
	  > vlnggen.log 2>&1
	test -s $@ || { cat $(BUILD)/vl/vlnggen.log; exit 1; }

# ---- checks ----
lint:
	$(VERILATOR) --lint-only -Wall --top-module rufel_logic $(LOGIC_SRC)
	$(VERILATOR) --lint-only -Wall --top-module rufel_logic -GRATIO_LAT=1 $(LOGIC_SRC)
	$(VERILATOR) --lint-only -Wall --top-module rufel_logic -GRATIO_LAT=0 -GCODE_LAT=2 \
	  $(LOGIC_SRC)
	$(VERILATOR) --lint-only -Wall --top-module rufel_logic -GRATIO_LAT=2 $(LOGIC_SRC)
	$(VERILATOR) --lint-only -Wall --top-module rufel_cosim $(COSIM_SRC)
	$(VERILATOR) --lint-only -Wall --top-module rufel_cosim -GLOAD=0 \
	  $(foreach v,$(PRESET_A),-G$(v)) $(COSIM_SRC)
	$(VERILATOR) --lint-only -Wall --top-module rufel_logic -G"CTRL_RST=6'h1" \
	  -G"FCW_RST=21'h1E4000" -G"G_RST=16'h8000" -G"ACQ_CYCLES_RST=16'h0" $(LOGIC_SRC)
	$(VERILATOR) --lint-only -Wall --top-module rufel_cosim -GLOAD=0 -GFINE_CFG=524302 \
	  $(foreach v,$(PRESET_A),-G$(v)) $(COSIM_SRC)

# plain, then with reset values that start the loop at reset (the preset form's)
synth-check: | $(BUILD)
	$(YOSYS) -q -l $(BUILD)/slang.log -p "read_slang $(LOGIC_SRC) --top rufel_logic; \
	  hierarchy -check -top rufel_logic; proc; check -assert"
	$(YOSYS) -q -l $(BUILD)/slang_preset.log -p "read_slang $(LOGIC_SRC) --top rufel_logic \
	  -G CTRL_RST=5 -G FCW_RST=1482295 -G BAND_RST=43 -G PRESET_INT_RST=105381888 \
	  -G G_RST=19661 -G ACQ_CYCLES_RST=5 -G FINE_REF_RST=14 -G KF_PRESET_RST=8; \
	  hierarchy -check -top rufel_logic; proc; check -assert"

$(BUILD)/tb.vvp: $(LOGIC_SRC) $(TESTS)/tb_rufel_logic.sv $(TESTS)/tb_check.svh | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_rufel_logic -o $@ $(LOGIC_SRC) $(TESTS)/tb_rufel_logic.sv

$(BUILD)/reset.vvp: $(COSIM_SRC) $(TESTS)/tb_rufel_reset.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_rufel_reset -o $@ $(COSIM_SRC) $(TESTS)/tb_rufel_reset.sv

$(BUILD)/preset_a.vvp: $(COSIM_SRC) $(TESTS)/tb_rufel_preset.sv Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s rufel_cosim -s tb_rufel_preset $(call preset_p,$(PRESET_A)) \
	  -o $@ $(COSIM_SRC) $(TESTS)/tb_rufel_preset.sv

$(BUILD)/preset_b.vvp: $(COSIM_SRC) $(TESTS)/tb_rufel_preset.sv Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s rufel_cosim -s tb_rufel_preset $(call preset_p,$(PRESET_B)) \
	  -P tb_rufel_preset.CASE=1 -o $@ $(COSIM_SRC) $(TESTS)/tb_rufel_preset.sv

tb: $(BUILD)/tb.vvp
	timeout 600 $(VVP) -n $(BUILD)/tb.vvp | tee $(BUILD)/tb.log
	grep -q '^failures = 0$$' $(BUILD)/tb.log

reset: $(BUILD)/reset.vvp
	timeout 300 $(VVP) -n $(BUILD)/reset.vvp | tee $(BUILD)/reset.log
	grep -q '^reset_unknown = 0$$' $(BUILD)/reset.log
	grep -q '^failures = 0$$' $(BUILD)/reset.log

# Both builds run; each log must end with no unknown output bit and no failure.
preset: $(BUILD)/preset_a.vvp $(BUILD)/preset_b.vvp
	timeout 300 $(VVP) -n $(BUILD)/preset_a.vvp | tee $(BUILD)/preset_a.log
	timeout 300 $(VVP) -n $(BUILD)/preset_b.vvp | tee $(BUILD)/preset_b.log
	for c in a b; do \
	  grep -q '^reset_unknown = 0$$' $(BUILD)/preset_$$c.log && \
	  grep -q '^failures = 0$$' $(BUILD)/preset_$$c.log || exit 1; \
	done

# The unit benches: each log must end with no failure.
$(BUILD)/unit_%.vvp: $(LOGIC_SRC) $(TESTS)/tb_rufel_%.sv $(TESTS)/tb_check.svh | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s tb_rufel_$* -o $@ $($*_SRC) $(TESTS)/tb_rufel_$*.sv

$(UNITS): %: $(BUILD)/unit_%.vvp
	timeout 600 $(VVP) -n $(BUILD)/unit_$*.vvp | tee $(BUILD)/$*.log
	grep -q '^failures = 0$$' $(BUILD)/$*.log

# A missing .vvp makes d_cosim wait for ever, hence the dependency and the time-out.
cosim: $(BUILD)/rufel_cosim.vvp $(BUILD)/.spiceinit
	cd $(BUILD) && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD) timeout 300 \
	  $(NGSPICE) -b $(CURDIR)/$(TESTS)/rufel_cosim.sp > cosim.log 2>&1; \
	  grep -E '^[a-z_]+ += |FAIL|failures' cosim.log
	grep -q '^failures = 0$$' $(BUILD)/cosim.log

$(BUILD)/rufel_cosim_preset.vvp: $(COSIM_SRC) Makefile | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s rufel_cosim -P rufel_cosim.LOAD=0 \
	  $(foreach v,$(PRESET_SMOKE),-P rufel_cosim.$(v)) -o $@ $(COSIM_SRC)

cosim-preset: $(BUILD)/rufel_cosim_preset.vvp $(BUILD)/.spiceinit
	cd $(BUILD) && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD) timeout 300 \
	  $(NGSPICE) -b $(CURDIR)/$(TESTS)/rufel_cosim_preset.sp > cosim_preset.log 2>&1; \
	  grep -E '^[a-z0-9_]+ += |FAIL|failures' cosim_preset.log
	grep -q '^failures = 0$$' $(BUILD)/cosim_preset.log

cosim-vl: $(BUILD)/vl/rufel_cosim.so
	cd $(BUILD)/vl && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/vl timeout 300 \
	  $(NGSPICE) -b $(CURDIR)/$(TESTS)/rufel_cosim_vl.sp > cosim.log 2>&1; \
	  grep -E '^[a-z_]+ += |FAIL|failures' cosim.log
	grep -q '^failures = 0$$' $(BUILD)/vl/cosim.log

# Every step runs; a step that fails, or cannot run, counts one failure plus the failures
# that it reports. reset_unknown sums the reset test's and the preset form's two builds'
# unknown output bits; it is not printed if one of those logs lacks it.
test: | $(BUILD)
	@rm -f $(BUILD)/tb.log $(BUILD)/reset.log $(BUILD)/preset_a.log $(BUILD)/preset_b.log \
	  $(BUILD)/cosim.log $(BUILD)/cosim_preset.log $(BUILD)/vl/cosim.log \
	  $(foreach u,$(UNITS),$(BUILD)/$(u).log); \
	steps=0; bad=0; total=0; \
	for s in lint synth-check tb reset preset $(UNITS) cosim cosim-preset cosim-vl; do \
	  steps=$$((steps + 1)); \
	  if $(MAKE) --no-print-directory $$s > $(BUILD)/step_$$s.log 2>&1; then \
	    echo "step $$s: pass"; \
	  else \
	    echo "step $$s: FAIL (log: $(BUILD)/step_$$s.log)"; bad=$$((bad + 1)); \
	    grep -E '^FAIL|^%(Error|Warning)|ERROR' $(BUILD)/step_$$s.log | head -20; \
	  fi; \
	done; \
	n=$$(sed -n 's/^failures = \([0-9]*\)$$/\1/p' $(BUILD)/tb.log 2>/dev/null); \
	total=$$((total + $${n:-1})); \
	n=$$(sed -n 's/^failures = \([0-9]*\)$$/\1/p' $(BUILD)/reset.log 2>/dev/null); \
	total=$$((total + $${n:-1})); \
	unk=0; unk_ok=1; \
	for l in reset preset_a preset_b; do \
	  n=$$(sed -n 's/^reset_unknown = \([0-9]*\)$$/\1/p' $(BUILD)/$$l.log 2>/dev/null); \
	  if [ -n "$$n" ]; then unk=$$((unk + n)); else unk_ok=0; fi; \
	done; \
	if [ $$unk_ok -eq 1 ]; then echo "reset_unknown = $$unk"; else total=$$((total + 1)); fi; \
	for c in a b; do \
	  n=$$(sed -n 's/^failures = \([0-9]*\)$$/\1/p' $(BUILD)/preset_$$c.log 2>/dev/null); \
	  total=$$((total + $${n:-1})); \
	done; \
	for u in $(UNITS); do \
	  n=$$(sed -n 's/^failures = \([0-9]*\)$$/\1/p' $(BUILD)/$$u.log 2>/dev/null); \
	  total=$$((total + $${n:-1})); \
	done; \
	n=$$(sed -n 's/^failures = \([0-9]*\)$$/\1/p' $(BUILD)/cosim.log 2>/dev/null); \
	total=$$((total + $${n:-1})); \
	n=$$(sed -n 's/^failures = \([0-9]*\)$$/\1/p' $(BUILD)/cosim_preset.log 2>/dev/null); \
	total=$$((total + $${n:-1})); \
	n=$$(sed -n 's/^failures = \([0-9]*\)$$/\1/p' $(BUILD)/vl/cosim.log 2>/dev/null); \
	total=$$((total + $${n:-1})); \
	total=$$((total + bad)); \
	grep -h -E '^[a-z_]+: [0-9]+ passed, [0-9]+ failed$$' $(BUILD)/tb.log $(BUILD)/reset.log \
	  $(BUILD)/preset_a.log $(BUILD)/preset_b.log \
	  $(foreach u,$(UNITS),$(BUILD)/$(u).log) 2>/dev/null | sed 's/^/  /'; \
	echo "unit_failures = $$total"; \
	echo "rtl: $$((steps - bad)) passed, $$bad failed"; \
	test $$total -eq 0

clean:
	rm -rf $(BUILD)
