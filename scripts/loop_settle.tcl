# RUFEL settling run (bench/loop_settle.sp): the closed loop from preset codes with a phase
# error, its oscillator, divider and precharge generator behavioural and fitted at this corner,
# its DTC, current reference and phase detector on transistors, the logic co-simulated. With
# ten reference cycles on transistors alone, started in lock, it is the specification's
# two-run form of the closed loop on transistors ("The check").
#
#   tclsh scripts/loop_settle.tcl -f0 HZ -kdco HZ -band B -fine F ?option value ...?
#
# Fitted at this corner on the DCO bench (required):
#   -f0     the transistor DCO's frequency at the preset band and fine code (Hz)
#   -kdco   its fine step there (Hz per fine LSB; a higher code lowers the frequency)
#   -band   the preset band code; -fine the preset fine code (the integrator: may be fractional)
# Options (defaults): -fcw 20.3125  -init_ps 40 (reference before the DTC edge)  -cycles 80
#   -g 1.0  -acq_beta 1.5 -acq_alpha 0.09375 (fine codes a reference cycle: the gains that lock
#   the behavioural loop; ACQUIRE for the whole run)  -settle_ps 10  -tmax 3.987e-12 (largest
#   time step: see below)  -r_band 1.03 (DCO band ratio: used only if the band moved)
#   -tdref 21e-9 (first guess of the reference's delay, 19 to 23 ns)  -name settle
#   -dir $SIGNOFF_DIR (else /tmp/rufel_loop_settle)  -header $SIGNOFF_HEADER
#   -netlist $SIGNOFF_NETLIST  -fref 250e6  -chgtol 1e-14 (the charge tolerance, C: ngspice's
#   default; 1e-18 cures the stops at ff: scripts/loop.tcl TR_CHGTOL)
# The procedure settle::main takes the same list (source this file, then
# `settle::main {-f0 ... -fine ...}`): it prints the figures and returns 0, or 1 for a run that
# never settled, and raises an error for a run that failed.
# Under signoff (command bench) it reads SIGNOFF_HEADER (models, temperature, corner
# parameters), SIGNOFF_NETLIST (the cells: the deck includes it and takes dtc, iref and bbpd
# from it), SIGNOFF_DIR (the run folder), SIGNOFF_CORNER and SIGNOFF_VDD. ngspice runs from the
# repository's root (the decks' paths to the behavioural blocks are from there), one thread,
# with signoff's SPICE_USERINIT_DIR where it is set (else a .spiceinit in the run folder that
# loads the kit's BSIM-CMG OSDI). Needs `make -C model` (the blocks and the Verilog-A DCO).
#
# Steps:
# 1. Preset voltages: iref's operating point at this corner, and vbp's start corrected for
#    the kick it takes when the run starts (settle::preset_ic): the run's .ic lines.
#    Then the precharge generator's delays at this corner (settle::pg_delays, bench/loop_pg.sp:
#    the transistor pg, DTC and bias clocked at the channel's period), printed as settle_pg_*;
#    the same run prints the DTC's delay at its three codes (dtc_point), which the loop bench's
#    model comparison reads from its log (scripts/loop.tcl, step 4; settle::dtc_points_from).
# 2. The logic's image (rtl/Makefile's vvp recipe, LOAD = 0; both dividers have latency 0,
#    as the logic's RATIO_LAT) with FCW, band, preset fine code, g and the
#    ACQUIRE gains as reset values.
# 3. Set-up runs to just past the start edge (reference edge 2, whose decision the first PI
#    update takes). Each gives the DCO's mean period over edges 25..85 (before the loop moves
#    the fine code, which is then the preset's integer part) and the start edge's time error.
#    The DCO's f_b0 is scaled until that period is the fitted law's within 20 ppm (the
#    model's DCO, a phase state, runs at its law at any step, so the first run starts from
#    the law's f_b0), and the reference is moved until the start edge's
#    error is init_ps within 2 ps (the DTC edges before the loop starts do not depend on the
#    reference). At most five runs; once a run's DCO is within 20 ppm, its correction is taken
#    without a run more, and the run of step 4 is held to both tolerances on its own start.
# 4. The run: cycles reference cycles from the start edge, ACQUIRE all through.
# Figures (name = value):
#   init_err_ps          time error of the start edge: t(dtc_out) - t(ref_clk) at vdd/2 at the
#                        detector's pins, positive when the reference comes first
#   settle_lock_err_ps   peak |error| over the last 32 of the cycles
#   settle_mean_err_ps   mean error over those 32 (the lock point, the detector's skew in it)
#   settle_ns            from the start edge to the first edge after which |error| <= settle_ps
#   settle_cpu_s         CPU of the run (ngspice with its co-simulated blocks: user + system)
#   settle_points        its time points
#   settle_setup_cpu_s   CPU of the set-up and operating-point runs
#   settle_dco_err_ppm   the DCO's period in the run against the fitted law (edges 25..85)
#   settle_cosim_rewinds times a co-simulated block was rewound (0 expected: settle::rewinds)
# The largest time step, 3.987 ps, is not a round number on purpose: between events the steps
# run at that size, and a step grid commensurate with the sources' edges (ps multiples) can
# land a time point a few 1e-22 s before a breakpoint, past ngspice's tolerance for "at the
# breakpoint"; the step that follows is that small, and with the 2 pF of vbp's decoupling in the
# matrix the solver then fails (`Timestep too small`). Seen here with 1 and 2 ps steps.
# At 3.987 ps the transistor DTC's own delay (in_dtc to its crossing) is within 0.5 ps of its
# value at 1 ps steps, and pg_beh places in_dtc 1.2 ps later on average, within +-0.9 ps (its
# input bridge sees the DCO's edges only at time points): typical, nine codes 0 to 175.
# Exit 1 on a simulation error (the log is read: ngspice can stop with exit code 0), a FATAL
# from d_cosim, a missing file, missing edges, a start edge before the modulator runs, or a
# run that never settles within settle_ps.

