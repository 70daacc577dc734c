# Design failures met, with cause and fix

Each entry: what failed, why, and what changed. Newest last within each block.

## Logic
- **Ratio one edge late.** The first timing contract put the ratio and the DTC code of edge j
  after the same falling edge of div_r (edge j-2), but the divider's one-cycle pipeline needs
  the ratio one edge earlier. Each code was then paired with the previous edge's residue, up to
  one DCO period wrong. The logic bench's edge model of the divider and DTC caught it. Fix: the
  ratio leaves one step before the code (parameters RATIO_LAT and CODE_LAT), and the contract
  says so.
- **Verilator's library named after the first source.** vlnggen names its output after the
  first `*.v` argument, and the sources are `.sv`. Fix: the Makefile joins the sources into one
  `rufel_cosim.v` and passes `-sv`.
- **Verilator library stopped on plusargs.** vlnggen's library gets no command line, so
  `$value$plusargs` halted it. Fix: plusargs are read only in the Icarus build; the Verilator
  build takes its presets as parameters.
- **A missing .vvp hangs ngspice.** d_cosim reports that it can't open the file, then the run
  hangs. Fix: the cosim targets depend on the .vvp or .so and run under a time-out, and the test
  counts a missing `failures = 0` line as a failure.
- **Icarus froze a forced expression.** The preset bench first drove the second top level's
  input with `force`, which Icarus evaluated once, so the logic never left reset. Fix: a
  continuous assignment to the hierarchical port.
- **A comment starting with "verilator" is a pragma.** Verilator stopped with BADVLTPRAGMA on a
  header line. Fix: reworded.
- **Unsized parameter values fail lint.** Decimal -G values are 32 bits, and -Wall reported
  WIDTHTRUNC on the narrower reset-value parameters. Fix: sized literals.
