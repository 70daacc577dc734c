* RUFEL dco: digitally controlled ring oscillator, 4.0 to 6.0 GHz at every corner.
*
* Three inverter stages on a shared, lightly starved supply (vr, vg), each node loaded alike by
* a 6-bit switched-capacitor band bank and an 8-bit fine capacitor DAC; three matched tap buffers
* on node y3 give ck_div, ck_pg and ck_out in phase.
*   bd[5:0]  a higher code removes capacitance: the frequency rises.
*   fn[7:0]  a higher code adds capacitance: the frequency falls (fn 0 fastest, 255 slowest).
*   en       1 runs the ring. 0 cuts stage 1's pull-down (its series NMOS) while a small PMOS
*            holds y1 high, so the ring rests at y1 high, y2 low, y3 high, draws only leakage
*            (70 nA, typical), and starts at once with a full swing; the taps' NAND gates hold
*            ck_div, ck_pg and ck_out low.
* The range is set by the bands, not by starving: the always-on header and footer drop a few
* per cent of the supply, so their flicker noise stays small beside the inverters'. The ring's
* devices use twice the minimum length (40 nm) against flicker noise; speed is bought with fins.
* Why the band step exceeds 3 % at the top bands: the ring must reach 4.0 GHz or less at the fast
* corner (lowest band) and 6.0 GHz or more at the slow corner (highest band) with the wire loads
* doubled, about 4.7 to 1 at typical, with the +-15 % of the capacitors working against it at both
* ends. A binary capacitor bank spans 1 + 63 r for a top step r, so r is about 5 to 6 %. The fine
* DAC spans over two top band steps, so adjacent bands overlap by more than half a fine range.
*
* Devices: lvt throughout. At the fast corner (-40 C) ngspice stops with "timestep too small"
* unless the step stays under about 0.7 ps; the slvt devices' gate-current model made that worse.
* Unit cells: each band and fine bit is 2^k identical unit cells (a capacitor, its switch and its
* own local net), simulated as one cell scaled by mu = 2^k (capacitance, m of the switch and the
* wire load of the 2^k local nets). ngspice does not pass a subcircuit's m to OSDI devices, hence mu.

* Band unit: ring node y -- Cb -- x -- PMOS switch -- vdd. bd = 0: switch on, x held at vdd, Cb
* loads the ring. bd = 1: switch off, x floats and only Cb in series with x's own load remains.
* 9.8 fF a unit: 63 units (617 fF a node) against about 150 fF at the top band give the range.
* 34 fins (lvt, about 220 ohm on): R*Cb is 2 ps, short beside the 94 ps period of the top band.
.subckt dco_band_unit y g vdd vss mu=1
Cb y x {mu*9.8f*cscale}
Nsw x g vdd vdd pmos_lvt l=20n nfin=34 m={mu} delvtrand={mm*agauss(0,sigvt,1)}
Cw x vss {mu*cwire}
.ends

* Fine unit: ring node y -- Cf -- x -- NMOS switch -- vss. fn = 1: switch on, Cf loads the ring.
* fn = 0: Cf in series with x's own load (the wire and the switch). A capacitive divider: the step
* is Cf^2/(Cf + Cx), about 0.09 fF from a 0.17 fF unit, which an isolated 0.1 fF capacitor with a
* 0.15 fF wire on it could not give. One fin (about 6 kohm on): R*Cf is 1 ps.
.subckt dco_fine_unit y g vdd vss mu=1
Cf y x {mu*0.17f*cscale}
Nsw x g vss vss nmos_lvt l=20n nfin=1 m={mu} delvtrand={mm*agauss(0,sigvt,1)}
Cw x vss {mu*cwire}
.ends

