# RUFEL: a 4.0 to 6.0 GHz fractional-N clock generator IP on ASAP7

RUFEL is a bang-bang digital PLL for a system on chip: 4.0 to 6.0 GHz from a 250 MHz
reference, at 0.7 V +-5 % and -40 to 125 C, on the ASAP7 predictive FinFET kit (pre-layout).
A first-order MASH modulator swings the divide ratio between 16 and 25 (26 with a slip); its residue is
cancelled by an inverse-constant-slope DTC (ICS-DTC: the charge window is set in whole DCO
periods, so the delay step is Tdco/128 by construction), whose gain an LMS loop holds. The
DCO is a three-stage inverter ring with a 6-bit band bank and an 8-bit fine capacitor DAC; the
divider is a chain of TSPC 2/3 cells; the phase detector a StrongARM with a retiming flop. The
logic (SystemVerilog) holds the start-up sequencer, the binary band search on a frequency
counter, the PI loop filter with a stepped gear shift, the DTC gain LMS, lock and loss-of-lock
detection, relock on a channel change (the integrator preset by the band law and the phase
realigned on a held divider), the modulator, the DTC code path and the registers, and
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
                                                        fn[7:0] -> [codedrv, sized a bit] -> DAC
```

## Results

Each figure names its corner, the run that made it, and whether it comes from transistors or
the model. Open rows stay on `signoff/pending`, which CI prints. Since this version, sign-off runs
with the wire loads doubled (0.30 fF a net at tt, spread with the capacitors) in place of
extracted layout; the figures at the specification's 0.15 fF come back in a margins table later.

Figures from runs on this machine at the doubled wire loads. "CI 980317b" = `.ci/run` on a clean
clone of commit 980317b with an empty HOME (2026-12-21); "sim" = `signoff sim
signoff/rufel.toml BENCH` on a working tree, as named. The CI run of each commit recomputes every
row at every corner, and its report in `build/signoff/rufel/` governs.

| figure | limit | value | corner | run | source |
|---|---|---|---|---|---|
| lowest output frequency (lowest band, top fine code) | <= 4.0 GHz | 3.916 GHz (worst) | ff | dco bench, CI 980317b | transistors |
| highest output frequency (top band, fine 0) | >= 6.0 GHz | 6.194 GHz (worst; 6.151 GHz once the ring has settled, signoff/pending dco_settled) | ss | dco bench, CI 980317b | transistors |
| least band overlap | >= 10 % | 40.45 % (worst) | ff | dco bench, CI 980317b | transistors |
| DTC range at 4 GHz | >= 250 ps | 338.50 ps (worst) | ss | dtc bench, CI 980317b | transistors |
| DTC step at 4 GHz (Tdco/128 = 1.953) | 1.85..2.05 ps (own) | 1.938 to 1.950 ps | all | dtc bench, CI 980317b | transistors |
| DTC INL over 250 ps after gain calibration, worst of 10 fixed mismatch seeds | <= 1.5 ps | 0.728 ps (composed over every code from each seed's unit currents, CG1 and C(V); 0.166 ps without mismatch) | ss | dtc_mismatch bench, signoff sim 2026-12-22 | transistors (short runs) and the ICS law |
| lock error, last 32 of 80 cycles (settling run) | <= 10 ps | 5.08 / 5.92 ps; ff open (best 4.98 ps, the settling run alone with chgtol 1e-17, outside CI; signoff/pending lock_corners) | tt / ss | loop bench, CI 980317b (PG delays from the corner; ACQUIRE gains scaled by the logic) | behavioural DCO, divider, PG; transistor DTC, bias, detector |
| transistor run: start, peak, last error over ten cycles | peak <= 10 ps (own) | +6.39, 6.76, -3.16 / +7.59, 7.59, -2.90 ps | tt / ss | loop bench, CI 980317b | transistors |
| transistor run: count, sign, direction and filter-law errors | 0 (own) | 0 of 11, 0 of 7, 0 of 2, 0 of 9 / 0 of 11, 0 of 7, 0 of 2, 0 of 9 | tt / ss | loop bench, CI 980317b | transistors |
| power of the analog blocks in the loop | <= 30 mW | 2.927 mW | tt | loop bench, CI 980317b | transistors |
| model against transistors on the same phase step: largest difference over the slewing edges, share of the step | <= 20 % | 9.1 % / 8.8 %; ff open (no transistor run there) | tt / ss | loop bench, CI 980317b (the model aimed at the transistor run's divider cycle) | model and transistors |
| cold start to the lock flag (band search, calibration), FCW 20 + 1/128 | <= 4 us | 3.092 / 3.076 / 3.128 us | tt / ss / ff | model bench, CI 17ff24c (channel checked: mean ratio 20.0078) | model |
| relock after a 5 % FCW step, the worst over start phases (review R18), with the model's divider holding on dh, which rufel_analog's divider does not have (signoff/pending divider_hold); with the divider as built, relock is failing at every corner | <= 1 us | 0.840 / 0.896 / 0.968 us | tt / ss / ff | model bench, CI 17ff24c: 12 relocks a corner from a preset lock given the band law, 8 start phases across the reference period at FCW 20.3125 x 1.05 (0.712 to 0.776 / 0.712 to 0.896 / 0.712 to 0.728 us) and 4 at the slowest fine step's pair 16.25 x 1.05 (0.720 to 0.840 / 0.712 to 0.716 / 0.712 to 0.968 us; the worst at tt and ff) | model |
| tracking bandwidth, worse of the 4.0 and 6.0 GHz bands, FINE_REF 14 | <= 5 MHz | 3.940 / 3.823 / 3.907 MHz | tt / ss / ff | model bench, CI 17ff24c (linearised loop, both TRACK gains as the logic scales them; the worse of the detector jitter estimated, 0.716 ps, and seen, 1.2 ps: 2.644 / 2.576 / 2.624 MHz at 1.2 ps) | model |
| spur at FCW 20 + 1/128 after the cold start's own calibration | <= -35 dBc (stretch -40) | -53.87 / -47.72 / -51.40 dBc | tt / ss / ff | model bench, CI 17ff24c (the cold run's last 256 reference cycles) | model |
| time error at the detector after lock at the fractional channel FCW 20.3125 (cold start, the logic as shipped), pk-pk over the last 256 reference cycles | <= 10 ps (own) | 3.50 / 3.30 / 3.34 ps (lock flag at 2.628 us; g at the flag +0.48 / -0.06 / +0.53 % of 1/kg) | tt / ss / ff | model bench, CI 17ff24c | model |
| g at the lock flag against the fitted DTC law's 1/kg | (0.25 % in tracking, plan) | +0.56 / +0.34 / +0.45 % at the flag, +0.53 / +0.10 / +0.60 % at the run's end | tt / ss / ff | model bench, CI 17ff24c (RB_G read back; ss's cold start calibrates on the fraction below its integer, the side its band holds, R24) | model |
| logic: closed-loop bench (22 cases around the event model) | 0 failed checks | 19 (13 g readings 0.25 to 0.58 % off, tolerance 0.25 %, the LMS at its statistical bound, and a move of 0.30 % through a relock; relocks over 250 cycles: relock_slow 1 of 32, fine_big 1 of 4; one relock on the band beside the nearest; L1 from g = 0.90 ends in cal_fail, signoff/pending lms_far_g) | - | signoff's logic bench (`make -s logic-bench`, 2026-12-23) | logic and event model |
| logic: relock from 8 start phases in the closed-loop bench, typical / 0.25 of typical fine step | 250 cycles | 178..194 / 178..210 cycles | - | the same bench, case relock_phase | logic and event model |
| cases C1 (8 start phases, cold start and relock), R2 (FCW 16.0, 24.0), R24 (cold starts by a band's fine-range edges) and R25 (relocks of +-5 % at both ends of the range) on the ngspice model | 4 / 1 us | all 20 met at tt: C1 cold 2.628 us, relock 0.712 to 0.720 us; R2 3.268 / 3.076 us; R24 3.140 / 3.076 us (g 0.54 / 0.33 % off at lock); R25 0.712 to 0.776 us; ss and ff not rerun (signoff/pending) | tt | `make model-cases MODEL_CASES_CORNERS=tt`, doc/model_cases.md (generated, 2026-12-21) | model |
| logic: unit benches, unknown outputs after reset | 0 / 0 | 0 / 0 | - | `make -C rtl test` (Icarus, Verilator, Yosys) | logic |
| phase detector threshold at the pins | +-2 ps (own) | -0.25 / +0.21 / -0.76 ps at tt / ss / ff (driven by an inverter pair; with the DTC's own output path -1.14 ps at tt in the loop bench's detector deck, signoff/pending bbpd_edge) | all | bbpd bench, CI 980317b (ref_clk and late with their own wire) | transistors |
| divider count errors, ratios 15..25 | 0 (own) | 0 | all | divider bench, CI 980317b (div_r loaded as the clk_div clock root) | transistors |
| output duty cycle at 6 GHz / 4 GHz | 45..55 % (own) | 50.53..52.99 / 50.35..51.93 % | all | outbuf bench, CI 980317b | transistors |
| DCO edge moved by the fine carry 128 -> 127 / 64 -> 63 through the code drivers | +-0.5 ps (own) | -0.51 / -0.94 / -0.24 ps (missed at tt and ss) and -0.26 / -0.44 / -0.13 ps | tt / ss / ff | dco_carry bench, CI 980317b | transistors |
| jitter, flow (route, slack, logic power) | see limits | open | - | not built yet | - |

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
about 4 hours); `make dtc-mismatch-full` (every code of the dtc_mismatch bench's worst seed
through pg at ss, about 80 minutes on two cores; it writes doc/dtc_mismatch_full.md, not run on
this netlist yet); `make reach`
(the highest DCO frequency the logic puts on the divider and counter, from the dco bench's
tables); `make wire-margins` (every row at 0.15 fF, doc/margins.md); the crossings by
`tclsh scripts/crossings.tcl config build/xing` and `signoff sim build/xing/rufel_xing.toml
BENCH --corner sc_hi` (sc_lo, fh_lo, fh_hi; datasheet, Crossings); `make model-cases` (cases C1 and R2 on the ngspice model at tt, ss and ff, 3 to
4 CPU minutes a run and 8 a corner's characterisation, about 2 hours on two cores; its record is
doc/model_cases.md, generated by it). `make lock-plot` draws the lock transient from the last `make loop`
(matplotlib).

### Minutes a bench and corner

Measured on this machine (8 cores) in `.ci/run` on a clean clone of commit 17ff24c, with an
empty HOME, on 2026-12-23, nothing else running: the whole run 26.7 wall minutes (SIGNOFF OPEN,
exit 0, spec 34 of 43, the three faults caught), of which the benches of `signoff run` 19.1 (up
to eight jobs at once, the loop and model benches two ngspice processes each) and the planted
faults 4.6 (signoff's own figures), the build, the project's own tests and the rest 3.0. Wall
minutes of each bench's run folder, from its first file to its last.

| bench | tt | ss | ff | threads | note |
|---|---|---|---|---|---|
| dco | 5.4 | 5.3 | 6.0 | 1 | tuning curves, every band; a run's step its expected period / 120 |
| dtc | 11.2 | 11.8 | 17.3 | 1 | 1.5 ps steps at ff: the longest single job; KLU and vntol 0.1 mV |
| dtc_mismatch | - | 1.8 | - | 1 | ss only (10 fixed seeds, short runs); tt and ff print skipped_corner |
| loop | 18.4 | 17.3 | 0.0 | 2 | settling run with the PG deck of its corner (R11), transistor run, model comparison; at ff it stops before its runs and says why (signoff/pending lock_corners) |
| model | 9.1 | 9.0 | 10.5 | 2 | characterisation, two cold runs (FCW 20 + 1/128 and the fractional 20.3125) and 12 relocks from a preset lock (R18: 8 start phases, 4 at the slowest fine step) |
| divider | 2.6 | 2.7 | 2.5 | 1 | div_r loaded as the clk_div clock root (R21); top clock 1.1 times the logic's reach |
| fcnt | 0.7 | 0.8 | 0.8 | 1 | |
| dco_carry | 1.4 | 1.5 | 1.5 | 1 | review R13 |
| bbpd | 1.3 | 1.2 | 1.0 | 1 | dtc_out through a copy of the DTC's output stage |
| outbuf | 0.1 | 0.0 | 0.0 | 1 | under 0.1 minutes |
| logic | 3.4 (no corners) | - | - | 1 | unit benches, reset test, closed-loop bench (22 cases) |
| faults | 4.6 | - | - | 2 a corner | dtc_cg1_k5 reruns the model bench at tt, ss and ff (its runs stop at FAILED); bbpd_latch_swap reruns the bbpd bench at tt, ss and ff; logic_lms_pairing under 0.1 (signoff's figure for the three: 273 s) |

The loop bench's two transistor corners remain the critical path (17 to 19 minutes); the CI runs
of commits 6a580bc and 32fb52f, before, took 26.5 and 27.4 minutes with the same benches. Earlier runs on
this machine took longer: the CI run of commit 66735fe 58.1
minutes (loop 42.6 / 42.1, with a model-cases run outside CI sharing the machine), that of
commit 76732e3 64 minutes (a segmented fine DAC since taken out).

## The closed loop: two runs

The whole transistor loop (about 1,000 BSIM-CMG devices) costs 55 to 100 ms a time point here,
so 80 reference cycles on transistors would take hours a corner. The loop bench therefore uses
the specification's two-run form, both runs started together (the first failure of either stops
the other):

- the settling run: behavioural oscillator, divider (latency 0, as the transistor divider) and
  precharge generator, fitted at that corner to the transistor DCO (band, fine code and Hz per
  LSB measured in the same bench), with the DTC, its bias and the phase detector as transistors
  and the logic co-simulated as built (the transistor run's logic too), from preset codes and
  a +40 ps phase error, about 80 reference cycles: lock_err_ps, settle_ns;
- the transistor run: every analog block as transistors (`analog/rufel_analog.sp`, every logic
  bit through a codebuf, the fine code through codedrv), the logic co-simulated, one ngspice run: a 27 ns lead-in with the
  reference off, then ten reference cycles from a +7 ps phase step: tr_init_err_ps, tr_err_ps
  (peak over the cycles, at most 10 ps), tr_count_errors, tr_sign_errors, tr_dir_errors
  (fine-code moves against their decision, at the logic's pins and in the DCO's period), the
  filter-law check of every update, power_mw and the CPU a point; then agree_pct, the model
  (`scripts/model.tcl`, model::phase_step) started the same way, with numbers fitted from this
  bench's own runs: aimed at the same divider cycle (the same modulator state, ratios and DTC
  codes on every compared edge, checked) and with the transistor run's own reference error.
  The step response of a bang-bang loop is its slew to zero, so agree_pct is the largest course
  difference over the edges before either course first comes within one proportional step of
  zero, as a share of the step; both courses must cross zero within the ten cycles, at most one
  edge apart, with at least three slewing edges compared, or there is no figure and the bench
  fails.

The transistor run places its own reference in the same run: the lead-in stops at 27 ns
(`stop when time > 27n`), writes the DTC and DCO edges so far, and `scripts/loopmeas.tcl`
(`place`, called by ngspice's `shell`) sets the reference through `alter` of the two sources its
expression reads: the period FCW times the DCO's in-loop period (a least-squares period over
the lead-in's last 10 ns, so the loop starts with no frequency error), the first edge 7 ps before the DTC edge that follows the last one; the run then
resumes (d_cosim keeps its state). Maximum step 3.9 ps (50 steps a DCO cycle), with the logic's
card at 5 ps delay and irreversible = 1 (at 1 ps the logic was rewound 5 times in 4 cycles).
At tt (signoff sim, 2026-12-21, 7 to 9 processes on 8 cores): 33.6 wall and 53.4 CPU minutes;
the transistor run 18,941 points in 1,553 CPU s, the settling run 1,578 CPU s (its PG deck 379,
one set-up, the run 1,103) alongside; at ss 33.4 wall and 55.1 CPU minutes. The model comparison
takes its fitted numbers from the bench's own runs (the DCO runs that find the channel's codes,
the settling run's PG deck for the DTC's law, the model bench's detector deck) and runs in a few
seconds after both.

The lock transient (settling and transistor runs, tt, drawn by `make lock-plot` from an earlier
`make loop` of the previous bench form):

![lock transient](doc/img/lock_transient.png)

## The model

`scripts/model.tcl` (bench `model`) characterises the blocks at its corner on transistors (DCO
period law f(b, fine) = 1/(Tc(b) + kT(b)*(fine - 128)), the DTC delay law
D(c) = d0 - kg*c*Tdco/128 + inl(c), the detector's threshold and delays), fits the behavioural
loop (a Verilog-A DCO whose state is its phase, d(phase)/dt = f(band, fine), so that the
trapezoidal rule is exact for a constant frequency at any step, with a time point just past each
rising crossing; one Verilator core for divider, PG and ICS-DTC, detector and frequency counter;
and the chip's RTL through d_cosim, with its own parameter defaults) and runs a cold start (its
last 256 reference cycles, after the chip's own calibration, give the spur), a second cold start
at the fractional channel FCW 20.3125 (the time error left at the detector), relocks and the
linearised tracking loop. It prints the fitted numbers beside the laws.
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
