# Tests of the transistor loop run's measurements (scripts/loopmeas.tcl): the reference's
# placement, the divider's count, the decisions' sign and the fine code's direction, on
# made-up edges with known answers. Exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loopmeas.tcl]
set failures 0
proc check {name ok} {
    global failures
    if {$ok} { puts "ok   $name" } else { puts "FAIL $name"; incr failures }
}
proc fails {script} { expr {[catch {uplevel 1 $script}] == 1} }
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc seq {from step n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {$from + $k * $step}] }
    return $out
}

# ---- placement ----
# DCO edges every 200 ps (not 197: a factor in the period shows), fcw 20: reference period
# 4 ns; DTC edges 4 ns apart, the last at 15 ns; aim +6 ps, buffer delay 20 ps.
set dco [seq 2e-9 200e-12 60]
set dtc {3e-9 7e-9 11e-9 15e-9}
set p [loopmeas::place $dtc $dco 20 6e-12 20e-12 16e-9]
check "place: DCO period 200 ps" [near [dict get $p tdco] 200e-12 1e-18]
check "place: reference period fcw times it, 4 ns" [near [dict get $p tref] 4e-9 1e-17]
check "place: the next DTC edge, 19 ns (m = 1)" [expr {[dict get $p m] == 1 && [near [dict get $p target] 19e-9 1e-17]}]
check "place: the source edge aim + buffer before it, 18.974 ns" [near [dict get $p tr0] 18.974e-9 1e-17]
# a later lead-in leaves no quarter period before that edge: the one after it
set p2 [loopmeas::place $dtc $dco 20 6e-12 20e-12 18.5e-9]
check "place: a late lead-in takes the edge after (m = 2, 23 ns)" [expr {[dict get $p2 m] == 2 && [near [dict get $p2 target] 23e-9 1e-17]}]
check "place: a negative aim puts the reference after the DTC edge" \
    [near [dict get [loopmeas::place $dtc $dco 20 -6e-12 20e-12 16e-9] tr0] 18.986e-9 1e-17]
check "place: the last DTC interval 60 ps off (modulator not running) fails" \
    [fails {loopmeas::place {3e-9 7e-9 11e-9 15.06e-9} $dco 20 6e-12 20e-12 16e-9}]
check "place: the last DTC interval 3 ps off fails" \
    [fails {loopmeas::place {3e-9 7e-9 11e-9 15.003e-9} $dco 20 6e-12 20e-12 16e-9}]
check "place: an earlier interval off (the modulator's first step) is taken" \
    [near [dict get [loopmeas::place {3e-9 6.96e-9 10.96e-9 14.96e-9} $dco 20 6e-12 20e-12 16e-9] target] 18.96e-9 1e-17]
check "place: two DTC edges are too few" [fails {loopmeas::place {11e-9 15e-9} $dco 20 6e-12 20e-12 16e-9}]
check "place: DTC edges after the lead-in don't count" [fails {loopmeas::place {11e-9 15e-9 19e-9} $dco 20 6e-12 20e-12 16e-9}]
check "place: a lead-in far past the last edge fails" [fails {loopmeas::place $dtc $dco 20 6e-12 20e-12 24e-9}]
check "place: ten DCO edges are too few" [fails {loopmeas::place $dtc [lrange $dco 0 9] 20 6e-12 20e-12 16e-9}]
# A ring settling from power-up: the period 200 ps plus 4 ps * exp(-(t - 2 ns)/1 ns); the
# placement takes the last 10 ns before the lead-in's end (200.008 ps), not the mean from the
# first edge (200.32 ps: a reference slipping 6 ps a cycle at fcw 20)
set dset {}
set te 2e-9
while {$te < 16e-9} { lappend dset $te; set te [expr {$te + 200e-12 + 4e-12 * exp(-($te - 2e-9) / 1e-9)}] }
set ps [loopmeas::place $dtc $dset 20 6e-12 20e-12 16e-9]
check "place: a settling ring's period from the last 10 ns, 200.008 ps" [near [dict get $ps tdco] 200.008e-12 0.002e-12]
check "place: the window is an argument (5 ns: 200.001 ps; 13 ns: 200.125 ps)" \
    [expr {[near [dict get [loopmeas::place $dtc $dset 20 6e-12 20e-12 16e-9 0.1e-9 2e-12 5e-9] tdco] 200.001e-12 0.001e-12]
           && [near [dict get [loopmeas::place $dtc $dset 20 6e-12 20e-12 16e-9 0.1e-9 20e-12 13e-9] tdco] 200.125e-12 0.002e-12]}]
