# The model bench's measurements (tests: tests/model/test_meas.tcl).
#
#   meas::read_records file      the model core's records (model/loop_core.v): a dict
#                                R {k t_ref t_dtc late ...}, D {n t ...}, L {t v ...} (ps)
#   meas::errors rec             time errors t_dtc - t_ref (ps) of reference edges 0, 1, ...
#   meas::lock_time rec t0       ps from t0 to the lock flag's last rise, when it stays high
#                                to the end of the run; fails if it never rose after t0 or
#                                fell again
#   meas::lock_window rec nper per t_from   the last nper modulator periods (per reference
#                                cycles each) of a run: {D edges peak_ps}, the last nper*per+1
#                                divider edges and the peak |time error| over the last
#                                nper*per reference edges; fails if the window starts before
#                                t_from (ps) or the run is too short
#   meas::spur rec fcw fref      the fractional spurs of the DCO's phase from the divider
#                                edges' times: {dbc_worst fm_hz_worst dbc_fundamental}
#   meas::bandwidth kdco f0 beta alpha sigma fref   -3 dB frequency (Hz) of the linearised
#                                tracking loop
#   meas::worst values           the largest of a list {name value ...}: {name value}

namespace eval meas {}

proc meas::read_records {file} {
    if {![file readable $file]} { error "meas: no record file $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    set R {}; set D {}; set L {}
    set n 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        incr n
        set f [regexp -all -inline {\S+} $line]
        switch -- [lindex $f 0] {
            R { set want 5 } D { set want 3 } L { set want 3 }
            default { error "meas: unknown record '$line' in $file" }
        }
        if {[llength $f] != $want} { error "meas: garbled record '$line' in $file" }
        foreach v [lrange $f 1 end] {
            if {![string is double -strict $v] || [string match -nocase *n* $v]} {
                error "meas: garbled record '$line' in $file"
            }
        }
        switch -- [lindex $f 0] {
            R { lappend R [lrange $f 1 end] }
            D { lappend D [lrange $f 1 end] }
            L { lappend L [lrange $f 1 end] }
        }
    }
    if {$n == 0} { error "meas: empty record file $file" }
    dict create R $R D $D L $L
}

proc meas::errors {rec} {
    set out {}
    set k 0
    foreach r [dict get $rec R] {
        lassign $r kk tr td
        if {$kk != $k} { error "meas: reference edge $kk where $k was due" }
        lappend out [expr {$td - $tr}]
        incr k
    }
    return $out
}

proc meas::lock_time {rec t0} {
    set rise ""
    set level 0
    foreach l [dict get $rec L] {
        lassign $l t v
        if {$t < $t0} { set level $v; continue }
        if {$v == 1 && $level == 0} { set rise $t }
        if {$v == 0 && $level == 1} { set rise "" }
        set level $v
    }
    if {$rise eq "" || $level != 1} { error "meas: the lock flag did not rise after $t0 ps and stay high" }
    expr {$rise - $t0}
}

proc meas::lock_window {rec nper per t_from} {
    set nd [expr {$nper * $per + 1}]
    set nr [expr {$nper * $per}]
    set d [dict get $rec D]
    set r [dict get $rec R]
    if {[llength $d] < $nd || [llength $r] < $nr} {
        error "meas: [llength $d] divider and [llength $r] reference edges, fewer than the window's $nd and $nr"
    }
    set d [lrange $d end-[expr {$nd - 1}] end]
    set r [lrange $r end-[expr {$nr - 1}] end]
    set first [expr {min([lindex $d 0 1], [lindex $r 0 1])}]
    if {$first < $t_from} { error "meas: the window starts at $first ps, before $t_from ps" }
    set pk 0.0
    foreach x $r {
        lassign $x k tr td
        if {abs($td - $tr) > $pk} { set pk [expr {abs($td - $tr)}] }
    }
    list $d $pk
}

