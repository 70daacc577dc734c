# Cases C1, R2, R24 and R25 on the ngspice model at one corner (make model-cases, outside CI),
# and the record of every corner's results (doc/model_cases.md).
#
#   tclsh scripts/model_cases.tcl run CORNER DIR
#        DIR holds the corner's header.spice and cells.spice from a signoff run of the model
#        bench (and .spiceinit, named by SPICE_USERINIT_DIR). Characterises the blocks there
#        once (model::characterise: transistor DCO, DTC with pg and bias, detector), runs the
#        cases' model decks two at a time (one ngspice process a run), prints each run's
#        figures and writes them to DIR/cases.txt, a line a run. Exits 1 if a run could not
#        run (a crash, an error in its log, a missing record): that run stays in the file
#        as not run. A run that ran and missed a limit is a miss, recorded; exit 0.
#        RUNS (optional): only these runs (e.g. "r2_16 r2_24 c1_p0", or a prefix with a star:
#        "r24_* r25_*"); the others are recorded as not run (left out).
#   tclsh scripts/model_cases.tcl doc OUT META DIR...
#        OUT (markdown) from the corners' DIR/cases.txt and DIR/meta.txt, and META (lines
#        "key = value": commit, tree, date, command).
#
# The runs (the model bench's deck, bench/model.sp, through model::cold_deck; the logic's
# register readback on: model::with_readback, STATUS every second reference cycle):
#   C1 (c1_pK, K = 0..7)  cold start at FCW 20.3125 with the DCO started K/8 of a reference
#        period late against the reference, then FCW x 1.05 (21.328125) written at edge
#        RL_EDGE (a relock after a cold start) with the divided clock stepped K/8 of a
#        reference period late just before it; run to RELOCK_SPAN after the write.
#        Start phase: the DCO's enable follows dco_en late by K/8 * FCW / f_bias (f_bias the
#        fitted DCO at the BIAS codes, band 32 and fine 128, where it starts), which puts
#        every divider edge K/8 of a reference period (4 ns) later than at K = 0 up to the
#        ACQUIRE; relock phase: the enable held low for K/8 * 4 ns from 100 ps after edge
#        RL_EDGE - 1, so the DCO's edges after it come that much later (c1_p0 was the model
#        bench's relock run until that bench took its relocks from preset locks, review
#        R18). Each moves the time error at ACQUIRE's entry; the run
#        prints that error (e_acq) so the spread across the period is seen, not assumed.
#   R2 (r2_16, r2_24)     cold starts at FCW 16.0 and 24.0 (4.0 and 6.0 GHz), to COLD_SPAN
#        after the CTRL edge.
#   R24 (r24_top, r24_bot)   cold starts at the integer channels (FCW 16 .. 24) that sit
#        nearest to the two edges of their band's fine range by the corner's fitted law (the
#        band whose centre is nearest, model::band_for): the lowest fine code (near the top of
#        the band's frequencies) and the highest; to COLD_SPAN after the CTRL edge (review R24:
#        the calibration fraction off the band's fine range). Their figures add g at the lock
#        flag (g_lock) against the right g; phase is the law's fine code ("f38").
#   R25 (r25_lo_iu .. r25_hi_fu)   relocks of about +-5 % from integer and fractional channels
#        at both ends of the 4.0 .. 6.0 GHz range (R25_RUNS: up and down, from an integer and
#        from a fraction, at each end; the targets on short modulator periods), each from a
#        preset lock as the model bench's relock row runs them (model::preset_align,
#        model::relock_decks: the fitted law's band, fine code, g and band law, the start held,
#        aligned to the reference and released, the gains back at their reset values, no phase
#        move, the FCW written on edge W); to its lock flag held for its channel check, or
#        RELOCK_SPAN after the write. Not a relock after a cold start: the prediction starts
#        from the law's count and slope (PRESET_LAW), not from a search's.
# C1, R2 and R24 write FCW, FINE_CFG and CTRL on edges 3, 4 and 5 (model::cold_deck's
# ctrl_edge).
# Figures of a run (cases.txt keys; ps and us as named, "-" where there is none):
#   cold_us      CTRL edge to the lock flag's first rise (before the relock write in C1; "-"
#                in R25, which starts from a preset lock)
#   cold_held    1 if the flag stayed high from that rise to the write (C1) or the end (R2)
#   relock_us    relock write to the lock flag's last rise, staying high to the end (C1, R25;
#                a relock is timed from lock: none if the start had not locked)
#   fcw2         the FCW written (C1, R25; "-" otherwise); g_lock  RB_G at the lock flag (R24)
#   e_acq_cold_ps, e_acq_relock_ps   time error t_dtc - t_ref at the first reference edge
#                after the first STATUS read of ACQUIRE (after the CTRL edge; after the write)
#   cal_fail, band_fail, lost   1 if any STATUS read of the run had the bit
#   band_cold    the band code on the DCO's pins at edge RL_EDGE - 1 (C1), a reference
#                period before the write (R25) or the end (R2, R24);
#   band_end     at the end (C1, R25); band_law, band_law_relock: the band whose fitted
#                centre is nearest to the channel (model::band_for), for comparison
#   peak_ps      peak |time error| over the run's last 256 reference cycles (R25: over those
#                after its relock's lock flag, at least 32, else its last 64);
#                peak_after_lock 1 if those cycles all come after the lock flag's (last) rise
#   g_end, g_right   RB_G at the end and 1/kg of the corner's fitted DTC law
#   cpu_s        the run's CPU seconds (ngspice and the co-simulated blocks)
# Limits (the specification's rows): cold start within 4 us, relock within 1 us; and no
# cal_fail or band_fail, the lock held from its rise (cold_held; C1's relock to the end), and
# peak_ps at most 10 ps with peak_after_lock (the model bench's own in-lock bound for its
# spur window); R24: g at the lock flag within G_LOCK_PCT of the right g (review R24's
# failing case was 7 % off; the LMS's own spread at lock is about 0.25 % rms in the logic
# bench, so 1 % is about four of it). A run that misses one is a miss, each reason listed.

