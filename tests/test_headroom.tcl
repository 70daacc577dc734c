# Tests of scripts/headroom.tcl (the DCO's drift headroom) on tables with known answers in
# tests/cases/headroom_*.txt. Each table: fine-128 frequencies 50 MHz apart from 3.005 GHz (the
# end case: from 2.805 GHz), fine 0 and 255 100 MHz either side, so that every band's worst
# channel keeps 75 MHz (1.25 % at 6 GHz) except where a case narrows a band:
#   dip_low           band 30's fine 255 40 MHz below its centre: at 4.48 GHz (a tie of bands 29
#                     and 30, the upper taken) 15 MHz, 0.3348 %; band 40 narrowed less (0.4016 %)
#   dip_low_swapped   the same two bands the other way: band 40 at 4.98 GHz, 15 MHz, 0.3012 %
#   dip_high          band 40's fine 0 40 MHz above its centre: at 5.02 GHz 25 MHz, 0.4980 %
#   end               6.0 GHz above band 63's centre (5.955 GHz): band 63, 55 MHz, 0.9167 %
# A factor of 2, a swapped sign, a tie taken the other way (dip_low: 0.5568 % at 4.49 GHz) or
# the other side of the range each miss these by far more than the tolerance (0.0005 %).
# Run: tclsh tests/test_headroom.tcl   (exit code 1 on any failure)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts headroom.tcl]
set cases [file join $here cases]

set fails 0
proc check {name cond} {
    global fails
    if {$cond} { puts "ok   $name" } else { puts "FAIL $name"; incr fails }
}
# Run the script as the bench's post does; returns {exit_code output}.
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

foreach {case pct ghz band} {
    dip_low          0.3348 4.480 30
    dip_low_swapped  0.3012 4.980 40
    dip_high         0.4980 5.020 40
    end              0.9167 6.000 63
} {
    lassign [run [file join $cases headroom_$case.txt]] rc out
    check "$case: exit 0" [expr {$rc == 0}]
    check "$case: drift_headroom_min_pct $pct" [near [fig $out drift_headroom_min_pct] $pct 0.0005]
    check "$case: at $ghz GHz" [near [fig $out drift_headroom_ghz] $ghz 0.0005]
    check "$case: band $band" [expr {[fig $out drift_headroom_band] eq $band}]
}

# the file found in $SIGNOFF_DIR when not in the current folder
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_headroom_[pid]]
file mkdir $tmp
file copy [file join $cases headroom_dip_high.txt] [file join $tmp dco_tune.txt]
set env(SIGNOFF_DIR) $tmp
lassign [run] rc out
check "dco_tune.txt from SIGNOFF_DIR: 0.4980 %" [expr {$rc == 0 && [near [fig $out drift_headroom_min_pct] 0.4980 0.0005]}]
unset env(SIGNOFF_DIR)

# what can't be read fails, with no figure
foreach {case why} {
    garbled "a line of two fields"
    nan     "a frequency 'nan'"
    short   "band 63 missing"
    order   "fine-128 frequencies not rising with the band"
} {
    lassign [run [file join $cases headroom_$case.txt]] rc out
    check "$case ($why): exit 1, no figure" [expr {$rc != 0 && ![regexp {drift_headroom_min_pct =} $out]}]
}
lassign [run [file join $tmp no_such_file.txt]] rc out
check "missing file: exit 1" [expr {$rc != 0}]

file delete -force $tmp
if {$fails} { puts "$fails FAILED"; exit 1 }
puts "all passed"
