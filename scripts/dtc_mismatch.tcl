# DTC mismatch bench (signoff bench `dtc_mismatch`, row dtc_inl): the DTC's peak-to-peak INL
# over 250 ps (codes 0..128 at 4 GHz) after gain calibration, the worst of 10 fixed mismatch
# seeds, at the slow corner. The figure is COMPOSED, not simulated code by code: a transistor
# run of every code of every seed costs tens of core-hours (9 to 13 s a simulated ns at ss with
# the cores shared, 4 to 6 ns a code: the full run below, 2026-12-22), so each seed's short
# runs measure what the ICS law needs, and the law gives every code's delay.
# Wall time at ss: 164 s for the 11 compositions (signoff sim at ss, 2026-12-22).
#
#   tclsh scripts/dtc_mismatch.tcl
#        under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER): the bench
#   tclsh scripts/dtc_mismatch.tcl full DIR SEED ?FIRST COUNT?
#        every code 0..128 of seed SEED through pg, transistors, at ratio 24 (make
#        dtc-mismatch-full): see dtcmm::full
#   tclsh scripts/dtc_mismatch.tcl doc DIR OUT.md
#        the record of a full run against the composition (generated; see dtcmm::doc)
#
# At corners other than ss the bench runs nothing and prints only skipped_corner = 1 (the row
# is judged at ss alone and signoff's command benches have no corner list; about a second).
#
# Seeds. ngspice draws every device's delvtrand = mm*agauss(0, sigvt, 1) (mm = 1) when it reads
# the deck, in the deck's order, from the seed of `.option seed=N` (the first such option in the
# deck; the corner's header carries signoff's, which the bench sets to N). `set rndseed=N` in
# .spiceinit does not reach these draws in ngspice 45 here: the values change from run to run
# (tried 2026-12-22). Seeds 1..10.
#
# Per seed:
# 1. The draws (dtcmm::dump_deck): the DTC bench's own circuit (bench/dtc.sp: iref, pg, dtc,
#    clock, code and load circuits, in its order; its control section replaced) with the
#    corner's header and cells, read by ngspice with mm = 1 and seed N, no analysis; it prints
#    delvtrand of every device of the dtc and iref instances. The same text with full = 1 is
#    the transistor run of `full`, so both hold the same mismatch (`full` checks every value).
# 2. The short runs (bench/dtc_mismatch_dc.sp, dtcmm::extract): the core and its bias with
#    those values pinned, inputs held, q swept 0..VMAX V by a source: each CG0 unit's current
#    I_i(V), CG1's current I1(V), the rest of q's current L(V) (leakage of the reset device
#    and of the open CG1 switch), the threshold Vth where the first inverter's output crosses
#    vdd/2, and q's capacitance C(V) (AC at 100 MHz every CVSTEP volts: C is a MOS capacitor).
#    About 5 s of CPU a seed.
# 3. The ICS law, every code (dtcmm::compose). For code = 16*s + f, units i < f start at
#    pch_e, (s+1)*Tdco before in_dtc, the others at pch, s*Tdco before, CG1 at in_dtc; the
#    charge on q follows
#        C(V) dV/dt = sum of I_i(V) over the started units + L(V) + [t >= 0]*I1(V)
#    from V = 0, and the edge comes where V reaches Vth:
#        Tdtc(code) = integral from V(0) to Vth of C(V) dV / (sum I_i + L + I1)
#    With equal units and constant currents this is the header's law
#        Tdtc = tau_th/8 - code*Tdco/128  (analog/dtc.sp), tau_th = C*Vth/(16*Iu);
#    with the measured currents it carries each unit's weight in its fine step, the I(V) of
#    the early units (their extra period is spent at V near 0, the rest of the charge higher
#    up), CG1's ratio and its I(V) (a ratio that moves with V bends the line: the paper's
#    built-in predistortion holds only for a constant K; Dartizio et al., "A Low-Spur and
#    Low-Jitter Fractional-N Digital PLL Based on an Inverse-Constant-Slope DTC and FCW
#    Subtractive Dithering", JSSC 2023, Sections II-B, II-C and II-E), and the leakage.
#    Integration: RK4 at Tdco/50 over the precharge, the last phase as the integral above
#    (dtcmm::time_to, Simpson on each grid interval).
# 4. The INL: least-squares gain and offset over codes 0..128 and the peak-to-peak residual
#    (scripts/inl.tcl's inl::fit and inl::pp, every code).
#
# What the law leaves out, and its size:
# - Each unit's switch charge and its drain node's charge sharing: every unit's switch gate
#   falls exactly once an event, into the same q, whatever the code (analog/dtc.sp), and the
#   drain nodes all end at Vth with every switch closed, so with currents that do not move
#   with V both are the same charge at every code: an offset of the line, no INL. Their
#   interplay with I(V) is second order and is in the full run's difference (`full`).
# - The pg's tap times and the switches' own delays: the law takes pch_e, pch and in_dtc as
#   whole DCO periods apart and every switch closing on its edge. The taps leave three
#   retiming flops on one clock whatever s is (analog/pg.sp), so the coarse steps carry no
#   multiplexer delay; what remains is a skew d between pch_e and pch (their flops, latches,
#   inverters and each unit's AOI gate), a sawtooth of f*d/128 over each coarse step. It is
#   not measured per seed here (a transient of pg and the core costs about 1.5 CPU minutes a
#   seed at ss, its operating point and one event); the full run of the worst seed carries it,
#   and the difference it reports (doc/dtc_mismatch_full.md) bounds it.
# Measured (make dtc-mismatch-full's steps, seed 3 at ss, 2026-12-22): the transistor run's pp
# INL is 0.868 ps against the composition's 0.674 ps; the residuals differ by 0.555 ps peak to
# peak, in a pattern that repeats every coarse step (about +0.3 ps at f = 1, falling to about
# -0.1 ps by f = 10): a term of the start of the early units that the law leaves out. The
# composed figure therefore reads low by up to about 0.2 ps on that seed; the composition with
# no mismatch gives 0.16 ps (codes 0..128) and 0.22 ps (0..175), against 0.51 ps from a deck
# outside the project for the earlier capacitor (review R23): not comparable, for the same
# reason.
# - The gates after Vth: the same edge at every code (the slope at Vth is the same), an offset.
#
# Figures (at ss): inl_pp_ps (the worst seed's composed pp INL: the row's figure), composed = 1
# (the figure is composed by the law from short runs, not a transistor run of every code),
# worst_seed, seeds, and for each seed inl_pp_ps_seed<N>, cg1_ratio_seed<N> (I1/sum I_i at
# Vth/2), unit_spread_pct_seed<N> (largest less smallest unit current at 0 V, % of their mean)
# and tdtc0_ps_seed<N> (the composed delay of code 0 from in_dtc to Vth: the seed's latency,
# which the bias's mismatch sets), then inl_pp_ps_mm0 and inl_pp_ps_mm0_175 (the same
# composition with no mismatch over codes 0..128 and 0..175), bench_wall_s. Each seed's
# composed delays go to dtc_mm_seed<N>.txt (code delay_ps), its measurements to
# dtc_mm_seed<N>.meas and its draws to delvtrand_seed<N>.txt in the run folder. Any run that
# fails, a missing or garbled value, a seed without its figure: no figure, exit 1.

