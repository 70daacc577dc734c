* fdec: the DCO fine code's decoder, retimed beside the code drivers. The logic's fine code
* fn[7:0] becomes the fine DAC's 19 lines (analog/dco.sp): f[3:0] = fn[3:0] (binary cells of
* 1, 2, 4 and 8 units) and u[14:0], a thermometer of fn[7:4] (u_k = 1 when fn[7:4] > k, unary
* cells of 16 units each). All 19 lines leave one rank of static flops clocked together, so
* they reach the drivers (analog/codedrv.sp) at once, and no decoder glitch reaches the DAC.
* Ports: vdd vss ref_clk en fn0..fn7 f0..f3 u0..u14.
*
* Retiming clock and latency. The logic moves fn right after clk_ref's rising edge (clk_ref is
* ref_clk, the detector's reference buffer); the flops sample on ck, ref_clk through eight
* stages: 123 / 190 / 81 ps after ref_clk crosses half the supply at tt / ss / ff, where
* the decoded lines have settled 51 / 73 / 38 ps after it (fn's 10 ps edges 10 ps after the
* clock, as the co-simulation's bridges give them): 72 / 117 / 43 ps of set-up, and 3.9 ns
* before the next move. The logic's fn must reach these pins within that margin (a synthesised
* logic block's output delay is to be constrained to it). The lines reach the DAC (through
* codedrv) 156 / 238 / 105 ps after ref_clk, against about 20 ps through codedrv alone before:
* the fine path's latency grows by about 0.14 / 0.22 / 0.09 ns, 3.5 / 5.5 / 2.2 % of the
* 4 ns reference period. Its effect on the loop: a move of n fine codes lands that much
* later, an error of n x (Hz a code / f) x 0.14 ns in the DCO's phase at the move, 0.025 ps a
* code at tt (0.90 MHz a code at band 46, 5.08 GHz: the model bench's fit at tt, 2026-12-22),
* not growing with time: in TRACK, where the dithered code moves by a code at a time, 0.03 to
* 0.04 ps against the detector's 0.7 to 1.2 ps of jitter; in ACQUIRE, 2 to 6 % of each
* decision's phase step.
* The models keep their latency (the logic's two cycles, the model bench's DCO on the logic's
* pins) and leave out this 3.5 %; the loop bench reads the DCO 0.3 ns after each reference
* edge, after the lines have moved at every corner. (Quick benches of fdec and codedrv with
* the DAC's switch gates as loads, outside signoff, 2026-12-22.)
* The flops hold their state while the reference is stopped (ref_clk low): so that the DAC
* takes the preset code while the DCO is off (the loop bench's lead-in runs with the reference
* off), en = 0 makes the second latch transparent as well, and the lines follow fn through
* the decoder; en rising (the ring starts) hands the lines to the clock, holding the code of
* that moment.
*
* Decoder: one inverting gate a line on the complements of fn[7:4] (fb7..fb4, one 4-fin
* inverter each), its output du_k = u_k, into a flop that passes it (q = d); binary lines:
* fn[k] through two 1-fin inverters into their flops. Every line leaves the same flop after the
* same clock.
* Devices rvt, 20 nm, as codebuf and codedrv: 250 MHz needs no speed; rvt leaks less than lvt
* at 125 C (the flops are static, so leakage costs power only). Every transistor carries
* delvtrand; every internal net carries {cwire}.

* Static master-slave flop, q = d. Master transparent while ck = 0 (samples on ck's rise),
* slave transparent while cs = 1 (cs = ck while en = 1; 1 while en = 0). Transmission gates of
* one fin each (a fin's 6 kohm into about 0.5 fF: 3 ps); the master's inverter 2 fins; the
* slave's inverter, 2 fins, is the output: it drives a codedrv's first stage (up to 3 fins N
* and P) and the wire, and its own 1-fin feedback inverter (the feedback inverters hold a
* node of 2 fins and a wire).
.subckt fdec_ff vdd vss ck ckb cs csb d q
* master: d -> m while ck = 0; held by mf while ck = 1
Nm1n d ckb m vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nm1p d ck m vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nm2n mb m vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nm2p mb m vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nm3n mf mb vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nm3p mf mb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nm4n mf ck m vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nm4p mf ckb m vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
* slave: mb -> s while cs = 1; held by sf while cs = 0; q = not s = d
Ns1n mb cs s vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ns1p mb csb s vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ns2n q s vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Ns2p q s vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Ns3n sf q vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ns3p sf q vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ns4n sf csb s vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Ns4p sf cs s vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cw1 m vss {cwire}
Cw2 mb vss {cwire}
Cw3 mf vss {cwire}
Cw4 s vss {cwire}
Cw5 sf vss {cwire}
* the flop's branch of each clock net
Cw6 ck vss {cwire}
Cw7 ckb vss {cwire}
Cw8 cs vss {cwire}
Cw9 csb vss {cwire}
.ends fdec_ff

* Inverter, n fins N and P.
.subckt fdec_inv vdd vss a y nf=1
Nn y a vss vss nmos_rvt l=20n nfin={nf} delvtrand={mm*agauss(0,sigvt,1)}
Np y a vdd vdd pmos_rvt l=20n nfin={nf} delvtrand={mm*agauss(0,sigvt,1)}
.ends fdec_inv

.subckt fdec vdd vss ref_clk en fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 f0 f1 f2 f3 u0 u1 u2 u3 u4 u5
+ u6 u7 u8 u9 u10 u11 u12 u13 u14
* ---- retiming clock: ref_clk through eight stages (see the header for its delay) ----
* first stage 1 fin, the whole load on ref_clk (0.1 fF beside the logic's clock root); four
* 1-fin 40 nm stages set the delay; the drivers of 8 and 16 fins each carry 19 flops' two fins
* and wire branch (38 fins and 19 branches a net, about 7.7 fF at tt: fan-out about 9)
Xc1 vdd vss ref_clk c1 fdec_inv nf=1
Nc2n c2 c1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nc2p c2 c1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nc3n c3 c2 vss vss nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nc3p c3 c2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nc4n c4 c3 vss vss nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nc4p c4 c3 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nc5n c5 c4 vss vss nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nc5p c5 c4 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Xc6 vdd vss c5 c6 fdec_inv nf=4
* ckb: seven inversions from ref_clk, ck one stage after it (the master latches: the data has
* settled long before either, so their stage apart does no harm)
Xc7 vdd vss c6 ckb fdec_inv nf=8
Xc8 vdd vss ckb ck fdec_inv nf=8
* the slave latches' pair: the slave passes a 1 through its PMOS (csb) and a 0 through its
* NMOS (cs), so cs and csb must move together, or every rising line leaves at another time than
* the falling ones (csb = not cs, one stage after it, held the rising lines 12 ps back at tt;
* cs from the loaded ckb put them 3 ps ahead). Both come from c6 through two light stages:
* cs = NAND(ckb2, en), ckb2 a 2-fin inverter of c6: ck while en = 1, 1 while en = 0 (the slave
* latches transparent); csb = NOR(t7, enb), t7 being c6 through an always-on transmission gate
* (a stage's delay without an inversion). The lines' skew at the DAC, u7 less f0 on
* 128 -> 127 and back: +0.4 / +1.8 ps at tt, -1.1 / -0.8 at ss, +1.5 / +3.0 at ff (quick bench).
Ncsn1 cs ckb2 xcs vss nmos_rvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}
Ncsn2 xcs en vss vss nmos_rvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}
Ncsp1 cs ckb2 vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Ncsp2 cs en vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Xc7b vdd vss c6 ckb2 fdec_inv nf=2
Ntgn c6 vdd t7 vss nmos_rvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}
Ntgp c6 vss t7 vdd pmos_rvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}
Xenb vdd vss en enb fdec_inv nf=1
Ncbp1 xcb t7 vdd vdd pmos_rvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}
Ncbp2 csb enb xcb vdd pmos_rvt l=20n nfin=16 delvtrand={mm*agauss(0,sigvt,1)}
Ncbn1 csb t7 vss vss nmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Ncbn2 csb enb vss vss nmos_rvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Cwc1 c1 vss {cwire}
Cwc2 c2 vss {cwire}
Cwc3 c3 vss {cwire}
Cwc4 c4 vss {cwire}
Cwc5 c5 vss {cwire}
Cwc6 c6 vss {cwire}
Cwxcs xcs vss {cwire}
Cwxcb xcb vss {cwire}
Cwt7 t7 vss {cwire}
Cwckb2 ckb2 vss {cwire}
Cwenb enb vss {cwire}
* ---- inputs: the binary bits through two 1-fin inverters (fn[3:0] -> dfn[3:0], the logic's
* load as on codebuf); fn[7:4] through one 4-fin inverter to their complements fb7..fb4,
* which drive the decoder's 8 to 15 gates each (about 25 fins and a wire: fan-out 4) ----
Xi0 vdd vss fn0 fb0 fdec_inv nf=1
Xi1 vdd vss fn1 fb1 fdec_inv nf=1
Xi2 vdd vss fn2 fb2 fdec_inv nf=1
Xi3 vdd vss fn3 fb3 fdec_inv nf=1
Xj0 vdd vss fb0 dfn0 fdec_inv nf=1
Xj1 vdd vss fb1 dfn1 fdec_inv nf=1
Xj2 vdd vss fb2 dfn2 fdec_inv nf=1
Xj3 vdd vss fb3 dfn3 fdec_inv nf=1
Xi4 vdd vss fn4 fb4 fdec_inv nf=4
Xi5 vdd vss fn5 fb5 fdec_inv nf=4
Xi6 vdd vss fn6 fb6 fdec_inv nf=4
Xi7 vdd vss fn7 fb7 fdec_inv nf=4
Cwfb0 fb0 vss {cwire}
Cwfb1 fb1 vss {cwire}
Cwfb2 fb2 vss {cwire}
Cwfb3 fb3 vss {cwire}
Cwdfn0 dfn0 vss {cwire}
Cwdfn1 dfn1 vss {cwire}
Cwdfn2 dfn2 vss {cwire}
Cwdfn3 dfn3 vss {cwire}
* the complements run along the decoder's 15 gates: two wire loads each
Cwfb4 fb4 vss {2*cwire}
Cwfb5 fb5 vss {2*cwire}
Cwfb6 fb6 vss {2*cwire}
Cwfb7 fb7 vss {2*cwire}
* ---- thermometer decoder: du_k = u_k = (fn[7:4] > k), one inverting gate a line on the
* complements A..D = fb7..fb4 (u_k is a positive function of fn[7:4], so a negative one of
* its complements: one gate, no inverter). Devices in a series stack get 2 fins, the others
* 1 fin: every line settles well before the clock (the figures in the header). ----
* du0 = a | b | c | d = not (A B C D)
Nd0p1 du0 fb7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd0p2 du0 fb6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd0p3 du0 fb5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd0p4 du0 fb4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd0n1 x0a fb7 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd0n2 x0b fb6 x0a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd0n3 x0c fb5 x0b vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd0n4 du0 fb4 x0c vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* du1 = a | b | c = not (A B C)
Nd1p1 du1 fb7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd1p2 du1 fb6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd1p3 du1 fb5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd1n1 x1a fb7 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd1n2 x1b fb6 x1a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd1n3 du1 fb5 x1b vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* du2 = a | b | c d = not (A B (C | D))
Nd2p1 du2 fb7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd2p2 du2 fb6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd2p3 du2 fb5 x2n vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd2p4 x2n fb4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd2n1 x2a fb7 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd2n2 x2b fb6 x2a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd2n3 du2 fb5 x2b vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd2n4 du2 fb4 x2b vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* du3 = a | b = not (A B)
Nd3p1 du3 fb7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd3p2 du3 fb6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd3n1 x3a fb7 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd3n2 du3 fb6 x3a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* du4 = a | b (c | d) = not (A (B | C D))
Nd4p1 du4 fb7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd4p2 du4 fb6 x4n vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd4p3 x4n fb5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd4p4 x4n fb4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd4n1 x4a fb7 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd4n2 du4 fb6 x4a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd4n3 x4b fb5 x4a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd4n4 du4 fb4 x4b vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* du5 = a | b c = not (A (B | C))
Nd5p1 du5 fb7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd5p2 du5 fb6 x5n vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd5p3 x5n fb5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd5n1 x5a fb7 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd5n2 du5 fb6 x5a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd5n3 du5 fb5 x5a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* du6 = a | b c d = not (A (B | C | D))
Nd6p1 du6 fb7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd6p2 du6 fb6 x6n vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd6p3 x6n fb5 x6m vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd6p4 x6m fb4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd6n1 x6a fb7 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd6n2 du6 fb6 x6a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd6n3 du6 fb5 x6a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd6n4 du6 fb4 x6a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* du7 = a = not A
Nd7p1 du7 fb7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd7n1 du7 fb7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
* du8 = a (b | c | d) = not (A | B C D)
Nd8p1 du8 fb7 x8n vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd8p2 x8n fb6 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd8p3 x8n fb5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd8p4 x8n fb4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd8n1 du8 fb7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd8n2 x8a fb6 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd8n3 x8b fb5 x8a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd8n4 du8 fb4 x8b vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* du9 = a (b | c) = not (A | B C)
Nd9p1 du9 fb7 x9n vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd9p2 x9n fb6 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd9p3 x9n fb5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd9n1 du9 fb7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd9n2 x9a fb6 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd9n3 du9 fb5 x9a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* du10 = a (b | c d) = not (A | B (C | D))
Nd10p1 du10 fb7 x10n vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd10p2 x10n fb6 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd10p3 x10n fb5 x10m vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd10p4 x10m fb4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd10n1 du10 fb7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd10n2 du10 fb6 x10a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd10n3 x10a fb5 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd10n4 x10a fb4 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* du11 = a b = not (A | B)
Nd11p1 du11 fb7 x11n vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd11p2 x11n fb6 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd11n1 du11 fb7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd11n2 du11 fb6 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
* du12 = a b (c | d) = not (A | B | C D)
Nd12p1 du12 fb7 x12n vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd12p2 x12n fb6 x12m vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd12p3 x12m fb5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd12p4 x12m fb4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd12n1 du12 fb7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd12n2 du12 fb6 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd12n3 du12 fb5 x12a vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd12n4 x12a fb4 vss vss nmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* du13 = a b c = not (A | B | C)
Nd13p1 du13 fb7 x13n vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd13p2 x13n fb6 x13m vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd13p3 x13m fb5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd13n1 du13 fb7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd13n2 du13 fb6 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd13n3 du13 fb5 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
* du14 = a b c d = not (A | B | C | D)
Nd14p1 du14 fb7 x14n vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd14p2 x14n fb6 x14m vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd14p3 x14m fb5 x14l vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd14p4 x14l fb4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Nd14n1 du14 fb7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd14n2 du14 fb6 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd14n3 du14 fb5 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nd14n4 du14 fb4 vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Cwub0 du0 vss {cwire}
Cwub1 du1 vss {cwire}
Cwub2 du2 vss {cwire}
Cwub3 du3 vss {cwire}
Cwub4 du4 vss {cwire}
Cwub5 du5 vss {cwire}
Cwub6 du6 vss {cwire}
Cwub7 du7 vss {cwire}
Cwub8 du8 vss {cwire}
Cwub9 du9 vss {cwire}
Cwub10 du10 vss {cwire}
Cwub11 du11 vss {cwire}
Cwub12 du12 vss {cwire}
Cwub13 du13 vss {cwire}
Cwub14 du14 vss {cwire}
Cwx0a x0a vss {cwire}
Cwx0b x0b vss {cwire}
Cwx0c x0c vss {cwire}
Cwx1a x1a vss {cwire}
Cwx1b x1b vss {cwire}
Cwx2n x2n vss {cwire}
Cwx2a x2a vss {cwire}
Cwx2b x2b vss {cwire}
Cwx3a x3a vss {cwire}
Cwx4n x4n vss {cwire}
Cwx4a x4a vss {cwire}
Cwx4b x4b vss {cwire}
Cwx5n x5n vss {cwire}
Cwx5a x5a vss {cwire}
Cwx6n x6n vss {cwire}
Cwx6m x6m vss {cwire}
Cwx6a x6a vss {cwire}
Cwx8n x8n vss {cwire}
Cwx8a x8a vss {cwire}
Cwx8b x8b vss {cwire}
Cwx9n x9n vss {cwire}
Cwx9a x9a vss {cwire}
Cwx10n x10n vss {cwire}
Cwx10m x10m vss {cwire}
Cwx10a x10a vss {cwire}
Cwx11n x11n vss {cwire}
Cwx12n x12n vss {cwire}
Cwx12m x12m vss {cwire}
Cwx12a x12a vss {cwire}
Cwx13n x13n vss {cwire}
Cwx13m x13m vss {cwire}
Cwx14n x14n vss {cwire}
Cwx14m x14m vss {cwire}
Cwx14l x14l vss {cwire}
* ---- one rank of flops: every line after the same clock and an equal output inverter ----
Xq0 vdd vss ck ckb cs csb dfn0 f0 fdec_ff
Xq1 vdd vss ck ckb cs csb dfn1 f1 fdec_ff
Xq2 vdd vss ck ckb cs csb dfn2 f2 fdec_ff
Xq3 vdd vss ck ckb cs csb dfn3 f3 fdec_ff
Xr0 vdd vss ck ckb cs csb du0 u0 fdec_ff
Xr1 vdd vss ck ckb cs csb du1 u1 fdec_ff
Xr2 vdd vss ck ckb cs csb du2 u2 fdec_ff
Xr3 vdd vss ck ckb cs csb du3 u3 fdec_ff
Xr4 vdd vss ck ckb cs csb du4 u4 fdec_ff
Xr5 vdd vss ck ckb cs csb du5 u5 fdec_ff
Xr6 vdd vss ck ckb cs csb du6 u6 fdec_ff
Xr7 vdd vss ck ckb cs csb du7 u7 fdec_ff
Xr8 vdd vss ck ckb cs csb du8 u8 fdec_ff
Xr9 vdd vss ck ckb cs csb du9 u9 fdec_ff
Xr10 vdd vss ck ckb cs csb du10 u10 fdec_ff
Xr11 vdd vss ck ckb cs csb du11 u11 fdec_ff
Xr12 vdd vss ck ckb cs csb du12 u12 fdec_ff
Xr13 vdd vss ck ckb cs csb du13 u13 fdec_ff
Xr14 vdd vss ck ckb cs csb du14 u14 fdec_ff
.ends fdec