namespace eval settle {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $settle::root scripts edges.tcl]
# q20, fcw_hex, build_logic, measure, mash_edge, init_index, figures of the behavioural loop
source [file join $settle::root scripts loop_beh.tcl]
# char::dtc_code_lines, the DTC deck's code bits
source [file join $settle::root scripts model_char.tcl]

# ---- the DCO's law (model/dco_va.va with kexp = 0): f = f_b0*r_band^band - kdco*(fine - 128)

# f_b0 that gives frequency f0 at band b and fine code fine
proc settle::fb0 {f0 kdco b fine r_band} {
    expr {($f0 + $kdco * ($fine - 128.0)) / pow($r_band, $b)}
}

# The deck of one run: header, netlist, parameters, blocks and the logic's card after the title
# line; the @...@ fields filled. Fails on a template that lacks one of them. pgd: the pg's
# delays at this corner (settle::pg_delays), or none for the typical card; chgtol: the
# charge tolerance (@CHGTOL@, where the template has it; ngspice's default 1e-14 C).
proc settle::deck {template header netlist params card ic tmax tstop dat {pgd {}} {chgtol 1e-14}} {
    variable root
    set lines [split $template \n]
    set out [list [lindex $lines 0]]
    lappend out ".include \"$header\"" ".include \"$netlist\""
    set p ".param"
    foreach {k v} $params { append p " $k=$v" }
    lappend out $p
    lappend out ".include \"[file join $root model beh.sp]\""
    if {[dict size $pgd] == 0} {
        lappend out ".include \"[file join $root model beh_cores.sp]\""
    } else {
        # the cards of model/beh_cores.sp, pg_core's delays this corner's (settle::pg_delays)
        lappend out "* model/beh_cores.sp, pg_core with this corner's delays" [cores_text $pgd]
    }
    lappend out {*}$card
    set body [join [lrange $lines 1 end] \n]
    foreach key {@IC@ @OSDI@ @TMAX@ @TSTOP@ @DAT@} {
        if {[string first $key $body] < 0} { error "settle: the deck has no $key to fill" }
    }
    set body [string map [list @IC@ [join $ic \n] \
                  @OSDI@ [file join $root model build dco_va.osdi] \
                  @TMAX@ $tmax @TSTOP@ $tstop @DAT@ $dat @CHGTOL@ $chgtol] $body]
    join [concat $out [list $body]] \n
}

# ---- the precharge generator's delays at this corner (review R11) ----
# The settling run's behavioural pg (model/pg_beh.v) places each output edge a delay after its
# input edge; model/beh_cores.sp's card holds those measured at typical. settle::pg_delays runs
# bench/loop_pg.sp (the transistor pg and DTC at this corner, clocked at the channel's period)
# and settle::pg_delays_from reads its data file; the run's card then takes them (settle::deck).
namespace eval settle {
    # the events' codes: s = 0, 10, 5 (pch_e and pch from taps 1 to 12) and df = 0, 15, 8 (the
    # thermometer held, all rising, th8..th14 falling); ratio 20, the channel's (at ratio 16
    # the DTC's crossing at code 0 came after the next div_r at ss: 804 ps + 12 periods against
    # 16 periods). The first is held from the start: the deck found no operating point at ff,
    # -40 C starting on code 88 (gmin and source stepping failed), and does from code 0, as the
    # model bench's DTC deck. Three events: the deck costs about 30 s of CPU a ns at ff.
    variable PG_CODES {0 175 88}
    variable PG_NRAT 20
    variable PG_N0 2
    variable PG_KEYS {d_pche d_pch d_in d_th d_rst d_rel d_off d_clr d_clrf}
}

# The code's bits as PWL lines: char::dtc_code_lines (scripts/model_char.tcl).

# The first time in the sorted list `ts` after t ("" if none).
proc settle::first_after {ts t} {
    foreach x $ts { if {$x > $t} { return $x } }
    return ""
}

