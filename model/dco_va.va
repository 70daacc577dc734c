// RUFEL behavioural DCO: a continuous-time oscillator whose state is its phase.
//
// Same ports as the transistor DCO (block contract, "Polarities"): a higher band code raises
// the frequency, a higher fine code lowers it; en = 0 holds the oscillator with every clock low.
//
// Two laws. The frequency law (per_b0 = 0):
//   fc(b)   = f_b0 * r_band^b * exp(c2*b^2)      band centre, fine code at fine_mid
//   kdco(b) = kdco_ref * (fc(b)/f_ref)^kexp      Hz per fine LSB (a capacitor DAC: about f^2)
//   f       = fc(b) - kdco(b) * (fine - fine_mid)
// The period law (per_b0 > 0), a ring whose period grows with the capacitance that each band
// unit removes and each fine unit adds:
//   Tc(b)   = per_b0 + per_b1*b + per_b2*b^2     band centre's period
//   kT(b)   = kper0 + kper1*b                    seconds per fine LSB
//   f       = 1 / (Tc(b) + kT(b) * (fine - fine_mid))
//
// State: the phase phi in cycles, on node p as V(p) = phi + 1/4 (so 0 V, the operating point
// and the start of a uic run, is the rest state below). With e = en's level (0..1):
//   dphi/dt = e*f - (1 - e)*f*sin(2*pi*(phi + 1/4))
// With en high the phase grows at f; the trapezoidal rule integrates a constant f exactly, at
// any step, so the frequency does not depend on the solver's step pattern and no pre-warp is
// needed (a code edge inside a step is taken as a trapezoid over that step: at most df*h/2 of
// phase, 2e-6 of a cycle for one fine code, 1 MHz, at a 4 ps step). With en low the
// phase relaxes (at rate 2*pi*f, as near its rest) to the nearest whole cycle minus 1/4, where
// the clock is low: the first rising edge comes a quarter period after en rises, every time.
// At the operating point ($abstime = 0) phi = -1/4: a running oscillator has no steady state.
// An en edge moves the rate by f within about 1 ps (its threshold's width vw), and a step
// across it would leave up to f*h/2 of phase (2 ps at 4 ps steps), so while en is between 2 %
// and 98 % of vdd the steps are at most ten (0.05 ps); the step that enters that span starts
// at the edge's first corner (a breakpoint of a PWL source or a dac_bridge), so an edge of
// 10 ps or more (the decks' 10 and 20 ps) is stepped through before en reaches its threshold.
// The clock is vdd/2*(1 + tanh(kout*sin(2*pi*phi))) behind rout: rising through vdd/2 at each
// whole phi, rail to rail, a rise time of about 0.55/(kout*pi*f) (17 ps at 5 GHz with
// kout = 4), able to drive a transistor load.
//
// A time point on each rising crossing: a co-simulated block's adc_bridge sees the crossing at
// the first time point after it, so each step is bounded ($bound_step) to end tland after the
// next whole cycle, phi_t = n + f*tland. Where the phase sits at or a hair below phi_t (the
// point just landed there), a bound aimed at it would vanish: a point already past
// n + f*tland/2 aims at the next cycle instead, and no bound is below tland/2. At a steady f
// the first time point past a crossing comes at most tland after it (0.1 ps by default; at
// tland unless another source's breakpoint falls in between); the adc_bridge at vdd/2 on a ck
// node then sees the node's own crossing, rout*load (30 fs at 0.3 fF) after the phase's, 0 to
// tland - rout*load late. A code edge inside that last step moves the landing by the step's
// share of the frequency change (a fine code: 1e-6 of a cycle). tland = 0: no such bound (a
// block then sees each crossing up to a step late).
//
// Steps near the crossings: with only the landing point, the model bench's relock at ff lost
// 302 of 2377 of the core's counter steps (jc) on their way to the logic (d_cosim outputs
// missing on the XSPICE nodes while the core's own record had them; model bench at ff,
// 2026-12-21), so the band search counted low and the relock took a band that can't reach the
// channel; the old quadrature model's 0.25 ps steps near each crossing had lost none. With
// steps of at most hedge within wedge of each rising crossing (0.25 and 2 ps in the model's
// card) none was lost (0 of 2616), as before. How ngspice drops those events is not traced.
//
// No wrap: phi only grows. At 6 GHz for 20 us (the longest run) it reaches 1.2e5 cycles, where
// a double's spacing is 1.5e-11 cycles (2.4e-21 s) and the sine's argument (7.5e5 rad) keeps
// 1.2e-10 rad. Each of the run's 5e6 steps rounds the sum by at most half a spacing; those
// errors add as a random walk, sqrt(5e6)*7.3e-12 = 1.6e-8 cycles (3 fs at 6 GHz), and even all
// of one sign would be 3.7e-5 cycles (6 ps) over the whole run, none of it within a cycle.
//
// No event functions (cross, timer, transition, idtmod, absdelay): OpenVAF compiles them
// without error and they do not work; this model is continuous-time throughout.
`include "constants.vams"
`include "disciplines.vams"

