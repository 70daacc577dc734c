# Tests of the behavioural model (model/) and of the behavioural loop's measurements
# (scripts/loop_beh.tcl). Each block runs in a short ngspice deck with known inputs and is held
# to its equation tightly enough to catch a factor of 2, a swapped sign or edge, or a pipeline
# one step off; the measurement procedures get signals with known answers and inputs that must
# fail. Needs `make -C model` first. Prints "N passed, M failed"; exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts loop_beh.tcl]

source [file join $here harness.tcl]

set run [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rufel_test_model]
file mkdir $run
set fh [open [file join $run .spiceinit] w]; puts $fh "set num_threads=1"; close $fh

# ---------------------------------------------------------------- deck helpers
set VDD 0.7
# PWL sources for a code that steps through values at given times (20 ps ramps).
proc code_pwl {name n steps} {
    global VDD
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set pts "0 [expr {([lindex $steps 1] >> $i) & 1 ? $VDD : 0}]"
        foreach {t v} [lrange $steps 2 end] {
            set prev [lindex [split $pts] end]
            append pts " $t $prev [expr {$t + 20e-12}] [expr {($v >> $i) & 1 ? $VDD : 0}]"
        }
        lappend out "v$name$i $name$i 0 pwl($pts)"
    }
    join $out \n
}
set DCO_PORTS "en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7"
# A DCO instance xNAME at band b, fine f, enable node en (own code nodes, prefix p).
proc dco_inst {p b f en} {
    set nodes [list $en]
    for {set i 0} {$i < 6} {incr i} { lappend nodes ${p}bd$i }
    for {set i 0} {$i < 8} {incr i} { lappend nodes ${p}fn$i }
    return "[code_src ${p}bd $b 6]\n[code_src ${p}fn $f 8]\nx$p vdd 0 $nodes ${p}ckd ${p}ckp ${p}cko dco_beh"
}
# Run a deck body for tstop; returns a dict time/col1.. of the vectors.
proc run_deck {tag body tstop vecs} {
    global root run
    set dat [file join $run $tag.dat]
    file delete -force $dat
    set text "test $tag\n.param vdd=0.7 cwire=0.15f\n.include $root/model/beh.sp\n"
    append text ".include $root/model/beh_cores.sp\nvdd vdd 0 {vdd}\n$body\n"
    append text ".control\npre_osdi $root/model/build/dco_va.osdi\ntran 0.5p $tstop 0 0.5p\n"
    append text "wrdata $dat $vecs\n.endc\n.end\n"
    set fh [open [file join $run $tag.sp] w]; puts $fh $text; close $fh
    loopbeh::run_ngspice $run $tag $text
    edges::read_wrdata $dat [llength $vecs]
}
proc rises {d col} { edges::crossings [dict get $d time] [dict get $d $col] 0.35 rise }
proc falls {d col} { edges::crossings [dict get $d time] [dict get $d $col] 0.35 fall }
# mean period of a list of edge times after tmin
proc period {edges tmin} {
    set e {}
    foreach x $edges { if {$x > $tmin} { lappend e $x } }
    expr {([lindex $e end] - [lindex $e 0]) / ([llength $e] - 1)}
}
# the last edge of list at or before t
proc last_before {edges t} {
    set best ""
    foreach x $edges { if {$x <= $t} { set best $x } }
    return $best
}
set dco_par [dict create f_b0 3.3e9 r_band 1.015 kdco_ref 1e6 f_ref 5e9 kexp 2]
# The model's frequency at band b, fine f (typed from model/dco_va.va's equation).
proc f_model {b f} {
    set fc [expr {3.3e9 * pow(1.015, $b)}]
    expr {$fc - 1e6 * pow($fc / 5e9, 2) * ($f - 128)}
}

