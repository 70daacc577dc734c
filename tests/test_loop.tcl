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
# placement takes the least-squares period of the last 10 ns before the lead-in's end
# (200.0042 ps), not that of all edges from the first (200.126 ps: a reference slipping 2.5 ps
# a cycle at fcw 20)
set dset {}
set te 2e-9
while {$te < 16e-9} { lappend dset $te; set te [expr {$te + 200e-12 + 4e-12 * exp(-($te - 2e-9) / 1e-9)}] }
set ps [loopmeas::place $dtc $dset 20 6e-12 20e-12 16e-9]
check "place: a settling ring's period from the last 10 ns, 200.0042 ps" [near [dict get $ps tdco] 200.0042e-12 0.0005e-12]
check "place: the window is an argument (5 ns: 200.0001 ps; 13 ns: 200.0528 ps)" \
    [expr {[near [dict get [loopmeas::place $dtc $dset 20 6e-12 20e-12 16e-9 0.1e-9 2e-12 5e-9] tdco] 200.0001e-12 0.0005e-12]
           && [near [dict get [loopmeas::place $dtc $dset 20 6e-12 20e-12 16e-9 0.1e-9 20e-12 13e-9] tdco] 200.0528e-12 0.001e-12]}]
check "place: DCO edges after the lead-in's end don't count" \
    [near [dict get [loopmeas::place $dtc [concat $dset [seq 16.01e-9 190e-12 20]] 20 6e-12 20e-12 16e-9] tdco] 200.0042e-12 0.0005e-12]
# Edges read with scatter: 200 ps edges with the first one 0.4 ps late and the last 0.4 ps
# early (as interpolation between 3.9 ps time points leaves them); the least-squares period
# keeps 200 ps within 0.004 ps where the first and last alone read 199.984 ps
set dsc [seq 6e-9 200e-12 50]
lset dsc 0 [expr {[lindex $dsc 0] + 0.4e-12}]
lset dsc end [expr {[lindex $dsc end] - 0.4e-12}]
check "mean_period: two scattered end edges move the period by under 0.004 ps" \
    [near [loopmeas::mean_period $dsc 20] 200e-12 0.004e-12]
check "mean_period: a known slope, 187.5 ps" [near [loopmeas::mean_period [seq 1e-9 187.5e-12 30] 20] 187.5e-12 1e-18]
check "mean_period: one edge has no period" [fails {loopmeas::mean_period {1e-9} 1}]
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

# ---- model agreement (loopmeas::agreement: the slew before either course nears zero) ----
# the figure, its slewing edges and crossings; or the error's message
proc agree {tr mo step p} {
    if {[catch {loopmeas::agreement $tr $mo $step $p} a]} { return [list error $a] }
    list [dict get $a pct] [dict get $a edges] [dict get $a cross_tr] [dict get $a cross_model] [dict get $a worst_edge]
}
proc agree_is {tr mo step p pct edges ctr cmo} {
    lassign [agree $tr $mo $step $p] got k c1 c2
    expr {$got ne "error" && [near $got $pct 1e-6] && $k == $edges && $c1 == $ctr && $c2 == $cmo}
}
proc agree_fails {tr mo step p pattern} {
    lassign [agree $tr $mo $step $p] e msg
    expr {$e eq "error" && [string match $pattern $msg]}
}
# the largest difference over all edges (the figure before R17), to show what a case tests
proc all_edges_pct {tr mo step} {
    set w 0.0
    foreach a $tr b $mo { set w [expr {max($w, abs($a - $b))}] }
    expr {100.0 * $w / abs($step)}
}
# p = 0.9 ps. The transistors cross at edge 4 (-1.0) without coming within p (1.0, then
# -1.0); the model comes within p at edge 4 (0.3) and crosses at 5: slewing edges 0..3,
# differences 0, 0.2, 1.4, 1.0: 1.4 of 7 ps is 20 %.
set A  {7 5.0 3.0 1.0 -1.0 -1.5 0.5 -1.0 0.5 -1.0 0.5}
set B  {7 5.2 4.4 2.0  0.3 -1.2 -2.7 -1.2 0.3 -1.2 0.3}
check "agreement: 1.4 ps of a 7 ps step at edge 2 is 20 %, over edges 0..3 (crossings 4 and 5)" [agree_is $A $B 7 0.9 20.0 4 4 5]
check "agreement: the courses in the other order (crossings 5 and 4)" [agree_is $B $A 7 0.9 20.0 4 5 4]
check "agreement: the worst edge is edge 2" [expr {[lindex [agree $A $B 7 0.9] 4] == 2}]
check "agreement: the largest difference wherever it is (edge 0: 1.4 ps, 20 %)" \
    [agree_is $A [lreplace $A 0 0 5.6] 7 0.9 20.0 4 4 4]
