* rufel_analog: the analog top of RUFEL (level). Every deck that runs the loop includes it.
* Ports: vdd vss ref_in clk_out, the logic's outputs (en bd0..5 fn0..7 p0..4 s0..3 df0..3
* fcnt_en, each into a codebuf, fn0..7 into fdec), and ref_clk div_r late jc0..jc11 back to
* the logic.
* The blocks meet only through their own ports: no ideal source, switch, delay or amplifier
* stands between them. Every net here carries {cwire} beside the blocks' own loads, the nets
* back to the logic (ref_clk, late, div_r, jc0..jc11) too (review R21).
*   iref   -> vbp                      bias of the DTC's current sources
*   fdec(ref_clk, en, fn) -> f0..3 u0..14   the fine code decoded (binary and thermometer)
*                                      and retimed on ref_clk, each line into a codedrv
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
* code: fn0..fn7 into fdec (the decoder and its retiming flops, review R20), whose 19 lines
* each go through codedrv, an inverter pair sized to the line's load (analog/codedrv.sp gives
* the sizes), so that a carry such as 128 -> 127 reaches the DAC on every line at once ----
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
Xfdec vdd vss ref_clk en_buf fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 fq0 fq1 fq2 fq3 uq0 uq1 uq2 uq3
+ uq4 uq5 uq6 uq7 uq8 uq9 uq10 uq11 uq12 uq13 uq14 fdec
Cw_fq0 fq0 vss {cwire}
Cw_fq1 fq1 vss {cwire}
Cw_fq2 fq2 vss {cwire}
Cw_fq3 fq3 vss {cwire}
Cw_uq0 uq0 vss {cwire}
Cw_uq1 uq1 vss {cwire}
Cw_uq2 uq2 vss {cwire}
Cw_uq3 uq3 vss {cwire}
Cw_uq4 uq4 vss {cwire}
Cw_uq5 uq5 vss {cwire}
Cw_uq6 uq6 vss {cwire}
Cw_uq7 uq7 vss {cwire}
Cw_uq8 uq8 vss {cwire}
Cw_uq9 uq9 vss {cwire}
Cw_uq10 uq10 vss {cwire}
Cw_uq11 uq11 vss {cwire}
Cw_uq12 uq12 vss {cwire}
Cw_uq13 uq13 vss {cwire}
Cw_uq14 uq14 vss {cwire}
Xcd_f0 vdd vss fq0 f0_buf codedrv n1=1 n2=1
Cw_f0_buf f0_buf vss {cwire}
Xcd_f1 vdd vss fq1 f1_buf codedrv n1=1 n2=1
Cw_f1_buf f1_buf vss {cwire}
Xcd_f2 vdd vss fq2 f2_buf codedrv n1=1 n2=2
Cw_f2_buf f2_buf vss {cwire}
Xcd_f3 vdd vss fq3 f3_buf codedrv n1=1 n2=4
Cw_f3_buf f3_buf vss {cwire}
Xcd_u0 vdd vss uq0 u0_buf codedrv n1=2 n2=7
Cw_u0_buf u0_buf vss {cwire}
Xcd_u1 vdd vss uq1 u1_buf codedrv n1=2 n2=7
Cw_u1_buf u1_buf vss {cwire}
Xcd_u2 vdd vss uq2 u2_buf codedrv n1=2 n2=7
Cw_u2_buf u2_buf vss {cwire}
Xcd_u3 vdd vss uq3 u3_buf codedrv n1=2 n2=7
Cw_u3_buf u3_buf vss {cwire}
Xcd_u4 vdd vss uq4 u4_buf codedrv n1=2 n2=7
Cw_u4_buf u4_buf vss {cwire}
Xcd_u5 vdd vss uq5 u5_buf codedrv n1=2 n2=7
Cw_u5_buf u5_buf vss {cwire}
Xcd_u6 vdd vss uq6 u6_buf codedrv n1=2 n2=7
Cw_u6_buf u6_buf vss {cwire}
Xcd_u7 vdd vss uq7 u7_buf codedrv n1=2 n2=7
Cw_u7_buf u7_buf vss {cwire}
Xcd_u8 vdd vss uq8 u8_buf codedrv n1=2 n2=7
Cw_u8_buf u8_buf vss {cwire}
Xcd_u9 vdd vss uq9 u9_buf codedrv n1=2 n2=7
Cw_u9_buf u9_buf vss {cwire}
Xcd_u10 vdd vss uq10 u10_buf codedrv n1=2 n2=7
Cw_u10_buf u10_buf vss {cwire}
Xcd_u11 vdd vss uq11 u11_buf codedrv n1=2 n2=7
Cw_u11_buf u11_buf vss {cwire}
Xcd_u12 vdd vss uq12 u12_buf codedrv n1=2 n2=7
Cw_u12_buf u12_buf vss {cwire}
Xcd_u13 vdd vss uq13 u13_buf codedrv n1=2 n2=7
Cw_u13_buf u13_buf vss {cwire}
Xcd_u14 vdd vss uq14 u14_buf codedrv n1=2 n2=7
Cw_u14_buf u14_buf vss {cwire}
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
+ f0_buf f1_buf f2_buf f3_buf u0_buf u1_buf u2_buf u3_buf u4_buf u5_buf u6_buf u7_buf u8_buf
+ u9_buf u10_buf u11_buf u12_buf u13_buf u14_buf ck_div ck_pg ck_out dco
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