namespace eval dtcmm {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable SEEDS {1 2 3 4 5 6 7 8 9 10}
    variable M 16               ;# CG0 units
    variable TDCO 250e-12       ;# 4 GHz
    variable CODE_LAST 128      ;# codes 0..128: 128*Tdco/128 = 250 ps
    variable VMAX 0.5           ;# q's sweep (Vth is near 0.33 V at every corner)
    variable VSTEP 0.01
    variable CVSTEP 0.05        ;# q's capacitance every 50 mV (a MOS capacitor: C(V))
    variable NSTEP 50           ;# RK4 steps a DCO period
    variable FULL_NRAT 24       ;# the full run's ratio at 4 GHz: 8 periods from in_dtc to the
                                ;# next div_r (at 16, 4 periods, slow seeds' edges leave the cycle)
}
source [file join $dtcmm::root scripts inl.tcl]

# ---- decks ----

# The DTC bench's circuit (bench/dtc.sp) without its title, corner lines, cell includes and
# control section: the text between the header+cells and a control section, with mm and full
# set. pg (a level above the cells) is included from analog/.
proc dtcmm::body {mm full {k0 ""}} {
    variable root
    set fh [open [file join $root bench dtc.sp]]; set t [read $fh]; close $fh
    set out {}
    set inctl 0
    set seen_mm 0
    set seen_full 0
    foreach l [lrange [split $t \n] 1 end] {
        if {[regexp {^\.control} $l]} { set inctl 1; continue }
        if {$inctl} { if {[regexp {^\.endc} $l]} { set inctl 0 }; continue }
        if {[regexp {^\.end\s*$} $l]} continue
        if {[regexp {^\.include\s+(\S+)} $l -> f]} {
            if {[file tail $f] eq "pg.sp"} { lappend out ".include [file join $root analog pg.sp]" }
            continue
        }
        if {[regexp {^\.param vdd=.*\mmm=} $l]} { lappend out ".param mm=$mm"; incr seen_mm; continue }
        if {[regexp {^\.param full=} $l]} { lappend out ".param full=$full"; incr seen_full; continue }
        if {$k0 ne "" && [regexp {^\.func cfour\(e\)} $l]} {
            # the full run's order: every code 0..128 once in 129 events, from event k0 on
            lappend out ".param k0=$k0" ".func cfour(e) {u(2.5-e)*88 + u(e-2.5)*md(97*(e-3+k0), 129)}"
            incr seen_full
            continue
        }
        lappend out $l
    }
    if {$seen_mm != 1 || $seen_full != ($k0 eq "" ? 1 : 2)} {
        error "dtcmm: bench/dtc.sp no longer has one '.param vdd=... mm=', one '.param full=' and one '.func cfour(e)' line"
    }
    join $out \n
}

# The corner's header with the seed option set to seed (signoff writes `.option seed=S ...`).
proc dtcmm::header_seed {header seed} {
    set fh [open $header]; set t [read $fh]; close $fh
    set n [regsub -all -line {^(\.option.*\mseed=)\S+} $t "\\1$seed" t]
    if {$n > 1} { error "dtcmm: $header sets the seed $n times" }
    if {$n == 0} { set t ".option seed=$seed\n$t" }
    return $t
}

# The device lines (names, lower case) of subckt name in a cells text, in order.
proc dtcmm::subckt_text {cells name} {
    if {![regexp -line -indices "^\\.subckt\\s+$name\\M.*$" $cells a]} {
        error "dtcmm: the cells have no subckt $name"
    }
    set rest [string range $cells [lindex $a 0] end]
    if {![regexp -line -indices "^\\.ends\\M.*$" $rest b]} { error "dtcmm: subckt $name has no .ends" }
    string range $rest 0 [lindex $b 1]
}
proc dtcmm::devices {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^(N\S+)\s.*delvtrand=} $l -> d]} { lappend out [string tolower $d] }
    }
    return $out
}

# The dump deck: the bench's circuit at seed, mm = 1, printing delvtrand of every device of
# xdtc and xiref.
proc dtcmm::dump_deck {header netlist seed cells} {
    set ctl {}
    foreach {inst sub} {xdtc dtc xiref iref} {
        # ngspice names device Nname of instance xinst n.xinst.nname
        foreach d [devices [subckt_text $cells $sub]] { lappend ctl "print @n.$inst.$d\[delvtrand\]" }
    }
    join [list "RUFEL dtc_mismatch: the draws of seed $seed" [header_seed $header $seed] \
              ".include \"$netlist\"" [body 1 0] ".control" {*}$ctl "quit 0" ".endc" ".end"] \n
}

