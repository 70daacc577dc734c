* RUFEL dco carry bench: the phase kick of a fine-code carry through the chip's code path
*
* The deck runs the transient and writes carry_edges.txt; the bench's post, scripts/carry.tcl,
* prints the figures from it (one line each, "name = number"):
*   carry_128_ps        the largest kick in size (with its sign) of the carry 128 -> 127 and
*                       back, over 8 moments across the DCO period in each direction (16 kicks)
*   carry_64_ps         the same for 64 -> 63 and back
*   skew_u7_f0_ps       the unary line that switches on 128 -> 127 (u7) at the DAC's pin less
*                       the binary line f0, the largest in size over the 8 steps 128 -> 127;
*                       skew_u3_f0_ps alike for 64 -> 63 (u3)
*   kick_a_fwd_ps, kick_a_back_ps, kick_b_fwd_ps, kick_b_back_ps   the largest in size of each
*                       pair and direction; phase_gap_a, phase_gap_b the largest gap (periods)
*                       between the steps' moments in the ring's cycle, sorted, per direction
*   dper_a_ps, dper_b_ps   period change of the step (ps, mean over the forward steps)
*   delay_f0_ps         f0's arrival at the DAC after the logic's edge (pair a, mean): the
*                       chain's latency (fdec's retiming clock, its flops, codedrv)
*   fit_rms_ps          largest rms residual of the line fits (ps)
*   per_hold_ps         the hold copy's period before the first step (pair a)
* (the header of scripts/carry.tcl says what fails: no figure is then printed).
* Run (signoff sim, 2026-12-22, on a fine unit of 0.32 fF that was then set back to 0.17 fF:
* doc/failures.md, DCO), tt / ss / ff: carry_128_ps -0.169 / -0.337 / -0.113, carry_64_ps
* -0.181 / -0.344 / -0.085, skew_u7_f0_ps +0.38 / -1.28 / +1.48, phase gaps 0.13 to 0.14 period,
* fit_rms_ps 0.010 to 0.019; 15.7 / 14.8 / 15.7 minutes each (three at once on a shared machine).
*
* Definition. A kick is the time by which the DCO's edges land after the edges of an ideal
* instantaneous code change at the same moment: one that steps the frequency and keeps the phase
* (what the loop's model assumes). Each pair runs as two copies of the DCO in one transient:
* the hold copy keeps code c0; the step copy steps c0 -> c1 -> c0 ... 16 times, one step a
* reference edge. Let d[k] be the k-th rising edge of the step copy's ck_out less that of the
* hold copy (the start-up of the ring's starve rails and floating plates is common and cancels;
* the copies share the time points). A line is fitted to d[k] over each window between steps:
* before the first step (from 3 ns before it), and from tset after each step to the next (the
* last to the run's end). The kick of a step = the next window's line less the previous one's,
* at the step's moment; their slopes give the period change (T^2 times Hz a code). The step's
* moment is f0's crossing of vdd/2 at the DAC's pin, where the chain's lines arrive, so the
* chain's latency (about 0.15 ns: fdec's header) is not read as a kick. tset (0.3 ns, 1.5
* periods) leaves most of the step's own transient out of the fits (fit_rms_ps shows what
* stays). A positive kick: the edges come later.
* Moments across the period: the reference here runs at (5 + 1/16) periods of the ring at the
* pair's code (tper_a, tper_b below: the settled period, as the ring runs 60 periods and more
* after en; the first cycles run up to 0.7 % faster), so that step k lands k/16 of a period
* later in the ring's cycle than step 0: the 8 forward steps sample the period every 1/8, and
* the 8 back steps between them; carry.tcl prints the largest gap and fails above a quarter
* period (a period 0.15 % off moves a step's phase 0.008 period a step). 5 periods leave 3.5
* after tset, 3 or 4 edges for each fit.
* Settling: the first step comes 60 ring periods after en rises (review R20: the floating
* plates take tens of cycles), 11.9 ns at tt; en rises at 0.5 ns, once fdec (transparent while
* en = 0) has put c0 on the lines.
* Chain (ideal = 0, default): the logic's bits fn[7:0] are 10 ps edges right after each rising
* edge of a 20 ps reference clock (ref_clk, fdec's clock, as the detector's buffer drives it),
* into fdec (analog/fdec.sp: decoder, retiming flops), each of its 19 lines through codedrv
* (analog/codedrv.sp, sized to the line's load) to the DAC, every net with {cwire}, as in
* analog/rufel_analog.sp. ideal = 1: the 19 lines switched by ideal 1 ps edges at the same
* reference edges, no fdec or drivers: the DAC's own part of the kick.
* Band: the dco bench's preset band of the corner for 5.078 GHz, chosen from cscale, which the
* corner sets (1.0, 1.15, 0.85), so the ring runs near the loop's channel; band codes and en
* as on the DCO bench (DC levels or a 20 ps edge, through 1 kohm). Loads: the tap loads of
* bench/dco.sp.
* Start from power-up (uic), as the loop deck does: each plate then starts at 0 with its node
* and follows it, the same in every copy (with the binary DAC, from the operating point the
* floating plates were still settling at the steps: a kick of -1.98 to +0.22 ps with the
* moment, ss, 2026-12-21). Time step: a 120th of the ring's period, every step (ngspice's
* default charge tolerance leaves the truncation-error control idle, bench/dco.sp says why):
* the copies share the time points, so the integration's error in the period is common to the
* hold and step copies and leaves d. With chgtol 1e-18, as the DCO bench runs, the four rings'
* and the chain's edges each shortened the steps, and the tt run had not ended after 20
* minutes (signoff sim, 2026-12-22). Run by hand, ngspice uses 27 C; a corner run sets the
* header's parameters.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../analog/dco.sp
.include ../analog/fdec.sp
.include ../analog/codedrv.sp

* defaults for a run by hand; the corner's parameters override them
.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 sigvt=0.015 mm=0
* the corner's band (tt 47, ss 61, ff 20) and the ring's settled period there at fine 128 and
* 64: the hold copies' edges 100 to 106 after en in this bench's runs (signoff sim,
* 2026-12-22): tt 190.94 / 188.74 ps, ss 186.99 / 183.34 ps, ff 193.97 / 192.74 ps
.param band={cscale > 1.1 ? 61 : (cscale < 0.9 ? 20 : 47)}
.param tper_a={cscale > 1.1 ? 186.99p : (cscale < 0.9 ? 193.97p : 190.94p)}
.param tper_b={cscale > 1.1 ? 183.34p : (cscale < 0.9 ? 192.74p : 188.74p)}
.param ca0=128 ca1=127 cb0=64 cb1=63
.param ten=0.5n nset=60 nstep=16 tset=0.3n ideal=0
* the first reference edge with a step (60 periods after en), the reference period; the run
* ends two reference periods after the last step (nstep/2 pulses on each bit: the code is back
* at c0 after the last), so that its window holds 5 edges or more
.param tfa={ten + nset*tper_a} tra={(5 + 1/16)*tper_a}
.param tfb={ten + nset*tper_b} trb={(5 + 1/16)*tper_b}
.param tstop={max(tfa + (nstep + 1)*tra, tfb + (nstep + 1)*trb)} tmax={min(tper_a, tper_b)/120}
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
.func th(c, k) {floor(c/16) > k ? 1 : 0}

* The DCO's own inputs and loads in every copy: en (a 20 ps edge at ten through 1 kohm), the
* band code (DC through 1 kohm), the tap loads.
.subckt carry_dco vdd en f0 f1 f2 f3 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ck
Ven en_l 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
Ren en_l en 1k
Cen en 0 {cwire}
Vb0 b0_l 0 {vdd*bit(band,0)}
Vb1 b1_l 0 {vdd*bit(band,1)}
Vb2 b2_l 0 {vdd*bit(band,2)}
Vb3 b3_l 0 {vdd*bit(band,3)}
Vb4 b4_l 0 {vdd*bit(band,4)}
Vb5 b5_l 0 {vdd*bit(band,5)}
Rb0 b0_l b0 1k
Rb1 b1_l b1 1k
Rb2 b2_l b2 1k
Rb3 b3_l b3 1k
Rb4 b4_l b4 1k
Rb5 b5_l b5 1k
Xdco vdd 0 en b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ ck_div ck_pg ck dco
Xld vdd ck_div ck_pg ck carry_loads
.ends carry_dco

* Hold copy: the DAC's lines at code c (DC).
.subckt carry_hold vdd ck c=128
Vf0 f0 0 {vdd*bit(c,0)}
Vf1 f1 0 {vdd*bit(c,1)}
Vf2 f2 0 {vdd*bit(c,2)}
Vf3 f3 0 {vdd*bit(c,3)}
Vu0 u0 0 {vdd*th(c,0)}
Vu1 u1 0 {vdd*th(c,1)}
Vu2 u2 0 {vdd*th(c,2)}
Vu3 u3 0 {vdd*th(c,3)}
Vu4 u4 0 {vdd*th(c,4)}
Vu5 u5 0 {vdd*th(c,5)}
Vu6 u6 0 {vdd*th(c,6)}
Vu7 u7 0 {vdd*th(c,7)}
Vu8 u8 0 {vdd*th(c,8)}
Vu9 u9 0 {vdd*th(c,9)}
Vu10 u10 0 {vdd*th(c,10)}
Vu11 u11 0 {vdd*th(c,11)}
Vu12 u12 0 {vdd*th(c,12)}
Vu13 u13 0 {vdd*th(c,13)}
Vu14 u14 0 {vdd*th(c,14)}
Xd vdd en f0 f1 f2 f3 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ck carry_dco
.ends carry_hold

* Step copy through the chip's chain: the reference clock (first rising crossing at tf, period
* tr), the logic's bits (10 ps edges centred 10 ps after each rising crossing: c0 -> c1 at the
* even edges, back at the odd), fdec, a codedrv a line, the DAC.
.subckt carry_chain vdd ck c0=128 c1=127 tf=10n tr=1.2n
Vref ref_clk 0 pulse(0 {vdd} {tf-10p} 20p 20p {tr/2-20p} {tr})
Vn0 fn0 0 pulse({vdd*bit(c0,0)} {vdd*bit(c1,0)} {tf+5p} 10p 10p {tr-10p} {2*tr} {nstep/2})
Vn1 fn1 0 pulse({vdd*bit(c0,1)} {vdd*bit(c1,1)} {tf+5p} 10p 10p {tr-10p} {2*tr} {nstep/2})
Vn2 fn2 0 pulse({vdd*bit(c0,2)} {vdd*bit(c1,2)} {tf+5p} 10p 10p {tr-10p} {2*tr} {nstep/2})
Vn3 fn3 0 pulse({vdd*bit(c0,3)} {vdd*bit(c1,3)} {tf+5p} 10p 10p {tr-10p} {2*tr} {nstep/2})
Vn4 fn4 0 pulse({vdd*bit(c0,4)} {vdd*bit(c1,4)} {tf+5p} 10p 10p {tr-10p} {2*tr} {nstep/2})
Vn5 fn5 0 pulse({vdd*bit(c0,5)} {vdd*bit(c1,5)} {tf+5p} 10p 10p {tr-10p} {2*tr} {nstep/2})
Vn6 fn6 0 pulse({vdd*bit(c0,6)} {vdd*bit(c1,6)} {tf+5p} 10p 10p {tr-10p} {2*tr} {nstep/2})
Vn7 fn7 0 pulse({vdd*bit(c0,7)} {vdd*bit(c1,7)} {tf+5p} 10p 10p {tr-10p} {2*tr} {nstep/2})
Cref ref_clk 0 {cwire}
* fdec's en: its own 20 ps edge at ten, so that the DCO's en net is loaded as in the hold copy
Vfen fen 0 pwl(0 0 {ten} 0 {ten+20p} {vdd})
Xfd vdd 0 ref_clk fen fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 q0 q1 q2 q3 r0 r1 r2 r3 r4 r5 r6 r7 r8
+ r9 r10 r11 r12 r13 r14 fdec
Xdf0 vdd 0 q0 f0 codedrv n1=1 n2=1
Xdf1 vdd 0 q1 f1 codedrv n1=1 n2=1
Xdf2 vdd 0 q2 f2 codedrv n1=1 n2=2
Xdf3 vdd 0 q3 f3 codedrv n1=1 n2=4
Xdu0 vdd 0 r0 u0 codedrv n1=2 n2=7
Xdu1 vdd 0 r1 u1 codedrv n1=2 n2=7
Xdu2 vdd 0 r2 u2 codedrv n1=2 n2=7
Xdu3 vdd 0 r3 u3 codedrv n1=2 n2=7
Xdu4 vdd 0 r4 u4 codedrv n1=2 n2=7
Xdu5 vdd 0 r5 u5 codedrv n1=2 n2=7
Xdu6 vdd 0 r6 u6 codedrv n1=2 n2=7
Xdu7 vdd 0 r7 u7 codedrv n1=2 n2=7
Xdu8 vdd 0 r8 u8 codedrv n1=2 n2=7
Xdu9 vdd 0 r9 u9 codedrv n1=2 n2=7
Xdu10 vdd 0 r10 u10 codedrv n1=2 n2=7
Xdu11 vdd 0 r11 u11 codedrv n1=2 n2=7
Xdu12 vdd 0 r12 u12 codedrv n1=2 n2=7
Xdu13 vdd 0 r13 u13 codedrv n1=2 n2=7
Xdu14 vdd 0 r14 u14 codedrv n1=2 n2=7
Cq0 q0 0 {cwire}
Cq1 q1 0 {cwire}
Cq2 q2 0 {cwire}
Cq3 q3 0 {cwire}
Cr0 r0 0 {cwire}
Cr1 r1 0 {cwire}
Cr2 r2 0 {cwire}
Cr3 r3 0 {cwire}
Cr4 r4 0 {cwire}
Cr5 r5 0 {cwire}
Cr6 r6 0 {cwire}
Cr7 r7 0 {cwire}
Cr8 r8 0 {cwire}
Cr9 r9 0 {cwire}
Cr10 r10 0 {cwire}
Cr11 r11 0 {cwire}
Cr12 r12 0 {cwire}
Cr13 r13 0 {cwire}
Cr14 r14 0 {cwire}
Cf0 f0 0 {cwire}
Cf1 f1 0 {cwire}
Cf2 f2 0 {cwire}
Cf3 f3 0 {cwire}
Cu0 u0 0 {cwire}
Cu1 u1 0 {cwire}
Cu2 u2 0 {cwire}
Cu3 u3 0 {cwire}
Cu4 u4 0 {cwire}
Cu5 u5 0 {cwire}
Cu6 u6 0 {cwire}
Cu7 u7 0 {cwire}
Cu8 u8 0 {cwire}
Cu9 u9 0 {cwire}
Cu10 u10 0 {cwire}
Cu11 u11 0 {cwire}
Cu12 u12 0 {cwire}
Cu13 u13 0 {cwire}
Cu14 u14 0 {cwire}
Xd vdd en f0 f1 f2 f3 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ck carry_dco
.ends carry_chain

