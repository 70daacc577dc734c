# reach.tcl: the highest DCO frequency that the logic can put on the divider and on the
# frequency counter (fcnt) for channels in 4.0..6.0 GHz, per corner, from the DCO bench's
# tuning table (review X2). Rerun it whenever the DCO changes.
#
#   tclsh scripts/reach.tcl [-grid MHZ] [-span N|none] table CORNER=LOG ...
#                                                            the reach of each corner (-span:
#                                                            REL_SPAN in place of the package's)
#   tclsh scripts/reach.tcl check DECK[,DECK] MARGIN CORNER=LOG ...
#                                                            the decks' top clocks against it
#   tclsh scripts/reach.tcl bound CORNER=LOG F_GHZ           the highest band whose fine 0 is
#                                                            at most F_GHZ, and the bands the
#                                                            top channel needs
#
# LOG is the DCO bench's output (signoff's run.log of bench dco): a line "tune band B fine N
# f_ghz F" for every band B at fine 0 and 255, "failed_points = 0" and "fine_curve_err_pct =
# E". A missing band or line, a garbled or repeated point, a failed point, fine 255 not slower
# than fine 0: the script stops with exit code 1.
#
# What the logic puts on the DCO (rufel_band and rufel_seq headers), emulated for every
# channel on a grid (10 MHz, or -grid MHZ) and, for relocks, every pair of channels:
#   bias    BAND_FIRST (32) at fine 128 while BIAS waits (rufel_pkg)
#   sar     the binary search's trials: bit 5 first, trial = bits kept | the bit, windows
#           4, 4, 8, 8, 16, 32 cycles, each at fine 128; slow keeps the bit
#   walk    the bracketing walk from the sixth trial, a band at a time, at fine 128
#   end     an end band's fine-range count (band 63 at fine 0, band 0 at fine 255)
#   fine    the fine-step measurement: the band found at fine 0 and 255
#   track   the band taken, anywhere in its fine range (fine 0 at a rail, a FAILED band's PI)
#   relock  the relock's predicted band, found + round((16*FCW - C)/slope) clamped to 0..63,
#           and its neighbour towards the target, at fine 128 (16 cycles); an end band's range
#   align   ALIGN's move of the band taken by one (a preset off its fine range), then tracking
#   self    a relock the logic starts by itself from the band in use (found = band, C =
#           16*FCW: the band itself predicted, and its neighbour), then tracking
# The relock predicts from the cold search's found band, count and slope (the relock does not
# change them) or from a self-started relock's (band in use, 16*FCW0, the same slope). A
# prediction more than REL_SPAN bands away (rtl/rufel_pkg.sv, read at each run; none if the
# package has no REL_SPAN) runs the binary search and the walk instead. BAND_FIRST is read
# there too.
# Counts are f*W/(2*f_ref) Johnson steps, modulo 24 a cycle at 12 GHz and above as the logic
# reads them (an aliased count is slow: a relock's band above 12 GHz sends the logic to the end
# band's fine range, and to band_fail with that band held), against the target FCW*W/2. A
# decision within one Johnson step, plus the fine-128 law's error for points at fine 128
# (fine 128 from 1/f linear in the fine code between fine 0 and 255; the bench's
# fine_curve_err_pct is that law's largest error), is taken both ways; so is a nearer-of-two
# pick within two steps, the whole counts kept for C and the slope (both whole numbers around
# each), the relock's rounding within one step of C, and ALIGN's move when the channel lies
# within preset_tol_codes (16) of either end of the band's fine range (the band law's preset
# error, assumed).
# Not emulated: BAND or PRESET_LAW written by hand (force_band, a preset start: the register
# sets the band, so the datasheet must bound BAND), the DCO's drift with temperature after
# lock, and channels above 6.0 GHz (the FCW register takes up to 24.99, 6.25 GHz).
# The divider runs in every state, so it sees every item; the counter counts in the search
# and the relocks, and a self-started relock starts it at the tracking band's rail, so it
# sees every item but bias (the first sar trial is the same point).
#
# Prints, per corner C:
#   reach C ITEM f_ghz F band B fine N channel ...     the highest point of each item
#   reach C divider_ghz F / fcnt_ghz F                 the highest over the items each sees
#   reach C band_max B                                 the highest band the logic visits
#   reach C rel_span N                                 the relock's span read (or none)

