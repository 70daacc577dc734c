RUFEL model bench: the transistor DCO at a few band and fine codes (characterisation)
* scripts/model.tcl writes the corner's header and cells after this title line and fills the
* fields in at-signs: the codes and stop time of each point (three ngspice vectors, one entry
* a point). Loads as on the DCO bench: ck_div drives a divider input (two inverters), ck_pg a flop's clock
* pin, ck_out the output buffer's first inverter, each net with {cwire}. Code pins are driven
* through 1 kohm. Each point: from power-up (en rises at 20 ps) to its own stop time (a third
* ngspice vector: 3 ns where the frequency is not known yet; where the script has a law for
* it, 0.3 ns and eight of its periods, at most 3 ns: the seventh rising edge comes within
* 6.5 periods, and the time points before the stop do not depend on it); the frequency is
* four periods of ck_out from its third rising edge (the ring has settled by then; 1.7 GHz
* or more gives them in 3 ns). Prints
* "dco_point = BAND FINE F_HZ" a point; a point without four periods prints F_HZ = 0 (the
* script fails on it).
.param mm=0 band=32 fine=128
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
* the DAC's lines (analog/dco.sp): f0..f3 the binary bits, u0..u14 the thermometer of fine / 16
.func th(c, k) {floor(c/16) > k ? 1 : 0}
Vdd vdd 0 {vdd}
Vld vddl 0 {vdd}
Ven en_s 0 pwl(0 0 20p 0 40p {vdd})
Ren en_s en 1k
Vb0 bd0_s 0 {vdd*bit(band,0)}
Vb1 bd1_s 0 {vdd*bit(band,1)}
Vb2 bd2_s 0 {vdd*bit(band,2)}
Vb3 bd3_s 0 {vdd*bit(band,3)}
Vb4 bd4_s 0 {vdd*bit(band,4)}
Vb5 bd5_s 0 {vdd*bit(band,5)}
Rb0 bd0_s bd0 1k
Rb1 bd1_s bd1 1k
Rb2 bd2_s bd2 1k
Rb3 bd3_s bd3 1k
Rb4 bd4_s bd4 1k
Rb5 bd5_s bd5 1k
Vf0 f0_s 0 {vdd*bit(fine,0)}
Vf1 f1_s 0 {vdd*bit(fine,1)}
Vf2 f2_s 0 {vdd*bit(fine,2)}
Vf3 f3_s 0 {vdd*bit(fine,3)}
Vu0 u0_s 0 {vdd*th(fine,0)}
Vu1 u1_s 0 {vdd*th(fine,1)}
Vu2 u2_s 0 {vdd*th(fine,2)}
Vu3 u3_s 0 {vdd*th(fine,3)}
Vu4 u4_s 0 {vdd*th(fine,4)}
Vu5 u5_s 0 {vdd*th(fine,5)}
Vu6 u6_s 0 {vdd*th(fine,6)}
Vu7 u7_s 0 {vdd*th(fine,7)}
Vu8 u8_s 0 {vdd*th(fine,8)}
Vu9 u9_s 0 {vdd*th(fine,9)}
Vu10 u10_s 0 {vdd*th(fine,10)}
Vu11 u11_s 0 {vdd*th(fine,11)}
Vu12 u12_s 0 {vdd*th(fine,12)}
Vu13 u13_s 0 {vdd*th(fine,13)}
Vu14 u14_s 0 {vdd*th(fine,14)}
Rf0 f0_s f0 1k
Rf1 f1_s f1 1k
Rf2 f2_s f2 1k
Rf3 f3_s f3 1k
Ru0 u0_s u0 1k
Ru1 u1_s u1 1k
Ru2 u2_s u2 1k
Ru3 u3_s u3 1k
Ru4 u4_s u4 1k
Ru5 u5_s u5 1k
Ru6 u6_s u6 1k
Ru7 u7_s u7 1k
Ru8 u8_s u8 1k
Ru9 u9_s u9 1k
Ru10 u10_s u10 1k
Ru11 u11_s u11 1k
Ru12 u12_s u12 1k
Ru13 u13_s u13 1k
Ru14 u14_s u14 1k
Xdco vdd 0 en bd0 bd1 bd2 bd3 bd4 bd5 f0 f1 f2 f3 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12
+ u13 u14 ck_div ck_pg ck_out dco
* ck_div: a divider input; ck_pg: flop clock pins; ck_out: the output buffer's first inverter
Nd1p d1 ck_div vddl vddl pmos_lvt l=20n nfin=4
Nd1n d1 ck_div 0 0 nmos_lvt l=20n nfin=4
Nd2p d2 d1 vddl vddl pmos_lvt l=20n nfin=8
Nd2n d2 d1 0 0 nmos_lvt l=20n nfin=8
Cd1 d1 0 {cwire}
Cd2 d2 0 {2f*cscale}
Np1p p1 ck_pg vddl vddl pmos_lvt l=20n nfin=2
Np1n p1 ck_pg 0 0 nmos_lvt l=20n nfin=2
Cp1 p1 0 {1f*cscale}
No1p o1 ck_out vddl vddl pmos_lvt l=20n nfin=8
No1n o1 ck_out 0 0 nmos_lvt l=20n nfin=8
Co1 o1 0 {4f*cscale}
Cck1 ck_div 0 {cwire}
Cck2 ck_pg 0 {cwire}
Cck3 ck_out 0 {cwire}
.csparam vddc={vdd}
.option method=trap
.control
compose bands values @BANDS@
compose fines values @FINES@
compose tstops values @TSTOPS@
let vh = vddc/2
let i = 0
while i < length(bands)
  let b = bands[i]
  let f = fines[i]
  let ts = tstops[i]
  alterparam band = $&b
  alterparam fine = $&f
  reset
  tran 0.7p $&ts 0 0.7p
  let ta = -1
  let tb = -1
  meas tran ta when v(ck_out)=$&vh rise=3
  meas tran tb when v(ck_out)=$&vh rise=7
  let fhz = 0
  if tb > ta
    if ta > 0
      let fhz = 4/(tb - ta)
    end
  end
  echo "dco_point = $&b $&f $&fhz"
  let i = i + 1
end
.endc
.end