* One ring stage with its banks. es: gate of the series enable NMOS (eni in stage 1, vdd in the
* others, so that the three stages carry the same stack); eu: gate of the force-up PMOS (eni in
* stage 1: holds y1 high while the ring is stopped; vdd, off, in the others).
.subckt dco_stage a y vr vg es eu b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 vdd vss
* inverter: 275 fins at 40 nm run the top-band node (about 150 fF) at 10.6 GHz, typical
Np y a vr vdd pmos_lvt l=40n nfin=275 delvtrand={mm*agauss(0,sigvt,1)}
Nn y a s vss nmos_lvt l=40n nfin=275 delvtrand={mm*agauss(0,sigvt,1)}
* series enable, twice the inverter's fins so that the pull-down loses little to it
Nse s es vg vss nmos_lvt l=40n nfin=550 delvtrand={mm*agauss(0,sigvt,1)}
* force-up, 2 fins: holds y high while the pull-down is cut (stage 1 only)
Nfu y eu vr vdd pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,sigvt,1)}
Cs s vss {cwire}
Cy y vss {cwire}
* fixed load: sets the top band against the bank's step (range) and the power at 5 GHz
Cfix y vss {54f*cscale}
Xb0 y b0 vdd vss dco_band_unit mu=1
Xb1 y b1 vdd vss dco_band_unit mu=2
Xb2 y b2 vdd vss dco_band_unit mu=4
Xb3 y b3 vdd vss dco_band_unit mu=8
Xb4 y b4 vdd vss dco_band_unit mu=16
Xb5 y b5 vdd vss dco_band_unit mu=32
Xf0 y f0 vdd vss dco_fine_unit mu=1
Xf1 y f1 vdd vss dco_fine_unit mu=2
Xf2 y f2 vdd vss dco_fine_unit mu=4
Xf3 y f3 vdd vss dco_fine_unit mu=8
Xf4 y f4 vdd vss dco_fine_unit mu=16
Xf5 y f5 vdd vss dco_fine_unit mu=32
Xf6 y f6 vdd vss dco_fine_unit mu=64
Xf7 y f7 vdd vss dco_fine_unit mu=128
.ends

* Tap buffer: NAND(y, en) then an inverter, so ck = y AND en. 4 fins on the ring node keep its
* load small beside the 150 fF of the node; the 8-fin inverter drives a divider or buffer input.
.subckt dco_tap y en ck vdd vss
Np1 o y vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}
Np2 o en vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}
Nn1 o y s vss nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}
Nn2 s en vss vss nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}
Np3 ck o vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Nn3 ck o vss vss nmos_lvt l=20n nfin=8 delvtrand={mm*agauss(0,sigvt,1)}
Co o vss {cwire}
Cs s vss {cwire}
.ends

.subckt dco vdd vss en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 ck_div ck_pg ck_out
* enable buffer: 4 fins on en, then a 32-fin inverter that drives the gate of the stage-1 series
* NMOS (550 fins) and the taps; the ring's 2nd edge comes about 200 ps after en rises
Ne1p enx en vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}
Ne1n enx en vss vss nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,sigvt,1)}
Ne2p eni enx vdd vdd pmos_lvt l=20n nfin=32 delvtrand={mm*agauss(0,sigvt,1)}
Ne2n eni enx vss vss nmos_lvt l=20n nfin=32 delvtrand={mm*agauss(0,sigvt,1)}
Cenx enx vss {cwire}
Ceni eni vss {cwire}
* light starve: a shared header and footer, always on, 40 nm against flicker noise, wide enough
* that together they drop about 7 % of the supply (vr - vg is 0.652 V at 5 GHz, typical); the
* 2 pF across vr-vg carries the edges' charge (1 mV of ripple), so they see the average current
* and their drains never swing through 0 V
Nhd vr vss vdd vdd pmos_lvt l=40n nfin=1200 delvtrand={mm*agauss(0,sigvt,1)}
Nft vg vdd vss vss nmos_lvt l=40n nfin=1000 delvtrand={mm*agauss(0,sigvt,1)}
Cdec vr vg {2p*cscale}
Cvr vr vss {cwire}
Cvg vg vss {cwire}
* the ring: stage 1 carries the enable
X1 y3 y1 vr vg eni eni bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 vdd vss dco_stage
X2 y1 y2 vr vg vdd vdd bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 vdd vss dco_stage
X3 y2 y3 vr vg vdd vdd bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 vdd vss dco_stage
* three matched taps on one node, so that ck_div, ck_pg and ck_out are in phase (the pg samples
* div_r on ck_pg); their 1.5 fF of NAND inputs on y3 is 1 % of the node, so the stages stay alike
Xt1 y3 eni ck_div vdd vss dco_tap
Xt2 y3 eni ck_pg vdd vss dco_tap
Xt3 y3 eni ck_out vdd vss dco_tap
.ends