# The delays (ps, a dict over PG_KEYS) from the pg deck's data file: columns ck div_r pch_e
# pch in_dtc rst clr xing th0..th14 (wrdata). Event e (div_r's rising edge e, e >= 2) runs on
# the code c(e-1) (pg takes the code sampled on the edge before); E0 is the last rising edge
# of ck before it, Ej the j-th after E0, s = min(c/16, 10):
#   d_pche  pch_e's rise - E(11-s)     d_pch  pch's rise - E(12-s)     d_in  in_dtc's rise - E12
#   d_rst   rst's rise - xing's rise (the DTC's crossing, after in_dtc)
#   d_off   pch_e's, pch's and in_dtc's fall - rst's rise (their mean)
#   d_rel   rst's fall - the first falling edge of ck after div_r's rise
#   d_clr   clr's rise - E4            d_clrf clr's fall - E5
#   d_th    every crossing of th0..th14 within 5 periods of div_r's rise - div_r's rise
# Each is the mean over the events (d_th over every crossing); each event's must lie in 5..200
# ps (a tap counted one period off fails); an event whose edge is missing fails, as does a
# file with fewer events than codes.
proc settle::pg_delays_from {path vdd codes tdco} {
    set d [edges::read_wrdata $path 23]
    set t [dict get $d time]
    set vh [expr {$vdd / 2.0}]
    foreach {k c} {ck 1 div 2 pche 3 pch 4 in 5 rst 6 clr 7 xing 8} {
        set R($k) [edges::crossings $t [dict get $d col$c] $vh rise]
        set F($k) [edges::crossings $t [dict get $d col$c] $vh fall]
    }
    set th {}
    for {set i 0} {$i < 15} {incr i} {
        set col [dict get $d col[expr {9 + $i}]]
        lappend th {*}[edges::crossings $t $col $vh rise] {*}[edges::crossings $t $col $vh fall]
    }
    set th [lsort -real $th]
    # div_r's pulses are three periods wide; a narrower one is no event (at ss div_r rose for
    # 9 ps at 62 ps, as the supplies came up, which numbered every event one too early)
    set keep {}
    foreach r $R(div) {
        set f [first_after $F(div) $r]
        if {$f eq "" || $f - $r > $tdco} { lappend keep $r }
    }
    set R(div) $keep
    if {[llength $R(div)] < [llength $codes] + 1} {
        error "settle: the pg deck gave [llength $R(div)] div_r edges for [llength $codes] codes ($path)"
    }
    foreach k {d_pche d_pch d_in d_rst d_off d_rel d_clr d_clrf d_th} { set acc($k) {} }
    for {set e 2} {$e <= [llength $codes] + 1} {incr e} {
        set td [lindex $R(div) $e-1]
        set ks [lmap x $R(ck) { expr {$x < $td ? $x : [continue]} }]
        if {[llength $ks] == 0} { error "settle: no clock edge before div_r's edge $e ($path)" }
        set i0 [expr {[llength $ks] - 1}]
        if {$i0 + 12 >= [llength $R(ck)]} { error "settle: the pg deck ends before tap 12 of event $e ($path)" }
        set E {}
        for {set j 0} {$j <= 12} {incr j} { lappend E [lindex $R(ck) $i0+$j] }
        set s [expr {min([lindex $codes $e-2] >> 4, 10)}]
        set tend [expr {$td + 18 * $tdco}]
        foreach {k node tap} [list d_pche pche [expr {11 - $s}] d_pch pch [expr {12 - $s}] d_in in 12] {
            set x [first_after $R($node) $td]
            if {$x eq "" || $x > $tend} { error "settle: event $e: no rise of $node ($path)" }
            lappend acc($k) [expr {$x - [lindex $E $tap]}]
        }
        set tin [first_after $R(in) $td]
        set tx [first_after $R(xing) $tin]
        set tr [expr {$tx eq "" ? "" : [first_after $R(rst) $tx]}]
        if {$tr eq "" || $tr > $td + 19 * $tdco} { error "settle: event $e: no crossing and reset ($path)" }
        lappend acc(d_rst) [expr {$tr - $tx}]
        set offs {}
        foreach node {pche pch in} {
            set x [first_after $F($node) $tr]
            if {$x eq "" || $x > $tr + 5 * $tdco} { error "settle: event $e: $node did not fall after the reset ($path)" }
            lappend offs [expr {$x - $tr}]
        }
        lappend acc(d_off) [expr {([lindex $offs 0] + [lindex $offs 1] + [lindex $offs 2]) / 3.0}]
        set fk [first_after $F(ck) $td]
        set rf [first_after $F(rst) $td]
        if {$fk eq "" || $rf eq "" || $rf > $td + 3 * $tdco} { error "settle: event $e: the reset did not end after div_r ($path)" }
        lappend acc(d_rel) [expr {$rf - $fk}]
        set cr [first_after $R(clr) $td]
        set cf [expr {$cr eq "" ? "" : [first_after $F(clr) $cr]}]
        if {$cf eq "" || $cf > $td + 8 * $tdco} { error "settle: event $e: no clr pulse ($path)" }
        lappend acc(d_clr) [expr {$cr - [lindex $E 4]}]
        lappend acc(d_clrf) [expr {$cf - [lindex $E 5]}]
        foreach x $th {
            if {$x > $td && $x < $td + 5 * $tdco} { lappend acc(d_th) [expr {$x - $td}] }
        }
    }
    set out [dict create]
    foreach k {d_pche d_pch d_in d_th d_rst d_rel d_off d_clr d_clrf} {
        if {[llength $acc($k)] == 0} { error "settle: no $k in the pg deck ($path)" }
        foreach x $acc($k) {
            if {$x < 5e-12 || $x > 200e-12} { error [format "settle: a %s of %.1f ps in the pg deck ($path)" $k [expr {$x * 1e12}]] }
        }
        set m [expr {[tcl::mathop::+ {*}$acc($k)] / [llength $acc($k)] * 1e12}]
        dict set out $k $m
    }
    return $out
}

