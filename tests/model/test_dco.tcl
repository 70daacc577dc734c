# Tests of the Verilog-A DCO's numerics (model/dco_va.va): its state is its phase, so its
# frequency must not follow the solver's step pattern (review finding R16), and a time point
# must land just past each rising crossing, where a co-simulated block's adc_bridge sees it.
# Short ngspice decks at the model deck's largest step (4 ps), the DCO's internal phase node
# written beside its clock:
# 1. the DCO alone at band 29, fine 130 (196.855 ps by the law), then beside pulse sources of
#    53 ps, 37 ps and 4 ns period (each alone, then all three): the mean periods agree within
#    1 ppm; each matches the law's 1/f within 1 ppm (a fine code is about 200 ppm, so a wrong
#    sign of the fine step or a factor of 2 fails), and so does the period law at band 45,
#    fine 156; the clock rises through vdd/2 at each whole phase (within 0.5 ps), one edge a
#    cycle, and the first time point past each crossing with the clock above vdd/2 comes at
#    most tland (0.1 ps, 1 fs spare) after it, at tland in the DCO alone;
# 2. en low, high, low (from an arbitrary phase) and high again: the clock low while en is low
#    (from 0.3 ns after it falls), and the first rising edge a quarter period after en rises
#    through vdd/2, both times, within 0.5 ps.
# Needs `make -C model`. Prints "N passed, M failed"; exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts loop_beh.tcl]
source [file join $root scripts model_char.tcl]
source [file join $here harness.tcl]

set run [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rufel_test_dco]
file mkdir $run
set fh [open [file join $run .spiceinit] w]; puts $fh "set num_threads=1"; close $fh

set VDD 0.7
set TLAND 0.1e-12
# One deck: the DCO (card params) at band b, fine f, en from the PWL points en_pwl, with the
# extra lines; to tstop at the model deck's 4 ps step. Returns a dict time, ck, p (V(p) =
# phase + 1/4) and cpu.
proc dco_deck {tag params b f en_pwl extra tstop} {
    global root run VDD
    set dat [file join $run $tag.dat]
    file delete -force $dat
    set text "dco test $tag\nvdd vdd 0 $VDD\nven en 0 pwl($en_pwl)\n[code_src bd $b 6]\n[code_src fn $f 8]\n"
    append text "ndco vdd 0 en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 ck ckp cko dco_t\n"
    append text ".model dco_t dco_va $params\ncck ck 0 0.3f\n$extra\n.option method=trap\n"
    append text ".control\npre_osdi [file join $root model build dco_va.osdi]\n"
    append text "tran 4p $tstop 0 4p\nwrdata $dat v(ck) v(ndco#p)\n.endc\n.end\n"
    set cpu [loopbeh::run_ngspice $run $tag $text]
    set d [edges::read_wrdata $dat 2]
    set t [dict get $d time]
    if {[lindex $t end] < [string map {n e-9} $tstop] * (1 - 1e-9)} { error "dco deck $tag stopped at [lindex $t end] s" }
    dict create time $t ck [dict get $d col1] p [dict get $d col2] cpu $cpu
}
# The rising crossings of a deck from t0 on: {true seen interp}, true where the phase reaches
# a whole cycle (linear between time points: exact at a constant f), seen the first time point
# at or after it with the clock above vdd/2 (what an adc_bridge sees), interp the clock's own
# crossing of vdd/2 (linear between points). Fails unless each has the same count.
proc crossings {d t0} {
    global VDD
    set ts [dict get $d time]; set ck [dict get $d ck]; set p [dict get $d p]
    set tru {}; set seen {}
    set n [llength $ts]
    set pend 0
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $ts $i-1]; set tb [lindex $ts $i]
        set fa [expr {[lindex $p $i-1] - 0.25}]; set fb [expr {[lindex $p $i] - 0.25}]
        if {$tb > $t0 && floor($fb) > floor($fa)} {
            if {floor($fb) - floor($fa) > 1} { error "crossings: two cycles in one step at $tb s" }
            set k [expr {floor($fb)}]
            lappend tru [expr {$ta + ($k - $fa) / ($fb - $fa) * ($tb - $ta)}]
            set pend 1
        }
        if {$pend && [lindex $ck $i] > $VDD / 2} { lappend seen $tb; set pend 0 }
    }
    set it {}
    foreach x [edges::crossings $ts $ck [expr {$VDD / 2}] rise] { if {$x > $t0} { lappend it $x } }
    if {[llength $seen] != [llength $tru] || [llength $it] != [llength $tru]} {
        error "crossings: [llength $tru] whole cycles, [llength $seen] seen, [llength $it] clock edges"
    }
    list $tru $seen $it
}
# mean period (s): least-squares slope of edge times over their index
proc mean_period {edges} {
    set k {}; for {set i 0} {$i < [llength $edges]} {incr i} { lappend k $i }
    lindex [char::lsq $k $edges] 1
}
# the law's frequency (model/dco_va.va's equations, typed from its header)
proc f_freq_law {b f} {
    set fc [expr {3.3e9 * pow(1.015, $b)}]
    expr {$fc - 1e6 * pow($fc / 5e9, 2) * ($f - 128)}
}
proc f_per_law {b f} {
    expr {1.0 / (260e-12 - 1.5e-12 * $b + 0.002e-12 * $b * $b + (50e-15 + 0.2e-15 * $b) * ($f - 128))}
}