check "agreement: ... and in the other order" [agree_is [lreplace $A 0 0 5.6] $A 7 0.9 20.0 4 4 4]
# a decision flipped near zero: the model at 0.3 ps (edge 4) and -1.2 ps (edge 5) decides the
# other way from there on: the courses part by 3 ps after the slew; the figure stays 20 %,
# where the largest difference over all edges reads over 40 %
set Bf {7 5.2 4.4 2.0  0.3 -1.2 0.3 2.0 0.3 -1.2 0.3}
check "agreement: a decision flipped near zero leaves the figure alone (20 %)" [agree_is $A $Bf 7 0.9 20.0 4 4 5]
check "agreement: ... in the other order too" [agree_is $Bf $A 7 0.9 20.0 4 5 4]
check "agreement: (the figure over all edges would read [format %.1f [all_edges_pct $A $Bf 7]] %, over 40 %)" \
    [expr {[all_edges_pct $A $Bf 7] > 40}]
# a slew 30 % slow: the transistors fall 2.25 ps a cycle, the model 1.575 (0.7 times); p =
# 0.2 ps; the transistors step over the band |e| <= p (0.25, then -2.0) and cross at edge 4,
# the model at 5: edges 0..3, differences 0, 0.675, 1.35, 2.025: 28.93 %, over the 20 % limit
set Ts {7 4.75 2.5 0.25 -2.0 -1.0 0.5 -0.5 0.5 -0.5 0.5}
set Ms {7 5.425 3.85 2.275 0.7 -0.875 -0.5 0.5 -0.5 0.5 -0.5}
check "agreement: a slew 30 % slow reads 28.93 % (edges 0..3), over 20 %" [agree_is $Ts $Ms 7 0.2 28.928571 4 4 5]
check "agreement: ... the model 30 % fast against slow transistors, the same" [agree_is $Ms $Ts 7 0.2 28.928571 4 5 4]
# crossings two edges apart: no figure
set Cl {7 6.0 5.0 4.0 2.5 1.0 -0.5 -1.5 -0.5 0.5 -0.5}
check "agreement: crossings at edges 4 and 6 give no figure" [agree_fails $A $Cl 7 0.9 "*crossings are 2 edges apart*"]
check "agreement: ... nor at 6 and 4" [agree_fails $Cl $A 7 0.9 "*crossings are 2 edges apart*"]
# no crossing in the edges given
set Nc {7 6.0 5.0 4.0 3.0 2.5 2.2 2.0 1.8 1.6 1.5}
check "agreement: a model that never crosses zero gives no figure" [agree_fails $A $Nc 7 0.9 "*the model course does not cross zero*"]
check "agreement: ... nor transistors that never cross" [agree_fails $Nc $A 7 0.9 "*the transistor course does not cross zero*"]
# fewer than three slewing edges: the transistors within p at edge 2 (0.5)
set F1 {7 3.0 0.5 -1.0 0.5 -0.5 0.5 -0.5 0.5 -0.5 0.5}
set F2 {7 3.5 1.5 -0.5 0.5 -0.5 0.5 -0.5 0.5 -0.5 0.5}
check "agreement: two slewing edges give no figure" [agree_fails $F1 $F2 7 0.9 "*2 slewing edges*at least 3*"]
check "agreement: ... in the other order" [agree_fails $F2 $F1 7 0.9 "*2 slewing edges*at least 3*"]
# three are enough: within p at edge 3 (0.5); differences 0, 0.5, 0.7: 10 %
set T3 {7 4.5 2.0 0.5 -1.0 0.5 -0.5 0.5 -0.5 0.5 -0.5}
set M3 {7 5.0 2.7 1.2 -0.5 0.5 -0.5 0.5 -0.5 0.5 -0.5}
check "agreement: three slewing edges give a figure (10 %)" [agree_is $T3 $M3 7 0.9 10.0 3 4 4]
check "agreement: |e| = p is within p (edge 3 at 0.5 ps, p = 0.5: edges 0..2)" [agree_is $T3 $M3 7 0.5 10.0 3 4 4]
check "agreement: a course that starts within p (a step of 0.8 ps) gives no figure" \
    [agree_fails {0.8 0.2 -0.5 0.5} {0.8 0.3 -0.4 0.5} 0.8 0.9 "*0 slewing edges*"]
