# Measurements of the transistor loop run (scripts/loop.tcl, bench/loop.sp), from its ngspice
# wrdata files: where the reference goes after the lead-in, the divider's count, the sign of
# each detector decision and the direction of each fine-code move. Each procedure fails
# (error) on input it can't read or judge: a check that can't run is no pass.
#
# Conventions (as scripts/edges.tcl): times in s; the time error of a reference edge is the
# DTC edge minus the reference edge at the detector's pins (t_dtc - t_ref at vdd/2), positive
# when the reference comes first, where the detector must say late = 1. late = 1 means the
# DCO is slow: the logic lowers the fine code (a higher code lowers the frequency), so the
# DCO's period must shrink.
#
# Also a command for ngspice's `shell` (bench/loop.sp, after the lead-in):
#   tclsh scripts/loopmeas.tcl place LEAD.dat OUT.cir fcw=F aim=S tbuf=S tlead=S vdd=V cycles=N
# reads the lead-in's wrdata (time, dtc_out, ck_div), and writes OUT.cir, an ngspice script that
# sets the reference (alter vtr0, vtrp) and the vectors tr0_ns, trp_ns, tsave, tend and the
# variable loop_placed. It writes nothing when the placement fails (ngspice then stops).

namespace eval loopmeas {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $loopmeas::here edges.tcl]

# The value of a sampled waveform at time t, linear between samples.
proc loopmeas::value_at {times values t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0 || $i >= [llength $times] - 1} { error "loopmeas: time $t is outside the data" }
    set t0 [lindex $times $i]; set t1 [lindex $times $i+1]
    set v0 [lindex $values $i]; set v1 [lindex $values $i+1]
    expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v0}
}

# Rising crossings of `level` after tfrom.
proc loopmeas::rises {times values level tfrom} {
    lmap t [edges::crossings $times $values $level rise] { expr {$t > $tfrom ? $t : [continue]} }
}

# The time errors of a run from its wrdata of v(ref_clk) v(dtc_out) (that order): pairs
# {t_ref error} for the reference edges in [tfrom, tto).
proc loopmeas::edge_errors {path vh period tfrom tto} {
    set d [edges::read_wrdata $path 2]
    set ref [edges::crossings [dict get $d time] [dict get $d col1] $vh rise]
    set dtc [edges::crossings [dict get $d time] [dict get $d col2] $vh rise]
    set ref [lmap t $ref { expr {$t >= $tfrom && $t < $tto ? $t : [continue]} }]
    if {[llength $ref] == 0} { error "loopmeas: no reference edge in $path between $tfrom and $tto s" }
    edges::pair_errors $ref $dtc $period
}

# Mean period of the rising edges in `edges` (at least nmin of them, and 2): the least-squares
# slope of edge time over edge index. Each edge is read by interpolation between time points
# (3.9 ps apart in the loop deck), which scatters it by up to about 0.4 ps; the first and last
# edges alone made the lead-in's period 197.4597 ps where the slope over its 50 edges gives
# 197.4526 ps (tt, signoff sim of the loop bench, 2026-12-21): a reference 36 ppm long, its
# error drifting 0.15 ps a cycle.
proc loopmeas::mean_period {edges nmin} {
    if {[llength $edges] < max(2, $nmin)} { error "loopmeas: [llength $edges] edges, fewer than the [expr {max(2, $nmin)}] needed for a period" }
    set n [llength $edges]
    set t0 [lindex $edges 0]
    set sx 0.0; set sy 0.0
    set k 0
    foreach t $edges { set sx [expr {$sx + $k}]; set sy [expr {$sy + ($t - $t0)}]; incr k }
    set mx [expr {$sx / $n}]; set my [expr {$sy / $n}]
    set sxy 0.0; set sxx 0.0
    set k 0
    foreach t $edges {
        set sxy [expr {$sxy + ($k - $mx) * ($t - $t0 - $my)}]
        set sxx [expr {$sxx + ($k - $mx) * ($k - $mx)}]
        incr k
    }
    expr {$sxy / $sxx}
}

