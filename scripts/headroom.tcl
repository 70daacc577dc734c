# headroom.tcl: the DCO's drift headroom (review R26), from the DCO bench's tuning table.
#
#   tclsh scripts/headroom.tcl [FILE]   FILE defaults to dco_tune.txt; a relative FILE that is
#                                       not found is looked for in $SIGNOFF_DIR (a post script
#                                       starts in the project's root, the deck writes into its
#                                       run folder)
#
# FILE holds one point a line, "band fine f_hz" ('#' starts a comment line), fine 0, 128 and
# 255 of every band 0..63, as bench/dco.sp writes it. For each channel f from 4.0 to 6.0 GHz,
# 10 MHz apart, the band the band search takes (rtl/rufel_band.sv: counts at fine 128; of the
# two adjacent bands that bracket the channel, the lower one slow and the upper one not, the
# nearer, a tie the upper; beyond an end band's fine-128 frequency, that end band). The
# headroom is the smaller of f(fine 0) - f and f - f(fine 255) of that band, as % of f: how far
# the DCO may drift after lock (supply, temperature) before the fine code leaves its range;
# negative where the channel lies outside the band's range. Prints
#   drift_headroom_min_pct   the least over the channels
#   drift_headroom_ghz       the channel where it occurs (the first, if several)
#   drift_headroom_band      the band taken there
# Anything it can't read fails (exit 1, no figure): a missing file, a line that is not three
# numbers, a band outside 0..63 or a fine code other than 0, 128, 255, a point given twice or
# missing, a frequency not above 0, a band whose fine 0 is not above its fine 128 and that
# above its fine 255, or fine-128 frequencies that do not rise with the band (the search's
# bracketing assumes they do).

namespace eval headroom {
    variable NBANDS 64
    variable FINES {0 128 255}
}

# Read the table. Returns a dict band -> {f(fine 0) f(fine 128) f(fine 255)} in Hz.
proc headroom::read {path} {
    variable NBANDS
    variable FINES
    if {![file readable $path]} { error "headroom: can't read $path" }
    set fh [open $path r]
    set pts [dict create]
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != 3} {
            close $fh
            error "headroom: $path line $n has [llength $w] fields, not 3 (band fine f_hz)"
        }
        foreach x $w {
            if {![string is double -strict $x] || [string match -nocase *nan* $x] \
                    || [string match -nocase *inf* $x]} {
                close $fh
                error "headroom: $path line $n holds '$x', not a number"
            }
        }
        lassign $w b c f
        if {$b != round($b) || $b < 0 || $b >= $NBANDS} {
            close $fh
            error "headroom: $path line $n: band $b outside 0..[expr {$NBANDS - 1}]"
        }
        set b [expr {int(round($b))}]
        if {$c != round($c) || [lsearch -exact $FINES [expr {int(round($c))}]] < 0} {
            close $fh
            error "headroom: $path line $n: fine code $c is not one of $FINES"
        }
        set c [expr {int(round($c))}]
        if {$f <= 0} {
            close $fh
            error "headroom: $path line $n: band $b fine $c has no frequency ($f)"
        }
        if {[dict exists $pts $b,$c]} {
            close $fh
            error "headroom: $path line $n: band $b fine $c given twice"
        }
        dict set pts $b,$c [expr {double($f)}]
    }
    close $fh
    set table [dict create]
    for {set b 0} {$b < $NBANDS} {incr b} {
        set row {}
        foreach c $FINES {
            if {![dict exists $pts $b,$c]} { error "headroom: $path lacks band $b fine $c" }
            lappend row [dict get $pts $b,$c]
        }
        lassign $row f0 fc f255
        if {!($f0 > $fc && $fc > $f255)} {
            error "headroom: band $b: fine 0, 128, 255 at $f0, $fc, $f255 Hz do not fall with the code"
        }
        if {$b > 0 && $fc <= [lindex [dict get $table [expr {$b - 1}]] 1]} {
            error "headroom: band $b's fine-128 frequency $fc Hz is not above band [expr {$b - 1}]'s"
        }
        dict set table $b $row
    }
    return $table
}

# The band the band search takes for a channel f (Hz), from the fine-128 frequencies.
proc headroom::band {table f} {
    variable NBANDS
    set top [expr {$NBANDS - 1}]
    if {$f <= [lindex [dict get $table 0] 1]} { return 0 }
    if {$f > [lindex [dict get $table $top] 1]} { return $top }
    # the lower band slow (its fine-128 frequency below f), the upper one not
    for {set b 0} {$b < $top} {incr b} {
        set lo [lindex [dict get $table $b] 1]
        set hi [lindex [dict get $table [expr {$b + 1}]] 1]
        if {$lo < $f && $hi >= $f} {
            return [expr {$f - $lo < $hi - $f ? $b : $b + 1}]
        }
    }
    error "headroom: no bracketing pair for [expr {$f / 1e9}] GHz"
}

# The headroom (%) of channel f on band b.
proc headroom::at {table b f} {
    lassign [dict get $table $b] f0 fc f255
    set up [expr {$f0 - $f}]
    set dn [expr {$f - $f255}]
    expr {100.0 * ($up < $dn ? $up : $dn) / $f}
}

# The least headroom over the channels lo..hi (Hz), step apart. Returns {pct f_hz band}.
proc headroom::least {table {lo 4.0e9} {hi 6.0e9} {step 10e6}} {
    set n [expr {int(round(($hi - $lo) / $step))}]
    set worst {}
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {$lo + $i * $step}]
        set b [band $table $f]
        set h [at $table $b $f]
        if {$worst eq {} || $h < [lindex $worst 0]} { set worst [list $h $f $b] }
    }
    return $worst
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] > 1} { error "usage: headroom.tcl \[FILE\]" }
        set path [expr {[llength $argv] ? [lindex $argv 0] : "dco_tune.txt"}]
        if {![file exists $path] && [file pathtype $path] eq "relative" \
                && [info exists env(SIGNOFF_DIR)]} {
            set path [file join $env(SIGNOFF_DIR) $path]
        }
        lassign [headroom::least [headroom::read $path]] h f b
        puts [format "drift_headroom_min_pct = %.4f" $h]
        puts [format "drift_headroom_ghz = %.3f" [expr {$f / 1e9}]]
        puts [format "drift_headroom_band = %d" $b]
    } msg]} {
        puts stderr "headroom.tcl: $msg"
        exit 1
    }
}
