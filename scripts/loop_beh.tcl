# RUFEL behavioural closed loop (bench/loop_beh.sp): preset start with a chosen phase error,
# ACQUIRE then TRACK, and the loop's figures.
#
#   tclsh scripts/loop_beh.tcl ?-name phase40? ?-init_ps 40? ?-cycles 80? ?-integ_err 0?
#                              ?-acq_beta 1.5? ?-acq_alpha 0.09375? ?-acq_cycles 60?
#                              ?-trk_beta 0.09375? ?-trk_alpha 0.046875? ?-settle_ps 5?
#                              ?-tdref 21e-9? ?-dir /tmp/rufel_loop_beh?
#
# Needs `make -C model` first. Each run builds its own image of the logic (rtl/Makefile's vvp
# recipe, LOAD = 0: the presets are the registers' reset values, rtl/rufel_cosim.sv), then
# runs ngspice from the repository's root (the deck's paths are from there); its files go to
# the run folder -dir/-name (-dir defaults to $SIGNOFF_DIR where that is set). Gains are in
# fine codes (LSB) a reference cycle; -integ_err offsets the preset integrator from the
# model's fine code for the FCW (a frequency error); -tdref is the first guess of the
# reference delay (19 to 23 ns).
# This script's own default gains (the options above, not the logic's register defaults) lock a
# 40 ps preset error in 80 cycles: a TRACK step of 3/32 code moves the DTC edge 0.076 ps a
# decision at 5.08 GHz (1.03 MHz a code).
#
# Timeline (bench/loop_beh.sp): the DCO runs from 0.1 ns, rst_n rises at 2 ns, the clk_div
# domain takes the modulator's first step on the third falling edge of div_r after that
# (about 12.5 ns), so the DTC edges carry the FCW's fraction from about 20 ns (at this FCW;
# up to about 24 ns over 16..25); reference edge 1 is at tdref. The logic's first PI update is on reference edge 3 and uses the
# decision of edge 2 (retimed on its falling edge): edge 2 is the start edge, found as the
# edge before the last one that precedes the rise of the logic's dco_en output (right after
# edge 3). The time error of a reference edge is t(dtc_out) - t(ref_clk) at vdd/2, positive
# when the reference comes first (late = 1). The start edge's DTC edge must have the
# modulator running (mash_edge below), else the run fails: start the reference later.
# Phase set-up: a short run to just past the start edge gives its error and the reference is
# shifted until it is init_ps within 1 ps (the DTC edges don't depend on the reference, so one
# or two short runs do).
# Figures (name = value):
#   init_err_ps  error of the start edge in the full run (the preset phase error)
#   lock_err_ps  peak |error| over the last 32 of the `cycles` edges after the start edge
#   mean_err_ps  mean error over those 32 edges (the detector's lock point)
#   cpu_s        CPU time of the full ngspice run (user + system, all its threads)
#   setup_cpu_s  CPU time of the set-up runs
#   settle_ns    from the start edge to the first edge after which |error| <= settle_ps;
#                an error that never stays within settle_ps is no lock: exit 1.

namespace eval loopbeh {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $loopbeh::root scripts edges.tcl]

# A value in a register's Q8.20 format (fine codes), 8 hex digits.
proc loopbeh::q20 {x} {
    set v [expr {round($x * 1048576.0)}]
    if {$v < 0 || $v >= (1 << 28)} { error "loopbeh: $x does not fit Q8.20" }
    format %08x $v
}

# FCW as the FCW register (integer part [20:16], fraction [15:0]), 8 hex digits.
proc loopbeh::fcw_hex {fcw} {
    set i [expr {int($fcw)}]
    set f [expr {round(($fcw - $i) * 65536.0)}]
    if {$i < 16 || $i > 24 || $f > 65535} { error "loopbeh: FCW $fcw outside 16..24.99998" }
    format %08x [expr {($i << 16) + $f}]
}

# The model's fine code for frequency f in band b (model/dco_va.va, its parameters as a dict).
proc loopbeh::fine_code {f b dco} {
    dict with dco {
        set fc [expr {$f_b0 * pow($r_band, $b)}]
        set kd [expr {$kdco_ref * pow($fc / $f_ref, $kexp)}]
    }
    expr {128.0 + ($fc - $f) / $kd}
}

