# Model bench (signoff bench `model`): characterise the blocks at this corner, fit the
# behavioural loop, run it, and print its figures.
#
#   tclsh scripts/model.tcl        under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
#                                  SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_CWIRE)
#
# For the loop bench's model/transistor comparison, source this file and call
#
#   model::phase_step fitted start integrator tdco step_ps cycles ?dir? ?aim?
#
#   fitted      the dict that model::characterise returns at this corner (its CPU is the
#               bench's char_cpu_s), or model::fitted_from with given numbers:
#               DCO law, DTC law, detector threshold and delay
#   start       dict of the logic's presets: band, fcw (and optionally g 1.0, acq_beta 1.5,
#               acq_alpha 0.09375, acq_cycles 1000, trk_beta, trk_alpha: fine codes a decision
#               as the registers hold them; fine_ref, kf: FINE_CFG's counts, by default the
#               model's FINE_REF and model::preset_kf of the fitted law at the band, as the
#               loop bench's preset start; fine_ref 0 for gains unscaled)
#   integrator  the integrator's preset (fine codes; its integer part is the fine code before
#               the loop starts)
#   tdco        the DCO period (s) at that band and fine code: the model's DCO is scaled to
#               it (and checked in a set-up run); the loop bench gives 4 ns times the
#               transistor run's DCO period over its reference period, the same ratio
#   step_ps     the phase step: reference edge 0 comes step_ps before the DTC edge (the time
#               error t(dtc_out) - t(ref_clk) at the detector's pins starts at +step_ps)
#   cycles      reference cycles after edge 0
#   dir         run folder (default: $SIGNOFF_DIR/phase_step)
#   aim         the divider cycle whose DTC edge edge 0 is aimed at, counted as the logic's
#               clk_div domain counts its div_r falling edges from the reset's release (the
#               modulator's first step is on the third): the transistor run's (scripts/loop.tcl,
#               step 4), so both start in the same modulator state with the same DTC codes on
#               the compared edges; "" (default): the first DTC edge after 22 ns
#
# It returns the time errors (ps) of reference edges 0..cycles, the first one the step, and
# leaves in model::last_phase_step the CPU, the set-up's DCO error (ppm), the run's divider
# cycles (model::phase_cycles: fall index, ratio, DTC code, edges) and the cycle of each
# compared edge (falls); it fails if edge 0 is not on the aimed cycle. The modulator and the
# code pipeline are running before edge 0 either way; the logic (LOAD = 0)
# holds its clock-reference side in reset until the reference comes, so its first PI update
# is on reference edge 2 (rtl/rufel_cosim.sv), as in the transistor run.
#
# The bench itself (model::main):
# 1. Characterisation (scripts/model_char.tcl, two ngspice processes at once): the transistor
#    DCO's band centres and Hz a fine code, the DTC's delay at codes 0, 175 and 88 at the
#    channel's period (gain, offset from div_r's clock edge, INL), the detector's threshold
#    and output delay. The fits are printed with their numbers.
# 2. bandwidth_mhz: the tracking loop linearised (scripts/model_meas.tcl, meas::bandwidth) at
#    the bands of the lowest and highest channels (4.0 and 6.0 GHz), both TRACK gains as the
#    logic scales them, at two detector jitters (estimated, seen): the worse of the four.
# 3. The behavioural loop (bench/model.sp; model::loop_figures), two runs at a time:
#    cold start at FCW 20 + 1/128 (cold_lock_us); relocks of +5 % from a preset lock at
#    20.3125 and at 16.25 (the slowest fine step), the divided clock moved to start phases
#    across the reference period before each (relock_k<k>_us, relock_slow_k<k>_us; relock_us
#    the worst, review R18); the spur (spur_dbc) from the cold run's last two modulator
#    periods, after its own calibration, with this corner's DTC INL in the model; a second
#    cold start at the fractional channel FCW_FRAC (frac_err_pp_ps: the DTC's cancellation of
#    a residue that steps 5/16 of a DCO period an edge). A run whose
#    loop never reports lock prints no figure for its row. A run ends early once its outcome
#    is known (the logic in FAILED; a relock run locked long enough for its channel check)
#    and says so.
# 4. The logic's register readback in every run (model/model_cosim.sv polls STATUS and RB_G
#    through the register port, every second reference cycle; model::readback_figures): the
#    g in use at the lock flag and at the end, the right g of this corner's fitted DTC law
#    (meas::g_right: 1/kg) and whether it lies inside the LMS clamps, cal_fail, band_fail and
#    the state at the end. A missing or garbled readback fails the bench.
# Figures: fit_* (the fitted numbers), bw_* and bandwidth_mhz, cold_lock_us, relock_us,
# spur_dbc (spur_fund_dbc, spur_worst_mhz), cold_* of the readback and relock_* of the worst
# relock run's (g_right, g_right_in_clamps, g_lock, g_lock_err_pct, g_end, g_end_err_pct,
# cal_fail, band_fail, state_end), each relock run's figure, preset lock, rl_late, self and
# end state (relock_k<k>_*, relock_slow_k<k>_*), the channels the runs ran at
# (cold_ratio_mean; <run>_pre_ratio_mean before a relock write and <run>_ratio_mean after it:
# the divider's mean ratio over two modulator periods, which must be the FCW written, else
# the run's figure is withheld), cold_f_end_ppm and <run>_f_end_ppm (the DCO's mean frequency
# over the same windows against FCW x fref: a loop that does not follow its divider shows
# there), *_cpu_s, bench_wall_s.
# CPU and wall time: the figures char_cpu_s, cold_cpu_s, relock_cpu_s (all the relock runs
# and their two alignment runs), model_cpu_s and bench_wall_s of each run (the datasheet
# gives those of the last CI run).

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable FREF 250e6
    variable TMAX 4e-12          ;# the model deck's largest step
    variable TLAND 0.1e-12       ;# the DCO's time point after each rising crossing (its tland)
    variable HEDGE 0.25e-12      ;# its largest step within WEDGE of each rising crossing: with
    variable WEDGE 2e-12         ;# larger ones d_cosim lost core outputs (model/dco_va.va)
}
source [file join $model::root scripts model_char.tcl]
source [file join $model::root scripts model_meas.tcl]
source [file join $model::root scripts loopmeas.tcl]

# ---- the fitted numbers ----

# A fitted dict from given numbers: dco {per_b0 per_b1 per_b2 kper0 kper1 f_ref} (the period
# law, char::fit_dco), dtc {d0_ps kg inl}, skew_ps, late_ps, d_div_ps, vdd, cwire.
proc model::fitted_from {dco dtc skew_ps late_ps d_div_ps vdd cwire} {
    foreach k {per_b0 per_b1 per_b2 kper0 kper1 f_ref} {
        if {![dict exists $dco $k]} { error "model: the DCO law lacks $k" }
    }
    foreach k {d0_ps kg inl} {
        if {![dict exists $dtc $k]} { error "model: the DTC law lacks $k" }
    }
    if {[llength [dict get $dtc inl]] != 5} { error "model: the DTC's INL needs 5 values (codes 0 44 88 132 175)" }
    dict create dco $dco dtc $dtc skew_ps $skew_ps late_ps $late_ps d_div_ps $d_div_ps \
        vdd $vdd cwire $cwire
}

# ---- the logic ----

# Q-format register value: round(x * 2^frac), checked to fit bits.
proc model::q {x frac bits} {
    set v [expr {wide(round($x * (wide(1) << $frac)))}]
    if {$v < 0 || $v >= (wide(1) << $bits)} { error "model: $x does not fit Q.$frac in $bits bits" }
    return $v
}

# The logic's image (rtl/Makefile's vvp recipe), LOAD = 0 (presets as reset values); params
# as rufel_cosim's parameters.
proc model::build_logic {dir params} {
    variable root
    set vvp [file join $dir rufel_cosim.vvp]
    file mkdir $dir
    file delete -force $vvp
    set flags "-g2012 -Wall -Prufel_cosim.LOAD=0"
    foreach {k v} $params { append flags " -Prufel_cosim.$k=$v" }
    if {[catch {exec make -s -C [file join $root rtl] vvp BUILD=$dir IVFLAGS=$flags 2>@1} out]} {
        error "model: building the logic failed: $out"
    }
    if {![file exists $vvp]} { error "model: no $vvp after the build" }
    return $vvp
}

# The presets of a start dict as rufel_cosim parameters. fine_ref and kf (counts, 0..1023;
# default 0, no scaling) go to FINE_CFG as FINE_REF | KF_PRESET << 16 (rtl/rufel_pkg.sv): the
# logic then applies the gains times r = FINE_REF/kf (ACQUIRE's scaled up no further than 64
# and 8 codes; rufel_bscale).
proc model::logic_params {start integrator} {
    set s [dict merge {g 1.0 acq_beta 1.5 acq_alpha 0.09375 acq_cycles 1000
                       trk_beta 0.09375 trk_alpha 0.046875 ctrl 5 fine_ref 0 kf 0} $start]
    foreach k {band fcw} { if {![dict exists $s $k]} { error "model: the start lacks $k" } }
    foreach k {fine_ref kf} {
        set v [dict get $s $k]
        if {![string is integer -strict $v] || $v < 0 || $v > 1023} { error "model: the start's $k '$v' is not a count 0..1023" }
    }
    dict with s {
        list CTRL $ctrl FCW [q $fcw 16 32] BAND $band PRESET_INT [q $integrator 20 32] \
            G [q $g 14 32] ACQ_BETA [q $acq_beta 20 32] ACQ_ALPHA [q $acq_alpha 20 32] \
            TRK_BETA [q $trk_beta 20 32] TRK_ALPHA [q $trk_alpha 20 32] ACQ_CYCLES $acq_cycles \
            FINE_CFG [expr {$fine_ref | ($kf << 16)}]
    }
}

# The kf a cold start's band search would count at band b of a DCO law (char::dco_f): the
# count at fine 0 less the count at fine 255 over 32 reference cycles in Johnson steps of 2
# DCO cycles, (f(0) - f(255)) * 16 / FREF, rounded to a whole count. The loop bench's preset
# start takes it as KF_PRESET from the law of its step 1 (scripts/loop.tcl, compile_logic),
# the phase step from the same law in its fitted dict, so both apply the same gains.
proc model::preset_kf {law band} {
    variable FREF
    set kf [expr {round(([char::dco_f $law $band 0] - [char::dco_f $law $band 255]) * 16 / $FREF)}]
    if {$kf < 1 || $kf > 1023} { error "model: the fine step counts $kf at band $band, outside 1..1023" }
    return $kf
}

# ---- the loop deck ----

# The time (s) at which a model deck's reset source (the line `vrst NODE 0 pwl(...)`, values 0
# or {vdd}, times as numbers with an optional f, p, n or u) last rises through vdd/2: the
# logic's reset release (its 100 ohm and wire load add 0.03 ps, its adc_bridge 1 ps; left
# out). Fails on a missing or garbled line or a source that never rises.
proc model::rst_release {text vdd} {
    if {![regexp -line {^vrst\s+\S+\s+0\s+pwl\(([^)]*)\)\s*$} $text -> body]} {
        error "model: the deck has no reset source 'vrst NODE 0 pwl(...)'"
    }
    set tok [regexp -all -inline {\S+} $body]
    if {[llength $tok] < 4 || [llength $tok] % 2} { error "model: the reset's pwl '$body' is not time-value pairs" }
    set pts {}
    foreach {t v} $tok {
        if {![regexp {^([0-9.]+(?:[eE][-+]?\d+)?)([fpnu]?)$} $t -> num unit] || ![string is double -strict $num]} {
            error "model: the reset's pwl time '$t' is not a time"
        }
        set t [expr {$num * [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6} $unit]}]
        if {$v eq "{vdd}"} { set v $vdd } elseif {![string is double -strict $v]} {
            error "model: the reset's pwl value '$v' is neither 0 nor {vdd}"
        }
        lappend pts $t $v
    }
    set half [expr {$vdd / 2.0}]
    set at ""
    foreach {t0 v0} [lrange $pts 0 end-2] {t1 v1} [lrange $pts 2 end] {
        if {$t1 < $t0} { error "model: the reset's pwl times go back ($t0 then $t1)" }
        if {$v0 < $half && $v1 >= $half} { set at [expr {$t0 + ($half - $v0) * ($t1 - $t0) / ($v1 - $v0)}] }
    }
    if {$at eq ""} { error "model: the reset's pwl never rises through vdd/2" }
    return $at
}

