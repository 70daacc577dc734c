// RUFEL logic: shared constants (register map, fixed-point formats, reset values, states),
// and the contract of the start-up sequence, the relock and the status bits (below the map).
//
// Register map (register port: addr[4:0], wdata[31:0], wr sampled on the rising edge of clk_ref;
// rdata is a combinational read of addr). RW registers read back what they hold after the
// write-side clamps; RO registers ignore writes. Bits not listed read 0. The reset column
// gives the RST_* constants below, the defaults of rufel_logic's reset-value parameters
// (*_RST), which an instance may change (the co-simulation wrapper's preset form does).
//
// addr  name        acc  reset        fields
// 0x00  ID          RO   0x52464C02   "RFL", version 2
// 0x01  CTRL        RW   0x00000000   [0] run: 0 -> 1 starts (cold start, or preset start
//                                         with [2]); 0 stops everything (state RESET)
//                                     [1] hold: freeze the PI filter (integrator, fine code,
//                                         its dither residue), the ACQUIRE and CALIBRATE
//                                         counters and the LMS; the band search and the lock
//                                         detector go on
//                                     [2] preset: the start loads the integrator from
//                                         PRESET_INT, bd from BAND and g from G and enters
//                                         ACQUIRE at once (TRACK if ACQ_CYCLES = 0), as in
//                                         version 1 (no BIAS, no search, no CALIBRATE)
//                                     [3] force_band: bd = BAND in every state; the cold
//                                         start and the relock skip their band steps
//                                     [4] lms_en: the DTC gain LMS runs (CALIBRATE in the
//                                         cold start, then in TRACK and LOCKED); 0: g = G
//                                     [5] irq_en: irq = OR of the IRQ register's flags
// 0x02  FCW         RW   0x00140000   [20:16] integer part, clamped to 16..24 on write
//                                     [15:0]  fraction (FCW = int + frac/2^16). After the
//                                     first lock of a cold start (or of a preset start
//                                     given PRESET_LAW) a write starts the relock (in
//                                     TRACK, LOCKED, LOST at once; during a relock when
//                                     TRACK is reached); before the first lock of a cold
//                                     start it restarts the cold start (BIAS); in FAILED it
//                                     restarts from BIAS
// 0x03  BAND        RW   0x00000020   [5:0] band code: preset or forced band
// 0x04  PRESET_INT  RW   0x08000000   [27:0] integrator preset, fine-code units, Q8.20
//                                     (its integer part is the preset fine code)
// 0x05  G           RW   0x00004000   [15:0] DTC gain g, Q2.14, clamped to G_MIN..G_MAX
//                                     (0.75..1.35: 0x3000..0x5666) on write; the start
//                                     value of the LMS (a cold start, a preset start)
// 0x06  ACQ_BETA    RW   0x04000000   [27:0] proportional gain, ACQUIRE gear, Q8.20 codes
// 0x07  ACQ_ALPHA   RW   0x00800000   [27:0] integral gain, ACQUIRE gear, Q8.20 codes
// 0x08  TRK_BETA    RW   0x00010000   [27:0] proportional gain, TRACK gear, Q8.20 codes
// 0x09  TRK_ALPHA   RW   0x00000800   [27:0] integral gain, TRACK gear, Q8.20 codes
//                                     (the three gears and the shift between them: below,
//                                     "Gears"; rufel_gear)
// 0x0A  ACQ_CYCLES  RW   0x00000080   [15:0] reference cycles (PI updates) in ACQUIRE after
//                                     a cold or preset start; 0: straight to the next state
// 0x0B  LMS_CFG     RW   0x10060E66   the LMS's mu gear (rufel_lms; "LMS noise" below):
//                                     [4:0] slew mu shift (2^-6), [7:5] log2 of the first
//                                     stage's length (8 updates: A = 1/8), [12:8] last mu
//                                     shift, reached in TRACK and LOCKED (2^-14), [19:16]
//                                     shift of the running mean of acc (2^-6: about 64
//                                     cycles), [31:20] CALIBRATE length, LMS updates taken
//                                     (256; at most 1.5 times as many reference cycles)
// 0x0C  LOCK_CFG    RW   0x08143820   lock detector thresholds, over a window of 64
//                                     decisions (S = sum of +-1 decisions, T = number of
//                                     sign changes): [5:0] quiet: |S| <= 32, [21:16] quiet:
//                                     T >= 20, [13:8] loss: |S| >= 56, [29:24] loss: T <= 8
//                                     (why: rufel_lockdet)
// 0x0D  SEQ_CFG     RW   0x32206440   [7:0] BIAS cycles (64), [11:8] band settle cycles
//                                     before each count window (4; below 4 counts as 4),
//                                     [15:12] gear shift stage length, PI updates (6; the
//                                     tail stages 3 times that; 0 counts as 1),
//                                     [23:16] ACQUIRE cycles after a relock or the move
//                                     off the calibration fraction (32), [27:24] quiet
//                                     windows for lock (2), [31:28] loss windows (3)
// 0x0E  IRQ         W1C  0x00000000   sticky event flags, a write of 1 clears a flag:
//                                     [0] lock rose, [1] lock lost, [2] band_fail,
//                                     [3] cal_fail, [4] a relock (or fallback) missed its
//                                     budget, [5] a fallback to the full search or a
//                                     relock the logic started by itself
// 0x0F  FINE_CFG    RW   0x00000000   [9:0] FINE_REF: the fine step (count at fine 0 minus
//                                     count at fine 255, 32 cycles) for which the gain
//                                     registers are set; not 0: the cold search measures
//                                     the band's fine step kf (74 edges more), and with
//                                     r = FINE_REF/kf (Q4.8) the TRACK gains are
//                                     TRK_BETA*r and TRK_ALPHA*r, the ACQUIRE gains
//                                     ACQ_BETA*r and ACQ_ALPHA*r, scaled up no further
//                                     than 64 and 8 codes (or the value written, if
//                                     higher) (R6; rufel_bscale; the gear shift runs
//                                     between them)
//                                     [25:16] KF_PRESET: the kf used while no cold search
//                                     has measured one (a preset start, force_band): the
//                                     count the preset band gives, so that such a start
//                                     scales its gains as a cold start would; 0: none
//                                     (gains as written). A write takes effect 13 edges
//                                     later (the division); as a reset value at once
// 0x10  STATUS      RO   -            [3:0] state (below), [4] lock, [5] lost, [6] band_fail,
//                                     [7] cal_fail, [8] rail_lo, [9] rail_hi (integrator
//                                     clipped at 0 or at 255.0 on its last update),
//                                     [10] TRACK gains in use (after a cold start: the gear
//                                     shift has ended), [11] LMS held (FCW within 1/256 of
//                                     an integer), [12] band slope measured (relock armed),
//                                     [13] calibration fraction in use, [14] gear shift
//                                     running, [19:16] its stage k (rufel_gear), [15] the
//                                     LMS in its slew stage, [24:20] its mu shift in use,
//                                     [25] rl_late: the last relock or fallback did not lock
//                                     within RL_BUDGET (cleared by an FCW write), [26] self:
//                                     a fallback or a relock by itself since the last FCW
//                                     write
// 0x11  RB_CODES    RO   -            [5:0] bd, [15:8] fn
// 0x12  RB_INT      RO   -            [27:0] integrator, Q8.20
// 0x13  RB_G        RO   -            [15:0] g in use on the clk_ref side, Q2.14
// 0x14  RB_SEARCH   RO   -            [5:0] band the last search chose, [25:16] its count
//                                     over 32 reference cycles (Johnson steps, 2 DCO cycles)
// 0x15  RB_SLOPE    RO   -            [9:0] band slope: count difference of the two bands
//                                     that bracketed the target, over 32 cycles
// 0x16  RB_FINE     RO   -            [9:0] kf measured (0: none), [27:16] r = FINE_REF/kf
//                                     in use, Q4.8 (kf measured, else KF_PRESET; 0: none)
// 0x17  RELOCK_CFG  RW   0x3E402D3C   [7:0] RL_A, Q5.3 DCO periods (7.5) and [15:8] RL_B,
//                                     Q0.8 DCO periods per unit of FCW (0.176): the first
//                                     ratio after the realignment's hold, N1 =
//                                     round(2*FCW - RL_A - RL_B*FCW) (less the FCW above
//                                     31; rufel_rlpre); [23:16] RAIL_N (64): PI
//                                     updates at a rail (clipped within the last 16) that
//                                     send ACQUIRE, CALIBRATE or TRACK back to the full
//                                     search, and updates in LOST that start a relock by
//                                     itself; [31:24] RL_BUDGET, 4 reference cycles a unit
//                                     (62: 248 cycles, 0.99 us), the relock's budget
// 0x18  PRESET_LAW  RW   0x00000000   [9:0] C_PRESET: BAND's count at fine 128 over 32
//                                     reference cycles (Johnson steps, 16*f/f_ref),
//                                     [25:16] SLOPE_PRESET: the count of band + 1 minus
//                                     band's. Both non-zero: a preset start arms the relock
//                                     as a cold start does (found band BAND, kf from
//                                     KF_PRESET); 0: version 1 (a write moves the FCW only)
//
// States (STATUS[3:0]): 0 RESET, 1 BIAS, 2 BAND_SEARCH, 3 ACQUIRE, 4 CALIBRATE, 5 TRACK,
// 6 LOCKED, 7 LOST, 8 RELOCK (the relock's local band steps), 9 FAILED, 10 ALIGN (the
// relock's integrator preset and phase realignment).
//
// ---------------------------------------------------------------- the start-up contract
// Times are rising edges of clk_ref (reference cycles, 4 ns), defaults of the registers.
// Polarity: a higher band code raises the DCO frequency, a higher fine code lowers it.
//
// Cold start (what a chip team writes, in this order, one write a cycle, loop stopped):
//   1. FCW (the channel); FINE_CFG = 0x0000000E (FINE_REF 14 for the reset gains: at its
//      reset value 0 the gains are not scaled by the band's fine step, and the tracking
//      bandwidth then exceeds 5 MHz); and only if the defaults do not suit: ACQ_BETA,
//      ACQ_ALPHA, TRK_BETA, TRK_ALPHA, ACQ_CYCLES, LMS_CFG, LOCK_CFG, SEQ_CFG, G (the LMS's
//      start);
//   2. CTRL = 0x31 (run, lms_en, irq_en; no preset, no force_band), last;
//   3. wait for irq (or poll STATUS): lock = 1 (state LOCKED), or band_fail / cal_fail
//      (state FAILED); read IRQ and write its bits back to clear them.
// The states that follow, counted from the edge that takes the CTRL write as edge 0:
//   BIAS         edges 1 .. 64: bias_en = dco_en = 1 from right after edge 1, bd = 32,
//                fn = 128 (integrator held at 128.0, no PI update), fcnt_en = 0.
//   BAND_SEARCH  fcnt_en = 1 from right after the edge that enters it, until the search
//                ends; fn stays 128. Binary search, bit 5 first: a step sets bd (right
//                after an edge e), lets S = 4 edges pass (the band, the counter's
//                restart and its synchronisers settle), then adds the counter's increment
//                on each of the next W edges (W = 4, 4, 8, 8, 16, 32 for the six steps),
//                and on the last of them compares the sum with the target FCW*W/2 (Johnson
//                steps): below keeps the bit. Each step takes S + W edges: 96 for the six.
//                Then the bracketing steps (32-cycle windows, 36 edges each): the band
//                found and its neighbours are counted, walking one way, until two adjacent
//                bands bracket the target; the nearer is taken (a tie takes the upper one).
//                Usually one step; walking off band 0 or 63 ends the search with
//                band_fail and that end band held (no wrap, no lock). Typical: 132 edges.
//                With FINE_CFG set, the chosen band is then counted at fine 0 and at fine
//                255 (5 + 32 edges each, fn = 0 / 255) for the fine step (R6): 206 edges.
//                With force_band the search is skipped (bd = BAND, no slope, no relock).
//   ACQUIRE      integrator loaded with 128.0 on entry; ACQ_CYCLES (128) PI updates; the
//                gear shift starts on entry (below, Gears) and runs on into the states that
//                follow until it ends. If the FCW fraction is within 1/16 of an integer n,
//                the loop runs here and in CALIBRATE on the calibration fraction n + 1/8 or
//                n - 1/8 (STATUS[13]), on the side the band's fine range holds (R24): + where
//                the band's fine-128 count is at or above the target (the channel sits above
//                fine 128), else -; never an integer part outside 16..24.
//   CALIBRATE    (lms_en only) LMS_CFG[31:20] (256) LMS updates taken, at most 1.5 times
//                as many cycles (384): the shift's gains, LMS with its gear from the slew;
//                the LMS takes no update while the loop's phase sits off (its balance
//                gate: fewer than 3 or more than 13 of the last 16 decisions late), nor
//                while the integrator was at a rail within the last 16 updates (R24). It
//                ends in FAILED with cal_fail if the LMS still slews or g moved by more than
//                1/64 over its last quarter (g not settled). Then, if the calibration
//                fraction was in use, the FCW moves to the channel, g kept, and ACQUIRE runs
//                again for SEQ_CFG[23:16] (32).
//   TRACK        the shift's gains, then the TRACK gains; LMS with the TRACK mu (held
//                within 1/256 of an integer).
//   LOCKED       lock = 1: the lock detector, started at the end of the (last) ACQUIRE,
//                has seen SEQ_CFG[27:24] (2) quiet windows in a row; the window is the last
//                64 decisions and slides every 16, so the first verdict comes 64 decisions
//                after ACQUIRE ends. LOCKED is entered no earlier than TRACK and only once
//                the gear shift has ended (TRACK gains) and the LMS does not slew. From the
//                lock flag on the LMS's gear goes on (mu down to 2^-14 at 1016 updates
//                after its slew) but no longer returns to the slew.
//   LOST         lost = 1, lock = 0: SEQ_CFG[31:28] (3) loss windows in a row, or an
//                integrator rail. PI goes on (TRACK gains), LMS held; quiet windows again
//                return to LOCKED; RAIL_N (64) updates in LOST start a relock by itself from
//                the current band (R26: a drift past the fine range), STATUS[26], IRQ[5].
//   Rails (R25): RAIL_N updates in a row with the integrator at a rail (clipped within
//                the last 16) in ACQUIRE, CALIBRATE or TRACK fall back to the full search
//                (BIAS, g from G), STATUS[26], IRQ[5]; a second fallback before lock ends
//                in FAILED with band_fail.
//   FAILED       band_fail or cal_fail (g reached 0.75 or 1.35): lock = 0 for good, PI
//                goes on with the TRACK gains, LMS stopped, band held. run 0 -> 1, or an
//                FCW write (the cold start again from BIAS, g from G), leaves it.
//   Cold start to the lock flag, typical: 64 + 206 + 128 + 256 + 1 = 655 edges (2.6 us)
//   when the loop is quiet and the shift ended by the end of CALIBRATE; near an integer add
//   the second ACQUIRE (32), its shift and the detector's 80 decisions. Measured with the
//   register defaults and writes of FCW (and G) and CTRL only, in the closed-loop bench
//   (tests/logic/closed, the event model of the analog blocks with typical figures, fixed
//   seeds; `make bench` of 2026-12-21): 583 to 609 edges in 15 starts at 20.3125, 635 and
//   647 at 20.3125 and 20.5 with a DTC needing g = 1.1, 693 to 710 in 32 starts with
//   FINE_CFG (relock_slow), 696 to 807 at 16, 24 and 24.99, 823 and 935 at 20.0 and
//   20 + 1/1024, 831 at 20 + 1/512 (near an integer CALIBRATE may run up to 384 cycles when
//   the balance gate refuses updates: 20 starts at 20 + 1/1024 with g = 1.1, seeds 5000 on,
//   722 on average, 840 at most). (The sequencer's unit bench, with its own
//   small loop model and its own gains: 583 edges at FCW 20.3125; tests/logic/tb_rufel_seq.sv.)
// Gears (rufel_gear; review case R6). e = +-1 decisions, beta, alpha in fine codes, kdco
//   the fine step (Hz a code) at the channel f0, Tref = 4 ns, sigma the detector's rms jitter:
//     edge step a decision     d = beta * kdco * Tref / f0                       (ps)
//     tracking bandwidth       -3 dB point of H = L/(1 + L), with
//       L(z) = Kbb*kt*(beta + alpha/(1 - z^-1)) * z^-2/(1 - z^-1),
//       kt = kdco*Tref/f0 (ps a code a cycle), Kbb = sqrt(2/pi)/sigma
//     (the same linearised loop as scripts/model_meas.tcl, meas::bandwidth).
//   TRACK reset gains 1/16 and 1/512 code (beta/alpha = 32: damping about 0.7 at 1 ps):
//     tt, 1.32 MHz a code at 5.08 GHz: d = 0.065 ps, 3.45 MHz at sigma 1 ps;
//     tt, 1.84 MHz a code at 6.0 GHz: d = 0.077 ps, 3.95 MHz;
//     2.26 MHz a code at 5.08 GHz (the fastest corner): d = 0.111 ps, 5.5 MHz, over the
//     plan's 4 MHz: FINE_CFG (per-band scaling of both TRACK gains, R6) brings it back.
//   Why the shift: a bang-bang loop holds a frequency error only while its proportional
//   step exceeds it (beta > error in codes), and its integrator slews alpha a decision. The
//   band search leaves up to half a band step, about 1.2 % (45 ps a reference cycle, 45
//   codes at tt, 80 at the slowest corner), at a random phase (up to 2 ns). With the TRACK
//   gains the loop slips cycles for ever (the sign changes once a slip, about every 70
//   decisions: <= 3 changes in 64, what the lock detector refused); ACQUIRE needs beta of
//   tens of codes and alpha of codes. The integrator then sits within about 3*alpha of the
//   frequency (the limit cycle) and the phase within about 3*beta*kt: TRACK (1/16 code)
//   can hold neither. Each shift stage halves beta and alpha (beta/alpha = 8: the
//   integrator's time constant 8 decisions, 6 updates a stage), so each stage starts within
//   the capture range of the one before; the last stages (the tail: those whose halved
//   beta would reach the TRACK value) hold beta at twice the TRACK value and halve alpha
//   only, towards the TRACK ratio 32 (18 updates a stage, as the integrator's time
//   constant grows); then the TRACK gains. (With beta at the TRACK value in the tail, beta
//   over alpha was 16 and 8 there, the tail rang, and the shift ended with the integrator
//   up to 3.5 TRACK steps off: doc/failures.md, Logic.) Stage 0 is left only once the phase is
//   captured (balanced decisions), a stage waits while the loop slews, and 8 equal
//   decisions step back one stage: the capture time depends on the start phase.
//   ACQUIRE reset gains 64 and 8 codes: the phase captured in about 20 to 50 decisions
//   at tt (a step of 67 ps a decision against up to 45 ps a cycle of error); 12 stages
//   to TRACK. A behavioural model of this loop (per reference cycle, 2 cycles of latency,
//   1 ps rms jitter, frequency errors of -55 to +55 ps a cycle and random start phases,
//   184 relocks at each of the fine steps 2.26, 1.32 and 0.73 MHz a code at 5.08 GHz; a
//   Python script outside the project, the lock detector's windows and this gating
//   modelled) gave the relock to the lock flag (48 + the rest) at median 176, 192 and 216
//   cycles, 90 % within 208, 224 and 336, over 250 in 4.9, 7.1 and 33 % of the starts;
//   no start failed to lock. The relock budget (250) is met typically, not at every
//   start phase; at the slowest fine step the ACQUIRE gains as written move the edge 0.55
//   of the typical's ps a decision. FINE_CFG scales them by r, but not above 64 and 8 codes
//   (rufel_bscale: the swing and the integrator kept inside the fine range), so the reset
//   gains scale down only and small ones (the loop bench's 1.5 and 3/32 code) in full.
//   Closed-loop bench, case relock_slow (event model, fine step 0.4 and 0.25 of typical,
//   FINE_CFG set, the channel 0.5 % off its band, 8 start phases and 2 offsets at each):
//   with TRK_BETA alone scaled, 13 of 32 relocks over 250 cycles (the gear shift ended on
//   the unscaled TRK_ALPHA: log2(r) tail stages of 18 updates more); with TRK_ALPHA scaled
//   too, 4 of 32 (all at 0.25; 0.4: 162 to 242 cycles). ACQUIRE gains scaled by r in full
//   (tried, not kept): 18 of 32, the integrator at a rail (the scaled step exceeds the
//   85 MHz fine range at 0.25). At 0.25 with the channel off mid-scale the integrator sits
//   at a rail through the phase pull-in (12 to 16 ps a cycle: 1.8 ns takes 130 cycles);
//   with the divider slips (rufel_slip) 1 of 16 is over 250 at 0.25 (185 to 242 cycles
//   otherwise) and 1 of 16 at 0.4 (aim -250 ps: no slip fired there, the phase sat 1 to 2 ps
//   off after the shift and the detector's windows were not quiet in time; 162 to 219
//   otherwise): 2 of 32 in all, with the ACQUIRE gains unscaled, as the bound leaves them
//   here. Scaled by min(r, c) (tried, not kept; r = 2.5 and 4 here): c = 2: 1 of 32 (0.25,
//   aim -1750 ps), the cold starts 693 to 726 cycles (`make bench`, 2026-12-21); over 160
//   relocks (the bench's seeds and four other seed sets of the case, +seed_off, run outside
//   the bench, 2026-12-21): 13 over 250 (1 at 0.4, 12 at 0.25) against 15 unscaled (6, 9);
//   c = 1.5: 13 (3, 10); c = 3: 15 (2, 13); and with c = 2 the model bench at ff never
//   locked (rufel_bscale) (doc/failures.md, Closed-loop logic bench).
// LMS noise (rufel_lms; review cases L1, R7). Sign-data LMS g <- g - mu*e*x, e = +-1 the
//   decision, x = acc - mean. Near the right g the residue leaves a time error eps*T0*x
//   (eps = g/g_right - 1, T0 the DCO period) and E[e|x] = Kbb*eps*T0*x, Kbb =
//   sqrt(2/pi)/sigma_e (sigma_e: the rms of everything else the detector sees), so
//     E[d eps] = -mu*c*eps an update,   c = Kbb*T0*E[x^2]   (E[x^2] about 1/12),
//     var(eps) = mu*E[x^2]/(2*c) = mu/(24*c) at a constant mu (e^2 = 1, white e),
//   and no schedule does better after n updates than var(eps) = 1/(12*c^2*n) (mu = 1/(c*n):
//   the running mean of the decisions). Far from the right g (eps*T0/4 >> sigma_e) the sign
//   saturates and g moves at most mu/4 an update (the slew). At sigma_e 1 ps and 197 ps
//   (5.08 GHz), c = 13. Measured in the closed-loop bench (tests/logic/closed, a preset
//   start at FCW 20.3125, LMS off, TRACK gains, g set 0.5 % and 2 % off, 8000 decisions:
//   E[e*x]/eps): c = 10.5 to 11.2 at 0.5 %, 8.5 to 8.7 at 2 % (the sign saturating), so
//   sigma_e = 1.2 ps. Then:
//     constant mu 2^-8 (the gear's predecessor): sqrt(mu/(24c)) = 0.12 % rms in the long
//     run, but with the slow slew (2^-10 an update) g was 0.3 to 1.9 % off at lock;
//     after n = 256 updates the bound is 0.16 % rms (0.25 % is 1.6 sigma: about one start
//     in nine outside it at best); 0.1 % rms takes n = 700 (2.8 us of updates), beyond the
//     cold start's 4 us with BIAS, the search and ACQUIRE (324 cycles) before CALIBRATE;
//     2^-14 held in tracking: 0.05 % rms, time constant 1/(mu*c) = 1500 updates (6 us).
//   The gear (rufel_lms): slew at 2^-6, Kesten's rule ends it; then mu within a factor 2
//   of A/n, A = 1/8 (A*c = 0.9 to 1.8 over c = 7 to 14; A = 1/4 before, 1.2 to 2 times
//   the bound's variance: a behavioural model of the sign LMS, a Python script outside the
//   project, 3000 starts, sigma_e 1.2 ps, gave 0.126 against 0.150 % rms at 500 updates),
//   down to 2^-14. The LMS takes updates only while the decisions are balanced (its gate,
//   rufel_lms), runs on through TRACK and LOCKED, and no longer returns to its slew once the
//   lock flag has risen. Measured (the bench's stat runs, not committed: a cold start, g
//   read at the lock flag and 250 cycles later; seeds 5000 on), this design against the
//   one before (A = 1/4, no gate): FCW 20.3125 with the typical DTC, 24 starts: 0.235 /
//   0.230 % rms at lock, 0.134 / 0.137 % 250 cycles later (1 / 1 of 24 outside 0.25 %);
//   20 + 2^-10 (the calibration fraction, LMS held after it) with g = 1.1, 20 starts:
//   0.192 / 0.185 % (4 / 4 outside); 21.4 with g = 1.1, 16 starts: 0.256 / 0.324 % at
//   lock, 0.171 / 0.176 % later (3 / 2 outside). So 0.25 % holds at the bench's reading
//   for about 90 % of the starts: the bound's 0.12 % rms at 500 updates leaves 3 % outside
//   at best, and the cold start's 4 us leaves no room for the 1000 updates that 0.25 % at
//   3 sigma takes (rufel:spec:logic_bench in signoff/pending).
// Preset start (CTRL run + preset, e.g. 0x05; + hold 0x07): as version 1, cycle for cycle:
//   the edge after the CTRL write loads PRESET_INT, bd = BAND, g = G, state ACQUIRE (or
//   TRACK), dco_en = bias_en = 1; no search, no CALIBRATE, no slope (an FCW write only
//   moves the FCW, no relock); the LMS runs in TRACK only if lms_en; the lock detector
//   runs from the end of ACQUIRE (lock can rise, TRACK gains kept in LOCKED and LOST).
//   With PRESET_LAW given (C_PRESET and SLOPE_PRESET not 0) and KF_PRESET, an FCW write
//   after its lock relocks as after a cold start (below), and the loop goes on with the
//   cold start's gears and rails from then on.
//   With FINE_CFG's FINE_REF and KF_PRESET set, its ACQUIRE and TRACK gains are scaled by
//   r = FINE_REF/KF_PRESET as a cold start's by the measured kf (ACQUIRE's bounded).
// Relock (an FCW write while TRACK, LOCKED or LOST after the first lock of a cold start, or
// of a preset start given PRESET_LAW; review R18):
//   edge 0 takes the write; from edge 1: state RELOCK, lock = 0, fcnt_en = 1, LMS held,
//   integrator at 128.0; edges 2 .. 8 predict the band (bd from edge 8):
//     b = b_found + round((16*FCW_new - C)/slope), C the found band's 32-cycle count;
//   then two local steps: the predicted band (S + 4 + 16 edges: the counter restarts),
//   then its neighbour towards the target (S + 16); the nearer of the two is taken (the
//   second if they do not bracket). RELOCK lasts 52 edges. Then ALIGN (state 10):
//     integrator preset from the last locked point (b0, I0 at FCW0) by the band law,
//       I1 = I0 + (slope*(b - b0) - 16*(FCW - FCW0))*255/kf   (kf measured or KF_PRESET;
//       without a kf: 128.0); an I1 outside 0..255.0 moves the band one step towards it
//       (once) and is taken again (the band checked against its fine range, R25);
//     realignment: rl_req to clk_div, which puts out the first ratio N1 (RELOCK_CFG) and
//       sets the applied slip counts to the synchronised ones, then holds the divider (dh)
//       from the falling edge of div_r inside that interval; the edge that sees the hold
//       through the synchroniser (two reference cycles or more after it: the DTC event in
//       flight has finished) releases it; the DTC edge that ends the interval (or the next)
//       lands about on the reference edge two cycles after the release, within about a
//       DCO period whatever the phase before;
//   ALIGN lasts about 12 edges; ACQUIRE's first update three edges after the release, for
//   SEQ_CFG[23:16] (32) updates with the gear shift restarted, g kept, then TRACK; lock
//   after the detector's two quiet windows (80 decisions) once the shift has ended. To the
//   lock flag: 52 + 12 + 32 + 80 = 176 edges (0.70 us) at best. In the gear's capture
//   stage a run of 4 equal decisions with the integrator at a rail slips the divider by
//   one DCO period (rufel_slip, at most one slip in 10 updates); no slip down at ratio 16,
//   a slip up may make 26, a slip waiting 4 divider edges is dropped (R22): the ratio
//   stays in 16..26. The predicted band is clamped to 0..63; a second step past 0 or 63
//   sets band_fail and FAILED. A write during the relock is held and served by a second
//   relock once TRACK is reached. No lock within RL_BUDGET (248 edges) sets STATUS[25] and
//   IRQ[4] (R25). The prediction starts from the search's band and count (drift since then
//   is left to the two steps); the fine step (R6) is not measured again. Figures: the
//   closed-loop bench and the model bench (README).
// Counter (fcnt) timing the search needs: jc is a 12-stage Johnson code of the DCO cycles
//   divided by 2 (one bit changes a step, 24 steps = 48 DCO cycles a wrap), restarted from
//   the zero state within a few DCO cycles of fcnt_en rising (right after a clk_ref edge),
//   sampled on each rising clk_ref edge through two flops a bit; the increment between two
//   samples is taken modulo 24, so the DCO must stay below 12 GHz (48 cycles a reference
//   cycle). An increment counted on edge e is the DCO's steps between the samples of edges
//   e-4 and e-3: a window started S = 4 edges after bd changed counts the new band only.
// LMS pairing (rufel_lms): the acc of each DTC code leaves clk_div with the code (on a
//   falling edge of div_r) and is sampled on the first rising clk_ref edge after it. In
//   lock the DTC crossing of divider edge k must land later than div_r's fall after edge k
//   plus 0.2 ns and within one reference period of div_r's rise k (the DTC path latency,
//   3.6 to 4 ns as built); the decision on that crossing is then taken on the edge
//   PAIR_LAT = CODE_LAT + 2 edges after the one that sampled its acc (a parameter).
// Status bits: lock (also the pin) = state LOCKED; lost = state LOST; band_fail, cal_fail
//   live while FAILED (the IRQ flags keep them); gear 1 in CALIBRATE, TRACK, LOCKED, LOST
//   and FAILED.
// irq (pin) = irq_en and any IRQ flag; a flag is set on the event (lock rising, LOCKED ->
//   LOST, band_fail, cal_fail, a relock past its budget, a fallback or relock by itself)
//   and cleared by writing 1 to it.
// Divider hold (pin dh, R18): high only in ALIGN, from a falling edge of div_r (clk_div) to
//   the release on a rising edge of clk_ref; the divider keeps its count while it is high.
`timescale 1ns / 1ps

// A package of constants: some serve only the testbenches (or one block), so unused ones
// are not an error here.
/* verilator lint_off UNUSEDPARAM */
package rufel_pkg;

  // ---- fixed-point formats ----
  localparam int FCW_FB = 16;  // FCW fraction bits (MASH-1 accumulator width)
  localparam int IW     = 28;  // integrator and gain width: Q8.20 in fine-code units
  localparam int IFB    = 20;  // integrator and gain fraction bits
  localparam int GW     = 16;  // g width: Q2.14
  localparam int GFB    = 14;  // g fraction bits

  // ---- addresses ----
  localparam logic [4:0] A_ID        = 5'h00;
  localparam logic [4:0] A_CTRL      = 5'h01;
  localparam logic [4:0] A_FCW       = 5'h02;
  localparam logic [4:0] A_BAND      = 5'h03;
  localparam logic [4:0] A_PRESET_INT = 5'h04;
  localparam logic [4:0] A_G         = 5'h05;
  localparam logic [4:0] A_ACQ_BETA  = 5'h06;
  localparam logic [4:0] A_ACQ_ALPHA = 5'h07;
  localparam logic [4:0] A_TRK_BETA  = 5'h08;
  localparam logic [4:0] A_TRK_ALPHA = 5'h09;
  localparam logic [4:0] A_ACQ_CYCLES = 5'h0A;
  localparam logic [4:0] A_LMS_CFG   = 5'h0B;
  localparam logic [4:0] A_LOCK_CFG  = 5'h0C;
  localparam logic [4:0] A_SEQ_CFG   = 5'h0D;
  localparam logic [4:0] A_IRQ       = 5'h0E;
  localparam logic [4:0] A_FINE_CFG  = 5'h0F;
  localparam logic [4:0] A_STATUS    = 5'h10;
  localparam logic [4:0] A_RB_CODES  = 5'h11;
  localparam logic [4:0] A_RB_INT    = 5'h12;
  localparam logic [4:0] A_RB_G      = 5'h13;
  localparam logic [4:0] A_RB_SEARCH = 5'h14;
  localparam logic [4:0] A_RB_SLOPE  = 5'h15;
  localparam logic [4:0] A_RB_FINE   = 5'h16;
  localparam logic [4:0] A_RELOCK_CFG = 5'h17;
  localparam logic [4:0] A_PRESET_LAW = 5'h18;

  // ---- CTRL bits ----
  localparam int C_RUN = 0;
  localparam int C_HOLD = 1;
  localparam int C_PRESET = 2;
  localparam int C_FORCE_BAND = 3;
  localparam int C_LMS_EN = 4;
  localparam int C_IRQ_EN = 5;

  // ---- reset values ----
  localparam logic [31:0] ID_VALUE      = 32'h5246_4C02;
  localparam logic [5:0]  RST_CTRL      = 6'h00;
  localparam logic [20:0] RST_FCW       = 21'h14_0000;    // 20.0
  localparam logic [5:0]  RST_BAND      = 6'd32;          // mid band
  localparam logic [IW-1:0] MID_INT     = 28'h800_0000;   // 128.0: fine code at mid-scale
  localparam logic [IW-1:0] TOP_INT     = 28'hFF0_0000;   // 255.0: the integrator's top (rufel_pi)
  localparam logic [IW-1:0] RST_PRESET_INT = MID_INT;
  localparam logic [GW-1:0] RST_G       = 16'h4000;       // 1.0
  // Gear reset values: the header's Gears paragraph (edge step, bandwidth, the shift).
  localparam logic [IW-1:0] RST_ACQ_BETA  = 28'h400_0000;  // 64 codes
  localparam logic [IW-1:0] RST_ACQ_ALPHA = 28'h080_0000;  // 8 codes
  localparam logic [IW-1:0] RST_TRK_BETA  = 28'h001_0000;  // 1/16 code
  localparam logic [IW-1:0] RST_TRK_ALPHA = 28'h000_0800;  // 1/512 code
  localparam logic [15:0] RST_ACQ_CYCLES = 16'd128;
  localparam logic [31:0] RST_LMS_CFG   = 32'h1006_0E66;  // mu 2^-6 .. 2^-14, stage 8, mean 2^-6, 256
  localparam logic [31:0] RST_LOCK_CFG  = 32'h0814_3820;  // |S| <= 32, T >= 20; |S| >= 56, T <= 8
  localparam logic [31:0] RST_SEQ_CFG   = 32'h3220_6440;  // bias 64, settle 4, stage 6, reacq 32, 2, 3
  localparam logic [9:0]  RST_FINE_REF  = 10'd0;          // no fine-step measurement
  localparam logic [9:0]  RST_KF_PRESET = 10'd0;          // no preset fine step
  localparam logic [31:0] RST_RELOCK_CFG = 32'h3E40_2D3C;  // RL_A 7.5, RL_B 0.176, rails 64, budget 248
  localparam logic [31:0] RST_PRESET_LAW = 32'h0;          // no preset band law
  // ACQUIRE's bounds on its gains scaled up by r = FINE_REF/kf (rufel_bscale says why): the
  // register map's reset gains, 64 and 8 codes
  localparam logic [IW-1:0] ACQ_BETA_MAX  = 28'h400_0000;  // 64 codes
  localparam logic [IW-1:0] ACQ_ALPHA_MAX = 28'h080_0000;  // 8 codes

  // ---- g clamps (Q2.14): 0.75 = 12288, 1.35 * 16384 = 22118.4 -> 22118 ----
  localparam logic [GW-1:0] G_MIN_Q = 16'd12288;
  localparam logic [GW-1:0] G_MAX_Q = 16'd22118;

  // ---- FCW integer range ----
  localparam logic [4:0] FCW_INT_MIN = 5'd16;
  localparam logic [4:0] FCW_INT_MAX = 5'd24;

  // ---- DTC code ----
  localparam int CODE_MID = 88;   // code at acc = 1/2
  localparam int CODE_MAX = 175;  // 16*10 + 15

  // ---- states ----
  localparam logic [3:0] ST_RESET       = 4'd0;
  localparam logic [3:0] ST_BIAS        = 4'd1;
  localparam logic [3:0] ST_BAND_SEARCH = 4'd2;
  localparam logic [3:0] ST_ACQUIRE     = 4'd3;
  localparam logic [3:0] ST_CALIBRATE   = 4'd4;
  localparam logic [3:0] ST_TRACK       = 4'd5;
  localparam logic [3:0] ST_LOCKED      = 4'd6;
  localparam logic [3:0] ST_LOST        = 4'd7;
  localparam logic [3:0] ST_RELOCK      = 4'd8;
  localparam logic [3:0] ST_FAILED      = 4'd9;
  localparam logic [3:0] ST_ALIGN       = 4'd10;

  // ---- band search ----
  localparam logic [5:0] BAND_FIRST = 6'd32;   // first trial of the binary search, BIAS's band
  localparam int SETTLE_MIN = 4;               // edges from a band change to a count window
  // a relock whose predicted band lies more than REL_SPAN bands from the found one runs the
  // binary search instead (review X2: the straight band law overshoots on long jumps, up to
  // bands the counter aliases at ff); a 5 % step is at most 5 bands at the 1.2 % band step
  localparam int REL_SPAN = 8;

endpackage
/* verilator lint_on UNUSEDPARAM */
