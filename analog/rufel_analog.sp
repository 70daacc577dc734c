* rufel_analog: the analog top of RUFEL (level). Every deck that runs the loop includes it.
* Ports: vdd vss ref_in clk_out, the logic's outputs (en bd0..5 fn0..7 p0..4 s0..3 df0..3
* fcnt_en, each into a codebuf, fn0..7 into codedrv), and ref_clk div_r late jc0..jc11 back to
* the logic.
* The blocks meet only through their own ports: no ideal source, switch, delay or amplifier
* stands between them. Every net here carries {cwire} beside the blocks' own loads, the nets
* back to the logic (ref_clk, late, div_r, jc0..jc11) too (review R21).
*   iref   -> vbp                      bias of the DTC's current sources
*   dco    -> ck_div ck_pg ck_out      three matched taps of the ring
*   divider(ck_div, p) -> div_r        retimed on a DCO edge
*   pg(ck_pg, div_r, s, df) -> pch_e pch in_dtc th rst clr   precharge generator
*   dtc -> dtc_out (a level), xing     ICS-DTC core
*   bbpd(ref_in, dtc_out) -> ref_clk, late
*   fcnt(ck_pg) -> jc                  gated off outside band search
*   outbuf(ck_out) -> clk_out
.subckt rufel_analog vdd vss ref_in clk_out en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5
+ fn6 fn7 p0 p1 p2 p3 p4 s0 s1 s2 s3 df0 df1 df2 df3 fcnt_en ref_clk div_r late jc0 jc1 jc2 jc3
+ jc4 jc5 jc6 jc7 jc8 jc9 jc10 jc11
* ---- every logic bit through a codebuf (an inverter pair with real edges), except the fine
* code: fn0..fn7 through codedrv, an inverter pair sized to each bit's load (analog/codedrv.sp
* gives the sizes), so that a carry such as 128 -> 127 reaches the DAC on every bit at once ----
Xcb_en vdd vss en en_buf codebuf
Cw_en_buf en_buf vss {cwire}
Xcb_bd0 vdd vss bd0 bd0_buf codebuf
Cw_bd0_buf bd0_buf vss {cwire}
Xcb_bd1 vdd vss bd1 bd1_buf codebuf
Cw_bd1_buf bd1_buf vss {cwire}
Xcb_bd2 vdd vss bd2 bd2_buf codebuf
Cw_bd2_buf bd2_buf vss {cwire}
Xcb_bd3 vdd vss bd3 bd3_buf codebuf
Cw_bd3_buf bd3_buf vss {cwire}
Xcb_bd4 vdd vss bd4 bd4_buf codebuf
Cw_bd4_buf bd4_buf vss {cwire}
Xcb_bd5 vdd vss bd5 bd5_buf codebuf
Cw_bd5_buf bd5_buf vss {cwire}
Xcb_fn0 vdd vss fn0 fn0_buf codedrv n1=1 n2=1
Cw_fn0_buf fn0_buf vss {cwire}
Xcb_fn1 vdd vss fn1 fn1_buf codedrv n1=1 n2=1
Cw_fn1_buf fn1_buf vss {cwire}
Xcb_fn2 vdd vss fn2 fn2_buf codedrv n1=1 n2=2
Cw_fn2_buf fn2_buf vss {cwire}
Xcb_fn3 vdd vss fn3 fn3_buf codedrv n1=1 n2=4
Cw_fn3_buf fn3_buf vss {cwire}
Xcb_fn4 vdd vss fn4 fn4_buf codedrv n1=2 n2=7
Cw_fn4_buf fn4_buf vss {cwire}
Xcb_fn5 vdd vss fn5 fn5_buf codedrv n1=3 n2=13
Cw_fn5_buf fn5_buf vss {cwire}
Xcb_fn6 vdd vss fn6 fn6_buf codedrv n1=6 n2=25
Cw_fn6_buf fn6_buf vss {cwire}
Xcb_fn7 vdd vss fn7 fn7_buf codedrv n1=12 n2=49
Cw_fn7_buf fn7_buf vss {cwire}
Xcb_p0 vdd vss p0 p0_buf codebuf
Cw_p0_buf p0_buf vss {cwire}
Xcb_p1 vdd vss p1 p1_buf codebuf
Cw_p1_buf p1_buf vss {cwire}
Xcb_p2 vdd vss p2 p2_buf codebuf
Cw_p2_buf p2_buf vss {cwire}
Xcb_p3 vdd vss p3 p3_buf codebuf
Cw_p3_buf p3_buf vss {cwire}
Xcb_p4 vdd vss p4 p4_buf codebuf
Cw_p4_buf p4_buf vss {cwire}
Xcb_s0 vdd vss s0 s0_buf codebuf
Cw_s0_buf s0_buf vss {cwire}
Xcb_s1 vdd vss s1 s1_buf codebuf
Cw_s1_buf s1_buf vss {cwire}
Xcb_s2 vdd vss s2 s2_buf codebuf
Cw_s2_buf s2_buf vss {cwire}
Xcb_s3 vdd vss s3 s3_buf codebuf
Cw_s3_buf s3_buf vss {cwire}
Xcb_df0 vdd vss df0 df0_buf codebuf
Cw_df0_buf df0_buf vss {cwire}
Xcb_df1 vdd vss df1 df1_buf codebuf
Cw_df1_buf df1_buf vss {cwire}
Xcb_df2 vdd vss df2 df2_buf codebuf
Cw_df2_buf df2_buf vss {cwire}
Xcb_df3 vdd vss df3 df3_buf codebuf
Cw_df3_buf df3_buf vss {cwire}
Xcb_fcnt_en vdd vss fcnt_en fcnt_en_buf codebuf
Cw_fcnt_en_buf fcnt_en_buf vss {cwire}
* ---- blocks ----
Xiref vdd vss en_buf vbp iref
Xdco vdd vss en_buf bd0_buf bd1_buf bd2_buf bd3_buf bd4_buf bd5_buf
+ fn0_buf fn1_buf fn2_buf fn3_buf fn4_buf fn5_buf fn6_buf fn7_buf ck_div ck_pg ck_out dco
Xdiv vdd vss ck_div p0_buf p1_buf p2_buf p3_buf p4_buf div_r divider
Xpg vdd vss ck_pg div_r s0_buf s1_buf s2_buf s3_buf df0_buf df1_buf df2_buf df3_buf pch_e pch in_dtc
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 xing rst clr pg
Xdtc vdd vss vbp pch_e pch in_dtc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14
+ dtc_out rst clr xing dtc
Xbbpd vdd vss ref_in dtc_out ref_clk late bbpd
Xfcnt vdd vss fcnt_en_buf ck_pg jc0 jc1 jc2 jc3 jc4 jc5 jc6 jc7 jc8 jc9 jc10 jc11 fcnt
Xob vdd vss ck_out clk_out outbuf
* ---- wire loads of the nets between blocks ----
Cw_vbp vbp vss {cwire}
Cw_ck_div ck_div vss {cwire}
Cw_ck_pg ck_pg vss {cwire}
Cw_ck_out ck_out vss {cwire}
Cw_pch_e pch_e vss {cwire}
Cw_pch pch vss {cwire}
Cw_in_dtc in_dtc vss {cwire}
Cw_th0 th0 vss {cwire}
Cw_th1 th1 vss {cwire}
Cw_th2 th2 vss {cwire}
Cw_th3 th3 vss {cwire}
Cw_th4 th4 vss {cwire}
Cw_th5 th5 vss {cwire}
Cw_th6 th6 vss {cwire}
Cw_th7 th7 vss {cwire}
Cw_th8 th8 vss {cwire}
Cw_th9 th9 vss {cwire}
Cw_th10 th10 vss {cwire}
Cw_th11 th11 vss {cwire}
Cw_th12 th12 vss {cwire}
Cw_th13 th13 vss {cwire}
Cw_th14 th14 vss {cwire}
Cw_rst rst vss {cwire}
Cw_clr clr vss {cwire}
Cw_xing xing vss {cwire}
Cw_dtc_out dtc_out vss {cwire}
* the nets back to the logic: the detector's outputs, the divider's output (the clk_div clock
* root and pg's clock) and the counter's states, each a wire to the logic as every other net
Cw_ref_clk ref_clk vss {cwire}
Cw_late late vss {cwire}
Cw_div_r div_r vss {cwire}
Cw_jc0 jc0 vss {cwire}
Cw_jc1 jc1 vss {cwire}
Cw_jc2 jc2 vss {cwire}
Cw_jc3 jc3 vss {cwire}
Cw_jc4 jc4 vss {cwire}
Cw_jc5 jc5 vss {cwire}
Cw_jc6 jc6 vss {cwire}
Cw_jc7 jc7 vss {cwire}
Cw_jc8 jc8 vss {cwire}
Cw_jc9 jc9 vss {cwire}
Cw_jc10 jc10 vss {cwire}
Cw_jc11 jc11 vss {cwire}
.ends rufel_analog
