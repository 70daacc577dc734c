* RUFEL behavioural blocks: the model's stand-ins for the transistor blocks, with the same ports,
* so that a deck swaps one block for its transistors by changing one instance line.
*
*   dco_beh    vdd vss en bd0..bd5 fn0..fn7 ck_div ck_pg ck_out    (Verilog-A, OpenVAF)
*   div_beh    vdd vss ck p0..p4 div_r                             (divider; d_cosim)
*   pgdtc_beh  vdd vss ck_pg div_r s0..s3 df0..df3 dtc_out         (pg + dtc + iref; d_cosim)
*   bbpd_beh   vdd vss ref_in dtc_out ref_clk late                 (d_cosim)
*   pg_beh     vdd vss ck_pg div_r s0..s3 df0..df3 pch_e pch in_dtc th0..th14 xing rst clr
*              (the precharge generator alone, ports of the transistor pg, in front of the
*              transistor dtc; d_cosim)
*
* Needs: .param vdd (the corner's supply); the OSDI file model/build/dco_va.osdi loaded before
* the circuit (pre_osdi); the d_cosim cards div_core, pgdtc_core, bbpd_core and pg_core
* (model/beh_cores.sp holds the typical ones). Each co-simulated block reads its analog inputs through adc_bridge at
* vdd/2 (1 ps) and drives its outputs through dac_bridge (2 ps ramps) and rbeh. An adc_bridge
* decides at a time point of the analog solution, so it adds up to one time step of delay:
* decks hold the step at 0.5 ps. Input bridge 1 ps, d_cosim delay 1 ps and half the output ramp
* 1 ps are the 3 ps that the cores' tout_ps and tsamp_ps take back, so dtc_out crosses vdd/2 at
* the modelled time and the detector compares dtc_out with ref_clk where both cross vdd/2.
* Every d_cosim instance in a deck needs its own `irreversible` value: two alike crash ngspice.

.param rbeh=100

.model beh_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model beh_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2e-12 t_fall=2e-12

* DCO: fc = f_b0*r_band^band, f = fc - kdco_ref*(fc/5 GHz)^kexp*(fine - 128); model/dco_va.va
* (a phase state: the law at any step). tland = 0 by default: no time point is put on the
* clock's crossings, so div_beh and pg_beh see each one up to a time step late, as pg_core's
* card takes back (tin_ps = 3: the bridge and half the settling run's 4 ps step); a deck may
* set tland (the model bench's DCO lands 0.1 ps after each crossing).
.subckt dco_beh vdd vss en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7
+ ck_div ck_pg ck_out f_b0=3.3e9 r_band=1.015 kdco_ref=1e6 kexp=2 tland=0
ndco vdd vss en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 ck_div ck_pg ck_out
+ dco_va_m
.model dco_va_m dco_va f_b0={f_b0} r_band={r_band} kdco_ref={kdco_ref} kexp={kexp} tland={tland}
.ends dco_beh

* Divider: ratio p (8..31 counted), div_r rises on the DCO edge that ends a count.
.subckt div_beh vdd vss ck p0 p1 p2 p3 p4 div_r
ain [ck p4 p3 p2 p1 p0] [ck_d p4_d p3_d p2_d p1_d p0_d] beh_adc
acore [ck_d p4_d p3_d p2_d p1_d p0_d] [divr_d] div_core
aout [divr_d] [divr_a] beh_dac
rout divr_a div_r {rbeh}
.ends div_beh

* Precharge generator and ICS-DTC: dtc_out rises 11 DCO edges plus tau_th/K - code*Tdco/128
* after div_r, and falls at tap 4 of the next div_r cycle.
.subckt pgdtc_beh vdd vss ck_pg div_r s0 s1 s2 s3 df0 df1 df2 df3 dtc_out
ain [ck_pg div_r s3 s2 s1 s0 df3 df2 df1 df0]
+ [ck_d divr_d s3_d s2_d s1_d s0_d df3_d df2_d df1_d df0_d] beh_adc
acore [ck_d divr_d s3_d s2_d s1_d s0_d df3_d df2_d df1_d df0_d] [dtc_d] pgdtc_core
aout [dtc_d] [dtc_a] beh_dac
rout dtc_a dtc_out {rbeh}
.ends pgdtc_beh

* Bang-bang detector: late = 1 when ref_clk rises before dtc_out; retimed on ref_clk falling.
.subckt bbpd_beh vdd vss ref_in dtc_out ref_clk late
ain [ref_in dtc_out] [ref_d dtc_d] beh_adc
acore [ref_d dtc_d] [refclk_d late_d] bbpd_core
aout [refclk_d late_d] [refclk_a late_a] beh_dac
rout1 refclk_a ref_clk {rbeh}
rout2 late_a late {rbeh}
.ends bbpd_beh

* Precharge generator alone (model/pg_beh.v), for the transistor dtc: its inputs through
* beh_adc, its outputs through pg_dac (10 ps ramps, about the edges of the transistor pg's
* output inverters into the DTC's gates) and rbeh. The card's tout_ps takes off the d_cosim
* delay and half the ramp (5 + 5 ps), its tin_ps the input bridge and half the largest time
* step (1 + 2 ps), so each output crosses vdd/2 at the transistor pg's time. The card's delay,
* 5 ps, is longer than the settling run's largest time step (about 4 ps), so no output falls
* more than the delay inside an accepted step, and pg_beh never cuts a step short (model/
* beh_cores.sp says why that matters).
.model pg_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12
.subckt pg_beh vdd vss ck_pg div_r s0 s1 s2 s3 df0 df1 df2 df3 pch_e pch in_dtc th0 th1 th2 th3
+ th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 xing rst clr
ain [ck_pg div_r s3 s2 s1 s0 df3 df2 df1 df0 xing]
+ [ck_d divr_d s3_d s2_d s1_d s0_d df3_d df2_d df1_d df0_d xing_d] beh_adc
acore [ck_d divr_d s3_d s2_d s1_d s0_d df3_d df2_d df1_d df0_d xing_d]
+ [pche_d pch_d indtc_d rst_d clr_d th14_d th13_d th12_d th11_d th10_d th9_d th8_d th7_d th6_d
+  th5_d th4_d th3_d th2_d th1_d th0_d] pg_core
aout [pche_d pch_d indtc_d rst_d clr_d th14_d th13_d th12_d th11_d th10_d th9_d th8_d th7_d th6_d
+     th5_d th4_d th3_d th2_d th1_d th0_d]
+ [pche_a pch_a indtc_a rst_a clr_a th14_a th13_a th12_a th11_a th10_a th9_a th8_a th7_a th6_a
+  th5_a th4_a th3_a th2_a th1_a th0_a] pg_dac
rpche pche_a pch_e {rbeh}
rpch pch_a pch {rbeh}
rindtc indtc_a in_dtc {rbeh}
rrst rst_a rst {rbeh}
rclr clr_a clr {rbeh}
rth14 th14_a th14 {rbeh}
rth13 th13_a th13 {rbeh}
rth12 th12_a th12 {rbeh}
rth11 th11_a th11 {rbeh}
rth10 th10_a th10 {rbeh}
rth9 th9_a th9 {rbeh}
rth8 th8_a th8 {rbeh}
rth7 th7_a th7 {rbeh}
rth6 th6_a th6 {rbeh}
rth5 th5_a th5 {rbeh}
rth4 th4_a th4 {rbeh}
rth3 th3_a th3 {rbeh}
rth2 th2_a th2 {rbeh}
rth1 th1_a th1 {rbeh}
rth0 th0_a th0 {rbeh}
.ends pg_beh
