# RUFEL wire-load margins: every row of the sign-off at the specification's 0.15 fF a net
# beside the doubled loads that sign-off uses (make wire-margins, outside CI).
#
#   tclsh scripts/margins.tcl config OUTDIR
#       writes OUTDIR/rufel_w015.limits.toml (the lock's limits with every corner's cwire
#       halved) and OUTDIR/rufel_w015.toml (signoff/rufel.toml including it)
#   tclsh scripts/margins.tcl table DOUBLED.csv SINGLE.csv
#       prints the margins table (markdown) from two runs' spec/values.csv
#
# margin = value - min for a lower limit, max - value for an upper one (the smaller of the two
# for a row with both); move = margin at 0.15 fF - margin at the doubled loads. A row that
# passes at one load only, either way, is listed under the table.

namespace eval margins {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc margins::slurp {path} {
    if {![file readable $path]} { error "margins: cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}

# The [[spec]] rows of a toml text: dict name -> {min M max X} (either may be absent).
proc margins::limits {text} {
    set rows [dict create]
    set cur ""
    foreach line [split $text \n] {
        set l [string trim $line]
        if {[string match {\[\[*\]\]} $l]} {
            set cur [expr {$l eq {[[spec]]} ? "?" : ""}]
            continue
        }
        if {$cur eq ""} continue
        if {[regexp {^name\s*=\s*"([^"]+)"} $l -> n]} { set cur $n; dict set rows $n {}; continue }
        if {$cur ne "?" && [regexp {^(min|max)\s*=\s*(\S+)} $l -> k v]} {
            if {![string is double -strict $v]} { error "margins: row $cur: $k '$v' is not a number" }
            dict set rows $cur $k $v
        }
    }
    dict filter $rows script {k v} { expr {[dict size $v] > 0} }
}

# A run's values.csv: dict {row corner} -> value.
proc margins::values {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { error "margins: $path has no values.csv header" }
    set out [dict create]
    foreach l [lrange $lines 1 end] {
        set f [split $l ,]
        if {[llength $f] != 5} { error "margins: $path: unparsed line '$l'" }
        lassign $f row where value
        if {![string is double -strict $value]} { error "margins: $path: row $row at $where: '$value' is not a number" }
        dict set out [list $row $where] $value
    }
    if {[dict size $out] == 0} { error "margins: $path holds no figure" }
    return $out
}

proc margins::margin {lim v} {
    set m {}
    if {[dict exists $lim min]} { lappend m [expr {$v - [dict get $lim min]}] }
    if {[dict exists $lim max]} { lappend m [expr {[dict get $lim max] - $v}] }
    tcl::mathfunc::min {*}$m
}

proc margins::limit_text {lim} {
    set t {}
    if {[dict exists $lim min]} { lappend t ">= [dict get $lim min]" }
    if {[dict exists $lim max]} { lappend t "<= [dict get $lim max]" }
    join $t ", "
}

# The table from the limits dict and the two runs' values: a list of lines.
proc margins::table {lims dbl sgl} {
    set out [list "| row | corner | limit | doubled loads | 0.15 fF | margin, doubled | margin, 0.15 fF | move |" \
                  "|---|---|---|---|---|---|---|---|"]
    set one {}
    set half {}
    set keys [lsort -unique [concat [dict keys $dbl] [dict keys $sgl]]]
    foreach k $keys {
        lassign $k row where
        if {![dict exists $lims $row]} continue
        set lim [dict get $lims $row]
        set cols {}
        set ms {}
        foreach run [list $dbl $sgl] {
            if {[dict exists $run $k]} {
                set v [dict get $run $k]
                set m [margin $lim $v]
                lappend cols [format %.5g $v]
            } else {
                set m ""
                lappend cols "not measured"
            }
            lappend ms $m
        }
        lassign $ms ma mb
        set mt [lmap m $ms { if {$m eq ""} { string cat - } else { format %.4g $m } }]
        if {$ma eq "" || $mb eq ""} { set mv - } else { set mv [format %+.4g [expr {$mb - $ma}]] }
        lappend out [format "| %s | %s | %s | %s | %s | %s | %s | %s |" $row $where [limit_text $lim] \
            {*}$cols {*}$mt $mv]
        if {$ma eq "" || $mb eq ""} {
            lappend half "- $row at $where: no figure at [expr {$ma eq {} ? {the doubled loads} : {0.15 fF}}]"
            continue
        }
        set pa [expr {$ma >= 0}]
        set pb [expr {$mb >= 0}]
        if {$pa != $pb} {
            lappend one "- $row at $where passes at [expr {$pa ? {the doubled loads} : {0.15 fF}}] only"
        }
    }
    lappend out ""
    if {[llength $one]} {
        lappend out "Rows that pass at one load only:" {*}$one
    } else {
        lappend out "Every row that passes at one load passes at the other."
    }
    if {[llength $half]} { lappend out "" "Rows with a figure at one load only:" {*}$half }
    return $out
}

proc margins::config {outdir} {
    variable root
    set lim [slurp [file join $root signoff rufel.limits.toml]]
    set n 0
    set new {}
    foreach line [split $lim \n] {
        if {[regexp {^(params\s*=.*cwire\s*=\s*)([0-9.eE+-]+)(.*)$} $line -> pre v post]} {
            if {![string is double -strict $v]} { error "margins: cwire '$v' is not a number" }
            set line "$pre[format %.6g [expr {$v / 2.0}]]$post"
            incr n
        }
        lappend new $line
    }
    if {$n == 0} { error "margins: no corner's cwire in signoff/rufel.limits.toml" }
    set cfg [slurp [file join $root signoff rufel.toml]]
    set inc [file join $outdir rufel_w015.limits.toml]
    if {![regsub {(?n)^include\s*=\s*"signoff/rufel.limits.toml"} $cfg "include = \"$inc\"" cfg]} {
        error "margins: signoff/rufel.toml has no include of the limits"
    }
    file mkdir $outdir
    set fh [open $inc w]; puts -nonewline $fh [join $new \n]; close $fh
    set fh [open [file join $outdir rufel_w015.toml] w]; puts -nonewline $fh $cfg; close $fh
    puts "margins: $n corners' cwire halved in $inc"
}

proc margins::main {argv} {
    variable root
    switch -- [lindex $argv 0] {
        config {
            if {[llength $argv] != 2} { error "usage: margins.tcl config OUTDIR" }
            config [lindex $argv 1]
        }
        table {
            if {[llength $argv] != 3} { error "usage: margins.tcl table DOUBLED.csv SINGLE.csv" }
            set lims [dict merge [limits [slurp [file join $root signoff rufel.limits.toml]]] \
                                 [limits [slurp [file join $root signoff rufel.toml]]]]
            puts [join [table $lims [values [lindex $argv 1]] [values [lindex $argv 2]]] \n]
        }
        default { error "usage: margins.tcl config OUTDIR | table DOUBLED.csv SINGLE.csv" }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {margins::main $::argv} rc]} { puts stderr $rc; exit 1 }
    exit 0
}