# ---------------------------------------------------------------- measurement procedures
check "q20: 2 codes = 00200000" [expr {[loopbeh::q20 2] eq "00200000"}]
check "q20: 131.6888 codes = 083b0557" [expr {[loopbeh::q20 131.68880377] eq "083b0557"}]
check "q20: a negative value fails" [fails {loopbeh::q20 -1}]
check "q20: 256 codes fails" [fails {loopbeh::q20 256}]
check "fcw_hex: 20.3125 = 00145000" [expr {[loopbeh::fcw_hex 20.3125] eq "00145000"}]
check "fcw_hex: 25.0 fails (integer part 16..24)" [fails {loopbeh::fcw_hex 25.0}]
# 5.078125 GHz in band 29: fc = 3.3 GHz * 1.015^29 = 5.0819357 GHz, 1.0330428 MHz a code
check "fine_code: 5.078125 GHz in band 29 is 131.689" \
    [near [loopbeh::fine_code 5.078125e9 29 $dco_par] 131.6888 0.001]
check "fine_code: a higher frequency needs a lower code" \
    [expr {[loopbeh::fine_code 5.08e9 29 $dco_par] < [loopbeh::fine_code 5.07e9 29 $dco_par]}]
check "fine_code: band 28 is 56.90" [near [loopbeh::fine_code 5.078125e9 28 $dco_par] 56.903 0.001]

set tmpl ".param tdref=3n\nx\n.model rufel_logic d_cosim a\n+ b\n*\ntran 0.5p 1n 0 0.5p\nwrdata f.dat v(a)\n.include model/beh.sp"
set dk [loopbeh::deck $tmpl 4.5e-9 7e-8 {CARD1 CARD2} /x/out.dat]
check "deck: reference delay set" [string match "*\n.param tdref=4.5e-9\n*" "\n$dk\n"]
check "deck: stop time set" [string match "*\ntran 0.5p 7e-8 0 0.5p\n*" "\n$dk\n"]
check "deck: logic card replaced, old lines gone" \
    [expr {[string match "*CARD1\nCARD2\n*" $dk] && ![string match "*+ b*" $dk]}]
check "deck: output file set" [string match "*wrdata /x/out.dat v(a)*" $dk]
check "deck: include made absolute" [string match "*.include $loopbeh::root/model/beh.sp*" $dk]
check "deck: a template without a tran line fails" \
    [fails {loopbeh::deck ".param tdref=3n\n.model rufel_logic x\n*\nwrdata f v(a)" 1 1 {} f}]

# A wrdata file with known edges: reference every 4 ns from 3 ns, DTC edges at known errors,
# dco_en glitching at 5 ps and rising at en_at (after the reference edge at 15 ns).
proc pwl_at {pts t} {
    set t0 [lindex $pts 0 0]; set v0 [lindex $pts 0 1]
    if {$t <= $t0} { return $v0 }
    foreach p [lrange $pts 1 end] {
        lassign $p t1 v1
        if {$t <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}] }
        set t0 $t1; set v0 $v1
    }
    return $v0
}
proc pulse_pts {edges} {
    set pts {{0 0}}
    foreach x $edges {
        lappend pts [list [expr {$x - 1e-12}] 0] [list [expr {$x + 1e-12}] 0.7] \
            [list [expr {$x + 1.9e-9}] 0.7] [list [expr {$x + 1.902e-9}] 0]
    }
    return $pts
}
proc synth {path errs {en_at 15.3e-9}} {
    set tr {}; set td {}
    for {set k 0} {$k < [llength $errs]} {incr k} {
        lappend tr [expr {3e-9 + 4e-9 * $k}]
        lappend td [expr {3e-9 + 4e-9 * $k + [lindex $errs $k]}]
    }
    set wr [pulse_pts $tr]
    set wd [pulse_pts $td]
    set we {{0 0} {4e-12 0} {5e-12 0.7} {6e-12 0.7} {7e-12 0}}
    if {$en_at ne ""} { lappend we [list [expr {$en_at - 1e-12}] 0] [list [expr {$en_at + 1e-12}] 0.7] }
    set ts {}
    foreach w [list $wr $wd $we] { foreach p $w { lappend ts [lindex $p 0] } }
    lappend ts [expr {4e-9 * [llength $errs] + 3e-9}]
    set fh [open $path w]
    foreach t [lsort -real -unique $ts] {
        puts $fh "$t [pwl_at $wr $t] $t [pwl_at $wd $t] $t [pwl_at $we $t]"
    }
    close $fh
}
set errs {100e-12 60e-12 25e-12 40e-12 -12e-12 7e-12 -3e-12 2e-12}
set f [file join $run synth.dat]
synth $f $errs
lassign [loopbeh::measure $f 4e-9] pairs tstart
check "measure: start edge one before the last reference edge before dco_en (11 ns)" [near $tstart 11e-9 1e-15]
check "measure: pairs from the start edge on" [expr {[llength $pairs] == 6}]
check "measure: error of the start edge +25 ps (DTC after reference)" [near [lindex $pairs 0 1] 25e-12 1e-16]
check "measure: error of edge start+2 -12 ps (sign kept)" [near [lindex $pairs 2 1] -12e-12 1e-16]
lassign [loopbeh::measure $f 4e-9 0] pairs tstart
check "measure: with no lag the start edge is the last before dco_en (15 ns)" [near $tstart 15e-9 1e-15]
synth [file join $run synth_noen.dat] $errs ""
check "measure: dco_en never rising fails" [fails {loopbeh::measure [file join $run synth_noen.dat] 4e-9}]
check "measure: a missing file fails" [fails {loopbeh::measure [file join $run none.dat] 4e-9}]
set fh [open [file join $run garbled.dat] w]; puts $fh "0 0 0 0 0 0\n1e-9 x 1e-9 0 1e-9 0"; close $fh
check "measure: a garbled file fails" [fails {loopbeh::measure [file join $run garbled.dat] 4e-9}]