- **$fatal under d_cosim stops only the Verilog side.** ngspice runs on with frozen outputs and
  exits 0. Fix: a bench checks its log for FATAL (the wrapper's header says so).

- **Cold start never locked: ACQUIRE gains below the band search's residue.** With 0.75 and
  1/32 code the loop slipped cycles at up to 1.2 % off (about 70 decisions a slip) and TRACK's
  3/32 and 3/2048 code could not pull it in either; the lock detector rightly refused (closed-loop
  bench, every cold case timed out). Fix: ACQUIRE 64 and 8 codes, then a stepped gear shift
  (rufel_gear: beta and alpha halved a stage, stage 0 left on balanced decisions, hold and
  back-off rules, an alpha-only tail) to TRACK 1/16 and 1/512 code. LOCKED waits for the shift's
  end; the re-acquire after a calibration move cut to 32 cycles.
- **DTC gain LMS too noisy and too slow.** A constant mu of 2^-8 in CALIBRATE moved g at most
  2^-10 an update and left 0.68 % rms of noise: g was 0.3 to 1.9 % off at lock, and a right g
  beyond a clamp was never reached (no cal_fail, and a lock claimed with +-30 ps of residue);
  closed-loop bench, 19 failed checks. Fix: a mu gear in rufel_lms (slew at 2^-6 ended by the
  first block of 16 updates that moves g back, then mu about 1/(4n) down to 2^-14, back to the
  slew on three strong one-way blocks); CALIBRATE ending in the slew sets cal_fail; no LOCKED
  while the LMS slews. Two other slew-end tests (a count of signs, the block sum against its
  reach) read a balance with g 25 to 40 % off and were dropped. Left: 2 failed checks, both g at
  the lock flag outside 0.25 %, a statistical bound (rufel_pkg header, "LMS noise").
- **Lock detector's quiet-window counter wrapped.** A 4-bit count wrapped at 15, so the quiet
  flag dropped after 15 quiet windows (25 % quiet on coin flips). Found by tb_rufel_lockdet;
  fix: a 5-bit compare.
- **Icarus 13 evaluated a port expression with a package constant as 0** (the per-band gain
  scaling never started). Found by tb_rufel_seq; fix: every port expression became a named net.
- **Icarus dispatched nothing from a string case statement** ("VVP ERROR: %cmp/u operand width
  mismatch") in the closed-loop bench. Fix: an if chain; a log with "VVP ERROR" counts as a
  failed case.
- **The event model's band law was one step high above band 31** (band 63 at 10.88 GHz, the
  31 -> 32 step 7.8 %). The closed-loop bench's measure case caught it; fix in the law.
- **`solve` is a SystemVerilog keyword, and a ternary between two $sformatf strings came out
  empty in Icarus 13.** Fix: renamed; if/else.

- **g learned on one-sided decisions (review case R5's near-integer start, g 0.77 % off).**
  Closed-loop bench, case R5 at FCW 20 + 2^-10 (CALIBRATE on the calibration fraction 20 + 1/8,
  a DTC needing g = 1.1, from g = 1.0): while g was 10 % off, the residue's error (up to
  +-9 ps a cycle) made the decisions follow acc and hid a frequency error of about 0.16 code
  from the PI and from the gear shift, which ended on balanced-looking decisions. Once the slew
  brought g near 1.1 the phase sat 5 to 8 ps early for about 170 of the 256 CALIBRATE updates,
  every decision early. A sign LMS learns nothing there, yet g moved with the residue's pattern
  at the slew's and the first stages' mu (to 1.111) and the gear stepped on to 2^-10; when the
  phase came back, 90 updates at 2^-10 (time constant about 90) could not take out 0.8 %, and
  the LMS is held after the calibration fraction: g 1.10846 at lock. Not the residue
  statistics (the DTC requantiser's pattern at 1/8 correlates with acc by less than 0.02, a
  bias under 0.01 %) and not the pairing (per-cycle trace of acc, the mean, late and the time
  error). Fix: rufel_lms takes an update, and moves its gear, only while 3 to 13 of the last 16
  decisions are late (the slew alone still moves g, see the bench's attempt 1); CALIBRATE
  counts the updates taken, up to 1.5 times its cycles. R5's start: g 1.10077 and 1.09839 with
  the gear of A = 1/4 (lock after 814 and 823 cycles).
- **The LMS went back to its slew after lock.** In relock_slow (fine step 0.4, aim -750 ps) g
  drifted 0.8 % in 50 updates at 2^-10 right after the lock flag, three strong blocks followed,
  and the slew's 2^-6 moved g by 1 %; the relock then read g as having moved. Fix: once the lock
  flag has risen (rufel_seq's lms_settle), the gear goes on down to 2^-14 but never back to the
  slew.

- **No lock at 6.0 GHz at ss: the band search failed at band 63.** The search counts each band
  at fine code 128 and failed when it needed a band past 63; at ss band 63 gives 5.931 GHz
  there and 6.19 GHz at fine 0, so FCW 24.0 was inside the DCO's range and still gave band_fail
  (make model-cases, ss, r2_24, doc/model_cases.md). Fix: past an end band the search counts
  that band at the end of its fine range (fine 0 at 63, 255 at 0; the neighbour first when the
  binary search ended there, for the relock's slope) and takes it if the target lies within;
  the relock's steps alike (rtl/rufel_band.sv; tb_rufel_band case 5: targets within the end
  bands' fine ranges found, beyond them failed).

- **The relock's integrator preset without a fine step.** The band law's preset divides by kf;
  with no fine-step measurement and no KF_PRESET the first rufel_rlpre took Delta = 0, so the
  relock started from the old channel's integrator (138.75 where 112.5 was right in the
  sequencer's unit bench, case B: 259 cycles against 210). Fix: without a kf the preset is
  128.0, as before the law (case B: 243 cycles).
- **A relock by itself on a held rail never came.** The first rule started the relock from LOST
  after RAIL_N updates in a row at a rail; with the DCO 7 % off in the sequencer's unit bench
  (case U3) the phase slipped, the decisions alternated, the integrator left the rail and came
  back, and the run sat in LOST. Fix: LOST held for RAIL_N updates starts it, and a rail
  within the last 16 updates counts as at the rail for the fallback (case U3: loss at 92, the
  relock by itself at 156, the fallback to the full search at 548, lock at 1290 cycles).
- **rail_hi one code late.** The integrator clipped at 256 - 2^-20 while fn is 255 from 255.0
  up, so at the TRACK gain rail_hi came about 230 cycles after the DCO left its range (the
  closed-loop bench's drift case, found there). Fix: the integrator clips at 255.0.
- **The realignment's first ratio from the plan's latency law.** RL_A 9.0 (12 DCO periods less
  the 3 counted before the hold, plus half a period for the release's phase) left ACQUIRE's
  first DTC edge 191 to 352 ps early in the closed-loop bench's event model (relock_phase at
  FCW 21.328125; at the slow fine step 2 of 8 relocks over 250 cycles). Tried: the
  modulator's acc of that edge in N1 (round(x1 - acc) and round(x1 + acc)): the spread did
  not shrink (-191 to -467 and -13 to -352 ps). Fix: RL_A 7.5 (-4 to -164 ps; the slow step's
  8 relocks 178 to 226 cycles). The model bench's latency is the transistors' fit; RL_A is a
  register for that reason.

- **Relock at ff's slowest fine step near 1 us.** The model bench's relock row, the worst over
  start phases (R18), at ff: the slowest step's pair (16.25 to 17.0625, band 2 to 6, 0.32 MHz a
  code, KF_PRESET 5 and SLOPE_PRESET 3 counts) took 1.092 to 1.416 us in the bench's first form
  (signoff sim at ff on a copy of the working tree, 2026-12-21; the preset lock with TRACK gains
  1.5 and 1/64 code, the write 180 cycles after the CTRL write). Cause: at ff's lowest bands the
  band law's counts are small integers (the whole fine range 5 counts over 32 cycles, a band 3),
  so the preset from the locked point (four bands away) came 60 codes off (31.9 against 91.5),
  and the gear shift's capture stage took 100 and more updates. Tried on the bench's own relock
  decks at phases 4/8 and 0/8 with the logic rebuilt: the law's preset as built 1.416 and 1.096
  us; the preset at 128.0 (no law) 0.968 and 1.032 us; the law with the gear's stages 3 updates
  long 0.968 and 1.288 us. The bench's final form locks the preset start with TRACK gains 0.5
  and 1/128 code for 30 cycles more before the write (a locked point nearer its channel): 0.712
  to 0.968 us at ff, 0.968 the worst (phase 2/8 at the slowest step), in the CI run of commit
  66735fe. The row is met, with 3 % of margin at ff's slowest step; the relock's preset there
  rests on the locked point's accuracy. Next: the law's counts over longer windows (kf and the
  band step over 128 cycles at the cold start).
- **The shipped logic's RATIO_LAT = 1 against a divider with latency 0.** rufel_logic and
  rufel_cosim defaulted RATIO_LAT to 1, the pipeline of a divider that this IP does not have
  (rufel_analog's divider: latency 0, divider bench), while every bench that ran the logic set
  RATIO_LAT = 0 by hand, so none ran the logic as a chip team gets it. Each DTC code then met
  the residue of the wrong divider edge. Shown on the model bench's frac run (a cold start at FCW
  20.3125, the logic as shipped, tt, on commit 81f8728's logic in a scratch copy, 2026-12-22):
  the lock flag rose at 2.628 us while the time error at the detector spanned 197.63 ps pk-pk
  (-6.56 to +191.07 ps) over the last 256 cycles, g 3.76 % low at the flag; the same bench's
  relock set-up stopped (its preset start drifted 200 ps in 16 edges). Fix: the defaults are 0
  in rufel_logic, rufel_cosim and rufel_divctl, the benches' overrides are gone (model/Makefile,
  scripts/model.tcl, loop.tcl, loop_settle.tcl, tb_closed.sv, model_cosim.sv), and the unit
  benches' edge models follow the new defaults. The frac run's row model_frac_residue: 3.38 /
  3.33 / 3.30 ps at tt / ss / ff (signoff sim, 2026-12-22), the other model rows unchanged.
- **Near an integer channel the lock flag came late or fell, with the datasheet's start-up
  (FINE_REF 14) and a larger fine step.** The specification's 0.15 fF a net gives a fine step
  above the doubled loads' (the model bench's fit at its 5 GHz band: 1.27 and 2.16 MHz a code at
  tt and ss, against 0.86 and 1.40 at the doubled loads; signoff sim, 2026-12-23), so the logic
  scales its gains down (r = FINE_REF/kf below 1). Shown on the closed-loop bench's event model in a sweep outside the bench (the datasheet's
  cold start FCW, FINE_CFG = 14, CTRL; the fine step 0.67, 1 and 2 times the model's typical, kf
  9 to 60; detector jitter 0.716, 1.0 and 1.2 ps; FCW 20 + 1/1024, 24.0, 24 - 1/1024 and 16.0;
  30 seeds: 1080 cold starts, each watched 3000 cycles; 2026-12-23): on the logic before this
  change 8 never locked, 21 locked after 4 us (up to 1137 cycles), in 47 the flag fell after it
  rose, 2 ended in cal_fail; and of 192 relocks of 5 % written 50 to 61 cycles after a cold
  start's lock (20.3125 to x1.05 and /1.05, 16.25 to x1.05, 23.5 to /1.05; fine step 1 and 2;
  the model's divider holds) 25 took over 250 cycles (up to 370). Three causes, each read in
  the runs' traces:
  - rufel_gear's stage count saturates at 63, and `c + 1` in 6 bits wrapped to 0, so a stage
    that waited more than 63 updates for balanced decisions never ended: the shift stayed in
    its last tail stage and LOCKED, which waits for the shift's end, never came (the 8).
    Fix: the compare one bit wider; tb_rufel_gear case G (fails on the 6-bit sum).
  - The tail stages kept beta at the TRACK value while alpha halved (beta/alpha 4 and 8 in the
    last two): they rang, the time error swinging 3 to 4 ps, and the shift ended with the
    integrator up to 3.5 TRACK steps off, which TRACK worked off over 100 to 400 cycles. Fix:
    the tail holds beta at twice the TRACK value (beta/alpha 8 and 16). The LMS's slew test
    waits while the shift runs before its tail (shift_coarse from the gear's tail output, not
    from beta against the TRACK value, which the tail's beta no longer equals).
  - The lock detector read that work as a loss: |S| >= 32 or T <= 12 over 64 decisions is a
    frequency error of half the proportional step, which a locked loop holds with its time
    error within +-5 ps; and the quiet test |S| <= 16 waited for a quarter of it. Fix:
    LOCK_CFG's reset value 0x08143820, quiet |S| <= 32 and T >= 20, loud |S| >= 56 or T <= 8
    (the phase not held, or a beat); tb_rufel_lockdet runs the reset values (a 5 % beat is now
    flagged 104 decisions after the jump, against 88).
  After (the same sweep on this change): none failed to lock, 2 locked after 4 us (up to 1073
  cycles), no flag fell, 2 cal_fail; relocks 4 of 192 over 250 cycles (up to 306). On 648
  fractional starts (20.3125, 22.71, 17.3, 20 + 1/128, 21.4, 18.5, 12 seeds) 0 against 8 late,
  falling or unlocked, and 1 against 3 cal_fail. The closed-loop bench's case fine_big keeps
  ten runs of this kind on its own seeds (six near-integer cold starts held 2000 cycles more,
  two relocks at each fine step). Tried in the same sweep and not kept (each against the sweep with the same
  detector): no tail (the shift ending when beta reaches the TRACK value): 128 falls and 45 late
  against 50 and 25; tail stages twice as long: 24 late against 22; a second-order delta-sigma on
  the fine code's fraction: 65 falls against 50; TRK_ALPHA halved: 10 late against 5; the
  integrator preset by the band law at the move off the calibration fraction, the shift restarted
  at stage 3 to 5 (720 starts): 14 to 22 late against 17 (the FCW reaches the divider some
  cycles after the preset: a 100 to 150 ps phase step at the move). The
  model bench on this change at tt / ss / ff (signoff sim, 2026-12-23): cold start 3.092 /
  3.076 / 3.128 us (3.268 / 3.308 / 3.136 before, CI run of commit 6a580bc), relock 0.840 /
  0.896 / 0.968 us (0.780 / 0.896 / 0.968), bandwidth 3.940 / 3.823 / 3.907 MHz (the same),
  spur -53.87 / -47.72 / -51.40 dBc (-54.03 / -48.89 / -52.22), frac residue 3.50 / 3.30 /
  3.34 ps (3.38 / 3.33 / 3.30); at 0.15 fF
  (the lock's corners with cwire halved) cold start 3.084 us at tt and 3.332 us at ss against
  3.204 and 3.460 us before, relock 0.840 us at tt (ss: no relock figure, before and after).
  Left (signoff/pending fine_big_sweep): the 2 late starts, the 4 slow relocks, and cal_fail
  from a far g (lms_far_g).

## Closed-loop logic bench
- **Band law not the DCO's.** The event model first put a 5.3 % step at the 31 -> 32 carry and
  2.3 % elsewhere: 12 % least overlap against the DCO bench's 59 %. Cause: where a binary bank's
  step error gathers was assumed. Fix: the load is a sum of units and the period KT*C^P, solved
  for four DCO bench figures; the measure case checks two others (2.096 band steps of fine range,
  60.2 % least overlap).
- **Preset case tied to register defaults.** When the ACQUIRE integral gain's default became 8
  codes, the case's 4-code proportional gain left the loop 2.7 % off the channel. Fix: the case
  writes both ACQUIRE gains.
- **C1 phases not spread.** Delaying the DCO's start changed the band search's counts, and the
  ACQUIRE start phases left a 1.7 ns gap. Fix: the reference is stepped as ACQUIRE begins, and
  the phase reached is checked.

- **Relock slow at the slowest fine step.** FINE_CFG scaled TRK_BETA but not TRK_ALPHA, so the
  gear shift, which ends once ACQ_ALPHA>>k <= the TRACK alpha, ran log2(FINE_REF/kf) more tail
  stages of 18 updates; the closed-loop bench's case relock_slow (fine step 0.4 and 0.25 of
  typical) found 13 of 32 relocks over 250 cycles. Fix: TRK_ALPHA is scaled by the same
  FINE_REF/kf (rufel_bscale), so the TRACK loop's bandwidth and damping are those at FINE_REF
  and the shift keeps its stage count: 4 of 32 over 250, all at 0.25. Scaling the ACQUIRE gains
  too was tried and dropped (18 of 32: the step exceeds the 85 MHz fine range and the integrator
  sits at a rail). Still open at 0.25 (the relock's 16-cycle counts resolve only about 0.6 %).

- **Cases C1, R5 and relock_slow: attempts (bench `make -s -C tests/logic/closed bench`,
  failed checks of 17 cases; 13 before, 2026-12-21).**
  1. LMS balance gate on every update (slew included) and CALIBRATE counting the updates
     taken: 18. C1 and R5 passed; L1 from g = 0.9 never locked (cal_fail: with g 20 % off the
     phase wandered +-50 ps behind the residue's error, the gate shut the slew and nothing
     ended it), calfail_low lost its clamp (g 0.797 after cal_fail), relock_slow 12.
  2. As 1, and at the lock flag the gear straight to 2^-14 with no return to the slew: 23. The
     bench reads g 250 cycles after the flag and after each relock; 2^-14 from the flag on
     left C1, relock and relock_slow's g 0.26 to 0.49 % off. Dropped: the gear goes on after
     the flag.
  3. The flag only stops the return to the slew, and the slew is not gated: 13 (C1, R5, L1,
     calfail_low pass; left: preset 1, R2ends 2, relock_slow 10: 4 relocks over 250 at 0.25,
     3 g at lock, 3 g moved across the relock after a cold g off).
  4. Divider slips (rufel_slip) in ACQUIRE's capture stage, bursts of 4 halved on a reversal,
     started by 3 equal decisions (figures in 4 and 5: relock_slow's failed checks of 32
     cold starts and relocks): 9 (2 of 16 relocks over 250 at 0.25). The same
     over the whole capture stage (it runs on into TRACK): 61, cold starts never locked: the
     capture's own swing (+-250 ps at 0.25, runs of 5 to 15) fed the slips and the slips the
     swing. Started by 8, 16, 24 equal decisions: 18, 14, 10 (24: no slip fires).
  5. Slips only with the integrator at a rail (the pull-in at 0.25 runs 120 cycles at a rail):
     bursts of 4 after 3: 12; after 8: 11; bursts of 2 after 3: 9; single slips after 4
     (hold-off 6): 6, after 6: 7. Kept single slips after 4 at a rail (relock_slow 3 in the
     full bench of 6).
  6. The LMS gear's first stage 8 updates instead of 16 (A = 1/8, LMS_CFG 0x10060E66): full
     bench 8 (preset 1, R2ends 1, C1 1, R5 2, relock_slow 3: 1 g at lock, 2 relocks over 250).
     Stat runs (rufel_pkg header, "LMS noise"): g at lock 0.19 to 0.26 % rms, 250 cycles later
     0.13 to 0.19 %, as before within their scatter; the fixed seeds now miss other starts.
  Why it stays failing: the 0.25 % checks on g are statistical. sigma_e is 1.2 ps (1 ps of
  detector jitter, 0.63 ps of the DTC requantiser, the fine dither), so c = 11 and no schedule
  beats 0.16 % rms after 256 updates or 0.12 % after the 500 that the bench's reading allows;
  0.25 % at 3 sigma takes about 1000 updates, beyond the cold start's 4 us (324 cycles before
  CALIBRATE). About one g reading in ten falls outside; the bench makes about 55. Near an
  integer the LMS is held after CALIBRATE, so R5's readings keep the 256-update figure. Relock
  at 0.25: with the slips 1 of 16 over 250 (4 before), but 1 of 16 at 0.4 went over (aim
  -250 ps; traced: no slip fired in that relock, the phase was captured in 30 cycles, and
  after the gear shift ended the phase sat 1 to 2 ps early for about 50 cycles, so the lock
  detector's windows were not quiet in time; the cold start before it differs from the one
  before this change, so the relock starts elsewhere).

- **ACQUIRE gains fixed at a slow fine step.** The loop bench's settling run at ff (fine step
  0.4985 MHz a code at FCW 20.3125, 0.56 of tt's 0.8946) missed the 10 ps lock limit: 13.32 ps
  over the last 32 of 80 cycles (2.97 ps with its ACQUIRE gains, 1.5 and 3/32 code, scaled by
  that ratio by hand; outside CI, 2026-12-21). Cause: FINE_CFG scaled the TRACK gains only.
  Scaled by r = FINE_REF/kf in full, the register map's 64 and 8 codes overshoot the fine range
  at r = 4 (18 of 32 relocks over 250 in relock_slow). Tried: r capped at 2 (the 64 codes then
  swing fn over the whole range from mid-scale): relock_slow 1 of 32 over 250 (2 before); over
  160 relocks from five seed sets (+seed_off, outside the bench) 13 against 15, caps 1.5 and 3
  13 and 15; but the bench's failures 8 -> 12 (6 g readings at cold starts' lock flags in
  relock_slow against 1, a matter of its fixed seeds: 9 of 160 against 13 over the five sets),
  and the model bench at ff never locked its cold start (signoff sim, 2026-12-21): 64 and 8
  codes at r = 1.75 made 112 and 14, the re-acquisition off the calibration fraction (the
  channel 60 codes from the calibration point) held the integrator at the top rail with a
  divider slip every 10 cycles. Fix (rufel_bscale): ACQUIRE gains times r, but scaled up no
  further than 64 and 8 codes (or the value written, if higher): the swing +-64 stays in range
  for an integrator in the middle half. The register map's gains then scale only down, small
  ones (the loop bench's) in full; a preset kf (FINE_CFG[25:16], KF_PRESET) lets a preset start
  (the loop bench's runs, the model's phase step) scale as a cold start would. The closed-loop
  bench is as before (failures = 8, relock_slow 2 of 32; the logs of the 17 cases the same);
  the model bench at ff gives 3.132 us to lock and -58.62 dBc, as with the logic before (its
  relock gave no figure either way in that working tree). The loop bench not rerun here.

## Model bench
- **A 4 ps step made the d_cosim blocks rewind** (XSPICE time behind the co-simulation's time).
  Fix: the cards' delay 5 ps, longer than the step.
- **adc_bridge saw DCO edges up to a step late**, with 3 ps jumps after every digital event. Fix:
  the Verilog-A DCO bounds the step to 0.25 ps at its clock's rising crossing ($bound_step).
- **The band law ln f(b) fitted the band centres only to 0.45 %.** Fix: a period law, 1/f
  quadratic in band and linear in fine; fit error below 0.16 % at tt and ss.
- **The two-gear logic could not hand over from ACQUIRE to TRACK**: the model's cold start never
  locked. Fixed in the logic by the gear shift (Logic, above).
- **No circuit slip found yet that moves a model row reliably.** A doubled fine-DAC unit is
  cancelled by the logic's per-band gain scaling (bandwidth does not move); a CG1 sized for K = 5
  (fitted DTC gain ratio 1.59) still locked in 3.1 us with the spur at -54 dBc, which suggests g
  settled near 0.63, below its clamp, without cal_fail (read from the error course, not from a
  readback); a CG0 unit at 8 fins moved the spur only to -40 dBc. Cause and fix: the last two
  entries of this block (every cold start ran at FCW 20.0).
- **The spur run at tt printed no figure** in the last run: it starts in TRACK from the fitted
  DCO law's fine code, and after the DCO fit moved to bands 32, 48 and 63 (needed at ss) it ended
  15.5 ps off lock, so the bench withholds the spur (an earlier tt run on bands 24, 40, 56 gave
  -44.10 dBc); at ff it ended 17.0 ps off (CI run of commit 478bbc0). Fix: the spur is taken
  from the cold start's own run, over its last 256 reference cycles after the lock flag (the
  window must start after the flag and hold the error within 10 ps; meas::lock_window), which is
  also the specification's "after DTC gain calibration"; the separate preset run is gone. Sim on
  all three corners: -55.97 / -49.65 / -58.28 dBc, peak error 2.47 / 1.62 / 1.80 ps (at FCW
  20.0, not 20 + 1/128: next entry).
- **Every cold start ran at the reset FCW 20.0, and g could not be read.** The writer
  (model/model_cosim.sv) wrote FCW on the second reference edge after rst_n rises, while the
  logic's clk_ref domain is held in reset by its two-flop synchroniser through that edge: the
  write was lost, FINE_CFG and CTRL (edges 3 and 4) landed. The cold run "at 20 + 1/128"
  calibrated at 20 + 1/8 and then locked at 20.0, where acc is constant, the LMS is held and g
  acts on nothing, and its spur was taken at an integer channel; the relock run started at 20.0
  and stepped 6.6 %, not 5 %. That is why the K = 5 slip above locked: with the readback below,
  the same slip (tests/faults/dtc_cg1_k5.patch, sim at tt, before this fix) locked in 3.668 us
  with g 0.912 against a right g of 0.628, no cal_fail, STATUS showing the LMS held from the end
  of CALIBRATE and the divider at ratio 20 in each of its last 700 intervals. Fix: the writer
  counts edges as the logic's clk_ref domain does (edge 1 is the first edge it takes;
  model::edge_time alike; tests/model/test_readback.tcl writes on edge 1 and reads it back);
  each run's channel is checked (the divider's mean ratio over its last two modulator periods
  must be the FCW written: cold_ratio_mean, relock_ratio_mean, else no figure); and the writer
  reads STATUS and RB_G through the register port every second cycle (+rb), from which the
  bench prints g at the lock flag and at the end against the right g 1/kg of the corner's
  fitted DTC law, whether that lies within the clamps, cal_fail, band_fail and the state. Sim
  after the fix, tt / ss / ff (one corner at a time; the logic as committed in d00ad59):
  cold_lock 3.140 / 3.108 / 3.308 us; g at the lock flag 0.43 / 0.30 / 0.32 % above the right
  g (1.0040 / 1.0104 / 1.0030), no cal_fail; relock 0.696 / 0.736 / 0.776 us; spur -51.78 /
  -46.84 / -58.54 dBc (fundamental -54.50 / -47.29 / -72.12, peak error 2.90 / 2.64 / 2.91 ps).
  With the fix the K = 5 slip fails the model at tt: g reaches the clamp 0.75 in CALIBRATE,
  cal_fail, FAILED, no lock flag: no cold_lock_us, relock_us or spur_dbc (sim at tt): the
  planted fault dtc_cg1_k5.
- **A 33-bit logic output vector hung the loop deck.** d_cosim's Icarus bridge did not advance
  (60 ns not reached in 270 s of CPU). Fix: the writer's stop flag takes irq's output bit.
- **A run folder with capital letters lost the core's record file.** ngspice lowers the case of
  d_cosim's arguments. Fix: model::lower_ok fails before such a run.
- **KLU found no operating point for the DTC deck with CG1 at K = 5** (the planted fault; a
  singular matrix in gmin and source stepping). Fix: the deck reruns with the default solver and
  says so.
- **A 4 ps step in the DTC deck moved relock_us at tt from 0.712 to 1.224 us** (kg +0.08 %, d0
  +0.6 ps; sim 2026-12-21). The deck keeps 2.5 ps (1.5 ps at ff, where 2.0 and 2.5 ps stop the
  run with no message; cause not found). The relock row's margin against the model's own
  numerics is an open finding (signoff/pending, relock_margin).
- **A cold run stopped at lock + 300 cycles read the spur 6.5 dB worse at tt** (-45.8 against
  -52.4 dBc, the CI records of commit 3d12bf2 cut there). The cold run keeps its span; it stops
  early only on FAILED (the writer's stop flag), the relock run also 160 edges after its lock.
- **The detector's threshold was characterised with the wrong edge.** bench/model_bbpd.sp drove
  dtc_out through an inverter pair from a 20 ps source and found -0.52 ps (tt) and -0.26 ps (ss);
  in the loop the transistor detector said late = 1 down to -1.22 ps (tt) and -1.41 ps (ss), and
  the settling runs locked at a mean error of -1.83 and -1.69 ps (CI run of commit 3d12bf2).
  Checked outside CI (2026-12-21, the detector alone, 1 ps steps): no memory of earlier
  decisions (a history of ones or of zeros gave the same threshold at ss), no effect of the
  3.9 ps step; the loop's own dtc_out edge replayed into the detector put the threshold at
  -1.46 (tt) and -1.79 ps (ss): the DTC's output edge (its latch's one-fin pull-down into a
  3-fin inverter, 11 ps from 20 to 80 % at ss) is slower than the inverter pair's, and the
  detector's input inverters see the slope. Fix: the deck drives dtc_out through a copy of the
  DTC's threshold detector and output level on a ramp at the charge node's slope: -1.44 (tt) and
  -1.70 ps (ss). The model run from the CI run's ss fit with a threshold below -1.39 ps made the
  same decisions as the transistors (57.1 % became 24.0 %); at tt the threshold changes nothing
  in those ten cycles. The detector's bench still uses the inverter pair (signoff/pending,
  bbpd_edge).