# bench/model.sp filled: the fitted DCO (f_b0 scaled by fscale), the core's card, the logic.
# opts: tstop, nref, log, ref_after, ref_lead, tref0 (s or ps as named), ref_fall (the
# reference aimed at the DTC edge of the divider cycle whose div_r falling edge is the
# ref_fall-th after the logic's reset; loop_core's header), clog (the core's code record
# file, "": none), en (DCO enable lines),
# stop (1: the logic is the writer, model/model_cosim.sv, whose last output, its stop flag in
# irq's place, goes to node stop through dac_bridge, and `stop when v(stop)` above vdd/2
# ends the run). The core is given the time the deck's reset rises through vdd/2 (rst_at,
# model::rst_release).
proc model::deck {fitted vvp opts} {
    variable root
    variable TMAX
    variable TLAND
    variable HEDGE
    variable WEDGE
    variable FREF
    set o [dict merge [dict create fscale 1.0 nref 0 ref_after_ps 0 ref_lead_ps 10 stop 0 \
                           ref_fall 0 clog "" \
                           tref0_ps 20000 en "ven en_s 0 pwl(0 0 0.1n 0 0.12n {vdd})\nren en_s en 100"] $opts]
    foreach k {tstop log} { if {![dict exists $o $k]} { error "model::deck: $k is needed" } }
    foreach p [list [dict get $o log] $vvp] { lower_ok $p }
    if {[dict get $o clog] ne ""} { lower_ok [dict get $o clog] }
    set rf [dict get $o ref_fall]
    if {![string is integer -strict $rf] || $rf < 0} { error "model::deck: ref_fall '$rf' is not a count" }
    if {$rf > 0 && [dict get $o ref_after_ps] > 0} { error "model::deck: ref_after and ref_fall both given" }
    set dco [dict get $fitted dco]
    set dtc [dict get $fitted dtc]
    # the period law; fscale scales the frequency (every period over fscale)
    set fs [dict get $o fscale]
    set card [format ".model dco_fit dco_va per_b0=%.10e per_b1=%.10e per_b2=%.10e kper0=%.10e kper1=%.10e tland=%g hedge=%g wedge=%g" \
                  [expr {[dict get $dco per_b0] / $fs}] [expr {[dict get $dco per_b1] / $fs}] \
                  [expr {[dict get $dco per_b2] / $fs}] [expr {[dict get $dco kper0] / $fs}] \
                  [expr {[dict get $dco kper1] / $fs}] $TLAND $HEDGE $WEDGE]
    # tin: the adc_bridge's 1 ps and the DCO's time point tland after each crossing
    set args [list +tin_ps=[expr {1.0 + $TLAND * 1e12}] +tout_ps=5 \
                  +d_div=[dict get $fitted d_div_ps] +d0=[dict get $dtc d0_ps] \
                  +kg=[dict get $dtc kg]]
    set i 0
    foreach v [dict get $dtc inl] { lappend args +inl$i=$v; incr i }
    lappend args +tref0=[dict get $o tref0_ps] +tref=[expr {1e12 / $FREF}] \
        +nref=[dict get $o nref] +skew=[dict get $fitted skew_ps] \
        +d_late=[dict get $fitted late_ps] +ref_after=[dict get $o ref_after_ps] \
        +ref_lead=[dict get $o ref_lead_ps] +ref_fall=$rf +log:[dict get $o log]
    set logic ".model rufel_logic d_cosim simulation=\"ivlng\" delay=5e-12 irreversible=1\n+ sim_args=\[\"$vvp\"\]"
    set fh [open [file join $root bench model.sp]]; set t [read $fh]; close $fh
    lappend args +rst_at=[format %.3f [expr {[rst_release $t [dict get $fitted vdd]] * 1e12}]]
    if {[dict get $o clog] ne ""} { lappend args +clog:[dict get $o clog] }
    set sa [join [lmap a $args {format {"%s"} $a}] " "]
    set core ".model core_m d_cosim simulation=\"[file join $root model build loop_core.so]\" delay=5e-12 irreversible=3\n+ sim_args=\[$sa\]"
    if {[dict get $o stop]} {
        set stop [list d_stop "astop \[d_stop\] \[stop\] m_dac\ncstop stop 0 {cwire}" \
                      [format "save stop\nstop when v(stop) > %g" [expr {[dict get $fitted vdd] / 2.0}]]]
    } else {
        set stop {d_irq "" ""}
    }
    set map [list @VDD@ [dict get $fitted vdd] @CWIRE@ [dict get $fitted cwire] \
                 @EN@ [dict get $o en] @DCO@ $card @CORE@ $core @LOGIC@ $logic \
                 @OSDI@ [file join $root model build dco_va.osdi] @TMAX@ $TMAX \
                 @TSTOP@ [dict get $o tstop] @OUTZERO@ [lindex $stop 0] @STOP@ [lindex $stop 1] \
                 @STOPCTL@ [lindex $stop 2]]
    foreach {k v} $map {
        if {[string first $k $t] < 0} { error "model::deck: bench/model.sp has no $k" }
    }
    set t [string map $map $t]
    if {[regexp {@[A-Z]+@} $t left]} { error "model::deck: $left left in the deck" }
    return $t
}

# ngspice lowers the case of a d_cosim card's sim_args, so a record, readback or image path
# with an upper-case letter names a file that is not there (the core's record file then
# fails to open): fail before the run.
proc model::lower_ok {path} {
    if {[regexp {[A-Z]} $path]} {
        error "model: '$path' has upper-case letters, which ngspice lowers in a d_cosim argument: run from a lower-case path"
    }
}

# Run a model deck in dir; returns {records cpu_s}. Fails on an ngspice error, a rewound
# co-simulated block, a missing record file or a run that stopped short.
proc model::run {dir tag text logfile} {
    set sp [file join $dir $tag.sp]
    set log [file join $dir $tag.log]
    set fh [open $sp w]; puts $fh $text; close $fh
    file delete -force $logfile
    set init ""
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set fh [open [file join $dir .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
        set init "SPICE_USERINIT_DIR='$dir' "
    }
    set cmd "cd '$dir' && ${init}timeout 1800 ngspice -b '$sp' > '$log' 2>&1; s=\$?; times; exit \$s"
    if {[catch {exec sh -c $cmd} out]} { error "model: ngspice failed ($tag), see $log: $out" }
    check_log $log
    set lines [split [string trim $out] \n]
    if {![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} [lindex $lines end] -> um us sm ss]} {
        error "model: can't read the CPU time from '$out'"
    }
    list [meas::read_records $logfile] [expr {60 * $um + $us + 60 * $sm + $ss}]
}

# A run ends at its tstop ("No. of Data Rows") or, in a deck with the writer's stop flag, where
# the flag rose: ngspice then prints the three lines of a met `stop when v(stop)` (taken out
# here before the scan, only as that block), and the writer its reason. Either way the deck
# prints its end time. Returns {end_s reason}: reason "" at tstop, else the writer's line.
proc model::check_log {log} {
    set fh [open $log]; set text [read $fh]; close $fh
    set reason ""
    set t2 [char::strip_stop $text]
    if {$t2 ne $text} {
        set text $t2
        if {![regexp -line {^model_cosim stop: (.*)$} $text -> reason]} {
            error "model: the run in $log stopped on its stop node with no reason from the writer"
        }
    }
    foreach re {{(?i)\mfatal\M} {(?mi)^\s*error\M} {(?i)simulation interrupted} {d_cosim failed}
                {Cannot open} {Timestep too small} {doAnalyses: } {simulation\(s\) aborted}
                {condition met} {XSPICE time is behind vtime} {impossible delay} {time reversal}} {
        if {[regexp $re $text hit]} { error "model: '$hit' in $log" }
    }
    if {$reason eq "" && ![regexp {No\. of Data Rows : (\d+)} $text]} { error "model: the run in $log did not finish" }
    if {![regexp -line {^model_run_end_s = (\S+)$} $text -> tend] || ![string is double -strict $tend]} {
        error "model: the run in $log printed no end time"
    }
    list $tend $reason
}

# The DCO's mean period (s) over the divider edges between t0 and t1 (ps) of a record dict.
proc model::dco_period {rec t0 t1} {
    set pts {}
    foreach d [dict get $rec D] {
        lassign $d n t
        if {$t >= $t0 && $t <= $t1} { lappend pts $d }
    }
    if {[llength $pts] < 3} { error "model: fewer than 3 divider edges between $t0 and $t1 ps" }
    lassign [char::lsq [lmap p $pts {lindex $p 0}] [lmap p $pts {lindex $p 1}]] - per
    expr {$per * 1e-12}
}

# ---- the phase step (the loop bench's comparison; header above) ----

# The divider cycles of a phase-step run: its record dict (D lines: E0's index and fitted time)
# and its code record (loop_core's C lines; # comments), d_div (ps), the logic's reset release rst (ps) and
# the DCO period tdco (s). Returns a list of dicts, one a cycle with a DTC edge, in order:
#   n       E0's DCO edge index        fall   the index of the cycle's div_r falling edge
#   p       the ratio sampled at E0            among those after rst (0: before it)
#   c       the DTC code in use        t_fall, t_rise, t_dtc  div_r's edges and the DTC edge (ps)
# Fails on a garbled or empty code record, a cycle whose E0 has no D line, falling-edge
# indices that do not count up by one, or a div_r falling edge within 50 ps of rst (the count
# would turn on the bridge's delay).
proc model::phase_cycles {rec clog d_div rst tdco} {
    if {![file readable $clog]} { error "model: no code record $clog" }
    set fh [open $clog]; set text [read $fh]; close $fh
    set d0 [dict create]
    foreach d [dict get $rec D] { dict set d0 [lindex $d 0] [lindex $d 1] }
    # every div_r falling edge, from the D lines (E2 + d_div, E2 two periods after E0)
    foreach d [dict get $rec D] {
        set tf [expr {[lindex $d 1] + 2e12 * $tdco + $d_div}]
        if {abs($tf - $rst) < 50} { error [format "model: a div_r falling edge at %.1f ps, within 50 ps of the reset's release at %.1f ps" $tf $rst] }
    }
    set out {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] ne "C" || [llength $f] != 7} { error "model: garbled code record '$line' in $clog" }
        lassign [lrange $f 1 end] n fall p c tf tx
        foreach v [list $n $fall $p $c] { if {![string is integer -strict $v] || $v < 0} { error "model: garbled code record '$line' in $clog" } }
        foreach v [list $tf $tx] { if {![string is double -strict $v] || [string match -nocase *n* $v]} { error "model: garbled code record '$line' in $clog" } }
        if {![dict exists $d0 $n]} { error "model: the code record's cycle at DCO edge $n has no divider record" }
        if {[llength $out] && $fall > 0 && [dict get [lindex $out end] fall] > 0 && $fall != [dict get [lindex $out end] fall] + 1} {
            error "model: divider cycle $fall follows cycle [dict get [lindex $out end] fall] in $clog"
        }
        lappend out [dict create n $n fall $fall p $p c $c t_fall $tf t_rise [expr {[dict get $d0 $n] + $d_div}] t_dtc $tx]
    }
    if {![llength $out]} { error "model: empty code record $clog" }
    return $out
}

# The divider cycles of a transistor run, as model::phase_cycles gives the model's: from div_r's
# rising and falling edges, the ratio on p at each rising edge, the DTC's rising edges and the
# logic's reset release rst (all s). A cycle runs from a rising edge of div_r to the next; its
# falling edge is the first in it, its DTC edge the one in it (none: t_dtc ""; the data's last
# rising edge starts no cycle). fall: the index of that falling edge among all falling edges
# after rst (0 before). Returns a list of dicts fall p t_rise t_fall t_dtc (ps). Fails on a
# cycle with no falling edge or two DTC edges, a ratio list of another length than the rising
# edges, or a falling edge within 50 ps of rst.
proc model::tr_cycles {rises falls ratios dtc rst} {
    if {[llength $ratios] != [llength $rises]} { error "model: [llength $ratios] ratios for [llength $rises] divider edges" }
    if {[llength $rises] < 2} { error "model: [llength $rises] divider edges, no whole cycle" }
    set after {}
    foreach t $falls {
        if {abs($t - $rst) < 50e-12} { error [format "model: a div_r falling edge at %.1f ps, within 50 ps of the reset's release at %.1f ps" [expr {$t * 1e12}] [expr {$rst * 1e12}]] }
        if {$t > $rst} { lappend after $t }
    }
    set out {}
    for {set k 0} {$k + 1 < [llength $rises]} {incr k} {
        set a [lindex $rises $k]; set z [lindex $rises $k+1]
        set tf [lmap t $falls { expr {$t > $a && $t < $z ? $t : [continue]} }]
        if {![llength $tf]} { error [format "model: the divider cycle from %.1f ps has no falling edge" [expr {$a * 1e12}]] }
        set tf [lindex $tf 0]
        set td [lmap t $dtc { expr {$t > $a && $t <= $z ? $t : [continue]} }]
        if {[llength $td] > 1} { error [format "model: the divider cycle from %.1f ps holds %d DTC edges" [expr {$a * 1e12}] [llength $td]] }
        set fall [expr {$tf > $rst ? [lsearch -exact -real $after $tf] + 1 : 0}]
        lappend out [dict create fall $fall p [lindex $ratios $k] t_rise [expr {$a * 1e12}] \
                         t_fall [expr {$tf * 1e12}] t_dtc [expr {[llength $td] ? [lindex $td 0] * 1e12 : ""}]]
    }
    return $out
}

# The mean period (s) of a clock from its rising edges (s, in order, none missed) in [t0, t1):
# the slope of a least-squares line through them against their count (loopmeas::mean_period,
# which the placement of the loop bench's reference uses too), at least nmin of them and 3.
# A transistor run's edges, interpolated between time points of up to 3.9 ps, scatter by up to
# 0.4 ps; a mean from the first and last edge alone carries their two errors. On the lead-in of
# a 3-cycle transistor loop run at tt (2026-12-21): 197.4597 ps from the edges of its last 10 ns
# by the first and last (the placement then), 197.4526 ps by the line, and the line from 2, 5,
# 10 or 17 ns on within 0.0002 ps of that.
proc model::period_lsq {edges t0 t1 nmin} {
    set w [lmap t $edges { expr {$t >= $t0 && $t < $t1 ? $t : [continue]} }]
    if {[llength $w] < max(3, $nmin)} { error "model: [llength $w] clock edges between $t0 and $t1 s, fewer than [expr {max(3, $nmin)}]" }
    loopmeas::mean_period $w 3
}

