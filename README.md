# RUFEL: a 4.0 to 6.0 GHz fractional-N clock generator IP on ASAP7

RUFEL is a bang-bang digital PLL for a system on chip: 4.0 to 6.0 GHz from a 250 MHz
reference, at 0.7 V +-5 % and -40 to 125 C, on the ASAP7 predictive FinFET kit (pre-layout).
A first-order MASH modulator swings the divide ratio between 15 and 25; its residue is
cancelled by an inverse-constant-slope DTC (ICS-DTC: the charge window is set in whole DCO
periods, so the delay step is Tdco/128 by construction), whose gain an LMS loop holds. The
DCO is a three-stage inverter ring with a 6-bit band bank and an 8-bit fine capacitor DAC; the
divider is a chain of TSPC 2/3 cells; the phase detector a StrongARM with a retiming flop. The
logic (SystemVerilog) holds the start-up sequencer, the binary band search on a frequency
counter, the PI loop filter with a stepped gear shift, the DTC gain LMS, lock and loss-of-lock
detection, relock on a channel change, the modulator, the DTC code path and the registers, and
is co-simulated with the transistors in ngspice.

```
 ref_in -> [bbpd: ref buffer, StrongARM, NOR latch, retime] --late--> +--------------------+
             ^ ref_clk                                               | rufel_logic        |
             | dtc_out (a level, about half a reference period)       |  clk_ref: sequencer|
 [dtc: ICS core] <- pch_e pch in_dtc th rst clr -- [pg: taps on ck_pg] |  band search, PI,  |
                                                                       |  gears, LMS, lock, |
                                                                       |  relock, regs      |
      ^ vbp [iref]                      xing ->        ^ div_r, s, df  |  clk_div: MASH-1,  |
 [dco: ring, band bank, fine DAC] -- ck_div --> [divider 15..25] ------+  DTC code (s, df)  |
      ^ bd[5:0] fn[7:0]      -- ck_pg --> pg, [fcnt: /2 + Johnson] jc  +--------------------+
      +-- ck_out --> [outbuf] --> clk_out (50 fF)      every logic bit -> [codebuf] -> block
```

## Results

Each figure names its corner, the run that made it, and whether it comes from transistors or
the model. Open rows stay on `signoff/pending`, which CI prints. Since this version, sign-off runs
with the wire loads doubled (0.30 fF a net at tt, spread with the capacitors) in place of
extracted layout; the figures at the specification's 0.15 fF come back in a margins table later.

Figures from runs on this machine on 2026-12-20 at the doubled wire loads. "CI" = `.ci/run` on a
clean clone of commit 478bbc0 (47 minutes); "sim" = `signoff sim signoff/rufel.toml BENCH` on the
working tree of the commit after it, whose model bench and logic changed (see the minutes
table). The CI run of each commit recomputes every row at every corner, and its report in
`build/signoff/rufel/` governs.