# The DTC law's points that the pg deck prints (bench/loop_pg.sp: "dtc_point = CODE DELAY_PS"
# an event, dtc_tdco_ps, the clock's period in s, and dtc_div_ps), from its log text: a dict
# points {{code delay_ps} ...} tck (s) div_ps. Fails unless there is one point for each of
# codes, in their order, and one clock period within 0.1 % of tdco and one div_ps: the loop
# bench's model comparison fits its DTC law to them (char::fit_dtc).
proc settle::dtc_points_from {log codes tdco} {
    set pts {}
    foreach {-> rest} [regexp -all -inline -line {^dtc_point\s*=\s*(.*)$} $log] {
        set v [regexp -all -inline {\S+} $rest]
        if {[llength $v] != 2 || ![is_number [lindex $v 0]] || ![is_number [lindex $v 1]]} {
            error "settle: a garbled line 'dtc_point = $rest'"
        }
        lappend pts [list [expr {int(round([lindex $v 0]))}] [expr {double([lindex $v 1])}]]
    }
    if {[llength $pts] != [llength $codes] || [lmap p $pts {lindex $p 0}] ne $codes} {
        error "settle: the pg deck printed DTC points for codes {[lmap p $pts {lindex $p 0}]}, not {$codes}"
    }
    set tck [printed $log dtc_tdco_ps]
    if {abs($tck / $tdco - 1) > 1e-3} {
        error [format "settle: the pg deck's clock ran at %.3f ps, not %.3f ps" [expr {$tck * 1e12}] [expr {$tdco * 1e12}]]
    }
    dict create points $pts tck $tck div_ps [printed $log dtc_div_ps]
}

# Run the pg deck at this corner in folder run (clock period tdco, largest step tmax); returns
# {delays cpu_s dtc}, dtc the DTC law's points (settle::dtc_points_from).
proc settle::pg_delays {run header netlist vdd tdco tmax} {
    variable root
    variable PG_CODES
    variable PG_NRAT
    variable PG_N0
    set fh [open [file join $root bench loop_pg.sp]]; set t [read $fh]; close $fh
    set dat [file join $run pg_delays.dat]
    file delete -force $dat
    set nev [expr {[llength $PG_CODES] + 1}]
    set tstop [expr {($PG_N0 + 1 + $PG_NRAT * ($nev - 1) + 14) * $tdco + 1.2e-9}]
    set map [list @TDCO@ [format %.6e $tdco] @NRAT@ $PG_NRAT \
                 @CODES@ [char::dtc_code_lines $PG_CODES $tdco $vdd $PG_N0 $PG_NRAT] \
                 @CODELIST@ $PG_CODES @TMAX@ $tmax @TSTOP@ [format %.6e $tstop] @DAT@ $dat]
    foreach {k v} $map {
        if {[string first $k $t] < 0} { error "settle: bench/loop_pg.sp has no $k" }
    }
    set t [string map $map $t]
    set lines [split $t \n]
    set t [join [concat [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\"" \
                             ".include \"[file join $root analog pg.sp]\""] [lrange $lines 1 end]] \n]
    lassign [run_ngspice $run pg_delays $t 1800 1 1] cpu rows log
    if {![regexp -line {^pg_delays_done} $log]} { error "settle: the pg deck did not finish" }
    list [pg_delays_from $dat $vdd $PG_CODES $tdco] $cpu [dtc_points_from $log $PG_CODES $tdco]
}

# The corner's supply from its header's `.param vdd=` line; fails without one.
proc settle::header_vdd {header} {
    set fh [open $header]; set t [read $fh]; close $fh
    if {![regexp -line -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $t -> v] || ![is_number $v]} {
        error "settle: no .param vdd= in $header"
    }
    return $v
}

# model/beh_cores.sp with the pg_core card's delays replaced by those in dict pgd (ps); each
# must be on the card once.
proc settle::cores_text {pgd} {
    variable root
    variable PG_KEYS
    set fh [open [file join $root model beh_cores.sp]]; set t [read $fh]; close $fh
    foreach k $PG_KEYS {
        if {![dict exists $pgd $k]} { error "settle: no $k for the pg card" }
        set n [regsub -all "\"\\+$k=\[^\"\]*\"" $t [format {"+%s=%.2f"} $k [dict get $pgd $k]] t]
        if {$n != 1} { error "settle: model/beh_cores.sp has $n of +$k= on its cards, not 1" }
    }
    return $t
}

# The first line of an ngspice log that makes its run a failure ("" if none). op_steps: an
# operating point that gmin stepping missed and source stepping then found is an operating point
# (the pg deck at ss), so those two warnings do not count when source stepping completed.
proc settle::log_fault {text {op_steps 0}} {
    if {$op_steps && [regexp -line {^Note: Source stepping completed} $text]} {
        regsub -all -line {^Warning: (Dynamic|True) gmin stepping failed$} $text {} text
    }
    foreach re {{(?i)\mfatal\M} {(?mi)^\s*error\M} {Simulation interrupted} {d_cosim failed}
                {Cannot open} {no such vector} {Timestep too small} {doAnalyses: }
                {simulation\(s\) aborted} {op failed} {stepping failed}} {
        if {[regexp $re $text hit]} { return $hit }
    }
    return ""
}