check "place: DCO edges after the lead-in's end don't count" \
    [near [dict get [loopmeas::place $dtc [concat $dset [seq 16.01e-9 190e-12 20]] 20 6e-12 20e-12 16e-9] tdco] 200.008e-12 0.002e-12]
check "place: fewer than 20 DCO edges in the window fail" [fails {loopmeas::place $dtc $dset 20 6e-12 20e-12 16e-9 0.1e-9 2e-12 3e-9}]

# ---- count (files: DCO clock 200 ps, div_r, p0..p4, late) ----
# good: div_r edges 20, 21, 20 DCO cycles apart with ratios 20, 21, 20 on p at their edges
set c [edges::read_wrdata [file join $here cases loop_count_good.dat] 8]
set pb [list [dict get $c col3] [dict get $c col4] [dict get $c col5] [dict get $c col6] [dict get $c col7]]
lassign [loopmeas::count_errors [dict get $c time] [dict get $c col1] [dict get $c col2] $pb 0.35 0.5e-9] n e notes
check "count: three intervals counted" [expr {$n == 3}]
check "count: no error when the counts match the ratios" [expr {$e == 0}]
# the same with the p bits in the other order (MSB first): ratios 5, 21, 5 read, errors
lassign [loopmeas::count_errors [dict get $c time] [dict get $c col1] [dict get $c col2] [lreverse $pb] 0.35 0.5e-9] n e notes
check "count: p bits in the wrong order give errors" [expr {$e >= 2}]
# short: the second interval has 19 cycles for ratio 21
set c2 [edges::read_wrdata [file join $here cases loop_count_short.dat] 8]
set pb2 [list [dict get $c2 col3] [dict get $c2 col4] [dict get $c2 col5] [dict get $c2 col6] [dict get $c2 col7]]
lassign [loopmeas::count_errors [dict get $c2 time] [dict get $c2 col1] [dict get $c2 col2] $pb2 0.35 0.5e-9] n e notes
check "count: a 19-cycle interval for ratio 21 is one error" [expr {$n == 3 && $e == 1}]
check "count: it names interval 1" [string match "interval 1 has 19 DCO cycles, ratio 21" [lindex $notes 0]]
check "count: a garbled file fails" [fails {edges::read_wrdata [file join $here cases edges_garbled.dat] 8}]
check "count: a file of too few columns fails" [fails {edges::read_wrdata [file join $here cases edges_good.dat] 8}]

# ---- decisions: late (column 8 of the count file) is high from 5 to 9 ns ----
set pairs {{2e-9 4e-12} {6e-9 -5e-12} {10e-9 1e-12}}
set dec [loopmeas::decisions $pairs [dict get $c time] [dict get $c col8] 0.35 50e-12]
check "decisions: read before the next edge: 1 (at 6 ns), 0 (at 10 ns)" [expr {$dec eq {1 0}}]

# ---- sign ----
lassign [loopmeas::sign_errors {{0 5e-12} {4e-9 -4e-12} {8e-9 0}} {1 0} 3e-12] j w
check "sign: +5 ps late, -4 ps early: two judged, none wrong" [expr {$j == 2 && $w == 0}]
lassign [loopmeas::sign_errors {{0 5e-12} {4e-9 -4e-12} {8e-9 0}} {0 1} 3e-12] j w
check "sign: both decisions the wrong way: two wrong" [expr {$j == 2 && $w == 2}]
lassign [loopmeas::sign_errors {{0 5e-12} {4e-9 -4e-12} {8e-9 0}} {1 1} 3e-12] j w
check "sign: only the second wrong (unequal errors, this order)" [expr {$w == 1}]
lassign [loopmeas::sign_errors {{0 -4e-12} {4e-9 5e-12} {8e-9 0}} {1 1} 3e-12] j w
check "sign: only the first wrong (the other order)" [expr {$w == 1}]
lassign [loopmeas::sign_errors {{0 2e-12} {4e-9 -2.5e-12} {8e-9 0}} {0 1} 3e-12] j w
check "sign: errors under the margin are not judged" [expr {$j == 0 && $w == 0}]
check "sign: a decision list of the wrong length fails" [fails {loopmeas::sign_errors {{0 5e-12} {4e-9 1e-12}} {1 0} 3e-12}]

