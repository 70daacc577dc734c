RUFEL settling run: behavioural DCO, divider and precharge generator; transistor DTC, current reference and phase detector; logic co-simulated
* The settling run of the specification's two-run form of the closed loop ("the settling run
* with behavioural oscillator and dividers, fitted to their benches at that corner"). Run it
* through scripts/loop_settle.tcl, which writes, after this title line, the corner's header and
* cells' netlist (.include), the run's parameters (.param tdref dco_fb0 dco_rband dco_kdco:
* the reference's delay and the DCO's law fitted at this corner), the behavioural blocks
* (model/beh.sp, model/beh_cores.sp) and the logic's card (its image built with this run's
* presets), and fills in the @...@ fields.
*
*   behavioural   DCO (Verilog-A, model/dco_va.va), divider (div_beh), precharge generator
*                 (pg_beh): each co-simulated block through bridges with set delays
*   transistors   dtc, iref, bbpd (the cells as the netlist gives them)
*   logic         rufel_cosim under Icarus (d_cosim), LOAD = 0: the presets are reset values
*
* Start: preset codes (band, fine code, FCW, g) and preset voltages: the transient starts from
* the given initial conditions (uic) with the supply and the current reference's nodes at
* their operating point of this corner (.ic; vbp lowered by the kick it takes from the DTC at
* the start, so that it sits at its operating point from the first picoseconds and needs no
* settling: scripts/loop_settle.tcl); the rest of the analog state starts at 0 V and settles
* in the first nanoseconds. (The whole deck has no operating point at ff, -40 C.) The DCO runs from 0.1 ns; rst_n falls at 0.5 ns and rises at 2 ns; the clk_div
* domain takes the modulator's first step on the third falling edge of div_r after that, so
* the DTC edges carry the FCW's fraction from about 20 ns; reference edge 1 is at tdref
* (19 to 23 ns); the first PI update, on edge 3, uses the decision of edge 2, the start edge.
*
* d_cosim wiring of the logic (first node of a port list = most significant bit):
*   in : [ref_clk div_r rst_n late jc11 .. jc0]                                   (16 bits)
*   out: [bd5..bd0 fn7..fn0 p4..p0 s3..s0 df3..df0 fcnt_en dco_en bias_en lock irq]
* Every XSPICE delay is set (their default is 1 ns). Loads: every net between blocks carries
* {cwire}; dtc_out drives the transistor detector, xing the first inverter of the pg's reset
* path (one fin), ref_clk the logic's clock root (an 8-fin inverter and 2 fF of wire, as on the
* detector's bench) and late a flop's input (a 2-fin inverter and 0.5 fF).
.param mm=0
.param tref=4n

* ---- supply ----
vdd vdd 0 {vdd}

* ---- reference: 250 MHz, 20 ps edges, 50 ohm source ----
vref ref_s 0 pulse(0 {vdd} {tdref} 20p 20p {tref/2-20p} {tref})
rref ref_s ref_in 50
cref ref_in 0 {cwire}

* ---- the DCO's enable, the bias enable (on from the start: preset voltages) and the logic's
* reset, 20 ps edges through 100 ohm ----
ven en_s 0 pwl(0 0 0.1n 0 0.12n {vdd})
ren en_s en 100
cen en 0 {cwire}
vben ben_s 0 {vdd}
rben ben_s ben 100
cben ben 0 {cwire}
vrst rst_s 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 2n 0 2.02n {vdd})
rrst rst_s rst_n 100
crst rst_n 0 {cwire}

* ---- behavioural: DCO (its law fitted: f = fc(band) - kdco*(fine - 128)), divider, pg ----
xdco vdd 0 en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 ck_div ck_pg ck_out
+ dco_beh f_b0={dco_fb0} r_band={dco_rband} kdco_ref={dco_kdco} kexp=0
xdiv vdd 0 ck_div p0 p1 p2 p3 p4 div_r div_beh
xpg vdd 0 ck_pg div_r s0 s1 s2 s3 df0 df1 df2 df3 pch_e pch in_dtc th0 th1 th2 th3 th4 th5 th6
+ th7 th8 th9 th10 th11 th12 th13 th14 xing rst clr pg_beh

* ---- transistors: current reference, ICS-DTC, bang-bang phase detector ----
xiref vdd 0 ben vbp iref
xdtc vdd 0 vbp pch_e pch in_dtc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13
+ th14 dtc_out rst clr xing dtc
xbbpd vdd 0 ref_in dtc_out ref_clk late bbpd

* ---- next stages of the transistor blocks' outputs ----
Nxlp xl xing vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nxln xl xing 0 0 nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nrlp rl ref_clk vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Nrln rl ref_clk 0 0 nmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Nllp ll late vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nlln ll late 0 0 nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* the logic's clk_div clock root on div_r, as on ref_clk (review R21)
Ndlp dl div_r vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Ndln dl div_r 0 0 nmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
cdl div_r 0 {2f*cscale}
cdl2 dl 0 {cwire}
crl ref_clk 0 {2f*cscale}
cll late 0 {0.5f*cscale}
cxl xl 0 {cwire}
crl2 rl 0 {cwire}
cll2 ll 0 {cwire}

