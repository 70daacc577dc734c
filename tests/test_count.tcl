# Tests of scripts/count.tcl on waveforms with known answers (written here, not simulated).
# Run: tclsh tests/test_count.tcl   (exit code 1 on any failure)
set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts count.tcl]
source $script

set fails 0
proc check {name cond} {
    global fails
    if {$cond} { puts "ok   $name" } else { puts "FAIL $name"; incr fails }
}
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_count_[pid]]
file mkdir $tmp

# Trapezoid level: 0 before t0, vdd after t0 + tr, linear between (tr = 10 ps).
proc ramp {t t0 up vdd} {
    set tr 10e-12
    if {$t <= $t0} { set x 0.0 } elseif {$t >= $t0 + $tr} { set x 1.0 } else { set x [expr {($t - $t0) / $tr}] }
    return [expr {$up ? $x * $vdd : (1.0 - $x) * $vdd}]
}
# Value of a signal given as a sorted list of {time level} changes, starting at level0.
proc sig {t changes level0 vdd} {
    set lv $level0
    set v [expr {$level0 * $vdd}]
    foreach ch $changes {
        lassign $ch tc l
        if {$t < $tc} break
        set v [ramp $t $tc $l $vdd]
        set lv $l
    }
    return $v
}

# Write a divider waveform file.
#   tck: clock period; ivals: interval lengths in clock periods after the first rise;
#   ratios: ratio on the pins at each rise (one more than ivals); highs: high time of each pulse
#   in clock periods; cmult: clock period multiplier on the written clock (a factor-2 fault);
#   invert: write div_r inverted (a swapped edge); flat: div_r stays low
proc write_div {path tck ivals ratios highs {cmult 1} {invert 0} {flat 0} {ia 1e-4} {vdd 0.7}} {
    set d 25e-12
    set c 3
    set rises {}
    lappend rises [expr {($c + 0.5) * $tck + $d}]
    foreach n $ivals { incr c $n; lappend rises [expr {($c + 0.5) * $tck + $d}] }
    set drc {}
    set pc {}
    set k 0
    foreach r $rises {
        set f [expr {$r + [lindex $highs $k] * $tck}]
        lappend drc [list $r 1] [list $f 0]
        incr k
    }
    # the pins take the ratio of edge k 30 ps after the fall of pulse k-1
    set pch {}
    for {set k 1} {$k < [llength $rises]} {incr k} {
        set f [expr {[lindex $rises [expr {$k-1}]] + [lindex $highs [expr {$k-1}]] * $tck + 30e-12}]
        lappend pch [list $f [lindex $ratios $k]]
    }
    set tend [expr {[lindex $rises end] + 4 * $tck}]
    set fh [open $path w]
    set dt 2e-12
    for {set i 0} {$i * $dt <= $tend} {incr i} {
        set t [expr {$i * $dt}]
        # clock: rising at (m + 0.5) * tck*cmult, high for half a period
        set tc [expr {$tck * $cmult}]
        set ph [expr {fmod($t + 0.5 * $tc, $tc)}]
        set ck [expr {$ph < 0.5 * $tc ? [ramp $ph 0 1 $vdd] : [ramp $ph [expr {0.5 * $tc}] 0 $vdd]}]
        set dr [expr {$flat ? 0.0 : [sig $t $drc 0 $vdd]}]
        if {$invert} { set dr [expr {$vdd - $dr}] }
        set rv [lindex $ratios 0]
        foreach ch $pch { if {$t >= [lindex $ch 0]} { set rv [lindex $ch 1] } }
        set line [format "%.6e %.6e %.6e %.6e" $t $ck $t $dr]
        for {set b 0} {$b < 5} {incr b} { append line [format " %.6e %.6e" $t [expr {(($rv >> $b) & 1) * $vdd}]] }
        append line [format " %.6e %.6e %.6e %.6e" $t [expr {-$ia}] $t $vdd]
        puts $fh $line
    }
    close $fh
}
proc fig {out name} {
    if {[regexp -line "^$name = (\\S+)" $out -> v]} { return $v }
    return "missing"
}
proc run_div {dir} {
    set rc [catch {exec tclsh $::script divider $dir 2>@1} out]
    return [list $rc $out]
}