namespace eval cases {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable NPEAK 256           ;# reference cycles of the peak window
    variable PEAK_MAX 10.0       ;# ps: the model bench's in-lock bound
    variable COLD_MAX 4.0        ;# us: cold start row
    variable RELOCK_MAX 1.0      ;# us: relock row
    variable C1_FCW 20.3125
    variable R2_FCWS {16.0 24.0}
    variable R24_FCWS {16 17 18 19 20 21 22 23 24}
    # R25: run, start FCW, FCW written (about +-5 %, on modulator periods of 16 to 64)
    variable R25_RUNS {
        r25_lo_iu 16.0   16.8125    r25_lo_fu 16.25    17.0625
        r25_lo_id 17.0   16.1875    r25_lo_fd 16.875   16.03125
        r25_hi_id 24.0   22.8125    r25_hi_fd 23.75    22.5625
        r25_hi_iu 23.0   24.0       r25_hi_fu 22.8125  23.953125
    }
    variable NPEAK_R25 64
    variable NAFTER_R25 32
    variable G_LOCK_PCT 1.0
    variable BIAS_BAND 32        ;# the codes in BIAS (rufel_pkg: bd = 32, fn = 128)
    variable BIAS_FINE 128
    variable HOLD_AFTER 100.0    ;# ps after edge RL_EDGE - 1 where the relock phase step starts
    # the edge that takes CTRL (FCW and FINE_CFG on the two before it), counted as the
    # logic's register port counts them (model::edge_time); the record's runs used 5
    variable CTRL_EDGE 5
}

# ---- measurements (tests/test_model_cases.tcl) ----

# The lock flag's first rise after t0 (ps) and no later than t1: {dt_ps held}, dt from t0,
# held 1 if it stayed high to t1. {} if it did not rise in (t0, t1]. L: the records' {t v}.
proc cases::first_rise {L t0 t1} {
    if {$t1 <= $t0} { error "cases: first_rise window ($t0, $t1\] is empty" }
    set level 0
    set rise ""
    set held 1
    foreach l $L {
        lassign $l t v
        if {$t > $t1} break
        if {$t <= $t0} { set level $v; continue }
        if {$rise eq ""} {
            if {$v == 1 && $level == 0} { set rise $t }
        } elseif {$v == 0} {
            set held 0
        }
        set level $v
    }
    if {$rise eq ""} { return {} }
    list [expr {$rise - $t0}] $held
}

# The time error (ps) at the first reference edge after the first STATUS read of state st
# after t0: {t_read error_ps}; {} if no such read or no reference edge after it.
proc cases::error_after_state {rec rb st t0} {
    set tr ""
    foreach s [dict get $rb S] {
        lassign $s e t v
        if {$t > $t0 && ($v & 15) == $st} { set tr $t; break }
    }
    if {$tr eq ""} { return {} }
    foreach r [dict get $rec R] {
        lassign $r k t_ref t_dtc
        if {$t_ref >= $tr} { return [list $tr [expr {$t_dtc - $t_ref}]] }
    }
    return {}
}

# Peak |time error| over the last n reference edges: {peak_ps t_first_ps}. Fails with fewer.
proc cases::peak {rec n} {
    set r [dict get $rec R]
    if {$n < 1 || [llength $r] < $n} { error "cases: [llength $r] reference edges, fewer than the window's $n" }
    set r [lrange $r end-[expr {$n - 1}] end]
    set pk 0.0
    foreach x $r {
        lassign $x k tr td
        set e [expr {abs($td - $tr)}]
        if {$e > $pk} { set pk $e }
    }
    list $pk [lindex $r 0 1]
}

# The band code from a log's measured pin voltages "NAME_bdI = V" (I = 0..5), vdd/2 the
# threshold. Fails on a missing, repeated or garbled bit, or one within 10 % of vdd of the
# threshold (a pin caught switching).
proc cases::band_from_log {log name vdd} {
    set band 0
    for {set i 0} {$i < 6} {incr i} {
        set m [regexp -all -inline -line "^\\s*${name}_bd$i\\s*=\\s*(\\S+)" $log]
        if {[llength $m] != 2} { error "cases: the log has [expr {[llength $m] / 2}] lines ${name}_bd$i, not one" }
        set v [lindex $m 1]
        if {![string is double -strict $v] || [string match -nocase *n* $v]} { error "cases: ${name}_bd$i = '$v' is not a number" }
        if {abs($v - $vdd / 2) < 0.4 * $vdd} { error "cases: ${name}_bd$i = $v V is no logic level at vdd $vdd" }
        if {$v > $vdd / 2} { incr band [expr {1 << $i}] }
    }
    return $band
}