# figures: 40 pairs, the last 32 hold one |-9 ps| among smaller values, in both orders
set pa {}; set pb {}
for {set k 0} {$k < 41} {incr k} {
    set e [expr {$k < 9 ? 50e-12 - 5e-12 * $k : (($k % 2) ? 2e-12 : -1e-12)}]
    lappend pa [list [expr {$k * 4e-9}] $e]
    lappend pb [list [expr {$k * 4e-9}] $e]
}
set pc $pa
lset pa 20 1 -9e-12
lset pb 39 1 -9e-12
lset pc 40 1 -9e-12
set fa [loopbeh::figures $pa 0 40 5e-12 1]
set fb [loopbeh::figures $pb 0 40 5e-12 1]
check "figures: peak |-9 ps| found early in the window" [near [dict get $fa lock] 9e-12 1e-18]
check "figures: peak |-9 ps| found late in the window" [near [dict get $fb lock] 9e-12 1e-18]
check "figures: init is the error of edge start+1 (45 ps)" [near [dict get $fa init] 45e-12 1e-18]
check "figures: settles after the -9 ps excursion (edge 21, 84 ns)" [near [dict get $fa settle] 84e-9 1e-15]
check "figures: a loop that never settles has no settle time" \
    [expr {[dict get [loopbeh::figures $pc 0 40 5e-12 1] settle] eq ""}]
check "figures: more cycles than edges fails" [fails {loopbeh::figures $pa 0 41 5e-12 1}]
check "figures: init taken at the init edge given (edge 3: 35 ps)" \
    [near [dict get [loopbeh::figures $pa 0 40 5e-12 3] init] 35e-12 1e-18]

# The modulator's start: DTC edges int(FCW)*Tdco = 20/20.3125*4 ns apart up to the 6th,
# then 4 ns apart.
set dt {}
set x 10e-9
for {set k 0} {$k < 5} {incr k} { lappend dt $x; set x [expr {$x + 20 / 20.3125 * 4e-9}] }
for {set k 0} {$k < 5} {incr k} { lappend dt $x; set x [expr {$x + 4e-9 + ($k % 2 ? 1e-12 : -1e-12)}] }
check "mash_edge: the first edge followed by two reference periods (the 6th)" \
    [near [loopbeh::mash_edge $dt 4e-9 20.3125] [lindex $dt 5] 1e-15]
