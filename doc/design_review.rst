RUFEL design review
===================

The plan was reviewed before any design work by reviewers who had only the specification and
the plan; each finding below is a failing case that they worked through, with its fix. A second
reading of the plan added the cases C1 to C4, and a reading of the first loop on transistors
(its netlists, benches, loop scripts, logic and tests, with short single-block runs at the
crossings) added R10 to R15, L1 to L5, X1 and X2, and a reading of the logic and the model (with
short single-block runs, and cold starts and relocks on the model at channels the project's
cases do not use) added R16 to R26. The last column says which test or run covers
the case now, or which part will, and is on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 5 12 38 25 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - blocks the loop
     - At FCW 20.25 a DTC code of 128*g*acc shortens the delay as acc grows, so the divided edges
       land further off each cycle and the gain loop runs to a clamp; its sign also hung on the
       DCO's tuning direction.
     - code = 88 + round(128*g*(1/2 - acc)); the gain loop written on the detector's sign.
     - dtc bench prints sign_ok (delay falls as the code rises, so it rises with acc); the logic
       test checks that the code falls as acc rises (code 88 at acc = 1/2, g = 1). The gain
       loop's sign: tb_rufel_lms and tb_rufel_pair (make -C rtl test): g converges to the DTC's
       right gain from below and from above; the closed-loop bench (tests/logic/closed) cases
       preset, L1 and L2.
   * - R2
     - misses cold start and relock
     - Band search on divider edges resolves +-1 edge, 12.5 % in an 8-cycle window: starts end
       bands off.
     - fcnt (divide-by-2 and Johnson counter on the DCO), windows 4, 4, 8, 8, 16, 32 cycles,
       nearer of the last two bands, relock from a predicted band.
     - fcnt bench (counts right up to the top band). tb_rufel_band: the DCO scaled by 0.6 and
       1.4, FCW 16 to 24.99; closed-loop bench cases R2 (DCO model off by -40 and +40 %) and
       R2ends (cold starts at FCW 16.0, 24.0 and 24.99). Cold starts at 16.0 and 24.0 on the
       ngspice model (make model-cases, doc/model_cases.md, 2026-12-21): lock at tt and ff in 3.10
       to 3.23 us; at ss 24.0 gave band_fail, since the search counted at fine 128 only and band
       63 gives 5.93 GHz there (6.19 GHz at fine 0). The search now counts an end band at the end
       of its fine range before it fails (rtl/rufel_band.sv; tb_rufel_band case 5, targets
       within the end bands' fine ranges); with it the ss run at 24.0 locks in 3.248 us at band
       63, peak error 1.55 ps (one run of scripts/model_cases.tcl on a copy of the working tree,
       2026-12-21; the whole target's rerun is in signoff/pending, case_R2_model).
   * - R3
     - misses DTC INL
     - A coarse step of 32 units against 32 separate fine units over another window: an
       uncalibrated ratio, 2.7 ps median INL.
     - Fine code from CG0's own units starting one tap early; K = 8, M = 16, P = 11; degenerated
       units; CG1 a scaled copy; retimed taps.
     - dtc bench: 9 codes at 4 GHz through pg in sign-off (INL after gain calibration on that
       sample, 0.43 to 0.78 ps); every code: make dtc-full, not run yet; an all-code DTC-and-bias
       deck gave 0.51 ps (ss) and 0.47 ps (ff) without mismatch; dtc_mismatch (10 seeds, ss):
       pending.
   * - R4
     - blocks the loop at ss
     - PG taps as delayed copies of div_r let CG0 conduct only while div_r is high, too short
       for the worst code at ss.
     - Self-timed PG: retimed tap edges set latches, the crossing resets them and the
       capacitor until the next div_r.
     - dtc bench with pg clocked at 4 and 6 GHz and div_r retimed on the clock as the divider
       does (both ends of the code range, large code jumps), at tt, ss and ff: level_ok and the
       range hold; every code: make dtc-full (not run yet). The reset window at ss, ratio 16,
       code 0 is about 0.3 ns, not the plan's 0.6 ns (datasheet).
   * - R5
     - blocks lock at integer channels
     - With acc constant the gain loop copies the integrator and drives g to a clamp.
     - Regress on acc minus its mean; hold within 1/256 of an integer.
     - tb_rufel_seq case E (FCW 20.0 and 20 + 2^-10, then relock: lock, g unchanged, no
       cal_fail); closed-loop bench case R5. Its 0.77 % at 20 + 2^-10 came from learning on
       one-sided decisions while a frequency error hid under the residue (fixed: the LMS's balance
       gate, rufel_lms; tb_rufel_lms case 7); today g is 0.36 and 0.39 % off at the lock flag,
       a statistical miss (tolerance 0.25 %, listed, see R7).
   * - R6
     - misses bandwidth
     - A fixed proportional step gives 5 to 14 MHz of bandwidth over bands and corners.
     - beta scaled per band from the measured fine step.
     - Three gears (ACQUIRE 64 and 8 codes, a stepped shift, TRACK 1/16 and 1/512 code): 0.065 ps
       a decision and 3.45 MHz at 5.08 GHz, 0.077 ps and 3.95 MHz at 6 GHz, typical fine step
       (linearised loop with 1 ps rms at the detector, rufel_pkg header "Gears"); the fastest
       fine step (2.26 MHz a code, ss) gives 5.5 MHz without the per-band scaling (FINE_CFG,
       tb_rufel_band 7b, tb_rufel_seq R6). The model bench's bandwidth at every corner, bottom and
       top bands, is its row (signoff/pending while it misses). Relock at the slowest fine step
       (closed-loop bench case relock_slow: the event model's fine step at 0.4 and 0.25 of
       typical, FINE_CFG set, 8 start phases): both TRACK gains scaled by FINE_REF/kf, and a
       divider slip of one DCO period when four equal decisions come with the integrator at a
       rail in the capture stage (rufel_slip, tb_rufel_slip): 1 of 16 relocks over 250 cycles at
       0.25 and 1 of 16 at 0.4 (before the slips: 4 of 16 at 0.25, none at 0.4; before the
       scaling: 13 of 32). Open (listed misses of the logic bench).
   * - R7
     - misses the spur
     - 1 % gain error and 1.5 ps INL on the same tone add to -33 dBc.
     - Gain error <= 0.25 % (>= 12 fractional bits of g, small mu), INL target 0.8 ps.
     - g carries 14 fractional bits from a Q2.30 accumulator; in tracking mu = 2^-14 holds g to
       0.05 % rms. With the gear's first stage at 8 updates (A = 1/8) and the balance gate, the
       rms at the lock flag is 0.19 to 0.26 % over 25 cold starts a channel, 0.13 to 0.19 % 250
       cycles later (closed-loop bench statistics outside CI, a /tmp copy): sigma_e 1.2 ps allows
       0.12 % rms at best at the bench's reading, so about one reading in ten lies outside 0.25 %
       (six g checks of the closed-loop bench, listed misses). The model bench reads g back
       (RB_G): 0.43 / 0.30 / 0.32 % above the fitted law's 1/kg at the lock flag at tt / ss / ff
       (sim, 2026-12-21). The model bench checks the channel each run ran at: before 2026-12-21
       its FCW write came while the logic's registers were still in reset and every cold start
       ran at 20.0. The spur: model bench.
   * - R8
     - no CPU margin
     - A transistor lock run at tracking gain needs over a million points: 36 min to 3 h.
     - At most 80 reference cycles from preset codes in the acquire gear; a 10k-point run timed
       first; the two-run form if over 30 minutes.
     - loop bench: the timed run and the CPU a corner are in the README.
   * - R9
     - cosmetic
     - Jitter budget, g clamp and tau_th written wrong in the first plan.
     - Budgets recomputed.
     - Pending: model bench jitter and the noise budget.
   * - C1
     - blocks acquisition
     - A DTC output that is a short pulse is already low when the detector samples it for most
       early edges, so about 85 % of phases read the wrong sign and drive the integrator to a
       rail.
     - dtc_out is a level: set by the crossing, cleared at tap 4 of the next divider cycle,
       about half a reference period later.
     - dtc bench (dtc_out held high); bbpd bench (sign over +-1 ns). Closed-loop bench case C1
       (event model at tt): ACQUIRE started at 8 phases from -1750 to +1750 ps; cold start at FCW
       20.3125 locks in 2.33 us at every phase, relock to 21.328125 in 0.65 to 0.78 us, peak error
       <= 3.5 ps; the case fails one check today (g at the lock flag 0.30 % from the right g at
       +750 ps, tolerance 0.25 %: a listed miss, see R7). On the ngspice model (make model-cases,
       doc/model_cases.md, 2026-12-21): 8 start phases and 8 relock phases across the period at tt
       and ss, cold start 2.63 us, relock 0.65 to 0.83 us, peak error at most 2.73 ps, no flag;
       ff not run (signoff/pending).
   * - C2
     - loses lock on drift
     - A target between bands locks near the fine code's end; a few mV of supply drift rails
       the integrator, and a band step breaks lock.
     - Fine range wide enough for the drift after lock from any starting code, so tracking
       never changes band.
     - dco bench reports the fine range in band steps. Supply and temperature ramps in the
       model bench: pending.
   * - C3
     - misses the spur
     - A cold start within 1/256 of an integer holds the gain loop, so g never calibrates.
     - Calibrate on a temporary fraction away from an integer, then move to the channel with g
       kept.
     - tb_rufel_seq case D (CALIBRATE on 20.125 at clk_div, then the move with g kept, lock at
       727 cycles); closed-loop bench case C3 (passes).
   * - C4
     - misses cold start
     - Early band-search counts are coarse; a tie read the wrong way discards the right half
       for good.
     - After the six steps, count the neighbouring bands over 32 cycles until two bracket the
       target; take the nearer.
     - tb_rufel_band cases 2 to 4 (removing the walk gives 34 failures); closed-loop bench case
       L3 (targets beside the early search bands at several counter phases, passes).
   * - L1
     - misses the spur, sets cal_fail
     - An LMS that updates g in place in Q2.14 with mu = 2^-14 floors every negative step to
       -1 LSB and every positive one to 0: g falls from 1.100 to 1.018 against a DTC that needs
       1.1.
     - g is the top of a Q2.30 accumulator with rounding; mu geared from 2^-6 down to 2^-14
       (0.05 % rms in tracking, rufel_pkg header "LMS noise").
     - tb_rufel_lms cases 2 and 6 (from 1.08, 1.12 and 1.3 to 1.1); closed-loop bench case L1
       (g from above and below to a DTC that needs 1.1: passes).
   * - L2
     - reverses the LMS
     - acc paired with the neighbouring edge's decision: MASH-1's lag-1 correlation (-0.29 at
       20.3125, -1 at 20.5) runs g to a clamp.
     - acc paired with its own edge's decision, the pairing delay a parameter (PAIR_LAT).
     - tb_rufel_lms case 3 and tb_rufel_pair (pairings 2 and 4 run to the clamps); closed-loop
       bench case L2 at FCW 20.3125 and 20.5 (passes); the [[fault]] logic_lms_pairing (a patch
       that pairs with the previous edge) is caught by tb_rufel_pair.
   * - L3
     - misses cold start
     - fcnt wraps every 48 DCO cycles, so end minus start aliases; a window started on the edge
       that changes bd counts two cycles in the old band.
     - The count is accumulated every reference cycle (mod 24, unambiguous below 12 GHz); a
       window starts 4 cycles after bd changes.
     - tb_rufel_band case 3 (targets beside the early search bands at 4 counter phases; the slip
       with no settle is caught); closed-loop bench case L3 (passes).
   * - L4
     - hangs the sequencer
     - The bracketing walk at band 63 with the target above steps to band 0 and walks for ever.
     - End bands tested explicitly: band_fail, the end band held, state FAILED, no lock.
     - tb_rufel_band case 5, tb_rufel_seq case F; closed-loop bench case L4 (target above the
       top band and below the bottom one: passes). A target beyond the end band's fine-128 count
       but within its fine range is found, not failed (tb_rufel_band case 5).
       A calibration that can't succeed: closed-loop bench cases calfail (right g above the upper
       clamp and at 0.6) and calfail_low (right g 0.63, from g 1.0 and 0.80): cal_fail set and
       held, FAILED, g read back at the clamp, no lock (pass; calfail_low fails when the lower
       clamp stops setting its flag, tried on a copy). Model bench: the planted fault dtc_cg1_k5
       (CG1 sized for K = 5, right g 0.63): g at the clamp, cal_fail, FAILED, no lock flag at tt
       (sim on a patched copy, 2026-12-21).
   * - L5
     - false lock and loss
     - 8 of 64 decisions of imbalance is one standard deviation of a random walk: loss flagged
       about every fourth window; a 4-code quiet-integrator test can never fail.
     - Thresholds from the decision statistics (sum and sign changes over 64 decisions, 2 and 3
       windows), a window sliding every 16 decisions from the end of ACQUIRE, a rail counts as
       loss.
     - tb_rufel_lockdet (no loss over 200k noisy decisions or coin flips; loss 88 decisions
       after a 5 % jump with the loop held); closed-loop bench case L5 (passes).
   * - L6
     - breaks fractional lock
     - rufel_logic shipped RATIO_LAT = 1; the divider has latency 0.
     - Default RATIO_LAT = 0; benches run the default.
     - Model bench row model_frac_residue (cold start at FCW 20.3125, logic as shipped).
   * - L7
     - late or falling lock near an integer
     - With FINE_CFG and a larger fine step: a gear stage's count wrapped (the shift never
       ended), the tail rang, and the lock detector read the loop's settling as a loss.
     - Count compared one bit wider; tail beta twice TRACK's; LOCK_CFG quiet 32, loss 56 or T 8.
     - tb_rufel_gear case G; tb_rufel_lockdet at the reset values; closed-loop bench case
       fine_big.
   * - R10
     - lock figure not earned
     - The ten-cycle transistor run judged only each decision's sign: an inverted fine path ran
       the error from +10 to about +31 ps with every decision "right", and a DTC code paired with
       the wrong residue passed too; the start could be 12 ps.
     - Judge the fine code's move after each decision and every filter update, bound the peak
       error by the lock limit, start well inside it.
     - loop bench, transistor run: a +7 ps step started within 1 ps; exit 1 (no lock figure) on a
       peak absolute error over 10 ps in the ten cycles, a wrong-sign decision (errors of 3 ps or more,
       at least 5 judged), a fine-code move of two codes or more against its decision (at the
       logic's pins and in the DCO's period over the next cycle), or an update off the loop
       filter's law (loopmeas::pi_law, every update); tests/test_loop.tcl on made-up edge files
       (an inverted DAC, a sign flipped, both orders). CI run of commit 478bbc0 on a clean clone:
       tt 0 errors of 6 signs, 1 move and 9 updates (peak 6.84 ps); ss 0 of 8, 2 and 9 (peak
       8.89 ps); ff no run (signoff/pending).
   * - R11
     - settling run is not the chip
     - The behavioural divider had one cycle of pipeline and the settling run built the logic with
       RATIO_LAT 1, the transistor run with 0; the PG cards were typical at every corner.
     - Behavioural blocks with the corner's latency and delays; both runs build the same logic.
     - The behavioural divider has latency 0 (model/div_beh.v) and the settling run builds the
       logic with RATIO_LAT 0, as the transistor run; the model bench's core takes its delays from
       the corner's own DTC and detector runs. The settling run takes its PG card's delays from
       bench/loop_pg.sp at the corner (settle::pg_delays, printed as settle_pg_*_ps;
       tests/test_loop.tcl): tt 68.88 / 67.80 / 63.24 ps and ss 96.64 / 95.07 / 88.63 ps (pch_e,
       pch, in_dtc) in the CI run of commit 3d12bf2, ff 50.72 / 49.76 / 46.31 ps outside CI,
       against the typical card's 62.2 / 61.1 / 56.6; at ff the settling run does not run in CI
       (signoff/pending, lock_corners).
   * - R12
     - bench loads
     - ref_clk and late left the transistor deck into a bare bridge.
     - The same next-stage loads in every deck.
     - bench/loop.sp and bench/loop_settle.sp: ref_clk into an 8-fin inverter and 2 fF*cscale, late
       into a 2-fin inverter and 0.5 fF*cscale on their own supply, as bench/bbpd.sp; the model
       bench's characterisation decks alike.
   * - R13
     - phase kick at carries
     - One codebuf (rated for 16 loads) drives fn7's 384 switch fins and bd5's 3264: at ss, band
       58, fine 128 -> 127 lands fn7 78 ps after fn0 and moves the DCO edge 4.8 ps.
     - Drivers sized with each bit's weight, or bit delays matched.
     - Partly met (signoff/pending, review_R13, rufel:spec:dco_carry_128). The fine bits go
       through codedrv, an inverter pair sized to each bit's load (analog/codedrv.sp, in
       analog/rufel_analog.sp). The dco_carry bench (bench/dco_carry.sp, rows dco_carry_128,
       dco_carry_64, dco_carry_skew) steps the fine code through the drivers against a copy held
       at its code and measures the edge's jump against an ideal change that keeps the phase; its
       self-tests (known kicks, period changes and skews in both orders, a stopped clock) run in
       make own-tests. Outside CI (2026-12-21): fn7 within 1.7 / -0.9 / 3.5 ps of fn0 at tt / ss
       / ff; 64 -> 63 moves the edge -0.26 / -0.47 / -0.14 ps (met); 128 -> 127 -0.51 / -0.94 /
       -0.30 ps, the DAC's own switching (the same with ideal edges), missed at tt and ss. The
       band carries are not addressed. Two attempts in doc/failures.md, DCO.
   * - R14
     - tests that can't fail
     - tests/test_edges.tcl passed with the reference and DTC columns swapped.
     - A case with unequal columns in both orders.
     - tests/test_edges.tcl: +6 / -3 ps edges in both column orders through loopmeas::edge_errors;
       with the measurement's columns swapped (a copy) 6 checks fail.
   * - R15
     - CI over budget
     - .ci/run took 85 minutes on 8 cores; the loop bench alone about 3 core-hours (held run, loop
       run, a repeat at ss, runs going on after a failure).
     - One transistor run that places its own reference, no repeat, stop at the first failure,
       the step the co-simulation cards allow.
     - loop bench: one transistor run a corner, its reference placed in the same run after a
       27 ns lead-in (stop, shell, alter, resume), 3.9 ps steps with the logic card at 5 ps and
       irreversible = 1; either run's failure stops the other; the model comparison fitted from
       the bench's own runs. README, "Minutes a bench and corner": .ci/run on a clean clone of
       commit a62ff18 took 52.7 minutes on 8 cores (70 for commit 3d12bf2), the loop bench 37.3
       minutes at tt and 38.6 at ss, the DTC bench 39.3 at ff.
   * - R16
     - model rows rest on numerics
     - The Verilog-A DCO was a quadrature oscillator whose trapezoidal slowing, pre-warped for
       one step size, left every shorter step's share: beside a 53 ps pulse source it ran
       -440 ppm (1.8 ps a reference cycle), and the phase step moved 0.4 ps at an edge for a
       1e-6 change of DTC gain.
     - The state is the phase, d(phase)/dt = f(band, fine), the clock from sin(2*pi*phase); a
       time point 0.1 ps after each rising crossing ($bound_step); en low holds the phase a
       quarter cycle before a crossing.
     - tests/model/test_dco.tcl (make -C model test): the DCO alone and beside pulse sources of
       53 ps, 37 ps and 4 ns agree within 0.18 ppm (the old model: -440 to -841 ppm); the period
       law within 0.002 ppm; the first edge a quarter period after en. tests/model/
       test_phase_step.tcl: the phase step with the DTC gain moved by 1e-6 moves the course by
       0.0001 ps (the old model 0.400 ps). Every model row reran on it in the CI run of commit
       980317b (README); with only the landing point d_cosim lost core outputs in a relock at ff,
       so the model also steps at most 0.25 ps within 2 ps of each crossing (signoff/pending,
       model_events).
   * - R17
     - a row that can't be judged
     - agree_pct over all ten edges was set by one decision flipped near zero after both
       courses reached it (about 40 % for one flip), and moved 16 to 19 % (tt) and 57 to 71 %
       (ss) with the model's own numerics.
     - agree_pct over the slewing edges only: those before either course comes within one
       proportional step of zero; both must cross zero, at most one edge apart, with three
       slewing edges at least, or there is no figure. The model's first cycles: it aimed its
       edge 0 at another modulator state (divider cycle 6 against the transistors' 8) and ran
       without the transistor run's reference error (36 ppm from a period read off two edges).
     - loopmeas::agreement with tests/test_loop.tcl on made-up courses (a flip near zero leaves
       the figure, a 30 % slow slew reads 28.9 %, crossings two edges apart, no crossing and two
       slewing edges give no figure, both orders, a negative step, garbled input); the model
       aims at the transistor run's divider cycle and model::phase_match fails the comparison
       unless both runs' compared edges carry the same cycles, ratios and codes
       (tests/model/test_phase_step.tcl); the lead-in's period by least squares
       (loopmeas::mean_period, tests/test_loop.tcl). Loop bench: 9.1 % at tt and 8.8 % at ss in
       the CI run of commit 980317b (16.5 % at tt with neither the aim nor the reference error
       matched, on the same run's files); ff has no transistor run (signoff/pending,
       lock_corners).
   * - R18
     - relock without margin
     - RELOCK reloads the integrator at 128.0 and leaves the divider at any phase: the relock
       time hangs on the start phase.
     - Integrator preset from the locked point and the band law (rufel_rlpre); the phase
       realigned on a held divider (pin dh; the model's and the event model's dividers hold;
       the transistor divider's hold is open: signoff/pending, divider_hold), released on a
       reference edge two or more cycles after the hold, the first ratio from RELOCK_CFG;
       slips bounded (R22); a preset start given PRESET_LAW relocks as a cold start does.
     - tb_rufel_seq (case U4: a relock from a preset start with the law), tb_rufel_slip (case 5:
       the first ratio once, the hold after it), tb_rufel_band (case 9); the closed-loop bench's
       relock_phase (8 start phases at the typical and at 0.25 of the typical fine step) and
       every case's hold and ratio checks; the model bench's relock row, the worst over start
       phases at the channel's and the slowest fine step, every corner (0.780 / 0.896 / 0.968 us at tt / ss / ff in the CI run of commit 66735fe).
   * - R19
     - bandwidth figure
     - model::track_gains scaled TRACK's proportional gain by FINE_REF/kf but not its integral
       gain, as the logic does; its detector jitter (0.72 ps) was not the 1.2 ps seen at the
       detector.
     - Both gains with the logic's Q4.8 truncation (model::bscale_r, model::bscale_gain); the
       bandwidth at the estimated jitter and at 1.2 ps, the higher the figure until the noise
       budget gives the jitter.
     - tests/model/test_bscale.tcl (FINE_REF 14 with kf 9 and 21: r above and below 1,
       truncation, saturation, the worse of two jitters); model bench at every corner
       (bandwidth_mhz, bw_*_seen_mhz).
   * - R20
     - carry kick, and its bench
     - The fine DAC's major carry switches 255 unit capacitors and kicks the edge -0.51 / -0.94 ps.
     - The top fine bits as unary cells with a driver each; the carry bench after 60 cycles at
       8 phases.
     - Open (signoff/pending, rufel:spec:dco_carry_128 and review_R20). Attempt (not kept,
       doc/failures.md, Fine range for drift after lock): 15 unary cells of 16 units with a
       retimed decoder (fdec) met the carry rows on the dco_carry bench (CI run of commit 76732e3:
       128 -> 127 -0.075 / -0.118 / -0.042 ps at tt / ss / ff), but the transistor loop's
       lead-in, with the reference off, ran the DCO at the code fdec held at power-up.
   * - R21
     - bench loads
     - rufel_analog gave cwire to every net but div_r, ref_clk, late and jc0..11, and div_r (the
       clk_div clock root) left the loop decks into an unloaded bridge.
     - cwire on every net between blocks; div_r drives the load that ref_clk drives for its
       domain (an 8-fin inverter and 2 fF) in the loop decks and the divider bench; the
       detector's decks (bbpd bench, the model's detector deck, the loop bench's buffer-delay
       deck) carry ref_clk's and late's own wire too.
     - divider bench (divider.sp) and loop bench at tt and ss in CI (README); the transistor
       run's placement depends on the buffer-delay deck having ref_clk's load: without its wire
       the run started 1.36 ps off its aim at tt (sim, 2026-12-21).
   * - R22
     - DTC reset window at a slip
     - A slip down at FCW 16.x makes ratio 15, whose reset window at ss is 0.1 to 0.15 ns.
     - No slip at ratio 16; a slip up may make 26; a request not applied within a few updates
       dropped.
     - Logic built: tb_rufel_slip cases 3 (FCW 24.5: slips up give 25 and 26, never 27) and 4
       (FCW 16.0: no ratio below 16, every request dropped); the closed-loop bench checks every
       applied ratio in every case (16 to 26 outside the realignment's held interval). The dtc
       bench's rows of the reset window at ratio 16 are open with X1 (signoff/pending
       review_R22): with the MOS capacitor tried for X1 they read 0.561 ns at ss and 0.381 ns at
       ss, -40 C (signoff sim, 2026-12-22).
   * - R23
     - datasheet rows without a run
     - The all-code DTC INL came from a deck outside the project; carry rows named a run whose
       figure differed; detector skews through the bench's inverter pair.
     - Every datasheet figure from a named run in the project; the crossings through the DTC's
       own path.
     - The all-code INL from the outside deck is gone from the datasheet; the DTC's INL with and
       without mismatch now comes from the dtc_mismatch bench (composed over every code) and
       make dtc-mismatch-full (every code of the worst seed through pg); the bbpd bench drives
       dtc_out through a copy of the DTC's own output stage (bench/bbpd.sp), so bbpd_skew is
       measured through that path at every corner in CI and at the four crossings (signoff sim,
       2026-12-22: -1.15 / -1.25 / -1.29 ps at tt / ss / ff, +0.09 / -0.52 / -1.91 / -1.63 ps at
       sc_hi / sc_lo / fh_lo / fh_hi). Open: the datasheet's carry rows name the CI run of commit
       a62ff18 (ff -0.24 ps) while a later run outside CI gave -0.30 ps (signoff/pending
       review_R23).
   * - R24
     - calibration off at a band's edge
     - A cold start at an integer channel near the top of its band's fine range calibrated on a
       railed loop and ended 7 % off in g with no cal_fail.
     - Calibration fraction on the side the fine range holds; no LMS update at a rail; a settle
       check of g.
     - tb_rufel_seq case D (the fraction's side from the band's count against the target); the
       closed-loop bench's cal_edge (cold starts at FCW 17 and 23 with the channel at fine 20 and
       235 at 0.3 of the typical fine step: the side the band holds in all four, no rail, no
       cal_fail; g at lock outside 0.25 % in one, a listed miss).
   * - R25
     - relock lost silently
     - A relock of +5 % took a band whose fine range tops out 0.45 % under the channel and sat at
       the rail with no flag.
     - Local counts after the counter settles; the band checked against its fine range; a held
       rail falls back to the full search; a relock past its budget flags.
     - Built: the first relock window 4 edges later (tb_rufel_band case 6), the band checked
       by the band law's preset (one band step when outside), RAIL_N railed updates fall back
       to the full search, RL_BUDGET sets STATUS[25] and IRQ[4] (tb_rufel_seq cases U2, U3); the
       closed-loop bench's relock_edge (11 relocks of +-5 % at both ends of the range and a first
       count disturbed by 12 DCO cycles: all locked within 250 cycles; that one on band 47 where
       46 is nearest, a listed miss) and its silent-state check in every case.
   * - R26
     - loses lock on drift
     - A band's fine range (2.2 % at ff) can't hold +-5 mV and +-5 degrees of drift after lock.
     - A fine range that exceeds the band step by 3.4 %; beyond it the rail flags loss and the
       logic relocks by itself.
     - Logic built: LOST held RAIL_N updates starts a relock from the current band, STATUS[26]
       and IRQ[5] (tb_rufel_seq case U3, 7 % of drift: loss, the relock by itself, the fallback,
       lock); the closed-loop bench's drift_rail (ramps of 0.55 % at 0.125 ppm a cycle across
       either rail: loss, a relock by itself, lock again 267 and 240 cycles after the rail, no
       silent run over 210 cycles; make -s -C tests/logic/closed bench, 2026-12-21). The fine
       range's width (C2) is open (signoff/pending review_R26): a fine unit of 0.32 fF met a
       drift-headroom row of the dco bench (3.72 / 3.24 / 2.16 % at tt / ss / ff, signoff sim,
       2026-12-22) but its larger fine step kept the model's preset starts from locking
       (doc/failures.md, attempt 1). Supply and temperature ramps on the model stay open
       (case_C2_drift).
   * - X1
     - DTC fails at a crossing
     - ff, 125 C, 0.665 V, passives -15 %, 4 GHz: the precharge reaches the threshold at code 136
       and codes 152 and 175 cross before in_dtc.
     - A bias whose current and C*Vth track over temperature, or a code centre and clamps inside
       what the crossings allow.
     - Open (signoff/pending review_X1). Attempt 1 (not kept, doc/failures.md, ICS-DTC): a MOS
       capacitor in place of the ideal C took the passives' spread out of C*Vth, and every code
       crossed after in_dtc at tt, ss, ff, sc_hi, sc_lo and fh_lo (least margin 123.9 ps at
       fh_lo; dtc bench, signoff sim, 2026-12-22), but the model bench's relock at ff then missed
       one start phase at the slowest fine step (no relock within the run) and its worst relock
       at tt rose from 0.780 to 0.904 us.
   * - X2
     - unsupported datasheet rows
     - The divider and fcnt are called right at the top-band clock from 7.5 and 9 GHz runs, while
       the top band is 10.6 GHz at tt and 16.2 GHz at ff.
     - Bench clocks from the corner's measured band range, or the band search bounded to what
       they count.
     - scripts/reach.tcl (make reach, tests/test_reach.tcl) emulates the band search, the
       relocks, ALIGN and tracking on each corner's dco bench table and gives the highest DCO
       frequency the logic puts on the divider and counter; a relock predicted more than 8
       bands away (REL_SPAN) runs the binary search (rtl/rufel_band.sv, tb_rufel_band case
       6c), which brings the reach from 8.90 / 6.19 / 14.96 GHz to 6.99 / 6.19 / 6.67 GHz at
       tt / ss / ff (scripts/reach.tcl on the dco bench's tables, signoff sim, 2026-12-22; 7.48 /
       6.19 / 6.92 GHz on the tables of a wider fine DAC that was tried). The divider and fcnt benches run at 1.1 times the reach without that bound
       (9.79 / 6.82 / 16.46 GHz; fcnt at ff 15.5 GHz, the highest at which it counts), and at
       3.6 GHz (signoff sim, 2026-12-22; rows divider_count, fcnt_count in CI).