- **The model's DCO after one rescale was 20 to 97 ppm off** (0.1 to 0.4 ps a reference cycle,
  the loop bench's comparison runs of 2026-12-21): the Verilog-A oscillator's period at a given
  scale moves with the solver's step pattern. Fix: model::phase_step repeats its set-up with the
  scale corrected until the period is within 5 ppm (at most five set-ups, about 1.5 s each).
- **The model's DCO ran at a frequency set by the solver's step pattern** (review R16). Cause:
  its state was a quadrature pair (x, y), which the trapezoidal rule slows by (w*h)^2/12 at
  step h; the pre-warp for the 4 ps maximum step left every shorter step's share, so each
  breakpoint that cut a step moved the frequency. Measured with that model (tests/model decks
  at a 4 ps step, band 29, fine 130, 196.855 ps by the law; 2026-12-21): 196.8499 ps alone
  (-28 ppm), 196.7688 ps beside a 53 ps pulse source (-440 ppm, 1.8 ps a reference cycle),
  -637 ppm beside a 37 ps one, -841 ppm beside 53, 37 ps and 4 ns together; and the loop
  bench's phase step (model::phase_step from typed-in typical fits) rerun with the DTC gain
  moved by 1e-6 moved edge 7 by 0.400 ps (the same cause as the entry above). Fix: the state is
  the phase in cycles, dphi/dt = f, which the trapezoidal rule integrates exactly for a
  constant f at any step (no pre-warp; hwarp, hedge and xedge gone from the cards); the clock is
  vdd/2*(1 + tanh(kout*sin(2*pi*phi))); a $bound_step puts a time point 0.1 ps (tland) after each
  rising crossing, so the core sees each edge at most 0.1 ps late (its tin is 1.1 ps: the
  bridge's 1 ps and tland); en low holds the phase a quarter cycle before a crossing, and the
  steps through an en edge are 0.05 ps. After it (make -C model test, 2026-12-21): the mean
  period 196.855447 ps alone, within 0.002 ppm of the law, and within 0.18 ppm of that beside
  each pulse source and all three; every first time point past a crossing 0.035 to 0.1001 ps
  after it; the first edge 49.24 ps after en rises (a quarter period 49.21 ps), from the start
  and after a hold; the phase step's two courses within 0.0001 ps (tests/model/test_dco.tcl,
  test_phase_step.tcl). The model bench at tt (signoff sim, 2026-12-21): cold_lock 3.140 us,
  relock 0.688 us, spur -51.16 dBc, bandwidth 3.940 MHz (3.140, 0.776, -51.80 and 3.532
  before; the bandwidth comes from the fits and the TRACK gains, which R19 changed in the same
  tree, and not from the model's DCO), model_cpu_s 206.7 (cold 103.9, relock 102.8). The behavioural
  decks' dco_beh keeps tland = 0 (no point on the crossings), since the settling run's pg_core
  card takes back a bridge and half a 4 ps step (tin_ps = 3) on the DCO clock and on xing alike.
- **With the phase-state DCO the relock at ff gave no figure: counter steps lost before the
  logic.** The model bench at ff in the working tree of 2026-12-21 (signoff sim): cold_lock
  3.132 us, spur -58.62 dBc, bandwidth 3.907 MHz, and no relock_us: the lock flag did not rise
  in the 2 us after the FCW write. The relock's prediction gave band 27 and its two steps band
  26 (5.68 GHz at fine 128, about 5.60 GHz at fine 255) for a channel of 5.332 GHz, band 22 by
  the fitted law (fine 111 there); the integrator then swung into its top rail about every 18
  cycles, the gear stayed in stage 0, and the DCO ended 55474 ppm above the channel while the
  divider kept the FCW's ratios (relock_ratio_mean 21.328125). Cause, from the relock deck
  rerun with a trace of the logic's inputs: of the core's Johnson-counter changes (jc,
  model/loop_core.v) 302 of 2377 bit changes in the first 1.2 us never reached the logic, and
  are missing on the XSPICE nodes d_jc* themselves (eprvcd) though the core's record has them;
  the windows' sums then read low (81 in place of 83 at band 20 of the binary search, which
  kept the bit), the cold search's slope came out 2 counts (4 with the DCO before), and the
  relock's found + (16*FCW - C)/slope gave 19 + 8 in place of 19 + 4. With the quadrature DCO
  of commit a62ff18 (steps of at most 0.25 ps near each rising crossing, hedge) and the same
  logic: 0 of 2114 lost, band 22, relock 0.744 us (the bench in a copy: cold 3.348 us, spur
  -53.06 dBc, bandwidth 3.907 MHz). With the phase state and tland = 0: 386 of 2377 lost. With
  the phase state plus steps of at most 0.25 ps within 2 ps of each rising crossing (a trial
  card, outside the project): 0 of 2616 lost over the whole relock run, band 22, relock
  0.792 us. How ngspice drops those outputs was not traced. Fix: the DCO model's steps are at
  most 0.25 ps within 2 ps of each rising crossing (its hedge and wedge, set in model::deck's
  card), beside the landing point; the phase state keeps the frequency exact whatever the
  steps. The bench now prints the DCO's end
  frequency against the channel (cold_f_end_ppm, relock_f_end_ppm), so that a run whose loop
  does not follow its divider shows it. Not checked: whether the tt figures of the
  phase-state DCO above (relock 0.688 us) came from runs that lost counter steps too.

