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
  readback: open, signoff/pending); a CG0 unit at 8 fins moved the spur only to -40 dBc. The
  [[fault]] in a circuit that must move a model row is open.
- **The spur run at tt printed no figure** in the last run: it starts in TRACK from the fitted
  DCO law's fine code, and after the DCO fit moved to bands 32, 48 and 63 (needed at ss) it ended
  15.5 ps off lock, so the bench withholds the spur (an earlier tt run on bands 24, 40, 56 gave
  -44.10 dBc); at ff it ended 17.0 ps off (CI run of commit 478bbc0). Fix: the spur is taken
  from the cold start's own run, over its last 256 reference cycles after the lock flag (the
  window must start after the flag and hold the error within 10 ps; meas::lock_window), which is
  also the specification's "after DTC gain calibration"; the separate preset run is gone. Sim on
  all three corners: -55.97 / -49.65 / -58.28 dBc, peak error 2.47 / 1.62 / 1.80 ps.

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
  set-up run goes through at 1.987 ps (149 s, outside CI). Not mended yet: the loop at ff stays
  open (lock_corners).
- **The transistor loop run at ff stops at a reference edge even at 2 ps** ("timestep too small"
  at 37.45 ns, about 20 ps after the sixth reference edge; `signoff sim ... loop --corner ff`
  outside CI, after a held run that went through). Not mended yet (lock_corners): the settling
  run's cards (logic delay 5 ps, irreversible orders) are the first thing to try in this deck.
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