# A run's misses from its figures (a dict as written to cases.txt): a list of reasons, empty
# when every limit holds.
proc cases::misses {f} {
    variable COLD_MAX
    variable RELOCK_MAX
    variable PEAK_MAX
    variable G_LOCK_PCT
    set out {}
    set case [dict get $f case]
    set c [dict get $f cold_us]
    if {$case eq "R25"} {
        # a relock from a preset lock: no cold start
    } elseif {$c eq "-"} {
        lappend out "no cold-start lock"
    } elseif {$c > $COLD_MAX} {
        lappend out "cold start $c us > $COLD_MAX us"
    }
    if {$case ne "R25" && $c ne "-" && [dict get $f cold_held] != 1} { lappend out "lock flag fell after the cold start" }
    if {$case eq "R24" && $c ne "-"} {
        set gl [expr {[dict exists $f g_lock] ? [dict get $f g_lock] : "-"}]
        set gr [dict get $f g_right]
        if {$gl eq "-"} {
            lappend out "no g read at the lock flag"
        } elseif {abs($gl / $gr - 1) * 100 > $G_LOCK_PCT} {
            lappend out [format "g at lock %.2f %% off the right g (limit %.1f %%)" [expr {($gl / $gr - 1) * 100}] $G_LOCK_PCT]
        }
    }
    if {$case eq "C1" || $case eq "R25"} {
        set r [dict get $f relock_us]
        if {$r eq "-"} {
            lappend out "no relock"
        } elseif {$r > $RELOCK_MAX} {
            lappend out "relock $r us > $RELOCK_MAX us"
        }
    }
    foreach k {cal_fail band_fail} { if {[dict get $f $k] != 0} { lappend out $k } }
    set p [dict get $f peak_ps]
    if {$p eq "-" || $p > $PEAK_MAX} { lappend out "peak error $p ps > $PEAK_MAX ps" }
    if {[dict get $f peak_after_lock] != 1} { lappend out "peak window not all after the lock flag" }
    return $out
}

# One results line per run "key=value ..." (values without blanks) into a dict; fails on a
# garbled line or a missing key.
namespace eval cases {
    variable KEYS {case run corner fcw phase cold_us cold_held relock_us e_acq_cold_ps
        e_acq_relock_ps cal_fail band_fail lost band_cold band_end band_law band_law_relock
        peak_ps peak_after_lock g_end g_right cpu_s}
    # keys that records made before R24 and R25 lack ("-" when absent)
    variable OPT_KEYS {fcw2 g_lock}
}
proc cases::read_results {file} {
    variable KEYS
    if {![file readable $file]} { error "cases: no results file $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set d {}
        foreach w [regexp -all -inline {\S+} $line] {
            if {![regexp {^([a-z_0-9]+)=(\S+)$} $w -> k v]} { error "cases: garbled '$w' in $file" }
            dict set d $k $v
        }
        if {[dict exists $d not_run]} {
            foreach k {case run corner} { if {![dict exists $d $k]} { error "cases: a not-run line lacks $k in $file" } }
        } else {
            foreach k $KEYS { if {![dict exists $d $k]} { error "cases: a line lacks $k in $file" } }
            foreach k $cases::OPT_KEYS { if {![dict exists $d $k]} { dict set d $k - } }
        }
        lappend out $d
    }
    if {![llength $out]} { error "cases: no results in $file" }
    return $out
}

# ---- the runs at one corner ----

proc cases::header_param {header name} {
    set fh [open $header]; set h [read $fh]; close $fh
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $h -> v] || ![string is double -strict $v]} {
        error "cases: no .param $name in $header"
    }
    return $v
}

# A cold deck with the readback on and the band pins measured at the times {name t_s ...}.
proc cases::deck {fitted dir tag fcw tstop more late_ps hold meas_at} {
    variable CTRL_EDGE
    lassign [model::with_readback [model::cold_deck $fitted $dir $tag $fcw $tstop $more $late_ps $hold $CTRL_EDGE] \
                 $dir $tag] text log rb
    list [band_meas $text $meas_at] $log $rb
}

# A model deck's text with the band pins saved and measured at the times {name t_s ...}
# ("name_bdI = V" lines, cases::band_from_log), and, with end_name, at the run's last time
# point as end_name_bdI (a run that its writer stops ends before any time set beforehand).
proc cases::band_meas {text meas_at {end_name ""}} {
    if {![regsub -line {^save en$} $text "save en bd0 bd1 bd2 bd3 bd4 bd5" text]} {
        error "cases: the model deck has no 'save en' line"
    }
    set m {}
    foreach {name t} $meas_at {
        for {set i 0} {$i < 6} {incr i} { lappend m [format "meas tran %s_bd%d find v(bd%d) at=%.6e" $name $i $i $t] }
    }
    if {$end_name ne ""} {
        for {set i 0} {$i < 6} {incr i} {
            lappend m "let mc_v = v(bd$i)" "let mc_x = mc_v\[length(mc_v)-1\]" "echo \"${end_name}_bd$i = \$&mc_x\""
        }
    }
    # (the lines as regsub's replacement: its & and backslashes escaped)
    set ins [string map {\\ \\\\ & \\&} [join $m \n]]
    if {![regsub -line {^(tran \S+ \S+ 0 \S+)$} $text "\\1\n$ins" text]} {
        error "cases: the model deck has no tran line"
    }
    return $text
}