## Phase detector, output buffer
- **StrongARM stall.** When dtc_out rose during evaluation near the threshold, the falling
  output lost its path to ground once its input transistor turned off and stuck at 0.33 V.
  Fix: keepers from each drain node to the tail, gated by the opposite output.
- **Floating tail node.** The StrongARM's tail floated during precharge (0.58 V running,
  0.67 V after a rest), so the first decision after a rest turned 0.2 to 0.5 ps away. Fix: the
  tail is precharged too.
- **Offset read at the threshold.** The bbpd bench first measured the pin offset with the edges
  50 ps apart; kickback moves dtc_out by about 0.15 ps when the edges are close. Fix: measure
  the offset 0.01 ps from the threshold.
- **Edge times stored coarsely.** At 90 ns ngspice kept measured edge times to 0.01 ps. Fix: each
  offset is measured directly as a difference of the two edges.
- **Operating point at ff, -40 C.** The full bbpd bench's starting point failed at full supply
  (nan, timestep too small). Fix: the bench ramps the supplies from 0 V over 100 ps.
- **Edge pairing at ss.** Pairing the 10 % and 90 % crossings by count gave a fall time of
  -141 ps at ss. Fix: each edge's crossings are found from its own half-supply crossing.

## Behavioural loop (model seed)
- **ngspice crashed with several co-simulated blocks.** Several d_cosim instances at the
  default `irreversible=1` printed a duplicate-value message and crashed ngspice 45 at the start
  of the transient. Fix: each instance has its own value.
- **Detector lock point -1.4 ps.** The behavioural detector's sampling correction left out the
  1 ps input-bridge delay. Fix: both corrections are 3 ps (input bridge, d_cosim delay, half
  the output ramp); the remaining -0.5 ps is time-step quantisation.
- **No lock within 80 cycles after the gear change.** With ACQUIRE alpha = beta/8 and a TRACK
  alpha of 1/128 code, the integrator left ACQUIRE 0.5 to 0.8 code off and the error ramped to
  12 to 22 ps. Fix: gains retuned with a phase-domain sweep of the gear change; a third gear is
  the lever left for the logic.
- **Preset start through the register loader.** The FCW reached the divider's domain about when
  the loop started, so the first decisions saw edges sliding 62 ps a cycle. Fix: the
  preset-at-reset build of the logic, the oscillator enabled by the deck, and a check that the
  start edge's DTC edge already carries the FCW fraction.
- **Static skew of the detector.** The StrongARM decides 5 to 11 ps after ref_clk (its tail must
  pull down before the pair conducts), and the loop locks there, which ate the whole 10 ps lock
  limit. Fix: dtc_out reaches the pair through two inverters of the same devices, whose delay
  follows the sampling delay over corners: the threshold is now within 1.3 ps of zero.
- **Inverse driven first.** A data path that fed the inverse first left both pair gates low at
  the sampling instant, so the latch's own mismatch set the threshold (-2.9 to +3.8 ps over six
  seeds). Fix: the true input goes through two inverters and the inverse follows it one small
  inverter later; the spread fell to 1.1 ps.
- **Temperature tracking of that delay.** The inverters' delay moves more with temperature than
  the StrongARM's, leaving +-1.2 ps at the crossings. Sizes are centred between the corners; the
  rest is reported, not trimmed.

## Divider, flop, frequency counter
- **Range extension miscount.** Letting the cell that is taken out run free, with its modulus
  forced by an OR gate, miscounted every 15 to 16 change in a cycle model. Fix: that cell is
  held at out = 0, modout = 1 while p4 = 0.
- **No operating point.** The TSPC chain has floating dynamic nodes, so ngspice found none. Fix:
  the benches start from all nodes at 0 V (uic) with the supplies ramped.
- **Power-up abort at ff.** A 50 ps supply ramp aborted at ff, -40 C (timestep too small). Fix: a
  200 ps ramp.
- **Aborts with larger steps.** ASAP7 aborted (exit code 0) a few ps after a clock edge with a
  3 ps maximum step at ff, and 2 ps on fcnt at ff; solver options did not cure it, the cause is
  not found. Fix: a 1 ps maximum step at the fast clock; the measurement fails on the short data
  file that an abort leaves.
- **A bench source carrying a frequency.** A voltage source of 7.5e9 V broke the operating point.
  Fix: `.csparam`.
- **Run too short at ss.** Power-up came late and a 150-cycle run judged only 4 intervals; the
  measurement counted the missing ones as errors. Fix: 162 cycles.
- **The first timing contract assumed one cycle of divider pipeline.** The divider bench measures
  none (latency 0), so the loop builds the logic with RATIO_LAT = 0.