# The deck of one run: the reference delay, stop time, logic card and output file replaced.
proc loopbeh::deck {template tdref tstop card datfile} {
    variable root
    set out {}
    set skip 0
    array set set_ {tdref 0 tran 0 card 0 wrdata 0}
    foreach line [split $template \n] {
        if {$skip} {
            if {[string match {\**} $line]} { set skip 0 } else { continue }
        }
        if {[regexp {^\.param tdref=} $line]} {
            set line ".param tdref=$tdref"
            incr set_(tdref)
        } elseif {[regexp {^tran 0\.5p \S+ 0 0\.5p$} $line]} {
            set line "tran 0.5p $tstop 0 0.5p"
            incr set_(tran)
        } elseif {[regexp {^\.model rufel_logic } $line]} {
            lappend out {*}$card
            incr set_(card)
            set skip 1
            continue
        } elseif {[regexp {^wrdata \S+ (.*)$} $line -> vecs]} {
            set line "wrdata $datfile $vecs"
            incr set_(wrdata)
        }
        regsub {^(\.include|pre_osdi) model/} $line "\\1 $root/model/" line
        lappend out $line
    }
    foreach k {tdref tran card wrdata} {
        if {$set_($k) != 1} { error "loopbeh: the deck has $set_($k) lines of '$k' to set, not 1" }
    }
    join $out \n
}

# Run one deck in folder run; returns ngspice's CPU seconds. Fails on a failed or garbled run.
proc loopbeh::run_ngspice {run tag text} {
    variable root
    set sp [file join $run $tag.sp]
    set log [file join $run $tag.log]
    set fh [open $sp w]; puts $fh $text; close $fh
    set cmd "cd '$root' && SPICE_USERINIT_DIR='$run' timeout 3600 ngspice -b '$sp' > '$log' 2>&1; s=\$?; times; exit \$s"
    if {[catch {exec sh -c $cmd} out]} { error "loopbeh: ngspice failed ($tag), see $log: $out" }
    set fh [open $log]; set text [read $fh]; close $fh
    foreach bad {{Simulation interrupted} {d_cosim failed} {Cannot open} {no such vector}
                 {Error on line} {Timestep too small} {doAnalyses: } {simulation(s) aborted}} {
        if {[string first $bad $text] >= 0} { error "loopbeh: '$bad' in $log" }
    }
    # `times`: its last line holds the user and system time of the children (ngspice)
    set lines [split [string trim $out] \n]
    if {![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines end] -> um us sm ss]} {
        error "loopbeh: can't read the CPU time from '$out'"
    }
    expr {60 * $um + $us + 60 * $sm + $ss}
}

# From a wrdata file of v(ref_clk) v(dtc_out) v(dco_en): {pairs t_start dtc}, pairs =
# {t_ref err} from the start edge on, dtc = every DTC edge. The start edge is `lag` edges
# before the last reference edge that precedes dco_en's rise; dco_en's settling at t = 0
# (before one reference period) is no rise.
proc loopbeh::measure {dat tref {lag 1}} {
    set d [edges::read_wrdata $dat 3]
    set t [dict get $d time]
    set vh [expr {[lindex [lsort -real [dict get $d col1]] end] / 2.0}]
    set ref [edges::crossings $t [dict get $d col1] $vh rise]
    set dtc [edges::crossings $t [dict get $d col2] $vh rise]
    set ten ""
    foreach x [edges::crossings $t [dict get $d col3] $vh rise] {
        if {$x > $tref} { set ten $x; break }
    }
    if {$ten eq ""} { error "loopbeh: dco_en never rose: the logic did not start the loop" }
    set k0 -1
    for {set k 0} {$k < [llength $ref]} {incr k} { if {[lindex $ref $k] < $ten} { set k0 $k } }
    incr k0 -$lag
    if {$k0 < 0} { error "loopbeh: no start edge: too few reference edges before dco_en rose" }
    list [edges::pair_errors [lrange $ref $k0 end] $dtc $tref] [lindex $ref $k0] $dtc
}

# The first DTC edge with the FCW's modulator running: before the FCW's fraction reaches the
# divider and the DTC, the divider counts int(FCW) and the DTC edges come int(FCW)*Tdco apart;
# then the DTC adds the fraction back and they come about Tref apart. Returns the first edge
# from which the next two intervals are within half of frac*Tdco of Tref (0 if the fraction
# is too small to tell, below 2 ps). Fails if there is no such edge.
proc loopbeh::mash_edge {dtc tref fcw} {
    set frac [expr {$fcw - floor($fcw)}]
    set dev [expr {$frac * $tref / $fcw}]
    if {$dev < 2e-12} { return 0.0 }
    for {set k 0} {$k + 2 < [llength $dtc]} {incr k} {
        set i1 [expr {[lindex $dtc $k+1] - [lindex $dtc $k]}]
        set i2 [expr {[lindex $dtc $k+2] - [lindex $dtc $k+1]}]
        if {abs($i1 - $tref) < $dev / 2 && abs($i2 - $tref) < $dev / 2} { return [lindex $dtc $k] }
    }
    error "loopbeh: the DTC edges never came a reference period apart: no modulator"
}