# Where the reference goes, from the lead-in's DTC edges and DCO edges (rising crossings):
# the DCO's period tdco (least-squares mean over its edges in the last `win` of the lead-in, at least 20:
# the ring settles from power-up, at ss by 0.33 ps a period with a time constant of about
# 3.5 ns, and a mean from 2 ns on was 0.066 ps long, a reference 1.3 ps a cycle slow); the
# reference period fcw*tdco, so that the loop starts with no frequency error; its first edge
# at the source aim + tbuf before a DTC edge predicted m reference periods after the last
# measured one, m (1 or 2) the least whose reference starts (a quarter period before its
# first edge) at least `margin` after tlead.
# The last DTC interval must be within tol of fcw*tdco: the modulator runs and the DTC takes
# its residue out, so the next edges come a reference period apart (the interval before the
# modulator's first step is a whole number of DCO periods, and the one that holds it is off
# by the first code's delay: tens of ps either way).
# Returns a dict: tdco tref tr0 (source edge) target (predicted DTC edge) m.
proc loopmeas::place {dtc dco fcw aim tbuf tlead {margin 0.1e-9} {tol 2e-12} {win 10e-9}} {
    set dco [lmap t $dco { expr {$t >= $tlead - $win && $t < $tlead ? $t : [continue]} }]
    set tdco [mean_period $dco 20]
    set tref [expr {$fcw * $tdco}]
    set dtc [lmap t $dtc { expr {$t < $tlead ? $t : [continue]} }]
    if {[llength $dtc] < 3} { error "loopmeas: [llength $dtc] DTC edges in the lead-in, fewer than 3" }
    set iv [expr {[lindex $dtc end] - [lindex $dtc end-1]}]
    if {abs($iv - $tref) > $tol} {
        error [format "loopmeas: the last DTC interval of the lead-in is %.2f ps against %.2f ps (fcw times the DCO period): the modulator is not running yet" \
                   [expr {$iv * 1e12}] [expr {$tref * 1e12}]]
    }
    set last [lindex $dtc end]
    for {set m 1} {$m <= 2} {incr m} {
        set target [expr {$last + $m * $tref}]
        set tr0 [expr {$target - $aim - $tbuf}]
        if {$tr0 - $tref / 4 >= $tlead + $margin} {
            return [dict create tdco $tdco tref $tref tr0 $tr0 target $target m $m]
        }
    }
    error "loopmeas: the lead-in ends too long after its last DTC edge to place the reference"
}

# The fine code (bits MSB first, a list of waveforms) at time t.
proc loopmeas::code_at {times bits vh t} {
    set c 0
    foreach b $bits { set c [expr {2 * $c + ([value_at $times $b $t] > $vh)}] }
    return $c
}

# The divider's count: the ratio on p (p_bits LSB first) at div_r's rising edge k sets the
# interval from edge k to edge k+1 (the transistor divider's latency 0); each interval's DCO
# rising edges (ck) must number that ratio. Intervals from the first div_r edge after tfrom.
# Returns {counted errors notes}.
proc loopmeas::count_errors {times ck div p_bits vh tfrom} {
    set cke [edges::crossings $times $ck $vh rise]
    set dv [loopmeas::rises $times $div $vh $tfrom]
    set counted 0; set errors 0; set notes {}
    for {set k 0} {$k + 1 < [llength $dv]} {incr k} {
        set a [lindex $dv $k]; set z [lindex $dv $k+1]
        set n 0; set w 1
        foreach b $p_bits {
            if {[value_at $times $b $a] > $vh} { incr n $w }
            set w [expr {2 * $w}]
        }
        set cycles 0
        foreach t $cke { if {$t > $a && $t <= $z} { incr cycles } }
        incr counted
        if {$cycles != $n} { incr errors; lappend notes "interval $k has $cycles DCO cycles, ratio $n" }
    }
    list $counted $errors $notes
}

# The decision on reference edge m: late just before reference edge m+1 (`lead` before it),
# when the logic samples it. Returns the list of decisions (0/1), one for each pair but the last.
proc loopmeas::decisions {pairs times late vh lead} {
    set out {}
    for {set m 0} {$m + 1 < [llength $pairs]} {incr m} {
        lappend out [expr {[value_at $times $late [expr {[lindex $pairs $m+1 0] - $lead}]] > $vh}]
    }
    return $out
}