# ---- direction ----
# Reference edges every 4 ns; the fine code steps right after each edge, the DCO's period
# follows it (a higher code lowers the frequency: period = 190 ps + code * 0.05 ps), or
# against it (an inverted DAC).
proc fine_case {codes {sign 1}} {
    set tref 4e-9
    set pairs {}
    for {set m 0} {$m < [llength $codes]} {incr m} { lappend pairs [list [expr {$m * $tref}] 0.0] }
    # the code, bits MSB first, sampled at its steps (10 ps after each edge)
    set t {}; set bits {}
    for {set b 0} {$b < 8} {incr b} { lappend bits {} }
    set tc 0.0
    foreach code $codes m [seq 0 1 [llength $codes]] {
        foreach tt [list [expr {$m * $tref + 10e-12}] [expr {$m * $tref + 20e-12}]] {
            set v [expr {$tt == $m * $tref + 10e-12 && $m > 0 ? [lindex $codes $m-1] : $code}]
            lappend t $tt
            for {set b 0} {$b < 8} {incr b} {
                lset bits $b [concat [lindex $bits $b] [expr {(($v >> (7 - $b)) & 1) * 0.7}]]
            }
        }
    }
    lappend t [expr {[llength $codes] * $tref}]
    for {set b 0} {$b < 8} {incr b} { lset bits $b [concat [lindex $bits $b] [lindex $bits $b end]] }
    # DCO edges: in reference cycle m the period set by code m
    set dco {}
    set te 0.0
    foreach code $codes m [seq 0 1 [llength $codes]] {
        set per [expr {190e-12 + $sign * $code * 0.05e-12}]
        while {$te < ($m + 1) * $tref} { lappend dco $te; set te [expr {$te + $per}] }
    }
    list $pairs $t $bits $dco
}
# late = 1 at edge 1 (code 150 -> 147, down), late = 0 at edge 2 (147 -> 150, up), late = 0 at
# edge 3 (150 -> 151: one code, not judged)
lassign [fine_case {150 150 147 150 151}] pairs t bits dco
lassign [loopmeas::fine_moves $pairs {0 1 0 0} $t $bits $dco 0.35 50e-12 0.3e-9] j wc wd notes
check "direction: two moves judged (the one-code move not)" [expr {$j == 2}]
check "direction: moves that follow the decisions: no error" [expr {$wc == 0 && $wd == 0}]
lassign [loopmeas::fine_moves $pairs {0 0 1 0} $t $bits $dco 0.35 50e-12 0.3e-9] j wc wd notes
check "direction: decisions the other way: both moves wrong, code and DCO" [expr {$j == 2 && $wc == 2 && $wd == 2}]
lassign [loopmeas::fine_moves $pairs {0 1 1 0} $t $bits $dco 0.35 50e-12 0.3e-9] j wc wd notes
check "direction: only the second decision wrong (unequal moves, this order)" [expr {$wc == 1 && $wd == 1}]
check "direction: it names edge 3 (the update after reference edge 2)" [string match "edge 3: *" [lindex $notes 0]]
lassign [fine_case {150 150 153 150 151}] pairs t bits dco
lassign [loopmeas::fine_moves $pairs {0 1 1 0} $t $bits $dco 0.35 50e-12 0.3e-9] j wc wd notes
check "direction: a code moving up after late = 1 is wrong (the other order)" [expr {$wc == 1 && $wd == 1}]
# the code moves the right way, the DCO the wrong way (an inverted fine path)
lassign [fine_case {150 150 147 150 151} -1] pairs t bits dco
lassign [loopmeas::fine_moves $pairs {0 1 0 0} $t $bits $dco 0.35 50e-12 0.3e-9] j wc wd notes
check "direction: an inverted DAC: the code right, the DCO wrong" [expr {$j == 2 && $wc == 0 && $wd == 2}]
check "direction: a decision list of the wrong length fails" [fails {loopmeas::fine_moves $pairs {0 1} $t $bits $dco 0.35 50e-12 0.3e-9}]
check "direction: no DCO edges fails" [fails {loopmeas::fine_moves $pairs {0 1 0 0} $t $bits {} 0.35 50e-12 0.3e-9}]