set tck 133e-12
# sequence 16 20 24 25 15 16 20 24 25 ... ; interval k (edge k to k+1) = ratio at edge k
set seq {16 20 24 25 15 16 20 24 25}
set ivals [lrange $seq 0 end-1]
set highs {2 2 2 3 3 2 2 2 3}

# 1. right counts, no pipeline: no error, latency 0, power = 0.7 V * 0.1 mA = 0.07 mW
set d1 [file join $tmp good]; file mkdir $d1
write_div [file join $d1 divider_top.txt] $tck $ivals $seq $highs
write_div [file join $d1 divider_low.txt] [expr {2.5 * $tck}] $ivals $seq $highs
lassign [run_div $d1] rc out
check "good: exit 0" [expr {$rc == 0}]
check "good: count_errors 0" [expr {[fig $out count_errors] == 0}]
check "good: latency 0" [expr {[fig $out latency_cycles] == 0}]
check "good: power 0.07 mW" [expr {abs([fig $out power_mw] - 0.07) < 0.0007}]
check "good: f_top 7.519 GHz" [expr {abs([fig $out f_top_ghz] - 7.519) < 0.01}]
check "good: high min 2" [expr {abs([fig $out div_r_high_min_cycles] - 2.0) < 0.05}]
check "good: low min 12 (15 - 3)" [expr {abs([fig $out div_r_low_min_cycles] - 12.0) < 0.05}]
check "good: delay 25 ps" [expr {abs([fig $out delay_ps] - 25.0) < 1.0}]

# 2. one judged interval one period long: one error
set d2 [file join $tmp long]; file mkdir $d2
set iv2 $ivals; lset iv2 4 16
write_div [file join $d2 divider_top.txt] $tck $iv2 $seq $highs
file copy -force [file join $d1 divider_low.txt] [file join $d2 divider_low.txt]
lassign [run_div $d2] rc out
check "one long interval: count_errors 1" [expr {[fig $out count_errors] == 1}]
check "one long interval: latency -1" [expr {[fig $out latency_cycles] == -1}]

# 2b. start-up: short wrong intervals whose edges fall within 20 clock periods of the first
#     clock edge are not judged (edges 2 and 3 at 10.5 and 15.5 periods, the first with 5 for
#     20); the same wrong interval starting after 20 periods is an error
set d2b [file join $tmp startup]; file mkdir $d2b
set sq2b {15 16 20 20 24 25 15 16 20 24 25}
set iv2b {3 4 5 20 24 25 15 16 20 24}
set hs2b {1 1 1 2 2 3 3 2 2 2 3}
write_div [file join $d2b divider_top.txt] $tck $iv2b $sq2b $hs2b
file copy -force [file join $d1 divider_low.txt] [file join $d2b divider_low.txt]
lassign [run_div $d2b] rc out
check "start-up within 20 periods: count_errors 0" [expr {$rc == 0 && [fig $out count_errors] == 0}]
set d2c [file join $tmp startup_late]; file mkdir $d2c
set iv2c {3 4 20 5 24 25 15 16 20 24}
set sq2c {15 16 20 20 24 25 15 16 20 24 25}
write_div [file join $d2c divider_top.txt] $tck $iv2c $sq2c $hs2b
file copy -force [file join $d1 divider_low.txt] [file join $d2c divider_low.txt]
lassign [run_div $d2c] rc out
check "a wrong interval after 20 periods: count_errors 1" [expr {$rc == 0 && [fig $out count_errors] == 1}]

# 3. one cycle of pipeline (interval k+1 set by the ratio at edge k): errors, latency 1
set d3 [file join $tmp pipe]; file mkdir $d3
set iv3 [concat 17 [lrange $ivals 0 end-1]]
write_div [file join $d3 divider_top.txt] $tck $iv3 $seq $highs
write_div [file join $d3 divider_low.txt] [expr {2.5 * $tck}] $iv3 $seq $highs
lassign [run_div $d3] rc out
check "pipeline 1: count_errors > 0" [expr {[fig $out count_errors] > 0}]
check "pipeline 1: latency 1" [expr {[fig $out latency_cycles] == 1}]

# 4. div_r inverted (swapped edge): errors
set d4 [file join $tmp inv]; file mkdir $d4
write_div [file join $d4 divider_top.txt] $tck $ivals $seq $highs 1 1
file copy -force [file join $d1 divider_low.txt] [file join $d4 divider_low.txt]
lassign [run_div $d4] rc out
check "inverted div_r: count_errors > 0" [expr {$rc != 0 || [fig $out count_errors] > 0}]