# Sign: each decision on an error of at least `margin` must be late = 1 for a positive error
# and late = 0 for a negative one. Returns {judged wrong}.
proc loopmeas::sign_errors {pairs dec margin} {
    if {[llength $dec] + 1 != [llength $pairs]} { error "loopmeas: [llength $dec] decisions for [llength $pairs] edges" }
    set judged 0; set wrong 0
    foreach p [lrange $pairs 0 end-1] d $dec {
        set e [lindex $p 1]
        if {abs($e) < $margin} continue
        incr judged
        if {$d != ($e > 0)} { incr wrong }
    }
    list $judged $wrong
}

# Direction: the decision taken at reference edge m+1 moves the fine code right after that
# edge (`settle` after it). The loop filter (rtl/rufel_pi.sv) gives fn[n] - fn[n-1] =
# dy + 2r[n-1] - r[n] - r[n-2], dy the move of beta*e + integrator, r the dither's residue in
# [0, 1): the dither moves the code by less than two codes against the decision, so every move
# of two codes or more must follow it (down after late = 1). The DCO's mean period over the
# reference cycle after the move against the one before it (each from `settle` after its
# edge) must follow it too (shorter after late = 1): that judges the whole fine path, codebufs
# and DAC included. Moves of less than two codes are not judged.
# fn_t/fn_bits: the fine code's waveforms (MSB first); dco: the DCO's rising edges.
# Returns {judged wrong_code wrong_dco notes}.
proc loopmeas::fine_moves {pairs dec fn_t fn_bits dco vh lead settle} {
    if {[llength $dec] + 1 != [llength $pairs]} { error "loopmeas: [llength $dec] decisions for [llength $pairs] edges" }
    set judged 0; set wc 0; set wd 0; set notes {}
    for {set m 0} {$m + 2 < [llength $pairs]} {incr m} {
        set t0 [lindex $pairs $m 0]
        set t1 [lindex $pairs $m+1 0]
        set t2 [lindex $pairs $m+2 0]
        set before [code_at $fn_t $fn_bits $vh [expr {$t1 - $lead}]]
        set after [code_at $fn_t $fn_bits $vh [expr {$t1 + $settle}]]
        set move [expr {$after - $before}]
        if {abs($move) < 2} continue
        incr judged
        set d [lindex $dec $m]
        set want [expr {$d ? -1 : 1}]
        if {$move * $want < 0} {
            incr wc; lappend notes "edge [expr {$m + 1}]: late $d, fine code $before -> $after"
        }
        set pa [mean_period [lmap t $dco { expr {$t > $t0 + $settle && $t < $t1 ? $t : [continue]} }] 5]
        set pb [mean_period [lmap t $dco { expr {$t > $t1 + $settle && $t < $t2 ? $t : [continue]} }] 5]
        # a lower code (want -1) must shorten the period
        if {($pb - $pa) * $want < 0} {
            incr wd
            lappend notes [format "edge %d: late %d, code %d -> %d, DCO period %.4f -> %.4f ps" \
                               [expr {$m + 1}] $d $before $after [expr {$pa * 1e12}] [expr {$pb * 1e12}]]
        }
    }
    list $judged $wc $wd $notes
}