# Read the dump: dict inst.device -> value; every device of both subckts must be there.
proc dtcmm::read_dump {log cells} {
    set vals [dict create]
    foreach {-> inst d v} [regexp -all -inline -line {^@n\.(x\w+)\.(n\S+)\[delvtrand\]\s*=\s*(\S+)\s*$} $log] {
        if {![string is double -strict $v]} { error "dtcmm: delvtrand of $inst.$d reads '$v'" }
        dict set vals $inst.$d $v
    }
    foreach {inst sub} {xdtc dtc xiref iref} {
        foreach d [devices [subckt_text $cells $sub]] {
            if {![dict exists $vals $inst.$d]} { error "dtcmm: the dump has no delvtrand for $inst.$d" }
        }
    }
    return $vals
}

# A subckt with each device's delvtrand pinned to its drawn value (vals: inst.device -> v).
proc dtcmm::pinned {cells sub inst vals} {
    set out {}
    foreach l [split [subckt_text $cells $sub] \n] {
        if {[regexp {^(N\S+)\s} $l -> d]} {
            set key $inst.[string tolower $d]
            if {![dict exists $vals $key]} { error "dtcmm: no drawn value for $key" }
            set n [regsub {delvtrand=\{[^\}]*\}} $l "delvtrand=[dict get $vals $key]" l]
            if {$n != 1} { error "dtcmm: can't pin delvtrand on '$l'" }
        }
        lappend out $l
    }
    join $out \n
}

# The extraction deck (bench/dtc_mismatch_dc.sp) with the header and the pinned cells.
proc dtcmm::dc_deck {header seed cells vals} {
    variable root
    variable VMAX
    variable VSTEP
    variable CVSTEP
    variable M
    set fh [open [file join $root bench dtc_mismatch_dc.sp]]; set t [read $fh]; close $fh
    set saves {}
    set units {}
    set vecs {}
    for {set i 0} {$i < $M} {incr i} {
        lappend saves "@n.xdtc.nsw$i\[ids\]"
        lappend units "let iu$i = -@n.xdtc.nsw$i\[ids\]"
        lappend vecs iu$i
    }
    set fields [list @SAVES@ [join $saves] @UNITS@ [join $units \n] @UNITVECS@ [join $vecs] \
                    @VMAX@ $VMAX @VSTEP@ $VSTEP @CVLIST@ [lmap k [lsearch -all [lrepeat [expr {int(round($VMAX / $CVSTEP)) + 1}] x] x] {format %.4g [expr {$k * $CVSTEP}]}]]
    foreach {k v} $fields {
        if {[string first $k $t] < 0} { error "dtcmm: bench/dtc_mismatch_dc.sp has no field $k" }
        set t [string map [list $k $v] $t]
    }
    if {[regexp {@[A-Z0-9_]+@} $t left]} { error "dtcmm: field $left not filled" }
    set lines [split $t \n]
    join [list [lindex $lines 0] [header_seed $header $seed] \
              [pinned $cells dtc xdtc $vals] [pinned $cells iref xiref $vals] \
              {*}[lrange $lines 1 end]] \n
}

# Run one deck in dir; returns its log. A non-zero exit, a time-out or an error line fails
# (allow: regexps of lines that may appear, e.g. the dump's "no analysis" complaint).
proc dtcmm::run {dir tag text {limit 900} {allow {}}} {
    set sp [file join $dir $tag.sp]
    set fh [open $sp w]; puts $fh $text; close $fh
    set log [file join $dir $tag.log]
    if {![info exists ::env(SPICE_USERINIT_DIR)]} { error "dtcmm: SPICE_USERINIT_DIR is not set (dtcmm::spiceinit)" }
    # stderr apart: its notes would otherwise land inside printed lines
    set rc [catch {exec sh -c "cd '$dir' && timeout $limit ngspice -b '$sp' > '$log' 2> '$log.err'"} msg]
    set fh [open $log]; set t [read $fh]; close $fh
    set fh [open $log.err]; set e [read $fh]; close $fh
    if {$rc} { error "dtcmm: ngspice failed on $tag ($log): [string range $msg 0 200]" }
    foreach l [split "$t\n$e" \n] {
        set ok 0
        foreach a $allow { if {[regexp $a $l]} { set ok 1 } }
        if {$ok} continue
        foreach re {{(?i)\mfatal\M} {(?i)^\s*error\M} {Timestep too small} {simulation\(s\) aborted}
                    {doAnalyses: } {(?i)could not be simulated}} {
            if {[regexp $re $l]} { error "dtcmm: '$l' in $log" }
        }
    }
    return $t
}

# ngspice's start-up file: signoff's where it sets one, else dir/.spiceinit (one thread, the
# kit's BSIM-CMG model from PDK_ROOT).
proc dtcmm::spiceinit {dir} {
    if {[info exists ::env(SPICE_USERINIT_DIR)]} return
    if {![info exists ::env(PDK_ROOT)]} { error "dtcmm: neither SPICE_USERINIT_DIR nor PDK_ROOT is set" }
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1\nset ng_nomodcheck\nosdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
    close $fh
    set ::env(SPICE_USERINIT_DIR) [file normalize $dir]
}

# ---- the measurements ----

# An ngspice wrdata file (wr_singlescale, wr_vecnames) -> dict column name -> list.
proc dtcmm::read_wrdata {path} {
    if {![file readable $path]} { error "dtcmm: can't read $path" }
    set fh [open $path]; set lines [split [string trim [read $fh]] \n]; close $fh
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $lines] < 2 || [llength $names] < 2} { error "dtcmm: $path holds no data" }
    set d [dict create]
    foreach n $names { dict set d $n {} }
    foreach l [lrange $lines 1 end] {
        set f [regexp -all -inline {\S+} $l]
        if {[llength $f] != [llength $names]} { error "dtcmm: $path: '$l' has [llength $f] columns" }
        foreach n $names x $f { dict lappend d $n $x }
    }
    return $d
}