| figure | limit | value | corner | run | source |
|---|---|---|---|---|---|
| lowest output frequency (lowest band, top fine code) | <= 4.0 GHz | 3.917 GHz (worst) | ff | dco bench, CI | transistors |
| highest output frequency (top band, fine 0) | >= 6.0 GHz | 6.195 GHz (worst) | ss | dco bench, CI | transistors |
| least band overlap | >= 10 % | 40.44 % (worst) | ff | dco bench, CI | transistors |
| DTC range at 4 GHz | >= 250 ps | 338.51 ps (worst) | ss | dtc bench, CI | transistors |
| DTC step at 4 GHz (Tdco/128 = 1.953) | 1.85..2.05 ps (own) | 1.938 to 1.950 ps | all | dtc bench, CI | transistors |
| DTC INL, 10 seeds at ss | <= 1.5 ps | open | ss | dtc_mismatch bench, not built | - |
| lock error, last 32 of 80 cycles (settling run) | <= 10 ps | 3.95 / 4.76 ps; ff open | tt / ss | loop bench, CI | behavioural DCO, divider, PG; transistor DTC, bias, detector |
| transistor run: start, peak, last error over ten cycles | peak <= 10 ps (own) | +6.74, 6.84, -4.77 / +6.12, 8.89, -7.68 ps | tt / ss | loop bench, CI | transistors |
| transistor run: count, sign, direction and filter-law errors | 0 (own) | 0 of 11, 0 of 6, 0 of 1, 0 of 9 / 0 of 11, 0 of 8, 0 of 2, 0 of 9 | tt / ss | loop bench, CI | transistors |
| power of the analog blocks in the loop | <= 30 mW | 2.920 mW | tt | loop bench, CI | transistors |
| model against transistors, ten cycles from the same step | <= 20 % | 15.0 % / 139.3 % (missed); ff open | tt / ss | loop bench, CI | model and transistors |
| cold start to the lock flag (band search, calibration), FCW 20 + 1/128 | <= 4 us | 3.140 / 3.108 / 3.308 us | tt / ss / ff | model bench, sim 2026-12-21 (logic of commit d00ad59, the FCW write fixed, channel checked) | model |
| relock after a 5 % FCW step | <= 1 us | 0.696 / 0.736 / 0.776 us | tt / ss / ff | model bench, sim 2026-12-21 (as above) | model |
| tracking bandwidth, worse of the 4.0 and 6.0 GHz bands | <= 5 MHz | 3.532 / 3.975 / 3.144 MHz | tt / ss / ff | model bench, sim (linearised loop, detector jitter estimated) | model |
| spur at FCW 20 + 1/128 after the cold start's own calibration | <= -35 dBc (stretch -40) | -51.78 / -46.84 / -58.54 dBc | tt / ss / ff | model bench, sim 2026-12-21 (as above; the cold run's last 256 reference cycles) | model |
| g at the lock flag against the fitted DTC law's 1/kg | (0.25 % in tracking, plan) | +0.43 / +0.30 / +0.32 % | tt / ss / ff | model bench, sim 2026-12-21 (RB_G read back) | model |
| logic: closed-loop bench (17 cases around the event model) | 0 failed checks | 8 (six g readings 0.27 to 0.39 % off, tolerance 0.25 %, the LMS at its statistical bound; relock_slow: 2 of 32 relocks over 250 cycles at 0.25 and 0.4 of the typical fine step) | - | `make -s -C tests/logic/closed bench`, 2026-12-21 | logic and event model |
| logic: cold start / relock in the closed-loop bench | 1000 / 250 cycles | 583..935 / 162..242 cycles (typical fine step) | - | the same bench | logic and event model |
| cases C1 (8 start phases, cold start and relock) and R2 (FCW 16.0, 24.0) on the ngspice model | 4 / 1 us | C1: 2.63 us, 0.65..0.83 us at tt and ss (ff not run); R2: 3.10..3.23 us at tt and ff; ss at 24.0 band_fail in that record, 3.248 us after the band search's mend (one run, `scripts/model_cases.tcl run ss DIR r2_24`) | tt / ss / ff | `make model-cases`, doc/model_cases.md | model |
| logic: unit benches, unknown outputs after reset | 0 / 0 | 0 / 0 | - | `make -C rtl test` (Icarus, Verilator, Yosys) | logic |
| phase detector threshold at the pins | +-2 ps (own) | -0.90 to -0.26 ps | all | bbpd bench, CI | transistors |
| divider count errors, ratios 15..25 | 0 (own) | 0 | all | divider bench, CI | transistors |
| output duty cycle at 6 GHz / 4 GHz | 45..55 % (own) | 50.53..52.99 / 50.35..51.93 % | all | outbuf bench, CI | transistors |
| jitter, flow (route, slack, logic power), DTC INL with mismatch | see limits | open | - | not built yet | - |

The block datasheet, with every corner that was run, is `doc/datasheet.md`.

## Commands

```
make loop     # the main job: the closed loop at typical (signoff sim ... loop --corner tt)
make test     # what CI runs: build from source, the project's own tests, signoff run (whole)
```

`make test` is what `.ci/run` calls after installing what the project uses. It needs
`signoff`, the sign-off command of this machine, as a tool: its last line is the verdict, and
only SIGNOFF PASS is signed off. While rows stay on `signoff/pending`, a run ends SIGNOFF OPEN.
Longer sweeps are make targets whose results are recorded: `make dtc-full` (every DTC code,
about 4 hours); `make model-cases` (cases C1 and R2 on the ngspice model at tt, ss and ff, 3 to
4 CPU minutes a run and 8 a corner's characterisation, about 2 hours on two cores; its record is
doc/model_cases.md, generated by it). `make lock-plot` draws the lock transient from the last `make loop`
(matplotlib).

### Minutes a bench and corner

Measured on this machine (8 cores) in `.ci/run` on a clean clone of commit 478bbc0, with an
empty HOME, on 2026-12-20: the whole run 47 minutes (2,815 s), of which the build and the
project's own tests about 5 and `signoff run` 42 (2,530 s, its benches in parallel). Wall minutes
of each bench's run folder, from its first file to its last; the loop and model benches run two
ngspice processes each.

| bench | tt | ss | ff | threads | note |
|---|---|---|---|---|---|
| dco | 26.7 | 41.0 | 16.3 | 1 | tuning curves, every band |
| dtc | 28.7 | 29.6 | 41.7 | 1 | 1.5 ps steps at ff |
| loop | 37.7 | 37.0 | 1.4 | 2 | ff stops in its first set-up run (signoff/pending) |
| model | 8.6 | 9.2 | 10.0 | 2 | |
| divider | 7.7 | 7.4 | 6.8 | 1 | |
| fcnt | 3.3 | 3.4 | 3.1 | 1 | |
| bbpd | 2.3 | 2.7 | 2.8 | 1 | |
| outbuf | 0.1 | 0.1 | 0.1 | 1 | |
| logic | 1.9 (no corners) | - | - | 1 | unit benches, reset test, closed-loop bench |
| faults | 0.1 | - | - | 1 | logic_lms_pairing |