# 5. clock at half the frequency (a factor of 2): errors
set d5 [file join $tmp half]; file mkdir $d5
write_div [file join $d5 divider_top.txt] $tck $ivals $seq $highs 2
file copy -force [file join $d1 divider_low.txt] [file join $d5 divider_low.txt]
lassign [run_div $d5] rc out
check "clock halved: count_errors > 0" [expr {$rc != 0 || [fig $out count_errors] > 0}]

# 6. no div_r edges: not a pass
set d6 [file join $tmp flat]; file mkdir $d6
write_div [file join $d6 divider_top.txt] $tck $ivals $seq $highs 1 0 1
file copy -force [file join $d1 divider_low.txt] [file join $d6 divider_low.txt]
lassign [run_div $d6] rc out
check "no edges: count_errors >= 5" [expr {$rc != 0 || [fig $out count_errors] >= 5}]

# 7. the narrowest pulse early, then late: the minimum is found both ways
foreach {name hs} {early {3 3 2.5 3 3 3 3 3 3} late {3 3 3 3 3 3 3 2.5 3}} {
    set d7 [file join $tmp w$name]; file mkdir $d7
    write_div [file join $d7 divider_top.txt] $tck $ivals $seq $hs
    write_div [file join $d7 divider_low.txt] [expr {2.5 * $tck}] $ivals $seq {3 3 3 3 3 3 3 3 3}
    lassign [run_div $d7] rc out
    check "narrow pulse $name: high min 2.5" [expr {abs([fig $out div_r_high_min_cycles] - 2.5) < 0.05}]
}

# 8. a missing file and a garbled line fail
set d8 [file join $tmp missing]; file mkdir $d8
file copy -force [file join $d1 divider_top.txt] [file join $d8 divider_top.txt]
lassign [run_div $d8] rc out
check "missing file: exit 1" [expr {$rc != 0}]
set d9 [file join $tmp garbled]; file mkdir $d9
file copy -force [file join $d1 divider_low.txt] [file join $d9 divider_low.txt]
set fh [open [file join $d1 divider_top.txt]]; set txt [read $fh]; close $fh
set lines [split $txt \n]
lset lines 500 [string map {e- x-} [lindex $lines 500]]
set fh [open [file join $d9 divider_top.txt] w]; puts -nonewline $fh [join $lines \n]; close $fh
lassign [run_div $d9] rc out
check "garbled line: exit 1" [expr {$rc != 0}]