# ---- the loop filter's law (pi_law) ----
# The codes a correct loop filter gives (rtl/rufel_pi.sv written out again here): reset code
# floor(i0), then one update a reference edge from edge `first`, e = -1 after late = 1.
proc law_codes {i0 alpha beta decs first n {sign 1}} {
    set codes {}
    for {set k 0} {$k < $first} {incr k} { lappend codes [expr {int(floor($i0))}] }
    set integ $i0; set r 0.0
    foreach d [lrange $decs [expr {$first - 1}] end] {
        set e [expr {$sign * ($d ? -1 : 1)}]
        set integ [expr {$integ + $alpha * $e}]
        set v [expr {$integ + $beta * $e + $r}]
        set fn [expr {int(floor($v))}]
        set r [expr {$v - $fn}]
        lappend codes $fn
    }
    lrange $codes 0 [expr {$n - 1}]
}
set decs {1 1 1 1 0 1 0 0 1 1}
set a [expr {3.0 / 32}]
set good [law_codes 158 $a 1.5 $decs 2 11]
lassign [fine_case $good] pairs t bits dco
lassign [loopmeas::pi_law $pairs $decs $t $bits 0.35 50e-12 0.3e-9 158 $a 1.5 2] j w notes
check "law: the filter's own codes: 9 updates judged, none wrong" [expr {$j == 9 && $w == 0}]
lassign [fine_case [law_codes 158 $a 1.5 $decs 2 11 -1]] pairs t bits dco
lassign [loopmeas::pi_law $pairs $decs $t $bits 0.35 50e-12 0.3e-9 158 $a 1.5 2] j w notes
check "law: a filter with its sign inverted is wrong from the first update" [expr {$w >= 1 && [string match "edge 2: *" [lindex $notes 0]]}]
# all decisions late, as in a slow start from a positive step: the per-step rule sees moves of
# one code only, the law sees every one
set late10 {1 1 1 1 1 1 1 1 1 1}
lassign [fine_case [law_codes 158 $a 1.5 $late10 2 11 -1]] pairs t bits dco
lassign [loopmeas::pi_law $pairs $late10 $t $bits 0.35 50e-12 0.3e-9 158 $a 1.5 2] j w notes
check "law: inverted, all decisions late: wrong" [expr {$w >= 1}]
lassign [loopmeas::fine_moves $pairs $late10 $t $bits $dco 0.35 50e-12 0.3e-9] jm wc wd notes
check "law: (the per-step rule alone judges none of those one-code moves)" [expr {$jm == 0}]
lassign [loopmeas::pi_law $pairs $late10 $t $bits 0.35 50e-12 0.3e-9 158 $a 1.5 1] j w notes
check "law: the updates one edge early (first = 1) is wrong" [expr {$w >= 1}]
lassign [fine_case [law_codes 158 $a 1.5 $decs 2 11]] pairs t bits dco
lassign [loopmeas::pi_law $pairs $decs $t $bits 0.35 50e-12 0.3e-9 158 $a 1.5 3] j w notes
check "law: the updates one edge late (first = 3) is wrong" [expr {$w >= 1}]
# one code off at one update, either way
foreach off {1 -1} {
    set bad $good
    lset bad 6 [expr {[lindex $bad 6] + $off}]
    lassign [fine_case $bad] pairs t bits dco
    lassign [loopmeas::pi_law $pairs $decs $t $bits 0.35 50e-12 0.3e-9 158 $a 1.5 2] j w notes
    check "law: one code off ($off) at edge 6 is wrong there" [expr {$w >= 1 && [string match "edge 6: *" [lindex $notes 0]]}]
}
lassign [fine_case [lreplace $good 1 1 157]] pairs t bits dco
lassign [loopmeas::pi_law $pairs $decs $t $bits 0.35 50e-12 0.3e-9 158 $a 1.5 2] j w notes
check "law: a code off the preset before the first update is wrong" [expr {$w >= 1}]
check "law: a first update outside the edges fails" [fails {loopmeas::pi_law $pairs $decs $t $bits 0.35 50e-12 0.3e-9 158 $a 1.5 11}]

# ---- model agreement ----
check "agreement: largest difference 1.4 ps of a 7 ps step is 20 %" \
    [near [loopmeas::agreement {7 5 3 1} {7 5.2 4.4 1.5} 7] 20.0 1e-9]
check "agreement: the same differences in the other order" \
    [near [loopmeas::agreement {7 5.2 4.4 1.5} {7 5 3 1} 7] 20.0 1e-9]