- **fcnt and divider benches at ff, -40 C: steps of 1.5 or 2 ps stop the run** (timestep too
  small at the first clock inverter, also through 1 kohm and 10 fF and with 30 ps edges; cause
  not found). ff keeps 1 ps; tt and ss run at 2 ps (sim 2026-12-21: the same figures, the
  divider's delay_ps 30.79 against 30.71 ps at tt).
- **At a 4 ps step the divider bench's 3.6 GHz ring started one ratio late** (its first edges
  raced the chain's start-up; 12 judged intervals in place of 13). That run keeps 2 ps.
- **The divider's hold (dh, review R18) loses the count at 125 C.** A clock gate stops the
  first cell and the retiming flop; the TSPC chain keeps its state on dynamic nodes (stage 3
  where a cell's clock stops low, stages 1 and 2 where it stops high), which leak. Divider bench
  (signoff sim, 2026-12-21): a 40-period hold counts right at every corner and at ff, 125 C; a
  13.3 ns hold (the logic's longest, 12 ns, and a tenth) at tt and ff, -40 C, but at ss the
  interval after it counted 12 for 20 (cell 3's stage-2 node, its clock high, at 0.31 V as the
  hold ended) and at ff, 125 C the held interval 24 for 16; at ff, 125 C an 8.5 ns hold also
  failed (outside CI, the same deck). A trial outside the tree with weak keepers on stages 2
  and 3 of every flop (1-fin RVT, 40 nm) still failed at ss: stage 1 of a cell held with its
  clock high drifted to 0.32 V and opened stage 2 against its keeper. The gate also added 12 /
  16 / 9 ps to div_r's delay at tt / ss / ff, which the precharge generator's sampling of
  div_r half a DCO period later would have to absorb (not simulated). Not fixed, and not in
  the product: the transistor divider keeps no hold input (the logic's dh, the model's and the
  event model's divider hold, and the transistor decks run preset starts with dh low); the
  cells need every dynamic node kept while held (keepers switched by the hold, which then
  fight no evaluation) (signoff/pending, divider_hold).

## ICS-DTC, precharge generator, bias
- **Fine steps 3 % short.** One switch per start signal let the f early switches inject f extra
  charges, a jump of about 1 ps at every coarse step. Fix: one switch per unit, gated by an
  AOI, so every unit injects the same charge whatever the code.
- **vbp kicked by stopped sources.** Current sources that stopped kicked vbp by 4 mV when CG1
  started, decaying over about 25 ns into the next codes (1 to 2 ps errors). Fix: idle current
  is steered to vss through an NMOS on the same gate; Cb 4 pF; the bias's replica of the DTC
  sources raised to 32 units. The DTC now draws a steady 0.13 mW.
- **pg raced the divider.** Sampling div_r on pg's buffered rising clock raced the divider's
  retiming flop, so the first tap pulse never fired and the reset stayed on. Fix: div_r is
  sampled on the falling edge of ck_pg.
- **pch_e 3.2 ps late.** pch_e's flop also drove the next flop's input, a 0.37 ps sawtooth.
  Fix: a dummy flop input on pch's flop.
- **Steps too large.** With trap and 5 ps steps the DTC bench stopped (timestep too small at the
  clock buffer). Fix: 2.5 ps steps (1.5 ps at ff), 30 ps source edges through 1 kohm and 10 fF.
- **Operating point at ff, -40 C.** A TSPC flop with its clock high leaves a node held only by
  leakage. Fix in the bench: `.option rshunt=1e9`; the loop starts from power-up (uic).
- **Results lost between two transients.** Vectors made after one transient vanish after the
  next, which lost the 4 GHz figures and could have lost a failure flag. Fix: results and the
  flag are kept in shell variables.
- **`.func` with a call inside a conditional** is rejected by ngspice. Fix: step windows with u().
- **A load device with every terminal but the gate grounded** made the matrix singular. Fix:
  inverter loads.
- **The codes as node voltages stopped the DTC bench's operating point at ss.** ngspice scales
  B sources by the source-stepping factor in the transient's operating point, so a code node
  crossed codes on its way up. Fix: the codes are read as a ratio to a 1 V node that scales the
  same way.
- **The DTC bench's delays move with the step**, about 0.24 ps per ps (code 0 at 6 GHz, tt:
  711.28 / 711.58 / 711.87 ps at 1.25 / 2.5 / 3.5 ps; sim 2026-12-21). Not mended: the bench keeps
  2.5 ps (1.5 ps at ff), and its figures carry about 0.3 ps of step error against 1.25 ps.
- **The DTC bench's CPU could not be cut by a third without moving its delays.** Its cost is
  the 2.5 ps grid (1.5 ps at ff) plus the short steps after every source corner, 3 to 3.5 Newton
  iterations a point, and 88 % of the CPU in the devices' evaluation. Every change of the grid
  moved the delays by more than the 0.05 ps a code the bench was held to: truncation control
  (chgtol 1e-15 to 1e-17, 5 ps at most) by -0.33 to +1.29 ps at 0.67 to 1.55 times the
  iterations; the clock and div_r as breakpoint-free sources of the same waveform by up to
  +0.12 ps for 11 % fewer iterations (sim 2026-12-21; figures in the deck). Fix, in part: KLU
  and vntol 0.1 mV on the same grid, 12 % less CPU at tt and 10 % at ff (each run beside the
  other deck), delays within 0.03 ps. Open: a third less needs the delays to move with the
  grid, which the bench does not yet allow.
- **The DTC failed at the crossings (review X1, R22); attempt 1, not kept.** tau_th = C*Vth/(16*Iu) held an ideal C
  (C*cscale) against Iu = dVgs/Rref (1/rscale, rising with temperature). At the corners the two
  cancel (ss is hot, ff cold); at the crossings they add: with ideal controls the code-0 delay
  from in_dtc ran from 379 ps (ff, 125 C, 0.665 V, passives -15 %) to 924 ps (ss, -40 C,
  +15 %), so codes 152 and 175 crossed 109 and 466 ps before in_dtc at the first, and the reset
  window at ratio 16 shrank at the second (core deck, 2026-12-22). Fix: C is a MOS capacitor
  (3600 fins of pmos_rvt in inversion, q to vdd), which carries no cscale and whose thinner
  oxide at ff raises C where Iu is high; the spread falls from 2.44x to 1.47x (467 to 688 ps).
  The ICS law keeps C(V) out of the linearity. Not taken: a bias flat in temperature (leaves the
  passives' R*C, 1.83x); unit generators enabled per corner as in the ICS-DTC paper, Section
  II-E (a control word from the logic and a calibration, new ports). The dtc bench after the fix
  (signoff sim, 2026-12-22): the top codes cross 124 ps after in_dtc at ff, 125 C, 0.665 V
  (row dtc_xing_top), the reset window at ratio 16 is 0.56 ns at ss and 0.38 ns at ss, -40 C
  (rows dtc_reset16, dtc_reset16_cold); range 339 to 341 ps, step 1.935 to 1.951 ps at tt, ss,
  ff, sc_hi, sc_lo and fh_lo (fh_hi: 336.6 ps, 1.925 ps from its 4 GHz file). Open: the box's
  two other corners fail, as they did before the fix (core deck, ideal controls, 2026-12-22, new
  against old): ff, -40 C, 0.665 V, passives +15 % crosses 943 (969) ps after in_dtc at code 0,
  past its 4 GHz cycle at ratio 16 (the fh_hi run's cold sub-run fails there); ss, 125 C,
  0.665 V, passives -15 % crosses 262 (215) ps before in_dtc at code 175. The MOS C moves with
  the process and Iu with R and temperature; a bias that tracks both is still to be designed.
  Not kept: with the MOS capacitor the model bench's relocks slowed (the worst at tt 0.904 us
  against 0.780; at ff relock_slow_k0, the slowest fine step at phase 0, did not relock within
  its run, STATUS's rl_late set), the earlier DCO with it (model bench at tt and ff, signoff sim,
  2026-12-22). Not traced; a likely cause: the relock's first ratio (RL_A 7.5) was set to centre
  ACQUIRE's first DTC edge with the earlier DTC's latency, which the MOS capacitor moves (3.78
  against 3.59 ns at ff, dtc bench). Next: the
  realignment's constant from the DTC's own latency, then the capacitor again.
- **The crossing sub-run's kind was lost after its transient.** A vector made between two
  transients belongs to the first one's plot and is gone after the second (as above): the ss run
  stopped with "vector xrun is not available". Fix: the sub-run's kind is a shell variable.

## Closed loop
- **No operating point for the whole loop.** Gmin and source stepping failed and the transient
  operating point ran for over ten minutes. Fix: the loop starts from power-up (uic) with the
  bias preset to its own operating point at the corner (.ic), as the specification allows
  ("preset codes and voltages").
- **The bias kicked above the supply.** Under uic the supply node started at 0 V, so the 4 pF
  decoupling from vdd to vbp lifted vbp to 0.87 V when the supply stepped up, and the DTC never
  charged: no DTC edge. Fix: the supply's own .ic.
- **Timestep too small at a reference edge.** ngspice stopped with the co-simulation's dac
  bridge named, exactly at a corner of the pulse source; then, with a smooth source, at 13.57 ns
  with a 4 ps maximum step. Fix: a clipped-sine reference (no breakpoints) and a 2 ps maximum
  step for the loop run (20 ps bridge ramps and gear did not cure it).
- **DCO 0.25 % slow in the loop.** The DCO fitted alone with the DCO bench's loads runs at
  5.0655 GHz in the loop at the same codes (its taps drive the real divider, pg and fcnt), so the
  transistor run drifted 12 ps a cycle. Fix: the held run measures the DCO in situ and the fine
  code is corrected by the fitted Hz per LSB before the loop run (the held run gave 5.0655 GHz
  at fine 156 and a corrected code of 146.4; the loop run after it is CI's).
- **Start inside the modulator's pipeline.** Placing the reference at the second DTC edge put
  the first cycles in the logic's start-up, where the error jumped by up to 90 ps. Fix: the
  reference is placed at the fourth DTC edge (the first whole run of this form is CI's).

## DCO
- **Band switches too resistive.** 4-fin rvt switches on 4.8 fF units (R*C about 30 ps) left the
  top band step at 1.1 % instead of about 8 %. Fix: switch fins scaled with the unit, 34 lvt fins
  per 9.8 fF (2 ps).
- **Range short at the corners.** A 3.5:1 first cut reached only 5.9 GHz at ss and 4.5 GHz at
  ff, because the +-15 % capacitors add to the ff/ss spread. Fix: 4.7:1 at tt, designed with the
  wires doubled; the top band step is then 5.3 % (the plan's 3 % is missed, see the datasheet).
- **ff, -40 C: timestep too small.** slvt devices and steps of 1 ps or more stopped ngspice at
  the fast corner; the node it named (en) was not the cause (runs passed with the kit's gate
  current model switched off in a copy of the model file). Fix: lvt devices and a 0.7 ps step.
- **Symmetric start of a power-gated ring.** Gating the header and footer by en powered all three
  nodes up equal, and the ring sat at mid-rail for about 250 ps. Fix: enable by stage 1's series
  NMOS plus a force-up PMOS; the ring rests in a valid state and starts at once.
- **Tap skew.** One tap per ring node put ck_pg a third of a period from ck_div. Fix: all three
  matched taps on one node (skew 1.2 ps).
- **Values lost between runs.** Vectors made with `let` after a run were hidden by the next run,
  so the preset runs reused a stale fine code. Fix: values that outlive a run are elements of
  vectors made before the first run.

- **Code drivers for the carries (review R13): tried, not kept.** Each DCO code bit through two
  codebufs at equal fan-out (1-4-16-72n/40p fine, 1-6-40-230n/290p band) and a dummy switch
  padding every bit of a group to one load (400 fine, 3300 band switch fins). Outside CI on
  2026-12-20: the fine carries' arrivals matched (0.07 / 0.04 ps of edge at ss for 128 -> 127 and
  64 -> 63), but the band carry 31 -> 32 moved the edge 4.86 ps at ss (bd5 about 3 ps ahead of the
  other bits: the drivers' rise and fall balance moves +-3 ps over the corners); with ideal 1 ps
  edges a fine carry 128 -> 127 still moved the edge about 1.2 ps at tt (the DAC's own switching
  charge and floating plates); after a band change the edge still moved 0.2 to 0.5 ps a period
  2 ns later; at ff some DCO bench runs stopped at the first time point ("timestep too small",
  node en) with the drivers in, which rshunt, gmin, source steps and capacitor pads did not cure;
  and the DCO bench took over 90 minutes at tt (its time limit; each run about 3 times slower).
  The drivers were taken out again: R13 stays open (signoff/pending), with these causes as its
  next steps (matched bit delays rather than equal fan-out, the DAC's switch charge, the band
  bank's floating plates).
- **Code drivers, attempt 2 (review R13).** One inverter pair a fine bit sized to that bit's load
  at a fan-out of about 4 (analog/codedrv.sp): fn7 reaches the DAC 1.7 / -0.9 / 3.5 ps after fn0
  at tt / ss / ff, against 64.8 / 80.7 / 55.9 ps with one codebuf a bit (bench/dco_carry.sp,
  outside CI, 2026-12-21). Kept. But the carry 128 -> 127 still moves the edge -0.51 / -0.94 /
  -0.30 ps (64 -> 63: -0.26 / -0.47 / -0.14 ps): the DAC's own switching, the same with ideal
  1 ps edges (-0.54 / -0.95 / -0.28 ps) and growing with the units that change state. Next: switch
  the DAC at a fixed phase of the ring, or a DAC without floating plates (complementary bits).
  From the operating point the floating plates were still settling (a kick of -1.98 to +0.22 ps
  with the step's moment at ss): the carry deck starts from power-up.
- **The DCO bench measures the ring before it settles.** Its window, cycles 2 to 8 after en,
  reads the top band 0.64 % (tt) and 0.71 % (ss: 6.194 against 6.151 GHz) faster than cycles
  41 to 55, and band 45 fine 156 at tt 0.20 % faster: the floating switch nodes take tens of
  cycles (outside CI, 2026-12-21). Not mended: every figure keeps that window (signoff/pending,
  dco_settled); fout_max at ss keeps 2.5 % at the settled value.
- **DCO bench over its CPU share** (36 / 54 / 22 minutes at tt / ss / ff in the CI run of commit
  3d12bf2): a fixed 0.7 ps step in every run, every step the maximum step (default charge
  tolerance, 1e-14 C), and about 1,100 Newton iterations an operating point. Fix: each run's
  maximum step is its expected period / 120 (the preset runs 0.7 ps), chgtol = 1e-18, the
  operating point by source stepping alone (about 70 iterations): 8.9 / 8.8 / 10.0 CPU minutes
  (signoff sim, 2026-12-21), every tune point within 0.02 % of that CI run.
- **Segmented fine DAC (reviews R20, R26): the decoder sampled too early.** The first cut of
  fdec sampled the decoded lines 88 ps after ref_clk (six inverters), but the thermometer path
  (an input inverter, a buffer, a gate of up to four in series) settled later: 8 of 13 codes
  came out wrong at tt (a quick bench, 2026-12-22). Fix: the gates take the inputs' complements
  (one stage fewer; the flop passes its input) and the clock two more 40 nm stages: the lines
  settle 51 / 73 / 38 ps after ref_clk at tt / ss / ff and are sampled at 123 / 190 / 81 ps.
- **fdec: rising lines 12 ps behind the falling ones.** The slave latches pass a 1 through the
  PMOS and a 0 through the NMOS, and csb came one stage after cs: every rising line left 12 ps
  late at tt, against the 5 ps the carry's skew row allows (u7 falls as f0 rises on 128 -> 127).
  cs from the heavily loaded ckb net then put them 3 ps ahead. Fix: cs and csb both from c6
  through light stages (a 2-fin inverter into the NAND; an always-on transmission gate into
  the NOR): u7 less f0 within +-3.1 ps at the DAC at every corner (quick bench).
- **Retimed lines with the reference stopped.** Flops on ref_clk hold their power-up state while
  the reference is off, so the loop bench's lead-in (reference off, preset codes) would have run
  the DCO at an arbitrary fine code. Found by reading the lead-in, before any loop run. Fix:
  while the DCO's en is low fdec's slave latches are transparent too, so the lines follow the
  code; en's rise hands them to the clock.
- **DCO bench at ss: the top band's fine 255 found no 8th edge.** The run stopped at 1.2 x (2nd
  edge + 6 periods) of band 63's fine 0, but the wider fine range spans 21 % there at ss (6.20 to
  5.0 GHz), and the missing point left the next runs without a period (TSTOP invalid; signoff
  sim at ss, 2026-12-22). Fix: 1.4 x.
- **DCO bench over its time.** With the segmented DAC's 33 more devices and the fine-128 runs
  (64 more) the tt run took 17.6 CPU minutes (18.7 wall) at 120 steps a cycle. Fix: 90 steps a
  cycle (45 for the fine-128 runs), at most 2.2 ps. Not enough on a shared machine: 21.5 / 16.2
  CPU minutes at ss / ff (signoff sim, 2026-12-22), against 8.8 / 10.0 before; still open.
- **Wider fine units: a 2-fin switch gave less range.** Its drain adds to the floating plate's
  load: 4.76 against 4.81 % of fine range at ff band 2 (0.30 fF units, sizing runs,
  2026-12-22). Kept: one fin, 0.32 fF units, Cfix 42 fF.
- **Carry bench (review R20) over its time, and its last window empty.** With chgtol 1e-18, as
  the DCO bench runs, the four rings' and the chain's edges each shortened the steps: the tt run
  had not ended after 20 minutes (signoff sim, 2026-12-22). Fix: every step a 120th of the
  period (the default charge tolerance; the copies share the time points). That run then ended
  (14 minutes at tt), but the window after the last step held 2 edges, the pulses on the code
  bits ran on past the 16 steps (pair b, the shorter period, stepped a 17th time), and the edge
  times came with 6 digits (0.1 ps at 10 ns: 0.05 ps rms in the fits). Fix: 8 pulses a bit (NP),
  the run two reference periods past the last step, times as whole ps and a fraction: every
  carry row met at every corner, in 15.7 / 14.8 / 15.7 minutes at tt / ss / ff (signoff sim,
  2026-12-22), still over the 10 minutes planned.

## Settling run
- **Timestep too small just before a breakpoint.** Round 1 or 2 ps maximum steps landed a time
  point a few 1e-22 s short of a source's breakpoint; the tiny step after it, with the 2 pF of
  decoupling in the matrix, failed. Fix: a maximum step that is not a round number (3.987 ps).
- **vbp kicked 7 mV at the start.** Even with the supply's .ic, the DTC's internal nodes charging
  at t = 0 kick vbp by 7 mV, which settles over about 100 ns. Fix: a 0.3 ns pre-run measures the
  kick and vbp starts that much lower (within 0.5 mV).
- **Co-simulated blocks rewound with 4 ps steps.** A block whose output lands more than its
  card's delay inside a step cuts the step short and rewinds blocks already advanced. Fix:
  distinct `irreversible` orders (divider 6, pg 5 with 5 ps delay, logic 1 with 5 ps delay).
- **DCO edges reach the behavioural pg up to a step late.** Fix: each edge's time from a
  least-squares line through the last 16 edges; in_dtc then lands within +-0.9 ps of its place
  at 1 ps steps.
- **Trapezoidal slowing of the Verilog-A DCO** (about 1350 ppm at 3.987 ps). Fix: taken out
  analytically before the first set-up run, then corrected to within 20 ppm by measurement.
- **The settling run at ff: no DTC edge for the set-up's last reference edge.** With the
  charge tolerance the first set-up run went through at ff, but its DTC edges came 1.6 ns
  after the reference's (the first guess of the reference's delay is typical), and the run,
  ending 2.3 reference periods after its start, held no DTC edge for reference edge 3. Fix:
  the set-up runs end 2.6 periods after the start (the DTC edge is at most half a period from
  its reference edge).
- **The settling run at ff misses the lock limit: 13.32 ps** (outside CI, 2026-12-21, with the
  charge tolerance, the corner's pg delays and the longer set-up: no stop, 122,299 points,
  1841 s of CPU, set-up and pg deck 717 s). The error falls from +41 ps at about 1.3 ps a cycle,
  undershoots to -13.3 ps at cycle 53 and comes back slowly (+1.4 ps at cycle 80): within 10 ps
  only from 264 ns, so the last 32 cycles hold the undershoot (mean -8.70 ps). Cause: the
  ACQUIRE gains are the same fine codes at every corner (1.5 and 3/32), and the fine step at
  ff is 0.4985 MHz a code against 0.8946 at tt, so the loop is 0.56 times as fast and rings
  longer. Tried outside CI (2026-12-21, loop_settle.tcl run alone at ff from that bench's fit,
  -acq_beta 2.6919 -acq_alpha 0.16824: the gains scaled by 0.8946 MHz over the corner's fine
  step, as TRACK's are in the chip): settle_lock_err_ps 2.97, mean -1.05 ps, within 10 ps from
  72 ns (1779 s of CPU, set-up and pg deck 744 s). Not yet in scripts/loop.tcl: the same
  scaling at ss (0.595 times) has not been run. Since then in the logic (Closed-loop logic
  bench, "ACQUIRE gains fixed at a slow fine step"): the loop bench's runs preset FINE_CFG with
  FINE_REF 14 and the kf of the channel's band from step 1's fit, so the logic applies the
  gains times 14/kf (far below its bounds of 64 and 8 codes): from the fine steps above about
  255*kdco*16/250 MHz = 14.6, 8.7 and 8.1 counts, kf 15, 9 and 8, r 0.93, 1.55 and 1.75 at tt,
  ss and ff (tt's gains 7 % down); the loop bench not rerun with it.
- **The behavioural pg's delays were typical at every corner (review R11).** Fix: the settling
  run first runs bench/loop_pg.sp (the transistor pg and DTC at the corner, clocked at the
  channel's period, three codes) and gives pg_beh's card those delays (settle::pg_delays,
  printed as settle_pg_*_ps). At ff: d_pche 50.72, d_pch 49.76, d_in 46.31, d_th 58.68,
  d_rst 35.65, d_rel 50.85, d_off 31.19, d_clr 42.97, d_clrf 48.12 ps against the typical card's
  62.2, 61.1, 56.6, 70, 40.0, 58, 37, 52, 57 ps (403 s of CPU); at tt 68.88, 67.80, 63.24,
  79.25, 52.56, 73.45, 45.50, 59.83, 67.82 ps (384 s: the card predates the doubled wire loads;
  its pch_e and pch lead in_dtc by 5.6 and 4.5 ps, these by 5.64 and 4.56). Both at ratio 16,
  standalone outside CI. With the loop decks' charge tolerance the deck ran 12 ns in 11 minutes
  at ff, so it keeps the default, at 1.487 ps. Two stops on the way, at ss, each ending a loop
  bench run: the operating point's "gmin stepping failed" warnings (source stepping then found
  it; settle::log_fault now lets those two pass when source stepping completed, tested), and a
  d_pche of 2066 ps. That one was first put down to ratio 16 (the DTC's crossing at code 0,
  804 ps after in_dtc at ss, near the next div_r; the deck now runs at ratio 20, the channel's),
  but it came again at 20: div_r rose for 9 ps at 62 ps as the supplies came up, which numbered
  every event one too early and paired each with the code before. Fix: a div_r pulse narrower
  than a period is no event (tested with such a pulse). At ss (ratio 20, from that run's file):
  96.64, 95.07, 88.63, 106.09, 79.76, 110.65, 68.34, 85.73, 98.85 ps.

## Transistor run (loop bench)
- **Not started in lock at tt (802 ps instead of +10 ps).** The reference was placed on a DTC
  edge predicted from the held run, but the divider's first counts from power-up differed
  between the held run (4 ps step, fine 156) and the loop run (2 ps step, fine 146.4): the
  loop run's chain was four DCO cycles later from 4 ns on, and its first counted interval (12
  cycles, a power-up count) was reported as a count error. Fix: the loop run's reference is off
  until a quarter period before its first edge, so nothing before that edge depends on where it
  is placed; a run that starts more than 2 ps off its aimed error is repeated once with the
  reference on the DTC edge it gave; counts are judged from the divider edge before the first
  reference edge (the power-up counts are before any loop action).
- **Error grew from -8.8 to -45.8 ps in ten cycles at ss.** The fine code was corrected from
  the DCO's frequency in a held run at a 4 ps step and used in a 2 ps run; the ring's own
  integration slowing differs by about 0.1 % between the two (tt: 5.0655 GHz at 4 ps, 5.0702 GHz
  at 2 ps, fine 156). Fix: both transistor runs at 2 ps.
- **Timestep too small at ff from the start (16 ps, 4 ps step), and at reference edges with a
  3.987 ps step** (tt loop run at 9.57 ns, tt held run at 13.26 ns). The non-round step that
  served the settling run does not serve the whole transistor deck. Fix: 2 ps in both runs;
  the ff held run then runs through (19.5 ns, 1.987 ps step, outside CI).
- **The settling run at ff stops at its first reference edge** ("timestep too small" at
  21.03 ns with the 3.987 ps step that serves tt and ss; 3.913 ps stops at 25.03 ns). Its first
  set-up run goes through at 1.987 ps (149 s, outside CI). Cause and fix: the charge tolerance
  (the entry "Timestep too small at ff: ngspice's charge tolerance" below).
- **The transistor loop run at ff stops at a reference edge even at 2 ps** ("timestep too small"
  at 37.45 ns, about 20 ps after the sixth reference edge; `signoff sim ... loop --corner ff`
  outside CI, after a held run that went through). Cause and fix: the charge tolerance (below).
- **No time point at the start with the reference read from sources.** The reference's
  expression reads two source nodes (its first edge and period, set after the lead-in); under uic
  they start at 0 V and the expression divided by zero ("timestep too small; initial timepoint",
  at 2 and 3.9 ps alike). Fix: .ic on both nodes, and on the supply of the detector's next stages.
- **A second `stop` never fires.** ngspice 45 paused at the lead-in's `stop when time > T`, but
  not at a second stop, whether set before the run or from the sourced placement. Fix: the
  transient runs to an end fixed before the run (the lead-in plus 11.5 reference periods, at most
  about one period past the placed end); the measurements end at the placed one.
- **Lead-in ending on the modulator's first code.** At 22 ns (tt) the last DTC interval held the
  modulator's first code (3911.8 ps against 4010.8 ps) and the placement refused it; after the
  logic changed, the same happened at 23 ns. Fix: a 27 ns lead-in; the placement checks that the
  last interval is FCW times the DCO period within 2 ps.
- **The logic rewound at 3.9 ps steps with a 1 ps card delay** (5 "XSPICE time is behind vtime"
  in 4 cycles, tt). Fix: delay 5 ps, irreversible = 1, as in the settling run: none.
- **Too few judged decisions from +6 ps.** At tt the error fell 6.02, 5.57, 5.66, 4.80, 3.01 ps:
  the fifth decision over the 3 ps sign margin by 0.01 ps. Fix: a +7 ps step, started within 1 ps.
- **The model drifted 8.5 ps a cycle against the transistor run** (agree_pct 1345 %): its
  reference stayed at 250 MHz while the transistor run's was FCW times the in-loop DCO period.
  Fix: the model's DCO set to 4 ns/FCW, the same DCO-to-reference ratio (11.5 % at tt, the
  comparison rerun on that run's files).
- **The direction rule alone could judge one move.** From +7 ps the error keeps its sign over
  the ten cycles, so the rule "a fine move follows its decision" judged a single move, and a logic
  with an inverted sign moving one code a step would pass it. Fix: loopmeas::pi_law checks every
  update against the loop filter's equations (rtl/rufel_pi.sv).
- **Timestep too small at ff: ngspice's charge tolerance.** The buffer-delay deck (the
  detector alone with the loop's reference source, 3.9 ps maximum step) stopped at 5.531 ns,
  31 ps after a reference edge (node ref_in named), as had the settling run and the transistor
  run. Cause: ngspice's default chgtol, 1e-14 C, is above every node charge of this kit (a fF
  at 0.7 V holds 7e-16 C), so the truncation-error control never shortened a step: all 1434
  points of that deck were at the maximum step, through both reference edges, and at ff the
  StrongARM regenerated inside one 3.9 ps step, after which Newton failed at every smaller
  step. Not the cause (each stopped at the same place): a capacitor on ref_in (cwire or 4 fF),
  gear integration, the kit's gate-current model off (igcmod = 0 in a copy of its card). A
  1 ps maximum step went through. Fix: `.option chgtol=1e-18` in the buffer-delay deck, the
  transistor run and the settling run (scripts/loop.tcl TR_CHGTOL, bench/loop_settle.sp): the
  steps at the edge shrink to 0.3 to 1.8 ps and the delay is 28.60 ps against 28.63 ps at a
  0.25 ps maximum step (1e-17: 28.74 ps; 1e-16 still stops). Cost: the transistor DCO alone
  takes twice the points (ff, 2.6 ns: 683 against 1364), and its period moves toward the
  0.7 ps-step value (456.40 against 456.92 ps for 6 periods; 456.28 ps at 0.7 ps).
- **The model disagreed at ss (139.3 %): the transistor run started with a frequency error.**
  The placement took the DCO's period as the mean over the lead-in from 2 ns; at ss the ring
  settles from power-up (198.11 ps at 2 to 5 ns, 197.78 ps from 14 ns on, a time constant of
  about 3.5 ns; at tt 197.45 +-0.01 ps throughout), so the mean, 197.850 ps, was 0.066 ps long
  and the reference 1.33 ps a cycle slow against FCW times the DCO's period: the error fell
  2.0 and 1.5 ps in the two cycles before the first update, 6.12, 4.13, 2.64 ps (CI run of
  commit 478bbc0), while the model, started with no frequency error, went 6.12, 5.08, 6.06 ps.
  The model given the same error (its DCO 332 ppm fast, outside CI, from that run's fitted
  numbers) went 6.12, 3.56, 3.96, -0.59, -4.99 ps against the transistors' 6.12, 4.13, 2.64,
  -0.37, -4.33 ps, then apart: the transistors' detector said late at -0.37 ps, the model's
  early at -0.59 ps. Checked and not the cause: the fitted law's step at band 60 (57.74 fs a
  code, 1.475 MHz at 5.056 GHz) against the transistor DCO's own (1.5045 MHz a code over fine
  0..255 at band 60, and in the run 0.056 to 0.060 ps a code, 1.43 to 1.55 MHz, from the DCO's
  period in each reference cycle before and after each move). Fix: loopmeas::place takes the
  DCO's edges of the last 10 ns of the lead-in (197.784 ps on that run's lead-in file).
  After it (outside CI, 2026-12-21, `loop.tcl -settle 0` at ss, then model::phase_step from
  the CI run's fitted ss numbers): the transistors 7.41, 6.84, 6.59, 5.02, 2.39, -0.69, -1.41,
  -4.26, -6.85, -6.44, -5.72 ps (no drift before the first update; 0 count, sign, direction and
  law errors; 18,935 points, 1664 s); the model 7.41, 7.20, 8.51, 6.68, 3.32, 2.70, 1.63,
  -1.43, -2.17, -2.16, -1.63 ps: agree_pct 63.1 %, still missed. The model with the DTC gain
  1.0 in place of the fitted 0.98975 gave 67.6 %, so the DTC gain is not what is left; the
  model's error falls about 1.5 ps a cycle more slowly from the first update on. Open.
- **agree_pct moved with the model's own numerics** (the loop bench's runs of 2026-12-21): with
  the DCO law from the bench's own runs the figure went 16.2 -> 18.7 % at tt and 57.1 -> 71.5 %
  at ss, and the CI run's own fits rounded to their printed digits gave 30.8 and 63.1 %. Causes:
  the model's DCO off by 20 to 97 ppm after one rescale, and at ss one decision on -1.41 ps that
  the model's threshold (-0.26 ps) turned the other way (Model bench, the detector's threshold).
  Fixes: the set-up repeated to 5 ppm, and the threshold from the DTC's own edge.
- **The model's first cycles parted from the transistors' (review R17): another modulator state
  and a frequency error the model did not have.** Two causes, found on a 3-cycle transistor
  run and the bench's own run at tt (2026-12-21). (1) The transistor run's reference is placed
  on the DTC edge after its 27 ns lead-in, in the divider cycle whose div_r falling edge is the
  8th after the logic's reset (the logic's clk_div domain counts those edges; the MASH steps
  from the third on); model::phase_step aimed at the first DTC edge after 22 ns, in cycle 6:
  its compared edges carried the DTC codes 72, 32, 120, 80, ... where the transistors' carried
  120, 80, 40, 128, ..., so the DTC gain and INL errors of the two laws fell on other codes (at
  ss, fitted kg 0.98975, the model's code step 32 -> 120 at edge 2 leaves 1.4 ps of residue,
  most of the 1.9 ps its course rose there; not rerun). (2) loopmeas::place takes the DCO's period from the first and last of its
  edges in the lead-in's last 10 ns, whose interpolation between time points of up to 3.9 ps
  scatters by up to 0.4 ps: 197.4597 ps against 197.4526 ps by a least-squares line, so the
  transistor run's reference was 36 ppm long (its error falls 0.15 ps a cycle from that alone),
  while the model's DCO was set to 4 ns/FCW, with none. Fix (scripts/loop.tcl, step 4;
  scripts/model.tcl; model/loop_core.v): the model aims its edge 0 at the transistor run's
  divider cycle, counted from its own reset (loop_core's +ref_fall, +rst_at from bench/model.sp's
  reset source); its DCO period is 4 ns times the transistor DCO's least-squares period over
  its reference period (model::period_lsq; the placement itself unchanged); and the comparison
  fails unless both runs' compared edges are in the same cycles with the same ratios (p0..p4 at
  each div_r edge in the transistor run, the core's new code record in the model) and the same
  codes (each cycle's DTC delay from div_r, transistor less model, within 10 ps of its mean: a
  code one cycle off moves it 60 ps or more at this channel; model::phase_match). The code
  pipeline is the same in both (the model's ratios and codes follow the logic's equations,
  ratio 20 + c(F-3) and code 152 - 8*(5(F-4) mod 16) in cycle F, tests/model/test_phase_step).
  Loop bench at tt (signoff sim, 2026-12-21, 27.1 wall minutes, 3,088 CPU s): transistors
  6.25 6.49 5.94 4.40 3.00 2.14 0.37 -1.00 -2.37 -4.28 -4.06 ps, model 6.25 5.88 5.41 4.68 2.94
  1.63 0.76 -0.98 -2.85 -3.86 -3.86 ps, agree_pct 9.7 % (worst at edge 1); edge 0 in cycle 8,
  codes 120 80 40 128 88 48 136 96 56 144 104. Step 4 rerun on that run's files (outside the
  bench): neither fix 16.5 %, the aim alone 11.6 %, the period alone 11.6 %, both 9.6 %. Left:
  the two runs' DTC delays part by -0.74 to +0.95 ps over those codes, falling with the code
  (the pg deck's law from codes 0, 88 and 175 at an ideal clock, kg 0.99579); the same rerun
  with kg 0.4 % and 0.8 % higher gave 5.7 % and 7.1 % and flattened that to +-0.71 and
  +-0.47 ps. ss and ff not run with the fix.
- **The ff loop does not fit CI (lock_corners, three attempts).** At ff (-40 C) the transistor
  deck stops with "timestep too small" at ngspice's default charge tolerance: the buffer-delay
  deck at the StrongARM's regeneration (trouble at ref_in; 1e-16, the gear method, itl4 = 100,
  gmin, rshunt, abstol and vntol up to 3e-5 stopped there too), and the transistor run's
  lead-in in the ring at 13.2 ns (10.8 ns with vntol = 1e-4), both outside CI, 2026-12-21.
  Attempt 1 (an earlier run): chgtol 1e-18 lets every deck through, but the settling run
  missed the lock limit (13.32 ps) with typical ACQUIRE gains, and the transistor run's lead-in
  was unfinished after 39.6 CPU minutes. Attempt 2: ACQUIRE's gains scaled in the logic by
  FINE_REF/kf (Closed-loop logic bench, "ACQUIRE gains fixed at a slow fine step") and chgtol
  1e-17: the settling run meets the limit, 4.98 ps over the last 32 of 80 cycles, settled in
  76 ns (registers 1.5 and 3/32, applied 2.625 and 0.164 codes); the transistor run's lead-in
  took 27 wall minutes (2.6 times tt's points; 8.8 at tt on the same machine), so the run would
  take about 80 minutes, beyond CI's budget. Attempt 3: the default tolerance with the
  detector's failure cured (vntol = 1e-4 in the buffer-delay deck: 28.98 ps against 28.63 ps
  at a 0.25 ps step; or ref_clk's own wire, review R21, with which the default goes through
  there at 29.33 ps) fails in the ring instead; KLU (0.95 of the lead-in's time at tt, and it
  needs a resistor on the reference's two control nodes for the .ic) does not change that. The
  bench keeps the default at ff and stops before its runs, saying so; lock_corners stays open at ff with
  the settling run's 4.98 ps as its best figure (signoff/pending). Next: a ring that the solver
  takes at -40 C with larger steps, or the ff transistor run as a recorded make target.
- **No judged DCO move at ss with the ACQUIRE gains scaled.** With the logic scaling ACQUIRE's
  gains by FINE_REF/kf, ss's kf 25 (a fine step of 1.50 MHz against 0.89 at tt) made the
  bench's 1.5 and 3/32 codes 0.838 and 0.052: a flipped decision moved the code by 1.73 codes,
  under the two codes from which loopmeas::fine_moves judges a move in the DCO's period, and
  the ss run judged none (MIN_MOVES 1; signoff sim of the loop bench at ss, 2026-12-21; every
  other figure right: errors 7.59 to -3.33 ps, no count, sign, law or direction error). Fix:
  the bench's registers 2.25 and 9/64 (the same ratio), 1.26 codes at ss (a flip 2.6 codes),
  2.09 at tt and 3.94 at ff.
- **The transistor run started 1.36 ps off its aim at tt** (5.64 against 7.00 ps) once
  rufel_analog gave ref_clk its own wire (review R21): the buffer-delay deck that places the
  reference had no such wire, so ref_clk in the loop came 1.36 ps later than the deck said.
  Fix: the buffer-delay deck, the detector bench and the model's detector deck carry ref_clk's
  and late's wire as rufel_analog does.

## Divider and counter at the logic's reach (review X2), detector through the DTC's path
- **The divider and fcnt benches ran below what the logic puts on them.** They ran at 7.5 GHz
  (tt, ss) and 9 GHz (ff), called the top band; the band search and relocks reach further
  (scripts/reach.tcl on the dco bench's tuning tables, signoff sim at tt, ss, ff and at the
  crossings sc_lo, fh_lo, 2026-12-22): 8.900 GHz at tt, 6.194 at ss, 14.959 at ff, 8.505 at
  sc_lo, 8.693 at fh_lo. Cause: a relock predicts its band by a straight band law from the
  cold search's count and slope, and the band step grows from about 2 % at 4 GHz to 5 % at
  the top, so a relock from the low channels to 6.0 GHz predicts bands up to 62 where 51 or
  52 holds the channel (tt), and counts them at fine 128 (8.90 GHz); at ff it predicts past 63, the
  clamp counts band 63 at fine 128 (14.47 GHz), and rufel_jcnt, which takes each cycle's
  increment modulo 24 Johnson steps, reads it as 2.47 GHz: slow, so the logic counts band
  63 at fine 0 (aliased too), takes band_fail and holds band 63 with the PI running (fine 0,
  14.96 GHz). Fix: the benches' top clocks are 1.1 times each corner's reach, taken from
  what the header sets (model card, temperature, supply), and `make reach` checks them
  against the dco bench; the bound on the search is open (below).
- **The counter does not count at ff's reach.** At 16.46 GHz (1.1 x 14.96) the fcnt bench
  gave count_errors 26 and a wrap of 1.71 cycles at ff (signoff sim, 2026-12-22); it counts
  right at 13.2, 14.5 and 15.5 GHz and not at 16.0 GHz (24 errors; the same deck at ff,
  outside CI), so it works to 15.5 GHz. Whatever the transistors do, the logic
  reads the counter wrongly from 12 GHz up (48 DCO cycles a reference cycle). Not fixed: the
  band search and the relocks need a bound that keeps the counted DCO under 12 GHz at ff
  (bands 55..63 at ff have fine 0 above 10.9 GHz, 12 GHz / 1.1), which no single band
  serves at every corner (ss needs band 63 for 6.0 GHz): a band limit register, or a relock
  that falls back to the cold search when its prediction lies far from the found band. With
  such a fallback at 8 bands (REL_SPAN in rufel_pkg) the reach is 6.987 / 6.194 / 6.674 GHz
  at tt / ss / ff, 7.152 at sc_lo and 6.798 at fh_lo (scripts/reach.tcl, the same tables),
  which the counter covers at every corner; the fcnt bench runs ff at 15.5 GHz.
- **At 9.79 GHz the divider bench counted its third interval 12 for 20** (tt): the supplies'
  200 ps ramp is two clock periods there, and the chain's start-up from all nodes at 0 V
  lasts into that interval; every later interval counted right. Fix: scripts/count.tcl also
  leaves out intervals that start within 20 clock periods of the first clock edge.
- **The detector bench lost its source-skew reading at ss** once dtc_out came through the
  DTC's output path: the +120 ps probe's dtc_out edge came after the 1.05 ns run's end, so
  the measure failed and every row of the bench had no value. Fix: the skew is read on the
  early probe's run, where dtc_out comes first.
- **No threshold found at the slow, cold crossing** (sc_hi: ss, -40 C, 0.665 V, passives
  +15 %): the path from the charge node to dtc_out is slow enough there that a probe 120 ps
  early at the sources still reached the pins 8 ps after ref_clk, so both ends of the
  bisection decided late (threshold_found 0). Fix: the bisection's ends are 250 ps out, and
  the first reference edge moved to 1 ns so that the sweep's warm-up edge fits before it.
- **The relock's band law overshot on long jumps (X2, the bound).** Fix: a relock whose predicted
  band lies more than REL_SPAN = 8 bands from the found one runs the binary search and the walk
  instead (rtl/rufel_band.sv; tb_rufel_band case 6c: FCW 17.0 to 24.0 on a geometric table, the
  right band in 140 cycles, where without the bound the first band counted was 37 and the band
  taken one off).

## Fine range for drift after lock (review C2, R26): attempts
- **Attempt 1: a fine unit of 0.32 fF (0.17 before) and Cfix 42 fF (54).** The least drift
  headroom over the channels 4.0 to 6.0 GHz came to 3.72 / 3.24 / 2.16 % at tt / ss / ff (row
  drift_headroom met; dco bench, signoff sim, 2026-12-22), with the segmented DAC's carries met
  too. But the fine step grew 2.6 times at the relock's bands (0.90 to 2.35 MHz at band 46/47,
  5.08 GHz, tt; KF_PRESET 15 to 39), and the model bench's preset starts at band 47 never locked
  (the gear shift began at edge 275 against 129, and the lock detector's quiet windows never
  came through gear 12), so no relock figure at tt, and the spur rose from -54 to -42 dBc
  (model bench at tt, signoff sim, 2026-12-22). Cause, by two model-bench runs at tt: the wider
  DCO with the earlier DTC fails the same way; the earlier DCO with the new DTC locks (relock
  0.904 us, spur -54.75 dBc). The fine code's first-order dither at f_ref moves the phase by up
  to one code's step a reference period (1.85 ps at 5.08 GHz against 0.7 before), far above
  TRACK's proportional step: the detector's decisions follow the dither's pattern in runs, and
  the lock detector's sign-change count (T >= 20 of 64) is not met. Set back to 0.17 fF and
  54 fF. Next: a finer step with the same range
  (more fine bits, which the co-simulation vector has no room for today), the fine dither at a
  higher rate than f_ref, or a smaller band step (a seventh band bit).

## DTC mismatch bench
- **ngspice's `set rndseed` did not reach agauss in .param expressions** (ngspice 45 here: the
  draws changed from run to run). Fix: `.option seed=N` in the bench's copy of the header (the
  first one in a deck wins).
