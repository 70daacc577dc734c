# The DCO at this corner, for the loop's presets and the settling run's behavioural oscillator:
# short transient runs of the transistor DCO (from signoff's netlist) with the loads of the DCO
# bench, at chosen band and fine codes. Each run fails loudly (a check that can't run fails).
#
#   dco_fit::freq band fine          frequency in Hz
#   dco_fit::preset ftarget band     {band fine kdco f0 c0 f1 c1}: the band whose fine range
#                                    holds ftarget (moving from the guessed band), the fine code
#                                    that gives it (1/f is linear in the fine code), Hz per fine
#                                    LSB there, and the two runs it came from: f0 at code c0
#                                    (the nearest whole code), f1 at c1 (16 codes away)
#   dco_fit::law band c0 f0 c1 f1 fref   the loop bench's DCO law for its model comparison from
#                                    those two runs, in the form of scripts/model_char.tcl
#                                    (char::fit_dco, char::dco_f), valid at this band alone:
#                                    the period 1/f linear in the fine code through both points,
#                                    Tc = the period at fine 128, kT = its slope a code:
#                                    per_b0 = Tc, kper0 = kT, per_b1 = per_b2 = kper1 = 0

namespace eval dco_fit {
    variable runs 0
}

proc dco_fit::deck {path band fine tstop} {
    global header netlist
    set fh [open $path w]
    puts $fh "RUFEL loop: DCO at band $band fine $fine, the loads of the DCO bench"
    puts $fh ".include \"$header\""
    puts $fh ".include \"$netlist\""
    puts $fh {.param mm=0
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
Vdd vdd 0 {vdd}
Vld vddl 0 {vdd}
Ven en_s 0 pwl(0 0 20p 0 40p {vdd})
Ren en_s en 1k}
    for {set k 0} {$k < 6} {incr k} {
        puts $fh "Vb$k bd${k}_s 0 {vdd*bit($band,$k)}\nRb$k bd${k}_s bd$k 1k"
    }
    for {set k 0} {$k < 8} {incr k} {
        puts $fh "Vf$k fn${k}_s 0 {vdd*bit($fine,$k)}\nRf$k fn${k}_s fn$k 1k"
    }
    puts $fh {Xdco vdd 0 en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 ck_div ck_pg ck_out dco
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
Cck3 ck_out 0 {cwire}}
    puts $fh ".tran 0.7p $tstop"
    puts $fh ".meas tran dcofit_ta when v(ck_out)='vdd/2' rise=3"
    puts $fh ".meas tran dcofit_tb when v(ck_out)='vdd/2' rise=9"
    puts $fh ".end"
    close $fh
}

proc dco_fit::freq {band fine} {
    global dir
    variable runs
    incr runs
    set path [file join $dir dcofit_$runs.sp]
    deck $path $band $fine 2.6e-9
    set log [file join $dir dcofit_$runs.log]
    catch {exec ngspice -b $path > $log 2>@1}
    set fh [open $log r]; set text [read $fh]; close $fh
    if {[regexp {(?m)^\s*(Error|ERROR|Fatal).*|Timestep too small|aborted} $text line]} {
        error "dco_fit: ngspice failed in $log: $line"
    }
    if {![regexp {dcofit_ta\s*=\s*([0-9.eE+-]+)} $text -> ta] ||
        ![regexp {dcofit_tb\s*=\s*([0-9.eE+-]+)} $text -> tb] || $tb <= $ta} {
        error "dco_fit: no oscillation found at band $band fine $fine ($log)"
    }
    return [expr {6.0 / ($tb - $ta)}]
}

proc dco_fit::preset {ftarget band} {
    for {set tries 0} {$tries < 10} {incr tries} {
        set fhi [freq $band 0]
        set flo [freq $band 255]
        # band steps are 3 to 6 %: jump by the log ratio at 4 % a band, at least one band
        if {$ftarget > $fhi && $band < 63} {
            set band [expr {min(63, $band + max(1, int(log($ftarget / $fhi) / log(1.04))))}]
            continue
        }
        if {$ftarget < $flo && $band > 0} {
            set band [expr {max(0, $band - max(1, int(log($flo / $ftarget) / log(1.04))))}]
            continue
        }
        if {$ftarget > $fhi || $ftarget < $flo} { error "dco_fit: $ftarget Hz is outside every band" }
        # 1/f linear in the fine code between fine 0 and fine 255
        set fine [expr {255.0 * (1.0 / $ftarget - 1.0 / $fhi) / (1.0 / $flo - 1.0 / $fhi)}]
        if {$fine < 24 || $fine > 231} {
            # near the end of the fine range: the neighbouring band leaves more room to track
            set nb [expr {$fine < 24 ? $band + 1 : $band - 1}]
            if {$nb >= 0 && $nb <= 63} {
                set fhi2 [freq $nb 0]
                set flo2 [freq $nb 255]
                if {$ftarget <= $fhi2 && $ftarget >= $flo2} {
                    set f2 [expr {255.0 * (1.0 / $ftarget - 1.0 / $fhi2) / (1.0 / $flo2 - 1.0 / $fhi2)}]
                    if {abs($f2 - 127.5) < abs($fine - 127.5)} {
                        set band $nb; set fine $f2; set fhi $fhi2; set flo $flo2
                    }
                }
            }
        }
        # refine on the curve itself: one run at the code found, one 16 codes away
        set c0 [expr {int(round($fine))}]
        set c1 [expr {$c0 <= 128 ? $c0 + 16 : $c0 - 16}]
        set f0 [freq $band $c0]
        set f1 [freq $band $c1]
        set kdco [expr {($f0 - $f1) / double($c1 - $c0)}]
        if {$kdco <= 0} { error "dco_fit: the fine code does not lower the frequency (band $band)" }
        set fine [expr {$c0 + ($f0 - $ftarget) / $kdco}]
        if {$fine < 0 || $fine > 255} { error "dco_fit: fine code $fine out of range in band $band" }
        return [list $band $fine $kdco $f0 $c0 $f1 $c1]
    }
    error "dco_fit: no band holds $ftarget Hz near the guess"
}

proc dco_fit::law {band c0 f0 c1 f1 fref} {
    foreach {v what} [list $band band $c0 c0 $f0 f0 $c1 c1 $f1 f1 $fref fref] {
        if {![string is double -strict $v] || [string match -nocase *n* $v]} {
            error "dco_fit::law: $what '$v' is not a number"
        }
    }
    if {$band != int($band) || $band < 0 || $band > 63} { error "dco_fit::law: band $band is not a band code" }
    if {$f0 <= 0 || $f1 <= 0 || $fref <= 0} { error "dco_fit::law: a frequency is not positive ($f0, $f1, $fref Hz)" }
    if {$c0 == $c1} { error "dco_fit::law: both runs at fine code $c0" }
    set kt [expr {(1.0 / $f1 - 1.0 / $f0) / ($c1 - $c0)}]
    if {$kt <= 0} { error "dco_fit::law: the fine code does not lower the frequency (band $band)" }
    set tc [expr {1.0 / $f0 + $kt * (128.0 - $c0)}]
    dict create per_b0 $tc per_b1 0.0 per_b2 0.0 kper0 $kt kper1 0.0 f_ref $fref
}