# The fall index (model::tr_cycles, model::phase_cycles) of the cycle whose DTC edge is at t
# (ps, within 0.01 ps); fails if no cycle's is.
proc model::cycle_of {cycles t} {
    foreach c $cycles {
        if {[dict get $c t_dtc] ne "" && abs([dict get $c t_dtc] - $t) < 0.01} { return [dict get $c fall] }
    }
    error [format "model: no divider cycle has its DTC edge at %.3f ps" $t]
}

# The first cycles of the model's phase step against the transistor run's (scripts/loop.tcl,
# step 4): both courses must be on the DTC edges of the same divider cycles, counted as the
# logic counts them (fall: the modulator's state there, loop_core's header), and run through
# the same ratios and DTC codes. tr, model: cycle lists (model::tr_cycles, model::phase_cycles);
# tr_falls, model_falls: the cycle of each compared edge 0..n in each run (model::cycle_of).
#   cycles  both runs' compared edges on the cycles a, a+1, .. a+n, a the transistor run's first
#   ratios  each of those cycles with the same ratio in both (and cycles a-3 .. a-1 where both
#           runs have them)
#   codes   the transistor run records no code; the delay of each cycle's DTC edge from its
#           div_r rising edge, transistor less model, must stay within tol_ps (10) of its mean
#           over the cycles. At the loop bench's channel (FCW 20.3125, a fraction of 5/16) the
#           code moves by 40 or 48 codes a cycle, over 60 ps, so a code pipeline one cycle apart
#           or another modulator state shows; the two DTC laws' gain and INL (a few ps over the
#           range) and the two DCO periods (12 of them, nearly the same each cycle, so mostly
#           in the mean) do not. A channel whose code moves less a cycle needs a smaller tol_ps.
# Returns a dict: cycle (a), ratios, codes (the model's, a .. a+n), delay_diff_ps (less its
# mean, each cycle), delay_mean_ps. Fails, saying where, on any miss.
proc model::phase_match {tr tr_falls model model_falls {tol_ps 10.0}} {
    if {[llength $tr_falls] < 2} { error "model: phase_match needs two compared edges or more" }
    set aim [lindex $tr_falls 0]
    set n [expr {[llength $tr_falls] - 1}]
    set want {}
    for {set k 0} {$k <= $n} {incr k} { lappend want [expr {$aim + $k}] }
    if {$tr_falls ne $want} { error "model: the transistor run's compared edges are in divider cycles $tr_falls, not $want" }
    if {$model_falls ne $want} {
        error "model: the model's compared edges are in divider cycles $model_falls, the transistor run's in $want"
    }
    foreach name {tr model} {
        set byf($name) [dict create]
        foreach c [set $name] { if {[dict get $c fall] > 0} { dict set byf($name) [dict get $c fall] $c } }
    }
    set ratios {}; set codes {}; set diffs {}
    for {set f [expr {$aim - 3}]} {$f <= $aim + $n} {incr f} {
        set in [expr {$f >= $aim}]
        foreach name {tr model} {
            if {$in && (![dict exists $byf($name) $f] || [dict get $byf($name) $f t_dtc] eq "")} {
                error "model: the [expr {$name eq "tr" ? "transistor run" : "model"}] has no DTC edge in divider cycle $f"
            }
        }
        if {!([dict exists $byf(tr) $f] && [dict exists $byf(model) $f])} continue
        set ptr [dict get $byf(tr) $f p]
        set pmo [dict get $byf(model) $f p]
        if {$ptr != $pmo} {
            error "model: divider cycle $f has ratio $ptr in the transistor run and $pmo in the model: the two runs are in different modulator states"
        }
        if {!$in} continue
        lappend ratios $pmo
        lappend codes [dict get $byf(model) $f c]
        lappend diffs [expr {([dict get $byf(tr) $f t_dtc] - [dict get $byf(tr) $f t_rise])
                             - ([dict get $byf(model) $f t_dtc] - [dict get $byf(model) $f t_rise])}]
    }
    set mean [expr {[tcl::mathop::+ {*}$diffs] / [llength $diffs]}]
    set rel [lmap d $diffs { expr {$d - $mean} }]
    set f $aim
    foreach d $rel {
        if {abs($d) > $tol_ps} {
            error [format "model: in divider cycle %d the DTC edge's delay from div_r differs %.2f ps from the runs' mean difference (%.2f ps, tolerance %.1f): another code reaches the DTC" $f $d $mean $tol_ps]
        }
        incr f
    }
    dict create cycle $aim ratios $ratios codes $codes delay_diff_ps $rel delay_mean_ps $mean
}

proc model::phase_step {fitted start integrator tdco step_ps cycles {dir ""} {aim ""}} {
    variable FREF
    variable root
    if {$dir eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "model::phase_step: no run folder" }
        set dir [file join $::env(SIGNOFF_DIR) phase_step]
    }
    file mkdir $dir
    foreach {v what} [list $tdco tdco $step_ps step_ps $cycles cycles $integrator integrator] {
        if {![string is double -strict $v]} { error "model::phase_step: $what '$v' is not a number" }
    }
    if {$tdco < 1e-10 || $tdco > 5e-10} { error "model::phase_step: tdco $tdco s is no DCO period" }
    if {$step_ps <= -100 || $step_ps >= 100} { error "model::phase_step: step $step_ps ps outside +-100 ps" }
    if {$cycles < 1 || $cycles > 400} { error "model::phase_step: cycles $cycles outside 1..400" }
    if {$aim ne "" && (![string is integer -strict $aim] || $aim < 3 || $aim > 400)} {
        error "model::phase_step: aim '$aim' is no divider cycle after the modulator's first step (3..400)"
    }
    set band [dict get $start band]
    # FINE_CFG as the loop bench's preset start has it (scripts/loop.tcl, compile_logic): the
    # model's FINE_REF and the kf of the fitted DCO law at the band, unless the start gives them
    variable FINE_REF
    if {![dict exists $start fine_ref]} { dict set start fine_ref $FINE_REF }
    if {![dict exists $start kf]} { dict set start kf [preset_kf [dict get $fitted dco] $band] }
    set vvp [build_logic [file join $dir rtl] [logic_params $start $integrator]]
    # the DCO law scaled so that the preset's integer code runs at tdco
    set fn [expr {floor($integrator)}]
    set fscale [expr {1.0 / ($tdco * [char::dco_f [dict get $fitted dco] $band $fn])}]
    # set-up: no reference, to 21 ns; the DCO's period there, before the loop starts. The
    # oscillator's period at a given scale moves with the solver's step pattern (one rescale
    # left it -20 to +97 ppm off, 0.1 to 0.4 ps a reference cycle, in the loop bench's runs
    # of 2026-12-21), so the set-up is repeated with the scale corrected until the period is
    # within 5 ppm of tdco (0.02 ps a cycle), at most five times
    set cpu0 0
    for {set k 0} {$k < 5} {incr k} {
        set log [file join $dir setup.rec]
        lassign [run $dir setup [deck $fitted $vvp [dict create fscale $fscale tstop 21n log $log]] $log] rec c
        set cpu0 [expr {$cpu0 + $c}]
        set per [dco_period $rec 3000 21000]
        set fscale [expr {$fscale * $per / $tdco}]
        if {abs($per / $tdco - 1) <= 5e-6} break
    }
    # the run: edge 0 on the first DTC edge after 22 ns, or (aim) on that of divider cycle aim
    # counted as the logic's clk_div domain counts them (loop_core's header), to tstop past the
    # next cycle's divider edge after the last reference edge
    set log [file join $dir run.rec]
    set clog [file join $dir run.clog]
    file delete -force $clog
    set o [dict create fscale $fscale log $log nref [expr {$cycles + 1}] ref_lead_ps $step_ps clog $clog]
    if {$aim eq ""} {
        dict set o ref_after_ps 22000
        dict set o tstop [format %.4gn [expr {22 + 4.0 * ($cycles + 2) + 1}]]
    } else {
        dict set o ref_fall $aim
        dict set o tstop [format %.4gn [expr {3 + 4.0 * 1.01 * ($aim + $cycles + 3)}]]
    }
    lassign [run $dir run [deck $fitted $vvp $o] $log] rec cpu1
    set per2 [dco_period $rec 3000 21000]
    set errs [meas::errors $rec]
    if {[llength $errs] < $cycles + 1} { error "model::phase_step: [llength $errs] reference edges, not [expr {$cycles + 1}]" }
    # the divider cycles (model::phase_cycles) and the cycle of each compared DTC edge
    set fh [open [file join $root bench model.sp]]; set msp [read $fh]; close $fh
    set rst [rst_release $msp [dict get $fitted vdd]]
    set cyc [phase_cycles $rec $clog [dict get $fitted d_div_ps] [expr {$rst * 1e12}] $tdco]
    set falls [lmap r [lrange [dict get $rec R] 0 $cycles] { cycle_of $cyc [lindex $r 2] }]
    if {$aim ne "" && [lindex $falls 0] != $aim} {
        error "model::phase_step: edge 0 is on the DTC edge of divider cycle [lindex $falls 0], not the aimed $aim"
    }
    variable last_phase_step
    set last_phase_step [dict create cpu_s [expr {$cpu0 + $cpu1}] dco_err_ppm [expr {($per2 / $tdco - 1) * 1e6}] \
                             cycles $cyc falls $falls]
    lrange $errs 0 $cycles
}

# ---- characterisation (step 1) ----

# The channels the bench uses: the spur's near-integer channel (cold start and spur), a
# fractional one for the relock run and the second cold start (the residue's cancellation),
# and the lowest and highest for the bandwidth.
namespace eval model {
    variable FCW_SPUR   [expr {20 + 1.0 / 128}]
    variable FCW_RELOCK 20.3125
    variable FCW_FRAC   20.3125
    variable FCW_LO     16.0
    variable FCW_HI     24.0
    variable DTC_CODES  {0 175 88}
    variable DCO_BANDS1 {32 48 63}
}

# The band whose centre is nearest to frequency f by a fitted law (0..63).
proc model::band_for {law f} {
    set best 0; set bd 1e30
    for {set b 0} {$b < 64} {incr b} {
        set d [expr {abs(log([char::dco_f $law $b 128] / $f))}]
        if {$d < $bd} { set bd $d; set best $b }
    }
    return $best
}

# Short transistor runs at this corner and the fits; returns the fitted dict, printing every
# fitted number. dir: the run folder.
proc model::characterise {dir header netlist vdd cwire} {
    variable FREF
    variable FCW_SPUR
    variable FCW_LO
    variable FCW_HI
    variable DTC_CODES
    variable DCO_BANDS1
    set tdtc [expr {1.0 / ($FCW_SPUR * $FREF)}]
    # the DTC (the longest run) on one thread, the DCO and the detector on the other. Its
    # largest step: 2.5 ps at 0.7 V and below; at ff (0.735 V) a step of 2 or 2.5 ps stops
    # the run early without a message (at 7.6 and 1.3 ns), so 1.5 ps there. A 4 ps step (0.72
    # of the CPU) moved the fitted DTC gain by +0.08 % and d0 by +0.6 ps at tt, and with them
    # the loop runs' course: relock_us 1.224 in place of 0.712 (model bench at tt, 2026-12-21).
    set tmax [expr {$vdd > 0.72 ? 1.5e-12 : 2.5e-12}]
    set dfields [list @TDCO@ [format %.6e $tdtc] @NRAT@ 20 @CODES@ [char::dtc_code_lines $DTC_CODES $tdtc $vdd 2 20] \
        @CODELIST@ $DTC_CODES @TMAX@ $tmax]
    set hdtc [char::start $dir dtc [char::deck model_dtc.sp $header $netlist [concat $dfields {@SOLVER@ klu}] pg]]
    # KLU, else (no operating point with it: seen with the DTC's CG1 at K = 5) the default
    # solver, said in the output; the operating point is known within seconds, so the DCO
    # and detector runs start after it
    if {[char::wait_op [file join $dir dtc.log]] eq "failed"} {
        catch {char::finish $hdtc}
        file rename -force [file join $dir dtc.log] [file join $dir dtc_klu.log]
        puts "# dtc: KLU found no operating point (dtc_klu.log): run again with the default sparse solver"
        set hdtc [char::start $dir dtc [char::deck model_dtc.sp $header $netlist [concat $dfields {@SOLVER@ {}}] pg]]
    }
    set logs [char::run_decks $dir [list \
        dco1 [char::deck model_dco.sp $header $netlist [list @BANDS@ $DCO_BANDS1 \
                  @FINES@ [lrepeat [llength $DCO_BANDS1] 128] @TSTOPS@ [lrepeat [llength $DCO_BANDS1] 3e-9]]] \
        bbpd [char::deck model_bbpd.sp $header $netlist {}]] 1]
    set pts [char::points [dict get $logs dco1] dco_point]
    set law [char::fit_dco $pts [expr {$FCW_SPUR * $FREF}] 1]
    # the channels' bands: centre (if not measured) and fine 176 for Hz a code
    set bands {}; set fines {}
    foreach fcw [list $FCW_LO $FCW_SPUR $FCW_HI] {
        set b [band_for $law [expr {$fcw * $FREF}]]
        if {$b ni $DCO_BANDS1 && $b ni $bands} { lappend bands $b; lappend fines 128 }
        lappend bands $b; lappend fines 176
    }
    # each point's stop: 0.3 ns and eight periods by the band law (bench/model_dco.sp)
    set tstops [lmap b $bands { format %.4e [expr {min(3e-9, 0.3e-9 + 8.0 / [char::dco_f $law $b 128])}] }]
    set logs2 [char::run_decks $dir [list dco2 [char::deck model_dco.sp $header $netlist \
        [list @BANDS@ $bands @FINES@ $fines @TSTOPS@ $tstops]]] 1]
    lappend pts {*}[char::points [dict get $logs2 dco2] dco_point]
    set law [char::fit_dco $pts [expr {$FCW_SPUR * $FREF}]]
    set blog [dict get $logs bbpd]
    set skew [char::value $blog bbpd_skew_ps]
    set late [char::value $blog bbpd_late_ps]
    set dlog [char::finish $hdtc]
    set tck [expr {[char::value $dlog dtc_tdco_ps]}]
    if {abs($tck / $tdtc - 1) > 1e-3} { error "model: the DTC deck's clock ran at [expr {$tck * 1e12}] ps, not [expr {$tdtc * 1e12}]" }
    set dtc [char::fit_dtc [char::points $dlog dtc_point] $tck]
    set ddiv [char::value $dlog dtc_div_ps]
    # the DCO points against the law
    set worst 0.0
    foreach p $pts {
        lassign $p b f hz
        set e [expr {[char::dco_f $law $b $f] / $hz - 1}]
        if {abs($e) > abs($worst)} { set worst $e }
        puts [format "dco_point: band %d fine %d %.4f GHz, law %+.3f %%" $b $f [expr {$hz / 1e9}] [expr {$e * 100}]]
    }
    foreach p [char::points $dlog dtc_point] {
        lassign $p c d
        puts [format "dtc_point: code %d delay %.2f ps" $c $d]
    }
    dict with law {
        puts "# DCO law (transistor DCO, this corner): f(b, fine) = 1/(Tc(b) + kT(b)*(fine - 128)), Tc(b) = per_b0 + per_b1*b + per_b2*b^2, kT(b) = kper0 + kper1*b"
        puts [format "fit_per_b0_ps = %.4f" [expr {$per_b0 * 1e12}]]
        puts [format "fit_per_b1_ps = %.5f" [expr {$per_b1 * 1e12}]]
        puts [format "fit_per_b2_fs = %.5f" [expr {$per_b2 * 1e15}]]
        puts [format "fit_kper0_fs = %.5f" [expr {$kper0 * 1e15}]]
        puts [format "fit_kper1_fs = %.6f" [expr {$kper1 * 1e15}]]
    }
    puts [format "fit_kdco_spur_band_mhz = %.4f" [expr {[char::dco_kdco $law [band_for $law [expr {$FCW_SPUR * $FREF}]]] / 1e6}]]
    puts [format "fit_dco_worst_pct = %.3f" [expr {$worst * 100}]]
    puts "# DTC law (transistor pg, DTC and bias, this corner): D(c) = d0 - kg*c*Tdco/128 + inl(c), from E12"
    puts [format "fit_dtc_d0_ps = %.2f" [dict get $dtc d0_ps]]
    puts [format "fit_dtc_kg = %.5f" [dict get $dtc kg]]
    puts [format "fit_dtc_step_ps = %.4f" [dict get $dtc step_ps]]
    puts [format "fit_dtc_inl_pp_ps = %.3f" [dict get $dtc inl_pp_ps]]
    puts "# inl at codes 0 44 88 132 175 (ps): [lmap v [dict get $dtc inl] {format %.3f $v}]"
    puts [format "fit_bbpd_skew_ps = %.3f" $skew]
    puts [format "fit_bbpd_late_ps = %.2f" $late]
    puts [format "fit_div_ps = %.2f" $ddiv]
    if {abs($worst) > 0.003} { error "model: the DCO law misses a measured point by [format %.2f [expr {$worst * 100}]] %" }
    fitted_from $law $dtc $skew $late $ddiv $vdd $cwire
}