- **An instance of m devices drew one threshold for all m.** CG1 (m = 112), the capacitor
  (m = 3600) and the bias's mirror devices (m = 8 to 32) moved as one device each, so the CG0
  current over 10 seeds at ss spread from 8.4 to 26.5 uA (23.1 uA without mismatch). Fix: their
  sigma is sigvt/sqrt(m) (analog/dtc.sp, analog/iref.sp). The worst seed's code-0 delay is
  still 1131 ps at ss (others 419 to 785 ps; signoff sim at ss, 2026-12-22): the bias's
  single-fin devices (signoff/pending dtc_bias_mismatch).
- **The full run's edge left its cycle at ratio 16** (seed 3, about 1.15 ns from in_dtc at code
  54, ss): make dtc-mismatch-full runs the worst seed at ratio 24. A stderr note of ngspice split
  a printed line of the device check; stderr now goes to its own file.
- **The segmented DAC and fdec (review R20) taken out: the transistor loop's lead-in.** With 15
  unary cells of 16 units and fdec retiming the 19 lines on ref_clk, the carry bench met its rows
  (CI run of commit 76732e3: 128 -> 127 -0.075 / -0.118 / -0.042 ps, 64 -> 63 -0.045 / -0.117 /
  +0.056 ps at tt / ss / ff, 60 periods after enable, 8 phases each way), but in that run the loop bench's
  transistor run at tt drifted 108 ps a reference cycle (7 to 1071 ps in ten cycles): the
  lead-in runs the DCO with the reference off, fdec's flops held the code of the moment en rose
  rather than the preset, and the reference the bench sets from the lead-in's DCO period came
  out 256.39 MHz for 250. Taken out with the dco_carry bench's new form (the earlier DCO, codedrv
  and bench are back; the attempt is kept outside the tree for the next one). Next: the fine
  lines following the code until the first reference edge after en (or the lead-in clocking
  fdec once), then the loop bench's transistor run before the carry rows.