# The figures of a finished run: a dict (cases.txt keys).
proc cases::figures {spec fitted logtext rec rb vdd} {
    variable NPEAK
    variable CTRL_EDGE
    dict with spec {}
    set law [dict get $fitted dco]
    set t_ctrl [model::edge_time $CTRL_EDGE]
    set f [dict create case $case run $run corner $corner fcw $fcw phase $phase]
    set L [dict get $rec L]
    if {$case eq "C1"} {
        set t_wr [model::edge_time $model::RL_EDGE]
        set cold [first_rise $L $t_ctrl $t_wr]
    } else {
        set t_end [lindex [dict get $rec R] end 1]
        set cold [first_rise $L $t_ctrl $t_end]
    }
    if {[llength $cold]} {
        dict set f cold_us [format %.3f [expr {[lindex $cold 0] / 1e6}]]
        dict set f cold_held [lindex $cold 1]
        set t_lock [expr {$t_ctrl + [lindex $cold 0]}]
    } else {
        dict set f cold_us -
        dict set f cold_held 0
        set t_lock ""
    }
    dict set f relock_us -
    set ea [error_after_state $rec $rb 3 $t_ctrl]
    dict set f e_acq_cold_ps [expr {[llength $ea] ? [format %.1f [lindex $ea 1]] : "-"}]
    dict set f e_acq_relock_ps -
    dict set f band_law [model::band_for $law [expr {$fcw * $model::FREF}]]
    dict set f band_law_relock -
    dict set f band_end -
    if {$case eq "C1"} {
        if {[llength $cold] && [lindex $cold 1] == 1 && ![catch {meas::lock_time $rec $t_wr} lk]} {
            dict set f relock_us [format %.3f [expr {$lk / 1e6}]]
            set t_lock [expr {$t_wr + $lk}]
        } else {
            set t_lock ""
        }
        set ea [error_after_state $rec $rb 3 $t_wr]
        dict set f e_acq_relock_ps [expr {[llength $ea] ? [format %.1f [lindex $ea 1]] : "-"}]
        dict set f band_cold [band_from_log $logtext mc_a $vdd]
        dict set f band_end [band_from_log $logtext mc_e $vdd]
        dict set f band_law_relock [model::band_for $law [expr {$fcw * 1.05 * $model::FREF}]]
    } else {
        dict set f band_cold [band_from_log $logtext mc_e $vdd]
    }
    dict set f cal_fail [meas::ever_set $rb 7]
    dict set f band_fail [meas::ever_set $rb 6]
    dict set f lost [meas::ever_set $rb 5]
    lassign [peak $rec $NPEAK] pk t_first
    dict set f peak_ps [format %.2f $pk]
    dict set f peak_after_lock [expr {$t_lock ne "" && $t_first > $t_lock ? 1 : 0}]
    dict set f g_end [format %.5f [lindex [dict get $rb G] end 2]]
    dict set f g_right [format %.5f [meas::g_right [dict get $fitted dtc kg]]]
    dict set f fcw2 [expr {$case eq "C1" ? $fcw * 1.05 : "-"}]
    dict set f g_lock -
    if {$case eq "R24" && [llength $cold]} {
        dict set f g_lock [format %.5f [meas::rb_at $rb G [expr {$t_ctrl + [lindex $cold 0]}]]]
    }
    return $f
}

# The figures of a finished R25 run (a relock from a preset lock): a dict (cases.txt keys).
# spec: case run corner fcw fcw2 phase, and the relock run's spec from model::relock_decks
# (t_hold t_wr); the channel checks as the model bench's (model::channel_try, model::chan_n).
proc cases::figures_r25 {spec fitted logtext rec rb vdd} {
    variable NPEAK_R25
    variable NAFTER_R25
    dict with spec {}
    set law [dict get $fitted dco]
    set f [dict create case $case run $run corner $corner fcw $fcw phase $phase cold_us - cold_held 0]
    set ok [model::channel_try $run $rec $fcw2 [model::chan_n $fcw2]]
    set dpre [lmap d [dict get $rec D] { if {[lindex $d 1] < $t_wr} { set d } else continue }]
    set ok_pre [model::channel_try ${run}_pre [dict create D $dpre] $fcw [model::chan_n $fcw]]
    lassign [model::relock_figure $rec $t_hold $t_wr [expr {$ok && $ok_pre}]] us why
    if {$us eq "-"} { puts "# $run: no relock figure: $why" }
    dict set f relock_us $us
    dict set f e_acq_cold_ps -
    set ea [error_after_state $rec $rb 3 $t_wr]
    dict set f e_acq_relock_ps [expr {[llength $ea] ? [format %.1f [lindex $ea 1]] : "-"}]
    dict set f cal_fail [meas::ever_set $rb 7]
    dict set f band_fail [meas::ever_set $rb 6]
    dict set f lost [meas::ever_set $rb 5]
    dict set f band_cold [band_from_log $logtext mc_a $vdd]
    dict set f band_end [band_from_log $logtext mc_e $vdd]
    dict set f band_law [model::band_for $law [expr {$fcw * $model::FREF}]]
    dict set f band_law_relock [model::band_for $law [expr {$fcw2 * $model::FREF}]]
    # the peak over the reference edges after the relock's lock flag (the run stops
    # model::chan_n + RELOCK_MARGIN edges after it: 64 or more), at least NAFTER_R25 of them,
    # else over the last NPEAK_R25
    set after 0
    if {$us ne "-"} {
        set t_lock [expr {$t_wr + [meas::lock_time $rec $t_wr]}]
        set n [llength [lmap r [dict get $rec R] { expr {[lindex $r 1] > $t_lock ? 1 : [continue]} }]]
        if {$n >= $NAFTER_R25} { set after 1 }
    }
    if {$after} {
        lassign [peak $rec $n] pk t_first
    } else {
        lassign [peak $rec $NPEAK_R25] pk t_first
    }
    dict set f peak_ps [format %.2f $pk]
    dict set f peak_after_lock $after
    dict set f g_end [format %.5f [lindex [dict get $rb G] end 2]]
    dict set f g_right [format %.5f [meas::g_right [dict get $fitted dtc kg]]]
    dict set f fcw2 $fcw2
    dict set f g_lock -
    return $f
}