# Run one deck in folder run; returns {cpu_s rows log} (rows 0 for a deck with no transient).
# Fails on a failed or garbled run.
proc settle::run_ngspice {run tag text {limit 3600} {tran 1} {op_steps 0}} {
    variable root
    set sp [file join $run $tag.sp]
    set log [file join $run $tag.log]
    set fh [open $sp w]; puts $fh $text; close $fh
    set init ""
    if {![info exists ::env(SPICE_USERINIT_DIR)]} { set init "SPICE_USERINIT_DIR='$run' " }
    set cmd "cd '$root' && ${init}timeout $limit ngspice -b '$sp' > '$log' 2>&1; s=\$?; times; exit \$s"
    if {[catch {exec sh -c $cmd} out]} { error "settle: ngspice failed ($tag), see $log: $out" }
    set fh [open $log]; set text [read $fh]; close $fh
    set hit [log_fault $text $op_steps]
    if {$hit ne ""} { error "settle: '$hit' in $log" }
    set rows 0
    if {$tran && ![regexp {No\. of Data Rows : (\d+)} $text -> rows]} { error "settle: no data rows in $log" }
    # `times`: its last line holds the user and system time of the children (ngspice)
    set lines [split [string trim $out] \n]
    if {![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines end] -> um us sm ss]} {
        error "settle: can't read the CPU time from '$out'"
    }
    list [expr {60 * $um + $us + 60 * $sm + $ss}] $rows $text
}

# A plain finite number (Tcl's `string is double` takes nan and inf).
proc settle::is_number {v} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v
}

# A value that a run printed as "name = value" at the start of a line; fails if it did not.
proc settle::printed {log name} {
    set re "^[string map {. \\.} $name]\\s*=\\s*(\\S+)"
    if {![regexp -line $re $log -> v]
        || ![is_number $v]} {
        error "settle: the run printed no $name (or no number for it)"
    }
    return $v
}

