* iref: current reference of RUFEL, the gate bias vbp of the DTC's PMOS current sources.
* Ports: vdd vss en vbp
*
* Core: a beta multiplier (self-biased dVgs/R reference). N1 (one fin) and N2 (eight fins) carry
* the same current from the PMOS mirror P1/P2; N2's source sits on Rref, so
*     Iref = dVgs / Rref,   dVgs = Vgs(N1) - Vgs(N2), near n*kT/q*ln(8) in weak inversion.
* The current rises with temperature. That is chosen: the DTC's threshold time
* tau_th = C*Vth/(16*Iu) carries C*Rref, which the corners move together (0.72 at ff, 1.32 at
* ss), and ss is hot while ff is cold, so a current that rises with temperature holds tau_th
* steadier over the corners than a current set by a fixed voltage over Rref would.
* Output: N3 copies the core current 16 times into a diode-connected replica of 32 DTC units
* (four PMOS of one fin, l = 40 nm, each on its own degeneration resistor Ru, all times 32
* here), so vbp makes each DTC unit carry Iu = I(N3)/32.
* vbp is decoupled to vdd by Cb (ideal): the DTC's switching kicks the gate line by a charge of
* a few fC (its sources are steered, not stopped); 4 pF keeps that under 1 mV, and 1 mV moves
* the unit current by about 0.35 %. The replica (about 180 uS) and Cb settle vbp in about 22 ns,
* so it starts well within the sequencer's 256 ns BIAS state.
* Start-up: while no current flows, Pst (a copy of the mirror) leaves y low on Rsu, so x is
* high and Nsu pulls the mirror gate b down; once current flows, y rises and Nsu turns off.
* en = 0 stops the reference: b and vbp go to vdd, a to vss, the start-up is held off.
* Every transistor carries delvtrand; every local net carries {cwire}. An instance of m devices
* draws one threshold for all m in ngspice, so its sigma is sigvt/sqrt(m), that of the mean of m
* independent devices (with sigvt itself, the CG0 current over 10 seeds at ss spread 8.4 to
* 26.5 uA against 23.1 uA: dtc_mismatch bench, 2026-12-22).
.subckt iref vdd vss en vbp
.param Rref=27k Ru=600k Rsu=1Meg Cb=4p
* enable inverter
Nep enb en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nen enb en vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
* core: N1 diode x1, N2 x8 on Rref; PMOS mirror 1:1, l = 40 nm against channel-length modulation
N1 a a vss vss nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
N2 b a r vss nmos_rvt l=40n nfin=1 m=8 delvtrand={mm*agauss(0,sigvt/sqrt(8),1)}
Rr r vss {Rref*rscale}
NP1 a b vdd vdd pmos_rvt l=40n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
NP2 b b vdd vdd pmos_rvt l=40n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
* start-up: Pst senses the mirror current into Rsu; x = nor(y, enb) drives Nsu
NPst y b vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Rsu y vss {Rsu*rscale}
NPx1 x1 y vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
NPx2 x enb x1 vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
NNx1 x y vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
NNx2 x enb vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
Nsu b x vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
* disable: b and vbp to vdd, a to vss
NPoff b en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
NNoff a enb vss vss nmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
NPvb vbp en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mm*agauss(0,sigvt,1)}
* output: N3 = 16 x N1 into the replica of 32 units
N3 vbp a vss vss nmos_rvt l=40n nfin=1 m=16 delvtrand={mm*agauss(0,sigvt/sqrt(16),1)}
NR1 vbp vbp s1 vdd pmos_rvt l=40n nfin=1 m=32 delvtrand={mm*agauss(0,sigvt/sqrt(32),1)}
NR2 vbp vbp s2 vdd pmos_rvt l=40n nfin=1 m=32 delvtrand={mm*agauss(0,sigvt/sqrt(32),1)}
NR3 vbp vbp s3 vdd pmos_rvt l=40n nfin=1 m=32 delvtrand={mm*agauss(0,sigvt/sqrt(32),1)}
NR4 vbp vbp s4 vdd pmos_rvt l=40n nfin=1 m=32 delvtrand={mm*agauss(0,sigvt/sqrt(32),1)}
Rs1 vdd s1 {Ru*rscale/32}
Rs2 vdd s2 {Ru*rscale/32}
Rs3 vdd s3 {Ru*rscale/32}
Rs4 vdd s4 {Ru*rscale/32}
Cb vdd vbp {Cb*cscale}
* wire loads of the local nets
Cw1 enb vss {cwire}
Cw2 a vss {cwire}
Cw3 b vss {cwire}
Cw4 r vss {cwire}
Cw5 y vss {cwire}
Cw6 x1 vss {cwire}
Cw7 x vss {cwire}
Cw8 s1 vss {cwire}
Cw9 s2 vss {cwire}
Cw10 s3 vss {cwire}
Cw11 s4 vss {cwire}
.ends iref