# The R24 channels by a fitted DCO law: of the integer FCWs fcws, the one whose fine code at
# its nearest band (model::band_for; the fine code of f = FCW*fref on the law, unrounded) is
# lowest and the one where it is highest: {fcw_top fine_top band_top fcw_bot fine_bot
# band_bot}. Fails on fewer than two channels.
proc cases::r24_channels {law fcws} {
    if {[llength $fcws] < 2} { error "cases: R24 needs two channels or more" }
    set lo ""; set hi ""
    foreach n $fcws {
        set fr [expr {$n * $model::FREF}]
        set b [model::band_for $law $fr]
        set kt [expr {[dict get $law kper0] + [dict get $law kper1] * $b}]
        set fine [expr {128 + (1.0 / $fr - 1.0 / [::char::dco_f $law $b 128]) / $kt}]
        if {$lo eq "" || $fine < [lindex $lo 1]} { set lo [list $n $fine $b] }
        if {$hi eq "" || $fine > [lindex $hi 1]} { set hi [list $n $fine $b] }
    }
    concat $lo $hi
}

proc cases::line {f} {
    join [lmap {k v} $f {format %s=%s $k $v}] " "
}

# Whether run is one of the names or star patterns of only (cases::run_corner).
proc cases::selected {run only} {
    foreach p $only { if {[string match $p $run]} { return 1 } }
    return 0
}