check "mash_edge: an integer FCW needs no modulator" [expr {[loopbeh::mash_edge $dt 4e-9 20.0] == 0.0}]
check "mash_edge: edges int(FCW)*Tdco apart throughout fail" \
    [fails {loopbeh::mash_edge [lrange $dt 0 4] 4e-9 20.3125}]
set pp {{10e-9 1e-12} {14e-9 2e-12} {18e-9 -30e-12} {22e-9 3e-12}}
check "init_index: the first pair whose DTC edge is at or after the modulator's start" \
    [expr {[loopbeh::init_index $pp 17.96e-9] == 2}]
check "init_index: the start edge counts when the modulator ran before it" \
    [expr {[loopbeh::init_index $pp 0.0] == 0}]
check "init_index: a start after the last edge fails" [fails {loopbeh::init_index $pp 30e-9}]

# ---------------------------------------------------------------- DCO (model/dco_va.va)
set body "ven en 0 pwl(0 0 0.1n 0 0.12n 0.7)\nvoff off 0 0\n"
append body "[dco_inst a 0 128 en]\n[dco_inst b 29 131 en]\n[dco_inst c 29 200 en]\n"
append body "[dco_inst d 30 131 en]\n[dco_inst e 29 131 off]\n"
if {[catch {run_deck dco $body 6n {v(ackd) v(bckd) v(cckd) v(dckd) v(eckd)}} d]} {
    check "DCO deck runs ($d)" 0
} else {
    set fa [expr {1.0 / [period [rises $d col1] 1e-9]}]
    set fb [expr {1.0 / [period [rises $d col2] 1e-9]}]
    set fc [expr {1.0 / [period [rises $d col3] 1e-9]}]
    set fd [expr {1.0 / [period [rises $d col4] 1e-9]}]
    check [format "DCO band 0 fine 128: %.6f GHz = 3.3 GHz within 2e-4" [expr {$fa/1e9}]] \
        [near [expr {$fa / 3.3e9}] 1 2e-4]
    check [format "DCO band 29 fine 131: %.6f GHz = model within 2e-4" [expr {$fb/1e9}]] \
        [near [expr {$fb / [f_model 29 131]}] 1 2e-4]
    check [format "DCO fine 200 lowers f by 69 codes: %.2f MHz (model %.2f)" \
               [expr {($fb - $fc)/1e6}] [expr {([f_model 29 131] - [f_model 29 200])/1e6}]] \
        [near [expr {$fb - $fc}] [expr {[f_model 29 131] - [f_model 29 200]}] 2e6]
    check [format "DCO band 30 raises f by 1.5 %%: %.4f" [expr {$fd / $fb}]] [near [expr {$fd / $fb}] 1.015 2e-4]
    set vmax 0.0
    foreach v [dict get $d col5] { if {$v > $vmax} { set vmax $v } }
    check [format "DCO en = 0: clock held low (max %.4f V)" $vmax] [expr {$vmax < 0.035}]
    set e [rises $d col2]
    check [format "DCO first edge a quarter period after en (%.1f ps)" [expr {([lindex $e 0] - 0.11e-9)*1e12}]] \
        [near [lindex $e 0] [expr {0.11e-9 + 0.25 / $fb}] 3e-12]
}