* ---- wire loads of the nets between blocks ----
cck_out ck_out 0 {cwire}
cck_div ck_div 0 {cwire}
cck_pg ck_pg 0 {cwire}
cdiv_r div_r 0 {cwire}
cvbp vbp 0 {cwire}
cpch_e pch_e 0 {cwire}
cpch pch 0 {cwire}
cin_dtc in_dtc 0 {cwire}
crst_w rst 0 {cwire}
cclr clr 0 {cwire}
cxing xing 0 {cwire}
cdtc dtc_out 0 {cwire}
cref_clk ref_clk 0 {cwire}
clate late 0 {cwire}
cth0 th0 0 {cwire}
cth1 th1 0 {cwire}
cth2 th2 0 {cwire}
cth3 th3 0 {cwire}
cth4 th4 0 {cwire}
cth5 th5 0 {cwire}
cth6 th6 0 {cwire}
cth7 th7 0 {cwire}
cth8 th8 0 {cwire}
cth9 th9 0 {cwire}
cth10 th10 0 {cwire}
cth11 th11 0 {cwire}
cth12 th12 0 {cwire}
cth13 th13 0 {cwire}
cth14 th14 0 {cwire}

* ---- the logic ----
alin [ref_clk div_r rst_n late 0] [d_ref d_div d_rst d_late d_zero] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_ref d_div d_rst d_late
+       d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero]
+      [d_bd5 d_bd4 d_bd3 d_bd2 d_bd1 d_bd0 d_fn7 d_fn6 d_fn5 d_fn4 d_fn3 d_fn2 d_fn1 d_fn0
+       d_p4 d_p3 d_p2 d_p1 d_p0 d_s3 d_s2 d_s1 d_s0 d_df3 d_df2 d_df1 d_df0
+       d_fcnt_en d_dco_en d_bias_en d_lock d_irq] rufel_logic
alout [d_bd5 d_bd4 d_bd3 d_bd2 d_bd1 d_bd0 d_fn7 d_fn6 d_fn5 d_fn4 d_fn3 d_fn2 d_fn1 d_fn0
+      d_p4 d_p3 d_p2 d_p1 d_p0 d_s3 d_s2 d_s1 d_s0 d_df3 d_df2 d_df1 d_df0
+      d_fcnt_en d_dco_en d_bias_en d_lock d_irq]
+     [bd5 bd4 bd3 bd2 bd1 bd0 fn7 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+      p4 p3 p2 p1 p0 s3 s2 s1 s0 df3 df2 df1 df0
+      fcnt_en dco_en bias_en lock irq] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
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
cp4 p4 0 {cwire}
cp3 p3 0 {cwire}
cp2 p2 0 {cwire}
cp1 p1 0 {cwire}
cp0 p0 0 {cwire}
cs3 s3 0 {cwire}
cs2 s2 0 {cwire}
cs1 s1 0 {cwire}
cs0 s0 0 {cwire}
cdf3 df3 0 {cwire}
cdf2 df2 0 {cwire}
cdf1 df1 0 {cwire}
cdf0 df0 0 {cwire}
cdco_en dco_en 0 {cwire}

* ---- the current reference's operating point of this corner (loop_settle.tcl) ----
@IC@

* Trapezoidal integration with XSPICE's truncation tolerance kept at the usual 7 (XSPICE lowers
* it to 1 otherwise); the largest step is the run's (3.987 ps: loop_settle.tcl -tmax says why).
* The charge tolerance @CHGTOL@ C (loop_settle.tcl -chgtol): ngspice's default, 1e-14 C, is above
* every node charge here (a fF at 0.7 V), so the truncation-error control never shortens a step,
* and at ff the detector's regeneration fell inside one step ("timestep too small" at the first
* reference edge); there 1e-18 cures it (scripts/loop.tcl -chgtol_ff; TR_CHGTOL says why the bench keeps the default).
.option xtrtol=7 chgtol=@CHGTOL@
.csparam vddc={vdd}

.control
pre_osdi @OSDI@
tran @TMAX@ @TSTOP@ 0 @TMAX@ uic
rusage totiter tranpoints time
* the detector's two inputs and the logic's dco_en, for the edge measurements
wrdata @DAT@ v(ref_clk) v(dtc_out) v(dco_en)
* the DCO's mean frequency over its DCO edges 25 to 85, before the loop moves the fine code
let vh = vddc/2
meas tran dco_tck_a when v(ck_pg)=$&vh rise=25
meas tran dco_tck_b when v(ck_pg)=$&vh rise=85
let dco_period_ps = (dco_tck_b - dco_tck_a)/60*1e12
print dco_period_ps
.endc
.end