# The preset voltages: .ic lines for the supply, the current reference's nodes (instance
# xiref) and vbp. iref alone has an operating point at every corner; the whole deck has none
# at ff (-40 C), and a start from 0 V would leave vbp settling for some 100 ns (2 pF on about
# 90 uS). With iref's nodes at their operating point and the rest at 0 V, the DTC's devices
# charging at t = 0 kick vbp through the gate capacitance of its current sources (about 7 mV
# at typical, some 3 % of their current), so a short run of iref and the DTC at rest measures
# that kick and vbp starts that much lower; a second short run checks that vbp is at its
# operating point within 0.5 mV 0.3 ns into the run. Returns {ic_lines cpu_s}.
proc settle::preset_ic {run header netlist tmax} {
    set head ".include \"$header\"\n.include \"$netlist\"\n.param mm=0\n"
    append head "vdd vdd 0 {vdd}\nvben ben 0 {vdd}\nxiref vdd 0 ben vbp iref\n"
    lassign [run_ngspice $run iref_op "iref operating point\n$head.control\nop\nprint all\n.endc\n.end" \
                 300 0] cpu - log
    set vbp [printed $log vbp]
    set vdd [printed $log vdd]
    set ic {}
    foreach {-> n v} [regexp -all -inline -line {^(xiref\.[^#\s]+) = (\S+)$} $log] {
        if {![is_number $v]} { error "settle: the iref operating point gave $n = $v" }
        lappend ic ".ic v($n)=$v"
    }
    if {[llength $ic] < 3} { error "settle: the iref operating point printed [llength $ic] nodes of xiref" }
    lappend ic ".ic v(vdd)=$vdd v(ben)=$vdd"
    set rest "vrst rst 0 {vdd}\nvz z 0 0\n"
    append rest "xdtc vdd 0 vbp z z z z z z z z z z z z z z z z z z dtc_out rst z xing dtc\n"
    set ctl ".option xtrtol=7\n.control\ntran $tmax 0.32n 0 $tmax uic\n"
    append ctl "meas tran vbp_end find v(vbp) at=0.3n\n.endc\n.end"
    set v0 $vbp
    foreach tag {vbp_kick vbp_check} {
        set text "vbp at the start\n$head$rest[join $ic \n]\n.ic v(vbp)=$v0\n$ctl"
        lassign [run_ngspice $run $tag $text 300] c - log
        set cpu [expr {$cpu + $c}]
        set kick [expr {[printed $log vbp_end] - $vbp}]
        if {$tag eq "vbp_kick"} { set v0 [expr {$vbp - $kick}] }
    }
    if {abs($kick) > 0.5e-3} {
        error [format "settle: vbp is %.2f mV off its operating point after the kick's correction" \
                   [expr {$kick * 1e3}]]
    }
    lappend ic ".ic v(vbp)=$v0"
    list $ic $cpu
}

# The DCO's mean period (s) that a run printed; fails if it did not.
proc settle::dco_period {log} {
    set p [printed $log dco_period_ps]
    if {$p <= 0} { error "settle: the run gave a DCO period of $p ps" }
    expr {$p * 1e-12}
}

# How often d_cosim rewound a co-simulated block in a run (a block advanced over a step that
# was then cut short: its later inputs arrive up to a step late). The cards are set so that it
# does not happen (model/beh_cores.sp); the run prints the count.
proc settle::rewinds {log} {
    expr {[regexp -all {XSPICE time is behind vtime} $log]
          + [regexp -all {output scheduled with impossible delay} $log]}
}

# The netlist must hold the transistor cells this run takes from it.
proc settle::check_netlist {netlist} {
    if {![file readable $netlist]} { error "settle: can't read the netlist $netlist" }
    set fh [open $netlist]; set t [read $fh]; close $fh
    # the cells may be written out or included
    set all $t
    foreach {-> f} [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)"?} $t] {
        if {![file readable $f]} { error "settle: the netlist includes $f, which can't be read" }
        set fh [open $f]; append all \n [read $fh]; close $fh
    }
    foreach c {dtc iref bbpd} {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$c\\s" $all]} {
            error "settle: the netlist $netlist has no cell $c"
        }
    }
}

proc settle::main {argv} {
    variable root
    array set opt {
        -f0 "" -kdco "" -band "" -fine "" -fcw 20.3125 -init_ps 40 -cycles 80 -g 1.0
        -acq_beta 1.5 -acq_alpha 0.09375 -settle_ps 10 -tmax 3.987e-12 -r_band 1.03
        -tdref 21e-9 -name settle -dir /tmp/rufel_loop_settle -header "" -netlist "" -fref 250e6
        -chgtol 1e-14
    }
    if {[info exists ::env(SIGNOFF_DIR)]} { set opt(-dir) $::env(SIGNOFF_DIR) }
    if {[info exists ::env(SIGNOFF_HEADER)]} { set opt(-header) $::env(SIGNOFF_HEADER) }
    if {[info exists ::env(SIGNOFF_NETLIST)]} { set opt(-netlist) $::env(SIGNOFF_NETLIST) }
    if {[llength $argv] % 2} { error "settle: options come in pairs" }
    foreach {k v} $argv {
        if {![info exists opt($k)]} { error "settle: unknown option $k" }
        set opt($k) $v
    }
    foreach k {-f0 -kdco -band -fine -header -netlist} {
        if {$opt($k) eq ""} { error "settle: $k is needed (see the script's header)" }
    }
    foreach k {-f0 -kdco -fine -fcw -init_ps -cycles -g -acq_beta -acq_alpha -settle_ps -tmax
               -r_band -tdref -fref -chgtol} {
        if {![string is double -strict $opt($k)]} { error "settle: $k '$opt($k)' is not a number" }
    }
    if {![string is integer -strict $opt(-band)] || $opt(-band) < 0 || $opt(-band) > 63} {
        error "settle: -band '$opt(-band)' is not a band code 0..63"
    }
    if {$opt(-fine) < 0 || $opt(-fine) >= 256} { error "settle: -fine $opt(-fine) outside 0..255" }
    if {$opt(-f0) < 1e9 || $opt(-f0) > 1e10 || $opt(-kdco) <= 0 || $opt(-kdco) > 1e8} {
        error "settle: -f0 $opt(-f0) Hz or -kdco $opt(-kdco) Hz/LSB out of any reach of the DCO"
    }
    if {$opt(-cycles) < 40} { error "settle: -cycles $opt(-cycles): at least 40 (32 are judged)" }
    if {$opt(-tmax) < 0.1e-12 || $opt(-tmax) > 5e-12} { error "settle: -tmax outside 0.1..5 ps" }
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "local"}]
    set tref [expr {1.0 / $opt(-fref)}]

    # inputs that must exist: a check that can't run fails
    foreach f {bench/loop_settle.sp model/beh.sp model/beh_cores.sp model/build/dco_va.osdi
               model/build/div_beh.so model/build/pg_beh.so} {
        if {![file readable [file join $root $f]]} { error "settle: missing $f (make -C model)" }
    }
    if {![file readable $opt(-header)]} { error "settle: can't read the header $opt(-header)" }
    check_netlist $opt(-netlist)
    set fh [open [file join $root bench loop_settle.sp]]; set template [read $fh]; close $fh
    if {[string first @CHGTOL@ $template] < 0} { error "settle: bench/loop_settle.sp has no @CHGTOL@ to fill" }
    set run [file join $opt(-dir) $opt(-name)]
    file mkdir $run
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set osdi [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set osdi [file join $osdi asap7 models osdi bsimcmg.osdi]
        if {![file readable $osdi]} { error "settle: can't read the kit's OSDI $osdi" }
        set fh [open [file join $run .spiceinit] w]
        puts $fh "set num_threads=1\nosdi $osdi"
        close $fh
    }

    # ---- 1: the preset voltages ----
    lassign [preset_ic $run $opt(-header) $opt(-netlist) $opt(-tmax)] ic cpu_setup

    # ---- 1b: the precharge generator's delays at this corner (review R11), for pg_beh's card:
    # the transistor pg and DTC clocked at the channel's period, 1.487 ps steps (the model
    # bench's DTC deck takes 1.5 ps at ff; not a round number, as the deck's code sources
    # have breakpoints on whole ps)
    lassign [pg_delays $run $opt(-header) $opt(-netlist) [header_vdd $opt(-header)] \
                 [expr {1.0 / ($opt(-fcw) * $opt(-fref))}] 1.487e-12] pgd cpu_pg -
    foreach k [dict keys $pgd] { puts [format "settle_pg_%s_ps = %.2f" $k [dict get $pgd $k]] }
    puts [format "settle_pg_cpu_s = %.1f" $cpu_pg]
    set cpu_setup [expr {$cpu_setup + $cpu_pg}]

    # ---- 2: the logic ----
    # The behavioural divider (model/div_beh.v) counts the ratio sampled at the edge that
    # starts the interval, as the transistor divider does (latency 0, the logic's RATIO_LAT);
    # the transistor run builds the same logic. FINE_CFG as the transistor run's (scripts/loop.tcl,
    # compile_logic), so that the logic applies the same ACQUIRE gains: FINE_REF the model's
    # (model::FINE_REF) and KF_PRESET model::preset_kf of the transistor DCO's law (the period
    # linear in the code) through the preset point, -f0 at -fine with -kdco Hz a code there.
    # (This run's own DCO is linear in the code; the transistor run's law comes from two runs
    # 16 codes apart, its slope about 0.3 % from this one's: the same kf unless the count falls
    # within about 0.05 of a half.)
    if {[info commands ::model::preset_kf] eq ""} { uplevel #0 [list source [file join $root scripts model.tcl]] }
    set kt [expr {$opt(-kdco) / ($opt(-f0) * $opt(-f0))}]
    set kf [model::preset_kf [dict create per_b0 [expr {1.0 / $opt(-f0) + $kt * (128.0 - $opt(-fine))}] \
                                  per_b1 0.0 per_b2 0.0 kper0 $kt kper1 0.0 f_ref $opt(-f0)] $opt(-band)]
    puts "settle_logic_kf = $kf"
    set vvp [loopbeh::build_logic [file join $run rtl] [list \
        FCW [scan [loopbeh::fcw_hex $opt(-fcw)] %x] BAND $opt(-band) \
        PRESET_INT [scan [loopbeh::q20 $opt(-fine)] %x] \
        G [expr {round($opt(-g) * 16384.0)}] \
        ACQ_BETA [scan [loopbeh::q20 $opt(-acq_beta)] %x] \
        ACQ_ALPHA [scan [loopbeh::q20 $opt(-acq_alpha)] %x] \
        ACQ_CYCLES [expr {int($opt(-cycles)) + 100}] \
        FINE_CFG [expr {$model::FINE_REF | ($kf << 16)}]]]
    # irreversible=1 and a delay longer than the step: the logic is advanced last over each
    # step and never cuts one short (model/beh_cores.sp says why)
    set card [list ".model rufel_logic d_cosim simulation=\"ivlng\" delay=5p irreversible=1" \
                  "+ sim_args=\[\"$vvp\"\]"]

    # ---- 3: set-up: the DCO's frequency and the reference's phase ----
    # before the loop starts the fine code is the preset's integer part
    set f_pre [expr {$opt(-f0) - $opt(-kdco) * (floor($opt(-fine)) - $opt(-fine))}]
    # the law's f_b0: the DCO (a phase state) needs no pre-warp for the step
    set fb0 [fb0 $opt(-f0) $opt(-kdco) $opt(-band) $opt(-fine) $opt(-r_band)]
    set tdref $opt(-tdref)
    set lo 19e-9
    set hi [expr {$lo + $tref}]
    if {$tdref < $lo || $tdref >= $hi} { error "settle: -tdref outside 19..23 ns" }
    set done 0
    for {set i 1} {$i <= 5} {incr i} {
        set params [list tdref $tdref dco_fb0 $fb0 dco_rband $opt(-r_band) dco_kdco $opt(-kdco)]
        set dat [file join $run setup$i.dat]
        file delete -force $dat
        # past the logic's dco_en, which rises right after reference edge 3, and past the DTC
        # edge paired with that reference edge, up to half a period after it (at ff the first
        # set-up run's DTC edges came 1.6 ns after the reference's: an end at 2.3 periods
        # left reference edge 3 without its DTC edge)
        set tstop [expr {$tdref + 2.6 * $tref}]
        lassign [run_ngspice $run setup$i [deck $template $opt(-header) $opt(-netlist) $params \
                     $card $ic $opt(-tmax) $tstop $dat $pgd $opt(-chgtol)] 1800] cpu rows log
        set cpu_setup [expr {$cpu_setup + $cpu}]
        set ratio [expr {1.0 / ([dco_period $log] * $f_pre)}]
        lassign [loopbeh::measure $dat $tref] pairs tstart dtc
        if {[loopbeh::init_index $pairs [loopbeh::mash_edge $dtc $tref $opt(-fcw)]] != 0} {
            error "settle: the modulator starts after the start edge: start the reference later"
        }
        set e0 [lindex $pairs 0 1]
        puts [format "setup %d: tdref %.4f ns, DCO at %+.1f ppm of the fitted law, start edge %.3f ns, its error %.2f ps" \
                  $i [expr {$tdref * 1e9}] [expr {($ratio - 1) * 1e6}] [expr {$tstart * 1e9}] [expr {$e0 * 1e12}]]
        set d [expr {$e0 - $opt(-init_ps) * 1e-12}]
        if {abs($ratio - 1) <= 20e-6 && abs($d) <= 2e-12} { set done 1; break }
        # A DCO already within 20 ppm needs no set-up run more: the correction below is a
        # shift of the reference (and a DCO change of at most 20 ppm, whose shift of the start
        # edge is taken with it), exact but for the detector's kick-back on dtc_out, which
        # moves with the reference (CI run of commit 3d12bf2: set-up 2, so corrected from
        # set-up 1, started 0.36 ps from its aim at tt and ss). The run itself is then held to
        # the same tolerances (20 ppm, 2 ps) on its own start (step 4).
        set predicted [expr {abs($ratio - 1) <= 20e-6}]
        # ratio = measured / fitted frequency. f_b0 / ratio gives the fitted one, which moves
        # every DTC edge by (t - 0.1 ns)*(ratio - 1) (the DCO starts at 0.1 ns), and the start
        # edge's error with it; a later reference lowers the error
        set tdtc [expr {$tstart + $e0}]
        set shift [expr {($tdtc - 0.1e-9) * ($ratio - 1)}]
        set fb0 [expr {$fb0 / $ratio}]
        set tdref_run $tdref
        set tdref [expr {$tdref + $d + $shift}]
        set tdref_shift $tdref
        while {$tdref >= $hi} { set tdref [expr {$tdref - $tref}] }
        while {$tdref < $lo} { set tdref [expr {$tdref + $tref}] }
        # a reference moved by a whole period starts the loop on another edge: measure again
        if {$tdref != $tdref_shift} { set predicted 0 }
        if {$predicted} {
            # the start edge moves with the reference
            set tstart [expr {$tstart + $tdref - $tdref_run}]
            set params [list tdref $tdref dco_fb0 $fb0 dco_rband $opt(-r_band) dco_kdco $opt(-kdco)]
            puts [format "setup %d: the run takes tdref %.4f ns, the DCO's f_b0 corrected by %+.1f ppm" \
                      $i [expr {$tdref * 1e9}] [expr {(1.0 / $ratio - 1) * 1e6}]]
            set done 1
            break
        }
    }
    if {!$done} { error "settle: the DCO's frequency or the initial error did not settle in 5 set-up runs" }

    # ---- 4: the run ----
    set dat [file join $run loop.dat]
    file delete -force $dat
    set tstop [expr {$tstart + ($opt(-cycles) + 0.6) * $tref}]
    lassign [run_ngspice $run loop [deck $template $opt(-header) $opt(-netlist) $params $card \
                 $ic $opt(-tmax) $tstop $dat $pgd $opt(-chgtol)] 7200] cpu rows log
    set ratio [expr {1.0 / ([dco_period $log] * $f_pre)}]
    set rewinds [rewinds $log]
    lassign [loopbeh::measure $dat $tref] pairs tstart dtc
    if {[loopbeh::init_index $pairs [loopbeh::mash_edge $dtc $tref $opt(-fcw)]] != 0} {
        error "settle: the modulator starts after the start edge in the run"
    }
    set fig [loopbeh::figures $pairs $tstart $opt(-cycles) [expr {$opt(-settle_ps) * 1e-12}] 0]
    # the run's own start, held to the set-up's tolerances
    set miss [expr {[dict get $fig init] - $opt(-init_ps) * 1e-12}]
    if {abs($ratio - 1) > 20e-6 || abs($miss) > 2e-12} {
        error [format "settle: the run started %.2f ps from its aimed %.1f ps (2 ps allowed) with its DCO at %+.1f ppm of the fitted law (20 allowed)" \
                   [expr {$miss * 1e12}] $opt(-init_ps) [expr {($ratio - 1) * 1e6}]]
    }
    set fh [open [file join $run errors.txt] w]
    puts $fh "# settling run, corner $corner: reference edge from the start edge (ns), time error t_dtc - t_ref (ps)"
    foreach p [lrange $pairs 0 $opt(-cycles)] {
        puts $fh [format "%.4f %.3f" [expr {([lindex $p 0] - $tstart) * 1e9}] [expr {[lindex $p 1] * 1e12}]]
    }
    close $fh
    puts [format "init_err_ps = %.2f" [expr {[dict get $fig init] * 1e12}]]
    puts [format "settle_lock_err_ps = %.2f" [expr {[dict get $fig lock] * 1e12}]]
    puts [format "settle_mean_err_ps = %.2f" [expr {[dict get $fig mean] * 1e12}]]
    puts [format "settle_cpu_s = %.1f" $cpu]
    puts "settle_points = $rows"
    puts [format "settle_setup_cpu_s = %.1f" $cpu_setup]
    puts [format "settle_dco_err_ppm = %.1f" [expr {($ratio - 1) * 1e6}]]
    puts "settle_cosim_rewinds = $rewinds"
    if {[dict get $fig settle] eq ""} {
        puts "settle: the error never stayed within $opt(-settle_ps) ps: no lock"
        return 1
    }
    puts [format "settle_ns = %.1f" [expr {[dict get $fig settle] * 1e9}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {settle::main $::argv} rc]} { puts stderr $rc; exit 1 }
    exit $rc
}
