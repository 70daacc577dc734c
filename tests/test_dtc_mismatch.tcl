# Tests of scripts/dtc_mismatch.tcl (the DTC mismatch bench: the composition by the ICS law,
# the worst-seed pick, the draws and decks).
#   tclsh tests/test_dtc_mismatch.tcl      exits 1 on any failed check
#
# Cases (tests/cases/dtcmm_*), measurements in the bench's format (mm_NAME = values on q's
# sweep 0..0.5 V in 20 mV steps), currents constant over V, no leakage, C = 200 fF, the
# threshold detector's output 0.665*(1 - V/0.6), so Vth = 0.3 V:
#   dtcmm_equal.meas       16 units of 1.5 uA, CG1 112 of them. The law is then exact:
#                          Tdtc = (C*Vth - Tdco*1.5u*code)/(128*1.5u), step Tdco/128 = 1.953125 ps,
#                          code 0 at 312.5 ps, no INL.
#   dtcmm_unit3_high.meas  unit 3 at 1.575 uA (5 % high): for code 16*s + f, the charge at
#                          in_dtc is Tdco*(s*sum(I) + sum of I_i for i < f), so each segment's
#                          codes with f > 3 come 0.05 of a unit-period of charge early: a step
#                          of +0.075 uA*Tdco/Itot = 0.0976 ps in delay shortening inside every
#                          coarse step. The test computes every code's delay from that formula
#                          and compares the composition code by code (a factor 2, or unit 3 low
#                          instead of high, moves codes by 0.05 ps or more: caught at 0.002).
#   dtcmm_garbled, _short, _no_ib, _no_switch: a non-number, a unit with a point missing, no
#                          CG1 line, a detector that never switches: each must fail.
#   dtcmm_cells.sp, dtcmm_dump_*.txt: the draws' reading (a device missing or a garbled value
#                          fails) and pinning; dtcmm_header*.spice: the seed option set, and a
#                          header that sets it twice refused.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts dtc_mismatch.tcl]
set cases [file join $here cases]

