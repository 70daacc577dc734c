# Tests of scripts/carry.tcl (the DCO carry bench's figures) on edge files with known answers in
# tests/cases/carry_*.txt, written from a clock model (not simulated): hold copies at 200 and
# 190 ps; each step copy kicked by a known amount at each of its 16 steps (f0 150 ps after the
# logic's moment) and its period moved by -0.13 / -0.12 ps on the forward steps; the reference
# at 6 + 1/16 periods, so the steps' phases fall 1/16 apart (gap 1/8 a direction).
#   good    pair a (128/127): largest kick +0.30 (a forward step), largest back -0.25; forward
#           skews up to -3.2 ps; pair b (64/63): -0.27 (a back step), forward +0.10, skew -2.1
#   order   the largest in size moved to the other sign and later: a -0.35 after +0.25,
#           b +0.33 after -0.27; pair a's largest forward skew +3.6 after 0.3
#   lost, garbled, bunched (the reference at 6 periods: every step at one phase), glitch (f0
#   crossing once more than the steps): each must fail with no figure.
# Run: tclsh tests/test_carry.tcl   (exit code 1 on any failure)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts carry.tcl]
set cases [file join $here cases]

set fails 0
proc check {name cond} {
    global fails
    if {$cond} { puts "ok   $name" } else { puts "FAIL $name"; incr fails }
}
proc run {args} {
    global script
    set rc [catch {exec tclsh $script {*}$args 2>@1} out]
    list $rc $out
}
proc fig {out name} {
    if {[regexp "(?m)^$name = (\\S+)" $out -> v]} { return $v }
    return none
}
proc near {a b tol} { expr {[string is double -strict $a] && abs($a - $b) <= $tol} }

foreach {case name want tol} {
    good  carry_128_ps    0.30  0.002
    good  kick_a_back_ps -0.25  0.002
    good  carry_64_ps    -0.27  0.002
    good  kick_b_fwd_ps   0.10  0.002
    good  skew_u7_f0_ps  -3.2   0.01
    good  skew_u3_f0_ps  -2.1   0.01
    good  dper_a_ps      -0.13  0.002
    good  dper_b_ps      -0.12  0.002
    good  phase_gap_a     0.125 0.002
    good  delay_f0_ps   150.0   0.1
    good  per_hold_ps   200.0   0.1
    order carry_128_ps   -0.35  0.002
    order kick_a_fwd_ps   0.25  0.002
    order carry_64_ps     0.33  0.002
    order kick_b_back_ps -0.27  0.002
    order skew_u7_f0_ps   3.6   0.01
} {
    lassign [run [file join $cases carry_$case.txt]] rc out
    check "$case: exit 0" [expr {$rc == 0}]
    check "$case: $name $want" [near [fig $out $name] $want $tol]
}
lassign [run [file join $cases carry_good.txt]] rc out
check "good: 32 step lines" [expr {[llength [regexp -all -inline -line {^step [ab] } $out]] == 32}]

# the file found in $SIGNOFF_DIR when not in the current folder
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_carry_[pid]]
file mkdir $tmp
file copy [file join $cases carry_order.txt] [file join $tmp carry_edges.txt]
set env(SIGNOFF_DIR) $tmp
lassign [run] rc out
check "carry_edges.txt from SIGNOFF_DIR: -0.35 ps" [expr {$rc == 0 && [near [fig $out carry_128_ps] -0.35 0.002]}]
unset env(SIGNOFF_DIR)

foreach {case why} {
    lost    "an edge of the step copy missing"
    garbled "a line of three fields"
    bunched "every step at one phase"
    glitch  "f0 crossing once more than the steps"
} {
    lassign [run [file join $cases carry_$case.txt]] rc out
    check "$case ($why): exit 1, no figure" [expr {$rc != 0 && ![regexp {carry_128_ps =} $out]}]
}
lassign [run [file join $tmp no_such_file.txt]] rc out
check "missing file: exit 1" [expr {$rc != 0}]

file delete -force $tmp
if {$fails} { puts "$fails FAILED"; exit 1 }
puts "all passed"