check "agreement: the largest one wherever it is (first edge)" \
    [near [loopmeas::agreement {7 5 3 1} {5.6 5 3 1} 7] 20.0 1e-9]
check "agreement: a negative step is a step of its size" \
    [near [loopmeas::agreement {-7 -5} {-7 -4.3} -7] 10.0 1e-9]
check "agreement: courses of different lengths fail" [fails {loopmeas::agreement {7 5 3} {7 5} 7}]
check "agreement: a zero step fails" [fails {loopmeas::agreement {7 5} {7 5} 0}]

# ---- value_at ----
check "value_at: between samples" [near [loopmeas::value_at {0 1 2} {0 10 20} 1.5] 15 1e-12]
check "value_at: outside the data fails" [fails {loopmeas::value_at {0 1 2} {0 10 20} 3}]

# ---- the precharge generator's delays (scripts/loop_settle.tcl, settle::pg_delays_from) ----
# A made-up pg deck's data file: ck every 200 ps (rising at k*200 ps), div_r rising 20 ps after
# ck edge 3 + PG_NRAT*(e-1) (event e); each output edge a known delay after its input edge,
# with d_in unequal over the events (56, 58, 57: mean 57) and 1 ps ramps.
source [file join $here .. scripts loop_settle.tcl]
proc pg_case {path {drop ""}} {
    set T 200e-12
    set codes $settle::PG_CODES
    # transitions of each signal: {time level}
    foreach n {ck div pche pch in rst clr xing} { set tr($n) {} }
    for {set i 0} {$i < 15} {incr i} { set tr(th$i) {} }
    set nev [expr {[llength $codes] + 1}]
    for {set k 1} {$k < 3 + $settle::PG_NRAT * $nev} {incr k} {
        lappend tr(ck) [list [expr {$k * $T}] 1] [list [expr {$k * $T + 100e-12}] 0]
    }
    set dfprev 0
    set din {56 58 57}
    lappend tr(rst) [list 1e-12 1]
    if {$drop eq "glitch"} { lappend tr(div) [list 62e-12 1] [list 71e-12 0] }
    for {set e 1} {$e <= $nev} {incr e} {
        set ne [expr {3 + $settle::PG_NRAT * ($e - 1)}]
        set td [expr {$ne * $T + 20e-12}]
        lappend tr(div) [list $td 1] [list [expr {$td + 3 * $T}] 0]
        set c [expr {$e >= 2 ? [lindex $codes $e-2] : 0}]
        set s [expr {min($c >> 4, 10)}]
        set E0 [expr {$ne * $T}]
        set di [expr {$e >= 2 ? [lindex $din $e-2] * 1e-12 : 57e-12}]
        set tin [expr {$E0 + 12 * $T + $di}]
        if {$drop ne "pch_e $e"} { lappend tr(pche) [list [expr {$E0 + (11 - $s) * $T + 61e-12}] 1] }
        lappend tr(pch) [list [expr {$E0 + (12 - $s) * $T + 62e-12}] 1]
        lappend tr(in) [list $tin 1]
        set tx [expr {$tin + 300e-12}]
        lappend tr(xing) [list $tx 1] [list [expr {$tx + 150e-12}] 0]
        set tr0 [expr {$tx + 40e-12}]
        lappend tr(rst) [list [expr {$E0 + 100e-12 + 58e-12}] 0] [list $tr0 1]
        if {$drop ne "pch_e $e"} { lappend tr(pche) [list [expr {$tr0 + 36e-12}] 0] }
        lappend tr(pch) [list [expr {$tr0 + 37e-12}] 0]
        lappend tr(in) [list [expr {$tr0 + 38e-12}] 0]
        lappend tr(clr) [list [expr {$E0 + 4 * $T + 52e-12}] 1] [list [expr {$E0 + 5 * $T + 57e-12}] 0]
        set df [expr {$c & 15}]
        for {set i 0} {$i < 15} {incr i} {
            if {($df > $i) != ($dfprev > $i)} { lappend tr(th$i) [list [expr {$td + 70e-12}] [expr {$df > $i}]] }
        }
        set dfprev $df
    }
    set names {ck div pche pch in rst clr xing}
    for {set i 0} {$i < 15} {incr i} { lappend names th$i }
    set times {0.0}
    foreach n $names {
        foreach x $tr($n) { lappend times [expr {[lindex $x 0] - 0.5e-12}] [expr {[lindex $x 0] + 0.5e-12}] }
    }
    lappend times [expr {(3 + $settle::PG_NRAT * $nev) * $T}]
    set times [lsort -real -unique $times]
    set fh [open $path w]
    foreach t $times {
        set row {}
        foreach n $names {
            set v 0.0
            foreach x $tr($n) {
                lassign $x tt lv
                if {$t >= $tt + 0.5e-12} { set v [expr {0.7 * $lv}] } elseif {$t > $tt - 0.5e-12} {
                    set v [expr {0.7 * ((1 - $lv) + (2 * $lv - 1) * ($t - $tt + 0.5e-12) / 1e-12)}]
                }
            }
            lappend row [format %.6e $t] [format %.6g $v]
        }
        puts $fh [join $row " "]
    }
    close $fh
}
set tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rufel_test_loop_pg]
file mkdir $tmpdir
pg_case [file join $tmpdir good.dat]
set pgd [settle::pg_delays_from [file join $tmpdir good.dat] 0.7 $settle::PG_CODES 200e-12]
set want {d_pche 61 d_pch 62 d_in 57 d_th 70 d_rst 40 d_rel 58 d_off 37 d_clr 52 d_clrf 57}
set ok 1
foreach {k v} $want { if {![near [dict get $pgd $k] $v 0.01]} { set ok 0; puts "  $k [dict get $pgd $k], not $v" } }
check "pg delays: each of the nine from its own input edge (tap 11-s, 12-s, 12, 4, 5; xing; rst; the falling clock)" $ok
check "pg delays: d_in the mean of unequal events (56, 58, 57)" [near [dict get $pgd d_in] 57 0.01]
pg_case [file join $tmpdir glitch.dat] glitch
set pgg [settle::pg_delays_from [file join $tmpdir glitch.dat] 0.7 $settle::PG_CODES 200e-12]
check "pg delays: a 9 ps div_r pulse at power-up is no event (d_pche 61, d_in 57 ps)" \
    [expr {[near [dict get $pgg d_pche] 61 0.01] && [near [dict get $pgg d_in] 57 0.01]}]
