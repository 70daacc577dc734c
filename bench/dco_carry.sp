* RUFEL dco carry bench: the phase kick of a fine-code step driven through the chip's code drivers
*
* Prints (one line each, "name = number"):
*   carry_128_ps        the largest kick in size (with its sign) of the carry 128 -> 127 and back,
*                       over two moments of the step half a period apart (four kicks)
*   carry_64_ps         the same for 64 -> 63 and back
*   kick_a_worst_ps, kick_b_worst_ps   the same figures for any other codes (ca0, ca1, cb0, cb1)
*   kick_S_fwd_ps, kick_S_back_ps      each kick apart, S = a1 a2 (pair a at t1, at t1 + tph),
*                       b1 b2 (pair b alike)
*   dper_a_ps, dper_b_ps   period change of the step (ps), from the slopes of the fits
*   skew_fn7_fn0_ps     fn7's arrival at the DAC's pin minus fn0's, at the carry 128 -> 127
*                       (vdd/2 crossings, the first step of pair a's first copy); skew_fn6_fn0_ps
*                       alike for 64 -> 63; delay_fn0_ps fn0's arrival after the step's moment
*   fit_rms_ps          largest rms residual of the line fits (ps)
*   per_hold_ps         the hold copy's period before the first step (pair a), ps
*   drv_energy_fj       energy drawn from the drivers' supply by pair a's first copy over its two
*                       steps, leakage taken out (the 14 code drivers of the copy on that supply)
*   drv_leak_uw         that supply before the first step (the 14 drivers' leakage and the
*                       DAC switches' gate leakage)
*   failed_points       windows short of edges (must be 0; the carry figures then print "failed")
* and a line "edge K a T D1 D2 b T D3 D4" for every edge: the hold's edge time (ns) and each step
* copy's difference from it (ps).
*
* Definition. A kick is the time by which the DCO's edges land after the edges of an ideal
* instantaneous code change at the same moment: one that steps the frequency and keeps the phase
* (what the loop's model assumes). Each pair runs as copies of the same circuit in one transient:
* the hold copy keeps code c0; a step copy steps to c1 at t1 and back to c0 at t2, a second one
* at t1 + tph and t2 + tph (tph = 98 ps, half a period at the channel: a kick depends on where in
* the ring's cycle the code moves). Let d[k] be the k-th rising edge of a step copy's ck_out minus
* that of the hold copy (the start-up drift of the ring's starve rails is common and cancels; the
* copies share the time points, so d is 0 to 1e-4 ps before the step). A line is fitted to d[k]
* over each of three windows: A before the first step, B from tset after it to the second step,
* C from tset after the second step to the end. kick fwd = B(t) - A(t) at the first step's
* moment t, kick back = C(t) - B(t) at the second's; the slopes give the period change (to read
* beside the dco bench's kdco_hz: T^2 times Hz a code, 0.035 ps a code at tt). tset (0.3 ns, 1.5
* periods) leaves most of the steps' own transient out of the fits (fit_rms_ps shows what
* stays). A positive kick: the edges come later. A step's moment is the 50 % point of the
* logic's edge (10 ps, as the co-simulation's bridge gives) at the driver's input. Two moments
* sample the kick's dependence on the ring's phase coarsely: the figure is the worst of them,
* not the worst over every phase.
* Drivers: drv = 1 (default) the fine bits through codedrv, sized to each bit's load
* (analog/codedrv.sp), as analog/rufel_analog.sp drives them; drv = 0 every bit through one
* codebuf, the drivers before review R13 (kept to compare). With
* ideal = 1 the pins are switched by ideal 1 ps edges centred on the same moments, with no
* drivers: the DAC's own part of the kick. The drivers' mean delay (about 20 ps) moves a one-code
* step's edges by about 0.01 ps, small beside the figures, so the same moments serve for both.
* Band: the dco bench's preset band of the corner for 5.078 GHz (tt 46, ss 60, ff 19), chosen
* from cscale, which the corner sets (1.0, 1.15, 0.85), so the ring runs near the loop's channel.
* selftest = 1 or 2 replaces the circuit by clocks with known kicks and checks the measurement
* (subcircuit carry_test); it prints selftest_failures.
* Loads: the tap loads of bench/dco.sp. Each code bit: a 10 ps logic edge into its driver, whose
* output net carries {cwire}, as in analog/rufel_analog.sp. Maximum step 0.7 ps (bench/dco.sp
* says why). Run by hand, ngspice uses 27 C; a corner run sets the header's parameters.

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../analog/dco.sp
.include ../analog/codebuf.sp
.include ../analog/codedrv.sp

* defaults for a run by hand; the corner's parameters override them
.param vdd=0.7 cwire=0.15f rscale=1 cscale=1 sigvt=0.015 mm=0
.param band={cscale > 1.1 ? 60 : (cscale < 0.9 ? 19 : 46)}
.param ca0=128 ca1=127 cb0=64 cb1=63
.param t1=1.0n t2=2.2n tph=98p tstop=3.5n tset=0.3n ideal=0 drv=1 selftest=0
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* One copy: the code drivers (codebuf, one a bit, as before review R13) from logic edges, the
* DCO and its tap loads. vdr: the drivers' supply, apart so that their power can be read.
.subckt carry_drv vdd vdr ck c0=128 c1=127 t1=1.5n t2=3n
* en as in bench/dco.sp (a real edge through 1 kohm): not a code bit, and a codebuf here
* stopped the operating point at ff (node mid of that codebuf, timestep too small)
Ven en_l 0 pwl(0 0 20p 0 40p {vdd})
Ren en_l en 1k
Cen en 0 {cwire}
Xcb0 vdr 0 b0_l b0 codebuf
Xcb1 vdr 0 b1_l b1 codebuf
Xcb2 vdr 0 b2_l b2 codebuf
Xcb3 vdr 0 b3_l b3 codebuf
Xcb4 vdr 0 b4_l b4 codebuf
Xcb5 vdr 0 b5_l b5 codebuf
Vb0 b0_l 0 {vdd*bit(band,0)}
Vb1 b1_l 0 {vdd*bit(band,1)}
Vb2 b2_l 0 {vdd*bit(band,2)}
Vb3 b3_l 0 {vdd*bit(band,3)}
Vb4 b4_l 0 {vdd*bit(band,4)}
Vb5 b5_l 0 {vdd*bit(band,5)}
Cb0 b0 0 {cwire}
Cb1 b1 0 {cwire}
Cb2 b2 0 {cwire}
Cb3 b3 0 {cwire}
Cb4 b4 0 {cwire}
Cb5 b5 0 {cwire}
Vf0 f0_l 0 pwl(0 {vdd*bit(c0,0)} {t1-5p} {vdd*bit(c0,0)} {t1+5p} {vdd*bit(c1,0)} {t2-5p} {vdd*bit(c1,0)} {t2+5p} {vdd*bit(c0,0)})
Vf1 f1_l 0 pwl(0 {vdd*bit(c0,1)} {t1-5p} {vdd*bit(c0,1)} {t1+5p} {vdd*bit(c1,1)} {t2-5p} {vdd*bit(c1,1)} {t2+5p} {vdd*bit(c0,1)})
Vf2 f2_l 0 pwl(0 {vdd*bit(c0,2)} {t1-5p} {vdd*bit(c0,2)} {t1+5p} {vdd*bit(c1,2)} {t2-5p} {vdd*bit(c1,2)} {t2+5p} {vdd*bit(c0,2)})
Vf3 f3_l 0 pwl(0 {vdd*bit(c0,3)} {t1-5p} {vdd*bit(c0,3)} {t1+5p} {vdd*bit(c1,3)} {t2-5p} {vdd*bit(c1,3)} {t2+5p} {vdd*bit(c0,3)})
Vf4 f4_l 0 pwl(0 {vdd*bit(c0,4)} {t1-5p} {vdd*bit(c0,4)} {t1+5p} {vdd*bit(c1,4)} {t2-5p} {vdd*bit(c1,4)} {t2+5p} {vdd*bit(c0,4)})
Vf5 f5_l 0 pwl(0 {vdd*bit(c0,5)} {t1-5p} {vdd*bit(c0,5)} {t1+5p} {vdd*bit(c1,5)} {t2-5p} {vdd*bit(c1,5)} {t2+5p} {vdd*bit(c0,5)})
Vf6 f6_l 0 pwl(0 {vdd*bit(c0,6)} {t1-5p} {vdd*bit(c0,6)} {t1+5p} {vdd*bit(c1,6)} {t2-5p} {vdd*bit(c1,6)} {t2+5p} {vdd*bit(c0,6)})
Vf7 f7_l 0 pwl(0 {vdd*bit(c0,7)} {t1-5p} {vdd*bit(c0,7)} {t1+5p} {vdd*bit(c1,7)} {t2-5p} {vdd*bit(c1,7)} {t2+5p} {vdd*bit(c0,7)})
Xcf0 vdr 0 f0_l f0 codebuf
Xcf1 vdr 0 f1_l f1 codebuf
Xcf2 vdr 0 f2_l f2 codebuf
Xcf3 vdr 0 f3_l f3 codebuf
Xcf4 vdr 0 f4_l f4 codebuf
Xcf5 vdr 0 f5_l f5 codebuf
Xcf6 vdr 0 f6_l f6 codebuf
Xcf7 vdr 0 f7_l f7 codebuf
Cf0 f0 0 {cwire}
Cf1 f1 0 {cwire}
Cf2 f2 0 {cwire}
Cf3 f3 0 {cwire}
Cf4 f4 0 {cwire}
Cf5 f5 0 {cwire}
Cf6 f6 0 {cwire}
Cf7 f7 0 {cwire}
Xdco vdd 0 en b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ck_div ck_pg ck dco
Xld vdd ck_div ck_pg ck carry_loads
.ends carry_drv

* The same copy with the fine bits driven by codedrv (analog/codedrv.sp), sized to each bit's
* load; the band bits stay on codebuf.
.subckt carry_new vdd vdr ck c0=128 c1=127 t1=1.5n t2=3n
* en as in bench/dco.sp (a real edge through 1 kohm): not a code bit, and a codebuf here
* stopped the operating point at ff (node mid of that codebuf, timestep too small)
Ven en_l 0 pwl(0 0 20p 0 40p {vdd})
Ren en_l en 1k
Cen en 0 {cwire}
Xcb0 vdr 0 b0_l b0 codebuf
Xcb1 vdr 0 b1_l b1 codebuf
Xcb2 vdr 0 b2_l b2 codebuf
Xcb3 vdr 0 b3_l b3 codebuf
Xcb4 vdr 0 b4_l b4 codebuf
Xcb5 vdr 0 b5_l b5 codebuf
Vb0 b0_l 0 {vdd*bit(band,0)}
Vb1 b1_l 0 {vdd*bit(band,1)}
Vb2 b2_l 0 {vdd*bit(band,2)}
Vb3 b3_l 0 {vdd*bit(band,3)}
Vb4 b4_l 0 {vdd*bit(band,4)}
Vb5 b5_l 0 {vdd*bit(band,5)}
Cb0 b0 0 {cwire}
Cb1 b1 0 {cwire}
Cb2 b2 0 {cwire}
Cb3 b3 0 {cwire}
Cb4 b4 0 {cwire}
Cb5 b5 0 {cwire}
Vf0 f0_l 0 pwl(0 {vdd*bit(c0,0)} {t1-5p} {vdd*bit(c0,0)} {t1+5p} {vdd*bit(c1,0)} {t2-5p} {vdd*bit(c1,0)} {t2+5p} {vdd*bit(c0,0)})
Vf1 f1_l 0 pwl(0 {vdd*bit(c0,1)} {t1-5p} {vdd*bit(c0,1)} {t1+5p} {vdd*bit(c1,1)} {t2-5p} {vdd*bit(c1,1)} {t2+5p} {vdd*bit(c0,1)})
Vf2 f2_l 0 pwl(0 {vdd*bit(c0,2)} {t1-5p} {vdd*bit(c0,2)} {t1+5p} {vdd*bit(c1,2)} {t2-5p} {vdd*bit(c1,2)} {t2+5p} {vdd*bit(c0,2)})
Vf3 f3_l 0 pwl(0 {vdd*bit(c0,3)} {t1-5p} {vdd*bit(c0,3)} {t1+5p} {vdd*bit(c1,3)} {t2-5p} {vdd*bit(c1,3)} {t2+5p} {vdd*bit(c0,3)})
Vf4 f4_l 0 pwl(0 {vdd*bit(c0,4)} {t1-5p} {vdd*bit(c0,4)} {t1+5p} {vdd*bit(c1,4)} {t2-5p} {vdd*bit(c1,4)} {t2+5p} {vdd*bit(c0,4)})
Vf5 f5_l 0 pwl(0 {vdd*bit(c0,5)} {t1-5p} {vdd*bit(c0,5)} {t1+5p} {vdd*bit(c1,5)} {t2-5p} {vdd*bit(c1,5)} {t2+5p} {vdd*bit(c0,5)})
Vf6 f6_l 0 pwl(0 {vdd*bit(c0,6)} {t1-5p} {vdd*bit(c0,6)} {t1+5p} {vdd*bit(c1,6)} {t2-5p} {vdd*bit(c1,6)} {t2+5p} {vdd*bit(c0,6)})
Vf7 f7_l 0 pwl(0 {vdd*bit(c0,7)} {t1-5p} {vdd*bit(c0,7)} {t1+5p} {vdd*bit(c1,7)} {t2-5p} {vdd*bit(c1,7)} {t2+5p} {vdd*bit(c0,7)})
Xcf0 vdr 0 f0_l f0 codedrv n1=1 n2=1
Xcf1 vdr 0 f1_l f1 codedrv n1=1 n2=1
Xcf2 vdr 0 f2_l f2 codedrv n1=1 n2=2
Xcf3 vdr 0 f3_l f3 codedrv n1=1 n2=4
Xcf4 vdr 0 f4_l f4 codedrv n1=2 n2=7
Xcf5 vdr 0 f5_l f5 codedrv n1=3 n2=13
Xcf6 vdr 0 f6_l f6 codedrv n1=6 n2=25
Xcf7 vdr 0 f7_l f7 codedrv n1=12 n2=49
Cf0 f0 0 {cwire}
Cf1 f1 0 {cwire}
Cf2 f2 0 {cwire}
Cf3 f3 0 {cwire}
Cf4 f4 0 {cwire}
Cf5 f5 0 {cwire}
Cf6 f6 0 {cwire}
Cf7 f7 0 {cwire}
Xdco vdd 0 en b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ck_div ck_pg ck dco
Xld vdd ck_div ck_pg ck carry_loads
.ends carry_new

* The same copy with the pins switched by ideal 1 ps edges (no drivers): the DAC's own kick.
.subckt carry_ideal vdd vdr ck c0=128 c1=127 t1=1.5n t2=3n
Ven en_l 0 pwl(0 0 20p 0 40p {vdd})
Ren en_l en 1k
Cen en 0 {cwire}
Vb0 b0 0 {vdd*bit(band,0)}
Vb1 b1 0 {vdd*bit(band,1)}
Vb2 b2 0 {vdd*bit(band,2)}
Vb3 b3 0 {vdd*bit(band,3)}
Vb4 b4 0 {vdd*bit(band,4)}
Vb5 b5 0 {vdd*bit(band,5)}
Vf0 f0 0 pwl(0 {vdd*bit(c0,0)} {t1-0.5p} {vdd*bit(c0,0)} {t1+0.5p} {vdd*bit(c1,0)} {t2-0.5p} {vdd*bit(c1,0)} {t2+0.5p} {vdd*bit(c0,0)})
Vf1 f1 0 pwl(0 {vdd*bit(c0,1)} {t1-0.5p} {vdd*bit(c0,1)} {t1+0.5p} {vdd*bit(c1,1)} {t2-0.5p} {vdd*bit(c1,1)} {t2+0.5p} {vdd*bit(c0,1)})
Vf2 f2 0 pwl(0 {vdd*bit(c0,2)} {t1-0.5p} {vdd*bit(c0,2)} {t1+0.5p} {vdd*bit(c1,2)} {t2-0.5p} {vdd*bit(c1,2)} {t2+0.5p} {vdd*bit(c0,2)})
Vf3 f3 0 pwl(0 {vdd*bit(c0,3)} {t1-0.5p} {vdd*bit(c0,3)} {t1+0.5p} {vdd*bit(c1,3)} {t2-0.5p} {vdd*bit(c1,3)} {t2+0.5p} {vdd*bit(c0,3)})
Vf4 f4 0 pwl(0 {vdd*bit(c0,4)} {t1-0.5p} {vdd*bit(c0,4)} {t1+0.5p} {vdd*bit(c1,4)} {t2-0.5p} {vdd*bit(c1,4)} {t2+0.5p} {vdd*bit(c0,4)})
Vf5 f5 0 pwl(0 {vdd*bit(c0,5)} {t1-0.5p} {vdd*bit(c0,5)} {t1+0.5p} {vdd*bit(c1,5)} {t2-0.5p} {vdd*bit(c1,5)} {t2+0.5p} {vdd*bit(c0,5)})
Vf6 f6 0 pwl(0 {vdd*bit(c0,6)} {t1-0.5p} {vdd*bit(c0,6)} {t1+0.5p} {vdd*bit(c1,6)} {t2-0.5p} {vdd*bit(c1,6)} {t2+0.5p} {vdd*bit(c0,6)})
Vf7 f7 0 pwl(0 {vdd*bit(c0,7)} {t1-0.5p} {vdd*bit(c0,7)} {t1+0.5p} {vdd*bit(c1,7)} {t2-0.5p} {vdd*bit(c1,7)} {t2+0.5p} {vdd*bit(c0,7)})
Xdco vdd 0 en b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 ck_div ck_pg ck dco
Xld vdd ck_div ck_pg ck carry_loads
Rdr vdr 0 1meg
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

* Self-test (selftest = 1): each copy is a behavioural clock with a known kick, period change
* and bit skew, and the control section checks what it measures against them. The clock runs at
* 5.1 GHz, a code step moves it by -1 MHz a code, and a kick kf (kb) delays its edges at t1
* (t2). Fine pins f0, f6, f7: edges at t1 + 20, 15 and 50 ps. selftest = 2: the same, but one
* copy's clock stops at its second step (tstp), which must print "failed".
.subckt carry_test vdd vdr ck c0=128 c1=127 t1=1n t2=2n kf=0 kb=0 tstp=1
.param fc=5.1e9 df={-(c1-c0)*1e6}
Bck ck 0 V = (time > tstp ? 0 : 1) * {vdd}/2 * (1 + sin(2*pi*(fc*time
+ + (time > t1 ? df*(time - t1) - kf*fc : 0)
+ + (time > t2 ? -df*(time - t2) - kb*fc : 0))))
Vf0 f0 0 pwl(0 0 {t1+19.5p} 0 {t1+20.5p} {vdd})
Vf6 f6 0 pwl(0 0 {t1+14.5p} 0 {t1+15.5p} {vdd})
Vf7 f7 0 pwl(0 0 {t1+49.5p} 0 {t1+50.5p} {vdd})
Rdr vdr 0 1meg
.ends carry_test

Vdd vdd 0 {vdd}
* the drivers' supplies: the first step copy of pair a apart (vdra), for the drivers' power
Vdra vdra 0 {vdd}
Vdro vdro 0 {vdd}
* the deck's parameters as DC values that the control section reads (@v...[dc]); no load
Vpca0 p_ca0 0 {ca0}
Vpca1 p_ca1 0 {ca1}
Vpcb0 p_cb0 0 {cb0}
Vpcb1 p_cb1 0 {cb1}
Vpt1 p_t1 0 {t1*1e9}
Vpt2 p_t2 0 {t2*1e9}
Vptp p_tp 0 {tph*1e9}
Vpts p_ts 0 {tset*1e9}
Vpid p_id 0 {ideal}
Vpdr p_dr 0 {drv}
Vpst p_st 0 {selftest}
Vpbd p_bd 0 {band}
* per pair: a hold copy (h) and two step copies, the second stepped tph later (half a period
* at the channel), since a kick depends on where in the ring's cycle the code moves
.if (selftest >= 1)
Xha vdd vdro cka carry_test c0={ca0} c1={ca0} t1={t1} t2={t2} kf=0 kb=0
Xsa1 vdd vdra csa1 carry_test c0={ca0} c1={ca1} t1={t1} t2={t2} kf=0.8p kb=-0.3p
Xsa2 vdd vdro csa2 carry_test c0={ca0} c1={ca1} t1={t1+tph} t2={t2+tph} kf=-1.2p kb=0.2p
Xhb vdd vdro ckb carry_test c0={cb0} c1={cb0} t1={t1} t2={t2} kf=0 kb=0
Xsb1 vdd vdro csb1 carry_test c0={cb0} c1={cb1} t1={t1} t2={t2} kf=0.25p kb=-0.4p
Xsb2 vdd vdro csb2 carry_test c0={cb0} c1={cb1} t1={t1+tph} t2={t2+tph} kf=0.1p kb=0.05p
+ tstp={selftest == 2 ? t2 : 1}
.elseif (ideal == 1)
Xha vdd vdro cka carry_ideal c0={ca0} c1={ca0} t1={t1} t2={t2}
Xsa1 vdd vdra csa1 carry_ideal c0={ca0} c1={ca1} t1={t1} t2={t2}
Xsa2 vdd vdro csa2 carry_ideal c0={ca0} c1={ca1} t1={t1+tph} t2={t2+tph}
Xhb vdd vdro ckb carry_ideal c0={cb0} c1={cb0} t1={t1} t2={t2}
Xsb1 vdd vdro csb1 carry_ideal c0={cb0} c1={cb1} t1={t1} t2={t2}
Xsb2 vdd vdro csb2 carry_ideal c0={cb0} c1={cb1} t1={t1+tph} t2={t2+tph}
.elseif (drv == 1)
Xha vdd vdro cka carry_new c0={ca0} c1={ca0} t1={t1} t2={t2}
Xsa1 vdd vdra csa1 carry_new c0={ca0} c1={ca1} t1={t1} t2={t2}
Xsa2 vdd vdro csa2 carry_new c0={ca0} c1={ca1} t1={t1+tph} t2={t2+tph}
Xhb vdd vdro ckb carry_new c0={cb0} c1={cb0} t1={t1} t2={t2}
Xsb1 vdd vdro csb1 carry_new c0={cb0} c1={cb1} t1={t1} t2={t2}
Xsb2 vdd vdro csb2 carry_new c0={cb0} c1={cb1} t1={t1+tph} t2={t2+tph}
.else
Xha vdd vdro cka carry_drv c0={ca0} c1={ca0} t1={t1} t2={t2}
Xsa1 vdd vdra csa1 carry_drv c0={ca0} c1={ca1} t1={t1} t2={t2}
Xsa2 vdd vdro csa2 carry_drv c0={ca0} c1={ca1} t1={t1+tph} t2={t2+tph}
Xhb vdd vdro ckb carry_drv c0={cb0} c1={cb0} t1={t1} t2={t2}
Xsb1 vdd vdro csb1 carry_drv c0={cb0} c1={cb1} t1={t1} t2={t2}
Xsb2 vdd vdro csb2 carry_drv c0={cb0} c1={cb1} t1={t1+tph} t2={t2+tph}
.endif

.save v(cka) v(csa1) v(csa2) v(ckb) v(csb1) v(csb2) i(vdra) v(xsa1.f0) v(xsa1.f7) v(xsb1.f0)
+ v(xsb1.f6)
* Start from power-up (uic), as the loop deck does: at ff the operating point with today's
* codebufs failed ("timestep too small" at node en of a hold copy); and from the operating point
* (ring stopped) the off units' floating plates start from the stopped ring's levels and are
* still settling at the steps: the 128 -> 127 kick then swung from -1.98 to +0.22 ps with the
* moment (ss, ideal edges, 2026-12-21), against a spread of 0.12 ps over four moments from
* power-up (ss, codedrv), where each plate starts at 0 with its node and follows it. From
* power-up, steps at 4 ns in place of 1 ns moved every kick by 0.11 ps at most (ss, codedrv);
* from the operating point they still spread from -0.54 to -1.18 ps there (not run longer).
* The start-up is the same in every copy, so it cancels in d.
.tran 0.7p {tstop} 0 0.7p uic

.control
set num_threads=1
set noaskquit
run
rusage time
let vh = @vdd[dc] / 2
let ca0 = @vpca0[dc]
let ca1 = @vpca1[dc]
let cb0 = @vpcb0[dc]
let cb1 = @vpcb1[dc]
let t1 = @vpt1[dc] * 1e-9
let t2 = @vpt2[dc] * 1e-9
let tph = @vptp[dc] * 1e-9
let tset = @vpts[dc] * 1e-9
let idl = @vpid[dc]
let dr = @vpdr[dc]
let stest = @vpst[dc]
let bnd = @vpbd[dc]
let tend = time[length(time) - 1]
echo "carry_band = $&bnd"
echo "carry_ideal = $&idl"
echo "carry_drv = $&dr"
* ---- rising edges of ck_out in each copy, up to 40; -1 where not found. The hold copy of pair
* a ends the count: every copy runs at nearly the same period ----
let nmax = 40
let nfound = 0
let tcka = vector(40) * 0 - 1
let tcsa1 = vector(40) * 0 - 1
let tcsa2 = vector(40) * 0 - 1
let tckb = vector(40) * 0 - 1
let tcsb1 = vector(40) * 0 - 1
let tcsb2 = vector(40) * 0 - 1
let k = 0
while k < nmax
  let kk = k + 1
  let e1 = -1
  meas tran e1 when v(cka)=$&vh rise=$&kk
  if e1 < 0
    break
  end
  let tcka[k] = e1
  let e2 = -1
  meas tran e2 when v(csa1)=$&vh rise=$&kk
  let tcsa1[k] = e2
  let e3 = -1
  meas tran e3 when v(csa2)=$&vh rise=$&kk
  let tcsa2[k] = e3
  let e4 = -1
  meas tran e4 when v(ckb)=$&vh rise=$&kk
  let tckb[k] = e4
  let e5 = -1
  meas tran e5 when v(csb1)=$&vh rise=$&kk
  let tcsb1[k] = e5
  let e6 = -1
  meas tran e6 when v(csb2)=$&vh rise=$&kk
  let tcsb2[k] = e6
  let nfound = kk
  let k = k + 1
end
* ---- line fits of d = t(step) - t(hold) over the windows A (before the first step), B (from
* tset after it to the second) and C (from tset after the second to the end) of each step copy
* q (0 a1, 1 a2, 2 b1, 3 b2); x in ns, d in ps. res: 0 kick fwd, 1 kick back, 2 slope of B
* against A (ps a ns), 3 worst rms residual (ps), 4 short (a window with fewer than 3 edges, or
* an edge lost in one copy) ----
let bad = 0
let frms = 0
let lo = vector(3)
let hi = vector(3)
let q = 0
while q < 4
  if q = 0
    let th = tcka
    let ts = tcsa1
    let tsh = 0
  end
  if q = 1
    let th = tcka
    let ts = tcsa2
    let tsh = tph
  end
  if q = 2
    let th = tckb
    let ts = tcsb1
    let tsh = 0
  end
  if q = 3
    let th = tckb
    let ts = tcsb2
    let tsh = tph
  end
  let lo[0] = 0.35e-9
  let hi[0] = t1 - 0.02e-9
  let lo[1] = t1 + tsh + tset
  let hi[1] = t2 + tsh - 0.02e-9
  let lo[2] = t2 + tsh + tset
  let hi[2] = tend
  let res = vector(5) * 0
  let c0l = vector(3) * 0
  let c1l = vector(3) * 0
  let w = 0
  while w < 3
    let n = 0
    let sx = 0
    let sy = 0
    let sxx = 0
    let sxy = 0
    let syy = 0
    let k = 0
    while k < nfound
      if th[k] > lo[w] & th[k] < hi[w]
        if ts[k] > 0
          let x = th[k] * 1e9
          let y = (ts[k] - th[k]) * 1e12
          let n = n + 1
          let sx = sx + x
          let sy = sy + y
          let sxx = sxx + x * x
          let sxy = sxy + x * y
          let syy = syy + y * y
        else
          let res[4] = res[4] + 1
        end
      end
      let k = k + 1
    end
    if n < 3
      let res[4] = res[4] + 1
    else
      let den = n * sxx - sx * sx
      let c1l[w] = (n * sxy - sx * sy) / den
      let c0l[w] = (sy - c1l[w] * sx) / n
      let rss = syy - c0l[w] * sy - c1l[w] * sxy
      let rms = sqrt(abs(rss) / n)
      if rms > res[3]
        let res[3] = rms
      end
    end
    let w = w + 1
  end
  let x1 = (t1 + tsh) * 1e9
  let x2 = (t2 + tsh) * 1e9
  let res[0] = (c0l[1] + c1l[1] * x1) - (c0l[0] + c1l[0] * x1)
  let res[1] = (c0l[2] + c1l[2] * x2) - (c0l[1] + c1l[1] * x2)
  let res[2] = c1l[1] - c1l[0]
  if q = 0
    let resa1 = res
  end
  if q = 1
    let resa2 = res
  end
  if q = 2
    let resb1 = res
  end
  if q = 3
    let resb2 = res
  end
  let bad = bad + res[4]
  if res[3] > frms
    let frms = res[3]
  end
  let q = q + 1
end
* the hold copy's period just before the first step (pair a)
let per_hold = 0
let k = 0
while k < nfound - 1
  if tcka[k] < t1 & tcka[k + 1] > 0
    let per_hold = (tcka[k + 1] - tcka[k]) * 1e12
  end
  let k = k + 1
end
* the period change of a step: the slope of d (ps a ns) times the period (ns), mean of the copies
let dper_a = (resa1[2] + resa2[2]) / 2 * per_hold * 1e-3
let dper_b = (resb1[2] + resb2[2]) / 2 * per_hold * 1e-3
* ---- the drivers' supply of pair a's first step copy: leakage before the first step, energy
* of its two steps (0.5 ns from 50 ps before each, the leakage taken out) ----
let ta0 = 0.5e-9
let ta1 = t1 - 0.05e-9
meas tran ileak avg i(vdra) from=$&ta0 to=$&ta1
let tw1a = t1 - 0.05e-9
let tw1b = t1 + 0.45e-9
let tw2a = t2 - 0.05e-9
let tw2b = t2 + 0.45e-9
meas tran q1 integ i(vdra) from=$&tw1a to=$&tw1b
meas tran q2 integ i(vdra) from=$&tw2a to=$&tw2b
let drv_energy = -(q1 + q2 - ileak * 1e-9) * @vdra[dc] * 1e15
let drv_leak = -ileak * @vdra[dc] * 1e6
* ---- the bits' arrival at the DAC's pins at the first step of each pair's first copy: the
* heavy bit (fn7 in pair a, fn6 in pair b) minus fn0, at vdd/2 (the default codes move both) ----
let skew_a = -1
let skew_b = -1
let tw0 = t1 - 0.05e-9
let sk1 = -1
let sk2 = -1
let sk3 = -1
let sk4 = -1
meas tran sk1 when v(xsa1.f7)=$&vh cross=1 from=$&tw0
meas tran sk2 when v(xsa1.f0)=$&vh cross=1 from=$&tw0
meas tran sk3 when v(xsb1.f6)=$&vh cross=1 from=$&tw0
meas tran sk4 when v(xsb1.f0)=$&vh cross=1 from=$&tw0
if sk1 > 0 & sk2 > 0
  let skew_a = (sk1 - sk2) * 1e12
end
if sk3 > 0 & sk4 > 0
  let skew_b = (sk3 - sk4) * 1e12
end
let arr_a = (sk2 - t1) * 1e12
* ---- print: a carry figure is the largest kick in size (with its sign) of its pair's four
* (two moments, forth and back) ----
let worst_a = resa1[0]
if abs(resa1[1]) > abs(worst_a)
  let worst_a = resa1[1]
end
if abs(resa2[0]) > abs(worst_a)
  let worst_a = resa2[0]
end
if abs(resa2[1]) > abs(worst_a)
  let worst_a = resa2[1]
end
let worst_b = resb1[0]
if abs(resb1[1]) > abs(worst_b)
  let worst_b = resb1[1]
end
if abs(resb2[0]) > abs(worst_b)
  let worst_b = resb2[0]
end
if abs(resb2[1]) > abs(worst_b)
  let worst_b = resb2[1]
end
echo "failed_points = $&bad"
if bad > 0
  echo "carry_128_ps = failed"
  echo "carry_64_ps = failed"
else
  if ca0 = 128 & ca1 = 127
    echo "carry_128_ps = $&worst_a"
    echo "skew_fn7_fn0_ps = $&skew_a"
  end
  if cb0 = 64 & cb1 = 63
    echo "carry_64_ps = $&worst_b"
    echo "skew_fn6_fn0_ps = $&skew_b"
  end
  echo "delay_fn0_ps = $&arr_a"
  echo "pair_a_from = $&ca0"
  echo "pair_a_to = $&ca1"
  echo "pair_b_from = $&cb0"
  echo "pair_b_to = $&cb1"
  echo "kick_a_worst_ps = $&worst_a"
  echo "kick_b_worst_ps = $&worst_b"
  let r0 = resa1[0]
  let r1 = resa1[1]
  echo "kick_a1_fwd_ps = $&r0"
  echo "kick_a1_back_ps = $&r1"
  let r0 = resa2[0]
  let r1 = resa2[1]
  echo "kick_a2_fwd_ps = $&r0"
  echo "kick_a2_back_ps = $&r1"
  let r0 = resb1[0]
  let r1 = resb1[1]
  echo "kick_b1_fwd_ps = $&r0"
  echo "kick_b1_back_ps = $&r1"
  let r0 = resb2[0]
  let r1 = resb2[1]
  echo "kick_b2_fwd_ps = $&r0"
  echo "kick_b2_back_ps = $&r1"
  echo "dper_a_ps = $&dper_a"
  echo "dper_b_ps = $&dper_b"
  echo "fit_rms_ps = $&frms"
  echo "per_hold_ps = $&per_hold"
  echo "drv_energy_fj = $&drv_energy"
  echo "drv_leak_uw = $&drv_leak"
end
* ---- self-test: the known kicks, period changes (ps, +1 code at 5.1 GHz and -1 MHz a code:
* T^2 * 1 MHz = 0.0384 ps; pair a steps -1 code, so -0.0384) and skews; each miss counts ----
if stest = 1
  let nfail = 0
  let want = vector(11) * 0
  let got = vector(11) * 0
  let want[0] = -1.2
  let got[0] = worst_a
  let want[1] = -0.4
  let got[1] = worst_b
  let want[2] = 0.8
  let got[2] = resa1[0]
  let want[3] = -0.3
  let got[3] = resa1[1]
  let want[4] = 0.2
  let got[4] = resa2[1]
  let want[5] = 0.25
  let got[5] = resb1[0]
  let want[6] = 0.05
  let got[6] = resb2[1]
  let want[7] = -0.0384
  let got[7] = dper_a
  let want[8] = -0.0384
  let got[8] = dper_b
  let want[9] = 30
  let got[9] = skew_a
  let want[10] = -5
  let got[10] = skew_b
  let tol = vector(11) * 0 + 0.02
  let tol[7] = 0.002
  let tol[8] = 0.002
  let tol[9] = 0.5
  let tol[10] = 0.5
  let k = 0
  while k < 11
    if abs(got[k] - want[k]) > tol[k]
      let nfail = nfail + 1
      let gk = got[k]
      let wk = want[k]
      echo "selftest miss $&k: got $&gk want $&wk"
    end
    let k = k + 1
  end
  if bad > 0
    let nfail = nfail + 1
  end
  echo "selftest_failures = $&nfail"
end
if stest = 2
  let nfail = 0
  if bad = 0
    let nfail = 1
    echo "selftest miss: a stopped clock was not caught"
  end
  echo "selftest_failures = $&nfail"
end
* every edge difference (ps) against the hold's edge time (ns), for a plot or a look by hand
let k = 0
while k < nfound
  let ta = tcka[k] * 1e9
  let d1 = (tcsa1[k] - tcka[k]) * 1e12
  let d2 = (tcsa2[k] - tcka[k]) * 1e12
  let tb = tckb[k] * 1e9
  let d3 = (tcsb1[k] - tckb[k]) * 1e12
  let d4 = (tcsb2[k] - tckb[k]) * 1e12
  echo "edge $&k a $&ta $&d1 $&d2 b $&tb $&d3 $&d4"
  let k = k + 1
end
.endc
.end
