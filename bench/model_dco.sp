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
Vf0 fn0_s 0 {vdd*bit(fine,0)}
Vf1 fn1_s 0 {vdd*bit(fine,1)}
Vf2 fn2_s 0 {vdd*bit(fine,2)}
Vf3 fn3_s 0 {vdd*bit(fine,3)}
Vf4 fn4_s 0 {vdd*bit(fine,4)}
Vf5 fn5_s 0 {vdd*bit(fine,5)}
Vf6 fn6_s 0 {vdd*bit(fine,6)}
Vf7 fn7_s 0 {vdd*bit(fine,7)}
Rf0 fn0_s fn0 1k
Rf1 fn1_s fn1 1k
Rf2 fn2_s fn2 1k
Rf3 fn3_s fn3 1k
Rf4 fn4_s fn4 1k
Rf5 fn5_s fn5 1k
Rf6 fn6_s fn6 1k
Rf7 fn7_s fn7 1k
Xdco vdd 0 en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 ck_div ck_pg ck_out dco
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
