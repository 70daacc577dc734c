// RUFEL behavioural DCO: a continuous-time quadrature oscillator with amplitude control.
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
// State (x, y), amplitude 1, angular frequency w = 2*pi*f:
//   dx/dt = -w*y + a*w*(1 - x^2 - y^2)*x
//   dy/dt =  w*x + a*w*(1 - x^2 - y^2)*y
// With en low both relax to (x, y) = (-1, 0) at rate w: the clock is low and the first rising
// edge comes a quarter period after en rises, every time.
// The clock is vdd/2*(1 + tanh(kout*x)) behind rout: rail to rail, a rise time of about
// 0.55/(kout*w*0.5) (14 ps at 5 GHz with kout = 4), able to drive a transistor load.
//
// No event functions (cross, timer, transition, idtmod, absdelay): OpenVAF compiles them
// without error and they do not work; this model is continuous-time throughout.
// Trapezoidal integration warps the frequency by about -(w*h)^2/12 at time step h: -2.1e-5
// (107 kHz, a tenth of a fine step) at 5.08 GHz and 0.5 ps. A deck that holds a larger step h
// sets hwarp = h, and the model runs w*(1 + (w*h)^2/12) in its place (the model bench,
// bench/model.sp, at its maximum step).
`include "constants.vams"
`include "disciplines.vams"

module dco_va(vdd, vss, en, bd0, bd1, bd2, bd3, bd4, bd5,
              fn0, fn1, fn2, fn3, fn4, fn5, fn6, fn7, ck_div, ck_pg, ck_out);
  inout vdd, vss, en, bd0, bd1, bd2, bd3, bd4, bd5;
  inout fn0, fn1, fn2, fn3, fn4, fn5, fn6, fn7, ck_div, ck_pg, ck_out;
  electrical vdd, vss, en, bd0, bd1, bd2, bd3, bd4, bd5;
  electrical fn0, fn1, fn2, fn3, fn4, fn5, fn6, fn7, ck_div, ck_pg, ck_out;
  electrical x, y;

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
  parameter real a_amp    = 0.05   from (0:1);     // amplitude control rate, per radian
  parameter real kout     = 4.0    from (0:inf);   // tanh slope of the clock
  parameter real rout     = 100.0  from (0:inf);   // output resistance of each clock (ohm)
  parameter real vw       = 0.01   from (0:inf);   // width of a code input's threshold (V)
  parameter real cn       = 1e-15  from (0:inf);   // normalising capacitance of x and y
  parameter real hedge    = 0.0    from [0:inf);   // largest step near a rising crossing of
                                                   // the clock (s); 0: no bound
  parameter real xedge    = 0.05   from (0:1);     // |x| below which that bound holds
  parameter real hwarp    = 0.0    from [0:inf);   // time step whose trapezoidal slowing
                                                   // is taken out (s); 0: none

  real vh, band, fine, en_on, fc, kd, f, w, r2, vck;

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
    // the trapezoidal rule at step h turns w into about w*(1 - (w*h)^2/12): pre-warped
    w  = `M_TWO_PI * f * (1 + pow(`M_TWO_PI * f * hwarp, 2) / 12);
    r2 = V(x)*V(x) + V(y)*V(y);

    // KCL at x and y: cn*dx/dt = cn*(right-hand side).
    I(x) <+ cn*ddt(V(x));
    I(x) <+ -cn*en_on*(-w*V(y) + a_amp*w*(1 - r2)*V(x));
    I(x) <+ cn*(1 - en_on)*w*(V(x) + 1);
    I(y) <+ cn*ddt(V(y));
    I(y) <+ -cn*en_on*(w*V(x) + a_amp*w*(1 - r2)*V(y));
    I(y) <+ cn*(1 - en_on)*w*V(y);

    // Time steps at most hedge while x rises through |x| < xedge (y < 0): a co-simulated block
    // sees the clock's crossing at the first time point after it, so this bounds that delay.
    if (hedge > 0 && V(y) < 0 && abs(V(x)) < xedge)
      $bound_step(hedge);

    vck = vh*(1 + tanh(kout*V(x)));
    I(ck_div, vss) <+ (V(ck_div, vss) - vck)/rout;
    I(ck_pg, vss)  <+ (V(ck_pg, vss) - vck)/rout;
    I(ck_out, vss) <+ (V(ck_out, vss) - vck)/rout;
  end
endmodule
