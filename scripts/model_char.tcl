# The model bench's characterisation: short transistor runs of the blocks at this corner
# (bench/model_dco.sp, model_dtc.sp, model_bbpd.sp, model_div.sp through the corner's header
# and cells) and the fits that the behavioural loop takes from them. Every run is read back;
# a run that stops, prints an error or lacks a figure fails (a check that can't run fails).
#
#   char::run_decks {tag text ...}   run decks, two at a time; returns {tag log ...}
#   char::points log name            the "name = v v v" lines of a log, as a list of lists
#   char::fit_dco points fmid ?centres_only?   the DCO's period law from points {band fine f}
#                                    (below; centres_only: the band law alone):
#        f(b, fine) = 1/(per_b0 + per_b1*b + per_b2*b^2 + (kper0 + kper1*b)*(fine - 128))
#   char::dco_f law b f, char::dco_kdco law b   its frequency, and Hz a fine code
#   char::fit_dtc points tdco        the DTC law from points {code delay_ps} at clock tdco:
#        D(c) = d0 - kg*c*Tdco/128 + inl(c)
#      returns a dict d0_ps, kg, step_ps, inl (residuals at codes 0 44 88 132 175, linear
#      between measured codes), inl_pp_ps
#   char::lsq xs ys                  least-squares line {a b}: y = a + b*x
#   char::lsq2 xs ys                 least-squares parabola {a b c}: y = a + b*x + c*x^2

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable jobs 2          ;# ngspice processes at once (one thread each)
}

# A deck from a template: the corner's header and cells after the title line, then the levels
# above them (analog/LEVEL.sp), the fields in at-signs filled; fails on a field left or one that the template lacks.
proc char::deck {template header netlist fields {levels {}}} {
    variable root
    set fh [open [file join $root bench $template]]; set t [read $fh]; close $fh
    foreach {k v} $fields {
        if {[string first $k $t] < 0} { error "char: $template has no field $k" }
        set t [string map [list $k $v] $t]
    }
    if {[regexp {@[A-Z0-9_]+@} $t left]} { error "char: $template: field $left not filled" }
    set lines [split $t \n]
    set inc [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    # levels above the leaf cells (a listed parent would hide its child): from analog/
    foreach l $levels { lappend inc ".include \"[file join $root analog $l.sp]\"" }
    join [concat $inc [lrange $lines 1 end]] \n
}

# Start one deck in folder dir (one ngspice process, its own thread); returns a handle for
# char::finish.
proc char::start {dir tag text {limit 1800}} {
    set sp [file join $dir $tag.sp]
    set fh [open $sp w]; puts $fh $text; close $fh
    set init ""
    if {![info exists ::env(SPICE_USERINIT_DIR)]} { set init "SPICE_USERINIT_DIR='$dir' " }
    set cmd "cd '$dir' && ${init}timeout $limit ngspice -b '$sp' > '$dir/$tag.log' 2>&1; s=\$?; times; exit \$s"
    list $dir $tag [open "|sh -c {$cmd}" r]
}

# Wait for a started deck; returns its log. Fails on a failed run, an error in its log or a
# line of the deck's own failure ("model_...: ").
proc char::finish {handle} {
    variable cpu
    variable cpu_of
    lassign $handle dir tag chan
    set out [read $chan]
    set bad [catch {close $chan} msg]
    set fh [open [file join $dir $tag.log]]; set log [read $fh]; close $fh
    if {$bad} { error "char: ngspice failed on $tag ($dir/$tag.log): [string range $msg 0 200]" }
    set log [strip_stop $log]
    # a failed measure is not an error here: each deck checks its own values
    foreach re {{(?i)\mfatal\M} {(?mi)^\s*error\M(?!: measure)} {Timestep too small}
                {simulation\(s\) aborted} {doAnalyses: } {(?m)^model_[a-z]+: .*}} {
        if {[regexp $re $log hit]} { error "char: '$hit' in $dir/$tag.log" }
    }
    set lines [split [string trim $out] \n]
    if {![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines end] -> um us sm ss]} {
        error "char: can't read the CPU time of $tag"
    }
    if {![info exists cpu]} { set cpu 0.0 }
    set cpu_of($tag) [expr {60 * $um + $us + 60 * $sm + $ss}]
    set cpu [expr {$cpu + $cpu_of($tag)}]
    return $log
}

# A log without the three lines that ngspice prints where a `stop when v(stop) > X` is met
# (a model loop deck whose writer ended the run; scripts/model.tcl), taken out only as that
# block, so that the scan for errors still sees every other "doAnalyses" or "interrupted".
proc char::strip_stop {log} {
    set re {(?n)^\s*\d+\s*: condition met: stop\s+when v\(stop\) > [0-9.eE+-]+\s*\ndoAnalyses: pause requested\s*\n\s*tran simulation interrupted\s*\n}
    regsub $re $log "" log
    return $log
}