# ---------------------------------------------------------------- 1: step-pattern independence
set FLAW "f_b0=3.3e9 r_band=1.015 kdco_ref=1e6 kexp=2"
set PLAW "per_b0=260e-12 per_b1=-1.5e-12 per_b2=0.002e-12 kper0=50e-15 kper1=0.2e-15"
set EN "0 0 0.1n 0 0.12n $VDD"
set p53 "vp53 n53 0 pulse(0 $VDD 10p 5p 5p 21.5p 53p)\nrp53 n53 0 1k"
set p37 "vp37 n37 0 pulse(0 $VDD 7p 4p 4p 14.5p 37p)\nrp37 n37 0 1k"
set p4n "vp4n n4n 0 pulse(0 $VDD 1n 20p 20p 1.98n 4n)\nrp4n n4n 0 1k"
set cases [list alone $FLAW {} pulse53 $FLAW $p53 pulse37 $FLAW $p37 pulse4n $FLAW $p4n \
               pulse_all $FLAW "$p53\n$p37\n$p4n" perlaw $PLAW {}]
set per {}; set cpu 0.0
foreach {tag params extra} $cases {
    set b [expr {$tag eq "perlaw" ? 45 : 29}]
    set f [expr {$tag eq "perlaw" ? 156 : 130}]
    if {[catch {
        set d [dco_deck $tag $params $b $f $EN $extra 40n]
        lassign [crossings $d 0.5e-9] tru seen it
    } e]} {
        check "DCO deck $tag runs and its crossings read ($e)" 0
        continue
    }
    set cpu [expr {$cpu + [dict get $d cpu]}]
    set T [mean_period $seen]
    dict set per $tag $T
    set want [expr {1.0 / ($tag eq "perlaw" ? [f_per_law $b $f] : [f_freq_law $b $f])}]
    check [format "DCO %s: mean period %.6f ps against the law's %.6f ps within 1 ppm (%+.4f ppm, %d edges)" \
               $tag [expr {$T * 1e12}] [expr {$want * 1e12}] [expr {($T / $want - 1) * 1e6}] [llength $seen]] \
        [expr {abs($T / $want - 1) <= 1e-6 && [llength $seen] > 150}]
    set lo 1.0; set hi -1.0
    foreach x $tru s $seen {
        set l [expr {$s - $x}]
        if {$l < $lo} { set lo $l }
        if {$l > $hi} { set hi $l }
    }
    check [format "DCO %s: the first time point past each crossing %.4f to %.4f ps after it (at most tland%s)" \
               $tag [expr {$lo * 1e12}] [expr {$hi * 1e12}] [expr {$tag in {alone perlaw} ? ", at tland alone" : ""}]] \
        [expr {$lo > 0 && $hi <= $TLAND + 1e-15 && ($tag ni {alone perlaw} || $lo >= $TLAND - 1e-15)}]
    set worst 0.0
    foreach x $tru c $it { if {abs($c - $x) > $worst} { set worst [expr {abs($c - $x)}] } }
    check [format "DCO %s: the clock rises through vdd/2 at each whole phase (worst %.3f ps)" $tag [expr {$worst * 1e12}]] \
        [expr {$worst <= 0.5e-12}]
}
if {[dict exists $per alone]} {
    foreach tag {pulse53 pulse37 pulse4n pulse_all} {
        if {![dict exists $per $tag]} continue
        set r [expr {[dict get $per $tag] / [dict get $per alone] - 1}]
        check [format "DCO beside %s: the mean period agrees with the DCO alone within 1 ppm (%+.4f ppm)" $tag [expr {$r * 1e6}]] \
            [expr {abs($r) <= 1e-6}]
    }
}

# ---------------------------------------------------------------- 2: enable
# en rises through vdd/2 at 1.01 ns, falls at 6.31 ns (an arbitrary phase), rises at 8.01 ns.
set ton1 1.01e-9; set toff 6.31e-9; set ton2 8.01e-9
set enp "0 0 1n 0 1.02n $VDD 6.3n $VDD 6.32n 0 8n 0 8.02n $VDD"
if {[catch {
    set d [dco_deck en $FLAW 29 130 $enp {} 12n]
    lassign [crossings $d 0] tru seen it
} e]} {
    check "DCO enable deck runs and its crossings read ($e)" 0
} else {
    set cpu [expr {$cpu + [dict get $d cpu]}]
    set T [expr {1.0 / [f_freq_law 29 130]}]
    set vmax1 0.0; set vmax2 0.0
    foreach t [dict get $d time] v [dict get $d ck] {
        if {$t < $ton1 - 0.5e-12 && $v > $vmax1} { set vmax1 $v }
        if {$t > $toff + 0.3e-9 && $t < $ton2 - 0.5e-12 && $v > $vmax2} { set vmax2 $v }
    }
    check [format "DCO en low from the start: the clock low (max %.4f V)" $vmax1] [expr {$vmax1 < 0.05 * $VDD}]
    check [format "DCO en low after running: the clock low from 0.3 ns after en falls (max %.4f V)" $vmax2] \
        [expr {$vmax2 < 0.05 * $VDD}]
    foreach ton [list $ton1 $ton2] what {"at the start" "after the hold"} {
        set first ""
        foreach x $it { if {$x > $ton} { set first $x; break } }
        set ok [expr {$first ne "" && abs($first - $ton - $T / 4) <= 0.5e-12}]
        check [format "DCO first rising edge %s a quarter period (%.2f ps) after en rises (%s ps)" $what \
                   [expr {$T / 4 * 1e12}] [expr {$first eq "" ? "none" : [format %.2f [expr {($first - $ton) * 1e12}]]}]] $ok
    }
    set nhold 0
    foreach x $it { if {$x > $toff && $x < $ton2} { incr nhold } }
    check "DCO no rising edge while en is low ($nhold)" [expr {$nhold == 0}]
}
puts [format "DCO decks: %.1f s of ngspice CPU" $cpu]

puts "test_dco: $passed passed, $failed failed"
if {$failed} { exit 1 }