# a negative step: the same courses mirrored
set An [lmap v $A {expr {-$v}}]; set Bn [lmap v $B {expr {-$v}}]
check "agreement: a negative step, mirrored courses: 20 %" [agree_is $An $Bn -7 0.9 20.0 4 4 5]
check "agreement: ... in the other order" [agree_is $Bn $An -7 0.9 20.0 4 5 4]
check "agreement: the mirrored courses against a positive step cross at once: no figure" [agree_fails $An $Bn 7 0.9 "*0 slewing edges*"]
# garbled input
check "agreement: courses of different lengths fail" [fails {loopmeas::agreement {7 5 3} {7 5} 7 0.9}]
check "agreement: a non-number in a course fails" [fails {loopmeas::agreement [lreplace $A 3 3 x] $B 7 0.9}]
check "agreement: an empty value in a course fails" [fails {loopmeas::agreement $A [lreplace $B 5 5 {}] 7 0.9}]
check "agreement: a zero step fails" [fails {loopmeas::agreement $A $B 0 0.9}]
check "agreement: a garbled step fails" [fails {loopmeas::agreement $A $B 7ps 0.9}]
check "agreement: p = 0 fails" [fails {loopmeas::agreement $A $B 7 0}]
check "agreement: p < 0 fails" [fails {loopmeas::agreement $A $B 7 -0.9}]
check "agreement: a missing p fails" [fails {loopmeas::agreement $A $B 7 ""}]
# recorded courses (tests/cases/loop_agree_courses.txt; p = 1.5 codes * 1.475 MHz, the fitted
# step at band 60 that the same record names, * 4 ns / 5.078125 GHz = 1.743 ps; the outcome of
# the first case turns on the crossings alone, not on p)
set fh [open [file join $here cases loop_agree_courses.txt]]
foreach line [split [read $fh] \n] {
    if {[regexp {^(\w+)\s+(.*)$} $line -> name vals]} { set course($name) $vals }
}
close $fh
set pss [expr {1.5 * 1.475e6 * 4e-9 / 5.078125e9 * 1e12}]
check "agreement: the recorded ss run (outside CI, 2026-12-21): crossings at 5 and 7, no figure" \
    [agree_fails $course(ss_rec_tr) $course(ss_rec_model) 7.41 $pss "*crossings are 2 edges apart (transistors edge 5, model edge 7*"]
check "agreement: the first three edges of the CI run of 57afced at ss set 25.71 % (1.91 of 7.43 ps, edge 2; edges 0..4)" \
    [agree_is $course(ss_ci_tr) $course(ss_ci_model) 7.43 $pss [expr {100 * 1.91 / 7.43}] 5 5 6]
check "agreement: ... in the other order" \
    [agree_is $course(ss_ci_model) $course(ss_ci_tr) 7.43 $pss [expr {100 * 1.91 / 7.43}] 5 6 5]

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