# The fine code against the loop filter's law, every update. rtl/rufel_pi.sv: e = -1 after
# late = 1, +1 after late = 0; I[n] = I[n-1] + alpha*e[n]; y[n] = I[n] + beta*e[n];
# fn[n] = floor(y[n] + r[n-1]), r[n] the fraction left, r = 0 at reset. So fn[k] - y[k] =
# r[k-1] - r[k], and the running sum of fn[k] - y[k] from the first update is -r[n], in
# (-1, 0] whatever the dither did: a code that moved against a decision (or by another step
# than the decision's) leaves that interval at once, and stays out until a move makes up for
# it. Each update takes the decision of the reference edge before it: the update at
# reference edge m+1 (pairs index) uses dec[m]; the first is at pairs index `first` (the
# logic's first PI update, on its third reference edge: index 2). The code is read `lead`
# before and `settle` after each update edge; before the first it must be floor(i0).
# Returns {judged wrong notes}: judged = updates compared.
proc loopmeas::pi_law {pairs dec fn_t fn_bits vh lead settle i0 alpha beta first} {
    if {[llength $dec] + 1 != [llength $pairs]} { error "loopmeas: [llength $dec] decisions for [llength $pairs] edges" }
    if {$first < 1 || $first >= [llength $pairs]} { error "loopmeas: the first update at edge $first of [llength $pairs]" }
    set t1 [lindex $pairs $first 0]
    set c0 [code_at $fn_t $fn_bits $vh [expr {$t1 - $lead}]]
    set notes {}
    set wrong 0
    if {$c0 != int(floor($i0))} { incr wrong; lappend notes "before the first update the fine code is $c0, not [expr {int(floor($i0))}]" }
    set integ $i0
    set sum 0.0
    set judged 0
    for {set m [expr {$first - 1}]} {$m + 1 < [llength $pairs]} {incr m} {
        set e [expr {[lindex $dec $m] ? -1 : 1}]
        set integ [expr {$integ + $alpha * $e}]
        set y [expr {$integ + $beta * $e}]
        set fn [code_at $fn_t $fn_bits $vh [expr {[lindex $pairs $m+1 0] + $settle}]]
        if {$fn <= 0 || $fn >= 255} { error "loopmeas: the fine code reached its end ($fn)" }
        set sum [expr {$sum + $fn - $y}]
        incr judged
        if {$sum > 1e-9 || $sum <= -1 + 1e-9} {
            incr wrong
            lappend notes [format "edge %d: late %d, fine code %d, the law's mean %.4f: running sum %.4f" \
                               [expr {$m + 1}] [lindex $dec $m] $fn $y $sum]
            # judge the next updates from here
            set sum [expr {$sum - floor($sum)}]
            if {$sum > 0} { set sum [expr {$sum - 1}] }
        }
    }
    list $judged $wrong $notes
}

# Model against transistors on the same phase step (review finding R17). The step response
# of a bang-bang loop is its slew to zero; once near zero each decision turns on the
# detector's threshold and one flipped decision parts the courses by twice a proportional
# step. So the figure compares the slew only:
#   tr, model  the two time-error courses at the detector (ps), one value a reference edge
#              0..n, edge 0 the start; equally long, numbers
#   step       the phase step (ps, not 0): its sign is the courses' sign before they cross
#   p          one proportional step (ps, > 0): the edge move that one proportional step of
#              the loop filter gives in a reference cycle (beta * Hz a code * Tref / f0)
# Definitions, for each course e(0..n):
#   within p of zero  |e(m)| <= p
#   crosses zero      its first crossing is the first edge m whose error has the opposite
#                     sign of the step, or is zero (e(m) * sign(step) <= 0)
#   slewing edges     edges 0..k-1, k the first edge at which either course is within p of
#                     zero or has crossed it (a course that moves more than 2p in a cycle
#                     steps over the band |e| <= p; its crossing edge ends the slew too)
# agree_pct = 100 * max over the slewing edges of |tr(m) - model(m)| / |step|.
# There is no figure (error, saying which condition failed) unless both courses cross zero
# within the edges given, their first crossings are at most one edge apart, and there are
# at least 3 slewing edges. Returns a dict: pct, edges (k), cross_tr, cross_model (the first
# crossing edges), worst_edge (the edge of the largest difference).
proc loopmeas::agreement {tr model step p} {
    if {[llength $tr] != [llength $model] || [llength $tr] < 2} {
        error "loopmeas: error courses of [llength $tr] and [llength $model] edges"
    }
    foreach v [concat $tr $model] {
        if {![string is double -strict $v]} { error "loopmeas: an error course holds '$v', not a number" }
    }
    if {![string is double -strict $step] || $step == 0} { error "loopmeas: a phase step of '$step'" }
    if {![string is double -strict $p] || $p <= 0} { error "loopmeas: a proportional step of '$p' (ps, must be > 0)" }
    set s [expr {$step > 0 ? 1.0 : -1.0}]
    set n [llength $tr]
    set cross {}
    foreach c [list $tr $model] name {transistor model} {
        set x ""
        for {set m 0} {$m < $n} {incr m} {
            if {[lindex $c $m] * $s <= 0} { set x $m; break }
        }
        if {$x eq ""} {
            error "loopmeas: no agreement figure: the $name course does not cross zero in edges 0..[expr {$n - 1}]"
        }
        lappend cross $x
    }
    lassign $cross ctr cmo
    if {abs($ctr - $cmo) > 1} {
        error "loopmeas: no agreement figure: the first zero crossings are [expr {abs($ctr - $cmo)}] edges apart (transistors edge $ctr, model edge $cmo; at most 1)"
    }
    set k [expr {min($ctr, $cmo)}]
    for {set m 0} {$m < $k} {incr m} {
        if {abs([lindex $tr $m]) <= $p || abs([lindex $model $m]) <= $p} { set k $m; break }
    }
    if {$k < 3} {
        error "loopmeas: no agreement figure: $k slewing edges (edges before either course comes within [format %.3f $p] ps of zero), at least 3 needed"
    }
    set worst 0.0; set wm 0
    for {set m 0} {$m < $k} {incr m} {
        set d [expr {abs([lindex $tr $m] - [lindex $model $m])}]
        if {$d > $worst} { set worst $d; set wm $m }
    }
    dict create pct [expr {100.0 * $worst / abs($step)}] edges $k cross_tr $ctr cross_model $cmo worst_edge $wm
}