# Index of the first pair whose DTC edge has the modulator running (its time >= tmash).
proc loopbeh::init_index {pairs tmash} {
    for {set k 0} {$k < [llength $pairs]} {incr k} {
        lassign [lindex $pairs $k] t e
        if {$t + $e >= $tmash - 1e-12} { return $k }
    }
    error "loopbeh: no DTC edge has the modulator running"
}

# The logic's image for this run: rtl/Makefile's vvp recipe into dir, LOAD = 0 with the
# presets as build parameters (register formats, decimal).
proc loopbeh::build_logic {dir params} {
    variable root
    set vvp [file join $dir rufel_cosim.vvp]
    file delete -force $vvp
    set flags "-g2012 -Wall -Prufel_cosim.LOAD=0"
    foreach {k v} $params { append flags " -Prufel_cosim.$k=$v" }
    if {[catch {exec make -s -C [file join $root rtl] vvp BUILD=$dir IVFLAGS=$flags 2>@1} out]} {
        error "loopbeh: building the logic failed: $out"
    }
    if {![file exists $vvp]} { error "loopbeh: no $vvp after the build: $out" }
    return $vvp
}

# Figures of a run from its pairs (start edge first) and the index of the edge that holds the
# preset error (0, the start edge, in this bench): a dict, settle = "" if never settled.
proc loopbeh::figures {pairs tstart cycles settle_s kinit} {
    set n [expr {$cycles + 1}]
    if {[llength $pairs] < $n} { error "loopbeh: [llength $pairs] reference edges from the start, not $n" }
    set pairs [lrange $pairs 0 [expr {$n - 1}]]
    set sum 0.0
    foreach p [lrange $pairs end-31 end] { set sum [expr {$sum + [lindex $p 1]}] }
    set settle ""
    if {![catch {edges::settle_time $pairs $settle_s} ts]} { set settle [expr {$ts - $tstart}] }
    dict create init [lindex $pairs $kinit 1] lock [edges::peak_last $pairs 32] \
        mean [expr {$sum / 32}] settle $settle
}

