# The model bench's measurements (tests: tests/model/test_meas.tcl).
#
#   meas::read_records file      the model core's records (model/loop_core.v): a dict
#                                R {k t_ref t_dtc late ...}, D {n t ...}, L {t v ...} (ps)
#   meas::errors rec             time errors t_dtc - t_ref (ps) of reference edges 0, 1, ...
#   meas::lock_time rec t0       ps from t0 to the lock flag's last rise, when it stays high
#                                to the end of the run; fails if it never rose after t0 or
#                                fell again
#   meas::lock_window rec nper per t_from   the last nper modulator periods (per reference
#                                cycles each) of a run: {D edges peak_ps lo_ps hi_ps}, the last
#                                nper*per+1 divider edges, and the peak |time error|, the least
#                                and the greatest time error over the last nper*per reference
#                                edges; fails if the window starts before t_from (ps) or the run
#                                is too short
#   meas::spur rec fcw fref      the fractional spurs of the DCO's phase from the divider
#                                edges' times: {dbc_worst fm_hz_worst dbc_fundamental}
#   meas::bandwidth kdco f0 beta alpha sigma fref   -3 dB frequency (Hz) of the linearised
#                                tracking loop
#   meas::worst values           the largest of a list {name value ...}: {name value}
#   meas::read_readback file     the logic's register readback (model/model_cosim.sv, +rb:):
#                                a dict S {edge t status ...}, G {edge t g ...} (t in ps,
#                                status as a number, g as a real from its Q2.14 code)
#   meas::rb_at rb kind t        the last value of kind (S or G) read at or before t (ps);
#                                fails if none was read by then
#   meas::status_fields status   a dict: state (0..10, rufel_pkg's ST_*), state_name, lock,
#                                band_fail, cal_fail
#   meas::ever_set rb bit        1 if any STATUS read had that bit set
#   meas::mean_ratio rec n       the divider's mean ratio over the last n intervals of the
#                                D records (DCO edges between divider edges): the channel a
#                                run actually ran at (over whole periods of MASH-1 it is the
#                                FCW exactly); fails with fewer than n + 1 divider edges
#   meas::end_freq rec n         the DCO's mean frequency (Hz) over the last n intervals of
#                                the D records: DCO edges over time between the first and
#                                last of those divider edges. A loop that holds its channel
#                                runs at FCW*fref there, whatever its ratios; one whose
#                                divider keeps the FCW's ratios while its DCO cannot follow
#                                (e.g. a band whose fine range misses the channel) does not.
#                                Fails with fewer than n + 1 divider edges or edges that do
#                                not advance in count and time
#   meas::mash_period fcw        reference cycles of one period of MASH-1's 16-bit
#                                accumulator at fcw: 2^16/gcd(frac*2^16, 2^16); fails on an
#                                integer channel or a fraction off the 16-bit grid
#   meas::g_right kg             the g that cancels the residue by a fitted DTC law
#                                D(c) = d0 - kg*c*Tdco/128: the logic's code 88 +
#                                128*g*(1/2 - acc) moves the delay by kg*g*Tdco over acc
#                                0..1, and the divider edge comes early by acc*Tdco, so
#                                g_right = 1/kg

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
    set lo 1e30
    set hi -1e30
    foreach x $r {
        lassign $x k tr td
        set e [expr {$td - $tr}]
        if {abs($e) > $pk} { set pk [expr {abs($e)}] }
        if {$e < $lo} { set lo $e }
        if {$e > $hi} { set hi $e }
    }
    list $d $pk $lo $hi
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

# ---- the logic's register readback (model/model_cosim.sv) ----
proc meas::read_readback {file} {
    if {![file readable $file]} { error "meas: no readback file $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    set S {}; set G {}
    set tprev -1e30
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 4 || [lindex $f 0] ni {S G}} { error "meas: garbled readback '$line' in $file" }
        lassign $f kind e t hex
        if {![string is integer -strict $e] || ![string is double -strict $t] || [string match -nocase *n* $t]
            || ![regexp {^[0-9a-fA-F]{8}$} $hex]} {
            error "meas: garbled readback '$line' in $file"
        }
        if {$t < $tprev} { error "meas: readback out of time order at '$line' in $file" }
        set tprev $t
        set v [scan $hex %x]
        if {$kind eq "S"} {
            lappend S [list $e $t $v]
        } else {
            if {$v >> 16} { error "meas: RB_G reads bits above its 16 at '$line' in $file" }
            lappend G [list $e $t [expr {$v / 16384.0}]]
        }
    }
    if {[llength $S] == 0 || [llength $G] == 0} { error "meas: the readback $file lacks STATUS or RB_G" }
    dict create S $S G $G
}

proc meas::rb_at {rb kind t} {
    set v ""
    foreach x [dict get $rb $kind] {
        if {[lindex $x 1] > $t} break
        set v [lindex $x 2]
    }
    if {$v eq ""} { error "meas: no $kind read at or before $t ps" }
    return $v
}

proc meas::status_fields {status} {
    set names {RESET BIAS BAND_SEARCH ACQUIRE CALIBRATE TRACK LOCKED LOST RELOCK FAILED ALIGN}
    set st [expr {$status & 15}]
    if {$st > 10} { error "meas: STATUS state $st is no state" }
    dict create state $st state_name [lindex $names $st] lock [expr {($status >> 4) & 1}] \
        band_fail [expr {($status >> 6) & 1}] cal_fail [expr {($status >> 7) & 1}]
}

proc meas::ever_set {rb bit} {
    foreach x [dict get $rb S] { if {([lindex $x 2] >> $bit) & 1} { return 1 } }
    return 0
}

proc meas::g_right {kg} {
    if {![string is double -strict $kg] || $kg <= 0} { error "meas: the DTC gain ratio '$kg' must be a positive number" }
    expr {1.0 / $kg}
}

proc meas::mean_ratio {rec n} {
    set d [dict get $rec D]
    if {![string is integer -strict $n] || $n < 1} { error "meas: the ratio window '$n' is not a positive count" }
    if {[llength $d] < $n + 1} { error "meas: [llength $d] divider edges, fewer than the window's [expr {$n + 1}]" }
    set n0 [lindex $d end-$n 0]
    set n1 [lindex $d end 0]
    if {$n1 <= $n0} { error "meas: the divider edges do not advance" }
    expr {double($n1 - $n0) / $n}
}

proc meas::end_freq {rec n} {
    set d [dict get $rec D]
    if {![string is integer -strict $n] || $n < 1} { error "meas: the frequency window '$n' is not a positive count" }
    if {[llength $d] < $n + 1} { error "meas: [llength $d] divider edges, fewer than the window's [expr {$n + 1}]" }
    lassign [lindex $d end-$n] n0 t0
    lassign [lindex $d end] n1 t1
    if {$n1 <= $n0 || $t1 <= $t0} { error "meas: the divider edges do not advance" }
    expr {double($n1 - $n0) / (($t1 - $t0) * 1e-12)}
}

proc meas::mash_period {fcw} {
    if {![string is double -strict $fcw]} { error "meas: FCW '$fcw' is not a number" }
    set x [expr {($fcw - floor($fcw)) * 65536.0}]
    set f [expr {int(round($x))}]
    if {abs($x - $f) > 1e-6} { error "meas: FCW $fcw is off the 16-bit grid" }
    if {$f == 0} { error "meas: an integer FCW has no modulator period" }
    set a 65536; set b $f
    while {$b} { set t [expr {$a % $b}]; set a $b; set b $t }
    expr {65536 / $a}
}