# The extraction's files in dir -> the measurement text ("mm_NAME = v v v" lines: mm_v, mm_ia,
# mm_ib, mm_xb, mm_unit0..15, mm_c), as dtcmm::extract reads it and the test cases hold it.
proc dtcmm::meas_text {dir} {
    variable M
    set a [read_wrdata [file join $dir dc_cg1off.txt]]
    set b [read_wrdata [file join $dir dc_cg1on.txt]]
    set sweep [lindex [dict keys $a] 0]
    set out [list "mm_v = [dict get $a $sweep]"]
    set path [file join $dir ac_c.txt]
    if {![file readable $path]} { error "dtcmm: can't read $path" }
    set fh [open $path]; set cl [split [string trim [read $fh]] \n]; close $fh
    set cv {}; set cc {}
    foreach l [lrange $cl 1 end] {
        set f [regexp -all -inline {[^\s"]+} $l]
        if {[llength $f] != 2} { error "dtcmm: $path: '$l' is not 'V C'" }
        lappend cv [lindex $f 0]; lappend cc [lindex $f 1]
    }
    lappend out "mm_cv = $cv" "mm_c = $cc"
    foreach {name d col} {ia a ia ib b ib xb a xb} {
        if {![dict exists [set $d] $col]} { error "dtcmm: the extraction wrote no $col" }
        lappend out "mm_$name = [dict get [set $d] $col]"
    }
    for {set i 0} {$i < $M} {incr i} {
        if {![dict exists $a iu$i]} { error "dtcmm: the extraction wrote no iu$i" }
        lappend out "mm_unit$i = [dict get $a iu$i]"
    }
    join $out \n
}

# One "name = v v v" line of a log as a list of numbers; fails if missing, repeated or garbled.
proc dtcmm::vec {log name} {
    set hits [regexp -all -inline -line "^\"?[string map {. \\.} $name]\\s*=\\s*(\[^\"\]*)\"?\\s*$" $log]
    if {[llength $hits] != 2} { error "dtcmm: [expr {[llength $hits] / 2}] lines '$name = ...', not one" }
    set vals [regexp -all -inline {\S+} [lindex $hits 1]]
    if {[llength $vals] == 0} { error "dtcmm: '$name' holds no value" }
    foreach v $vals {
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            error "dtcmm: '$name' holds '$v', not a number"
        }
    }
    return $vals
}

# The extraction log -> dict v units{16 lists} ia ib xb c vdd; checked for shape and sense.
proc dtcmm::extract {log vdd} {
    variable M
    set v [vec $log mm_v]
    set n [llength $v]
    if {$n < 5} { error "dtcmm: the sweep has $n points" }
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $v $k] <= [lindex $v $k-1]} { error "dtcmm: the sweep's voltages do not rise" }
    }
    if {abs([lindex $v 0]) > 1e-9} { error "dtcmm: the sweep does not start at 0 V" }
    set units {}
    for {set i 0} {$i < $M} {incr i} {
        set u [vec $log mm_unit$i]
        if {[llength $u] != $n} { error "dtcmm: mm_unit$i has [llength $u] points, not $n" }
        if {[lindex $u 0] <= 0} { error "dtcmm: unit $i gives [lindex $u 0] A into q at 0 V" }
        lappend units $u
    }
    set d [dict create v $v units $units vdd $vdd]
    foreach k {ia ib xb} {
        set x [vec $log mm_$k]
        if {[llength $x] != $n} { error "dtcmm: mm_$k has [llength $x] points, not $n" }
        dict set d $k $x
    }
    set cv [vec $log mm_cv]
    set c [vec $log mm_c]
    if {[llength $c] != [llength $cv] || [llength $c] < 2} { error "dtcmm: q's capacitance has [llength $c] values at [llength $cv] voltages" }
    foreach x $c { if {$x <= 0} { error "dtcmm: q's capacitance reads $x F" } }
    for {set k 1} {$k < [llength $cv]} {incr k} {
        if {abs([lindex $cv $k] - [lindex $cv $k-1] - ([lindex $cv 1] - [lindex $cv 0])) > 1e-9 || [lindex $cv 1] <= [lindex $cv 0]} {
            error "dtcmm: q's capacitance is not on a rising uniform grid"
        }
    }
    dict set d cv $cv
    dict set d c $c
    if {[lindex [dict get $d ib] 0] <= [lindex [dict get $d ia] 0]} { error "dtcmm: CG1 adds no current" }
    return $d
}

# Linear interpolation on the uniform grid v (clamped at its ends).
proc dtcmm::at {v y x} {
    set n [llength $v]
    set v0 [lindex $v 0]
    set dv [expr {([lindex $v end] - $v0) / ($n - 1)}]
    set k [expr {int(floor(($x - $v0) / $dv))}]
    if {$k < 0} { return [lindex $y 0] }
    if {$k >= $n - 1} { return [lindex $y end] }
    set a [expr {($x - $v0) / $dv - $k}]
    expr {(1 - $a) * [lindex $y $k] + $a * [lindex $y $k+1]}
}

