# carry.tcl: the DCO carry bench's figures (review R20), from the edge file its deck writes.
#
#   tclsh scripts/carry.tcl [FILE]   FILE defaults to carry_edges.txt; a relative FILE that is
#                                    not found is looked for in $SIGNOFF_DIR (a post script starts
#                                    in the project's root, the deck writes into its run folder)
#
# FILE (bench/dco_carry.sp writes it; '#' starts a comment line), for pairs a, b; a time T is
# two fields, whole ps and the fraction of a ps (ngspice's echo prints 6 digits):
#   param P c0 N | c1 N | tset S | steps N     the pair's codes, settle time (s), steps
#   logic P J T        the logic's moment of step J (J = 0 .. steps-1; even J: c0 -> c1)
#   edge C K T         rising edge K of copy C's ck_out (C: ha, sa, hb, sb; h hold, s step)
#   line P L K T       crossing K of line L at the step copy's DAC (L: f0, heavy)
# For each pair: d[k] = (edge k of the step copy) - (edge k of the hold copy); a step's moment
# is f0's crossing after its logic moment; a line is fitted to d against the hold's edge time
# over each window (3 ns before the first step; from tset after each step to the next; the
# last to the end); the kick of a step = the next window's line less the previous one's at
# its moment (ps, positive: later edges). The header of bench/dco_carry.sp gives the reasons.
# Prints, as "name = number":
#   carry_128_ps (pair a at 128 -> 127) and carry_64_ps (pair b at 64 -> 63): the largest kick
#     in size, with its sign, over every step of the pair, both directions (the first of equals);
#     kick_a_worst_ps, kick_b_worst_ps the same whatever the codes
#   kick_P_fwd_ps, kick_P_back_ps   the largest in size of one direction
#   skew_u7_f0_ps (a at 128 -> 127), skew_u3_f0_ps (b at 64 -> 63): the heavy line's crossing
#     less f0's, the largest in size over the forward steps; skew_P_back_ps over the back ones
#   phase_gap_P     the largest gap (periods) between the sorted phases of one direction's steps
#   dper_P_ps       the period change of a forward step (mean), ps
#   delay_f0_ps     f0's moment less the logic's, mean over pair a (the chain's latency)
#   fit_rms_ps      the largest rms residual of a line fit; per_hold_ps the hold's period
#                   before pair a's first step
# and a line "step P J fwd|back phase X kick_ps Y skew_ps Z" a step.
# Fails (exit 1, no figure) on: a missing file; a line it can't read; a parameter missing; a
# copy with fewer than 20 edges; edge counts of a pair's copies more than one apart, or an edge
# difference over a quarter period (an edge lost); f0 crossings other than one a step, or a step
# without one within half a reference period; a window with fewer than 3 edges; one direction's
# phases leaving a gap over a quarter period (the steps did not sample the period).

namespace eval carry {}

# Read the file. Returns a dict: param,P,NAME; logic,P (list by J); edge,C (list by K);
# line,P,L (list by K).
proc carry::read {path} {
    if {![file readable $path]} { error "carry: can't read $path" }
    set fh [open $path r]
    set d [dict create]
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $line]
        set kind [lindex $w 0]
        switch -- $kind {
            param { set want 4 } logic { set want 5 } edge { set want 5 } line { set want 6 }
            default { close $fh; error "carry: $path line $n: unknown record '$kind'" }
        }
        if {[llength $w] != $want} {
            close $fh
            error "carry: $path line $n has [llength $w] fields, not $want"
        }
        set nums [expr {$kind eq "param" ? [lrange $w end end] : [lrange $w end-1 end]}]
        foreach v $nums {
            if {![string is double -strict $v] || [string match -nocase *nan* $v] \
                    || [string match -nocase *inf* $v]} {
                close $fh
                error "carry: $path line $n holds '$v', not a number"
            }
        }
        if {$kind eq "param"} {
            set v [lindex $w end]
        } else {
            lassign $nums whole frac
            if {$frac < 0 || $frac > 1} {
                close $fh
                error "carry: $path line $n: the fraction of a ps $frac is outside 0 to 1"
            }
            set v [expr {($whole + $frac) * 1e-12}]
        }
        switch -- $kind {
            param { dict set d param,[lindex $w 1],[lindex $w 2] $v }
            logic { dict lappend d logic,[lindex $w 1] $v }
            edge  { dict lappend d edge,[lindex $w 1] $v }
            line  { dict lappend d line,[lindex $w 1],[lindex $w 2] $v }
        }
    }
    close $fh
    return $d
}

proc carry::get {d key} {
    if {![dict exists $d $key]} { error "carry: the file lacks $key" }
    dict get $d $key
}