* Step copy with ideal lines: each of the 19 lines switched by 1 ps edges centred 10 ps after
* each reference edge (the logic's moment), no decoder or drivers: the DAC's own kick.
.subckt carry_ideal vdd ck c0=128 c1=127 tf=10n tr=1.2n
Vf0 f0 0 pulse({vdd*bit(c0,0)} {vdd*bit(c1,0)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vf1 f1 0 pulse({vdd*bit(c0,1)} {vdd*bit(c1,1)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vf2 f2 0 pulse({vdd*bit(c0,2)} {vdd*bit(c1,2)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vf3 f3 0 pulse({vdd*bit(c0,3)} {vdd*bit(c1,3)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu0 u0 0 pulse({vdd*th(c0,0)} {vdd*th(c1,0)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu1 u1 0 pulse({vdd*th(c0,1)} {vdd*th(c1,1)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu2 u2 0 pulse({vdd*th(c0,2)} {vdd*th(c1,2)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu3 u3 0 pulse({vdd*th(c0,3)} {vdd*th(c1,3)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu4 u4 0 pulse({vdd*th(c0,4)} {vdd*th(c1,4)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu5 u5 0 pulse({vdd*th(c0,5)} {vdd*th(c1,5)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu6 u6 0 pulse({vdd*th(c0,6)} {vdd*th(c1,6)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu7 u7 0 pulse({vdd*th(c0,7)} {vdd*th(c1,7)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu8 u8 0 pulse({vdd*th(c0,8)} {vdd*th(c1,8)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu9 u9 0 pulse({vdd*th(c0,9)} {vdd*th(c1,9)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu10 u10 0 pulse({vdd*th(c0,10)} {vdd*th(c1,10)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu11 u11 0 pulse({vdd*th(c0,11)} {vdd*th(c1,11)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu12 u12 0 pulse({vdd*th(c0,12)} {vdd*th(c1,12)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu13 u13 0 pulse({vdd*th(c0,13)} {vdd*th(c1,13)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Vu14 u14 0 pulse({vdd*th(c0,14)} {vdd*th(c1,14)} {tf+9.5p} 1p 1p {tr-1p} {2*tr} {nstep/2})
Xd vdd en f0 f1 f2 f3 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 ck carry_dco
.ends carry_ideal

* The taps' next stages, as in bench/dco.sp: a divider input (4 and 8 fins, 2 fF), the pg's
* first flop clock (2 fins, 1 fF), the output buffer's first inverter (8 fins, 4 fF).
.subckt carry_loads vdd ck_div ck_pg ck_out
Nd1p d1 ck_div vdd vdd pmos_lvt l=20n nfin=4
Nd1n d1 ck_div 0 0 nmos_lvt l=20n nfin=4
Nd2p d2 d1 vdd vdd pmos_lvt l=20n nfin=8
Nd2n d2 d1 0 0 nmos_lvt l=20n nfin=8
Cd1 d1 0 {cwire}
Cd2 d2 0 {2f*cscale}
Np1p p1 ck_pg vdd vdd pmos_lvt l=20n nfin=2
Np1n p1 ck_pg 0 0 nmos_lvt l=20n nfin=2
Cp1 p1 0 {1f*cscale}
No1p o1 ck_out vdd vdd pmos_lvt l=20n nfin=8
No1n o1 ck_out 0 0 nmos_lvt l=20n nfin=8
Co1 o1 0 {4f*cscale}
Cck1 ck_div 0 {cwire}
Cck2 ck_pg 0 {cwire}
Cck3 ck_out 0 {cwire}
.ends carry_loads

Vdd vdd 0 {vdd}
* the deck's parameters as DC values that the control section reads (@v...[dc]); no load
Vpca0 p_ca0 0 {ca0}
Vpca1 p_ca1 0 {ca1}
Vpcb0 p_cb0 0 {cb0}
Vpcb1 p_cb1 0 {cb1}
Vpfa p_fa 0 {tfa*1e9}
Vpfb p_fb 0 {tfb*1e9}
Vpra p_ra 0 {tra*1e9}
Vprb p_rb 0 {trb*1e9}
Vpts p_ts 0 {tset*1e9}
Vpns p_ns 0 {nstep}
Vpid p_id 0 {ideal}
Vpbd p_bd 0 {band}
* per pair: a hold copy (h) and a step copy (s)
Xha vdd cka carry_hold c={ca0}
Xhb vdd ckb carry_hold c={cb0}
.if (ideal == 1)
Xsa vdd csa carry_ideal c0={ca0} c1={ca1} tf={tfa} tr={tra}
Xsb vdd csb carry_ideal c0={cb0} c1={cb1} tf={tfb} tr={trb}
.else
Xsa vdd csa carry_chain c0={ca0} c1={ca1} tf={tfa} tr={tra}
Xsb vdd csb carry_chain c0={cb0} c1={cb1} tf={tfb} tr={trb}
.endif

.save v(cka) v(csa) v(ckb) v(csb) v(xsa.f0) v(xsa.u7) v(xsb.f0) v(xsb.u3)
.tran {tmax} {tstop} 0 {tmax} uic

.control
set num_threads=1
set noaskquit
run
rusage time
let vh = @vdd[dc] / 2
let nst = @vpns[dc]
let bnd = @vpbd[dc]
let idl = @vpid[dc]
echo "carry_band = $&bnd"
echo "carry_ideal = $&idl"
* ---- carry_edges.txt for scripts/carry.tcl: the pairs' codes and timing, every rising edge
* of each copy's ck_out, every crossing of the step copies' f0 and heavy line at the DAC (u7
* for pair a, u3 for pair b) and the logic's step moments; each time as whole ps and the
* fraction of a ps (echo prints 6 digits, 0.1 ps at 10 ns) ----
echo "# carry edges (bench/dco_carry.sp)" > carry_edges.txt
let x = @vpca0[dc]
echo "param a c0 $&x" >> carry_edges.txt
let x = @vpca1[dc]
echo "param a c1 $&x" >> carry_edges.txt
let x = @vpcb0[dc]
echo "param b c0 $&x" >> carry_edges.txt
let x = @vpcb1[dc]
echo "param b c1 $&x" >> carry_edges.txt
let x = @vpts[dc] * 1e-9
echo "param a tset $&x" >> carry_edges.txt
echo "param b tset $&x" >> carry_edges.txt
echo "param a steps $&nst" >> carry_edges.txt
echo "param b steps $&nst" >> carry_edges.txt
* the logic's step moments (the 50 % point of its edges)
let k = 0
while k < nst
  let x = (@vpfa[dc] + k * @vpra[dc]) * 1e3 + 10
  let xi = floor(x)
  let xf = x - xi
  echo "logic a $&k $&xi $&xf" >> carry_edges.txt
  let x = (@vpfb[dc] + k * @vprb[dc]) * 1e3 + 10
  let xi = floor(x)
  let xf = x - xi
  echo "logic b $&k $&xi $&xf" >> carry_edges.txt
  let k = k + 1
end
* rising edges of ck_out: the search of each copy ends at its first missing edge (e1 .. e4)
let k = 1
while k < 400
  let e1 = -1
  meas tran e1 when v(cka)=$&vh rise=$&k
  if e1 < 0
    break
  end
  let xi = floor(e1 * 1e12)
  let xf = e1 * 1e12 - xi
  echo "edge ha $&k $&xi $&xf" >> carry_edges.txt
  let k = k + 1
end
let k = 1
while k < 400
  let e2 = -1
  meas tran e2 when v(csa)=$&vh rise=$&k
  if e2 < 0
    break
  end
  let xi = floor(e2 * 1e12)
  let xf = e2 * 1e12 - xi
  echo "edge sa $&k $&xi $&xf" >> carry_edges.txt
  let k = k + 1
end
let k = 1
while k < 400
  let e3 = -1
  meas tran e3 when v(ckb)=$&vh rise=$&k
  if e3 < 0
    break
  end
  let xi = floor(e3 * 1e12)
  let xf = e3 * 1e12 - xi
  echo "edge hb $&k $&xi $&xf" >> carry_edges.txt
  let k = k + 1
end
let k = 1
while k < 400
  let e4 = -1
  meas tran e4 when v(csb)=$&vh rise=$&k
  if e4 < 0
    break
  end
  let xi = floor(e4 * 1e12)
  let xf = e4 * 1e12 - xi
  echo "edge sb $&k $&xi $&xf" >> carry_edges.txt
  let k = k + 1
end
* the lines' crossings at the DAC (l1 .. l4), from 1 ns: the start-up settles before
let k = 1
while k < 100
  let l1 = -1
  meas tran l1 when v(xsa.f0)=$&vh cross=$&k from=1n
  if l1 < 0
    break
  end
  let xi = floor(l1 * 1e12)
  let xf = l1 * 1e12 - xi
  echo "line a f0 $&k $&xi $&xf" >> carry_edges.txt
  let k = k + 1
end
let k = 1
while k < 100
  let l2 = -1
  meas tran l2 when v(xsa.u7)=$&vh cross=$&k from=1n
  if l2 < 0
    break
  end
  let xi = floor(l2 * 1e12)
  let xf = l2 * 1e12 - xi
  echo "line a heavy $&k $&xi $&xf" >> carry_edges.txt
  let k = k + 1
end
let k = 1
while k < 100
  let l3 = -1
  meas tran l3 when v(xsb.f0)=$&vh cross=$&k from=1n
  if l3 < 0
    break
  end
  let xi = floor(l3 * 1e12)
  let xf = l3 * 1e12 - xi
  echo "line b f0 $&k $&xi $&xf" >> carry_edges.txt
  let k = k + 1
end
let k = 1
while k < 100
  let l4 = -1
  meas tran l4 when v(xsb.u3)=$&vh cross=$&k from=1n
  if l4 < 0
    break
  end
  let xi = floor(l4 * 1e12)
  let xf = l4 * 1e12 - xi
  echo "line b heavy $&k $&xi $&xf" >> carry_edges.txt
  let k = k + 1
end
echo "carry_deck_done = 1"
.endc
.end