# Whether a started run's operating point was found: polls its log (every 0.5 s, at most
# polls times) for ngspice's "Initial Transient Solution" (ok) or "operating point could not
# be simulated" (failed); unknown when neither came.
proc char::wait_op {log {polls 600}} {
    for {set i 0} {$i < $polls} {incr i} {
        if {[file readable $log]} {
            set fh [open $log]; set t [read $fh]; close $fh
            if {[string first "operating point could not be simulated" $t] >= 0} { return failed }
            if {[string first "Initial Transient Solution" $t] >= 0} { return ok }
        }
        after 500
    }
    return unknown
}

# Run decks {tag text ...} in folder dir, `jobs` at a time; returns {tag log-text ...}.
proc char::run_decks {dir decks {jobs ""}} {
    if {$jobs eq ""} { set jobs $char::jobs }
    set queue $decks
    set running {}
    set logs {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            set queue [lassign $queue tag text]
            lappend running [start $dir $tag $text]
        }
        set running [lassign $running first]
        lappend logs [lindex $first 1] [finish $first]
    }
    return $logs
}

# The "name = v1 v2 ..." lines of a log, each as a list of numbers; fails on a garbled one.
proc char::points {log name} {
    set out {}
    foreach {-> rest} [regexp -all -inline -line "^[string map {. \\.} $name]\\s*=\\s*(.*)$" $log] {
        set vals [regexp -all -inline {\S+} $rest]
        foreach v $vals {
            if {![string is double -strict $v] || [string match -nocase *n* $v]} {
                error "char: '$name = $rest' is not a list of numbers"
            }
        }
        lappend out $vals
    }
    return $out
}

# One printed value; fails if missing or not a number.
proc char::value {log name} {
    set p [points $log $name]
    if {[llength $p] != 1 || [llength [lindex $p 0]] != 1} { error "char: the log has no single '$name'" }
    lindex $p 0 0
}

proc char::lsq {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { error "char: a line needs two points or more" }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys { set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}] }
    set mx [expr {$sx / $n}]; set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0} { error "char: a line through points of one abscissa" }
    set b [expr {$sxy / $sxx}]
    list [expr {$my - $b * $mx}] $b
}

# Least-squares parabola by the normal equations (3x3, Cramer's rule).
proc char::lsq2 {xs ys} {
    set n [llength $xs]
    if {$n < 3 || $n != [llength $ys]} { error "char: a parabola needs three points or more" }
    foreach k {0 1 2 3 4} { set s($k) 0.0 }
    foreach k {0 1 2} { set t($k) 0.0 }
    foreach x $xs y $ys {
        foreach k {0 1 2 3 4} { set s($k) [expr {$s($k) + $x ** $k}] }
        foreach k {0 1 2} { set t($k) [expr {$t($k) + $y * $x ** $k}] }
    }
    set m [list [list $s(0) $s(1) $s(2)] [list $s(1) $s(2) $s(3)] [list $s(2) $s(3) $s(4)]]
    set det [det3 $m]
    if {abs($det) < 1e-30 * (1 + abs($s(4))) ** 3} { error "char: a parabola through too few distinct points" }
    set out {}
    foreach col {0 1 2} {
        set mc {}
        foreach row $m r [list $t(0) $t(1) $t(2)] { lappend mc [lreplace $row $col $col $r] }
        lappend out [expr {[det3 $mc] / $det}]
    }
    return $out
}

proc char::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c; lassign $r1 d e f; lassign $r2 g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}
}

# The DCO law from points {band fine f_hz}, as periods (a ring's period grows with its load
# capacitance, which each band unit takes off and each fine unit adds):
#   Tc(b) = per_b0 + per_b1*b + per_b2*b^2      band centres (fine 128), least squares
#   kT(b) = kper0 + kper1*b                     the slope of 1/f over the fine code at each
#                                               band with two fine codes (a constant with one)
#   f(b, fine) = 1/(Tc(b) + kT(b)*(fine - 128))
# centres_only: the band law alone (kT = 0). fmid is kept as the law's reference frequency.
proc char::fit_dco {points fmid {centres_only 0}} {
    set cb {}; set ct {}
    array set byband {}
    foreach p $points {
        lassign $p b f hz
        if {$hz <= 0} { error "char: the DCO gave no frequency at band $b fine $f" }
        if {$f == 128} { lappend cb $b; lappend ct [expr {1.0 / $hz}] }
        lappend byband($b) [list $f [expr {1.0 / $hz}]]
    }
    set nb [llength [lsort -unique $cb]]
    if {$nb < 2} { error "char: the DCO law needs centres at two bands or more" }
    if {$nb >= 3} {
        lassign [lsq2 $cb $ct] t0 t1 t2
    } else {
        lassign [lsq $cb $ct] t0 t1; set t2 0.0
    }
    set kb {}; set kt {}
    foreach b [array names byband] {
        if {[llength $byband($b)] < 2} continue
        set fs {}; set ts {}
        foreach q $byband($b) { lappend fs [lindex $q 0]; lappend ts [lindex $q 1] }
        lassign [lsq $fs $ts] - slope
        if {$slope <= 0} { error "char: the fine code does not lower the frequency at band $b" }
        lappend kb $b; lappend kt $slope
    }
    if {$centres_only} {
        set k0 0.0; set k1 0.0
    } elseif {[llength $kb] == 0} {
        error "char: no band with two fine codes: no Hz a code"
    } elseif {[llength $kb] == 1} {
        set k0 [lindex $kt 0]; set k1 0.0
    } else {
        lassign [lsq $kb $kt] k0 k1
    }
    if {$t0 + $t1 * 63 + $t2 * 63 * 63 <= 0 || $t0 <= 0} { error "char: the DCO's period law turns negative within bands 0..63" }
    dict create per_b0 $t0 per_b1 $t1 per_b2 $t2 kper0 $k0 kper1 $k1 f_ref $fmid
}