# The law's pieces from a measurement: dict v, vth, c, early{f: current list} (f = 0..15:
# units 0..f-1 and L), all (every unit and L), last (all and I1), units_0 (currents at 0 V),
# cg1_ratio (I1 over the units' sum at Vth/2).
proc dtcmm::law {m} {
    variable M
    set v [dict get $m v]
    set n [llength $v]
    set units [dict get $m units]
    set ia [dict get $m ia]
    set ib [dict get $m ib]
    set xb [dict get $m xb]
    set half [expr {[dict get $m vdd] / 2.0}]
    # Vth: the first inverter's output falls through vdd/2
    set vth ""
    for {set k 1} {$k < $n} {incr k} {
        set a [lindex $xb $k-1]; set b [lindex $xb $k]
        if {$a > $half && $b <= $half} {
            set vth [expr {[lindex $v $k-1] + ($a - $half) / ($a - $b) * ([lindex $v $k] - [lindex $v $k-1])}]
            break
        }
    }
    if {$vth eq ""} { error "dtcmm: the threshold detector does not switch within the sweep" }
    set sum {}
    set leak {}
    set i1 {}
    for {set k 0} {$k < $n} {incr k} {
        set s 0.0
        foreach u $units { set s [expr {$s + [lindex $u $k]}] }
        lappend sum $s
        lappend leak [expr {[lindex $ia $k] - $s}]
        lappend i1 [expr {[lindex $ib $k] - [lindex $ia $k]}]
    }
    set early {}
    for {set f 0} {$f < $M} {incr f} {
        set e {}
        for {set k 0} {$k < $n} {incr k} {
            set s [lindex $leak $k]
            for {set i 0} {$i < $f} {incr i} { set s [expr {$s + [lindex $units $i $k]}] }
            lappend e $s
        }
        lappend early $e
    }
    set all {}
    set last {}
    for {set k 0} {$k < $n} {incr k} {
        lappend all [expr {[lindex $sum $k] + [lindex $leak $k]}]
        lappend last [expr {[lindex $sum $k] + [lindex $leak $k] + [lindex $i1 $k]}]
    }
    set ratio [expr {[at $v $i1 [expr {$vth / 2}]] / [at $v $sum [expr {$vth / 2}]]}]
    # C(V) on the current grid (the AC points, linear between them)
    set cg [lmap x $v {at [dict get $m cv] [dict get $m c] $x}]
    dict create v $v vth $vth c $cg early $early all $all last $last \
        units_0 [lmap u $units {lindex $u 0}] cg1_ratio $ratio
}

# dV/dt = i(V)/C(V) (lists on grid v)
proc dtcmm::slope {v i c x} { expr {[at $v $i $x] / [at $v $c $x]} }

# V after time dt from V0 under current i(V) into C(V), RK4 with nstep steps.
proc dtcmm::charge {v i c v0 dt nstep} {
    set h [expr {double($dt) / $nstep}]
    set x $v0
    for {set k 0} {$k < $nstep} {incr k} {
        set k1 [slope $v $i $c $x]
        set k2 [slope $v $i $c [expr {$x + 0.5 * $h * $k1}]]
        set k3 [slope $v $i $c [expr {$x + 0.5 * $h * $k2}]]
        set k4 [slope $v $i $c [expr {$x + $h * $k3}]]
        set x [expr {$x + $h / 6.0 * ($k1 + 2 * $k2 + 2 * $k3 + $k4)}]
    }
    return $x
}

# Time for current i(V) to take q from v0 to vth: integral of C(V) dV / i(V), Simpson on each
# grid interval (i and C are linear there) and on the partial intervals at both ends.
proc dtcmm::time_to {v i c v0 vth} {
    if {$v0 >= $vth} { error "dtcmm: q is at [format %.4f $v0] V, past Vth ([format %.4f $vth] V), before in_dtc" }
    set pts [list $v0]
    foreach x $v { if {$x > $v0 && $x < $vth} { lappend pts $x } }
    lappend pts $vth
    set t 0.0
    for {set k 1} {$k < [llength $pts]} {incr k} {
        set a [lindex $pts $k-1]; set b [lindex $pts $k]
        set m [expr {0.5 * ($a + $b)}]
        set ia [at $v $i $a]; set ib [at $v $i $b]; set im [at $v $i $m]
        if {$ia <= 0 || $ib <= 0 || $im <= 0} { error "dtcmm: no charging current at [format %.3f $a] V" }
        set t [expr {$t + ($b - $a) / 6.0 * ([at $v $c $a] / $ia + 4.0 * [at $v $c $m] / $im + [at $v $c $b] / $ib)}]
    }
    return $t
}

# Every code's delay (ps, from in_dtc to q reaching Vth) by the law; codes 0..last.
proc dtcmm::compose {lw {last ""} {tdco ""}} {
    variable M
    variable NSTEP
    if {$last eq ""} { set last $dtcmm::CODE_LAST }
    if {$tdco eq ""} { set tdco $dtcmm::TDCO }
    set v [dict get $lw v]
    set c [dict get $lw c]
    set out {}
    for {set code 0} {$code <= $last} {incr code} {
        set s [expr {$code / $M}]
        set f [expr {$code % $M}]
        # early units alone for one period, then every unit for s periods, then CG1 too
        set x [charge $v [lindex [dict get $lw early] $f] $c 0.0 $tdco $NSTEP]
        if {$s > 0} { set x [charge $v [dict get $lw all] $c $x [expr {$s * $tdco}] [expr {$s * $NSTEP}]] }
        lappend out $code [expr {1e12 * [time_to $v [dict get $lw last] $c $x [dict get $lw vth]]}]
    }
    return $out
}

# pp INL (ps) of {code delay ...} after the least-squares gain and offset: {pp gain residuals}.
proc dtcmm::inl_of {points} {
    set codes {}; set delays {}
    foreach {c d} $points { lappend codes $c; lappend delays $d }
    lassign [inl::fit $codes $delays] gain offset res
    list [inl::pp $res] $gain $res
}

# The worst of {seed pp ...}: {seed pp}, the largest pp, ties to the first listed.
proc dtcmm::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} { error "dtcmm: no seeds to pick from" }
    set best ""
    foreach {s p} $pairs {
        if {![string is double -strict $p] || [string match -nocase *n* $p]} { error "dtcmm: seed $s has pp '$p'" }
        if {$best eq "" || $p > [lindex $best 1]} { set best [list $s $p] }
    }
    return $best
}