# ---------------------------------------------------------------- divider (model/div_beh.v)
# DCO at 5.0788 GHz (T = 196.90 ps); rising edges n = 1, 2, ... at about 0.159 ns + (n-1)*T.
# Latency 0 (the transistor divider's): div_r rises on edge 1 (first count) and each div_r
# edge samples the ratio for the interval that it starts: edges 1, 16, 31, 46, 61, 86, 111 ...
# with p = 15 -> 25 at 11.4 ns (between the div_r edges at DCO edges 46 and 61, 9.02 and
# 11.97 ns): edge 61 samples 25, so the interval 46 -> 61 is 15 and 61 -> 86 is 25.
set body "ven en 0 pwl(0 0 0.1n 0 0.12n 0.7)\n[dco_inst a 29 131 en]\n"
append body "[code_pwl p 5 {0 15 11.4e-9 25}]\nxdiv vdd 0 ackd p0 p1 p2 p3 p4 divr div_beh\n"
if {[catch {run_deck div $body 28n {v(ackd) v(divr)}} d]} {
    check "divider deck runs ($d)" 0
} else {
    set ck [rises $d col1]
    set T [period $ck 1e-9]
    set dr [rises $d col2]
    set df [falls $d col2]
    set aligned 1
    foreach x $dr {
        set c [last_before $ck $x]
        if {$c eq "" || $x - $c < 1e-12 || $x - $c > 6e-12} { set aligned 0 }
    }
    check "divider: every div_r edge 1..6 ps after a DCO edge" $aligned
    set n {}
    foreach a [lrange $dr 0 end-1] b [lrange $dr 1 end] { lappend n [expr {round(($b - $a) / $T)}] }
    check "divider: intervals 15 15 15 15 25 25 ... ($n)" \
        [expr {[lrange $n 0 5] eq {15 15 15 15 25 25}}]
    set k 0
    while {[lindex $dr $k] < 11.4e-9} { incr k }
    set ok [expr {[near [expr {[lindex $dr $k] - [lindex $dr $k-1]}] [expr {15 * $T}] 2e-12]
                  && [near [expr {[lindex $dr $k+1] - [lindex $dr $k]}] [expr {25 * $T}] 2e-12]}]
    check "divider: a ratio sampled on edge k sets the interval k -> k+1 (latency 0)" $ok
    set hi [expr {[lindex $df 2] - [lindex $dr 2]}]
    check [format "divider: div_r high for 3 DCO cycles (%.2f T)" [expr {$hi / $T}]] [near $hi [expr {3 * $T}] 2e-12]
}

# ---------------------------------------------------------------- PG + DTC (model/pgdtc_beh.v)
# Ratio 20: div_r on DCO edges 1, 21, 41, ...; the code steps 0 -> 175 at 21.8 ns and -> 88
# at 41.5 ns, both mid-way between div_r edges. The code sampled on div_r edge k is used by
# the DTC edge of div_r edge k + 1. Delay from the DCO edge under div_r to dtc_out:
#   11*T + tau_th/8 - code*T/128 (tau_th = 3400 ps): 0 -> 2591, 175 -> 2322, 88 -> 2456 ps.
set body "ven en 0 pwl(0 0 0.1n 0 0.12n 0.7)\n[dco_inst a 29 131 en]\n[code_src p 20 5]\n"
append body "[code_pwl s 4 {0 0 21.8e-9 10 41.5e-9 5}]\n[code_pwl df 4 {0 0 21.8e-9 15 41.5e-9 8}]\n"
append body "xdiv vdd 0 ackd p0 p1 p2 p3 p4 divr div_beh\n"
append body "xpg vdd 0 ackp divr s0 s1 s2 s3 df0 df1 df2 df3 dtc pgdtc_beh\n"
if {[catch {run_deck pgdtc $body 62n {v(ackp) v(divr) v(dtc)}} d]} {
    check "PG+DTC deck runs ($d)" 0
} else {
    set ck [rises $d col1]
    set T [period $ck 1e-9]
    set dr [rises $d col2]
    set up [rises $d col3]
    set dn [falls $d col3]
    proc code_at {t} { expr {$t < 21.8e-9 ? 0 : ($t < 41.5e-9 ? 175 : 88)} }
    set worst 0.0; set seen {}
    for {set k 2} {$k < [llength $dr] - 1} {incr k} {
        set tap0 [last_before $ck [lindex $dr $k]]
        set code [code_at [lindex $dr $k-1]]
        set exp [expr {11 * $T + 3400e-12 / 8 - $code * $T / 128}]
        set got ""
        foreach u $up { if {$u > $tap0 && $u < $tap0 + 18 * $T} { set got [expr {$u - $tap0}] } }
        if {$got eq ""} { set worst 1; continue }
        if {abs($got - $exp) > $worst} { set worst [expr {abs($got - $exp)}] }
        if {$code ni $seen} { lappend seen $code }
    }
    check [format "DTC delay = 11T + tau_th/8 - code*T/128 within 1 ps (worst %.3f ps)" [expr {$worst*1e12}]] \
        [expr {$worst <= 1e-12}]
    check "DTC: codes 0, 175 and 88 all seen, each on the edge after its sampling" [expr {[lsort -integer $seen] eq {0 88 175}}]
    # dtc_out falls at tap 4 of the next div_r cycle (3 ps of bridges after the DCO edge)
    set worstf 0.0
    foreach x [lrange $dn 1 end-1] {
        set k 0
        while {$k < [llength $dr] && [lindex $dr $k] < $x} { incr k }
        set tap0 [last_before $ck [lindex $dr $k-1]]
        set e [expr {abs($x - $tap0 - 4 * $T - 3e-12)}]
        if {$e > $worstf} { set worstf $e }
    }
    check [format "dtc_out falls at tap 4 of the next div_r cycle (worst %.2f ps)" [expr {$worstf*1e12}]] \
        [expr {$worstf <= 1.5e-12}]
}

