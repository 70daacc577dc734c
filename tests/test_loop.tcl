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

puts "failures = $failures"
exit [expr {$failures > 0}]