# A measurement file (an extraction log, or a test case in its format) -> composed points.
proc dtcmm::compose_file {path vdd} {
    if {![file readable $path]} { error "dtcmm: can't read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    compose [law [extract $t $vdd]]
}

# ---- the bench ----

proc dtcmm::need {name} {
    if {![info exists ::env($name)]} { error "dtc_mismatch: $name is not set: run this bench through signoff" }
    return $::env($name)
}

# One seed: the draws, the short runs, the law. Returns dict pp gain ratio spread points.
proc dtcmm::seed_run {dir header netlist cells seed vdd} {
    if {$seed == 0} {
        # no mismatch: every value 0
        set vals [dict create]
        foreach {inst sub} {xdtc dtc xiref iref} {
            foreach d [devices [subckt_text $cells $sub]] { dict set vals $inst.$d 0 }
        }
    } else {
        set log [run $dir draws_seed$seed [dump_deck $header $netlist $seed $cells] 300 \
                     {{^Error: incomplete or empty netlist} {no simulations run}}]
        set vals [read_dump $log $cells]
    }
    set fh [open [file join $dir delvtrand_seed$seed.txt] w]
    dict for {k v} $vals { puts $fh "$k $v" }
    close $fh
    set sub [file join $dir seed$seed]
    file mkdir $sub
    foreach f {dc_cg1off.txt dc_cg1on.txt ac_c.txt} { file delete [file join $sub $f] }
    run $sub dc [dc_deck $header $seed $cells $vals]
    set mt [meas_text $sub]
    set fh [open [file join $dir dtc_mm_seed$seed.meas] w]; puts $fh $mt; close $fh
    set lw [law [extract $mt $vdd]]
    set pts [compose $lw]
    set fh [open [file join $dir dtc_mm_seed$seed.txt] w]
    puts $fh "# code delay_ps (composed by the ICS law from seed $seed's short runs; in_dtc to Vth)"
    foreach {c d} $pts { puts $fh [format "%d %.5f" $c $d] }
    close $fh
    lassign [inl_of $pts] pp gain
    set r [dict create]
    if {$seed == 0} {
        # no mismatch: also over every code 0..175, the range the datasheet's figure spans
        dict set r pp175 [lindex [inl_of [compose $lw 175]] 0]
    }
    set u0 [dict get $lw units_0]
    set mean [expr {[tcl::mathop::+ {*}$u0] / [llength $u0]}]
    set spread [expr {100.0 * ([tcl::mathfunc::max {*}$u0] - [tcl::mathfunc::min {*}$u0]) / $mean}]
    dict merge $r [dict create pp $pp gain $gain ratio [dict get $lw cg1_ratio] spread $spread \
                       tdtc0 [lindex $pts 1] \
                       vth [dict get $lw vth] c0 [lindex [dict get $lw c] 0]]
}

# ---- the full run (make dtc-mismatch-full) ----

# The full-run deck of seed, events 3..count+2 from k0 (bench/dtc_mismatch_full.sp).
proc dtcmm::full_deck {header netlist cells seed k0 count} {
    variable root
    variable FULL_NRAT
    set fh [open [file join $root bench dtc_mismatch_full.sp]]; set t [read $fh]; close $fh
    set prints {}
    foreach {inst sub} {xdtc dtc xiref iref} {
        foreach d [devices [subckt_text $cells $sub]] { lappend prints "print @n.$inst.$d\[delvtrand\]" }
    }
    foreach {k v} [list @PRINTS@ [join $prints \n] @NEV@ [expr {$count + 2}] @FIRST@ $k0 @SEED@ $seed \
                       @NRAT@ $FULL_NRAT] {
        if {[string first $k $t] < 0} { error "dtcmm: bench/dtc_mismatch_full.sp has no field $k" }
        set t [string map [list $k $v] $t]
    }
    if {[regexp {@[A-Z0-9_]+@} $t left]} { error "dtcmm: field $left not filled" }
    set lines [split $t \n]
    set b [body 1 1 $k0]
    if {[regsub -line {^\.param tdco=250p nrat=16 seq=4$} $b ".param tdco=250p nrat=$FULL_NRAT seq=4" b] != 1} {
        error "dtcmm: bench/dtc.sp no longer sets '.param tdco=250p nrat=16 seq=4'"
    }
    join [list [lindex $lines 0] [header_seed $header $seed] ".include \"$netlist\"" \
              $b {*}[lrange $lines 1 end]] \n
}

# Start a deck in the background (one ngspice process); returns {dir tag chan}.
proc dtcmm::start {dir tag text {limit 14400}} {
    set sp [file join $dir $tag.sp]
    set fh [open $sp w]; puts $fh $text; close $fh
    if {![info exists ::env(SPICE_USERINIT_DIR)]} { error "dtcmm: SPICE_USERINIT_DIR is not set" }
    set cmd "cd '$dir' && timeout $limit ngspice -b '$sp' > '$dir/$tag.log' 2> '$dir/$tag.log.err'; s=\$?; times; exit \$s"
    list $dir $tag [open "|sh -c {$cmd}" r]
}
proc dtcmm::finish {h} {
    lassign $h dir tag chan
    set out [read $chan]
    set bad [catch {close $chan} msg]
    set fh [open [file join $dir $tag.log]]; set log [read $fh]; close $fh
    set fh [open [file join $dir $tag.log.err]]; set err [read $fh]; close $fh
    if {$bad} { error "dtcmm: $tag failed ($dir/$tag.log): [string range $msg 0 300]" }
    foreach re {{(?i)\mfatal\M} {(?mi)^\s*error\M} {Timestep too small} {simulation\(s\) aborted}
                {(?m)^dtc_mismatch_full: .*}} {
        if {[regexp $re "$log\n$err" hit]} { error "dtcmm: '$hit' in $dir/$tag.log(.err)" }
    }
    set cpu ""
    regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s\s*$} [string trim $out] -> um us sm ss
    if {[info exists ss]} { set cpu [expr {60 * $um + $us + 60 * $sm + $ss}] }
    list $log $cpu
}

