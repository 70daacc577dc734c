# RUFEL crossings (outside CI): the sign-off configuration with the specification's crossings
# in place of its three corners, so that a block's shortest bench runs there with
# `signoff sim OUTDIR/rufel_xing.toml BENCH --corner NAME`.
#
#   tclsh scripts/crossings.tcl config OUTDIR
#
# The lock's corners stay (rows held at one corner name it); the crossings are added after them.
# The crossings: slow process at -40 C, fast process at 125 C with the low supply, each with
# the passives at both ends of their +-15 % spread (cwire, a capacitor, spread with them).
#   sc_hi / sc_lo   ss, 0.665 V, -40 C, rscale = cscale = 1.15 / 0.85
#   fh_lo / fh_hi   ff, 0.665 V, 125 C, rscale = cscale = 0.85 / 1.15

namespace eval xing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {
        sc_hi {ss 0.665 -40 1.15}
        sc_lo {ss 0.665 -40 0.85}
        fh_lo {ff 0.665 125 0.85}
        fh_hi {ff 0.665 125 1.15}
    }
    variable cwire_tt 0.30e-15
}

proc xing::slurp {path} {
    if {![file readable $path]} { error "crossings: cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}

# The lock's text with the crossings added after its [[corner]] tables.
proc xing::limits {text} {
    variable corners
    variable cwire_tt
    set out [split $text \n]
    set n 0
    set sigvt ""
    foreach line $out {
        set l [string trim $line]
        if {$l eq {[[corner]]}} { incr n }
        if {[regexp {^params.*sigvt\s*=\s*([0-9.eE+-]+)} $l -> s]} { set sigvt $s }
    }
    if {$n != 3 || $sigvt eq ""} { error "crossings: expected three corners with sigvt in the lock, found $n" }
    set tab {}
    foreach {name c} $corners {
        lassign $c proc vdd temp s
        lappend tab {[[corner]]} "name = \"$name\"" "process = \"$proc\"" "vdd = $vdd" "temp = $temp" \
            "params = {rscale = $s, cscale = $s, cwire = [format %.6g [expr {$cwire_tt * $s}]], sigvt = $sigvt}" ""
    }
    # after the lock's corners: before its first row
    set i [lsearch -exact $out {[[spec]]}]
    if {$i < 0} { error "crossings: no row in the lock" }
    return [join [concat [lrange $out 0 [expr {$i - 1}]] $tab [lrange $out $i end]] \n]
}

proc xing::config {outdir} {
    variable root
    set lim [limits [slurp [file join $root signoff rufel.limits.toml]]]
    set cfg [slurp [file join $root signoff rufel.toml]]
    set inc [file join $outdir rufel_xing.limits.toml]
    if {![regsub {(?n)^include\s*=\s*"signoff/rufel.limits.toml"} $cfg "include = \"$inc\"" cfg]} {
        error "crossings: signoff/rufel.toml has no include of the limits"
    }
    file mkdir $outdir
    set fh [open $inc w]; puts -nonewline $fh $lim; close $fh
    set fh [open [file join $outdir rufel_xing.toml] w]; puts -nonewline $fh $cfg; close $fh
    puts "crossings: [join [dict keys $xing::corners] {, }] in $inc"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2 || [lindex $::argv 0] ne "config"} { puts stderr "usage: crossings.tcl config OUTDIR"; exit 1 }
    if {[catch {xing::config [lindex $::argv 1]} rc]} { puts stderr $rc; exit 1 }
    exit 0
}
