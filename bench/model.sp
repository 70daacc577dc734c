RUFEL model: behavioural loop fitted at this corner (Verilog-A DCO, model core, the logic)
* The model bench's loop deck. scripts/model.tcl fills the fields in at-signs for each run and runs
* it from the repository's root; nothing here is a transistor.
*
*   DCO    model/dco_va.va (OpenVAF), a continuous-time oscillator whose state is its phase:
*          f(band, fine) = fc(band) - kdco(band)*(fine - 128), with the law fitted to the
*          transistor DCO at this corner (its .model card, written per run); the trapezoidal
*          rule integrates a constant f exactly, so no pre-warp for the step
*   core   model/loop_core.v (Verilator, d_cosim): divider (latency 0), precharge generator
*          and ICS-DTC (delay law fitted to the transistor DTC, INL included), detector
*          (threshold fitted to the transistor detector), frequency counter; the ideal 250 MHz
*          reference is made inside it (its card, with the fitted numbers as plusargs)
*   logic  the chip's logic (rtl/) under Icarus (d_cosim, its card written per run), built
*          with RATIO_LAT = 0 for the divider's latency 0: rtl/rufel_cosim.sv with the presets
*          as reset values (preset starts: the spur run, the phase step), or
*          model/model_cosim.sv, which writes the registers on a schedule (cold start, relock)
*   step   4 ps at most, with a time point 0.1 ps after each rising crossing of the DCO clock
*          (the Verilog-A's $bound_step, its tland), so the core sees each DCO edge at most
*          0.1 ps late
*   stop   in the cold and relock decks the logic's last output is the writer's stop flag
*          (model/model_cosim.sv: d_stop where rufel_cosim has d_irq, which no deck reads), on
*          an analog node through dac_bridge; `stop when` ends the run when it rises, once the
*          run's outcome is known; the preset decks (rufel_cosim) keep d_irq and leave the
*          other two fields empty. Every run prints the time it ended (model_run_end_s).
*
* The core and the logic talk through digital nodes: ref_clk, div_r, late and jc go straight
* from the core to the logic, p, s, df, fcnt_en and lock straight back; their delays are the
* transistor blocks' own, inside the core (measured with their next-stage loads on the
* characterisation decks). Only the DCO is analog: it reads band and fine codes through
* dac_bridge (10 ps ramps, each line with {cwire}), and the core reads its clock through an
* adc_bridge at vdd/2 (1 ps).
* Each d_cosim card has its own `irreversible` value (two alike crash ngspice); the core, whose
* outputs come at computed times and cut the analog step there, is advanced first.
*
* d_cosim wiring (first node = most significant bit of the vector):
*   core in : [dh ck p4..p0 s3..s0 df3..df0 fcnt_en lock]
*   core out: [div_r dtc_out ref_clk late jc11..jc0]
*   logic in : [ref_clk div_r rst_n late jc11..jc0]
*   logic out: [bd5..bd0 fn7..fn0 p4..p0 s3..s0 df3..df0 fcnt_en dco_en dh lock irq]
*              (irq is the writer's stop in the cold and relock decks; the writer,
*              model/model_cosim.sv, gives the logic's divider hold dh in bias_en's place,
*              which no deck reads: the DTC's bias is fitted)
* dh: the core's divider takes it at each DCO edge (the relock's realignment). As this file
* stands (the preset decks, rtl/rufel_cosim.sv: no dh, its bit there is bias_en) the core's dh
* is tied low and the logic's bit goes to d_bias_en, read by nothing; the cold and relock
* decks (model::cold_deck) take the tie out and wire the writer's dh to the core as d_dh.
.param vdd=@VDD@ cwire=@CWIRE@

vdd vdd 0 {vdd}

* ---- the logic's reset (20 ps edges through 100 ohm) and the DCO's enable (the run's) ----
vrst rst_s 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 2n 0 2.02n {vdd})
rrst rst_s rst_n 100
crst rst_n 0 {cwire}
@EN@
cen en 0 {cwire}

* ---- DCO ----
ndco vdd 0 en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 ck ck_pg ck_out dco_fit
@DCO@
cck ck 0 {cwire}
cck_pg ck_pg 0 {cwire}
cck_out ck_out 0 50f

.model m_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model m_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12
ain [ck rst_n] [d_ck d_rst] m_adc

* ---- model core ----
acore [d_dh d_ck d_p4 d_p3 d_p2 d_p1 d_p0 d_s3 d_s2 d_s1 d_s0 d_df3 d_df2 d_df1 d_df0 d_fcnt_en
+      d_lock]
+     [d_div_r d_dtc d_ref_clk d_late d_jc11 d_jc10 d_jc9 d_jc8 d_jc7 d_jc6 d_jc5 d_jc4 d_jc3
+      d_jc2 d_jc1 d_jc0] core_m
@CORE@
* the core's dh tied low (removed with the writer: above)
vdh_tie dh_tie 0 0
adh_tie [dh_tie] [d_dh] m_adc

* ---- the logic ----
alogic [d_ref_clk d_div_r d_rst d_late d_jc11 d_jc10 d_jc9 d_jc8 d_jc7 d_jc6 d_jc5 d_jc4 d_jc3
+       d_jc2 d_jc1 d_jc0]
+      [d_bd5 d_bd4 d_bd3 d_bd2 d_bd1 d_bd0 d_fn7 d_fn6 d_fn5 d_fn4 d_fn3 d_fn2 d_fn1 d_fn0
+       d_p4 d_p3 d_p2 d_p1 d_p0 d_s3 d_s2 d_s1 d_s0 d_df3 d_df2 d_df1 d_df0
+       d_fcnt_en d_dco_en d_bias_en d_lock @OUTZERO@] rufel_logic
@LOGIC@
@STOP@
aout [d_bd5 d_bd4 d_bd3 d_bd2 d_bd1 d_bd0 d_fn7 d_fn6 d_fn5 d_fn4 d_fn3 d_fn2 d_fn1 d_fn0
+     d_dco_en]
+    [bd5 bd4 bd3 bd2 bd1 bd0 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0 dco_en] m_dac
cbd5 bd5 0 {cwire}
cbd4 bd4 0 {cwire}
cbd3 bd3 0 {cwire}
cbd2 bd2 0 {cwire}
cbd1 bd1 0 {cwire}
cbd0 bd0 0 {cwire}
cfn7 fn7 0 {cwire}
cfn6 fn6 0 {cwire}
cfn5 fn5 0 {cwire}
cfn4 fn4 0 {cwire}
cfn3 fn3 0 {cwire}
cfn2 fn2 0 {cwire}
cfn1 fn1 0 {cwire}
cfn0 fn0 0 {cwire}
cdco_en dco_en 0 {cwire}

.option method=trap
.control
pre_osdi @OSDI@
* keep one vector: the records come from the core, and a 4 us run has a million points
* (and the writer's stop node, which `stop when` reads, when the deck has one)
save en
@STOPCTL@
tran @TMAX@ @TSTOP@ 0 @TMAX@
let tend = time[length(time)-1]
echo "model_run_end_s = $&tend"
.endc
.end