# Every drawn value of a run against the composition's dump (a list k v ...); fails on any other.
proc dtcmm::check_draws {drawn dump} {
    foreach {k v} $dump {
        if {![dict exists $drawn $k]} { error "dtcmm: the run printed no delvtrand for $k" }
        set w [dict get $drawn $k]
        if {abs($w - $v) > 1e-12 + 1e-6 * abs($v)} {
            error "dtcmm: the run drew $w for $k, the composition $v: not the same mismatch"
        }
    }
}

# The header's supply (.param vdd=V).
proc dtcmm::header_vdd {header} {
    set fh [open $header]; set t [read $fh]; close $fh
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $t -> v] || ![string is double -strict $v]} {
        error "dtcmm: $header gives no .param vdd"
    }
    return $v
}

# The full run of seed in dir (header.spice and cells.spice from the bench's run at ss):
# its composition (dir/comp), then the transistor run of every code 0..128 in two pieces at
# once (events from k0 = 0 and k0 = SPLIT), or one piece {first count}; checks that the run
# drew the same delvtrand as the composition's dump; writes dir/full_<k0>/dtc_full.txt.
proc dtcmm::full {dir seed {first ""} {count ""}} {
    set dir [file normalize $dir]
    foreach f {header.spice cells.spice} {
        if {![file readable [file join $dir $f]]} { error "dtcmm: $dir/$f is missing (copy it from the bench's run at ss)" }
    }
    set header [file join $dir header.spice]
    set netlist [file join $dir cells.spice]
    set fh [open $netlist]; set cells [read $fh]; close $fh
    spiceinit $dir
    set comp [file join $dir comp]
    file mkdir $comp
    set vdd [header_vdd $header]
    if {![file exists [file join $comp dtc_mm_seed$seed.txt]]} {
        set r [seed_run $comp $header $netlist $cells $seed $vdd]
        puts [format "composed: seed %d, pp %.4f ps" $seed [dict get $r pp]]
    }
    set dump {}
    set fh [open [file join $comp delvtrand_seed$seed.txt]]
    foreach l [split [string trim [read $fh]] \n] { lappend dump {*}$l }
    close $fh
    if {$first eq ""} {
        set pieces [list 0 65 65 64]
    } else {
        set pieces [list $first $count]
    }
    # the draws of the full deck itself, before hours of transient: the same as the dump's
    set t [full_deck $header $netlist $cells $seed [lindex $pieces 0] [lindex $pieces 1]]
    set t [string range $t 0 [expr {[string first "\n.control" $t] - 1}]]
    set prints [lmap {k v} $dump {lassign [split $k .] inst d; list "print @n.$inst.$d\[delvtrand\]"}]
    set log [run $dir check [join [list $t .control {*}[join $prints \n] "quit 0" .endc .end] \n] 300]
    check_draws [read_dump $log $cells] $dump
    set hs {}
    foreach {k0 n} $pieces {
        set sub [file join $dir full_$k0]
        file mkdir $sub
        file delete [file join $sub dtc_full.txt]
        lappend hs [start $sub full [full_deck $header $netlist $cells $seed $k0 $n]]
    }
    foreach h $hs {k0 n} $pieces {
        lassign [finish $h] log cpu
        check_draws [read_dump $log $cells] $dump
        puts "full run of seed $seed from k0 = $k0, $n events, in [lindex $h 0]: CPU $cpu s, every delvtrand as the composition's"
        set fh [open [file join $dir pieces.txt] a]
        puts $fh "seed $seed k0 $k0 events $n cpu_s $cpu date [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]"
        close $fh
    }
}

# The full run's points (every dir/full_*/dtc_full.txt) against the composition of its seed
# (dir/comp): {seed pieces full comp}, lists of code delay.
proc dtcmm::full_points {dir} {
    set pf [file join $dir pieces.txt]
    if {![file readable $pf]} { error "dtcmm: $pf is missing: no full run has ended in $dir" }
    set fh [open $pf]; set pieces [split [string trim [read $fh]] \n]; close $fh
    set seed ""
    set full [dict create]
    foreach p $pieces {
        if {![regexp {^seed (\d+) k0 (\d+) events (\d+) cpu_s (\S*) date (\S+)$} $p -> sd k0 n cpu date]} {
            error "dtcmm: $pf: '$p' is garbled"
        }
        if {$seed ne "" && $sd != $seed} { error "dtcmm: $pf mixes seeds $seed and $sd" }
        set seed $sd
        lassign [inl::read [file join $dir full_$k0 dtc_full.txt]] codes delays
        if {[llength $codes] != $n} { error "dtcmm: full_$k0 holds [llength $codes] codes, not $n" }
        foreach c $codes d $delays {
            if {[dict exists $full $c]} { error "dtcmm: code $c run twice" }
            dict set full $c $d
        }
    }
    lassign [inl::read [file join $dir comp dtc_mm_seed$seed.txt]] cc cd
    set comp [dict create]
    foreach c $cc d $cd { dict set comp $c $d }
    list $seed $pieces $full $comp
}