module dco_va(vdd, vss, en, bd0, bd1, bd2, bd3, bd4, bd5,
              fn0, fn1, fn2, fn3, fn4, fn5, fn6, fn7, ck_div, ck_pg, ck_out);
  inout vdd, vss, en, bd0, bd1, bd2, bd3, bd4, bd5;
  inout fn0, fn1, fn2, fn3, fn4, fn5, fn6, fn7, ck_div, ck_pg, ck_out;
  electrical vdd, vss, en, bd0, bd1, bd2, bd3, bd4, bd5;
  electrical fn0, fn1, fn2, fn3, fn4, fn5, fn6, fn7, ck_div, ck_pg, ck_out;
  electrical p;

  parameter real f_b0     = 3.3e9  from (0:inf);   // band 0 centre (Hz), fine at fine_mid
  parameter real r_band   = 1.015  from (1:inf);   // frequency ratio of adjacent bands
  parameter real c2       = 0.0;                   // curvature of ln fc over the band code
  parameter real per_b0   = 0.0    from [0:inf);   // period law: Tc at band 0 (s); 0: off
  parameter real per_b1   = 0.0;                   // dTc/dband (s)
  parameter real per_b2   = 0.0;                   // curvature of Tc over the band code (s)
  parameter real kper0    = 0.0;                   // kT at band 0 (s per fine LSB)
  parameter real kper1    = 0.0;                   // dkT/dband
  parameter real kdco_ref = 1.0e6  from [0:inf);   // fine step (Hz/LSB) at f_ref
  parameter real f_ref    = 5.0e9  from (0:inf);   // frequency at which kdco_ref holds
  parameter real kexp     = 2.0;                   // fine step ~ f^kexp
  parameter real fine_mid = 128.0;                 // fine code at the band centre
  parameter real kout     = 4.0    from (0:inf);   // tanh slope of the clock
  parameter real rout     = 100.0  from (0:inf);   // output resistance of each clock (ohm)
  parameter real vw       = 0.01   from (0:inf);   // width of a code input's threshold (V)
  parameter real cn       = 1e-15  from (0:inf);   // normalising capacitance of the phase node
  parameter real tland    = 0.1e-12 from [0:inf);  // a time point lands this long after each
                                                   // rising crossing (s), above the ck nodes'
                                                   // rout*load lag (30 fs at 0.3 fF); 0: none
  parameter real ten      = 0.05e-12 from (0:inf); // largest step while en is off its rails (s)
  parameter real hedge    = 0.0    from [0:inf);   // largest step within wedge of a rising
                                                   // crossing (s); 0: no bound
  parameter real wedge    = 2.0e-12 from [0:inf);  // that span, either side (s)

  real vh, band, fine, en_on, fc, kd, f, phi, rate, ph_l, dt, vck;

  analog begin
    vh = V(vdd, vss) / 2;
    // Code bits: threshold vdd/2, smooth over vw so a switching bit moves f continuously.
    band = 0.5*(1 + tanh((V(bd0, vss) - vh)/vw))
         + 1.0*(1 + tanh((V(bd1, vss) - vh)/vw))
         + 2.0*(1 + tanh((V(bd2, vss) - vh)/vw))
         + 4.0*(1 + tanh((V(bd3, vss) - vh)/vw))
         + 8.0*(1 + tanh((V(bd4, vss) - vh)/vw))
         + 16.0*(1 + tanh((V(bd5, vss) - vh)/vw));
    fine = 0.5*(1 + tanh((V(fn0, vss) - vh)/vw))
         + 1.0*(1 + tanh((V(fn1, vss) - vh)/vw))
         + 2.0*(1 + tanh((V(fn2, vss) - vh)/vw))
         + 4.0*(1 + tanh((V(fn3, vss) - vh)/vw))
         + 8.0*(1 + tanh((V(fn4, vss) - vh)/vw))
         + 16.0*(1 + tanh((V(fn5, vss) - vh)/vw))
         + 32.0*(1 + tanh((V(fn6, vss) - vh)/vw))
         + 64.0*(1 + tanh((V(fn7, vss) - vh)/vw));
    en_on = 0.5*(1 + tanh((V(en, vss) - vh)/vw));

    if (per_b0 > 0) begin
      f = 1 / (per_b0 + per_b1*band + per_b2*band*band + (kper0 + kper1*band)*(fine - fine_mid));
    end else begin
      fc = f_b0 * pow(r_band, band) * exp(c2 * band * band);
      kd = kdco_ref * pow(fc/f_ref, kexp);
      f  = fc - kd*(fine - fine_mid);
    end

    // KCL at p: cn*dV(p)/dt = cn*rate (cycles a second); at the operating point V(p) = 0.
    phi  = V(p) - 0.25;
    rate = en_on*f - (1 - en_on)*f*sin(`M_TWO_PI*V(p));
    I(p) <+ cn*ddt(V(p));
    if ($abstime > 0)
      I(p) <+ -cn*rate;
    else
      I(p) <+ cn*f*V(p);

    // The next step ends tland after the next rising crossing (header); none while held.
    dt = 1.0;
    if (tland > 0 && rate > 0) begin
      ph_l = f*tland;
      dt = (floor(phi - ph_l) + 1 + ph_l - phi) / rate;
      if (dt < 0.5*tland)
        dt = dt + 1/rate;
    end
    // Steps of at most hedge within wedge of each rising crossing (header)
    if (hedge > 0 && rate > 0 && abs(phi - floor(phi + 0.5)) < f*wedge && dt > hedge)
      dt = hedge;
    // Steps of ten while en is between 2 % and 98 % of vdd (header)
    if (V(en, vss) > 0.04*vh && V(en, vss) < 1.96*vh && dt > ten)
      dt = ten;
    if (dt < 1.0)
      $bound_step(dt);

    vck = vh*(1 + tanh(kout*sin(`M_TWO_PI*phi)));
    I(ck_div, vss) <+ (V(ck_div, vss) - vck)/rout;
    I(ck_pg, vss)  <+ (V(ck_pg, vss) - vck)/rout;
    I(ck_out, vss) <+ (V(ck_out, vss) - vck)/rout;
  end
endmodule