# The fitted law's frequency (Hz) at band b, fine code f.
proc char::dco_f {law b f} {
    dict with law {
        expr {1.0 / ($per_b0 + $per_b1 * $b + $per_b2 * $b * $b + ($kper0 + $kper1 * $b) * ($f - 128.0))}
    }
}

# Hz a fine code at band b (at the band centre), by the law: kT*fc^2.
proc char::dco_kdco {law b} {
    set fc [dco_f $law $b 128]
    dict with law {
        expr {($kper0 + $kper1 * $b) * $fc * $fc}
    }
}

# The DTC law from points {code delay_ps} at clock period tdco (s): the least-squares line
# gives d0 and the step (kg = step over Tdco/128); inl = the residuals at the INL codes,
# linear between the measured codes (the codes must include 0 and 175).
proc char::fit_dtc {points tdco} {
    set cs {}; set ds {}
    foreach p $points { lappend cs [lindex $p 0]; lappend ds [lindex $p 1] }
    if {[llength [lsort -unique $cs]] < 3} { error "char: the DTC law needs three codes or more" }
    if {0 ni $cs || 175 ni $cs} { error "char: the DTC points must hold codes 0 and 175" }
    lassign [lsq $cs $ds] a b
    set step [expr {-$b}]
    if {$step <= 0} { error "char: the DTC delay does not fall as the code rises (step $step ps)" }
    set ideal [expr {$tdco * 1e12 / 128.0}]
    set res {}
    foreach c $cs d $ds { lappend res [list $c [expr {$d - ($a + $b * $c)}]] }
    set res [lsort -real -index 0 $res]
    set inl {}
    foreach c {0 44 88 132 175} {
        # linear between the measured codes around c
        set lo [lindex $res 0]; set hi [lindex $res end]
        foreach r $res {
            if {[lindex $r 0] <= $c} { set lo $r }
        }
        foreach r [lreverse $res] {
            if {[lindex $r 0] >= $c} { set hi $r }
        }
        if {[lindex $hi 0] == [lindex $lo 0]} {
            lappend inl [lindex $lo 1]
        } else {
            lappend inl [expr {[lindex $lo 1] + ([lindex $hi 1] - [lindex $lo 1]) * ($c - [lindex $lo 0]) / double([lindex $hi 0] - [lindex $lo 0])}]
        }
    }
    set rs [lmap r $res {lindex $r 1}]
    set pp [expr {[tcl::mathfunc::max {*}$rs] - [tcl::mathfunc::min {*}$rs]}]
    dict create d0_ps $a kg [expr {$step / $ideal}] step_ps $step inl $inl inl_pp_ps $pp
}

# PWL lines for the DTC deck's code bits (s = code / 16 on s0p..s3p, df = code % 16 on
# f0p..f3p): code c1 from the start, c(j+1) from 20 ps before (n0 + 5 + nrat*(j-1))*tdco,
# after div_r edge j has fallen.
proc char::dtc_code_lines {codes tdco vdd {n0 2} {nrat 16}} {
    set out {}
    foreach {name shift} {s 4 f 0} {
        for {set b 0} {$b < 4} {incr b} {
            set bitv [lmap c $codes {expr {$name eq "s" ? (($c >> 4) >> $b) & 1 : (($c & 15) >> $b) & 1}}]
            set pts "0 [expr {[lindex $bitv 0] * $vdd}]"
            for {set j 1} {$j < [llength $codes]} {incr j} {
                set t [expr {($n0 + 5 + $nrat * ($j - 1)) * $tdco}]
                append pts [format " %.6e %g %.6e %g" [expr {$t - 20e-12}] \
                                [expr {[lindex $bitv $j-1] * $vdd}] $t [expr {[lindex $bitv $j] * $vdd}]]
            }
            lappend out "V$name$b ${name}${b}p 0 pwl($pts)"
        }
    }
    join $out \n
}