# Fractional spurs. At divider edge k (DCO edge n_k, time t_k) the DCO's time error is
# x_k = t_k - t_0 - (n_k - n_0)*T over P whole periods of the modulator (1/frac reference
# cycles, frac = fcw - int) taken from the last edge back: P*per + 1 edges, and T from the
# first and last of them, which stand at the same phase of every periodic pattern, so T is
# the mean period and takes out the frequency without touching the tones. The tone at
# m*frac*fref has amplitude A_m = |2/N * sum(k < N) x_k exp(-j*2*pi*m*frac*k)| (s), N = P*per;
# a phase modulation of peak beta = 2*pi*f0*A_m puts a sideband of beta/2 beside the carrier:
#   dBc_m = 20*log10(pi * f0 * A_m)
# Returns the worst over m*frac*fref < fref/2, its frequency, and the fundamental's (m = 1).
proc meas::spur {rec fcw fref} {
    set frac [expr {$fcw - floor($fcw)}]
    if {$frac <= 0} { error "meas: an integer channel has no fractional spur" }
    set per [expr {1.0 / $frac}]
    if {abs($per - round($per)) > 1e-9} { error "meas: 1/frac = $per is not a whole number of cycles" }
    set per [expr {int(round($per))}]
    set d [dict get $rec D]
    set nper [expr {([llength $d] - 1) / $per}]
    if {$nper < 1} { error "meas: [llength $d] divider edges, fewer than one modulator period ($per) and one" }
    set N [expr {$nper * $per}]
    set d [lrange $d end-$N end]
    lassign [lindex $d 0] n0 t0
    lassign [lindex $d end] n1 t1
    if {$n1 <= $n0} { error "meas: the divider edges do not advance" }
    set T [expr {($t1 - $t0) * 1e-12 / ($n1 - $n0)}]
    set x {}
    foreach p [lrange $d 0 end-1] {
        lassign $p n t
        lappend x [expr {($t - $t0) * 1e-12 - ($n - $n0) * $T}]
    }
    set f0 [expr {1.0 / $T}]
    set pi [expr {acos(-1)}]
    set worst -1e9; set fworst 0; set fund ""
    for {set m 1} {$m * $frac < 0.5} {incr m} {
        set re 0.0; set im 0.0
        set k 0
        foreach v $x {
            set ph [expr {2 * $pi * $m * $frac * $k}]
            set re [expr {$re + $v * cos($ph)}]
            set im [expr {$im - $v * sin($ph)}]
            incr k
        }
        set A [expr {2.0 / $N * hypot($re, $im)}]
        set dbc [expr {$A > 0 ? 20 * log10($pi * $f0 * $A) : -400.0}]
        if {$m == 1} { set fund $dbc }
        if {$dbc > $worst} { set worst $dbc; set fworst [expr {$m * $frac * $fref}] }
    }
    list $worst $fworst $fund
}

# The tracking loop linearised, per reference cycle (time error e in s at the detector):
#   detector   d = Kbb*e,  Kbb = sqrt(2/pi)/sigma      (a bang-bang detector in noise sigma)
#   filter     y = (beta + alpha/(1 - z^-1)) * d       (fine codes)
#   DCO        e(k+1) - e(k) = -kt*y(k),  kt = kdco*Tref/f0   (s a code a cycle)
#   latency    the decision on edge k moves the code after edge k+1:
#   L(z) = Kbb*kt*(beta + alpha/(1 - z^-1)) * z^-2/(1 - z^-1),   H = L/(1 + L)
# Returns the lowest frequency at which |H| falls below 1/sqrt(2) (searched on a fine grid up
# to fref/2, then bisected); fails if it never does.
proc meas::bandwidth {kdco f0 beta alpha sigma fref} {
    foreach {v n} [list $kdco kdco $f0 f0 $beta beta $sigma sigma $fref fref] {
        if {![string is double -strict $v] || $v <= 0} { error "meas: $n = '$v' must be a positive number" }
    }
    if {$alpha < 0} { error "meas: alpha must not be negative" }
    set g [expr {sqrt(2.0 / acos(-1)) / $sigma * $kdco / ($fref * $f0)}]
    set prev 1e3
    set step 1.01
    for {set f 1e3} {$f < $fref / 2} {set f [expr {$f * $step}]} {
        if {[habs $g $beta $alpha $f $fref] < sqrt(0.5)} {
            set lo $prev; set hi $f
            for {set i 0} {$i < 50} {incr i} {
                set mid [expr {sqrt($lo * $hi)}]
                if {[habs $g $beta $alpha $mid $fref] < sqrt(0.5)} { set hi $mid } else { set lo $mid }
            }
            return [expr {sqrt($lo * $hi)}]
        }
        set prev $f
    }
    error "meas: the closed loop never falls 3 dB below fref/2"
}

# |H(exp(j*w*Tref))| of the loop above (g = Kbb*kt).
proc meas::habs {g beta alpha f fref} {
    set w [expr {2 * acos(-1) * $f / $fref}]
    # 1 - z^-1
    set ar [expr {1 - cos($w)}]; set ai [expr {sin($w)}]
    set den [expr {$ar * $ar + $ai * $ai}]
    # C = beta + alpha/(1 - z^-1)
    set cr [expr {$beta + $alpha * $ar / $den}]; set ci [expr {-$alpha * $ai / $den}]
    # z^-2/(1 - z^-1)
    set zr [expr {cos(2 * $w)}]; set zi [expr {-sin(2 * $w)}]
    set pr [expr {($zr * $ar + $zi * $ai) / $den}]; set pi_ [expr {($zi * $ar - $zr * $ai) / $den}]
    set lr [expr {$g * ($cr * $pr - $ci * $pi_)}]; set li [expr {$g * ($cr * $pi_ + $ci * $pr)}]
    set hr [expr {1 + $lr}]
    expr {hypot($lr, $li) / hypot($hr, $li)}
}

proc meas::worst {pairs} {
    if {[llength $pairs] < 2 || [llength $pairs] % 2} { error "meas: worst of an empty or odd list" }
    set best ""
    foreach {n v} $pairs {
        if {![string is double -strict $v]} { error "meas: $n = '$v' is not a number" }
        if {$best eq "" || $v > [lindex $best 1]} { set best [list $n $v] }
    }
    return $best
}