# ---- the `place` command (run from ngspice's shell) ----
proc loopmeas::place_cmd {argv} {
    if {[llength $argv] < 2} { error "usage: loopmeas.tcl place LEAD.dat OUT.cir key=value ..." }
    lassign $argv lead out
    array set o {}
    foreach kv [lrange $argv 2 end] {
        if {![regexp {^(\w+)=(\S+)$} $kv -> k v] || ![string is double -strict $v]} { error "loopmeas: bad argument '$kv'" }
        set o($k) $v
    }
    foreach k {fcw aim tbuf tlead vdd cycles} {
        if {![info exists o($k)]} { error "loopmeas: place needs $k=" }
    }
    set d [edges::read_wrdata $lead 2]
    set vh [expr {$o(vdd) / 2.0}]
    set dtc [edges::crossings [dict get $d time] [dict get $d col1] $vh rise]
    # the DCO's edges from 2 ns (the codes are in and the ring runs)
    set dco [rises [dict get $d time] [dict get $d col2] $vh 2e-9]
    set dtc [lmap t $dtc { expr {$t > 2e-9 ? $t : [continue]} }]
    set p [place $dtc $dco $o(fcw) $o(aim) $o(tbuf) $o(tlead)]
    set tref [dict get $p tref]
    set tr0 [dict get $p tr0]
    # the end: 0.15 of a period after the last reference edge, past its DTC edge
    set tend [expr {$tr0 + $o(tbuf) + ($o(cycles) + 0.15) * $tref}]
    set tsave [expr {$tr0 + $o(tbuf) - 0.1 * $tref}]
    set tmp "$out.tmp"
    set fh [open $tmp w]
    puts $fh "*ng_script"
    puts $fh [format "* placed from %s: DCO period %.6f ps, last DTC edge %.6f ns, m = %d" $lead \
                  [expr {[dict get $p tdco] * 1e12}] [expr {([dict get $p target] - [dict get $p m] * $tref) * 1e9}] [dict get $p m]]
    puts $fh [format "alter vtr0 dc = %.9f" [expr {$tr0 * 1e9}]]
    puts $fh [format "alter vtrp dc = %.9f" [expr {$tref * 1e9}]]
    puts $fh [format "let tr0_ns = %.9f" [expr {$tr0 * 1e9}]]
    puts $fh [format "let trp_ns = %.9f" [expr {$tref * 1e9}]]
    puts $fh [format "let tsave = %.6e" $tsave]
    puts $fh [format "let tend = %.6e" $tend]
    puts $fh "set loop_placed = 1"
    close $fh
    file rename -force $tmp $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] ne "place"} { puts stderr "usage: loopmeas.tcl place LEAD.dat OUT.cir key=value ..."; exit 2 }
    if {[catch {loopmeas::place_cmd [lrange $::argv 1 end]} msg]} { puts stderr "loopmeas: $msg"; exit 1 }
    exit 0
}
