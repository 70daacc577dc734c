RUFEL closed loop on transistors, logic co-simulated (loop bench)
* The whole analog top (rufel_analog: every block as transistors, every logic bit through a
* codebuf, the fine code through codedrv) with rufel_logic co-simulated by d_cosim under Icarus. scripts/loop.tcl writes the
* lines above this body: signoff's header (models, corner parameters), the cells' netlist, the
* level files, the run's parameters (.param ten trst), the preset voltages (.ic) and the model
* line of the logic (its .vvp compiled with this run's presets), and fills in the @...@ fields.
* Run it through that script.
*
* One run in two parts. The lead-in (reference off) runs the chain from power-up with the
* preset codes to @TLEAD@ s and stops; the detector's DTC edges and the DCO's in-loop period
* so far are written out and scripts/loopmeas.tcl (`place`) computes where the reference goes:
* its period FCW times the DCO's period (so the loop starts with no frequency error) and its
* first edge a stated time before a DTC edge predicted from the last measured one. The
* sourced answer alters the two sources that the reference's expression reads and sets the
* window the measurements read (tsave, tend); the run resumes from where it stopped (d_cosim
* keeps its state over the pause) and goes on to @TEND@ s, a little past tend (ngspice 45
* pauses at one `stop` only).
.param mm=0

* ---- supply: the corner's vdd; the analog blocks' power is read from this source ----
Vdd vdd 0 {vdd}

* ---- reference: from a 50 ohm source, a clipped sine with about 20 ps edges (a crystal
* oscillator's squarer); its rising edges (mid-swing) at tr0 + k*trp, with tr0 = v(ntr0) and
* trp = v(ntrp) in ns, set by `alter` after the lead-in. A smooth source: a pulse's corners are
* breakpoints, and at those the co-simulation's bridges stalled ngspice (timestep too small).
* It is 0 V until a quarter period before tr0, a low point of the sine (within 1e-10 of 0 V),
* so it starts without a step; with tr0 at 1e6 ns it stays off through the lead-in. Under uic
* the two nodes start at their values (.ic), not at 0 V, where the expression has no value. ----
Vtr0 ntr0 0 1e6
Vtrp ntrp 0 4
.ic v(ntr0)=1e6 v(ntrp)=4
Bref refs 0 V = time*1e9 < v(ntr0) - v(ntrp)/4 ? 0 :
+ {vdd}/2*(1 + tanh(12*sin(2*3.141592653589793*(time*1e9 - v(ntr0))/v(ntrp))))
Rref refs ref_in 50

* ---- start: the chip's enable (a preset start: the oscillator runs from ten) and the
* logic's reset, released at trst ----
Ven ens 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
Ren ens en_pin 50
Vrst rsts 0 pwl(0 0 {trst} 0 {trst+20p} {vdd})
Rrst rsts rst_n 50
Crst rst_n 0 1f

* ---- the IP's analog top; clk_out into 50 fF ----
Xana vdd 0 ref_in clk_out en_pin bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7
+ p0 p1 p2 p3 p4 s0 s1 s2 s3 df0 df1 df2 df3 fcnt_en ref_clk div_r late
+ jc0 jc1 jc2 jc3 jc4 jc5 jc6 jc7 jc8 jc9 jc10 jc11 rufel_analog
Cload clk_out 0 50f

* ---- next stages of the outputs to the logic, as on the detector's bench: the logic's clock
* root on ref_clk (an 8-fin inverter, 2 fF of wire), a flop's input on late (a 2-fin inverter,
* 0.5 fF), and the clk_div clock root on div_r as on ref_clk. They are the logic's: their own
* supply, outside the analog power. ----
Vdl vdl 0 {vdd}
.ic v(vdl)=@VDD@
Nc1n ckr ref_clk 0 0 nmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Nc1p ckr ref_clk vdl vdl pmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Cclk ref_clk 0 {2f*cscale}
Cckr ckr 0 {cwire}
Nl1n lts late 0 0 nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nl1p lts late vdl vdl pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Clate late 0 {0.5f*cscale}
Clts lts 0 {cwire}
* the logic's clk_div clock root on div_r, the load that ref_clk drives for its own domain (an
* 8-fin inverter, 2 fF of wire; review R21), on the logic's supply
Nd1n ckd div_r 0 0 nmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Nd1p ckd div_r vdl vdl pmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Cdivr div_r 0 {2f*cscale}
Cckd ckd 0 {cwire}