# Write the record (markdown) of the full run in dir against its composition.
proc dtcmm::doc {dir out} {
    variable CODE_LAST
    lassign [full_points $dir] seed pieces full comp
    set codes [lsort -integer [dict keys $full]]
    set fd {}; set cdl {}
    foreach c $codes {
        if {![dict exists $comp $c]} { error "dtcmm: code $c has no composed delay" }
        lappend fd [dict get $full $c]
        lappend cdl [dict get $comp $c]
    }
    lassign [inl::fit $codes $fd] gf of rf
    lassign [inl::fit $codes $cdl] gc oc rc
    set diff [lmap a $rf b $rc {expr {$a - $b}}]
    set worst 0; set wc ""
    foreach c $codes x $diff { if {abs($x) > abs($worst)} { set worst $x; set wc $c } }
    set allc {}; set alld {}
    dict for {c d} $comp { lappend allc $c; lappend alld $d }
    lassign [inl::fit $allc $alld] ga oa ra
    set missing [expr {$CODE_LAST + 1 - [llength $codes]}]
    set fh [open $out w]
    puts $fh "# DTC mismatch: the worst seed's every code on transistors against its composition"
    puts $fh ""
    puts $fh "Generated by make dtc-mismatch-full (scripts/dtc_mismatch.tcl full, then doc); do not edit."
    puts $fh "The dtc_mismatch bench composes each seed's INL by the ICS law from short runs of the core"
    puts $fh "(scripts/dtc_mismatch.tcl). Here seed $seed at ss runs through the DTC bench's own circuit"
    puts $fh "(bench/dtc.sp with full = 1, pg, iref and dtc on transistors, mm = 1, the same delvtrand on every"
    puts $fh "device of dtc and iref as the composition's, checked value by value), 4 GHz at ratio 24 (the"
    puts $fh "bench's 16 leaves a slow seed's edge outside its cycle), codes in the order 97*k mod 129, each"
    puts $fh "delay from div_r's clock edge as on the DTC bench. INL: least-squares gain and offset over the"
    puts $fh "codes run, peak-to-peak residual (scripts/inl.tcl). The difference is what the law leaves out"
    puts $fh "(scripts/dtc_mismatch.tcl's header): the pg's skews, switch charge and the dynamics of the start."
    puts $fh ""
    puts $fh "| pieces (seed, first event k0, events, ngspice CPU s or wall s, date) |"
    puts $fh "|---|"
    foreach p $pieces { puts $fh "| $p |" }
    puts $fh ""
    puts $fh "| figure | value |"
    puts $fh "|---|---|"
    puts $fh "| codes run (of 0..$CODE_LAST) | [llength $codes][expr {$missing ? " ($missing not run)" : ""}] |"
    puts $fh [format "| transistor run: pp INL over the codes run | %.3f ps |" [inl::pp $rf]]
    puts $fh [format "| composition: pp INL over the same codes | %.3f ps |" [inl::pp $rc]]
    puts $fh [format "| composition: pp INL over every code 0..%d (the bench's figure for this seed) | %.3f ps |" $CODE_LAST [inl::pp $ra]]
    puts $fh [format "| residual of the run less that of the composition: peak-to-peak | %.3f ps |" [inl::pp $diff]]
    puts $fh [format "| the same: largest in size | %+.3f ps at code %s |" $worst $wc]
    puts $fh [format "| least-squares step: run / composition | %.5f / %.5f ps a code |" [expr {-$gf}] [expr {-$gc}]]
    puts $fh [format "| offset (run's delay from div_r's clock edge less 12 periods, composition's from in_dtc to Vth) at code 0 | %.2f / %.2f ps |" $of $oc]
    puts $fh ""
    puts $fh "Residuals (ps) by code, run / composition, every code run:"
    puts $fh ""
    puts $fh "| code | run | composed | difference |"
    puts $fh "|---|---|---|---|"
    foreach c $codes a $rf b $rc x $diff { puts $fh [format "| %d | %+.3f | %+.3f | %+.3f |" $c $a $b $x] }
    close $fh
    puts "dtcmm: wrote $out (seed $seed, [llength $codes] codes)"
}

proc dtcmm::main {} {
    variable SEEDS
    set corner [need SIGNOFF_CORNER]
    set netlist [need SIGNOFF_NETLIST]
    set fh [open $netlist]; set cells [read $fh]; close $fh
    if {$corner ne "ss"} {
        # only that the cells are there: the row is judged at ss alone
        foreach sub {dtc iref} { subckt_text $cells $sub }
        puts "dtc_mismatch: row dtc_inl is judged at ss only; nothing simulated at $corner"
        puts "skipped_corner = 1"
        return
    }
    set header [need SIGNOFF_HEADER]
    set dir [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    file copy -force $header [file join $dir header.spice]
    file copy -force $netlist [file join $dir cells.spice]
    spiceinit $dir
    set t0 [clock milliseconds]
    set pairs {}
    set lines {}
    foreach seed [concat 0 $SEEDS] {
        set r [seed_run $dir $header $netlist $cells $seed $vdd]
        if {$seed == 0} {
            lappend lines [format "inl_pp_ps_mm0 = %.4f" [dict get $r pp]]
            lappend lines [format "inl_pp_ps_mm0_175 = %.4f" [dict get $r pp175]]
            continue
        }
        lappend pairs $seed [dict get $r pp]
        lappend lines [format "inl_pp_ps_seed%d = %.4f" $seed [dict get $r pp]]
        lappend lines [format "cg1_ratio_seed%d = %.5f" $seed [dict get $r ratio]]
        lappend lines [format "unit_spread_pct_seed%d = %.3f" $seed [dict get $r spread]]
        lappend lines [format "tdtc0_ps_seed%d = %.2f" $seed [dict get $r tdtc0]]
    }
    if {[llength $pairs] != 2 * [llength $SEEDS]} { error "dtc_mismatch: a seed has no figure" }
    lassign [worst $pairs] ws wpp
    # print only when every seed is done: a half-done set gives no figure
    foreach l $lines { puts $l }
    puts "seeds = [llength $SEEDS]"
    puts "composed = 1"
    puts "worst_seed = $ws"
    puts [format "inl_pp_ps = %.4f" $wpp]
    puts [format "bench_wall_s = %.1f" [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cmd [lindex $argv 0]
    if {$cmd eq ""} {
        if {[catch {dtcmm::main} msg]} { puts stderr $msg; exit 1 }
    } elseif {$cmd in {full doc}} {
        if {[catch {dtcmm::$cmd {*}[lrange $argv 1 end]} msg]} { puts stderr $msg; exit 1 }
    } else {
        puts stderr "usage: tclsh scripts/dtc_mismatch.tcl ?full DIR SEED ?FIRST COUNT?? ?doc DIR OUT.md?"
        exit 1
    }
}