proc cases::run_corner {corner dir {only {}}} {
    variable C1_FCW
    variable R2_FCWS
    variable R24_FCWS
    variable R25_RUNS
    variable BIAS_BAND
    variable BIAS_FINE
    variable HOLD_AFTER
    variable CTRL_EDGE
    set dir [file normalize $dir]
    set header [file join $dir header.spice]
    set netlist [file join $dir cells.spice]
    foreach f [list $header $netlist] { if {![file readable $f]} { error "cases: no $f (a signoff run of the model bench makes it)" } }
    if {![info exists ::env(SPICE_USERINIT_DIR)] || ![file readable [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "cases: SPICE_USERINIT_DIR names no folder with a .spiceinit (the kit's models load there)"
    }
    if {[info commands ::model::with_readback] eq ""} { error "cases: scripts/model.tcl has no model::with_readback" }
    set vdd [header_param $header vdd]
    set cwire [header_param $header cwire]
    set t_start [clock seconds]
    puts "# run: characterisation at $corner (model::characterise, from $header)"
    set fitted [model::characterise $dir $header $netlist $vdd $cwire]
    set char_cpu $::char::cpu
    puts [format "char_cpu_s = %.1f" $char_cpu]
    set law [dict get $fitted dco]
    set f_bias [::char::dco_f $law $BIAS_BAND $BIAS_FINE]
    puts [format "# the DCO at the BIAS codes (band %d, fine %d): %.4f GHz (fitted law)" $BIAS_BAND $BIAS_FINE [expr {$f_bias / 1e9}]]

    # the decks
    set t_ctrl [model::edge_time $CTRL_EDGE]
    set t_wr [model::edge_time $model::RL_EDGE]
    set tref_ps [expr {1e12 / $model::FREF}]
    set specs {}
    set decks {}
    for {set k 0} {$k < 8} {incr k} {
        set run c1_p$k
        set late [expr {$k / 8.0 * $C1_FCW / $f_bias * 1e12}]
        set hold [expr {$k ? [list [expr {$t_wr - $tref_ps + $HOLD_AFTER}] [expr {$k / 8.0 * $tref_ps}]] : {}}]
        set tstop [expr {$t_wr * 1e-12 + $model::RELOCK_SPAN}]
        set more [list $model::RL_EDGE 2 [model::q [expr {$C1_FCW * 1.05}] 16 32]]
        lappend decks $run [deck $fitted $dir $run $C1_FCW $tstop $more $late $hold \
            [list mc_a [expr {($t_wr - $tref_ps) * 1e-12}] mc_e [expr {$tstop - 1e-9}]]]
        lappend specs $run [dict create case C1 run $run corner $corner fcw $C1_FCW phase $k/8]
        puts [format "# %s: DCO enable %.1f ps late; relock phase step %s" $run $late \
                  [expr {$k ? [format "%.1f ps from %.1f ns" [lindex $hold 1] [expr {[lindex $hold 0] / 1e3}]] : "none"}]]
    }
    foreach fcw $R2_FCWS {
        set run r2_[expr {int($fcw)}]
        set tstop [expr {$t_ctrl * 1e-12 + $model::COLD_SPAN}]
        lappend decks $run [deck $fitted $dir $run $fcw $tstop {} 0 {} [list mc_e [expr {$tstop - 1e-9}]]]
        lappend specs $run [dict create case R2 run $run corner $corner fcw $fcw phase -]
    }
    # R24: cold starts at the integer channels nearest to the edges of their band's fine range
    lassign [r24_channels $law $R24_FCWS] n_top f_top b_top n_bot f_bot b_bot
    foreach {run fcw fine b} [list r24_top $n_top $f_top $b_top r24_bot $n_bot $f_bot $b_bot] {
        set fcw [format %.1f $fcw]
        set tstop [expr {$t_ctrl * 1e-12 + $model::COLD_SPAN}]
        lappend decks $run [deck $fitted $dir $run $fcw $tstop {} 0 {} [list mc_e [expr {$tstop - 1e-9}]]]
        lappend specs $run [dict create case R24 run $run corner $corner fcw $fcw phase f[expr {round($fine)}]]
        puts [format "# %s: FCW %s at band %d, fine code %.1f by the fitted law" $run $fcw $b $fine]
    }
    # R25: relocks from preset locks (model::preset_align, model::relock_decks), when any is
    # due; the alignment runs first, one for each start
    set r25 {}
    foreach {run fcw fcw2} $R25_RUNS {
        if {![llength $only] || [selected $run $only]} { lappend r25 $run $fcw $fcw2 }
    }
    set r25_why ""
    if {[llength $r25]} {
        if {[catch {
            set pairs {}
            foreach {run fcw fcw2} $r25 { lappend pairs ${run}_align $fcw }
            set al [model::preset_align $fitted $dir $pairs]
            set runs {}
            foreach {run fcw fcw2} $r25 {
                lassign [dict get $al ${run}_align] tg gw e0 spread c
                set align_cpu($run) $c
                puts [format "# %s: %s -> %s from a preset lock; the held start's error %.1f ps, gate %.1f ps" $run $fcw $fcw2 $e0 $gw]
                lappend runs $run [dict create fcw $fcw fcw2 $fcw2 k 0 slow 0 gate [list $tg $gw]]
            }
            lassign [model::relock_decks $fitted $dir $runs] rdecks rspecs
        } err]} {
            set r25_why $err
            puts "# R25: no decks ($err)"
        } else {
            foreach {run fcw fcw2} $r25 {
                lassign [dict get $rdecks $run] text log rb
                set rs [dict get $rspecs $run]
                set text [band_meas $text [list mc_a [expr {([dict get $rs t_wr] - $tref_ps) * 1e-12}]] mc_e]
                lappend decks $run [list $text $log $rb]
                lappend specs $run [dict create case R25 run $run corner $corner fcw $fcw fcw2 $fcw2 phase - \
                                        t_hold [dict get $rs t_hold] t_wr [dict get $rs t_wr] align_cpu $align_cpu($run)]
            }
        }
    }

    # only the runs named in `only` (all when empty); the others are recorded as not run
    set out [open [file join $dir cases.txt] w]
    puts $out "# model cases at $corner: scripts/model_cases.tcl (one line a run)"
    set skipped 0
    set not_run 0
    if {$r25_why ne ""} {
        foreach {run fcw fcw2} $r25 {
            incr not_run
            puts $out "case=R25 run=$run corner=$corner not_run=[string map {{ } _ \n _ = :} [string range $r25_why 0 200]]"
        }
    }
    if {[llength $only]} {
        foreach r $only {
            if {![llength [lsearch -all -inline -glob [concat [dict keys $specs] [dict keys $R25_RUNS]] $r]]} {
                error "cases: no run $r (runs: [dict keys $specs])"
            }
        }
        set keep {}
        foreach {run d} $decks {
            if {[selected $run $only]} {
                lappend keep $run $d
            } else {
                incr skipped
                puts $out "[line [dict filter [dict get $specs $run] key case run corner]] not_run=left_out_of_this_run_(time)"
            }
        }
        set decks $keep
    }
    # two at a time; a run that fails is recorded as not run and the others go on
    set misses 0
    set queue $decks
    set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $::char::jobs && [llength $queue]} {
            set queue [lassign $queue run d]
            lassign $d text log rb
            file delete -force $log
            lappend running [list $run $log $rb [::char::start $dir $run $text]]
        }
        set running [lassign $running first]
        lassign $first run log rb h
        set spec [dict get $specs $run]
        if {[catch {
            set logtext [::char::finish $h]
            model::check_log [file join $dir $run.log]
            set rec [meas::read_records $log]
            set rbd [meas::read_readback $rb]
            if {[dict get $spec case] eq "R25"} {
                # its CPU with its alignment run's
                set f [figures_r25 $spec $fitted $logtext $rec $rbd $vdd]
                dict set f cpu_s [format %.1f [expr {$::char::cpu_of($run) + [dict get $spec align_cpu]}]]
            } else {
                set f [figures $spec $fitted $logtext $rec $rbd $vdd]
                dict set f cpu_s [format %.1f $::char::cpu_of($run)]
            }
            set f
        } f]} {
            incr not_run
            set why [string map {" " _ "\n" _ "=" :} [string range $f 0 200]]
            puts "# $run: NOT RUN: $f"
            puts $out "[line [dict filter $spec key case run corner]] not_run=$why"
        } else {
            set m [misses $f]
            if {[llength $m]} { incr misses }
            puts "case_run: [line $f]"
            puts "# $run: [expr {[llength $m] ? "MISS ([join $m {; }])" : "met"}]"
            puts $out [line $f]
        }
        flush $out
    }
    close $out
    write_meta $dir [dict create corner $corner char_cpu_s [format %.1f $char_cpu] \
        wall_s [expr {[clock seconds] - $t_start}] bench [bench_summary $dir]]
    puts [format "model_cases_wall_s = %d" [expr {[clock seconds] - $t_start}]]
    puts "model_cases_misses = $misses"
    puts "model_cases_not_run = $not_run"
    puts "model_cases_left_out = $skipped"
    return [expr {$not_run ? 1 : 0}]
}

