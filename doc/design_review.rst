RUFEL design review
===================

The plan was reviewed before any design work by reviewers who had only the specification and
the plan; each finding below is a failing case that they worked through, with its fix. A second
reading of the plan added the cases C1 to C4. The last column says which test or run covers the
case now, or which part will, and is on the pending list until then.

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
       R2ends (cold starts at FCW 16.0, 24.0 and 24.99). Cold starts at the range's ends on the
       ngspice model at every corner: see the model bench.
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
       cal_fail); closed-loop bench case R5, which fails today: g at the lock flag 0.77 % from the
       right g at 20 + 2^-10 (tolerance 0.25 %), a statistical miss of the calibration's length
       (case kept as a listed miss; signoff/pending).
   * - R6
     - misses bandwidth
     - A fixed proportional step gives 5 to 14 MHz of bandwidth over bands and corners.
     - beta scaled per band from the measured fine step.
     - Three gears (ACQUIRE 64 and 8 codes, a stepped shift, TRACK 1/16 and 1/512 code): 0.065 ps
       a decision and 3.45 MHz at 5.08 GHz, 0.077 ps and 3.95 MHz at 6 GHz, typical fine step
       (linearised loop with 1 ps rms at the detector, rufel_pkg header "Gears"); the fastest
       fine step (2.26 MHz a code, ss) gives 5.5 MHz without the per-band scaling (FINE_CFG,
       tb_rufel_band 7b, tb_rufel_seq R6). The model bench's bandwidth at every corner, bottom and
       top bands, is its row (signoff/pending while it misses).
   * - R7
     - misses the spur
     - 1 % gain error and 1.5 ps INL on the same tone add to -33 dBc.
     - Gain error <= 0.25 % (>= 12 fractional bits of g, small mu), INL target 0.8 ps.
     - g carries 14 fractional bits from a Q2.30 accumulator; in tracking mu = 2^-14 holds g to
       0.05 % rms. At the lock flag the rms is 0.2 to 0.33 % over 25 cold starts a channel
       (closed-loop bench statistics outside CI, a /tmp copy), because 256 CALIBRATE updates allow
       0.16 % rms at best: the closed-loop bench's cases C1 and R5 miss 0.25 % at the lock flag
       (listed misses). The spur: model bench (signoff/pending while it misses).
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
       <= 3.5 ps; the case fails one check today (g at the lock flag 0.31 % from the right g at
       +1750 ps, tolerance 0.25 %: a listed miss, see R7). On the ngspice model at every corner:
       not run (signoff/pending).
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
       top band and below the bottom one: passes).
   * - L5
     - false lock and loss
     - 8 of 64 decisions of imbalance is one standard deviation of a random walk: loss flagged
       about every fourth window; a 4-code quiet-integrator test can never fail.
     - Thresholds from the decision statistics (sum and sign changes over 64 decisions, 2 and 3
       windows), a window sliding every 16 decisions from the end of ACQUIRE, a rail counts as
       loss.
     - tb_rufel_lockdet (no loss over 200k noisy decisions or coin flips; loss 88 decisions
       after a 5 % jump with the loop held); closed-loop bench case L5 (passes).