proc loopbeh::main {argv} {
    variable root
    array set opt {
        -name phase40 -init_ps 40 -cycles 80 -integ_err 0 -dir /tmp/rufel_loop_beh
        -acq_beta 1.5 -acq_alpha 0.09375 -acq_cycles 60 -trk_beta 0.09375 -trk_alpha 0.046875
        -settle_ps 5 -tdref 21e-9 -fcw 20.3125 -band 29 -fref 250e6
        -f_b0 3.3e9 -r_band 1.015 -kdco_ref 1e6 -f_ref 5e9 -kexp 2
    }
    # under signoff, the run folders go to its bench folder
    if {[info exists ::env(SIGNOFF_DIR)]} { set opt(-dir) $::env(SIGNOFF_DIR) }
    if {[llength $argv] % 2} { error "loopbeh: options come in pairs" }
    foreach {k v} $argv {
        if {![info exists opt($k)]} { error "loopbeh: unknown option $k" }
        set opt($k) $v
    }
    set tref [expr {1.0 / $opt(-fref)}]
    set dco [dict create f_b0 $opt(-f_b0) r_band $opt(-r_band) kdco_ref $opt(-kdco_ref) \
                 f_ref $opt(-f_ref) kexp $opt(-kexp)]
    set integ [expr {[fine_code [expr {$opt(-fcw) * $opt(-fref)}] $opt(-band) $dco] + $opt(-integ_err)}]
    if {$integ < 0 || $integ >= 256} { error "loopbeh: preset fine code $integ outside 0..255" }
    set vvp [build_logic [file join $opt(-dir) $opt(-name) rtl] [list \
        FCW [scan [fcw_hex $opt(-fcw)] %x] BAND $opt(-band) PRESET_INT [scan [q20 $integ] %x] \
        ACQ_BETA [scan [q20 $opt(-acq_beta)] %x] ACQ_ALPHA [scan [q20 $opt(-acq_alpha)] %x] \
        TRK_BETA [scan [q20 $opt(-trk_beta)] %x] TRK_ALPHA [scan [q20 $opt(-trk_alpha)] %x] \
        ACQ_CYCLES $opt(-acq_cycles)]]
    set card [list ".model rufel_logic d_cosim simulation=\"ivlng\" delay=1p irreversible=4" \
                  "+ sim_args=\[\"$vvp\"\]"]

    # inputs that must exist: a check that can't run fails
    foreach f {bench/loop_beh.sp model/beh.sp model/beh_cores.sp model/build/dco_va.osdi
               model/build/div_beh.so model/build/pgdtc_beh.so model/build/bbpd_beh.so} {
        if {![file readable [file join $root $f]]} { error "loopbeh: missing $f (make -C model)" }
    }
    set fh [open [file join $root bench loop_beh.sp]]; set template [read $fh]; close $fh
    set run [file join $opt(-dir) $opt(-name)]
    file mkdir $run
    set fh [open [file join $run .spiceinit] w]; puts $fh "set num_threads=1"; close $fh

    # ---- phase set-up ----
    set tdref $opt(-tdref)
    set lo 19e-9
    set hi [expr {$lo + $tref}]
    if {$tdref < $lo || $tdref >= $hi} { error "loopbeh: -tdref outside 19..23 ns" }
    set cpu_setup 0.0
    set done 0
    for {set i 1} {$i <= 4} {incr i} {
        set dat [file join $run setup$i.dat]
        file delete -force $dat
        set tstop [expr {$tdref + 3.6 * $tref}]
        set cpu_setup [expr {$cpu_setup + [run_ngspice $run setup$i \
                                              [deck $template $tdref $tstop $card $dat]]}]
        lassign [measure $dat $tref] pairs tstart dtc
        if {[init_index $pairs [mash_edge $dtc $tref $opt(-fcw)]] != 0} {
            error "loopbeh: the modulator starts after the start edge: start the reference later"
        }
        set e0 [lindex $pairs 0 1]
        puts [format "setup %d: tdref %.4f ns, start edge %.3f ns, its error %.2f ps" \
                  $i [expr {$tdref * 1e9}] [expr {$tstart * 1e9}] [expr {$e0 * 1e12}]]
        set d [expr {$e0 - $opt(-init_ps) * 1e-12}]
        if {abs($d) <= 1e-12} { set done 1; break }
        # a later reference lowers the error: shift by d, less whole periods, within 19..23 ns
        set tdref [expr {$tdref + $d}]
        while {$tdref >= $hi} { set tdref [expr {$tdref - $tref}] }
        while {$tdref < $lo} { set tdref [expr {$tdref + $tref}] }
    }
    if {!$done} { error "loopbeh: could not set the initial error to $opt(-init_ps) ps in 4 runs" }

    # ---- the run ----
    set dat [file join $run loop.dat]
    file delete -force $dat
    set tstop [expr {$tstart + ($opt(-cycles) + 0.6) * $tref}]
    set cpu [run_ngspice $run loop [deck $template $tdref $tstop $card $dat]]
    lassign [measure $dat $tref] pairs tstart dtc
    if {[init_index $pairs [mash_edge $dtc $tref $opt(-fcw)]] != 0} {
        error "loopbeh: the modulator starts after the start edge in the full run"
    }
    set fig [figures $pairs $tstart $opt(-cycles) [expr {$opt(-settle_ps) * 1e-12}] 0]
    set fh [open [file join $run errors.txt] w]
    puts $fh "# reference edge from the start edge (ns), time error t_dtc - t_ref (ps)"
    foreach p [lrange $pairs 0 $opt(-cycles)] {
        puts $fh [format "%.4f %.3f" [expr {([lindex $p 0] - $tstart) * 1e9}] [expr {[lindex $p 1] * 1e12}]]
    }
    close $fh
    puts "case = $opt(-name)"
    puts [format "init_err_ps = %.2f" [expr {[dict get $fig init] * 1e12}]]
    puts [format "lock_err_ps = %.2f" [expr {[dict get $fig lock] * 1e12}]]
    puts [format "mean_err_ps = %.2f" [expr {[dict get $fig mean] * 1e12}]]
    puts [format "cpu_s = %.1f" $cpu]
    puts [format "setup_cpu_s = %.1f" $cpu_setup]
    if {[dict get $fig settle] eq ""} {
        puts "loopbeh: the error never stayed within $opt(-settle_ps) ps: no lock"
        return 1
    }
    puts [format "settle_ns = %.1f" [expr {[dict get $fig settle] * 1e9}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {loopbeh::main $::argv} rc]} { puts stderr $rc; exit 1 }
    exit $rc
}