# The signoff run of the model bench that made the header (written by the make target:
# DIR/bench.rc its exit code, DIR/bench.log what signoff printed, DIR/bench_figures.log the
# bench's own output): its exit code, main figures and the rows it did not meet, one line.
proc cases::bench_summary {dir} {
    set rcf [file join $dir bench.rc]
    set logf [file join $dir bench.log]
    set figf [file join $dir bench_figures.log]
    foreach f [list $rcf $logf $figf] { if {![file readable $f]} { return "no record of it ([file tail $f] missing in $dir)" } }
    set fh [open $rcf]; set rc [string trim [read $fh]]; close $fh
    set fh [open $logf]; set log [read $fh]; close $fh
    set fh [open $figf]; set fig [read $fh]; close $fh
    set s "exit $rc"
    foreach k {cold_lock_us relock_us spur_dbc bandwidth_mhz} {
        if {[regexp -line "^$k\\s*=\\s*(\\S+)\\s*$" $fig -> v]} {
            append s ", $k $v"
        } else {
            append s ", no $k"
        }
    }
    set unmet {}
    foreach {-> row verdict} [regexp -all -inline -line {^row (\S+), ([^:]*):} $log] {
        if {![string match "met*" $verdict]} { lappend unmet "$row ($verdict)" }
    }
    if {[llength $unmet]} { append s "; rows not met: [join $unmet {, }]" }
    return $s
}

proc cases::write_meta {dir d} {
    set fh [open [file join $dir meta.txt] w]
    dict for {k v} $d { puts $fh "$k = [string map {\n { }} $v]" }
    close $fh
}

# ---- the record (doc/model_cases.md) ----

proc cases::read_meta {file} {
    if {![file readable $file]} { error "cases: no $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    set d {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> k v]} { error "cases: garbled '$line' in $file" }
        dict set d $k [string trim $v]
    }
    return $d
}