About 440 core-minutes in all against 8 cores times 60 minutes; the critical path is the DTC
bench at ff and the DCO bench at ss (about 42 minutes each). The model bench and the closed-loop
bench changed after that run (the spur from the cold run, the TRACK integral gain scaled with
the fine step; two more closed-loop cases): their minutes in that run are for the previous form.
The model bench in its new form (sim, all three corners at once, two threads each): 7.2 / 8.6 /
10.5 minutes at tt / ss / ff.

## The closed loop: two runs

The whole transistor loop (about 1,000 BSIM-CMG devices) costs 55 to 100 ms a time point here,
so 80 reference cycles on transistors would take hours a corner. The loop bench therefore uses
the specification's two-run form, both runs started together (the first failure of either stops
the other):

- the settling run: behavioural oscillator, divider (latency 0, as the transistor divider) and
  precharge generator, fitted at that corner to the transistor DCO (band, fine code and Hz per
  LSB measured in the same bench), with the DTC, its bias and the phase detector as transistors
  and the logic co-simulated with the same RATIO_LAT as the transistor run, from preset codes and
  a +40 ps phase error, about 80 reference cycles: lock_err_ps, settle_ns;
- the transistor run: every analog block as transistors (`analog/rufel_analog.sp`, every logic
  bit through a codebuf), the logic co-simulated, one ngspice run: a 27 ns lead-in with the
  reference off, then ten reference cycles from a +7 ps phase step: tr_init_err_ps, tr_err_ps
  (peak over the cycles, at most 10 ps), tr_count_errors, tr_sign_errors, tr_dir_errors
  (fine-code moves against their decision, at the logic's pins and in the DCO's period), the
  filter-law check of every update, power_mw and the CPU a point; then agree_pct, the model
  (`scripts/model.tcl`) started the same way.

The transistor run places its own reference in the same run: the lead-in stops at 27 ns
(`stop when time > 27n`), writes the DTC and DCO edges so far, and `scripts/loopmeas.tcl`
(`place`, called by ngspice's `shell`) sets the reference through `alter` of the two sources its
expression reads: the period FCW times the DCO's in-loop period (the loop starts with no
frequency error), the first edge 7 ps before the DTC edge that follows the last one; the run then
resumes (d_cosim keeps its state). Maximum step 3.9 ps (50 steps a DCO cycle), with the logic's
card at 5 ps delay and irreversible = 1 (at 1 ps the logic was rewound 5 times in 4 cycles).
At tt (sim, 2026-12-20): the transistor run 18,937 points in 1,608 s (85 ms a point with the
machine shared), the settling run 995 + 179 s alongside, about 35 minutes of wall time, then the
model comparison about 5.5 minutes.

The lock transient (settling and transistor runs, tt, drawn by `make lock-plot` from an earlier
`make loop` of the previous bench form):

![lock transient](doc/img/lock_transient.png)

## The model

`scripts/model.tcl` (bench `model`) characterises the blocks at its corner on transistors (DCO
period law f(b, fine) = 1/(Tc(b) + kT(b)*(fine - 128)), the DTC delay law
D(c) = d0 - kg*c*Tdco/128 + inl(c), the detector's threshold and delays), fits the behavioural
loop (a continuous-time Verilog-A DCO, one Verilator core for divider, PG and ICS-DTC, detector
and frequency counter, and the chip's RTL through d_cosim) and runs a cold start (its last 256 reference
cycles, after the chip's own calibration, give the spur), a relock and the linearised tracking loop. It prints the fitted numbers beside the laws.
`tests/logic/closed` closes the logic's loops around the same equations written as an
event-driven SystemVerilog model (`model/sv/`) with typed-in typical figures, for the logic's
bench (cases L1..L5, C1, C3, R2, R5, cold start, relock, relock at a slow fine step, calibrations that can't succeed).

## Layout of the project

| path | what |
|---|---|
| `analog/` | one block a file, hand-written SPICE with sizing reasons beside the devices |
| `bench/` | plain ngspice decks (dco, dtc, bbpd, outbuf, divider, fcnt, loop, and the model's characterisation and loop decks) |
| `rtl/` | the logic in SystemVerilog, its co-simulation wrapper, its Makefile and unit benches |
| `model/` | the behavioural loop: Verilog-A DCO, the Verilator core (divider, PG, DTC, detector, counter), the register writer; `model/sv/` the event model for the logic's bench |
| `scripts/` | the loop and model benches, their measurements (Tcl), the tuning-curve plot |
| `tests/logic/closed/` | the logic's closed-loop bench around the event model |
| `tests/faults/` | planted faults (patches applied to a copy by `signoff run`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | block contract, design review, design failures, datasheet |
| `tests/` | the project's own tests; `tests/cases/` their inputs |

The references are cited, not copied: Dartizio et al., "A Low-Spur and Low-Jitter
Fractional-N Digital PLL Based on an Inverse-Constant-Slope DTC and FCW Subtractive Dithering",
IEEE JSSC 2023 (ICS-DTC, Sections II-B to II-D), and a tutorial on digital bang-bang PLLs.