namespace eval reach {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable f_ref 0.25          ;# GHz
    variable rel_span ""         ;# REL_SPAN of rufel_pkg, or "" (no such bound)
    variable ch_lo 4.0
    variable ch_hi 6.0
    variable grid_mhz 10.0
    variable preset_tol_codes 16
    variable band_first 32
    variable items {bias sar walk end fine track relock align self}
    variable fcnt_items {sar walk end fine track relock align self}
}

# BAND_FIRST and REL_SPAN from the logic's package (rtl/rufel_pkg.sv): a relock whose
# predicted band lies more than REL_SPAN bands from the found one runs the binary search
# instead (rufel_band); without REL_SPAN the relock has no such bound.
proc reach::read_pkg {} {
    variable root
    variable band_first
    variable rel_span
    set t [slurp [file join $root rtl rufel_pkg.sv]]
    if {![regexp {localparam\s+logic\s*\[5:0\]\s*BAND_FIRST\s*=\s*6'd(\d+)\s*;} $t -> band_first]} {
        error "reach: no BAND_FIRST in rtl/rufel_pkg.sv"
    }
    variable span_set
    if {[info exists span_set]} { set rel_span $span_set; return }
    set rel_span ""
    regexp {localparam\s+int\s+REL_SPAN\s*=\s*(\d+)\s*;} $t -> rel_span
}

proc reach::slurp {path} {
    if {![file readable $path]} { error "reach: cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}

# The DCO table of one log: a dict with hi (fine 0) and lo (fine 255) lists by band, and err
# (the fine-128 law's error, a fraction).
proc reach::read_dco {path} {
    set hi {}; set lo {}
    for {set b 0} {$b < 64} {incr b} { dict set hi $b ""; dict set lo $b "" }
    set err ""; set failed ""
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        set l [string trim $line]
        if {[string match "tune band*" $l]} {
            if {![regexp {^tune band (\d+) fine (\d+) f_ghz (\S+)( preset)?$} $l -> b fn f pre]} {
                error "reach: $path line $n: garbled point: $l"
            }
            if {![string is double -strict $f] || $f <= 0} { error "reach: $path line $n: no frequency: $l" }
            if {$b > 63 || $fn > 255} { error "reach: $path line $n: no such code: $l" }
            if {$pre ne "" || ($fn != 0 && $fn != 255)} continue
            set key [expr {$fn == 0 ? "hi" : "lo"}]
            if {[dict get [set $key] $b] ne ""} { error "reach: $path line $n: band $b fine $fn twice" }
            dict set $key $b $f
        } elseif {[regexp {^failed_points\s*=\s*(\S+)$} $l -> x]} {
            set failed $x
        } elseif {[regexp {^fine_curve_err_pct\s*=\s*(\S+)$} $l -> x]} {
            if {![string is double -strict $x] || $x < 0} { error "reach: $path line $n: garbled fine_curve_err_pct: $l" }
            set err [expr {$x / 100.0}]
        }
    }
    if {$failed ne "0"} { error "reach: $path: failed_points is [expr {$failed eq {} ? {missing} : $failed}], not 0" }
    if {$err eq ""} { error "reach: $path: no fine_curve_err_pct" }
    for {set b 0} {$b < 64} {incr b} {
        foreach key {hi lo} fn {0 255} {
            if {[dict get [set $key] $b] eq ""} { error "reach: $path: no point at band $b fine $fn" }
        }
        if {[dict get $lo $b] >= [dict get $hi $b]} { error "reach: $path: band $b: fine 255 not slower than fine 0" }
    }
    return [dict create hi $hi lo $lo err $err]
}

# ---- the DCO and the count ----
proc reach::fq {b fine} {
    variable F
    if {[info exists F($b,$fine)]} { return $F($b,$fine) }
    variable T
    set h [dict get $T hi $b]; set l [dict get $T lo $b]
    return [set F($b,$fine) [expr {1.0 / (1.0 / $h + $fine / 255.0 * (1.0 / $l - 1.0 / $h))}]]
}
# Johnson steps a reference cycle as the logic reads them: rufel_jcnt takes each cycle's
# increment modulo 24 (48 DCO cycles a wrap), so at 12 GHz and above the count aliases (14 GHz
# reads as 2 GHz). Within one step of a wrap both readings are possible.
proc reach::rates {f} {
    variable f_ref
    set r [expr {$f / (2.0 * $f_ref)}]
    if {$r < 23.0} { return [list $r] }
    set k [expr {round($r / 24.0)}]
    set m [expr {$r - 24.0 * floor($r / 24.0)}]
    if {$k >= 1 && abs($r - 24.0 * $k) < 1.0} { return [list $m [expr {$m + 24.0}]] }
    return [list $m]
}
# the count over w cycles (the first reading)
proc reach::cnt {f w} { return [expr {[lindex [rates $f] 0] * $w}] }
# Possible "slow" decisions of a count of f (GHz) against channel fc over w cycles; law = 1
# for a point from the fine-128 law.
proc reach::slow {f fc w law} {
    variable T
    variable f_ref
    set t [expr {$fc * $w / (2.0 * $f_ref)}]
    set out {}
    foreach r [rates $f] {
        set c [expr {$r * $w}]
        set u [expr {1.0 + ($law ? [dict get $T err] * $c : 0.0)}]
        if {$c < $t - $u} { lappend out 1 } elseif {$c > $t + $u} { lappend out 0 } else { lappend out 1 0 }
    }
    return [lsort -unique -integer -decreasing $out]
}
# The nearer of a bracketing pair (lo slow, hi not): 1 for hi (a tie takes hi), both if
# within two steps.
proc reach::pick_hi {clo chi t} {
    set d [expr {($chi - $t) - ($t - $clo)}]
    if {$d < -2.0} { return 1 }
    if {$d > 2.0} { return 0 }
    return {1 0}
}
proc reach::visit {item b fine ch} {
    variable best
    set f [fq $b $fine]
    if {![dict exists $best $item] || $f > [lindex [dict get $best $item] 0]} {
        dict set best $item [list $f $b $fine $ch]
    }
}

# ---- the cold search: outcomes {found C slope} (C, slope: 32-cycle counts), or {fail B} ----
proc reach::cold {fc} {
    variable band_first
    visit bias $band_first 128 $fc
    return [lsort -unique [sar 0 0 $fc]]
}
proc reach::sar {i kept fc} {
    set bit [expr {32 >> $i}]
    set tr [expr {$kept | $bit}]
    set w [lindex {4 4 8 8 16 32} $i]
    visit sar $tr 128 [list $fc]
    set out {}
    foreach s [slow [fq $tr 128] $fc $w 1] {
        set k [expr {$s ? $kept | $bit : $kept}]
        if {$i < 5} {
            lappend out {*}[sar [expr {$i + 1}] $k $fc]
        } else {
            lappend out {*}[after6 $tr [cnt [fq $tr 128] 32] $s $fc]
        }
    }
    return $out
}
proc reach::after6 {bd c s fc} {
    if {$s && $bd == 63} { return [endband 1 $c [cnt [fq 62 128] 32] $fc 62] }
    if {!$s && $bd == 0} { return [endband 0 $c [cnt [fq 1 128] 32] $fc 1] }
    return [walk $bd $c $s $fc]
}
# the end band (top 1: 63 at fine 0, else 0 at fine 255) after its neighbour nb was counted
proc reach::endband {top cend cnb fc nb} {
    visit walk $nb 128 [list $fc]
    set eb [expr {$top ? 63 : 0}]
    set fn [expr {$top ? 0 : 255}]
    visit end $eb $fn [list $fc]
    set out {}
    foreach s [slow [fq $eb $fn] $fc 32 0] {
        if {$top != $s} {
            lappend out [list $eb $cend [expr {abs($cend - $cnb)}]]
        } else {
            lappend out [list fail $eb]
        }
    }
    return $out
}
proc reach::walk {cur ccur up fc} {
    set bd [expr {$up ? $cur + 1 : $cur - 1}]
    visit walk $bd 128 [list $fc]
    set c [cnt [fq $bd 128] 32]
    set t [cnt $fc 32]
    set out {}
    foreach s [slow [fq $bd 128] $fc 32 1] {
        if {$up != $s} {
            if {$up} { set lo $cur; set clo $ccur; set hi $bd; set chi $c } else { set lo $bd; set clo $c; set hi $cur; set chi $ccur }
            foreach p [pick_hi $clo $chi $t] {
                if {$p} { lappend out [list $hi $chi [expr {$chi - $clo}]] } else { lappend out [list $lo $clo [expr {$chi - $clo}]] }
            }
        } elseif {($up && $bd == 63) || (!$up && $bd == 0)} {
            lappend out {*}[endband $up $c $ccur $fc [expr {$up ? 62 : 1}]]
        } else {
            lappend out {*}[walk $bd $c $up $fc]
        }
    }
    return $out
}

# ---- after a band is taken: ALIGN's move (relocks only) and tracking ----
proc reach::inrange_codes {b fc} {
    # the fine code (real) that puts band b on fc, by the 1/f-linear law
    variable T
    set h [dict get $T hi $b]; set l [dict get $T lo $b]
    return [expr {255.0 * (1.0 / $fc - 1.0 / $h) / (1.0 / $l - 1.0 / $h)}]
}
proc reach::track {item b fc} { visit $item $b 0 [list $fc] }
proc reach::align {b fc} {
    variable preset_tol_codes
    set x [inrange_codes $b $fc]
    set out [list $b]
    if {$x < $preset_tol_codes && $b < 63} { lappend out [expr {$b + 1}] }
    if {$x > 255 - $preset_tol_codes && $b > 0} { lappend out [expr {$b - 1}] }
    foreach a $out { track align $a $fc }
    return $out
}

# ---- a relock from {found C slope} to channel fc: the bands it may take ----
proc reach::relock {from fc item} {
    variable f_ref
    lassign $from found c slope
    if {$slope <= 0} { return {} }
    set fcw [expr {$fc / $f_ref}]
    set d [expr {16.0 * $fcw - $c}]
    set qr [expr {abs($d) / $slope}]
    set qs [list [expr {int(floor($qr + 0.5))}]]
    if {abs($qr - floor($qr) - 0.5) < 1.0 / $slope} { set qs [list [expr {int(floor($qr))}] [expr {int(floor($qr)) + 1}]] }
    variable rel_span
    set out {}
    foreach q [lsort -unique $qs] {
        if {$rel_span ne "" && $q > $rel_span} {
            # too far for the band law: the binary search and the walk, as a cold start
            foreach o [cold $fc] {
                if {[lindex $o 0] eq "fail"} { lappend out [lindex $o 1] } else { lappend out [lindex $o 0]; visit fine [lindex $o 0] 0 [list $fc] }
            }
            continue
        }
        set bp [expr {$d < 0 ? $found - $q : $found + $q}]
        if {$bp < 0} { set bp 0 }
        if {$bp > 63} { set bp 63 }
        visit $item $bp 128 [list $fc]
        set c1 [cnt [fq $bp 128] 16]
        foreach s [slow [fq $bp 128] $fc 16 1] {
            if {($s && $bp == 63) || (!$s && $bp == 0)} {
                set eb $bp; set fn [expr {$bp == 63 ? 0 : 255}]
                visit $item $eb $fn [list $fc]
                lappend out $eb
                continue
            }
            set b2 [expr {$s ? $bp + 1 : $bp - 1}]
            visit $item $b2 128 [list $fc]
            set c2 [cnt [fq $b2 128] 16]
            foreach s2 [slow [fq $b2 128] $fc 16 1] {
                if {$s != $s2} {
                    if {$s} { set lo $bp; set clo $c1; set hi $b2; set chi $c2 } else { set lo $b2; set clo $c2; set hi $bp; set chi $c1 }
                    foreach p [pick_hi $clo $chi [cnt $fc 16]] { lappend out [expr {$p ? $hi : $lo}] }
                } else {
                    lappend out $b2
                }
            }
        }
    }
    return [lsort -unique -integer $out]
}

# ---- one corner ----
proc reach::corner {tab} {
    variable T
    variable best
    variable ch_lo
    variable ch_hi
    variable grid_mhz
    variable f_ref
    variable F
    array unset F
    read_pkg
    set T $tab
    set best [dict create]
    set n [expr {int(round(($ch_hi - $ch_lo) * 1000.0 / $grid_mhz))}]
    set chans {}
    for {set i 0} {$i <= $n} {incr i} { lappend chans [expr {$ch_lo + ($ch_hi - $ch_lo) * $i / double($n)}] }
    # cold starts: the bands taken, and the relocks' starting points
    set froms {}
    set taken {}
    foreach fc $chans {
        foreach o [cold $fc] {
            if {[lindex $o 0] eq "fail"} { track track [lindex $o 1] $fc; continue }
            lassign $o b c sl
            visit fine $b 0 [list $fc]
            visit fine $b 255 [list $fc]
            track track $b $fc
            # the logic keeps whole counts: each count within a step, so C and the slope
            # (a difference of two counts) are taken at both whole numbers around them
            foreach ci [list [expr {int(floor($c))}] [expr {int(ceil($c))}]] {
                foreach si [list [expr {int(floor($sl))}] [expr {int(ceil($sl))}]] {
                    lappend froms [list $b $ci $si]
                }
            }
            foreach si [list [expr {int(floor($sl))}] [expr {int(ceil($sl))}]] { lappend taken [list $b $fc $si] }
        }
    }
    # written relocks between every pair of channels, from a cold start's point (the from
    # channel only sets which points there are)
    set ends {}
    foreach fr [lsort -unique $froms] {
        lassign $fr b c sl
        foreach fc $chans {
            foreach b1 [relock [list $b $c $sl] $fc relock] {
                foreach a [align $b1 $fc] { lappend ends [list $a $fc $sl] }
            }
        }
    }
    # self-started relocks from every band in use (band itself, 16*FCW rounded), then written
    # relocks from there
    set selfs {}
    foreach e [lsort -unique [concat $ends $taken]] {
        lassign $e b fc sl
        if {$sl <= 0} continue
        set c [expr {round(16.0 * $fc / $f_ref)}]
        foreach b1 [relock [list $b $c $sl] $fc self] {
            track self $b1 $fc
            lappend selfs [list $b1 $c $sl]
        }
    }
    foreach fr [lsort -unique $selfs] {
        foreach fc $chans {
            foreach b1 [relock $fr $fc relock] { align $b1 $fc }
        }
    }
    return $best
}

proc reach::fmt {x} { return [format %.4f $x] }

# The report of one corner: lines, and a dict of figures.
proc reach::report {name best} {
    variable items
    variable fcnt_items
    set lines {}
    set fd 0; set fn 0; set bmax -1
    foreach it $items {
        if {![dict exists $best $it]} {
            # an end band's count only comes where the channels need it
            if {$it ne "end"} { error "reach: $name: item $it never visited" }
            lappend lines "reach $name $it none"
            continue
        }
        lassign [dict get $best $it] f b fine ch
        lappend lines "reach $name $it f_ghz [fmt $f] band $b fine $fine channel [fmt [lindex $ch 0]]"
        if {$f > $fd} { set fd $f }
        if {$it in $fcnt_items && $f > $fn} { set fn $f }
        if {$b > $bmax} { set bmax $b }
    }
    variable rel_span
    lappend lines "reach $name divider_ghz [fmt $fd]" "reach $name fcnt_ghz [fmt $fn]" "reach $name band_max $bmax" \
        "reach $name rel_span [expr {$rel_span eq {} ? {none} : $rel_span}]"
    return [list $lines [dict create divider $fd fcnt $fn band_max $bmax]]
}

# CORNER=LOG arguments
proc reach::corners {args} {
    if {[llength $args] == 0} { error "reach: no CORNER=LOG given" }
    set out {}
    foreach a $args {
        if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $a -> c p]} { error "reach: not CORNER=LOG: $a" }
        lappend out $c [read_dco $p]
    }
    return $out
}

proc reach::table {args} {
    set res {}
    foreach {c tab} [corners {*}$args] {
        lassign [report $c [corner $tab]] lines figs
        puts [join $lines \n]
        dict set res $c $figs
    }
    return $res
}

# Decks' top clocks: ".csparam ftop_CORNER = F" (or .param; Hz) for each corner; each must be
# at least the corner's reach (divider for a deck named *divider*, fcnt for *fcnt*) times
# margin. decks: a comma-separated list.
proc reach::check {decks margin args} {
    set res [table {*}$args]
    set fails 0
    foreach deck [split $decks ,] {
        set kind [expr {[string match *fcnt* [file tail $deck]] ? "fcnt" : "divider"}]
        set text [slurp $deck]
        foreach {c figs} $res {
            if {![regexp -line "^\\.(?:cs)?param\\s+ftop_$c\\s*=\\s*(\\S+)\\s*$" $text -> v] || ![string is double -strict $v]} {
                error "reach: $deck has no .csparam ftop_$c"
            }
            set need [expr {[dict get $figs $kind] * $margin * 1e9}]
            set ok [expr {$v >= $need * (1 - 1e-6)}]
            puts "check $c [file tail $deck] ftop_ghz [fmt [expr {$v / 1e9}]] need_ghz [fmt [expr {$need / 1e9}]] [expr {$ok ? "ok" : "LOW"}]"
            if {!$ok} { incr fails }
        }
    }
    return $fails
}

# A bound on the bands the logic may visit, for blocks that work up to f (GHz): the highest
# band whose fine-0 frequency is at most f (a band capped there is never above f, at any fine
# code), and the bands the cold search takes for the top channel (which the cap must keep).
proc reach::bound {arg f} {
    variable T
    variable best
    variable F
    variable ch_hi
    lassign [corners $arg] c tab
    array unset F
    set T $tab
    set best [dict create]
    set bb -1
    for {set b 0} {$b < 64} {incr b} { if {[dict get $tab hi $b] <= $f} { set bb $b } }
    set top {}
    foreach o [cold $ch_hi] { lappend top [lindex $o end-[expr {[lindex $o 0] eq "fail" ? 0 : 2}]] }
    set top [lsort -unique -integer $top]
    if {$bb < 0} { puts "bound $c f_ghz [fmt $f] band none top_channel_bands $top"; return }
    puts "bound $c f_ghz [fmt $f] band $bb fine0_ghz [fmt [dict get $tab hi $bb]] top_channel_bands [join $top ,] [expr {[lindex $top end] <= $bb ? "kept" : "CUT"}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set av $::argv
    while {[string match -* [lindex $av 0]]} {
        switch -- [lindex $av 0] {
            -grid {
                if {![string is double -strict [lindex $av 1]] || [lindex $av 1] <= 0} { puts stderr "reach: -grid MHZ"; exit 1 }
                set reach::grid_mhz [lindex $av 1]
            }
            -span {
                set x [lindex $av 1]
                if {$x eq "none"} { set reach::span_set "" } elseif {[string is integer -strict $x] && $x >= 0} { set reach::span_set $x } else { puts stderr "reach: -span N|none"; exit 1 }
            }
            default { puts stderr "reach: unknown option [lindex $av 0]"; exit 1 }
        }
        set av [lrange $av 2 end]
    }
    set mode [lindex $av 0]
    set rest [lrange $av 1 end]
    if {[catch {
        switch -- $mode {
            table { reach::table {*}$rest; set rc 0 }
            check {
                if {[llength $rest] < 3} { error "usage: reach.tcl check DECK MARGIN CORNER=LOG ..." }
                set rc [expr {[reach::check {*}$rest] > 0}]
            }
            bound {
                if {[llength $rest] != 2 || ![string is double -strict [lindex $rest 1]]} { error "usage: reach.tcl bound CORNER=LOG F_GHZ" }
                reach::bound {*}$rest; set rc 0
            }
            default { error "usage: reach.tcl table|check|bound ..." }
        }
    } msg]} { puts stderr $msg; exit 1 }
    exit $rc
}