proc cases::doc {outfile metafile dirs} {
    set meta [read_meta $metafile]
    foreach k {commit tree date command} { if {![dict exists $meta $k]} { error "cases: $metafile lacks $k" } }
    if {![llength $dirs]} { error "cases: no corner folders" }
    set o {}
    lappend o "# Model cases C1, R2, R24 and R25 at every corner" ""
    lappend o "Generated; do not edit. Command: `[dict get $meta command]` (scripts/model_cases.tcl)," \
        "on commit [dict get $meta commit] ([dict get $meta tree]), finished [dict get $meta date]." ""
    lappend o "All figures come from the model (bench/model.sp: Verilog-A DCO, Verilator loop core, the" \
        "logic under Icarus through d_cosim), fitted at each corner to its own transistor runs (model" \
        "bench characterisation from that corner's signoff header and cells). Runs and figures are" \
        "described in the header of scripts/model_cases.tcl. C1: cold start at FCW 20.3125 with the" \
        "DCO started K/8 of a reference period late, then a relock to 21.328125 with the divided clock" \
        "stepped K/8 of a period just before the write; e_acq is the time error when ACQUIRE starts." \
        "R2: cold starts at FCW 16.0 and 24.0. R24: cold starts at the integer channels nearest to" \
        "the two edges of their band's fine range by the fitted law (phase: the law's fine code);" \
        "g at the lock flag within 1 % of the right g. R25: relocks of about +-5 % from integer and" \
        "fractional channels at both ends of the range, each from a preset lock as the model" \
        "bench's relock row runs them (its CPU includes its alignment run). Limits: cold start 4 us," \
        "relock 1 us, no cal_fail or band_fail, the lock held, peak error over the last 256" \
        "reference cycles (R25: those after its lock flag, 32 or more) at most 10 ps (the model" \
        "bench's in-lock bound). One ngspice" \
        "process a run, two at once, fixed inputs." ""
    set all_miss {}
    set all_not {}
    set cpu_tot 0.0
    set nruns 0
    foreach dir $dirs {
        if {![file exists [file join $dir meta.txt]]} {
            # a corner that did not run to its end: its runs so far, if any
            set corner [file tail $dir]
            set cm [dict create corner $corner error "did not run to its end (no meta.txt in $dir)" \
                        bench "-"]
        } else {
            set cm [read_meta [file join $dir meta.txt]]
        }
        set corner [dict get $cm corner]
        lappend o "## $corner" ""
        if {[dict exists $cm error]} {
            lappend o "**Not run to its end**: [dict get $cm error] (model bench: [dict get $cm bench])." ""
            lappend all_not "$corner: [dict get $cm error]"
            if {![file exists [file join $dir cases.txt]]} continue
            lappend o "The runs that it finished:" ""
        } else {
            foreach k {bench char_cpu_s wall_s} {
                if {![dict exists $cm $k]} { error "cases: [file join $dir meta.txt] lacks $k" }
            }
            lappend o "Model bench at $corner (signoff sim, the source of the header and cells): [dict get $cm bench]." \
                "Characterisation [format %.1f [expr {[dict get $cm char_cpu_s] / 60.0}]] CPU minutes; the corner's wall time [format %.1f [expr {[dict get $cm wall_s] / 60.0}]] minutes." ""
        }
        if {[catch {read_results [file join $dir cases.txt]} rows]} {
            lappend o "**Not run**: $rows" ""
            lappend all_not "$corner: $rows"
            continue
        }
        lappend o "| run | FCW | phase | cold us | relock us | e_acq cold/relock ps | cal_fail | band_fail | lost | band (law) | peak ps | g (lock) end / right | CPU min | verdict |" \
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
        foreach r $rows {
            if {[dict exists $r not_run]} {
                lappend o "| [dict get $r run] | | | | | | | | | | | | | **NOT RUN**: [string map {_ " "} [dict get $r not_run]] |"
                lappend all_not "$corner [dict get $r run]"
                continue
            }
            set m [misses $r]
            dict with r {
                if {$case eq "C1" || $case eq "R25"} {
                    set band "$band_cold ($band_law) -> $band_end ($band_law_relock)"
                } else {
                    set band "$band_cold ($band_law)"
                }
                set fc [expr {$case eq "R25" ? "$fcw -> $fcw2" : $fcw}]
                set gs [expr {$g_lock ne "-" ? "($g_lock) $g_end / $g_right" : "$g_end / $g_right"}]
                set v [expr {[llength $m] ? "**MISS**: [join $m {; }]" : "met"}]
                lappend o "| $run | $fc | $phase | $cold_us | $relock_us | $e_acq_cold_ps / $e_acq_relock_ps | $cal_fail | $band_fail | $lost | $band | $peak_ps[expr {$peak_after_lock ? {} : { (before lock)}}] | $gs | [format %.2f [expr {$cpu_s / 60.0}]] | $v |"
                set cpu_tot [expr {$cpu_tot + $cpu_s}]
                incr nruns
            }
            if {[llength $m]} { lappend all_miss "$corner [dict get $r run]: [join $m {; }]" }
        }
        lappend o ""
    }
    lappend o "## Failures" ""
    if {![llength $all_miss] && ![llength $all_not]} {
        lappend o "None: every run met its limits."
    } else {
        foreach x $all_miss { lappend o "- miss, $x" }
        foreach x $all_not { lappend o "- not run, $x" }
    }
    lappend o "" "Runs: $nruns, [format %.1f [expr {$cpu_tot / 60.0}]] CPU minutes in the case runs ([format %.2f [expr {$nruns ? $cpu_tot / 60.0 / $nruns : 0}]] a run)."
    set fh [open $outfile w]; puts $fh [join $o \n]; close $fh
    puts "cases: wrote $outfile ([llength $all_miss] misses, [llength $all_not] not run)"
}

proc cases::main {argv} {
    variable root
    switch -- [lindex $argv 0] {
        run {
            if {[llength $argv] < 3 || [llength $argv] > 4} { error "usage: model_cases.tcl run CORNER DIR ?RUNS?" }
            uplevel #0 [list source [file join $root scripts model.tcl]]
            # the R25 starts' preset locks take up to 243 cycles (model.tcl, PL_LOCK_CYCLES)
            set ::model::PL_LOCK_CYCLES 300
            lassign [lrange $argv 1 2] corner dir
            file mkdir $dir
            file delete -force [file join $dir meta.txt] [file join $dir cases.txt]
            if {[catch {run_corner $corner $dir [lindex $argv 3]} rc]} {
                write_meta $dir [dict create corner $corner char_cpu_s 0 wall_s 0 \
                    bench [bench_summary $dir] error $rc]
                error $rc
            }
            return $rc
        }
        doc {
            if {[llength $argv] < 4} { error "usage: model_cases.tcl doc OUT META DIR..." }
            doc [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]
            return 0
        }
        default { error "usage: model_cases.tcl run CORNER DIR ?RUNS? | doc OUT META DIR..." }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cases::main $::argv} rc]} { puts stderr "model_cases: $rc"; exit 1 }
    exit $rc
}