# ---------------------------------------------------------------- fcnt
# Write an fcnt waveform file: clock period tck; en rises at 2.3 T, falls at 68.3 T, rises at
# 92.6 T, end 140 T; the counter steps every `every` periods from `start` periods after each
# rise of en, from the zero state (window 2: from `w2from`, a state index, -1 = zero).
#   skip: the step index (window 1) at which the counter jumps two states
#   swap: write the bits in reverse order; offtog: jc0 toggles twice while en = 0
proc write_fc {path tck {every 2} {skip -1} {swap 0} {offtog 0} {w2from -1} {ia 2e-4} {vdd 0.7} {nofall 0}} {
    set states [count::johnson_states]
    set on1 [expr {2.3 * $tck}]; set off1 [expr {68.3 * $tck}]; set on2 [expr {92.6 * $tck}]
    if {$nofall} { set off1 1.0; set on2 2.0 }
    set tend [expr {140 * $tck}]
    # step times and the state index after each, per window
    set ev {}
    set k 0
    set x [expr {$on1 + 6.4 * $tck}]
    set n 0
    while {$x < $off1 && $x < $tend} {
        incr k
        if {$n == $skip} { incr k }
        lappend ev [list $x [expr {$k % 24}]]
        set x [expr {$x + $every * $tck}]
        incr n
    }
    set last $k
    if {!$nofall} {
        set k [expr {$w2from < 0 ? 0 : $w2from}]
        lappend ev [list [expr {$on2 + 3.0 * $tck}] $k]
        set x [expr {$on2 + 6.4 * $tck}]
        while {$x < $tend} {
            incr k
            lappend ev [list $x [expr {$k % 24}]]
            set x [expr {$x + $every * $tck}]
        }
    }
    set fh [open $path w]
    set dt 4e-12
    for {set i 0} {$i * $dt <= $tend} {incr i} {
        set t [expr {$i * $dt}]
        set ph [expr {fmod($t + 0.5 * $tck, $tck)}]
        set ck [expr {$ph < 0.5 * $tck ? [ramp $ph 0 1 $vdd] : [ramp $ph [expr {0.5 * $tck}] 0 $vdd]}]
        set en [sig $t [list [list $on1 1] [list $off1 0] [list $on2 1]] 0 $vdd]
        set si 0
        foreach e $ev { if {$t >= [lindex $e 0]} { set si [lindex $e 1] } }
        set st [lindex $states $si]
        if {$offtog && $t > $off1 + 10 * $tck && $t < $off1 + 12 * $tck} { set st [expr {$st ^ 1}] }
        set line [format "%.6e %.6e %.6e %.6e" $t $ck $t $en]
        for {set b 0} {$b < 12} {incr b} {
            set bit [expr {$swap ? 11 - $b : $b}]
            append line [format " %.6e %.6e" $t [expr {(($st >> $bit) & 1) * $vdd}]]
        }
        # ckj: a square wave of period 2 T while counting, low while en = 0
        set ckj [expr {($en > 0.5 * $vdd && fmod($t, 2 * $tck) < $tck) ? $vdd : 0.0}]
        append line [format " %.6e %.6e %.6e %.6e %.6e %.6e" $t $ckj $t [expr {-$ia}] $t $vdd]
        puts $fh $line
    }
    close $fh
}
proc run_fc {dir} {
    set rc [catch {exec tclsh $::script fcnt $dir 2>@1} out]
    return [list $rc $out]
}
set tck 133e-12
proc fccase {name args} {
    set d [file join $::tmp fc_$name]; file mkdir $d
    write_fc [file join $d fcnt.txt] $::tck {*}$args
    return [run_fc $d]
}
lassign [fccase good] rc out
check "fcnt good: exit 0" [expr {$rc == 0}]
check "fcnt good: count_errors 0" [expr {[fig $out count_errors] == 0}]
check "fcnt good: wrap 48" [expr {abs([fig $out wrap_cycles] - 48) < 0.1}]
check "fcnt good: stopped 0" [expr {[fig $out stopped_toggles] == 0}]
check "fcnt good: power 0.14 mW" [expr {abs([fig $out power_mw] - 0.14) < 0.0014}]
check "fcnt good: power off 140 uW" [expr {abs([fig $out power_off_uw] - 140) < 1.4}]
lassign [fccase skip 2 5] rc out
check "fcnt skipped state: count_errors > 0" [expr {[fig $out count_errors] > 0}]
lassign [fccase slow 4] rc out
check "fcnt steps every 4 T: count_errors > 0" [expr {[fig $out count_errors] > 0}]
check "fcnt steps every 4 T: no 48-cycle wrap" [expr {abs([fig $out wrap_cycles] - 48) > 1}]
lassign [fccase swap 2 -1 1] rc out
check "fcnt bits reversed: count_errors > 0" [expr {[fig $out count_errors] > 0}]
lassign [fccase offtog 2 -1 0 1] rc out
check "fcnt toggles while off: stopped_toggles 2" [expr {[fig $out stopped_toggles] == 2}]
lassign [fccase nozero 2 -1 0 0 7] rc out
check "fcnt no restart from zero: count_errors >= 12" [expr {[fig $out count_errors] >= 12}]
lassign [fccase nofall 2 -1 0 0 -1 2e-4 0.7 1] rc out
check "fcnt en never falls: exit 1" [expr {$rc != 0}]
set d [file join $tmp fc_missing]; file mkdir $d
lassign [run_fc $d] rc out
check "fcnt missing file: exit 1" [expr {$rc != 0}]
set fh [open [file join $tmp fc_good fcnt.txt]]; set txt [read $fh]; close $fh
set lines [split $txt \n]
lset lines 100 [lrange [lindex $lines 100] 0 end-2]
set d [file join $tmp fc_garbled]; file mkdir $d
set fh [open [file join $d fcnt.txt] w]; puts -nonewline $fh [join $lines \n]; close $fh
lassign [run_fc $d] rc out
check "fcnt short line: exit 1" [expr {$rc != 0}]

file delete -force $tmp
if {$fails} { puts "$fails FAILED"; exit 1 }
puts "all passed"