# ---- the loop runs (step 3) ----

namespace eval model {
    variable TREF0 5e-9          ;# the reference's first edge in the cold-start runs
    variable CTRL_EDGE 4         ;# the edge that takes CTRL (FCW and FINE_CFG before it)
    # the detector-input jitter for the bandwidth (ps rms), an estimate: the plan's budget
    # terms, no .noise run behind them yet (the DCO's accumulated jitter over one reference
    # period at the plan's FoM of -160 dBc at 4 mW and 5 GHz; DTC and PG; detector and
    # reference). A lower sigma gives a higher bandwidth, so the estimate leans that way.
    variable SIGMA_TERMS {dco_4ns 0.32 dtc_pg 0.5 bbpd_ref 0.4}
}

# The tracking gains at a channel, as the chip has them after a cold start (review cases R6,
# R19; rtl/rufel_bscale.sv): the registers keep their reset values (TRK_BETA, TRK_ALPHA, read
# from rtl/rufel_pkg.sv), the chip team writes FINE_REF, the band search's fine-step count kf
# (fine 0 less fine 255 over 32 reference cycles, in Johnson steps of 2 DCO cycles) where
# TRK_BETA was set: FINE_REF = 14, the typical DCO's kf at the band of 5.0 GHz (9.2 at 4.0 GHz
# and 20.8 at 6.0 GHz; model bench at tt, 2026-12-20). The logic then tracks with both gains
# scaled, in its fixed point (model::bscale_r, model::bscale_gain):
#   R         = floor(256*FINE_REF/kf)   (r = R/256, Q4.8; R = 4095 where FINE_REF/kf >= 16)
#   beta_trk  = floor(TRK_BETA*R/256)    (the registers' Q.20 integers, clamped to 2^28 - 1)
#   alpha_trk = floor(TRK_ALPHA*R/256)
# FINE_REF = 0 leaves both as written. kf is the count this corner's DCO gives at the
# channel's band (the fitted law, rounded to a whole count). Returns a dict: trk_beta
# trk_alpha (the registers) fine_ref kf r r_q8 beta_trk alpha_trk (as the logic applies them;
# all gains in fine codes a decision) kdco f0 band (kdco: this corner's fitted Hz a code
# there, which the loop then has).
namespace eval model { variable FINE_REF 14 }
proc model::reg_reset {name} {
    variable root
    set fh [open [file join $root rtl rufel_pkg.sv]]; set t [read $fh]; close $fh
    set re [string map [list NAME $name] {RST_NAME\s*=\s*28'h([0-9A-Fa-f_]+)}]
    if {![regexp $re $t -> hex]} {
        error "model: no RST_$name in rtl/rufel_pkg.sv"
    }
    expr {[scan [string map {_ ""} $hex] %x] / 1048576.0}
}
# r = FINE_REF/kf as rufel_bscale divides it: the Q4.8 integer R, truncated (its restoring
# division gives floor(256*FINE_REF/kf)), 4095 where FINE_REF/kf >= 16. Both are the logic's
# 10-bit fields, 1..1023 here (0 means no scaling: the caller's case).
proc model::bscale_r {fine_ref kf} {
    foreach {v n} [list $fine_ref FINE_REF $kf kf] {
        if {![string is integer -strict $v] || $v < 1 || $v > 1023} { error "model: $n = '$v' is not a count in 1..1023" }
    }
    if {256 * $fine_ref >= 4096 * $kf} { return 4095 }
    expr {(256 * $fine_ref) / $kf}
}
# A gain register x (the Q.20 integer, 28 bits) times R (Q4.8) as rufel_bscale's scale():
# the product's 8 bits below dropped, clamped to 2^28 - 1.
proc model::bscale_gain {x R} {
    if {![string is wideinteger -strict $x] || $x < 0 || $x >= (1 << 28)} { error "model: gain register '$x' is not a 28-bit integer" }
    if {![string is integer -strict $R] || $R < 0 || $R > 4095} { error "model: r = '$R' is not a Q4.8 code in 0..4095" }
    set prod [expr {wide($x) * $R}]
    expr {$prod >= (wide(1) << 36) ? (1 << 28) - 1 : $prod >> 8}
}
proc model::track_gains {fitted fcw} {
    variable FREF
    variable FINE_REF
    set law [dict get $fitted dco]
    set f0 [expr {$fcw * $FREF}]
    set b [band_for $law $f0]
    set kd [char::dco_kdco $law $b]
    set kf [expr {round(([char::dco_f $law $b 0] - [char::dco_f $law $b 255]) * 16 / $FREF)}]
    if {$kf < 1} { error "model: the fine step counts $kf at band $b" }
    set xb [expr {wide(round([reg_reset TRK_BETA] * 1048576))}]
    set xa [expr {wide(round([reg_reset TRK_ALPHA] * 1048576))}]
    if {$FINE_REF == 0} {
        set R 256; set yb $xb; set ya $xa
    } else {
        set R [bscale_r $FINE_REF $kf]
        set yb [bscale_gain $xb $R]
        set ya [bscale_gain $xa $R]
    }
    dict create trk_beta [expr {$xb / 1048576.0}] trk_alpha [expr {$xa / 1048576.0}] \
        fine_ref $FINE_REF kf $kf r [expr {$R / 256.0}] r_q8 $R \
        beta_trk [expr {$yb / 1048576.0}] alpha_trk [expr {$ya / 1048576.0}] kdco $kd f0 $f0 band $b
}

# rufel_logic and the writer (model/model_cosim.sv) under Icarus, from rtl/Makefile's source
# list; returns the image. A test may add its own files and top (tests/model/test_readback.tcl).
proc model::build_writer {dir {top model_cosim} {extra {}}} {
    variable root
    set fh [open [file join $root rtl Makefile]]; set mk [read $fh]; close $fh
    if {![regexp {LOGIC_SRC\s*:=\s*((?:[^\n]*\\\n)*[^\n]*)} $mk -> src]} { error "model: no LOGIC_SRC in rtl/Makefile" }
    set src [regexp -all -inline {\S+\.sv} $src]
    if {[llength $src] < 3} { error "model: rtl/Makefile's LOGIC_SRC lists [llength $src] files" }
    file mkdir $dir
    set vvp [file join $dir $top.vvp]
    file delete -force $vvp
    set files [lmap f $src {file join $root rtl $f}]
    lappend files [file join $root model model_cosim.sv] {*}$extra
    if {[catch {exec iverilog -g2012 -s $top -o $vvp {*}$files 2>@1} out]} {
        error "model: building the logic failed: $out"
    }
    return $vvp
}

# A register write for the writer: +wrN:CYCLE:ADDR:DATA.
proc model::wr {n cycle addr data} { format "+wr%d:%d:%02x:%08x" $n $cycle $addr $data }

# A cold start at fcw to tstop (s), as the start-up contract (rtl/rufel_pkg.sv) has a chip
# team write it: FCW, FINE_CFG, CTRL = 0x31 (then more writes {cycle addr data ...} if
# given). Returns {deck-text record-file}.
# Two optional moves of the divided clock's phase against the reference (the start-phase
# cases, scripts/model_cases.tcl); at 0 and {} the deck is as without them:
#   late_ps  the DCO's enable follows dco_en late_ps later (an XSPICE buffer in the deck): the
#            DCO starts that much later against the reference, so every divider edge after
#            it comes about late_ps*f(band at the start)/f later
#   hold     {t_ps width_ps ...}: the DCO's enable is held low from each t_ps for its width_ps
#            (a B-source gate, 10 ps ramps; in time order, apart): the DCO stops and starts
#            again, so every DCO edge after it comes about width_ps later: a phase step of the
#            divided clock (the model's DCO, held, settles a quarter period before a rising
#            crossing, the nearer one forward or back, and rises a quarter period after en:
#            the step is width_ps less up to half a period or more by up to a quarter, exact
#            where the gate starts half a period before a crossing: model::preset_align)
# ctrl_edge (optional, "" for CTRL_EDGE): the edge that takes CTRL, FCW and FINE_CFG on the
# two edges before it, counted as the logic's register port counts them (model::edge_time).
# setup (optional, {cycle addr data ...}): the start's writes in place of those three (a
# preset start: model::preset_writes; fcw and ctrl_edge then unused), before the writes of more.
# The writer (model/model_cosim.sv) gives the logic's divider hold dh on the bit where
# rufel_cosim has bias_en: the deck's tie of the core's dh input is taken out and that bit
# wired to it as d_dh (bench/model.sp).
proc model::cold_deck {fitted dir tag fcw tstop {more {}} {late_ps 0} {hold {}} {ctrl_edge ""} {setup {}}} {
    variable FREF
    variable TREF0
    variable CTRL_EDGE
    variable TMAX
    variable FINE_REF
    if {![string is double -strict $late_ps] || $late_ps < 0 || $late_ps > 20000} {
        error "model::cold_deck: late_ps '$late_ps' outside 0..20000 ps"
    }
    set en_src dco_en
    set en {}
    if {$late_ps > 0} {
        set d [format %.6e [expr {$late_ps * 1e-12}]]
        lappend en "aen_late d_dco_en d_dco_en_late m_en_late" \
            ".model m_en_late d_buffer rise_delay=$d fall_delay=$d input_load=0" \
            "aen_late_o \[d_dco_en_late\] \[dco_en_late\] m_dac" "cen_late dco_en_late 0 {cwire}"
        set en_src dco_en_late
    }
    if {[llength $hold]} {
        if {[llength $hold] % 2} { error "model::cold_deck: hold '$hold' is not {t_ps width_ps ...}" }
        set pwl "0 0"
        set tprev 0.0
        foreach {th wh} $hold {
            foreach v [list $th $wh] {
                if {![string is double -strict $v]} { error "model::cold_deck: hold '$hold' is not pairs of numbers" }
            }
            if {$th <= $tprev || $wh <= 0 || $wh > 20000 || ($th + $wh) * 1e-12 >= $tstop} {
                error "model::cold_deck: hold '$hold' outside the run, out of order, overlapping or wider than 20000 ps"
            }
            set t1 [expr {$th * 1e-12}]
            set t2 [expr {($th + $wh) * 1e-12}]
            append pwl [format " %.6e 0 %.6e 1 %.6e 1 %.6e 0" $t1 [expr {$t1 + 10e-12}] $t2 [expr {$t2 + 10e-12}]]
            set tprev [expr {$th + $wh + 10.0}]
        }
        lappend en "vhold hold 0 pwl($pwl)" "bhold en_g 0 v={v($en_src)*(1-v(hold))}"
        set en_src en_g
    }
    lappend en "rdcoen $en_src en 100"
    set vvp [build_writer [file join $dir $tag.rtl]]
    # FCW, FINE_CFG, then CTRL = run + lms_en + irq_en; every other register at its reset
    if {$ctrl_edge eq ""} { set ctrl_edge $CTRL_EDGE }
    if {![string is integer -strict $ctrl_edge] || $ctrl_edge < 4} { error "model::cold_deck: ctrl_edge '$ctrl_edge' below 4" }
    if {![llength $setup]} {
        set setup [list [expr {$ctrl_edge - 2}] 2 [q $fcw 16 32] [expr {$ctrl_edge - 1}] 15 $FINE_REF \
                       $ctrl_edge 1 0x31]
    }
    if {[llength $setup] % 3} { error "model::cold_deck: setup '$setup' is not {cycle addr data ...}" }
    set w {}
    set n 0
    foreach {c a d} [concat $setup $more] {
        if {![string is integer -strict $c] || $c < 1} { error "model::cold_deck: write cycle '$c' is not an edge from 1" }
        lappend w [wr $n $c $a $d]; incr n
    }
    set sa [join [lmap a [concat [list $vvp] $w] {format {"%s"} $a}] " "]
    set log [file join $dir $tag.rec]
    set text [deck $fitted $vvp [dict create tstop [format %.6g $tstop] log $log \
        nref [expr {int(($tstop - $TREF0) * $FREF) + 1}] tref0_ps [expr {$TREF0 * 1e12}] \
        en [join $en \n] stop 1]]
    # the writer in place of rufel_cosim, its dh (bias_en's bit) on the core's dh input
    set text [regsub {\.model rufel_logic d_cosim [^\n]*\n\+ sim_args=\[[^\n]*\]} $text \
        ".model rufel_logic d_cosim simulation=\"ivlng\" delay=5e-12 irreversible=1\n+ sim_args=\[$sa\]"]
    if {[regsub -all {d_dco_en d_bias_en d_lock} $text {d_dco_en d_dh d_lock} text] != 1} {
        error "model::cold_deck: bench/model.sp's logic output has not one 'd_dco_en d_bias_en d_lock'"
    }
    if {[regsub -all -line {^(vdh_tie|adh_tie) .*\n} $text {} text] != 2} {
        error "model::cold_deck: bench/model.sp has not the two lines that tie the core's dh low (vdh_tie, adh_tie)"
    }
    list $text $log
}

# A cold deck {text log} with the logic's register readback on (model/model_cosim.sv's
# +rb:FILE, STATUS and RB_G polled): returns {text log rbfile}. Fails if the deck has no
# writer card to take it.
proc model::with_readback {deck dir tag} {
    lassign $deck text log
    set rb [file join $dir $tag.rb]
    lower_ok $rb
    file delete -force $rb
    set re {(\.model rufel_logic d_cosim simulation="ivlng"[^\n]*\n\+ sim_args=\[[^\n]*"\+wr0:[^\n]*)\]}
    if {![regsub $re $text "\\1 \"+rb:$rb\"\]" text]} { error "model: no register writer in the $tag deck for the readback" }
    list $text $log $rb
}

# A cold deck {text log ...} whose writer stops the run once its outcome is known
# (model/model_cosim.sv): lock_n > 0, when the lock flag has been high on lock_n reference
# edges in a row after the last write; fail 1, when a STATUS read gives FAILED. Returns the
# deck with the writer's card given +stop_lock:N and +stop_fail. Fails if the deck has no
# writer card or no stop node.
proc model::with_stop {deck lock_n fail} {
    set text [lindex $deck 0]
    if {![string is integer -strict $lock_n] || $lock_n < 0} { error "model::with_stop: lock_n '$lock_n' is no count" }
    if {[string first "stop when v(stop)" $text] < 0} { error "model::with_stop: the deck has no stop node" }
    set a {}
    if {$lock_n > 0} { append a " \"+stop_lock:$lock_n\"" }
    if {$fail} { append a " \"+stop_fail\"" }
    set re {(\.model rufel_logic d_cosim simulation="ivlng"[^\n]*\n\+ sim_args=\[[^\n]*"\+wr0:[^\n]*)\]}
    if {![regsub $re $text "\\1$a\]" text]} { error "model::with_stop: no register writer in the deck" }
    lreplace $deck 0 0 $text
}

# Whether a run's divider ran at fcw over its last n intervals (meas::mean_ratio within a
# tenth of one carry, 0.1/n, of fcw); prints prefix_ratio_mean. A run too short fails.
proc model::channel_ok {prefix rec fcw n} {
    set m [meas::mean_ratio $rec $n]
    puts [format "%s_ratio_mean = %.6f" $prefix $m]
    set ok [expr {abs($m - $fcw) < 0.1 / $n}]
    if {!$ok} {
        puts [format "# %s: the divider's mean ratio over its last %d intervals is %.6f, not the FCW written, %.6f" $prefix $n $m $fcw]
    }
    return $ok
}

# channel_ok, where a run too short for the window prints why and counts as off its channel
# (a run stopped early in FAILED may be).
proc model::channel_try {prefix rec fcw n} {
    if {[catch {channel_ok $prefix $rec $fcw $n} ok]} {
        puts "# $prefix: no channel check ($ok): the run's figure is withheld"
        return 0
    }
    return $ok
}

# The LMS clamps of g, {G_MIN G_MAX}, from G_MIN_Q and G_MAX_Q (Q2.14) in rtl/rufel_pkg.sv.
proc model::g_clamps {{pkg ""}} {
    variable root
    if {$pkg eq ""} { set pkg [file join $root rtl rufel_pkg.sv] }
    if {![file readable $pkg]} { error "model: no $pkg" }
    set fh [open $pkg]; set t [read $fh]; close $fh
    set out {}
    foreach n {G_MIN_Q G_MAX_Q} {
        if {![regexp [string map [list NAME $n] {NAME\s*=\s*16'd(\d+)\s*;}] $t -> v]} { error "model: no $n (16'd...) in $pkg" }
        lappend out [expr {$v / 16384.0}]
    }
    if {[lindex $out 0] >= [lindex $out 1]} { error "model: G_MIN_Q is not below G_MAX_Q in $pkg" }
    return $out
}

# The readback's figures of a run (prefix_*): the g in use (RB_G) at the lock flag's rise
# t_lock (ps; "" when the flag did not rise) and at the run's end, the right g of the corner's
# fitted DTC law (meas::g_right), cal_fail (1 if any STATUS read had it), the state at the
# end. A read comes every second reference cycle: the g "at the lock flag" is the last read
# at or before its rise.
proc model::readback_figures {prefix rbfile fitted t_lock} {
    set rb [meas::read_readback $rbfile]
    set gr [meas::g_right [dict get $fitted dtc kg]]
    lassign [g_clamps] gmin gmax
    set g_end [lindex [dict get $rb G] end 2]
    set st_end [meas::status_fields [lindex [dict get $rb S] end 2]]
    puts "# $prefix readback (register port, STATUS and RB_G every second cycle): right g = 1/kg of the fitted DTC law ([format %.5f [dict get $fitted dtc kg]]); the LMS clamps [format %.4f $gmin]..[format %.4f $gmax] (rtl/rufel_pkg.sv)"
    puts [format "%s_g_right = %.4f" $prefix $gr]
    puts [format "%s_g_right_in_clamps = %d" $prefix [expr {$gr > $gmin && $gr < $gmax}]]
    if {$t_lock ne ""} {
        set gl [meas::rb_at $rb G $t_lock]
        set sl [meas::status_fields [meas::rb_at $rb S $t_lock]]
        puts "# $prefix readback at the lock flag ([format %.3f [expr {$t_lock / 1e6}]] us): state before it [dict get $sl state_name]"
        puts [format "%s_g_lock = %.4f" $prefix $gl]
        puts [format "%s_g_lock_err_pct = %.3f" $prefix [expr {($gl / $gr - 1) * 100}]]
    } else {
        puts "# $prefix readback: no lock flag, no g at lock"
    }
    puts [format "%s_g_end = %.4f" $prefix $g_end]
    puts [format "%s_g_end_err_pct = %.3f" $prefix [expr {($g_end / $gr - 1) * 100}]]
    puts [format "%s_cal_fail = %d" $prefix [meas::ever_set $rb 7]]
    puts [format "%s_band_fail = %d" $prefix [meas::ever_set $rb 6]]
    puts "# $prefix readback at the end: state [dict get $st_end state_name]"
    puts [format "%s_state_end = %d" $prefix [dict get $st_end state]]
}

# Time (ps) of reference edge n as the writer (model/model_cosim.sv) and the logic's clk_ref
# domain count them: edge 1 is the first that the logic's register port takes, LOGIC_SYNC
# edges after the first reference edge after rst_n rises (the logic's reset synchroniser; a
# write on an edge before it was lost, so every cold start ran at the reset FCW 20.0).
namespace eval model { variable LOGIC_SYNC 2 }
proc model::edge_time {n} {
    variable TREF0
    variable FREF
    variable LOGIC_SYNC
    expr {($TREF0 + ($n - 1 + $LOGIC_SYNC) / $FREF) * 1e12}
}

# Run model decks {tag {text log} ...} two at a time; returns {tag {records cpu_s end_s
# reason} ...} (model::check_log: where the run ended and, if its writer stopped it, why).
proc model::run_decks {dir decks} {
    set out {}
    set running {}
    set queue $decks
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $char::jobs && [llength $queue]} {
            set queue [lassign $queue tag tl]
            lassign $tl text log
            file delete -force $log
            lappend running [list $tag $log [char::start $dir $tag $text]]
        }
        set running [lassign $running first]
        lassign $first tag log h
        char::finish $h
        lassign [check_log [file join $dir $tag.log]] tend why
        lappend out $tag [list [meas::read_records $log] $char::cpu_of($tag) $tend $why]
    }
    return $out
}

proc model::env {name} {
    if {![info exists ::env($name)]} { error "model: $name is not set: run this bench through signoff" }
    return $::env($name)
}

# Step 3: the behavioural loop's runs, two at a time; prints their figures, returns their CPU
# (s). A run whose lock flag never rises prints no figure for its row (the row then fails);
# the others still print theirs.
#   cold    cold start (model/model_cosim.sv writes FCW, FINE_CFG, CTRL = 0x31) at FCW
#           20 + 1/128, to COLD_SPAN after the CTRL edge -> cold_lock_us; then, from the same
#           run, the spur after the chip's own calibration (band search, CALIBRATE on the
#           temporary fraction, g kept, this corner's DTC INL in the model): the DCO's phase
#           over the run's last two modulator periods (256 reference cycles), which must start
#           after the lock flag's rise and hold the time error within 10 ps -> spur_dbc
#   frac    the same cold start at FCW_FRAC = 20.3125 (residue steps of 5/16 of a DCO period,
#           a modulator period of 16 cycles), to COLD_SPAN after the CTRL edge: the time error
#           at the detector, t(dtc_out) - t(ref_clk), over the run's last FRAC_PERIODS
#           modulator periods (256 reference cycles; meas::lock_window), which must start
#           after its lock flag's rise -> frac_err_pp_ps
#           (its span), frac_err_peak_ps, frac_lock_us and the readback's frac_g_*. With the
#           DTC's code paired to the wrong divider edge (a ratio latency in the logic that the
#           divider does not have) the residue is left in: about one DCO period pk-pk
#   relock  relocks from a preset lock, from start phases across the reference period and at
#           the slowest fine step too (review R18): the logic's preset start at FCW_RELOCK with
#           its relock armed (model::preset_writes: the fitted law's band, fine code, g, kf
#           and band law), brought to lock (model::relock_decks: held, aligned to the
#           reference, released), its lock flag up within PL_LOCK_CYCLES of its CTRL edge;
#           then the gain registers back at their reset values, the divided clock's phase
#           moved by k/8 of the reference period (model::cold_deck's hold: the DCO's enable
#           held low k*500 ps from 100 ps after edge W - HOLD_BEFORE; k = 0 none) and FCW x
#           1.05 written on edge W = PL_CTRL_EDGE + PL_LOCK_CYCLES, to RELOCK_SPAN after it
#           -> relock_k<k>_us (model::relock_figure: the write to the lock flag's last rise);
#           the same from FCW_SLOW -> relock_slow_k<k>_us. relock_us is the worst (largest)
#           of them (model::relock_worst); a run with no figure leaves the row without one,
#           and says which phase.
# A run stops as soon as its outcome is known (model::with_stop; the writer prints why, and
# the figures say where the run ended): every run when a STATUS read gives FAILED, which the
# logic leaves only on an FCW write (a cold start that fails has no lock time, and a relock
# is timed from lock, so no run can give its figure after it); a relock run once its lock
# flag has been high after the FCW write on as many reference edges in a row as the channel
# check's window has divider intervals (two modulator periods) and RELOCK_MARGIN more. The
# cold run otherwise goes to its
# span: the spur's window is its last two modulator periods, about 1.2 us after the lock
# flag, and a window that starts at the flag reads the spur up to 6.5 dB apart (the CI run's
# records of commit 3d12bf2 cut there: tt -45.8 in place of -52.4 dBc).
#
# The slowest fine step: a second channel pair, FCW_SLOW = 16.25 -> 17.0625 (4.06 -> 4.27
# GHz), the +5 % relock whose bands have the slowest fitted step of the range at this corner
# (the step in Hz, kT*f^2 with kT nearly flat over the bands, grows with the band; the bench
# checks that it is below the channel's). Chosen over scaling the DCO law's kdco in the model
# card: a scaled card is a DCO that no corner has (its fine range shrinks with the step while
# the band step stays), while the pair keeps this corner's own law whole, and over the corners
# the bench's runs at each put it at that corner's slowest step. At tt its band 37 steps 0.588
# MHz a code at 4.06 GHz (the channel's band 46: 0.901 MHz at 5.08 GHz), 1.45e-4 of the
# frequency a code, the plan's slowest step over the corners (0.7 MHz at 5 GHz) being 1.4e-4
# (signoff sim at tt, 2026-12-21).
# The phases: PL_PHASES at the channel's step, PL_SLOW_PHASES at the slowest. Cost (the
# model bench at tt in make model-cases, 2026-12-21, PL_LOCK_CYCLES 300): a relock run 53 to 83
# CPU s, 71 s on average (the cold run 146 s), the two alignment runs 4 to 5 s each; the
# 8 + 4 runs took relock_cpu_s 862 s and the bench 812 s of wall time (13.5 minutes, with
# other jobs on the machine; 12.6 with the single relock run after a cold start before).
# 8 phases at the slowest step too would add about 250 CPU s, 2 minutes of wall time.
namespace eval model {
    # the model cases' C1 relock edge (scripts/model_cases.tcl): a cold start, then the write
    variable RL_EDGE 950
    # how long the cold and relock runs go on at most after the CTRL write and the FCW write:
    # past the rows' limits (4 and 1 us), so that a slower lock still gives its time
    variable COLD_SPAN 5.5e-6
    variable RELOCK_SPAN 2.0e-6
    # reference edges with the lock flag high, after the last write, that end a run (0: none):
    # the cold run none; a relock run 2 modulator periods of its new channel (the channel
    # check's window: 128 divider intervals at 21.328125, 32 at 17.0625) and RELOCK_MARGIN
    variable COLD_HOLD 0
    variable RELOCK_MARGIN 32
    # the frac run's window: 16 modulator periods of FCW_FRAC (256 reference cycles)
    variable FRAC_PERIODS 16
    variable FCW_SLOW 16.25
    # the preset start's CTRL edge (its writes on the 15 edges before it: model::preset_writes)
    # and the cycles from it to the relock's write, within which it must have raised its lock
    # flag (before the gains go back on edge W - 6): at tt 162 and 146 cycles after its CTRL
    # edge at 20.3125 and 16.25; from 146 to 243 at the model cases' R25 starts, where the
    # error after the release jumped by up to 32 ps (make model-cases at tt, 2026-12-21, with
    # 210: 22.8125 locked on edge 259, after its write), so scripts/model_cases.tcl sets 300
    # for its runs; the bench keeps 210 (CI run of commit 66735fe: every relock's preset start
    # locked in time at every corner)
    variable PL_CTRL_EDGE 16
    variable PL_LOCK_CYCLES 210
    # the preset start's alignment (model::preset_align): the held start's time error over
    # edges PL_CTRL_EDGE + PL_ALIGN_FROM .. + PL_ALIGN_TO (after the divider has taken the
    # FCW: up to 15 edges), the DCO's enable held low PL_ALIGN_GATE edges after the CTRL edge
    # (+100 ps), the loop released (CTRL = 0x35) PL_ALIGN_GATE + 2 edges after it
    variable PL_ALIGN_FROM 18
    variable PL_ALIGN_TO 33
    variable PL_ALIGN_GATE 34
    # the preset start's TRACK gains (fine codes; the logic scales them by FINE_REF/KF_PRESET),
    # ACQ_CYCLES 0 (straight to TRACK): from the aligned start (within a few ps) the half-code
    # step holds the phase, and 1/128 code an update takes out the preset code's rounding
    # (half a code at most) in tens of updates without a swing. Tried on the model (tt and ff
    # fits, working tree of 2026-12-21): the loop bench's 3/32 and 3/64 codes swung +-35 to
    # +-84 ps with a period of about 190 cycles; the reset 1/16 and 1/512 codes wandered +-70
    # ps; 1.5 and 1/64 codes locked at 20.3125 and 16.25 but at 16.875 (a fraction of 7/8) the
    # LMS kept going back to its slew and the flag never rose (make model-cases at tt). All
    # three back at their reset values (rtl/rufel_pkg.sv) on edges W - 6 .. W - 4, so that the
    # relock runs with the chip's gains.
    variable PL_TRK_BETA 0.5
    variable PL_TRK_ALPHA 0.0078125
    # the phase move starts 100 ps after edge W - HOLD_BEFORE (k*500 ps at most 3.5 ns: it
    # ends before the next reference edge)
    variable HOLD_BEFORE 3
    variable PL_PHASES {0 1 2 3 4 5 6 7}
    variable PL_SLOW_PHASES {0 2 4 6}
}

# The writes of the logic's preset start at fcw with its relock armed (the band law given in
# PRESET_LAW; rufel_pkg's register map), from the fitted DCO and DTC laws, CTRL on ctrl_edge:
#   FINE_CFG    FINE_REF | KF_PRESET << 16, KF_PRESET = model::preset_kf at the band, on edge
#               ctrl_edge - 15 (a FINE_CFG write takes effect 13 edges later)
#   ACQ_CYCLES 0, TRK_BETA PL_TRK_BETA, TRK_ALPHA PL_TRK_ALPHA   on edges ctrl_edge - 8 .. 6
#   FCW; BAND   the band whose fitted centre is nearest (model::band_for); PRESET_INT  the
#               fine code of fcw*FREF at that band by the law, rounded to a whole code; G  the
#               right g of the fitted DTC gain (meas::g_right); PRESET_LAW  C_PRESET =
#               round(16*f(band,128)/FREF) | SLOPE_PRESET = round(16*(f(band+1,128) -
#               f(band,128))/FREF) << 16 (at band 63 the difference to band 62): on the five
#               edges before ctrl_edge
#   CTRL        0x37 (run, hold, preset, lms_en, irq_en: the loop held) on ctrl_edge
# Returns a dict: band fine kf g c_preset slope_preset kdco (Hz a code at the band) writes
# {cycle addr data ...}. Fails on a fine code outside 0..255, a count outside 1..1023 or a
# ctrl_edge below 16.
proc model::preset_writes {fitted fcw ctrl_edge} {
    variable FREF
    variable FINE_REF
    variable PL_TRK_BETA
    variable PL_TRK_ALPHA
    if {![string is integer -strict $ctrl_edge] || $ctrl_edge < 16} { error "model::preset_writes: ctrl_edge '$ctrl_edge' below 16" }
    set law [dict get $fitted dco]
    set f [expr {$fcw * $FREF}]
    set b [band_for $law $f]
    set kt [expr {[dict get $law kper0] + [dict get $law kper1] * $b}]
    set fine [expr {round(128 + (1.0 / $f - 1.0 / [char::dco_f $law $b 128]) / $kt)}]
    if {$fine < 0 || $fine > 255} { error "model::preset_writes: FCW $fcw needs fine code $fine at band $b" }
    set kf [preset_kf $law $b]
    set c [expr {round(16 * [char::dco_f $law $b 128] / $FREF)}]
    # the top band has none above it: the difference to the band below stands in
    set b0 [expr {$b < 63 ? $b : 62}]
    set sl [expr {round(16 * ([char::dco_f $law [expr {$b0 + 1}] 128] - [char::dco_f $law $b0 128]) / $FREF)}]
    foreach {v n} [list $c C_PRESET $sl SLOPE_PRESET] {
        if {$v < 1 || $v > 1023} { error "model::preset_writes: $n counts $v, outside 1..1023" }
    }
    set g [meas::g_right [dict get $fitted dtc kg]]
    set e [expr {$ctrl_edge - 5}]
    set w [list [expr {$ctrl_edge - 15}] 0x0f [expr {$FINE_REF | ($kf << 16)}] \
               [expr {$ctrl_edge - 8}] 0x0a 0 [expr {$ctrl_edge - 7}] 0x08 [q $PL_TRK_BETA 20 32] \
               [expr {$ctrl_edge - 6}] 0x09 [q $PL_TRK_ALPHA 20 32] \
               $e 0x02 [q $fcw 16 32] [expr {$e + 1}] 0x03 $b [expr {$e + 2}] 0x04 [q $fine 20 32] \
               [expr {$e + 3}] 0x05 [q $g 14 32] [expr {$e + 4}] 0x18 [expr {$c | ($sl << 16)}] \
               $ctrl_edge 0x01 0x37]
    dict create band $b fine $fine kf $kf g $g c_preset $c slope_preset $sl \
        kdco [char::dco_kdco $law $b] writes $w
}

# The reset value of a 16-bit register field RST_NAME = 16'dN in rtl/rufel_pkg.sv.
proc model::reg_reset16 {name} {
    variable root
    set fh [open [file join $root rtl rufel_pkg.sv]]; set t [read $fh]; close $fh
    if {![regexp [string map [list NAME $name] {RST_NAME\s*=\s*16'd(\d+)\s*;}] $t -> v]} {
        error "model: no RST_$name (16'd...) in rtl/rufel_pkg.sv"
    }
    return $v
}

# The preset starts' alignment to the reference (model::relock_decks). The logic's preset
# start has one ACQUIRE gear and then TRACK (version 1, no gear shift), and from an arbitrary
# phase, up to 2 ns off, it does not lock (the model at ff in the working tree of 2026-12-21:
# with the reset ACQUIRE gains, 64 and 8 codes, the phase was caught in about 50 cycles with
# a +-35 ps cycle, and TRACK's gains then let the integrator's error run away at 4.7 ps a
# cycle; with 1.5 and 3/32 codes the phase slipped through the period). So each relock run's
# preset start is held (CTRL 0x37: the integrator, its fine code and the LMS frozen), the
# DCO's enable is held low for the width that brings its time error to zero, and then the
# loop is released (CTRL 0x35). The width comes from a short run of the same held start, to
# PL_ALIGN_TO edges after the CTRL edge, one for each {tag fcw} of pairs, both at once: the
# mean error e0 = t_dtc - t_ref over its edges PL_ALIGN_FROM .. PL_ALIGN_TO (unwrapped into
# one reference period), which must hold within 100 ps (the DCO at the preset code, the
# divider on the FCW). Up to the gate the relock runs are that run, edge for edge.
# The gate: with en low the model's DCO (model/dco_va.va) relaxes to the nearest whole cycle
# less a quarter and its first rising edge comes a quarter period T after en rises, so a gate
# whose en falls half a period before a rising crossing (its 10 ps ramp at mid-swing 5 ps
# after the gate's start) moves every later edge by width - T/4. It starts half a period
# before the first crossing (fitted from the run's divider edges and its period T there) at
# least 100 ps after edge PL_ALIGN_GATE after the CTRL edge, and width = ((-e0) mod tref) +
# T/4 (one reference period more if that is below 300 ps: the relaxation takes tens of ps).
# Returns {tag {t_ps width_ps e0_ps spread_ps cpu_s} ...}.
proc model::preset_align {fitted dir pairs} {
    variable PL_CTRL_EDGE
    variable PL_ALIGN_FROM
    variable PL_ALIGN_TO
    variable PL_ALIGN_GATE
    variable FREF
    set t_end [edge_time [expr {$PL_CTRL_EDGE + $PL_ALIGN_TO}]]
    set decks {}
    foreach {tag fcw} $pairs {
        set pre [preset_writes $fitted $fcw $PL_CTRL_EDGE]
        lappend decks $tag [cold_deck $fitted $dir $tag $fcw [expr {$t_end * 1e-12 + 3e-9}] {} 0 {} "" [dict get $pre writes]]
    }
    set res [run_decks $dir $decks]
    set t0 [edge_time [expr {$PL_CTRL_EDGE + $PL_ALIGN_FROM}]]
    set tref [expr {1e12 / $FREF}]
    set tmin [expr {[edge_time [expr {$PL_CTRL_EDGE + $PL_ALIGN_GATE}]] + 100.0}]
    set out {}
    foreach {tag fcw} $pairs {
        lassign [dict get $res $tag] rec cpu
        set e [align_errors $rec $t0 $t_end [expr {$PL_ALIGN_TO - $PL_ALIGN_FROM + 1}] $tref]
        set lo [tcl::mathfunc::min {*}$e]; set hi [tcl::mathfunc::max {*}$e]
        if {$hi - $lo > 100} {
            error [format "model::preset_align: %s's time error moves from %.1f to %.1f ps over edges %d..%d after the CTRL edge: the DCO is off its channel at the preset code, or the divider not yet on the FCW" \
                       $tag $lo $hi $PL_ALIGN_FROM $PL_ALIGN_TO]
        }
        set e0 [expr {[tcl::mathop::+ {*}$e] / [llength $e]}]
        # the DCO's period and its last divider edge in the window
        set T [expr {[dco_period $rec $t0 $t_end] * 1e12}]
        set last ""
        foreach d [dict get $rec D] { if {[lindex $d 1] <= $t_end} { set last [lindex $d 1] } }
        if {$last eq "" || $last < $t0} { error "model::preset_align: $tag has no divider edge in its window" }
        lappend out $tag [concat [align_gate $e0 $T $last $tmin $tref] [list $e0 [expr {$hi - $lo}] $cpu]]
    }
    return $out
}

# The alignment gate (model::preset_align) for a held start whose time error is e0 (ps), its
# DCO period T and one of its rising DCO edges at t_edge (ps), starting no earlier than tmin,
# reference period tref: {t_ps width_ps}. t_ps: half a period before the first rising edge
# t_edge + j*T (j whole) with t_ps + 5 >= tmin, less the gate ramp's 5 ps; width_ps: ((-e0)
# mod tref) + T/4, one tref more if below 300 ps.
proc model::align_gate {e0 T t_edge tmin tref} {
    foreach v [list $e0 $T $t_edge $tmin $tref] {
        if {![string is double -strict $v]} { error "model::align_gate: '$v' is not a number" }
    }
    if {$T <= 0 || $tref <= 0} { error "model::align_gate: periods $T and $tref must be positive" }
    set T [expr {double($T)}]
    set j [expr {int(ceil(($tmin + 5.0 + $T / 2 - $t_edge) / $T))}]
    set tg [expr {$t_edge + $j * $T - $T / 2 - 5.0}]
    set w [expr {fmod(fmod(-$e0, $tref) + $tref, $tref) + $T / 4}]
    if {$w < 300} { set w [expr {$w + $tref}] }
    list $tg $w
}

# The time errors t_dtc - t_ref (ps) of a run's reference edges in [t0, t1] (ps), each moved by
# whole reference periods tref to within half a period of the first (the DTC edge nearest a
# reference edge changes sides where the error is near half a period); exactly n of them,
# else it fails, as it does on an edge with no DTC edge beside it.
proc model::align_errors {rec t0 t1 n tref} {
    set e {}
    foreach r [dict get $rec R] {
        lassign $r k tr td
        if {$tr < $t0 - 1 || $tr > $t1 + 1} continue
        set x [expr {double($td) - $tr}]
        if {abs($x) > $tref} { error "model: reference edge $k at $tr ps has no DTC edge beside it" }
        if {[llength $e]} { set x [expr {$x + $tref * round(double([lindex $e 0] - $x) / $tref)}] }
        lappend e $x
    }
    if {[llength $e] != $n} { error "model: [llength $e] reference edges between $t0 and $t1 ps, not $n" }
    return $e
}

# The figure of one relock run: rec its records, t_hold (ps) where its phase move starts (the
# write's edge when it has none), t_wr the write's edge (ps), chan_ok whether its divider ran
# at its channels before and after the write (model::channel_try). Returns {us reason}: us
# from the write to the lock flag's last rise (meas::lock_time), or "-" and why there is none:
# the preset start's flag not up at t_hold, the run off its channels, or the flag not risen
# after the write and high to the end.
proc model::relock_figure {rec t_hold t_wr chan_ok} {
    if {$t_hold > $t_wr} { error "model::relock_figure: the phase move at $t_hold ps comes after the write at $t_wr ps" }
    set level 0
    foreach l [dict get $rec L] {
        lassign $l t v
        if {$t > $t_hold} break
        set level $v
    }
    if {$level != 1} { return [list - "the preset start had not locked by the phase move"] }
    if {!$chan_ok} { return [list - "the run is not at its channels before and after the write"] }
    if {[catch {meas::lock_time $rec $t_wr} lk]} { return [list - $lk] }
    list [format %.3f [expr {$lk / 1e6}]] ""
}

# The relock row's figure from its runs: tags the runs that were due, figs {tag us ...} (us
# from model::relock_figure: a number, or "-" for a run with none). Returns {tag us {}} of
# the largest when every run has a figure, else {"" "" tags-without}: then the row has none.
# Fails on no runs, a run due with no entry in figs, an entry for a run not due, or a figure
# that is neither a number nor "-".
proc model::relock_worst {tags figs} {
    if {![llength $tags]} { error "model::relock_worst: no relock runs" }
    if {[llength $figs] % 2} { error "model::relock_worst: figures '$figs' are not {tag us ...}" }
    foreach {t v} $figs {
        if {$t ni $tags} { error "model::relock_worst: a figure for $t, which is not one of the runs" }
        if {$v ne "-" && (![string is double -strict $v] || [string match -nocase *n* $v])} {
            error "model::relock_worst: $t's figure '$v' is not a number"
        }
    }
    set none {}
    set pairs {}
    foreach t $tags {
        if {![dict exists $figs $t]} { error "model::relock_worst: no figure for the run $t" }
        set v [dict get $figs $t]
        if {$v eq "-"} { lappend none $t } else { lappend pairs $t $v }
    }
    if {[llength $none]} { return [list "" "" $none] }
    list {*}[meas::worst $pairs] {}
}

# The relock runs' decks. runs: {tag {fcw F fcw2 F2 k K slow S gate {t_ps width_ps}} ...}: a
# preset start at F (model::preset_writes), its alignment gate (model::preset_align), the
# phase move k/8 of the reference period (0: none), FCW F2 written on edge W (slow: 1 for a
# run at the slowest fine step, for the report). Each run's writes: the held preset start,
# CTRL 0x35 (released) on edge PL_CTRL_EDGE + PL_ALIGN_GATE + 2; ACQ_CYCLES, TRK_BETA,
# TRK_ALPHA back at their reset values on edges W - 6 .. W - 4; FCW F2 on edge W. The DCO's
# enable held low for the gate, and for k*500 ps from 100 ps after edge W - HOLD_BEFORE
# (k > 0). Each run stops once its lock flag has been high after the write on
# model::chan_n(F2) + RELOCK_MARGIN reference edges in a row (or in FAILED). Returns {decks
# specs}: decks {tag {text log rb} ...}, specs {tag {fcw fcw2 k slow t_hold t_wr preset gate}}
# (t in ps; preset the dict of model::preset_writes).
proc model::relock_decks {fitted dir runs} {
    variable PL_CTRL_EDGE
    variable PL_LOCK_CYCLES
    variable PL_ALIGN_GATE
    variable HOLD_BEFORE
    variable RELOCK_SPAN
    variable RELOCK_MARGIN
    variable FREF
    set w_edge [expr {$PL_CTRL_EDGE + $PL_LOCK_CYCLES}]
    set rel_edge [expr {$PL_CTRL_EDGE + $PL_ALIGN_GATE + 2}]
    if {$w_edge - 6 <= $rel_edge} { error "model: PL_LOCK_CYCLES $PL_LOCK_CYCLES leaves no room for the preset start" }
    set t_wr [edge_time $w_edge]
    set tref_ps [expr {1e12 / $FREF}]
    set restore [list [expr {$w_edge - 6}] 0x0a [reg_reset16 ACQ_CYCLES] \
                     [expr {$w_edge - 5}] 0x08 [expr {wide(round([reg_reset TRK_BETA] * 1048576))}] \
                     [expr {$w_edge - 4}] 0x09 [expr {wide(round([reg_reset TRK_ALPHA] * 1048576))}]]
    set th [expr {[edge_time [expr {$w_edge - $HOLD_BEFORE}]] + 100.0}]
    set decks {}; set specs {}
    foreach {tag r} $runs {
        foreach key {fcw fcw2 k slow gate} { if {![dict exists $r $key]} { error "model: the relock run $tag lacks $key" } }
        dict with r {}
        if {![string is integer -strict $k] || $k < 0 || $k > 7} { error "model: relock phase '$k' is not 0..7" }
        if {[llength $gate] != 2} { error "model: the $tag gate '$gate' is not {t_ps width_ps}" }
        set pre [preset_writes $fitted $fcw $PL_CTRL_EDGE]
        # the FCW written must sit on the register's 16-bit grid (the channel check compares
        # the divider's mean ratio with it)
        set nchan [chan_n $fcw2]
        set more [concat [list $rel_edge 0x01 0x35] $restore [list $w_edge 0x02 [q $fcw2 16 32]]]
        set hold [concat $gate [expr {$k ? [list $th [expr {$k * $tref_ps / 8}]] : {}}]]
        set d [with_readback [with_stop [cold_deck $fitted $dir $tag $fcw [expr {$t_wr * 1e-12 + $RELOCK_SPAN}] \
                                             $more 0 $hold "" [dict get $pre writes]] \
                                  [expr {$nchan + $RELOCK_MARGIN}] 1] $dir $tag]
        lappend decks $tag $d
        lappend specs $tag [dict create fcw $fcw fcw2 $fcw2 k $k slow $slow \
                                t_hold [expr {$k ? $th : $t_wr}] t_wr $t_wr preset $pre gate $gate]
    }
    list $decks $specs
}

# The divider intervals of a run's channel check at fcw: two modulator periods (the mean ratio
# over whole periods is the FCW exactly), 32 at an integer channel. Fails on an FCW off the
# register's 16-bit grid.
proc model::chan_n {fcw} {
    if {![string is double -strict $fcw]} { error "model: FCW '$fcw' is not a number" }
    if {$fcw == floor($fcw)} { return 32 }
    expr {2 * [meas::mash_period $fcw]}
}

proc model::loop_figures {fitted dir} {
    variable FCW_SPUR
    variable FCW_RELOCK
    variable FCW_SLOW
    variable CTRL_EDGE
    variable COLD_SPAN
    variable COLD_HOLD
    variable PL_CTRL_EDGE
    variable PL_LOCK_CYCLES
    variable HOLD_BEFORE
    variable FCW_FRAC
    set t_ctrl [edge_time $CTRL_EDGE]
    lassign [with_readback [with_stop [cold_deck $fitted $dir cold $FCW_SPUR [expr {$t_ctrl * 1e-12 + $COLD_SPAN}]] \
                                $COLD_HOLD 1] $dir cold] ctext clog crb
    lassign [with_readback [with_stop [cold_deck $fitted $dir frac $FCW_FRAC [expr {$t_ctrl * 1e-12 + $COLD_SPAN}]] \
                                $COLD_HOLD 1] $dir frac] ftext flog frb
    # each pair's preset start brought to the reference's phase (model::preset_align)
    set al [preset_align $fitted $dir [list relock_align $FCW_RELOCK relock_slow_align $FCW_SLOW]]
    set acpu 0.0
    set gates {}
    foreach {nm t} {relock relock_align relock_slow relock_slow_align} {
        lassign [dict get $al $t] tg gw e0 spread c
        puts [format "# %s: the held preset start's time error %.1f ps (range %.1f ps over edges %d..%d after its CTRL edge): the DCO's enable held low %.1f ps from %.3f ns in its relock runs" \
                  $nm $e0 $spread $model::PL_ALIGN_FROM $model::PL_ALIGN_TO $gw [expr {$tg / 1e3}]]
        puts [format "%s_cpu_s = %.1f" $t $c]
        set acpu [expr {$acpu + $c}]
        dict set gates $nm [list $tg $gw]
    }
    variable PL_PHASES
    variable PL_SLOW_PHASES
    set runs {}
    foreach {name fcw phases slow} [list relock $FCW_RELOCK $PL_PHASES 0 relock_slow $FCW_SLOW $PL_SLOW_PHASES 1] {
        foreach k $phases {
            lappend runs ${name}_k$k [dict create fcw $fcw fcw2 [expr {$fcw * 1.05}] k $k slow $slow \
                                         gate [dict get $gates $name]]
        }
    }
    lassign [relock_decks $fitted $dir $runs] rdecks specs
    # the two pairs' presets; the slowest fine step must be slower than the channel's
    set pc ""; set ps ""
    dict for {t s} $specs { if {[dict get $s slow]} { set ps [dict get $s preset] } else { set pc [dict get $s preset] } }
    if {$pc eq "" || $ps eq ""} { error "model: the relock runs lack a phase at the channel's or at the slowest fine step" }
    foreach {nm p} [list relock $pc relock_slow $ps] {
        puts "# $nm: preset start at band [dict get $p band], fine [dict get $p fine], g [format %.4f [dict get $p g]], KF_PRESET [dict get $p kf], C_PRESET [dict get $p c_preset], SLOPE_PRESET [dict get $p slope_preset]"
        puts [format "%s_kdco_mhz = %.4f" $nm [expr {[dict get $p kdco] / 1e6}]]
    }
    if {[dict get $ps kdco] >= [dict get $pc kdco]} {
        error "model: the slow pair's band [dict get $ps band] steps [format %.4f [expr {[dict get $ps kdco] / 1e6}]] MHz a code, not below the channel's [format %.4f [expr {[dict get $pc kdco] / 1e6}]]"
    }
    set decks [list cold [list $ctext $clog] frac [list $ftext $flog]]
    set rbs [dict create cold $crb frac $frb]
    foreach {t d} $rdecks {
        lassign $d text log rb
        lappend decks $t [list $text $log]
        dict set rbs $t $rb
    }
    puts "# runs: model loop (bench/model.sp): cold start at FCW [format %.6f $FCW_SPUR] (cold), the spur from its\
          last two modulator periods; cold start at FCW [format %.6f $FCW_FRAC] (frac); relocks from a preset start (CTRL on edge $PL_CTRL_EDGE) at FCW $FCW_RELOCK\
          and $FCW_SLOW, FCW x 1.05 written on edge [expr {$PL_CTRL_EDGE + $PL_LOCK_CYCLES}], the divided clock moved k/8 of\
          the reference period from edge [expr {$PL_CTRL_EDGE + $PL_LOCK_CYCLES - $HOLD_BEFORE}]: [join [dict keys $specs] {, }]"
    set res [run_decks $dir $decks]
    loop_report $fitted $res $rbs $specs $acpu
}

# A cold run's lock flag (model::loop_report): the time (ps) of its last rise after t_ctrl
# (ps), printed as <tag>_lock_us (us after t_ctrl); "" with a line saying why there is no
# <figure> when the run is not at its channel (chan_ok 0) or its flag never stayed up.
proc model::cold_lock {tag res chan_ok t_ctrl figure} {
    set rec [lindex [dict get $res $tag] 0]
    if {!$chan_ok} {
        puts "# $tag: the run is not at its channel: no $figure"
        return ""
    }
    if {[catch {meas::lock_time $rec $t_ctrl} lk]} {
        puts "# $tag: $lk (run to [format %.3f [expr {[lindex [dict get $res $tag] 2] * 1e6 - $t_ctrl / 1e6}]] us after the CTRL edge): no $figure"
        return ""
    }
    puts "# $tag: the lock flag rose [format %.3f [expr {$lk / 1e6}]] us after the CTRL edge"
    puts [format "%s_lock_us = %.3f" $tag [expr {$lk / 1e6}]]
    expr {$t_ctrl + $lk}
}

# The figures of the cold and relock runs (model::loop_figures) from their results {tag
# {records cpu_s end_s reason} ...}, readback files {tag file ...} and the relock runs' specs
# (model::relock_decks), and the alignment runs' CPU acpu (s); returns the CPU of all (s).
proc model::loop_report {fitted res rbs specs {acpu 0.0}} {
    variable FREF
    variable FCW_SPUR
    variable FCW_FRAC
    variable FRAC_PERIODS
    variable CTRL_EDGE
    variable PL_CTRL_EDGE
    set t_ctrl [edge_time $CTRL_EDGE]
    set cpu $acpu
    set rcpu $acpu
    foreach t [concat cold frac [dict keys $specs]] {
        if {![dict exists $res $t]} { error "model: no result for the run $t" }
        lassign [dict get $res $t] - c tend why
        set cpu [expr {$cpu + $c}]
        if {$t ni {cold frac}} { set rcpu [expr {$rcpu + $c}] }
        puts [format "%s_cpu_s = %.1f" $t $c]
        if {$why eq ""} {
            puts [format "# %s: ran to its end, %.3f us" $t [expr {$tend * 1e6}]]
        } else {
            puts [format "# %s: stopped at %.3f us, %s" $t [expr {$tend * 1e6}] $why]
        }
    }
    puts [format "relock_cpu_s = %.1f" $rcpu]
    # the channel each run ran at: the divider's mean ratio over its last whole modulator
    # periods must be the FCW written (one carry off is 1/N off); a run that is not at its
    # channel, or too short to tell, gives no figure
    set per [meas::mash_period $FCW_SPUR]
    set chan(cold) [channel_try cold [lindex [dict get $res cold] 0] $FCW_SPUR [expr {2 * $per}]]
    set chan(frac) [channel_try frac [lindex [dict get $res frac] 0] $FCW_FRAC [chan_n $FCW_FRAC]]
    # the DCO's mean frequency over the same windows against the channel, FCW x fref: the
    # divider keeps the FCW's ratios whatever the loop does, so a run whose DCO ends off its
    # channel (a band whose fine range misses it) shows here and not in the ratio (the model
    # bench at ff in the working tree of 2026-12-21, signoff sim: relock +55473.7 ppm, its
    # band 26 in place of 22, cold 0.0; its relock deck rerun with the quadrature DCO of
    # commit a62ff18: -0.06)
    set fend [list cold $FCW_SPUR [expr {2 * $per}] frac $FCW_FRAC [chan_n $FCW_FRAC]]
    # each relock run at its channel after the write, and before it (the preset start, up to
    # the write's edge)
    dict for {t s} $specs {
        set rec [lindex [dict get $res $t] 0]
        set fcw2 [dict get $s fcw2]
        set ok [channel_try $t $rec $fcw2 [chan_n $fcw2]]
        set t_wr [dict get $s t_wr]
        set dpre [lmap d [dict get $rec D] { if {[lindex $d 1] < $t_wr} { set d } else continue }]
        set ok_pre [channel_try ${t}_pre [dict create D $dpre] [dict get $s fcw] [chan_n [dict get $s fcw]]]
        set chan($t) [expr {$ok && $ok_pre}]
        lappend fend $t $fcw2 [chan_n $fcw2]
    }
    foreach {t f w} $fend {
        if {[catch {meas::end_freq [lindex [dict get $res $t] 0] $w} fe]} {
            puts "# $t: no end frequency ($fe)"
        } else {
            puts [format "%s_f_end_ppm = %.1f" $t [expr {($fe / ($f * $FREF) - 1) * 1e6}]]
        }
    }
    # cold start
    set t_lock [cold_lock cold $res $chan(cold) $t_ctrl cold_lock_us]
    set cold_ok [expr {$t_lock ne ""}]
    readback_figures cold [dict get $rbs cold] $fitted $t_lock
    # the fractional cold start: lock, then the time error's span at the detector over its
    # last FRAC_PERIODS modulator periods
    set t_flock [cold_lock frac $res $chan(frac) $t_ctrl frac_err_pp_ps]
    if {$t_flock ne ""} {
        set fper [meas::mash_period $FCW_FRAC]
        if {[catch {meas::lock_window [lindex [dict get $res frac] 0] $FRAC_PERIODS $fper $t_flock} win]} {
            puts "# frac: $win: no frac_err_pp_ps"
        } else {
            lassign $win - pk lo hi
            puts "# frac: the time error at the detector over the last [expr {$FRAC_PERIODS * $fper}] reference cycles, after the lock flag"
            puts [format "frac_err_min_ps = %.2f" $lo]
            puts [format "frac_err_max_ps = %.2f" $hi]
            puts [format "frac_err_peak_ps = %.2f" $pk]
            puts [format "frac_err_pp_ps = %.2f" [expr {$hi - $lo}]]
        }
    }
    readback_figures frac [dict get $rbs frac] $fitted $t_flock
    # relocks: each run's preset lock (the flag's first rise after its CTRL edge), its figure,
    # then the worst
    set t_pctrl [edge_time $PL_CTRL_EDGE]
    set figs {}
    dict for {t s} $specs {
        set rec [lindex [dict get $res $t] 0]
        set pl ""
        foreach l [dict get $rec L] {
            if {[lindex $l 0] > $t_pctrl && [lindex $l 1] == 1} { set pl [expr {[lindex $l 0] - $t_pctrl}]; break }
        }
        if {$pl ne "" && $pl < [dict get $s t_hold] - $t_pctrl} {
            puts [format "%s_preset_lock_us = %.3f" $t [expr {$pl / 1e6}]]
        }
        lassign [relock_figure $rec [dict get $s t_hold] [dict get $s t_wr] $chan($t)] us why
        set ph "phase [dict get $s k]/8[expr {[dict get $s slow] ? { at the slowest fine step} : {}}]"
        if {$us eq "-"} {
            puts "# $t ($ph): $why: no figure"
        } else {
            puts "${t}_us = $us"
        }
        set rb [meas::read_readback [dict get $rbs $t]]
        puts "${t}_rl_late = [meas::ever_set $rb 25]"
        puts "${t}_self = [meas::ever_set $rb 26]"
        puts "${t}_state_end = [dict get [meas::status_fields [lindex [dict get $rb S] end 2]] state]"
        lappend figs $t $us
    }
    lassign [relock_worst [dict keys $specs] $figs] wt wus none
    if {[llength $none]} {
        set what [lmap t $none { format "%s (phase %d/8%s)" $t [dict get $specs $t k] \
                                     [expr {[dict get $specs $t slow] ? { at the slowest fine step} : {}}] }]
        puts "# relock: no figure from [join $what {, }]: no relock_us"
        foreach t $none { readback_figures $t [dict get $rbs $t] $fitted "" }
    } else {
        set s [dict get $specs $wt]
        puts "# relock: the worst of [llength [dict keys $specs]] relocks is $wt (phase [dict get $s k]/8[expr {[dict get $s slow] ? { at the slowest fine step} : {}}])"
        puts "relock_us = $wus"
        set rec [lindex [dict get $res $wt] 0]
        readback_figures relock [dict get $rbs $wt] $fitted [expr {[dict get $s t_wr] + [meas::lock_time $rec [dict get $s t_wr]]}]
    }
    # spur: the cold run's last two modulator periods, after its lock flag rose
    set rec [lindex [dict get $res cold] 0]
    if {!$cold_ok} {
        puts "# spur: the cold run did not lock: no spur_dbc"
    } elseif {[catch {meas::lock_window $rec 2 $per $t_lock} win]} {
        puts "# spur: $win: no spur_dbc"
    } else {
        lassign $win d pk
        puts [format "spur_track_peak_err_ps = %.2f" $pk]
        if {$pk > 10} {
            puts "# spur: the cold run is not in lock over its last two modulator periods (peak error above 10 ps): no spur_dbc"
        } else {
            lassign [meas::spur [dict create D $d] $FCW_SPUR $FREF] sw sf s1
            puts "# spur: from the cold run (after its own calibration), the last [expr {2 * $per}] reference cycles"
            puts [format "spur_fund_dbc = %.2f" $s1]
            puts [format "spur_worst_mhz = %.4f" [expr {$sf / 1e6}]]
            puts [format "spur_dbc = %.2f" $sw]
        }
    }
    return $cpu
}

proc model::main {} {
    variable FREF
    variable FCW_SPUR
    variable FCW_RELOCK
    variable FCW_LO
    variable FCW_HI
    variable SIGMA_TERMS
    set header  [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set dir     [env SIGNOFF_DIR]
    set corner  [env SIGNOFF_CORNER]
    set vdd     [env SIGNOFF_VDD]
    # the corner's wire load: signoff's SIGNOFF_CWIRE, else the header's .param line
    if {[info exists ::env(SIGNOFF_CWIRE)]} {
        set cwire $::env(SIGNOFF_CWIRE)
    } else {
        set fh [open $header]; set h [read $fh]; close $fh
        if {![regexp -line {^\.param\s+cwire\s*=\s*(\S+)} $h -> cwire]} { error "model: no cwire for this corner" }
    }
    foreach f {model/build/dco_va.osdi model/build/loop_core.so bench/model.sp model/model_cosim.sv} {
        if {![file readable [file join $model::root $f]]} { error "model: missing $f (make -C model)" }
    }
    file mkdir $dir
    set t_start [clock seconds]

    # ---- 1: characterisation and fits ----
    puts "# run: characterisation at $corner (transistor DCO, DTC with pg and bias, detector)"
    set fitted [characterise $dir $header $netlist $vdd $cwire]
    set cpu_char $char::cpu
    puts [format "char_cpu_s = %.1f" $cpu_char]

    # ---- 2: bandwidth, linearised tracking loop at the lowest and highest channels ----
    # Two detector-input jitters (review finding R19): the estimate from the plan's budget
    # terms (SIGMA_TERMS, rss) and sigma_e = 1.2 ps, the rms of everything else the detector
    # sees as the LMS's loop gain measured it in the closed-loop logic bench (rtl/rufel_pkg.sv,
    # "LMS noise": c = 10.5 to 11.2). A lower jitter gives a higher bandwidth; until a noise
    # budget gives the jitter, bandwidth_mhz is the worse (higher) of the two, over both
    # channels.
    set s2 0.0
    foreach {n v} $SIGMA_TERMS { set s2 [expr {$s2 + $v * $v}] }
    set sigma [expr {sqrt($s2) * 1e-12}]
    set sigma_seen 1.2e-12
    puts "# run: linearised tracking loop (no simulation): fitted Hz a code at the channel's band, both TRACK gains after a cold start as the logic scales them (TRK_BETA*r, TRK_ALPHA*r, r = FINE_REF/kf in Q4.8, truncated), detector gain sqrt(2/pi)/sigma"
    puts "# detector-input jitter estimate (ps rms): $SIGMA_TERMS, rss [format %.3f [expr {$sigma * 1e12}]]; seen: sigma_e of the LMS measurement"
    puts [format "bw_sigma_ps = %.3f" [expr {$sigma * 1e12}]]
    puts [format "bw_sigma_seen_ps = %.3f" [expr {$sigma_seen * 1e12}]]
    set bws {}
    foreach {name fcw} [list lo $FCW_LO hi $FCW_HI] {
        set tg [track_gains $fitted $fcw]
        dict with tg {
            set bw [meas::bandwidth $kdco $f0 $beta_trk $alpha_trk $sigma $FREF]
            set bw_seen [meas::bandwidth $kdco $f0 $beta_trk $alpha_trk $sigma_seen $FREF]
            puts [format "bw_%s_band = %d" $name $band]
            puts [format "bw_%s_kdco_mhz = %.4f" $name [expr {$kdco / 1e6}]]
            puts [format "bw_%s_kf = %d" $name $kf]
            puts [format "bw_%s_r = %.6f" $name $r]
            puts [format "bw_%s_beta_trk = %.6f" $name $beta_trk]
            puts [format "bw_%s_alpha_trk = %.8f" $name $alpha_trk]
            puts [format "bw_%s_step_ps = %.4f" $name [expr {$beta_trk * $kdco / ($FREF * $f0) * 1e12}]]
            puts [format "bw_%s_mhz = %.3f" $name [expr {$bw / 1e6}]]
            puts [format "bw_%s_seen_mhz = %.3f" $name [expr {$bw_seen / 1e6}]]
        }
        lappend bws $name $bw ${name}_seen $bw_seen
    }
    lassign [meas::worst $bws] wname wbw
    puts "# bandwidth: the worse (higher) of the two channels at the two jitters ($wname)"
    puts [format "bandwidth_mhz = %.3f" [expr {$wbw / 1e6}]]

    # ---- 3: the behavioural loop ----
    set cpu_runs [loop_figures $fitted $dir]
    puts [format "model_cpu_s = %.1f" $cpu_runs]
    puts [format "bench_wall_s = %d" [expr {[clock seconds] - $t_start}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} rc]} { puts stderr "model: $rc"; exit 1 }
    exit $rc
}