# ---- the ACQUIRE gains as the logic applies them (scripts/loop.tcl, logic_scaled) ----
# loop.tcl runs only under signoff: its proc is read out of the file and defined here
proc proc_from {path name} {
    set fh [open $path]; set text [read $fh]; close $fh
    set i [string first "\nproc $name " $text]
    if {$i < 0} { error "no proc $name in $path" }
    set def ""
    foreach line [split [string range $text [expr {$i + 1}] end] \n] {
        append def $line \n
        if {[info complete $def]} { uplevel #0 $def; return }
    }
    error "proc $name in $path does not end"
}
proc_from [file join $here .. scripts loop.tcl] logic_scaled
# ACQ_BETA 1.5 codes = 1572864, ACQ_ALPHA 3/32 = 98304 (Q.20); FINE_REF 14; the bounds
# 64 codes = 67108864 and 8 codes = 8388608; TRACK's bound the field, 268435455
set B64 67108864; set A8 8388608; set F28 268435455
check "scaled: kf 8, r = 3584/8 = 448 (1.75, above 1): 1.5 codes -> 2.625 (2752512)" \
    [expr {[logic_scaled 1572864 14 8 $B64] == 2752512}]
check "scaled: kf 15, R = floor(3584/15) = 238 (0.93, below 1): 98305 -> 91392.6 -> 91392" \
    [expr {[logic_scaled 98305 14 15 $A8] == 91392}]
check "scaled: kf 28, r = 0.5: 1.5 codes -> 0.75 (786432)" [expr {[logic_scaled 1572864 14 28 $B64] == 786432}]
check "scaled: 32 codes at r = 2 (kf 7): 64 codes, at the bound" \
    [expr {[logic_scaled 33554432 14 7 $B64] == $B64}]
check "scaled: 32 codes at R 716 (kf 5, 2.8): held at 64 codes, not 89.5" \
    [expr {[logic_scaled 33554432 14 5 $B64] == $B64}]
check "scaled: 4 codes at R 716 under the integral bound: held at 8 codes, not 11.2" \
    [expr {[logic_scaled 4194304 14 5 $A8] == $A8}]
check "scaled: 32 codes at r = 1.75: 56 codes, under the bound" \
    [expr {[logic_scaled 33554432 14 8 $B64] == 58720256}]
check "scaled: 64 codes (the reset gain) at r = 1.75: as written" [expr {[logic_scaled $B64 14 8 $B64] == $B64}]
check "scaled: 64 codes at r = 0.5: 32 codes" [expr {[logic_scaled $B64 14 28 $B64] == 33554432}]
check "scaled: 100 codes (above the bound) at r = 1.75: as written" \
    [expr {[logic_scaled 104857600 14 8 $B64] == 104857600}]
check "scaled: 100 codes at r = 0.5: 50 codes" [expr {[logic_scaled 104857600 14 28 $B64] == 52428800}]
check "scaled: R 716 under TRACK's bound: 1572864 * 716 / 256 = 4399104" \
    [expr {[logic_scaled 1572864 14 5 $F28] == 4399104}]
check "scaled: truncated, 98305 * 448 / 256 = 172033.75 -> 172033" \
    [expr {[logic_scaled 98305 14 8 $A8] == 172033}]
check "scaled: FINE_REF 1023 / kf 1 saturates at R 4095: 256 -> 4095" [expr {[logic_scaled 256 1023 1 $F28] == 4095}]
check "scaled: clamped to the 28-bit field (2^27 * 2)" [expr {[logic_scaled 134217728 14 7 $F28] == $F28}]
check "scaled: FINE_REF 0 leaves the gain as written" [expr {[logic_scaled 1572864 0 8 $B64] == 1572864}]
check "scaled: kf 0 leaves the gain as written" [expr {[logic_scaled 1572864 14 0 $B64] == 1572864}]
check "scaled: a garbled kf fails" [fails {logic_scaled 1572864 14 8x $B64}]
check "scaled: a fractional kf fails" [fails {logic_scaled 1572864 14 7.5 $B64}]
check "scaled: a register past 28 bits fails" [fails {logic_scaled 268435456 14 8 $B64}]
set fh [open [file join $here .. rtl rufel_pkg.sv]]; set pkg [read $fh]; close $fh
check "scaled: the bounds of loop.tcl's reading are rufel_pkg's 64 and 8 codes" \
    [expr {[regexp {ACQ_BETA_MAX\s*=\s*28'h400_0000;} $pkg] && [regexp {ACQ_ALPHA_MAX\s*=\s*28'h080_0000;} $pkg]}]

# ---- the preset kf from a DCO law (scripts/model.tcl, model::preset_kf; compile_logic) ----
source [file join $here .. scripts model.tcl]
# period 200 ps at fine 128 and 36 fs a code: f(0) = 1/195.392 ps, f(255) = 1/204.572 ps,
# 229.66 MHz apart: 14.70 counts over 32 cycles of 250 MHz in steps of 2 DCO cycles -> 15;
# 18 fs a code: 114.78 MHz, 7.35 -> 7
set lk [dict create per_b0 200e-12 per_b1 0.0 per_b2 0.0 kper0 36e-15 kper1 0.0 f_ref 5e9]
check "preset kf: 36 fs a code at 200 ps gives 15 (14.70)" [expr {[model::preset_kf $lk 46] == 15}]
check "preset kf: 18 fs a code gives 7 (7.35)" [expr {[model::preset_kf [dict replace $lk kper0 18e-15] 46] == 7}]
check "preset kf: a step that counts below 1 fails" [fails {model::preset_kf [dict replace $lk kper0 1e-15] 46}]

puts "failures = $failures"
exit [expr {$failures > 0}]