pg_case [file join $tmpdir nope.dat] "pch_e 3"
check "pg delays: an event without pch_e's rise fails" [fails {settle::pg_delays_from [file join $tmpdir nope.dat] 0.7 $settle::PG_CODES 200e-12}]
check "pg delays: more codes than events fails" [fails {settle::pg_delays_from [file join $tmpdir good.dat] 0.7 [concat $settle::PG_CODES 7] 200e-12}]
check "pg delays: a garbled file fails" [fails {settle::pg_delays_from [file join $here cases edges_garbled.dat] 0.7 $settle::PG_CODES 200e-12}]
check "pg delays: a missing file fails" [fails {settle::pg_delays_from [file join $tmpdir none.dat] 0.7 $settle::PG_CODES 200e-12}]
check "pg delays: codes paired one event late fail (taps 5 to 10 periods off, whose mean is 0)" \
    [fails {settle::pg_delays_from [file join $tmpdir good.dat] 0.7 {175 88 0} 200e-12}]
# the card: model/beh_cores.sp's pg_core with the delays put in, each once
set ct [settle::cores_text $pgd]
check "cores_text: pg_core takes the delays (d_in 57.00, d_clrf 57.00)" \
    [expr {[string match {*"+d_in=57.00"*} $ct] && [string match {*"+d_clrf=57.00"*} $ct] && [string match {*"+d_rst=40.00"*} $ct]}]
check "cores_text: a delay missing fails" [fails {settle::cores_text [dict remove $pgd d_off]}]
set opl "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\nNo. of Data Rows : 10284\n"
check "log_fault: gmin stepping failed, source stepping found the point: a fault, unless op_steps" \
    [expr {[settle::log_fault $opl] ne "" && [settle::log_fault $opl 1] eq ""}]
check "log_fault: source stepping failed too is a fault with op_steps" \
    [expr {[settle::log_fault [string map {"Source stepping completed" "Warning: source stepping failed"} $opl] 1] ne ""}]
check "log_fault: a timestep stop is a fault with op_steps" \
    [expr {[settle::log_fault "${opl}doAnalyses: TRAN:  Timestep too small; time = 5e-09\n" 1] ne ""}]