# Least-squares line y = c0 + c1 x over points with lo <= x < hi. Returns {c0 c1 rms n}.
proc carry::fit {xs ys lo hi} {
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set px {}; set py {}
    foreach x $xs y $ys {
        if {$x < $lo || $x >= $hi} continue
        incr n
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
        lappend px $x; lappend py $y
    }
    if {$n < 3} { error "carry: a window from [expr {$lo * 1e9}] to [expr {$hi * 1e9}] ns holds $n edges, fewer than 3" }
    set den [expr {$n * $sxx - $sx * $sx}]
    set c1 [expr {($n * $sxy - $sx * $sy) / $den}]
    set c0 [expr {($sy - $c1 * $sx) / $n}]
    set ss 0.0
    foreach x $px y $py { set ss [expr {$ss + ($y - $c0 - $c1 * $x) ** 2}] }
    list $c0 $c1 [expr {sqrt($ss / $n)}] $n
}

# The first of the largest in size, with its sign.
proc carry::worst {vals} {
    if {![llength $vals]} { error "carry: nothing to pick the worst of" }
    set w [lindex $vals 0]
    foreach v $vals { if {abs($v) > abs($w)} { set w $v } }
    return $w
}

# The largest gap between phases (in [0, 1)) on the circle.
proc carry::gap {phases} {
    set p [lsort -real $phases]
    set g [expr {[lindex $p 0] + 1.0 - [lindex $p end]}]
    for {set i 1} {$i < [llength $p]} {incr i} {
        set g2 [expr {[lindex $p $i] - [lindex $p $i-1]}]
        if {$g2 > $g} { set g $g2 }
    }
    return $g
}

# One pair: returns a dict of its results.
proc carry::pair {d p} {
    set hold [carry::get $d edge,h$p]
    set step [carry::get $d edge,s$p]
    set tset [carry::get $d param,$p,tset]
    set nst [expr {int([carry::get $d param,$p,steps])}]
    set logic [carry::get $d logic,$p]
    set f0 [carry::get $d line,$p,f0]
    set heavy [carry::get $d line,$p,heavy]
    if {[llength $hold] < 20 || [llength $step] < 20} {
        error "carry: pair $p: [llength $hold] and [llength $step] edges, fewer than 20"
    }
    if {abs([llength $hold] - [llength $step]) > 1} {
        error "carry: pair $p: [llength $hold] hold edges against [llength $step] step edges"
    }
    if {[llength $logic] != $nst} { error "carry: pair $p: [llength $logic] logic moments for $nst steps" }
    if {[llength $f0] != $nst} { error "carry: pair $p: f0 crossed [llength $f0] times for $nst steps" }
    set n [expr {min([llength $hold], [llength $step])}]
    set per [expr {([lindex $hold $n-1] - [lindex $hold 0]) / ($n - 1)}]
    set xs {}; set ds {}
    for {set k 0} {$k < $n} {incr k} {
        set dd [expr {[lindex $step $k] - [lindex $hold $k]}]
        if {abs($dd) > $per / 4} {
            error "carry: pair $p: edge [expr {$k + 1}] of the step copy lies [expr {$dd * 1e12}] ps from the hold's (an edge lost?)"
        }
        lappend xs [lindex $hold $k]
        lappend ds [expr {$dd * 1e12}]
    }
    # the steps' moments and their heavy lines' skews
    set tr [expr {$nst > 1 ? ([lindex $logic end] - [lindex $logic 0]) / ($nst - 1) : $per}]
    set moments {}; set skews {}
    for {set j 0} {$j < $nst} {incr j} {
        set tl [lindex $logic $j]
        set m [lindex $f0 $j]
        if {$m < $tl || $m > $tl + $tr / 2} {
            error "carry: pair $p step $j: f0 crosses [expr {($m - $tl) * 1e12}] ps after the logic's moment, not within half a reference period"
        }
        set hv {}
        foreach t $heavy { if {abs($t - $m) < $tr / 2} { lappend hv $t } }
        if {[llength $hv] != 1} { error "carry: pair $p step $j: [llength $hv] crossings of the heavy line near f0's" }
        lappend moments $m
        lappend skews [expr {([lindex $hv 0] - $m) * 1e12}]
    }
    # windows and fits
    set fits {}
    set rms 0.0
    for {set w 0} {$w <= $nst} {incr w} {
        set lo [expr {$w == 0 ? [lindex $moments 0] - 3e-9 : [lindex $moments $w-1] + $tset}]
        set hi [expr {$w == $nst ? 1e9 : [lindex $moments $w]}]
        set f [fit $xs $ds $lo $hi]
        if {[lindex $f 2] > $rms} { set rms [lindex $f 2] }
        lappend fits $f
    }
    set kicks {}; set phases {}; set dpers {}
    for {set j 0} {$j < $nst} {incr j} {
        set m [lindex $moments $j]
        lassign [lindex $fits $j] a0 a1
        lassign [lindex $fits $j+1] b0 b1
        lappend kicks [expr {($b0 + $b1 * $m) - ($a0 + $a1 * $m)}]
        # the slopes in ps a second: times the period, the period change in ps
        lappend dpers [expr {($b1 - $a1) * $per}]
        set ph -1
        for {set k 0} {$k + 1 < $n} {incr k} {
            set h0 [lindex $hold $k]; set h1 [lindex $hold $k+1]
            if {$h0 <= $m && $m < $h1} { set ph [expr {($m - $h0) / ($h1 - $h0)}]; break }
        }
        if {$ph < 0} { error "carry: pair $p step $j: its moment lies outside the hold's edges" }
        lappend phases $ph
    }
    set fwd {}; set back {}; set pf {}; set pb {}; set sf {}; set sb {}; set df {}
    for {set j 0} {$j < $nst} {incr j} {
        if {$j % 2 == 0} {
            lappend fwd [lindex $kicks $j]; lappend pf [lindex $phases $j]
            lappend sf [lindex $skews $j]; lappend df [lindex $dpers $j]
        } else {
            lappend back [lindex $kicks $j]; lappend pb [lindex $phases $j]
            lappend sb [lindex $skews $j]
        }
    }
    set g [expr {max([gap $pf], [llength $pb] ? [gap $pb] : 0)}]
    if {$g > 0.25} { error "carry: pair $p: the steps' phases leave a gap of $g periods (over 0.25)" }
    set delay 0.0
    foreach m $moments tl $logic { set delay [expr {$delay + ($m - $tl)}] }
    set ph_before 0
    for {set k 0} {$k + 1 < $n} {incr k} {
        if {[lindex $hold $k+1] < [lindex $moments 0]} { set ph_before [expr {[lindex $hold $k+1] - [lindex $hold $k]}] }
    }
    set dsum 0.0
    foreach v $df { set dsum [expr {$dsum + $v}] }
    dict create kicks $kicks phases $phases skews $skews worst [worst $kicks] \
        fwd [worst $fwd] back [expr {[llength $back] ? [worst $back] : 0}] \
        skew_fwd [worst $sf] skew_back [expr {[llength $sb] ? [worst $sb] : 0}] gap $g \
        dper [expr {$dsum / [llength $df]}] rms $rms delay [expr {$delay / $nst * 1e12}] \
        per_hold [expr {$ph_before * 1e12}] c0 [carry::get $d param,$p,c0] c1 [carry::get $d param,$p,c1]
}