# ---------------------------------------------------------------- BBPD (model/bbpd_beh.v)
# The reference rises at 2 + 4k ns (20 ps edges); dtc_out (2 ps edges) rises off_k from where
# ref_clk is expected to cross vdd/2 (13 ps after ref_in's ramp starts) and falls 2 ns later.
# late must be 1 exactly where the measured dtc_out edge comes after the ref_clk edge, and it
# must change only after the falling edge of ref_clk.
set offs {-30e-12 30e-12 -6e-12 6e-12 -3e-12 3e-12 40e-12 -40e-12}
set pts "0 0"
for {set k 0} {$k < [llength $offs]} {incr k} {
    set t [expr {2e-9 + 4e-9 * $k + 13e-12 + [lindex $offs $k]}]
    append pts " [expr {$t - 1e-12}] 0 [expr {$t + 1e-12}] 0.7 [expr {$t + 2e-9}] 0.7 [expr {$t + 2.002e-9}] 0"
}
set body "vref ref_in 0 pulse(0 0.7 2n 20p 20p 1.98n 4n)\nvdtc dtc 0 pwl($pts)\n"
append body "xpd vdd 0 ref_in dtc ref_clk late bbpd_beh\n"
if {[catch {run_deck bbpd $body 34n {v(ref_clk) v(dtc) v(late)}} d]} {
    check "BBPD deck runs ($d)" 0
} else {
    set rc [rises $d col1]
    set rf [falls $d col1]
    set dt [rises $d col2]
    set t [dict get $d time]; set lv [dict get $d col3]
    proc value_at {t lv x} {
        set i 0
        while {$i < [llength $t] - 1 && [lindex $t $i+1] <= $x} { incr i }
        lindex $lv $i
    }
    set ok 1; set msg {}
    for {set k 0} {$k < [llength $offs]} {incr k} {
        set e [expr {[lindex $dt $k] - [lindex $rc $k]}]
        set late [expr {[value_at $t $lv [expr {[lindex $rc $k] + 3e-9}]] > 0.35}]
        lappend msg [format "%+.1f:%d" [expr {$e * 1e12}] $late]
        if {$late != ($e > 0)} { set ok 0 }
    }
    check "BBPD: late = 1 exactly where dtc_out comes after ref_clk ($msg)" $ok
    # late's bridge starts its ramp with ref_clk's: the two cross vdd/2 together
    set okr 1; set lt [concat [rises $d col3] [falls $d col3]]
    foreach x $lt {
        set near_fall 0
        foreach f $rf { if {abs($x - $f) <= 2e-12} { set near_fall 1 } }
        if {!$near_fall} { set okr 0 }
    }
    check "BBPD: late changes only with a falling edge of ref_clk ([llength $lt] changes)" \
        [expr {$okr && [llength $lt] >= 5}]
}

puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