check "header_vdd: 0.665 from a header" [expr {[settle::header_vdd [file join $here cases loop_header.spice]] == 0.665}]
check "header_vdd: a header without vdd fails" [fails {settle::header_vdd [file join $here cases edges_good.dat]}]

# ---- the DTC law's points from the pg deck's log (settle::dtc_points_from) ----
# tests/cases/loop_pglog_*.txt: three events (codes 0, 175, 88) at a 196.923 ps clock
proc pglog {name} {
    global here
    set fh [open [file join $here cases loop_pglog_$name.txt]]; set t [read $fh]; close $fh
    return $t
}
set tck0 [expr {1.0 / (20.3125 * 250e6)}]
set dp [settle::dtc_points_from [pglog good] {0 175 88} $tck0]
check "dtc points: codes 0 175 88 with their delays 660.5 390.25 524.0 ps, in order" \
    [expr {[dict get $dp points] eq {{0 660.5} {175 390.25} {88 524.0}}}]
check "dtc points: the clock period 196.923 ps and div_ps 11.25" \
    [expr {[near [dict get $dp tck] 196.923e-12 1e-18] && [near [dict get $dp div_ps] 11.25 1e-9]}]
set dl [char::fit_dtc [dict get $dp points] [dict get $dp tck]]
# least squares through the three points: step 1.54420 ps, kg = step/(196.923/128) = 1.00373
check "dtc points: the fitted law's step 1.5442 ps and kg 1.0037 (a factor in the period shows)" \
    [expr {[near [dict get $dl step_ps] 1.54420 2e-4] && [near [dict get $dl kg] 1.00373 2e-4]}]
check "dtc points: events in another order than the codes fail" [fails {settle::dtc_points_from [pglog order] {0 175 88} $tck0}]
check "dtc points: a garbled delay fails" [fails {settle::dtc_points_from [pglog garbled] {0 175 88} $tck0}]
check "dtc points: a missing event fails" [fails {settle::dtc_points_from [pglog short] {0 175 88} $tck0}]
check "dtc points: a clock at another period (199.922 ps) fails" [fails {settle::dtc_points_from [pglog clock] {0 175 88} $tck0}]
check "dtc points: an empty log fails" [fails {settle::dtc_points_from "" {0 175 88} $tck0}]

# ---- the DCO law at the channel's band from two runs (dco_fit::law) ----
source [file join $here .. scripts dco_fit.tcl]
# 5 GHz at fine 150; the period 36 fs longer a code, so 200.576 ps at fine 166; Tc at fine 128
# = 200 - 22*0.036 = 199.208 ps
set f0 5e9
set f1 [expr {1.0 / (200e-12 + 16 * 36e-15)}]
set lw [dco_fit::law 46 150 $f0 166 $f1 5.078125e9]
check "dco law: kT 36 fs a code, Tc 199.208 ps at fine 128" \
    [expr {[near [dict get $lw kper0] 36e-15 1e-20] && [near [dict get $lw per_b0] 199.208e-12 1e-18]}]
check "dco law: through both runs (char::dco_f at fine 150 and 166)" \
    [expr {[near [char::dco_f $lw 46 150] $f0 1.0] && [near [char::dco_f $lw 46 166] $f1 1.0]}]
check "dco law: Hz a code at the band, f^2*kT (0.9 MHz at 5 GHz)" \
    [near [char::dco_kdco $lw 46] [expr {36e-15 * pow(1.0 / 199.208e-12, 2)}] 1.0]
set lw2 [dco_fit::law 46 166 $f1 150 $f0 5.078125e9]
check "dco law: the two runs in either order give the same law" \
    [expr {[near [dict get $lw2 kper0] 36e-15 1e-20] && [near [dict get $lw2 per_b0] 199.208e-12 1e-18]}]
check "dco law: a frequency that rises with the code fails" [fails {dco_fit::law 46 150 $f1 166 $f0 5e9}]
check "dco law: both runs at one code fail" [fails {dco_fit::law 46 150 $f0 150 $f1 5e9}]
check "dco law: a garbled frequency fails" [fails {dco_fit::law 46 150 abc 166 $f1 5e9}]
check "dco law: a band outside 0..63 fails" [fails {dco_fit::law 64 150 $f0 166 $f1 5e9}]

puts "failures = $failures"
exit [expr {$failures > 0}]
