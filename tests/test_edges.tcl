# Tests of the loop's edge-time measurements (scripts/edges.tcl, and loopmeas::edge_errors,
# which reads the loop bench's v(ref_clk) v(dtc_out) file). Exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts edges.tcl]
source [file join $here .. scripts loopmeas.tcl]
set failures 0
proc check {name ok} {
    global failures
    if {$ok} { puts "ok   $name" } else { puts "FAIL $name"; incr failures }
}
proc fails {script} { expr {[catch {uplevel 1 $script}] == 1} }
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# A 250 MHz square-ish wave with 20 ps ramps: rising crossings at 10 ns + k*4 ns (ramp centre).
proc ramp_wave {t0 period n} {
    set ts {}; set vs {}
    for {set k 0} {$k < $n} {incr k} {
        set s [expr {$t0 + $k * $period}]
        foreach {dt v} {-10e-12 0.0 10e-12 0.7 1.99e-9 0.7 2.01e-9 0.0} {
            lappend ts [expr {$s + $dt}]; lappend vs $v
        }
    }
    list $ts $vs
}
lassign [ramp_wave 10e-9 4e-9 5] ts vs
set up [edges::crossings $ts $vs 0.35 rise]
set dn [edges::crossings $ts $vs 0.35 fall]
check "five rising edges found" [expr {[llength $up] == 5}]
check "first rising edge at 10 ns within 0.01 ps" [near [lindex $up 0] 10e-9 1e-14]
check "rising edge k at 10 ns + 4k ns" [near [lindex $up 3] 22e-9 1e-14]
check "falling edges are 2 ns after rising ones, not mixed up" [near [expr {[lindex $dn 0] - [lindex $up 0]}] 2e-9 1e-14]
# An off-centre level is interpolated: 0.175 V is a quarter up a 20 ps ramp.
check "interpolation at a quarter of the swing" [near [lindex [edges::crossings $ts $vs 0.175 rise] 0] [expr {10e-9 - 5e-12}] 1e-14]
check "unknown direction fails" [fails {edges::crossings $ts $vs 0.35 up}]

# Pairing: the DTC edge 40 ps after the reference is +40 ps (late); before it, negative.
set ref {10e-9 14e-9 18e-9 22e-9}
set dtc {10.040e-9 13.990e-9 18.002e-9 21.999e-9}
set pairs [edges::pair_errors $ref $dtc 4e-9]
check "DTC after reference gives +40 ps" [near [lindex $pairs 0 1] 40e-12 1e-16]
check "DTC before reference gives -10 ps (sign kept)" [near [lindex $pairs 1 1] -10e-12 1e-16]
check "a reference edge with no DTC edge fails" [fails {edges::pair_errors {10e-9 30e-9} $dtc 4e-9}]

# Worst of the last n, unequal values in both orders.
set a {{0 1e-12} {1 -7e-12} {2 3e-12}}
set b {{0 3e-12} {1 -7e-12} {2 1e-12}}
check "peak picks |-7 ps| (order a)" [near [edges::peak_last $a 3] 7e-12 1e-18]
check "peak picks |-7 ps| (order b)" [near [edges::peak_last $b 3] 7e-12 1e-18]
check "peak over the last 1 only" [near [edges::peak_last $a 1] 3e-12 1e-18]
check "asking for more pairs than there are fails" [fails {edges::peak_last $a 4}]

# Settling: the first edge after which every error stays within the bound.
set s {{1 40e-12} {2 20e-12} {3 5e-12} {4 12e-12} {5 4e-12} {6 -3e-12}}
check "settles at the edge after the last excursion" [near [edges::settle_time $s 10e-12] 5 0]
check "never settled fails" [fails {edges::settle_time {{1 40e-12} {2 20e-12}} 10e-12}]

# wrdata files: a good one, a missing one, a garbled one.
set f [file join $here cases edges_good.dat]
set d [edges::read_wrdata $f 2]
check "wrdata read: 4 points" [expr {[llength [dict get $d time]] == 4}]
check "wrdata second vector is column 4" [near [lindex [dict get $d col2] 2] 0.7 1e-12]
check "missing file fails" [fails {edges::read_wrdata [file join $here cases no_such.dat] 2}]
check "garbled file fails" [fails {edges::read_wrdata [file join $here cases edges_garbled.dat] 2}]
check "wrong column count fails" [fails {edges::read_wrdata $f 3}]

# The loop bench's edge file: v(ref_clk) first, v(dtc_out) second. Made-up edges with unequal
# errors, +6 ps (DTC after the reference) and -3 ps, in both column orders: read as the bench
# reads it, the file with the columns the other way round gives the opposite signs, so a
# measurement that took the columns the wrong way round fails both cases.
set ok_rd [expr {![catch {loopmeas::edge_errors [file join $here cases edges_ref_dtc.dat] 0.35 4e-9 9e-9 16e-9} rd]}]
check "ref, dtc columns: read" $ok_rd
if {$ok_rd} {
    check "ref, dtc columns: two edges" [expr {[llength $rd] == 2}]
    check "ref, dtc columns: +6 ps first" [near [lindex $rd 0 1] 6e-12 1e-15]
    check "ref, dtc columns: -3 ps second" [near [lindex $rd 1 1] -3e-12 1e-15]
    check "ref, dtc columns: the first reference edge at 10 ns" [near [lindex $rd 0 0] 10e-9 1e-15]
}
set ok_dr [expr {![catch {loopmeas::edge_errors [file join $here cases edges_dtc_ref.dat] 0.35 4e-9 9e-9 16e-9} dr]}]
check "dtc, ref columns: read" $ok_dr
if {$ok_dr} {
    check "dtc, ref columns read as ref, dtc: -6 ps first" [near [lindex $dr 0 1] -6e-12 1e-15]
    check "dtc, ref columns read as ref, dtc: +3 ps second" [near [lindex $dr 1 1] 3e-12 1e-15]
    check "dtc, ref columns: the first 'reference' edge at 10.006 ns" [near [lindex $dr 0 0] 10.006e-9 1e-15]
}
check "edge file: a window with no reference edge fails" \
    [fails {loopmeas::edge_errors [file join $here cases edges_ref_dtc.dat] 0.35 4e-9 20e-9 30e-9}]
check "edge file: missing fails" [fails {loopmeas::edge_errors [file join $here cases no_such.dat] 0.35 4e-9 0 1}]
check "edge file: garbled fails" [fails {loopmeas::edge_errors [file join $here cases edges_garbled.dat] 0.35 4e-9 0 1}]

puts "failures = $failures"
exit [expr {$failures > 0}]