set failures 0
proc check {what ok} {
    global failures
    if {$ok} {
        puts "ok    $what"
    } else {
        puts "FAIL  $what"
        incr failures
    }
}
proc slurp {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# ---- known answers ----
set T 250e-12
set C 2e-13
set Vth 0.3
proc expected {units} {
    global T C Vth
    set sum [tcl::mathop::+ {*}$units]
    set itot [expr {$sum + 112 * 1.5e-6}]
    set out {}
    for {set code 0} {$code <= 128} {incr code} {
        set s [expr {$code / 16}]; set f [expr {$code % 16}]
        set q [expr {$T * $s * $sum}]
        for {set i 0} {$i < $f} {incr i} { set q [expr {$q + $T * [lindex $units $i]}] }
        lappend out $code [expr {1e12 * ($C * $Vth - $q) / $itot}]
    }
    return $out
}
proc worst_diff {a b} {
    set w 0.0
    foreach {c x} $a {c2 y} $b {
        if {$c != $c2} { return 1e9 }
        if {abs($x - $y) > $w} { set w [expr {abs($x - $y)}] }
    }
    return $w
}

set eq [lrepeat 16 1.5e-6]
set hi [lreplace $eq 3 3 1.575e-6]
set pe [dtcmm::compose_file [file join $cases dtcmm_equal.meas] 0.665]
lassign [dtcmm::inl_of $pe] pp gain res
check "equal units: 129 codes (got [expr {[llength $pe] / 2}])" [expr {[llength $pe] == 258}]
check "equal units: code 0 at 312.5 ps (got [lindex $pe 1])" [expr {abs([lindex $pe 1] - 312.5) < 0.001}]
check "equal units: step -1.953125 ps a code (got $gain)" [expr {abs($gain + 1.953125) < 1e-5}]
check "equal units: no INL (got $pp ps)" [expr {$pp < 1e-4}]
check "equal units: every code as the law (worst [worst_diff $pe [expected $eq]] ps)" \
    [expr {[worst_diff $pe [expected $eq]] < 0.001}]

set ph [dtcmm::compose_file [file join $cases dtcmm_unit3_high.meas] 0.665]
set xh [expected $hi]
check "unit 3 high: every code as the law (worst [worst_diff $ph $xh] ps)" [expr {[worst_diff $ph $xh] < 0.002}]
lassign [dtcmm::inl_of $ph] pp gain res
lassign [dtcmm::inl_of $xh] xpp xgain xres
check "unit 3 high: pp INL as the law's, [format %.4f $xpp] ps (got [format %.4f $pp])" [expr {abs($pp - $xpp) < 0.002}]
check "unit 3 high: pp INL near 0.09 ps, not half or twice" [expr {$pp > 0.07 && $pp < 0.12}]
# the step where unit 3 starts early: codes 3 -> 4 move by the fine step plus 0.0976 ps
set d3 [lindex $ph 7]; set d4 [lindex $ph 9]; set d2 [lindex $ph 5]
check "unit 3 high: code 3 -> 4 shortens by a step and 5 % more ([format %.4f [expr {$d3 - $d4}]] ps)" \
    [expr {abs(($d3 - $d4) - ($d2 - $d3) * 1.05) < 0.002}]
check "unit 3 high: residual falls at code 4 (its sign)" [expr {[lindex $res 4] < [lindex $res 3] - 0.05}]
check "unit 3 high: the same shape in the coarse step of code 116 ([format %.4f [expr {[lindex $res 116] - [lindex $res 115]}]] ps)" \
    [expr {abs(([lindex $res 116] - [lindex $res 115]) - ([lindex $res 4] - [lindex $res 3])) < 0.002}]

# ---- the worst seed: the largest pp, in either order; ties to the first ----
check "worst of {1 0.3 2 0.7 3 0.5}: seed 2" [expr {[dtcmm::worst {1 0.3 2 0.7 3 0.5}] eq {2 0.7}}]
check "worst of {3 0.5 2 0.7 1 0.3}: seed 2" [expr {[dtcmm::worst {3 0.5 2 0.7 1 0.3}] eq {2 0.7}}]
check "worst of {4 0.9 5 0.2}: seed 4" [expr {[lindex [dtcmm::worst {4 0.9 5 0.2}] 0] == 4}]
check "worst of {5 0.2 4 0.9}: seed 4" [expr {[lindex [dtcmm::worst {5 0.2 4 0.9}] 0] == 4}]
check "worst of a tie {1 0.7 2 0.7}: the first" [expr {[lindex [dtcmm::worst {1 0.7 2 0.7}] 0] == 1}]
check "worst of nothing fails" [catch {dtcmm::worst {}}]
check "worst with a garbled pp fails" [catch {dtcmm::worst {1 0.3 2 abc}}]
check "worst with a nan pp fails" [catch {dtcmm::worst {1 0.3 2 nan}}]

# ---- measurements that must fail ----
foreach bad {dtcmm_garbled.meas dtcmm_short.meas dtcmm_no_ib.meas dtcmm_no_switch.meas dtcmm_missing.meas} {
    check "$bad is refused" [catch {dtcmm::compose_file [file join $cases $bad] 0.665}]
}

# ---- draws, pinning, header ----
set cells [slurp [file join $cases dtcmm_cells.sp]]
set vals [dtcmm::read_dump [slurp [file join $cases dtcmm_dump_good.txt]] $cells]
check "dump: three values read" [expr {[dict size $vals] == 3 && [dict get $vals xdtc.nsw0] == 7.9955905922e-03}]
check "dump with a device missing fails" [catch {dtcmm::read_dump [slurp [file join $cases dtcmm_dump_missing.txt]] $cells}]
check "dump with a garbled value fails" [catch {dtcmm::read_dump [slurp [file join $cases dtcmm_dump_garbled.txt]] $cells}]
set pin [dtcmm::pinned $cells dtc xdtc $vals]
check "pinned: each device carries its own drawn value" \
    [expr {[regexp -line {^Nu0a .*delvtrand=-2.394073536e-02$} $pin] && [regexp -line {^Nsw0 .*delvtrand=7.9955905922e-03$} $pin]
           && ![string match "*agauss*" $pin]}]
check "pinned without a value fails" [catch {dtcmm::pinned $cells iref xiref [dict create xdtc.nu0a 0]}]
set h [dtcmm::header_seed [file join $cases dtcmm_header.spice] 7]
check "header: seed 7 set, the rest kept" [expr {[regexp -line {^\.option seed=7 reltol=1e-3$} $h] && ![string match "*seed=1*" $h]}]
check "header setting the seed twice fails" [catch {dtcmm::header_seed [file join $cases dtcmm_header_twice.spice] 7}]
check "header vdd read" [expr {[dtcmm::header_vdd [file join $cases dtcmm_header.spice]] == 0.665}]

# ---- the full run's record: pieces joined, residuals against the composition ----
# dtcmm_full: the composition a line, the run (two pieces, codes in the order 97*k mod 129) the
# same line 100 ps later with code 64 0.3 ps late: the run's INL is that bump less its share of
# the fit, the composition's none, and the difference peaks at code 64.
lassign [dtcmm::full_points [file join $cases dtcmm_full]] seed pieces full comp
check "full run: seed 3, 129 codes from two pieces" [expr {$seed == 3 && [dict size $full] == 129 && [llength $pieces] == 2}]
set md [file join [file dirname $here] build test_dtc_mismatch.md]
file mkdir [file dirname $md]
dtcmm::doc [file join $cases dtcmm_full] $md
set t [slurp $md]
check "record: the run's pp INL near 0.3 ps, the composition's 0" \
    [expr {[regexp {over the codes run \| ([0-9.]+) ps} $t -> a] && abs($a - 0.3) < 0.01
           && [regexp {same codes \| ([0-9.]+) ps} $t -> b] && $b < 0.001}]
check "record: the largest difference at code 64, positive" [regexp {\| \+0\.29\d ps at code 64 \|} $t]
foreach bad {dtcmm_full_garbled dtcmm_full_nopiece dtcmm_full_missing} {
    check "full run record from $bad fails" [catch {dtcmm::full_points [file join $cases $bad]}]
}

# ---- the command: nothing judged off ss; no signoff environment fails ----
set tcl [info nameofexecutable]
set script [file join $root scripts dtc_mismatch.tcl]
set rc [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_NETLIST=[file join $cases dtcmm_cells.sp] $tcl $script} out]
check "at tt: exit 0, skipped_corner = 1, no inl_pp_ps (rc $rc)" \
    [expr {$rc == 0 && [regexp -line {^skipped_corner = 1$} $out] && ![string match "*inl_pp_ps*" $out]}]
set rc [catch {exec env SIGNOFF_CORNER=tt SIGNOFF_NETLIST=[file join $cases dtcmm_missing.sp] $tcl $script} out]
check "at tt with no cells: exit 1 (rc $rc)" [expr {$rc != 0 && ![string match "*skipped_corner*" $out]}]
set rc [catch {exec env -u SIGNOFF_CORNER -u SIGNOFF_NETLIST $tcl $script} out]
check "no signoff environment: exit 1, no figure (rc $rc)" [expr {$rc != 0 && ![string match "*inl_pp_ps =*" $out]}]

if {$failures} {
    puts "test_dtc_mismatch: $failures failed"
    exit 1
}
puts "test_dtc_mismatch: all passed"
