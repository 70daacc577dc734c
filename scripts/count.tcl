# count.tcl: figures of the divider and fcnt benches, from the waveforms their decks write.
#
#   tclsh scripts/count.tcl divider [DIR]   reads DIR/divider_top.txt and DIR/divider_low.txt
#   tclsh scripts/count.tcl fcnt [DIR]      reads DIR/fcnt.txt
#
# DIR defaults to $SIGNOFF_DIR, else the current folder. Each file is ngspice wrdata output:
# one (time, value) column pair per vector, in the order the deck names them (below). The
# supply's last value sets the threshold vdd/2. Figures are printed as "name = number". A file
# that is missing, short or garbled, or a run with no clock edges, ends with exit code 1.

namespace eval count {}

# Read a wrdata file whose vectors are named in $names; return a dict name -> list, plus "time".
proc count::read_wrdata {path names} {
    if {![file readable $path]} { error "no such file: $path" }
    set f [open $path r]
    set nv [llength $names]
    set cols [dict create time {}]
    foreach n $names { dict set cols $n {} }
    set lineno 0
    while {[gets $f line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 2*$nv} {
            close $f
            error "$path line $lineno: [llength $w] fields, expected [expr {2*$nv}]"
        }
        foreach x $w {
            if {![string is double -strict $x]} {
                close $f
                error "$path line $lineno: not a number: $x"
            }
        }
        dict lappend cols time [lindex $w 0]
        set i 1
        foreach n $names {
            dict lappend cols $n [lindex $w $i]
            incr i 2
        }
    }
    close $f
    if {[llength [dict get $cols time]] < 10} { error "$path: fewer than 10 points" }
    return $cols
}