# All figures of a file, as a list of {name value} in print order, then the step lines.
proc carry::figures {path} {
    set d [read $path]
    set ra [pair $d a]
    set rb [pair $d b]
    set out {}
    set lines {}
    foreach p {a b} r [list $ra $rb] {
        set j 0
        foreach k [dict get $r kicks] ph [dict get $r phases] s [dict get $r skews] {
            lappend lines [format "step %s %d %s phase %.3f kick_ps %.4f skew_ps %.2f" $p $j \
                               [expr {$j % 2 ? "back" : "fwd"}] $ph $k $s]
            incr j
        }
    }
    if {[dict get $ra c0] == 128 && [dict get $ra c1] == 127} {
        lappend out [list carry_128_ps [dict get $ra worst]] [list skew_u7_f0_ps [dict get $ra skew_fwd]]
    }
    if {[dict get $rb c0] == 64 && [dict get $rb c1] == 63} {
        lappend out [list carry_64_ps [dict get $rb worst]] [list skew_u3_f0_ps [dict get $rb skew_fwd]]
    }
    foreach p {a b} r [list $ra $rb] {
        lappend out [list kick_${p}_worst_ps [dict get $r worst]] [list kick_${p}_fwd_ps [dict get $r fwd]] \
            [list kick_${p}_back_ps [dict get $r back]] [list skew_${p}_back_ps [dict get $r skew_back]] \
            [list phase_gap_$p [dict get $r gap]] [list dper_${p}_ps [dict get $r dper]]
    }
    lappend out [list delay_f0_ps [dict get $ra delay]] \
        [list fit_rms_ps [expr {max([dict get $ra rms], [dict get $rb rms])}]] \
        [list per_hold_ps [dict get $ra per_hold]]
    list $out $lines
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] > 1} { error "usage: carry.tcl \[FILE\]" }
        set path [expr {[llength $argv] ? [lindex $argv 0] : "carry_edges.txt"}]
        if {![file exists $path] && [file pathtype $path] eq "relative" \
                && [info exists env(SIGNOFF_DIR)]} {
            set path [file join $env(SIGNOFF_DIR) $path]
        }
        lassign [carry::figures $path] out lines
        foreach l $lines { puts $l }
        foreach nv $out { puts [format "%s = %.4f" {*}$nv] }
    } msg]} {
        puts stderr "carry.tcl: $msg"
        exit 1
    }
}
