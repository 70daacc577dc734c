# Tests of scripts/margins.tcl (the wire-load margins table), on inputs in tests/cases/.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts margins.tcl]
set cases [file join $here cases]
set pass 0; set fail 0
proc check {cond what} {
    global pass fail
    if {[uplevel 1 [list expr $cond]]} { incr pass; puts "ok   $what" } else { incr fail; puts "FAIL $what" }
}
proc near {a b} { expr {abs($a - $b) < 1e-9} }

set lims [margins::limits {
[[spec]]
name = "lo"
figure = "x.lo"
min = 6.0

[[spec]]
name = "hi"
figure = "x.hi"
max = 4.0

[[spec]]
name = "both"
figure = "x.both"
min = 45
max = 55

[[spec]]
name = "only"
figure = "x.only"
max = 2

[[bench]]
name = "lo"
min = 99
}]
check {[dict get $lims lo] eq {min 6.0} && [dict get $lims hi] eq {max 4.0} && [dict size $lims] == 4} \
    "limits: min, max and both read; a bench block named like a row is not a limit"
check {[near [margins::margin {min 6.0} 6.19] 0.19] && [near [margins::margin {max 4.0} 3.9164] 0.0836]} \
    "margin: value - min for a lower limit, max - value for an upper one"
check {[near [margins::margin {min 45 max 55} 51.07] 3.93] && [near [margins::margin {min 45 max 55} 47.0] 2.0]} \
    "margin: the nearer side for a row with both limits, either side"
set dbl [margins::values [file join $cases margins_doubled.csv]]
set sgl [margins::values [file join $cases margins_single.csv]]
set t [margins::table $lims $dbl $sgl]
set row_lo [lsearch -inline $t {| lo | tt |*}]
check {[string match {*| 0.19 | 0.25 | +0.06 |} $row_lo]} "table: lo at tt, margins 0.19 and 0.25, move +0.06 ($row_lo)"
set row_b [lsearch -inline $t {| both | tt |*}]
check {[string match {*| 3.93 | 1 | -2.93 |} $row_b]} "table: both at tt, the move -2.93 from the upper side ($row_b)"
check {[lsearch $t {- hi at ff passes at the doubled loads only}] >= 0} "table: a row passing at the doubled loads only is listed"
check {[lsearch $t {- hi at ss passes at 0.15 fF only}] >= 0} "table: a row passing at 0.15 fF only is listed (the other order)"
check {[lsearch $t {- lo at tt*}] < 0} "table: a row passing at both is not listed"
set row_o [lsearch -inline $t {| only | tt |*}]
check {[string match {*| 1 | not measured | * | - | - |} $row_o]} "table: a row measured at one load only says so ($row_o)"
check {[lsearch $t {- only at tt: no figure at 0.15 fF}] >= 0 && [lsearch $t {- only at tt passes*}] < 0} \
    "table: a row with a figure at one load is listed as such, not as passing at one load"
foreach {f what} {margins_garbled.csv "a value that is no number" margins_short.csv "a short line" nosuch.csv "a missing file" margins_garbled_none.csv "a missing file (2)"} {
    check {[catch {margins::values [file join $cases $f]}]} "values: $what fails"
}
set tmp [file join [file dirname $here] build test_margins_nohdr.csv]
file mkdir [file dirname $tmp]
set fh [open $tmp w]; puts $fh "lo,tt,6.19,GHz,schematic"; close $fh
check {[catch {margins::values $tmp}]} "values: a file without the header fails"
puts "margins tests: $pass passed, $fail failed"
exit [expr {$fail > 0}]