# Times where v crosses level h, rising (dir 1) or falling (dir -1), linearly interpolated.
proc count::crossings {t v h dir} {
    set out {}
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set v0 [lindex $v [expr {$i-1}]]
        set v1 [lindex $v $i]
        if {($dir > 0 && $v0 < $h && $v1 >= $h) || ($dir < 0 && $v0 >= $h && $v1 < $h)} {
            set t0 [lindex $t [expr {$i-1}]]
            set t1 [lindex $t $i]
            lappend out [expr {$t0 + ($h - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return $out
}

# Value of v at time x (linear interpolation; t ascending).
proc count::at {t v x} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    if {$x <= [lindex $t 0]} { return [lindex $v 0] }
    if {$x >= [lindex $t $hi]} { return [lindex $v $hi] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $t $lo]; set t1 [lindex $t $hi]
    set v0 [lindex $v $lo]; set v1 [lindex $v $hi]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}]
}

proc count::median {l} {
    set s [lsort -real $l]
    set n [llength $s]
    if {$n == 0} { error "median of nothing" }
    if {$n % 2} { return [lindex $s [expr {$n/2}]] }
    return [expr {([lindex $s [expr {$n/2-1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

# Mean of v over [a, b] by the trapezoid rule on the simulator's own points.
proc count::mean_between {t v a b} {
    set acc 0.0
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set t0 [lindex $t [expr {$i-1}]]
        set t1 [lindex $t $i]
        if {$t1 <= $a || $t0 >= $b} continue
        set v0 [lindex $v [expr {$i-1}]]
        set v1 [lindex $v $i]
        set lo [expr {max($t0, $a)}]
        set hi [expr {min($t1, $b)}]
        set vlo [expr {$v0 + ($v1 - $v0) * ($lo - $t0) / ($t1 - $t0)}]
        set vhi [expr {$v0 + ($v1 - $v0) * ($hi - $t0) / ($t1 - $t0)}]
        set acc [expr {$acc + 0.5 * ($vlo + $vhi) * ($hi - $lo)}]
    }
    return [expr {$acc / ($b - $a)}]
}

# ---------------------------------------------------------------- divider
# Vectors: ck div_r p0 p1 p2 p3 p4 i(vdiv) vdd. The first div_r rising edge one clock period or
# more after the first clock edge starts the count; the first two intervals after it, and any
# interval that starts within div_settle clock periods of the first clock edge, are the chain's
# start-up from power-up and are not judged (the supplies' 200 ps ramp is two periods at
# 9.8 GHz: there the third interval still counted 12 for 20, the ones after it right; divider
# bench at tt, 2026-12-22). Interval k runs from rising edge k of div_r to edge k+1;
# its count is the number of clock rising edges inside it, which must equal the ratio on
# p4..p0 at edge k shifted by the pipeline L (0: the ratio sampled at edge k sets interval k).
# An interval whose length is not within 0.2 clock periods of a whole number is wrong too.
set count::div_names {ck div_r p0 p1 p2 p3 p4 idiv vdd}
set count::div_ratios {15 16 20 24 25}
set count::div_skip 2
set count::div_settle 20
set count::div_need 5

proc count::divider_run {path} {
    variable div_names
    variable div_skip
    variable div_settle
    variable div_ratios
    variable div_need
    set c [read_wrdata $path $div_names]
    set t [dict get $c time]
    set vdd [lindex [dict get $c vdd] end]
    if {$vdd < 0.3 || $vdd > 1.2} { error "$path: supply $vdd V out of range" }
    set h [expr {$vdd / 2.0}]
    set ckr [crossings $t [dict get $c ck] $h 1]
    if {[llength $ckr] < 10} { error "$path: fewer than 10 clock edges" }
    set per {}
    for {set i 1} {$i < [llength $ckr]} {incr i} {
        lappend per [expr {[lindex $ckr $i] - [lindex $ckr [expr {$i-1}]]}]
    }
    set tck [median $per]
    set rr {}
    foreach x [crossings $t [dict get $c div_r] $h 1] {
        if {$x > [lindex $ckr 0] + $tck} { lappend rr $x }
    }
    set rf [crossings $t [dict get $c div_r] $h -1]
    # ratio at each rising edge
    set ratio {}
    foreach x $rr {
        set n 0
        for {set b 0} {$b < 5} {incr b} {
            if {[at $t [dict get $c p$b] $x] > $h} { incr n [expr {1 << $b}] }
        }
        lappend ratio $n
    }
    # counts of the intervals
    set counts {}
    set whole {}
    for {set k 0} {$k < [llength $rr] - 1} {incr k} {
        set a [lindex $rr $k]; set b [lindex $rr [expr {$k+1}]]
        set n 0
        foreach x $ckr { if {$x > $a && $x <= $b} { incr n } }
        lappend counts $n
        set q [expr {($b - $a) / $tck}]
        lappend whole [expr {abs($q - round($q)) <= 0.2}]
    }
    set judged {}
    for {set k $div_skip} {$k < [llength $counts]} {incr k} {
        if {[lindex $rr $k] - [lindex $ckr 0] >= $div_settle * $tck} { lappend judged $k }
    }
    # errors for pipeline L = 0, 1, 2
    set errs {}
    foreach L {0 1 2} {
        set e 0
        foreach k $judged {
            if {$k - $L < 0} { incr e; continue }
            if {[lindex $counts $k] != [lindex $ratio [expr {$k - $L}]] || ![lindex $whole $k]} { incr e }
        }
        lappend errs $e
    }
    # missing intervals and ratios count as errors
    set missing [expr {max(0, $div_need - [llength $judged])}]
    set seen {}
    foreach k $judged { lappend seen [lindex $ratio $k] }
    foreach r $div_ratios { if {[lsearch -exact $seen $r] < 0} { incr missing } }
    # widths, delay, power over the judged intervals
    set hmin 1e9; set lmin 1e9; set dsum 0.0; set dn 0
    foreach k $judged {
        set a [lindex $rr $k]; set b [lindex $rr [expr {$k+1}]]
        set fall ""
        foreach x $rf { if {$x > $a && $x < $b} { set fall $x; break } }
        if {$fall eq ""} { incr missing; continue }
        set hmin [expr {min($hmin, ($fall - $a) / $tck)}]
        set lmin [expr {min($lmin, ($b - $fall) / $tck)}]
        set prev ""
        foreach x $ckr { if {$x < $a} { set prev $x } }
        if {$prev ne ""} { set dsum [expr {$dsum + $a - $prev}]; incr dn }
    }
    if {[llength $judged] > 0} {
        set a [lindex $rr [lindex $judged 0]]
        set b [lindex $rr [expr {[lindex $judged end] + 1}]]
        set pw [expr {-$vdd * [mean_between $t [dict get $c idiv] $a $b] * 1e3}]
    } else {
        set pw -1
    }
    return [dict create tck $tck errs $errs missing $missing hmin $hmin lmin $lmin \
        delay [expr {$dn ? $dsum / $dn : -1}] power $pw judged [llength $judged]]
}

proc count::latency {errs} {
    foreach L {0 1 2} { if {[lindex $errs $L] == 0} { return $L } }
    return -1
}

proc count::divider {dir} {
    set top [divider_run [file join $dir divider_top.txt]]
    set low [divider_run [file join $dir divider_low.txt]]
    # the contract: L = 0
    set e [expr {[lindex [dict get $top errs] 0] + [dict get $top missing] \
               + [lindex [dict get $low errs] 0] + [dict get $low missing]}]
    set lt [latency [dict get $top errs]]
    set ll [latency [dict get $low errs]]
    puts [format "count_errors = %d" $e]
    puts [format "latency_cycles = %d" [expr {$lt == $ll ? $lt : -1}]]
    puts [format "intervals_judged = %d" [expr {[dict get $top judged] + [dict get $low judged]}]]
    puts [format "f_top_ghz = %.3f" [expr {1e-9 / [dict get $top tck]}]]
    puts [format "div_r_high_min_cycles = %.2f" [expr {min([dict get $top hmin], [dict get $low hmin])}]]
    puts [format "div_r_low_min_cycles = %.2f" [expr {min([dict get $top lmin], [dict get $low lmin])}]]
    puts [format "delay_ps = %.1f" [expr {[dict get $top delay] * 1e12}]]
    puts [format "power_mw = %.4f" [dict get $top power]]
    puts [format "power_mw_low = %.4f" [dict get $low power]]
}

# ---------------------------------------------------------------- fcnt
# Vectors: ck en jc0..jc11 ckj ifc vdd. Windows: each rise of en to its fall (or the end).
# In a window the counter must leave the zero state (jc0 rising from all zeros) within
# fcnt_start clock periods of en rising; from there every change of any jc bit, up to en
# falling, must be one Johnson step from the state before it, and each change must come
# 2 clock periods (+-0.3) after the one before. A window with fewer changes than it needs
# counts the missing ones as errors.
set count::fc_names {ck en jc0 jc1 jc2 jc3 jc4 jc5 jc6 jc7 jc8 jc9 jc10 jc11 ckj ifc vdd}
set count::fc_need {24 12}
set count::fc_start 10.0

# The 24 states of a 12-stage Johnson counter from zero, as integers (bit i = jc i).
proc count::johnson_states {} {
    set s 0
    set out {}
    for {set k 0} {$k < 24} {incr k} {
        lappend out $s
        set d0 [expr {(($s >> 11) & 1) ? 0 : 1}]
        set s [expr {(($s << 1) & 0xffe) | $d0}]
    }
    return $out
}

proc count::state_at {c t x h} {
    set s 0
    for {set i 0} {$i < 12} {incr i} {
        if {[at $t [dict get $c jc$i] $x] > $h} { set s [expr {$s | (1 << $i)}] }
    }
    return $s
}

proc count::fcnt {dir} {
    variable fc_names
    variable fc_need
    variable fc_start
    set c [read_wrdata [file join $dir fcnt.txt] $fc_names]
    set t [dict get $c time]
    set vdd [lindex [dict get $c vdd] end]
    if {$vdd < 0.3 || $vdd > 1.2} { error "supply $vdd V out of range" }
    set h [expr {$vdd / 2.0}]
    set ckr [crossings $t [dict get $c ck] $h 1]
    if {[llength $ckr] < 10} { error "fewer than 10 clock edges" }
    set per {}
    for {set i 1} {$i < [llength $ckr]} {incr i} {
        lappend per [expr {[lindex $ckr $i] - [lindex $ckr [expr {$i-1}]]}]
    }
    set tck [median $per]
    set tend [lindex $t end]
    set ons [crossings $t [dict get $c en] $h 1]
    set offs [crossings $t [dict get $c en] $h -1]
    if {[llength $ons] != 2 || [llength $offs] != 1} {
        error "en must rise twice and fall once (rises [llength $ons], falls [llength $offs])"
    }
    set windows [list [list [lindex $ons 0] [lindex $offs 0]] [list [lindex $ons 1] $tend]]
    # every edge of every jc bit, in time order
    set ev {}
    for {set i 0} {$i < 12} {incr i} {
        foreach d {1 -1} {
            foreach x [crossings $t [dict get $c jc$i] $h $d] { lappend ev [list $x $i] }
        }
    }
    set ev [lsort -real -index 0 $ev]
    set states [johnson_states]
    set errors 0
    set wraps {}
    set pw {}
    set w 0
    foreach win $windows {
        lassign $win a b
        set need [lindex $fc_need $w]
        incr w
        set inwin {}
        foreach e $ev { if {[lindex $e 0] > $a && [lindex $e 0] < $b} { lappend inwin [lindex $e 0] } }
        # the first step out of the zero state
        set first -1
        for {set j 0} {$j < [llength $inwin]} {incr j} {
            set x [lindex $inwin $j]
            set prev [expr {$j ? ([lindex $inwin [expr {$j-1}]] + $x) / 2.0 : $x - 0.5 * $tck}]
            if {[state_at $c $t $prev $h] == 0 && [state_at $c $t [expr {$x + 0.25 * $tck}] $h] == 1} {
                set first $j
                break
            }
        }
        if {$first < 0 || [lindex $inwin $first] > $a + $fc_start * $tck} {
            incr errors $need
            continue
        }
        set steps [lrange $inwin $first end]
        set n [llength $steps]
        set zeros {}
        for {set j 0} {$j < $n} {incr j} {
            set x [lindex $steps $j]
            set before [expr {$j ? ([lindex $steps [expr {$j-1}]] + $x) / 2.0 : $x - 0.5 * $tck}]
            set after [expr {$j < $n - 1 ? ($x + [lindex $steps [expr {$j+1}]]) / 2.0 : min($x + 0.5 * $tck, $b)}]
            set sb [state_at $c $t $before $h]
            set sa [state_at $c $t $after $h]
            set k [lsearch -exact $states $sb]
            if {$k < 0 || [lindex $states [expr {($k + 1) % 24}]] != $sa} { incr errors; continue }
            if {$j > 0} {
                set dt [expr {($x - [lindex $steps [expr {$j-1}]]) / $tck}]
                if {abs($dt - 2.0) > 0.3} { incr errors }
            }
            if {$sb == 0} { lappend zeros $x }
        }
        if {$n < $need} { incr errors [expr {$need - $n}] }
        for {set j 1} {$j < [llength $zeros]} {incr j} {
            lappend wraps [expr {([lindex $zeros $j] - [lindex $zeros [expr {$j-1}]]) / $tck}]
        }
        lappend pw [list [expr {$a + $fc_start * $tck}] $b]
    }
    # stopped: no edge of jc or ckj from 3 periods after en falls to en rising again
    set s0 [expr {[lindex $offs 0] + 3 * $tck}]
    set s1 [lindex $ons 1]
    set toggles 0
    foreach e $ev { if {[lindex $e 0] > $s0 && [lindex $e 0] < $s1} { incr toggles } }
    foreach d {1 -1} {
        foreach x [crossings $t [dict get $c ckj] $h $d] { if {$x > $s0 && $x < $s1} { incr toggles } }
    }
    set pon -1
    if {[llength $pw] > 0} {
        lassign [lindex $pw 0] pa pb
        if {$pb > $pa} { set pon [expr {-$vdd * [mean_between $t [dict get $c ifc] $pa $pb] * 1e3}] }
    }
    set poff [expr {-$vdd * [mean_between $t [dict get $c ifc] [expr {[lindex $offs 0] + 6 * $tck}] $s1] * 1e6}]
    puts [format "count_errors = %d" $errors]
    puts [format "wrap_cycles = %.2f" [expr {[llength $wraps] ? [lindex $wraps 0] : -1}]]
    puts [format "stopped_toggles = %d" $toggles]
    puts [format "f_ck_ghz = %.3f" [expr {1e-9 / $tck}]]
    puts [format "power_mw = %.4f" $pon]
    puts [format "power_off_uw = %.3f" $poff]
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {[llength $argv] > 1} {
        set dir [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir .
    }
    if {[catch {
        switch -- $mode {
            divider { count::divider $dir }
            fcnt    { count::fcnt $dir }
            default { error "usage: count.tcl divider|fcnt \[DIR\]" }
        }
    } msg]} {
        puts stderr "count.tcl: $msg"
        exit 1
    }
}
