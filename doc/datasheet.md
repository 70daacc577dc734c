# RUFEL datasheet (pre-layout, ASAP7 predictive models)

A 4.0 to 6.0 GHz fractional-N clock generator from a 250 MHz reference, 0.7 V +-5 %,
-40 to 125 C. Every figure below gives its corner, the run that made it, and whether it comes
from the transistors (schematic with estimated wire loads, no layout) or from the model. The
corners: tt (0.70 V, 25 C), ss (0.665 V, 125 C), ff (0.735 V, -40 C); passives +-15 % with the
corner. Figures marked "open" are on `signoff/pending`; a figure that CI's `signoff run`
produces is also written to `build/signoff/rufel/` by each run.

## Interface

| pin | direction | what |
|---|---|---|
| ref_in | in | 250 MHz reference |
| clk_out | out | 4.0 to 6.0 GHz clock into 50 fF plus wire |
| en | in | enable of the oscillator and the bias |
| vdd, vss | supply | 0.7 V +-5 % |
| register port | in/out | addr[4:0], wdata[31:0], wr, rdata[31:0] on clk_ref (map below; every field in `rtl/rufel_pkg.sv`) |
| lock, irq | out | lock flag and interrupt (on lock, loss, band_fail, cal_fail, a relock past its budget, a fallback or relock by itself, when enabled; STATUS and IRQ registers) |

## Registers

| addr | name | access | reset | what |
|---|---|---|---|---|
| 0x00 | ID | RO | 0x52464C02 | "RFL", version 2 |
| 0x01 | CTRL | RW | 0x00 | [0] run, [1] hold, [2] preset, [3] force_band, [4] lms_en, [5] irq_en; 0x31 is the cold start |
| 0x02 | FCW | RW | 0x00140000 | 5.16 frequency control word, integer part clamped to 16..24; a write after the first lock relocks |
| 0x03 | BAND | RW | 0x20 | preset or forced band |
| 0x04 | PRESET_INT | RW | 0x08000000 | integrator preset, Q8.20 fine codes |
| 0x05 | G | RW | 0x4000 | DTC gain g, Q2.14, 0.75..1.35: the LMS's start |
| 0x06..0x09 | ACQ_BETA, ACQ_ALPHA, TRK_BETA, TRK_ALPHA | RW | 64, 8, 1/16, 1/512 codes | loop filter gains, Q8.20 codes |
| 0x0A | ACQ_CYCLES | RW | 128 | ACQUIRE's length after a start |
| 0x0B | LMS_CFG | RW | 0x10060E66 | the LMS's mu gear and CALIBRATE's length (256 updates) |
| 0x0C | LOCK_CFG | RW | 0x08143820 | lock detector thresholds over 64-decision windows (S the sum of the +-1 decisions, T the sign changes): [5:0] quiet \|S\| <= 32, [21:16] quiet T >= 20, [13:8] loss \|S\| >= 56, [29:24] loss T <= 8 |
| 0x0D | SEQ_CFG | RW | 0x32206440 | BIAS cycles, band settle, gear stage length, ACQUIRE after a relock, windows for lock and loss |
| 0x0E | IRQ | W1C | 0 | [0] lock rose, [1] lock lost, [2] band_fail, [3] cal_fail, [4] a relock missed its budget, [5] a fallback or relock by itself |
| 0x0F | FINE_CFG | RW | 0 | [9:0] FINE_REF: 14 for the reset gains (0 leaves the gains unscaled, and the tracking bandwidth then exceeds 5 MHz), [25:16] KF_PRESET |
| 0x10 | STATUS | RO | - | [3:0] state, [4] lock, [5] lost, [6] band_fail, [7] cal_fail, [8]/[9] integrator rail low/high, [10] TRACK gains, [11] LMS held, [12] relock armed, [13] calibration fraction, [14] gear shift, [15] LMS slew, [19:16] gear stage, [24:20] LMS mu, [25] rl_late, [26] self |
| 0x11..0x16 | RB_CODES, RB_INT, RB_G, RB_SEARCH, RB_SLOPE, RB_FINE | RO | - | readback: band and fine code, integrator, g, the search's band, count and slope, kf and r |
| 0x17 | RELOCK_CFG | RW | 0x3E402D3C | [7:0] RL_A 7.5 and [15:8] RL_B 0.176 DCO periods: the realignment's first ratio N1 = round(2*FCW - RL_A - RL_B*FCW); [23:16] RAIL_N 64: updates at a rail before the fallback, updates in LOST before a relock by itself; [31:24] RL_BUDGET 62: 248 reference cycles |
| 0x18 | PRESET_LAW | RW | 0 | [9:0] BAND's count at fine 128 over 32 cycles (16*f/f_ref), [25:16] the count step to band + 1: a preset start given them relocks on an FCW write |