* ---- the logic: analog to digital at vdd/2, the logic, digital to analog with real edges.
* XSPICE defaults to 1 ns of delay: every delay is set. ----
.model rufel_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model rufel_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=10p t_fall=10p
Aadc [ref_clk div_r rst_n late jc11 jc10 jc9 jc8 jc7 jc6 jc5 jc4 jc3 jc2 jc1 jc0]
+ [d_ref d_div d_rst d_late d_jc11 d_jc10 d_jc9 d_jc8 d_jc7 d_jc6 d_jc5 d_jc4 d_jc3 d_jc2
+ d_jc1 d_jc0] rufel_adc
Alogic [d_ref d_div d_rst d_late d_jc11 d_jc10 d_jc9 d_jc8 d_jc7 d_jc6 d_jc5 d_jc4 d_jc3
+ d_jc2 d_jc1 d_jc0]
+ [o_bd5 o_bd4 o_bd3 o_bd2 o_bd1 o_bd0 o_fn7 o_fn6 o_fn5 o_fn4 o_fn3 o_fn2 o_fn1 o_fn0
+ o_p4 o_p3 o_p2 o_p1 o_p0 o_s3 o_s2 o_s1 o_s0 o_df3 o_df2 o_df1 o_df0 o_fcnt_en o_dco_en
+ o_bias_en o_lock o_irq] rufel_logic
Adac [o_bd5 o_bd4 o_bd3 o_bd2 o_bd1 o_bd0 o_fn7 o_fn6 o_fn5 o_fn4 o_fn3 o_fn2 o_fn1 o_fn0
+ o_p4 o_p3 o_p2 o_p1 o_p0 o_s3 o_s2 o_s1 o_s0 o_df3 o_df2 o_df1 o_df0 o_fcnt_en]
+ [bd5 bd4 bd3 bd2 bd1 bd0 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0 p4 p3 p2 p1 p0 s3 s2 s1 s0
+ df3 df2 df1 df0 fcnt_en] rufel_dac

* Start from power-up (uic): the supplies and the preset codes are there at t = 0.
* XSPICE lowers trtol to 1 for its A devices; here they are bridges and the logic, so the
* analog truncation error keeps its usual bound. The maximum step @TMAX@ s: scripts/loop.tcl
* (TR_STEP) says why.
.option xtrtol=7
.save v(ref_clk) v(xana.dtc_out) v(div_r) v(xana.ck_div) v(late) v(p0) v(p1) v(p2) v(p3) v(p4)
+ i(vdd) v(fn0) v(fn1) v(fn2) v(fn3) v(fn4) v(fn5) v(fn6) v(fn7)
.tran 1p @TEND@ 0 @TMAX@ uic

.control
set num_threads=1
* ---- the lead-in: reference off ----
stop when time > @TLEAD@
run
* the DTC edges and the DCO's clock so far, and where the reference goes (place.cir alters
* vtr0 and vtrp and sets tr0_ns, trp_ns, tsave, tend and loop_placed; it is written only by a
* placement that succeeded, and a missing file stops ngspice with exit code 1)
wrdata lead.dat v(xana.dtc_out) v(xana.ck_div)
shell @PLACE@
source place.cir
if $?loop_placed
  echo loop_placed: reference first edge $&tr0_ns ns period $&trp_ns ns
else
  echo loop_place_failed
  quit 1
end
* ---- the loop: TR_CYCLES reference cycles ----
resume
rusage totiter tranpoints time
* the detector's two inputs, for the edge measurements
wrdata loop_edges.dat v(ref_clk) v(xana.dtc_out)
* supply power over the window the error is read on
meas tran iavg_loop avg i(vdd) from=$&tsave to=$&tend
let loop_power_mw = -iavg_loop*@VDD@*1e3
print loop_power_mw
* the divider's count and the detector's decisions
wrdata loop_count.dat v(xana.ck_div) v(div_r) v(p0) v(p1) v(p2) v(p3) v(p4) v(late)
* the fine code at the logic's pins, for the direction of its moves and the lock plot
wrdata loop_fn.dat v(fn7) v(fn6) v(fn5) v(fn4) v(fn3) v(fn2) v(fn1) v(fn0)
echo loop_done
.endc
.end