States (STATUS[3:0]): 0 RESET, 1 BIAS, 2 BAND_SEARCH, 3 ACQUIRE, 4 CALIBRATE, 5 TRACK, 6 LOCKED,
7 LOST, 8 RELOCK, 9 FAILED, 10 ALIGN.

## Start-up and relock

Cold start (loop stopped, one write a cycle): FCW, FINE_CFG = 0x0000000E (FINE_REF 14), then
CTRL = 0x31; wait for irq: lock (LOCKED), or band_fail / cal_fail (FAILED). In reference cycles
(4 ns) with the other registers at their defaults: BIAS 64, band search about 206 (the band's
fine step counted for FINE_CFG), ACQUIRE 128, CALIBRATE 256 LMS updates (at most 384 cycles),
then TRACK until the lock detector's two quiet windows: 655 cycles (2.6 us) at best. Near an integer channel ACQUIRE and CALIBRATE run on n + 1/8 or n - 1/8, the side the
band's fine range holds, then ACQUIRE again (32) on the channel. An FCW write before the first
lock restarts the cold start.

Relock (an FCW write after the first lock; or after a preset start given PRESET_LAW and
KF_PRESET):

| step | reference cycles | what |
|---|---|---|
| RELOCK | 52 | band predicted from the band law (7), the predicted band counted (4 + 4 + 16), its neighbour towards the target (4 + 16); the nearer taken |
| ALIGN | about 12 | integrator preset from the last locked point by the band law (a preset off the band's fine range moves the band once); the divider held after a div_r (pin dh; the transistor divider has no hold yet, signoff/pending divider_hold) and released on a reference edge at least two cycles later, its first ratio from RELOCK_CFG so that the DTC edge lands on a reference edge within about a DCO period |
| ACQUIRE | 32 | gear shift restarted from the ACQUIRE gains, g kept; divider slips at a rail, never a ratio below 16 |
| TRACK to LOCKED | 80 or more | the lock detector's two quiet windows once the gear shift has ended |

A channel change whose predicted band lies more than 8 bands (REL_SPAN) from the band found
runs the full binary search and bracketing walk in RELOCK instead (about 90 cycles more; in the
band search's unit bench a relock from FCW 17.0 to 24.0 took 140 cycles against 52): the band law
is a straight line while the band step grows with frequency, and on long jumps it predicted bands
the counter cannot read (review X2).
Budget 1 us (248 cycles, RL_BUDGET): a relock not locked by then sets STATUS[25] and IRQ[4].
Rails: 64 updates at a rail in ACQUIRE, CALIBRATE or TRACK fall back to the full search; 64
updates in LOST (a drift past the fine range) start a relock by itself from the current band;
either sets STATUS[26] and IRQ[5]. Relock times from every start phase: Loop figures (model)
and Logic figures (closed-loop bench).

## Block figures (transistors, each block's own bench)

Each block's own bench (`bench/NAME.sp`), run once outside CI at each
corner, no mismatch, on the schematic with estimated wire loads. CI reruns these benches at
every corner through `signoff run`; its figures are in `build/signoff/rufel/` and govern.

| block | figure | tt | ss | ff | run |
|---|---|---|---|---|---|
| bbpd | decisions of the wrong sign, 0.05 ps to 1 ns from the threshold | 0 | 0 | 0 | bbpd bench |
| bbpd | threshold at the pins (skew), dtc_out through a copy of the DTC's output stage, ps | -1.15 | -1.25 | -1.29 | bbpd bench, signoff sim 2026-12-22 |
| bbpd | resolution, ps (least offset tried) | 0.050 | 0.049 | 0.050 | bbpd bench |
| bbpd | power, uW at 250 MHz | 1.16 | 1.08 | 1.30 | bbpd bench |
| outbuf | duty cycle at 6 GHz into 50 fF, % | 51.07 | 52.22 | 50.51 | outbuf bench |
| outbuf | power at 6 GHz, mW | 0.225 | 0.222 | 0.230 | outbuf bench |
| divider | count errors, ratios 15..25 at the top clock (9.79 / 6.82 / 16.46 GHz: 1.1 times the logic's reach without the relock's span bound, Crossings below) and 3.6 GHz | 0 | 0 | 0 | divider bench, signoff sim 2026-12-22 |
| divider | pipeline (ratio at edge k sets interval k to k+1), cycles | 0 | 0 | 0 | divider bench |
| divider | power at the top clock, mW | 0.032 | 0.030 | 0.043 | divider bench |
| dco (drivers) | edge moved by the fine carry 128 -> 127, ps (limit +-0.5) | -0.51 | -0.94 | -0.24 | dco_carry bench, CI run of commit a62ff18 |
| dco (drivers) | edge moved by the fine carry 64 -> 63, ps | -0.26 | -0.44 | -0.13 | dco_carry bench, the same run |
| dco (drivers) | fn7's arrival at the DAC less fn0's, ps | 1.70 | -0.88 | 3.49 | dco_carry bench, the same run |
| fcnt | counter errors at the top clock (9.79 / 6.82 / 15.5 GHz; ff's 15.5 GHz is the highest at which it counts) | 0 | 0 | 0 | fcnt bench, signoff sim 2026-12-22 |
| fcnt | DCO cycles a wrap | 48.00 | 48.00 | 48.00 | fcnt bench |
| fcnt | power running, mW | 0.041 | 0.038 | 0.059 | fcnt bench |

DTC mismatch (row dtc_inl, ss): the dtc_mismatch bench draws 10 fixed seeds (ngspice `.option
seed`, every device's delvtrand; an instance of m devices at sigvt/sqrt(m)), measures each seed's
16 unit currents I(V), CG1's current, the bias and C(V) in short runs, and composes every code's
delay by the ICS law; the figure is the worst seed's peak-to-peak INL over the 250 ps range
(codes 0..128 at 4 GHz) after the least-squares gain and offset: 0.728 ps, seed 3 (seeds 0.17 to
0.73 ps; 0.166 ps without mismatch, 0.219 ps over 0..175; signoff sim at ss, 2026-12-22). The
composition leaves out what varies within a coarse step beyond the unit currents (each unit's
switch charge, the pg's pch_e/pch skew): `make dtc-mismatch-full` runs every code of the worst
seed through pg on transistors and records the difference in doc/dtc_mismatch_full.md
(generated); no record on this netlist yet (signoff/pending dtc_mismatch_full).

## Crossings

Each block's shortest bench run once outside CI at the specification's crossings
(`tclsh scripts/crossings.tcl config build/xing`, then `signoff sim build/xing/rufel_xing.toml
BENCH --corner X`, 2026-12-22): sc = ss process, 0.665 V, -40 C; fh = ff process, 0.665 V,
125 C; _hi / _lo the passives (R, C and the wire loads) at +15 / -15 %.

| block | figure | sc_hi | sc_lo | fh_lo | fh_hi |
|---|---|---|---|---|---|
| bbpd | threshold at the pins through the DTC's output stage, ps (+-2) | +0.09 | -0.52 | -1.91 | -1.63 |
| divider | count errors at 9.36 (sc) / 9.57 (fh) GHz and 3.6 GHz; latency | 0; 0 | 0; 0 | 0; 0 | 0; 0 |
| fcnt | count errors, wrap | 0, 48 | 0, 48 | 0, 48 | 0, 48 |
| outbuf | duty at 6 / 4 GHz, % | 51.2..51.7 / 50.8..51.2 over the four | | | |

The DTC fails the crossing fh_lo (review X1): the precharge reaches the threshold before in_dtc
at the top codes (code 175 466 ps and code 152 109 ps before it; a quick deck of the DTC core
with ideal controls, 2026-12-22); at sc_hi the code-0 delay grows to about 0.92 ns, which leaves
the reset a short window at ratio 16. A MOS capacitor for C mended every crossing of the dtc bench
(every code after in_dtc by 123.9 ps or more; reset window at ratio 16 0.561 ns at ss and 0.381 ns
at ss, -40 C) but slowed the model's relocks (the worst at tt 0.904 us, one start phase at ff not
relocked), so it is not in this version (signoff/pending review_X1, review_R22). The DCO and its
carry bench were not run at the crossings (signoff/pending crossings).

The logic's reach (review X2): `make reach` emulates the band search, the relocks, ALIGN and
tracking on each corner's dco bench table and gives the highest DCO frequency the logic puts on
the divider and the counter for channels 4.0 to 6.0 GHz: 6.99 / 6.19 / 6.67 GHz at tt / ss / ff
(the dco bench's tables, signoff sim 2026-12-22), with a relock predicted more than
8 bands from its found band running the full binary search (REL_SPAN): without that bound a relock
from the low channels to 6.0 GHz predicted band 63 at ff, counted at 14.47 GHz, which the logic
reads modulo 12 GHz. The divider and counter benches run above that reach. Outside it: a BAND
register written by hand, and channels above 6.0 GHz (the FCW register allows up to 6.25 GHz).


## Loop figures

Since this version sign-off runs with the wire loads doubled (0.30 fF a net at tt). The first
table gives the runs at the doubled loads on 2026-12-20 ("sim": `signoff sim signoff/rufel.toml
BENCH --corner C` on the working tree of that day); the older rows further down are at 0.15 fF
unless marked, from the earlier bench forms.

| figure | value | corner | run | source |
|---|---|---|---|---|
| settling run: lock error, last 32 of 80 cycles, from +40 ps | 5.08 / 5.92 ps; ff 4.98 ps (the settling run alone with chgtol 1e-17, outside CI: the ff loop does not fit CI, signoff/pending lock_corners) | tt / ss / ff | loop bench, CI run of commit 980317b on a clean clone (PG delays measured at the corner; ACQUIRE gain registers 2.25 and 9/64, scaled by the logic to 2.09 / 1.26 codes) | behavioural DCO, divider (latency 0), PG; transistor DTC, bias, detector |
| settling time to within 10 ps | 60.0 / 60.0 ns; ff 76.0 ns | tt / ss / ff | the same runs | as above |
| transistor run: start, peak, last error (ten cycles from about +7 ps) | +6.39, 6.76, -3.16 / +7.59, 7.59, -2.90 ps; ff not run (signoff/pending lock_corners) | tt / ss | loop bench, CI run of commit 980317b (the fine code through codedrv) | transistors |
| transistor run: count / sign / direction / filter-law errors | 0 of 11 / 0 of 7 / 0 of 2 / 0 of 9; ss 0 of 11 / 0 of 7 / 0 of 2 / 0 of 9 | tt, ss | the same runs | transistors |
| in-loop DCO period (least squares over the lead-in's last 10 ns) and the reference it sets (FCW x Tdco) | 197.453 ps, 249.330 MHz (the reference within 0.2 ppm of FCW times the period) | tt | the same run's lead-in | transistors |
| analog power in the loop | 2.927 / 1.873 mW | tt / ss | the same runs | transistors |
| model against transistors on the same phase step: largest course difference over the slewing edges (before either course comes within one proportional step of zero), share of the step | 9.1 % / 8.8 % (5 slewing edges each; both courses cross zero at edge 6 / 7); ff open | tt / ss | loop bench, CI run of commit 980317b (fits from the bench's own runs; the model aimed at the transistor run's divider cycle, same ratios and codes on every compared edge) | model and transistors |
| cold start to the lock flag (band search, calibration), FCW 20 + 1/128 | 3.092 / 3.076 / 3.128 us | tt / ss / ff | model bench, CI run of commit 17ff24c (channel checked; the phase-state DCO) | model |
| g at the lock flag against the fitted DTC law's 1/kg (RB_G read back) | +0.56 / +0.34 / +0.45 % at the flag; +0.53 / +0.10 / +0.60 % at the run's end | tt / ss / ff | the same runs | model |
| relock after a 5 % FCW step, the worst over start phases (R18), with the model's divider holding on dh, which rufel_analog's divider does not have (signoff/pending divider_hold); with the divider as built, relock is failing at every corner | 0.840 / 0.896 / 0.968 us | tt / ss / ff | the same runs: 12 relocks a corner from a preset lock given the band law, 8 start phases across the reference period at 20.3125 x 1.05 (0.712 to 0.776 / 0.712 to 0.896 / 0.712 to 0.728 us) and 4 at the slowest fine step's pair 16.25 x 1.05 (0.720 to 0.840 / 0.712 to 0.716 / 0.712 to 0.968 us) | model |
| tracking bandwidth, worse of the 4.0 and 6.0 GHz bands, FINE_REF 14 | 3.940 / 3.823 / 3.907 MHz | tt / ss / ff | model bench, CI runs of commits 980317b, 66735fe and 17ff24c, the same figures (linearised loop, both TRACK gains as the logic scales them; the worse of the detector-input jitter estimated from the plan's budget terms, 0.716 ps rms, and the 1.2 ps the logic's bench sees: 2.644 / 2.576 / 2.624 MHz at 1.2 ps; no .noise run) | model |
| spur at FCW 20 + 1/128 after the cold start's own calibration (worst tone; fundamental) | -53.87 / -47.72 / -51.40 dBc | tt / ss / ff | model bench, CI run of commit 17ff24c, the cold run's last 256 reference cycles | model |
| time error at the detector after lock at the fractional channel FCW 20.3125 (cold start, the logic with its own parameter defaults), pk-pk over the last 256 reference cycles | 3.50 / 3.30 / 3.34 ps (-2.93..+0.57 / -2.84..+0.46 / -2.98..+0.36 ps); lock flag at 2.628 us; g at the flag +0.48 / -0.06 / +0.53 % of 1/kg | tt / ss / ff | model bench, CI run of commit 17ff24c (the frac run) | model |
| cases C1 (8 start phases: cold start, relock), R2 (FCW 16.0, 24.0), R24 (cold starts by a band's fine-range edges), R25 (relocks of +-5 % at both ends of the range) | all 20 met at tt: C1 cold 2.628 us, relock 0.712 to 0.720 us; R2 3.268 / 3.076 us; R24 3.140 / 3.076 us; R25 0.712 to 0.776 us; ss and ff not rerun | tt | `make model-cases MODEL_CASES_CORNERS=tt`, doc/model_cases.md (generated, 2026-12-21) | model |
| DCO law fit error at its measured points | 0.08 / 0.16 % | tt / ss | model bench, sim | model against transistors |
| DTC gain ratio and INL (codes 0, 88, 175) in the model's fit | 0.996, 0.20 ps / 0.990, 0.014 ps | tt / ss | model bench, sim | transistors |
| detector threshold in the model's fit (dtc_out through the DTC's own output path) | -1.14 / -1.24 / -1.30 ps | tt / ss / ff | model bench, CI run of commit 980317b (ref_clk and late with their own wire) | transistors |
| DTC range, step at 4 / 6 GHz, latency, INL over 9 sampled codes | 340.59 ps, 1.948 / 1.296 ps, 3.712 ns, 0.81 ps | tt | dtc bench, sim | transistors |
| pg / dtc / bias power at 6 GHz | 0.123 / 0.137 / 0.038 mW | tt | dtc bench, sim | transistors |
| detector threshold at the pins, power | -0.52 ps, 1.39 uW | tt | bbpd bench, sim | transistors |
| divider: count errors, latency, least high time, power at 7.5 GHz | 0, 0 cycles, 2.04 cycles, 0.042 mW | tt | divider bench, sim | transistors |
| fcnt: count errors, cycles a wrap, power | 0, 48, 0.051 mW | tt | fcnt bench, sim | transistors |
| output duty at 6 / 4 GHz, power | 51.30 / 50.86 %, 0.227 mW | tt | outbuf bench, sim | transistors |

## Logic figures

| figure | value | run | source |
|---|---|---|---|
| cold start to the lock flag | 583 to 931 reference cycles (2.33 to 3.72 us) over the bench's cases | closed-loop bench (`make -s logic-bench`, 2026-12-23) | logic and event model (typical figures typed in) |
| relock after an FCW write | 178 to 194 reference cycles from 8 start phases at the typical fine step, 178 to 210 at 0.25 of it (case relock_phase); 178 to 214 in 11 relocks of +-5 % at both ends of the range (relock_edge) | the same bench | logic and event model |
| relock by itself after a drift past the fine range | loss, the relock by itself and lock again 219 and 256 cycles after the rail (ramps of 0.55 % at 0.125 ppm a cycle, both rails) | the same bench, case drift_rail | logic and event model |
| cold starts at FCW 16.0 / 24.0 / 24.99 | 2.80 / 2.78 / 2.78 us, nearest band | the same bench, case R2ends | logic and event model |
| near-integer cold starts with FINE_CFG = 14 and the fine step 1 and 2 times the event model's typical (FCW 20 + 1/1024, 24.0, 24 - 1/1024) | 3.13 to 3.22 us, lock held 2000 cycles more; relocks of 5 % written 53 cycles after the lock: 178 cycles in 3 of 4, one over 250 | the same bench, case fine_big | logic and event model |
| g at the lock flag against the right g | 0.19 to 0.26 % rms at the flag, 0.13 to 0.19 % 250 cycles later; six of the bench's readings outside 0.25 % | the same bench (rms from 25 starts a channel, a copy of the bench outside CI) | logic and event model |
| tracking gains | beta 1/16 code, alpha 1/512 code: 0.065 ps a decision at 5.08 GHz | rufel_pkg header | logic |
| failed checks of the closed-loop bench | 19, in 10 of 22 cases (g readings 0.25 to 0.58 % off in preset, R2ends, C1, R5, relock_slow, relock_phase, cal_edge, relock_edge, fine_big, and a move of 0.30 % through a relock; relock_slow 1 of 32 and fine_big 1 of 4 relocks over 250 cycles; one relock on the band beside the nearest; L1 from g = 0.90 ends in cal_fail: signoff/pending lms_far_g) | the same bench | logic and event model |

## Earlier loop figures (previous bench forms)

| figure | value | corner | run | source |
|---|---|---|---|---|
| lock error, last 32 of 80 cycles, from +40 ps | 4.93 ps | tt | loop bench, `make loop`: settling run | behavioural DCO, divider, PG fitted at tt; transistor DTC, bias, detector |
| lock error, last 32 of 80 cycles, from +40 ps | 7.34 ps | ss | loop bench in `signoff run`, clean clone of the pending-list commit: settling run | as above, fitted at ss |
| settling time to within 10 ps | 56 / 40 ns | tt / ss | the same runs | as above |
| DCO in the loop at fine 156, band 45, 2 ps step | 5.0702 GHz | tt | loop bench, `make loop`: held run | transistors |
| transistor run: start error, then error after ten cycles | +11.62 ps, then -7.43 ps | tt | loop bench, `make loop`: transistor run | transistors |
| divider count errors over ten cycles | 0 of 11 | tt | the same run | transistors |
| transistor run at ss: start, peak, last error; count errors; wrong signs | +10.00, 13.27, -10.49 ps; 0 of 11; 0 of 9 judged | ss | loop bench in `.ci/run` on a clean clone of commit ad24753 (repeated once on its measured edge) | transistors |
| detector decisions of the wrong sign | 0 of 7 judged (errors over 3 ps) | tt | the same run | transistors |
| analog power in the loop | 2.89 mW | tt | the same run | transistors |
| DCO: lowest / highest frequency | 2.24 / 10.62 GHz | tt | dco bench, outside CI | transistors |
| DCO: least band overlap | 59 % | tt | dco bench, outside CI | transistors |
| DCO: lowest / highest frequency, least overlap, power at the preset | 3.917 / 16.16 GHz, 59.1 %, 3.91 mW | ff | dco bench in `signoff run`, clean clone of the second commit | transistors |
| DCO: largest band step | 5.3 % | tt | dco bench, outside CI | transistors |
| DCO: fine step at 5.08 GHz | 1.32 MHz | tt | dco bench, outside CI | transistors |
| DCO power at 5.08 GHz | 2.33 mW | tt | dco bench, outside CI | transistors |
| DTC step at 6 GHz | 1.297 / 1.290 / 1.298 ps | tt / ss / ff | dtc bench, outside CI | transistors |
| DTC latency, div_r to dtc_out at code 0, 4 GHz | 3.67 / 3.77 / 3.59 ns | tt / ss / ff | dtc bench, outside CI | transistors |
| DTC range at 4 GHz | 340.6 / 338.7 / 341.1 ps | tt / ss / ff | dtc bench, outside CI (ss on an earlier form of the deck, same circuits) | transistors |
| DTC step at 4 GHz | 1.948 / 1.938 / 1.950 ps | tt / ss / ff | dtc bench, outside CI | transistors |
| DTC INL over its 9 sampled codes, after gain and offset | 0.78 / 0.43 / 0.76 ps | tt / ss / ff | dtc bench, outside CI | transistors |
| DTC reset window, ratio 16, code 0, 4 GHz | about 0.3 ns (plan 0.6 ns) | ss | dtc bench, outside CI | transistors |
| pg / dtc / bias power at 6 GHz | 0.098 / 0.136 / 0.038 mW | tt | dtc bench, outside CI | transistors |
| bias: vbp and unit current | 0.167 V, 1.48 uA / 0.143 V, 1.49 uA / 0.214 V, 1.44 uA | tt / ss / ff | operating point outside CI | transistors |

| DCO: lowest / highest frequency | 2.241 / 10.623, 1.312 / 6.875, 3.917 / 16.156 GHz | tt, ss, ff | dco bench, outside CI | transistors |
| DCO: largest band step | 5.30 / 5.90 / 4.45 % | tt / ss / ff | dco bench, outside CI | transistors |
| DCO: fine step at 5.08 GHz | 1.318 / 2.260 / 0.728 MHz | tt / ss / ff | dco bench, outside CI | transistors |
| DCO: fine range in band steps, least | 2.10 / 2.10 / 2.14 | tt / ss / ff | dco bench, outside CI | transistors |
| DCO, wires doubled: highest at ss / lowest at ff / overlap at tt | 6.194 GHz / 3.917 GHz / 40.7 % | ss / ff / tt | dco bench points outside CI | transistors |

The DCO's band step (up to 5.3 %) is wider than the plan's 3 %: a binary bank has to span the
4.9 to 1 range that the corners and doubled wires ask for; its fine range covers more than two
top band steps, so adjacent bands overlap by more than half. The fine step spans 0.73 to 2.26 MHz an LSB over the
corners at 5.08 GHz (plan: about 1 MHz), which the per-band proportional gain has to cover.

## Wire-load margins

Sign-off runs with the wire loads doubled (0.30 fF a net at tt) in place of extracted layout;
`make wire-margins` runs every row's bench at the specification's 0.15 fF a net and writes the
margins table, row by row and corner by corner, to `doc/margins.md` (generated; this version:
the CI run of commit 66735fe against a 0.15 fF run on a copy of the tree at commit 7ada21d,
2026-12-21). What it shows:

- Rows that pass at the doubled loads only: dco_carry_64 at ss (-0.80 ps at 0.15 fF against
  -0.44 ps), and dco_carry_skew at every corner (the fine bits' drivers are sized for the
  doubled wire); dco_carry_128 fails at both at ss (-1.56 against -0.94 ps).
- Rows with no figure at 0.15 fF in signoff's table (signoff writes none for a row when a corner
  gives none): relock (the model bench's preset starts at ss did not lock before their FCW write,
  a set-up tuned at the doubled loads; its logs give 0.840 us at tt and 0.968 us at ff, with the
  model's holding divider; relock at 0.15 fF is failing with the divider as built, which has
  no hold, not only unmeasured: signoff/pending relock_no_hold), and the
  loop bench at ss (its transistor run judged no DCO move: 0 fine-code moves, at least 1
  needed), so lock_corners and model_agreement have no ss figure there either; at tt the loop
  gives 4.09 ps (5.08 doubled) and agree_pct 17.6 % (9.1 %).
- fout_min at ff moves the other way, as expected (a lighter load raises the lowest band).

## Not yet characterised

The loop at ff (its runs stop with "timestep too small" at a reference edge); jitter (the noise
budget is not built); the logic's timing and power from the flow bench, not built yet. See
`signoff/pending`.
